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


# reduction

REDUCE_CASES = ROOT / "tests" / "cases" / "loop_reduce"


def devices(text):
    """Transistor lines of the aaf subckt of a netlist"""
    lines = loop.logical_lines(text)
    start, end = loop.subcircuit(lines)
    return [line for line in lines[start + 1:end] if loop.transistor(line)]


def elements(text, kind):
    lines = loop.logical_lines(text)
    start, end = loop.subcircuit(lines)
    return [line.split() for line in lines[start + 1:end] if line.split() and line.split()[0][0].lower() == kind]


def test_two_parallel_fingers_merge_into_m_2():
    reduced, counts = loop.reduce((REDUCE_CASES / "two_fingers.spice").read_text())
    print(f"two fingers: {counts}")
    kept = devices(reduced)
    assert len(kept) == 1 and counts["devices_before"] == 2 and counts["devices_after"] == 1
    assert loop.transistor(kept[0])[2]["m"] == "2"


@pytest.mark.parametrize("old, new", [
    ("w=4.82u", "w=4.83u"), ("l=0.5u", "l=0.6u"), ("as=0.9158p", "as=0"), ("pd=5.2u", "pd=10.32u"),
    ("sg13_hv_pmos", "sg13_hv_nmos"), ("X1 o1p", "X1 o1n"), ("o1p vinp", "o1p vinn"), ("tail tail", "tail vdd"),
    ("pre_layout=0", "pre_layout=0 ng=2"),
])
def test_fingers_differing_in_one_parameter_or_net_stay_apart(old, new):
    lines = (REDUCE_CASES / "two_fingers.spice").read_text().splitlines()
    lines[3] = lines[3].replace(old, new, 1)
    assert lines[3].startswith("X1") and new in lines[3]
    reduced, counts = loop.reduce("\n".join(lines))
    print(f"{old} -> {new}: {counts['devices_after']} devices")
    assert counts["devices_after"] == 2
    assert all("m=" not in line for line in devices(reduced))


def case(name):
    return (REDUCE_CASES / name).read_text()


def terminals(text, name):
    """Nets and m of one transistor of a netlist"""
    line = next(line for line in devices(text) if line.split()[0] == name)
    nets, _, params = loop.transistor(line)
    return nets, params.get("m", "1")


def resistance(text, first, second):
    """Resistance between two nodes of the aaf subckt through its resistors alone"""
    pairs = [(tokens[1].lower(), tokens[2].lower(), loop.quantity(tokens[3])) for tokens in elements(text, "r")]
    nodes = sorted({node for a, b, _ in pairs for node in (a, b)} | {first, second})
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, value in pairs:
        i, j = index[a], index[b]
        laplacian[[i, j], [i, j]] += 1 / value
        laplacian[[i, j], [j, i]] -= 1 / value
    pseudo = np.linalg.pinv(laplacian)
    i, j = index[first], index[second]
    return pseudo[i, i] + pseudo[j, j] - 2 * pseudo[i, j]


@pytest.mark.parametrize("second, expected", [(100, 50.0), (300, 100.0)])
def test_fingers_behind_their_own_gate_resistors_merge_with_one_resistor(second, expected):
    # the gate current is the same in both fingers, so the merged resistor keeps their mean drop, R/2 for two
    # equal resistors and (100 + 300)/4 = 100 ohm for unequal ones, where the 75 ohm of the two in parallel
    # would hold only for fingers whose gates sit at one voltage
    text = case("gate_fingers.spice").replace("cm2__t1 cm2 100", f"cm2__t1 cm2 {second}")
    reduced, counts = loop.reduce(text)
    nets, multiple = terminals(reduced, "X0")
    resistors = elements(reduced, "r")
    print(f"gate resistors 100 and {second} ohm: {counts['devices_after']} device of m={multiple}, "
          f"resistors {[tokens[1:] for tokens in resistors]}")
    assert counts["devices_before"] == 2 and counts["devices_after"] == 1 and multiple == "2"
    assert len(resistors) == 1 and sorted(resistors[0][1:3]) == sorted([nets[1], "cm2"])
    assert float(resistors[0][3]) == pytest.approx(expected, abs=0.01)


