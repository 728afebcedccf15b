# Characterisation of cells at corners

import dataclasses
import hashlib
import json
import math
from pathlib import Path

import numpy as np

from . import clocked, constraint, edge, liberty, load_falls, logic, model, pincap, predict, sharing as shared_fits, tables, verilog
from .setup import base_indices
from .errors import FitError, TableError
from .spice import arcrun
from .spice.engine import SpiceError

CANDIDATE = shared_fits.CANDIDATE
SHARING = shared_fits.SHARING
HELDOUT = 6
LIMIT_B = 1.0
MOST = 25
SHARES = {"model": 0.6, "interpolation": 0.2, "deck": 0.1, "margin": 0.1}


def result_row(result):
    return {"slew": result.slew, "load": result.load, "delay": result.delay, "transition": result.transition,
            "capacitance": result.capacitance, "least_slew": round(result.least_slew, 4), "settle": round(result.settle, 4)}


class Simulator:
    """Runs points of one arc and side state in this worker, each guided by the runs before it."""

    def __init__(self, spec, prior=(), known=()):
        self.spec = spec
        self.predictor = predict.Predictor(prior)
        for row in known:
            self.predictor.add(row)

    def __call__(self, points):
        worker = arcrun.runner()
        found = {}
        for point in predict.order(points):
            row = result_row(worker.run(self.spec, *point, self.predictor.guess(*point)))
            self.predictor.add(row)
            found[point] = row
        return [found[point] for point in points]


def simulate_here(spec, points, prior=(), known=()):
    """Run points in this worker and return them in the order asked."""
    return Simulator(spec, prior, known)(points)


def fit_arc(spec, sharing, index_1, index_2, prior=None, guide=None):
    """Fit the models of one arc and side state, mapping the prior pair's record where one is given; returns a plain record.

    The runs of the prior, else of the guide pair's record, guess the windows and time steps of this pair's runs."""
    worker = arcrun.runner()
    start = worker.engine.runs
    domain = model.Domain(index_1[0], index_1[-1], index_2[0], index_2[-1])
    guide = prior or guide
    record = {"key": spec.key, "failure": "", "fits": {}, "points": [], "interior": None, "prior": prior["key"] if prior else "",
              "mapped": False, "guide": guide["key"] if guide else ""}
    try:
        prior_fits = load_fits(prior) if prior else None
        simulate = Simulator(spec, guide["points"] if guide else ())
        # A clock-to-output arc maps its prior on the design of a map across cells. Replayed on the runs of DFFHQNx1 at
        # three corners (R and SL, a probe not kept), the map of ss on tt missed its checks by up to 0.82 B on 2 slews by
        # 3 loads, since the flip-flop's delay grows along the clock slew in a shape that changes with the corner, and
        # came within 0.13 B at ss and 0.33 B at ff on 3 by 3
        wide = shared_fits.across_cells(spec.key, prior["key"] if prior else None) or isinstance(spec, clocked.ClockedSpec)
        fits, used, count, interior, mapped = shared_fits.refine_shared(sharing, prior_fits, domain, index_1, index_2, simulate, wide)
        record["fits"] = {f"{kind}_{edge}": fit.to_json() for (kind, edge), fit in fits.items()}
        record["points"] = used
        record["interior"] = interior
        record["mapped"] = mapped
        if shared_fits.missed(interior) and not mapped:
            record["failure"] = f"interior error {interior:.2f} B after {count} fit runs"
    except (FitError, arcrun.RunError, SpiceError) as error:
        record["failure"] = str(error)
    record["runs"] = worker.engine.runs - start
    return record


def direct_arc(spec, points, known=()):
    """Direct runs of one arc and side state at given points, guided by the known runs of the same pair."""
    worker = arcrun.runner()
    start = worker.engine.runs
    try:
        rows = simulate_here(spec, points, known=known)
        failure = ""
    except (arcrun.RunError, SpiceError) as error:
        rows, failure = [], str(error)
    return {"key": spec.key, "rows": rows, "failure": failure, "runs": worker.engine.runs - start}


def fit_one(job):
    return fit_arc(*job)


def direct_one(job):
    return direct_arc(*job)


# Held-out points

