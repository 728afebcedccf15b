# Form study on full-grid direct runs

import itertools
import json
import math
import multiprocessing
from pathlib import Path

from . import model, staging
from .sharing import CANDIDATE, CAP, CHAIN, FROM_R, KIN, L_FROM_R, SHARING, SHARING_REASON, SHIFT, across_cells, Candidate, Design, Sharing, missed, refine, refine_shared, worst_error
from .commit import describe
from .setup import FASTEST_SLEW, LIGHTEST_LOAD
from .errors import FitError
from .spice import arcrun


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
        name.write_text(json.dumps({"cell": setup.cell.name, "corner": setup.corner.name, "commit": describe(), "index_1": setup.index_1,
                                    "index_2": setup.index_2, "arcs": {key: data[key] for key in keys}}, indent=1))
    return data


# Fit designs

# Candidates and their evaluation

DESIGNS = (Design("4x4", 4, 4, 0), Design("4x4 + 2 checks", 4, 4, 2), Design("5x4", 5, 4, 0), Design("4x5", 4, 5, 0),
           Design("5x5", 5, 5, 0), Design("4x4, shifted slews", 4, 4, 0, SHIFT), Design("5x4, shifted slews", 5, 4, 0, SHIFT),
           Design("4x5, shifted slews", 4, 5, 0, SHIFT), Design("5x5, shifted slews", 5, 5, 0, SHIFT))
CANDIDATES = tuple(Candidate(delay, transition, True, design) for design in DESIGNS
                   for delay, transition in (("log", "power"), ("trial", "power"), ("ramp", "power")))
ACCEPT = 0.6

# Maps across kinds that the shared-fit study tries beyond the kin table
WIDER = (
    ("NAND3xp33", "INVx8", (("A", "A"), ("B", "A"), ("C", "A"))),
    ("AOI22xp33", "NAND3xp33", (("A1", "A"), ("A2", "B"), ("B1", "A"), ("B2", "B"))),
    ("XOR2xp5", "AOI22xp33", (("A", "A1"), ("B", "B1"))),
)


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
    with multiprocessing.get_context("fork").Pool(workers, initializer=staging.worker_signals) as pool:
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


# Shared fits

def judge_shared(sharing, datasets):
    """Per pair of every cell and corner given: (key, runs, worst error in B over the unseen points, interior, failure, mapped)."""
    tables, domains, indices = {}, {}, {}
    for data in datasets:
        for key, arc in data["arcs"].items():
            tables[key] = {(round(p["slew"], 6), round(p["load"], 6)): p for p in arc["points"]}
            domains[key] = model.Domain(data["index_1"][0], data["index_1"][-1], data["index_2"][0], data["index_2"][-1])
            indices[key] = (data["index_1"], data["index_2"])
    keys = list(tables)
    fitted, rows = {}, []
    waiting = list(keys)
    while waiting:
        ready = [key for key in waiting if sharing.prior_of(key, keys) is None or sharing.prior_of(key, keys) in fitted]
        if not ready:
            raise FitError(f"no pair of {waiting} can start")
        for key in ready:
            waiting.remove(key)
            table = tables[key]

            def simulate(points, table=table):
                return [table[round(s, 6), round(c, 6)] for s, c in points]

            prior = sharing.prior_of(key, keys)
            try:
                fits, used, runs, interior, mapped = refine_shared(sharing, fitted.get(prior), domains[key], *indices[key], simulate,
                                                                   across_cells(key, prior))
            except (FitError, KeyError) as error:
                fitted[key] = None
                rows.append((key, None, math.inf, None, str(error), False))
                continue
            fitted[key] = fits
            seen = {(round(r["slew"], 6), round(r["load"], 6)) for r in used}
            worst = max(worst_error(fits, p) for point, p in table.items() if point not in seen)
            rows.append((key, runs, worst, interior, "interior error above half the bound" if missed(interior) and not mapped else "", mapped))
    return rows


