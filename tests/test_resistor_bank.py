"""Resistor bank layout tests"""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest
from modules import assert_refused, copy_sizing, draw_layout, load

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
PORTS = "voutp voutn vinp vinn o1p o1n zp zn cm1 cm2 vss".split()
GRID = 0.005

# P and N device of each kind, and the ends of each device as the filter schematic wires them
KINDS = {"Rf": ("RFP", "RFN"), "Rz": ("RZP", "RZN"), "RCM1": ("RCM1P", "RCM1N"), "RCM2": ("RCM2P", "RCM2N")}
ENDS = {"RFP": ("voutp", "vinn"), "RFN": ("voutn", "vinp"), "RZP": ("o1p", "zp"), "RZN": ("o1n", "zn"),
        "RCM1P": ("o1p", "cm1"), "RCM1N": ("o1n", "cm1"), "RCM2P": ("voutp", "cm2"), "RCM2N": ("voutn", "cm2")}
EXAMPLE = {"Rf": (1.0, 9.46, 1), "Rz": (4.0, 4.265, 1), "RCM1": (0.5, 48.955, 2), "RCM2": (0.5, 45.015, 1)}

METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA1 = (19, 0)
POLYRES = (128, 0)

check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
bank = load("resistor_bank_layout", ROOT / "layout" / "resistor_bank.py")
plain = load("aaf_plain_reader", ROOT / "generator" / "aaf_plain.py")


def draw(sizing, output):
    return draw_layout(ROOT / "layout" / "resistor_bank.py", timeout=120, sizing=sizing, gds=output)


def example(**resistors):
    """A sizing that the filter's reader takes, with the bank's resistors as (w, l, segments) and small others"""
    sizes = {**EXAMPLE, **resistors}
    devices = {name: {"type": "sg13_hv_pmos", "w_um": 1.0, "l_um": 0.5, "fingers": 1} for name in plain.TRANSISTORS}
    passives = {name: {"device": "cap_cmim", "w_um": 10.0, "l_um": 10.0, "count": 1}
                for name in plain.PASSIVES if name.startswith("C")}
    for name, (w, l, segments) in sizes.items():
        passives[name] = {"device": "rppd", "w_um": w, "l_um": l, "segments": segments}
    return {"format": plain.SIZING_FORMAT, "devices": devices, "passives": passives}


def write(folder, sizing):
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2))
    return path


def sizes_of(sizing_path):
    passives = json.loads(Path(sizing_path).read_text())["passives"]
    return {kind: (passives[kind]["w_um"], passives[kind]["l_um"], passives[kind]["segments"]) for kind in KINDS}


# Reading a drawn bank

@dataclass
class Strip:
    box: db.DBox
    lying: bool
    names: tuple
    keys: tuple

    @property
    def size(self):
        """Width across the current and length along it, in um"""
        if self.lying:
            return round(self.box.height(), 3), round(self.box.width(), 3)
        return round(self.box.width(), 3), round(self.box.height(), 3)

    def along_row(self):
        """Centre on the axis that the strips of a row stand side by side on"""
        return self.box.center().y if self.lying else self.box.center().x

    def across_row(self):
        return self.box.center().x if self.lying else self.box.center().y

    def is_dummy(self):
        return self.names == ("vss", "vss")


