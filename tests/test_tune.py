import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from badringsizer import corebench, kit, tune, tunebench

LIMITS = kit.read_limits("signoff/ring_vco.limits.toml")
FREQUENCY = 528e6


def edges(lag_deg, offset=0.0, periods=12, frequency=FREQUENCY, points=200):
    """Differential CMOS-like I and Q: Q lags I by lag_deg; an offset on I moves its rising and falling
    crossings apart, as a converter's offset does."""
    moments = np.arange(periods * points) / (points * frequency)
    phase = 2 * np.pi * frequency * moments
    i = 1.2 * np.tanh(4 * (np.sin(phase) + offset))
    q = 1.2 * np.tanh(4 * np.sin(phase - math.radians(lag_deg)))
    return moments, i, q


def window(periods=12, frequency=FREQUENCY):
    return (1 / frequency, periods / frequency)


# LAG OF Q BEHIND I

def test_a_known_lag_comes_back_with_a_converter_offset():
    moments, i, q = edges(91.3, offset=0.1)
    assert tunebench.lag_degrees(moments, i, q, window()) == pytest.approx(91.3, abs=0.05)
    # the offset is real: each edge alone is off by degrees
    assert abs(tunebench.edge_lag(moments, i, q, window(), True) - 91.3) > 2


def test_i_and_q_swapped_give_the_opposite_sign():
    moments, i, q = edges(91.3, offset=0.1)
    assert tunebench.lag_degrees(moments, q, i, window()) == pytest.approx(-91.3, abs=0.05)


@pytest.mark.parametrize("lag, error", [(92.05, 2.05), (87.95, -2.05)])
def test_a_lag_just_over_two_degrees_is_reported_as_such(lag, error):
    moments, i, q = edges(lag)
    found = tunebench.iq_error(moments, i, q, window())
    assert found == pytest.approx(error, abs=0.01)
    assert tunebench.judge({"iq_error_deg": [found]}, LIMITS) == [f"iq_error_corners: iq_error_deg = {found:.4g}"]


def test_a_window_without_two_periods_of_both_fails():
    moments, i, q = edges(90)
    with pytest.raises(tunebench.TuneBenchError):
        tunebench.lag_degrees(moments, i, np.zeros_like(q), window())


# KVCO AND PUSHING

def straight(slope, at_495=0.55):
    return [495 + slope * (v - at_495) for v in tunebench.GRID]


@pytest.mark.parametrize("slope", [299.5, 900.5])
def test_a_kvco_just_past_either_limit_is_a_miss(slope):
    curve = straight(slope)
    values = [tunebench.kvco(tunebench.GRID, curve, f) for f in tunebench.LOCK_POINTS]
    assert values == [pytest.approx(slope), pytest.approx(slope)]
    assert tunebench.judge({"kvco_mhz_per_v": values}, LIMITS) == [f"kvco: kvco_mhz_per_v = {slope:.4g}"] * 2


def test_kvco_is_taken_over_the_grid_step_that_holds_the_frequency():
    curve = [400 + 400 * (v - 0.35) for v in tunebench.GRID]
    curve[5] = 494.0            # 0.6 V
    curve[6] = 510.0            # 0.65 V, so 495 MHz lies in this step alone
    curve[7] = 530.0
    assert tunebench.kvco(tunebench.GRID, curve, 495.0) == pytest.approx(320.0)
    assert tunebench.kvco(tunebench.GRID, curve, 528.0) == pytest.approx(400.0)
    assert tunebench.crossing(tunebench.GRID, curve, 495.0) == pytest.approx(0.6 + 0.05 / 16)


def test_a_frequency_the_curve_does_not_reach_gives_no_kvco():
    curve = straight(400)
    assert tunebench.kvco(tunebench.GRID, curve, 1000.0) is None
    assert tunebench.crossing(tunebench.GRID, curve, 1000.0) is None


