# NLDM table interpolation and index refinement

import math

import numpy as np

from ugrafit.errors import TableError


def _index(index, name):
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a list of numbers: {index!r}") from None
    if index.ndim != 1:
        raise TableError(f"{name} must be one-dimensional")
    if len(index) < 2:
        raise TableError(f"{name} holds {len(index)} point(s), interpolation needs at least 2")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds NaN or infinite values: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise TableError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _values(values, rows, columns):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError("table values are not a grid of numbers") from None
    if values.shape != (rows, columns):
        raise TableError(f"table values have shape {values.shape}, the indices give ({rows}, {columns})")
    if not np.all(np.isfinite(values)):
        raise TableError("table values hold NaN or infinite entries")
    return values


def _bilinear(index_1, index_2, values, x, y):
    # Clamp the interval but not the fraction, so points off the grid
    # extrapolate from the end interval as OpenSTA does
    i = np.clip(np.searchsorted(index_1, x, side="right") - 1, 0, len(index_1) - 2)
    j = np.clip(np.searchsorted(index_2, y, side="right") - 1, 0, len(index_2) - 2)
    dx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    dy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - dx) * (1 - dy) * values[i, j]
        + dx * (1 - dy) * values[i + 1, j]
        + dx * dy * values[i + 1, j + 1]
        + (1 - dx) * dy * values[i, j + 1]
    )


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value at slew x (ps) and load y (fF)."""
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    values = _values(values, len(index_1), len(index_2))
    for name, point in (("slew", x), ("load", y)):
        if not isinstance(point, (int, float, np.number)) or not math.isfinite(point):
            raise TableError(f"{name} {point!r} is not a finite number")
    return float(_bilinear(index_1, index_2, values, float(x), float(y)))


def bound(value):
    """Allowed error B in ps: 5% of the value or 2 ps, whichever is larger."""
    if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
        raise TableError(f"value {value!r} is not a finite number")
    return max(0.05 * abs(float(value)), 2.0)


def _bounds(values):
    return np.maximum(0.05 * np.abs(values), 2.0)


def midpoints(index):
    """Linear midpoint of every interval of index."""
    index = _index(index, "index")
    return ((index[:-1] + index[1:]) / 2).tolist()


def _round(value):
    return float(f"{value:.4g}")


class Worst:
    """Pointwise worst of the surfaces of several side states, which keeps the states for the crease search."""

    def __init__(self, states):
        self.states = list(states)
        if len(self.states) < 2:
            raise TableError(f"a worst surface needs at least two states, got {len(self.states)}")

    def __call__(self, slews, loads):
        return np.max([state(slews, loads) for state in self.states], axis=0)

    def leader(self, slews, loads):
        return np.argmax([np.asarray(state(slews, loads), dtype=float) for state in self.states], axis=0)


BISECTIONS = 60


def crease(surface, axis, low, high, line):
    """Where the leading state of a worst surface changes between low and high on one grid line, or None.

    axis 1 moves the slew with the load held at line, axis 2 the load with the slew held at line. The search
    bisects in the log of the moving figure, so it needs no model of the states beyond their values.
    """
    if not isinstance(surface, Worst):
        return None

    def leader(value):
        slew, load = (value, line) if axis == 1 else (line, value)
        return int(surface.leader(np.array(slew, float), np.array(load, float)))

    first, last = leader(low), leader(high)
    if first == last:
        return None
    below, above = math.log(low), math.log(high)
    for _ in range(BISECTIONS):
        middle = (below + above) / 2
        if leader(math.exp(middle)) == first:
            below = middle
        else:
            above = middle
    return math.exp((below + above) / 2)


def _surface(surface, number, slews, loads):
    try:
        result = np.asarray(surface(slews, loads), dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"surface {number} gave no numbers: {error}") from None
    shape = np.broadcast_shapes(np.shape(slews), np.shape(loads))
    if result.shape != shape:
        raise TableError(f"surface {number} gave shape {result.shape}, expected {shape}")
    if not np.all(np.isfinite(result)):
        raise TableError(f"surface {number} gave NaN or infinite values")
    return result


def _misses(index_1, index_2, surfaces, share):
    """Worst ratio of bilinear interpolation against the surfaces, with the per-interval worst of each axis.

    Returns (worst ratio, scores of index_1 intervals, scores of index_2 intervals, where the worst lies,
    lines of index_1 intervals, lines of index_2 intervals). A line is (surface number, the other axis'
    value) at which an interval's score was found, for the crease search.
    """
    slews = index_1[:, None]
    loads = index_2[None, :]
    mid_slews = ((index_1[:-1] + index_1[1:]) / 2)[:, None]
    mid_loads = ((index_2[:-1] + index_2[1:]) / 2)[None, :]
    worst, where = 0.0, None
    score_1 = np.zeros(len(index_1) - 1)
    score_2 = np.zeros(len(index_2) - 1)
    lines_1 = [None] * (len(index_1) - 1)
    lines_2 = [None] * (len(index_2) - 1)
    centres = np.zeros((len(index_1) - 1, len(index_2) - 1))
    centre_of = np.zeros((len(index_1) - 1, len(index_2) - 1), dtype=int)

    for number, surface in enumerate(surfaces):
        table = _surface(surface, number, slews, loads)

        # Compare slew midpoints, load midpoints and cell centres
        ratios = []
        for x, y in ((mid_slews, loads), (slews, mid_loads), (mid_slews, mid_loads)):
            model = _surface(surface, number, x, y)
            table_value = _bilinear(index_1, index_2, table, x, y)
            ratios.append(np.abs(table_value - model) / _bounds(model))
        along_slew, along_load, centre = ratios
        for name, ratio, x, y in (("slew midpoint", along_slew, mid_slews, loads), ("load midpoint", along_load, slews, mid_loads),
                                  ("cell centre", centre, mid_slews, mid_loads)):
            at = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
            if float(ratio[at]) > worst:
                worst = float(ratio[at])
                where = (name, number, float(np.broadcast_to(x, ratio.shape)[at]), float(np.broadcast_to(y, ratio.shape)[at]))
        for k in range(len(score_1)):
            column = int(np.argmax(along_slew[k]))
            if along_slew[k, column] > score_1[k]:
                score_1[k] = along_slew[k, column]
                lines_1[k] = (number, float(index_2[column]))
        for k in range(len(score_2)):
            row = int(np.argmax(along_load[:, k]))
            if along_load[row, k] > score_2[k]:
                score_2[k] = along_load[row, k]
                lines_2[k] = (number, float(index_1[row]))
        centre_of = np.where(centre > centres, number, centre_of)
        centres = np.maximum(centres, centre)

    # Let a missing centre count for both of its intervals only when no grid-line miss
    # already marks one of them. A surface curved in slew alone also misses at the
    # centre, and splitting its load axis there would add load points that no grid line asked for.
    lone = (centres > share) & (score_1[:, None] <= share) & (score_2[None, :] <= share)
    lone_centres = np.where(lone, centres, 0.0)
    for i, j in zip(*np.nonzero(lone)):
        if lone_centres[i, j] > score_1[i]:
            score_1[i] = lone_centres[i, j]
            lines_1[i] = (int(centre_of[i, j]), float((index_2[j] + index_2[j + 1]) / 2))
        if lone_centres[i, j] > score_2[j]:
            score_2[j] = lone_centres[i, j]
            lines_2[j] = (int(centre_of[i, j]), float((index_1[i] + index_1[i + 1]) / 2))
    return worst, score_1, score_2, where, lines_1, lines_2


def _split_point(index, k, surfaces, line, axis):
    """(the value inserted into interval k, whether it lies on a crease).

    The point goes on the crease of a worst surface where the leading state changes inside the interval,
    because the worst of two states bends there and midpoints close in on a bend only slowly. It falls back
    to the midpoint when the interval holds no crease, or when the crease rounds onto an end of the interval.
    """
    low, high = float(index[k]), float(index[k + 1])
    middle = _round((low + high) / 2)
    if line is None:
        return middle, False
    number, other = line
    found = crease(surfaces[number], axis, low, high, other)
    if found is None:
        return middle, False
    value = _round(found)
    if not low < value < high or min(value - low, high - value) < 1e-3 * (high - low):
        return middle, False
    return value, True


def _insert(index, value, name):
    grown = np.sort(np.concatenate((index, [value])))
    if np.any(np.diff(grown) <= 0):
        raise TableError(f"{name} points rounded to 4 digits collide with their neighbours: {grown.tolist()}")
    return grown


def choose_indices(index_1, index_2, surfaces, share=0.2, most=25, rounds=None):
    """Insert points until bilinear interpolation of every surface is within share of B.

    Each round splits the worst interval of one axis, at a crease of a worst surface where there is one
    and at the midpoint otherwise.
    """
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    surfaces = list(surfaces)
    if not surfaces:
        raise TableError("no surfaces to choose indices for")
    share = float(share)
    if not math.isfinite(share) or share <= 0:
        raise TableError(f"share must be positive, got {share!r}")
    if not isinstance(most, int) or most < 2:
        raise TableError(f"most must be an integer of at least 2, got {most!r}")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) > most:
            raise TableError(f"{name} already holds {len(index)} points, more than {most}")

    # Every round adds a point to an axis, so the axes' room bounds the rounds
    limit = (most - len(index_1)) + (most - len(index_2))
    if rounds is not None:
        if not isinstance(rounds, int) or rounds < 0:
            raise TableError(f"rounds must be a non-negative integer, got {rounds!r}")
        limit = min(limit, rounds)

    done = 0
    creases = {"index_1": [], "index_2": []}
    while True:
        worst, score_1, score_2, where, lines_1, lines_2 = _misses(index_1, index_2, surfaces, share)

        # Split only the worst interval of the axes that still have room, so no point goes where it is not needed
        if max(score_1.max(), score_2.max()) <= share:
            stopped = None
            break
        room_1 = len(index_1) < most and score_1.max() > share
        room_2 = len(index_2) < most and score_2.max() > share
        if not room_1 and not room_2:
            stopped = "index_1" if score_1.max() > share else "index_2"
            break
        if done == limit:
            stopped = "rounds"
            break

        if room_1 and (not room_2 or score_1.max() >= score_2.max()):
            k = int(np.argmax(score_1))
            value, on_crease = _split_point(index_1, k, surfaces, lines_1[k], 1)
            index_1 = _insert(index_1, value, "index_1")
            name = "index_1"
        else:
            k = int(np.argmax(score_2))
            value, on_crease = _split_point(index_2, k, surfaces, lines_2[k], 2)
            index_2 = _insert(index_2, value, "index_2")
            name = "index_2"
        if on_crease:
            creases[name].append(value)
        done += 1

    report = {"worst_share": worst, "rounds": done, "full": stopped is not None, "stopped": stopped, "where": where,
              "creases": creases}
    return index_1.tolist(), index_2.tolist(), report
