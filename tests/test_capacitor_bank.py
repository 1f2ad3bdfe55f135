"""Capacitor bank layout tests"""

import json
from pathlib import Path

import klayout.db as db
import pytest
from modules import assert_refused, copy_sizing, draw_layout, load

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
PORTS = "vinp vinn voutp voutn o1p o1n zp zn cm1 cm2".split()

# top plate and bottom plate of each capacitor, as the filter schematic wires them
NETS = {
    "CFP": ("vinn", "voutp"),
    "CFN": ("vinp", "voutn"),
    "CCP": ("zp", "voutp"),
    "CCN": ("zn", "voutn"),
    "CCM1P": ("cm1", "o1p"),
    "CCM1N": ("cm1", "o1n"),
    "CCM2P": ("cm2", "voutp"),
    "CCM2N": ("cm2", "voutn"),
}
DEVICE_OF = {nets: name for name, nets in NETS.items()}
PART = {"CFP": "Cf", "CFN": "Cf", "CCP": "Cc", "CCN": "Cc", "CCM1P": "CCM1", "CCM1N": "CCM1",
        "CCM2P": "CCM2", "CCM2N": "CCM2"}
MIRRORED = (("CCP", "CCN"), ("CCM1P", "CCM1N"), ("CCM2P", "CCM2N"))
EXAMPLE = {"Cf": (34.4, 4), "Cc": (18.415, 1), "CCM1": (11.495, 1), "CCM2": (8.11, 1)}

# layers in GDS numbers; the plate reaches 0.6 um past the MIM
MIM = (36, 0)
PLATE = 600
GRID = 5
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal1": (126, 0)}
VIAS = {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1"]
UNDER = ["metal1", "metal2", "metal3", "metal4", "metal5"]
TEXTS = {(8, 25): (8, 2), (10, 25): (10, 2), (30, 25): (30, 2), (50, 25): (50, 2), (67, 25): (67, 2),
         (126, 25): (126, 2)}


check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
bank_layout = load("capacitor_bank_layout", ROOT / "layout" / "capacitor_bank.py")
plain = load("aaf_plain_reader", ROOT / "generator" / "aaf_plain.py")


# Sizings

def example(parts=None):
    """A sizing that the filter's reader takes, with the bank's capacitors as given and small other devices."""
    parts = {**EXAMPLE, **(parts or {})}
    devices = {name: {"type": "sg13_hv_pmos", "w_um": 1.0, "l_um": 0.5, "fingers": 1} for name in plain.TRANSISTORS}
    passives = {}
    for name in plain.PASSIVES:
        if name.startswith("R"):
            passives[name] = {"device": "rppd", "w_um": 1.0, "l_um": 10.0, "segments": 1}
            continue
        side, count = parts[name]
        w, l = side if isinstance(side, tuple) else (side, side)
        passives[name] = {"device": "cap_cmim", "w_um": w, "l_um": l, "count": count}
    return {"format": plain.SIZING_FORMAT, "devices": devices, "passives": passives}


def write(folder, sizing):
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2))
    return path


def draw(sizing, output):
    return draw_layout(ROOT / "layout" / "capacitor_bank.py", timeout=300, sizing=sizing, gds=output)


def drawn(tmp_path, sizing):
    output = tmp_path / "capacitor_bank.gds"
    result = draw(write(tmp_path, sizing), output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return output, tmp_path / "sizing.json"


# Reading the GDS

class Bank:
    """The units of a drawn bank, each as (device, MIM box in dbu), and the nets of every metal shape"""

    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.box = self.top.bbox()
        self.l2n = db.LayoutToNetlist(self.top.name, self.layout.dbu)
        self.regions = {}
        for name, layer in {**METALS, **VIAS}.items():
            self.regions[name] = db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))
            self.l2n.register(self.regions[name], name)
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for (number, purpose), _ in TEXTS.items():
            metal = next(name for name, layer in METALS.items() if layer[0] == number)
            labels = db.Texts(self.top.begin_shapes_rec(self.layout.layer(number, purpose)))
            self.l2n.register(labels, f"{metal}_label")
            self.l2n.connect(self.regions[metal], labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.l2n.internal_top_cell().name)

        # name each unit by the nets of its plates
        self.units = []
        mims = db.Region(self.top.begin_shapes_rec(self.layout.layer(*MIM))).merged()
        for polygon in mims.each():
            box = polygon.bbox()
            centre = box.center()
            nets = tuple(self.net_name(self.l2n.probe_net(self.regions[metal], centre))
                         for metal in ("topmetal1", "metal5"))
            self.units.append((DEVICE_OF.get(nets, f"unknown {nets[0]}/{nets[1]}"), box))
        self.units.sort(key=lambda unit: (unit[1].bottom, unit[1].left))

    @staticmethod
    def net_name(net):
        return net.name if net is not None and net.name else "unlabelled"

    def boxes(self, device):
        return [box for name, box in self.units if name == device]

    def under(self, box):
        """Nets of the shapes of each metal up to Metal5 that reach under a unit's bottom plate"""
        plate = db.Region(box.enlarged(PLATE, PLATE))
        found = {}
        for net in self.circuit.each_net():
            for metal in UNDER:
                shapes = self.l2n.shapes_of_net(net, self.regions[metal], True)
                if not (shapes & plate).is_empty():
                    found.setdefault(metal, set()).add(self.net_name(net))
        return found


