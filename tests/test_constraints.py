# SDC constraints of the timed paths

from pathlib import Path

import pytest

from ugrafit.flow.constraints import ConstraintError, read_constraints

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"


def test_constraints_of_every_port():
    transition, load = read_constraints(CASES / "tiny.sdc", ["a", "b", "c"], ["y", "z"])
    assert transition == {"a": 20.0, "b": 20.0, "c": 30.0}
    assert load == {"y": 2.0, "z": 2.0}


@pytest.mark.parametrize("edit", [("set_input_transition 20", "set_input_transition -rise 20"),
                                  ("set_load 2 [all_outputs]", "set_load -pin_load 2 [all_outputs]"),
                                  ("set_load 2 [all_outputs]", "set_load 2 [get_ports {y}]"),
                                  ("set_load 2 [all_outputs]", "set_driving_cell -lib_cell INVx1_ASAP7_75t_R [all_inputs]"),
                                  ("set_load 2 [all_outputs]", "set_load two [all_outputs]"),
                                  ("set_load 2 [all_outputs]", "set_load 2 [all_outputs"),
                                  ("[get_ports {c}]", "[get_ports {d}]"), (None, None)])
def test_unreadable_constraint_fails(tmp_path, edit):
    target = tmp_path / "tiny.sdc"
    if edit[0] is not None:
        target.write_text((CASES / "tiny.sdc").read_text().replace(*edit))
    with pytest.raises(ConstraintError):
        read_constraints(target, ["a", "b", "c"], ["y", "z"])

