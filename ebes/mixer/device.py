import numpy as np
from scipy.interpolate import make_interp_spline

from ebes.errors import EbesError
from ebes.mos import EDGE_TOLERANCE, SPANNING

# a quintic along VGS keeps the third derivative of the current smooth, which the
# intermodulation products depend on
SPLINE_ORDER = 5


def table_index(lookup, l_um):
    """Index of a length that the table holds, since the current between lengths is off by several per cent."""
    lengths = lookup.axes["l_um"]
    found = np.nonzero(np.abs(lengths - l_um) <= EDGE_TOLERANCE)[0]
    if not len(found):
        raise EbesError(f"L = {l_um:g} um is not a length of the table {lookup.path}")
    return int(found[0])


class SmoothCurrent:
    """Drain current of one finger at one table length, smooth along VGS.

    Linear interpolation between the 25 mV gate steps bends the current at every step, and
    a small two-tone reads those bends as distortion. This holds a quintic spline of the
    table along VGS for each drain and bulk voltage between vds_range and vsb_range, and is
    linear between those, on the same asinh scale as the lookup.
    """

    def __init__(self, lookup, l_um, vds_range, vsb_range):
        index = table_index(lookup, l_um)
        self.path = lookup.path
        self.vgs_axis = lookup.axes["vgs"]
        self.vds_axis = self._window(lookup.axes["vds"], vds_range, "vds")
        self.vsb_axis = self._window(lookup.axes["vsb"], vsb_range, "vsb")
        vds_index = np.searchsorted(lookup.axes["vds"], self.vds_axis)
        vsb_index = np.searchsorted(lookup.axes["vsb"], self.vsb_axis)
        block = lookup.data["id"][index][:, vds_index][:, :, vsb_index]
        self.scale = SPANNING["id"]
        values = np.arcsinh(block / self.scale).reshape(len(self.vgs_axis), -1)
        self.spline = make_interp_spline(self.vgs_axis, values, k=SPLINE_ORDER)

    def _window(self, axis, span, name):
        low, high = span
        if low < axis[0] - EDGE_TOLERANCE or high > axis[-1] + EDGE_TOLERANCE or low > high:
            raise EbesError(f"{name} from {low:g} to {high:g} V is outside the table {self.path}")
        first = max(int(np.searchsorted(axis, low, side="right")) - 1, 0)
        last = min(int(np.searchsorted(axis, high, side="left")), len(axis) - 1)
        if last == first:
            last = min(first + 1, len(axis) - 1)
            first = last - 1
        return axis[first:last + 1]

    @staticmethod
    def _cell(axis, value, name, path):
        if np.any(value < axis[0] - EDGE_TOLERANCE) or np.any(value > axis[-1] + EDGE_TOLERANCE):
            raise EbesError(f"{name} leaves {axis[0]:g} to {axis[-1]:g} V in the smooth current of {path}")
        index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, fraction

    def __call__(self, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        shape = vgs.shape
        vgs, vds, vsb = vgs.ravel(), vds.ravel(), vsb.ravel()
        if np.any(vgs < self.vgs_axis[0] - EDGE_TOLERANCE) or np.any(vgs > self.vgs_axis[-1] + EDGE_TOLERANCE):
            raise EbesError(f"vgs leaves the table {self.path} in a large-signal solution")
        i, a = self._cell(self.vds_axis, vds, "vds", self.path)
        j, b = self._cell(self.vsb_axis, vsb, "vsb", self.path)
        columns = len(self.vsb_axis)
        rows = self.spline(vgs)
        points = np.arange(len(vgs))

        def at(di, dj):
            return rows[points, (i + di) * columns + (j + dj)]

        value = ((1 - a) * (1 - b) * at(0, 0) + a * (1 - b) * at(1, 0)
                 + (1 - a) * b * at(0, 1) + a * b * at(1, 1))
        return (np.sinh(value) * self.scale).reshape(shape)
