import json
import sys

from badringsizer import control_cells
from engine import Block, new_layout, sizes, split, write
from engine.block import DESIGN

PORTS = control_cells.DAC_PORTS
SPACING = 400

# MS0 is too long for ties at its ends to reach its middle, so it is drawn in two parts that LVS merges back.
FOLDED = ["MS0"]

# FLOORPLAN (rows from the bottom, each with its gate side; "sw:K" are the switches of branch K, centred on MSK)
# The mirror takes rows 3 to 5, every device in the same orientation, and rows 3 and 4 share their vrp and vdd
# channel. The switches sit below it, so no switch gate shares a channel with vrp; the branches of rows 4 and 5
# reach theirs in Metal4 across the mirror.
FLOORPLAN = [
    ("up", ["ptap", "MNO", "ptap", "MIN0", "MIN1", "MIN2", "MIN3"]),
    ("down", ["sw:1", "sw:2", "sw:3", "ntap", "MIP0", "MIP1", "MIP2", "MIP3", "sw:4", "sw:9", "sw:11"]),
    ("up", ["ntap", "sw:5", "sw:12", "sw:6", "sw:13", "ntap", "sw:7", "sw:10", "sw:8", "ntap", "sw:15", "sw:14"]),
    ("up", ["MS5", "MS12", "MS6", "MS13", "ntap", "MS7", "MS10", "MS8", "ntap", "MS15", "MS14"]),
    ("down", ["MO", "MBO", "MS1", "MS2", "MS3", "ntap", "MS0_1", "ntap"]),
    ("up", ["ntap", "MS0_2", "ntap", "MS4", "MS9", "MS11"]),
]
SIDES = {"MO": "up"}  # sum and go into the channel above, iout below


def build(layout, name="band_dac"):
    size = sizes("band_dac")
    _, nets = control_cells.dac(json.loads(DESIGN.read_text())["control"]["dac"])
    for device in FOLDED:
        fingers = size[device]["ng"]
        parts = split(size, device, [fingers - fingers // 2, fingers // 2])
        size.update(parts)
        nets.update({part: nets[device] for part in parts})
    block = Block(layout, name)
    rows = [block.row() for _ in FLOORPLAN]

    def place(row, part, left=None):
        """Places a part at left, or further right where the last one in the row ends."""
        part.prepare(layout)
        start = 0 if left is None else left
        if row.parts:
            last = row.parts[-1]
            free = last.x + last.keep.right + SPACING
            start = free if left is None else max(left, free)
        row.add(part, x=start / 1000)

    def switches(row, branch, side):
        names = [n for n in nets if n.startswith(f"MW{branch}_")]
        parts = [block.transistor(n, size, nets[n], gate=side) for n in names]
        for part in parts:
            part.prepare(layout)
        width = sum(p.keep.width() for p in parts) + SPACING * (len(parts) - 1)
        source = block.parts[f"MS{branch}"]
        left = source.x + source.keep.center().x - width // 2
        for part in parts:
            place(row, part, left)
            left = part.x + part.keep.right + SPACING

    # DEVICES
    # The mirror goes first, so that each group of switches can be centred on its source.
    # Ties are placed by hand; within a row the engine only checks that every device lies in reach of one.
    mirror = [k for k, (_, devices) in enumerate(FLOORPLAN) if any(d.startswith("MS") for d in devices)]
    for k in mirror + [k for k in range(len(FLOORPLAN)) if k not in mirror]:
        side, devices = FLOORPLAN[k]
        taps = 0
        for device in devices:
            if device in ("ntap", "ptap"):
                taps += 1
                place(rows[k], block.tap(f"T{k}_{taps}", device, side))
            elif device.startswith("sw:"):
                switches(rows[k], device[3:], side)
            else:
                place(rows[k], block.transistor(device, size, nets[device], gate=SIDES.get(device, side)))

    for net in ("vdd", "vss"):
        block.export(net, "left", "right")
    return block.finish(ports=PORTS)


if __name__ == "__main__":
    layout = new_layout()
    macro = build(layout)
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/band_dac.gds")
