"""Matched rppd pair"""

import importlib.util
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import guard_ring
import kit

# Read the size with the schematic generator's own reader, so the layout and the
# schematic always take the same strips through the same checks.
_spec = importlib.util.spec_from_file_location("rpair_schematic", os.path.join(HERE, os.pardir, "generator", "rpair.py"))
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

LAYERS = {**kit.LAYERS, "PolyRes": (128, 0)}

# row and routing, in um
STRIP_GAP = 1.0
TRACK = 0.8
TRACK_GAP = 0.6
RING_GAP = 1.0
PORT_REACH = 1.0
PIN = 0.5


def whole_10nm(length, up):
    """length rounded up or down to a whole number of 10 nm"""
    steps = length / (2 * kit.GRID)
    return (math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * 2 * kit.GRID


def pattern(strips):
    """Row order of the strips, a dummy at each end and ABBA between"""
    if strips < 2 or strips % 2:
        raise ValueError(f"{strips} strips per resistor do not fill an ABBA pattern")
    return "D" + "ABBA" * (strips // 2) + "D"


def bus_sum(distances):
    """Sum over every pair of taps of the nearer tap's distance from the feed"""
    return sum(min(one, other) for one in distances for other in distances)


def lead_excess(order):
    """How many pitches farther A's port must sit than B's, or B's than A's if negative

    At equal strip currents a bus fed from one end adds r / n^2 times bus_sum of its
    tap distances, and the ABBA row puts A's taps where that sum is smaller.
    """
    last = len(order) - 1
    a = [index for index, device in enumerate(order) if device == "A"]
    b = [last - index for index, device in enumerate(order) if device == "B"]
    return (bus_sum(b) - bus_sum(a)) / len(a) ** 2


def strip_cell(layout, size):
    """One straight rppd strip; returns the cell with its body and its two Metal1 heads"""
    cell = kit.pcell(layout, "rppd", w=schematic.micron(size["w"]), l=schematic.micron(size["l"]), b=0)

    # stop if the PCell drew another body than the one routed here
    body = cell.dbbox(layout.layer(*LAYERS["PolyRes"]))
    if (abs(body.left) > kit.GRID / 2 or abs(body.bottom) > kit.GRID / 2
            or abs(body.width() - size["w"]) > kit.GRID / 2 or abs(body.height() - size["l"]) > kit.GRID / 2):
        raise ValueError(f"rppd body is {body.width():.3f} x {body.height():.3f} um at ({body.left:.3f}, "
                         f"{body.bottom:.3f}), expected {size['w']:.3f} x {size['l']:.3f} um at the origin")
    heads = sorted((shape.dbbox() for shape in cell.shapes(kit.layer(layout, "Metal1")).each()),
                   key=lambda box: box.bottom)
    if len(heads) != 2 or heads[0].top > 0 or heads[1].bottom < size["l"]:
        raise ValueError("rppd PCell does not draw one Metal1 head at each end of its body")
    return cell, heads[0], heads[1]


def track_boxes(bottom_head, top_head):
    """y spans of the near and far Metal2 tracks above and below the row"""
    near_top = (top_head.top + TRACK_GAP, top_head.top + TRACK_GAP + TRACK)
    far_top = (near_top[1] + TRACK_GAP, near_top[1] + TRACK_GAP + TRACK)
    near_bottom = (bottom_head.bottom - TRACK_GAP - TRACK, bottom_head.bottom - TRACK_GAP)
    far_bottom = (near_bottom[0] - TRACK_GAP - TRACK, near_bottom[0] - TRACK_GAP)
    return {"top": (near_top, far_top), "bottom": (near_bottom, far_bottom)}


def draw(size, top):
    layout = top.layout()
    order = pattern(size["strips"])
    cell, bottom_head, top_head = strip_cell(layout, size)
    pitch = kit.snap(size["w"] + STRIP_GAP)
    left = [index * pitch for index in range(len(order))]

    # place the strips in one row
    for x in left:
        top.insert(kit.db.DCellInstArray(cell.cell_index(), kit.db.DTrans(x, 0)))

    # A takes the far track above and the near one below, B the reverse, so each
    # resistor has one long and one short stub per strip.
    tracks = track_boxes(bottom_head, top_head)
    lanes = {("A", "top"): tracks["top"][1], ("B", "top"): tracks["top"][0],
             ("A", "bottom"): tracks["bottom"][0], ("B", "bottom"): tracks["bottom"][1]}
    heads = {"top": top_head, "bottom": bottom_head}

    # run a Metal1 stub from each head to its track and drop Via1 on it
    for index, device in enumerate(order):
        if device == "D":
            continue
        for side, head in heads.items():
            y1, y2 = lanes[device, side]
            x1, x2 = left[index] + head.left, left[index] + head.right
            if side == "top":
                kit.rect(top, "Metal1", x1, head.bottom, x2, y2)
            else:
                kit.rect(top, "Metal1", x1, y1, x2, head.top)
            kit.via1_line(top, x1, x1 + whole_10nm(x2 - x1, up=False), (y1 + y2) / 2, vertical=False)

    # Ring the row with substrate taps at vss. Its sides are kept to whole 10 nm,
    # because kit.contacts snaps each cut on its own and, from a half-grid start,
    # alternates the pitch by 5 nm and breaks Cnt.b.
    box = top.dbbox()
    x1, y1 = box.left - RING_GAP, box.bottom - RING_GAP
    inner = (x1, y1, x1 + whole_10nm(box.width() + 2 * RING_GAP, up=True),
             y1 + whole_10nm(box.height() + 2 * RING_GAP, up=True))
    outer = guard_ring.ring(top, "ptap", *inner, net="vss")

    # tie both heads of each dummy to the ring on Metal1
    for index in (0, len(order) - 1):
        for head in heads.values():
            if index == 0:
                kit.rect(top, "Metal1", inner[0] - guard_ring.WIDTH / 2, head.bottom, left[index] + head.right, head.top)
            else:
                kit.rect(top, "Metal1", left[index] + head.left, head.bottom, inner[2] + guard_ring.WIDTH / 2, head.top)

    # Run the buses out over the ring, A to the left and B to the right. The port
    # of the resistor with the lower bus drop moves out, so both drop the same.
    excess = lead_excess(order) * pitch
    left_edge = outer[0] - PORT_REACH - max(excess, 0)
    right_edge = outer[2] + PORT_REACH + max(-excess, 0)
    first, last = left[1] + bottom_head.left, left[-2] + bottom_head.right
    for (device, side), (y1, y2) in lanes.items():
        net = device.lower() + ("2" if side == "top" else "1")
        if device == "A":
            kit.rect(top, "Metal2", left_edge, y1, last, y2)
            port(top, net, left_edge, y1, left_edge + PIN, y2)
        else:
            kit.rect(top, "Metal2", first, y1, right_edge, y2)
            port(top, net, right_edge - PIN, y1, right_edge, y2)
    return outer


def port(cell, net, x1, y1, x2, y2):
    kit.rect(cell, "Metal2.pin", x1, y1, x2, y2)
    kit.label(cell, "Metal2.text", net, (x1 + x2) / 2, (y1 + y2) / 2)


def main():
    try:
        size = schematic.read(globals().get("sizing", "build/sizing/rpair.json"))
    except schematic.SizeError as error:
        kit.fail(str(error))
    print(f"sized {size['strips']} strips of {size['w']:g} um x {size['l']:g} um per resistor")
    layout, top = kit.new_layout("rpair")
    try:
        draw(size, top)
    except (KeyError, ValueError) as error:
        kit.fail(f"rpair: {error}")
    kit.write(layout, globals().get("gds", "build/gds/rpair.gds"))


if __name__ == "__main__":
    main()
