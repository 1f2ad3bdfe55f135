"""Matched rppd pair schematic and layout tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from modules import draw_layout, load

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "rpair.gds"
SIZING = Path(os.environ.get("RPAIR_SIZING", ROOT / "build" / "sizing" / "rpair.json"))
PORTS = ("a1", "a2", "b1", "b2")

METAL1, METAL1_TEXT = (8, 0), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
POLYRES = (128, 0)

EXAMPLE = {
    "format": "amethyst-rpair-1",
    "generator": "amethyst_sizer.pair",
    "resistor": {"device": "rppd", "strips": 4, "strip_w_um": 5.0, "strip_l_um": 18.985,
                 "strip_ohm": 1000.0, "value_ohm": 250.0, "area_um2": 379.7},
    "predicted": {"sigma_pct": 0.11, "yield": 0.99, "pass_probability": 0.999, "samples": 200,
                  "within_pct": 0.3, "least_passing": 190},
}


check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
rpair = load("rpair_layout", ROOT / "layout" / "rpair.py")


def generate(sizing, output):
    command = [sys.executable, str(ROOT / "generator" / "rpair.py"), str(sizing), str(output)]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def draw(sizing, output):
    return draw_layout(ROOT / "layout" / "rpair.py", timeout=120, sizing=sizing, gds=output)


def write_sizing(folder, **changes):
    """Copies the example with fields of the resistor replaced, or removed when given as None."""
    sizing = json.loads(json.dumps(EXAMPLE))
    for field, value in changes.items():
        if value is None:
            sizing["resistor"].pop(field, None)
        else:
            sizing["resistor"][field] = value
    path = folder / "rpair.json"
    path.write_text(json.dumps(sizing, indent=1))
    return path


# Sizing files that both the generator and the layout must refuse
def missing(folder):
    return folder / "missing.json"


def garbled(folder):
    path = folder / "rpair.json"
    path.write_text('{"format": "amethyst-rpair-1", "resistor": {"strips": 4,')
    return path


def wrong_format(folder):
    path = folder / "rpair.json"
    path.write_text(json.dumps({**EXAMPLE, "format": "amethyst-sizing-1"}))
    return path


def no_resistor(folder):
    path = folder / "rpair.json"
    path.write_text(json.dumps({key: value for key, value in EXAMPLE.items() if key != "resistor"}))
    return path


BAD_SIZINGS = [
    pytest.param(missing, "not found", id="missing"),
    pytest.param(garbled, "not valid JSON", id="garbled"),
    pytest.param(wrong_format, "has format 'amethyst-sizing-1'", id="wrong-format"),
    pytest.param(no_resistor, "has no resistor", id="no-resistor"),
    pytest.param(lambda folder: write_sizing(folder, device="rhigh"), "not rppd", id="rhigh"),
    pytest.param(lambda folder: write_sizing(folder, strips="4"), "no numeric strips", id="text-strips"),
    pytest.param(lambda folder: write_sizing(folder, strip_l_um=None), "no numeric strip_l_um", id="no-length"),
    pytest.param(lambda folder: write_sizing(folder, strips=3, strip_ohm=750.0), "not an even count", id="odd"),
    pytest.param(lambda folder: write_sizing(folder, strips=0), "not an even count", id="no-strips"),
    pytest.param(lambda folder: write_sizing(folder, strip_w_um=5.002), "width of 5.002 um, not on the 5 nm grid",
                 id="width-off-grid"),
    pytest.param(lambda folder: write_sizing(folder, strip_l_um=18.987), "length of 18.987 um, not on the 5 nm grid",
                 id="length-off-grid"),
    pytest.param(lambda folder: write_sizing(folder, strip_w_um=0.4), "outside the rppd PCell's 0.5 to 1000 um",
                 id="narrow"),
    pytest.param(lambda folder: write_sizing(folder, strip_l_um=1200.0), "outside the rppd PCell's 0.5 to 1000 um",
                 id="too-long"),
    pytest.param(lambda folder: write_sizing(folder, value_ohm=300.0), "do not make 300 ohm", id="value-mismatch"),
    pytest.param(lambda folder: write_sizing(folder, value_ohm=0), "do not make 0 ohm", id="zero-value"),
]


# Schematic

def test_schematic_of_the_example(tmp_path):
    output = tmp_path / "rpair.spice"
    result = generate(write_sizing(tmp_path), output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    print(text, end="")
    assert text == (
        "* Matched rppd pair, written by generator/rpair.py\n"
        ".subckt rpair a1 a2 b1 b2 vss\n"
        "XRA a1 a2 vss rppd w=5u l=18.985u b=0 m=4\n"
        "XRB b1 b2 vss rppd w=5u l=18.985u b=0 m=4\n"
        ".ends rpair\n")


def test_schematic_gives_sizes_with_a_prefix(tmp_path):
    output = tmp_path / "rpair.spice"
    result = generate(write_sizing(tmp_path, strips=6, strip_w_um=2.0, strip_l_um=9.995, strip_ohm=1500.0), output)
    assert result.returncode == 0, result.stderr
    devices = [line for line in output.read_text().splitlines() if line.startswith("X")]
    print("\n".join(devices))
    assert len(devices) == 2
    for line in devices:
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        assert sizes == {"w": "2u", "l": "9.995u", "b": "0", "m": "6"}


@pytest.mark.parametrize("make_sizing, message", BAD_SIZINGS)
def test_schematic_refuses_bad_sizing(tmp_path, make_sizing, message):
    sizing = make_sizing(tmp_path)
    output = tmp_path / "out.spice"
    result = generate(sizing, output)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert f"sizing file {sizing}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not output.exists()


# Row order

def centroid_offset(row):
    """Centroid of A less that of B, in strip pitches"""
    places = {name: [index for index, device in enumerate(row) if device == name] for name in "AB"}
    return sum(places["A"]) / len(places["A"]) - sum(places["B"]) / len(places["B"])


@pytest.mark.parametrize("strips", [2, 4, 6, 8, 12])
def test_pattern_is_common_centroid(strips):
    row = rpair.pattern(strips)
    print(f"{strips} strips per resistor: {row}")
    assert row[0] == row[-1] == "D" and "D" not in row[1:-1]
    assert row.count("A") == row.count("B") == strips
    assert centroid_offset(row) == 0


@pytest.mark.parametrize("row, offset", [("DABABABABD", -1.0), ("DBABABABAD", 1.0), ("DAABBAABBD", -2.0),
                                         ("DBBAABBAAD", 2.0)])
def test_shifted_row_is_caught(row, offset):
    print(f"{row}: A - B = {centroid_offset(row)} pitches")
    assert centroid_offset(row) == offset


@pytest.mark.parametrize("strips", [0, 3, 5])
def test_odd_or_no_strip_count_is_refused(strips):
    with pytest.raises(ValueError):
        rpair.pattern(strips)


# Layout

def read_size(path):
    assert path.is_file(), (f"{path} is missing: run the pair's sizer, or set RPAIR_SIZING to the sizing "
                            "that build/gds/rpair.gds was drawn from")
    return json.loads(path.read_text())["resistor"]


class Drawn:
    """A drawn pair with each strip's place and the nets at its two ends"""

    def __init__(self, path):
        print(f"reading {path}")
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n, self.layers = check.extract(self.layout, self.top)
        self.strips = []
        for body in self.region(POLYRES).each_merged():
            box = body.bbox().to_dtype(self.layout.dbu)
            ends = tuple(self.net_at(box.center().x, y) for y in (box.bottom - 0.1, box.top + 0.1))
            self.strips.append((box, ends))
        self.strips.sort(key=lambda strip: strip[0].left)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def net_at(self, x, y):
        net = self.l2n.probe_net(self.layers["gatpoly"], db.DPoint(x, y))
        return net.name if net and net.name else "unnamed"

    def row(self):
        names = {("a1", "a2"): "A", ("b1", "b2"): "B", ("vss", "vss"): "D"}
        return "".join(names.get(ends, "?") for _, ends in self.strips)

    def net_shapes(self, name, layer):
        net = next(net for net in self.l2n.netlist().top_circuits()[0].each_net() if net.name == name)
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def bus_drop(self, name):
        """Drop along a port's Metal2 bus at equal strip currents, in um of bus

        A bus fed at its pin, with taps at distances d, drops r / n^2 times the sum
        over every pair of taps of the nearer one's distance.
        """
        pins = db.Region(self.top.shapes(self.layout.layer(*METAL2_PIN)))
        pin = next(box for box in (polygon.bbox() for polygon in pins.each())
                   if not self.net_shapes(name, "metal2").interacting(db.Region(box)).is_empty())
        vias = [via.bbox().center().x for via in self.net_shapes(name, "via1").each()]
        taps = []
        for box, _ in self.strips:
            inside = [x * self.layout.dbu for x in vias if box.left <= x * self.layout.dbu <= box.right]
            if inside:
                taps.append(sum(inside) / len(inside))
        feed = pin.center().x * self.layout.dbu
        distances = [abs(tap - feed) for tap in taps]
        return sum(min(one, other) for one in distances for other in distances) / len(distances) ** 2


