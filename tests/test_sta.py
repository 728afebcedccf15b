# OpenSTA reports, delay file edits and the read-back comparison

import pytest

from ugrafit.flow import sta
from ugrafit.flow.sdf import read_sdf

# An XOR2xp5 arc as report_edges prints it, its unconditional group last with both input edges
EDGES = """=== u1/A u1/Y
A -> Y combinational
  Condition: B
  ^ -> v 16.9405:16.9405
  v -> ^ 20.3895:20.3895
A -> Y combinational
  Condition: !B
  ^ -> ^ 29.6593:29.6593
  v -> v 24.1507:24.1507
A -> Y combinational
  v -> v 24.1507:24.1507
  ^ -> v 24.7968:24.7968
  ^ -> ^ 29.6593:29.6593
  v -> ^ 28.8485:28.8485
=== u2/A u2/Y
A -> Y combinational
  ^ -> v 12.4733:12.4733
  v -> ^ 13.8452:13.8452
"""

LOOKUP = """=== u2/A u2/Y
Library: ugrafit_INVx1_ASAP7_75t_R_tt
Cell: INVx1_ASAP7_75t_R
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.0000 V = 0.7000 T = 25.0000
------- input_net_transition = {slew}
|       total_output_net_capacitance = {load}
|        0.2000     0.7200
v      --------------------
1.0000 | 12.1228     16.5395
20.0000 | 14.3711     18.9060
Table value = 16.9405
PVT scale factor = 1.0000
Delay = 16.9405
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DIVIDER /)
 (TIMESCALE {timescale})
 (CELL
  (CELLTYPE "XOR2xp5_ASAP7_75t_R")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (20.3895::20.3895) (16.9405::16.9405)))
    (COND B == 1'b0
     (IOPATH A Y (29.6593::29.6593) (24.1507::24.1507)))
    (IOPATH A Y ({rise}::{rise}) (24.7968::24.7968))
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (13.8452::13.8452) (12.4733::12.4733))
   )
  )
 )
)
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def delay_file(tmp_path, rise="29.6593", timescale="1ps"):
    return read_sdf(written(tmp_path, "top.sdf", SDF.format(rise=rise, timescale=timescale)))


# Edge reports

def test_read_edges(tmp_path):
    found = sta.read_edges(written(tmp_path, "edges.rpt", EDGES))
    groups = found["u1/A", "u1/Y"]
    print(groups)
    assert [group["condition"] for group in groups] == [{"B": 1}, {"B": 0}, None]
    assert groups[2]["edges"]["rise", "rise"] == (29.6593, 29.6593)
    assert len(groups[2]["edges"]) == 4 and len(found["u2/A", "u2/Y"][0]["edges"]) == 2


@pytest.mark.parametrize("text, message", [
    (EDGES.replace("  v -> ^ 13.8452:13.8452", "  v -> ^ 13.8452"), "unparsed line"),
    (EDGES.replace("  ^ -> v 12.4733:12.4733\n  v -> ^ 13.8452:13.8452\n", ""), "no edges reported for u2/A to u2/Y"),
    ("A -> Y combinational\n", "comes before any arc"),
    ("", "reports no arc"),
    (EDGES + "=== u1/A u1/Y\nA -> Y combinational\n  ^ -> v 1.0:1.0\n", "reported twice"),
    (EDGES.replace("Condition: B", "Condition: B+C"), "not a product of pins"),
])
def test_garbled_edges_fail(tmp_path, text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.read_edges(written(tmp_path, "edges.rpt", text))


def test_missing_edges_fail(tmp_path):
    with pytest.raises(sta.StaError, match="does not exist"):
        sta.read_edges(tmp_path / "nowhere.rpt")


def test_conditions_in_both_forms():
    assert sta.when_levels("(A2*B1)*!B2") == {"A2": 1, "B1": 1, "B2": 0}
    assert sta.sdf_levels("A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0") == {"A2": 1, "B1": 1, "B2": 0}
    with pytest.raises(sta.StaError):
        sta.sdf_levels("~B")


# Table range

@pytest.mark.parametrize("slew, load, problem", [
    (1.0, 0.2, None), (20.0, 0.72, None), (0.9999, 0.5, "slew 0.9999 ps is below the table's 1 ps"),
    (10.0, 0.1999, "load 0.1999 fF is below the table's 0.2 fF"), (20.0002, 0.5, "slew 20.0002 ps is above the table's 20 ps"),
    (10.0, 0.7202, "load 0.7202 fF is above the table's 0.72 fF"),
])
def test_lookup_just_inside_and_just_past_each_end(tmp_path, slew, load, problem):
    lookups = sta.read_lookups(written(tmp_path, "dcalc.rpt", LOOKUP.format(slew=slew, load=load)))
    assert len(lookups) == 1 and lookups[0]["slews"] == [1.0, 20.0] and lookups[0]["loads"] == [0.2, 0.72]
    problems = sta.range_problems(lookups)
    print(slew, load, problems)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_lookup_report_garbled_or_empty_fails(tmp_path):
    with pytest.raises(sta.StaError, match="unparsed table lookup"):
        sta.read_lookups(written(tmp_path, "dcalc.rpt", LOOKUP.format(slew=10, load=0.5).replace("1.0000 | 12.1228", "1.0000 12.1228")))
    with pytest.raises(sta.StaError, match="no table lookup"):
        sta.read_lookups(written(tmp_path, "empty.rpt", "=== u2/A u2/Y\n"))
    with pytest.raises(sta.StaError, match="does not exist"):
        sta.read_lookups(tmp_path / "nowhere.rpt")


def test_check_types_report(tmp_path):
    assert sta.check_types_problems(written(tmp_path, "range.rpt", "")) == []
    problems = sta.check_types_problems(written(tmp_path, "range.rpt", "max slew\n\nPin  Limit  Slew  Slack\nu2/Y 320 330 -10 (VIOLATED)\n"))
    assert any("VIOLATED" in problem for problem in problems)
    with pytest.raises(sta.StaError):
        sta.check_types_problems(tmp_path / "nowhere.rpt")


def test_annotation_report(tmp_path):
    table = "Delay type   Total   Annotated   Annotated\n----\ncell arcs  {0}  {1}  {2}\n"
    assert sta.annotated_problems(written(tmp_path, "a.rpt", table.format(156, 156, 0))) == []
    assert sta.annotated_problems(written(tmp_path, "a.rpt", table.format(156, 155, 1))) == ["a.rpt: 1 of 156 cell arcs not annotated"]
    assert sta.annotated_problems(written(tmp_path, "a.rpt", table.format(0, 0, 0))) == ["a.rpt: no cell arc in the design"]
    with pytest.raises(sta.StaError, match="no line for cell arcs"):
        sta.annotated_problems(written(tmp_path, "a.rpt", "Delay type Total\n"))


# Delay file edits

def test_unconditional_entry_goes_ahead_of_its_conditions():
    text = SDF.format(rise="28.8485", timescale="1ps")
    moved = sta.unconditional_first(text)
    lines = [line.strip() for line in moved.splitlines()]
    at = lines.index("(IOPATH A Y (28.8485::28.8485) (24.7968::24.7968))")
    assert at < lines.index("(COND B == 1'b1")
    assert sorted(moved.splitlines()) == sorted(text.splitlines())
    assert sta.unconditional_first(moved) == moved


def test_unconditional_first_refuses_a_cut_file():
    text = SDF.format(rise="28.8485", timescale="1ps")
    with pytest.raises(sta.StaError):
        sta.unconditional_first(text[:text.index("(COND B == 1'b0") + len("(COND B == 1'b0")])


# Raising the non_unate entry

def test_raise_to_the_larger_input_edge(tmp_path):
    edges = sta.read_edges(written(tmp_path, "edges.rpt", EDGES))
    found = sta.raises(sta.iopaths(delay_file(tmp_path, rise="28.8485")), edges)
    print(found)
    assert found == [{"instance": "u1", "from": "A", "to": "Y", "edge": "rise", "old_ps": 28.8485, "new_ps": 29.6593}]
    assert sta.raises(sta.iopaths(delay_file(tmp_path, rise="29.6593")), edges) == []


def test_raise_takes_the_larger_in_both_orders(tmp_path):
    swapped = EDGES.replace("  ^ -> ^ 29.6593:29.6593\n  v -> ^ 28.8485:28.8485", "  v -> ^ 28.8485:28.8485\n  ^ -> ^ 29.6593:29.6593")
    assert swapped != EDGES
    for text in (EDGES, swapped):
        group = sta.read_edges(written(tmp_path, "edges.rpt", text))["u1/A", "u1/Y"][2]
        assert sta.larger_edges(group)["rise"] == ("rise", (29.6593, 29.6593))
        assert sta.larger_edges(group)["fall"] == ("rise", (24.7968, 24.7968))


# Read-back

def readback(tmp_path, rise="29.6593", timescale="1ps", annotated=EDGES):
    entries = sta.iopaths(delay_file(tmp_path, rise, timescale))
    before = sta.read_edges(written(tmp_path, "edges.rpt", EDGES))
    after = sta.read_edges(written(tmp_path, "readback.rpt", annotated))
    return sta.value_problems(entries, before, after, 1000.0 if timescale == "1ns" else 1.0)


def annotated_as(rise, fall="24.7968"):
    """The read-back edges when the unconditional entry holds rise and fall for both input edges."""
    return EDGES.replace("  v -> v 24.1507:24.1507\n  ^ -> v 24.7968:24.7968\n  ^ -> ^ 29.6593:29.6593\n  v -> ^ 28.8485:28.8485",
                         f"  v -> v {fall}:{fall}\n  ^ -> v {fall}:{fall}\n  ^ -> ^ {rise}:{rise}\n  v -> ^ {rise}:{rise}")


def test_readback_of_a_right_file_is_clean(tmp_path):
    assert readback(tmp_path, annotated=annotated_as("29.6593")) == []


def test_readback_holding_the_smaller_edge_fails(tmp_path):
    problems = readback(tmp_path, rise="28.8485", annotated=annotated_as("28.8485"))
    print(problems)
    assert len(problems) == 2 and all("value mismatch" in problem and "the larger of its input edges 29.6593" in problem
                                      for problem in problems)


def test_readback_just_past_the_rounding_fails(tmp_path):
    assert readback(tmp_path, rise="29.6594", annotated=annotated_as("29.6594")) == []
    problems = readback(tmp_path, rise="29.6596", annotated=annotated_as("29.6596"))
    assert len(problems) == 2 and all("value mismatch" in problem for problem in problems)


def test_readback_of_a_timescale_off_by_1000_fails_on_values(tmp_path):
    problems = readback(tmp_path, timescale="1ns", annotated=annotated_as("29659.3", "24796.8"))
    print(problems[:2])
    assert any(problem.startswith("value mismatch") and "annotated 29659.3000 ps" in problem for problem in problems)


def test_readback_that_differs_from_the_file_fails(tmp_path):
    problems = readback(tmp_path, annotated=annotated_as("29.7"))
    assert any("OpenSTA annotated 29.7000 ps where the file holds 29.6593 ps" in problem for problem in problems)


def test_readback_missing_an_arc_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no arc u2/A to u2/Y"):
        readback(tmp_path, annotated=annotated_as("29.6593").split("=== u2/A")[0])
