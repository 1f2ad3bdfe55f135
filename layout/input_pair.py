"""Input pair M1/M2"""

import importlib.util
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit

# Read the size with the schematic generator's own reader, so the layout and the
# schematic always take the same device through the same checks.
_spec = importlib.util.spec_from_file_location(
    "input_pair_schematic", os.path.join(HERE, os.pardir, "generator", "input_pair.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

# PCell geometry of sg13_hv_pmos fingers
COLUMN = 0.16
COLUMN_TO_GATE = 0.11
ACTIV_END = kit.CONT_IN_ACTIV
POLY_END = 0.18

# gate straps beyond the fingers
STRAP = 0.45
BAR = 0.26

# clearances to the rings
NTAP_GAP_X = 1.2
NTAP_GAP_Y = 1.0
PTAP_GAP = 1.0
PORT_REACH = 1.0
STRAP_HEIGHT = 0.8


def pattern(units):
    """ABBA order of the two devices' two-finger units."""
    if units % 2:
        raise ValueError(f"{units} units per device do not fill an ABBA pattern")
    return ("ABBA" * units)[: 2 * units]


def units_of(size):
    if size["dummy"] != 2:
        raise ValueError("the layout draws one two-finger dummy unit at each end")
    return size["fingers"] // 2, size["finger_w"], size["l"]


def draw(size, top):
    layout = top.layout()
    units, finger_w, length = units_of(size)
    pitch = kit.snap(COLUMN + 2 * COLUMN_TO_GATE + length)
    order = "D" + pattern(units) + "D"

    # place one two-finger PCell per unit, neighbours sharing a source column
    unit = kit.pcell(layout, "pmosHV", w=f"{2 * finger_w:.3f}u", l=f"{length:.3f}u", ng=2)

    # stop if the PCell's finger pitch differs from the one the straps are drawn for
    activ = unit.dbbox(kit.layer(layout, "Activ"))
    expected = 2 * pitch + 2 * ACTIV_END + COLUMN
    if abs(activ.width() - expected) > kit.GRID / 2 or abs(activ.height() - finger_w) > kit.GRID / 2:
        raise ValueError(f"pmosHV unit is {activ.width():.3f} x {activ.height():.3f} um, "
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

    # collect source and drains on Metal2
    straps = {"drain_p": 0.25 * finger_w, "source": 0.5 * finger_w, "drain_n": 0.75 * finger_w}
    if finger_w < 4 * STRAP_HEIGHT:
        raise ValueError(f"finger width {finger_w} um leaves no room for three Metal2 straps")
    taps = {"source": x_source + [x_drain[i] for i, name in enumerate(order) if name == "D"],
            "drain_p": [x_drain[i] for i, name in enumerate(order) if name == "A"],
            "drain_n": [x_drain[i] for i, name in enumerate(order) if name == "B"]}
    for net, y in straps.items():
        for x in taps[net]:
            kit.via1_line(top, y - STRAP_HEIGHT / 2, y + STRAP_HEIGHT / 2, x, vertical=True)

    # tie the n-well ring to the common source
    ntap_box = (-NTAP_GAP_X, bottom_y - NTAP_GAP_Y, right + NTAP_GAP_X, top_y + STRAP + NTAP_GAP_Y)
    ntap_outer = guard_ring.ring(top, "ntap", *ntap_box)
    kit.rect(top, "ThickGateOx", -0.62, bottom_y - 0.3, right + 0.62, top_y + STRAP + 0.3)
    for x in (ntap_box[0] - guard_ring.WIDTH / 2, ntap_box[2] + guard_ring.WIDTH / 2):
        kit.via1_line(top, straps["source"] - STRAP_HEIGHT / 2, straps["source"] + STRAP_HEIGHT / 2, x, vertical=True)

    # ring the well with substrate taps at vss
    well = guard_ring.nwell_edge(ntap_outer)
    ptap_outer = guard_ring.ring(top, "ptap", well[0] - PTAP_GAP, well[1] - PTAP_GAP,
                                 well[2] + PTAP_GAP, well[3] + PTAP_GAP, net="vss")

    # bring the gates out to the left and the rest to the right, on Metal2
    left_edge = ptap_outer[0] - PORT_REACH
    right_edge = ptap_outer[2] + PORT_REACH
    for net, device in (("gate_p", "A"), ("gate_n", "B")):
        x1, x2, y = bars[device]
        kit.via1_line(top, x1, x2, y, vertical=False)
        kit.rect(top, "Metal2", left_edge, y - BAR / 2, x2, y + BAR / 2)
        port(top, net, left_edge, y - BAR / 2, left_edge + 0.5, y + BAR / 2)
    for net, y in straps.items():
        kit.rect(top, "Metal2", -NTAP_GAP_X - guard_ring.WIDTH, y - STRAP_HEIGHT / 2, right_edge, y + STRAP_HEIGHT / 2)
        port(top, net, right_edge - 0.5, y - STRAP_HEIGHT / 2, right_edge, y + STRAP_HEIGHT / 2)
    return ptap_outer


def port(cell, net, x1, y1, x2, y2):
    kit.rect(cell, "Metal2.pin", x1, y1, x2, y2)
    kit.label(cell, "Metal2.text", net, (x1 + x2) / 2, (y1 + y2) / 2)


def main():
    try:
        size = schematic.load(globals().get("design", "design/input_pair.toml"), globals().get("sizing"))
    except schematic.SizeError as error:
        kit.fail(str(error))
    print(f"sized {size['fingers']} fingers of {size['finger_w']:g} um / {size['l']:g} um per device")
    layout, top = kit.new_layout("input_pair")
    try:
        draw(size, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"input_pair: {error}")
    kit.write(layout, globals().get("gds", "build/gds/input_pair.gds"))


if __name__ == "__main__":
    main()
