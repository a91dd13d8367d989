import sys

import delay_cell
from engine import Block, db, draw_gutter, gutter, new_layout, place, sizes, write

PORTS = ["vdd", "vss", "ibias", "itail", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]
PROBES = ["vbp", "vtn", "rep", "vsref"]
SHARED = ["vdd", "vss", "vbp", "itail", "vtn"]

# CONNECTIVITY (drain gate source body; p m body; top plate, bottom plate)
NETS = {
    "MR1": ("rep", "vdd", "rcs", "vss"),
    "MR3": ("rep", "vbp", "vdd", "vdd"),
    "MR5": ("rcs", "itail", "rtn", "vss"),
    "MR6": ("rtn", "vtn", "vss", "vss"),
    "RB": ("itail", "vtn", "vss"),
    "MTC": ("vtn", "itail", "tx", "vss"),
    "MTI": ("tx", "vtn", "vss", "vss"),
    "MPB1": ("pb1", "ibias", "vdd", "vdd"),
    "MPB2": ("ibias", "vcp", "pb1", "vdd"),
    "MPN1": ("pn1", "ibias", "vdd", "vdd"),
    "MPN2": ("vnb", "vcp", "pn1", "vdd"),
    "MNBC": ("vnb", "vcb", "nb1", "vss"),
    "MNB": ("nb1", "vnb", "vss", "vss"),
    "MPC1": ("pc1", "ibias", "vdd", "vdd"),
    "MPC2": ("vcb", "vcp", "pc1", "vdd"),
    "MNCB": ("vcb", "vcb", "vss", "vss"),
    "MPV": ("vcp", "vcp", "vdd", "vdd"),
    "MNV": ("vcp", "vnb", "vss", "vss"),
    "RS1": ("vdd", "rs1", "vss"),
    "RS2": ("rs1", "rs2", "vss"),
    "RS3": ("rs2", "rs3", "vss"),
    "RS4": ("rs3", "vsref", "vss"),
    "MNSC": ("vsref", "vcb", "sx", "vss"),
    "MNS": ("sx", "vnb", "vss", "vss"),
    "MNOA": ("fa", "rep", "ocs", "vss"),
    "MNOB": ("fb", "vsref", "ocs", "vss"),
    "MNOT": ("ocs", "vnb", "vss", "vss"),
    "MPFA": ("fa", "ibias", "vdd", "vdd"),
    "MPFB": ("fb", "ibias", "vdd", "vdd"),
    "MPCA": ("ma", "vcp", "fa", "vdd"),
    "MPCB": ("vbp", "vcp", "fb", "vdd"),
    "MNKA": ("ma", "vcb", "ka", "vss"),
    "MNKB": ("vbp", "vcb", "kb", "vss"),
    "MNMA": ("ka", "ma", "vss", "vss"),
    "MNMB": ("kb", "ma", "vss", "vss"),
    "CC": ("vbp", "vdd"),
}

# RING (delay_cell port -> ring net; the others keep their names)
RING = {
    "X1": {"inp": "o4n", "inn": "o4p", "outp": "o1p", "outn": "o1n", "vcn": "itail"},
    "X2": {"inp": "o1p", "inn": "o1n", "outp": "o2p", "outn": "o2n", "vcn": "itail"},
    "X3": {"inp": "o2p", "inn": "o2n", "outp": "o3p", "outn": "o3n", "vcn": "itail"},
    "X4": {"inp": "o3p", "inn": "o3n", "outp": "o4p", "outn": "o4n", "vcn": "itail"},
}
# Two by two: X1 X2 over X4 X3, each the half turn of its diagonal partner, so the closing wire from X4 to X1
# is the image of the one from X2 to X3.
SPINE = [["o4p"], ["o4n"], ["o1p", "o3n"], ["o1n", "o3p"], ["o2n"], ["o2p"]]


