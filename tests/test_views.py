import json
import shutil
import subprocess
from pathlib import Path

import pytest

from badringsizer import views

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "ring_vco.json"


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "xschem"
    copy.mkdir()
    for path in (ROOT / "xschem").iterdir():
        if path.suffix in (".sch", ".sym", ".sh"):
            shutil.copy(path, copy)
    return copy


def design_file(tmp_path, edit):
    design = json.loads(DESIGN.read_text())
    edit(design["cells"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


def netlist_devices(path, cell):
    """Devices of one subcircuit of a netlist, by instance name without the X."""
    devices, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("X") and "=" in line:
            devices[words[0][1:]] = dict(word.split("=") for word in words if "=" in word)
    return devices


def resize(cells):
    for cell in cells.values():
        for device in cell["devices"].values():
            device["w"] = round(device["w"] * 1.5, 3)
            device["l"] = round(device["l"] + 0.02, 3)
            if "ng" in device:
                device["ng"] += 1
            if device["model"] == "rppd":
                device["b"] = 1


def test_netlist_carries_every_size(tmp_path, folder):
    path = design_file(tmp_path, resize)
    views.write_sizes(path, folder)
    for cell_name, cell in json.loads(path.read_text())["cells"].items():
        subprocess.run(["bash", str(folder / "netlist.sh"), cell_name, str(tmp_path / "netlist")], check=True)
        netlist = netlist_devices(tmp_path / "netlist" / f"{cell_name}.spice", cell_name)
        assert set(netlist) >= set(cell["devices"]), cell_name
        for name, device in cell["devices"].items():
            line = netlist[name]
            assert float(line["w"].rstrip("u")) == pytest.approx(device["w"]), name
            assert float(line["l"].rstrip("u")) == pytest.approx(device["l"]), name
            assert line["m"] == "1", name
            for key in ("ng", "b"):
                if key in device:
                    assert int(line[key]) == device[key], name


def test_missing_device_fails(tmp_path, folder):
    path = design_file(tmp_path, lambda cells: cells["ring_core"]["devices"].pop("MR1"))
    before = (folder / "ring_core.sch").read_text()
    with pytest.raises(views.ViewError, match="MR1"):
        views.write_sizes(path, folder)
    assert (folder / "ring_core.sch").read_text() == before


def test_extra_device_fails(tmp_path, folder):
    extra = {"model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1}
    path = design_file(tmp_path, lambda cells: cells["delay_cell"]["devices"].update(M7=extra))
    with pytest.raises(views.ViewError, match="M7"):
        views.write_sizes(path, folder)


def test_garbled_design_fails(folder):
    with pytest.raises(views.ViewError, match="garbled_sizes.json"):
        views.write_sizes(ROOT / "tests" / "cases" / "garbled_sizes.json", folder)


def test_missing_design_fails(tmp_path, folder):
    with pytest.raises(views.ViewError, match="no such file"):
        views.write_sizes(tmp_path / "none.json", folder)
