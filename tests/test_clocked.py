# Clocked deck and clock-to-output runs

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ugrafit import catalogue, clocked, corners, edge, kit
from ugrafit.errors import ConfigError, MeasureError
from ugrafit.spice.arcrun import RunError

ROOT = Path(__file__).resolve().parents[1]
SEQUENTIAL = ROOT / "tests" / "cases" / "catalogue" / "sequential.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7


@pytest.fixture(scope="module")
def spec():
    cell = catalogue.load_catalogue(SEQUENTIAL)[CELL]
    return clocked.prepare(cell, corners.load_corners(names=["tt"])["tt"])


def made_up_spec():
    """A spec of the same pins and thresholds as the kit's, with no netlist behind it."""
    thresholds = tuple((name, 50.0 if "put_threshold" in name else 10.0 if "lower" in name else 90.0) for name in kit.THRESHOLDS)
    return clocked.ClockedSpec("MADEUPDFF", "tt", "none.pm", "none.osdi", VDD, 25.0, "MADEUPDFF", "", ("VSS", "VDD", "CLK", "D", "QN"),
                               "CLK", "D", "QN", (0, 1, 0), (1, 0, 1), thresholds, 1.0)


def crossing_times(time, volts, level):
    """Every crossing of level as (time by np.interp between the two samples around it, +1 rising or -1 falling)."""
    above = volts > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        pair = slice(index, index + 2)
        order = 1 if volts[index + 1] > volts[index] else -1
        found.append((float(np.interp(level * order, volts[pair] * order, time[pair])), order))
    return found


# Spec


def test_spec_of_the_flip_flop(spec):
    print(spec.key, spec.ports, spec.data_levels, spec.output_levels)
    assert (spec.clock, spec.data, spec.output) == ("CLK", "D", "QN")
    assert spec.ports == ("VSS", "VDD", "CLK", "D", "QN")
    assert spec.data_levels == (0, 1, 0) and spec.output_levels == (1, 0, 1)
    assert spec.vdd == VDD and spec.slew_derate == 1.0
    assert [clocked.output_edge(spec, number) for number in (1, 2)] == ["fall", "rise"]


def test_spec_needs_a_state_function_and_a_rising_clock(tmp_path):
    tt = corners.load_corners(names=["tt"])["tt"]
    with pytest.raises(ConfigError, match="INVx1_ASAP7_75t_R has no state function"):
        clocked.prepare(catalogue.load_catalogue(ROOT / "cells.toml")["INVx1_ASAP7_75t_R"], tt)
    path = tmp_path / "cells.toml"
    path.write_text(SEQUENTIAL.read_text().replace('clocked_on = "CLK"', 'clocked_on = "!CLK"', 1))
    with pytest.raises(ConfigError, match="rising clocks only"):
        clocked.prepare(catalogue.load_catalogue(path)[CELL], tt)


def test_spec_needs_one_data_pin_and_an_output_that_follows_it(tmp_path):
    tt = corners.load_corners(names=["tt"])["tt"]
    path = tmp_path / "cells.toml"
    path.write_text(SEQUENTIAL.read_text().replace('next_state = "!D"', 'next_state = "!(D & SE)"', 1))
    with pytest.raises(ConfigError, match="reads 2 pins"):
        clocked.prepare(catalogue.load_catalogue(path)[CELL], tt)
    path.write_text(SEQUENTIAL.read_text().replace('function = "QN = IQN"', 'function = "QN = IQN | IQNN"', 1))
    with pytest.raises(ConfigError, match="does not switch at every measured capture"):
        clocked.prepare(catalogue.load_catalogue(path)[CELL], tt)


# Deck


