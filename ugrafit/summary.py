# Flavour and corner summary

import argparse
import csv
import statistics
import sys
from pathlib import Path

from . import histograms
from .commit import describe
from .errors import UgrafitError

CORNERS = ("tt", "ss", "ff")
FLAVOURS = ("R", "L", "SL")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")


def flavour_of(cell):
    return cell.rsplit("_", 1)[-1]


def rows_of(path):
    if not Path(path).exists():
        raise SystemExit(f"summary: {path} is missing; run 'make' and 'make signoff' first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def summarise(build):
    build = Path(build)
    heldout = rows_of(build / "reports" / "heldout.csv")
    # Arc pairs alone: the constraint tables' rows name a timing type where an arc names its input pin
    runs = [row for row in rows_of(build / "reports" / "runs.csv") if row["key"].split("/")[2] not in CONSTRAINT_TYPES]
    absent = rows_of(build / "reports" / "absent.csv") if (build / "reports" / "absent.csv").stat().st_size else []
    table = []
    for flavour in FLAVOURS:
        for corner in CORNERS:
            mine = [row for row in runs if flavour_of(row["cell"]) == flavour and row["corner"] == corner]
            if not mine:
                continue
            cells = sorted({row["cell"] for row in mine})
            left_out = sorted(row["cell"] for row in absent if flavour_of(row["cell"]) == flavour and row["corner"] == corner)
            points = [row for row in heldout if flavour_of(row["cell"]) == flavour and row["corner"] == corner]
            model_error = max((float(row["model_error_b"]) for row in points), default=float("nan"))
            table_error = max((float(row["table_error_b"]) for row in points), default=float("nan"))
            reference = build / "signoff" / "asap7" / "models" / f"reference.{corner}.csv"
            errors = [row["error_pct"] for row in histograms.read_reference(reference) if flavour_of(row["cell"]) == flavour]
            median = statistics.median(errors) if errors else float("nan")
            fit = statistics.mean(int(row["fit_points"]) for row in mine)
            held = statistics.mean([int(row["heldout_points"]) for row in mine if row["cell"] not in left_out] or [0])
            table.append((flavour, corner, len(cells) - len(left_out), len(cells), left_out, model_error, table_error, median, fit, held))
    return table


def text(table, command):
    lines = [f"Made by `{command}` at commit {describe()}, from build/reports and signoff's reference tables.", "",
             "| flavour | corner | cells written | worst held-out error, model / table (B) | kit median error (%) | fit / held-out points per arc and side state (mean) | left out |",
             "|---|---|---|---|---|---|---|"]
    for flavour, corner, written, cells, left_out, model_error, table_error, median, fit, held in table:
        lines.append(f"| {flavour} | {corner} | {written} of {cells} | {model_error:.2f} / {table_error:.2f} | {median:.1f} | "
                     f"{fit:.1f} / {held:.1f} | {', '.join(left_out) or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ugrafit.summary")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default="reports/summary.md")
    args = parser.parse_args(argv)
    try:
        body = text(summarise(args.build), "python3 -m ugrafit.summary")
    except UgrafitError as error:
        print(f"summary: error: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text("# Summary\n\n" + body)
    print(body, end="")
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
