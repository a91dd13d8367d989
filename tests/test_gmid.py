from pathlib import Path

import numpy as np
import pytest

from badringsizer import gmid
from badringsizer import ngspice as ng

CASES = Path(__file__).parent / "cases" / "gmid"


# TABLE AGAINST AN OPERATING POINT

def test_table_points_match_operating_points(tmp_path):
    lines = []
    files = gmid.build_tables(tmp_path / "tables", workers=2, corners=["tt"], temps=[27], lengths=[0.3, 0.13],
                              vgs_step=0.05, vds_sweep=(0.2, 1.0, 0.4), progress=lines.append)
    assert sorted(path.name for path in files) == ["nmos_tt_27C.npz", "pmos_tt_27C.npz"]
    assert len(lines) == 2 and lines[0].startswith("gm/ID tt:") and "4 ngspice runs" in lines[1]

    jobs, points = [], []
    for device, sign in (("nmos", 1), ("pmos", -1)):
        table = gmid.load(device, "tt", 27, tmp_path / "tables")
        assert list(table.lengths) == [0.13, 0.3]
        for length in (0.13, 0.3):
            name = f"{device}_{length:g}"
            context = dict(model=gmid.DEVICES[device], section="mos_tt", temp=27, vds=sign * 0.6, vgs=sign * 0.55,
                           width=1, length=length)
            jobs.append(ng.Job(name, "gmid_op.sp.j2", context))
            points.append((name, table.lookup(length, 0.6, vgs=0.55)))
    results = ng.run_batch(jobs, tmp_path / "op", workers=2)
    for name, values in points:
        assert values["id"] == pytest.approx(results[name].printed["id"], rel=0.02), name
        assert values["gm"] == pytest.approx(results[name].printed["gm"], rel=0.02), name


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ng.SimulationError, match="nokit"):
        gmid.build_tables(tmp_path, kit="nokit", corners=["tt"], temps=[27], lengths=[0.13], devices=["nmos"])
    with pytest.raises(gmid.GmidError, match="nokit"):
        gmid.load("nmos", "tt", 27, CASES, kit="nokit")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="corner xx"):
        gmid.build_tables(tmp_path, corners=["xx"], temps=[27], lengths=[0.13], devices=["nmos"])


# BOUNDS OF THE COMMITTED TABLE (L 0.13 to 1 um, Vds 0.2 to 1 V)

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_length_bounds(device):
    for inside in (0.13 * 1.001, 0.13, 1.0, 0.999):
        gmid.lookup(device, "tt", 27, inside, 0.6, vgs=0.6, tables=CASES)
    with pytest.raises(gmid.GmidError, match="below the shortest length.*0.13 um"):
        gmid.lookup(device, "tt", 27, 0.129, 0.6, vgs=0.6, tables=CASES)
    with pytest.raises(gmid.GmidError, match="above the longest length.*1 um"):
        gmid.lookup(device, "tt", 27, 1.001, 0.6, vgs=0.6, tables=CASES)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_vds_bounds(device):
    for inside in (0.201, 0.999):
        gmid.lookup(device, "tt", 27, 0.3, inside, gm_id=10, tables=CASES)
    with pytest.raises(gmid.GmidError, match="Vds = 0.199 V lies below the swept range"):
        gmid.lookup(device, "tt", 27, 0.3, 0.199, gm_id=10, tables=CASES)
    with pytest.raises(gmid.GmidError, match="Vds = 1.001 V lies above the swept range"):
        gmid.lookup(device, "tt", 27, 0.3, 1.001, gm_id=10, tables=CASES)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_bounds(device):
    table = gmid.load(device, "tt", 27, CASES)
    ratio = table.data["gm"][1, 1] / table.data["id"][1, 1]
    low, high = table.gm_id_range(0.3, 0.6)
    assert high == pytest.approx(ratio.max()) and low == pytest.approx(ratio[-1])
    for inside in (high * 0.999, low * 1.001):
        assert gmid.lookup(device, "tt", 27, 0.3, 0.6, gm_id=inside, tables=CASES)["gm_id"] == pytest.approx(inside)
    with pytest.raises(gmid.GmidError, match="above the largest"):
        gmid.lookup(device, "tt", 27, 0.3, 0.6, gm_id=high * 1.001, tables=CASES)
    with pytest.raises(gmid.GmidError, match="below the smallest"):
        gmid.lookup(device, "tt", 27, 0.3, 0.6, gm_id=low * 0.999, tables=CASES)