def heldout_points(index_1, index_2, seed, key):
    """Six points off the grid: two cell centres, one in the last interval of each axis, one in the first interval of
    both, and one drawn in log slew and log load."""
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise TableError(f"{name} of {key} is not strictly increasing: {list(index)}")
    digest = int.from_bytes(hashlib.sha256(key.encode()).digest()[:4], "little")
    draw = np.random.default_rng([seed, digest])

    def off_grid(value, index):
        return all(abs(value / x - 1) > 1e-3 for x in index)

    def uniform(low, high, index):
        for _ in range(100):
            value = float(np.exp(draw.uniform(math.log(low), math.log(high))))
            if off_grid(value, index):
                return value
        raise TableError(f"no off-grid point drawn in ({low:g}, {high:g})")

    cells = [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    picked = draw.choice(len(cells), size=2, replace=False)
    points = [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2) for i, j in (cells[p] for p in picked)]
    points.append((uniform(index_1[-2], index_1[-1], index_1), uniform(index_2[0], index_2[-1], index_2)))
    points.append((uniform(index_1[0], index_1[-1], index_1), uniform(index_2[-2], index_2[-1], index_2)))

    # Draw one point below the kit grid, in the first interval of both axes, where the index floors lie
    points.append((uniform(index_1[0], index_1[1], index_1), uniform(index_2[0], index_2[1], index_2)))
    while len(points) < HELDOUT:
        points.append((uniform(index_1[0], index_1[-1], index_1), uniform(index_2[0], index_2[-1], index_2)))
    return [(round(s, 4), round(c, 4)) for s, c in points]


# Tables

FIGURES = shared_fits.FIGURES
TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def load_fits(record):
    return {(kind, edge): model.from_json(record["fits"][f"{kind}_{edge}"]) for kind, edge in FIGURES}


def worst_surface(fits_of_states, kind, edge):
    if len(fits_of_states) == 1:
        return fits_of_states[0][kind, edge]
    return tables.Worst([fits[kind, edge] for fits in fits_of_states])


def table_of(surface, index_1, index_2):
    slews, loads = np.meshgrid(np.asarray(index_1, float), np.asarray(index_2, float), indexing="ij")
    return np.asarray(surface(slews, loads), float)


@dataclasses.dataclass
class ArcGroup:
    arc: object
    specs: list
    fits: list


def arc_groups(setup, records):
    groups = []
    by_key = {record["key"]: record for record in records}
    for arc in setup.arcs:
        specs = [spec for spec in setup.specs if spec.input == arc.input and spec.output == arc.output]
        groups.append(ArcGroup(arc, specs, [load_fits(by_key[spec.key]) for spec in specs]))
    return groups


def state_surfaces(groups):
    return [fits[figure] for group in groups for fits in group.fits for figure in FIGURES]


def choose_cell_indices(index_1, index_2, groups, most=MOST):
    """Indices of the cell, and of each arc whose unconditional tables need more points.

    The cell's indices are chosen for every side state's surfaces. The unconditional tables of an arc with more
    than one state are the pointwise worst of the states, which bends where the slowest state changes, so they
    start from the cell's indices and may gain points of their own, which the arc's state tables then share.
    Returns (index_1, index_2, {input: (index_1, index_2)} of the arcs with their own indices, report).
    """
    cell_1, cell_2, found = tables.choose_indices(index_1, index_2, state_surfaces(groups), share=SHARES["interpolation"], most=most)
    report = {"worst_share": found["worst_share"], "full": found["full"], "where": found["where"], "surface": "side states",
              "creases": 0, "own": {}}
    own = {}
    for group in groups:
        if found["full"] or len(group.fits) < 2:
            continue
        worst = [worst_surface(group.fits, kind, edge) for kind, edge in FIGURES]
        arc_1, arc_2, arc = tables.choose_indices(cell_1, cell_2, worst, share=SHARES["interpolation"], most=most)
        report["creases"] += len(arc["creases"]["index_1"]) + len(arc["creases"]["index_2"])
        if (arc_1, arc_2) != (cell_1, cell_2):
            own[group.arc.input] = (arc_1, arc_2)
            report["own"][group.arc.input] = (len(arc_1), len(arc_2))
        if arc["worst_share"] > report["worst_share"]:
            report.update(worst_share=arc["worst_share"], where=arc["where"], surface=f"worst of {group.arc.input}")
        report["full"] = report["full"] or arc["full"]
    return cell_1, cell_2, own, report


def arc_indices(group, index_1, index_2, own):
    """The indices of every table of an arc, its side states' and its unconditional ones."""
    return own.get(group.arc.input, (index_1, index_2))


