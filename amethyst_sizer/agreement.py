"""Sizer predictions against ngspice"""

import argparse
import csv
import math
import numbers
import os
import shutil
import sys
import time
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from amethyst_sizer import measure
from amethyst_sizer.measure import cpu_seconds, run_deck
from amethyst_sizer.spice import logical_lines

POINTS_FORMAT = "amethyst-points-1"
SIZING_FORMAT = "amethyst-sizing-1"
COMMAND = ("python -m amethyst_sizer.agreement build/netlist/aaf.spice build/sizing/aaf_points.json "
           "signoff/pending build/agreement")
PORTS = ("vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
GATES = ("gate_p", "gate_n")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")

# devices compared, the prediction each is compared with, and the trim legs summed into a mirror
DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MR", "MT", "MCM")
PREDICTED = {"M2": "M1", "M4": "M3", "M6": "M5", "M8": "M7"}
LEGS = {"MT": ("trim_tail", ("MT_LEG0", "MT_LEG1")), "MCM": ("trim_icm", ("MCM_LEG0", "MCM_LEG1"))}

# figure: field of the predictions file and PSP op name
DEVICE_FIGURES = {"id": ("id_a", "ids"), "gm": ("gm_s", "gm"), "gds": ("gds_s", "gds"), "vgs": ("vgs_v", "vgs")}
UNITS = {"id": (1e6, "uA"), "gm": (1e6, "uS"), "gds": (1e6, "uS"), "vgs": (1.0, "V"), "gbw": (1e-6, "MHz"),
         "noise": (1e12, "pA/rtHz")}

# conditions of the specification
IREF = 20e-6
MIXER_OHM = 250.0
DC_BLOCK_F = 1.0
LOAD_F = 1e-12
SPOT_HZ = 5.6e6
NOISE_BAND_HZ = (1e5, 5.6e6)
NOISE_POINTS = 500
FIGURES_LOG = "op.log"
NOISE_SPECTRUM = "noise.txt"


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Band:
    limit: float
    relative: bool

    def __str__(self):
        return f"{self.limit * 100:g} %" if self.relative else f"{self.limit * 1e3:g} mV"

    def format(self, difference):
        return f"{difference * 100:+.1f} %" if self.relative else f"{difference * 1e3:+.1f} mV"


# the netlist writers give six digits of a size in um
GEOMETRY_TOLERANCE = 1e-5
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

BANDS = {"id": Band(0.15, True), "gm": Band(0.15, True), "gds": Band(0.15, True), "vgs": Band(0.020, False),
         "gbw": Band(0.20, True), "noise": Band(0.20, True)}


def compare(predicted, simulated, band):
    """Difference of a prediction from the simulation, relative or in volts, and whether it lies in the band"""
    if band.relative:
        difference = predicted / simulated - 1 if simulated else math.inf
    else:
        difference = predicted - simulated
    return difference, abs(difference) <= band.limit


@dataclass(frozen=True)
class Point:
    corner: str
    passive: str
    vdd: float
    temperature: float
    trim_tail: int
    trim_icm: int

    @property
    def label(self):
        return (f"{self.corner}/{self.passive}, {self.vdd:.1f} V, {self.temperature:g} C, "
                f"codes {self.trim_tail}/{self.trim_icm}")

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:.1f}V_{self.temperature:g}C_tail{self.trim_tail}_icm{self.trim_icm}"

    def code(self, trim):
        return getattr(self, trim)


@dataclass
class Comparison:
    figure: str
    device: str
    point: Point
    predicted: float
    simulated: float
    difference: float
    within: bool

    @property
    def row(self):
        return f"agreement:{self.figure}:{self.device}:{self.point.corner}:{self.point.temperature:g}"

    def values(self):
        scale, unit = UNITS[self.figure]
        return f"predicted {self.predicted * scale:.4g} {unit}, simulated {self.simulated * scale:.4g} {unit}"


@dataclass
class Geometry:
    """One netlist device's W, L and fingers against the sizing file"""
    device: str
    netlist: tuple
    sizing: tuple

    @property
    def row(self):
        return f"agreement:geometry:{self.device}"

    @property
    def within(self):
        if self.netlist is None or self.sizing is None:
            return False
        (width, length, fingers), (sized_width, sized_length, sized_fingers) = self.netlist, self.sizing
        return (fingers == sized_fingers and abs(width / sized_width - 1) <= GEOMETRY_TOLERANCE
                and abs(length / sized_length - 1) <= GEOMETRY_TOLERANCE)

    def values(self):
        def text(where, geometry):
            if geometry is None:
                return f"absent from the {where}"
            return f"{where} W {geometry[0]:g} um, L {geometry[1]:g} um, {geometry[2]} fingers"
        return f"{text('netlist', self.netlist)}; {text('sizing', self.sizing)}"


