"""Operating point and small-signal model of the filter"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from amethyst_sizer.equations import BOLTZMANN, KELVIN
from amethyst_sizer.lookup import combine, lagrange
from amethyst_sizer.tables import TableError, kit_folder

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
VGS_AXIS = np.round(np.arange(0, 721) * 0.005, 6)
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "sid", "sfl", "vth", "vdsat")
EXTENSIVE = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "sid", "sfl")

# the ID column is searched from here up, clear of the GIDL floor near VGS of 0
VGS_FLOOR = 0.2

# the output common mode is solved to this step
VCM_TOLERANCE = 1e-7

# the lowest frequency of a loop sweep and the closed-loop reference point
LOOP_START = 1e3
REFERENCE_FREQUENCY = 1e5


class ModelError(ValueError):
    pass


# device tables at one L, sampled finely in VGS

def cubic_weights(nodes, value):
    """First index and weights of the four uniformly spaced nodes around a value"""
    step = nodes[1] - nodes[0]
    first = min(max(int((value - nodes[0]) / step) - 1, 0), len(nodes) - 4)
    x = (value - nodes[first]) / step
    weights = (-(x - 1) * (x - 2) * (x - 3) / 6, x * (x - 2) * (x - 3) / 2,
               -x * (x - 1) * (x - 3) / 2, x * (x - 1) * (x - 2) / 6)
    return first, np.array(weights)


class Slice:
    """Every table quantity of one device, corner, temperature and L node at VSB 0, over the VDS nodes and a 5 mV VGS axis"""

    def __init__(self, table, l):
        self.device, self.corner, self.temperature, self.l = table.device, table.corner, table.temperature, l
        matches = np.nonzero(np.abs(table.l - l) < 1e-9)[0]
        if not len(matches):
            raise ModelError(f"L of {l:g} um is not one of the tables' lengths "
                             f"({', '.join(f'{x:g}' for x in table.l)} um)")
        if abs(table.vsb[0]) > 1e-9:
            raise ModelError(f"the tables of {table.device} hold no VSB of 0")
        self.vds = table.vds
        self.width = table.width
        (indices, weights) = lagrange(table.vgs, VGS_AXIS)
        raw = np.array([table.data[name][0, matches[0]] for name in QUANTITIES])
        self.data = combine(raw[:, :, indices], weights)
        if not np.all(np.isfinite(self.data)):
            raise ModelError(f"the tables of {self.where()} hold a value that is not finite")

        # interpolate on the log of every quantity that is positive over the whole slice
        self.logged = np.all(self.data > 0, axis=(1, 2))
        self.samples = np.where(self.logged[:, None, None], np.log(np.abs(self.data) + 1e-300), self.data)
        self.names = {name: index for index, name in enumerate(QUANTITIES)}
        self.start = int(np.searchsorted(VGS_AXIS, VGS_FLOOR))
        self.step = VGS_AXIS[1] - VGS_AXIS[0]

    def where(self):
        return f"{self.device} L {self.l:g} um at {self.corner}, {self.temperature} C"

    def check_vds(self, vds):
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise ModelError(f"VDS of {vds:.3f} V is outside the tables' {self.vds[0]:g} to {self.vds[-1]:g} V "
                             f"for {self.where()}")

    def at(self, vds, vgs):
        """Every quantity of one 5 um finger at one VDS and VGS

        Cubic in VDS and linear in VGS between the 5 mV samples, both on the log
        of each quantity that is positive over the slice.
        """
        self.check_vds(vds)
        if not VGS_AXIS[0] <= vgs < VGS_AXIS[-1]:
            raise ModelError(f"VGS of {vgs:.3f} V is outside the tables for {self.where()}")
        first, row_weights = cubic_weights(self.vds, vds)
        x = vgs / self.step
        j = int(x)
        block = self.samples[:, first:first + 4, j:j + 2]
        values = (block[..., 0] + (x - j) * (block[..., 1] - block[..., 0])) @ row_weights
        values[self.logged] = np.exp(values[self.logged])
        return dict(zip(QUANTITIES, values))

    def vgs_for(self, current, vds):
        """VGS at which one 5 um finger carries this current"""
        self.check_vds(vds)
        first, row_weights = cubic_weights(self.vds, vds)
        index = self.names["ids"]
        column = row_weights @ self.samples[index, first:first + 4, self.start:]
        if self.logged[index]:
            column = np.exp(column)
        if column[0] <= 0 or np.any(column[1:] <= column[:-1]):
            raise ModelError(f"the ID column of {self.where()} at VDS {vds:.3f} V is not rising")
        if not column[0] < current <= column[-1]:
            raise ModelError(f"{current * 1e6:.3g} uA per 5 um finger is outside the tables' "
                             f"{column[0] * 1e6:.3g} to {column[-1] * 1e6:.3g} uA for {self.where()} at VDS {vds:.3f} V")
        vgs = float(np.interp(math.log(current), np.log(column), VGS_AXIS[self.start:]))

        # polish on the interpolated curve
        values = self.at(vds, vgs)
        return vgs - (values["ids"] - current) / values["gm"]

    def diode(self, current, start=None):
        """VGS of a diode-connected finger carrying this current, by Newton steps on VGS = VDS"""
        vgs = self.vgs_for(current, 1.0) if start is None else start
        for _ in range(20):
            self.check_vds(vgs)
            values = self.at(vgs, vgs)
            step = (values["ids"] - current) / (values["gm"] + values["gds"])
            vgs -= step
            if abs(step) < 1e-9:
                return vgs
        raise ModelError(f"the diode of {self.where()} at {current * 1e6:.3g} uA per finger did not settle")


class Slices:
    """Slices made on first use"""

    def __init__(self, tables):
        self.tables = tables
        self.cache = {}

    def get(self, device, l, corner, temperature):
        key = (device, l, corner, temperature)
        if key not in self.cache:
            try:
                self.cache[key] = Slice(self.tables.table(device, corner, temperature), l)
            except TableError as error:
                raise ModelError(str(error)) from None
        return self.cache[key]


# kit gate resistance

def kit_gate_resistance():
    """Gate sheet resistance (ohm/sq) and gate contact count of each sg13_hv device, read from the kit"""
    try:
        folder = kit_folder() / "models"
        parameters = (folder / "sg13g2_moshv_parm.lib").read_text()
        models = (folder / "sg13g2_moshv_mod.lib").read_text()
    except (TableError, OSError) as error:
        raise ModelError(f"cannot read the kit's sg13_hv models: {error}") from None
    result = {}
    for device, model in ((NMOS, "sg13g2_hv_nmos_psp"), (PMOS, "sg13g2_hv_pmos_psp")):
        block = re.search(rf"^\.model\s+{model}\s+psp103va\b(.*?)(?=^\.model|\Z)", parameters, re.M | re.S)
        sheet = re.search(r"\brshg\s*=\s*'?([0-9.eE+-]+)'?", block.group(1)) if block else None
        subcircuit = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", models, re.M | re.S)
        contacts = re.findall(r"\bngcon\s*=\s*([0-9]+)", subcircuit.group(1)) if subcircuit else []
        if not sheet or not contacts or len(set(contacts)) != 1:
            raise ModelError(f"cannot read rshg and ngcon of {device} from the kit's models in {folder}")
        result[device] = (float(sheet.group(1)), int(contacts[0]))
    return result


def gate_resistance(sheet, contacts, finger_width, length, fingers):
    """Effective distributed gate resistance of a multi-finger device, widths in um"""
    return sheet * finger_width / (3 * contacts ** 2 * length) / fingers


# circuit description

@dataclass(frozen=True)
class Device:
    type: str
    l: float
    fingers: int
    finger_width: float

    @property
    def w(self):
        return self.fingers * self.finger_width


@dataclass(frozen=True)
class Trim:
    """A mirror with a base part and binary-weighted legs of one unit each"""
    base: Device
    unit: Device

    def device(self, code):
        return Device(self.base.type, self.base.l, self.base.fingers + code * self.unit.fingers, self.base.finger_width)


@dataclass(frozen=True)
class Conditions:
    iref: float
    rs: float
    cl: float


@dataclass(frozen=True)
class Point:
    """One grid point, with the rppd and cap_cmim corner that goes with its process corner"""
    corner: str
    vdd: float
    temperature: int
    trim_tail: int
    trim_icm: int
    passive: str = "typ"

    @property
    def passive_corner(self):
        return self.passive

    def label(self):
        return (f"{self.corner}/{self.passive_corner}, {self.vdd:g} V, {self.temperature} C, "
                f"tail code {self.trim_tail}, ICM code {self.trim_icm}")


@dataclass
class Circuit:
    """Sizes of the filter, with callables that value every R and C and every drain junction at a corner"""
    m1: Device
    m3: Device
    m5: Device
    m7: Device
    reference: Device
    tail: Trim
    icm: Trim
    passives: object
    conditions: Conditions
    gate: dict = field(default_factory=dict)
    junctions: object = None
    startup: Device = None
    wiring: dict = field(default_factory=dict)


# operating point

@dataclass
class DeviceOp:
    vgs: float
    vds: float
    values: dict

    def __getattr__(self, name):
        values = self.__dict__.get("values")
        if values is None or name not in values:
            raise AttributeError(name)
        return values[name]


def device_op(slice_, device, vds, vgs):
    values = slice_.at(vds, vgs)
    scale = device.w / slice_.width
    for name in EXTENSIVE:
        values[name] *= scale
    return DeviceOp(vgs, vds, values)


def current_vgs(slice_, device, current, vds):
    return slice_.vgs_for(current * slice_.width / device.w, vds)


def operating_point(circuit, slices, point):
    """Operating point of every device, PMOS voltages as magnitudes"""
    corner, temperature, vdd = point.corner, point.temperature, point.vdd
    passive = circuit.passives(point.passive_corner, temperature)
    iref = circuit.conditions.iref

    def slice_of(device):
        return slices.get(device.type, device.l, corner, temperature)

    reference = circuit.reference
    tail = circuit.tail.device(point.trim_tail)
    icm = circuit.icm.device(point.trim_icm)
    s_ref, s_tail, s_icm = slice_of(reference), slice_of(tail), slice_of(icm)
    s1, s3, s5, s7 = (slice_of(d) for d in (circuit.m1, circuit.m3, circuit.m5, circuit.m7))

    # reference diode
    vsg_ref = s_ref.diode(iref * s_ref.width / reference.w)

    guess = {"vsg1": 0.8, "vgs3": None}

    def state(vcm):
        """Every bias that follows from one output common mode, and the common mode they set"""
        vsg1 = guess["vsg1"]
        for _ in range(3):
            vsd_tail = vdd - vcm - vsg1
            i_tail = s_tail.at(max(vsd_tail, s_tail.vds[0]), vsg_ref)["ids"] * tail.w / s_tail.width
            vgs3 = s3.diode(i_tail / 2 * s3.width / circuit.m3.w, guess["vgs3"])
            guess["vgs3"] = vgs3
            vsd1 = vcm + vsg1 - vgs3
            if vsd1 < s1.vds[0]:
                raise ModelError(f"the input pair has {vsd1:.3f} V across it at {point.label()}")
            vsg1 = current_vgs(s1, circuit.m1, i_tail / 2, vsd1)
        vsd_tail = vdd - vcm - vsg1
        if vsd_tail < s_tail.vds[0]:
            raise ModelError(f"the tail has {vsd_tail:.3f} V across it at {point.label()}")
        guess["vsg1"] = vsg1
        i5 = s5.at(vcm, vgs3)["ids"] * circuit.m5.w / s5.width
        vsg7 = current_vgs(s7, circuit.m7, i5, vdd - vcm)
        for _ in range(3):
            i_cm = s_icm.at(vsg7, vsg_ref)["ids"] * icm.w / s_icm.width
            i7 = i5 - i_cm / 2
            if i7 <= 0:
                raise ModelError(f"ICM of {i_cm * 1e6:.3g} uA exceeds twice the second-stage current "
                                 f"of {i5 * 1e6:.3g} uA at {point.label()}")
            vsg7 = current_vgs(s7, circuit.m7, i7, vdd - vcm)
        return vdd - vsg7 - i_cm / 2 * passive["rcm2"], vsg1, vgs3, vsg7

    # bracket the output common mode, which the second-stage loop pulls down as it rises
    def error(vcm):
        return state(vcm)[0] - vcm

    low = vdd - 1.3
    while error(low) < 0:
        low -= 0.1
    step = 0.1
    while True:
        try:
            if error(low + step) < 0:
                break
            low += step
        except ModelError:
            # step more finely towards the limit of the tail or the input pair
            step /= 2
            if step < 1e-4:
                raise
    vcm = brentq(error, low, low + step, xtol=VCM_TOLERANCE)
    updated, vsg1, vgs3, vsg7 = state(vcm)

    vsd_tail = vdd - vcm - vsg1
    vsd1 = vcm + vsg1 - vgs3
    ops = {
        "MR": device_op(s_ref, reference, vsg_ref, vsg_ref),
        "MT": device_op(s_tail, tail, vsd_tail, vsg_ref),
        "M1": device_op(s1, circuit.m1, vsd1, vsg1),
        "M3": device_op(s3, circuit.m3, vgs3, vgs3),
        "M5": device_op(s5, circuit.m5, vcm, vgs3),
        "M7": device_op(s7, circuit.m7, vdd - vcm, vsg7),
        "MCM": device_op(s_icm, icm, vsg7, vsg_ref),
    }

    # the start-up leg of the reference mirror, whose sense device holds its drain near vss once the filter runs
    if circuit.startup is not None:
        ops["MS_BIAS"] = device_op(s_ref, circuit.startup, vdd, vsg_ref)

    # drain junctions, reverse biased by VDS since every bulk sits at its source
    sized = {"MR": reference, "MT": tail, "M1": circuit.m1, "M3": circuit.m3, "M5": circuit.m5, "M7": circuit.m7, "MCM": icm,
             "MS_BIAS": circuit.startup}
    for name, op in ops.items():
        device = sized[name]
        op.values["cdb"] = 0.0 if circuit.junctions is None else circuit.junctions.drain_capacitance(
            device.type, device.w, device.fingers, corner, temperature, op.vds)
    return OperatingPoint(point, ops, passive, vcm, circuit.conditions, vdd, circuit.wiring)


@dataclass
class OperatingPoint:
    point: Point
    devices: dict
    passive: dict
    vcm: float
    conditions: Conditions
    vdd: float
    wiring: dict = field(default_factory=dict)

    @property
    def i_tail(self):
        return self.devices["MT"].ids

    @property
    def i_cm(self):
        return self.devices["MCM"].ids

    @property
    def idd(self):
        """Supply current: reference, tail, both second-stage branches, which carry ICM too, and the start-up leg"""
        startup = self.devices["MS_BIAS"].ids if "MS_BIAS" in self.devices else 0.0
        return self.conditions.iref + self.i_tail + 2 * self.devices["M5"].ids + startup

    def headroom(self):
        """VDS minus VDSAT of every device"""
        return {name: op.vds - op.vdsat for name, op in self.devices.items() if name != "MR"}


# small-signal networks, stacked over grid points

class Network:
    def __init__(self, count, size):
        self.g = np.zeros((count, size, size))
        self.c = np.zeros((count, size, size))

    def branch(self, a, b, g=0.0, c=0.0):
        """Admittance g + jwc between nodes a and b (None is ground)"""
        for matrix, value in ((self.g, g), (self.c, c)):
            matrix[:, a, a] += value
            if b is not None:
                matrix[:, b, b] += value
                matrix[:, a, b] -= value
                matrix[:, b, a] -= value

    def cross(self, a, b, g=0.0, c=0.0):
        """Admittance from node a to the mirror of node b on the other side, in the differential half circuit"""
        for matrix, value in ((self.g, g), (self.c, c)):
            matrix[:, a, a] += value
            matrix[:, b, b] += value
            matrix[:, a, b] += value
            matrix[:, b, a] += value

    def source(self, leaving, entering, plus, minus, gm):
        """Current gm·(v(plus) - v(minus)) leaving one node and entering another"""
        for node, sign in ((leaving, 1), (entering, -1)):
            if node is None:
                continue
            self.g[:, node, plus] += sign * gm
            if minus is not None:
                self.g[:, node, minus] -= sign * gm

    def transcapacitance(self, drain, gate, capacitance):
        """Current -jw·capacitance·v(gate) leaving the drain, the charge part of a saturated device's gm"""
        self.c[:, drain, gate] -= capacitance

    def matrix(self, frequencies):
        omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
        return self.g[:, None] + omega[None, :, None, None] * self.c[:, None]

    def solve(self, frequencies, rhs):
        """Node voltages for injected currents rhs (count × size, or count × frequencies × size)"""
        y = self.matrix(frequencies)
        rhs = np.asarray(rhs, dtype=complex)
        if rhs.ndim == 2:
            rhs = np.broadcast_to(rhs[:, None, :], y.shape[:3])
        return np.linalg.solve(y, rhs[..., None])[..., 0]

    def transfer(self, frequencies, node):
        """Voltage at one node per unit current injected at each node"""
        y = self.matrix(frequencies).transpose(0, 1, 3, 2)
        unit = np.zeros(y.shape[:3], dtype=complex)
        unit[..., node] = 1
        return np.linalg.solve(y, unit[..., None])[..., 0]


