"""Guard-ring check cases"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
RES = (24, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

GRID = 0.005
TAP_WIDTH = 0.5
CONT_SIZE = 0.16

GOOD = dict(
    ntap_net="source",
    source_strap=True,
    well_ptap_net="vss",
    nmos_ptap_net="vss",
    nmos_ptap_label="metal1",
    shorted=False,
    split_well=False,
    bare_gate=False,
    gap=None,
    ntap_type="ntap",
    nmos_ring_type="ptap",
    well_ring=True,
    extra=None,
    devices=True,
    second_top=False,
)

CASES = {
    "good": {},
    "good_vdd": dict(ntap_net="vdd"),
    "ptap_gap_nmos": dict(gap="nmos"),
    "ptap_gap_well": dict(gap="well"),
    "ntap_gap": dict(gap="ntap"),
    "wrong_tap_pmos": dict(ntap_type="ptap"),
    "wrong_tap_nmos": dict(nmos_ring_type="ntap"),
    "outside_nmos": dict(extra="nmos"),
    "outside_pmos": dict(extra="pmos"),
    "beside_l_ring": dict(extra="l_ring"),
    "ntap_to_drain": dict(ntap_net="drain_p"),
    "ntap_unwired": dict(source_strap=False),
    "ptap_to_source": dict(well_ptap_net="source"),
    "ptap_unlabelled": dict(nmos_ptap_net=None),
    "ptap_shorted": dict(shorted=True),
    "label_metal3": dict(nmos_ptap_label="metal3"),
    "label_metal3_no_via2": dict(nmos_ptap_label="metal3_no_via2"),
    "split_well": dict(split_well=True),
    "no_well_ring": dict(well_ring=False),
    "no_devices": dict(devices=False),
    "bare_gate": dict(bare_gate=True),
    "two_tops": dict(second_top=True),
}

PAIR = dict(ring_net="vss", gap=False, outside=())

PAIR_CASES = {
    "pair": {},
    "pair_gap": dict(gap=True),
    "pair_ring_bias": dict(ring_net="bias"),
    "pair_outside": dict(outside=("rppd",)),
    "pair_outside_kinds": dict(outside=("rppd", "rhigh", "rsil")),
}

STRIP_W = 1.0
STRIP_L = 8.0
STRIP_PITCH = 2.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y, layer=METAL1_TEXT):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def contact(self, cell, x, y):
        half = CONT_SIZE / 2
        self.box(cell, CONT, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def pmos_pair_cell(drawing):
    """Two PMOS sharing the middle diffusion as source"""
    cell = drawing.layout.create_cell("pmos_pair")
    drawing.box(cell, ACTIV, 0, 0, 6, 2)
    drawing.box(cell, PSD, -0.3, -0.3, 6.3, 2.3)
    drawing.box(cell, GATPOLY, 1.5, -0.5, 2.0, 2.5)
    drawing.box(cell, GATPOLY, 4.0, -0.5, 4.5, 2.5)
    for x in (0.75, 3.0, 5.25):
        drawing.contact(cell, x, 1.0)
        drawing.box(cell, METAL1, x - 0.3, 0.3, x + 0.3, 1.7)
    return cell


def nmos_cell(drawing):
    cell = drawing.layout.create_cell("nmos")
    drawing.box(cell, ACTIV, 0, 0, 3, 2)
    drawing.box(cell, GATPOLY, 1.25, -0.5, 1.75, 2.5)
    for x in (0.6, 2.4):
        drawing.contact(cell, x, 1.0)
        drawing.box(cell, METAL1, x - 0.3, 0.3, x + 0.3, 1.7)
    return cell


def ring_cell(drawing, name, width, height, tap, gap=False):
    """Tap ring of four abutting bars, as the kit's tap cells would be placed"""
    cell = drawing.layout.create_cell(name)
    bars = [
        (0, 0, width, TAP_WIDTH),
        (0, height - TAP_WIDTH, width, height),
        (width - TAP_WIDTH, 0, width, height),
    ]

    # Open the left bar by one grid step
    if gap:
        middle = round(height / 2, 3)
        left_bars = [(0, 0, TAP_WIDTH, middle), (0, middle + GRID, TAP_WIDTH, height)]
    else:
        left_bars = [(0, 0, TAP_WIDTH, height)]

    for bar in bars + left_bars:
        drawing.box(cell, ACTIV, *bar)
    for bar in bars + [(0, 0, TAP_WIDTH, height)]:
        drawing.box(cell, METAL1, *bar)

    # Cover the ring with pSD for a ptap
    if tap == "ptap":
        frame = db.Region(db.Box(-100, -100, int(width * 1000) + 100, int(height * 1000) + 100))
        frame -= db.Region(db.Box(600, 600, int(width * 1000) - 600, int(height * 1000) - 600))
        cell.shapes(drawing.layout.layer(*PSD)).insert(frame)

    # Contact the bottom and top bars
    x = 1.0
    while x < width - 0.9:
        drawing.contact(cell, x, TAP_WIDTH / 2)
        drawing.contact(cell, x, height - TAP_WIDTH / 2)
        x += 1.0
    return cell


