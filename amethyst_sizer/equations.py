"""Design equations of the filter"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class EquationError(ValueError):
    pass


def number(name, value):
    if value is None:
        raise EquationError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EquationError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise EquationError(f"{name} must be finite, not {value:g}")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise EquationError(f"{name} must be positive, not {value:g}")
    return value


def non_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise EquationError(f"{name} must not be negative, not {value:g}")
    return value


def kelvin(temperature):
    """Temperature in °C to kelvin"""
    temperature = number("temperature", temperature)
    if temperature <= -KELVIN:
        raise EquationError(f"temperature of {temperature:g} C is not above absolute zero")
    return temperature + KELVIN


def db(ratio):
    return 20 * math.log10(positive("gain", ratio))


def from_db(name, value):
    """An amplifier gain in dB to V/V; a gain of 0 dB or less is refused"""
    return 10 ** (positive(name, value) / 20)


# feedback network, Eq. 4.6

def feedback_resistor(cd, rm_eff):
    """Rf = (2/|cd|)·Rm,eff, with cd the magnitude of the mixing sequence's gain"""
    return 2 / positive("|cd|", cd) * positive("Rm,eff", rm_eff)


def conversion_gain(rf, rm_eff):
    """|cd| that a feedback resistor Rf gives with Rm,eff"""
    return 2 * positive("Rm,eff", rm_eff) / positive("Rf", rf)


def corner_frequency(rf, cf):
    """1/(2π·Rf·Cf), the corner with an ideal amplifier"""
    return 1 / (2 * math.pi * positive("Rf", rf) * positive("Cf", cf))


def feedback_capacitor(rf, f3db):
    """Cf that puts the ideal-amplifier corner at f3db"""
    return 1 / (2 * math.pi * positive("Rf", rf) * positive("f3db", f3db))


# closed-loop corner with a finite GBW

def closed_loop_corner_estimate(rf, cf, rs, gbw):
    """f3dB ≈ 1/(2π·(Rf·Cf + (1 + Rf/Rs)/(2π·GBW))), the first-order estimate"""
    rf, cf, rs, gbw = positive("Rf", rf), positive("Cf", cf), positive("Rs", rs), positive("GBW", gbw)
    return 1 / (2 * math.pi * (rf * cf + (1 + rf / rs) / (2 * math.pi * gbw)))


def closed_loop_corner(rf, cf, rs, gbw, a0_db=None):
    """Exact -3 dB corner of vout/vin for an OTA of A(s) = A0·ωp/(s + ωp), with GBW = A0·ωp

    With a0_db of None the OTA is an integrator, A(s) = 2π·GBW/s. The denominator of the
    closed-loop gain is d0 + d1·s + d2·s², and |D(jω)|² = 2·d0² is solved for ω².
    """
    rf, cf, rs, gbw = positive("Rf", rf), positive("Cf", cf), positive("Rs", rs), positive("GBW", gbw)
    inverse_a0 = 0.0 if a0_db is None else 1 / from_db("A0", a0_db)
    tau = rf * cf
    noise_gain = 1 + rf / rs
    omega_u = 2 * math.pi * gbw
    d0 = 1 + noise_gain * inverse_a0
    d1 = tau + tau * inverse_a0 + noise_gain / omega_u
    d2 = tau / omega_u
    b = d1 ** 2 - 2 * d0 * d2

    # the stable root of d2²·x² + b·x - d0² = 0
    x = 2 * d0 ** 2 / (b + math.sqrt(b ** 2 + 4 * d2 ** 2 * d0 ** 2))
    return math.sqrt(x) / (2 * math.pi)


def capacitor_for_corner(rf, rs, gbw, f3db, a0_db=None):
    """Cf that puts the exact closed-loop corner at f3db"""
    rf, rs, gbw, f3db = positive("Rf", rf), positive("Rs", rs), positive("GBW", gbw), positive("f3db", f3db)
    high = feedback_capacitor(rf, f3db)
    low = high * 1e-12
    ceiling = closed_loop_corner(rf, low, rs, gbw, a0_db)
    if f3db >= ceiling:
        raise EquationError(f"a GBW of {gbw:g} Hz cannot reach a corner of {f3db:g} Hz with any Cf; "
                            f"the corner stays below {ceiling:g} Hz")
    return brentq(lambda cf: closed_loop_corner(rf, cf, rs, gbw, a0_db) - f3db, low, high,
                  xtol=high * 1e-15, rtol=1e-13)


