import json
import math

import numpy as np
import pytest

from badringsizer import control_cells, controlbench, handmodel as hm, kit, vi

CONTROL = json.load(open("design/control.json"))["control"]
LIMITS = kit.read_limits("signoff/ring_vco.limits.toml")


def geometric(step, first=10e-6, codes=16):
    return [first * (1 + step) ** k for k in range(codes)]


def figures_of(currents):
    return controlbench.code_figures(np.arange(len(currents)), np.array(currents))


# STEP AND SPAN ARITHMETIC

def test_equal_steps_give_the_step_and_its_span():
    figures = figures_of(geometric(0.0576))
    assert figures["step_max_pct"] == pytest.approx(5.76)
    assert figures["step_min_pct"] == pytest.approx(5.76)
    assert figures["span"] == pytest.approx(1.0576 ** 15)


def test_a_step_just_over_six_percent_is_a_miss():
    currents = geometric(0.0576)
    currents[5:] = [c * 1.0601 / 1.0576 for c in currents[5:]]
    figures = figures_of(currents)
    assert figures["step_max_pct"] == pytest.approx(6.01)
    assert figures["step_max_code"] == 5
    missed = controlbench.judge({**figures, "i0_ratio": 1.0, "rise_min_ua": 1.0})
    assert missed == ["control_step: step_max_pct = 6.01"]


def test_a_span_just_under_two_point_three_is_a_miss():
    step = 2.299 ** (1 / 15) - 1
    figures = figures_of(geometric(step))
    assert figures["span"] == pytest.approx(2.299)
    missed = controlbench.judge({**figures, "i0_ratio": 1.0, "rise_min_ua": 1.0})
    assert missed == ["control_span: span = 2.299"]


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_the_largest_of_two_unequal_steps_is_picked_in_either_order(first, second):
    currents = geometric(0.05)
    ratios = [1.05] * 15
    ratios[first - 1], ratios[second - 1] = 1.059, 1.057
    currents = [10e-6]
    for ratio in ratios:
        currents.append(currents[-1] * ratio)
    figures = figures_of(currents)
    assert figures["step_max_pct"] == pytest.approx(5.9)
    assert figures["step_max_code"] == first
    assert figures["step_min_pct"] == pytest.approx(5.0)


def test_a_missing_code_fails():
    with pytest.raises(controlbench.ControlBenchError, match="15 codes"):
        controlbench.steps(geometric(0.05)[:15])
    with pytest.raises(controlbench.ControlBenchError, match="not 0 to 15"):
        controlbench.code_figures(np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 16]),
                                  np.array(geometric(0.05)))


def test_a_zero_current_code_fails():
    currents = geometric(0.05)
    currents[0] = 0.0
    with pytest.raises(controlbench.ControlBenchError, match="positive"):
        controlbench.steps(currents)


def test_judge_counts_an_absent_figure_as_a_miss():
    assert controlbench.judge({}) == ["control_step: no step_max_pct", "control_span: no span",
                                      "control_fixed_share: no i0_ratio", "control_monotonic: no rise_min_ua"]


def test_fixed_share_just_under_its_limit_is_a_miss():
    figures = {**figures_of(geometric(0.0576)), "rise_min_ua": 0.1, "i0_ratio": 0.899}
    assert controlbench.judge(figures) == ["control_fixed_share: i0_ratio = 0.899"]


# THE BENCH'S FILES

def write_sweeps(folder, codes=None, vctrl=None, supply=None):
    codes = geometric(0.0576) if codes is None else codes
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(len(codes)), codes]))
    volts = np.arange(25) * 0.05
    out = 20e-6 + 40e-6 * volts if vctrl is None else vctrl
    np.savetxt(folder / "vctrl.txt", np.column_stack([volts, out, volts, out / 2.5]))
    supplies = np.array([1.1, 1.15, 1.2, 1.25, 1.3])
    current = 36e-6 * (1 + 0.004 * (supplies - 1.2)) if supply is None else supply
    np.savetxt(folder / "supply.txt", np.column_stack([supplies, current, supplies, current / 2.5]))


def test_figures_from_the_three_sweeps_against_hand_values(tmp_path):
    write_sweeps(tmp_path)
    figures = controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})
    # 20 uA + 40 uA/V: 34 at 0.35 V, 44 at 0.6 V, 54 at 0.85 V; 2 uA a step; reference 8 uA at 0 V
    assert figures["i_035_ua"] == pytest.approx(34.0)
    assert figures["i_060_ua"] == pytest.approx(44.0)
    assert figures["i_085_ua"] == pytest.approx(54.0)
    assert figures["rise_min_ua"] == pytest.approx(2.0)
    assert figures["i0_ratio"] == pytest.approx(1.0)
    # 0.4 %/V by construction: (1.0004 - 0.9996) / 1 / 0.2 V
    assert figures["supply_pct_per_v"] == pytest.approx(0.4)
    assert figures["supply_ref_pct_per_v"] == pytest.approx(0.4)


