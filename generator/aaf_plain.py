"""Filter schematic without Hdl21"""

import argparse
import json
import math
import sys
from pathlib import Path

SIZING_FORMAT = "amethyst-sizing-1"
PORTS = ("vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
TRANSISTORS = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MR", "MT", "MT_LEG0", "MT_LEG1", "MCM", "MCM_LEG0",
               "MCM_LEG1", "MS_BIAS", "MS_SENSE", "MS_PULL_P", "MS_PULL_N",
               *(f"{trim}_{kind}{bit}{end}" for trim in ("MT", "MCM") for bit in (0, 1)
                 for kind, end in (("PASS", ""), ("OFF", ""), ("INV", "P"), ("INV", "N"))))
PASSIVES = ("Rf", "Cf", "Rz", "Cc", "RCM1", "CCM1", "RCM2", "CCM2")


class SizingError(Exception):
    pass


def number(path, where, entry, field, positive=True):
    value = entry.get(field) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"aaf: sizing file {path} gives {where} no numeric {field}")
    if positive and value <= 0:
        raise SizingError(f"aaf: sizing file {path} gives {where} a {field} of {value}, which must be positive")
    return value


def read_sizing(path):
    """Devices and passives of a sizing file, checked"""
    try:
        with open(path, encoding="utf-8") as handle:
            sizing = json.load(handle)
    except FileNotFoundError:
        raise SizingError(f"aaf: sizing file {path} not found") from None
    except OSError as error:
        raise SizingError(f"aaf: sizing file {path} cannot be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"aaf: sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(sizing, dict) or sizing.get("format") != SIZING_FORMAT:
        found = sizing.get("format") if isinstance(sizing, dict) else None
        raise SizingError(f"aaf: sizing file {path} has format {found!r}, not {SIZING_FORMAT}")

    # transistors
    devices = sizing.get("devices")
    if not isinstance(devices, dict):
        raise SizingError(f"aaf: sizing file {path} has no devices")
    transistors = {}
    for name in TRANSISTORS:
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise SizingError(f"aaf: sizing file {path} has no device {name}")
        if entry.get("type") not in (NMOS, PMOS):
            raise SizingError(f"aaf: sizing file {path} gives {name} the type {entry.get('type')!r}")
        fingers = number(path, name, entry, "fingers")
        if fingers != int(fingers):
            raise SizingError(f"aaf: sizing file {path} gives {name} {fingers} fingers, not a whole number")
        transistors[name] = {"type": entry["type"], "w": number(path, name, entry, "w_um"),
                             "l": number(path, name, entry, "l_um"), "fingers": int(fingers)}

    # resistors and capacitors
    passives = sizing.get("passives")
    if not isinstance(passives, dict):
        raise SizingError(f"aaf: sizing file {path} has no passives")
    parts = {}
    for name in PASSIVES:
        entry = passives.get(name)
        device = "rppd" if name.startswith("R") else "cap_cmim"
        if not isinstance(entry, dict) or entry.get("device") != device:
            raise SizingError(f"aaf: sizing file {path} has no {device} {name}")
        count = number(path, name, entry, "segments" if device == "rppd" else "count")
        if count != int(count):
            raise SizingError(f"aaf: sizing file {path} gives {name} a count of {count}, not a whole number")
        parts[name] = {"w": number(path, name, entry, "w_um"), "l": number(path, name, entry, "l_um"),
                       "count": int(count)}
    return transistors, parts


def size(value):
    """A length in um with its prefix, never a bare number in metres"""
    return f"{round(value, 4):g}u"


def mos(name, drain, gate, source, bulk, device):
    return (f"x{name.lower()} {drain} {gate} {source} {bulk} {device['type']} "
            f"w={size(device['w'])} l={size(device['l'])} ng={device['fingers']}")


def resistor(name, first, second, part):
    """Equal rppd segments in series, each body at vss"""
    nodes = [first] + [f"{name.lower()}_{k}" for k in range(1, part["count"])] + [second]
    return [f"x{name.lower()}_{k} {nodes[k]} {nodes[k + 1]} vss rppd w={size(part['w'])} l={size(part['l'])} b=0"
            for k in range(part["count"])]


def capacitor(name, top, bottom, part):
    """Equal cap_cmim units in parallel, top plate first"""
    multiple = f" m={part['count']}" if part["count"] > 1 else ""
    return [f"x{name.lower()} {top} {bottom} cap_cmim w={size(part['w'])} l={size(part['l'])}{multiple}"]


def netlist(transistors, parts, source):
    t, p = transistors, parts
    lines = [f"* aaf schematic, written by generator/aaf_plain.py from {source}; do not edit",
             f".subckt aaf {' '.join(PORTS)}"]

    # reference and mirrors
    lines += ["* reference, tail and ICM mirrors with their trim legs",
              mos("MR", "ibias", "ibias", "vdd", "vdd", t["MR"]),
              mos("MT", "tail", "ibias", "vdd", "vdd", t["MT"]),
              mos("MT_LEG0", "tail", "tail_leg0", "vdd", "vdd", t["MT_LEG0"]),
              mos("MT_LEG1", "tail", "tail_leg1", "vdd", "vdd", t["MT_LEG1"]),
              mos("MCM", "cm2", "ibias", "vdd", "vdd", t["MCM"]),
              mos("MCM_LEG0", "cm2", "icm_leg0", "vdd", "vdd", t["MCM_LEG0"]),
              mos("MCM_LEG1", "cm2", "icm_leg1", "vdd", "vdd", t["MCM_LEG1"])]

    # trim switches
    lines.append("* each trim bit passes ibias to its leg's gate, or pulls the gate to vdd")
    for trim, leg, pin in (("MT", "tail_leg", "trim_tail"), ("MCM", "icm_leg", "trim_icm")):
        for bit in (0, 1):
            low = f"{pin}{bit}_n"
            lines += [mos(f"{trim}_INV{bit}P", low, f"{pin}{bit}", "vdd", "vdd", t[f"{trim}_INV{bit}P"]),
                      mos(f"{trim}_INV{bit}N", low, f"{pin}{bit}", "vss", "vss", t[f"{trim}_INV{bit}N"]),
                      mos(f"{trim}_PASS{bit}", f"{leg}{bit}", low, "ibias", "vdd", t[f"{trim}_PASS{bit}"]),
                      mos(f"{trim}_OFF{bit}", f"{leg}{bit}", f"{pin}{bit}", "vdd", "vdd", t[f"{trim}_OFF{bit}"])]

    # two-stage OTA
    lines += ["* input pair in a well tied to its common source, loads, second stage",
              mos("M1", "o1p", "vinp", "tail", "tail", t["M1"]),
              mos("M2", "o1n", "vinn", "tail", "tail", t["M2"]),
              mos("M3", "o1p", "cm1", "vss", "vss", t["M3"]),
              mos("M4", "o1n", "cm1", "vss", "vss", t["M4"]),
              mos("M5", "voutp", "o1p", "vss", "vss", t["M5"]),
              mos("M6", "voutn", "o1n", "vss", "vss", t["M6"]),
              mos("M7", "voutp", "cm2", "vdd", "vdd", t["M7"]),
              mos("M8", "voutn", "cm2", "vdd", "vdd", t["M8"])]

    # passives of each side
    for side, other in (("p", "n"), ("n", "p")):
        lines.append(f"* CM feedback, Miller compensation and feedback network of side {side}")
        lines += resistor(f"RCM1{side}", f"o1{side}", "cm1", p["RCM1"])
        lines += capacitor(f"CCM1{side}", "cm1", f"o1{side}", p["CCM1"])
        lines += resistor(f"RCM2{side}", f"vout{side}", "cm2", p["RCM2"])
        lines += capacitor(f"CCM2{side}", "cm2", f"vout{side}", p["CCM2"])
        lines += resistor(f"RZ{side}", f"o1{side}", f"z{side}", p["Rz"])
        lines += capacitor(f"CC{side}", f"z{side}", f"vout{side}", p["Cc"])
        lines += resistor(f"RF{side}", f"vout{side}", f"vin{other}", p["Rf"])
        lines += capacitor(f"CF{side}", f"vin{other}", f"vout{side}", p["Cf"])

    # start-up path
    lines += ["* start-up: the reference leg lifts the sense node while cm1 shows no first-stage current",
              mos("MS_BIAS", "startup", "ibias", "vdd", "vdd", t["MS_BIAS"]),
              mos("MS_SENSE", "startup", "cm1", "vss", "vss", t["MS_SENSE"]),
              mos("MS_PULL_P", "voutp", "startup", "vss", "vss", t["MS_PULL_P"]),
              mos("MS_PULL_N", "voutn", "startup", "vss", "vss", t["MS_PULL_N"]),
              ".ends aaf", ""]
    return "\n".join(lines)


def write_netlist(sizing, output, text_of, done):
    """Write the netlist that text_of makes of the sizing's transistors and passives, and give the exit code

    The text is made whole before the file is opened, so a failed run leaves no file.
    """
    try:
        transistors, parts = read_sizing(sizing)
    except SizingError as error:
        print(error, file=sys.stderr)
        return 1
    text = text_of(transistors, parts)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(done.format(output=output))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the filter schematic from the sizing.")
    parser.add_argument("sizing", help="sizing file, such as build/sizing/aaf.json")
    parser.add_argument("output", help="netlist to write, such as build/netlist/aaf.spice")
    args = parser.parse_args(argv)
    return write_netlist(args.sizing, args.output, lambda transistors, parts: netlist(transistors, parts, args.sizing),
                         "aaf: wrote {output} with the plain writer")


if __name__ == "__main__":
    sys.exit(main())
