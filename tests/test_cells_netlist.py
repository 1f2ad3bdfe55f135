"""Schematics of the OTA's device cells against the filter schematic"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from amethyst_sizer.agreement import spice_number
from amethyst_sizer.spice import logical_lines

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "generator"))

import cells  # noqa: E402

FILTER = ROOT / "build" / "netlist" / "aaf.spice"
SIZING = ROOT / "build" / "sizing" / "aaf.json"


def transistors(text):
    """Nets, model, W and L in um and fingers of every transistor of a netlist, by name, with its subckt ports"""
    devices, ports = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("xm"):
            parameters = {key.lower(): spice_number(value) for key, value in
                          (word.split("=", 1) for word in words[1:] if "=" in word)}
            nets = [word.lower() for word in words[1:5]]
            devices[words[0][1:].upper()] = (nets, words[5].lower(), round(parameters["w"] * 1e6, 4),
                                              round(parameters["l"] * 1e6, 4),
                                              round(parameters.get("ng", 1) * parameters.get("m", 1)))
    return devices, ports


def write(cell, tmp_path, sizing=SIZING):
    output = tmp_path / f"{cell}.spice"
    result = subprocess.run([sys.executable, str(ROOT / "generator" / "cells.py"), cell, str(sizing), str(output)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result, output


@pytest.fixture(scope="module")
def filter_devices():
    if not FILTER.is_file():
        pytest.fail(f"no {FILTER}; run make netlist")
    return transistors(FILTER.read_text())[0]


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_cell_devices_equal_the_filter_schematics(cell, tmp_path, filter_devices):
    result, output = write(cell, tmp_path)
    assert result.returncode == 0
    devices, ports = transistors(output.read_text())
    names, expected_ports = cells.CELLS[cell]
    assert sorted(devices) == sorted(names)
    assert ports == expected_ports.split()
    for name, device in devices.items():
        print(f"{cell} {name}: {device}")
        assert device == filter_devices[name]
    used = {net for nets, *_ in devices.values() for net in nets}
    assert set(ports) <= used | {"vss", "vdd"}, f"ports {set(ports) - used} reach no device"


def test_every_transistor_of_the_filter_lies_in_one_cell(filter_devices):
    # the input pair has a cell of its own
    placed = [name for names, _ in cells.CELLS.values() for name in names] + ["M1", "M2"]
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(filter_devices)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["devices"].pop("MS_SENSE"), "has no device MS_SENSE"),
    (lambda data: data["devices"]["M3"].update(w_um="wide"), "gives M3 no numeric w_um"),
])
def test_bad_sizing_fails_and_writes_nothing(tmp_path, edit, message):
    data = json.loads(SIZING.read_text())
    edit(data)
    sizing = tmp_path / "aaf.json"
    sizing.write_text(json.dumps(data))
    result, output = write("startup", tmp_path, sizing)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()
