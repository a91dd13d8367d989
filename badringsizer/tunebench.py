"""The tune bench of the whole VCO: band check, tuning curve, the 528 MHz point and pushing, at one corner."""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import command, corebench, kit, ngspice
from .corebench import CoreBenchError

DECK = Path("benches/tune.sp")
PREDICTIONS = Path("design/tune.json")
LIMITS = "signoff/ring_vco.limits.toml"
COLUMNS = ("vctrl", "vdd", "supply", "ip", "in", "qp", "qn")
SECONDS_PER_NS = 30       # a session that runs slower than this is taken as hung

# CONTROL WINDOW AND CALIBRATION
GRID = tuple(round(0.35 + 0.05 * k, 3) for k in range(11))
CALIBRATION_VOLTAGE = 0.6
CALIBRATION_TARGET = 535.0
LOCK_POINTS = (495.0, 528.0)
CODES = 16
BAND_RUNS = 3
SUPPLY_STEP = 0.1
BIAS_CURRENT = 20e-6      # the ibias pin's own current, counted in the supply current

# RUNS (s): each starts from its operating point, so only the kick, the ring's start and the loops' answer to the
# oscillation come before the window
START = 7e-9       # the slowest start, 0.35 V at ff and 85 C, still moves the first period after 5 ns
WINDOW = 10e-9     # at least two whole periods down to 300 MHz, below the slowest point of the curve
SLOW_WINDOW = 20e-9  # a band run that shows too few periods is run again with this window, down to 150 MHz
CURRENT_PERIODS = 20
CURVE_ROUNDS = 4   # rounds of grid runs that look for the steps holding 495 and 528 MHz
DRIFT_LIMIT_PCT = 0.5


class TuneBenchError(RuntimeError):
    pass


@dataclass
class Run:
    vctrl: float
    vdd: float
    length: float

    @property
    def window(self):
        return (START, self.length)


@dataclass
class Record:
    time: np.ndarray
    vctrl: np.ndarray
    vdd: np.ndarray
    supply: np.ndarray
    ip: np.ndarray
    in_: np.ndarray
    qp: np.ndarray
    qn: np.ndarray

    @property
    def i(self):
        return self.ip - self.in_

    @property
    def q(self):
        return self.qp - self.qn


# RUN LISTS

def band_runs(nominal, window=WINDOW):
    return [Run(CALIBRATION_VOLTAGE, nominal, START + window)]


def curve_runs(nominal, grid=GRID):
    return [Run(v, nominal, START + WINDOW) for v in grid]


def lock_runs(vctrl, nominal, period=1 / 528e6):
    """The 528 MHz point: 20 periods of current and the lag at nominal vdd, then 0.1 V below and above."""
    return [Run(vctrl, nominal, START + (CURRENT_PERIODS + 2) * period),
            Run(vctrl, nominal - SUPPLY_STEP, START + WINDOW),
            Run(vctrl, nominal + SUPPLY_STEP, START + WINDOW)]


def point_ns(nominal=1.2):
    """Simulated ns of one point at most: every band run and one of them again with the long window, both ends
    of the window, two grid runs in each round of the search for the 495 and 528 MHz steps, and the 528 MHz
    point."""
    curve = curve_runs(nominal, (GRID[0], GRID[-1]) + (CALIBRATION_VOLTAGE,) * 2 * CURVE_ROUNDS)
    runs = BAND_RUNS * band_runs(nominal) + band_runs(nominal, SLOW_WINDOW) + curve + \
        lock_runs(CALIBRATION_VOLTAGE, nominal)
    return sum(run.length for run in runs) * 1e9


# DECK

def control(runs, step="20p"):
    """The runs as control-script lines: new parameters, a reset to a fresh operating point, the transient."""
    if not runs:
        raise TuneBenchError("a deck needs at least one run")
    lines = []
    for k, run in enumerate(runs):
        if run.length <= START + 2e-9:
            raise TuneBenchError(f"run {k} lasts {run.length * 1e9:g} ns, too short for its {START * 1e9:g} ns start")
        lines += [f"alterparam vc = {run.vctrl:.6g}", f"alterparam supply = {run.vdd:.6g}", "reset",
                  f"tran {step} {run.length * 1e9:.4g}n",
                  f"wrdata run{k}.txt v(vctrl) v(vdd) i(Vdd) v(ip) v(in) v(qp) v(qn)"]
    return "\n".join(lines)


