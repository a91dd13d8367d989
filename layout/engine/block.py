import json
import os
from dataclasses import dataclass, field
from pathlib import Path

from .channels import REACH, Channel
from .devices import GAP, Capacitor, Narrow, Resistor, Tap, Transistor, stack_gap
from .kit import SPACE, VIA, WIRE, Canvas, db, nm, snap

NARROW_FINGER = 0.3   # um; the PCell draws narrower fingers as dogbones

DESIGN = Path(os.environ.get("RING_VCO_DESIGN", Path(__file__).resolve().parents[2] / "design" / "ring_vco.json"))
ROW_GAP = 620  # NWell and implant clearance between rows
TIE_REACH = 15000  # LU.a and LU.b allow 20 um from any active to its well or substrate tie
HALO = 400
OUTER = 600


def sizes(cell, path=DESIGN):
    return json.loads(Path(path).read_text())["cells"][cell]["devices"]


def split(sizes, name, fingers):
    """Sizes of NAME_1, NAME_2, ... that share out the fingers of a device too long for ties at its ends to reach
    its middle; LVS merges the parts back in parallel."""
    size = sizes[name]
    if sum(fingers) != size["ng"] or min(fingers) < 1:
        raise ValueError(f"{name}: {fingers} do not add up to its {size['ng']} fingers")
    finger = size["w"] / size["ng"]
    return {f"{name}_{k}": dict(size, w=round(finger * count, 3), ng=count) for k, count in enumerate(fingers, 1)}


@dataclass
class Port:
    net: str
    side: str
    low: int
    high: int


@dataclass
class Macro:
    cell: object
    box: db.Box
    ports: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # Metal3 along the channels, by net
    risers: dict = field(default_factory=dict)  # Metal4 across them, by net


class Row:
    def __init__(self, block, gap):
        self.block, self.gap = block, gap
        self.parts = []

    def add(self, part, x=None, align=None, gap=None):
        part.prepare(self.block.layout)
        if part.kind in ("nmos", "pmos") and x is None and align is None:
            start = min((p.x + p.keep.left for p in self.parts if p.kind in ("nmos", "pmos")), default=None)
            ties = [p.x + p.keep.center().x for p in self.parts if p.kind in ("ptap", "ntap")]
            anchor = ties[-1] if ties else start
            if anchor is None:
                anchor = self._place(part, gap) + part.keep.left
            if self._place(part, gap) + part.keep.right - anchor > TIE_REACH:
                self.add(self.block.tie(part))
        if align is not None:
            x = align.x + align.keep.center().x - part.keep.center().x
            if self.parts:
                x = max(x, self._place(part, gap))
        elif x is not None:
            x = nm(x) - part.keep.left
        else:
            x = self._place(part, gap)
        part.x = snap(x, 10)
        self.parts.append(part)
        self.block.parts[part.name] = part
        return part

    def _place(self, part, gap):
        if not self.parts:
            return -part.keep.left
        previous = self.parts[-1]
        space = gap if gap is not None else GAP.get((previous.kind, part.kind), self.gap)
        return previous.x + previous.keep.right + space - part.keep.left

    def close(self):
        """Appends a tie where the last transistors lie too far from the last one."""
        devices = [p for p in self.parts if p.kind in ("nmos", "pmos")]
        if not devices:
            return
        ties = [p.x + p.keep.center().x for p in self.parts if p.kind in ("ptap", "ntap")]
        far = max(p.x + p.keep.right for p in devices)
        if not ties or far - ties[-1] > TIE_REACH:
            self.add(self.block.tie(devices[-1]))
        ties = [p.x + p.keep.center().x for p in self.parts if p.kind in ("ptap", "ntap")]
        for device in devices:
            left, right = device.x + device.keep.left, device.x + device.keep.right
            points = range(left, right + 500, 500)
            near = max(min(abs(t - min(x, right)) for t in ties) for x in points)
            if near > TIE_REACH + 4000:
                raise ValueError(f"{device.name} lies {near / 1000:g} um from its nearest well tie")

    def extent(self, name):
        return (min(getattr(p, name).bottom for p in self.parts), max(getattr(p, name).top for p in self.parts))


