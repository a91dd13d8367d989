import sys

import delay_cell
from engine import Block, Macro, db, draw_gutter, gutter, new_layout, place, sizes, write

PORTS = ["vdd", "vss", "ibias", "itail", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "vnb", "vcb"]
PROBES = ["vbp", "vtn", "vcn", "rep", "lrep", "vsref", "va"]
SHARED = ["vdd", "vss", "vbp", "vcn", "vtn"]

# CONNECTIVITY (drain gate source body; p m body; top plate, bottom plate)
NETS = {
    "MPB1": ("pb1", "ibias", "vdd", "vdd"),
    "MPB2": ("ibias", "vcp", "pb1", "vdd"),
    "MPN1": ("pn1", "ibias", "vdd", "vdd"),
    "MPN2": ("vnb", "vcp", "pn1", "vdd"),
    "MPC1": ("pc1", "ibias", "vdd", "vdd"),
    "MPC2": ("vcb", "vcp", "pc1", "vdd"),
    "MNCB": ("vcb", "vcb", "vss", "vss"),
    "MPV": ("vcp", "vcp", "vdd", "vdd"),
    "MNV": ("vcp", "vnb", "vss", "vss"),
    "MSU3": ("su", "vss", "vdd", "vdd"),
    "MSU2": ("su", "vnb", "vss", "vss"),
    "MSU1": ("vcp", "su", "vss", "vss"),
    "MPBN": ("gnb", "ibias", "vdd", "vdd"),
    "MBN": ("gnb", "nb1", "vss", "vss"),
    "MNBC": ("vnb", "gnb", "nb1", "vss"),
    "MNB": ("nb1", "vnb", "vss", "vss"),
    "RS1": ("vdd", "rs1", "vss"),
    "RS2": ("rs1", "rs2", "vss"),
    "RS3": ("rs2", "rs3", "vss"),
    "RS4": ("rs3", "vsref", "vss"),
    "MPBW": ("gsw", "ibias", "vdd", "vdd"),
    "MBW": ("gsw", "sx", "vss", "vss"),
    "MNSC": ("vsref", "gsw", "sx", "vss"),
    "MNS": ("sx", "vnb", "vss", "vss"),
    "MPBL": ("gbl", "ibias", "vdd", "vdd"),
    "MBL": ("gbl", "li1", "vss", "vss"),
    "MLC": ("itail", "gbl", "li1", "vss"),
    "MLI": ("li1", "itail", "vss", "vss"),
    "MLR": ("lrep", "vbp", "vdd", "vdd"),
    "MPBS": ("gbs", "ibias", "vdd", "vdd"),
    "MBS": ("gbs", "ls1", "vss", "vss"),
    "MSC": ("lrep", "gbs", "ls1", "vss"),
    "MSI": ("ls1", "itail", "vss", "vss"),
    "MPX1": ("px1", "px", "vdd", "vdd"),
    "MPX2": ("px", "vcp", "px1", "vdd"),
    "MPY1": ("py1", "px", "vdd", "vdd"),
    "MPY2": ("vcn", "vcp", "py1", "vdd"),
    "MXC": ("px", "vcb", "lx1", "vss"),
    "MXI": ("lx1", "itail", "vss", "vss"),
    "RB1": ("vcn", "rb1", "vss"),
    "RB2": ("rb1", "vtr", "vss"),
    "MTC": ("vtr", "vcn", "tx", "vss"),
    "MTI": ("tx", "vtr", "vss", "vss"),
    "MPFA": ("fa", "ibias", "vdd", "vdd"),
    "MPFB": ("fb", "ibias", "vdd", "vdd"),
    "MPCA": ("ma", "vcp", "fa", "vdd"),
    "MPCB": ("va", "vcp", "fb", "vdd"),
    "MNOA": ("fa", "vsref", "ocs", "vss"),
    "MNOB": ("fb", "lrep", "ocs", "vss"),
    "MNOT": ("ocs", "vnb", "vss", "vss"),
    "MNKA": ("ma", "vcb", "ka", "vss"),
    "MNKB": ("va", "vcb", "kb", "vss"),
    "MNMA": ("ka", "ma", "vss", "vss"),
    "MNMB": ("kb", "ma", "vss", "vss"),
    "CA": ("vaz", "vss"),
    "RZA": ("va", "vaz", "vss"),
    "MPD": ("vbp", "vbp", "vdd", "vdd"),
    "MNPD": ("vbp", "va", "vss", "vss"),
    "MUA": ("xa", "ibias", "vdd", "vdd"),
    "MDA": ("xa", "va", "vss", "vss"),
    "MAA": ("vdd", "xa", "va", "vss"),
    "MUB": ("xb", "ibias", "vdd", "vdd"),
    "MDB": ("xb", "vtn", "vss", "vss"),
    "MAB": ("vdd", "xb", "vtn", "vss"),
    "MR3": ("rep", "vbp", "vdd", "vdd"),
    "MR1": ("rep", "vdd", "rcs", "vss"),
    "MR5": ("rcs", "vcn", "rtn", "vss"),
    "MR6": ("rtn", "vtn", "vss", "vss"),
    "MPFC": ("fc", "ibias", "vdd", "vdd"),
    "MPFD": ("fd", "ibias", "vdd", "vdd"),
    "MPCC": ("mc", "vcp", "fc", "vdd"),
    "MPCD": ("vtn", "vcp", "fd", "vdd"),
    "MNOC": ("fc", "rep", "ocs2", "vss"),
    "MNOD": ("fd", "vsref", "ocs2", "vss"),
    "MNOU": ("ocs2", "vnb", "vss", "vss"),
    "MNKC": ("mc", "vcb", "kc", "vss"),
    "MNKD": ("vtn", "vcb", "kd", "vss"),
    "MNMC": ("kc", "mc", "vss", "vss"),
    "MNMD": ("kd", "mc", "vss", "vss"),
    "CT": ("vtz", "vss"),
    "RZB": ("vtn", "vtz", "vss"),
    "CC": ("vbp", "vdd"),
    "CB": ("vcn", "vss"),
}

