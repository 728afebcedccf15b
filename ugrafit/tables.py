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
    """(worst ratio, per-interval worst ratio of each axis) of bilinear interpolation against the surfaces."""
    slews = index_1[:, None]
    loads = index_2[None, :]
    mid_slews = ((index_1[:-1] + index_1[1:]) / 2)[:, None]
    mid_loads = ((index_2[:-1] + index_2[1:]) / 2)[None, :]
    worst, where = 0.0, None
    score_1 = np.zeros(len(index_1) - 1)
    score_2 = np.zeros(len(index_2) - 1)
    centres = np.zeros((len(index_1) - 1, len(index_2) - 1))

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
        score_1 = np.maximum(score_1, along_slew.max(axis=1))
        score_2 = np.maximum(score_2, along_load.max(axis=0))
        centres = np.maximum(centres, centre)

    # Let a missing centre count for both of its intervals only when no grid-line miss
    # already marks one of them. A surface curved in slew alone also misses at the
    # centre, and splitting its load axis there would add load points that no grid line asked for.
    lone = (centres > share) & (score_1[:, None] <= share) & (score_2[None, :] <= share)
    lone_centres = np.where(lone, centres, 0.0)
    score_1 = np.maximum(score_1, lone_centres.max(axis=1))
    score_2 = np.maximum(score_2, lone_centres.max(axis=0))
    return worst, score_1, score_2, where


def _insert(index, split, name):
    added = [_round((index[k] + index[k + 1]) / 2) for k in np.flatnonzero(split)]
    grown = np.sort(np.concatenate((index, added)))
    if np.any(np.diff(grown) <= 0):
        raise TableError(f"{name} midpoints rounded to 4 digits collide with their neighbours: {grown.tolist()}")
    return grown


def choose_indices(index_1, index_2, surfaces, share=0.2, most=15, rounds=None):
    """Insert midpoints until bilinear interpolation of every surface is within share of B."""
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
    while True:
        worst, score_1, score_2, where = _misses(index_1, index_2, surfaces, share)
        split_1 = np.zeros(len(score_1), dtype=bool)
        split_2 = np.zeros(len(score_2), dtype=bool)

        # Split only the worst interval of the axes that still have room, so no point goes where it is not needed
        if max(score_1.max(), score_2.max()) <= share:
            stopped = None
            break
        room_1 = len(index_1) < most and score_1.max() > share
        room_2 = len(index_2) < most and score_2.max() > share
        if not room_1 and not room_2:
            stopped = "index_1" if score_1.max() > share else "index_2"
            break
        if room_1 and (not room_2 or score_1.max() >= score_2.max()):
            split_1[int(np.argmax(score_1))] = True
        else:
            split_2[int(np.argmax(score_2))] = True
        if done == limit:
            stopped = "rounds"
            break

        index_1 = _insert(index_1, split_1, "index_1")
        index_2 = _insert(index_2, split_2, "index_2")
        done += 1

    report = {"worst_share": worst, "rounds": done, "full": stopped is not None, "stopped": stopped, "where": where}
    return index_1.tolist(), index_2.tolist(), report
