"""Filter model and sizer tests"""

import json
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from amethyst_sizer import design_input, equations, model, search, sizer
from amethyst_sizer.design_input import SizingError, load_design, load_limits
from amethyst_sizer.equations import KELVIN
from amethyst_sizer.evaluation import NOISE_BAND, SPOT_FREQUENCY, Evaluation, Worst, compute
from amethyst_sizer.lookup import Tables
from amethyst_sizer.model import NMOS, PMOS, Conditions, DeviceOp, ModelError, OperatingPoint, Point, Slices
from amethyst_sizer.passives import Passives
from amethyst_sizer.search import Choice, Sizer

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "design" / "aaf.toml"
LIMITS_FILE = ROOT / "signoff" / "aaf.limits.toml"
TABLES = ROOT / "build" / "tables"
PASSIVES = ROOT / "build" / "passives"

DESIGN = load_design(DESIGN_FILE)
LIMITS = load_limits(LIMITS_FILE)

# grid points on the grid of every row, and one on none
JUDGED = (Point("ss", 3.6, 125, 3, 3), Point("ff", 3.6, -40, 3, 3))
OFF_GRID = Point("tt", 3.3, 27, 0, 0)


# small-signal points

BASE = {
    "temperature": 300.0,
    "gm1": 1e-3, "gds1": 5e-6, "cgg1": 1e-18, "cgd1": 1e-18, "cdg1": 1e-18, "sid1": 0.0, "sfl1": 0.0, "rg1": 0.0,
    "gm3": 1e-3, "gds3": 5e-6, "cgg3": 1e-18, "cgd3": 1e-18, "cdg3": 1e-18, "sid3": 0.0, "sfl3": 0.0, "rg3": 0.0,
    "gm5": 5e-3, "gds5": 20e-6, "cgg5": 1e-18, "cgd5": 1e-18, "cdg5": 1e-18, "sid5": 0.0, "sfl5": 0.0, "rg5": 0.0,
    "gm7": 5e-3, "gds7": 20e-6, "cgg7": 1e-18, "cgd7": 1e-18, "cdg7": 1e-18, "sid7": 0.0, "sfl7": 0.0, "rg7": 0.0,
    "cdb1": 0.0, "cdb3": 0.0, "cdb5": 0.0, "cdb7": 0.0, "cdb_tail": 0.0, "cdb_cm": 0.0,
    "gds_tail": 1e-6, "gds_cm": 1e-6,
    "rf": 2500.0, "cf": 1e-18, "rz": 200.0, "cc": 1e-18, "rcm1": 50e3, "ccm1": 1e-18, "rcm2": 20e3, "ccm2": 1e-18,
    "rs": 250.0, "cl": 1e-18,
    "wire_vin": 0.0, "wire_o1": 0.0, "wire_vout": 0.0, "wire_cm1": 0.0, "wire_cm2": 0.0, "wire_tail": 0.0,
}

# a first stage of near-infinite gain, a 1 S second stage and Rz = 1/gm5, so the OTA is an integrator of 198.9 MHz
NEAR_IDEAL = {"gds1": 1e-9, "gds3": 1e-9, "rcm1": 1e9, "gm5": 1.0, "rz": 1.0, "cc": 0.8e-12, "cf": 7e-12}


def amplifier(**changes):
    """One small-signal point of the filter, every figure a numpy array of length 1"""
    values = {**BASE, **changes}
    return SimpleNamespace(count=1, **{name: np.array([float(value)]) for name, value in values.items()})


def fake_ops(count):
    """Operating points that carry only a grid point and a supply current"""
    return [SimpleNamespace(point=JUDGED[0], idd=1e-3) for _ in range(count)]


# fake grid evaluations

PASSING = {"gain_dc": 60.0, "zin": 50.0, "noise": 18e-12, "pm_dm": 70.0, "pm_cm1": 70.0, "pm_cm2": 70.0,
           "f3db": 8e6, "idd": 2.5e-3}
DEVICES = ("MR", "MT", "M1", "M3", "M5", "M7", "MCM")


def fake_op(point, spare):
    """Operating point whose M7 has this VDS - VDSAT and every other device 0.8 V"""
    devices = {name: DeviceOp(1.0, 1.0, {"vdsat": 1.0 - (spare if name == "M7" else 0.8)}) for name in DEVICES}
    return OperatingPoint(point, devices, {}, 1.65, Conditions(20e-6, 250.0, 1e-12), point.vdd)


def evaluation(points=JUDGED, spare=None, sid1=None, gate=None, **figures):
    """Evaluation without a sizer: every row passes except the figures given"""
    count = len(points)
    result = object.__new__(Evaluation)
    result.points = list(points)
    result.limits, result.design = LIMITS, DESIGN
    result.figures = {"errors": [], **{name: np.full(count, value) for name, value in PASSING.items()}}
    for name, values in figures.items():
        result.figures[name] = np.asarray(values, dtype=float)
    spare = [0.8] * count if spare is None else spare
    result.ops = [fake_op(point, value) for point, value in zip(points, spare)]
    small = {"temperature": np.full(count, 300.0)}
    for suffix in "1357":
        small["gm" + suffix] = np.full(count, 1e-3)
        small["sid" + suffix] = np.full(count, 1e-23)
    if sid1 is not None:
        small["sid1"] = np.asarray(sid1, dtype=float)
    result.small = SimpleNamespace(**small)
    result.circuit = SimpleNamespace(gate={name: 0.0 for name in ("M1", "M3", "M5", "M7")} | (gate or {}))
    return result


# design and limits files

def table_span(text, header):
    """Start and end of one table of a TOML text, from its header line to the next header"""
    start = text.index(header + "\n")
    following = re.search(r"^\[", text[start + len(header):], re.M)
    return start, start + len(header) + following.start() if following else len(text)


def without_table(text, header):
    start, end = table_span(text, header)
    return text[:start] + text[end:]


def with_entry(text, header, key, value):
    """The text with one key of a table set to a TOML value, or removed where value is None"""
    start, end = table_span(text, header)
    line = "" if value is None else f"{key} = {value}"
    block, count = re.subn(rf"^{key} = .*$", line, text[start:end], flags=re.M)
    assert count == 1, f"{header} of the file holds no single {key}"
    return text[:start] + block + text[end:]


def spec_span(text, row):
    start = text.index(f'[[spec]]\nname = "{row}"\n')
    following = text.find("[[", start + 2)
    return start, following if following >= 0 else len(text)


def without_row(text, row):
    start, end = spec_span(text, row)
    return text[:start] + text[end:]


def with_row_entry(text, row, key, value):
    start, end = spec_span(text, row)
    block, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text[start:end], flags=re.M)
    assert count == 1, f"row {row} of the limits file holds no single {key}"
    return text[:start] + block + text[end:]


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# built tables and passives

@pytest.fixture(scope="module")
def tables():
    assert (TABLES / "manifest.json").is_file(), "the gm/ID tables are not built; run make tables"
    return Tables(TABLES)