def labels_of(gds):
    """Texts of the top cell on every metal, each with whether a pin of its metal lies under it"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for text_layer, pin_layer in TEXTS.items():
        pins = db.Region(top.shapes(layout.layer(*pin_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found[shape.text.string] = found.get(shape.text.string, False) or not pins.interacting(spot).is_empty()
    return found


# Judging a drawn bank

def judge_units(bank, sizing_path):
    """Each capacitor's unit count and side against the sizing"""
    sizing = json.loads(Path(sizing_path).read_text())
    counts = {}
    for name, _ in bank.units:
        counts[name] = counts.get(name, 0) + 1
    print(f"units by device: {counts}")
    assert set(counts) == set(NETS), f"units on unexpected nets: {counts}"
    for name in NETS:
        entry = sizing["passives"][PART[name]]
        expected = (round(entry["w_um"] * 1000), round(entry["l_um"] * 1000))
        sides = {(box.width(), box.height()) for box in bank.boxes(name)}
        print(f"{name}: {counts[name]} x {sorted(sides)} nm, sized {entry['count']} x {expected} nm")
        assert counts[name] == entry["count"]
        assert sides == {expected}


def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


def judge_centroid(bank):
    """The CFP and CFN units share one centroid within one grid step"""
    (px, py), (nx, ny) = centroid(bank.boxes("CFP")), centroid(bank.boxes("CFN"))
    print(f"CFP centroid ({px:.1f}, {py:.1f}) nm, CFN centroid ({nx:.1f}, {ny:.1f}) nm")
    assert abs(px - nx) <= GRID and abs(py - ny) <= GRID


def judge_pattern(bank):
    """Rows of the Cf array from the bottom: ABBA repeated, then its complement"""
    units = [(box.bottom, box.left, name) for name, box in bank.units if name in ("CFP", "CFN")]
    rows = {}
    for bottom, left, name in sorted(units):
        rows.setdefault(bottom, []).append("A" if name == "CFP" else "B")
    rows = ["".join(row) for _, row in sorted(rows.items())]
    print(f"Cf rows from the bottom: {rows}")
    count = len(units) // 2
    lower = ("ABBA" * count)[:count]
    assert rows == [lower, lower.translate(str.maketrans("AB", "BA"))]


def judge_mirror(bank):
    """Each P unit of Cc, CCM1 and CCM2 is its N twin mirrored about the cell's centre line"""
    twice_centre = bank.box.left + bank.box.right
    for p, n in MIRRORED:
        (p_box,), (n_box,) = bank.boxes(p), bank.boxes(n)
        mirrored = db.Box(twice_centre - p_box.right, p_box.bottom, twice_centre - p_box.left, p_box.top)
        print(f"{p} {p_box} mirrored to {mirrored}, {n} {n_box}")
        assert mirrored == n_box


def judge_under(bank):
    """Nothing but a unit's own plates lies under it, on any metal up to Metal5"""
    for name, box in bank.units:
        found = bank.under(box)
        own = set(NETS[name]) if name in NETS else set()
        strangers = {metal: nets - own if metal == "metal5" else nets for metal, nets in found.items()}
        strangers = {metal: nets for metal, nets in strangers.items() if nets}
        assert not strangers, f"{name} at {box}: {strangers} under its plate"
    print(f"{len(bank.units)} units with nothing of another net under them")


def judge_plan(bank, sizing_path):
    """The drawing code's own placement, in the GDS's own coordinates, against the geometry"""
    units = bank_layout.plan(bank_layout.capacitors_of(str(sizing_path))).units
    planned = sorted((unit.device, round(unit.box[0] * 1000), round(unit.box[1] * 1000)) for unit in units)
    found = sorted((name, box.left, box.bottom) for name, box in bank.units)
    assert planned == found
    print(f"{len(found)} units where the drawing code placed them")


def judge(gds, sizing_path):
    bank = Bank(gds)
    judge_units(bank, sizing_path)
    judge_centroid(bank)
    judge_pattern(bank)
    judge_mirror(bank)
    judge_under(bank)
    judge_plan(bank, sizing_path)


