# Timing groups with their own indices: interpolation and templates

import os
import re
import subprocess

import numpy as np
import pytest

from test_liberty import bilinear, complaints, dcalc_arcs, made_up_header, run_sta, tool
from ugrafit.liberty import CellView, InputPin, OutputPin, TimingGroup, template_name, write_file, write_library

CELL_1 = [5.0, 20.0, 80.0, 320.0]
CELL_2 = [0.36, 1.44, 5.76, 23.04]
OWN_1 = [5.0, 12.0, 20.0, 80.0, 150.0, 320.0]
OWN_2 = [0.36, 0.9, 1.44, 5.76, 23.04]
CONDITIONS = (("(B)", "B == 1'b1"), ("(!B)", "B == 1'b0"))


def surface(index_1, index_2, offset, bend):
    """A table whose four corners all differ, curved in both axes."""
    slew = np.array(index_1)[:, None]
    load = np.array(index_2)[None, :]
    return offset + 0.18 * slew + 6.5 * load + bend * np.sqrt(slew * load)


def tables_on(index_1, index_2, offset):
    return {"cell_rise": surface(index_1, index_2, offset, 0.9), "rise_transition": surface(index_1, index_2, offset + 2.0, 1.3),
            "cell_fall": surface(index_1, index_2, offset + 1.0, 0.7), "fall_transition": surface(index_1, index_2, offset + 3.0, 1.1)}


def xor_cell(name="MADEUP_XOR2"):
    timing = [TimingGroup("A", "non_unate", tables_on(OWN_1, OWN_2, 6.0), index_1=OWN_1, index_2=OWN_2)]
    timing += [TimingGroup("A", sense, tables_on(CELL_1, CELL_2, 4.0 + number), when, cond)
               for number, ((when, cond), sense) in enumerate(zip(CONDITIONS, ("negative_unate", "positive_unate")))]
    timing.append(TimingGroup("B", "non_unate", tables_on(CELL_1, CELL_2, 5.0)))
    return CellView(name, 0.13122, [InputPin("A", 0.5, 0.52), InputPin("B", 0.48, 0.51)],
                    [OutputPin("Y", "(A ^ B)", CELL_2[-1], timing)], list(CELL_1), list(CELL_2))


def simple_cell(name, function, inputs, sense, offset):
    timing = [TimingGroup(pin, sense, tables_on(CELL_1, CELL_2, offset + number)) for number, pin in enumerate(inputs)]
    return CellView(name, 0.05832, [InputPin(pin, 0.4, 0.42) for pin in inputs], [OutputPin("Y", function, CELL_2[-1], timing)],
                    list(CELL_1), list(CELL_2))


def mapping_cells():
    return [xor_cell(), simple_cell("MADEUP_BUF", "A", ["A"], "positive_unate", 8.0),
            simple_cell("MADEUP_INV", "(!A)", ["A"], "negative_unate", 3.0),
            simple_cell("MADEUP_NAND2", "(!(A * B))", ["A", "B"], "negative_unate", 4.0)]


def test_made_up_corners_all_differ():
    for index_1, index_2 in ((CELL_1, CELL_2), (OWN_1, OWN_2)):
        for table in tables_on(index_1, index_2, 6.0).values():
            assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4


def test_each_pair_of_indices_gets_one_template():
    text = write_library(made_up_header(), xor_cell())
    own, shared = template_name(OWN_1, OWN_2), template_name(CELL_1, CELL_2)
    assert own != shared
    assert re.findall(r"lu_table_template \((\w+)\)", text) == [own, shared]
    unconditional = text.split("timing () {")[1]
    assert unconditional.count(f"({own})") == 4 and f"({shared})" not in unconditional
    assert f'index_1 ("{", ".join(f"{x:g}" for x in OWN_1)}");' in unconditional

    # Check one library of several cells shares the template of equal indices
    text = write_library(made_up_header(), mapping_cells())
    assert re.findall(r"lu_table_template \((\w+)\)", text) == [own, shared]


def test_own_indices_must_come_in_pairs_and_fit_their_tables():
    cell = xor_cell()
    cell.outputs[0].timing[0].index_2 = None
    with pytest.raises(ValueError, match="own index_1 and index_2 must come together"):
        write_library(made_up_header(), cell)
    cell = xor_cell()
    cell.outputs[0].timing[0].index_1 = CELL_1
    with pytest.raises(ValueError, match=r"cell_rise has shape \(6, 5\), the indices need \(4, 5\)"):
        write_library(made_up_header(), cell)