@pytest.fixture(scope="module")
def passives():
    assert (PASSIVES / "passives.json").is_file(), "the kit passives are not measured; run make passives"
    return Passives(PASSIVES)


# stage gain, GBW and closed-loop corner

def test_open_loop_gain_is_the_product_of_the_stage_gains():
    # A1 = gm1/(gds1 + gds3 + 1/RCM1) = 1 mS/(5 + 5 + 20 uS) = 33.33
    # the output sees Rf in series with Rs, since the far end of Rf is the opposite input held by Rs:
    # A2 = gm5/(gds5 + gds7 + 1/RCM2 + 1/(Rf + Rs)) = 5 mS/(20 + 20 + 50 + 363.6 uS) = 11.02
    # A1·A2 = 367.4 (51.30 dB)
    small = amplifier()
    first = equations.stage_gain(1e-3, 5e-6, 5e-6, 1 / 50e3)
    second = equations.stage_gain(5e-3, 20e-6, 20e-6, 1 / 20e3, 1 / (2500 + 250))
    assert first * second == pytest.approx(367.40, rel=1e-4)
    gain = model.open_loop(small, [1e3])[0, 0]
    assert abs(gain) == pytest.approx(first * second, rel=1e-4)
    assert gain.real > 0


def test_gbw_is_gm1_over_cc():
    # gm1/(2π·Cc) = 1 mS/(2π · 1 pF) = 159.2 MHz; gm5 of 100 mS keeps the second pole and the loading
    # of GL = 454 uS out of the way (gm5/(gm5 + GL) = 0.995), and Rz = 1/gm5 cancels the zero
    small = amplifier(cc=1e-12, gm5=0.1, rz=10.0)
    gbw = SPOT_FREQUENCY * abs(model.open_loop(small, [SPOT_FREQUENCY])[0, 0])
    assert gbw == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=0.01)


def test_stage_gains_split_the_open_loop_gain():
    # A1 = 1 mS/30 uS = 33.33 (30.458 dB) and A2 = 5 mS/453.6 uS = 11.02 (20.845 dB), 51.303 dB together
    figures = compute(amplifier(), fake_ops(1), ("rest",))
    assert 20 * math.log10(1e-3 / 30e-6) == pytest.approx(30.458, abs=1e-3)
    assert 20 * math.log10(5e-3 / (90e-6 + 1 / 2750)) == pytest.approx(20.845, abs=1e-3)
    assert figures["a1"][0] == pytest.approx(30.458, abs=0.01)
    assert figures["a2"][0] == pytest.approx(20.845, abs=0.01)
    assert figures["gain_dc"][0] == pytest.approx(51.303, abs=0.01)


def test_corner_of_a_near_ideal_ota_follows_the_exact_equation():
    # GBW = 1 mS/(2π · 0.8 pF) = 198.9 MHz, τ = 2500 · 7 pF = 17.5 ns, noise gain 1 + 2500/250 = 11
    # D(jω) = 1 + jω·(17.5 + 11 · 0.800) ns - ω²·17.5 ns · 0.800 ns = 1 + jω·26.3 ns - ω²·1.40e-17 s²
    # |D|² = 2 gives 6.18 MHz; the first-order 1/(2π · 26.3 ns) = 6.05 MHz is 2 % low
    small = amplifier(**NEAR_IDEAL)
    gbw = 1e-3 / (2 * math.pi * 0.8e-12)
    expected = equations.closed_loop_corner(2500, 7e-12, 250, gbw)
    assert expected == pytest.approx(6.18e6, rel=2e-3)
    assert model.corner(small)[0] == pytest.approx(expected, rel=0.01)


def test_corner_with_a_huge_gbw_is_that_of_rf_and_cf():
    # 1/(2π · 2500 · 7 pF) = 1/(2π · 17.5 ns) = 9.095 MHz; GBW = 1 S/(2π · 1 pF) = 159 GHz adds 11/(2π · 159 GHz) = 0.011 ns
    small = amplifier(gds1=1e-9, gds3=1e-9, rcm1=1e9, gm1=1.0, gm5=100.0, rz=0.01, cc=1e-12, cf=7e-12, cl=1e-15)
    assert model.corner(small)[0] == pytest.approx(9.095e6, rel=0.005)


def test_input_impedance_at_the_spot_frequency():
    # Zf = 2500/(1 + j·2π · 5.6 MHz · 17.5 ns) = 2500/(1 + 0.616j), |Zf| = 2129 ohm
    # A = GBW/(jf) = 198.9/5.6 = -35.5j, |1 + A| = 35.5, |Zin| = 2129/35.5 = 59.9 ohm
    small = amplifier(**NEAR_IDEAL)
    gbw = 1e-3 / (2 * math.pi * 0.8e-12)
    expected = equations.input_impedance(2500, 7e-12, SPOT_FREQUENCY, gbw)
    assert expected == pytest.approx(59.9, rel=2e-3)
    assert model.input_impedance(small, SPOT_FREQUENCY)[0] == pytest.approx(expected, rel=0.01)


# input-referred noise

# The thermal noise of RCM1, RCM2 and Rz cannot be switched off. RCM1 and RCM2 are set to 1e15 ohm and Rz to
# 10 mohm, which leaves their share of the Rf noise below 1e-12.
QUIET = {"gds1": 1e-9, "gds3": 1e-9, "rcm1": 1e15, "rcm2": 1e15, "gm5": 100.0, "rz": 0.01, "cc": 1e-12, "cl": 1e-15}


def test_noise_of_rf_alone():
    # 4kT/Rf = 4 · 1.380649e-23 · 300 / 2500 = 6.627e-24 A²/Hz, 2.574 pA/rtHz per node
    small = amplifier(**QUIET, gm1=1.0, cf=7e-12)
    split = model.noise(small, *NOISE_BAND)
    expected = equations.filter_noise(0.0, 250, 2500, 300 - KELVIN)

    # pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which would pass any noise figure
    assert expected == pytest.approx(2.574e-12, rel=1e-3, abs=0)
    assert math.sqrt(split["Rf"][0]) == pytest.approx(expected, rel=1e-3, abs=0)
    assert math.sqrt(sum(split.values())[0]) == pytest.approx(expected, rel=1e-3, abs=0)


def test_noise_of_the_input_pair_white_noise():
    # a drain noise sid1 at O1 is a gate voltage of sid1/gm1² = 1e-22/(5 mS)² = 4e-18 V²/Hz, and the current
    # that holds it at the input node is that voltage times |1/Rs + 1/Rf + jωCf|
    # the band average of that over 0.1 to 5.6 MHz is (1/250 + 1/2500)² + (2π · 50 pF)² · (f2³ - f1³)/(3·(f2 - f1))
    #   = 1.936e-5 + 9.870e-20 · 1.064e13 = 1.936e-5 + 1.050e-6 = 2.041e-5 S²
    # so 4e-18 · 2.041e-5 = 8.164e-23 A²/Hz; leaving out the band average would be 5 % low
    small = amplifier(**QUIET, gm1=5e-3, cf=50e-12, sid1=1e-22)
    low, high = NOISE_BAND
    band = (2 * math.pi * 50e-12) ** 2 * (high ** 3 - low ** 3) / (3 * (high - low))
    expected = 1e-22 / 5e-3 ** 2 * ((1 / 250 + 1 / 2500) ** 2 + band)
    assert expected == pytest.approx(8.164e-23, rel=1e-3, abs=0)
    assert model.noise(small, low, high)["M1"][0] == pytest.approx(expected, rel=2e-3, abs=0)


