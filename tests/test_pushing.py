import pytest

from badringsizer import corebench, pushing


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pushing.PushingError, match="missing"):
        pushing.measure(tmp_path / "none.spice")


def test_schematic_core_with_two_loops(tmp_path):
    result = pushing.measure("build/netlist/ring_core.spice", root=tmp_path)
    frequency = result["frequency_mhz"]
    low, high = corebench.pushing(frequency[1.1], frequency[1.2], frequency[1.3])
    assert (result["low_pct_per_v"], result["high_pct_per_v"]) == (low, high)
    # the single replica loop pushed +5.6 and +4.9 %/V here; the second loop takes out most of it
    assert abs(low) < 3 and abs(high) < 3