def deck(body, code, runs, header, netlist, step="20p"):
    """The bench's own deck with the band code and the runs set, after the corner's header and the netlist."""
    if not 0 <= code < CODES:
        raise TuneBenchError(f"band code {code} lies outside 0 to {CODES - 1}")
    lines = body.splitlines()
    if not lines:
        raise TuneBenchError(f"{DECK} is empty")
    text, count = re.subn(r"^\.param code = \S+$", f".param code = {code}", "\n".join(lines[1:]), flags=re.M)
    if count != 1:
        raise TuneBenchError(f"{DECK} has no single '.param code' line")
    text, count = re.subn(r"^\* RUNS$.*?^\* END OF RUNS$", lambda _: control(runs, step), text, flags=re.M | re.S)
    if count != 1:
        raise TuneBenchError(f"{DECK} has no single block from '* RUNS' to '* END OF RUNS'")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{text}\n"


def simulate(folder, name, runs, code, header, netlist, step="20p", log=print):
    """One ngspice session in its own folder; returns a record for each run."""
    where = Path(folder) / name
    began = time.monotonic()
    simulated = sum(run.length for run in runs)
    try:
        ok, _ = ngspice.session(where, deck(DECK.read_text(), code, runs, header, netlist, step),
                                max(600, SECONDS_PER_NS * simulated * 1e9))
    except ngspice.SimulationError as error:
        raise TuneBenchError(str(error)) from None
    log(f"{name}: code {code}, {len(runs)} runs, {simulated * 1e9:.0f} ns in {time.monotonic() - began:.0f} s")
    if not ok:
        raise TuneBenchError(f"{name} failed; log {where / 'run.log'}")
    return [read_record(where / f"run{k}.txt") for k in range(len(runs))]


def simulate_split(folder, name, runs, code, header, netlist, step="20p", log=print, workers=1):
    """The runs in up to `workers` sessions side by side, one thread each; records in the order of the runs."""
    if workers <= 1 or len(runs) == 1:
        return simulate(folder, name, runs, code, header, netlist, step, log)
    count = min(workers, len(runs))
    groups = [runs[k::count] for k in range(count)]
    with ThreadPoolExecutor(count) as pool:
        parts = list(pool.map(lambda k: simulate(folder, f"{name}{k}", groups[k], code, header, netlist, step, log),
                              range(count)))
    records = [None] * len(runs)
    for k, part in enumerate(parts):
        records[k::count] = part
    return records


def read_record(path):
    try:
        moments, vectors = corebench.read_columns(path, COLUMNS)
    except CoreBenchError as error:
        raise TuneBenchError(str(error)) from None
    return Record(moments, *vectors)


# FREQUENCY AND BAND

def run_frequency(record, run, minimum=2):
    """Frequency in MHz of the differential I output over the run's window, and its drift: the change of the mean
    period from the first half of the periods to the second, in %. None for both where the ring did not run."""
    crossings = corebench.rising_crossings(record.time, record.i, *run.window)
    if crossings.size < minimum + 1:
        return None, None
    periods = np.diff(crossings)
    half = periods.size // 2
    drift = abs(np.mean(periods[half:]) - np.mean(periods[:half])) / np.mean(periods) * 100
    return (crossings.size - 1) / (crossings[-1] - crossings[0]) / 1e6, float(drift)


def nearest_code(code, frequency, ratio, target=CALIBRATION_TARGET):
    """The code whose frequency, from one measured code and the frequency ratio of one step, lies nearest the
    target; the lower code on a tie."""
    if frequency is None or frequency <= 0 or ratio <= 1:
        raise TuneBenchError(f"the band check needs a positive frequency and a step ratio above 1, "
                             f"got {frequency!r} and {ratio!r}")
    steps = math.log(target / frequency) / math.log(ratio)
    candidates = {min(max(code + k, 0), CODES - 1) for k in (math.floor(steps), math.ceil(steps))}
    return min(sorted(candidates), key=lambda c: abs(frequency * ratio ** (c - code) - target))