# G = 1/Rs + 1/Rf = 1/250 + 1/2500 = 4.4 mS, the admittance that a gate-referred voltage drives at the input node
FLAT = 1 / 250 + 1 / 2500


def test_noise_of_the_first_stage_load_white_and_flicker():
    # M3's drain noise enters O1 as M1's does, so it refers to the gate as (sid3 + sfl3/f)/gm1²
    # with Cf negligible, the band average of 1/f over 0.1 to 5.6 MHz is ln(56)/5.5 MHz = 7.3188e-7 /Hz
    # white: 1e-22/(5 mS)² · G² = 4e-18 · 1.936e-5 = 7.744e-23 A²/Hz
    # flicker: 1e-16 · 7.3188e-7/(5 mS)² · G² = 2.9275e-18 · 1.936e-5 = 5.668e-23 A²/Hz
    # in total 1.3412e-22 A²/Hz
    small = amplifier(**QUIET, gm1=5e-3, cf=1e-18, sid3=1e-22, sfl3=1e-16)
    low, high = NOISE_BAND
    flicker = math.log(high / low) / (high - low)
    expected = (1e-22 + 1e-16 * flicker) / 5e-3 ** 2 * FLAT ** 2
    assert flicker == pytest.approx(7.3188e-7, rel=1e-4)
    assert expected == pytest.approx(1.3412e-22, rel=1e-3, abs=0)
    assert model.noise(small, low, high)["M3"][0] == pytest.approx(expected, rel=5e-3, abs=0)


# a first stage of gain gm1/G1 = 1 mS/30 uS = 33.3, a second stage of 0.1 S and compensation
# capacitors of 1 aF, so every node is flat over the band and the loop gain is near 8000
SECOND_STAGE = {**QUIET, "gds1": 15e-6, "gds3": 15e-6, "gm1": 1e-3, "gm5": 0.1, "cc": 1e-18, "cf": 1e-18}


def test_noise_of_the_second_stage_white():
    # a drain current at the output is a voltage of i/gm5 in series with the M5 gate, which O1 can only
    # hold with a gate voltage of G1/gm1 of it; referred to the gate the drain noise of M5 is
    # sid5 · (G1/(gm1·gm5))² = 1e-20 · (30 uS/(1 mS · 0.1 S))² = 1e-20 · (0.3 ohm)² = 9e-22 V²/Hz
    # and at the input node 9e-22 · G² = 9e-22 · 1.936e-5 = 1.7424e-26 A²/Hz
    small = amplifier(**SECOND_STAGE, sid5=1e-20)
    expected = 1e-20 * (30e-6 / (1e-3 * 0.1)) ** 2 * FLAT ** 2
    assert expected == pytest.approx(1.7424e-26, rel=1e-4, abs=0)
    assert model.noise(small, *NOISE_BAND)["M5"][0] == pytest.approx(expected, rel=5e-3, abs=0)


def test_noise_of_the_second_stage_load_gate_resistance():
    # M7's gate resistance gives a drain noise of 4kT·rg·gm7² = 4 · 1.380649e-23 · 300 · 100 · (5 mS)² = 4.1419e-23 A²/Hz
    # at the output, referred as M5's: 4.1419e-23 · (0.3 ohm)² · G² = 4.1419e-23 · 0.09 · 1.936e-5 = 7.2169e-29 A²/Hz
    small = amplifier(**SECOND_STAGE, gm7=5e-3, rg7=100.0)
    drain = 4 * 1.380649e-23 * 300 * 100 * 5e-3 ** 2
    expected = drain * (30e-6 / (1e-3 * 0.1)) ** 2 * FLAT ** 2
    assert drain == pytest.approx(4.1419e-23, rel=1e-4, abs=0)
    assert expected == pytest.approx(7.2169e-29, rel=1e-4, abs=0)
    assert model.noise(small, *NOISE_BAND)["M7"][0] == pytest.approx(expected, rel=5e-3, abs=0)


# supply current

def test_supply_current_counts_reference_tail_and_both_second_stage_branches():
    # 20 uA + 400 uA + 2 · 1.2 mA = 2.82 mA; the second-stage branches carry ICM, so MCM is not added again
    devices = {"MT": DeviceOp(1.0, 1.0, {"ids": 400e-6}), "M5": DeviceOp(1.0, 1.0, {"ids": 1.2e-3}),
               "MCM": DeviceOp(1.0, 1.0, {"ids": 40e-6})}
    op = OperatingPoint(JUDGED[0], devices, {}, 1.65, Conditions(20e-6, 250.0, 1e-12), 3.6)
    assert op.idd == pytest.approx(2.82e-3, rel=1e-12, abs=0)
    assert op.idd == pytest.approx(equations.supply_current(20e-6, 400e-6, 2 * 1.2e-3 / 400e-6, 0.0, 0.0), rel=1e-12, abs=0)


# loops

def test_phase_margin_of_a_two_pole_loop():
    # L = 1e4/((1 + jf/1 kHz)(1 + jf/10 MHz)); |L| = 1 where x = fc² solves
    # x²/(1 kHz · 10 MHz)² + x·(1/(1 kHz)² + 1/(10 MHz)²) + 1 - 1e8 = 0, so x = 6.180e13 Hz² and fc = 7.861 MHz
    # PM = 180 - atan(7861) - atan(0.7861) = 180 - 89.993 - 38.17 = 51.83 deg
    frequencies = model.LOOP_FREQUENCIES
    loop = 1e4 / ((1 + 1j * frequencies / 1e3) * (1 + 1j * frequencies / 1e7))
    a, b, c = 1 / (1e3 * 1e7) ** 2, 1 / 1e3 ** 2 + 1 / 1e7 ** 2, 1 - 1e8
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e7))
    assert crossover == pytest.approx(7.861e6, rel=1e-3)
    assert expected == pytest.approx(51.83, abs=0.01)
    margin = model.phase_margin(frequencies, loop)
    assert not margin.error
    assert margin.degrees == pytest.approx(expected, abs=0.1)
    assert margin.crossover == pytest.approx(crossover, rel=0.005)


