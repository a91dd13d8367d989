import argparse
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "converter_mismatch.py"
spec = importlib.util.spec_from_file_location("converter_mismatch", SCRIPT)
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)

NETLIST = """.subckt converter vdd vss inp inn out vbn
X0 a inn cs vss sg13_lv_nmos w=2u l=0.13u
X1 a a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XC inn x cap_cmim w=5u l=5u
Cw0 a b 1f
.ends converter"""


def options(**changes):
    values = dict(frequency=528e6, amplitude=0.4, common=1.0, load="20f", periods=2, temp=27, bias_mismatch=False)
    values.update(changes)
    return argparse.Namespace(**values)


def test_only_the_kept_devices_keep_mismatch():
    lines = tool.keep_mismatch(NETLIST, ["X0"]).splitlines()
    assert not lines[1].endswith("mm_ok=0")
    assert lines[2].endswith("mm_ok=0")
    assert lines[3].endswith("mm_ok=0")
    assert not lines[4].endswith("mm_ok=0")


def test_every_device_keeps_mismatch_by_default():
    assert "mm_ok=0" not in tool.keep_mismatch(NETLIST, [".*"])


@pytest.mark.parametrize("mismatch, section", [(True, "mos_tt_mismatch"), (False, "mos_tt\n")])
def test_the_deck_uses_the_asked_model_section_and_seed(mismatch, section):
    text = tool.deck(options(), "tt", 7, mismatch)
    assert section in text
    assert ".option seed=7" in text
    assert "mm_ok=0" in text


def test_the_bias_diode_keeps_mismatch_when_asked():
    assert "mm_ok=1" in tool.deck(options(bias_mismatch=True), "tt", 1, True)


def test_delay_is_the_mean_of_rising_and_falling_edges():
    output = ("rise0 = 1.0e-10\nfall0 = 2.0e-10\nrise1 = 1.2e-10\nfall1 = 2.2e-10\nidd_ua = 40\nswing_pct = 100\n"
              "cinp_ff = 8\ncinn_ff = 9\n")
    result = tool.figures(output, options())
    assert result["delay_ps"] == pytest.approx(160)
    assert result["duty_pct"] == pytest.approx(50 + 100e-12 * 528e6 * 100)
    assert result["cin_ff"] == pytest.approx(8.5)


def test_a_missing_edge_gives_no_figures():
    assert tool.figures("rise0 = 1e-10\nrise1 = 1e-10\nfall0 = 2e-10\n", options()) is None
