"""Vds - Vdsat of every transistor of the ring core at its balanced operating point."""

import argparse
import tempfile
from pathlib import Path

from . import delay_cell, kit, ngspice

RING_CELLS = ("x1", "x2", "x3", "x4")
TRIODE = ("m3", "m4", "mr3", "mlr")   # the loads and the load replica, triode by design
NODES = ("o1p", "xdut.x1.cs", "xdut.x1.tn", "xdut.vbp", "xdut.vtn", "xdut.vcn", "xdut.rep", "xdut.lrep", "xdut.vsref", "xdut.va")


class HeadroomError(RuntimeError):
    pass


def device_paths(design):
    paths = []
    for name, device in design["cells"]["ring_core"]["devices"].items():
        if device["model"].startswith("sg13_lv"):
            paths.append((name.lower(), f"n.xdut.x{name.lower()}.n{device['model']}"))
    for cell in RING_CELLS:
        for name, device in design["cells"]["delay_cell"]["devices"].items():
            if device["model"].startswith("sg13_lv"):
                paths.append((f"{cell}_{name.lower()}", f"n.xdut.{cell}.x{name.lower()}.n{device['model']}"))
    return paths


def corner_entry(limits, name):
    entry = next((c for c in limits["corner"] if c["name"] == name), None)
    if entry is None:
        raise HeadroomError(f"no corner {name!r} in the specification")
    return entry


def measure(netlist, design_path="design/ring_vco.json", corner="ss", temp=-40, vdd=1.1, itail=37.5e-6,
            limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise HeadroomError(kit.missing(netlist))
    design = delay_cell.load(design_path)
    entry = corner_entry(kit.read_limits(limits_path), corner)
    paths = device_paths(design)
    context = {"sections": kit.model_sections(entry), "temp": temp, "netlist": netlist, "vdd": vdd,
               "ibias": 20e-6, "itail": itail, "devices": paths, "nodes": NODES}
    folder = root or tempfile.mkdtemp(prefix="headroom_")
    result = ngspice.run(ngspice.Job(f"headroom_{corner}_{temp}_{vdd}", "headroom.sp.j2", context), folder)
    margins = {}
    for name, _ in paths:
        try:
            margins[name] = result.printed[f"{name}_vds"] - result.printed[f"{name}_vdss"]
        except KeyError:
            raise HeadroomError(f"the run printed no vds or vdss for {name}; log {result.log}") from None
    missing = [node for node in NODES if node.replace(".", "_") not in result.printed]
    if missing:
        raise HeadroomError(f"the run printed no voltage for {', '.join(missing)}; log {result.log}")
    nodes = {node: result.printed[node.replace(".", "_")] for node in NODES}
    return {"corner": corner, "temp": temp, "vdd": vdd, "margins": margins, "nodes": nodes,
            "vdss": {name: result.printed[f"{name}_vdss"] for name, _ in paths}}


def lowest(margins, count=8):
    return sorted(margins.items(), key=lambda item: item[1])[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer headroom")
    parser.add_argument("--netlist", default="build/netlist/ring_core.spice")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--vdd", type=float, default=1.1)
    parser.add_argument("--itail", type=float, default=37.5e-6)
    args = parser.parse_args(argv)
    report = measure(args.netlist, corner=args.corner, temp=args.temp, vdd=args.vdd, itail=args.itail)
    for node, value in report["nodes"].items():
        print(f"{node} = {value:.4f} V")
    for name, margin in lowest(report["margins"], len(report["margins"])):
        mode = " (triode load)" if name.split("_")[-1] in TRIODE else ""
        print(f"{name}: vds - vdsat = {margin:+.4f} V{mode}")
    below = [name for name, margin in report["margins"].items()
             if margin < 0 and not name.split("_")[-1] in TRIODE]
    if below:
        print(f"out of saturation: {', '.join(below)}")
    return 1 if below else 0
