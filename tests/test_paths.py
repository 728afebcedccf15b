# Timed paths: selection, OpenSTA arcs and the comparison with ngspice

import csv
import dataclasses
import os
import re
from pathlib import Path

import pytest

from test_build_outputs import bilinear, liberty_table, numbers, one, read_liberty
from test_sensitise import CASES, CATALOGUE, tiny, tiny_path, tiny_vector
from ugrafit import corners, setup
from ugrafit.errors import UgrafitError
from ugrafit.flow import paths, sensitise
from ugrafit.flow.sensitise import PathError
from ugrafit.spice import arcrun

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))


def needed(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run 'make' (ugrafit characterize and ugrafit design) before these tests", pytrace=False)
    return path


# Comparison with made-up figures

@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_within_and_just_past_the_bound(sign):
    simulated = 100.0
    for conditional, failing in ((simulated * (1 + sign * 0.0999), False), (simulated * (1 + sign * 0.1001), True)):
        error, _, problems = paths.compare(conditional, 130.0, simulated)
        print(f"conditional {conditional:.2f} ps against ngspice {simulated:.2f} ps: {error:+.3f}%, {problems}")
        assert bool(problems) == failing
        assert error == pytest.approx(100 * (conditional - simulated) / simulated)
    assert "+10.01%" in problems[0] or "-10.01%" in problems[0]


@pytest.mark.parametrize("values, worst", [((-3.0, 5.0), 5.0), ((5.0, -3.0), 5.0), ((-7.0, 5.0), -7.0), ((5.0, -7.0), -7.0)])
def test_worst_error_of_unequal_rows(values, worst):
    rows = [{"status": "compared", "error_pct": f"{value:.3f}"} for value in values]
    rows.append({"status": "failed", "error_pct": ""})
    picked = paths.worst_row(rows)
    print(f"errors {values}: worst {picked['error_pct']}")
    assert float(picked["error_pct"]) == worst


@pytest.mark.parametrize("figures", [(float("nan"), 100.0, 100.0), (None, 100.0, 100.0), (100.0, "100", 100.0),
                                     (100.0, 100.0, 0.0), (100.0, 100.0, -5.0), (100.0, 100.0, float("inf"))])
def test_garbled_figures_fail(figures):
    with pytest.raises(PathError):
        paths.compare(*figures)


@pytest.mark.parametrize("answer", [{"name": "run", "error": "transient aborted"}, {"name": "run", "results": []},
                                    {"name": "run", "results": [{"delay": float("nan"), "stages": []}]},
                                    {"name": "run", "results": [{"delay": -3.0, "stages": []}]},
                                    {"name": "run", "results": [{"stages": []}]}, "garbled", {"results": []}])
def test_missing_or_garbled_ngspice_result_fails(answer):
    with pytest.raises(PathError):
        paths.spice_delay(answer, 0)
    assert paths.spice_delay({"name": "run", "results": [{"delay": 50.5, "stages": [10.0]}]}, 0) == (50.5, [10.0])


# Listed misses

def pessimism_rows(*cases):
    """Compared rows against ngspice's 100 ps, each (start, end, unconditional ps) at R tt or (..., flavour, corner)."""
    rows = []
    for start, end, unconditional, *place in cases:
        flavour, corner = place or ("R", "tt")
        rows.append({"flavour": flavour, "corner": corner, "path": 1, "start": start, "end": end, "vector": "b=0", "status": "compared",
                     "sta_unconditional_ps": f"{unconditional:.4f}", "ngspice_ps": "100.0000",
                     "pessimism_pct": f"{unconditional - 100.0:.3f}"})
    return rows


def listing(text, key=paths.PESSIMISM_ROW):
    return paths.read_listing(text, key)


def committed(key):
    return paths.read_listings(ROOT / "signoff" / "pending")[key]


def test_pessimism_misses_in_both_orders():
    _, pessimism, problems = paths.compare(100.0, 99.9, 100.0)
    print(f"unconditional 99.9 ps against ngspice 100 ps: {pessimism:+.2f}%, {problems}")
    assert pessimism == pytest.approx(-0.1)
    rows = pessimism_rows(("a[0]", "cout", 99.9), ("a[0]", "cout", 100.0))
    for ordered in (rows, rows[::-1]):
        misses = paths.pessimism_misses(ordered)
        assert len(misses) == 1 and "unconditional 99.9000 ps below ngspice 100.0000 ps (-0.1000%)" in misses[0]


@pytest.mark.parametrize("unconditional, failing", [(100.0, False), (99.999, True), (99.9996, True)])
def test_unconditional_delay_just_below_ngspice_fails(unconditional, failing):
    problems, listed = paths.pessimism_problems(pessimism_rows(("cin", "allset", unconditional)), {})
    print(f"unconditional {unconditional} ps against ngspice 100 ps: {problems}")
    assert bool(problems) == failing and listed == []


def test_miss_that_rounds_to_zero_is_judged_unrounded():
    # 99.9996 ps against 100 ps is -0.0004%, which the row's text gives as -0.000
    (row,) = pessimism_rows(("cin", "allset", 99.9996))
    kept = {**row, "pessimism": -0.0004}
    assert row["pessimism_pct"] == "-0.000" and paths.pessimism(row) == pytest.approx(-0.0004)
    for made in (row, kept):
        problems, listed = paths.pessimism_problems([made], {})
        print(f"{'kept figure' if 'pessimism' in made else 'from the delays'}: {problems}")
        assert len(problems) == 1 and "(-0.0004%)" in problems[0] and listed == []
        problems, listed = paths.pessimism_problems([made], listing("cin to allset at R tt -0.01%: made up"))
        assert problems == [] and len(listed) == 1


@pytest.mark.parametrize("damage", [{"ngspice_ps": ""}, {"sta_unconditional_ps": "nan"}, {"ngspice_ps": "0.0000"}, {"ngspice_ps": None}])
def test_row_without_its_delays_fails(damage):
    (row,) = pessimism_rows(("cin", "allset", 99.0))
    row.update(damage)
    if None in damage.values():
        del row["ngspice_ps"]
    with pytest.raises(PathError, match="cin->allset"):
        paths.pessimism_problems([row], {})


def test_miss_is_listed_only_where_the_pending_row_lists_its_path():
    rows = pessimism_rows(("cin", "allset", 99.0), ("a[0]", "cout", 99.5), ("b[1]", "gt", 101.0))
    for ordered in (rows, rows[::-1]):
        problems, listed = paths.pessimism_problems(ordered, listing("cin to allset at R tt -1.44%: made up"))
        print(f"listed {listed}, problems {problems}")
        assert len(listed) == 1 and "cin->allset" in listed[0]
        assert len(problems) == 1 and "a[0]->cout" in problems[0] and "does not list a[0] to cout at R tt" in problems[0]
    problems, listed = paths.pessimism_problems(rows, {})
    assert len(problems) == 2 and listed == []

    # A name inside a longer one lists nothing
    rows = pessimism_rows(("in", "allset", 99.0), ("cin", "all", 99.0))
    problems, listed = paths.pessimism_problems(rows, listing("cin to allset at R tt -1.44%: made up"))
    assert len(problems) == 2 and listed == []


@pytest.mark.parametrize("miss", [("b[0]", "cout", 90.0, "R", "tt"), ("b[0]", "cout", 90.0, "SL", "ff"),
                                  ("cin", "allset", 80.0, "R", "tt")])
def test_made_up_miss_fails_with_the_committed_row(miss):
    problems, listed = paths.pessimism_problems(pessimism_rows(miss), committed(paths.PESSIMISM_ROW))
    print(f"{miss}: {problems}")
    assert len(problems) == 1 and listed == []


@pytest.mark.parametrize("order", [1, -1])
def test_miss_just_past_its_listed_figure_fails(order):
    rows = pessimism_rows(("b[0]", "cout", 99.7199, "R", "ss"), ("b[0]", "cout", 99.7201, "R", "ss"))[::order]
    problems, listed = paths.pessimism_problems(rows, listing("b[0] to cout at R ss -0.28%, L tt -0.5%: made up"))
    print(f"problems {problems}, listed {listed}")
    assert len(problems) == 1 and "(-0.2801%)" in problems[0] and "below the -0.28% that" in problems[0]
    assert len(listed) == 1 and "(-0.2799%)" in listed[0]


@pytest.mark.parametrize("place", [("R", "ff"), ("L", "ss"), ("SL", "ss")])
def test_miss_at_a_corner_not_listed_fails(place):
    rows = pessimism_rows(("b[0]", "cout", 99.9, *place))
    problems, listed = paths.pessimism_problems(rows, listing("b[0] to cout at R ss -0.28%, L tt -0.5%; cin to allset at SL tt -1%: made up"))
    print(problems)
    assert len(problems) == 1 and f"does not list b[0] to cout at {place[0]} {place[1]}" in problems[0] and listed == []


@pytest.mark.parametrize("text", ["b[0] to cout at R ss -0.28: made up", "b[0] to cout at R ss 0.28%: made up",
                                  "b[0] to cout at R ss -0.00%: made up", "b[0] to cout at X ss -0.28%: made up",
                                  "b[0] to cout at R typ -0.28%: made up", "b[0] to cout R ss -0.28%: made up",
                                  "b[0] to cout at R ss -0.28%", "b[0] to cout at R ss -0.28%:  ",
                                  "b[0] to cout at R ss -0.28%,L tt -0.5%: made up", "b[0] to cout at R ss -0.28%, R ss -0.3%: made up",
                                  "b[0] to cout at R ss -0.28%; : made up", "8 of 126 vectors below ngspice on cin to allset",
                                  "b[0]->cout at R ss -0.28%: made up"])
def test_garbled_pessimism_row_fails(text):
    with pytest.raises(PathError, match=paths.PESSIMISM_ROW) as error:
        listing(text)
    print(f"{text!r}: {error.value}")


def test_garbled_or_missing_pending_list_fails(tmp_path):
    garbled = tmp_path / "pending"
    garbled.write_bytes(b"ugrafit:unmet:unconditional-pessimism \xff below\n")
    with pytest.raises(PathError, match="not UTF-8"):
        paths.read_listings(garbled)
    with pytest.raises(PathError, match="does not exist"):
        paths.read_listings(tmp_path / "nowhere")
    garbled.write_text("ugrafit:unmet:unconditional-pessimism   1 vector on cin to allset: -0.2%\n")
    with pytest.raises(PathError, match="cannot read"):
        paths.read_listings(garbled)
    listed = tmp_path / "listed"
    listed.write_text("ugrafit:unmet:unconditional-pessimism   cin to allset at R ff -0.2%, L tt -0.31%: made up\n"
                      "ugrafit:unmet:path-coverage   NAND2xp33 at R tt: made up\n")
    assert paths.read_listings(listed) == {paths.PESSIMISM_ROW: {("cin to allset", "R", "ff"): -0.2, ("cin to allset", "L", "tt"): -0.31},
                                           paths.COVERAGE_ROW: {("NAND2xp33", "R", "tt"): None}}


def test_garbled_row_stops_the_check_before_any_run(tmp_path):
    garbled = tmp_path / "pending"
    garbled.write_text("ugrafit:unmet:path-coverage   NAND2xp33 at R: made up\n")
    with pytest.raises(PathError, match="path-coverage"):
        paths.run(tmp_path / "build", scope=[("R", "tt", 1, 1)], workers=1, work=tmp_path / "work", log=print, pending_list=garbled)
    assert not (tmp_path / "work").exists() and not (tmp_path / "build").exists()


# Cell kinds on no compared path

def made_up_coverage(*missing):
    """{(flavour, corner): (covered kinds, {kind: reason})} with the given (flavour, corner, kind) left out."""
    found = {}
    for flavour, corner, kind in missing:
        found.setdefault((flavour, corner), (["XOR2xp5"], {}))[1][kind] = "none of its 2 reported paths is sensitised"
    return found


def test_listed_uncovered_kind_passes_and_is_printed():
    listings = {paths.PESSIMISM_ROW: {}, paths.COVERAGE_ROW: listing("NAND2xp33 at R tt, SL ff: made up", paths.COVERAGE_ROW)}
    lines = []
    problems, listed = paths.listed_problems([], made_up_coverage(("R", "tt", "NAND2xp33"), ("SL", "ff", "NAND2xp33")), listings,
                                             lines.append)
    print("\n".join(lines))
    assert problems == [] and len(listed) == 2
    assert lines == [f"listed miss: {place}: no compared path passes through NAND2xp33, because none of its 2 reported paths "
                     "is sensitised" for place in ("R tt", "SL ff")]


@pytest.mark.parametrize("text", [None, "NAND2xp33 at R ss, L tt: made up", "NAND3xp33 at R tt: made up"])
def test_uncovered_kind_unlisted_or_listed_elsewhere_fails(text):
    listings = {paths.PESSIMISM_ROW: {}, paths.COVERAGE_ROW: listing(text, paths.COVERAGE_ROW)}
    lines = []
    problems, listed = paths.listed_problems([], made_up_coverage(("R", "tt", "NAND2xp33")), listings, lines.append)
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("R tt: no compared path passes through NAND2xp33")
    assert "does not list NAND2xp33 at R tt" in problems[0] and listed == [] and lines == []


def test_committed_coverage_row_lists_nand2_only():
    every = [(flavour, corner, "NAND2xp33") for flavour in paths.FLAVOURS for corner in paths.CORNERS]
    listings = {paths.PESSIMISM_ROW: {}, paths.COVERAGE_ROW: committed(paths.COVERAGE_ROW)}
    problems, listed = paths.listed_problems([], made_up_coverage(*every), listings)
    assert problems == [] and len(listed) == 9
    problems, _ = paths.listed_problems([], made_up_coverage(("R", "tt", "INVx1")), listings)
    assert len(problems) == 1 and "INVx1" in problems[0]


@pytest.mark.parametrize("text", ["NAND2xp33 at R tt -0.1%: made up", "NAND2xp33 at R: made up", "NAND2xp33 R tt: made up",
                                  "NAND2xp33 at R tt", "NAND2xp33 at R tt, R tt: made up", "NAND2xp33, NAND3xp33 at R tt: made up"])
def test_garbled_coverage_row_fails(text):
    with pytest.raises(PathError, match=paths.COVERAGE_ROW) as error:
        listing(text, paths.COVERAGE_ROW)
    print(f"{text!r}: {error.value}")


# Misses of the build

def build_rows():
    report = needed(BUILD / "reports" / "paths.csv")
    with report.open(newline="") as handle:
        return list(csv.DictReader(handle))


def test_every_miss_of_the_build_is_named_on_the_pending_list():
    problems, listed = paths.pessimism_problems(build_rows(), committed(paths.PESSIMISM_ROW))
    print(f"{len(listed)} listed misses, {len(problems)} unlisted")
    for line in listed + problems:
        print(f"  {line}")
    assert problems == []


def test_every_uncovered_kind_of_the_build_is_on_the_pending_list():
    rows = build_rows()
    coverage = {}
    for flavour, corner in dict.fromkeys((row["flavour"], row["corner"]) for row in rows):
        design = sensitise.Design(needed(BUILD / "design" / flavour / f"{paths.TOP}.v"), paths.TOP, CATALOGUE)
        covered = {paths.kind_of(cell) for row in rows if (row["flavour"], row["corner"], row["status"]) == (flavour, corner, "compared")
                   for cell in row["cells"].split()}
        coverage[flavour, corner] = (sorted(covered), {kind: "it is on no compared row of paths.csv"
                                                       for kind in sorted({paths.kind_of(cell) for cell in design.cells} - covered)})
    problems, listed = paths.coverage_problems(coverage, committed(paths.COVERAGE_ROW))
    print("\n".join(listed + problems))
    assert len(coverage) == 9 and problems == []



# Path selection on made-up paths

def made_up_path(end, kinds, delay, start="a"):
    """A path through one made-up instance of each kind, named after its end and delay so that every path is distinct."""
    stages = tuple(paths.Stage(f"{end}_{delay:g}_{number}", f"{kind}_ASAP7_75t_R", "A", "Y", "rise", "fall", delay / len(kinds), 20.0, 1.0)
                   for number, kind in enumerate(kinds))
    return paths.TimedPath(start, "rise", end, "fall", stages, delay, 0.0)


def picked_names(picked):
    return [(timed.end, timed.delay, reason) for timed, reason in picked]


def test_selection_covers_every_kind_that_a_path_reaches():
    found = [made_up_path("s3", ["XOR2xp5"], 120.0), made_up_path("s2", ["INVx1", "XOR2xp5"], 90.0),
             made_up_path("s1", ["NOR2xp33"], 80.0), made_up_path("gt", ["INVx1", "NOR2xp33", "AOI22xp33"], 50.0),
             made_up_path("allset", ["NAND3xp33"], 20.0), made_up_path("s0", ["XOR2xp5"], 70.0)]
    kinds = {"XOR2xp5", "INVx1", "NOR2xp33", "AOI22xp33", "NAND3xp33"}
    sensitised = {timed.key for timed in found}

    # Four paths cover the five kinds only if the NOR2xp33 path to s1 is passed over for the one to gt
    picked, passed, uncovered = paths.cover_paths(found, sensitised, 4, kinds)
    print(picked_names(picked), uncovered)
    assert picked_names(picked) == [("s3", 120.0, "longest"), ("s2", 90.0, "adds INVx1"), ("gt", 50.0, "adds AOI22xp33, NOR2xp33"),
                                    ("allset", 20.0, "adds NAND3xp33")]
    assert passed == [] and uncovered == {}

    # Take the path to s1 once the budget leaves room for it, and spend the rest on the other outputs
    picked, _, uncovered = paths.cover_paths(found, sensitised, 6, kinds)
    print(picked_names(picked))
    assert picked_names(picked) == [("s3", 120.0, "longest"), ("s2", 90.0, "adds INVx1"), ("s1", 80.0, "adds NOR2xp33"),
                                    ("gt", 50.0, "adds AOI22xp33"), ("allset", 20.0, "adds NAND3xp33"), ("s0", 70.0, "longest to s0")]
    assert uncovered == {}


@pytest.mark.parametrize("order", [1, -1])
def test_longer_of_two_paths_through_a_new_kind_is_taken(order):
    found = [made_up_path("s3", ["XOR2xp5"], 120.0), made_up_path("gt", ["AOI22xp33"], 40.0), made_up_path("gt", ["AOI22xp33"], 60.0)]
    picked, _, _ = paths.cover_paths(found[::order], {timed.key for timed in found}, 2, {"XOR2xp5", "AOI22xp33"})
    print(f"order {order}: {picked_names(picked)}")
    assert picked_names(picked) == [("s3", 120.0, "longest"), ("gt", 60.0, "adds AOI22xp33")]


@pytest.mark.parametrize("budget", [0, 1, 2])
def test_selection_stops_at_the_budget(budget):
    found = [made_up_path(f"s{number}", [kind], 100.0 - 10 * number)
             for number, kind in enumerate(["XOR2xp5", "INVx1", "NOR2xp33", "NAND3xp33"])]
    kinds = {"XOR2xp5", "INVx1", "NOR2xp33", "NAND3xp33"}
    picked, _, uncovered = paths.cover_paths(found, {timed.key for timed in found}, budget, kinds)
    print(f"budget {budget}: {picked_names(picked)}, {uncovered}")
    assert len(picked) == budget
    assert set(uncovered) == kinds - {kind for timed, _ in picked for kind in paths.path_kinds(timed)}
    assert all(reason == f"none of its sensitised paths fits in the budget of {budget}" for reason in uncovered.values())


def test_kind_that_no_sensitised_path_reaches_is_named(tmp_path):
    found = [made_up_path("s3", ["XOR2xp5"], 120.0), made_up_path("cout", ["NAND2xp33", "OAI21xp5"], 50.0),
             made_up_path("cout", ["OAI21xp5"], 40.0)]
    kinds = {"XOR2xp5", "NAND2xp33", "OAI21xp5", "AOI22xp33"}
    picked, passed, uncovered = paths.cover_paths(found, {found[0].key, found[2].key}, 5, kinds)
    print(picked_names(picked), [timed.name for timed in passed], uncovered)
    assert picked_names(picked) == [("s3", 120.0, "longest"), ("cout", 40.0, "adds OAI21xp5")]
    assert passed == [found[1]]
    assert uncovered == {"NAND2xp33": "none of its 1 reported paths is sensitised", "AOI22xp33": "no reported path passes through it"}

    # Name both kinds in the summary
    coverage = {("R", "tt"): (["OAI21xp5", "XOR2xp5"], uncovered)}
    paths.write_summary(tmp_path, made_up_rows(), [], [("adder4", "R", "tt", 5, 4, 12.0)], 12.0, 2, coverage)
    text = (tmp_path / "paths.md").read_text()
    assert "| R | tt | OAI21xp5, XOR2xp5 | AOI22xp33 (no reported path passes through it); " \
           "NAND2xp33 (none of its 1 reported paths is sensitised) |" in text
    assert "| 2 of 4 |" in text


def test_dropped_path_gives_way_to_the_next_through_its_kind():
    found = [made_up_path("s3", ["XOR2xp5"], 120.0), made_up_path("gt", ["AOI22xp33"], 60.0), made_up_path("gt", ["AOI22xp33"], 40.0)]
    kinds, sensitised = {"XOR2xp5", "AOI22xp33"}, {timed.key for timed in found}
    picked, passed, uncovered = paths.cover_paths(found, sensitised, 5, kinds, {found[1].key})
    print(picked_names(picked), uncovered)
    assert picked_names(picked) == [("s3", 120.0, "longest"), ("gt", 40.0, "adds AOI22xp33")] and passed == []

    # Name the kind once every sensitised path through it is dropped
    picked, passed, uncovered = paths.cover_paths(found, sensitised, 5, kinds, {found[1].key, found[2].key})
    print(picked_names(picked), uncovered)
    assert picked_names(picked) == [("s3", 120.0, "longest")] and passed == []
    assert uncovered == {"AOI22xp33": "a side input moved in ngspice on each of its 2 sensitised paths"}


@pytest.mark.parametrize("reason, node, dropped", [("adds XOR2xp5", "n_b", True), ("adds XOR2xp5", "n_c", True),
                                                   ("longest", "n_b", False), ("adds XOR2xp5", "n_n1", False)])
def test_side_input_that_moves_drops_only_a_path_taken_for_its_kinds(reason, node, dropped):
    design, timed, vector = tiny(), tiny_path(), tiny_vector()
    message = f"tiny a b=1 c=1: side input {node} moves 85 mV from its level"
    answers = {"tiny a b=1 c=1": {"name": "tiny a b=1 c=1", "error": message}}
    found = paths.moving_sides(design, [(timed, [vector], 1, 1, reason)], [(timed, vector)],
                               [{"name": "tiny a b=1 c=1", "owners": [0]}], answers)
    print(f"{reason}, {node} moves: {found}")
    assert found == ([(timed, message)] if dropped else [])


@dataclasses.dataclass
class DesignOnly:
    design: object


def test_tiny_selection_passes_over_the_unsensitised_path():
    design, found = tiny(), paths.read_paths(CASES / "tiny_setup.rpt")
    groups = paths.read_groups((CASES / "edges_when.rpt").read_text(), "edges_when.rpt")
    groups["u4/A", "u4/Y"] = [{"condition": None, "disabled": None, "edges": {("rise", "fall"): (12.0, 12.0, True)}}]
    lines = []
    chosen, unsensitised, uncovered = paths.select_paths(DesignOnly(design), found, groups, 5, 4, lines.append, "tiny")
    print("\n".join(lines))
    assert [(timed.end, reason) for timed, *_, reason in chosen] == [("y", "longest")]
    assert [timed.end for timed in unsensitised] == ["z"] and uncovered == {}


# Reports of OpenSTA

def every_tiny_path():
    """A made-up path for every path of tiny.v, with the cell of each instance."""
    design = tiny()
    found = []
    for start, stages, end in sorted(design.pin_paths()):
        cells = [design.instances[instance][0] for instance, _ in stages]
        found.append(paths.TimedPath(start, "rise", end, "fall", tuple(
            paths.Stage(instance, cell, pin, "Y", "rise", "fall", 10.0, 20.0, 1.0) for (instance, pin), cell in zip(stages, cells)),
            10.0 * len(stages), 0.0))
    return design, found


def test_report_of_every_netlist_path_passes():
    design, found = every_tiny_path()
    print("\n".join(f"{timed.name} through {timed.through}" for timed in found))
    assert len(found) == 6
    paths.check_report(design, found, "made up")


@pytest.mark.parametrize("damage", ["short", "lacks a path", "other instance", "other cell"])
def test_report_that_misses_or_garbles_a_path_fails(damage):
    design, found = every_tiny_path()
    if damage == "short":
        found = paths.read_paths(CASES / "tiny_setup.rpt")
    elif damage == "lacks a path":
        found = found[1:]
    else:
        first = found[0].stages[0]
        changed = {"instance": "u9"} if damage == "other instance" else {"cell": "INVx2_ASAP7_75t_R"}
        stage = dataclasses.replace(first, **changed)
        found = [dataclasses.replace(found[0], stages=(stage,) + found[0].stages[1:])] + found[1:]
    with pytest.raises(PathError) as error:
        paths.check_report(design, found, "made up")
    print(f"{damage}: {error.value}")
    assert ("is not reported" if damage in ("short", "lacks a path") else "the netlist lacks") in str(error.value)


def test_report_paths_are_read_longest_first(tmp_path):
    found = paths.read_paths(CASES / "tiny_setup.rpt")
    timed = found[0]
    print(f"{timed.name}: {timed.delay} ps through {timed.through}")
    assert [item.end for item in found] == ["y", "z"]
    assert timed.delay == pytest.approx(50.5)
    assert [stage.delay for stage in timed.stages] == [10.0, 25.0, 15.5]
    assert [(stage.slew, stage.load) for stage in timed.stages] == [(20.0, 0.9), (12.0, 0.6), (30.0, 2.0)]
    blocks = (CASES / "tiny_setup.rpt").read_text().split("\n\n\n")
    (tmp_path / "swapped.rpt").write_text("\n\n\n".join(reversed(blocks[:2])))
    assert [item.end for item in paths.read_paths(tmp_path / "swapped.rpt")] == ["y", "z"]


@pytest.mark.parametrize("damage", ["unparsed", "no arrival", "empty", "missing", "other cell"])
def test_garbled_report_fails(tmp_path, damage):
    text = (CASES / "tiny_setup.rpt").read_text()
    target = tmp_path / "report.rpt"
    if damage == "unparsed":
        text = text.replace("0.6000   30.0000   25.0000   40.0000 ^ u2/Y", "0.6000   30.0000   25.0000   ^^ u2/Y")
    elif damage == "no arrival":
        text = text.replace("data arrival time", "arrival")
    elif damage == "empty":
        text = ""
    elif damage == "other cell":
        text = text.replace("^ u2/Y (XOR2xp5_ASAP7_75t_R)", "^ u3/Y (XOR2xp5_ASAP7_75t_R)")
    if damage != "missing":
        target.write_text(text)
    with pytest.raises(PathError):
        paths.read_paths(target)


def test_stage_timed_through_its_when_group_passes():
    design, timed, vector = tiny(), tiny_path(), tiny_vector()
    groups = paths.read_groups((CASES / "edges_when.rpt").read_text(), "edges_when.rpt")
    assert paths.when_problems(design, timed, vector, timed, groups) == []


def test_stage_timed_through_the_unconditional_group_fails():
    design, timed, vector = tiny(), tiny_path(), tiny_vector()
    groups = paths.read_groups((CASES / "edges_default.rpt").read_text(), "edges_default.rpt")
    problems = paths.when_problems(design, timed, vector, timed, groups)
    print(problems)
    assert problems and "u2 A->Y" in problems[0] and "unconditional" in problems[0]

    # the `when` group disabled too, so the unconditional group alone times the stage
    text = (CASES / "edges_default.rpt").read_text().replace("  Condition: B\n", "  Disabled by constant\n  Condition: B\n")
    problems = paths.when_problems(design, timed, vector, timed, paths.read_groups(text, "edited"))
    print(problems)
    assert problems and "timed through the unconditional group" in problems[0]


def test_stage_timed_through_another_state_or_delay_fails():
    design, timed = tiny(), tiny_path()
    groups = paths.read_groups((CASES / "edges_when.rpt").read_text(), "edges_when.rpt")
    other = sensitise.Vector("a", (("b", 1), ("c", 1)), ((), (("B", 0),), (("B", 1),)))
    assert "where the vector sets" in paths.when_problems(design, timed, other, timed, groups)[0]
    stages = (timed.stages[0], dataclasses.replace(timed.stages[1], delay=26.0), timed.stages[2])
    slower = dataclasses.replace(timed, stages=stages, delay=timed.delay + 1)
    assert "is not the enabled group's" in paths.when_problems(design, timed, tiny_vector(), slower, groups)[0]


def test_single_state_stage_disabled_as_a_cond_default_arc():
    design, timed, vector = tiny(), tiny_path(), tiny_vector()
    groups = paths.read_groups((CASES / "edges_blocked.rpt").read_text(), "edges_blocked.rpt")
    assert [stage.instance for stage in paths.blocked_defaults(design, timed, groups)] == ["u3"]
    problems = paths.when_problems(design, timed, vector, None, groups)
    print(problems)
    assert "u3 A->Y (cond_default)" in problems[0]


@pytest.mark.parametrize("line", ["  ^ -> v 23.0000", "  Condition: B+C", "B -> Y sequential", "  ^ -> v x:y"])
def test_garbled_edge_report_fails(line):
    text = (CASES / "edges_when.rpt").read_text().replace("  ^ -> v 23.0000:23.0000", line)
    with pytest.raises(PathError):
        paths.read_groups(text, "edited")


# Reports

def made_up_rows():
    rows = []
    cases = (("sum[3]", "MAJIxp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R", -2.0, 1.0), ("sum[2]", "XOR2xp5_ASAP7_75t_R", 3.0, 12.0),
             ("cout", "OAI21xp5_ASAP7_75t_R", -1.0, -0.5))
    for order, (end, cells, error, pessimism) in enumerate(cases):
        conditional = 100.0 * (1 + error / 100)
        rows.append({"design": "adder4", "flavour": "R", "corner": "tt", "path": order + 1, "start": "a", "start_edge": "rise", "end": end, "end_edge": "fall",
                     "through": "u1/A^Yv", "cells": cells, "vector": "b=1", "states": "u1:B", "status": "compared",
                     "sta_conditional_ps": f"{conditional:.4f}", "sta_unconditional_ps": f"{100.0 * (1 + pessimism / 100):.4f}",
                     "ngspice_ps": "100.0000", "error_pct": f"{error:.3f}", "pessimism_pct": f"{pessimism:.3f}", "cond_default_arcs": 0,
                     "sta_stages_ps": "", "ngspice_stages_ps": "", "ngspice_s": "3.00", "order": order})
    return rows


def test_summary_names_what_ran_and_what_did_not(tmp_path):
    rows = made_up_rows()
    coverage = {("R", "tt"): (["MAJIxp5", "OAI21xp5", "XOR2xp5"], {"INVx1": "none of its 2 reported paths is sensitised"})}
    paths.write_summary(tmp_path, rows, ["R tt path 3: made up"], [("adder4", "R", "tt", 5, 4, 12.0)], 12.0, 2, coverage, ["R tt: listed"])
    text = (tmp_path / "paths.md").read_text()
    print(text)
    assert "| adder4 | R | tt | 5 | 4 | 3 | 0 | 3 of 4 | +3.00 | -0.50 | 1 | 12 |" in text
    assert "Problems:\n- R tt path 3: made up\n\nListed misses:\n- R tt: listed\n" in text
    assert "These flavours and corners were not run: R ss, R ff, L tt, L ss, L ff, SL tt, SL ss, SL ff." in text
    assert "| R | tt | MAJIxp5, OAI21xp5, XOR2xp5 | INVx1 (none of its 2 reported paths is sensitised) |" in text
    assert "| R | tt | a rise to sum[2] fall | b=1 | 103.0000 | 112.0000 | 100.0000 | 3.000 | 12.000 |" in text
    assert (tmp_path / "paths.png").stat().st_size > 0 and len((tmp_path / "paths.csv").read_text().splitlines()) == 4


def test_summary_keeps_each_design_apart(tmp_path):
    rows = made_up_rows()
    chain = {**rows[0], "design": "inv8_chains", "end": "nor_out", "error_pct": "-12.000", "pessimism_pct": "-12.000", "order": 3}
    coverage = {("R", "tt"): (["MAJIxp5", "OAI21xp5", "XOR2xp5"], {})}
    timings = [("adder4", "R", "tt", 5, 4, 12.0), ("inv8_chains", "R", "tt", 0, 4, 2.0)]
    problems = ["R tt path 3: made up", "R tt inv8_chains path 1: made up", "R tt inv8_chains: made up"]
    paths.write_summary(tmp_path, rows + [chain], problems, timings, 14.0, 2, coverage)
    text = (tmp_path / "paths.md").read_text()
    print(text)
    assert "| adder4 | R | tt | 5 | 4 | 3 | 0 | 3 of 3 | +3.00 | -0.50 | 1 | 12 |" in text
    assert "| inv8_chains | R | tt | 0 | 4 | 1 | 0 | - | -12.00 | -12.00 | 2 | 2 |" in text


def test_histogram_without_a_compared_path_fails(tmp_path):
    rows = [{**row, "status": "failed"} for row in made_up_rows()]
    with pytest.raises(PathError):
        paths.draw_histogram(tmp_path / "paths.png", rows)


def test_unknown_corner_or_flavour_fails(tmp_path):
    with pytest.raises(UgrafitError, match="nokit"):
        paths.prepare(BUILD, "R", "nokit")
    with pytest.raises(PathError, match="does not exist"):
        paths.prepare(tmp_path, "R", "tt")


# The adder of the build

@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    for name in ("lib/tt", "design/R/adder4.v", "design/R/tt/adder4_setup.rpt"):
        needed(BUILD / name)
    context = paths.prepare(BUILD, "R", "tt")
    folder = tmp_path_factory.mktemp("sessions")
    reported, groups = paths.base_session(context, folder)
    return context, reported, groups, folder


def test_adder_selection_covers_every_kind_but_nand2(adder):
    context, reported, groups, _ = adder
    paths.check_report(context.design, reported, "adder R tt")
    lines = []
    chosen, _, uncovered = paths.select_paths(context, reported, groups, paths.PATHS, paths.VECTORS, lines.append, "R tt")
    print("\n".join(lines))
    covered = {kind for timed, *_ in chosen for kind in paths.path_kinds(timed)}
    assert len(chosen) == paths.PATHS and chosen[0][0] == reported[0]
    assert covered == {paths.kind_of(cell) for cell in context.design.cells} - {"NAND2xp33"}

    # The one NAND2xp33 feeds OAI21xp5 B, whose side input A1 follows both inputs of the NAND2xp33
    assert list(uncovered) == ["NAND2xp33"] and uncovered["NAND2xp33"].startswith("none of its")


def sum_bit_case(context, reported, groups):
    """The longest path to a sum bit through an XOR2xp5 whose `when` group on its edges is faster than its unconditional group.

    The side state of an XOR2xp5 follows from its edges, while its unconditional table holds the slower state of
    the same output edge.
    """
    for timed in reported:
        last = timed.stages[-1]
        if not timed.end.startswith("sum") or not last.cell.startswith("XOR2xp5"):
            continue
        edge = (last.input_edge, last.output_edge)
        delays = {group["condition"] is None: group["edges"][edge][1] for group in paths.stage_groups(groups, last) if edge in group["edges"]}
        found = sensitise.sensitising_vectors(context.design, timed, paths.worst_states(groups, timed))
        if found and delays[True] - delays[False] > 1.0:
            return timed, sensitise.choose_vectors(found, 1)[0]
    pytest.fail("no sum-bit path through an XOR2xp5 has a `when` group faster than its unconditional group")


def test_sum_bit_path_unconditional_above_conditional(adder):
    context, reported, groups, folder = adder
    timed, vector = sum_bit_case(context, reported, groups)
    conditional, edges = paths.vector_session(context, timed, vector, folder, "sum_bit")
    problems = paths.when_problems(context.design, timed, vector, conditional, edges)
    print(f"{timed.name} through {timed.through} with {vector.text}: conditional {conditional.delay:.4f} ps, "
          f"unconditional {timed.delay:.4f} ps, {problems}")
    assert problems == []
    assert timed.delay - conditional.delay > 1.0

    # Second opinion: the XOR2xp5 stage from its `when` table by hand at the slew and load OpenSTA reports
    stage = conditional.stages[-1]
    library = BUILD / "lib" / "tt" / f"{stage.cell}.lib"
    cell = one(read_liberty(library).find("library")[0].find("cell", stage.cell), stage.cell)
    pin = one(cell.find("pin", stage.output), stage.output)
    wanted = "(" + " * ".join(name if level else f"!{name}" for name, level in vector.states[-1]) + ")"
    timing = one([group for group in pin.find("timing") if group.simple.get("related_pin") == stage.input
                  and group.simple.get("when") == wanted], f"when {wanted}")
    table = one(timing.find(f"cell_{stage.output_edge}"), "delay table")
    by_hand = bilinear(numbers(table.complex["index_1"][0]), numbers(table.complex["index_2"][0]),
                       [numbers(row) for row in table.complex["values"]], stage.slew, stage.load)
    print(f"{stage.instance} when {wanted}: {stage.slew} ps, {stage.load} fF, by hand {by_hand:.4f} ps, OpenSTA {stage.delay:.4f} ps")
    assert by_hand == pytest.approx(stage.delay, abs=0.002)


def test_default_arcs_change_nothing_once_every_side_input_is_set(adder):
    context, reported, groups, folder = adder
    timed, vector = sum_bit_case(context, reported, groups)
    found = {}
    for default in (False, True):
        conditional, edges = paths.vector_session(context, timed, vector, folder, f"set_{default}", cond_default=default)
        found[default] = (conditional.delay, paths.when_problems(context.design, timed, vector, conditional, edges))
        print(f"default arcs {'enabled' if default else 'disabled'}: {found[default]}")
    assert found[False] == found[True] and found[False][1] == []


def opened(context, timed, vector, stage):
    """The vector without the inputs that set the side inputs of one stage, so OpenSTA cannot tell its side state."""
    instance = timed.stages[stage].instance
    nets = [context.design.instances[instance][1][pin] for pin, _ in vector.states[stage]]
    levels = dict(vector.levels)
    cone = sorted(port for port in levels
                  if any(context.design.values({**levels, port: None, vector.toggled: 0})[net] is None for net in nets))
    return cone, sensitise.Vector(vector.toggled, tuple(item for item in vector.levels if item[0] not in cone), vector.states)


@pytest.mark.parametrize("stage, default", [(-1, True), (0, False), (0, True)])
def test_stage_with_its_side_state_open_fails(adder, stage, default):
    context, reported, groups, folder = adder
    timed, vector = sum_bit_case(context, reported, groups)
    cone, open_vector = opened(context, timed, vector, stage)
    conditional, edges = paths.vector_session(context, timed, open_vector, folder, f"open_{stage}_{default}", cond_default=default)
    problems = paths.when_problems(context.design, timed, vector, conditional, edges)
    print(f"{cone} left open, default arcs {'enabled' if default else 'disabled'}: "
          f"{conditional.delay if conditional else None} ps, {problems}")
    assert any(problem.startswith(timed.stages[stage].instance + " ") for problem in problems)


def test_adder_vector_that_does_not_sensitise_fails(adder):
    context, reported, _, _ = adder
    timed = reported[0]
    good = sensitise.sensitising_vectors(context.design, timed)[0]
    print(f"{timed.name} through {timed.through}: {good.text} sensitises it")
    first = timed.stages[0]
    side, level = good.states[0][0]
    net = context.design.instances[first.instance][1][side]
    flipped = tuple((port, 1 - value if port == net else value) for port, value in good.levels)
    with pytest.raises(PathError):
        sensitise.sensitisation(context.design, timed, flipped)


def test_path_total_is_the_sum_of_its_stages():
    report = needed(BUILD / "design" / "R" / "tt" / "adder4_setup.rpt")
    block = report.read_text().split("Startpoint: ")[1]
    delays, times = [], []
    for line in block.splitlines():
        found = re.match(r"^\s*(?:-?[\d.]+\s+)*?(-?[\d.]+)\s+(-?[\d.]+) [\^v] \S+ \((?!in\))", line)
        if found:
            delays.append(float(found.group(1)))
            times.append(float(found.group(2)))
        if "data arrival time" in line:
            break
    start = float(re.search(r"^\s*\S+\s+\S+\s+(\S+)\s+(\S+) [\^v] \S+ \(in\)", block, re.M).group(2))
    timed = paths.read_paths(report)[0]
    print(f"{timed.name}: stages {delays}, sum {sum(delays):.4f} ps, path {times[-1] - start:.4f} ps, read {timed.delay:.4f} ps")
    assert sum(delays) == pytest.approx(times[-1] - start, abs=0.5e-4 * len(delays) + 1e-9)
    assert sum(delays) == pytest.approx(timed.delay, abs=0.5e-4 * len(delays) + 1e-9)


def test_stage_delay_by_hand_from_its_table():
    report = needed(BUILD / "design" / "R" / "tt" / "adder4_setup.rpt")
    stage = paths.read_paths(report)[0].stages[-1]
    library = needed(BUILD / "lib" / "tt" / f"{stage.cell}.lib")
    by_hand = bilinear(*liberty_table(library, stage.cell, f"{stage.input}->{stage.output}", f"cell_{stage.output_edge}"),
                       stage.slew, stage.load)
    print(f"{stage.instance} {stage.cell} {stage.input}->{stage.output} {stage.output_edge}: {stage.slew} ps, {stage.load} fF, "
          f"by hand {by_hand:.4f} ps, OpenSTA {stage.delay:.4f} ps")
    assert by_hand == pytest.approx(stage.delay, abs=0.002)


# One whole-netlist run

@pytest.fixture(scope="module")
def worst_run(tmp_path_factory):
    needed(BUILD / "design" / "R" / "adder4.v")
    folder = tmp_path_factory.mktemp("paths")
    pool = arcrun.pool(1, folder / "work")
    try:
        rows, problems, _ = paths.check(BUILD, "R", "tt", paths=1, vectors=1, workers=1, out=folder, pool=pool)
        row = one([row for row in rows if row["status"] == "compared"], "compared row")
        stage = paths.read_paths(folder / "paths" / "path1_vector1.rpt")[0].stages[0]
        cell = CATALOGUE[stage.cell]
        states = dict(item.split(":") for item in row["states"].split())
        levels = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in states.get(stage.instance, "").split("*") if term}
        spec = next(spec for spec in setup.prepare(cell, corners.load_corners(ROOT / "corners.toml", ["tt"])["tt"]).specs
                    if spec.input == stage.input and dict(spec.levels) == levels)
        (result,), _ = pool.apply(arcrun.run_points, (spec, [(stage.slew, stage.load)]))
    finally:
        pool.close()
        pool.join()
    return row, problems, stage, result


