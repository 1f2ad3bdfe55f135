"""Kit passives"""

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
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from amethyst_sizer.tables import KIT
from amethyst_sizer.measure import kit_folder as shared_kit_folder
from amethyst_sizer.measure import measured_temperature, one_of, read_report, run_deck, whole
from amethyst_sizer.measure import positive as shared_positive

FORMAT = "amethyst-passives-1"
CORNERS = ("typ", "wcs", "bcs")
TEMPERATURES = (-40, 27, 125)
DEVICES = ("rppd", "cmim")
LIBRARIES = {"rppd": ("cornerRES.lib", "res"), "cmim": ("cornerCAP.lib", "cap")}
COEFFICIENTS = {"rppd": ("rsh", "dw", "rend"), "cmim": ("carea", "cperim")}
UNITS = {"rsh": "ohm/sq", "dw": "um", "rend": "ohm*um", "carea": "F/um^2", "cperim": "F/um"}
FORMS = {"rppd": "R = rsh*l/(w + dw) + rend/w", "cmim": "C = carea*w*l + cperim*2*(w + l)"}
GEOMETRIES = {
    "rppd": tuple((w, l) for w in (0.5, 1.0, 2.0, 4.0) for l in (2.0, 10.0, 40.0)),
    "cmim": ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (40.0, 40.0), (70.0, 70.0), (10.0, 40.0)),
}
TEST_VOLTAGE = 0.01
FREQUENCY = 1e6
TOLERANCE = 1e-3

# Kit geometry, read from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json:
# "grid" 0.005 (line 17), rppd_minL and rppd_minW "0.50u" (lines 462, 464), rppd_maxL and rppd_maxW "1m"
# (lines 470, 472), cmim_minLW "1.14u" (line 869) and cmim_maxC "8p" (line 872). Its cmim_maxLW "1m" (line 870)
# binds nothing, so the largest cap_cmim side is the side of 8 pF by the PCell's own CbCapCalc
# (utility_functions.py): 1.5e-15*(s + 0.01)^2 + 4*40e-18*(s + 0.01) = 8e-12 gives s = 72.966 um,
# 72.965 um on the grid, under the 75 um side of the DRC rule MIM.g (5625 um^2 per device).
GRID_NM = 5
GRID_UM = GRID_NM / 1000
RPPD_MIN_W_UM = 0.5
RPPD_MAX_W_UM = 1000.0
RPPD_MIN_L_UM = 0.5
RPPD_MAX_L_UM = 1000.0
CMIM_MIN_SIDE_UM = 1.14
CMIM_MAX_C = 8e-12
CMIM_MAX_SIDE_UM = 72.965
MAX_SEGMENT_UM = 50.0

# slack of a grid test, in grid steps, so that a value read back from JSON still counts as on the grid
GRID_SLACK = 1e-6


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Extreme:
    value: float
    corner: str
    temperature: int


@dataclass(frozen=True)
class Extremes:
    least: Extreme
    greatest: Extreme


@dataclass(frozen=True)
class Resistor:
    """Equal straight rppd segments in series, valued at the corner and temperature they were chosen for"""
    w_um: float
    l_um: float
    segments: int
    value_ohm: float


@dataclass(frozen=True)
class Capacitor:
    """Equal square cap_cmim units in parallel, valued at the corner and temperature they were chosen for"""
    w_um: float
    l_um: float
    count: int
    value_f: float


def kit_folder():
    return shared_kit_folder(PassiveError)


def run_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C"


