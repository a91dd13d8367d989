import sys

import band_dac
import converter
import converter_dummy
import ring_core
import vi_converter
from badringsizer.ring_vco import DIRECTIONS, INSTANCES, PORTS
from engine import Canvas, Port, db, draw_gutter, gutter, new_layout, place, snap, write
from engine.assembly import opening
from engine.channels import REACH
from engine.kit import SPACE, VIA, WIRE

CELLS = {"ring_core": ring_core, "vi_converter": vi_converter, "band_dac": band_dac, "converter": converter,
         "converter_dummy": converter_dummy}
KINDS = {instance: kind for instance, kind, _ in INSTANCES}
LOADS = ("converter", "converter_dummy")
# orientation by kind and by half: inputs on the gutter, toward the ring wires of their half
TURNS = {("converter", True): "R180", ("converter", False): "MY", ("converter_dummy", True): "MX",
         ("converter_dummy", False): "R0"}
GAP = 500  # between the dummies and the ring
RAIL = 2500  # Metal5 supply rails, for 1.5 mA
FEED = 2000  # Metal3 supply lanes through the bias block to the control cells
SUPPLY = 800  # supply tracks in the gutters


def lanes(canvas, name, left, right, low, high):
    """Heights between low and high where nothing on the layer crosses from left to right, lowest first, kept a
    spacing from what lies above and below."""
    window = db.Region(db.Box(left, low, right, high))
    shapes = db.Region(canvas.cell.begin_shapes_rec(canvas.index(name))) & window
    taken = sorted((p.bbox().bottom, p.bbox().top) for p in shapes.merged().each())
    found, start = [], low
    for bottom, top in taken + [(high + SPACE, high + SPACE)]:
        if bottom - SPACE > start:
            found.append((start, bottom - SPACE))
        start = max(start, top + SPACE)
    return found


def wire(canvas, name, box, own=()):
    """Draws a box once it is clear that it keeps its spacing from every other net on the layer."""
    if not canvas.clear(name, box, own):
        raise ValueError(f"{name} at {box} would meet another net")
    return canvas.box(name, box.left, box.bottom, box.right, box.top)


def edge(x, low, high):
    """A sliver just left of x, standing for the stub that a gutter drew up to its edge there."""
    return db.Box(x - 10, low, x, high)


def via_array(canvas, name, box):
    """Vias over the overlap of two wide wires, inside their enclosures."""
    canvas.via_fill(name, box.left + 55, box.bottom + 55, box.right - 55, box.top - 55)