def test_deck_title_sources_and_load(spec, tmp_path):
    deck = clocked.render(spec, tmp_path / f"{CELL}.sp", 20.0, 2.0)
    print(deck)
    lines = deck.splitlines()
    assert lines[0] == f"* ugra-fit clocked deck: {CELL} CLK to QN, corner tt"
    assert f'.include "{spec.models}"' in lines and f'.include "{tmp_path / CELL}.sp"' in lines
    assert ".temp 25.0" in lines and "vsupply vdd 0 0.7" in lines and "vground vss 0 0" in lines
    assert f"xdut vss vdd CLK D QN {CELL}" in lines
    assert "cload QN 0 2f" in lines and lines[-1] == ".end"
    assert not re.search(r"[{}]", deck)

    # Check that the clock sources are stacked from CLK to ground and sum to the clock wave, within the
    # rounding of the deck's six digits, since every run alters them to nine
    sources = [line.split(" ", 3) for line in lines if line.startswith(("vclock", "vdata"))]
    assert [source[:3] for source in sources] == [["vclock1", "CLK", "clock_2"], ["vclock2", "clock_2", "clock_3"],
                                                  ["vclock3", "clock_3", "0"], ["vdata", "D", "0"]]
    wave = clocked.clocked_waves(spec, 20.0, 100.0)
    grid = np.linspace(0.0, wave.stop, 20001)
    total = np.zeros_like(grid)
    for source in sources:
        numbers = [float(value) for value in source[3].removeprefix("pwl(").removesuffix(")").split()]
        values = np.interp(grid, numbers[0::2], numbers[1::2])
        if source[0] == "vdata":
            assert np.allclose(values, np.interp(grid, wave.data_times, wave.data_levels), atol=1e-3)
        else:
            total += values
    assert np.allclose(total, np.interp(grid, wave.clock_times, wave.clock_levels), atol=1e-3)


@pytest.mark.parametrize("slew, window", [(1.0, 0.0), (20.0, 100.0), (20.0, 900.0), (320.0, 10.0)])
def test_data_settles_and_holds_around_every_clock_edge(spec, slew, window):
    wave = clocked.clocked_waves(spec, slew, window)
    margin = clocked.setup_margin(slew) * 1e-12
    data_times, data_levels = np.array(wave.data_times), np.array(wave.data_levels)
    print(f"{slew} ps, window {window} ps: margin {margin * 1e12:g} ps, run {wave.stop * 1e12:.1f} ps")
    assert margin == pytest.approx((10 * slew + 50) * 1e-12)
    assert len(wave.captures) == 3

    for number, capture in enumerate(wave.captures):
        # Check that the data is steady from a margin before the clock edge to a margin after it; the first capture
        # sets the state at the fastest slew
        margin = clocked.setup_margin(slew if number else clocked.FIRST_SLEW) * 1e-12
        steady = np.linspace(capture.rise_start - margin, capture.rise_end + margin, 4001)
        levels = np.interp(steady, data_times, data_levels)
        print(f"  capture {number + 1}: clock {capture.rise_start * 1e12:.2f} to {capture.rise_end * 1e12:.2f} ps, "
              f"data {spec.data_levels[number]}, from {capture.data_end and capture.data_end * 1e12}")
        assert capture.rise_start - margin >= 0
        assert np.allclose(levels, spec.data_levels[number] * VDD, rtol=0, atol=1e-9)

        # Check that the data edge ends exactly one margin before the clock edge
        if number:
            assert capture.data_end == pytest.approx(capture.rise_start - margin, abs=1e-18)
            previous = wave.captures[number - 1]
            held = clocked.setup_margin(slew if number > 1 else clocked.FIRST_SLEW) * 1e-12
            assert capture.data_start == pytest.approx(max(previous.rise_end + held, previous.fall_end + 50e-12), abs=1e-18)
        assert capture.fall_start == pytest.approx(capture.rise_end + window * 1e-12, abs=1e-18)

    # Check that the data changes only at the two edges it needs
    changes = [time for time, before, after in zip(data_times[1:], data_levels[:-1], data_levels[1:]) if after != before]
    assert len(changes) == 2 * (len(edge.load_edge().times) - 1)


@pytest.mark.parametrize("slew", [1.0, 20.0, 320.0])
def test_every_edge_is_the_library_edge_at_the_slew(spec, slew):
    shape = edge.load_edge()
    wave = clocked.clocked_waves(spec, slew, 50.0)
    for number, (capture, (times, levels)) in enumerate(zip(wave.captures, wave.pulses)):
        times, levels = np.array(times) * 1e12, np.array(levels)
        edge_slew = slew if number else clocked.FIRST_SLEW
        rise = shape.points(capture.rise_start * 1e12, edge_slew, 0.0, VDD, 10, 90)
        fall = shape.points(capture.fall_start * 1e12, edge_slew, VDD, 0.0, 10, 90)
        assert np.allclose(times[1:], [time for time, _ in rise + fall]) and np.allclose(levels[1:], [level for _, level in rise + fall])
        up = slice(1, len(rise) + 1)
        ten_ninety = np.interp(0.9 * VDD, levels[up], times[up]) - np.interp(0.1 * VDD, levels[up], times[up])
        assert ten_ninety == pytest.approx(edge_slew)
    for capture in wave.captures[1:]:
        inside = (np.array(wave.data_times) >= capture.data_start) & (np.array(wave.data_times) <= capture.data_end)
        times, levels = np.array(wave.data_times)[inside] * 1e12, np.array(wave.data_levels)[inside]
        order = 1 if levels[-1] > levels[0] else -1
        ten_ninety = abs(np.interp(0.9 * VDD * order, levels * order, times) - np.interp(0.1 * VDD * order, levels * order, times))
        assert ten_ninety == pytest.approx(slew)
    assert wave.middle == pytest.approx(shape.time_at(0.5) * shape.scale(slew, 10, 90))


