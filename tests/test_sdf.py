# SDF reader, header check and netlist checksum tests

import hashlib
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_liberty import complaints, run_sta, tool
from ugrafit.flow.sdf import (
    SdfError,
    check_checksum,
    check_header,
    checksum_path,
    read_sdf,
    set_iopath,
    timescale_ps,
    write_checksum,
)

TESTS = Path(__file__).parent
CASES = TESTS / "cases" / "sdf"
GOOD = CASES / "good.sdf"
FAULT = TESTS / "faults" / "sdf_timescale.py"
TOP = "made_up_sdf_top"
NETLIST = CASES / f"{TOP}.v"
INSTANCES = {"u1", "u2[0]", "u3", "u4"}
TT = {"vdd": 0.7, "temperature": 25, "process": 1.0}
U1_A_Y = "    (IOPATH A Y (23.6223::23.6223) (20.6595::20.6595))\n"


def header_problems(path, **changes):
    arguments = dict(sdf=path, top=TOP, divider="/", time_unit_ps=1, model_unit_ps=1, corner=TT, instances=INSTANCES)
    arguments.update(changes)
    problems = check_header(**arguments)
    name = Path(path.path if hasattr(path, "path") else path).name
    print(f"checked the header of {name}: {len(problems)} problem(s)")
    for problem in problems:
        print(f"  {problem}")
    return problems


def edited(tmp_path, old, new, name="edited.sdf"):
    text = GOOD.read_text()
    assert text.count(old) == 1, f"good.sdf holds {text.count(old)} copies of {old!r}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    print(f"wrote {name} from good.sdf with {old.strip()!r} as {new.strip()!r}")
    return path


def changed_lines(before, after):
    old, new = before.splitlines(keepends=True), after.splitlines(keepends=True)
    assert len(old) == len(new)
    return [(number, a, b) for number, (a, b) in enumerate(zip(old, new), 1) if a != b]


