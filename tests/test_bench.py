# Run-count benchmark tests

import shutil
from pathlib import Path

import pytest

from ugrafit import bench
from ugrafit.bench import BenchError

CASES = Path(__file__).parent / "cases" / "bench"
LIBRARY = CASES / "direct" / "lib" / "tt" / "TINYx1.lib"
SLEWS = [5.0, 20.0, 80.0]
LOADS = [0.36, 1.44, 5.76]
CELL_RISE = [[4.4, 7.1, 17.9], [12.44, 16.76, 34.04], [44.6, 55.4, 98.6]]
SECONDS = {"compact": 20.0, "direct": 50.0, "direct-indices": 40.0}


def bilinear_by_formula(x, y, values, shift=0.0, slews=SLEWS, loads=LOADS):
    # Point in the last interval of both axes, so the corners are the upper-right four entries
    x1, x2, y1, y2 = slews[-2], slews[-1], loads[-2], loads[-1]
    q11, q21, q12, q22 = (values[-2][-2] + shift, values[-1][-2] + shift, values[-2][-1] + shift, values[-1][-1] + shift)
    return (q11 * (x2 - x) * (y2 - y) + q21 * (x - x1) * (y2 - y) + q12 * (x2 - x) * (y - y1) + q22 * (x - x1) * (y - y1)) / (
        (x2 - x1) * (y2 - y1))


def runs_of(points, transients, heldout_points=(0, 0), heldout_transients=(0, 0), mapped=("", "")):
    return [{"cell": "TINYx1", "corner": "tt", "key": f"TINYx1/tt/A/B{number}", "mapped_from": mapped[number],
             "fit_points": points[number], "fit_transients": transients[number], "heldout_points": heldout_points[number],
             "heldout_transients": heldout_transients[number]} for number in range(2)]


def table(index_1, index_2, value=10.0):
    return (list(index_1), list(index_2), [[value] * len(index_2) for _ in index_1])


def group(index_1, index_2):
    return {name: table(index_1, index_2) for name in bench.TABLE_NAMES}


def copy_cases(tmp_path):
    for name in bench.METHODS:
        shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path


# Run counts

def test_count_runs_totals():
    counts = bench.count_runs(bench.read_runs(CASES / "compact" / "reports" / "runs.csv"))
    print(f"compact counts: {counts}")
    assert counts["pairs"] == 3
    assert counts["mapped"] == 1
    assert counts["fit_points"] == 50
    assert counts["heldout_points"] == 18
    assert counts["points"] == 68
    assert counts["fit_transients"] == 62
    assert counts["heldout_transients"] == 19
    assert counts["transients"] == 81
    assert counts["per_point"] == pytest.approx(81 / 68)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_count_runs_least_and_most_in_both_orders(order):
    rows = bench.read_runs(CASES / "compact" / "reports" / "runs.csv")
    if order == "reversed":
        rows = rows[::-1]
    counts = bench.count_runs(rows)
    print(f"{order}: fit points {counts['fit_points_least']} to {counts['fit_points_most']}, "
          f"fit transients {counts['fit_transients_least']} to {counts['fit_transients_most']}")
    assert (counts["fit_points_least"], counts["fit_points_most"]) == (16, 18)
    assert (counts["fit_transients_least"], counts["fit_transients_most"]) == (19, 23)
    assert bench.per_pair(counts, "fit_points") == "16.7 mean, 16 to 18"
    assert bench.per_pair(counts, "heldout_points") == "6"


def test_count_runs_refuses_no_rows():
    with pytest.raises(BenchError, match="no runs"):
        bench.count_runs([])


def test_transients_per_point_need_a_point():
    print("one point of two transients gives 2 per point, no point at all fails")
    assert bench.count_runs(runs_of((1, 0), (2, 0)))["per_point"] == 2.0
    with pytest.raises(BenchError, match="transients per point: the divisor is 0"):
        bench.count_runs(runs_of((0, 0), (0, 0)))


def test_mapped_pairs_counted():
    counts = bench.count_runs(runs_of((10, 25), (11, 30), mapped=("TINYx1/tt/A/B1", "")))
    print(f"mapped pairs {counts['mapped']} of {counts['pairs']}")
    assert (counts["mapped"], counts["pairs"]) == (1, 2)


