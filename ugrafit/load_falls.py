# Falls of delay and slew tables along the load axis

import csv
import dataclasses
import math
from pathlib import Path

import numpy as np

from . import liberty, logic, tables
from .model import allowed as allowed_error
from .errors import TableError

FIGURE_OF = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
             "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
COLUMNS = ("cell", "corner", "arc", "state", "table", "slew_ps", "load_low_ff", "load_high_ff", "table_low_ps", "table_high_ps",
           "direct_low_ps", "direct_high_ps", "verdict")


@dataclasses.dataclass
class Fall:
    cell: str
    corner: str
    arc: str
    state: str
    table: str
    specs: list             # the side states whose worst the table holds
    slew: float
    load_low: float
    load_high: float
    table_low: float
    table_high: float


def written(values):
    """Table values as the Liberty file holds them."""
    return np.vectorize(lambda value: float(liberty.format_number(value)), otypes=[float])(values)


def table_falls(index_1, index_2, values):
    """(row, column) of every entry whose written value is above the next one along index_2."""
    index_1 = tables._index(index_1, "index_1")
    index_2 = tables._index(index_2, "index_2")
    values = written(tables._values(values, len(index_1), len(index_2)))
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(values[:, 1:] < values[:, :-1]))]


def find(setup, groups, view):
    """Every fall of every delay and slew table of a cell view, conditional and unconditional."""
    by_input = {group.arc.input: group for group in groups}
    found = []
    for output in view.outputs:
        for timing in output.timing:
            group = by_input.get(timing.related_pin)
            if group is None:
                raise TableError(f"{view.name}: timing group of {timing.related_pin} belongs to no fitted arc")
            if timing.when is None:
                specs = list(group.specs)
                state = "worst" if len(specs) > 1 else specs[0].state
            else:
                specs = [spec for spec in group.specs if logic.when_text(spec.levels) == timing.when]
                if len(specs) != 1:
                    raise TableError(f"{view.name}: {len(specs)} side states of {timing.related_pin} match when {timing.when}")
                state = specs[0].state
            index_1 = timing.index_1 if timing.index_1 is not None else view.index_1
            index_2 = timing.index_2 if timing.index_2 is not None else view.index_2
            for name in FIGURE_OF:
                if name not in timing.tables:
                    raise TableError(f"{view.name}: timing group of {timing.related_pin} {timing.when or ''} has no {name}")
                values = written(tables._values(timing.tables[name], len(index_1), len(index_2)))
                for i, j in table_falls(index_1, index_2, values):
                    found.append(Fall(setup.cell.name, setup.corner.name, f"{group.arc.input}->{group.arc.output}", state, name, specs,
                                      float(index_1[i]), float(index_2[j]), float(index_2[j + 1]), float(values[i, j]),
                                      float(values[i, j + 1])))
    return found


def points_of(falls):
    """{spec key: (spec, [(slew, load)])} of the direct runs that the falls ask for, each point once."""
    found = {}
    for fall in falls:
        for spec in fall.specs:
            _, points = found.setdefault(spec.key, (spec, []))
            for point in ((fall.slew, fall.load_low), (fall.slew, fall.load_high)):
                if point not in points:
                    points.append(point)
    return found


def direct_value(fall, direct, load):
    """The simulated figure of a fall's table at one load: the worst of its side states."""
    kind, edge = FIGURE_OF[fall.table]
    values = []
    for spec in fall.specs:
        entry = direct.get(spec.key)
        if entry is None:
            raise TableError(f"no direct run of {spec.key} for the fall of {fall.table} at {fall.slew:g} ps")
        if entry.get("failure"):
            raise TableError(f"direct run of {spec.key} failed: {entry['failure']}")
        rows = [row for row in entry.get("rows", []) if math.isclose(row["slew"], fall.slew, rel_tol=1e-9)
                and math.isclose(row["load"], load, rel_tol=1e-9)]
        if len(rows) != 1:
            raise TableError(f"{len(rows)} direct runs of {spec.key} at ({fall.slew:g} ps, {load:g} fF)")
        value = rows[0].get(kind, {}).get(edge)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"direct run of {spec.key} at ({fall.slew:g} ps, {load:g} fF) has no {kind} {edge}: {value!r}")
        values.append(float(value))
    return max(values)


