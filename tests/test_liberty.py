# Liberty writer tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ugrafit.liberty import (
    CellView,
    InputPin,
    LibraryHeader,
    OutputPin,
    TimingGroup,
    format_number,
    operating_conditions_name,
    template_name,
    write_file,
    write_library,
)

CASES = Path(__file__).parent / "cases" / "liberty"
NETLIST = CASES / "made_up_top.v"
TOP = "made_up_top"
LIBRARY = "ugrafit_MADEUP_OAI21_tt"
CELL = "MADEUP_OAI21"
INDEX_1 = [5.0, 10.0, 20.0, 40.0, 80.0]
INDEX_2 = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52]
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_upper_threshold_pct_fall": 90.0,
}
TEMPLATE = template_name(INDEX_1, INDEX_2)
CONDITIONS = {
    None: None,
    "(B * !C)": "B == 1'b1 && C == 1'b0",
    "(!B * C)": "B == 1'b0 && C == 1'b1",
}


# Made-up cell

def surface(offset, slew_gain, load_gain):
    slew = np.array(INDEX_1)[:, None]
    load = np.array(INDEX_2)[None, :]
    return offset + slew_gain * slew**1.15 + load_gain * load * (1 + 0.004 * slew) + 3.0 * np.sqrt(load)


def group_tables(shift):
    return {
        "cell_rise": surface(4.0 + shift, 0.21, 11.0 + shift),
        "rise_transition": surface(6.5 + shift, 0.32, 19.0 - shift),
        "cell_fall": surface(2.5 + shift, 0.17 + 0.01 * shift, 7.5),
        "fall_transition": surface(5.0 + shift, 0.26, 14.0 + 0.5 * shift),
    }


GROUP_SHIFTS = {
    ("A", None): 1.5,
    ("A", "(B * !C)"): 0.0,
    ("A", "(!B * C)"): 0.8,
    ("B", None): 0.4,
    ("C", None): 1.1,
}


def made_up_cell():
    timing = [
        TimingGroup(pin, "negative_unate", group_tables(shift), when, CONDITIONS[when])
        for (pin, when), shift in GROUP_SHIFTS.items()
    ]
    return CellView(
        name=CELL,
        area=0.08748,
        inputs=[InputPin("A", 0.61, 0.57), InputPin("B", 0.63, 0.60), InputPin("C", 0.52, 0.55)],
        outputs=[OutputPin("Y", "(!(A * (B + C)))", INDEX_2[-1], timing)],
        index_1=list(INDEX_1),
        index_2=list(INDEX_2),
    )


def made_up_header():
    return LibraryHeader(
        name=LIBRARY,
        corner="tt",
        vdd=0.7,
        temperature=25.0,
        process=1.0,
        thresholds=dict(THRESHOLDS),
        slew_derate=1.0,
        comment="ugrafit test library, made-up tables",
    )


def bilinear(index_1, index_2, values, x, y):
    i = min(max(int(np.searchsorted(index_1, x)) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y)) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - u) * (1 - v) * values[i][j]
        + u * (1 - v) * values[i + 1][j]
        + (1 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1]
    )


# Text parsing

def timing_blocks(text):
    return text.split("      timing () {")[1:]


def block_attribute(block, name):
    found = re.search(rf'^\s*{name} : "?([^";]*)"?;$', block, re.M)
    return found.group(1) if found else None


def block_table(block, name):
    found = re.search(rf"{name} \({TEMPLATE}\) \{{(.*?)\n        \}}", block, re.S)
    assert found, f"table {name} missing"
    body = found.group(1)
    index_1 = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', body).group(1).split(",")]
    index_2 = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', body).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
    values = np.array([[float(v) for v in row.split(",")] for row in rows])
    return index_1, index_2, values


