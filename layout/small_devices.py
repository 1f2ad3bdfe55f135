"""Small device blocks"""

import importlib.util
import math
import os
import sys
from collections import namedtuple

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kit

# Read the sizes with the filter schematic's own reader, so the cells and the
# schematic take the same devices through the same checks.
_spec = importlib.util.spec_from_file_location("aaf_plain", os.path.join(HERE, os.pardir, "generator", "aaf_plain.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

NMOS, PMOS = schematic.NMOS, schematic.PMOS
PCELLS = {NMOS: "nmosHV", PMOS: "pmosHV"}
MIN_FINGER_W = 0.3
MIN_LENGTH = {NMOS: 0.45, PMOS: 0.4}

# PCell geometry of sg13_hv fingers
COLUMN = 0.16
COLUMN_TO_GATE = 0.11
ACTIV_END = kit.CONT_IN_ACTIV
POLY_END = 0.18
THICK_OXIDE = {NMOS: (0.27, 0.52), PMOS: (0.62, 0.62)}
PSD = (0.18, 0.40)

# bands beyond an Activ edge: the gate pad, and the Metal1 bar over its contacts or over the sources
PAD = (POLY_END, 0.48)
BAR = (0.20, 0.46)

# single Via1: Metal1 landing on a bar, Metal2 landing on the end of a track
LANDING = kit.VIA1 / 2 + kit.VIA1_END
METAL1_ACROSS = (BAR[1] - BAR[0]) / 2
METAL2_ACROSS = kit.VIA1 / 2 + 0.005
TRACK = 0.21
METAL1_AREA = 0.095
PIN = 0.5

Size = namedtuple("Size", "kind fingers finger_w length")


class SizeError(Exception):
    pass


def read_sizes(path, cell, kinds):
    """Sizes of the cell's devices, checked against what the cell can draw"""
    try:
        transistors, _ = schematic.read_sizing(path)
    except schematic.SizingError as error:
        raise SizeError(str(error)) from None
    sizes = {}
    for name, kind in kinds.items():
        device = transistors[name]
        if device["type"] != kind:
            raise SizeError(f"{cell}: sizing file {path} gives {name} the type {device['type']}, "
                            f"but the cell draws it as {kind}")
        finger_w = device["w"] / device["fingers"]
        if finger_w < MIN_FINGER_W - 1e-9:
            raise SizeError(f"{cell}: sizing file {path} gives {name} a finger width of {finger_w:g} um, "
                            f"under {MIN_FINGER_W} um")
        if device["l"] < MIN_LENGTH[kind] - 1e-9:
            raise SizeError(f"{cell}: sizing file {path} gives {name} a length of {device['l']:g} um, "
                            f"under the {MIN_LENGTH[kind]} um of {kind}")
        sizes[name] = Size(kind, device["fingers"], kit.snap(finger_w), kit.snap(device["l"]))
    return sizes


def load(cell, kinds, path):
    """Sizes of a cell script's devices; stops the script on a sizing it cannot draw"""
    try:
        sizes = read_sizes(path, cell, kinds)
    except SizeError as error:
        kit.fail(str(error))
    for name, size in sizes.items():
        print(f"{cell}: {name} {size.fingers} x {size.finger_w:g} um / {size.length:g} um")
    return sizes


class Device:
    """One device PCell with its Activ's lower left corner at (x, y)

    The gate pad and its bar lie beyond the Activ edge on gate_side, the source bar
    beyond the other edge. A mirrored device counts its source columns from the right.
    """

    def __init__(self, name, size, x, y, gate_side, mirrored=False):
        if gate_side not in ("top", "bottom"):
            raise ValueError(f"{name}: gate side {gate_side!r} is neither top nor bottom")
        self.name, self.size = name, size
        self.x, self.y = kit.snap(x), kit.snap(y)
        self.gate_side, self.mirrored = gate_side, mirrored
        self.source_side = "bottom" if gate_side == "top" else "top"
        self.pitch = pitch(size)
        self.width = activ_width(size)
        self.height = size.finger_w

    @property
    def activ(self):
        return (self.x, self.y, self.x + self.width, self.y + self.height)

    @property
    def columns(self):
        return [self.x + ACTIV_END + COLUMN / 2 + k * self.pitch for k in range(self.size.fingers + 1)]

    def is_source(self, k):
        return (self.size.fingers - k if self.mirrored else k) % 2 == 0

    @property
    def sources(self):
        return [x for k, x in enumerate(self.columns) if self.is_source(k)]

    @property
    def drains(self):
        return [x for k, x in enumerate(self.columns) if not self.is_source(k)]

    @property
    def gates(self):
        first = self.x + ACTIV_END + COLUMN + COLUMN_TO_GATE
        return [(first + k * self.pitch, first + k * self.pitch + self.size.length) for k in range(self.size.fingers)]

    def band(self, side, near, far):
        """y span from near to far beyond the Activ edge on side"""
        if side == "top":
            edge = self.y + self.height
            return (edge + near, edge + far)
        return (self.y - far, self.y - near)

    @property
    def gate_y(self):
        return sum(self.band(self.gate_side, *BAR)) / 2

    @property
    def source_y(self):
        return sum(self.band(self.source_side, *BAR)) / 2

    @property
    def middle(self):
        return self.y + self.height / 2


def pitch(size):
    return kit.snap(COLUMN + 2 * COLUMN_TO_GATE + size.length)


def activ_width(size):
    return kit.snap(2 * ACTIV_END + COLUMN + size.fingers * pitch(size))


def drain_offset(size, mirrored=False):
    """Distance from the Activ's left edge to the rightmost drain column"""
    return Device("probe", size, 0, 0, "top", mirrored).drains[-1]


def place(top, device, cache):
    """Inserts the device's PCell, one cell for each size"""
    layout = top.layout()
    size = device.size
    if size not in cache:
        cell = kit.pcell(layout, PCELLS[size.kind], w=f"{size.fingers * size.finger_w:.3f}u",
                         l=f"{size.length:.3f}u", ng=size.fingers)

        # stop if the PCell's fingers differ from the ones the wiring is drawn for
        activ = cell.dbbox(kit.layer(layout, "Activ"))
        misses = (activ.left, activ.bottom, activ.width() - device.width, activ.height() - device.height)
        if any(abs(miss) > kit.GRID / 2 for miss in misses):
            raise ValueError(f"{PCELLS[size.kind]} of {device.name} is {activ.width():.3f} x {activ.height():.3f} um "
                             f"at ({activ.left:.3f}, {activ.bottom:.3f}), expected {device.width:.3f} x "
                             f"{device.height:.3f} um at the origin")
        cache[size] = cell
    top.insert(kit.db.DCellInstArray(cache[size].cell_index(), kit.db.DTrans(device.x, device.y)))


def gate(top, device, reach=None):
    """Pad and contact over every gate and a Metal1 bar across them, stretched to a via at reach"""
    pad = device.band(device.gate_side, *PAD)
    bar = device.band(device.gate_side, *BAR)
    y = device.gate_y
    gates = device.gates
    kit.rect(top, "GatPoly", gates[0][0], pad[0], gates[-1][1], pad[1])
    centres = [(left + right) / 2 for left, right in gates]
    for x in centres:
        kit.rect(top, "Cont", x - kit.CONT / 2, y - kit.CONT / 2, x + kit.CONT / 2, y + kit.CONT / 2)

    # keep a lone bar above the Metal1 area minimum
    x1, x2 = centres[0] - kit.CONT / 2 - 0.05, centres[-1] + kit.CONT / 2 + 0.05
    if x2 - x1 < 0.36:
        x1, x2 = (x1 + x2) / 2 - 0.18, (x1 + x2) / 2 + 0.18
    if reach is not None:
        x1, x2 = min(x1, reach - LANDING), max(x2, reach + LANDING)
        via(top, reach, y)
    kit.rect(top, "Metal1", x1, bar[0], x2, bar[1])
    return y


def sources(top, device, left=None, right=None):
    """Source columns carried out to a Metal1 bar, which runs from left to right when given"""
    bar = device.band(device.source_side, *BAR)
    edge = device.y if device.source_side == "bottom" else device.y + device.height
    far = bar[0] if device.source_side == "bottom" else bar[1]
    xs = device.sources
    for x in xs:
        kit.rect(top, "Metal1", x - COLUMN / 2, edge, x + COLUMN / 2, far)
    x1, x2 = xs[0] - COLUMN / 2, xs[-1] + COLUMN / 2
    if left is not None:
        x1 = min(x1, left)
    if right is not None:
        x2 = max(x2, right)
    kit.rect(top, "Metal1", x1, bar[0], x2, bar[1])
    return device.source_y


def drains(top, device):
    """Via1 up every drain column, joined on Metal2 across the fingers"""
    xs = device.drains

    # widen short drain columns to the Metal1 area minimum
    half = max(TRACK, math.ceil(METAL1_AREA / device.height / 0.01) * 0.01) / 2
    for x in xs:
        kit.rect(top, "Metal1", x - half, device.y, x + half, device.y + device.height)
        kit.via1_line(top, device.y, device.y + device.height, x, vertical=True)
    if len(xs) > 1:
        kit.rect(top, "Metal2", xs[0], device.middle - TRACK / 2, xs[-1], device.middle + TRACK / 2)
    return xs


def via(top, x, y):
    """One Via1 with a Metal1 landing on a bar and a Metal2 landing for a track's end"""
    half = kit.VIA1 / 2
    kit.rect(top, "Via1", x - half, y - half, x + half, y + half)
    kit.rect(top, "Metal1", x - LANDING, y - METAL1_ACROSS, x + LANDING, y + METAL1_ACROSS)
    kit.rect(top, "Metal2", x - LANDING, y - METAL2_ACROSS, x + LANDING, y + METAL2_ACROSS)


def track(top, x, y1, y2):
    kit.rect(top, "Metal2", x - TRACK / 2, y1, x + TRACK / 2, y2)


def horizontal_track(top, y, x1, x2):
    """Metal2 from x1 to x2, running on by half its width so that a track ending on it meets a full corner"""
    kit.rect(top, "Metal2", x1 - TRACK / 2, y - TRACK / 2, x2 + TRACK / 2, y + TRACK / 2)


def port(top, net, x, edge, inward):
    """Metal2 pin and label at a track's end on the cell's edge; inward is +1 or -1 in y"""
    y2 = edge + inward * PIN
    kit.rect(top, "Metal2.pin", x - TRACK / 2, edge, x + TRACK / 2, y2)
    kit.label(top, "Metal2.text", net, x, (edge + y2) / 2)


def ring_box(x1, y1, x2, y2):
    """Inner box of a guard ring, grown at its right and top to whole 10 nm sizes

    The ring spreads its contacts from the middle of each side, and a side of an odd
    number of 5 nm steps puts them 5 nm closer than the contact spacing.
    """
    steps = 2 * kit.GRID
    x1, y1 = kit.snap(x1), kit.snap(y1)
    x2 = x1 + math.ceil(round((x2 - x1) / steps, 6)) * steps
    y2 = y1 + math.ceil(round((y2 - y1) / steps, 6)) * steps
    return (x1, y1, kit.snap(x2), kit.snap(y2))


def cover(top, name, devices, margin):
    """One box of a layer over the devices' Activ, grown by margin in x and y"""
    boxes = [device.activ for device in devices]
    x1, y1 = min(box[0] for box in boxes) - margin[0], min(box[1] for box in boxes) - margin[1]
    x2, y2 = max(box[2] for box in boxes) + margin[0], max(box[3] for box in boxes) + margin[1]
    kit.rect(top, name, x1, y1, x2, y2)
    return (x1, y1, x2, y2)
