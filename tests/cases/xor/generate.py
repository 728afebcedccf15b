#!/usr/bin/env python3
# XOR2xp5 fit case on the old grid

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ugrafit import catalogue, characterize, corners, setup  # noqa: E402
from ugrafit.spice import arcrun  # noqa: E402

CELL, CORNER = "XOR2xp5_ASAP7_75t_R", "tt"

# Fit on the kit grid with the load index reaching down to 0.36 fF only, the indices on which
# interpolation of the unconditional tables missed by 0.20 B with 15 points on an axis
cell = catalogue.select_cells(catalogue.load_catalogue(ROOT / "cells.toml"), [CELL])[0]
corner = corners.load_corners(ROOT / "corners.toml", names=[CORNER])[CORNER]
prepared = setup.prepare(cell, corner)
index_1 = sorted(set(prepared.header.index_1))
index_2 = sorted(set(prepared.header.index_2) | {0.36})

with arcrun.pool(4, "build/work/xor-case") as pool:
    jobs = [(spec, characterize.CANDIDATE, index_1, index_2) for spec in prepared.specs]
    records = []
    for record in pool.imap(characterize.fit_one, jobs):
        print(f"fitted {record['key']}: {len(record['points'])} points {record['failure']}", flush=True)
        records.append(record)

case = {"generator": f"tests/cases/xor/generate.py: ugra-fit's own ngspice fits of {CELL} at {CORNER} on the kit grid "
                     "with loads from 0.36 fF, fits only",
        "cell": CELL, "corner": CORNER, "index_1": index_1, "index_2": index_2,
        "records": [{"key": record["key"], "fits": record["fits"]} for record in records]}
target = Path(__file__).with_name(f"{CELL}_{CORNER}.json")
target.write_text(json.dumps(case, indent=1) + "\n")
print(f"wrote {target}")
