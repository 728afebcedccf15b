# Window and time step of a point from the points already run

import math

import numpy as np

from .spice.arcrun import Guess

FIGURES = ("least_slew", "settle")
NEAREST = 6
# A guess taken from another pair alone, before this pair has a run, is made safe for a pair up to this factor
# faster or slower: ss runs about 1.6 times slower than tt and ff about 0.7 times as slow
SPREAD = 2.0


def order(points):
    """Points in the order to run them: the four domain corners first, so that the rest lie inside what is known,
    then by load and slew. Each point is run once, however often it is asked for."""
    slews = sorted({s for s, _ in points})
    loads = sorted({c for _, c in points})
    corners = dict.fromkeys((s, c) for s in (slews[0], slews[-1]) for c in (loads[0], loads[-1]))
    first = [point for point in corners if point in points]
    rest = sorted(set(points) - set(first), key=lambda point: (point[1], point[0]))
    return first + rest


def _distance(row, slew, load):
    return math.hypot(math.log(row["slew"] / slew), math.log(row["load"] / load))


def estimate(rows, name, slew, load):
    """A figure at (slew, load) from rows: a plane in slew and load through the nearest rows, scaled to pass through
    the nearest one. None where the rows do not span both axes."""
    near = sorted(rows, key=lambda row: _distance(row, slew, load))[:NEAREST]
    if len({row["slew"] for row in near}) < 2 or len({row["load"] for row in near}) < 2:
        return None
    s = np.array([row["slew"] for row in near], float)
    c = np.array([row["load"] for row in near], float)
    q = np.array([row[name] for row in near], float)
    coefficients, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(s), s, c]), q, rcond=None)
    plane = lambda x, y: coefficients[0] + coefficients[1] * x + coefficients[2] * y  # noqa: E731
    nearest = near[0]
    at_nearest = plane(nearest["slew"], nearest["load"])
    value = plane(slew, load)
    if at_nearest <= 0 or value <= 0:
        return float(nearest[name])
    return float(value * nearest[name] / at_nearest)


class Predictor:
    """Guesses for the points of one arc and side state, from its own runs and from the runs of a prior pair (the
    same arc at another corner, or another side state)."""

    def __init__(self, prior=()):
        self.prior = [row for row in prior if all(name in row for name in FIGURES)]
        self.own = []

    def add(self, row):
        self.own.append(row)

    def guess(self, slew, load):
        own = {name: estimate(self.own, name, slew, load) for name in FIGURES}
        if all(value is not None for value in own.values()):
            return Guess(own["least_slew"], own["settle"])
        if not self.prior:
            return None
        prior = {name: estimate(self.prior, name, slew, load) for name in FIGURES}
        if any(value is None for value in prior.values()):
            return None

        # Scale the prior by what this pair's runs show so far, or make it safe for the spread of the corners
        scale = {}
        for name in FIGURES:
            expected = [(row[name], estimate(self.prior, name, row["slew"], row["load"])) for row in self.own]
            ratios = [found / value for found, value in expected if value]
            scale[name] = float(np.median(ratios)) if ratios else None
        if all(value is not None for value in scale.values()):
            return Guess(prior["least_slew"] * scale["least_slew"], prior["settle"] * scale["settle"])
        return Guess(prior["least_slew"] / SPREAD, prior["settle"] * SPREAD)
