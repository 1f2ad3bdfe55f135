"""Sizing file and report of the filter"""

import json
import math
from pathlib import Path

import numpy as np

from amethyst_sizer import predictions
from amethyst_sizer.design_input import CORNERS, ROWS, SUPPLIES, TEMPERATURES, applies
from amethyst_sizer.evaluation import NOISE_BAND, SLOW, format_margin
from amethyst_sizer.model import NMOS, PMOS, Device, Point
from amethyst_sizer.passives import Resistor
from amethyst_sizer.search import snap

FORMAT = "amethyst-sizing-1"
UNPREDICTED = {
    "startup": "judged by the start-up bench; the sizer has no large-signal model",
    "psrr": "a mismatch figure, judged by the Monte Carlo bench",
    "offset": "a mismatch figure, judged by the Monte Carlo bench",
    "area": "a layout figure, read from LVS",
}


def device_entry(device, role, current=None, op=None):
    entry = {"type": device.type, "role": role, "w_um": round(device.w, 4), "l_um": device.l,
             "fingers": device.fingers, "finger_w_um": round(device.finger_width, 4)}
    entry["id_ua"] = round(current * 1e6, 4) if current is not None else 0.0
    if op is not None:
        entry.update(gm_id=round(op.gm / op.ids, 3), gm_us=round(op.gm * 1e6, 3), vgs_v=round(op.vgs, 4),
                     vds_v=round(op.vds, 4), vdsat_v=round(op.vdsat, 4))
    return entry


def passive_entry(item, role):
    if isinstance(item, Resistor):
        return {"device": "rppd", "role": role, "w_um": item.w_um, "l_um": item.l_um, "segments": item.segments,
                "value_ohm": round(item.value_ohm, 3)}
    return {"device": "cap_cmim", "role": role, "w_um": item.w_um, "l_um": item.l_um, "count": item.count,
            "value_f": float(f"{item.value_f:.6g}")}


PASSIVE_ROLES = {
    "rf": ("Rf", "feedback resistor, output to the opposite input"),
    "cf": ("Cf", "feedback capacitor across Rf"),
    "cc": ("Cc", "Miller capacitor"),
    "rz": ("Rz", "nulling resistor in series with Cc"),
    "rcm1": ("RCM1", "first-stage CM feedback resistor"),
    "ccm1": ("CCM1", "bypass of RCM1"),
    "rcm2": ("RCM2", "second-stage CM feedback resistor"),
    "ccm2": ("CCM2", "bypass of RCM2"),
}


def trim_split(trim, code, current):
    """Drain current of the base and of each leg of a trim mirror at a code"""
    total = trim.device(code).fingers
    share = current / total
    return {"base": trim.base.fingers * share, 1: trim.unit.fingers * share if code & 1 else 0.0,
            2: 2 * trim.unit.fingers * share if code & 2 else 0.0}


