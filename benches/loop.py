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
# A wire resistor is shorted under WIRE_BOUND, because 3 ohm in series with each terminal of the schematic's
# devices already moves a margin by 0.6 degrees. Resistors from MESH_BOUND up (well ties, and the 1e15 ohm
# ties of floating nets to ground) are kept as they are and left out of the meshes, so that a floating net
# keeps its own node and its coupling capacitors stay in series.
WIRE_BOUND = 1.0
MESH_BOUND = 1e5
TREE_PORTS = 12
SERIES = 1e-3
LEAST_CONDUCTANCE = 1e-12
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}
SIZING = Path("build/sizing/aaf.json")
NODE_LINE = re.compile(r"(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
NODESET_LINE = 8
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


# reduction

def resistor(line):
    """Nodes and value in ohm of an R line"""
    tokens = line.split()
    value = tokens[3] if len(tokens) >= 4 else ""
    if value.lower().startswith("r="):
        value = value[2:]
    try:
        return tokens[1].lower(), tokens[2].lower(), quantity(value)
    except (SetupError, IndexError):
        raise SetupError(f"loop: the reduction cannot read the resistor line {line.strip()!r}") from None


def capacitance(line):
    """Nodes and value in farad of a C line"""
    tokens = line.split()
    value = tokens[3] if len(tokens) >= 4 else ""
    if value.lower().startswith("c="):
        value = value[2:]
    try:
        return tokens[1].lower(), tokens[2].lower(), quantity(value)
    except (SetupError, IndexError):
        raise SetupError(f"loop: the reduction cannot read the capacitor line {line.strip()!r}") from None


def node_positions(line):
    """Positions of the node tokens of an element line inside the subcircuit"""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = [k for k, token in enumerate(tokens) if "=" not in token]
        return positional[1:-1]
    if kind in NODE_COUNTS and len(tokens) > NODE_COUNTS[kind]:
        return list(range(1, 1 + NODE_COUNTS[kind]))
    raise SetupError(f"loop: the reduction cannot read the line {line.strip()!r}")


def merged_names(resistors, fixed, shorting):
    """The net each node becomes once the chosen resistors are shorted, and the indices of those shorted

    Two groups that each hold a fixed name (a port or ground) are never joined, so the resistor between
    them stays in the netlist.
    """
    parent, holder = {}, {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for name in fixed:
        holder[root(name)] = name
    shorted = set()
    for index, (first, second, _) in enumerate(resistors):
        if not shorting[index]:
            continue
        a, b = root(first), root(second)
        if a != b and a in holder and b in holder:
            continue
        if a != b:
            parent[b] = a
            if b in holder:
                holder[a] = holder.pop(b)
        shorted.add(index)

    # name each group by its fixed name, else by a whole net name, else by its shortest piece name
    groups = {}
    for node in list(parent):
        groups.setdefault(root(node), []).append(node)
    names = {}
    for top, members in groups.items():
        name = holder.get(top) or preferred(members)
        names.update((member, name) for member in members)
    return names, shorted


def preferred(nodes):
    """A whole net name among the nodes, else their shortest piece name"""
    whole = [node for node in nodes if "__" not in node]
    return min(whole) if whole else min(nodes, key=lambda node: (len(node), node))


def fresh_name(base, taken):
    """A piece name of the net that no node has, taken from then on"""
    serial = 0
    while f"{base}__m{serial}" in taken:
        serial += 1
    taken.add(f"{base}__m{serial}")
    return f"{base}__m{serial}"


def parameter_key(value):
    """A device parameter in a form that compares equal for equal values"""
    try:
        return quantity(value)
    except SetupError:
        return value.strip("'\"").lower()


def finger_key(model, nets, params, mesh_of):
    """The group of a finger: its model, the mesh of each terminal and every parameter but m"""
    return repr((model, tuple(mesh_of(net) for net in nets),
                 sorted((name, parameter_key(value)) for name, value in params.items() if name != "m")))


def oriented(model, nets, params, mesh_of):
    """The group key, nets and parameters of a finger, with drain and source swapped where that gives the
    smaller key, and whether they were swapped

    The kit's MOS model is symmetric, so a finger with its drain and source swapped, and their areas and
    perimeters with them, is the same device. The two fingers on either side of a shared diffusion column
    can only join one group this way. A finger with a zero drain or source area is never swapped, because
    the kit's subcircuit computes both areas when the source area is zero and takes them as given otherwise.
    """
    first = finger_key(model, nets, params, mesh_of)
    areas = [parameter_key(params.get(name, "0")) for name in ("ad", "as")]
    if not all(isinstance(area, float) and area > 1e-50 for area in areas):
        return first, nets, params, False
    swapped = [nets[2], nets[1], nets[0], nets[3]]
    exchanged = {SWAPPED.get(name, name): value for name, value in params.items()}
    second = finger_key(model, swapped, exchanged, mesh_of)
    return (first, nets, params, False) if first <= second else (second, swapped, exchanged, True)


def joined_ports(inverse, vectors, ranks, bound):
    """The ports of a mesh joined where they lie less than the bound apart, with ranks, vectors and impedances

    A port of rank 2 holds a port name of the subcircuit or ground, one of rank 1 a whole net name, and two
    ports that both hold such a name are never joined. The closest ports are joined first, and a joined
    port keeps the vector of its single node of the highest rank, if it has one, else the mean vector.
    """
    clusters, ranks = [[k] for k in range(vectors.shape[1])], list(ranks)
    single = np.isclose(vectors.max(axis=0), 1.0)
    while True:
        columns = []
        for cluster in clusters:
            nodes = [k for k in cluster if single[k]]
            chosen = [max(nodes, key=lambda k: ranks[k])] if nodes else cluster
            columns.append(vectors[:, chosen].mean(axis=1))
        columns = np.array(columns).T
        impedance = columns.T @ inverse @ columns
        diagonal = np.diag(impedance)
        distance = diagonal[:, None] + diagonal[None, :] - 2 * impedance
        parent, rank = list(range(len(clusters))), [max(ranks[k] for k in cluster) for cluster in clusters]

        def root(k):
            while parent[k] != k:
                k = parent[k]
            return k

        pairs = sorted(zip(*np.nonzero(np.triu(distance < bound, 1))), key=lambda pair: distance[pair])
        for a, b in pairs:
            a, b = root(a), root(b)
            if a != b and not (rank[a] and rank[b]):
                parent[max(a, b)] = min(a, b)
                rank[min(a, b)] = max(rank[a], rank[b])
        if all(parent[k] == k for k in range(len(clusters))):
            return clusters, rank, columns, impedance
        joined = {}
        for k, cluster in enumerate(clusters):
            joined.setdefault(root(k), []).extend(cluster)
        clusters = list(joined.values())


def dense_links(impedance, single):
    """The resistors between every two ports that give exactly the impedances between the ports

    Each port that is not a single node gets a series milliohm first. A port whose vector is a mix of
    other ports' (a group on two exact nodes) is then held at their mean by milliohm resistors, and the
    matrix stays regular.
    """
    count = len(impedance)
    spread = np.eye(count) - 1.0 / count
    series = np.diag(np.where(single, 0.0, SERIES))
    conductance = np.linalg.inv(spread @ (impedance + series) @ spread + 1.0 / count) - 1.0 / count
    return [(a, b, -conductance[a, b]) for a in range(count) for b in range(a + 1, count)
            if abs(conductance[a, b]) > LEAST_CONDUCTANCE]


def tree_links(impedance, reference):
    """A tree of resistors from the reference port that keeps each port's resistance to it

    Grounded at the reference, the transfer resistance between two ports is the resistance of the path
    they share. The two ports (or subtrees) that share the most are joined at a new inner node, and the
    shared resistance of a joined pair to the rest is the mean over its ports. Returns the links, with the
    inner nodes numbered on from the ports, and the count of inner nodes.
    """
    count = len(impedance)
    grounded = impedance - impedance[:, [reference]] - impedance[[reference], :] + impedance[reference, reference]
    height = {k: grounded[k, k] for k in range(count) if k != reference}
    size = dict.fromkeys(height, 1)
    shared = {(a, b): grounded[a, b] for a in height for b in height if a != b}
    alive, links, inner = list(height), [], count
    while len(alive) > 1:
        a, b = max(((a, b) for i, a in enumerate(alive) for b in alive[i + 1:]), key=shared.get)
        height[inner] = min(max(shared[(a, b)], 0.0), height[a], height[b])
        size[inner] = size[a] + size[b]
        links += [(child, inner, 1.0 / max(height[child] - height[inner], SERIES)) for child in (a, b)]
        alive = [k for k in alive if k not in (a, b)]
        for k in alive:
            mean = (size[a] * shared[(a, k)] + size[b] * shared[(b, k)]) / size[inner]
            shared[(inner, k)] = shared[(k, inner)] = mean
        alive.append(inner)
        inner += 1
    if alive:
        links.append((alive[0], reference, 1.0 / max(height[alive[0]], SERIES)))
    return links, inner - count


def mesh_network(size, edges, weights, ranks, bound):
    """Resistors between the ports of one connected resistor mesh, and the port nearest each node

    A port is a weight vector over the mesh nodes, one node for an exact port or the terminals of a group
    of fingers. Its current enters spread by the weights and its voltage is the weighted mean, which is
    exact for a current the same in every finger. Ports less than the bound apart are joined. A mesh of up
    to TREE_PORTS joined ports becomes the resistors between every two of them, which is exact. A larger
    one (a supply) becomes a tree from its port of the highest rank, because a dense block of resistors
    between twenty or more supply ports made ngspice spend three times as long factoring the matrix.

    Returns the joined ports as lists of port indices, the links as (node, node, siemens) with the inner
    nodes of a tree numbered on from the joined ports, the count of inner nodes and, for every mesh node,
    the index of the joined port with the least resistance to it.
    """
    laplacian = np.zeros((size, size))
    for first, second, conductance in edges:
        laplacian[[first, second], [first, second]] += conductance
        laplacian[first, second] -= conductance
        laplacian[second, first] -= conductance
    mean = np.full((size, size), 1.0 / size)
    inverse = np.linalg.inv(laplacian + mean) - mean
    vectors = weights.T / weights.sum(axis=1)
    clusters, ranks, columns, impedance = joined_ports(inverse, vectors, ranks, bound)
    distance = np.diag(inverse)[:, None] - 2 * inverse @ columns + np.diag(impedance)[None, :]
    nearest = np.argmin(distance, axis=1)
    if len(clusters) <= TREE_PORTS:
        return clusters, dense_links(impedance, np.isclose(columns.max(axis=0), 1.0)), 0, nearest
    links, inner = tree_links(impedance, int(np.argmax(ranks)))
    return clusters, links, inner, nearest


def reduce(text, bound=WIRE_BOUND, mesh_bound=MESH_BOUND):
    """The netlist with its wire meshes reduced to the device terminals and the fingers of each device merged

    A resistor under the bound is shorted, and the resistors under mesh_bound form meshes. The fingers of
    one model and one set of parameters whose terminals lie on the same meshes become one instance with m
    summed. Each mesh is then replaced by resistors between its ports (see mesh_network): the ports, whole
    net names and terminals of other devices stay as nodes, and each terminal of a merged instance gets a
    node that takes the mean voltage of its fingers. A device with every terminal on one mesh (a dummy)
    makes no port. A capacitor, a larger resistor or a dummy on a node that goes is moved to the nearest
    port of its mesh, and capacitors left in parallel are summed. Returns the netlist text and counts of
    what was done.
    """
    lines = logical_lines(text)
    start, end = subcircuit(lines)
    fixed = [token.lower() for token in lines[start].split()[2:] if "=" not in token] + ["0"]
    body = [line for line in lines[start + 1:end] if line.split() and not line.lstrip().startswith("*")]
    elements = [line for line in body if not line.lstrip().startswith(".")]

    # short the resistors under the bound
    resistors = [resistor(line) for line in elements if line.split()[0][0].lower() == "r"]
    names, shorted = merged_names(resistors, fixed, [value < bound for _, _, value in resistors])
    counts = {"resistors": len(resistors), "shorted": len(shorted), "capacitors_dropped": 0, "resistors_dropped": 0}

    # sort the elements, on their nodes after the shorts, into mesh resistors, wires, fingers and the rest
    meshes, wires, fingers, others, index = [], [], [], [], 0
    for place, line in enumerate(body):
        tokens = line.split()
        if line.lstrip().startswith("."):
            others.append((place, tokens, [], []))
            continue
        kind = tokens[0][0].lower()
        if kind == "r":
            index += 1
            if index - 1 in shorted:
                continue
        positions = node_positions(line)
        nodes = [names.get(tokens[k].lower(), tokens[k].lower()) for k in positions]
        parsed = transistor(line)
        if kind in "rc":
            value = (resistor if kind == "r" else capacitance)(line)[2]
            if nodes[0] == nodes[1]:
                counts["resistors_dropped" if kind == "r" else "capacitors_dropped"] += 1
            elif kind == "r" and value < mesh_bound:
                meshes.append((nodes[0], nodes[1], value))
            else:
                wires.append((place, tokens, nodes, value))
        elif parsed is not None:
            fingers.append((place, tokens, nodes, parsed[1], parsed[2]))
        else:
            others.append((place, tokens, positions, nodes))
    every = {node for first, second, _ in meshes for node in (first, second)}
    every |= {node for *_, nodes, _ in wires for node in nodes} | {node for *_, nodes in others for node in nodes}
    every |= {node for _, _, nodes, _, _ in fingers for node in nodes}
    counts["nodes_before"] = len(every)

    # find the meshes
    parent = {}

    def mesh_of(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in meshes:
        a, b = mesh_of(first), mesh_of(second)
        if a != b:
            parent[b] = a

    def idle(nodes):
        return len({mesh_of(node) for node in nodes}) == 1

    # group the fingers
    groups = {}
    for place, tokens, nets, model, params in fingers:
        key, nets, params, swapped = oriented(model, nets, params, mesh_of)
        groups.setdefault(key, []).append((place, tokens, nets, model, params, swapped))
    groups = list(groups.values())
    counts["devices_before"], counts["devices_after"] = len(fingers), len(groups)

    # collect the ports of each mesh: the exact nodes, then each terminal of each group that is no dummy
    exact = {node for node in every if node in fixed or "__" not in node}
    exact |= {node for *_, nodes in others if nodes and not idle(nodes) for node in nodes}
    ports_of = {}
    for node in sorted(exact):
        rank = 2 if node in fixed else 1 if "__" not in node else 0
        ports_of.setdefault(mesh_of(node), []).append((node, {node: 1.0}, rank))
    for number, members in enumerate(groups):
        if idle(members[0][2]):
            continue
        for terminal in range(4):
            weights = {}
            for _, _, nets, _, params, _ in members:
                weights[nets[terminal]] = weights.get(nets[terminal], 0.0) + quantity(params.get("m", "1"))
            ports_of.setdefault(mesh_of(members[0][2][terminal]), []).append(((number, terminal), weights, 0))

    # reduce each mesh to its ports
    nodes_of, edges_of = {}, {}
    for node in sorted(every):
        nodes_of.setdefault(mesh_of(node), []).append(node)
    for first, second, value in meshes:
        edges_of.setdefault(mesh_of(first), []).append((first, second, 1.0 / value))
    renamed, network, taken = {}, [], set(every)
    for top, members in nodes_of.items():
        found = ports_of.get(top, [])
        if len(members) == 1 or not found:
            renamed.update((member, preferred(members)) for member in members)
            renamed.update((label, preferred(members)) for label, _, _ in found)
            continue
        position = {node: k for k, node in enumerate(members)}
        edges = [(position[a], position[b], conductance) for a, b, conductance in edges_of[top]]
        weights = np.zeros((len(found), len(members)))
        for k, (_, spread, _) in enumerate(found):
            for node, weight in spread.items():
                weights[k, position[node]] += weight
        clusters, links, inner, nearest = mesh_network(len(members), edges, weights, [rank for *_, rank in found],
                                                      bound)

        # name each joined port by its exact node of the highest rank, else by a new piece name of the net
        base, labels = preferred(members).partition("__")[0], []
        for cluster in clusters:
            exacts = [found[k] for k in cluster if isinstance(found[k][0], str)]
            labels.append(max(exacts, key=lambda port: (port[2], -len(port[0])))[0] if exacts
                          else fresh_name(base, taken))
            renamed.update((found[k][0], labels[-1]) for k in cluster)
        labels += [fresh_name(base, taken) for _ in range(inner)]
        for member in members:
            renamed.setdefault(member, labels[nearest[position[member]]])
        network += [(labels[a], labels[b], 1.0 / conductance) for a, b, conductance in links]

    # write the merged fingers and the other lines in their places
    written = {}
    for place, tokens, positions, nodes in others:
        for k, node in zip(positions, nodes):
            tokens[k] = renamed[node]
        written[place] = " ".join(tokens)
    for number, members in enumerate(groups):
        place, tokens, nets, model, params, swapped = members[0]
        terminals = [renamed.get((number, terminal), renamed[nets[terminal]]) for terminal in range(4)]
        if len(members) == 1 and not swapped:
            positions = [k for k, token in enumerate(tokens) if "=" not in token][1:5]
            written[place] = " ".join(terminals[positions.index(k)] if k in positions else token
                                      for k, token in enumerate(tokens))
            continue
        settings = [f"{key}={value}" for key, value in params.items() if key != "m"]
        total = sum(quantity(member[4].get("m", "1")) for member in members)
        written[place] = " ".join([tokens[0], *terminals, model, *settings, f"m={total:g}"])

    # move the wires, summing the capacitors left in parallel
    capacitors = {}
    for place, tokens, nodes, value in wires:
        a, b = (renamed[node] for node in nodes)
        kind = tokens[0][0].lower()
        if a == b:
            counts["resistors_dropped" if kind == "r" else "capacitors_dropped"] += 1
        elif kind == "r":
            written[place] = " ".join([tokens[0], a, b, *tokens[3:]])
        elif (min(a, b), max(a, b)) in capacitors:
            capacitors[(min(a, b), max(a, b))][1] += value
        else:
            capacitors[(min(a, b), max(a, b))] = [place, value, tokens[0]]
    written.update((place, f"{name} {a} {b} {value:.6g}") for (a, b), (place, value, name) in capacitors.items())

    # append the mesh resistors under names that no element has
    used = {line.split()[0].lower() for line in elements}
    serials = (k for k in range(len(used) + len(network) + 1) if f"rmesh{k}" not in used)
    added = [f"Rmesh{next(serials)} {a} {b} {value:.9g}" for a, b, value in network]
    counts["nodes_after"] = len(set(renamed[node] for node in every) | {node for a, b, _ in network for node in (a, b)})
    counts["resistors_after"] = len(added) + sum(line[0].lower() == "r" for line in written.values())
    counts["capacitors_after"] = len(capacitors)
    body = [written[place] for place in sorted(written)] + added
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", counts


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

def deck(header, netlist, vdd, tail, icm, vcm, nodeset=None):
    """Testbench of the cut filter, with Tian probes at every cut and every AC source at zero

    With nodeset, every node starts from the voltage given, so that the operating point that each ac solves again
    converges at once.
    """
    bits = {"trim_tail0": tail & 1, "trim_tail1": tail >> 1 & 1, "trim_icm0": icm & 1, "trim_icm1": icm >> 1 & 1}
    extra = [f"cut_{name}" for name in CUTS] + [name for name in CUTS if name not in PORTS]
    lines = ["* loop gain of the filter", f".include {header}", f".include {netlist}",
             ".option num_threads=1 keepopinfo", f"vdd vdd 0 {vdd}", f"iref ibias 0 {IREF}"]
    lines += [f"v{pin} {pin} 0 {vdd if bit else 0}" for pin, bit in bits.items()]
    lines += [f"xdut {' '.join(PORTS).replace('vss', '0', 1)} {' '.join(extra)} aaf",
              f"rsp vinp sp {RS}", "csp sp 0 1", f"rsn vinn sn {RS}", "csn sn 0 1",
              f"clp voutp 0 {LOAD}", f"cln voutn 0 {LOAD}"]

    # probes: a 0 V source from the gate side to the network side and a 0 A source into the network side
    for name in CUTS:
        lines += [f"vprobe_{name} cut_{name} {name} dc 0 ac 0", f"iprobe_{name} 0 {name} dc 0 ac 0"]
    if nodeset:
        names = sorted(nodeset)
        lines += [".nodeset " + " ".join(f"v({name})={nodeset[name]:.10g}" for name in names[k:k + NODESET_LINE])
                  for k in range(0, len(names), NODESET_LINE)]
    else:
        lines.append(f".nodeset v(voutp)={vcm:.4f} v(voutn)={vcm:.4f} v(vinp)={vcm:.4f} v(vinn)={vcm:.4f}")

    # every ac solves the operating point again, so the first one's (kept as plot op1) is printed and no op is run
    control = [".control", "set wr_singlescale wr_vecnames"]
    sweep = f"ac dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}"
    for loop, sides in LOOPS.items():
        control += [f"alter vprobe_{name} ac = {amplitude}" for name, amplitude in sides]
        control += [sweep, f"wrdata {loop}_voltage.txt " + " ".join(f"v({name}) v(cut_{name})" for name, _ in sides)
                    + (" v(voutp) v(voutn)" if loop == "dm" else "")]
        if loop == "dm":
            control += ["setplot op1", "let idd = -i(vdd)", "let outp = v(voutp)", "let outn = v(voutn)",
                        "print idd outp outn"]
            control += [f"ac lin 1 {SPOT_FREQUENCY:g} {SPOT_FREQUENCY:g}",
                        "wrdata dm_spot.txt v(voutp) v(voutn) v(cut_vinp) v(cut_vinn)"]
        control += [f"alter vprobe_{name} ac = 0" for name, _ in sides]
        control += [f"alter iprobe_{name} ac = {amplitude}" for name, amplitude in sides]
        control += [sweep, f"wrdata {loop}_current.txt " + " ".join(f"i(vprobe_{name})" for name, _ in sides)]
        control += [f"alter iprobe_{name} ac = 0" for name, _ in sides]
    return "\n".join(lines + control + [".endc", ".end", ""])


def operating_deck(text):
    """The bench's deck with its control block replaced by one operating point that prints every node"""
    start = text.find(".control")
    if start < 0:
        raise SetupError("loop: the deck has no control block")
    return text[:start] + ".control\nop\nprint all\n.endc\n.end\n"


def node_voltages(log):
    """Every node voltage that an operating point printed, branch currents left out"""
    voltages = {}
    for line in log.splitlines():
        match = NODE_LINE.fullmatch(line.strip())
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise SetupError("loop: the operating point printed no node voltage")
    return voltages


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


def run(folder, header, netlist, vdd, tail, icm, reduced=True, timeout=1800):
    """Figures and notes of one run of the bench in its folder, on the netlist reduced or as it is"""
    folder, netlist = Path(folder), Path(netlist)
    for path in (netlist, SIZING, SCHEMATIC):
        if not path.is_file():
            raise SetupError(f"loop: {path} not found")
    sizing = json.loads(SIZING.read_text())
    nominal = sizing["predicted"]["nominal"]
    vcm = nominal["output_cm_v"] - sizing["nominal"]["vdd"] + vdd
    least_idd = sizing["predicted"]["least_idd_ma"] * 1e-3

    # reduce, cut, write and run
    text = netlist.read_text()
    if reduced:
        text, counts = reduce(text)
        print(f"loop: reduction shorts {counts['shorted']} of {counts['resistors']} resistors under {WIRE_BOUND:g} "
              f"ohm, reduces the wire meshes from {counts['nodes_before']} to {counts['nodes_after']} nodes with "
              f"{counts['resistors_after']} resistors and {counts['capacitors_after']} capacitors, and merges "
              f"{counts['devices_before']} transistors into {counts['devices_after']}")
    else:
        print("loop: no reduction, the netlist is simulated as it is")
    (folder / "cut.spice").write_text(cut(text, SCHEMATIC.read_text()))

    # solve the reduced netlist's operating point once, then start every ac's operating point from it; the netlist
    # as extracted runs as it is, since from a full nodeset its differential loop read 12 dB under the reduced one's
    if not reduced:
        (folder / "loop.sp").write_text(deck(header, folder / "cut.spice", vdd, tail, icm, vcm))
        return simulate(folder, timeout, vdd, least_idd)
    (folder / "op.sp").write_text(operating_deck(deck(header, folder / "cut.spice", vdd, tail, icm, vcm)))
    operating = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=timeout)
    (folder / "op.log").write_text(operating.stdout + operating.stderr)
    if operating.returncode != 0:
        raise SetupError(f"loop: ngspice exited {operating.returncode} on the operating point; see {folder / 'op.log'}")
    nodeset = node_voltages(operating.stdout)
    (folder / "loop.sp").write_text(deck(header, folder / "cut.spice", vdd, tail, icm, vcm, nodeset))
    return simulate(folder, timeout, vdd, least_idd)


def simulate(folder, timeout, vdd, least_idd):
    """Runs loop.sp in its folder and reads the figures"""
    simulation = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    (folder / "loop.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise SetupError(f"loop: ngspice exited {simulation.returncode}; see {folder / 'loop.log'}")
    return figures(folder, simulation.stdout, vdd, least_idd)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), Path(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        tail, icm = int(environment("SIGNOFF_TRIM_TAIL")), int(environment("SIGNOFF_TRIM_ICM"))
        result, notes = run(folder, header, netlist, vdd, tail, icm)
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
