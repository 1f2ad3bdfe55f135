"""gm/ID table build tests"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amethyst_sizer import accuracy, tables
from amethyst_sizer.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"


def raw_file(path, names, rows, points=None):
    """A binary ngspice raw file of real vectors"""
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def sweep(device, names=tables.SAVED, skew=0.0, vsb=0.5):
    """Raw vectors of a whole run on the table's grid"""
    sign = 1 if device.endswith("nmos") else -1
    drain, gate = np.meshgrid(tables.VDS, tables.VGS, indexing="ij")
    vectors = {"v(g)": sign * gate.ravel() + skew, "v(d)": sign * drain.ravel(), "v(b)": np.full(gate.size, -sign * vsb)}
    for name in names:
        vectors[f"@n.xm.n{device}[{name}]"] = np.full(gate.size, 1e-15)
    return vectors


# Decks

def test_nmos_deck_sweeps_vgs_inside_vds_with_the_bulk_below_the_source():
    deck = tables.deck("sg13_hv_nmos", "ss", 125, 0.5, 0.8)
    lines = deck.splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert "vb b 0 -0.5" in lines
    assert "xm d g s b sg13_hv_nmos w=5u l=0.8u ng=1" in lines
    assert "dc vg 0 3.6 0.025 vd 0.1 3.6 0.1" in lines
    assert "num_threads=1" in deck


def test_pmos_deck_sweeps_negative_voltages_with_the_bulk_above_the_source():
    lines = tables.deck("sg13_hv_pmos", "fs", -40, 1.0, 5.0).splitlines()
    assert ".lib cornerMOShv.lib mos_fs" in lines
    assert "vb b 0 1" in lines
    assert "dc vg 0 -3.6 -0.025 vd -0.1 -3.6 -0.1" in lines


@pytest.mark.parametrize("device, corner", [("sg13_lv_nmos", "tt"), ("sg13_hv_nmos", "nokit")])
def test_deck_refuses_an_unknown_device_or_corner(device, corner):
    with pytest.raises(TableError, match="unknown"):
        tables.deck(device, corner, 27, 0.0, 1.0)


# Raw files

def test_raw_file_is_read_by_name(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]])
    vectors = tables.read_raw(path)
    assert vectors["v(g)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["v(d)"].tolist() == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    (b"Title: text only\nValues:\n0 1\n", "not a binary ngspice raw file"),
    (b"Title: x\nNo. Variables: two\nBinary:\n", "garbled raw header"),
])
def test_garbled_raw_file_fails(tmp_path, content, message):
    path = tmp_path / "bad.raw"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(TableError, match=message):
        tables.read_raw(path)


def test_truncated_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "short.raw", ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 2.0]], points=3)
    with pytest.raises(TableError, match="bytes of data"):
        tables.read_raw(path)


# Sweep contents

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_sweep_sums_intrinsic_and_overlap_gate_capacitance(device):
    values = tables.sweep_values(sweep(device), device, 0.5, "run.raw")
    assert values["cgg"].shape == (len(tables.VDS), len(tables.VGS))
    assert np.allclose(values["cgg"], 4e-15, rtol=1e-12, atol=0)
    assert np.allclose(values["cgs"], 2e-15, rtol=1e-12, atol=0)


@pytest.mark.parametrize("vectors, message", [
    (sweep("sg13_hv_nmos", skew=0.01), "not swept on the table's VGS and VDS grid"),
    (sweep("sg13_hv_pmos"), "not swept on the table's"),
    (sweep("sg13_hv_nmos", vsb=0.25), "not run at VSB 0.5 V"),
    (sweep("sg13_hv_nmos", names=tables.SAVED[:-1]), "lacks the model output vdss"),
    ({"v(g)": np.zeros(10), "v(d)": np.zeros(10), "v(b)": np.zeros(10)}, "holds 10 sweep points"),
    ({"v(d)": np.zeros(10), "v(b)": np.zeros(10)}, "lacks 'v\\(g\\)'"),
])
def test_sweep_that_is_off_the_grid_or_short_fails(vectors, message):
    with pytest.raises(TableError, match=message):
        tables.sweep_values(vectors, "sg13_hv_nmos", 0.5, "run.raw")