@dataclass
class Run:
    point: Point
    folder: Path
    devices: dict = field(default_factory=dict)
    gbw: float = math.nan
    noise: float = math.nan
    error: str = None
    seconds: float = 0.0


# inputs

def finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def read_json(path, kind, format_tag):
    return measure.read_json(path, kind, format_tag, AgreementError, "build it with make sizing")


def read_predictions(path):
    """Points of a predictions file with the predicted figures of each, checked"""
    data = read_json(path, "predictions file", POINTS_FORMAT)
    entries = data.get("points")
    if not isinstance(entries, list) or not entries:
        raise AgreementError(f"predictions file {path} holds no points")
    result = {}
    for index, entry in enumerate(entries):
        where = f"predictions file {path}, point {index + 1}"
        if not isinstance(entry, dict):
            raise AgreementError(f"{where} is not a table")
        if entry.get("corner") not in CORNERS or entry.get("passive") not in PASSIVES:
            raise AgreementError(f"{where} has corner {entry.get('corner')!r} and passives {entry.get('passive')!r}")
        for name in ("vdd", "temperature", "gbw_hz", "noise_a_rthz"):
            if not finite(entry.get(name)):
                raise AgreementError(f"{where} has no numeric {name}")
        for name in ("trim_tail", "trim_icm"):
            if entry.get(name) not in (0, 1, 2, 3) or isinstance(entry.get(name), bool):
                raise AgreementError(f"{where} has {name} {entry.get(name)!r}, not a code of 0 to 3")
        devices = entry.get("devices")
        for name in dict.fromkeys(PREDICTED.get(device, device) for device in DEVICES):
            figures = devices.get(name) if isinstance(devices, dict) else None
            for key, _ in DEVICE_FIGURES.values():
                if not finite(figures.get(key) if isinstance(figures, dict) else None):
                    raise AgreementError(f"{where} gives {name} no numeric {key}")
        point = Point(entry["corner"], entry["passive"], float(entry["vdd"]), entry["temperature"],
                      entry["trim_tail"], entry["trim_icm"])
        if point in result:
            raise AgreementError(f"{where} repeats {point.label}")
        result[point] = entry
    return result


def read_sizing(path):
    """Sized node voltages for the .nodeset, from the sizing file"""
    sizing = read_json(path, "sizing file", SIZING_FORMAT)
    try:
        figures = {"vdd": sizing["nominal"]["vdd"], "output_cm_v": sizing["predicted"]["nominal"]["output_cm_v"],
                   "tail_vsd_v": sizing["predicted"]["nominal"]["tail_vsd_v"],
                   "vgs3": sizing["devices"]["M3"]["vgs_v"], "vgs7": sizing["devices"]["M7"]["vgs_v"]}
    except (KeyError, TypeError):
        raise AgreementError(f"sizing file {path} lacks the sized voltages of the nominal point") from None
    for name, value in figures.items():
        if not finite(value):
            raise AgreementError(f"sizing file {path} gives no numeric {name}")
    return figures


def sized_geometry(path):
    """W and L in um and the finger count of every transistor and passive of the sizing file, by netlist name

    A passive of the sizing stands once for both sides, as NAMEP and NAMEN in the netlist, and a resistor's
    fingers are its segments in series.
    """
    sizing = read_json(path, "sizing file", SIZING_FORMAT)
    result = {}
    for group, count_key in (("devices", "fingers"), ("passives", None)):
        entries = sizing.get(group)
        if not isinstance(entries, dict) or not entries:
            raise AgreementError(f"sizing file {path} has no {group}")
        for name, entry in entries.items():
            key = count_key or ("segments" if isinstance(entry, dict) and entry.get("device") == "rppd" else "count")
            values = [entry.get(field) if isinstance(entry, dict) else None for field in ("w_um", "l_um", key)]
            if not all(finite(value) and value > 0 for value in values) or values[2] != int(values[2]):
                raise AgreementError(f"sizing file {path} gives {name} no positive w_um, l_um and whole {key}")
            geometry = (float(values[0]), float(values[1]), int(values[2]))
            for label in ((name.upper(),) if group == "devices" else (f"{name.upper()}P", f"{name.upper()}N")):
                result[label] = geometry
    return result