def stack(ops, read):
    return np.array([read(op) for op in ops], dtype=float)


class Small:
    """Small-signal parameters of every grid point as arrays"""

    def __init__(self, ops, gate):
        self.count = len(ops)
        self.temperature = stack(ops, lambda op: op.point.temperature + KELVIN)
        for name in ("M1", "M3", "M5", "M7"):
            key = name.lower()
            for quantity in ("gm", "gds", "cgg", "cgd", "cdg", "sid", "sfl"):
                setattr(self, quantity + key[1:], stack(ops, lambda op: op.devices[name].values[quantity]))
            setattr(self, "rg" + key[1:], stack(ops, lambda op: gate.get(name, 0.0)))
        for name in ("M1", "M3", "M5", "M7"):
            setattr(self, "cdb" + name[1:], stack(ops, lambda op: op.devices[name].values.get("cdb", 0.0)))
        self.gds_tail = stack(ops, lambda op: op.devices["MT"].gds)
        self.gds_cm = stack(ops, lambda op: op.devices["MCM"].gds)
        self.cdb_tail = stack(ops, lambda op: op.devices["MT"].values.get("cdb", 0.0))
        self.cdb_cm = stack(ops, lambda op: op.devices["MCM"].values.get("cdb", 0.0))
        for name in ("rf", "cf", "rz", "cc", "rcm1", "ccm1", "rcm2", "ccm2"):
            setattr(self, name, stack(ops, lambda op: op.passive[name]))
        self.rs = stack(ops, lambda op: op.conditions.rs)
        self.cl = stack(ops, lambda op: op.conditions.cl)

        # wiring to ground of each node, with the nets that both halves share split between them
        for node in WIRING_NODES:
            setattr(self, "wire_" + node, stack(ops, lambda op: op.wiring.get(node, 0.0)))



