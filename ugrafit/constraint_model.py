# Constraint tables: a plane in the two slews with a thin-plate-spline correction, its designs and its map

import dataclasses
import math

import numpy as np
from scipy.interpolate import RBFInterpolator

from .errors import FitError
from .model import allowed
from .sharing import between, levels

HALF = 0.5
# Design of a table without a prior (3 by 3 levels spread in log(S + 40 ps)), and where its check misses (5 by 5 in
# log(S + 10 ps), which holds the 3 by 3); the map of a prior table; the pulse width. On the setup and hold of
# DFFHQNx1_ASAP7_75t_R at tt with D rising, each solved on all 64 points of its index (a probe, not kept), the plane
# with a correction in log slews missed points that no fit used by up to 2.6 B on 3 by 3 levels; in square-root
# slews it came within 0.41 B (hold) and 0.67 B (setup) on these 3 by 3 levels, and within 0.08 and 0.25 B on these
# 5 by 5
OWN = (3, 3, 40.0)
FALLBACK = (5, 5, 10.0)
MAPPED = (2, 2, 0.0)
WIDTH_POINTS = 3


@dataclasses.dataclass(frozen=True)
class Axes:
    """The data slew (index_1) and clock slew (index_2) ranges of a table, in ps."""
    data_min: float
    data_max: float
    clock_min: float
    clock_max: float

    def unit(self, data, clock):
        """Square-root slews scaled to the unit square, for the correction."""
        def scaled(x, low, high):
            return (np.sqrt(np.asarray(x, float)) - math.sqrt(low)) / (math.sqrt(high) - math.sqrt(low))
        return scaled(data, self.data_min, self.data_max), scaled(clock, self.clock_min, self.clock_max)


@dataclasses.dataclass(frozen=True)
class Table:
    """c(Sd, Sc) = a + k prior(Sd, Sc) + b Sd + g Sc, k = 0 without a prior, with a thin-plate-spline correction in
    square-root Sd and Sc through the residuals at its points where they are more than the plane's parameters."""
    axes: Axes
    parameters: tuple       # (a, k, b, g)
    points: tuple           # (Sd, Sc, value) in ps
    prior: object = None

    def plane(self, data, clock):
        a, k, b, g = self.parameters
        base = k * np.asarray(self.prior(data, clock), float) if self.prior is not None else 0.0
        return a + base + b * np.asarray(data, float) + g * np.asarray(clock, float)

    def __call__(self, data, clock):
        data, clock = np.asarray(data, float), np.asarray(clock, float)
        value = self.plane(data, clock)
        correction = self._correction()
        if correction is None:
            return value
        u, v = self.axes.unit(data, clock)
        return value + correction(np.column_stack([np.ravel(u), np.ravel(v)])).reshape(np.shape(value))

    def _correction(self):
        if len(self.points) <= (4 if self.prior is not None else 3):
            return None
        if not hasattr(self, "_rbf"):
            d, c, y = np.array(self.points, float).T
            u, v = self.axes.unit(d, c)
            object.__setattr__(self, "_rbf", RBFInterpolator(np.column_stack([u, v]), y - self.plane(d, c), kernel="thin_plate_spline",
                                                             degree=1))
        return self._rbf


def fit(axes, points, prior=None):
    """The table through points [(Sd, Sc, value)], mapping prior where one is given."""
    points = tuple((float(d), float(c), float(y)) for d, c, y in points)
    if not all(math.isfinite(value) for point in points for value in point):
        raise FitError(f"a constraint table needs finite points, got {points}")
    d, c, y = (np.array(column) for column in zip(*points)) if points else (np.array([]),) * 3
    columns = [np.ones_like(d)] + ([np.asarray(prior(d, c), float)] if prior is not None else []) + [d, c]
    if len(set(zip(d, c))) < len(columns):
        raise FitError(f"a constraint table of {len(columns)} parameters needs as many distinct points, got {len(set(zip(d, c)))}")
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < len(columns):
        raise FitError(f"the points of a constraint table do not fix its {len(columns)} parameters")
    parameters = tuple(float(x) for x in solution) if prior is not None else (float(solution[0]), 0.0, float(solution[1]), float(solution[2]))
    return Table(axes, parameters, points, prior)


def error(table, point, value):
    """|table - value| at one solved point (Sd, Sc) or (Sc,), in units of the bound."""
    return abs(float(np.ravel(table(*point))[0]) - value) / float(allowed(value))


# Designs


def design(index_1, index_2, size):
    """Grid points of size[0] data slews by size[1] clock slews, ends included, spread in log(S + size[2])."""
    return [(d, c) for d in levels(index_1, size[0], size[2]) for c in levels(index_2, size[1], size[2])]


def check_point(index_1, index_2, size):
    """The grid point between the design's first two data slews and its last two clock slews."""
    first, second = levels(index_1, size[0], size[2]), levels(index_2, size[1], size[2])
    data = between(index_1, first[0], first[1]) if len(first) > 1 else None
    clock = between(index_2, second[-2], second[-1]) if len(second) > 1 else None
    if data is None or clock is None:
        raise FitError(f"no grid point lies between the levels {first} and {second} for a check")
    return data, clock


def heldout_points(index_1, index_2):
    """Three points off the grid: the centre of the middle cell, and one in the last interval of each axis."""
    def centre(index, at):
        return math.sqrt(index[at] * index[at + 1])
    middle_1, middle_2 = len(index_1) // 2 - 1, len(index_2) // 2 - 1
    return [(centre(index_1, middle_1), centre(index_2, middle_2)), (centre(index_1, len(index_1) - 2), centre(index_2, middle_2)),
            (centre(index_1, middle_1), centre(index_2, len(index_2) - 2))]


# Pulse width


@dataclasses.dataclass(frozen=True)
class Width:
    """w(Sc) through its points [(Sc, value)]: a line in Sc with a thin-plate-spline correction in log Sc through its
    residuals."""
    clock_min: float
    clock_max: float
    points: tuple

    def _line(self):
        c, y = np.array(self.points, float).T
        slope, intercept = np.polyfit(c, y, 1)
        return intercept, slope

    def __call__(self, clock):
        clock = np.asarray(clock, float)
        c, y = np.array(self.points, float).T
        intercept, slope = self._line()
        residual = y - (intercept + slope * c)
        rbf = RBFInterpolator(np.log(c / self.clock_min)[:, None], residual, kernel="thin_plate_spline", degree=1)
        correction = rbf(np.log(np.atleast_1d(clock) / self.clock_min)[:, None]).reshape(np.shape(clock))
        return intercept + slope * clock + correction


def fit_width(clock_min, clock_max, points):
    points = tuple((float(c), float(y)) for c, y in points)
    if len({c for c, _ in points}) < WIDTH_POINTS or not all(math.isfinite(v) for p in points for v in p):
        raise FitError(f"a pulse-width table needs {WIDTH_POINTS} distinct finite points, got {points}")
    return Width(clock_min, clock_max, points)


def width_design(index):
    return levels(index, WIDTH_POINTS)


def width_check(index):
    chosen = width_design(index)
    point = between(index, chosen[1], chosen[2])
    if point is None:
        raise FitError(f"no grid point lies between {chosen[1]} and {chosen[2]} for a check")
    return point