@pytest.mark.parametrize("side, sign", [(0, 1), (1, 1), (0, -1), (1, -1)])
def test_pushing_just_past_five_percent_a_volt_is_a_miss(side, sign):
    shift = sign * 528.0 * 0.0501 * tunebench.SUPPLY_STEP
    low, high = (528.0 - shift, 528.0) if side == 0 else (528.0, 528.0 + shift)
    slopes = list(corebench.pushing(low, 528.0, high, tunebench.SUPPLY_STEP))
    assert slopes[side] == pytest.approx(sign * 5.01)
    assert slopes[1 - side] == 0
    assert tunebench.judge({"pushing_pct_per_v": slopes}, LIMITS) == [
        f"pushing: pushing_pct_per_v = {slopes[side]:.4g}"]
    assert tunebench.judge({"pushing_pct_per_v": [sign * 4.99]}, LIMITS) == []


def test_the_tuning_range_just_short_of_either_end_is_a_miss():
    assert tunebench.judge({"f_low_mhz": [450.1], "f_high_mhz": [619.9]}, LIMITS) == [
        "tuning_low: f_low_mhz = 450.1", "tuning_high: f_high_mhz = 619.9"]
    assert tunebench.judge({"f_low_mhz": [449.9], "f_high_mhz": [620.1], "idd_ma": [1.499]}, LIMITS) == []
    assert tunebench.judge({"idd_ma": [1.501]}, LIMITS) == ["supply_current: idd_ma = 1.501"]


# BAND CHOICE

@pytest.mark.parametrize("frequency, ratio, expected", [
    (510.0, 1.045, 9),          # one step up: 532.95 MHz, 2.05 away, against 556.9 two steps up
    (560.0, 1.045, 7),          # one step down: 535.89 MHz, 0.89 away, against 512.8 two steps down
    (512.0, 1.045, 9),          # 535.04 is 0.04 away, 559.1 far
    (558.0, 1.045, 7),          # 533.97 is 1.03 away
])
def test_the_nearest_code_is_chosen_from_one_measured_code(frequency, ratio, expected):
    assert tunebench.nearest_code(8, frequency, ratio) == expected


@pytest.mark.parametrize("below, above", [(523.0, 546.0), (524.0, 547.5)])
def test_unequal_distances_to_535_pick_the_nearer_in_either_order(below, above):
    ratio = above / below
    nearer = 8 if 535 - below < above - 535 else 9
    assert tunebench.nearest_code(8, below, ratio) == nearer
    assert tunebench.nearest_code(9, above, ratio) == nearer


def test_the_band_choice_stays_inside_the_codes():
    assert tunebench.nearest_code(14, 300.0, 1.045) == 15
    assert tunebench.nearest_code(1, 900.0, 1.045) == 0


def test_two_measured_codes_give_the_step_ratio():
    assert tunebench.step_ratio({6: 500.0, 8: 500.0 * 1.04 ** 2}, 1.05) == pytest.approx(1.04)
    assert tunebench.step_ratio({8: 500.0}, 1.05) == 1.05


def test_a_band_check_without_a_frequency_fails():
    with pytest.raises(tunebench.TuneBenchError):
        tunebench.nearest_code(8, None, 1.045)


# SUPPLY CURRENT

def test_supply_current_is_the_mean_over_twenty_periods_plus_ibias():
    moments, i, _ = edges(90, periods=26)
    supply = -1.2e-3 - 0.4e-3 * np.sin(2 * np.pi * FREQUENCY * moments) ** 2
    record = tunebench.Record(moments, moments * 0, moments * 0 + 1.2, supply, i / 2, -i / 2, i, i)
    # hand calculation: 1.2 mA + 0.4 mA / 2 over whole periods, and the 20 uA of ibias
    assert tunebench.supply_current(record, window(26)) == pytest.approx(1.42, abs=1e-3)


def test_supply_current_over_too_few_periods_fails():
    moments, i, _ = edges(90, periods=10)
    record = tunebench.Record(moments, moments * 0, moments * 0, moments * 0, i, 0 * i, i, i)
    with pytest.raises(tunebench.TuneBenchError, match="20 are needed"):
        tunebench.supply_current(record, window(10))


# DECK AND INPUTS

def test_a_point_keeps_to_its_budget():
    from badringsizer import budget
    assert 200 < tunebench.point_ns() <= budget.BUDGET_NS["tune"]


