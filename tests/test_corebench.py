import math

import numpy as np
import pytest

from badringsizer import corebench as cb


# PUSHING ARITHMETIC

def test_slopes_against_a_hand_calculation():
    # (528 - 526.93872) MHz / 528 MHz / 0.1 V = 2.01 %/V, and the same from 1.2 to 1.3 V
    low, high = cb.pushing(526.93872, 528.0, 529.06128)
    assert low == pytest.approx(2.01, abs=1e-9)
    assert high == pytest.approx(2.01, abs=1e-9)


def test_slope_just_past_two_percent_of_either_sign():
    rising = cb.pushing(528.0 * (1 - 0.00201), 528.0, 528.0 * (1 + 0.00201))
    falling = cb.pushing(528.0 * (1 + 0.00201), 528.0, 528.0 * (1 - 0.00201))
    assert all(value > 2 for value in rising)
    assert all(value < -2 for value in falling)
    assert max(abs(v) for v in rising + falling) == pytest.approx(2.01)


def test_worst_is_picked_in_both_orders():
    assert cb.worst([1.2, -1.9]) == -1.9
    assert cb.worst([-1.9, 1.2]) == -1.9
    assert cb.worst([0.3, 2.4]) == 2.4
    assert cb.worst([2.4, 0.3]) == 2.4


def test_missing_or_unparsed_frequency_fails():
    for bad in (None, float("nan"), 0.0, -528.0):
        with pytest.raises(cb.CoreBenchError, match="positive frequency"):
            cb.pushing(bad, 528.0, 529.0)
        with pytest.raises(cb.CoreBenchError, match="positive frequency"):
            cb.pushing(527.0, 528.0, bad)
    with pytest.raises(cb.CoreBenchError, match="no value"):
        cb.worst([])


# FREQUENCY

def sine(frequency, stop=20e-9, step=20e-12, amplitude=0.2):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def test_frequency_of_a_known_sine():
    time, values = sine(528e6)
    assert cb.frequency(time, values, (8e-9, 20e-9)) == pytest.approx(528e6, rel=1e-4)


def test_too_few_periods_fail():
    time, values = sine(100e6)
    with pytest.raises(cb.CoreBenchError, match="periods"):
        cb.frequency(time, values, (8e-9, 20e-9))


# SETTLING

def step_response(settle_at, overshoot, stop=34e-9, start=20e-9, peak=10e-3, step=20e-12):
    """A disturbance that jumps to peak at the step and falls linearly to 1.2 mV, just outside the 1 mV band, at
    `settle_at` after it; there it crosses to the far side by `overshoot` of the peak and dies away within 2 ns."""
    time = np.arange(0, stop, step)
    after = time - start
    error = np.zeros_like(time)
    falling = (after >= 0) & (after < settle_at)
    error[falling] = peak - (peak - 1.2e-3) * after[falling] / settle_at
    bounce = (after >= settle_at) & (after < settle_at + 2e-9)
    error[bounce] = -overshoot * peak * np.sin(math.pi * (after[bounce] - settle_at) / 2e-9)
    return time, error


def test_settling_just_inside_and_outside_ten_ns():
    time, error = step_response(9.9e-9, 0.0)
    settle, _ = cb.settling(time, error, (20e-9, 34e-9))
    assert settle == pytest.approx(9.9e-9, abs=0.03e-9)
    time, error = step_response(10.1e-9, 0.0)
    settle, _ = cb.settling(time, error, (20e-9, 34e-9))
    assert settle == pytest.approx(10.1e-9, abs=0.03e-9)


def test_overshoot_just_inside_and_outside_ten_percent():
    time, error = step_response(6e-9, 0.095)
    assert cb.settling(time, error, (20e-9, 34e-9))[1] == pytest.approx(9.5, abs=0.05)
    time, error = step_response(6e-9, 0.105)
    assert cb.settling(time, error, (20e-9, 34e-9))[1] == pytest.approx(10.5, abs=0.05)


def test_settling_against_a_hand_calculation():
    # an exponential error of 10 mV and tau = 2 ns enters the 1 mV band at tau ln 10 = 4.61 ns
    time = np.arange(0, 40e-9, 10e-12)
    error = np.where(time >= 20e-9, 10e-3 * np.exp(-(time - 20e-9) / 2e-9), 0.0)
    settle, overshoot = cb.settling(time, error, (20e-9, 40e-9))
    assert settle == pytest.approx(2e-9 * math.log(10), abs=0.02e-9)
    assert overshoot == pytest.approx(0.0, abs=0.01)


def test_decay_constant_of_an_exponential():
    time = np.arange(0, 40e-9, 10e-12)
    error = np.where(time >= 20e-9, -8e-3 * np.exp(-(time - 20e-9) / 2.5e-9), 0.0)
    assert cb.decay_constant(time, error, (20e-9, 40e-9)) == pytest.approx(2.5e-9, rel=0.01)


