import pytest

from badringsizer import kit

LIMITS = "signoff/ring_vco.limits.toml"


def test_binding_rows_run_at_fifteen_points():
    limits = kit.read_limits(LIMITS)
    assert len(kit.points(limits, "tuning_low")) == 15
    assert len(kit.points(limits, "phase_noise")) == 3


def test_ss_corner_takes_the_worst_passives():
    limits = kit.read_limits(LIMITS)
    ss = next(c for c in limits["corner"] if c["name"] == "ss")
    assert kit.model_sections(ss) == [("cornerMOSlv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
                                      ("cornerCAP.lib", "cap_wcs")]


def test_wrong_kit_fails(tmp_path):
    path = tmp_path / "x.limits.toml"
    path.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_limits(path)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.read_limits(tmp_path / "none.limits.toml")
    path = tmp_path / "bad.limits.toml"
    path.write_text("kit = [\n")
    with pytest.raises(kit.KitError, match="not valid TOML"):
        kit.read_limits(path)


def test_unknown_row_fails():
    with pytest.raises(kit.KitError, match="no row"):
        kit.points(kit.read_limits(LIMITS), "nothing")
