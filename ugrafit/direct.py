# Full-grid direct characterisation

import itertools
import json
from pathlib import Path

import numpy as np

from . import liberty, logic
from .characterize import FIGURES, TABLE_NAMES, clear, direct_one, library_header, pin_capacitance
from .spice import arcrun

CHUNK = 16


def tables_of(rows, index_1, index_2):
    """Tables of one arc and side state from its runs at every grid point."""
    found = {(round(row["slew"], 6), round(row["load"], 6)): row for row in rows}
    tables = {}
    for kind, edge in FIGURES:
        values = np.empty((len(index_1), len(index_2)))
        for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
            values[i, j] = found[round(index_1[i], 6), round(index_2[j], 6)][kind][edge]
        tables[TABLE_NAMES[kind, edge]] = values
    return tables


def characterize(setups, workers, out, log=print):
    out = Path(out)
    outcome = {"written": [], "absent": [], "runs": [], "heldout": [], "models": []}
    clear(out, setups)
    jobs = []
    for setup in setups:
        points = sorted(itertools.product(setup.index_1, setup.index_2), key=lambda point: (point[1], point[0]))
        for spec in setup.specs:
            for start in range(0, len(points), CHUNK):
                jobs.append((spec, points[start:start + CHUNK]))
    log(f"direct runs: {len(jobs)} jobs on {workers} workers")
    results = []
    with arcrun.pool(workers, out / "work") as pool:
        for entry in pool.imap(direct_one, jobs):
            results.append(entry)
            log(f"direct {len(results)}/{len(jobs)} {entry['key']}: {len(entry['rows'])} points, {entry['runs']} transients"
                + (f", FAILED: {entry['failure']}" if entry["failure"] else ""))
    by_key = {}
    for (spec, _), entry in zip(jobs, results):
        merged = by_key.setdefault(spec.key, {"rows": [], "failure": "", "runs": 0})
        merged["rows"] += entry["rows"]
        merged["runs"] += entry["runs"]
        merged["failure"] = merged["failure"] or entry["failure"]

    for setup in setups:
        failures = [by_key[spec.key]["failure"] for spec in setup.specs if by_key[spec.key]["failure"]]
        outcome["runs"] += [{"cell": setup.cell.name, "corner": setup.corner.name, "key": spec.key,
                             "fit_points": len(by_key[spec.key]["rows"]), "fit_transients": by_key[spec.key]["runs"],
                             "heldout_points": 0, "heldout_transients": 0}
                            for spec in setup.specs]
        if failures:
            outcome["absent"].append((setup, f"direct run failed: {failures[0]}"))
            continue
        output, expression = logic.parse_function(setup.cell.function)
        inputs, timing = [], []
        for pin in logic.inputs_of(expression):
            rows = [row for spec in setup.specs if spec.input == pin for row in by_key[spec.key]["rows"]]
            rise, fall = pin_capacitance(rows, f"{setup.cell.name} pin {pin}")
            inputs.append(liberty.InputPin(pin, round(rise, 6), round(fall, 6)))
        for arc in setup.arcs:
            specs = [spec for spec in setup.specs if spec.input == arc.input and spec.output == arc.output]
            states = [tables_of(by_key[spec.key]["rows"], setup.index_1, setup.index_2) for spec in specs]
            worst = {name: np.max([state[name] for state in states], axis=0) for name in states[0]}
            timing.append(liberty.TimingGroup(arc.input, arc.timing_sense, worst))
            if len(specs) > 1:
                for spec, state in zip(specs, states):
                    timing.append(liberty.TimingGroup(arc.input, spec.sense, state, logic.when_text(spec.levels),
                                                      logic.sdf_cond_text(spec.levels)))
        view = liberty.CellView(setup.cell.name, setup.area, inputs,
                                [liberty.OutputPin(output, logic.liberty_function(expression), float(setup.index_2[-1]), timing)],
                                list(setup.index_1), list(setup.index_2))
        path = out / "lib" / setup.corner.name / f"{setup.cell.name}.lib"
        liberty.write_file(path, library_header(setup, f"ugra-fit full-grid direct runs; deck {arcrun.deck_hash()[:16]}"), view)
        runs_path = out / "runs" / setup.corner.name / f"{setup.cell.name}.json"
        runs_path.parent.mkdir(parents=True, exist_ok=True)
        runs_path.write_text(json.dumps({spec.key: by_key[spec.key]["rows"] for spec in setup.specs}))
        outcome["written"].append((setup, path, 0.0))
        log(f"wrote {path}")
    return outcome