def test_text_structure():
    header, cell = made_up_header(), made_up_cell()
    text = write_library(header, cell)

    assert text.startswith(f"library ({LIBRARY}) {{\n")
    assert text.count("{") == text.count("}")
    assert text.count("library (") == 1
    assert text.count("  cell (") == 1
    for line in text.splitlines():
        assert line.rstrip().endswith(("{", "}", ";", "\\")), line

    for line in (
        "  delay_model : table_lookup;",
        '  time_unit : "1ps";',
        "  capacitive_load_unit (1,ff);",
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        "  voltage_map (VDD, 0.7);",
        "  voltage_map (VSS, 0);",
        "  default_max_transition : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        "  nom_voltage : 0.7;",
        "  nom_temperature : 25;",
        "  operating_conditions (PVT_0P7V_25C) {",
        "  default_operating_conditions : PVT_0P7V_25C;",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("5, 10, 20, 40, 80");',
        '    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52");',
        "    area : 0.08748;",
        "      pg_type : primary_power;",
        "      pg_type : primary_ground;",
        '      function : "(!(A * (B + C)))";',
        "      max_capacitance : 11.52;",
    ):
        assert line + "\n" in text, line
    for key, value in THRESHOLDS.items():
        assert f"  {key} : {format_number(value)};\n" in text
    for word in ("driver_waveform", "internal_power", "leakage_power (", "cell_leakage_power", "power_lut"):
        assert word not in text

    # Check every input pin carries the last slew index as its limit
    for name in ("A", "B", "C"):
        assert "      max_transition : 80;\n" in text.split(f"    pin ({name}) {{")[1].split("    }")[0], name
    assert text.count("max_transition : 80;") == 4

    # Check the capacitance is the mean of rise and fall
    pin_c = text.split("    pin (C) {")[1].split("    }")[0]
    assert "capacitance : 0.535;" in pin_c
    assert "rise_capacitance : 0.52;" in pin_c
    assert "fall_capacitance : 0.55;" in pin_c

    # Check groups in the given order and tables that round-trip
    blocks = timing_blocks(text)
    assert len(blocks) == len(cell.outputs[0].timing)
    for block, group in zip(blocks, cell.outputs[0].timing):
        assert block_attribute(block, "related_pin") == group.related_pin
        assert block_attribute(block, "timing_sense") == "negative_unate"
        assert block_attribute(block, "timing_type") == "combinational"
        assert block_attribute(block, "when") == group.when
        assert block_attribute(block, "sdf_cond") == group.sdf_cond
        order = [block.index(f"{name} (") for name in TABLE_NAMES]
        assert order == sorted(order)
        for name in TABLE_NAMES:
            index_1, index_2, values = block_table(block, name)
            assert index_1 == INDEX_1
            assert index_2 == INDEX_2
            assert values.shape == (len(INDEX_1), len(INDEX_2))
            np.testing.assert_allclose(values, group.tables[name], rtol=5e-6, atol=0)


def test_made_up_tables_corners_differ():
    for shift in set(GROUP_SHIFTS.values()):
        for table in group_tables(shift).values():
            corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
            assert len(set(corners)) == 4


def test_write_file_matches_text(tmp_path):
    path = tmp_path / "lib" / "tt" / f"{CELL}.lib"
    write_file(path, made_up_header(), made_up_cell())
    assert path.read_text() == write_library(made_up_header(), made_up_cell())


@pytest.mark.parametrize(
    "value, text",
    [
        (123.456789, "123.457"),
        (0.000123456789, "0.000123457"),
        (1234567.0, "1234570"),
        (25.0, "25"),
        (0.0, "0"),
        (-40.0, "-40"),
    ],
)
def test_format_number(value, text):
    assert format_number(value) == text


@pytest.mark.parametrize(
    "vdd, temperature, name",
    [
        (0.7, 25, "PVT_0P7V_25C"),
        (0.63, 100, "PVT_0P63V_100C"),
        (0.77, 0, "PVT_0P77V_0C"),
        (0.7, -40, "PVT_0P7V_M40C"),
    ],
)
def test_operating_conditions_name(vdd, temperature, name):
    assert operating_conditions_name(vdd, temperature) == name


# Slew limit

def test_slew_limit_is_the_shortest_slew_index():
    cell = made_up_cell()
    short = [5.0, 10.0, 20.0, 40.0, 60.0]
    group = cell.outputs[0].timing[3]
    group.index_1, group.index_2 = short, list(INDEX_2)
    text = write_library(made_up_header(), cell)
    limits = re.findall(r"^\s*(default_max_transition|max_transition) : (\S+);$", text, re.M)
    print(limits)
    assert limits == [("default_max_transition", "60")] + [("max_transition", "60")] * 3

    # Check a library of two cells holds the smaller limit in its header and each cell's own on its pins
    cell.name = "MADEUP_OAI21_SHORT"
    text = write_library(made_up_header(), [made_up_cell(), cell])
    limits = re.findall(r"^\s*(default_max_transition|max_transition) : (\S+);$", text, re.M)
    print(limits)
    assert limits == [("default_max_transition", "60")] + [("max_transition", "80")] * 3 + [("max_transition", "60")] * 3