def reachable(canvas, track, y):
    """A place along a Metal3 track from which Metal4 can run straight to height y, nearest the track's middle."""
    centre = track.center()
    for step in range(0, track.width() // 2 - WIRE // 2, 10):
        for x in (centre.x - step, centre.x + step):
            metal = db.Box(x - WIRE // 2, min(centre.y, y) - REACH, x + WIRE // 2, max(centre.y, y) + REACH)
            cut = db.Box(x - VIA // 2, centre.y - VIA // 2, x + VIA // 2, centre.y + VIA // 2)
            if canvas.clear("Metal4", metal) and canvas.clear("Via3", cut):
                return x
    raise ValueError(f"no straight Metal4 from the track at {track} to {y}")


def drop(canvas, track, y):
    """Metal4 from a Metal3 track straight down or up to height y, with Via3 on the track; returns the Metal4."""
    x = reachable(canvas, track, y)
    centre = track.center().y
    metal = wire(canvas, "Metal4", db.Box(x - WIRE // 2, min(centre, y) - REACH, x + WIRE // 2,
                                          max(centre, y) + REACH))
    canvas.via("Via3", x, centre)
    return metal


def instance_of(kind):
    return next(instance for instance, named in KINDS.items() if named == kind)


def corners(box):
    return box.left, box.bottom, box.right, box.top


def build(layout, name="ring_vco"):
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    macros = {kind: module.build(layout) for kind, module in CELLS.items()}
    nets = {instance: dict(zip(CELLS[kind].PORTS, connected)) for instance, kind, connected in INSTANCES}
    core = macros["ring_core"]
    place(canvas, core, "R0", core.box.left, core.box.bottom, nets[instance_of("ring_core")])

    # The core's supply columns between the ring and the bias block are its only risers taller than half the cell.
    half = core.box.height() // 2
    columns = {net: min((b for b in core.risers[net] if b.height() > half), key=lambda b: b.left)
               for net in ("vdd", "vss")}
    loads(canvas, macros, nets, columns)
    control(canvas, macros, nets, columns)
    return cell


def loads(canvas, macros, nets, columns):
    """The converters and dummies left of the ring, their wires to the ring nodes and the supply rails."""
    core = macros["ring_core"]
    top, bottom = core.box.top, core.box.bottom
    middle = (top + bottom) // 2
    instances = [instance for instance, kind in KINDS.items() if kind in LOADS]

    # RING EXITS
    # Each node leaves the spine at its nearer end and turns outwards in Metal5 over the ring's outer device rows,
    # the only Metal5 that the ring's capacitors leave free. A supply rail takes the outer edge of each band, and
    # the four wires are spaced evenly between the capacitors and the rail.
    ring = sorted({nets[instance][port] for instance in instances for port in ("inp", "inn")})
    spine = {net: core.risers[net][0] for net in ring}
    upper = {net for net in ring if top - spine[net].top < spine[net].bottom - bottom}
    east = max(column.right for column in columns.values())
    upper_band = lanes(canvas, "Metal5", core.box.left, east, middle, top)[-1]
    lower_band = lanes(canvas, "Metal5", core.box.left, east, bottom, middle)[0]
    rails = {"vdd": db.Box(0, upper_band[1] - RAIL, 0, upper_band[1]),
             "vss": db.Box(0, lower_band[0], 0, lower_band[0] + RAIL)}
    rising = sorted(upper, key=lambda n: (spine[n].top, spine[n].center().x))
    falling = sorted(set(ring) - upper, key=lambda n: (-spine[n].bottom, -spine[n].center().x))
    arrival = {}
    step = (rails["vdd"].bottom - upper_band[0] + SPACE) / (len(rising) + 1)
    for k, net in enumerate(rising, 1):
        arrival[net] = snap(upper_band[0] - SPACE + k * step, 10)
    step = (lower_band[1] + SPACE - rails["vss"].top) / (len(falling) + 1)
    for k, net in enumerate(falling, 1):
        arrival[net] = snap(lower_band[1] + SPACE - k * step, 10)

    # LOAD FLOORPLAN
    # converters outside, dummies inside, the lower half the mirror image of the upper
    height = macros["converter"].box.height()
    slots, outer = {}, set()
    for kind in LOADS:
        for half in (True, False):
            members = [i for i in instances if KINDS[i] == kind and (nets[i]["inp"] in upper) == half]
            outer.add(members[0])
            for k, instance in enumerate(members):
                if half:
                    slots[instance] = middle + (2 - k) * height - macros[kind].box.height()
                else:
                    slots[instance] = middle - (2 - k) * height

    def load(instance, left=0, insert=False):
        kind = KINDS[instance]
        turn = TURNS[(kind, nets[instance]["inp"] in upper)]
        return place(canvas, macros[kind], turn, left, slots[instance], nets[instance], insert)

    # LOAD GUTTER
    # The ring tracks take every other level, between the supplies, vnb and a shield on each side, so that every
    # node has two quiet neighbours; the two nodes on a level are mirror images.
    bias = nets[instance_of("ring_core")]["vnb"]
    shields = {net: f"~{net} shield" for net in rails}

    def level(kind, port):
        return [nets[instance][port] for instance in instances if KINDS[instance] == kind and instance in outer]

    order = [[shields["vss"]], level("converter", "inn"), ["vdd"], level("converter", "inp"), ["vss"],
             level("converter_dummy", "inn"), [bias], level("converter_dummy", "inp"), [shields["vdd"]]]
    tap = Port(bias, "left", middle - WIRE // 2, middle + WIRE // 2)
    converters = [i for i in instances if KINDS[i] == "converter"]
    dummies = [i for i in instances if KINDS[i] == "converter_dummy"]
    reach = [(net, arrival[net]) for net in ring] + [(net, rail.center().y) for net, rail in rails.items()]
    reach += [(shield, rail.center().y) for shield in shields.values() for rail in rails.values()]
    channel = gutter([p for i in converters for p in load(i)[1] if p.side == "right"],
                     [p for i in dummies for p in load(i)[1] if p.side == "left"] + [tap],
                     {"vdd": SUPPLY, "vss": SUPPLY}, order=order, reach=reach,
                     matched=[sorted(upper), sorted(set(ring) - upper)])
    dummy_left = core.box.left - GAP - macros["converter_dummy"].box.width()
    gutter_left = dummy_left - channel.size
    left = gutter_left - macros["converter"].box.width()
    outputs = {}
    for instance in converters:
        _, ports, _ = load(instance, left, insert=True)
        outputs.update({p.net: p for p in ports if p.net == nets[instance]["out"]})
    for instance in dummies:
        load(instance, dummy_left, insert=True)
    tracks = draw_gutter(canvas, channel, gutter_left)

    # RING WIRES
    # Every wire runs from the leftmost ring track in the gutter to the rightmost one in the spine, so that the
    # eight nodes carry the same length of Metal5.
    west = min(tracks[net].center().x for net in ring) - REACH
    east = max(spine[net].center().x for net in ring) + REACH
    for net in ring:
        y = arrival[net]
        riser = spine[net]
        if net in upper and riser.top < y + REACH:
            wire(canvas, "Metal4", db.Box(riser.left, riser.top - WIRE, riser.right, y + REACH), [riser])
        if net not in upper and riser.bottom > y - REACH:
            wire(canvas, "Metal4", db.Box(riser.left, y - REACH, riser.right, riser.bottom + WIRE), [riser])
        wire(canvas, "Metal5", db.Box(west, y - WIRE // 2, east, y + WIRE // 2))
        canvas.via("Via4", tracks[net].center().x, y)
        canvas.via("Via4", riser.center().x, y)

    # RAILS
    for net, rail in rails.items():
        column = columns[net]
        if column.bottom > rail.bottom or column.top < rail.top:
            column = wire(canvas, "Metal4", db.Box(column.left, min(column.bottom, rail.bottom), column.right,
                                                   max(column.top, rail.top)), [column])
        rail = wire(canvas, "Metal5", db.Box(left, rail.bottom, column.right, rail.top))
        via_array(canvas, "Via4", rail & column)
        via_array(canvas, "Via4", rail & tracks[net])
        via_array(canvas, "Via4", rail & tracks[shields[net]])
        canvas.label("Metal5", net, db.Box(left, rail.bottom, left + 1000, rail.top))

    # BIAS TO THE LOADS
    # vnb crosses the core along its middle, in the seam between the upper and lower delay cells.
    source = min(core.risers["vnb"], key=lambda b: b.left)
    x = source.center().x
    wire(canvas, "Metal3", db.Box(dummy_left, tap.low, x + REACH, tap.high), [edge(dummy_left, tap.low, tap.high)])
    canvas.via("Via3", x, middle)

    # OUTPUTS
    for net, port in outputs.items():
        canvas.label("Metal3", net, db.Box(left, port.low, left + 800, port.high))


def control(canvas, macros, nets, columns):
    """The band DAC and the V-to-I converter right of the bias block, and the input pins below them."""
    core, dac, vi = macros["ring_core"], macros["band_dac"], macros["vi_converter"]
    core_nets = nets[instance_of("ring_core")]
    dac_nets, vi_nets = nets[instance_of("band_dac")], nets[instance_of("vi_converter")]
    top, bottom, right = core.box.top, core.box.bottom, core.box.right

    # LINES OUT OF THE BIAS BLOCK
    # The bias block has no ports on its right side, so its nets and the supplies leave along lanes of Metal3 that
    # cross the whole block over its device rows.
    feeds = []
    for net, column in columns.items():
        free = [lane for lane in lanes(canvas, "Metal3", column.left, right, column.bottom, column.top)
                if lane[1] - lane[0] >= FEED]
        low, high = free[-1] if net == "vdd" else free[0]
        centre = (low + high) // 2
        feed = wire(canvas, "Metal3", db.Box(column.left, centre - FEED // 2, right, centre + FEED // 2))
        via_array(canvas, "Via3", feed & column)
        feeds.append(Port(net, "right", feed.bottom, feed.top))
    riser = {net: max(core.risers[net], key=lambda b: b.right) for net in ("itail", "vnb", "vcb", "ibias")}
    shared = ("itail", "vnb", "vcb")
    low, high = max(lanes(canvas, "Metal3", min(riser[n].left for n in shared), right,
                          max(riser[n].bottom for n in shared), min(riser[n].top for n in shared)),
                    key=lambda lane: lane[1] - lane[0])
    heights = {net: (low + high) // 2 + (k - 1) * 2 * (WIRE + SPACE) for k, net in enumerate(shared)}
    low, high = lanes(canvas, "Metal3", riser["ibias"].left, right, riser["ibias"].bottom, riser["ibias"].top)[0]
    heights["ibias"] = (low + high) // 2
    for net, y in heights.items():
        x = riser[net].center().x
        wire(canvas, "Metal3", db.Box(x - REACH, y - WIRE // 2, right, y + WIRE // 2))
        canvas.via("Via3", x, y)
        feeds.append(Port(core_nets[net], "right", y - WIRE // 2, y + WIRE // 2))

    # BAND DAC
    # The control cells stand level with the core's top; the strip left below them carries vnb and vcb.
    dac_bottom = top - dac.cell.bbox().top + dac.box.bottom
    vi_bottom = top - vi.cell.bbox().top + vi.box.bottom
    strip = {core_nets["vnb"]: bottom + WIRE + SPACE, core_nets["vcb"]: bottom + 2 * (WIRE + SPACE)}
    output, output_stub = opening(dac, "iout", "left")
    ports = place(canvas, dac, "R0", 0, dac_bottom, dac_nets, insert=False)[1]
    channel = gutter(feeds,
                     [p for p in ports if p.side == "left"]
                     + [Port(dac_nets["iout"], "left", output.low + dac_bottom, output.high + dac_bottom)]
                     + [Port(net, "left", y - WIRE // 2, y + WIRE // 2) for net, y in strip.items()],
                     {"vdd": SUPPLY, "vss": SUPPLY}, reach=[(core_nets["ibias"], bottom + REACH)])
    tracks = draw_gutter(canvas, channel, right)
    dac_left = right + channel.size
    dac_box, ports, dac_trans = place(canvas, dac, "R0", dac_left, dac_bottom, dac_nets, insert=True)
    canvas.box("Metal3", *corners(output_stub.transformed(dac_trans)))

    # V-TO-I CONVERTER
    reference, reference_stub = opening(dac, "vrp", "right")
    mirror, mirror_stub = opening(vi, "vrp", "left")
    vi_ports = place(canvas, vi, "R0", 0, vi_bottom, vi_nets, insert=False)[1]
    channel = gutter([p for p in ports if p.side == "right"]
                     + [Port(dac_nets["vrp"], "right", reference.low + dac_bottom, reference.high + dac_bottom)],
                     [p for p in vi_ports if p.side == "left"]
                     + [Port(vi_nets["vrp"], "left", mirror.low + vi_bottom, mirror.high + vi_bottom)],
                     {"vdd": SUPPLY, "vss": SUPPLY})
    draw_gutter(canvas, channel, dac_box.right)
    vi_left = dac_box.right + channel.size
    _, _, vi_trans = place(canvas, vi, "R0", vi_left, vi_bottom, vi_nets, insert=True)
    canvas.box("Metal3", *corners(reference_stub.transformed(dac_trans)))
    canvas.box("Metal3", *corners(mirror_stub.transformed(vi_trans)))

    # STRIP
    ends = {}
    for net, y in strip.items():
        targets = [(dac, dac_trans, port) for port, named in dac_nets.items() if named == net]
        targets += [(vi, vi_trans, port) for port, named in vi_nets.items() if named == net]
        for macro, trans, port in targets:
            track = min(macro.tracks[port], key=lambda b: b.bottom).transformed(trans)
            x = drop(canvas, track, y).center().x
            canvas.via("Via3", x, y)
            ends[net] = max(ends.get(net, x), x)
    for net, y in strip.items():
        wire(canvas, "Metal3", db.Box(dac_left, y - WIRE // 2, ends[net] + REACH, y + WIRE // 2),
             [edge(dac_left, y - WIRE // 2, y + WIRE // 2)])

    # INPUTS
    inputs = {net for net in PORTS if DIRECTIONS[net] == "in"}
    pins = {core_nets["ibias"]: tracks[core_nets["ibias"]]}
    for macro, trans, cell_nets in ((dac, dac_trans, dac_nets), (vi, vi_trans, vi_nets)):
        for port, net in cell_nets.items():
            if net in inputs:
                track = min(macro.tracks[port], key=lambda b: b.bottom).transformed(trans)
                pins[net] = drop(canvas, track, bottom + REACH)
    for net, box in pins.items():
        canvas.label("Metal4", net, db.Box(box.left, bottom, box.right, bottom + 800))


if __name__ == "__main__":
    layout = new_layout()
    top = build(layout)
    write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_vco.gds")