def sizing(sizer, choice, evaluation, nominal):
    circuit, design = evaluation.circuit, sizer.design
    ops = nominal.devices
    devices = {}
    roles = {"M1": "input pair", "M3": "first-stage load", "M5": "second stage", "M7": "second-stage load"}
    for name, twin, device in (("M1", "M2", circuit.m1), ("M3", "M4", circuit.m3),
                               ("M5", "M6", circuit.m5), ("M7", "M8", circuit.m7)):
        for label in (name, twin):
            devices[label] = device_entry(device, roles[name], ops[name].ids, ops[name])
    devices["MR"] = device_entry(circuit.reference, "reference diode, drain and gate at ibias", ops["MR"].ids, ops["MR"])
    for name, trim, code, role in (("MT", circuit.tail, design.nominal.trim_tail, "tail"),
                                   ("MCM", circuit.icm, design.nominal.trim_icm, "ICM source")):
        split = trim_split(trim, code, ops[name].ids)
        devices[name] = device_entry(trim.base, f"{role}, always on", split["base"])
        unit = trim.unit
        for bit, weight in ((0, 1), (1, 2)):
            leg = Device(unit.type, unit.l, unit.fingers * weight, unit.finger_width)
            devices[f"{name}_LEG{bit}"] = device_entry(leg, f"{role} trim leg of bit {bit}", split[weight])

    # start-up path
    startup, switch = design.devices["MS"], design.devices["MSW"]
    devices["MS_BIAS"] = device_entry(circuit.startup, "start-up sense node pull-up, a leg of the reference mirror",
                                      ops["MS_BIAS"].ids)
    devices["MS_SENSE"] = device_entry(single(NMOS, startup["sense_w"], startup["sense_l"]),
                                       "start-up sense, gate at cm1, holds the sense node low once the first stage conducts",
                                       ops["MS_BIAS"].ids)
    for side in ("P", "N"):
        devices[f"MS_PULL_{side}"] = device_entry(single(NMOS, startup["pull_w"], startup["pull_l"]),
                                                  "start-up pull-down of an output, off once the filter runs", 0.0)

    # trim switches, which carry no DC current
    for name, trim in (("MT", "tail"), ("MCM", "ICM")):
        for bit in (0, 1):
            devices[f"{name}_PASS{bit}"] = device_entry(single(PMOS, switch["pass_w"], switch["pass_l"]),
                                                        f"{trim} leg {bit} gate to ibias when the bit is 1", 0.0)
            devices[f"{name}_OFF{bit}"] = device_entry(single(PMOS, switch["pass_w"], switch["pass_l"]),
                                                       f"{trim} leg {bit} gate to vdd when the bit is 0", 0.0)
            devices[f"{name}_INV{bit}P"] = device_entry(single(PMOS, switch["inverter_p_w"], switch["inverter_l"]),
                                                        f"{trim} bit {bit} inverter", 0.0)
            devices[f"{name}_INV{bit}N"] = device_entry(single(NMOS, switch["inverter_n_w"], switch["inverter_l"]),
                                                        f"{trim} bit {bit} inverter", 0.0)
    passives = {PASSIVE_ROLES[name][0]: passive_entry(item, PASSIVE_ROLES[name][1])
                for name, item in circuit.passives.geometry.items()}
    return devices, passives


def single(kind, width, length):
    return Device(kind, length, 1, snap(width))


def figure_table(figures, index):
    return {
        "a1_db": figures["a1"][index], "a2_db": figures["a2"][index], "gain_dc_db": figures["gain_dc"][index],
        "gbw_mhz": figures["gbw"][index] / 1e6, "pm_dm_deg": figures["pm_dm"][index],
        "pm_cm1_deg": figures["pm_cm1"][index], "pm_cm2_deg": figures["pm_cm2"][index],
        "f3db_mhz": figures["f3db"][index] / 1e6, "zin_ohm": figures["zin"][index],
        "noise_pa": figures["noise"][index] * 1e12, "idd_ma": figures["idd"][index] * 1e3,
    }


def summary(sizer, evaluation):
    rows = {}
    for row in ROWS:
        worst = evaluation.worst(row)
        limit = sizer.limits[row]
        rows[row] = {"limit_min": limit["min"], "limit_max": limit["max"], "unit": limit["unit"],
                     "worst": worst.value, "at": worst.label, "margin": evaluation.row_margin(row)}
    return rows


def point_evaluation(sizer, evaluation, points):
    """Every figure of the schematic, without wiring, at a few extra points"""
    return predictions.evaluate(sizer, predictions.unwired(evaluation.circuit), points,
                                ("loops", "corner", "rest", "injected"))


def trim_table(sizer, evaluation):
    """Output common mode and tail VSD at every pair of trim codes, at the three corners of the lock"""
    corners = (("tt", 3.3, 27), ("ss", 3.0, 125), ("ff", 3.6, -40))
    passive = sizer.limits["passive"]
    points = [Point(c, v, t, a, b, passive[c]) for c, v, t in corners for a in range(4) for b in range(4)]
    ops = sizer.operating_points(evaluation.circuit, points)
    return [(op.point, op.vcm, op.devices["MT"].vds, op.devices["MT"].vds - op.devices["MT"].vdsat) for op in ops]