def clocked_view(setup, groups, index_1, index_2, capacitance):
    """The view of a flip-flop: its ff group, the clock and data pins and the clock-to-output arc."""
    (group,) = groups
    (spec,) = group.specs
    inputs = []
    for pin in (spec.clock, spec.data):
        rise, fall = capacitance[pin]
        inputs.append(liberty.InputPin(pin, round(rise, 6), round(fall, 6), clock=pin == spec.clock))
    tables_of = {TABLE_NAMES[kind, edge]: table_of(group.fits[0][kind, edge], index_1, index_2) for kind, edge in FIGURES}
    timing = [liberty.TimingGroup(spec.clock, group.arc.timing_sense, tables_of, timing_type=group.arc.timing_type)]
    output, expression = logic.parse_function(setup.cell.function)
    state = setup.cell.state
    pin = liberty.OutputPin(output, logic.liberty_function(expression), float(index_2[-1]), timing)
    ff = liberty.FlipFlop(tuple(state.variables), state.next_state, state.clocked_on)
    return liberty.CellView(setup.cell.name, setup.area, inputs, [pin], list(index_1), list(index_2), ff)


def cell_view(setup, groups, index_1, index_2, capacitance, own=None):
    """The view of a cell, its pins taking the (rise, fall) capacitance in fF of capacitance[pin]."""
    if setup.cell.state is not None:
        return clocked_view(setup, groups, index_1, index_2, capacitance)
    inputs = []
    for pin in logic.inputs_of(logic.parse_function(setup.cell.function)[1]):
        rise, fall = capacitance[pin]
        inputs.append(liberty.InputPin(pin, round(rise, 6), round(fall, 6)))
    output, expression = logic.parse_function(setup.cell.function)
    timing = []
    own = own or {}
    for group in groups:
        arc_1, arc_2 = arc_indices(group, index_1, index_2, own)
        tables_of = {TABLE_NAMES[kind, edge]: table_of(worst_surface(group.fits, kind, edge), arc_1, arc_2) for kind, edge in FIGURES}
        extra = {"index_1": list(arc_1), "index_2": list(arc_2)} if group.arc.input in own else {}
        timing.append(liberty.TimingGroup(group.arc.input, group.arc.timing_sense, tables_of, **extra))

        # Write each state on the indices of the unconditional tables. On the cell's coarser indices a state
        # interpolates above the worst of the states between the points that only the arc's own indices hold.
        if len(group.specs) > 1:
            for spec, fits in zip(group.specs, group.fits):
                tables_of = {TABLE_NAMES[figure]: table_of(fits[figure], arc_1, arc_2) for figure in FIGURES}
                timing.append(liberty.TimingGroup(group.arc.input, spec.sense, tables_of, logic.when_text(spec.levels),
                                                  logic.sdf_cond_text(spec.levels), **extra))
    pin = liberty.OutputPin(output, logic.liberty_function(expression), float(index_2[-1]), timing)
    return liberty.CellView(setup.cell.name, setup.area, inputs, [pin], list(index_1), list(index_2))


def library_header(setup, comment):
    header = setup.header
    # Declare the input edge of every run at the slews of the kit grid, the same in every file so that they merge
    return liberty.LibraryHeader(f"ugrafit_{setup.cell.name}_{setup.corner.name}", setup.corner.name, setup.corner.vdd,
                                 setup.corner.temperature, header.nom_process, dict(header.thresholds), header.slew_derate, comment,
                                 edge.load_edge(), tuple(base_indices(header)[0]))


# Held-out comparison

def compare(setup, groups, heldout, index_1, index_2, views):
    """Rows of the held-out report, one per arc, state, figure and point."""
    rows = []
    conditional = {}
    unconditional = {}
    for timing in views.outputs[0].timing:
        target = conditional if timing.when else unconditional
        own = (timing.index_1, timing.index_2) if timing.index_1 is not None else (index_1, index_2)
        target[timing.related_pin, timing.when] = (own, timing.tables)
    for group in groups:
        direct = [heldout[spec.key] for spec in group.specs]
        points = [(row["slew"], row["load"]) for row in direct[0]]
        for spec, rows_of in zip(group.specs, direct):
            if [(row["slew"], row["load"]) for row in rows_of] != points:
                raise TableError(f"held-out runs of {spec.key} are not at the points of {group.specs[0].key}")
        for number, (slew, load) in enumerate(points):
            for kind, edge in FIGURES:
                values = [rows_of[number][kind][edge] for rows_of in direct]
                models = [float(fits[kind, edge](slew, load)) for fits in group.fits]
                states = [(spec, value, predicted) for spec, value, predicted in zip(group.specs, values, models)]
                if len(group.specs) > 1:
                    for spec, value, predicted in states:
                        (own_1, own_2), found = conditional[group.arc.input, logic.when_text(spec.levels)]
                        rows.append(row_of(setup, group, spec.state, kind, edge, slew, load, value, predicted,
                                           tables.interpolate(own_1, own_2, found[TABLE_NAMES[kind, edge]], slew, load)))
                (own_1, own_2), found = unconditional[group.arc.input, None]
                rows.append(row_of(setup, group, "worst" if len(group.specs) > 1 else group.specs[0].state, kind, edge, slew, load,
                                   max(values), max(models), tables.interpolate(own_1, own_2, found[TABLE_NAMES[kind, edge]], slew, load)))
    return rows


