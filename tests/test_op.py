"""Operating-point bench of the filter"""

import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import op  # noqa: E402

BENCH = ROOT / "benches" / "op.py"
NETLIST = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"
CASES = ROOT / "tests" / "cases" / "op"
DEAD = op.Point("ss", 3.0, 125, 0, 0)


def built():
    for path in (NETLIST, SIZING):
        if not path.is_file():
            pytest.fail(f"no {path}; run make sizing and generator/aaf_plain.py first")
    return op.read_sizing(SIZING)


def bench(netlist, sizing, output):
    command = [sys.executable, str(BENCH), str(netlist), str(sizing), str(output)]
    print("running " + " ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(f"op.py exited {result.returncode} after {time.monotonic() - start:.1f} s")
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("op:") and " run " not in line))
    print(result.stderr)
    return result


def device(name, vds, vdsat):
    return op.Device(name, op.NMOS, {"ids": 1e-4, "vgs": 1.0, "vds": vds, "vdss": vdsat, "gm": 1e-3})


def test_tail_current_mirrors_the_reference(tmp_path):
    sizing = built()
    point = op.Point("tt", 3.3, 27, 0, 0)
    with_nodeset, without = op.sweep(NETLIST, sizing, tmp_path, [point])[point]
    assert with_nodeset.error is None and without.error is None, (with_nodeset.error, without.error)

    # MT of 56 fingers mirrors MR of 4 fingers at 20 uA: 56/4 * 20 uA = 280 uA
    devices = sizing["devices"]
    expected = devices["MT"]["fingers"] / devices["MR"]["fingers"] * sizing["conditions"]["iref_ua"] * 1e-6
    measured = op.tail_current(with_nodeset)
    print(f"tail current at {point.label}: {measured * 1e6:.2f} uA, by hand {expected * 1e6:.2f} uA")
    assert measured == pytest.approx(expected, rel=0.03)
    assert op.sized_tail_current(sizing, 0) == pytest.approx(280e-6)
    assert op.sized_tail_current(sizing, 3) == pytest.approx(310e-6)

    # PSP gives the PMOS figures as magnitudes: VSD of MT is vdd - v(tail)
    mt = with_nodeset.devices["MT"].figures
    print(f"MT: VDS {mt['vds']:.4f} V, vdd - v(tail) {3.3 - with_nodeset.nodes['tail']:.4f} V")
    assert mt["vds"] == pytest.approx(3.3 - with_nodeset.nodes["tail"], abs=1e-6)
    assert mt["vgs"] == pytest.approx(3.3 - with_nodeset.nodes["ibias"], abs=1e-6)
    assert mt["ids"] > 0 and mt["vdss"] > 0


@pytest.mark.parametrize("names", [("M3", "M5"), ("M5", "M3")])
def test_headroom_just_past_its_limit(names):
    figures = {"M3": (0.349, 0.300), "M5": (0.351, 0.300)}
    devices = {name: device(name, *figures[name]) for name in names}
    name, headroom = op.least_headroom(devices, names)
    failures = op.headroom_failures("the point", devices, names)
    print(f"{names}: least {name} at {headroom * 1e3:.1f} mV, {failures}")
    assert (name, headroom) == ("M3", pytest.approx(0.049))
    assert failures == ["M3 at the point: VDS - VDSAT is 49.0 mV, under 50 mV"]


@pytest.mark.parametrize("share, failed", [(0.49, True), (0.51, False)])
def test_all_off_tail_current_just_past_its_limit(share, failed):
    sized = 280e-6
    failures = op.all_off_failures("the point", share * sized, sized, 3.3, {"voutp": 2.2, "voutn": 2.2})
    print(f"tail at {share} of its sized value: {failures}")
    assert len(failures) == failed
    assert all(line.startswith("tail at the point: all off") for line in failures)


@pytest.mark.parametrize("drop, failed", [(0.49, True), (0.51, False)])
def test_all_off_output_just_past_its_limit(drop, failed):
    failures = op.all_off_failures("the point", 280e-6, 280e-6, 3.3, {"voutp": 2.2, "voutn": 3.3 - drop})
    print(f"voutn {drop} V under vdd: {failures}")
    assert len(failures) == failed
    assert all(line.startswith("voutn at the point: all off") for line in failures)


def test_filter_without_start_up_is_caught_dead(tmp_path):
    built()
    lines = op.logical_lines(NETLIST.read_text())
    kept = [line for line in lines if not line.lower().startswith("xms_")]
    assert len(lines) - len(kept) == 4
    netlist = tmp_path / "aaf_without_start_up.spice"
    netlist.write_text("\n".join(kept) + "\n")

    result = bench(netlist, SIZING, tmp_path / "op")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "op: FAIL"
    dead = f"at {DEAD.label}, without .nodeset: all off"
    assert any(line.startswith("op: FAIL tail ") and dead in line for line in result.stdout.splitlines()), dead
    assert "Failures" in (tmp_path / "op" / "op.md").read_text()


def test_missing_netlist_fails_clearly(tmp_path):
    result = bench(tmp_path / "absent.spice", SIZING, tmp_path / "op")
    assert result.returncode == 1
    assert f"op: netlist {tmp_path / 'absent.spice'} not found" in result.stderr
    assert not (tmp_path / "op" / "op.md").exists()


def test_garbled_sizing_fails_clearly(tmp_path):
    result = bench(NETLIST, CASES / "garbled_sizing.json", tmp_path / "op")
    assert result.returncode == 1
    assert "garbled_sizing.json is not valid JSON" in result.stderr
    assert not (tmp_path / "op" / "op.md").exists()


def test_built_filter_passes(tmp_path):
    built()
    start = time.monotonic()
    result = bench(NETLIST, SIZING, tmp_path / "op")
    print(f"whole bench: {time.monotonic() - start:.1f} s")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert result.stdout.splitlines()[-1] == "op: PASS"
    assert "op: 49 points, 98 runs" in result.stdout
    rows = (tmp_path / "op" / "op.csv").read_text().splitlines()
    assert len(rows) == 1 + 98 * len(op.read_transistors(NETLIST))