def draw(path, **options):
    """Draw one case into a GDS file"""
    options = {**GOOD, **options}
    gap = options["gap"]
    drawing = Drawing()

    # Place the PMOS pair in its well
    if options["devices"]:
        drawing.place(pmos_pair_cell(drawing), 0, 0)
        for text, x in (("drain_p", 0.75), ("source", 3.0), ("drain_n", 5.25)):
            drawing.label(text, x, 1.0)

    # Draw the well, or a well frame under the ring apart from the devices' island
    if options["split_well"]:
        frame = db.Region(db.Box(-2000, -2000, 8000, 4000)) - db.Region(db.Box(-900, -900, 6900, 2900))
        drawing.top.shapes(drawing.layout.layer(*NWELL)).insert(frame)
        drawing.box(drawing.top, NWELL, -0.6, -0.6, 6.6, 2.6)
    else:
        drawing.box(drawing.top, NWELL, -2.0, -2.0, 8.0, 4.0)

    # Tie the ntap ring to the pair's source through a strap
    ntap = ring_cell(drawing, "ntap_ring", 9, 5, options["ntap_type"], gap == "ntap")
    drawing.place(ntap, -1.5, -1.5)
    if options["ntap_net"]:
        drawing.label(options["ntap_net"], 1.0, -1.25)
    if options["ntap_net"] == "source" and options["source_strap"]:
        drawing.box(drawing.top, METAL1, 2.8, -1.5, 3.2, 0.5)

    # Surround the well with a ptap ring
    if options["well_ring"]:
        well_ptap = ring_cell(drawing, "well_ptap_ring", 13, 9, "ptap", gap == "well")
        drawing.place(well_ptap, -3.5, -3.5)
        if options["well_ptap_net"]:
            drawing.label(options["well_ptap_net"], 3.0, -3.25)
        if options["shorted"]:
            drawing.label("source", 5.0, -3.25)

    # Place the NMOS in its own ptap ring
    if options["devices"]:
        drawing.place(nmos_cell(drawing), 20, 0)
        drawing.label("vss", 20.6, 1.0)
        drawing.label("bias", 22.4, 1.0)
    nmos_ptap = ring_cell(drawing, "nmos_ptap_ring", 6, 5, options["nmos_ring_type"], gap == "nmos")
    drawing.place(nmos_ptap, 18.5, -1.5)
    if options["nmos_ptap_net"] and options["nmos_ptap_label"] == "metal1":
        drawing.label(options["nmos_ptap_net"], 21.5, -1.25)

    # Label the ring on Metal3 through a via stack
    if options["nmos_ptap_net"] and options["nmos_ptap_label"] != "metal1":
        drawing.box(drawing.top, VIA1, 21.405, -1.345, 21.595, -1.155)
        drawing.box(drawing.top, METAL2, 21.2, -1.5, 21.8, -1.0)
        if options["nmos_ptap_label"] == "metal3":
            drawing.box(drawing.top, VIA2, 21.405, -1.345, 21.595, -1.155)
        drawing.box(drawing.top, METAL3, 21.2, -1.5, 21.8, -1.0)
        drawing.label(options["nmos_ptap_net"], 21.5, -1.25, METAL3_TEXT)

    # Add a device outside every ring
    if options["extra"] == "nmos":
        drawing.place(drawing.layout.cell("nmos"), 40, 0)
    if options["extra"] == "pmos":
        drawing.place(drawing.layout.cell("pmos_pair"), 40, 10)
        drawing.box(drawing.top, NWELL, 39, 9, 47, 13)

    # Place an NMOS in the notch of an L-shaped ring, inside its bounding box only
    if options["extra"] == "l_ring":
        outer = db.Region(db.Polygon([db.Point(x, y) for x, y in
                                      ((40000, 0), (50000, 0), (50000, 5000), (45000, 5000), (45000, 10000),
                                       (40000, 10000))]))
        inner = outer.sized(-500)
        for layer, region in ((ACTIV, outer - inner), (METAL1, outer - inner),
                              (PSD, outer.sized(100) - inner.sized(-100))):
            drawing.top.shapes(drawing.layout.layer(*layer)).insert(region)
        for x in (41.0, 43.0, 45.0, 47.0):
            drawing.contact(drawing.top, x, 0.25)
        drawing.label("vss", 42.0, 0.25)
        drawing.place(drawing.layout.cell("nmos"), 46, 6.5)

    # Cover a whole Activ island with GatPoly
    if options["bare_gate"]:
        drawing.box(drawing.top, ACTIV, 30, 0, 31, 1)
        drawing.box(drawing.top, GATPOLY, 29.5, -0.5, 31.5, 1.5)

    # Add an unrelated second top cell
    if options["second_top"]:
        spare = drawing.layout.create_cell("SPARE")
        drawing.box(spare, METAL1, 0, 0, 1, 1)

    drawing.layout.write(str(path))
    return Path(path)


