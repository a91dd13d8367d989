import math
from dataclasses import dataclass

from . import handmodel as hm
from .replica import BIAS_DIODE
from .delay_cell import NMOS_DRAIN_CAP_PER_UM, PMOS_DRAIN_CAP_PER_UM, SizingError, check_fingers, finger_width, mos

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
MINIMUM_WIDTH = 0.15  # um

# Gate capacitance per um of a 0.13 um device near Vgs = 0.5 V (gm/ID tables, tt, 27 C).
GATE_CAP_PER_UM = 1.5e-15
# Input capacitance per um of the input pair, mean of both inputs, as the fundamental of the input current in the
# converter bench (tt, 27 C): 8.2 fF on the schematic and 8.6 fF after extraction, with 4 um. It is about twice the
# gate alone, because the drain of M1 is the high-gain node b, which swings from cs to vdd.
INPUT_CAP_PER_UM = 2.15e-15

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbn"]
DUMMY_PORTS = ["vdd", "vss", "inp", "inn", "vbn"]
# The dummy keeps the output stage, because M6's gate and the swing of c load b and with it the Miller share of
# M1's gate: without them the dummy's inp would take 3 fF more than the converter's (schematic, tt, 27 C).
FRONT_END = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9")


@dataclass
class Targets:
    frequency: float = 528e6
    vdd: float = 1.2
    load: float = 20e-15
    swing: float = 0.175
    bias_current: float = 20e-6
    bias_width: float = BIAS_DIODE[0]      # vbn is the core's vnb, so the tail copies MNB
    bias_length: float = BIAS_DIODE[1]
    tail_current: float = 10e-6
    input_inversion: float = 0.375
    input_length: float = 0.13
    input_fingers: int = 2
    steering: float = 0.9
    finger: float = 0.5
    length: float = 0.13
    diode_fingers: int = 2
    copy_fingers: int = 2
    output_fingers: int = 3
    sink_fingers: int = 2
    output_fall: float = 65e-12
    threshold_length: float = 0.15
    current_limit: float = 40e-6


def tail_ratio(tail_current, bias_current):
    """Tail width over the bias diode's; it must be a whole multiple or a whole fraction."""
    ratio = tail_current / bias_current
    whole = round(ratio) if ratio >= 1 else 1 / round(1 / ratio)
    if abs(ratio - whole) > 1e-9:
        raise SizingError(f"a tail of {tail_current * 1e6:g} uA is no whole multiple or fraction of the "
                          f"{bias_current * 1e6:g} uA bias diode")
    return whole


def input_width(current, inversion, length):
    """Width of one input device carrying half the tail at this inversion coefficient (tt, 27 C)."""
    _, _, ispec = hm.constants("nmos", "tt", 27, length)
    return current / (inversion * ispec / length)


def steered(amplitude, current, width, length, corner, temp):
    """Share of the tail that the pair steers at a differential input of this amplitude.

    tanh(Vd / (2 ID / gm)) is the weak-inversion law, where 2 ID / gm is 2 n UT, and gives 0.89 at the full
    switch point sqrt(2) Vov of strong inversion.
    """
    return math.tanh(amplitude / hm.saturation_voltage(current, width, length, "nmos", corner, temp))


def check_steering(amplitude, current, width, length, required):
    worst = min((steered(amplitude, current, width, length, c, t), c, t) for c in CORNERS for t in TEMPERATURES)
    if worst[0] < required:
        raise SizingError(f"the input pair steers {worst[0]:.3f} of its tail at {worst[1]}, {worst[2]} C, "
                          f"below the {required} required")
    return worst


def whole_fingers(count, name):
    if abs(count - round(count)) > 1e-9:
        raise SizingError(f"{name} would need {count:.3g} fingers")
    return round(count)


def check_balance(devices):
    """The output stage switches at the input crossing only if M6 copies M3 in the ratio that M9 copies M3."""
    w = {name: devices[name]["w"] for name in ("M3", "M6", "M7", "M8", "M9")}
    up = w["M6"] / w["M3"]
    down = w["M7"] / w["M3"] * w["M9"] / w["M8"]
    if abs(up - down) > 1e-6 * up:
        raise SizingError(f"M6 copies {up:.3g} of M3 but M9 copies {down:.3g}, so the output stage would switch "
                          f"away from the input crossing")
    return up


def output_widths(load, vdd, fall, length):
    """NMOS width that pulls the load to vdd/2 in the fall time, and the PMOS width of equal drive (tt, 27 C)."""
    nmos_current = hm.drain_current(vdd, vdd / 2, 1.0, length, "nmos", "tt", 27)
    pmos_current = hm.drain_current(vdd, vdd / 2, 1.0, length, "pmos", "tt", 27)
    nmos_width = round(load * vdd / 2 / (fall * nmos_current) / 0.05) * 0.05
    pmos_width = round(nmos_width * nmos_current / pmos_current / 0.05) * 0.05
    return round(nmos_width, 4), round(pmos_width, 4)