def generator():
    spec = importlib.util.spec_from_file_location("sdf_case_generator", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Reading the OpenSTA sample

def test_good_sample_reads_as_opensta_wrote_it():
    sdf = read_sdf(GOOD)
    print(f"read {GOOD.name}: header {sdf.header}")
    assert sdf.header == {
        "SDFVERSION": "3.0", "DESIGN": TOP, "VENDOR": "Parallax", "PROGRAM": "STA", "VERSION": "3.1.0", "DIVIDER": "/",
        "VOLTAGE": (0.7, None, 0.7), "PROCESS": (1.0, None, 1.0), "TEMPERATURE": (25.0, None, 25.0), "TIMESCALE": "1ps",
    }
    assert sdf.header_lines["TIMESCALE"] == 12

    print("cells:", [(cell.instance, cell.celltype) for cell in sdf.cells])
    assert [(cell.instance, cell.celltype) for cell in sdf.cells] == [
        ("", TOP), ("u1", "MADEUP_XOR2"), ("u2[0]", "MADEUP_INV"), ("u3", "MADEUP_NAND2"), ("u4", "MADEUP_XOR2")]

    # Check the interconnects of the design's own entry, escaped names included
    design = sdf.cells[0]
    assert len(design.interconnects) == 9 and not design.iopaths
    wire = design.interconnects[4]
    print("interconnect:", wire)
    assert (wire.source, wire.target, wire.rise, wire.fall) == ("u1/Y", "u2[0]/A", (0.0, None, 0.0), (0.0, None, 0.0))

    # Check COND and unconditional entries of u1
    u1 = sdf.cells[1]
    for entry in u1.iopaths:
        print(f"u1 line {entry.line}: {entry.input} -> {entry.output} cond {entry.cond} rise {entry.rise} fall {entry.fall}")
    assert [(entry.input, entry.cond) for entry in u1.iopaths] == [
        ("A", "B == 1'b0"), ("A", "B == 1'b1"), ("A", None), ("B", "A == 1'b0"), ("B", "A == 1'b1"), ("B", None)]
    assert u1.iopaths[2].rise == (23.6223, None, 23.6223) and u1.iopaths[2].fall == (20.6595, None, 20.6595)
    assert u1.iopaths[2].line == 39

    # Check a triple whose min and max differ
    inverter = sdf.cells[2].iopaths[0]
    assert inverter.rise == (36.9289, None, 38.158) and inverter.fall == (32.5091, None, 33.6142)


def test_reader_takes_what_the_standard_allows_in_those_places(tmp_path):
    text = GOOD.read_text()
    text = text.replace("(VOLTAGE 0.700::0.700)", "(VOLTAGE 0.69:0.7:0.71)")
    text = text.replace("(TEMPERATURE 25.000::25.000)", "(TEMPERATURE 25)")
    text = text.replace("(TIMESCALE 1ps)", "(TIMESCALE 100 ps)")
    text = text.replace(f'(DESIGN "{TOP}")\n', f'(DESIGN "{TOP}")\n (DATE "Day \\"one\\" (of two)")\n')
    text = text.replace("(INSTANCE u3)", "(INSTANCE u3) /* block comment */")
    text = text.replace("    (IOPATH B Y (18.7434::18.7434) (16.1620::16.1620))",
                        "    (IOPATH (posedge B) Y (-1.5e1) ()) // line comment")
    text = text.replace("(COND B == 1'b0\n", '(COND "first" (B == 1\'b0) &&\n      (A == 1\'b1)\n', 1)
    path = tmp_path / "allowed.sdf"
    path.write_text(text)
    sdf = read_sdf(path)
    print(f"read {path.name}: {sdf.header}")
    assert sdf.header["VOLTAGE"] == (0.69, 0.7, 0.71)
    assert sdf.header["TEMPERATURE"] == (25.0, 25.0, 25.0)
    assert sdf.header["TIMESCALE"] == "100 ps"
    assert sdf.header["DATE"] == 'Day "one" (of two)'
    u3 = next(cell for cell in sdf.cells if cell.instance == "u3")
    edge_path = u3.iopaths[1]
    print("edge path:", edge_path)
    assert (edge_path.input, edge_path.input_edge, edge_path.rise, edge_path.fall) == ("B", "posedge", (-15.0,) * 3, None)
    conditional = sdf.cells[1].iopaths[0]
    print("cond:", conditional.cond)
    assert conditional.cond == "(B == 1'b0) && (A == 1'b1)"


# Header check

def test_good_sample_passes_the_header_check():
    assert header_problems(GOOD) == []
    assert header_problems(read_sdf(GOOD)) == []


DAMAGED = [
    ("no_timescale", "TIMESCALE is missing from the header"),
    ("timescale_1ns", "line 12: TIMESCALE 1ns is 1000 ps, but the Liberty time_unit is 1 ps and the cell models' `timescale unit is 1 ps"),
    ("divider_dot", "line 8: DIVIDER . is not the netlist's hierarchy separator /"),
    ("design_other", 'line 4: DESIGN "made_up_other" is not the top module "made_up_sdf_top"'),
    ("voltage_off", "line 9: VOLTAGE 0.71::0.71 differs from the corner's vdd 0.7 (min 0.71, max 0.71)"),
    ("temperature_ss", "line 11: TEMPERATURE 100::100 differs from the corner's temperature 25 (min 100, max 100)"),
    ("instance_missing", "instance u3 of the netlist has no CELL in the SDF"),
    ("instance_extra", "line 67: CELL instance u5 (MADEUP_NAND2) is not in the netlist"),
]


@pytest.mark.parametrize("name, problem", DAMAGED, ids=[name for name, _ in DAMAGED])
def test_damaged_header_gives_its_own_problem(name, problem):
    problems = header_problems(CASES / f"{name}.sdf")
    assert len(problems) == 1
    assert problems[0].endswith(problem)
    assert problems[0].startswith(str(CASES / f"{name}.sdf"))


UNREADABLE = [
    ("cut_short", "line 59: file ends inside CELL opened on line 57, with 2 '(' unclosed"),
    ("unbalanced", "line 40: COND does not belong in DELAY"),
    ("bad_number", "line 39: '23.x6223' in '23.x6223::23.6223' is not a number"),
    ("unknown_keyword", "line 63: unknown keyword IOPTAH in ABSOLUTE"),
]


@pytest.mark.parametrize("name, message", UNREADABLE, ids=[name for name, _ in UNREADABLE])
def test_unreadable_sample_fails_naming_the_line(name, message):
    path = CASES / f"{name}.sdf"
    for reader in (read_sdf, header_problems):
        with pytest.raises(SdfError) as raised:
            reader(path)
        print(f"{reader.__name__} on {name}.sdf: {raised.value}")
        assert message in str(raised.value)


def test_every_cut_at_a_line_end_fails(tmp_path):
    lines = GOOD.read_text().splitlines(keepends=True)
    path = tmp_path / "cut.sdf"
    for end in range(len(lines)):
        path.write_text("".join(lines[:end]))
        with pytest.raises(SdfError) as raised:
            read_sdf(path)
        assert f"{path} " in str(raised.value) or f"{path}:" in str(raised.value)
    print(f"each of the {len(lines)} cuts of good.sdf before its last line fails, the last with: {raised.value}")


BROKEN = [
    ("unclosed quote", '(DESIGN "made_up_sdf_top")', '(DESIGN "made_up_sdf_top)', "quoted string is never closed"),
    ("unclosed comment", " (CELL\n  (CELLTYPE \"MADEUP_NAND2\")", " /* (CELL\n  (CELLTYPE \"MADEUP_NAND2\")",
     "comment is never closed"),
    ("text after the file", "   )\n  )\n )\n)\n", "   )\n  )\n )\n)\n(CELL)\n", "text after DELAYFILE closed on line"),
    ("stray parenthesis", "   )\n  )\n )\n)\n", "   )\n  )\n )\n)\n)\n", "')' with no matching '('"),
    ("repeated header entry", " (TIMESCALE 1ps)\n", " (TIMESCALE 1ps)\n (TIMESCALE 1ps)\n", "TIMESCALE is repeated"),
    ("header after a cell", " (TIMESCALE 1ps)\n", "", None),
    ("garbled timescale", "(TIMESCALE 1ps)", "(TIMESCALE 2ps)", "line 12: TIMESCALE '2ps' is not 1, 10 or 100"),
    ("unquoted design", '(DESIGN "made_up_sdf_top")', "(DESIGN made_up_sdf_top)", "DESIGN must hold one quoted string"),
    ("divider of another character", "(DIVIDER /)", "(DIVIDER :)", "DIVIDER ':' is not one of"),
    ("garbled voltage", "(VOLTAGE 0.700::0.700)", "(VOLTAGE 0.700:0.700)", "'0.700:0.700' is not a number or a min:typ:max"),
    ("empty triple", "(VOLTAGE 0.700::0.700)", "(VOLTAGE ::)", "triple '::' holds no number"),
    ("timing check", "  (INSTANCE u3)\n", "  (INSTANCE u3)\n  (TIMINGCHECK (WIDTH A (1.0)))\n",
     "TIMINGCHECK in CELL is SDF that this reader does not read"),
    ("increment", "  (INSTANCE u3)\n  (DELAY\n   (ABSOLUTE", "  (INSTANCE u3)\n  (DELAY\n   (INCREMENT",
     "INCREMENT in DELAY is SDF that this reader does not read"),
    ("three values", "(IOPATH B Y (18.7434::18.7434) (16.1620::16.1620))", "(IOPATH B Y (1) (2) (3))",
     "IOPATH holds 3 values"),
    ("cell without instance", "  (INSTANCE u3)\n", "", "CELL must begin with CELLTYPE and INSTANCE"),
    ("cond without expression", "(COND B == 1'b0\n     (IOPATH A Y (21", "(COND\n     (IOPATH A Y (21", "COND holds no expression"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_text_fails_naming_the_line(tmp_path, old, new, message):
    if message is None:
        # Move the TIMESCALE line below the first CELL
        path = edited(tmp_path, old, new)
        text = path.read_text().replace(" (CELL\n  (CELLTYPE \"MADEUP_XOR2\")\n  (INSTANCE u1)",
                                        " (TIMESCALE 1ps)\n (CELL\n  (CELLTYPE \"MADEUP_XOR2\")\n  (INSTANCE u1)")
        path.write_text(text)
        message = "header entry TIMESCALE stands after the first CELL"
    else:
        path = edited(tmp_path, old, new)
    with pytest.raises(SdfError) as raised:
        read_sdf(path)
    print(f"read_sdf: {raised.value}")
    assert message in str(raised.value)
    assert " line " in str(raised.value)


@pytest.mark.parametrize("content", [None, b"", b"// only a comment\n", b"(CELL)\n", b"\xff\xfe(DELAYFILE)\n"],
                         ids=["missing", "empty", "comment only", "no DELAYFILE", "not UTF-8"])
def test_missing_or_empty_file_fails(tmp_path, content):
    path = tmp_path / "input.sdf"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(SdfError) as raised:
        read_sdf(path)
    print(f"read_sdf on {content!r}: {raised.value}")


def test_empty_sdfversion_is_a_problem(tmp_path):
    problems = header_problems(edited(tmp_path, '(SDFVERSION "3.0")', '(SDFVERSION "")'))
    assert len(problems) == 1 and problems[0].endswith("line 3: SDFVERSION is empty")


@pytest.mark.parametrize("keyword", ["SDFVERSION", "DESIGN", "DIVIDER", "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE"])
def test_missing_header_entry_is_a_problem(tmp_path, keyword):
    line = next(line for line in GOOD.read_text().splitlines(keepends=True) if line.startswith(f" ({keyword} "))
    problems = header_problems(edited(tmp_path, line, ""))
    assert len(problems) == 1 and problems[0].endswith(f"{keyword} is missing from the header")


# Corner values just inside and just past 1e-6, in both directions, and on each part of the triple
@pytest.mark.parametrize("voltage, good", [
    ("0.7000009::0.7000009", True), ("0.6999991::0.6999991", True),
    ("0.7000011::0.7000011", False), ("0.6999989::0.6999989", False),
    ("0.690::0.700", False), ("0.700::0.690", False), ("0.700:0.710:0.700", False), ("0.7", True), ("0.71", False),
])
def test_voltage_against_the_corner(tmp_path, voltage, good):
    problems = header_problems(edited(tmp_path, "(VOLTAGE 0.700::0.700)", f"(VOLTAGE {voltage})"))
    if good:
        assert problems == []
    else:
        assert len(problems) == 1 and "VOLTAGE" in problems[0] and "corner's vdd 0.7" in problems[0]


@pytest.mark.parametrize("process, problem", [
    ('"1.000::1.000"', None), ('"1.0000009"', None), ('"1.000002::1.000"', "differs from the corner's process 1"),
    ('"typical"', 'PROCESS "typical" is not a number or a min:typ:max triple'),
    ('"1.0:"', 'PROCESS "1.0:" is not a number or a min:typ:max triple'),
])
def test_process_against_the_corner(tmp_path, process, problem):
    problems = header_problems(edited(tmp_path, '(PROCESS "1.000::1.000")', f"(PROCESS {process})"))
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_temperature_of_each_corner(tmp_path):
    assert header_problems(GOOD, corner={"vdd": 0.7, "temperature": 25.0000009, "process": 1.0}) == []
    problems = header_problems(GOOD, corner={"vdd": 0.7, "temperature": 25.0000011, "process": 1.0})
    assert len(problems) == 1 and "TEMPERATURE 25::25 differs from the corner's temperature 25.0000011" in problems[0]
    path = edited(tmp_path, "(TEMPERATURE 25.000::25.000)", "(TEMPERATURE 0.000::0.000)")
    assert header_problems(path, corner={"vdd": 0.7, "temperature": 0, "process": 1.0}) == []
    problems = header_problems(path)
    assert len(problems) == 1 and "TEMPERATURE 0::0 differs from the corner's temperature 25" in problems[0]


@pytest.mark.parametrize("timescale, time_unit, model_unit, problem", [
    ("1ps", 1, 1, None),
    ("1ps", 1, 1000, "TIMESCALE 1ps is 1 ps, but the cell models' `timescale unit is 1000 ps"),
    ("1ps", 1000, 1, "TIMESCALE 1ps is 1 ps, but the Liberty time_unit is 1000 ps"),
    ("1ns", 1000, 1, "TIMESCALE 1ns is 1000 ps, but the cell models' `timescale unit is 1 ps"),
    ("1ns", 1000, 1000, None),
    ("100 ps", 100, 100, None),
    ("10fs", 0.01, 0.01, None),
    ("10fs", 0.01, 0.1, "TIMESCALE 10fs is 0.01 ps, but the cell models' `timescale unit is 0.1 ps"),
])
def test_timescale_against_liberty_and_models(tmp_path, timescale, time_unit, model_unit, problem):
    path = edited(tmp_path, "(TIMESCALE 1ps)", f"(TIMESCALE {timescale})")
    problems = header_problems(path, time_unit_ps=time_unit, model_unit_ps=model_unit)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].endswith(problem)


def test_design_entry_of_another_module_is_a_problem(tmp_path):
    path = edited(tmp_path, f'(CELLTYPE "{TOP}")', '(CELLTYPE "made_up_other")')
    problems = header_problems(path)
    assert len(problems) == 1 and problems[0].endswith(
        'line 13: the design\'s own CELL has CELLTYPE "made_up_other", not the top module "made_up_sdf_top"')


def test_each_missing_and_extra_instance_is_named():
    problems = header_problems(GOOD, instances={"u1", "u2[0]", "u7", "u8"})
    assert [problem.split(": ", 1)[1] for problem in problems] == [
        "CELL instance u3 (MADEUP_NAND2) is not in the netlist",
        "CELL instance u4 (MADEUP_XOR2) is not in the netlist",
        "instance u7 of the netlist has no CELL in the SDF",
        "instance u8 of the netlist has no CELL in the SDF",
    ]

    # Check the escaped name is compared without its escapes
    problems = header_problems(GOOD, instances={"u1", "u2\\[0\\]", "u3", "u4"})
    assert [problem.split(": ", 1)[1] for problem in problems] == [
        "CELL instance u2[0] (MADEUP_INV) is not in the netlist", "instance u2\\[0\\] of the netlist has no CELL in the SDF"]


@pytest.mark.parametrize("changes, message", [
    ({"corner": {"vdd": 0.7, "temperature": 25}}, "has no process"),
    ({"corner": {"vdd": "0.7", "temperature": 25, "process": 1.0}}, "corner vdd '0.7' is not a number"),
    ({"corner": {"vdd": 0.7, "temperature": math.nan, "process": 1.0}}, "corner temperature nan is not a number"),
    ({"time_unit_ps": 0}, "Liberty time_unit in ps 0 is not a positive number"),
    ({"model_unit_ps": None}, "`timescale unit in ps None is not a positive number"),
    ({"instances": set()}, "netlist instances [] are empty"),
    ({"instances": "u1"}, "must be a set of names, not one text"),
])
def test_check_that_cannot_run_fails(changes, message):
    with pytest.raises(SdfError) as raised:
        header_problems(GOOD, **changes)
    print(f"check_header with {changes}: {raised.value}")
    assert message in str(raised.value)


# TIMESCALE values

@pytest.mark.parametrize("text, picoseconds", [
    ("1ps", 1), ("100 ps", 100), ("1ns", 1000), ("10fs", 0.01), ("100fs", 0.1), ("1fs", 0.001), ("10ps", 10),
    ("1.0ps", 1), ("10.0 ns", 10000), ("1us", 1e6), ("100ms", 1e11), ("1s", 1e12), (" 1ps ", 1),
])
def test_timescale_in_picoseconds(text, picoseconds):
    value = timescale_ps(text)
    print(f"TIMESCALE {text!r} is {value} ps")
    assert value == pytest.approx(picoseconds, rel=1e-12)


@pytest.mark.parametrize("text", ["", "ps", "1", "2ps", "1000ps", "0.1ps", "1 ps ps", "1e3ps", "-1ps", "1 s s", "1PS",
                                  "1 sec", "1.5ns", None, 1])
def test_garbled_timescale_fails(text):
    with pytest.raises(SdfError) as raised:
        timescale_ps(text)
    print(f"TIMESCALE {text!r}: {raised.value}")


# IOPATH edit

# A larger and a smaller value than the one written, on each edge
@pytest.mark.parametrize("edge, value, old, new, line", [
    ("rise", 25.5, 23.6223, 25.5, "    (IOPATH A Y (25.5000::25.5000) (20.6595::20.6595))\n"),
    ("rise", 22.0, 23.6223, 22.0, "    (IOPATH A Y (22.0000::22.0000) (20.6595::20.6595))\n"),
    ("fall", 21.01234, 20.6595, 21.0123, "    (IOPATH A Y (23.6223::23.6223) (21.0123::21.0123))\n"),
    ("fall", 19.5, 20.6595, 19.5, "    (IOPATH A Y (23.6223::23.6223) (19.5000::19.5000))\n"),
], ids=["rise raised", "rise lowered", "fall raised and rounded", "fall lowered"])
def test_set_iopath_changes_exactly_one_number_pair(tmp_path, edge, value, old, new, line):
    path = tmp_path / "good.sdf"
    shutil.copy(GOOD, path)
    before = path.read_bytes()
    result = set_iopath(path, "u1", "A", "Y", edge, value)
    print(f"set_iopath u1 A Y {edge} {value}: {result}")
    assert result == ((old, None, old), (new, None, new))
    changes = changed_lines(before.decode(), path.read_text())
    print("changed:", changes)
    assert changes == [(39, U1_A_Y, line)]

    # Check the COND entries and the other instance kept their values
    sdf, good = read_sdf(path), read_sdf(GOOD)
    for cell, good_cell in zip(sdf.cells, good.cells):
        for entry, good_entry in zip(cell.iopaths, good_cell.iopaths):
            if (cell.instance, entry.input, entry.cond) != ("u1", "A", None):
                assert (entry.rise, entry.fall) == (good_entry.rise, good_entry.fall)


def test_set_iopath_returns_the_new_triple_and_keeps_crlf(tmp_path):
    path = tmp_path / "crlf.sdf"
    path.write_bytes(GOOD.read_bytes().replace(b"\n", b"\r\n"))
    path.chmod(0o644)
    before = path.read_bytes()
    old, new = set_iopath(path, "u4", "B", "Y", "fall", 33.25)
    print(f"set_iopath u4 B Y fall 33.25 on CRLF text: {old} -> {new}")
    assert old == (32.7868, None, 32.7868) and new == (33.25, None, 33.25)
    after = path.read_bytes()
    assert after == before.replace(b"(IOPATH B Y (38.5868::38.5868) (32.7868::32.7868))\r\n",
                                   b"(IOPATH B Y (38.5868::38.5868) (33.2500::33.2500))\r\n")
    assert after.count(b"\r\n") == before.count(b"\r\n")
    assert path.stat().st_mode & 0o777 == 0o644


def test_set_iopath_on_a_triple_with_unequal_min_and_max(tmp_path):
    path = tmp_path / "good.sdf"
    shutil.copy(GOOD, path)
    old, new = set_iopath(path, "u2[0]", "A", "Y", "rise", 40.0)
    print(f"set_iopath u2[0] A Y rise 40: {old} -> {new}")
    assert old == (36.9289, None, 38.158) and new == (40.0, None, 40.0)
    assert "(IOPATH A Y (40.0000::40.0000) (32.5091::33.6142))" in path.read_text()


@pytest.mark.parametrize("change, arguments, message", [
    (None, ("u9", "A", "Y", "rise", 30.0), "found 0 unconditional IOPATH A Y entries of instance u9"),
    (None, ("u1", "C", "Y", "rise", 30.0), "found 0 unconditional IOPATH C Y entries"),
    (None, ("u1", "A", "Z", "rise", 30.0), "found 0 unconditional IOPATH A Z entries"),
    ((U1_A_Y, ""), ("u1", "A", "Y", "rise", 30.0), "found 0 unconditional IOPATH A Y entries of instance u1"),
    ((U1_A_Y, U1_A_Y * 2), ("u1", "A", "Y", "rise", 30.0), "found 2 unconditional IOPATH A Y entries of instance u1"),
    ((U1_A_Y, U1_A_Y.replace("(20.6595::20.6595)", "()")), ("u1", "A", "Y", "fall", 30.0), "has no fall value"),
    ((U1_A_Y, U1_A_Y.replace("(23.6223::23.6223) (20.6595::20.6595)", "(23.6223::23.6223)")), ("u1", "A", "Y", "rise", 30.0),
     "holds one value for both edges"),
    (None, ("u1", "A", "Y", "both", 30.0), "edge 'both' is not one of"),
    (None, ("u1", "A", "Y", "rise", math.inf), "is not a finite number"),
    (None, ("u1", "A", "Y", "rise", "30"), "is not a finite number"),
], ids=["no instance", "no input", "no output", "cond only", "repeated", "empty fall", "one value", "bad edge", "infinite",
        "text value"])
def test_set_iopath_fails_on_a_missing_or_repeated_entry(tmp_path, change, arguments, message):
    path = edited(tmp_path, *change) if change else tmp_path / "good.sdf"
    if not change:
        shutil.copy(GOOD, path)
    before = path.read_bytes()
    with pytest.raises(SdfError) as raised:
        set_iopath(path, *arguments)
    print(f"set_iopath {arguments}: {raised.value}")
    assert message in str(raised.value)
    assert path.read_bytes() == before


def test_set_iopath_fails_on_an_unreadable_file(tmp_path):
    with pytest.raises(SdfError, match="cannot read SDF") as raised:
        set_iopath(tmp_path / "missing.sdf", "u1", "A", "Y", "rise", 30.0)
    print(f"set_iopath on a missing file: {raised.value}")
    path = tmp_path / "cut_short.sdf"
    shutil.copy(CASES / "cut_short.sdf", path)
    with pytest.raises(SdfError, match="file ends inside CELL") as raised:
        set_iopath(path, "u1", "A", "Y", "rise", 30.0)
    print(f"set_iopath on cut_short.sdf: {raised.value}")
    assert path.read_bytes() == (CASES / "cut_short.sdf").read_bytes()


# Netlist checksum

def netlist_copy(tmp_path):
    netlist = tmp_path / "made_up_sdf_top.v"
    shutil.copy(NETLIST, netlist)
    sdf = tmp_path / "made_up_sdf_top.sdf"
    shutil.copy(GOOD, sdf)
    return sdf, netlist


def test_checksum_written_as_sha256sum_writes_it(tmp_path):
    sdf, netlist = netlist_copy(tmp_path)
    written = write_checksum(sdf, netlist)
    text = written.read_text()
    print(f"wrote {written.name}: {text!r}")
    assert written == checksum_path(sdf) and written.name == "made_up_sdf_top.sdf.netlist.sha256"
    assert text == f"{hashlib.sha256(NETLIST.read_bytes()).hexdigest()}  {netlist}\n"
    assert check_checksum(sdf, netlist) == []

    # Check sha256sum accepts the line, where it is installed
    if shutil.which("sha256sum"):
        result = subprocess.run(["sha256sum", "-c", str(written)], capture_output=True, text=True)
        print("sha256sum -c:", result.stdout.strip())
        assert result.returncode == 0


@pytest.mark.parametrize("line", [
    None, "", "{digest}\n", "{digest} {path}\n", "{digest}  {path}", "{digest}  {path}\n{digest}  {path}\n",
    "{short}  {path}\n", "{upper}  {path}\n", "{digest}  \n", "  {path}\n",
], ids=["missing", "empty", "no path", "one space", "no line end", "two lines", "short digest", "upper case", "empty path",
        "no digest"])
def test_garbled_or_missing_checksum_fails(tmp_path, line):
    sdf, netlist = netlist_copy(tmp_path)
    digest = hashlib.sha256(NETLIST.read_bytes()).hexdigest()
    if line is not None:
        checksum_path(sdf).write_text(line.format(digest=digest, short=digest[:-1], upper=digest.upper(), path=netlist))
    problems = check_checksum(sdf, netlist)
    print(f"checksum {line!r}: {problems}")
    assert len(problems) == 1 and str(checksum_path(sdf)) in problems[0]


def test_stale_checksum_fails(tmp_path):
    sdf, netlist = netlist_copy(tmp_path)
    write_checksum(sdf, netlist)
    netlist.write_text(netlist.read_text().replace("u3 (", "u3b ("))
    problems = check_checksum(sdf, netlist)
    print("after the netlist changed:", problems)
    assert len(problems) == 1 and f"but netlist {netlist} now has" in problems[0]

    # Check a missing netlist fails too
    netlist.unlink()
    problems = check_checksum(sdf, netlist)
    print("after the netlist was removed:", problems)
    assert len(problems) == 1 and "cannot be read for its checksum" in problems[0]
    with pytest.raises(SdfError, match="cannot read netlist"):
        write_checksum(sdf, netlist)


# Planted TIMESCALE fault

def run_fault(path):
    result = subprocess.run([sys.executable, str(FAULT), str(path)], capture_output=True, text=True, timeout=60)
    print(f"sdf_timescale.py {Path(path).name}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def test_fault_script_says_it_is_a_deliberate_test_bug():
    head = FAULT.read_text().splitlines()[:3]
    print("\n".join(head))
    assert any("deliberate test bug" in line.lower() for line in head)


def test_fault_script_changes_exactly_the_timescale_line(tmp_path):
    path = tmp_path / "good.sdf"
    shutil.copy(GOOD, path)
    result = run_fault(path)
    assert result.returncode == 0 and "line 12" in result.stdout
    changes = changed_lines(GOOD.read_text(), path.read_text())
    assert changes == [(12, " (TIMESCALE 1ps)\n", " (TIMESCALE 1ns)\n")]

    # Check every number is left as it is, and the header check catches it
    faulty, good = read_sdf(path), read_sdf(GOOD)
    assert faulty.header["TIMESCALE"] == "1ns"
    assert [[(entry.rise, entry.fall) for entry in cell.iopaths] for cell in faulty.cells] == \
        [[(entry.rise, entry.fall) for entry in cell.iopaths] for cell in good.cells]
    problems = header_problems(path)
    assert len(problems) == 1 and "TIMESCALE 1ns is 1000 ps" in problems[0]


@pytest.mark.parametrize("source", ["no_timescale.sdf", "timescale_1ns.sdf", "repeated", "missing"])
def test_fault_script_fails_without_one_timescale_line(tmp_path, source):
    path = tmp_path / "input.sdf"
    if source == "repeated":
        path.write_text(GOOD.read_text().replace(" (TIMESCALE 1ps)\n", " (TIMESCALE 1ps)\n (TIMESCALE 1ps)\n"))
    elif source != "missing":
        shutil.copy(CASES / source, path)
    before = path.read_bytes() if path.exists() else None
    result = run_fault(path)
    assert result.returncode != 0 and result.stderr
    assert (path.read_bytes() if path.exists() else None) == before


# Samples against OpenSTA

def test_generator_remakes_the_committed_samples(tmp_path):
    tool("sta")
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), str(tmp_path)], capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    made = sorted(path.name for path in tmp_path.glob("*.sdf"))
    committed = sorted(path.name for path in CASES.glob("*.sdf"))
    assert made == committed
    for name in made:
        same = (tmp_path / name).read_bytes() == (CASES / name).read_bytes()
        print(f"{name}: {'same' if same else 'differs'}")
        assert same


def test_opensta_reads_the_good_sample_back(tmp_path):
    libraries = generator().write_libraries(tmp_path)
    code, output = run_sta(tmp_path, [f"read_liberty {path}" for path in libraries] + [
        f"read_verilog {NETLIST}", f"link_design {TOP}", f"read_sdf {GOOD}",
        "report_annotated_delay -cell -report_unannotated"])
    print(output)
    assert code == 0 and complaints(output) == []
    counts = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)$", output, re.M)
    assert counts, "report_annotated_delay printed no cell arcs line"
    total, annotated, missed = map(int, counts.groups())
    assert total == annotated == 15 and missed == 0
