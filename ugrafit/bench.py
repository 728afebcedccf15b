# Run-count benchmark of the compact method against direct mode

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

from . import staging, tables
from .commit import describe
from .errors import TableError, UgrafitError
from .setup import FASTEST_SLEW, LIGHTEST_LOAD

CELLS = ("INVx8_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R")
CORNERS = ("tt", "ss", "ff")
FOLDER = Path("build/bench")
REPORT = Path("reports/bench.md")
METHODS = {"compact": "compact", "direct": "direct on the kit grid", "direct-indices": "direct on the compact indices"}
DIRECT = ("direct", "direct-indices")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RUN_COLUMNS = ("cell", "corner", "key", "fit_points", "fit_transients", "heldout_points", "heldout_transients")
COUNTED = RUN_COLUMNS[3:]
MAPPED = "mapped_from"
FALLS = "load_fall_transients"
HELDOUT_TEXT = ("cell", "corner", "arc", "state", "figure")
HELDOUT_NUMBERS = ("slew_ps", "load_ff", "direct_ps", "model_error_b", "table_error_b")
TOKEN = re.compile(r'(?P<space>\s+)|(?P<comment>/\*.*?\*/)|(?P<continuation>\\\r?\n)|(?P<string>"[^"\n]*")'
                   r'|(?P<mark>[{}();:,])|(?P<word>[^\s{}();:,"\\]+)', re.S)


class BenchError(UgrafitError):
    pass


# CSV input

