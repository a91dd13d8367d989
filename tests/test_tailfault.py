import shutil

import pytest

from badringsizer import tailfault

CASE = "tests/cases/tail_fingers.spice"


def widths(text):
    return {line.split()[0]: line.split(" w=")[1].split()[0] for line in text.splitlines() if " w=" in line}


def test_only_the_tails_and_the_sink_are_halved():
    variants = tailfault.variants(CASE)
    tails, count = variants["tails"]
    assert count == 2
    assert widths(tails) == {"X6": "3.175u", "X7": "3.175u", "X8": "4u", "X9": "5.45u", "X67": "6u", "X71": "6u",
                             "X146": "6u"}
    both, count = variants["tails_and_sink"]
    assert count == 3
    assert widths(both)["X67"] == "3u"
    assert widths(both)["X146"] == "6u" and widths(both)["X71"] == "6u"


def test_a_netlist_without_tails_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt ring_core a b\n.ends\n")
    with pytest.raises(tailfault.TailFaultError, match="tail fingers"):
        tailfault.variants(path)


def test_missing_netlist_names_the_command(tmp_path):
    shutil.copy(CASE, tmp_path / "x.spice")
    with pytest.raises(tailfault.TailFaultError, match="make signoff"):
        tailfault.run(tmp_path / "build/signoff/ring_vco/netlists/ring_core.spice", {})
