import pytest

from badringsizer import pushing


def test_percent_per_volt_against_hand_values():
    # (531.0 - 528.4) / 528.4 / 0.1 V = 4.92 %/V
    assert pushing.percent_per_volt(528.4, 531.0, 528.4, 0.1) == pytest.approx(4.92, abs=0.01)


def test_sign_follows_the_direction_in_both_orders():
    assert pushing.percent_per_volt(500.0, 510.0, 505.0, 0.1) > 0
    assert pushing.percent_per_volt(510.0, 500.0, 505.0, 0.1) < 0


def test_zero_reference_or_step_fails():
    with pytest.raises(pushing.PushingError, match="positive"):
        pushing.percent_per_volt(500.0, 510.0, 0.0, 0.1)
    with pytest.raises(pushing.PushingError, match="positive"):
        pushing.percent_per_volt(500.0, 510.0, 505.0, 0.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pushing.PushingError, match="missing"):
        pushing.measure(tmp_path / "none.spice")


def test_schematic_core_pushes_upward(tmp_path):
    result = pushing.measure("build/netlist/ring_core.spice", root=tmp_path)
    assert result["frequency_mhz"][1.1] < result["frequency_mhz"][1.2] < result["frequency_mhz"][1.3]
    assert 0 < result["low_pct_per_v"] < 20
