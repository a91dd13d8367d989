import pytest

from badringsizer import delay_cell as dc
from badringsizer import proof

SS = {"name": "ss", "process": "ss", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs"}


def test_kit_corner_values():
    assert proof.section_value("cornerRES.lib", "res_wcs", "rsh_rppd") == pytest.approx(286.0)
    assert proof.section_value("cornerCAP.lib", "cap_wcs", "cap_carea") == pytest.approx(1.65e-15)
    assert proof.corner_factors(SS) == pytest.approx((1.1, 1.1))
    assert proof.corner_factors({"name": "tt", "process": "tt"}) == pytest.approx((1.0, 1.0))


def test_ss_prediction_against_hand_calculation():
    design = dc.load("design/ring_vco.json")
    t, p = design["targets"], design["predictions"]
    # C = 1.1 MIM + devices, Vsw = 1.1 x 0.4 V, f = Itail / (8 k C Vsw)
    node = (1.1 * p["mim_capacitance_ff"] + p["device_capacitance_ff"]) * 1e-15
    hand = t["tail_current"] / (8 * t["delay_constant"] * node * 0.44) / 1e6
    assert proof.predict(design, SS)["f_mhz"] == pytest.approx(hand, rel=1e-6)


def test_misses_just_past_the_tolerance_in_both_orders():
    assert proof.misses({"f": 115.1}, {"f": 100.0}) and proof.misses({"f": 84.9}, {"f": 100.0})
    assert not proof.misses({"f": 114.9}, {"f": 100.0}) and not proof.misses({"f": 85.1}, {"f": 100.0})


def test_zero_simulated_figure_fails():
    with pytest.raises(proof.ProofError, match="zero"):
        proof.misses({"f": 1.0}, {"f": 0.0})


def test_unknown_section_fails():
    with pytest.raises(proof.ProofError, match="no section"):
        proof.section_value("cornerRES.lib", "res_nokit", "rsh_rppd")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="missing"):
        proof.prove(tmp_path / "none.spice")