def step_ratio(measured, predicted):
    """Frequency ratio of one code step: from two measured codes where there are two, else the prediction."""
    codes = sorted(measured)
    if len(codes) < 2:
        return predicted
    low, high = codes[0], codes[-1]
    ratio = (measured[high] / measured[low]) ** (1 / (high - low))
    return ratio if ratio > 1 else predicted


# TUNING FIGURES

def wanted(known, targets=LOCK_POINTS, grid=GRID):
    """Grid voltages still to run so that adjacent measured points hold each target frequency. A target is placed
    by straight lines through the measured points; one outside the measured range needs nothing."""
    points = sorted((v, f) for v, f in known.items() if f is not None)
    needed = set()
    for target in targets:
        if any(a in known and b in known and known[a] is not None and known[b] is not None
               and known[a] <= target <= known[b] for a, b in zip(grid, grid[1:])):
            continue
        estimate = None
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if f0 <= target <= f1 and f1 > f0:
                estimate = v0 + (target - f0) / (f1 - f0) * (v1 - v0)
                break
        if estimate is None:
            continue
        k = min(max(int((estimate - grid[0]) / (grid[1] - grid[0]) + 1e-9), 0), len(grid) - 2)
        low, high = grid[k], grid[k + 1]
        if low in known and high in known:
            # both ends measured but the step misses the target: the curve bends, so take the next step over
            k = k + 1 if known[high] is not None and known[high] < target else k - 1
            if not 0 <= k <= len(grid) - 2:
                continue
            low, high = grid[k], grid[k + 1]
        needed |= {v for v in (low, high) if v not in known}
    return sorted(needed)


def crossing(grid, curve, target):
    """vctrl where the curve first rises through the target on the grid, linear between points; None if not."""
    for k in range(len(grid) - 1):
        low, high = curve[k], curve[k + 1]
        if low is None or high is None:
            continue
        if low <= target <= high and high > low:
            return grid[k] + (target - low) / (high - low) * (grid[k + 1] - grid[k])
    return None


def kvco(grid, curve, target):
    """Slope in MHz/V over the grid step of vctrl that holds the target frequency; None if none holds it."""
    for k in range(len(grid) - 1):
        low, high = curve[k], curve[k + 1]
        if low is None or high is None:
            continue
        if low <= target <= high:
            return (high - low) / (grid[k + 1] - grid[k])
    return None


def supply_current(record, window, periods=CURRENT_PERIODS, bias=BIAS_CURRENT):
    """Mean vdd current over whole periods from the window's first rising crossing, plus ibias, in mA."""
    crossings = corebench.rising_crossings(record.time, record.i, *window)
    if crossings.size < periods + 1:
        raise TuneBenchError(f"{max(crossings.size - 1, 0)} periods in the 528 MHz window, {periods} are needed")
    start, stop = crossings[0], crossings[periods]
    inside = (record.time >= start) & (record.time <= stop)
    moments = np.concatenate(([start], record.time[inside], [stop]))
    current = np.interp(moments, record.time, record.supply)
    mean = np.sum((current[1:] + current[:-1]) / 2 * np.diff(moments)) / (stop - start)
    return (-mean + bias) * 1e3


# LAG OF Q BEHIND I

def crossings(moments, values, start, stop, rising=True):
    sign = 1 if rising else -1
    return corebench.rising_crossings(moments, sign * values, start, stop)


def edge_lag(moments, first, second, window, rising):
    """Mean delay of the second signal's edges after the first's, in degrees of the mean period, wrapped to
    (-180, 180]."""
    a = crossings(moments, first, *window, rising)
    b = crossings(moments, second, *window, rising)
    if a.size < 3 or b.size < 2:
        raise TuneBenchError("fewer than two periods of I and Q in the window")
    period = (a[-1] - a[0]) / (a.size - 1)
    delays = []
    for t in a[:-1]:
        later = b[b >= t]
        if later.size == 0 or later[0] - t > period:
            continue
        delays.append((later[0] - t) / period * 360)
    if not delays:
        raise TuneBenchError("no Q edge follows an I edge within a period")
    lag = float(np.mean(delays))
    return lag - 360 if lag > 180 else lag


