"""Trim logic and start-up cell tests"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
from modules import load

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
CELLS = ("trim_logic", "startup")
GRID = 0.005

ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)
METAL1, METAL1_TEXT = (8, 0), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)


check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
schematics = load("cells_schematic", ROOT / "generator" / "cells.py")
layouts = {cell: load(f"{cell}_layout", ROOT / "layout" / f"{cell}.py") for cell in CELLS}


# Drawing and reading

def product_sizing(folder):
    """Copies the sizing as the sizer left it, waiting while the sizer rewrites it"""
    for attempt in range(1, 61):
        try:
            text = SIZING.read_text()
            json.loads(text)
            break
        except (FileNotFoundError, json.JSONDecodeError):
            print(f"waiting for {SIZING.relative_to(ROOT)}, attempt {attempt} of 60")
            time.sleep(5)
    else:
        pytest.fail(f"{SIZING.relative_to(ROOT)} did not come back after 60 attempts")
    path = folder / "aaf.json"
    path.write_text(text)
    return path


def draw(cell, sizing, output):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

    # Give each run a temporary folder of its own: the kit's PCell library writes and
    # deletes files of fixed names there while it loads, so parallel runs collide.
    scratch = Path(output).parent / f"{Path(output).stem}_scratch"
    scratch.mkdir(exist_ok=True)
    env = {**os.environ, "KLAYOUT_PATH": str(kit), "TMPDIR": str(scratch)}
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py"),
               "-rd", f"sizing={sizing}", "-rd", f"gds={output}"]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=300, env=env)


def draw_all(jobs):
    """Runs (cell, sizing, output) drawings side by side, one klayout a core"""
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return list(pool.map(lambda job: draw(*job), jobs))


def schematic(cell, sizing, folder):
    output = folder / f"{cell}.spice"
    command = [sys.executable, str(ROOT / "generator" / "cells.py"), cell, str(sizing), str(output)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    devices = {}
    for line in output.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            drain, gate, source = words[1:4]
            devices[words[0][1:].upper()] = {"D": drain, "G": gate, "S": source}
    return devices


def edit_sizing(source, folder, name="aaf.json", **devices):
    """Copies a sizing with fields of devices replaced, or the device removed when given as None"""
    sizing = json.loads(Path(source).read_text())
    for device, fields in devices.items():
        if fields is None:
            del sizing["devices"][device]
            continue
        sizing["devices"][device].update(fields)
    path = folder / name
    path.write_text(json.dumps(sizing, indent=1))
    return path


def resize(fingers, finger_w, length=None):
    fields = {"fingers": fingers, "finger_w_um": finger_w, "w_um": round(fingers * finger_w, 6)}
    if length is not None:
        fields["l_um"] = length
    return fields


def expected(sizing, name):
    """Fingers, finger width on the drawing grid and length of a device, read from the sizing file itself"""
    entry = json.loads(Path(sizing).read_text())["devices"][name]
    fingers = entry["fingers"]
    return fingers, round(entry["w_um"] / fingers / GRID) * GRID, round(entry["l_um"] / GRID) * GRID, entry["type"]


class Drawn:
    """A drawn cell with its fingers and the drawing code's own placement"""

    def __init__(self, cell, sizing, path):
        print(f"reading {path}")
        self.cell, self.sizing, self.path = cell, sizing, path
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        module = layouts[cell]
        self.plan = module.plan(module.small.read_sizes(str(sizing), cell, module.KINDS))
        gates = self.region(GATPOLY) & self.region(ACTIV)
        self.fingers = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in gates.each_merged()]
        self.wells = self.region(NWELL).merged()

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def fingers_of(self, name):
        x1, y1, x2, y2 = self.plan.devices[name].activ
        box = db.DBox(x1 - 1e-4, y1 - 1e-4, x2 + 1e-4, y2 + 1e-4)
        return [finger for finger in self.fingers if finger.inside(box)]

    def in_well(self, finger):
        return not self.wells.interacting(db.Region(finger.to_itype(self.layout.dbu))).is_empty()


