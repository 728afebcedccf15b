# Window and time step of a point from the points already run

import math

import numpy as np

from .spice.arcrun import SPACING, Guess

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


def short(guess, row):
    """Whether a guess would have served a run badly enough to make it twice: a step too coarse for its slew, or a
    window too short for its settling, each against the margin that the guess itself takes."""
    return guess.step() > SPACING * max(row["least_slew"], 2.0) or 1.3 * guess.settle < row["settle"]


def _distance(row, slew, load):
    return math.hypot(math.log(row["slew"] / slew), math.log(row["load"] / load))


def estimate(rows, name, slew, load, power=False):
    """A figure at (slew, load) from rows: a plane in slew and load through the nearest rows, scaled to pass through
    the nearest one, or with power a plane in the logs of all three. None where the rows do not span both axes."""
    near = sorted(rows, key=lambda row: _distance(row, slew, load))[:NEAREST]
    if len({row["slew"] for row in near}) < 2 or len({row["load"] for row in near}) < 2:
        return None
    if power:
        if any(row[name] <= 0 for row in near):
            return None
        s, c, q = (np.log(np.array([row[key] for row in near], float)) for key in ("slew", "load", name))
        coefficients, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(s), s, c]), q, rcond=None)
        return float(math.exp(coefficients[0] + coefficients[1] * math.log(slew) + coefficients[2] * math.log(load)))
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
    same arc at another corner, another side state, another flavour or a kin cell's arc)."""

    def __init__(self, prior=()):
        self.prior = [row for row in prior if all(name in row for name in FIGURES)]
        self.own = []
        self.misses = {"prior": 0, "own": 0}

    def add(self, row):
        # Count, for each way of guessing, the runs that its guess would have made twice, where both could guess
        guesses = {"prior": self.from_prior(row["slew"], row["load"]), "own": self.from_own(row["slew"], row["load"])}
        if all(guess is not None for guess in guesses.values()):
            for name, guess in guesses.items():
                self.misses[name] += short(guess, row)
        self.own.append(row)

    def guess(self, slew, load):
        # Take the prior's shape where there is one, because a plane through a few corner runs misses the bend of the
        # figures with load (NAND3xp33_ASAP7_75t_R at ff guessed 42.7 ps of output slew at 1 ps and 1.44 fF, and ran
        # 16.2). Once the pair's own runs would have served it with fewer runs made twice, take those instead: a pair
        # whose map missed can have another shape than its prior (XOR2xp5's state of opposite sense).
        prior, own = self.from_prior(slew, load), self.from_own(slew, load)
        if prior is not None and (own is None or self.misses["prior"] <= self.misses["own"]):
            return prior
        return own if own is not None else self.from_lower_slew(slew, load)

    def from_lower_slew(self, slew, load):
        """A step without a window, for a point that has neither a prior nor own runs on both axes: the output slew of
        a gate rises with its input slew, so the least slew of an own run at the same load and a lower slew bounds it.
        None where there is no such run; the window is then the runner's own.

        At tt the output slew at 0.2 fF rose from 1.7 to 24.3 ps on INVx8_ASAP7_75t_R and from 7.3 to 13.1 ps on
        XOR2xp5_ASAP7_75t_R between 1 and 320 ps of input slew, in the full-grid runs of the shared-fit study.
        """
        below = [row["least_slew"] for row in self.own if row["load"] == load and row["slew"] < slew]
        return Guess(max(below), None) if below else None

    def from_prior(self, slew, load):
        """The prior's figures at (slew, load) scaled by this pair's own runs, or widened before the first; None without a prior."""
        if not self.prior:
            return None
        prior = {name: estimate(self.prior, name, slew, load) for name in FIGURES}
        if any(value is None for value in prior.values()):
            return None
        least, settle = self.ratios("least_slew", slew, load), self.ratios("settle", slew, load)
        if least and settle:
            return Guess(prior["least_slew"] * min(least), prior["settle"] * max(settle))
        return Guess(prior["least_slew"] / SPREAD, prior["settle"] * SPREAD)

    def from_own(self, slew, load):
        """The safer of a plane and a power law through the pair's own runs: the finer step and the longer window.

        Between the domain corners neither alone holds, since a light load's slew rises almost linearly with the
        input slew while its settling time rises as a power of it. None until the own runs span both axes.
        """
        found = [(estimate(self.own, name, slew, load), estimate(self.own, name, slew, load, power=True)) for name in FIGURES]
        if any(value is None for pair in found for value in pair):
            return None
        (plane_slew, power_slew), (plane_settle, power_settle) = found
        return Guess(min(plane_slew, power_slew), max(plane_settle, power_settle))

    def ratios(self, name, slew, load):
        """This pair's figure over the prior's at (slew, load), as each way of taking it gives it; empty where no own
        run gives a ratio.

        The ratio of two pairs' figures follows the ratio of their drive resistances at heavy loads and of their
        intrinsic delays at light ones, so it is taken from a plane in log slew and log load through the log ratios of
        the own runs once they span both axes, and from the own runs nearest in load and nearest in slew. The guess
        takes the safer of them, since the plane through three domain corners reaches the fourth by extrapolation: 21
        pairs at ff, 18 of them of the SL flavour, ran 20 to 27% less output slew at 320 ps and the largest load than
        that plane gave against tt, and these were 21 of the 67 runs made again for their step (ngspice logs of .ci/run
        at 15e8d30).
        """
        found = []
        for row in self.own:
            expected = estimate(self.prior, name, row["slew"], row["load"])
            if expected and row[name] > 0 and expected > 0:
                found.append((math.log(row["slew"]), math.log(row["load"]), math.log(row[name] / expected)))
        if not found:
            return []
        ratios = []
        if len({x for x, _, _ in found}) >= 2 and len({y for _, y, _ in found}) >= 2:
            x, y, z = (np.array(column, float) for column in zip(*found))
            coefficients, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(x), x, y]), z, rcond=None)
            ratios.append(float(np.exp(coefficients[0] + coefficients[1] * math.log(slew) + coefficients[2] * math.log(load))))
        at_load = min(found, key=lambda entry: (abs(entry[1] - math.log(load)), abs(entry[0] - math.log(slew))))
        at_slew = min(found, key=lambda entry: (abs(entry[0] - math.log(slew)), abs(entry[1] - math.log(load))))
        return ratios + [math.exp(at_load[2]), math.exp(at_slew[2])]
