"""Drain junction tests"""

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amethyst_sizer import junctions
from amethyst_sizer.junctions import JunctionError, Junctions

ROOT = Path(__file__).resolve().parent.parent
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("junctions")
    print(f"running python -m amethyst_sizer.junctions {folder}")
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.junctions", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout[-2000:] + result.stderr)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout


@pytest.fixture(scope="module")
def built(run):
    return run[0]


@pytest.fixture(scope="module")
def kit(built):
    return Junctions(built)


@pytest.fixture(scope="module")
def library():
    return (junctions.kit_folder() / "models" / junctions.MODEL_LIBRARY).read_text()


def rewritten(source, target, change):
    data = json.loads((source / "junctions.json").read_text())
    change(data)
    target.mkdir(exist_ok=True)
    (target / "junctions.json").write_text(json.dumps(data))
    return target


# Kit subcircuits

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_layout_rules_are_read_from_the_kit_subcircuit(library, device):
    assert junctions.layout_rules(library, device) == pytest.approx({"z1_um": 0.34, "z2_um": 0.38, "wmin_um": 0.15})


@pytest.mark.parametrize("old, new, message", [
    ("ad='max(w/ng,wmin)*z2/2*ng'", "ad='max(w/ng,wmin)*z2*ng'", "computes ad as"),
    ("pd='(max(w/ng,wmin)+z2)*ng'", "pd='(max(w/ng,wmin)+z1)*ng'", "computes pd as"),
    ("z1=0.34e-6", "z1=0.34x", "gives z1=0.34x, not a number"),
    ("z2=0.38e-6", "z2=0", "gives z2=0, not a positive length"),
    (" wmin=0.15e-6", "", "gives no wmin"),
    ("floor(floor(ng/2+0.501)*2+0.001) != ng", "ng%2 == 1", "no longer tells odd ng"),
])
def test_changed_kit_subcircuit_fails(library, old, new, message):
    # each text appears in both subcircuits, so every copy is changed
    assert old in library
    with pytest.raises(JunctionError, match=message):
        junctions.layout_rules(library.replace(old, new), PMOS)


def test_missing_kit_subcircuit_fails(library):
    with pytest.raises(JunctionError, match="holds no .subckt sg13_hv_pmos"):
        junctions.layout_rules(library.replace(".subckt sg13_hv_pmos", ".subckt other_pmos"), PMOS)


@pytest.mark.parametrize("w, ng, area, perimeter", [
    # one finger: 10*0.34 = 3.4 um^2 and 2*(10 + 0.34) = 20.68 um
    (10.0, 1, 3.4, 20.68),
    # three fingers of 10 um, two drains: 10*(0.34 + 0.38) = 7.2 um^2 and 2*(10*2 + 0.34 + 0.38) = 41.44 um
    (30.0, 3, 7.2, 41.44),
    # eight fingers of 5 um: 5*0.38/2*8 = 7.6 um^2 and (5 + 0.38)*8 = 43.04 um
    (40.0, 8, 7.6, 43.04),
    # the input pair, 84 fingers: 404*0.19 = 76.76 um^2 and 404 + 0.38*84 = 435.92 um
    (404.0, 84, 76.76, 435.92),
    # ten fingers of 0.1 um take wmin: 0.15*0.19*10 = 0.285 um^2 and (0.15 + 0.38)*10 = 5.3 um
    (1.0, 10, 0.285, 5.3),
])
def test_drain_geometry_matches_a_hand_calculation(kit, w, ng, area, perimeter):
    for device in (NMOS, PMOS):
        assert kit.drain_geometry(device, w, ng) == pytest.approx((area, perimeter), rel=1e-12)


# Decks

def test_deck_loads_the_corner_on_one_thread():
    lines = junctions.deck(NMOS, "sf", -40, [(10.0, 1, 0.5)]).splitlines()
    assert ".lib cornerMOShv.lib mos_sf" in lines
    assert ".temp -40" in lines
    assert ".option num_threads=1" in lines
    assert "save v(d) @n.x0.nsg13_hv_nmos[cjd]" in lines


