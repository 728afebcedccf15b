# Flip-flops: set-up, view, Liberty ff group and mapping

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ugrafit import catalogue, characterize, clocked, corners, liberty, setup
from ugrafit.flow.mapping import merge_libraries

from test_liberty import complaints, tool

ROOT = Path(__file__).resolve().parents[1]
SEQUENTIAL = Path(__file__).parent / "cases" / "catalogue" / "sequential.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
INDEX_1 = [1.0, 20.0, 80.0, 320.0]
INDEX_2 = [0.2, 2.88, 46.08]
THRESHOLDS = {f"{name}_{edge}": value for name, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                                         ("slew_lower_threshold_pct", 10.0), ("slew_upper_threshold_pct", 90.0))
              for edge in ("rise", "fall")}


# Made-up flip-flop

def surface(offset, slew_gain, load_gain):
    slew = np.array(INDEX_1)[:, None]
    load = np.array(INDEX_2)[None, :]
    return offset + slew_gain * slew + load_gain * load + 0.01 * slew * load


def made_up_view(name=CELL, **changes):
    tables = {"cell_rise": surface(40.0, 0.11, 4.1), "cell_fall": surface(44.0, 0.13, 3.3),
              "rise_transition": surface(12.0, 0.05, 8.2), "fall_transition": surface(10.0, 0.04, 6.1)}
    timing = [liberty.TimingGroup("CLK", "non_unate", tables, timing_type="rising_edge")]
    fields = {"name": name, "area": 0.2916, "inputs": [liberty.InputPin("CLK", 0.41, 0.40, clock=True), liberty.InputPin("D", 0.55, 0.52)],
              "outputs": [liberty.OutputPin("QN", "IQN", INDEX_2[-1], timing)], "index_1": list(INDEX_1), "index_2": list(INDEX_2),
              "ff": liberty.FlipFlop(("IQN", "IQNN"), "!D", "CLK")}
    fields.update(changes)
    return liberty.CellView(**fields)


def made_up_gate(name, function, pins, sense="negative_unate"):
    tables = {"cell_rise": surface(8.0, 0.1, 4.0), "cell_fall": surface(7.0, 0.1, 3.0),
              "rise_transition": surface(6.0, 0.05, 8.0), "fall_transition": surface(5.0, 0.04, 6.0)}
    timing = [liberty.TimingGroup(pin, sense, tables) for pin in pins]
    return liberty.CellView(name, 0.05, [liberty.InputPin(pin, 0.5, 0.5) for pin in pins], [liberty.OutputPin("Y", function, INDEX_2[-1], timing)],
                            list(INDEX_1), list(INDEX_2))


def header(name="ugrafit_made_up_dff_tt"):
    return liberty.LibraryHeader(name, "tt", 0.7, 25.0, 1.0, dict(THRESHOLDS), 1.0, "made-up flip-flop for the tests")


def test_ff_group_clock_pin_and_edge_arc_are_written():
    text = liberty.write_library(header(), made_up_view())
    print(text[text.index("  cell ("):])
    assert re.search(r"pin \(CLK\) \{\s+direction : input;\s+clock : true;", text)
    assert "clock : true" not in text[text.index("pin (D)"):]
    assert 'related_pin : "CLK";\n        timing_sense : non_unate;\n        timing_type : rising_edge;' in text
    assert 'ff (IQN, IQNN) {\n      clocked_on : "CLK";\n      next_state : "!D";\n    }' in text
    assert 'function : "IQN";' in text


