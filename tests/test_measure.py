# Waveform measurement tests

import numpy as np
import pytest

from ugrafit.errors import MeasureError
from ugrafit.measure import crossing, crossings, delay, pin_capacitance, slew

VDD = 0.7
PS = 1e-12


def ramp(t0, t1, v0, v1, stop, points=401):
    time = np.linspace(0.0, stop, points)
    volts = np.interp(time, [t0, t1], [v0, v1])
    return time, volts


def pulse(edges, stop, points=2001):
    """Piecewise linear waveform through (time, volts) corners."""
    time = np.linspace(0.0, stop, points)
    corners_t, corners_v = zip(*edges)
    return time, np.interp(time, corners_t, corners_v)


# Threshold limits

def test_ramp_just_past_threshold_crosses():
    time, volts = ramp(0.0, 100 * PS, 0.0, 0.501 * VDD, 100 * PS)
    t = crossing(time, volts, 0.5 * VDD, +1, 0.0, 100 * PS, "output")
    assert t == pytest.approx(100 * PS * 0.5 / 0.501, rel=1e-9)


def test_ramp_just_short_of_threshold_fails():
    time, volts = ramp(0.0, 100 * PS, 0.0, 0.499 * VDD, 100 * PS)
    with pytest.raises(MeasureError, match="output has no rising crossing"):
        crossing(time, volts, 0.5 * VDD, +1, 0.0, 100 * PS, "output")


def test_falling_ramp_just_past_threshold():
    time, volts = ramp(0.0, 100 * PS, VDD, 0.499 * VDD, 100 * PS)
    t = crossing(time, volts, 0.5 * VDD, -1, 0.0, 100 * PS)
    assert t == pytest.approx(100 * PS * 0.5 / 0.501, rel=1e-9)

    time, volts = ramp(0.0, 100 * PS, VDD, 0.501 * VDD, 100 * PS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(time, volts, 0.5 * VDD, -1, 0.0, 100 * PS)


def test_crossing_just_inside_and_outside_window():
    time, volts = ramp(0.0, 100 * PS, 0.0, VDD, 100 * PS)
    assert crossing(time, volts, 0.5 * VDD, +1, 10 * PS, 50.01 * PS) == pytest.approx(50 * PS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, volts, 0.5 * VDD, +1, 10 * PS, 49.99 * PS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, volts, 0.5 * VDD, +1, 50.01 * PS, 90 * PS)


def test_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0]) * PS
    assert crossings(time, [0.0, 0.35, 0.7], 0.35) == [(pytest.approx(1.0 * PS), 1)]


def test_touching_level_is_no_crossing():
    time = np.array([0.0, 1.0, 2.0]) * PS
    assert crossings(time, [0.0, 0.35, 0.0], 0.35) == []
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, [0.0, 0.35, 0.0], 0.35, +1, 0.0, 2 * PS)


# Missing and double crossings

def test_missing_crossing_fails():
    time, volts = ramp(0.0, 100 * PS, 0.0, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="glitchy node has no rising"):
        crossing(time, volts, 0.5 * VDD, +1, 0.0, 100 * PS, "glitchy node")


