"""Closed-loop bench of the filter"""

import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
from bench_alone import run_alone
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import closed_post  # noqa: E402

from amethyst_sizer import equations  # noqa: E402

DECK = ROOT / "benches" / "closed.sp"
CASES = ROOT / "tests" / "cases" / "closed"
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
GRID = ROOT / "build" / "sizing" / "aaf_grid.json"
PENDING = ROOT / "signoff" / "pending"
BOLTZMANN = 1.380649e-23


def run_deck(folder, netlist):
    """Run the bench as it stands, alone in ngspice, on a filter netlist"""
    result = run_alone(folder, DECK, Path(netlist).read_text())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return printed(result.stdout)

def test_impedance_of_an_ideal_amplifier(tmp_path):
    # Zf = 2500/(1 + j2π · 5.6 MHz · 2500 · 7.2 pF) = 2500/(1 + 0.6333j), |Zf| = 2112.0 ohm, and |Zin| = |Zf|/|1 + A|
    # with A = 100: 2112.0/101 = 20.91 ohm
    values = run_deck(tmp_path, CASES / "flat_100.spice")
    zf = abs(2500 / (1 + 2j * math.pi * 5.6e6 * 2500 * 7.2e-12))
    assert zf == pytest.approx(2112.0, rel=1e-3)
    print(f"flat 100: |Zin| {values['zin_ohm']:.3f} ohm, by hand {zf / 101:.3f} ohm")
    assert values["zin_ohm"] == pytest.approx(zf / 101, rel=2e-3)


@pytest.mark.parametrize("case, larger", [("wider_p", "zin_p"), ("wider_n", "zin_n")])
def test_larger_impedance_of_the_two_nodes(tmp_path, case, larger):
    values = run_deck(tmp_path, CASES / f"{case}.spice")
    print(f"{case}: {values['zin_p']:.3f} and {values['zin_n']:.3f} ohm, reported {values['zin_ohm']:.3f} ohm")
    assert abs(values["zin_p"] / values["zin_n"] - 1) > 0.05
    assert values["zin_ohm"] == values[larger] == max(values["zin_p"], values["zin_n"])


def test_noise_of_rf_alone(tmp_path):
    # sqrt(4kT/Rf) at the deck's 27 C: 4 · 1.380649e-23 · 300.15/2500 = 6.6305e-24 A²/Hz, 2.5750 pA/rtHz per node
    # (2.574 pA/rtHz at 300 K)
    values = run_deck(tmp_path, CASES / "noiseless.spice")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 2500) * 1e12
    assert expected == pytest.approx(2.5750, abs=1e-4)
    print(f"noiseless: {values['in_pa']:.4f} pA/rtHz, by hand {expected:.4f}")
    assert values["in_pa"] == pytest.approx(expected, rel=2e-3)
    post = closed_post.per_node_noise(tmp_path / "benches" / "closed_noise.txt")
    assert post == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("gbw, expected", [(120e6, 4.51), (270e6, 5.78)])
def test_corner_of_single_pole_otas(tmp_path, gbw, expected):
    # design review R5: 2.5 kohm and 8.6 pF behind 250 ohm give 4.51 and 5.78 MHz for 120 and 270 MHz
    hand = equations.closed_loop_corner(2500, 8.6e-12, 250, gbw) / 1e6
    assert hand == pytest.approx(expected, abs=0.005)
    values = run_deck(tmp_path, CASES / f"single_pole_{gbw / 1e6:.0f}.spice")
    print(f"{gbw / 1e6:.0f} MHz: f3db {values['f3db_mhz']:.3f} MHz, by hand {hand:.3f} MHz")
    assert values["f3db_mhz"] == pytest.approx(hand, rel=0.01)


def test_dead_operating_point_fails_every_row(tmp_path):
    values = run_deck(tmp_path, CASES / "dead.spice")
    print(f"dead: {values}")
    assert values["alive"] == 0
    assert values["f3db_mhz"] < 5.6 and values["zin_ohm"] > 100 and values["in_pa"] > 23.2
    assert "in_pa" in values and values["idd_ma"] > 3.5


# post script

@pytest.mark.parametrize("idd, alive", [(0.49, 0), (0.51, 1)])
def test_supply_check_just_past_half_the_least_current(tmp_path, idd, alive):
    # half of a least predicted 1 mA is 0.5 mA
    (tmp_path / "closed_noise.txt").write_text("".join(f"{f:g} 1e-12\n" for f in (1e5, 1e6, 5.6e6)))
    figures, reason = closed_post.judge(f"idd_ma = {idd}\n", tmp_path, 1.0)
    print(f"idd {idd} mA: {figures}, {reason!r}")
    assert figures["alive"] == alive
    assert bool(reason) == (alive == 0)
    if not alive:
        assert figures["in_pa"] > 23.2 and figures["zin_ohm"] > 100 and figures["f3db_mhz"] < 5.6


