import pytest

from badringsizer import datasheet


def write(folder, point, text):
    (folder / point).mkdir(parents=True)
    (folder / point / "post.log").write_text(text)


@pytest.fixture
def run(tmp_path):
    core = tmp_path / "spec" / "core"
    write(core, "tt_temp_27", "f_mhz = 528.0\npushing_pct_per_v = 1.5\npushing_pct_per_v = 1.7\n")
    write(core, "ss_temp_85", "f_mhz = 525.9\npushing_pct_per_v = 3.1\npushing_pct_per_v = -2.2\n")
    (core / "ss_temp_85" / "run.log").write_text("itail_ua = 43.67\n")
    return tmp_path


def test_points_and_repeated_figures(run):
    points = datasheet.collect("core", run)
    assert points[("tt", 27)]["pushing_pct_per_v"] == [1.5, 1.7]
    assert points[("ss", 85)]["itail_ua"] == [43.67]


def test_worst_against_both_limits(run):
    points = datasheet.collect("core", run)
    assert datasheet.worst(points, "pushing_pct_per_v", -2, 2) == (("ss", 85), 3.1, pytest.approx(-1.1))


def test_worst_in_both_orders():
    first = {("a", 1): {"x": [0.5]}, ("b", 2): {"x": [-1.9]}}
    second = {("b", 2): {"x": [-1.9]}, ("a", 1): {"x": [0.5]}}
    for points in (first, second):
        assert datasheet.worst(points, "x", -2, 2)[:2] == (("b", 2), -1.9)
        assert datasheet.worst(points, "x", None, 1)[:2] == (("a", 1), 0.5)
        assert datasheet.worst(points, "x", -1, None)[:2] == (("b", 2), -1.9)
        assert datasheet.worst(points, "x") == (("b", 2), -1.9, None)


def test_value_just_past_a_limit_has_a_negative_margin():
    points = {("tt", 27): {"settle_swing_ns": [10.01]}}
    assert datasheet.worst(points, "settle_swing_ns", None, 10)[2] == pytest.approx(-0.01)


def test_missing_run_garbled_value_and_missing_figure_fail(tmp_path, run):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.collect("core", tmp_path / "nothing")
    with pytest.raises(datasheet.DatasheetError, match="no point printed"):
        datasheet.worst(datasheet.collect("core", run), "idd_ma", None, 1.2)
    write(run / "spec" / "core", "ff_temp_-40", "f_mhz = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.collect("core", run)
    assert datasheet.parse("f_mhz = 1e3\n", "x") == {"f_mhz": [1000.0]}


# SPECIFICATION TABLE

LIMITS = """
[[spec]]
name = "swing"
figure = "b.swing_v"
min = 0.3
max = 0.5
unit = "V"

[[spec]]
name = "noise"
figure = "b.pn"
max = -90
stretch = true

[[spec]]
name = "start"
figure = "b.t_ns"
max = 50
"""


def spec_run(tmp_path, rows):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},V,layout\n" for row, where, value in rows))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return datasheet.spec_values(tmp_path), limits


def cells_of(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


@pytest.mark.parametrize("order", [1, -1])
def test_the_spec_table_takes_the_value_nearest_either_limit_in_both_orders(tmp_path, order):
    values, limits = spec_run(tmp_path, [("swing", "tt temp=27", 0.45), ("swing", "ss temp=85", 0.32)][::order])
    assert cells_of(datasheet.spec_table(values, limits), "swing") == ["0.3 to 0.5 V", "0.32", "ss temp=85", "+0.02",
                                                                     "met"]


def test_a_value_just_past_a_limit_is_missed_and_a_row_without_values_is_open(tmp_path):
    values, limits = spec_run(tmp_path, [("swing", "tt temp=27", 0.501)])
    text = datasheet.spec_table(values, limits, stretch=True)
    assert cells_of(text, "swing")[-2:] == ["-0.001", "missed"]
    assert cells_of(text, "start")[1:] == ["not measured", "", "", "open"]
    assert cells_of(text, "noise")[-1] == "open (stretch)"
    assert "noise" not in datasheet.spec_table(values, limits)


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.spec_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nswing,tt,abc,V,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv:2"):
        datasheet.spec_values(tmp_path)
