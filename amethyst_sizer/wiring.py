"""Extracted wiring capacitance against its budget"""

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from amethyst_sizer import measure

FORMAT = "amethyst-wiring-1"
GROUND_NETS = ("0", "gnd", "vss")
GROUND = "ground"
NEIGHBOURS = 3
REPORTS = ("wiring.md", "wiring.json")

# A resistor of at most 1 ohm joins its two nets into one. Sign-off ties a substrate without a tap to node 0
# with 1 mohm (untied_substrate) and joins ports of one net the same way, so these nets are treated as one.
TIE_OHM = 1.0

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(meg|[fpnumkgt])?", re.I)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


class WiringError(Exception):
    pass


@dataclass
class Extraction:
    cell: str
    capacitors: list
    resistors: list
    nodes: set


@dataclass
class Net:
    name: str
    budget_pf: float
    ground_pf: float = 0.0
    coupling: dict = field(default_factory=lambda: defaultdict(float))
    same_net_pf: float = 0.0
    capacitors: int = 0

    @property
    def coupling_pf(self):
        return sum(self.coupling.values())

    @property
    def total_pf(self):
        return self.ground_pf + self.coupling_pf

    @property
    def margin_pf(self):
        return self.budget_pf - self.total_pf

    @property
    def passed(self):
        return self.total_pf <= self.budget_pf

    def neighbours(self):
        return sorted(self.coupling.items(), key=lambda item: (-item[1], item[0]))[:NEIGHBOURS]


def value(word):
    """A SPICE number with its optional scale suffix, or None"""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    suffix = match.group(1) or ""
    number = float(word[:len(word) - len(suffix)]) * SCALES[suffix.lower()]
    return number if math.isfinite(number) else None


def net_of(node):
    return node.split("__")[0].lower()


