import os

import pytest

from badringsizer import budget


def test_benches_keep_their_budgets():
    spent = budget.check("benches")
    assert set(spent) == set(budget.BUDGET_NS)


def test_two_transients_add_up():
    assert budget.transient_ns("tran 5p 40n\nreset\ntran 5p 40n\n") == pytest.approx(80)


def test_times_in_every_unit():
    assert budget.parse_time("40n") == pytest.approx(40e-9)
    assert budget.parse_time("0.2u") == pytest.approx(200e-9)
    assert budget.parse_time("1e-8") == pytest.approx(10e-9)


def test_deck_just_over_its_budget_fails(tmp_path):
    limit = budget.BUDGET_NS["core"]
    (tmp_path / "core.sp").write_text(f"* core\n.control\ntran 5p {limit - 10}n\ntran 5p 10.1n\n.endc\n")
    with pytest.raises(budget.BudgetError, match="over its budget"):
        budget.check(tmp_path)


def test_deck_at_its_budget_passes(tmp_path):
    limit = budget.BUDGET_NS["core"]
    (tmp_path / "core.sp").write_text(f"* core\n.control\ntran 5p {limit - 10}n\ntran 5p 10n\n.endc\n")
    assert budget.check(tmp_path) == {"core": pytest.approx(limit)}


def test_deck_without_a_budget_fails(tmp_path):
    (tmp_path / "other.sp").write_text("* other\ntran 5p 1n\n")
    with pytest.raises(budget.BudgetError, match="no budget"):
        budget.check(tmp_path)


def test_garbled_stop_time_fails():
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.transient_ns("tran 5p forty\n")
    with pytest.raises(budget.BudgetError, match="without a stop time"):
        budget.transient_ns("tran 5p\n")


def test_empty_bench_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no bench decks"):
        budget.check(tmp_path)


def test_crossing_bench_bias_is_four_times_the_cascode_bias_branch():
    import json
    import re

    devices = json.load(open("design/ring_vco.json"))["cells"]["ring_core"]["devices"]
    deck = open("benches/crossing.sp").read()

    def total_width(name):
        line = re.search(rf"^X{name} .*$", deck, re.M).group(0)
        values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
        return float(values["w"]) * float(values.get("m", 1)), float(values["l"])

    for name in ("MTC", "MTI"):
        width, length = total_width(name)
        assert width == pytest.approx(4 * devices[name]["w"])
        assert length == pytest.approx(devices[name]["l"])
    for name in ("RB1", "RB2"):
        width, length = total_width(name)
        assert width == pytest.approx(4 * devices[name]["w"])
        assert length == pytest.approx(devices[name]["l"])


def timed(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (moment, moment))


def test_a_run_is_costed_from_the_spans_of_its_folders(tmp_path):
    timed(tmp_path / "spec" / "tune" / "tt_temp_27" / "a.log", 1000)
    timed(tmp_path / "spec" / "tune" / "tt_temp_27" / "b" / "run0.txt", 1000 + 180)
    timed(tmp_path / "spec" / "tune" / "ss_temp_85" / "a.log", 5000)
    timed(tmp_path / "spec" / "tune" / "ss_temp_85" / "b.log", 5000 + 60)
    timed(tmp_path / "faults" / "quad" / "build.log", 100)
    timed(tmp_path / "faults" / "quad" / "run" / "report.json", 100 + 600)
    benches, faults = budget.run_cost(tmp_path)
    # 3 and 1 minutes; the gap between the points is waiting, not counted
    assert benches == {"tune": (2, pytest.approx(4.0))}
    assert faults == {"quad": pytest.approx(10.0)}


def test_a_run_without_spec_or_with_an_empty_point_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="signoff run"):
        budget.run_cost(tmp_path)
    (tmp_path / "spec" / "tune" / "tt_temp_27").mkdir(parents=True)
    with pytest.raises(budget.BudgetError, match="too few files"):
        budget.run_cost(tmp_path)