def test_ratio():
    print("ratios both ways, and the divisor just above and at zero")
    assert bench.ratio(147, 68, "points") == pytest.approx(147 / 68)
    assert bench.ratio(68, 147, "points") == pytest.approx(68 / 147)
    assert bench.ratio(1, 1e-9, "points") == pytest.approx(1e9)
    with pytest.raises(BenchError, match="points"):
        bench.ratio(147, 0, "points")
    with pytest.raises(BenchError, match="points"):
        bench.ratio(147, -1, "points")


def test_ratios_of_a_direct_run():
    compact = {"runs": bench.count_runs(runs_of((10, 25), (11, 30), (6, 6), (6, 7))), "seconds": 20.0}
    direct = {"runs": bench.count_runs(runs_of((64, 64), (66, 70))), "seconds": 50.0}
    found = bench.ratios(direct, compact)
    print(f"direct against compact: {found}")
    assert found["points_fit"] == pytest.approx(128 / 35)
    assert found["points_all"] == pytest.approx(128 / 47)
    assert found["transients_fit"] == pytest.approx(136 / 41)
    assert found["transients_all"] == pytest.approx(136 / 54)
    assert found["seconds"] == pytest.approx(2.5)


def test_ratios_refuse_a_compact_run_without_held_out_or_fit_figures():
    compact = {"runs": {"fit_points": 0, "points": 0, "fit_transients": 0, "transients": 0}, "seconds": 20.0}
    direct = {"runs": bench.count_runs(runs_of((64, 64), (66, 70))), "seconds": 50.0}
    with pytest.raises(BenchError, match="points over the compact fit points: the divisor is 0"):
        bench.ratios(direct, compact)


def test_garbled_runs_row_fails():
    with pytest.raises(BenchError, match=r"runs_garbled.csv line 3: fit_points '1.5'"):
        bench.read_runs(CASES / "runs_garbled.csv")


def test_missing_runs_file_fails(tmp_path):
    with pytest.raises(BenchError, match="runs.csv does not exist"):
        bench.read_runs(tmp_path / "runs.csv")


def test_runs_file_without_a_column_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("cell,corner,key,fit_points\nTINYx1,tt,TINYx1/tt/A/B0,16\n")
    with pytest.raises(BenchError, match="lacks the columns"):
        bench.read_runs(path)


def test_runs_file_without_mapped_from_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text(",".join(bench.RUN_COLUMNS) + "\nTINYx1,tt,TINYx1/tt/A/B0,16,20,6,7\n")
    with pytest.raises(BenchError, match=r"lacks the columns \['mapped_from'\]"):
        bench.read_runs(path)


def test_short_runs_row_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("cell,corner,key,fit_points,fit_transients,heldout_points,heldout_transients,mapped_from\n"
                    "TINYx1,tt,TINYx1/tt/A/B0,16,20,6,7\n")
    with pytest.raises(BenchError, match="line 2: a field is empty"):
        bench.read_runs(path)


def test_empty_runs_file_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text(",".join(bench.RUN_COLUMNS + (bench.MAPPED,)) + "\n")
    with pytest.raises(BenchError, match="holds no rows"):
        bench.read_runs(path)


# Held-out rows

def test_garbled_heldout_row_fails():
    with pytest.raises(BenchError, match=r"heldout_garbled.csv line 3: slew_ps 'fast'"):
        bench.read_heldout(CASES / "heldout_garbled.csv")


def test_nan_in_heldout_fails(tmp_path):
    text = (CASES / "compact" / "reports" / "heldout.csv").read_text().replace("50.0,3.0,50.0", "50.0,3.0,nan", 1)
    path = tmp_path / "heldout.csv"
    path.write_text(text)
    with pytest.raises(BenchError, match="line 2: direct_ps is nan"):
        bench.read_heldout(path)


def test_groups_of_rows():
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    assert bench.groups_of(rows) == ["conditional", "conditional", "unconditional", "unconditional", "unconditional"]


