"""Predictions of a written sizing"""

import argparse
import json
import math
import numbers
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from amethyst_sizer import measure
from amethyst_sizer.design_input import (CORNERS, ROWS, TEMPERATURES, WIRING_NODES, WIRING_NETS, SizingError,
                                         add_inputs)
from amethyst_sizer.equations import EquationError
from amethyst_sizer.evaluation import Evaluation, compute
from amethyst_sizer.junctions import JunctionError
from amethyst_sizer.measure import cpu_seconds
from amethyst_sizer.model import NMOS, PMOS, Circuit, Conditions, Device, ModelError, Point, Trim
from amethyst_sizer.passives import Capacitor, PassiveError, Resistor
from amethyst_sizer.search import PassiveSet, Sizer
from amethyst_sizer.tables import TableError

SIZING_FORMAT = "amethyst-sizing-1"
POINTS_FORMAT = "amethyst-points-1"
GRID_FORMAT = "amethyst-grid-1"
OUTPUTS = ("aaf_points.json", "aaf_grid.json")
WIRING_FORMAT = "amethyst-wiring-1"
EXTRACTED_FORMAT = "amethyst-extracted-1"
EXTRACTED_OUTPUT = "aaf_extracted.json"
# binding rows, with the two ends of the f3db window apart
BINDING = ("gain_dc", "zin", "noise", "pm_dm", "pm_cm", "f3db_low", "f3db_high", "idd")

AGREEMENT_CORNERS = ("tt", "ss", "ff")
AGREEMENT_SUPPLIES = (3.0, 3.6)
AGREEMENT_CODES = ((0, 0), (3, 3))
AGREEMENT_DEVICES = ("M1", "M3", "M5", "M7", "MR", "MT", "MCM")

# model devices and the passives of the half circuits, by their names in the sizing file
MODEL_DEVICES = {"m1": "M1", "m3": "M3", "m5": "M5", "m7": "M7", "reference": "MR", "startup": "MS_BIAS"}
TWINS = {"M2": "M1", "M4": "M3", "M6": "M5", "M8": "M7"}
TRIMS = {"tail": "MT", "icm": "MCM"}
PASSIVES = {"rf": "Rf", "cf": "Cf", "rz": "Rz", "cc": "Cc", "rcm1": "RCM1", "ccm1": "CCM1", "rcm2": "RCM2",
            "ccm2": "CCM2"}

# a width in the sizing file is rounded to 0.1 nm and a passive's value to six digits
WIDTH_TOLERANCE_UM = 1e-3
VALUE_TOLERANCE = 1e-4


class PredictionError(ValueError):
    pass


# sizing file

def read_sizing(path):
    return measure.read_json(path, "sizing file", SIZING_FORMAT, PredictionError, "write it with make sizing")


def number(entry, key, where, whole=False):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{where} gives {key} = {value!r}, not a positive number")
    if whole and value != int(value):
        raise PredictionError(f"{where} gives {key} = {value!r}, not a whole number")
    return int(value) if whole else float(value)


def table(data, key, name, path):
    entries = data.get(key)
    entry = entries.get(name) if isinstance(entries, dict) else None
    if not isinstance(entry, dict):
        raise PredictionError(f"sizing file {path} has no {key} entry {name}")
    return entry


def transistor(data, name, path):
    """A device of the sizing file, whose W must equal its fingers times its finger width"""
    entry = table(data, "devices", name, path)
    where = f"sizing file {path}, device {name}"
    if entry.get("type") not in (NMOS, PMOS):
        raise PredictionError(f"{where} has type {entry.get('type')!r}, not {NMOS} or {PMOS}")
    device = Device(entry["type"], number(entry, "l_um", where), number(entry, "fingers", where, whole=True),
                    number(entry, "finger_w_um", where))
    width = number(entry, "w_um", where)
    if abs(width - device.w) > WIDTH_TOLERANCE_UM:
        raise PredictionError(f"{where} gives w_um = {width:g}, but its {device.fingers} fingers of "
                              f"{device.finger_width:g} um make {device.w:g} um; edit both together")
    return device


def trim(data, name, path):
    """A trim mirror: the always-on part and legs of one and two units of one finger"""
    base, legs = transistor(data, name, path), [transistor(data, f"{name}_LEG{bit}", path) for bit in (0, 1)]
    for bit, (leg, weight) in enumerate(zip(legs, (1, 2))):
        if (leg.type, leg.l, leg.finger_width) != (base.type, base.l, base.finger_width) \
                or leg.fingers != weight * legs[0].fingers:
            raise PredictionError(f"sizing file {path} gives {name}_LEG{bit} {leg.fingers} fingers of "
                                  f"{leg.finger_width:g} um / {leg.l:g} um, not {weight} units of the "
                                  f"{name} finger of {base.finger_width:g} um / {base.l:g} um")
    return Trim(base, legs[0])