# Placement

@pytest.mark.parametrize("count", [4, 8, 12, 16])
def test_plan_keeps_the_feedback_centroid_and_the_mirror(tmp_path, count):
    sizing = write(tmp_path, example({"Cf": (20.0, count)}))
    plan = bank_layout.plan(bank_layout.capacitors_of(str(sizing)))
    boxes = {}
    for unit in plan.units:
        boxes.setdefault(unit.device, []).append(unit.box)
    centres = {name: (sum((b[0] + b[2]) / 2 for b in found) / len(found), sum((b[1] + b[3]) / 2 for b in found)
                      / len(found)) for name, found in boxes.items()}
    print(f"{count} units a side: CFP at {centres['CFP']}, CFN at {centres['CFN']}")
    assert len(boxes["CFP"]) == len(boxes["CFN"]) == count
    assert centres["CFP"] == pytest.approx(centres["CFN"], abs=1e-9)
    for p, n in MIRRORED:
        (p_box,), (n_box,) = boxes[p], boxes[n]
        assert (-p_box[2], p_box[1], -p_box[0], p_box[3]) == pytest.approx(n_box, abs=1e-9)

    # every unit apart from the others and inside the lanes
    inner = min(plan.lanes["right inner"])
    for k, first in enumerate(plan.units):
        assert -inner < first.box[0] and first.box[2] < inner
        for second in plan.units[k + 1:]:
            apart = (first.box[2] <= second.box[0] or second.box[2] <= first.box[0]
                     or first.box[3] <= second.box[1] or second.box[3] <= first.box[1])
            assert apart, f"{first} overlaps {second}"


def test_routing_refuses_nets_it_would_join(tmp_path):
    capacitors = bank_layout.capacitors_of(str(write(tmp_path, example())))
    capacitors["CCM2N"].top = "cm1"
    with pytest.raises(ValueError, match="common-mode lane would join cm2 cm1"):
        bank_layout.check_nets(capacitors)
    print("a schematic that wires CCM2N's top plate to cm1 is refused")


# Drawn banks