def trim_reach(sizer, evaluation):
    """Least upward and downward output common-mode reach from the nominal codes over the trim_range row's grid"""
    limits, nominal = sizer.limits, sizer.design.nominal
    codes = [(a, b) for a in range(4) for b in range(4)]
    corners = [(c, v, t) for c in CORNERS for v in SUPPLIES for t in TEMPERATURES
               if applies(limits, "trim_range", Point(c, v, t, nominal.trim_tail, nominal.trim_icm))]
    points = [Point(c, v, t, a, b, limits["passive"][c]) for c, v, t in corners for a, b in codes]
    ops = sizer.operating_points(evaluation.circuit, points)
    worst = None
    for index, (c, v, t) in enumerate(corners):
        levels = {(op.point.trim_tail, op.point.trim_icm): op.vcm for op in ops[index * 16:(index + 1) * 16]}
        middle = levels[nominal.trim_tail, nominal.trim_icm]
        reach = min(max(levels.values()) - middle, middle - min(levels.values()))
        if worst is None or reach < worst[0]:
            worst = (reach, f"{c}/{limits['passive'][c]}, {v:g} V, {t} C")
    return worst


def write_outputs(folder, sizer, choice, evaluation, seconds):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = sizer.design
    nominal = point_evaluation(sizer, evaluation, [design.nominal])
    devices, passives = sizing(sizer, choice, evaluation, nominal.ops[0])
    rows = summary(sizer, evaluation)
    if "trim_range" in sizer.limits["other"]:
        reach, where = trim_reach(sizer, evaluation)
        limit = sizer.limits["trim_range"]
        rows["trim_range"] = {"limit_min": limit["min"], "limit_max": None, "unit": limit["unit"], "worst": reach * 1e3,
                              "at": where, "margin": reach * 1e3 - limit["min"], "stretch": True}
    figures_nominal = figure_table(nominal.figures, 0)
    trims = trim_table(sizer, evaluation)
    circuit = evaluation.circuit
    schematic = predictions.write(folder, sizer, circuit, "amethyst_sizer.sizer", design.path)
    unwired = summary(sizer, schematic)
    data = {
        "format": FORMAT,
        "generator": "amethyst_sizer.sizer",
        "about": f"written by amethyst_sizer/sizer.py from {design.path} and the limits file; do not edit",
        "nominal": {"corner": design.nominal.corner, "vdd": design.nominal.vdd, "temperature": design.nominal.temperature,
                    "trim_tail": design.nominal.trim_tail, "trim_icm": design.nominal.trim_icm},
        "conditions": {"iref_ua": design.iref * 1e6, "rm_eff_ohm": design.rm_eff, "load_pf": design.load * 1e12},
        "devices": devices,
        "passives": passives,
        "trims": {
            "tail": {"base_fingers": circuit.tail.base.fingers, "leg_unit_fingers": circuit.tail.unit.fingers},
            "icm": {"base_fingers": circuit.icm.base.fingers, "leg_unit_fingers": circuit.icm.unit.fingers},
            "finger_current_ua": sizer.finger_current * 1e6,
        },
        "wiring_pf": {node: value * 1e12 for node, value in design.wiring.items()},
        "predicted": {"worst": rows, "worst_without_wiring": unwired, "nominal": {**figures_nominal, "output_cm_v": nominal.ops[0].vcm,
                                                 "tail_vsd_v": nominal.ops[0].devices["MT"].vds,
                                                 "pm_dm_injected_deg": nominal.figures["pm_dm_injected"][0],
                                                 "headroom_mv": {name: value * 1e3 for name, value
                                                                 in nominal.ops[0].headroom().items()}},
                      "least_idd_ma": min(op.idd for op in evaluation.ops) * 1e3},
        "run": seconds,
    }
    (folder / "aaf.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    (folder / "aaf.md").write_text(report(sizer, evaluation, schematic, nominal, rows, unwired, devices, passives, trims,
                                          seconds))


def worst_text(evaluation, row, entry):
    """A row's worst figure, or the f3db window's least and greatest corner"""
    if row != "f3db":
        return f"{entry['worst']:.4g}"
    values = np.where(evaluation.mask(row), evaluation.values(row), np.nan)
    return f"{np.nanmin(values):.3f} to {np.nanmax(values):.3f}"


