"""The V-to-I converter and the equal-ratio band DAC: first cut on the core's measured tuning law, drawn sizes,
branch trim on the control bench, and the predicted output current."""

import argparse
import itertools
import json
import math
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from scipy.optimize import brentq

from . import control_cells, controlbench, datasheet, delay_cell, handmodel as hm, kit, ngspice
from .proof import section_value

WINDOW = (0.35, 0.85)
CALIBRATION_VOLTAGE = 0.6
CALIBRATION_TARGET = 535.0
CODES = 16
STEP_LIMIT = 0.06
SPAN_LIMIT = 2.3
# the nominal step: 15 of them span 2.317, 0.7 % over SPAN_LIMIT for the corners, and 0.24 % is left under
# STEP_LIMIT for mismatch
STEP_TARGET = 0.0576
BIAS_CURRENT = 20e-6        # into the core's diode MNB, whose vnb the fixed share copies
BIAS_ASPECT = 4.0 / 2.0     # MNB's W / L
SMALLEST_BRANCH = control_cells.UNIT_FINGER
TRIM_PASSES = 2
COMPARE_POINTS = (("tt", 27), ("ss", -40), ("ff", 85), ("sf", 27), ("fs", 27))
COMPARE_TOLERANCE = 0.15
CONTROL_DESIGN = "design/control.json"
BENCH = "benches/control.sp"
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
LOCK_POINTS = (495.0, 528.0)
GRID_STEP = 0.05
CORE_CURRENTS = (36e-6, 46e-6)   # itail of the two core runs at each point

LIMITS = {"f_low_mhz": (None, 450.0), "f_high_mhz": (620.0, None), "kvco_mhz_per_v": (300.0, 900.0)}


class ViError(ValueError):
    pass


# CORE TUNING LAW

