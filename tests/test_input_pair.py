"""Input pair schematic and layout tests"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from modules import draw_layout

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "checks"))
import guard_ring  # noqa: E402
import input_pair  # noqa: E402

DESIGN = ROOT / "design" / "input_pair.toml"
SIZING = ROOT / "tests" / "cases" / "sizing_aaf.json"

DESIGN_TEXT = """
sizing = "{sizing}"
device = "M1"
[dummies]
fingers_each_end = {dummy}
"""


def generate(design, output, sizing=None):
    command = [sys.executable, str(ROOT / "generator" / "input_pair.py"), str(design), str(output)]
    if sizing is not None:
        command += ["--sizing", str(sizing)]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def draw(design, output, sizing=None):
    settings = {"design": design, "gds": output}
    if sizing is not None:
        settings["sizing"] = sizing
    return draw_layout(ROOT / "layout" / "input_pair.py", timeout=120, **settings)


def write_design(folder, sizing, dummy=2):
    design = folder / "design.toml"
    design.write_text(DESIGN_TEXT.format(sizing=sizing, dummy=dummy))
    return design


def write_sizing(folder, **changes):
    """Copies the fixture with fields of M1 replaced, or removed when given as None."""
    sizing = json.loads(SIZING.read_text())
    entry = sizing["devices"]["M1"]
    for field, value in changes.items():
        if value is None:
            entry.pop(field, None)
        else:
            entry[field] = value
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2))
    return path


def fixture_m1():
    return json.loads(SIZING.read_text())["devices"]["M1"]


# Sizing files that both the generator and the layout must refuse
def missing(folder):
    return folder / "missing.json"


def not_json(folder):
    path = folder / "sizing.json"
    path.write_text('{"format": "amethyst-sizing-1", "devices": {')
    return path


def wrong_format(folder):
    sizing = json.loads(SIZING.read_text())
    sizing["format"] = "amethyst-sizing-0"
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def no_device(folder):
    sizing = json.loads(SIZING.read_text())
    del sizing["devices"]["M1"]
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


BAD_SIZINGS = [
    pytest.param(missing, "not found", id="missing"),
    pytest.param(not_json, "not valid JSON", id="not-json"),
    pytest.param(wrong_format, "has format 'amethyst-sizing-0'", id="wrong-format"),
    pytest.param(no_device, "has no device M1", id="no-device"),
    pytest.param(lambda folder: write_sizing(folder, l_um=None), "no numeric l_um", id="no-length"),
    pytest.param(lambda folder: write_sizing(folder, w_um="160"), "no numeric w_um", id="text-width"),
    pytest.param(lambda folder: write_sizing(folder, type="sg13_hv_nmos"), "not sg13_hv_pmos", id="nmos"),
    pytest.param(lambda folder: write_sizing(folder, w_um=150.0, fingers=30), "not a multiple of 4", id="30-fingers"),
    pytest.param(lambda folder: write_sizing(folder, w_um=8.0, finger_w_um=0.25), "under 0.3 um", id="narrow"),
    pytest.param(lambda folder: write_sizing(folder, w_um=160.16, finger_w_um=5.005), "not on the 10 nm grid",
                 id="off-grid"),
    pytest.param(lambda folder: write_sizing(folder, w_um=150.0), "not 32 fingers of 5 um", id="width-mismatch"),
]


# Schematic

def test_schematic_gives_both_devices_and_shorted_dummies(tmp_path):
    output = tmp_path / "input_pair.spice"
    result = generate(DESIGN, output, sizing=SIZING)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    # 160 um in 32 fingers makes 5 um fingers, so a 2-finger dummy is 10 um
    assert "XM1 drain_p gate_p source source sg13_hv_pmos w=160u l=0.5u ng=32" in lines
    assert "XM2 drain_n gate_n source source sg13_hv_pmos w=160u l=0.5u ng=32" in lines
    assert lines.count("XMD1 source source source source sg13_hv_pmos w=10u l=0.5u ng=2") == 1
    assert lines.count("XMD2 source source source source sg13_hv_pmos w=10u l=0.5u ng=2") == 1
    assert ".subckt input_pair gate_p gate_n drain_p drain_n source vss" in lines


def test_schematic_deck_is_unchanged_for_the_hand_size(tmp_path):
    sizing = write_sizing(tmp_path, w_um=340.0, l_um=0.45, fingers=20, finger_w_um=17.0)
    output = tmp_path / "input_pair.spice"
    result = generate(DESIGN, output, sizing=sizing)
    assert result.returncode == 0, result.stderr

    # deck of the hand-sized 340 um / 0.45 um pair in 20 fingers
    assert output.read_text() == (
        "* Input pair M1/M2, written by generator/input_pair.py from design/input_pair.toml\n"
        ".subckt input_pair gate_p gate_n drain_p drain_n source vss\n"
        "XM1 drain_p gate_p source source sg13_hv_pmos w=340u l=0.45u ng=20\n"
        "XM2 drain_n gate_n source source sg13_hv_pmos w=340u l=0.45u ng=20\n"
        "XMD1 source source source source sg13_hv_pmos w=34u l=0.45u ng=2\n"
        "XMD2 source source source source sg13_hv_pmos w=34u l=0.45u ng=2\n"
        ".ends input_pair\n")


def test_schematic_takes_the_sizing_the_design_names(tmp_path):
    sizing = write_sizing(tmp_path, w_um=96.0, l_um=0.6, fingers=16, finger_w_um=6.0)
    output = tmp_path / "input_pair.spice"
    result = generate(write_design(tmp_path, sizing), output)
    assert result.returncode == 0, result.stderr
    assert "XM1 drain_p gate_p source source sg13_hv_pmos w=96u l=0.6u ng=16" in output.read_text().splitlines()


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[dummies\nfingers_each_end = 2", "not valid TOML"),
    ("[device]\nmodel = \"sg13_hv_pmos\"\nw_um = 340.0\nl_um = 0.45\nfingers = 20\n"
     "[dummies]\nfingers_each_end = 2\n", "lacks or garbles 'sizing'"),
    (DESIGN_TEXT.format(sizing="sizing.json", dummy=-2), "dummy finger count"),
])
def test_schematic_refuses_bad_design(tmp_path, text, message):
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    output = tmp_path / "out.spice"
    result = generate(design, output, sizing=SIZING)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert str(design) in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("make_sizing, message", BAD_SIZINGS)
def test_schematic_refuses_bad_sizing(tmp_path, make_sizing, message):
    sizing = make_sizing(tmp_path)
    output = tmp_path / "out.spice"
    result = generate(DESIGN, output, sizing=sizing)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert f"sizing file {sizing}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not output.exists()


# Layout

def test_abba_pattern_is_common_centroid():
    for units in (2, 4, 10, 12, 16):
        order = input_pair.pattern(units)
        centroid = {device: sum(i for i, name in enumerate(order) if name == device) / units for device in "AB"}
        print(f"{units} units per device: {order}, centroids {centroid}")
        assert order.count("A") == order.count("B") == units
        assert centroid["A"] == centroid["B"]


def test_odd_unit_count_is_refused():
    with pytest.raises(ValueError):
        input_pair.pattern(5)


@pytest.mark.parametrize("make_sizing, message", BAD_SIZINGS)
def test_layout_refuses_bad_sizing(tmp_path, make_sizing, message):
    sizing = make_sizing(tmp_path)
    output = tmp_path / "input_pair.gds"
    result = draw(DESIGN, output, sizing=sizing)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert f"sizing file {sizing}" in result.stderr
    assert not output.exists()


def test_layout_refuses_missing_design(tmp_path):
    output = tmp_path / "input_pair.gds"
    result = draw(tmp_path / "missing.toml", output, sizing=SIZING)
    assert result.returncode != 0
    assert "not found" in result.stdout + result.stderr
    assert not output.exists()


def test_layout_refuses_other_dummy_count(tmp_path):
    output = tmp_path / "input_pair.gds"
    result = draw(write_design(tmp_path, SIZING, dummy=4), output)
    assert result.returncode != 0
    assert "one two-finger dummy unit at each end" in result.stderr
    assert not output.exists()


@pytest.fixture(scope="module")
def drawn_pair(tmp_path_factory):
    """Layout drawn from the fixture that a design file names, without an override."""
    folder = tmp_path_factory.mktemp("input_pair")
    output = folder / "input_pair.gds"
    result = draw(write_design(folder, SIZING), output)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def test_drawn_pair_is_common_centroid(drawn_pair):
    layout = db.Layout()
    layout.read(str(drawn_pair))
    l2n, _ = guard_ring.extract(layout, layout.top_cell())
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)

    # collect finger centres and widths by gate net
    fingers, widths = {}, set()
    for device in circuit.each_device():
        gate = device.net_for_terminal("G").name or "unlabelled"
        fingers.setdefault(gate, []).append(device.trans.disp.x)
        widths.add(round(device.parameter("W"), 3))
    print({net: len(places) for net, places in fingers.items()}, f"widths {widths}")

    # fingers of the sizing per device, two 2-finger dummies on the common source
    size = fixture_m1()
    assert sorted(fingers) == ["gate_n", "gate_p", "source"]
    assert len(fingers["gate_p"]) == len(fingers["gate_n"]) == size["fingers"]
    assert len(fingers["source"]) == 4
    assert widths == {size["finger_w_um"]}
    centroid = {net: sum(places) / len(places) for net, places in fingers.items()}
    print(f"centroids: {centroid}")
    assert abs(centroid["gate_p"] - centroid["gate_n"]) < 0.005
    inner = fingers["gate_p"] + fingers["gate_n"]
    assert sorted(fingers["source"])[1] < min(inner) and sorted(fingers["source"])[2] > max(inner)
