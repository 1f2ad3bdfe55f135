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


def devices(text):
    """Nets, model, W and L in um and multiplicity of every instance of a netlist, by name, with its subckt ports

    A transistor's multiplicity is ng times m, and each segment of a resistor is an instance of its own.
    """
    found, ports = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x"):
            parameters = {key.lower(): spice_number(value) for key, value in
                          (word.split("=", 1) for word in words[1:] if "=" in word)}
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            found[words[0][1:].upper()] = (terminals[:-1], terminals[-1], round(parameters["w"] * 1e6, 4),
                                           round(parameters["l"] * 1e6, 4),
                                           round(parameters.get("ng", 1) * parameters.get("m", 1)))
    return found, ports


def base(name):
    """The device an instance belongs to, a resistor's segments to their resistor"""
    return name.rsplit("_", 1)[0] if name.startswith("R") else name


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
    return devices(FILTER.read_text())[0]


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_cell_devices_equal_the_filter_schematics(cell, tmp_path, filter_devices):
    result, output = write(cell, tmp_path)
    assert result.returncode == 0
    drawn, ports = devices(output.read_text())
    names, expected_ports = cells.CELLS[cell]
    assert sorted({base(name) for name in drawn}) == sorted(names)
    assert sorted(drawn) == sorted(name for name in filter_devices if base(name) in names)
    assert ports == expected_ports.split()
    for name, device in drawn.items():
        print(f"{cell} {name}: {device}")
        assert device == filter_devices[name]
    used = {net for nets, *_ in drawn.values() for net in nets}
    assert set(ports) <= used | {"vss", "vdd"}, f"ports {set(ports) - used} reach no device"


def test_every_device_of_the_filter_lies_in_one_cell(filter_devices):
    # the input pair has a cell of its own
    placed = [name for names, _ in cells.CELLS.values() for name in names] + ["M1", "M2"]
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted({base(name) for name in filter_devices})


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