def sharings(base):
    """The shared-fit candidates, the base design's own fit first and the maps across cells last."""
    found = [Sharing("own design for every pair", False, False, 3, 3, 0, base)]
    for states, corners in ((False, True), (True, False), (True, True)):
        what = " and ".join(name for name, on in (("states", states), ("corners", corners)) if on)
        for slews, loads, checks in ((3, 3, 0), (3, 3, 1), (3, 3, 2), (2, 3, 0), (2, 3, 1), (3, 2, 0), (3, 2, 1)):
            found.append(Sharing(f"{what}, {slews}x{loads} + {checks} check{'s' if checks != 1 else ''}", states, corners, slews, loads,
                                 checks, base))
    # Maps across cells, with the design of a map within a cell first and that of a map across cells after it
    for flavours, kin, pins, within, across in ((FROM_R, (), False, (3, 3, 1), ()), (CHAIN, (), False, (3, 3, 1), ()),
                                                (CHAIN, (), False, (3, 3, 2), ()), (CHAIN, KIN, False, (3, 3, 1), ()),
                                                (L_FROM_R, KIN, False, (3, 3, 1), ()), (CHAIN, KIN, True, (3, 3, 1), ()),
                                                (L_FROM_R, KIN, False, (2, 3, 1), ()), (L_FROM_R, KIN, False, (2, 3, 1), (3, 3, 1)),
                                                (L_FROM_R, KIN, False, (2, 3, 2), (3, 3, 1)), (L_FROM_R, KIN, False, (2, 3, 0), (3, 3, 1)), (CHAIN, KIN, False, (2, 3, 1), (3, 3, 1)),
                                                (L_FROM_R, KIN + WIDER, False, (2, 3, 1), (3, 3, 1)), (L_FROM_R, KIN, True, (2, 3, 1), (3, 3, 1))):
        what = ", ".join(name for name, on in (("L and SL from R", flavours == FROM_R), ("L from R and SL from L", flavours == CHAIN),
                                                ("L from R", flavours == L_FROM_R), ("kin", bool(kin)),
                                                ("wider kin", len(kin) > len(KIN)), ("pins", pins)) if on)
        design = f"{within[0]}x{within[1]} + {within[2]} check{'s' if within[2] != 1 else ''}"
        if across:
            design += f", across cells {across[0]}x{across[1]} + {across[2]} check{'s' if across[2] != 1 else ''}"
        found.append(Sharing(f"states, corners, {what}, {design}", True, True, *within, base, flavours, kin, pins, across))
    return found


def judge_sharing(sharing, groups):
    return [row for datasets in groups for row in judge_shared(sharing, datasets)]


def evaluate_shared(setups, folder, report, workers=1, base=None):
    """Judge every shared-fit candidate on the full-grid data of the cells, all their corners together."""
    base = base or CANDIDATE
    # Judge every cell and corner together, so that a pair can map a pair of another cell
    datasets = load_data(folder, setups)
    candidates = sharings(base)
    with multiprocessing.get_context("fork").Pool(workers, initializer=staging.worker_signals) as pool:
        outcomes = pool.starmap(judge_sharing, [(candidate, [datasets]) for candidate in candidates])
    summary = []
    for candidate, rows in zip(candidates, outcomes):
        runs = [row[1] for row in rows if row[1] is not None]
        worst_row = max(rows, key=lambda row: row[2])
        failed = [row for row in rows if row[4]]
        entry = {"candidate": candidate, "pairs": len(rows), "mean": sum(runs) / max(len(runs), 1), "most": max(runs, default=None),
                 "worst": worst_row[2], "where": worst_row[0], "mapped": sum(1 for row in rows if row[5]), "failed": len(failed)}
        summary.append(entry)
        print(f"{candidate.name:40s} fit points {entry['mean']:.1f} per pair, worst {entry['worst']:.3f} B at {entry['where']}, "
              f"{entry['mapped']}/{entry['pairs']} mapped{f', {len(failed)} failed' if failed else ''}", flush=True)
    # Choose only among candidates whose every map has a check, because a map without one never falls back
    passing = [entry for entry in summary if entry["worst"] <= ACCEPT and not entry["failed"]
               and entry["candidate"].checks and (not entry["candidate"].across or entry["candidate"].across[2])]
    chosen = min(passing, key=lambda entry: (entry["mean"], entry["worst"])) if passing else None
    write_shared_report(report, setups, summary, chosen, base, collected_at(datasets))
    return summary, chosen


def collected_at(datasets):
    """The commits whose code collected the data, as text; data without one cannot be traced and fail."""
    missing = sorted(f"{data['cell']} at {data['corner']}" for data in datasets if not data.get("commit"))
    if missing:
        raise FitError(f"the study data of {', '.join(missing)} name no commit; run 'ugrafit study collect' again")
    return ", ".join(sorted({data["commit"] for data in datasets}))


