"""Filter model and sizer tests"""

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from amethyst_sizer import equations, model, sizer
from amethyst_sizer.equations import KELVIN
from amethyst_sizer.lookup import Tables
from amethyst_sizer.model import NMOS, PMOS, Conditions, DeviceOp, ModelError, OperatingPoint, Point, Slices
from amethyst_sizer.passives import Passives
from amethyst_sizer.sizer import Evaluation, Sizer, SizingError, load_design, load_limits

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
}

# a first stage of near-infinite gain, a 1 S second stage and Rz = 1/gm5, so the OTA is an integrator of 198.9 MHz
NEAR_IDEAL = {"gds1": 1e-9, "gds3": 1e-9, "rcm1": 1e9, "gm5": 1.0, "rz": 1.0, "cc": 0.8e-12, "cf": 7e-12}


def amplifier(**changes):
    """One small-signal point of the filter, every figure a numpy array of length 1"""
    values = {**BASE, **changes}
    return SimpleNamespace(count=1, **{name: np.array([float(value)]) for name, value in values.items()})


# fake grid evaluations

PASSING = {"gain_dc": 60.0, "zin": 50.0, "noise": 18e-12, "pm_dm": 70.0, "pm_cm1": 70.0, "pm_cm2": 70.0,
           "f3db": 8e6, "idd": 2.5e-3}
DEVICES = ("MR", "MT", "M1", "M3", "M5", "M7", "MCM")


def fake_op(point, spare):
    """Operating point whose M7 has this VDS - VDSAT and every other device 0.8 V"""
    devices = {name: DeviceOp(1.0, 1.0, {"vdsat": 1.0 - (spare if name == "M7" else 0.8)}) for name in DEVICES}
    return OperatingPoint(point, devices, {}, 1.65, Conditions(20e-6, 250.0, 1e-12), point.vdd)


def evaluation(points=JUDGED, spare=None, **figures):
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
    result.small = SimpleNamespace(**small)
    result.circuit = SimpleNamespace(gate={name: 0.0 for name in ("M1", "M3", "M5", "M7")})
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
    gbw = sizer.SPOT_FREQUENCY * abs(model.open_loop(small, [sizer.SPOT_FREQUENCY])[0, 0])
    assert gbw == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=0.01)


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
    expected = equations.input_impedance(2500, 7e-12, sizer.SPOT_FREQUENCY, gbw)
    assert expected == pytest.approx(59.9, rel=2e-3)
    assert model.input_impedance(small, sizer.SPOT_FREQUENCY)[0] == pytest.approx(expected, rel=0.01)


# input-referred noise

# The thermal noise of RCM1, RCM2 and Rz cannot be switched off. RCM1 and RCM2 are set to 1e15 ohm and Rz to
# 10 mohm, which leaves their share of the Rf noise below 1e-12.
QUIET = {"gds1": 1e-9, "gds3": 1e-9, "rcm1": 1e15, "rcm2": 1e15, "gm5": 100.0, "rz": 0.01, "cc": 1e-12, "cl": 1e-15}


def test_noise_of_rf_alone():
    # 4kT/Rf = 4 · 1.380649e-23 · 300 / 2500 = 6.627e-24 A²/Hz, 2.574 pA/rtHz per node
    small = amplifier(**QUIET, gm1=1.0, cf=7e-12)
    split = model.noise(small, *sizer.NOISE_BAND)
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
    low, high = sizer.NOISE_BAND
    band = (2 * math.pi * 50e-12) ** 2 * (high ** 3 - low ** 3) / (3 * (high - low))
    expected = 1e-22 / 5e-3 ** 2 * ((1 / 250 + 1 / 2500) ** 2 + band)
    assert expected == pytest.approx(8.164e-23, rel=1e-3, abs=0)
    assert model.noise(small, low, high)["M1"][0] == pytest.approx(expected, rel=2e-3, abs=0)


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


# gate resistance and fingers

def test_gate_resistance_of_fingers_contacted_at_both_ends():
    # Rsh·W/(3·n²·L)/fingers = 20 · 5/(3 · 4 · 0.5)/4 = 100/6/4 = 4.167 ohm
    assert model.gate_resistance(20.0, 2, 5.0, 0.5, 4) == pytest.approx(4.1667, rel=1e-4)


