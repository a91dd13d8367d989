"""Tables of the figures that a sign-off run printed at each point, for the notes under doc/."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

RUN = Path("build/signoff/ring_vco")
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
POINT = re.compile(r"^(tt|ss|ff|sf|fs)(?:_temp_(-?\d+)(?:\.0)?)?(?:_vdd_[0-9.]+)?$")
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class DatasheetError(ValueError):
    pass


def parse(text, source):
    """Every 'name = value' line; a name printed twice keeps both values in order."""
    figures = {}
    for name, value in PRINTED.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"{source}: {name} = {value} is not a number") from None
        figures.setdefault(name, []).append(number)
    return figures


def collect(bench, run=RUN):
    """{(corner, temp): {name: [values]}} from the run folders of one bench: deck, post script or command."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing; run 'make signoff' to make it")
    points = {}
    for entry in sorted(folder.iterdir()):
        match = POINT.match(entry.name)
        if not match:
            continue
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            path = entry / log
            if path.is_file():
                for name, values in parse(path.read_text(errors="replace"), path).items():
                    figures.setdefault(name, []).extend(values)
        points[(match.group(1), int(match.group(2)) if match.group(2) else 27)] = figures
    if not points:
        raise DatasheetError(f"{folder} holds no run of a corner")
    return points


def worst(points, name, limit_min=None, limit_max=None):
    """The value farthest past or nearest to a limit, with its point, and its margin (negative past the limit).

    With both limits the margin is the smaller distance; with one, the distance to it; with none, the largest
    magnitude is picked and the margin is None."""
    candidates = []
    for point, figures in points.items():
        for value in figures.get(name, []):
            if limit_min is None and limit_max is None:
                candidates.append((-abs(value), point, value, None))
                continue
            margins = []
            if limit_min is not None:
                margins.append(value - limit_min)
            if limit_max is not None:
                margins.append(limit_max - value)
            margin = min(margins)
            candidates.append((margin, point, value, margin))
    if not candidates:
        raise DatasheetError(f"no point printed {name}")
    _, point, value, margin = min(candidates, key=lambda item: item[0])
    return point, value, margin


def row_limits(row, limits_paths):
    for path in limits_paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if spec["name"] == row:
                return spec.get("min"), spec.get("max"), spec["figure"].split(".", 1)[1]
    raise DatasheetError(f"no row {row} in {', '.join(map(str, limits_paths))}")


def table(points, columns, title):
    """An RST list-table, one row a point in corner and temperature order."""
    order = sorted(points, key=lambda p: (CORNERS.index(p[0]) if p[0] in CORNERS else 9, p[1]))
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - point"]
    lines += [f"     - {heading}" for heading, _, _ in columns]
    for point in order:
        lines.append(f"   * - {point[0]} {point[1]} C")
        for _, name, digits in columns:
            values = points[point].get(name)
            text = " / ".join(f"{v:.{digits}f}" for v in values) if values else "not printed"
            lines.append(f"     - {text}")
    return "\n".join(lines) + "\n"


CORE_COLUMNS = [
    ("f (MHz)", "f_mhz", 1), ("itail (uA)", "itail_ua", 1), ("current (mA)", "idd_ma", 3),
    ("pushing 1.1-1.2 / 1.2-1.3 V (%/V)", "pushing_pct_per_v", 2),
    ("swing loop settling (ns)", "settle_swing_ns", 2), ("swing loop overshoot (%)", "overshoot_swing_pct", 1),
    ("current loop settling (ns)", "settle_current_ns", 2), ("current loop overshoot (%)", "overshoot_current_pct", 1),
]
CORE_ROWS = ("core_pushing", "swing_loop_settling", "swing_loop_overshoot", "current_loop_settling",
             "current_loop_overshoot", "core_current")
