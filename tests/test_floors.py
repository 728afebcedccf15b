# Index floors of the written library

import numpy as np
import pytest

from ugrafit.characterize import floor_figures, floor_problems
from ugrafit.errors import TableError
from ugrafit.liberty import CellView, InputPin, OutputPin, TimingGroup

SLEWS = [1.0, 5.0, 20.0]
LOADS = [0.2, 1.44, 5.76]


def view(name, pin_rise, pin_fall, least_slew, own=None):
    """A one-input cell whose transition tables start at least_slew at the fastest slew and lightest load."""
    index_1 = own or SLEWS
    base = np.array([[least_slew + 3.0 * i + 2.0 * j for j in range(len(LOADS))] for i in range(len(index_1))])
    tables = {"cell_rise": base + 4.0, "cell_fall": base + 5.0, "rise_transition": base + 0.5, "fall_transition": base}
    group = TimingGroup("A", "negative_unate", tables, index_1=own, index_2=LOADS if own else None)
    return CellView(name, 0.05, [InputPin("A", pin_rise, pin_fall)], [OutputPin("Y", "(!A)", LOADS[-1], [group])], SLEWS, LOADS)


def test_least_of_each_figure_in_both_orders():
    first, second = view("FIRSTx1", 0.31, 0.30, 1.9), view("SECONDx1", 0.26, 0.27, 2.4)
    for written in ([("tt", first), ("tt", second)], [("tt", second), ("tt", first)]):
        found = floor_figures(written, ["tt"])["tt"]
        print(found)
        assert found["pin_capacitance"]["value"] == pytest.approx(0.26) and found["pin_capacitance"]["cell"] == "SECONDx1"
        assert found["output_slew"]["value"] == pytest.approx(1.9) and found["output_slew"]["cell"] == "FIRSTx1"
        assert found["pin_capacitance"]["floor"] == 0.2 and found["output_slew"]["floor"] == 1.0
        assert "fall_transition at 1 ps into 0.2 fF" in found["output_slew"]["where"]


def test_pin_capacitance_just_below_the_first_load_fails():
    assert floor_problems(floor_figures([("ss", view("LOWx1", 0.2001, 0.25, 1.5))], ["ss"])) == []
    problems = floor_problems(floor_figures([("ss", view("LOWx1", 0.1999, 0.25, 1.5))], ["ss"]))
    assert len(problems) == 1 and "ss: pin capacitance 0.1999 fF of LOWx1 pin A is below the first index point 0.2 fF" in problems[0]


def test_output_slew_just_below_the_first_slew_fails():
    assert floor_problems(floor_figures([("ff", view("FASTx8", 0.5, 0.5, 1.001))], ["ff"])) == []
    problems = floor_problems(floor_figures([("ff", view("FASTx8", 0.5, 0.5, 0.999))], ["ff"]))
    assert len(problems) == 1 and "ff: output slew 0.999 ps of FASTx8" in problems[0]


def test_only_the_first_load_column_counts():
    cell = view("COLx1", 0.5, 0.5, 3.0)
    cell.outputs[0].timing[0].tables["fall_transition"][:, 1] = 0.5
    found = floor_figures([("tt", cell)], ["tt"])["tt"]
    assert found["output_slew"]["value"] == pytest.approx(3.0)


def test_own_indices_name_the_slew():
    cell = view("OWNx1", 0.5, 0.5, 3.0, own=[1.0, 2.5, 5.0, 20.0])
    cell.outputs[0].timing[0].tables["rise_transition"][1, 0] = 1.2
    found = floor_figures([("tt", cell)], ["tt"])["tt"]
    assert found["output_slew"]["value"] == pytest.approx(1.2)
    assert "rise_transition at 2.5 ps" in found["output_slew"]["where"]


def test_corner_without_a_written_cell_fails():
    with pytest.raises(TableError, match="no cell is written at ss"):
        floor_figures([("tt", view("ONEx1", 0.5, 0.5, 3.0))], ["tt", "ss"])