@pytest.mark.parametrize("changes, match", [
    ({"ff": None}, "has a clock pin and no ff group"),
    ({"inputs": [liberty.InputPin("CLK", 0.41, 0.40), liberty.InputPin("D", 0.55, 0.52)]}, "a rising_edge arc from a data pin"),
    ({"ff": liberty.FlipFlop(("IQN", "D"), "!D", "CLK")}, "repeat a pin name"),
    ({"ff": liberty.FlipFlop(("IQN",), "!D", "CLK")}, "are not two names"),
    ({"ff": liberty.FlipFlop(("IQN", "IQN"), "!D", "CLK")}, "are not two names"),
    ({"ff": liberty.FlipFlop(("IQN", "IQNN"), "!E", "CLK")}, "next_state '!E' names"),
    ({"ff": liberty.FlipFlop(("IQN", "IQNN"), "!D", "CK")}, "clocked_on 'CK' names"),
])
def test_garbled_flip_flop_views_are_refused(changes, match):
    with pytest.raises(ValueError, match=match):
        liberty.write_library(header(), made_up_view(**changes))


def test_edge_arc_types_are_refused_where_they_do_not_belong():
    view = made_up_view()
    view.outputs[0].timing[0].timing_type = "combinational"
    with pytest.raises(ValueError, match="a combinational arc from a clock pin"):
        liberty.write_library(header(), view)
    view.outputs[0].timing[0].timing_type = "falling_edge"
    with pytest.raises(ValueError, match="timing_type 'falling_edge' is not one of"):
        liberty.write_library(header(), view)
    view = made_up_view()
    view.outputs[0].timing[0].when, view.outputs[0].timing[0].sdf_cond = "D", "D == 1'b1"
    with pytest.raises(ValueError, match="a rising_edge arc takes no when"):
        liberty.write_library(header(), view)
    with pytest.raises(ValueError, match=r"names \['IQNN'\], which are not inputs"):
        liberty.write_library(header(), made_up_view(outputs=[liberty.OutputPin("QN", "IQNN", INDEX_2[-1], view.outputs[0].timing)],
                                                     ff=None, inputs=[liberty.InputPin("CLK", 0.41, 0.40), liberty.InputPin("D", 0.5, 0.5)]))


def read_back(tmp_path, view):
    """OpenSTA's report of the written cell, after OpenSTA and Yosys have read its file with no complaint."""
    path = tmp_path / f"{CELL}.lib"
    liberty.write_file(path, header(), view)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell ugrafit_made_up_dff_tt/{CELL}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0 and complaints(output) == [], output
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and complaints(result.stdout + result.stderr) == [], result.stdout + result.stderr
    return output


def test_written_flip_flop_reads_in_opensta_and_yosys(tmp_path):
    output = read_back(tmp_path, made_up_view())
    assert re.search(r"CLK -> QN\s+Reg Clk to Q\s+\^ -> \^\s+\^ -> v", output), output
    assert re.search(r"IQN internal\s+IQNN internal", output), output


