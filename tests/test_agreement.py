"""Agreement run of the sizer against ngspice"""

import math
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