NETLIST = """module made_up_xor (a, b, y);
  input a;
  input b;
  output y;
  MADEUP_XOR2 u1 (.A(a), .B(b), .Y(y));
endmodule
"""


# Off the grid in both axes: an interval that only the own index has, the last interval of both axes,
# and the first interval of both
@pytest.mark.parametrize("slew, load", [(15.5, 1.1), (250.0, 14.0), (7.0, 0.5)], ids=["own interval", "last interval", "first interval"])
def test_opensta_interpolates_own_indices_off_the_grid(tmp_path, slew, load):
    assert slew not in OWN_1 and load not in OWN_2
    library = tmp_path / "xor.lib"
    write_file(library, made_up_header(), xor_cell())
    netlist = tmp_path / "made_up_xor.v"
    netlist.write_text(NETLIST)
    code, output = run_sta(tmp_path, [f"read_liberty {library}", f"read_verilog {netlist}", "link_design made_up_xor",
                                      "set sta_cond_default_arcs_enabled 1", f"set_input_transition {slew} [get_ports {{a b}}]",
                                      f"set_load {load} [get_ports y]", "report_dcalc -from u1/A -to u1/Y -digits 6"])
    assert code == 0 and complaints(output) == [], output
    arcs = dcalc_arcs(output)
    unconditional = xor_cell().outputs[0].timing[0].tables
    for edge, delay, transition in (("^", "cell_rise", "rise_transition"), ("v", "cell_fall", "fall_transition")):
        wanted_delay = bilinear(OWN_1, OWN_2, unconditional[delay], slew, load)
        wanted_slew = bilinear(OWN_1, OWN_2, unconditional[transition], slew, load)
        on_shared = bilinear(CELL_1, CELL_2, unconditional[delay][np.ix_([0, 2, 3, 5], [0, 2, 3, 4])], slew, load)
        print(f"{edge} at ({slew} ps, {load} fF): own index {wanted_delay:.4f} ps, the cell's index would give {on_shared:.4f} ps")
        delays = [arc["delay"] for arc in arcs if arc["edge"] == edge]
        slews = [arc["slew"] for arc in arcs if arc["edge"] == edge]
        assert any(abs(value - wanted_delay) < 0.01 for value in delays), (delays, wanted_delay)
        assert any(abs(value - wanted_slew) < 0.01 for value in slews), (slews, wanted_slew)


# Mapping with ABC

SMALL = """module small (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  assign y = a ^ b;
  assign z = ~(b & c) ^ a;
endmodule
"""


def run_mapping(tmp_path, library):
    design = tmp_path / "small.v"
    design.write_text(SMALL)
    script = (f"read_liberty -lib {library}; read_verilog {design}; synth -flatten -top small; "
              f"abc -liberty {library}; opt_clean; stat -liberty {library}")
    # yosys-abc hangs with a long TMPDIR, so it gets a short one
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    return result.returncode, result.stdout + result.stderr


def cells_used(output):
    statistics = output[output.rindex("Printing statistics"):]
    return {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(MADEUP_\w+)$", statistics, re.M)}


def test_yosys_and_abc_map_with_two_templates(tmp_path):
    library = tmp_path / "mapping.lib"
    write_file(library, made_up_header(), mapping_cells())
    code, output = run_mapping(tmp_path, library)
    assert code == 0, output[-3000:]
    used = cells_used(output)
    print("cells used:", used)
    assert used.get("MADEUP_XOR2", 0) >= 1, output[-3000:]


def test_abc_stops_on_a_table_longer_than_its_template(tmp_path):
    # One template for every table, as the writer had it before: the unconditional XOR tables keep their
    # own, longer indices but name the cell's template, and the own template is dropped
    library = tmp_path / "mapping.lib"
    write_file(library, made_up_header(), mapping_cells())
    own, shared = template_name(OWN_1, OWN_2), template_name(CELL_1, CELL_2)
    text = re.sub(rf"  lu_table_template \({own}\) \{{.*?\n  \}}\n", "", library.read_text(), flags=re.S)
    library.write_text(text.replace(f"({own})", f"({shared})"))
    assert own not in library.read_text()
    code, output = run_mapping(tmp_path, library)
    print(output[-400:])
    assert code != 0
    assert "Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)" in output
