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


def test_body_effect_copy_ties_exactly_the_input_devices():
    text = ("XM1 outn inp cs vss sg13_lv_nmos w=30u\nXM2 outp inn cs vss sg13_lv_nmos w=30u\n"
            "XM5 cs vcn tn vss sg13_lv_nmos w=43.6u\nXMR1 rep vdd rcs vss sg13_lv_nmos w=15u\n")
    copy = pushing.without_body_effect(text)
    assert "XM1 outn inp cs cs " in copy and "XM2 outp inn cs cs " in copy and "XMR1 rep vdd rcs rcs " in copy
    assert "XM5 cs vcn tn vss " in copy


def test_body_effect_copy_of_a_foreign_netlist_fails():
    with pytest.raises(pushing.PushingError, match="XM1"):
        pushing.without_body_effect("XM9 a b c vss sg13_lv_nmos\n")