def gbw_for_corner(rf, cf, rs, f3db, a0_db=None):
    """GBW that puts the exact closed-loop corner at f3db"""
    rf, cf, rs, f3db = positive("Rf", rf), positive("Cf", cf), positive("Rs", rs), positive("f3db", f3db)
    low = f3db * 1e-3
    high = f3db * 1e6
    if closed_loop_corner(rf, cf, rs, high, a0_db) <= f3db:
        raise EquationError(f"no GBW up to {high:g} Hz reaches a corner of {f3db:g} Hz "
                            f"with Rf·Cf of {rf * cf:g} s")
    if closed_loop_corner(rf, cf, rs, low, a0_db) >= f3db:
        raise EquationError(f"a corner of {f3db:g} Hz is reached below a GBW of {low:g} Hz")
    return brentq(lambda gbw: closed_loop_corner(rf, cf, rs, gbw, a0_db) - f3db, low, high, rtol=1e-13)


@dataclass(frozen=True)
class LoopEnd:
    """One point of the grid for the corner: Rf, Rs and GBW there, and Cf there over its nominal value"""
    rf: float
    rs: float
    gbw: float
    cf_scale: float = 1.0
    a0_db: float | None = None

    def __post_init__(self):
        positive("Rf", self.rf)
        positive("Rs", self.rs)
        positive("GBW", self.gbw)
        positive("Cf scale", self.cf_scale)
        if self.a0_db is not None:
            from_db("A0", self.a0_db)

    def corner(self, cf, gbw_scale=1.0):
        return closed_loop_corner(self.rf, cf * self.cf_scale, self.rs, self.gbw * gbw_scale, self.a0_db)


@dataclass(frozen=True)
class Window:
    """A nominal Cf with the least and greatest corner it gives over the loop ends

    Each margin is a fraction of its own edge: least/low - 1 at the low edge and
    1 - greatest/high at the high edge.
    """
    cf: float
    least: float
    greatest: float
    low: float
    high: float

    @property
    def margin_low(self):
        return self.least / self.low - 1

    @property
    def margin_high(self):
        return 1 - self.greatest / self.high

    @property
    def margin(self):
        return min(self.margin_low, self.margin_high)


def window_of(cf, low, high, ends, gbw_scale=1.0):
    """The least and greatest corner of a nominal Cf over the ends"""
    low, high = check_window(low, high)
    if not ends:
        raise EquationError("no loop end is given")
    corners = [end.corner(positive("Cf", cf), gbw_scale) for end in ends]
    return Window(cf, min(corners), max(corners), low, high)


def check_window(low, high):
    low, high = positive("window low edge", low), positive("window high edge", high)
    if low >= high:
        raise EquationError(f"window low edge {low:g} Hz is not below its high edge {high:g} Hz")
    return low, high


def centre(low, high, ends, gbw_scale):
    """Centred window of checked inputs, or None where no Cf lifts least/low + greatest/high to 2"""

    def error(cf):
        window = window_of(cf, low, high, ends, gbw_scale)
        return window.least / low + window.greatest / high - 2

    # every corner sits at or below the harmonic mean of the edges here, so the sum is at most 2
    harmonic = 2 / (1 / low + 1 / high)
    largest = max(feedback_capacitor(end.rf, harmonic) / end.cf_scale for end in ends)
    smallest = largest * 1e-9
    if error(smallest) <= 0:
        return None
    cf = brentq(error, smallest, largest, xtol=largest * 1e-14, rtol=1e-13)
    return window_of(cf, low, high, ends, gbw_scale)


def centred_capacitor(low, high, ends, gbw_scale=1.0):
    """Nominal Cf whose least and greatest corner over the ends have equal margins to the window's edges

    The margins least/low - 1 and 1 - greatest/high are equal where
    least/low + greatest/high = 2. That sum falls as Cf rises, so one Cf gives it.
    """
    low, high = check_window(low, high)
    if not ends:
        raise EquationError("no loop end is given")
    window = centre(low, high, ends, positive("GBW scale", gbw_scale))
    if window is None:
        raise EquationError(f"the GBW of the ends cannot centre the corner in {low:g} to {high:g} Hz with any Cf")
    return window


