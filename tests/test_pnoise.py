import json
import math
import re

import numpy as np
import pytest

from badringsizer import pnoise

PERIOD = 1 / 528e6


def edges(periods, start=25e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def sine_record(crossings, points=40):
    # a sine whose rising zero crossings fall exactly on the given times
    times, values = [], []
    for first, second in zip(crossings[:-1], crossings[1:]):
        phase = np.linspace(0, 1, points, endpoint=False)
        times.append(first + phase * (second - first))
        values.append(0.1 * np.sin(2 * np.pi * phase))
    return np.concatenate(times), np.concatenate(values)


def test_phase_noise_against_hand_calculation():
    # 528e6^3 = 1.47198e26, times (500 fs)^2 = 36.7995, over (1 MHz)^2 = 3.67995e-11, so -104.342 dBc/Hz
    assert pnoise.phase_noise_dbc_hz(528e6, 500e-15) == pytest.approx(-104.342, abs=0.01)
    assert pnoise.phase_noise_dbc_hz(528e6, 500e-15, offset=10e6) == pytest.approx(-124.342, abs=0.01)


def test_unequal_periods_give_their_sigma():
    # deviations of +300, -100, -200 and 0 fs, fifteen times: sum of squares 2.1e6 fs^2 over 59
    deviations = np.array([300, -100, -200, 0] * 15) * 1e-15
    result = pnoise.figures(edges(PERIOD + deviations))
    assert result["jitter_fs"] == pytest.approx(188.662, abs=0.01)
    assert result["f_mhz"] == pytest.approx(528.0, abs=1e-6)
    assert result["periods"] == 60
    assert result["pn_1mhz_dbc_hz"] == pytest.approx(pnoise.phase_noise_dbc_hz(528e6, 188.662e-15), abs=1e-3)


def test_crossings_found_in_a_waveform():
    deviations = np.array([300, -100, -200, 0] * 20) * 1e-15
    crossings = edges(PERIOD + deviations)
    times, values = sine_record(crossings)
    found = pnoise.rising_crossings(times, values, settle=20e-9)
    assert found == pytest.approx(crossings[1:-1], abs=5e-15)


def test_glitch_near_zero_counts_once():
    times = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
    values = np.array([-1, 1, -0.01, 0.01, 1, -1, -0.5, 1, 1])
    found = pnoise.rising_crossings(times, values, settle=0)
    assert found == pytest.approx([0.5e-9, 6.333333e-9])


def test_white_period_jitter_grows_as_root_span():
    # one record of 300 periods scatters by about 0.04, so take the mean of twenty
    generator = np.random.default_rng(1)
    slopes = [pnoise.growth_slope(edges(PERIOD + 400e-15 * generator.standard_normal(300))) for _ in range(20)]
    assert np.mean(slopes) == pytest.approx(0.5, abs=0.03)


def test_jitter_that_does_not_accumulate_is_told_apart():
    generator = np.random.default_rng(2)
    slopes = [pnoise.growth_slope(edges(np.full(300, PERIOD)) + 400e-15 * generator.standard_normal(301))
              for _ in range(20)]
    assert abs(np.mean(slopes)) < 0.05


def test_short_record_fails():
    with pytest.raises(pnoise.PnoiseError, match="too few to fit"):
        pnoise.figures(edges(np.full(pnoise.MIN_PERIODS - 1, PERIOD)))


def test_record_ending_before_settling_fails():
    with pytest.raises(pnoise.PnoiseError, match="ends before"):
        pnoise.rising_crossings([0, 1e-9, 2e-9], [-1, 1, -1], settle=20e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pnoise.PnoiseError, match="missing"):
        pnoise.read_waveform(tmp_path / "pnoise.txt")


@pytest.mark.parametrize("text, message", [
    ("time vd\n1e-9 0.1\n", "not two columns"),
    ("1e-9 0.1 0.2\n2e-9 0.1 0.2\n", "not time and voltage"),
    ("1e-9 0.1\n", "not time and voltage"),
    ("2e-9 0.1\n1e-9 0.2\n", "out of order"),
    ("1e-9 nan\n2e-9 0.2\n", "not finite"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "pnoise.txt"
    path.write_text(text)
    with pytest.raises(pnoise.PnoiseError, match=message):
        pnoise.read_waveform(path)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    periods = PERIOD + 400e-15 * np.random.default_rng(3).standard_normal(120)
    times, values = sine_record(edges(periods))
    np.savetxt(tmp_path / "pnoise.txt", np.column_stack((times, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pnoise.main([]) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    # the record starts on a crossing, which has no sample before it, and ends before the last
    assert float(printed["jitter_fs"]) == pytest.approx(np.std(periods[1:-1], ddof=1) * 1e15, rel=1e-3)
    assert float(printed["f_mhz"]) == pytest.approx(528, abs=0.1)
    assert set(printed) >= {"pn_1mhz_dbc_hz", "jitter_slope", "periods"}


def test_post_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pnoise.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_deck_sizes_noise_for_its_own_step():
    deck = open("benches/pnoise.sp").read()
    steps = {word for word in re.findall(r"trnoise\(\S+ (\S+) 0 0\)", deck)}
    assert len(steps) == 1
    step = float(steps.pop().replace("p", "e-12"))
    scaled = float(re.search(r"let amplitude = noise_density / sqrt\(2 \* (\S+)\)", deck).group(1))
    assert scaled == pytest.approx(step)
    assert len(re.findall(r"(?m)^In\d ", deck)) == 4


def test_deck_bias_copies_the_cascode_bias_branch():
    devices = json.load(open("design/ring_vco.json"))["cells"]["ring_core"]["devices"]
    deck = open("benches/pnoise.sp").read()
    for name in ("MTC", "MTI", "RB1", "RB2"):
        line = re.search(rf"^X{name} .*$", deck, re.M).group(0)
        values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
        assert float(values["w"]) == pytest.approx(devices[name]["w"])
        assert float(values["l"]) == pytest.approx(devices[name]["l"])
        if "ng" in devices[name]:
            assert int(values["ng"]) == devices[name]["ng"]
