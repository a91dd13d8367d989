import subprocess
import sys

import pytest

GONE = "build/signoff/ring_vco/netlists/gone.spice"
SCHEMATIC_GONE = "build/netlist/gone.spice"

COMMANDS = [
    (["vi", "--netlist", GONE, "--law", "build/vi/gone.json"], "make signoff"),
    (["vi", "--compare", "--run", "build/signoff/gone"], "signoff run signoff/ring_vco.toml"),
    (["vi", "--compare", "--control", "design/gone.json"], "python -m badringsizer vi --write"),
    (["proof", "--netlist", GONE], "make signoff"),
    (["headroom", "--netlist", SCHEMATIC_GONE], "make netlists"),
    (["pushing", "--netlist", SCHEMATIC_GONE], "make netlists"),
    (["rate", GONE], "make signoff"),
    (["ramp", "--netlist", GONE], "make signoff"),
    (["presets", "--netlist", SCHEMATIC_GONE], "make netlists"),
    (["loopgain", "--netlist", SCHEMATIC_GONE], "make netlists"),
    (["tailfault", "--netlist", GONE, "--itail", "39e-6", "43e-6"], "make signoff"),
    (["loops", "--tables", "build/gmid_gone"], "python -m badringsizer tables"),
    (["tune", "--predict", "--netlist", GONE], "make signoff"),
    (["tune", "--run", "build/signoff/gone"], "signoff run signoff/ring_vco.toml"),
    (["rccheck", "--signoff-run", "build/signoff/gone"], "make signoff"),
]


@pytest.mark.parametrize("arguments, maker", COMMANDS, ids=[" ".join(c[0][:2]) for c in COMMANDS])
def test_missing_input_ends_in_one_line_naming_its_maker(arguments, maker):
    result = subprocess.run([sys.executable, "-m", "badringsizer", *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("error: ") and maker in lines[0]