# Refused inputs

def first_table(header, cell):
    return cell.outputs[0].timing[0].tables


def set_entry(value, table="cell_fall"):
    def change(header, cell):
        first_table(header, cell)[table][2, 3] = value
    return change


def set_group(field, value, position=0):
    def change(header, cell):
        setattr(cell.outputs[0].timing[position], field, value)
    return change


def set_cell(field, value):
    def change(header, cell):
        setattr(cell, field, value)
    return change


def set_header(field, value):
    def change(header, cell):
        setattr(header, field, value)
    return change


def set_threshold(key, value):
    def change(header, cell):
        if value is None:
            del header.thresholds[key]
        else:
            header.thresholds[key] = value
    return change


def set_output(field, value):
    def change(header, cell):
        setattr(cell.outputs[0], field, value)
    return change


def set_input(field, value):
    def change(header, cell):
        setattr(cell.inputs[2], field, value)
    return change


def transpose_table(header, cell):
    first_table(header, cell)["cell_rise"] = first_table(header, cell)["cell_rise"].T.copy()


def drop_row(header, cell):
    first_table(header, cell)["rise_transition"] = first_table(header, cell)["rise_transition"][:-1]


def ragged_table(header, cell):
    rows = first_table(header, cell)["cell_fall"].tolist()
    rows[1] = rows[1][:-1]
    first_table(header, cell)["cell_fall"] = rows


def drop_table(header, cell):
    del first_table(header, cell)["fall_transition"]


def add_table(header, cell):
    first_table(header, cell)["rise_power"] = first_table(header, cell)["cell_rise"]


def drop_unconditional(header, cell):
    del cell.outputs[0].timing[0]


def repeat_group(header, cell):
    cell.outputs[0].timing.append(cell.outputs[0].timing[-1])


def repeat_pin(header, cell):
    cell.inputs[1].name = "A"