def core_runs(netlist, limits_path="signoff/ring_vco.limits.toml", root=None, workers=None):
    """Frequency of the core at two itail values at each of the 15 points, fitted as f = a itail^b."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ViError(kit.missing(netlist))
    limits = kit.read_limits(limits_path)
    jobs, keys = [], []
    for corner, vdd, temp in kit.points(limits, "tuning_low"):
        entry = next(c for c in limits["corner"] if c["name"] == corner)
        for current in CORE_CURRENTS:
            jobs.append(ngspice.Job(f"core_{corner}_{temp}_{current * 1e6:g}", "pushing.sp.j2",
                                    {"sections": kit.model_sections(entry), "temp": temp, "netlist": netlist,
                                     "vdd": vdd, "itail": current, "stop": 34, "settle": 18, "periods": 5}))
            keys.append((corner, temp, current))
    results = run_with_progress(jobs, root or tempfile.mkdtemp(prefix="core_law_"), "core law", workers)
    law = {}
    for (corner, temp, current), job in zip(keys, jobs):
        if "f_mhz" not in results[job.name].printed:
            raise ViError(f"run {job.name} printed no frequency; log {results[job.name].log}")
        law.setdefault(f"{corner} {temp}", []).append((current, results[job.name].printed["f_mhz"]))
    return {point: fit_power_law(pairs) for point, pairs in law.items()}


def fit_power_law(pairs):
    (i1, f1), (i2, f2) = sorted(pairs)
    if f1 <= 0 or f2 <= 0 or i1 == i2:
        raise ViError("the core's tuning law needs two positive frequencies at two currents")
    exponent = math.log(f2 / f1) / math.log(i2 / i1)
    return {"scale": f1 / i1 ** exponent, "exponent": exponent}


def core_frequency(law, itail):
    return law["scale"] * itail ** law["exponent"]


# CONVERTER

def resistance_factor(corner_entry, temp):
    sheet = section_value("cornerRES.lib", f"res_{corner_entry.get('res', 'typ')}", "rsh_rppd")
    typical = section_value("cornerRES.lib", "res_typ", "rsh_rppd")
    delta = temp - 27
    return sheet / typical * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta)


def converter_current(vctrl, design, corner, temp, resistance):
    """Drain current of the degenerated NMOS: I = Id(vctrl - I R, Vsb = I R)."""
    width, length = design["width"], design["length"]
    if vctrl <= 0:
        return 0.0

    def balance(current):
        source = current * resistance
        vgs = vctrl - source
        shift = hm.body_shift(source, corner, temp, length)
        return current - hm.drain_current(vgs - shift, 0.6, width, length, "nmos", corner, temp)

    upper = vctrl / resistance
    if balance(0.0) >= 0:
        return 0.0
    return brentq(balance, 0.0, upper, xtol=1e-12)


def reference_current(vctrl, design, corner, temp, factor):
    return design["fixed"] + converter_current(vctrl, design, corner, temp, design["resistance"] * factor)


def dac_gain(code, design):
    if not 0 <= code < CODES:
        raise ViError(f"band code {code} lies outside 0 to {CODES - 1}")
    return design["gain"] * design["ratio"] ** code


def check_dac(design):
    """Every step adds at most STEP_LIMIT of the current below it; the span covers ratio^15."""
    steps = [dac_gain(code + 1, design) / dac_gain(code, design) - 1 for code in range(CODES - 1)]
    worst = max(steps)
    if worst > STEP_LIMIT + 1e-12:
        raise ViError(f"a DAC step of {worst:.2%} exceeds {STEP_LIMIT:.0%}")
    return {"largest_step": worst, "span": dac_gain(CODES - 1, design) / dac_gain(0, design)}


# TUNING FIGURES

def tuning(design, law, corner_entry, temp):
    corner = corner_entry["process"]
    factor = resistance_factor(corner_entry, temp)

    def frequency(vctrl, code):
        return core_frequency(law, dac_gain(code, design) * reference_current(vctrl, design, corner, temp, factor))

    code = min(range(CODES), key=lambda c: (abs(frequency(CALIBRATION_VOLTAGE, c) - CALIBRATION_TARGET), c))
    grid = [round(WINDOW[0] + GRID_STEP * k, 3) for k in range(int(round((WINDOW[1] - WINDOW[0]) / GRID_STEP)) + 1)]
    curve = [frequency(v, code) for v in grid]
    slopes = {}
    for target in LOCK_POINTS:
        step = next((k for k in range(len(grid) - 1) if curve[k] <= target <= curve[k + 1]), None)
        slopes[target] = None if step is None else (curve[step + 1] - curve[step]) / GRID_STEP
    return {"code": code, "f_cal_mhz": frequency(CALIBRATION_VOLTAGE, code), "f_low_mhz": curve[0],
            "f_high_mhz": curve[-1], "kvco_mhz_per_v": slopes}


def margins(figures):
    """Worst relative margin of one point against the specification's limits (negative where it fails)."""
    values = {"f_low_mhz": [figures["f_low_mhz"]], "f_high_mhz": [figures["f_high_mhz"]],
              "kvco_mhz_per_v": list(figures["kvco_mhz_per_v"].values())}
    worst = math.inf
    for name, (low, high) in LIMITS.items():
        for value in values[name]:
            if value is None:
                return -math.inf
            if low is not None:
                worst = min(worst, (value - low) / low)
            if high is not None:
                worst = min(worst, (high - value) / high)
    return worst


def evaluate(design, laws, limits):
    report = {}
    for corner, vdd, temp in kit.points(limits, "tuning_low"):
        entry = next(c for c in limits["corner"] if c["name"] == corner)
        figures = tuning(design, laws[f"{corner} {temp}"], entry, temp)
        figures["margin"] = margins(figures)
        report[f"{corner} {temp}"] = figures
    return report