def report(sizer, evaluation, schematic, nominal, rows, unwired, devices, passives, trims, seconds):
    design, limits = sizer.design, sizer.limits
    kept = {"noise": f"{design.margins['noise_fraction'] * 100:.0f} %",
            "f3db": f"{design.margins['f3db_edge_fraction'] * 100:.0f} % at each edge",
            "pm_dm": f"{design.margins['phase_deg']:.0f} deg", "pm_cm": f"{design.margins['phase_deg']:.0f} deg",
            "gain_dc": f"{design.margins['gain_db']:.1f} dB", "zin": f"{design.margins['zin_fraction'] * 100:.0f} %",
            "idd": f"{design.margins['idd_fraction'] * 100:.0f} %"}
    pairs = ", ".join(f"{limits['passive'][c]} at {c}" for c in CORNERS)
    lines = [
        "# Filter sizing",
        "",
        f"Written by `amethyst_sizer/sizer.py` from `{design.path}` and `signoff/aaf.limits.toml` (`make sizing`). "
        "Do not edit; run `make sizing` again.",
        "",
        f"The grid holds {len(evaluation.points)} points: corners {', '.join(CORNERS)} "
        f"(res and cap {pairs}), "
        f"{', '.join(f'{v:g}' for v in SUPPLIES)} V, {', '.join(str(t) for t in TEMPERATURES)} C and trim codes 0 and 3 of each trim. "
        "Each row is judged at every corner, on its own supplies, temperatures and codes.",
        "",
        "## Rows",
        "",
        "Every row is judged with the wiring capacitance of the design file on its nodes "
        f"({', '.join(f'{node} {value * 1e12:g} pF' for node, value in design.wiring.items())}). "
        "The schematic has no wiring, so its figures are given beside them.",
        "",
        "| Row | Limit | Predicted worst | Where | Margin | Kept | Schematic, without wiring | Where |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row, entry in rows.items():
        limit = " to ".join(f"{v:g}" for v in (entry["limit_min"], entry["limit_max"]) if v is not None)
        sense = "≥ " if entry["limit_max"] is None else ("≤ " if entry["limit_min"] is None else "")
        if row == "trim_range":
            lines.append(f"| {row} (stretch) | ≥ {entry['limit_min']:g} {entry['unit']} | {entry['worst']:.0f} | "
                         f"{entry['at']}, from codes {design.nominal.trim_tail} and {design.nominal.trim_icm} | "
                         f"{entry['margin']:+.0f} {entry['unit']} | not required of the sizing | the same | |")
            continue
        lines.append(f"| {row} | {sense}{limit} {entry['unit']} | {worst_text(evaluation, row, entry)} | {entry['at']} | "
                     f"{format_margin(row, entry['margin'])} | {kept[row]} | "
                     f"{worst_text(schematic, row, unwired[row])} | {unwired[row]['at']} |")
    for name in limits["other"]:
        if name not in rows:
            lines.append(f"| {name} | | not predicted | | | {UNPREDICTED.get(name, 'not predicted')} | | |")

    lines += ["", f"## Nominal point ({design.nominal.label()})", "", "Figures of the schematic, without wiring.", "",
              "| Figure | Value |", "|---|---|"]
    units = {"a1_db": "dB", "a2_db": "dB", "gain_dc_db": "dB", "gbw_mhz": "MHz", "pm_dm_deg": "deg", "pm_cm1_deg": "deg",
             "pm_cm2_deg": "deg", "f3db_mhz": "MHz", "zin_ohm": "ohm", "noise_pa": "pA/rtHz", "idd_ma": "mA"}
    for name, value in figure_table(nominal.figures, 0).items():
        lines.append(f"| {name.rsplit('_', 1)[0]} | {value:.4g} {units[name]} |")

    # noise split at the slow point
    slow = [i for i, p in enumerate(evaluation.points) if p.corner == SLOW["corner"]
            and p.temperature == SLOW["temperature"] and p.trim_tail == SLOW["trim_tail"]]
    index = max(slow, key=lambda i: evaluation.figures["noise"][i])
    split = evaluation.figures["noise_split"]
    total = sum(v[index] for v in split.values())
    lines += ["", f"## Noise by source at {evaluation.points[index].label()}", "",
              f"Per-node input-referred PSD averaged over {NOISE_BAND[0] / 1e6:g} to {NOISE_BAND[1] / 1e6:g} MHz, "
              f"{math.sqrt(total) * 1e12:.2f} pA/rtHz in total. Flicker and gate-resistance noise are counted with each device.",
              "", "| Source | PSD (pA²/Hz) | Share |", "|---|---|---|"]
    for name, value in split.items():
        lines.append(f"| {name} | {value[index] * 1e24:.2f} | {value[index] / total * 100:.1f} % |")

    gbw = evaluation.slow_gbw()
    least = min(evaluation.headroom().items(), key=lambda item: item[1][0])
    gate = max(evaluation.gate_noise().items(), key=lambda item: item[1][0])
    lines += ["", "## Design rules", "", "| Rule | Kept | Predicted | Where |", "|---|---|---|---|",
              f"| GBW at the slow end of the window | ≥ {design.margins['slow_gbw_mhz']:g} MHz | {gbw.value:.0f} MHz | {gbw.label} |",
              f"| VDS - VDSAT of every device | ≥ {design.margins['headroom_v'] * 1e3:.0f} mV | "
              f"{least[1][0] * 1e3:.0f} mV ({least[0]}) | {least[1][1]} |",
              f"| gate-resistance noise of every device | < {design.margins['gate_noise_fraction'] * 100:g} % of channel noise | "
              f"{gate[1][0] * 100:.2f} % ({gate[0]}) | {gate[1][1]} |"]

    lines += ["", "## Headroom", "", "Least VDS minus VDSAT of each device over the grid.", "",
              "| Device | VDS - VDSAT | Where |", "|---|---|---|"]
    for name, (value, label) in evaluation.headroom().items():
        lines.append(f"| {name} | {value * 1e3:.0f} mV | {label} |")
    lines += ["", "## Gate resistance", "", "Greatest gate-resistance noise as a share of the white channel noise.", "",
              "| Device | Share | Where |", "|---|---|---|"]
    for name, (value, label) in evaluation.gate_noise().items():
        lines.append(f"| {name} | {value * 100:.2f} % | {label} |")

    lines += ["", "## Trim codes", "", "Output common mode and tail VSD at every pair of codes.", "",
              "| Corner | Tail code | ICM code | Output CM (V) | Tail VSD (V) | Tail VSD - VDSAT (mV) |", "|---|---|---|---|---|---|"]
    for point, vcm, vsd, spare in trims:
        lines.append(f"| {point.corner}, {point.vdd:g} V, {point.temperature} C | {point.trim_tail} | {point.trim_icm} | "
                     f"{vcm:.3f} | {vsd:.3f} | {spare * 1e3:.0f} |")

    lines += ["", "## Devices", "", "Drain currents at the nominal point.", "",
              "| Device | Type | W (µm) | L (µm) | Fingers | Finger (µm) | ID (µA) |", "|---|---|---|---|---|---|---|"]
    for name, entry in devices.items():
        lines.append(f"| {name} | {entry['type']} | {entry['w_um']:g} | {entry['l_um']:g} | {entry['fingers']} | "
                     f"{entry['finger_w_um']:g} | {entry['id_ua']:.1f} |")
    lines += ["", "| Passive | Device | W (µm) | L (µm) | Count | Value at typ, 27 C |", "|---|---|---|---|---|---|"]
    for name, entry in passives.items():
        count = entry.get("segments", entry.get("count"))
        value = f"{entry['value_ohm']:.1f} ohm" if "value_ohm" in entry else f"{entry['value_f'] * 1e12:.4f} pF"
        lines.append(f"| {name} | {entry['device']} | {entry['w_um']:g} | {entry['l_um']:g} | {count} | {value} |")

    lines += ["", "## Run", "",
              f"{seconds['wall_s']:.1f} s wall and {seconds['cpu_s']:.1f} s CPU on {seconds['workers']} workers "
              f"({seconds['cores']} cores).", ""]
    return "\n".join(lines)
