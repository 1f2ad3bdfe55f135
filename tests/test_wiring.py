"""Wiring capacitance in the sizer's model"""

import json
import os
import re
import shutil
import subprocess
import sys
from argparse import Namespace
from dataclasses import replace
from pathlib import Path

import pytest

from amethyst_sizer import design_input, predictions
from amethyst_sizer.design_input import SizingError, load_design
from amethyst_sizer.evaluation import Evaluation, compute
from amethyst_sizer.model import Point
from amethyst_sizer.search import Sizer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

DESIGN = ROOT / "design" / "aaf.toml"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
SCHEMATIC = ROOT / "build" / "netlist" / "aaf.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CM1_WIRE = 0.3e-12


def inputs():
    return Namespace(limits=str(ROOT / "signoff" / "aaf.limits.toml"), tables=str(ROOT / "build" / "tables"),
                     passives=str(ROOT / "build" / "passives"), junctions=str(ROOT / "build" / "junctions"), workers=1)


@pytest.fixture(scope="module")
def model():
    """The sizer's circuit of the written sizing, without wiring, and the sizer that values it"""
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing")
    sizer = Sizer.from_arguments(DESIGN, inputs())
    circuit = predictions.circuit_of(json.loads(SIZING.read_text()), sizer, SIZING)
    predictions.preload(sizer, circuit)
    sizer.start()
    yield sizer, circuit
    sizer.stop()


def margins(sizer, circuit, points):
    evaluation = predictions.evaluate(sizer, circuit, points, ("loops",))
    return evaluation.figures


# the design file

def test_design_file_gives_each_node_its_wiring():
    # each pair of side nets is one node of the half circuits
    wiring = load_design(DESIGN).wiring
    print(f"wiring of the design file: {({node: value * 1e12 for node, value in wiring.items()})} pF")
    assert wiring == pytest.approx({"vin": 0.3e-12, "o1": 0.2e-12, "vout": 0.5e-12, "cm1": 0.1e-12, "cm2": 0.2e-12,
                                    "tail": 0.3e-12}, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("o1n = 0.20", "o1n = 0.21", "gives o1p and o1n unequal capacitances"),
    ("cm1 = 0.10", "cm1 = -0.10", "gives cm1 a negative capacitance"),
    ("cm1 = 0.10", "cm1 = \"0.1p\"", "gives cm1 = '0.1p', not a number"),
    ("cm1 = 0.10", "cm1 = 0.10\ncm3 = 0.10", "names cm3; the nets are"),
    ("cm1 = 0.10\n", "", "lacks cm1"),
    ("[wiring]", "[wires]", "lacks its \\[wiring\\] table"),
])
def test_bad_wiring_table_fails(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "aaf.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message) as error:
        load_design(path)
    print(error.value)


def test_wiring_of_zero_changes_nothing(model):
    sizer, circuit = model
    point = [Point("ff", 3.6, -40, 0, 3, "bcs")]
    bare = margins(sizer, circuit, point)
    zero = margins(sizer, replace(circuit, wiring={node: 0.0 for node in design_input.WIRING_NODES}), point)
    print(f"pm_cm1 {bare['pm_cm1'][0]:.4f} deg without a wiring table and {zero['pm_cm1'][0]:.4f} deg with zeros")
    assert zero["pm_cm1"][0] == bare["pm_cm1"][0]
    assert zero["pm_dm"][0] == bare["pm_dm"][0]


def test_design_wiring_lowers_the_first_stage_cm_margin(model):
    # the wiring of cm1 and o1 adds to the first-stage CM loop's own poles; the second-stage loop also gains
    # capacitance at its dominant output node, so its margin may move either way
    sizer, circuit = model
    point = [Point("ff", 3.6, -40, 0, 3, "bcs"), Point("ss", 3.0, 125, 0, 0, "wcs")]
    bare = margins(sizer, circuit, point)
    wired = margins(sizer, replace(circuit, wiring=sizer.design.wiring), point)
    for name in ("pm_cm1", "pm_cm2"):
        print(f"{name}: {bare[name]} deg without wiring, {wired[name]} deg with the design's")
    assert (wired["pm_cm1"] < bare["pm_cm1"]).all()


# 0.3 pF on cm1, by the sizer and by ngspice

@pytest.fixture(scope="module")
def cm1_point(model):
    """The point of the pm_cm row's grid where the sizer's first-stage CM margin is least, without wiring"""
    sizer, circuit = model
    points = [point for point in sizer.points if design_input.applies(sizer.limits, "pm_cm", point)]
    figures = margins(sizer, circuit, points)
    index = int(figures["pm_cm1"].argmin())
    print(f"least pm_cm1 of {len(points)} points: {figures['pm_cm1'][index]:.2f} deg at {points[index].label()}")
    return points[index]


def bench(folder, point, wire):
    """pm_cm1 of the schematic from the loop bench's Tian probes, with a capacitor from cm1 to vss"""
    text = SCHEMATIC.read_text()
    if wire:
        text, count = re.subn(r"^(\.ends\b.*)$", f"cwire cm1 vss {wire:g}\n\\1", text, count=1, flags=re.M | re.I)
        assert count == 1
    sizing = json.loads(SIZING.read_text())
    folder.mkdir(parents=True)
    (folder / "cut.spice").write_text(loop.cut(text, SCHEMATIC.read_text()))
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_{point.corner}",
                                 f".lib {KIT / 'models' / 'cornerRES.lib'} res_{point.passive}",
                                 f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_{point.passive}",
                                 f".temp {point.temperature}"]) + "\n")
    vcm = sizing["predicted"]["nominal"]["output_cm_v"] - sizing["nominal"]["vdd"] + point.vdd
    (folder / "loop.sp").write_text(loop.deck(header, folder / "cut.spice", point.vdd, point.trim_tail,
                                              point.trim_icm, vcm))
    shutil.copy(KIT / ".spiceinit", folder)
    print(f"running ngspice in {folder}")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures, notes = loop.figures(folder, result.stdout, point.vdd, sizing["predicted"]["least_idd_ma"] * 1e-3)
    assert figures["alive"] == 1, notes
    return figures["pm_cm1_deg"]


