from dataclasses import dataclass

from .kit import (CONTACT, ENDCAP, LIBRARY, MIM_METAL5, SPACE, TOP_VIA, TOP_VIA_TOPMETAL, TOPMETAL_SPACE,
                  TOPMETAL_WIDTH, VIA, VIA_SPACE, WIDE_SPACE, Canvas, db, device_extent, snap)

ISLAND = 720  # Metal5 under the TopVia1, 0.15 um around it and room for four Via4

FEOL = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "SalBlock", "EXTBlock", "PolyRes", "Substrate"]
WIRING = ["Metal1", "Metal2", "Via1", "GatPoly"]
KEEP = {"nmos": ["Activ", "GatPoly", "Metal1"], "pmos": ["Activ", "GatPoly", "Metal1"], "ptap": ["Activ", "pSD"],
        "ntap": ["Activ"], "rppd": FEOL + ["Metal1"]}
GAP = {("rppd", "rppd"): 450}


@dataclass
class Pin:
    net: str
    low: int  # extent across the stub
    high: int
    start: int  # far end of the stub, inside the part
    side: str  # "down" or "up"

    def moved(self, dx, dy):
        return Pin(self.net, self.low + dx, self.high + dx, self.start + dy, self.side)


class Part:
    """A device placed in a row: draws itself with its core's lower left at (x, y) and gives its pins."""

    kind = ""

    def prepare(self, layout):
        scratch = layout.create_cell(f"scratch_{self.name}")
        self.pins = self.draw(Canvas(scratch), 0, 0)
        self.keep = device_extent(layout, scratch, KEEP[self.kind])
        self.wiring = device_extent(layout, scratch, WIRING)
        self.feol = device_extent(layout, scratch, FEOL) + self.extra_feol(layout, scratch)
        self.nwell = device_extent(layout, scratch, ["NWell"])
        self.buried = device_extent(layout, scratch, ["nBuLay"])
        self.implant = device_extent(layout, scratch, ["pSD"])
        layout.delete_cell(scratch.cell_index())

    def extra_feol(self, layout, scratch):
        return db.Box()


def _strips(layout, device, trans=db.Trans()):
    index = layout.find_layer(8, 0)
    boxes = {(b.left, b.bottom, b.right, b.top) for b in (s.box for s in device.shapes(index).each() if s.is_box())}
    return sorted(db.Box(*b).transformed(trans) for b in boxes)