WIRING_NODES = ("vin", "o1", "vout", "cm1", "cm2", "tail")

# node numbers of the differential half circuit
IN, O1, X, OUT = range(4)
# and of the common-mode half circuit
S, J1, J2 = 4, 5, 6
# and of the probed gate
GATE, PROBE = 4, 5


def differential(small, rs=True, gate="input", gm1=True):
    """Differential half circuit, with the input-pair gate on the input node, driven apart, or behind a probe source

    With the probe, the gate is node GATE and the probe's current the last unknown, PROBE.
    """
    net = Network(small.count, 6 if gate == "probe" else 4)
    if rs:
        net.branch(IN, None, g=1 / small.rs)
    net.branch(IN, None, c=small.wire_vin)
    net.cross(IN, OUT, g=1 / small.rf, c=small.cf)
    if gate == "driven":
        net.branch(O1, None, c=small.cgd1)
    else:
        node = IN if gate == "input" else GATE
        net.branch(node, None, c=small.cgg1 - small.cgd1)
        net.branch(node, O1, c=small.cgd1)
        if gm1:
            net.source(O1, None, node, None, small.gm1)
            net.transcapacitance(O1, node, small.cdg1 - small.cgd1)
    net.branch(O1, None, g=small.gds1 + small.gds3 + 1 / small.rcm1,
               c=small.ccm1 + small.cgd3 + small.cgg5 - small.cgd5 + small.cdb1 + small.cdb3 + small.wire_o1)
    net.branch(O1, OUT, c=small.cgd5)
    net.branch(O1, X, g=1 / small.rz)
    net.branch(X, OUT, c=small.cc)
    net.source(OUT, None, O1, None, small.gm5)
    net.transcapacitance(OUT, O1, small.cdg5 - small.cgd5)
    net.branch(OUT, None, g=small.gds5 + small.gds7 + 1 / small.rcm2,
               c=small.ccm2 + small.cl + small.cgd7 + small.cdb5 + small.cdb7 + small.wire_vout)

    # probe source from the input node to the gate
    if gate == "probe":
        for row, column, value in ((GATE, PROBE, 1), (IN, PROBE, -1), (PROBE, GATE, 1), (PROBE, IN, -1)):
            net.g[:, row, column] += value
    return net


