import sys

from engine import Block, new_layout, sizes, write

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbn"]

# CONNECTIVITY (drain gate source body)
NETS = {
    "M1": ("b", "inp", "cs", "vss"),
    "M2": ("a", "inn", "cs", "vss"),
    "M3": ("a", "a", "vdd", "vdd"),
    "M4": ("b", "a", "vdd", "vdd"),
    "M5": ("cs", "vbn", "vss", "vss"),
    "M6": ("c", "b", "vdd", "vdd"),
    "M7": ("d", "a", "vdd", "vdd"),
    "M8": ("d", "d", "vss", "vss"),
    "M9": ("c", "d", "vss", "vss"),
    "M10": ("e", "c", "vdd", "vdd"),
    "M11": ("e", "c", "vss", "vss"),
    "M12": ("out", "e", "vdd", "vdd"),
    "M13": ("out", "e", "vss", "vss"),
}


def build(layout, name="converter"):
    size = sizes("converter")
    block = Block(layout, name)

    def mos(device, gate):
        return block.transistor(device, size, NETS[device], gate=gate)

    # NMOS
    # The inverters face their inputs to the middle channel, which keeps c there alone; e takes the riser.
    lower = block.row()
    lower.add(mos("M5", "down"))
    columns = [lower.add(mos("M2", "down"))]
    lower.add(block.tap("T1", "ptap", "down"))
    for device, gate in (("M1", "down"), ("M9", "down"), ("M8", "down"), ("M11", "up"), ("M13", "down")):
        columns.append(lower.add(mos(device, gate)))

    # PMOS
    upper = block.row()
    upper.add(mos("M3", "up"), align=columns[0])
    upper.add(block.tap("T2", "ntap", "up"))
    upper.add(mos("M4", "up"), align=columns[1])
    for (device, gate), below in zip((("M6", "up"), ("M7", "up"), ("M10", "down"), ("M12", "up")), columns[2:]):
        upper.add(mos(device, gate), align=below)

    block.match("inp", "inn")
    block.prefer("inp", "cs", "inn")
    for net in ("vdd", "vss"):
        block.export(net, "left", "right")
    for net in ("inp", "inn", "vbn"):
        block.export(net, "left")
    block.export("out", "right")
    return block.finish(ports=PORTS)


if __name__ == "__main__":
    layout = new_layout()
    macro = build(layout)
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/converter.gds")
