"""Search for the least tail and second stage that meet every row"""

import math
import multiprocessing
from dataclasses import dataclass, replace

from amethyst_sizer import equations, model
from amethyst_sizer.design_input import CORNERS, TEMPERATURES, SizingError, grid, load_design, load_limits
from amethyst_sizer.evaluation import Evaluation, Failure
from amethyst_sizer.model import NMOS, PMOS, Circuit, Conditions, Device, ModelError, Slices, Trim
from amethyst_sizer.junctions import Junctions
from amethyst_sizer.lookup import Tables
from amethyst_sizer.passives import Passives, Resistor
from amethyst_sizer.tables import TableError

WIDTH_GRID_UM = 0.01
MIN_FINGER_UM = 0.3


class Infeasible(Exception):
    def __init__(self, failures):
        super().__init__("; ".join(str(f) for f in failures))
        self.failures = failures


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

    @classmethod
    def from_arguments(cls, design, args):
        """A sizer of a design file, with the inputs that design_input.add_inputs names"""
        return cls(load_design(design), load_limits(args.limits), Tables(args.tables), Passives(args.passives),
                   Junctions(args.junctions), workers=max(1, args.workers))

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
        startup = Device(PMOS, unit.l, design.devices["MS"]["bias_fingers"], unit.finger_width)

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
                              self.gate_resistances(m1, m3, m5, m7), self.junctions, startup, design.wiring)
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
            "cf": self.capacitor("cf", choice.cf),
            "rz": kit.resistor(design["rz_times_gm5"] / gm5, design["rz_width_um"]),
            "cc": kit.capacitor(choice.cc),
            "rcm1": kit.resistor(design["rcm1_ohm"], design["rcm_width_um"]),
            "ccm1": kit.capacitor(choice.ccm1),
            "rcm2": kit.resistor(design["rcm2_ohm"], design["rcm_width_um"]),
            "ccm2": kit.capacitor(choice.ccm2),
        })

    def capacitor(self, name, value):
        """Kit geometry of a capacitor of the filter; Cf takes the design's count of equal units, which its layout
        places in common centroid with the other side's"""
        return self.kit.capacitor(value, units=self.design.passives["cf_units"] if name == "cf" else None)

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
        step = design.devices["M5"]["multiple"]
        return step * max(1, round(design.ratio_start * tail_fingers * self.finger_current / 2 / per_finger / step))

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
                ceiling = self.limits["idd"]["max"] * (1 - self.design.margins["idd_fraction"])
                if idd.value > ceiling:
                    noise = evaluation.worst("noise")
                    raise Infeasible([
                        Failure("noise", noise.label, f"the best figure is {noise.value:.2f} pA/rtHz "
                                                      f"with a tail of {high} fingers, where idd already reaches {idd.value:.3f} mA"),
                        Failure("idd", idd.label, f"{idd.value:.3f} mA with a tail of {high} fingers, over the "
                                                  f"{ceiling:.3f} mA that its margin leaves of the {self.limits['idd']['max']:g} mA limit"),
                    ])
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
        """The least second stage for which the loops and the -3 dB window keep their margins (design review R5, R6)

        M5 is searched in whole units of its finger multiple.
        """
        step = self.design.devices["M5"]["multiple"]
        high = choice.m5_fingers // step
        met, best = self.loops_met(choice)
        if met:
            low = high
            while low > 1:
                low = max(1, low * 4 // 5)
                met, loops = self.loops_met(self.with_m5(best, low * step))
                if not met:
                    break
                high, best = low, loops
            else:
                return best
        else:
            while True:
                low, high = high, math.ceil(high * 1.25)
                met, loops = self.loops_met(self.with_m5(best, high * step))
                if met:
                    best = loops
                    break
                evaluation = self.evaluation(self.with_m5(best, high * step))
                if evaluation.worst("idd").value > self.limits["idd"]["max"] * (1 - self.design.margins["idd_fraction"]):
                    raise Infeasible(evaluation.failures())
                best = loops
        while high - low > 1:
            middle = (low + high) // 2
            met, loops = self.loops_met(self.with_m5(best, middle * step))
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