def test_a_falling_supply_slope_keeps_its_sign(tmp_path):
    supplies = np.array([1.1, 1.15, 1.2, 1.25, 1.3])
    write_sweeps(tmp_path, supply=36e-6 * (1 - 0.006 * (supplies - 1.2)))
    figures = controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})
    assert figures["supply_pct_per_v"] == pytest.approx(-0.6)


def test_a_falling_control_curve_gives_a_negative_rise(tmp_path):
    volts = np.arange(25) * 0.05
    current = 20e-6 + 40e-6 * volts
    current[10] = current[9] - 1e-9
    write_sweeps(tmp_path, vctrl=current)
    figures = controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})
    assert figures["rise_min_ua"] < 0
    assert "control_monotonic" in controlbench.judge({**figures, **figures_of(geometric(0.0576))})[0]


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(controlbench.ControlBenchError, match="missing"):
        controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})
    write_sweeps(tmp_path)
    (tmp_path / "supply.txt").write_text("1.1 3.6e-05\n1.2 nonsense\n")
    with pytest.raises(controlbench.ControlBenchError, match="supply.txt"):
        controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})


def test_a_short_supply_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    np.savetxt(tmp_path / "supply.txt", np.column_stack([[1.1, 1.2, 1.3, 1.4], [1e-5] * 4, [1.1, 1.2, 1.3, 1.4],
                                                         [4e-6] * 4]))
    with pytest.raises(controlbench.ControlBenchError, match="4 rows"):
        controlbench.figures(tmp_path, {"control": {"converter": {"fixed_current": 8e-6}}})


def test_a_design_without_a_fixed_share_fails(tmp_path):
    write_sweeps(tmp_path)
    with pytest.raises(controlbench.ControlBenchError, match="control sizing"):
        controlbench.figures(tmp_path, {"cells": {}})


# THE CELLS' DESCRIPTION

def test_each_branch_conducts_from_its_code_on():
    for branch in range(1, 16):
        network = control_cells.at_least(branch, 3)
        assert [control_cells.conducts(network, band) for band in range(16)] == [band >= branch for band in range(16)]


def test_the_dac_has_fifteen_branches_and_forty_nine_switches():
    devices, nets = control_cells.dac(CONTROL["dac"])
    assert sum(name.startswith("MW") for name in devices) == 49
    assert [f"MS{k}" for k in range(16)] == [name for name in devices if name.startswith("MS")]
    assert all(nets[name][3] == "vdd" for name in devices if devices[name]["model"].endswith("pmos"))


def test_every_finger_lies_on_the_grid():
    for devices in (control_cells.converter(CONTROL["converter"])[0], control_cells.dac(CONTROL["dac"])[0]):
        for size in devices.values():
            if size["model"] != "rppd":
                finger = size["w"] / size["ng"]
                assert abs(finger / 0.005 - round(finger / 0.005)) < 1e-6


def test_missing_branch_widths_fail():
    with pytest.raises(control_cells.ControlCellError, match="15 positive"):
        control_cells.dac({**CONTROL["dac"], "branch_widths": CONTROL["dac"]["branch_widths"][:14]})


def test_nominal_gain_by_hand():
    dac, diode = CONTROL["dac"], CONTROL["converter"]["diode_width"]
    assert control_cells.nominal_gain(CONTROL, 0) == pytest.approx(dac["base_width"] / diode)
    assert control_cells.nominal_gain(CONTROL, 8) == pytest.approx(
        (dac["base_width"] + sum(dac["branch_widths"][:8])) / diode)
    with pytest.raises(control_cells.ControlCellError, match="outside"):
        control_cells.nominal_gain(CONTROL, 16)


# THE SIZER

def test_trim_moves_a_strong_branch_down():
    # branch 4 adds 10 % too much current: its width falls by about that, the others stay
    currents = [10e-6]
    for k in range(15):
        currents.append(currents[-1] + currents[-1] * 0.0576 * (1.1 if k == 3 else 1.0))
    widths = [6.0] * 15
    trimmed = vi.trimmed_widths(widths, currents)
    assert trimmed[3] == pytest.approx(6.0 / 1.1, abs=0.005)
    assert trimmed[:3] == [6.0] * 3
    with pytest.raises(vi.ViError, match="14 branch widths"):
        vi.trimmed_widths(widths[:14], currents)


def test_prediction_against_a_hand_calculation_of_the_degenerated_device():
    """Output at 0.6 V, code 8, tt, 27 C: the EKV constants at L = 0.5 um, the body shift at the source, solved by
    bisection here; plus the fixed share; times the DAC's width ratio."""
    converter = CONTROL["converter"]
    vth, n, ispec = hm.constants("nmos", "tt", 27, 0.5)
    ut = 0.025852   # kT / q at 27 C
    width, length, resistance = converter["width"], converter["length"], converter["resistance"]

    def surplus(current):
        source = current * resistance
        pinch = (0.6 - source - hm.body_shift(source, "tt", 27, 0.5) - vth) / n
        forward = math.log1p(math.exp(pinch / (2 * ut))) ** 2
        reverse = math.log1p(math.exp((pinch - 0.6) / (2 * ut))) ** 2
        return ispec * width / length * (forward - reverse) - current

    low, high = 0.0, 0.6 / resistance
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if surplus(middle) > 0 else (low, middle)
    gain = (CONTROL["dac"]["base_width"] + sum(CONTROL["dac"]["branch_widths"][:8])) / converter["diode_width"]
    by_hand = gain * (converter["fixed_current"] + low)
    entry = next(c for c in LIMITS["corner"] if c["name"] == "tt")
    assert vi.predict(CONTROL, entry, 27, 0.6) == pytest.approx(by_hand, rel=1e-3)
    # the device current itself lies in moderate inversion, between the fixed share and the whole reference
    assert 2e-6 < low < 20e-6