LIMITS = {
    # every trim device at the least finger width and length, with a few wide, long and many-fingered ones
    "trim_logic": {
        **{name: resize(1, 0.3, 0.4 if kind == "sg13_hv_pmos" else 0.45)
           for name, kind in layouts["trim_logic"].KINDS.items()},
        "MT_INV1P": resize(6, 0.3, 0.4),
        "MT_OFF1": resize(3, 1.5),
        "MCM_OFF0": resize(5, 3.0, 2.0),
        "MCM_PASS1": resize(1, 1.003, 0.8),
        "MCM_INV1N": resize(3, 5.0, 0.45),
    },
    # three-finger pull-downs, so that mirroring moves the drains from the odd columns to the even ones
    "startup": {"MS_SENSE": resize(2, 0.3, 0.45), "MS_PULL_P": resize(3, 0.3, 0.45),
                "MS_PULL_N": resize(3, 0.3, 0.45)},
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Both cells drawn from the present sizing and from a sizing at the limits"""
    folder = tmp_path_factory.mktemp("small_cells")
    sizings = {"sizing": product_sizing(folder)}
    sizings["limits"] = edit_sizing(sizings["sizing"], folder, "limits.json",
                                    **LIMITS["trim_logic"], **LIMITS["startup"])
    jobs = [(cell, sizing, folder / f"{cell}_{case}.gds") for case, sizing in sizings.items() for cell in CELLS]
    results = draw_all(jobs)
    cells = {}
    for (cell, sizing, output), result in zip(jobs, results):
        assert result.returncode == 0, result.stdout + result.stderr
        case = output.stem.removeprefix(f"{cell}_")
        cells[(cell, case)] = Drawn(cell, sizing, output)
    return cells


CASES = [(cell, case) for case in ("sizing", "limits") for cell in CELLS]
CASE_IDS = [f"{cell}-{case}" for cell, case in CASES]


# Geometry

@pytest.mark.parametrize("key", CASES, ids=CASE_IDS)
def test_each_device_has_the_sizing_fingers(drawn, key):
    cell = drawn[key]
    found = 0
    for name in layouts[cell.cell].KINDS:
        fingers, finger_w, length, kind = expected(cell.sizing, name)
        mine = cell.fingers_of(name)
        widths = sorted({round(finger.height(), 4) for finger in mine})
        lengths = sorted({round(finger.width(), 4) for finger in mine})
        print(f"{cell.cell} {name}: {len(mine)} fingers of {widths} um / {lengths} um, "
              f"sizing {fingers} x {finger_w:.3f} um / {length:.3f} um")
        assert len(mine) == fingers, f"{name} has {len(mine)} fingers, the sizing {fingers}"
        for finger in mine:
            assert abs(finger.height() - finger_w) < 5e-4, f"{name} has a finger {finger.height():.3f} um wide"
            assert abs(finger.width() - length) < 5e-4, f"{name} has a finger {finger.width():.3f} um long"
            assert cell.in_well(finger) == (kind == "sg13_hv_pmos"), f"{name} ({kind}) sits in the wrong well"
        found += len(mine)
    assert found == len(cell.fingers), f"{len(cell.fingers) - found} fingers belong to no device"


def test_off_grid_width_is_drawn_on_the_grid(drawn):
    cell = drawn[("trim_logic", "limits")]
    widths = {round(finger.height(), 4) for finger in cell.fingers_of("MCM_PASS1")}
    print(f"MCM_PASS1 sized 1.003 um, drawn {widths} um")
    assert widths == {1.005}


def test_trim_bits_stand_in_columns_side_by_side(drawn):
    for case in ("sizing", "limits"):
        cell = drawn[("trim_logic", case)]
        spans = []
        for trim, bit, pin, leg in layouts["trim_logic"].BITS:
            names = [layouts["trim_logic"].device_name(trim, bit, role) for role in layouts["trim_logic"].ROLES]
            boxes = [cell.plan.devices[name].activ for name in names]
            drains = {round(cell.plan.devices[name].drains[-1], 4) for name in names}
            print(f"{case} {pin}: drains on x = {drains}, Activ from {min(b[0] for b in boxes):.3f} "
                  f"to {max(b[2] for b in boxes):.3f} um")
            assert len(drains) == 1, f"the devices of {pin} do not share one drain track"
            spans.append((min(box[0] for box in boxes), max(box[2] for box in boxes)))
        assert all(left[1] < right[0] for left, right in zip(spans, spans[1:])), f"{case}: columns overlap: {spans}"


@pytest.mark.parametrize("case", ["sizing", "limits"])
def test_pull_downs_mirror_each_other(drawn, case):
    cell = drawn[("startup", case)]
    box = cell.top.dbbox()
    axis = (box.left + box.right) / 2
    mirrored = sorted((round(2 * axis - finger.right, 4), round(finger.bottom, 4), round(finger.width(), 4),
                       round(finger.height(), 4)) for finger in cell.fingers_of("MS_PULL_P"))
    pull_n = sorted((round(finger.left, 4), round(finger.bottom, 4), round(finger.width(), 4),
                     round(finger.height(), 4)) for finger in cell.fingers_of("MS_PULL_N"))
    print(f"axis at x = {axis:.3f} um; MS_PULL_P mirrored {mirrored}; MS_PULL_N {pull_n}")
    assert mirrored == pull_n


# Connections

def net_key(net):
    if net is None:
        return "none"
    return net.name or f"#{net.cluster_id}"


@pytest.mark.parametrize("key", CASES, ids=CASE_IDS)
def test_devices_are_wired_as_the_schematic(drawn, key, tmp_path):
    cell = drawn[key]
    expected_devices = schematic(cell.cell, cell.sizing, tmp_path)
    l2n, _ = check.extract(cell.layout, cell.top)
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)
    ports = set(schematics.CELLS[cell.cell][1].split())

    # give each extracted finger to the device whose Activ holds it
    inner = {}
    for device in circuit.each_device():
        x, y = device.trans.disp.x, device.trans.disp.y
        owners = [name for name, placed in cell.plan.devices.items()
                  if placed.activ[0] <= x <= placed.activ[2] and placed.activ[1] <= y <= placed.activ[3]]
        assert len(owners) == 1, f"the finger at ({x:.3f}, {y:.3f}) lies in {owners or 'no device'}"
        want = expected_devices[owners[0]]
        got = {terminal: net_key(device.net_for_terminal(terminal)) for terminal in ("G", "S", "D")}

        # a port must carry its own label, an inner net the same unlabelled net throughout
        compare(owners[0], "G", want["G"], got["G"], ports, inner)
        pairs = [(want["S"], got["S"]), (want["D"], got["D"])]
        if not all(matches(w, g, ports, inner) for w, g in pairs):
            pairs = [(want["S"], got["D"]), (want["D"], got["S"])]
        for w, g in pairs:
            compare(owners[0], "S/D", w, g, ports, inner)
    print(f"{cell.cell}: inner nets {inner}")
    assert len(set(inner.values())) == len(inner), f"inner nets share a layout net: {inner}"


def matches(want, got, ports, inner):
    if want in ports:
        return got == want
    return inner.get(want, got) == got and got.startswith("#")


def compare(owner, terminal, want, got, ports, inner):
    assert matches(want, got, ports, inner), f"{owner} {terminal} is on {got}, the schematic puts it on {want}"
    if want not in ports:
        inner[want] = got


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_labelled_on_metal_in_the_top_cell(drawn, cell):
    layout, top = drawn[(cell, "sizing")].layout, drawn[(cell, "sizing")].top
    ports = schematics.CELLS[cell][1].split()
    assert layouts[cell].PORTS.split() == ports

    def hit(layer, point):
        shapes = db.Region(top.shapes(layout.layer(*layer)))
        return not shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()

    # collect the labels of the top cell with the metal under each
    labels = {}
    for text_layer, metal in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2)):
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = db.Point(shape.text.x, shape.text.y)
            labels[shape.text.string] = (metal, hit(metal, point), hit(METAL2_PIN, point))
    print(f"labels in {cell}: {labels}")
    assert sorted(labels) == sorted(ports)
    for name, (metal, on_metal, on_pin) in labels.items():
        assert on_metal, f"{name} is not on a {metal} shape of the top cell"
        if metal == METAL2:
            assert on_pin, f"{name} is not on a Metal2 pin"


# Guard rings

def run_check(path):
    command = [sys.executable, str(ROOT / "checks" / "guard_ring.py"), str(path)]
    print(f"running guard_ring on {path.name}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


@pytest.mark.parametrize("key", CASES, ids=CASE_IDS)
def test_guard_ring_check_passes(drawn, key):
    cell = drawn[key]
    result = run_check(cell.path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("guard_ring: PASS, ")


def open_ring(cell, inner, folder, name):
    """Copy of the GDS with the Activ of the ring's bottom side removed"""
    layout = db.Layout()
    layout.read(str(cell.path))
    top = layout.top_cell()
    x1, y1, x2, _ = inner
    side = db.DBox(x1 - 1.0, y1 - 1.0, x2 + 1.0, y1).to_itype(layout.dbu)
    shapes = top.shapes(layout.layer(*ACTIV))
    removed = [shape for shape in shapes.each() if shape.bbox().inside(side)]
    for shape in removed:
        shapes.erase(shape)
    path = folder / f"{cell.cell}_{name}.gds"
    layout.write(str(path))
    print(f"removed {len(removed)} Activ shapes of the {name} ring's bottom side into {path.name}")
    return path, len(removed)


@pytest.mark.parametrize("cell, ring, messages", [
    ("trim_logic", "ptap", {"nmos": ("not inside a closed ptap ring", 4),
                            "pmos": ("n-well not inside a closed ptap ring", 12)}),
    ("trim_logic", "ntap", {"pmos": ("not inside a closed ntap ring", 12)}),
    ("startup", "ptap", {"nmos": ("not inside a closed ptap ring", 3)}),
], ids=["trim_logic-ptap", "trim_logic-ntap", "startup-ptap"])
def test_guard_ring_check_fails_without_a_ring(drawn, tmp_path, cell, ring, messages):
    drawing = drawn[(cell, "sizing")]
    path, removed = open_ring(drawing, getattr(drawing.plan, ring), tmp_path, ring)
    assert removed == 1
    result = run_check(path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("guard_ring: FAIL, ")
    for kind, (message, count) in messages.items():
        found = re.findall(rf"^{kind} at \(.*\): {message}$", result.stdout, re.M)
        assert len(found) == count, f"{len(found)} {kind} reported '{message}', expected {count}"


# Refused sizings

def garbled(source, folder):
    path = folder / "garbled.json"
    path.write_text(Path(source).read_text()[:200])
    return path


REFUSALS = [
    ("trim_logic", "no-device", lambda source, folder: edit_sizing(source, folder, MT_PASS0=None),
     "has no device MT_PASS0"),
    ("startup", "no-device", lambda source, folder: edit_sizing(source, folder, MS_PULL_N=None),
     "has no device MS_PULL_N"),
    ("trim_logic", "text-width", lambda source, folder: edit_sizing(source, folder, MT_INV1N={"w_um": "1.0"}),
     "gives MT_INV1N no numeric w_um"),
    ("startup", "text-width", lambda source, folder: edit_sizing(source, folder, MS_SENSE={"w_um": "wide"}),
     "gives MS_SENSE no numeric w_um"),
    ("trim_logic", "no-length", lambda source, folder: edit_sizing(source, folder, MCM_OFF1={"l_um": None}),
     "gives MCM_OFF1 no numeric l_um"),
    ("startup", "negative-width", lambda source, folder: edit_sizing(source, folder, MS_PULL_P={"w_um": -2.0}),
     "gives MS_PULL_P a w_um of -2.0, which must be positive"),
    ("trim_logic", "half-finger", lambda source, folder: edit_sizing(source, folder, MCM_INV0P={"fingers": 1.5}),
     "gives MCM_INV0P 1.5 fingers, not a whole number"),
    ("trim_logic", "missing", lambda source, folder: folder / "missing.json", "not found"),
    ("startup", "garbled", garbled, "is not valid JSON"),
    ("trim_logic", "nmos-switch", lambda source, folder: edit_sizing(source, folder, MCM_OFF1={"type": "sg13_hv_nmos"}),
     "gives MCM_OFF1 the type sg13_hv_nmos, but the cell draws it as sg13_hv_pmos"),
    ("startup", "pmos-sense", lambda source, folder: edit_sizing(source, folder, MS_SENSE={"type": "sg13_hv_pmos"}),
     "gives MS_SENSE the type sg13_hv_pmos, but the cell draws it as sg13_hv_nmos"),
    ("trim_logic", "narrow-finger", lambda source, folder: edit_sizing(source, folder, MT_OFF0=resize(1, 0.295)),
     "gives MT_OFF0 a finger width of 0.295 um, under 0.3 um"),
    ("startup", "narrow-finger", lambda source, folder: edit_sizing(source, folder, MS_PULL_N=resize(2, 0.295)),
     "gives MS_PULL_N a finger width of 0.295 um, under 0.3 um"),
    ("trim_logic", "short-pmos", lambda source, folder: edit_sizing(source, folder, MT_PASS1={"l_um": 0.395}),
     "gives MT_PASS1 a length of 0.395 um, under the 0.4 um of sg13_hv_pmos"),
    ("trim_logic", "short-nmos", lambda source, folder: edit_sizing(source, folder, MCM_INV0N={"l_um": 0.445}),
     "gives MCM_INV0N a length of 0.445 um, under the 0.45 um of sg13_hv_nmos"),
    ("startup", "short-nmos", lambda source, folder: edit_sizing(source, folder, MS_PULL_P={"l_um": 0.445}),
     "gives MS_PULL_P a length of 0.445 um, under the 0.45 um of sg13_hv_nmos"),
]


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    """Each refused sizing drawn in a folder of its own, all at once; the sizing, the GDS asked for and the run"""
    folder = tmp_path_factory.mktemp("refused")
    source = product_sizing(folder)
    jobs = []
    for cell, name, make, _ in REFUSALS:
        case = folder / f"{cell}_{name}"
        case.mkdir()
        jobs.append((cell, make(source, case), case / f"{cell}.gds"))
    results = draw_all(jobs)
    return {(cell, name): (sizing, output, result)
            for (cell, name, _, _), (_, sizing, output), result in zip(REFUSALS, jobs, results)}


@pytest.mark.parametrize("cell, name, message", [(cell, name, message) for cell, name, _, message in REFUSALS],
                         ids=[f"{cell}-{name}" for cell, name, _, _ in REFUSALS])
def test_layout_refuses_bad_sizing(refused, cell, name, message):
    sizing, output, result = refused[(cell, name)]
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert f"sizing file {sizing}" in result.stderr
    assert not output.exists()
    assert not list(output.parent.glob("*.gds"))