def check_current(current, limit):
    if current > limit:
        raise SizingError(f"the converter would draw {current * 1e6:.1f} uA, over the {limit * 1e6:g} uA budget")
    return current


def size(targets=None):
    t = targets or Targets()

    # TAIL
    ratio = tail_ratio(t.tail_current, t.bias_current)
    tail = mos(NMOS, t.bias_width * ratio, t.bias_length, 1)

    # INPUT PAIR
    width = finger_width(input_width(t.tail_current / 2, t.input_inversion, t.input_length), t.input_fingers)
    check_steering(t.swing, t.tail_current / 2, width, t.input_length, t.steering)
    pair = mos(NMOS, width, t.input_length, t.input_fingers)

    # MIRRORS AND OUTPUT STAGE
    diode = mos(PMOS, t.finger * t.diode_fingers, t.length, t.diode_fingers)
    sink = whole_fingers(t.sink_fingers * t.output_fingers / t.copy_fingers, "M9")

    # INVERTERS
    # The first inverter is two minimum devices on purpose. Its slow edges put a PMOS-limited step in the falling
    # output and an NMOS-limited step in the rising one, which works against the way the edges of c move with the
    # sf and fs corners. The PMOS length sets the duty cycle, from the extracted converter bench.
    output_n, output_p = output_widths(t.load, t.vdd, t.output_fall, t.length)

    devices = {
        "M1": pair, "M2": dict(pair),
        "M3": diode, "M4": dict(diode),
        "M5": tail,
        "M6": mos(PMOS, t.finger * t.output_fingers, t.length, t.output_fingers),
        "M7": mos(PMOS, t.finger * t.copy_fingers, t.length, t.copy_fingers),
        "M8": mos(NMOS, t.finger * t.sink_fingers, t.length, t.sink_fingers),
        "M9": mos(NMOS, t.finger * sink, t.length, sink),
        "M10": mos(PMOS, MINIMUM_WIDTH, t.threshold_length, 1),
        "M11": mos(NMOS, MINIMUM_WIDTH, t.length, 1),
        "M12": mos(PMOS, output_p, t.length, 1),
        "M13": mos(NMOS, output_n, t.length, 1),
    }
    check_balance(devices)
    cells = {"converter": {"ports": list(PORTS), "devices": devices},
             "converter_dummy": {"ports": list(DUMMY_PORTS), "devices": {n: dict(devices[n]) for n in FRONT_END}}}
    check_fingers(cells)
    check_current(predict(cells, t)["supply_current_ua"] * 1e-6, t.current_limit)
    return cells


def switched_capacitance(devices, load):
    """Capacitance that charges once a cycle outside the input stage (c, e and out), without wiring."""
    w = {name: devices[name]["w"] for name in devices}
    gates = GATE_CAP_PER_UM * (w["M10"] + w["M11"] + w["M12"] + w["M13"])
    pmos = PMOS_DRAIN_CAP_PER_UM * (w["M6"] + w["M10"] + w["M12"])
    nmos = NMOS_DRAIN_CAP_PER_UM * (w["M9"] + w["M11"] + w["M13"])
    return load + gates + pmos + nmos


def predict(cells, targets=None):
    """Tail and mirror currents, the switched charge at the input frequency, and the input capacitance.

    The supply current leaves out the current that flows through both devices of a stage while it switches.
    """
    t = targets or Targets()
    devices = cells["converter"]["devices"]
    tail = t.bias_current * devices["M5"]["w"] / t.bias_width
    mirror = tail / 2 * devices["M7"]["w"] / devices["M3"]["w"]
    switched = switched_capacitance(devices, t.load)
    supply = tail + mirror + switched * t.vdd * t.frequency
    width, length = devices["M1"]["w"], devices["M1"]["l"]
    worst = check_steering(t.swing, tail / 2, width, length, 0.0)
    return {
        "tail_current_ua": round(tail * 1e6, 2),
        "mirror_current_ua": round(mirror * 1e6, 2),
        "switched_capacitance_ff": round(switched * 1e15, 2),
        "supply_current_ua": round(supply * 1e6, 2),
        "input_capacitance_ff": round(INPUT_CAP_PER_UM * width * 1e15, 2),
        "input_gate_ff": round(GATE_CAP_PER_UM * width * 1e15, 2),
        "steered_worst": round(worst[0], 4),
        "steered_worst_at": f"{worst[1]} {worst[2]} C",
        "output_gain": check_balance(devices),
    }
