# Pending list tests

from pathlib import Path

import pytest

from ugrafit.errors import ConfigError
from ugrafit.pending import BUILT, check_pending, read_pending

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pending"
COMMITTED = ROOT / "signoff" / "pending"
GOOD_LINES = 4


def one_problem(name, *words):
    problems = check_pending(CASES / name)
    print(f"{name}: {problems}")
    assert len(problems) == 1, problems
    for word in words:
        assert word in problems[0], problems[0]
    return problems[0]


def written(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# Committed list

def test_committed_list_is_clean():
    rows = read_pending(COMMITTED)
    print(f"\n{COMMITTED}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:52s}{reason}")
    assert rows
    assert check_pending(COMMITTED) == []


def test_built_steps_are_the_ones_named():
    assert set(BUILT) == {"corner-table", "kit-header", "heldout-check", "design-review-table", "fault-swap-ss-ff", "histograms",
                          "yosys-mapping", "sdf", "sdf-readback", "sdf-header-check", "manifest", "fault-sdf-timescale",
                          "icarus-annotation", "timed-paths"}


# Good list

def test_good_list_is_clean():
    assert check_pending(CASES / "good.pending") == []


def test_good_list_reads_keys_and_reasons():
    rows = read_pending(CASES / "good.pending")
    assert rows[0] == ("asap7:liberty:XOR2xp5_ASAP7_75t_R/*/present", "held-out error 1.31 B at A->Y cell_fall (320 ps, 1.44 fF)")
    assert rows[-1] == ("ugrafit:build:lvf-sigma", "not built yet")
    assert len(rows) == 5


def test_every_bad_case_keeps_the_good_rows():
    good = (CASES / "good.pending").read_text().splitlines()[:GOOD_LINES]
    for case in sorted(CASES.glob("*.pending")):
        assert case.read_text().splitlines()[:GOOD_LINES] == good, case.name


# Cases with one bad row

def test_arcs_miss_is_a_problem():
    one_problem("arcs_miss.pending", "line 5", "asap7:arcs:NAND3xp33_ASAP7_75t_R/ss", "accuracy gate")


def test_reference_miss_is_a_problem():
    one_problem("reference_miss.pending", "line 5", "asap7:reference:INVx8_ASAP7_75t_R/tt", "accuracy gate")


def test_heldout_miss_is_a_problem():
    one_problem("heldout_miss.pending", "line 5", "ugrafit:heldout:NAND3xp33_ASAP7_75t_R/ff", "accuracy gate")


def test_built_step_still_listed_is_a_problem():
    one_problem("built_step.pending", "line 5", "kit-header", "built")


def test_row_without_reason_is_a_problem():
    one_problem("no_reason.pending", "line 5", "ugrafit:build:sdf", "no reason")


def test_row_without_reason_does_not_read():
    with pytest.raises(ValueError, match="line 5: ugrafit:build:sdf has no reason"):
        read_pending(CASES / "no_reason.pending")


def test_unknown_cell_is_a_problem():
    one_problem("unknown_cell.pending", "line 5", "NAND9xp1_ASAP7_75t_R", "catalogue")


def test_nokit_corner_is_a_problem():
    one_problem("nokit_corner.pending", "line 5", "nokit", "corner")


# Rows written here

@pytest.mark.parametrize("row, words", [
    ("ugrafit:build:spef                partly built", ("not built yet",)),
    ("ugrafit:build:heldout-check       not built yet", ("built",)),
    ("ugrafit:build:corner-table        not built yet", ("built",)),
    ("ugrafit:build:timed-paths         worst path 12% off", ("accuracy gate",)),
    ("asap7:liberty:INVx8_ASAP7_75t_R/tt/arcs   delay 6% off", ("accuracy gate",)),
    ("asap7:median:INVx8_ASAP7_75t_R    not built yet", ("accuracy gate",)),
    ("ugrafit:held-out:INVx8_ASAP7_75t_R  tool", ("accuracy gate",)),
    ("asap7:liberty:INVx8/*/present     not built yet", ("catalogue",)),
    ("asap7:liberty:DFFHQNx1_nokit/*/present   not built yet", ("catalogue", "signoff limits")),
    ("asap7:liberty:DFFLQNx1_ASAP7_75t_R/tt/present   held-out error 1.2 B", ("not in the catalogue yet",)),
    ("asap7:liberty:INVx8_ASAP7_75t_R/TT/present   not built yet", ("corner TT",)),
    ("misc:notes                        not built yet", ("not a form",)),
    ("ugrafit:build:sdf                 tool:", ("names no fault",)),
    ("ugrafit:build:sdf=now             not built yet", ("not a key",)),
    ("asap7:reference:INVx8_ASAP7_75t_R/tt   tool: signoff reads the wrong kit file", ("accuracy gate", "tool:")),
    ("asap7:arcs:INVx8_ASAP7_75t_R/ff   tool: signoff aborts", ("accuracy gate",)),
    ("ugrafit:budget:fit-runs           over the budget", ("measured figure",)),
    ("ugrafit:budget:heldout-runs       8 held-out runs", ("accuracy gate",)),
    ("ugrafit:unmet:unconditional-pessimism   below ngspice", ("measured figure",)),
    ("ugrafit:unmet:paths-pessimism     -4.96% at R ss", ("accuracy gate",)),
])
def test_bad_row(tmp_path, row, words):
    problems = check_pending(written(tmp_path, f"# one row\n{row}\n"))
    print(f"{row.split()[0]}: {problems}")
    assert len(problems) == 1, problems
    for word in words:
        assert word in problems[0], problems[0]


@pytest.mark.parametrize("row", [
    "asap7:liberty:INVx8_ASAP7_75t_SL/ff/present   fit failed at 320 ps",
    "asap7:liberty:AOI22xp33_ASAP7_75t_L/*/present   not built yet",
    "asap7:liberty:DFFLQNx1_ASAP7_75t_R/*/present   not built yet",
    "asap7:liberty:ICGx1_ASAP7_75t_SL/ss/present   not built yet",
    "ugrafit:build:spef                not built yet",
    "ugrafit:build:spef\tnot built yet: per-corner SPEF",
    "asap7:logic:INVx8_ASAP7_75t_R/tt   tool: signoff reads the wrong kit file",
    "ugrafit:budget:transients-per-point   2.2 transients a point, over the budget of 1",
    "ugrafit:unmet:unconditional-pessimism   the unconditional delay lies up to 4.96% below ngspice",
])
def test_good_row(tmp_path, row):
    assert check_pending(written(tmp_path, f"\n  # indented comment\n{row}\n")) == []


def test_repeated_key_is_a_problem(tmp_path):
    row = "ugrafit:build:spef    not built yet\n"
    problems = check_pending(written(tmp_path, row + row))
    assert problems == [f"{tmp_path / 'pending'} line 2: ugrafit:build:spef repeats line 1"]


def test_comments_only_is_clean(tmp_path):
    path = written(tmp_path, "# nothing pending\n\n")
    assert read_pending(path) == []
    assert check_pending(path) == []


# Missing and garbled inputs

def test_missing_file_raises():
    with pytest.raises(ValueError, match="nowhere.pending does not exist"):
        check_pending(CASES / "nowhere.pending")
    with pytest.raises(ValueError, match="nowhere.pending does not exist"):
        read_pending(CASES / "nowhere.pending")


def test_binary_file_raises(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"ugrafit:build:sdf \xff\xfe not built yet\n")
    with pytest.raises(ValueError, match="not UTF-8"):
        check_pending(path)


def test_missing_catalogue_raises(tmp_path):
    with pytest.raises(ConfigError, match="does not exist"):
        check_pending(CASES / "good.pending", cells=tmp_path / "cells.toml")
    with pytest.raises(ConfigError, match="does not exist"):
        check_pending(CASES / "good.pending", corners=tmp_path / "corners.toml")


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        check_pending(CASES / "good.pending", limits=tmp_path / "asap7.limits.toml")


def test_limits_file_without_cells_raises(tmp_path):
    limits = tmp_path / "asap7.limits.toml"
    limits.write_text('kind = "models"\n[library]\ncells = []\n')
    with pytest.raises(ValueError, match="no list of cell names"):
        check_pending(CASES / "good.pending", limits=limits)
    limits.write_text('[library\ncells = ["INVx8_ASAP7_75t_R"]\n')
    with pytest.raises(ValueError, match="does not read"):
        check_pending(CASES / "good.pending", limits=limits)


def test_cell_of_the_limits_file_not_in_a_made_up_one(tmp_path):
    limits = tmp_path / "asap7.limits.toml"
    limits.write_text('[library]\ncells = ["INVx8_ASAP7_75t_R"]\n')
    problems = check_pending(written(tmp_path, "asap7:liberty:DFFLQNx1_ASAP7_75t_R/*/present   not built yet\n"), limits=limits)
    assert len(problems) == 1 and "DFFLQNx1_ASAP7_75t_R is not a cell" in problems[0], problems
