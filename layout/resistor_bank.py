"""Resistor bank"""

import importlib.util
import math
import os
import re
import sys
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit

# Read the sizes and the nets through the cell schematic's writer, so the layout
# and the schematic take the same resistors through the same reader and checks.
_spec = importlib.util.spec_from_file_location(
    "resistor_bank_schematic", os.path.join(HERE, os.pardir, "generator", "cells.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

CELL = "resistor_bank"
DEVICES, PORTS = schematic.CELLS[CELL]
MODEL = "rppd"
SUBSTRATE = "vss"
DUMMY = "dummy"
POLYRES = (128, 0)

# Kinds from the top of the bank down, each with its P and N device and the way its
# strips lie. Lying strips run across the bank's axis and stack upwards; standing
# strips stand side by side, P left of the axis and N right of it.
FLOOR = (("RCM1", ("RCM1P", "RCM1N"), "lying"),
         ("Rz", ("RZP", "RZN"), "standing"),
         ("Rf", ("RFP", "RFN"), "standing"),
         ("RCM2", ("RCM2P", "RCM2N"), "lying"))

# rppd PCell: least size, Metal1 heads beyond the body's ends and inset from its sides,
# implant beyond the ends and salicide block beside the body, in um
LEAST_SIZE = 0.5
HEAD_NEAR = 0.13
HEAD_FAR = 0.43
HEAD_INSET = 0.02
IMPLANT_END = 0.61
BLOCK_SIDE = 0.2

# strips, Metal2 columns beside lying strips, tracks beyond standing ones, and the ring
STRIP_GAP = 1.0
COLUMN = 0.6
COLUMN_GAP = 0.3
COLUMN_SPACE = 0.4
CHANNEL_GAP = 0.4
TRACK_LEAST = 0.8
TRACK_MOST = 2.0
RING_GAP = 1.0
METAL_GAP = 0.4
PIN = 0.5

# Via1 pitch in arrays of more than three cuts each way (V1.b1)
VIA1_SPACE_ARRAY = 0.29


@dataclass
class Resistor:
    name: str
    kind: str
    side: str
    nodes: list
    w: float
    l: float

    @property
    def segments(self):
        return len(self.nodes) - 1

    def ends(self):
        return self.nodes[0], self.nodes[-1]


@dataclass
class Strip:
    device: str
    kind: str
    segment: int
    x: float
    y: float
    w: float
    l: float
    lying: bool
    ends: tuple

    def body(self):
        if self.lying:
            return (self.x, self.y, self.x + self.l, self.y + self.w)
        return (self.x, self.y, self.x + self.w, self.y + self.l)


@dataclass
class Piece:
    """A link between two segments of a lying chain, or an escape from one of its ends to a channel"""
    role: str
    device: Resistor
    side: str
    rows: list
    span: tuple
    net: str
    column: int = 0


@dataclass
class Ring:
    inner: tuple

    def outer(self, side):
        return self.inner[0] - guard_ring.WIDTH if side == "L" else self.inner[2] + guard_ring.WIDTH

    def middle(self, side):
        return self.inner[0] - guard_ring.WIDTH / 2 if side == "L" else self.inner[2] + guard_ring.WIDTH / 2


@dataclass
class Plan:
    """Strips and wires of the bank, with the wire and Via1 in series with each resistor"""
    strips: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    cuts: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    series: dict = field(default_factory=dict)
    arrays: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    ring: Ring = None

    def wire(self, layer, box, net):
        self.wires.append((layer, tuple(kit.snap(value) for value in box), net))

    def cut(self, box, net, device):
        box = tuple(kit.snap(value) for value in box)
        xs, ys = cut_centres(*box)
        self.cuts.append((box, net))
        self.arrays.setdefault(device.name, []).append(len(xs) * len(ys))

    def run(self, device, layer, length):
        lengths = self.series.setdefault(device.name, {})
        lengths[layer] = lengths.get(layer, 0.0) + abs(length)


def whole_10nm(length, up):
    steps = length / (2 * kit.GRID)
    return (math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * 2 * kit.GRID


def other(side):
    return "R" if side == "L" else "L"


def pattern(segments):
    """Row order of the P (A) and N (B) segments between the dummies"""
    return "ABBA" * (segments // 2) + "AB" * (segments % 2)


def track_width(w):
    return min(TRACK_MOST, max(TRACK_LEAST, whole_10nm(w, up=False)))


def cut_centres(x1, y1, x2, y2):
    """Via1 centres that fill a box, over spans of whole 10 nm so that no pitch drifts by a grid step"""
    def along(start, stop, space):
        start, stop = start + kit.VIA1_END, stop - kit.VIA1_END
        return kit.cut_positions(start, start + whole_10nm(stop - start, up=False), kit.VIA1, space)

    xs, ys = along(x1, x2, kit.VIA1_SPACE), along(y1, y2, kit.VIA1_SPACE)
    if len(xs) > 3 and len(ys) > 3:
        ys = along(y1, y2, VIA1_SPACE_ARRAY)
    return xs, ys


# Sizes and nets

def micron(text, name):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise ValueError(f"{name} has the size {text!r}, not one in um")
    return float(match.group(1))


def chain_of(name, lines):
    """Nets along a resistor's segments in the schematic, with the sizes of its segments"""
    nodes, sizes = [], set()
    for line in lines.splitlines():
        words = line.split()
        first, second, body, model = words[1:5]
        if model != MODEL:
            raise ValueError(f"{name} is a {model}, not an {MODEL}")
        if body != SUBSTRATE:
            raise ValueError(f"{name} has its body on {body}, not on {SUBSTRATE}")
        if nodes and nodes[-1] != first:
            raise ValueError(f"the segments of {name} are not joined in series")
        nodes += [second] if nodes else [first, second]
        values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        sizes.add((kit.snap(micron(values.get("w", ""), name)), kit.snap(micron(values.get("l", ""), name))))
    return nodes, sizes


def check_size(sizing, kind, part):
    for what, value in (("width", part["w"]), ("length", part["l"])):
        if value < LEAST_SIZE - 1e-9:
            raise ValueError(f"sizing file {sizing} gives {kind} a {what} of {value:g} um, "
                             f"under the rppd PCell's {LEAST_SIZE:g} um")
        if abs(kit.snap(value) - value) > 1e-6:
            raise ValueError(f"sizing file {sizing} gives {kind} a {what} of {value:g} um, off the 5 nm grid")


def resistors_of(sizing):
    """The bank's resistors with their sizes, each chain of nets starting at the end that faces the middle"""
    transistors, parts = schematic.read_sizing(sizing)
    lines = schematic.device_lines(transistors, parts, sizing)
    listed = [name for _, pair, _ in FLOOR for name in pair]
    if sorted(listed) != sorted(DEVICES):
        raise ValueError(f"the floor plan holds {' '.join(listed)}, not the cell's {' '.join(DEVICES)}")

    resistors = {}
    for kind, pair, lie in FLOOR:
        part = parts[kind]
        check_size(sizing, kind, part)
        if lie == "standing" and part["count"] != 1:
            raise ValueError(f"sizing file {sizing} gives {kind} {part['count']} segments; "
                             "the bank stands it as one strip a side")
        w, l = kit.snap(part["w"]), kit.snap(part["l"])
        for name, side in zip(pair, "PN"):
            nodes, sizes = chain_of(name, lines[name])
            if len(nodes) - 1 != part["count"] or sizes != {(w, l)}:
                raise ValueError(f"the schematic's {name} differs from the sizing's {kind}")
            resistors[name] = Resistor(name, kind, side, nodes, w, l)
    orient(resistors)
    return resistors


def orient(resistors):
    """Turns each chain so that it starts at the end that faces the bank's middle

    A lying kind starts at the end that it shares with the standing kind next to it.
    A standing kind starts at its lower end: the one it shares with a lying kind
    below it, or else the one it does not share with a lying kind above it.
    """
    def shared(name, neighbour):
        common = set(resistors[name].ends()) & set(resistors[neighbour].ends())
        if len(common) != 1:
            raise ValueError(f"{name} and {neighbour} share {len(common)} ends, not one")
        return common.pop()

    def start(name, net):
        if resistors[name].nodes[0] != net:
            resistors[name].nodes.reverse()

    last = len(FLOOR) - 1
    for index, (kind, pair, lie) in enumerate(FLOOR):
        for side, name in enumerate(pair):
            if lie == "lying":
                start(name, shared(name, FLOOR[1 if index == 0 else index - 1][1][side]))
            elif index < last and FLOOR[index + 1][2] == "lying":
                start(name, shared(name, FLOOR[index + 1][1][side]))
            else:
                upper = shared(name, FLOOR[index - 1][1][side])
                start(name, next(net for net in resistors[name].ends() if net != upper))
        if lie == "lying" and resistors[pair[0]].nodes[-1] != resistors[pair[1]].nodes[-1]:
            raise ValueError(f"{pair[0]} and {pair[1]} end on {resistors[pair[0]].nodes[-1]} and "
                             f"{resistors[pair[1]].nodes[-1]}, not on one net that a bus can join")


# Floor plan

class Lying:
    """P and N segments lying across the axis, common-centroid, between a dummy row at each end.

    P's chain starts on the left and N's on the right, and each chain turns at every
    segment, so its links alternate sides. Each link, and each escape from a chain's
    end to a channel, runs on a Metal2 column beside the heads, and P's and N's
    pieces of one role take the same column on opposite sides.
    """

    def __init__(self, kind, pair, inward):
        self.kind, self.pair, self.inward = kind, pair, inward
        self.w, self.l, self.segments = pair[0].w, pair[0].l, pair[0].segments
        self.pitch = kit.snap(self.w + STRIP_GAP)
        self.order = "D" + pattern(self.segments) + "D"
        self.left = kit.snap(-self.l / 2)
        self.right = kit.snap(self.left + self.l)
        self.pieces = self.route()

    def height(self):
        return (len(self.order) - 1) * self.pitch + self.w

    def chains(self):
        """Rows of each resistor's segments from its inner end, with the side of each segment's inner head"""
        for device, letter, start in ((self.pair[0], "A", "L"), (self.pair[1], "B", "R")):
            rows = sorted((k for k, c in enumerate(self.order) if c == letter), reverse=self.inward > 0)
            sides = [start if k % 2 == 0 else other(start) for k in range(len(rows))]
            yield device, rows, sides

    def route(self):
        """Every link and escape, each role on the first column where neither of its two pieces meets another"""
        roles = {}
        for device, rows, sides in self.chains():
            inner = (-math.inf, rows[0]) if self.inward < 0 else (rows[0], math.inf)
            outer = (rows[-1], math.inf) if self.inward < 0 else (-math.inf, rows[-1])
            roles.setdefault("first", []).append(Piece("first", device, sides[0], [rows[0]], inner, device.nodes[0]))
            for k in range(len(rows) - 1):
                span = (min(rows[k], rows[k + 1]), max(rows[k], rows[k + 1]))
                roles.setdefault(k, []).append(
                    Piece("link", device, other(sides[k]), [rows[k], rows[k + 1]], span, device.nodes[k + 1]))
            roles.setdefault("last", []).append(
                Piece("last", device, other(sides[-1]), [rows[-1]], outer, device.nodes[-1]))

        placed = []
        for pieces in roles.values():
            column = 0
            while any(piece.column == column and piece.side == new.side and piece.span[0] <= new.span[1]
                      and new.span[0] <= piece.span[1] for piece in placed for new in pieces):
                column += 1
            for piece in pieces:
                piece.column = column
            placed += pieces
        return placed

    def column_box(self, piece):
        near = HEAD_FAR + COLUMN_GAP + piece.column * (COLUMN + COLUMN_SPACE)
        if piece.side == "R":
            return (self.right + near, self.right + near + COLUMN)
        return (self.left - near - COLUMN, self.left - near)

    def extent(self):
        """Half-widths of the strips with their implant and of the outermost column"""
        columns = [abs(x) for piece in self.pieces for x in self.column_box(piece)]
        return max(self.right, -self.left) + IMPLANT_END, max(columns)

    def head(self, side, row):
        y = self.ys[row]
        if side == "R":
            return (self.right + HEAD_NEAR, y + HEAD_INSET, self.right + HEAD_FAR, y + self.w - HEAD_INSET)
        return (self.left - HEAD_FAR, y + HEAD_INSET, self.left - HEAD_NEAR, y + self.w - HEAD_INSET)

    def place(self, y0):
        self.ys = [kit.snap(y0 + k * self.pitch) for k in range(len(self.order))]

    def draw(self, plan, inner_track, outer_bus):
        plan.rows[self.kind] = self.order
        segments = {}
        for device, rows, sides in self.chains():
            for k, (row, side) in enumerate(zip(rows, sides)):
                nets = (device.nodes[k], device.nodes[k + 1])
                segments[row] = (device.name, k, nets if side == "L" else nets[::-1])
        for row in range(len(self.order)):
            name, k, nets = segments.get(row, (DUMMY, -1, (SUBSTRATE, SUBSTRATE)))
            plan.strips.append(Strip(name, self.kind, k, self.left, self.ys[row], self.w, self.l, True, nets))

        for piece in self.pieces:
            x1, x2 = self.column_box(piece)
            centre = (x1 + x2) / 2

            # run a Metal1 stub from each head to the column and drop Via1 on it
            for row in piece.rows:
                hx1, hy1, hx2, hy2 = self.head(piece.side, row)
                plan.wire("Metal1", (hx1, hy1, x2, hy2) if piece.side == "R" else (x1, hy1, hx2, hy2), piece.net)
                plan.cut((x1, hy1, x2, hy2), piece.net, piece.device)
                plan.run(piece.device, "Metal1", centre - (hx1 + hx2) / 2)

            # run the column along the link, or on into the channel that the end escapes to
            low = min(self.ys[row] for row in piece.rows) + HEAD_INSET
            high = max(self.ys[row] for row in piece.rows) + self.w - HEAD_INSET
            if piece.role == "link":
                plan.run(piece.device, "Metal2", self.ys[piece.rows[1]] - self.ys[piece.rows[0]])
            else:
                y1, y2 = inner_track if piece.role == "first" else outer_bus
                low, high = min(low, y1), max(high, y2)
                plan.run(piece.device, "Metal2", (y1 + y2) / 2 - (self.ys[piece.rows[0]] + self.w / 2))
            if piece.role == "first":
                plan.run(piece.device, "Metal2", plan.ring.outer(piece.side) - centre)
            plan.wire("Metal2", (x1, low, x2, high), piece.net)

        # tie both heads of each dummy row to the ring
        for row in (0, len(self.order) - 1):
            for side in "LR":
                hx1, hy1, hx2, hy2 = self.head(side, row)
                ring = plan.ring.middle(side)
                plan.wire("Metal1", (hx1, hy1, ring, hy2) if side == "R" else (ring, hy1, hx2, hy2), SUBSTRATE)

    def join(self, plan, bus, edge):
        """Joins the chains' outer ends on the bus and brings it out over the ring to its pin

        A strip of an odd number of grid steps lies half a step off the axis. With an
        odd segment count the outer ends sit on the other sides than the inner ones,
        so the pin leaves one grid step off the axis, which keeps P's and N's wire equal.
        """
        net = self.pair[0].nodes[-1]
        ends = {piece.device.name: self.column_box(piece) for piece in self.pieces if piece.role == "last"}
        centre = kit.snap(self.left + self.right) if self.segments % 2 else 0.0
        x1, x2 = centre - COLUMN / 2, centre + COLUMN / 2
        plan.wire("Metal2", (min(end[0] for end in ends.values()), bus[0], max(end[1] for end in ends.values()),
                             bus[1]), net)
        plan.wire("Metal2", (x1, min(bus[0], edge), x2, max(bus[1], edge)), net)
        plan.pins.append((net, (x1, edge - PIN, x2, edge) if edge > bus[1] else (x1, edge, x2, edge + PIN)))
        for device in self.pair:
            plan.run(device, "Metal2", sum(ends[device.name]) / 2 - centre)
            plan.run(device, "Metal2", edge - sum(bus) / 2)


class Standing:
    """P and N standing side by side between a dummy at each end, D A B D, mirrored about the axis.

    Each head drops onto a Metal2 track that runs straight out to its pin, P's to the
    left and N's to the right.
    """

    def __init__(self, kind, pair):
        self.kind, self.pair = kind, pair
        self.w, self.l = pair[0].w, pair[0].l
        self.pitch = kit.snap(self.w + STRIP_GAP)
        self.track = track_width(self.w)
        self.order = "DABD"
        start = kit.snap(-(4 * self.w + 3 * STRIP_GAP) / 2)
        self.xs = [kit.snap(start + slot * self.pitch) for slot in range(len(self.order))]

    def height(self):
        return 2 * (self.track + HEAD_FAR) + self.l

    def extent(self):
        return self.xs[-1] + self.w + BLOCK_SIDE, 0.0

    def place(self, y0):
        self.body_y = kit.snap(y0 + self.track + HEAD_FAR)
        top = self.body_y + self.l + HEAD_FAR
        self.low, self.high = (y0, y0 + self.track), (top, top + self.track)

    def heads(self, slot):
        x1, x2 = self.xs[slot] + HEAD_INSET, self.xs[slot] + self.w - HEAD_INSET
        return ((x1, self.body_y - HEAD_FAR, x2, self.body_y - HEAD_NEAR),
                (x1, self.body_y + self.l + HEAD_NEAR, x2, self.body_y + self.l + HEAD_FAR))

    def draw(self, plan):
        plan.rows[self.kind] = self.order
        devices = {1: self.pair[0], 2: self.pair[1]}
        for slot in range(len(self.order)):
            device = devices.get(slot)
            name, k, nets = (device.name, 0, tuple(device.nodes)) if device else (DUMMY, -1, (SUBSTRATE, SUBSTRATE))
            plan.strips.append(Strip(name, self.kind, k, self.xs[slot], self.body_y, self.w, self.l, False, nets))

        for device in devices.values():
            side = "L" if device.side == "P" else "R"
            edge = plan.ring.outer(side)
            for (hx1, hy1, hx2, hy2), (y1, y2), net in zip(self.heads(1 if side == "L" else 2), (self.low, self.high),
                                                           device.nodes):
                # drop the head onto its track with a Metal1 stub and Via1
                plan.wire("Metal1", (hx1, min(hy1, y1), hx2, max(hy2, y2)), net)
                plan.cut((hx1, y1, hx2, y2), net, device)
                plan.run(device, "Metal1", (y1 + y2) / 2 - (hy1 + hy2) / 2)

                # run the track straight out over the ring to its pin
                plan.wire("Metal2", (edge, y1, hx2, y2) if side == "L" else (hx1, y1, edge, y2), net)
                plan.run(device, "Metal2", edge - (hx1 + hx2) / 2)
                if net not in {name for name, _ in plan.pins}:
                    plan.pins.append((net, (edge, y1, edge + PIN, y2) if side == "L" else (edge - PIN, y1, edge, y2)))

        # tie both heads of each dummy to the ring
        for slot, side in ((0, "L"), (len(self.order) - 1, "R")):
            ring = plan.ring.middle(side)
            for hx1, hy1, hx2, hy2 in self.heads(slot):
                plan.wire("Metal1", (ring, hy1, hx2, hy2) if side == "L" else (hx1, hy1, ring, hy2), SUBSTRATE)


def plan(resistors):
    """Places every strip and wire of the bank; x is in um from the bank's axis"""
    lies = [lie for _, _, lie in FLOOR]
    if lies[0] != "lying" or lies[-1] != "lying" or "lying" in lies[1:-1]:
        raise ValueError("the floor plan must hold lying kinds at its ends and standing kinds between them")
    bands = []
    for index, (kind, pair, lie) in enumerate(FLOOR):
        devices = tuple(resistors[name] for name in pair)
        bands.append(Lying(kind, devices, +1 if index else -1) if lie == "lying" else Standing(kind, devices))

    # stack the bands from the bottom bus up
    bottom_bus = (0.0, COLUMN)
    y = COLUMN + CHANNEL_GAP
    for band in reversed(bands):
        band.place(y)
        y = kit.snap(y + band.height() + CHANNEL_GAP)
    top_bus = (y, y + COLUMN)

    # Ring the bank with substrate taps at vss. Its sides are kept to whole 10 nm,
    # because kit.contacts snaps each cut on its own and, from a half-grid start,
    # alternates the pitch by 5 nm and breaks Cnt.b.
    reach = max(max(band.extent()[0] for band in bands) + RING_GAP,
                max(band.extent()[1] for band in bands) + METAL_GAP)
    half = kit.snap(math.ceil(reach / kit.GRID - 1e-6) * kit.GRID)
    low = kit.snap(min(bottom_bus[0] - METAL_GAP, bands[-1].ys[0] - BLOCK_SIDE - RING_GAP))
    high = max(top_bus[1] + METAL_GAP, bands[0].ys[-1] + bands[0].w + BLOCK_SIDE + RING_GAP)
    drawn = Plan(ring=Ring((-half, low, half, kit.snap(low + whole_10nm(high - low, up=True)))))

    # draw each band, a lying one with its inner ends on the next standing row's facing track
    for band, inner, bus in ((bands[0], bands[1].high, top_bus), (bands[-1], bands[-2].low, bottom_bus)):
        band.draw(drawn, inner, bus)
    for band in bands[1:-1]:
        band.draw(drawn)
    bands[0].join(drawn, top_bus, drawn.ring.inner[3] + guard_ring.WIDTH)
    bands[-1].join(drawn, bottom_bus, drawn.ring.inner[1] - guard_ring.WIDTH)

    # check the drawn nets against the schematic's ports
    nets = {net for net, _ in drawn.pins} | {SUBSTRATE}
    if nets != set(PORTS.split()):
        raise ValueError(f"the bank would bring out {' '.join(sorted(nets))}, not the ports {PORTS}")
    return drawn


# Drawing

def strip_cell(layout, w, l):
    """One straight rppd strip, checked against the body and heads that the wires are drawn for"""
    cell = kit.pcell(layout, MODEL, w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
    body = cell.dbbox(layout.layer(*POLYRES))
    if (abs(body.left) > kit.GRID / 2 or abs(body.bottom) > kit.GRID / 2
            or abs(body.width() - w) > kit.GRID / 2 or abs(body.height() - l) > kit.GRID / 2):
        raise ValueError(f"rppd body is {body.width():.3f} x {body.height():.3f} um at ({body.left:.3f}, "
                         f"{body.bottom:.3f}), expected {w:.3f} x {l:.3f} um at the origin")
    heads = sorted((shape.dbbox() for shape in cell.shapes(kit.layer(layout, "Metal1")).each()),
                   key=lambda box: box.bottom)
    expected = [kit.db.DBox(HEAD_INSET, -HEAD_FAR, w - HEAD_INSET, -HEAD_NEAR),
                kit.db.DBox(HEAD_INSET, l + HEAD_NEAR, w - HEAD_INSET, l + HEAD_FAR)]
    if len(heads) != 2 or any(abs(a.left - b.left) + abs(a.right - b.right) + abs(a.bottom - b.bottom)
                              + abs(a.top - b.top) > kit.GRID for a, b in zip(heads, expected)):
        raise ValueError(f"rppd PCell of {w:g} x {l:g} um draws other Metal1 heads than the wires expect")
    return cell


def via_array(cell, x1, y1, x2, y2):
    xs, ys = cut_centres(x1, y1, x2, y2)
    if not xs or not ys:
        raise ValueError(f"no room for a Via1 in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    half = kit.VIA1 / 2
    for x in xs:
        for y in ys:
            kit.rect(cell, "Via1", x - half, y - half, x + half, y + half)


def port(cell, net, x1, y1, x2, y2):
    kit.rect(cell, "Metal2.pin", x1, y1, x2, y2)
    kit.label(cell, "Metal2.text", net, (x1 + x2) / 2, (y1 + y2) / 2)


def draw(drawn, top):
    layout = top.layout()

    # place the strips, a lying one turned a quarter clockwise so that the PCell's lower head is on the left
    cells = {}
    for strip in drawn.strips:
        key = (strip.w, strip.l)
        if key not in cells:
            cells[key] = strip_cell(layout, strip.w, strip.l)
        if strip.lying:
            trans = kit.db.DTrans(kit.db.DTrans.R270, kit.db.DVector(strip.x, strip.y + strip.w))
        else:
            trans = kit.db.DTrans(kit.db.DVector(strip.x, strip.y))
        top.insert(kit.db.DCellInstArray(cells[key].cell_index(), trans))

    # draw the wires and their Via1
    for name, box, _ in drawn.wires:
        kit.rect(top, name, *box)
    for box, _ in drawn.cuts:
        via_array(top, *box)

    # ring the bank and pin its net on the left side
    outer = guard_ring.ring(top, "ptap", *drawn.ring.inner, net=SUBSTRATE)
    middle = (outer[1] + outer[3]) / 2
    kit.rect(top, "Metal1.pin", outer[0], middle - PIN, outer[0] + guard_ring.WIDTH, middle + PIN)

    for net, box in drawn.pins:
        port(top, net, *box)
    return outer


def main():
    sizing = globals().get("sizing", "build/sizing/aaf.json")
    try:
        resistors = resistors_of(sizing)
        drawn = plan(resistors)
    except schematic.SizingError as error:
        kit.fail(str(error))
    except ValueError as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: " + ", ".join(f"{kind} {drawn.rows[kind]} of {resistors[pair[0]].w:g} x "
                                  f"{resistors[pair[0]].l:g} um" for kind, pair, _ in FLOOR))
    layout, top = kit.new_layout(CELL)
    try:
        outer = draw(drawn, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: {len(drawn.strips)} strips in a ring of {outer[2] - outer[0]:.2f} x {outer[3] - outer[1]:.2f} um")
    kit.write(layout, globals().get("gds", "build/gds/resistor_bank.gds"))


if __name__ == "__main__":
    main()