REFUSED = [
    ("shape transposed", transpose_table, r"cell_rise has shape \(6, 5\)"),
    ("shape short a row", drop_row, r"rise_transition has shape \(4, 6\)"),
    ("table ragged", ragged_table, "cell_fall is not a numeric array"),
    ("table NaN", set_entry(math.nan), "cell_fall holds a NaN"),
    ("table infinite", set_entry(math.inf), "cell_fall holds a NaN or infinite"),
    ("transition just negative", set_entry(-1e-9, "fall_transition"), "fall_transition holds a negative entry"),
    ("table missing", drop_table, r"tables missing \['fall_transition'\]"),
    ("table unknown", add_table, r"unknown \['rise_power'\]"),
    ("sense short", set_group("timing_sense", "negative"), "timing_sense 'negative'"),
    ("sense capitals", set_group("timing_sense", "Negative_Unate"), "timing_sense 'Negative_Unate'"),
    ("related pin unknown", set_group("related_pin", "D"), "related_pin is not an input"),
    ("when without sdf_cond", set_group("sdf_cond", None, 1), "must come together"),
    ("sdf_cond without when", set_group("when", None, 1), "must come together"),
    ("sdf_cond with bang", set_group("sdf_cond", "B == 1'b1 && !C", 1), "sdf_cond .* holds a character"),
    ("sdf_cond with tilde", set_group("sdf_cond", "B == 1'b1 && ~C", 1), "sdf_cond .* holds a character"),
    ("when names unknown pin", set_group("when", "(B * !Q)", 1), r"names \['Q'\]"),
    ("conditional alone", drop_unconditional, "arc from A has no unconditional group"),
    ("group repeated", repeat_group, "repeats the arc from C"),
    ("index not increasing", set_cell("index_2", [0.36, 0.72, 1.44, 1.44, 5.76, 11.52]), "index_2 is not strictly"),
    ("index decreasing", set_cell("index_1", [5.0, 10.0, 40.0, 20.0, 80.0]), "index_1 is not strictly"),
    ("index NaN", set_cell("index_1", [5.0, 10.0, math.nan, 40.0, 80.0]), "index_1 holds a NaN"),
    ("index text", set_cell("index_2", [0.36, 0.72, "wide", 2.88, 5.76, 11.52]), "index_2 is not a numeric array"),
    ("index one point", set_cell("index_1", [5.0]), "index_1 needs at least two"),
    ("outputs empty", set_cell("outputs", []), "has no output pin"),
    ("inputs empty", set_cell("inputs", []), "has no input pin"),
    ("cell name spaced", set_cell("name", "MADEUP OAI21"), "cell name 'MADEUP OAI21'"),
    ("area zero", set_cell("area", 0.0), "area 0.0 is not above 0"),
    ("area text", set_cell("area", "big"), "area 'big' is not a number"),
    ("pin repeated", repeat_pin, r"repeats pin names \['A'\]"),
    ("capacitance zero", set_input("fall_capacitance", 0.0), "pin C fall_capacitance 0.0"),
    ("capacitance NaN", set_input("rise_capacitance", math.nan), "pin C rise_capacitance is nan"),
    ("function names unknown pin", set_output("function", "(!(A * Q))"), r"function .* names \['Q'\]"),
    ("max_capacitance past index", set_output("max_capacitance", INDEX_2[-1] * (1 + 1e-6)), "above the largest load"),
    ("output without timing", set_output("timing", []), "pin Y has no timing group"),
    ("threshold missing", set_threshold("slew_upper_threshold_pct_fall", None), "missing"),
    ("threshold unknown", set_threshold("slew_middle_pct", 50.0), r"unknown \['slew_middle_pct'\]"),
    ("threshold past 100", set_threshold("slew_upper_threshold_pct_rise", 100.01), "is above 100"),
    ("threshold below 0", set_threshold("slew_lower_threshold_pct_rise", -0.01), "is below 0"),
    ("vdd zero", set_header("vdd", 0.0), "vdd 0.0 is not above 0"),
    ("comment two lines", set_header("comment", "one\ntwo"), "comment .* line break"),
    ("comment quoted", set_header("comment", 'a "b"'), "comment .* quote"),
    ("library name spaced", set_header("name", "ugrafit lib"), "library name"),
]


@pytest.mark.parametrize("label, change, match", REFUSED, ids=[row[0] for row in REFUSED])
def test_refused(label, change, match):
    header, cell = made_up_header(), made_up_cell()
    change(header, cell)
    with pytest.raises(ValueError, match=match):
        write_library(header, cell)


ACCEPTED = [
    ("table zero entry", set_entry(0.0)),
    ("transition zero entry", set_entry(0.0, "fall_transition")),
    ("delay negative entry", set_entry(-0.62)),
    ("max_capacitance at index", set_output("max_capacitance", INDEX_2[-1])),
    ("max_capacitance below index", set_output("max_capacitance", INDEX_2[-2])),
    ("threshold at 100", set_threshold("slew_upper_threshold_pct_rise", 100.0)),
    ("threshold at 0", set_threshold("slew_lower_threshold_pct_rise", 0.0)),
    ("index barely increasing", set_cell("index_1", [5.0, 10.0, 20.0, 20.000001, 80.0])),
]


@pytest.mark.parametrize("label, change", ACCEPTED, ids=[row[0] for row in ACCEPTED])
def test_accepted(label, change):
    header, cell = made_up_header(), made_up_cell()
    change(header, cell)
    assert write_library(header, cell).startswith("library (")


# Tool runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, and this test needs it to read the written Liberty")
    return path


def complaints(output):
    return [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]


