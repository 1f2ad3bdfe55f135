"""Sizing against ngspice at the nominal point"""

import json
import math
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

# Tian probes at the loop bench's cuts, each side as (injected amplitude, probe source, current source,
# network node, gate node)
PROBE_SWEEP = "ac dec 20 1e3 1e10"
CUTS = {
    "dm": ((0.5, "vprobep", "iprobep", "inp", "gp"), (-0.5, "vproben", "iproben", "inn", "gn")),
    "cm1": ((1, "vprobecm1", "iprobecm1", "cm1", "cm1g"),),
    "cm2": ((1, "vprobecm2", "iprobecm2", "cm2", "cm2g"),),
}


def device(sizing, name, drain, gate, source, bulk, extra=0):
    entry = sizing["devices"][name]
    fingers = entry["fingers"] + extra
    return (f"x{name.lower()} {drain} {gate} {source} {bulk} {entry['type']} "
            f"w={fingers * entry['finger_w_um']:.4f}u l={entry['l_um']:g}u ng={fingers}")


def legs(sizing, name, code):
    """Fingers that a trim code switches in beside the base device"""
    return sum(sizing["devices"][f"{name}_LEG{bit}"]["fingers"] for bit in (0, 1) if code >> bit & 1)


def probes(sides):
    """A 0 V source from the network node to the gate node and a 0 A source into the network node, per side"""
    lines = []
    for _, voltage, current, node, gate in sides:
        lines += [f"{voltage} {gate} {node} dc 0 ac 0", f"{current} 0 {node} dc 0 ac 0"]
    return lines


def probe_runs(cut, sides):
    """Control lines of a Tian probe's voltage run and current run, each written to a file"""
    lines = [f"alter {voltage} ac = {amplitude}" for amplitude, voltage, *_ in sides]
    lines += [PROBE_SWEEP, f"wrdata {cut}_voltage.txt " + " ".join(f"v({node}) v({gate})" for *_, node, gate in sides)]
    lines += [f"alter {voltage} ac = 0" for _, voltage, *_ in sides]
    lines += [f"alter {current} ac = {amplitude}" for amplitude, _, current, *_ in sides]
    lines += [PROBE_SWEEP, f"wrdata {cut}_current.txt " + " ".join(f"i({voltage})" for _, voltage, *_ in sides)]
    lines += [f"alter {current} ac = 0" for _, _, current, *_ in sides]
    return lines