class Drawn:
    """A drawn bank with each strip's place and the nets at its two ends"""

    def __init__(self, path):
        print(f"reading {path}")
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n, self.layers = check.extract(self.layout, self.top)
        dbu = self.layout.dbu
        self.strips = []
        for body in self.layers["polyres"].each_merged():
            box = body.bbox().to_dtype(dbu)
            heads = self.layers["gatpoly"].interacting(db.Region(body.bbox().enlarged(1, 1))).bbox().to_dtype(dbu)
            lying = heads.width() > box.width() + GRID
            centre = box.center()
            if lying:
                points = (db.DPoint(box.left - 0.1, centre.y), db.DPoint(box.right + 0.1, centre.y))
            else:
                points = (db.DPoint(centre.x, box.bottom - 0.1), db.DPoint(centre.x, box.top + 0.1))
            nets = [self.l2n.probe_net(self.layers["gatpoly"], point) for point in points]
            names = tuple(net.name if net is not None and net.name else "" for net in nets)
            keys = tuple(net.cluster_id if net is not None else None for net in nets)
            self.strips.append(Strip(box, lying, names, keys))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def chain(self, device):
        """The strips of a device from its first net to its last, joined through unlabelled nets"""
        first, last = ENDS[device]
        found = []
        for start in self.strips:
            if first not in start.names:
                continue
            path, strip, end = [start], start, start.names.index(first)
            while not strip.names[1 - end]:
                key = strip.keys[1 - end]
                following = [other for other in self.strips if other is not strip and key in other.keys]
                if len(following) != 1:
                    break
                strip = following[0]
                end = strip.keys.index(key)
                path.append(strip)
            if strip.names[1 - end] == last:
                found.append(path)
        assert len(found) == 1, f"{device}: {len(found)} chains of strips from {first} to {last}"
        return found[0]

    def row_of(self, kind):
        """Strips that share the row of a kind's pair, in order along the row, with the pair's own marked"""
        pair = [strip for device in KINDS[kind] for strip in self.chain(device)]
        lying = {strip.lying for strip in pair}
        assert len(lying) == 1, f"{kind}: lying and standing strips in one pair"
        span = {(round(strip.across_row(), 3), strip.size) for strip in pair}
        assert len(span) == 1, f"{kind}: strips of the pair do not line up: {span}"
        row = [strip for strip in self.strips if strip.lying in lying
               and (round(strip.across_row(), 3), strip.size) in span]
        row.sort(key=Strip.along_row)
        return row, [any(strip is member for member in pair) for strip in row]


