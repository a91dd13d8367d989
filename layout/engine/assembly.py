from .block import Port
from .channels import Channel
from .kit import WIRE, Canvas, db

ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}


def place(canvas, macro, orientation, left, bottom, nets=None, insert=True):
    """Puts a macro with its box's lower left at (left, bottom); returns the placed box, its ports renamed through
    nets, and the transformation."""
    turn = db.Trans(ORIENTATIONS[orientation])
    turned = macro.box.transformed(turn)
    trans = db.Trans(left - turned.left, bottom - turned.bottom) * turn
    if insert:
        canvas.cell.insert(db.CellInstArray(macro.cell.cell_index(), trans))
    box = macro.box.transformed(trans)
    ports = []
    for port in macro.ports:
        x = macro.box.left if port.side == "left" else macro.box.right
        a = trans * db.Point(x, port.low)
        b = trans * db.Point(x, port.high)
        side = "left" if a.x == box.left else "right"
        ports.append(Port((nets or {}).get(port.net, port.net), side, min(a.y, b.y), max(a.y, b.y)))
    return box, ports, trans


def gutter(left, right, widths, straight=(), order=None, reach=(), matched=()):
    """A vertical channel between ports that face it from the left and from the right; its width is channel.size.
    reach: (net, along) points that a net's track must extend to; matched: groups of nets whose tracks span the
    same length."""
    channel = Channel("vertical", widths)
    channel.straight = set(straight)
    channel.matched = [tuple(group) for group in matched]
    for net, along in reach:
        channel.reach(net, along)
    for port in left:
        channel.add(port.net, port.low, port.high, "low", 0, port.high - port.low)
    for port in right:
        channel.add(port.net, port.low, port.high, "high", 0, port.high - port.low)
    channel.route(400, 400, order)
    return channel


def draw_gutter(canvas, channel, left):
    """Draws the channel with its left side at x = left, its stubs starting from both sides."""
    for k, (net, low, high, side, _, width) in enumerate(channel.pins):
        channel.pins[k] = (net, low, high, side, left if side == "low" else left + channel.size, width)
    return channel.draw(canvas, left, left + channel.size)


def opening(macro, net, side):
    """A port on the macro's edge for a net that only has inner tracks: the track whose end lies nearest that edge
    with no other Metal3 on the way there. Returns the port and the stub to draw, in the macro's coordinates."""
    canvas = Canvas(macro.cell)
    if side == "left":
        tracks = sorted(macro.tracks[net], key=lambda b: b.left)
    else:
        tracks = sorted(macro.tracks[net], key=lambda b: -b.right)
    for track in tracks:
        if side == "left":
            stub = db.Box(macro.box.left, track.bottom, track.left + WIRE, track.top)
        else:
            stub = db.Box(track.right - WIRE, track.bottom, macro.box.right, track.top)
        if canvas.clear("Metal3", stub, [track]):
            return Port(net, side, track.bottom, track.top), stub
    raise ValueError(f"no track of {net} reaches the {side} edge of {macro.cell.name}")
