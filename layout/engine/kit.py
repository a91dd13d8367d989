import os
import sys
from pathlib import Path

_python = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
for _folder in (_python, _python / "pycell4klayout-api" / "source" / "python"):
    if str(_folder) not in sys.path:
        sys.path.append(str(_folder))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

DBU = 0.001
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
}
PIN, TEXT = 2, 25

# RULES (nm)
VIA = 190
VIA_SPACE = 220
VIA_SPACE_ARRAY = 290  # V*.b1, arrays of more than three rows and columns
ENDCAP = 50
SPACE = 250  # metal spacing kept everywhere, above the 0.24 of wide lines
WIDE_SPACE = 600  # Mn.f, lines over 10 um wide along more than 10 um
WIRE = 260  # signal tracks and risers
TOP_VIA = 420
TOP_VIA_TOPMETAL = 420
TOPMETAL_WIDTH = 1640
TOPMETAL_SPACE = 1640
MIM_METAL5 = 600
CONTACT = 160
GRID = 5


def nm(value):
    return int(round(value / DBU))


def snap(value, grid=10):
    return int(round(value / grid)) * grid if value >= 0 else -int(round(-value / grid)) * grid


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


class Canvas:
    """Shapes of one cell, by layer name, in nm."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def index(self, name, datatype=None):
        layer, kind = LAYERS[name]
        return self.layout.layer(layer, kind if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1, datatype=None):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(name, datatype)).insert(box)
        return box

    def via(self, name, x, y):
        half = VIA // 2
        return self.box(name, x - half, y - half, x + half, y + half)

    def via_fill(self, name, x0, y0, x1, y1, space=VIA_SPACE):
        """Fills a box, already shrunk by the enclosures, with as many vias as fit; at least one."""
        columns = max(1, (x1 - x0 + space) // (VIA + space))
        rows = max(1, (y1 - y0 + space) // (VIA + space))
        if columns > 3 and rows > 3 and space < VIA_SPACE_ARRAY:
            return self.via_fill(name, x0, y0, x1, y1, VIA_SPACE_ARRAY)
        pitch = VIA + space
        left = snap((x0 + x1 - (columns - 1) * pitch) / 2, GRID)
        bottom = snap((y0 + y1 - (rows - 1) * pitch) / 2, GRID)
        for i in range(columns):
            for j in range(rows):
                self.via(name, left + i * pitch, bottom + j * pitch)
        return columns * rows

    def pcell(self, name, parameters, x=0, y=0, rotation=0):
        device = self.layout.create_cell(name, LIBRARY, parameters)
        if device is None:
            raise ValueError(f"no PCell {name} in {LIBRARY}")
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, False, x, y)))
        return device

    def clear(self, name, box, own=()):
        """Whether box keeps its spacing from the shapes on the layer, those of placed cells included, apart from
        the shapes that touch one of the boxes in own, which belong to its net."""
        shapes = db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()
        for other in own:
            shapes -= shapes.interacting(db.Region(other))
        return shapes.overlapping(db.Region(box.enlarged(db.Vector(SPACE, SPACE)))).is_empty()

    def label(self, metal, text, box):
        self.box(metal, box.left, box.bottom, box.right, box.top, PIN)
        self.cell.shapes(self.index(metal, TEXT)).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))



def device_extent(layout, device, names, trans=db.Trans()):
    """Bounding box of some layers of a cell, instances included."""
    total = db.Box()
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            total += device.bbox(index)
    return total.transformed(trans)
