"""Frequency of the ring core against its supply at a fixed itail."""

import argparse
import re
import tempfile
from pathlib import Path

from . import corebench, kit, ngspice

SUPPLIES = (1.1, 1.2, 1.3)


class PushingError(RuntimeError):
    pass


# the input devices of the delay cell and the half replica, with their bodies on vss
BODIES = {"XM1": "cs", "XM2": "cs", "XMR1": "rcs"}


def without_body_effect(text):
    """The schematic netlist with each input device's body tied to its own source, as an isolated p-well would."""
    for device, source in BODIES.items():
        text, count = re.subn(rf"^({device} \S+ \S+ {source}) vss ", rf"\1 {source} ", text, flags=re.MULTILINE)
        if count == 0:
            raise PushingError(f"the netlist has no {device} with its source on {source} and its body on vss")
    return text


def measure(netlist, corner="tt", temp=27, itail=37.5e-6, limits_path="signoff/ring_vco.limits.toml",
            root=None, workers=3):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise PushingError(kit.missing(netlist))
    entry = next((c for c in kit.read_limits(limits_path)["corner"] if c["name"] == corner), None)
    if entry is None:
        raise PushingError(f"no corner {corner!r} in the specification")
    jobs = [ngspice.Job(f"pushing_{corner}_{temp}_{vdd}", "pushing.sp.j2",
                        {"sections": kit.model_sections(entry), "temp": temp, "netlist": netlist, "vdd": vdd,
                         "itail": itail, "stop": 30, "settle": 18, "periods": 5})
            for vdd in SUPPLIES]
    results = ngspice.run_batch(jobs, root or tempfile.mkdtemp(prefix="pushing_"), workers=workers)
    frequency = {}
    for job, vdd in zip(jobs, SUPPLIES):
        printed = results[job.name].printed
        if "f_mhz" not in printed:
            raise PushingError(f"run {job.name} printed no frequency; log {results[job.name].log}")
        frequency[vdd] = printed["f_mhz"]
    try:
        low, high = corebench.pushing(*(frequency[v] for v in SUPPLIES))
    except corebench.CoreBenchError as error:
        raise PushingError(str(error)) from None
    return {"frequency_mhz": frequency, "low_pct_per_v": low, "high_pct_per_v": high}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer pushing")
    parser.add_argument("--netlist", default="build/netlist/ring_core.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--itail", type=float, default=37.5e-6)
    parser.add_argument("--without-body-effect", action="store_true",
                        help="also run a copy with the input devices' bodies on their sources")
    args = parser.parse_args(argv)
    netlists = [("as drawn", Path(args.netlist))]
    if args.without_body_effect:
        if not netlists[0][1].is_file():
            raise PushingError(kit.missing(netlists[0][1]))
        copy = Path(tempfile.mkdtemp(prefix="pushing_body_")) / "ring_core.spice"
        copy.write_text(without_body_effect(netlists[0][1].read_text()))
        netlists.append(("bodies on sources", copy))
    for label, netlist in netlists:
        result = measure(netlist, args.corner, args.temp, args.itail)
        for vdd, value in result["frequency_mhz"].items():
            print(f"{label}: f_mhz at {vdd} V = {value:.2f}")
        print(f"{label}: pushing 1.1 to 1.2 V = {result['low_pct_per_v']:+.2f} %/V")
        print(f"{label}: pushing 1.2 to 1.3 V = {result['high_pct_per_v']:+.2f} %/V")
    return 0
