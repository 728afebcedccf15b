# SDF test inputs

Made-up test inputs for tests/test_sdf.py. The cells MADEUP_XOR2, MADEUP_INV and MADEUP_NAND2 are not kit cells, and no number here comes from a characterisation run.

You make every .sdf file here again with `python3 tests/cases/sdf/generate.py`, which needs `sta` on the PATH. It writes one made-up library per cell with ugrafit.liberty, has OpenSTA time made_up_sdf_top.v under made_up_sdf_top.sdc, and keeps OpenSTA's `write_sdf -divider / -no_timestamp -digits 4` output as good.sdf. Each other .sdf file is good.sdf with one change, which its first line names. tests/test_sdf.py runs the generator into a scratch folder and fails when any file differs from the one committed here.

| file | change from good.sdf |
|---|---|
| no_timescale.sdf | TIMESCALE removed |
| timescale_1ns.sdf | TIMESCALE 1ns |
| divider_dot.sdf | DIVIDER . |
| design_other.sdf | DESIGN of another module |
| voltage_off.sdf | VOLTAGE 0.01 V high |
| temperature_ss.sdf | TEMPERATURE of the ss corner (100 C) |
| instance_missing.sdf | CELL entry of u3 removed |
| instance_extra.sdf | CELL entry of u3 repeated as u5 |
| cut_short.sdf | file ends after the INSTANCE line of u3 |
| unbalanced.sdf | one closing parenthesis too many |
| bad_number.sdf | a letter inside one IOPATH number |
| unknown_keyword.sdf | IOPATH misspelt as IOPTAH |
