"""Trim bench of the filter"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from bench_alone import run_alone

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_post  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def log(levels, idd=2.0, drop=1.0):
    """A run log of the 16 code pairs with the given common modes"""
    lines = []
    for (tail, icm), level in levels.items():
        lines += [f"cm_{tail}{icm} = {level}", f"idd_{tail}{icm} = {idd}", f"tail_vsd_{tail}{icm} = 0.3",
                  f"drop_{tail}{icm} = {drop}"]
    return "\n".join(lines) + "\n"


def levels(up, down):
    """Common modes over the codes with the nominal 1/1 at 2.0 V, the highest up and the lowest down from it"""
    result = {code: 2.0 for code in trim_post.CODES}
    result[0, 0] = 2.0 + up
    result[3, 3] = 2.0 - down
    return result


@pytest.mark.parametrize("up, down", [(0.12, 0.10), (0.10, 0.12)])
def test_reach_is_the_smaller_direction(up, down):
    figures, reason = trim_post.judge(log(levels(up, down)), 1.0, (1, 1))
    print(f"up {up} V, down {down} V: {figures}")
    assert reason == ""
    assert figures["cm_range_mv"] == pytest.approx(100.0)
    assert (figures["top_tail_code"], figures["top_icm_code"]) == (0, 0)


@pytest.mark.parametrize("idd, drop", [(0.49, 1.0), (2.0, 0.49)])
def test_dead_code_pair_fails_the_reach(idd, drop):
    # half of a least predicted 1 mA, and an output 0.49 V under vdd
    figures, reason = trim_post.judge(log(levels(0.2, 0.2), idd, drop), 1.0, (1, 1))
    assert figures == {"cm_range_mv": 0.0}
    assert "dead" in reason


def test_missing_code_pair_fails():
    text = log(levels(0.2, 0.2)).replace("cm_23 = 2.0\n", "")
    with pytest.raises(trim_post.RunError, match="printed no cm_23"):
        trim_post.judge(text, 1.0, (1, 1))


def test_common_mode_step_by_hand(tmp_path):
    # one ICM code adds 10 uA, of which half flows in each RCM2, so the output common mode falls by
    # 5 uA · 23 kohm = 115 mV a code at typ; a factor of 2 in the step or in RCM2 would move it by 57 mV or more
    for path, command in ((NETLIST, "make netlist"), (SIZING, "make sizing")):
        if not path.is_file():
            pytest.fail(f"no {path}; run {command}")
    sizing = json.loads(SIZING.read_text())
    step = sizing["trims"]["icm"]["leg_unit_fingers"] * sizing["trims"]["finger_current_ua"] * 1e-6
    rcm2 = sizing["passives"]["RCM2"]["value_ohm"]
    expected = step / 2 * rcm2
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    shutil.copy(DECK, tmp_path / "benches")
    shutil.copy(SPICEINIT, tmp_path / "benches")
    shutil.copy(NETLIST, tmp_path / "build" / "netlist")
    print(f"running ngspice in {tmp_path / 'benches'}")
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path / "benches", capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = trim_post.printed(result.stdout)
    steps = [values[f"cm_1{icm}"] - values[f"cm_1{icm + 1}"] for icm in range(3)]
    print(f"common-mode step a code at tail code 1: {[f'{x * 1e3:.1f}' for x in steps]} mV, by hand {expected * 1e3:.1f} mV")
    assert expected == pytest.approx(0.115, rel=0.01)
    for measured in steps:
        assert measured == pytest.approx(expected, rel=0.1)
    figures, reason = trim_post.judge(result.stdout, sizing["predicted"]["least_idd_ma"], (1, 1))
    print(f"tt, 3.3 V, 27 C: {figures}")
    assert reason == "" and figures["cm_range_mv"] > 100


def test_supply_current_at_the_nominal_codes_is_the_sum_of_its_branches(tmp_path):
    # at tt, 3.3 V, 27 C and codes 1/1: reference, tail with its on leg, both second-stage branches and the
    # start-up leg, each from the sizing
    for path, command in ((NETLIST, "make netlist"), (SIZING, "make sizing")):
        if not path.is_file():
            pytest.fail(f"no {path}; run {command}")
    devices = json.loads(SIZING.read_text())["devices"]
    branches = (20.0 + devices["MT"]["id_ua"] + devices["MT_LEG0"]["id_ua"] + devices["MT_LEG1"]["id_ua"]
                + devices["M5"]["id_ua"] + devices["M6"]["id_ua"] + devices["MS_BIAS"]["id_ua"]) / 1e3

    # run the nominal codes alone
    lines = [("foreach tail 0 1 2 3", "foreach tail 1"), ("foreach icm 0 1 2 3", "foreach icm 1")]
    result = run_alone(tmp_path, DECK, NETLIST.read_text(), replace=lines)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = trim_post.printed(result.stdout)
    print(f"idd at codes 1/1: bench {values['idd_11']:.4f} mA, branches of the sizing {branches:.4f} mA")
    assert values["idd_11"] == pytest.approx(branches, rel=0.01)