def test_tuning_curves_are_read_from_their_figures():
    measured = {("tt", 27): {"curve_400mv_mhz": [410.0], "curve_350mv_mhz": [380.0], "f_low_mhz": [380.0]}}
    assert tune.curves(measured) == {("tt", 27): ([0.35, 0.4], [380.0, 410.0])}
    with pytest.raises(tune.TuneError):
        tune.curves({("tt", 27): {"f_low_mhz": [380.0]}})


def test_the_deck_takes_the_code_and_the_runs():
    runs = tunebench.curve_runs(1.2)[:2]
    text = tunebench.deck(tunebench.DECK.read_text(), 11, runs, "h.spice", "n.spice")
    assert ".param code = 11\n" in text
    assert text.count("reset\n") == 2 and "alterparam vc = 0.4\n" in text
    assert text.index(".include h.spice") < text.index(".include n.spice") < text.index("XDUT")


@pytest.mark.parametrize("code", [-1, 16])
def test_a_code_outside_the_band_fails(code):
    with pytest.raises(tunebench.TuneBenchError):
        tunebench.deck(tunebench.DECK.read_text(), code, tunebench.band_runs(1.2), "h", "n")


def test_a_deck_without_its_run_block_fails():
    body = tunebench.DECK.read_text().replace("* END OF RUNS", "")
    with pytest.raises(tunebench.TuneBenchError, match="RUNS"):
        tunebench.deck(body, 8, tunebench.band_runs(1.2), "h", "n")


def test_a_run_too_short_for_its_start_fails():
    with pytest.raises(tunebench.TuneBenchError):
        tunebench.control([tunebench.Run(0.6, 1.2, tunebench.START)])


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(tunebench.TuneBenchError, match="missing"):
        tunebench.read_record(tmp_path / "run0.txt")
    (tmp_path / "run0.txt").write_text("0 1 0 1\nx y\n")
    with pytest.raises(tunebench.TuneBenchError):
        tunebench.read_record(tmp_path / "run0.txt")


def test_missing_predictions_name_their_command(tmp_path):
    with pytest.raises(tunebench.TuneBenchError, match="tune --predict"):
        tunebench.load_predictions("tt", 27, tmp_path / "tune.json")
    (tmp_path / "tune.json").write_text('{"points": {"tt 27": {"code": 8}}}')
    with pytest.raises(tunebench.TuneBenchError, match="no prediction for ss 85"):
        tunebench.load_predictions("ss", 85, tmp_path / "tune.json")


def test_a_drift_is_the_change_of_period_across_the_window():
    moments = np.arange(4000) * 5e-12
    frequency = 500e6 * (1 + 0.01 * moments / moments[-1])
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    i = np.sin(phase)
    record = tunebench.Record(moments, *(7 * [i]))
    record.ip, record.in_ = i, 0 * i
    found, drift = tunebench.run_frequency(record, tunebench.Run(0.6, 1.2, moments[-1]))
    # the window holds 7 to 20 ns of a rise of 1 % over 20 ns; its halves lie about 0.33 % apart
    assert 0.2 < drift < 0.4
    assert found == pytest.approx(500 * (1 + 0.01 * (tunebench.START + moments[-1]) / 2 / moments[-1]), rel=2e-3)


# PREDICTIONS AGAINST THE BENCH

def test_a_prediction_beyond_fifteen_percent_is_a_miss():
    points = {f"{c} 27": {"f_cal_mhz": 535.0, "f_low_mhz": 400.0, "f_high_mhz": 700.0, "kvco_mhz_per_v": [600.0],
                          "idd_ma": 1.2} for c, _ in tune.COMPARE_POINTS}
    measured = {(c, t): {"f_cal_mhz": [535.0], "f_low_mhz": [400.0], "f_high_mhz": [700.0],
                         "kvco_mhz_per_v": [600.0], "idd_ma": [1.2]} for c, t in tune.COMPARE_POINTS}
    assert tune.misses(tune.compare(points, measured)) == []
    measured[("ss", 27)]["idd_ma"] = [1.2 / 1.151]
    measured[("ff", 27)]["kvco_mhz_per_v"] = [600.0, 610.0]
    found = tune.misses(tune.compare(points, measured))
    assert [(row[0], row[1]) for row in found] == [("ss 27", "idd_ma"), ("ff 27", "kvco_mhz_per_v")]


