import json

import numpy as np
import pytest

from badringsizer import iqbench, tune, tunebench

FREQUENCY = 528e6


def record(frequency_mhz, lag_deg=90.0, periods=14, points=100):
    """Differential I and Q at one frequency, Q lagging I, from the start of the run."""
    frequency = frequency_mhz * 1e6
    moments = np.arange(int(periods * points * frequency_mhz / 528)) / (points * FREQUENCY)
    phase = 2 * np.pi * frequency * moments
    i = 0.6 * np.tanh(4 * np.sin(phase))
    q = 0.6 * np.tanh(4 * np.sin(phase - np.radians(lag_deg)))
    zeros = np.zeros_like(moments)
    return tunebench.Record(moments, zeros, zeros, zeros, i / 2, -i / 2, q / 2, -q / 2)


def fake_simulator(monkeypatch, frequency_of, lag_deg=90.0):
    """Each run's frequency from its vctrl; the runs' vctrl are kept in order."""
    asked = []

    def simulate(folder, name, runs, code, header, netlist, step, log):
        asked.append(runs[0].vctrl)
        frequency = frequency_of(runs[0].vctrl)
        return [record(frequency, lag_deg, periods=int(runs[0].length * FREQUENCY) + 1)]

    monkeypatch.setattr(tunebench, "simulate", simulate)
    return asked


# STORED START

def test_the_stored_point_is_read(tmp_path):
    path = tmp_path / "ring_vco.json"
    path.write_text(json.dumps({"typical": {"code": 7, "vctrl": 0.592, "kvco_mhz_per_v": 776.2}}))
    assert iqbench.load_typical(path) == (7, 0.592, 776.2)


def test_a_missing_design_names_its_command(tmp_path):
    with pytest.raises(iqbench.IqBenchError, match="badringsizer size"):
        iqbench.load_typical(tmp_path / "ring_vco.json")


@pytest.mark.parametrize("text", ["{}", "not json", '{"typical": {"code": 7, "vctrl": 0.6}}',
                                  '{"typical": {"code": 16, "vctrl": 0.6, "kvco_mhz_per_v": 700}}'])
def test_a_design_without_a_usable_typical_point_fails(tmp_path, text):
    path = tmp_path / "ring_vco.json"
    path.write_text(text)
    with pytest.raises(iqbench.IqBenchError):
        iqbench.load_typical(path)


def test_the_typical_point_comes_from_the_tune_run_at_tt_27():
    grid = [0.55, 0.6, 0.65]
    figures = {"band_code": [7.0], "vctrl_528_v": [0.592], "f_lock_mhz": [527.99],
               "curve_550mv_mhz": [495.0], "curve_600mv_mhz": [534.0], "curve_650mv_mhz": [572.0]}
    other = {**figures, "band_code": [9.0]}
    entry = tune.typical({("ss", 27): other, ("tt", 27): figures})
    assert (entry["code"], entry["vctrl"]) == (7, 0.592)
    assert entry["kvco_mhz_per_v"] == pytest.approx((534 - 495) / (grid[1] - grid[0]))


def test_a_tune_run_without_the_typical_point_fails():
    with pytest.raises(tune.TuneError):
        tune.typical({("ss", 27): {"band_code": [7.0]}})


# FREQUENCY CHECK

@pytest.mark.parametrize("frequency, inside", [(528 * 1.0199, True), (528 * 1.0201, False),
                                               (528 * 0.9801, True), (528 * 0.9799, False)])
def test_two_percent_either_side(frequency, inside):
    assert iqbench.within(frequency) is inside


def test_a_retrim_moves_vctrl_along_the_slope():
    assert iqbench.retrim(0.6, 517.0, 770.0) == pytest.approx(0.6 + 11 / 770)
    assert iqbench.retrim(0.6, 540.0, 770.0) == pytest.approx(0.6 - 12 / 770)


def test_a_retrim_out_of_the_control_window_gives_none():
    assert iqbench.retrim(0.6, 100.0, 770.0) is None


# ONE SAMPLE

def test_a_sample_on_frequency_runs_once(monkeypatch):
    asked = fake_simulator(monkeypatch, lambda v: 528.0, lag_deg=91.0)
    figures = iqbench.measure("unused", 7, 0.592, 776.0, "h", "n", log=lambda line: None)
    assert asked == [0.592]
    assert figures["trims"] == 0
    assert figures["iq_error_deg"] == pytest.approx(1.0, abs=0.05)


