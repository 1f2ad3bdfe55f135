"""Predicted figures of every grid point, judged row by row"""

import math
from dataclasses import dataclass, replace

import numpy as np

from amethyst_sizer import model
from amethyst_sizer.design_input import ROWS, applies
from amethyst_sizer.equations import BOLTZMANN
from amethyst_sizer.passives import Resistor

NOISE_BAND = (1e5, 5.6e6)
SPOT_FREQUENCY = 5.6e6
GAIN_FREQUENCY = 1e3
SLOW = {"corner": "ss", "temperature": 125, "trim_tail": 0}


@dataclass
class Failure:
    row: str
    where: str
    best: str

    def __str__(self):
        return f"row {self.row} fails at {self.where}: {self.best}"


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
        geometry = {name: self.sizer.capacitor(name, getattr(choice, name)) for name in ("cc", "ccm1", "ccm2", "cf")}
        for name, item in geometry.items():
            setattr(self.small, name, self.passive_values(item))
        self.circuit.passives = self.circuit.passives.replaced(**geometry)
        self.choice = choice
        self.figures = compute(self.small, self.ops, need)

    def margins_only(self, choice, need):
        for name in ("cc", "ccm1", "ccm2", "cf"):
            setattr(self.small, name, self.passive_values(self.sizer.capacitor(name, getattr(choice, name))))
        return compute(self.small, self.ops, need)

    def choose_loops(self, choice):
        """Smallest CCM1, CCM2 and Cc that keep the phase margins, then Cf centred in the window"""
        target = self.design.margins["phase_deg"]
        ladder = self.design.ccm_ladder
        current = replace(choice, ccm1=ladder[-1], ccm2=ladder[-1])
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
