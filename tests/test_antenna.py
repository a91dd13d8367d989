import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from badringsizer import antenna
from badringsizer.kit import kit_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KLAYOUT = kit_path() / "libs.tech" / "klayout"
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)


def metal_ratio():
    # The deck lays the kit's rule values under its own default file, so the default file decides.
    decks = KLAYOUT / "tech" / "drc" / "rule_decks"
    key = re.search(r"ant_b_ratio = drc_rules\['(\w+)'\]", (decks / "antenna.drc").read_text()).group(1)
    return float(json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"][key])


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def probe(path, target):
    """An nmos whose gate reaches only a Metal1 and Metal2 wire, sized to a metal to gate area ratio."""
    for folder in (KLAYOUT / "python", KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401

    layout = new_layout()
    top = layout.create_cell("probe")
    nmos = layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": "1"})
    top.insert(db.CellInstArray(nmos.cell_index(), db.Trans()))
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    gate = region(GATPOLY) & region(ACTIV)

    # poly contact on field, above the source and drain Metal1
    for layer, box in ((GATPOLY, db.Box(340, 1000, 470, 1400)), (GATPOLY, db.Box(255, 1300, 555, 1600)),
                       (CONT, db.Box(325, 1370, 485, 1530))):
        top.shapes(layout.layer(*layer)).insert(box)

    # wire, 1 um wide
    metal1 = db.Box(0, 1320, 1000, 13320)
    length = round((target * gate.area() - metal1.area()) / 1000 / 5) * 5
    metal2 = db.Box(0, 12320, length, 13320)
    for layer, box in ((METAL1, metal1), (VIA1, db.Box(405, 13030, 595, 13220)), (METAL2, metal2)):
        top.shapes(layout.layer(*layer)).insert(box)

    layout.write(str(path))
    return (metal1.area() + metal2.area()) / gate.area()


def plain_layout(path, cell):
    layout = new_layout()
    layout.create_cell(cell).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


# KIT DECK ON REAL AND PLANTED LAYOUTS

def test_ring_core_is_clean(tmp_path, capsys):
    gds = tmp_path / "ring_core.gds"
    subprocess.run([sys.executable, "layout/ring_core.py", str(gds)], cwd=ROOT, check=True)
    assert antenna.main([str(gds), "--run-dir", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out == "ring_core: 0 antenna violations\n"


@pytest.mark.parametrize("factor, violated", [(1.02, True), (0.98, False)])
def test_planted_gate_wire(tmp_path, factor, violated):
    ratio = metal_ratio()
    gds = tmp_path / "probe.gds"
    assert (probe(gds, factor * ratio) >= ratio) == violated
    counts = antenna.check(gds, "probe", tmp_path / "run")
    assert bool(counts) == violated
    if violated:
        assert counts["Ant.b_Metal2"] == 1 and counts["Ant.b_Metal1"] == 0


# FAILURES

def test_missing_layout_or_cell_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.check(tmp_path / "ring_core.gds", "ring_core", tmp_path / "run")
    assert antenna.main([str(tmp_path / "ring_core.gds"), "--run-dir", str(tmp_path / "run")]) != 0
    gds = plain_layout(tmp_path / "other.gds", "other")
    with pytest.raises(antenna.AntennaError, match="no cell ring_core"):
        antenna.check(gds, "ring_core", tmp_path / "run")


def test_garbled_or_foreign_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="cannot be parsed"):
        antenna.read_report(CASES / "garbled_antenna.lyrdb")
    foreign = tmp_path / "foreign.lyrdb"
    foreign.write_text("<report-database><categories/><items/></report-database>\n")
    with pytest.raises(antenna.AntennaError, match="no antenna rules"):
        antenna.read_report(foreign)
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.read_report(tmp_path / "none.lyrdb")


def test_missing_deck_fails(tmp_path):
    gds = plain_layout(tmp_path / "probe.gds", "probe")
    with pytest.raises(antenna.AntennaError, match="deck .* is missing"):
        antenna.check(gds, "probe", tmp_path / "run", deck=tmp_path / "drc" / "run_drc.py")


@pytest.mark.parametrize("body, message", [
    ("import time\ntime.sleep(30)\n", "ran past 1 s"),
    ("raise SystemExit(3)\n", "ended with 3"),
    ("raise SystemExit(1)\n", "left no report"),
    ("pass\n", "left no report"),
], ids=["timeout", "exit 3", "exit 1", "exit 0"])
def test_failing_deck_fails(tmp_path, body, message):
    deck = tmp_path / "run_drc.py"
    deck.write_text(body)
    gds = plain_layout(tmp_path / "probe.gds", "probe")
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.check(gds, "probe", tmp_path / "run", deck=deck, timeout=1)
