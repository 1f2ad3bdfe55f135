"""Filter top cell"""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import klayout.db as db

import kit

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
PIN, TEXT = 2, 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

# cuts and their landings
VIA = 0.19
VIA_SPACE = 0.22
CUT_PITCH = 0.48
VIA_END = 0.05
TOP_VIA = 0.42
PAD = 0.5
PAD_LONG = 0.6
TOP_PAD = 1.64
TOP_VIA_PAD = 0.8

# routing
WIRE = 0.5
PITCH = 1.0
REACH = 0.8
RAIL = 2.0
STRAP = 0.8
STITCH = 1.0
POWER_STACK = 4.0
POWER_WIRE = 3.0
STAR_GAP = 2.0
TOP_VIA_END = 0.42
EDGE = 1.0
RING_TAP = 0.6

PORTS = ("vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
LABELLED = ("cm1", "cm2", "tail", "o1p", "o1n")


def grid_cuts(start, stop):
    """Centres of the cuts between start and stop on one pitch for the whole cell

    Arrays that overlap then share their cuts, and the pitch keeps the wider spacing that arrays of more than
    three rows and columns need.
    """
    first = math.ceil((start + VIA_END + VIA / 2) / CUT_PITCH - 1e-9)
    last = math.floor((stop - VIA_END - VIA / 2) / CUT_PITCH + 1e-9)
    return [kit.snap(k * CUT_PITCH) for k in range(first, last + 1)]


class RouteError(Exception):
    """A route that crosses another net on its own layer"""


class Cell:
    """A placed device cell with its pins in the top cell's coordinates"""

    def __init__(self, name, trans, box, pins, source, original):
        self.name, self.trans, self.box, self.pins = name, trans, box, pins
        self.source, self.original = source, original

    def strap(self, net):
        """The Metal2 strap under a net's label, as one box in the top cell's coordinates"""
        metal2 = db.Region(self.original.begin_shapes_rec(self.source.find_layer(*LAYERS["Metal2"]))).merged()
        centre = self.trans.inverted() * self.pin(net, "Metal2").center()
        for polygon in metal2.each():
            box = polygon.bbox().to_dtype(self.source.dbu)
            if box.contains(centre):
                if polygon.num_points() != 4:
                    raise RouteError(f"{self.name}: the {net} strap is not a plain rectangle")
                return self.trans * box
        raise RouteError(f"{self.name}: no Metal2 strap under the {net} label")

    def pin(self, net, layer=None, index=0):
        found = [pin for pin in self.pins if pin[0] == net and (layer is None or pin[1] == layer)]
        if len(found) <= index:
            raise RouteError(f"{self.name} has no pin {net}" + (f" on {layer}" if layer else ""))
        return found[index][2]


class Top:
    def __init__(self, cells_folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell("aaf")
        self.folder = cells_folder
        self.shapes = {}
        self.placed = {}

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    # cells

    def read(self, name):
        path = os.path.join(self.folder, name + ".gds")
        if not os.path.isfile(path):
            kit.fail(f"aaf: cell layout {path} not found; run make layout")
        source = db.Layout()
        source.read(path)
        cells = [cell for cell in source.top_cells() if cell.name == name]
        if len(cells) != 1:
            kit.fail(f"aaf: {path} holds no top cell {name}")
        return source, cells[0]

    def place(self, name, rotation, anchor):
        """Places a cell so that its box's anchor point ("center", "bottom", "top", "left", "right") lands on x, y"""
        source, original = self.read(name)
        target = self.layout.create_cell(name)
        target.copy_tree(original)
        pins = pins_of(source, original)
        mode, x, y, where = rotation, anchor[0], anchor[1], anchor[2]
        rotated = db.DTrans(mode, False, 0, 0) if mode in (0, 1, 2, 3) else db.DTrans(db.DTrans.M0)
        box = rotated * original.dbbox()
        reference = {"center": box.center(), "bottom": db.DPoint(box.center().x, box.bottom),
                     "top": db.DPoint(box.center().x, box.top), "left": db.DPoint(box.left, box.center().y),
                     "right": db.DPoint(box.right, box.center().y),
                     "bottom_left": db.DPoint(box.left, box.bottom), "bottom_right": db.DPoint(box.right, box.bottom)}[where]
        shift = db.DVector(kit.snap(x - reference.x), kit.snap(y - reference.y))
        trans = db.DTrans(shift) * rotated
        self.cell.insert(db.DCellInstArray(target.cell_index(), trans))
        placed = Cell(name, trans, trans * original.dbbox(), [(net, layer, trans * box) for net, layer, box in pins],
                      source, original)
        self.placed[name] = placed
        return placed

    # shapes

    def rect(self, net, layer, x1, y1, x2, y2, purpose=0):
        box = db.DBox(kit.snap(min(x1, x2)), kit.snap(min(y1, y2)), kit.snap(max(x1, x2)), kit.snap(max(y1, y2)))
        self.cell.shapes(self.layer(layer, purpose)).insert(box)
        if purpose == 0 and layer in METALS:
            self.shapes.setdefault(layer, []).append((net, box))
        return box

    def wire(self, net, layer, start, stop, width=WIRE):
        """A straight wire between two points, its ends grown by half its width"""
        (x1, y1), (x2, y2) = start, stop
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            return self.rect(net, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        if abs(x1 - x2) < 1e-6:
            return self.rect(net, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise RouteError(f"{net}: wire from {start} to {stop} is neither horizontal nor vertical")

    def via(self, net, x, y, bottom, top, width=PAD, height=PAD):
        """Cuts from one metal to another at a point, each metal with a landing of the size given"""
        first, last = METALS.index(bottom), METALS.index(top)
        if first >= last:
            raise RouteError(f"{net}: no via from {bottom} up to {top}")
        for index in range(first, last + 1):
            metal = METALS[index]
            if metal == "TopMetal1":
                size = (TOP_PAD, TOP_PAD)
            elif metal == "Metal5" and last == METALS.index("TopMetal1"):
                size = (max(width, TOP_VIA_PAD), max(height, TOP_VIA_PAD))
            else:
                size = (width, height)
            self.rect(net, metal, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)
        for index in range(first, last):
            cut = CUTS[index]
            if cut == "TopVia1":
                self.rect(net, cut, x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)
                continue
            for cut_x in grid_cuts(x - width / 2, x + width / 2) or [x]:
                for cut_y in grid_cuts(y - height / 2, y + height / 2) or [y]:
                    self.rect(net, cut, cut_x - VIA / 2, cut_y - VIA / 2, cut_x + VIA / 2, cut_y + VIA / 2)

    def path(self, net, points, first, width=WIRE):
        """Wires through the points, turning from Metal3 (across) to Metal4 (along) at each corner

        The first segment is on the layer given; each corner gets a Via3.
        """
        layer = first
        for start, stop in zip(points, points[1:]):
            self.wire(net, layer, start, stop, width)
            if stop is not points[-1]:
                pad = PAD if width >= PAD else 0.29
                self.via(net, stop[0], stop[1], "Metal3", "Metal4", pad, pad)
            layer = "Metal4" if layer == "Metal3" else "Metal3"
        return layer

    def label(self, net, layer, x, y, pin_box=None):
        if pin_box is not None:
            self.rect(net, layer, *pin_box, purpose=PIN)
        self.cell.shapes(self.layer(layer, TEXT)).insert(db.DText(net, db.DTrans(db.DVector(kit.snap(x), kit.snap(y)))))

    # checks

    def check(self):
        """Refuses two nets whose shapes on one metal come closer than its spacing"""
        problems = []
        for layer, items in self.shapes.items():
            space = int(round(SPACE[layer] / self.layout.dbu))
            by_net = {}
            for net, box in items:
                by_net.setdefault(net, db.Region()).insert(box.to_itype(self.layout.dbu))
            nets = sorted(by_net)
            grown = {net: by_net[net].merged().sized(space) for net in nets}
            for i, first in enumerate(nets):
                for second in nets[i + 1:]:
                    touch = grown[first] & by_net[second].merged()
                    if not touch.is_empty():
                        box = touch.bbox().to_dtype(self.layout.dbu)
                        problems.append(f"{layer}: {first} and {second} within {SPACE[layer]} um at {box}")
        if problems:
            raise RouteError("\n".join(problems))


# pin helpers

def side_pin(top, net, box, side, reach=REACH, layer="Metal3", extra=0.0):
    """Leaves a left or right edge pin on Metal2 and climbs to Metal3 or Metal4; returns the landing point"""
    height = box.height()
    width = max(min(height, WIRE), 0.26)
    y = box.center().y
    x = box.left - reach - extra if side == "left" else box.right + reach + extra
    edge = box.right if side == "left" else box.left
    top.wire(net, "Metal2", (edge, y), (x, y), min(height, WIRE))
    top.via(net, x, y, "Metal2", layer, PAD_LONG if height < PAD else PAD, max(width, 0.26))
    return (x, y)


def end_pin(top, net, box, side, reach=REACH, layer="Metal4"):
    """Leaves a top or bottom edge pin on its own metal and climbs or drops to the layer given"""
    width = box.width()
    x = box.center().x
    y = box.top + reach if side == "up" else box.bottom - reach
    edge = box.bottom if side == "up" else box.top
    pin_layer = "Metal2"
    top.wire(net, pin_layer, (x, edge), (x, y), min(width, WIRE))
    top.via(net, x, y, pin_layer, layer, max(min(width, PAD), 0.26), PAD_LONG if width < PAD else PAD)
    return (x, y)


def cap_pin(top, net, box, y, layer):
    """Carries a capacitor bank pin up on its own metal to height y and drops to Metal3 there"""
    x, half = box.center().x, box.width() / 2
    top.rect(net, layer, x - half, box.bottom, x + half, y + half)
    top.via(net, x, y, "Metal3", layer)
    return (x, y)


class Trunks:
    """Vertical Metal4 trunks, one a net, and the Metal3 branches that reach them"""

    def __init__(self, top):
        self.top, self.x, self.width, self.reach = top, {}, {}, {}

    def add(self, net, x, width=WIRE):
        self.x[net], self.width[net] = kit.snap(x), width

    def branch(self, net, point, width=WIRE):
        """A Metal3 branch from a landing point to the net's trunk, with a Via3 onto the trunk"""
        x, y = point
        self.top.wire(net, "Metal3", (x, y), (self.x[net], y), width)
        self.top.via(net, self.x[net], y, "Metal3", "Metal4", max(self.width[net], 0.29), max(width, 0.26))
        self.reach.setdefault(net, []).append(y)

    def extend(self, net, y):
        self.reach.setdefault(net, []).append(y)

    def draw(self):
        for net, ys in self.reach.items():
            self.top.wire(net, "Metal4", (self.x[net], min(ys)), (self.x[net], max(ys)), self.width[net])


def stitch(top, net, cell, pin=None):
    """Lays Metal3 over a supply strap of a cell with Via2 along its length; returns the strap's box"""
    box = cell.strap(pin or net)
    top.rect(net, "Metal3", box.left, box.bottom, box.right, box.top)
    for x in kit.cut_positions(box.left + VIA_END, box.right - VIA_END, VIA, STITCH):
        for cut_y in kit.cut_positions(box.bottom + VIA_END, box.top - VIA_END, VIA, VIA_SPACE):
            top.rect(net, "Via2", x - VIA / 2, cut_y - VIA / 2, x + VIA / 2, cut_y + VIA / 2)
    return box


def star_branch(top, net, box, bar_x):
    """Climbs from the stitched strap near its right end to TopMetal1 and runs to the net's star bar

    Each stage's supply current reaches the port on a route of its own: 0.3 ohm of ground shared by the two
    NMOS stages is enough to turn the first-stage common-mode loop positive, as the first extraction showed
    at -40 C.
    """
    y = box.center().y
    x = box.right - POWER_STACK / 2 - VIA_END
    for metal in ("Metal4", "Metal5"):
        top.rect(net, metal, x - POWER_STACK / 2, box.bottom, x + POWER_STACK / 2, box.top)
    for cut in ("Via3", "Via4"):
        for cut_x in grid_cuts(x - POWER_STACK / 2, x + POWER_STACK / 2):
            for cut_y in grid_cuts(box.bottom, box.top) or [y]:
                top.rect(net, cut, cut_x - VIA / 2, cut_y - VIA / 2, cut_x + VIA / 2, cut_y + VIA / 2)
    for cut_x in kit.cut_positions(x - POWER_STACK / 2 + TOP_VIA_END, x + POWER_STACK / 2 - TOP_VIA_END, TOP_VIA, TOP_VIA):
        top.rect(net, "TopVia1", cut_x - TOP_VIA / 2, y - TOP_VIA / 2, cut_x + TOP_VIA / 2, y + TOP_VIA / 2)
    top.rect(net, "TopMetal1", x - POWER_STACK / 2, y - POWER_WIRE / 2, bar_x, y + POWER_WIRE / 2)
    return y


def ring_tap(top, net, x, y):
    """Climbs from a ring's Metal1 to Metal3"""
    top.via(net, x, y, "Metal1", "Metal3")
    return (x, y)


def pair_ring_tap(trunks, net, cell):
    """Climbs from the outer ring of a pair cell near its lower left corner, clear of the source strap's vias, and
    joins it to the net's trunk; a cell drawn with no such ring gets no tap"""
    if not any(pin[0] == net and pin[1] == "Metal1" for pin in cell.pins):
        print(f"aaf: {cell.name} has no {net} ring, so it gets no ring tap")
        return
    trunks.branch(net, ring_tap(trunks.top, net, cell.pin(net, "Metal1").center().x, cell.box.bottom + RING_TAP))


def main():
    cells_folder = globals().get("cells", "build/gds")
    path = globals().get("gds", "build/gds/aaf.gds")
    top = Top(cells_folder)

    # capacitor bank at the bottom, its pins facing up
    cap = top.place("capacitor_bank", "M0", (0, 0, "bottom"))
    levels = [cap.box.top + 1.5 + k * PITCH for k in range(6)]

    # resistor bank above it, its cm2 pin landing on the last level
    resistor_source, resistor_original = top.read("resistor_bank")
    cm2_bottom = next(box for net, layer, box in pins_of(resistor_source, resistor_original) if net == "cm2").bottom
    shift = levels[5] + REACH - cm2_bottom
    res = top.place("resistor_bank", 0, (0, resistor_original.dbbox().bottom + shift, "bottom"))

    # first-stage load, with the start-up cell beside it
    load_bottom = res.box.top + 3.0
    load = top.place("nmos_load_pair", 0, (0, load_bottom, "bottom"))
    startup_source, startup_original = top.read("startup")
    startup_vss = next(box for net, layer, box in pins_of(startup_source, startup_original) if net == "vss").center().y
    load_o1p, load_o1n = load.pin("o1p").center().y, load.pin("o1n").center().y
    startup_y = (load_o1p + load_o1n) / 2 - (startup_vss - startup_original.dbbox().bottom)
    startup = top.place("startup", 0, (load.box.right + 3.0, startup_y, "bottom_left"))

    # second stage, input pair, second-stage load and mirror bank, each centred
    stage = top.place("nmos_stage_pair", 0, (0, max(load.box.top, startup.box.top) + 4.0, "bottom"))
    pair = top.place("input_pair", 0, (0, stage.box.top + 4.0, "bottom"))
    pload = top.place("pmos_load_pair", 0, (0, pair.box.top + 4.0, "bottom"))
    mirror = top.place("mirror_bank", 0, (0, pload.box.top + 4.0, "bottom"))

    # trim logic turned over beside the mirror bank, its leg pins landing above the mirror's right pins
    trim_source, trim_original = top.read("trim_logic")
    mirror_right_top = max(box.top for net, layer, box in mirror.pins if box.right >= mirror.box.right - 0.5)
    leg_landing = mirror_right_top + 1.0 + REACH
    trim_pin_top = max(box.top for net, layer, box in pins_of(trim_source, trim_original) if net == "tail_leg0")
    trim_bottom = leg_landing + REACH + (trim_original.dbbox().top - trim_pin_top)
    trim = top.place("trim_logic", 2, (mirror.box.right + 8.0, trim_bottom, "bottom_left"))

    # trunks beside the widest cell
    half = max(abs(cell.box.left) for cell in top.placed.values()) + REACH + 1.5
    half = max(half, max(abs(cell.box.right) for cell in top.placed.values()) + REACH + 1.5)
    trunks = Trunks(top)
    for k, net in enumerate(("o1p", "o1n", "tail", "startup", "voutp", "voutn")):
        trunks.add(net, half + k * PITCH)
    trunks.add("vdd", half + 6 * PITCH + RAIL / 2 - WIRE / 2, RAIL)
    trunks.add("vss", half + 7 * PITCH + RAIL * 1.5 - WIRE / 2, RAIL)
    left = Trunks(top)
    for k, net in enumerate(("cm2", "vinp", "vinn")):
        left.add(net, -half - k * PITCH)
    left.add("vss", -half - 3 * PITCH - RAIL / 2 + WIRE / 2, RAIL)
    star_x = trunks.x["vss"] + RAIL / 2 + STAR_GAP + POWER_WIRE / 2
    right_edge = star_x + POWER_WIRE / 2 + EDGE
    stars = {"vss": [], "vdd": []}
    left_edge = left.x["vss"] - RAIL / 2 - EDGE

    # capacitor bank pins
    cap_pin(top, "vinp", cap.pin("vinp"), levels[0], "TopMetal1")
    left.branch("vinp", (cap.pin("vinp").center().x, levels[0]))
    cap_pin(top, "voutn", cap.pin("voutn"), levels[0], "Metal5")
    trunks.branch("voutn", (cap.pin("voutn").center().x, levels[0]))
    cap_pin(top, "voutp", cap.pin("voutp"), levels[1], "Metal5")
    trunks.branch("voutp", (cap.pin("voutp").center().x, levels[1]))
    cap_pin(top, "vinn", cap.pin("vinn"), levels[2], "TopMetal1")
    left.branch("vinn", (cap.pin("vinn").center().x, levels[2]))
    cap_pin(top, "o1p", cap.pin("o1p"), levels[3], "Metal5")
    trunks.branch("o1p", (cap.pin("o1p").center().x, levels[3]))
    cap_pin(top, "o1n", cap.pin("o1n"), levels[4], "Metal5")
    trunks.branch("o1n", (cap.pin("o1n").center().x, levels[4]))
    for index in (0, 1):
        box = cap.pin("cm2", index=index)
        cap_pin(top, "cm2", box, levels[5], "TopMetal1")
    cm2_xs = sorted(cap.pin("cm2", index=index).center().x for index in (0, 1))
    top.wire("cm2", "Metal3", (cm2_xs[0], levels[5]), (cm2_xs[1], levels[5]))
    left.branch("cm2", (cm2_xs[0], levels[5]))

    # feedback zero and first-stage sense run up over the resistor bank on Metal4
    verticals = {}
    for net in ("zp", "zn", "cm1"):
        box = cap.pin(net)
        x, half = box.center().x, box.width() / 2
        top.rect(net, "TopMetal1", x - half, box.bottom, x + half, levels[0] + half)
        top.via(net, x, levels[0], "Metal4", "TopMetal1")
        verticals[net] = (x, levels[0])

    # resistor bank pins
    end_pin(top, "cm2", res.pin("cm2"), "down", layer="Metal3")
    for net, side in (("zp", "left"), ("zn", "right")):
        x, y = side_pin(top, net, res.pin(net), side)
        top.path(net, [(x, y), (verticals[net][0], y), verticals[net]], "Metal3")
    x, y = side_pin(top, "vinn", res.pin("vinn"), "left")
    left.branch("vinn", (x, y))
    x, y = side_pin(top, "voutn", res.pin("voutn"), "right")
    trunks.branch("voutn", (x, y))
    x, y = side_pin(top, "o1n", res.pin("o1n"), "right")
    trunks.branch("o1n", (x, y))
    inside = res.box.right - 2.0
    x, y = side_pin(top, "vinp", res.pin("vinp"), "right")
    top.path("vinp", [(x, y), (inside, y), (inside, y - PITCH)], "Metal3")
    top.via("vinp", inside, y - PITCH, "Metal3", "Metal4")
    left.branch("vinp", (inside, y - PITCH))
    x, y = side_pin(top, "voutp", res.pin("voutp"), "left")
    top.path("voutp", [(x, y), (-inside, y), (-inside, y - PITCH)], "Metal3")
    top.via("voutp", -inside, y - PITCH, "Metal3", "Metal4")
    trunks.branch("voutp", (-inside, y - PITCH))
    x, y = side_pin(top, "o1p", res.pin("o1p"), "left")
    top.path("o1p", [(x, y), (-inside, y), (-inside, y + PITCH)], "Metal3")
    top.via("o1p", -inside, y + PITCH, "Metal3", "Metal4")
    trunks.branch("o1p", (-inside, y + PITCH))
    left.branch("vss", ring_tap(top, "vss", res.box.left + 0.4, res.box.bottom + 3.0))

    # first-stage sense net: one Metal4 line from the capacitor bank through the resistor bank's tap to the load
    cm1_x = verticals["cm1"][0]
    cm1_top = end_pin(top, "cm1", res.pin("cm1"), "up", layer="Metal4")
    x, y = side_pin(top, "cm1", load.pin("cm1"), "left")
    top.wire("cm1", "Metal3", (x, y), (cm1_x, y))
    top.via("cm1", cm1_x, y, "Metal3", "Metal4")
    cm1_ys = [levels[0], cm1_top[1], y]
    x, y = end_pin(top, "cm1", startup.pin("cm1"), "down", layer="Metal3")
    top.wire("cm1", "Metal3", (x, y), (cm1_x, y))
    top.via("cm1", cm1_x, y, "Metal3", "Metal4")
    top.wire("cm1", "Metal4", (cm1_x, min(cm1_ys)), (cm1_x, max(cm1_ys + [y])))
    top.label("cm1", "Metal4", cm1_x, cm1_top[1])

    # first-stage load and start-up cell
    for net in ("o1p", "o1n"):
        trunks.branch(net, side_pin(top, net, load.pin(net), "right"))
    pair_ring_tap(left, "vss", load)
    stars["vss"].append(star_branch(top, "vss", stitch(top, "vss", load), star_x))
    trunks.branch("startup", end_pin(top, "startup", startup.pin("startup"), "down", layer="Metal3"))
    trunks.branch("vss", ring_tap(top, "vss", startup.pin("vss", "Metal1").center().x,
                                  startup.pin("vss", "Metal1").center().y))
    trunks.branch("voutn", end_pin(top, "voutn", startup.pin("voutn"), "up", layer="Metal3"))
    x, y = end_pin(top, "voutp", startup.pin("voutp"), "up", layer="Metal4")
    top.path("voutp", [(x, y), (x, y + PITCH)], "Metal4")
    top.via("voutp", x, y + PITCH, "Metal3", "Metal4", 0.29, WIRE)
    trunks.branch("voutp", (x, y + PITCH))

    # second stage
    for net in ("o1p", "o1n"):
        trunks.branch(net, side_pin(top, net, stage.pin(net), "left"))
    for net in ("voutp", "voutn"):
        x, y = side_pin(top, net, stage.pin(net), "right")
        trunks.branch(net, (x, y))
        top.wire(net, "Metal3", (trunks.x[net], y), (right_edge, y))
        top.label(net, "Metal3", right_edge - 0.5, y, (right_edge - 1.0, y - WIRE / 2, right_edge, y + WIRE / 2))
    pair_ring_tap(left, "vss", stage)
    stars["vss"].append(star_branch(top, "vss", stitch(top, "vss", stage), star_x))

    # input pair, its gates carried on to the left edge as the filter's inputs
    for net, pin in (("vinp", "gate_p"), ("vinn", "gate_n")):
        x, y = side_pin(top, net, pair.pin(pin), "left")
        left.branch(net, (x, y))
        top.wire(net, "Metal3", (left.x[net], y), (left_edge, y))
        top.label(net, "Metal3", left_edge + 0.5, y, (left_edge, y - WIRE / 2, left_edge + 1.0, y + WIRE / 2))
    for net, pin in (("o1p", "drain_p"), ("o1n", "drain_n")):
        trunks.branch(net, side_pin(top, net, pair.pin(pin), "right"))
    box = stitch(top, "tail", pair, "source")
    trunks.branch("tail", (box.right, box.center().y), box.height())
    pair_ring_tap(left, "vss", pair)

    # second-stage load
    left.branch("cm2", side_pin(top, "cm2", pload.pin("cm2"), "left"))
    for net in ("voutp", "voutn"):
        trunks.branch(net, side_pin(top, net, pload.pin(net, "Metal2"), "right"))
    stars["vdd"].append(star_branch(top, "vdd", stitch(top, "vdd", pload), star_x))
    pair_ring_tap(left, "vss", pload)

    # mirror bank
    for net in ("tail", "startup"):
        trunks.branch(net, side_pin(top, net, mirror.pin(net, "Metal2"), "right"))
    stars["vdd"].append(star_branch(top, "vdd", stitch(top, "vdd", mirror), star_x))
    x, y = side_pin(top, "cm2", mirror.pin("cm2"), "right")
    left.branch("cm2", (x, y))
    left.branch("vss", ring_tap(top, "vss", mirror.pin("vss", "Metal1").center().x,
                                mirror.pin("vss", "Metal1").center().y))

    # trim legs: each leaves the mirror on Metal3 and climbs to its trim pin on Metal4
    legs = ("tail_leg0", "tail_leg1", "icm_leg0", "icm_leg1")
    for k, net in enumerate(legs):
        box = mirror.pin(net)
        x, y = side_pin(top, net, box, "right", extra=k * 0.6)
        target = end_pin(top, net, trim.pin(net), "down", layer="Metal4")
        top.path(net, [(x, y), (target[0], y), target], "Metal3", width=box.height())

    # bias input: the mirror's pin, the trim logic's pin and the port at the top edge
    top_edge = trim.box.top + 1.5 + RAIL
    ibias_mirror = side_pin(top, "ibias", mirror.pin("ibias"), "left", layer="Metal4")
    ibias_trim = end_pin(top, "ibias", trim.pin("ibias"), "down", layer="Metal4")
    ibias_y = max(ibias_mirror[1], ibias_trim[1]) + PITCH
    top.wire("ibias", "Metal4", ibias_mirror, (ibias_mirror[0], top_edge), WIRE)
    top.wire("ibias", "Metal4", ibias_trim, (ibias_trim[0], ibias_y), WIRE)
    top.via("ibias", ibias_mirror[0], ibias_y, "Metal3", "Metal4")
    top.via("ibias", ibias_trim[0], ibias_y, "Metal3", "Metal4")
    top.wire("ibias", "Metal3", (ibias_mirror[0], ibias_y), (ibias_trim[0], ibias_y), 0.26)
    top.label("ibias", "Metal4", ibias_mirror[0], top_edge - 0.5,
              (ibias_mirror[0] - WIRE / 2, top_edge - 1.0, ibias_mirror[0] + WIRE / 2, top_edge))

    # trim inputs straight up to the top edge
    for net in ("trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1"):
        x, y = end_pin(top, net, trim.pin(net), "up", layer="Metal4")
        top.wire(net, "Metal4", (x, y), (x, top_edge), 0.26)
        top.label(net, "Metal4", x, top_edge - 0.5, (x - 0.13, top_edge - 1.0, x + 0.13, top_edge))
    trunks.branch("vdd", ring_tap(top, "vdd", trim.pin("vdd", "Metal1").center().x, trim.pin("vdd", "Metal1").center().y))
    trunks.branch("vss", ring_tap(top, "vss", trim.pin("vss", "Metal1").center().x, trim.pin("vss", "Metal1").center().y))

    # supply rails to the top edge, the two ground rails joined along it
    rail_y = top_edge - RAIL / 2
    for rails in (trunks, left):
        rails.extend("vss", rail_y)
    top.wire("vss", "Metal3", (left.x["vss"], rail_y), (trunks.x["vss"], rail_y), RAIL)
    top.via("vss", left.x["vss"], rail_y, "Metal3", "Metal4", RAIL, RAIL)
    top.via("vss", trunks.x["vss"], rail_y, "Metal3", "Metal4", RAIL, RAIL)

    # supply stars: each stage's route and the trunk of the rest meet only at the port
    for net, ys in stars.items():
        middle = (min(ys) + max(ys)) / 2
        top.rect(net, "TopMetal1", star_x - POWER_WIRE / 2, min(ys) - POWER_WIRE / 2, star_x + POWER_WIRE / 2,
                 max(ys) + POWER_WIRE / 2)
        trunks.extend(net, middle)
        top.via(net, trunks.x[net], middle, "Metal4", "TopMetal1", RAIL, RAIL)
        top.rect(net, "TopMetal1", trunks.x[net], middle - TOP_PAD / 2, star_x, middle + TOP_PAD / 2)
        top.label(net, "TopMetal1", right_edge - 0.5, middle,
                  (star_x - POWER_WIRE / 2, middle - POWER_WIRE / 2, right_edge, middle + POWER_WIRE / 2))
        top.rect(net, "TopMetal1", star_x, middle - POWER_WIRE / 2, right_edge, middle + POWER_WIRE / 2)
    trunks.draw()
    left.draw()

    # inner nets that the benches cut or probe
    for net in ("cm2", "tail", "o1p", "o1n"):
        rails = left if net in left.x else trunks
        ys = rails.reach[net]
        top.label(net, "Metal4", rails.x[net], (min(ys) + max(ys)) / 2)

    top.check()
    kit.write(top.layout, path)


def pins_of(source, cell):
    """Label, metal and shape of every labelled pin of a cell, the pin shape taken before the drawn one"""
    found = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != TEXT:
            continue
        layer = next((key for key, value in LAYERS.items() if value[0] == info.layer), None)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            box = None
            for purpose in (PIN, 0):
                search = source.find_layer(info.layer, purpose)
                if search is None or box is not None:
                    continue
                for touching in cell.shapes(search).each_touching(db.DBox(point, point)):
                    box = touching.dbbox()
                    break
            if box is None or layer is None:
                raise RouteError(f"label {shape.text_string} of {cell.name} lies on no metal shape")
            found.append((shape.text_string, layer, box))
    return found


if __name__ == "__main__":
    try:
        main()
    except RouteError as error:
        kit.fail(f"aaf: {error}")