def complex_columns(path, count):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == 1 + 2 * count, f"{path.name} holds {data.shape[1]} columns, not {1 + 2 * count}"
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def tian(folder, cut, sides):
    """Return ratio at a cut from its probe runs, with the sides of a differential cut taken apart"""
    signs = np.sign([side[0] for side in sides])
    frequency, voltages = complex_columns(folder / f"{cut}_voltage.txt", 2 * len(sides))
    check, currents = complex_columns(folder / f"{cut}_current.txt", len(sides))
    assert np.array_equal(frequency, check), f"the probe runs of {cut} differ in frequency"
    network, gate, probe = voltages[:, 0::2] @ signs, voltages[:, 1::2] @ signs, currents @ signs

    # With Ya and Yg the admittances of the network and gate sides at the cut and K the transadmittance
    # that closes the loop, the voltage run (unit source, v(gate) - v(network) = 1) reads
    # Tv = -v(network)/v(gate) = (K + Yg)/Ya. In the current run the unit current enters the network
    # node and the probe source carries i from the gate side to it, so Yg·v = -i and (Ya + K)·v = 1 + i,
    # and Ti = -(1 + i)/i = (K + Ya)/Yg. Then Tv·Ti - 1 = K(K + Ya + Yg)/(Ya·Yg) and
    # Tv + Ti + 2 = (Ya + Yg)(K + Ya + Yg)/(Ya·Yg), whose ratio is the return ratio K/(Ya + Yg).
    voltage_ratio = -network / gate
    current_ratio = -(1 + probe) / probe
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin and frequency at the first 0 dB crossing of a return ratio"""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert magnitude[0] > 1, f"loop gain starts at {20 * math.log10(magnitude[0]):.1f} dB"
    assert abs(phase[0]) < 45, f"loop gain starts at {phase[0]:.0f} degrees, not as negative feedback"
    below = np.nonzero(magnitude < 1)[0]
    assert len(below), f"loop gain does not cross 0 dB below {frequency[-1]:.3g} Hz"
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]), crossover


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
        device(sizing, "M3", "o1p", "cm1g", "0", "0"),
        device(sizing, "M4", "o1n", "cm1g", "0", "0"),
        device(sizing, "M5", "outp", "o1p", "0", "0"),
        device(sizing, "M6", "outn", "o1n", "0", "0"),
        device(sizing, "M7", "outp", "cm2g", "vdd", "vdd"),
        device(sizing, "M8", "outn", "cm2g", "vdd", "vdd"),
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
    # probes at the input-pair, M3/M4 and M7/M8 gates, at zero until the loop runs
    for sides in CUTS.values():
        lines += probes(sides)
    lines += [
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
        "let vds7 = @n.xm7.nsg13_hv_pmos[vds]",
        "let vdsat7 = @n.xm7.nsg13_hv_pmos[vdss]",
        "print vcm vtail idd itail i5 vds7 vdsat7",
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
        "alter vprobep ac = 0",
        "alter vproben ac = 0",
        "set wr_singlescale wr_vecnames",
        *(line for cut, sides in CUTS.items() for line in probe_runs(cut, sides)),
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
    for name in ("vcm", "vtail", "idd", "itail", "i5", "vds7", "vdsat7", "f3db", "zin56", "gain1k", "gain56",
                 "crossover", "phase"):
        assert name in values, f"ngspice printed no {name}: {result.stdout[-2000:]}"

    for cut, sides in CUTS.items():
        values[f"pm_{cut}"], values[f"crossover_{cut}"] = phase_margin(*tian(folder, cut, sides))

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


def test_probe_on_ideal_loop(tmp_path):
    # An inverting stage (1 mS into 10 kohm || C1, 1 MHz) drives a non-inverting one (gm2 into 2 kohm || C2) on
    # the network side of the cut, and the gate side carries 2 kohm || Cg. Joined, the second stage sees
    # 1 kohm and C2 + Cg, placed at 12 MHz, so T = 10 · gm2 · 1 kohm / ((1 + jf/1 MHz)(1 + jf/12 MHz)).
    # With a DC value of sqrt(145 · 2) = 17.029 the loop crosses 0 dB at 12 MHz exactly, because
    # |1 + j12| · |1 + j1| = sqrt(145) · sqrt(2), and its margin is 180 - atan(12) - atan(1) = 180 - 85.236 - 45
    # = 49.764 deg. A voltage-only probe leaves Cg and its 2 kohm off the network side and reads otherwise.
    gm2 = math.sqrt(290) / 10e3
    c1 = 1 / (2 * math.pi * 10e3 * 1e6)
    second = 1 / (2 * math.pi * 1e3 * 12e6)
    cg, c2 = 2 * second / 3, second / 3
    lines = ["* ideal loops of known return ratio", ".option num_threads=1"]

    # single-ended loop, and the same loop differential with its second stage crossed as in the filter
    lines += [
        "g1 n1 0 g 0 1m", "r1 n1 0 10k", f"c1 n1 0 {c1:.9g}",
        f"g2 0 a n1 0 {gm2:.9g}", "r2 a 0 2k", f"c2 a 0 {c2:.9g}", "rg g 0 2k", f"cg g 0 {cg:.9g}",
    ]
    for side, other in (("p", "n"), ("n", "p")):
        lines += [
            f"g1{side} n1{side} 0 g{side} 0 1m", f"r1{side} n1{side} 0 10k", f"c1{side} n1{side} 0 {c1:.9g}",
            f"g2{side} a{other} 0 n1{side} 0 {gm2:.9g}", f"r2{side} a{side} 0 2k", f"c2{side} a{side} 0 {c2:.9g}",
            f"rg{side} g{side} 0 2k", f"cg{side} g{side} 0 {cg:.9g}",
        ]
    cuts = {
        "single": ((1, "vprobe", "iprobe", "a", "g"),),
        "pair": ((0.5, "vprobep", "iprobep", "ap", "gp"), (-0.5, "vproben", "iproben", "an", "gn")),
    }
    for sides in cuts.values():
        lines += probes(sides)
    lines += [".control", "set wr_singlescale wr_vecnames"]
    for cut, sides in cuts.items():
        lines += probe_runs(cut, sides)
    lines += [".endc", ".end", ""]
    (tmp_path / "ideal.sp").write_text("\n".join(lines))
    print(f"running ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    hand = 180 - math.degrees(math.atan(12)) - 45
    for cut, sides in cuts.items():
        frequency, loop = tian(tmp_path, cut, sides)
        degrees, crossover = phase_margin(frequency, loop)
        print(f"{cut} loop: hand {hand:.2f} deg at 12 MHz, Tian probe {degrees:.2f} deg at {crossover / 1e6:.2f} MHz")
        assert degrees == pytest.approx(hand, abs=0.5)
        assert crossover == pytest.approx(12e6, rel=0.01, abs=0)

    # voltage-only reading of the same cut
    frequency, voltages = complex_columns(tmp_path / "single_voltage.txt", 2)
    degrees, _ = phase_margin(frequency, -voltages[:, 0] / voltages[:, 1])
    print(f"single loop: voltage probe alone {degrees:.2f} deg")
    assert abs(degrees - hand) > 5


@pytest.mark.parametrize("cut", ["dm", "cm1", "cm2"])
def test_return_ratios(simulated, cut):
    sizing, printed = simulated
    predicted = sizing["predicted"]["nominal"][f"pm_{cut}_deg"]
    print(f"pm_{cut}: sizer {predicted:.1f} deg, Tian probe {printed[f'pm_{cut}']:.1f} deg "
          f"at {printed[f'crossover_{cut}'] / 1e6:.1f} MHz")
    assert printed[f"pm_{cut}"] == pytest.approx(predicted, abs=3)


def test_headroom(simulated):
    # PSP gives a PMOS's VDS and VDSAT as positive magnitudes; the sizer's figure is the one its headroom table uses
    sizing, printed = simulated
    entry = sizing["devices"]["M7"]
    headroom = sizing["predicted"]["nominal"]["headroom_mv"]["M7"] * 1e-3
    print(f"M7 VDS: sizer {entry['vds_v']:.4f} V, ngspice {printed['vds7']:.4f} V")
    print(f"M7 VDSAT: sizer {entry['vdsat_v']:.4f} V, ngspice {printed['vdsat7']:.4f} V")
    print(f"M7 VDS - VDSAT: sizer {headroom:.4f} V, ngspice {printed['vds7'] - printed['vdsat7']:.4f} V")
    assert printed["vds7"] - printed["vdsat7"] == pytest.approx(headroom, abs=0.02)
    assert printed["vds7"] - printed["vdsat7"] == pytest.approx(entry["vds_v"] - entry["vdsat_v"], abs=0.02)
