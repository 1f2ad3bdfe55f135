"""Kit passives tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from amethyst_sizer import passives
from amethyst_sizer.passives import Capacitor, Passives, PassiveError, Resistor

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    print(f"running python -m amethyst_sizer.passives {folder}")
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.passives", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout[-2000:] + result.stderr)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def kit(built):
    return Passives(built)


def rewritten(source, target, change):
    data = json.loads((source / "passives.json").read_text())
    change(data)
    target.mkdir(exist_ok=True)
    (target / "passives.json").write_text(json.dumps(data))
    return target


# Decks

@pytest.mark.parametrize("device, line", [
    ("rppd", ".lib cornerRES.lib res_wcs"),
    ("cmim", ".lib cornerCAP.lib cap_wcs"),
])
def test_deck_loads_the_corner_on_one_thread(device, line):
    lines = passives.deck(device, "wcs", -40, [(1.0, 10.0)]).splitlines()
    assert line in lines
    assert ".temp -40" in lines
    assert ".option num_threads=1" in lines


def test_deck_draws_straight_rppd_segments():
    assert "x0 p0 0 0 rppd w=0.5u l=40u b=0" in passives.deck("rppd", "typ", 27, [(0.5, 40.0)]).splitlines()


def test_deck_refuses_an_unknown_corner():
    with pytest.raises(PassiveError, match="unknown corner 'nokit'"):
        passives.deck("rppd", "nokit", 27, [(1.0, 10.0)])


# Logs

def test_log_is_read_in_geometry_order():
    assert passives.parse_log("rppd_1 = 2.5e+03\nnoise\nrppd_0 = 1.2e+03\n", "rppd", 2, "run.log") == [1200.0, 2500.0]


@pytest.mark.parametrize("text, message", [
    ("rppd_0 = 1.2e+03\nrppd_1 = garbage\n", "unparsed line"),
    ("rppd_0 = 1.2e+03\nrppd_1 is lost\n", "unparsed line"),
    ("rppd_0 = 1.2e+03\n", "lacks rppd_1"),
    ("rppd_0 = 1.2e+03\nrppd_1 = 0.000000e+00\n", "not a positive finite figure"),
    ("rppd_0 = 1.2e+03\nrppd_1 = nan\n", "not a positive finite figure"),
    ("rppd_0 = 1.2e+03\nrppd_0 = 1.2e+03\nrppd_1 = 1\n", "twice"),
    ("rppd_0 = 1\nrppd_1 = 1\nrppd_2 = 1\n", "prints 3 figures"),
])
def test_log_that_is_not_understood_fails(text, message):
    with pytest.raises(PassiveError, match=message):
        passives.parse_log(text, "rppd", 2, "run.log")


# Fits

def test_fit_that_misses_a_point_fails_the_build(tmp_path, monkeypatch):
    def measure(device, corner, temperature, geometries, folder):
        coefficients = (260.0, 0.012, 70.0) if device == "rppd" else (1.5e-15, 4e-17)
        values = [passives.model(device, coefficients, w, l) for w, l in geometries]
        values[3] *= 1.01
        return values

    monkeypatch.setattr(passives, "measure", measure)
    with pytest.raises(PassiveError, match="misses w 1 um, l 2 um"):
        passives.build(tmp_path)
    assert not (tmp_path / "passives.json").exists()


@pytest.mark.parametrize("device", passives.DEVICES)
def test_fit_tolerance_just_under_the_residual_fails_and_just_over_passes(tmp_path, monkeypatch, device):
    def measure(measured, corner, temperature, geometries, folder):
        coefficients = (260.0, 0.012, 70.0) if measured == "rppd" else (1.5e-15, 4e-17)
        values = [passives.model(measured, coefficients, w, l) for w, l in geometries]
        if measured == device:
            values[3] *= 1.01
        return values

    # fits held to 0.1 %
    assert passives.TOLERANCE == 1e-3

    # residual of the moved point after the fit
    geometries = passives.GEOMETRIES[device]
    residual = abs(passives.fit(device, geometries, measure(device, "typ", 27, geometries, None))[1])
    print(f"passives: {device} fit with one point 1 % off leaves a worst residual of {residual:.4%}")
    assert residual > passives.TOLERANCE

    # tolerance just under the residual
    monkeypatch.setattr(passives, "measure", measure)
    monkeypatch.setattr(passives, "TOLERANCE", residual / 1.05)
    with pytest.raises(PassiveError, match=f"the .* fit of {device} typ -40 C misses w .* by [-+]{residual:.3%}"):
        passives.build(tmp_path / "under")
    assert not (tmp_path / "under" / "passives.json").exists()

    # tolerance just over the residual
    monkeypatch.setattr(passives, "TOLERANCE", residual * 1.05)
    output = passives.build(tmp_path / "over")
    data = json.loads(output.read_text())
    for corner in passives.CORNERS:
        for temperature in passives.TEMPERATURES:
            assert abs(data[device]["fits"][corner][str(temperature)]["worst_residual"]) == pytest.approx(
                residual, rel=1e-9)


def test_built_fits_hold_every_point_within_the_tolerance(built):
    data = json.loads((built / "passives.json").read_text())
    print(f"passives: {data['runs']} runs in {data['wall_s']} s wall, {data['cpu_s']} s CPU "
          f"on {data['workers']} workers")
    assert data["kit_folder"] == str(passives.kit_folder())
    assert data["runs"] == 18
    for device in passives.DEVICES:
        for corner in passives.CORNERS:
            for temperature in passives.TEMPERATURES:
                entry = data[device]["fits"][corner][str(temperature)]
                assert abs(entry["worst_residual"]) < 1e-3, (device, corner, temperature)
                assert len(entry["measured"]) == len(passives.GEOMETRIES[device])


# Hand calculations

def test_rppd_typ_at_27_c_matches_the_sheet_resistance_and_heads(kit):
    # cornerRES.lib res_typ gives 260 ohm/sq; the subcircuit widens w by 6 nm and r3_cmc's xw by 6 nm more,
    # and each of the two heads is 35e-6/w ohm: 260*10/1.012 + 2*35/1 = 2569.17 + 70 = 2639.17 ohm
    assert kit.rppd(1.0, 10.0, "typ", 27) == pytest.approx(2639.17, rel=1e-4)

    # swapped w and l would give 260*1/10.012 + 7 = 33 ohm
    assert kit.rppd(10.0, 1.0, "typ", 27) == pytest.approx(33.0, rel=1e-2)
    coefficients = kit.coefficients("rppd", "typ", 27)
    assert coefficients["rsh"] == pytest.approx(260.0, rel=1e-4)
    assert coefficients["rend"] == pytest.approx(70.0, rel=1e-4)
    assert coefficients["dw"] == pytest.approx(0.012, abs=1e-4)


def test_rppd_at_125_c_follows_the_model_temperature_coefficients(kit):
    # body tc1 170e-6, tc2 0.4e-6: 260*(1 + 98*170e-6 + 98^2*0.4e-6) = 260*1.020502 = 265.33 ohm/sq
    # heads tc1rc -950e-6: 70*(1 - 98*950e-6) = 70*0.9069 = 63.483 ohm*um
    coefficients = kit.coefficients("rppd", "typ", 125)
    assert coefficients["rsh"] == pytest.approx(265.33, rel=1e-4)
    assert coefficients["rend"] == pytest.approx(63.483, rel=1e-4)


def test_cmim_typ_at_27_c_matches_the_area_and_perimeter_capacitance(kit):
    # cornerCAP.lib cap_typ gives 1.5 fF/um^2 and cmim_core CJSW 40 aF/um:
    # 1.5e-15*20*20 + 40e-18*2*(20 + 20) = 600 fF + 3.2 fF = 603.2 fF
    assert kit.cmim(20.0, 20.0, "typ", 27) == pytest.approx(603.2e-15, rel=1e-4)

    # cap_bcs scales the area term by 0.9 and leaves CJSW: 0.9*600 + 3.2 = 543.2 fF
    assert kit.cmim(20.0, 20.0, "bcs", 27) == pytest.approx(543.2e-15, rel=1e-4)


def test_cmim_at_125_c_follows_the_model_temperature_coefficients(kit):
    # TC1 3.6e-6, TC2 2e-9: 603.2*(1 + 98*3.6e-6 + 98^2*2e-9) = 603.2*1.000372 = 603.424 fF
    assert kit.cmim(20.0, 20.0, "typ", 125) == pytest.approx(603.424e-15, rel=2e-6)


# Direct runs off the fit set

def test_rppd_fit_matches_a_direct_run_off_the_fit_set(kit, tmp_path):
    measured = passives.measure("rppd", "wcs", 125, [(0.8, 25.0)], tmp_path / "rppd")[0]
    fitted = kit.rppd(0.8, 25.0, "wcs", 125)
    print(f"rppd w 0.8 um, l 25 um, wcs 125 C: ngspice {measured:.3f} ohm, fit {fitted:.3f} ohm")
    assert fitted == pytest.approx(measured, rel=2e-3)


def test_cmim_fit_matches_a_direct_run_off_the_fit_set(kit, tmp_path):
    measured = passives.measure("cmim", "bcs", -40, [(15.0, 33.0)], tmp_path / "cmim")[0]
    fitted = kit.cmim(15.0, 33.0, "bcs", -40)
    print(f"cmim w 15 um, l 33 um, bcs -40 C: ngspice {measured * 1e15:.4f} fF, fit {fitted * 1e15:.4f} fF")
    assert fitted == pytest.approx(measured, rel=2e-3)


# Ordering

@pytest.mark.parametrize("temperature", passives.TEMPERATURES)
def test_corners_order_resistance_and_capacitance(kit, temperature):
    resistance = {corner: kit.rppd(1.0, 10.0, corner, temperature) for corner in passives.CORNERS}
    capacitance = {corner: kit.cmim(20.0, 20.0, corner, temperature) for corner in passives.CORNERS}
    assert resistance["wcs"] > resistance["typ"] > resistance["bcs"]
    assert capacitance["wcs"] > capacitance["typ"] > capacitance["bcs"]


@pytest.mark.parametrize("corner", passives.CORNERS)
def test_rppd_rises_with_temperature(kit, corner):
    assert kit.rppd(1.0, 10.0, corner, -40) < kit.rppd(1.0, 10.0, corner, 27) < kit.rppd(1.0, 10.0, corner, 125)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_extremes_pick_the_least_and_greatest_in_either_order(order):
    keys = [("typ", 27), ("wcs", 125), ("bcs", -40)]
    figures = [2.0, 3.0, 1.0]
    found = passives.extremes({keys[n]: figures[n] for n in order})
    assert found.least == passives.Extreme(1.0, "bcs", -40)
    assert found.greatest == passives.Extreme(3.0, "wcs", 125)


def test_extremes_over_the_kit_sit_at_opposite_corners(kit):
    for found in (kit.rppd_extremes(1.0, 10.0), kit.cmim_extremes(20.0, 20.0)):
        assert (found.least.corner, found.least.temperature) == ("bcs", -40)
        assert (found.greatest.corner, found.greatest.temperature) == ("wcs", 125)
        assert found.least.value < found.greatest.value


# Inverses

@pytest.mark.parametrize("corner, temperature", [("typ", 27), ("wcs", -40), ("bcs", 125)])
def test_inverses_round_trip(kit, corner, temperature):
    for w, l in ((0.5, 3.7), (1.0, 10.0), (3.3, 41.2)):
        resistance = kit.rppd(w, l, corner, temperature)
        assert kit.rppd_length(resistance, w, corner, temperature) == pytest.approx(l, rel=1e-12)
    for side in (4.0, 22.5, 80.0):
        capacitance = kit.cmim(side, side, corner, temperature)
        assert kit.cmim_side(capacitance, corner, temperature) == pytest.approx(side, rel=1e-12)


def test_inverses_match_hand_calculations(kit):
    # 10 kohm at w 1 um, typ 27 C: (10000 - 70)*1.012/260 = 38.650 um
    assert kit.rppd_length(10e3, 1.0) == pytest.approx(38.650, rel=1e-4)

    # 1 pF square, typ 27 C: 1.5e-15*s^2 + 160e-18*s = 1e-12 gives s = 25.767 um
    assert kit.cmim_side(1e-12) == pytest.approx(25.767, rel=1e-4)


def test_resistance_below_the_heads_fails(kit):
    with pytest.raises(PassiveError, match="heads"):
        kit.rppd_length(100.0, 0.5)


# Bad inputs

@pytest.mark.parametrize("call", [
    lambda kit: kit.rppd(1.0, 10.0, "nokit", 27),
    lambda kit: kit.cmim(20.0, 20.0, "nokit", 27),
    lambda kit: kit.rppd_length(1e3, 1.0, "nokit"),
    lambda kit: kit.cmim_side(1e-12, "nokit"),
    lambda kit: kit.coefficients("rppd", None, 27),
])
def test_unknown_corner_fails(kit, call):
    with pytest.raises(PassiveError, match="unknown corner"):
        call(kit)


@pytest.mark.parametrize("temperature", [26, 27.5, -40.1, None, "27", True, math.nan])
def test_off_grid_temperature_fails(kit, temperature):
    with pytest.raises(PassiveError, match="not one of the measured -40, 27, 125 C"):
        kit.rppd(1.0, 10.0, "typ", temperature)
    with pytest.raises(PassiveError, match="not one of the measured"):
        kit.cmim_side(1e-12, "typ", temperature)


@pytest.mark.parametrize("value", [-1.0, 0, None, "10", True, math.nan, math.inf])
def test_bad_geometry_or_value_fails(kit, value):
    for call in (lambda: kit.rppd(value, 10.0, "typ", 27), lambda: kit.rppd(1.0, value, "typ", 27),
                 lambda: kit.cmim(value, 20.0, "typ", 27), lambda: kit.cmim(20.0, value, "typ", 27),
                 lambda: kit.rppd_length(value, 1.0), lambda: kit.rppd_length(1e3, value),
                 lambda: kit.cmim_side(value)):
        with pytest.raises(PassiveError, match="must be a positive finite number"):
            call()


def test_missing_passives_file_fails(tmp_path):
    with pytest.raises(PassiveError, match="no .*passives.json"):
        Passives(tmp_path)


def test_passives_error_is_a_value_error():
    assert issubclass(PassiveError, ValueError)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(format="amethyst-passives-0"), "format 'amethyst-passives-0'"),
    (lambda data: data.update(kit="nokit"), "kit 'nokit'"),
    (lambda data: data["rppd"]["fits"].pop("wcs"), "lacks the rppd fit of wcs -40 C"),
    (lambda data: data["cmim"]["fits"]["bcs"].pop("125"), "lacks the cmim fit of bcs 125 C"),
    (lambda data: data["rppd"]["fits"]["typ"]["27"].update(rsh="260"), "rppd rsh = '260'"),
    (lambda data: data["cmim"]["fits"]["typ"]["27"].update(carea=0.0), "cmim carea = 0.0"),
])
def test_garbled_passives_file_fails(built, tmp_path, change, message):
    folder = rewritten(built, tmp_path / "garbled", change)
    with pytest.raises(PassiveError, match=message):
        Passives(folder)


def test_passives_file_that_is_not_json_fails(tmp_path):
    (tmp_path / "passives.json").write_text('{"format": "amethyst-passives-1", ')
    with pytest.raises(PassiveError, match="not valid JSON"):
        Passives(tmp_path)


# Kit geometry

SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def kit_number(text):
    """A figure of the PCell technology file, such as "0.50u", in SI units"""
    text = str(text)
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


@pytest.fixture(scope="module")
def tech():
    # a kit without its PCell technology file fails here rather than skipping the comparison
    path = passives.kit_folder().parent / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def test_kit_limits_match_the_pcell_technology_file(tech):
    assert tech["grid"] == passives.GRID_UM == 0.005
    assert kit_number(tech["rppd_minW"]) * 1e6 == pytest.approx(passives.RPPD_MIN_W_UM)
    assert kit_number(tech["rppd_minL"]) * 1e6 == pytest.approx(passives.RPPD_MIN_L_UM)
    assert kit_number(tech["rppd_maxW"]) * 1e6 == pytest.approx(passives.RPPD_MAX_W_UM)
    assert kit_number(tech["rppd_maxL"]) * 1e6 == pytest.approx(passives.RPPD_MAX_L_UM)
    assert kit_number(tech["cmim_minLW"]) * 1e6 == pytest.approx(passives.CMIM_MIN_SIDE_UM)
    assert kit_number(tech["cmim_maxC"]) == pytest.approx(passives.CMIM_MAX_C)


def test_largest_cmim_side_is_the_last_grid_step_under_the_pcell_maximum(tech):
    # CbCapCalc: C = caspec*1e-12*(s + lwd)^2 + 2*2*(s + lwd)*cpspec*1e-6, lwd and s in um
    def pcell_capacitance(side):
        effective = side + kit_number(tech["cmim_lwd"]) * 1e6
        return (kit_number(tech["cmim_caspec"]) * 1e-12 * effective ** 2
                + 4 * effective * kit_number(tech["cmim_cpspec"]) * 1e-6)

    largest = kit_number(tech["cmim_maxC"])
    assert pcell_capacitance(passives.CMIM_MAX_SIDE_UM) <= largest
    assert pcell_capacitance(passives.CMIM_MAX_SIDE_UM + passives.GRID_UM) > largest

    # the DRC rule MIM.g allows 5625 um^2 per device
    assert passives.CMIM_MAX_SIDE_UM ** 2 < tech["Mim_g"]


# Resistors

def test_resistor_of_one_segment_matches_a_hand_calculation(kit):
    c = kit.coefficients("rppd", "typ", 27)
    resistor = kit.resistor(10e3, 1.0)

    # (10000 - 70)*1.012/260 = 38.6506 um, 38.650 um on the grid: 260*38.65/1.012 + 70 = 9999.842 ohm
    assert (resistor.w_um, resistor.l_um, resistor.segments) == (1.0, 38.65, 1)
    assert resistor.value_ohm == pytest.approx(c["rsh"] * 38.65 / (1.0 + c["dw"]) + c["rend"] / 1.0, rel=1e-12)
    assert resistor.value_ohm == pytest.approx(9999.842, rel=1e-6)


def test_resistor_of_several_segments_matches_a_hand_calculation(kit):
    c = kit.coefficients("rppd", "typ", 27)
    resistor = kit.resistor(50e3, 1.0)

    # A 50 um segment gives 260*50/1.012 + 70 = 12915.85 ohm, and 50000/12915.85 = 3.87, so 4 segments
    # of 12500 ohm, each with its own two heads: (12500 - 70)*1.012/260 = 48.3814 um, 48.380 um on the grid,
    # and 4*(260*48.38/1.012 + 70) = 49998.58 ohm.
    assert (resistor.w_um, resistor.l_um, resistor.segments) == (1.0, 48.38, 4)
    assert resistor.value_ohm == pytest.approx(4 * (c["rsh"] * 48.38 / (1.0 + c["dw"]) + c["rend"]), rel=1e-12)
    assert resistor.value_ohm == pytest.approx(49998.58, rel=1e-6)


def test_resistance_at_another_corner_matches_a_hand_calculation(kit):
    c = kit.coefficients("rppd", "wcs", 125)
    resistor = kit.resistor(10e3, 1.0)

    # wcs 125 C: 291.863*38.65/1.012 + 63.483 = 11210.24 ohm
    assert kit.resistance(resistor, "wcs", 125) == pytest.approx(
        c["rsh"] * 38.65 / (1.0 + c["dw"]) + c["rend"], rel=1e-12)
    assert kit.resistance(resistor, "wcs", 125) == pytest.approx(11210.24, rel=1e-6)

    # four segments at bcs -40 C: 4*(231.755*48.38/1.012 + 74.456) = 44615.2 ohm
    assert kit.resistance(kit.resistor(50e3, 1.0), "bcs", -40) == pytest.approx(44615.2, rel=1e-5)


def test_resistor_is_chosen_at_its_corner_and_temperature(kit):
    # 2 um wide at wcs 125 C: a 50 um segment gives 291.863*50/2.012 + 31.74 = 7284.8 ohm, so 50000 ohm takes
    # 7 segments of 7142.86 ohm: (7142.86 - 31.74)*2.012/291.863 = 49.021 um, 49.020 um on the grid
    resistor = kit.resistor(50e3, 2.0, "wcs", 125)
    assert (resistor.w_um, resistor.l_um, resistor.segments) == (2.0, 49.02, 7)
    assert kit.resistance(resistor, "wcs", 125) == resistor.value_ohm


@pytest.mark.parametrize("corner, temperature", [("typ", 27), ("wcs", -40), ("bcs", 125)])
@pytest.mark.parametrize("resistance, w", [(1e3, 0.5), (10e3, 1.0), (123456.0, 0.5), (2.2e6, 3.3)])
def test_resistor_round_trips_within_the_grid_rounding(kit, corner, temperature, resistance, w):
    resistor = kit.resistor(resistance, w, corner, temperature)
    c = kit.coefficients("rppd", corner, temperature)

    # half a grid step of length in each segment moves the value by rsh*0.0025/(w + dw)
    rounding = resistor.segments * c["rsh"] * passives.GRID_UM / 2 / (w + c["dw"])
    assert kit.resistance(resistor, corner, temperature) == resistor.value_ohm
    assert abs(resistor.value_ohm - resistance) <= rounding * (1 + 1e-9)
    assert passives.RPPD_MIN_L_UM <= resistor.l_um <= passives.MAX_SEGMENT_UM
    assert round(resistor.l_um / passives.GRID_UM, 9) == round(resistor.l_um / passives.GRID_UM)

    # one segment fewer would be longer than the limit
    if resistor.segments > 1:
        assert kit.rppd_length(resistance / (resistor.segments - 1), w, corner, temperature) > passives.MAX_SEGMENT_UM


@pytest.mark.parametrize("length, shorter, longer", [(50.5, (50, 2), (51, 1)), (49.5, (49, 2), (50, 1))])
def test_one_micron_of_segment_limit_changes_the_segment_count(kit, length, shorter, longer):
    # a single segment just past the limit splits in two, and one micron more takes it whole
    resistance = kit.rppd(1.0, length, "typ", 27)
    assert kit.resistor(resistance, 1.0, max_segment_um=shorter[0]).segments == shorter[1]
    whole = kit.resistor(resistance, 1.0, max_segment_um=longer[0])
    assert (whole.segments, whole.l_um) == (longer[1], length)


def test_segment_at_the_limit_stays_whole(kit):
    resistor = kit.resistor(kit.rppd(1.0, 50.0, "typ", 27), 1.0)
    assert (resistor.segments, resistor.l_um) == (1, 50.0)


def test_segment_limit_is_held_to_the_pcell_maximum_length(kit):
    # 1500 um of 0.5 um wide rppd: 260*1500/0.512 + 140 = 761858.75 ohm; the PCell's 1000 um splits it in two
    # of 380929.4 ohm, each with its own 140 ohm heads: (380929.4 - 140)*0.512/260 = 749.862 um, 749.86 um
    resistor = kit.resistor(kit.rppd(0.5, 1500.0, "typ", 27), 0.5, max_segment_um=2000.0)
    assert (resistor.segments, resistor.l_um) == (2, 749.86)


# Capacitors

def test_capacitor_of_one_unit_matches_a_hand_calculation(kit):
    c = kit.coefficients("cmim", "typ", 27)
    capacitor = kit.capacitor(1e-12)

    # 1.5e-15*s^2 + 160e-18*s = 1e-12 gives s = 25.7666 um, 25.765 um on the grid:
    # 1.5e-15*25.765^2 + 160e-18*25.765 = 995.753 fF + 4.122 fF = 999.875 fF
    assert (capacitor.w_um, capacitor.l_um, capacitor.count) == (25.765, 25.765, 1)
    assert capacitor.value_f == pytest.approx(c["carea"] * 25.765 ** 2 + c["cperim"] * 4 * 25.765, rel=1e-12)
    assert capacitor.value_f == pytest.approx(999.875e-15, rel=1e-6)


def test_capacitor_of_several_units_matches_a_hand_calculation(kit):
    c = kit.coefficients("cmim", "typ", 27)
    capacitor = kit.capacitor(20e-12)

    # The largest unit, 72.965 um square, gives 1.5e-15*72.965^2 + 160e-18*72.965 = 7997.51 fF, and
    # 20/7.99751 = 2.5, so 3 units of 6.6667 pF: 1.5e-15*s^2 + 160e-18*s = 6.6667e-12 gives s = 66.6134 um,
    # 66.615 um on the grid, and 3*(1.5e-15*66.615^2 + 160e-18*66.615) = 3*6666.99 fF = 20000.99 fF.
    assert (capacitor.w_um, capacitor.l_um, capacitor.count) == (66.615, 66.615, 3)
    assert capacitor.value_f == pytest.approx(3 * (c["carea"] * 66.615 ** 2 + c["cperim"] * 4 * 66.615), rel=1e-12)
    assert capacitor.value_f == pytest.approx(20000.99e-15, rel=1e-6)


def test_capacitance_at_another_corner_matches_a_hand_calculation(kit):
    c = kit.coefficients("cmim", "bcs", -40)

    # bcs -40 C: 1.349687e-15*25.765^2 + 4*39.9907e-18*25.765 = 895.970 fF + 4.121 fF = 900.091 fF
    assert kit.capacitance(kit.capacitor(1e-12), "bcs", -40) == pytest.approx(
        c["carea"] * 25.765 ** 2 + c["cperim"] * 4 * 25.765, rel=1e-12)
    assert kit.capacitance(kit.capacitor(1e-12), "bcs", -40) == pytest.approx(900.091e-15, rel=1e-5)


@pytest.mark.parametrize("corner, temperature", [("typ", 27), ("wcs", -40), ("bcs", 125)])
@pytest.mark.parametrize("capacitance", [2.4e-15, 100e-15, 1e-12, 7.9e-12, 33e-12, 250e-12])
def test_capacitor_round_trips_within_the_grid_rounding(kit, corner, temperature, capacitance):
    capacitor = kit.capacitor(capacitance, corner, temperature)
    c = kit.coefficients("cmim", corner, temperature)

    # half a grid step of side moves a unit by at most (2*carea*s + 4*cperim)*0.0025 with s half a step up
    side = capacitor.w_um + passives.GRID_UM / 2
    rounding = capacitor.count * (2 * c["carea"] * side + 4 * c["cperim"]) * passives.GRID_UM / 2
    assert kit.capacitance(capacitor, corner, temperature) == capacitor.value_f
    assert abs(capacitor.value_f - capacitance) <= rounding
    assert capacitor.w_um == capacitor.l_um
    assert passives.CMIM_MIN_SIDE_UM <= capacitor.w_um <= passives.CMIM_MAX_SIDE_UM
    assert round(capacitor.w_um / passives.GRID_UM, 9) == round(capacitor.w_um / passives.GRID_UM)

    # one unit fewer would be larger than the PCell allows
    if capacitor.count > 1:
        assert kit.cmim_side(capacitance / (capacitor.count - 1), corner, temperature) > passives.CMIM_MAX_SIDE_UM


@pytest.mark.parametrize("limit", [passives.CMIM_MAX_SIDE_UM, 20.0])
def test_capacitor_just_under_the_largest_side_is_one_unit_and_just_over_is_two(kit, limit):
    under = kit.capacitor(kit.cmim(limit - 0.005, limit - 0.005, "typ", 27), max_side_um=limit)
    at = kit.capacitor(kit.cmim(limit, limit, "typ", 27), max_side_um=limit)
    over = kit.capacitor(kit.cmim(limit + 0.005, limit + 0.005, "typ", 27), max_side_um=limit)
    assert (under.count, under.w_um) == (1, round(limit - 0.005, 3))
    assert (at.count, at.w_um) == (1, limit)
    assert over.count == 2


def test_capacitor_in_a_given_count_of_equal_units(kit):
    # 7.12 pF in four units of about 1.78 pF, each near 34.4 um square at typ and 27 C
    capacitor = kit.capacitor(7.12e-12, units=4)
    print(f"7.12 pF in 4 units: {capacitor.count} of {capacitor.w_um} um, {capacitor.value_f * 1e12:.4f} pF")
    assert capacitor.count == 4 and capacitor.w_um == capacitor.l_um
    assert capacitor.value_f == pytest.approx(7.12e-12, rel=1e-3)
    assert kit.capacitance(capacitor, "typ", 27) == pytest.approx(4 * kit.cmim(capacitor.w_um, capacitor.w_um, "typ", 27),
                                                                  rel=1e-12)


def test_capacitor_in_fewer_units_than_the_largest_side_allows_fails(kit):
    # one unit more than the largest side holds needs two; asking for one must fail, two must hold it
    side = passives.CMIM_MAX_SIDE_UM + 0.005
    value = kit.cmim(side, side, "typ", 27)
    assert kit.capacitor(value, units=2).count == 2
    with pytest.raises(PassiveError, match="needs at least 2 units .* more than the 1 asked"):
        kit.capacitor(value, units=1)
    for units in (0, -1, 1.5, "4"):
        with pytest.raises(PassiveError, match="cmim units"):
            kit.capacitor(1e-12, units=units)


def test_side_limit_is_held_to_the_pcell_maximum(kit):
    side = passives.CMIM_MAX_SIDE_UM + 0.005
    assert kit.capacitor(kit.cmim(side, side, "typ", 27), max_side_um=100.0).count == 2


def test_smallest_capacitor_is_the_pcell_minimum_side(kit):
    # 1.5e-15*1.14^2 + 160e-18*1.14 = 1.9494 fF + 0.1824 fF = 2.1318 fF
    smallest = kit.cmim(1.14, 1.14, "typ", 27)
    assert smallest == pytest.approx(2.1318e-15, rel=1e-9)
    capacitor = kit.capacitor(smallest)
    assert (capacitor.w_um, capacitor.count, capacitor.value_f) == (1.14, 1, smallest)
    with pytest.raises(PassiveError, match="under the 2.1318e-15 F of the smallest unit"):
        kit.capacitor(smallest * (1 - 1e-9))


# Bad choices

@pytest.mark.parametrize("value", [-1.0, 0, None, "10", True, math.nan, math.inf])
def test_bad_value_of_a_choice_fails(kit, value):
    for name, call in (("rppd resistance", lambda: kit.resistor(value, 1.0)),
                       ("rppd w", lambda: kit.resistor(10e3, value)),
                       ("max_segment_um", lambda: kit.resistor(10e3, 1.0, max_segment_um=value)),
                       ("cmim capacitance", lambda: kit.capacitor(value)),
                       ("max_side_um", lambda: kit.capacitor(1e-12, max_side_um=value))):
        with pytest.raises(PassiveError, match=f"^{name} must be a positive finite number"):
            call()


@pytest.mark.parametrize("call, message", [
    (lambda kit: kit.resistor(10e3, 0.495), r"rppd w 0.495 um is under the PCell's minimum of 0.5 um"),
    (lambda kit: kit.resistor(10e3, 1000.005), r"rppd w 1000.005 um is over the PCell's maximum of 1000 um"),
    (lambda kit: kit.resistor(10e3, 1.002), r"rppd w 1.002 um is off the kit's 0.005 um grid"),
    (lambda kit: kit.resistor(10e3, 1.0, max_segment_um=0.495), r"max_segment_um 0.495 um is under"),
    (lambda kit: kit.capacitor(1e-12, max_side_um=1.135), r"max_side_um 1.135 um is under"),
])
def test_geometry_outside_the_pcell_fails(kit, call, message):
    with pytest.raises(PassiveError, match=message):
        call(kit)


@pytest.mark.parametrize("resistance", [100.0, 140.0])
def test_resistance_that_the_heads_alone_exceed_fails(kit, resistance):
    # the two heads of a 0.5 um wide segment are 70/0.5 = 140 ohm
    with pytest.raises(PassiveError, match=f"rppd resistance {resistance:g} ohm is no more than the 140 ohm heads"):
        kit.resistor(resistance, 0.5)


def test_resistance_under_the_shortest_segment_fails(kit):
    # 150 ohm at w 0.5 um: (150 - 140)*0.512/260 = 0.0197 um, under the 0.5 um minimum
    with pytest.raises(PassiveError, match="rppd resistance 150 ohm needs 1 segments .* minimum length of 0.5 um"):
        kit.resistor(150.0, 0.5)


def test_segment_limit_that_leaves_no_segment_count_fails(kit):
    # w 4 um, at most 0.5 um: 1 segment of 67.2 ohm would be 0.767 um long, 2 of 33.6 ohm 0.248 um each
    with pytest.raises(PassiveError, match="needs 2 segments of at most 0.5 um"):
        kit.resistor(67.2, 4.0, max_segment_um=0.5)


def test_capacitance_under_the_smallest_unit_fails(kit):
    with pytest.raises(PassiveError, match=r"cmim capacitance 2e-15 F is under the 2.1318e-15 F of the smallest unit"):
        kit.capacitor(2e-15)


def test_side_limit_that_leaves_no_unit_count_fails(kit):
    # units of at most 1.2 um give 2.3520 fF; 3 fF takes 2 units of 1.5 fF, each under the 1.14 um side
    with pytest.raises(PassiveError, match="needs 2 units of at most 1.2 um"):
        kit.capacitor(3e-15, max_side_um=1.2)


@pytest.mark.parametrize("call", [
    lambda kit: kit.resistor(10e3, 1.0, "nokit"),
    lambda kit: kit.resistance(Resistor(1.0, 10.0, 1, 2639.17), "nokit", 27),
    lambda kit: kit.capacitor(1e-12, "nokit"),
    lambda kit: kit.capacitance(Capacitor(20.0, 20.0, 1, 603.2e-15), "nokit", 27),
])
def test_choice_at_an_unknown_corner_fails(kit, call):
    with pytest.raises(PassiveError, match="unknown corner 'nokit'"):
        call(kit)


@pytest.mark.parametrize("call", [
    lambda kit: kit.resistor(10e3, 1.0, "typ", 26),
    lambda kit: kit.resistance(Resistor(1.0, 10.0, 1, 2639.17), "typ", "27"),
    lambda kit: kit.capacitor(1e-12, "typ", 25.0),
    lambda kit: kit.capacitance(Capacitor(20.0, 20.0, 1, 603.2e-15), "typ", None),
])
def test_choice_at_an_unmeasured_temperature_fails(kit, call):
    with pytest.raises(PassiveError, match="not one of the measured"):
        call(kit)


@pytest.mark.parametrize("resistor, message", [
    ((1.0, 10.0, 1, 2639.17), "rppd resistor must be a Resistor, not tuple"),
    (Capacitor(20.0, 20.0, 1, 603.2e-15), "rppd resistor must be a Resistor, not Capacitor"),
    (Resistor(1.0, 10.0, 0, 2639.17), "rppd segments must be a positive whole number, not 0"),
    (Resistor(1.0, 10.0, 2.0, 2639.17), "rppd segments must be a positive whole number, not 2.0"),
    (Resistor(1.0, 10.0, True, 2639.17), "rppd segments must be a positive whole number, not True"),
    (Resistor(0.45, 10.0, 1, 2639.17), "rppd w 0.45 um is under the PCell's minimum"),
    (Resistor(1.0, 0.45, 1, 2639.17), "rppd l 0.45 um is under the PCell's minimum"),
    (Resistor(1.0, 10.001, 1, 2639.17), "rppd l 10.001 um is off the kit's 0.005 um grid"),
    (Resistor(1.0, "10", 1, 2639.17), "rppd l must be a positive finite number"),
])
def test_resistance_of_a_bad_resistor_fails(kit, resistor, message):
    with pytest.raises(PassiveError, match=message):
        kit.resistance(resistor, "typ", 27)


@pytest.mark.parametrize("capacitor, message", [
    (None, "cmim capacitor must be a Capacitor, not NoneType"),
    (Capacitor(20.0, 20.0, 0, 603.2e-15), "cmim count must be a positive whole number, not 0"),
    (Capacitor(1.1, 20.0, 1, 603.2e-15), "cmim w 1.1 um is under the PCell's minimum"),
    (Capacitor(20.0, 72.97, 1, 603.2e-15), "cmim l 72.97 um is over the PCell's maximum of 72.965 um"),
    (Capacitor(20.002, 20.0, 1, 603.2e-15), "cmim w 20.002 um is off the kit's 0.005 um grid"),
])
def test_capacitance_of_a_bad_capacitor_fails(kit, capacitor, message):
    with pytest.raises(PassiveError, match=message):
        kit.capacitance(capacitor, "typ", 27)


def test_choices_are_frozen(kit):
    resistor, capacitor = kit.resistor(10e3, 1.0), kit.capacitor(1e-12)
    with pytest.raises(AttributeError):
        resistor.segments = 2
    with pytest.raises(AttributeError):
        capacitor.count = 2


# Failing runs

def test_build_without_the_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    print(f"running python -m amethyst_sizer.passives with PDK_ROOT={tmp_path / 'nokit'}")
    result = subprocess.run([sys.executable, "-m", "amethyst_sizer.passives", str(tmp_path / "build")],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                                           "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "passives: no ihp-sg13g2 kit with an ngspice .spiceinit" in result.stderr


def test_failing_ngspice_run_names_its_log(tmp_path, monkeypatch):
    # a kit folder with an empty .spiceinit finds no model library
    spiceinit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(PassiveError, match=r"ngspice exited 1 .*runs/rppd_\w+_-?\d+C/run.log"):
        passives.build(tmp_path / "build")
    assert not (tmp_path / "build" / "passives.json").exists()