# Measurement on made-up waves


def made_up_run(spec, delays=(40.0, 45.0), slews=(20.0, 25.0), clock_caps=((0.5, 0.45), (0.4, 0.42)), data_caps=(0.6, 0.55),
                output=None, window=150.0):
    """Vectors of a run of a made-up flip-flop: QN a linear edge of the given delay and slew after captures 2 and 3,
    and every source current that of the given capacitances in fF (clock rise and fall at each capture, data rise and fall)."""
    wave = clocked.clocked_waves(spec, 20.0, window)
    time = np.arange(0.0, wave.stop, 0.01e-12)
    clock = np.interp(time, wave.clock_times, wave.clock_levels)
    data = np.interp(time, wave.data_times, wave.data_levels)

    # Build the output
    points = [(0.0, spec.output_levels[0] * VDD)]
    for number, (delay, slew) in enumerate(zip(delays, slews), 1):
        capture = wave.captures[number]
        edge_part = (time >= capture.rise_start) & (time <= capture.rise_end)
        middle = np.interp(0.5 * VDD, clock[edge_part], time[edge_part]) + delay * 1e-12
        half = 0.5 * slew / 0.8 * 1e-12
        before, after = spec.output_levels[number - 1] * VDD, spec.output_levels[number] * VDD
        points += [(middle - half, before), (middle + half, after)]
    vout = np.interp(time, *zip(*points)) if output is None else output(time, wave)

    # Build the currents as C dV/dt on each edge
    slope_clock, slope_data = np.gradient(clock, time), np.gradient(data, time)
    clock_current, data_current = np.zeros_like(time), np.zeros_like(time)
    for number, capture in enumerate(wave.captures[1:], 1):
        rise = (time >= capture.rise_start) & (time <= capture.rise_end)
        fall = (time >= capture.fall_start) & (time <= capture.fall_end)
        clock_current[rise] = -clock_caps[0][number - 1] * 1e-15 * slope_clock[rise]
        clock_current[fall] = -clock_caps[1][number - 1] * 1e-15 * slope_clock[fall]
        edge_part = (time >= capture.data_start) & (time <= capture.data_end)
        data_current[edge_part] = -data_caps[number - 1] * 1e-15 * slope_data[edge_part]
    vectors = {"time": time, "clock": clock, "data": data, "output": vout, "clock_current": clock_current, "data_current": data_current}
    return wave, vectors


def test_made_up_run_gives_its_figures():
    spec = made_up_spec()
    wave, vectors = made_up_run(spec)
    result, needed = clocked.measure_run(spec, 20.0, 2.0, wave, vectors)
    print(result)
    assert result.delay == pytest.approx({"fall": 40.0, "rise": 45.0}, abs=1e-6)
    assert result.transition == pytest.approx({"fall": 20.0, "rise": 25.0}, abs=1e-6)
    assert result.capacitance["CLK"] == pytest.approx({"rise": 0.5, "fall": 0.42}, rel=2e-3)
    assert result.capacitance["D"] == pytest.approx({"rise": 0.6, "fall": 0.55}, rel=2e-3)
    assert result.least_slew == pytest.approx(20.0) and needed == np.inf


@pytest.mark.parametrize("rises, falls", [((0.5, 0.45), (0.4, 0.42)), ((0.45, 0.5), (0.42, 0.4))])
def test_clock_capacitance_is_the_greater_of_both_captures(rises, falls):
    spec = made_up_spec()
    wave, vectors = made_up_run(spec, clock_caps=(rises, falls))
    result, _ = clocked.measure_run(spec, 20.0, 2.0, wave, vectors)
    print(f"rises {rises}, falls {falls}: {result.capacitance['CLK']}")
    assert result.capacitance["CLK"] == pytest.approx({"rise": 0.5, "fall": 0.42}, rel=2e-3)