def judge(falls, direct):
    """(report rows, failure text or "") of the falls of one cell and corner, given the direct runs by spec key.

    A fall is allowed only where the direct runs fall between the same two loads and both table values lie within
    the bound B of their direct runs, so that a fall of the table much deeper than the circuit's still fails. Any
    other fall, or a fall that cannot be judged, fails.
    """
    rows, failure = [], ""
    for fall in falls:
        low, high = direct_value(fall, direct, fall.load_low), direct_value(fall, direct, fall.load_high)
        near = all(abs(value - simulated) <= float(allowed_error(simulated))
                   for value, simulated in ((fall.table_low, low), (fall.table_high, high)))
        allowed = high < low and near
        rows.append({"cell": fall.cell, "corner": fall.corner, "arc": fall.arc, "state": fall.state, "table": fall.table,
                     "slew_ps": fall.slew, "load_low_ff": fall.load_low, "load_high_ff": fall.load_high,
                     "table_low_ps": fall.table_low, "table_high_ps": fall.table_high, "direct_low_ps": round(low, 4),
                     "direct_high_ps": round(high, 4), "verdict": "allowed" if allowed else "failed"})
        if not allowed and not failure:
            failure = (f"{fall.table} of {fall.arc}, state {fall.state}, falls from {fall.table_low:g} to {fall.table_high:g} ps between "
                       f"{fall.load_low:g} and {fall.load_high:g} fF at {fall.slew:g} ps, where direct runs give {low:.4g} and "
                       f"{high:.4g} ps")
    failed = sum(1 for row in rows if row["verdict"] == "failed")
    if failed > 1:
        failure += f" (and {failed - 1} more)"
    return rows, failure


def check(cells, run, known, log=print):
    """Falls of every cell view, each judged on direct runs at both of its loads.

    cells is a list of (setup, groups, view), run maps a list of (spec, points, known runs) jobs to direct_arc
    entries, and known holds the fit runs of each pair by key. Returns ({(cell, corner): (rows, failure text or "")},
    {pair key: transients run}).
    """
    falls, outcome = {}, {}
    for setup, groups, view in cells:
        name = (setup.cell.name, setup.corner.name)
        try:
            falls[name] = find(setup, groups, view)
        except TableError as error:
            outcome[name] = ([], f"load fall check failed: {error}")

    # Run both ends of every fall, once per pair and point
    wanted = points_of([fall for found in falls.values() for fall in found])
    jobs = [(spec, points, known.get(key, ())) for key, (spec, points) in wanted.items()]
    log(f"load falls: {sum(len(found) for found in falls.values())} in {sum(1 for found in falls.values() if found)} cells, "
        f"{sum(len(points) for _, points, _ in jobs)} direct points")
    direct, transients = {}, {}
    for entry in run(jobs):
        direct[entry["key"]] = entry
        transients[entry["key"]] = entry["runs"]
        log(f"load fall runs {len(direct)}/{len(jobs)} {entry['key']}: {len(entry['rows'])} points, {entry['runs']} transients"
            + (f", FAILED: {entry['failure']}" if entry["failure"] else ""))

    # Judge each cell on its own falls
    for name, found in falls.items():
        try:
            rows, failure = judge(found, direct)
            failure = failure and f"load fall: {failure}"
        except TableError as error:
            rows, failure = [], f"load fall check failed: {error}"
        outcome[name] = (rows, failure)
        for row in rows:
            log(f"load fall {row['cell']} {row['corner']} {row['arc']} {row['state']} {row['table']} at {row['slew_ps']:g} ps, "
                f"{row['load_low_ff']:g} to {row['load_high_ff']:g} fF: table {row['table_low_ps']:g} to {row['table_high_ps']:g} ps, "
                f"direct {row['direct_low_ps']:g} to {row['direct_high_ps']:g} ps, {row['verdict']}")
    return outcome, transients


def write_report(path, rows):
    """One row per fall, with a header even where no table falls."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
