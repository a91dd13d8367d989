import json
import math
import os
import shutil
import subprocess

import pytest

from badringsizer import delay_cell as dc
from badringsizer import handmodel as hm
from badringsizer.handmodel_data import BODY_SHIFT
from badringsizer.kit import kit_path


# EQUATIONS AGAINST A HAND CALCULATION

def test_stage_delay_at_528_mhz():
    # 1 / (2 * 4 * 528 MHz) = 236.74 ps
    assert dc.stage_delay(528e6, 4) == pytest.approx(236.742e-12, rel=1e-4)


def test_node_capacitance_and_back():
    # 236.74 ps * 150 uA / (0.5 * 0.4 V) = 177.56 fF
    node = dc.node_capacitance(236.742e-12, 150e-6, 0.4, 0.5)
    assert node == pytest.approx(177.56e-15, rel=1e-3)
    delay = dc.delay_from_node(node, 150e-6, 0.4, 0.5)
    assert dc.frequency_from_delay(delay, 4) == pytest.approx(528e6, rel=1e-5)


def test_passives_against_hand_values():
    # 9.8 um square: 1.5 fF/um2 * 96.04 um2 + 40 aF/um * 39.2 um = 145.63 fF
    assert dc.mim_capacitance(9.8, 9.8) == pytest.approx(145.63e-15, rel=1e-3)
    assert dc.mim_side(145.63e-15) == pytest.approx(9.8, abs=0.01)
    # (70e-6 + 260 * 10e-6) / 0.5e-6 = 5340 ohm
    assert dc.rppd_resistance(10.0) == pytest.approx(5340.0, rel=1e-6)
    assert dc.rppd_length(5340.0) == pytest.approx(10.0, rel=1e-6)


def test_headroom_against_hand_calculation():
    report = dc.headroom_at_crossing(15.0, 0.13, 50.8, 0.3, 33.8, 0.13, 150e-6, 1.1, 0.435, "ss", -40)
    vth, n, ispec = hm.constants("nmos", "ss", -40, 0.13)
    ut = 0.025852 * 233.15 / 300.15
    ic = 75e-6 / (ispec * 15.0 / 0.13)
    overdrive = 2 * n * ut * math.log(math.exp(math.sqrt(ic)) - 1)
    # the source settles where gate - Vgs(Vsb = source) = source; the shift follows the square-root law
    shift04 = BODY_SHIFT[("ss", -40, 0.13)]
    source = 0.8825 - vth - overdrive
    for _ in range(30):
        body = shift04 * (math.sqrt(0.8 + source) - math.sqrt(0.8)) / (math.sqrt(1.2) - math.sqrt(0.8))
        source = 0.8825 - vth - overdrive - body
    assert report["common_source"] == pytest.approx(source, abs=1e-3)
    assert report["input_vgs"] == pytest.approx(0.8825 - source, abs=1e-3)
    assert report["margin"] == pytest.approx(
        report["common_source"] - report["tail_vdsat"] - report["cascode_vdsat"], abs=1e-3)


def test_body_effect_raises_the_input_vgs():
    flat = hm.gate_source_voltage(75e-6, 15.0, 0.13, "nmos", "ss", -40)
    lifted = hm.gate_source_voltage(75e-6, 15.0, 0.13, "nmos", "ss", -40, 0.4)
    assert lifted - flat == pytest.approx(BODY_SHIFT[("ss", -40, 0.13)], abs=1e-6)
    with pytest.raises(hm.HandModelError, match="forward-biases"):
        hm.body_shift(-0.01, "ss", -40, 0.13)


def test_sized_design_meets_its_targets():
    design = dc.size()
    assert design["predictions"]["frequency_mhz"] == pytest.approx(528, rel=0.01)
    assert design["headroom"]["margin"] >= 0.1
    devices = design["cells"]["ring_core"]["devices"]
    cell = design["cells"]["delay_cell"]["devices"]
    assert devices["MR6"]["w"] == pytest.approx(cell["M6"]["w"] / 2)
    assert devices["MTI"]["w"] == pytest.approx(cell["M6"]["w"] / 4)


# LIMITS THE CODE CHECKS

def test_headroom_just_below_the_limit_fails():
    report = {"margin": 0.0999, "corner": "ss", "temp": -40}
    with pytest.raises(dc.SizingError, match="headroom"):
        dc.check_headroom(report, 0.1)


def test_headroom_just_above_the_limit_passes():
    report = {"margin": 0.1001, "corner": "ss", "temp": -40}
    assert dc.check_headroom(report, 0.1) is report


