import bisect
import itertools
import json
import math
import os
import zipfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ebes import kits
from ebes.errors import EbesError
from ebes.tables import DEVICES, QUANTITIES, digest, separate_replica, table_file

AXES = ("l_um", "vgs", "vds", "vsb")

# quantities that span decades are interpolated on asinh(q / scale), which is logarithmic
# above the scale and linear through zero
SPANNING = {"id": 1e-15, "gm": 1e-15, "gds": 1e-15, "gmb": 1e-15}

# capacitances grow with the gate area, so they are interpolated in L and not in log L
LINEAR_IN_LENGTH = ("cgg", "cgs", "cgd", "cdd")

# a query may sit this far outside an axis through rounding
EDGE_TOLERANCE = 1e-9

# the inversion of gm/ID solves VGS to this
VGS_TOLERANCE_V = 1e-7


def table_path(kit_name, corner, folder=os.path.join("build", "tables"), replica=False):
    """The table of a kit and corner, or of its replica, which is the core's where both share a finger width."""
    return table_file(folder, kit_name, corner, replica and separate_replica(kit_name))


class Lookup:
    """Interpolation in the gm/ID table of one device at one kit and corner."""

    def __init__(self, path, device):
        if device not in DEVICES:
            raise EbesError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
        self.path = Path(path)
        self.device = device
        try:
            with np.load(self.path, allow_pickle=False) as table:
                columns = {key: table[key] for key in table.files}
        except FileNotFoundError:
            raise EbesError(f"no table at {self.path}; make tables builds it") from None
        except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
            raise EbesError(f"{self.path} is not a readable table: {error}") from None

        missing = [key for key in (*AXES, "meta", *(f"{device}_{q}" for q in QUANTITIES)) if key not in columns]
        if missing:
            raise EbesError(f"{self.path} has no {', '.join(missing)}")
        try:
            self.meta = json.loads(str(columns["meta"]))
        except json.JSONDecodeError:
            raise EbesError(f"{self.path} has garbled metadata") from None
        if not isinstance(self.meta, dict):
            raise EbesError(f"{self.path} has garbled metadata")
        if self.meta.get("digest") != digest(columns):
            raise EbesError(f"{self.path} does not match the digest it was written with")
        self.kit = self.meta.get("kit")
        self.corner = self.meta.get("corner")
        self.finger_w_um = self.meta.get("finger_w_um")
        if not isinstance(self.finger_w_um, (int, float)) or self.finger_w_um <= 0:
            raise EbesError(f"{self.path} gives no finger width")

        self.axes = {axis: np.asarray(columns[axis], dtype=float) for axis in AXES}
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        for axis, values in self.axes.items():
            if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
                raise EbesError(f"{self.path}: axis {axis} is not rising")
        if self.axes["l_um"][0] <= 0:
            raise EbesError(f"{self.path}: axis l_um does not start above zero")
        self.data = {}
        for quantity in QUANTITIES:
            values = np.asarray(columns[f"{device}_{quantity}"], dtype=float)
            if values.shape != shape:
                raise EbesError(f"{self.path}: {device} {quantity} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise EbesError(f"{self.path}: {device} {quantity} holds a non-finite value")
            self.data[quantity] = values
        self._grids = {}
        self._axis_lists = {}
        self.bounds = {axis: (values[0], values[-1]) for axis, values in self.axes.items()}
        self._drain = list(self.axes["vds"])

    @classmethod
    def open(cls, kit_name, corner, device, folder=os.path.join("build", "tables"), replica=False):
        """One device of the table of a kit and corner, or of the replica's table."""
        kits.load(kit_name)
        lookup = cls(table_path(kit_name, corner, folder, replica), device)
        if lookup.kit != kit_name or lookup.corner != corner:
            raise EbesError(f"{lookup.path} holds {lookup.kit} {lookup.corner}, not {kit_name} {corner}")
        return lookup

    def _check(self, axis, value):
        values = self.axes[axis]
        low, high = values[0], values[-1]
        outside = ~np.isfinite(value) | (value < low - EDGE_TOLERANCE) | (value > high + EDGE_TOLERANCE)
        if np.any(outside):
            raise EbesError(f"{axis} {value[outside][0]:g} is outside the table's {low:g} to {high:g} "
                            f"({self.path})")
        return np.clip(value, low, high)

    def _grid(self, quantity):
        """The axes log L (or L), VGS and VSB of a quantity, and its values with the drain axis last."""
        if quantity not in self._grids:
            values = self.data[quantity]
            if quantity in SPANNING:
                values = np.arcsinh(values / SPANNING[quantity])
            axes = (self._length_axis(quantity, self.axes["l_um"]), self.axes["vgs"], self.axes["vsb"])
            self._grids[quantity] = (axes, np.ascontiguousarray(np.moveaxis(values, 2, 3)))
        return self._grids[quantity]

    def _columns(self, quantity, points, drain):
        """The quantity at each point's drain column, linear in the other three axes between table points.

        The sum runs over the corners of the cell in the order of scipy's
        RegularGridInterpolator, which it replaces, and reads only the drain columns that the
        last step needs, where that class built the whole drain axis at every point.
        """
        axes, values = self._grid(quantity)
        lower, upper = [], []
        for axis, x in zip(axes, points):
            index = np.clip(np.searchsorted(axis, x, side="left") - 1, 0, len(axis) - 2)
            fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
            lower.append((index, 1 - fraction))
            upper.append((index + 1, fraction))
        result = np.array([0.0])
        for corner in itertools.product(*zip(lower, upper)):
            indices, weights = zip(*corner)
            weight = np.array([1.0])
            for part in weights:
                weight = weight * part
            result = result + values[(*indices, drain)] * weight
        if quantity in SPANNING:
            result = np.sinh(result) * SPANNING[quantity]
        return result

    @staticmethod
    def _length_axis(quantity, l_um):
        return l_um if quantity in LINEAR_IN_LENGTH else np.log(l_um)

    def _scalar(self, quantity, point):
        """value() at one bias point, in the same arithmetic, without the cost of arrays."""
        axes, values = self._grid(quantity)
        checked = []
        for axis, x in zip(AXES, point):
            low, high = self.bounds[axis]
            if not math.isfinite(x) or x < low - EDGE_TOLERANCE or x > high + EDGE_TOLERANCE:
                raise EbesError(f"{axis} {x:g} is outside the table's {low:g} to {high:g} ({self.path})")
            checked.append(min(max(x, low), high))
        l_um, vgs, vds, vsb = checked
        lower, upper = [], []
        for axis, grid, x in zip(axes, self._lists(quantity), (self._length(quantity, l_um), vgs, vsb)):
            index = min(max(bisect.bisect_left(grid, x) - 1, 0), len(grid) - 2)
            fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
            lower.append((index, 1 - fraction))
            upper.append((index + 1, fraction))
        row = 0.0
        for corner in itertools.product(*zip(lower, upper)):
            indices, weights = zip(*corner)
            weight = np.float64(1.0)
            for part in weights:
                weight = weight * part
            row = row + values[indices] * weight
        if quantity in SPANNING:
            row = np.sinh(row) * SPANNING[quantity]
        drain = self.axes["vds"]
        index = min(max(bisect.bisect_right(self._drain, vds) - 1, 0), len(drain) - 2)
        fraction = (vds - drain[index]) / (drain[index + 1] - drain[index])
        return float(row[index] * (1 - fraction) + row[index + 1] * fraction)

    def _lists(self, quantity):
        if quantity not in self._axis_lists:
            axes, _ = self._grid(quantity)
            self._axis_lists[quantity] = [list(axis) for axis in axes]
        return self._axis_lists[quantity]

    def _length(self, quantity, l_um):
        # the array's own log, so that a point gives the same bits on either path
        return l_um if quantity in LINEAR_IN_LENGTH else np.log(np.array([l_um]))[0]

    def value(self, quantity, l_um, vgs, vds, vsb=0.0):
        """One quantity at the given bias, interpolated between table points."""
        if quantity not in QUANTITIES:
            raise EbesError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")
        if all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (l_um, vgs, vds, vsb)):
            return self._scalar(quantity, (float(l_um), float(vgs), float(vds), float(vsb)))
        l_um, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (l_um, vgs, vds, vsb)))
        shape = l_um.shape
        l_um = self._check("l_um", l_um.ravel())
        vgs = self._check("vgs", vgs.ravel())
        vds = self._check("vds", vds.ravel())
        vsb = self._check("vsb", vsb.ravel())

        # drain axis last and linear, because the current passes through zero at VDS = 0
        drain = self.axes["vds"]
        index = np.clip(np.searchsorted(drain, vds, side="right") - 1, 0, len(drain) - 2)
        fraction = (vds - drain[index]) / (drain[index + 1] - drain[index])
        points = (self._length_axis(quantity, l_um), vgs, vsb)
        low, high = self._columns(quantity, points, index), self._columns(quantity, points, index + 1)
        result = low * (1 - fraction) + high * fraction
        result = result.reshape(shape)
        return float(result) if result.ndim == 0 else result

    def gm_id(self, l_um, vgs, vds, vsb=0.0):
        return self.value("gm", l_um, vgs, vds, vsb) / self.value("id", l_um, vgs, vds, vsb)

    def gm_gds(self, l_um, vgs, vds, vsb=0.0):
        return self.value("gm", l_um, vgs, vds, vsb) / self.value("gds", l_um, vgs, vds, vsb)

    def ft(self, l_um, vgs, vds, vsb=0.0):
        """Transit frequency gm / (2 pi Cgg) in Hz."""
        return self.value("gm", l_um, vgs, vds, vsb) / (2 * math.pi * self.value("cgg", l_um, vgs, vds, vsb))

    def branch(self, l_um, vds, vsb=0.0):
        """VGS and gm/ID at the table's gate steps from the peak of gm/ID to the top of the axis."""
        gates = self.axes["vgs"]
        curve = self.gm_id(l_um, gates, vds, vsb)
        if not np.all(np.isfinite(curve)):
            raise EbesError(f"{self.device} carries no current somewhere along VGS at vds={vds:g} V")

        # below the peak, leakage bends gm/ID down again
        peak = int(np.argmax(curve))
        if len(curve) - peak < 3:
            raise EbesError(f"gm/ID of {self.device} at L={l_um:g} um, vds={vds:g} V does not fall "
                            f"towards the top of the table")
        return gates[peak:], curve[peak:]

    def vgs_for(self, gm_id, l_um, vds, vsb=0.0):
        """The highest VGS above the peak of gm/ID at which the device reaches the given gm/ID.

        Some models let gm/ID rise again for a while in moderate inversion, so a gm/ID can have
        more than one VGS. The highest is the one furthest into strong inversion.
        """
        gates, curve = self.branch(l_um, vds, vsb)
        if not curve.min() <= gm_id <= curve.max():
            raise EbesError(f"gm/ID {gm_id:g} is outside the table's {curve.min():.3g} to {curve.max():.3g} "
                            f"for {self.device} at L={l_um:g} um, vds={vds:g} V")
        crossing = np.nonzero((curve[:-1] - gm_id) * (curve[1:] - gm_id) <= 0)[0][-1]
        low, high = gates[crossing], gates[crossing + 1]
        if curve[crossing + 1] == gm_id:
            return float(high)
        if curve[crossing] == gm_id:
            return float(low)
        return brentq(lambda v: self.gm_id(l_um, v, vds, vsb) - gm_id, low, high, xtol=VGS_TOLERANCE_V)

    def density(self, gm_id, l_um, vds, vsb=0.0):
        """Drain current per um of width at the given gm/ID, in A/um."""
        vgs = self.vgs_for(gm_id, l_um, vds, vsb)
        return self.value("id", l_um, vgs, vds, vsb) / self.finger_w_um


def _pick(lookups, quantity, point, larger):
    if not lookups:
        raise EbesError("no tables to compare")
    values = {name: lookup.value(quantity, **point) for name, lookup in lookups.items()}
    chosen = max(values, key=values.get) if larger else min(values, key=values.get)
    return chosen, values[chosen]


def least(lookups, quantity, **point):
    """The corner whose table gives the least value at the point, and that value."""
    return _pick(lookups, quantity, point, larger=False)


def greatest(lookups, quantity, **point):
    """The corner whose table gives the greatest value at the point, and that value."""
    return _pick(lookups, quantity, point, larger=True)
