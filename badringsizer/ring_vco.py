"""The first cut of the whole VCO: every cell of design/ring_vco.json."""

from . import converter, delay_cell


def size():
    design = delay_cell.size()
    cells = converter.size()
    design["cells"].update(cells)
    design["predictions"]["converter"] = converter.predict(cells)
    return design
