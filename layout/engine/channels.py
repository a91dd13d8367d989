from collections import defaultdict

from .kit import ENDCAP, SPACE, VIA, WIRE, db, snap

REACH = VIA // 2 + ENDCAP  # a via's centre to the end of the metal around it
PITCH = 500  # stubs from both sides end 0.21 um apart on neighbouring tracks
PAD_LOW, PAD_HIGH = "~pads below", "~pads above"
PADS = {PAD_LOW: 340, PAD_HIGH: 340}  # a pad level keeps 0.55 um from the track next to it
PAD = 280  # half the length of a lifted pin's pad, 0.56 by 0.26 um for the minimum area


class Cycle(Exception):
    pass


def conflicts(pins):
    """Pairs of pins (index from below, index from above) of different nets whose stubs would meet."""
    pairs = []
    for i, (net_low, low_a, high_a, side_a) in enumerate(pins):
        if side_a != "low":
            continue
        for j, (net_high, low_b, high_b, side_b) in enumerate(pins):
            if side_b == "high" and net_low != net_high and low_a - SPACE < high_b and low_b - SPACE < high_a:
                pairs.append((i, j))
    return pairs


def constraints(pins):
    """Nets that must lie on a lower track than each net: pins are (net, low, high, side) with side "low" or "high"."""
    below = defaultdict(set)
    for i, j in conflicts(pins):
        below[pins[j][0]].add(pins[i][0])
    return below


def cycle(below, nets):
    """Nets on one cycle of the constraints, each below the next, or None."""
    state = {}

    def visit(net, path):
        state[net] = 1
        path.append(net)
        for lower in sorted(below.get(net, ())):
            if state.get(lower) == 1:
                return path[path.index(lower):]
            if lower not in state:
                found = visit(lower, path)
                if found:
                    return found
        state[net] = 2
        path.pop()
        return None

    for net in sorted(nets):
        if net not in state:
            found = visit(net, [])
            if found:
                return found[::-1]
    return None


def pack(pins, spans, order=None):
    """Tracks from the low edge up, each a list of nets whose spans do not meet."""
    below = constraints(pins)
    if order is not None:
        level = {net: i for i, track in enumerate(order) for net in track}
        for net, lower in below.items():
            for other in lower:
                if level[other] >= level[net]:
                    raise Cycle(f"{other} must lie below {net}")
        return [list(track) for track in order]
    remaining = set(spans)
    placed = set()
    tracks = []
    while remaining:
        ready = sorted((n for n in remaining if below[n] <= placed), key=lambda n: (spans[n][0], n))
        if not ready:
            raise Cycle("crossing constraints among " + ", ".join(sorted(remaining)))
        track, reach = [], None
        for net in ready:
            if reach is None or spans[net][0] > reach + SPACE:
                track.append(net)
                reach = spans[net][1]
        tracks.append(track)
        remaining -= set(track)
        placed |= set(track)
    return tracks


def arrange(pins, tracks, sequence):
    """The tracks with the sequence's nets moved onto tracks of their own, in order, from where the lowest of them
    lay; unchanged unless every net is present and the constraints still hold."""
    present = {net for track in tracks for net in track}
    if not set(sequence) <= present:
        return tracks
    start = min(i for i, track in enumerate(tracks) if set(track) & set(sequence))
    rest = [[net for net in track if net not in sequence] for track in tracks]
    below = [track for track in rest[:start] if track]
    above = [track for track in rest[start:] if track]
    candidate = below + [[net] for net in sequence] + above
    try:
        pack(pins, None, candidate)
    except Cycle:
        return tracks
    return candidate


def offsets(tracks, widths, margin_low, margin_high):
    """Centre of each track from the channel's low edge, and the channel's size."""
    if not tracks:
        return [], 0
    sizes = [max(widths.get(net, WIRE) for net in track) for track in tracks]
    centres = [margin_low]
    for previous, size in zip(sizes, sizes[1:]):
        centres.append(centres[-1] + snap(max(PITCH, (previous + size) / 2 + SPACE), 10))
    return centres, centres[-1] + margin_high