def lag_degrees(moments, i, q, window):
    """Lag of Q behind I: the mean of the rising-edge and the falling-edge lags, so converter offsets, which move
    the two edges apart, drop out."""
    rising = edge_lag(moments, i, q, window, True)
    falling = edge_lag(moments, i, q, window, False)
    if falling - rising > 180:
        falling -= 360
    elif rising - falling > 180:
        falling += 360
    lag = (rising + falling) / 2
    return lag - 360 if lag > 180 else lag


def iq_error(moments, i, q, window):
    return lag_degrees(moments, i, q, window) - 90


# PREDICTIONS

def load_predictions(corner, temp, path=PREDICTIONS):
    path = Path(path)
    if not path.is_file():
        raise TuneBenchError(f"{path} is missing; run 'python -m badringsizer tune --predict' to make it")
    try:
        points = json.loads(path.read_text())["points"]
    except (ValueError, KeyError) as error:
        raise TuneBenchError(f"{path} holds no predictions ({error})") from None
    key = f"{corner} {temp:g}"
    if key not in points:
        raise TuneBenchError(f"{path} has no prediction for {key}; run 'python -m badringsizer tune --predict'")
    return points[key]


# THE BENCH

def band_check(folder, start, ratio, header, netlist, nominal, step, log, hold=False):
    """Runs at the predicted code, jumps by the known ratio, and stops on the code nearest 535 MHz at 0.6 V.
    Returns the code, the frequency at each code run and the largest drift. With hold, the start code is kept."""
    measured, drift, code = {}, 0.0, start
    for attempt in range(1 if hold else BAND_RUNS):
        runs = band_runs(nominal)
        record, = simulate(folder, f"band{attempt}", runs, code, header, netlist, step, log)
        frequency, moved = run_frequency(record, runs[0])
        if frequency is None:
            # a ring far under the window, as under a fault of the tails, shows too few periods in a short run
            log(f"too few periods at code {code}; the run is repeated with a {SLOW_WINDOW * 1e9:g} ns window")
            runs = band_runs(nominal, SLOW_WINDOW)
            record, = simulate(folder, f"band{attempt}slow", runs, code, header, netlist, step, log)
            frequency, moved = run_frequency(record, runs[0])
        if frequency is None:
            raise TuneBenchError(f"the ring did not run at code {code} and vctrl = {CALIBRATION_VOLTAGE} V")
        measured[code], drift = frequency, max(drift, moved)
        chosen = nearest_code(code, frequency, step_ratio(measured, ratio))
        if chosen in measured:
            break
        code = chosen
    best = min(measured, key=lambda c: (abs(measured[c] - CALIBRATION_TARGET), c))
    return best, measured, drift