def test_worst_path_within_the_bound(worst_run):
    row, problems, _, _ = worst_run
    print(f"{row['start']} {row['start_edge']} to {row['end']} {row['end_edge']} with {row['vector']}: OpenSTA "
          f"{row['sta_conditional_ps']} ps, unconditional {row['sta_unconditional_ps']} ps, ngspice {row['ngspice_ps']} ps, "
          f"error {row['error_pct']}%")
    assert abs(float(row["error_pct"])) <= paths.LIMIT_PCT


def test_worst_path_pessimism_not_negative_unless_listed(worst_run):
    row, problems, _, _ = worst_run
    found, listed = paths.pessimism_problems([row], paths.read_listings()[paths.PESSIMISM_ROW])
    print(f"pessimism {row['pessimism_pct']}%, problems {problems}, listed {listed}")
    assert found == [] and problems == []


def test_first_stage_against_an_arc_run(worst_run):
    row, _, stage, result = worst_run
    in_path = float(row["ngspice_stages_ps"].split()[0])
    alone = result.delay[stage.output_edge]
    print(f"{stage.instance} {stage.cell} {stage.input}->{stage.output} {stage.output_edge}: in the netlist {in_path:.2f} ps, "
          f"alone at {stage.slew} ps and {stage.load} fF {alone:.2f} ps")
    assert in_path == pytest.approx(alone, rel=0.05)


