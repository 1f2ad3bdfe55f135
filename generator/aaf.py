"""Filter schematic in Hdl21"""

import argparse
import io
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from aaf_plain import NMOS, PORTS, write_netlist  # noqa: E402

import hdl21 as h  # noqa: E402
from hdl21.prefix import µ  # noqa: E402
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams, res_module  # noqa: E402
from ihp_hdl21.primitives import CAP_CMIM, HV_NMOS, HV_PMOS  # noqa: E402


# ihp-hdl21's rppd parameters have no bend count, so this class adds b to write b=0 for a straight body
@h.paramclass
class RppdParams:
    w = h.Param(dtype=h.Scalar, desc="Width")
    l = h.Param(dtype=h.Scalar, desc="Length of one straight section")
    b = h.Param(dtype=int, desc="Number of bends", default=0)


RPPD = res_module("rppd", numterminals=3, params=RppdParams)


def size(value):
    """A length in um with its prefix, because ihp-hdl21 writes a bare number as is and ngspice reads metres"""
    return round(value, 4) * µ


class Schematic:
    """The aaf module, with its nets made on first use"""

    def __init__(self):
        self.module = h.Module(name="aaf")
        for port in PORTS:
            self.module.add(h.Port(), name=port)

    def net(self, name):
        found = self.module.get(name)
        return found if found is not None else self.module.add(h.Signal(), name=name)

    def mos(self, name, drain, gate, source, bulk, device):
        primitive = HV_NMOS if device["type"] == NMOS else HV_PMOS
        params = IhpMosHvParams(w=size(device["w"]), l=size(device["l"]), ng=device["fingers"])
        self.module.add(primitive(params)(d=self.net(drain), g=self.net(gate), s=self.net(source),
                                          b=self.net(bulk)), name=name)

    def resistor(self, name, first, second, part):
        """Equal rppd segments in series, each body at vss"""
        nodes = [first] + [f"{name.lower()}_{k}" for k in range(1, part["count"])] + [second]
        params = RppdParams(w=size(part["w"]), l=size(part["l"]), b=0)
        for k in range(part["count"]):
            self.module.add(RPPD(params)(p=self.net(nodes[k]), n=self.net(nodes[k + 1]), b=self.net("vss")),
                            name=f"{name}_{k}")

    def capacitor(self, name, top, bottom, part):
        """Equal cap_cmim units in parallel, top plate first"""
        params = IhpCapParams(w=size(part["w"]), l=size(part["l"]), m=part["count"])
        self.module.add(CAP_CMIM(params)(p=self.net(top), n=self.net(bottom)), name=name)


def build(transistors, parts):
    t, p = transistors, parts
    schematic = Schematic()
    mos = schematic.mos

    # reference and mirrors
    mos("MR", "ibias", "ibias", "vdd", "vdd", t["MR"])
    mos("MT", "tail", "ibias", "vdd", "vdd", t["MT"])
    mos("MT_LEG0", "tail", "tail_leg0", "vdd", "vdd", t["MT_LEG0"])
    mos("MT_LEG1", "tail", "tail_leg1", "vdd", "vdd", t["MT_LEG1"])
    mos("MCM", "cm2", "ibias", "vdd", "vdd", t["MCM"])
    mos("MCM_LEG0", "cm2", "icm_leg0", "vdd", "vdd", t["MCM_LEG0"])
    mos("MCM_LEG1", "cm2", "icm_leg1", "vdd", "vdd", t["MCM_LEG1"])

    # trim switches
    for trim, leg, pin in (("MT", "tail_leg", "trim_tail"), ("MCM", "icm_leg", "trim_icm")):
        for bit in (0, 1):
            low = f"{pin}{bit}_n"
            mos(f"{trim}_INV{bit}P", low, f"{pin}{bit}", "vdd", "vdd", t[f"{trim}_INV{bit}P"])
            mos(f"{trim}_INV{bit}N", low, f"{pin}{bit}", "vss", "vss", t[f"{trim}_INV{bit}N"])
            mos(f"{trim}_PASS{bit}", f"{leg}{bit}", low, "ibias", "vdd", t[f"{trim}_PASS{bit}"])
            mos(f"{trim}_OFF{bit}", f"{leg}{bit}", f"{pin}{bit}", "vdd", "vdd", t[f"{trim}_OFF{bit}"])

    # two-stage OTA
    mos("M1", "o1p", "vinp", "tail", "tail", t["M1"])
    mos("M2", "o1n", "vinn", "tail", "tail", t["M2"])
    mos("M3", "o1p", "cm1", "vss", "vss", t["M3"])
    mos("M4", "o1n", "cm1", "vss", "vss", t["M4"])
    mos("M5", "voutp", "o1p", "vss", "vss", t["M5"])
    mos("M6", "voutn", "o1n", "vss", "vss", t["M6"])
    mos("M7", "voutp", "cm2", "vdd", "vdd", t["M7"])
    mos("M8", "voutn", "cm2", "vdd", "vdd", t["M8"])

    # passives of each side
    for side, other in (("p", "n"), ("n", "p")):
        schematic.resistor(f"RCM1{side.upper()}", f"o1{side}", "cm1", p["RCM1"])
        schematic.capacitor(f"CCM1{side.upper()}", "cm1", f"o1{side}", p["CCM1"])
        schematic.resistor(f"RCM2{side.upper()}", f"vout{side}", "cm2", p["RCM2"])
        schematic.capacitor(f"CCM2{side.upper()}", "cm2", f"vout{side}", p["CCM2"])
        schematic.resistor(f"RZ{side.upper()}", f"o1{side}", f"z{side}", p["Rz"])
        schematic.capacitor(f"CC{side.upper()}", f"z{side}", f"vout{side}", p["Cc"])
        schematic.resistor(f"RF{side.upper()}", f"vout{side}", f"vin{other}", p["Rf"])
        schematic.capacitor(f"CF{side.upper()}", f"vin{other}", f"vout{side}", p["Cf"])

    # start-up path
    mos("MS_BIAS", "startup", "ibias", "vdd", "vdd", t["MS_BIAS"])
    mos("MS_SENSE", "startup", "cm1", "vss", "vss", t["MS_SENSE"])
    mos("MS_PULL_P", "voutp", "startup", "vss", "vss", t["MS_PULL_P"])
    mos("MS_PULL_N", "voutn", "startup", "vss", "vss", t["MS_PULL_N"])
    return schematic.module


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the filter schematic from the sizing with Hdl21.")
    parser.add_argument("sizing", help="sizing file, such as build/sizing/aaf.json")
    parser.add_argument("output", help="netlist to write, such as build/netlist/aaf.spice")
    args = parser.parse_args(argv)

    def text_of(transistors, parts):
        text = io.StringIO()
        text.write(f"* aaf schematic, written by generator/aaf.py with Hdl21 from {args.sizing}; do not edit\n")
        h.netlist(build(transistors, parts), text, fmt="ngspice")
        return text.getvalue()

    return write_netlist(args.sizing, args.output, text_of, "aaf: wrote {output} with Hdl21")


if __name__ == "__main__":
    sys.exit(main())
