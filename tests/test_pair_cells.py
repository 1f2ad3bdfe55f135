"""Device pair cell tests"""

import json
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest
from modules import draw_layout, load

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"
GRID = 0.005
LABEL_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0)}

CELLS = {
    "nmos_load_pair": {"devices": ("M3", "M4"), "gates": ("cm1", "cm1"), "drains": ("o1p", "o1n"), "source": "vss",
                       "rings": "1 ptap rings, 0 ntap rings"},
    "nmos_stage_pair": {"devices": ("M5", "M6"), "gates": ("o1p", "o1n"), "drains": ("voutp", "voutn"),
                        "source": "vss", "rings": "1 ptap rings, 0 ntap rings"},
    "pmos_load_pair": {"devices": ("M7", "M8"), "gates": ("cm2", "cm2"), "drains": ("voutp", "voutn"),
                       "source": "vdd", "rings": "1 ptap rings, 1 ntap rings"},
}


check = load("guard_ring_check", ROOT / "checks" / "guard_ring.py")
pair = load("pair_layout", ROOT / "layout" / "pair.py")
cells = load("cells_schematic", ROOT / "generator" / "cells.py")


def draw(cell, sizing, output):
    return draw_layout(ROOT / "layout" / f"{cell}.py", sizing=sizing, gds=output)


def present_sizing():
    # wait out a sizer run, which deletes the sizing and writes it again about a minute later
    for attempt in range(120):
        try:
            return json.loads(SIZING.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            print(f"waiting for {SIZING.relative_to(ROOT)} ({attempt + 1} of 120)")
            time.sleep(1)
    pytest.fail(f"{SIZING.relative_to(ROOT)} is missing, build it with make sizing")


def write(folder, sizing):
    path = folder / "aaf.json"
    path.write_text(json.dumps(sizing, indent=1))
    return path


def with_fingers(sizing, names, fingers):
    """The sizing with the devices given another finger count of the same finger width."""
    sizing = json.loads(json.dumps(sizing))
    for name in names:
        entry = sizing["devices"][name]
        entry["w_um"] = round(fingers * entry["w_um"] / entry["fingers"], 4)
        entry["fingers"] = fingers
    return sizing


@pytest.fixture(scope="module")
def snapshot():
    return present_sizing()


@pytest.fixture(scope="module")
def drawable(snapshot):
    """The present sizing with each pair's finger count raised to a multiple of 4 where it is not one."""
    sizing = snapshot
    for spec in CELLS.values():
        fingers = sizing["devices"][spec["devices"][0]]["fingers"]
        if fingers % 4:
            print(f"{spec['devices']}: {fingers} fingers raised to {fingers + (-fingers) % 4} for the drawing tests")
            sizing = with_fingers(sizing, spec["devices"], fingers + (-fingers) % 4)
    return sizing


class Drawn:
    def __init__(self, cell, path, sizing):
        self.cell, self.path, self.sizing = cell, path, sizing
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.fingers = fingers_of(self.layout, self.top, CELLS[cell])


def fingers_of(layout, top, spec):
    """Every finger as (x, device, gate net, W, L), the device named by the nets of its metal."""
    l2n, _ = check.extract(layout, top)
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)
    fingers = []
    for device in circuit.each_device():
        gate = device.net_for_terminal("G").name
        channel = {device.net_for_terminal(terminal).name for terminal in ("S", "D")}
        drains = channel - {spec["source"]}
        if gate == spec["source"] and not drains:
            name = "dummy"
        else:
            assert spec["source"] in channel and len(drains) == 1, f"finger with gate {gate} on {channel}"
            name = spec["devices"][spec["drains"].index(drains.pop())]
        fingers.append((device.trans.disp.x, name, gate, device.parameter("W"), device.parameter("L")))
    return sorted(fingers)


