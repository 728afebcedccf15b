# Error histogram tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ugrafit import histograms
from ugrafit.histograms import HistogramError

CASES = Path(__file__).parent / "cases" / "histograms"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
HELDOUT = Path("reports") / "heldout.csv"
REFERENCE_TT = Path("signoff") / "asap7" / "models" / "reference.tt.csv"
LIBRARY_TT = Path("lib") / "tt" / "TINYx1.lib"


def build_tree(tmp_path):
    """A copy of the made-up build folder whose reference comparison is newer than its library."""
    build = tmp_path / "build"
    shutil.copytree(CASES / "tree", build)
    os.utime(build / LIBRARY_TT, (1_000_000, 1_000_000))
    os.utime(build / REFERENCE_TT, (2_000_000, 2_000_000))
    return build


def reverse_rows(path):
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")


# Summary numbers

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_heldout_summary_in_both_orders(tmp_path, order):
    build = build_tree(tmp_path)
    if order == "reversed":
        reverse_rows(build / HELDOUT)
    found = histograms.read_heldout(build / HELDOUT)
    assert sorted(found) == ["ss", "tt"]
    assert histograms.summary(found["tt"]["model"]) == (0.4, 0.5)
    assert histograms.summary(found["tt"]["table"]) == (0.2, 0.9)
    assert histograms.summary(found["ss"]["model"]) == pytest.approx((0.5, 0.7))
    assert histograms.summary(found["ss"]["table"]) == pytest.approx((0.3, 0.35))
    assert len(found["tt"]["points"]) == 4
    assert len(found["tt"]["model"]) == 5


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_reference_summary_in_both_orders(tmp_path, order):
    build = build_tree(tmp_path)
    if order == "reversed":
        reverse_rows(build / REFERENCE_TT)
    rows = histograms.read_reference(build / REFERENCE_TT)
    median, worst = histograms.summary([row["error_pct"] for row in rows])
    assert median == pytest.approx(7.5)
    assert worst == pytest.approx(30.0)


def test_summary_of_nothing_fails():
    with pytest.raises(HistogramError, match="no values"):
        histograms.summary([])


# Bad inputs

def test_garbled_heldout_row_fails():
    with pytest.raises(HistogramError, match=r"heldout_garbled.csv line 4: table_error_b '0..9'"):
        histograms.read_heldout(CASES / "heldout_garbled.csv")


def test_garbled_reference_row_fails():
    with pytest.raises(HistogramError, match=r"reference_garbled.csv line 3"):
        histograms.read_reference(CASES / "reference_garbled.csv")


def test_nan_in_heldout_fails(tmp_path):
    build = build_tree(tmp_path)
    text = (build / HELDOUT).read_text().replace("2.0,0.2,0.9", "2.0,nan,0.9")
    (build / HELDOUT).write_text(text)
    with pytest.raises(HistogramError, match="line 5: model_error_b is nan"):
        histograms.read_heldout(build / HELDOUT)


def test_negative_error_fails(tmp_path):
    build = build_tree(tmp_path)
    text = (build / HELDOUT).read_text().replace("2.0,0.2,0.9", "2.0,0.2,-0.9")
    (build / HELDOUT).write_text(text)
    with pytest.raises(HistogramError, match="line 5: table_error_b -0.9 is negative"):
        histograms.read_heldout(build / HELDOUT)


def test_negative_kit_value_is_taken_by_its_magnitude(tmp_path):
    # the kit's SLVT tables hold negative delays, and signoff divides by the magnitude
    build = build_tree(tmp_path)
    text = (build / REFERENCE_TT).read_text().replace("18.0,20.0", "18.0,-20.0")
    (build / REFERENCE_TT).write_text(text)
    rows = histograms.read_reference(build / REFERENCE_TT)
    row = [row for row in rows if row["line"] == 3][0]
    assert row["error_pct"] == pytest.approx(190.0)


def test_missing_heldout_fails(tmp_path):
    build = build_tree(tmp_path)
    (build / HELDOUT).unlink()
    with pytest.raises(HistogramError, match="heldout.csv does not exist"):
        histograms.collect(build)


@pytest.mark.parametrize("text", ["", "cell,corner,arc,state,figure,slew_ps,load_ff,model_error_b,table_error_b\n"])
def test_empty_heldout_fails(tmp_path, text):
    build = build_tree(tmp_path)
    (build / HELDOUT).write_text(text)
    with pytest.raises(HistogramError, match="heldout.csv holds no rows"):
        histograms.collect(build)


def test_missing_reference_for_a_corner_with_libraries_fails(tmp_path):
    build = build_tree(tmp_path)
    (build / REFERENCE_TT).unlink()
    with pytest.raises(HistogramError, match="reference.tt.csv does not exist"):
        histograms.collect(build)


def test_reference_older_than_its_library_fails(tmp_path):
    build = build_tree(tmp_path)
    os.utime(build / LIBRARY_TT, (3_000_000, 3_000_000))
    with pytest.raises(HistogramError, match="reference.tt.csv is older than .*TINYx1.lib"):
        histograms.collect(build)


def test_reference_without_a_written_cell_fails(tmp_path):
    build = build_tree(tmp_path)
    shutil.copy(build / LIBRARY_TT, build / "lib" / "tt" / "TINYx2.lib")
    os.utime(build / "lib" / "tt" / "TINYx2.lib", (1_000_000, 1_000_000))
    with pytest.raises(HistogramError, match=r"no rows for \['TINYx2'\]"):
        histograms.collect(build)


def test_library_without_heldout_rows_fails(tmp_path):
    build = build_tree(tmp_path)
    (build / "lib" / "nokit").mkdir()
    shutil.copy(build / LIBRARY_TT, build / "lib" / "nokit" / "TINYx1.lib")
    with pytest.raises(HistogramError, match=r"libraries at \['nokit'\]"):
        histograms.collect(build)


def test_main_fails_naming_the_file(tmp_path, capsys):
    build = build_tree(tmp_path)
    (build / HELDOUT).unlink()
    assert histograms.main(["--build", str(build)]) == 1
    assert "heldout.csv does not exist" in capsys.readouterr().err


def test_missing_matplotlib_names_pip_install(tmp_path, monkeypatch):
    build = build_tree(tmp_path)
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(HistogramError, match="pip install matplotlib"):
        histograms.run(build, log=lambda text: None)


def test_characterisation_does_not_import_matplotlib():
    code = "import sys, ugrafit.cli, ugrafit.characterize, ugrafit.histograms; print(sorted(m for m in sys.modules if 'matplotlib' in m))"
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                           cwd=Path(__file__).parent.parent)
    assert found.stdout.strip() == "[]"


# Written files

def test_run_writes_png_files_and_summary(tmp_path):
    build = build_tree(tmp_path)
    written = histograms.run(build)
    names = sorted(path.name for path in written)
    assert names == ["heldout_ss.png", "heldout_tt.png", "histograms.md", "reference_tt.png"]
    for path in written:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == PNG_MAGIC, path
    text = (build / "reports" / "histograms.md").read_text()
    print(text)
    assert "| tt | 4 | 5 | 0.400 | 0.500 | 0.200 | 0.900 | heldout_tt.png |" in text
    assert "| ss | 2 | 2 | 0.500 | 0.700 | 0.300 | 0.350 | heldout_ss.png |" in text
    assert "| tt | 4 | 7.50 | 30.00 | reference_tt.png |" in text
    assert "No library was written at ss" in text
