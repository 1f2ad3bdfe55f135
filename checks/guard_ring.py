"""Guard-ring rule check"""

import argparse
import sys
import traceback
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
MIM = (36, 0)
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


class Undecided(Exception):
    pass


class Ring:
    def __init__(self, polygon, well, net, dbu):
        self.hole = db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])
        self.well = well
        self.net = net.name if net else ""
        self.net_id = net.cluster_id if net else None
        self.place = place(polygon.bbox().p1, dbu)

    def encloses(self, polygon):
        return not db.Region(polygon).inside(self.hole).is_empty()


class Device:
    def __init__(self, kind, gate, well, terminals, dbu):
        self.kind = kind
        self.gate = gate
        self.well = well
        self.terminals = terminals
        self.place = place(gate.bbox().center(), dbu)


class Resistor:
    def __init__(self, kind, body, dbu):
        self.kind = kind
        self.body = body
        self.place = place(body.bbox().center(), dbu)


def well_of(nwell, polygon):
    return next(nwell.interacting(db.Region(polygon)).each(), None)


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def read(path, top_name):
    """Load the layout and pick its top cell"""
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"no such file {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Undecided(f"garbled GDS: {error}".splitlines()[0])

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Undecided(f"no cell {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Undecided(f"{len(tops)} top cells ({names}), pick one with --top")
    return layout, tops[0]


def extract(layout, top):
    """Derive the layers, extract the MOS devices and connect the nets"""
    def shapes(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    activ, gatpoly, psd, nwell, nsd, polyres = (shapes(layer) for layer in (ACTIV, GATPOLY, PSD, NWELL, NSD, POLYRES))
    nwell.merge()

    # Derive gates, diffusions and taps
    gate = gatpoly & activ
    layers = {
        "pgate": gate & nwell,
        "ngate": gate - nwell,
        "pdiff": (activ & psd & nwell) - gatpoly,
        "ndiff": activ - psd - nwell - gatpoly,
        "ptap": (activ & psd) - nwell - gatpoly,
        "ntap": (activ & nwell) - psd - gatpoly,
        "gatpoly": gatpoly,
        "nwell": nwell,
        "substrate": db.Region(top.bbox().enlarged(1, 1)) - nwell,
        "polyres": polyres,
        "nsd": nsd,
        "psd": psd,
    }
    for name, layer in (("cont", CONT), ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2),
                        ("via2", VIA2), ("metal3", METAL3)):
        layers[name] = shapes(layer)

    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in layers.items():
        l2n.register(region, name)

    # Extract MOS4 devices
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {
        "SD": layers["pdiff"], "G": layers["pgate"], "P": gatpoly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {
        "SD": layers["ndiff"], "G": layers["ngate"], "P": gatpoly, "W": layers["substrate"]})

    # Connect the stack
    stack = ["cont", "metal1", "via1", "metal2", "via2", "metal3"]
    for name in ["pdiff", "ndiff", "ptap", "ntap", "gatpoly", "nwell", "substrate"] + stack:
        l2n.connect(layers[name])
    for name in ["pdiff", "ndiff", "ptap", "ntap", "gatpoly"]:
        l2n.connect(layers[name], layers["cont"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])

    # Attach the labels
    for metal, layer in LABELS.items():
        labels = db.Texts(top.begin_shapes_rec(layout.layer(*layer)))
        l2n.register(labels, f"{metal}_label")
        l2n.connect(layers[metal], labels)

    l2n.extract_netlist()
    return l2n, layers


def devices_of(l2n, layers, dbu):
    """Pair each gate with its extracted device and S/D nets"""
    circuit = l2n.netlist().circuit_by_name(l2n.internal_top_cell().name)
    extracted = {}
    if circuit is not None:
        for device in circuit.each_device():
            center = device.trans.disp.to_itype(dbu)
            nets = [device.net_for_terminal(terminal) for terminal in ("S", "D")]
            extracted[(device.device_class().name, center.x, center.y)] = {net.cluster_id for net in nets if net}

    devices = []
    for kind, gates in (("nmos", layers["ngate"]), ("pmos", layers["pgate"])):
        for gate in gates.each_merged():
            center = gate.bbox().center()
            key = (kind.upper(), center.x, center.y)
            if key not in extracted:
                raise Undecided(f"{kind} gate at {place(center, dbu)} has no source and drain")
            well = well_of(layers["nwell"], gate) if kind == "pmos" else None
            devices.append(Device(kind, gate, well, extracted[key], dbu))
    return devices


def resistors_of(layers, dbu):
    """Poly resistor bodies, named by their implant as the kit's PCells draw them"""
    resistors = []
    for body in layers["polyres"].each_merged():
        region = db.Region(body)
        if not region.interacting(layers["nsd"]).is_empty():
            kind = "rhigh"
        elif not region.interacting(layers["psd"]).is_empty():
            kind = "rppd"
        else:
            kind = "rsil"
        resistors.append(Resistor(kind, body, dbu))
    return resistors


def rings_of(l2n, taps, nwell, dbu):
    """Closed tap rings with the nets they are tied to"""
    rings = []
    for polygon in taps.each_merged():
        if polygon.holes() == 0:
            continue

        # Probe inside a convex part, since a vertex of the ring may miss it
        points = list(polygon.decompose_convex()[0].each_point())
        inner = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
        net = l2n.probe_net(taps, inner)
        rings.append(Ring(polygon, well_of(nwell, polygon), net, dbu))
    return rings


def check(path, top_name, ptap_net, ntap_net):
    print(f"guard_ring: reading {path}")
    layout, top = read(path, top_name)
    dbu = layout.dbu

    print(f"guard_ring: extracting {top.name}")
    l2n, layers = extract(layout, top)
    devices = devices_of(l2n, layers, dbu)
    resistors = resistors_of(layers, dbu)
    if not devices and not resistors:
        # A cell of MIM capacitors alone has nothing that the rule covers; any other empty layout is undecided
        capacitors = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().count()
        if not capacitors:
            raise Undecided(f"no MOS devices or resistors in {top.name}")
        print(f"guard_ring: PASS, no MOS devices or resistors, {capacitors} MIM capacitor{'s' * (capacitors != 1)}")
        return 0
    ptap_rings = rings_of(l2n, layers["ptap"], layers["nwell"], dbu)
    ntap_rings = rings_of(l2n, layers["ntap"], layers["nwell"], dbu)
    count = {kind: sum(device.kind == kind for device in devices) for kind in ("nmos", "pmos")}
    print(f"guard_ring: {count['nmos']} nmos, {count['pmos']} pmos, {len(resistors)} resistors, "
          f"{len(ptap_rings)} ptap rings, {len(ntap_rings)} ntap rings")

    violations = []

    # Check the devices
    for device in devices:
        if device.kind == "nmos":
            if not any(ring.encloses(device.gate) for ring in ptap_rings):
                violations.append(f"nmos at {device.place}: not inside a closed ptap ring")
            continue
        if not any(ring.encloses(device.gate) and ring.well == device.well for ring in ntap_rings):
            violations.append(f"pmos at {device.place}: not inside a closed ntap ring")
        if not any(ring.encloses(device.well) for ring in ptap_rings):
            violations.append(f"pmos at {device.place}: n-well not inside a closed ptap ring")

    # Check the resistors
    for resistor in resistors:
        if not any(ring.encloses(resistor.body) for ring in ptap_rings):
            violations.append(f"{resistor.kind} at {resistor.place}: not inside a closed ptap ring")

    # Check the ring ties
    for ring in ptap_rings:
        if not ring.net:
            violations.append(f"ptap ring at {ring.place}: tied to no labelled net")
        elif ring.net != ptap_net:
            violations.append(f"ptap ring at {ring.place}: tied to {ring.net}, not to {ptap_net}")
    for ring in ntap_rings:
        enclosed = [device for device in devices
                    if device.kind == "pmos" and device.well == ring.well and ring.encloses(device.gate)]
        # A source tie must be wired, not only share a label
        source = enclosed and all(ring.net_id in device.terminals for device in enclosed)
        if not ring.net:
            violations.append(f"ntap ring at {ring.place}: tied to no labelled net")
        elif ring.net != ntap_net and not source:
            violations.append(f"ntap ring at {ring.place}: tied to {ring.net}, "
                              f"not to {ntap_net} or the source of its devices")

    for violation in violations:
        print(violation)
    if violations:
        print(f"guard_ring: FAIL, {len(violations)} violation{'s' * (len(violations) != 1)}")
        return 1
    total, rings = len(devices) + len(resistors), len(ptap_rings) + len(ntap_rings)
    print(f"guard_ring: PASS, {total} device{'s' * (total != 1)}, {rings} ring{'s' * (rings != 1)}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Guard-ring rule check")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--ptap-net", default="vss")
    parser.add_argument("--ntap-net", default="vdd")
    args = parser.parse_args()
    try:
        return check(args.gds, args.top, args.ptap_net, args.ntap_net)
    except Undecided as error:
        print(f"guard_ring: ERROR, {error}")
    except Exception as error:
        traceback.print_exc()
        print(f"guard_ring: ERROR, {type(error).__name__}: {error}")
    return 2


if __name__ == "__main__":
    sys.exit(main())
