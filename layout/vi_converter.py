import json
import sys

from badringsizer import control_cells
from engine import Block, new_layout, sizes, split, write
from engine.block import DESIGN

PORTS = control_cells.CONVERTER_PORTS

# MVC is too long for ties at its ends to reach its middle, so it is drawn in two halves that LVS merges back.
FOLDED = ["MVC"]

# FLOORPLAN (rows from the bottom, each with its gate side; the resistors stand upright)
FLOORPLAN = [
    ("up", ["RV1", "RV2", "RV3", "RV4", "RV5", "MV", "MF", "MFC"]),
    ("up", ["MVC_1"]),
    ("down", ["MVC_2"]),
    ("up", ["MPD"]),
]


def build(layout, name="vi_converter"):
    size = sizes("vi_converter")
    _, nets = control_cells.converter(json.loads(DESIGN.read_text())["control"]["converter"])
    for device in FOLDED:
        fingers = size[device]["ng"]
        parts = split(size, device, [fingers - fingers // 2, fingers // 2])
        size.update(parts)
        nets.update({part: nets[device] for part in parts})
    block = Block(layout, name)

    # DEVICES
    for side, devices in FLOORPLAN:
        row = block.row()
        for device in devices:
            if size[device]["model"] == "rppd":
                row.add(block.resistor(device, size, nets[device]))
            else:
                row.add(block.transistor(device, size, nets[device], gate=side))

    for net in ("vdd", "vss"):
        block.export(net, "left", "right")
    return block.finish(ports=PORTS)


if __name__ == "__main__":
    layout = new_layout()
    macro = build(layout)
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/vi_converter.gds")