def test_wrong_direction_fails():
    time, volts = ramp(0.0, 100 * PS, 0.0, VDD, 100 * PS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(time, volts, 0.5 * VDD, -1, 0.0, 100 * PS)


def test_triple_crossing_on_one_edge_fails():
    level = 0.5 * VDD
    time, volts = pulse(
        [(0, 0.0), (40 * PS, level + 0.01), (45 * PS, level - 0.01), (50 * PS, level + 0.01), (90 * PS, VDD)],
        100 * PS,
    )
    assert [d for _, d in crossings(time, volts, level)] == [1, -1, 1]
    with pytest.raises(MeasureError, match="crosses 0.35 V 3 times"):
        crossing(time, volts, level, +1, 0.0, 100 * PS, "output")


def test_double_crossing_either_direction_fails():
    level = 0.5 * VDD
    time, volts = pulse([(0, 0.0), (40 * PS, VDD), (60 * PS, VDD), (90 * PS, 0.0)], 100 * PS)
    with pytest.raises(MeasureError, match="2 times"):
        crossing(time, volts, level, +1, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="2 times"):
        crossing(time, volts, level, -1, 0.0, 100 * PS)


# Delay of both edges

def edges_waveforms():
    """Input rises at 20 ps and falls at 120 ps; the inverting output follows
    with 15 ps on its falling edge and 30 ps on its rising edge."""
    stop = 200 * PS
    vin = pulse([(0, 0.0), (10 * PS, 0.0), (30 * PS, VDD), (110 * PS, VDD), (130 * PS, 0.0)], stop)
    vout = pulse([(0, VDD), (25 * PS, VDD), (45 * PS, 0.0), (140 * PS, 0.0), (160 * PS, VDD)], stop)
    return vin[0], vin[1], vout[1]


def test_fall_and_rise_delays_differ():
    time, vin, vout = edges_waveforms()
    fall = delay(time, vin, vout, VDD, 50, 50, +1, -1, 0.0, 100 * PS)
    rise = delay(time, vin, vout, VDD, 50, 50, -1, +1, 100 * PS, 200 * PS)
    assert fall == pytest.approx(15 * PS, rel=1e-9)
    assert rise == pytest.approx(30 * PS, rel=1e-9)


def test_swapped_edges_fail():
    time, vin, vout = edges_waveforms()
    with pytest.raises(MeasureError, match="input has no falling"):
        delay(time, vin, vout, VDD, 50, 50, -1, +1, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="input has no rising"):
        delay(time, vin, vout, VDD, 50, 50, +1, -1, 100 * PS, 200 * PS)
    with pytest.raises(MeasureError, match="output has no rising"):
        delay(time, vin, vout, VDD, 50, 50, +1, +1, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="output has no falling"):
        delay(time, vin, vout, VDD, 50, 50, -1, -1, 100 * PS, 200 * PS)


def test_delay_thresholds_scale_with_vdd():
    time, vin, vout = edges_waveforms()
    fall = delay(time, vin, vout, VDD, 30, 70, +1, -1, 0.0, 100 * PS)
    assert fall == pytest.approx(31 * PS - 16 * PS, rel=1e-9)


def test_input_glitch_fails_delay():
    stop = 100 * PS
    time, vin = pulse(
        [(0, 0.0), (10 * PS, 0.36), (11 * PS, 0.34), (12 * PS, 0.36), (30 * PS, VDD)], stop
    )
    _, vout = pulse([(0, VDD), (25 * PS, VDD), (45 * PS, 0.0)], stop)
    with pytest.raises(MeasureError, match="input crosses"):
        delay(time, vin, vout, VDD, 50, 50, +1, -1, 0.0, stop)


# Output slew

def test_slew_of_linear_ramp_is_exact():
    time, volts = ramp(10 * PS, 110 * PS, 0.0, VDD, 200 * PS)
    assert slew(time, volts, VDD, 10, 90, +1, 0.0, 200 * PS, 1.0) == pytest.approx(80 * PS, rel=1e-9)

    time, volts = ramp(10 * PS, 60 * PS, VDD, 0.0, 200 * PS)
    assert slew(time, volts, VDD, 10, 90, -1, 0.0, 200 * PS, 1.0) == pytest.approx(40 * PS, rel=1e-9)


def test_slew_derate_divides():
    time, volts = ramp(10 * PS, 110 * PS, 0.0, VDD, 200 * PS)
    assert slew(time, volts, VDD, 20, 80, +1, 0.0, 200 * PS, 0.5) == pytest.approx(120 * PS, rel=1e-9)


def test_slew_ramp_short_of_upper_threshold_fails():
    time, volts = ramp(10 * PS, 110 * PS, 0.0, 0.899 * VDD, 200 * PS)
    with pytest.raises(MeasureError, match="upper slew threshold has no rising"):
        slew(time, volts, VDD, 10, 90, +1, 0.0, 200 * PS, 1.0)


def test_slew_arguments_checked():
    time, volts = ramp(10 * PS, 110 * PS, 0.0, VDD, 200 * PS)
    with pytest.raises(MeasureError, match="slew derate"):
        slew(time, volts, VDD, 10, 90, +1, 0.0, 200 * PS, 0.0)
    with pytest.raises(MeasureError, match="not below"):
        slew(time, volts, VDD, 90, 10, +1, 0.0, 200 * PS, 1.0)
    with pytest.raises(MeasureError, match="upper slew threshold must lie"):
        slew(time, volts, VDD, 10, 100, +1, 0.0, 200 * PS, 1.0)


# A bump that runs ahead of the edge, as XOR2xp5's output shows at a 2 ps input into 0.25 fF: it
# crosses the first slew threshold and comes back before the edge itself

def test_slew_starts_at_the_last_crossing_after_a_bump_rising():
    stop = 100 * PS
    time, volts = pulse([(0, 0.0), (4 * PS, 0.075), (10 * PS, -0.05), (14 * PS, 0.0), (54 * PS, VDD)], stop, points=10001)
    # 10% of 0.7 V is reached at 14 + 40 * 0.07 / 0.7 ps on the edge, 90% at 14 + 36 ps
    assert slew(time, volts, VDD, 10, 90, +1, 0.0, stop, 1.0) == pytest.approx(32 * PS, rel=1e-6)


def test_slew_starts_at_the_last_crossing_after_a_bump_falling():
    stop = 100 * PS
    time, volts = pulse([(0, VDD), (4 * PS, VDD - 0.075), (10 * PS, VDD + 0.05), (14 * PS, VDD), (34 * PS, 0.0)], stop, points=10001)
    assert slew(time, volts, VDD, 10, 90, -1, 0.0, stop, 1.0) == pytest.approx(16 * PS, rel=1e-6)


def test_bump_just_short_of_the_threshold_leaves_the_slew_as_it_is():
    stop = 100 * PS
    edge = [(14 * PS, 0.0), (54 * PS, VDD)]
    time, bumped = pulse([(0, 0.0), (4 * PS, 0.069), (10 * PS, -0.05)] + edge, stop, points=10001)
    _, plain = pulse([(0, 0.0), (10 * PS, 0.0)] + edge, stop, points=10001)
    assert slew(time, bumped, VDD, 10, 90, +1, 0.0, stop, 1.0) == pytest.approx(slew(time, plain, VDD, 10, 90, +1, 0.0, stop, 1.0), rel=1e-9)


def test_edge_that_turns_back_through_the_last_threshold_fails():
    stop = 100 * PS
    time, volts = pulse([(0, 0.0), (20 * PS, VDD), (30 * PS, 0.5 * VDD), (40 * PS, VDD)], stop, points=10001)
    with pytest.raises(MeasureError, match="upper slew threshold crosses"):
        slew(time, volts, VDD, 10, 90, +1, 0.0, stop, 1.0)


def test_window_that_opens_inside_the_edge_fails():
    stop = 100 * PS
    time, volts = ramp(10 * PS, 50 * PS, 0.0, VDD, stop)
    with pytest.raises(MeasureError, match="lower slew threshold has no rising crossing of 0.07 V last"):
        slew(time, volts, VDD, 10, 90, +1, 30 * PS, stop, 1.0)


# Pin capacitance

def test_triangle_charge_over_vdd():
    peak = 20e-6
    time, current = pulse([(0, 0.0), (10 * PS, 0.0), (20 * PS, -peak), (40 * PS, 0.0)], 100 * PS, points=101)
    charge = peak * 30 * PS / 2
    assert pin_capacitance(time, current, VDD, 0.0, 50 * PS) == pytest.approx(charge / VDD, rel=1e-12)


def test_charge_window_off_the_samples():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    current = np.array([0.0, 10e-6, 10e-6, 0.0])
    # Trapezoids of the interpolated current over [5, 25] ps
    charge = (5e-6 + 10e-6) / 2 * 5 * PS + 10e-6 * 10 * PS + (10e-6 + 5e-6) / 2 * 5 * PS
    assert pin_capacitance(time, current, VDD, 5 * PS, 25 * PS) == pytest.approx(charge / VDD, rel=1e-12)


def test_charge_window_past_data_fails():
    time = np.array([0.0, 10.0, 20.0]) * PS
    with pytest.raises(MeasureError, match="reaches past the data"):
        pin_capacitance(time, [0.0, 1e-6, 0.0], VDD, 0.0, 21 * PS)


# Garbled inputs

@pytest.mark.parametrize(
    "time, volts, message",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "time has 3 points but volts has 2"),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "volts holds NaN"),
        ([0.0, float("nan"), 2.0], [0.0, 0.5, 1.0], "time holds NaN"),
        ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], "does not increase"),
        ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], "does not increase"),
        ([0.0], [0.0], "at least 2"),
        (["a", "b"], [0.0, 1.0], "not numeric"),
    ],
)
def test_garbled_waveform_fails(time, volts, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, volts, 0.5)
    with pytest.raises(MeasureError):
        pin_capacitance(time, volts, VDD, 0.0, 1.0)


def test_empty_window_fails():
    time = np.array([0.0, 10.0, 20.0]) * PS
    with pytest.raises(MeasureError, match="holds no samples"):
        crossings(time, [0.0, 0.7, 0.7], 0.35, 11 * PS, 19 * PS)
    with pytest.raises(MeasureError, match="holds no samples"):
        pin_capacitance(time, [0.0, 1e-6, 0.0], VDD, 11 * PS, 19 * PS)
    with pytest.raises(MeasureError, match="not before"):
        crossings(time, [0.0, 0.7, 0.7], 0.35, 15 * PS, 5 * PS)


def test_bad_arguments_fail():
    time, volts = ramp(0.0, 100 * PS, 0.0, VDD, 100 * PS)
    with pytest.raises(MeasureError, match="direction"):
        crossing(time, volts, 0.35, 0, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="vdd must be positive"):
        delay(time, volts, volts, 0.0, 50, 50, +1, +1, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="input threshold"):
        delay(time, volts, volts, VDD, 0, 50, +1, +1, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="vdd must be positive"):
        pin_capacitance(time, volts, -VDD, 0.0, 100 * PS)
    with pytest.raises(MeasureError, match="level is not finite"):
        crossings(time, volts, float("nan"))
