import sys

from converter import NETS
from engine import Block, new_layout, sizes, write

PORTS = ["vdd", "vss", "inp", "inn", "vbn"]


def build(layout, name="converter_dummy"):
    size = sizes("converter_dummy")
    block = Block(layout, name)

    def mos(device, gate):
        return block.transistor(device, size, NETS[device], gate=gate)

    # NMOS
    lower = block.row()
    lower.add(mos("M5", "down"))
    columns = [lower.add(mos("M2", "down"))]
    lower.add(block.tap("T1", "ptap", "down"))
    for device in ("M1", "M9", "M8"):
        columns.append(lower.add(mos(device, "down")))

    # PMOS
    upper = block.row()
    upper.add(mos("M3", "up"), align=columns[0])
    upper.add(block.tap("T2", "ntap", "up"))
    for device, below in zip(("M4", "M6", "M7"), columns[1:]):
        upper.add(mos(device, "up"), align=below)

    block.match("inp", "inn")
    block.prefer("inp", "cs", "inn")
    for net in ("vdd", "vss"):
        block.export(net, "left", "right")
    for net in ("inp", "inn", "vbn"):
        block.export(net, "left")
    return block.finish(ports=PORTS)


if __name__ == "__main__":
    layout = new_layout()
    macro = build(layout)
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/converter_dummy.gds")