def run_with_progress(jobs, root, what, workers=None, progress=print):
    """ngspice runs in a bounded pool, one line a finished run; the first failure is raised at the end."""
    started = time.monotonic()
    workers = max(1, min(workers or 8, len(jobs)))
    results, errors = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(ngspice.run, job, root): job.name for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            try:
                results[futures[future]] = future.result()
            except ngspice.SimulationError as error:
                errors.append(str(error))
            progress(f"{what}: {done} of {len(jobs)} runs, {time.monotonic() - started:.0f} s")
    if errors:
        raise ViError(f"{len(errors)} of {len(jobs)} runs failed: " + "; ".join(errors[:3]))
    return results


# FIRST CUT ON PAPER

def first_cut(laws, limits):
    """Grid search over the degeneration and the fixed share for the best worst margin, converter as drawn."""
    width, length = control_cells.INPUT
    best = None
    for resistance, fixed in itertools.product((8e3, 12e3, 16e3, 20e3, 24e3, 28e3, 32e3),
                                               (4e-6, 6e-6, 8e-6, 10e-6, 12e-6, 16e-6)):
        design = {"width": width, "length": length, "resistance": resistance, "fixed": fixed,
                  "ratio": 1 + STEP_TARGET, "gain": 1.0}
        # the middle of the codes lands 528 MHz at tt, 27 C and 0.6 V
        reference = reference_current(CALIBRATION_VOLTAGE, design, "tt", 27, 1.0)
        target = (528.0 / laws["tt 27"]["scale"]) ** (1 / laws["tt 27"]["exponent"])
        design["gain"] = target / reference / design["ratio"] ** 7.5
        report = evaluate(design, laws, limits)
        worst = min(point["margin"] for point in report.values())
        if best is None or worst > best[0]:
            best = (worst, design, report)
    return best


# DRAWN SIZES

def drawn(cut):
    """The control design of both cells from a first cut: degeneration segments, fixed-share width, mirror widths."""
    resistance = cut["resistance"]
    count = math.ceil(delay_cell.rppd_length(resistance) / control_cells.RESISTOR_SEGMENT - 1e-9)
    segment = control_cells.snap(delay_cell.rppd_length(resistance / count))
    fixed_width = control_cells.snap(cut["fixed"] / BIAS_CURRENT * BIAS_ASPECT * control_cells.FIXED_LENGTH)
    base = control_cells.snap(SMALLEST_BRANCH / STEP_TARGET)
    ratio = 1 + STEP_TARGET
    widths = [control_cells.snap(SMALLEST_BRANCH * ratio ** k) for k in range(control_cells.CODES - 1)]
    return {
        "converter": {"width": cut["width"], "length": cut["length"], "resistance": resistance,
                      "resistor_segments": [segment] * count,
                      "fixed_current": cut["fixed"], "fixed_width": fixed_width, "diode_width": control_cells.snap(base / cut["gain"])},
        "dac": {"ratio": ratio, "base_width": base, "branch_widths": widths,
                # the finger count stays with the geometric width while the trim moves the width
                "branch_fingers": [control_cells.fingers(w) for w in widths]},
    }


def subcircuits(control):
    conv_devices, conv_nets = control_cells.converter(control["converter"])
    dac_devices, dac_nets = control_cells.dac(control["dac"])
    return "\n".join([control_cells.subckt("vi_converter", control_cells.CONVERTER_PORTS, conv_devices, conv_nets),
                      control_cells.subckt("band_dac", control_cells.DAC_PORTS, dac_devices, dac_nets)])


def bench_body(vdd, path=BENCH):
    """The control bench without its title line, at one supply: the sizer runs the same deck as sign-off."""
    path = Path(path)
    if not path.is_file():
        raise ViError(f"{path} is missing; it is a committed bench of the repository")
    _, _, body = path.read_text().partition("\n")
    return body.replace("{vdd}", f"{vdd:g}")


def bench_job(name, control, entry, temp, vdd=1.2):
    return ngspice.Job(name, "control.sp.j2", {"sections": kit.model_sections(entry), "temp": temp,
                                               "cells": subcircuits(control), "bench": bench_body(vdd)})