@pytest.fixture(scope="module")
def cm1_wiring(model, cm1_point, tmp_path_factory):
    """pm_cm1 without wiring and with 0.3 pF on cm1, by the sizer and by ngspice"""
    sizer, circuit = model
    folder = tmp_path_factory.mktemp("cm1_wiring")
    result = {"sizer": (margins(sizer, circuit, [cm1_point])["pm_cm1"][0],
                        margins(sizer, replace(circuit, wiring={"cm1": CM1_WIRE}), [cm1_point])["pm_cm1"][0]),
              "ngspice": (bench(folder / "bare", cm1_point, 0), bench(folder / "wired", cm1_point, CM1_WIRE))}
    for name, (bare, wired) in result.items():
        print(f"pm_cm1 at {cm1_point.label()}, {name}: {bare:.2f} deg without wiring, {wired:.2f} deg with "
              f"{CM1_WIRE * 1e12:g} pF on cm1, {wired - bare:+.2f} deg")
    return result


def test_cm1_wiring_lowers_the_sizers_margin(cm1_wiring):
    bare, wired = cm1_wiring["sizer"]
    assert wired < bare - 3


def test_cm1_margin_with_wiring_against_ngspice(cm1_wiring):
    assert cm1_wiring["ngspice"][1] == pytest.approx(cm1_wiring["sizer"][1], abs=3)


def test_cm1_wiring_drop_against_ngspice(cm1_wiring):
    # the fall that the wiring causes, which a half-circuit node of the wrong share would move by degrees
    drop = {name: wired - bare for name, (bare, wired) in cm1_wiring.items()}
    assert drop["ngspice"] < -3
    assert drop["sizer"] == pytest.approx(drop["ngspice"], abs=1.5)