# FLOORPLAN (rows from the bottom, each with its gate side; "tap" is a tie, "|" a wider gap between groups)
FLOORPLAN = [
    ("flat", ["RB1", "RB2", "RS1", "RS2", "RS3", "RS4", "RZA", "RZB"]),
    ("down", ["tap", "MR5", "MR6", "tap", "MSI", "MLI", "MXI", "tap", "MTI", "MNS", "MNB", "tap", "|", "MNV", "MDB",
              "MNMD", "MNMC", "MNOU", "tap", "|", "MNOT", "MNMA", "MNMB", "MDA", "tap"]),
    ("down", ["tap", "MR1", "MSC", "MBS", "MBL", "MLC", "MXC", "tap", "MTC", "MNSC", "MBW", "MBN", "MNBC", "tap",
              "MNCB", "MSU2", "MSU1", "MAB", "MNKD", "MNKC", "MNOD", "MNOC", "tap", "MNOA", "MNOB", "MNKA", "MNKB",
              "MAA", "MNPD", "tap"]),
    ("up", ["tap", "MR3", "MLR", "MPBS", "MPBL", "tap", "MPD", "MPX2", "MPY2", "MPBW", "MPBN", "MPN2", "tap", "MPC2",
            "MPB2", "MSU3", "tap", "MPCD", "MPCC", "MPCA", "MPCB", "tap"]),
    ("up", ["MPX1", "MPY1", "tap", "MPN1", "MPC1", "MPB1", "MPV", "tap", "MUB", "MPFD", "MPFC", "MPFA", "MPFB", "MUA",
            "tap"]),
]
GROUP_GAP = 1000
# Devices centred over the one below, so that the drain or source they share meets it in the channel between.
OVER = {
    "MR1": "MR5", "MSC": "MSI", "MLC": "MLI", "MXC": "MXI", "MTC": "MTI", "MNSC": "MNS", "MNBC": "MNB", "MAB": "MDB",
    "MNKD": "MNMD", "MNKC": "MNMC", "MNKA": "MNMA", "MNKB": "MNMB",
    "MR3": "MR1", "MPBS": "MBS", "MPBL": "MBL", "MPX2": "MXC", "MPBW": "MBW", "MPBN": "MBN", "MPN2": "MNBC",
    "MPC2": "MNCB", "MPCD": "MNKD", "MPCC": "MNKC", "MPCA": "MNKA", "MPCB": "MNKB",
    "MPX1": "MPX2", "MPY1": "MPY2", "MPN1": "MPN2", "MPC1": "MPC2", "MPB1": "MPB2", "MUB": "MAB", "MPFD": "MPCD",
    "MPFC": "MPCC", "MPFA": "MPCA", "MPFB": "MPCB", "MUA": "MAA",
}

