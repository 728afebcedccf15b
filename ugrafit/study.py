# Form study on full-grid direct runs

import itertools
import json
import math
from pathlib import Path

import numpy as np

from . import model
from .errors import FitError
from .spice import arcrun

FIGURES = [(kind, edge) for kind in ("delay", "transition") for edge in ("rise", "fall")]


def centres(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def study_points(index_1, index_2):
    grid = list(itertools.product(index_1, index_2))
    middle = list(itertools.product(centres(index_1), centres(index_2)))
    return grid, middle


def collect(setups, workers, folder):
    """Simulate every grid point and cell centre of every arc and side state directly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for setup in setups:
        grid, middle = study_points(setup.index_1, setup.index_2)
        for spec in setup.specs:
            jobs.append((spec, grid + middle, len(grid)))
    with arcrun.pool(workers) as pool:
        outcomes = pool.starmap(arcrun.run_points, [(spec, points) for spec, points, _ in jobs])
    data = {}
    for (spec, points, grid_count), (results, runs) in zip(jobs, outcomes):
        data[spec.key] = {"grid": grid_count, "runs": runs, "points": [
            {"slew": r.slew, "load": r.load, "delay": r.delay, "transition": r.transition, "capacitance": r.capacitance} for r in results]}
        print(f"collected {spec.key}: {len(results)} points, {runs} runs", flush=True)
    for setup in setups:
        keys = [spec.key for spec in setup.specs]
        name = folder / f"{setup.cell.name}_{setup.corner.name}.json"
        name.write_text(json.dumps({"cell": setup.cell.name, "corner": setup.corner.name, "index_1": setup.index_1,
                                    "index_2": setup.index_2, "arcs": {key: data[key] for key in keys}}, indent=1))
    return data
