"""Design equation tests"""

import math
import re
import subprocess

import pytest

from amethyst_sizer import equations as eq
from amethyst_sizer.equations import EquationError, LoopEnd
from printed import printed

AT_300_K = 300 - eq.KELVIN


def close(value, expected, rel):
    return abs(value / expected - 1) <= rel


def ngspice(folder, deck):
    """Run a deck and return what its .measure lines print"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice in {folder}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


# feedback resistor

def test_feedback_resistor_follows_the_dissertation():
    # 2/0.20 · 250 ohm = 10 · 250 = 2500 ohm
    assert eq.feedback_resistor(0.20, 250) == pytest.approx(2500, rel=1e-12)


def test_feedback_resistor_is_not_the_flattened_form():
    # the flattened 2/(0.20 · 250) = 0.04 S must not come out
    assert not close(eq.feedback_resistor(0.20, 250), 0.04, 0.5)


def test_conversion_gain_round_trip():
    # 2 · 250 / 2500 = 0.20
    assert eq.conversion_gain(2500, 250) == pytest.approx(0.20, rel=1e-12)
    assert eq.conversion_gain(eq.feedback_resistor(0.17, 260), 260) == pytest.approx(0.17, rel=1e-12)


# ideal-amplifier corner

def test_corner_frequency_of_the_dissertation_network():
    # 1/(2π · 2500 · 8.6e-12) = 1/1.3509e-7 = 7.40 MHz
    assert eq.corner_frequency(2500, 8.6e-12) == pytest.approx(7.4026e6, rel=1e-4)


def test_feedback_capacitor_round_trip():
    # 1/(2π · 2500 · 7.4026e6) = 8.6 pF
    assert eq.feedback_capacitor(2500, 7.4026e6) == pytest.approx(8.6e-12, rel=1e-4)
    assert eq.corner_frequency(2500, eq.feedback_capacitor(2500, 6.3e6)) == pytest.approx(6.3e6, rel=1e-12)


# closed-loop corner with a finite GBW

def test_closed_loop_estimate_at_120_mhz():
    # Rf·Cf = 21.5 ns, (1 + 10)/(2π · 120 MHz) = 14.59 ns, 1/(2π · 36.09 ns) = 4.410 MHz
    assert eq.closed_loop_corner_estimate(2500, 8.6e-12, 250, 120e6) == pytest.approx(4.410e6, rel=1e-3)


def test_closed_loop_estimate_at_270_mhz():
    # 21.5 ns + 11/(2π · 270 MHz) = 21.5 + 6.484 = 27.98 ns, 1/(2π · 27.98 ns) = 5.687 MHz
    assert eq.closed_loop_corner_estimate(2500, 8.6e-12, 250, 270e6) == pytest.approx(5.687e6, rel=1e-3)


@pytest.mark.parametrize("gbw, expected", [(120e6, 4.51e6), (270e6, 5.78e6)])
def test_exact_closed_loop_corner_gives_the_review_values(gbw, expected):
    # 120 MHz: d1 = 36.09 ns, d2 = 21.5 ns/(2π · 120 MHz) = 2.852e-17 s²,
    # ω² = 2/((d1² - 2·d2) + sqrt((d1² - 2·d2)² + 4·d2²)) = 8.038e14, f = 2.835e7/2π = 4.51 MHz
    assert eq.closed_loop_corner(2500, 8.6e-12, 250, gbw) == pytest.approx(expected, rel=2e-3)


def test_exact_corner_tends_to_the_ideal_one_at_high_gbw():
    assert eq.closed_loop_corner(2500, 8.6e-12, 250, 1e15) == pytest.approx(eq.corner_frequency(2500, 8.6e-12), rel=1e-5)


def simulated_corner(folder, gbw, a0_db=None):
    """Corner of the 2.5 kohm, 8.6 pF and 250 ohm network around an OTA of one pole, or an integrator"""
    gm = 2 * math.pi * gbw * 1e-12
    pole = [] if a0_db is None else [f"rota integral 0 {10 ** (a0_db / 20) / gm}"]

    # the OTA drives a unity buffer, so the feedback network does not load it
    deck = "\n".join([
        "* closed-loop corner of a single-pole OTA",
        "vin in 0 dc 0 ac 1",
        "rs in x 250",
        "rf x out 2500",
        "cf x out 8.6p",
        f"gota integral 0 x 0 {gm}",
        "cota integral 0 1p",
        *pole,
        "eout out 0 integral 0 1",
        ".control",
        "ac dec 2000 1e3 1e9",
        "let gain = mag(v(out))",
        "let relative = gain / gain[0]",
        "meas ac gain_dc find gain at=1e3",
        "meas ac f3db when relative=0.707106781 fall=1",
        ".endc",
        ".end", ""])
    printed = ngspice(folder, deck)
    print(f"ngspice: DC gain {printed['gain_dc']:.5f}, corner {printed['f3db']:.6g} Hz")
    return printed


def test_exact_corner_of_an_integrator_matches_ngspice(tmp_path):
    printed = simulated_corner(tmp_path, 120e6)
    assert printed["gain_dc"] == pytest.approx(10.0, rel=1e-5)
    assert close(eq.closed_loop_corner(2500, 8.6e-12, 250, 120e6), printed["f3db"], 1e-4)


def test_exact_corner_with_finite_a0_matches_ngspice(tmp_path):
    printed = simulated_corner(tmp_path, 120e6, a0_db=48)
    assert close(eq.closed_loop_corner(2500, 8.6e-12, 250, 120e6, a0_db=48), printed["f3db"], 1e-4)


def test_finite_a0_lowers_the_closed_loop_dc_gain_and_moves_the_corner():
    assert eq.closed_loop_corner(2500, 8.6e-12, 250, 120e6, a0_db=48) != pytest.approx(
        eq.closed_loop_corner(2500, 8.6e-12, 250, 120e6), rel=1e-3)


def test_capacitor_for_corner_round_trip():
    # the 270 MHz OTA puts 8.6 pF at 5.78 MHz, so 5.78 MHz asks for about 8.6 pF back
    assert eq.capacitor_for_corner(2500, 250, 270e6, 5.7809e6) == pytest.approx(8.6e-12, rel=1e-4)
    cf = eq.capacitor_for_corner(2500, 250, 200e6, 6.0e6, a0_db=50)
    assert eq.closed_loop_corner(2500, cf, 250, 200e6, a0_db=50) == pytest.approx(6.0e6, rel=1e-9)


def test_gbw_for_corner_round_trip():
    assert eq.gbw_for_corner(2500, 8.6e-12, 250, 4.5087e6) == pytest.approx(120e6, rel=1e-4)
    gbw = eq.gbw_for_corner(2500, 5.6e-12, 250, 6.0e6, a0_db=50)
    assert eq.closed_loop_corner(2500, 5.6e-12, 250, gbw, a0_db=50) == pytest.approx(6.0e6, rel=1e-9)


def test_corner_just_past_the_floor():
    # the Cf and the GBW asked for a 5.6 MHz corner put it exactly there; 0.1 % more Cf or less GBW is below
    cf = eq.capacitor_for_corner(2500, 250, 200e6, 5.6e6)
    assert eq.closed_loop_corner(2500, cf * 1.001, 250, 200e6) < 5.6e6
    assert eq.closed_loop_corner(2500, cf * 0.999, 250, 200e6) > 5.6e6
    gbw = eq.gbw_for_corner(2500, 5.6e-12, 250, 5.6e6)
    assert eq.closed_loop_corner(2500, 5.6e-12, 250, gbw * 0.999) < 5.6e6
    assert eq.closed_loop_corner(2500, 5.6e-12, 250, gbw * 1.001) > 5.6e6


def test_corner_out_of_reach_fails():
    with pytest.raises(EquationError, match="cannot reach"):
        eq.capacitor_for_corner(2500, 250, 50e6, 6e6)
    with pytest.raises(EquationError, match="no GBW"):
        eq.gbw_for_corner(2500, 8.6e-12, 250, 8e6)


# the corner window

SLOW = LoopEnd(rf=2750, rs=250, gbw=200e6, cf_scale=1.1)
FAST = LoopEnd(rf=2250, rs=250, gbw=480e6, cf_scale=0.9)
MIDDLE = LoopEnd(rf=2500, rs=250, gbw=300e6)


def test_centred_capacitor_gives_equal_margins_at_both_edges():
    # least/5.6 MHz - 1 = 1 - greatest/11 MHz, so least/5.6 MHz + greatest/11 MHz = 2
    window = eq.centred_capacitor(5.6e6, 11e6, [SLOW, FAST])
    print(f"Cf {window.cf * 1e12:.3f} pF, corners {window.least / 1e6:.3f} to {window.greatest / 1e6:.3f} MHz, "
          f"margins {window.margin_low:.4%} and {window.margin_high:.4%}")
    assert window.least / 5.6e6 + window.greatest / 11e6 == pytest.approx(2, rel=1e-9)
    assert window.margin_low == pytest.approx(window.margin_high, rel=1e-6)
    assert window.margin_high == pytest.approx(1 - window.greatest / 11e6, rel=1e-12)
    assert window.least == pytest.approx(SLOW.corner(window.cf), rel=1e-12)
    assert window.greatest == pytest.approx(FAST.corner(window.cf), rel=1e-12)


def test_centred_capacitor_of_one_ideal_end_is_the_ideal_one():
    # one end with a huge GBW centres 1/(2π · 2500 · Cf) at f = 2/(1/5.6 MHz + 1/11 MHz) = 7.4217 MHz,
    # Cf = 1/(2π · 2500 · 7.4217 MHz) = 8.578 pF, and both margins are 7.4217/5.6 - 1 = 1 - 7.4217/11 = 32.53 %
    window = eq.centred_capacitor(5.6e6, 11e6, [LoopEnd(2500, 250, 1e15)])
    assert window.cf == pytest.approx(8.578e-12, rel=1e-4)
    assert window.least == pytest.approx(7.4217e6, rel=1e-4)
    assert window.margin_low == pytest.approx(0.3253, rel=1e-3)
    assert window.margin_high == pytest.approx(0.3253, rel=1e-3)


@pytest.mark.parametrize("ends", [[SLOW, MIDDLE, FAST], [FAST, MIDDLE, SLOW], [MIDDLE, FAST, SLOW]])
def test_window_picks_least_and_greatest_in_any_order(ends):
    window = eq.window_of(6e-12, 5.6e6, 11e6, ends)
    assert window.least == SLOW.corner(6e-12)
    assert window.greatest == FAST.corner(6e-12)
    assert eq.centred_capacitor(5.6e6, 11e6, ends).cf == pytest.approx(
        eq.centred_capacitor(5.6e6, 11e6, [SLOW, FAST]).cf, rel=1e-12)


def test_window_margins_in_both_orders():
    # 5.88/5.6 - 1 = 5 % at the low edge and 1 - 10/11 = 9.09 % at the high edge
    window = eq.Window(cf=1e-12, least=5.88e6, greatest=10e6, low=5.6e6, high=11e6)
    assert window.margin_low == pytest.approx(0.05, rel=1e-9)
    assert window.margin_high == pytest.approx(0.090909, rel=1e-5)
    assert window.margin == pytest.approx(0.05, rel=1e-9)

    # 6.16/5.6 - 1 = 10 % at the low edge and 1 - 10.45/11 = 5 % at the high edge
    window = eq.Window(cf=1e-12, least=6.16e6, greatest=10.45e6, low=5.6e6, high=11e6)
    assert window.margin == pytest.approx(0.05, rel=1e-4)
    assert window.margin_high == pytest.approx(0.05, rel=1e-9)
    assert window.margin_low == pytest.approx(0.10, rel=1e-9)


def test_least_gbw_keeps_the_margin_and_a_little_less_does_not():
    scale, window = eq.least_gbw_scale(5.6e6, 11e6, 0.04, [SLOW, FAST])
    print(f"GBW scale {scale:.4f}, slow-end GBW {SLOW.gbw * scale / 1e6:.1f} MHz, Cf {window.cf * 1e12:.3f} pF")
    assert window.margin >= 0.04
    assert window.margin == pytest.approx(0.04, abs=1e-6)
    assert eq.centred_capacitor(5.6e6, 11e6, [SLOW, FAST], scale * 0.999).margin < 0.04


def test_margin_beyond_the_rc_spread_fails():
    # Rf·Cf alone spreads by s = (2750 · 1.1)/(2250 · 0.9) = 1.4938 here, and (1 - m)/(1 + m) = s · 5.6/11 = 0.76049
    # leaves at most m = 0.23951/1.76049 = 13.60 %
    with pytest.raises(EquationError, match="spread of Rf·Cf"):
        eq.least_gbw_scale(5.6e6, 11e6, 0.15, [SLOW, FAST])
    with pytest.raises(EquationError, match="spread of Rf·Cf"):
        eq.least_gbw_scale(5.6e6, 11e6, 0.1365, [SLOW, FAST])
    scale, window = eq.least_gbw_scale(5.6e6, 11e6, 0.1355, [SLOW, FAST])
    print(f"13.55 % margin needs a GBW scale of {scale:.1f}")
    assert window.margin >= 0.1355


@pytest.mark.parametrize("low, high", [(11e6, 5.6e6), (5.6e6, 5.6e6)])
def test_window_with_swapped_or_equal_edges_fails(low, high):
    with pytest.raises(EquationError, match="not below"):
        eq.centred_capacitor(low, high, [SLOW, FAST])


def test_window_with_no_end_fails():
    with pytest.raises(EquationError, match="no loop end"):
        eq.centred_capacitor(5.6e6, 11e6, [])
    with pytest.raises(EquationError, match="no loop end"):
        eq.least_gbw_scale(5.6e6, 11e6, 0.04, [])


# input impedance

def test_input_resistance_at_48_db():
    # 10^(48/20) = 251.19, 2500/252.19 = 9.913 ohm
    assert eq.input_resistance(2500, 48) == pytest.approx(9.913, rel=1e-4)


def test_gain_for_input_resistance_round_trip_and_just_past():
    # 10 ohm needs 2500/10 - 1 = 249, 20·log10(249) = 47.924 dB
    a0_db = eq.gain_for_input_resistance(2500, 10)
    assert a0_db == pytest.approx(47.924, abs=1e-3)
    assert eq.input_resistance(2500, a0_db) == pytest.approx(10, rel=1e-12)
    assert eq.input_resistance(2500, a0_db - 0.01) > 10
    assert eq.input_resistance(2500, a0_db + 0.01) < 10


def test_input_impedance_at_5_6_mhz():
    # ω·Rf·Cf = 2π · 5.6 MHz · 2500 · 5.6 pF = 0.4926, |Zf| = 2500/1.1148 = 2242.6 ohm,
    # A = 135/5.6 = 24.107 at -90°, |1 + A| = 24.128, |Zin| = 92.95 ohm
    assert eq.input_impedance(2500, 5.6e-12, 5.6e6, 135e6) == pytest.approx(92.95, rel=1e-4)


def test_input_impedance_matches_ngspice(tmp_path):
    # a test current into the virtual ground of a 135 MHz integrating OTA; with no source resistance v(x) is Zin
    gm = 2 * math.pi * 135e6 * 1e-12
    deck = "\n".join([
        "* input impedance of a virtual ground",
        "iin 0 x dc 0 ac 1",
        "rf x out 2500",
        "cf x out 5.6p",
        f"gota integral 0 x 0 {gm}",
        "cota integral 0 1p",
        "eout out 0 integral 0 1",
        ".control",
        "ac lin 1 5.6e6 5.6e6",
        "let zin = mag(v(x))",
        "print zin",
        ".endc",
        ".end", ""])
    printed = ngspice(tmp_path, deck)
    print(f"ngspice: |Zin| {printed['zin']:.4f} ohm")
    assert close(eq.input_impedance(2500, 5.6e-12, 5.6e6, 135e6), printed["zin"], 1e-5)


def test_input_impedance_is_zf_over_one_plus_a():
    zf = abs(2500 / (1 + 2j * math.pi * 5.6e6 * 2500 * 5.6e-12))
    a = eq.open_loop_gain(5.6e6, 200e6, a0_db=50)
    assert eq.input_impedance(2500, 5.6e-12, 5.6e6, 200e6, a0_db=50) == pytest.approx(zf / abs(1 + a), rel=1e-12)


def test_gbw_for_input_impedance_round_trip_and_just_past():
    gbw = eq.gbw_for_input_impedance(2500, 5.6e-12, 5.6e6, 100)
    print(f"|Zin| of 100 ohm at 5.6 MHz needs {gbw / 1e6:.2f} MHz")
    assert eq.input_impedance(2500, 5.6e-12, 5.6e6, gbw) == pytest.approx(100, rel=1e-9)
    assert eq.input_impedance(2500, 5.6e-12, 5.6e6, gbw * 0.999) > 100
    assert eq.input_impedance(2500, 5.6e-12, 5.6e6, gbw * 1.001) < 100


def test_gbw_for_input_impedance_with_a_large_a0():
    # A0 = 120 dB puts the pole far under 5.6 MHz, so A is GBW/jf nearly: |1 + A| = 2242.67/100 = 22.427 needs
    # GBW/f = sqrt(22.427² - 1) = 22.404, a GBW of 125.46 MHz
    gbw = eq.gbw_for_input_impedance(2500, 5.6e-12, 5.6e6, 100, a0_db=120)
    zin = eq.input_impedance(2500, 5.6e-12, 5.6e6, gbw, a0_db=120)
    print(f"|Zin| of 100 ohm at 5.6 MHz with A0 of 120 dB needs {gbw / 1e6:.3f} MHz, where |Zin| is {zin:.4f} ohm")
    assert gbw == pytest.approx(125.46e6, rel=1e-4)
    assert zin == pytest.approx(100, rel=1e-9)


def test_input_impedance_out_of_reach_of_a0_fails():
    # 20 dB leaves |Zin| near 2242.6/11 = 204 ohm at any GBW
    with pytest.raises(EquationError, match="no GBW"):
        eq.gbw_for_input_impedance(2500, 5.6e-12, 5.6e6, 100, a0_db=20)


# noise

def test_filter_noise_of_a_noiseless_amplifier():
    # sqrt(4 · 1.380649e-23 · 300 / 2500) = sqrt(6.627e-24) = 2.574 pA/rtHz
    assert eq.filter_noise(0, 250, 2500, AT_300_K) == pytest.approx(2.574e-12, rel=1e-3)


def test_filter_noise_with_rnoise():
    # 4kT at 300 K = 1.6568e-20, (2750/625000)² = 1.936e-5, 1000 · 1.936e-5 + 4e-4 = 1.976e-2,
    # sqrt(1.6568e-20 · 1.976e-2) = 18.09 pA/rtHz
    assert eq.filter_noise(1000, 250, 2500, AT_300_K) == pytest.approx(18.09e-12, rel=1e-3)


def test_mixer_noise():
    # sqrt(4 · 1.380649e-23 · 300 · 250) = sqrt(4.142e-18) = 2.035 nV/rtHz
    assert eq.mixer_noise(250, AT_300_K) == pytest.approx(2.035e-9, rel=1e-3)


def test_system_noise_is_the_mixer_and_filter_sum():
    total = eq.system_noise(800, 250, 2500, 125)
    parts = math.hypot(eq.mixer_noise(250, 125), eq.filter_voltage_noise(800, 250, 2500, 125))
    assert total == pytest.approx(parts, rel=1e-12)


def test_rnoise_budget_at_125_c():
    # 4kT at 398.15 K = 2.1988e-20, (23.2 pA)² - 2.1988e-20/2500 = 5.3824e-22 - 8.795e-24 = 5.2945e-22,
    # over 2.1988e-20 · 1.936e-5 = 4.2569e-25 gives 1243.7 ohm
    assert eq.rnoise_budget(23.2e-12, 250, 2500, 125) == pytest.approx(1243.7, rel=1e-4)


def test_rnoise_budget_just_past_the_noise_limit():
    budget = eq.rnoise_budget(23.2e-12, 250, 2500, 125)
    assert eq.filter_noise(budget, 250, 2500, 125) == pytest.approx(23.2e-12, rel=1e-12)
    assert eq.filter_noise(budget * 1.001, 250, 2500, 125) > 23.2e-12
    assert eq.filter_noise(budget * 0.999, 250, 2500, 125) < 23.2e-12


def test_rnoise_budget_below_the_resistor_noise_fails():
    # 2500 ohm alone gives 2.97 pA/rtHz at 125 C
    with pytest.raises(EquationError, match="alone gives"):
        eq.rnoise_budget(2.9e-12, 250, 2500, 125)


def test_per_node_psd_is_twice_the_differential_one():
    assert eq.per_node_psd(3e-24) == pytest.approx(6e-24, rel=1e-12)
    assert eq.differential_psd(eq.per_node_psd(3e-24)) == pytest.approx(3e-24, rel=1e-12)


def test_per_node_relation_matches_a_noise_run(tmp_path):
    # two noiseless halves, each a 2.5 kohm feedback resistor around a gain of 1e6
    deck = "\n".join([
        "* per-node and differential input noise",
        ".temp 26.85",
        "ip 0 xp dc 0 ac 1",
        "idiff xn xp dc 0 ac 1",
        "rfp xp outp 2500",
        "rfn xn outn 2500",
        "eampp outp 0 0 xp 1e6",
        "eampn outn 0 0 xn 1e6",
        ".control",
        "noise v(outp) ip dec 10 1e6 1e7",
        "let node = noise1.inoise_spectrum[0]",
        "print node",
        "noise v(outp,outn) idiff dec 10 1e6 1e7",
        "let differential = noise3.inoise_spectrum[0]",
        "print differential",
        ".endc",
        ".end", ""])
    printed = ngspice(tmp_path, deck)
    node, differential = printed["node"], printed["differential"]
    print(f"ngspice: per node {node * 1e12:.4f} pA/rtHz, differential {differential * 1e12:.4f} pA/rtHz")
    assert close(node, eq.filter_noise(0, 250, 2500, AT_300_K), 1e-4)
    assert close(node ** 2, eq.per_node_psd(differential ** 2), 1e-4)


# DC gain of the two stages

def test_dc_gain_of_the_two_stages():
    # 25.4 dB + 24.5 dB = 49.9 dB, that is 18.62 · 16.79 = 312.6
    assert eq.dc_gain(25.4, 24.5) == pytest.approx(49.9, abs=1e-12)
    assert 10 ** (eq.dc_gain(25.4, 24.5) / 20) == pytest.approx(10 ** (25.4 / 20) * 10 ** (24.5 / 20), rel=1e-12)


def test_stage_gain_from_gm_and_output_resistance():
    # 10 mS · 1.57 kohm = 15.7 V/V
    assert eq.stage_gain(10e-3, 1 / 1570) == pytest.approx(15.7, rel=1e-12)
    # 10 mS over 0.4 mS + 0.2 mS + 1/2750 S = 0.9636 mS gives 10.38 V/V
    assert eq.stage_gain(10e-3, 0.4e-3, 0.2e-3, 1 / 2750) == pytest.approx(10.377, rel=1e-4)


def test_gm_for_stage_gain_round_trip():
    gm = eq.gm_for_stage_gain(24.5, 0.4e-3, 0.2e-3)
    assert eq.db(eq.stage_gain(gm, 0.4e-3, 0.2e-3)) == pytest.approx(24.5, abs=1e-9)


def test_second_stage_gain_completes_the_total():
    # 48 dB - 28 dB = 20 dB
    assert eq.second_stage_gain(48, 28) == pytest.approx(20, abs=1e-12)
    with pytest.raises(EquationError, match="already gives"):
        eq.second_stage_gain(48, 48)


# supply current

def test_supply_current_booking():
    # 0.05 mA + 0.34 mA · (1 + 8 · (1 + 0.05 · 0.6)) = 0.05 + 0.34 · 9.24 = 3.192 mA
    assert eq.supply_current(0.05e-3, 0.34e-3, 8, 0.05, 0.6) == pytest.approx(3.1916e-3, rel=1e-4)


def test_tail_budget_round_trip_and_just_past():
    # (3.5 mA · 0.9 - 0.05 mA)/9.24 = 3.10/9.24 = 0.3355 mA
    tail = eq.tail_budget(3.5e-3, 0.05e-3, 8, 0.05, 0.6, reserve=0.1)
    assert tail == pytest.approx(0.33550e-3, rel=1e-4)
    assert eq.supply_current(0.05e-3, tail, 8, 0.05, 0.6) == pytest.approx(3.15e-3, rel=1e-12)
    assert eq.supply_current(0.05e-3, tail * 1.001, 8, 0.05, 0.6) > 3.15e-3
    assert eq.supply_current(0.05e-3, tail * 0.999, 8, 0.05, 0.6) < 3.15e-3


def test_tail_budget_with_no_room_fails():
    with pytest.raises(EquationError, match="leaves no supply current"):
        eq.tail_budget(3.5e-3, 3.5e-3, 8, 0.05, 0.6)
    with pytest.raises(EquationError, match="leaves no supply current"):
        eq.tail_budget(3.5e-3, 0, 8, 0.05, 0.6, reserve=1.0)


# bad inputs

CALLS = {
    "feedback_resistor": (eq.feedback_resistor, (0.2, 250)),
    "conversion_gain": (eq.conversion_gain, (2500, 250)),
    "corner_frequency": (eq.corner_frequency, (2500, 8.6e-12)),
    "feedback_capacitor": (eq.feedback_capacitor, (2500, 7.4e6)),
    "closed_loop_corner_estimate": (eq.closed_loop_corner_estimate, (2500, 8.6e-12, 250, 120e6)),
    "closed_loop_corner": (eq.closed_loop_corner, (2500, 8.6e-12, 250, 120e6)),
    "capacitor_for_corner": (eq.capacitor_for_corner, (2500, 250, 270e6, 5.78e6)),
    "gbw_for_corner": (eq.gbw_for_corner, (2500, 8.6e-12, 250, 4.5e6)),
    "input_resistance": (eq.input_resistance, (2500, 48)),
    "gain_for_input_resistance": (eq.gain_for_input_resistance, (2500, 10)),
    "input_impedance": (eq.input_impedance, (2500, 5.6e-12, 5.6e6, 135e6)),
    "gbw_for_input_impedance": (eq.gbw_for_input_impedance, (2500, 5.6e-12, 5.6e6, 100)),
    "mixer_noise": (eq.mixer_noise, (250, 27)),
    "filter_noise": (eq.filter_noise, (1000, 250, 2500, 27)),
    "filter_voltage_noise": (eq.filter_voltage_noise, (1000, 250, 2500, 27)),
    "system_noise": (eq.system_noise, (1000, 250, 2500, 27)),
    "rnoise_budget": (eq.rnoise_budget, (23.2e-12, 250, 2500, 125)),
    "per_node_psd": (eq.per_node_psd, (1e-24,)),
    "differential_psd": (eq.differential_psd, (1e-24,)),
    "dc_gain": (eq.dc_gain, (25.4, 24.5)),
    "stage_gain": (eq.stage_gain, (10e-3, 1e-3)),
    "gm_for_stage_gain": (eq.gm_for_stage_gain, (24.5, 1e-3)),
    "second_stage_gain": (eq.second_stage_gain, (48, 28)),
    "supply_current": (eq.supply_current, (0.05e-3, 0.34e-3, 8, 0.05, 0.6)),
    "tail_budget": (eq.tail_budget, (3.5e-3, 0.05e-3, 8, 0.05, 0.6)),
}

# input names as the errors give them, in argument order
NAMES = {
    "feedback_resistor": ("|cd|", "Rm,eff"),
    "conversion_gain": ("Rf", "Rm,eff"),
    "corner_frequency": ("Rf", "Cf"),
    "feedback_capacitor": ("Rf", "f3db"),
    "closed_loop_corner_estimate": ("Rf", "Cf", "Rs", "GBW"),
    "closed_loop_corner": ("Rf", "Cf", "Rs", "GBW"),
    "capacitor_for_corner": ("Rf", "Rs", "GBW", "f3db"),
    "gbw_for_corner": ("Rf", "Cf", "Rs", "f3db"),
    "input_resistance": ("Rf", "A0"),
    "gain_for_input_resistance": ("Rf", "Rin"),
    "input_impedance": ("Rf", "Cf", "frequency", "GBW"),
    "gbw_for_input_impedance": ("Rf", "Cf", "frequency", "|Zin|"),
    "mixer_noise": ("Rs", "temperature"),
    "filter_noise": ("Rnoise", "Rs", "R", "temperature"),
    "filter_voltage_noise": ("Rnoise", "Rs", "R", "temperature"),
    "system_noise": ("Rnoise", "Rs", "R", "temperature"),
    "rnoise_budget": ("noise limit", "Rs", "R", "temperature"),
    "per_node_psd": ("differential PSD",),
    "differential_psd": ("per-node PSD",),
    "dc_gain": ("stage gain", "stage gain"),
    "stage_gain": ("gm", "output conductance"),
    "gm_for_stage_gain": ("stage gain", "output conductance"),
    "second_stage_gain": ("A0", "A1"),
    "supply_current": ("Iref", "Itail", "k", "lambda", "delta V"),
    "tail_budget": ("Idd limit", "Iref", "k", "lambda", "delta V"),
}

# inputs that may be zero: Rnoise, Iref, λ and ΔV; the temperature is in °C and may be zero or negative
ZERO_ALLOWED = {("filter_noise", 0), ("filter_voltage_noise", 0), ("system_noise", 0), ("supply_current", 0),
                ("supply_current", 3), ("supply_current", 4), ("tail_budget", 1), ("tail_budget", 3),
                ("tail_budget", 4)}
TEMPERATURE = {("mixer_noise", 1), ("filter_noise", 3), ("filter_voltage_noise", 3), ("system_noise", 3),
               ("rnoise_budget", 3)}

BAD = [(name, index, value)
       for name, (function, arguments) in CALLS.items()
       for index in range(len(arguments))
       for value in (None, "2.5k", float("nan"), float("inf"), -1.0, 0.0)
       if not ((name, index) in ZERO_ALLOWED and value == 0.0)
       and not ((name, index) in TEMPERATURE and value in (-1.0, 0.0))]


def complaint(value):
    """What the error says of a bad value, after the input's name"""
    if value is None:
        return "is missing"
    if isinstance(value, str):
        return f"must be a number, not {value!r}"
    if not math.isfinite(value):
        return f"must be finite, not {value:g}"
    return f"must (be positive|not be negative), not {value:g}"


@pytest.mark.parametrize("name, index, value", BAD)
def test_bad_input_fails_with_a_clear_error(name, index, value):
    function, arguments = CALLS[name]
    arguments = list(arguments)
    arguments[index] = value
    with pytest.raises(EquationError, match=f"^{re.escape(NAMES[name][index])} {complaint(value)}$"):
        function(*arguments)


@pytest.mark.parametrize("name", sorted(CALLS))
def test_good_input_gives_a_positive_finite_value(name):
    function, arguments = CALLS[name]
    value = function(*arguments)
    assert math.isfinite(value) and value > 0


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(EquationError, match="not above absolute zero"):
        eq.filter_noise(0, 250, 2500, -274)


def test_loop_end_with_a_bad_field_fails():
    with pytest.raises(EquationError, match="Cf scale must be positive"):
        LoopEnd(2500, 250, 200e6, cf_scale=-1)
    with pytest.raises(EquationError, match="GBW is missing"):
        LoopEnd(2500, 250, None)