def bench_figures(result, control):
    try:
        return controlbench.figures(result.folder, {"control": control})
    except controlbench.ControlBenchError as error:
        raise ViError(f"run {result.name}: {error}") from None


def code_currents(result):
    try:
        return list(controlbench.read_sweep(result.folder / controlbench.CODES_FILE, control_cells.CODES)[1])
    except controlbench.ControlBenchError as error:
        raise ViError(f"run {result.name}: {error}") from None


def trim(control, limits, root, passes=TRIM_PASSES, progress=print):
    """On the bench at tt and 27 C: scales each branch so that its current is STEP_TARGET of all below it, and
    MF so that the reference current at vctrl = 0 is the fixed share (its narrow width gives less than W / L)."""
    entry = next(c for c in limits["corner"] if c["name"] == "tt")
    for number in range(passes + 1):
        result = ngspice.run(bench_job(f"trim_{number}", control, entry, 27), root)
        currents = code_currents(result)
        figures = bench_figures(result, control)
        steps = controlbench.steps(currents)
        progress(f"trim pass {number}: steps {100 * min(steps):.3f} to {100 * max(steps):.3f} %, "
                 f"span {currents[-1] / currents[0]:.4f}, fixed share {figures['i0_ratio']:.3f} of its aim")
        if number == passes:
            return control, figures
        control["dac"]["branch_widths"] = trimmed_widths(control["dac"]["branch_widths"], currents)
        control["converter"]["fixed_width"] = control_cells.snap(control["converter"]["fixed_width"]
                                                                 / figures["i0_ratio"])


def trimmed_widths(widths, currents, step=STEP_TARGET):
    """Each branch scaled by the current it should add over the one it adds, on the geometric law from code 0."""
    steps = controlbench.steps(currents)
    if len(widths) != len(steps):
        raise ViError(f"{len(widths)} branch widths for {len(steps)} steps")
    target = [currents[0] * (1 + step) ** k for k in range(len(currents))]
    return [control_cells.snap(w * (target[k + 1] - target[k]) / (currents[k + 1] - currents[k]))
            for k, w in enumerate(widths)]


# PREDICTION

def predict(control, entry, temp, vctrl, code=controlbench.CODE):
    """Output current of the drawn pair: the DAC's width ratio times the fixed share plus the degenerated device."""
    converter = control["converter"]
    design = {"width": converter["width"], "length": converter["length"],
              "resistance": converter["resistance"], "fixed": converter["fixed_current"]}
    factor = resistance_factor(entry, temp)
    return control_cells.nominal_gain(control, code) * reference_current(vctrl, design, entry["process"], temp, factor)


def compare(control, limits, points=COMPARE_POINTS, run=datasheet.RUN):
    """Predicted output current at 0.35, 0.6 and 0.85 V against the last sign-off run of the control bench."""
    try:
        measured = datasheet.collect("control", run)
    except datasheet.DatasheetError as error:
        raise ViError(str(error).replace("'make signoff'", "'signoff run signoff/ring_vco.toml'")) from None
    rows = []
    for corner, temp in points:
        figures = measured.get((corner, temp))
        if figures is None:
            raise ViError(f"the last sign-off run holds no control run at {corner}, {temp} C")
        entry = next(c for c in limits["corner"] if c["name"] == corner)
        for vctrl in controlbench.PRINTED_VCTRL:
            name = f"i_{int(round(vctrl * 100)):03d}_ua"
            if len(figures.get(name, [])) != 1:
                raise ViError(f"the control run at {corner}, {temp} C printed {name} {len(figures.get(name, []))} times")
            predicted = predict(control, entry, temp, vctrl) * 1e6
            simulated = figures[name][0]
            rows.append((corner, temp, vctrl, predicted, simulated, predicted / simulated - 1))
    return rows


def misses(rows, tolerance=COMPARE_TOLERANCE):
    return [row for row in rows if abs(row[-1]) > tolerance]


