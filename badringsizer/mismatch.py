import argparse
import json
import math
import re
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from . import ngspice
from .kit import KIT

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}   # model and polarity
GEOMETRIES = ((1.0, 0.13), (2.0, 0.5), (5.0, 2.0))  # W, L in um
SAMPLES = 200
SEED = 1
CORNER = "tt"
TEMP = 27
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"

# Bias of the two measurements, as magnitudes
THRESHOLD_CURRENT = 100e-9   # A per square, in saturation
VDS_SATURATION = 0.6
VDS_LINEAR = 0.05
VGS_LINEAR = 1.2
SWEEP_STOP = 0.9
SWEEP_STEP = 0.001
LOG_STEP = 0.01              # ln of the current, either side of the threshold current
GATE_STEP = 0.01             # V, either side of the linear point


class MismatchError(ValueError):
    pass


def fit_pelgrom(areas, sigmas):
    """A of sigma = A / sqrt(WL), least squares through the origin."""
    x = 1 / np.sqrt(np.asarray(areas, dtype=float))
    y = np.asarray(sigmas, dtype=float)
    if x.size == 0 or x.shape != y.shape:
        raise MismatchError(f"a Pelgrom fit needs one sigma per geometry, got {y.size} for {x.size}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MismatchError("a Pelgrom fit needs finite areas and sigmas")
    return float(np.dot(x, y) / np.dot(x, x))


def kit_parameters(kit=KIT):
    path = ngspice.kit_root(kit) / "libs.tech" / "ngspice" / "models" / MISMATCH_LIBRARY
    if not path.is_file():
        raise MismatchError(f"kit {kit} has no {path}")
    values = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.MULTILINE))
    parameters = {}
    for model in DEVICES:
        prefix = model.replace("sg13_", "sg13g2_")
        try:
            parameters[model] = {name: float(values[f"{prefix}_{name}_mm"])
                                 for name in ("delvto", "factuo", "dw", "dl")}
        except KeyError as error:
            raise MismatchError(f"{path} has no {error.args[0]}") from None
    return parameters


def job(model, width, length, samples, seed):
    context = dict(model=model, polarity=DEVICES[model], width=width, length=length, count=2 * samples,
                   corner=CORNER, temp=TEMP, seed=seed, vds_saturation=VDS_SATURATION, vds_linear=VDS_LINEAR,
                   vgs_linear=VGS_LINEAR, gate_step=GATE_STEP, log_step=LOG_STEP, sweep_stop=SWEEP_STOP,
                   sweep_step=SWEEP_STEP, log_current=math.log(THRESHOLD_CURRENT * width / length))
    return ngspice.Job(f"{model}_w{width:g}_l{length:g}", "mismatch.sp.j2", context, seed)


