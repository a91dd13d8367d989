"""The startup bench of the whole VCO: from a supply ramp at 0 V to 90 % of the settled swing at the I output."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import budget, command, corebench, iqbench, ngspice, tunebench
from .corebench import CoreBenchError
from .ramp import started

DECK = Path("benches/startup.sp")
WAVEFORM = "startup.txt"
COLUMNS = ("vdd", "ip", "in", "o1p", "o1n", "lrep", "rep", "vsref")
RAMP_START = 0.0         # s, where the deck's supply ramp leaves 0 V

# SETTLED SWING
LEVEL = 0.9
SETTLED_PERIODS = 5
STEADY = 0.02            # largest spread of the half-cycle peaks, and of the periods, over the settled periods
SMALLEST_SWING = 0.1     # V, below this the ring is taken as not running
LONGEST_HALF_CYCLE = 2   # settled half periods; a longer half-cycle is a static output, not oscillation
BAND = 5e-3              # V on a loop error, as in the ramp of the core


class StartupBenchError(RuntimeError):
    pass


class NotSettled(StartupBenchError):
    """The swing at the end of the record cannot serve as the settled one."""


# HALF-CYCLES AND SWING

def half_cycles(moments, values):
    """Crossings of zero, and the largest |value| between each pair of successive crossings with its time."""
    positive = values >= 0
    k = np.flatnonzero(positive[1:] != positive[:-1])
    crossings = moments[k] - values[k] * (moments[k + 1] - moments[k]) / (values[k + 1] - values[k])
    peaks, times = np.zeros(max(k.size - 1, 0)), np.zeros(max(k.size - 1, 0))
    for j, (a, b) in enumerate(zip(k[:-1], k[1:])):
        segment = np.abs(values[a + 1:b + 1])
        top = int(np.argmax(segment))
        peaks[j], times[j] = segment[top], moments[a + 1 + top]
    return crossings, times, peaks


def midlevel(moments, values):
    """Middle of the last quarter of the record, about which the differential voltage swings."""
    tail = values[moments >= moments[-1] - (moments[-1] - moments[0]) / 4]
    return (np.max(tail) + np.min(tail)) / 2


def settled_swing(moments, values, periods=SETTLED_PERIODS, steady=STEADY):
    """Mean half-cycle peak over the last periods, the settled half period and the frequency. Raises NotSettled
    where the record holds too few periods, or where the peaks or the period still move."""
    if moments.size < 2 or moments.size != values.size:
        raise StartupBenchError("the record needs matching time and voltage columns")
    crossings, _, peaks = half_cycles(moments, values - midlevel(moments, values))
    count = 2 * periods
    if peaks.size < count + 1:
        raise NotSettled(f"record too short or no ring: {peaks.size} half-cycles in it, the settled swing needs "
                         f"{count + 1}")
    # whole periods, from every other crossing, so a duty cycle off 50 % does not count as a moving period
    edges = crossings[-count - 1:]
    lengths = np.concatenate((edges[2::2] - edges[:-2:2], edges[3::2] - edges[1:-2:2]))
    period = float(np.median(lengths))
    moved = (lengths.max() - lengths.min()) / period
    if moved > steady:
        raise NotSettled(f"not settled: the period moves {moved * 100:.1f} % over the last {periods} periods, "
                         f"more than {steady * 100:g} %")
    last = peaks[-count:]
    swing = float(np.mean(last))
    if swing < SMALLEST_SWING:
        raise NotSettled(f"no oscillation at the end of the record ({swing * 1e3:.0f} mV)")
    spread = (last.max() - last.min()) / swing
    if spread > steady:
        raise NotSettled(f"not settled: the swing moves {spread * 100:.1f} % over the last {periods} periods, "
                         f"more than {steady * 100:g} %")
    return swing, period / 2, 1 / period


def envelope(moments, values, half):
    """Half-cycle peaks as points of the envelope. A half-cycle longer than LONGEST_HALF_CYCLE settled half
    periods, and the time before the first crossing, count as no oscillation."""
    crossings, times, peaks = half_cycles(moments, values)
    if crossings.size == 0:
        return np.array([moments[0]]), np.zeros(1)
    points = [(crossings[0], 0.0)]
    for j, length in enumerate(np.diff(crossings)):
        if length <= LONGEST_HALF_CYCLE * half:
            points.append((times[j], peaks[j]))
        else:
            points += [(crossings[j], 0.0), (crossings[j + 1], 0.0)]
    at, size = zip(*points)
    return np.array(at), np.array(size)


def startup_time(moments, values, start, level=LEVEL, periods=SETTLED_PERIODS, steady=STEADY):
    """Time from start until the envelope stays at or above level times the settled swing, linear between
    half-cycle peaks. Returns that time and the settled swing (peak of the differential voltage)."""
    moments, values = np.asarray(moments, float), np.asarray(values, float)
    swing, half, _ = settled_swing(moments, values, periods, steady)
    at, size = envelope(moments, values - midlevel(moments, values), half)
    threshold = level * swing
    low = np.flatnonzero(size < threshold)
    if low.size == 0 or low[-1] + 1 >= size.size:
        raise NotSettled(f"the envelope does not stay above {level * 100:g} % of the settled swing")
    k = low[-1]
    crossed = at[k] + (threshold - size[k]) / (size[k + 1] - size[k]) * (at[k + 1] - at[k])
    return float(crossed - start), swing


# DECK

def replace_one(pattern, new, text, what):
    text, count = re.subn(pattern, new, text, flags=re.M)
    if count != 1:
        raise StartupBenchError(f"{DECK} has no single {what} line")
    return text


def seconds(text):
    try:
        return budget.parse_time(text)
    except budget.BudgetError as error:
        raise StartupBenchError(f"{DECK}: {error}") from None


def deck_setting(body, name):
    """The value of '.param NAME = VALUE' in the deck, in seconds."""
    match = re.search(rf"^\.param {name} = (\S+)$", body, flags=re.M)
    if match is None:
        raise StartupBenchError(f"{DECK} has no '.param {name}' line")
    return seconds(match.group(1))


def deck_record(body):
    match = re.search(r"^tran \S+ (\S+)$", body, flags=re.M)
    if match is None:
        raise StartupBenchError(f"{DECK} has no 'tran STEP STOP' line")
    return seconds(match.group(1))


def deck(body, code, vctrl, vdd, kick, record, header, netlist, step=None):
    """The bench's own deck with its settings, after the corner's header and the netlist."""
    if not 0 <= code < tunebench.CODES:
        raise StartupBenchError(f"band code {code} lies outside 0 to {tunebench.CODES - 1}")
    if not 0 < kick < record:
        raise StartupBenchError(f"the kick at {kick * 1e9:g} ns lies outside the {record * 1e9:g} ns record")
    title, _, text = body.partition("\n")
    if not text:
        raise StartupBenchError(f"{DECK} is empty")
    text = replace_one(r"^\.param code = \S+$", f".param code = {code}", text, "'.param code'")
    text = replace_one(r"^\.param vc = \S+$", f".param vc = {vctrl:.6g}", text, "'.param vc'")
    text = replace_one(r"^\.param supply = \S+$", f".param supply = {vdd:.6g}", text, "'.param supply'")
    text = replace_one(r"^\.param kick = \S+$", f".param kick = {kick * 1e9:.6g}n", text, "'.param kick'")
    text = replace_one(r"^tran (\S+) \S+$", lambda m: f"tran {step or m.group(1)} {record * 1e9:.6g}n", text,
                       "'tran STEP STOP'")
    return f"{title}\n.include {header}\n.include {netlist}\n{text}"


def simulate(folder, text, record, log=print):
    """One ngspice session in the folder; returns the path of its waveform."""
    folder = Path(folder)
    began = time.monotonic()
    try:
        ok, _ = ngspice.session(folder, text, max(600, tunebench.SECONDS_PER_NS * record * 1e9))
    except ngspice.SimulationError as error:
        raise StartupBenchError(str(error)) from None
    log(f"startup: {record * 1e9:.0f} ns in {time.monotonic() - began:.0f} s")
    if not ok:
        raise StartupBenchError(f"the startup run failed; log {folder / 'run.log'}")
    return folder / WAVEFORM


def read_waveform(path):
    try:
        moments, vectors = corebench.read_columns(path, COLUMNS)
    except CoreBenchError as error:
        raise StartupBenchError(str(error)) from None
    return moments, dict(zip(COLUMNS, vectors))


# FIGURES

def figures(path, kick, start=RAMP_START, log=print):
    """Every figure the record holds. A swing that has not settled leaves out t_startup_ns and says why."""
    moments, values = read_waveform(path)
    result = {}

    # loops up to the kick, which upsets them for a moment
    before = moments < kick
    if np.count_nonzero(before) < 2:
        raise StartupBenchError(f"the record holds nothing before the kick at {kick * 1e9:g} ns")
    for loop, node in (("swing", "lrep"), ("current", "rep")):
        settled = started(moments[before], (values[node] - values["vsref"])[before], BAND)
        if settled is None:
            log(f"the {loop} loop is not inside {BAND * 1e3:g} mV before the kick at {kick * 1e9:g} ns")
            continue
        result[f"{loop}_loop_ns"] = (settled - start) * 1e9

    # swing at the I output
    try:
        moment, swing = startup_time(moments, values["ip"] - values["in"], start)
        _, _, frequency = settled_swing(moments, values["ip"] - values["in"])
    except NotSettled as reason:
        log(f"no t_startup_ns: {reason}")
        return result
    result["t_startup_ns"] = moment * 1e9
    result["swing_v"] = swing
    result["f_mhz"] = frequency / 1e6
    return result


def plot(path, png, title, kick, found):
    """Both loop errors, the ring at cell 1, and ip - in with the supply, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    moments, values = read_waveform(path)
    ns = moments * 1e9
    figure, (loops, ring, output) = pyplot.subplots(3, 1, figsize=(7, 7.5), sharex=True)
    loops.plot(ns, (values["lrep"] - values["vsref"]) * 1e3, label="swing loop, lrep - vsref")
    loops.plot(ns, (values["rep"] - values["vsref"]) * 1e3, label="current loop, rep - vsref")
    loops.axhspan(-BAND * 1e3, BAND * 1e3, color="0.85", label=f"{BAND * 1e3:g} mV")
    loops.set_ylim(-100, 160)
    loops.set_ylabel("error (mV)")
    ring.plot(ns, values["o1p"] - values["o1n"], label="o1p - o1n", linewidth=0.6)
    ring.set_ylim(-1.5, 2.2)
    ring.set_ylabel("V")
    output.plot(ns, values["ip"] - values["in"], label="ip - in", linewidth=0.6)
    output.plot(ns, values["vdd"], label="vdd")
    output.set_ylim(-1.5, 2.2)
    output.set_ylabel("V")
    output.set_xlabel("time (ns)")
    for axes in (loops, ring, output):
        axes.axvline(kick * 1e9, color="0.4", linestyle=":", label="kick")
        if "t_startup_ns" in found:
            axes.axvline(RAMP_START * 1e9 + found["t_startup_ns"], color="C3", linestyle="--",
                         label="90 % of the settled swing at ip - in")
        axes.grid(True, alpha=0.3)
    loops.legend(loc="upper left", fontsize=7, ncol=2)
    ring.legend(loc="upper left", fontsize=7, ncol=3)
    output.legend(loc="upper left", fontsize=7, ncol=2)
    loops.set_title(title)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    pyplot.close(figure)