@pytest.mark.parametrize("device, sweep", [(NMOS, "dc vd 0 3.6 0.05"), (PMOS, "dc vd 0 -3.6 -0.05")])
def test_deck_sweeps_the_drain_away_from_the_grounded_bulk(device, sweep):
    lines = junctions.deck(device, "tt", 27, [(404.0, 84, 0.5), (2.0, 1, 2.0)]).splitlines()
    assert sweep in lines
    assert f"x0 d 0 0 0 {device} w=404u l=0.5u ng=84" in lines
    assert f"x1 d 0 0 0 {device} w=2u l=2u ng=1" in lines


def test_deck_of_one_voltage_is_an_operating_point():
    lines = junctions.deck(PMOS, "tt", 27, [(40.0, 8, 0.5)], reverse_v=1.234).splitlines()
    assert "vd d 0 dc -1.234" in lines
    assert "op" in lines


@pytest.mark.parametrize("device, corner, message", [
    ("nokit", "tt", "unknown device 'nokit'"),
    (NMOS, "nokit", "unknown corner 'nokit'"),
])
def test_deck_refuses_an_unknown_device_or_corner(device, corner, message):
    with pytest.raises(JunctionError, match=message):
        junctions.deck(device, corner, 27, [(10.0, 1, 0.5)])


# Fits

def perfect(device, corner, temperature, geometries, folder, reverse_v=None):
    """cjd of an exact form, falling with the reverse voltage"""
    rules = {"z1_um": 0.34, "z2_um": 0.38, "wmin_um": 0.15}
    columns = junctions.basis(geometries, rules)
    scale = (1 + junctions.REVERSE_V / 0.7) ** -0.3
    return np.outer(scale, columns @ np.array([0.85e-15, 0.025e-15, -0.011e-15, 0.65e-18]))


def test_fit_that_misses_a_point_fails_the_build(tmp_path, monkeypatch):
    def measure(*args, **kwargs):
        values = perfect(*args, **kwargs)
        values[40, 6] *= 1.01
        return values

    monkeypatch.setattr(junctions, "measure", measure)
    with pytest.raises(JunctionError, match=r"fit of sg13_hv_nmos tt -40 C misses w .* at 2 V by"):
        junctions.build(tmp_path)
    assert not (tmp_path / "junctions.json").exists()


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_fit_tolerance_just_under_the_residual_fails_and_just_over_passes(tmp_path, monkeypatch, library, device):
    def measure(measured, *args, **kwargs):
        values = perfect(measured, *args, **kwargs)
        if measured == device:
            values[40, 6] *= 1.01
        return values

    # fits held to 0.1 %
    assert junctions.TOLERANCE == 1e-3

    # residual of the moved point after the fit
    rules = junctions.layout_rules(library, device)
    residual = abs(junctions.fit(junctions.GEOMETRIES, measure(device, "tt", 27, junctions.GEOMETRIES, None),
                                 rules)[1])
    print(f"junctions: {device} fit with one point 1 % off leaves a worst residual of {residual:.4%}")
    assert residual > junctions.TOLERANCE

    # tolerance just under the residual
    monkeypatch.setattr(junctions, "measure", measure)
    monkeypatch.setattr(junctions, "TOLERANCE", residual / 1.05)
    with pytest.raises(JunctionError, match=rf"fit of {device} tt -40 C misses w .* at 2 V by [-+]{residual:.3%}"):
        junctions.build(tmp_path / "under")
    assert not (tmp_path / "under" / "junctions.json").exists()

    # tolerance just over the residual
    monkeypatch.setattr(junctions, "TOLERANCE", residual * 1.05)
    output = junctions.build(tmp_path / "over")
    data = json.loads(output.read_text())
    assert data["worst_residual"] == pytest.approx(residual, rel=1e-9)
    for corner in junctions.CORNERS:
        for temperature in junctions.TEMPERATURES:
            assert abs(data["fits"][device][corner][str(temperature)]["worst_residual"]) == pytest.approx(
                residual, rel=1e-9)


