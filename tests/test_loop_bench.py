"""Loop bench of the filter"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"
SCHEMATIC = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BETA = 250 / (250 + 2500)
LEAST_IDD = 1.0e-3


def run_case(folder, netlist, header_lines=(".temp 27",), vdd=3.3, tail=0, icm=0, vcm=1.65, least_idd=LEAST_IDD):
    """Run the bench's deck on a netlist whose cuts are made already, and read its figures"""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    (folder / "loop.sp").write_text(loop.deck(header, netlist, vdd, tail, icm, vcm))
    if (KIT / ".spiceinit").is_file():
        shutil.copy(KIT / ".spiceinit", folder)
    print(f"running ngspice in {folder}")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return loop.figures(folder, result.stdout, vdd, least_idd)


# ideal amplifiers

@pytest.mark.parametrize("case, expected", [("flat_48db", 48.0), ("flat_47p9db", 47.9)])
def test_gain_of_an_ideal_amplifier_behind_the_mixer_branch(tmp_path, case, expected):
    # 125.594 V/V per side is 251.19 V/V differential, 20·log10(251.19) = 48.00 dB; the 1 F block is
    # -j0.16 mohm at 1 kHz, so the gain from the gates does not see it
    result, _ = run_case(tmp_path, CASES / f"{case}.spice")
    print(f"{case}: gain_dc {result['gain_dc_db']:.3f} dB")
    assert result["gain_dc_db"] == pytest.approx(expected, abs=0.1)
    assert (result["gain_dc_db"] >= 48) == (case == "flat_48db")


def test_loop_gain_of_a_1000_amplifier_with_the_feedback_factor(tmp_path):
    # T = A·β = 1000 · 250/2750 = 90.91, 39.17 dB
    result, notes = run_case(tmp_path, CASES / "flat_1000.spice")
    expected = 20 * math.log10(1000 * BETA)
    assert expected == pytest.approx(39.17, abs=0.01)
    print(f"flat 1000: loop gain {result['loop_dm_db']:.3f} dB, by hand {expected:.3f} dB")
    assert result["loop_dm_db"] == pytest.approx(expected, abs=0.05)
    assert result["gain_dc_db"] == pytest.approx(60.0, abs=0.01)


def test_margin_of_a_two_pole_loop_with_a_zero(tmp_path):
    # A(s) = (900 + 100 (1 + s/p2))/((1 + s/p1)(1 + s/p2)), p1 = 2π · 100 kHz, p2 = 2π · 20 MHz, T = A/11;
    # the zero sits at p2 · 1000/100 = 200 MHz, and the margin follows from |T(jω)| = 1
    def ratio(f):
        s = 2j * math.pi * f
        p1, p2 = 2 * math.pi * 1e5, 2 * math.pi * 20e6
        return (900 + 100 * (1 + s / p2)) / ((1 + s / p1) * (1 + s / p2)) * BETA
    crossover = brentq(lambda f: abs(ratio(f)) - 1, 1e6, 1e9)
    expected = 180 + math.degrees(np.angle(ratio(crossover)))
    print(f"two poles and a zero: crossover {crossover / 1e6:.2f} MHz, margin {expected:.2f} deg by hand")
    result, notes = run_case(tmp_path, CASES / "two_poles_zero.spice")
    print(f"bench: {result['pm_dm_deg']:.2f} deg at {result['ugf_mhz']:.2f} MHz")
    assert 30 < expected < 80
    assert result["pm_dm_deg"] == pytest.approx(expected, abs=1.0)
    assert result["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)


@pytest.mark.parametrize("case, reason", [("half_gain", "starts at -6.0 dB"), ("beyond_sweep", "does not cross 0 dB")])
def test_loop_without_a_crossing_reads_0_degrees(tmp_path, case, reason):
    result, notes = run_case(tmp_path, CASES / f"{case}.spice")
    print(f"{case}: pm_dm {result['pm_dm_deg']} deg, {notes}")
    assert result["pm_dm_deg"] == 0.0
    assert any(reason in note and "pm_dm" in note for note in notes)


def test_dead_operating_point_fails_every_row(tmp_path):
    result, notes = run_case(tmp_path, CASES / "dead.spice")
    print(f"dead: {result}, {notes}")
    assert result["alive"] == 0
    assert result["gain_dc_db"] < 48 and result["pm_dm_deg"] < 50 and result["pm_cm_deg"] < 50
    assert any("within 0.5 V of vdd" in note for note in notes)


@pytest.mark.parametrize("values, reason", [
    # 0.49 and 0.51 mA against half of 1 mA, and an output 0.49 V and 0.51 V under vdd
    ({"idd": 0.49e-3, "outp": 1.6, "outn": 1.6}, "under half"), ({"idd": 0.51e-3, "outp": 1.6, "outn": 1.6}, ""),
    ({"idd": 2e-3, "outp": 2.81, "outn": 1.6}, "within 0.5 V"), ({"idd": 2e-3, "outp": 1.6, "outn": 2.79}, ""),
])
def test_operating_point_check_just_past_each_limit(values, reason):
    found = loop.alive_reason(values, 3.3, LEAST_IDD)
    assert (reason in found) if reason else found == ""


@pytest.mark.parametrize("first, second", [(55.0, 65.0), (65.0, 55.0)])
def test_cm_margin_is_the_smaller_loop(first, second):
    assert loop.cm_margin(first, second) == 55.0


# cuts

def schematic_text():
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC}; run make netlist")
    return SCHEMATIC.read_text()