# THE BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.startupbench")
    command.signoff_arguments(parser)
    parser.add_argument("--code", type=int, help="band code in place of the typical one in design/ring_vco.json")
    parser.add_argument("--vctrl", type=float, help="control voltage in V in place of the typical one")
    parser.add_argument("--kick", type=float, help="kick time in ns in place of the deck's")
    parser.add_argument("--record", type=float, help="record length in ns in place of the deck's")
    parser.add_argument("--step", help="largest time step in place of the deck's, as a check of it")
    parser.add_argument("--png", help="also draw the loop errors, the ring and ip - in into this file")
    args = parser.parse_args(argv)
    command.check(args, StartupBenchError)
    if not DECK.is_file():
        raise StartupBenchError(f"{DECK} is missing")

    def log(line):
        print(line, file=sys.stderr, flush=True)

    if args.code is None or args.vctrl is None:
        try:
            code, vctrl, _ = iqbench.load_typical()
        except iqbench.IqBenchError as error:
            raise StartupBenchError(str(error)) from None
        args.code = code if args.code is None else args.code
        args.vctrl = vctrl if args.vctrl is None else args.vctrl
    body = DECK.read_text()
    kick = deck_setting(body, "kick") if args.kick is None else args.kick * 1e-9
    record = deck_record(body) if args.record is None else args.record * 1e-9
    text = deck(body, args.code, args.vctrl, args.vdd, kick, record, Path(args.header).resolve(),
                Path(args.netlist).resolve(), args.step)
    waveform = simulate(args.dir, text, record, log)
    found = figures(waveform, kick, log=log)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.png:
        plot(waveform, args.png, f"ring_vco from a 2 ns supply ramp, {args.corner} {args.temp:g} C, code {args.code}, "
                                 f"vctrl {args.vctrl:g} V", kick, found)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StartupBenchError as error:
        print(f"startupbench: {error}", file=sys.stderr)
        sys.exit(1)