def _column(canvas, name, x, y0, y1):
    """Vias along x from y0 to y1 (the metal ends); returns the via centres."""
    pitch = VIA + VIA_SPACE
    count = max(1, (y1 - y0 - 2 * ENDCAP - VIA + VIA_SPACE) // pitch)
    first = snap((y0 + y1 - (count - 1) * pitch) / 2, 5)
    centres = [first + i * pitch for i in range(count)]
    for y in centres:
        canvas.via(name, x, y)
    return centres


class Transistor(Part):
    def __init__(self, name, model, w, l, ng, nets, gate="down"):
        self.name, self.model = name, model
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.drain, self.gate_net, self.source, self.body = nets
        finger = w / ng
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{name}: a finger of {finger:g} um gets no contacts; use a multiple of 10 nm")
        self.parameters = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(int(ng))}
        self.gate_side = gate

    def draw(self, canvas, x, y):
        layout = canvas.layout
        device = canvas.pcell(self.kind, self.parameters, x, y)
        active = device_extent(layout, device, ["Activ"]).moved(db.Vector(x, y))
        strips = _strips(layout, device, db.Trans(x, y))
        fingers = sorted({(b.left, b.right) for b in (s.box for s in device.shapes(layout.find_layer(5, 0)).each())})
        away = "up" if self.gate_side == "down" else "down"
        pins = []
        drains = []
        for i, strip in enumerate(strips):
            centre = strip.center().x
            half = max(105, -(-90000 // strip.height() // 10) * 5)  # M1.d on short fingers
            canvas.box("Metal1", centre - half, strip.bottom, centre + half, strip.top)
            vias = _column(canvas, "Via1", centre, strip.bottom, strip.top)
            net, side = (self.source, self.gate_side) if i % 2 == 0 else (self.drain, away)
            if i % 2:
                drains.append(centre)
            start = vias[-1] + VIA // 2 + ENDCAP if side == "down" else vias[0] - VIA // 2 - ENDCAP
            pins.append(Pin(net, centre - 100, centre + 100, start, side))

        if self.gate_side == "down":
            edge, sign = active.bottom, -1
        else:
            edge, sign = active.top, 1
        centre_y = edge + sign * 400
        bar = sorted((edge + sign * 250, edge + sign * 550))
        left = min(fingers[0][0] + x, min(drains) - 150)
        right = max(fingers[-1][1] + x, max(drains) + 150)
        canvas.box("GatPoly", left, bar[0], right, bar[1])
        for low, high in fingers:
            canvas.box("GatPoly", low + x, edge + sign * 180, high + x, edge + sign * 550)
        for centre in drains:
            canvas.box("Cont", centre - CONTACT // 2, centre_y - CONTACT // 2, centre + CONTACT // 2, centre_y + CONTACT // 2)
            canvas.box("Metal1", centre - 145, centre_y - 170, centre + 145, centre_y + 170)
            canvas.via("Via1", centre, centre_y)
            start = centre_y - sign * (VIA // 2 + ENDCAP)
            pins.append(Pin(self.gate_net, centre - 100, centre + 100, start, self.gate_side))
        return pins



class Narrow(Transistor):
    """A device with fingers under 0.3 um, which the PCell draws as a dogbone whose poly ends short of the gate stubs."""

    def draw(self, canvas, x, y):
        pins = super().draw(canvas, x, y)
        device = canvas.layout.create_cell(self.kind, LIBRARY, self.parameters)
        active = device_extent(canvas.layout, device, ["Activ"])
        poly = device_extent(canvas.layout, device, ["GatPoly"])
        if self.gate_side == "up":
            canvas.box("GatPoly", x + poly.left, y + poly.top - 50, x + poly.right, y + active.top + 180)
        else:
            canvas.box("GatPoly", x + poly.left, y + active.bottom - 180, x + poly.right, y + poly.bottom + 50)
        return pins


class Tap(Part):
    def __init__(self, name, kind, net, side, w=1.0, l=1.0):
        self.name, self.kind, self.net, self.side = name, kind, net, side
        self.parameters = {"w": f"{w:g}u", "l": f"{l:g}u"}
        self.size = (round(w * 1000), round(l * 1000))

    def draw(self, canvas, x, y):
        canvas.pcell(f"{self.kind}1", self.parameters, x, y)
        width, height = self.size
        centre = snap(x + width / 2, 10)
        vias = _column(canvas, "Via1", centre, y + 80, y + height - 80)
        if self.side == "down":
            start = vias[-1] + VIA // 2 + ENDCAP
        else:
            start = vias[0] - VIA // 2 - ENDCAP
        return [Pin(self.net, centre - 100, centre + 100, start, self.side)]

    def extra_feol(self, layout, scratch):
        if self.kind != "ntap":
            return db.Box()
        # NBL.e keeps the tie's buried layer 1 um from N+ of other nets, beyond the row gap.
        return device_extent(layout, scratch, ["nBuLay"]).enlarged(db.Vector(400, 400))


class Resistor(Part):
    kind = "rppd"

    def __init__(self, name, w, l, b, nets, flat=False, sides=("down", "down")):
        self.name = name
        self.positive, self.negative, self.body = nets
        self.parameters = {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(int(b))}
        self.flat, self.sides = flat, sides

    def draw(self, canvas, x, y):
        layout = canvas.layout
        rotation = 1 if self.flat else 0
        probe = layout.create_cell("rppd", "SG13_dev", self.parameters)
        body = device_extent(layout, probe, ["PolyRes"], db.Trans(rotation, False, 0, 0))
        trans = db.Trans(rotation, False, x - body.left, y - body.bottom)
        canvas.pcell("rppd", self.parameters, trans.disp.x, trans.disp.y, rotation)
        index = layout.find_layer(8, 2)
        pads = sorted((s.box.transformed(trans) for s in probe.shapes(index).each()),
                      key=lambda b: (b.center().x, b.center().y) if self.flat else (b.center().y, b.center().x))
        middle = body.moved(trans.disp).center()
        nets = (self.positive, self.negative)
        pins = []
        stacked = len(pads) == 2 and pads[0].left - SPACE < pads[1].right and pads[1].left - SPACE < pads[0].right
        for i, (pad, net) in enumerate(zip(pads, nets)):
            centre = pad.center()
            canvas.via("Via1", centre.x, centre.y)
            if self.flat and stacked:
                side = "down" if centre.y == min(p.center().y for p in pads) else "up"
            elif self.flat:
                side = self.sides[i]
            else:
                side = "down" if centre.y < middle.y else "up"
            start = centre.y + (VIA // 2 + ENDCAP) * (1 if side == "down" else -1)
            pins.append(Pin(net, centre.x - 100, centre.x + 100, start, side))
        return pins


@dataclass
class Anchor:
    net: str
    x: int
    y: int
    pad: db.Box  # Metal4 already drawn at the via


class Capacitor:
    """A cmim with a TopMetal1 tab to a Metal5 island on one side and Via4 under its plate margin."""

    def __init__(self, name, w, l, nets, tab="right", along=0.5, plate="bottom", offset=0.0):
        self.name = name
        self.offset = round(offset * 1000)
        self.top, self.bottom = nets
        self.parameters = {"w": f"{w:g}u", "l": f"{l:g}u"}
        self.size = (round(w * 1000), round(l * 1000))
        self.tab, self.along, self.plate = tab, along, plate

    def prepare(self, layout):
        probe = layout.create_cell("cmim", "SG13_dev", self.parameters)
        self.top_plate = device_extent(layout, probe, ["TopMetal1"])

    def metal5(self):
        x, y = self.place
        width, height = self.size
        return db.Box(x - MIM_METAL5, y - MIM_METAL5, x + width + MIM_METAL5, y + height + MIM_METAL5)

    def outline(self, x, y):
        width, height = self.size
        box = db.Box(x - MIM_METAL5, y - MIM_METAL5, x + width + MIM_METAL5, y + height + MIM_METAL5)
        reach = 2300 + self.offset
        if self.tab == "right":
            box += db.Box(x + width, y, x + width + reach, y + height)
        else:
            box += db.Box(x - reach, y, x, y + height)
        return box

    def draw(self, canvas, x, y):
        width, height = self.size
        canvas.pcell("cmim", self.parameters, x, y)
        sign = 1 if self.tab == "right" else -1
        side = x + width if self.tab == "right" else x
        half_tab = TOPMETAL_WIDTH // 2
        plate = self.top_plate.moved(db.Vector(x, y))
        low, high = max(plate.bottom, y) + half_tab, min(plate.top, y + height) - half_tab
        middle = snap(low + (high - low) * self.along, 10) if self.along < 1 else high
        island_near = side + sign * (MIM_METAL5 + SPACE + self.offset)
        island_far = island_near + sign * ISLAND
        island_centre = (island_near + island_far) // 2
        canvas.box("Metal5", island_near, middle - ISLAND // 2, island_far, middle + ISLAND // 2)
        half = TOP_VIA // 2
        canvas.box("TopVia1", island_centre - half, middle - half, island_centre + half, middle + half)
        inner = plate.right - TOPMETAL_WIDTH if sign > 0 else plate.left + TOPMETAL_WIDTH
        canvas.box("TopMetal1", inner, middle - half_tab, island_centre + sign * (half + TOP_VIA_TOPMETAL),
                   middle + half_tab)
        canvas.via_fill("Via4", min(island_near, island_far) + 55, middle - 305, max(island_near, island_far) - 55,
                        middle + 305)
        pad = canvas.box("Metal4", island_near, middle - ISLAND // 2, island_far, middle + ISLAND // 2)
        anchors = [Anchor(self.top, island_centre, middle, pad)]
        if self.plate is None:
            return anchors

        centre = snap(x + width / 2, 10)
        edge = y - MIM_METAL5 if self.plate == "bottom" else y + height
        low, high = edge + 100, edge + MIM_METAL5 - 100
        canvas.via_fill("Via4", centre - 400, low + 5, centre + 400, high - 5)
        pad = canvas.box("Metal4", centre - 450, low - ENDCAP, centre + 450, high + ENDCAP)
        anchors.append(Anchor(self.bottom, centre, (low + high) // 2, pad))
        return anchors


def stack_gap(lower, upper):
    """MIM to MIM distance of two stacked capacitors, so their TopMetal1 plates keep their spacing, and their
    Metal5 plates too where the bottom plates differ."""
    overhang = (lower.top_plate.top - lower.size[1]) - upper.top_plate.bottom
    plates = 2 * MIM_METAL5 + (0 if lower.bottom == upper.bottom else WIDE_SPACE)
    return max(plates, snap(TOPMETAL_SPACE + overhang + 5, 10))
