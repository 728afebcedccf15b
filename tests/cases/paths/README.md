# Path check test inputs

Made-up test inputs for tests/test_paths.py, tests/test_sensitise.py and tests/test_constraints.py. No number here comes from a run of OpenSTA or ngspice.

| file | contents |
|---|---|
| tiny.v | a four-cell netlist of kit cells, with one path whose side input follows the toggled input |
| tiny_setup.rpt | two paths of tiny.v as report_checks prints them with the fields slew, cap and input_pins |
| tiny.sdc | the constraints of tiny.v in the form of designs/adder4.sdc |
| edges_when.rpt | the XOR2xp5 stage of tiny.v under case analysis with `sta_cond_default_arcs_enabled` at 0 |
| edges_default.rpt | the same stage with the unconditional group still enabled beside the `when` group |
| edges_blocked.rpt | a single-state stage whose only group is disabled as a cond default arc |