def test_a_sample_off_frequency_is_retrimmed_then_measured(monkeypatch):
    asked = fake_simulator(monkeypatch, lambda v: 517.0 + 776.0 * (v - 0.592), lag_deg=88.5)
    figures = iqbench.measure("unused", 7, 0.592, 776.0, "h", "n", log=lambda line: None)
    assert len(asked) == 2 and asked[1] == pytest.approx(0.592 + 11 / 776, abs=1e-4)
    assert figures["f_mhz"] == pytest.approx(528.0, abs=0.2)
    assert figures["iq_error_deg"] == pytest.approx(-1.5, abs=0.05)


def test_a_sample_that_stays_off_frequency_gives_no_lag(monkeypatch):
    asked = fake_simulator(monkeypatch, lambda v: 500.0)
    figures = iqbench.measure("unused", 7, 0.592, 776.0, "h", "n", log=lambda line: None)
    assert len(asked) == iqbench.TRIMS + 1
    assert "iq_error_deg" not in figures and figures["f_mhz"] == pytest.approx(500.0, abs=0.2)


def test_a_ring_that_does_not_run_fails(monkeypatch):
    def simulate(folder, name, runs, *args):
        moments = np.linspace(0, runs[0].length, 500)
        zeros = np.zeros_like(moments)
        return [tunebench.Record(moments, *([zeros] * 7))]

    monkeypatch.setattr(tunebench, "simulate", simulate)
    with pytest.raises(iqbench.IqBenchError, match="did not run"):
        iqbench.measure("unused", 7, 0.592, 776.0, "h", "n", log=lambda line: None)


def test_a_sample_keeps_to_its_budget():
    # architecture, simulation budget: 25 ns a sample, retrims aside
    assert (tunebench.START + tunebench.WINDOW) * 1e9 <= 25
    assert iqbench.sample_ns() == pytest.approx((iqbench.TRIMS + 1) * (tunebench.START + tunebench.WINDOW) * 1e9)


def test_the_bench_without_its_inputs_fails(tmp_path):
    with pytest.raises(iqbench.IqBenchError, match="no header"):
        iqbench.main(["--netlist", "n", "--dir", str(tmp_path)])
    with pytest.raises(iqbench.IqBenchError, match="missing"):
        iqbench.main(["--header", str(tmp_path / "h"), "--netlist", "n", "--dir", str(tmp_path)])


# SAMPLES OF A SIGN-OFF RUN

def sample_run(tmp_path, logs):
    for number, text in logs.items():
        folder = tmp_path / "spec" / "iq" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_statistics_of_the_samples_against_a_hand_calculation(tmp_path):
    from badringsizer import iqreport
    run = sample_run(tmp_path, {1: "f_mhz = 528\ntrims = 0\niq_error_deg = 1.0\n",
                                2: "f_mhz = 530\ntrims = 1\niq_error_deg = -3.0\n",
                                3: "f_mhz = 527\ntrims = 0\niq_error_deg = 5.0\n",
                                4: "f_mhz = 500\ntrims = 2\n"})
    figures = iqreport.statistics(iqreport.samples(run))
    # lags 1, -3 and 5: mean 1, sample sigma 4
    assert (figures["samples"], figures["measured"], figures["retrimmed"]) == (4, 3, 2)
    assert figures["mean"] == pytest.approx(1.0) and figures["sigma"] == pytest.approx(4.0)
    assert (figures["low"], figures["high"]) == (pytest.approx(-11.0), pytest.approx(13.0))
    assert (figures["least"], figures["greatest"]) == (-3.0, 5.0)


def test_a_run_without_samples_or_with_a_garbled_log_fails(tmp_path):
    from badringsizer import iqreport
    with pytest.raises(iqreport.IqReportError, match="signoff run"):
        iqreport.samples(tmp_path)
    run = sample_run(tmp_path, {1: "iq_error_deg = abc\n"})
    with pytest.raises(iqreport.IqReportError):
        iqreport.samples(run)


def test_one_measured_lag_gives_no_statistics(tmp_path):
    from badringsizer import iqreport
    run = sample_run(tmp_path, {1: "iq_error_deg = 1.0\n", 2: "f_mhz = 500\n"})
    with pytest.raises(iqreport.IqReportError, match="1 of 2"):
        iqreport.statistics(iqreport.samples(run))


def test_the_probe_writes_the_ring_nodes_beside_the_outputs():
    from badringsizer import iqreport
    text = iqreport.probe_deck("tran 20p 17n\nwrdata run0.txt v(ip) v(in)\n.endc\n")
    assert "wrdata ring0.txt v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n)" in text
    with pytest.raises(iqreport.IqReportError):
        iqreport.probe_deck("tran 20p 17n\n.endc\n")
