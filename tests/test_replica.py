import json
import math

import pytest

from badringsizer import delay_cell, gmid, loopgain, replica

CASE = "tests/cases/loop_settling.json"


def test_time_constant_of_a_single_pole_loop():
    # 1 / (2 pi 50 MHz) = 3.183 ns
    assert replica.settling_constant(50e6) == pytest.approx(3.1831e-9, rel=1e-4)
    with pytest.raises(replica.ReplicaError, match="positive"):
        replica.settling_constant(0.0)


def test_supply_current_adds_up_the_mirror_ratios():
    devices = delay_cell.load("design/ring_vco.json")["cells"]["ring_core"]["devices"]
    # 4 x 150 + 75 (half replica) + 37.5 (itail) + 75 (load replica) + 75 (cascode-bias branch) + 20 + 20 (ibias,
    # vnb) + 20 (swing) + 5 + 5 (vcb, vcp) + 2 x 20 (OTAs) + 6 x 2.5 and 2 x 1.25 (boosters, presets) + 60 (stage)
    expected = (600 + 75 + 37.5 + 75 + 75 + 20 + 20 + 20 + 5 + 5 + 40 + 4 * 2.5 + 2 * 1.25 + 60) * 1e-6
    assert replica.supply_current(devices, 150e-6, 4, 37.5e-6) == pytest.approx(expected, rel=1e-6)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build_tables(folder, corners=["tt"], temps=[27], workers=4, command="tests/test_replica.py")
    return folder


def test_hand_loop_gain_against_an_ac_run(tables, tmp_path):
    """The OTA's gm over its load at 10 MHz, from the hand estimate and from an ac run of the schematic core with each loop broken.

    The hand model leaves out every loss (the output stage's drain conductance, the OTA's own poles, wiring), so
    it reads high; a factor of 2 either way falls outside."""
    design = delay_cell.load("design/ring_vco.json")
    hand = replica.estimates(design["cells"]["ring_core"]["devices"], design["targets"]["tail_current"],
                             tables=tables)
    table = loopgain.measure("build/netlist/ring_core.spice", [("tt", 27, 1.2)], scales=(1.0,), root=tmp_path)
    for loop in loopgain.LOOPS:
        simulated = table[(loop, "tt", 27, 1.2, 1.0)]["gain_10mhz_db"]
        difference = loopgain.hand_gain_10mhz(hand, loop) - simulated
        assert 0 <= difference < 6, (loop, difference)


@pytest.mark.xfail(reason="listed miss: the compensation zeros make both loops' decay differ from the "
                          "dominant-pole time constant by 0.5 to 1.8 times", strict=True)
def test_hand_time_constants_against_the_measured_settling(tables):
    """The OTA's gm into its compensation against the decay of each loop's error after a 50 mV supply step."""
    case = json.load(open(CASE))
    design = delay_cell.load("design/ring_vco.json")
    hand = replica.estimates(design["cells"]["ring_core"]["devices"], design["targets"]["tail_current"],
                             tables=tables)
    for loop in ("swing", "current"):
        ratio = case[f"tau_{loop}_ns"] / hand[f"{loop}_loop_tau_ns"]
        # the hand values ignore the loops' second poles; a factor of 2 either way falls outside
        assert 0.7 < ratio < 1.43, (loop, ratio)