def least_gbw_scale(low, high, margin, ends):
    """Least factor on every end's GBW for which the centred Cf keeps the margin at both edges

    Returns the factor and the centred window. The margin grows with GBW towards the
    margin m that the spread s of Rf·Cf alone leaves, (1 - m)/(1 + m) = s·low/high,
    so a margin beyond that fails.
    """
    low, high = check_window(low, high)
    margin = non_negative("margin", margin)
    if not ends:
        raise EquationError("no loop end is given")

    # a GBW too low to centre the corner at all counts as a missed margin
    def spare(scale):
        window = centre(low, high, ends, scale)
        return -1.0 if window is None else window.margin - margin

    ceiling = 1e6
    if spare(ceiling) <= 0:
        raise EquationError(f"no GBW keeps {margin:.1%} margin in {low:g} to {high:g} Hz; "
                            f"the spread of Rf·Cf over the ends alone leaves less")
    floor = 1e-6
    if spare(floor) >= 0:
        return floor, centre(low, high, ends, floor)
    scale = brentq(spare, floor, ceiling, rtol=1e-12)

    # step just above the root so that the margin is kept, not missed by rounding
    scale *= 1 + 1e-10
    return scale, centre(low, high, ends, scale)


# input impedance, Eq. 4.7

def input_resistance(rf, a0_db):
    """Rin = Rf/(1 + A0), the low-frequency input resistance of each virtual-ground node"""
    return positive("Rf", rf) / (1 + from_db("A0", a0_db))


def gain_for_input_resistance(rf, rin):
    """Least A0 in dB that keeps Rin = Rf/(1 + A0) at or below rin"""
    rf, rin = positive("Rf", rf), positive("Rin", rin)
    if rin >= rf:
        raise EquationError(f"Rin of {rin:g} ohm is not below Rf of {rf:g} ohm, so no gain is needed")
    return db(rf / rin - 1)


def open_loop_gain(frequency, gbw, a0_db=None):
    """A(jω) of an OTA of A0·ωp/(jω + ωp), or of an integrator when a0_db is None"""
    omega = 2 * math.pi * positive("frequency", frequency)
    omega_u = 2 * math.pi * positive("GBW", gbw)
    if a0_db is None:
        return omega_u / (1j * omega)
    a0 = from_db("A0", a0_db)
    return a0 / (1 + 1j * omega * a0 / omega_u)


def input_impedance(rf, cf, frequency, gbw, a0_db=None):
    """|Zin| = |Zf|/|1 + A(jω)| of each virtual-ground node"""
    rf, cf = positive("Rf", rf), positive("Cf", cf)
    omega = 2 * math.pi * positive("frequency", frequency)
    zf = rf / (1 + 1j * omega * rf * cf)
    return abs(zf / (1 + open_loop_gain(frequency, gbw, a0_db)))


def gbw_for_input_impedance(rf, cf, frequency, zin, a0_db=None):
    """Least GBW that keeps |Zin| at the frequency at or below zin"""
    rf, cf, frequency, zin = positive("Rf", rf), positive("Cf", cf), positive("frequency", frequency), positive("|Zin|", zin)
    low = frequency * 1e-6
    high = frequency * 1e6
    if a0_db is not None:
        high *= from_db("A0", a0_db)
    if input_impedance(rf, cf, frequency, high, a0_db) >= zin:
        raise EquationError(f"no GBW up to {high:g} Hz brings |Zin| below {zin:g} ohm at {frequency:g} Hz")
    if input_impedance(rf, cf, frequency, low, a0_db) <= zin:
        return low
    return brentq(lambda gbw: input_impedance(rf, cf, frequency, gbw, a0_db) - zin, low, high, rtol=1e-13)


# noise, Eq. 4.8 to 4.11

def mixer_noise(rs, temperature):
    """Input-referred voltage noise of the mixer, sqrt(4kT·Rs), in V/√Hz (Eq. 4.9)"""
    return math.sqrt(4 * BOLTZMANN * kelvin(temperature) * positive("Rs", rs))


def filter_noise(rnoise, rs, r, temperature):
    """Input-referred current noise of the filter in A/√Hz (Eq. 4.11)

    i² = 4kT·(Rnoise·((Rs + R)/(Rs·R))² + 1/R), with Rnoise the amplifier's
    input-referred noise resistance and R the feedback resistor.
    """
    rnoise, rs, r = non_negative("Rnoise", rnoise), positive("Rs", rs), positive("R", r)
    psd = 4 * BOLTZMANN * kelvin(temperature) * (rnoise * ((rs + r) / (rs * r)) ** 2 + 1 / r)
    return math.sqrt(psd)