# Fixed cases

CASE_FILE = """inputs = ["a", "b", "c"]

[[case]]
path = "a rise to y fall"
through = ["u1/A", "u2/A", "u3/A"]
vector = "x 1 1"
"""


def write_cases(folder, text):
    path = folder / "cases.toml"
    path.write_text(text)
    return path


def test_fixed_case_is_timed_with_its_vector(tmp_path):
    design, found = tiny(), paths.read_paths(CASES / "tiny_setup.rpt")
    cases = paths.read_cases(write_cases(tmp_path, CASE_FILE))
    fixed, problems = paths.fixed_paths(design, found, cases)
    print([(timed.name, vector.text) for timed, vector in fixed], problems)
    assert problems == [] and len(fixed) == 1
    timed, vector = fixed[0]
    assert timed.end == "y" and vector == tiny_vector()


@pytest.mark.parametrize("change, reason", [(("u2/A", "u2/B"), "not a reported path"), (("x 1 1", "x 0 1"), "not rise"),
                                            (("a rise to y fall", "a fall to y rise"), "not a reported path")])
def test_fixed_case_off_the_netlist_or_its_vector_fails(tmp_path, change, reason):
    design, found = tiny(), paths.read_paths(CASES / "tiny_setup.rpt")
    cases = paths.read_cases(write_cases(tmp_path, CASE_FILE.replace(*change)))
    fixed, problems = paths.fixed_paths(design, found, cases)
    print(problems)
    assert fixed == [] and len(problems) == 1 and reason in problems[0]


