"""Guard-ring check tests"""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import guard_ring_cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "guard_ring.py"
INPUT_PAIR = ROOT / "build" / "gds" / "input_pair.gds"
RPAIR = ROOT / "build" / "gds" / "rpair.gds"


def run(path, *options, prelude=None):
    """Run the check as the project would and echo what it prints"""
    if prelude:
        arguments = [str(CHECK), str(path), *options]
        command = [sys.executable, "-c",
                   f"import runpy, sys\n{prelude}\nsys.argv = {arguments!r}\n"
                   f"runpy.run_path(sys.argv[0], run_name='__main__')"]
    else:
        command = [sys.executable, str(CHECK), str(path), *options]
    print(f"running guard_ring on {Path(path).name} {' '.join(options)}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    result.lines = result.stdout.splitlines()
    return result


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.lines[-1].startswith("guard_ring: PASS, ")


def assert_error(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.lines[-1].startswith("guard_ring: ERROR, ")
    assert "PASS" not in result.stdout


# Passing layouts

@pytest.mark.parametrize("name", ["good", "good_vdd", "label_metal3"])
def test_good_case_passes(tmp_path, name):
    result = run(guard_ring_cases.write(name, tmp_path))
    assert_passes(result)
    assert result.lines[-1] == "guard_ring: PASS, 3 devices, 3 rings"


def test_picked_top_cell_passes(tmp_path):
    assert_passes(run(guard_ring_cases.write("two_tops", tmp_path), "--top", "TOP"))


def test_pair_case_passes(tmp_path):
    result = run(guard_ring_cases.write("pair", tmp_path))
    assert_passes(result)
    assert result.lines[-1] == "guard_ring: PASS, 4 devices, 1 ring"


def test_input_pair_passes():
    assert INPUT_PAIR.is_file(), f"{INPUT_PAIR.relative_to(ROOT)} is missing, build it with make layout"
    assert_passes(run(INPUT_PAIR))


def test_rpair_passes():
    assert RPAIR.is_file(), f"{RPAIR.relative_to(ROOT)} is missing, build it with make layout"
    result = run(RPAIR)
    assert_passes(result)
    assert re.search(r"^guard_ring: 0 nmos, 0 pmos, [1-9]\d* resistors, 1 ptap rings, 0 ntap rings$",
                     result.stdout, re.M)


# Failing layouts

PMOS_LEFT = "pmos at (1.750, 1.000)"
PMOS_RIGHT = "pmos at (4.250, 1.000)"
NMOS = "nmos at (21.500, 1.000)"
NTAP_RING = "ntap ring at (-1.500, -1.500)"
WELL_RING = "ptap ring at (-3.500, -3.500)"
NMOS_RING = "ptap ring at (18.500, -1.500)"
NO_NTAP = ": not inside a closed ntap ring"
NO_PTAP = ": not inside a closed ptap ring"
OPEN_WELL = ": n-well not inside a closed ptap ring"
STRIPS = [f"rppd at ({x:.3f}, 4.000)" for x in (0.5, 2.5, 4.5, 6.5)]

FAILING = [
    ("ptap_gap_nmos", [], [NMOS + NO_PTAP]),
    ("ptap_gap_well", [], [PMOS_LEFT + OPEN_WELL, PMOS_RIGHT + OPEN_WELL]),
    ("ntap_gap", [], [PMOS_LEFT + NO_NTAP, PMOS_RIGHT + NO_NTAP]),
    ("wrong_tap_pmos", [], [PMOS_LEFT + NO_NTAP, PMOS_RIGHT + NO_NTAP]),
    ("wrong_tap_nmos", [], [NMOS + NO_PTAP]),
    ("outside_nmos", [], ["nmos at (41.500, 1.000)" + NO_PTAP]),
    ("outside_pmos", [], [
        "pmos at (41.750, 11.000)" + NO_NTAP,
        "pmos at (41.750, 11.000)" + OPEN_WELL,
        "pmos at (44.250, 11.000)" + NO_NTAP,
        "pmos at (44.250, 11.000)" + OPEN_WELL,
    ]),
    ("beside_l_ring", [], ["nmos at (47.500, 7.500)" + NO_PTAP]),
    ("split_well", [], [
        PMOS_LEFT + NO_NTAP,
        PMOS_RIGHT + NO_NTAP,
        NTAP_RING + ": tied to source, not to vdd or the source of its devices",
    ]),
    ("ntap_to_drain", [], [NTAP_RING + ": tied to drain_p, not to vdd or the source of its devices"]),
    ("ntap_unwired", [], [NTAP_RING + ": tied to source, not to vdd or the source of its devices"]),
    ("ptap_to_source", [], [WELL_RING + ": tied to source, not to vss"]),
    ("ptap_shorted", [], [WELL_RING + ": tied to source,vss, not to vss"]),
    ("ptap_unlabelled", [], [NMOS_RING + ": tied to no labelled net"]),
    ("label_metal3_no_via2", [], [NMOS_RING + ": tied to no labelled net"]),
    ("no_well_ring", [], [PMOS_LEFT + OPEN_WELL, PMOS_RIGHT + OPEN_WELL]),
    ("good", ["--ptap-net", "gnd"], [
        NMOS_RING + ": tied to vss, not to gnd",
        WELL_RING + ": tied to vss, not to gnd",
    ]),
    ("good_vdd", ["--ntap-net", "avdd"], [
        NTAP_RING + ": tied to vdd, not to avdd or the source of its devices",
    ]),
    ("pair_gap", [], [strip + NO_PTAP for strip in STRIPS]),
    ("pair_ring_bias", [], ["ptap ring at (-2.000, -2.500): tied to bias, not to vss"]),
    ("pair", ["--ptap-net", "gnd"], ["ptap ring at (-2.000, -2.500): tied to vss, not to gnd"]),
    ("pair_outside", [], ["rppd at (20.500, 4.000)" + NO_PTAP]),
    ("pair_outside_kinds", [], [
        "rppd at (20.500, 4.000)" + NO_PTAP,
        "rhigh at (23.500, 4.000)" + NO_PTAP,
        "rsil at (26.500, 4.000)" + NO_PTAP,
    ]),
]


@pytest.mark.parametrize("name, options, expected", FAILING,
                         ids=[" ".join([name, *options]) for name, options, _ in FAILING])
def test_faulty_case_fails(tmp_path, name, options, expected):
    result = run(guard_ring_cases.write(name, tmp_path), *options)
    assert result.returncode == 1, result.stdout + result.stderr
    assert sorted(line for line in result.lines if not line.startswith("guard_ring: ")) == sorted(expected)
    plural = "s" * (len(expected) != 1)
    assert result.lines[-1] == f"guard_ring: FAIL, {len(expected)} violation{plural}"


@pytest.mark.parametrize("good, gapped", [("good", "ptap_gap_nmos"), ("pair", "pair_gap")])
def test_gap_is_one_grid_step(tmp_path, good, gapped):
    print(f"comparing Activ of {good} and {gapped}")
    layouts = [db.Layout(), db.Layout()]
    for layout, name in zip(layouts, (good, gapped)):
        layout.read(str(guard_ring_cases.write(name, tmp_path)))

    # Keep the layouts alive, as a region drawn from one still reads its shapes
    good, gapped = (db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*guard_ring_cases.ACTIV)))
                    for layout in layouts)
    slit = good ^ gapped
    assert slit.count() == 1
    assert slit.bbox().width() == 500 and slit.bbox().height() == 5