def test_compare_lists_each_point_and_the_misses_beyond_fifteen_percent(tmp_path):
    # tt at the prediction, ss -40 C 20 % under it (a miss of +25 %), ff 85 C 10 % over it (-9 %, no miss),
    # sf and fs at it
    for (corner, temp), scale in zip(vi.COMPARE_POINTS, (1.0, 0.8, 1.1, 1.0, 1.0)):
        entry = next(c for c in LIMITS["corner"] if c["name"] == corner)
        folder = tmp_path / "spec" / "control" / (corner if temp == 27 else f"{corner}_temp_{temp}")
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(
            f"i_{int(round(v * 100)):03d}_ua = {scale * 1e6 * vi.predict(CONTROL, entry, temp, v):.6f}\n"
            for v in (0.35, 0.6, 0.85)))
    rows = vi.compare(CONTROL, LIMITS, run=tmp_path)
    assert [(r[0], r[1], r[2]) for r in rows] == [(c, t, v) for c, t in vi.COMPARE_POINTS for v in (0.35, 0.6, 0.85)]
    found = vi.misses(rows)
    assert {(r[0], r[1]) for r in found} == {("ss", -40)}
    assert all(r[-1] == pytest.approx(0.25, rel=1e-5) for r in found)


def test_compare_without_a_figure_fails(tmp_path):
    for name in ("tt", "ss_temp_-40"):
        folder = tmp_path / "spec" / "control" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("i_035_ua = 20\ni_060_ua = 36\n")
    with pytest.raises(vi.ViError, match="i_085_ua 0 times"):
        vi.compare(CONTROL, LIMITS, run=tmp_path)


def test_compare_without_a_run_names_its_maker(tmp_path):
    with pytest.raises(vi.ViError, match="signoff run signoff/ring_vco.toml"):
        vi.compare(CONTROL, LIMITS, run=tmp_path)


def test_committed_schematics_are_the_generators_output(tmp_path):
    """xschem/vi_converter and band_dac come from tools/control_schematics.py on the committed design."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("control_schematics", "tools/control_schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(folder=tmp_path)
    for name in ("vi_converter.sch", "vi_converter.sym", "band_dac.sch", "band_dac.sym"):
        assert (tmp_path / name).read_text() == open(f"xschem/{name}").read(), name


def test_the_design_file_carries_the_control_sizing():
    design = json.load(open("design/ring_vco.json"))
    assert design["control"] == CONTROL
    cells = control_cells.cells(CONTROL)
    for name in ("vi_converter", "band_dac"):
        assert design["cells"][name] == cells[name]


@pytest.fixture(scope="module")
def bench_points(tmp_path_factory):
    """The control bench on the sizer's own subcircuits at the three points of the comparison."""
    from badringsizer import ngspice
    root = tmp_path_factory.mktemp("control")
    figures = {}
    for corner, temp in vi.COMPARE_POINTS:
        entry = next(c for c in LIMITS["corner"] if c["name"] == corner)
        result = ngspice.run(vi.bench_job(f"{corner}_{temp}", CONTROL, entry, temp), root)
        figures[(corner, temp)] = (entry, vi.bench_figures(result, CONTROL))
    return figures


def test_predicted_output_at_tt_against_the_bench(bench_points):
    """Hand model against ngspice on the same drawn pair at 0.6 V, code 8: within 15 %, which a factor of 2 in the
    fixed share, the DAC gain or the degeneration would break."""
    entry, figures = bench_points[("tt", 27)]
    predicted = vi.predict(CONTROL, entry, 27, 0.6) * 1e6
    assert predicted == pytest.approx(figures["i_060_ua"], rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss: the hand model reads 16 % over ngspice at ff, 85 C and 0.35 V, "
                                       "at the bottom of the window")
def test_prediction_misses_listed(bench_points):
    """Every point of the comparison within 15 %; the one beyond is listed in doc/ring_vco.rst, Control input."""
    found = []
    for (corner, temp), (entry, figures) in bench_points.items():
        for vctrl in (0.35, 0.6, 0.85):
            predicted = vi.predict(CONTROL, entry, temp, vctrl) * 1e6
            error = predicted / figures[f"i_{int(round(vctrl * 100)):03d}_ua"] - 1
            if abs(error) > 0.15:
                found.append(f"{corner} {temp} C {vctrl} V {error:+.0%}")
    assert found == []
