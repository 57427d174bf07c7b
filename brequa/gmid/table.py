# ==============================================================================
# table.py
# gm/ID table loader and interpolating reader
# ==============================================================================
import json
import math
import pathlib
import zipfile
from dataclasses import dataclass

import numpy as np

from . import sweep

ROOT = pathlib.Path(__file__).resolve().parents[2] / "build" / "gmid"

# Tolerance on a query at a grid edge, so that an edge value read back from the grid is inside
EDGE_V = 1e-9

# Fine step of the VGS scan that brackets a gm/ID before bisection
SCAN_V = 0.001

Q = {name: k for k, name in enumerate(sweep.QUANTITIES)}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """A device's small-signal figures at one bias point: currents and conductances per finger
    (A, S), capacitances per finger (F), voltages (V) in the device's own sense."""
    device: str
    corner: str
    temp_c: int
    w_um: float
    l_um: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    css: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def id_w(self):
        """Current density, A/um"""
        return self.id / self.w_um

    @property
    def gm_gds(self):
        return self.gm / self.gds

    @property
    def ft_hz(self):
        return self.gm / (2 * math.pi * self.cgg)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def inside(name, value, values):
    if not values[0] - EDGE_V <= value <= values[-1] + EDGE_V:
        raise TableError(f"{name} = {value:g} V is outside the table, "
                         f"{values[0]:g} to {values[-1]:g} V")
    return min(max(value, values[0]), values[-1])


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def weights(values, x):
    """Indices and weights of the four-point Lagrange cubic through the grid points about x,
    moved inwards at the ends of the grid."""
    step = values[1] - values[0]
    u = (np.asarray(x, dtype=float) - values[0]) / step
    start = np.clip(np.floor(u).astype(int) - 1, 0, len(values) - 4)
    nodes = start[..., None] + np.arange(4)
    w = np.ones(nodes.shape)
    for j in range(4):
        for k in range(4):
            if j != k:
                w[..., j] *= (u - nodes[..., k]) / (j - k)
    return nodes, w


