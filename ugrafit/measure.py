# Waveform measurement

import math

import numpy as np

from ugrafit.errors import MeasureError


def _waveform(time, values, name):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"time or {name} is not numeric: {error}") from None

    # Check shape and content
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if len(time) != len(values):
        raise MeasureError(f"time has {len(time)} points but {name} has {len(values)}")
    if len(time) < 2:
        raise MeasureError(f"time and {name} hold {len(time)} points, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinite values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        step = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise MeasureError(f"time does not increase after point {step} ({time[step]!r} s)")
    return time, values


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return value


def _percent(value, name):
    value = _number(value, name)
    if not 0 < value < 100:
        raise MeasureError(f"{name} must lie between 0 and 100 %, got {value!r}")
    return value


def _direction(direction):
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 (rising) or -1 (falling), got {direction!r}")
    return int(direction)


def _window(time, start, end):
    start = time[0] if start is None else _number(start, "window start")
    end = time[-1] if end is None else _number(end, "window end")
    if not start < end:
        raise MeasureError(f"window start {start!r} s is not before its end {end!r} s")
    if not np.any((time >= start) & (time <= end)):
        raise MeasureError(f"window [{start!r}, {end!r}] s holds no samples")
    return start, end


def _edge(direction):
    return "rising" if direction > 0 else "falling"


def _span(start, end):
    return f"[{start * 1e12:.4g}, {end * 1e12:.4g}] ps"


def crossings(time, volts, level, start=None, end=None):
    """Every crossing of level in [start, end] as (time, +1 rising or -1 falling)."""
    time, volts = _waveform(time, volts, "volts")
    level = _number(level, "level")
    start, end = _window(time, start, end)

    # Find sign changes, skipping samples that sit on the level
    side = np.sign(volts - level)
    off_level = np.flatnonzero(side)
    sides = side[off_level]
    change = np.flatnonzero(sides[:-1] != sides[1:])
    before = off_level[change]
    directions = sides[change + 1]

    # Interpolate inside the segment that leaves the old side
    after = before + 1
    fraction = (level - volts[before]) / (volts[after] - volts[before])
    times = time[before] + fraction * (time[after] - time[before])

    inside = (times >= start) & (times <= end)
    return [(float(t), int(d)) for t, d in zip(times[inside], directions[inside])]


def crossing(time, volts, level, direction, start, end, what=""):
    """Time of the one crossing of level in direction within [start, end]."""
    direction = _direction(direction)
    name = what or "waveform"
    found = crossings(time, volts, level, start, end)
    level = float(level)
    start, end = _window(np.asarray(time, dtype=float), start, end)

    if len(found) > 1:
        listed = ", ".join(f"{_edge(d)} at {t * 1e12:.4g} ps" for t, d in found)
        raise MeasureError(
            f"{name} crosses {level:.4g} V {len(found)} times in {_span(start, end)} ({listed})"
        )
    if not found or found[0][1] != direction:
        raise MeasureError(f"{name} has no {_edge(direction)} crossing of {level:.4g} V in {_span(start, end)}")
    return found[0][0]


def delay(time, vin, vout, vdd, in_level_pct, out_level_pct, in_direction, out_direction, start, end):
    """Input to output threshold delay in s."""
    vdd = _positive(vdd, "vdd")
    in_level = vdd * _percent(in_level_pct, "input threshold") / 100
    out_level = vdd * _percent(out_level_pct, "output threshold") / 100

    t_in = crossing(time, vin, in_level, in_direction, start, end, "input")
    t_out = crossing(time, vout, out_level, out_direction, start, end, "output")
    return t_out - t_in


def slew(time, vout, vdd, lower_pct, upper_pct, direction, start, end, derate):
    """Output transition time in s, divided by the slew derate."""
    derate = _positive(derate, "slew derate")
    t_first, t_last = slew_crossings(time, vout, vdd, lower_pct, upper_pct, direction, start, end)
    return (t_last - t_first) / derate


def slew_crossings(time, vout, vdd, lower_pct, upper_pct, direction, start, end):
    """(time the edge starts, time it ends) between the slew thresholds, in s."""
    vdd = _positive(vdd, "vdd")
    lower_pct = _percent(lower_pct, "lower slew threshold")
    upper_pct = _percent(upper_pct, "upper slew threshold")
    if not lower_pct < upper_pct:
        raise MeasureError(f"lower slew threshold {lower_pct} % is not below the upper {upper_pct} %")
    direction = _direction(direction)

    # Take the threshold that the edge reaches last as it must be, once. The one it reaches first may also be
    # crossed by a bump that runs ahead of the edge (a fast input couples into a lightly loaded output), so
    # the edge starts at its last crossing before the other threshold.
    names = {"lower": ("output lower slew threshold", vdd * lower_pct / 100), "upper": ("output upper slew threshold", vdd * upper_pct / 100)}
    first, last = ("lower", "upper") if direction > 0 else ("upper", "lower")
    t_last = crossing(time, vout, names[last][1], direction, start, end, names[last][0])
    t_first = last_crossing_before(time, vout, names[first][1], direction, start, t_last, names[first][0])
    return t_first, t_last


def last_crossing_before(time, volts, level, direction, start, end, what):
    """Time of the last crossing of level in [start, end], which must be in direction."""
    direction = _direction(direction)
    found = crossings(time, volts, level, start, end)
    start, end = _window(np.asarray(time, dtype=float), start, end)
    if not found or found[-1][1] != direction:
        raise MeasureError(f"{what} has no {_edge(direction)} crossing of {float(level):.4g} V last in {_span(start, end)}")
    return found[-1][0]


def pin_capacitance(time, current, vdd, start, end):
    """Charge of the input source over [start, end], over vdd, in F."""
    time, current = _waveform(time, current, "current")
    vdd = _positive(vdd, "vdd")
    start, end = _window(time, start, end)
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"charge window {_span(start, end)} reaches past the data {_span(time[0], time[-1])}"
        )

    # Integrate the interpolated current, closing the window at its edges
    inner = (time > start) & (time < end)
    points = np.concatenate(([start], time[inner], [end]))
    samples = np.interp(points, time, current)
    charge = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return abs(float(charge)) / vdd