def test_sweep_with_a_non_finite_value_fails():
    vectors = sweep("sg13_hv_nmos")
    vectors["@n.xm.nsg13_hv_nmos[gm]"][7] = np.inf
    with pytest.raises(TableError, match="non-finite gm"):
        tables.sweep_values(vectors, "sg13_hv_nmos", 0.5, "run.raw")


# Runs

def test_failing_ngspice_run_names_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "deck", lambda *args: "* broken deck\nxm d g s b nodevice\n.end\n")
    with pytest.raises(TableError, match="run.log"):
        tables.run(("sg13_hv_nmos", "tt", 27, 0.0, 1.0, str(tmp_path / "run")))


def test_missing_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="no ihp-sg13g2 kit"):
        tables.kit_folder()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT must name"):
        tables.kit_folder()


def test_command_refuses_no_workers(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.tables", str(tmp_path), "--workers", "0"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "--workers must be 1 or more" in result.stderr


# Built tables

def test_built_tables_cover_the_whole_grid():
    manifest = json.loads((BUILT / "manifest.json").read_text())
    print(f"tables: {manifest['runs']} runs in {manifest['wall_s']} s wall, {manifest['cpu_s']} s CPU "
          f"on {manifest['workers']} workers")
    assert manifest["runs"] == 2 * 5 * 3 * 5 * 9
    assert manifest["devices"] == ["sg13_hv_nmos", "sg13_hv_pmos"]
    assert manifest["corners"] == ["tt", "ss", "ff", "sf", "fs"]
    assert manifest["temperatures"] == [-40, 27, 125]
    assert manifest["vsb"] == [0.0, 0.25, 0.5, 0.75, 1.0]
    assert manifest["l"] == [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0]
    assert len(manifest["vds"]) == 36 and len(manifest["vgs"]) == 145
    assert sorted(manifest["files"]) == sorted(
        tables.table_name(d, c, t) for d in manifest["devices"] for c in manifest["corners"] for t in manifest["temperatures"])
    for name in manifest["files"]:
        assert (BUILT / name).is_file(), name


def test_corners_order_the_drain_current():
    def current(corner):
        with np.load(BUILT / tables.table_name("sg13_hv_nmos", corner, 27)) as data:
            return data["ids"][0, 4, 9, 60]

    # nmos at L 1 um, VDS 1 V, VGS 1.5 V: fast above typical above slow
    assert current("ff") > current("tt") > current("ss")
    assert current("fs") > current("tt") > current("sf")


# Lookup accuracy report

def test_accuracy_points_repeat_with_the_seed():
    assert accuracy.points(6) == accuracy.points(6)
    assert accuracy.points(6) != accuracy.points(6, seed=2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_accuracy_report_picks_the_largest_error_whichever_its_sign(order):
    biases = [("sg13_hv_nmos", "tt", 27, 1.0, 1.0, 0.0, 0.8), ("sg13_hv_pmos", "ss", 125, 2.0, 1.5, 0.5, 0.9)]
    errors = [[0.01] * 6, [-0.03] * 6]
    report = accuracy.summarise([biases[n] for n in order], [errors[n] for n in order])
    rows = [line for line in report.splitlines() if line.startswith("| ids")]
    assert rows == ["| ids | 2.00 % | -3.00 % | sg13_hv_pmos ss 125 C, L 2 um, VDS 1.5 V, VSB 0.5 V, VGS 0.9 V |"]


@pytest.mark.parametrize("errors", [[[0.01] * 6], [[0.01] * 5, [0.02] * 5], [[np.nan] * 6, [0.0] * 6]])
def test_accuracy_report_refuses_errors_that_do_not_fit(errors):
    biases = [("sg13_hv_nmos", "tt", 27, 1.0, 1.0, 0.0, 0.8)] * 2
    with pytest.raises(TableError):
        accuracy.summarise(biases, errors)


def test_operating_point_of_an_unknown_model_fails(tmp_path):
    with pytest.raises(TableError, match="no operating point"):
        accuracy.operating_point((("nokit_nmos", "tt", 27, 1.0, 1.0, 0.0, 0.8), str(tmp_path / "op")))
