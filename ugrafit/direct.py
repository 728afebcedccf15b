# Direct characterisation on a grid

import itertools
import json
import math
from pathlib import Path

import numpy as np

from . import liberty, logic
from .characterize import FIGURES, TABLE_NAMES, direct_one, library_header
from .errors import TableError, UgrafitError
from .spice import arcrun


class IndicesError(UgrafitError):
    pass


def checked_index(values, what):
    """An index as floats: at least two positive, finite and strictly increasing numbers."""
    if not isinstance(values, list) or len(values) < 2:
        raise IndicesError(f"{what} is not a list of at least two points")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise IndicesError(f"{what} holds {value!r}, not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise IndicesError(f"{what} is not strictly increasing: {values}")
    return [float(value) for value in values]


def read_indices(folder, setup):
    """(index_1, index_2, {input: (index_1, index_2)}) of a cell and corner from the models file of a compact build."""
    path = Path(folder) / "models" / setup.corner.name / f"{setup.cell.name}.json"
    if not path.is_file():
        raise IndicesError(f"no models file {path}")
    try:
        models = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise IndicesError(f"models file {path} is unreadable: {error}") from None
    if not isinstance(models, dict):
        raise IndicesError(f"models file {path} does not hold an object")
    if (models.get("cell"), models.get("corner")) != (setup.cell.name, setup.corner.name):
        raise IndicesError(f"models file {path} is of {models.get('cell')} at {models.get('corner')}")
    index_1 = checked_index(models.get("index_1"), f"{path} index_1")
    index_2 = checked_index(models.get("index_2"), f"{path} index_2")
    own_indices = models.get("own_indices")
    if not isinstance(own_indices, dict):
        raise IndicesError(f"models file {path} has no own_indices object")
    inputs = {arc.input for arc in setup.arcs}
    own = {}
    for pin, pair in own_indices.items():
        if pin not in inputs:
            raise IndicesError(f"{path} gives own indices to {pin}, which drives no arc of the cell")
        if not isinstance(pair, dict):
            raise IndicesError(f"{path} own indices of {pin} are not an object")
        own[pin] = (checked_index(pair.get("index_1"), f"{path} own index_1 of {pin}"),
                    checked_index(pair.get("index_2"), f"{path} own index_2 of {pin}"))
    return index_1, index_2, own


def grid_points(*indices):
    """Every (slew, load) of the given (index_1, index_2) pairs, each once, lightest load first."""
    found = {}
    for index_1, index_2 in indices:
        for slew, load in itertools.product(index_1, index_2):
            found.setdefault((round(slew, 6), round(load, 6)), (slew, load))
    return sorted(found.values(), key=lambda point: (point[1], point[0]))


# Pin capacitance of direct mode: the charge of the run nearest the design's input transition and a typical net
PIN_SLEW = 20.0
PIN_LOAD = 2.0


def nearest(values, target):
    return min(values, key=lambda value: (abs(math.log(value / target)), value))


def pin_capacitance(rows, what):
    """(rise, fall) pin capacitance in fF: the median over the pin's runs at the grid point nearest PIN_SLEW and PIN_LOAD
    of the charge between the input's slew thresholds over the swing between them."""
    if not rows:
        raise TableError(f"{what}: no run to take the pin capacitance from")
    slew = nearest({row["slew"] for row in rows}, PIN_SLEW)
    load = nearest({row["load"] for row in rows if row["slew"] == slew}, PIN_LOAD)
    chosen = [row for row in rows if row["slew"] == slew and row["load"] == load]
    return (float(np.median([row["capacitance"]["rise"] for row in chosen])),
            float(np.median([row["capacitance"]["fall"] for row in chosen])))


def tables_of(rows, index_1, index_2):
    """Tables of one arc and side state from its runs at every point of the indices."""
    found = {(round(row["slew"], 6), round(row["load"], 6)): row for row in rows}
    tables = {}
    for kind, edge in FIGURES:
        values = np.empty((len(index_1), len(index_2)))
        for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
            values[i, j] = found[round(index_1[i], 6), round(index_2[j], 6)][kind][edge]
        tables[TABLE_NAMES[kind, edge]] = values
    return tables


def cell_view(setup, rows_of, index_1, index_2, own):
    """The Liberty view of a cell from the runs of its pairs. Every table of an arc, side state or unconditional, is on
    the arc's own indices where it has them and on the cell's elsewhere."""
    output, expression = logic.parse_function(setup.cell.function)
    inputs = []
    for pin in logic.inputs_of(expression):
        rows = [row for spec in setup.specs if spec.input == pin for row in rows_of[spec.key]]
        rise, fall = pin_capacitance(rows, f"{setup.cell.name} pin {pin}")
        inputs.append(liberty.InputPin(pin, round(rise, 6), round(fall, 6)))
    timing = []
    for arc in setup.arcs:
        specs = [spec for spec in setup.specs if spec.input == arc.input and spec.output == arc.output]
        arc_1, arc_2 = own.get(arc.input, (index_1, index_2))
        states = [tables_of(rows_of[spec.key], arc_1, arc_2) for spec in specs]
        worst = {name: np.max([state[name] for state in states], axis=0) for name in states[0]}
        extra = {"index_1": list(arc_1), "index_2": list(arc_2)} if arc.input in own else {}
        timing.append(liberty.TimingGroup(arc.input, arc.timing_sense, worst, **extra))

        # Write each state on the indices of the unconditional tables, as the compact method does
        if len(specs) > 1:
            for spec, state in zip(specs, states):
                timing.append(liberty.TimingGroup(arc.input, spec.sense, state, logic.when_text(spec.levels),
                                                  logic.sdf_cond_text(spec.levels), **extra))
    pin = liberty.OutputPin(output, logic.liberty_function(expression), float(index_2[-1]), timing)
    return liberty.CellView(setup.cell.name, setup.area, inputs, [pin], list(index_1), list(index_2))


def characterize(setups, workers, out, indices=None, log=print, work=None):
    out = Path(out)
    outcome = {"written": [], "absent": [], "runs": [], "heldout": [], "models": []}

    # Take the indices of each cell and corner
    plans = {}
    for setup in setups:
        name = (setup.cell.name, setup.corner.name)
        if indices is None:
            plans[name] = (setup.index_1, setup.index_2, {})
            continue
        try:
            plans[name] = read_indices(indices, setup)
        except IndicesError as error:
            outcome["absent"].append((setup, str(error)))
            log(f"absent {setup.cell.name} {setup.corner.name}: {error}")
            continue
        index_1, index_2, own = plans[name]
        sizes = "".join(f", arc {pin} {len(pair[0])} by {len(pair[1])}" for pin, pair in own.items())
        log(f"indices {setup.cell.name} {setup.corner.name}: {len(index_1)} slews, {len(index_2)} loads{sizes}")

    # Run every pair at every point of its arc's tables, largest pairs first
    jobs = []
    for setup in setups:
        if (setup.cell.name, setup.corner.name) not in plans:
            continue
        index_1, index_2, own = plans[setup.cell.name, setup.corner.name]
        for spec in setup.specs:
            pairs = [(index_1, index_2)] + ([own[spec.input]] if spec.input in own else [])
            jobs.append((spec, grid_points(*pairs)))
    jobs.sort(key=lambda job: -len(job[1]))
    log(f"direct runs: {len(jobs)} arc and side-state pairs, {sum(len(points) for _, points in jobs)} points on {workers} workers")
    by_key = {}
    if jobs:
        with arcrun.pool(workers, work or out / "work") as pool:
            for entry in pool.imap_unordered(direct_one, jobs):
                by_key[entry["key"]] = entry
                log(f"direct {len(by_key)}/{len(jobs)} {entry['key']}: {len(entry['rows'])} points, {entry['runs']} transients"
                    + (f", FAILED: {entry['failure']}" if entry["failure"] else ""))

    # Write each cell whose pairs all ran
    for setup in setups:
        name = (setup.cell.name, setup.corner.name)
        if name not in plans:
            continue
        outcome["runs"] += [{"cell": setup.cell.name, "corner": setup.corner.name, "key": spec.key,
                             "fit_points": len(by_key[spec.key]["rows"]), "fit_transients": by_key[spec.key]["runs"],
                             "prior": "", "mapped_from": "", "guessed_from": "", "heldout_points": 0, "heldout_transients": 0}
                            for spec in setup.specs]
        failures = [by_key[spec.key]["failure"] for spec in setup.specs if by_key[spec.key]["failure"]]
        if failures:
            outcome["absent"].append((setup, f"direct run failed: {failures[0]}"))
            continue
        rows_of = {spec.key: by_key[spec.key]["rows"] for spec in setup.specs}
        view = cell_view(setup, rows_of, *plans[name])
        grid = "the kit grid" if indices is None else f"the indices of {indices}"
        path = out / "lib" / setup.corner.name / f"{setup.cell.name}.lib"
        try:
            liberty.write_file(path, library_header(setup, f"ugra-fit direct runs on {grid}; deck {arcrun.deck_hash()[:16]}"), view)
        except ValueError as error:
            outcome["absent"].append((setup, f"Liberty refused: {error}"))
            continue
        runs_path = out / "runs" / setup.corner.name / f"{setup.cell.name}.json"
        runs_path.parent.mkdir(parents=True, exist_ok=True)
        runs_path.write_text(json.dumps(rows_of))
        outcome["written"].append((setup, path, 0.0))
        log(f"wrote {path}")
    return outcome