def read_pending(path):
    """Rows of a pending file as {key: reason}"""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise AgreementError(f"pending file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AgreementError(f"pending file {path} cannot be read: {error}") from None
    rows = {}
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if words and not words[0].startswith("#"):
            rows[words[0]] = words[1].strip() if len(words) > 1 else ""
    return rows


def cut_gates(text, path):
    """The netlist with the gates of M1 and M2 moved to the new ports gate_p and gate_n of subckt aaf,
    and its transistors by name"""
    lines, transistors, ports, inside, cut = [], {}, None, False, {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "aaf":
            inside, ports = True, tuple(word.lower() for word in words[2:])
            line = " ".join([*words, *GATES])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5:
            if keyword in ("xm1", "xm2"):
                cut[keyword] = words[2]
                words[2] = GATES[keyword == "xm2"]
                line = " ".join(words)
            if words[5].lower() in (NMOS, PMOS):
                transistors[keyword[1:].upper()] = words[5].lower()
        lines.append(line)
    if ports is None:
        raise AgreementError(f"netlist {path} holds no subckt aaf")
    if ports != PORTS:
        raise AgreementError(f"subckt aaf of {path} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    for name in ("xm1", "xm2"):
        if name not in cut:
            raise AgreementError(f"the gate cut finds no instance {name[1:].upper()} in subckt aaf of {path}")
    return "\n".join(lines) + "\n", transistors


def spice_number(text):
    """A SPICE value such as 404.88u or '2', in SI units"""
    text = text.strip("'\"").lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def netlist_geometry(text, path):
    """W and L in um and the finger count of every device of subckt aaf, by name

    A transistor's fingers are ng times m, a capacitor's are its m, and the segments of a resistor, written
    as NAME_0, NAME_1 and so on, are one device with a finger a segment.
    """
    result, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "aaf"
            continue
        if keyword == ".ends" or not inside or not keyword.startswith("x"):
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        name = words[0][1:].upper()
        try:
            width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
            fingers = spice_number(parameters.get("m", "1"))
            if model != "rppd":
                fingers *= spice_number(parameters.get("ng", "1"))
        except (KeyError, ValueError):
            raise AgreementError(f"netlist {path} gives {name} no readable w, l, ng and m: {line.strip()}") from None
        if model == "rppd":
            name = name.rsplit("_", 1)[0]
            if name in result:
                previous = result[name]
                if previous[:2] != (width, length):
                    raise AgreementError(f"netlist {path} gives the segments of {name} unequal sizes")
                fingers += previous[2]
        result[name] = (width, length, round(fingers))
    return result


def geometry(netlist, sizing):
    """Every device of the netlist and of the sizing, compared"""
    return [Geometry(name, netlist.get(name), sizing.get(name)) for name in sorted(netlist.keys() | sizing.keys())]


def read_netlist(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise AgreementError(f"netlist {path} not found; build it with make netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AgreementError(f"netlist {path} cannot be read: {error}") from None
    netlist, transistors = cut_gates(text, path)
    needed = [*DEVICES, *(leg for _, legs in LEGS.values() for leg in legs)]
    missing = [name for name in needed if name not in transistors]
    if missing:
        raise AgreementError(f"subckt aaf of {path} holds no transistor {', '.join(missing)}")
    return netlist, {name: transistors[name] for name in needed}, netlist_geometry(text, path)


# testbench

def instance(name, model):
    return f"@n.xdut.x{name.lower()}.n{model}"


def nodeset(sized, vdd):
    common = sized["output_cm_v"] - sized["vdd"] + vdd
    first = sized["vgs3"]
    voltages = {"voutp": common, "voutn": common, "vinp": common, "vinn": common, "xdut.o1p": first,
                "xdut.o1n": first, "xdut.cm1": first, "xdut.cm2": vdd - sized["vgs7"],
                "xdut.tail": vdd - sized["tail_vsd_v"]}
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in voltages.items())


def deck(point, transistors, nodes=None):
    """Operating point, noise and OTA gain of the cut netlist (aaf_cut.spice) at one point"""
    codes = {"trim_tail": point.trim_tail, "trim_icm": point.trim_icm}
    pins = " ".join("vdd" if codes[pin[:-1]] >> int(pin[-1]) & 1 else "0" for pin in PORTS[7:])
    lines = [
        f"* aaf agreement at {point.label}",
        f".lib cornerMOShv.lib mos_{point.corner}",
        f".lib cornerRES.lib res_{point.passive}",
        f".lib cornerCAP.lib cap_{point.passive}",
        ".include aaf_cut.spice",
        f".temp {point.temperature:g}",
        ".option num_threads=1",
        f"vdd vdd 0 {point.vdd}",
        f"iref ibias 0 {IREF * 1e6:g}u",
        f"xdut vdd 0 vinp vinn voutp voutn ibias {pins} {' '.join(GATES)} aaf",
        "vgatep gate_p vinp dc 0 ac 0",
        "vgaten gate_n vinn dc 0 ac 0",
        "iin vinn vinp dc 0 ac 1",
    ]

    # mixer branches, DC blocks and loads
    for side in ("p", "n"):
        lines += [f"rs{side} vin{side} s{side} {MIXER_OHM:g} noisy=0", f"cs{side} s{side} 0 {DC_BLOCK_F:g}",
                  f"cl{side} vout{side} 0 {LOAD_F * 1e12:g}p"]
    if nodes:
        lines.append(nodes)

    # The figures go to a file of their own, because ngspice writes its notes to stderr unbuffered and they
    # land inside the buffered prints of the log.
    lines += [".control", "set numdgt=10", "op", f"echo > {FIGURES_LOG}"]
    for name, model in transistors.items():
        figures = " ".join(f"{instance(name, model)}[{op}]" for _, op in DEVICE_FIGURES.values())
        lines.append(f"print {figures} >> {FIGURES_LOG}")

    # input noise, then the OTA gain with iin at zero
    lines += [
        f"noise v(voutp,voutn) iin lin {NOISE_POINTS} {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
        "setplot noise1",
        f"wrdata {NOISE_SPECTRUM} inoise_spectrum",
        "alter iin ac = 0",
        "alter vgatep ac = 0.5",
        "alter vgaten ac = -0.5",
        f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}",
        "let ota_gain = mag(v(voutp,voutn) / v(gate_p,gate_n))",
        f"print ota_gain >> {FIGURES_LOG}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# read-out

def read_log(path, names):
    """The printed value of each name in an ngspice log"""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise AgreementError(f"cannot read the log {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if equals and name in names:
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise AgreementError(f"{path} prints {name} as {value.strip()!r}") from None
            if not math.isfinite(number):
                raise AgreementError(f"{path} prints {name} as {number}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise AgreementError(f"{path} prints no {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''}")
    return found


def band_noise(path):
    """Per-node input-referred noise, rms over the band, from the differential spectrum that wrdata wrote"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"cannot read the noise spectrum {path}: {error}") from None
    if data.shape != (NOISE_POINTS, 2) or not np.all(np.isfinite(data)):
        raise AgreementError(f"noise spectrum {path} holds {data.shape[0]} rows of {data.shape[1]} "
                             f"finite columns, not {NOISE_POINTS} of 2")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.allclose(frequency[[0, -1]], NOISE_BAND_HZ, rtol=1e-6) and np.all(np.diff(frequency) > 0)):
        raise AgreementError(f"noise spectrum {path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                             f"not over the band")
    mean = np.trapezoid(density ** 2, frequency) / (frequency[-1] - frequency[0])
    return math.sqrt(2 * mean)


def summed(values, transistors, point):
    """ID, gm, gds and VGS of each compared device, with the legs of a mirror that its code turns on"""
    devices = {}
    for name in DEVICES:
        parts = [name]
        if name in LEGS:
            trim, legs = LEGS[name]
            parts += [leg for bit, leg in enumerate(legs) if point.code(trim) >> bit & 1]
        figures = {figure: sum(values[f"{instance(part, transistors[part])}[{op}]"] for part in parts)
                   for figure, (_, op) in DEVICE_FIGURES.items()}
        figures["vgs"] = values[f"{instance(name, transistors[name])}[vgs]"]
        devices[name] = figures
    return devices


def simulate(job):
    """One ngspice run in its own folder, with the figures read back from its log and noise spectrum"""
    run, netlist, text, transistors = job
    start = time.monotonic()
    try:
        shutil.rmtree(run.folder, ignore_errors=True)
        run.folder.mkdir(parents=True)
        (run.folder / "aaf_cut.spice").write_text(netlist)
        run_deck(run.folder, text, AgreementError)
        names = [f"{instance(name, model)}[{op}]" for name, model in transistors.items()
                 for _, op in DEVICE_FIGURES.values()]
        values = read_log(run.folder / FIGURES_LOG, names + ["ota_gain"])
        if transistors:
            run.devices = summed(values, transistors, run.point)
        run.gbw = SPOT_HZ * values["ota_gain"]
        run.noise = band_noise(run.folder / NOISE_SPECTRUM)
    except (AgreementError, OSError) as error:
        run.error = str(error)
    run.seconds = time.monotonic() - start
    return run


def sweep(netlist, transistors, grid, folder, sized, workers=None):
    """Every point's run, shared over a pool of workers, in the order of the grid"""
    jobs = [(Run(point, Path(folder) / "runs" / point.name), netlist,
             deck(point, transistors, nodeset(sized, point.vdd)), transistors) for point in grid]
    workers = min(workers or os.cpu_count() or 1, len(jobs))
    print(f"agreement: {len(jobs)} ngspice runs on {workers} workers", flush=True)
    done = {}
    with Pool(workers) as pool:
        for count, run in enumerate(pool.imap_unordered(simulate, jobs), 1):
            done[run.point] = run
            state = f"failed, {run.error}" if run.error else "done"
            print(f"agreement: run {count} of {len(jobs)} {state} in {run.seconds:.1f} s, {run.point.label}",
                  flush=True)
    return [done[point] for point in grid]


# judging

def comparisons(runs, predictions):
    result = []
    for run in runs:
        entry = predictions[run.point]
        for device in DEVICES:
            predicted = entry["devices"][PREDICTED.get(device, device)]
            for figure, (key, _) in DEVICE_FIGURES.items():
                simulated = run.devices[device][figure]
                result.append(Comparison(figure, device, run.point, predicted[key], simulated,
                                         *compare(predicted[key], simulated, BANDS[figure])))
        for figure, key, simulated in (("gbw", "gbw_hz", run.gbw), ("noise", "noise_a_rthz", run.noise)):
            result.append(Comparison(figure, "-", run.point, entry[key], simulated,
                                     *compare(entry[key], simulated, BANDS[figure])))
    return result


def judge(results, pending, pending_path, shapes=()):
    """Print every miss, then the rows that the pending list lacks or holds in vain; true when there are none"""
    misses = [item for item in results if not item.within]
    for item in misses:
        print(f"agreement: miss {item.figure} of {item.device} at {item.point.label}: {item.values()}, "
              f"{BANDS[item.figure].format(item.difference)} outside ±{BANDS[item.figure]}")
    wrong = [item for item in shapes if not item.within]
    missed = {item.row for item in misses} | {item.row for item in wrong}
    # rows of other comparisons, such as agreement:closed:..., belong to their own tests
    listed = {key for key in pending if key.startswith("agreement:") and key.split(":")[1] in (*BANDS, "geometry")}
    for row in sorted(missed - listed):
        shape = [item for item in wrong if item.row == row]
        if shape:
            text = shape[0].values()
        else:
            worst = max((item for item in misses if item.row == row), key=lambda item: abs(item.difference))
            text = f"{worst.values()} at {worst.point.label}"
        print(f"agreement: FAIL {row} misses and is not listed in {pending_path}; its row would read '{row}  {text}'")
    for row in sorted(listed - missed):
        print(f"agreement: FAIL {row} is listed in {pending_path} but no longer misses; remove the row")
    print(f"agreement: {len(shapes)} devices compared with the sizing, {len(wrong)} of them differ; "
          f"{len(results)} comparisons, {len(misses)} misses; {len(missed)} rows, {len(missed & listed)} of them listed")
    return missed == listed


# reports

def point_text(point):
    return (f"{point.corner}/{point.passive} {point.vdd:.1f}V {point.temperature:g}C "
            f"codes {point.trim_tail}/{point.trim_icm}")


def write_csv(path, results):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("figure", "device", "point", "unit", "predicted", "simulated", "difference", "band", "verdict",
                         "row"))
        for item in results:
            band = BANDS[item.figure]
            scale, unit = UNITS[item.figure]
            difference = f"{item.difference * 100:+.3f} %" if band.relative else f"{item.difference * 1e3:+.3f} mV"
            writer.writerow((item.figure, item.device, point_text(item.point), unit, f"{item.predicted * scale:.6g}",
                             f"{item.simulated * scale:.6g}", difference, f"±{band}",
                             "pass" if item.within else "miss", item.row))


def write_markdown(path, results, sources, seconds, workers, shapes=()):
    misses = [item for item in results if not item.within]
    wrong = [item for item in shapes if not item.within]
    lines = [
        "# Sizer agreement",
        "",
        f"This file is generated by `{COMMAND}` (`make agreement`) from `{sources[0]}` and `{sources[1]}`. "
        "Do not edit it.",
        "",
        f"The schematic was simulated at {len({item.point for item in results})} points, one ngspice run each, "
        f"in {seconds[0]:.1f} s wall and {seconds[1]:.1f} s CPU on {workers} workers. "
        f"Of {len(results)} comparisons, {len(misses)} fall outside their band. "
        "A relative difference is the prediction over the simulation, less one. "
        f"Before the runs, W, L and fingers of {len(shapes)} devices were compared with the sizing file, "
        f"and {len(wrong)} differ.",
        "",
        "| Figure | Band | Comparisons | Misses | Worst difference | Device | Point |",
        "|---|---|---|---|---|---|---|",
    ]
    for figure, band in BANDS.items():
        items = [item for item in results if item.figure == figure]
        if not items:
            continue
        worst = max(items, key=lambda item: abs(item.difference))
        lines.append(f"| {figure} | ±{band} | {len(items)} | {sum(not item.within for item in items)} | "
                     f"{band.format(worst.difference)} | {worst.device} | {worst.point.label} |")
    if wrong:
        lines += ["", "## Devices that differ from the sizing", "", "| Row | Netlist and sizing |", "|---|---|"]
        lines += [f"| `{item.row}` | {item.values()} |" for item in wrong]
    if misses:
        lines += ["", "## Misses", "",
                  "| Row | Point | Predicted | Simulated | Difference |", "|---|---|---|---|---|"]
        for item in misses:
            scale, unit = UNITS[item.figure]
            lines.append(f"| `{item.row}` | {item.point.label} | {item.predicted * scale:.4g} {unit} | "
                         f"{item.simulated * scale:.4g} {unit} | {BANDS[item.figure].format(item.difference)} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulates the filter schematic at the sizer's agreement points "
                                                 "and compares the device figures, GBW and noise with the predictions.")
    parser.add_argument("netlist", help="filter netlist, such as build/netlist/aaf.spice")
    parser.add_argument("predictions", help="predicted points, such as build/sizing/aaf_points.json")
    parser.add_argument("pending", help="pending list, such as signoff/pending")
    parser.add_argument("output", help="folder for the runs and reports, such as build/agreement")
    parser.add_argument("--sizing", help="sizing file for the .nodeset voltages; by default aaf.json beside "
                                         "the predictions")
    args = parser.parse_args(argv)
    start, cpu_start = time.monotonic(), cpu_seconds()
    output = Path(args.output)

    # remove stale reports before anything can fail
    for name in ("agreement.csv", "agreement.md"):
        (output / name).unlink(missing_ok=True)
    try:
        predictions = read_predictions(args.predictions)
        netlist, transistors, drawn = read_netlist(args.netlist)
        sizing = args.sizing or Path(args.predictions).with_name("aaf.json")
        sized = read_sizing(sizing)
        shapes = geometry(drawn, sized_geometry(sizing))
        pending = read_pending(args.pending)

        # geometry first, so that a writer's error is a miss of its own
        for item in shapes:
            if not item.within:
                print(f"agreement: miss geometry of {item.device}: {item.values()}")
        output.mkdir(parents=True, exist_ok=True)
        runs = sweep(netlist, transistors, list(predictions), output, sized)
    except AgreementError as error:
        print(f"agreement: {error}")
        print("agreement: FAIL")
        return 1

    # a run that failed leaves its point unjudged
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"agreement: FAIL run at {run.point.label}: {run.error}")
    if failed:
        print("agreement: FAIL")
        return 1

    results = comparisons(runs, predictions)
    seconds = (time.monotonic() - start, cpu_seconds() - cpu_start)
    write_csv(output / "agreement.csv", results)
    write_markdown(output / "agreement.md", results, (args.netlist, args.predictions), seconds,
                   min(os.cpu_count() or 1, len(runs)), shapes)
    print(f"agreement: wrote {output / 'agreement.md'} and {output / 'agreement.csv'}")

    # judge against the pending list
    passed = judge(results, pending, args.pending, shapes)
    print(f"agreement: {len(runs)} runs in {seconds[0]:.1f} s wall and {seconds[1]:.1f} s CPU")
    print("agreement: PASS" if passed else "agreement: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
