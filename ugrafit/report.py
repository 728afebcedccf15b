# Characterisation reports

import csv
import json
from pathlib import Path

from .characterize import SHARES


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        if not rows:
            handle.write("")
            return
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def model_rows(outcome):
    rows = []
    for setup, group in outcome["models"]:
        for spec, fits in zip(group.specs, group.fits):
            for edge in ("rise", "fall"):
                found = fits["delay", edge].intrinsic()
                rows.append({"cell": setup.cell.name, "corner": setup.corner.name, "arc": f"{spec.input}->{spec.output}", "state": spec.state,
                             "sense": spec.sense, "output_edge": edge, "d0_ps": round(found["d0"], 3), "r_kohm": round(found["R"], 4),
                             "k": round(found["k"], 4)})
    return rows


def floor_rows(outcome):
    rows = []
    for corner, found in outcome.get("floors", {}).items():
        for name, unit in (("pin_capacitance", "fF"), ("output_slew", "ps")):
            figure = found[name]
            rows.append({"corner": corner, "figure": name, "least": round(figure["value"], 5), "unit": unit, "cell": figure["cell"],
                         "where": figure["where"], "first_index_point": figure["floor"],
                         "below": "yes" if figure["value"] < figure["floor"] else "no"})
    return rows


def heldout_summary(outcome):
    worst = {}
    for row in outcome["heldout"]:
        key = (row["cell"], row["corner"], row["arc"])
        model_error, table_error = worst.get(key, (0.0, 0.0))
        worst[key] = (max(model_error, row["model_error_b"]), max(table_error, row["table_error_b"]))
    return worst


