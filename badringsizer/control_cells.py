"""Devices and nets of the two control cells: the V-to-I converter and the equal-ratio band DAC.

One description serves the design file, the generated schematics and the layouts, so the three cannot drift.
"""

import math

CONVERTER_PORTS = ["vdd", "vss", "vctrl", "vnb", "vcb", "vrp"]
DAC_PORTS = ["vdd", "vss", "band0", "band1", "band2", "band3", "vrp", "vnb", "iout"]
BITS = 4
CODES = 1 << BITS

# FIXED CHOICES (um); the sizer chooses the degeneration, the fixed share, the DAC gain and the branch widths
INPUT = (4.0, 0.5)              # MV, in moderate inversion over the window, within the hand model's lengths
INPUT_TOP = (128.0, 4.0, 16)    # MVC, gate on vctrl too: a self-cascode whose middle node follows vctrl - Vth
FIXED_LENGTH = 8.0              # MF, the length of the core's MNB, so the fixed share copies vnb in W / L
FIXED_TOP = (32.0, 1.0, 4)      # MFC, gate on vcb: carries the fixed share while vctrl is below vcb
RESISTOR_WIDTH = 0.5
RESISTOR_SEGMENT = 12.0         # longest rppd segment (um); the degeneration is folded into equal segments
MIRROR_LENGTH = 2.0             # MPD and every DAC branch
UNIT_FINGER = 6.0               # finger width of the DAC's mirror devices
SWITCH = (2.0, 0.13)
INVERTER_P = (1.0, 0.13)
INVERTER_N = (0.5, 0.13)
OUTPUT_CASCODE = (12.0, 0.3, 2)  # MO
BOOSTER = (16.0, 0.5, 4)         # MBO, holds vdd - sum at its own source-gate voltage
BOOSTER_SINK = (0.5, 16.0)       # MNO, a copy of vnb as the booster's load
GRID = 0.005


class ControlCellError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def mos(model, width, length, fingers=1):
    """A transistor whose finger width lies on the 5 nm grid, so the kit's PCell draws it as sized."""
    finger = snap(width / fingers)
    return {"model": f"sg13_lv_{model}", "w": round(finger * fingers, 3), "l": length, "ng": int(fingers)}


def fingers(width, unit=UNIT_FINGER):
    return max(1, round(width / unit))


# V-TO-I CONVERTER

def converter(design):
    """Devices and nets (drain gate source body; p m body) of vi_converter from the sizer's design."""
    devices, nets = {}, {}
    devices["MV"], nets["MV"] = mos("nmos", *INPUT), ("dv", "vctrl", "sv", "vss")
    devices["MVC"], nets["MVC"] = mos("nmos", *INPUT_TOP), ("vrp", "vctrl", "dv", "vss")
    segments = design["resistor_segments"]
    if not segments or any(not length > 0 for length in segments):
        raise ControlCellError(f"the degeneration needs positive segment lengths, not {segments}")
    nodes = ["sv"] + [f"rv{k}" for k in range(1, len(segments))] + ["vss"]
    for k, length in enumerate(segments, 1):
        devices[f"RV{k}"] = {"model": "rppd", "w": RESISTOR_WIDTH, "l": length, "b": 0}
        nets[f"RV{k}"] = (nodes[k - 1], nodes[k], "vss")
    devices["MF"], nets["MF"] = mos("nmos", design["fixed_width"], FIXED_LENGTH), ("dv", "vnb", "vss", "vss")
    devices["MFC"], nets["MFC"] = mos("nmos", *FIXED_TOP), ("vrp", "vcb", "dv", "vss")
    width = design["diode_width"]
    devices["MPD"], nets["MPD"] = mos("pmos", width, MIRROR_LENGTH, fingers(width)), ("vrp", "vrp", "vdd", "vdd")
    return devices, nets


# BAND DAC

def at_least(code, bit):
    """'band >= code' over bits bit..0 as a series-parallel network: True, a bit, or ('and'|'or', terms)."""
    if code & ((1 << (bit + 1)) - 1) == 0:
        return True
    rest = at_least(code, bit - 1) if bit > 0 else True
    if (code >> bit) & 1:
        return bit if rest is True else ("and", [bit, rest])
    return True if rest is True else ("or", [bit, rest])