def measure(folder, start, ratio, header, netlist, nominal=1.2, step="20p", log=print, workers=1, hold=False):
    figures = {}
    code, measured, drift = band_check(folder, start, ratio, header, netlist, nominal, step, log, hold)
    figures["start_code"] = start
    figures["f_start_mhz"] = measured[start]
    figures["band_code"] = code
    figures["band_runs"] = len(measured)
    figures["f_cal_mhz"] = measured[code]

    # TUNING CURVE: BOTH ENDS, THEN THE GRID STEPS THAT HOLD 495 AND 528 MHZ
    # The band check's last run is the grid point at 0.6 V of the chosen code.
    known = {CALIBRATION_VOLTAGE: measured[code]}
    grid = [GRID[0], GRID[-1]]
    for round_ in range(CURVE_ROUNDS + 1):
        runs = curve_runs(nominal, grid)
        records = simulate_split(folder, f"curve{round_}", runs, code, header, netlist, step, log, workers)
        for record, run in zip(records, runs):
            frequency, moved = run_frequency(record, run)
            known[run.vctrl] = frequency
            drift = max(drift, moved or 0.0)
        grid = wanted(known)
        if not grid:
            break
    else:
        log(f"the steps holding {LOCK_POINTS[0]:g} and {LOCK_POINTS[1]:g} MHz were not found in "
            f"{CURVE_ROUNDS} rounds")
    curve = [known.get(v) for v in GRID]
    figures["curve"] = dict(zip(GRID, curve))
    if curve[0] is not None:
        figures["f_low_mhz"] = curve[0]
    if curve[-1] is not None:
        figures["f_high_mhz"] = curve[-1]
    figures["kvco_mhz_per_v"] = [s for s in (kvco(GRID, curve, f) for f in LOCK_POINTS) if s is not None]

    # THE 528 MHZ POINT AND PUSHING
    vctrl = crossing(GRID, curve, LOCK_POINTS[1])
    if vctrl is None:
        log("the curve does not reach 528 MHz inside the window; current, lag and pushing are not measured")
        figures["drift_pct"] = drift
        return figures
    figures["vctrl_528_v"] = vctrl
    runs = lock_runs(vctrl, nominal)
    records = simulate_split(folder, "lock", runs, code, header, netlist, step, log, workers)
    results = [run_frequency(record, run) for record, run in zip(records, runs)]
    (nominal_f, moved), (low_f, _), (high_f, _) = results
    if nominal_f is None:
        raise TuneBenchError("the ring did not run at the 528 MHz point")
    drift = max([drift] + [m for _, m in results if m is not None])
    figures["f_lock_mhz"] = nominal_f
    figures["idd_ma"] = supply_current(records[0], runs[0].window)
    figures["iq_error_deg"] = iq_error(records[0].time, records[0].i, records[0].q, runs[0].window)
    if low_f is not None and high_f is not None:
        figures["pushing_pct_per_v"] = list(corebench.pushing(low_f, nominal_f, high_f, SUPPLY_STEP))
    figures["drift_pct"] = drift
    return figures


# LIMITS

ROWS = {"tuning_low": "f_low_mhz", "tuning_high": "f_high_mhz", "supply_current": "idd_ma",
        "pushing": "pushing_pct_per_v", "kvco": "kvco_mhz_per_v", "iq_error_corners": "iq_error_deg"}


def judge(figures, limits):
    """Each value past a limit of its row of the specification, as 'row: figure = value'. The bench's own summary;
    the sign-off judges the rows."""
    rows = {spec["name"]: spec for spec in limits.get("spec", [])}
    missed = []
    for row, name in ROWS.items():
        spec = rows.get(row)
        if spec is None or spec.get("figure") != f"tune.{name}":
            raise TuneBenchError(f"the specification has no row {row} on tune.{name}")
        for value in figures.get(name, []):
            if ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"]):
                missed.append(f"{row}: {name} = {value:.4g}")
    return missed


def report(figures, out=print):
    for name, value in figures.items():
        if name == "curve":
            for vctrl, frequency in value.items():
                if frequency is not None:
                    out(f"curve_{round(vctrl * 1000):d}mv_mhz = {frequency:.2f}")
            continue
        for item in value if isinstance(value, list) else [value]:
            out(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.tunebench")
    command.signoff_arguments(parser)
    parser.add_argument("--step", default="20p")
    parser.add_argument("--code", type=int, help="start code in place of the prediction")
    parser.add_argument("--hold-code", action="store_true", help="keep the start code, as a check against another run")
    parser.add_argument("--workers", type=int, default=1,
                        help="sessions side by side; the sign-off runs its points in parallel and keeps 1")
    args = parser.parse_args(argv)
    command.check(args, TuneBenchError)
    prediction = load_predictions(args.corner, args.temp)
    start = prediction["code"] if args.code is None else args.code

    def log(line):
        print(line, file=sys.stderr, flush=True)

    figures = measure(args.dir, start, prediction["code_ratio"], Path(args.header).resolve(),
                      Path(args.netlist).resolve(), args.vdd, args.step, log, args.workers,
                      args.hold_code and args.code is not None)
    report(figures)
    listed = {name: value if isinstance(value, list) else [value] for name, value in figures.items()
              if name != "curve"}
    for line in judge(listed, kit.read_limits(LIMITS)):
        log(f"past the limit: {line}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TuneBenchError, kit.KitError) as error:
        print(f"tunebench: {error}", file=sys.stderr)
        sys.exit(1)