# 20 PS AGAINST 5 PS

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_twenty_picosecond_step_agrees_with_five(tmp_path):
    netlist = Path("build/netlist/ring_vco.spice")
    if not netlist.is_file():
        pytest.fail(kit.missing(netlist))
    header = tmp_path / "header.spice"
    header.write_text(kit.header({"process": "tt"}, 27))
    run = tunebench.lock_runs(0.6, 1.2)[0]
    figures = {}
    for step in ("20p", "5p"):
        record, = tunebench.simulate(tmp_path, f"step{step}", [run], 8, header, netlist.resolve(), step,
                                     log=lambda line: None)
        figures[step] = (tunebench.run_frequency(record, run)[0], tunebench.supply_current(record, run.window),
                         tunebench.lag_degrees(record.time, record.i, record.q, run.window))
    (f20, i20, lag20), (f5, i5, lag5) = figures["20p"], figures["5p"]
    assert f20 == pytest.approx(f5, rel=5e-3)
    assert i20 == pytest.approx(i5, rel=1e-2)
    assert lag20 == pytest.approx(lag5, abs=0.3)


# THE SIZER'S PREDICTION OF ONE POINT

def test_the_predicted_code_puts_the_calibration_frequency_nearest_535():
    import json
    from badringsizer import control_cells, delay_cell, vi
    design = delay_cell.load("design/ring_vco.json")
    control = json.load(open("design/control.json"))["control"]
    entry = next(c for c in LIMITS["corner"] if c["name"] == "tt")
    paper = {"width": control["converter"]["width"], "length": control["converter"]["length"],
             "resistance": control["converter"]["resistance"], "fixed": control["converter"]["fixed_current"]}
    reference = vi.reference_current(0.6, paper, "tt", 27, vi.resistance_factor(entry, 27))
    # a linear law that gives exactly 535 MHz at code 8 and 0.6 V
    law = {"scale": 535.0 / (control_cells.nominal_gain(control, 8) * reference), "exponent": 1.0}
    found = tune.point(design, control, law, entry, 27)
    assert found["code"] == 8
    assert found["f_cal_mhz"] == pytest.approx(535.0, abs=0.01)
    assert found["code_ratio"] == pytest.approx(control["dac"]["ratio"], rel=2e-3)
    # the 528 MHz point lies just below 0.6 V, and the current there is the sum of its parts
    assert 0.55 < found["vctrl_528_v"] < 0.6
    itail = 528.0 / law["scale"]
    core = tune.replica.supply_current(design["cells"]["ring_core"]["devices"], 4 * itail, 4, itail)
    outputs = tune.converter.predict({"converter": design["cells"]["converter"]})
    parts = core + 4 * outputs["supply_current_ua"] * 1e-6 + 4 * outputs["tail_current_ua"] * 1e-6
    assert found["idd_ma"] == pytest.approx((parts + itail / control_cells.nominal_gain(control, 8)) * 1e3, rel=1e-3)


# THE WHOLE CELL'S DESCRIPTION