def test_cut_moves_each_gate_and_adds_the_ports():
    text = loop.cut(schematic_text(), schematic_text())
    lines = loop.logical_lines(text)
    start, end = loop.subcircuit(lines)
    assert lines[start].split()[-6:] == ["cut_vinp", "cut_vinn", "cut_cm1", "cut_cm2", "cm1", "cm2"]
    for name, model in loop.CUTS.items():
        assert loop.gates_on(lines, start, end, name, model)[0] == []
        moved, fingers, _ = loop.gates_on(lines, start, end, f"cut_{name}", model)
        print(f"{name}: {len(moved)} devices, {fingers:g} fingers moved")
        assert moved


def test_cut_net_with_no_device_stops_the_bench():
    text = schematic_text()
    lines = loop.logical_lines(text)
    kept = [line for line in lines if not (loop.transistor(line) and loop.transistor(line)[0][1].lower() == "cm2")]
    with pytest.raises(loop.SetupError, match="the cm2 cut finds no device"):
        loop.cut("\n".join(kept), text)


def test_cut_with_one_finger_missing_stops_the_bench():
    # M1 loses one of its 84 fingers and the width of one finger: 1.2 % of each, past the 1 % allowed
    text = schematic_text()
    lines = loop.logical_lines(text)
    for k, line in enumerate(lines):
        parsed = loop.transistor(line)
        if parsed and line.split()[0].lower() == "xm1":
            fingers = loop.quantity(parsed[2]["ng"])
            width = loop.quantity(parsed[2]["w"])
            tokens = [f"ng={fingers - 1:g}" if token.lower().startswith("ng=") else
                      f"w={width * (fingers - 1) / fingers * 1e6:.6g}u" if token.lower().startswith("w=") else token
                      for token in line.split()]
            lines[k] = " ".join(tokens)
    with pytest.raises(loop.SetupError, match="the vinp cut finds fingers of 83 against 84"):
        loop.cut("\n".join(lines), text)


def test_cut_found_on_the_extracted_input_pair():
    # the extraction holds one device a finger, on the pieces of gate_p and gate_n
    extracted = ROOT / "build" / "extracted" / "input_pair.spice"
    schematic = ROOT / "build" / "netlist" / "input_pair.spice"
    if not schematic.is_file():
        pytest.fail(f"no {schematic}; run make netlist")
    print("running signoff extract signoff/aaf.toml input_pair")
    result = subprocess.run(["signoff", "extract", "signoff/aaf.toml", "input_pair"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0 and extracted.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    lines = loop.logical_lines(extracted.read_text())
    start, end = loop.subcircuit(lines, "input_pair")
    reference = loop.logical_lines(schematic.read_text())
    reference_start, reference_end = loop.subcircuit(reference, "input_pair")
    for net in ("gate_p", "gate_n"):
        found, fingers, width = loop.gates_on(lines, start, end, net, loop.PMOS)
        _, expected_fingers, expected_width = loop.gates_on(reference, reference_start, reference_end, net, loop.PMOS)
        print(f"{net}: {len(found)} extracted devices, {fingers:g} fingers and {width * 1e6:.2f} um "
              f"against {expected_fingers:g} and {expected_width * 1e6:.2f} um")
        assert len(found) > 1
        assert fingers == pytest.approx(expected_fingers, rel=loop.MATCH)
        assert width == pytest.approx(expected_width, rel=loop.MATCH)


# the sized filter at one point

def test_loop_gain_of_the_sized_filter_against_its_gain_and_feedback_factor(tmp_path):
    # at 1 kHz the differential loop gain is the OTA gain times β = Rs/(Rs + Rf) = 1/11, 20.83 dB below it;
    # a factor of 2 in either would move it by 6 dB
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing")
    sizing = json.loads(SIZING.read_text())
    cut = tmp_path / "cut.spice"
    cut.write_text(loop.cut(schematic_text(), schematic_text()))
    header = [f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt", f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
              f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    vcm = sizing["predicted"]["nominal"]["output_cm_v"]
    result, notes = run_case(tmp_path / "run", cut, header, 3.3, 1, 1, vcm, sizing["predicted"]["least_idd_ma"] * 1e-3)
    expected = result["gain_dc_db"] + 20 * math.log10(BETA)
    print(f"nominal: gain {result['gain_dc_db']:.2f} dB (sizer {sizing['predicted']['nominal']['gain_dc_db']:.2f} dB), "
          f"loop {result['loop_dm_db']:.2f} dB against {expected:.2f} dB")
    assert result["alive"] == 1
    assert result["loop_dm_db"] == pytest.approx(expected, abs=0.5)
    assert result["gain_dc_db"] == pytest.approx(sizing["predicted"]["nominal"]["gain_dc_db"], abs=1.0)
    assert result["pm_dm_deg"] == pytest.approx(sizing["predicted"]["nominal"]["pm_dm_deg"], abs=3)
