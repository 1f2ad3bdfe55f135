"""Monte Carlo bench of the filter"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from bench_alone import run_alone
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mc_histograms  # noqa: E402
import mc_post  # noqa: E402

DECK = ROOT / "benches" / "mc.sp"
CASES = ROOT / "tests" / "cases" / "mc"


def run_deck(folder, netlist, replace=()):
    """Run the bench as it stands, or with lines replaced, alone in ngspice on a filter netlist"""
    result = run_alone(folder, DECK, Path(netlist).read_text(), replace=replace)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return printed(result.stdout)

# hand cases

def test_known_supply_and_signal_gain(tmp_path):
    # the amplifier's p input sees vdd/3300 in series; at 1 MHz the 1 F blocks are shorts, so that source reaches the
    # output with the noise gain 1 + Rf/Rs = 11: a supply gain of 11/3300 = 3.333e-3 V/V. The signal gain from the
    # differential source behind 250 ohm is Rf/Rs = 10 V/V, so PSRR = 20·log10(10/3.333e-3) = 69.54 dB
    values = run_deck(tmp_path, CASES / "supply_coupled.spice")
    expected = 20 * math.log10(10 / (11 / 3300))
    assert expected == pytest.approx(69.54, abs=0.01)
    print(f"supply coupled: signal {values['signal_gain']:.4f} V/V, supply {values['supply_gain']:.4e} V/V, "
          f"PSRR {values['psrr_db']:.3f} dB against {expected:.3f} dB")
    assert values["signal_gain"] == pytest.approx(10, rel=1e-3)
    assert values["supply_gain"] == pytest.approx(11 / 3300, rel=1e-3)
    assert values["psrr_db"] == pytest.approx(expected, abs=0.02)


def test_known_offset(tmp_path):
    # at DC the 1 F blocks leave Rf alone, so the 3.3 V/3300 = 1 mV at the p input appears whole at the output
    values = run_deck(tmp_path, CASES / "supply_coupled.spice")
    print(f"supply coupled: offset {values['offset_mv']:.4f} mV")
    assert values["offset_mv"] == pytest.approx(1.0, rel=1e-3)


def test_a_current_drive_would_read_ohms(tmp_path):
    # second review S3: driven by a floating current source between the inputs, as the f3db row is, the same circuit
    # gives a transimpedance of 2·Rf = 5000 V/A (74 dB) instead of 10 V/V (20 dB), a PSRR 54 dB too good, which the
    # hand check above refuses
    current = [("vsp mp 0 dc 0 ac 0", "vsp mp 0 dc 0"), ("vsn mn 0 dc 0 ac 0", "vsn mn 0 dc 0\niin vinn vinp dc 0 ac 0"),
               ("alter vsp ac = 0.5\nalter vsn ac = -0.5", "alter iin ac = 1"),
               ("alter vsp ac = 0\nalter vsn ac = 0", "alter iin ac = 0")]
    values = run_deck(tmp_path, CASES / "supply_coupled.spice", current)
    print(f"current drive: signal {values['signal_gain']:.1f}, PSRR {values['psrr_db']:.2f} dB")
    assert values["signal_gain"] == pytest.approx(5000, rel=1e-3)
    assert values["psrr_db"] - 20 * math.log10(10 / (11 / 3300)) == pytest.approx(20 * math.log10(500), abs=0.05)


def test_sample_without_mismatch_reads_a_finite_psrr(tmp_path):
    # the sized filter at tt with no mismatch model has no supply gain to the differential output; the floor of
    # 1 uV/V caps the figure at 20·log10(9.7/1e-6) = 140 dB
    netlist = ROOT / "build" / "netlist" / "aaf.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; run make netlist")
    values = run_deck(tmp_path, netlist)
    print(f"sized filter without mismatch: supply {values['supply_gain']:.3g} V/V, PSRR {values['psrr_db']:.1f} dB, "
          f"offset {values['offset_mv']:.3g} mV")
    assert math.isfinite(values["psrr_db"]) and values["psrr_db"] == pytest.approx(139.7, abs=0.5)
    assert abs(values["offset_mv"]) < 1e-6


def test_dead_operating_point_fails_every_row(tmp_path):
    values = run_deck(tmp_path, CASES / "dead.spice")
    print(f"dead: {values}")
    assert values["alive"] == 0 and values["psrr_db"] < 40 and values["offset_mv"] > 2


@pytest.mark.parametrize("idd, alive", [(0.49, 0), (0.51, 1)])
def test_supply_check_just_past_half_the_least_current(idd, alive):
    figures, reason = mc_post.judge(f"idd_ma = {idd}\n", 1.0)
    assert figures["alive"] == alive
    assert bool(reason) == (alive == 0)


def test_post_script_passes_a_live_sample(tmp_path):
    # signoff runs the post from the project folder with the sample's folder in SIGNOFF_DIR; 2.0 mA is over half
    # of a least predicted 1.5 mA
    project, sample = tmp_path / "project", tmp_path / "sample"
    (project / "build" / "sizing").mkdir(parents=True)
    (project / "build" / "sizing" / "aaf.json").write_text(json.dumps({"predicted": {"least_idd_ma": 1.5}}))
    sample.mkdir()
    (sample / "run.log").write_text("idd_ma = 2.0\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(sample),
                   "PYTHONPATH": os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))}
    print(f"running mc_post.py on {sample}")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "mc_post.py")], cwd=project, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}: {result.stdout.strip()!r} {result.stderr.strip()[-300:]!r}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout) == {"alive": 1}


# histograms

def values_file(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"psrr,tt sample {k},{value},dB,schematic" for k, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def logs(folder, count=40, offset="0.5"):
    for k in range(1, count + 1):
        run = folder / "mc" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {offset}\n")


def test_histograms_of_a_complete_run(tmp_path):
    values_file(tmp_path / "spec", [(k, 50 + k / 4) for k in range(1, 41)])
    logs(tmp_path / "spec")
    assert mc_histograms.main([str(tmp_path / "spec"), str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "psrr.png").stat().st_size > 1000
    assert (tmp_path / "out" / "offset.png").stat().st_size > 1000


@pytest.mark.parametrize("rows, message", [
    ([(k, 60.0) for k in range(1, 40)], "lacks samples \\[40\\]"),
    ([(k, 60.0) for k in range(1, 40)] + [(40, "nan")], "value nan"),
    ([(k, 60.0) for k in range(1, 40)] + [(40, "fast")], "value 'fast'"),
])
def test_histograms_refuse_a_missing_or_garbled_sample(tmp_path, capsys, rows, message):
    values_file(tmp_path / "spec", rows)
    logs(tmp_path / "spec")
    assert mc_histograms.main([str(tmp_path / "spec"), str(tmp_path / "out")]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_histograms_refuse_a_garbled_sample_log(tmp_path, capsys):
    values_file(tmp_path / "spec", [(k, 60.0) for k in range(1, 41)])
    logs(tmp_path / "spec", offset="lots")
    assert mc_histograms.main([str(tmp_path / "spec"), str(tmp_path / "out")]) == 1
    assert "prints offset_mv as" in capsys.readouterr().err