def test_coarse_time_points_ask_for_a_finer_step():
    spec = made_up_spec()
    wave, vectors = made_up_run(spec)
    coarse = {key: values[::100] for key, values in vectors.items()}
    _, needed = clocked.measure_run(spec, 20.0, 2.0, wave, coarse)
    print(f"1 ps apart, a 20 ps slew needs {needed:g} ps")
    assert needed == pytest.approx(0.02 * 20.0)


def test_output_that_never_switches_fails():
    spec = made_up_spec()
    wave, vectors = made_up_run(spec, output=lambda time, wave: np.full_like(time, VDD))
    with pytest.raises(clocked.NeverSwitched, match=r"QN stays at 0.7 V .* never switches at capture 2 of 3 \(D = 1\)") as error:
        clocked.measure_run(spec, 20.0, 2.0, wave, vectors)
    print(error.value)


@pytest.mark.parametrize("window, failure", [(212.8, MeasureError), (213.0, clocked.NeverSwitched)])
def test_output_that_misses_the_last_capture_fails(window, failure):
    # After the last clock edge the run holds the window, the clock fall (35.11 ps) and 2 ps, and only past the
    # generous window of 2 fF (250 ps) does a steady output fail for good
    spec = made_up_spec()

    def first_edge_only(time, wave):
        middle = wave.captures[1].rise_start + 40e-12
        return np.interp(time, [0.0, middle - 10e-12, middle + 10e-12], [VDD, VDD, 0.0])

    wave, vectors = made_up_run(spec, output=first_edge_only, window=window)
    print(f"window {window} ps: {(wave.stop - wave.captures[2].rise_end) * 1e12:.4f} ps after the last clock edge")
    with pytest.raises(failure, match="never switches at capture 3 of 3") as error:
        clocked.measure_run(spec, 20.0, 2.0, wave, vectors)
    assert type(error.value) is failure


def test_swapped_output_edges_fail():
    # QN rising at the capture of a 1 and falling at the capture of a 0 is caught before any figure is taken
    spec = made_up_spec()
    swapped = dataclasses.replace(spec, output_levels=(0, 1, 0))
    wave, vectors = made_up_run(swapped)
    with pytest.raises(MeasureError, match="not settled to 0.7 V"):
        clocked.measure_run(spec, 20.0, 2.0, wave, vectors)


def test_output_that_crosses_twice_fails():
    spec = made_up_spec()
    wave, vectors = made_up_run(spec)
    capture = wave.captures[1]
    glitch = (vectors["time"] > capture.rise_start + 5e-12) & (vectors["time"] < capture.rise_start + 8e-12)
    vectors["output"] = np.where(glitch, 0.0, vectors["output"])
    with pytest.raises(MeasureError, match="3 times"):
        clocked.measure_run(spec, 20.0, 2.0, wave, vectors)


@pytest.mark.parametrize("past, fails", [(-0.2, False), (0.2, True)])
def test_output_not_settled_within_its_window_fails(past, fails):
    # QN of a 20 ps linear edge enters its band 12.375 ps after its middle, and must do so by the end of the window
    spec = made_up_spec()
    wave = clocked.clocked_waves(spec, 20.0, 150.0)
    clock_middle = wave.captures[1].rise_start * 1e12 + wave.middle
    limit = wave.captures[1].fall_start * 1e12 - clock_middle - 12.375
    wave, vectors = made_up_run(spec, delays=(limit + past, 45.0))
    print(f"delay {limit + past:.3f} ps against a limit of {limit:.3f} ps")
    if fails:
        with pytest.raises(MeasureError, match="not settled to 0 V"):
            clocked.measure_run(spec, 20.0, 2.0, wave, vectors)
    else:
        assert clocked.measure_run(spec, 20.0, 2.0, wave, vectors)[0].delay["fall"] == pytest.approx(limit + past, abs=1e-6)


# Retries of the runner, on made-up runs


class MadeUpRunner(clocked.ClockedRunner):
    """A runner whose transients give made-up vectors: both QN edges delay ps after the clock and of the next slew of
    slews, sampled at the step of the run, or every stride hundredths of a ps where stride is given."""

    def __init__(self, delay, slews=(20.0,), stride=None):
        self.delay, self.slews, self.stride, self.windows, self.steps = delay, slews, stride, [], []
        self.engine = type("Counter", (), {"runs": 0})()

    def load(self, spec, slew, load):
        pass

    def transient(self, spec, load, wave, maximum):
        self.engine.runs += 1
        self.windows.append(round((wave.captures[0].fall_start - wave.captures[0].rise_end) * 1e12, 6))
        self.steps.append(maximum)

    def vectors(self, spec):
        slew = self.slews[min(len(self.windows), len(self.slews)) - 1]
        _, vectors = made_up_run(spec, delays=(self.delay, self.delay), slews=(slew, slew), window=self.windows[-1])
        stride = self.stride or max(1, int(self.steps[-1] / 0.01))
        return {key: values[::stride] for key, values in vectors.items()}


