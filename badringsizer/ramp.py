"""Start of the ring core's bias loops from a supply ramp, and of the ring after the kick."""

import argparse
import tempfile
from pathlib import Path

import numpy as np

from . import corebench, kit, ngspice

COLUMNS = ("vdd", "o1p", "o1n", "lrep", "rep", "vsref", "vbp", "vtn")
RAMP_NS = 2.0
KICK_NS = 80.0
STOP_NS = 100.0
BAND = 5e-3      # V on a loop error, a wider band than the step test's, because the ramp starts from 0 V


class RampError(RuntimeError):
    pass


def started(time, error, band=BAND, start=0.0):
    """First time after which the error stays inside the band, or None if it never does."""
    outside = np.flatnonzero((np.abs(error) > band) & (time >= start))
    if outside.size == 0:
        return start
    if outside[-1] + 1 >= time.size:
        return None
    return float(time[outside[-1] + 1])


def figures(path, kick=KICK_NS * 1e-9):
    try:
        time, vectors = corebench.read_columns(path, COLUMNS)
    except corebench.CoreBenchError as error:
        raise RampError(str(error)) from None
    values = dict(zip(COLUMNS, vectors))
    before = time < kick
    swing = started(time[before], (values["lrep"] - values["vsref"])[before])
    current = started(time[before], (values["rep"] - values["vsref"])[before])
    if swing is None or current is None:
        loop = "swing" if swing is None else "current"
        error = (values["lrep"] if swing is None else values["rep"]) - values["vsref"]
        at_kick = error[np.searchsorted(time, kick) - 1] * 1e3
        raise RampError(f"the {loop} loop is not inside {BAND * 1e3:g} mV before the kick at {kick * 1e9:g} ns "
                        f"({at_kick:+.0f} mV there)")
    differential = values["o1p"] - values["o1n"]
    after = time >= kick
    peak = float(np.max(np.abs(differential[time >= time[-1] - 5e-9])))
    reached = np.flatnonzero(after & (np.abs(differential) >= 0.9 * peak))
    if peak < 0.05 or reached.size == 0:
        raise RampError(f"the ring does not oscillate after the kick at {kick * 1e9:g} ns")
    return {"swing_loop_ns": swing * 1e9, "current_loop_ns": current * 1e9,
            "ring_ns": (time[reached[0]] - kick) * 1e9, "swing_v": peak}


def run(netlist, corner, temp, vdd=1.2, itail=37.5e-6, limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RampError(kit.missing(netlist))
    entry = next((c for c in kit.read_limits(limits_path)["corner"] if c["name"] == corner), None)
    if entry is None:
        raise RampError(f"no corner {corner!r} in the specification")
    job = ngspice.Job(f"ramp_{corner}_{temp}", "ramp.sp.j2",
                      {"sections": kit.model_sections(entry), "temp": temp, "netlist": netlist, "vdd": vdd,
                       "itail": itail, "ramp": RAMP_NS, "kick": KICK_NS, "stop": STOP_NS})
    result = ngspice.run(job, root or tempfile.mkdtemp(prefix="ramp_"))
    return result.folder / "ramp.txt"


def plot(waveform, path, title):
    """Both loop errors and the ring's differential voltage against time, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, vectors = corebench.read_columns(waveform, COLUMNS)
    values = dict(zip(COLUMNS, vectors))
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(time * 1e9, (values["lrep"] - values["vsref"]) * 1e3, label="swing loop, lrep - vsref")
    upper.plot(time * 1e9, (values["rep"] - values["vsref"]) * 1e3, label="current loop, rep - vsref")
    upper.set_ylim(-100, 100)
    upper.set_ylabel("error (mV)")
    upper.legend(loc="lower right")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e9, values["vdd"], label="vdd")
    lower.plot(time * 1e9, values["o1p"] - values["o1n"], label="o1p - o1n")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="lower right")
    lower.grid(True, alpha=0.3)
    upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer ramp")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--itail", type=float, default=37.5e-6)
    parser.add_argument("--png", help="also draw both loop errors and the ring into this file")
    args = parser.parse_args(argv)
    waveform = run(args.netlist, args.corner, args.temp, itail=args.itail)
    print(f"waveform {waveform}")
    if args.png:
        plot(waveform, args.png, f"ring core from a 2 ns supply ramp, {args.corner} {args.temp:g} C, kick at "
                                 f"{KICK_NS:g} ns")
    result = figures(waveform)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0
