import tomllib

import pytest

from badringsizer import kit, rccheck

LIMITS = kit.read_limits("signoff/ring_vco.limits.toml")


def figures(low=420.0, high=660.0, kvco=(600.0, 620.0)):
    return {"f_low_mhz": [low], "f_high_mhz": [high], "kvco_mhz_per_v": list(kvco)}


def test_the_configuration_extracts_ring_vco_with_resistance():
    settings = tomllib.loads(rccheck.configuration())
    assert settings["include"] == "signoff/ring_vco.limits.toml"
    assert settings["cell"] == [{"name": "ring_vco", "parasitics": "rc"}]
    assert settings["bench"][0]["name"] == "tune" and settings["bench"][0]["cell"] == "ring_vco"
    assert "ring_vco" in settings["library"]["cells"]


def test_each_figure_is_paired_with_its_rc_value():
    rows = rccheck.differences(figures(), figures(low=425.0, kvco=(590.0, 615.0)), names=rccheck.TUNING_ROWS.values())
    assert rows == [("f_low_mhz", 420.0, 425.0, 5.0), ("f_high_mhz", 660.0, 660.0, 0.0),
                    ("kvco_mhz_per_v", 600.0, 590.0, -10.0), ("kvco_mhz_per_v", 620.0, 615.0, -5.0)]


def test_a_figure_one_run_lacks_fails():
    resistance = figures()
    del resistance["f_high_mhz"]
    with pytest.raises(rccheck.RcCheckError, match="f_high_mhz"):
        rccheck.differences(figures(), resistance, names=rccheck.TUNING_ROWS.values())


def margin_of(rows, points, row):
    return next(r for r in rccheck.margins(rows, points, LIMITS) if r[0] == row)


def test_a_margin_just_under_twice_the_difference_is_not_kept():
    # f_low 440 MHz leaves 10 MHz below 450; a difference of 5.01 MHz needs 10.02
    points = {("tt", 27): figures(low=440.0), ("ss", 27): figures(low=430.0)}
    rows = rccheck.differences(figures(low=440.0), figures(low=445.01), names=rccheck.TUNING_ROWS.values())
    row, name, worst, difference, kept = margin_of(rows, points, "tuning_low")
    assert worst == pytest.approx(10.0) and difference == pytest.approx(5.01) and not kept
    rows = rccheck.differences(figures(low=440.0), figures(low=444.99), names=rccheck.TUNING_ROWS.values())
    assert margin_of(rows, points, "tuning_low")[-1]


@pytest.mark.parametrize("first, second", [((310.0, 700.0), (600.0, 890.0)), ((600.0, 890.0), (310.0, 700.0))])
def test_the_worst_kvco_margin_is_the_nearer_limit_in_either_order(first, second):
    points = {("tt", 27): figures(kvco=first), ("ss", 27): figures(kvco=second)}
    rows = rccheck.differences(figures(), figures(kvco=(596.0, 620.0)), names=rccheck.TUNING_ROWS.values())
    row, name, worst, difference, kept = margin_of(rows, points, "kvco")
    assert worst == pytest.approx(10.0) and difference == pytest.approx(4.0) and kept


def test_a_sign_off_point_without_the_figure_fails():
    points = {("tt", 27): figures(), ("ss", 27): {"f_high_mhz": [660.0], "kvco_mhz_per_v": [600.0, 620.0]}}
    rows = rccheck.differences(figures(), figures(), names=rccheck.TUNING_ROWS.values())
    with pytest.raises(rccheck.RcCheckError, match="missing"):
        rccheck.margins(rows, points, LIMITS)


def test_the_rc_run_holds_the_sign_off_code():
    settings = tomllib.loads(rccheck.configuration(7))
    assert settings["bench"][0]["command"].endswith("--code 7 --hold-code")


def test_the_rc_rows_keep_twice_the_recorded_difference():
    """The project rows tuning_low_rc, tuning_high_rc and kvco_rc sit at least twice the difference of
    doc/rc_check.rst inside the locked limits."""
    import re
    from pathlib import Path
    text = Path("doc/rc_check.rst").read_text()
    cells = re.findall(r"\* - (\w+)\n\s+- \S+\n\s+- \S+\n\s+- ([-+0-9.e]+)\n", text)
    largest = {}
    for name, difference in cells:
        largest[name] = max(largest.get(name, 0.0), abs(float(difference)))
    rows = {row["name"]: row for row in tomllib.loads(Path("signoff/ring_vco.toml").read_text())["spec"]}
    assert rows["tuning_low_rc"]["max"] <= 450 - 2 * largest["f_low_mhz"]
    assert rows["tuning_high_rc"]["min"] >= 620 + 2 * largest["f_high_mhz"]
    assert rows["kvco_rc"]["min"] >= 300 + 2 * largest["kvco_mhz_per_v"]
    assert rows["kvco_rc"]["max"] <= 900 - 2 * largest["kvco_mhz_per_v"]