def test_length_that_changes_the_capacitance_fails_the_build(tmp_path, monkeypatch):
    def measure(device, corner, temperature, geometries, folder, reverse_v=None):
        values = perfect(device, corner, temperature, geometries, folder, reverse_v)
        return values * np.array([1.002 if l == 2.0 else 1.0 for _, _, l in geometries])

    monkeypatch.setattr(junctions, "measure", measure)
    with pytest.raises(JunctionError, match=r"L changes cjd of sg13_hv_nmos tt -40 C by 0.200%"):
        junctions.build(tmp_path)
    assert not (tmp_path / "junctions.json").exists()


def test_exact_form_is_fitted_exactly():
    rules = {"z1_um": 0.34, "z2_um": 0.38, "wmin_um": 0.15}
    measured = perfect(NMOS, "tt", 27, junctions.GEOMETRIES, None)
    coefficients, worst, _, _ = junctions.fit(junctions.GEOMETRIES, measured, rules)
    assert abs(worst) < 1e-12
    assert coefficients[0] == pytest.approx([0.85e-15, 0.025e-15, -0.011e-15, 0.65e-18], rel=1e-9)


def test_built_fits_hold_every_point_within_the_tolerance(run):
    built, stdout = run
    data = json.loads((built / "junctions.json").read_text())
    print(f"junctions: {data['runs']} runs in {data['wall_s']} s wall, {data['cpu_s']} s CPU "
          f"on {data['workers']} workers, worst residual {data['worst_residual']:.2e}")
    assert data["kit_folder"] == str(junctions.kit_folder())
    assert data["runs"] == 30
    assert data["form"] == "C = carea*AD + cperim*PD + cgate*W + cfinger*ng"
    assert data["worst_residual"] < junctions.TOLERANCE
    assert data["length_effect"] < junctions.TOLERANCE
    for device in junctions.DEVICES:
        for corner in junctions.CORNERS:
            for temperature in junctions.TEMPERATURES:
                entry = data["fits"][device][corner][str(temperature)]
                assert abs(entry["worst_residual"]) < junctions.TOLERANCE, (device, corner, temperature)
                assert all(len(entry[key]) == len(junctions.REVERSE_V) for key in junctions.COEFFICIENTS)

    # the command line reports the residuals and the time taken
    assert "junctions: 30 ngspice runs on " in stdout
    assert "junctions: sg13_hv_pmos fs 125 C: at 0 V carea " in stdout
    assert re.search(r"junctions: worst residual \S+ over every set", stdout)
    assert re.search(r"junctions: wrote \S+junctions.json in [\d.]+ s wall, [\d.]+ s CPU", stdout)


def test_runs_each_have_their_own_folder(built):
    folders = sorted(path.name for path in (built / "runs").iterdir())
    assert len(folders) == 30
    assert "sg13_hv_pmos_ss_-40C" in folders
    assert all((built / "runs" / name / ".spiceinit").is_file() for name in folders)


# Hand calculations

@pytest.mark.parametrize("device, w, ng, corner, temperature, reverse_v", [
    (PMOS, 404.0, 84, "tt", 27, 1.234),
    (PMOS, 404.0, 84, "sf", -40, 0.0123),
    (NMOS, 40.0, 8, "ss", 125, 2.345),
    (NMOS, 7.0, 7, "ff", 27, 0.0321),
])
def test_fit_matches_a_direct_operating_point_off_the_voltage_nodes(kit, tmp_path, device, w, ng, corner,
                                                                     temperature, reverse_v):
    assert np.abs(junctions.REVERSE_V - reverse_v).min() > 1e-3
    measured = junctions.measure(device, corner, temperature, [(w, ng, 0.5)], tmp_path, reverse_v)[0, 0]
    fitted = kit.drain_capacitance(device, w, ng, corner, temperature, reverse_v)
    print(f"{device} w {w:g} um, ng {ng}, {corner} {temperature} C, {reverse_v:g} V: "
          f"ngspice {measured * 1e15:.4f} fF, fit {fitted * 1e15:.4f} fF")
    assert fitted == pytest.approx(measured, rel=1e-2)


