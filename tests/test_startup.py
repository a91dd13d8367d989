import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from badringsizer import budget, startupbench
from badringsizer.startupbench import NotSettled, StartupBenchError

FREQUENCY = 528e6
STEP = 10e-12


def growing(begin, tau, stop, frequency=FREQUENCY, swing=1.2):
    """A sine from begin whose amplitude rises as 1 - exp(-t / tau), zero before; it reaches 90 % at
    begin + tau ln 10."""
    moments = np.arange(0, stop, STEP)
    since = np.clip(moments - begin, 0, None)
    values = swing * (1 - np.exp(-since / tau)) * np.sin(2 * np.pi * frequency * since)
    return moments, values


def write_record(path, moments, differential, columns=startupbench.COLUMNS):
    """A wrdata file as the deck writes it, with the differential voltage split over ip and in."""
    vectors = {name: np.zeros_like(moments) for name in columns}
    vectors["vdd"] = np.clip(moments / 2e-9, 0, 1) * 1.2
    vectors["ip"] = 0.6 + differential / 2
    vectors["in"] = 0.6 - differential / 2
    vectors["o1p"] = 1.0 + differential / 8
    vectors["o1n"] = 1.0 - differential / 8
    vectors["lrep"] = vectors["rep"] = vectors["vsref"] = np.full_like(moments, 0.8)
    table = np.column_stack([part for name in columns for part in (moments, vectors[name])])
    np.savetxt(path, table)
    return path


# START-UP TIME

def test_a_known_rise_comes_back():
    moments, values = growing(20e-9, 4e-9, 80e-9)
    found, swing = startupbench.startup_time(moments, values, 0.0)
    assert found == pytest.approx(20e-9 + 4e-9 * math.log(10), abs=0.05e-9)
    assert swing == pytest.approx(1.2, rel=0.002)


def test_time_is_counted_from_the_supply_step():
    moments, values = growing(20e-9, 4e-9, 80e-9)
    found, _ = startupbench.startup_time(moments, values, 5e-9)
    assert found == pytest.approx(15e-9 + 4e-9 * math.log(10), abs=0.05e-9)


def test_a_swing_still_growing_at_the_end_fails():
    moments, values = growing(20e-9, 30e-9, 60e-9)
    with pytest.raises(NotSettled, match="not settled: the swing moves"):
        startupbench.startup_time(moments, values, 0.0)


def test_a_record_too_short_fails():
    moments, values = growing(56e-9, 0.5e-9, 60e-9)
    with pytest.raises(NotSettled, match="record too short"):
        startupbench.startup_time(moments, values, 0.0)


def test_a_period_still_moving_at_the_end_fails():
    moments = np.arange(0, 60e-9, STEP)
    frequency = FREQUENCY * (1 + 0.5 * moments / moments[-1])
    values = 1.2 * np.sin(2 * np.pi * np.cumsum(frequency) * STEP)
    with pytest.raises(NotSettled, match="the period moves"):
        startupbench.startup_time(moments, values, 0.0)


def test_a_ring_that_stops_fails():
    moments, values = growing(10e-9, 2e-9, 60e-9)
    values = np.where(moments > 40e-9, 1e-3 * values, values)
    with pytest.raises(NotSettled):
        startupbench.startup_time(moments, values, 0.0)


def test_static_and_slow_outputs_before_the_ring_do_not_count():
    # converter outputs held at a rail, then toggling at a tenth of the frequency, then the ring itself
    moments, values = growing(40e-9, 1e-9, 80e-9)
    slow = 1.2 * np.sign(np.sin(2 * np.pi * FREQUENCY / 10 * moments))
    values = np.where(moments < 10e-9, 1.2, np.where(moments < 40e-9, slow, values))
    found, _ = startupbench.startup_time(moments, values, 0.0)
    assert found == pytest.approx(40e-9 + 1e-9 * math.log(10), abs=0.1e-9)


@pytest.mark.parametrize("expected", [49.8, 50.2])
def test_a_start_either_side_of_50_ns_is_reported_as_measured(tmp_path, expected):
    tau = 3e-9
    moments, values = growing(expected * 1e-9 - tau * math.log(10), tau, 100e-9)
    path = write_record(tmp_path / "startup.txt", moments, values)
    found = startupbench.figures(path, kick=10e-9, log=lambda line: None)
    assert found["t_startup_ns"] == pytest.approx(expected, abs=0.05)
    assert found["swing_v"] == pytest.approx(1.2, rel=0.002)
    assert found["f_mhz"] == pytest.approx(528, rel=1e-3)


