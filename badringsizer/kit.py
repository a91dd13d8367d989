"""Corners, temperatures and model sections from the locked specification."""

import os
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"   # where the machine image installs the kits
MODEL_SECTIONS = {
    "mos": "cornerMOSlv.lib",
    "res": "cornerRES.lib",
    "cap": "cornerCAP.lib",
}


# the command that makes each generated file, by where it lies
MAKERS = (
    ("build/signoff/", "make signoff"),
    ("build/netlist/", "make netlists"),
    ("build/gds/", "make layouts"),
    ("build/gmid", "python -m badringsizer tables"),
    ("build/mismatch", "python -m badringsizer pelgrom"),
    ("design/", "python -m badringsizer size"),
)


class KitError(ValueError):
    pass


def missing(path):
    """One line naming a missing file and the command that makes it."""
    text = str(path)
    for place, command in MAKERS:
        if place in text:
            return f"{path} is missing; run '{command}' to make it"
    return f"{path} is missing"


def kit_path(kit=KIT):
    """Folder of an installed kit under PDK_ROOT."""
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)) / kit


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(missing(path))
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} is not valid TOML: {error}") from error
    if limits.get("kit") != KIT:
        raise KitError(f"{path} names kit {limits.get('kit')!r}; only {KIT} is supported")
    if not limits.get("corner"):
        raise KitError(f"{path} has no corners")
    return limits


def points(limits, row):
    """Every (corner, vdd, temp) at which a row of the specification is judged."""
    spec = next((s for s in limits.get("spec", []) if s["name"] == row), None)
    if spec is None:
        raise KitError(f"no row {row!r} in the specification")
    names = spec.get("corners") or [c["name"] for c in limits["corner"]]
    temps = spec.get("at", {}).get("temp")
    result = []
    for corner in limits["corner"]:
        if corner["name"] not in names:
            continue
        for temp in temps or [corner["temp"]]:
            result.append((corner["name"], corner["vdd"], temp))
    return result


def model_sections(corner):
    """Library sections of one corner entry: MOS process, and res/cap (typ unless given)."""
    process = corner["process"]
    return [
        (MODEL_SECTIONS["mos"], f"mos_{process}"),
        (MODEL_SECTIONS["res"], f"res_{corner.get('res', 'typ')}"),
        (MODEL_SECTIONS["cap"], f"cap_{corner.get('cap', 'typ')}"),
    ]


def header(corner, temp, vdd=1.2):
    """A corner's model sections, temperature and supply, in the form signoff puts before a command's deck."""
    models = kit_path() / "libs.tech" / "ngspice" / "models"
    sections = "".join(f".lib {models / library} {section}\n" for library, section in model_sections(corner))
    return f"* {corner.get('name', corner['process'])}\n{sections}.temp {temp:g}\n.param vdd={vdd:g}\n"