def read_csv(path, columns, blank=()):
    """Rows of a CSV file as (line, row), with every named column present, those of columns filled and those of blank
    possibly empty."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in (*columns, *blank) if name not in (reader.fieldnames or [])]
        if missing:
            raise BenchError(f"{path} lacks the columns {missing}")
        rows = []
        for row in reader:
            if None in row or any(row[name] in (None, "") for name in columns) or any(row[name] is None for name in blank):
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
    for line, row in read_csv(path, RUN_COLUMNS, blank=(MAPPED,)):
        counted = {name: whole_number(path, line, row, name) for name in COUNTED}
        # Count the direct runs of the load fall check where the run made any (direct mode makes none)
        counted[FALLS] = whole_number(path, line, row, FALLS) if FALLS in row else 0
        rows.append({"cell": row["cell"], "corner": row["corner"], "key": row["key"], MAPPED: row[MAPPED].strip(), **counted})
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

def ratio(numerator, denominator, what):
    if denominator <= 0:
        raise BenchError(f"{what}: the divisor is {denominator}, no ratio")
    return numerator / denominator


def count_runs(rows):
    """Totals and per-pair figures of the rows of one runs.csv."""
    if not rows:
        raise BenchError("no runs to count")
    found = {"pairs": len(rows), "mapped": sum(1 for row in rows if row[MAPPED])}
    for name in COUNTED:
        values = [row[name] for row in rows]
        found[name] = sum(values)
        found[f"{name}_least"] = min(values)
        found[f"{name}_most"] = max(values)
    found["points"] = found["fit_points"] + found["heldout_points"]
    found[FALLS] = sum(row.get(FALLS, 0) for row in rows)
    found["transients"] = found["fit_transients"] + found["heldout_transients"] + found[FALLS]
    found["per_point"] = ratio(found["transients"], found["points"], "transients per point")
    return found


def ratios(direct, compact):
    """A direct run's points, transients and wall time over the compact method's."""
    mine, theirs = direct["runs"], compact["runs"]
    return {"points_fit": ratio(mine["points"], theirs["fit_points"], "points over the compact fit points"),
            "points_all": ratio(mine["points"], theirs["points"], "points over the compact fit and held-out points"),
            "transients_fit": ratio(mine["transients"], theirs["fit_transients"], "transients over the compact fit transients"),
            "transients_all": ratio(mine["transients"], theirs["transients"], "transients over the compact fit and held-out transients"),
            "seconds": ratio(direct["seconds"], compact["seconds"], "wall time over the compact wall time")}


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


# Table sizes

def indices_of(library, cell, corner):
    """{arc: (slews, loads)} of one cell's tables, every table of an arc, unconditional and conditional, on one pair.

    An arc is named by its related pin, or as RELATED->OUTPUT in a cell with more than one output.
    """
    pairs = {}
    for (name, related, output, _), found in library.items():
        if name == cell:
            group_pairs = {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in found.values()}
            pairs.setdefault((related, output), set()).update(group_pairs)
    if not pairs:
        raise BenchError(f"the library of {cell} at {corner} holds no timing group of {cell}")
    outputs = {output for _, output in pairs}
    indices = {}
    for (related, output), found in pairs.items():
        if len(found) != 1:
            raise BenchError(f"the tables of {cell} at {corner} from {related} to {output} have {len(found)} pairs of indices, "
                             "not one")
        indices[related if len(outputs) == 1 else f"{related}->{output}"] = found.pop()
    return indices


def table_sizes(runs, library_of, absent):
    """indices_of for every cell and corner in runs that was written."""
    left_out = {(cell, corner) for cell, corner, _ in absent}
    found = {}
    for row in runs:
        key = (row["cell"], row["corner"])
        if key not in found and key not in left_out:
            found[key] = indices_of(library_of(*key), *key)
    return found


def size_text(indices):
    """One size where every arc of a cell has the same indices, otherwise each size after the arcs that have it."""
    arcs_of = {}
    for arc, pair in sorted(indices.items()):
        arcs_of.setdefault(pair, []).append(arc)
    if len(arcs_of) == 1:
        (index_1, index_2), = arcs_of
        return f"{len(index_1)} by {len(index_2)}"
    return "; ".join(f"{', '.join(arcs)} {len(index_1)} by {len(index_2)}" for (index_1, index_2), arcs in arcs_of.items())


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


def method_line(name, found):
    counts = found["runs"]
    model = f"{found['model']['model_error_b']:.3f}" if "model" in found else "no model"
    return (f"| {METHODS[name]} | {counts['pairs']} | {counts['mapped']} | {per_pair(counts, 'fit_points')} | {counts['fit_points']}, "
            f"{counts['heldout_points']} | {counts['fit_transients']}, {counts['heldout_transients']} | {counts['per_point']:.3f} "
            f"| {found['seconds']:.1f} | {model} | {found['table']['table_error_b']:.3f} |")


def group_lines(methods, group):
    if not [row for row in methods["compact"]["rows"] if row["group"] == group]:
        return [f"| all | {group} | 0 | | | no arc of these cells has more than one side state |"]
    lines = []
    for name, found in methods.items():
        mine = [row for row in found["rows"] if row["group"] == group]
        if not mine:
            lines.append(f"| {METHODS[name]} | {group} | 0 | | | every cell with values in this group is absent from this run |")
            continue
        model = f"{worst(mine, 'model_error_b')['model_error_b']:.3f}" if name == "compact" else "no model"
        table_worst = worst(mine, "table_error_b")
        lines.append(f"| {METHODS[name]} | {group} | {len(mine)} | {model} | {table_worst['table_error_b']:.3f} | {where(table_worst)} |")
    return lines


def report_text(figures):
    methods = figures["methods"]
    compact = methods["compact"]
    lines = ["# Run-count benchmark", "",
             f"Made by `{figures['command']}` at commit {figures['commit']}, on {', '.join(figures['cells'])} at "
             f"{', '.join(figures['corners'])} with {figures['jobs']} workers. The three runs were made one after another in the "
             f"same bench run on the same machine. The one-minute load average was {figures['load']:.1f} on {figures['cores']} "
             "cores when the bench started.", "",
             "A point is one slew and load of one arc and side state. Every point takes one transient, whose window and time step "
             "are guessed from the points of the same pair that ran before it. A point whose output has not settled in the window, "
             "or whose time step is too coarse at a crossing, is run again, and every such rerun is counted among the transients. "
             "The compact method fits a model to each pair. A pair at ss or ff, or of a later side state of its arc, is first "
             "mapped from the model of the same pair at tt or of the arc's first side state, and is fitted on its own only where "
             "that map misses. The mapped pairs are those whose map held. Held-out points are then run to check the tables. "
             "Direct mode runs every point of the tables that it writes, either on the kit grid, with the "
             f"load index reaching down to {LIGHTEST_LOAD:g} fF and the slew index down to {FASTEST_SLEW:g} ps, or on the indices "
             "that the compact method chose (`--indices`), where an arc with more than one side state can have longer indices "
             "of its own, which its unconditional and its conditional (`when`) tables share.", "",
             "The wall time is that of the whole `ugrafit characterize` step, kit reading and Liberty writing included. Every "
             "method runs each arc and side-state pair as one job, so no more workers are busy than there are pairs to run. The "
             "errors are taken at the compact method's held-out points against its direct runs there (direct_ps of its "
             "heldout.csv), in units of B, the larger of 5% and 2 ps.", "",
             "| method | arc and side-state pairs | mapped pairs | fit points per pair | points (fit, held-out) "
             "| transients (fit, held-out) | transients per point | wall time (s) | worst model error (B) | worst table error (B) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [method_line(name, found) for name, found in methods.items()]

    lines += ["", "## Ratios", "",
              "Each ratio is a direct run's figure divided by the compact method's. The compact method's held-out runs are part "
              "of its cost, so points and transients are divided both by its fit figure alone and by its fit and held-out "
              "figures together.", "",
              f"| ratio | {METHODS['direct']} | {METHODS['direct-indices']} |", "|---|---|---|"]
    for key, text in (("points_fit", "points over the compact fit points"),
                      ("points_all", "points over the compact fit and held-out points"),
                      ("transients_fit", "transients over the compact fit transients"),
                      ("transients_all", "transients over the compact fit and held-out transients"),
                      ("seconds", "wall time over the compact wall time")):
        lines.append(f"| {text} | {figures['ratios']['direct'][key]:.2f} | {figures['ratios']['direct-indices'][key]:.2f} |")

    lines += ["", "## Table sizes", "",
              "Sizes are slews by loads. Every table of an arc, unconditional and conditional (`when`), has the same indices. "
              "Where the arcs of a cell differ, each size follows the arcs whose tables have it.", "",
              "| cell | corner | " + " | ".join(METHODS.values()) + " |", "|---|---|" + "---|" * len(METHODS)]
    for cell, corner in sorted(set().union(*(found["sizes"] for found in methods.values()))):
        texts = [size_text(found["sizes"][cell, corner]) if (cell, corner) in found["sizes"] else "not written" for found in methods.values()]
        lines.append(f"| {cell} | {corner} | " + " | ".join(texts) + " |")

    lines += ["", "## Errors by group", "",
              "The unconditional group holds the worst rows of multi-state arcs and every row of single-state arcs. The "
              "conditional group holds the rows of one side state of a multi-state arc, judged against the `when` group of "
              "that state.", "",
              "| method | group | values | worst model error (B) | worst table error (B) | where the table error is worst |",
              "|---|---|---|---|---|---|"]
    for group in ("unconditional", "conditional"):
        lines += group_lines(methods, group)

    absent = [(name, found) for name, found in methods.items() if found["absent"]]
    if absent:
        lines += ["", "## Absent cells", ""]
        for name, found in absent:
            text = ", ".join(f"{cell} at {corner} ({reason})" for cell, corner, reason in found["absent"])
            lines.append(f"The {METHODS[name]} run left out {text}.")
            if found.get("unjudged"):
                lines[-1] += f" Its tables are not judged at the {found['unjudged']} held-out values of those cells."
    return "\n".join(lines) + "\n"


# Driver

def read_absent(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    if not path.read_text().strip():
        return []
    return [(row["cell"], row["corner"], row["reason"]) for _, row in read_csv(path, ("cell", "corner", "reason"))]


def step_arguments(name, folder):
    if name == "compact":
        return []
    if name == "direct":
        return ["--direct"]
    return ["--direct", "--indices", str(Path(folder) / "compact")]


def characterize_step(cells, corners, jobs, folder, name, log):
    command = [sys.executable, "-m", "ugrafit", "-j", str(jobs), "characterize", "--cells", *cells, "--corners", *corners,
               "--out", str(Path(folder) / name), *step_arguments(name, folder)]
    text = " ".join(["python3", *command[1:]])
    log(f"bench: running {text}")
    started = time.perf_counter()
    child = subprocess.Popen(command)
    try:
        status = child.wait()
    except staging.Stopped as stop:
        # Pass the stop on, so that the step ends its own workers and leaves its folder as it was
        child.send_signal(stop.number)
        child.wait()
        raise
    seconds = time.perf_counter() - started
    if status != 0:
        raise BenchError(f"{text} ended with status {status}")
    log(f"bench: {METHODS[name]} took {seconds:.1f} s")
    return seconds


def judge(folder, seconds):
    """Figures of every method from the reports and libraries written under folder, with seconds the wall time of each."""
    folder = Path(folder)
    heldout = read_heldout(folder / "compact" / "reports" / "heldout.csv")
    methods = {}
    for name in METHODS:
        reports = folder / name / "reports"
        runs = read_runs(reports / "runs.csv")
        found = {"runs": count_runs(runs), "seconds": seconds[name], "absent": read_absent(reports / "absent.csv")}
        found["sizes"] = table_sizes(runs, library_reader(folder / name), found["absent"])
        if name == "compact":
            found["rows"] = [{**row, "group": group} for row, group in zip(heldout, groups_of(heldout))]
            found["model"] = worst(found["rows"], "model_error_b")
        else:
            # Judge a direct run only on the cells that it wrote, and say how many values that leaves out
            left_out = {(cell, corner) for cell, corner, _ in found["absent"]}
            rows = [row for row in heldout if (row["cell"], row["corner"]) not in left_out]
            found["unjudged"] = len(heldout) - len(rows)
            found["rows"] = [{**row, "table_error_b": row["error_b"]} for row in direct_errors(rows, library_reader(folder / name))]
        found["table"] = worst(found["rows"], "table_error_b")
        methods[name] = found
    return {"methods": methods, "ratios": {name: ratios(methods[name], methods["compact"]) for name in DIRECT}}


def run(cells, corners, jobs, folder=FOLDER, report=REPORT, command="python3 -m ugrafit.bench", log=print):
    folder = Path(folder)
    load = os.getloadavg()[0]
    commit = describe()
    seconds = {name: characterize_step(cells, corners, jobs, folder, name, log) for name in METHODS}
    log("bench: reading runs, held-out rows and libraries")
    figures = judge(folder, seconds)
    figures.update({"command": command, "commit": commit, "cells": list(cells), "corners": list(corners), "jobs": jobs,
                    "load": load, "cores": os.cpu_count()})
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    part = report.with_name(report.name + ".part")
    part.write_text(report_text(figures))
    os.replace(part, report)
    log(f"bench: wrote {report}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ugrafit.bench")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the three characterisation runs")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"-j {args.jobs} is not a number of workers")
    words = sys.argv[1:] if argv is None else list(argv)
    staging.GUARD.install()
    try:
        figures = run(args.cells, args.corners, args.jobs, folder=args.folder, report=args.report,
                      command=" ".join(["python3 -m ugrafit.bench", *words]))
    except staging.Stopped as stop:
        print(f"ugrafit.bench: stopped by {stop}; {args.report} is left as it was, and each finished step's folder holds "
              "its whole run", flush=True)
        return stop.status
    except UgrafitError as error:
        print(f"ugrafit.bench: error: {error}", file=sys.stderr)
        print(f"ugrafit.bench: {args.report} is left as it was", flush=True)
        return 1
    for name, found in figures["methods"].items():
        counts = found["runs"]
        model = f", worst model {found['model']['model_error_b']:.3f} B" if "model" in found else ""
        print(f"bench: {METHODS[name]} {counts['points']} points, {counts['transients']} transients, {found['seconds']:.1f} s{model}, "
              f"worst table {found['table']['table_error_b']:.3f} B")
    return 0


if __name__ == "__main__":
    sys.exit(main())
