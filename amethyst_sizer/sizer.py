"""Worst-case sizer of the filter"""

import argparse
import json
import math
import multiprocessing
import os
import resource
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from amethyst_sizer import equations, model
from amethyst_sizer.equations import BOLTZMANN, EquationError
from amethyst_sizer.junctions import JunctionError, Junctions
from amethyst_sizer.lookup import Tables
from amethyst_sizer.model import NMOS, PMOS, Circuit, Conditions, Device, ModelError, Point, Slices, Trim
from amethyst_sizer.passives import PassiveError, Passives, Resistor
from amethyst_sizer.tables import TableError

FORMAT = "amethyst-sizing-1"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40, 27, 125)
CODES = (0, 3)
ROWS = ("gain_dc", "zin", "noise", "pm_dm", "pm_cm", "f3db", "idd")
UNPREDICTED = {
    "startup": "judged by the start-up bench; the sizer has no large-signal model",
    "psrr": "a mismatch figure, judged by the Monte Carlo bench",
    "offset": "a mismatch figure, judged by the Monte Carlo bench",
    "area": "a layout figure, read from LVS",
}
NOISE_BAND = (1e5, 5.6e6)
SPOT_FREQUENCY = 5.6e6
GAIN_FREQUENCY = 1e3
WIDTH_GRID_UM = 0.01
MIN_FINGER_UM = 0.3
SLOW = {"corner": "ss", "temperature": 125, "trim_tail": 0}
DEVICE_NAMES = ("M1", "M3", "M5", "M7", "MR", "MT", "MCM", "MS")


class SizingError(ValueError):
    """A design or limits file that cannot be read, or a choice that cannot be made"""


@dataclass
class Failure:
    row: str
    where: str
    best: str

    def __str__(self):
        return f"row {self.row} fails at {self.where}: {self.best}"


class Infeasible(Exception):
    def __init__(self, failures):
        super().__init__("; ".join(str(f) for f in failures))
        self.failures = failures


# design and limits files

def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read {what} {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{what} {path} is not valid TOML: {error}") from None


def entry(table, key, where, kind=float, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{where} lacks {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str):
            raise SizingError(f"{where} gives {key} = {value!r}, not a name")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} gives {key} = {value!r}, not a number")
    if kind is int and value != int(value):
        raise SizingError(f"{where} gives {key} = {value!r}, not a whole number")
    if positive and value <= 0:
        raise SizingError(f"{where} gives {key} = {value!r}, which must be positive")
    return kind(value)


@dataclass
class Design:
    path: str
    iref: float
    rm_eff: float
    conversion_gain: float
    load: float
    nominal: Point
    devices: dict
    finger_width: float
    passives: dict
    ccm_ladder: list
    ratio_start: float
    margins: dict


def load_design(path):
    data = read_toml(path, "design file")
    where = f"design file {path}"
    try:
        conditions = data["conditions"]
        nominal = data["nominal"]
        devices = data["devices"]
    except KeyError as error:
        raise SizingError(f"{where} lacks its [{error.args[0]}] table") from None

    point = Point(entry(nominal, "corner", f"{where} [nominal]", str), entry(nominal, "vdd", f"{where} [nominal]"),
                  entry(nominal, "temperature", f"{where} [nominal]", int, positive=False),
                  entry(nominal, "trim_tail", f"{where} [nominal]", int, positive=False),
                  entry(nominal, "trim_icm", f"{where} [nominal]", int, positive=False))
    if point.corner not in CORNERS or point.trim_tail not in range(4) or point.trim_icm not in range(4):
        raise SizingError(f"{where} [nominal] names corner {point.corner!r} and codes "
                          f"{point.trim_tail}, {point.trim_icm}; corners are {', '.join(CORNERS)} and codes 0 to 3")

    parsed = {}
    for name in DEVICE_NAMES:
        spec = devices.get(name) if isinstance(devices, dict) else None
        at = f"{where} [devices.{name}]"
        if spec is None:
            raise SizingError(f"{where} lacks [devices.{name}]")
        if not isinstance(spec, dict):
            raise SizingError(f"{where} gives devices.{name} = {spec!r}, not a table")
        if name in ("M1", "M3", "M7", "MR"):
            parsed[name] = {"gm_id": entry(spec, "gm_id", at), "l": entry(spec, "l_um", at)}
        if name == "M1":
            parsed[name]["multiple"] = entry(spec, "finger_multiple", at, int)
        if name == "MR":
            parsed[name]["fingers"] = entry(spec, "fingers", at, int)
        if name in ("M5", "MT", "MCM"):
            expected = "M3" if name == "M5" else "MR"
            if spec.get("mirror_of") != expected:
                raise SizingError(f"{at} must give mirror_of = \"{expected}\"")
        if name == "M5":
            parsed[name] = {"l": entry(spec, "l_um", at)}
        if name == "MT":
            parsed[name] = {"step": entry(spec, "step", at)}
        if name == "MCM":
            parsed[name] = {"code0": entry(spec, "code0_ua", at) * 1e-6, "step": entry(spec, "step_ua", at) * 1e-6}
        if name == "MS":
            kind = entry(spec, "type", at, str)
            if kind not in (NMOS, PMOS):
                raise SizingError(f"{at} gives type {kind!r}; the devices are {NMOS} and {PMOS}")
            parsed[name] = {"type": kind, "w": entry(spec, "w_um", at), "l": entry(spec, "l_um", at),
                            "fingers": entry(spec, "fingers", at, int)}

    passives = data.get("passives", {})
    at = f"{where} [passives]"
    passive = {key: entry(passives, key, at) for key in
               ("rppd_width_um", "rz_width_um", "rcm_width_um", "rcm1_ohm", "rcm2_ohm", "rz_times_gm5")}
    search = data.get("search", {})
    ladder = search.get("ccm_ladder_pf")
    if (not isinstance(ladder, list) or not ladder
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in ladder)
            or sorted(ladder) != ladder):
        raise SizingError(f"{where} [search] ccm_ladder_pf must be a rising list of positive capacitances")
    margins = data.get("margins", {})
    margin = {key: entry(margins, key, f"{where} [margins]") for key in
              ("noise_fraction", "f3db_edge_fraction", "phase_deg", "gain_db", "zin_fraction", "idd_fraction",
               "headroom_v", "gate_noise_fraction", "slow_gbw_mhz")}
    return Design(str(path), entry(conditions, "iref_ua", f"{where} [conditions]") * 1e-6,
                  entry(conditions, "rm_eff_ohm", f"{where} [conditions]"),
                  entry(conditions, "conversion_gain", f"{where} [conditions]"),
                  entry(conditions, "load_pf", f"{where} [conditions]") * 1e-12,
                  point, parsed, entry(data.get("fingers", {}), "width_um", f"{where} [fingers]"),
                  passive, [v * 1e-12 for v in ladder],
                  entry(search, "second_stage_ratio_start", f"{where} [search]"), margin)