def test_an_unsettled_record_prints_no_start_and_says_why(tmp_path):
    moments, values = growing(20e-9, 30e-9, 60e-9)
    path = write_record(tmp_path / "startup.txt", moments, values)
    said = []
    found = startupbench.figures(path, kick=10e-9, log=said.append)
    assert "t_startup_ns" not in found
    assert any(line.startswith("no t_startup_ns: not settled") for line in said)


def loop_record(path, settled):
    moments, values = growing(20e-9, 2e-9, 60e-9)
    write_record(path, moments, values)
    table = np.loadtxt(path)
    lrep = 2 * startupbench.COLUMNS.index("lrep") + 1
    table[:, lrep] += np.where(moments < settled, 0.1, 0.0)
    np.savetxt(path, table)
    return path


def test_loop_settling_is_given_from_the_supply_step(tmp_path):
    path = loop_record(tmp_path / "startup.txt", 12e-9)
    found = startupbench.figures(path, kick=30e-9, log=lambda line: None)
    assert found["swing_loop_ns"] == pytest.approx(12, abs=0.02)
    assert found["current_loop_ns"] == pytest.approx(0)


def test_a_loop_still_out_at_the_kick_is_not_given(tmp_path):
    path = loop_record(tmp_path / "startup.txt", 32e-9)
    said = []
    found = startupbench.figures(path, kick=30e-9, log=said.append)
    assert "swing_loop_ns" not in found and "current_loop_ns" in found and "t_startup_ns" in found
    assert said == ["the swing loop is not inside 5 mV before the kick at 30 ns"]


# RECORD FILES

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(StartupBenchError, match="is missing"):
        startupbench.figures(tmp_path / "startup.txt", kick=10e-9)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 oops 0\n")
    with pytest.raises(StartupBenchError, match="not columns of numbers"):
        startupbench.figures(path, kick=10e-9)


def test_a_record_with_columns_missing_fails(tmp_path):
    moments, values = growing(20e-9, 2e-9, 60e-9)
    path = write_record(tmp_path / "startup.txt", moments, values)
    np.savetxt(path, np.loadtxt(path)[:, :-2])
    with pytest.raises(StartupBenchError, match="not time and value"):
        startupbench.figures(path, kick=10e-9)


# DECK

BODY = startupbench.DECK.read_text()


def test_the_deck_takes_its_settings():
    text = startupbench.deck(BODY, 10, 0.6024, 1.1, 150e-9, 190e-9, Path("/h.spice"), Path("/n.spice"))
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    for line in (".param code = 10", ".param vc = 0.6024", ".param supply = 1.1", ".param kick = 150n",
                 "tran 20p 190n"):
        assert line in lines
    assert budget.transient_ns(text) == pytest.approx(190)


def test_the_deck_record_keeps_its_budget_and_holds_the_kick():
    record = startupbench.deck_record(BODY)
    kick = startupbench.deck_setting(BODY, "kick")
    assert record * 1e9 == pytest.approx(budget.BUDGET_NS["startup"])
    assert 0 < kick < record


@pytest.mark.parametrize("code, kick, record, message", [(16, 150e-9, 190e-9, "band code"),
                                                         (7, 200e-9, 190e-9, "outside the")])
def test_settings_outside_their_range_fail(code, kick, record, message):
    with pytest.raises(StartupBenchError, match=message):
        startupbench.deck(BODY, code, 0.6, 1.2, kick, record, Path("/h"), Path("/n"))


def test_a_deck_without_its_kick_line_fails():
    with pytest.raises(StartupBenchError, match="kick"):
        startupbench.deck(BODY.replace(".param kick", "* .param kick"), 7, 0.6, 1.2, 150e-9, 190e-9,
                          Path("/h"), Path("/n"))


def test_a_missing_netlist_ends_in_one_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = subprocess.run([sys.executable, "-m", "badringsizer.startupbench", "--corner", "tt", "--temp", "27",
                             "--header", str(header), "--netlist", str(tmp_path / "gone.spice"),
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"startupbench: {tmp_path / 'gone.spice'} is missing"]
    assert "t_startup_ns" not in result.stdout
