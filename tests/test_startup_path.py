"""Start-up bench and the start-up path of the filter"""

import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from bench_alone import run_alone
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import startup_post  # noqa: E402

DECK = ROOT / "benches" / "startup.sp"
CASES = ROOT / "tests" / "cases" / "startup"
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
POINTS = [(corner, vdd, temperature, codes) for corner in ("tt", "ss", "ff") for vdd in (3.0, 3.6)
          for temperature in (-40, 125) for codes in ((0, 0), (3, 3))]


def run_deck(folder, netlist, lines=()):
    """Run the bench, with lines replaced, alone in ngspice on a filter netlist, and keep its log as run.log"""
    result = run_alone(folder, DECK, Path(netlist).read_text(), replace=lines, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    (folder / "benches" / "run.log").write_text(result.stdout)
    return printed(result.stdout), result.stdout

# judging

@pytest.mark.parametrize("case, settled", [("settle_19mv", 1), ("settle_21mv", 0), ("settle_minus_21mv", 0)])
def test_settling_is_judged_at_20_mv(tmp_path, case, settled):
    values, _ = run_deck(tmp_path, CASES / f"{case}.spice")
    print(f"{case}: ramp {values['ramp_error'] * 1e3:.1f} mV, late {values['late_error'] * 1e3:.1f} mV, "
          f"settled {values['settled']:g}")
    assert values["settled_ramp"] == values["settled_late"] == values["settled"] == settled


def test_dead_reference_point_never_counts(tmp_path):
    # every case ends where the reference point is, but that point has its outputs at vdd
    values, log = run_deck(tmp_path, CASES / "dead.spice")
    print(f"dead: ramp {values['ramp_error'] * 1e3:.1f} mV, late {values['late_error'] * 1e3:.1f} mV")
    assert values["ramp_error"] < 0.02 and values["late_error"] < 0.02
    assert values["settled"] == 0
    assert "within 0.5 V of vdd" in log


def test_starved_reference_point_never_counts(tmp_path):
    # the outputs sit at the common mode, but 30 uA of supply is far under half of what the sizing predicts
    values, log = run_deck(tmp_path, CASES / "starved.spice")
    assert values["settled"] == 1
    figures, reason = startup_post.judge(log, 1.7)
    print(f"starved: {values['ref_idd_ma']:.3f} mA, post {figures}, {reason!r}")
    assert figures == {"settled": 0} and "under half" in reason


@pytest.mark.parametrize("idd, settled", [(0.49, 0), (0.51, None)])
def test_supply_check_just_past_half_the_least_current(idd, settled):
    figures, reason = startup_post.judge(f"ref_idd_ma = {idd}\nsettled = 1\n", 1.0)
    assert figures.get("settled") == settled
    assert bool(reason) == (settled == 0)


def test_run_without_figures_fails():
    with pytest.raises(startup_post.RunError, match="printed no ref_idd_ma"):
        startup_post.judge("settled = 1\n", 1.0)


def test_trim_inputs_reach_vdd_with_the_ramp(tmp_path):
    # at codes 3/3 every trim input is tied to the rail, so each must reach vdd as the ramp ends at 10 us; the
    # stand-in filter of the 19 mV case leaves them unloaded
    inputs = ("trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
    measures = [f"meas tran {name}_at_10u find v({name}) at=10u" for name in ("vdd", *inputs)]
    lines = [(".param vdd=3.0 trim_tail=0 trim_icm=0", ".param vdd=3.0 trim_tail=3 trim_icm=3"),
             ("tran 20n 30u", "\n".join(["tran 20n 30u", *measures, "quit 0"]))]
    values, _ = run_deck(tmp_path, CASES / "settle_19mv.spice", lines)
    print(f"at 10 us: vdd {values['vdd_at_10u']:.4f} V, " + ", ".join(f"{name} {values[name + '_at_10u']:.4f} V"
                                                                     for name in inputs))
    assert values["vdd_at_10u"] == pytest.approx(3.0, abs=1e-3)
    for name in inputs:
        assert values[f"{name}_at_10u"] == pytest.approx(values["vdd_at_10u"], abs=1e-3), name


# the filter

def built():
    for path, command in ((NETLIST, "make netlist"), (SIZING, "make sizing")):
        if not path.is_file():
            pytest.fail(f"no {path}; run {command}")


def where(text):
    words = text.split()
    pairs = dict(word.split("=", 1) for word in words[1:])
    return (words[0], float(pairs["vdd"]), round(float(pairs["temp"])),
            (int(pairs["trim_tail"]), int(pairs["trim_icm"])))


def test_filter_starts_at_every_corner_and_extreme_code(tmp_path):
    # second review S2: both cases at 3.0 and 3.6 V, -40 and 125 C, in tt, ss and ff, at trim codes 0 and 3 of
    # both trims, on the schematic through the bench itself
    built()

    # give signoff a folder in tmp_path, since another sim of the same bench would hold the lock on build/signoff
    out = tmp_path / "signoff"
    command = ["signoff", "sim", "signoff/aaf.toml", "startup", "--schematic", "--corner", "tt,ss,ff",
               "--at", "vdd=3.0,3.6", "--at", "temp=-40,125", "--out", str(out)]
    print("running " + " ".join(command))
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(f"start-up matrix: {time.time() - started:.1f} s wall")
    for line in result.stdout.splitlines():
        if line.startswith("startup "):
            print(line)

    # signoff sim exits non-zero when the row misses, and then the values name the points
    values = out / "spec" / "values.csv"
    assert values.is_file(), result.stdout[-3000:] + result.stderr[-3000:]
    with open(values, newline="") as handle:
        settled = {where(row["where"]): float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "startup"}
    for point in POINTS:
        assert point in settled, f"the matrix holds no run at {point}"
    misses = [point for point, value in settled.items() if value != 1]
    assert len(settled) == 48
    assert not misses, f"not settled at {misses}"
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


def test_start_up_path_is_off_once_the_filter_runs(tmp_path):
    # at the reference point of every S2 point the output pull-down carries leakage only
    built()

    def run(index, point):
        corner, vdd, temperature, (tail, icm) = point
        lines = [(".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib mos_{corner}"),
                 (".lib cornerRES.lib res_typ", f".lib cornerRES.lib res_{PASSIVE[corner]}\n.temp {temperature}"),
                 (".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib cap_{PASSIVE[corner]}"),
                 (".param vdd=3.0 trim_tail=0 trim_icm=0", f".param vdd={vdd} trim_tail={tail} trim_icm={icm}"),
                 ("print ref_idd_ma ref_outp ref_outn ref_tail",
                  "let pull = @n.xdut.xms_pull_p.nsg13_hv_nmos[ids]\nprint ref_idd_ma ref_outp ref_outn ref_tail pull\nquit 0")]
        return run_deck(tmp_path / str(index), NETLIST, lines)[0]

    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda job: run(*job), enumerate(POINTS)))
    for point, values in zip(POINTS, results):
        assert "pull" in values, f"ngspice printed no pull-down current at {point}"
        print(f"output pull-down at {point}: {values['pull']:.3g} A")
        assert abs(values["pull"]) < 1e-8, f"the output pull-down carries {values['pull']:.3g} A at {point}"