def load_limits(path):
    data = read_toml(path, "limits file")
    rows = {}
    for row in data.get("spec", []):
        if isinstance(row, dict) and "name" in row:
            rows[row["name"]] = row
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"limits file {path} has no row {missing[0]}")
    limits = {}
    for name, row in rows.items():
        low, high = row.get("min"), row.get("max")
        for value in (low, high):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise SizingError(f"limits file {path} gives row {name} a limit of {value!r}")
        if low is None and high is None:
            raise SizingError(f"limits file {path} gives row {name} no limit")
        if low is not None and high is not None and not low < high:
            raise SizingError(f"limits file {path} gives row {name} a min of {low} that is not under its max of {high}")
        limits[name] = {"min": low, "max": high, "unit": row.get("unit", ""), "at": row.get("at", {}),
                        "stretch": bool(row.get("stretch", False))}
    limits["other"] = [name for name in rows if name not in ROWS]

    # passive corner of each process corner
    passive = {}
    for corner in data.get("corner", []):
        process, res, cap = corner.get("process"), corner.get("res", "typ"), corner.get("cap", "typ")
        if res != cap:
            raise SizingError(f"limits file {path} pairs process {process} with res {res} and cap {cap}; "
                              "the sizer takes rppd and cap_cmim at one corner")
        if process in passive and passive[process] != res:
            raise SizingError(f"limits file {path} pairs process {process} with two passive corners")
        passive[process] = res
    limits["passive"] = {corner: passive.get(corner, "typ") for corner in CORNERS}
    return limits


# grid

def grid(limits):
    return [Point(c, v, t, a, b, limits["passive"][c])
            for c in CORNERS for v in SUPPLIES for t in TEMPERATURES for a in CODES for b in CODES]


def applies(limits, row, point):
    """Whether a row's own grid (its at table) holds this point's supply, temperature and codes"""
    at = limits[row]["at"]
    for key, value in (("vdd", point.vdd), ("temp", point.temperature),
                       ("trim_tail", point.trim_tail), ("trim_icm", point.trim_icm)):
        if key in at:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if key in ("vdd", "temp") and not any(abs(value - a) < 1e-9 for a in allowed):
                return False
            if key.startswith("trim") and value not in allowed:
                return False
    return True


# passives

class PassiveSet:
    """Kit geometry of every resistor and capacitor, valued at each corner and temperature"""

    def __init__(self, kit, geometry):
        self.kit = kit
        self.geometry = dict(geometry)
        self.cache = {}

    def value(self, name, corner, temperature):
        item = self.geometry[name]
        if isinstance(item, Resistor):
            return self.kit.resistance(item, corner, temperature)
        return self.kit.capacitance(item, corner, temperature)

    def __call__(self, corner, temperature):
        key = (corner, temperature)
        if key not in self.cache:
            self.cache[key] = {name: self.value(name, corner, temperature) for name in self.geometry}
        return self.cache[key]

    def replaced(self, **geometry):
        return PassiveSet(self.kit, {**self.geometry, **geometry})


# devices

def snap(width):
    return round(width / WIDTH_GRID_UM) * WIDTH_GRID_UM


def fingers_for(width, finger_width, multiple=1):
    """Finger count and finger width on the 10 nm grid for a total width in um"""
    count = max(1, math.ceil(width / finger_width / multiple - 1e-9)) * multiple
    finger = snap(width / count)
    if finger < MIN_FINGER_UM:
        raise SizingError(f"a width of {width:.3g} um in {count} fingers gives fingers of {finger:.2f} um, "
                          f"under {MIN_FINGER_UM} um")
    return count, finger


def width_at(tables, device, nominal, l, gm_id, current, vds):
    """Width in um that carries a current at a gm/ID, at the nominal corner"""
    point = tables.lookup(device, nominal.corner, nominal.temperature, l=l, vds=vds, vsb=0.0, gm_id=gm_id)
    return current / point.id_w, point


def diode_width(tables, device, nominal, l, gm_id, current):
    vds = 1.0
    for _ in range(20):
        width, point = width_at(tables, device, nominal, l, gm_id, current, vds)
        if abs(point.vgs - vds) < 1e-6:
            break
        vds = point.vgs
    return width, point


@dataclass
class Choice:
    tail_fingers: int
    m5_fingers: int
    cc: float
    ccm1: float
    ccm2: float
    cf: float


