"""Extracted-wiring predictions against the extracted top"""

import argparse
import csv
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

from amethyst_sizer import measure
from amethyst_sizer.agreement import AgreementError, read_pending
from amethyst_sizer.design_input import WIRING_NODES
from amethyst_sizer.predictions import EXTRACTED_FORMAT, SIZING_FORMAT

PREFIX = "agreement:extracted:"
REPORT = "extracted_agreement.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "layout"
COMMAND = ("python -m amethyst_sizer.extracted build/signoff/aaf/spec/values.csv build/sizing/aaf_extracted.json "
           "signoff/pending build/layout")


class ExtractedError(Exception):
    pass


@dataclass(frozen=True)
class Band:
    limit: float
    relative: bool
    unit: str = ""

    def __str__(self):
        return f"{self.limit * 100:g} %" if self.relative else f"{self.limit:g} {self.unit}"

    def format(self, difference):
        if not math.isfinite(difference):
            return f"{difference}"
        return f"{difference * 100:+.1f} %" if self.relative else f"{difference:+.2f} {self.unit}"


# sign-off row, unit, the worst end and the band of each binding row
ROWS = {
    "gain_dc": ("gain_dc", "dB", min, Band(1.0, False, "dB")),
    "zin": ("zin", "ohm", max, Band(0.10, True)),
    "noise": ("noise", "pA/rtHz", max, Band(0.10, True)),
    "pm_dm": ("pm_dm", "deg", min, Band(3.0, False, "deg")),
    "pm_cm": ("pm_cm", "deg", min, Band(3.0, False, "deg")),
    "f3db_low": ("f3db", "MHz", min, Band(0.10, True)),
    "f3db_high": ("f3db", "MHz", max, Band(0.10, True)),
    "idd": ("idd", "mA", max, Band(0.10, True)),
}


@dataclass(frozen=True)
class Figure:
    value: float
    where: str


@dataclass
class Comparison:
    row: str
    extracted: Figure
    predicted: Figure
    budget: Figure
    difference: float
    within: bool

    @property
    def name(self):
        return PREFIX + self.row

    @property
    def band(self):
        return ROWS[self.row][3]

    @property
    def unit(self):
        return ROWS[self.row][1]

    def values(self):
        return (f"predicted {self.predicted.value:.4g} {self.unit} at {self.predicted.where}, sign-off "
                f"{self.extracted.value:.4g} {self.unit} at {self.extracted.where}")


def compare(predicted, extracted, band):
    """Difference of a prediction from the sign-off figure, relative or in the row's unit, and whether it is in band"""
    if band.relative:
        difference = predicted / extracted - 1 if extracted else math.inf
    else:
        difference = predicted - extracted
    return difference, abs(difference) <= band.limit


def finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


# inputs

