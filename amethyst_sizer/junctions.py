"""Drain junction capacitance"""

import argparse
import json
import math
import numbers
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from amethyst_sizer.tables import CORNERS, DEVICES, KIT, TEMPERATURES, TableError, read_raw
from amethyst_sizer.measure import kit_folder as shared_kit_folder
from amethyst_sizer.measure import measured_temperature, one_of, read_report, run_deck, whole
from amethyst_sizer.measure import positive as shared_positive

FORMAT = "amethyst-junctions-1"
MODEL_LIBRARY = "sg13g2_moshv_mod.lib"
COEFFICIENTS = ("carea", "cperim", "cgate", "cfinger")
UNITS = {"carea": "F/um^2", "cperim": "F/um", "cgate": "F/um", "cfinger": "F"}
SIGNED = ("cgate", "cfinger")
FORM = "C = carea*AD + cperim*PD + cgate*W + cfinger*ng"
VOLTAGE_STEP = 0.05
MAX_REVERSE_V = 3.6
REVERSE_V = np.round(np.arange(0, round(MAX_REVERSE_V / VOLTAGE_STEP) + 1) * VOLTAGE_STEP, 6)
TOLERANCE = 1e-3

# Geometries are w in um, ng and L in um. The 1 um device has fingers under wmin, so the fit covers the kit's clamp.
GEOMETRIES = (
    (2.0, 1, 0.5), (10.0, 1, 0.5), (50.0, 1, 0.5),
    (4.0, 2, 0.5), (20.0, 2, 0.5), (50.0, 2, 0.5),
    (3.0, 3, 0.5), (30.0, 3, 0.5),
    (40.0, 8, 0.5), (20.0, 10, 0.5), (50.0, 10, 0.5), (1.0, 10, 0.5),
    (10.0, 1, 2.0), (20.0, 2, 2.0), (30.0, 3, 2.0), (50.0, 10, 2.0),
)

# Drain area and perimeter of the kit subcircuits when ad is not given, for odd and even ng. The build stops if
# the kit's text differs, because drain_geometry codes exactly these.
ODD_TEST = "floor(floor(ng/2+0.501)*2+0.001) != ng"
EXPRESSIONS = {
    "ad": ("max(w/ng,wmin)*(z1+((ng-1)/2)*z2)", "max(w/ng,wmin)*z2/2*ng"),
    "pd": ("2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)", "(max(w/ng,wmin)+z2)*ng"),
}
LAYOUT_PARAMETERS = ("z1", "z2", "wmin")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class JunctionError(ValueError):
    pass


def kit_folder():
    return shared_kit_folder(JunctionError)


def run_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C"


# kit subcircuit text