def deck(device, corner, temperature, geometries):
    """ngspice deck of one run: every geometry on its own source"""
    if device not in DEVICES:
        raise PassiveError(f"unknown passive device {device!r}; the devices are {', '.join(DEVICES)}")
    check_corner(corner)
    library, prefix = LIBRARIES[device]
    lines = [
        f"* {device} run: {corner} {temperature} C",
        f".lib {library} {prefix}_{corner}",
        f".temp {temperature}",
        ".option num_threads=1",
    ]

    # add a source per geometry
    for n, (w, l) in enumerate(geometries):
        if device == "rppd":
            lines += [f"v{n} p{n} 0 dc {TEST_VOLTAGE:g}", f"x{n} p{n} 0 0 rppd w={w:.10g}u l={l:.10g}u b=0"]
        else:
            lines += [f"v{n} p{n} 0 dc 0 ac 1", f"x{n} p{n} 0 cap_cmim w={w:.10g}u l={l:.10g}u"]

    # measure and print each figure
    lines += [".control", "set numdgt=12"]
    if device == "rppd":
        lines.append("op")
        lines += [f"let rppd_{n} = -{TEST_VOLTAGE:g}/i(v{n})" for n in range(len(geometries))]
    else:
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines += [f"let cmim_{n} = -imag(i(v{n}))/(2*pi*{FREQUENCY:g})" for n in range(len(geometries))]
    lines += [f"print {device}_{n}" for n in range(len(geometries))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text, device, count, path):
    """Figures that a run printed, in geometry order"""
    printed = {}
    for line in text.splitlines():
        if not line.startswith(f"{device}_"):
            continue
        match = re.fullmatch(rf"{device}_(\d+) = (\S+)", line.strip())
        if not match:
            raise PassiveError(f"{path} holds an unparsed line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PassiveError(f"{path} holds an unparsed line: {line.strip()!r}") from None
        if match.group(1) in printed:
            raise PassiveError(f"{path} prints {device}_{match.group(1)} twice")
        printed[match.group(1)] = value

    values = []
    for n in range(count):
        if str(n) not in printed:
            raise PassiveError(f"{path} lacks {device}_{n}")
        value = printed[str(n)]
        if not math.isfinite(value) or value <= 0:
            raise PassiveError(f"{path} gives {device}_{n} = {value}, not a positive finite figure")
        values.append(value)
    if len(printed) != count:
        raise PassiveError(f"{path} prints {len(printed)} figures of {device}, not {count}")
    return values


def measure(device, corner, temperature, geometries, folder):
    """Simulate one device, corner and temperature in its own folder"""
    log = run_deck(folder, deck(device, corner, temperature, geometries), PassiveError)
    return parse_log(log.read_text(errors="replace"), device, len(geometries), log)


def model(device, coefficients, w, l):
    if device == "rppd":
        rsh, dw, rend = coefficients
        return rsh * l / (w + dw) + rend / w
    carea, cperim = coefficients
    return carea * w * l + cperim * 2 * (w + l)


def fit(device, geometries, measured):
    """Coefficients of the model form and the worst relative residual"""
    w, l = np.array(geometries, dtype=float).T
    measured = np.asarray(measured, dtype=float)

    # fit capacitance linearly
    if device == "cmim":
        basis = np.column_stack([w * l, 2 * (w + l)]) / measured[:, None]
        coefficients = np.linalg.lstsq(basis, np.ones_like(measured), rcond=None)[0]

    else:

        # start resistance from dw of zero
        basis = np.column_stack([l / w, 1 / w]) / measured[:, None]
        rsh, rend = np.linalg.lstsq(basis, np.ones_like(measured), rcond=None)[0]

        # The kit widens the drawn width twice, by 6 nm in the subcircuit and by xw again in r3_cmc,
        # so dw is fitted rather than read off either place.
        solution = least_squares(lambda x: model(device, x, w, l) / measured - 1, [rsh, 0.0, rend],
                                 x_scale=[rsh, 0.01, max(abs(rend), 1.0)], xtol=1e-15, ftol=1e-15, gtol=1e-15)
        coefficients = solution.x

    residuals = model(device, coefficients, w, l) / measured - 1
    worst = int(np.argmax(np.abs(residuals)))
    return [float(c) for c in coefficients], float(residuals[worst]), geometries[worst]


def build(folder):
    """Measure both devices at every corner and temperature and write passives.json"""
    folder = Path(folder)
    kit = kit_folder()
    output = folder / "passives.json"
    output.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    todo = [(device, corner, temperature) for device in DEVICES for corner in CORNERS for temperature in TEMPERATURES]
    workers = min(len(todo), len(os.sched_getaffinity(0)))
    print(f"passives: {len(todo)} ngspice runs on {workers} workers", flush=True)

    # run every set
    start = time.monotonic()
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(measure, *job, GEOMETRIES[job[0]], folder / "runs" / run_name(*job))
                   for job in todo}
        measured = {}
        for job, future in futures.items():
            measured[job] = future.result()
            print(f"passives: ngspice ran {folder / 'runs' / run_name(*job) / 'run.sp'}", flush=True)

    # fit and check each set
    report = {"format": FORMAT, "kit": KIT, "kit_folder": str(kit),
              "corners": list(CORNERS), "temperatures": list(TEMPERATURES)}
    for device in DEVICES:
        fits = {}
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                values = measured[(device, corner, temperature)]
                coefficients, worst, geometry = fit(device, GEOMETRIES[device], values)
                name = f"{device} {corner} {temperature} C"
                print(f"passives: {name}: " + ", ".join(
                    f"{key} {value:.6g} {UNITS[key]}" for key, value in zip(COEFFICIENTS[device], coefficients))
                    + f", worst residual {worst:+.2e} at w {geometry[0]:g} um, l {geometry[1]:g} um", flush=True)
                if abs(worst) > TOLERANCE:
                    raise PassiveError(f"the {FORMS[device]} fit of {name} misses w {geometry[0]:g} um, "
                                       f"l {geometry[1]:g} um by {worst:+.3%}, more than {TOLERANCE:.1%}")
                fits.setdefault(corner, {})[str(temperature)] = {
                    **dict(zip(COEFFICIENTS[device], coefficients)), "worst_residual": worst, "measured": values}
        report[device] = {"form": FORMS[device], "library": LIBRARIES[device][0],
                          "units": {key: UNITS[key] for key in COEFFICIENTS[device]},
                          "geometries_um": [list(g) for g in GEOMETRIES[device]], "fits": fits}

    # write the report
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    report.update({"runs": len(todo), "workers": workers, "wall_s": round(wall, 2), "cpu_s": round(cpu, 2)})
    output.write_text(json.dumps(report, indent=1) + "\n")
    print(f"passives: wrote {output} in {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)
    return output


def check_corner(corner):
    return one_of("corner", corner, CORNERS, PassiveError)


def check_temperature(temperature):
    return measured_temperature(temperature, TEMPERATURES, PassiveError)


def positive(name, value):
    return shared_positive(name, value, PassiveError)


def grid_steps(name, value):
    """Whole grid steps of a length in um that must lie on the kit's grid"""
    steps = round(value / GRID_UM)
    if abs(value / GRID_UM - steps) > GRID_SLACK:
        raise PassiveError(f"{name} {value:.10g} um is off the kit's {GRID_UM:g} um grid")
    return steps


def on_grid(steps):
    return steps * GRID_NM / 1000


def check_count(name, value):
    return whole(name, value, PassiveError)


def check_range(name, value, least, greatest):
    """A length in um within the PCell's limits and on the grid"""
    value = positive(name, value)
    if value < least - GRID_UM * GRID_SLACK:
        raise PassiveError(f"{name} {value:.10g} um is under the PCell's minimum of {least:g} um")
    if value > greatest + GRID_UM * GRID_SLACK:
        raise PassiveError(f"{name} {value:.10g} um is over the PCell's maximum of {greatest:g} um")
    return on_grid(grid_steps(name, value))


def limit_steps(name, value, least, greatest):
    """Grid steps of a caller's upper limit in um, held to the PCell's maximum"""
    value = positive(name, value)
    if value < least:
        raise PassiveError(f"{name} {value:g} um is under the PCell's minimum of {least:g} um")

    # a limit off the grid rounds down, so that no rounded length passes it
    return math.floor(min(value, greatest) / GRID_UM + GRID_SLACK)


def extremes(values):
    """Least and greatest of figures keyed by corner and temperature"""
    if not values:
        raise PassiveError("no figures to compare")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return Extremes(Extreme(values[least], *least), Extreme(values[greatest], *greatest))


class Passives:
    """Fitted rppd and cap_cmim figures of a passives.json"""

    def __init__(self, folder):
        path, data = read_report(folder, "passives.json", FORMAT, "amethyst_sizer.passives", PassiveError)
        self.path = path
        self.kit_folder = data.get("kit_folder")
        self.fits = {device: self._read_fits(data, device) for device in DEVICES}

    def _read_fits(self, data, device):
        fits = {}
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                try:
                    entry = data[device]["fits"][corner][str(temperature)]
                    values = [entry[key] for key in COEFFICIENTS[device]]
                except (KeyError, TypeError):
                    raise PassiveError(f"{self.path} lacks the {device} fit of {corner} {temperature} C") from None
                for key, value in zip(COEFFICIENTS[device], values):
                    if (isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value)
                            or (key != "dw" and value <= 0)):
                        raise PassiveError(f"{self.path} holds {device} {key} = {value!r} at {corner} {temperature} C")
                fits[corner, temperature] = tuple(float(v) for v in values)
        return fits

    def corners(self):
        return CORNERS

    def temperatures(self):
        return TEMPERATURES

    def coefficients(self, device, corner, temperature):
        """Fitted coefficients by name, in the units of UNITS"""
        if device not in DEVICES:
            raise PassiveError(f"unknown passive device {device!r}; the devices are {', '.join(DEVICES)}")
        values = self.fits[device][check_corner(corner), check_temperature(temperature)]
        return dict(zip(COEFFICIENTS[device], values))

    def rppd(self, w, l, corner, temperature):
        """Ohms of one straight rppd segment, w and l in um"""
        w, l = positive("rppd w", w), positive("rppd l", l)
        rsh, dw, rend = self.fits["rppd"][check_corner(corner), check_temperature(temperature)]
        if w + dw <= 0:
            raise PassiveError(f"rppd w {w:g} um is narrower than the kit's width offset {-dw:g} um")
        return model("rppd", (rsh, dw, rend), w, l)

    def rppd_length(self, resistance, w, corner="typ", temperature=27):
        """Length in um of one straight rppd segment of that resistance"""
        resistance, w = positive("rppd resistance", resistance), positive("rppd w", w)
        rsh, dw, rend = self.fits["rppd"][check_corner(corner), check_temperature(temperature)]
        if w + dw <= 0:
            raise PassiveError(f"rppd w {w:g} um is narrower than the kit's width offset {-dw:g} um")
        length = (resistance - rend / w) * (w + dw) / rsh
        if length <= 0:
            raise PassiveError(f"{resistance:g} ohm is no more than the {rend / w:g} ohm heads "
                               f"of a {w:g} um wide rppd segment at {corner} {temperature} C")
        return length

    def cmim(self, w, l, corner, temperature):
        """Farads of one cap_cmim, w and l in um"""
        w, l = positive("cmim w", w), positive("cmim l", l)
        coefficients = self.fits["cmim"][check_corner(corner), check_temperature(temperature)]
        return model("cmim", coefficients, w, l)

    def cmim_side(self, capacitance, corner="typ", temperature=27):
        """Side in um of a square cap_cmim of that capacitance"""
        capacitance = positive("cmim capacitance", capacitance)
        carea, cperim = self.fits["cmim"][check_corner(corner), check_temperature(temperature)]

        # solve the quadratic stably
        return capacitance / (2 * cperim + math.sqrt(4 * cperim ** 2 + carea * capacitance))

    def resistor(self, resistance, w, corner="typ", temperature=27, max_segment_um=MAX_SEGMENT_UM):
        """Fewest equal straight rppd segments of width w in um, each no longer than max_segment_um, in series"""
        resistance = positive("rppd resistance", resistance)
        w = check_range("rppd w", w, RPPD_MIN_W_UM, RPPD_MAX_W_UM)
        longest = on_grid(limit_steps("max_segment_um", max_segment_um, RPPD_MIN_L_UM, RPPD_MAX_L_UM))
        rsh, dw, rend = self.fits["rppd"][check_corner(corner), check_temperature(temperature)]

        # The segments are joined head to head, so each one carries its own heads: rend/w of the fit is both
        # contact heads of one rppd instance (r3_cmc rc = 35e-6/w at each end, c1 = c2 = 1 in resistors_mod.lib).
        heads = rend / w
        if resistance <= heads:
            raise PassiveError(f"rppd resistance {resistance:g} ohm is no more than the {heads:g} ohm heads "
                               f"of one {w:g} um wide segment at {corner} {temperature} C")

        # take the fewest segments that the longest one allows
        most = model("rppd", (rsh, dw, rend), w, longest)
        segments = max(1, math.ceil(resistance / most * (1 - 1e-12)))
        length = (resistance / segments - heads) * (w + dw) / rsh
        l = on_grid(math.floor(length / GRID_UM + 0.5))
        if l < RPPD_MIN_L_UM:
            raise PassiveError(f"rppd resistance {resistance:g} ohm needs {segments} segments of at most "
                               f"{longest:g} um at w {w:g} um, each {length:.3g} um long, under the PCell's "
                               f"minimum length of {RPPD_MIN_L_UM:g} um")
        return Resistor(w, l, segments, segments * model("rppd", (rsh, dw, rend), w, l))

    def resistance(self, resistor, corner, temperature):
        """Ohms of a Resistor at a corner and temperature"""
        if not isinstance(resistor, Resistor):
            raise PassiveError(f"rppd resistor must be a Resistor, not {type(resistor).__name__}")
        w = check_range("rppd w", resistor.w_um, RPPD_MIN_W_UM, RPPD_MAX_W_UM)
        l = check_range("rppd l", resistor.l_um, RPPD_MIN_L_UM, RPPD_MAX_L_UM)
        return check_count("rppd segments", resistor.segments) * self.rppd(w, l, corner, temperature)

    def capacitor(self, capacitance, corner="typ", temperature=27, max_side_um=CMIM_MAX_SIDE_UM, units=None):
        """Fewest equal square cap_cmim units, each side no more than max_side_um, in parallel, or as many as units
        asks where that is no fewer"""
        capacitance = positive("cmim capacitance", capacitance)
        largest = on_grid(limit_steps("max_side_um", max_side_um, CMIM_MIN_SIDE_UM, CMIM_MAX_SIDE_UM))
        coefficients = self.fits["cmim"][check_corner(corner), check_temperature(temperature)]
        least = model("cmim", coefficients, CMIM_MIN_SIDE_UM, CMIM_MIN_SIDE_UM)
        if capacitance < least:
            raise PassiveError(f"cmim capacitance {capacitance:g} F is under the {least:g} F of the smallest "
                               f"unit, {CMIM_MIN_SIDE_UM:g} um square, at {corner} {temperature} C")

        # take the fewest units that the largest one allows
        most = model("cmim", coefficients, largest, largest)
        count = max(1, math.ceil(capacitance / most * (1 - 1e-12)))
        if units is not None:
            if check_count("cmim units", units) < count:
                raise PassiveError(f"cmim capacitance {capacitance:g} F needs at least {count} units of at most "
                                   f"{largest:g} um square, more than the {units} asked")
            count = units
        side = self.cmim_side(capacitance / count, corner, temperature)
        side_um = on_grid(math.floor(side / GRID_UM + 0.5))
        if side_um < CMIM_MIN_SIDE_UM:
            raise PassiveError(f"cmim capacitance {capacitance:g} F needs {count} units of at most {largest:g} um "
                               f"square, each {side:.3g} um square, under the PCell's minimum side of "
                               f"{CMIM_MIN_SIDE_UM:g} um")
        return Capacitor(side_um, side_um, count, count * model("cmim", coefficients, side_um, side_um))

    def capacitance(self, capacitor, corner, temperature):
        """Farads of a Capacitor at a corner and temperature"""
        if not isinstance(capacitor, Capacitor):
            raise PassiveError(f"cmim capacitor must be a Capacitor, not {type(capacitor).__name__}")
        w = check_range("cmim w", capacitor.w_um, CMIM_MIN_SIDE_UM, CMIM_MAX_SIDE_UM)
        l = check_range("cmim l", capacitor.l_um, CMIM_MIN_SIDE_UM, CMIM_MAX_SIDE_UM)
        return check_count("cmim count", capacitor.count) * self.cmim(w, l, corner, temperature)

    def rppd_extremes(self, w, l):
        """Least and greatest resistance of a segment over corners and temperatures"""
        return extremes({(c, t): self.rppd(w, l, c, t) for c in CORNERS for t in TEMPERATURES})

    def cmim_extremes(self, w, l):
        """Least and greatest capacitance over corners and temperatures"""
        return extremes({(c, t): self.cmim(w, l, c, t) for c in CORNERS for t in TEMPERATURES})


def main():
    parser = argparse.ArgumentParser(description="Measures the kit's rppd and cap_cmim in ngspice and fits them.")
    parser.add_argument("folder", help="output folder, such as build/passives")
    args = parser.parse_args()
    try:
        build(args.folder)
    except PassiveError as error:
        sys.exit(f"passives: {error}")


if __name__ == "__main__":
    main()
