"""Filter operating point over the corners"""

import argparse
import csv
import json
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from amethyst_sizer.measure import cpu_seconds, run_deck
from amethyst_sizer.spice import logical_lines, printed

SIZING_FORMAT = "amethyst-sizing-1"
PORTS = ("vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PASSIVE_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
SUPPLIES = (3.0, 3.6)
TEMPERATURES = (-40, 125)
CODES = ((0, 0), (0, 3), (3, 0), (3, 3))
ALWAYS_SATURATED = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MR", "MT", "MCM", "MS_BIAS")
OTA = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MR", "MT", "MT_LEG0", "MT_LEG1", "MCM", "MCM_LEG0",
       "MCM_LEG1")
FIGURES = ("ids", "vgs", "vds", "vdss", "gm")
COMMAND = ".venv/bin/python benches/op.py build/netlist/aaf.spice build/sizing/aaf.json build/op"
NODES = ("voutp", "voutn", "vinp", "vinn", "xdut.tail", "xdut.o1p", "xdut.o1n", "xdut.cm1", "xdut.cm2", "ibias")

# judging limits
LEAST_HEADROOM = 0.050
LEAST_TAIL_SHARE = 0.5
LEAST_OUTPUT_DROP = 0.5
MOST_RUN_DIFFERENCE = 0.020


class OpError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temperature: int
    trim_tail: int
    trim_icm: int

    @property
    def label(self):
        return (f"{self.corner}/{PASSIVE_CORNERS[self.corner]}, {self.vdd:.1f} V, {self.temperature} C, "
                f"tail code {self.trim_tail}, ICM code {self.trim_icm}")

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:.1f}V_{self.temperature}C_tail{self.trim_tail}_icm{self.trim_icm}"


@dataclass
class Device:
    name: str
    type: str
    figures: dict

    @property
    def headroom(self):
        return self.figures["vds"] - self.figures["vdss"]


@dataclass
class Run:
    point: Point
    nodeset: bool
    folder: Path
    nodes: dict = None
    devices: dict = None
    error: str = None
    seconds: float = 0.0

    @property
    def label(self):
        return f"{self.point.label}, {'with' if self.nodeset else 'without'} .nodeset"


# inputs

