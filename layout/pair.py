"""ABBA device pairs"""

import importlib.util
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit

# Read the sizes with the filter schematic's own reader, so the layout and the
# schematic always take the same devices through the same checks.
_spec = importlib.util.spec_from_file_location(
    "aaf_schematic", os.path.join(HERE, os.pardir, "generator", "aaf_plain.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# PCell geometry of sg13_hv fingers
COLUMN = 0.16
COLUMN_TO_GATE = 0.11
ACTIV_END = kit.CONT_IN_ACTIV
POLY_END = 0.18

# gate straps beyond the fingers
STRAP = 0.45
BAR = 0.26

# Metal2 straps across the row
STRAP_HEIGHT = 0.8
STRAP_HEIGHT_MIN = 0.3
METAL2_SPACE = 0.21

# ThickGateOx over the row and clearances from the row's Activ (x) and gate straps (y) to its ring, by model.
# An NMOS ring stands 0.3 um outside the ThickGateOx, past the 0.27 um of TGO.b; the PMOS values are the input pair's.
THICK_OXIDE = {"sg13_hv_nmos": (0.27, 0.3), "sg13_hv_pmos": (0.62, 0.3)}
RING_GAP = {"sg13_hv_nmos": (0.6, 0.6), "sg13_hv_pmos": (1.2, 1.0)}

# clearances beyond the rings
PTAP_GAP = 1.0
PORT_REACH = 1.0
JOIN = 0.5


def pattern(units):
    """ABBA order of the two devices' two-finger units."""
    if units % 2:
        raise ValueError(f"{units} units per device do not fill an ABBA pattern")
    return ("ABBA" * units)[: 2 * units]


def strap_height(finger_w):
    """Height of the three Metal2 straps that share one finger width."""
    room = math.floor((finger_w / 4 - METAL2_SPACE) / kit.GRID + 1e-6) * kit.GRID
    height = min(STRAP_HEIGHT, room)
    if height < STRAP_HEIGHT_MIN - 1e-6:
        raise ValueError(f"finger width {finger_w:g} um leaves no room for three Metal2 straps")
    return height


def port(cell, net, x1, y1, x2, y2):
    kit.rect(cell, "Metal2.pin", x1, y1, x2, y2)
    kit.label(cell, "Metal2.text", net, (x1 + x2) / 2, (y1 + y2) / 2)


def draw(top, model, fingers, finger_w, length, gates, drains, source, well=None, substrate="vss", tied=True):
    """Draws devices A and B in ABBA order between two shorted dummy units, inside their rings.

    An NMOS pair sits in a ptap ring at the substrate net; a PMOS pair sits in an ntap ring at
    the well net, and its n-well in a ptap ring at the substrate net. The ring around the row
    shares the source strap, so its net must be the source; an NMOS ring that is not tied
    carries its own label and is joined to the source strap by the level above. Equal gate nets
    leave by one port. Returns the unit order and the outer box.
    """
    if model not in PCELLS:
        raise ValueError(f"no PCell for model {model}")
    pmos = model == "sg13_hv_pmos"
    inner_net = well if pmos else substrate
    if inner_net != source:
        raise ValueError(f"the ring around the row is tied to the source {source}, not to {inner_net}")
    if drains[0] == drains[1] or source in drains:
        raise ValueError(f"drains {drains[0]} and {drains[1]} and source {source} must be three nets")
    if fingers % 4 or fingers < 4:
        raise ValueError(f"{fingers} fingers per device are not a multiple of 4, "
                         "as the ABBA pattern of two-finger units needs")

    layout = top.layout()
    units = fingers // 2
    pitch = kit.snap(COLUMN + 2 * COLUMN_TO_GATE + length)
    order = "D" + pattern(units) + "D"
    height = strap_height(finger_w)

    # place one two-finger PCell per unit, neighbours sharing a source column
    unit = kit.pcell(layout, PCELLS[model], w=f"{2 * finger_w:.3f}u", l=f"{length:.3f}u", ng=2)

    # stop if the PCell's finger pitch differs from the one the straps are drawn for
    activ = unit.dbbox(kit.layer(layout, "Activ"))
    expected = 2 * pitch + 2 * ACTIV_END + COLUMN
    if abs(activ.width() - expected) > kit.GRID / 2 or abs(activ.height() - finger_w) > kit.GRID / 2:
        raise ValueError(f"{PCELLS[model]} unit is {activ.width():.3f} x {activ.height():.3f} um, "
                         f"expected {expected:.3f} x {finger_w:.3f} um")
    for index, _ in enumerate(order):
        top.insert(kit.db.DCellInstArray(unit.cell_index(), kit.db.DTrans(index * 2 * pitch, 0)))

    x_source = [ACTIV_END + COLUMN / 2 + index * 2 * pitch for index in range(len(order) + 1)]
    x_drain = [ACTIV_END + COLUMN / 2 + pitch + index * 2 * pitch for index in range(len(order))]
    gate_left = [ACTIV_END + COLUMN + COLUMN_TO_GATE + index * 2 * pitch for index in range(len(order))]
    gate_right = [left + length + pitch for left in gate_left]
    right = len(order) * 2 * pitch + 2 * ACTIV_END + COLUMN

    # strap the gates, A and the dummies above, B below
    top_y = finger_w + POLY_END
    bottom_y = -POLY_END - STRAP
    contact_top = (top_y + STRAP / 2 - kit.CONT / 2, top_y + STRAP / 2 + kit.CONT / 2)
    contact_bottom = (bottom_y + STRAP / 2 - kit.CONT / 2, bottom_y + STRAP / 2 + kit.CONT / 2)
    for index, device in enumerate(order):
        if device == "B":
            y, (cy1, cy2) = bottom_y, contact_bottom
        else:
            y, (cy1, cy2) = top_y, contact_top
        kit.rect(top, "GatPoly", gate_left[index], y, gate_right[index], y + STRAP)
        x = x_drain[index]
        kit.rect(top, "Cont", x - kit.CONT / 2, cy1, x + kit.CONT / 2, cy2)
        if device == "D":
            kit.rect(top, "Metal1", x - kit.CONT / 2 - 0.05, cy1 - 0.05, x + kit.CONT / 2 + 0.05, cy2 + 0.05)
            kit.rect(top, "Metal1", x - COLUMN / 2, finger_w, x + COLUMN / 2, cy2 + 0.05)

    # join the straps of each device on Metal1
    bars = {}
    for device, (cy1, cy2) in (("A", contact_top), ("B", contact_bottom)):
        members = [index for index, name in enumerate(order) if name == device]
        x1, x2 = gate_left[members[0]], gate_right[members[-1]]
        y1, y2 = (cy1 + cy2) / 2 - BAR / 2, (cy1 + cy2) / 2 + BAR / 2
        kit.rect(top, "Metal1", x1, y1, x2, y2)
        bars[device] = (x1, x2, (y1 + y2) / 2)

    # collect source and drains on Metal2, the drains mirrored about the source
    straps = {drains[0]: 0.25 * finger_w, source: 0.5 * finger_w, drains[1]: 0.75 * finger_w}
    taps = {source: x_source + [x_drain[i] for i, name in enumerate(order) if name == "D"],
            drains[0]: [x_drain[i] for i, name in enumerate(order) if name == "A"],
            drains[1]: [x_drain[i] for i, name in enumerate(order) if name == "B"]}
    for net, y in straps.items():
        for x in taps[net]:
            kit.via1_line(top, y - height / 2, y + height / 2, x, vertical=True)

    # ring the row with taps tied to the source
    gap_x, gap_y = RING_GAP[model]
    tap_box = (-gap_x, bottom_y - gap_y, right + gap_x, top_y + STRAP + gap_y)
    if pmos:
        outer = guard_ring.ring(top, "ntap", *tap_box)
    else:
        outer = guard_ring.ring(top, "ptap", *tap_box, net=substrate)
    oxide_x, oxide_y = THICK_OXIDE[model]
    kit.rect(top, "ThickGateOx", -oxide_x, bottom_y - oxide_y, right + oxide_x, top_y + STRAP + oxide_y)
    for x in (tap_box[0] - guard_ring.WIDTH / 2, tap_box[2] + guard_ring.WIDTH / 2) if tied or pmos else ():
        kit.via1_line(top, straps[source] - height / 2, straps[source] + height / 2, x, vertical=True)

    # ring the well with substrate taps
    if pmos:
        edge = guard_ring.nwell_edge(outer)
        outer = guard_ring.ring(top, "ptap", edge[0] - PTAP_GAP, edge[1] - PTAP_GAP,
                                edge[2] + PTAP_GAP, edge[3] + PTAP_GAP, net=substrate)

    # bring the gates out to the left, joined where they share a net, and the rest to the right, on Metal2
    left_edge = outer[0] - PORT_REACH
    right_edge = outer[2] + PORT_REACH
    for net, device in zip(gates, "AB"):
        x1, x2, y = bars[device]
        kit.via1_line(top, x1, x2, y, vertical=False)
        kit.rect(top, "Metal2", left_edge, y - BAR / 2, x2, y + BAR / 2)
    if gates[0] == gates[1]:
        kit.rect(top, "Metal2", left_edge, bars["B"][2] - BAR / 2, left_edge + JOIN, bars["A"][2] + BAR / 2)
        port(top, gates[0], left_edge, bars["A"][2] - BAR / 2, left_edge + JOIN, bars["A"][2] + BAR / 2)
    else:
        for net, device in zip(gates, "AB"):
            y = bars[device][2]
            port(top, net, left_edge, y - BAR / 2, left_edge + JOIN, y + BAR / 2)
    for net, y in straps.items():
        kit.rect(top, "Metal2", tap_box[0] - guard_ring.WIDTH, y - height / 2, right_edge, y + height / 2)
        port(top, net, right_edge - JOIN, y - height / 2, right_edge, y + height / 2)
    return {"order": order, "outer": outer}


def size_of(transistors, names, model, path):
    """Finger count, finger width and length that both devices of the pair share."""
    first, second = (transistors[name] for name in names)
    for name in names:
        if transistors[name]["type"] != model:
            raise ValueError(f"sizing file {path} gives {name} type {transistors[name]['type']}, not {model}")
    if any(first[field] != second[field] for field in ("w", "l", "fingers")):
        raise ValueError(f"sizing file {path} gives {names[0]} and {names[1]} different sizes")
    fingers = first["fingers"]
    if fingers % 4:
        raise ValueError(f"sizing file {path} gives {names[0]} {fingers} fingers, "
                         "not a multiple of 4 as the ABBA pattern of two-finger units needs")

    # keep widths and lengths on the drawing grid
    finger_w, length = first["w"] / fingers, first["l"]
    for what, value in (("finger width", finger_w), ("length", length)):
        if abs(kit.snap(value) - value) > 1e-6:
            raise ValueError(f"sizing file {path} gives {names[0]} a {what} of {value:g} um, off the 5 nm grid")
    try:
        strap_height(finger_w)
    except ValueError as error:
        raise ValueError(f"sizing file {path}, {names[0]}: {error}") from None
    return fingers, kit.snap(finger_w), kit.snap(length)


def main(cell, names, model, gates, drains, source, well=None, sizing="build/sizing/aaf.json", gds=None, tied=True):
    """Draws a cell of one pair from the sizing, or stops with the reason and writes nothing."""
    try:
        transistors, _ = schematic.read_sizing(sizing)
    except schematic.SizingError as error:
        kit.fail(str(error))
    try:
        fingers, finger_w, length = size_of(transistors, names, model, sizing)
        print(f"{cell}: {names[0]} and {names[1]} each {fingers} fingers of {finger_w:g} um / {length:g} um")
        layout, top = kit.new_layout(cell)
        placement = draw(top, model, fingers, finger_w, length, gates, drains, source, well=well, tied=tied)
    except ValueError as error:
        kit.fail(f"{cell}: {error}")
    print(f"{cell}: units {placement['order']}")
    kit.write(layout, gds or f"build/gds/{cell}.gds")
