"""Extracted wiring capacitance against the budget"""

import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from amethyst_sizer import wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
BUDGET = CASES / "budget.toml"
CLOSE_PF = 1e-6


def check(case, tmp_path, design=BUDGET):
    netlist = CASES / case
    print(f"wiring check of {netlist.name} against {design.name}")
    status = wiring.main([str(netlist), str(design), str(tmp_path)])
    print(f"exit status {status}")
    return status


def figures(tmp_path):
    return json.loads((tmp_path / "wiring.json").read_text())["nets"]


def test_hand_sum_of_ground_and_coupling(tmp_path):
    assert check("hand_sum.spice", tmp_path) == 0
    cm1 = figures(tmp_path)["cm1"]
    print(f"cm1: {cm1['ground_pf']:.6f} pF to ground, {cm1['coupling']} to other nets, {cm1['total_pf']:.6f} pF")
    assert cm1["ground_pf"] == pytest.approx(0.06, abs=CLOSE_PF)
    assert cm1["coupling"] == {"o1n": pytest.approx(0.03, abs=CLOSE_PF)}
    assert cm1["total_pf"] == pytest.approx(0.09, abs=CLOSE_PF)
    assert cm1["budget_pf"] == pytest.approx(0.10, abs=CLOSE_PF)
    assert figures(tmp_path)["o1n"]["total_pf"] == pytest.approx(0.13, abs=CLOSE_PF)


def test_net_just_past_its_budget_fails(tmp_path, capsys):
    assert check("over.spice", tmp_path) == 1
    printed = capsys.readouterr().out
    assert "cm1 exceeds its budget: 0.100100 pF against 0.100000 pF" in printed
    cm1 = figures(tmp_path)["cm1"]
    assert cm1["total_pf"] == pytest.approx(0.1001, abs=CLOSE_PF)
    assert not cm1["passed"]
    assert "| cm1 |" in (tmp_path / "wiring.md").read_text()


def test_net_just_under_its_budget_passes(tmp_path):
    assert check("under.spice", tmp_path) == 0
    nets = figures(tmp_path)
    print(f"cm1 {nets['cm1']['total_pf']:.6f} pF, o1n {nets['o1n']['total_pf']:.6f} pF")
    assert nets["cm1"]["total_pf"] == pytest.approx(0.0999, abs=CLOSE_PF)
    assert nets["cm1"]["ground_pf"] == pytest.approx(0.07, abs=CLOSE_PF)
    assert nets["o1n"]["total_pf"] == pytest.approx(0.125, abs=CLOSE_PF)


def test_same_net_capacitor_is_not_counted(tmp_path):
    assert check("same_net.spice", tmp_path) == 0
    cm1 = figures(tmp_path)["cm1"]
    print(f"cm1 {cm1['total_pf']:.6f} pF counted, {cm1['same_net_pf']:.6f} pF between its own pieces")
    assert cm1["total_pf"] == pytest.approx(0.06, abs=CLOSE_PF)
    assert cm1["coupling"] == {}
    assert cm1["same_net_pf"] == pytest.approx(0.05, abs=CLOSE_PF)
    assert "0.05000 pF on cm1" in (tmp_path / "wiring.md").read_text()


def test_tied_substrate_is_ground(tmp_path):
    assert check("substrate.spice", tmp_path) == 0
    cm1 = figures(tmp_path)["cm1"]
    print(f"cm1 {cm1['ground_pf']:.6f} pF to ground, {cm1['coupling']} to other nets")
    assert cm1["ground_pf"] == pytest.approx(0.06, abs=CLOSE_PF)
    assert cm1["coupling"] == {"o1n": pytest.approx(0.03, abs=CLOSE_PF)}


def test_largest_neighbours_in_either_order(tmp_path):
    assert check("neighbours.spice", tmp_path) == 0
    nets = figures(tmp_path)
    for name, expected in (("cm1", [["o1n", 0.03], ["o1p", 0.01], ["net_n24_48_30_145", 0.005]]),
                           ("o1n", [["voutn", 0.04], ["cm1", 0.03], ["voutp", 0.01]])):
        found = nets[name]["largest_neighbours"]
        print(f"{name}: {found}")
        assert [other for other, _ in found] == [other for other, _ in expected]
        assert [picofarads for _, picofarads in found] == pytest.approx([pf for _, pf in expected], abs=CLOSE_PF)
    report = (tmp_path / "wiring.md").read_text()
    assert "voutn 0.04000, cm1 0.03000, voutp 0.01000" in report
    assert "o1n 0.03000, o1p 0.01000, net_n24_48_30_145 0.00500" in report


@pytest.mark.parametrize("case, message", [
    ("missing_net.spice", "o1n has no piece"),
    ("garbled_capacitor.spice", "unreadable value '3e-1q4'"),
    ("garbled_resistor.spice", "unreadable value '28.45.59'"),
    ("no_subckt.spice", "has no .subckt"),
    ("truncated.spice", "has no .ends"),
    ("absent.spice", "not found"),
])
def test_unreadable_input_fails(case, message, tmp_path, capsys):
    assert check(case, tmp_path) == 1
    printed = capsys.readouterr().out
    assert message in printed
    assert "wiring: FAIL" in printed
    assert not (tmp_path / "wiring.json").exists()


def test_design_without_wiring_table_fails(tmp_path, capsys):
    assert check("hand_sum.spice", tmp_path, CASES / "no_wiring.toml") == 1
    assert "has no [wiring] table" in capsys.readouterr().out


def test_command_line_writes_to_build_layout(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    command = [sys.executable, "-m", "amethyst_sizer.wiring", str(CASES / "hand_sum.spice"), str(BUDGET)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build" / "layout" / "wiring.md").is_file()
    assert (tmp_path / "build" / "layout" / "wiring.json").is_file()


def test_balance_of_the_two_sides_of_a_pair():
    for positive, negative, expected in ((0.20, 0.21, 5.0), (0.21, 0.20, -100 * 0.01 / 0.21)):
        nets = {"o1p": SimpleNamespace(total_pf=positive), "o1n": SimpleNamespace(total_pf=negative),
                "cm1": SimpleNamespace(total_pf=0.05)}
        rows = wiring.balance(nets)
        print(f"o1p {positive} pF, o1n {negative} pF: {rows}")
        assert [(first, second) for first, second, *_ in rows] == [("o1p", "o1n")]
        assert rows[0][4] == pytest.approx(expected, abs=1e-9)
