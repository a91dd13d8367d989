"""First hand sizing of the delay cell and the replica-biased ring core."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import handmodel as hm
from . import replica

MIM_AREA_CAP = 1.5e-15       # F/um2, cap_typ
MIM_PERIMETER_CAP = 40e-18   # F/um
RPPD_SHEET = 260.0           # ohm per square
RPPD_HEAD = 70e-6            # ohm m, both contacts together
RPPD_WIDTH = 0.5             # um

# Per-width capacitances from an AC probe of the devices at the crossing (tt, 27 C):
# cgg of a 20 um x 0.13 um input device and cdd of it and of a 3 um x 0.13 um load.
INPUT_GATE_CAP_PER_UM = 1.0e-15
NMOS_DRAIN_CAP_PER_UM = 0.65e-15
PMOS_DRAIN_CAP_PER_UM = 0.75e-15
# Layout share of a node, from the extracted core at tt, 27 C with 37.5 uA into itail. With the
# 15 um input pair: 460 MHz with 145.6 fF of MIM, then 503.5 MHz with 120.2 fF (39 fF beyond the
# devices). With the 30 um pair and 85.6 fF of MIM it ran at 563.2 MHz, which gives 28 fF. The two-loop core with
# wire resistance extracted ran at 510.9 MHz with 97.3 fF of MIM, which gives 34 fF.
WIRING_CAP = 34e-15

# Effective delay constant of the ring as built: the schematic core at tt, 27 C ran at
# 681 MHz with 139 fF a node, 150 uA a tail and 0.39 V of replica swing, so k = 0.50.
# The ring does not reach the replica swing (it runs near its linear regime), which is
# why k lies below ln 2.
DELAY_CONSTANT = 0.50


class SizingError(ValueError):
    pass


@dataclass
class Targets:
    frequency: float = 528e6
    stages: int = 4
    vdd: float = 1.2
    vdd_min: float = 1.1
    tail_current: float = 150e-6
    swing: float = 0.4
    swing_worst: float = 0.435
    bias_current: float = 20e-6
    mirror_ratio: int = 4
    tail_vdsat: float = 0.12
    cascode_vdsat: float = 0.12
    headroom_margin: float = 0.1
    input_inversion: float = 0.75
    load_gate_voltage: float = 0.42
    tail_vds_excess: float = 0.08
    delay_constant: float = DELAY_CONSTANT
    converter_cap: float = 0.0
    compensation_side: float = 34.0
    headroom_corner: tuple = ("ss", -40)


def stage_delay(frequency, stages):
    """td from f = 1 / (2 N td)."""
    return 1.0 / (2 * stages * frequency)


def frequency_from_delay(delay, stages):
    return 1.0 / (2 * stages * delay)


def node_capacitance(delay, current, swing, k):
    """C from td = k C Vsw / Itail."""
    return delay * current / (k * swing)


def delay_from_node(capacitance, current, swing, k):
    return k * capacitance * swing / current


def mim_side(capacitance):
    """Side of a square cap_cmim of this capacitance, in um."""
    if capacitance <= 0:
        raise SizingError(f"no room for a load capacitor: the devices alone load a node with more than the {capacitance:.3g} F left")
    a, b = MIM_AREA_CAP, 4 * MIM_PERIMETER_CAP
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def mim_capacitance(width, length):
    return MIM_AREA_CAP * width * length + MIM_PERIMETER_CAP * 2 * (width + length)


def rppd_length(resistance, width=RPPD_WIDTH):
    """Body length in um of an rppd of this resistance."""
    length = (resistance * width * 1e-6 - RPPD_HEAD) / RPPD_SHEET
    if length <= 0:
        raise SizingError(f"rppd of {resistance:.0f} ohm is shorter than its heads")
    return length * 1e6


def rppd_resistance(length, width=RPPD_WIDTH):
    return (RPPD_HEAD + RPPD_SHEET * length * 1e-6) / (width * 1e-6)


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 6)


def finger_width(total, fingers):
    return snap(total / fingers, 0.05) * fingers


def headroom_at_crossing(input_width, input_length, tail_width, tail_length, cascode_width,
                         cascode_length, tail_current, vdd, swing, corner, temp):
    """Common-source voltage at the crossing, less the two Vdsat of the tail stack.

    At the crossing both gates sit at vdd - swing / 2 and each input device carries half the tail.
    The input pair's source is its body bias, so the source voltage is found by iteration.
    """
    gate = vdd - swing / 2
    source = 0.0
    for _ in range(50):
        vgs = hm.gate_source_voltage(tail_current / 2, input_width, input_length, "nmos", corner, temp, source)
        if abs(gate - vgs - source) < 1e-6:
            break
        source = max(0.0, gate - vgs)
    vdsat_tail = hm.saturation_voltage(tail_current, tail_width, tail_length, "nmos", corner, temp)
    vdsat_cascode = hm.saturation_voltage(tail_current, cascode_width, cascode_length, "nmos", corner, temp)
    return {
        "corner": corner,
        "temp": temp,
        "vdd": vdd,
        "swing": swing,
        "input_vgs": round(vgs, 4),
        "common_source": round(source, 4),
        "tail_vdsat": round(vdsat_tail, 4),
        "cascode_vdsat": round(vdsat_cascode, 4),
        "margin": round(source - vdsat_tail - vdsat_cascode, 4),
    }


def check_headroom(report, required):
    if report["margin"] < required:
        raise SizingError(f"headroom at the crossing is {report['margin']:.4f} V at {report['corner']}, "
                          f"{report['temp']} C, below the {required} V required")
    return report


MAX_FINGER_WIDTH = 10.0   # um, the kit's limit per finger


def check_fingers(cells):
    for cell, body in cells.items():
        for name, device in body["devices"].items():
            if "ng" in device and device["w"] / device["ng"] > MAX_FINGER_WIDTH + 1e-9:
                raise SizingError(f"{cell}.{name} has {device['w'] / device['ng']:.3g} um fingers, "
                                  f"over the {MAX_FINGER_WIDTH} um limit")
    return cells


def mos(model, width, length, fingers=1):
    return {"model": model, "w": round(width, 4), "l": length, "ng": fingers}


def size(targets=None):
    t = targets or Targets()
    corner, temp = t.headroom_corner

    # DELAY AND LOAD
    delay = stage_delay(t.frequency, t.stages)
    node = node_capacitance(delay, t.tail_current, t.swing, t.delay_constant)

    # INPUT PAIR
    input_length = 0.13
    _, _, ispec = hm.constants("nmos", "tt", 27, input_length)
    input_width = finger_width(t.tail_current / 2 / (t.input_inversion * ispec / input_length), 4)

    # TAIL STACK
    tail_length, cascode_length = 0.3, 0.2
    tail_width = finger_width(hm.width_for_saturation(t.tail_current, t.tail_vdsat, tail_length, "nmos", "tt", 27), 8)
    cascode_width = finger_width(hm.width_for_saturation(t.tail_current, t.cascode_vdsat, cascode_length, "nmos", "tt", 27), 8)

    # widen the input pair until the crossing keeps its margin at the headroom corner
    for _ in range(40):
        headroom = headroom_at_crossing(input_width, input_length, tail_width, tail_length, cascode_width,
                                        cascode_length, t.tail_current, t.vdd_min, t.swing_worst, corner, temp)
        if headroom["margin"] >= t.headroom_margin:
            break
        input_width = finger_width(input_width * 1.15, 4)
    check_headroom(headroom, t.headroom_margin)

    # TRIODE LOADS
    load_length = 0.13
    load_width = finger_width(hm.width_for_current(t.tail_current, t.vdd - t.load_gate_voltage, t.swing,
                                                   load_length, "pmos", "tt", 27), 2)

    # NODE CAPACITANCE BUDGET
    devices_cap = (INPUT_GATE_CAP_PER_UM * input_width + NMOS_DRAIN_CAP_PER_UM * input_width
                   + PMOS_DRAIN_CAP_PER_UM * load_width + WIRING_CAP + t.converter_cap)
    side = snap(mim_side(node - devices_cap), 0.1)
    mim = mim_capacitance(side, side)

    # CASCODE BIAS
    # The rppd lifts vcn above the tail gate by the cascode's larger Vgs (L = 0.13 um has the higher threshold)
    # plus the tail's Vdsat and some excess for body effect.
    itail = t.tail_current / t.mirror_ratio
    vgs_cascode = hm.gate_source_voltage(t.tail_current, cascode_width, cascode_length, "nmos", "tt", 27)
    vgs_tail = hm.gate_source_voltage(t.tail_current, tail_width, tail_length, "nmos", "tt", 27)
    vdsat_tail = hm.saturation_voltage(t.tail_current, tail_width, tail_length, "nmos", "tt", 27)
    mirror_drop = vgs_cascode - vgs_tail + vdsat_tail + t.tail_vds_excess

    # SWING REFERENCE
    swing_segment = rppd_length(t.swing / t.bias_current / 4)

    half = lambda d: {**d, "w": round(d["w"] / 2, 4), "ng": max(1, d["ng"] // 2)}
    pair = mos("sg13_lv_nmos", input_width, input_length, 4)
    load = mos("sg13_lv_pmos", load_width, load_length, 2)
    cascode = mos("sg13_lv_nmos", cascode_width, cascode_length, 8)
    tail = mos("sg13_lv_nmos", tail_width, tail_length, 8)
    cap = {"model": "cap_cmim", "w": side, "l": side}
    delay_cell = {
        "ports": ["vdd", "vss", "inp", "inn", "outp", "outn", "vbp", "vcn", "vtn"],
        "devices": {"M1": pair, "M2": dict(pair), "M3": load, "M4": dict(load), "M5": cascode, "M6": tail,
                    "C1": cap, "C2": dict(cap)},
    }

    # TWO-LOOP REPLICA BIAS
    replica_half = {"MR1": half(pair), "MR3": half(load), "MR5": half(cascode), "MR6": half(tail)}
    core_devices = replica.size(delay_cell["devices"], replica_half, snap(swing_segment, 0.1), mirror_drop, itail,
                                t.compensation_side)
    core = {
        "ports": ["vdd", "vss", "ibias", "itail", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "vnb",
                  "vcb"],
        "devices": core_devices,
    }

    check_fingers({"delay_cell": delay_cell, "ring_core": core})

    node_built = mim + devices_cap
    prediction_delay = delay_from_node(node_built, t.tail_current, t.swing, t.delay_constant)
    supply = replica.supply_current(core_devices, t.tail_current, t.stages, itail)
    segment = core_devices["RS1"]
    return {
        "generator": "python -m badringsizer size",
        "kit": "ihp-sg13g2",
        "targets": {k: (list(v) if isinstance(v, tuple) else v) for k, v in asdict(t).items()},
        "predictions": {
            "stage_delay_ps": round(delay * 1e12, 2),
            "node_capacitance_ff": round(node * 1e15, 2),
            "device_capacitance_ff": round(devices_cap * 1e15, 2),
            "mim_capacitance_ff": round(mim * 1e15, 2),
            "frequency_mhz": round(frequency_from_delay(prediction_delay, t.stages) / 1e6, 1),
            "itail_ua": round(itail * 1e6, 2),
            "supply_current_ma": round(supply * 1e3, 3),
            "compensation_ff": round(mim_capacitance(t.compensation_side, t.compensation_side) * 1e15, 1),
            "swing_resistance_kohm": round(4 * rppd_resistance(segment["l"]) / 1e3, 3),
            "cascode_bias_resistance_kohm": round(2 * rppd_resistance(core_devices["RB1"]["l"]) / 1e3, 3),
            "cascode_bias_drop_v": round(mirror_drop, 4),
        },
        "headroom": headroom,
        "cells": {"delay_cell": delay_cell, "ring_core": core},
    }


REQUIRED_KEYS = ("cells", "targets", "predictions", "headroom")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing; run 'python -m badringsizer size' to write it")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(design, dict):
        raise SizingError(f"{path} does not hold a design object")
    missing = [key for key in REQUIRED_KEYS if key not in design]
    if missing:
        raise SizingError(f"{path} lacks {', '.join(missing)}")
    for cell in ("delay_cell", "ring_core"):
        devices = design["cells"].get(cell, {}).get("devices")
        if not devices:
            raise SizingError(f"{path} has no devices for {cell}")
        for name, device in devices.items():
            for key in ("model", "w", "l"):
                if not isinstance(device.get(key), (int, float, str)) or (key != "model" and not isinstance(device[key], (int, float))):
                    raise SizingError(f"{path}: device {cell}.{name} has no valid {key}")
                if key != "model" and device[key] <= 0:
                    raise SizingError(f"{path}: device {cell}.{name} has {key} = {device[key]}")
    return design


def write(design, path):
    Path(path).write_text(json.dumps(design, indent=1) + "\n")
