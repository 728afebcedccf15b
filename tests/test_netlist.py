# Netlist reader and netlist check tests

from pathlib import Path

import pytest

from ugrafit.flow.mapping import MappingError, cell_kind, check_netlist, library_pins
from ugrafit.flow.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "mapping"
NETLISTS = CASES / "netlists"
TOP = "tiny"


def made_up_pins():
    pins = {}
    for name in ("inv", "nand2", "nor2", "buf"):
        pins.update(library_pins(CASES / f"{name}.lib"))
    return pins


def edited(tmp_path, old, new):
    text = (NETLISTS / "good.v").read_text()
    assert old in text, old
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new, 1))
    return path


# Reader

def test_reads_ports_instances_and_assigns():
    module = read_netlist(NETLISTS / "good.v", TOP)
    print(f"read {module.name}: {len(module.ports)} ports, {len(module.instances)} instances, {len(module.assigns)} assign")
    assert [(port.name, port.direction, port.width) for port in module.ports] == [
        ("a", "input", 2),
        ("b", "input", 1),
        ("y", "output", 2),
        ("z", "output", 1),
    ]
    assert module.port("a").nets() == ["a[1]", "a[0]"]
    assert module.port("b").nets() == ["b"]
    assert module.instance_names() == {"_1_", "_2_", "_3_", "_4_"}
    assert module.pin_nets("_1_") == {"A": "a[0]", "B": "a[1]", "Y": "_0_"}
    assert module.pin_nets("_3_") == {"A": "n$1", "B": "b", "Y": "y[0]"}
    assert module.instance("_4_").cell == "MADEUP_BUFx2"
    assert [(assign.target, assign.source, assign.line) for assign in module.assigns] == [("z", "y[0]", 32)]


def test_unknown_instance_and_port_fail():
    module = read_netlist(NETLISTS / "good.v", TOP)
    with pytest.raises(NetlistError, match="no instance _9_"):
        module.pin_nets("_9_")
    with pytest.raises(NetlistError, match="no port q"):
        module.port("q")


@pytest.mark.parametrize(
    "source, bits",
    [
        ("1'b0", ["1'b0"]),
        ("1'h1", ["1'b1"]),
        ("1'bx", ["1'bx"]),
        ("{ a[0], 1'b1 }", ["a[0]", "1'b1"]),
        ("2'b10", ["1'b1", "1'b0"]),
        ("2'h3", ["1'b1", "1'b1"]),
        ("a", ["a[1]", "a[0]"]),
        ("a[0:0]", ["a[0]"]),
    ],
)
def test_assign_sources(tmp_path, source, bits):
    width = len(bits)
    target = "y" if width == 2 else "z"
    path = edited(tmp_path, "  assign z = y[0];", f"  assign {target} = {source};")
    module = read_netlist(path, TOP)
    found = [assign.source for assign in module.assigns]
    print(f"assign {target} = {source} reads as {found}")
    assert found == bits


@pytest.mark.parametrize(
    "case, line, match",
    [
        ("garbled.v", 16, r"expected \), found '\]'"),
        ("missing_comma.v", 21, "expected ',' or '\\)' after pin A of instance _2_"),
        ("cut_off.v", 23, "no closing ';'"),
    ],
)
def test_garbled_netlists_fail_naming_the_line(case, line, match):
    with pytest.raises(NetlistError, match=match) as error:
        read_netlist(NETLISTS / case, TOP)
    print(f"{case}: {error.value}")
    assert f"line {line}:" in str(error.value)


@pytest.mark.parametrize(
    "old, new, match",
    [
        ("    .B(a[1]),", "    .B(a[2]),", r"bit 2 is outside a\[1:0\]"),
        ("    .B(a[1]),", "    .B(q),", "net q is not declared"),
        ("    .B(a[1]),", "    .B(b[0]),", "b is a scalar"),
        ("    .B(a[1]),", "    .B(a),", "connects 2 bits"),
        ("    .B(a[1]),", "    .B(a[1]),\n    .B(a[0]),", "connects pin B twice"),
        ("  MADEUP_INVx1 _2_ (", "  MADEUP_INVx1 _1_ (", "_1_ is used twice"),
        ("  MADEUP_INVx1 _2_ (\n    .A(_0_),\n    .Y(\\n$1 )", "  MADEUP_INVx1 _2_ (\n    _0_,\n    \\n$1 ", "by position"),
        ("  input b;\n", "", "port b of module tiny has no direction"),
        ("  wire _0_;", "  input _0_;", "not in the port list"),
        ("  output z;", "  output z;\n  input z;", "declared output and again input"),
        ("  wire _0_;", "  wire [1:0] z;", "declared again with another range"),
        ("  assign z = y[0];", "  assign z = y;", "assign of 2 bits to 1 bits"),
        ("  assign z = y[0];", "  assign z = 'b1;", "cannot read constant"),
        ("  assign z = y[0];", "  always z = y[0];", "starts with 'always'"),
        ("endmodule", "", "has no endmodule"),
        ("  assign z = y[0];", "  assign z = y[0] # 1;", "cannot read"),
    ],
)
def test_unreadable_netlists_fail(tmp_path, old, new, match):
    path = edited(tmp_path, old, new)
    with pytest.raises(NetlistError, match=match) as error:
        read_netlist(path, TOP)
    print(f"{old.strip()!r} -> {new.strip()!r}: {error.value}")
    assert "line" in str(error.value) or "endmodule" in str(error.value)


