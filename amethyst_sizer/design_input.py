"""Design and limits files of the filter"""

import math
import os
from dataclasses import dataclass

from amethyst_sizer import measure
from amethyst_sizer.model import Point

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40, 27, 125)
CODES = (0, 3)
ROWS = ("gain_dc", "zin", "noise", "pm_dm", "pm_cm", "f3db", "idd")
# nodes of the half circuits and the nets whose wiring loads each
WIRING_NODES = {"vin": ("vinp", "vinn"), "o1": ("o1p", "o1n"), "vout": ("voutp", "voutn"), "cm1": ("cm1",),
                "cm2": ("cm2",), "tail": ("tail",)}
WIRING_NETS = tuple(net for nets in WIRING_NODES.values() for net in nets)
DEVICE_NAMES = ("M1", "M3", "M5", "M7", "MR", "MT", "MCM", "MS", "MSW")


class SizingError(ValueError):
    """A design or limits file that cannot be read, or a choice that cannot be made"""


def read_toml(path, what):
    return measure.read_toml(path, what, SizingError)


def entry(table, key, where, kind=float, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{where} lacks {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str):
            raise SizingError(f"{where} gives {key} = {value!r}, not a name")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} gives {key} = {value!r}, not a number")
    if kind is int and value != int(value):
        raise SizingError(f"{where} gives {key} = {value!r}, not a whole number")
    if positive and value <= 0:
        raise SizingError(f"{where} gives {key} = {value!r}, which must be positive")
    return kind(value)


@dataclass
class Design:
    path: str
    iref: float
    rm_eff: float
    conversion_gain: float
    load: float
    nominal: Point
    devices: dict
    finger_width: float
    passives: dict
    ccm_ladder: list
    ratio_start: float
    margins: dict
    wiring: dict


def load_design(path):
    data = read_toml(path, "design file")
    where = f"design file {path}"
    try:
        conditions = data["conditions"]
        nominal = data["nominal"]
        devices = data["devices"]
    except KeyError as error:
        raise SizingError(f"{where} lacks its [{error.args[0]}] table") from None

    point = Point(entry(nominal, "corner", f"{where} [nominal]", str), entry(nominal, "vdd", f"{where} [nominal]"),
                  entry(nominal, "temperature", f"{where} [nominal]", int, positive=False),
                  entry(nominal, "trim_tail", f"{where} [nominal]", int, positive=False),
                  entry(nominal, "trim_icm", f"{where} [nominal]", int, positive=False))
    if point.corner not in CORNERS or point.trim_tail not in range(4) or point.trim_icm not in range(4):
        raise SizingError(f"{where} [nominal] names corner {point.corner!r} and codes "
                          f"{point.trim_tail}, {point.trim_icm}; corners are {', '.join(CORNERS)} and codes 0 to 3")

    parsed = {}
    for name in DEVICE_NAMES:
        spec = devices.get(name) if isinstance(devices, dict) else None
        at = f"{where} [devices.{name}]"
        if spec is None:
            raise SizingError(f"{where} lacks [devices.{name}]")
        if not isinstance(spec, dict):
            raise SizingError(f"{where} gives devices.{name} = {spec!r}, not a table")
        if name in ("M1", "M3", "M7", "MR"):
            parsed[name] = {"gm_id": entry(spec, "gm_id", at), "l": entry(spec, "l_um", at)}
        if name in ("M1", "M3", "M7"):
            parsed[name]["multiple"] = entry(spec, "finger_multiple", at, int)
        if name == "MR":
            parsed[name]["fingers"] = entry(spec, "fingers", at, int)
        if name in ("M5", "MT", "MCM"):
            expected = "M3" if name == "M5" else "MR"
            if spec.get("mirror_of") != expected:
                raise SizingError(f"{at} must give mirror_of = \"{expected}\"")
        if name == "M5":
            parsed[name] = {"l": entry(spec, "l_um", at), "multiple": entry(spec, "finger_multiple", at, int)}
        if name == "MT":
            parsed[name] = {"step": entry(spec, "step", at)}
        if name == "MCM":
            parsed[name] = {"code0": entry(spec, "code0_ua", at) * 1e-6, "step": entry(spec, "step_ua", at) * 1e-6}
        if name == "MS":
            parsed[name] = {"bias_fingers": entry(spec, "bias_fingers", at, int),
                            **{key[:-3]: entry(spec, key, at) for key in ("sense_w_um", "sense_l_um", "pull_w_um", "pull_l_um")}}
        if name == "MSW":
            parsed[name] = {key[:-3]: entry(spec, key, at) for key in
                            ("pass_w_um", "pass_l_um", "inverter_n_w_um", "inverter_p_w_um", "inverter_l_um")}

    passives = data.get("passives", {})
    at = f"{where} [passives]"
    passive = {key: entry(passives, key, at) for key in
               ("rppd_width_um", "rz_width_um", "rcm_width_um", "rcm1_ohm", "rcm2_ohm", "rz_times_gm5")}
    passive["cf_units"] = entry(passives, "cf_units", at, int)
    search = data.get("search", {})
    ladder = search.get("ccm_ladder_pf")
    if (not isinstance(ladder, list) or not ladder
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in ladder)
            or sorted(ladder) != ladder):
        raise SizingError(f"{where} [search] ccm_ladder_pf must be a rising list of positive capacitances")
    margins = data.get("margins", {})
    margin = {key: entry(margins, key, f"{where} [margins]") for key in
              ("noise_fraction", "f3db_edge_fraction", "phase_deg", "gain_db", "zin_fraction", "idd_fraction",
               "headroom_v", "gate_noise_fraction", "slow_gbw_mhz")}
    wiring = read_wiring(data.get("wiring"), where)
    return Design(str(path), entry(conditions, "iref_ua", f"{where} [conditions]") * 1e-6,
                  entry(conditions, "rm_eff_ohm", f"{where} [conditions]"),
                  entry(conditions, "conversion_gain", f"{where} [conditions]"),
                  entry(conditions, "load_pf", f"{where} [conditions]") * 1e-12,
                  point, parsed, entry(data.get("fingers", {}), "width_um", f"{where} [fingers]"),
                  passive, [v * 1e-12 for v in ladder],
                  entry(search, "second_stage_ratio_start", f"{where} [search]"), margin, wiring)


