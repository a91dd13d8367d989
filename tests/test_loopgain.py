import pytest

from badringsizer import loopgain

NETLIST = """* core
.subckt ring_core vdd vss ibias itail o1p o1n
XMNOB fb lrep ocs vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMNOC fc rep ocs2 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
"""


def test_each_loop_is_broken_at_its_own_sense_input():
    swing = loopgain.broken(NETLIST, "swing")
    assert "XMNOB fb loop_in ocs" in swing and "XMNOC fc rep ocs2" in swing
    assert "Lbreak lrep loop_in 1G" in swing
    assert swing.index("Lbreak") < swing.index(".ends")
    current = loopgain.broken(NETLIST, "current")
    assert "XMNOC fc loop_in ocs2" in current and "XMNOB fb lrep ocs" in current
    assert "Lbreak rep loop_in 1G" in current


def test_netlist_without_the_sense_device_fails():
    with pytest.raises(loopgain.LoopGainError, match="not one"):
        loopgain.broken(NETLIST.replace("XMNOB", "XMNOX"), "swing")
    with pytest.raises(loopgain.LoopGainError, match="no subcircuit"):
        loopgain.broken("* empty\n", "swing")


def test_least_margin_in_both_orders():
    low = {("swing", "ss", -40, 1.3, 0.6): {"margin_deg": 42.7}}
    high = {("swing", "tt", 27, 1.2, 1.0): {"margin_deg": 95.0}}
    assert loopgain.least_margin({**low, **high}, "swing")[1] == 42.7
    assert loopgain.least_margin({**high, **low}, "swing")[1] == 42.7
    with pytest.raises(loopgain.LoopGainError, match="no result"):
        loopgain.least_margin(high, "current")


def test_missing_netlist_names_the_command(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="make netlists"):
        loopgain.measure(tmp_path / "build/netlist/ring_core.spice", [("tt", 27, 1.2)])
