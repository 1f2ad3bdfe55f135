"""Schematics of the filter's device cells"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from aaf_plain import SizingError, netlist, read_sizing, write_netlist  # noqa: E402,F401

# devices of each cell, as the filter schematic names them, and the cell's ports, which are the filter's nets
CELLS = {
    "nmos_load_pair": (("M3", "M4"), "o1p o1n cm1 vss"),
    "nmos_stage_pair": (("M5", "M6"), "voutp voutn o1p o1n vss"),
    "pmos_load_pair": (("M7", "M8"), "voutp voutn cm2 vdd vss"),
    "mirror_bank": (("MR", "MT", "MT_LEG0", "MT_LEG1", "MCM", "MCM_LEG0", "MCM_LEG1", "MS_BIAS"),
                    "ibias tail tail_leg0 tail_leg1 cm2 icm_leg0 icm_leg1 startup vdd vss"),
    "trim_logic": (tuple(f"{trim}_{kind}{bit}{end}" for trim in ("MT", "MCM") for bit in (0, 1)
                         for kind, end in (("INV", "P"), ("INV", "N"), ("PASS", ""), ("OFF", ""))),
                   "trim_tail0 trim_tail1 trim_icm0 trim_icm1 tail_leg0 tail_leg1 icm_leg0 icm_leg1 ibias vdd vss"),
    "startup": (("MS_SENSE", "MS_PULL_P", "MS_PULL_N"), "startup cm1 voutp voutn vss"),
    "resistor_bank": (("RFP", "RFN", "RZP", "RZN", "RCM1P", "RCM1N", "RCM2P", "RCM2N"),
                      "voutp voutn vinp vinn o1p o1n zp zn cm1 cm2 vss"),
    "capacitor_bank": (("CFP", "CFN", "CCP", "CCN", "CCM1P", "CCM1N", "CCM2P", "CCM2N"),
                       "vinp vinn voutp voutn o1p o1n zp zn cm1 cm2"),
}


def device_lines(transistors, parts, source):
    """The lines of every device of the filter schematic, by device name, a resistor's segments joined in one text"""
    lines = {}
    for line in netlist(transistors, parts, source).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[0][1:].upper()
        if len(words) > 4 and words[4].lower() == "rppd":
            name = name.rsplit("_", 1)[0]
        lines[name] = f"{lines[name]}\n{line}" if name in lines else line
    return lines


def cell_netlist(cell, transistors, parts, source):
    devices, ports = CELLS[cell]
    lines = device_lines(transistors, parts, source)
    return "\n".join([f"* {cell}, written by generator/cells.py from {source}; do not edit", f".subckt {cell} {ports}",
                      *(lines[name] for name in devices), f".ends {cell}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the schematic of one of the filter's device cells from the "
                                                 "sizing, with its devices exactly as the filter schematic has them.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("sizing", help="sizing file, such as build/sizing/aaf.json")
    parser.add_argument("output", help="netlist to write, such as build/netlist/mirror_bank.spice")
    args = parser.parse_args(argv)
    return write_netlist(args.sizing, args.output,
                         lambda transistors, parts: cell_netlist(args.cell, transistors, parts, args.sizing),
                         f"{args.cell}: wrote {{output}}")


if __name__ == "__main__":
    sys.exit(main())