def passive(data, name, kit, path):
    """Kit geometry of a resistor or capacitor, whose value at typ and 27 C must match what the file says"""
    entry = table(data, "passives", name, path)
    where = f"sizing file {path}, passive {name}"
    if entry.get("device") == "rppd":
        item = Resistor(number(entry, "w_um", where), number(entry, "l_um", where),
                        number(entry, "segments", where, whole=True), number(entry, "value_ohm", where))
        value = kit.resistance(item, "typ", 27)
        written = item.value_ohm
    elif entry.get("device") == "cap_cmim":
        item = Capacitor(number(entry, "w_um", where), number(entry, "l_um", where),
                         number(entry, "count", where, whole=True), number(entry, "value_f", where))
        value = kit.capacitance(item, "typ", 27)
        written = item.value_f
    else:
        raise PredictionError(f"{where} has device {entry.get('device')!r}, not rppd or cap_cmim")
    if abs(written / value - 1) > VALUE_TOLERANCE:
        raise PredictionError(f"{where} gives a value of {written:.6g}, but its geometry gives {value:.6g} at "
                              "typ and 27 C; edit the geometry and the value together")
    return item


def circuit_of(data, sizer, path):
    """The sizer's circuit of a sizing file"""
    conditions = data.get("conditions")
    where = f"sizing file {path}, conditions"
    conditions = Conditions(number(conditions, "iref_ua", where) * 1e-6, number(conditions, "rm_eff_ohm", where),
                            number(conditions, "load_pf", where) * 1e-12)
    devices = {field: transistor(data, name, path) for field, name in MODEL_DEVICES.items()}

    # the half circuits take one size for both sides
    for twin, name in TWINS.items():
        if transistor(data, twin, path) != transistor(data, name, path):
            raise PredictionError(f"sizing file {path} sizes {twin} apart from {name}; the model's half circuits "
                                  "take one size for both sides, so edit both together")
    trims = {field: trim(data, name, path) for field, name in TRIMS.items()}
    geometry = {key: passive(data, name, sizer.kit, path) for key, name in PASSIVES.items()}
    return Circuit(devices["m1"], devices["m3"], devices["m5"], devices["m7"], devices["reference"], trims["tail"],
                   trims["icm"], PassiveSet(sizer.kit, geometry), conditions,
                   sizer.gate_resistances(devices["m1"], devices["m3"], devices["m5"], devices["m7"]),
                   sizer.junctions, devices["startup"])


# figures

def evaluate(sizer, circuit, points, need):
    """Every figure of a circuit at some points, with its own Cc, CCM1, CCM2 and Cf"""
    ops = sizer.operating_points(circuit, points)
    evaluation = Evaluation(sizer, circuit, ops)
    evaluation.figures = compute(evaluation.small, ops, need)
    return evaluation


def unwired(circuit):
    """The circuit without the layout's wiring, as the schematic has it"""
    return replace(circuit, wiring={})


def agreement_points(sizer, circuit):
    """Predicted operating point, GBW and noise at the points that the agreement run simulates

    MT and MCM are given whole, the base and the legs that the point's code switches on.
    """
    passive = sizer.limits["passive"]
    points = [Point(c, v, t, a, b, passive[c]) for c in AGREEMENT_CORNERS for v in AGREEMENT_SUPPLIES
              for t in TEMPERATURES for a, b in AGREEMENT_CODES]
    evaluation = evaluate(sizer, circuit, points, ("loops", "corner", "rest"))
    result = []
    for index, op in enumerate(evaluation.ops):
        point = op.point
        devices = {name: {"id_a": op.devices[name].ids, "gm_s": op.devices[name].gm, "gds_s": op.devices[name].gds,
                          "vgs_v": op.devices[name].vgs} for name in AGREEMENT_DEVICES}
        result.append({"corner": point.corner, "passive": point.passive, "vdd": point.vdd,
                       "temperature": point.temperature, "trim_tail": point.trim_tail, "trim_icm": point.trim_icm,
                       "devices": devices, "gbw_hz": float(evaluation.figures["gbw"][index]),
                       "noise_a_rthz": float(evaluation.figures["noise"][index])})
    return result


