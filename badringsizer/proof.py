"""The sizer's predictions of frequency and current against ngspice at the five corners."""

import argparse
import re
import tempfile
from pathlib import Path

from . import delay_cell, kit, ngspice

TOLERANCE = 0.15
SUPPLY = 1.2


class ProofError(RuntimeError):
    pass


def section_value(library, section, name):
    """A numeric .param of one section of a kit corner library, e.g. rsh_rppd of res_wcs."""
    path = kit.kit_path() / "libs.tech" / "ngspice" / "models" / library
    if not path.is_file():
        raise ProofError(kit.missing(path))
    text = path.read_text()
    block = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if block is None:
        raise ProofError(f"no section {section} in {library}")
    found = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE*+-]+)", block.group(1))
    if found is None:
        raise ProofError(f"no {name} in section {section} of {library}")
    value = 1.0
    for factor in found.group(1).split("*"):
        value *= float(factor)
    return value


def corner_factors(entry):
    """Sheet resistance of rppd and MIM area capacitance of a corner, relative to typical."""
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    resistance = section_value("cornerRES.lib", f"res_{res}", "rsh_rppd") / section_value("cornerRES.lib", "res_typ", "rsh_rppd")
    capacitance = section_value("cornerCAP.lib", f"cap_{cap}", "cap_carea") / section_value("cornerCAP.lib", "cap_typ", "cap_carea")
    return resistance, capacitance


def predict(design, entry):
    """f = Itail / (2 N k C Vsw) with the swing resistor and the MIM share of C scaled to the corner."""
    targets, predictions = design["targets"], design["predictions"]
    resistance, capacitance = corner_factors(entry)
    mim = predictions["mim_capacitance_ff"] * 1e-15
    devices = predictions["device_capacitance_ff"] * 1e-15
    node = mim * capacitance + devices
    swing = targets["swing"] * resistance
    delay = delay_cell.delay_from_node(node, targets["tail_current"], swing, targets["delay_constant"])
    return {"f_mhz": delay_cell.frequency_from_delay(delay, targets["stages"]) / 1e6,
            "idd_ma": predictions["supply_current_ma"]}


def misses(predicted, simulated, tolerance=TOLERANCE):
    """Every figure whose prediction lies more than tolerance from the simulation."""
    result = []
    for name, value in simulated.items():
        if value == 0:
            raise ProofError(f"simulated {name} is zero")
        error = (predicted[name] - value) / value
        if abs(error) > tolerance:
            result.append((name, predicted[name], value, error))
    return result


def simulate(netlist, entries, itail, root=None, workers=5):
    jobs = [ngspice.Job(f"proof_{entry['name']}", "pushing.sp.j2",
                        {"sections": kit.model_sections(entry), "temp": entry["temp"], "netlist": netlist,
                         "vdd": SUPPLY, "itail": itail, "stop": 36, "settle": 18, "periods": 5})
            for entry in entries]
    results = ngspice.run_batch(jobs, root or tempfile.mkdtemp(prefix="proof_"), workers=workers)
    simulated = {}
    for job, entry in zip(jobs, entries):
        printed = results[job.name].printed
        if "f_mhz" not in printed or "idd_ma" not in printed:
            raise ProofError(f"run {job.name} printed no frequency or current; log {results[job.name].log}")
        simulated[entry["name"]] = {"f_mhz": printed["f_mhz"], "idd_ma": printed["idd_ma"]}
    return simulated


def prove(netlist, design_path="design/ring_vco.json", limits_path="signoff/ring_vco.limits.toml", root=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ProofError(kit.missing(netlist))
    design = delay_cell.load(design_path)
    entries = kit.read_limits(limits_path)["corner"]
    itail = design["targets"]["tail_current"] / design["targets"]["mirror_ratio"]
    simulated = simulate(netlist, entries, itail, root)
    report = {}
    for entry in entries:
        predicted = predict(design, entry)
        report[entry["name"]] = {"predicted": predicted, "simulated": simulated[entry["name"]],
                                 "misses": misses(predicted, simulated[entry["name"]])}
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badringsizer proof")
    parser.add_argument("--netlist", default="build/signoff/ring_vco/netlists/ring_core.spice")
    args = parser.parse_args(argv)
    report = prove(args.netlist)
    count = 0
    for corner, row in report.items():
        p, s = row["predicted"], row["simulated"]
        print(f"{corner}: f {p['f_mhz']:.1f} predicted, {s['f_mhz']:.1f} MHz simulated; "
              f"idd {p['idd_ma']:.3f} predicted, {s['idd_ma']:.3f} mA simulated")
        for name, predicted, simulated, error in row["misses"]:
            print(f"  miss: {name} {predicted:.4g} predicted against {simulated:.4g}, {error:+.1%}")
            count += 1
    print(f"{count} misses beyond {TOLERANCE:.0%}")
    return 1 if count else 0
