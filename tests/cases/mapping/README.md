# Mapping test inputs

Made-up test inputs for tests/test_mapping.py and tests/test_netlist.py. The MADEUP cells are not kit cells, and no table value here comes from a run.

| file | what it holds |
|---|---|
| inv.lib, nand2.lib, nor2.lib, buf.lib | one cell each, with headers equal but for the library name and comment, and shared templates |
| template_clash.lib | a template named delay_2x2 with another load index |
| header_differs.lib | the header of a 100 C corner |
| cut_off.lib | nand2.lib cut inside its last table |
| garbled.lib | inv.lib with an attribute that lacks its colon |
| max_transition_50.lib, max_transition_80.lib | one cell each, whose headers differ only in default_max_transition (50 and 80 ps), with each pin's max_transition and template slew index ending at that value |
| netlists/good.v | a netlist of the made-up cells in the form that Yosys writes |
| netlists/*.v | good.v with one fault each, named by the file |
| designs/*.v | designs that the mapping must refuse, and direct.v, whose port-to-port connections must map to buffers |