def test_two_states_without_a_worst_row_fail():
    rows = bench.read_heldout(CASES / "heldout_no_worst.csv")
    with pytest.raises(BenchError, match="no worst row"):
        bench.groups_of(rows)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_in_both_orders(order):
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    if order == "reversed":
        rows = rows[::-1]
    found = bench.worst(rows, "table_error_b")
    print(f"{order}: worst table error {found['table_error_b']} at {found['arc']} {found['figure']}")
    assert bench.worst(rows, "model_error_b")["model_error_b"] == 0.42
    assert (found["table_error_b"], found["arc"], found["figure"]) == (0.55, "B->Y", "cell_fall")


def test_worst_of_no_rows_fails():
    with pytest.raises(BenchError, match="no rows"):
        bench.worst([], "error_b")


# Liberty reader

def test_read_liberty_groups():
    library = bench.read_liberty(LIBRARY)
    assert sorted(library, key=str) == sorted([("TINYx1", "A", "Y", None), ("TINYx1", "A", "Y", "(!B)"), ("TINYx1", "A", "Y", "(B)"),
                                               ("TINYx1", "B", "Y", None)], key=str)
    index_1, index_2, values = library["TINYx1", "A", "Y", None]["cell_rise"]
    assert (index_1, index_2, values) == (SLEWS, LOADS, CELL_RISE)
    assert library["TINYx1", "A", "Y", "(!B)"]["cell_rise"][2][0][0] == pytest.approx(3.4)


def test_read_liberty_keeps_own_indices():
    library = bench.read_liberty(CASES / "direct-indices" / "lib" / "tt" / "TINYx1.lib")
    own = ([5.0, 20.0, 50.0, 80.0], [0.36, 1.44, 3.0, 5.76])
    for when in (None, "(B)", "(!B)"):
        index_1, index_2, _ = library["TINYx1", "A", "Y", when]["cell_rise"]
        print(f"A when {when}: {index_1} by {index_2}")
        assert (index_1, index_2) == own
    index_1, index_2, _ = library["TINYx1", "B", "Y", None]["cell_rise"]
    print(f"B: {index_1} by {index_2}")
    assert (index_1, index_2) == ([5.0, 20.0, 50.0, 80.0], LOADS)


