"""Figures of the control bench from the three sweeps that benches/control.sp writes."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import control_cells

CODES_FILE = "codes.txt"
VCTRL_FILE = "vctrl.txt"
SUPPLY_FILE = "supply.txt"
DESIGN = "design/ring_vco.json"
CODE = 8                       # the code of the vctrl and supply sweeps
VCTRL_STEP = 0.05              # V, the vctrl sweep from 0 to 1.2 V
VCTRL_POINTS = 25
PRINTED_VCTRL = (0.35, 0.6, 0.85)
SUPPLY_POINTS = 5              # nominal -0.1 V to +0.1 V in 50 mV steps
SUPPLY_SPAN = 0.2              # V
# the project rows of the specification that the sizer holds its own trimmed design to at tt and 27 C
STEP_LIMIT_PCT = 6.0
SPAN_LIMIT = 2.3
FIXED_SHARE_LIMIT = 0.9


class ControlBenchError(ValueError):
    pass


def read_sweep(path, rows, currents=1):
    """A wrdata file of one DC sweep: the swept value before each current. Returns the sweep and the currents."""
    path = Path(path)
    if not path.is_file():
        raise ControlBenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ControlBenchError(f"{path} is not columns of numbers: {error}") from None
    if data.shape != (rows, 2 * currents):
        raise ControlBenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                                f"not {rows} of {2 * currents}")
    if not np.all(np.isfinite(data)):
        raise ControlBenchError(f"{path} holds values that are not finite")
    if any(not np.array_equal(data[:, 0], data[:, 2 * k]) for k in range(currents)):
        raise ControlBenchError(f"{path} holds sweeps that differ between its columns")
    return (data[:, 0],) + tuple(data[:, 2 * k + 1] for k in range(currents))


def steps(currents):
    """Each code's current over the one below, less 1. Every code must be there, in order, and positive."""
    currents = list(currents)
    if len(currents) != control_cells.CODES:
        raise ControlBenchError(f"{len(currents)} codes, not {control_cells.CODES}")
    if any(not (isinstance(c, (int, float)) and np.isfinite(c)) or c <= 0 for c in currents):
        raise ControlBenchError(f"a code's output current is not a positive number: {currents}")
    return [currents[k + 1] / currents[k] - 1 for k in range(len(currents) - 1)]


def code_figures(codes, currents):
    if list(np.round(codes).astype(int)) != list(range(control_cells.CODES)):
        raise ControlBenchError(f"the code sweep holds codes {list(codes)}, not 0 to {control_cells.CODES - 1}")
    ratios = steps([float(c) for c in currents])
    largest = max(range(len(ratios)), key=lambda k: ratios[k])
    return {"step_max_pct": 100 * ratios[largest], "step_max_code": largest + 1,
            "step_min_pct": 100 * min(ratios), "span": currents[-1] / currents[0]}


def vctrl_figures(voltages, currents, references, fixed_share):
    """Output current over vctrl; the reference current at 0 V against the fixed share of the design."""
    expected = np.round(np.arange(VCTRL_POINTS) * VCTRL_STEP, 6)
    if not np.allclose(voltages, expected, atol=1e-6):
        raise ControlBenchError("the vctrl sweep does not run from 0 to 1.2 V in 50 mV steps")
    if not fixed_share > 0:
        raise ControlBenchError(f"the fixed share must be positive, not {fixed_share}")
    figures = {"rise_min_ua": 1e6 * float(np.min(np.diff(currents))),
               "i_vctrl0_ua": 1e6 * float(currents[0]), "iref_vctrl0_ua": 1e6 * float(references[0]),
               "i0_ratio": float(references[0]) / fixed_share}
    for vctrl in PRINTED_VCTRL:
        index = int(round(vctrl / VCTRL_STEP))
        figures[f"i_{int(round(vctrl * 100)):03d}_ua"] = 1e6 * float(currents[index])
    return figures


def supply_figures(voltages, currents, references):
    """The slope of the output current with vdd, and that of the reference current alone, which leaves the DAC out."""
    if not np.allclose(np.diff(voltages), SUPPLY_SPAN / (SUPPLY_POINTS - 1), atol=1e-6):
        raise ControlBenchError(f"the supply sweep holds {list(voltages)}, not 50 mV steps over 0.2 V")
    figures = {}
    for name, values in (("supply_pct_per_v", currents), ("supply_ref_pct_per_v", references)):
        middle = values[SUPPLY_POINTS // 2]
        if not middle > 0:
            raise ControlBenchError(f"the current of {name} at nominal supply is not positive")
        figures[name] = 100 * (values[-1] - values[0]) / middle / SUPPLY_SPAN
    return figures


def judge(figures):
    """Rows of the control bench that a set of figures misses, each with its figure; an absent figure is a miss."""
    checks = (("control_step", "step_max_pct", None, STEP_LIMIT_PCT), ("control_span", "span", SPAN_LIMIT, None),
              ("control_fixed_share", "i0_ratio", FIXED_SHARE_LIMIT, None), ("control_monotonic", "rise_min_ua", 0.0, None))
    missed = []
    for row, name, low, high in checks:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            missed.append(f"{row}: no {name}")
        elif (low is not None and value < low) or (high is not None and value > high):
            missed.append(f"{row}: {name} = {value:.6g}")
    return missed


def fixed_share(design):
    """The fixed share of the design: the vnb current times MF's W / L over MNB's."""
    try:
        return float(design["control"]["converter"]["fixed_current"])
    except (KeyError, TypeError, ValueError) as error:
        raise ControlBenchError(f"the design holds no usable control sizing ({error})") from None


def figures(folder, design):
    result = {}
    result.update(code_figures(*read_sweep(Path(folder) / CODES_FILE, control_cells.CODES)))
    result.update(vctrl_figures(*read_sweep(Path(folder) / VCTRL_FILE, VCTRL_POINTS, currents=2), fixed_share(design)))
    result.update(supply_figures(*read_sweep(Path(folder) / SUPPLY_FILE, SUPPLY_POINTS, currents=2)))
    return result


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise ControlBenchError(f"{path} is missing; run 'python -m badringsizer size' to write it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ControlBenchError(f"{path} is not valid JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.controlbench")
    parser.add_argument("--design", default=DESIGN)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder, load_design(args.design))
    except ControlBenchError as error:
        print(f"controlbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
