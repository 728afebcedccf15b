# Unconditional tables against their conditional tables

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from test_build_outputs import BUILD, needed, read_liberty
from ugrafit import characterize, liberty, logic

CASES = Path(__file__).parent / "cases" / "when_bound"
XOR_CASE = Path(__file__).parent / "cases" / "xor" / "XOR2xp5_ASAP7_75t_R_tt.json"
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGNIFICANT_DIGITS = liberty.SIGNIFICANT_DIGITS


# Property

def half_unit(value):
    """Half a unit in the last digit that the writer prints of value."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - SIGNIFICANT_DIGITS + 1)


def lookup(table, x, y):
    """(bilinear value at slew x and load y, the largest rounding of the four entries it is drawn from)."""
    index_1, index_2, values = table
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    corners = (values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1])
    value = ((1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1] + (1 - u) * v * corners[2] + u * v * corners[3])
    return value, max(half_unit(corner) for corner in corners)


def probe_points(first, second):
    """Every point of the union of two indices and the midpoint of each of its intervals, the last included."""
    union = sorted(set(first) | set(second))
    return sorted(union + [(low + high) / 2 for low, high in zip(union, union[1:])])


def numbers(text, where):
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise ValueError(f"{where} holds {text!r}, not a list of numbers") from None


def read_table(timing, figure, where):
    found = timing.find(figure)
    if len(found) != 1:
        raise ValueError(f"{where} holds {len(found)} {figure} tables, not one")
    table = found[0]
    for name in ("index_1", "index_2", "values"):
        if name not in table.complex:
            raise ValueError(f"{where} {figure} has no {name}")
    index_1 = numbers(table.complex["index_1"][0], f"{where} {figure} index_1")
    index_2 = numbers(table.complex["index_2"][0], f"{where} {figure} index_2")
    values = [numbers(row, f"{where} {figure} values") for row in table.complex["values"]]
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
            raise ValueError(f"{where} {figure} {name} is not a strictly increasing list of two points or more: {index}")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"{where} {figure} values are not {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, values


def multi_state_arcs(path):
    """[(cell, output, related pin, {figure: table} of the unconditional group, {when: {figure: table}})] of one file."""
    arcs = []
    libraries = read_liberty(path).find("library")
    if len(libraries) != 1:
        raise ValueError(f"{path} holds {len(libraries)} library groups, not one")
    for cell in libraries[0].find("cell"):
        for pin in cell.find("pin"):
            by_pin = {}
            for timing in pin.find("timing"):
                related = timing.simple.get("related_pin")
                if related is None:
                    raise ValueError(f"{path}: cell {cell.arguments} pin {pin.arguments} has a timing group without related_pin")
                by_pin.setdefault(related, []).append(timing)
            for related, timings in by_pin.items():
                where = f"{path.name}: {cell.arguments[0]} {related}->{pin.arguments[0]}"
                conditional = [timing for timing in timings if "when" in timing.simple]
                if not conditional:
                    continue
                plain = [timing for timing in timings if "when" not in timing.simple]
                if len(plain) != 1:
                    raise ValueError(f"{where} has {len(plain)} unconditional timing groups beside its when groups, not one")
                unconditional = {figure: read_table(plain[0], figure, f"{where} unconditional") for figure in FIGURES}
                states = {}
                for timing in conditional:
                    when = timing.simple["when"]
                    if when in states:
                        raise ValueError(f"{where} repeats the when group {when}")
                    states[when] = {figure: read_table(timing, figure, f"{where} when {when}") for figure in FIGURES}
                arcs.append((cell.arguments[0], pin.arguments[0], related, unconditional, states))
    return arcs


def shortfalls(path):
    """For every when table of every multi-state arc of a file, where it lies furthest above its unconditional table.

    Each row gives the shortfall (the when table's value less the unconditional one, negative where the
    unconditional table is above everywhere) and the rounding tolerance at that point.
    """
    rows = []
    for cell, output, related, unconditional, states in multi_state_arcs(Path(path)):
        for when, tables in states.items():
            for figure in FIGURES:
                upper, lower = unconditional[figure], tables[figure]
                worst = None
                for x in probe_points(upper[0], lower[0]):
                    for y in probe_points(upper[1], lower[1]):
                        above, above_rounding = lookup(upper, x, y)
                        below, below_rounding = lookup(lower, x, y)
                        found = (below - above, above_rounding + below_rounding, x, y, above, below)
                        if worst is None or found[0] - found[1] > worst[0] - worst[1]:
                            worst = found
                shortfall, tolerance, x, y, above, below = worst
                rows.append({"file": str(path), "cell": cell, "arc": f"{related}->{output}", "when": when, "figure": figure,
                             "shortfall_ps": shortfall, "tolerance_ps": tolerance, "slew_ps": x, "load_ff": y,
                             "unconditional_ps": above, "conditional_ps": below})
    return rows


def library_shortfalls(folder):
    """The shortfalls of every CORNER/CELL.lib under a lib folder, each row with its corner."""
    folder = Path(folder)
    paths = sorted(folder.glob("*/*.lib"))
    if not paths:
        raise ValueError(f"{folder} holds no CORNER/CELL.lib file")
    rows = []
    for path in paths:
        rows += [{**row, "corner": path.parent.name} for row in shortfalls(path)]
    if not rows:
        raise ValueError(f"no file of {folder} holds an arc with when groups")
    return rows


def violations(rows):
    return [row for row in rows if row["shortfall_ps"] > row["tolerance_ps"]]


def describe(row):
    return (f"{row['cell']} {row.get('corner', '')} {row['arc']} when {row['when']} {row['figure']}: "
            f"{row['conditional_ps']:.6g} ps against the unconditional {row['unconditional_ps']:.6g} ps at ({row['slew_ps']:.6g} ps, "
            f"{row['load_ff']:.6g} fF), shortfall {row['shortfall_ps']:.4g} ps, tolerance {row['tolerance_ps']:.2g} ps")


def summary_lines(rows):
    """The worst shortfall of each cell kind, flavour and corner, largest first."""
    worst = {}
    for row in rows:
        kind, _, flavour = row["cell"].partition("_ASAP7_75t_")
        key = (kind, flavour or "-", row.get("corner", "-"))
        if key not in worst or row["shortfall_ps"] > worst[key]["shortfall_ps"]:
            worst[key] = row
    ordered = sorted(worst.items(), key=lambda item: -item[1]["shortfall_ps"])
    return [f"{kind:10} {flavour:3} {corner:3} {row['shortfall_ps']:+.4f} ps  {row['arc']} when {row['when']} {row['figure']} "
            f"at ({row['slew_ps']:.6g} ps, {row['load_ff']:.6g} fF)" for (kind, flavour, corner), row in ordered]


def judged(rows):
    """Print the summary and fail with the worst row past the tolerance."""
    for line in summary_lines(rows):
        print(line)
    found = violations(rows)
    print(f"{len(rows)} when tables checked, {len(found)} above their unconditional table past the rounding")
    if found:
        worst = max(found, key=lambda row: row["shortfall_ps"])
        pytest.fail(f"{len(found)} of {len(rows)} when tables lie above their unconditional table; worst {describe(worst)}",
                    pytrace=False)


# Written library

def test_unconditional_tables_bound_every_when_table():
    folder = needed(BUILD / "lib")
    print(f"\nreading {folder}")
    try:
        rows = library_shortfalls(folder)
    except ValueError as error:
        pytest.fail(str(error), pytrace=False)
    judged(rows)


# Small cases

def case_rows(name):
    rows = shortfalls(CASES / name)
    for row in rows:
        print(describe(row))
    return rows


def test_shortfall_just_within_the_rounding_passes():
    rows = case_rows("just_within.lib")
    assert len(rows) == 8
    worst = max(rows, key=lambda row: row["shortfall_ps"])
    assert worst["shortfall_ps"] == pytest.approx(5e-5, abs=1e-9)
    assert worst["tolerance_ps"] == pytest.approx(1e-4, abs=1e-12)
    assert (worst["slew_ps"], worst["load_ff"]) == (51.0, 0.2)
    assert violations(rows) == []


def test_shortfall_just_past_the_rounding_fails():
    rows = case_rows("just_past.lib")
    found = violations(rows)
    assert len(found) == 1
    assert found[0]["shortfall_ps"] == pytest.approx(1.5e-4, abs=1e-9)
    assert (found[0]["when"], found[0]["figure"], found[0]["slew_ps"], found[0]["load_ff"]) == ("(B)", "cell_rise", 51.0, 0.2)
    with pytest.raises(pytest.fail.Exception, match=r"worst .* shortfall 0\.00015 ps"):
        judged(rows)


def test_unconditional_above_passes():
    rows = case_rows("above.lib")
    assert violations(rows) == []
    assert max(row["shortfall_ps"] for row in rows if row["figure"] == "cell_rise") == pytest.approx(-4.999975, abs=1e-9)


def test_when_table_above_fails_whatever_the_group_order():
    rows = case_rows("below.lib")
    found = violations(rows)
    assert [(row["when"], row["figure"]) for row in found] == [("(!B)", "cell_rise")]
    assert found[0]["shortfall_ps"] == pytest.approx(2.00005, abs=1e-9)
    assert (found[0]["slew_ps"], found[0]["load_ff"]) == (51.0, 0.2)


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", r"when \(B\) cell_fall values are not 2 rows of 2"),
    ("no_unconditional.lib", "has 0 unconditional timing groups"),
    ("missing_table.lib", r"when \(!B\) holds 0 fall_transition tables"),
    ("bad_number.lib", r"unconditional rise_transition values holds"),
])
def test_garbled_or_missing_group_fails(name, message):
    print(f"{name}: expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        shortfalls(CASES / name)


def test_empty_lib_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="holds no CORNER/CELL.lib file"):
        library_shortfalls(tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "TINYx1.lib").write_text((CASES / "just_within.lib").read_text().replace("when :", "comment :"))
    with pytest.raises(ValueError, match="no file of .* holds an arc with when groups"):
        library_shortfalls(tmp_path)


# Characteriser

def xor_view():
    """The XOR2xp5 view of the fits in tests/cases/xor, with made-up pin capacitances."""
    data = json.loads(XOR_CASE.read_text())
    function = "Y = A ^ B"
    arcs = logic.arcs(function)
    specs = [SimpleNamespace(key=f"{data['cell']}/{data['corner']}/{arc.input}/{''.join(f'{p}{v}' for p, v in state.levels)}",
                             input=arc.input, output=arc.output, levels=state.levels, sense=state.sense)
             for arc in arcs for state in arc.states]
    assert sorted(spec.key for spec in specs) == sorted(record["key"] for record in data["records"])
    records = data["records"]
    setup = SimpleNamespace(cell=SimpleNamespace(name=data["cell"], function=function, state=None), area=0.13122, arcs=arcs, specs=specs)
    groups = characterize.arc_groups(setup, records)
    index_1, index_2, own, _ = characterize.choose_cell_indices(data["index_1"], data["index_2"], groups)
    return characterize.cell_view(setup, groups, index_1, index_2, {"A": (0.5, 0.52), "B": (0.5, 0.52)}, own), own


def test_characteriser_writes_states_on_the_unconditional_indices(tmp_path):
    view, own = xor_view()
    print(f"own indices: {', '.join(f'{pin} {len(a)} by {len(b)}' for pin, (a, b) in own.items())}")
    assert set(own) == {"A", "B"}
    for group in view.outputs[0].timing:
        assert (group.index_1, group.index_2) == tuple(map(list, own[group.related_pin])), (group.related_pin, group.when)
    header = liberty.LibraryHeader("ugrafit_xor_case", "tt", 0.7, 25.0, 1.0, {key: 50.0 for key in liberty.THRESHOLD_KEYS}, 1.0,
                                   "when bound case")
    path = tmp_path / "tt" / "XOR2xp5_ASAP7_75t_R.lib"
    liberty.write_file(path, header, view)
    rows = shortfalls(path)
    assert len(rows) == 16
    judged(rows)