def read_wiring(table, where):
    """Wiring capacitance to ground of each node of the half circuits in F, from the nets' own values in pF

    The half circuits take one value for both sides of a pair of nets, so the two must be equal.
    """
    if not isinstance(table, dict):
        raise SizingError(f"{where} lacks its [wiring] table")
    unknown = sorted(set(table) - set(WIRING_NETS))
    if unknown:
        raise SizingError(f"{where} [wiring] names {', '.join(unknown)}; the nets are {', '.join(WIRING_NETS)}")
    values = {net: entry(table, net, f"{where} [wiring]", positive=False) for net in WIRING_NETS}
    wiring = {}
    for node, nets in WIRING_NODES.items():
        if len({values[net] for net in nets}) > 1:
            raise SizingError(f"{where} [wiring] gives {' and '.join(nets)} unequal capacitances; the half circuits "
                              "take one value for both sides")
        if values[nets[0]] < 0:
            raise SizingError(f"{where} [wiring] gives {nets[0]} a negative capacitance")
        wiring[node] = values[nets[0]] * 1e-12
    return wiring


def load_limits(path):
    data = read_toml(path, "limits file")
    rows = {}
    for row in data.get("spec", []):
        if isinstance(row, dict) and "name" in row:
            rows[row["name"]] = row
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"limits file {path} has no row {missing[0]}")
    limits = {}
    for name, row in rows.items():
        low, high = row.get("min"), row.get("max")
        for value in (low, high):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise SizingError(f"limits file {path} gives row {name} a limit of {value!r}")
        if low is None and high is None:
            raise SizingError(f"limits file {path} gives row {name} no limit")
        if low is not None and high is not None and not low < high:
            raise SizingError(f"limits file {path} gives row {name} a min of {low} that is not under its max of {high}")
        limits[name] = {"min": low, "max": high, "unit": row.get("unit", ""), "at": row.get("at", {}),
                        "stretch": bool(row.get("stretch", False))}
    limits["other"] = [name for name in rows if name not in ROWS]

    # passive corner of each process corner
    passive = {}
    for corner in data.get("corner", []):
        process, res, cap = corner.get("process"), corner.get("res", "typ"), corner.get("cap", "typ")
        if res != cap:
            raise SizingError(f"limits file {path} pairs process {process} with res {res} and cap {cap}; "
                              "the sizer takes rppd and cap_cmim at one corner")
        if process in passive and passive[process] != res:
            raise SizingError(f"limits file {path} pairs process {process} with two passive corners")
        passive[process] = res
    limits["passive"] = {corner: passive.get(corner, "typ") for corner in CORNERS}
    return limits


def add_inputs(parser):
    """Options for the limits file, the kit measurements that the sizer's model reads, and its workers"""
    parser.add_argument("--limits", default="signoff/aaf.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--passives", default="build/passives")
    parser.add_argument("--junctions", default="build/junctions")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)


# grid

def grid(limits):
    return [Point(c, v, t, a, b, limits["passive"][c])
            for c in CORNERS for v in SUPPLIES for t in TEMPERATURES for a in CODES for b in CODES]


def applies(limits, row, point):
    """Whether a row's own grid (its at table) holds this point's supply, temperature and codes"""
    at = limits[row]["at"]
    for key, value in (("vdd", point.vdd), ("temp", point.temperature),
                       ("trim_tail", point.trim_tail), ("trim_icm", point.trim_icm)):
        if key in at:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if key in ("vdd", "temp") and not any(abs(value - a) < 1e-9 for a in allowed):
                return False
            if key.startswith("trim") and value not in allowed:
                return False
    return True