# RING (delay_cell port -> ring net; the others keep their names)
RING = {
    "X1": {"inp": "o4n", "inn": "o4p", "outp": "o1p", "outn": "o1n"},
    "X2": {"inp": "o1p", "inn": "o1n", "outp": "o2p", "outn": "o2n"},
    "X3": {"inp": "o2p", "inn": "o2n", "outp": "o3p", "outn": "o3n"},
    "X4": {"inp": "o3p", "inn": "o3n", "outp": "o4p", "outn": "o4n"},
}
# Two by two: X1 X2 over X4 X3, each the half turn of its diagonal partner, so the closing wire from X4 to X1
# is the image of the one from X2 to X3.
SPINE = [["o4p"], ["o4n"], ["o1p", "o3n"], ["o1n", "o3p"], ["o2n"], ["o2p"]]


def bias(layout, cell):
    size = sizes("ring_core")
    block = Block(layout, "ring_core", cell)
    block.widths.update({"vdd": 800, "vss": 800})

    # DEVICES
    taps = 0
    for side, names in FLOORPLAN:
        row = block.row()
        gap = None
        for name in names:
            if name == "|":
                gap = GROUP_GAP
                continue
            if name == "tap":
                taps += 1
                part = block.tap(f"T{taps}", "ntap" if side == "up" else "ptap", side)
            elif side == "flat":
                part = block.resistor(name, size, NETS[name], flat=True, sides=("up", "up"))
            else:
                part = block.transistor(name, size, NETS[name], gate=side)
            if name in OVER:
                row.add(part, align=block.parts[OVER[name]])
            else:
                row.add(part, gap=gap)
            gap = None

    # CAPACITORS
    # CT and CA turn their tabs into the gap between them at different heights, and CC its tab into the gap after
    # CB; 3.5 um keeps a tab's TopMetal1 1.64 um from the plate it faces.
    left, _ = block.span()
    tab_gap = 3.5
    lower = block.capacitor("CT", size, NETS["CT"], left, 1.0, tab="right", along=0.2)
    block.capacitor("CA", size, NETS["CA"], left + size["CT"]["w"] + tab_gap, 1.0, tab="left", along=0.8)
    block.capacitor("CB", size, NETS["CB"], left + 1.7, above=lower, tab="left", along=0.5)
    block.capacitor("CC", size, NETS["CC"], left + 1.7 + size["CB"]["w"] + tab_gap, above=lower, tab="left",
                    along=0.5)

    block.external = set(SHARED)
    for net in SHARED:
        block.export(net, "left")
    return block, block.finish(ports=["ibias", "itail", "vnb", "vcb"], labels=["rep", "lrep", "vsref", "va"])


def build(layout, name="ring_core"):
    cell = layout.create_cell(name)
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

    # RISERS FOR THE LEVEL ABOVE
    # The Metal4 tracks of the spine and of the outside column count as risers of the whole cell.
    risers = {net: list(boxes) for net, boxes in block.risers.items()}
    for net, box in list(ring.items()) + list(shared.items()):
        risers.setdefault(net, []).append(box)
    return Macro(cell, cell.bbox(), tracks=core.tracks, risers=risers)


if __name__ == "__main__":
    # a second name gives the same layout as ring_core_c, which the noise bench simulates with capacitance only
    layout = new_layout()
    macro = build(layout, sys.argv[2] if len(sys.argv) > 2 else "ring_core")
    write(layout, macro.cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds")