def test_fixed_case_that_sets_other_inputs_fails(tmp_path):
    design, found = tiny(), paths.read_paths(CASES / "tiny_setup.rpt")
    text = CASE_FILE.replace('["a", "b", "c"]', '["a", "b", "d"]')
    fixed, problems = paths.fixed_paths(design, found, paths.read_cases(write_cases(tmp_path, text)))
    print(problems)
    assert fixed == [] and "does not set exactly the inputs" in problems[0]


@pytest.mark.parametrize("damage", [("x 1 1", "x 1"), ("x 1 1", "1 1 1"), ("x 1 1", "x x 1"), ("x 1 1", "x 2 1"), ("x 1 1", "1 x 1"),
                                    ('"u1/A", ', '"u1", '), ("through", "across"), ('path = "a rise to y fall"', 'path = "a to y"'),
                                    ('inputs = ["a", "b", "c"]', 'inputs = "abc"'), ("[[case]]", "[[case]"),
                                    ('vector = "x 1 1"', 'vector = "x 1 1"\nnote = "extra"')])
def test_garbled_case_file_fails(tmp_path, damage):
    with pytest.raises(PathError):
        paths.read_cases(write_cases(tmp_path, CASE_FILE.replace(*damage)))


def test_missing_or_empty_case_file_fails(tmp_path):
    with pytest.raises(PathError, match="does not exist"):
        paths.read_cases(tmp_path / "none.toml")
    with pytest.raises(PathError, match="holds no case"):
        paths.read_cases(write_cases(tmp_path, 'inputs = ["a"]\n'))