def heldout_verdict(rows):
    """(worst error in B of the model or the table over the rows, the row where it lies); no rows is an error."""
    if not rows:
        raise TableError("no held-out rows to judge")
    for row in rows:
        for name in ("model_error_b", "table_error_b"):
            if not isinstance(row.get(name), (int, float)) or not math.isfinite(row[name]):
                raise TableError(f"held-out row {row.get('cell')} {row.get('arc')} {row.get('figure')} has no {name}")
    worst = max(rows, key=lambda row: max(row["table_error_b"], row["model_error_b"]))
    return max(worst["table_error_b"], worst["model_error_b"]), worst


def row_of(setup, group, state, kind, edge, slew, load, direct, predicted, table):
    bound = float(model.allowed(direct))
    return {"cell": setup.cell.name, "corner": setup.corner.name, "arc": f"{group.arc.input}->{group.arc.output}", "state": state,
            "figure": TABLE_NAMES[kind, edge], "slew_ps": slew, "load_ff": load, "direct_ps": round(direct, 4),
            "model_ps": round(predicted, 4), "table_ps": round(table, 4), "bound_ps": round(bound, 4),
            "model_error_b": round(abs(predicted - direct) / bound, 4), "table_error_b": round(abs(table - direct) / bound, 4)}


# Index floors

def floor_figures(written, corners):
    """Per corner, the smallest pin capacitance and the smallest output slew into the first load point of the written views.

    written is a list of (corner, cell view). Each figure is a dict with its value, where it lies and the index floor
    it is held against. A corner that has no written cell cannot be judged and is an error.
    """
    found = {}
    for corner in corners:
        views = [view for name, view in written if name == corner]
        if not views:
            raise TableError(f"no cell is written at {corner}, so its index floors cannot be checked")
        pins = [(min(pin.rise_capacitance, pin.fall_capacitance), view.name, pin.name) for view in views for pin in view.inputs]
        slews = []
        for view in views:
            for output in view.outputs:
                for timing in output.timing:
                    for name in ("rise_transition", "fall_transition"):
                        column = np.asarray(timing.tables[name], float)[:, 0]
                        index_1 = timing.index_1 if timing.index_1 is not None else view.index_1
                        at = int(np.argmin(column))
                        slews.append((float(column[at]), view.name, f"{timing.related_pin}->{output.name}", name, float(index_1[at])))
        pin, slew = min(pins), min(slews)
        load_floor = min(view.index_2[0] for view in views)
        found[corner] = {
            "pin_capacitance": {"value": pin[0], "cell": pin[1], "where": f"pin {pin[2]}", "floor": load_floor},
            "output_slew": {"value": slew[0], "cell": slew[1], "where": f"{slew[2]} {slew[3]} at {slew[4]:g} ps into {load_floor:g} fF",
                            "floor": min(view.index_1[0] for view in views)},
        }
    return found


def floor_problems(figures):
    """A line for every figure below the first index point that it is held against."""
    problems = []
    for corner, found in figures.items():
        for name, what, unit in (("pin_capacitance", "pin capacitance", "fF"), ("output_slew", "output slew", "ps")):
            figure = found[name]
            if figure["value"] < figure["floor"]:
                problems.append(f"{corner}: {what} {figure['value']:.4g} {unit} of {figure['cell']} {figure['where']} "
                                f"is below the first index point {figure['floor']:g} {unit}")
    return problems


# Constraints of the flip-flops


def constraint_jobs(cells):
    """The constraint tables of each flip-flop with its view: (setup, kind, edge, TableJob without prior or guide)."""
    jobs = []
    for setup, groups, view in cells:
        if setup.cell.state is None:
            continue
        (group,) = groups
        (spec,) = group.specs
        load = float(view.index_2[0])
        (timing,) = view.outputs[0].timing
        delays = tuple((float(slew), min(float(np.asarray(timing.tables["cell_rise"])[i][0]), float(np.asarray(timing.tables["cell_fall"])[i][0])))
                       for i, slew in enumerate(view.index_1))
        window = clocked.generous(load)[0]
        for kind in constraint.KINDS:
            for side in constraint.EDGES:
                index_2 = None if kind == "width" else tuple(view.index_1)
                jobs.append((setup, constraint.TableJob(spec, kind, side, tuple(view.index_1), index_2, load, delays, window)))
    return jobs