def test_return_ratio_of_the_differential_loop_with_cc_alone():
    # T = gm1·β·(gm5 - Yc)/(G1·GL + Yc·(G1 + GL + gm5)), β = Rs/(Rs + Rf) = 0.0909, Yc = 1/(Rz + 1/(jωCc))
    # G1 = 30 uS, GL = 20 + 20 + 50 + 363.6 = 453.6 uS; at 10 MHz Yc = 0.79 + 62.8j uS
    # G1·GL = 1.361e-8 S², Yc·5.484 mS = (0.433 + 34.45j)e-8 S²
    # T = 9.09e-5 · (5e-3 - 62.8e-6j)/((1.794 + 34.45j)e-8) = 0.052 - 1.317j, |T| = 1.318 at -87.7 deg
    caps = {name: 0.0 for name in ("cgg1", "cgd1", "cgg3", "cgd3", "cgg5", "cgd5", "cgg7", "cgd7", "cf", "ccm1", "ccm2", "cl")}
    small = amplifier(cc=1e-12, **caps)
    ratio = model.return_ratio(model.differential(small, gm1=False), [1e7], model.O1, model.IN, small.gm1,
                               small.cdg1 - small.cgd1)[0, 0]
    admittance = 1 / (200 + 1 / (2j * math.pi * 1e7 * 1e-12))
    load = 90e-6 + 1 / 2750
    expected = 1e-3 * 250 / 2750 * (5e-3 - admittance) / (30e-6 * load + admittance * (30e-6 + load + 5e-3))
    assert expected == pytest.approx(0.052 - 1.317j, abs=2e-3)
    assert ratio == pytest.approx(expected, rel=1e-6)


def test_return_ratio_of_the_differential_loop_with_a_transcapacitance():
    # the charge part of gm1 makes the gate-to-drain transfer gm1 - jω·cm with cm = cdg1 - cgd1
    # cm = 1.6 pF at 10 MHz gives ω·cm = 2π · 1e7 · 1.6e-12 = 100.5 uS, a tenth of gm1, so
    # T = (1 - 0.1005j) · (0.052 - 1.317j) = (0.052 - 0.1324) + (-1.317 - 0.0052)j = -0.080 - 1.322j
    caps = {name: 0.0 for name in ("cgg1", "cgd1", "cgg3", "cgd3", "cgg5", "cgd5", "cgg7", "cgd7", "cf", "ccm1", "ccm2", "cl")}
    small = amplifier(cc=1e-12, cdg1=1.6e-12, **caps)
    ratio = model.return_ratio(model.differential(small, gm1=False), [1e7], model.O1, model.IN, small.gm1,
                               small.cdg1 - small.cgd1)[0, 0]
    admittance = 1 / (200 + 1 / (2j * math.pi * 1e7 * 1e-12))
    load = 90e-6 + 1 / 2750
    without = 1e-3 * 250 / 2750 * (5e-3 - admittance) / (30e-6 * load + admittance * (30e-6 + load + 5e-3))
    expected = (1e-3 - 2j * math.pi * 1e7 * 1.6e-12) / 1e-3 * without
    assert expected == pytest.approx(-0.080 - 1.322j, abs=2e-3)
    assert ratio == pytest.approx(expected, rel=1e-6)


# common-mode loops; a gm5 of 1 pS cuts the path from the first stage to the output, so each loop stands alone
ALONE = {"gm5": 1e-12}


def test_return_ratio_of_the_second_stage_cm_loop_at_1_khz():
    # with the M7 source cut, the output sees gds5 + gds7, Rf in series with Rs, and RCM2 in series with
    # the half ICM source 2/gds_cm; the sense network hands (2/gds_cm)/(RCM2 + 2/gds_cm) of the output to the M7 gates:
    # divider = 2 Mohm/(20 kohm + 2 Mohm) = 0.990099
    # G = 20 + 20 + 1e6/2750 + 1e6/2.02e6 uS = 40 + 363.636 + 0.495 = 404.131 uS
    # T = gm7 · divider/G = 5 mS · 0.990099/404.131 uS = 12.250
    small = amplifier(**ALONE)
    divider = (2 / 1e-6) / (20e3 + 2 / 1e-6)
    conductance = 20e-6 + 20e-6 + 1 / (2500 + 250) + 1 / (20e3 + 2 / 1e-6)
    expected = 5e-3 * divider / conductance
    assert expected == pytest.approx(12.250, rel=1e-4)
    ratio = model.return_ratio(model.common_mode(small, "m7"), [1e3], model.OUT, model.J2, small.gm7,
                               small.cdg7 - small.cgd7)[0, 0]
    print(f"cm2 return ratio at 1 kHz: {ratio:.5f}, by hand {expected:.5f}")
    assert ratio.real == pytest.approx(expected, rel=1e-5)
    assert abs(ratio.imag) < 1e-4 * expected


def test_return_ratio_of_the_first_stage_cm_loop_at_1_khz():
    # with the M3 source cut, no current flows in RCM1 at DC, so the M3 gates follow O1. O1 drives the output
    # through gm5, the output is held by its own CM loop, and Rf and Rs hand β = 250/2750 = 0.090909 of it back
    # to the input-pair gates, whose CM current reaches O1 only through half the tail, g_t = gds_tail/2 = 10 uS.
    # output: Y_o = gm7·divider + G = 5 mS · 0.990099 + 404.131 uS = 5.354626 mS, so v(out) = -gm5·v(o1)/Y_o
    # pair: the current into O1 is -g_t·v(s), v(s) = (gm1·v(in) + gds1·v(o1))/Σ, Σ = gm1 + gds1 + g_t = 1.015 mS
    # x = gm1·β·gm5/Y_o = 1 mS · 0.090909 · 5 mS/5.354626 mS = 84.889 uS
    # T = gm3/(gds3 + g_t·(gds1 - x)/Σ) = 1 mS/(5 uS + 10 uS · (5 - 84.889) uS/1.015 mS) = 1 mS/4.21292 uS = 237.37
    small = amplifier(gds_tail=20e-6)
    output = 5e-3 * (2 / 1e-6) / (20e3 + 2 / 1e-6) + 20e-6 + 20e-6 + 1 / 2750 + 1 / (20e3 + 2 / 1e-6)
    returned = 1e-3 * (250 / 2750) * 5e-3 / output
    expected = 1e-3 / (5e-6 + 10e-6 * (5e-6 - returned) / (1e-3 + 5e-6 + 10e-6))
    assert output == pytest.approx(5.354626e-3, rel=1e-6)
    assert returned == pytest.approx(84.889e-6, rel=1e-4)
    assert expected == pytest.approx(237.37, rel=1e-4)
    ratio = model.return_ratio(model.common_mode(small, "m3"), [1e3], model.O1, model.J1, small.gm3,
                               small.cdg3 - small.cgd3)[0, 0]
    print(f"cm1 return ratio at 1 kHz: {ratio:.4f}, by hand {expected:.4f}")
    assert ratio.real == pytest.approx(expected, rel=1e-5)
    assert abs(ratio.imag) < 1e-4 * expected