def test_finger_just_over_ten_um_fails():
    cells = {"c": {"devices": {"M1": {"model": "sg13_lv_nmos", "w": 20.02, "l": 0.13, "ng": 2}}}}
    with pytest.raises(dc.SizingError, match="fingers"):
        dc.check_fingers(cells)
    cells["c"]["devices"]["M1"]["w"] = 20.0
    assert dc.check_fingers(cells) is cells


def test_no_room_for_the_mim_fails():
    with pytest.raises(dc.SizingError, match="load capacitor"):
        dc.mim_side(-1e-18)
    assert dc.mim_side(1e-15) > 0


def test_resistor_shorter_than_its_heads_fails():
    heads = dc.RPPD_HEAD / (dc.RPPD_WIDTH * 1e-6)
    with pytest.raises(dc.SizingError, match="shorter"):
        dc.rppd_length(heads * 0.999)
    assert dc.rppd_length(heads * 1.01) > 0


def test_length_outside_the_fit_fails():
    with pytest.raises(hm.HandModelError, match="outside"):
        hm.constants("nmos", "tt", 27, 0.129)
    with pytest.raises(hm.HandModelError, match="outside"):
        hm.constants("nmos", "tt", 27, 0.501)
    assert hm.constants("nmos", "tt", 27, 0.13)


def test_length_interpolation_in_both_orders():
    short = hm.constants("nmos", "tt", 27, 0.13)[0]
    long = hm.constants("nmos", "tt", 27, 0.3)[0]
    middle = hm.constants("nmos", "tt", 27, 0.215)[0]
    assert min(short, long) < middle < max(short, long)
    assert middle == pytest.approx((short + long) / 2, abs=1e-6)


def test_vdsat_below_weak_inversion_fails():
    with pytest.raises(hm.HandModelError, match="weak-inversion"):
        hm.width_for_saturation(1e-4, 0.05, 0.3, "nmos", "tt", 27)


def test_unknown_corner_fails():
    with pytest.raises(hm.HandModelError, match="no hand-model constants"):
        hm.constants("nmos", "nokit", 27, 0.13)


# DESIGN FILE

def test_missing_design_file_fails(tmp_path):
    with pytest.raises(dc.SizingError, match="missing"):
        dc.load(tmp_path / "ring_vco.json")


def test_garbled_design_file_fails():
    with pytest.raises(dc.SizingError, match="not valid JSON"):
        dc.load("tests/cases/garbled_ring_vco.json")


def test_design_without_cells_fails(tmp_path):
    path = tmp_path / "ring_vco.json"
    path.write_text(json.dumps({"targets": {}, "predictions": {}, "headroom": {}}))
    with pytest.raises(dc.SizingError, match="lacks cells"):
        dc.load(path)


def test_design_with_a_negative_width_fails(tmp_path):
    design = dc.size()
    design["cells"]["delay_cell"]["devices"]["M1"]["w"] = -1.0
    path = tmp_path / "ring_vco.json"
    dc.write(design, path)
    with pytest.raises(dc.SizingError, match="M1"):
        dc.load(path)


def test_committed_design_is_the_sizer_output():
    from badringsizer import ring_vco
    design = ring_vco.size()
    design.update(ring_vco.measured_entries("design/ring_vco.json"))
    assert dc.load("design/ring_vco.json") == json.loads(json.dumps(design))
    assert "typical" in design


def test_sizing_again_keeps_the_measured_typical_point_and_a_garbled_file_fails(tmp_path):
    from badringsizer import ring_vco
    path = tmp_path / "ring_vco.json"
    path.write_text(json.dumps({"cells": {}, "typical": {"code": 7, "vctrl": 0.592}}))
    assert ring_vco.measured_entries(path) == {"typical": {"code": 7, "vctrl": 0.592}}
    assert ring_vco.measured_entries(tmp_path / "none.json") == {}
    path.write_text("{not json")
    with pytest.raises(dc.SizingError):
        ring_vco.measured_entries(path)


# SECOND SIMULATION OF ONE HAND-MODEL POINT

def test_input_vgs_against_ngspice(tmp_path):
    shutil.copy(kit_path() / "libs.tech/ngspice/.spiceinit", tmp_path)
    deck = tmp_path / "vgs.sp"
    deck.write_text("""* input device at the crossing current, ss, -40 C, diode connected
.lib cornerMOSlv.lib mos_ss
.temp -40
Ib 0 g 75u
XM1 g g 0 0 sg13_lv_nmos w=15u l=0.13u ng=4 m=1
.control
op
print v(g)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stderr
    line = next(l for l in result.stdout.splitlines() if l.startswith("v(g) ="))
    simulated = float(line.split("=")[1])
    predicted = hm.gate_source_voltage(75e-6, 15.0, 0.13, "nmos", "ss", -40)
    assert predicted == pytest.approx(simulated, abs=0.03)
