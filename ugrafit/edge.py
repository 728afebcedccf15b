# Normalised input edge

import csv
import dataclasses
import math
from pathlib import Path

from .errors import ConfigError

EDGE_FILE = Path(__file__).parent / "spice" / "decks" / "edge.csv"

# Share of the swing at which the library's slew thresholds sit when the edge file is made
LOWER, UPPER = 0.1, 0.9


@dataclasses.dataclass(frozen=True)
class Edge:
    """A rising edge as (time, share of the swing), time in units of its 10 to 90% time from its start."""

    times: tuple
    shares: tuple

    def __post_init__(self):
        check_shape(self.times, self.shares, "edge")

    def time_at(self, share):
        """Time at which the edge reaches share, by linear interpolation."""
        for index in range(1, len(self.shares)):
            if self.shares[index] >= share:
                low, high = self.shares[index - 1], self.shares[index]
                fraction = 0.0 if high == low else (share - low) / (high - low)
                return self.times[index - 1] + fraction * (self.times[index] - self.times[index - 1])
        return self.times[-1]

    def scale(self, slew, lower_pct, upper_pct, derate=1.0):
        """ps per unit of the edge's time, so that its lower to upper threshold time is slew times derate."""
        if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
            raise ValueError(f"slew {slew!r} is not a positive number")
        lower, upper = lower_pct / 100, upper_pct / 100
        if not 0 < lower < upper < 1:
            raise ValueError(f"slew thresholds {lower_pct}% and {upper_pct}% are not inside the swing in order")
        return slew * derate / (self.time_at(upper) - self.time_at(lower))

    def span(self, slew, lower_pct, upper_pct, derate=1.0):
        """Duration in ps of the whole edge at slew."""
        return self.times[-1] * self.scale(slew, lower_pct, upper_pct, derate)

    def points(self, start, slew, first, last, lower_pct, upper_pct, derate=1.0):
        """PWL (time ps, volts) of one edge from first to last volts, starting at start ps."""
        scale = self.scale(slew, lower_pct, upper_pct, derate)
        return [(start + time * scale, first + share * (last - first)) for time, share in zip(self.times, self.shares)]

    def normalised(self, slew):
        """(share, time ps) pairs at the Liberty's normalized voltages for one input transition, at 10 to 90% thresholds."""
        scale = self.scale(slew, 100 * LOWER, 100 * UPPER)
        return [(share, time * scale) for time, share in zip(self.times, self.shares)]


def check_shape(times, shares, what):
    if len(times) != len(shares) or len(times) < 2:
        raise ConfigError(f"{what}: {len(times)} times and {len(shares)} shares, at least 2 of each and as many")
    for value in (*times, *shares):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{what}: {value!r} is not a number")
    if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
        raise ConfigError(f"{what} must start at time 0 and share 0 and end at share 1")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ConfigError(f"{what}: times do not rise")
    if any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise ConfigError(f"{what}: shares do not rise")


RAMP = Edge((0.0, 1 / (UPPER - LOWER)), (0.0, 1.0))


def load_edge(path=EDGE_FILE):
    """The edge of a file of comment lines, a header 'time,share' and one row per point."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"edge file {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [cell.strip() for cell in rows[0]] != ["time", "share"]:
        raise ConfigError(f"edge file {path} has no header 'time,share'")
    times, shares = [], []
    for number, row in enumerate(rows[1:], 2):
        try:
            time, share = (float(cell) for cell in row)
        except ValueError:
            raise ConfigError(f"edge file {path} row {number}: {','.join(row)!r} is not two numbers") from None
        times.append(time)
        shares.append(share)
    edge = Edge(tuple(times), tuple(shares))
    ten_ninety = edge.time_at(UPPER) - edge.time_at(LOWER)
    if abs(ten_ninety - 1) > 1e-3:
        raise ConfigError(f"edge file {path}: its 10 to 90% time is {ten_ninety:.4f}, not 1")
    return edge


def write_edge(path, times, shares, comment):
    """Write an edge file, its comment lines first."""
    check_shape(times, shares, f"edge for {path}")
    lines = [f"# {line}" for line in comment] + ["time,share"]
    lines += [f"{time:.5f},{share:.4f}" for time, share in zip(times, shares)]
    Path(path).write_text("\n".join(lines) + "\n")