def test_device_on_the_node_of_a_finger_keeps_its_own_resistance():
    line = "X2 voutn cm2__t0 vdd vdd sg13_hv_pmos w=1u l=0.5u"
    text = case("gate_fingers.spice").replace(".ends aaf", f"{line}\n.ends aaf")
    reduced, counts = loop.reduce(text)
    merged, multiple = terminals(reduced, "X0")
    other, _ = terminals(reduced, "X2")
    through = {name: resistance(reduced, nets[1], "cm2") for name, nets in (("X0", merged), ("X2", other))}
    print(f"another device on a finger's gate node: {counts['devices_after']} devices, to cm2 {through}")
    assert counts["devices_after"] == 2 and multiple == "2" and merged[1] != other[1]
    assert through["X2"] == pytest.approx(100.0, abs=0.01)
    assert through["X0"] == pytest.approx(50.0, abs=0.01)


def test_capacitors_follow_the_merged_terminal_and_add_up():
    reduced, counts = loop.reduce(case("gate_fingers.spice"))
    nets, _ = terminals(reduced, "X0")
    capacitors = elements(reduced, "c")
    print(f"capacitors on the two gate nodes: {capacitors}")
    assert len(capacitors) == 1 and sorted(capacitors[0][1:3]) == sorted([nets[1], "vss"])
    assert loop.quantity(capacitors[0][3]) == pytest.approx(4e-15)


def test_dummy_on_one_mesh_makes_no_port():
    dummy = "X3 cm2__t2 cm2__t2 cm2__t2 cm2__t2 sg13_hv_pmos w=1u l=0.5u\nRw2 cm2__t2 cm2 500\n.ends aaf"
    reduced, counts = loop.reduce(case("gate_fingers.spice").replace(".ends aaf", dummy))
    nets, _ = terminals(reduced, "X3")
    resistors = elements(reduced, "r")
    print(f"dummy on the gate mesh: its nets {nets}, resistors {[tokens[1:] for tokens in resistors]}")
    assert nets == ["cm2"] * 4
    assert len(resistors) == 1 and float(resistors[0][3]) == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("old, new, devices_after", [
    (None, None, 1), ("voutp__t0 vdd sg13_hv_pmos ad=0.9253p", "voutp__t0 vdd sg13_hv_pmos ad=0", 2),
])
def test_fingers_on_either_side_of_a_shared_column_merge(old, new, devices_after):
    # a finger with a zero area is never turned round, because the kit's subcircuit reads as=0 as "compute both"
    text = case("shared_column.spice")
    if old:
        assert old in text
        text = text.replace(old, new)
    reduced, counts = loop.reduce(text)
    print(f"shared drain column, {new or 'both areas given'}: {devices(reduced)}")
    assert counts["devices_after"] == devices_after
    if devices_after == 1:
        nets, multiple = terminals(reduced, "X0")
        drain, source = sorted((nets[0], nets[2]), key=lambda net: not loop.on_net(net, "voutp"))
        assert multiple == "2" and loop.on_net(source, "vdd")
        assert resistance(reduced, drain, "voutp") == pytest.approx(10.0, abs=1e-6)
        assert resistance(reduced, source, "vdd") == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("strap", ["0.6", "1.01"])
def test_mesh_between_other_devices_keeps_every_resistance(strap):
    # the strap under 1 ohm is shorted, and every other resistance between device pins and ports stays exact
    text = case("exact_mesh.spice").replace("voutp__n2 0.6", f"voutp__n2 {strap}")
    reduced, counts = loop.reduce(text)
    expected = text if strap != "0.6" else "\n".join(
        line for line in text.splitlines() if not line.startswith("Rw6")).replace("voutp__n2", "voutp__n1")
    print(f"strap of {strap} ohm: {counts}")
    assert counts["shorted"] == (strap == "0.6")
    for first, second in (("voutp__t0", "voutp"), ("voutp__t1", "voutp"), ("voutp__t0", "voutp__t1"), ("zp__t0", "zp")):
        found, wanted = resistance(reduced, first, second), resistance(expected, first, second)
        print(f"  {first} to {second}: {found:.4f} ohm reduced, {wanted:.4f} ohm in the mesh")
        assert found == pytest.approx(wanted, rel=1e-7)
    assert counts["nodes_after"] == 6 and counts["resistors_after"] == 4

    # each capacitor moves to the pin or port with the least resistance to its node
    capacitors = {tokens[0]: sorted(tokens[1:3]) for tokens in elements(reduced, "c")}
    pins = ("voutp__t0", "voutp__t1", "voutp")
    strapped = "voutp__n1" if strap == "0.6" else "voutp__n2"
    for name, node, other in (("Cw0", "voutp__n0", "vss"), ("Cw1", strapped, "zp")):
        nearest = min(pins, key=lambda pin: resistance(expected, node, pin))
        print(f"  {name} from {node} to {nearest}")
        assert capacitors[name] == sorted([nearest, other])


