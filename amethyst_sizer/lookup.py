"""gm/ID table lookup"""

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from amethyst_sizer.equations import BOLTZMANN, KELVIN
from amethyst_sizer.tables import FORMAT, QUANTITIES, TableError, table_name
EXTENSIVE = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "sid", "sfl")

# edges are compared with this slack so that a grid value read back from JSON still counts as inside
SLACK = 1e-9


@dataclass(frozen=True)
class Point:
    """One operating point, per µm of gate width at the tables' finger width; PMOS voltages are magnitudes"""
    device: str
    corner: str
    temperature: float
    l: float
    vds: float
    vsb: float
    vgs: float
    id_w: float
    gm_w: float
    gds_w: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cdg_w: float
    sid_w: float
    sfl_w: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm_w / self.id_w

    @property
    def gm_gds(self):
        return self.gm_w / self.gds_w

    @property
    def ft(self):
        return self.gm_w / (2 * math.pi * self.cgg_w)

    @property
    def gamma(self):
        """White drain-noise factor, sid / (4kT·gm)"""
        return self.sid_w / (4 * BOLTZMANN * (self.temperature + KELVIN) * self.gm_w)

    @property
    def kf(self):
        """Gate-referred flicker PSD at 1 Hz times gate area, in V²·µm²/Hz"""
        return self.sfl_w / self.gm_w ** 2 * self.l


def check(nodes, value, name, unit):
    low, high = nodes[0], nodes[-1]
    if not low - SLACK <= value <= high + SLACK:
        raise TableError(f"{name} of {value:g} {unit} is outside the tables' {low:g} to {high:g} {unit}")


def lagrange(nodes, values):
    """Indices and weights of the (up to) four nodes around each value"""
    values = np.atleast_1d(values)
    count = min(4, len(nodes))
    index = np.clip(np.searchsorted(nodes, values) - 1, 0, len(nodes) - 2)
    first = np.clip(index - (count // 2 - 1), 0, len(nodes) - count)
    indices = first[:, None] + np.arange(count)
    points = nodes[indices]
    result = np.ones(points.shape)
    for j in range(count):
        for k in range(count):
            if k != j:
                result[:, j] *= (values - points[:, k]) / (points[:, j] - points[:, k])
    return indices, result


def combine(samples, weights):
    """Weighted sum over the last axis, in log where every sample is positive"""
    positive = np.all(samples > 0, axis=-1)
    linear = np.sum(samples * weights, axis=-1)
    logged = np.exp(np.sum(np.log(np.where(samples > 0, samples, 1.0)) * weights, axis=-1))
    return np.where(positive, logged, linear)


class Table:
    """One device at one corner and temperature"""

    def __init__(self, path, device, corner, temperature, manifest):
        self.path = path
        self.device, self.corner, self.temperature = device, corner, temperature
        try:
            with np.load(path, allow_pickle=False) as data:
                meta = json.loads(str(data["meta"]))
                self.vsb, self.l, self.vds, self.vgs = (np.asarray(data[k], dtype=float) for k in ("vsb", "l", "vds", "vgs"))
                self.data = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
        except FileNotFoundError:
            raise TableError(f"missing gm/ID table {path}; run make tables") from None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"garbled gm/ID table {path}: {error}") from None

        expected = {"format": FORMAT, "device": device, "corner": corner, "temperature": temperature}
        if any(meta.get(key) != value for key, value in expected.items()):
            raise TableError(f"garbled gm/ID table {path}: it holds {meta}, not {expected}")
        self.width = float(meta["finger_width_um"])
        for key in ("vsb", "l", "vds", "vgs"):
            if not np.allclose(getattr(self, key), manifest[key]):
                raise TableError(f"garbled gm/ID table {path}: its {key} axis differs from the manifest")
        shape = (len(self.vsb), len(self.l), len(self.vds), len(self.vgs))
        for name, array in self.data.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise TableError(f"garbled gm/ID table {path}: {name} is not a finite {shape} array")
        self.inverse_l = 1 / self.l[::-1]

    def values(self, l, vds, vsb, vgs, strict=True):
        """Every quantity at one L, VDS and VSB over an array of VGS

        The VGS curves of the neighbouring L, VDS and VSB nodes are aligned on
        their threshold voltage before they are blended. At a fixed VGS the body
        effect and the short-channel threshold shift move a device through weak
        and moderate inversion, and a plain blend then misses by several percent.
        Where the aligned VGS of a node falls off the grid, strict lookups fail and
        the others give NaN.
        """
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        check(self.l, l, "L", "um")
        check(self.vds, vds, "VDS", "V")
        check(self.vsb, vsb, "VSB", "V")
        if strict:
            for value in vgs:
                check(self.vgs, value, "VGS", "V")

        # neighbouring nodes with a weight, and their VGS curves
        axes = []
        for nodes, value in ((self.vsb, vsb), (self.inverse_l, 1 / l), (self.vds, vds)):
            (indices,), (node_weights,) = lagrange(nodes, value)
            if nodes is self.inverse_l:
                indices = len(self.l) - 1 - indices
            used = node_weights != 0
            axes.append((indices[used], node_weights[used]))
        (s, ws), (m, wm), (d, wd) = axes
        weights = np.einsum("i,j,k->ijk", ws, wm, wd).ravel()
        curves = {name: array[np.ix_(s, m, d)].reshape(len(weights), -1) for name, array in self.data.items()}
        rows = np.arange(len(weights))[:, None, None]

        # align on the threshold at the asked VGS
        indices, node_weights = lagrange(self.vgs, np.clip(vgs, self.vgs[0], self.vgs[-1]))
        threshold = combine(curves["vth"][rows, indices[None]], node_weights[None])
        aligned = vgs[None, :] + threshold - weights @ threshold
        outside = ((aligned < self.vgs[0] - SLACK) | (aligned > self.vgs[-1] + SLACK)).any(axis=0)
        if strict and outside.any():
            raise TableError(f"VGS of {vgs[np.nonzero(outside)[0][0]]:g} V is too close to the edge of the tables' "
                             f"VGS axis for L {l:g} um, VDS {vds:g} V and VSB {vsb:g} V between table nodes")

        indices, node_weights = lagrange(self.vgs, np.clip(aligned, self.vgs[0], self.vgs[-1]).ravel())
        indices = indices.reshape(*aligned.shape, -1)
        node_weights = node_weights.reshape(*aligned.shape, -1)
        result = {}
        for name, curve in curves.items():
            samples = combine(curve[rows, indices], node_weights)
            result[name] = np.where(outside, np.nan, combine(samples.T, weights))
        return result

    def at(self, l, vds, vsb, vgs):
        """Every quantity at one point"""
        return {name: float(value[0]) for name, value in self.values(l, vds, vsb, vgs).items()}

    def point(self, l, vds, vsb, vgs):
        values = self.at(l, vds, vsb, vgs)
        per_width = {name: values[name] / self.width for name in EXTENSIVE}
        return Point(self.device, self.corner, self.temperature, l, vds, vsb, vgs,
                     id_w=per_width["ids"], gm_w=per_width["gm"], gds_w=per_width["gds"],
                     cgg_w=per_width["cgg"], cgs_w=per_width["cgs"], cgd_w=per_width["cgd"], cdg_w=per_width["cdg"],
                     sid_w=per_width["sid"], sfl_w=per_width["sfl"],
                     vth=values["vth"], vdsat=values["vdsat"])

    def gm_id_column(self, l, vds, vsb):
        """gm/ID over the VGS nodes, and the node of its peak"""
        column = self.values(l, vds, vsb, self.vgs, strict=False)
        ratio = column["gm"] / column["ids"]
        valid = np.nonzero(np.isfinite(ratio))[0]
        return ratio, valid, int(valid[np.argmax(ratio[valid])])

    def gm_id_range(self, l, vds, vsb):
        """Least and greatest gm/ID from the peak towards strong inversion"""
        ratio, valid, peak = self.gm_id_column(l, vds, vsb)
        return float(ratio[valid[-1]]), float(ratio[peak])

    def vgs_for(self, l, vds, vsb, gm_id):
        """VGS of a gm/ID on the branch from the gm/ID peak towards strong inversion"""
        ratio, valid, peak = self.gm_id_column(l, vds, vsb)
        low, high = ratio[valid[-1]], ratio[peak]
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID of {gm_id:g} /V is outside the tables' {low:.4g} to {high:.4g} /V "
                             f"for {self.device} at {self.corner}, {self.temperature} C, L {l:g} um, "
                             f"VDS {vds:g} V, VSB {vsb:g} V")
        k = peak + int(np.nonzero(ratio[peak:] <= gm_id)[0][0])
        if k == peak:
            return float(self.vgs[peak])

        def error(vgs):
            values = self.at(l, vds, vsb, vgs)
            return values["gm"] / values["ids"] - gm_id

        return float(brentq(error, self.vgs[k - 1], self.vgs[k], xtol=1e-7))


