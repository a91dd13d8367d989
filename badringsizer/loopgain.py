"""Loop gain of each bias loop of the ring core, broken at its OTA's sense input in a copy of the netlist."""

import argparse
import math
import re
import tempfile
from pathlib import Path

from . import kit, ngspice

# loop: (device whose gate is the sense input, its gate net, the net the loop returns on)
LOOPS = {"swing": ("XMNOB", "lrep", "lrep"), "current": ("XMNOC", "rep", "rep")}
BREAK = """Lbreak {net} loop_in 1G
Cinject loop_in inject 1
Vinject inject 0 dc 0 ac 1
"""
MARGIN = 60.0     # degrees, the plan's phase margin of each loop
SCALES = (0.6, 1.0, 1.5)


class LoopGainError(RuntimeError):
    pass


def broken(text, loop):
    """The core's netlist with the sense input of one loop's OTA on its own node, fed from the loop's net through
    1 GH and from an ac source through 1 F, so dc closes the loop and ac opens it."""
    device, gate, net = LOOPS[loop]
    start = text.find(".subckt ring_core ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise LoopGainError("no subcircuit ring_core in the netlist")
    pattern = re.compile(rf"^({device} \S+) {gate} ", re.MULTILINE)
    body, count = pattern.subn(r"\1 loop_in ", text[start:end])
    if count != 1:
        raise LoopGainError(f"the netlist has {count} devices {device} with their gate on {gate}, not one")
    return text[:start] + body + BREAK.format(net=net) + text[end:]


def hand_gain_10mhz(estimate, loop):
    """|T| at 10 MHz from the hand estimate's unity-gain frequency, one pole: f_unity / 10 MHz, in dB."""
    unity = estimate[f"{loop}_loop_unity_mhz"] * 1e6
    return 20 * math.log10(unity / 10e6)


def measure(netlist, points, itail=37.5e-6, scales=SCALES, loops=tuple(LOOPS),
            limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LoopGainError(kit.missing(netlist))
    text = netlist.read_text()
    root = Path(root or tempfile.mkdtemp(prefix="loopgain_"))
    root.mkdir(parents=True, exist_ok=True)
    entries = {c["name"]: c for c in kit.read_limits(limits_path)["corner"]}
    jobs, keys = [], []
    for loop in loops:
        copy = root / f"{loop}.spice"
        copy.write_text(broken(text, loop))
        for corner, temp, vdd in points:
            if corner not in entries:
                raise LoopGainError(f"no corner {corner!r} in the specification")
            for scale in scales:
                jobs.append(ngspice.Job(f"{loop}_{corner}_{temp}_{vdd}_{scale}", "loopgain.sp.j2",
                                        {"sections": kit.model_sections(entries[corner]), "temp": temp,
                                         "netlist": copy.resolve(), "vdd": vdd, "itail": itail * scale,
                                         "node": LOOPS[loop][2]}))
                keys.append((loop, corner, temp, vdd, scale))
    results = ngspice.run_batch(jobs, root / "runs")
    table = {}
    for key, job in zip(keys, jobs):
        printed = results[job.name].printed
        missing = [name for name in ("unity_hz", "margin_deg", "gain_10mhz_db") if name not in printed]
        if missing:
            raise LoopGainError(f"run {job.name} printed no {', '.join(missing)}; log {results[job.name].log}")
        table[key] = printed
    return table


def least_margin(table, loop):
    """The smallest phase margin of one loop with its point."""
    rows = [(key, row["margin_deg"]) for key, row in table.items() if key[0] == loop]
    if not rows:
        raise LoopGainError(f"no result for the {loop} loop")
    return min(rows, key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer loopgain")
    parser.add_argument("--netlist", default="build/netlist/ring_core.spice")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temps", nargs="+", type=int, default=[-40, 27, 85])
    parser.add_argument("--supplies", nargs="+", type=float, default=[1.1, 1.3])
    args = parser.parse_args(argv)
    points = [(c, t, v) for c in args.corners for t in args.temps for v in args.supplies]
    table = measure(args.netlist, points)
    for (loop, corner, temp, vdd, scale), row in table.items():
        print(f"{loop} {corner} {temp} C {vdd} V itail x{scale:g}: unity {row['unity_hz'] / 1e6:.1f} MHz, "
              f"margin {row['margin_deg']:.1f} deg, |T(10 MHz)| {row['gain_10mhz_db']:.1f} dB")
    failed = False
    for loop in LOOPS:
        (_, corner, temp, vdd, scale), margin = least_margin(table, loop)
        print(f"{loop} loop: least margin {margin:.1f} deg at {corner} {temp} C {vdd} V, itail x{scale:g}")
        failed |= margin < MARGIN
    return 1 if failed else 0