def cubic_at(values, line, x):
    """The cubic of weights() at one point, on the leading axis of line; the same weights in
    plain arithmetic, because the bisections call it thousands of times."""
    u = (x - values[0]) / (values[1] - values[0])
    start = min(max(math.floor(u) - 1, 0), len(values) - 4)
    t = u - start
    w = (-(t - 1) * (t - 2) * (t - 3) / 6, t * (t - 2) * (t - 3) / 2,
         -t * (t - 1) * (t - 3) / 2, t * (t - 1) * (t - 2) / 6)
    return (w[0] * line[start] + w[1] * line[start + 1] + w[2] * line[start + 2]
            + w[3] * line[start + 3])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class Table:
    """One device at one corner and temperature, every finger size it was swept at."""

    def __init__(self, path, device=None, corner=None, temp_c=None):
        self.path = pathlib.Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as npz:
                meta = json.loads(str(npz["meta"]))
                self.axes = {name: np.asarray(npz[name], dtype=float)
                             for name in ("vgs", "vds", "vsb")}
                data = np.asarray(npz["data"], dtype=float)
        except FileNotFoundError:
            raise TableError(f"{self.path}: no such table; run make to sweep it") from None
        except (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile) as e:
            raise TableError(f"{self.path}: not a readable table ({e})") from None

        try:
            self.device, self.corner, self.temp_c = meta["device"], meta["corner"], meta["temp_c"]
            self.geometries = [tuple(float(v) for v in g) for g in meta["geometries_um"]]
            fmt, quantities = meta["format"], meta["quantities"]
        except (KeyError, TypeError, ValueError) as e:
            raise TableError(f"{self.path}: garbled settings ({e})") from None
        if fmt != sweep.FORMAT or quantities != list(sweep.QUANTITIES):
            raise TableError(f"{self.path}: swept by another version of the sweep; run make")
        asked = (device, corner, temp_c)
        held = (self.device, self.corner, self.temp_c)
        for want, have in zip(asked, held):
            if want is not None and want != have:
                raise TableError(f"{self.path}: holds {held}, not {asked}")
        try:
            sweep.validate(data, self.axes, str(self.path))
        except sweep.SweepError as e:
            raise TableError(str(e)) from None
        if len(self.geometries) != data.shape[0]:
            raise TableError(f"{self.path}: {len(self.geometries)} finger sizes listed, "
                             f"{data.shape[0]} in the data")
        self.meta = meta

        # Interpolated as log ID, the conductances over ID and the rest as they are, because
        # ID grows about 2x a VGS step in weak inversion while those stay smooth
        smooth = data.copy()
        smooth[..., Q["id"]] = np.log(data[..., Q["id"]])
        for name in ("gm", "gds", "gmb"):
            smooth[..., Q[name]] = data[..., Q[name]] / data[..., Q["id"]]
        self._smooth = smooth

    # --------------------------------------------------------------------------
    # Finger sizes
    # --------------------------------------------------------------------------

    @property
    def lengths_um(self):
        return sorted({l for _, l in self.geometries})

    def geometry(self, l_um, w_um=None):
        """Index of the swept finger (W, L); any other size is refused by name."""
        native = self.device == "nfet_03v3_nvt"
        sizes = ", ".join(f"({w:g}, {l:g})" for w, l in self.geometries)
        if native and w_um is None:
            raise TableError(f"{self.device} needs W and L: it has a model only at "
                             f"{len(self.geometries)} finger sizes (W, L) um: {sizes}")
        for k, (w, l) in enumerate(self.geometries):
            if math.isclose(l, l_um, abs_tol=1e-6) and (
                    w_um is None or math.isclose(w, w_um, abs_tol=1e-6)):
                return k
        if native:
            raise TableError(f"{self.device} has a model only at {len(self.geometries)} finger "
                             f"sizes (W, L) um: {sizes}; ({w_um:g}, {l_um:g}) is not one")
        if not any(math.isclose(l, l_um, abs_tol=1e-6) for _, l in self.geometries):
            raise TableError(f"{self.device}: L = {l_um:g} um is not swept; lengths: "
                             f"{', '.join(f'{l:g}' for l in self.lengths_um)} um")
        raise TableError(f"{self.device}: the table holds fingers of W = "
                         f"{self.geometries[0][0]:g} um, not {w_um:g} um")

    # --------------------------------------------------------------------------
    # Lookups
    # --------------------------------------------------------------------------

    def _along_vgs(self, k, vds, vsb):
        """Every smoothed quantity on the VGS grid, interpolated to (VDS, VSB)."""
        nodes_d, w_d = weights(self.axes["vds"], vds)
        nodes_b, w_b = weights(self.axes["vsb"], vsb)
        block = self._smooth[k][np.ix_(nodes_b, nodes_d)]
        return np.einsum("b,d,bdgq->gq", w_b, w_d, block)

    def _point(self, k, vgs, vds, vsb, line):
        smooth = cubic_at(self.axes["vgs"], line, float(vgs))
        value = dict(zip(sweep.QUANTITIES, smooth))
        value["id"] = math.exp(value["id"])
        for name in ("gm", "gds", "gmb"):
            value[name] *= value["id"]
        w_um, l_um = self.geometries[k]
        return Point(self.device, self.corner, self.temp_c, w_um, l_um, float(vgs), float(vds),
                     float(vsb), **{name: float(v) for name, v in value.items()})

    def at(self, l_um, vgs, vds, vsb=0.0, w_um=None):
        """Figures at a bias point; a voltage outside the grid is refused."""
        k = self.geometry(l_um, w_um)
        vgs = inside("VGS", vgs, self.axes["vgs"])
        vds = inside("VDS", vds, self.axes["vds"])
        vsb = inside("VSB", vsb, self.axes["vsb"])
        return self._point(k, vgs, vds, vsb, self._along_vgs(k, vds, vsb))

    def gm_id_range(self, l_um, vds, vsb=0.0, w_um=None):
        """The least and greatest gm/ID that at_gmid answers at this VDS and VSB."""
        k = self.geometry(l_um, w_um)
        vds = inside("VDS", vds, self.axes["vds"])
        vsb = inside("VSB", vsb, self.axes["vsb"])
        vgs, ratio = self._branch(k, self._along_vgs(k, vds, vsb), vds, vsb)
        return float(ratio.min()), float(ratio.max())

    def _scan(self, line, name):
        """One smoothed quantity on a fine VGS scan of the whole grid."""
        values = self.axes["vgs"]
        vgs = np.linspace(values[0], values[-1], round((values[-1] - values[0]) / SCAN_V) + 1)
        nodes, w = weights(values, vgs)
        return vgs, np.einsum("sj,sj->s", w, line[nodes, Q[name]])

    def _branch(self, k, line, vds, vsb):
        """gm/ID from its peak up to the grid's last VGS: the branch on which each gm/ID has
        exactly one VGS."""
        vgs, ratio = self._scan(line, "gm")
        peak = int(np.argmax(ratio))
        vgs, ratio = vgs[peak:], ratio[peak:]
        # Past the peak gm/ID falls with VGS; a rise further up would give two answers
        if np.any(np.diff(ratio) >= 0):
            rise = vgs[1:][np.diff(ratio) >= 0][0]
            raise TableError(f"{self.device} L = {self.geometries[k][1]:g} um: gm/ID rises "
                             f"again at VGS = {rise:.3f} V, VDS = {vds:g} V, VSB = {vsb:g} V")
        return vgs, ratio

    def _solve(self, line, name, target, low, high):
        """The VGS between low and high at which the interpolant of one smoothed quantity meets
        target, by bisection of the interpolant itself."""
        values, column = self.axes["vgs"], line[:, Q[name]]
        start = float(cubic_at(values, column, low)) - target
        for _ in range(60):
            middle = 0.5 * (low + high)
            excess = float(cubic_at(values, column, middle)) - target
            if (excess > 0 and start > 0) or (excess < 0 and start < 0):
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def at_gmid(self, l_um, gm_id, vds, vsb=0.0, w_um=None):
        """Figures at a gm/ID (1/V), with the VGS that gives it, on the branch above the peak
        of gm/ID; a gm/ID outside that branch, or a VDS or VSB outside the grid, is refused."""
        k = self.geometry(l_um, w_um)
        vds = inside("VDS", vds, self.axes["vds"])
        vsb = inside("VSB", vsb, self.axes["vsb"])
        line = self._along_vgs(k, vds, vsb)
        vgs, ratio = self._branch(k, line, vds, vsb)
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the table, {ratio[-1]:.3f} to "
                             f"{ratio[0]:.3f} /V for {self.device} L = {self.geometries[k][1]:g} "
                             f"um at VDS = {vds:g} V, VSB = {vsb:g} V")
        j = int(np.searchsorted(-ratio, -gm_id))
        root = self._solve(line, "gm", gm_id, vgs[max(j - 1, 0)], vgs[min(j, len(vgs) - 1)])
        return self._point(k, root, vds, vsb, line)

    def at_id(self, l_um, id_a, vds, vsb=0.0, w_um=None):
        """Figures at a drain current per finger (A), with the VGS that gives it; a current outside
        the grid's span at this VDS and VSB is refused."""
        k = self.geometry(l_um, w_um)
        vds = inside("VDS", vds, self.axes["vds"])
        vsb = inside("VSB", vsb, self.axes["vsb"])
        line = self._along_vgs(k, vds, vsb)
        vgs, log_id = self._scan(line, "id")
        if np.any(np.diff(log_id) <= 0):
            fall = vgs[1:][np.diff(log_id) <= 0][0]
            raise TableError(f"{self.device} L = {self.geometries[k][1]:g} um: ID falls with VGS "
                             f"at VGS = {fall:.3f} V, VDS = {vds:g} V, VSB = {vsb:g} V")
        if not id_a > 0 or not log_id[0] <= math.log(id_a) <= log_id[-1]:
            raise TableError(f"ID = {id_a:g} A is outside the table, {math.exp(log_id[0]):.3g} to "
                             f"{math.exp(log_id[-1]):.3g} A for {self.device} L = "
                             f"{self.geometries[k][1]:g} um at VDS = {vds:g} V, VSB = {vsb:g} V")
        j = int(np.searchsorted(log_id, math.log(id_a)))
        root = self._solve(line, "id", math.log(id_a), vgs[max(j - 1, 0)],
                           vgs[min(j, len(vgs) - 1)])
        return self._point(k, root, vds, vsb, line)


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(device, corner, temp_c, root=None):
    """The table of one device at one condition, from build/gmid or `root`."""
    try:
        sweep.check_condition(device, corner, temp_c)
    except sweep.SweepError as e:
        raise TableError(str(e)) from None
    path = pathlib.Path(root or ROOT) / f"{sweep.table_name(device, corner, temp_c)}.npz"
    return Table(path, device, corner, temp_c)
