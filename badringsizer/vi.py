"""First cut of the V-to-I converter and the equal-ratio band DAC, on the core's measured tuning law."""

import argparse
import itertools
import json
import math
import tempfile
from pathlib import Path

from scipy.optimize import brentq

from . import delay_cell, handmodel as hm, kit, ngspice
from .proof import section_value

WINDOW = (0.35, 0.85)
CALIBRATION_VOLTAGE = 0.6
CALIBRATION_TARGET = 535.0
CODES = 16
STEP_LIMIT = 0.06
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
    results = ngspice.run_batch(jobs, root or tempfile.mkdtemp(prefix="core_law_"), workers=workers)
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


def first_cut(laws, limits, length=0.5):
    """Grid search over the converter width, degeneration and fixed share for the best worst margin."""
    best = None
    for width, resistance, fixed in itertools.product((2.0, 4.0, 8.0, 16.0), (8e3, 12e3, 16e3, 24e3, 32e3),
                                                      (4e-6, 8e-6, 12e-6, 16e-6)):
        design = {"width": width, "length": length, "resistance": resistance, "fixed": fixed,
                  "ratio": 1 + STEP_LIMIT, "gain": 1.0}
        # the middle code lands 528 MHz at tt, 27 C and 0.6 V
        reference = reference_current(CALIBRATION_VOLTAGE, design, "tt", 27, 1.0)
        target = (528.0 / laws["tt 27"]["scale"]) ** (1 / laws["tt 27"]["exponent"])
        design["gain"] = target / reference / design["ratio"] ** 7.5
        report = evaluate(design, laws, limits)
        worst = min(point["margin"] for point in report.values())
        if best is None or worst > best[0]:
            best = (worst, design, report)
    return best


def compare(design, limits, points=(("tt", 27), ("ss", -40), ("ff", 85)), root=None):
    """The hand model's converter current against ngspice on the same degenerated device."""
    rows = []
    folder = root or tempfile.mkdtemp(prefix="vi_compare_")
    length = round(delay_cell.rppd_length(design["resistance"]), 3)
    for corner, temp in points:
        entry = next(c for c in limits["corner"] if c["name"] == corner)
        factor = resistance_factor(entry, temp)
        for vctrl in (WINDOW[0], CALIBRATION_VOLTAGE, WINDOW[1]):
            job = ngspice.Job(f"vi_{corner}_{temp}_{vctrl}", "vi_point.sp.j2",
                              {"sections": kit.model_sections(entry), "temp": temp, "vctrl": vctrl,
                               "width": design["width"], "length": design["length"], "resistor_length": length})
            simulated = ngspice.run(job, folder).printed.get("current")
            if simulated is None:
                raise ViError(f"run {job.name} printed no current")
            predicted = converter_current(vctrl, design, entry["process"], temp, design["resistance"] * factor)
            rows.append((corner, temp, vctrl, predicted, simulated))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer vi")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice")
    parser.add_argument("--law", default="build/vi/core_law.json", help="cached tuning law of the core")
    parser.add_argument("--compare", action="store_true", help="also hold the converter current to ngspice")
    args = parser.parse_args(argv)
    law_path = Path(args.law)
    if law_path.is_file():
        laws = json.loads(law_path.read_text())
    else:
        laws = core_runs(args.netlist)
        law_path.parent.mkdir(parents=True, exist_ok=True)
        law_path.write_text(json.dumps(laws, indent=1))
    limits = kit.read_limits("signoff/ring_vco.limits.toml")
    worst, design, report = first_cut(laws, limits)
    print(f"converter {design['width']:g} um / {design['length']:g} um, degeneration {design['resistance'] / 1e3:g} kohm, "
          f"fixed share {design['fixed'] * 1e6:g} uA, DAC ratio {design['ratio']:g} a code, gain {design['gain']:.3f} at code 0")
    dac = check_dac(design)
    print(f"DAC largest step {dac['largest_step']:.2%}, span {dac['span']:.3f}")
    for point, figures in report.items():
        kvco = ", ".join("-" if v is None else f"{v:.0f}" for v in figures["kvco_mhz_per_v"].values())
        print(f"{point}: code {figures['code']}, f(0.6) {figures['f_cal_mhz']:.1f}, f(0.35) {figures['f_low_mhz']:.1f}, "
              f"f(0.85) {figures['f_high_mhz']:.1f} MHz, Kvco {kvco} MHz/V, margin {figures['margin']:+.1%}")
    print(f"worst margin {worst:+.1%}")
    if args.compare:
        for corner, temp, vctrl, predicted, simulated in compare(design, limits):
            print(f"converter at {corner} {temp} C, {vctrl} V: {predicted * 1e6:.2f} uA from the hand model, "
                  f"{simulated * 1e6:.2f} uA in ngspice ({predicted / simulated - 1:+.0%})")
    return 0 if worst >= 0 else 1
