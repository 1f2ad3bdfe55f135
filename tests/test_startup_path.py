"""Start-up path of the filter schematic"""

import json
import os
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# passive corner of each process corner of the specification
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
POINTS = [(corner, vdd, temperature, codes) for corner in ("tt", "ss", "ff") for vdd in (3.0, 3.6)
          for temperature in (-40, 125) for codes in ((0, 0), (3, 3))]
SETTLED = 0.02
PINS = ("trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")


def deck(netlist, sizing, corner, vdd, temperature, codes, case, pull=False):
    """The filter with the mixer branch coupled through 10 pF, as in the start-up row, or at its reference point

    case is "reference" (.op with .nodeset at the sized voltages), "ramp" (vdd from 0 in 10 us with the
    reference current flowing) or "late" (vdd settled, the reference rising from 10 to 20 us).
    """
    tail, icm = codes
    bits = dict(zip(PINS, (tail & 1, tail >> 1 & 1, icm & 1, icm >> 1 & 1)))
    lines = [f"* start-up of the filter, {case}", f".lib cornerMOShv.lib mos_{corner}",
             f".lib cornerRES.lib res_{PASSIVE[corner]}", f".lib cornerCAP.lib cap_{PASSIVE[corner]}",
             f".include {netlist}", f".temp {temperature}", ".option num_threads=1"]
    supply = f"pwl(0 0 10u {vdd})" if case == "ramp" else f"{vdd}"
    reference = "pwl(0 0 10u 0 20u 20u)" if case == "late" else "20u"
    lines += [f"vdd vdd 0 {supply}", f"iref ibias 0 {reference}"]

    # trim pins follow vdd, as a static level tied to the rail does
    lines += [f"v{pin} {pin} 0 {supply if bit else 0}" for pin, bit in bits.items()]
    lines += ["xdut vdd 0 vinp vinn voutp voutn ibias " + " ".join(PINS) + " aaf",
              "rsp vinp sp 250", "csp sp 0 10p", "rsn vinn sn 250", "csn sn 0 10p", "clp voutp 0 1p", "cln voutn 0 1p"]
    if case == "reference":
        nominal = sizing["predicted"]["nominal"]
        vcm = nominal["output_cm_v"] - sizing["nominal"]["vdd"] + vdd
        o1 = sizing["devices"]["M3"]["vgs_v"]
        lines += [f".nodeset v(voutp)={vcm} v(voutn)={vcm} v(vinp)={vcm} v(vinn)={vcm} "
                  f"v(xdut.o1p)={o1} v(xdut.o1n)={o1} v(xdut.cm1)={o1}",
                  ".control", "op", "let outp = v(voutp)", "let outn = v(voutn)", "let tail = v(xdut.tail)",
                  "print outp outn tail"]
        if pull:
            lines += ["let pull = @n.xdut.xms_pull_p.nsg13_hv_nmos[ids]", "print pull"]
    else:
        lines += [".control", "tran 20n 40u", "let last = length(time) - 1", "let outp = v(voutp)[last]",
                  "let outn = v(voutn)[last]", "let tail = v(xdut.tail)[last]", "print outp outn tail"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=900)
    assert result.returncode == 0, f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    values = printed(result.stdout)
    for name in ("outp", "outn", "tail"):
        assert name in values, f"ngspice printed no {name} in {folder}"
    return values


def judge(reference, settled, vdd):
    """Why a start-up case failed, or an empty string when it settled on a live reference point"""
    if reference["outp"] > vdd - 0.5 or reference["outn"] > vdd - 0.5:
        return f"the reference point has an output within 0.5 V of vdd ({reference['outp']:.3f} V)"
    worst = max(abs(settled[name] - reference[name]) for name in ("outp", "outn", "tail"))
    if worst > SETTLED:
        return f"ends {worst * 1e3:.1f} mV from the reference point"
    return ""


def label(point):
    corner, vdd, temperature, codes = point
    return f"{corner}, {vdd:g} V, {temperature} C, codes {codes[0]}/{codes[1]}"


@pytest.fixture(scope="module")
def matrix(tmp_path_factory):
    for path, command in ((NETLIST, "make netlist"), (SIZING, "make sizing")):
        if not path.is_file():
            pytest.fail(f"no {path}; run {command}")
    sizing = json.loads(SIZING.read_text())
    folder = tmp_path_factory.mktemp("startup")
    jobs = []
    for index, point in enumerate(POINTS):
        for case in ("reference", "ramp", "late"):
            jobs.append(((index, case), folder / f"{index}_{case}", deck(NETLIST, sizing, *point, case)))
    print(f"running {len(jobs)} ngspice runs in {folder}")
    started = time.time()
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        results = dict(zip([key for key, *_ in jobs], pool.map(lambda job: simulate(job[1], job[2]), jobs)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"start-up matrix: {time.time() - started:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU "
          f"of every child so far")
    return results


@pytest.mark.parametrize("case", ["ramp", "late"])
def test_filter_starts_at_every_corner_and_extreme_code(matrix, case):
    # S2: both cases at 3.0 and 3.6 V, -40 and 125 C, tt, ss and ff, codes 0/0 and 3/3
    misses = []
    for index, point in enumerate(POINTS):
        reason = judge(matrix[index, "reference"], matrix[index, case], point[1])
        print(f"{case} at {label(point)}: {reason or 'settled'}")
        if reason:
            misses.append(f"{label(point)}: {reason}")
    assert not misses, "\n".join(misses)


def test_start_up_path_is_off_once_the_filter_runs(tmp_path):
    sizing = json.loads(SIZING.read_text())
    jobs = [(tmp_path / str(index), deck(NETLIST, sizing, *point, "reference", pull=True))
            for index, point in enumerate(POINTS)]
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    for point, values in zip(POINTS, results):
        assert "pull" in values, f"ngspice printed no pull-down current at {label(point)}"
        print(f"output pull-down at {label(point)}: {values['pull']:.3g} A")
        assert abs(values["pull"]) < 1e-8, f"the output pull-down carries {values['pull']:.3g} A at {label(point)}"


@pytest.mark.parametrize("settled, expected", [
    # 19 and 21 mV from the reference, on either side of it
    ({"outp": 1.919, "outn": 1.9, "tail": 2.6}, ""), ({"outp": 1.881, "outn": 1.9, "tail": 2.6}, ""),
    ({"outp": 1.921, "outn": 1.9, "tail": 2.6}, "21.0 mV"), ({"outp": 1.9, "outn": 1.9, "tail": 2.579}, "21.0 mV"),
])
def test_settling_is_judged_at_20_mv(settled, expected):
    reason = judge({"outp": 1.9, "outn": 1.9, "tail": 2.6}, settled, 3.0)
    assert (expected in reason) if expected else reason == ""
    assert bool(reason) == bool(expected)


def test_dead_reference_point_never_counts():
    # a reference point with the outputs at the rail is the all-off state, which a dead filter also reaches
    dead = {"outp": 2.95, "outn": 2.95, "tail": 3.0}
    assert "within 0.5 V" in judge(dead, dead, 3.0)
