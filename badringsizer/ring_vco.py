"""The first cut of the whole VCO: every cell of design/ring_vco.json."""

from . import control_cells, converter, delay_cell, vi


def size():
    design = delay_cell.size()
    cells = converter.size()
    design["cells"].update(cells)
    design["predictions"]["converter"] = converter.predict(cells)
    # the control cells come from design/control.json, which 'python -m badringsizer vi --write' sizes on the bench
    control = vi.load_control()
    design["control"] = control
    design["cells"].update(control_cells.cells(control))
    return design
