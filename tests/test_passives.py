"""Kit passives tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from amethyst_sizer import passives
from amethyst_sizer.passives import Passives, PassiveError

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