def common_mode(small, cut):
    """Common-mode half circuit with one transconductance (gm3 or gm7) left out for its return ratio"""
    net = Network(small.count, 7)
    net.branch(IN, None, g=1 / small.rs, c=small.wire_vin)
    net.branch(IN, OUT, g=1 / small.rf, c=small.cf)
    net.source(S, O1, S, IN, small.gm1)
    net.transcapacitance(O1, IN, small.cdg1 - small.cgd1)
    net.branch(S, O1, g=small.gds1)
    net.branch(IN, S, c=small.cgg1 - small.cgd1)
    net.branch(IN, O1, c=small.cgd1)
    net.branch(S, None, g=small.gds_tail / 2, c=(small.cdb_tail + small.wire_tail) / 2)
    if cut != "m3":
        net.source(O1, None, J1, None, small.gm3)
        net.transcapacitance(O1, J1, small.cdg3 - small.cgd3)
    net.branch(O1, None, g=small.gds3, c=small.cgg5 - small.cgd5 + small.cdb3 + small.wire_o1)

    # the pair's well is its common source, so M1's drain junction moves with the source in common mode
    net.branch(O1, S, c=small.cdb1)
    net.branch(J1, None, c=small.cgg3 - small.cgd3 + small.wire_cm1 / 2)
    net.branch(O1, J1, g=1 / small.rcm1, c=small.ccm1 + small.cgd3)
    net.source(OUT, None, O1, None, small.gm5)
    net.transcapacitance(OUT, O1, small.cdg5 - small.cgd5)
    net.branch(O1, OUT, c=small.cgd5)
    net.branch(O1, X, g=1 / small.rz)
    net.branch(X, OUT, c=small.cc)
    if cut != "m7":
        net.source(OUT, None, J2, None, small.gm7)
        net.transcapacitance(OUT, J2, small.cdg7 - small.cgd7)
    net.branch(OUT, None, g=small.gds5 + small.gds7, c=small.cl + small.cdb5 + small.cdb7 + small.wire_vout)
    net.branch(J2, None, g=small.gds_cm / 2, c=small.cgg7 - small.cgd7 + (small.cdb_cm + small.wire_cm2) / 2)
    net.branch(OUT, J2, g=1 / small.rcm2, c=small.ccm2 + small.cgd7)
    return net