def test_garbled_case_file_stops_the_check_before_any_run(tmp_path):
    garbled = write_cases(tmp_path, CASE_FILE.replace("x 1 1", "x 1"))
    with pytest.raises(PathError, match="vector"):
        paths.run(tmp_path / "build", scope=[("R", "tt", 1, 1)], workers=1, work=tmp_path / "work", log=print,
                  benches=[paths.ADDER4, dataclasses.replace(paths.CHAINS, cases=garbled)])


@pytest.mark.parametrize("bench, count", [(paths.ADDER4, 5), (paths.CHAINS, 4)])
def test_committed_cases_are_sensitised_paths_of_every_flavour(tmp_path, bench, count):
    cases = paths.read_cases(bench.cases)
    assert len(cases) == count
    for flavour in paths.FLAVOURS:
        if bench.source is None:
            needed(BUILD / "design" / flavour / "adder4.v")
        context = paths.prepare(BUILD, flavour, "tt", bench)
        reported, _ = paths.base_session(context, tmp_path / flavour)
        fixed, problems = paths.fixed_paths(context.design, reported, cases)
        print(f"{flavour}: {[(timed.name, vector.text) for timed, vector in fixed]}, {problems}")
        assert problems == [] and len(fixed) == len(cases)


def test_chain_netlist_is_written_with_each_flavour(tmp_path):
    source = paths.CHAINS.source.read_text()
    for flavour in paths.FLAVOURS:
        text = paths.flavour_netlist(paths.CHAINS.source, flavour, tmp_path / f"{flavour}.v").read_text()
        cells = re.findall(r"^\s*(\w+) \w+ \(\.", text, re.M)
        print(flavour, cells)
        assert len(cells) == 8 and all(cell.endswith(f"_ASAP7_75t_{flavour}") for cell in cells)
        assert text.count("\n") == source.count("\n")