def test_cm_margins_of_single_pole_loops():
    # a 1 pF load makes the second-stage CM loop a single pole: T0 = 12.250, so |T| = 1 where
    # f/fp = sqrt(T0² - 1) = 12.209, and the margin is 180 - atan(12.209) = 180 - 85.32 = 94.68 deg
    # 1 pF from O1 to ground (cgg5 - cgd5) does the same for the first-stage loop:
    # T0 = 199.90, margin 180 - atan(sqrt(199.90² - 1)) = 180 - 89.71 = 90.29 deg
    small = amplifier(**ALONE, cl=1e-12, cgg5=1e-12 + 1e-18)
    figures = compute(small, fake_ops(1), ("cm1", "cm2"))
    second = 180 - math.degrees(math.atan(math.sqrt(12.250 ** 2 - 1)))
    first = 180 - math.degrees(math.atan(math.sqrt(199.90 ** 2 - 1)))
    assert second == pytest.approx(94.68, abs=0.01)
    assert first == pytest.approx(90.29, abs=0.01)
    print(f"pm_cm1 {figures['pm_cm1'][0]:.2f} deg, pm_cm2 {figures['pm_cm2'][0]:.2f} deg")
    assert figures["errors"] == []
    assert figures["pm_cm2"][0] == pytest.approx(second, abs=0.1)
    assert figures["pm_cm1"][0] == pytest.approx(first, abs=0.1)


def test_cm_margin_is_the_least_of_the_two_loops():
    # the pm_cm row is judged on the smaller of pm_cm1 and pm_cm2, in either order
    for first, second in ((55.0, 65.0), (65.0, 55.0)):
        result = evaluation(pm_cm1=(70.0, first), pm_cm2=(70.0, second))
        assert result.worst("pm_cm").value == 55.0
        assert [failure.row for failure in result.failures()] == ["pm_cm"]


# gate resistance and fingers

def test_gate_resistance_of_fingers_contacted_at_both_ends():
    # Rsh·W/(3·n²·L)/fingers = 20 · 5/(3 · 4 · 0.5)/4 = 100/6/4 = 4.167 ohm
    assert model.gate_resistance(20.0, 2, 5.0, 0.5, 4) == pytest.approx(4.1667, rel=1e-4)


def test_fingers_keep_the_multiple_and_the_grid():
    # 22 um at 5 um fingers in fours: ceil(22/5/4) = 2, so 8 fingers of 2.75 um
    assert search.fingers_for(22.0, 5.0, 4) == (8, pytest.approx(2.75, abs=1e-9))
    # 12 um in fingers of up to 5 um: 3 fingers of 4.00 um
    assert search.fingers_for(12.0, 5.0) == (3, pytest.approx(4.0, abs=1e-9))


def test_fingers_under_the_least_width_are_refused():
    with pytest.raises(SizingError, match="under 0.3 um"):
        search.fingers_for(1.0, 5.0, 4)


# worst point of each row

def test_rows_apply_on_their_own_grid():
    assert design_input.applies(LIMITS, "idd", Point("tt", 3.6, 27, 3, 3))
    assert not design_input.applies(LIMITS, "idd", Point("tt", 3.3, 27, 3, 3))
    assert not design_input.applies(LIMITS, "idd", Point("tt", 3.6, 27, 0, 3))
    assert not design_input.applies(LIMITS, "gain_dc", Point("tt", 3.0, 27, 0, 0))


@pytest.mark.parametrize("values", [(18e-12, 21e-12), (21e-12, 18e-12)])
def test_worst_of_a_max_row_is_the_greatest(values):
    worst = evaluation(noise=values).worst("noise")
    assert worst.value == pytest.approx(21.0)
    assert worst.index == values.index(21e-12)
    assert worst.label == JUDGED[worst.index].label()


@pytest.mark.parametrize("values", [(50.0, 55.0), (55.0, 50.0)])
def test_worst_of_a_min_row_is_the_least(values):
    worst = evaluation(gain_dc=values).worst("gain_dc")
    assert worst.value == 50.0
    assert worst.index == values.index(50.0)


@pytest.mark.parametrize("values, expected", [
    # margins 6.0/5.6 - 1 = 7.1 % at the low edge and 1 - 10/11 = 9.1 % at the high edge
    ((6.0e6, 10.0e6), 6.0), ((10.0e6, 6.0e6), 6.0),
    # margins 7.0/5.6 - 1 = 25 % and 1 - 10.8/11 = 1.8 %
    ((7.0e6, 10.8e6), 10.8), ((10.8e6, 7.0e6), 10.8),
])
def test_worst_of_the_window_is_nearest_its_edge(values, expected):
    worst = evaluation(f3db=values).worst("f3db")
    assert worst.value == pytest.approx(expected)
    assert worst.index == values.index(expected * 1e6)


def test_worst_skips_points_off_the_row_grid():
    worst = evaluation(points=JUDGED + (OFF_GRID,), noise=(18e-12, 19e-12, 40e-12)).worst("noise")
    assert worst.value == pytest.approx(19.0)
    assert worst.index == 1


@pytest.mark.parametrize("spare", [(0.049, 0.3), (0.3, 0.049)])
def test_headroom_is_the_least_over_the_grid(spare):
    value, label = evaluation(spare=spare).headroom()["M7"]
    assert value == pytest.approx(0.049)
    assert label == JUDGED[spare.index(0.049)].label()


@pytest.mark.parametrize("phases, expected", [((-100.0, -150.0), 80.0), ((-150.0, -100.0), 30.0)])
def test_phase_margin_is_taken_at_the_first_crossing(phases, expected):
    # the loop starts at -10 deg, falls under 0 dB at 100 kHz, comes back and falls again at 10 MHz
    frequencies = model.sweep(1e3, 1e9, 40)
    magnitude = np.select([frequencies < 1e5, frequencies < 1e6, frequencies < 1e7], [10.0, 0.5, 10.0], 0.1)
    phase = np.select([frequencies < 3e4, frequencies < 1e6], [-10.0, phases[0]], phases[1])
    margin = model.phase_margin(frequencies, magnitude * np.exp(1j * np.radians(phase)))
    assert margin.degrees == pytest.approx(expected)
    assert 9e4 < margin.crossover < 1.1e5


# margins kept to each limit

@pytest.mark.parametrize("row, figure, kept, refused", [
    # 23.2 pA/rtHz · (1 - 0.10) = 20.88 pA/rtHz
    ("noise", "noise", 20.86e-12, 20.90e-12),
    # 5.6 MHz · 1.04 = 5.824 MHz and 11 MHz · 0.96 = 10.56 MHz
    ("f3db", "f3db", 5.83e6, 5.82e6),
    ("f3db", "f3db", 10.55e6, 10.57e6),
    # 50 deg + 10 deg kept = 60 deg
    ("pm_dm", "pm_dm", 60.1, 59.9),
    ("pm_cm", "pm_cm1", 60.1, 59.9),
    ("pm_cm", "pm_cm2", 60.1, 59.9),
    # 48 dB + 1 dB = 49 dB
    ("gain_dc", "gain_dc", 49.05, 48.95),
    # 100 ohm · 0.9 = 90 ohm
    ("zin", "zin", 89.9, 90.1),
    # 3.5 mA · 0.9 = 3.15 mA
    ("idd", "idd", 3.14e-3, 3.16e-3),
])
def test_failures_keep_the_margin_of_each_row(row, figure, kept, refused):
    passing = PASSING[figure]
    assert evaluation(**{figure: (passing, kept)}).failures() == []
    failures = evaluation(**{figure: (passing, refused)}).failures()
    assert [failure.row for failure in failures] == [row]
    assert failures[0].where == JUDGED[1].label()


