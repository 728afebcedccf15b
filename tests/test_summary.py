# Flavour and corner summary

import shutil
from pathlib import Path

import pytest

from ugrafit import summary

TREE = Path(__file__).parent / "cases" / "summary" / "tree"


def test_worst_errors_median_and_left_out_cells():
    table = {(row[0], row[1]): row for row in summary.summarise(TREE)}
    print(table)
    flavour, corner, written, cells, left_out, model_error, table_error, median, fit, held = table["R", "tt"]
    assert (written, cells, left_out) == (1, 1, [])
    # the worst model error is in the second row and the worst table error in the first
    assert model_error == pytest.approx(0.45) and table_error == pytest.approx(0.3)
    assert median == pytest.approx(10.0)
    _, _, written, cells, left_out, _, _, median, fit, held = table["L", "tt"]
    assert (written, cells, left_out) == (1, 2, ["OTHERx1_ASAP7_75t_L"])
    assert median == pytest.approx(10.0) and held == 6


def test_rows_in_the_other_order_give_the_same_worst(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(TREE, copy)
    path = copy / "reports" / "heldout.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    table = {(row[0], row[1]): row for row in summary.summarise(copy)}
    assert table["R", "tt"][5] == pytest.approx(0.45) and table["R", "tt"][6] == pytest.approx(0.3)


def test_missing_report_fails(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(TREE, copy)
    (copy / "reports" / "runs.csv").unlink()
    with pytest.raises(SystemExit, match="runs.csv is missing"):
        summary.summarise(copy)


def test_missing_reference_fails(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(TREE, copy)
    (copy / "signoff" / "asap7" / "models" / "reference.tt.csv").unlink()
    with pytest.raises(Exception):
        summary.summarise(copy)
