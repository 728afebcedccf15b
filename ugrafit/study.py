# Form study on full-grid direct runs

import dataclasses
import itertools
import json
import math
import multiprocessing
from pathlib import Path

from . import model
from .commit import describe
from .setup import FASTEST_SLEW, LIGHTEST_LOAD
from .errors import FitError
from .spice import arcrun

FIGURES = [(kind, edge) for kind in ("delay", "transition") for edge in ("rise", "fall")]


def centres(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def study_points(index_1, index_2):
    grid = list(itertools.product(index_1, index_2))
    middle = list(itertools.product(centres(index_1), centres(index_2)))
    return grid, middle


def collect(setups, workers, folder, chunk=25):
    """Simulate every grid point and cell centre of every arc and side state directly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for setup in setups:
        grid, middle = study_points(setup.index_1, setup.index_2)
        points = sorted(grid + middle, key=lambda point: (point[1], point[0]))
        for spec in setup.specs:
            for start in range(0, len(points), chunk):
                jobs.append((spec, points[start:start + chunk]))
    with arcrun.pool(workers, folder / "work") as pool:
        outcomes = pool.starmap(arcrun.run_points, jobs)
    data = {}
    for (spec, points), (results, runs) in zip(jobs, outcomes):
        entry = data.setdefault(spec.key, {"runs": 0, "points": []})
        entry["runs"] += runs
        entry["points"] += [{"slew": r.slew, "load": r.load, "delay": r.delay, "transition": r.transition, "capacitance": r.capacitance}
                            for r in results]
    for key, entry in data.items():
        print(f"collected {key}: {len(entry['points'])} points, {entry['runs']} runs", flush=True)
    for setup in setups:
        keys = [spec.key for spec in setup.specs]
        name = folder / f"{setup.cell.name}_{setup.corner.name}.json"
        name.write_text(json.dumps({"cell": setup.cell.name, "corner": setup.corner.name, "index_1": setup.index_1,
                                    "index_2": setup.index_2, "arcs": {key: data[key] for key in keys}}, indent=1))
    return data


# Fit designs

def levels(index, count, shift=0.0):
    """count grid points of an index, ends included, whose largest step in log(x + shift) is the least.

    Ties go to the set with the least sum of squared steps, then to the lower points. The index floors sit
    far below the kit grid (0.2 fF against INVx8's first 5.76 fF), so a rule that took the grid point
    nearest each log-even position would crowd the points at the light end and leave a gap at the heavy one.
    """
    index = sorted(index)
    if count >= len(index):
        return list(index)
    logs = [math.log(x + shift) for x in index]
    best = None
    for inner in itertools.combinations(range(1, len(index) - 1), count - 2):
        chosen = (0,) + inner + (len(index) - 1,)
        steps = [logs[b] - logs[a] for a, b in zip(chosen, chosen[1:])]
        score = (round(max(steps), 9), round(sum(step * step for step in steps), 9), chosen)
        if best is None or score < best:
            best = score
    return [index[at] for at in best[2]]


def between(index, low, high):
    """The grid point nearest the log centre of (low, high), strictly inside it, or None."""
    inside = [x for x in index if low < x < high]
    if not inside:
        return None
    centre = math.sqrt(low * high)
    return min(inside, key=lambda x: (abs(math.log(x / centre)), x))


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    slews: int
    loads: int
    checks: int
    slew_shift: float = 0.0  # ps; the slews are spread in log(S + slew_shift)

    def points(self, index_1, index_2):
        return [(s, c) for s in levels(index_1, self.slews, self.slew_shift) for c in levels(index_2, self.loads)]

    def check_points(self, index_1, index_2):
        """Interior points for refinement: the centres of the design's cells, inner diagonal first."""
        slews, loads = levels(index_1, self.slews, self.slew_shift), levels(index_2, self.loads)
        cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        cells.sort(key=lambda ij: (ij[0] != ij[1], abs(ij[0] - ij[1]), -ij[0]))
        found = []
        for i, j in cells:
            s, c = between(index_1, slews[i], slews[i + 1]), between(index_2, loads[j], loads[j + 1])
            if s is not None and c is not None:
                found.append((s, c))
        return found


# Fit procedure shared with characterisation

HALF = 0.5
CAP = 25


@dataclasses.dataclass(frozen=True)
class Candidate:
    delay_form: str
    transition_form: str
    corrected: bool
    design: Design

    @property
    def name(self):
        extra = " + residual" if self.corrected else ""
        return f"delay {self.delay_form}, slew {self.transition_form}{extra}, {self.design.name}"

    def form(self, kind):
        return self.delay_form if kind == "delay" else self.transition_form


def fit_figures(candidate, domain, results):
    """Fit the four models (delay and slew, rise and fall) of one arc and side state."""
    slews = [r["slew"] for r in results]
    loads = [r["load"] for r in results]
    fits = {}
    for kind, edge in FIGURES:
        values = [r[kind][edge] for r in results]
        fits[kind, edge] = model.fit(candidate.form(kind), kind, domain, slews, loads, values, candidate.corrected)
    return fits


def worst_error(fits, result):
    """Worst error of the four models at one direct run, in units of the bound."""
    return max(abs(float(fits[kind, edge](result["slew"], result["load"])) - result[kind][edge]) / float(model.allowed(result[kind][edge]))
               for kind, edge in FIGURES)


def missed(interior):
    """Whether refinement ended with its last interior check above half the bound, at the cap or out of check points."""
    return interior is not None and interior > HALF


def refine(candidate, domain, index_1, index_2, simulate):
    """Fit points of the design, then interior checks; returns (fits, results used, runs, interior error)."""
    design = candidate.design
    results = simulate(design.points(index_1, index_2))
    fits = fit_figures(candidate, domain, results)
    interior = None
    checks = [point for point in design.check_points(index_1, index_2) if point not in design.points(index_1, index_2)]
    for number, point in enumerate(checks):
        if len(results) >= CAP:
            break
        if number >= design.checks and (interior is None or interior <= HALF):
            break
        (result,) = simulate([point])
        interior = worst_error(fits, result)
        results.append(result)
        fits = fit_figures(candidate, domain, results)
    return fits, results, len(results), interior


# Candidates and their evaluation

# The slew index reaches down to 1 ps, where delay hardly depends on the input slew, so the shifted designs
# spread their slews in log(S + 10 ps) and keep more of them where the input ramp outlasts the output
SHIFT = 10.0
DESIGNS = (Design("4x4", 4, 4, 0), Design("4x4 + 2 checks", 4, 4, 2), Design("5x4", 5, 4, 0), Design("4x5", 4, 5, 0),
           Design("5x5", 5, 5, 0), Design("4x4, shifted slews", 4, 4, 0, SHIFT), Design("5x4, shifted slews", 5, 4, 0, SHIFT),
           Design("4x5, shifted slews", 4, 5, 0, SHIFT), Design("5x5, shifted slews", 5, 5, 0, SHIFT))
CANDIDATES = tuple(Candidate(delay, transition, True, design) for design in DESIGNS
                   for delay, transition in (("log", "power"), ("trial", "power"), ("ramp", "power")))
ACCEPT = 0.6


def load_data(folder, setups):
    found = []
    for setup in setups:
        path = Path(folder) / f"{setup.cell.name}_{setup.corner.name}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run 'ugrafit study collect' first")
        found.append(json.loads(path.read_text()))
    return found


def judge(candidate, data):
    """Per arc: (key, runs, worst error in B over the unseen points, interior error, failure)."""
    rows = []
    domain = model.Domain(data["index_1"][0], data["index_1"][-1], data["index_2"][0], data["index_2"][-1])
    for key, arc in data["arcs"].items():
        table = {(round(p["slew"], 6), round(p["load"], 6)): p for p in arc["points"]}

        def simulate(points):
            return [table[round(s, 6), round(c, 6)] for s, c in points]

        try:
            fits, used, runs, interior = refine(candidate, domain, data["index_1"], data["index_2"], simulate)
        except (FitError, KeyError) as error:
            rows.append((key, None, math.inf, None, str(error)))
            continue
        seen = {(round(r["slew"], 6), round(r["load"], 6)) for r in used}
        unseen = [p for point, p in table.items() if point not in seen]
        worst = max(worst_error(fits, p) for p in unseen)
        failure = "interior error above half the bound after the last check" if missed(interior) else ""
        rows.append((key, runs, worst, interior, failure))
    return rows


def judge_all(candidate, datasets):
    return [row for data in datasets for row in judge(candidate, data)]


def evaluate(setups, folder, report, workers=1):
    datasets = load_data(folder, setups)
    summary = []
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        outcomes = pool.starmap(judge_all, [(candidate, datasets) for candidate in CANDIDATES])
    for candidate, rows in zip(CANDIDATES, outcomes):
        failed = [row for row in rows if row[4]]
        runs = [row[1] for row in rows if row[1] is not None]
        worst = max(row[2] for row in rows)
        worst_row = max(rows, key=lambda row: row[2])
        summary.append((candidate, max(runs) if runs else None, sum(runs) / max(len(runs), 1), worst, worst_row[0], len(failed)))
        print(f"{candidate.name:60s} runs {summary[-1][1]} (mean {summary[-1][2]:.1f}) worst {worst:.3f} B at {worst_row[0]}"
              f"{f', {len(failed)} failed fits' if failed else ''}", flush=True)
    passing = [row for row in summary if row[3] <= ACCEPT and not row[5]]
    chosen = min(passing, key=lambda row: (row[2], row[3])) if passing else None
    write_report(report, setups, summary, chosen)
    return summary, chosen


def write_report(path, setups, summary, chosen):
    cells = sorted({setup.cell.name for setup in setups})
    corners = sorted({setup.corner.name for setup in setups}, key=["tt", "ss", "ff"].index)
    lines = [
        "# Form study",
        "",
        f"Made by `python3 -m ugrafit study collect` and `python3 -m ugrafit study evaluate` at commit {describe()}, "
        f"on {', '.join(cells)} at {', '.join(corners)}.",
        "",
        f"Every grid point of each cell's index (the kit grid with its load index reaching down to {LIGHTEST_LOAD:g} fF and its slew index "
        f"to {FASTEST_SLEW:g} ps) and every cell centre "
        "was simulated directly for every arc and side state. Each candidate fits its design points, runs its interior checks, "
        "and is then compared with every direct run that it did not use. The error is in units of the bound B, the larger of 5% "
        "and 2 ps, over delay and slew, rise and fall. A candidate is accepted at a worst error of "
        f"{ACCEPT} B or less.",
        "",
        "| candidate | runs per arc and side state (most) | runs (mean) | worst error (B) | where | failed fits |",
        "|---|---|---|---|---|---|",
    ]
    for candidate, most, mean, worst, where, failed in summary:
        worst_text = "no fit" if math.isinf(worst) else f"{worst:.3f}"
        lines.append(f"| {candidate.name} | {most} | {mean:.1f} | {worst_text} | {where} | {failed} |")
    lines.append("")
    if chosen:
        lines.append(f"The chosen candidate is **{chosen[0].name}**, the one with the fewest runs whose worst error is within "
                     f"{ACCEPT} B ({chosen[3]:.3f} B, at most {chosen[1]} runs). Candidates that tie keep the order of the table, "
                     "whose first delay form is the one the first study chose.")
    else:
        lines.append(f"No candidate reached {ACCEPT} B.")
    if chosen:
        fewer = [row for row in summary if row[1] is not None and row[1] < chosen[1] and not row[5]]
        if fewer:
            best = min(fewer, key=lambda row: row[3])
            lines += ["", f"No candidate of fewer runs reached {ACCEPT} B. The best of them, {best[0].name}, reached {best[3]:.3f} B "
                      f"at {best[4]}, so the cap on fit runs per arc and side state is {CAP} for the chosen design."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)
