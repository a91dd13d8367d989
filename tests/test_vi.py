import json
import math

import pytest

from badringsizer import delay_cell as dc
from badringsizer import kit, ngspice, vi

LIMITS = kit.read_limits("signoff/ring_vco.limits.toml")
LAWS = json.load(open("tests/cases/core_law.json"))
DESIGN = {"width": 4.0, "length": 0.5, "resistance": 16e3, "fixed": 12e-6, "ratio": 1.06, "gain": 0.914}


def test_power_law_against_hand_values_in_both_orders():
    # f = 500 MHz at 40 uA and 550 at 44 uA: exponent ln(1.1) / ln(1.1) = 1
    law = vi.fit_power_law([(40e-6, 500.0), (44e-6, 550.0)])
    assert law["exponent"] == pytest.approx(1.0)
    assert vi.fit_power_law([(44e-6, 550.0), (40e-6, 500.0)]) == law
    assert vi.core_frequency(law, 42e-6) == pytest.approx(525.0)


def test_power_law_needs_two_currents():
    with pytest.raises(vi.ViError, match="two positive"):
        vi.fit_power_law([(40e-6, 500.0), (40e-6, 510.0)])


def test_equal_ratio_dac_keeps_its_steps():
    report = vi.check_dac(DESIGN)
    assert report["largest_step"] == pytest.approx(0.06)
    assert report["span"] == pytest.approx(1.06 ** 15)
    assert report["span"] > 2.39


def test_dac_step_just_past_six_percent_fails():
    with pytest.raises(vi.ViError, match="exceeds"):
        vi.check_dac({**DESIGN, "ratio": 1.0601})


def test_code_outside_the_dac_fails():
    with pytest.raises(vi.ViError, match="outside"):
        vi.dac_gain(16, DESIGN)


def test_converter_current_solves_its_degeneration():
    current = vi.converter_current(0.6, DESIGN, "tt", 27, 16e3)
    source = current * 16e3
    from badringsizer import handmodel as hm
    shift = hm.body_shift(source, "tt", 27, 0.5)
    assert hm.drain_current(0.6 - source - shift, 0.6, 4.0, 0.5, "nmos", "tt", 27) == pytest.approx(current, rel=1e-6)


def test_converter_current_against_ngspice(tmp_path):
    # the same degenerated device in ngspice, rppd sized for 16 kohm
    length = dc.rppd_length(16e3)
    entry = next(c for c in LIMITS["corner"] if c["name"] == "tt")
    result = ngspice.run(ngspice.Job("vi", "vi_point.sp.j2",
                                     {"sections": kit.model_sections(entry), "temp": 27, "vctrl": 0.6, "width": 4.0,
                                      "length": 0.5, "resistor_length": round(length, 3)}), tmp_path)
    assert vi.converter_current(0.6, DESIGN, "tt", 27, 16e3) == pytest.approx(result.printed["current"], rel=0.15)


def test_calibration_picks_the_nearest_code():
    law = {"scale": 535.0 / 30e-6, "exponent": 1.0}
    flat = {**DESIGN, "fixed": 30e-6, "width": 1e-6, "gain": 1.0, "ratio": 1.06}
    entry = {"name": "tt", "process": "tt"}
    assert vi.tuning(flat, law, entry, 27)["code"] == 0


def test_margin_just_past_a_limit_is_negative():
    inside = {"f_low_mhz": 449.9, "f_high_mhz": 620.1, "kvco_mhz_per_v": {495.0: 600.0, 528.0: 899.0}}
    outside = {**inside, "kvco_mhz_per_v": {495.0: 600.0, 528.0: 901.0}}
    assert vi.margins(inside) > 0 > vi.margins(outside)
    assert vi.margins({**inside, "kvco_mhz_per_v": {495.0: None, 528.0: 600.0}}) == -math.inf


@pytest.mark.parametrize("point", ["ss 85", "ff -40"])
def test_first_cut_meets_the_tuning_rows_at_the_extreme_points(point):
    corner, temp = point.split()
    entry = next(c for c in LIMITS["corner"] if c["name"] == corner)
    figures = vi.tuning(DESIGN, LAWS[point], entry, int(temp))
    assert figures["f_low_mhz"] <= 450 and figures["f_high_mhz"] >= 620
    assert all(300 <= k <= 900 for k in figures["kvco_mhz_per_v"].values())
    assert abs(figures["f_cal_mhz"] - 535) <= 535 * 0.03


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vi.ViError, match="missing"):
        vi.core_runs(tmp_path / "none.spice")