def strip(drawing, x, kind="rppd"):
    """Straight poly resistor strip with its heads, as the kit's PCells draw one"""
    cell, right = drawing.top, x + STRIP_W
    drawing.box(cell, POLYRES, x, 0, right, STRIP_L)
    drawing.box(cell, EXTBLOCK, x - 0.2, -0.61, right + 0.2, STRIP_L + 0.61)
    for bottom, top in ((-0.43, 0), (STRIP_L, STRIP_L + 0.43)):
        middle = (bottom + top) / 2
        drawing.box(cell, GATPOLY, x, bottom, right, top)
        drawing.box(cell, CONT, x + 0.07, middle - CONT_SIZE / 2, right - 0.07, middle + CONT_SIZE / 2)
        drawing.box(cell, METAL1, x + 0.02, middle - 0.15, right - 0.02, middle + 0.15)

    # add the implants of the kind
    if kind in ("rppd", "rhigh"):
        drawing.box(cell, PSD, x - 0.18, -0.61, right + 0.18, STRIP_L + 0.61)
        drawing.box(cell, SALBLOCK, x - 0.2, 0, right + 0.2, STRIP_L)
    if kind == "rhigh":
        drawing.box(cell, NSD, x - 0.18, -0.61, right + 0.18, STRIP_L + 0.61)
    if kind == "rsil":
        drawing.box(cell, RES, x, 0, right, STRIP_L)


def draw_pair(path, **options):
    """Draw a resistor pair case: D A B D in a ptap ring"""
    options = {**PAIR, **options}
    drawing = Drawing()

    # Place the strips and label the pair's ends
    for index in range(4):
        strip(drawing, index * STRIP_PITCH)
    for text, x, y in (("a1", 2.5, -0.215), ("a2", 2.5, STRIP_L + 0.215), ("b1", 4.5, -0.215),
                       ("b2", 4.5, STRIP_L + 0.215)):
        drawing.label(text, x, y)

    # Tie the dummies' heads to the ring
    for x1, x2 in ((-1.75, 0.98), (6.02, 8.75)):
        for y in (-0.215, STRIP_L + 0.215):
            drawing.box(drawing.top, METAL1, x1, y - 0.15, x2, y + 0.15)

    # Ring the row
    ring = ring_cell(drawing, "pair_ptap_ring", 11, 13, "ptap", options["gap"])
    drawing.place(ring, -2.0, -2.5)
    drawing.label(options["ring_net"], 3.5, -2.25)

    # Add strips outside the ring
    for index, kind in enumerate(options["outside"]):
        strip(drawing, 20 + index * 3, kind)

    drawing.layout.write(str(path))
    return Path(path)


def write(name, folder):
    """Draw the named case into folder and return its path"""
    if name in PAIR_CASES:
        return draw_pair(Path(folder) / f"{name}.gds", **PAIR_CASES[name])
    return draw(Path(folder) / f"{name}.gds", **CASES[name])


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name in [*CASES, *PAIR_CASES]:
        print(f"writing {write(name, folder)}")
