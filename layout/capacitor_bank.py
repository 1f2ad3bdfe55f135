"""Capacitor bank"""

import importlib.util
import os
import sys
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kit

# Read the sizes and the nets through the cell schematic's writer, so the layout
# and the schematic take the same devices through the same reader and checks.
_spec = importlib.util.spec_from_file_location(
    "capacitor_bank_schematic", os.path.join(HERE, os.pardir, "generator", "cells.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

CELL = "capacitor_bank"
DEVICES, PORTS = schematic.CELLS[CELL]
MODEL = "cap_cmim"
FEEDBACK = ("CFP", "CFN")
PAIRS = (("CCM1P", "CCM1N"), ("CCP", "CCN"), ("CCM2P", "CCM2N"))
PARTS = {"CFP": "Cf", "CFN": "Cf", "CCP": "Cc", "CCN": "Cc", "CCM1P": "CCM1", "CCM1N": "CCM1",
         "CCM2P": "CCM2", "CCM2N": "CCM2"}

LAYERS = {
    "MIM": (36, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
}

# rules of the kit's deck used here
PLATE = 0.6
PLATE_SPACE = 0.6
TOP_WIDTH = 1.64
TOP_SPACE = 1.64
TOP_TO_MIM = 0.6
TOP_OVERHANG = 0.06
MIM_AREA = 5625.0

# The cmim PCell lets its top plate stand up to 60 nm past the MIM, so a TopMetal1 bus keeps
# TM1.b from that edge and not only MIM.e from the MIM.
TOP_CLEAR = max(TOP_SPACE + TOP_OVERHANG, TOP_TO_MIM)

# spacing and wire widths; 2 um between MIMs keeps neighbouring bottom plates 0.8 um apart (M5.f)
# and top plates at least 1.88 um apart (TM1.b)
UNIT_GAP = 2.0
TOP_BUS = 2.0
PLATE_BUS = 3.0
MIDDLE_CHANNEL = 2 * TOP_CLEAR + TOP_BUS
LOWER_CHANNEL = 2 * TOP_CLEAR + 2 * TOP_BUS + TOP_SPACE
LANE = 2.0
LANE_GAP = 0.5
STRIP = 2.0
OVERLAP = 1.0
PORT_REACH = 2.0
PIN = 1.0


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    count: int


@dataclass
class Unit:
    device: str
    box: tuple
    mirrored: bool
    row: str
    column: int = -1


@dataclass
class Bank:
    units: list
    channels: dict
    lanes: dict
    width: float
    height: float


def micrometres(value):
    if not value.endswith("u"):
        raise ValueError(f"size {value} is not in um")
    return float(value[:-1])


def capacitors_of(sizing):
    """Sizes and plate nets of the bank's capacitors, as the filter schematic has them."""
    transistors, parts = schematic.read_sizing(sizing)
    lines = schematic.device_lines(transistors, parts, sizing)
    capacitors = {}
    for name in DEVICES:
        words = lines[name].split()
        top, bottom, model = words[1:4]
        if model != MODEL:
            raise ValueError(f"sizing file {sizing} gives {name} the type {model}, not {MODEL}")
        fields = dict(word.split("=", 1) for word in words[4:])
        capacitors[name] = Capacitor(name, top, bottom, micrometres(fields["w"]), micrometres(fields["l"]),
                                     int(fields.get("m", "1")))
    check_capacitors(capacitors, sizing)
    check_nets(capacitors)
    return capacitors


def check_capacitors(capacitors, sizing):
    """Refuses unit sizes and counts that the bank's pattern or the kit's MIM rules cannot hold."""
    for capacitor in capacitors.values():
        part = PARTS[capacitor.name]
        for side in (capacitor.w, capacitor.l):
            if abs(side / kit.GRID - round(side / kit.GRID)) > 1e-6:
                raise ValueError(f"sizing file {sizing} gives {part} a side of {side:g} um, not on the 5 nm grid")
        if capacitor.w * capacitor.l > MIM_AREA + 1e-9:
            raise ValueError(f"sizing file {sizing} gives {part} units of {capacitor.w:g} x {capacitor.l:g} um, "
                             f"over the {MIM_AREA:g} um2 of one MIM (MIM.g)")
    count = capacitors[FEEDBACK[0]].count
    if count % 4:
        raise ValueError(f"sizing file {sizing} gives Cf {count} units a side, not a multiple of 4 for the "
                         "two rows of ABBA")
    for pair in PAIRS:
        for name in pair:
            if capacitors[name].count != 1:
                raise ValueError(f"sizing file {sizing} gives {PARTS[name]} {capacitors[name].count} units, "
                                 "not the one unit a side that the bank draws")


def check_nets(capacitors):
    """Stops unless the plates that the routing joins share a net and the rest are the schematic's ports."""
    c = capacitors
    joined = {
        "left inner lane": (c["CFP"].bottom, c["CCP"].bottom, c["CCM2P"].bottom),
        "right inner lane": (c["CFN"].bottom, c["CCN"].bottom, c["CCM2N"].bottom),
        "CCM1 bridge": (c["CCM1P"].top, c["CCM1N"].top),
        "common-mode lane": (c["CCM2P"].top, c["CCM2N"].top),
    }
    for route, nets in joined.items():
        if len(set(nets)) != 1:
            raise ValueError(f"the {route} would join {' '.join(nets)}, which the schematic keeps apart")
    drawn = [c["CFN"].top, c["CFP"].bottom, c["CCP"].top, c["CCM2P"].top, c["CCM1P"].top,
             c["CCN"].top, c["CFN"].bottom, c["CFP"].top, c["CCM1P"].bottom, c["CCM1N"].bottom]
    if len(set(drawn)) != len(drawn) or set(drawn) != set(PORTS.split()):
        raise ValueError(f"the bank would bring out {' '.join(drawn)}, not the ports {PORTS}")


def pattern(count):
    """Feedback devices of the array's lower and upper rows: ABBA repeated, and its complement above"""
    lower = [FEEDBACK[0] if column % 4 in (0, 3) else FEEDBACK[1] for column in range(count)]
    upper = [FEEDBACK[1] if name == FEEDBACK[0] else FEEDBACK[0] for name in lower]
    return lower, upper


def plan(capacitors):
    """Places every MIM unit; x = 0 is the centre line and y = 0 the port edge, in um."""
    c = capacitors
    feedback = c[FEEDBACK[0]]
    count, w, l = feedback.count, feedback.w, feedback.l
    units = []

    # place the lower row from the centre line out: CCM1, Cc, CCM2
    bottom = PORT_REACH + PLATE
    x = UNIT_GAP / 2
    for p, n in PAIRS:
        size = c[p]
        units += [Unit(p, (-x - size.w, bottom, -x, bottom + size.l), False, "lower"),
                  Unit(n, (x, bottom, x + size.w, bottom + size.l), True, "lower")]
        x += size.w + UNIT_GAP
    lower_top = max(unit.box[3] for unit in units)

    # stack the Cf array above it, its right half mirrored
    row_y = (lower_top + LOWER_CHANNEL, lower_top + LOWER_CHANNEL + l + MIDDLE_CHANNEL)
    left = -(count * w + (count - 1) * UNIT_GAP) / 2
    for row, names in enumerate(pattern(count)):
        for column, name in enumerate(names):
            x = left + column * (w + UNIT_GAP)
            units.append(Unit(name, (x, row_y[row], x + w, row_y[row] + l), column >= count // 2, f"array{row}",
                              column))
    array_top = row_y[1] + l

    # bound the bus bands of each channel as (Metal5, TopMetal1)
    channels = {
        "lower": ((row_y[0] - PLATE - PLATE_SPACE - PLATE_BUS, row_y[0] - PLATE - PLATE_SPACE),
                  (row_y[0] - TOP_CLEAR - TOP_BUS, row_y[0] - TOP_CLEAR)),
        "middle": ((row_y[0] + l + PLATE + PLATE_SPACE, row_y[1] - PLATE - PLATE_SPACE),
                   (row_y[0] + l + TOP_CLEAR, row_y[1] - TOP_CLEAR)),
        "upper": ((array_top + PLATE + PLATE_SPACE, array_top + PLATE + PLATE_SPACE + PLATE_BUS),
                  (array_top + TOP_CLEAR, array_top + TOP_CLEAR + TOP_BUS)),
        "common": ((), (lower_top + TOP_CLEAR, lower_top + TOP_CLEAR + TOP_BUS)),
    }
    height = max(channels["upper"][0][1], channels["upper"][1][1])

    # run the lanes clear of the widest row
    half = max(max(abs(unit.box[0]), abs(unit.box[2])) for unit in units)
    inner = half + PLATE + PLATE_SPACE
    outer = inner + LANE + LANE_GAP
    lanes = {"left inner": (-inner - LANE, -inner), "left outer": (-outer - LANE, -outer),
             "right inner": (inner, inner + LANE), "right outer": (outer, outer + LANE)}
    units = [Unit(unit.device, tuple(kit.snap(v) for v in unit.box), unit.mirrored, unit.row, unit.column)
             for unit in units]
    return Bank(units, channels, lanes, kit.snap(2 * (outer + LANE)), kit.snap(height))


def shape(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    box = kit.db.DBox(kit.snap(min(x1, x2)), kit.snap(min(y1, y2)), kit.snap(max(x1, x2)), kit.snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def port(cell, metal, net, x1, y1, x2, y2):
    shape(cell, f"{metal}.pin", x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*LAYERS[f"{metal}.text"])).insert(
        kit.db.DText(net, kit.db.DTrans(kit.snap((x1 + x2) / 2), kit.snap((y1 + y2) / 2))))


def variant(layout, variants, capacitor):
    """The kit's cmim of one unit size, checked against the geometry that the routing assumes"""
    w, l = capacitor.w, capacitor.l
    if (w, l) in variants:
        return variants[(w, l)]
    cell = kit.pcell(layout, "cmim", w=f"{round(w, 4):g}u", l=f"{round(l, 4):g}u")
    mim = cell.dbbox(layout.layer(*LAYERS["MIM"]))
    plate = cell.dbbox(layout.layer(*LAYERS["Metal5"]))
    top = cell.dbbox(layout.layer(*LAYERS["TopMetal1"]))
    if abs(mim.left) > 1e-6 or abs(mim.bottom) > 1e-6 or abs(mim.width() - w) > 1e-6 or abs(mim.height() - l) > 1e-6:
        raise ValueError(f"the kit's cmim of {w:g} x {l:g} um draws its MIM as {mim}")
    if plate != mim.enlarged(PLATE, PLATE):
        raise ValueError(f"the kit's cmim of {w:g} x {l:g} um draws its bottom plate as {plate}, "
                         f"not {PLATE:g} um around the MIM")
    if not top.inside(mim.enlarged(TOP_OVERHANG + 1e-6, TOP_OVERHANG + 1e-6)):
        raise ValueError(f"the kit's cmim of {w:g} x {l:g} um stands its top plate {top} past the MIM")
    if min(top.width(), top.height()) < TOP_WIDTH - 1e-6:
        raise ValueError(f"{PARTS[capacitor.name]} units of {w:g} x {l:g} um get a cmim top plate "
                         f"{min(top.width(), top.height()):g} um wide, under TopMetal1's {TOP_WIDTH:g} um (TM1.a)")
    variants[(w, l)] = (cell, top)
    return variants[(w, l)]


def draw(capacitors, top):
    layout = top.layout()
    bank = plan(capacitors)
    lanes, channels = bank.lanes, bank.channels
    a, b = FEEDBACK

    # place each unit, the right half mirrored, and keep its top plate and bottom plate boxes
    variants = {}
    plates = []
    for unit in bank.units:
        cell, top_plate = variant(layout, variants, capacitors[unit.device])
        x1, y1, x2, _ = unit.box
        trans = kit.db.DTrans(kit.db.DTrans.M90, x2, y1) if unit.mirrored else kit.db.DTrans(x1, y1)
        top.insert(kit.db.DCellInstArray(cell.cell_index(), trans))
        plates.append((unit, trans * top_plate, kit.db.DBox(*unit.box).enlarged(PLATE, PLATE)))
    lower = {unit.device: (top_plate, bottom_plate) for unit, top_plate, bottom_plate in plates
             if unit.row == "lower"}
    array = {(unit.row, unit.column): (unit.device, top_plate, bottom_plate) for unit, top_plate, bottom_plate in plates
             if unit.row.startswith("array")}
    count = capacitors[a].count

    def stub(channel, unit_plates, upward):
        """Stubs from a unit's plates into the channel's buses"""
        (bus5_low, bus5_high), (bus1_low, bus1_high) = channels[channel]
        top_plate, bottom_plate = unit_plates
        if upward:
            shape(top, "Metal5", bottom_plate.left, bottom_plate.top - OVERLAP, bottom_plate.right, bus5_high)
            shape(top, "TopMetal1", top_plate.left, top_plate.top - OVERLAP, top_plate.right, bus1_high)
        else:
            shape(top, "Metal5", bottom_plate.left, bus5_low, bottom_plate.right, bottom_plate.bottom + OVERLAP)
            shape(top, "TopMetal1", top_plate.left, bus1_low, top_plate.right, top_plate.bottom + OVERLAP)

    # join each pair of columns on the middle channel, from the lower unit on the left to the
    # upper unit on the right, which the pattern gives one device
    (bus5_low, bus5_high), (bus1_low, bus1_high) = channels["middle"]
    for column in range(0, count, 2):
        _, lower_top, lower_bottom = array[("array0", column)]
        _, upper_top, upper_bottom = array[("array1", column + 1)]
        shape(top, "Metal5", lower_bottom.left, bus5_low, upper_bottom.right, bus5_high)
        shape(top, "TopMetal1", lower_top.left, bus1_low, upper_top.right, bus1_high)
        stub("middle", (lower_top, lower_bottom), True)
        stub("middle", (upper_top, upper_bottom), False)

    # bridge neighbours of one device across their column gap
    for row in ("array0", "array1"):
        for column in range(count - 1):
            device, left_top, left_bottom = array[(row, column)]
            neighbour, right_top, right_bottom = array[(row, column + 1)]
            if device == neighbour:
                shape(top, "Metal5", left_bottom.right - OVERLAP, left_bottom.bottom, right_bottom.left + OVERLAP,
                      left_bottom.top)
                shape(top, "TopMetal1", left_top.right - OVERLAP, max(left_top.bottom, right_top.bottom),
                      right_top.left + OVERLAP, min(left_top.top, right_top.top))

    # join A's lower units below the array and B's upper units above it, each out to its lanes
    for channel, row, device, upward in (("lower", "array0", a, False), ("upper", "array1", b, True)):
        joined = [(top_plate, bottom_plate) for (unit_row, _), (name, top_plate, bottom_plate) in array.items()
                  if unit_row == row and name == device]
        (bus5_low, bus5_high), (bus1_low, bus1_high) = channels[channel]
        if device == a:
            metal5 = (lanes["left inner"][0], max(bottom_plate.right for _, bottom_plate in joined))
            metal1 = (min(top_plate.left for top_plate, _ in joined), lanes["right outer"][1])
        else:
            metal5 = (min(bottom_plate.left for _, bottom_plate in joined), lanes["right inner"][1])
            metal1 = (lanes["left outer"][0], max(top_plate.right for top_plate, _ in joined))
        shape(top, "Metal5", metal5[0], bus5_low, metal5[1], bus5_high)
        shape(top, "TopMetal1", metal1[0], bus1_low, metal1[1], bus1_high)
        for unit_plates in joined:
            stub(channel, unit_plates, upward)

    # run the lanes down to the port edge
    for lane, metal, channel in (("left inner", "Metal5", "lower"), ("left outer", "TopMetal1", "upper"),
                                 ("right inner", "Metal5", "upper"), ("right outer", "TopMetal1", "lower")):
        band = channels[channel][0 if metal == "Metal5" else 1]
        shape(top, metal, lanes[lane][0], 0, lanes[lane][1], band[1])

    # tie CCM2 and Cc of each side to its inner lane
    for ccm2, cc, lane in (("CCM2P", "CCP", lanes["left inner"]), ("CCM2N", "CCN", lanes["right inner"])):
        outer, inner = lower[ccm2][1], lower[cc][1]
        bottom = outer.bottom + PLATE
        height = min(outer.height(), inner.height()) - 2 * PLATE
        band = (bottom, bottom + min(height, PLATE_BUS))
        if lane[0] < 0:
            shape(top, "Metal5", lane[1], band[0], outer.left, band[1])
            shape(top, "Metal5", outer.right, band[0], inner.left, band[1])
        else:
            shape(top, "Metal5", outer.right, band[0], lane[0], band[1])
            shape(top, "Metal5", inner.right, band[0], outer.left, band[1])

    # join the CCM2 top plates on the common-mode lane, and bring every lower top plate down
    band = channels["common"][1]
    left_plate, right_plate = lower["CCM2P"][0], lower["CCM2N"][0]
    shape(top, "TopMetal1", left_plate.left, band[0], right_plate.right, band[1])
    for name in ("CCM2P", "CCM2N"):
        top_plate = lower[name][0]
        shape(top, "TopMetal1", top_plate.left, top_plate.top - OVERLAP, top_plate.right, band[1])
    for name in ("CCM2P", "CCM2N", "CCP", "CCN"):
        x = lower[name][0].center().x
        shape(top, "TopMetal1", x - STRIP / 2, 0, x + STRIP / 2, lower[name][0].center().y)

    # bridge the CCM1 top plates at the centre line, and bring their bottom plates down
    left_plate, right_plate = lower["CCM1P"][0], lower["CCM1N"][0]
    bridge = (left_plate.right - OVERLAP, right_plate.left + OVERLAP)
    shape(top, "TopMetal1", bridge[0], 0, bridge[1], min(left_plate.top, right_plate.top))
    for name in ("CCM1P", "CCM1N"):
        x = lower[name][1].center().x
        shape(top, "Metal5", x - STRIP / 2, 0, x + STRIP / 2, lower[name][1].center().y)

    # label the ports along the port edge; cm2 stands at both CCM2 stems, so either side can take it
    c = capacitors
    ports = [
        ("TopMetal1", c[b].top, lanes["left outer"]),
        ("Metal5", c[a].bottom, lanes["left inner"]),
        ("TopMetal1", c["CCM2P"].top, centred(lower["CCM2P"][0].center().x)),
        ("TopMetal1", c["CCP"].top, centred(lower["CCP"][0].center().x)),
        ("Metal5", c["CCM1P"].bottom, centred(lower["CCM1P"][1].center().x)),
        ("TopMetal1", c["CCM1P"].top, bridge),
        ("Metal5", c["CCM1N"].bottom, centred(lower["CCM1N"][1].center().x)),
        ("TopMetal1", c["CCN"].top, centred(lower["CCN"][0].center().x)),
        ("TopMetal1", c["CCM2N"].top, centred(lower["CCM2N"][0].center().x)),
        ("Metal5", c[b].bottom, lanes["right inner"]),
        ("TopMetal1", c[a].top, lanes["right outer"]),
    ]
    for metal, net, (x1, x2) in ports:
        port(top, metal, net, x1, 0, x2, PIN)
    return bank


def centred(x):
    return (x - STRIP / 2, x + STRIP / 2)


def main():
    sizing = globals().get("sizing", "build/sizing/aaf.json")
    try:
        capacitors = capacitors_of(sizing)
    except schematic.SizingError as error:
        kit.fail(str(error))
    except ValueError as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: " + ", ".join(f"{capacitor.name} {capacitor.count} x {capacitor.w:g} x {capacitor.l:g} um"
                                  for capacitor in capacitors.values()))
    layout, top = kit.new_layout(CELL)
    try:
        bank = draw(capacitors, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: {len(bank.units)} units in {bank.width:.2f} x {bank.height:.2f} um")
    kit.write(layout, globals().get("gds", "build/gds/capacitor_bank.gds"))


if __name__ == "__main__":
    main()
