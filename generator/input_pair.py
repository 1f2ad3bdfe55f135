"""Input pair schematic"""

import argparse
import json
import math
import os
import sys
import tomllib

PORTS = "gate_p gate_n drain_p drain_n source vss"
SIZING_FORMAT = "amethyst-sizing-1"
MODEL = "sg13_hv_pmos"
MIN_FINGER_W = 0.3
FINGER_GRID = 0.01


class SizeError(Exception):
    pass


def read_design(path):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise SizeError(f"input_pair: design file {path} not found")
    except OSError as error:
        raise SizeError(f"input_pair: design file {path} cannot be read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"input_pair: design file {path} is not valid TOML: {error}")
    try:
        sizing, device = design["sizing"], design["device"]
        dummy = design["dummies"]["fingers_each_end"]
    except (KeyError, TypeError) as error:
        raise SizeError(f"input_pair: design file {path} lacks or garbles {error}")
    if not isinstance(sizing, str) or not isinstance(device, str):
        raise SizeError(f"input_pair: design file {path} must give sizing and device as strings")
    if not isinstance(dummy, int) or isinstance(dummy, bool) or dummy < 0:
        raise SizeError(f"input_pair: design file {path} gives a dummy finger count that is not a whole number of 0 or more")
    return sizing, device, dummy


def number(path, name, entry, field):
    value = entry.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"input_pair: sizing file {path} gives {name} no numeric {field}")
    return value


def read_device(path, name):
    # read the sizing
    try:
        with open(path, encoding="utf-8") as handle:
            sizing = json.load(handle)
    except FileNotFoundError:
        raise SizeError(f"input_pair: sizing file {path} not found")
    except OSError as error:
        raise SizeError(f"input_pair: sizing file {path} cannot be read: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"input_pair: sizing file {path} is not valid JSON: {error}")

    # find the device
    if not isinstance(sizing, dict) or sizing.get("format") != SIZING_FORMAT:
        found = sizing.get("format") if isinstance(sizing, dict) else None
        raise SizeError(f"input_pair: sizing file {path} has format {found!r}, not {SIZING_FORMAT}")
    devices = sizing.get("devices")
    if not isinstance(devices, dict) or not isinstance(devices.get(name), dict):
        raise SizeError(f"input_pair: sizing file {path} has no device {name}")
    entry = devices[name]

    # check its type and fields
    if entry.get("type") != MODEL:
        raise SizeError(f"input_pair: sizing file {path} gives {name} type {entry.get('type')!r}, not {MODEL}")
    w, l, fingers, finger_w = (number(path, name, entry, field) for field in ("w_um", "l_um", "fingers", "finger_w_um"))

    # check the size against the layout
    if l <= 0:
        raise SizeError(f"input_pair: sizing file {path} gives {name} a length that is not positive")
    if fingers != int(fingers) or fingers < 4 or fingers % 4:
        raise SizeError(f"input_pair: sizing file {path} gives {name} {fingers:g} fingers, "
                        "not a multiple of 4 as the ABBA pattern of two-finger units needs")
    fingers = int(fingers)
    if finger_w < MIN_FINGER_W:
        raise SizeError(f"input_pair: sizing file {path} gives {name} a finger width of {finger_w:g} um, "
                        f"under {MIN_FINGER_W} um")
    if abs(finger_w / FINGER_GRID - round(finger_w / FINGER_GRID)) > 1e-6:
        raise SizeError(f"input_pair: sizing file {path} gives {name} a finger width of {finger_w:g} um, "
                        "not on the 10 nm grid")
    if abs(w - fingers * finger_w) > 1e-6 * fingers * finger_w:
        raise SizeError(f"input_pair: sizing file {path} gives {name} a width of {w:g} um, "
                        f"not {fingers} fingers of {finger_w:g} um")
    return float(w), float(l), fingers, round(finger_w, 2)


def load(design_path, sizing_path=None):
    """Size of each device from the design file and the sizing it names."""
    sizing, device, dummy = read_design(design_path)
    w, l, fingers, finger_w = read_device(sizing_path or sizing, device)
    return {"w": w, "l": l, "fingers": fingers, "finger_w": finger_w, "dummy": dummy, "model": MODEL}


def netlist(w, l, fingers, dummy, model):
    finger_w = w / fingers
    lines = [
        "* Input pair M1/M2, written by generator/input_pair.py from design/input_pair.toml",
        f".subckt input_pair {PORTS}",
        f"XM1 drain_p gate_p source source {model} w={w:g}u l={l:g}u ng={fingers}",
        f"XM2 drain_n gate_n source source {model} w={w:g}u l={l:g}u ng={fingers}",
    ]

    # short the dummies to the common source
    for index in (1, 2):
        if dummy:
            lines.append(f"XMD{index} source source source source {model} w={finger_w * dummy:g}u l={l:g}u ng={dummy}")
    lines.append(".ends input_pair")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the input pair's SPICE schematic.")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--sizing", help="sizing file to use instead of the one the design file names")
    args = parser.parse_args()
    try:
        size = load(args.design, args.sizing)
    except SizeError as error:
        sys.exit(str(error))
    print(f"sized {size['fingers']} fingers of {size['finger_w']:g} um / {size['l']:g} um per device")
    text = netlist(size["w"], size["l"], size["fingers"], size["dummy"], size["model"])
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