def write(outcome, out, argv, seed, direct=False, indices=None, final=None):
    """Write the reports of a run into OUT/reports; a run staged in OUT names its files where they will stand, under FINAL."""
    folder = Path(out) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "heldout.csv", outcome["heldout"])
    write_csv(folder / "models.csv", model_rows(outcome))
    # The constraint tables' rows follow the arc pairs' in runs.csv, keyed CELL/CORNER/TYPE/TABLE; their check error,
    # largest transients a point and failure stand in constraints.csv
    columns = list(outcome["runs"][0]) if outcome["runs"] else []
    write_csv(folder / "runs.csv", outcome["runs"] + [{name: row[name] for name in columns} for row in outcome.get("constraint_runs", [])])
    if outcome.get("constraint_runs"):
        write_csv(folder / "constraints.csv", outcome["constraint_runs"])
        write_csv(folder / "constraint_heldout.csv", outcome["constraint_heldout"])
    if not direct:
        write_csv(folder / "pin_capacitance.csv", outcome.get("pin_runs", []))
    write_csv(folder / "absent.csv", [{"cell": setup.cell.name, "corner": setup.corner.name, "reason": reason}
                                      for setup, reason in outcome["absent"]])
    floors = floor_rows(outcome)
    if not direct:
        write_csv(folder / "floors.csv", floors)

    lines = ["# Characterisation", "", f"Command: `ugrafit {' '.join(argv[1:])}`, seed {seed}.", ""]
    if direct:
        grid = f"the indices of the compact build in {indices}" if indices else "the kit grid with the index floors"
        lines += [f"Full-grid direct mode on {grid}: every table entry is a direct run.", ""]
    lines += ["## Held-out points", "",
              f"The bound B is 5% or 2 ps, whichever is larger. The model's share is {SHARES['model']} B, interpolation "
              f"{SHARES['interpolation']} B (checked when the indices are chosen), the deck difference {SHARES['deck']} B "
              f"and the margin {SHARES['margin']} B.", "",
              "| cell | corner | arc | worst model error (B) | worst table error (B) |", "|---|---|---|---|---|"]
    for (cell, corner, arc), (model_error, table_error) in sorted(heldout_summary(outcome).items()):
        lines.append(f"| {cell} | {corner} | {arc} | {model_error:.3f} | {table_error:.3f} |")
    if floors:
        lines += ["", "## Index floors", "",
                  "The smallest pin capacitance and the smallest output slew into the first load point that the written library "
                  "holds, against the first load and slew points of the indices. A figure below its point fails the run.", "",
                  "| corner | figure | least | cell | where | first index point | below |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {row['corner']} | {row['figure'].replace('_', ' ')} | {row['least']:g} {row['unit']} | {row['cell']} | {row['where']} "
                  f"| {row['first_index_point']:g} {row['unit']} | {row['below']} |" for row in floors]
    if not direct:
        pins = [row for row in outcome.get("pin_runs", []) if row["pin"] != "-"]
        curves = [row for row in outcome.get("pin_runs", []) if row["pin"] == "-"]
        lines += ["", "## Pin capacitance", "",
                  "Each pin is driven by an INVx1 and a NOR2xp33 (B at 0) of the cell's flavour, with the library edge at 20 ps on "
                  "the driver's input and 2 fF on the cell's output. On each driver, side state and edge the pin takes the larger of "
                  "the capacitor that delays the driver as much as the pin does and the capacitor with which the driver's delay and "
                  "the cell's own delay model at the driver's slew add up to the delay from the driver's input to the cell's output, "
                  "both read off the driver's curve of capacitors at the same corner. A flip-flop's pins take the first alone. The "
                  "written value is the median over the side states on each driver, the larger of the two drivers.", "",
                  f"{len(pins)} pin runs and {len(curves)} curve runs took {sum(int(row['transients']) for row in pins + curves)} "
                  "transients (pin_capacitance.csv)."]
    if outcome.get("floor_error"):
        lines += ["", f"Index floors not checked: {outcome['floor_error']}."]
    lines += ["", "## Runs", "",
              "A point is one slew and load of one arc and side state, and takes one transient whose window and time step are "
              "guessed from the runs before it. A transient that its guess does not serve is run again, and every run is "
              "counted. A pair mapped from a prior pair names it.", "",
              "| cell | corner | arc and side state | fit points | fit transients | mapped from | held-out points | held-out transients |",
              "|---|---|---|---|---|---|---|---|"]
    for row in outcome["runs"]:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['key'].split('/', 2)[2]} | {row['fit_points']} | {row['fit_transients']} "
                     f"| {row.get('mapped_from') or ''} | {row['heldout_points']} | {row['heldout_transients']} |")
    if outcome.get("constraint_runs"):
        lines += ["", "## Constraints", "",
                  "Each point is solved by the search on the push-out, one relaxed reference and at most 13 trials. A table maps its "
                  "prior on 2 by 2 points and one check, else runs 3 by 3 and a check, and 5 by 5 where that check misses by more "
                  "than half the bound. The held-out error is the written table's against a solved point, in units of B.", "",
                  "| cell | corner | table | fit points | fit transients | check (B) | mapped from | held-out points | held-out transients | most transients a point | worst held-out (B) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        worst = {}
        for row in outcome["constraint_heldout"]:
            key = (row["cell"], row["corner"], row["table"])
            worst[key] = max(worst.get(key, 0.0), row["table_b"])
        for row in outcome["constraint_runs"]:
            table = row["key"].split("/", 2)[2]
            check = "" if row["check_b"] is None else f"{row['check_b']:.3f}"
            found = worst.get((row["cell"], row["corner"], table))
            lines.append(f"| {row['cell']} | {row['corner']} | {table} | {row['fit_points']} | {row['fit_transients']} | {check} | "
                         f"{row['mapped_from']} | {row['heldout_points']} | {row['heldout_transients']} | {row['largest_transients']} | "
                         f"{'' if found is None else f'{found:.3f}'} |")
    lines += ["", "## Delay models", "", "| cell | corner | arc | state | output edge | d0 (ps) | R (kOhm) | k |", "|---|---|---|---|---|---|---|---|"]
    for row in model_rows(outcome):
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['state']} | {row['output_edge']} | {row['d0_ps']} | {row['r_kohm']} | {row['k']} |")
    if outcome["absent"]:
        lines += ["", "## Absent", "", "| cell | corner | reason |", "|---|---|---|"]
        lines += [f"| {setup.cell.name} | {setup.corner.name} | {reason} |" for setup, reason in outcome["absent"]]
    (folder / "characterisation.md").write_text("\n".join(lines) + "\n")
    placed = (lambda path: Path(final) / Path(path).relative_to(out)) if final is not None else Path
    (folder / "written.json").write_text(json.dumps([{"cell": setup.cell.name, "corner": setup.corner.name, "lib": str(placed(path)),
                                                      "heldout_b": error} for setup, path, error in outcome["written"]], indent=1))
    print(f"reports in {folder}", flush=True)