def return_ratio(net, frequencies, node, control, gm, cm):
    """Return ratio of a device current (gm - jw·cm)·v(control) leaving node, replaced by a unit source"""
    rhs = np.zeros((net.g.shape[0], net.g.shape[1]))
    rhs[:, node] = -1
    voltages = net.solve(frequencies, rhs)
    omega = 2 * np.pi * np.asarray(frequencies)
    return -(gm[:, None] - 1j * omega[None, :] * cm[:, None]) * voltages[..., control]


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


@dataclass
class Margin:
    degrees: float
    crossover: float
    error: str = ""


def phase_margin(frequencies, loop):
    """Phase margin at the first 0 dB crossing of a return ratio, or an error where none is decided"""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        return Margin(math.nan, math.nan, f"loop gain starts at {20 * math.log10(magnitude[0]):.1f} dB")
    if abs(phase[0]) > 135:
        return Margin(math.nan, math.nan, f"loop gain starts with {phase[0]:.0f} degrees, which is positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        return Margin(math.nan, math.nan, f"loop gain does not cross 0 dB below {frequencies[-1]:.3g} Hz")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequencies[k - 1]) + fraction * (math.log(frequencies[k]) - math.log(frequencies[k - 1])))
    angle = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return Margin(180 + angle, crossover)


LOOP_FREQUENCIES = sweep(LOOP_START, 2e10, 20)
LOOPS = ("dm", "cm1", "cm2")


def loop_margins(small, loops=LOOPS):
    """Phase margins of the differential loop and of both common-mode loops at every point, by name"""
    result = {}
    if "dm" in loops:
        result["dm"] = return_ratio(differential(small, gm1=False), LOOP_FREQUENCIES, O1, IN, small.gm1,
                                    small.cdg1 - small.cgd1)
    if "cm1" in loops:
        result["cm1"] = return_ratio(common_mode(small, "m3"), LOOP_FREQUENCIES, O1, J1, small.gm3,
                                     small.cdg3 - small.cgd3)
    if "cm2" in loops:
        result["cm2"] = return_ratio(common_mode(small, "m7"), LOOP_FREQUENCIES, OUT, J2, small.gm7,
                                     small.cdg7 - small.cgd7)
    return {name: [phase_margin(LOOP_FREQUENCIES, row) for row in loop] for name, loop in result.items()}


def injected_loop(small, frequencies):
    """Loop gain -v(in)/v(gate) read through a voltage source in series with each input-pair gate

    This is what a loop bench with series probes at the gates reads. It differs from the return
    ratio of gm1 where the gate capacitance is not much larger in impedance than the input node.
    """
    rhs = np.zeros((small.count, 6))
    rhs[:, PROBE] = 1
    voltages = differential(small, gate="probe").solve(frequencies, rhs)
    return -voltages[..., IN] / voltages[..., GATE]


def open_loop(small, frequencies):
    """OTA gain from the input-pair gates to the outputs, with the filter network as its load"""
    net = differential(small, gate="driven")
    omega = 2j * np.pi * np.asarray(frequencies)
    rhs = np.zeros((small.count, len(frequencies), 4), dtype=complex)
    transcapacitance = small.cdg1 - small.cgd1
    rhs[..., O1] = -(small.gm1[:, None] - omega[None, :] * transcapacitance[:, None]) + omega[None, :] * small.cgd1[:, None]
    return net.solve(frequencies, rhs)[..., OUT]


def input_impedance(small, frequency):
    net = differential(small, rs=False)
    rhs = np.zeros((small.count, 4))
    rhs[:, IN] = 1
    return np.abs(net.solve([frequency], rhs)[:, 0, IN])


def corner(small, reference=REFERENCE_FREQUENCY, low=1e6, high=1e8):
    """Frequency where the transimpedance falls 3 dB below its value at the reference frequency"""
    net = differential(small)
    rhs = np.zeros((small.count, 4))
    rhs[:, IN] = 1
    frequencies = sweep(low, high, 60)
    target = np.abs(net.solve([reference], rhs)[:, 0, OUT]) / math.sqrt(2)
    magnitude = np.abs(net.solve(frequencies, rhs)[..., OUT])
    result = np.full(small.count, math.nan)
    low_bound = np.full(small.count, math.nan)
    high_bound = np.full(small.count, math.nan)
    for index in range(small.count):
        crossings = np.nonzero(magnitude[index] < target[index])[0]
        if len(crossings) and crossings[0] > 0:
            low_bound[index], high_bound[index] = frequencies[crossings[0] - 1], frequencies[crossings[0]]
    found = np.isfinite(low_bound)
    if not found.any():
        return result

    # bisect every point at once on the log of frequency
    rhs_found = rhs[found].astype(complex)
    g, c = net.g[found], net.c[found]
    low, high = low_bound[found], high_bound[found]
    for _ in range(40):
        middle = np.sqrt(low * high)
        y = g + 2j * np.pi * middle[:, None, None] * c
        value = np.abs(np.linalg.solve(y, rhs_found[..., None])[:, OUT, 0])
        above = value > target[found]
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    result[found] = np.sqrt(low * high)
    return result


def noise(small, low, high, points=61):
    """Per-node input-referred noise PSD averaged over the band, in total and by source"""
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    net = differential(small)
    z = net.transfer(frequencies, OUT)
    signal = np.abs(z[..., IN]) ** 2
    four_kt = 4 * BOLTZMANN * small.temperature[:, None]
    f = frequencies[None, :]

    def drain(name):
        gm = getattr(small, "gm" + name)
        sid = getattr(small, "sid" + name)[:, None]
        sfl = getattr(small, "sfl" + name)[:, None]
        rg = getattr(small, "rg" + name)[:, None]
        return sid + sfl / f + four_kt * rg * gm[:, None] ** 2

    psd = {
        "Rf": four_kt / small.rf[:, None] * np.abs(z[..., IN] + z[..., OUT]) ** 2,
        "M1": drain("1") * np.abs(z[..., O1]) ** 2,
        "M3": drain("3") * np.abs(z[..., O1]) ** 2,
        "RCM1": four_kt / small.rcm1[:, None] * np.abs(z[..., O1]) ** 2,
        "Rz": four_kt / small.rz[:, None] * np.abs(z[..., O1] - z[..., X]) ** 2,
        "M5": drain("5") * np.abs(z[..., OUT]) ** 2,
        "M7": drain("7") * np.abs(z[..., OUT]) ** 2,
        "RCM2": four_kt / small.rcm2[:, None] * np.abs(z[..., OUT]) ** 2,
    }
    result = {}
    for name, value in psd.items():
        referred = value / signal
        result[name] = np.trapezoid(referred, frequencies, axis=1) / (high - low)
    return result