def grid_rows(evaluation):
    """Every row's predicted figure at every point of an evaluation, in the units of the limits file"""
    figures = {row: evaluation.values(row) for row in ROWS}
    result = []
    for index, point in enumerate(evaluation.points):
        entry = {"corner": point.corner, "passive": point.passive, "vdd": point.vdd, "temperature": point.temperature,
                 "trim_tail": point.trim_tail, "trim_icm": point.trim_icm}
        entry.update({row: float(figures[row][index]) for row in ROWS})
        result.append(entry)
    return result


def write(folder, sizer, circuit, generator, source):
    """aaf_points.json and aaf_grid.json of a circuit without its wiring, which the schematic lacks, and the
    evaluation of the grid"""
    folder, script = Path(folder), generator.replace(".", "/") + ".py"
    schematic = unwired(circuit)
    evaluation = evaluate(sizer, schematic, sizer.points, ("loops", "corner", "rest"))
    points = {"format": POINTS_FORMAT, "generator": generator,
              "about": f"written by {script} from {source}; predictions of the schematic for make agreement; "
                       "do not edit",
              "points": agreement_points(sizer, schematic)}
    grid = {"format": GRID_FORMAT, "generator": generator,
            "about": f"written by {script} from {source}; every row's prediction of the schematic at every grid "
                     "point; do not edit",
            "units": {row: sizer.limits[row]["unit"] for row in ROWS}, "points": grid_rows(evaluation)}
    (folder / OUTPUTS[0]).write_text(json.dumps(points, indent=1, default=float) + "\n")
    (folder / OUTPUTS[1]).write_text(json.dumps(grid, indent=1, default=float) + "\n")
    return evaluation


# extracted wiring

def read_extracted_wiring(path):
    """Total capacitance in pF of every budgeted net of a wiring file, and the node capacitances in F

    The half circuits take one node for both sides of a pair, so the node gets the mean of the two nets.
    """
    data = measure.read_json(path, "wiring file", WIRING_FORMAT, PredictionError,
                             "write it with make wiring after a sign-off run")
    nets = data.get("nets")
    if not isinstance(nets, dict):
        raise PredictionError(f"wiring file {path} has no nets table")
    totals = {}
    for net in WIRING_NETS:
        entry = nets.get(net)
        if not isinstance(entry, dict):
            raise PredictionError(f"wiring file {path} lacks net {net}")
        value = entry.get("total_pf")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise PredictionError(f"wiring file {path} gives {net} total_pf = {value!r}, not a capacitance in pF")
        totals[net] = float(value)
    wiring = {node: sum(totals[net] for net in pair) / len(pair) * 1e-12 for node, pair in WIRING_NODES.items()}
    return totals, wiring


def budget_wiring(data, path):
    """Node capacitances in F of the wiring budget that the sizing file was judged with"""
    table = data.get("wiring_pf")
    if not isinstance(table, dict):
        raise PredictionError(f"sizing file {path} has no wiring_pf table")
    wiring = {}
    for node in WIRING_NODES:
        value = table.get(node)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise PredictionError(f"sizing file {path} gives wiring_pf {node} = {value!r}, not a capacitance in pF")
        wiring[node] = float(value) * 1e-12
    return wiring


def wiring_text(totals, wiring):
    """One line for each node: the capacitance taken and the nets it comes from"""
    lines = []
    for node, pair in WIRING_NODES.items():
        if len(pair) == 1:
            lines.append(f"{node} takes {wiring[node] * 1e12:.5f} pF of {pair[0]}")
        else:
            sides = " and ".join(f"{net} {totals[net]:.5f} pF" for net in pair)
            lines.append(f"{node} takes {wiring[node] * 1e12:.5f} pF, the mean of {sides}")
    return lines


def point_entry(point):
    return {"corner": point.corner, "passive": point.passive, "vdd": point.vdd, "temperature": point.temperature,
            "trim_tail": point.trim_tail, "trim_icm": point.trim_icm}


def binding_rows(sizer, evaluation):
    """Each binding row's worst figure over the grid and its point, with the least and greatest f3db apart"""
    result = {}
    for row in ROWS:
        values = evaluation.values(row)
        mask = evaluation.mask(row)
        missing = np.nonzero(mask & ~np.isfinite(values))[0]
        if len(missing):
            raise PredictionError(f"row {row} has no figure at {evaluation.points[missing[0]].label()}")
        if row == "f3db":
            masked = np.where(mask, values, np.nan)
            ends = (("f3db_low", int(np.nanargmin(masked))), ("f3db_high", int(np.nanargmax(masked))))
        else:
            ends = ((row, evaluation.worst(row).index),)
        for name, index in ends:
            point = evaluation.points[index]
            result[name] = {"worst": float(values[index]), "at": point.label(), "unit": sizer.limits[row]["unit"],
                            "point": point_entry(point)}
    return {name: result[name] for name in BINDING}