def test_noise_average_by_hand(tmp_path):
    # a flat differential density of 10 pA/rtHz is 2 · 100 = 200 pA²/Hz per node, 14.142 pA/rtHz
    (tmp_path / "closed_noise.txt").write_text("".join(f"{f:g} 1e-11\n" for f in (1e5, 2e6, 5.6e6)))
    assert closed_post.per_node_noise(tmp_path / "closed_noise.txt") == pytest.approx(14.142, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no closed_noise.txt"),
    ("1e5 1e-12\n2e6 nan\n5.6e6 1e-12\n", "not two finite columns"),
    ("1e5 1e-12 3\n2e6\n", "garbled"),
    ("1e5 1e-12\n2e6 1e-12\n", "not the band"),
])
def test_missing_or_garbled_noise_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "closed_noise.txt").write_text(text)
    with pytest.raises(closed_post.PostError, match=message):
        closed_post.per_node_noise(tmp_path / "closed_noise.txt")


# the sized filter

def built():
    for path, command in ((NETLIST, "make netlist"), (SIZING, "make sizing"), (GRID, "make sizing")):
        if not path.is_file():
            pytest.fail(f"no {path}; run {command}")


def test_supply_current_by_hand_from_the_branch_currents(tmp_path):
    # at tt, 3.3 V, 27 C and codes 1/1: reference, tail with its on leg, both second-stage branches and the
    # start-up leg, each from the sizing; a factor of 2 in any branch moves the sum by more than 7 %
    built()
    devices = json.loads(SIZING.read_text())["devices"]
    branches = (20.0 + devices["MT"]["id_ua"] + devices["MT_LEG0"]["id_ua"] + devices["MT_LEG1"]["id_ua"]
                + devices["M5"]["id_ua"] + devices["M6"]["id_ua"] + devices["MS_BIAS"]["id_ua"]) / 1e3
    values = run_deck(tmp_path, NETLIST)
    print(f"idd: bench {values['idd_ma']:.4f} mA, branches of the sizing {branches:.4f} mA")
    assert values["idd_ma"] == pytest.approx(branches, rel=0.01)


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("agreement:closed:"):
            rows[key] = reason.strip()
    return rows


def where(text):
    """Corner, temperature, trim codes and supply of a values.csv place such as 'ss temp=125 trim_icm=0 ...'"""
    words = text.split()
    pairs = dict(word.split("=", 1) for word in words[1:])
    return words[0], int(pairs["temp"]), int(pairs["trim_tail"]), int(pairs["trim_icm"]), round(float(pairs["vdd"]), 2)


def test_bench_against_the_sizer_over_the_grid(tmp_path):
    # signoff simulates every point of the four rows on the schematic; a figure more than 10 % from the sizer's
    # prediction at the same point must stand in signoff/pending as agreement:closed:ROW:CORNER:TEMPERATURE
    built()

    # give signoff a folder in tmp_path, since another sim of the same bench would hold the lock on build/signoff
    out = tmp_path / "signoff"
    print(f"running signoff sim signoff/aaf.toml closed --schematic --out {out}")
    result = subprocess.run(["signoff", "sim", "signoff/aaf.toml", "closed", "--schematic", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    grid = json.loads(GRID.read_text())["points"]
    predicted = {(p["corner"], p["temperature"], p["trim_tail"], p["trim_icm"], round(p["vdd"], 2)): p for p in grid}
    with open(out / "spec" / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    rows = {"zin", "noise", "f3db", "idd"}
    compared, missed = 0, {}
    for value in values:
        if value["row"] not in rows:
            continue
        point = where(value["where"])
        assert point in predicted, f"the sizer predicts nothing at {value['where']}"
        prediction, measured = predicted[point][value["row"]], float(value["value"])
        difference = prediction / measured - 1
        compared += 1
        if abs(difference) > 0.10:
            key = f"agreement:closed:{value['row']}:{point[0]}:{point[1]}"
            print(f"{key}: sizer {prediction:.4g}, bench {measured:.4g} at {value['where']} ({difference:+.1%})")
            missed.setdefault(key, value["where"])
    listed = pending_rows()
    print(f"{compared} figures compared, {len(missed)} rows past 10 %, {len(listed)} listed")
    # zin, noise and f3db at 24 points a corner, idd at 3, in tt, ss and ff
    assert compared == 3 * (3 * 24 + 3)
    assert not set(missed) - set(listed), f"not listed in signoff/pending: {sorted(set(missed) - set(listed))}"
    assert not set(listed) - set(missed), f"listed but no longer past 10 %: {sorted(set(listed) - set(missed))}"
