import pytest

from badringsizer import ngspice as ng

POINT = dict(model="sg13_lv_nmos", corner="tt", temp=27, vds=0.6, vgs=0.6, width=1, length=0.13)


def test_one_run_prints_its_figure(tmp_path):
    result = ng.run(ng.Job("point", "op_point.sp.j2", POINT), tmp_path)
    assert result.printed["id"] == pytest.approx(18.4e-6, rel=0.05)
    assert result.folder == tmp_path / "point"


def test_batch_keeps_runs_apart(tmp_path):
    jobs = [ng.Job(f"vgs{i}", "op_point.sp.j2", {**POINT, "vgs": 0.4 + 0.1 * i}, seed=i + 1) for i in range(3)]
    results = ng.run_batch(jobs, tmp_path, workers=2)
    currents = [results[f"vgs{i}"].printed["id"] for i in range(3)]
    assert currents == sorted(currents) and len(set(currents)) == 3
    assert "set rndseed=3" in (tmp_path / "vgs2" / ".spiceinit").read_text()
    assert "set num_threads=1" in (tmp_path / "vgs0" / ".spiceinit").read_text()


def test_sweep_traces_from_the_raw_file(tmp_path):
    result = ng.run(ng.Job("sweep", "probe_dc.sp.j2"), tmp_path)
    waves = result.traces("v(g)", "@n.xm1.nsg13_lv_nmos[gm]")
    assert len(waves["v(g)"]) == 39
    assert max(waves["@n.xm1.nsg13_lv_nmos[gm]"]) > 1e-4


def test_unknown_trace_fails(tmp_path):
    result = ng.run(ng.Job("sweep", "probe_dc.sp.j2"), tmp_path)
    with pytest.raises(ng.SimulationError, match="cannot read"):
        result.traces("v(nothing)")


def test_bad_model_fails_naming_the_run(tmp_path):
    with pytest.raises(ng.SimulationError, match="run broken.*log"):
        ng.run(ng.Job("broken", "op_point.sp.j2", {**POINT, "model": "sg13_no_such_device"}), tmp_path)


def test_missing_template_value_fails(tmp_path):
    context = dict(POINT)
    del context["vgs"]
    with pytest.raises(ng.SimulationError, match="vgs"):
        ng.run(ng.Job("partial", "op_point.sp.j2", context), tmp_path)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ng.SimulationError, match="nokit"):
        ng.run(ng.Job("point", "op_point.sp.j2", POINT), tmp_path, kit="nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ng.SimulationError, match="ngspice not found"):
        ng.run(ng.Job("point", "op_point.sp.j2", POINT), tmp_path)


def test_time_out_fails(tmp_path):
    with pytest.raises(ng.SimulationError, match="timed out"):
        ng.run(ng.Job("slow", "probe_dc.sp.j2"), tmp_path, timeout=0.01)


def test_one_failure_fails_the_batch(tmp_path):
    jobs = [ng.Job("good", "op_point.sp.j2", POINT),
            ng.Job("bad", "op_point.sp.j2", {**POINT, "model": "sg13_no_such_device"})]
    with pytest.raises(ng.SimulationError, match="1 of 2 runs failed.*run bad"):
        ng.run_batch(jobs, tmp_path)


def test_shared_run_names_fail(tmp_path):
    with pytest.raises(ng.SimulationError, match="share a run name"):
        ng.run_batch([ng.Job("same", "op_point.sp.j2", POINT)] * 2, tmp_path)


def test_same_seed_repeats_its_draw(tmp_path):
    first = ng.run(ng.Job("first", "random_draw.sp.j2", seed=11), tmp_path).printed["draw"]
    again = ng.run(ng.Job("again", "random_draw.sp.j2", seed=11), tmp_path).printed["draw"]
    other = ng.run(ng.Job("other", "random_draw.sp.j2", seed=12), tmp_path).printed["draw"]
    assert first == again
    assert first != other


def test_relative_run_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = ng.run(ng.Job("point", "op_point.sp.j2", POINT), "runs")
    assert result.log.is_file() and result.folder.is_absolute()
