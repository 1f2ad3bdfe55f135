"""Input pair schematic and layout tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "checks"))
import guard_ring  # noqa: E402
import input_pair  # noqa: E402

DESIGN = ROOT / "design" / "input_pair.toml"
BUILT = ROOT / "build" / "gds" / "input_pair.gds"

GOOD = """
provisional = true
[device]
model = "sg13_hv_pmos"
w_um = {w}
l_um = 0.45
fingers = {fingers}
[dummies]
fingers_each_end = 2
"""


def generate(design, output):
    command = [sys.executable, str(ROOT / "generator" / "input_pair.py"), str(design), str(output)]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def draw(design, output):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = {**os.environ, "KLAYOUT_PATH": str(kit)}
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "input_pair.py"),
               "-rd", f"design={design}", "-rd", f"gds={output}"]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=env)


# Schematic

def test_schematic_gives_both_devices_and_shorted_dummies(tmp_path):
    output = tmp_path / "input_pair.spice"
    result = generate(DESIGN, output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    # 340 um in 20 fingers makes 17 um fingers, so a 2-finger dummy is 34 um
    assert "XM1 drain_p gate_p source source sg13_hv_pmos w=340u l=0.45u ng=20" in lines
    assert "XM2 drain_n gate_n source source sg13_hv_pmos w=340u l=0.45u ng=20" in lines
    assert lines.count("XMD1 source source source source sg13_hv_pmos w=34u l=0.45u ng=2") == 1
    assert lines.count("XMD2 source source source source sg13_hv_pmos w=34u l=0.45u ng=2") == 1
    assert ".subckt input_pair gate_p gate_n drain_p drain_n source vss" in lines


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[device\nw_um = 1", "not valid TOML"),
    ("[device]\nw_um = 340.0\n", "lacks or garbles"),
    (GOOD.format(w=0, fingers=20), "not positive"),
])
def test_schematic_refuses_bad_design(tmp_path, text, message):
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    output = tmp_path / "out.spice"
    result = generate(design, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# Layout

def test_abba_pattern_is_common_centroid():
    for units in (2, 4, 10, 12):
        order = input_pair.pattern(units)
        centroid = {device: sum(i for i, name in enumerate(order) if name == device) / units for device in "AB"}
        print(f"{units} units per device: {order}, centroids {centroid}")
        assert order.count("A") == order.count("B") == units
        assert centroid["A"] == centroid["B"]


def test_odd_unit_count_is_refused():
    with pytest.raises(ValueError):
        input_pair.pattern(5)


@pytest.mark.parametrize("w, fingers, message", [
    (340, 18, "multiple of 4"),
    (4, 20, "under 0.3 um"),
])
def test_layout_refuses_bad_size(tmp_path, w, fingers, message):
    design = tmp_path / "design.toml"
    design.write_text(GOOD.format(w=w, fingers=fingers))
    output = tmp_path / "input_pair.gds"
    result = draw(design, output)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not output.exists()


def test_layout_refuses_missing_design(tmp_path):
    output = tmp_path / "input_pair.gds"
    result = draw(tmp_path / "missing.toml", output)
    assert result.returncode != 0
    assert "not found" in result.stdout + result.stderr
    assert not output.exists()


def test_built_pair_is_common_centroid():
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing, build it with make layout"
    layout = db.Layout()
    layout.read(str(BUILT))
    l2n, _ = guard_ring.extract(layout, layout.top_cell())
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)

    # collect finger centres by gate net
    fingers = {}
    for device in circuit.each_device():
        gate = device.net_for_terminal("G").name or "unlabelled"
        fingers.setdefault(gate, []).append(device.trans.disp.x)
    print({net: len(places) for net, places in fingers.items()})

    # 20 fingers per device, two 2-finger dummies on the common source
    assert sorted(fingers) == ["gate_n", "gate_p", "source"]
    assert len(fingers["gate_p"]) == len(fingers["gate_n"]) == 20
    assert len(fingers["source"]) == 4
    centroid = {net: sum(places) / len(places) for net, places in fingers.items()}
    print(f"centroids: {centroid}")
    assert abs(centroid["gate_p"] - centroid["gate_n"]) < 0.005
    inner = fingers["gate_p"] + fingers["gate_n"]
    assert sorted(fingers["source"])[1] < min(inner) and sorted(fingers["source"])[2] > max(inner)
