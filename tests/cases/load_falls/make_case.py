# Load fall cases from a build's fit points and direct runs at light loads

import json
import re
import sys
from pathlib import Path

from ugrafit import catalogue, corners, setup
from ugrafit.characterize import direct_one
from ugrafit.spice import arcrun

ROOT = Path(__file__).resolve().parents[3]
WORKERS = 2

# (cell, pin, state, corners, slews and loads of the direct runs)
CASES = [
    ("INVx8_ASAP7_75t_SL", "A", "-", ("tt", "ss"), (160.0, 240.0, 320.0), (0.2, 0.4, 0.895, 1.59, 2.98, 5.76)),
    ("OAI21xp5_ASAP7_75t_SL", "B", "A10A21", ("tt", "ff"), (320.0,), (0.2, 0.36, 0.72, 1.44)),
]


def figures(row):
    return {kind: {edge: round(row[kind][edge], 4) for edge in ("rise", "fall")} for kind in ("delay", "transition")}


def main(build="build", source=None):
    table = corners.load_corners(ROOT / "corners.toml")
    report = (Path(build) / "reports" / "characterisation.md").read_text()
    command = next(line for line in report.splitlines() if line.startswith("Command:"))
    known = catalogue.load_catalogue(ROOT / "cells.toml")
    for cell_name, pin, state, names, slews, loads in CASES:
        cell = catalogue.select_cells(known, [cell_name])[0]
        case = {"made_by": f"made by tests/cases/load_falls/make_case.py (python3 -m tests.cases.load_falls.make_case) from the "
                           f"models of {source or build} ({command}) and its own direct runs",
                "deck": arcrun.deck_hash()[:16], "cell": cell_name, "corners": {}}
        jobs = []
        for name in names:
            # Refuse a build made on another deck or input edge, whose fit runs these direct runs would not match
            library = (Path(build) / "lib" / name / f"{cell_name}.lib").read_text()
            deck = re.search(r"deck ([0-9a-f]{16})", library).group(1)
            if deck != arcrun.deck_hash()[:16]:
                raise SystemExit(f"{build} was made on deck {deck}, this tree runs deck {arcrun.deck_hash()[:16]}")
            models = json.loads((Path(build) / "models" / name / f"{cell_name}.json").read_text())
            key = f"{cell_name}/{name}/{pin}/{state}"
            (arc,) = [arc for arc in models["arcs"] if arc["key"] == key]
            case["corners"][name] = {"key": key, "mapped_from": arc["mapped_from"], "index_1": models["index_1"],
                                     "index_2": models["index_2"],
                                     "fit_points": [{"slew": row["slew"], "load": row["load"], **figures(row)} for row in arc["fit_points"]]}
            (spec,) = [spec for spec in setup.prepare(cell, table[name]).specs if spec.key == key]
            jobs.append((spec, [(slew, load) for slew in slews for load in loads], arc["fit_points"]))
            print(f"{key}: {len(arc['fit_points'])} fit points, mapped from {arc['mapped_from'] or 'none'}", flush=True)

        # Run the light loads directly, guided by the pair's fit runs
        with arcrun.pool(WORKERS, Path("/tmp") / "load_falls_case" / cell_name) as pool:
            for entry in pool.imap(direct_one, jobs):
                if entry["failure"]:
                    raise SystemExit(f"direct runs of {entry['key']} failed: {entry['failure']}")
                corner = entry["key"].split("/")[1]
                case["corners"][corner]["direct"] = [{"slew": row["slew"], "load": row["load"], **figures(row)} for row in entry["rows"]]
                print(f"{entry['key']}: {len(entry['rows'])} direct points, {entry['runs']} transients", flush=True)
        out = Path(__file__).parent / f"{cell_name}.json"
        out.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
