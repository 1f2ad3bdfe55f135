"""Mismatch bench of the resistor pair"""

import csv
import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from bench_alone import run_alone
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "match.sp"
CASES = ROOT / "tests" / "cases" / "match"
SIZING = ROOT / "build" / "sizing" / "rpair.json"


def ideal_pair(a, b):
    """A pair of ideal resistors of a and b ohm, which the deck takes in place of the built schematic"""
    return (f"* case pair of {a} and {b} ohm\n.subckt rpair a1 a2 b1 b2 vss\n"
            f"ra a1 a2 {a}\nrb b1 b2 {b}\n.ends\n")


def run_deck(folder, netlist):
    """Run the bench as it stands, alone in ngspice, on a pair netlist"""
    return run_alone(folder, DECK, netlist, cell="rpair", timeout=120)

@pytest.mark.parametrize("a, b, within", [
    # (250.7375 - 250)/250.36875 = +0.2946 % and (250.7625 - 250)/250.38125 = +0.3045 %, and the same with A and B swapped
    (250.7375, 250, 1), (250.7625, 250, 0), (250, 250.7375, 1), (250, 250.7625, 0),
])
def test_within_just_inside_and_outside_the_window(tmp_path, a, b, within):
    result = run_deck(tmp_path, ideal_pair(a, b))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = printed(result.stdout)
    expected = (a - b) / ((a + b) / 2) * 100
    print(f"A {a} ohm, B {b} ohm: mismatch {values['mismatch_pct']:+.4f} %, by hand {expected:+.4f} %, "
          f"within {values['within']:g}")
    assert values["mismatch_pct"] == pytest.approx(expected, rel=1e-4)
    assert values["within"] == within


def test_open_resistor_stops_the_bench(tmp_path):
    result = run_deck(tmp_path, (CASES / "open_pair.spice").read_text())
    assert result.returncode != 0
    assert "carries no current" in result.stdout
    assert "within" not in printed(result.stdout)


def test_missing_pair_stops_the_bench(tmp_path):
    result = run_deck(tmp_path, "* no pair here\n")
    assert result.returncode != 0 or "within" not in printed(result.stdout), result.stdout[-2000:]


def test_bench_window_is_the_sizing_window():
    # the bench judges within 0.3 %, and the sizer predicts the yield for the same window
    with open(ROOT / "design" / "rpair.toml", "rb") as handle:
        design = tomllib.load(handle)
    window = re.search(r"^let window = ([0-9.]+)$", DECK.read_text(), re.M)
    assert window, "the bench sets no window"
    assert float(window.group(1)) == design["bench"]["window_pct"]


def signoff_values(path):
    """Rows of a values.csv that signoff wrote, by row name"""
    with open(path, newline="") as handle:
        rows = {row["row"]: row for row in csv.DictReader(handle)}
    if not rows:
        raise AssertionError(f"{path} holds no row")
    return rows


def test_sample_sigma_against_the_sizer(tmp_path):
    # signoff runs the bench's 200 fixed-seed samples on the extracted pair, a second simulation of the sizer's σ
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing first")
    predicted = json.loads(SIZING.read_text())["predicted"]

    # give signoff a folder in tmp_path, since another sim of the same bench would hold the lock on build/signoff
    out = tmp_path / "signoff"
    print(f"running signoff sim signoff/rpair.toml match --out {out}")
    result = subprocess.run(["signoff", "sim", "signoff/rpair.toml", "match", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    print(result.stdout[-1500:])
    rows = signoff_values(out / "spec" / "values.csv")
    sigma, share = float(rows["match_sigma"]["value"]), float(rows["match_yield"]["value"])
    assert rows["match_sigma"]["netlist"] == "layout", rows["match_sigma"]
    print(f"pair sigma: sizer {predicted['sigma_pct']:.4f} %, 200 samples {sigma:.4f} %")
    print(f"share within {predicted['within_pct']} %: sizer {predicted['yield']:.4f}, 200 samples {share:.3f}")
    assert sigma == pytest.approx(predicted["sigma_pct"], rel=0.2)
