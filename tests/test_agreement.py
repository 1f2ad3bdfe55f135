"""Agreement run of the sizer against ngspice"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from amethyst_sizer import agreement
from amethyst_sizer.agreement import BANDS, AgreementError, Comparison, Point, Run, compare

CASES = Path(__file__).resolve().parent / "cases" / "agreement"
BOLTZMANN = 1.380649e-23

# the ideal amplifier's half stage
GM = 1e-3
ROUT = 100e3
COUT = 3e-12
RF = 2.5e3


@pytest.mark.parametrize("figure", ["id", "gm", "gds", "gbw", "noise"])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_band_edges(figure, sign):
    limit = BANDS[figure].limit
    simulated = 2.0e-4
    for predicted, within in ((simulated * (1 + sign * (limit - 1e-3)), True),
                              (simulated * (1 + sign * (limit + 1e-3)), False)):
        difference, verdict = compare(predicted, simulated, BANDS[figure])
        print(f"{figure}: predicted {predicted:.6g}, simulated {simulated:.6g}, {difference * 100:+.2f} %")
        assert verdict is within
        assert difference == pytest.approx(predicted / simulated - 1)


def test_relative_difference_is_taken_to_the_simulation():
    # 1 against 1.16 is 13.8 % under the simulation, and 1.16 against 1 is 16 % over it
    assert compare(1.0, 1.16, BANDS["gm"])[1]
    assert not compare(1.16, 1.0, BANDS["gm"])[1]
    assert not compare(1.0, 0.8, BANDS["noise"])[1]
    assert compare(0.8, 1.0, BANDS["noise"])[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_vgs_band_edges(sign):
    simulated = 0.85
    for step, within in ((0.0199, True), (0.0201, False)):
        difference, verdict = compare(simulated + sign * step, simulated, BANDS["vgs"])
        print(f"vgs: {difference * 1e3:+.2f} mV")
        assert verdict is within
        assert difference == pytest.approx(sign * step)
        assert compare(simulated, simulated + sign * step, BANDS["vgs"])[1] is within


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    netlist, transistors = agreement.cut_gates((CASES / "ideal_amplifier.spice").read_text(), "ideal_amplifier.spice")
    assert transistors == {}
    point = Point("tt", "typ", 3.3, 26.85, 0, 0)
    folder = tmp_path_factory.mktemp("ideal")
    print(f"running ngspice in {folder}")
    run = agreement.simulate((Run(point, folder), netlist, agreement.deck(point, {}), {}))
    assert run.error is None, run.error
    return run


def test_gbw_of_an_ideal_single_pole_amplifier(ideal):
    pole = 1 / (2 * math.pi * ROUT * COUT)
    hand = agreement.SPOT_HZ * GM * ROUT / math.hypot(1, agreement.SPOT_HZ / pole)
    print(f"GBW: hand {hand / 1e6:.3f} MHz, read-out {ideal.gbw / 1e6:.3f} MHz")
    assert ideal.gbw == pytest.approx(hand, rel=0.01, abs=0)


def test_noise_of_rf_alone(ideal):
    hand = math.sqrt(4 * BOLTZMANN * 300 / RF)
    print(f"noise: hand {hand * 1e12:.3f} pA/rtHz, read-out {ideal.noise * 1e12:.3f} pA/rtHz")
    assert hand * 1e12 == pytest.approx(2.57, abs=0.005)
    assert ideal.noise == pytest.approx(hand, rel=0.01, abs=0)


def test_gate_cut_without_m2_fails():
    text = (CASES / "ideal_amplifier.spice").read_text().replace("xM2 ", "xM9 ")
    with pytest.raises(AgreementError, match="finds no instance M2"):
        agreement.cut_gates(text, "ideal_amplifier.spice")


def comparison(figure, device, corner, temperature, factor):
    point = Point(corner, "typ", 3.0, temperature, 0, 0)
    return Comparison(figure, device, point, factor, 1.0, *compare(factor, 1.0, BANDS[figure]))


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


def test_listed_miss_passes(capsys):
    results = [comparison("gm", "M1", "ss", 125, 1.2), comparison("gds", "M5", "ss", 125, 1.01)]
    pending = {"agreement:*": "locked", "agreement:gm:M1:ss:125": "predicted 1.2, simulated 1"}
    assert agreement.judge(results, pending, "pending")
    print(capsys.readouterr().out)


def test_unlisted_miss_fails(capsys):
    results = [comparison("gm", "M1", "ss", 125, 1.2), comparison("gm", "M1", "ss", -40, 1.01)]
    assert not agreement.judge(results, {"agreement:*": "locked"}, "pending")
    out = capsys.readouterr().out
    print(out)
    assert "FAIL agreement:gm:M1:ss:125 misses and is not listed" in out


def test_listed_row_that_no_longer_misses_fails(capsys):
    results = [comparison("noise", "-", "tt", 27, 1.05)]
    pending = {"agreement:*": "locked", "agreement:noise:-:tt:27": "predicted 1.3, simulated 1"}
    assert not agreement.judge(results, pending, "pending")
    out = capsys.readouterr().out
    print(out)
    assert "FAIL agreement:noise:-:tt:27 is listed in pending but no longer misses" in out


def test_pending_rows_are_read_as_key_and_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("agreement:*              locked\nagreement:gds:M7:ff:-40  predicted 30 uS, simulated 40 uS\n\n")
    assert agreement.read_pending(path) == {"agreement:*": "locked",
                                            "agreement:gds:M7:ff:-40": "predicted 30 uS, simulated 40 uS"}


def test_missing_op_log_fails(tmp_path):
    with pytest.raises(AgreementError, match="cannot read the log"):
        agreement.read_log(tmp_path / "op.log", ["ota_gain"])


def test_garbled_op_log_fails():
    names = [f"@n.xdut.xm1.nsg13_hv_pmos[{op}]" for op in ("ids", "gm", "gds", "vgs")] + ["ota_gain"]
    with pytest.raises(AgreementError, match=r"prints @n.xdut.xm1.nsg13_hv_pmos\[gds\] as"):
        agreement.read_log(CASES / "garbled_op.log", names)
    with pytest.raises(AgreementError, match=r"prints no .*\[gds\]"):
        agreement.read_log(CASES / "short_op.log", names)


@pytest.mark.parametrize("case", ["absent_points.json", "truncated_points.json", "points_without_gm.json"])
def test_bad_predictions_fail_the_run(case, tmp_path, capsys):
    status = agreement.main([str(CASES / "ideal_amplifier.spice"), str(CASES / case), str(tmp_path / "pending"),
                             str(tmp_path / "agreement")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert out.strip().splitlines()[-1] == "agreement: FAIL"
    assert "predictions file" in out


# geometry of the netlist against the sizing

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"


def misses(text):
    shapes = agreement.geometry(agreement.netlist_geometry(text, "aaf.spice"), agreement.sized_geometry(SIZING))
    wrong = [item for item in shapes if not item.within]
    for item in wrong:
        print(f"{item.row}: {item.values()}")
    return shapes, wrong


def test_written_netlists_match_their_sizing(tmp_path):
    plain = tmp_path / "aaf_plain.spice"
    subprocess.run([sys.executable, str(ROOT / "generator" / "aaf_plain.py"), str(SIZING), str(plain)], check=True)
    for path in (NETLIST, plain):
        shapes, wrong = misses(path.read_text())
        print(f"{path.name}: {len(shapes)} devices compared, {len(wrong)} differ")
        assert len(shapes) > 40
        assert wrong == []


def test_one_finger_fewer_gives_one_geometry_miss():
    fingers = json.loads(SIZING.read_text())["devices"]["M1"]["fingers"]
    text, count = re.subn(r"(xM1\s.*?ng=)'?%d'?" % fingers, r"\g<1>%d" % (fingers - 1), NETLIST.read_text(),
                          count=1, flags=re.S | re.I)
    assert count == 1
    shapes, wrong = misses(text)
    assert [item.row for item in wrong] == ["agreement:geometry:M1"]
    assert wrong[0].netlist[2] == fingers - 1 and wrong[0].sizing[2] == fingers


@pytest.mark.parametrize("factor, within", [(1 + 0.9e-5, True), (1 + 1.1e-5, False), (1 - 1.1e-5, False)])
def test_geometry_band_edges(factor, within):
    item = agreement.Geometry("M5", (40.0 * factor, 0.5, 8), (40.0, 0.5, 8))
    assert item.within is within
    assert agreement.Geometry("M5", (40.0, 0.5 * factor, 8), (40.0, 0.5, 8)).within is within


def test_device_absent_from_the_netlist_or_the_sizing():
    text = re.sub(r"^xCCM2P\b.*?(?=^x)", "", NETLIST.read_text(), count=1, flags=re.S | re.M | re.I)
    text = text.replace(".ENDS", "xMEXTRA a b c d sg13_hv_nmos w='1u' l='1u' ng='1' m='1'\n.ENDS")
    shapes, wrong = misses(text)
    assert sorted(item.row for item in wrong) == ["agreement:geometry:CCM2P", "agreement:geometry:MEXTRA"]
    assert all("absent from the" in item.values() for item in wrong)


def test_segments_of_a_resistor_are_its_fingers():
    text = "\n".join([".subckt aaf a b vss", "xrfp_0 a n1 vss rppd w=1u l=9.46u b=0",
                      "xrfp_1 n1 b vss rppd w=1u l=9.46u b=0", "xccp a b cap_cmim w='17.6u' l='17.6u' m='3'",
                      "xm5 a b vss vss sg13_hv_nmos w=40u l=0.5u ng=4 m=2", ".ends"])
    drawn = agreement.netlist_geometry(text, "case.spice")
    assert drawn == {"RFP": (1.0, 9.46, 2), "CCP": (17.6, 17.6, 3), "M5": (40.0, 0.5, 8)}


def test_garbled_netlist_size_fails():
    text = re.sub(r"(xM1\s.*?w=)'?[0-9.]+u'?", r"\g<1>wide", NETLIST.read_text(), count=1, flags=re.S | re.I)
    with pytest.raises(AgreementError, match="gives M1 no readable w, l, ng and m"):
        agreement.netlist_geometry(text, "aaf.spice")


def test_geometry_miss_fails_unless_listed(capsys):
    wrong = agreement.Geometry("M1", (404.88, 0.5, 83), (404.88, 0.5, 84))
    assert not agreement.judge([], {"agreement:*": "locked"}, "pending", [wrong])
    out = capsys.readouterr().out
    print(out)
    assert "FAIL agreement:geometry:M1 misses and is not listed" in out
    assert agreement.judge([], {"agreement:geometry:M1": "one finger fewer"}, "pending", [wrong])


# summary line

def test_summary_line_gives_wall_and_cpu_time_apart(tmp_path, monkeypatch, capsys):
    point = Point("tt", "typ", 3.3, 27, 0, 0)
    device = {"id_a": 1e-4, "gm_s": 1e-3, "gds_s": 1e-5, "vgs_v": 0.8}
    entry = {"devices": {name: device for name in ("M1", "M3", "M5", "M7", "MR", "MT", "MCM")}, "gbw_hz": 3e8,
             "noise_a_rthz": 2e-11}
    simulated = {name: {"id": 1e-4, "gm": 1e-3, "gds": 1e-5, "vgs": 0.8} for name in agreement.DEVICES}

    # every input and the runs are stubbed, and the CPU clock reads 0 s and then 1000 s
    clock = iter([0.0, 1000.0])
    monkeypatch.setattr(agreement, "cpu_seconds", lambda: next(clock))
    monkeypatch.setattr(agreement, "read_predictions", lambda path: {point: entry})
    monkeypatch.setattr(agreement, "read_netlist", lambda path: ("", {}, {}))
    monkeypatch.setattr(agreement, "read_sizing", lambda path: {})
    monkeypatch.setattr(agreement, "sized_geometry", lambda path: {})
    monkeypatch.setattr(agreement, "read_pending", lambda path: {})
    monkeypatch.setattr(agreement, "sweep", lambda netlist, transistors, grid, folder, sized:
                        [Run(point, tmp_path, simulated, 3e8, 2e-11)])
    assert agreement.main(["aaf.spice", "aaf_points.json", "pending", str(tmp_path / "agreement")]) == 0
    out = capsys.readouterr().out
    print(out)
    line = re.search(r"^agreement: 1 runs in ([0-9.]+) s wall and ([0-9.]+) s CPU$", out, re.M)
    assert line, out
    assert float(line.group(2)) == 1000.0
    assert float(line.group(1)) < 100