@pytest.mark.parametrize("delay, windows", [(20.0, [10.0]), (200.0, [10.0, 70.0, 250.0])])
def test_short_window_is_made_longer(delay, windows):
    runner = MadeUpRunner(delay)
    result = runner.run(made_up_spec(), 20.0, 2.0, clocked.Guess(20.0, 10.0))
    print(f"delay {delay} ps: windows {runner.windows}, {result.runs} runs")
    assert runner.windows == windows and result.runs == runner.engine.runs == len(windows)
    assert result.delay["fall"] == pytest.approx(delay, abs=0.05)


def test_window_still_short_after_two_retries_fails():
    # At 290 ps QN starts to move before the end of the third run, and settles after its window
    runner = MadeUpRunner(290.0)
    with pytest.raises(RunError, match="not settled to 0 V") as error:
        runner.run(made_up_spec(), 20.0, 2.0, clocked.Guess(20.0, 10.0))
    print(error.value)
    assert runner.windows == [10.0, 70.0, 250.0] and runner.engine.runs == 3


def test_coarse_step_is_made_finer():
    runner = MadeUpRunner(20.0)
    result = runner.run(made_up_spec(), 20.0, 2.0, clocked.Guess(200.0, 10.0))
    print(f"steps {runner.steps}, {result.runs} runs, least slew {result.least_slew} ps on the samples of the second run")
    # The second step is 80% of 2% of the slew of the first run, which is read on 3.2 ps samples of a 25 ps ramp
    # whose corners fall between samples, and so lies within 0.1% of the made-up 20 ps
    assert runner.steps[0] == pytest.approx(3.2) and runner.steps[1] == pytest.approx(0.32, rel=1e-3) and result.runs == 2


def test_step_still_coarse_after_two_refinements_fails():
    # Each run asks for a finer step than the last, as a slew that shrinks with the step would
    runner = MadeUpRunner(20.0, slews=(20.0, 5.0, 2.5), stride=200)
    with pytest.raises(RunError, match="still too far apart"):
        runner.run(made_up_spec(), 20.0, 2.0, clocked.Guess(200.0, 10.0))
    print(f"steps {runner.steps}")
    # The third step is near 0.8 * 0.02 * 5 ps, the slew read on 2 ps samples
    assert runner.steps == pytest.approx([3.2, 0.32, 0.08], rel=0.05) and runner.engine.runs == 3


def test_point_without_a_guess_takes_the_generous_window_and_step():
    runner = MadeUpRunner(20.0)
    result = runner.run(made_up_spec(), 20.0, 2.0)
    print(f"window {runner.windows}, step {runner.steps}")
    assert runner.windows == [250.0] and runner.steps == pytest.approx([0.8 * 0.02 * 14.0]) and result.runs == 1


class RecordingEngine:
    """Takes commands and reads back what it was given, or a load and a PWL list set by the test."""

    def __init__(self, load=None, pwl=None):
        self.commands, self.load, self.pwl, self.runs = [], load, pwl, 0

    def command(self, text):
        self.commands.append(text)

    def value(self, expression):
        return self.load if self.load is not None else float(self.given(expression))

    def values(self, expression):
        return self.pwl if self.pwl is not None else [float(value) for value in self.given(expression).strip("[] ").split()]

    def given(self, expression):
        return [text for text in self.commands if text.startswith(f"alter {expression} = ")][-1].split(" = ", 1)[1]

    def tran(self, step, stop, maximum):
        self.runs += 1


def recording_runner(engine):
    runner = clocked.ClockedRunner.__new__(clocked.ClockedRunner)
    runner.engine, runner.loaded = engine, None
    return runner


