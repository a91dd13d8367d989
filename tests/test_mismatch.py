import math
from pathlib import Path

import numpy as np
import pytest

from badringsizer import mismatch, ngspice

CASES = Path(__file__).parent / "cases"
WIDTH, LENGTH = 5.0, 2.0


def quiet(line):
    pass


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pelgrom")
    mismatch.build_pelgrom(folder, samples=30, workers=2, progress=quiet, geometries=((WIDTH, LENGTH),))
    return mismatch.load_pelgrom(folder / "pelgrom.json")


def hand_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_fit_matches_hand_sigma(small, model):
    device = small["devices"][model]
    geometry = device["geometries"][0]
    assert len(geometry["delta_vt_mv"]) == 30
    root_area = math.sqrt(WIDTH * LENGTH)
    for samples, coefficient in (("delta_vt_mv", "a_vt_mv_um"), ("delta_beta_pct", "a_beta_pct_um")):
        sigma = hand_sigma(geometry[samples])
        assert device[coefficient] == pytest.approx(sigma * root_area, rel=1e-9)
        assert device[coefficient] / root_area == pytest.approx(sigma, rel=1e-9)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_measured_shifts_follow_the_drawn_parameters(small, model):
    geometry = small["devices"][model]["geometries"][0]
    assert geometry["sigma_vt_mv"] == pytest.approx(geometry["sigma_drawn_vt_mv"], rel=0.03)
    assert geometry["sigma_beta_pct"] == pytest.approx(geometry["sigma_drawn_beta_pct"], rel=0.05)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_pairs_carry_the_kit_sigma_twice(small, model):
    # 30 pairs scatter by about 13 %, well inside the bounds, while sqrt(2) either way falls outside.
    device = small["devices"][model]
    ratio = device["geometries"][0]["sigma_drawn_vt_mv"] * math.sqrt(WIDTH * LENGTH) / device["kit_a_vt_mv_um"]
    assert 0.77 < ratio < 1.3
    assert device["kit_a_vt_mv_um"] == pytest.approx(math.sqrt(2) * device["kit_mismatch"]["delvto"] * 1e3)


def test_fit_on_synthetic_sigmas():
    areas = [1 * 0.13, 2 * 0.5, 5 * 2]
    exact = [4.2 / math.sqrt(area) for area in areas]
    assert mismatch.fit_pelgrom(areas, exact) == pytest.approx(4.2, rel=1e-12)
    assert mismatch.fit_pelgrom(areas[::-1], exact[::-1]) == pytest.approx(4.2, rel=1e-12)
    noisy = [sigma * factor for sigma, factor in zip(exact, (1.03, 0.97, 1.02))]
    assert mismatch.fit_pelgrom(areas, noisy) == pytest.approx(4.2, rel=0.03)
    assert mismatch.fit_pelgrom([0.25], [8.0]) == pytest.approx(4.0)


def test_fit_needs_one_sigma_per_geometry():
    with pytest.raises(mismatch.MismatchError, match="one sigma per geometry"):
        mismatch.fit_pelgrom([], [])
    with pytest.raises(mismatch.MismatchError, match="one sigma per geometry"):
        mismatch.fit_pelgrom([1.0, 2.0], [3.0])


def test_pair_of_independent_devices_is_sqrt2_wider():
    devices = np.random.default_rng(3).normal(0.0, 1.0, 20000)
    assert mismatch.pairs(np.array([1.0, 2.0, 5.0, 3.0])).tolist() == [-1.0, 2.0]
    assert mismatch.sigma(mismatch.pairs(devices)) == pytest.approx(math.sqrt(2), rel=0.03)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.load_pelgrom(tmp_path / "pelgrom.json")
    with pytest.raises(mismatch.MismatchError, match="not valid JSON"):
        mismatch.load_pelgrom(CASES / "garbled_pelgrom.json")
    with pytest.raises(mismatch.MismatchError, match="not a Pelgrom file.*a_beta_pct_um"):
        mismatch.load_pelgrom(CASES / "incomplete_pelgrom.json")


def test_wrong_kit_fails(tmp_path, capsys):
    with pytest.raises(ngspice.SimulationError, match="kit nokit not found"):
        mismatch.build_pelgrom(tmp_path, kit="nokit", samples=4, progress=quiet)
    assert mismatch.main_pelgrom(["--kit", "nokit", "--out", str(tmp_path), "--samples", "4"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "pelgrom.json").exists()


def test_fixed_seed_reproduces_the_samples(tmp_path):
    def draw(name, seed):
        report = mismatch.build_pelgrom(tmp_path / name, samples=10, workers=1, progress=quiet, seed=seed,
                                        geometries=((2.0, 0.5),), devices=("sg13_lv_nmos",))
        return report["devices"]["sg13_lv_nmos"]["geometries"][0]

    first, again, other = draw("first", 7), draw("again", 7), draw("other", 8)
    assert len(set(first["delta_vt_mv"])) == 10 and len(set(first["delta_beta_pct"])) == 10
    assert again["delta_vt_mv"] == first["delta_vt_mv"] and again["sigma_vt_mv"] == first["sigma_vt_mv"]
    assert other["sigma_vt_mv"] != first["sigma_vt_mv"]