def constraint_source(key, keys, flavours=(("L", "R"), ("SL", "R"))):
    """(prior, guide) of a constraint table. Keys read CELL/CORNER/TYPE/TABLE. A table maps the same table at tt of its
    kin (the kin table: DFFHQNx2 maps DFFHQNx1) or of its own cell in its flavour; a table with no prior that way in L
    or SL guesses its points from R."""
    cell, corner, rest = key.split("/", 2)
    kind, flavour = shared_fits.kind_and_flavour(cell)
    kin = {mine: other for mine, other, _ in shared_fits.KIN}
    first = f"{kin.get(kind, kind)}{cell[len(kind):]}/tt/{rest}"
    if first != key and first in keys:
        return first, None
    if flavour in dict(flavours):
        same = f"{cell[:-len(flavour)]}{dict(flavours)[flavour]}/{corner}/{rest}"
        if same in keys:
            return None, same
    return None, None


def constraint_waves(pool, jobs, log):
    """Solve every table, each once the table that it maps or that guides it has been solved; records by key."""
    keys = [job.key for _, job in jobs]
    sources = {key: constraint_source(key, keys) for key in keys}
    by_key = {job.key: job for _, job in jobs}
    records, waiting = {}, list(keys)
    while waiting:
        ready = [key for key in waiting if all(other is None or other in records for other in sources[key])]
        if not ready:
            raise FitError(f"no constraint table of {', '.join(waiting)} can start, since each waits for another")
        wave = []
        for key in ready:
            prior, guide = (records.get(other) if other else None for other in sources[key])
            usable = [entry if entry and not entry["failure"] else None for entry in (prior, guide)]
            wave.append(dataclasses.replace(by_key[key], prior=usable[0], guide=usable[1]))
        for record in pool.imap(constraint.solve_table, wave):
            records[record["key"]] = record
            how = f"mapped from {record['prior']}" if record["mapped"] else "own design"
            log(f"constraint {len(records)}/{len(keys)} {record['key']}: {len(record['points'])} points, {record['fit_transients']} transients, "
                f"{how}, held out {len(record['heldout'])} points in {record['heldout_transients']} transients"
                + (f", FAILED: {record['failure']}" if record["failure"] else ""))
        waiting = [key for key in waiting if key not in records]
    return records


def constraint_rows(record, grid):
    """Held-out rows of one table: its solved value against the written table's and the model's, in units of the bound."""
    rows = []
    table = constraint.table_of(record)
    for point, value in record["heldout"]:
        if record["kind"] == "width":
            written = float(np.interp(point[0], record["index_1"], grid))
        else:
            written = tables.interpolate(record["index_1"], record["index_2"], grid, *point)
        model_value = float(np.ravel(table(*point))[0])
        rows.append({"cell": record["cell"], "corner": record["corner"], "table": record["key"].split("/", 2)[2],
                     "data_slew_ps": point[0] if record["kind"] != "width" else "", "clock_slew_ps": point[-1], "solved_ps": value,
                     "table_ps": written, "model_ps": model_value, "table_b": abs(written - value) / float(model.allowed(value)),
                     "model_b": abs(model_value - value) / float(model.allowed(value))})
    return rows


def constraint_groups(records, clock, data):
    """The written tables of one flip-flop: ConstraintGroups of its data pin and its clock pin, and each table's grid."""
    grids, groups = {}, {data: [], clock: []}
    for kind in constraint.KINDS:
        tables_of = {}
        for side in constraint.EDGES:
            record = records[kind, side]
            table = constraint.table_of(record)
            if kind == "width":
                grid = np.asarray(table(np.asarray(record["index_1"], float)), float)
            else:
                d, c = np.meshgrid(record["index_1"], record["index_2"], indexing="ij")
                grid = np.asarray(table(d, c), float)
            grid = np.round(grid, 4)
            grids[kind, side] = grid
            tables_of[constraint.TABLES[side]] = grid.tolist()
        first = records[kind, constraint.EDGES[0]]
        pin = clock if kind == "width" else data
        groups[pin].append(liberty.ConstraintGroup(clock, constraint.TIMING_TYPES[kind], tables_of, list(first["index_1"]),
                                                   None if first["index_2"] is None else list(first["index_2"])))
    return groups, grids