def write_extracted(folder, sizer, circuit, budget, totals, wiring, generator, sources):
    """aaf_extracted.json: every binding row's worst over the grid with the extracted wiring and with the budget"""
    script = generator.replace(".", "/") + ".py"
    extracted = binding_rows(sizer, evaluate(sizer, replace(circuit, wiring=wiring), sizer.points,
                                             ("loops", "corner", "rest")))
    budgeted = binding_rows(sizer, evaluate(sizer, replace(circuit, wiring=budget), sizer.points,
                                            ("loops", "corner", "rest")))
    data = {"format": EXTRACTED_FORMAT, "generator": generator,
            "about": f"written by {script} from {sources[0]} and {sources[1]}; the worst of every binding row over "
                     "the grid with the extracted wiring in place of the budget; do not edit",
            "sizing": str(sources[0]), "wiring_file": str(sources[1]),
            "grid_points": len(sizer.points),
            "nets_pf": totals,
            "wiring_pf": {node: value * 1e12 for node, value in wiring.items()},
            "budget_pf": {node: value * 1e12 for node, value in budget.items()},
            "worst": extracted, "worst_with_budget": budgeted}
    (Path(folder) / EXTRACTED_OUTPUT).write_text(json.dumps(data, indent=1) + "\n")
    return extracted, budgeted


def preload(sizer, circuit):
    """Slices of every length that the circuit uses, before the workers fork"""
    devices = [circuit.m1, circuit.m3, circuit.m5, circuit.m7, circuit.reference, circuit.tail.base, circuit.icm.base]
    for device in sorted({(d.type, d.l) for d in devices}):
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                sizer.slices.get(*device, corner, temperature)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predicts every row over the grid and the agreement points "
                                                 "for the sizing file as it stands, without sizing again.")
    parser.add_argument("sizing", help="sizing file, such as build/sizing/aaf.json")
    parser.add_argument("--design", default="design/aaf.toml")
    parser.add_argument("--output", help="folder of the predictions; by default the sizing file's own")
    parser.add_argument("--wiring", help="extracted wiring file, such as build/layout/wiring.json; its nets' "
                                         f"capacitance takes the place of the budget, and only {EXTRACTED_OUTPUT} "
                                         "is written")
    add_inputs(parser)
    args = parser.parse_args(argv)
    started, cpu = time.time(), cpu_seconds()
    output = Path(args.output or Path(args.sizing).parent)
    outputs = (EXTRACTED_OUTPUT,) if args.wiring else OUTPUTS

    # stale predictions must never outlive a failed run
    for name in outputs:
        (output / name).unlink(missing_ok=True)
    try:
        if args.wiring:
            totals, wiring = read_extracted_wiring(args.wiring)
            print(f"predictions: extracted wiring of {args.wiring}, each net's ground and coupling capacitance "
                  "taken to ground")
            for line in wiring_text(totals, wiring):
                print(f"predictions: {line}")
        data = read_sizing(args.sizing)
        budget = budget_wiring(data, args.sizing) if args.wiring else None
        sizer = Sizer.from_arguments(args.design, args)
        circuit = circuit_of(data, sizer, args.sizing)
        preload(sizer, circuit)
        sizer.start()
        try:
            output.mkdir(parents=True, exist_ok=True)
            if args.wiring:
                extracted, budgeted = write_extracted(output, sizer, circuit, budget, totals, wiring,
                                                      "amethyst_sizer.predictions", (args.sizing, args.wiring))
            else:
                write(output, sizer, circuit, "amethyst_sizer.predictions", args.sizing)
        finally:
            sizer.stop()
    except (PredictionError, SizingError, TableError, PassiveError, JunctionError, EquationError,
            ModelError) as error:
        for name in outputs:
            (output / name).unlink(missing_ok=True)
        print(f"predictions: {error}", file=sys.stderr)
        return 1
    if args.wiring:
        for row in BINDING:
            entry, other = extracted[row], budgeted[row]
            print(f"predictions: {row} {entry['worst']:.4g} {entry['unit']} at {entry['at']} with the extracted "
                  f"wiring, {other['worst']:.4g} {other['unit']} at {other['at']} with the budget")
        print(f"predictions: wrote {output / EXTRACTED_OUTPUT} from {args.sizing} and {args.wiring} in "
              f"{time.time() - started:.1f} s wall, {cpu_seconds() - cpu:.1f} s CPU")
        return 0
    print(f"predictions: wrote {output / OUTPUTS[0]} and {output / OUTPUTS[1]} from {args.sizing} in "
          f"{time.time() - started:.1f} s wall, {cpu_seconds() - cpu:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