@pytest.mark.parametrize("slew, window", [(1.0, 10.0), (320.0, 10.0), (320.0, 20000.0)])
def test_every_source_is_altered_and_read_back(slew, window):
    spec, engine = made_up_spec(), RecordingEngine()
    wave = clocked.clocked_waves(spec, slew, window)
    recording_runner(engine).transient(spec, 2.0, wave, 0.5)
    longest = max(len(text) for text in engine.commands)
    print(f"{slew} ps, window {window} ps: {len(engine.commands)} alters, the longest {longest} characters")
    assert [text.split(" = ")[0] for text in engine.commands] == ["alter @cload[capacitance]", "alter @vclock1[pwl]", "alter @vclock2[pwl]",
                                                                  "alter @vclock3[pwl]", "alter @vdata[pwl]", "alter @vdense1[pulse]",
                                                                  "alter @vdense2[pulse]"]
    assert longest <= clocked.COMMAND_LIMIT and engine.runs == 1


def test_wrong_read_back_fails():
    spec = made_up_spec()
    wave = clocked.clocked_waves(spec, 20.0, 100.0)
    with pytest.raises(RunError, match="load read back"):
        recording_runner(RecordingEngine(load=1e-15)).transient(spec, 2.0, wave, 0.5)
    with pytest.raises(RunError, match="vclock1 read back"):
        recording_runner(RecordingEngine(pwl=list(wave.pulses[0][0][:4]))).transient(spec, 2.0, wave, 0.5)


def test_command_past_the_limit_is_refused(monkeypatch):
    spec, engine = made_up_spec(), RecordingEngine()
    monkeypatch.setattr(clocked, "COMMAND_LIMIT", 500)
    with pytest.raises(RunError, match="vclock1 takes .* characters"):
        recording_runner(engine).transient(spec, 2.0, clocked.clocked_waves(spec, 20.0, 100.0), 0.5)
    assert engine.runs == 0


# Runs in ngspice


def run_with_vectors(spec, slew, load):
    worker = clocked.runner()
    start = worker.engine.runs
    result = worker.run(spec, slew, load)
    return result, worker.vectors(spec), worker.engine.runs - start


def in_fresh_worker(folder, *arguments):
    with clocked.pool(1, folder) as workers:
        return workers.apply(run_with_vectors, arguments)


def test_both_output_edges_at_one_point(spec, tmp_path):
    print(f"running {CELL} at tt, 20 ps into 2 fF")
    result, vectors, transients = in_fresh_worker(tmp_path, spec, 20.0, 2.0)
    print(f"delay {result.delay}, transition {result.transition}, capacitance {result.capacitance}, {result.runs} runs")
    assert result.runs == transients >= 1
    for name in ("rise", "fall"):
        assert 10.0 < result.delay[name] < 200.0 and 5.0 < result.transition[name] < 100.0
        assert 0.1 < result.capacitance["CLK"][name] < 2.0 and 0.1 < result.capacitance["D"][name] < 2.0

    # Read the crossings by hand: the clock's rising crossings, then the first QN crossing after each
    time, clock, output = vectors["time"], vectors["clock"], vectors["output"]
    rises = [at for at, order in crossing_times(time, clock, 0.5 * VDD) if order > 0]
    assert len(rises) == 3
    by_hand = {}
    for number, (at, end) in enumerate(zip(rises[1:], rises[2:] + [time[-1]]), 1):
        found = [(when, order) for when, order in crossing_times(time, output, 0.5 * VDD) if at < when < end]
        assert len(found) == 1, f"QN crosses half the swing {len(found)} times after clock edge {number + 1}"
        when, order = found[0]
        name = "rise" if order > 0 else "fall"
        ten = [moment for moment, _ in crossing_times(time, output, 0.1 * VDD) if at < moment < end]
        ninety = [moment for moment, _ in crossing_times(time, output, 0.9 * VDD) if at < moment < end]
        by_hand[name] = ((when - at) * 1e12, abs(ninety[-1] - ten[-1]) * 1e12)
        print(f"clock edge {number + 1}: QN {name} {by_hand[name][0]:.4f} ps after the clock, slew {by_hand[name][1]:.4f} ps by hand")

    # QN falls at the capture of a 1 and rises at the capture of a 0, as !D says
    assert list(by_hand) == ["fall", "rise"]
    for name in ("rise", "fall"):
        assert abs(by_hand[name][0] - result.delay[name]) < 0.1
        assert abs(by_hand[name][1] - result.transition[name]) < 0.1

    # Check that the comparison would catch swapped edges
    print(f"rise and fall differ by {abs(result.delay['rise'] - result.delay['fall']):.4f} ps in delay and "
          f"{abs(result.transition['rise'] - result.transition['fall']):.4f} ps in slew")
    assert abs(result.delay["rise"] - result.delay["fall"]) > 0.1
    assert abs(result.transition["rise"] - result.transition["fall"]) > 0.1