def test_chain_netlist_of_another_flavour_or_missing_fails(tmp_path):
    other = tmp_path / "other.v"
    other.write_text(paths.CHAINS.source.read_text().replace("INVx8_ASAP7_75t_R nor_load", "INVx8_ASAP7_75t_L nor_load"))
    with pytest.raises(PathError, match="flavour R"):
        paths.flavour_netlist(other, "SL", tmp_path / "SL.v")
    with pytest.raises(PathError, match="does not exist"):
        paths.flavour_netlist(tmp_path / "none.v", "SL", tmp_path / "SL.v")


def test_miss_of_another_design_names_it():
    row = {**made_up_rows()[2], "design": "inv8_chains", "start": "nor_in", "end": "nor_out"}
    problems, _ = paths.pessimism_problems([row, made_up_rows()[2]], {})
    print(problems)
    assert problems[0].startswith("R tt inv8_chains path 3 nor_in->nor_out") and problems[1].startswith("R tt path 3 a->cout")


def test_kind_of_the_chains_on_no_compared_case_fails():
    coverage = {("inv8_chains", "R", "tt"): (["INVx1", "INVx8", "NAND3xp33"], {"NOR2xp33": "no vector of its selected paths was compared"}),
                ("inv8_chains", "L", "tt"): (["INVx1", "INVx8", "NAND3xp33", "NOR2xp33"], {})}
    problems = paths.case_coverage_problems(coverage)
    print(problems)
    assert problems == ["R tt inv8_chains: no compared case passes through NOR2xp33, because no vector of its selected paths was compared"]
