"""Reduced loop and closed benches against the whole extracted netlist"""

import argparse
import csv
import math
import os
import re
import shutil
import sys
import time
from contextlib import redirect_stdout
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import closed  # noqa: E402
import loop  # noqa: E402
from runlog import RunError  # noqa: E402

BENCHES = ("loop", "closed")
UNITS = {
    "loop": {"pm_dm": "deg", "pm_cm": "deg"},
    "closed": {"f3db": "MHz", "zin": "ohm", "noise": "pA/rtHz", "idd": "mA"},
}
# picks as (label, row, sense), with f3db picked at both ends because its row has a least and a greatest limit
PICKS = {
    "loop": (("pm_dm", "pm_dm", "least"), ("pm_cm", "pm_cm", "least")),
    "closed": (("zin", "zin", "greatest"), ("noise", "noise", "greatest"), ("idd", "idd", "greatest"),
               ("least f3db", "f3db", "least"), ("greatest f3db", "f3db", "greatest")),
}
ROWS = tuple(UNITS["loop"])
MARGINS = ("pm_dm", "pm_cm1", "pm_cm2")
FIGURES = {"f3db_mhz": "MHz", "zin_ohm": "ohm", "in_pa": "pA/rtHz", "idd_ma": "mA"}
CORNERS = ("tt", "ss", "ff")
FIELDS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
SETTINGS = ("temp", "trim_icm", "trim_tail", "vdd")
VARIANTS = ("unreduced", "reduced")
HEADER_COMMANDS = (".lib", ".include", ".option", ".options", ".temp", ".param")
CELLS = "cells.spice"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
MOST_DIFFERENCE = 0.5
MOST_RELATIVE = 0.01
KIT = "ihp-sg13g2"
REPORT = "reduction.md"
RUNS = "reduction"


class ReductionError(Exception):
    """An input or a run that leaves the check undecided, which is never a pass"""


@dataclass(frozen=True)
class Point:
    where: str
    corner: str
    temp: float
    vdd: float
    tail: int
    icm: int

    @property
    def name(self):
        """The folder that sign-off gives the run of this point"""
        return self.where.replace(" ", "_").replace("=", "_")


@dataclass
class Run:
    bench: str
    point: Point
    variant: str
    result: dict
    notes: list
    seconds: float
    error: str = ""


# values.csv

def parse_where(where, place):
    """The corner and settings of a point, from the where field of values.csv"""
    tokens = where.split()
    if len(tokens) != 1 + len(SETTINGS) or any(token.count("=") != 1 for token in tokens[1:]):
        raise ReductionError(f"reduction: {place} has the point {where!r}, not a corner and {', '.join(SETTINGS)}")
    settings = dict(token.split("=") for token in tokens[1:])
    if sorted(settings) != sorted(SETTINGS):
        raise ReductionError(f"reduction: {place} has the point {where!r}, not a corner and {', '.join(SETTINGS)}")
    try:
        numbers = {name: float(value) for name, value in settings.items()}
    except ValueError:
        raise ReductionError(f"reduction: {place} has a setting in {where!r} that is not a number") from None
    for name in ("trim_icm", "trim_tail"):
        if not numbers[name].is_integer():
            raise ReductionError(f"reduction: {place} has {name}={settings[name]}, not a whole code")
    return Point(" ".join(tokens), tokens[0], numbers["temp"], numbers["vdd"], int(numbers["trim_tail"]),
                 int(numbers["trim_icm"]))