def test_committed_ring_vco_schematic_is_the_generators_output(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("ring_vco_schematic", "tools/ring_vco_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(folder="xschem", out=tmp_path)
    for name in ("ring_vco.sch", "ring_vco.sym"):
        assert (tmp_path / name).read_text() == open(f"xschem/{name}").read(), name


def test_every_instance_fills_its_cells_ports_and_every_pin_is_used():
    import json
    from badringsizer import ring_vco
    cells = json.load(open("design/ring_vco.json"))["cells"]
    used = set()
    for name, cell, nets in ring_vco.INSTANCES:
        assert len(nets) == len(cells[cell]["ports"]), name
        used.update(nets)
    assert set(ring_vco.PORTS) <= used
    # each ring node carries exactly two converter or dummy inputs
    for node in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"):
        loads = [n for name, cell, nets in ring_vco.INSTANCES if cell.startswith("converter")
                 for n in nets[2:4] if n == node]
        assert len(loads) == 2, node


def test_predictions_move_to_the_code_the_bench_chose():
    import json
    control = json.load(open("design/control.json"))["control"]
    point = {"code": 8, "law": {"scale": 1.0, "exponent": 0.8}, "f_cal_mhz": 540.0, "f_low_mhz": 370.0,
             "f_high_mhz": 710.0, "kvco_mhz_per_v": [700.0], "idd_ma": 1.2}
    points = {f"{c} 27": dict(point) for c, _ in tune.COMPARE_POINTS}
    measured = {(c, t): {"band_code": [8.0], "f_start_mhz": [540.0], "f_cal_mhz": [540.0], "f_low_mhz": [370.0],
                         "f_high_mhz": [710.0], "kvco_mhz_per_v": [700.0], "idd_ma": [1.2]}
                for c, t in tune.COMPARE_POINTS}
    measured[("ss", 27)]["band_code"] = [7.0]
    rows = {(r[0], r[1]): r for r in tune.compare(points, measured, control)}
    step = (control_gain(control, 7) / control_gain(control, 8)) ** 0.8
    assert rows[("ss 27", "f_cal_mhz")][2] == pytest.approx(540.0 * step)
    assert rows[("ss 27", "kvco_mhz_per_v")][2] == pytest.approx(700.0 * step)
    assert rows[("ss 27", "idd_ma")][2] == 1.2
    assert rows[("ss 27", "f_start_mhz")][4] == 0
    assert rows[("tt 27", "f_cal_mhz")][4] == 0


def control_gain(control, code):
    from badringsizer import control_cells
    return control_cells.nominal_gain(control, code)


def test_split_sessions_give_the_records_back_in_run_order(monkeypatch):
    def fake(folder, name, runs, *args):
        return [(name, run.vctrl) for run in runs]
    monkeypatch.setattr(tunebench, "simulate", fake)
    runs = tunebench.curve_runs(1.2)
    records = tunebench.simulate_split("x", "curve", runs, 8, "h", "n", workers=4)
    assert [vctrl for _, vctrl in records] == list(tunebench.GRID)
    assert {name for name, _ in records} == {"curve0", "curve1", "curve2", "curve3"}


def test_a_held_code_is_run_once_even_when_another_lies_nearer(monkeypatch):
    calls = []

    def fake(folder, name, runs, code, *args):
        calls.append(code)
        moments, i, q = edges(90, periods=12, frequency=500e6)
        record = tunebench.Record(moments, moments * 0, moments * 0, moments * 0, i, 0 * i, q, 0 * q)
        return [record]
    monkeypatch.setattr(tunebench, "simulate", fake)
    monkeypatch.setattr(tunebench, "START", 0.0)
    code, measured, _ = tunebench.band_check("x", 8, 1.045, "h", "n", 1.2, "20p", print, hold=True)
    assert (code, calls) == (8, [8])
    # without the hold the check jumps by the ratio; a ring that does not follow the code stops it after three
    # runs, on the measured code nearest 535 MHz (all equal here, so the lowest)
    code, measured, _ = tunebench.band_check("x", 8, 1.045, "h", "n", 1.2, "20p", print)
    assert calls[1:] == [8, 10, 12] and code == 8


# SEARCH FOR THE 495 AND 528 MHZ STEPS

def bent(v):
    """A curve that bends, so a straight line through the ends misplaces both targets."""
    return 300 + 700 * (v - 0.35) + 900 * (v - 0.35) ** 2


def search(curve, start=None):
    known = {tunebench.CALIBRATION_VOLTAGE: curve(tunebench.CALIBRATION_VOLTAGE)} if start is None else start
    known.update({v: curve(v) for v in (tunebench.GRID[0], tunebench.GRID[-1])})
    for _ in range(tunebench.CURVE_ROUNDS):
        needed = tunebench.wanted(known)
        if not needed:
            break
        known.update({v: curve(v) for v in needed})
    return known


@pytest.mark.parametrize("curve", [lambda v: 495 + 776 * (v - 0.548), bent, lambda v: 700 - 900 * (0.85 - v) ** 2])
def test_the_search_finds_the_slopes_of_the_whole_curve(curve):
    known = search(curve)
    assert not tunebench.wanted(known)
    full = [curve(v) for v in tunebench.GRID]
    part = [known.get(v) for v in tunebench.GRID]
    for target in tunebench.LOCK_POINTS:
        assert tunebench.kvco(tunebench.GRID, part, target) == pytest.approx(tunebench.kvco(tunebench.GRID, full, target))
    assert tunebench.crossing(tunebench.GRID, part, 528) == pytest.approx(tunebench.crossing(tunebench.GRID, full, 528))
    assert len(known) < len(tunebench.GRID)


def test_targets_outside_the_measured_range_need_no_run():
    assert tunebench.wanted({0.35: 300.0, 0.6: 400.0, 0.85: 480.0}) == []
    assert tunebench.wanted({0.35: 550.0, 0.6: 700.0, 0.85: 900.0}) == []


def test_a_step_that_misses_its_target_moves_to_the_next():
    # a straight line from 0.35 to 0.6 V puts 495 MHz in the step from 0.55 to 0.6 V
    known = {0.35: 300.0, 0.6: 540.0, 0.85: 700.0}
    assert tunebench.wanted(known, targets=(495.0,)) == [0.55]
    # the curve bends, 0.55 V reads over 495 MHz, so the step below is run
    known[0.55] = 500.0
    assert tunebench.wanted(known, targets=(495.0,)) == [0.5]
    known[0.5] = 470.0
    assert tunebench.wanted(known, targets=(495.0,)) == []


def test_a_ring_that_stops_on_the_grid_is_not_searched_forever(monkeypatch):
    calls = []

    def fake(folder, name, runs, code, *args):
        calls.append([run.vctrl for run in runs])
        moments = np.linspace(0, runs[0].length, 400)
        zeros = moments * 0
        return [tunebench.Record(moments, *([zeros] * 7)) for _ in runs]
    monkeypatch.setattr(tunebench, "simulate", fake)
    monkeypatch.setattr(tunebench, "band_check", lambda *args: (7, {7: 534.0}, 0.0))
    figures = tunebench.measure("x", 7, 1.0576, "h", "n", log=lambda line: None)
    assert calls == [[0.35], [0.85]] or calls == [[0.35, 0.85]]
    assert "f_low_mhz" not in figures and "vctrl_528_v" not in figures


def test_a_slow_ring_is_measured_again_with_the_long_window(monkeypatch):
    calls = []

    def fake(folder, name, runs, code, *args):
        calls.append((name, round(runs[0].length * 1e9)))
        # 180 MHz: two crossings at most in the short window, three periods in the long one
        moments, i, q = edges(90, periods=int(runs[0].length * 180e6) + 1, frequency=180e6)
        return [tunebench.Record(moments, moments * 0, moments * 0, moments * 0, i, 0 * i, q, 0 * q)]
    monkeypatch.setattr(tunebench, "simulate", fake)
    code, measured, _ = tunebench.band_check("x", 8, 1.0576, "h", "n", 1.2, "20p", lambda line: None, hold=True)
    short = round((tunebench.START + tunebench.WINDOW) * 1e9)
    assert calls == [("band0", short), ("band0slow", round((tunebench.START + tunebench.SLOW_WINDOW) * 1e9))]
    assert measured[8] == pytest.approx(180.0, rel=2e-3)


def test_a_ring_that_does_not_run_in_the_long_window_either_fails(monkeypatch):
    def fake(folder, name, runs, code, *args):
        moments = np.linspace(0, runs[0].length, 400)
        zeros = moments * 0
        return [tunebench.Record(moments, *([zeros] * 7))]
    monkeypatch.setattr(tunebench, "simulate", fake)
    with pytest.raises(tunebench.TuneBenchError, match="did not run"):
        tunebench.band_check("x", 8, 1.0576, "h", "n", 1.2, "20p", lambda line: None)