def test_failures_keep_the_headroom():
    assert evaluation(spare=(0.8, 0.051)).failures() == []
    failures = evaluation(spare=(0.8, 0.049)).failures()
    assert [failure.row for failure in failures] == ["headroom"]
    assert "M7" in failures[0].best and "49 mV" in failures[0].best


def test_failures_report_loop_errors():
    result = evaluation()
    result.figures["errors"] = [("pm_dm", JUDGED[0].label(), "pm_dm: loop gain starts at -6.0 dB")]
    assert [failure.row for failure in result.failures()] == ["pm_dm"]


def test_failures_refuse_a_corner_that_cannot_be_found():
    # Rf·Cf = 2500 · 0.2 pF puts the corner at 318 MHz, above the 100 MHz that model.corner searches
    small = amplifier(gds1=1e-9, gds3=1e-9, rcm1=1e9, gm1=1.0, gm5=100.0, rz=0.01, cc=1e-12, cf=0.2e-12, cl=1e-15)
    corner = model.corner(small)
    assert np.isnan(corner[0])
    failures = evaluation(f3db=(8e6, corner[0])).failures()
    assert "f3db" in [failure.row for failure in failures]


def test_window_margin_skips_points_off_the_row_grid():
    result = evaluation(points=JUDGED + (OFF_GRID,), f3db=(8e6, 8e6, 5e6))
    assert result.worst("f3db").value == pytest.approx(8.0)
    assert result.failures() == []


# design rules

# two points at the slow end of the window (ss, 125 C, tail code 0) and one far from it
SLOW_POINTS = (Point("ss", 3.0, 125, 0, 0), Point("ss", 3.6, 125, 0, 3))
FAST_POINT = Point("ff", 3.6, -40, 3, 3)


@pytest.mark.parametrize("gbw, index", [((199e6, 201e6), 0), ((201e6, 199e6), 1)])
def test_slow_gbw_under_its_floor_fails(gbw, index):
    # the fast point's 150 MHz lies outside the slow set and must not be judged
    result = evaluation(points=SLOW_POINTS + (FAST_POINT,), gbw=(*gbw, 150e6))
    failures = result.failures()
    assert [failure.row for failure in failures] == ["gbw"]
    assert failures[0].where == SLOW_POINTS[index].label()
    assert "199 MHz" in failures[0].best


def test_slow_gbw_over_its_floor_passes():
    result = evaluation(points=SLOW_POINTS + (FAST_POINT,), gbw=(201e6, 202e6, 150e6))
    assert result.slow_gbw().value == pytest.approx(201.0)
    assert result.failures() == []


def test_gate_noise_share_by_hand():
    # 4kT·rg·gm²/sid = 4 · 1.380649e-23 · 300 · 10 · (1 mS)²/1e-23 = 1.657e-2
    share, _ = evaluation(gate={"M1": 10.0}).gate_noise()["M1"]
    assert 4 * 1.380649e-23 * 300 * 10 * 1e-6 / 1e-23 == pytest.approx(0.016568, rel=1e-4)
    assert share == pytest.approx(0.016568, rel=1e-4)


def sid_for_share(share, rg=10.0):
    """White drain noise of M1 (gm 1 mS, 300 K) at which its gate resistance gives this share"""
    return 4 * 1.380649e-23 * 300 * rg * 1e-3 ** 2 / share


@pytest.mark.parametrize("shares, index", [((0.049, 0.051), 1), ((0.051, 0.049), 0)])
def test_gate_noise_share_over_its_limit_fails(shares, index):
    result = evaluation(gate={"M1": 10.0}, sid1=[sid_for_share(share) for share in shares])
    share, label = result.gate_noise()["M1"]
    assert share == pytest.approx(0.051, rel=1e-9)
    assert label == JUDGED[index].label()
    failures = result.failures()
    assert [failure.row for failure in failures] == ["gate_resistance"]
    assert failures[0].where == JUDGED[index].label()
    assert "M1" in failures[0].best and "5.1 %" in failures[0].best


def test_gate_noise_share_under_its_limit_passes():
    result = evaluation(gate={"M1": 10.0}, sid1=[sid_for_share(0.049), sid_for_share(0.048)])
    assert result.gate_noise()["M1"][0] == pytest.approx(0.049, rel=1e-9)
    assert result.failures() == []


# gate resistance read from the kit's model files

KIT_CASE = ROOT / "tests" / "cases" / "gate_kit"


def test_kit_gate_resistance_of_the_installed_kit():
    # the kit's PSP cards give rshg of 20 and 40 ohm/sq, and every branch of both subcircuits ngcon = 2
    assert model.kit_gate_resistance() == {NMOS: (20.0, 2), PMOS: (40.0, 2)}


def test_kit_gate_resistance_of_a_made_up_kit(monkeypatch):
    # the case kit gives each device its own sheet resistance and contact count
    monkeypatch.setenv("PDK_ROOT", str(KIT_CASE / "good"))
    assert model.kit_gate_resistance() == {NMOS: (12.5, 1), PMOS: (33.0, 2)}


@pytest.mark.parametrize("case, message", [
    ("mixed", "cannot read rshg and ngcon of sg13_hv_nmos"),
    ("missing", "cannot read the kit's sg13_hv models"),
])
def test_kit_gate_resistance_of_a_garbled_kit(monkeypatch, case, message):
    # mixed: two branches of the NMOS subcircuit disagree on ngcon; missing: no parameter file
    monkeypatch.setenv("PDK_ROOT", str(KIT_CASE / case))
    with pytest.raises(ModelError, match=message):
        model.kit_gate_resistance()


# bad input