def test_missing_netlist_and_top_fail(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_netlist(tmp_path / "absent.v", TOP)
    with pytest.raises(NetlistError, match=r"no module adder4 \(it has tiny\)"):
        read_netlist(NETLISTS / "good.v", "adder4")
    empty = tmp_path / "empty.v"
    empty.write_text("")
    with pytest.raises(NetlistError, match="no module tiny"):
        read_netlist(empty, TOP)
    binary = tmp_path / "binary.v"
    binary.write_bytes(b"module \xff\xfe")
    with pytest.raises(NetlistError, match="cannot be read"):
        read_netlist(binary, TOP)


# Netlist check

def test_good_netlist_passes():
    counts = check_netlist(NETLISTS / "good.v", TOP, made_up_pins())
    print(f"good.v: {counts}")
    assert counts == {"MADEUP_BUFx2": 1, "MADEUP_INVx1": 1, "MADEUP_NAND2xp33": 1, "MADEUP_NOR2xp33": 1}


@pytest.mark.parametrize(
    "case, match",
    [
        ("constant.v", r"line 25: constant driver, 1'b0 on _3_/B"),
        ("constant_assign.v", r"line 32: constant driver, assign z = 1'b1"),
        ("undriven.v", r"net _5_ is read by _3_/B and driven by nothing"),
        ("undriven_output.v", r"net z is read by output port z and driven by nothing"),
        ("double.v", r"net _0_ has 2 drivers: _1_/Y, _2_/Y"),
        ("double_port.v", r"net b has 2 drivers: input port b, _4_/Y"),
        ("unknown_cell.v", r"instance _4_ is a MADEUP_XOR2xp5, which is not in the mapping library"),
        ("unknown_pin.v", r"line 29: instance _4_ connects pin C, which MADEUP_BUFx2 does not have"),
        ("garbled.v", r"garbled.v line 16"),
        ("cut_off.v", r"cut_off.v line 23"),
    ],
)
def test_bad_netlists_fail(case, match):
    with pytest.raises(MappingError, match=match) as error:
        check_netlist(NETLISTS / case, TOP, made_up_pins())
    print(f"{case}: {error.value}")


def test_open_input_fails(tmp_path):
    path = edited(tmp_path, "    .A(b),", "    .A(),")
    with pytest.raises(MappingError, match="input A of _4_ is not connected"):
        check_netlist(path, TOP, made_up_pins())


def test_open_output_passes(tmp_path):
    path = edited(tmp_path, "    .Y(y[1])", "    .Y()")
    path.write_text(path.read_text().replace("  assign z = y[0];", "  assign z = y[0];\n  assign y[1] = b;"))
    counts = check_netlist(path, TOP, made_up_pins())
    print(f"open output: {counts}")
    assert counts["MADEUP_BUFx2"] == 1


def test_undriven_assign_source_fails(tmp_path):
    path = edited(tmp_path, "  assign z = y[0];", "  assign z = _0_;\n  wire _7_;\n  assign y[1] = _7_;")
    path.write_text(path.read_text().replace("    .Y(y[1])", "    .Y()"))
    with pytest.raises(MappingError, match="net _7_ is read by assign on line 34 and driven by nothing"):
        check_netlist(path, TOP, made_up_pins())


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("module tiny(a, z);\n  input a;\n  output z;\n  assign z = a;\nendmodule\n")
    with pytest.raises(MappingError, match="holds no cell"):
        check_netlist(path, TOP, made_up_pins())


@pytest.mark.parametrize(
    "cell, kind",
    [
        ("NAND2xp33_ASAP7_75t_R", "NAND2xp33"),
        ("INVx1_ASAP7_75t_L", "INVx1"),
        ("XOR2xp5_ASAP7_75t_SL", "XOR2xp5"),
        ("INVx1_ASAP7_75t_nokit", "INVx1_ASAP7_75t_nokit"),
        ("MADEUP_BUFx2", "MADEUP_BUFx2"),
    ],
)
def test_cell_kind(cell, kind):
    assert cell_kind(cell) == kind


def test_unclosed_comment_fails(tmp_path):
    path = edited(tmp_path, "  wire _0_;", "  wire _0_; /* never closed")
    with pytest.raises(NetlistError, match="line 12: comment is never closed"):
        read_netlist(path, TOP)
