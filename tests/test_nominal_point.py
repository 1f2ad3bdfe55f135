"""Sizing against ngspice at the nominal point"""

import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "aaf.json"

# mixer branch and load of the specification's conditions
RS = 250.0
LOAD = 1e-12


def device(sizing, name, drain, gate, source, bulk, extra=0):
    entry = sizing["devices"][name]
    fingers = entry["fingers"] + extra
    return (f"x{name.lower()} {drain} {gate} {source} {bulk} {entry['type']} "
            f"w={fingers * entry['finger_w_um']:.4f}u l={entry['l_um']:g}u ng={fingers}")


def legs(sizing, name, code):
    """Fingers that a trim code switches in beside the base device"""
    return sum(sizing["devices"][f"{name}_LEG{bit}"]["fingers"] for bit in (0, 1) if code >> bit & 1)


def deck(sizing):
    """The sized filter at tt, 3.3 V and 27 C with ideal R and C of the sized values"""
    devices, passives = sizing["devices"], sizing["passives"]
    nominal, predicted = sizing["nominal"], sizing["predicted"]["nominal"]
    vdd, vcm = nominal["vdd"], predicted["output_cm_v"]

    def r(name):
        return passives[name]["value_ohm"]

    def c(name):
        return passives[name]["value_f"]

    lines = [
        "* sized filter at the nominal point",
        f".lib cornerMOShv.lib mos_{nominal['corner']}",
        f".temp {nominal['temperature']}",
        ".option num_threads=1",
        f"vdd vdd 0 {vdd}",
        f"iref ibias 0 {sizing['conditions']['iref_ua']}u",
        device(sizing, "MR", "ibias", "ibias", "vdd", "vdd"),
        device(sizing, "MT", "tail", "ibias", "vdd", "vdd", legs(sizing, "MT", nominal["trim_tail"])),
        device(sizing, "MCM", "cm2", "ibias", "vdd", "vdd", legs(sizing, "MCM", nominal["trim_icm"])),
        device(sizing, "M1", "o1p", "gp", "tail", "tail"),
        device(sizing, "M2", "o1n", "gn", "tail", "tail"),
        device(sizing, "M3", "o1p", "cm1", "0", "0"),
        device(sizing, "M4", "o1n", "cm1", "0", "0"),
        device(sizing, "M5", "outp", "o1p", "0", "0"),
        device(sizing, "M6", "outn", "o1n", "0", "0"),
        device(sizing, "M7", "outp", "cm2", "vdd", "vdd"),
        device(sizing, "M8", "outn", "cm2", "vdd", "vdd"),
    ]
    for side, other in (("p", "n"), ("n", "p")):
        lines += [
            f"rcm1{side} o1{side} cm1 {r('RCM1')}", f"ccm1{side} o1{side} cm1 {c('CCM1')}",
            f"rcm2{side} out{side} cm2 {r('RCM2')}", f"ccm2{side} out{side} cm2 {c('CCM2')}",
            f"rz{side} o1{side} x{side} {r('Rz')}", f"cc{side} x{side} out{side} {c('Cc')}",
            f"rf{side} out{side} in{other} {r('Rf')}", f"cf{side} out{side} in{other} {c('Cf')}",
            f"rs{side} in{side} s{side} {RS} noisy=0", f"cs{side} s{side} 0 1",
            f"cl{side} out{side} 0 {LOAD}",
        ]
    o1 = devices["M3"]["vgs_v"]
    lines += [
        # probes in series with the gates, at zero until the loop run
        "vprobep gp inp dc 0 ac 0",
        "vproben gn inn dc 0 ac 0",
        "iin inn inp dc 0 ac 1",
        f".nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(o1p)={o1} v(o1n)={o1} v(cm1)={o1} "
        f"v(cm2)={vdd - devices['M7']['vgs_v']} v(tail)={vdd - predicted['tail_vsd_v']}",
        ".control",
        "op",
        "let vcm = v(outp)",
        "let vtail = v(tail)",
        "let idd = -i(vdd)",
        "let itail = @n.xmt.nsg13_hv_pmos[ids]",
        "let i5 = @n.xm5.nsg13_hv_nmos[ids]",
        "print vcm vtail idd itail i5",
        "ac dec 100 1e5 1e8",
        "let transimpedance = mag(v(outp,outn))",
        "let relative = transimpedance / transimpedance[0]",
        "meas ac f3db when relative=0.707106781 fall=1",
        "let pin = v(inp)",
        f"let zin = mag(pin / (1 - pin / {RS}))",
        "meas ac zin56 find zin at=5.6e6",
        "noise v(outp,outn) iin lin 500 1e5 5.6e6",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        "setplot ac1",
        "alter iin ac = 0",
        "alter vprobep ac = 0.5",
        "alter vproben ac = -0.5",
        "ac dec 100 1e3 1e10",
        "let gain = mag(v(outp,outn) / v(gp,gn))",
        "meas ac gain1k find gain at=1e3",
        "meas ac gain56 find gain at=5.6e6",
        "let loop = -v(inp,inn) / v(gp,gn)",
        "let loopmag = mag(loop)",
        "let loopphase = 180 / pi * cph(loop)",
        "meas ac crossover when loopmag=1 fall=1",
        "meas ac phase find loopphase at=crossover",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING}; run make sizing first")
    sizing = json.loads(SIZING.read_text())
    folder = tmp_path_factory.mktemp("nominal")
    (folder / "deck.sp").write_text(deck(sizing))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    print(f"running ngspice in {folder}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    values = printed(result.stdout)
    for name in ("vcm", "vtail", "idd", "itail", "i5", "f3db", "zin56", "gain1k", "gain56", "crossover", "phase"):
        assert name in values, f"ngspice printed no {name}: {result.stdout[-2000:]}"

    # per-node PSD is twice the differential one, averaged over the band
    spectrum = np.loadtxt(folder / "noise.txt")
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    values["noise"] = np.sqrt(2 * np.trapezoid(density ** 2, frequency) / (frequency[-1] - frequency[0]))
    return sizing, values


def test_operating_point(simulated):
    sizing, printed = simulated
    predicted, devices = sizing["predicted"]["nominal"], sizing["devices"]
    tail_current = (devices["MT"]["id_ua"] + devices["MT_LEG0"]["id_ua"] + devices["MT_LEG1"]["id_ua"]) * 1e-6
    print(f"output CM: sizer {predicted['output_cm_v']:.4f} V, ngspice {printed['vcm']:.4f} V")
    print(f"tail: sizer {tail_current * 1e6:.2f} uA, ngspice {printed['itail'] * 1e6:.2f} uA")
    assert printed["vcm"] == pytest.approx(predicted["output_cm_v"], abs=0.005)
    assert printed["vtail"] == pytest.approx(sizing["nominal"]["vdd"] - predicted["tail_vsd_v"], abs=0.005)
    assert printed["itail"] == pytest.approx(tail_current, rel=0.01, abs=0)
    assert printed["i5"] == pytest.approx(devices["M5"]["id_ua"] * 1e-6, rel=0.01, abs=0)
    assert printed["idd"] == pytest.approx(predicted["idd_ma"] * 1e-3, rel=0.01, abs=0)


def test_closed_loop_figures(simulated):
    sizing, printed = simulated
    predicted = sizing["predicted"]["nominal"]
    print(f"f3db: sizer {predicted['f3db_mhz']:.3f} MHz, ngspice {printed['f3db'] / 1e6:.3f} MHz")
    print(f"zin: sizer {predicted['zin_ohm']:.2f} ohm, ngspice {printed['zin56']:.2f} ohm")
    print(f"noise: sizer {predicted['noise_pa']:.2f} pA/rtHz, ngspice {printed['noise'] * 1e12:.2f} pA/rtHz")
    assert printed["f3db"] == pytest.approx(predicted["f3db_mhz"] * 1e6, rel=0.02, abs=0)
    assert printed["zin56"] == pytest.approx(predicted["zin_ohm"], rel=0.03, abs=0)
    assert printed["noise"] == pytest.approx(predicted["noise_pa"] * 1e-12, rel=0.03, abs=0)


def test_loop_figures(simulated):
    # the sizer's injected-probe margin is the same loop as this bench; its pm_dm, the return ratio of gm1,
    # reads lower because the input-pair gate capacitance loads the probe
    sizing, printed = simulated
    predicted = sizing["predicted"]["nominal"]
    gain_db = 20 * np.log10(printed["gain1k"])
    gbw = 5.6e6 * printed["gain56"]
    margin = 180 + printed["phase"]
    print(f"gain: sizer {predicted['gain_dc_db']:.2f} dB, ngspice {gain_db:.2f} dB")
    print(f"GBW: sizer {predicted['gbw_mhz']:.1f} MHz, ngspice {gbw / 1e6:.1f} MHz")
    print(f"probe margin: sizer {predicted['pm_dm_injected_deg']:.1f} deg, ngspice {margin:.1f} deg")
    assert gain_db == pytest.approx(predicted["gain_dc_db"], abs=0.3)
    assert gbw == pytest.approx(predicted["gbw_mhz"] * 1e6, rel=0.03, abs=0)
    assert margin == pytest.approx(predicted["pm_dm_injected_deg"], abs=4)
    assert predicted["pm_dm_deg"] < margin
