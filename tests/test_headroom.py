import pytest

from badringsizer import delay_cell as dc
from badringsizer import handmodel as hm
from badringsizer import headroom


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    return headroom.measure("build/netlist/ring_core.spice", corner="ss", temp=-40, vdd=1.1,
                            root=tmp_path_factory.mktemp("headroom"))


def test_common_source_against_the_hand_model(cold):
    # the hand model at the simulated gate voltage, with its body effect, within 40 mV
    design = dc.load("design/ring_vco.json")
    pair = design["cells"]["delay_cell"]["devices"]["M1"]
    gate = cold["nodes"]["o1p"]
    source = 0.0
    for _ in range(30):
        source = gate - hm.gate_source_voltage(75e-6, pair["w"], pair["l"], "nmos", "ss", -40, source)
    assert cold["nodes"]["xdut.x1.cs"] == pytest.approx(source, abs=0.04)


def test_replica_holds_the_reference(cold):
    assert cold["nodes"]["xdut.rep"] == pytest.approx(cold["nodes"]["xdut.vsref"], abs=0.01)


def test_lowest_margins_in_both_orders():
    assert headroom.lowest({"a": 0.2, "b": -0.1}, 1) == [("b", -0.1)]
    assert headroom.lowest({"b": -0.1, "a": 0.2}, 1) == [("b", -0.1)]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.measure(tmp_path / "none.spice")


def test_unknown_corner_fails():
    with pytest.raises(headroom.HeadroomError, match="no corner"):
        headroom.measure("build/netlist/ring_core.spice", corner="nokit")