def spice_number(text):
    """A SPICE figure such as 0.34e-6 or 0.34u"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match or (match.group(2) and match.group(2)[0] not in SUFFIXES):
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * (SUFFIXES[match.group(2)[0]] if match.group(2) else 1.0)


def layout_rules(text, device, where=MODEL_LIBRARY):
    """z1, z2 and wmin in um of a kit subcircuit, after checking its drain area and perimeter formulas"""
    check_device(device)
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{device}\s", line.strip() + " ", re.IGNORECASE)), None)
    if start is None:
        raise JunctionError(f"{where} holds no .subckt {device}")
    end = next((n for n in range(start, len(lines)) if lines[n].strip().lower().startswith(".ends")), None)
    if end is None:
        raise JunctionError(f"{where} never ends .subckt {device}")

    # read the defaults of the header and its continuation lines
    header = lines[start].split()[1:]
    for line in lines[start + 1:end]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    defaults = dict(token.split("=", 1) for token in header if "=" in token)
    rules = {}
    for name in LAYOUT_PARAMETERS:
        try:
            value = spice_number(defaults[name]) * 1e6
        except KeyError:
            raise JunctionError(f"{where} .subckt {device} gives no {name}") from None
        except ValueError:
            raise JunctionError(f"{where} .subckt {device} gives {name}={defaults[name]}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise JunctionError(f"{where} .subckt {device} gives {name}={defaults[name]}, not a positive length")
        rules[f"{name}_um"] = value

    # check the formulas other than the pass-through ad='ad' and pd='pd'
    body = "\n".join(lines[start:end])
    if ODD_TEST not in body:
        raise JunctionError(f"{where} .subckt {device} no longer tells odd ng by {ODD_TEST}")
    for name, expected in EXPRESSIONS.items():
        found = {re.sub(r"\s", "", e) for e in re.findall(rf"\b{name}\s*=\s*'([^']*)'", body)} - {name}
        if found != set(expected):
            raise JunctionError(f"{where} .subckt {device} computes {name} as {' or '.join(sorted(found))}, "
                                f"not as {' or '.join(expected)}")
    return rules


def drain_geometry(w_um, ng, rules):
    """Drain area in um^2 and perimeter in um by the kit formulas"""
    finger = max(w_um / ng, rules["wmin_um"])
    z1, z2 = rules["z1_um"], rules["z2_um"]
    if ng % 2:
        half = (ng - 1) / 2
        return finger * (z1 + half * z2), 2 * (finger * (half + 1) + z1 + half * z2)
    return finger * z2 / 2 * ng, (finger + z2) * ng


def basis(geometries, rules):
    """Columns AD, PD, W and ng of the fitted form, one row a geometry"""

    # PSP splits PD into an STI edge and a gate edge as long as the effective width, which is 2*WOT a finger
    # narrower than w (60 nm in sg13_hv_nmos, none in sg13_hv_pmos), so a term per finger is fitted too.
    return np.array([(*drain_geometry(w, ng, rules), w, ng) for w, ng, _ in geometries], dtype=float)


# ngspice runs

def deck(device, corner, temperature, geometries, reverse_v=None):
    """ngspice deck of one run: every geometry on one drain, swept in reverse bias, or at one reverse_v"""
    check_device(device)
    check_corner(corner)

    # The PMOS drain goes below its grounded n-well, so the junction stays reverse biased.
    sign = 1 if device.endswith("nmos") else -1
    bias = 0.0 if reverse_v is None else check_voltage(reverse_v)
    lines = [
        f"* drain junction run: {device} {corner} {temperature} C",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temperature}",
        ".option num_threads=1",
        f"vd d 0 dc {sign * bias if bias else 0:.10g}",
    ]
    lines += [f"x{n} d 0 0 0 {device} w={w:.10g}u l={l:.10g}u ng={ng}" for n, (w, ng, l) in enumerate(geometries)]

    # save cjd of each instance
    saves = " ".join(f"@n.x{n}.n{device}[cjd]" for n in range(len(geometries)))
    lines += [".control", "set filetype=binary", f"save v(d) {saves}"]
    if reverse_v is None:
        lines.append(f"dc vd 0 {sign * MAX_REVERSE_V:g} {sign * VOLTAGE_STEP:g}")
    else:
        lines.append("op")
    lines += ["write run.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_raw(raw, device, count, voltages, path):
    """cjd of each instance, one row a voltage, after checking the drain voltages"""
    sign = 1 if device.endswith("nmos") else -1
    try:
        drain = sign * raw["v(d)"]
    except KeyError:
        raise JunctionError(f"{path} lacks v(d)") from None
    if drain.size != len(voltages) or np.abs(drain - voltages).max() > 1e-9:
        raise JunctionError(f"{path} holds drain voltages other than the {len(voltages)} of the deck")
    columns = []
    for n in range(count):
        key = f"@n.x{n}.n{device}[cjd]"
        if key not in raw:
            raise JunctionError(f"{path} lacks {key}")
        column = raw[key]
        if not np.all(np.isfinite(column)) or np.any(column <= 0):
            raise JunctionError(f"{path} gives {key} that is not positive and finite")
        columns.append(column)
    return np.column_stack(columns)


def measure(device, corner, temperature, geometries, folder, reverse_v=None):
    """Simulate one device, corner and temperature in its own folder and return cjd in F, one row a voltage"""
    raw = Path(folder) / "run.raw"
    raw.unlink(missing_ok=True)
    log = run_deck(folder, deck(device, corner, temperature, geometries, reverse_v), JunctionError)
    try:
        values = read_raw(raw)
    except TableError as error:
        raise JunctionError(f"{error}; see {log}") from None
    voltages = REVERSE_V if reverse_v is None else np.array([float(reverse_v)])
    return parse_raw(values, device, len(geometries), voltages, raw)


# fits

def fit(geometries, measured, rules):
    """Coefficients at each voltage node, one row a node, and the worst relative residual with its place"""
    columns = basis(geometries, rules)
    measured = np.asarray(measured, dtype=float)
    coefficients = np.array([np.linalg.lstsq(columns / row[:, None], np.ones_like(row), rcond=None)[0]
                             for row in measured])
    residuals = coefficients @ columns.T / measured - 1
    node, geometry = np.unravel_index(int(np.argmax(np.abs(residuals))), residuals.shape)
    return coefficients, float(residuals[node, geometry]), geometries[geometry], float(REVERSE_V[node])


def length_effect(geometries, measured):
    """Largest relative change of cjd between geometries that differ in L alone"""
    measured = np.asarray(measured, dtype=float)
    worst = 0.0
    for n, (w, ng, l) in enumerate(geometries):
        for m in range(n):
            if geometries[m][:2] == (w, ng) and geometries[m][2] != l:
                worst = max(worst, float(np.abs(measured[:, n] / measured[:, m] - 1).max()))
    return worst


def build(folder):
    """Measure both devices at every corner and temperature and write junctions.json"""
    folder = Path(folder)
    kit = kit_folder()
    output = folder / "junctions.json"
    output.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    # read the layout rules of the kit subcircuits
    library = kit / "models" / MODEL_LIBRARY
    try:
        text = library.read_text()
    except OSError as error:
        raise JunctionError(f"cannot read {library}: {error}") from None
    rules = {device: layout_rules(text, device, library) for device in DEVICES}
    for device in DEVICES:
        print(f"junctions: {device} z1 {rules[device]['z1_um']:g} um, z2 {rules[device]['z2_um']:g} um, "
              f"wmin {rules[device]['wmin_um']:g} um from {library}", flush=True)

    todo = [(device, corner, temperature) for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES]
    workers = min(len(todo), len(os.sched_getaffinity(0)))
    print(f"junctions: {len(todo)} ngspice runs on {workers} workers", flush=True)

    # run every set
    start = time.monotonic()
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(measure, *job, GEOMETRIES, folder / "runs" / run_name(*job)) for job in todo}
        measured = {}
        for job, future in futures.items():
            measured[job] = future.result()
            print(f"junctions: ngspice ran {folder / 'runs' / run_name(*job) / 'run.sp'}", flush=True)

    # fit and check each set
    report = {"format": FORMAT, "kit": KIT, "kit_folder": str(kit), "devices": list(DEVICES),
              "corners": list(CORNERS), "temperatures": list(TEMPERATURES), "reverse_v": REVERSE_V.tolist(),
              "form": FORM, "units": UNITS, "layout": rules,
              "geometries": [{"w_um": w, "ng": ng, "l_um": l} for w, ng, l in GEOMETRIES], "fits": {}}
    worst_overall, worst_length = 0.0, 0.0
    for job in todo:
        device, corner, temperature = job
        coefficients, worst, geometry, voltage = fit(GEOMETRIES, measured[job], rules[device])
        spread = length_effect(GEOMETRIES, measured[job])
        name = f"{device} {corner} {temperature} C"
        at_zero = ", ".join(f"{key} {value * 1e15:.5g} f{UNITS[key]}"
                            for key, value in zip(COEFFICIENTS, coefficients[0]))
        print(f"junctions: {name}: at 0 V {at_zero}; worst residual {worst:+.2e} at w {geometry[0]:g} um, "
              f"ng {geometry[1]}, l {geometry[2]:g} um, {voltage:g} V; L changes cjd by {spread:.1e}", flush=True)
        if spread > TOLERANCE:
            raise JunctionError(f"L changes cjd of {name} by {spread:.3%}, more than {TOLERANCE:.1%}, "
                                f"and the fitted form has no L")
        if abs(worst) > TOLERANCE:
            raise JunctionError(f"the {FORM} fit of {name} misses w {geometry[0]:g} um, ng {geometry[1]}, "
                                f"l {geometry[2]:g} um at {voltage:g} V by {worst:+.3%}, more than {TOLERANCE:.1%}")
        worst_overall = max(worst_overall, abs(worst))
        worst_length = max(worst_length, spread)
        report["fits"].setdefault(device, {}).setdefault(corner, {})[str(temperature)] = {
            **{key: coefficients[:, n].tolist() for n, key in enumerate(COEFFICIENTS)},
            "worst_residual": worst, "length_effect": spread}

    # write the report
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    report.update({"worst_residual": worst_overall, "length_effect": worst_length, "runs": len(todo),
                   "workers": workers, "wall_s": round(wall, 2), "cpu_s": round(cpu, 2)})
    output.write_text(json.dumps(report, indent=1) + "\n")
    print(f"junctions: worst residual {worst_overall:.2e} over every set, L changes cjd by at most "
          f"{worst_length:.1e}", flush=True)
    print(f"junctions: wrote {output} in {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
    return output


# input checks

def check_device(device):
    return one_of("device", device, DEVICES, JunctionError)


def check_corner(corner):
    return one_of("corner", corner, CORNERS, JunctionError)


def check_temperature(temperature):
    return measured_temperature(temperature, TEMPERATURES, JunctionError)


def check_voltage(reverse_v):
    if (isinstance(reverse_v, bool) or not isinstance(reverse_v, numbers.Real)
            or not math.isfinite(reverse_v)):
        raise JunctionError(f"reverse_v must be a finite number of volts, not {reverse_v!r}")
    if not 0 <= reverse_v <= MAX_REVERSE_V:
        raise JunctionError(f"reverse_v {reverse_v:g} V is outside the measured 0 to {MAX_REVERSE_V:g} V")
    return float(reverse_v)


def positive(name, value):
    return shared_positive(name, value, JunctionError)


def check_count(name, value):
    return whole(name, value, JunctionError)


def finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


class Junctions:
    """Fitted drain junction capacitance of a junctions.json"""

    def __init__(self, folder):
        path, data = read_report(folder, "junctions.json", FORMAT, "amethyst_sizer.junctions", JunctionError)
        self.path = path
        self.kit_folder = data.get("kit_folder")

        # check the voltage nodes
        nodes = data.get("reverse_v")
        if (not isinstance(nodes, list) or len(nodes) != len(REVERSE_V) or not all(finite(v) for v in nodes)
                or np.abs(np.array(nodes, dtype=float) - REVERSE_V).max() > 1e-9):
            raise JunctionError(f"{path} was not measured at the {len(REVERSE_V)} reverse voltages "
                                f"0, {VOLTAGE_STEP:g}, ... {MAX_REVERSE_V:g} V")
        self.reverse_v = REVERSE_V

        self.rules = {device: self._read_rules(data, device) for device in DEVICES}
        self.fits = {device: self._read_fits(data, device) for device in DEVICES}

    def _read_rules(self, data, device):
        try:
            entry = data["layout"][device]
            values = {f"{name}_um": entry[f"{name}_um"] for name in LAYOUT_PARAMETERS}
        except (KeyError, TypeError):
            raise JunctionError(f"{self.path} lacks the {device} layout rules") from None
        for key, value in values.items():
            if not finite(value) or value <= 0:
                raise JunctionError(f"{self.path} holds {device} {key} = {value!r}")
        return {key: float(value) for key, value in values.items()}

    def _read_fits(self, data, device):
        fits = {}
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                try:
                    entry = data["fits"][device][corner][str(temperature)]
                    columns = [entry[key] for key in COEFFICIENTS]
                except (KeyError, TypeError):
                    raise JunctionError(f"{self.path} lacks the {device} fit of {corner} {temperature} C") from None
                for key, column in zip(COEFFICIENTS, columns):
                    if (not isinstance(column, list) or len(column) != len(REVERSE_V)
                            or not all(finite(v) and (key in SIGNED or v > 0) for v in column)):
                        raise JunctionError(f"{self.path} holds a bad {device} {key} at {corner} {temperature} C")
                fits[corner, temperature] = np.array(columns, dtype=float)
        return fits

    def drain_geometry(self, device, w_um, ng):
        """Drain area in um^2 and perimeter in um that the kit subcircuit gives"""
        device = check_device(device)
        return drain_geometry(positive("w_um", w_um), check_count("ng", ng), self.rules[device])

    def coefficients(self, device, corner, temperature, reverse_v):
        """Fitted coefficients by name in the units of UNITS, interpolated at reverse_v"""
        device = check_device(device)
        columns = self.fits[device][check_corner(corner), check_temperature(temperature)]
        voltage = check_voltage(reverse_v)
        return {key: float(np.interp(voltage, self.reverse_v, column)) for key, column in zip(COEFFICIENTS, columns)}

    def drain_capacitance(self, device, w_um, ng, corner, temperature, reverse_v):
        """Drain-bulk junction capacitance in F of a device of total width w_um in ng fingers"""
        area, perimeter = self.drain_geometry(device, w_um, ng)
        c = self.coefficients(device, corner, temperature, reverse_v)
        return c["carea"] * area + c["cperim"] * perimeter + c["cgate"] * float(w_um) + c["cfinger"] * int(ng)


def main():
    parser = argparse.ArgumentParser(description="Measures the drain junction capacitance of sg13_hv_nmos and "
                                                 "sg13_hv_pmos in ngspice and fits it to the drain geometry.")
    parser.add_argument("folder", help="output folder, such as build/junctions")
    args = parser.parse_args()
    try:
        build(args.folder)
    except JunctionError as error:
        sys.exit(f"junctions: {error}")


if __name__ == "__main__":
    main()
