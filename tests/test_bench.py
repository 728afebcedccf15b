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


def bilinear_by_formula(x, y, values, shift=0.0):
    # Point in the last interval of both axes, so the corners are the upper-right four entries
    x1, x2, y1, y2 = SLEWS[1], SLEWS[2], LOADS[1], LOADS[2]
    q11, q21, q12, q22 = (values[1][1] + shift, values[2][1] + shift, values[1][2] + shift, values[2][2] + shift)
    return (q11 * (x2 - x) * (y2 - y) + q21 * (x - x1) * (y2 - y) + q12 * (x2 - x) * (y - y1) + q22 * (x - x1) * (y - y1)) / (
        (x2 - x1) * (y2 - y1))


# Run counts

def test_count_runs_totals():
    counts = bench.count_runs(bench.read_runs(CASES / "compact" / "reports" / "runs.csv"))
    print(counts)
    assert counts["pairs"] == 3
    assert counts["fit_points"] == 50
    assert counts["heldout_points"] == 18
    assert counts["points"] == 68
    assert counts["fit_transients"] == 62
    assert counts["heldout_transients"] == 19
    assert counts["transients"] == 81


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_count_runs_least_and_most_in_both_orders(order):
    rows = bench.read_runs(CASES / "compact" / "reports" / "runs.csv")
    if order == "reversed":
        rows = rows[::-1]
    counts = bench.count_runs(rows)
    assert (counts["fit_points_least"], counts["fit_points_most"]) == (16, 18)
    assert (counts["fit_transients_least"], counts["fit_transients_most"]) == (19, 23)
    assert bench.per_pair(counts, "fit_points") == "16.7 mean, 16 to 18"
    assert bench.per_pair(counts, "heldout_points") == "6"


def test_count_runs_refuses_no_rows():
    with pytest.raises(BenchError, match="no runs"):
        bench.count_runs([])


def test_ratio():
    assert bench.ratio(147, 68, "points") == pytest.approx(147 / 68)
    assert bench.ratio(68, 147, "points") == pytest.approx(68 / 147)
    with pytest.raises(BenchError, match="points"):
        bench.ratio(147, 0, "points")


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


def test_empty_runs_file_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text(",".join(bench.RUN_COLUMNS) + "\n")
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
    assert bench.worst(rows, "model_error_b")["model_error_b"] == 0.42
    found = bench.worst(rows, "table_error_b")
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
    figures = bench.judge(CASES / "compact", CASES / "direct", 20.0, 50.0)
    assert figures["points_ratio"] == pytest.approx(27 / 68)
    assert figures["transients_ratio"] == pytest.approx(31 / 81)
    assert figures["time_ratio"] == pytest.approx(2.5)
    figures.update({"command": "python3 -m ugrafit.bench -j 2", "commit": "0000000", "cells": ["TINYx1"], "corners": ["tt"],
                    "jobs": 2, "load": 1.0, "cores": 8})
    text = bench.report_text(figures)
    print(text)
    assert "`python3 -m ugrafit.bench -j 2` at commit 0000000" in text
    assert "| compact | 3 | 16.7 mean, 16 to 18 | 6 | 62, 19 | 20.0 | 0.420 | 0.550 |" in text
    assert "0.40 times the points" in text
    assert "| direct (full grid) | conditional | 2 | no model |" in text
    assert "| TINYx1 | tt | 4 by 3 | 3 by 3 |" in text
    assert figures["refined_points"] == 36
    assert "36 points, 0.53 times the compact method's" in text


def test_table_sizes_skip_an_absent_cell():
    runs = bench.read_runs(CASES / "compact" / "reports" / "runs.csv")
    reader = bench.library_reader(CASES / "compact")
    assert bench.table_sizes(runs, reader, []) == {("TINYx1", "tt"): (4, 3)}
    assert bench.table_sizes(runs, reader, [("TINYx1", "tt", "held-out error 1.20 B")]) == {}


def test_judge_fails_without_absent_file(tmp_path):
    shutil.copytree(CASES / "compact", tmp_path / "compact")
    (tmp_path / "compact" / "reports" / "absent.csv").unlink()
    with pytest.raises(BenchError, match="absent.csv does not exist"):
        bench.judge(tmp_path / "compact", CASES / "direct", 20.0, 50.0)