def load_control(path=CONTROL_DESIGN):
    path = Path(path)
    if not path.is_file():
        raise ViError(f"{path} is missing; run 'python -m badringsizer vi --write' to write it")
    try:
        return json.loads(path.read_text())["control"]
    except (json.JSONDecodeError, KeyError) as error:
        raise ViError(f"{path} holds no control sizing ({error})") from None


def write_control(control, figures, path=CONTROL_DESIGN):
    Path(path).write_text(json.dumps({"generator": "python -m badringsizer vi --write", "control": control,
                                      "trim_figures_tt_27": figures}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer vi")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice")
    parser.add_argument("--law", default="build/vi/core_law.json", help="cached tuning law of the core")
    parser.add_argument("--write", action="store_true",
                        help=f"draw both cells from the first cut, trim the DAC on the bench, write {CONTROL_DESIGN}")
    parser.add_argument("--compare", action="store_true",
                        help="predicted output current against the last sign-off run of the control bench")
    parser.add_argument("--root", default=None, help="folder of the ngspice runs")
    parser.add_argument("--run", default=str(datasheet.RUN), help="sign-off run folder that --compare reads")
    parser.add_argument("--control", default=CONTROL_DESIGN, help="control sizing that --compare predicts from")
    args = parser.parse_args(argv)
    limits = kit.read_limits("signoff/ring_vco.limits.toml")
    if args.compare:
        rows = compare(load_control(args.control), limits, run=args.run)
        for corner, temp, vctrl, predicted, simulated, error in rows:
            print(f"output at {corner} {temp} C, {vctrl} V, code {controlbench.CODE}: {predicted:.2f} uA predicted, "
                  f"{simulated:.2f} uA on the extracted pair ({error:+.1%})")
        found = misses(rows)
        print(f"{len(found)} of {len(rows)} beyond {COMPARE_TOLERANCE:.0%}" +
              "".join(f"\nmiss: {c} {t} C, {v} V, {e:+.1%}" for c, t, v, _, _, e in found))
        return 0
    law_path = Path(args.law)
    if law_path.is_file():
        laws = json.loads(law_path.read_text())
    else:
        laws = core_runs(args.netlist)
        law_path.parent.mkdir(parents=True, exist_ok=True)
        law_path.write_text(json.dumps(laws, indent=1))
    worst, design, report = first_cut(laws, limits)
    print(f"converter {design['width']:g} um / {design['length']:g} um, degeneration {design['resistance'] / 1e3:g} kohm, "
          f"fixed share {design['fixed'] * 1e6:g} uA, DAC ratio {design['ratio']:g} a code, gain {design['gain']:.3f} at code 0")
    dac = check_dac(design)
    print(f"DAC largest step {dac['largest_step']:.2%}, span {dac['span']:.3f}")
    for point, figures in report.items():
        kvco = ", ".join("-" if v is None else f"{v:.0f}" for v in figures["kvco_mhz_per_v"].values())
        print(f"{point}: code {figures['code']}, f(0.6) {figures['f_cal_mhz']:.1f}, f(0.35) {figures['f_low_mhz']:.1f}, "
              f"f(0.85) {figures['f_high_mhz']:.1f} MHz, Kvco {kvco} MHz/V, margin {figures['margin']:+.1%}")
    print(f"worst margin {worst:+.1%} (hand model of the converter on the core's law)")
    if args.write:
        control = drawn(design)
        root = args.root or tempfile.mkdtemp(prefix="vi_trim_")
        control, figures = trim(control, limits, root)
        missed = controlbench.judge(figures)
        if missed:
            raise ViError(f"the trimmed design misses at tt 27 C ({'; '.join(missed)}); {CONTROL_DESIGN} is kept")
        write_control(control, figures)
        print(f"wrote {CONTROL_DESIGN}; bench at tt 27 C: largest step {figures['step_max_pct']:.3f} %, "
              f"span {figures['span']:.4f}, supply {figures['supply_pct_per_v']:+.2f} %/V")
    return 0 if worst >= 0 else 1