def test_gm_id_and_vgs_agree():
    by_ratio = gmid.lookup("nmos", "tt", 27, 0.2, 0.5, gm_id=12, tables=CASES)
    by_vgs = gmid.lookup("nmos", "tt", 27, 0.2, 0.5, vgs=by_ratio["vgs"], tables=CASES)
    assert by_vgs["gm_id"] == pytest.approx(12, rel=1e-6)
    assert by_vgs["id_w"] == pytest.approx(by_ratio["id_w"], rel=1e-6)
    assert by_ratio["ft"] == pytest.approx(by_ratio["gm"] / (2 * np.pi * by_ratio["cgg"]))


# FALLING BRANCH, WITH THE HIGHER PEAK ON EITHER SIDE

def synthetic(ratio):
    vgs = np.linspace(0.0, 0.5, len(ratio))
    current = np.full((1, 1, len(ratio)), 1e-6)
    data = {name: np.ones((1, 1, len(ratio))) for name in gmid.QUANTITIES}
    data["id"] = current
    data["gm"] = current * np.array(ratio, dtype=float)
    metadata = {"device": "nmos", "corner": "tt", "temperature": 27}
    return gmid.Table(metadata, np.array([0.13]), np.array([0.6]), vgs, data)


def test_branch_ignores_a_higher_peak_below_it():
    table = synthetic([1, 5, 3, 4, 2, 1])
    assert gmid.falling_branch(table.data["gm"][0, 0] / 1e-6) == (3, 5)
    assert table.lookup(0.13, 0.6, gm_id=3)["vgs"] == pytest.approx(0.35, abs=0.02)
    with pytest.raises(gmid.GmidError, match="above the largest.*4 /V"):
        table.lookup(0.13, 0.6, gm_id=4.5)


def test_branch_takes_the_higher_peak_above_a_lower_one():
    table = synthetic([1, 3, 2, 5, 2, 1])
    assert gmid.falling_branch(table.data["gm"][0, 0] / 1e-6) == (3, 5)
    assert table.lookup(0.13, 0.6, gm_id=4.5)["vgs"] > 0.3
    assert table.lookup(0.13, 0.6, gm_id=2.5)["vgs"] > 0.3


# FILES

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table .*nmos_tt_27C.npz"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nmos_tt_27C.npz").write_bytes(b"not a table\n")
    with pytest.raises(gmid.GmidError, match="not a readable gm/ID table"):
        gmid.load("nmos", "tt", 27, tmp_path)
    data = (CASES / "pmos_tt_27C.npz").read_bytes()
    (tmp_path / "pmos_tt_27C.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(gmid.GmidError, match="not a readable gm/ID table"):
        gmid.load("pmos", "tt", 27, tmp_path)


def test_table_of_another_device_fails(tmp_path):
    (tmp_path / "pmos_tt_27C.npz").write_bytes((CASES / "nmos_tt_27C.npz").read_bytes())
    with pytest.raises(gmid.GmidError, match="holds device 'nmos', not the requested 'pmos'"):
        gmid.load("pmos", "tt", 27, tmp_path)


def test_falling_length_grid_fails(tmp_path):
    table = gmid.read(CASES / "nmos_tt_27C.npz")
    table.lengths = table.lengths[::-1].copy()
    gmid.write(table, tmp_path / "nmos_tt_27C.npz")
    with pytest.raises(gmid.GmidError, match="lengths grid does not rise"):
        gmid.load("nmos", "tt", 27, tmp_path)


# COMMAND LINE

def test_lookup_command(capsys):
    gmid.main_lookup(["nmos", "--corner", "tt", "--temp", "27", "--l", "0.13", "--vgs", "0.6", "--vds", "0.6",
                      "--tables", str(CASES)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["id_w_ua_per_um"]) == pytest.approx(18.4, rel=0.02)
    assert set(printed) == {"vgs_v", "id_w_ua_per_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vdsat_v"}
    with pytest.raises(SystemExit, match="above the largest"):
        gmid.main_lookup(["nmos", "--l", "0.13", "--gmid", "60", "--vds", "0.6", "--tables", str(CASES)])
