import dataclasses
import math
import subprocess

import pytest

from badringsizer import converter as cv
from badringsizer import delay_cell as dc
from badringsizer import ngspice


def sized(**changes):
    return cv.size(dataclasses.replace(cv.Targets(), **changes))


# EQUATIONS AGAINST A HAND CALCULATION

def test_input_pair_and_tail_against_hand_values():
    # 5 uA / (0.375 * 433.198 nA / 0.13 um) = 4.001 um, two fingers of 2 um
    assert cv.input_width(5e-6, 0.375, 0.13) == pytest.approx(4.001, rel=1e-3)
    # 10 uA from a 20 uA diode of 4 um: half its width at the same length
    devices = cv.size()["converter"]["devices"]
    assert devices["M5"] == {"model": "sg13_lv_nmos", "w": 2.0, "l": 2.0, "ng": 1}
    assert devices["M1"]["w"] == 4.0 and devices["M1"]["ng"] == 2


def test_steering_against_hand_value():
    # IC = 5 uA / (433.198 nA * 4 / 0.13) = 0.3751; 2 ID / gm = n UT (1 + sqrt(1 + 4 IC)) = 0.08813 V at tt, 27 C
    vdsat = 1.320682 * 0.025852 * (1 + math.sqrt(1 + 4 * 0.37509))
    assert cv.steered(0.175, 5e-6, 4.0, 0.13, "tt", 27) == pytest.approx(math.tanh(0.175 / vdsat), rel=1e-3)
    assert math.tanh(0.175 / vdsat) == pytest.approx(0.963, abs=1e-3)


def test_supply_prediction_against_hand_sum():
    # c, e and out: 20 fF + 1.5 fF/um * 1.7 um of gates + 0.75 fF/um * 2.65 um and 0.65 fF/um * 2.05 um of drains
    switched = 20 + 1.5 * 1.7 + 0.75 * 2.65 + 0.65 * 2.05
    # 10 uA of tail, 5 uA in the copy M7 (M7 = M3), and the switched charge at 1.2 V and 528 MHz
    supply = 10 + 5 + switched * 1.2 * 0.528
    predictions = cv.predict(cv.size())
    assert predictions["switched_capacitance_ff"] == pytest.approx(switched, abs=0.01)
    assert predictions["supply_current_ua"] == pytest.approx(supply, abs=0.01)


def test_output_stage_switches_at_the_crossing():
    devices = cv.size()["converter"]["devices"]
    assert cv.check_balance(devices) == pytest.approx(devices["M6"]["w"] / devices["M3"]["w"])
    assert devices["M9"]["w"] / devices["M8"]["w"] * devices["M7"]["w"] / devices["M3"]["w"] == pytest.approx(1.5)


def test_dummy_is_the_converter_without_its_inverters():
    cells = cv.size()
    assert cells["converter_dummy"]["devices"] == {n: cells["converter"]["devices"][n] for n in cv.FRONT_END}
    assert cells["converter_dummy"]["ports"] == ["vdd", "vss", "inp", "inn", "vbn"]


# LIMITS THE CODE CHECKS

def test_steering_just_past_the_limit_fails():
    worst = cv.check_steering(0.175, 5e-6, 4.0, 0.13, 0.0)[0]
    sized(steering=worst - 1e-4)
    with pytest.raises(dc.SizingError, match="steers"):
        sized(steering=worst + 1e-4)


def test_tail_that_is_no_whole_fraction_fails():
    assert cv.tail_ratio(5e-6, 20e-6) == pytest.approx(0.25)
    with pytest.raises(dc.SizingError, match="whole"):
        cv.tail_ratio(10.1e-6, 20e-6)


def test_unbalanced_output_stage_fails():
    devices = cv.size()["converter"]["devices"]
    devices["M9"] = {**devices["M9"], "w": devices["M9"]["w"] * 1.001}
    with pytest.raises(dc.SizingError, match="away from the input crossing"):
        cv.check_balance(devices)


def test_copy_that_needs_part_of_a_finger_fails():
    with pytest.raises(dc.SizingError, match="fingers"):
        sized(copy_fingers=4)


def test_current_just_over_the_budget_fails():
    predicted = cv.predict(cv.size())["supply_current_ua"] * 1e-6
    sized(current_limit=predicted + 0.02e-6)
    with pytest.raises(dc.SizingError, match="budget"):
        sized(current_limit=predicted - 0.02e-6)


def test_input_finger_just_over_ten_um_fails():
    # IC that puts 10.1 um into one finger, and one that puts 9.95 um
    ispec = 4.33198e-7
    sized(input_fingers=1, input_inversion=5e-6 * 0.13 / (9.95 * ispec), steering=0.5)
    with pytest.raises(dc.SizingError, match="fingers, over the 10.0 um limit"):
        sized(input_fingers=1, input_inversion=5e-6 * 0.13 / (10.1 * ispec), steering=0.5)


# SECOND SIMULATION OF THE PREDICTIONS

def test_predicted_current_and_input_capacitance_against_ngspice(tmp_path):
    subprocess.run(["bash", "xschem/netlist.sh", "converter", str(tmp_path)], check=True)
    context = {"corner": "tt", "temp": 27, "vdd": 1.2, "netlist": str(tmp_path / "converter.spice")}
    printed = ngspice.run(ngspice.Job("converter", "converter_supply.sp.j2", context), tmp_path).printed
    predictions = cv.predict(cv.size())
    # the prediction leaves out the current through both devices of a switching stage, so it sits below
    assert 0.75 < predictions["supply_current_ua"] / printed["idd_ua"] < 1.0
    assert predictions["input_capacitance_ff"] == pytest.approx(printed["cin_ff"], rel=0.15)
