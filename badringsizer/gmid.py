import argparse
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit as kitinfo
from . import ngspice
from .kit import KIT

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ring_vco.limits.toml"
TABLES = ROOT / "build" / "gmid"
FORMAT = "badringsizer-gmid-1"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TEMPERATURES = (-40, 27, 85)
LENGTHS = (0.13, 0.15, 0.18, 0.22, 0.27, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0)
VGS_STEP = 0.01
VGS_STOP = 1.2
VDS_SWEEP = (0.05, 1.2, 0.05)
WIDTH = 1.0

PARAMETERS = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um",
         "cdd": "F/um", "vth": "V", "vdsat": "V"}
CAPACITANCES = ("PSP reports cgg, cgs and cgd without the overlap charge, so the table stores "
                "cgg + cgsol + cgdol, cgs + cgsol and cgd + cgdol, and cdd + cgdol + cjd for the drain, "
                "with the kit's default drain area of a 1 um, one-finger device")

# Current and conductances span decades over the Vgs sweep, so they are interpolated in log.
LOGARITHMIC = ("id", "gm", "gds")
TOLERANCE = 1e-9


class GmidError(ValueError):
    pass


# TABLES

@dataclass
class Table:
    metadata: dict
    lengths: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict
    path: Path | None = None

    def where(self):
        meta = self.metadata
        return f"{meta['device']} {meta['corner']} {meta['temperature']} C"

    def check_length(self, length):
        low, high = self.lengths[0], self.lengths[-1]
        if length < low * (1 - TOLERANCE):
            raise GmidError(f"L = {length:g} um lies below the shortest length of the {self.where()} table "
                            f"({low:g} um)")
        if length > high * (1 + TOLERANCE):
            raise GmidError(f"L = {length:g} um lies above the longest length of the {self.where()} table "
                            f"({high:g} um)")

    def check_vds(self, vds):
        low, high = self.vds[0], self.vds[-1]
        if vds < low - TOLERANCE or vds > high + TOLERANCE:
            side = "below" if vds < low else "above"
            raise GmidError(f"Vds = {vds:g} V lies {side} the swept range of the {self.where()} table "
                            f"({low:g} to {high:g} V)")

    def curves(self, length, vds):
        """Every quantity against Vgs at one L and Vds, by local cubics across Vds and log L."""
        self.check_length(length)
        self.check_vds(vds)
        rows, row_weights = lagrange(np.log(self.lengths), math.log(length))
        columns, column_weights = lagrange(self.vds, vds)
        result = {}
        for name in QUANTITIES:
            block = self.data[name][np.ix_(rows, columns)]
            if name in LOGARITHMIC:
                # gm dips a little below zero near Vgs = 0 in some cold sweeps; those points stay linear
                positive = np.all(block > 0, axis=(0, 1))
                work = np.where(positive, np.log(np.where(block > 0, block, 1.0)), block)
                blended = np.einsum("i,j,ijk->k", row_weights, column_weights, work)
                result[name] = np.where(positive, np.exp(blended), blended)
            else:
                result[name] = np.einsum("i,j,ijk->k", row_weights, column_weights, block)
        return result

    def branch(self, length, vds):
        """Index range of the falling gm/ID branch, with the blended curves."""
        curves = self.curves(length, vds)
        ratio = curves["gm"] / curves["id"]
        return (*falling_branch(ratio), curves, ratio)

    def gm_id_range(self, length, vds):
        first, last, _, ratio = self.branch(length, vds)
        return float(ratio[last]), float(ratio[first])

    def lookup(self, length, vds, gm_id=None, vgs=None):
        if (gm_id is None) == (vgs is None):
            raise GmidError("give exactly one of gm_id and vgs")
        if vgs is not None:
            if vgs < self.vgs[0] - TOLERANCE or vgs > self.vgs[-1] + TOLERANCE:
                side = "below" if vgs < self.vgs[0] else "above"
                raise GmidError(f"Vgs = {vgs:g} V lies {side} the swept range of the {self.where()} table "
                                f"({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
            return point(self.curves(length, vds), self.vgs, vgs)

        first, last, curves, ratio = self.branch(length, vds)
        at = f"L = {length:g} um and Vds = {vds:g} V"
        if gm_id > ratio[first] * (1 + TOLERANCE):
            raise GmidError(f"gm/ID = {gm_id:g} /V lies above the largest in the {self.where()} table at {at} "
                            f"({ratio[first]:.4g} /V at Vgs = {self.vgs[first]:.3g} V)")
        if gm_id < ratio[last] * (1 - TOLERANCE):
            raise GmidError(f"gm/ID = {gm_id:g} /V lies below the smallest in the {self.where()} table at {at} "
                            f"({ratio[last]:.4g} /V at Vgs = {self.vgs[last]:.3g} V)")
        if first == last:
            return point(curves, self.vgs, float(self.vgs[first]))
        falling = ratio[first:last + 1]
        k = first + int(np.clip(np.searchsorted(-falling, -gm_id, side="left") - 1, 0, last - first - 1))
        t = math.log(gm_id / ratio[k]) / math.log(ratio[k + 1] / ratio[k])
        t = min(max(t, 0.0), 1.0)
        return point(curves, self.vgs, float(self.vgs[k] + t * (self.vgs[k + 1] - self.vgs[k])))


def lagrange(grid, value, order=4):
    """Indices and weights of the cubic through the four grid points around value (fewer on a short grid)."""
    count = min(order, len(grid))
    start = int(np.clip(np.searchsorted(grid, value) - count // 2, 0, len(grid) - count))
    indices = list(range(start, start + count))
    weights = []
    for m in indices:
        weight = 1.0
        for n in indices:
            if n != m:
                weight *= (value - grid[n]) / (grid[m] - grid[n])
        weights.append(weight)
    return indices, np.array(weights)


def falling_branch(ratio):
    """The run of falling gm/ID that ends at the top of the Vgs sweep, above the wiggles of deep weak inversion."""
    last = len(ratio) - 1
    first = last
    while first > 0 and ratio[first - 1] > ratio[first]:
        first -= 1
    return first, last


def point(curves, grid, vgs):
    k = int(np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, len(grid) - 2))
    t = min(max((vgs - grid[k]) / (grid[k + 1] - grid[k]), 0.0), 1.0)
    values = {}
    for name in QUANTITIES:
        low, high = curves[name][k], curves[name][k + 1]
        if name in LOGARITHMIC and low > 0 and high > 0:
            values[name] = float(math.exp((1 - t) * math.log(low) + t * math.log(high)))
        else:
            values[name] = float((1 - t) * low + t * high)
    values["vgs"] = float(vgs)
    values["id_w"] = values["id"]
    values["gm_id"] = values["gm"] / values["id"]
    values["gm_gds"] = values["gm"] / values["gds"]
    values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
    return values


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}C.npz"


def write(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: table.data[name] for name in QUANTITIES}
    with open(path, "wb") as handle:
        np.savez_compressed(handle, metadata=np.array(json.dumps(table.metadata, indent=1)),
                            lengths=table.lengths, vds=table.vds, vgs=table.vgs, **arrays)
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no gm/ID table {path}; build the tables with `python -m badringsizer tables`")
    try:
        with np.load(path, allow_pickle=False) as archive:
            metadata = json.loads(str(archive["metadata"]))
            lengths, vds, vgs = (np.asarray(archive[key], dtype=float) for key in ("lengths", "vds", "vgs"))
            data = {name: np.asarray(archive[name], dtype=float) for name in QUANTITIES}
    except Exception as error:
        raise GmidError(f"{path} is not a readable gm/ID table ({type(error).__name__}: {error})") from None

    shape = (len(lengths), len(vds), len(vgs))
    problems = []
    if not isinstance(metadata, dict) or metadata.get("format") != FORMAT:
        problems.append(f"format is not {FORMAT}")
    for name, values in data.items():
        if values.shape != shape:
            problems.append(f"{name} has shape {values.shape}, not {shape}")
        elif not np.all(np.isfinite(values)):
            problems.append(f"{name} holds values that are not finite")
    for name, grid in (("lengths", lengths), ("vds", vds), ("vgs", vgs)):
        if grid.ndim != 1 or len(grid) == 0 or np.any(np.diff(grid) <= 0):
            problems.append(f"the {name} grid does not rise")
    if len(vgs) < 2:
        problems.append("fewer than two Vgs points")
    if problems:
        raise GmidError(f"{path} is not a readable gm/ID table ({'; '.join(problems)})")
    return Table(metadata, lengths, vds, vgs, data, path)


@lru_cache(maxsize=64)
def read_cached(path, stamp):
    return read(path)


def load(device, corner, temp, tables=TABLES, kit=KIT):
    """The table of one device, corner and temperature; fails unless its metadata matches the request."""
    path = Path(tables) / table_name(device, corner, temp)
    if not path.is_file():
        read(path)
    status = path.stat()
    table = read_cached(path.resolve(), (status.st_mtime_ns, status.st_size))
    request = {"device": device, "corner": corner, "temperature": temp, "kit": kit}
    for key, wanted in request.items():
        held = table.metadata.get(key)
        if held != wanted:
            raise GmidError(f"{path} holds {key} {held!r}, not the requested {wanted!r}")
    return table


def lookup(device, corner, temp, length, vds, gm_id=None, vgs=None, tables=TABLES, kit=KIT):
    """One point per um of width, at a given gm/ID (falling branch) or Vgs; Vds and Vgs as magnitudes."""
    return load(device, corner, temp, tables, kit).lookup(length, vds, gm_id=gm_id, vgs=vgs)


# SWEEPS

def kit_version(kit=KIT):
    root = ngspice.kit_root(kit)
    if (root / ".git").exists() and shutil.which("git"):
        described = subprocess.run(["git", "-C", str(root), "describe", "--always", "--tags", "--dirty"],
                                   capture_output=True, text=True)
        if described.returncode == 0 and described.stdout.strip():
            return f"git {described.stdout.strip()}"

    parts = ["no release number in the kit"]
    changelog = root / "CHANGELOG.md"
    if changelog.is_file():
        heading = re.search(r"^## (\[.+)$", changelog.read_text(errors="replace"), re.MULTILINE)
        if heading:
            parts.append(f"CHANGELOG {heading.group(1).strip()}")
    models = root / "libs.tech" / "ngspice" / "models"
    corners = models / "cornerMOSlv.lib"
    if corners.is_file():
        text = corners.read_text(errors="replace")
        model = re.search(r"Model:\s*(.+?)\s*\*", text)
        revision = re.search(r"Revision:\s*(\S+)", text)
        if model and revision:
            parts.append(f"cornerMOSlv.lib {model.group(1)} revision {revision.group(1)}")
    files = sorted(models.glob("cornerMOSlv.lib")) + sorted(models.glob("sg13g2_moslv_*.lib"))
    files += sorted((root / "libs.tech" / "ngspice" / "osdi").glob("psp103*.osdi"))
    if files:
        digest = hashlib.sha256()
        for path in files:
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
        parts.append(f"MOS model files sha256 {digest.hexdigest()[:16]}")
    return "; ".join(parts)


def ngspice_version():
    try:
        output = subprocess.run(ngspice.NGspiceSimulator.spice_exe + ["-v"], capture_output=True, text=True,
                                timeout=30).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    found = re.search(r"ngspice-\S+", output)
    return found.group(0) if found else "unknown"


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def read_corners(corners):
    limits = kitinfo.read_limits(LIMITS)
    known = {corner["name"]: corner for corner in limits["corner"]}
    names = list(corners) if corners else list(known)
    for name in names:
        if name not in known:
            raise GmidError(f"corner {name} is not in {LIMITS.relative_to(ROOT)} ({' '.join(known)})")
    return [(name, kitinfo.model_sections(known[name])[0][1]) for name in names]


def sweep_job(device, section, temp, length, vgs_step, vds_sweep):
    sign = -1 if device == "pmos" else 1
    start, stop, step = vds_sweep
    context = {"model": DEVICES[device], "section": section, "temp": temp, "length": length, "width": WIDTH,
               "parameters": PARAMETERS, "vgs_stop": sign * VGS_STOP, "vgs_step": sign * vgs_step,
               "vds_start": sign * start, "vds_stop": sign * stop, "vds_step": sign * step}
    return ngspice.Job(f"{device}_{section}_{temp:g}C_l{length:g}", "gmid_sweep.sp.j2", context)


def sweep_data(result, device, vgs, vds):
    instance = f"n.xm1.n{DEVICES[device]}"
    names = {"current": "i(vd)"}
    for parameter in PARAMETERS:
        trace = f"@{instance}[{parameter}]"
        names[parameter] = f"v({trace})" if parameter in ("vth", "vdss") else trace
    waves = result.traces(*names.values())
    shape = (len(vds), len(vgs))
    raw = {}
    for key, trace in names.items():
        values = np.asarray(waves[trace], dtype=float)
        if values.size != shape[0] * shape[1]:
            raise GmidError(f"run {result.name}: {trace} has {values.size} points, not {shape[0] * shape[1]}; "
                            f"log {result.log}")
        raw[key] = values.reshape(shape)

    data = {
        "id": np.abs(raw["current"]) / WIDTH,
        "gm": raw["gm"] / WIDTH,
        "gds": raw["gds"] / WIDTH,
        "gmb": raw["gmb"] / WIDTH,
        "cgg": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / WIDTH,
        "cgs": (raw["cgs"] + raw["cgsol"]) / WIDTH,
        "cgd": (raw["cgd"] + raw["cgdol"]) / WIDTH,
        "cdd": (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / WIDTH,
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdss"]),
    }
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise GmidError(f"run {result.name}: {name} holds values that are not finite; log {result.log}")
    return data


def build_tables(out_dir, kit=KIT, workers=None, corners=None, temps=None, lengths=None, devices=None,
                 progress=print, vgs_step=VGS_STEP, vds_sweep=VDS_SWEEP, command=None):
    """Writes one table per device, corner and temperature and returns their paths. tables.json beside them
    records the number of ngspice runs and the wall time."""
    started = time.monotonic()
    ngspice.kit_root(kit)
    devices = list(devices or DEVICES)
    for device in devices:
        if device not in DEVICES:
            raise GmidError(f"device {device} is not one of {' '.join(DEVICES)}")
    corners = read_corners(corners)
    temps = list(TEMPERATURES if temps is None else temps)
    lengths = np.array(sorted(set(float(length) for length in (lengths or LENGTHS))))
    if len(lengths) == 0 or lengths[0] <= 0:
        raise GmidError("lengths must be positive")
    vgs = grid(0.0, VGS_STOP, vgs_step)
    vds = grid(*vds_sweep)
    if len(vgs) < 2 or len(vds) < 1 or vds[0] <= 0:
        raise GmidError(f"Vgs step {vgs_step} V and Vds sweep {vds_sweep} give no usable grid")
    workers = workers or len(os.sched_getaffinity(0))
    command = command or shlex.join(["python"] + sys.argv)
    version = kit_version(kit)
    simulator = ngspice_version()

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    files, count = [], 0
    for corner, section in corners:
        corner_start = time.monotonic()
        # A corner's run folders are removed once its tables are written, so a failed run keeps the log its
        # error names and the raw files of a whole build never sit on disk together.
        runs = Path(tempfile.mkdtemp(prefix=f"gmid-{corner}-"))
        jobs = {(device, temp, length): sweep_job(device, section, temp, length, vgs_step, vds_sweep)
                for device in devices for temp in temps for length in lengths}
        results = ngspice.run_batch(list(jobs.values()), runs, workers, kit=kit)
        count += len(jobs)
        for device in devices:
            for temp in temps:
                sweeps = [sweep_data(results[jobs[device, temp, length].name], device, vgs, vds)
                          for length in lengths]
                data = {name: np.stack([sweep[name] for sweep in sweeps]) for name in QUANTITIES}
                metadata = {
                    "format": FORMAT, "device": device, "model": DEVICES[device], "corner": corner,
                    "section": section, "temperature": temp, "kit": kit, "kit_version": version,
                    "simulator": simulator, "width_um": WIDTH, "fingers": 1, "vsb": 0.0,
                    "lengths_um": lengths.tolist(), "vds": [float(v) for v in vds],
                    "vgs": {"start": 0.0, "stop": VGS_STOP, "step": vgs_step},
                    "axes": ["length", "vds", "vgs"], "units": UNITS, "capacitances": CAPACITANCES,
                    "polarity": "magnitudes of Vgs, Vds, id and vth" if device == "pmos" else "as simulated",
                    "command": command,
                }
                table = Table(metadata, lengths, vds, vgs, data)
                files.append(write(table, out_dir / table_name(device, corner, temp)))
        shutil.rmtree(runs, ignore_errors=True)
        progress(f"gm/ID {corner}: {len(devices) * len(temps)} tables from {len(jobs)} ngspice runs "
                 f"in {time.monotonic() - corner_start:.1f} s")

    wall = time.monotonic() - started
    summary = {"runs": count, "wall_s": round(wall, 1), "workers": workers, "cores": os.cpu_count(),
               "kit": kit, "kit_version": version, "simulator": simulator, "command": command,
               "files": [path.name for path in files]}
    (out_dir / "tables.json").write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"gm/ID tables: {len(files)} files from {count} ngspice runs in {wall:.1f} s "
             f"on {workers} workers ({os.cpu_count()} cores)")
    return files


# PLOTS

def plot(table_dir, out_dir, temp=27, length=0.13, vds=0.6, kit=KIT):
    """gm/ID against id/W and ft against gm/ID, one line per corner, for each device."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    files = []
    for device in DEVICES:
        curves = {}
        for corner, _ in read_corners(None):
            table = load(device, corner, temp, table_dir, kit)
            values = table.curves(length, vds)
            curves[corner] = (values["id"], values["gm"] / values["id"],
                              values["gm"] / (2 * math.pi * values["cgg"]))
        title = f"{DEVICES[device]}, L = {length:g} um, |Vds| = {vds:g} V, {temp} C"

        def finish(figure, axes, xlabel, ylabel, name):
            axes.set_xlabel(xlabel)
            axes.set_ylabel(ylabel)
            axes.set_title(title)
            axes.grid(True, which="both", alpha=0.3)
            axes.legend()
            figure.tight_layout()
            files.append(out_dir / f"gmid_{device}_{name}.png")
            figure.savefig(files[-1], dpi=100)
            pyplot.close(figure)

        figure, axes = pyplot.subplots(figsize=(6, 4.2))
        for corner, (current, ratio, _) in curves.items():
            axes.semilogx(current * 1e6, ratio, label=corner)
        axes.set_xlim(1e-3, None)
        finish(figure, axes, "id/W (uA/um)", "gm/ID (1/V)", "current")

        figure, axes = pyplot.subplots(figsize=(6, 4.2))
        for corner, (_, ratio, transit) in curves.items():
            first, last = falling_branch(ratio)
            axes.semilogy(ratio[first:last + 1], transit[first:last + 1] / 1e9, label=corner)
        finish(figure, axes, "gm/ID (1/V)", "ft (GHz)", "ft")
    return files


# COMMAND LINE

def main_tables(argv, prog="python -m badringsizer tables"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--out", default=str(TABLES))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--temps", nargs="+", type=float)
    parser.add_argument("--lengths", nargs="+", type=float, help="um")
    parser.add_argument("--devices", nargs="+", choices=list(DEVICES))
    parser.add_argument("--vgs-step", type=float, default=VGS_STEP)
    parser.add_argument("--vds", nargs=3, type=float, default=VDS_SWEEP, metavar=("START", "STOP", "STEP"))
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    temps = [int(t) if t == int(t) else t for t in args.temps] if args.temps else None
    try:
        build_tables(args.out, kit=args.kit, workers=args.workers, corners=args.corners, temps=temps,
                     lengths=args.lengths, devices=args.devices, vgs_step=args.vgs_step,
                     vds_sweep=tuple(args.vds), command=" ".join([prog, shlex.join(argv)]).strip())
    except (GmidError, kitinfo.KitError, ngspice.SimulationError) as error:
        raise SystemExit(f"error: {error}") from None
    return 0


def main_lookup(argv, prog="python -m badringsizer lookup"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="one point of a gm/ID table, per um of width")
    parser.add_argument("device", choices=list(DEVICES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--l", type=float, required=True, help="um")
    parser.add_argument("--vds", type=float, required=True, help="V, a magnitude for the pmos")
    point_of = parser.add_mutually_exclusive_group(required=True)
    point_of.add_argument("--vgs", type=float, help="V, a magnitude for the pmos")
    point_of.add_argument("--gmid", type=float, help="1/V, on the falling branch")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    temp = int(args.temp) if args.temp == int(args.temp) else args.temp
    try:
        values = lookup(args.device, args.corner, temp, args.l, args.vds, gm_id=args.gmid, vgs=args.vgs,
                        tables=args.tables, kit=args.kit)
    except GmidError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"vgs_v = {values['vgs']:.4f}")
    print(f"id_w_ua_per_um = {values['id_w'] * 1e6:.5g}")
    print(f"gm_id_per_v = {values['gm_id']:.5g}")
    print(f"gm_gds = {values['gm_gds']:.5g}")
    print(f"ft_ghz = {values['ft'] / 1e9:.5g}")
    print(f"vdsat_v = {values['vdsat']:.4f}")
    return 0


def main_plot(argv, prog="python -m badringsizer plots"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="gm/ID plots of both devices at every corner")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args(argv)
    try:
        for path in plot(args.tables, args.out):
            print(path)
    except GmidError as error:
        raise SystemExit(f"error: {error}") from None
    return 0

