# Delay files of the design flow: values by hand and the larger input edge

import csv
import os
import shutil
from pathlib import Path

import pytest

from test_build_outputs import bilinear, liberty_table
from ugrafit.flow import design, sdf, sta

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
FLAVOUR, CORNER = "R", "tt"
OUT = BUILD / "design" / FLAVOUR / CORNER


def needed(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run 'make' (ugrafit characterize and ugrafit design) before these tests", pytrace=False)
    return path


def netlist_cells():
    from ugrafit.flow.netlist import read_netlist
    module = read_netlist(needed(BUILD / "design" / FLAVOUR / "adder4.v"), design.TOP)
    return {instance.name: instance.cell for instance in module.instances}


def entry_of(record, instance, source, condition=None):
    found = [entry for entry in sta.iopaths(record) if entry["instance"] == instance and entry["from"] == source
             and entry["condition"] == condition]
    assert len(found) == 1, (instance, source, found)
    return found[0]


# Second opinion: the SDF value by hand from the Liberty table at OpenSTA's slew and load

def test_unate_iopath_by_hand():
    cells = netlist_cells()
    instance = sorted(name for name, cell in cells.items() if cell.startswith("INVx1_"))[0]
    lookups = [lookup for lookup in sta.read_lookups(needed(OUT / "dcalc.rpt"))
               if lookup["arc"] == (f"{instance}/A", f"{instance}/Y") and lookup["figure"] == "delay"]
    entry = entry_of(sdf.read_sdf(needed(OUT / "adder4.sdf")), instance, "A")
    library = needed(BUILD / "lib" / CORNER / f"{cells[instance]}.lib")
    for output_edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        (lookup,) = [item for item in lookups if item["edge"][1] == output_edge]
        by_hand = bilinear(*liberty_table(library, cells[instance], "A->Y", table), lookup["slew"], lookup["load"])
        print(f"{instance} {cells[instance]} A->Y {output_edge}: {lookup['slew']:.4f} ps, {lookup['load']:.4f} fF, by hand "
              f"{by_hand:.4f} ps, SDF {entry[output_edge][2]:.4f} ps")
        assert abs(by_hand - entry[output_edge][2]) <= 0.1


def test_non_unate_iopath_by_hand_takes_the_larger_input_edge():
    cells = netlist_cells()
    raised = [row for row in csv.DictReader(needed(BUILD / "reports" / "raised.csv").open())
              if row["flavour"] == FLAVOUR and row["corner"] == CORNER and cells.get(row["instance"], "").startswith("XOR2xp5_")]
    assert raised, "no XOR2xp5 entry was raised at R tt, so the case cannot show here"
    row = raised[0]
    instance, source = row["instance"], row["from"]
    lookups = [lookup for lookup in sta.read_lookups(needed(OUT / "dcalc.rpt"))
               if lookup["arc"] == (f"{instance}/{source}", f"{instance}/Y") and lookup["figure"] == "delay"
               and lookup["sense"] == "non_unate" and lookup["edge"][1] == row["edge"]]
    assert len(lookups) == 2 and {lookup["edge"][0] for lookup in lookups} == {"rise", "fall"}, lookups
    library = needed(BUILD / "lib" / CORNER / f"{cells[instance]}.lib")
    table = liberty_table(library, cells[instance], f"{source}->Y", f"cell_{row['edge']}")
    by_hand = {lookup["edge"][0]: bilinear(*table, lookup["slew"], lookup["load"]) for lookup in lookups}
    entry = entry_of(sdf.read_sdf(needed(OUT / "adder4.sdf")), instance, source)
    print(f"{instance} {source}->Y {row['edge']}: by hand {by_hand}, SDF {entry[row['edge']][2]:.4f} ps, "
          f"raised from {row['old_ps']} ps")
    assert abs(by_hand["rise"] - by_hand["fall"]) > 0.2
    assert abs(max(by_hand.values()) - entry[row["edge"]][2]) <= 0.1
    assert abs(min(by_hand.values()) - float(row["old_ps"])) <= 0.1


# The larger input edge with unequal input slews, in both orders

XOR_NETLIST = """module one_xor (a, b, y);
  input a;
  input b;
  output y;
  XOR2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(y));
endmodule
"""


@pytest.mark.parametrize("rise, fall", [(10.0, 60.0), (60.0, 10.0)])
def test_unequal_input_slews_raise_to_the_larger_edge(tmp_path, rise, fall):
    library = needed(BUILD / "lib" / CORNER / "XOR2xp5_ASAP7_75t_R.lib")
    netlist = tmp_path / "one_xor.v"
    netlist.write_text(XOR_NETLIST)
    constraints = tmp_path / "one_xor.sdc"
    constraints.write_text(f"set_input_transition -rise {rise} [get_ports {{a b}}]\nset_input_transition -fall {fall} [get_ports {{a b}}]\n"
                           "set_load 2 [get_ports y]\n")
    environment = sta.session_environment([library], netlist, "one_xor", constraints, tmp_path)
    sta.run_sta(sta.TIMING_SCRIPT, environment, tmp_path / "sta.log.txt")
    delay_file = tmp_path / "one_xor.sdf"
    edges = sta.read_edges(tmp_path / "edges.rpt")
    unconditional = sta.group_of(edges, "u1", "A", "Y", None)["edges"]
    entries = sta.iopaths(sdf.read_sdf(delay_file))
    for entry in sta.raises(entries, edges):
        sdf.set_iopath(delay_file, entry["instance"], entry["from"], entry["to"], entry["edge"], entry["new_ps"])
    entry = entry_of(sdf.read_sdf(delay_file), "u1", "A")
    for output_edge in ("rise", "fall"):
        delays = {source: unconditional[source, output_edge][1] for source in ("rise", "fall")}
        print(f"input rise {rise} ps, fall {fall} ps: {output_edge} delays by input edge {delays}, SDF {entry[output_edge][2]}")
        assert delays["rise"] != pytest.approx(delays["fall"], abs=0.05)
        assert entry[output_edge][2] == pytest.approx(max(delays.values()), abs=2e-4)


# The read-back of a delay file that holds the smaller input edge

def test_readback_of_a_file_holding_the_smaller_edge_fails(tmp_path):
    raised = [row for row in csv.DictReader(needed(BUILD / "reports" / "raised.csv").open())
              if row["flavour"] == FLAVOUR and row["corner"] == CORNER]
    assert raised
    row = raised[0]
    copy = tmp_path / "build"
    for part in ("lib", "design"):
        shutil.copytree(BUILD / part, copy / part)
    delay_file = copy / "design" / FLAVOUR / CORNER / "adder4.sdf"
    sdf.set_iopath(delay_file, row["instance"], row["from"], row["to"], row["edge"], float(row["old_ps"]))
    cells = sorted({cell for cell in netlist_cells().values()})
    netlist = copy / "design" / FLAVOUR / "adder4.v"
    entries, problems = design.readback_step(copy, FLAVOUR, CORNER, cells, netlist)
    print("\n".join(problems[:4]))
    assert any(problem.startswith("value mismatch") and f"{row['instance']} {row['from']}->{row['to']} unconditional" in problem
               for problem in problems)

    # Check the same copy with the raised value passes
    sdf.set_iopath(delay_file, row["instance"], row["from"], row["to"], row["edge"], float(row["new_ps"]))
    assert design.readback_step(copy, FLAVOUR, CORNER, cells, netlist)[1] == []


# Small pieces

def test_worst_path_of_a_report(tmp_path):
    report = tmp_path / "setup.rpt"
    report.write_text("Startpoint: a[0] (input port clocked by vclk)\nEndpoint: sum[3] (output port clocked by vclk)\n"
                      "Path Group: vclk\n\n  119.0300   data arrival time\n\n  880.9700   slack (MET)\n")
    assert design.worst_path(report) == ("sum[3]", 119.03, 880.97)
    report.write_text("No paths found.\n")
    with pytest.raises(design.DesignError, match="no whole path"):
        design.worst_path(report)


def test_time_unit_of_a_library(tmp_path):
    library = tmp_path / "x.lib"
    library.write_text('library (x) {\n  time_unit : "1ps";\n}\n')
    assert design.time_unit_ps(library) == 1.0
    library.write_text('library (x) {\n  time_unit : "1ns";\n}\n')
    assert design.time_unit_ps(library) == 1000.0
    library.write_text("library (x) {\n}\n")
    with pytest.raises(design.DesignError, match="no time_unit"):
        design.time_unit_ps(library)