def bias(layout, cell):
    size = sizes("ring_core")
    block = Block(layout, "ring_core", cell)
    block.widths.update({"vdd": 800, "vss": 800})

    def mos(name, gate):
        return block.transistor(name, size, NETS[name], gate=gate)

    def resistor(name, sides):
        return block.resistor(name, size, NETS[name], flat=True, sides=sides)

    # SWING REFERENCE
    lower = block.row(gap=450)
    first = lower.add(resistor("RS1", ("up", "up")))
    second = lower.add(resistor("RS2", ("up", "up")))
    upper = block.row(gap=450)
    upper.add(resistor("RS4", ("down", "down")), align=first)
    upper.add(resistor("RS3", ("down", "down")), align=second)

    # TAIL MIRROR INPUT AND DIODES
    diodes = block.row()
    diodes.add(resistor("RB", ("up", "up")))
    diodes.add(mos("MNCB", "up"))
    diodes.add(block.tap("T1", "ptap", "up"))
    diodes.add(mos("MNV", "up"))

    # NMOS SOURCES
    sources = block.row()
    for name in ("MR6", "MTI", "MNB", "MNS"):
        sources.add(mos(name, "down"))
    sources.add(block.tap("T2", "ptap", "down"))
    for name in ("MNOT", "MNMA", "MNMB"):
        sources.add(mos(name, "down"))

    # NMOS CASCODES
    cascodes = block.row()
    for name in ("MR5", "MTC", "MNBC", "MNSC", "MNOA", "MNOB", "MNKA", "MNKB"):
        cascodes.add(mos(name, "down"))
    cascodes.add(block.tap("T3", "ptap", "down"))
    cascodes.add(mos("MR1", "up"))

    # PMOS CASCODES
    folded = block.row()
    for name in ("MPB2", "MPN2", "MPC2", "MPCA", "MPCB"):
        folded.add(mos(name, "up"))
    folded.add(block.tap("T4", "ntap", "up"))

    # PMOS SOURCES
    mirrors = block.row()
    for name in ("MR3", "MPB1", "MPN1", "MPC1", "MPV"):
        mirrors.add(mos(name, "up"))
    mirrors.add(block.tap("T5", "ntap", "up"))
    for name in ("MPFA", "MPFB"):
        mirrors.add(mos(name, "up"))

    # COMPENSATION
    left, _ = block.span()
    block.capacitor("CC", size, NETS["CC"], left + 1.0, 1.0, tab="left", along=0.5)

    block.external = set(SHARED)
    for net in SHARED:
        block.export(net, "left")
    return block, block.finish(ports=["ibias"], labels=["rep", "vsref"])


def build(layout):
    cell = layout.create_cell("ring_core")
    block, core = bias(layout, cell)
    unit = delay_cell.build(layout)
    canvas = block.canvas
    width, height = unit.box.width(), unit.box.height()
    middle = (core.box.bottom + core.box.top) // 2

    # RING FLOORPLAN
    orientation = {"X1": "R0", "X2": "MY", "X3": "R180", "X4": "MX"}
    bottom = {"X1": middle, "X2": middle, "X3": middle - height, "X4": middle - height}

    def ports(name, left=0, insert=False):
        return place(canvas, unit, orientation[name], left, bottom[name], RING[name], insert)

    def facing(names, side, nets=None):
        return [p for name in names for p in ports(name)[1] if p.side == side and (nets is None or p.net in nets)]

    outside = gutter(facing(("X2", "X3"), "right", SHARED), [p for p in core.ports if p.side == "left"],
                     block.widths)
    spine = gutter(facing(("X1", "X4"), "right"), facing(("X2", "X3"), "left"), block.widths, straight=SHARED,
                   order=SPINE)
    right_column = core.box.left - outside.size - width
    left_column = right_column - spine.size - width
    columns = {"X1": left_column, "X4": left_column, "X2": right_column, "X3": right_column}
    placed = {name: ports(name, columns[name], insert=True)[2] for name in RING}
    shared = draw_gutter(canvas, outside, right_column + width)
    ring = draw_gutter(canvas, spine, left_column + width)

    # LABELS
    for net, box in list(ring.items()) + list(shared.items()):
        if net in PORTS or net in PROBES:
            canvas.label("Metal4", net, db.Box(box.left, box.bottom, box.right, box.bottom + 800))
    for name, trans in placed.items():
        box = unit.tracks["cs"][0].transformed(trans)
        canvas.label("Metal3", f"{name.lower()}_cs", db.Box(box.left, box.bottom, box.left + 800, box.top))
    return cell


if __name__ == "__main__":
    layout = new_layout()
    top = build(layout)
    write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds")