CONTROL_COLUMNS = [
    ("largest step (%)", "step_max_pct", 3), ("smallest step (%)", "step_min_pct", 3), ("span", "span", 4),
    ("supply (%/V)", "supply_pct_per_v", 2), ("reference alone (%/V)", "supply_ref_pct_per_v", 2),
    ("I(0 V) / fixed share", "i0_ratio", 3),
    ("I at 0.35 V (uA)", "i_035_ua", 2), ("I at 0.6 V (uA)", "i_060_ua", 2), ("I at 0.85 V (uA)", "i_085_ua", 2),
]
CONTROL_ROWS = ("control_step", "control_span", "control_supply", "control_fixed_share", "control_monotonic")
TUNE_COLUMNS = [
    ("code", "band_code", 0), ("f at 0.6 V (MHz)", "f_cal_mhz", 1), ("f at 0.35 V (MHz)", "f_low_mhz", 1),
    ("f at 0.85 V (MHz)", "f_high_mhz", 1), ("Kvco at 495 / 528 MHz (MHz/V)", "kvco_mhz_per_v", 0),
    ("vctrl at 528 MHz (V)", "vctrl_528_v", 3), ("f there (MHz)", "f_lock_mhz", 1), ("current (mA)", "idd_ma", 3),
    ("pushing 1.1-1.2 / 1.2-1.3 V (%/V)", "pushing_pct_per_v", 2), ("I/Q error (deg)", "iq_error_deg", 2),
    ("drift (%)", "drift_pct", 2),
]
TUNE_ROWS = ("tuning_low", "tuning_high", "supply_current", "pushing", "kvco", "iq_error_corners", "tune_settled",
             "tune_lock")
STARTUP_COLUMNS = [
    ("start to 90 % of the swing at ip, in (ns)", "t_startup_ns", 1), ("swing loop inside 5 mV (ns)", "swing_loop_ns", 1),
    ("current loop inside 5 mV (ns)", "current_loop_ns", 1), ("settled swing (V)", "swing_v", 3),
    ("f at the typical code and vctrl (MHz)", "f_mhz", 1),
]
STARTUP_ROWS = ("startup",)
BENCHES = {"core": ("Core", CORE_COLUMNS, CORE_ROWS), "control": ("Control", CONTROL_COLUMNS, CONTROL_ROWS),
           "tune": ("Tune", TUNE_COLUMNS, TUNE_ROWS), "startup": ("Startup", STARTUP_COLUMNS, STARTUP_ROWS)}


# THE SPECIFICATION AGAINST THE RUN

def spec_values(run=RUN):
    """{row: [(where, value)]} from the values.csv that a sign-off run leaves."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run 'make signoff' to make it")
    rows = {}
    with path.open(newline="") as stream:
        for number, record in enumerate(csv.DictReader(stream), 2):
            try:
                rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}:{number} is not a row, place and number") from None
    return rows


def spec_table(values, limits_path="signoff/ring_vco.limits.toml", stretch=False):
    """An RST list-table of every row of the limits file: limit, worst value, where, margin and status."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit", "     - worst",
             "     - where", "     - margin", "     - status"]
    for spec in tomllib.loads(Path(limits_path).read_text()).get("spec", []):
        if spec.get("stretch") and not stretch:
            continue
        low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
        limit = " to ".join(f"{v:g}" for v in (low, high) if v is not None) if low is not None and high is not None \
            else (f"at least {low:g}" if low is not None else f"at most {high:g}" if high is not None else "none")
        found = values.get(spec["name"])
        if not found:
            cells = ["not measured", "", "", "open"]
        else:
            points = {(where, k): {"x": [value]} for k, (where, value) in enumerate(found)}
            (where, _), value, margin = worst(points, "x", low, high)
            status = "met" if margin is None or margin >= 0 else "missed"
            cells = [f"{value:.4g}", where, "" if margin is None else f"{margin:+.3g}", status]
        if spec.get("stretch"):
            cells[-1] += " (stretch)"
        lines += [f"   * - {spec['name']}", f"     - {limit} {unit}".rstrip()] + [f"     - {c}".rstrip() for c in cells]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer.datasheet")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--limits", nargs="+", default=["signoff/ring_vco.toml", "signoff/ring_vco.limits.toml"])
    parser.add_argument("--bench", choices=sorted(BENCHES), default="core")
    parser.add_argument("--spec", action="store_true", help="the locked specification against the run, row by row")
    args = parser.parse_args(argv)
    if args.spec:
        try:
            print(spec_table(spec_values(args.run), args.limits[-1], stretch=True))
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    title, columns, rows = BENCHES[args.bench]
    try:
        points = collect(args.bench, args.run)
        print(table(points, columns, f"{title} bench at {len(points)} points"))
        for row in rows:
            low, high, name = row_limits(row, args.limits)
            (corner, temp), value, margin = worst(points, name, low, high)
            past = "" if margin is None or margin >= 0 else " (past the limit)"
            print(f"{row}: worst {value:.4g} at {corner} {temp} C, margin {margin:+.3g}{past}")
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
