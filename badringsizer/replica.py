"""Two-loop replica bias of the ring core: device sizes, supply current and hand estimates of both loops."""

import math

import numpy as np

from . import gmid

BIAS_CURRENT = 20e-6          # the ibias pin
BIAS_REFERENCE = (4.0, 0.5)   # MPB1, the ibias diode, W and L in um
VCN_SHARE = 4                 # the cascode-bias branch is a quarter of one cell's tail stack
BIAS_DIODE = (4.0, 2.0)       # MNB (W, L in um): its vnb biases every NMOS copy of ibias in the VCO
VCN_COPY = 1                  # of the itail reference

# Gate capacitance of a strongly inverted device, per um2 of channel. The kit's LV oxide gives about
# 13 fF/um2 in inversion; 10 stands in for the mix of moderate and strong inversion in the tails.
# Current of the output stage of OTA A at tt, 27 C: the diode MPD at the loads' Vsg passes about 30 uA in a
# schematic run of the core (tt, 27 C, 37.5 uA into itail) with MPD 0.6 um wide, and twice that at 1.2 um.
# It moves with the loads' Vsg across corners.
OUTPUT_STAGE_CURRENT = 60e-6


# CC makes vbp follow vdd at once on a supply step, where the diode MPD alone lags by about 1 ns. The ring's cascode
# gates couple a supply step on the common sources into vcn, whose source resistance is about 9 kohm, and CB holds
# vcn against it. Both shrink the disturbance that the loops must remove. Sides in um.
SUPPLY_TIE_SIDE = 10.0
CASCODE_BYPASS_SIDE = 16.0
# rppd in series with CA and CT (about 1.8 and 1.7 kohm), a zero near each loop's crossing. Without them both loops
# rang at -40 C, where the OTAs' gm is highest: after a 50 mV step of vdd the current loop's error swung back by
# half of its first excursion. Lengths in um.
ZERO_A_LENGTH = 3.2
ZERO_B_LENGTH = 3.0


class ReplicaError(ValueError):
    pass


def mos(model, width, length, fingers=1):
    return {"model": model, "w": round(width, 4), "l": length, "ng": fingers}


def cmim(side):
    return {"model": "cap_cmim", "w": side, "l": side}


def rppd(length, width=0.5):
    return {"model": "rppd", "w": width, "l": length, "b": 0}


def pmos_share(device, reference=BIAS_REFERENCE, current=BIAS_CURRENT):
    """Current of a PMOS whose gate is the ibias diode, by its W/L against the diode's."""
    return current * (device["w"] / device["l"]) / (reference[0] / reference[1])