@pytest.fixture(scope="module")
def drawn_present(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_bank")
    sizing = copy_sizing(folder)
    output = folder / "resistor_bank.gds"
    result = draw(sizing, output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return Drawn(output), sizing


@pytest.fixture(scope="module")
def drawn_example(tmp_path_factory):
    """A bank with three segments of RCM1 and two of RCM2, which turns the chains on both sides"""
    folder = tmp_path_factory.mktemp("resistor_bank_example")
    sizing = write(folder, example(RCM1=(0.6, 30.0, 3), RCM2=(0.8, 25.0, 2), Rf=(2.0, 12.0, 1)))
    output = folder / "resistor_bank.gds"
    result = draw(sizing, output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return Drawn(output), sizing


@pytest.fixture(params=["drawn_present", "drawn_example"])
def drawn(request):
    return request.getfixturevalue(request.param)


# Geometry of the drawn strips

def test_resistors_follow_the_sizing(drawn):
    bank_drawn, sizing = drawn
    sizes = sizes_of(sizing)
    for kind, devices in KINDS.items():
        w, l, segments = sizes[kind]
        for device in devices:
            chain = bank_drawn.chain(device)
            found = {strip.size for strip in chain}
            print(f"{device}: {len(chain)} segments of {found} um, sized {segments} of {w} x {l} um")
            assert len(chain) == segments
            assert found == {(w, l)}
    dummies = [strip for strip in bank_drawn.strips if strip.is_dummy()]
    used = sum(len(bank_drawn.chain(device)) for devices in KINDS.values() for device in devices)
    assert len(dummies) == 2 * len(KINDS) and used + len(dummies) == len(bank_drawn.strips)


def centroid_offsets(bank_drawn, kind):
    """Centroid of P less that of N, along the row and across it, in um"""
    p, n = (bank_drawn.chain(device) for device in KINDS[kind])

    def mean(strips, axis):
        return sum(axis(strip) for strip in strips) / len(strips)

    return mean(p, Strip.along_row) - mean(n, Strip.along_row), mean(p, Strip.across_row) - mean(n, Strip.across_row)


@pytest.mark.parametrize("kind", KINDS)
def test_pair_shares_one_centroid_along_its_row(drawn_present, kind):
    along, across = centroid_offsets(drawn_present[0], kind)
    print(f"{kind}: P less N is {along:+.4f} um along the row and {across:+.4f} um across it")
    assert abs(along) <= GRID, f"{kind}: centroids of P and N are {along:+.4f} um apart along the row"


def test_two_segments_a_side_share_one_centroid(drawn_example):
    along, across = centroid_offsets(drawn_example[0], "RCM2")
    print(f"RCM2 of two segments a side: P less N is {along:+.4f} um along the row and {across:+.4f} um across it")
    assert abs(along) <= GRID and abs(across) <= GRID


@pytest.mark.parametrize("kind", KINDS)
def test_pair_has_a_shorted_dummy_at_each_end(drawn, kind):
    bank_drawn, _ = drawn
    row, members = bank_drawn.row_of(kind)
    first, last = members.index(True), len(members) - 1 - members[::-1].index(True)
    print(f"{kind}: row " + "".join("P" if member else "D" if strip.is_dummy() else "?"
                                    for strip, member in zip(row, members)))
    assert all(members[first:last + 1]), f"{kind}: a strip of another device stands inside the pair"
    assert 0 < first and last < len(row) - 1, f"{kind}: no strip beyond an end of the pair"
    pitch = row[first + 1].along_row() - row[first].along_row()
    for strip, neighbour in ((row[first - 1], row[first]), (row[last + 1], row[last])):
        step = abs(strip.along_row() - neighbour.along_row())
        print(f"{kind}: strip at {strip.along_row():.3f} um ends on {strip.names}, {step:.3f} um from the pair")
        assert strip.is_dummy(), f"{kind}: the strip at {strip.box.center()} is not shorted to vss"
        assert abs(step - pitch) <= GRID, f"{kind}: the dummy stands {step:.3f} um off, not at the {pitch:.3f} um pitch"


def test_no_wire_over_a_body(drawn):
    bank_drawn, _ = drawn
    bodies = bank_drawn.region(POLYRES)
    print(f"{bodies.count()} bodies of {bodies.area() * bank_drawn.layout.dbu ** 2:.1f} um2")
    for metal in (METAL1, METAL2):
        over = bank_drawn.region(metal) & bodies
        assert over.is_empty(), f"{metal} over a strip body at {over.bbox().to_dtype(bank_drawn.layout.dbu)}"


def test_guard_ring_check_passes(drawn):
    bank_drawn, _ = drawn
    assert check.check(str(bank_drawn.path), None, "vss", "vdd") == 0


def test_every_port_is_labelled_on_a_pin_in_the_top_cell(drawn):
    bank_drawn, _ = drawn
    layout, top = bank_drawn.layout, bank_drawn.top
    found = {}
    for text_layer, pin_layer in ((METAL1_TEXT, METAL1_PIN), (METAL2_TEXT, METAL2_PIN)):
        pins = db.Region(top.shapes(layout.layer(*pin_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.setdefault(shape.text.string, []).append(not pins.interacting(spot).is_empty())
    print(f"labels and whether each lies on a pin: {found}")
    assert sorted(found) == sorted(PORTS)
    for port, on_pins in found.items():
        assert on_pins == [True], f"port {port} has {len(on_pins)} labels, on pins {on_pins}"


# Wiring in series with each resistor

def plan_of(sizing_path):
    return bank.plan(bank.resistors_of(str(sizing_path)))


def test_drawn_wires_are_the_plan(drawn):
    bank_drawn, sizing = drawn
    drawn_plan = plan_of(sizing)
    dbu = bank_drawn.layout.dbu
    planned = db.Region()
    for layer, box, _ in drawn_plan.wires:
        if layer == "Metal2":
            planned.insert(db.DBox(*box).to_itype(dbu))
    differ = bank_drawn.region(METAL2) ^ planned
    cuts = bank_drawn.region(VIA1).count()
    print(f"Metal2 of the plan and of the GDS differ in {differ.area() * dbu ** 2:.4f} um2; "
          f"{cuts} Via1 drawn, {sum(sum(counts) for counts in drawn_plan.arrays.values())} planned")
    assert differ.is_empty()
    assert cuts == sum(sum(counts) for counts in drawn_plan.arrays.values())


def balance(drawn_plan):
    """Requires P and N of each kind to have equal wire on each layer, and equal Via1 arrays, in series"""
    for kind, (p, n) in KINDS.items():
        series = {device: drawn_plan.series[device] for device in (p, n)}
        arrays = {device: sorted(drawn_plan.arrays[device]) for device in (p, n)}
        print(f"{kind}: wire in series, um: {series}; Via1 arrays {arrays}")
        assert set(series[p]) == set(series[n]) == {"Metal1", "Metal2"}
        for layer in series[p]:
            assert abs(series[p][layer] - series[n][layer]) <= 1e-6, \
                f"{kind}: {layer} of {p} is {series[p][layer]:.3f} um, of {n} {series[n][layer]:.3f} um"
        assert arrays[p] == arrays[n]


def test_present_wiring_is_balanced(drawn_present):
    balance(plan_of(drawn_present[1]))


@pytest.mark.parametrize("rcm1, rcm2", [(1, 1), (2, 1), (2, 2), (3, 1), (4, 3), (5, 4)])
def test_wiring_is_balanced_for_other_segment_counts(tmp_path, rcm1, rcm2):
    # lengths of an odd number of grid steps lie half a step off the axis
    sizing = write(tmp_path, example(RCM1=(0.5, 40.005, rcm1), RCM2=(0.55, 35.015, rcm2)))
    drawn_plan = plan_of(sizing)
    print(f"RCM1 rows {drawn_plan.rows['RCM1']}, RCM2 rows {drawn_plan.rows['RCM2']}")
    balance(drawn_plan)


# Limits and refused sizings

@pytest.mark.parametrize("resistors", [
    pytest.param({"Rf": (0.5, 9.46, 1)}, id="least-width"),
    pytest.param({"Rz": (4.0, 0.5, 1)}, id="least-length"),
    pytest.param({"RCM2": (0.5, 0.5, 1)}, id="least-lying-length"),
    pytest.param({"RCM1": (3.0, 20.0, 1)}, id="one-segment-of-rcm1"),
])
def test_sizes_at_the_limits_are_drawn(tmp_path, resistors):
    sizing = write(tmp_path, example(**resistors))
    output = tmp_path / "resistor_bank.gds"
    result = draw(sizing, output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    bank_drawn = Drawn(output)
    for kind, (w, l, segments) in sizes_of(sizing).items():
        for device in KINDS[kind]:
            assert [strip.size for strip in bank_drawn.chain(device)] == [(w, l)] * segments
    assert check.check(str(output), None, "vss", "vdd") == 0


def without(name):
    sizing = example()
    del sizing["passives"][name]
    return sizing


def changed(name, **fields):
    sizing = example()
    sizing["passives"][name].update(fields)
    return sizing


REFUSED = [
    pytest.param(without("RCM2"), "has no rppd RCM2", id="resistor-left-out"),
    pytest.param(without("Rf"), "has no rppd Rf", id="feedback-left-out"),
    pytest.param(changed("Rf", w_um="1.0"), "gives Rf no numeric w_um", id="width-text"),
    pytest.param(changed("Rz", w_um=None), "gives Rz no numeric w_um", id="width-null"),
    pytest.param(changed("RCM1", segments=1.5), "not a whole number", id="fractional-segments"),
    pytest.param(changed("RCM1", segments=0), "which must be positive", id="no-segments"),
    pytest.param(changed("Rf", w_um=0.495), "width of 0.495 um, under the rppd PCell's 0.5 um", id="narrow"),
    pytest.param(changed("Rz", l_um=0.495), "length of 0.495 um, under the rppd PCell's 0.5 um", id="short"),
    pytest.param(changed("RCM2", w_um=0.502), "width of 0.502 um, off the 5 nm grid", id="width-off-grid"),
    pytest.param(changed("Rf", l_um=9.462), "length of 9.462 um, off the 5 nm grid", id="length-off-grid"),
    pytest.param(changed("Rf", segments=2), "gives Rf 2 segments", id="standing-two-segments"),
    pytest.param(changed("Rz", device="rhigh"), "has no rppd Rz", id="rhigh"),
]


@pytest.mark.parametrize("sizing, message", REFUSED)
def test_refused_sizing_writes_no_gds(tmp_path, sizing, message):
    output = tmp_path / "resistor_bank.gds"
    assert_refused(draw(write(tmp_path, sizing), output), output, message)


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "not found", id="missing"),
    pytest.param('{"format": "amethyst-sizing-1", "passives": {', "not valid JSON", id="cut-short"),
    pytest.param('{"format": "amethyst-sizing-0", "passives": {}}', "has format 'amethyst-sizing-0'", id="old-format"),
])
def test_garbled_sizing_writes_no_gds(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    output = tmp_path / "resistor_bank.gds"
    assert_refused(draw(sizing, output), output, message, sizing)