def test_fingers_keep_the_multiple_and_the_grid():
    # 22 um at 5 um fingers in fours: ceil(22/5/4) = 2, so 8 fingers of 2.75 um
    assert sizer.fingers_for(22.0, 5.0, 4) == (8, pytest.approx(2.75, abs=1e-9))
    # 12 um in fingers of up to 5 um: 3 fingers of 4.00 um
    assert sizer.fingers_for(12.0, 5.0) == (3, pytest.approx(4.0, abs=1e-9))


def test_fingers_under_the_least_width_are_refused():
    with pytest.raises(SizingError, match="under 0.3 um"):
        sizer.fingers_for(1.0, 5.0, 4)


# worst point of each row

def test_rows_apply_on_their_own_grid():
    assert sizer.applies(LIMITS, "idd", Point("tt", 3.6, 27, 3, 3))
    assert not sizer.applies(LIMITS, "idd", Point("tt", 3.3, 27, 3, 3))
    assert not sizer.applies(LIMITS, "idd", Point("tt", 3.6, 27, 0, 3))
    assert not sizer.applies(LIMITS, "gain_dc", Point("tt", 3.0, 27, 0, 0))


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
    rows = re.findall(r"^sizer: row (\w+) fails at ", printed, re.M)
    assert rows and set(rows) <= set(sizer.ROWS), printed
    assert not (output / "aaf.json").exists()


# the operating point against the mirror ratios

def test_tail_current_follows_the_mirror_ratio(tables, passives):
    # MT carries its fingers over the reference's four fingers times 20 uA, within a few percent of
    # channel-length modulation; M3 takes half of it, M7 gets I5 - ICM/2, and idd adds them up
    run = Sizer(DESIGN, LIMITS, tables, passives, log=lambda message: None)
    choice = sizer.Choice(55, 8, 0.35e-12, 0.1e-12, 0.1e-12, 7.5e-12)
    circuit = run.circuit(choice, run.passive_set(choice, 5e-3))
    op = model.operating_point(circuit, run.slices, DESIGN.nominal)
    ratio = (55 + DESIGN.nominal.trim_tail * circuit.tail.unit.fingers) / circuit.reference.fingers
    assert op.i_tail == pytest.approx(ratio * 20e-6, rel=0.05, abs=0)
    assert op.devices["M3"].ids == pytest.approx(op.i_tail / 2, rel=1e-3, abs=0)
    assert op.devices["M1"].ids == pytest.approx(op.i_tail / 2, rel=1e-3, abs=0)
    assert op.devices["M7"].ids == pytest.approx(op.devices["M5"].ids - op.i_cm / 2, rel=1e-3, abs=0)
    assert op.idd == pytest.approx(20e-6 + op.i_tail + 2 * op.devices["M5"].ids, rel=1e-9, abs=0)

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
             "MCM", "MCM_LEG0", "MCM_LEG1", "MS")
    assert set(built["devices"]) == set(names)
    for name, device in built["devices"].items():
        assert device["type"] in (NMOS, PMOS), name
        assert device["finger_w_um"] >= 0.3, name
        assert abs(device["finger_w_um"] * 100 - round(device["finger_w_um"] * 100)) < 1e-6, name
        assert device["w_um"] == pytest.approx(device["fingers"] * device["finger_w_um"], abs=1e-6), name
    assert built["devices"]["M1"]["fingers"] % 4 == 0
    assert built["devices"]["M1"] == built["devices"]["M2"]


def test_sizing_holds_every_passive_as_kit_geometry(built):
    assert set(built["passives"]) == {"Rf", "Cf", "Cc", "Rz", "RCM1", "CCM1", "RCM2", "CCM2"}
    for name, item in built["passives"].items():
        assert item["device"] == ("rppd" if name.startswith("R") else "cap_cmim"), name
    assert built["passives"]["Rf"]["value_ohm"] == pytest.approx(2500, rel=0.01)


def test_sizing_meets_every_row_with_its_margin(built):
    worst = built["predicted"]["worst"]
    assert set(worst) == {*sizer.ROWS, "trim_range"}
    assert worst["noise"]["margin"] >= DESIGN.margins["noise_fraction"]
    assert worst["f3db"]["margin"] >= DESIGN.margins["f3db_edge_fraction"]
    assert worst["pm_dm"]["worst"] >= DESIGN.margins["phase_deg"]
    assert worst["pm_cm"]["worst"] >= DESIGN.margins["phase_deg"]


def test_report_names_every_row(built):
    text = SIZING.with_name("aaf.md").read_text()
    for row in (*sizer.ROWS, *LIMITS["other"]):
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
