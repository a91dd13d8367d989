"""Tail faults of review finding R13 on a copy of the extracted core: every ring and half-replica tail halved,
then the load replica's sink halved too, each at the clean design's 528 MHz tail reference."""

import argparse
import re
import tempfile
from pathlib import Path

from . import kit, ngspice

POINTS = (("tt", 27), ("ss", 85))
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$")


class TailFaultError(RuntimeError):
    pass


def is_tail(gate, source, drain, parameters):
    """The ring tails and the half replica's tail: gate on vtn, L = 0.3 um, not the preset's detector MDB."""
    return gate.startswith("vtn") and " l=0.3u" in f" {parameters}" and not drain.startswith("xb")


def is_sink(gate, source, drain, parameters):
    """The load replica's sink MSI: gate on itail, drain on ls1, L = 2 um."""
    return gate.startswith("itail") and (drain.startswith("ls1") or source.startswith("ls1")) and \
        " l=2u" in f" {parameters}"


def halved(text, *selections):
    """The netlist with the width of every finger that a selection picks halved; returns it and the count."""
    lines, count = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, body, parameters = match.groups()
            if any(pick(gate, source, drain, parameters) for pick in selections):
                width = re.search(r"\bw=([0-9.]+)u", parameters)
                if not width:
                    raise TailFaultError(f"{name} has no width in um")
                line = line.replace(f"w={width.group(1)}u", f"w={float(width.group(1)) / 2:g}u", 1)
                count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def variants(netlist):
    text = Path(netlist).read_text()
    tails, tail_count = halved(text, is_tail)
    both, both_count = halved(text, is_tail, is_sink)
    if tail_count == 0 or both_count <= tail_count:
        raise TailFaultError(f"{netlist}: found {tail_count} tail fingers and {both_count - tail_count} sink fingers")
    return {"clean": (text, 0), "tails": (tails, tail_count), "tails_and_sink": (both, both_count)}


def run(netlist, itail, limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TailFaultError(kit.missing(netlist))
    limits = kit.read_limits(limits_path)
    root = Path(root or tempfile.mkdtemp(prefix="tailfault_"))
    jobs, keys = [], []
    for name, (text, count) in variants(netlist).items():
        path = root / f"{name}.spice"
        path.write_text(text)
        for corner, temp in POINTS:
            entry = next(c for c in limits["corner"] if c["name"] == corner)
            jobs.append(ngspice.Job(f"{name}_{corner}_{temp}", "pushing.sp.j2",
                                    {"sections": kit.model_sections(entry), "temp": temp, "netlist": path.resolve(),
                                     "vdd": entry["vdd"], "itail": itail[(corner, temp)], "stop": 40, "settle": 18,
                                     "periods": 4}))
            keys.append((name, count, corner, temp))
    results = ngspice.run_batch(jobs, root / "runs")
    rows = []
    for (name, count, corner, temp), job in zip(keys, jobs):
        printed = results[job.name].printed
        if "f_mhz" not in printed or "idd_ma" not in printed:
            raise TailFaultError(f"run {job.name} printed no frequency or current; log {results[job.name].log}")
        rows.append((name, count, corner, temp, printed["f_mhz"], printed["idd_ma"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer tailfault")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice")
    parser.add_argument("--itail", type=float, nargs=2, metavar=("TT27", "SS85"), required=True,
                        help="the clean core's 528 MHz tail reference at tt 27 C and ss 85 C, in A (core bench)")
    args = parser.parse_args(argv)
    itail = dict(zip(POINTS, args.itail))
    for name, count, corner, temp, frequency, current in run(args.netlist, itail):
        print(f"{name} ({count} fingers halved) {corner} {temp} C: f = {frequency:.1f} MHz, idd = {current:.3f} mA")
    return 0