def conducts(network, band):
    """Whether the network conducts for a band code; the tests hold it to band >= code for every pair."""
    if network is True:
        return True
    if isinstance(network, int):
        return bool((band >> network) & 1)
    kind, terms = network
    values = [conducts(term, band) for term in terms]
    return all(values) if kind == "and" else any(values)


def switches(branch):
    """PMOS switches of one branch from its source's drain s<k> to sum, each gated by an inverted band bit."""
    placed = []

    def emit(network, low, high):
        if isinstance(network, int):
            placed.append((f"MW{branch}_{len(placed) + 1}", high, f"nb{network}", low))
            return
        kind, terms = network
        if kind == "or":
            for term in terms:
                emit(term, low, high)
            return
        nodes = [low] + [f"w{branch}_{len(placed) + k}" for k in range(len(terms) - 1)] + [high]
        for k, term in enumerate(terms):
            emit(term, nodes[k], nodes[k + 1])

    network = at_least(branch, BITS - 1)
    if network is True:
        raise ControlCellError(f"branch {branch} would be always on")
    emit(network, f"s{branch}", "sum")
    return placed


def branch_widths(design):
    widths = design["branch_widths"]
    if len(widths) != CODES - 1 or any(not w > 0 for w in widths):
        raise ControlCellError(f"the DAC needs {CODES - 1} positive branch widths, not {widths}")
    return widths


def dac(design):
    """Devices and nets of band_dac: inverters, base source, 15 branches with their switch networks, output cascode."""
    devices, nets = {}, {}
    for bit in range(BITS):
        devices[f"MIP{bit}"], nets[f"MIP{bit}"] = mos("pmos", *INVERTER_P), (f"nb{bit}", f"band{bit}", "vdd", "vdd")
        devices[f"MIN{bit}"], nets[f"MIN{bit}"] = mos("nmos", *INVERTER_N), (f"nb{bit}", f"band{bit}", "vss", "vss")
    base = design["base_width"]
    devices["MS0"], nets["MS0"] = mos("pmos", base, MIRROR_LENGTH, fingers(base)), ("sum", "vrp", "vdd", "vdd")
    counts = design["branch_fingers"]
    if len(counts) != CODES - 1 or any(int(c) != c or c < 1 for c in counts):
        raise ControlCellError(f"the DAC needs {CODES - 1} finger counts of at least 1, not {counts}")
    for branch, width in enumerate(branch_widths(design), 1):
        name = f"MS{branch}"
        devices[name] = mos("pmos", width, MIRROR_LENGTH, counts[branch - 1])
        nets[name] = (f"s{branch}", "vrp", "vdd", "vdd")
        for switch, drain, gate, source in switches(branch):
            devices[switch] = mos("pmos", *SWITCH)
            nets[switch] = (drain, gate, source, "vdd")
    devices["MO"], nets["MO"] = mos("pmos", *OUTPUT_CASCODE), ("iout", "go", "sum", "vdd")
    devices["MBO"], nets["MBO"] = mos("pmos", *BOOSTER), ("go", "sum", "vdd", "vdd")
    devices["MNO"], nets["MNO"] = mos("nmos", *BOOSTER_SINK), ("go", "vnb", "vss", "vss")
    return devices, nets


def nominal_gain(design, band):
    """Output over reference current for a band code, from the drawn widths of both cells alone."""
    if not 0 <= band < CODES:
        raise ControlCellError(f"band code {band} lies outside 0 to {CODES - 1}")
    widths = branch_widths(design["dac"])
    return (design["dac"]["base_width"] + sum(widths[:band])) / design["converter"]["diode_width"]


def cells(design):
    """Both cells as design-file entries."""
    conv_devices, _ = converter(design["converter"])
    dac_devices, _ = dac(design["dac"])
    return {"vi_converter": {"ports": CONVERTER_PORTS, "devices": conv_devices},
            "band_dac": {"ports": DAC_PORTS, "devices": dac_devices}}


def subckt(name, ports, devices, nets):
    """A SPICE subcircuit of the cell, for the sizer's own runs before xschem has netlisted it."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device, size in devices.items():
        pins = " ".join(nets[device])
        if size["model"] == "rppd":
            lines.append(f"X{device} {pins} rppd w={size['w']}u l={size['l']}u b={size['b']} m=1")
        else:
            lines.append(f"X{device} {pins} {size['model']} w={size['w']}u l={size['l']}u ng={size['ng']} m=1")
    lines.append(".ends")
    return "\n".join(lines)