class Tables:
    """The tables that make tables wrote into one folder"""

    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        manifest = self.folder / "manifest.json"
        try:
            self.manifest = json.loads(manifest.read_text())
        except FileNotFoundError:
            raise TableError(f"no gm/ID tables in {self.folder} (missing {manifest.name}); run make tables") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise TableError(f"garbled gm/ID manifest {manifest}: {error}") from None
        keys = ("format", "devices", "corners", "temperatures", "vsb", "l", "vds", "vgs")
        if not isinstance(self.manifest, dict) or any(key not in self.manifest for key in keys):
            raise TableError(f"garbled gm/ID manifest {manifest}: it lacks one of {', '.join(keys)}")
        if self.manifest["format"] != FORMAT:
            raise TableError(f"gm/ID manifest {manifest} is of format {self.manifest['format']}, not {FORMAT}; run make tables")
        self.cache = {}

    def table(self, device, corner, temperature):
        if device not in self.manifest["devices"]:
            raise TableError(f"no gm/ID table for device {device}; the tables hold {', '.join(self.manifest['devices'])}")
        if corner not in self.manifest["corners"]:
            raise TableError(f"no gm/ID table for corner {corner}; the tables hold {', '.join(self.manifest['corners'])}")
        match = [t for t in self.manifest["temperatures"] if abs(t - temperature) < SLACK]
        if not match:
            held = ", ".join(f"{t:g}" for t in self.manifest["temperatures"])
            raise TableError(f"no gm/ID table at {temperature:g} C; the tables hold {held} C and are not interpolated in temperature")
        key = (device, corner, match[0])
        if key not in self.cache:
            self.cache[key] = Table(self.folder / table_name(*key), *key, self.manifest)
        return self.cache[key]

    def lookup(self, device, corner, temperature, l, vds, vsb=0.0, gm_id=None, vgs=None):
        """Point of one device at a gm/ID or at a VGS, with L in µm and voltages in V"""
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        table = self.table(device, corner, temperature)
        if gm_id is not None:
            if not gm_id > 0:
                raise TableError(f"gm/ID of {gm_id:g} /V is not positive")
            vgs = table.vgs_for(l, vds, vsb, gm_id)
        return table.point(l, vds, vsb, vgs)

    def gm_id_range(self, device, corner, temperature, l, vds, vsb=0.0):
        """Least and greatest gm/ID that a lookup at this L, VDS and VSB can reach"""
        return self.table(device, corner, temperature).gm_id_range(l, vds, vsb)