class Sizer:
    def __init__(self, design, limits, tables, kit, junctions=None, workers=1, log=print):
        self.design, self.limits, self.tables, self.kit = design, limits, tables, kit
        self.junctions = junctions
        self.workers = workers
        self.log = log
        self.points = grid(limits)
        nominal = replace(design.nominal, passive=limits["passive"][design.nominal.corner])
        self.design = design = replace(design, nominal=nominal)
        self.slices = Slices(tables)
        self.gate = model.kit_gate_resistance()
        self.conditions = Conditions(design.iref, design.rm_eff, design.load)
        self.rf = equations.feedback_resistor(design.conversion_gain, design.rm_eff)
        self.cache = {}
        self.pool = None

        # mirror unit finger from the reference
        spec = design.devices["MR"]
        try:
            width, _ = diode_width(tables, PMOS, design.nominal, spec["l"], spec["gm_id"], design.iref)
        except TableError as error:
            raise SizingError(f"MR: {error}") from None
        self.mirror_finger = snap(width / spec["fingers"])
        if self.mirror_finger < MIN_FINGER_UM:
            raise SizingError(f"the reference's fingers come out at {self.mirror_finger:.2f} um, under {MIN_FINGER_UM} um")
        self.finger_current = design.iref / spec["fingers"]
        icm = design.devices["MCM"]
        self.icm_fingers = max(1, round(icm["code0"] / self.finger_current))
        self.icm_unit = max(1, round(icm["step"] / self.finger_current))

    # pool of workers, forked once every slice exists
    def start(self):
        lengths = {(PMOS, self.design.devices[n]["l"]) for n in ("M1", "M7", "MR")}
        lengths |= {(NMOS, self.design.devices[n]["l"]) for n in ("M3", "M5")}
        for device, l in sorted(lengths):
            for corner in CORNERS:
                for temperature in TEMPERATURES:
                    self.slices.get(device, l, corner, temperature)
        global SHARED
        SHARED = self.slices
        if self.workers > 1:
            self.pool = multiprocessing.get_context("fork").Pool(self.workers)

    def stop(self):
        if self.pool:
            self.pool.close()
            self.pool.join()
            self.pool = None

    def operating_points(self, circuit, points):
        jobs = [(circuit, point) for point in points]
        if self.pool:
            results = self.pool.map(solve, jobs, chunksize=max(1, len(jobs) // (4 * self.workers)))
        else:
            results = [solve(job) for job in jobs]
        errors = [r for r in results if isinstance(r, str)]
        if errors:
            raise ModelError(errors[0])
        return results

    # devices of one choice of tail and second stage
    def circuit(self, choice, passives):
        design, nominal = self.design, self.design.nominal
        unit = Device(PMOS, design.devices["MR"]["l"], 1, self.mirror_finger)
        reference = Device(PMOS, unit.l, design.devices["MR"]["fingers"], unit.finger_width)
        step = max(1, round(design.devices["MT"]["step"] * choice.tail_fingers))
        tail = Trim(Device(PMOS, unit.l, choice.tail_fingers, unit.finger_width), Device(PMOS, unit.l, step, unit.finger_width))
        icm = Trim(Device(PMOS, unit.l, self.icm_fingers, unit.finger_width), Device(PMOS, unit.l, self.icm_unit, unit.finger_width))
        m5 = Device(NMOS, design.devices["M5"]["l"], choice.m5_fingers, design.finger_width)

        # size M1, M3 and M7 at the nominal point, twice, the second time at the nominal voltages
        i_tail = (choice.tail_fingers + nominal.trim_tail * step) * self.finger_current
        i_cm = (self.icm_fingers + nominal.trim_icm * self.icm_unit) * self.finger_current
        vds = {"M1": 1.5, "M7": 1.2}
        i5 = None
        for _ in range(2):
            m1 = self.sized("M1", PMOS, i_tail / 2, vds["M1"])
            m3 = self.sized_diode("M3", NMOS, i_tail / 2)
            if i5 is None:
                vgs3 = self.tables.lookup(NMOS, nominal.corner, nominal.temperature, l=m3.l, vds=1.0,
                                          gm_id=design.devices["M3"]["gm_id"]).vgs
                i5 = self.tables.lookup(NMOS, nominal.corner, nominal.temperature, l=m5.l, vds=nominal.vdd - vds["M7"],
                                        vgs=vgs3).id_w * m5.w
            m7 = self.sized("M7", PMOS, i5 - i_cm / 2, vds["M7"])
            circuit = Circuit(m1, m3, m5, m7, reference, tail, icm, passives, self.conditions,
                              self.gate_resistances(m1, m3, m5, m7), self.junctions)
            op = model.operating_point(circuit, self.slices, nominal)
            vds = {"M1": op.devices["M1"].vds, "M7": op.devices["M7"].vds}
            i_tail, i_cm, i5 = op.i_tail, op.i_cm, op.devices["M5"].ids
        return circuit

    def sized(self, name, device, current, vds):
        spec = self.design.devices[name]
        try:
            width, _ = width_at(self.tables, device, self.design.nominal, spec["l"], spec["gm_id"], current, vds)
        except TableError as error:
            raise SizingError(f"{name}: {error}") from None
        count, finger = fingers_for(width, self.design.finger_width, spec.get("multiple", 1))
        return Device(device, spec["l"], count, finger)

    def sized_diode(self, name, device, current):
        spec = self.design.devices[name]
        try:
            width, _ = diode_width(self.tables, device, self.design.nominal, spec["l"], spec["gm_id"], current)
        except TableError as error:
            raise SizingError(f"{name}: {error}") from None
        count, finger = fingers_for(width, self.design.finger_width, spec.get("multiple", 1))
        return Device(device, spec["l"], count, finger)

    def gate_resistances(self, *devices):
        result = {}
        for name, device in zip(("M1", "M3", "M5", "M7"), devices):
            sheet, contacts = self.gate[device.type]
            result[name] = model.gate_resistance(sheet, contacts, device.finger_width, device.l, device.fingers)
        return result

    # passive geometry
    def passive_set(self, choice, gm5):
        design, kit = self.design.passives, self.kit
        return PassiveSet(kit, {
            "rf": kit.resistor(self.rf, design["rppd_width_um"]),
            "cf": kit.capacitor(choice.cf),
            "rz": kit.resistor(design["rz_times_gm5"] / gm5, design["rz_width_um"]),
            "cc": kit.capacitor(choice.cc),
            "rcm1": kit.resistor(design["rcm1_ohm"], design["rcm_width_um"]),
            "ccm1": kit.capacitor(choice.ccm1),
            "rcm2": kit.resistor(design["rcm2_ohm"], design["rcm_width_um"]),
            "ccm2": kit.capacitor(choice.ccm2),
        })

    # operating points of one tail and second stage, kept
    def evaluation(self, choice):
        key = (choice.tail_fingers, choice.m5_fingers)
        if key not in self.cache:
            passives = self.passive_set(choice, 10e-3)
            circuit = self.circuit(choice, passives)
            nominal = model.operating_point(circuit, self.slices, self.design.nominal)
            passives = self.passive_set(choice, nominal.devices["M5"].gm)
            circuit.passives = passives
            ops = self.operating_points(circuit, self.points)
            self.cache[key] = Evaluation(self, circuit, ops)
        return self.cache[key]

    # the search
    def size(self):
        self.start()
        try:
            choice = self.first_choice()
            choice = self.tail_for_noise(choice)
            choice = self.second_stage(choice)
            evaluation = self.evaluation(choice)
            evaluation.set_loops(choice)
            failures = evaluation.failures()
            if failures:
                raise Infeasible(failures)
            return choice, evaluation
        finally:
            self.stop()

    def first_choice(self):
        design = self.design
        cf = equations.feedback_capacitor(self.rf, math.sqrt(self.limits["f3db"]["min"] * self.limits["f3db"]["max"]) * 1e6)
        tail = max(4, round(2 * design.iref / self.finger_current * 5))
        return Choice(tail, self.m5_for_ratio(tail), 0.5e-12, design.ccm_ladder[-1], design.ccm_ladder[-1], cf)

    def m5_for_ratio(self, tail_fingers):
        """M5 fingers that carry the starting ratio of second-stage to first-stage current"""
        design, nominal = self.design, self.design.nominal
        spec = design.devices["M3"]
        vgs3 = self.tables.lookup(NMOS, nominal.corner, nominal.temperature, l=spec["l"], vds=1.0, gm_id=spec["gm_id"]).vgs
        per_finger = self.tables.lookup(NMOS, nominal.corner, nominal.temperature, l=design.devices["M5"]["l"],
                                        vds=1.8, vgs=vgs3).id_w * design.finger_width
        return max(1, round(design.ratio_start * tail_fingers * self.finger_current / 2 / per_finger))

    def noise_met(self, choice):
        evaluation = self.evaluation(choice)
        evaluation.set_loops(choice, {"rest"})
        worst = evaluation.worst("noise")
        self.log(f"sizer: tail of {choice.tail_fingers} fingers gives {worst.value:.2f} pA/rtHz at {worst.label}")
        return evaluation.row_margin("noise") >= self.design.margins["noise_fraction"]

    def with_tail(self, choice, fingers):
        return Choice(fingers, self.m5_for_ratio(fingers), choice.cc, choice.ccm1, choice.ccm2, choice.cf)

    def tail_for_noise(self, choice):
        """The least tail that meets the noise row with its margin (design review R4)"""
        high = choice.tail_fingers
        if self.noise_met(choice):
            low = high
            while True:
                low = max(1, low // 2)
                if not self.noise_met(self.with_tail(choice, low)):
                    break
                high = low
                if low == 1:
                    return self.with_tail(choice, 1)
        else:
            while True:
                low, high = high, math.ceil(high * 1.25)
                trial = self.with_tail(choice, high)
                try:
                    if self.noise_met(trial):
                        break
                except ModelError as error:
                    raise Infeasible([Failure("noise", "the tail search",
                                              f"no operating point with a tail of {high} fingers: {error}")])
                evaluation = self.evaluation(trial)
                idd = evaluation.worst("idd")
                if idd.value > self.limits["idd"]["max"] * (1 - self.design.margins["idd_fraction"]):
                    noise = evaluation.worst("noise")
                    raise Infeasible([Failure("noise", noise.label, f"the best figure is {noise.value:.2f} pA/rtHz "
                                              f"with a tail of {high} fingers, where idd already reaches {idd.value:.3f} mA")])
        while high - low > 1:
            middle = (low + high) // 2
            if self.noise_met(self.with_tail(choice, middle)):
                high = middle
            else:
                low = middle
        return self.with_tail(choice, high)

    def loops_met(self, choice):
        """Whether a second stage lets Cc, CCM1, CCM2 and Cf meet the loop and window rows, and those values"""
        try:
            evaluation = self.evaluation(choice)
        except ModelError as error:
            self.log(f"sizer: M5 of {choice.m5_fingers} fingers has no operating point: {error}")
            return False, choice
        loops = evaluation.choose_loops(choice)
        failures = [f for f in evaluation.failures() if f.row in ("pm_dm", "pm_cm", "f3db", "gain_dc", "zin", "headroom", "gbw")]
        verdict = "meets the loop rows" if not failures else "misses " + ", ".join(sorted({f.row for f in failures}))
        self.log(f"sizer: M5 of {choice.m5_fingers} fingers gives Cc {loops.cc * 1e12:.3f} pF, Cf {loops.cf * 1e12:.3f} pF, "
                 f"f3db margin {evaluation.window_margin() * 100:.1f} %, idd {evaluation.worst('idd').value:.3f} mA, "
                 f"and {verdict}")
        return not failures, loops

    def with_m5(self, choice, fingers):
        return Choice(choice.tail_fingers, fingers, choice.cc, choice.ccm1, choice.ccm2, choice.cf)

    def second_stage(self, choice):
        """The least second stage for which the loops and the -3 dB window keep their margins (design review R5, R6)"""
        high = choice.m5_fingers
        met, best = self.loops_met(choice)
        if met:
            low = high
            while low > 1:
                low = max(1, low * 4 // 5)
                met, loops = self.loops_met(self.with_m5(best, low))
                if not met:
                    break
                high, best = low, loops
            else:
                return best
        else:
            while True:
                low, high = high, math.ceil(high * 1.25)
                met, loops = self.loops_met(self.with_m5(best, high))
                if met:
                    best = loops
                    break
                evaluation = self.evaluation(self.with_m5(best, high))
                if evaluation.worst("idd").value > self.limits["idd"]["max"] * (1 - self.design.margins["idd_fraction"]):
                    raise Infeasible(evaluation.failures())
                best = loops
        while high - low > 1:
            middle = (low + high) // 2
            met, loops = self.loops_met(self.with_m5(best, middle))
            if met:
                high, best = middle, loops
            else:
                low = middle
        return best


SHARED = None


def solve(job):
    circuit, point = job
    try:
        return model.operating_point(circuit, SHARED, point)
    except ModelError as error:
        return str(error)


# figures of every grid point

@dataclass
class Worst:
    value: float
    index: int
    label: str


class Evaluation:
    def __init__(self, sizer, circuit, ops):
        self.sizer, self.circuit, self.ops = sizer, circuit, ops
        self.points = [op.point for op in ops]
        self.small = model.Small(ops, circuit.gate)
        self.limits, self.design = sizer.limits, sizer.design
        self.figures = {}
        self.choice = None

    def passive_values(self, item):
        kit = self.sizer.kit
        measure = kit.resistance if isinstance(item, Resistor) else kit.capacitance
        values = {key: measure(item, *key) for key in {(p.passive_corner, p.temperature) for p in self.points}}
        return np.array([values[p.passive_corner, p.temperature] for p in self.points])

    def set_loops(self, choice, need=("loops", "corner", "rest")):
        """Set Cc, CCM1, CCM2 and Cf, as kit geometry, and compute the figures"""
        kit = self.sizer.kit
        geometry = {"cc": kit.capacitor(choice.cc), "ccm1": kit.capacitor(choice.ccm1),
                    "ccm2": kit.capacitor(choice.ccm2), "cf": kit.capacitor(choice.cf)}
        for name, item in geometry.items():
            setattr(self.small, name, self.passive_values(item))
        self.circuit.passives = self.circuit.passives.replaced(**geometry)
        self.choice = choice
        self.figures = compute(self.small, self.ops, need)

    def margins_only(self, choice, need):
        kit = self.sizer.kit
        for name in ("cc", "ccm1", "ccm2", "cf"):
            setattr(self.small, name, self.passive_values(kit.capacitor(getattr(choice, name))))
        return compute(self.small, self.ops, need)

    def choose_loops(self, choice):
        """Smallest CCM1, CCM2 and Cc that keep the phase margins, then Cf centred in the window"""
        target = self.design.margins["phase_deg"]
        ladder = self.design.ccm_ladder
        current = Choice(choice.tail_fingers, choice.m5_fingers, choice.cc, ladder[-1], ladder[-1], choice.cf)
        for _ in range(2):
            for name, loop in (("ccm1", "cm1"), ("ccm2", "cm2")):
                for value in ladder:
                    trial = replace(current, **{name: value})
                    margins = self.margins_only(trial, {loop})["pm_" + loop]
                    if np.all(np.isfinite(margins)) and np.min(margins) >= target:
                        current = trial
                        break
                else:
                    current = replace(current, **{name: ladder[-1]})
            current = replace(current, cc=self.least_cc(current, target))
            current = replace(current, cf=self.centred_cf(current))

        # take Cc last, since the new Cf moves the differential margin a little
        current = replace(current, cc=self.least_cc(current, target))
        self.set_loops(current)
        return current

    def least_cc(self, choice, target):
        def met(cc):
            figures = self.margins_only(replace(choice, cc=cc), {"dm"})
            return np.all(np.isfinite(figures["pm_dm"])) and np.nanmin(figures["pm_dm"]) >= target

        # bracket from the last value, which is usually close
        low, high = choice.cc / 1.2, choice.cc * 1.2
        while met(low) and low > 0.01e-12:
            low, high = low / 1.5, low
        while not met(high):
            low, high = high, high * 1.5
            if high > 20e-12:
                return high
        for _ in range(20):
            middle = math.sqrt(low * high)
            if met(middle):
                high = middle
            else:
                low = middle
            if high / low < 1.005:
                break
        return high

    def centred_cf(self, choice):
        """Cf for which the least and greatest corner have equal margins to the window's edges"""
        low_edge, high_edge = self.limits["f3db"]["min"] * 1e6, self.limits["f3db"]["max"] * 1e6

        def imbalance(cf):
            corner = np.where(self.mask("f3db"), self.margins_only(replace(choice, cf=cf), {"corner"})["f3db"], np.nan)
            return (np.nanmin(corner) / low_edge - 1) - (1 - np.nanmax(corner) / high_edge)

        low, high = 1e-12, 20e-12
        if imbalance(low) < 0 or imbalance(high) > 0:
            return choice.cf
        for _ in range(30):
            middle = math.sqrt(low * high)
            if imbalance(middle) > 0:
                low = middle
            else:
                high = middle
            if high / low < 1.0005:
                break
        return math.sqrt(low * high)

    def window_margin(self):
        corner = np.where(self.mask("f3db"), self.figures["f3db"], np.nan)
        low_edge, high_edge = self.limits["f3db"]["min"] * 1e6, self.limits["f3db"]["max"] * 1e6
        return min(np.nanmin(corner) / low_edge - 1, 1 - np.nanmax(corner) / high_edge)

    # rows
    def mask(self, row):
        return np.array([applies(self.limits, row, p) for p in self.points])

    def values(self, row):
        figures = self.figures
        if row == "pm_cm":
            return np.minimum(figures["pm_cm1"], figures["pm_cm2"])
        scale = {"gain_dc": ("gain_dc", 1), "zin": ("zin", 1), "noise": ("noise", 1e12), "pm_dm": ("pm_dm", 1),
                 "f3db": ("f3db", 1e-6), "idd": ("idd", 1e3)}
        name, factor = scale[row]
        return figures[name] * factor

    def worst(self, row):
        values = np.where(self.mask(row), self.values(row), np.nan)
        limit = self.limits[row]
        if row == "f3db":
            lows = values / limit["min"] - 1
            highs = 1 - values / limit["max"]
            index = int(np.nanargmin(lows)) if np.nanmin(lows) <= np.nanmin(highs) else int(np.nanargmin(highs))
        elif limit["max"] is not None:
            index = int(np.nanargmax(values)) if not np.all(np.isnan(values)) else 0
        else:
            index = int(np.nanargmin(values)) if not np.all(np.isnan(values)) else 0
        return Worst(float(values[index]), index, self.points[index].label())

    def row_margin(self, row):
        """Margin of a row's worst value to its limit, as a fraction of the limit or in the limit's unit"""
        worst = self.worst(row).value
        limit = self.limits[row]
        if row in ("pm_dm", "pm_cm", "gain_dc"):
            return worst - limit["min"]
        if row == "f3db":
            return self.window_margin()
        return 1 - worst / limit["max"]

    def failures(self):
        margins = self.design.margins
        required = {"noise": margins["noise_fraction"], "f3db": margins["f3db_edge_fraction"],
                    "pm_dm": margins["phase_deg"] - self.limits["pm_dm"]["min"],
                    "pm_cm": margins["phase_deg"] - self.limits["pm_cm"]["min"],
                    "gain_dc": margins["gain_db"], "zin": margins["zin_fraction"], "idd": margins["idd_fraction"]}
        failures = []
        for error in self.figures["errors"]:
            failures.append(Failure(error[0], error[1], error[2]))
        for row in ROWS:
            mask = self.mask(row)
            missing = np.nonzero(mask & ~np.isfinite(self.values(row)))[0]
            if len(missing):
                failures.append(Failure(row, self.points[missing[0]].label(),
                                        f"no figure at {len(missing)} of its points"))
                continue
            margin = self.row_margin(row)
            if margin < required[row] - 1e-12:
                worst = self.worst(row)
                failures.append(Failure(row, worst.label, f"the best figure is {worst.value:.4g} {self.limits[row]['unit']}, "
                                                          f"a margin of {format_margin(row, margin)} against the "
                                                          f"{format_margin(row, required[row])} kept"))
        if "gbw" in self.figures:
            gbw = self.slow_gbw()
            if gbw.value < margins["slow_gbw_mhz"]:
                failures.append(Failure("gbw", gbw.label, f"GBW of {gbw.value:.0f} MHz at the slow end of the window, "
                                                          f"under {margins['slow_gbw_mhz']:.0f} MHz"))
        headroom = self.headroom()
        for name, (value, label) in headroom.items():
            if value < margins["headroom_v"]:
                failures.append(Failure("headroom", label, f"{name} has VDS - VDSAT of {value * 1e3:.0f} mV, "
                                                           f"under {margins['headroom_v'] * 1e3:.0f} mV"))
        for name, (value, label) in self.gate_noise().items():
            if value >= margins["gate_noise_fraction"]:
                failures.append(Failure("gate_resistance", label, f"{name} has gate-resistance noise of "
                                                                  f"{value * 100:.1f} % of its channel noise"))
        return failures

    def slow_gbw(self):
        """Least GBW in MHz at the slow end of the window"""
        slow = [i for i, p in enumerate(self.points) if p.corner == SLOW["corner"]
                and p.temperature == SLOW["temperature"] and p.trim_tail == SLOW["trim_tail"]]
        index = min(slow, key=lambda i: self.figures["gbw"][i])
        return Worst(float(self.figures["gbw"][index] / 1e6), index, self.points[index].label())

    def headroom(self):
        """Least VDS minus VDSAT of each device over the grid, and where"""
        result = {}
        for name in self.ops[0].headroom():
            values = [op.headroom()[name] for op in self.ops]
            index = int(np.argmin(values))
            result[name] = (values[index], self.points[index].label())
        return result

    def gate_noise(self):
        """Greatest ratio of gate-resistance noise to white channel noise of each device, and where"""
        result = {}
        small = self.small
        for name in ("M1", "M3", "M5", "M7"):
            suffix = name[1:]
            gm, sid = getattr(small, "gm" + suffix), getattr(small, "sid" + suffix)
            ratio = 4 * BOLTZMANN * small.temperature * self.circuit.gate[name] * gm ** 2 / sid
            index = int(np.argmax(ratio))
            result[name] = (float(ratio[index]), self.points[index].label())
        return result


def format_margin(row, value):
    if row in ("pm_dm", "pm_cm"):
        return f"{value:.1f} deg"
    if row == "gain_dc":
        return f"{value:.2f} dB"
    return f"{value * 100:.1f} %"


def compute(small, ops, need=("loops", "corner", "rest")):
    """Every predicted figure at every grid point"""
    figures = {"errors": []}
    points = [op.point for op in ops]
    loops = [name for name in model.LOOPS if "loops" in need or name in need]
    for name, margins in model.loop_margins(small, loops).items():
        figure = "pm_" + name
        figures[figure] = np.array([m.degrees for m in margins])
        figures[figure + "_crossover"] = np.array([m.crossover for m in margins])
        for point, margin in zip(points, margins):
            if margin.error:
                figures["errors"].append(("pm_dm" if name == "dm" else "pm_cm", point.label(), f"{figure}: {margin.error}"))
    if "corner" in need:
        figures["f3db"] = model.corner(small)
    if "rest" in need:
        gain = model.open_loop(small, [GAIN_FREQUENCY, SPOT_FREQUENCY])
        figures["gain_dc"] = 20 * np.log10(np.abs(gain[:, 0]))
        figures["gbw"] = SPOT_FREQUENCY * np.abs(gain[:, 1])
        figures["a1"] = 20 * np.log10(small.gm1 / (small.gds1 + small.gds3 + 1 / small.rcm1))
        figures["a2"] = figures["gain_dc"] - figures["a1"]
        figures["zin"] = model.input_impedance(small, SPOT_FREQUENCY)
        split = model.noise(small, *NOISE_BAND)
        figures["noise_split"] = split
        figures["noise"] = np.sqrt(sum(split.values()))
        figures["idd"] = np.array([op.idd for op in ops])
    if "injected" in need:
        loop = model.injected_loop(small, model.LOOP_FREQUENCIES)
        figures["pm_dm_injected"] = np.array([model.phase_margin(model.LOOP_FREQUENCIES, row).degrees for row in loop])
    return figures


# sizing file and report

def device_entry(device, role, current=None, op=None):
    entry = {"type": device.type, "role": role, "w_um": round(device.w, 4), "l_um": device.l,
             "fingers": device.fingers, "finger_w_um": round(device.finger_width, 4)}
    entry["id_ua"] = round(current * 1e6, 4) if current is not None else 0.0
    if op is not None:
        entry.update(gm_id=round(op.gm / op.ids, 3), gm_us=round(op.gm * 1e6, 3), vgs_v=round(op.vgs, 4),
                     vds_v=round(op.vds, 4), vdsat_v=round(op.vdsat, 4))
    return entry


def passive_entry(item, role):
    if isinstance(item, Resistor):
        return {"device": "rppd", "role": role, "w_um": item.w_um, "l_um": item.l_um, "segments": item.segments,
                "value_ohm": round(item.value_ohm, 3)}
    return {"device": "cap_cmim", "role": role, "w_um": item.w_um, "l_um": item.l_um, "count": item.count,
            "value_f": float(f"{item.value_f:.6g}")}


PASSIVE_ROLES = {
    "rf": ("Rf", "feedback resistor, output to the opposite input"),
    "cf": ("Cf", "feedback capacitor across Rf"),
    "cc": ("Cc", "Miller capacitor"),
    "rz": ("Rz", "nulling resistor in series with Cc"),
    "rcm1": ("RCM1", "first-stage CM feedback resistor"),
    "ccm1": ("CCM1", "bypass of RCM1"),
    "rcm2": ("RCM2", "second-stage CM feedback resistor"),
    "ccm2": ("CCM2", "bypass of RCM2"),
}


def trim_split(trim, code, current):
    """Drain current of the base and of each leg of a trim mirror at a code"""
    total = trim.device(code).fingers
    share = current / total
    return {"base": trim.base.fingers * share, 1: trim.unit.fingers * share if code & 1 else 0.0,
            2: 2 * trim.unit.fingers * share if code & 2 else 0.0}


def sizing(sizer, choice, evaluation, nominal):
    circuit, design = evaluation.circuit, sizer.design
    ops = nominal.devices
    devices = {}
    roles = {"M1": "input pair", "M3": "first-stage load", "M5": "second stage", "M7": "second-stage load"}
    for name, twin, device in (("M1", "M2", circuit.m1), ("M3", "M4", circuit.m3),
                               ("M5", "M6", circuit.m5), ("M7", "M8", circuit.m7)):
        for label in (name, twin):
            devices[label] = device_entry(device, roles[name], ops[name].ids, ops[name])
    devices["MR"] = device_entry(circuit.reference, "reference diode, drain and gate at ibias", ops["MR"].ids, ops["MR"])
    for name, trim, code, role in (("MT", circuit.tail, design.nominal.trim_tail, "tail"),
                                   ("MCM", circuit.icm, design.nominal.trim_icm, "ICM source")):
        split = trim_split(trim, code, ops[name].ids)
        devices[name] = device_entry(trim.base, f"{role}, always on", split["base"])
        unit = trim.unit
        for bit, weight in ((0, 1), (1, 2)):
            leg = Device(unit.type, unit.l, unit.fingers * weight, unit.finger_width)
            devices[f"{name}_LEG{bit}"] = device_entry(leg, f"{role} trim leg of bit {bit}", split[weight])
    ms = design.devices["MS"]
    devices["MS"] = device_entry(Device(ms["type"], ms["l"], ms["fingers"], snap(ms["w"] / ms["fingers"])),
                                 "start-up path, off once the filter runs", 0.0)
    passives = {PASSIVE_ROLES[name][0]: passive_entry(item, PASSIVE_ROLES[name][1])
                for name, item in circuit.passives.geometry.items()}
    return devices, passives


def figure_table(figures, index):
    return {
        "a1_db": figures["a1"][index], "a2_db": figures["a2"][index], "gain_dc_db": figures["gain_dc"][index],
        "gbw_mhz": figures["gbw"][index] / 1e6, "pm_dm_deg": figures["pm_dm"][index],
        "pm_cm1_deg": figures["pm_cm1"][index], "pm_cm2_deg": figures["pm_cm2"][index],
        "f3db_mhz": figures["f3db"][index] / 1e6, "zin_ohm": figures["zin"][index],
        "noise_pa": figures["noise"][index] * 1e12, "idd_ma": figures["idd"][index] * 1e3,
    }


def summary(sizer, evaluation):
    rows = {}
    for row in ROWS:
        worst = evaluation.worst(row)
        limit = sizer.limits[row]
        rows[row] = {"limit_min": limit["min"], "limit_max": limit["max"], "unit": limit["unit"],
                     "worst": worst.value, "at": worst.label, "margin": evaluation.row_margin(row)}
    return rows


def point_evaluation(sizer, evaluation, points):
    """Every figure at a few extra points, with the loops of the sizing"""
    ops = sizer.operating_points(evaluation.circuit, points)
    extra = Evaluation(sizer, evaluation.circuit, ops)
    extra.set_loops(evaluation.choice, ("loops", "corner", "rest", "injected"))
    return extra


def trim_table(sizer, evaluation):
    """Output common mode and tail VSD at every pair of trim codes, at the three corners of the lock"""
    corners = (("tt", 3.3, 27), ("ss", 3.0, 125), ("ff", 3.6, -40))
    passive = sizer.limits["passive"]
    points = [Point(c, v, t, a, b, passive[c]) for c, v, t in corners for a in range(4) for b in range(4)]
    ops = sizer.operating_points(evaluation.circuit, points)
    return [(op.point, op.vcm, op.devices["MT"].vds, op.devices["MT"].vds - op.devices["MT"].vdsat) for op in ops]


def trim_reach(sizer, evaluation):
    """Least upward and downward output common-mode reach from the nominal codes over the trim_range row's grid"""
    limits, nominal = sizer.limits, sizer.design.nominal
    codes = [(a, b) for a in range(4) for b in range(4)]
    corners = [(c, v, t) for c in CORNERS for v in SUPPLIES for t in TEMPERATURES
               if applies(limits, "trim_range", Point(c, v, t, nominal.trim_tail, nominal.trim_icm))]
    points = [Point(c, v, t, a, b, limits["passive"][c]) for c, v, t in corners for a, b in codes]
    ops = sizer.operating_points(evaluation.circuit, points)
    worst = None
    for index, (c, v, t) in enumerate(corners):
        levels = {(op.point.trim_tail, op.point.trim_icm): op.vcm for op in ops[index * 16:(index + 1) * 16]}
        middle = levels[nominal.trim_tail, nominal.trim_icm]
        reach = min(max(levels.values()) - middle, middle - min(levels.values()))
        if worst is None or reach < worst[0]:
            worst = (reach, f"{c}/{limits['passive'][c]}, {v:g} V, {t} C")
    return worst


def write_outputs(folder, sizer, choice, evaluation, seconds):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = sizer.design
    nominal = point_evaluation(sizer, evaluation, [design.nominal])
    devices, passives = sizing(sizer, choice, evaluation, nominal.ops[0])
    rows = summary(sizer, evaluation)
    if "trim_range" in sizer.limits["other"]:
        reach, where = trim_reach(sizer, evaluation)
        limit = sizer.limits["trim_range"]
        rows["trim_range"] = {"limit_min": limit["min"], "limit_max": None, "unit": limit["unit"], "worst": reach * 1e3,
                              "at": where, "margin": reach * 1e3 - limit["min"], "stretch": True}
    figures_nominal = figure_table(nominal.figures, 0)
    trims = trim_table(sizer, evaluation)
    circuit = evaluation.circuit
    data = {
        "format": FORMAT,
        "generator": "amethyst_sizer.sizer",
        "about": f"written by amethyst_sizer/sizer.py from {design.path} and the limits file; do not edit",
        "nominal": {"corner": design.nominal.corner, "vdd": design.nominal.vdd, "temperature": design.nominal.temperature,
                    "trim_tail": design.nominal.trim_tail, "trim_icm": design.nominal.trim_icm},
        "conditions": {"iref_ua": design.iref * 1e6, "rm_eff_ohm": design.rm_eff, "load_pf": design.load * 1e12},
        "devices": devices,
        "passives": passives,
        "trims": {
            "tail": {"base_fingers": circuit.tail.base.fingers, "leg_unit_fingers": circuit.tail.unit.fingers},
            "icm": {"base_fingers": circuit.icm.base.fingers, "leg_unit_fingers": circuit.icm.unit.fingers},
            "finger_current_ua": sizer.finger_current * 1e6,
        },
        "predicted": {"worst": rows, "nominal": {**figures_nominal, "output_cm_v": nominal.ops[0].vcm,
                                                 "tail_vsd_v": nominal.ops[0].devices["MT"].vds,
                                                 "pm_dm_injected_deg": nominal.figures["pm_dm_injected"][0]}},
        "run": seconds,
    }
    (folder / "aaf.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    (folder / "aaf.md").write_text(report(sizer, evaluation, nominal, rows, devices, passives, trims, seconds))


def report(sizer, evaluation, nominal, rows, devices, passives, trims, seconds):
    design, limits = sizer.design, sizer.limits
    kept = {"noise": f"{design.margins['noise_fraction'] * 100:.0f} %",
            "f3db": f"{design.margins['f3db_edge_fraction'] * 100:.0f} % at each edge",
            "pm_dm": f"{design.margins['phase_deg']:.0f} deg", "pm_cm": f"{design.margins['phase_deg']:.0f} deg",
            "gain_dc": f"{design.margins['gain_db']:.1f} dB", "zin": f"{design.margins['zin_fraction'] * 100:.0f} %",
            "idd": f"{design.margins['idd_fraction'] * 100:.0f} %"}
    pairs = ", ".join(f"{limits['passive'][c]} at {c}" for c in CORNERS)
    lines = [
        "# Filter sizing",
        "",
        f"Written by `amethyst_sizer/sizer.py` from `{design.path}` and `signoff/aaf.limits.toml` (`make sizing`). "
        "Do not edit; run `make sizing` again.",
        "",
        f"The grid holds {len(evaluation.points)} points: corners {', '.join(CORNERS)} "
        f"(res and cap {pairs}), "
        f"{', '.join(f'{v:g}' for v in SUPPLIES)} V, {', '.join(str(t) for t in TEMPERATURES)} C and trim codes 0 and 3 of each trim. "
        "Each row is judged at every corner, on its own supplies, temperatures and codes.",
        "",
        "## Rows",
        "",
        "| Row | Limit | Predicted worst | Where | Margin | Kept |",
        "|---|---|---|---|---|---|",
    ]
    for row, entry in rows.items():
        limit = " to ".join(f"{v:g}" for v in (entry["limit_min"], entry["limit_max"]) if v is not None)
        sense = "≥ " if entry["limit_max"] is None else ("≤ " if entry["limit_min"] is None else "")
        if row == "trim_range":
            lines.append(f"| {row} (stretch) | ≥ {entry['limit_min']:g} {entry['unit']} | {entry['worst']:.0f} | "
                         f"{entry['at']}, from codes {design.nominal.trim_tail} and {design.nominal.trim_icm} | "
                         f"{entry['margin']:+.0f} {entry['unit']} | not required of the sizing |")
            continue
        if row == "f3db":
            low = np.nanmin(np.where(evaluation.mask(row), evaluation.values(row), np.nan))
            high = np.nanmax(np.where(evaluation.mask(row), evaluation.values(row), np.nan))
            value = f"{low:.3f} to {high:.3f}"
        else:
            value = f"{entry['worst']:.4g}"
        lines.append(f"| {row} | {sense}{limit} {entry['unit']} | {value} | {entry['at']} | "
                     f"{format_margin(row, entry['margin'])} | {kept[row]} |")
    for name in limits["other"]:
        if name not in rows:
            lines.append(f"| {name} | | not predicted | | | {UNPREDICTED.get(name, 'not predicted')} |")

    lines += ["", f"## Nominal point ({design.nominal.label()})", "", "| Figure | Value |", "|---|---|"]
    units = {"a1_db": "dB", "a2_db": "dB", "gain_dc_db": "dB", "gbw_mhz": "MHz", "pm_dm_deg": "deg", "pm_cm1_deg": "deg",
             "pm_cm2_deg": "deg", "f3db_mhz": "MHz", "zin_ohm": "ohm", "noise_pa": "pA/rtHz", "idd_ma": "mA"}
    for name, value in figure_table(nominal.figures, 0).items():
        lines.append(f"| {name.rsplit('_', 1)[0]} | {value:.4g} {units[name]} |")

    # noise split at the slow point
    slow = [i for i, p in enumerate(evaluation.points) if p.corner == SLOW["corner"]
            and p.temperature == SLOW["temperature"] and p.trim_tail == SLOW["trim_tail"]]
    index = max(slow, key=lambda i: evaluation.figures["noise"][i])
    split = evaluation.figures["noise_split"]
    total = sum(v[index] for v in split.values())
    lines += ["", f"## Noise by source at {evaluation.points[index].label()}", "",
              f"Per-node input-referred PSD averaged over {NOISE_BAND[0] / 1e6:g} to {NOISE_BAND[1] / 1e6:g} MHz, "
              f"{math.sqrt(total) * 1e12:.2f} pA/rtHz in total. Flicker and gate-resistance noise are counted with each device.",
              "", "| Source | PSD (pA²/Hz) | Share |", "|---|---|---|"]
    for name, value in split.items():
        lines.append(f"| {name} | {value[index] * 1e24:.2f} | {value[index] / total * 100:.1f} % |")

    gbw = evaluation.slow_gbw()
    least = min(evaluation.headroom().items(), key=lambda item: item[1][0])
    gate = max(evaluation.gate_noise().items(), key=lambda item: item[1][0])
    lines += ["", "## Design rules", "", "| Rule | Kept | Predicted | Where |", "|---|---|---|---|",
              f"| GBW at the slow end of the window | ≥ {design.margins['slow_gbw_mhz']:g} MHz | {gbw.value:.0f} MHz | {gbw.label} |",
              f"| VDS - VDSAT of every device | ≥ {design.margins['headroom_v'] * 1e3:.0f} mV | "
              f"{least[1][0] * 1e3:.0f} mV ({least[0]}) | {least[1][1]} |",
              f"| gate-resistance noise of every device | < {design.margins['gate_noise_fraction'] * 100:g} % of channel noise | "
              f"{gate[1][0] * 100:.2f} % ({gate[0]}) | {gate[1][1]} |"]

    lines += ["", "## Headroom", "", "Least VDS minus VDSAT of each device over the grid.", "",
              "| Device | VDS - VDSAT | Where |", "|---|---|---|"]
    for name, (value, label) in evaluation.headroom().items():
        lines.append(f"| {name} | {value * 1e3:.0f} mV | {label} |")
    lines += ["", "## Gate resistance", "", "Greatest gate-resistance noise as a share of the white channel noise.", "",
              "| Device | Share | Where |", "|---|---|---|"]
    for name, (value, label) in evaluation.gate_noise().items():
        lines.append(f"| {name} | {value * 100:.2f} % | {label} |")

    lines += ["", "## Trim codes", "", "Output common mode and tail VSD at every pair of codes.", "",
              "| Corner | Tail code | ICM code | Output CM (V) | Tail VSD (V) | Tail VSD - VDSAT (mV) |", "|---|---|---|---|---|---|"]
    for point, vcm, vsd, spare in trims:
        lines.append(f"| {point.corner}, {point.vdd:g} V, {point.temperature} C | {point.trim_tail} | {point.trim_icm} | "
                     f"{vcm:.3f} | {vsd:.3f} | {spare * 1e3:.0f} |")

    lines += ["", "## Devices", "", "Drain currents at the nominal point.", "",
              "| Device | Type | W (µm) | L (µm) | Fingers | Finger (µm) | ID (µA) |", "|---|---|---|---|---|---|---|"]
    for name, entry in devices.items():
        lines.append(f"| {name} | {entry['type']} | {entry['w_um']:g} | {entry['l_um']:g} | {entry['fingers']} | "
                     f"{entry['finger_w_um']:g} | {entry['id_ua']:.1f} |")
    lines += ["", "| Passive | Device | W (µm) | L (µm) | Count | Value at typ, 27 C |", "|---|---|---|---|---|---|"]
    for name, entry in passives.items():
        count = entry.get("segments", entry.get("count"))
        value = f"{entry['value_ohm']:.1f} ohm" if "value_ohm" in entry else f"{entry['value_f'] * 1e12:.4f} pF"
        lines.append(f"| {name} | {entry['device']} | {entry['w_um']:g} | {entry['l_um']:g} | {count} | {value} |")

    lines += ["", "## Run", "",
              f"{seconds['wall_s']:.1f} s wall and {seconds['cpu_s']:.1f} s CPU on {seconds['workers']} workers "
              f"({seconds['cores']} cores).", ""]
    return "\n".join(lines)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the filter for the worst case over the corner grid.")
    parser.add_argument("design", help="design file, such as design/aaf.toml")
    parser.add_argument("--limits", default="signoff/aaf.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--junctions", default="build/junctions")
    parser.add_argument("--output", default="build/sizing")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    started, cpu = time.time(), cpu_seconds()
    output = Path(args.output)

    # a stale sizing must never outlive a failed run
    for name in ("aaf.json", "aaf.md"):
        (output / name).unlink(missing_ok=True)
    try:
        design = load_design(args.design)
        limits = load_limits(args.limits)
        sizer = Sizer(design, limits, Tables(args.tables), Passives(args.passives), Junctions(args.junctions),
                      workers=max(1, args.workers))
        choice, evaluation = sizer.size()
        sizer.start()
        try:
            seconds = {"wall_s": 0.0, "cpu_s": 0.0, "workers": sizer.workers, "cores": os.cpu_count()}
            write_outputs(output, sizer, choice, evaluation, seconds)
            seconds.update(wall_s=round(time.time() - started, 1), cpu_s=round(cpu_seconds() - cpu, 1))
            write_outputs(output, sizer, choice, evaluation, seconds)
        finally:
            sizer.stop()
    except Infeasible as error:
        for failure in error.failures:
            print(f"sizer: {failure}", file=sys.stderr)
        print("sizer: no sizing meets every row with its margin; nothing written", file=sys.stderr)
        return 1
    except (SizingError, TableError, PassiveError, JunctionError, EquationError, ModelError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(f"sizer: wrote {output / 'aaf.json'} and {output / 'aaf.md'} in {seconds['wall_s']:.1f} s wall, "
          f"{seconds['cpu_s']:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
