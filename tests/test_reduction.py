"""Reduced loop and closed benches against the whole netlist"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reduction  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reduction"
SCHEMATIC = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
ONE_POINT = "tt temp=27 trim_icm=0 trim_tail=0 vdd=3.3"
DECK_POINT = "tt temp=27 trim_icm=0 trim_tail=0 vdd=3.0"


def reordered(tmp_path, case, reverse):
    """A copy of a case with its data lines in the order given"""
    lines = (CASES / case).read_text().splitlines()
    path = tmp_path / case
    path.write_text("\n".join(lines[:1] + (lines[:0:-1] if reverse else lines[1:])) + "\n")
    return path


def picks_of(path, corners=reduction.CORNERS, bench="loop"):
    picks = reduction.worst_points(reduction.read_values(path, reduction.UNITS[bench]), corners,
                                   reduction.PICKS[bench])
    for (label, corner), (point, value) in picks.items():
        print(f"{label} on {corner}: {value} at {point.where}")
    return {key: (point.where, value) for key, (point, value) in picks.items()}


def point_of(where):
    return reduction.parse_where(where, "the test")


def header_lines(vdd=3.3, temp=27):
    """A header as sign-off writes it for the typical corner"""
    kit = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
                ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))
    lines = [f"* {ONE_POINT}"] + [f".lib {kit / name}.lib {section}" for name, section in sections]
    lines += [f".include {kit / 'sg13g2_bondpad.lib'}", ".option seed=1 itl1=500", f".temp {temp}",
              f".param vdd={vdd}", ".param trim_icm=0", ".param trim_tail=0"]
    return lines


def runs_folder(tmp_path, deck=False, **settings):
    """The loop runs of one point with their header.spice, and beside them the closed runs as a command bench
    leaves them, or as a deck bench does when deck is set"""
    name = ONE_POINT.replace(" ", "_").replace("=", "_")
    for bench in reduction.BENCHES:
        folder = tmp_path / bench / name
        folder.mkdir(parents=True)
        if bench == "closed" and deck:
            lines = ["* run at tt, 3.3 V, 27 C", *header_lines(**settings)[1:], ".include cells.spice",
                     ".param vdd=3.3 trim_tail=1 trim_icm=1", ".control", "op", ".endc", ".end"]
            (folder / "run.sp").write_text("\n".join(lines) + "\n")
        else:
            (folder / "header.spice").write_text("\n".join(header_lines(**settings)) + "\n")
    return tmp_path / "loop"


def check(values, runs, netlist, output, capsys, *extra):
    print(f"reduction check of {Path(values).name}")
    status = reduction.main([str(values), str(runs), str(netlist), str(output), *extra])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    print(f"exit status {status}")
    return status, printed.err


# worst points

@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_worst_layout_point_of_each_row_and_corner(tmp_path, reverse):
    # a lower schematic line and a lower gain_dc line must not be picked, and ss holds 59.70 against 59.71
    picks = picks_of(reordered(tmp_path, "picks.csv", reverse))
    assert picks == {
        ("pm_dm", "tt"): ("tt temp=125 trim_icm=3 trim_tail=1 vdd=3.6", 63.4),
        ("pm_dm", "ss"): ("ss temp=125 trim_icm=0 trim_tail=3 vdd=3.0", 59.70),
        ("pm_dm", "ff"): ("ff temp=-40 trim_icm=1 trim_tail=2 vdd=3.6", 60.9),
        ("pm_cm", "tt"): ("tt temp=-40 trim_icm=0 trim_tail=0 vdd=3.0", 68.3),
        ("pm_cm", "ss"): ("ss temp=-40 trim_icm=2 trim_tail=0 vdd=3.6", 64.2),
        ("pm_cm", "ff"): ("ff temp=-40 trim_icm=1 trim_tail=2 vdd=3.6", 57.8),
    }


def test_coinciding_worst_points_run_once():
    picks = reduction.worst_points(reduction.read_values(CASES / "picks.csv"))
    points = reduction.points_of(picks)
    shared = [point for point, rows in points.items() if len(rows) == 2]
    print(f"{len(points)} points, shared: {[point.where for point in shared]}")
    assert len(points) == 5
    assert [point.where for point in shared] == ["ff temp=-40 trim_icm=1 trim_tail=2 vdd=3.6"]
    assert (shared[0].corner, shared[0].vdd, shared[0].temp, shared[0].tail, shared[0].icm) == ("ff", 3.6, -40, 2, 1)


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_tie_goes_to_the_point_that_sorts_first(tmp_path, reverse):
    picks = picks_of(reordered(tmp_path, "tie.csv", reverse), ["tt"])
    assert picks[("pm_dm", "tt")] == ("tt temp=-40 trim_icm=2 trim_tail=2 vdd=3.6", 61.0)
    assert picks[("pm_cm", "tt")] == ("tt temp=-40 trim_icm=0 trim_tail=0 vdd=3.0", 64.0)


def test_corner_without_a_layout_line_fails():
    with pytest.raises(reduction.ReductionError, match="no layout line for pm_dm at corner ss"):
        picks_of(CASES / "tie.csv")


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_worst_closed_point_of_each_row_and_corner(tmp_path, reverse):
    # greater schematic lines of zin and idd and a lower one of f3db must not be picked, and zin on ff is a tie
    picks = picks_of(reordered(tmp_path, "closed_picks.csv", reverse), bench="closed")
    assert picks == {
        ("zin", "tt"): ("tt temp=125 trim_icm=3 trim_tail=0 vdd=3.0", 31.4),
        ("zin", "ss"): ("ss temp=125 trim_icm=0 trim_tail=3 vdd=3.0", 35.0),
        ("zin", "ff"): ("ff temp=-40 trim_icm=0 trim_tail=0 vdd=3.6", 28.2),
        ("noise", "tt"): ("tt temp=27 trim_icm=0 trim_tail=0 vdd=3.0", 15.3),
        ("noise", "ss"): ("ss temp=-40 trim_icm=3 trim_tail=3 vdd=3.6", 16.3),
        ("noise", "ff"): ("ff temp=125 trim_icm=0 trim_tail=3 vdd=3.0", 14.1),
        ("idd", "tt"): ("tt temp=-40 trim_icm=3 trim_tail=3 vdd=3.6", 2.37),
        ("idd", "ss"): ("ss temp=-40 trim_icm=3 trim_tail=3 vdd=3.6", 2.16),
        ("idd", "ff"): ("ff temp=-40 trim_icm=3 trim_tail=3 vdd=3.6", 2.58),
        ("least f3db", "tt"): ("tt temp=27 trim_icm=0 trim_tail=0 vdd=3.0", 7.19),
        ("least f3db", "ss"): ("ss temp=125 trim_icm=0 trim_tail=3 vdd=3.0", 6.10),
        ("least f3db", "ff"): ("ff temp=-40 trim_icm=0 trim_tail=0 vdd=3.6", 8.9),
        ("greatest f3db", "tt"): ("tt temp=125 trim_icm=3 trim_tail=0 vdd=3.0", 7.98),
        ("greatest f3db", "ss"): ("ss temp=-40 trim_icm=3 trim_tail=3 vdd=3.6", 6.40),
        ("greatest f3db", "ff"): ("ff temp=125 trim_icm=0 trim_tail=3 vdd=3.0", 9.4),
    }


def test_coinciding_closed_points_run_once():
    picks = reduction.worst_points(reduction.read_values(CASES / "closed_picks.csv", reduction.UNITS["closed"]),
                                   picks=reduction.PICKS["closed"])
    points = {point.where: [label for label, _ in labels] for point, labels in reduction.points_of(picks).items()}
    for where, labels in points.items():
        print(f"{where}: {', '.join(labels)}")
    assert len(points) == 8
    assert points["ss temp=-40 trim_icm=3 trim_tail=3 vdd=3.6"] == ["noise", "idd", "greatest f3db"]
    assert points["tt temp=27 trim_icm=0 trim_tail=0 vdd=3.0"] == ["noise", "least f3db"]


def test_closed_row_without_a_layout_line_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in (CASES / "closed_picks.csv").read_text().splitlines(keepends=True)
                              if not line.startswith("idd,")))
    with pytest.raises(reduction.ReductionError, match="no layout line for idd"):
        picks_of(values, bench="closed")


# loop comparison

def margins(dm=62.0, cm1=75.0, cm2=68.0, alive=1):
    return {"alive": alive, "gain_dc_db": 55.0, "pm_dm_deg": dm, "pm_cm1_deg": cm1, "pm_cm2_deg": cm2,
            "pm_cm_deg": min(cm1, cm2)}


@pytest.mark.parametrize("margin", reduction.MARGINS)
@pytest.mark.parametrize("shift, agrees", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_difference_just_past_half_a_degree_fails(margin, shift, agrees):
    reduced = margins()
    reduced[margin + "_deg"] += shift
    lines, failures = reduction.compare(reduced, margins())
    print(f"{margin} moved by {shift:+.2f} deg: {failures}")
    assert dict((line[0], line[3]) for line in lines)[margin] == pytest.approx(shift)
    assert (failures == []) == agrees
    assert all(failure.startswith(margin) for failure in failures)


@pytest.mark.parametrize("reduced, unreduced, reason", [
    (margins(alive=0, dm=0.0, cm1=0.0, cm2=0.0), margins(alive=0, dm=0.0, cm1=0.0, cm2=0.0), "no live operating point"),
    (margins(cm2=0.0), margins(cm2=0.0), "pm_cm2 is 0 in a run"),
    ({"alive": 1, "pm_dm_deg": 62.0, "pm_cm1_deg": 75.0}, margins(), "pm_cm2 is missing"),
    (margins(), margins(dm=float("nan")), "pm_dm is missing"),
])
def test_undecided_pair_fails(reduced, unreduced, reason):
    _, failures = reduction.compare(reduced, unreduced)
    print(f"{reason}: {failures}")
    assert any(reason in failure for failure in failures)


# closed comparison

def figures(alive=1, **changed):
    values = {"alive": alive, "idd_ma": 1.897, "f3db_mhz": 7.781, "zin_ohm": 27.54, "in_pa": 16.49}
    values.update(changed)
    return values


@pytest.mark.parametrize("figure", reduction.FIGURES)
@pytest.mark.parametrize("shift, agrees", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_relative_difference_just_past_one_percent_fails(figure, shift, agrees):
    unreduced = figures()
    reduced = figures(**{figure: unreduced[figure] * (1 + shift)})
    lines, failures = reduction.compare_closed(reduced, unreduced)
    print(f"{figure} moved by {100 * shift:+.2f} %: {failures}")
    assert dict((line[0], line[3]) for line in lines)[figure] == pytest.approx(shift)
    assert (failures == []) == agrees
    assert all(failure.startswith(figure + " ") for failure in failures)


def test_relative_difference_is_taken_of_the_unreduced_figure():
    # 1.0101 times the unreduced figure is 1.01 % above it but only 0.9999 % below the reduced one
    _, failures = reduction.compare_closed(figures(f3db_mhz=7.7 * 1.0101), figures(f3db_mhz=7.7))
    print(failures)
    assert failures == ["f3db_mhz differs by +1.010 %, more than 1 %"]


@pytest.mark.parametrize("reduced, unreduced, reason", [
    (figures(alive=0, f3db_mhz=0.0, zin_ohm=1e9, in_pa=1e9, idd_ma=1e9), figures(), "reduced run has no live"),
    (figures(), figures(alive=0, f3db_mhz=0.0, zin_ohm=1e9, in_pa=1e9, idd_ma=1e9), "unreduced run has no live"),
    ({"alive": 1, "idd_ma": 1.897, "f3db_mhz": 7.781, "zin_ohm": 27.54}, figures(), "in_pa is missing"),
    (figures(), figures(zin_ohm=float("nan")), "zin_ohm is missing"),
    (figures(f3db_mhz=0.0), figures(f3db_mhz=0.0), "f3db_mhz is 0 in the unreduced run"),
])
def test_undecided_closed_pair_fails(reduced, unreduced, reason):
    lines, failures = reduction.compare_closed(reduced, unreduced)
    print(f"{reason}: {failures}")
    assert any(reason in failure for failure in failures)


@pytest.mark.parametrize("bench", reduction.BENCHES)
def test_failed_run_decides_the_point(bench):
    point = point_of(ONE_POINT)
    good = figures() if bench == "closed" else margins()
    runs = {"reduced": reduction.Run(bench, point, "reduced", dict(good), [], 1.0),
            "unreduced": reduction.Run(bench, point, "unreduced", {}, [], 2.0, f"{bench}: ngspice exited 1")}
    lines, failures = reduction.judge(bench, runs)
    print(failures)
    assert failures == [f"the unreduced run failed: {bench}: ngspice exited 1"]
    assert all(math.isnan(line[3]) for line in lines)


# headers

def test_header_taken_from_a_deck_run(tmp_path):
    # the deck's own parameter line after the include of cells.spice sets vdd=3.3 and trims 1, and must be left
    point = point_of(DECK_POINT)
    folder = tmp_path / point.name
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "deck_run.sp").read_text())
    lines = reduction.read_header(point, tmp_path)
    print("\n".join(lines))
    assert lines[0] == f"* {DECK_POINT}"
    assert lines[-4:] == [".temp 27", ".param vdd=3.0", ".param trim_icm=0", ".param trim_tail=0"]
    assert sum(line.startswith(".lib ") for line in lines) == 6
    assert not any("cells.spice" in line or "trim_tail=1" in line or line.startswith("vdd") for line in lines)


def test_header_spice_goes_before_run_sp(tmp_path):
    # a command bench's folder holds the header.spice of sign-off and a run.sp of its own that includes it
    point = point_of(ONE_POINT)
    folder = runs_folder(tmp_path).parent / "closed" / point.name
    (folder / "run.sp").write_text(f"* closed\n.include {folder / 'header.spice'}\n.include reduced.spice\n")
    lines = reduction.read_header(point, folder.parent)
    print("\n".join(lines))
    assert lines == [f"* {ONE_POINT}", *header_lines()[1:]]


@pytest.mark.parametrize("old, new, reason", [
    (".include cells.spice\n", ".include other.spice\n", "has no .include cells.spice line"),
    ("* run at tt, 3 V, 27 C\n", "", "has no title line"),
    (".temp 27\n", ".temp 27\nvdd vdd 0 3.0\n", "has the header line 'vdd vdd 0 3.0'"),
    (".param trim_icm=0\n", ".param trim_icm=0\n+ trim_tail=1\n", "has the header line '+ trim_tail=1'"),
    (".param trim_tail=0\n", ".param trim_tail=0 vdd=3.6\n", "sets vdd to 3.0 and to 3.6"),
    (".temp 27\n", "", "sets no temp that can be read"),
    (".param vdd=3.0\n", ".param vdd=3.3\n", "sets vdd to 3.3, not 3 as the point"),
])
def test_garbled_deck_header_fails(tmp_path, old, new, reason):
    point = point_of(DECK_POINT)
    folder = tmp_path / point.name
    folder.mkdir()
    text = (CASES / "deck_run.sp").read_text()
    assert old in text
    (folder / "run.sp").write_text(text.replace(old, new, 1))
    with pytest.raises(reduction.ReductionError) as caught:
        reduction.read_header(point, tmp_path)
    print(caught.value)
    assert reason in str(caught.value)


# inputs that stop the check

def test_missing_values_fail(tmp_path, capsys):
    status, errors = check(tmp_path / "values.csv", tmp_path, SCHEMATIC, tmp_path / "out", capsys)
    assert status == 1 and "values.csv not found" in errors
    assert not (tmp_path / "out" / reduction.REPORT).exists()


@pytest.mark.parametrize("case, old, new, reason", [
    ("garbled.csv", None, None, "has 4 fields, not 5"),
    ("one_point.csv", ",74.81,", ",7x.81,", "not a number"),
    ("one_point.csv", "deg,layout\npm_cm", "deg,extracted\npm_cm", "names the netlist 'extracted'"),
    ("one_point.csv", "pm_cm,tt temp=27", "pm_cm,tt temp 27", "not a corner and"),
    ("one_point.csv", "vdd=3.3,68.31,deg", "vdd=3.3,68.31,dB", "not a finite number in deg"),
    ("one_point.csv", "vdd=3.3,68.31,deg", "vdd=3.3,nan,deg", "not a finite number in deg"),
    ("one_point.csv", "trim_tail=0 vdd=3.3,74.81", "trim_tail=0.5 vdd=3.3,74.81", "not a whole code"),
    ("one_point.csv", "16.49,pA/rtHz", "16.49,pA", "gives noise as 16.49 pA, not a finite number in pA/rtHz"),
    ("one_point.csv", "7.78,MHz", "inf,MHz", "not a finite number in MHz"),
    ("one_point.csv", "idd,tt temp=27 trim_icm=0", "idd,tt temp=27 trim_icm=x", "not a number"),
    ("no_layout.csv", None, None, "no layout line for pm_cm"),
])
def test_garbled_or_short_values_fail(tmp_path, capsys, case, old, new, reason):
    values = tmp_path / case
    text = (CASES / case).read_text()
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    values.write_text(text)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / reduction.REPORT).write_text("Verdict: pass.\n")
    status, errors = check(values, runs_folder(tmp_path), SCHEMATIC, tmp_path / "out", capsys, "--corners", "tt")
    assert status == 1 and reason in errors
    assert not (tmp_path / "out" / reduction.REPORT).exists()


@pytest.mark.parametrize("bench", reduction.BENCHES)
@pytest.mark.parametrize("remove, reason", [("folder", "no run folder"),
                                            ("header", "holds neither header.spice nor run.sp")])
def test_missing_run_folder_or_header_fails(tmp_path, capsys, bench, remove, reason):
    runs = runs_folder(tmp_path)
    header = next((tmp_path / bench).iterdir()) / "header.spice"
    header.unlink()
    if remove == "folder":
        header.parent.rmdir()
    status, errors = check(CASES / "one_point.csv", runs, SCHEMATIC, tmp_path / "out", capsys, "--corners", "tt",
                           "--benches", bench)
    assert status == 1 and reason in errors and f"/{bench}/" in errors


def test_closed_runs_elsewhere_are_used(tmp_path, capsys):
    # the closed runs beside the loop runs are complete, so only the folder of --closed-runs can fail
    runs = runs_folder(tmp_path)
    (tmp_path / "elsewhere").mkdir()
    status, errors = check(CASES / "one_point.csv", runs, SCHEMATIC, tmp_path / "out", capsys, "--corners", "tt",
                           "--closed-runs", str(tmp_path / "elsewhere"))
    assert status == 1 and f"no run folder {tmp_path / 'elsewhere'}" in errors


def test_header_of_another_point_fails(tmp_path, capsys):
    runs = runs_folder(tmp_path, vdd=3.0)
    status, errors = check(CASES / "one_point.csv", runs, SCHEMATIC, tmp_path / "out", capsys, "--corners", "tt")
    assert status == 1 and "sets vdd to 3.0, not 3.3" in errors


@pytest.mark.parametrize("benches", ["", "loop,loop", "loop,open"])
def test_unknown_bench_fails(tmp_path, benches):
    with pytest.raises(SystemExit) as caught:
        reduction.main([str(CASES / "one_point.csv"), str(tmp_path), str(SCHEMATIC), str(tmp_path / "out"),
                        "--benches", benches])
    assert caught.value.code == 2


def test_failed_run_fails(tmp_path, capsys):
    # a netlist without the aaf subcircuit stops both loop runs before ngspice starts
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no subcircuit\n")
    runs = runs_folder(tmp_path)
    status, errors = check(CASES / "one_point.csv", runs, netlist, tmp_path / "out", capsys, "--corners", "tt",
                           "--benches", "loop")
    report = (tmp_path / "out" / reduction.REPORT).read_text()
    assert status == 1 and "the unreduced run failed: loop: the netlist holds no subckt aaf" in errors
    assert "Verdict: fail." in report and "| missing |" in report


# end to end

def test_schematic_reduced_and_unreduced_agree_exactly(tmp_path):
    # the schematic holds no wire resistor and no parallel device, so both runs of each bench simulate the same
    # circuit, and the closed header comes from a deck's run.sp
    for path in (SCHEMATIC, SIZING):
        if not path.is_file():
            pytest.fail(f"no {path}; run make sizing netlist")
    runs, output = runs_folder(tmp_path, deck=True), tmp_path / "out"
    command = [sys.executable, "benches/reduction.py", str(CASES / "one_point.csv"), str(runs), str(SCHEMATIC),
               str(output), "--corners", "tt", "--workers", "4"]
    print("running " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    report = (output / reduction.REPORT).read_text()
    assert "Verdict: pass." in report

    # compare the printed figures of the two runs of each bench
    name = next(runs.iterdir()).name
    for bench, names in (("loop", [margin + "_deg" for margin in reduction.MARGINS]),
                         ("closed", list(reduction.FIGURES))):
        found = {}
        for variant in reduction.VARIANTS:
            log = output / reduction.RUNS / bench / name / variant / "bench.log"
            found[variant] = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        for figure in names:
            reduced, unreduced = (found[variant][figure] for variant in ("reduced", "unreduced"))
            print(f"{bench} {figure}: {reduced} reduced, {unreduced} unreduced")
            # the reduced loop run starts every ac from its solved operating point, which moves the sixth digit
            assert float(reduced) == pytest.approx(float(unreduced), rel=1e-5, abs=1e-3)
    header = (output / reduction.RUNS / "closed" / name / "header.spice").read_text()
    assert ".param vdd=3.3" in header and "trim_tail=1" not in header
    assert f"| {ONE_POINT} | pm_dm 74.810, pm_cm 68.310 | pm_dm |" in report
    assert f"| {ONE_POINT} | zin 27.540, noise 16.490, idd 1.897, least f3db 7.780, greatest f3db 7.780 | f3db_mhz |" \
        in report
    assert len(re.findall(r"\| -?0\.000 \|", report)) == len(reduction.MARGINS) + len(reduction.FIGURES)
