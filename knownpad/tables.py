"""Lookup tables of one and two axes and their linear and bilinear interpolation."""

import math
from dataclasses import dataclass

import numpy as np

ROUNDING = 1e-12


class TableError(ValueError):
    pass


def _ends(name, pair):
    if pair is None:
        return (0.0, 0.0)
    try:
        first, last = (float(value) for value in pair)
    except (TypeError, ValueError):
        raise TableError(f"table {name} must be two numbers, one per axis end ({pair!r})") from None
    if not (math.isfinite(first) and math.isfinite(last) and first >= 0 and last >= 0):
        raise TableError(f"table {name} must be finite and not negative ({pair!r})")
    return (first, last)


@dataclass(frozen=True, eq=False)
class Table:
    """Slew by load. precision_1 and precision_2 are the written precision of the first and last point
    of each axis, zero for an axis that was never written as text."""

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    precision_1: tuple = (0.0, 0.0)
    precision_2: tuple = (0.0, 0.0)

    def __post_init__(self):
        for name in ("index_1", "index_2"):
            axis = np.asarray(getattr(self, name), dtype=float)
            if axis.ndim != 1 or axis.size < 2:
                raise TableError(f"table {name} needs at least two points, has shape {axis.shape}")
            if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
                raise TableError(f"table {name} is not strictly increasing: {axis.tolist()}")
            object.__setattr__(self, name, axis)
        for name in ("precision_1", "precision_2"):
            object.__setattr__(self, name, _ends(name, getattr(self, name)))
        values = np.asarray(self.values, dtype=float)
        if values.shape != (self.index_1.size, self.index_2.size):
            raise TableError(f"table values have shape {values.shape}, "
                             f"indices give {(self.index_1.size, self.index_2.size)}")
        if not np.all(np.isfinite(values)):
            raise TableError("table values are not all finite")
        object.__setattr__(self, "values", values)


def _bracket(axis, point, name, precision=(0.0, 0.0)):
    # a point within the written precision of an end, or off it by float rounding alone, is read as that end
    rounding = ROUNDING * max(abs(axis[0]), abs(axis[-1]))
    if axis[0] - precision[0] - rounding <= point < axis[0]:
        point = axis[0]
    elif axis[-1] < point <= axis[-1] + precision[1] + rounding:
        point = axis[-1]
    if not axis[0] <= point <= axis[-1]:
        raise TableError(f"{name} {point!r} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    lower = int(np.searchsorted(axis, point, side="right")) - 1
    lower = min(lower, axis.size - 2)
    fraction = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def interpolate(table, slew, load):
    try:
        slew, load = float(slew), float(load)
    except (TypeError, ValueError):
        raise TableError(f"slew {slew!r} and load {load!r} must be numbers") from None
    i, t = _bracket(table.index_1, slew, "slew", table.precision_1)
    j, u = _bracket(table.index_2, load, "load", table.precision_2)
    v = table.values
    return float((1 - t) * (1 - u) * v[i, j] + (1 - t) * u * v[i, j + 1]
                 + t * (1 - u) * v[i + 1, j] + t * u * v[i + 1, j + 1])


@dataclass(frozen=True, eq=False)
class Curve:
    """A table of slew alone, such as a three_state_disable delay."""

    index_1: np.ndarray
    values: np.ndarray
    precision_1: tuple = (0.0, 0.0)

    def __post_init__(self):
        axis = np.asarray(self.index_1, dtype=float)
        if axis.ndim != 1 or axis.size < 2:
            raise TableError(f"curve index_1 needs at least two points, has shape {axis.shape}")
        if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise TableError(f"curve index_1 is not strictly increasing: {axis.tolist()}")
        object.__setattr__(self, "index_1", axis)
        object.__setattr__(self, "precision_1", _ends("precision_1", self.precision_1))
        values = np.asarray(self.values, dtype=float)
        if values.shape != axis.shape:
            raise TableError(f"curve values have shape {values.shape}, index_1 gives {axis.shape}")
        if not np.all(np.isfinite(values)):
            raise TableError("curve values are not all finite")
        object.__setattr__(self, "values", values)


def interpolate_curve(curve, slew):
    try:
        slew = float(slew)
    except (TypeError, ValueError):
        raise TableError(f"slew {slew!r} must be a number") from None
    i, t = _bracket(curve.index_1, slew, "slew", curve.precision_1)
    return float((1 - t) * curve.values[i] + t * curve.values[i + 1])