def card(device):
    """Junction parameters of the kit model card and the mos_tt factors on them, in SI units"""
    models = junctions.kit_folder() / "models"
    text = (models / "sg13g2_moshv_parm.lib").read_text()
    block = re.search(rf"\.model sg13g2_{device[5:]}_psp psp103va(.*?)(?=\.model|\Z)", text, re.S).group(1)
    corners = (models / "cornerMOShv.lib").read_text()
    typical = re.search(r"\.LIB mos_tt\n(.*?)\.ENDL mos_tt", corners, re.S).group(1)
    values = {"wot": float(re.search(r"\bwot\s*=\s*(\S+)", block).group(1))}
    for name in ("cjorbot", "cjorsti", "cjorgat"):
        value, factor = re.search(rf"\b{name}\s*=\s*'(\S+)\*(\w+)'", block).groups()
        values[name] = float(value) * float(re.search(rf"\.param {factor}\s*=\s*(\S+)", typical).group(1))
    return values


@pytest.mark.parametrize("device, w, ng, hand", [
    # AD 76.76 um^2, PD 435.92 um, gate edge 404 um, STI edge 31.92 um:
    # 0.8095*76.76 + 0.042583*31.92 + 0.031*404 = 62.137 + 1.359 + 12.524 = 76.02 fF
    (PMOS, 404.0, 84, 76.02e-15),
    # AD 7.6 um^2, PD 43.04 um, gate edge 40 - 8*2*0.03 = 39.52 um, STI edge 3.52 um:
    # 0.85856*7.6 + 0.024557*3.52 + 0.013846*39.52 = 6.525 + 0.086 + 0.547 = 7.159 fF
    (NMOS, 40.0, 8, 7.159e-15),
])
def test_zero_bias_matches_the_model_card(kit, device, w, ng, hand):
    c = card(device)
    area, perimeter = kit.drain_geometry(device, w, ng)
    gate = w - ng * 2 * c["wot"] * 1e6
    from_card = (c["cjorbot"] * area * 1e-12 + c["cjorsti"] * (perimeter - gate) * 1e-6
                 + c["cjorgat"] * gate * 1e-6)
    fitted = kit.drain_capacitance(device, w, ng, "tt", 27, 0.0)
    print(f"{device} w {w:g} um, ng {ng}, tt 27 C, 0 V: card {from_card * 1e15:.3f} fF, fit {fitted * 1e15:.3f} fF")
    assert from_card == pytest.approx(hand, rel=1e-3)

    # The card holds its junction values at trj of 21 C, so 27 C sits 1 to 2 % above them.
    assert fitted == pytest.approx(from_card, rel=0.05)
    assert fitted > from_card


@pytest.mark.parametrize("device, w, ng", [(PMOS, 404.0, 84), (NMOS, 40.0, 8)])
def test_typical_capacitance_per_width(kit, device, w, ng):
    zero = kit.drain_capacitance(device, w, ng, "tt", 27, 0.0) / w
    two = kit.drain_capacitance(device, w, ng, "tt", 27, 2.0) / w
    print(f"{device} w {w:g} um, ng {ng}, tt 27 C: {zero * 1e15:.4f} fF/um at 0 V, {two * 1e15:.4f} fF/um at 2 V")
    assert 0.15e-15 < zero < 0.25e-15
    assert 0.5 < two / zero < 0.8


# Ordering

@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_capacitance_falls_as_the_reverse_voltage_rises(kit, device):
    voltages = np.linspace(0, junctions.MAX_REVERSE_V, 289)
    for corner in junctions.CORNERS:
        for temperature in junctions.TEMPERATURES:
            for w, ng in ((404.0, 84), (40.0, 8), (3.0, 3), (1.0, 1)):
                values = [kit.drain_capacitance(device, w, ng, corner, temperature, v) for v in voltages]
                assert np.all(np.diff(values) < 0), (device, corner, temperature, w, ng)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_corners_order_the_capacitance(kit, device):
    for temperature in junctions.TEMPERATURES:
        value = {corner: kit.drain_capacitance(device, 40.0, 8, corner, temperature, 1.0)
                 for corner in junctions.CORNERS}
        assert value["ss"] > value["tt"] > value["ff"]