# Driver

def longest_first(jobs, clocked, own):
    """Jobs in the order the pool should start them: clocked before combinational, and a whole design before a map.

    A clocked transient costs many of a gate's, so a flip-flop's pair started last in a wave would leave the other
    workers idle until it ends. The order changes no result, since every pair runs on its own."""
    return sorted(jobs, key=lambda job: (not clocked(job), not own(job)))


def fit_waves(pool, setups, sharing, log):
    """Fit every pair, each pair once the pair that it maps has been fitted; records in the order of the specs."""
    jobs = {spec.key: (spec, setup.index_1, setup.index_2) for setup in setups for spec in setup.specs}
    keys = list(jobs)
    priors = {key: sharing.prior_of(key, keys) for key in keys}
    guides = {key: sharing.guide_of(key, keys) for key in keys}
    records, waiting = {}, list(keys)
    while waiting:
        ready = [key for key in waiting if all(other is None or other in records for other in (priors[key], guides[key]))]
        if not ready:
            raise FitError(f"no pair of {', '.join(waiting)} can start, since each waits for another")
        wave = []
        for key in ready:
            prior, guide = records.get(priors[key]), records.get(guides[key])
            spec, index_1, index_2 = jobs[key]
            wave.append((spec, sharing, index_1, index_2, prior if prior and not prior["failure"] else None,
                         guide if guide and not guide["failure"] else None))
        wave = longest_first(wave, lambda job: isinstance(job[0], clocked.ClockedSpec), lambda job: job[4] is None)
        for record in pool.imap(fit_one, wave):
            record["planned"] = priors[record["key"]] or ""
            records[record["key"]] = record
            how = f"mapped from {record['prior']}" if record["mapped"] else "own design"
            log(f"fit {len(records)}/{len(keys)} {record['key']}: {len(record['points'])} points, {record['runs']} transients, {how}"
                + (f", FAILED: {record['failure']}" if record["failure"] else ""))
        waiting = [key for key in waiting if key not in records]
    return [records[key] for key in keys]


