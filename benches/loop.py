"""Loop gain of the filter at its three cuts"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from amethyst_sizer.spice import logical_lines, printed

PORTS = ("vdd", "vss", "vinp", "vinn", "voutp", "voutn", "ibias", "trim_tail0", "trim_tail1", "trim_icm0", "trim_icm1")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# each cut moves the gates of one device type on one net to a new net, which becomes a port of the subcircuit
CUTS = {"vinp": PMOS, "vinn": PMOS, "cm1": NMOS, "cm2": PMOS}
LOOPS = {"dm": (("vinp", 0.5), ("vinn", -0.5)), "cm1": (("cm1", 1.0),), "cm2": (("cm2", 1.0),)}
SWEEP = (1e3, 1e10, 10)
GAIN_FREQUENCY = 1e3
SPOT_FREQUENCY = 5.6e6
MATCH = 0.01
RS, LOAD, IREF = 250.0, 1e-12, 20e-6
SIZING = Path("build/sizing/aaf.json")
SCHEMATIC = Path("build/netlist/aaf.spice")
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SetupError(Exception):
    """A bench that cannot be set up or run, which is never a circuit result"""


# netlists

def quantity(text):
    match = QUANTITY.fullmatch(text.strip("'\""))
    if match is None:
        raise SetupError(f"loop: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subcircuit(lines, name="aaf"):
    """Index of the .subckt line of a subcircuit and of its .ends"""
    start = next((k for k, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == name), None)
    if start is None:
        raise SetupError(f"loop: the netlist holds no subckt {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1]
                and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SetupError(f"loop: subckt {name} has no .ends")
    return start, end


def transistor(line):
    """Nets, model and parameters of a kit MOS instance line, or None for any other line"""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6 or positional[5].lower() not in (NMOS, PMOS):
        return None
    params = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        params[key.lower()] = value
    return positional[1:5], positional[5].lower(), params


def on_net(net, name):
    """Whether a net is the named net or one of its extracted pieces (NET__n)"""
    net = net.lower()
    return net == name or net.startswith(name + "__")


def gates_on(lines, start, end, name, model):
    """Line numbers, summed fingers (ng times m) and summed width in m of the devices with their gate on a net"""
    found, fingers, width = [], 0.0, 0.0
    for k in range(start + 1, end):
        parsed = transistor(lines[k])
        if parsed is None:
            continue
        nets, kind, params = parsed
        if kind == model and on_net(nets[1], name):
            multiple = quantity(params.get("m", "1"))
            found.append(k)
            fingers += quantity(params.get("ng", "1")) * multiple
            width += quantity(params["w"]) * multiple
    return found, fingers, width


def cut(text, schematic):
    """The netlist with each cut's gates moved to net cut_NET, and the cut and network nets as extra ports

    The finger count and total width on each cut net must match the schematic within 1 %.
    """
    lines = logical_lines(text)
    start, end = subcircuit(lines)
    reference = logical_lines(schematic)
    reference_start, reference_end = subcircuit(reference)
    ports = lines[start].split()[2:]
    if [port.lower() for port in ports] != list(PORTS):
        raise SetupError(f"loop: subckt aaf has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    for name, model in CUTS.items():
        found, fingers, width = gates_on(lines, start, end, name, model)
        _, expected_fingers, expected_width = gates_on(reference, reference_start, reference_end, name, model)
        if not found:
            raise SetupError(f"loop: no {model} has its gate on {name}, so the {name} cut finds no device")
        if expected_fingers == 0:
            raise SetupError(f"loop: the schematic has no {model} with its gate on {name}")
        for figure, value, expected in (("fingers", fingers, expected_fingers), ("width", width, expected_width)):
            if abs(value / expected - 1) > MATCH:
                raise SetupError(f"loop: the {name} cut finds {figure} of {value:.6g} against {expected:.6g} "
                                 f"in the schematic, more than {MATCH:.0%} apart")
        print(f"loop: cut {name} moves {len(found)} {model} gates, {fingers:g} fingers and {width * 1e6:.4g} um")
        for k in found:
            tokens = lines[k].split()
            positional = [index for index, token in enumerate(tokens) if "=" not in token]
            tokens[positional[2]] = f"cut_{name}"
            lines[k] = " ".join(tokens)
    lines[start] = " ".join(lines[start].split()[:2] + list(PORTS) + [f"cut_{name}" for name in CUTS]
                            + [name for name in CUTS if name not in PORTS])
    return "\n".join(lines) + "\n"


# testbench

def deck(header, netlist, vdd, tail, icm, vcm):
    """Testbench of the cut filter, with Tian probes at every cut and every AC source at zero"""
    bits = {"trim_tail0": tail & 1, "trim_tail1": tail >> 1 & 1, "trim_icm0": icm & 1, "trim_icm1": icm >> 1 & 1}
    extra = [f"cut_{name}" for name in CUTS] + [name for name in CUTS if name not in PORTS]
    lines = ["* loop gain of the filter", f".include {header}", f".include {netlist}", ".option num_threads=1",
             f"vdd vdd 0 {vdd}", f"iref ibias 0 {IREF}"]
    lines += [f"v{pin} {pin} 0 {vdd if bit else 0}" for pin, bit in bits.items()]
    lines += [f"xdut {' '.join(PORTS).replace('vss', '0', 1)} {' '.join(extra)} aaf",
              f"rsp vinp sp {RS}", "csp sp 0 1", f"rsn vinn sn {RS}", "csn sn 0 1",
              f"clp voutp 0 {LOAD}", f"cln voutn 0 {LOAD}"]

    # probes: a 0 V source from the gate side to the network side and a 0 A source into the network side
    for name in CUTS:
        lines += [f"vprobe_{name} cut_{name} {name} dc 0 ac 0", f"iprobe_{name} 0 {name} dc 0 ac 0"]
    lines.append(f".nodeset v(voutp)={vcm:.4f} v(voutn)={vcm:.4f} v(vinp)={vcm:.4f} v(vinn)={vcm:.4f}")

    control = [".control", "set wr_singlescale wr_vecnames", "op", "let idd = -i(vdd)", "let outp = v(voutp)",
               "let outn = v(voutn)", "print idd outp outn"]
    sweep = f"ac dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}"
    for loop, sides in LOOPS.items():
        control += [f"alter vprobe_{name} ac = {amplitude}" for name, amplitude in sides]
        control += [sweep, f"wrdata {loop}_voltage.txt " + " ".join(f"v({name}) v(cut_{name})" for name, _ in sides)
                    + (" v(voutp) v(voutn)" if loop == "dm" else "")]
        if loop == "dm":
            control += [f"ac lin 1 {SPOT_FREQUENCY:g} {SPOT_FREQUENCY:g}",
                        "wrdata dm_spot.txt v(voutp) v(voutn) v(cut_vinp) v(cut_vinn)"]
        control += [f"alter vprobe_{name} ac = 0" for name, _ in sides]
        control += [f"alter iprobe_{name} ac = {amplitude}" for name, amplitude in sides]
        control += [sweep, f"wrdata {loop}_current.txt " + " ".join(f"i(vprobe_{name})" for name, _ in sides)]
        control += [f"alter iprobe_{name} ac = 0" for name, _ in sides]
    return "\n".join(lines + control + [".endc", ".end", ""])


def columns(path, count):
    """Frequency and complex columns of a wrdata file written with wr_singlescale"""
    if not path.is_file():
        raise SetupError(f"loop: ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SetupError(f"loop: {path.name} is garbled: {error}") from None
    if data.shape[1] != 1 + 2 * count or not np.all(np.isfinite(data)):
        raise SetupError(f"loop: {path.name} holds {data.shape[1]} columns, not {1 + 2 * count}, or a value that is not finite")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def return_ratio(folder, loop):
    """Return ratio of a loop from its Tian runs, the sides of a differential cut taken apart

    The voltage run reads Tv = -v(network)/v(gate) and the current run Ti = -(1 + i)/i, where i is the
    probe source's current from the gate side to the network side, and T = (Tv·Ti - 1)/(Tv + Ti + 2).
    """
    sides = LOOPS[loop]
    signs = np.sign([amplitude for _, amplitude in sides])
    frequency, voltages = columns(folder / f"{loop}_voltage.txt", 2 * len(sides) + (2 if loop == "dm" else 0))
    check, currents = columns(folder / f"{loop}_current.txt", len(sides))
    if not np.array_equal(frequency, check):
        raise SetupError(f"loop: the two probe runs of {loop} differ in frequency")
    network = voltages[:, 0:2 * len(sides):2] @ signs
    gate = voltages[:, 1:2 * len(sides):2] @ signs
    probe = currents @ signs
    voltage_ratio = -network / gate
    current_ratio = -(1 + probe) / probe
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2), voltages


def decibels(magnitude):
    """A magnitude in dB, with a floor of -300 dB so that a loop of no gain still prints a number"""
    return 20 * math.log10(max(magnitude, 1e-15))


def margin(frequency, loop):
    """Phase margin in degrees and crossover in Hz, or a margin of 0 with the reason the loop has none"""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        return 0.0, math.nan, f"loop gain starts at {decibels(magnitude[0]):.1f} dB, under 0 dB"
    if abs(phase[0]) > 90:
        return 0.0, math.nan, f"loop gain starts at {phase[0]:.0f} degrees, which is positive feedback"
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        return 0.0, math.nan, f"loop gain does not cross 0 dB below {frequency[-1]:.3g} Hz"
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]), crossover, ""


def alive_reason(values, vdd, least_idd):
    """Why the operating point is dead, or an empty string"""
    if values["idd"] < least_idd / 2:
        return f"the supply carries {values['idd'] * 1e3:.3f} mA, under half the {least_idd * 1e3:.3f} mA that the sizing predicts"
    for name in ("outp", "outn"):
        if values[name] > vdd - 0.5:
            return f"output {name} sits at {values[name]:.3f} V, within 0.5 V of vdd"
    return ""


def figures(folder, log, vdd, least_idd):
    """Every printed figure of one run, in the order the bench prints them"""
    values = printed(log)
    for name in ("idd", "outp", "outn"):
        if name not in values:
            raise SetupError(f"loop: ngspice printed no {name}")
    reason = alive_reason(values, vdd, least_idd)
    if reason:
        result = {"alive": 0, "gain_dc_db": 0.0, "pm_dm_deg": 0.0, "pm_cm1_deg": 0.0, "pm_cm2_deg": 0.0, "pm_cm_deg": 0.0}
        return result, [f"loop: dead operating point, {reason}"]
    result, notes = {"alive": 1}, []

    # OTA gain from the gates, with the filter network as its load
    frequency, _, voltages = return_ratio(folder, "dm")
    output = voltages[:, 4] - voltages[:, 5]
    gate = voltages[:, 1] - voltages[:, 3]
    index = int(np.argmin(np.abs(np.log(frequency / GAIN_FREQUENCY))))
    if abs(frequency[index] / GAIN_FREQUENCY - 1) > 1e-6:
        raise SetupError(f"loop: the sweep holds no point at {GAIN_FREQUENCY:g} Hz")
    result["gain_dc_db"] = 20 * math.log10(abs(output[index] / gate[index]))
    _, spot = columns(folder / "dm_spot.txt", 4)
    result["gbw_mhz"] = SPOT_FREQUENCY * abs((spot[0, 0] - spot[0, 1]) / (spot[0, 2] - spot[0, 3])) / 1e6

    # margins
    for loop in LOOPS:
        frequency, ratio, _ = return_ratio(folder, loop)
        degrees, crossover, why = margin(frequency, ratio)
        result[f"loop_{loop}_db"] = decibels(abs(ratio[0]))
        result[f"pm_{loop}_deg"] = degrees
        if loop == "dm":
            result["ugf_mhz"] = crossover / 1e6 if math.isfinite(crossover) else 0.0
        if why:
            notes.append(f"loop: pm_{loop} is 0 because the {loop} {why}")
    result["pm_cm_deg"] = cm_margin(result["pm_cm1_deg"], result["pm_cm2_deg"])
    return result, notes


def cm_margin(first, second):
    """The pm_cm row's figure, the smaller margin of the two CM loops"""
    return min(first, second)


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SetupError(f"loop: {name} is not set; the bench runs under signoff")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), Path(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        tail, icm = int(environment("SIGNOFF_TRIM_TAIL")), int(environment("SIGNOFF_TRIM_ICM"))
        for path in (netlist, SIZING, SCHEMATIC):
            if not path.is_file():
                raise SetupError(f"loop: {path} not found")
        sizing = json.loads(SIZING.read_text())
        nominal = sizing["predicted"]["nominal"]
        vcm = nominal["output_cm_v"] - sizing["nominal"]["vdd"] + vdd
        least_idd = sizing["predicted"]["least_idd_ma"] * 1e-3

        # cut, write and run
        (folder / "cut.spice").write_text(cut(netlist.read_text(), SCHEMATIC.read_text()))
        (folder / "loop.sp").write_text(deck(header, folder / "cut.spice", vdd, tail, icm, vcm))
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        (folder / "loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise SetupError(f"loop: ngspice exited {run.returncode}; see {folder / 'loop.log'}")
        result, notes = figures(folder, run.stdout, vdd, least_idd)
    except (SetupError, KeyError, ValueError, OSError, json.JSONDecodeError) as error:
        print(error if isinstance(error, SetupError) else f"loop: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