def test_value_at_a_node_is_the_fit_and_between_nodes_lies_between(kit):
    data = json.loads(kit.path.read_text())
    entry = data["fits"][PMOS]["tt"]["27"]
    area, perimeter = kit.drain_geometry(PMOS, 404.0, 84)
    node = (entry["carea"][40] * area + entry["cperim"][40] * perimeter + entry["cgate"][40] * 404.0
            + entry["cfinger"][40] * 84)
    assert kit.drain_capacitance(PMOS, 404.0, 84, "tt", 27, 2.0) == pytest.approx(node, rel=1e-12)
    low, high = (kit.drain_capacitance(PMOS, 404.0, 84, "tt", 27, v) for v in (2.0, 2.05))
    assert high < kit.drain_capacitance(PMOS, 404.0, 84, "tt", 27, 2.025) < low


def test_whole_voltage_range_is_allowed(kit):
    for reverse_v in (0, 0.0, junctions.MAX_REVERSE_V, 3):
        assert kit.drain_capacitance(NMOS, 10.0, 1, "tt", 27, reverse_v) > 0


# Bad inputs

def test_junction_error_is_a_value_error():
    assert issubclass(JunctionError, ValueError)


@pytest.mark.parametrize("device", ["nokit", None, "sg13_lv_nmos", 3])
def test_unknown_device_fails(kit, device):
    with pytest.raises(JunctionError, match="unknown device"):
        kit.drain_capacitance(device, 10.0, 1, "tt", 27, 1.0)


@pytest.mark.parametrize("corner", ["nokit", None, "TT", "typ"])
def test_unknown_corner_fails(kit, corner):
    with pytest.raises(JunctionError, match="unknown corner"):
        kit.drain_capacitance(NMOS, 10.0, 1, corner, 27, 1.0)


@pytest.mark.parametrize("temperature", [26, 27.5, -40.1, None, "27", True, math.nan])
def test_unmeasured_temperature_fails(kit, temperature):
    with pytest.raises(JunctionError, match="not one of the measured -40, 27, 125 C"):
        kit.drain_capacitance(NMOS, 10.0, 1, "tt", temperature, 1.0)


@pytest.mark.parametrize("w", [-1.0, 0, 0.0, None, "10", True, math.nan, math.inf])
def test_bad_width_fails(kit, w):
    with pytest.raises(JunctionError, match="w_um must be a positive finite number"):
        kit.drain_capacitance(NMOS, w, 1, "tt", 27, 1.0)


@pytest.mark.parametrize("ng", [0, -2, 2.5, 2.0, "8", True, None, math.nan])
def test_bad_finger_count_fails(kit, ng):
    with pytest.raises(JunctionError, match="ng must be a positive whole number"):
        kit.drain_capacitance(PMOS, 40.0, ng, "tt", 27, 1.0)


@pytest.mark.parametrize("reverse_v", [-0.001, -1, 3.601, 5.0])
def test_voltage_out_of_range_fails(kit, reverse_v):
    with pytest.raises(JunctionError, match="outside the measured 0 to 3.6 V"):
        kit.drain_capacitance(PMOS, 40.0, 8, "tt", 27, reverse_v)


@pytest.mark.parametrize("reverse_v", [None, "1", True, math.nan, -math.inf])
def test_voltage_that_is_not_a_number_fails(kit, reverse_v):
    with pytest.raises(JunctionError, match="reverse_v must be a finite number"):
        kit.drain_capacitance(PMOS, 40.0, 8, "tt", 27, reverse_v)


# Junction files

def test_missing_junctions_file_fails(tmp_path):
    with pytest.raises(JunctionError, match="no .*junctions.json; build it with"):
        Junctions(tmp_path)


