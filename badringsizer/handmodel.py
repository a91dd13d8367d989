"""EKV hand model on the fitted constants of handmodel_data."""

import math

from .handmodel_data import BODY_BIAS, BODY_SHIFT, EKV

THERMAL_VOLTAGE_300K = 0.025852


class HandModelError(ValueError):
    pass


def thermal_voltage(temp):
    return THERMAL_VOLTAGE_300K * (temp + 273.15) / 300.15


def constants(kind, corner, temp, length):
    lengths = sorted(l for (k, c, t, l) in EKV if (k, c, t) == (kind, corner, temp))
    if not lengths:
        raise HandModelError(f"no hand-model constants for {kind} at {corner}, {temp} C")
    if length < lengths[0] or length > lengths[-1]:
        raise HandModelError(f"L = {length} um lies outside the fitted lengths {lengths[0]} to {lengths[-1]} um")
    # linear interpolation in L between the fitted lengths
    upper = next(l for l in lengths if l >= length)
    lower = max(l for l in lengths if l <= length)
    a, b = EKV[(kind, corner, temp, lower)], EKV[(kind, corner, temp, upper)]
    if upper == lower:
        return tuple(a)
    x = (length - lower) / (upper - lower)
    return tuple(p + x * (q - p) for p, q in zip(a, b))


def inversion_coefficient(current, width, length, kind, corner, temp):
    _, _, ispec = constants(kind, corner, temp, length)
    return current / (ispec * width / length)


def gate_overdrive(current, width, length, kind, corner, temp):
    """Vgs - Vth in saturation for the given current."""
    _, n, _ = constants(kind, corner, temp, length)
    ic = inversion_coefficient(current, width, length, kind, corner, temp)
    return 2 * n * thermal_voltage(temp) * math.log(math.expm1(math.sqrt(ic)))


SURFACE_POTENTIAL = 0.8   # 2 phi_F, V


def body_shift(vsb, corner, temp, length):
    """nmos threshold shift at Vsb, scaled from the fitted shift at BODY_BIAS by the square-root law."""
    if vsb < 0:
        raise HandModelError(f"Vsb = {vsb} V forward-biases the source junction")
    lengths = sorted(l for (c, t, l) in BODY_SHIFT if (c, t) == (corner, temp))
    if not lengths or not lengths[0] <= length <= lengths[-1]:
        raise HandModelError(f"no body-effect constants for L = {length} um at {corner}, {temp} C")
    upper = next(l for l in lengths if l >= length)
    lower = max(l for l in lengths if l <= length)
    a, b = BODY_SHIFT[(corner, temp, lower)], BODY_SHIFT[(corner, temp, upper)]
    shift = a if upper == lower else a + (length - lower) / (upper - lower) * (b - a)
    root = math.sqrt(SURFACE_POTENTIAL)
    return shift * (math.sqrt(SURFACE_POTENTIAL + vsb) - root) / (math.sqrt(SURFACE_POTENTIAL + BODY_BIAS) - root)


def gate_source_voltage(current, width, length, kind, corner, temp, vsb=0.0):
    vth, _, _ = constants(kind, corner, temp, length)
    shift = body_shift(vsb, corner, temp, length) if kind == "nmos" and vsb else 0.0
    return vth + shift + gate_overdrive(current, width, length, kind, corner, temp)


def saturation_voltage(current, width, length, kind, corner, temp):
    """Vdsat as 2 ID / gm, the gm/ID designer's overdrive: n UT (1 + sqrt(1 + 4 IC))."""
    _, n, _ = constants(kind, corner, temp, length)
    ic = inversion_coefficient(current, width, length, kind, corner, temp)
    return n * thermal_voltage(temp) * (1 + math.sqrt(1 + 4 * ic))


def transconductance(current, width, length, kind, corner, temp):
    _, n, _ = constants(kind, corner, temp, length)
    ic = inversion_coefficient(current, width, length, kind, corner, temp)
    return current / (n * thermal_voltage(temp)) * 2 / (1 + math.sqrt(1 + 4 * ic))


def drain_current(vgs, vds, width, length, kind, corner, temp):
    """Forward minus reverse EKV current, source at 0, all magnitudes."""
    vth, n, ispec = constants(kind, corner, temp, length)
    ut = thermal_voltage(temp)
    pinch = (vgs - vth) / n

    def branch(v):
        return math.log1p(math.exp((pinch - v) / (2 * ut))) ** 2

    return ispec * width / length * (branch(0.0) - branch(vds))


def width_for_current(current, vgs, vds, length, kind, corner, temp):
    return current / drain_current(vgs, vds, 1.0, length, kind, corner, temp)


def width_for_saturation(current, vdsat, length, kind, corner, temp):
    """Width whose Vdsat (2 ID / gm) at this current equals vdsat."""
    _, n, ispec = constants(kind, corner, temp, length)
    root = vdsat / (n * thermal_voltage(temp)) - 1
    if root <= 1:
        raise HandModelError(f"Vdsat {vdsat} V lies below the weak-inversion floor 2 n UT at {temp} C")
    ic = (root * root - 1) / 4
    return current / (ic * ispec / length)