@pytest.fixture(scope="module")
def drawn_present(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor_bank")
    sizing = copy_sizing(folder)
    output = folder / "capacitor_bank.gds"
    result = draw(sizing, output)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return output, sizing


def test_present_sizing_is_drawn_unit_for_unit(drawn_present):
    judge(*drawn_present)


def test_present_bank_passes_the_guard_ring_check(drawn_present):
    gds, _ = drawn_present
    assert check.check(str(gds), None, "vss", "vdd") == 0


def test_every_port_is_labelled_on_a_pin(drawn_present):
    gds, _ = drawn_present
    labels = labels_of(gds)
    print(f"labels and whether each lies on a pin: {labels}")
    assert set(labels) == set(PORTS)
    for port in PORTS:
        assert labels[port], f"port {port} has no label on a pin"


@pytest.mark.parametrize("parts", [
    pytest.param({"Cf": (20.0, 8)}, id="eight-feedback-units"),
    pytest.param({"Cf": (34.405, 4), "Cc": (18.42, 1)}, id="sides-one-step-longer"),
    pytest.param({"Cc": ((18.415, 9.2), 1), "CCM1": ((6.0, 20.0), 1)}, id="rectangles"),
    pytest.param({"CCM2": (2.4, 1), "CCM1": (2.4, 1)}, id="least-top-plate"),
    pytest.param({"Cf": (75.0, 4)}, id="largest-unit"),
    pytest.param({"Cc": (60.0, 1), "Cf": (10.0, 4)}, id="lower-row-wider-than-array"),
])
def test_other_sizes_are_drawn(tmp_path, parts):
    gds, sizing = drawn(tmp_path, example(parts))
    judge(gds, sizing)
    assert check.check(str(gds), None, "vss", "vdd") == 0


# Limits of the judges, one step inside and one step past

def moved(gds, device, index, dx, tmp_path):
    """Copy of the GDS with one unit's instance moved by dx nm"""
    bank = Bank(gds)
    box = bank.boxes(device)[index]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for instance in top.each_inst():
        found = instance.cell.bbox(layout.layer(*MIM)).transformed(instance.trans)
        if found == box:
            instance.transform(db.Trans(dx, 0))
            break
    else:
        pytest.fail(f"no instance draws {device} at {box}")
    output = tmp_path / f"moved_{device}_{dx}.gds"
    layout.write(str(output))
    return output


@pytest.mark.parametrize("dx, holds", [(20, True), (25, False)])
def test_centroid_judge_limit(drawn_present, tmp_path, dx, holds):
    gds = moved(drawn_present[0], "CFN", 0, dx, tmp_path)
    print(f"one CFN unit moved by {dx} nm moves the centroid by {dx / 4} nm")
    if holds:
        judge_centroid(Bank(gds))
    else:
        with pytest.raises(AssertionError):
            judge_centroid(Bank(gds))


@pytest.mark.parametrize("dx, holds", [(0, True), (5, False)])
def test_mirror_judge_limit(drawn_present, tmp_path, dx, holds):
    gds = moved(drawn_present[0], "CCN", 0, dx, tmp_path)
    print(f"CCN moved by {dx} nm")
    if holds:
        judge_mirror(Bank(gds))
    else:
        with pytest.raises(AssertionError):
            judge_mirror(Bank(gds))


@pytest.mark.parametrize("metal, inset, holds", [
    ("metal4", -GRID, True),
    ("metal4", GRID, False),
    ("metal1", GRID, False),
])
def test_under_judge_limit(drawn_present, tmp_path, metal, inset, holds):
    """A strip of a stray net beside the first CFP unit's plate, or reaching under it by one grid step"""
    gds, _ = drawn_present
    box = Bank(gds).boxes("CFP")[0]
    layout = db.Layout()
    layout.read(str(gds))
    edge = box.left - PLATE
    strip = db.Box(edge - 2000, box.bottom, edge + inset, box.top)
    layout.top_cell().shapes(layout.layer(*METALS[metal])).insert(strip)
    output = tmp_path / f"stray_{metal}_{inset}.gds"
    layout.write(str(output))
    print(f"stray {metal} from {strip.left} to {strip.right} nm, the plate's edge at {edge} nm")
    if holds:
        judge_under(Bank(output))
    else:
        with pytest.raises(AssertionError):
            judge_under(Bank(output))


def test_count_judge_catches_a_missing_unit(drawn_present, tmp_path):
    gds, sizing = drawn_present
    layout = db.Layout()
    layout.read(str(gds))
    box = Bank(gds).boxes("CFN")[-1]
    top = layout.top_cell()
    for instance in top.each_inst():
        if instance.cell.bbox(layout.layer(*MIM)).transformed(instance.trans) == box:
            instance.delete()
            break
    output = tmp_path / "missing_unit.gds"
    layout.write(str(output))
    with pytest.raises(AssertionError):
        judge_units(Bank(output), sizing)
    print("a bank with one CFN unit removed is caught")


# Refused sizings

def without(name):
    sizing = example()
    del sizing["passives"][name]
    return sizing


def changed(name, **fields):
    sizing = example()
    sizing["passives"][name].update(fields)
    return sizing


REFUSED = [
    pytest.param(without("Cc"), "has no cap_cmim Cc", id="device-left-out"),
    pytest.param(changed("Cf", w_um="34.4"), "gives Cf no numeric w_um", id="width-text"),
    pytest.param(changed("CCM1", w_um=None), "gives CCM1 no numeric w_um", id="width-null"),
    pytest.param(changed("CCM2", l_um=float("nan")), "gives CCM2 no numeric l_um", id="length-nan"),
    pytest.param(changed("Cf", count=2.5), "not a whole number", id="fractional-count"),
    pytest.param(changed("Cc", device="rppd"), "has no cap_cmim Cc", id="wrong-device"),
    pytest.param(changed("Cf", w_um=34.4025), "not on the 5 nm grid", id="side-off-grid"),
    pytest.param(changed("Cf", w_um=75.005, l_um=75.0), "over the 5625 um2", id="unit-one-step-over-the-area"),
    pytest.param(changed("CCM2", w_um=2.395, l_um=2.395), "under TopMetal1's 1.64 um", id="top-plate-too-narrow"),
    pytest.param(changed("Cf", count=6), "not a multiple of 4", id="feedback-six"),
    pytest.param(changed("Cf", count=2), "not a multiple of 4", id="feedback-two"),
    pytest.param(changed("Cc", count=2), "not the one unit a side", id="two-compensation-units"),
]


@pytest.mark.parametrize("sizing, message", REFUSED)
def test_refused_sizing_writes_no_gds(tmp_path, sizing, message):
    output = tmp_path / "capacitor_bank.gds"
    assert_refused(draw(write(tmp_path, sizing), output), output, message)


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "not found", id="missing"),
    pytest.param('{"format": "amethyst-sizing-1", "passives": {', "not valid JSON", id="cut-short"),
    pytest.param('{"format": "amethyst-sizing-0", "devices": {}}', "has format 'amethyst-sizing-0'", id="old-format"),
])
def test_garbled_sizing_writes_no_gds(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    output = tmp_path / "capacitor_bank.gds"
    assert_refused(draw(sizing, output), output, message, sizing)