def test_junctions_file_that_is_not_json_fails(tmp_path):
    (tmp_path / "junctions.json").write_text('{"format": "amethyst-junctions-1", ')
    with pytest.raises(JunctionError, match="not valid JSON"):
        Junctions(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(format="amethyst-junctions-0"), "format 'amethyst-junctions-0'"),
    (lambda data: data.clear(), "format None"),
    (lambda data: data.update(kit="nokit"), "kit 'nokit'"),
    (lambda data: data.update(reverse_v=data["reverse_v"][:-1]), "not measured at the 73 reverse voltages"),
    (lambda data: data["reverse_v"].__setitem__(3, 0.2), "not measured at the 73 reverse voltages"),
    (lambda data: data["layout"].pop(PMOS), "lacks the sg13_hv_pmos layout rules"),
    (lambda data: data["layout"][NMOS].update(z2_um=-0.38), "sg13_hv_nmos z2_um = -0.38"),
    (lambda data: data["fits"][NMOS].pop("ff"), "lacks the sg13_hv_nmos fit of ff -40 C"),
    (lambda data: data["fits"][PMOS]["sf"].pop("125"), "lacks the sg13_hv_pmos fit of sf 125 C"),
    (lambda data: data["fits"][PMOS]["tt"]["27"].pop("cfinger"), "lacks the sg13_hv_pmos fit of tt 27 C"),
    (lambda data: data["fits"][NMOS]["tt"]["27"]["carea"].pop(), "bad sg13_hv_nmos carea at tt 27 C"),
    (lambda data: data["fits"][NMOS]["tt"]["27"]["cperim"].__setitem__(5, "0.1"), "bad sg13_hv_nmos cperim"),
    (lambda data: data["fits"][NMOS]["ss"]["125"]["carea"].__setitem__(0, 0.0), "bad sg13_hv_nmos carea at ss"),
    (lambda data: data["fits"][PMOS]["fs"]["-40"].update(cgate=None), "bad sg13_hv_pmos cgate at fs -40 C"),
])
def test_garbled_junctions_file_fails(built, tmp_path, change, message):
    folder = rewritten(built, tmp_path / "garbled", change)
    with pytest.raises(JunctionError, match=message):
        Junctions(folder)


def test_junctions_file_of_another_type_fails(tmp_path):
    (tmp_path / "junctions.json").write_text("[1, 2]")
    with pytest.raises(JunctionError, match="has format 'list'"):
        Junctions(tmp_path)


# Failing runs

def test_build_without_the_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    print(f"running python -m amethyst_sizer.junctions with PDK_ROOT={tmp_path / 'nokit'}")
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.junctions", str(tmp_path / "build")],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                                           "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "junctions: no ihp-sg13g2 kit with an ngspice .spiceinit" in result.stderr


def test_failing_ngspice_run_names_its_log(tmp_path, monkeypatch):
    # a kit folder with the subcircuits and an empty .spiceinit finds no model library
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    shutil.copy(junctions.kit_folder() / "models" / junctions.MODEL_LIBRARY, folder / "models")
    (folder / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(JunctionError, match=r"ngspice exited 1 .*runs/sg13_hv_[np]mos_\w+_-?\d+C/run.log"):
        junctions.build(tmp_path / "build")
    assert not (tmp_path / "build" / "junctions.json").exists()


def test_run_that_writes_no_raw_file_names_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(junctions, "deck", lambda *args: "* no raw file\nv1 a 0 1\nr1 a 0 1k\n"
                                                         ".control\nop\n.endc\n.end\n")
    with pytest.raises(JunctionError, match=r"cannot read .*run.raw.*; see .*run.log"):
        junctions.measure(NMOS, "tt", 27, [(10.0, 1, 0.5)], tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("v(d)"), "lacks v\\(d\\)"),
    (lambda raw: raw.update({"v(d)": raw["v(d)"] * 1.01}), "drain voltages other than the 73"),
    (lambda raw: raw.pop("@n.x1.nsg13_hv_nmos[cjd]"), "lacks @n.x1.nsg13_hv_nmos\\[cjd\\]"),
    (lambda raw: raw["@n.x0.nsg13_hv_nmos[cjd]"].__setitem__(7, np.nan), "not positive and finite"),
])
def test_raw_file_that_is_not_understood_fails(change, message):
    raw = {"v(d)": junctions.REVERSE_V.copy(),
           "@n.x0.nsg13_hv_nmos[cjd]": np.full(len(junctions.REVERSE_V), 1e-15),
           "@n.x1.nsg13_hv_nmos[cjd]": np.full(len(junctions.REVERSE_V), 2e-15)}
    change(raw)
    with pytest.raises(JunctionError, match=message):
        junctions.parse_raw(raw, NMOS, 2, junctions.REVERSE_V, "run.raw")