class Block:
    """Rows of parts with routing channels between them, Metal4 risers and capacitors above."""

    def __init__(self, layout, name, cell=None):
        self.layout = layout
        self.cell = cell if cell is not None else layout.create_cell(name)
        self.canvas = Canvas(self.cell)
        self.rows = []
        self.parts = {}
        self.capacitors = []
        self.exports = {}
        self.external = set()
        self.matched = []
        self.preferred = []
        self.widths = {}
        self.tracks = {}
        self.risers = {}
        self.ties = 0

    # DEVICES
    def row(self, gap=400):
        self.rows.append(Row(self, gap))
        return self.rows[-1]

    def transistor(self, name, sizes, nets, gate="down"):
        size = sizes[name]
        body = "vdd" if "pmos" in size["model"] else "vss"
        if nets[3] != body:
            raise ValueError(f"{name}: the body must be {body}, which its well or the substrate ties")
        kind = Narrow if size["w"] / size["ng"] < NARROW_FINGER else Transistor
        return kind(name, size["model"], size["w"], size["l"], size["ng"], nets, gate)

    def resistor(self, name, sizes, nets, **options):
        size = sizes[name]
        if nets[2] != "vss":
            raise ValueError(f"{name}: an rppd body is the substrate, vss")
        return Resistor(name, size["w"], size["l"], size.get("b", 0), nets, **options)

    def tap(self, name, kind, side, width=1.0):
        return Tap(name, kind, "vss" if kind == "ptap" else "vdd", side, width, 1.0)

    def tie(self, device):
        """A tie for the well or substrate of a transistor, on the side of its sources."""
        self.ties += 1
        kind = "ntap" if device.kind == "pmos" else "ptap"
        return self.tap(f"tie{self.ties}", kind, device.gate_side)

    def capacitor(self, name, sizes, nets, x, y=None, group=None, above=None, **options):
        """group: capacitors whose top-plate risers are drawn equally long, so their nets see the same wire.
        above: a capacitor stacked under this one, joined to it in Metal5 where the bottom plates share a net."""
        size = sizes[name]
        capacitor = Capacitor(name, size["w"], size["l"], nets, **options)
        capacitor.prepare(self.layout)
        capacitor.group, capacitor.below = group, above
        if above is not None:
            y = (above.place[1] + above.size[1] + stack_gap(above, capacitor)) / 1000
        capacitor.place = (nm(x), nm(y))
        self.capacitors.append(capacitor)
        return capacitor

    def span(self):
        """Left and right of the parts placed so far, in um."""
        box = db.Box()
        for part in self.parts.values():
            box += part.keep.moved(db.Vector(part.x, 0))
        return box.left / 1000, box.right / 1000

    def match(self, *nets):
        """Tracks of these nets, in any channel they share, span the same length."""
        self.matched.append(nets)

    def prefer(self, *nets):
        """Lays these nets on neighbouring tracks in this order, bottom up, where the crossings allow it."""
        self.preferred.append(nets)

    def export(self, net, *sides):
        self.exports.setdefault(net, set()).update(sides)

    # ROUTING
    def _pins(self):
        pins = []
        for r, row in enumerate(self.rows):
            for part in row.parts:
                for pin in part.pins:
                    channel = r if pin.side == "down" else r + 1
                    pins.append((channel, r, pin.moved(part.x, 0)))
        return pins

    def _edges(self):
        box = db.Box()
        for part in self.parts.values():
            box += part.feol.moved(db.Vector(part.x, 0))
            box += part.wiring.moved(db.Vector(part.x, 0))
        for capacitor in self.capacitors:
            box += capacitor.outline(*capacitor.place)
        return snap(box.left - HALO, 10), snap(box.right + HALO, 10)

    def _channels(self, pins, reach):
        channels = [Channel("horizontal", self.widths) for _ in range(len(self.rows) + 1)]
        for channel in channels:
            channel.matched, channel.preferred = self.matched, self.preferred
        for channel, _, pin in pins:
            side = "low" if pin.side == "up" else "high"
            channels[channel].add(pin.net, pin.low, pin.high, side, pin.start)
        for i, channel in enumerate(channels):
            present = set(channel.nets())
            for net, sides in self.exports.items():
                if net in present:
                    for side in sides:
                        channel.reach(net, self.left + REACH if side == "left" else self.right - REACH)
            for net, along in reach.get(i, []):
                channel.reach(net, along)
        return channels

    def _stack(self, channels):
        """Row bases and channel low edges, from the bottom up."""
        bases, lows, shifts = [], [], []
        count = len(self.rows)
        low = 0
        for r in range(count + 1):
            first, last = r == 0, r == count
            size = channels[r].route(OUTER if first else 400, OUTER if last else 400)
            if not channels[r].tracks:
                size = OUTER if first or last else 0
            lows.append(low)
            if last:
                top = low + size
                if count:
                    feol = bases[-1] + self.rows[-1].extent("feol")[1] + HALO
                    top = max(top, feol)
                shifts.append(0)
                self.height = snap(top, 10)
                break
            row = self.rows[r]
            route_low, _ = row.extent("wiring")
            feol_low, _ = row.extent("feol")
            base = low + size - route_low
            if first:
                base = max(base, HALO - feol_low)
            else:
                below = self.rows[r - 1]
                base = max(base, bases[-1] + below.extent("feol")[1] + ROW_GAP - feol_low)
            base = snap(base, 10)
            shifts.append((base + route_low - low - size) // 2 // 5 * 5)
            bases.append(base)
            low = base + row.extent("wiring")[1]
        return bases, lows, shifts

    def _track_y(self, channels, lows, shifts):
        places = {}
        for i, channel in enumerate(channels):
            for level, track in enumerate(channel.tracks):
                for net in track:
                    places.setdefault(net, []).append((i, lows[i] + shifts[i] + channel.centres[level]))
        return places

    def _clear(self, box, taken):
        grown = box.enlarged(db.Vector(SPACE - 1, SPACE - 1))
        return all(not grown.overlaps(other) for other in taken)

    def finish(self, ports=(), labels=()):
        """Routes and draws everything; returns the block as a macro with its ports on its edges."""
        for row in self.rows:
            row.close()
        self.left, self.right = self._edges()
        anchors, groups = self._capacitors()
        pins = self._pins()
        risers, targets = {}, {}
        for _ in range(12):
            reach = {}
            for net, (x, channel_set) in risers.items():
                for channel in channel_set:
                    reach.setdefault(channel, []).append((net, x))
            for anchor, channel in targets.items():
                reach.setdefault(channel, []).append((anchors[anchor].net, anchors[anchor].x))
            channels = self._channels(pins, reach)
            bases, lows, shifts = self._stack(channels)
            places = self._track_y(channels, lows, shifts)
            taken = [box for _, box in self._jogs(channels, lows, shifts)]
            fixed, new_targets = self._fixed(anchors, groups, places, self._jogs(channels, lows, shifts))
            taken += [box for _, box, _ in fixed] + [anchor.pad for anchor in anchors]
            columns = self._columns(ports, channels, lows, shifts, taken)
            new_risers = self._free(places, pins, taken + columns)
            if new_risers == risers and new_targets == targets:
                break
            risers, targets = new_risers, new_targets
        else:
            raise RuntimeError("risers did not settle")

        for base, row in zip(bases, self.rows):
            self._wells(row, base)
            for part in row.parts:
                part.draw(self.canvas, part.x, base)
        for i, channel in enumerate(channels):
            for k, (net, low, high, side, start, width) in enumerate(channel.pins):
                row = i - 1 if side == "low" else i
                channel.pins[k] = (net, low, high, side, bases[row] + start, width)
            for net, box in channel.draw(self.canvas, lows[i] + shifts[i]).items():
                self.tracks.setdefault(net, []).append(box)
        free = [(net, self._riser_box(net, x, [y for _, y in places[net]]), [y for _, y in places[net]])
                for net, (x, _) in risers.items()]
        for net, box, ys in fixed + free:
            self._riser(net, box, ys)
        return self._macro(ports, labels)

    def _capacitors(self):
        anchors, groups = [], []
        for capacitor in self.capacitors:
            if capacitor.below is not None and capacitor.below.bottom == capacitor.bottom:
                low, high = capacitor.below.metal5(), capacitor.metal5()
                self.canvas.box("Metal5", max(low.left, high.left), low.top, min(low.right, high.right), high.bottom)
            drawn = capacitor.draw(self.canvas, *capacitor.place)
            groups += [capacitor.group] + [None] * (len(drawn) - 1)
            anchors += drawn
        return anchors, groups

    def _jogs(self, channels, lows, shifts):
        jogs = []
        for i, channel in enumerate(channels):
            for net, x, pad, track in channel.jogs(lows[i] + shifts[i]):
                jogs.append((net, db.Box(x - WIRE // 2, min(pad, track) - REACH, x + WIRE // 2, max(pad, track) + REACH)))
        return jogs

    def _fixed(self, anchors, groups, places, jogs):
        """Risers from the capacitors to the nearest track of their nets, and the channel of each."""
        fixed, targets = [], {}
        for i, anchor in enumerate(anchors):
            choices = places.get(anchor.net)
            if not choices:
                raise ValueError(f"{anchor.net} has no track to meet its capacitor")
            channel, y = min(choices, key=lambda c: abs(c[1] - anchor.y))
            targets[i] = channel
            box = db.Box(anchor.x - WIRE // 2, min(y, anchor.y) - REACH, anchor.x + WIRE // 2, max(y, anchor.y) + REACH)
            fixed.append((anchor.net, box, [y]))
        for group in {g for g in groups if g}:
            members = [i for i, g in enumerate(groups) if g == group]
            low = min(fixed[i][1].bottom for i in members)
            high = max(fixed[i][1].top for i in members)
            for i in members:
                net, box, ys = fixed[i]
                fixed[i] = (net, db.Box(box.left, low, box.right, high), ys)
        pads = [(anchor.net, anchor.pad) for anchor in anchors]
        for i, (net, box, _) in enumerate(fixed):
            for other, other_box in [(n, b) for n, b, _ in fixed[i + 1:]] + jogs + pads:
                if net != other and not self._clear(box, [other_box]):
                    raise ValueError(f"the capacitor riser of {net} meets Metal4 of {other}")
        return fixed, targets

    def _columns(self, ports, channels, lows, shifts, taken):
        """Metal4 that risers must leave free: a column from the track of each port that lies in one channel only,
        with tracks of other nets on both sides along its level, to the nearer of the block's bottom and top, so
        that the level above can reach the port."""
        columns = []
        for net in ports:
            present = [i for i, channel in enumerate(channels) if net in channel.nets()]
            if net in self.exports or len(present) != 1:
                continue
            i = present[0]
            channel = channels[i]
            level = next(k for k, track in enumerate(channel.tracks) if net in track)
            spans = channel.spans()
            low, high = spans[net]
            others = [spans[other] for other in channel.tracks[level] if other != net]
            if not any(b < low for _, b in others) or not any(a > high for a, _ in others):
                continue
            y = lows[i] + shifts[i] + channel.centres[level]
            bottom, top = (0, y + REACH) if y < self.height - y else (y - REACH, self.height)
            middle = snap((low + high) / 2, 10)
            for step in range(0, (high - low) // 2 - REACH, 10):
                box = next((b for b in (db.Box(x - WIRE // 2, bottom, x + WIRE // 2, top)
                                        for x in (middle - step, middle + step)) if self._clear(b, taken)), None)
                if box is not None:
                    columns.append(box)
                    break
        return columns

    def _free(self, places, pins, taken):
        """A Metal4 riser for each net with tracks in more than one channel, as near its pins' median as it fits."""
        centres = {}
        for _, _, pin in pins:
            centres.setdefault(pin.net, []).append((pin.low + pin.high) // 2)
        risers = {}
        for net in sorted(places):
            if net in self.external or len(places[net]) < 2:
                continue
            ys = [y for _, y in places[net]]
            middle = sorted(centres.get(net, [(self.left + self.right) // 2]))
            preferred = snap(middle[len(middle) // 2], 10)
            choice = None
            for step in range(0, self.right - self.left, 10):
                for x in (preferred + step, preferred - step):
                    box = self._riser_box(net, x, ys)
                    if self.left + HALO <= box.left and box.right <= self.right - HALO and self._clear(box, taken):
                        choice = (x, box)
                        break
                if choice:
                    break
            if choice is None:
                raise ValueError(f"no room for a Metal4 riser of {net}")
            taken.append(choice[1])
            risers[net] = (choice[0], {c for c, _ in places[net]})
        return risers

    def _riser_box(self, net, x, ys):
        half = self.widths.get(net, WIRE) // 2
        reach = max(REACH, half)
        return db.Box(x - half, min(ys) - reach, x + half, max(ys) + reach)

    def _riser(self, net, box, ys):
        half = self.widths.get(net, WIRE) // 2
        reach = max(REACH, half)
        box = db.Box(box.left, min(box.bottom, min(ys) - reach), box.right, max(box.top, max(ys) + reach))
        self.canvas.box("Metal4", box.left, box.bottom, box.right, box.top)
        for y in ys:
            inner = VIA // 2 if half <= REACH else half - 55
            self.canvas.via_fill("Via3", box.left + 35, y - inner, box.right - 35, y + inner)
        self.risers.setdefault(net, []).append(box)

    def _macro(self, ports, labels):
        box = db.Box(self.left, 0, self.right, self.height)
        for capacitor in self.capacitors:
            box += capacitor.outline(*capacitor.place).enlarged(db.Vector(HALO, HALO))
        self.box = db.Box(self.left, min(0, box.bottom), self.right, box.top)
        macro = Macro(self.cell, self.box, tracks=self.tracks, risers=self.risers)
        for net, sides in self.exports.items():
            for track in self.tracks.get(net, []):
                for side in sides:
                    if (side == "left" and track.left <= self.left + REACH) or (
                            side == "right" and track.right >= self.right - REACH):
                        macro.ports.append(Port(net, side, track.bottom, track.top))
        for net in list(ports) + list(labels):
            self.label(net, macro)
        return macro

    def _wells(self, row, base):
        wells = [p for p in row.parts if p.kind in ("pmos", "ntap")]
        if wells:
            hull = db.Box()
            for part in wells:
                hull += part.nwell.moved(db.Vector(part.x, base))
            self.canvas.box("NWell", hull.left, hull.bottom, hull.right, hull.top)
            # The deck grows nBuLay 1 um inside any NWell over 3 um wide; a tie's own nBuLay that only partly
            # meets it leaves slivers (NBL.a), so one rectangle covers both.
            generated = hull.enlarged(db.Vector(-1000, -1000))
            if hull.width() > 3000 and hull.height() > 3000:
                buried = generated
                for part in wells:
                    if part.kind == "ntap":
                        buried += part.buried.moved(db.Vector(part.x, base))
                self.canvas.box("nBuLay", buried.left, buried.bottom, buried.right, buried.top)
        run = []
        for part in row.parts + [None]:
            if part is not None and part.kind == "pmos":
                run.append(part)
                continue
            if len(run) > 1:
                hull = db.Box()
                for member in run:
                    hull += member.implant.moved(db.Vector(member.x, base))
                self.canvas.box("pSD", hull.left, hull.bottom, hull.right, hull.top)
            run = []

    def label(self, net, macro=None):
        choices = []
        for port in sorted(macro.ports if macro else [], key=lambda p: p.side != "right"):
            if port.net == net:
                edge = self.right if port.side == "right" else self.left
                inner = edge - 800 if port.side == "right" else edge + 800
                choices.append(("Metal3", db.Box(min(edge, inner), port.low, max(edge, inner), port.high)))
        for box in self.tracks.get(net, []):
            length = min(800, box.width())
            choices.append(("Metal3", db.Box(box.left, box.bottom, box.left + length, box.top)))
        for box in self.risers.get(net, []):
            length = min(800, box.height())
            choices.append(("Metal4", db.Box(box.left, box.bottom, box.right, box.bottom + length)))
        if not choices:
            raise ValueError(f"nothing of {net} to label")
        metal, box = choices[0]
        self.canvas.label(metal, net, box)


def write(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
