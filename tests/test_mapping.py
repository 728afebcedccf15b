# Mapping library and Yosys mapping tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ugrafit.catalogue import load_catalogue
from ugrafit.corners import read_table
from ugrafit.flow import mapping
from ugrafit.flow.mapping import MappingError, library_pins, map_design, merge_libraries, written_cells
from ugrafit.flow.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
CASES = Path(__file__).parent / "cases" / "mapping"
DESIGNS = CASES / "designs"
ADDER = ROOT / "designs" / "adder4.v"
MADE_UP = ("inv", "nand2", "nor2", "buf")
MAPPING_KINDS = ("NAND2xp33", "NOR2xp33", "INVx1", "BUFx2", "BUFx3")


# Tools and build files

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, and this test needs it")
    return path


def complaints(output):
    return [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]


def needed(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        pytest.fail(
            f"{len(missing)} build file(s) are missing, first {', '.join(missing[:4])}; "
            f"run 'make' (ugrafit characterize) or set UGRAFIT_BUILD before these tests",
            pytrace=False,
        )
    return [Path(path) for path in paths]


def corners():
    return list(read_table(ROOT / "corners.toml"))


def tt_files(cells):
    return needed([BUILD / "lib" / "tt" / f"{cell}.lib" for cell in cells])


def flavour_cells(flavour):
    try:
        cells = written_cells(BUILD / "lib", flavour, corners())
    except MappingError as error:
        pytest.fail(f"{error}; run 'make' (ugrafit characterize) or set UGRAFIT_BUILD before these tests", pytrace=False)
    if not cells:
        pytest.fail(f"no {flavour} cell is written at every corner under {BUILD / 'lib'}", pytrace=False)
    return cells


def made_up_library(tmp_path, names=MADE_UP, label="made_up"):
    path = tmp_path / f"{label}.lib"
    merge_libraries([CASES / f"{name}.lib" for name in names], path, label)
    return path


def mapped(tmp_path, library, design, top):
    netlist = tmp_path / f"{top}.v"
    counts = map_design(library, design, top, netlist, tmp_path / f"{top}.log")
    print(f"mapped {design.name} with {library.name}: {counts}")
    return counts, read_netlist(netlist, top)


def equivalent(tmp_path, library, netlist, top="adder4", design=ADDER):
    """Whether Yosys proves the netlist, with the library's cell functions, equal to the RTL (None when it cannot run)."""
    script = tmp_path / "equivalence.ys"
    script.write_text(
        f"read_verilog {design}\n"
        f"rename {top} gold\n"
        f"read_liberty -ignore_miss_func {library}\n"
        f"read_verilog {netlist}\n"
        f"rename {top} gate\n"
        "proc\n"
        "miter -equiv -flatten -make_outputs gold gate miter\n"
        "sat -verify -prove trigger 0 miter\n"
    )
    result = subprocess.run([tool("yosys"), "-s", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode == 0 and "SAT proof finished - no model found: SUCCESS!" in output:
        proved = True
    elif result.returncode != 0 and "ERROR: Called with -verify and proof did fail!" in output:
        proved = False
    else:
        proved = None
    print(f"equivalence of mapped {netlist.name} with RTL {design.name}: {({True: 'proved', False: 'refuted'}).get(proved, 'not run')}")
    return proved


def cell_text(path):
    """The one cell group of a per-cell file, as the file holds it."""
    text = path.read_text()
    return text[text.index("\n  cell ("):text.rstrip().rindex("}")]


def template_texts(path):
    blocks = re.findall(r"(\n  lu_table_template \((\w+)\) \{.*?\n  \})", path.read_text(), re.S)
    return {name: block for block, name in blocks}


def slew_limit_problems(path):
    """Where the header default_max_transition, an input pin's max_transition and the last slew index points disagree."""
    library = mapping._read_library(path)
    defaults = [statement.value for statement in library.header if statement.keyword == "default_max_transition"]
    if len(defaults) != 1:
        return [f"{path} holds {len(defaults)} default_max_transition statements"]
    default = float(defaults[0])
    templates = {template.arguments[0]: template for template in library.templates}

    # Compare every input pin and the end of every table's slew index with the default
    problems, pins, tables = [], 0, 0
    for cell in library.cells:
        for pin in (statement for statement in cell.body if statement.keyword == "pin" and statement.is_group):
            where = f"{cell.arguments[0]}/{pin.arguments[0]}"
            if mapping._attribute(pin, "direction") == "input":
                pins += 1
                limit = mapping._attribute(pin, "max_transition")
                if limit is None:
                    problems.append(f"input pin {where} has no single max_transition")
                elif float(limit) != default:
                    problems.append(f"input pin {where} has max_transition {limit} against default {defaults[0]}")
            for timing in (statement for statement in pin.body if statement.keyword == "timing" and statement.is_group):
                for table in (statement for statement in timing.body if statement.is_group):
                    tables += 1
                    own = [statement for statement in table.body if statement.keyword == "index_1"]
                    template = templates.get(table.arguments[0] if table.arguments else None)
                    index = own or ([statement for statement in template.body if statement.keyword == "index_1"] if template else [])
                    if len(index) != 1:
                        problems.append(f"{table.keyword} of {where} has no single index_1")
                        continue
                    last = index[0].arguments[0].split(",")[-1].strip()
                    if float(last) != default:
                        problems.append(f"{table.keyword} of {where} ends its slew index at {last} against default {defaults[0]}")
    if not pins or not tables:
        problems.append(f"{path} holds {pins} input pins and {tables} tables")
    print(f"{path.name}: default_max_transition {defaults[0]}, {pins} input pins, {tables} tables, {len(problems)} problems")
    return problems


# Written cells

def touch(root, corner, *cells):
    folder = root / corner
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.lib").write_text("")


def test_written_cells_need_every_corner(tmp_path):
    touch(tmp_path, "tt", "NAND2xp33_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
    touch(tmp_path, "ss", "INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
    touch(tmp_path, "ff", "NAND2xp33_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
    found = written_cells(tmp_path, "R", ["tt", "ss", "ff"])
    print(f"written at tt, ss and ff: {found}")
    assert found == ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]
    assert written_cells(tmp_path, "R", ["tt", "ss"]) == ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]


def test_written_cells_match_the_exact_suffix(tmp_path):
    for corner in ("tt", "ss"):
        touch(tmp_path, corner, "INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_SL", "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_LX", "_ASAP7_75t_L")
    assert written_cells(tmp_path, "L", ["tt", "ss"]) == ["INVx1_ASAP7_75t_L"]
    assert written_cells(tmp_path, "SL", ["tt", "ss"]) == ["INVx1_ASAP7_75t_SL"]
    assert written_cells(tmp_path, "R", ["tt", "ss"]) == ["INVx1_ASAP7_75t_R"]


def test_written_cells_refuse_bad_input(tmp_path):
    touch(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    with pytest.raises(MappingError, match="flavour 'nokit'"):
        written_cells(tmp_path, "nokit", ["tt"])
    with pytest.raises(MappingError, match="Liberty folder .*ss does not exist"):
        written_cells(tmp_path, "R", ["tt", "ss"])
    with pytest.raises(MappingError, match="no corner"):
        written_cells(tmp_path, "R", [])


# Merge of made-up cells

def test_merge_keeps_cells_and_templates(tmp_path):
    path = made_up_library(tmp_path)
    text = path.read_text()
    print(f"merged {', '.join(MADE_UP)} into {path.name}")
    assert text.startswith("library (made_up) {\n")
    assert text.count("library (") == 1
    assert text.count("lu_table_template (delay_2x2)") == 1
    assert text.count("lu_table_template (delay_2x3)") == 1
    assert text.count('comment : "made-up cell for the mapping tests";') == 1
    assert "whose comment differs" not in text
    for name in MADE_UP:
        assert cell_text(CASES / f"{name}.lib") in text
    assert text.index("lu_table_template (delay_2x3)") < text.index("  cell (")
    assert library_pins(path) == {
        "MADEUP_INVx1": {"A": "input", "Y": "output"},
        "MADEUP_NAND2xp33": {"A": "input", "B": "input", "Y": "output"},
        "MADEUP_NOR2xp33": {"A": "input", "B": "input", "Y": "output"},
        "MADEUP_BUFx2": {"A": "input", "Y": "output"},
    }


def test_merged_made_up_library_reads_without_warning(tmp_path):
    path = made_up_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell made_up/MADEUP_NAND2xp33\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"OpenSTA read {path.name}: status {result.returncode}, {len(complaints(output))} complaints")
    assert result.returncode == 0 and complaints(output) == [], output
    assert "Cell MADEUP_NAND2xp33" in output
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and complaints(result.stdout + result.stderr) == [], result.stdout + result.stderr


@pytest.mark.parametrize(
    "files, match",
    [
        (["inv", "template_clash"], r"lu_table_template delay_2x2 of .*template_clash.lib line 28 differs from the one in .*inv.lib"),
        (["template_clash", "inv"], r"lu_table_template delay_2x2 of .*inv.lib line 28 differs from the one in .*template_clash.lib"),
        (["inv", "header_differs"], r"header of .*header_differs.lib differs .*'nom_temperature : 100;' against 'nom_temperature : 25;'"),
        (["header_differs", "inv"], r"header of .*inv.lib differs .*'nom_temperature : 25;' against 'nom_temperature : 100;'"),
        (["inv", "nand2", "inv"], r"cell MADEUP_INVx1 is in both .*inv.lib and .*inv.lib"),
        (["inv", "cut_off"], r"cut_off.lib line 105: text ends after fall_tra \(the file is cut off\)"),
        (["garbled", "inv"], r"garbled.lib line 35: area is followed by '0'"),
        (["inv", "absent"], r"absent.lib does not exist"),
    ],
)
def test_merge_refuses(tmp_path, files, match):
    with pytest.raises(MappingError, match=match) as error:
        merge_libraries([CASES / f"{name}.lib" for name in files], tmp_path / "merged.lib", "merged")
    print(f"{' + '.join(files)}: {error.value}")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_refuses_a_missing_closing_brace(tmp_path):
    text = (CASES / "inv.lib").read_text()
    cut = tmp_path / "inv.lib"
    cut.write_text(text[: text.rstrip().rindex("}")])
    with pytest.raises(MappingError, match="text ends inside a group") as error:
        merge_libraries([CASES / "nand2.lib", cut], tmp_path / "merged.lib", "merged")
    print(f"inv.lib without its last brace: {error.value}")


HEADER_EDITS = [
    ('time_unit : "1ps";', 'time_unit : "1ns";'),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.63;"),
    ("    voltage : 0.7;", "    voltage : 0.77;"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"),
    ("  default_operating_conditions : PVT_0P7V_25C;\n", ""),
]


@pytest.mark.parametrize("old, new", HEADER_EDITS, ids=[edit[0].split()[0] for edit in HEADER_EDITS])
def test_merge_refuses_any_header_difference(tmp_path, old, new):
    text = (CASES / "buf.lib").read_text()
    assert old in text
    edited = tmp_path / "buf_edited.lib"
    edited.write_text(text.replace(old, new, 1))
    with pytest.raises(MappingError, match="header of .* differs"):
        merge_libraries([CASES / "inv.lib", edited], tmp_path / "merged.lib", "merged")
    with pytest.raises(MappingError, match="header of .* differs"):
        merge_libraries([edited, CASES / "inv.lib"], tmp_path / "merged.lib", "merged")


def test_merge_allows_other_names_and_comments(tmp_path):
    text = (CASES / "buf.lib").read_text()
    edited = tmp_path / "buf_renamed.lib"
    edited.write_text(text.replace("library (made_up_buf)", "library (another_name)").replace("made-up buffer", "other text"))
    merge_libraries([CASES / "inv.lib", edited], tmp_path / "merged.lib", "merged")
    assert "other text" not in (tmp_path / "merged.lib").read_text()


SLEW_CASES = (CASES / "max_transition_50.lib", CASES / "max_transition_80.lib")


def test_slew_cases_keep_their_limits_at_the_last_slew():
    assert [slew_limit_problems(path) for path in SLEW_CASES] == [[], []]


@pytest.mark.parametrize(
    "old, new, problem",
    [
        ("      max_transition : 80;\n", "      max_transition : 80.01;\n", "input pin MADEUP_BUFx4/A has max_transition 80.01 against default 80"),
        ("      max_transition : 80;\n", "      max_transition : 79.99;\n", "input pin MADEUP_BUFx4/A has max_transition 79.99 against default 80"),
        ("      max_transition : 80;\n", "", "input pin MADEUP_BUFx4/A has no single max_transition"),
        ('    index_1 ("5, 80");', '    index_1 ("5, 80.01");', "cell_rise of MADEUP_BUFx4/Y ends its slew index at 80.01 against default 80"),
        ("  default_max_transition : 80;\n", "", "holds 0 default_max_transition statements"),
    ],
    ids=["pin above", "pin below", "pin without limit", "index past", "no default"],
)
def test_slew_limit_check_finds_a_disagreement(tmp_path, old, new, problem):
    text = SLEW_CASES[1].read_text()
    assert old in text
    edited = tmp_path / "max_transition_edited.lib"
    edited.write_text(text.replace(old, new, 1))
    problems = slew_limit_problems(edited)
    assert problems and problem in problems[0], problems


@pytest.mark.parametrize("order", ["50 first", "80 first"])
def test_merge_refuses_unequal_max_transition(tmp_path, order):
    paths = list(SLEW_CASES) if order == "50 first" else list(reversed(SLEW_CASES))
    first, other = (50, 80) if order == "50 first" else (80, 50)
    message = (f"header of {paths[1]} differs from that of {paths[0]}: "
               f"'default_max_transition : {other};' against 'default_max_transition : {first};'")
    with pytest.raises(MappingError, match=re.escape(message)) as error:
        merge_libraries(paths, tmp_path / "merged.lib", "merged")
    print(f"{order}: {error.value}")
    assert not (tmp_path / "merged.lib").exists()


@pytest.mark.parametrize("value, merges", [("50", True), ("50.01", False), ("49.99", False)])
def test_merge_needs_equal_max_transition(tmp_path, value, merges):
    # Edit the header line alone, which leaves the cell's own pin limit at 80
    text = SLEW_CASES[1].read_text()
    edited = tmp_path / "max_transition_edited.lib"
    edited.write_text(text.replace("  default_max_transition : 80;\n", f"  default_max_transition : {value};\n", 1))
    assert edited.read_text() != text
    for paths in ([SLEW_CASES[0], edited], [edited, SLEW_CASES[0]]):
        if merges:
            merge_libraries(paths, tmp_path / "merged.lib", "merged")
            continue
        with pytest.raises(MappingError, match=re.escape(f"'default_max_transition : {value};'")) as error:
            merge_libraries(paths, tmp_path / "merged.lib", "merged")
        print(f"default_max_transition {value} against 50: {error.value}")


def test_merge_refuses_a_header_without_max_transition(tmp_path):
    text = SLEW_CASES[0].read_text()
    edited = tmp_path / "max_transition_absent.lib"
    edited.write_text(text.replace("  default_max_transition : 50;\n", "", 1))
    assert edited.read_text() != text
    for paths in ([SLEW_CASES[0], edited], [edited, SLEW_CASES[0]]):
        with pytest.raises(MappingError, match="header of .* differs") as error:
            merge_libraries(paths, tmp_path / "merged.lib", "merged")
        print(f"no default_max_transition: {error.value}")


def test_merge_refuses_bad_arguments(tmp_path):
    with pytest.raises(MappingError, match="no Liberty file"):
        merge_libraries([], tmp_path / "merged.lib", "merged")
    with pytest.raises(MappingError, match="not a Liberty identifier"):
        merge_libraries([CASES / "inv.lib"], tmp_path / "merged.lib", "bad name")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  time_unit : \"1ps\";\n}\n")
    with pytest.raises(MappingError, match="holds no cell"):
        merge_libraries([empty], tmp_path / "merged.lib", "merged")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (x) {\xff\xfe")
    with pytest.raises(MappingError, match="cannot be read"):
        merge_libraries([binary], tmp_path / "merged.lib", "merged")
    two = tmp_path / "two.lib"
    two.write_text((CASES / "inv.lib").read_text() * 2)
    with pytest.raises(MappingError, match="exactly one library group"):
        merge_libraries([two], tmp_path / "merged.lib", "merged")


def test_library_pins_refuse_a_pin_without_direction(tmp_path):
    text = (CASES / "inv.lib").read_text()
    edited = tmp_path / "inv.lib"
    edited.write_text(text.replace("      direction : input;\n", "", 1))
    with pytest.raises(MappingError, match="pin A of cell MADEUP_INVx1 has no single input, output or inout direction"):
        library_pins(edited)
    with pytest.raises(MappingError, match="does not exist"):
        library_pins(tmp_path / "absent.lib")


# Yosys runs on made-up cells

def test_adder_maps_with_made_up_cells(tmp_path):
    library = made_up_library(tmp_path)
    counts, module = mapped(tmp_path, library, ADDER, "adder4")
    assert equivalent(tmp_path, library, tmp_path / "adder4.v") is True
    assert set(counts) <= {"MADEUP_INVx1", "MADEUP_NAND2xp33", "MADEUP_NOR2xp33", "MADEUP_BUFx2"}
    assert module.assigns == []
    assert [(port.name, port.direction, port.width) for port in module.ports] == [
        ("a", "input", 4),
        ("b", "input", 4),
        ("cin", "input", 1),
        ("sum", "output", 4),
        ("cout", "output", 1),
        ("gt", "output", 1),
        ("allset", "output", 1),
    ]
    assert sum(counts.values()) == len(module.instance_names())


def constrained(tmp_path, constraints):
    library = made_up_library(tmp_path)
    mapped(tmp_path, library, ADDER, "adder4")
    script = tmp_path / "constraints.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        f"read_verilog {tmp_path / 'adder4.v'}\n"
        "link_design adder4\n"
        f"read_sdc {constraints}\n"
        "check_setup -verbose -unconstrained_endpoints -no_input_delay -no_clock -loops\n"
        "report_checks -path_delay max -format end -group_path_count 20\n"
    )
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"OpenSTA with {constraints.name}: status {result.returncode}, complaints {complaints(output)}")
    return result.returncode, output


def test_constraints_cover_every_port(tmp_path):
    code, output = constrained(tmp_path, ROOT / "designs" / "adder4.sdc")
    assert code == 0 and complaints(output) == [], output
    endpoints = re.findall(r"^(\S+) \(output\)", output, re.M)
    assert sorted(endpoints) == sorted(["sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout", "gt", "allset"]), output


def test_constraints_without_output_delay_are_caught(tmp_path):
    constraints = tmp_path / "no_output_delay.sdc"
    text = (ROOT / "designs" / "adder4.sdc").read_text()
    assert "set_output_delay" in text
    constraints.write_text("".join(line for line in text.splitlines(True) if not line.startswith("set_output_delay")))
    code, output = constrained(tmp_path, constraints)
    assert "Warning: There are 7 unconstrained endpoints." in complaints(output), output


def test_direct_connections_become_buffers(tmp_path):
    library = made_up_library(tmp_path)
    counts, module = mapped(tmp_path, library, DESIGNS / "direct.v", "direct")
    assert counts["MADEUP_BUFx2"] == 4
    assert module.assigns == []
    assert equivalent(tmp_path, library, tmp_path / "direct.v", "direct", DESIGNS / "direct.v") is True


def test_equivalence_check_finds_a_wrong_cell(tmp_path):
    library = made_up_library(tmp_path)
    mapped(tmp_path, library, ADDER, "adder4")
    netlist = tmp_path / "adder4.v"
    text = netlist.read_text()
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace("MADEUP_NAND2xp33", "MADEUP_NOR2xp33", 1))
    assert wrong.read_text() != text
    assert equivalent(tmp_path, library, wrong) is False
    assert equivalent(tmp_path, library, tmp_path / "absent.v") is None


def second_buffer(tmp_path):
    path = tmp_path / "bufx3.lib"
    path.write_text((CASES / "buf.lib").read_text().replace("MADEUP_BUFx2", "MADEUP_BUFx3").replace("made_up_buf", "made_up_bufx3"))
    return path


@pytest.mark.parametrize("order", ["BUFx2 first", "BUFx3 first"])
def test_buffer_is_the_first_by_name(tmp_path, order):
    buffers = [CASES / "buf.lib", second_buffer(tmp_path)]
    if order == "BUFx3 first":
        buffers.reverse()
    library = tmp_path / "buffers.lib"
    merge_libraries([CASES / "inv.lib", CASES / "nand2.lib", *buffers], library, "buffers")
    counts, _ = mapped(tmp_path, library, DESIGNS / "direct.v", "direct")
    assert counts.get("MADEUP_BUFx2") == 4 and "MADEUP_BUFx3" not in counts


def test_library_without_buffer_fails(tmp_path):
    library = made_up_library(tmp_path, ("inv", "nand2", "nor2"), "no_buffer")
    with pytest.raises(MappingError, match="has no buffer") as error:
        map_design(library, ADDER, "adder4", tmp_path / "adder4.v", tmp_path / "adder4.log")
    print(f"INVx1, NAND2xp33 and NOR2xp33 alone: {error.value}")


@pytest.mark.parametrize(
    "design, match",
    [
        ("loop", r"status 1 \(ERROR: Found 1 problems in 'check -assert'.\)"),
        ("conflict", r"yosys warned .* 'Warning: multiple conflicting drivers"),
        ("undriven", r"yosys warned .* is used but has no driver"),
        ("constant", r"constant driver, 1'b1 on .*/A"),
    ],
)
def test_bad_designs_fail(tmp_path, design, match):
    library = made_up_library(tmp_path)
    with pytest.raises(MappingError, match=match) as error:
        map_design(library, DESIGNS / f"{design}.v", design, tmp_path / f"{design}.v", tmp_path / f"{design}.log")
    print(f"{design}: {error.value}")
    assert (tmp_path / f"{design}.log").stat().st_size > 0


def test_library_without_gate_fails(tmp_path):
    library = made_up_library(tmp_path, ("inv", "buf"), "inv_buf")
    with pytest.raises(MappingError, match=r"yosys stopped with status \d+ \(ERROR: ABC") as error:
        map_design(library, ADDER, "adder4", tmp_path / "adder4.v", tmp_path / "adder4.log")
    print(f"INVx1 and BUFx2 alone: {error.value}")
    assert not (tmp_path / "adder4.v").exists()


def test_missing_inputs_fail(tmp_path):
    library = made_up_library(tmp_path)
    with pytest.raises(MappingError, match="design .*absent.v does not exist"):
        map_design(library, tmp_path / "absent.v", "adder4", tmp_path / "n.v", tmp_path / "n.log")
    with pytest.raises(MappingError, match="mapping library .*absent.lib does not exist"):
        map_design(tmp_path / "absent.lib", ADDER, "adder4", tmp_path / "n.v", tmp_path / "n.log")
    with pytest.raises(MappingError, match=r"status 1 \(ERROR: Module `nokit' not found"):
        map_design(library, ADDER, "nokit", tmp_path / "n.v", tmp_path / "n.log")


def test_script_needs_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("UGRAFIT_")}
    result = subprocess.run([tool("yosys"), "-c", str(mapping.MAP_SCRIPT)], env=environment, capture_output=True, text=True)
    print(f"map.tcl without UGRAFIT_LIBERTY: status {result.returncode}")
    assert result.returncode != 0
    assert "UGRAFIT_LIBERTY is not set" in result.stdout + result.stderr


def test_missing_yosys_fails(tmp_path, monkeypatch):
    library = made_up_library(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(library, ADDER, "adder4", tmp_path / "n.v", tmp_path / "n.log")


def test_time_out_fails(tmp_path, monkeypatch):
    library = made_up_library(tmp_path)
    monkeypatch.setattr(mapping, "YOSYS_SAFETY_SECONDS", 0.01)
    with pytest.raises(MappingError, match="did not finish"):
        map_design(library, ADDER, "adder4", tmp_path / "n.v", tmp_path / "n.log")


@pytest.mark.parametrize(
    "script, match",
    [
        ("yosys -import\nputs done\n", "check did not report zero problems"),
        ("yosys -import\ncheck\n", "wrote no netlist"),
        ("yosys -import\nputs {Warning: made-up warning}\ncheck\n", "yosys warned 1 time"),
        ("yosys -import\nputs {ERROR: made-up error}\ncheck\n", "reported 'ERROR: made-up error' and still exited 0"),
    ],
)
def test_incomplete_runs_fail(tmp_path, monkeypatch, script, match):
    library = made_up_library(tmp_path)
    path = tmp_path / "script.tcl"
    path.write_text(script)
    monkeypatch.setattr(mapping, "MAP_SCRIPT", path)
    with pytest.raises(MappingError, match=match):
        map_design(library, ADDER, "adder4", tmp_path / "n.v", tmp_path / "n.log")


# Written build

def test_merge_of_written_files(tmp_path):
    cells = flavour_cells("R")
    files = tt_files(cells)
    path = tmp_path / "ugrafit_R_tt.lib"
    merged = merge_libraries(files, path, "ugrafit_R_tt")
    text = path.read_text()
    print(f"merged {len(files)} R files at tt into {path.name}")
    assert merged == cells
    assert text.startswith("library (ugrafit_R_tt) {\n")
    templates = {}
    for file in files:
        assert cell_text(file) in text, file
        templates.update(template_texts(file))
    for name, block in templates.items():
        assert text.count(f"lu_table_template ({name})") == 1
        assert block in text
    assert text.count("lu_table_template (") == len(templates)

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"OpenSTA read: status {result.returncode}, complaints {complaints(output)}")
    assert result.returncode == 0 and complaints(output) == [], output
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"Yosys read: status {result.returncode}, complaints {complaints(output)}")
    assert result.returncode == 0 and complaints(output) == [], output


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_merged_written_files_keep_one_max_transition(tmp_path, flavour):
    cells = flavour_cells(flavour)
    for corner in corners():
        files = needed([BUILD / "lib" / corner / f"{cell}.lib" for cell in cells])
        path = tmp_path / f"ugrafit_{flavour}_{corner}.lib"
        merge_libraries(files, path, f"ugrafit_{flavour}_{corner}")
        assert slew_limit_problems(path) == []