def read_values(path):
    """Layout figures of the binding rows in a sign-off values.csv, as {row: [Figure]}"""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise ExtractedError(f"values file {path} not found; signoff run signoff/aaf.toml writes it") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ExtractedError(f"values file {path} cannot be read: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ExtractedError(f"values file {path} does not begin with the header {','.join(HEADER)}")

    wanted = {row: unit for row, unit, _, _ in ROWS.values()}
    figures = {row: [] for row in wanted}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise ExtractedError(f"values file {path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if row not in wanted or netlist != NETLIST:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ExtractedError(f"values file {path} line {number} gives {row} the value {text!r}")
        if unit != wanted[row]:
            raise ExtractedError(f"values file {path} line {number} gives {row} in {unit!r}, not {wanted[row]}")
        figures[row].append(Figure(value, where))
    for row, items in figures.items():
        if not items:
            raise ExtractedError(f"values file {path} has no {NETLIST} figure of row {row}")
    return figures


def extracted_worst(figures):
    """The worst sign-off figure of each binding row, the first of equal ones"""
    return {name: pick(figures[row], key=lambda item: item.value) for name, (row, _, pick, _) in ROWS.items()}


def rows_of(table, where):
    """Figures of a worst table of the predictions file, checked"""
    if not isinstance(table, dict):
        raise ExtractedError(f"{where} is missing")
    result = {}
    for name, (_, unit, _, _) in ROWS.items():
        entry = table.get(name)
        if not isinstance(entry, dict) or not finite(entry.get("worst")) or not isinstance(entry.get("at"), str):
            raise ExtractedError(f"{where} gives {name} no numeric worst and point")
        if entry.get("unit") != unit:
            raise ExtractedError(f"{where} gives {name} in {entry.get('unit')!r}, not {unit}")
        result[name] = Figure(float(entry["worst"]), entry["at"])
    return result


def read_predictions(path):
    """Worst rows with the extracted wiring and with the budget, and the wiring of a predictions file"""
    data = measure.read_json(path, "predictions file", EXTRACTED_FORMAT, ExtractedError,
                             "write it with make predictions-extracted")
    predicted = rows_of(data.get("worst"), f"predictions file {path}, worst")
    budgeted = rows_of(data.get("worst_with_budget"), f"predictions file {path}, worst_with_budget")
    nets = data.get("nets_pf")
    wiring = {}
    for key in ("wiring_pf", "budget_pf"):
        table = data.get(key)
        if not isinstance(table, dict) or not all(finite(table.get(node)) for node in WIRING_NODES):
            raise ExtractedError(f"predictions file {path} gives no {key} of every node")
        wiring[key] = table
    if not isinstance(nets, dict) or not all(finite(nets.get(net)) for pair in WIRING_NODES.values() for net in pair):
        raise ExtractedError(f"predictions file {path} gives no nets_pf of every net")
    grid = data.get("grid_points")
    return predicted, budgeted, {"nets": nets, **wiring, "grid_points": grid if finite(grid) else None}


def f3db_end(entry):
    """The end of the f3db window that a sizing file's worst f3db lies at, the one nearer its edge"""
    low, high, worst = entry.get("limit_min"), entry.get("limit_max"), entry.get("worst")
    if not (finite(low) and finite(high) and finite(worst)) or low <= 0 or high <= 0:
        return None
    return "f3db_low" if worst / low - 1 <= 1 - worst / high else "f3db_high"


def read_budget(path, budgeted):
    """Worst rows of the sizing file, predicted with the budget, and the rows it lacks from the predictions file

    The sizing file gives only the f3db end nearer its edge, so the other end comes from the predictions file.
    """
    data = measure.read_json(path, "sizing file", SIZING_FORMAT, ExtractedError, "write it with make sizing")
    table = data.get("predicted", {}).get("worst") if isinstance(data.get("predicted"), dict) else None
    if not isinstance(table, dict):
        raise ExtractedError(f"sizing file {path} has no predicted.worst")
    result, borrowed = {}, []
    for name, (row, unit, _, _) in ROWS.items():
        entry = table.get(row)
        if not isinstance(entry, dict) or not finite(entry.get("worst")) or not isinstance(entry.get("at"), str):
            raise ExtractedError(f"sizing file {path} gives {row} no numeric worst and point in predicted.worst")
        if entry.get("unit") != unit:
            raise ExtractedError(f"sizing file {path} gives {row} in {entry.get('unit')!r}, not {unit}")
        if row == "f3db":
            end = f3db_end(entry)
            if end is None:
                raise ExtractedError(f"sizing file {path} gives f3db no window of two positive edges")
            if end != name:
                result[name] = budgeted[name]
                borrowed.append(name)
                continue
        result[name] = Figure(float(entry["worst"]), entry["at"])
    return result, borrowed


# judging

def comparisons(extracted, predicted, budget):
    result = []
    for name, (_, _, _, band) in ROWS.items():
        difference, within = compare(predicted[name].value, extracted[name].value, band)
        result.append(Comparison(name, extracted[name], predicted[name], budget[name], difference, within))
    return result


def judge(results, pending, pending_path):
    """Print every miss, then the rows that the pending list lacks or holds in vain; true when there are none"""
    misses = [item for item in results if not item.within]
    for item in misses:
        print(f"extracted: miss {item.row}: {item.values()}, {item.band.format(item.difference)} outside "
              f"±{item.band}")
    missed = {item.name for item in misses}
    listed = {key for key in pending if key.startswith(PREFIX)}
    for item in misses:
        if item.name in listed:
            print(f"extracted: {item.name} is listed in {pending_path}: {pending[item.name]}")
        else:
            print(f"extracted: FAIL {item.name} misses and is not listed in {pending_path}; its row would read "
                  f"'{item.name}  {item.values()}'")
    for name in sorted(listed - missed):
        print(f"extracted: FAIL {name} is listed in {pending_path} but no longer misses; remove the row")
    print(f"extracted: {len(results)} rows compared, {len(misses)} misses, {len(missed & listed)} of them listed")
    return missed == listed


# report

def write_report(path, results, wiring, borrowed, listed, sources):
    grid = wiring["grid_points"]
    lines = [
        "# Extracted-wiring agreement",
        "",
        f"This file is generated by `{COMMAND}` (`make extracted-agreement`) from `{sources[0]}`, `{sources[1]}` "
        f"and `{sources[2]}`. Do not edit it.",
        "",
        "The sizer predicts the filter's sizing with the wiring capacitance extracted from the laid-out top cell in "
        "place of the design's wiring budget. Each binding row's worst prediction over the sizer's grid"
        f"{f' of {grid:g} points' if grid else ''} is compared with the worst layout figure of the sign-off run. "
        "The sizer's grid holds the sf and fs corners, which sign-off does not simulate, so the two worst figures "
        "can lie at different points. A relative difference is the prediction over the sign-off figure, less one. "
        "A row misses when its difference lies outside its band.",
        "",
        "## Wiring",
        "",
        "Each net's extracted capacitance, to ground and to other nets together, is taken to ground. The half "
        "circuits have one node for both sides of a pair, so that node takes the mean of its two nets.",
        "",
        "| Node | Nets, extracted (pF) | Taken (pF) | Budget (pF) |",
        "|---|---|---|---|",
    ]
    for node, pair in WIRING_NODES.items():
        nets = ", ".join(f"{net} {wiring['nets'][net]:.5f}" for net in pair)
        lines.append(f"| {node} | {nets} | {wiring['wiring_pf'][node]:.5f} | {wiring['budget_pf'][node]:.5f} |")

    lines += [
        "",
        "## Rows",
        "",
        "| Row | Band | Sign-off, extracted | Point | Predicted, budget | Point | Predicted, extracted wiring | Point "
        "| Difference | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in results:
        verdict = "pass" if item.within else ("miss, listed" if item.name in listed else "miss")
        figures = [f"{figure.value:.4g} {item.unit} | {figure.where}"
                   for figure in (item.extracted, item.budget, item.predicted)]
        lines.append(f"| {item.row} | ±{item.band} | {' | '.join(figures)} | {item.band.format(item.difference)} | "
                     f"{verdict} |")
    if borrowed:
        lines += ["", f"The sizing file gives only the f3db end nearer its edge, so the budget figure of "
                      f"{' and '.join(borrowed)} comes from the predictions file."]
    misses = [item for item in results if not item.within and item.name in listed]
    if misses:
        lines += ["", "## Listed misses", "", "| Row | Reason |", "|---|---|"]
        lines += [f"| `{item.name}` | {listed[item.name]} |" for item in misses]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the sizer's worst predictions with the extracted wiring "
                                                 "against the worst layout figures of a sign-off run.")
    parser.add_argument("values", help="sign-off figures, such as build/signoff/aaf/spec/values.csv")
    parser.add_argument("predictions", help="extracted-wiring predictions, such as build/sizing/aaf_extracted.json")
    parser.add_argument("pending", help="pending list, such as signoff/pending")
    parser.add_argument("output", help=f"folder of {REPORT}, such as build/layout")
    parser.add_argument("--sizing", help="sizing file with the budget's predictions; by default aaf.json beside "
                                         "the predictions")
    args = parser.parse_args(argv)
    output = Path(args.output)
    sizing = Path(args.sizing) if args.sizing else Path(args.predictions).with_name("aaf.json")

    # remove a stale report before anything can fail
    (output / REPORT).unlink(missing_ok=True)
    try:
        print(f"extracted: reading {args.values}")
        extracted = extracted_worst(read_values(args.values))
        print(f"extracted: reading {args.predictions}")
        predicted, budgeted, wiring = read_predictions(args.predictions)
        print(f"extracted: reading {sizing}")
        budget, borrowed = read_budget(sizing, budgeted)
        pending = read_pending(args.pending)
    except (ExtractedError, AgreementError) as error:
        print(f"extracted: {error}")
        print("extracted: FAIL")
        return 1

    # compare worst with worst
    results = comparisons(extracted, predicted, budget)
    for item in results:
        verdict = "pass" if item.within else "miss"
        print(f"extracted: {item.row} {item.values()}; {item.budget.value:.4g} {item.unit} with the budget; "
              f"{item.band.format(item.difference)} against ±{item.band}, {verdict}")
    output.mkdir(parents=True, exist_ok=True)
    listed = {key: reason for key, reason in pending.items() if key.startswith(PREFIX)}
    write_report(output / REPORT, results, wiring, borrowed, listed, (args.values, args.predictions, sizing))
    print(f"extracted: wrote {output / REPORT}")

    # judge against the pending list
    passed = judge(results, pending, args.pending)
    print("extracted: PASS" if passed else "extracted: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