def shifts(result, polarity, width, length, count):
    """Threshold shift (V) and relative current-factor shift of every device against the reference."""
    printed = result.printed
    names = ["vgs_ref", "vgs_ref_low", "vgs_ref_high", "id_ref_low", "id_ref", "id_ref_high"]
    for prefix in ("vgs", "id", "drawn_vt", "drawn_beta"):
        names += [f"{prefix}_{k}" for k in range(count)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise MismatchError(f"run {result.name} printed no {', '.join(missing[:5])}; log {result.log}")

    def column(prefix):
        return np.array([printed[f"{prefix}_{k}"] for k in range(count)])

    # Both points are solved together, assuming I = beta f(Vgs - Vt): at the fixed current the gate moves by
    # dVt - dbeta/beta / (gm/I), and at the fixed gate the current moves by dbeta/beta - gm/I dVt.
    inverse_gm_saturation = polarity * (printed["vgs_ref_high"] - printed["vgs_ref_low"]) / (2 * LOG_STEP)
    gm_linear = math.log(printed["id_ref_high"] / printed["id_ref_low"]) / (2 * GATE_STEP)
    gate_shift = polarity * (column("vgs") - printed["vgs_ref"])
    current_shift = column("id") / printed["id_ref"] - 1
    beta = (current_shift + gm_linear * gate_shift) / (1 - gm_linear * inverse_gm_saturation)
    threshold = gate_shift + inverse_gm_saturation * beta

    drawn_threshold = column("drawn_vt")
    drawn_beta = column("drawn_beta") / (width / length) - 1
    return threshold, beta, drawn_threshold, drawn_beta


def pairs(values):
    return values[0::2] - values[1::2]


def sigma(values):
    return float(np.std(values, ddof=1))


def command_line():
    script = Path(sys.argv[0])
    if script.parent.name == "badringsizer":
        module = "badringsizer" if script.stem == "__main__" else f"badringsizer.{script.stem}"
        return shlex.join(["python", "-m", module, *sys.argv[1:]])
    return shlex.join(sys.argv)


def build_pelgrom(out_dir, kit=KIT, samples=SAMPLES, workers=None, progress=print, geometries=GEOMETRIES,
                  devices=tuple(DEVICES), seed=SEED):
    """Monte Carlo pairs of each device and geometry, Pelgrom fits, written to out_dir/pelgrom.json."""
    if samples < 2:
        raise MismatchError(f"a sigma needs at least 2 samples, got {samples}")
    unknown = [model for model in devices if model not in DEVICES]
    if unknown:
        raise MismatchError(f"no mismatch bench for {', '.join(unknown)}; known are {', '.join(DEVICES)}")
    documented = kit_parameters(kit)
    out_dir = Path(out_dir)
    # ngspice runs inside its run folder, so a relative root would be taken twice
    runs = out_dir.resolve() / "runs"

    jobs, points = [], []
    for model in devices:
        for width, length in geometries:
            jobs.append(job(model, width, length, samples, seed + len(jobs)))
            points.append((model, width, length))
    progress(f"mismatch: {len(jobs)} ngspice runs of {samples} pairs at {CORNER}, {TEMP} C")
    start = time.monotonic()
    results = ngspice.run_batch(jobs, runs, workers=workers, kit=kit)
    elapsed = time.monotonic() - start

    report = {"kit": kit, "corner": CORNER, "temp": TEMP, "samples": samples, "command": command_line(),
              "runs": len(jobs), "seconds": round(elapsed, 1),
              "bias": {"threshold_current_per_square": THRESHOLD_CURRENT, "vds_saturation": VDS_SATURATION,
                       "vds_linear": VDS_LINEAR, "vgs_linear": VGS_LINEAR},
              "devices": {}}
    for entry, (model, width, length) in zip(jobs, points):
        threshold, beta, drawn_threshold, drawn_beta = shifts(results[entry.name], DEVICES[model], width, length,
                                                               2 * samples)
        delta_vt = pairs(threshold) * 1e3
        delta_beta = pairs(beta) * 1e2
        if sigma(delta_vt) == 0 or sigma(delta_beta) == 0:
            raise MismatchError(f"run {entry.name} gave {samples} equal samples; log {results[entry.name].log}")
        geometry = {"width": width, "length": length, "seed": entry.seed, "run": entry.name,
                    "sigma_vt_mv": sigma(delta_vt), "sigma_beta_pct": sigma(delta_beta),
                    "sigma_drawn_vt_mv": sigma(pairs(drawn_threshold) * 1e3),
                    "sigma_drawn_beta_pct": sigma(pairs(drawn_beta) * 1e2),
                    "delta_vt_mv": delta_vt.tolist(), "delta_beta_pct": delta_beta.tolist()}
        report["devices"].setdefault(model, {"geometries": []})["geometries"].append(geometry)
        progress(f"{model} {width:g} x {length:g} um: sigma(dVt) = {geometry['sigma_vt_mv']:.3f} mV, "
                 f"sigma(dbeta/beta) = {geometry['sigma_beta_pct']:.3f} %")

    for model, device in report["devices"].items():
        areas = [g["width"] * g["length"] for g in device["geometries"]]
        device["a_vt_mv_um"] = fit_pelgrom(areas, [g["sigma_vt_mv"] for g in device["geometries"]])
        device["a_beta_pct_um"] = fit_pelgrom(areas, [g["sigma_beta_pct"] for g in device["geometries"]])
        # The kit gives one-device sigmas times sqrt(WL), and a pair differs by sqrt(2) more.
        device["kit_mismatch"] = documented[model]
        device["kit_a_vt_mv_um"] = math.sqrt(2) * documented[model]["delvto"] * 1e3
        device["kit_a_beta_pct_um"] = math.sqrt(2) * documented[model]["factuo"] * 1e2
        progress(f"{model}: A_VT = {device['a_vt_mv_um']:.3f} mV um (kit {device['kit_a_vt_mv_um']:.3f}), "
                 f"A_beta = {device['a_beta_pct_um']:.3f} % um (kit {device['kit_a_beta_pct_um']:.3f})")

    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "pelgrom.json"
    path.write_text(json.dumps(report, indent=1) + "\n")
    progress(f"mismatch: {path} after {elapsed:.1f} s")
    return report


def load_pelgrom(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing; build it with python -m badringsizer pelgrom")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path} is not valid JSON: {error}") from None
    try:
        if report["samples"] < 2 or not isinstance(report["kit"], str):
            raise MismatchError(f"{path} has {report['samples']} samples of kit {report['kit']!r}")
        for model, device in report["devices"].items():
            for key in ("a_vt_mv_um", "a_beta_pct_um"):
                if not isinstance(device[key], (int, float)) or not math.isfinite(device[key]) or device[key] <= 0:
                    raise MismatchError(f"{path}: {model} has {key} = {device[key]!r}")
            for geometry in device["geometries"]:
                missing = {"width", "length", "sigma_vt_mv", "sigma_beta_pct"} - set(geometry)
                if missing:
                    raise MismatchError(f"{path}: a geometry of {model} has no {', '.join(sorted(missing))}")
    except (KeyError, TypeError, AttributeError) as error:
        raise MismatchError(f"{path} is not a Pelgrom file ({type(error).__name__}: {error})") from None
    if not report["devices"]:
        raise MismatchError(f"{path} holds no device")
    return report


def main_pelgrom(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer pelgrom",
                                     description="Pelgrom coefficients from Monte Carlo pairs")
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    try:
        build_pelgrom(args.out, kit=args.kit, samples=args.samples, workers=args.workers, seed=args.seed)
    except (MismatchError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