def statements(text, path):
    """(line number, words) of each statement, with continuations joined and comment lines dropped"""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not rows:
                raise WiringError(f"{path} line {number} continues no statement")
            rows[-1][1].extend(stripped[1:].split())
        else:
            rows.append((number, stripped.split()))
    return rows


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist {path} not found; sign-off writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise WiringError(f"cannot read extracted netlist {path}: {problem}") from None

    # split the file into its subcircuits
    circuits, current = [], None
    for number, words in statements(text, path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WiringError(f"{path} line {number} opens a .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise WiringError(f"{path} line {number} is a .subckt without a name")
            current = (words[1], [])
        elif keyword == ".ends":
            if current is None:
                raise WiringError(f"{path} line {number} ends no .subckt")
            circuits.append(current)
            current = None
        elif current is not None:
            current[1].append((number, words))
    if current is not None:
        raise WiringError(f"{path} ends inside .subckt {current[0]}, which has no .ends")
    if not circuits:
        raise WiringError(f"{path} has no .subckt")

    # take the cell that the file is named after
    named = [circuit for circuit in circuits if circuit[0].lower() == path.stem.lower()]
    if not named and len(circuits) > 1:
        raise WiringError(f"{path} holds the subcircuits {', '.join(name for name, _ in circuits)} "
                          f"and none is named {path.stem}")
    cell, body = (named or circuits)[0]

    # read the wiring elements and every node that an element touches
    extraction = Extraction(cell, [], [], set())
    for number, words in body:
        letter = words[0][0].lower()
        if letter in "cr":
            if len(words) != 4:
                raise WiringError(f"{path} line {number} is not 'name node node value': {' '.join(words)[:100]}")
            farads_or_ohms = value(words[3])
            if farads_or_ohms is None or farads_or_ohms < 0:
                raise WiringError(f"{path} line {number} has an unreadable value {words[3]!r}: "
                                  f"{' '.join(words)[:100]}")
            kept = extraction.capacitors if letter == "c" else extraction.resistors
            kept.append((words[1], words[2], farads_or_ohms))
            extraction.nodes.update(words[1:3])
        elif letter == "x":
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            extraction.nodes.update(nodes[:-1])
    return extraction


def read_budget(path):
    data = measure.read_toml(path, "design file", WiringError)
    table = data.get("wiring")
    if not isinstance(table, dict):
        raise WiringError(f"design file {path} has no [wiring] table")
    if not table:
        raise WiringError(f"design file {path} [wiring] names no net")
    budget = {}
    for key, entry in table.items():
        if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry) or entry < 0:
            raise WiringError(f"design file {path} [wiring] gives {key} = {entry!r}, not a capacitance in pF")
        if key.lower() in budget:
            raise WiringError(f"design file {path} [wiring] names {key.lower()} twice")
        budget[key.lower()] = float(entry)
    return budget


def groups(extraction, budget):
    """Name of each net after the ties are joined: ground, a budgeted net or the group's first name"""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(a, b):
        parent[root(a)] = root(b)

    for net in GROUND_NETS[1:]:
        join(net, GROUND_NETS[0])
    for a, b, ohms in extraction.resistors:
        if ohms <= TIE_OHM:
            join(net_of(a), net_of(b))
    for node in extraction.nodes:
        root(net_of(node))
    for net in budget:
        root(net)

    # name each group, and refuse a tie between two budgeted nets or one to ground
    members = defaultdict(set)
    for net in parent:
        members[root(net)].add(net)
    names = {}
    for group in members.values():
        claims = sorted(group & set(budget)) + [GROUND] * bool(group & set(GROUND_NETS))
        if len(claims) > 1:
            raise WiringError(f"{' and '.join(claims)} are joined by a resistor of at most {TIE_OHM:g} ohm "
                              "in the netlist, so their wiring cannot be told apart")
        name = claims[0] if claims else min(group)
        names.update((net, name) for net in group)
    return names


def measure_nets(extraction, budget):
    names = groups(extraction, budget)
    nets = {name: Net(name, budget_pf) for name, budget_pf in budget.items()}
    present = {net_of(node) for node in extraction.nodes}
    missing = [name for name in budget if name not in present]
    if missing:
        raise WiringError(f"the budgeted net {', '.join(missing)} has no piece in the netlist of {extraction.cell}")

    # Coupling to another net is counted whole, as if that net were ground, because the sizer models the budget
    # as capacitance to ground. That is exact for a quiet neighbour and more than the load of one moving in
    # phase; a neighbour in antiphase loads a differential signal with up to twice the value.
    for a, b, farads in extraction.capacitors:
        here, there = names[net_of(a)], names[net_of(b)]
        picofarads = farads * 1e12
        if here == there:
            if here in nets:
                nets[here].same_net_pf += picofarads
            continue
        for one, other in ((here, there), (there, here)):
            if one in nets:
                nets[one].capacitors += 1
                if other == GROUND:
                    nets[one].ground_pf += picofarads
                else:
                    nets[one].coupling[other] += picofarads

    lonely = [name for name, net in nets.items() if not net.capacitors]
    if lonely:
        raise WiringError(f"the budgeted net {', '.join(lonely)} has pieces but no wiring capacitor in the netlist "
                          f"of {extraction.cell}, so its capacitance was not extracted")
    return nets


def balance(nets):
    """Total of each side of every differential pair among the nets, and N's difference from P in percent"""
    rows = []
    for name in nets:
        if name.endswith("p") and name[:-1] + "n" in nets:
            positive, negative = nets[name].total_pf, nets[name[:-1] + "n"].total_pf
            rows.append((name, name[:-1] + "n", positive, negative, 100 * (negative - positive) / positive))
    return rows


def neighbour_text(net):
    return ", ".join(f"{name} {picofarads:.5f}" for name, picofarads in net.neighbours()) or "none"


def write_reports(nets, extraction, netlist, design, output):
    output.mkdir(parents=True, exist_ok=True)
    passed = all(net.passed for net in nets.values())

    # machine-readable figures
    figures = {
        "format": FORMAT,
        "netlist": str(netlist),
        "design": str(design),
        "cell": extraction.cell,
        "passed": passed,
        "nets": {name: {"budget_pf": net.budget_pf, "total_pf": net.total_pf, "ground_pf": net.ground_pf,
                        "coupling_pf": net.coupling_pf, "coupling": dict(sorted(net.coupling.items())),
                        "largest_neighbours": [[other, picofarads] for other, picofarads in net.neighbours()],
                        "margin_pf": net.margin_pf, "same_net_pf": net.same_net_pf, "passed": net.passed}
                 for name, net in nets.items()},
        "balance": {f"{first},{second}": difference for first, second, _, _, difference in balance(nets)},
    }
    (output / "wiring.json").write_text(json.dumps(figures, indent=2) + "\n")

    # report for the layout review
    rows = ["| Net | Budget (pF) | To ground (pF) | To other nets (pF) | Total (pF) | Margin (pF) "
            "| Largest neighbours (pF) | Result |",
            "|---|---:|---:|---:|---:|---:|---|---|"]
    for name, net in nets.items():
        rows.append(f"| {name} | {net.budget_pf:.5f} | {net.ground_pf:.5f} | {net.coupling_pf:.5f} "
                    f"| {net.total_pf:.5f} | {net.margin_pf:+.5f} | {neighbour_text(net)} "
                    f"| {'pass' if net.passed else 'FAIL'} |")
    skipped = [f"{net.same_net_pf:.5f} pF on {name}" for name, net in nets.items() if net.same_net_pf]
    text = [f"# Wiring capacitance of {extraction.cell}", "",
            f"The wiring capacitance of each budgeted net is read from the RC extraction in {netlist} and held to "
            f"the [wiring] budget of {design}. The total is the capacitance to ground (vss, node 0 and nets tied "
            "to them) plus the coupling to every other net, counted whole. A net passes when its total is within "
            "its budget.", "", *rows, ""]
    pairs = balance(nets)
    if pairs:
        text += ["The two sides of each differential pair compare as follows. The difference is not gated, because "
                 "the budget holds each side alone.", "",
                 "| Pair | P total (pF) | N total (pF) | N against P |", "|---|---:|---:|---:|"]
        text += [f"| {first}, {second} | {positive:.5f} | {negative:.5f} | {difference:+.1f} % |"
                 for first, second, positive, negative, difference in pairs]
        text += [""]
    if skipped:
        text += ["Capacitors between two pieces of one net are not counted "
                 f"({', '.join(skipped)}).", ""]
    text += ["The check passes." if passed else "The check fails.", ""]
    (output / "wiring.md").write_text("\n".join(text))
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sums the wiring capacitance of each budgeted net in an extracted "
                                                 "netlist and compares it with the [wiring] budget of the design.")
    parser.add_argument("netlist", help="extracted netlist, such as build/signoff/aaf/netlists/aaf.spice")
    parser.add_argument("design", help="design file with a [wiring] table, such as design/aaf.toml")
    parser.add_argument("output", nargs="?", default="build/layout", help="folder for wiring.md and wiring.json")
    args = parser.parse_args(argv)
    output = Path(args.output)

    # remove stale reports before anything can fail
    for name in REPORTS:
        (output / name).unlink(missing_ok=True)

    try:
        print(f"wiring: reading {args.design}")
        budget = read_budget(args.design)
        print(f"wiring: reading {args.netlist}")
        extraction = read_netlist(args.netlist)
        print(f"wiring: {extraction.cell} has {len(extraction.capacitors)} wiring capacitors and "
              f"{len(extraction.resistors)} resistors")
        nets = measure_nets(extraction, budget)
    except WiringError as error:
        print(f"wiring: {error}")
        print("wiring: FAIL")
        return 1

    # judge each net
    for name, net in nets.items():
        verdict = "pass" if net.passed else "FAIL"
        print(f"wiring: {name} {net.total_pf:.5f} pF ({net.ground_pf:.5f} to ground, {net.coupling_pf:.5f} to "
              f"other nets) against {net.budget_pf:.5f} pF, {verdict}")
        if net.same_net_pf:
            print(f"wiring: {name} leaves out {net.same_net_pf:.5f} pF between its own pieces")
    passed = write_reports(nets, extraction, args.netlist, args.design, output)
    print(f"wiring: wrote {output / 'wiring.md'} and {output / 'wiring.json'}")
    for name, net in nets.items():
        if not net.passed:
            print(f"wiring: {name} exceeds its budget: {net.total_pf:.6f} pF against {net.budget_pf:.6f} pF")
    print("wiring: PASS" if passed else "wiring: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
