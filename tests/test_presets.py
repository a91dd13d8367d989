import pytest

from badringsizer import presets


def test_worst_follower_in_both_orders():
    low = {("tt", 27, 1.0, 1.2): {"maa": 1e-12, "mab": -3e-12}}
    high = {("ff", 85, 0.3, 1.3): {"maa": 2e-9, "mab": 0.0}}
    assert presets.worst({**low, **high}) == (("ff", 85, 0.3, 1.3), 2e-9)
    assert presets.worst({**high, **low}) == (("ff", 85, 0.3, 1.3), 2e-9)
    assert presets.worst(low) == (("tt", 27, 1.0, 1.2), 3e-12)


def test_nothing_measured_fails():
    with pytest.raises(presets.PresetError, match="no preset"):
        presets.worst({})


def test_missing_netlist_names_the_command(tmp_path):
    with pytest.raises(presets.PresetError, match="make netlists"):
        presets.measure(tmp_path / "build/netlist/ring_core.spice")


def test_followers_stay_off_at_a_third_of_the_current(tmp_path):
    currents = presets.measure("build/netlist/ring_core.spice", corners=["ff"], temps=(85,), scales=(0.3,),
                               supplies=(1.3,), root=tmp_path)
    _, value = presets.worst(currents)
    assert value < presets.LIMIT
