# Whole-netlist transients: decks and measurement by hand

import re

import numpy as np
import pytest

from ugrafit import edge
from ugrafit.errors import MeasureError
from ugrafit.flow import pathruns
from ugrafit.flow.sensitise import PathError

VDD = 0.7
VDD = 0.7
FIGURES = {**{f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")},
           **{f"slew_lower_threshold_pct_{edge}": 10.0 for edge in ("rise", "fall")},
           **{f"slew_upper_threshold_pct_{edge}": 90.0 for edge in ("rise", "fall")}, "slew_derate_from_library": 1.0}


# Waveform measurement by hand

def ramp(time, middle, slew, rising):
    """A linear edge whose 10 to 90% time is slew, crossing 50% at middle."""
    fraction = np.clip((time - middle) / (slew / 0.8) + 0.5, 0.0, 1.0)
    return VDD * (fraction if rising else 1 - fraction)


def tiny_job():
    job = {"name": "tiny", "vdd": VDD, "transition": 20.0, "edge": (edge.RAMP.times, edge.RAMP.shares), "figures": FIGURES,
           "low": [("n_a", 0), ("n_n1", 1), ("n_n2", 0), ("n_y", 1)], "high": [("n_a", 1), ("n_n1", 0), ("n_n2", 1), ("n_y", 0)],
           "sides": [("n_b", 1), ("n_c", 1)],
           "requests": [{"edge": "rise", "points": [("n_a", "rise", "input"), ("n_n1", "fall", "output"), ("n_n1", "fall", "input"),
                                                    ("n_n2", "rise", "output"), ("n_n2", "rise", "input"), ("n_y", "fall", "output"),
                                                    ("n_y", "fall", "output")]}]}
    return job


def tiny_waves(window=100.0):
    """Waveforms of the tiny path: stages of 10, 25 and 15.5 ps after the input's 50% crossing at 22.5 ps."""
    time = np.arange(0.0, 2 * window + 60.0 + 0.05, 0.1)
    turn = pathruns.LEAD + 25.0 + window
    waves = {"time": time * 1e-12}
    points, _ = pathruns.ramp_points(tiny_job(), window)
    waves["n_a"] = np.interp(time * 1e-12, [moment for moment, _ in points], [level for _, level in points])
    for name, at, rising in (("n_n1", 10.0, False), ("n_n2", 35.0, True), ("n_y", 50.5, False)):
        up = ramp(time, pathruns.LEAD + 12.5 + at, 20.0, rising)
        down = ramp(time, turn + 12.5 + at, 20.0, not rising)
        waves[name] = np.minimum(up, down) if rising else np.maximum(up, down)
    waves["n_b"] = np.full_like(time, VDD)
    waves["n_c"] = np.full_like(time, VDD)
    return waves


def test_measured_delays_equal_the_hand_calculation():
    (result,) = pathruns.measure_run(tiny_job(), tiny_waves(), 100.0)
    print(f"path {result['delay']:.6f} ps, stages {[round(value, 6) for value in result['stages']]}")
    assert result["delay"] == pytest.approx(50.5, abs=1e-6)
    assert result["stages"] == pytest.approx([10.0, 25.0, 15.5], abs=1e-6)


def test_swapped_output_edge_fails():
    job = tiny_job()
    job["requests"][0]["points"][-1] = ("n_y", "rise", "output")
    with pytest.raises(MeasureError):
        pathruns.measure_run(job, tiny_waves(), 100.0)


def test_output_that_never_switches_fails():
    waves = tiny_waves()
    waves["n_y"] = np.full_like(waves["n_y"], VDD)
    with pytest.raises(MeasureError):
        pathruns.measure_run(tiny_job(), waves, 100.0)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "no time", "time backwards", "side moves", "ends early"])
def test_missing_or_garbled_waveform_fails(damage):
    waves = tiny_waves()
    if damage == "missing":
        del waves["n_y"]
    elif damage == "short":
        waves["n_y"] = waves["n_y"][:-10]
    elif damage == "nan":
        waves["n_y"][500] = np.nan
    elif damage == "no time":
        del waves["time"]
    elif damage == "time backwards":
        waves["time"][300] = waves["time"][299]
    elif damage == "side moves":
        waves["n_b"][700:720] = 0.5
    else:
        for name in list(waves):
            waves[name] = waves[name][:-200]
    with pytest.raises(PathError):
        pathruns.measure_run(tiny_job(), waves, 100.0)



# Decks

def test_deck_ramp_and_sources(tmp_path):
    job = {"design": "adder4", "flavour": "R", "corner": "tt", "toggled": "a", "vector": "b=1 c=0", "models": "/models.pm", "temperature": 25.0,
           "vdd": VDD, "steady": [("n_b", 1), ("n_c", 0)], "instances": ["xu1 vss vdd n_a n_n1 INVx1_ASAP7_75t_R"],
           "loads": ["cload_n_y n_y 0 2f"], "transition": 20.0, "edge": (edge.RAMP.times, edge.RAMP.shares), "figures": FIGURES}
    deck = pathruns.render_deck(job, tmp_path / "cells.sp", 100.0)
    print(deck)
    assert deck.splitlines()[0].startswith("* ugra-fit path deck: adder4 R at tt, a toggled")
    assert "vsteady_n_b n_b 0 0.7" in deck and "vsteady_n_c n_c 0 0" in deck
    assert "xu1 vss vdd n_a n_n1 INVx1_ASAP7_75t_R" in deck and "cload_n_y n_y 0 2f" in deck
    values = [float(value) for value in re.search(r"vin n_a 0 pwl\((.*)\)", deck).group(1).split()]
    times, levels = np.array(values[0::2]) * 1e12, np.array(values[1::2])
    rising = np.interp([0.1 * VDD, 0.9 * VDD], levels[1:3], times[1:3])
    falling = np.interp([0.1 * VDD, 0.9 * VDD], levels[3:5][::-1], times[3:5][::-1])
    print(f"rise 10-90% {rising[1] - rising[0]:.4f} ps, fall 90-10% {falling[0] - falling[1]:.4f} ps")
    assert rising[1] - rising[0] == pytest.approx(20.0)
    assert falling[0] - falling[1] == pytest.approx(20.0)
    assert times[3] - times[2] == pytest.approx(100.0)


def test_deck_edge_is_the_library_edge():
    shape = edge.load_edge()
    job = {"vdd": VDD, "transition": 20.0, "edge": (shape.times, shape.shares), "figures": FIGURES}
    points, (start, turn, stop) = pathruns.ramp_points(job, 100.0)
    times, levels = np.array([moment for moment, _ in points]) * 1e12, np.array([level for _, level in points])
    half = len(times) // 2 + 1
    rise = np.interp([0.1 * VDD, 0.5 * VDD, 0.9 * VDD], levels[:half], times[:half])
    print(f"library edge: 10% at {rise[0]:.3f} ps, 50% at {rise[1]:.3f} ps, 90% at {rise[2]:.3f} ps")
    assert rise[2] - rise[0] == pytest.approx(20.0)
    assert (rise[1] - rise[0]) / 20.0 == pytest.approx(shape.time_at(0.5) - shape.time_at(0.1))
    assert start == pathruns.LEAD and times[-1] == pytest.approx(stop - 100.0)

