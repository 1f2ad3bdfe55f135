"""SG13G2 drawing helpers"""

import os
import sys
import tomllib

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# cut rules used by the drawing code
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA1_END = 0.05


def fail(message):
    """Stops the script with a message and a non-zero exit.

    Under klayout -zz, sys.exit with a string prints nothing and exits 0, so the
    message is written here and the exit code is given as a number.
    """
    sys.stderr.write(message + "\n")
    sys.stderr.flush()
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose)


def rect(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(box)
    return box


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def pcell(layout, name, **params):
    if db.Library.library_by_name("SG13_dev") is None:
        fail("kit: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"kit: SG13_dev has no PCell {name}")
    return cell


def cut_positions(start, stop, size, space):
    """Centres of the cuts that fit between start and stop, spread evenly."""
    count = int((stop - start + space) // (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def contacts(cell, x1, y1, x2, y2):
    """Fills a box with contacts at the single-row spacing."""
    for x in cut_positions(x1, x2, CONT, CONT_SPACE):
        for y in cut_positions(y1, y2, CONT, CONT_SPACE):
            rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def via1_line(cell, start, stop, across, vertical):
    """Via1 cuts along a line from start to stop, with their Metal1 and Metal2 landings."""
    centres = cut_positions(start + VIA1_END, stop - VIA1_END, VIA1, VIA1_SPACE)
    if not centres:
        raise ValueError(f"no room for a Via1 between {start} and {stop} um")

    def box(along1, along2, across1, across2):
        return (across1, along1, across2, along2) if vertical else (along1, across1, along2, across2)

    for centre in centres:
        rect(cell, "Via1", *box(centre - VIA1 / 2, centre + VIA1 / 2, across - VIA1 / 2, across + VIA1 / 2))
    half = VIA1 / 2 + 0.01
    ends = (centres[0] - VIA1 / 2 - VIA1_END, centres[-1] + VIA1 / 2 + VIA1_END)
    for metal in ("Metal1", "Metal2"):
        rect(cell, metal, *box(*ends, across - half, across + half))


def read_design(path):
    if not os.path.isfile(path):
        fail(f"kit: design file {path} not found")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            fail(f"kit: design file {path} is not valid TOML: {error}")


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
