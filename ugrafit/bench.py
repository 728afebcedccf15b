# Run-count benchmark of the compact method against full-grid direct mode

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import tables
from .characterize import SHARES
from .commit import describe
from .errors import TableError, UgrafitError
from .setup import FASTEST_SLEW, LIGHTEST_LOAD

CELLS = ("NAND3xp33_ASAP7_75t_R", "INVx8_ASAP7_75t_R")
CORNERS = ("tt",)
FOLDER = Path("build/bench")
REPORT = Path("reports/bench.md")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RUN_COLUMNS = ("cell", "corner", "key", "fit_points", "fit_transients", "heldout_points", "heldout_transients")
HELDOUT_TEXT = ("cell", "corner", "arc", "state", "figure")
HELDOUT_NUMBERS = ("slew_ps", "load_ff", "direct_ps", "model_error_b", "table_error_b")
TOKEN = re.compile(r'(?P<space>\s+)|(?P<comment>/\*.*?\*/)|(?P<continuation>\\\r?\n)|(?P<string>"[^"\n]*")'
                   r'|(?P<mark>[{}();:,])|(?P<word>[^\s{}();:,"\\]+)', re.S)


class BenchError(UgrafitError):
    pass


# CSV input

def read_csv(path, columns):
    """Rows of a CSV file as (line, row), with every named column present and filled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise BenchError(f"{path} lacks the columns {missing}")
        rows = []
        for row in reader:
            if None in row or any(row[name] in (None, "") for name in columns):
                raise BenchError(f"{path} line {reader.line_num}: a field is empty or the row has extra fields")
            rows.append((reader.line_num, row))
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


def whole_number(path, line, row, name):
    text = row[name].strip()
    if not text.isdigit():
        raise BenchError(f"{path} line {line}: {name} {row[name]!r} is not a whole number")
    return int(text)


def finite_number(path, line, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise BenchError(f"{path} line {line}: {name} {row[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path} line {line}: {name} is {row[name]}")
    return value


def read_runs(path):
    """Runs of each arc and side state from a runs.csv."""
    rows = []
    for line, row in read_csv(path, RUN_COLUMNS):
        counted = {name: whole_number(path, line, row, name) for name in RUN_COLUMNS[3:]}
        rows.append({"cell": row["cell"], "corner": row["corner"], "key": row["key"], **counted})
    keys = [row["key"] for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise BenchError(f"{path} repeats the arc and side-state pairs {repeated}")
    return rows


def read_heldout(path):
    """Held-out rows of a heldout.csv, with their numbers parsed."""
    rows = []
    for line, row in read_csv(path, HELDOUT_TEXT + HELDOUT_NUMBERS):
        parsed = {name: row[name] for name in HELDOUT_TEXT}
        parsed.update({name: finite_number(path, line, row, name) for name in HELDOUT_NUMBERS})
        if "->" not in parsed["arc"]:
            raise BenchError(f"{path} line {line}: arc {parsed['arc']!r} is not INPUT->OUTPUT")
        if parsed["figure"] not in TABLE_NAMES:
            raise BenchError(f"{path} line {line}: figure {parsed['figure']!r} is not one of {TABLE_NAMES}")
        parsed["line"] = line
        rows.append(parsed)
    return rows


# Run counts

def count_runs(rows):
    """Totals and per-pair figures of the rows of one runs.csv."""
    if not rows:
        raise BenchError("no runs to count")
    found = {"pairs": len(rows)}
    for name in RUN_COLUMNS[3:]:
        values = [row[name] for row in rows]
        found[name] = sum(values)
        found[f"{name}_least"] = min(values)
        found[f"{name}_most"] = max(values)
    found["points"] = found["fit_points"] + found["heldout_points"]
    found["transients"] = found["fit_transients"] + found["heldout_transients"]
    return found


def ratio(numerator, denominator, what):
    if denominator <= 0:
        raise BenchError(f"{what}: the compact method's figure is {denominator}, no ratio")
    return numerator / denominator


# Liberty reader

@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


def tokens_of(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise BenchError(f"{path} line {line}: unexpected character {text[position]!r}")
        if match.lastgroup in ("string", "mark", "word"):
            found.append((match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def parse_group(tokens, at, group, path):
    """Read one group body up to its closing brace and return the position after it."""
    while at < len(tokens):
        kind, text, line = tokens[at]
        if text == "}":
            return at + 1
        if kind != "word":
            raise BenchError(f"{path} line {line}: expected a name, found {text!r}")
        if at + 1 >= len(tokens):
            break
        mark = tokens[at + 1][1]

        # Read a simple attribute
        if mark == ":":
            if at + 3 >= len(tokens) or tokens[at + 2][0] == "mark" or tokens[at + 3][1] != ";":
                raise BenchError(f"{path} line {line}: attribute {text} is not NAME : VALUE ;")
            group.attributes[text] = tokens[at + 2][1].strip('"')
            at += 4
            continue
        if mark != "(":
            raise BenchError(f"{path} line {line}: expected ':' or '(' after {text}, found {mark!r}")

        # Read the arguments of a group or complex attribute
        names = []
        at += 2
        while at < len(tokens) and tokens[at][1] != ")":
            if tokens[at][1] != ",":
                if tokens[at][0] == "mark":
                    raise BenchError(f"{path} line {tokens[at][2]}: unexpected {tokens[at][1]!r} in the arguments of {text}")
                names.append(tokens[at][1].strip('"'))
            at += 1
        if at + 1 >= len(tokens):
            break
        after = tokens[at + 1][1]
        if after == "{":
            child = Group(text, names, line)
            group.groups.append(child)
            at = parse_group(tokens, at + 2, child, path)
        elif after == ";":
            group.complex[text] = names
            at += 2
        else:
            raise BenchError(f"{path} line {line}: {text} (...) is followed by {after!r}, not '{{' or ';'")
    raise BenchError(f"{path}: group {group.kind} from line {group.line} is not closed")


def read_groups(path):
    """The top group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    tokens = tokens_of(path.read_text(), path)
    top = Group("file", [], 1)
    if len(tokens) < 4 or tokens[0][1] != "library" or tokens[1][1] != "(":
        raise BenchError(f"{path} does not begin with a library group")
    end = parse_group(tokens + [("mark", "}", 0)], 0, top, path)
    if end != len(tokens) + 1 or len(top.groups) != 1 or top.attributes or top.complex:
        raise BenchError(f"{path} holds something besides one library group")
    return top.groups[0]


