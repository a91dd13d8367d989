import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WAVEFORM = "core.txt"
LOW_WAVEFORM = "low.txt"
HIGH_WAVEFORM = "high.txt"
COLUMNS = ("vdd", "o1p", "o1n", "lrep", "rep", "vsref", "supply")
RING = ("o1p", "o1n")
KICK = 0.2e-9            # s, the start kick of every bench
SUPPLY_STEP = 0.1        # V, from each plateau to the 1.2 V one
BAND = 1e-3              # V, settling band of a loop error, about 0.25 % of the tail current at 0.4 V of swing
FINAL_WINDOW = 2e-9      # s, the end of a window whose mean is the settled value
HYSTERESIS = 0.2         # of the peak differential voltage

DECK = Path("benches/core.sp")
# operating-point options tried in turn for each supply run, the first one with no option
STRATEGIES = ("", ".option noopiter")
SESSION_TIMEOUT = 1800

# WINDOWS (s): the ring at 1.2, 1.1 and 1.3 V in its own run each, and the 50 mV step
NOMINAL = (8e-9, 20e-9)
STEP = (20e-9, 34e-9)
SWING = (12e-9, 20e-9)


class CoreBenchError(ValueError):
    pass


@dataclass
class Record:
    time: np.ndarray
    vdd: np.ndarray
    o1p: np.ndarray
    o1n: np.ndarray
    lrep: np.ndarray
    rep: np.ndarray
    vsref: np.ndarray
    supply: np.ndarray

    @property
    def differential(self):
        return self.o1p - self.o1n