def test_data_that_never_changes_fails(spec, tmp_path):
    cell = catalogue.load_catalogue(SEQUENTIAL)[CELL]
    steady = dataclasses.replace(spec, data_levels=(0, 0, 0), output_levels=clocked.output_levels(cell, (0, 0, 0)))
    print(f"running {CELL} at tt with D held at 0, QN {steady.output_levels}")
    with pytest.raises(RunError, match=r"QN stays at 0.7 V .* never switches at capture 2 of 3 \(D = 0\)") as error:
        in_fresh_worker(tmp_path, steady, 20.0, 2.0)
    print(error.value)


def test_worker_refuses_a_second_engine(tmp_path, monkeypatch):
    monkeypatch.setattr(clocked.arcrun, "_runner", object())
    with pytest.raises(RunError, match="already holds"):
        clocked._start(str(tmp_path))


# Breakpoints near the output edges

def test_pulse_corners_by_hand():
    # 0.4 ps asked: corners 1 ps apart, a period of 4 ps, 26 periods over 100 ps
    values = clocked.pulse_values(100e-12, 200e-12, 0.4)
    print("pulse:", values)
    assert values == pytest.approx([0.0, 1.0, 100e-12, 1e-12, 1e-12, 1e-12, 4e-12, 26.0])
    wave = clocked.clocked_waves(made_up_spec(), 20.0, 100.0)
    spans = clocked.dense_spans(wave)
    assert spans == [(capture.rise_start + 0.85 * wave.lower * 1e-12, capture.fall_start) for capture in wave.captures[1:]]


def test_breakpoints_start_between_corners_of_the_clock_edge():
    # A span that starts on a PWL corner of the clock puts two breakpoints a rounding error apart
    for slew in (1.0, 20.0, 320.0):
        wave = clocked.clocked_waves(made_up_spec(), slew, 100.0)
        corners = [time for pulse_times, _ in wave.pulses for time in pulse_times]
        for reach in (None, 50.0):
            for start, _ in clocked.dense_spans(wave, reach):
                nearest = min(abs(start - corner) for corner in corners)
                assert nearest > 0.01 * wave.lower * 1e-12, (slew, reach, nearest)


class UniformRunner(clocked.ClockedRunner):
    """Takes the asked step everywhere, with no breakpoints, as the runs did before them."""

    def transient(self, spec, load, wave, maximum):
        self.asked = maximum
        return super().transient(spec, load, wave, maximum)

    def tran_tries(self, spec, stop, maximum):
        return super().tran_tries(spec, stop, self.asked)


def run_both_ways(spec, slew, load):
    from unittest import mock
    worker = clocked.runner()
    first = worker.run(spec, slew, load)
    dense = worker.run(spec, slew, load, clocked.Guess(first.least_slew, first.settle))
    dense_points = len(worker.engine.vector("time"))
    uniform = UniformRunner.__new__(UniformRunner)
    uniform.__dict__.update(worker.__dict__)
    with mock.patch.object(clocked, "dense_spans", lambda wave, reach=None: [(0.0, 0.0), (0.0, 0.0)]):
        plain = uniform.run(spec, slew, load)
    return dense, dense_points, plain, len(worker.engine.vector("time"))


@pytest.mark.parametrize("slew, fewer", [(320.0, 4), (20.0, 2)])
def test_breakpoints_measure_what_a_uniform_step_measures(spec, tmp_path, slew, fewer):
    # DFFHQNx1 at tt into 0.2 fF, the finest output edge: at 320 ps of clock slew the longest run of the grid, at 20 ps
    # a short one whose steps away from the breakpoints are 50 times its step near them; each guessed from a first run
    # there, so that the breakpoints cover the guessed settling alone
    with clocked.pool(1, tmp_path) as workers:
        dense, dense_points, plain, plain_points = workers.apply(run_both_ways, (spec, slew, 0.2))
    print(f"breakpoints: {dense_points} time points, delay {dense.delay}, slew {dense.transition}")
    print(f"uniform step: {plain_points} time points, delay {plain.delay}, slew {plain.transition}")
    assert dense.runs == plain.runs == 1
    for name in ("rise", "fall"):
        assert dense.delay[name] == pytest.approx(plain.delay[name], abs=0.02)
        assert dense.transition[name] == pytest.approx(plain.transition[name], abs=0.02)
        assert dense.capacitance["CLK"][name] == pytest.approx(plain.capacitance["CLK"][name], rel=0.01)
        assert dense.capacitance["D"][name] == pytest.approx(plain.capacitance["D"][name], rel=0.01)
    assert dense_points < plain_points / fewer


