"""Matched rppd pair schematic"""

import argparse
import json
import math
import os
import sys

PORTS = "a1 a2 b1 b2 vss"
SIZING_FORMAT = "amethyst-rpair-1"
DEVICE = "rppd"

# rppd PCell limits of the kit, in um
GRID = 0.005
MIN_W = 0.5
MIN_L = 0.5
MAX_SIZE = 1000.0
VALUE_TOLERANCE = 0.01


class SizeError(Exception):
    pass


def number(path, entry, field):
    value = entry.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"rpair: sizing file {path} gives the resistor no numeric {field}")
    return value


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def read(path):
    # read the sizing
    try:
        with open(path, encoding="utf-8") as handle:
            sizing = json.load(handle)
    except FileNotFoundError:
        raise SizeError(f"rpair: sizing file {path} not found")
    except IsADirectoryError:
        raise SizeError(f"rpair: sizing file {path} is a directory")
    except OSError as error:
        raise SizeError(f"rpair: sizing file {path} cannot be read: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"rpair: sizing file {path} is not valid JSON: {error}")

    # find the resistor
    if not isinstance(sizing, dict) or sizing.get("format") != SIZING_FORMAT:
        found = sizing.get("format") if isinstance(sizing, dict) else None
        raise SizeError(f"rpair: sizing file {path} has format {found!r}, not {SIZING_FORMAT}")
    entry = sizing.get("resistor")
    if not isinstance(entry, dict):
        raise SizeError(f"rpair: sizing file {path} has no resistor")
    if entry.get("device") != DEVICE:
        raise SizeError(f"rpair: sizing file {path} gives device {entry.get('device')!r}, not {DEVICE}")
    strips, w, l, strip_ohm, value_ohm = (number(path, entry, field) for field in
                                          ("strips", "strip_w_um", "strip_l_um", "strip_ohm", "value_ohm"))

    # check the strips against the ABBA row
    if strips != int(strips) or strips < 2 or strips % 2:
        raise SizeError(f"rpair: sizing file {path} gives {strips:g} strips, "
                        "not an even count of 2 or more as the ABBA row needs")
    strips = int(strips)

    # check the strip size against the PCell
    for name, value, least in (("width", w, MIN_W), ("length", l, MIN_L)):
        if not least <= value <= MAX_SIZE:
            raise SizeError(f"rpair: sizing file {path} gives a strip {name} of {value:g} um, "
                            f"outside the rppd PCell's {least:g} to {MAX_SIZE:g} um")
        if not on_grid(value):
            raise SizeError(f"rpair: sizing file {path} gives a strip {name} of {value:g} um, "
                            "not on the 5 nm grid of the rppd PCell")

    # check that the strips in parallel make the value
    if strip_ohm <= 0 or value_ohm <= 0 or abs(strip_ohm / strips / value_ohm - 1) > VALUE_TOLERANCE:
        raise SizeError(f"rpair: sizing file {path} gives {strips} strips of {strip_ohm:g} ohm in parallel, "
                        f"which do not make {value_ohm:g} ohm")
    return {"strips": strips, "w": round(w / GRID) * GRID, "l": round(l / GRID) * GRID,
            "strip_ohm": float(strip_ohm), "value_ohm": float(value_ohm)}


def micron(value):
    """A size in um with its SPICE suffix, such as 18.985u"""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def netlist(size):
    w, l, strips = micron(size["w"]), micron(size["l"]), size["strips"]
    lines = [
        "* Matched rppd pair, written by generator/rpair.py",
        f".subckt rpair {PORTS}",
        f"XRA a1 a2 vss {DEVICE} w={w} l={l} b=0 m={strips}",
        f"XRB b1 b2 vss {DEVICE} w={w} l={l} b=0 m={strips}",
        ".ends rpair",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the matched rppd pair's SPICE schematic.")
    parser.add_argument("sizing")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        size = read(args.sizing)
    except SizeError as error:
        sys.exit(str(error))
    print(f"sized {size['strips']} strips of {size['w']:g} um x {size['l']:g} um per resistor")
    text = netlist(size)
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