@pytest.fixture(scope="module")
def drawn(drawable, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_cells")
    sizing = write(folder, drawable)
    result = {}
    for cell in CELLS:
        output = folder / f"{cell}.gds"
        run = draw(cell, sizing, output)
        print(run.stdout.strip())
        assert run.returncode == 0, run.stdout + run.stderr
        result[cell] = Drawn(cell, output, drawable)
    return result


# Unit order

@pytest.mark.parametrize("units", [2, 4, 6, 42, 50])
def test_pattern_is_common_centroid(units):
    order = pair.pattern(units)
    places = {device: [i for i, name in enumerate(order) if name == device] for device in "AB"}
    print(f"{units} units per device: {order[:12]}{'...' if len(order) > 12 else ''}")
    assert len(places["A"]) == len(places["B"]) == units
    assert sum(places["A"]) == sum(places["B"])


@pytest.mark.parametrize("units", [1, 3, 49])
def test_odd_unit_count_is_refused(units):
    with pytest.raises(ValueError, match="do not fill an ABBA pattern"):
        pair.pattern(units)


@pytest.mark.parametrize("finger_w, fits", [(2.04, True), (2.03, False), (4.82, True)])
def test_strap_room_of_a_finger(finger_w, fits):
    if fits:
        height = pair.strap_height(finger_w)
        print(f"{finger_w} um finger: straps {height:.3f} um high")
        assert pair.STRAP_HEIGHT_MIN - 1e-9 <= height <= pair.STRAP_HEIGHT
    else:
        with pytest.raises(ValueError, match="no room for three Metal2 straps"):
            pair.strap_height(finger_w)


# Drawn cells

@pytest.mark.parametrize("cell", CELLS)
def test_fingers_match_the_sizing(drawn, cell):
    cell_drawn = drawn[cell]
    spec = CELLS[cell]
    for name in spec["devices"]:
        entry = cell_drawn.sizing["devices"][name]
        mine = [finger for finger in cell_drawn.fingers if finger[1] == name]
        widths = {round(finger[3], 3) for finger in mine}
        lengths = {round(finger[4], 3) for finger in mine}
        print(f"{cell} {name}: {len(mine)} fingers of {widths} um / {lengths} um, "
              f"sized {entry['fingers']} of {entry['finger_w_um']} um / {entry['l_um']} um")
        assert len(mine) == entry["fingers"]
        assert widths == {round(entry["w_um"] / entry["fingers"], 3)} == {entry["finger_w_um"]}
        assert lengths == {entry["l_um"]}


@pytest.mark.parametrize("cell", CELLS)
def test_gates_are_on_their_nets(drawn, cell):
    spec = CELLS[cell]
    for name, gate in zip(spec["devices"], spec["gates"]):
        gates = {finger[2] for finger in drawn[cell].fingers if finger[1] == name}
        print(f"{cell} {name}: gates on {gates}")
        assert gates == {gate}


@pytest.mark.parametrize("cell", CELLS)
def test_centroids_coincide(drawn, cell):
    first, second = CELLS[cell]["devices"]
    centroid = {}
    for name in (first, second):
        places = [finger[0] for finger in drawn[cell].fingers if finger[1] == name]
        centroid[name] = sum(places) / len(places)
    print(f"{cell}: centroids {centroid}, apart {abs(centroid[first] - centroid[second]) * 1000:.1f} nm")
    assert abs(centroid[first] - centroid[second]) <= GRID


@pytest.mark.parametrize("cell", CELLS)
def test_dummy_unit_at_each_end(drawn, cell):
    names = [finger[1] for finger in drawn[cell].fingers]
    print(f"{cell}: ends {names[:3]} ... {names[-3:]}")
    assert names[:2] == names[-2:] == ["dummy", "dummy"]
    assert names.count("dummy") == 4
    assert "dummy" not in names[2:-2]


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_labelled_on_metal(drawn, cell):
    cell_drawn = drawn[cell]
    layout, top = cell_drawn.layout, cell_drawn.top
    found = set()
    for text_layer, metal_layer in LABEL_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metal = db.Region(top.shapes(layout.layer(*metal_layer)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), \
                    f"label {shape.text.string} is off its metal"
                found.add(shape.text.string)
    ports = set(cells.CELLS[cell][1].split())
    print(f"{cell}: labels {sorted(found)}, ports {sorted(ports)}")
    assert ports <= found


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_check_passes(drawn, cell):
    command = [sys.executable, str(ROOT / "checks" / "guard_ring.py"), str(drawn[cell].path)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert CELLS[cell]["rings"] in result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("guard_ring: PASS")


@pytest.mark.parametrize("cell", CELLS)
def test_draws_from_the_present_sizing(snapshot, tmp_path, cell):
    sizing = write(tmp_path, snapshot)
    output = tmp_path / f"{cell}.gds"
    result = draw(cell, sizing, output)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(output))
    fingers = fingers_of(layout, layout.top_cell(), CELLS[cell])
    for name in CELLS[cell]["devices"]:
        assert sum(finger[1] == name for finger in fingers) == snapshot["devices"][name]["fingers"]


@pytest.mark.parametrize("cell", CELLS)
def test_four_more_fingers_are_drawn(drawable, tmp_path, cell):
    devices = CELLS[cell]["devices"]
    fingers = drawable["devices"][devices[0]]["fingers"] + 4
    output = tmp_path / f"{cell}.gds"
    result = draw(cell, write(tmp_path, with_fingers(drawable, devices, fingers)), output)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert f"each {fingers} fingers" in result.stdout


def test_narrowest_finger_is_drawn(drawable, tmp_path):
    output = tmp_path / "nmos_stage_pair.gds"
    result = draw("nmos_stage_pair", write(tmp_path, with_finger_w(drawable, ("M5", "M6"), 2.04)), output)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(output))
    widths = {round(finger[3], 3) for finger in fingers_of(layout, layout.top_cell(), CELLS["nmos_stage_pair"])}
    assert widths == {2.04}


# Sizings the cells must refuse

def left_out(sizing, cell):
    sizing = json.loads(json.dumps(sizing))
    del sizing["devices"][CELLS[cell]["devices"][1]]
    return sizing, f"has no device {CELLS[cell]['devices'][1]}"


def text_width(sizing, cell):
    sizing = json.loads(json.dumps(sizing))
    name = CELLS[cell]["devices"][0]
    sizing["devices"][name]["w_um"] = str(sizing["devices"][name]["w_um"])
    return sizing, f"gives {name} no numeric w_um"


def no_width(sizing, cell):
    sizing = json.loads(json.dumps(sizing))
    name = CELLS[cell]["devices"][1]
    del sizing["devices"][name]["w_um"]
    return sizing, f"gives {name} no numeric w_um"


def two_more_fingers(sizing, cell):
    devices = CELLS[cell]["devices"]
    fingers = sizing["devices"][devices[0]]["fingers"] + 2
    return with_fingers(sizing, devices, fingers), f"{fingers} fingers, not a multiple of 4"


def one_more_finger(sizing, cell):
    devices = CELLS[cell]["devices"]
    fingers = sizing["devices"][devices[0]]["fingers"] + 1
    return with_fingers(sizing, devices, fingers), f"{fingers} fingers, not a multiple of 4"


def unequal(sizing, cell):
    devices = CELLS[cell]["devices"]
    fingers = sizing["devices"][devices[0]]["fingers"] + 4
    return with_fingers(sizing, devices[1:], fingers), f"gives {devices[0]} and {devices[1]} different sizes"


def other_type(sizing, cell):
    sizing = json.loads(json.dumps(sizing))
    name = CELLS[cell]["devices"][0]
    other = {"sg13_hv_nmos": "sg13_hv_pmos", "sg13_hv_pmos": "sg13_hv_nmos"}
    model = sizing["devices"][name]["type"]
    sizing["devices"][name]["type"] = other[model]
    return sizing, f"gives {name} type {other[model]}, not {model}"


def off_grid(sizing, cell):
    sizing = json.loads(json.dumps(sizing))
    for name in CELLS[cell]["devices"]:
        entry = sizing["devices"][name]
        entry["w_um"] = round(entry["w_um"] + 0.0025 * entry["fingers"], 4)
    return sizing, "off the 5 nm grid"


def with_finger_w(sizing, names, finger_w):
    sizing = json.loads(json.dumps(sizing))
    for name in names:
        entry = sizing["devices"][name]
        entry["w_um"] = round(finger_w * entry["fingers"], 4)
        entry["finger_w_um"] = finger_w
    return sizing


def narrow(sizing, cell):
    sizing = with_finger_w(sizing, CELLS[cell]["devices"], 2.03)
    return sizing, "finger width 2.03 um leaves no room for three Metal2 straps"


REFUSED = [pytest.param(cell, change, id=f"{cell}-{change.__name__}")
           for cell in CELLS for change in (left_out, text_width, two_more_fingers)]
REFUSED += [pytest.param("nmos_load_pair", change, id=f"nmos_load_pair-{change.__name__}")
            for change in (no_width, one_more_finger, unequal, other_type, off_grid, narrow)]


@pytest.mark.parametrize("cell, change", REFUSED)
def test_bad_sizing_is_refused(drawable, tmp_path, cell, change):
    sizing, message = change(drawable, cell)
    path = write(tmp_path, sizing)
    output = tmp_path / f"{cell}.gds"
    result = draw(cell, path, output)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert f"sizing file {path}" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("text, message", [(None, "not found"), ('{"format": "amethyst-sizing-1", "devices": {',
                                                                   "not valid JSON")], ids=["missing", "garbled"])
def test_unreadable_sizing_is_refused(tmp_path, text, message):
    path = tmp_path / "aaf.json"
    if text is not None:
        path.write_text(text)
    output = tmp_path / "nmos_stage_pair.gds"
    result = draw("nmos_stage_pair", path, output)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
