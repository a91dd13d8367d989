"""Current of the two power-up presets in steady state, over the currents the tuning window and band codes give."""

import argparse
import tempfile
from pathlib import Path

from . import kit, ngspice

SCALES = (0.3, 0.6, 1.0, 1.6)    # of the 528 MHz tail reference
SUPPLIES = (1.1, 1.3)
LIMIT = 10e-9                    # A through either follower
FOLLOWERS = ("maa", "mab")


class PresetError(RuntimeError):
    pass


def worst(currents):
    """The largest follower current with its point, from {(corner, temp, scale, vdd): {follower: A}}."""
    if not currents:
        raise PresetError("no preset current was measured")
    point, value = max(((point, max(abs(v) for v in values.values())) for point, values in currents.items()),
                       key=lambda item: item[1])
    return point, value


def measure(netlist, itail=37.5e-6, corners=None, temps=(-40, 27, 85), scales=SCALES, supplies=SUPPLIES,
            limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PresetError(kit.missing(netlist))
    entries = kit.read_limits(limits_path)["corner"]
    jobs, keys = [], []
    for entry in entries:
        if corners and entry["name"] not in corners:
            continue
        for temp in temps:
            for scale in scales:
                for vdd in supplies:
                    name = f"preset_{entry['name']}_{temp}_{scale}_{vdd}"
                    jobs.append(ngspice.Job(name, "presets.sp.j2",
                                            {"sections": kit.model_sections(entry), "temp": temp, "netlist": netlist,
                                             "vdd": vdd, "itail": itail * scale, "followers": FOLLOWERS}))
                    keys.append((entry["name"], temp, scale, vdd))
    results = ngspice.run_batch(jobs, root or tempfile.mkdtemp(prefix="presets_"))
    currents = {}
    for key, job in zip(keys, jobs):
        printed = results[job.name].printed
        missing = [f for f in FOLLOWERS if f"{f}_ids" not in printed]
        if missing:
            raise PresetError(f"run {job.name} printed no current of {', '.join(missing)}; log {results[job.name].log}")
        currents[key] = {f: printed[f"{f}_ids"] for f in FOLLOWERS}
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer presets")
    parser.add_argument("--netlist", default="build/netlist/ring_core.spice")
    parser.add_argument("--corners", nargs="+")
    args = parser.parse_args(argv)
    currents = measure(args.netlist, corners=args.corners)
    (corner, temp, scale, vdd), value = worst(currents)
    print(f"{len(currents)} points, itail from {min(SCALES):g} to {max(SCALES):g} times 37.5 uA")
    print(f"largest follower current {value * 1e9:.3g} nA at {corner} {temp} C, {scale:g} times itail, {vdd} V")
    return 0 if value <= LIMIT else 1