def filter_voltage_noise(rnoise, rs, r, temperature):
    """Input-referred voltage noise of the filter, the current noise times Rs, in V/√Hz (Eq. 4.10)"""
    return filter_noise(rnoise, rs, r, temperature) * positive("Rs", rs)


def system_noise(rnoise, rs, r, temperature):
    """Input-referred voltage noise of mixer and filter together in V/√Hz (Eq. 4.8)"""
    rnoise, rs, r = non_negative("Rnoise", rnoise), positive("Rs", rs), positive("R", r)
    psd = 4 * BOLTZMANN * kelvin(temperature) * (rnoise * ((rs + r) / r) ** 2 + rs * (rs + r) / r)
    return math.sqrt(psd)


def rnoise_budget(limit, rs, r, temperature):
    """Greatest amplifier noise resistance Rnoise that keeps the filter's current noise at or below limit (A/√Hz)"""
    limit, rs, r = positive("noise limit", limit), positive("Rs", rs), positive("R", r)
    four_kt = 4 * BOLTZMANN * kelvin(temperature)
    spare = limit ** 2 - four_kt / r
    if spare <= 0:
        raise EquationError(f"R of {r:g} ohm alone gives {math.sqrt(four_kt / r):.4g} A/rtHz, "
                            f"above the limit of {limit:.4g} A/rtHz")
    return spare / (four_kt * ((rs + r) / (rs * r)) ** 2)


def per_node_psd(differential_psd):
    """Noise PSD of each input node from the PSD referred to one floating current source between the two inputs

    The nodes' noise currents are independent and the differential source drives
    both halves at once, so the per-node PSD is twice the differential one.
    """
    return 2 * positive("differential PSD", differential_psd)


def differential_psd(node_psd):
    """PSD referred to one floating current source between the inputs, from the per-node PSD"""
    return positive("per-node PSD", node_psd) / 2


# DC gain of the two Miller-compensated stages

def dc_gain(*stage_gains_db):
    """A0 = A1·A2 in dB from the stage gains in dB"""
    if not stage_gains_db:
        raise EquationError("no stage gain is given")
    return sum(positive("stage gain", gain) for gain in stage_gains_db)


def stage_gain(gm, *conductances):
    """gm over the sum of the conductances at the stage's output, in V/V"""
    gm = positive("gm", gm)
    return gm / output_conductance(*conductances)


def output_conductance(*conductances):
    if not conductances:
        raise EquationError("no output conductance is given")
    return sum(positive("output conductance", g) for g in conductances)


def gm_for_stage_gain(gain_db, *conductances):
    """gm that gives a stage gain in dB with the conductances at its output"""
    return from_db("stage gain", gain_db) * output_conductance(*conductances)


def second_stage_gain(a0_db, a1_db):
    """Gain in dB that the second stage must give for a total A0 with a first stage of A1"""
    a0_db, a1_db = positive("A0", a0_db), positive("A1", a1_db)
    if a1_db >= a0_db:
        raise EquationError(f"a first stage of {a1_db:g} dB already gives the {a0_db:g} dB total")
    return a0_db - a1_db


# supply current

def supply_current(iref, itail, k, lam, dv):
    """Iref + Itail·(1 + k·(1 + λ·ΔV)), with k the second-stage current per unit of tail current
    at the mirrors' sizing VDS and λ·ΔV its rise at the higher VDS of the worst supply"""
    iref, itail = non_negative("Iref", iref), positive("Itail", itail)
    k, lam, dv = positive("k", k), non_negative("lambda", lam), non_negative("delta V", dv)
    return iref + itail * (1 + k * (1 + lam * dv))


def tail_budget(idd_max, iref, k, lam, dv, reserve=0.0):
    """Greatest tail current that keeps the booked supply current at or below idd_max·(1 - reserve)"""
    idd_max, iref = positive("Idd limit", idd_max), non_negative("Iref", iref)
    k, lam, dv = positive("k", k), non_negative("lambda", lam), non_negative("delta V", dv)
    reserve = non_negative("reserve", reserve)
    if reserve >= 1:
        raise EquationError(f"reserve of {reserve:g} leaves no supply current")
    spare = idd_max * (1 - reserve) - iref
    if spare <= 0:
        raise EquationError(f"Iref of {iref:g} A leaves no supply current for the tail under {idd_max:g} A")
    return spare / (1 + k * (1 + lam * dv))