def test_missing_design_file(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        load_design(tmp_path / "nokit.toml")


def test_garbled_design_file(tmp_path):
    path = written(tmp_path, "aaf.toml", DESIGN_FILE.read_text() + "\n[devices.M1\ngm_id = \n")
    with pytest.raises(SizingError, match="not valid TOML"):
        load_design(path)


def test_design_lacking_a_device(tmp_path):
    path = written(tmp_path, "aaf.toml", without_table(DESIGN_FILE.read_text(), "[devices.M7]"))
    with pytest.raises(SizingError, match=re.escape("lacks [devices.M7]")):
        load_design(path)


def test_design_lacking_a_key(tmp_path):
    path = written(tmp_path, "aaf.toml", with_entry(DESIGN_FILE.read_text(), "[devices.M3]", "l_um", None))
    with pytest.raises(SizingError, match=re.escape("[devices.M3] lacks l_um")):
        load_design(path)


def test_design_with_a_gm_id_that_is_not_a_number(tmp_path):
    path = written(tmp_path, "aaf.toml", with_entry(DESIGN_FILE.read_text(), "[devices.M1]", "gm_id", '"fast"'))
    with pytest.raises(SizingError, match="gm_id = 'fast', not a number"):
        load_design(path)


def test_limits_lacking_a_row(tmp_path):
    path = written(tmp_path, "limits.toml", without_row(LIMITS_FILE.read_text(), "zin"))
    with pytest.raises(SizingError, match="has no row zin"):
        load_limits(path)


def test_device_type_without_tables(tables):
    with pytest.raises(ModelError, match="no gm/ID table for device nokit"):
        Slices(tables).get("nokit", 0.5, "tt", 27)


def test_corner_without_tables(tables):
    with pytest.raises(ModelError, match="no gm/ID table for corner nokit"):
        Slices(tables).get(PMOS, 0.5, "nokit", 27)


def test_length_without_tables(tables):
    with pytest.raises(ModelError, match="L of 0.7 um is not one of the tables' lengths"):
        Slices(tables).get(NMOS, 0.7, "tt", 27)


def test_reference_gm_id_outside_the_tables(tmp_path, tables, passives):
    path = written(tmp_path, "aaf.toml", with_entry(DESIGN_FILE.read_text(), "[devices.MR]", "gm_id", "60.0"))
    with pytest.raises(SizingError, match="MR: gm/ID of 60 /V is outside the tables"):
        Sizer(load_design(path), LIMITS, tables, passives, log=lambda message: None)


@pytest.fixture(scope="module")
def input_pair_error(tmp_path_factory, tables, passives):
    """The error of a sizing whose M1 asks for a gm/ID of 60"""
    folder = tmp_path_factory.mktemp("gm_id")
    path = written(folder, "aaf.toml", with_entry(DESIGN_FILE.read_text(), "[devices.M1]", "gm_id", "60.0"))
    run = Sizer(load_design(path), LIMITS, tables, passives, log=lambda message: None)
    with pytest.raises(SizingError) as error:
        run.size()
    return error.value


def test_input_pair_gm_id_outside_the_tables(input_pair_error):
    assert "gm/ID of 60 /V is outside the tables" in str(input_pair_error)
    assert f"{PMOS} at tt, 27 C, L 0.5 um" in str(input_pair_error)


def test_input_pair_gm_id_error_names_the_device(input_pair_error):
    assert "M1" in str(input_pair_error)


def test_loop_starting_under_0_db_has_no_margin():
    frequencies = model.LOOP_FREQUENCIES
    margin = model.phase_margin(frequencies, 0.5 / (1 + 1j * frequencies / 1e6))
    assert math.isnan(margin.degrees) and math.isnan(margin.crossover)
    assert "starts at -6.0 dB" in margin.error


def test_loop_that_never_crosses_has_no_margin():
    frequencies = model.LOOP_FREQUENCIES
    margin = model.phase_margin(frequencies, 10 / (1 + 1j * frequencies / 1e20))
    assert math.isnan(margin.degrees) and math.isnan(margin.crossover)
    assert "does not cross 0 dB" in margin.error


# the tail search

class NoiseFromTail(Sizer):
    """A sizer whose noise row is met from a given tail up and whose supply stays low, with no tables behind it"""

    def __init__(self, least):
        self.least = least
        self.tried = []
        self.limits = {"idd": {"max": 3.5}}
        self.design = SimpleNamespace(margins={"idd_fraction": 0.1})

    def noise_met(self, choice):
        self.tried.append(choice.tail_fingers)
        return choice.tail_fingers >= self.least

    def with_tail(self, choice, fingers):
        return Choice(fingers, choice.m5_fingers, choice.cc, choice.ccm1, choice.ccm2, choice.cf)

    def evaluation(self, choice):
        return SimpleNamespace(worst=lambda row: Worst(1.0, 0, "tt/typ, 3.3 V, 27 C"))


@pytest.mark.parametrize("start", [64, 8])
def test_tail_search_finds_the_least_tail_that_meets_noise(start):
    # from 64 the search halves to 16, which fails, and bisects 16 to 32; from 8 it grows by a quarter to 28 and
    # bisects 22 to 28
    run = NoiseFromTail(23)
    choice = run.tail_for_noise(Choice(start, 8, 0.5e-12, 0.1e-12, 0.1e-12, 7e-12))
    print(f"from {start} fingers the search tried {run.tried} and chose {choice.tail_fingers}")
    assert choice.tail_fingers == 23


# command line

def arguments(design, output, limits=LIMITS_FILE):
    return [str(design), "--limits", str(limits), "--tables", str(TABLES), "--passives", str(PASSIVES),
            "--output", str(output), "--workers", "2"]


def test_main_without_a_design_file_writes_nothing(tmp_path, capsys):
    output = tmp_path / "sizing"
    assert sizer.main(arguments(tmp_path / "nokit.toml", output)) == 1
    assert "not found" in capsys.readouterr().err
    assert not output.exists()


def test_main_failing_removes_a_stale_sizing(tmp_path, capsys):
    output = tmp_path / "sizing"
    output.mkdir()
    (output / "aaf.json").write_text("{}\n")
    (output / "aaf.md").write_text("# Filter sizing\n")
    assert sizer.main(arguments(tmp_path / "nokit.toml", output)) == 1
    assert sorted(output.iterdir()) == []


def test_main_with_an_idd_limit_it_cannot_meet(tmp_path, capsys):
    limits = written(tmp_path, "limits.toml", with_row_entry(LIMITS_FILE.read_text(), "idd", "max", "0.5"))
    assert load_limits(limits)["idd"]["max"] == 0.5
    output = tmp_path / "sizing"
    assert sizer.main(arguments(DESIGN_FILE, output, limits)) == 1
    printed = capsys.readouterr().err
    rows = re.findall(r"^sizer: row (.+?) fails at ", printed, re.M)
    print(f"rows that fail under a 0.5 mA limit: {rows}")
    assert set(rows) == {"noise", "idd"}, printed

    # 0.5 mA less the 10 % margin leaves 0.45 mA, which the least tail already passes
    line = re.search(r"^sizer: row idd fails at ff/bcs, 3.6 V, .*: ([0-9.]+) mA .* over the 0.450 mA .* 0.5 mA limit$",
                     printed, re.M)
    assert line, printed
    assert float(line.group(1)) > 0.45
    assert not (output / "aaf.json").exists()


# the operating point against the mirror ratios

def test_tail_current_follows_the_mirror_ratio(tables, passives):
    # MT carries its fingers over the reference's four fingers times 20 uA, within a few percent of
    # channel-length modulation; M3 takes half of it, M7 gets I5 - ICM/2, the start-up leg one finger's
    # 5 uA, and idd adds them up
    run = Sizer(DESIGN, LIMITS, tables, passives, log=lambda message: None)
    choice = Choice(55, 8, 0.35e-12, 0.1e-12, 0.1e-12, 7.5e-12)
    circuit = run.circuit(choice, run.passive_set(choice, 5e-3))
    op = model.operating_point(circuit, run.slices, DESIGN.nominal)
    ratio = (55 + DESIGN.nominal.trim_tail * circuit.tail.unit.fingers) / circuit.reference.fingers
    assert op.i_tail == pytest.approx(ratio * 20e-6, rel=0.05, abs=0)
    assert op.devices["M3"].ids == pytest.approx(op.i_tail / 2, rel=1e-3, abs=0)
    assert op.devices["M1"].ids == pytest.approx(op.i_tail / 2, rel=1e-3, abs=0)
    assert op.devices["M7"].ids == pytest.approx(op.devices["M5"].ids - op.i_cm / 2, rel=1e-3, abs=0)
    assert op.devices["MS_BIAS"].ids == pytest.approx(20e-6 / circuit.reference.fingers, rel=0.05, abs=0)
    assert op.idd == pytest.approx(20e-6 + op.i_tail + 2 * op.devices["M5"].ids + op.devices["MS_BIAS"].ids,
                                   rel=1e-9, abs=0)

    # the output common mode sits VSG7 and ICM x RCM2/2 below vdd
    rcm2 = circuit.passives("typ", 27)["rcm2"]
    assert op.vcm == pytest.approx(3.3 - op.devices["M7"].vgs - op.i_cm / 2 * rcm2, abs=1e-5)


# the sizing that make sizing wrote

SIZING = ROOT / "build" / "sizing" / "aaf.json"


@pytest.fixture(scope="module")
def built():
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing first")
    return json.loads(SIZING.read_text())


def test_sizing_holds_every_device_on_the_grid(built):
    names = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MR", "MT", "MT_LEG0", "MT_LEG1",
             "MCM", "MCM_LEG0", "MCM_LEG1", "MS_BIAS", "MS_SENSE", "MS_PULL_P", "MS_PULL_N",
             *(f"{trim}_{kind}{bit}" for trim in ("MT", "MCM") for bit in (0, 1)
               for kind in ("PASS", "OFF")),
             *(f"{trim}_INV{bit}{side}" for trim in ("MT", "MCM") for bit in (0, 1) for side in "PN"))
    assert set(built["devices"]) == set(names)
    for name, device in built["devices"].items():
        assert device["type"] in (NMOS, PMOS), name
        assert device["finger_w_um"] >= 0.3, name
        assert abs(device["finger_w_um"] * 100 - round(device["finger_w_um"] * 100)) < 1e-6, name
        assert device["w_um"] == pytest.approx(device["fingers"] * device["finger_w_um"], abs=1e-6), name
    for name, twin in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8")):
        assert built["devices"][name]["fingers"] % 4 == 0, name
        assert built["devices"][name] == built["devices"][twin]