def test_written_files_of_two_corners_do_not_merge(tmp_path):
    cell = flavour_cells("R")[0]
    files = needed([BUILD / "lib" / "tt" / f"{cell}.lib", BUILD / "lib" / "ss" / f"{cell}.lib"])
    with pytest.raises(MappingError, match="header of .* differs") as error:
        merge_libraries(files, tmp_path / "merged.lib", "merged")
    print(f"{cell} at tt and ss: {error.value}")


def test_cut_off_written_file_does_not_merge(tmp_path):
    cells = flavour_cells("R")
    files = tt_files(cells[:2])
    text = files[1].read_text()
    cut = tmp_path / files[1].name
    cut.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(MappingError, match="cut off|never closed|text ends") as error:
        merge_libraries([files[0], cut], tmp_path / "merged.lib", "merged")
    print(f"{cut.name} cut at two thirds: {error.value}")


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_adder_maps_with_written_cells(tmp_path, flavour):
    cells = flavour_cells(flavour)
    library = tmp_path / f"ugrafit_{flavour}_tt.lib"
    merge_libraries(tt_files(cells), library, f"ugrafit_{flavour}_tt")
    counts, module = mapped(tmp_path, library, ADDER, "adder4")
    print(f"{flavour} written at every corner: {', '.join(mapping.cell_kind(cell) for cell in cells)}")
    assert set(counts) <= {mapping.cell_kind(cell) for cell in cells}
    assert module.assigns == []
    assert {instance.cell for instance in module.instances} <= set(cells)
    assert equivalent(tmp_path, library, tmp_path / "adder4.v") is True