def size(cell, half, swing_segment, mirror_drop, itail, compensation_side):
    """Bias devices of the ring core.

    cell: the delay cell's devices; half: the half replica (MR1, MR3, MR5, MR6); swing_segment: the length of each
    of the four rppd segments of the swing reference; mirror_drop: the drop from vcn to the tail gate of the
    cascode-bias branch; itail: the reference into the pin itail; compensation_side: side of CA and CT in um.
    """
    pmos, nmos = "sg13_lv_pmos", "sg13_lv_nmos"
    share = lambda d, k: {**d, "w": round(d["w"] / k, 4), "ng": max(1, d["ng"] // k)}
    segment = rppd(swing_segment)
    drop_resistance = mirror_drop / (itail / VCN_COPY)
    from .delay_cell import rppd_length, snap
    resistor_half = snap(rppd_length(drop_resistance / 2), 0.1)

    devices = {
        # IBIAS DIODE AND ITS PMOS COPIES
        "MPB1": mos(pmos, *BIAS_REFERENCE), "MPB2": mos(pmos, 4.0, 0.5),
        "MPN1": mos(pmos, 4.0, 0.5), "MPN2": mos(pmos, 4.0, 0.5),
        "MPC1": mos(pmos, 1.0, 0.5), "MPC2": mos(pmos, 1.0, 0.5), "MNCB": mos(nmos, 0.5, 1.0),
        "MPV": mos(pmos, 0.4, 1.5), "MNV": mos(nmos, 1.0, 2.0),
        # MSU2 is a scaled copy of MNB, so it lets vcp go only once vnb is within about 90 mV of its final value
        "MSU1": mos(nmos, 1.0, 0.5), "MSU2": mos(nmos, 0.5, 2.0), "MSU3": mos(pmos, 0.15, 5.0),
        # VNB DIODE AND SWING REFERENCE, BOTH WITH REGULATED CASCODES
        "MNBC": mos(nmos, 4.0, 1.0), "MNB": mos(nmos, *BIAS_DIODE),
        "MBN": mos(nmos, 4.0, 0.3), "MPBN": mos(pmos, 0.5, 0.5),
        "RS1": dict(segment), "RS2": dict(segment), "RS3": dict(segment), "RS4": dict(segment),
        "MNSC": mos(nmos, 4.0, 1.0), "MNS": mos(nmos, 4.0, 2.0),
        "MBW": mos(nmos, 4.0, 0.3), "MPBW": mos(pmos, 0.5, 0.5),
        # ITAIL INPUT AND LOAD REPLICA SINK
        "MLC": mos(nmos, 6.0, 0.3), "MLI": mos(nmos, 6.0, 2.0),
        "MBL": mos(nmos, 4.0, 0.3), "MPBL": mos(pmos, 0.5, 0.5),
        "MLR": dict(half["MR3"]),
        "MSC": mos(nmos, 12.0, 0.3, 2), "MSI": mos(nmos, 12.0, 2.0, 2),
        "MBS": mos(nmos, 4.0, 0.3), "MPBS": mos(pmos, 0.5, 0.5),
        # CASCODE BIAS OF THE TAILS
        "MXC": mos(nmos, 8.0, 1.0, 2), "MXI": mos(nmos, 6.0 / VCN_COPY, 2.0),
        "MPX1": mos(pmos, 8.0, 1.0, 2), "MPX2": mos(pmos, 8.0, 0.5, 2),
        "MPY1": mos(pmos, 8.0, 1.0, 2), "MPY2": mos(pmos, 8.0, 0.5, 2),
        "RB1": rppd(resistor_half), "RB2": rppd(resistor_half),
        "MTC": share(cell["M5"], VCN_SHARE), "MTI": share(cell["M6"], VCN_SHARE), "CB": cmim(CASCODE_BYPASS_SIDE),
        # OTA A AND ITS DIODE-LOADED OUTPUT STAGE
        "MNOA": mos(nmos, 1.0, 0.5), "MNOB": mos(nmos, 1.0, 0.5), "MNOT": mos(nmos, 2.0, 2.0),
        "MPFA": mos(pmos, 2.0, 0.5), "MPFB": mos(pmos, 2.0, 0.5),
        "MPCA": mos(pmos, 4.0, 0.5), "MPCB": mos(pmos, 4.0, 0.5),
        "MNKA": mos(nmos, 2.0, 0.5), "MNKB": mos(nmos, 2.0, 0.5),
        "MNMA": mos(nmos, 2.0, 0.5), "MNMB": mos(nmos, 2.0, 0.5),
        "CA": cmim(compensation_side), "RZA": rppd(ZERO_A_LENGTH),
        "MNPD": mos(nmos, 8.0, 2.0), "MPD": mos(pmos, 1.2, 0.13), "CC": cmim(SUPPLY_TIE_SIDE),
        # PRESETS OF VA AND VTN AT POWER-UP
        # Each detector is a copy of the device its node drives (half of MNPD, a twelfth of a ring tail) against a
        # 1.25 uA pull-up, so it holds its follower off down to a twentieth of the 528 MHz current: the tuning
        # window and the band codes move the currents over about 3.4 times.
        "MDA": mos(nmos, 4.0, 2.0), "MUA": mos(pmos, 0.5, 1.0), "MAA": mos(nmos, 1.0, 0.13),
        "MDB": mos(nmos, 4.0, 0.3), "MUB": mos(pmos, 0.5, 1.0), "MAB": mos(nmos, 1.0, 0.13),
        # HALF REPLICA AND OTA B
        **half,
        "MNOC": mos(nmos, 1.0, 0.5), "MNOD": mos(nmos, 1.0, 0.5), "MNOU": mos(nmos, 2.0, 2.0),
        "MPFC": mos(pmos, 2.0, 0.5), "MPFD": mos(pmos, 2.0, 0.5),
        "MPCC": mos(pmos, 4.0, 0.5), "MPCD": mos(pmos, 4.0, 0.5),
        "MNKC": mos(nmos, 2.0, 0.5), "MNKD": mos(nmos, 2.0, 0.5),
        "MNMC": mos(nmos, 2.0, 0.5), "MNMD": mos(nmos, 2.0, 0.5),
        "CT": cmim(compensation_side), "RZB": rppd(ZERO_B_LENGTH),
    }
    return devices


def supply_current(devices, tail_current, stages, itail):
    """Mean current of the core from vdd and both pins, from the mirror ratios."""
    ring = stages * tail_current + tail_current / 2            # four tails and the half replica
    sink = 2 * itail                                           # load replica, a half load at half a tail
    vcn = 2 * itail / VCN_COPY                                 # the itail copy and its PMOS turn
    diode = BIAS_CURRENT + pmos_share(devices["MPN1"])         # ibias and the vnb diode
    swing = BIAS_CURRENT * devices["MNS"]["w"] / devices["MNB"]["w"]
    bias = pmos_share(devices["MPC1"]) + BIAS_CURRENT * devices["MNV"]["w"] / devices["MNB"]["w"]   # vcb and vcp
    otas = 2 * (pmos_share(devices["MPFA"]) + pmos_share(devices["MPFB"]))
    boosters = sum(pmos_share(devices[name]) for name in ("MPBN", "MPBW", "MPBL", "MPBS", "MUA", "MUB"))
    stage = OUTPUT_STAGE_CURRENT
    return ring + itail + sink + vcn + diode + swing + bias + otas + boosters + stage


def sink_current(devices, itail=37.5e-6):
    return itail * devices["MSI"]["w"] / devices["MLI"]["w"]


# HAND ESTIMATES OF BOTH LOOPS ON THE GM/ID TABLES

def at_current(kind, corner, temp, length, vds, density, tables):
    """gm, gds and cgg per um, and Vgs, of a device carrying this current per um of width, by the table's curves."""
    table = gmid.load(kind, corner, temp, tables)
    curves = table.curves(length, vds)
    current = curves["id"]
    if not current[0] < density < current[-1]:
        raise ReplicaError(f"{density * 1e6:.3g} uA/um lies outside the {kind} table at L = {length} um, "
                           f"Vds = {vds} V, {corner} {temp} C")
    vgs = float(np.interp(np.log(density), np.log(np.maximum(current, 1e-30)), table.vgs))
    return {name: float(np.interp(vgs, table.vgs, curves[name])) for name in ("gm", "gds", "cgg")} | {"vgs": vgs}


def estimates(devices, tail_current, itail=37.5e-6, swing=0.4, corner="tt", temp=27, tables=gmid.TABLES):
    """Unity-gain frequency and settling time constant of both loops at their operating point, each loop
    with the other one closed.

    Loop A (swing): OTA A's gm into CA, times the output stage (gm of MNPD over gm of the diode MPD) and the load
    replica's gain (its gm over its gds, the sink being ideal). Loop B (current): OTA B's gm into CT and the gates
    on vtn, times the half replica's tail gm into the output resistance of its load."""
    from .delay_cell import mim_capacitance

    load = devices["MLR"]
    sink = itail * devices["MSI"]["w"] / devices["MLI"]["w"]
    replica_load = at_current("pmos", corner, temp, load["l"], swing, sink / load["w"], tables)
    gain_replica = replica_load["gm"] / replica_load["gds"]
    resistance = 1 / (replica_load["gds"] * load["w"])

    # the diode MPD sits at the loads' Vsg, which fixes the stage current
    diode = devices["MPD"]
    vsg = replica_load["vgs"]
    stage = gmid.lookup("pmos", corner, temp, diode["l"], vsg, vgs=vsg, tables=tables)
    stage_current = stage["id"] * diode["w"]
    mnpd = devices["MNPD"]
    driver = at_current("nmos", corner, temp, mnpd["l"], 0.4, stage_current / mnpd["w"], tables)
    gain_stage = driver["gm"] * mnpd["w"] / (stage["gm"] * diode["w"])

    def ota_gm(pair, tail):
        share = BIAS_CURRENT * devices[tail]["w"] / devices["MNB"]["w"] / 2
        device = devices[pair]
        return at_current("nmos", corner, temp, device["l"], 0.3, share / device["w"], tables)["gm"] * device["w"]

    gm_a = ota_gm("MNOB", "MNOT")
    detector = devices["MDA"]
    capacitance_a = (mim_capacitance(devices["CA"]["w"], devices["CA"]["l"])
                     + driver["cgg"] * mnpd["w"] + driver["cgg"] * detector["w"] * detector["l"] / mnpd["l"])
    unity_a = gm_a * gain_stage * gain_replica / (2 * math.pi * capacitance_a)

    tail = devices["MR6"]
    half_tail = at_current("nmos", corner, temp, tail["l"], 0.15, tail_current / 2 / tail["w"], tables)
    gm_tail = half_tail["gm"] * tail["w"]
    gates = (4 * 2 + 1 + devices["MDB"]["w"] / tail["w"]) * tail["w"] * half_tail["cgg"]
    capacitance_b = mim_capacitance(devices["CT"]["w"], devices["CT"]["l"]) + gates
    gm_b = ota_gm("MNOC", "MNOU")
    unity_b = gm_b * gm_tail * resistance / (2 * math.pi * capacitance_b)
    return {
        "corner": corner, "temp": temp,
        "swing_loop_unity_mhz": unity_a / 1e6,
        "swing_loop_tau_ns": settling_constant(unity_a) * 1e9,
        "current_loop_unity_mhz": unity_b / 1e6,
        "current_loop_tau_ns": settling_constant(unity_b) * 1e9,
        "ota_gm_us": gm_a * 1e6,
        "load_replica_gain": gain_replica,
        "output_stage_gain": gain_stage,
        "output_stage_ua": stage_current * 1e6,
        "vtn_capacitance_ff": capacitance_b * 1e15,
    }


def settling_constant(unity):
    """Time constant of a loop dominated by one pole: 1 / (2 pi f_unity)."""
    if unity <= 0:
        raise ReplicaError("a loop needs a positive unity-gain frequency")
    return 1 / (2 * math.pi * unity)


def main(argv=None):
    import argparse
    import sys

    from . import delay_cell

    parser = argparse.ArgumentParser(prog="python -m badringsizer loops",
                                     description="hand estimates of both bias loops on the gm/ID tables")
    parser.add_argument("--design", default="design/ring_vco.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--tables", default=str(gmid.TABLES))
    args = parser.parse_args(argv)
    try:
        design = delay_cell.load(args.design)
        result = estimates(design["cells"]["ring_core"]["devices"], design["targets"]["tail_current"],
                           corner=args.corner, temp=args.temp, tables=args.tables)
    except (delay_cell.SizingError, ReplicaError, KeyError) as error:
        sys.exit(f"error: {error}")
    except gmid.GmidError as error:
        sys.exit(f"error: {error}; run 'python -m badringsizer tables' to build the gm/ID tables")
    for key, value in result.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0