def characterize(setups, workers, out, seed=1, sharing=SHARING, log=print, work=None, constraints=False):
    out = Path(out)
    outcome = {"written": [], "absent": [], "runs": [], "heldout": [], "models": [], "floors": {}, "load_falls": [], "constraint_runs": [],
               "constraint_heldout": [], "pin_runs": []}
    views = []
    with arcrun.pool(workers, work or out / "work", constraint._start) as pool:
        specs = [spec for setup in setups for spec in setup.specs]
        log(f"fitting {len(specs)} arc and side-state pairs on {workers} workers")
        records = fit_waves(pool, setups, sharing, log)
        by_cell = {}
        for setup in setups:
            keys = {spec.key for spec in setup.specs}
            by_cell[setup.cell.name, setup.corner.name] = [record for record in records if record["key"] in keys]

        # choose indices
        plans = {}
        for setup in setups:
            mine = by_cell[setup.cell.name, setup.corner.name]
            failed = [record for record in mine if record["failure"]]
            if failed:
                outcome["absent"].append((setup, f"fit failed: {failed[0]['key']}: {failed[0]['failure']}"))
                continue
            groups = arc_groups(setup, mine)
            index_1, index_2, own, found = choose_cell_indices(setup.index_1, setup.index_2, groups)
            sizes = "".join(f", arc {pin} {a} by {b}" for pin, (a, b) in found["own"].items())
            log(f"indices {setup.cell.name} {setup.corner.name}: {len(index_1)} slews, {len(index_2)} loads{sizes}, "
                f"{found['creases']} on a crease, interpolation {found['worst_share']:.3f} B")
            if found["full"]:
                kind, number, slew, load = found["where"]
                outcome["absent"].append((setup, f"interpolation misses {found['worst_share']:.2f} B with {MOST} points on an axis, "
                                                 f"at the {kind} ({slew:.4g} ps, {load:.4g} fF) of surface {number} of the {found['surface']}"))
                continue
            plans[setup.cell.name, setup.corner.name] = (groups, index_1, index_2, own, found)

        # run the held-out points, each guided by its pair's fit runs
        known = {record["key"]: record["points"] for record in records}
        jobs = []
        for setup in setups:
            if (setup.cell.name, setup.corner.name) not in plans:
                continue
            groups, index_1, index_2, own, _ = plans[setup.cell.name, setup.corner.name]
            for group in groups:
                # Draw on the arc's unconditional indices, which hold every point of the cell's own
                points = heldout_points(*arc_indices(group, index_1, index_2, own), seed, f"{setup.cell.name}/{setup.corner.name}/{group.arc.input}")
                jobs += [(spec, points, known[spec.key]) for spec in group.specs]
        jobs = longest_first(jobs, lambda job: isinstance(job[0], clocked.ClockedSpec), lambda job: False)
        log(f"held-out runs: {len(jobs)} arc and side-state pairs, {HELDOUT} points each")
        direct = []
        for entry in pool.imap(direct_one, jobs):
            direct.append(entry)
            log(f"held-out {len(direct)}/{len(jobs)} {entry['key']}: {len(entry['rows'])} points, {entry['runs']} transients"
                + (f", FAILED: {entry['failure']}" if entry["failure"] else ""))

        # Match each pin's load on the drivers with a capacitor
        planned = [setup for setup in setups if (setup.cell.name, setup.corner.name) in plans]
        pin_records = pincap.run_all(planned, pool.imap_unordered, log) if planned else {}

        # Make the tables and check them for falls along the load axis, each fall against direct runs at both its loads
        made, cells = {}, []
        for setup in planned:
            name = (setup.cell.name, setup.corner.name)
            outcome["pin_runs"] += pincap.curve_rows(setup, pin_records)
            try:
                capacitance, rows = pincap.capacitances(setup, pin_records, pincap.cell_delays(plans[name][0]))
            except TableError as error:
                outcome["absent"].append((setup, f"pin capacitance: {error}"))
                del plans[name]
                continue
            outcome["pin_runs"] += rows
            groups, index_1, index_2, own, _ = plans[name]
            made[name] = cell_view(setup, groups, index_1, index_2, capacitance, own)
            cells.append((setup, groups, made[name]))
        outcome["pin_runs"] = list({(row["cell"], row["corner"], row["pin"], row["state"], row["driver"], row["capacitor_ff"]): row
                                    for row in outcome["pin_runs"]}.values())
        falls, fall_runs = load_falls.check(cells, lambda jobs: pool.imap(direct_one, jobs), known, log)

        # Solve the constraint tables of the flip-flops
        table_jobs = constraint_jobs(cells) if constraints else []
        if table_jobs:
            log(f"constraint tables: {len(table_jobs)}")
        constraint_records = constraint_waves(pool, table_jobs, log) if table_jobs else {}
    heldout = {entry["key"]: entry for entry in direct}

    # judge and write
    for setup in setups:
        name = (setup.cell.name, setup.corner.name)
        mine = by_cell[name]
        outcome["load_falls"] += falls.get(name, ([], ""))[0]
        outcome["runs"] += [{"cell": setup.cell.name, "corner": setup.corner.name, "key": record["key"], "fit_points": len(record["points"]),
                             "fit_transients": record["runs"], "prior": record["planned"],
                             "mapped_from": record["prior"] if record["mapped"] else "", "guessed_from": record.get("guide", ""),
                             "heldout_points": len(heldout.get(record["key"], {}).get("rows", [])),
                             "heldout_transients": heldout.get(record["key"], {}).get("runs", 0),
                             "load_fall_transients": fall_runs.get(record["key"], 0)} for record in mine]
        if name not in plans:
            continue
        groups, index_1, index_2, own, found = plans[name]
        failures = [heldout[spec.key]["failure"] for group in groups for spec in group.specs if heldout[spec.key]["failure"]]
        if failures:
            outcome["absent"].append((setup, f"held-out run failed: {failures[0]}"))
            continue
        comment = f"ugra-fit compact model; deck {arcrun.deck_hash()[:16]}"
        view = made[name]
        rows = compare(setup, groups, {spec.key: heldout[spec.key]["rows"] for group in groups for spec in group.specs}, index_1, index_2, view)
        outcome["heldout"] += rows
        error, worst = heldout_verdict(rows)
        log(f"held-out {setup.cell.name} {setup.corner.name}: worst {error:.3f} B ({worst['arc']} {worst['state']} {worst['figure']} "
            f"at {worst['slew_ps']:g} ps, {worst['load_ff']:g} fF)")
        if error > LIMIT_B:
            outcome["absent"].append((setup, f"held-out error {error:.2f} B at {worst['arc']} {worst['figure']} "
                                             f"({worst['slew_ps']:g} ps, {worst['load_ff']:g} fF)"))
            continue
        if falls[name][1]:
            outcome["absent"].append((setup, falls[name][1]))
            continue
        if setup.cell.state is not None and constraints:
            tables_of_cell = {(record["kind"], record["edge"]): record for record in constraint_records.values()
                    if (record["cell"], record["corner"]) == name}
            outcome["constraint_runs"] += [{"cell": record["cell"], "corner": record["corner"], "key": record["key"], "fit_points": len(record["points"]),
                                            "fit_transients": record["fit_transients"], "prior": record["prior"],
                                            "mapped_from": record["prior"] if record["mapped"] else "", "guessed_from": record["guide"],
                                            "heldout_points": len(record["heldout"]), "heldout_transients": record["heldout_transients"],
                                            "load_fall_transients": 0, "check_b": record["check_b"], "largest_transients": record["largest_transients"],
                                            "failure": record["failure"]}
                                           for record in tables_of_cell.values()]
            failed = [record for record in tables_of_cell.values() if record["failure"]]
            if failed:
                outcome["absent"].append((setup, f"constraint {failed[0]['key']} failed: {failed[0]['failure']}"))
                continue
            (spec,) = setup.specs
            groups_of, grids = constraint_groups(tables_of_cell, spec.clock, spec.data)
            constraint_heldout = [row for key, record in tables_of_cell.items() for row in constraint_rows(record, grids[key])]
            outcome["constraint_heldout"] += constraint_heldout
            worst_row = max(constraint_heldout, key=lambda row: row["table_b"])
            log(f"constraints held out {setup.cell.name} {setup.corner.name}: worst {worst_row['table_b']:.3f} B ({worst_row['table']})")
            if worst_row["table_b"] > LIMIT_B:
                outcome["absent"].append((setup, f"held-out constraint error {worst_row['table_b']:.2f} B at {worst_row['table']} "
                                                 f"({worst_row['data_slew_ps']} ps, {worst_row['clock_slew_ps']:g} ps)"))
                continue
            for pin in view.inputs:
                pin.constraints = groups_of[pin.name]
        path = out / "lib" / setup.corner.name / f"{setup.cell.name}.lib"
        try:
            liberty.write_file(path, library_header(setup, comment), view)
        except ValueError as error:
            outcome["absent"].append((setup, f"Liberty refused: {error}"))
            continue
        models = {"cell": setup.cell.name, "corner": setup.corner.name, "index_1": index_1, "index_2": index_2,
                  "own_indices": {pin: {"index_1": pair[0], "index_2": pair[1]} for pin, pair in own.items()},
                  "interpolation_b": found["worst_share"], "crease_points": found["creases"],
                  "arcs": [{"key": record["key"], "interior_b": record["interior"], "mapped_from": record["prior"] if record["mapped"] else "",
                            "fit_points": record["points"], "fits": record["fits"]}
                           for record in mine]}
        if setup.cell.state is not None and constraints:
            models["constraints"] = [{"key": record["key"], "check_b": record["check_b"], "mapped_from": record["prior"] if record["mapped"] else "",
                                      "fit_points": record["points"], "heldout_points": record["heldout"]}
                                     for record in constraint_records.values() if (record["cell"], record["corner"]) == name]
        model_path = out / "models" / setup.corner.name / f"{setup.cell.name}.json"
        model_path.parent.mkdir(parents=True, exist_ok=True)
        model_path.write_text(json.dumps(models, indent=1))
        outcome["written"].append((setup, path, error))
        outcome["models"] += [(setup, group) for group in groups]
        views.append((setup.corner.name, view))
        log(f"wrote {path}")

    load_falls.write_report(out / "reports" / "load_falls.csv", outcome["load_falls"])

    # Write one Verilog model of each written cell, its delays from the tt tables where the cell has them
    chosen = {}
    for corner, view in views:
        if view.name not in chosen or corner == "tt":
            chosen[view.name] = view
    functions = {setup.cell.name: setup.cell.function for setup in setups}
    for name, view in chosen.items():
        path = verilog.write_model(out / "verilog" / f"{name}.v", name, functions[name], view)
        log(f"wrote {path}")

    # Check the index floors
    corners = list(dict.fromkeys(setup.corner.name for setup in setups))
    try:
        outcome["floors"] = floor_figures(views, corners)
    except TableError as error:
        outcome["floor_error"] = str(error)
    for corner, found in outcome["floors"].items():
        pin, slew = found["pin_capacitance"], found["output_slew"]
        log(f"floors {corner}: least pin capacitance {pin['value']:.4g} fF ({pin['cell']} {pin['where']}, floor {pin['floor']:g} fF), "
            f"least output slew {slew['value']:.4g} ps ({slew['cell']} {slew['where']}, floor {slew['floor']:g} ps)")
    return outcome