def read_values(path, units=None):
    """The layout lines of the judged rows as (row, point, value), after every line of the file is checked

    units maps each judged row to the unit it must carry, the loop rows unless given.
    """
    units = UNITS["loop"] if units is None else units
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"reduction: {path} not found; run signoff run signoff/aaf.toml first")
    with open(path, newline="", encoding="utf-8") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != FIELDS:
        raise ReductionError(f"reduction: {path} does not begin with the columns {','.join(FIELDS)}")

    # check each line, keeping the layout lines of the judged rows
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path} line {number}"
        if len(fields) != len(FIELDS):
            raise ReductionError(f"reduction: {place} has {len(fields)} fields, not {len(FIELDS)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise ReductionError(f"reduction: {place} has the value {text!r}, not a number") from None
        if not row or not where:
            raise ReductionError(f"reduction: {place} has an empty row or an empty point")
        if netlist not in NETLISTS:
            raise ReductionError(f"reduction: {place} names the netlist {netlist!r}, not one of {', '.join(NETLISTS)}")
        if row not in units:
            continue
        if unit != units[row] or not math.isfinite(value):
            raise ReductionError(f"reduction: {place} gives {row} as {text} {unit}, not a finite number in "
                                 f"{units[row]}")
        point = parse_where(where, place)
        if netlist == "layout":
            records.append((row, point, value))
    return records


def worst_points(records, corners=CORNERS, picks=PICKS["loop"]):
    """The worst layout value of each pick on each corner, as {(label, corner): (point, value)}

    A pick is (label, row, sense), the worst being the least or the greatest value. A tie goes to the point whose
    where sorts first, so the pick does not depend on the order of the lines.
    """
    chosen = {}
    for label, row, sense in picks:
        sign = 1.0 if sense == "least" else -1.0
        found = [(sign * value, point.where, point, value) for name, point, value in records if name == row]
        if not found:
            raise ReductionError(f"reduction: values.csv has no layout line for {row}")
        for corner in corners:
            at_corner = [entry for entry in found if entry[2].corner == corner]
            if not at_corner:
                raise ReductionError(f"reduction: values.csv has no layout line for {row} at corner {corner}")
            _, _, point, value = min(at_corner, key=lambda entry: entry[:2])
            chosen[(label, corner)] = (point, value)
    return chosen


def points_of(picks):
    """Each distinct point once, in the order of the picks, with the labels it is the worst of"""
    points = {}
    for (label, _), (point, value) in picks.items():
        points.setdefault(point, []).append((label, value))
    return points


# headers

def header_lines(folder):
    """The header lines of a sign-off run folder, from its header.spice or else from the top of its run.sp

    A deck bench's run.sp holds its title, the header and then the include of cells.spice, and only the lines
    above that include are taken, because the deck's own parameter lines come after it.
    """
    header, deck = folder / "header.spice", folder / "run.sp"
    if header.is_file():
        source, lines = header, header.read_text().splitlines()
    elif deck.is_file():
        source, text = deck, deck.read_text().splitlines()
        if not text or not text[0].strip() or text[0].lstrip().startswith("."):
            raise ReductionError(f"reduction: {deck} has no title line")
        end = next((k for k, line in enumerate(text) if line.split()[:1] and line.split()[0].lower() == ".include"
                    and len(line.split()) == 2 and Path(line.split()[1].strip("'\"")).name == CELLS), None)
        if end is None:
            raise ReductionError(f"reduction: {deck} has no .include {CELLS} line, so its header cannot be told apart")
        lines = text[1:end]
    else:
        raise ReductionError(f"reduction: the run folder {folder} holds neither header.spice nor run.sp")

    # refuse a line that is not one of the header's commands
    for line in lines:
        tokens = line.split()
        if tokens and not tokens[0].startswith("*") and tokens[0].lower() not in HEADER_COMMANDS:
            raise ReductionError(f"reduction: {source} has the header line {line.strip()!r}, not one of "
                                 f"{', '.join(HEADER_COMMANDS)}")
    return source, lines


def header_settings(lines, source):
    """Temperature and parameters that header lines set, each at most once"""
    settings = {}

    def keep(name, value):
        if settings.get(name, value) != value:
            raise ReductionError(f"reduction: {source} sets {name} to {settings[name]} and to {value}")
        settings[name] = value

    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".temp" and len(tokens) == 2:
            keep("temp", tokens[1])
        elif tokens[0].lower() == ".param":
            for name, value in ASSIGNMENT.findall(" ".join(tokens[1:])):
                keep(name.lower(), value)
    return settings


def read_header(point, runs):
    """The header lines of a point's sign-off run, checked against the point, with a title naming the point"""
    folder = Path(runs) / point.name
    if not folder.is_dir():
        raise ReductionError(f"reduction: no run folder {folder} for the point {point.where}")
    source, lines = header_lines(folder)
    settings = header_settings(lines, source)
    expected = {"temp": point.temp, "vdd": point.vdd, "trim_tail": point.tail, "trim_icm": point.icm}
    for name, value in expected.items():
        try:
            found = float(settings[name])
        except (KeyError, ValueError):
            raise ReductionError(f"reduction: {source} sets no {name} that can be read") from None
        if found != value:
            raise ReductionError(f"reduction: {source} sets {name} to {settings[name]}, not {value:g} as the point")
    body = [line for line in lines if not line.lstrip().startswith("*")]
    return [f"* {point.where}", *body]


# runs

def write_spiceinit(folder):
    """The start-up file of the runs, with the lines that sign-off gives its benches"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReductionError(f"reduction: PDK_ROOT must name the folder that holds {KIT}")
    models = sorted(Path(root, KIT, "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not models:
        raise ReductionError(f"reduction: no OSDI models under {Path(root, KIT, 'libs.tech', 'ngspice', 'osdi')}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_worker(spiceinit_folder):
    # Sign-off hands ngspice its start-up file through SPICE_USERINIT_DIR, and the kit's files find their
    # models through PDK, so each worker sets both before the bench starts ngspice.
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit_folder)
    os.environ["PDK"] = KIT


def bench_run(bench, point, variant, header, netlist, folder):
    """Figures and notes of one run of a bench"""
    reduced = variant == "reduced"
    if bench == "loop":
        return loop.run(folder, header, netlist, point.vdd, point.tail, point.icm, reduced=reduced, timeout=None)
    return closed.run(folder, header, netlist, reduced=reduced, timeout=None)


def simulate(job):
    """One run of a bench in its own emptied folder, its output kept in bench.log"""
    bench, point, variant, header, netlist, folder = job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # write the line at once, since the workers share the output
    print(f"reduction: {bench} at {point.where} {variant} starts\n", end="", flush=True)
    start = time.monotonic()
    with open(folder / "bench.log", "w") as log, redirect_stdout(log):
        try:
            result, notes = bench_run(bench, point, variant, header, netlist, folder)
        except Exception as error:
            text = str(error)
            if not isinstance(error, (loop.SetupError, RunError)):
                text = f"{type(error).__name__}: {text}"
            if not text.startswith(f"{bench}:"):
                text = f"{bench}: {text}"
            print(text)
            return Run(bench, point, variant, {}, [], time.monotonic() - start, text)
        for note in notes:
            print(note)
        for name, value in result.items():
            if name.isidentifier():
                print(f"{name} = {value:.6g}")
    return Run(bench, point, variant, result, notes, time.monotonic() - start)


def summary(run):
    """The figures of a run on one line"""
    if run.error:
        return f"failed: {run.error}"
    if run.bench == "loop":
        return ", ".join(f"{margin} {run.result[margin + '_deg']:.3f}" for margin in MARGINS
                         if margin + "_deg" in run.result) or "no margin"
    return ", ".join(f"{name} {run.result[name]:.5g}" for name in FIGURES if name in run.result) or "no figure"


def run_all(jobs, workers, spiceinit_folder):
    """Every run, shared over the workers, as {(bench, point, variant): Run}"""
    done = {}
    with Pool(workers, initializer=start_worker, initargs=(spiceinit_folder,)) as pool:
        for run in pool.imap_unordered(simulate, jobs):
            done[(run.bench, run.point, run.variant)] = run
            print(f"reduction: {run.bench} at {run.point.where} {run.variant} in {run.seconds:.1f} s, {summary(run)} "
                  f"({len(done)} of {len(jobs)})", flush=True)
    return done


# judging

def alive(reduced, unreduced):
    return [f"the {variant} run has no live operating point" for variant, result
            in (("reduced", reduced), ("unreduced", unreduced)) if result.get("alive") != 1]


def compare(reduced, unreduced):
    """Each margin of the two loop runs as (margin, reduced, unreduced, difference), and why the pair fails"""
    lines, failures = [], alive(reduced, unreduced)
    for margin in MARGINS:
        pair = (reduced.get(margin + "_deg"), unreduced.get(margin + "_deg"))
        if any(value is None or not math.isfinite(value) for value in pair):
            failures.append(f"{margin} is missing from a run")
            lines.append((margin, *pair, math.nan))
            continue

        # the bench gives a loop without a crossing 0 degrees, which both runs could share
        if 0.0 in pair:
            failures.append(f"{margin} is 0 in a run, so that loop has no margin to compare")
        difference = pair[0] - pair[1]
        if abs(difference) > MOST_DIFFERENCE:
            failures.append(f"{margin} differs by {difference:+.3f} deg, more than {MOST_DIFFERENCE:g} deg")
        lines.append((margin, *pair, difference))
    return lines, failures


def compare_closed(reduced, unreduced):
    """Each figure of the two closed runs as (figure, reduced, unreduced, relative), and why the pair fails

    The relative difference is taken of the unreduced figure.
    """
    lines, failures = [], alive(reduced, unreduced)
    for figure in FIGURES:
        pair = (reduced.get(figure), unreduced.get(figure))
        if any(value is None or not math.isfinite(value) for value in pair):
            failures.append(f"{figure} is missing from a run")
            lines.append((figure, *pair, math.nan))
            continue
        if pair[1] == 0.0:
            failures.append(f"{figure} is 0 in the unreduced run, so no relative difference can be taken")
            lines.append((figure, *pair, math.nan))
            continue
        relative = (pair[0] - pair[1]) / abs(pair[1])
        if abs(relative) > MOST_RELATIVE:
            failures.append(f"{figure} differs by {100 * relative:+.3f} %, more than {100 * MOST_RELATIVE:g} %")
        lines.append((figure, *pair, relative))
    return lines, failures


def judge(bench, runs):
    """The compared lines of one point and why it fails, from its runs by variant"""
    errors = [f"the {variant} run failed: {run.error}" for variant, run in runs.items() if run.error]
    lines, failures = (compare if bench == "loop" else compare_closed)(runs["reduced"].result,
                                                                       runs["unreduced"].result)
    return lines, errors or failures


def number(value, digits=3):
    return "missing" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def figure_number(value):
    return "missing" if value is None or not math.isfinite(value) else f"{value:.6g}"


def status_of(name, difference, failures):
    failed = not math.isfinite(difference) or any(failure.startswith(name + " ") for failure in failures)
    return "fails" if failed else "agrees"


def table(bench, points, done, judged):
    """The lines of the report's table of one bench"""
    if bench == "loop":
        lines = ["| Point | Worst of | Margin | Reduced (deg) | Unreduced (deg) | Difference (deg) | Reduced run (s) "
                 "| Unreduced run (s) | Status |", "|---|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| Point | Worst of | Figure | Unit | Reduced | Unreduced | Difference (%) | Reduced run (s) "
                 "| Unreduced run (s) | Status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for point, labels in points.items():
        worst = ", ".join(f"{label} {value:.3f}" for label, value in labels)
        compared, failures = judged[point]
        timing = [number(done[(bench, point, variant)].seconds, 1) for variant in ("reduced", "unreduced")]
        for name, reduced, unreduced, difference in compared:
            status = status_of(name, difference, failures)
            if bench == "loop":
                lines.append(f"| {point.where} | {worst} | {name} | {number(reduced)} | {number(unreduced)} | "
                             f"{number(difference)} | {timing[0]} | {timing[1]} | {status} |")
            else:
                lines.append(f"| {point.where} | {worst} | {name} | {FIGURES[name]} | {figure_number(reduced)} | "
                             f"{figure_number(unreduced)} | {number(100 * difference)} | {timing[0]} | {timing[1]} | "
                             f"{status} |")
    return lines


def write_report(path, checked, done, sources, workers, seconds):
    """reduction.md, with a table for each bench and a line for each point and figure

    checked maps each bench to (points, judged), sources is (values, {bench: runs}, netlist).
    """
    values, runs, netlist = sources
    totals = {variant: sum(run.seconds for run in done.values() if run.variant == variant) for variant in VARIANTS}
    text = [
        "# Reduction of the extracted filter", "",
        "Before they simulate, the loop and closed benches reduce the extracted netlist: wire resistors under 1 ohm "
        "are shorted, each wire mesh is replaced by resistors between its ports, and the transistor fingers on the "
        "same meshes are merged. Each bench is run once reduced and once on the netlist as extracted, at the worst "
        "layout points of its rows on each corner.", "",
    ]
    if "loop" in checked:
        text += [f"The loop bench is run at the least pm_dm and the least pm_cm, and each of pm_dm, pm_cm1 and pm_cm2 "
                 f"must agree within {MOST_DIFFERENCE:g} deg.", ""]
    if "closed" in checked:
        text += [f"The closed bench is run at the greatest zin, noise and idd and at the least and the greatest "
                 f"f3db, and each of {', '.join(FIGURES)} must agree within {100 * MOST_RELATIVE:g} % of the "
                 f"unreduced figure.", ""]
    folders = " and ".join(f"{runs[bench]} ({bench})" for bench in checked)
    text += [f"The points come from {values} and the headers from {folders}, and the netlist is {netlist}. The "
             f"{len(done)} runs took {totals['reduced']:.1f} s reduced and {totals['unreduced']:.1f} s unreduced in "
             f"all, on {workers} workers in {seconds:.1f} s of wall time.", ""]
    titles = {"loop": "Loop margins", "closed": "Closed-loop figures"}
    problems = []
    for bench, (points, judged) in checked.items():
        text += [f"## {titles[bench]}", "", *table(bench, points, done, judged), ""]
        problems += [f"- {bench} at {point.where}: {failure}" for point, (_, failures) in judged.items()
                     for failure in failures]
    if problems:
        text += ["## Failures", "", *problems, ""]
    passed = not problems
    text.append(f"Verdict: {'pass' if passed else 'fail'}.")
    path.write_text("\n".join(text) + "\n")
    return passed


def unit_of(bench, name):
    return "deg" if bench == "loop" else FIGURES.get(name, "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the loop and closed benches reduced and unreduced at the "
                                                 "worst layout points of their rows on each corner and compares "
                                                 "their figures.")
    parser.add_argument("values", help="values.csv of a sign-off run, such as build/signoff/aaf/spec/values.csv")
    parser.add_argument("runs", help="the loop runs of that sign-off run, such as build/signoff/aaf/spec/loop")
    parser.add_argument("netlist", help="the extracted netlist, such as build/signoff/aaf/netlists/aaf.spice")
    parser.add_argument("output", help="folder for reduction.md and the runs, such as build/layout")
    parser.add_argument("--closed-runs", help="the closed runs of that sign-off run (default: the folder closed "
                                              "beside the loop runs)")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to check (default: loop,closed)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs side by side, at most one a run (default: the number of CPUs)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to judge (default: tt,ss,ff)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    benches = [bench.strip() for bench in args.benches.split(",") if bench.strip()]
    if not benches or any(bench not in BENCHES for bench in benches) or len(set(benches)) != len(benches):
        parser.error(f"--benches must name one or more of {', '.join(BENCHES)}, each once")
    runs = {"loop": Path(args.runs), "closed": Path(args.closed_runs or Path(args.runs).parent / "closed")}
    output = Path(args.output)
    report = output / REPORT

    try:
        # clear the last report, so that a failed start leaves none behind
        output.mkdir(parents=True, exist_ok=True)
        report.unlink(missing_ok=True)

        # read the values of the checked benches
        corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
        if not corners:
            raise ReductionError("reduction: --corners names no corner")
        units = {row: unit for bench in benches for row, unit in UNITS[bench].items()}
        records = read_values(args.values, units)
        left_out = sorted({point.corner for _, point, _ in records} - set(corners))
        if left_out:
            print(f"reduction: the layout lines at {', '.join(left_out)} are left out, since --corners names "
                  f"{', '.join(corners)}")

        # pick the points of each bench
        points = {}
        for bench in benches:
            picks = worst_points(records, corners, PICKS[bench])
            for (label, corner), (point, value) in picks.items():
                row = next(row for name, row, _ in PICKS[bench] if name == label)
                title = f"worst {label}" if label == row else label
                print(f"reduction: {bench}: {title} on {corner} is {value:.4g} {units[row]} at {point.where}")
            points[bench] = points_of(picks)

        # copy the headers and check the netlist
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise ReductionError(f"reduction: {netlist} not found")
        folder = (output / RUNS).resolve()
        headers = {}
        for bench in benches:
            for point in points[bench]:
                lines = read_header(point, runs[bench])
                path = folder / bench / point.name / "header.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("\n".join(lines) + "\n")
                headers[(bench, point)] = path
        write_spiceinit(folder)
    except (ReductionError, OSError, UnicodeDecodeError, csv.Error) as error:
        message = error if isinstance(error, ReductionError) else f"reduction: {type(error).__name__}: {error}"
        print(message, file=sys.stderr)
        return 1

    # run every point reduced and unreduced, the long unreduced runs first
    jobs = [(bench, point, variant, headers[(bench, point)], netlist.resolve(), folder / bench / point.name / variant)
            for variant in VARIANTS for bench in benches for point in points[bench]]
    workers = min(args.workers, len(jobs))
    count = sum(len(points[bench]) for bench in benches)
    print(f"reduction: {len(jobs)} runs of {count} point{'s' * (count != 1)} on {workers} "
          f"worker{'s' * (workers != 1)}", flush=True)
    start = time.monotonic()
    done = run_all(jobs, workers, folder)
    seconds = time.monotonic() - start

    # compare the figures of each point
    checked = {}
    for bench in benches:
        judged = {}
        for point in points[bench]:
            compared, failures = judge(bench, {variant: done[(bench, point, variant)] for variant in VARIANTS})
            judged[point] = (compared, failures)
            for name, reduced, unreduced, difference in compared:
                shown = (f"{number(difference)} deg" if bench == "loop"
                         else f"{number(100 * difference)} %")
                print(f"reduction: {bench} at {point.where} {name} reduced {figure_number(reduced)}, unreduced "
                      f"{figure_number(unreduced)} {unit_of(bench, name)}, difference {shown}")
            for failure in failures:
                print(f"reduction: {bench} at {point.where}: {failure}", file=sys.stderr)
        checked[bench] = (points[bench], judged)

    passed = write_report(report, checked, done, (args.values, runs, args.netlist), workers, seconds)
    print(f"reduction: {'every figure agrees' if passed else 'FAIL'}; see {report}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
