"""Mirror bank"""

import importlib.util
import os
import sys
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit

# Read the sizes and the nets through the cell schematic's writer, so the layout
# and the schematic take the same devices through the same reader and checks.
_spec = importlib.util.spec_from_file_location(
    "mirror_bank_schematic", os.path.join(HERE, os.pardir, "generator", "cells.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

CELL = "mirror_bank"
DEVICES, PORTS = schematic.CELLS[CELL]
REFERENCE, TAIL = "MR", "MT"
MODEL = "sg13_hv_pmos"
SUPPLY = "vdd"
SUBSTRATE = "vss"
DUMMY = "dummy"
FINGER_GRID = 0.01

# PCell geometry of sg13_hv_pmos fingers
COLUMN = 0.16
COLUMN_TO_GATE = 0.11
ACTIV_END = kit.CONT_IN_ACTIV
THICK_OXIDE = 0.62
PSD_OVER_ACTIV_X = 0.18
PSD_OVER_ACTIV_Y = 0.4
ISLAND_GAP = 0.42

# gate heads and their Metal1 beyond the fingers
HEAD_CONTACT = 0.32
HEAD_POLY = 0.47
BAR = 0.26
JOIN = 0.05

# Metal2 straps across the fingers and gate tracks below them
STRAP_HEIGHT = 0.8
STRAP_SPACE = 0.25
TRACK = 0.26
TRACK_PITCH = 0.5
TRACK_FIRST = 0.83
DROP = 0.26
VIA_REACH = 0.2

# clearances to the rings
NTAP_GAP = 0.4
PTAP_GAP = 0.5
PIN = 0.5


@dataclass
class Device:
    name: str
    gate: str
    drain: str
    fingers: int
    finger_w: float
    l: float


@dataclass
class Finger:
    device: str
    gate: str
    drain: str
    x: float


@dataclass
class Instance:
    device: str
    count: int
    x: float
    gates: list


@dataclass
class Row:
    instances: list
    fingers: list
    columns: list
    islands: list
    pitch: float


def pitch_of(length):
    return kit.snap(COLUMN + 2 * COLUMN_TO_GATE + length)


def devices_of(sizing):
    """Sizes of the cell's devices, with their nets as the filter schematic has them."""
    transistors, parts = schematic.read_sizing(sizing)
    lines = schematic.device_lines(transistors, parts, sizing)
    devices = {}
    for name in DEVICES:
        size = transistors[name]
        words = lines[name].split()
        drain, gate, source, bulk, model = words[1:6]
        if model != MODEL:
            raise ValueError(f"sizing file {sizing} gives {name} the type {model}, not {MODEL}")
        if source != SUPPLY or bulk != SUPPLY:
            raise ValueError(f"{name} has its source on {source} and its bulk on {bulk}, not both on {SUPPLY}")
        finger_w = size["w"] / size["fingers"]
        if abs(finger_w / FINGER_GRID - round(finger_w / FINGER_GRID)) > 1e-6:
            raise ValueError(f"sizing file {sizing} gives {name} fingers of {finger_w:g} um, not on the 10 nm grid")
        devices[name] = Device(name, gate, drain, size["fingers"], kit.snap(finger_w), kit.snap(size["l"]))
    check_devices(devices, sizing)
    return devices


def check_devices(devices, sizing):
    """Refuses sizes that one shared row cannot hold."""
    reference = devices[REFERENCE]
    for device in devices.values():
        if abs(device.finger_w - reference.finger_w) > kit.GRID / 2:
            raise ValueError(f"sizing file {sizing} gives {device.name} fingers of {device.finger_w:g} um, "
                             f"not the reference's {reference.finger_w:g} um")
        if abs(device.l - reference.l) > kit.GRID / 2:
            raise ValueError(f"sizing file {sizing} gives {device.name} a length of {device.l:g} um, "
                             f"not the reference's {reference.l:g} um")
    if reference.gate != reference.drain:
        raise ValueError(f"the reference {REFERENCE} is not diode-connected")
    if reference.fingers % 2:
        raise ValueError(f"sizing file {sizing} gives {REFERENCE} {reference.fingers} fingers, "
                         "not an even count of two-finger units")
    if devices[TAIL].fingers < 4:
        raise ValueError(f"sizing file {sizing} gives {TAIL} {devices[TAIL].fingers} fingers, "
                         "too few to hold the reference within its span")
    least = least_finger_w(devices)
    if reference.finger_w < least - 1e-9:
        raise ValueError(f"sizing file {sizing} gives fingers of {reference.finger_w:g} um, under the {least:g} um "
                         f"that {len(strap_nets(devices))} Metal2 straps need")


def bar_net(devices):
    return devices[REFERENCE].gate


def strap_nets(devices):
    """Nets collected by Metal2 straps across the fingers: the sources, then each drain but the reference's"""
    nets = [SUPPLY]
    for device in devices.values():
        if device.drain != bar_net(devices) and device.drain not in nets:
            nets.append(device.drain)
    return nets


def track_nets(devices):
    """Gate nets that leave below the row, one Metal2 track each"""
    nets = []
    for device in devices.values():
        if device.gate != bar_net(devices) and device.gate not in nets:
            nets.append(device.gate)
    return nets


def least_finger_w(devices):
    return kit.snap(len(strap_nets(devices)) * (STRAP_HEIGHT + STRAP_SPACE))


def order(devices):
    """Two-finger units of the row's main island, and the single fingers left over."""
    units, singles = [], []
    for device in devices.values():
        if device.fingers % 2:
            singles.append(device.name)

    # spread the reference's units through the tail's
    tail_units = devices[TAIL].fingers // 2
    reference_units = devices[REFERENCE].fingers // 2
    places = [min(max(round((k + 1) * tail_units / (reference_units + 1)), 1), tail_units - 1)
              for k in range(reference_units)]
    for index in range(tail_units + 1):
        units += [REFERENCE] * places.count(index)
        if index < tail_units:
            units.append(TAIL)

    # follow with the other devices in the schematic's order
    for device in devices.values():
        if device.name not in (REFERENCE, TAIL):
            units += [device.name] * (device.fingers // 2)
    return units, singles


def islands(devices):
    """Instances of each island as (device, nets of its columns), with a dummy unit at both ends of the row.

    A single finger has its drain at an island's edge, since a neighbour sharing that
    column would have to share the drain, so the first single closes the main island,
    the last opens the one that ends in the right dummy, and any between stand alone.
    """
    units, singles = order(devices)
    dummy = (DUMMY, [SUPPLY] * 3)
    main = [dummy] + [(name, [SUPPLY, devices[name].drain, SUPPLY]) for name in units]
    if not singles:
        return [main + [dummy]]
    last = [(singles[-1], [devices[singles[-1]].drain, SUPPLY]), dummy]
    if len(singles) == 1:
        return [main, last]
    main.append((singles[0], [SUPPLY, devices[singles[0]].drain]))
    middle = [[(name, [SUPPLY, devices[name].drain])] for name in singles[1:-1]]
    return [main] + middle + [last]


def plan(devices):
    """Places every instance, finger and diffusion column of the row; x is in um from the row's left Activ edge."""
    length = devices[REFERENCE].l
    pitch = pitch_of(length)
    instances, fingers, columns, spans = [], [], {}, []
    x0 = 0.0
    for island in islands(devices):
        start = x0
        for name, nets in island:
            count = len(nets) - 1
            device = devices.get(name)
            gate = device.gate if device else SUPPLY
            drain = device.drain if device else SUPPLY
            gates = [kit.snap(x0 + ACTIV_END + COLUMN + COLUMN_TO_GATE + length / 2 + k * pitch) for k in range(count)]
            instances.append(Instance(name, count, kit.snap(x0), gates))
            fingers += [Finger(name, gate, drain, x) for x in gates]
            for k, net in enumerate(nets):
                x = kit.snap(x0 + ACTIV_END + COLUMN / 2 + k * pitch)
                if columns.setdefault(x, net) != net:
                    raise ValueError(f"column at {x:.3f} um would join {columns[x]} and {net}")
            x0 += count * pitch
        end = kit.snap(x0 + 2 * ACTIV_END + COLUMN)
        spans.append((kit.snap(start), end))
        x0 = end + ISLAND_GAP
    return Row(instances, fingers, sorted(columns.items()), spans, pitch)


def draw(devices, top):
    layout = top.layout()
    row = plan(devices)
    finger_w, length = devices[REFERENCE].finger_w, devices[REFERENCE].l
    bar = bar_net(devices)
    tracks = track_nets(devices)
    straps = strap_nets(devices)

    # stop unless the drawn nets are the schematic's ports
    drawn = {bar, SUBSTRATE, *tracks, *straps}
    if drawn != set(PORTS.split()):
        raise ValueError(f"the row would bring out {' '.join(sorted(drawn))}, not the ports {PORTS}")

    # place the PCell instances
    variants = {}
    for instance in row.instances:
        count = instance.count
        if count not in variants:
            variant = kit.pcell(layout, "pmosHV", w=f"{count * finger_w:.3f}u", l=f"{length:.3f}u", ng=count)
            activ = variant.dbbox(kit.layer(layout, "Activ"))
            expected = count * row.pitch + 2 * ACTIV_END + COLUMN
            if abs(activ.width() - expected) > kit.GRID / 2 or abs(activ.height() - finger_w) > kit.GRID / 2:
                raise ValueError(f"pmosHV of {count} fingers is {activ.width():.3f} x {activ.height():.3f} um, "
                                 f"expected {expected:.3f} x {finger_w:.3f} um")
            variants[count] = variant
        top.insert(kit.db.DCellInstArray(variants[count].cell_index(), kit.db.DTrans(instance.x, 0)))
    left, right = row.islands[0][0], row.islands[-1][1]

    # bridge the gaps between islands with one implant and one thick-oxide box, since the
    # PCells' own boxes would leave notches under pSD.b and TGO.e there
    kit.rect(top, "pSD", left - PSD_OVER_ACTIV_X, -PSD_OVER_ACTIV_Y,
             right + PSD_OVER_ACTIV_X, finger_w + PSD_OVER_ACTIV_Y)
    kit.rect(top, "ThickGateOx", left - THICK_OXIDE, -THICK_OXIDE, right + THICK_OXIDE, finger_w + THICK_OXIDE)

    # contact each gate on a poly head, above for the bar net and the dummies, below for the rest
    above = (finger_w + HEAD_CONTACT - BAR / 2, finger_w + HEAD_CONTACT + BAR / 2)
    below = (-HEAD_CONTACT - BAR / 2, -HEAD_CONTACT + BAR / 2)
    half = length / 2
    for finger in row.fingers:
        if finger.gate in (bar, SUPPLY):
            kit.rect(top, "GatPoly", finger.x - half, finger_w, finger.x + half, finger_w + HEAD_POLY)
            centre = finger_w + HEAD_CONTACT
        else:
            kit.rect(top, "GatPoly", finger.x - half, -HEAD_POLY, finger.x + half, 0)
            centre = -HEAD_CONTACT
        # give the cuts a box 10 nm taller than one, so that rounding cannot lose the row
        row_half = kit.CONT / 2 + 0.01
        kit.contacts(top, finger.x - half + kit.CONT_IN_ACTIV, centre - row_half, finger.x + half - kit.CONT_IN_ACTIV,
                     centre + row_half)

    # join the bar net's gates above the row, with the reference's drains
    members = [finger.x for finger in row.fingers if finger.gate == bar]
    bar_box = (members[0] - half, above[0], members[-1] + half, above[1])
    kit.rect(top, "Metal1", *bar_box)
    for x, net in row.columns:
        if net == bar:
            kit.rect(top, "Metal1", x - COLUMN / 2, finger_w - JOIN, x + COLUMN / 2, above[0] + JOIN)

    # tie each dummy unit's gates to its middle column
    for instance in row.instances:
        if instance.device != DUMMY:
            continue
        gates = instance.gates
        kit.rect(top, "Metal1", gates[0] - half, above[0], gates[-1] + half, above[1])
        x = (gates[0] + gates[-1]) / 2
        kit.rect(top, "Metal1", x - COLUMN / 2, finger_w - JOIN, x + COLUMN / 2, above[0] + JOIN)

    # drop each lower unit's gates to the Metal2 track of its net
    track_y = {net: -TRACK_FIRST - k * TRACK_PITCH for k, net in enumerate(tracks)}
    track_start = {}
    for instance in row.instances:
        device = devices.get(instance.device)
        if device is None or device.gate == bar:
            continue
        gates = instance.gates
        kit.rect(top, "Metal1", gates[0] - half, below[0], gates[-1] + half, below[1])
        x, y = (gates[0] + gates[-1]) / 2, track_y[device.gate]
        kit.rect(top, "Metal1", x - DROP / 2, y, x + DROP / 2, below[1])
        kit.via1_line(top, x - VIA_REACH, x + VIA_REACH, y, vertical=False)
        track_start[device.gate] = min(track_start.get(device.gate, x), x)

    # collect sources and drains on Metal2 straps across the fingers
    strap_pitch = finger_w / len(straps)
    strap_y = {net: kit.snap((k + 0.5) * strap_pitch) for k, net in enumerate(straps)}
    strap_start = {}
    for x, net in row.columns:
        if net in strap_y:
            y = strap_y[net]
            kit.via1_line(top, y - STRAP_HEIGHT / 2, y + STRAP_HEIGHT / 2, x, vertical=True)
            strap_start[net] = min(strap_start.get(net, x), x)

    # tie the n-well ring to the sources
    lowest = min(-THICK_OXIDE, min(track_y.values(), default=0) - TRACK / 2)
    ntap_box = (left - THICK_OXIDE - NTAP_GAP, lowest - NTAP_GAP,
                right + THICK_OXIDE + NTAP_GAP, finger_w + THICK_OXIDE + NTAP_GAP)
    ntap_outer = guard_ring.ring(top, "ntap", *ntap_box, net=SUPPLY)
    supply_y = strap_y[SUPPLY]
    for x in (ntap_box[0] - guard_ring.WIDTH / 2, ntap_box[2] + guard_ring.WIDTH / 2):
        kit.via1_line(top, supply_y - STRAP_HEIGHT / 2, supply_y + STRAP_HEIGHT / 2, x, vertical=True)
    strap_start[SUPPLY] = ntap_box[0] - guard_ring.WIDTH / 2

    # ring the well with substrate taps at vss
    well = guard_ring.nwell_edge(ntap_outer)
    ptap_outer = guard_ring.ring(top, "ptap", well[0] - PTAP_GAP, well[1] - PTAP_GAP,
                                 well[2] + PTAP_GAP, well[3] + PTAP_GAP, net=SUBSTRATE)
    ptap_y = (ptap_outer[1] + ptap_outer[3]) / 2
    kit.rect(top, "Metal1.pin", ptap_outer[0], ptap_y - PIN, ptap_outer[0] + guard_ring.WIDTH, ptap_y + PIN)

    # bring the bar net out to the left and every other net to the right, on Metal2
    left_edge, right_edge = ptap_outer[0], ptap_outer[2]
    bar_y = (above[0] + above[1]) / 2
    via_end = bar_box[0] + 4 * kit.VIA1 + 3 * kit.VIA1_SPACE
    kit.via1_line(top, bar_box[0], via_end, bar_y, vertical=False)
    kit.rect(top, "Metal2", left_edge, bar_y - TRACK / 2, via_end, bar_y + TRACK / 2)
    port(top, bar, left_edge, bar_y - TRACK / 2, left_edge + PIN, bar_y + TRACK / 2)
    for net, y in strap_y.items():
        kit.rect(top, "Metal2", strap_start[net] - kit.VIA1, y - STRAP_HEIGHT / 2, right_edge, y + STRAP_HEIGHT / 2)
        port(top, net, right_edge - PIN, y - STRAP_HEIGHT / 2, right_edge, y + STRAP_HEIGHT / 2)
    for net, y in track_y.items():
        kit.rect(top, "Metal2", track_start[net] - VIA_REACH, y - TRACK / 2, right_edge, y + TRACK / 2)
        port(top, net, right_edge - PIN, y - TRACK / 2, right_edge, y + TRACK / 2)
    return row


def port(cell, net, x1, y1, x2, y2):
    kit.rect(cell, "Metal2.pin", x1, y1, x2, y2)
    kit.label(cell, "Metal2.text", net, (x1 + x2) / 2, (y1 + y2) / 2)


def main():
    sizing = globals().get("sizing", "build/sizing/aaf.json")
    try:
        devices = devices_of(sizing)
    except schematic.SizingError as error:
        kit.fail(str(error))
    except ValueError as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: " + ", ".join(f"{device.name} {device.fingers}" for device in devices.values())
          + f" fingers of {devices[REFERENCE].finger_w:g} um / {devices[REFERENCE].l:g} um")
    layout, top = kit.new_layout(CELL)
    try:
        row = draw(devices, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"{CELL}: {error}")
    print(f"{CELL}: {len(row.fingers)} fingers in {len(row.islands)} islands")
    kit.write(layout, globals().get("gds", "build/gds/mirror_bank.gds"))


if __name__ == "__main__":
    main()
