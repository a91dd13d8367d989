import sys

from engine import Block, new_layout, sizes, write

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbp", "vcn", "vtn"]

# CONNECTIVITY (drain gate source body; top plate, bottom plate)
NETS = {
    "M1": ("outn", "inp", "cs", "vss"),
    "M2": ("outp", "inn", "cs", "vss"),
    "M3": ("outp", "vbp", "vdd", "vdd"),
    "M4": ("outn", "vbp", "vdd", "vdd"),
    "M5": ("cs", "vcn", "tn", "vss"),
    "M6": ("tn", "vtn", "vss", "vss"),
    "C1": ("outp", "vss"),
    "C2": ("outn", "vss"),
}


def build(layout, name="delay_cell"):
    size = sizes("delay_cell")
    block = Block(layout, name)

    # DEVICES
    tail = block.row()
    tail.add(block.transistor("M6", size, NETS["M6"], gate="up"))
    tail.add(block.transistor("M5", size, NETS["M5"], gate="down"))
    pair = block.row()
    pair_left = pair.add(block.transistor("M1", size, NETS["M1"], gate="down"))
    pair.add(block.tap("T1", "ptap", "down"))
    pair_right = pair.add(block.transistor("M2", size, NETS["M2"], gate="down"))
    loads = block.row()
    loads.add(block.transistor("M4", size, NETS["M4"], gate="up"), align=pair_left)
    loads.add(block.tap("T2", "ntap", "up"))
    loads.add(block.transistor("M3", size, NETS["M3"], gate="up"), align=pair_right)

    # LOAD CAPACITORS
    left, _ = block.span()
    x = left + 0.2
    lower = block.capacitor("C1", size, NETS["C1"], x, 1.0, tab="right", along=1.0, group="outputs")
    # The upper island sits 0.8 um right of the lower one, so the two risers pass each other.
    offset = max(0.0, size["C1"]["w"] + 0.8 - size["C2"]["w"])
    block.capacitor("C2", size, NETS["C2"], x, above=lower, tab="right", along=0.0, plate=None, offset=offset,
                    group="outputs")

    block.match("outp", "outn")
    block.match("inp", "inn")
    block.prefer("inp", "inn", "cs")
    for net in ("vdd", "vss", "vbp", "vcn", "vtn"):
        block.export(net, "left", "right")
    for net in ("inp", "inn", "outp", "outn"):
        block.export(net, "right")
    return block.finish(ports=PORTS)


if __name__ == "__main__":
    layout = new_layout()
    macro = build(layout)
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_cell.gds")