# Undecidable inputs

def test_missing_gds_is_an_error(tmp_path):
    assert_error(run(tmp_path / "missing.gds"))


@pytest.mark.parametrize("kind", ["random", "random_after_header", "truncated", "no_endlib", "empty"])
def test_garbled_gds_is_an_error(tmp_path, kind):
    noise = random.Random(13).randbytes(4096)
    real = guard_ring_cases.write("good", tmp_path).read_bytes()
    content = {
        "random": noise,
        "random_after_header": b"\x00\x06\x00\x02" + noise,
        "truncated": real[: len(real) // 2],
        "no_endlib": real[:-4],
        "empty": b"",
    }[kind]
    path = tmp_path / f"{kind}.gds"
    path.write_bytes(content)
    assert_error(run(path))


@pytest.mark.parametrize("name, options", [
    ("no_devices", []),
    ("bare_gate", []),
    ("two_tops", []),
    ("good", ["--top", "NOPE"]),
])
def test_undecidable_layout_is_an_error(tmp_path, name, options):
    assert_error(run(guard_ring_cases.write(name, tmp_path), *options))


def test_crash_is_an_error(tmp_path):
    prelude = ("import klayout.db as db\n"
               "def crash(*args): raise RuntimeError('extraction crashed')\n"
               "db.LayoutToNetlist.extract_netlist = crash")
    assert_error(run(guard_ring_cases.write("good", tmp_path), prelude=prelude))


def mim_only(path, mim=True):
    """A cell of two MIM plates, or of their Metal5 bottom plates alone"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capacitors")
    for x in (0, 20000):
        top.shapes(layout.layer(36 if mim else 67, 0)).insert(db.Box(x, 0, x + 10000, 10000))
    layout.write(str(path))
    return path


def test_cell_of_mim_capacitors_alone_passes(tmp_path):
    # the rule covers MOS devices and poly resistors, so a capacitor bank has nothing to fail
    result = run(mim_only(tmp_path / "capacitors.gds"))
    assert_passes(result)
    assert result.lines[-1] == "guard_ring: PASS, no MOS devices or resistors, 2 MIM capacitors"


def test_cell_of_metal_alone_is_an_error(tmp_path):
    assert_error(run(mim_only(tmp_path / "metal.gds", mim=False)))
