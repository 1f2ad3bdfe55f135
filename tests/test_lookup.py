"""gm/ID lookup tests against the built tables"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amethyst_sizer import tables
from amethyst_sizer.lookup import Tables
from amethyst_sizer.tables import TableError
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
BOLTZMANN = 1.380649e-23


def close(value, expected, rel):
    """Relative agreement with no absolute floor, since most figures here are far below 1"""
    return abs(value / expected - 1) <= rel


@pytest.fixture(scope="module")
def built():
    assert (BUILT / "manifest.json").is_file(), "the gm/ID tables are not built; run make tables"
    return Tables(BUILT)


def simulate(folder, device, corner, temperature, l, vds, vsb, vgs, analyses):
    """Run one 5 um device at a bias in ngspice and return what the analyses print"""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tables.kit_folder() / ".spiceinit", folder / ".spiceinit")
    sign = 1 if device == NMOS else -1
    deck = "\n".join([
        f"* {device} at one bias",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        ".option num_threads=1",
        f"vd d 0 {sign * vds}",
        f"vg g 0 {sign * vgs} ac 1",
        "vs s 0 0",
        f"vb b 0 {-sign * vsb}",
        f"xm d g s b {device} w=5u l={l}u ng=1",
        "hsense sense 0 vd 1",
        ".control", *analyses, ".endc", ".end", ""])
    (folder / "bias.sp").write_text(deck)
    print(f"running ngspice on {device} {corner} {temperature} C, L {l} um, VDS {vds} V, VSB {vsb} V, VGS {vgs} V")
    result = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def operating_point(folder, device, corner, temperature, l, vds, vsb, vgs):
    instance = f"@n.xm.n{device}"
    names = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "lp_cgbov", "sid", "sfl", "vth", "vdss")
    printed = simulate(folder, device, corner, temperature, l, vds, vsb, vgs,
                       ["op", "print " + " ".join(f"{instance}[{n}]" for n in names)])
    values = {n: printed[f"{instance}[{n}]"] for n in names}
    values["cgg"] += values["cgsol"] + values["cgdol"] + values["lp_cgbov"]
    values["cgs"] += values["cgsol"]
    values["cgd"] += values["cgdol"]
    values["cdg"] += values["cgdol"]
    values["vdsat"] = values["vdss"]
    return values


# Second simulation

OFF_GRID = [
    # device, corner, temperature, L, VDS, VSB, VGS, each between the table's nodes
    (NMOS, "tt", 27, 0.7, 1.25, 0.3, 0.81),
    (PMOS, "ss", 125, 2.4, 1.65, 0.6, 0.93),
]


@pytest.mark.parametrize("device, corner, temperature, l, vds, vsb, vgs", OFF_GRID)
def test_off_grid_point_matches_direct_operating_point(built, tmp_path, device, corner, temperature, l, vds, vsb, vgs):
    table = built.table(device, corner, temperature).at(l, vds, vsb, vgs)
    direct = operating_point(tmp_path, device, corner, temperature, l, vds, vsb, vgs)
    for name in ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "sid", "sfl", "vdsat"):
        print(f"{name}: table {table[name]:.5g}, ngspice {direct[name]:.5g}")
        assert close(table[name], direct[name], 0.02), name
    assert table["vth"] == pytest.approx(direct["vth"], abs=0.002)


@pytest.mark.parametrize("device, corner, temperature, l, vds, vsb, gm_id", [
    (NMOS, "ff", -40, 0.55, 2.35, 0.0, 18.0),
    (PMOS, "sf", 27, 1.3, 0.85, 0.4, 7.5),
])
def test_vgs_of_a_gm_id_gives_that_gm_id_in_ngspice(built, tmp_path, device, corner, temperature, l, vds, vsb, gm_id):
    point = built.lookup(device, corner, temperature, l=l, vds=vds, vsb=vsb, gm_id=gm_id)
    direct = operating_point(tmp_path, device, corner, temperature, l, vds, vsb, round(point.vgs, 5))
    print(f"{device}: VGS {point.vgs:.4f} V gives gm/ID {direct['gm'] / direct['ids']:.3f} /V in ngspice against {gm_id}")
    assert close(direct["gm"] / direct["ids"], gm_id, 0.02)
    assert close(direct["ids"] / tables.FINGER_WIDTH, point.id_w, 0.02)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_ft_matches_ac_current_gain(built, tmp_path, device):
    point = built.lookup(device, "tt", 27, l=1.0, vds=1.0, gm_id=10)

    # |id/ig| falls at 20 dB a decade, so its product with f at 10 MHz is fT
    printed = simulate(tmp_path, device, "tt", 27, 1.0, 1.0, 0.0, point.vgs, [
        "ac lin 1 10meg 10meg", "let ratio = abs(i(vd)/i(vg))", "print ratio"])
    measured = printed["ratio"] * 10e6
    print(f"{device}: fT from the table {point.ft:.4g} Hz, from the AC current gain {measured:.4g} Hz")
    assert close(point.ft, measured, 0.03)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_noise_matches_noise_analysis(built, tmp_path, device):
    point = built.lookup(device, "tt", 27, l=1.0, vds=1.0, gm_id=10)

    # the drain current's noise read through a noiseless 1 ohm transresistance
    printed = simulate(tmp_path, device, "tt", 27, 1.0, 1.0, 0.0, point.vgs, [
        "noise v(sense) vg dec 1 1 100meg", "setplot noise1",
        "print onoise_spectrum[0] onoise_spectrum[8] inoise_spectrum[0]"])
    width = tables.FINGER_WIDTH
    flicker = printed["onoise_spectrum[0]"] ** 2 - point.sid_w * width
    white = printed["onoise_spectrum[8]"] ** 2 - point.sfl_w * width / 100e6
    print(f"{device}: sid {point.sid_w * width:.4g} against {white:.4g}, sfl {point.sfl_w * width:.4g} against {flicker:.4g}")
    assert close(point.sid_w * width, white, 0.03)
    assert close(point.sfl_w * width, flicker, 0.03)

    # the gate-referred flicker PSD at 1 Hz of this 5 um x 1 um device is kf / (W L)
    gate = printed["inoise_spectrum[0]"] ** 2
    print(f"{device}: kf / (W L) {point.kf / width:.4g} V2/Hz against {gate:.4g} V2/Hz at 1 Hz")
    assert close(point.kf / (width * 1.0), gate, 0.03)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_kf_is_the_gate_referred_flicker_psd_times_the_gate_area_at_2_um(built, tmp_path, device):
    point = built.lookup(device, "tt", 27, l=2.0, vds=1.0, gm_id=10)
    width = tables.FINGER_WIDTH

    # sfl/gm² of the 5 um x 2 um device from the table, then from a noise run
    table = point.sfl_w * width / (point.gm_w * width) ** 2
    printed = simulate(tmp_path, device, "tt", 27, 2.0, 1.0, 0.0, point.vgs, [
        "noise v(sense) vg dec 1 1 10", "setplot noise1", "print inoise_spectrum[0]"])
    gate = printed["inoise_spectrum[0]"] ** 2
    print(f"{device}: kf / (W L) {point.kf / (width * 2.0):.4g} V2/Hz against {table:.4g} V2/Hz from the table "
          f"and {gate:.4g} V2/Hz from ngspice at 1 Hz")
    assert close(point.kf / (width * 2.0), table, 1e-9)
    assert close(point.kf / (width * 2.0), gate, 0.03)


# Physics of the tables

def test_weak_inversion_gm_id_follows_absolute_temperature(built):
    cold = built.gm_id_range(NMOS, "tt", 27, l=1.0, vds=1.0)[1]
    hot = built.gm_id_range(NMOS, "tt", 125, l=1.0, vds=1.0)[1]
    expected = (125 + 273.15) / (27 + 273.15)
    print(f"peak gm/ID {cold:.3f} /V at 27 C and {hot:.3f} /V at 125 C, ratio {cold / hot:.3f}, expected {expected:.3f}")
    assert close(cold / hot, expected, 0.10)


def test_nmos_carries_more_current_than_pmos(built):
    nmos = built.lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)
    pmos = built.lookup(PMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)
    print(f"ID/W at gm/ID 10: nmos {nmos.id_w:.4g} A/um, pmos {pmos.id_w:.4g} A/um")
    assert nmos.id_w > 2 * pmos.id_w


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gamma_lies_between_half_and_one_and_a_half(built, device):
    point = built.lookup(device, "tt", 27, l=1.0, vds=1.0, gm_id=10)
    print(f"{device}: gamma {point.gamma:.3f}")
    assert 0.5 < point.gamma < 1.5
    assert close(point.gamma, point.sid_w / (4 * BOLTZMANN * 300.15 * point.gm_w), 1e-9)


def test_gm_id_lookup_returns_the_asked_gm_id_and_its_vgs(built):
    point = built.lookup(PMOS, "ss", -40, l=0.55, vds=1.3, vsb=0.2, gm_id=12.5)
    assert close(point.gm_id, 12.5, 1e-5)
    again = built.lookup(PMOS, "ss", -40, l=0.55, vds=1.3, vsb=0.2, vgs=point.vgs)
    assert close(again.id_w, point.id_w, 1e-9)


def test_table_node_gives_the_stored_value(built):
    table = built.table(NMOS, "ff", -40)
    value = table.at(0.8, 2.0, 0.5, 0.9)["ids"]
    stored = table.data["ids"][2, 3, 19, 36]
    assert close(value, stored, 1e-9)


# Edges of the grid

INSIDE = dict(l=1.0, vds=1.0, vsb=0.0, vgs=1.0)


@pytest.mark.parametrize("name, outside, inside", [
    ("l", 0.449, 0.451), ("l", 5.01, 4.99),
    ("vds", 0.099, 0.101), ("vds", 3.601, 3.599),
    ("vsb", -0.001, 0.001), ("vsb", 1.001, 0.999),
    ("vgs", -0.001, 0.001), ("vgs", 3.601, 3.599),
])
def test_lookup_just_past_an_edge_fails_and_just_inside_succeeds(built, name, outside, inside):
    built.lookup(NMOS, "tt", 27, **{**INSIDE, name: inside})
    with pytest.raises(TableError, match="outside the tables'"):
        built.lookup(NMOS, "tt", 27, **{**INSIDE, name: outside})


def test_gm_id_just_past_either_end_of_its_range_fails(built):
    low, high = built.gm_id_range(NMOS, "tt", 27, l=1.0, vds=1.0)
    for inside in (low * 1.001, high * 0.999):
        built.lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=inside)
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(TableError, match="gm/ID of .* is outside the tables'"):
            built.lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=outside)


@pytest.mark.parametrize("arguments, message", [
    ((NMOS, "tt", 26.9), "no gm/ID table at 26.9 C"),
    ((NMOS, "tt", 126), "no gm/ID table at 126 C"),
    ((NMOS, "nokit", 27), "no gm/ID table for corner nokit"),
    (("sg13_lv_nmos", "tt", 27), "no gm/ID table for device sg13_lv_nmos"),
])
def test_lookup_off_the_tables_fails(built, arguments, message):
    with pytest.raises(TableError, match=message):
        built.lookup(*arguments, l=1.0, vds=1.0, gm_id=10)


@pytest.mark.parametrize("bias, message", [
    (dict(gm_id=10, vgs=1.0), "give exactly one of gm_id and vgs"),
    (dict(), "give exactly one of gm_id and vgs"),
    (dict(gm_id=0), "gm/ID of 0 /V is not positive"),
    (dict(gm_id=float("nan")), "gm/ID of nan /V is not positive"),
    (dict(gm_id=-10), "gm/ID of -10 /V is not positive"),
])
def test_lookup_needs_one_positive_bias(built, bias, message):
    with pytest.raises(TableError, match=f"^{message}$"):
        built.lookup(NMOS, "tt", 27, l=1.0, vds=1.0, **bias)


# Missing and garbled tables

@pytest.fixture
def copied(tmp_path):
    """The manifest and one table in a folder of their own"""
    shutil.copy(BUILT / "manifest.json", tmp_path)
    shutil.copy(BUILT / tables.table_name(NMOS, "tt", 27), tmp_path)
    return tmp_path


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(TableError, match="no gm/ID tables in"):
        Tables(tmp_path)


def test_missing_table_fails(copied):
    with pytest.raises(TableError, match="missing gm/ID table"):
        Tables(copied).lookup(PMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)


def test_copied_table_still_answers(copied):
    Tables(copied).lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)


def test_garbled_manifest_fails(copied):
    (copied / "manifest.json").write_text('{"format": 1, "devices": [')
    with pytest.raises(TableError, match="garbled gm/ID manifest"):
        Tables(copied)


def test_truncated_table_fails(copied):
    path = copied / tables.table_name(NMOS, "tt", 27)
    path.write_bytes(path.read_bytes()[:100000])
    with pytest.raises(TableError, match="garbled gm/ID table"):
        Tables(copied).lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)


def test_table_of_another_corner_fails(copied):
    shutil.copy(copied / tables.table_name(NMOS, "tt", 27), copied / tables.table_name(NMOS, "ss", 27))
    with pytest.raises(TableError, match="garbled gm/ID table"):
        Tables(copied).lookup(NMOS, "ss", 27, l=1.0, vds=1.0, gm_id=10)


def test_table_with_a_non_finite_value_fails(copied):
    path = copied / tables.table_name(NMOS, "tt", 27)
    with np.load(path) as data:
        arrays = {key: data[key] for key in data.files}
    arrays["gm"] = arrays["gm"].copy()
    arrays["gm"][1, 2, 3, 4] = np.nan
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="gm is not a finite"):
        Tables(copied).lookup(NMOS, "tt", 27, l=1.0, vds=1.0, gm_id=10)


def test_manifest_of_another_format_fails(copied):
    manifest = json.loads((copied / "manifest.json").read_text())
    manifest["format"] = 0
    (copied / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(TableError, match="run make tables"):
        Tables(copied)


# Charts

def test_plots_draw_four_charts_from_the_tables(built, tmp_path):
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.plots", str(BUILT), str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.glob("*.png")) == [
        "sg13_hv_nmos_corners.png", "sg13_hv_nmos_tt_27C.png", "sg13_hv_pmos_corners.png", "sg13_hv_pmos_tt_27C.png"]


def test_plots_without_tables_fail(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.plots", str(tmp_path / "none"), str(tmp_path / "plots")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no gm/ID tables" in result.stderr
