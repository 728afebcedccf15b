# Pin capacitance of direct mode, taken at the design's slew and load

import pytest

from ugrafit.direct import PIN_LOAD, PIN_SLEW, pin_capacitance
from ugrafit.errors import TableError


def run(slew, load, rise, fall):
    return {"slew": slew, "load": load, "capacitance": {"rise": rise, "fall": fall}}


def test_point_nearest_20_ps_and_2_ff():
    assert (PIN_SLEW, PIN_LOAD) == (20.0, 2.0)
    rows = [run(1.0, 1.44, 0.29, 0.32), run(20.0, 0.2, 0.40, 0.45), run(20.0, 1.44, 0.34, 0.39), run(20.0, 23.04, 0.32, 0.37),
            run(320.0, 1.44, 0.51, 0.51)]
    for ordered in (rows, rows[::-1]):
        assert pin_capacitance(ordered, "case") == (pytest.approx(0.34), pytest.approx(0.39))


def test_median_over_the_side_states_at_that_point():
    rows = [run(20.0, 1.44, 0.30, 0.36), run(20.0, 1.44, 0.34, 0.39), run(20.0, 1.44, 0.50, 0.41), run(20.0, 5.76, 0.9, 0.9)]
    assert pin_capacitance(rows, "case") == (pytest.approx(0.34), pytest.approx(0.39))


def test_nearest_in_log_in_both_orders():
    # 16 ps and 25 ps lie equally far from 20 ps in log, and a tie goes to the lower slew
    rows = [run(16.0, 2.0, 0.30, 0.31), run(25.0, 2.0, 0.50, 0.51)]
    for ordered in (rows, rows[::-1]):
        assert pin_capacitance(ordered, "case") == (pytest.approx(0.30), pytest.approx(0.31))
    rows = [run(15.0, 2.0, 0.30, 0.31), run(26.0, 2.0, 0.50, 0.51)]
    assert pin_capacitance(rows, "case") == (pytest.approx(0.50), pytest.approx(0.51))
    rows = [run(20.0, 0.2, 0.30, 0.31), run(20.0, 5.76, 0.50, 0.51)]
    for ordered in (rows, rows[::-1]):
        assert pin_capacitance(ordered, "case") == (pytest.approx(0.50), pytest.approx(0.51))


def test_no_run_fails():
    with pytest.raises(TableError, match="no run"):
        pin_capacitance([], "INVx1_ASAP7_75t_R pin A")