def test_ports_under_the_bound_apart_are_never_joined():
    # four resistors of 3 ohm in parallel put vinp 0.75 ohm from vinn, and both must stay
    parallel = "".join(f"Rw{k} vinp vinn 3\n" for k in range(4))
    text = case("two_fingers.spice").replace(".ends aaf", f"{parallel}.ends aaf")
    reduced, counts = loop.reduce(text)
    resistors = [tokens[1:] for tokens in elements(reduced, "r")]
    print(f"vinp and vinn 0.75 ohm apart: {resistors}")
    assert len(resistors) == 1 and sorted(resistors[0][:2]) == ["vinn", "vinp"]
    assert float(resistors[0][2]) == pytest.approx(0.75, rel=1e-6)


def test_supply_mesh_of_many_ports_becomes_a_tree_that_keeps_each_resistance_to_the_port():
    count = loop.TREE_PORTS + 4
    lines = ["* case of the loop reduction: a supply mesh under many devices",
             ".subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1"]
    lines += [f"X{k} o{k} ibias vss__s{k} vss sg13_hv_nmos w=5u l=0.5u" for k in range(count)]
    lines += [f"Rw{k} vss__s{k} vss__n0 {10 + k}" for k in range(count)]
    lines += [f"Rs{k} vss__s{k} vss__s{k + 1} 40" for k in range(count - 1)]
    lines += ["Rv vss__n0 vss 5", ".ends aaf"]
    text = "\n".join(lines) + "\n"
    reduced, counts = loop.reduce(text)
    print(f"{count} devices on one supply mesh: {counts}")
    assert counts["resistors_after"] <= 2 * count
    for k in range(count):
        nets, _ = terminals(reduced, f"X{k}")
        found, wanted = resistance(reduced, nets[2], "vss"), resistance(text, f"vss__s{k}", "vss")
        print(f"  X{k} source to vss: {found:.4f} ohm reduced, {wanted:.4f} ohm in the mesh")
        assert found == pytest.approx(wanted, abs=0.01)


def test_three_fingers_merge_behind_their_contacts_and_strap():
    reduced, counts = loop.reduce(case("three_fingers.spice"))
    nets, multiple = terminals(reduced, "X0")
    print(f"three fingers: {counts}, nets {nets}")
    assert counts["devices_after"] == 1 and multiple == "3" and counts["shorted"] == 2
    assert resistance(reduced, nets[0], "voutp") == pytest.approx(12.5 / 3 + 2.5, abs=0.01)
    assert resistance(reduced, nets[1], "cm2") == pytest.approx(30.2 / 3, abs=0.01)
    assert nets[2] == nets[3] and resistance(reduced, nets[2], "vdd") == pytest.approx(4.1, abs=1e-6)


@pytest.mark.parametrize("line, kind", [
    ("Rw10 voutp__n0 voutp", "resistor"), ("Rw10 voutp__n0 voutp 2.5x", "resistor"),
    ("Rw10 voutp__n0 voutp {rwire}", "resistor"), ("Cw10 voutp__n0 vss 2.5x", "capacitor"),
])
def test_garbled_resistor_or_capacitor_line_stops_the_bench(line, kind):
    text = (REDUCE_CASES / "three_fingers.spice").read_text().replace(".ends aaf", f"{line}\n.ends aaf")
    with pytest.raises(loop.SetupError, match=f"cannot read the {kind} line"):
        loop.reduce(text)


def stand_in_text(pair):
    import stand_in
    pair_text = None
    if pair:
        extracted = ROOT / stand_in.EXTRACTED_PAIR
        if not extracted.is_file():
            pytest.fail(f"no {extracted}; run signoff extract signoff/aaf.toml input_pair")
        pair_text = extracted.read_text()
    return stand_in.stand_in(schematic_text(), pair_text)