def test_dfflibmap_maps_a_registered_netlist_to_the_flip_flop(tmp_path):
    # Merge the made-up mapping cells with the flip-flop, as the mapping library of a flavour is merged
    views = [made_up_view(), made_up_gate("MADEUP_INVx1", "(!A)", ["A"]), made_up_gate("MADEUP_NAND2xp33", "(!(A * B))", ["A", "B"]),
             made_up_gate("MADEUP_NOR2xp33", "(!(A + B))", ["A", "B"]), made_up_gate("MADEUP_BUFx2", "A", ["A"], "positive_unate")]
    files = []
    for view in views:
        files.append(tmp_path / f"{view.name}.lib")
        liberty.write_file(files[-1], header("made_up"), view)
    merged = tmp_path / "merged.lib"
    merge_libraries(files, merged, "made_up")
    design = tmp_path / "registered.v"
    design.write_text("module registered (input clk, input a, input b, output reg q);\n"
                      "  reg ra, rb;\n"
                      "  always @(posedge clk) begin\n    ra <= a;\n    rb <= b;\n    q <= ~(ra & rb);\n  end\n"
                      "endmodule\n")
    netlist = tmp_path / "mapped.v"
    script = tmp_path / "map.ys"
    script.write_text(f"read_verilog {design}\nsynth -top registered\ndfflibmap -liberty {merged}\n"
                      f"abc -liberty {merged}\nopt_clean\nstat\nwrite_verilog -noattr {netlist}\n")
    result = subprocess.run([tool("yosys"), "-q", "-s", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    text = netlist.read_text()
    flops = re.findall(rf"^\s*{CELL}\s", text, re.M)
    used = sorted(set(re.findall(r"^\s*((?:MADEUP|DFF)\w+)\s", text, re.M)))
    print(f"{len(flops)} instances of {CELL}; cells used: {used}")
    assert len(flops) == 3
    assert "$_DFF" not in text and "\\$dff" not in text


# Set-up and view

@pytest.fixture(scope="module")
def prepared():
    cell = catalogue.select_cells(catalogue.load_catalogue(SEQUENTIAL), [CELL])[0]
    table = corners.load_corners(ROOT / "corners.toml", names=["tt"])
    return setup.prepare(cell, table["tt"])


def test_flip_flop_set_up_has_its_clock_arc(prepared):
    print(prepared.arcs, [spec.key for spec in prepared.specs], prepared.index_1, prepared.index_2)
    assert prepared.arcs == [clocked.ClockArc("CLK", "QN")]
    (spec,) = prepared.specs
    assert isinstance(spec, clocked.ClockedSpec) and spec.key == f"{CELL}/tt/CLK/-"
    assert (spec.input, spec.output, spec.levels, spec.state, spec.sense) == ("CLK", "QN", (), "-", "non_unate")
    assert prepared.index_1[0] == 1.0 and prepared.index_2[0] == 0.2


def test_clocked_view_takes_each_pins_matched_capacitance(prepared):
    fits = {(kind, edge): (lambda s, c, value=value: np.full(np.broadcast(s, c).shape, value))
            for (kind, edge), value in (((("delay", "rise")), 60.0), (("delay", "fall"), 62.0), (("transition", "rise"), 30.0),
                                        (("transition", "fall"), 28.0))}
    group = characterize.ArcGroup(prepared.arcs[0], prepared.specs, [fits])
    view = characterize.clocked_view(prepared, [group], INDEX_1, INDEX_2, {"CLK": (0.41, 0.40), "D": (0.55, 0.52)})
    print(view.inputs, view.ff)
    assert [(pin.name, pin.rise_capacitance, pin.fall_capacitance, pin.clock) for pin in view.inputs] == \
        [("CLK", 0.41, 0.40, True), ("D", 0.55, 0.52, False)]
    assert view.ff == liberty.FlipFlop(("IQN", "IQNN"), "!D", "CLK")
    (timing,) = view.outputs[0].timing
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("CLK", "rising_edge", "non_unate")
    assert np.asarray(timing.tables["cell_fall"]).shape == (len(INDEX_1), len(INDEX_2))
    assert np.all(np.asarray(timing.tables["cell_fall"]) == 62.0) and np.all(np.asarray(timing.tables["cell_rise"]) == 60.0)
    assert view.outputs[0].function == "IQN" and view.outputs[0].max_capacitance == INDEX_2[-1]


# Constraint groups

SLEWS = [5.0, 20.0, 80.0, 320.0]


def constraint_table(offset, data_gain, clock_gain):
    data = np.array(SLEWS)[:, None]
    clock = np.array(SLEWS)[None, :]
    return (offset + data_gain * data + clock_gain * clock).tolist()


def with_constraints(view=None, **changes):
    view = view or made_up_view()
    setup_group = liberty.ConstraintGroup("CLK", "setup_rising", {"rise_constraint": constraint_table(10.0, 0.09, -0.04),
                                                                   "fall_constraint": constraint_table(3.0, 0.11, -0.12)}, SLEWS, SLEWS)
    hold_group = liberty.ConstraintGroup("CLK", "hold_rising", {"rise_constraint": constraint_table(-2.0, -0.05, 0.03),
                                                                 "fall_constraint": constraint_table(11.0, -0.06, 0.12)}, SLEWS, SLEWS)
    width = liberty.ConstraintGroup("CLK", "min_pulse_width", {"rise_constraint": [35.0, 36.0, 80.5, 321.0],
                                                                "fall_constraint": [22.0, 25.6, 80.5, 321.0]}, SLEWS)
    groups = {"D": [setup_group, hold_group], "CLK": [width]}
    groups.update(changes)
    for pin in view.inputs:
        pin.constraints = groups[pin.name]
    return view


def test_constraint_groups_are_written_in_the_kits_variable_order():
    text = liberty.write_library(header(), with_constraints())
    print(text[:text.index("  cell (")])
    assert re.search(r"lu_table_template \(constraint_template_4x4_\w+\) \{\s+variable_1 : constrained_pin_transition;\s+"
                     r"variable_2 : related_pin_transition;", text)
    assert re.search(r"lu_table_template \(mpw_constraint_template_4_\w+\) \{\s+variable_1 : constrained_pin_transition;\s+index_1", text)
    data_pin = text[text.index("pin (D)"):text.index("pin (QN)")]
    assert 'timing_type : setup_rising;' in data_pin and 'timing_type : hold_rising;' in data_pin
    assert '"10.25, 9.65, 7.25, -2.35"' in data_pin  # setup rise at 5 ps of data slew, by hand: 10 + 0.45 - 0.04 * clock slew
    clock_pin = text[text.index("pin (CLK)"):text.index("pin (D)")]
    assert "timing_type : min_pulse_width;" in clock_pin and '"35, 36, 80.5, 321"' in clock_pin


@pytest.mark.parametrize("pin, group, match", [
    ("D", liberty.ConstraintGroup("D", "setup_rising", {"rise_constraint": constraint_table(1, 0, 0), "fall_constraint": constraint_table(1, 0, 0)},
                                  SLEWS, SLEWS), "related_pin is not a clock pin"),
    ("D", liberty.ConstraintGroup("CLK", "setup_falling", {"rise_constraint": constraint_table(1, 0, 0), "fall_constraint": constraint_table(1, 0, 0)},
                                  SLEWS, SLEWS), "timing_type is not one of"),
    ("D", liberty.ConstraintGroup("CLK", "setup_rising", {"rise_constraint": constraint_table(1, 0, 0)}, SLEWS, SLEWS), r"tables missing \['fall_constraint'\]"),
    ("D", liberty.ConstraintGroup("CLK", "hold_rising", {"rise_constraint": [1, 2, 3, 4], "fall_constraint": [1, 2, 3, 4]}, SLEWS), "take two indices"),
    ("D", liberty.ConstraintGroup("CLK", "min_pulse_width", {"rise_constraint": [1, 2, 3, 4], "fall_constraint": [1, 2, 3, 4]}, SLEWS),
     "stands on its own clock pin"),
    ("D", liberty.ConstraintGroup("CLK", "setup_rising", {"rise_constraint": constraint_table(1, 0, 0)[:3], "fall_constraint": constraint_table(1, 0, 0)},
                                  SLEWS, SLEWS), r"shape \(3, 4\), not \(4, 4\)"),
    ("D", liberty.ConstraintGroup("CLK", "setup_rising", {"rise_constraint": [[float("nan")] * 4] * 4, "fall_constraint": constraint_table(1, 0, 0)},
                                  SLEWS, SLEWS), "not all finite"),
])
def test_garbled_constraint_groups_are_refused(pin, group, match):
    with pytest.raises(ValueError, match=match):
        liberty.write_library(header(), with_constraints(**{pin: [group]}))


def test_written_constraints_read_in_opensta_and_yosys(tmp_path):
    output = read_back(tmp_path, with_constraints())
    assert re.search(r"CLK -> D\s+setup\s+\^ -> \^\s+\^ -> v", output) and re.search(r"CLK -> D\s+hold\s+\^ -> \^\s+\^ -> v", output), output
    assert re.search(r"CLK -> CLK\s+width\s+\^ -> v\s+v -> \^", output), output