def numbers_of(texts, path, where):
    values = []
    for text in texts:
        for part in text.split(","):
            try:
                values.append(float(part))
            except ValueError:
                raise BenchError(f"{path}: {where} holds {part.strip()!r}, not a number") from None
    return values


def table_of(group, path, where):
    """(index_1, index_2, values) of one table group."""
    for name in ("index_1", "index_2", "values"):
        if name not in group.complex:
            raise BenchError(f"{path} line {group.line}: {where} has no {name}")
    index_1 = numbers_of(group.complex["index_1"], path, f"{where} index_1")
    index_2 = numbers_of(group.complex["index_2"], path, f"{where} index_2")
    values = [numbers_of([row], path, f"{where} values") for row in group.complex["values"]]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise BenchError(f"{path} line {group.line}: {where} values are not {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, values


def read_liberty(path):
    """Tables of every timing group, keyed by (cell, related pin, output pin, when or None)."""
    library = read_groups(path)
    found = {}
    for cell in (group for group in library.groups if group.kind == "cell"):
        for pin in (group for group in cell.groups if group.kind == "pin"):
            for timing in (group for group in pin.groups if group.kind == "timing"):
                where = f"cell {cell.names} pin {pin.names} timing at line {timing.line}"
                if "related_pin" not in timing.attributes or len(cell.names) != 1 or len(pin.names) != 1:
                    raise BenchError(f"{path}: {where} lacks a related_pin or a single cell and pin name")
                key = (cell.names[0], timing.attributes["related_pin"], pin.names[0], timing.attributes.get("when"))
                if key in found:
                    raise BenchError(f"{path}: {where} repeats the group {key}")
                groups = {group.kind: group for group in timing.groups if group.kind in TABLE_NAMES}
                missing = [name for name in TABLE_NAMES if name not in groups]
                if missing:
                    raise BenchError(f"{path}: {where} lacks the tables {missing}")
                found[key] = {name: table_of(groups[name], path, f"{where} {name}") for name in TABLE_NAMES}
    if not found:
        raise BenchError(f"{path} holds no timing group")
    return found


def state_of_when(when):
    """The side-state text of a when condition, "(B * !A2)" giving "B1A20"."""
    inner = when.strip()
    if inner.startswith("(") and inner.endswith(")"):
        inner = inner[1:-1]
    state = ""
    for term in inner.split("*"):
        term = term.strip()
        level = 0 if term.startswith("!") else 1
        name = term.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise BenchError(f"when {when!r} is not a product of pins and inverted pins")
        state += f"{name}{level}"
    return state


# Held-out errors

def groups_of(rows):
    """Each row's group: unconditional for a worst row or a single-state arc, conditional for a state of a multi-state arc."""
    states = {}
    for row in rows:
        states.setdefault((row["cell"], row["corner"], row["arc"]), set()).add(row["state"])
    found = []
    for row in rows:
        mine = states[row["cell"], row["corner"], row["arc"]]
        if "worst" in mine:
            found.append("unconditional" if row["state"] == "worst" else "conditional")
        elif len(mine) == 1:
            found.append("unconditional")
        else:
            raise BenchError(f"arc {row['arc']} of {row['cell']} at {row['corner']} has the states {sorted(mine)} and no worst row")
    return found


def direct_table(library, row, group):
    """The table of the direct library that a held-out row is judged against."""
    related, output = row["arc"].split("->", 1)
    if group == "unconditional":
        key = (row["cell"], related, output, None)
    else:
        keys = [key for key in library if key[:3] == (row["cell"], related, output) and key[3] is not None
                and state_of_when(key[3]) == row["state"]]
        if len(keys) != 1:
            raise BenchError(f"the direct library of {row['cell']} at {row['corner']} has {len(keys)} groups of {row['arc']} "
                             f"for the state {row['state']}")
        key = keys[0]
    if key not in library:
        raise BenchError(f"the direct library of {row['cell']} at {row['corner']} has no unconditional group of {row['arc']}")
    return library[key][row["figure"]]


def direct_errors(rows, library_of):
    """Error in B of the direct library's tables at every held-out row, with library_of(cell, corner) giving read_liberty's tables."""
    found = []
    for row, group in zip(rows, groups_of(rows)):
        index_1, index_2, values = direct_table(library_of(row["cell"], row["corner"]), row, group)
        try:
            value = tables.interpolate(index_1, index_2, values, row["slew_ps"], row["load_ff"])
            bound = tables.bound(row["direct_ps"])
        except TableError as error:
            raise BenchError(f"{row['cell']} {row['arc']} {row['state']} {row['figure']} at line {row['line']}: {error}") from None
        found.append({**row, "group": group, "direct_table_ps": value, "error_b": abs(value - row["direct_ps"]) / bound})
    return found


def worst(rows, name):
    """The row with the largest value of name."""
    if not rows:
        raise BenchError(f"no rows to take the worst {name} of")
    return max(rows, key=lambda row: row[name])


def table_sizes(runs, library_of, absent):
    """(slews, loads) of the tables of every cell and corner in runs that was written."""
    left_out = {(cell, corner) for cell, corner, _ in absent}
    found = {}
    for row in runs:
        key = (row["cell"], row["corner"])
        if key in found or key in left_out:
            continue
        sizes = {(len(index_1), len(index_2)) for group in library_of(*key).values() for index_1, index_2, _ in group.values()}
        if len(sizes) != 1:
            raise BenchError(f"the tables of {row['cell']} at {row['corner']} have the sizes {sorted(sizes)}, not one")
        found[key] = sizes.pop()
    return found


def library_reader(folder):
    cache = {}

    def library_of(cell, corner):
        if (cell, corner) not in cache:
            cache[cell, corner] = read_liberty(Path(folder) / "lib" / corner / f"{cell}.lib")
        return cache[cell, corner]
    return library_of


# Report

def per_pair(counts, name):
    least, most = counts[f"{name}_least"], counts[f"{name}_most"]
    if least == most:
        return str(most)
    return f"{counts[name] / counts['pairs']:.1f} mean, {least} to {most}"


def where(row):
    return f"{row['cell']} {row['arc']} {row['state']} {row['figure']} at {row['slew_ps']:g} ps, {row['load_ff']:g} fF"


def report_text(figures):
    compact, direct = figures["compact"], figures["direct"]
    lines = ["# Run-count benchmark", "",
             f"Made by `{figures['command']}` at commit {figures['commit']}, on {', '.join(figures['cells'])} at "
             f"{', '.join(figures['corners'])} with {figures['jobs']} workers, both methods in the same run on the same machine. "
             f"The one-minute load average was {figures['load']:.1f} on {figures['cores']} cores when the run started.", "",
             "A point is one slew and load of one arc and side state, and each point takes a scout transient and one or more "
             "measured transients. The wall time is that of the whole `ugrafit characterize` step, kit reading and Liberty "
             "writing included. The errors are taken at the compact method's held-out points against its direct runs there "
             "(direct_ps of its heldout.csv), in units of B, the larger of 5% and 2 ps.", "",
             "| method | arc and side-state pairs | fit points per pair | held-out points per pair | transients (fit, held-out) "
             "| wall time (s) | worst model error (B) | worst table error (B) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, counts, model_text, table_text in (
            ("compact", compact["runs"], f"{compact['model']['model_error_b']:.3f}", f"{compact['table']['table_error_b']:.3f}"),
            ("direct (full grid)", direct["runs"], "no model", f"{direct['table']['error_b']:.3f}")):
        seconds = compact["seconds"] if name == "compact" else direct["seconds"]
        lines.append(f"| {name} | {counts['pairs']} | {per_pair(counts, 'fit_points')} | {per_pair(counts, 'heldout_points')} "
                     f"| {counts['fit_transients']}, {counts['heldout_transients']} | {seconds:.1f} | {model_text} | {table_text} |")
    lines += ["",
              f"Direct mode takes {figures['points_ratio']:.2f} times the points of the compact method ({direct['runs']['points']} "
              f"against {compact['runs']['points']}), {figures['transients_ratio']:.2f} times its transients "
              f"({direct['runs']['transients']} against {compact['runs']['transients']}) and {figures['time_ratio']:.2f} times "
              f"its wall time. The compact method's counts include its held-out runs.", "",
              f"Direct mode keeps the kit grid, with the load index reaching down to {LIGHTEST_LOAD:g} fF and its slew index to {FASTEST_SLEW:g} ps, while the compact method inserts "
              f"points where bilinear interpolation misses its model by more than {SHARES['interpolation']:g} B. The table sizes (slews by loads) are "
              "below. A direct library on the compact method's indices would take "
              f"{figures['refined_points']} points, {figures['refined_ratio']:.2f} times the compact method's.", "",
              "| cell | corner | compact tables | direct tables |", "|---|---|---|---|"]
    for cell, corner in sorted(set(compact["sizes"]) | set(direct["sizes"])):
        texts = [f"{sizes[cell, corner][0]} by {sizes[cell, corner][1]}" if (cell, corner) in sizes else "not written"
                 for sizes in (compact["sizes"], direct["sizes"])]
        lines.append(f"| {cell} | {corner} | {texts[0]} | {texts[1]} |")
    lines += ["",
              "## Errors by group", "",
              "The unconditional group holds the worst rows of multi-state arcs and every row of single-state arcs. The "
              "conditional group holds the rows of one side state of a multi-state arc, judged against the `when` group of "
              "that state.", "",
              "| method | group | values | worst model error (B) | worst table error (B) | where the table error is worst |",
              "|---|---|---|---|---|---|"]
    for group in ("unconditional", "conditional"):
        mine = [row for row in compact["rows"] if row["group"] == group]
        theirs = [row for row in direct["rows"] if row["group"] == group]
        if not mine:
            lines.append(f"| both | {group} | 0 | | | no arc of these cells has more than one side state |")
            continue
        table_worst = worst(mine, "table_error_b")
        lines.append(f"| compact | {group} | {len(mine)} | {worst(mine, 'model_error_b')['model_error_b']:.3f} "
                     f"| {table_worst['table_error_b']:.3f} | {where(table_worst)} |")
        direct_worst = worst(theirs, "error_b")
        lines.append(f"| direct (full grid) | {group} | {len(theirs)} | no model | {direct_worst['error_b']:.3f} | {where(direct_worst)} |")
    for name, absent in (("compact", compact["absent"]), ("direct (full grid)", direct["absent"])):
        if absent:
            lines += ["", f"The {name} run left out {', '.join(f'{cell} at {corner} ({reason})' for cell, corner, reason in absent)}."]
    return "\n".join(lines) + "\n"


# Driver

def read_absent(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    if not path.read_text().strip():
        return []
    return [(row["cell"], row["corner"], row["reason"]) for _, row in read_csv(path, ("cell", "corner", "reason"))]


def characterize_step(cells, corners, jobs, out, direct, log):
    command = [sys.executable, "-m", "ugrafit", "-j", str(jobs), "characterize", "--cells", *cells, "--corners", *corners,
               "--out", str(out)] + (["--direct"] if direct else [])
    text = " ".join(["python3", *command[1:]])
    log(f"bench: running {text}")
    started = time.perf_counter()
    finished = subprocess.run(command)
    seconds = time.perf_counter() - started
    if finished.returncode != 0:
        raise BenchError(f"{text} ended with status {finished.returncode}")
    log(f"bench: {'direct mode' if direct else 'compact method'} took {seconds:.1f} s")
    return seconds


def judge(compact_folder, direct_folder, compact_seconds, direct_seconds):
    """Figures of both methods from their written reports and libraries."""
    compact_folder, direct_folder = Path(compact_folder), Path(direct_folder)
    heldout = read_heldout(compact_folder / "reports" / "heldout.csv")
    compact_rows = [{**row, "group": group} for row, group in zip(heldout, groups_of(heldout))]
    direct_rows = direct_errors(heldout, library_reader(direct_folder))
    compact_runs = read_runs(compact_folder / "reports" / "runs.csv")
    direct_runs = read_runs(direct_folder / "reports" / "runs.csv")
    compact = {"runs": count_runs(compact_runs), "seconds": compact_seconds, "rows": compact_rows,
               "model": worst(compact_rows, "model_error_b"), "table": worst(compact_rows, "table_error_b"),
               "absent": read_absent(compact_folder / "reports" / "absent.csv")}
    direct = {"runs": count_runs(direct_runs), "seconds": direct_seconds, "rows": direct_rows, "table": worst(direct_rows, "error_b"),
              "absent": read_absent(direct_folder / "reports" / "absent.csv")}
    compact["sizes"] = table_sizes(compact_runs, library_reader(compact_folder), compact["absent"])
    direct["sizes"] = table_sizes(direct_runs, library_reader(direct_folder), direct["absent"])

    # Count the runs that a direct library on the compact method's own indices would take
    refined = sum(compact["sizes"][row["cell"], row["corner"]][0] * compact["sizes"][row["cell"], row["corner"]][1]
                  for row in compact_runs if (row["cell"], row["corner"]) in compact["sizes"])
    return {"compact": compact, "direct": direct, "refined_points": refined,
            "refined_ratio": ratio(refined, compact["runs"]["points"], "points"),
            "points_ratio": ratio(direct["runs"]["points"], compact["runs"]["points"], "points"),
            "transients_ratio": ratio(direct["runs"]["transients"], compact["runs"]["transients"], "transients"),
            "time_ratio": ratio(direct_seconds, compact_seconds, "wall time")}


def run(cells, corners, jobs, folder=FOLDER, report=REPORT, command="python3 -m ugrafit.bench", log=print):
    folder = Path(folder)
    load = os.getloadavg()[0]
    commit = describe()
    compact_seconds = characterize_step(cells, corners, jobs, folder / "compact", False, log)
    direct_seconds = characterize_step(cells, corners, jobs, folder / "direct", True, log)
    log("bench: reading runs, held-out rows and the direct libraries")
    figures = judge(folder / "compact", folder / "direct", compact_seconds, direct_seconds)
    figures.update({"command": command, "commit": commit, "cells": list(cells), "corners": list(corners), "jobs": jobs,
                    "load": load, "cores": os.cpu_count()})
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(figures))
    log(f"bench: wrote {report}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ugrafit.bench")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"-j {args.jobs} is not a number of workers")
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        figures = run(args.cells, args.corners, args.jobs, report=args.report, command=" ".join(["python3 -m ugrafit.bench", *words]))
    except UgrafitError as error:
        print(f"ugrafit.bench: error: {error}", file=sys.stderr)
        return 1
    compact, direct = figures["compact"], figures["direct"]
    print(f"bench: compact {compact['runs']['points']} points, {compact['runs']['transients']} transients, {compact['seconds']:.1f} s, "
          f"worst model {compact['model']['model_error_b']:.3f} B, table {compact['table']['table_error_b']:.3f} B")
    print(f"bench: direct {direct['runs']['points']} points, {direct['runs']['transients']} transients, {direct['seconds']:.1f} s, "
          f"worst table {direct['table']['error_b']:.3f} B")
    return 0


if __name__ == "__main__":
    sys.exit(main())