class Channel:
    """Stubs across the channel from both sides to one track per net along it.

    Horizontal: Metal2 stubs, Metal3 tracks, Via2. Vertical: Metal3 stubs, Metal4 tracks, Via3.
    Coordinates are "along" (the track direction) and "across".
    """

    LAYERS = {"horizontal": ("Metal2", "Metal3", "Via2", "Metal4", "Via3"),
              "vertical": ("Metal3", "Metal4", "Via3", "Metal5", "Via4")}

    def __init__(self, direction, widths=None):
        self.direction = direction
        self.stub, self.track, self.via, self.jog, self.jog_via = self.LAYERS[direction]
        self.pins = []  # (net, low, high, side, start, width)
        self.extra = defaultdict(list)  # net -> along positions the track must reach
        self.widths = widths or {}
        self.straight = set()
        self.matched = []  # groups of nets drawn equally long
        self.preferred = []  # sequences of nets to lay on neighbouring tracks, bottom up, where the constraints allow
        self.lifted = set()  # pins that land on a pad at the channel's edge and drop to their track in Metal4
        self.tracks = []
        self.centres = []

    def add(self, net, low, high, side, start, width=200):
        self.pins.append((net, low, high, side, start, width))

    def reach(self, net, along):
        self.extra[net].append(along)

    def nets(self):
        return sorted({p[0] for p in self.pins} | set(self.extra))

    def spans(self):
        spans = {}
        for net, low, high, _, _, _ in self.pins:
            if net in self.straight:
                continue
            a, b = spans.get(net, (low - 45, high + 45))
            spans[net] = (min(a, low - 45), max(b, high + 45))
        for net, places in self.extra.items():
            for along in places:
                a, b = spans.get(net, (along - REACH, along + REACH))
                spans[net] = (min(a, along - REACH), max(b, along + REACH))
        for group in self.matched:
            present = [net for net in group if net in spans]
            if present:
                low = min(spans[net][0] for net in present)
                high = max(spans[net][1] for net in present)
                for net in present:
                    spans[net] = (low, high)
        for net, (a, b) in list(spans.items()):
            if b - a < 800:
                middle = snap((a + b) / 2, 10)
                spans[net] = (middle - 400, middle + 400)
        return spans

    def route(self, margin_low=400, margin_high=400, order=None):
        self.lifted = set()
        while True:
            kept = [i for i, p in enumerate(self.pins) if p[0] not in self.straight and i not in self.lifted]
            pins = [self.pins[i][:4] for i in kept]
            try:
                self.tracks = pack(pins, self.spans(), order)
                break
            except Cycle:
                if order is not None:
                    raise
                self.lift(pins, kept)
        if order is None:
            for sequence in self.preferred:
                self.tracks = arrange(pins, self.tracks, sequence)
        sides = {self.pins[i][3] for i in self.lifted}
        if "low" in sides:
            self.tracks.insert(0, [PAD_LOW])
        if "high" in sides:
            self.tracks.append([PAD_HIGH])
        self.centres, self.size = offsets(self.tracks, self.widths | PADS, margin_low, margin_high)
        self.check_pads()
        self.check_straight()
        return self.size

    def lift(self, pins, kept):
        """Breaks one cycle of the constraints by lifting a pin from above that closes it."""
        below = constraints(pins)
        loop = cycle(below, {p[0] for p in pins})
        if loop is None:
            raise Cycle("the tracks cannot be ordered")
        edges = set(zip(loop, loop[1:] + loop[:1]))
        for i, j in conflicts(pins):
            if (pins[i][0], pins[j][0]) in edges:
                self.lifted.add(kept[j])
                return
        raise Cycle("a cycle with no pin to lift among " + ", ".join(loop))

    def check_pads(self):
        lifted = sorted((self.pins[i][3], (self.pins[i][1] + self.pins[i][2]) // 2, self.pins[i][0]) for i in self.lifted)
        for (side, along, net), (other_side, other_along, other) in zip(lifted, lifted[1:]):
            if side == other_side and net != other and other_along - along < 2 * PAD + SPACE:
                raise Cycle(f"the lifted pins of {net} and {other} are too close for their pads")

    def jogs(self, low_edge):
        """Drops of the lifted pins, on the layer above the tracks: (net, along, pad across, track across)."""
        places = {net: low_edge + self.centres[i] for i, track in enumerate(self.tracks) for net in track}
        found = []
        for i in sorted(self.lifted):
            net, low, high, side, _, _ = self.pins[i]
            pad = places[PAD_HIGH if side == "high" else PAD_LOW]
            found.append((net, (low + high) // 2, pad, places[net]))
        return found

    def check_straight(self):
        for net, low, high, _, _, _ in self.pins:
            if net not in self.straight:
                continue
            for other, low_b, high_b, _, _, _ in self.pins:
                if other != net and low_b - SPACE < high and low - SPACE < high_b:
                    raise Cycle(f"{net} runs straight across {other}")

    def point(self, along, across):
        return (along, across) if self.direction == "horizontal" else (across, along)

    def box(self, along_low, across_low, along_high, across_high):
        if self.direction == "horizontal":
            return db.Box(along_low, across_low, along_high, across_high)
        return db.Box(across_low, along_low, across_high, along_high)

    def draw(self, canvas, low_edge, high_edge=None):
        """Draws with the channel's low edge at low_edge (y for horizontal, x for vertical); returns track boxes."""
        spans = self.spans()
        across = {}
        for i, track in enumerate(self.tracks):
            for net in track:
                across[net] = low_edge + self.centres[i]
        boxes = {}
        for net, centre in across.items():
            if net in PADS:
                continue
            half = self.widths.get(net, WIRE) // 2
            a, b = spans[net]
            boxes[net] = self.box(a, centre - half, b, centre + half)
            canvas.box(self.track, *_corners(boxes[net]))
        drawn = []
        for index in sorted(self.lifted):
            net, low, high, side, start, _ = self.pins[index]
            along = (low + high) // 2
            _, _, pad, track = next(j for j in self.jogs(low_edge) if j[0] == net and j[1] == along)
            end = pad - REACH if pad > track else pad + REACH
            canvas.box(self.stub, *_corners(self.box(low, min(start, end), high, max(start, end))))
            canvas.box(self.track, *_corners(self.box(along - PAD, pad - WIRE // 2, along + PAD, pad + WIRE // 2)))
            canvas.via(self.via, *self.point(along, pad))
            canvas.box(self.jog, *_corners(self.box(along - WIRE // 2, min(pad, track) - REACH, along + WIRE // 2,
                                                    max(pad, track) + REACH)))
            for level in (pad, track):
                canvas.via(self.jog_via, *self.point(along, level))
        for index, (net, low, high, side, start, width) in enumerate(self.pins):
            if index in self.lifted:
                continue
            if net in self.straight:
                end = high_edge if side == "low" else low_edge
                canvas.box(self.stub, *_corners(self.box(low, min(start, end), high, max(start, end))))
                continue
            centre = across[net]
            half_track = self.widths.get(net, WIRE) // 2
            reach = max(REACH, half_track)
            end = centre + reach if side == "low" else centre - reach
            canvas.box(self.stub, *_corners(self.box(low, min(start, end), high, max(start, end))))
            inner = VIA // 2 if half_track <= REACH else half_track - 55
            # Stubs of one net that arrive from both sides within a spacing of each other are joined at the
            # track, and the second one's vias are left out.
            near = [d for d in drawn if d[0] == net and d[1] - SPACE < high and low - SPACE < d[2]]
            for _, other_low, other_high in near:
                canvas.box(self.stub, *_corners(self.box(min(low, other_low), centre - reach,
                                                         max(high, other_high), centre + reach)))
            if not near:
                canvas.via_fill(self.via, *_corners(self.box(low + 5, centre - inner, high - 5, centre + inner)))
            drawn.append((net, low, high))
        return boxes


def _corners(box):
    return box.left, box.bottom, box.right, box.top
