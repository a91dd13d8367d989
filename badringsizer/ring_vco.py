"""The first cut of the whole VCO: every cell of design/ring_vco.json."""

from . import delay_cell


def size():
    return delay_cell.size()