def test_unclosed_liberty_fails():
    with pytest.raises(BenchError, match="not closed"):
        bench.read_liberty(CASES / "unclosed.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bench.read_liberty(tmp_path / "TINYx1.lib")


def test_short_values_row_fails(tmp_path):
    path = tmp_path / "TINYx1.lib"
    path.write_text(LIBRARY.read_text().replace('"12.44, 16.76, 34.04"', '"12.44, 16.76"', 1))
    with pytest.raises(BenchError, match="values are not 3 rows of 3"):
        bench.read_liberty(path)


def test_garbled_number_in_liberty_fails(tmp_path):
    path = tmp_path / "TINYx1.lib"
    path.write_text(LIBRARY.read_text().replace('"12.44, 16.76, 34.04"', '"12.44, 1x.76, 34.04"', 1))
    with pytest.raises(BenchError, match="1x.76"):
        bench.read_liberty(path)


def test_state_of_when():
    assert bench.state_of_when("(B * !A2)") == "B1A20"
    assert bench.state_of_when("(!B)") == "B0"
    with pytest.raises(BenchError, match="not a product"):
        bench.state_of_when("(A + B)")


# Table sizes

def test_table_sizes_skip_an_absent_cell():
    runs = bench.read_runs(CASES / "compact" / "reports" / "runs.csv")
    reader = bench.library_reader(CASES / "compact")
    found = bench.table_sizes(runs, reader, [])
    print(f"compact sizes: {bench.size_text(found['TINYx1', 'tt'])}")
    assert bench.size_text(found["TINYx1", "tt"]) == "A 4 by 4; B 4 by 3"
    assert bench.table_sizes(runs, reader, [("TINYx1", "tt", "held-out error 1.20 B")]) == {}


def test_table_sizes_of_a_library_without_own_indices():
    runs = bench.read_runs(CASES / "direct" / "reports" / "runs.csv")
    found = bench.table_sizes(runs, bench.library_reader(CASES / "direct"), [])
    assert bench.size_text(found["TINYx1", "tt"]) == "3 by 3"


@pytest.mark.parametrize("order", ["unconditional first", "conditional first"])
def test_each_arc_has_its_own_indices_in_both_orders(order):
    cell, own, other = ([1.0, 5.0], [0.2, 1.0]), ([1.0, 3.0, 5.0], [0.2, 0.5, 1.0]), ([1.0, 2.0, 5.0], [0.2, 1.0])
    entries = [(("TINYx1", "A", "Y", None), group(*own)), (("TINYx1", "A", "Y", "(B)"), group(*own)),
               (("TINYx1", "A", "Y", "(!B)"), group(*own)), (("TINYx1", "B", "Y", None), group(*cell)),
               (("TINYx1", "C", "Y", None), group(*other)), (("TINYx1", "D", "Y", None), group(*cell))]
    if order == "conditional first":
        entries = entries[1:] + entries[:1]
    indices = bench.indices_of(dict(entries), "TINYx1", "tt")
    text = bench.size_text(indices)
    print(f"{order}: {text}")
    assert indices == {"A": (tuple(own[0]), tuple(own[1])), "B": (tuple(cell[0]), tuple(cell[1])),
                       "C": (tuple(other[0]), tuple(other[1])), "D": (tuple(cell[0]), tuple(cell[1]))}
    assert text == "A 3 by 3; B, D 2 by 2; C 3 by 2"


def test_arcs_on_one_pair_of_indices_give_one_size():
    print("two arcs on one pair of indices give one size, on two pairs a size each")
    same = {("TINYx1", "A", "Y", None): group([1.0, 5.0], [0.2, 1.0]), ("TINYx1", "B", "Y", None): group([1.0, 5.0], [0.2, 1.0])}
    assert bench.size_text(bench.indices_of(same, "TINYx1", "tt")) == "2 by 2"
    differ = {**same, ("TINYx1", "B", "Y", None): group([1.0, 3.0, 5.0], [0.2, 1.0])}
    assert bench.size_text(bench.indices_of(differ, "TINYx1", "tt")) == "A 2 by 2; B 3 by 2"


def test_arcs_of_two_outputs_are_named_with_their_output():
    library = {("TINYx1", "A", "Y", None): group([1.0, 5.0], [0.2, 1.0]),
               ("TINYx1", "A", "Z", None): group([1.0, 3.0, 5.0], [0.2, 1.0])}
    text = bench.size_text(bench.indices_of(library, "TINYx1", "tt"))
    print(f"two outputs: {text}")
    assert text == "A->Y 2 by 2; A->Z 3 by 2"


def test_two_arcs_on_different_indices_from_a_library():
    library = bench.read_liberty(CASES / "compact" / "lib" / "tt" / "TINYx1.lib")
    indices = bench.indices_of(library, "TINYx1", "tt")
    print(f"compact library: {bench.size_text(indices)}")
    assert indices == {"A": ((5.0, 20.0, 50.0, 80.0), (0.36, 1.44, 3.0, 5.76)), "B": ((5.0, 20.0, 50.0, 80.0), tuple(LOADS))}


@pytest.mark.parametrize("when", ["(B)", "(!B)"])
def test_conditional_table_off_its_arc_indices_fails(when):
    library = {("TINYx1", "A", "Y", state): group([1.0, 3.0, 5.0], [0.2, 1.0]) for state in (None, "(B)", "(!B)")}
    library["TINYx1", "A", "Y", when] = group([1.0, 5.0], [0.2, 1.0])
    print(f"A when {when} on the cell's indices, its other tables on their own")
    with pytest.raises(BenchError, match="the tables of TINYx1 at tt from A to Y have 2 pairs of indices"):
        bench.indices_of(library, "TINYx1", "tt")


def test_library_of_the_earlier_layout_fails():
    library = bench.read_liberty(CASES / "when_on_cell_indices.lib")
    print("A when tables on the cell's indices, A unconditional on its own")
    with pytest.raises(BenchError, match="the tables of TINYx1 at tt from A to Y have 2 pairs of indices"):
        bench.indices_of(library, "TINYx1", "tt")


def test_one_group_on_two_pairs_of_indices_fails():
    mixed = group([1.0, 5.0], [0.2, 1.0])
    mixed["cell_fall"] = table([1.0, 3.0, 5.0], [0.2, 1.0])
    with pytest.raises(BenchError, match="from A to Y have 2 pairs of indices"):
        bench.indices_of({("TINYx1", "A", "Y", None): mixed}, "TINYx1", "tt")


def test_library_without_the_cell_fails():
    with pytest.raises(BenchError, match="holds no timing group of TINYx1"):
        bench.indices_of({("OTHERx1", "A", "Y", None): group([1.0, 5.0], [0.2, 1.0])}, "TINYx1", "tt")


# Direct-table errors

def test_direct_error_at_one_point_by_the_bilinear_formula():
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    found = bench.direct_errors(rows, bench.library_reader(CASES / "direct"))

    # The worst row uses the unconditional table, the B0 row the (!B) table, 1 ps lower
    worst_row = found[2]
    expected = bilinear_by_formula(50.0, 3.0, CELL_RISE)
    print(f"unconditional table at (50 ps, 3 fF): {worst_row['direct_table_ps']:.4f} ps, by formula {expected:.4f} ps")
    assert worst_row["group"] == "unconditional"
    assert worst_row["direct_table_ps"] == pytest.approx(expected, rel=1e-12)
    assert worst_row["error_b"] == pytest.approx(abs(expected - 60.0) / 3.0, rel=1e-12)

    state_row = found[0]
    expected = bilinear_by_formula(50.0, 3.0, CELL_RISE, shift=-1.0)
    assert state_row["group"] == "conditional"
    assert state_row["direct_table_ps"] == pytest.approx(expected, rel=1e-12)
    assert state_row["error_b"] == pytest.approx(abs(expected - 50.0) / 2.5, rel=1e-12)


def test_direct_error_on_own_indices():
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    found = bench.direct_errors(rows, bench.library_reader(CASES / "direct-indices"))

    # The unconditional table of A has a load point at 3 fF, so (50 ps, 3 fF) is an entry of it
    worst_row = found[2]
    print(f"own-index table at (50 ps, 3 fF): {worst_row['direct_table_ps']:.4f} ps, the entry is 61 ps")
    assert worst_row["direct_table_ps"] == pytest.approx(61.0, rel=1e-12)
    assert worst_row["error_b"] == pytest.approx(1.0 / 3.0, rel=1e-12)

    # The (!B) table has the same indices, so (50 ps, 3 fF) is an entry of it as well
    state_row = found[0]
    print(f"(!B) table at (50 ps, 3 fF): {state_row['direct_table_ps']:.4f} ps, the entry is 60 ps")
    assert state_row["group"] == "conditional"
    assert state_row["direct_table_ps"] == pytest.approx(60.0, rel=1e-12)
    assert state_row["error_b"] == pytest.approx(10.0 / 2.5, rel=1e-12)


def test_direct_error_uses_two_ps_below_forty():
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    found = bench.direct_errors(rows, bench.library_reader(CASES / "direct"))
    row = found[3]
    assert row["direct_ps"] == 20.0
    assert row["error_b"] == pytest.approx(abs(row["direct_table_ps"] - 20.0) / 2.0)


def test_missing_direct_library_fails(tmp_path):
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    with pytest.raises(BenchError, match="TINYx1.lib does not exist"):
        bench.direct_errors(rows, bench.library_reader(tmp_path))


def test_state_without_a_when_group_fails(tmp_path):
    rows = bench.read_heldout(CASES / "compact" / "reports" / "heldout.csv")
    rows[0] = {**rows[0], "state": "B1A10"}
    rows[1] = {**rows[1], "state": "B1A11"}
    with pytest.raises(BenchError, match="0 groups of A->Y for the state B1A10"):
        bench.direct_errors(rows, bench.library_reader(CASES / "direct"))


# Whole report

def test_judge_and_report():
    figures = bench.judge(CASES, SECONDS)
    ratios = figures["ratios"]
    print(f"ratios: {ratios}")
    assert ratios["direct"]["points_fit"] == pytest.approx(27 / 50)
    assert ratios["direct"]["points_all"] == pytest.approx(27 / 68)
    assert ratios["direct"]["transients_fit"] == pytest.approx(31 / 62)
    assert ratios["direct"]["transients_all"] == pytest.approx(31 / 81)
    assert ratios["direct"]["seconds"] == pytest.approx(2.5)
    assert ratios["direct-indices"]["points_fit"] == pytest.approx(44 / 50)
    assert ratios["direct-indices"]["transients_all"] == pytest.approx(46 / 81)
    assert ratios["direct-indices"]["seconds"] == pytest.approx(2.0)

    figures.update({"command": "python3 -m ugrafit.bench -j 2", "commit": "0000000", "cells": ["TINYx1"], "corners": ["tt"],
                    "jobs": 2, "load": 1.0, "cores": 8})
    text = bench.report_text(figures)
    print(text)
    assert "`python3 -m ugrafit.bench -j 2` at commit 0000000" in text
    assert "| compact | 3 | 1 | 16.7 mean, 16 to 18 | 50, 18 | 62, 19 | 1.191 | 20.0 | 0.420 | 0.550 |" in text
    assert "| direct on the kit grid | 3 | 0 | 9 | 27, 0 | 31, 0 | 1.148 | 50.0 | no model |" in text
    assert "| direct on the compact indices | 3 | 0 | 14.7 mean, 12 to 16 | 44, 0 | 46, 0 | 1.045 | 40.0 | no model |" in text
    assert "| points over the compact fit points | 0.54 | 0.88 |" in text
    assert "| points over the compact fit and held-out points | 0.40 | 0.65 |" in text
    assert "| transients over the compact fit transients | 0.50 | 0.74 |" in text
    assert "| transients over the compact fit and held-out transients | 0.38 | 0.57 |" in text
    assert "| wall time over the compact wall time | 2.50 | 2.00 |" in text
    assert "| TINYx1 | tt | A 4 by 4; B 4 by 3 | 3 by 3 | A 4 by 4; B 4 by 3 |" in text
    assert "| direct on the kit grid | conditional | 2 | no model |" in text
    assert "scout" not in text
    assert "## Absent cells" not in text


def test_direct_run_judged_on_its_written_cells_only(tmp_path):
    folder = copy_cases(tmp_path)

    # Add held-out rows of an ss corner that the direct-indices run left out
    heldout = folder / "compact" / "reports" / "heldout.csv"
    lines = heldout.read_text().splitlines()
    heldout.write_text("\n".join(lines + [line.replace("TINYx1,tt,", "TINYx1,ss,", 1) for line in lines[1:]]) + "\n")
    shutil.copytree(folder / "direct" / "lib" / "tt", folder / "direct" / "lib" / "ss")
    (folder / "direct-indices" / "reports" / "absent.csv").write_text("cell,corner,reason\nTINYx1,ss,no models file\n")
    figures = bench.judge(folder, SECONDS)
    methods = figures["methods"]
    print(f"values judged: compact {len(methods['compact']['rows'])}, direct {len(methods['direct']['rows'])}, "
          f"direct-indices {len(methods['direct-indices']['rows'])}, unjudged {methods['direct-indices']['unjudged']}")
    assert [len(methods[name]["rows"]) for name in bench.METHODS] == [10, 10, 5]
    assert methods["direct-indices"]["unjudged"] == 5

    figures.update({"command": "python3 -m ugrafit.bench", "commit": "0000000", "cells": ["TINYx1"], "corners": ["tt", "ss"],
                    "jobs": 2, "load": 1.0, "cores": 8})
    text = bench.report_text(figures)
    assert ("The direct on the compact indices run left out TINYx1 at ss (no models file). Its tables are not judged at "
            "the 5 held-out values of those cells.") in text


def test_direct_run_without_a_judged_value_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "direct-indices" / "reports" / "absent.csv").write_text("cell,corner,reason\nTINYx1,tt,no models file\n")
    shutil.rmtree(folder / "direct-indices" / "lib")
    with pytest.raises(BenchError, match="no rows to take the worst table_error_b"):
        bench.judge(folder, SECONDS)


def test_judge_fails_without_absent_file(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "compact" / "reports" / "absent.csv").unlink()
    with pytest.raises(BenchError, match="absent.csv does not exist"):
        bench.judge(folder, SECONDS)


def test_judge_fails_without_the_direct_indices_run(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "direct-indices" / "reports" / "runs.csv").unlink()
    with pytest.raises(BenchError, match="direct-indices/reports/runs.csv does not exist"):
        bench.judge(folder, SECONDS)


def test_step_arguments():
    found = {name: bench.step_arguments(name, "build/bench") for name in bench.METHODS}
    print(f"characterize arguments: {found}")
    assert found == {"compact": [], "direct": ["--direct"], "direct-indices": ["--direct", "--indices", "build/bench/compact"]}