@pytest.mark.parametrize("pair", [False, True], ids=["split", "extracted_pair"])
def test_cut_after_the_reduction_finds_the_schematic_fingers_and_width(pair):
    text = stand_in_text(pair)
    reduced, counts = loop.reduce(text)
    print(f"stand-in: {counts}")
    assert counts["devices_after"] < counts["devices_before"] / 10
    lines, reference = loop.logical_lines(reduced), loop.logical_lines(schematic_text())
    start, end = loop.subcircuit(lines)
    reference_start, reference_end = loop.subcircuit(reference)
    for name, model in loop.CUTS.items():
        _, fingers, width = loop.gates_on(lines, start, end, name, model)
        _, expected_fingers, expected_width = loop.gates_on(reference, reference_start, reference_end, name, model)
        print(f"{name}: {fingers:g} fingers and {width * 1e6:.2f} um against {expected_fingers:g} and "
              f"{expected_width * 1e6:.2f} um")
        assert fingers == expected_fingers
        assert width == pytest.approx(expected_width, rel=1e-9)
    loop.cut(reduced, schematic_text())


def test_deck_runs_no_operating_point_of_its_own():
    # each ac solves the operating point again, and the bench prints the first one's
    text = loop.deck("header.spice", "cut.spice", 3.3, 0, 0, 1.65)
    control = text.split(".control")[1].splitlines()
    assert "op" not in control and "keepopinfo" in text
    assert sum(line.startswith("ac ") for line in control) == 2 * len(loop.LOOPS) + 1
    assert control.index("setplot op1") > next(k for k, line in enumerate(control) if line.startswith("ac "))


def test_operating_point_starts_every_ac_and_changes_no_figure(tmp_path):
    # the schematic at tt 3.3 V 27 C with codes 0/0, once from the bench's own nodeset and once from the full one
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing")
    vcm = json.loads(SIZING.read_text())["predicted"]["nominal"]["output_cm_v"]
    header = [f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt", f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
              f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    cut = tmp_path / "cut.spice"
    cut.write_text(loop.cut(schematic_text(), schematic_text()))
    plain, _ = run_case(tmp_path / "plain", cut, header, vcm=vcm)

    # solve the operating point alone and start the bench from every node of it
    folder = tmp_path / "started"
    folder.mkdir()
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    shutil.copy(KIT / ".spiceinit", folder)
    (folder / "op.sp").write_text(loop.operating_deck(loop.deck(folder / "header.spice", cut, 3.3, 0, 0, vcm)))
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=environment)
    nodeset = loop.node_voltages(result.stdout)
    print(f"{len(nodeset)} nodes, cm1 at {nodeset['cm1']:.4f} V")
    assert {"cm1", "cm2", "voutp", "cut_vinp"} <= set(nodeset) and not any("#" in name for name in nodeset)
    text = loop.deck(folder / "header.spice", cut, 3.3, 0, 0, vcm, nodeset)
    assert sum(len(line.split()) - 1 for line in text.splitlines() if line.startswith(".nodeset")) == len(nodeset)
    (folder / "loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=environment)
    started, _ = loop.figures(folder, result.stdout, 3.3, LEAST_IDD)
    for name in ("gain_dc_db", "pm_dm_deg", "pm_cm1_deg", "pm_cm2_deg"):
        print(f"{name}: {plain[name]:.4f} plain, {started[name]:.4f} started")
        assert started[name] == pytest.approx(plain[name], abs=1e-3)


@pytest.mark.parametrize("log", ["", "Doing analysis at TEMP = 27\nvdd#branch = -1e-3\n"])
def test_operating_point_with_no_node_voltage_fails(log):
    with pytest.raises(loop.SetupError, match="printed no node voltage"):
        loop.node_voltages(log)


def test_reduced_stand_in_keeps_every_margin(tmp_path):
    # the stand-in with the extracted input pair, run as it is and reduced, at tt 3.3 V 27 C with codes 0/0
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing")
    sizing = json.loads(SIZING.read_text())
    vcm = sizing["predicted"]["nominal"]["output_cm_v"]
    header = [f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt", f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
              f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    text = stand_in_text(pair=True)
    reduced, counts = loop.reduce(text)
    results = {}
    for name, netlist in (("whole", text), ("reduced", reduced)):
        cut = tmp_path / f"{name}.spice"
        cut.write_text(loop.cut(netlist, schematic_text()))
        results[name], _ = run_case(tmp_path / name, cut, header, 3.3, 0, 0, vcm,
                                    sizing["predicted"]["least_idd_ma"] * 1e-3)
    for row in ("pm_dm_deg", "pm_cm1_deg", "pm_cm2_deg"):
        print(f"{row}: {results['whole'][row]:.3f} whole, {results['reduced'][row]:.3f} reduced")
        assert results["whole"]["alive"] == 1
        assert results["reduced"][row] == pytest.approx(results["whole"][row], abs=0.5)