@pytest.fixture(scope="module")
def built():
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing, build it with make layout"
    return Drawn(GDS), read_size(SIZING)


@pytest.fixture(scope="module")
def six_strips(tmp_path_factory):
    """Layout drawn from a sizing of six narrower strips"""
    folder = tmp_path_factory.mktemp("rpair")
    sizing = write_sizing(folder, strips=6, strip_w_um=2.0, strip_l_um=9.995, strip_ohm=1500.0)
    output = folder / "rpair.gds"
    result = draw(sizing, output)
    assert result.returncode == 0, result.stdout + result.stderr
    return Drawn(output), read_size(sizing)


@pytest.fixture(params=["built", "six_strips"])
def drawn(request):
    return request.getfixturevalue(request.param)


def test_strips_follow_the_sizing(drawn):
    pair, size = drawn
    sizes = {(round(box.width(), 3), round(box.height(), 3)) for box, _ in pair.strips}
    print(f"{len(pair.strips)} strips of {sizes} um, row {pair.row()}")
    assert len(pair.strips) == 2 * size["strips"] + 2
    assert sizes == {(size["strip_w_um"], size["strip_l_um"])}


def test_row_is_abba_between_dummies(drawn):
    pair, size = drawn
    assert pair.row() == "D" + "ABBA" * (size["strips"] // 2) + "D"


def test_dummies_are_on_vss_at_both_ends(drawn):
    pair, _ = drawn
    for box, ends in (pair.strips[0], pair.strips[-1]):
        print(f"dummy at x = {box.center().x:.3f} um: ends on {ends}")
        assert ends == ("vss", "vss")
    assert all(ends != ("vss", "vss") for _, ends in pair.strips[1:-1])


def test_strips_share_one_centroid(drawn):
    pair, _ = drawn
    places = {"A": [], "B": []}
    for (box, _), device in zip(pair.strips, pair.row()):
        if device in places:
            places[device].append(box.center().x)
    centroid = {device: sum(xs) / len(xs) for device, xs in places.items()}
    row = [box.center().x for box, _ in pair.strips]
    print(f"centroids {centroid}, row centre {(row[0] + row[-1]) / 2:.3f}")
    assert abs(centroid["A"] - centroid["B"]) < 0.001
    assert abs(centroid["A"] - (row[0] + row[-1]) / 2) < 0.001


def test_strips_are_evenly_spaced(drawn):
    pair, _ = drawn
    steps = {round(b.left - a.left, 3) for (a, _), (b, _) in zip(pair.strips, pair.strips[1:])}
    print(f"strip pitches {steps}")
    assert len(steps) == 1


def test_stubs_are_matched(drawn):
    pair, _ = drawn
    a, b = ((pair.net_shapes(top, "metal1").area() + pair.net_shapes(bottom, "metal1").area()) * pair.layout.dbu ** 2
            for top, bottom in (("a2", "a1"), ("b2", "b1")))
    print(f"Metal1 of A {a:.3f} um2, of B {b:.3f} um2")
    assert a > 0 and abs(a - b) <= 0.001 * a


def test_buses_drop_alike(drawn):
    pair, size = drawn
    heights = {round(pair.net_shapes(port, "metal2").bbox().height() * pair.layout.dbu, 3) for port in PORTS}
    drops = {port: pair.bus_drop(port) for port in PORTS}
    print(f"bus heights {heights} um, drops {drops}")
    assert len(heights) == 1
    a, b = drops["a1"] + drops["a2"], drops["b1"] + drops["b2"]
    assert abs(a - b) < 0.01, f"A's buses drop as {a:.3f} um of bus and B's as {b:.3f} um"


def test_no_wire_over_a_body(drawn):
    pair, _ = drawn
    bodies = pair.region(POLYRES)
    for metal in (METAL1, METAL2):
        over = pair.region(metal) & bodies
        assert over.is_empty(), f"{metal} over a strip body at {over.bbox().to_dtype(pair.layout.dbu)}"


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    pair, _ = drawn
    layout, top = pair.layout, pair.top

    def hit(layer, point):
        shapes = db.Region(top.shapes(layout.layer(*layer)))
        return not shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()

    # collect the labels of the top cell with the metal under each
    labels = []
    for text_layer, metal in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2)):
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            labels.append((shape.text.string, metal, hit(metal, point), hit(METAL2_PIN, point)))
    print(f"labels in {top.name}: {labels}")

    assert sorted(name for name, *_ in labels) == sorted([*PORTS, "vss"])
    for name, metal, on_metal, on_pin in labels:
        assert on_metal, f"{name} is not on a {metal} shape of the top cell"
        if name in PORTS:
            assert metal == METAL2 and on_pin, f"{name} is not on a Metal2 pin"


@pytest.mark.parametrize("make_sizing, message", BAD_SIZINGS)
def test_layout_refuses_bad_sizing(tmp_path, make_sizing, message):
    sizing = make_sizing(tmp_path)
    output = tmp_path / "rpair.gds"
    result = draw(sizing, output)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert f"sizing file {sizing}" in result.stderr
    assert not output.exists()