@pytest.mark.parametrize("left_out", MAPPING_KINDS)
def test_adder_maps_without_one_mapping_cell(tmp_path, left_out):
    kinds = sorted({cell.kind for cell in load_catalogue(ROOT / "cells.toml").values() if cell.state is None})
    cells = [f"{kind}_ASAP7_75t_R" for kind in kinds if kind != left_out]
    library = tmp_path / "ugrafit_R_tt.lib"
    merge_libraries(tt_files(cells), library, "ugrafit_R_tt")
    print(f"R at tt without {left_out}")
    counts, module = mapped(tmp_path, library, ADDER, "adder4")
    assert left_out not in counts
    assert module.assigns == []
    assert equivalent(tmp_path, library, tmp_path / "adder4.v") is True


def test_adder_does_not_map_with_inverter_and_buffer(tmp_path):
    cells = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    library = tmp_path / "ugrafit_R_tt.lib"
    merge_libraries(tt_files(cells), library, "ugrafit_R_tt")
    with pytest.raises(MappingError, match=r"yosys stopped with status \d+ \(ERROR: ABC") as error:
        map_design(library, ADDER, "adder4", tmp_path / "adder4.v", tmp_path / "adder4.log")
    print(f"INVx1 and BUFx2 of R at tt: {error.value}")
