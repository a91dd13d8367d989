"""The sizer's predictions for the whole VCO, and their comparison with the tune bench."""

import argparse
import json
import math
import re
import tempfile
from pathlib import Path

from . import control_cells, converter, datasheet, delay_cell, kit, replica, tunebench, vi

PREDICTIONS = tunebench.PREDICTIONS
LIMITS = "signoff/ring_vco.limits.toml"
COMPARE_POINTS = (("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27))
COMPARE_TOLERANCE = 0.15
COMPARED = ("f_cal_mhz", "f_low_mhz", "f_high_mhz", "kvco_mhz_per_v", "idd_ma")
CONVERTERS = 4
DUMMIES = 4
CURVE = re.compile(r"curve_(\d+)mv_mhz")


class TuneError(RuntimeError):
    pass


# ONE POINT

def point(design, control, law, entry, temp):
    """Band code, tuning curve, Kvco and supply current of the whole cell at one corner and temperature."""
    converter_design = control["converter"]
    paper = {"width": converter_design["width"], "length": converter_design["length"],
             "resistance": converter_design["resistance"], "fixed": converter_design["fixed_current"]}
    factor = vi.resistance_factor(entry, temp)
    process = entry["process"]

    def reference(vctrl):
        return vi.reference_current(vctrl, paper, process, temp, factor)

    def frequency(vctrl, code):
        return vi.core_frequency(law, control_cells.nominal_gain(control, code) * reference(vctrl))

    calibration = tunebench.CALIBRATION_VOLTAGE
    code = min(range(tunebench.CODES),
               key=lambda c: (abs(frequency(calibration, c) - tunebench.CALIBRATION_TARGET), c))
    curve = [frequency(v, code) for v in tunebench.GRID]
    slopes = [s for s in (tunebench.kvco(tunebench.GRID, curve, f) for f in tunebench.LOCK_POINTS) if s is not None]
    gains = [control_cells.nominal_gain(control, c) for c in range(tunebench.CODES)]
    code_ratio = (gains[-1] / gains[0]) ** (law["exponent"] / (tunebench.CODES - 1))
    result = {"code": code, "code_ratio": round(code_ratio, 5), "f_cal_mhz": round(frequency(calibration, code), 2),
              "f_low_mhz": round(curve[0], 2), "f_high_mhz": round(curve[-1], 2),
              "kvco_mhz_per_v": [round(s, 1) for s in slopes]}
    vctrl = tunebench.crossing(tunebench.GRID, curve, tunebench.LOCK_POINTS[1])
    if vctrl is not None:
        result["vctrl_528_v"] = round(vctrl, 4)
        result["idd_ma"] = round(supply(design, control, law, reference(vctrl)) * 1e3, 4)
    return result


def supply(design, control, law, reference):
    """Core at the tail reference that gives 528 MHz, converters and dummies, and the reference branch."""
    itail = (tunebench.LOCK_POINTS[1] / law["scale"]) ** (1 / law["exponent"])
    core = replica.supply_current(design["cells"]["ring_core"]["devices"], design["targets"]["mirror_ratio"] * itail,
                                  design["targets"]["stages"], itail)
    outputs = converter.predict({"converter": design["cells"]["converter"]})
    converters = CONVERTERS * outputs["supply_current_ua"] * 1e-6
    dummies = DUMMIES * outputs["tail_current_ua"] * 1e-6
    return core + converters + dummies + reference


# EVERY POINT

def predict(netlist, design_path="design/ring_vco.json", limits_path=LIMITS, root=None):
    design = delay_cell.load(design_path)
    control = vi.load_control()
    limits = kit.read_limits(limits_path)
    laws = vi.core_runs(netlist, limits_path, root or tempfile.mkdtemp(prefix="tune_law_"))
    points = {}
    for corner, _, temp in kit.points(limits, "tuning_low"):
        entry = next(c for c in limits["corner"] if c["name"] == corner)
        law = laws[f"{corner} {temp}"]
        points[f"{corner} {temp:g}"] = point(design, control, law, entry, temp) | {
            "law": {"scale": law["scale"], "exponent": round(law["exponent"], 5)}}
    return points


def write(points, path=PREDICTIONS):
    Path(path).write_text(json.dumps({"generator": "python -m badringsizer tune --predict", "points": points},
                                     indent=1) + "\n")


# AGAINST THE BENCH

def code_scale(control, exponent, predicted, chosen):
    """Frequency at the chosen code over that at the predicted code, from the drawn DAC and the core's law."""
    return (control_cells.nominal_gain(control, chosen) / control_cells.nominal_gain(control, predicted)) ** exponent


def compare(points, measured, control=None, compared=COMPARE_POINTS):
    """Every predicted figure against the tune bench at the five corners; rows of (point, figure, predicted,
    simulated, error). Where the bench settled on another code than the predicted one, the predicted frequencies
    and slopes are moved to that code first; f_start_mhz is the bench's frequency at the predicted code itself."""
    rows = []
    for corner, temp in compared:
        key = f"{corner} {temp:g}"
        if key not in points:
            raise TuneError(f"{PREDICTIONS} has no prediction for {key}; run 'python -m badringsizer tune --predict'")
        figures = measured.get((corner, temp))
        if figures is None:
            raise TuneError(f"the last sign-off run holds no tune run at {corner}, {temp} C")
        chosen = figures["band_code"][0] if figures.get("band_code") else points[key].get("code")
        scale = 1.0
        if control is not None and chosen != points[key].get("code"):
            scale = code_scale(control, points[key]["law"]["exponent"], points[key]["code"], int(chosen))
        if "f_start_mhz" in figures:
            rows.append((key, "f_start_mhz", points[key]["f_cal_mhz"], figures["f_start_mhz"][0],
                         points[key]["f_cal_mhz"] / figures["f_start_mhz"][0] - 1))
        for name in COMPARED:
            predicted = points[key].get(name)
            simulated = figures.get(name, [])
            predicted = predicted if isinstance(predicted, list) else [] if predicted is None else [predicted]
            if name != "idd_ma":
                predicted = [p * scale for p in predicted]
            if len(predicted) != len(simulated):
                rows.append((key, name, predicted, simulated, None))
                continue
            for p, s in zip(predicted, simulated):
                if s == 0:
                    raise TuneError(f"the tune run at {key} printed {name} = 0")
                rows.append((key, name, p, s, p / s - 1))
    return rows


def misses(rows, tolerance=COMPARE_TOLERANCE):
    """Rows beyond the tolerance, and rows whose figure only one side has."""
    return [row for row in rows if row[-1] is None or abs(row[-1]) > tolerance]


def load(path=PREDICTIONS):
    path = Path(path)
    if not path.is_file():
        raise TuneError(f"{path} is missing; run 'python -m badringsizer tune --predict' to make it")
    try:
        return json.loads(path.read_text())["points"]
    except (json.JSONDecodeError, KeyError) as error:
        raise TuneError(f"{path} holds no predictions ({error})") from None


# TYPICAL POINT FOR THE IQ BENCH

TYPICAL_POINT = ("tt", 27)


def typical(measured, point=TYPICAL_POINT):
    """Band code, 528 MHz vctrl and the slope of its grid step at the typical point of a sign-off run."""
    figures = measured.get(point)
    if figures is None:
        raise TuneError(f"the sign-off run has no tune run at {point[0]} {point[1]} C")
    try:
        code, vctrl, frequency = (figures[name][0] for name in ("band_code", "vctrl_528_v", "f_lock_mhz"))
    except (KeyError, IndexError):
        raise TuneError(f"the tune run at {point[0]} {point[1]} C printed no band code, 528 MHz vctrl or "
                        f"frequency there") from None
    grid, curve = curves({point: figures})[point]
    slope = tunebench.kvco(grid, curve, tunebench.LOCK_POINTS[1])
    if slope is None or slope <= 0:
        raise TuneError(f"the tune run at {point[0]} {point[1]} C has no grid step that holds 528 MHz")
    return {"code": int(code), "vctrl": round(vctrl, 4), "f_mhz": round(frequency, 2),
            "kvco_mhz_per_v": round(slope, 1), "point": f"{point[0]} {point[1]} C",
            "from": "tune bench of signoff run signoff/ring_vco.toml, stored by python -m badringsizer tune --store"}


def store(entry, path="design/ring_vco.json"):
    path = Path(path)
    if not path.is_file():
        raise TuneError(f"{path} is missing; run 'python -m badringsizer size' to make it")
    design = json.loads(path.read_text())
    design["typical"] = entry
    delay_cell.write(design, path)
    return path


# TUNING CURVES

def curves(measured):
    """{(corner, temp): (vctrl list, MHz list)} from the curve_NNNmv_mhz figures of each tune run."""
    result = {}
    for point, figures in measured.items():
        pairs = sorted((int(match.group(1)) / 1000, values[0]) for name, values in figures.items()
                       if (match := CURVE.fullmatch(name)) and values)
        if pairs:
            result[point] = ([v for v, _ in pairs], [f for _, f in pairs])
    if not result:
        raise TuneError("the tune runs printed no tuning curve")
    return result


def plot(measured, path, limits_path=LIMITS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    specs = {spec["name"]: spec for spec in kit.read_limits(limits_path)["spec"]}
    drawn = curves(measured)
    corners = [c for c in datasheet.CORNERS if any(p[0] == c for p in drawn)]
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), sharey=True)
    for axis, corner in zip(list(axes) if len(corners) > 1 else [axes], corners):
        for (name, temp), (vctrl, frequency) in sorted(drawn.items(), key=lambda item: item[0][1]):
            if name == corner:
                code = measured[(name, temp)].get("band_code", ["?"])[0]
                axis.plot(vctrl, frequency, marker=".", label=f"{temp} C, code {code:.0f}")
        axis.axhline(specs["tuning_low"]["max"], color="grey", linestyle=":")
        axis.axhline(specs["tuning_high"]["min"], color="grey", linestyle=":")
        axis.axhline(tunebench.LOCK_POINTS[1], color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    (axes[0] if len(corners) > 1 else axes).set_ylabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer tune")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice",
                        help="extracted core whose tuning law the predictions use")
    parser.add_argument("--predict", action="store_true", help=f"run the core's law and write {PREDICTIONS}")
    parser.add_argument("--run", default=str(datasheet.RUN), help="sign-off run folder that the comparison reads")
    parser.add_argument("--plot", metavar="PNG", help="draw the tuning curves of the sign-off run")
    parser.add_argument("--store", action="store_true",
                        help="store the typical point's band code and 528 MHz vctrl in design/ring_vco.json")
    args = parser.parse_args(argv)
    if args.predict:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise TuneError(kit.missing(netlist))
        points = predict(netlist)
        write(points)
        for key, figures in points.items():
            kvco = ", ".join(f"{s:.0f}" for s in figures["kvco_mhz_per_v"]) or "-"
            print(f"{key}: code {figures['code']}, f(0.6) {figures['f_cal_mhz']:.1f}, f(0.35) {figures['f_low_mhz']:.1f}, "
                  f"f(0.85) {figures['f_high_mhz']:.1f} MHz, Kvco {kvco} MHz/V, idd {figures.get('idd_ma', math.nan):.3f} mA")
        print(f"wrote {PREDICTIONS}")
        return 0
    try:
        measured = datasheet.collect("tune", args.run)
    except datasheet.DatasheetError as error:
        raise TuneError(str(error).replace("'make signoff'", "'signoff run signoff/ring_vco.toml'")) from None
    if args.plot:
        print(f"wrote {plot(measured, args.plot)}")
        return 0
    if args.store:
        entry = typical(measured)
        print(f"code {entry['code']}, vctrl {entry['vctrl']} V, {entry['f_mhz']} MHz, "
              f"kvco {entry['kvco_mhz_per_v']} MHz/V at {entry['point']}; wrote {store(entry)}")
        return 0
    rows = compare(load(), measured, vi.load_control())
    for key, name, predicted, simulated, error in rows:
        if error is None:
            print(f"{key} {name}: predicted {predicted}, tune bench {simulated}")
        else:
            print(f"{key} {name}: {predicted:.4g} predicted, {simulated:.4g} on the tune bench ({error:+.1%})")
    found = misses(rows)
    print(f"{len(found)} of {len(rows)} beyond {COMPARE_TOLERANCE:.0%}")
    for key, name, predicted, simulated, error in found:
        print(f"miss: {key} {name} " + ("not on both sides" if error is None else f"{error:+.1%}"))
    return 0
