"""The first cut of the whole VCO: every cell of design/ring_vco.json."""

import json
from pathlib import Path

from . import control_cells, converter, delay_cell, vi


# THE WHOLE CELL (architecture, Ports and Outputs). One description serves the generated schematic, the layout and
# the benches: instance, cell and its nets in the order of the cell's ports.
PORTS = ["vdd", "vss", "vctrl", "ibias", "band0", "band1", "band2", "band3", "ip", "in", "qp", "qn"]
DIRECTIONS = {"vdd": "inout", "vss": "inout", "vctrl": "in", "ibias": "in", "band0": "in", "band1": "in",
              "band2": "in", "band3": "in", "ip": "out", "in": "out", "qp": "out", "qn": "out"}
INSTANCES = [
    ("XCORE", "ring_core", ["vdd", "vss", "ibias", "itail", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n",
                            "vnb", "vcb"]),
    ("XVI", "vi_converter", ["vdd", "vss", "vctrl", "vnb", "vcb", "vrp"]),
    # the DAC's output is the core's tail reference, which sets the load replica's sink
    ("XDAC", "band_dac", ["vdd", "vss", "band0", "band1", "band2", "band3", "vrp", "vnb", "itail"]),
    # cells 1 and 3: one converter for each polarity; Q (cell 3) lags I (cell 1) by two stages, 90 degrees
    ("XCIP", "converter", ["vdd", "vss", "o1p", "o1n", "ip", "vnb"]),
    ("XCIN", "converter", ["vdd", "vss", "o1n", "o1p", "in", "vnb"]),
    ("XCQP", "converter", ["vdd", "vss", "o3p", "o3n", "qp", "vnb"]),
    ("XCQN", "converter", ["vdd", "vss", "o3n", "o3p", "qn", "vnb"]),
    # cells 2 and 4: the same input stages without their output drivers
    ("XD2P", "converter_dummy", ["vdd", "vss", "o2p", "o2n", "vnb"]),
    ("XD2N", "converter_dummy", ["vdd", "vss", "o2n", "o2p", "vnb"]),
    ("XD4P", "converter_dummy", ["vdd", "vss", "o4p", "o4n", "vnb"]),
    ("XD4N", "converter_dummy", ["vdd", "vss", "o4n", "o4p", "vnb"]),
]

# Each ring node drives two converter inputs, one converter of each polarity (cells 1 and 3) or two dummy inputs
# (cells 2 and 4), and the wiring out to them. The MIM of every node gives up both.
CONVERTERS_PER_NODE = 2
RING_WIRING = 14.8e-15    # added to each ring node by ring_vco's own wiring, 13.7 to 15.4 fF in its extraction


# entries that commands other than size write from sign-off runs, kept when the file is sized again
MEASURED = ("typical",)


def measured_entries(path):
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        design = json.loads(path.read_text())
    except ValueError:
        raise delay_cell.SizingError(f"{path} is not JSON; remove it and run 'python -m badringsizer size'") from None
    return {key: design[key] for key in MEASURED if key in design}


def size():
    cells = converter.size()
    converter_prediction = converter.predict(cells)
    load = CONVERTERS_PER_NODE * converter_prediction["input_capacitance_ff"] * 1e-15 + RING_WIRING
    design = delay_cell.size(delay_cell.Targets(converter_cap=load))
    design["cells"].update(cells)
    design["predictions"]["converter"] = converter_prediction
    # the control cells come from design/control.json, which 'python -m badringsizer vi --write' sizes on the bench
    control = vi.load_control()
    design["control"] = control
    design["cells"].update(control_cells.cells(control))
    return design