def test_sizing_holds_every_passive_as_kit_geometry(built):
    assert set(built["passives"]) == {"Rf", "Cf", "Cc", "Rz", "RCM1", "CCM1", "RCM2", "CCM2"}
    for name, item in built["passives"].items():
        assert item["device"] == ("rppd" if name.startswith("R") else "cap_cmim"), name
    assert built["passives"]["Rf"]["value_ohm"] == pytest.approx(2500, rel=0.01)
    assert built["passives"]["Cf"]["count"] == DESIGN.passives["cf_units"]


def test_sizing_meets_every_row_with_its_margin(built):
    # every limit and margin is read here from the two files, apart from the sizer's own parsing
    with open(LIMITS_FILE, "rb") as handle:
        limit = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    with open(DESIGN_FILE, "rb") as handle:
        kept = tomllib.load(handle)["margins"]
    worst = built["predicted"]["worst"]
    assert set(worst) == {*design_input.ROWS, "trim_range"}

    # rows with a floor: the margin is the excess in the row's unit
    for row, extra in (("gain_dc", kept["gain_db"]), ("pm_dm", kept["phase_deg"] - limit["pm_dm"]["min"]),
                       ("pm_cm", kept["phase_deg"] - limit["pm_cm"]["min"])):
        print(f"{row}: {worst[row]['worst']:.3f} against {limit[row]['min'] + extra:.3f}")
        assert worst[row]["worst"] >= limit[row]["min"] + extra, row
        assert worst[row]["margin"] == pytest.approx(worst[row]["worst"] - limit[row]["min"], abs=1e-9), row

    # rows with a ceiling: the margin is the share of the limit left over
    for row, share in (("zin", kept["zin_fraction"]), ("noise", kept["noise_fraction"]), ("idd", kept["idd_fraction"])):
        print(f"{row}: {worst[row]['worst']:.4f} against {limit[row]['max'] * (1 - share):.4f}")
        assert worst[row]["worst"] <= limit[row]["max"] * (1 - share), row
        assert worst[row]["margin"] == pytest.approx(1 - worst[row]["worst"] / limit[row]["max"], abs=1e-9), row

    # the window: the worst corner is the one nearer its edge, by the fraction of that edge
    f3db = worst["f3db"]
    edge = min(f3db["worst"] / limit["f3db"]["min"] - 1, 1 - f3db["worst"] / limit["f3db"]["max"])
    assert edge >= kept["f3db_edge_fraction"]
    assert f3db["margin"] == pytest.approx(edge, abs=1e-9)


def test_nominal_supply_current_is_the_sum_of_its_branches(built):
    # reference, tail with the legs that code 1 switches in, both second-stage branches, which carry ICM,
    # and the start-up leg of the reference mirror
    devices, nominal = built["devices"], built["predicted"]["nominal"]
    tail = sum(devices[name]["id_ua"] for name in ("MT", "MT_LEG0", "MT_LEG1"))
    total = (built["conditions"]["iref_ua"] + tail + devices["M5"]["id_ua"] + devices["M6"]["id_ua"]
             + devices["MS_BIAS"]["id_ua"])
    assert devices["MS_BIAS"]["id_ua"] == pytest.approx(built["trims"]["finger_current_ua"], rel=0.1)
    print(f"idd: {nominal['idd_ma']:.4f} mA, branches {total / 1e3:.4f} mA")
    assert nominal["idd_ma"] == pytest.approx(total / 1e3, rel=1e-4)
    assert devices["M1"]["id_ua"] + devices["M2"]["id_ua"] == pytest.approx(tail, rel=1e-3)


def test_report_names_every_row(built):
    text = SIZING.with_name("aaf.md").read_text()
    for row in (*design_input.ROWS, *LIMITS["other"]):
        assert re.search(rf"^\| {row}( \(stretch\))? \|", text, re.M), row


def test_trim_range_is_one_icm_step_across_half_of_rcm2(built, passives):
    # one ICM code moves the output common mode by its step times RCM2/2, here 10 uA times half of
    # 23 kohm at bcs and -40 C (about 20.5 kohm), so about 102 mV; the tail code adds a few mV
    icm_step = built["trims"]["icm"]["leg_unit_fingers"] * built["trims"]["finger_current_ua"] * 1e-6
    geometry = built["passives"]["RCM2"]
    rcm2 = geometry["segments"] * passives.rppd(geometry["w_um"], geometry["l_um"], "bcs", -40)
    reach = built["predicted"]["worst"]["trim_range"]
    assert reach["at"].startswith("ff/bcs")
    assert reach["worst"] == pytest.approx(icm_step * rcm2 / 2 * 1e3, rel=0.1)