@pytest.mark.parametrize("slew, maximum, dense", [(320.0, 5.0, True), (320.0, 5.01, False), (1.0, 0.1, True), (1.0, 5.01, False)])
def test_breakpoints_only_where_the_rest_of_the_run_steps_four_times_coarser(slew, maximum, dense):
    # The rest of the run steps 20 ps, four times 5 ps
    spec, engine = made_up_spec(), RecordingEngine()
    engine.tran = lambda step, stop, largest: engine.steps.append(largest)
    engine.steps = []
    wave = clocked.clocked_waves(spec, slew, 100.0)
    recording_runner(engine).transient(spec, 2.0, wave, maximum)
    starts = [float(engine.given(f"@vdense{number}[pulse]").strip("[] ").split()[2]) for number in (1, 2)]
    print(f"{slew} ps, step {maximum} ps: breakpoints from {starts}, largest step {engine.steps}")
    if dense:
        assert starts == pytest.approx([capture.rise_start + 0.85 * wave.lower * 1e-12 for capture in wave.captures[1:]])
        assert engine.steps == [pytest.approx(20e-12)]
    else:
        assert all(start > wave.stop for start in starts)
        assert engine.steps == [pytest.approx(maximum * 1e-12)]


def test_breakpoints_cover_the_guessed_settling_from_the_clock_crossing():
    # 320 ps of clock slew and a window of 200 ps: with a reach of 130 ps the breakpoints run from the clock's 10%
    # crossing to 130 ps after its 50% crossing; a reach past the clock fall stops there; without one they cover the
    # whole window
    wave = clocked.clocked_waves(made_up_spec(), 320.0, 200.0)
    shape = edge.load_edge()
    assert wave.lower == pytest.approx(shape.time_at(0.1) * shape.scale(320.0, 10, 90)) and wave.lower < wave.middle
    for capture, (start, end) in zip(wave.captures[1:], clocked.dense_spans(wave, 130.0)):
        assert start == pytest.approx(capture.rise_start + 0.85 * wave.lower * 1e-12)
        assert end == pytest.approx(capture.rise_start + (wave.middle + 130) * 1e-12)
    for capture, (start, end) in zip(wave.captures[1:], clocked.dense_spans(wave, 5000.0)):
        assert end == pytest.approx(capture.fall_start)
    assert clocked.dense_spans(wave) == [(capture.rise_start + 0.85 * wave.lower * 1e-12, capture.fall_start) for capture in wave.captures[1:]]
    print(f"clock 50% crossing {wave.middle:.2f} ps into the edge")
    assert 0 < wave.middle < wave.span


def test_run_made_again_for_its_step_covers_the_whole_window():
    runner = MadeUpRunner(20.0)
    reaches = []
    transient = runner.transient

    def noted(spec, load, wave, maximum):
        reaches.append(runner.reach)
        return transient(spec, load, wave, maximum)
    runner.transient = noted
    runner.run(made_up_spec(), 20.0, 2.0, clocked.Guess(200.0, 10.0))
    print("reaches:", reaches)
    assert reaches == [pytest.approx(13.0), None]


def test_stalled_run_is_made_again_with_the_pulses_moved():
    # The first transient stalls; the second takes pulses whose start lies 0.37 of a gap later
    spec, engine = made_up_spec(), RecordingEngine()
    calls = []

    def tran(step, stop, largest):
        calls.append(engine.given("@vdense1[pulse]"))
        if len(calls) <= 3:
            raise clocked.arcrun.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 4.00753e-10")
    engine.tran = tran
    wave = clocked.clocked_waves(spec, 20.0, 100.0)
    recording_runner(engine).transient(spec, 2.0, wave, 0.2)
    starts = [float(text.strip("[] ").split()[2]) for text in calls]
    print("pulse starts of each try:", starts)
    assert len(calls) == 4
    assert starts[3] - starts[0] == pytest.approx(0.37 * 0.2 / 0.4 * 1e-12, rel=1e-6)


def test_run_that_stalls_twice_over_fails():
    spec, engine = made_up_spec(), RecordingEngine()

    def tran(step, stop, largest):
        raise clocked.arcrun.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 4.00753e-10")
    engine.tran = tran
    with pytest.raises(RunError, match="Timestep too small"):
        recording_runner(engine).transient(spec, 2.0, clocked.clocked_waves(spec, 20.0, 100.0), 0.2)