def read_sizing(path):
    """The figures of a sizing file that the bench needs, checked"""
    try:
        sizing = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise OpError(f"op: sizing file {path} not found; build it with make sizing") from None
    except OSError as error:
        raise OpError(f"op: sizing file {path} cannot be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise OpError(f"op: sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(sizing, dict) or sizing.get("format") != SIZING_FORMAT:
        found = sizing.get("format") if isinstance(sizing, dict) else type(sizing).__name__
        raise OpError(f"op: sizing file {path} has format {found!r}, not {SIZING_FORMAT}")

    def figure(where, entry, field):
        value = entry.get(field) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OpError(f"op: sizing file {path} gives {where} no numeric {field}")
        return value

    devices = sizing.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise OpError(f"op: sizing file {path} has no devices")
    for name in (*OTA, "MS_BIAS"):
        entry = devices.get(name)
        if not isinstance(entry, dict) or entry.get("type") not in (NMOS, PMOS):
            raise OpError(f"op: sizing file {path} has no transistor {name}")
        for field in ("w_um", "l_um", "fingers", "id_ua"):
            figure(name, entry, field)
    for name in ("M3", "M7"):
        figure(name, devices[name], "vgs_v")

    nominal, predicted = sizing.get("nominal"), sizing.get("predicted")
    predicted = predicted.get("nominal") if isinstance(predicted, dict) else None
    trims, conditions = sizing.get("trims"), sizing.get("conditions")
    for field in ("vdd", "temperature", "trim_tail", "trim_icm"):
        figure("nominal", nominal, field)
    if not isinstance(nominal, dict) or nominal.get("corner") not in PASSIVE_CORNERS:
        raise OpError(f"op: sizing file {path} gives no nominal corner of {', '.join(PASSIVE_CORNERS)}")
    for field in ("output_cm_v", "tail_vsd_v"):
        figure("predicted nominal", predicted, field)
    figure("trims", trims, "finger_current_ua")
    for field in ("base_fingers", "leg_unit_fingers"):
        figure("trims tail", trims.get("tail"), field)
    for field in ("iref_ua", "rm_eff_ohm", "load_pf"):
        figure("conditions", conditions, field)
    return sizing


def read_transistors(path):
    """Transistors of subckt aaf by name, as MT_LEG0 for instance xmt_leg0"""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise OpError(f"op: netlist {path} not found; build it with make netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OpError(f"op: netlist {path} cannot be read: {error}") from None

    transistors, inside, ports = {}, False, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "aaf":
            inside, ports = True, tuple(word.lower() for word in words[2:])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5].lower() in (NMOS, PMOS):
            transistors[keyword[1:].upper()] = words[5].lower()
    if ports is None:
        raise OpError(f"op: netlist {path} holds no subckt aaf")
    if ports != PORTS:
        raise OpError(f"op: subckt aaf of {path} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not transistors:
        raise OpError(f"op: subckt aaf of {path} holds no sg13_hv transistor")
    return transistors


def points(sizing):
    """The nominal point first, then every corner, supply, temperature and code pair"""
    nominal = sizing["nominal"]
    grid = [Point(nominal["corner"], float(nominal["vdd"]), int(nominal["temperature"]), int(nominal["trim_tail"]),
                  int(nominal["trim_icm"]))]
    grid += [Point(corner, vdd, temperature, tail, icm) for corner in PASSIVE_CORNERS for vdd in SUPPLIES
             for temperature in TEMPERATURES for tail, icm in CODES]
    return grid


# testbench

def instance(name, model):
    return f"@n.xdut.x{name.lower()}.n{model}"


def nodeset(sizing, vdd):
    devices, nominal = sizing["devices"], sizing["nominal"]
    predicted = sizing["predicted"]["nominal"]
    common = predicted["output_cm_v"] - nominal["vdd"] + vdd
    first = devices["M3"]["vgs_v"]
    voltages = {"voutp": common, "voutn": common, "vinp": common, "vinn": common, "xdut.o1p": first,
                "xdut.o1n": first, "xdut.cm1": first, "xdut.cm2": vdd - devices["M7"]["vgs_v"],
                "xdut.tail": vdd - predicted["tail_vsd_v"]}
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in voltages.items())


def deck(netlist, sizing, transistors, point, with_nodeset):
    conditions = sizing["conditions"]
    passives = PASSIVE_CORNERS[point.corner]
    trims = {f"trim_tail{bit}": point.trim_tail >> bit & 1 for bit in (0, 1)}
    trims |= {f"trim_icm{bit}": point.trim_icm >> bit & 1 for bit in (0, 1)}
    pins = " ".join("vdd" if trims[pin] else "0" for pin in PORTS[7:])
    lines = [
        f"* aaf operating point at {point.label}, {'with' if with_nodeset else 'without'} .nodeset",
        f".lib cornerMOShv.lib mos_{point.corner}",
        f".lib cornerRES.lib res_{passives}",
        f".lib cornerCAP.lib cap_{passives}",
        f".include {Path(netlist).resolve()}",
        f".temp {point.temperature}",
        ".option num_threads=1",
        f"vdd vdd 0 {point.vdd}",
        f"iref ibias 0 {conditions['iref_ua']}u",
        f"xdut vdd 0 vinp vinn voutp voutn ibias {pins} aaf",
    ]

    # mixer branches and loads
    for side in ("p", "n"):
        lines += [f"rs{side} vin{side} s{side} {conditions['rm_eff_ohm']}", f"cs{side} s{side} 0 1",
                  f"cl{side} vout{side} 0 {conditions['load_pf']}p"]
    if with_nodeset:
        lines.append(nodeset(sizing, point.vdd))

    # print every node and device figure
    lines += [".control", "set numdgt=10", "op", "print " + " ".join(f"v({node})" for node in NODES)]
    lines += ["print " + " ".join(f"{instance(name, type)}[{figure}]" for figure in FIGURES)
              for name, type in transistors.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(job):
    """One ngspice run in its own folder, with the figures read back from its log"""
    run, text, transistors = job
    start = time.monotonic()
    try:
        shutil.rmtree(run.folder, ignore_errors=True)
        log = run_deck(run.folder, text, OpError)
        values = printed(log.read_text(errors="replace"))
    except (OpError, OSError) as error:
        run.error = str(error)
        run.seconds = time.monotonic() - start
        return run

    # every figure must be printed and finite
    missing = [f"v({node})" for node in NODES if not math.isfinite(values.get(f"v({node})", math.nan))]
    missing += [f"{name}[{figure}]" for name, type in transistors.items() for figure in FIGURES
                if not math.isfinite(values.get(f"{instance(name, type)}[{figure}]", math.nan))]
    if missing:
        run.error = (f"ngspice printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}; "
                     f"see {log}")
    else:
        run.nodes = {node.removeprefix("xdut."): values[f"v({node})"] for node in NODES}
        run.devices = {name: Device(name, type, {figure: values[f"{instance(name, type)}[{figure}]"]
                                                 for figure in FIGURES})
                       for name, type in transistors.items()}
    run.seconds = time.monotonic() - start
    return run


# judging

def saturated(point):
    """Devices that must be saturated at a point: the bias and signal devices and the legs that are on"""
    legs = [f"MT_LEG{bit}" for bit in (0, 1) if point.trim_tail >> bit & 1]
    legs += [f"MCM_LEG{bit}" for bit in (0, 1) if point.trim_icm >> bit & 1]
    return (*ALWAYS_SATURATED, *legs)


def least_headroom(devices, names):
    """The device of names with the least VDS - VDSAT, and that figure"""
    if not names:
        return None, math.nan
    name = min(names, key=lambda n: devices[n].headroom)
    return name, devices[name].headroom


def headroom_failures(label, devices, names):
    lines = [f"{name} at {label}: not in the netlist" for name in names if name not in devices]
    lines += [f"{name} at {label}: VDS - VDSAT is {devices[name].headroom * 1e3:.1f} mV, "
              f"under {LEAST_HEADROOM * 1e3:.0f} mV" for name in names
              if name in devices and devices[name].headroom < LEAST_HEADROOM]
    return lines


def all_off_failures(label, tail_current, sized_tail_current, vdd, outputs):
    lines = []
    if not tail_current >= LEAST_TAIL_SHARE * sized_tail_current:
        lines.append(f"tail at {label}: all off, tail current {tail_current * 1e6:.2f} uA is under "
                     f"{LEAST_TAIL_SHARE:g} of the sized {sized_tail_current * 1e6:.2f} uA")
    for name, voltage in outputs.items():
        if not vdd - voltage >= LEAST_OUTPUT_DROP:
            lines.append(f"{name} at {label}: all off, output at {voltage:.3f} V is within "
                         f"{LEAST_OUTPUT_DROP:g} V of vdd ({vdd:.2f} V)")
    return lines


def sized_tail_current(sizing, code):
    trims = sizing["trims"]
    fingers = trims["tail"]["base_fingers"] + code * trims["tail"]["leg_unit_fingers"]
    return fingers * trims["finger_current_ua"] * 1e-6


def tail_current(run):
    names = ["MT", *(f"MT_LEG{bit}" for bit in (0, 1) if run.point.trim_tail >> bit & 1)]
    return sum(run.devices[name].figures["ids"] for name in names if name in run.devices)


def run_failures(run, sizing):
    if run.error:
        return [f"run at {run.label}: failed, {run.error}"]
    names = saturated(run.point)
    outputs = {"voutp": run.nodes["voutp"], "voutn": run.nodes["voutn"]}
    lines = all_off_failures(run.label, tail_current(run), sized_tail_current(sizing, run.point.trim_tail),
                             run.point.vdd, outputs)
    return lines + headroom_failures(run.label, run.devices, names)


def difference(first, second):
    """Largest difference of the outputs and the tail node between two runs, and the node"""
    return max(((abs(first.nodes[node] - second.nodes[node]), node) for node in ("voutp", "voutn", "tail")))


def agreement_failures(first, second):
    if first.error or second.error:
        return []
    gap, node = difference(first, second)
    if gap > MOST_RUN_DIFFERENCE:
        return [f"{node} at {first.point.label}: the runs with and without .nodeset differ by {gap * 1e3:.1f} mV "
                f"({first.nodes[node]:.4f} and {second.nodes[node]:.4f} V)"]
    return []


# reports

def device_rows(run, sizing, nominal):
    """One row of figures for each transistor, with the differences to the sized ID and VGS"""
    rows = []
    for name, device in run.devices.items():
        figures = device.figures
        entry = sizing["devices"].get(name, {})
        id_difference = (figures["ids"] * 1e6 - entry["id_ua"]) if "id_ua" in entry else None
        vgs_difference = (figures["vgs"] - entry["vgs_v"]) * 1e3 if "vgs_v" in entry else None
        rows.append({"device": name, "type": device.type, "id_ua": figures["ids"] * 1e6, "vgs_v": figures["vgs"],
                     "vds_v": figures["vds"], "vdsat_v": figures["vdss"], "gm_us": figures["gm"] * 1e6,
                     "headroom_mv": device.headroom * 1e3, "must_saturate": name in saturated(run.point),
                     "id_difference_ua": id_difference, "vgs_difference_mv": vgs_difference,
                     "nominal": run.point == nominal})
    return rows


def optional(value, digits):
    return "" if value is None else f"{value:+.{digits}f}"


def print_run(run, sizing, nominal):
    if run.error:
        print(f"\n{run.label}: run failed, {run.error}")
        return
    common = (run.nodes["voutp"] + run.nodes["voutn"]) / 2
    print(f"\n{run.label}: output CM {common:.4f} V, tail {run.nodes['tail']:.4f} V, "
          f"tail current {tail_current(run) * 1e6:.2f} uA ({run.folder})")
    note = "" if run.point == nominal else ", to the nominal sizing, for information"
    print(f"  {'device':<10}{'ID uA':>10}{'VGS V':>9}{'VDS V':>9}{'VDSAT V':>9}{'gm uS':>10}{'VDS-VDSAT mV':>14}"
          f"{'dID uA':>10}{'dVGS mV':>9}{note}")
    for row in device_rows(run, sizing, nominal):
        mark = "" if row["must_saturate"] else "  (not judged)"
        print(f"  {row['device']:<10}{row['id_ua']:>10.3f}{row['vgs_v']:>9.4f}{row['vds_v']:>9.4f}"
              f"{row['vdsat_v']:>9.4f}{row['gm_us']:>10.2f}{row['headroom_mv']:>14.1f}"
              f"{optional(row['id_difference_ua'], 3):>10}{optional(row['vgs_difference_mv'], 1):>9}{mark}")


def write_csv(path, runs, sizing, nominal):
    fields = ("corner", "passives", "vdd_v", "temperature_c", "trim_tail", "trim_icm", "nodeset", "device", "type",
              "id_ua", "vgs_v", "vds_v", "vdsat_v", "gm_us", "headroom_mv", "must_saturate", "id_difference_ua",
              "vgs_difference_mv")
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields, extrasaction="ignore")
        writer.writeheader()
        for run in runs:
            if run.error:
                continue
            point = run.point
            for row in device_rows(run, sizing, nominal):
                writer.writerow({"corner": point.corner, "passives": PASSIVE_CORNERS[point.corner],
                                 "vdd_v": point.vdd, "temperature_c": point.temperature,
                                 "trim_tail": point.trim_tail, "trim_icm": point.trim_icm,
                                 "nodeset": int(run.nodeset), **row,
                                 **{key: f"{row[key]:.6g}" for key in fields[9:15]},
                                 "id_difference_ua": optional(row["id_difference_ua"], 4),
                                 "vgs_difference_mv": optional(row["vgs_difference_mv"], 2)})


def write_markdown(path, pairs, sizing, nominal, failures, netlist, sizing_path, seconds):
    lines = [
        "# Filter operating point",
        "",
        f"This file is generated by `{COMMAND}` (`make op`) from `{netlist}` and `{sizing_path}`. Do not edit it.",
        "",
        f"The filter was solved with `.op` at {len(pairs)} points, each once with `.nodeset` at the sized "
        f"voltages and once without, in {seconds[0]:.1f} s wall and {seconds[1]:.1f} s CPU. "
        + ("Every run landed on the sized state." if not failures else
           f"{len(failures)} checks failed, and they are listed at the end."),
        "",
        f"## Devices at {nominal.label}",
        "",
        "Figures are from the run with `.nodeset`.",
        "",
        "| Device | W (µm) | L (µm) | Fingers | ID (µA) | gm/ID (1/V) | VDS - VDSAT (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    first = pairs[nominal][0]
    if first.error:
        lines.append("| the run failed | | | | | | |")
    else:
        for name in OTA:
            if name not in first.devices or name not in saturated(nominal):
                continue
            entry, figures = sizing["devices"][name], first.devices[name].figures
            lines.append(f"| {name} | {entry['w_um']:g} | {entry['l_um']:g} | {entry['fingers']} | "
                         f"{figures['ids'] * 1e6:.2f} | {figures['gm'] / figures['ids']:.2f} | "
                         f"{first.devices[name].headroom * 1e3:.0f} |")

    lines += [
        "",
        "## Every point",
        "",
        "The least headroom is taken over the devices that must be saturated, and the last column gives the "
        "largest difference of the outputs and the tail node between the runs with and without `.nodeset`.",
        "",
        "| Point | Output CM (V) | Tail current (µA) | Least VDS - VDSAT (mV) | Device | Without .nodeset (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for point, (first, second) in pairs.items():
        if first.error or second.error:
            lines.append(f"| {point.label} | run failed | | | | |")
            continue
        present = [name for name in saturated(point) if name in first.devices]
        name, headroom = least_headroom(first.devices, present)
        common = (first.nodes["voutp"] + first.nodes["voutn"]) / 2
        lines.append(f"| {point.label} | {common:.3f} | {tail_current(first) * 1e6:.1f} | {headroom * 1e3:.0f} | "
                     f"{name} | {difference(first, second)[0] * 1e3:.1f} |")
    if failures:
        lines += ["", "## Failures", ""] + [f"- {line}" for line in failures]
    Path(path).write_text("\n".join(lines) + "\n")


# sweep

def sweep(netlist, sizing, folder, grid, workers=None):
    """Both runs of every point, shared over a pool of workers, as {point: (with .nodeset, without)}"""
    transistors = read_transistors(netlist)
    folder = Path(folder)
    jobs = [(Run(point, flag, folder / "runs" / f"{point.name}_{'nodeset' if flag else 'free'}"),
             deck(netlist, sizing, transistors, point, flag), transistors)
            for point in grid for flag in (True, False)]
    workers = workers or os.cpu_count() or 1
    print(f"op: {len(jobs)} ngspice runs of {len(grid)} point{'s' * (len(grid) != 1)} on {workers} workers", flush=True)
    done = {}
    pool = Pool(workers)
    try:
        for count, run in enumerate(pool.imap_unordered(simulate, jobs), 1):
            done[(run.point, run.nodeset)] = run
            state = "failed" if run.error else "done"
            print(f"op: run {count} of {len(jobs)} {state} in {run.seconds:.1f} s, {run.label}", flush=True)
    finally:
        pool.close()
        pool.join()
    return {point: (done[(point, True)], done[(point, False)]) for point in grid}


def judge(pairs, sizing):
    failures = []
    for first, second in pairs.values():
        failures += run_failures(first, sizing) + run_failures(second, sizing) + agreement_failures(first, second)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solves the filter's operating point over the corners and "
                                                 "checks that every device is biased as sized.")
    parser.add_argument("netlist", help="filter netlist, such as build/netlist/aaf.spice")
    parser.add_argument("sizing", help="sizing file, such as build/sizing/aaf.json")
    parser.add_argument("output", help="folder for the runs and reports, such as build/op")
    args = parser.parse_args(argv)
    start, cpu_start = time.monotonic(), cpu_seconds()
    output = Path(args.output)

    # remove stale reports before anything can fail
    for name in ("op.md", "op.csv"):
        (output / name).unlink(missing_ok=True)
    try:
        sizing = read_sizing(args.sizing)
        grid = points(sizing)
        nominal = grid[0]
        output.mkdir(parents=True, exist_ok=True)
        pairs = sweep(args.netlist, sizing, output, grid)
    except OpError as error:
        print(error, file=sys.stderr)
        print("op: FAIL")
        return 1

    # print every run, then judge
    for first, second in pairs.values():
        print_run(first, sizing, nominal)
        print_run(second, sizing, nominal)
    failures = judge(pairs, sizing)
    seconds = (time.monotonic() - start, cpu_seconds() - cpu_start)

    write_csv(output / "op.csv", [run for pair in pairs.values() for run in pair], sizing, nominal)
    write_markdown(output / "op.md", pairs, sizing, nominal, failures, args.netlist, args.sizing, seconds)
    print(f"\nop: wrote {output / 'op.md'} and {output / 'op.csv'}")

    # least headroom over the grid
    judged = [(least_headroom(run.devices, [n for n in saturated(run.point) if n in run.devices]), run)
              for pair in pairs.values() for run in pair if not run.error]
    if judged:
        (name, headroom), run = min(judged, key=lambda item: item[0][1])
        print(f"op: least VDS - VDSAT is {headroom * 1e3:.1f} mV, {name} at {run.label}")
    for line in failures:
        print(f"op: FAIL {line}")
    print(f"op: {len(pairs)} points, {2 * len(pairs)} runs in {seconds[0]:.1f} s wall and {seconds[1]:.1f} s CPU")
    print("op: FAIL" if failures else "op: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