def write_shared_report(path, setups, summary, chosen, base, collected):
    by_cells = {}
    for setup in setups:
        by_cells.setdefault(setup.cell.name, []).append(setup.corner.name)
    groups = {}
    for cell, corners in by_cells.items():
        groups.setdefault(", ".join(corners), []).append(cell)
    where = "; ".join(f"{', '.join(sorted(cells))} at {corners}" for corners, cells in groups.items())
    lines = [
        "# Shared-fit study",
        "",
        f"Made by `python3 -m ugrafit study share` at commit {describe()}, on the runs of `python3 -m ugrafit study collect` at "
        f"{collected}, on {where}.",
        "",
        f"The data are the full-grid direct runs of the form study: every grid point of each cell's index and every cell centre, "
        f"for every arc and side state. A pair fitted on its own takes the base design ({base.name}). A mapped pair takes the "
        "surface of a prior pair and fits a + kappa * prior(S / tau, C) + r * C + q * S to its own points, with a thin-plate "
        "residual through them. Its points are a subset of the base design's levels, and its interior checks are base design "
        "points between them. A check that misses by more than half the bound sends the pair on to the rest of the base "
        "design and its own fit, and the runs already made are kept. With states, every side state of an arc after its first "
        "maps the first state at the same corner. With corners, every pair at ss and ff maps the same pair at tt. The last "
        "candidates also map across cells a pair that these maps leave without a prior: a pair of the L or SL flavour maps "
        "the same pair of the flavour named (R, or L for SL in a chain); with kin, the first state of an arc maps the first state of its kin's "
        "arc in the same flavour (" + "; ".join(f"{kind} from {other}" for kind, other, _ in KIN) + "); with wider kin, also "
        + "; ".join(f"{kind} from {other}" for kind, other, _ in WIDER) + "; with pins, the first state of every arc of a cell "
        "after its first maps the first state of the cell's first arc.",
        "",
        "Each candidate is judged against every direct run that it did not use, in units of the bound B (the larger of 5% and "
        f"2 ps), over delay and slew, rise and fall. A candidate is accepted at a worst error of {ACCEPT} B or less, and the "
        "accepted one with the fewest fit points per pair is chosen among those whose every map takes a check, because a map "
        "without a check never falls back to the own design. The mean fit points are those of these cells and corners, and "
        "the cells at tt alone take no map from ss or ff.",
        "",
        "| candidate | fit points per pair (mean) | most | mapped pairs | worst error (B) | where |",
        "|---|---|---|---|---|---|",
    ]
    for entry in summary:
        worst = "no fit" if math.isinf(entry["worst"]) else f"{entry['worst']:.3f}"
        lines.append(f"| {entry['candidate'].name} | {entry['mean']:.1f} | {entry['most']} | {entry['mapped']} of {entry['pairs']} "
                     f"| {worst} | {entry['where']} |")
    lines.append("")
    if chosen:
        lines.append(f"The chosen candidate is **{chosen['candidate'].name}**: {chosen['mean']:.1f} fit points per pair on these cells "
                     f"against {summary[0]['mean']:.1f} for the own design, with a worst error of {chosen['worst']:.3f} B.")
        fewer = [entry for entry in summary if entry["mean"] < chosen["mean"] and not entry["failed"]]
        unchecked = [entry for entry in fewer if entry["worst"] <= ACCEPT]
        missed = [entry for entry in fewer if entry["worst"] > ACCEPT]
        if unchecked:
            lines += ["", "Of the candidates of fewer fit points, " + ", ".join(
                f"{entry['candidate'].name} ({entry['worst']:.3f} B)" for entry in unchecked) + f" reached {ACCEPT} B with a map "
                "that takes no check."]
        if missed:
            best = min(missed, key=lambda entry: entry["worst"])
            lines += ["", f"Every other candidate of fewer fit points missed {ACCEPT} B. The best of them, {best['candidate'].name}, "
                      f"reached {best['worst']:.3f} B at {best['where']}."]
    else:
        lines.append(f"No candidate reached {ACCEPT} B.")
    if SHARING.name != (chosen["candidate"].name if chosen else None):
        lines += ["", f"Characterisation uses **{SHARING.name}**, because {SHARING_REASON}."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)