def test_decay_constant_needs_a_disturbance():
    time = np.arange(0, 34e-9, 20e-12)
    with pytest.raises(cb.CoreBenchError, match="never falls"):
        cb.decay_constant(time, np.zeros_like(time), (20e-9, 34e-9))


def test_record_that_never_settles_fails():
    time = np.arange(0, 34e-9, 20e-12)
    error = np.where(time >= 20e-9, 5e-3 * np.sin(2 * math.pi * 200e6 * time), 0.0)
    with pytest.raises(cb.CoreBenchError, match="not settled"):
        cb.settling(time, error, (20e-9, 34e-9))


def test_record_too_short_fails():
    time, error = step_response(3e-9, 0.0, stop=23e-9)
    with pytest.raises(cb.CoreBenchError, match="too short"):
        cb.settling(time, error, (20e-9, 23e-9))


def test_period_average_removes_the_ring_ripple():
    time = np.arange(0, 30e-9, 10e-12)
    ripple = 1e-3 + 5e-3 * np.sin(2 * math.pi * 528e6 * time)
    averaged = cb.period_average(time, ripple, 1 / 528e6)
    inside = (time > 5e-9) & (time < 25e-9)
    assert np.max(np.abs(averaged[inside] - 1e-3)) < 1e-4


# FILES

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(cb.CoreBenchError, match="missing"):
        cb.read_waveform(tmp_path / "core.txt")
    (tmp_path / "core.txt").write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(cb.CoreBenchError, match="columns of numbers"):
        cb.read_waveform(tmp_path / "core.txt")
    (tmp_path / "core.txt").write_text("0 1 0 2\n1e-9 1 1e-9 3\n")
    with pytest.raises(cb.CoreBenchError, match="not time and value"):
        cb.read_waveform(tmp_path / "core.txt")


def test_main_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cb.main([]) == 1
    assert "missing" in capsys.readouterr().err



# SESSIONS

def test_the_deck_splits_into_its_main_runs_and_the_supply_runs():
    main, head = cb.split_deck(cb.DECK.read_text())
    assert "tran 20p 34n" in main and "low.txt" not in main
    assert ".control" not in head and "XDUT" in head
    deck = cb.supply_deck(head, "low", 1.1, 36.5e-6, ".option noopiter")
    assert ".param itail_set = 3.65e-05\n" in deck and ".param supply = 1.1\n" in deck
    assert deck.index(".option noopiter") < deck.index(".control") < deck.index("wrdata low.txt")


def test_a_deck_without_its_supply_block_fails():
    with pytest.raises(cb.CoreBenchError, match="SUPPLY RUNS"):
        cb.split_deck(cb.DECK.read_text().replace("* END OF SUPPLY RUNS", ""))


def fake_sessions(monkeypatch, tmp_path, failing):
    """Sessions that fail by name, and write waveforms of a 528 MHz ring."""
    time = np.arange(0, 34e-9, 5e-12)
    ring = np.sin(2 * np.pi * 528e6 * time)
    tried = []

    def session(folder, name, body, header, netlist):
        tried.append(name)
        where = tmp_path / name
        where.mkdir(exist_ok=True)
        if name in failing:
            return False, ""
        columns = [time, np.full_like(time, 1.2), time, ring, time, -ring, time, 0.5 + 0 * time, time,
                   0.8 + 0 * time, time, 0.8 + 0 * time, time, -1e-3 + 0 * time]
        if name.startswith("main"):
            np.savetxt(where / "core.txt", np.column_stack(columns))
            return True, "first_f_mhz = 528\nitail_ua = 36.5\n"
        supply = name[:-1]
        np.savetxt(where / f"{supply}.txt", np.column_stack([time, ring, time, -ring]))
        return True, ""
    monkeypatch.setattr(cb, "session", session)
    return tried


def test_a_supply_run_retries_its_operating_point_with_the_next_option(monkeypatch, tmp_path):
    tried = fake_sessions(monkeypatch, tmp_path, {"low0"})
    printed = dict(cb.command(tmp_path, "h", "n", 1.2, log=lambda line: None))
    assert tried == ["main0", "low0", "low1", "high0"]
    assert printed["itail_ua"] == pytest.approx(36.5)
    assert printed["f_low_mhz"] == pytest.approx(528, rel=1e-3)


def test_a_supply_run_that_fails_with_every_option_fails(monkeypatch, tmp_path):
    fake_sessions(monkeypatch, tmp_path, {"high0", "high1"})
    with pytest.raises(cb.CoreBenchError, match="high supply run failed with every"):
        cb.command(tmp_path, "h", "n", 1.2, log=lambda line: None)


def test_the_command_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cb.main(["--command"]) == 1
    assert "run under 'signoff run'" in capsys.readouterr().err
