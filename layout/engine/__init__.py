from .assembly import draw_gutter, gutter, place
from .block import Block, Macro, Port, sizes, split, write
from .channels import Channel
from .kit import Canvas, db, new_layout, nm, snap

__all__ = ["Block", "Canvas", "Channel", "Macro", "Port", "db", "draw_gutter", "gutter", "new_layout", "nm", "place",
           "sizes", "snap", "split", "write"]
