# Checks on the written build

import csv
import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
REPORTS = BUILD / "reports"
CASES = ROOT / "tests" / "cases" / "heldout"
TOKEN = re.compile(r'"[^"]*"|[A-Za-z0-9_.+\-!]+|[(){}:;,]')


def needed(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run 'make' (ugrafit characterize) before these tests", pytrace=False)
    return path


def read_csv(path):
    needed(path)
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        pytest.fail(f"{path} holds no rows", pytrace=False)
    return rows


def written():
    path = needed(REPORTS / "written.json")
    entries = json.loads(path.read_text())
    if not entries:
        pytest.fail(f"{path} lists no written cell", pytrace=False)
    return entries


# Liberty reader

class Group:
    def __init__(self, name, arguments):
        self.name = name
        self.arguments = arguments
        self.simple = {}
        self.complex = {}
        self.groups = []

    def find(self, name, argument=None):
        return [group for group in self.groups if group.name == name and (argument is None or group.arguments == [argument])]


def tokens_of(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise ValueError(f"unreadable Liberty text {text[position:match.start()].strip()[:40]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise ValueError(f"unreadable Liberty text {text[position:].strip()[:40]!r}")
    return tokens


def unquoted(token):
    return token[1:-1] if token.startswith('"') else token


def parse_body(tokens, at, group):
    while at < len(tokens) and tokens[at] != "}":
        name = tokens[at]
        if tokens[at + 1] == ":":
            end = tokens.index(";", at)
            group.simple[name] = " ".join(unquoted(token) for token in tokens[at + 2:end])
            at = end + 1
            continue
        if tokens[at + 1] != "(":
            raise ValueError(f"Liberty statement {name} is followed by {tokens[at + 1]!r}")
        end = tokens.index(")", at)
        arguments = [unquoted(token) for token in tokens[at + 2:end] if token != ","]
        if tokens[end + 1] == "{":
            child = Group(name, arguments)
            at = parse_body(tokens, end + 2, child)
            if at >= len(tokens) or tokens[at] != "}":
                raise ValueError(f"Liberty group {name} ({', '.join(arguments)}) is not closed")
            group.groups.append(child)
            at += 1
        elif tokens[end + 1] == ";":
            group.complex[name] = arguments
            at = end + 2
        else:
            raise ValueError(f"Liberty statement {name} ends with {tokens[end + 1]!r}")
    return at


def read_liberty(path):
    top = Group("file", [])
    tokens = tokens_of(path.read_text())
    if parse_body(tokens, 0, top) != len(tokens):
        raise ValueError(f"{path} has a stray closing brace")
    return top


def numbers(text):
    return [float(value) for value in text.split(",")]


def one(found, what):
    if len(found) != 1:
        raise ValueError(f"{what} found {len(found)} times, not once")
    return found[0]


def liberty_table(path, cell, arc, figure):
    """(index_1, index_2, values) of the unconditional timing group of arc (INPUT->OUTPUT) in path."""
    source, output = arc.split("->")
    library = one(read_liberty(path).find("library"), f"{path}: library")
    cell_group = one(library.find("cell", cell), f"{path}: cell {cell}")
    pin = one(cell_group.find("pin", output), f"{path}: cell {cell} pin {output}")
    timings = [group for group in pin.find("timing") if group.simple.get("related_pin") == source and "when" not in group.simple]
    timing = one(timings, f"{path}: unconditional timing group from {source} to {output}")
    table = one(timing.find(figure), f"{path}: {figure} from {source} to {output}")
    index_1 = numbers(table.complex["index_1"][0])
    index_2 = numbers(table.complex["index_2"][0])
    values = [numbers(row) for row in table.complex["values"]]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"{path}: {figure} from {source} to {output} does not match its indices")
    return index_1, index_2, values


def bilinear(index_1, index_2, values, x, y):
    """OpenSTA's bilinear formula, the end intervals carrying on past the grid."""
    i = max([0] + [k for k in range(len(index_1) - 1) if index_1[k] <= x])
    j = max([0] + [k for k in range(len(index_2) - 1) if index_2[k] <= y])
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def unconditional_rows(rows):
    """Rows of unconditional groups, either the worst of several side states or the one state of an arc that has one."""
    states = {}
    for row in rows:
        states.setdefault((row["cell"], row["corner"], row["arc"]), set()).add(row["state"])
    found = []
    for row in rows:
        mine = states[row["cell"], row["corner"], row["arc"]]
        if row["state"] == "worst" or (len(mine) == 1 and "worst" not in mine):
            found.append(row)
        elif "worst" not in mine:
            raise ValueError(f"{row['cell']} {row['corner']} {row['arc']} has states {sorted(mine)} and no worst rows")
    return found


# Reader and interpolation on small cases

def surface(slew, load):
    return 1 + 0.5 * slew + 2 * load + 0.1 * slew * load


def test_reader_takes_the_unconditional_group():
    index_1, index_2, values = liberty_table(CASES / "tiny.lib", "TINYx1", "A->Y", "cell_rise")
    assert index_1 == [5.0, 20.0, 80.0]
    assert index_2 == [0.36, 1.44, 5.76]
    assert values == [[round(surface(s, c), 6) for c in index_2] for s in index_1]
    corners = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
    assert len(set(corners)) == 4


def test_bilinear_off_the_grid_and_in_the_last_intervals():
    index_1, index_2, values = liberty_table(CASES / "tiny.lib", "TINYx1", "A->Y", "cell_rise")
    for slew, load in ((11.0, 0.9), (61.0, 4.1), (70.0, 1.0), (8.0, 5.0)):
        assert bilinear(index_1, index_2, values, slew, load) == pytest.approx(surface(slew, load), abs=1e-9)
    assert bilinear(index_1, index_2, values, 20.0, 1.44) == pytest.approx(surface(20.0, 1.44), abs=1e-9)


def test_reader_refuses_an_unclosed_group():
    with pytest.raises(ValueError, match="not closed"):
        read_liberty(CASES / "unclosed.lib")


def test_reader_refuses_a_missing_table_or_pin():
    with pytest.raises(ValueError, match="rise_transition"):
        liberty_table(CASES / "tiny.lib", "TINYx1", "A->Y", "rise_transition")
    with pytest.raises(ValueError, match="C to Y"):
        liberty_table(CASES / "tiny.lib", "TINYx1", "C->Y", "cell_rise")
    with pytest.raises(ValueError, match="pin Z"):
        liberty_table(CASES / "tiny.lib", "TINYx1", "A->Z", "cell_rise")


def test_unconditional_rows_of_small_cases():
    rows = unconditional_rows(read_csv(CASES / "rows.csv"))
    assert [(row["corner"], row["arc"], row["state"]) for row in rows] == [("tt", "A->Y", "worst"), ("tt", "B->Y", "A1"), ("ss", "A->Y", "worst")]
    with pytest.raises(ValueError, match="no worst rows"):
        unconditional_rows(read_csv(CASES / "rows_no_worst.csv"))


# Held-out error at one point

def test_heldout_error_recomputed_from_the_written_table():
    libraries = {(entry["cell"], entry["corner"]) for entry in written()}
    rows = [row for row in unconditional_rows(read_csv(REPORTS / "heldout.csv")) if (row["cell"], row["corner"]) in libraries]
    assert rows, "heldout.csv holds no row of an unconditional group of a written cell"
    row = rows[0]
    path = needed(BUILD / "lib" / row["corner"] / f"{row['cell']}.lib")
    index_1, index_2, values = liberty_table(path, row["cell"], row["arc"], row["figure"])
    slew, load = float(row["slew_ps"]), float(row["load_ff"])
    table = bilinear(index_1, index_2, values, slew, load)
    direct = float(row["direct_ps"])
    error = abs(table - direct) / max(0.05 * abs(direct), 2.0)
    print(f"\n{row['cell']} {row['corner']} {row['arc']} {row['state']} {row['figure']} at ({slew:g} ps, {load:g} fF): "
          f"table {table:.4f} ps against {row['table_ps']} in heldout.csv, direct {direct} ps, "
          f"error {error:.4f} B against {row['table_error_b']}")
    assert index_1[0] < slew < index_1[-1] and index_2[0] < load < index_2[-1]
    assert abs(table - float(row["table_ps"])) <= 0.01
    assert abs(error - float(row["table_error_b"])) <= 1e-3


# Run counts

def test_run_counts_match_the_engine_logs():
    rows = read_csv(REPORTS / "runs.csv")
    reported = sum(int(row["fit_transients"]) + int(row["heldout_transients"]) + int(row["load_fall_transients"]) for row in rows)
    reported += sum(int(row["transients"]) for row in read_csv(REPORTS / "pin_capacitance.csv"))
    logs = sorted((BUILD / "work").glob("w*/ngspice.log"))
    if not logs:
        pytest.fail(f"{BUILD / 'work'} holds no w*/ngspice.log", pytrace=False)
    counted = {}
    for log in logs:
        with log.open(errors="replace") as handle:
            counted[log.parent.name] = sum(1 for line in handle if line.startswith("> tran"))
    print(f"\nruns.csv: {reported} runs over {len(rows)} arc and side-state pairs; logs: {counted}, {sum(counted.values())} transients")
    assert reported == sum(counted.values()), (f"runs.csv records {reported} transients, the logs in {BUILD / 'work'} "
                                               f"record {sum(counted.values())}")


# Written cells

def test_every_written_cell_has_its_files():
    for entry in written():
        lib = BUILD / "lib" / entry["corner"] / f"{entry['cell']}.lib"
        models = BUILD / "models" / entry["corner"] / f"{entry['cell']}.json"
        recorded = Path(entry["lib"])
        recorded = recorded if recorded.is_absolute() else ROOT / recorded
        print(f"{entry['cell']} {entry['corner']}: {lib}, {models}")
        assert lib.is_file(), f"{lib} is missing"
        assert models.is_file(), f"{models} is missing"
        assert recorded.is_file() and recorded.samefile(lib), f"written.json names {entry['lib']}, not {lib}"
        data = json.loads(models.read_text())
        assert (data["cell"], data["corner"]) == (entry["cell"], entry["corner"]), f"{models} is for {data['cell']} {data['corner']}"


def test_every_heldout_row_of_a_written_cell_is_within_the_bound():
    rows = read_csv(REPORTS / "heldout.csv")
    for entry in written():
        mine = [row for row in rows if (row["cell"], row["corner"]) == (entry["cell"], entry["corner"])]
        assert mine, f"heldout.csv has no row for the written {entry['cell']} at {entry['corner']}"
        worst = max(mine, key=lambda row: max(float(row["table_error_b"]), float(row["model_error_b"])))
        print(f"{entry['cell']} {entry['corner']}: {len(mine)} rows, worst model {max(float(r['model_error_b']) for r in mine):.3f} B, "
              f"table {max(float(r['table_error_b']) for r in mine):.3f} B at {worst['arc']} {worst['state']} {worst['figure']}")
        for row in mine:
            where = f"{row['cell']} {row['corner']} {row['arc']} {row['state']} {row['figure']} ({row['slew_ps']} ps, {row['load_ff']} fF)"
            assert float(row["table_error_b"]) <= 1.0, where
            assert float(row["model_error_b"]) <= 1.0, where