def read_columns(path, columns):
    """A wrdata file: a time column before each vector. Returns the time and each vector."""
    path = Path(path)
    if not path.is_file():
        raise CoreBenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CoreBenchError(f"{path} is not columns of numbers: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise CoreBenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"not time and value for {', '.join(columns)}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise CoreBenchError(f"{path} has times out of order or values that are not finite")
    return time, [data[:, 2 * k + 1] for k in range(len(columns))]


def read_waveform(path):
    time, vectors = read_columns(path, COLUMNS)
    return Record(time, *vectors)


def ring_frequency(path, window=NOMINAL):
    """Frequency of cell 1 in a run that wrote only o1p and o1n."""
    time, (positive, negative) = read_columns(path, RING)
    return frequency(time, positive - negative, window)


# FREQUENCY

def rising_crossings(time, values, start, stop, hysteresis=HYSTERESIS):
    """Rising zero crossings inside [start, stop], each armed by a fall below -hysteresis * peak."""
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    if time.size < 2:
        raise CoreBenchError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    level = hysteresis * np.max(np.abs(values))
    crossings, armed = [], False
    for k in range(values.size - 1):
        if values[k] < -level:
            armed = True
        if armed and values[k] < 0 <= values[k + 1]:
            fraction = -values[k] / (values[k + 1] - values[k])
            crossings.append(time[k] + fraction * (time[k + 1] - time[k]))
            armed = False
    return np.array(crossings)


def frequency(time, values, window, minimum=3):
    """Mean frequency over the whole periods inside a window."""
    crossings = rising_crossings(time, values, *window)
    if crossings.size < minimum + 1:
        raise CoreBenchError(f"{max(crossings.size - 1, 0)} periods from {window[0] * 1e9:g} to "
                             f"{window[1] * 1e9:g} ns, {minimum} are needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# PUSHING

def pushing(low, nominal, high, step=SUPPLY_STEP):
    """Signed change of frequency per volt, in % of the 1.2 V frequency: 1.1 to 1.2 V and 1.2 to 1.3 V."""
    for name, value in (("1.1 V", low), ("1.2 V", nominal), ("1.3 V", high)):
        if value is None or not np.isfinite(value) or value <= 0:
            raise CoreBenchError(f"pushing needs a positive frequency at {name}, got {value!r}")
    return ((nominal - low) / nominal / step * 100, (high - nominal) / nominal / step * 100)


def worst(values):
    """The value of largest magnitude, sign kept; on a tie the first."""
    values = list(values)
    if not values:
        raise CoreBenchError("no value to pick the worst of")
    return max(values, key=abs)


# SETTLING

def period_average(time, values, period):
    """Mean over one period centred on each sample, so the ring's ripple drops out."""
    if period <= 0:
        raise CoreBenchError("the averaging period must be positive")
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    low = np.interp(time - period / 2, time, cumulative)
    high = np.interp(time + period / 2, time, cumulative)
    left = np.maximum(time - period / 2, time[0])
    right = np.minimum(time + period / 2, time[-1])
    return (high - low) / (right - left)


def settling(time, error, window, period=None, band=BAND, final=FINAL_WINDOW):
    """Settling time and overshoot of a loop error after a step at window[0].

    The settled value is the mean over the last `final` seconds of the window. The settling time is the last
    moment the (period-averaged) error lies outside the band about it. The overshoot is the largest excursion
    beyond the settled value on the side opposite to the first, largest excursion, as a share of that one."""
    start, stop = window
    if period:
        # the average needs a whole period on each side, so the window ends half a period early
        stop -= period / 2
    if stop - start <= 2 * final:
        raise CoreBenchError(f"a window of {(stop - start) * 1e9:g} ns is too short to settle in")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise CoreBenchError(f"too few samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    values = period_average(time, error, period) if period else error
    time, values = time[inside], values[inside]
    tail = time >= stop - final
    settled = float(np.mean(values[tail]))
    deviation = values - settled
    if np.max(np.abs(deviation[tail])) > band:
        raise CoreBenchError(f"the error has not settled within {band * 1e3:g} mV by {stop * 1e9:g} ns")
    outside = np.flatnonzero(np.abs(deviation) > band)
    settle = 0.0 if outside.size == 0 else float(time[min(outside[-1] + 1, time.size - 1)] - start)
    first = int(np.argmax(np.abs(deviation)))
    peak = deviation[first]
    if abs(peak) <= band:
        return settle, 0.0
    beyond = -np.sign(peak) * deviation[first:]
    return settle, float(max(0.0, np.max(beyond)) / abs(peak) * 100)


def decay_constant(time, error, window, period=None, high=0.8, low=0.2):
    """Time constant of the first fall of the error from its peak: a fit of log |deviation| from `high` down to
    `low` of the peak, against time, the deviation taken from the settled value at the end of the window."""
    start, stop = window
    values = period_average(time, error, period) if period else error
    if period:
        stop -= period / 2
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    deviation = values - np.mean(values[time >= stop - FINAL_WINDOW])
    first = int(np.argmax(np.abs(deviation)))
    peak = abs(deviation[first])
    magnitude = np.abs(deviation[first:])
    below = np.flatnonzero(magnitude < low * peak)
    if below.size == 0:
        raise CoreBenchError("the error never falls below a fifth of its peak")
    span = slice(0, below[0])
    kept = magnitude[span] <= high * peak
    if np.count_nonzero(kept) < 3:
        raise CoreBenchError("too few samples on the fall of the error to fit its time constant")
    slope = np.polyfit(time[first:][span][kept], np.log(magnitude[span][kept]), 1)[0]
    if slope >= 0:
        raise CoreBenchError("the error does not fall after its peak")
    return -1 / slope


# FIGURES

def figures(record, low, high):
    """low, high: the frequencies of the runs at 1.1 and 1.3 V."""
    vd = record.differential
    nominal = frequency(record.time, vd, NOMINAL)
    slopes = pushing(low, nominal, high)

    crossings = rising_crossings(record.time, vd, *NOMINAL)
    whole = (record.time >= crossings[0]) & (record.time <= crossings[-1])
    supply = -float(np.trapezoid(record.supply[whole], record.time[whole]) / (crossings[-1] - crossings[0]))

    swing = (record.time >= SWING[0]) & (record.time <= SWING[1])
    swing_v = float(np.ptp(record.o1p[swing]))
    replica_drop = float(np.mean(record.vdd[swing] - record.rep[swing]))
    peak = float(np.max(np.abs(vd[swing])))
    reached = np.flatnonzero((record.time >= KICK) & (np.abs(vd) >= 0.9 * peak))
    if reached.size == 0:
        raise CoreBenchError("the differential swing of cell 1 never reaches 90 % of its settled peak")

    period = 1 / nominal
    loops = []
    for loop, error in (("swing", record.lrep - record.vsref), ("current", record.rep - record.vsref)):
        try:
            settle, overshoot = settling(record.time, error, STEP, period)
            constant = decay_constant(record.time, error, STEP, period)
        except CoreBenchError as problem:
            # the loop's figures stay unprinted, so their rows fail as not measured; the rest still counts
            print(f"corebench: {loop} loop: {problem}", file=sys.stderr)
            continue
        loops += [(f"settle_{loop}_ns", settle * 1e9), (f"overshoot_{loop}_pct", overshoot),
                  (f"tau_{loop}_ns", constant * 1e9)]
    return [
        ("f_mhz", nominal / 1e6),
        ("f_low_mhz", low / 1e6),
        ("f_high_mhz", high / 1e6),
        ("pushing_pct_per_v", slopes[0]),
        ("pushing_pct_per_v", slopes[1]),
        ("pushing_worst_pct_per_v", worst(slopes)),
        ("swing_v", swing_v),
        ("swing_ratio", swing_v / replica_drop),
        ("idd_ma", supply * 1e3),
        ("t_start_ns", (record.time[reached[0]] - KICK) * 1e9),
    ] + loops


# SESSIONS

def split_deck(text):
    """The deck without its supply runs, and the deck around them: (main deck, head before .control)."""
    found = re.search(r"^\* SUPPLY RUNS$.*?^\* END OF SUPPLY RUNS\n", text, re.M | re.S)
    if found is None or text.count(".control") != 1:
        raise CoreBenchError(f"{DECK} has no single block from '* SUPPLY RUNS' to '* END OF SUPPLY RUNS'")
    return text[:found.start()] + text[found.end():], text[:text.index(".control")]


def with_option(deck, option):
    """The deck with one more option line before its control section."""
    return deck.replace(".control", f"{option}\n.control", 1) if option else deck


def supply_deck(head, name, supply, itail, option):
    """One supply run from its own operating point, with the tail reference of the 528 MHz run."""
    text, count = re.subn(r"^\.param itail_set = \S+$", f".param itail_set = {itail:.6g}", head, flags=re.M)
    text, found = re.subn(r"^\.param supply = \S+$", f".param supply = {supply:.6g}", text, flags=re.M)
    if count != 1 or found != 1:
        raise CoreBenchError(f"{DECK} has no single '.param itail_set' and '.param supply' line")
    return (f"{text}{option}\n.control\nset num_threads=1\ntran 20p 20n\n"
            f"wrdata {name}.txt v(o1p) v(o1n)\n.endc\n.end\n")


def session(folder, name, body, header, netlist):
    """One ngspice session in its own folder; returns (succeeded, output)."""
    from . import ngspice
    lines = body.splitlines()
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(lines[1:]) + "\n"
    try:
        return ngspice.session(Path(folder) / name, text, SESSION_TIMEOUT)
    except ngspice.SimulationError as error:
        raise CoreBenchError(str(error)) from None


def command(folder, header, netlist, nominal, log=print):
    """The core bench as sessions: the 528 MHz and step runs, then each supply run with the first operating-point
    option that converges. Returns the figures."""
    main_deck, head = split_deck(DECK.read_text())
    for attempt, option in enumerate(STRATEGIES):
        main = f"main{attempt}"
        ok, output = session(folder, main, with_option(main_deck, option), header, netlist)
        log(f"528 MHz run: operating point {'converged' if ok else 'failed'} with '{option or 'no option'}'")
        if ok:
            break
    else:
        raise CoreBenchError("the 528 MHz run failed with every operating-point option")
    printed = dict(re.findall(r"^(first_f_mhz|itail_ua) = (\S+)$", output, re.M))
    if len(printed) != 2:
        raise CoreBenchError("the 528 MHz run printed no first_f_mhz or itail_ua")
    itail = float(printed["itail_ua"]) * 1e-6
    frequencies = {}
    for name, supply in (("low", nominal - SUPPLY_STEP), ("high", nominal + SUPPLY_STEP)):
        for attempt, option in enumerate(STRATEGIES):
            ok, _ = session(folder, f"{name}{attempt}", supply_deck(head, name, supply, itail, option), header, netlist)
            if ok:
                frequencies[name] = ring_frequency(Path(folder) / f"{name}{attempt}" / f"{name}.txt")
                log(f"{name} supply run: operating point with '{option or 'no option'}'")
                break
            log(f"{name} supply run: operating point failed with '{option or 'no option'}'")
        else:
            raise CoreBenchError(f"the {name} supply run failed with every operating-point option")
    record = read_waveform(Path(folder) / main / WAVEFORM)
    return [("first_f_mhz", float(printed["first_f_mhz"])), ("itail_ua", itail * 1e6)] + figures(
        record, frequencies["low"], frequencies["high"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.corebench")
    parser.add_argument("waveform", nargs="?", default=WAVEFORM, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--command", action="store_true",
                        help="run the bench's sessions under 'signoff run' ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.command:
            if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
                raise CoreBenchError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: run under 'signoff run'")
            result = command(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                             Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ.get("SIGNOFF_VDD", "1.2")),
                             log=lambda line: print(f"corebench: {line}", file=sys.stderr))
        else:
            result = figures(read_waveform(folder / args.waveform), ring_frequency(folder / LOW_WAVEFORM),
                             ring_frequency(folder / HIGH_WAVEFORM))
    except CoreBenchError as error:
        print(f"corebench: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