def run_sta(tmp_path, commands):
    script = tmp_path / "run.tcl"
    script.write_text("\n".join(commands) + "\n")
    result = subprocess.run(
        [tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    return result.returncode, output


def run_yosys(path):
    command = [tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def written_library(tmp_path):
    path = tmp_path / f"{CELL}.lib"
    write_file(path, made_up_header(), made_up_cell())
    return path


def test_complaints_finds_warning_and_error_lines():
    output = "Cell X\nWarning 1130: x.lib line 3, when references unknown port Q.\n  ERROR: Syntax error\nok\n"
    assert complaints(output) == [
        "Warning 1130: x.lib line 3, when references unknown port Q.",
        "  ERROR: Syntax error",
    ]
    assert complaints("Cell X\nLibrary Y\n") == []


def test_opensta_reads_without_warning(tmp_path):
    path = written_library(tmp_path)
    code, output = run_sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {LIBRARY}/{CELL}"])
    assert code == 0, output
    assert complaints(output) == [], output
    assert f"Cell {CELL}" in output
    assert output.count("A -> Y") == 3
    assert output.count("when ") == 2


def test_opensta_warning_is_caught(tmp_path):
    path = written_library(tmp_path)
    path.write_text(path.read_text().replace('when : "(B * !C)"', 'when : "(B * !Q)"'))
    code, output = run_sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {LIBRARY}/{CELL}"])
    assert any("unknown port Q" in line for line in complaints(output)), output


def dcalc_arcs(output):
    arcs = []
    sections = [s for s in re.split(r"^\.{10,}$", output, flags=re.M) if s.strip()]
    for section in sections:
        edges = re.search(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$", section, re.M)
        delay = re.search(r"^Delay = (\S+)$", section, re.M)
        slew = re.search(r"^Slew = (\S+)$", section, re.M)
        slews = re.findall(r"input_net_transition = (\S+)", section)
        loads = re.findall(r"total_output_net_capacitance = (\S+)", section)
        assert edges and delay and slew and slews and loads, f"unparsed report_dcalc section:\n{section}"
        arcs.append(
            {
                "edge": edges.group(4),
                "delay": float(delay.group(1)),
                "slew": float(slew.group(1)),
                "points": {(float(s), float(c)) for s, c in zip(slews, loads)},
            }
        )
    return arcs


EDGE_TABLES = (("^", "cell_rise", "rise_transition"), ("v", "cell_fall", "fall_transition"))


def expected_arcs(slew, load):
    cell = made_up_cell()
    expected = {"^": {"delay": [], "slew": []}, "v": {"delay": [], "slew": []}}
    for group in cell.outputs[0].timing:
        if group.related_pin != "A":
            continue
        for edge, delay, transition in EDGE_TABLES:
            expected[edge]["delay"].append(bilinear(INDEX_1, INDEX_2, group.tables[delay], slew, load))
            expected[edge]["slew"].append(bilinear(INDEX_1, INDEX_2, group.tables[transition], slew, load))
    return expected


def one_instance_session(tmp_path, inputs, slew, load, commands):
    """(status, output) of OpenSTA on the one-instance design with the written library, slew on inputs and load on y."""
    path = written_library(tmp_path)
    return run_sta(tmp_path, [f"read_liberty {path}", f"read_verilog {NETLIST}", f"link_design {TOP}",
                              f"set_input_transition {slew} [get_ports {{{inputs}}}]", f"set_load {load} [get_ports y]", *commands])


def sta_arcs_at(tmp_path, slew, load):
    code, output = one_instance_session(tmp_path, "a b c", slew, load, ["report_dcalc -from u1/A -to u1/Y -digits 6"])
    assert code == 0, output
    assert complaints(output) == [], output
    arcs = dcalc_arcs(output)
    assert len(arcs) == 6, output

    # Compare the looked-up point loosely, since OpenSTA holds it in single precision
    for arc in arcs:
        assert len(arc["points"]) == 1, output
        (reported_slew, reported_load), = arc["points"]
        assert reported_slew == pytest.approx(slew, abs=1e-4)
        assert reported_load == pytest.approx(load, abs=1e-4)
    return arcs


@pytest.mark.parametrize(
    "slew, load",
    [(17.0, 2.1), (61.3, 9.7), (7.5, 0.5)],
    ids=["inner interval", "last interval", "first interval"],
)
def test_opensta_interpolates_off_grid(tmp_path, slew, load):
    assert slew not in INDEX_1 and load not in INDEX_2
    arcs = sta_arcs_at(tmp_path, slew, load)
    expected = expected_arcs(slew, load)
    for edge in ("^", "v"):
        for figure in ("delay", "slew"):
            reported = sorted(arc[figure] for arc in arcs if arc["edge"] == edge)
            wanted = sorted(expected[edge][figure])
            assert len(set(np.round(wanted, 3))) == 3
            np.testing.assert_allclose(reported, wanted, rtol=0, atol=0.01, err_msg=f"{edge} {figure}")


def test_opensta_reports_grid_value(tmp_path):
    slew, load = INDEX_1[2], INDEX_2[3]
    arcs = sta_arcs_at(tmp_path, slew, load)
    tables = [group.tables for group in made_up_cell().outputs[0].timing if group.related_pin == "A"]
    for edge, name in (("^", "cell_rise"), ("v", "cell_fall")):
        reported = sorted(arc["delay"] for arc in arcs if arc["edge"] == edge)
        wanted = sorted(table[name][2, 3] for table in tables)
        np.testing.assert_allclose(reported, wanted, rtol=0, atol=1e-3)


def slew_violations(tmp_path, slew):
    """The max_slew violators that OpenSTA reports with slew on input a of the one-instance design."""
    code, output = one_instance_session(tmp_path, "a", slew, INDEX_2[0],
                                        ["report_check_types -max_slew -violators -digits 4", "puts \"checked\""])
    assert code == 0 and complaints(output) == [], output
    assert output.rstrip().endswith("checked"), output
    print(f"input slew {slew} ps:\n{output}")
    return re.findall(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\(VIOLATED\)$", output, re.M)


def test_opensta_flags_a_slew_just_past_the_limit(tmp_path):
    limit = INDEX_1[-1]
    assert slew_violations(tmp_path, limit - 0.01) == []
    found = slew_violations(tmp_path, limit + 0.01)
    assert [(pin, float(allowed), float(slew)) for pin, allowed, slew, _ in found] == [("u1/A", limit, limit + 0.01)], found


def test_yosys_reads_without_warning(tmp_path):
    path = written_library(tmp_path)
    code, output = run_yosys(path)
    assert code == 0, output
    assert complaints(output) == [], output


def test_yosys_error_is_caught(tmp_path):
    path = written_library(tmp_path)
    path.write_text(path.read_text()[:2000])
    code, output = run_yosys(path)
    assert code != 0
    assert complaints(output), output


# Input edge of the runs

def edge_library(tmp_path):
    from ugrafit import edge
    header = made_up_header()
    header.driver_waveform = edge.load_edge()
    header.driver_slews = (1.0, 20.0, 320.0)
    path = tmp_path / f"{CELL}_edge.lib"
    write_file(path, header, made_up_cell())
    return path, header.driver_waveform


def test_driver_waveform_takes_each_slew_between_the_thresholds(tmp_path):
    path, shape = edge_library(tmp_path)
    text = path.read_text()
    block = text[text.index("normalized_driver_waveform (driver_waveform_template)"):]
    block = block[:block.index("\n  }")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block[block.index("values"):])]
    assert len(rows) == 3
    shares = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', block).group(1).split(",")]
    for slew, row in zip((1.0, 20.0, 320.0), rows):
        span = np.interp(0.9, shares, row) - np.interp(0.1, shares, row)
        print(f"driver waveform at {slew:g} ps: 10 to 90% in {span:.4f} ps, whole edge {row[-1]:.3f} ps")
        assert span == pytest.approx(slew, rel=1e-4)
    assert shares[0] == 0 and shares[-1] == 1 and len(shares) == len(shape.shares)


def test_driver_waveform_reads_without_warning(tmp_path):
    path, _ = edge_library(tmp_path)
    code, output = run_sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {LIBRARY}/{CELL}"])
    assert code == 0 and complaints(output) == [], output
    code, output = run_yosys(path)
    print(output)
    assert code == 0 and complaints(output) == [], output


def test_driver_waveform_without_slews_fails(tmp_path):
    from ugrafit import edge
    header = made_up_header()
    header.driver_waveform = edge.load_edge()
    with pytest.raises(ValueError, match="driver slews needs at least two points"):
        write_file(tmp_path / "x.lib", header, made_up_cell())
    header.driver_slews = (20.0, 5.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        write_file(tmp_path / "x.lib", header, made_up_cell())


def test_driver_waveform_with_unequal_edge_thresholds_fails(tmp_path):
    from ugrafit import edge
    header = made_up_header()
    header.driver_waveform = edge.load_edge()
    header.driver_slews = (1.0, 320.0)
    header.thresholds = {**header.thresholds, "slew_upper_threshold_pct_fall": 80.0}
    with pytest.raises(ValueError, match="rise and fall slew thresholds must agree"):
        write_file(tmp_path / "x.lib", header, made_up_cell())
