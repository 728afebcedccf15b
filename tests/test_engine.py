# ngspice engine and arc runs

import multiprocessing
import os

import pytest

import numpy as np

from ugrafit import catalogue, corners, edge
from ugrafit.setup import prepare
from ugrafit.spice import arcrun


@pytest.fixture(scope="module")
def spec():
    cell = catalogue.load_catalogue()["NAND3xp33_ASAP7_75t_R"]
    corner = corners.load_corners(names=["tt"])["tt"]
    return prepare(cell, corner).specs[0]


def run_in_fresh_process(spec, points, folder):
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=arcrun._start, initargs=(str(folder),)) as pool:
        results, runs = pool.apply(arcrun.run_points, (spec, points))
    return results


def test_input_edges_take_slew_over_the_slew_thresholds(spec):
    wave = arcrun.input_wave(spec, 40.0, 100.0)
    print("edge points (ps, V):", [(round(t * 1e12, 3), round(v, 4)) for t, v in zip(wave.times, wave.levels)])
    times = np.array(wave.times) * 1e12
    levels = np.array(wave.levels)
    rising = slice(0, len(times) // 2 + 1)
    falling = slice(len(times) // 2 + 1, None)
    low, high = 0.1 * spec.vdd, 0.9 * spec.vdd
    rise = np.interp(high, levels[rising], times[rising]) - np.interp(low, levels[rising], times[rising])
    fall = np.interp(-low, -levels[falling], times[falling]) - np.interp(-high, -levels[falling], times[falling])
    print(f"10 to 90% rise {rise:.4f} ps, 90 to 10% fall {fall:.4f} ps")
    assert rise == pytest.approx(40.0) and fall == pytest.approx(40.0)
    assert wave.fall_start - wave.rise_end == pytest.approx(100e-12) and wave.stop - wave.fall_end == pytest.approx(100e-12)
    assert levels[0] == 0 and levels[-1] == 0 and max(levels) == pytest.approx(spec.vdd)


def test_straight_ramp_takes_a_quarter_more_than_its_slew(spec):
    wave = arcrun.input_wave(spec, 40.0, 100.0, shape=edge.RAMP)
    print("ramp points (ps):", [round(t * 1e12, 3) for t in wave.times])
    assert (wave.times[2] - wave.times[1]) * 1e12 == pytest.approx(40.0 / 0.8)
    assert (wave.times[4] - wave.times[3]) * 1e12 == pytest.approx(40.0 / 0.8)
    assert wave.span == pytest.approx(50.0)


def test_alter_after_other_point_equals_fresh_load(spec, tmp_path):
    print("running (320 ps, 0.36 fF) then (5 ps, 23.04 fF) in one worker")
    after = run_in_fresh_process(spec, [(320.0, 0.36), (5.0, 23.04)], tmp_path / "one")[1]
    print("running (5 ps, 23.04 fF) in a fresh worker")
    fresh = run_in_fresh_process(spec, [(5.0, 23.04)], tmp_path / "two")[0]
    for kind in ("delay", "transition"):
        for edge in ("rise", "fall"):
            a, b = after.figure(kind, edge), fresh.figure(kind, edge)
            print(f"{kind} {edge}: {a:.4f} ps after the other point, {b:.4f} ps fresh")
            assert a == pytest.approx(b, rel=1e-3)


def test_rise_and_fall_are_not_swapped(spec, tmp_path):
    # NAND3xp33 pulls down through three stacked devices and up through one, so its fall is the slower edge at heavy load
    result = run_in_fresh_process(spec, [(5.0, 23.04)], tmp_path / "edges")[0]
    print("delay", result.delay, "transition", result.transition)
    assert result.delay["fall"] > result.delay["rise"]


class FakeEngine:
    def __init__(self, load, pwl):
        self.load, self.pwl = load, pwl

    def value(self, expression):
        return self.load

    def values(self, expression):
        return self.pwl


def test_readback_mismatch_fails(spec):
    runner = arcrun.ArcRunner.__new__(arcrun.ArcRunner)
    times = [0.0, 2e-12, 52e-12, 152e-12, 202e-12]
    levels = (0, 0, 0.7, 0.7, 0)
    good = [value for pair in zip(times, levels) for value in pair]
    runner.engine = FakeEngine(23.04e-15, good)
    runner.check_readback(23.04, times, levels)
    runner.engine = FakeEngine(0.36e-15, good)
    with pytest.raises(arcrun.RunError, match="load read back"):
        runner.check_readback(23.04, times, levels)
    runner.engine = FakeEngine(23.04e-15, good[:-2] + [400e-12, 0.0])
    with pytest.raises(arcrun.RunError, match="ramp read back"):
        runner.check_readback(23.04, times, levels)


def count_threads(spec, points):
    arcrun.run_points(spec, points)
    return len(os.listdir(f"/proc/{os.getpid()}/task"))


def test_worker_runs_one_thread(spec, tmp_path):
    context = multiprocessing.get_context("fork")
    with context.Pool(1, initializer=arcrun._start, initargs=(str(tmp_path),)) as pool:
        threads = pool.apply(count_threads, (spec, [(20.0, 1.44)]))
    print(f"threads in the worker after a run: {threads}")
    assert threads == 1



STALL_TIMES = [0.0, 2e-12, 1.6177875e-11, 5.98909307e-11, 7.40688057e-11]
STALL_WAVE = arcrun.InputWave(tuple(STALL_TIMES), (0, 0, 0.7, 0.7, 0), 2e-12, 1.6177875e-11, 5.98909307e-11, 7.40688057e-11,
                              1.17782e-10, 14.18, 7.09)


def run_stalling_point(folder):
    cell = catalogue.load_catalogue()["BUFx2_ASAP7_75t_R"]
    spec = prepare(cell, corners.load_corners(names=["tt"])["tt"]).specs[0]
    runner = arcrun.ArcRunner(folder)
    runner.load(spec, 11.34, 1.0701)
    runner.transient(spec, 1.0701, STALL_WAVE, 0.29779)
    steps = runner.engine.vector("time")
    return float(steps[-1]), len(steps)


def test_run_that_stalls_at_its_start_is_made_again_with_a_shorter_step(tmp_path):
    # This largest step stalls ngspice at 14 fs with the same stop time and with one a little later
    with multiprocessing.get_context("fork").Pool(1) as pool:
        end, points = pool.apply(run_stalling_point, (str(tmp_path),))
    print(f"BUFx2_ASAP7_75t_R at tt ran to {end * 1e12:.2f} ps in {points} points")
    assert end == pytest.approx(1.17782e-10, rel=1e-6)


class StallingEngine(FakeEngine):
    def __init__(self):
        super().__init__(1.0701e-15, [value for pair in zip(STALL_TIMES, (0, 0, 0.7, 0.7, 0)) for value in pair])
        self.calls = []

    def command(self, text):
        pass

    def tran(self, step, stop, maximum):
        self.calls.append((step, stop))
        raise arcrun.SpiceError("transient aborted: Timestep too small; time = 1.37263e-14")


def test_run_that_stalls_on_every_try_fails(tmp_path):
    runner = object.__new__(arcrun.ArcRunner)
    runner.engine = StallingEngine()
    spec = type("Spec", (), {"key": "BUFx2_ASAP7_75t_R/tt/A/-", "vdd": 0.7})()
    with pytest.raises(arcrun.RunError, match="Timestep too small"):
        runner.transient(spec, 1.0701, STALL_WAVE, 0.29779)
    print("tries (step, stop):", runner.engine.calls)
    assert len(runner.engine.calls) == 3
    assert runner.engine.calls[1][0] == pytest.approx(0.9 * runner.engine.calls[0][0])
    assert runner.engine.calls[1][1] > runner.engine.calls[0][1]
    assert runner.engine.calls[2][0] == pytest.approx(0.8 * runner.engine.calls[0][0])


def run_with_guesses(spec, point, factors):
    worker = arcrun.runner()
    first = worker.run(spec, *point)
    exact = arcrun.Guess(first.least_slew, first.settle)
    found = [("exact", worker.run(spec, *point, exact))]
    for name, (slew_factor, settle_factor) in factors.items():
        guess = arcrun.Guess(exact.least_slew * slew_factor, exact.settle * settle_factor)
        found.append((name, worker.run(spec, *point, guess)))
    return [(name, result.runs, result.delay, result.transition) for name, result in found]


def test_guess_off_by_two_is_run_again_to_the_same_value(spec, tmp_path):
    # Twice the slew gives a step twice too coarse at the slew thresholds; half the settling time leaves the output
    # unsettled before the next input edge. Both are measured again, and the value is that of an exact guess.
    factors = {"slew twice too large": (2.0, 1.0), "settling half too short": (1.0, 0.5)}
    with multiprocessing.get_context("fork").Pool(1, initializer=arcrun._start, initargs=(str(tmp_path),)) as pool:
        found = pool.apply(run_with_guesses, (spec, (80.0, 5.76), factors))
    (_, exact_runs, exact_delay, exact_slew), *others = found
    print(f"exact guess: {exact_runs} transient, delay {exact_delay}, slew {exact_slew}")
    assert exact_runs == 1
    for name, runs, delay, transition in others:
        print(f"{name}: {runs} transients, delay {delay}, slew {transition}")
        assert runs == 2
        for edge in ("rise", "fall"):
            assert delay[edge] == pytest.approx(exact_delay[edge], rel=1e-3)
            assert transition[edge] == pytest.approx(exact_slew[edge], rel=1e-3)


def run_unguessed(spec, points):
    worker = arcrun.runner()
    return [(point, worker.run(spec, *point).runs) for point in points]


def test_points_without_a_guess_run_once_at_the_domain_corners(spec, tmp_path):
    # The window and step without a guess scale with the load, so the four corners of NAND3xp33 at tt, from 8 ps of
    # slew at 1 ps and 0.2 fF to 890 ps of settling at 1 ps and 23.04 fF, each take one transient
    points = [(1.0, 0.2), (1.0, 23.04), (320.0, 0.2), (320.0, 23.04)]
    with multiprocessing.get_context("fork").Pool(1, initializer=arcrun._start, initargs=(str(tmp_path),)) as pool:
        found = pool.apply(run_unguessed, (spec, points))
    print("transients without a guess:", found)
    assert [runs for _, runs in found] == [1, 1, 1, 1]
    assert arcrun.Guess(0.7 * 1.2, 0.0).step() == pytest.approx(0.8 * 0.02 * 2.0)
    assert arcrun.Guess(0.7 * 24.04, 0.0).step() == pytest.approx(0.8 * 0.02 * 0.7 * 24.04)


def run_slew_bound(spec):
    worker = arcrun.runner()
    calls = []
    transient = worker.transient

    def noted(spec, load, wave, maximum):
        calls.append((maximum, wave.stop * 1e12, wave.rise_end * 1e12, wave.fall_start * 1e12))
        return transient(spec, load, wave, maximum)
    worker.transient = noted
    first = worker.run(spec, 1.0, 0.2)
    bounded = worker.run(spec, 320.0, 0.2, arcrun.Guess(first.least_slew, None))
    unguessed = worker.run(spec, 320.0, 0.2)
    return first, bounded, unguessed, calls


def test_slew_bound_takes_its_step_and_the_unguessed_window(spec, tmp_path):
    # NAND3xp33 at tt: the point at 320 ps and 0.2 fF, guessed from the output slew at 1 ps alone, runs once with the
    # step of that slew and the window of a point without a guess (60 ps per fF of load and 1 fF), and measures what
    # the unguessed run measures
    with multiprocessing.get_context("fork").Pool(1, initializer=arcrun._start, initargs=(str(tmp_path),)) as pool:
        first, bounded, unguessed, calls = pool.apply(run_slew_bound, (spec,))
    print(f"least slew at 1 ps {first.least_slew:.3f} ps, at 320 ps {bounded.least_slew:.3f} ps; (step, stop, rise end, fall start):",
          calls)
    assert bounded.runs == 1
    assert calls[1][0] == pytest.approx(0.8 * 0.02 * first.least_slew)
    assert calls[1][0] > calls[2][0]
    assert calls[1][3] - calls[1][2] == pytest.approx(60.0 * 1.2, abs=1e-3)
    for edge_name in ("rise", "fall"):
        assert bounded.delay[edge_name] == pytest.approx(unguessed.delay[edge_name], rel=1e-3)
        assert bounded.transition[edge_name] == pytest.approx(unguessed.transition[edge_name], rel=1e-3)


def test_wrapped_print_is_read_to_its_last_line():
    from ugrafit.spice.engine import Engine
    engine = object.__new__(Engine)
    engine.command = lambda text: ["@vin[pwl] = (  0.000000e+00\t0.000000e+00\t2.000000e-12\t0.000000e+00\t1.327040e-11",
                                   "1.400000e-02\t3.017600e-11\t3.500000e-02",
                                   "1.217104e-09\t0.000000e+00\t)"]
    values = engine.values("@vin[pwl]")
    print(f"{len(values)} values, the last two {values[-2:]}")
    assert len(values) == 10 and values[-2:] == [1.217104e-09, 0.0]


def test_window_runs_from_the_edge_crossing_half_its_swing(spec):
    # The output settles 100 ps after the input crosses half its swing; a 40 ps edge that crosses it 10 ps in
    # ends 30 ps later, so the window after its end is 1.3 times the settling time less those 30 ps, plus 10 ps
    guess = arcrun.Guess(5.0, 100.0)
    assert guess.window(40.0, 10.0) == pytest.approx(10.0 + 1.3 * 100.0 - 30.0)
    assert guess.window(40.0) == pytest.approx(10.0 + 1.3 * 100.0 - 20.0)
    wave = arcrun.input_wave(spec, 40.0, 100.0)
    shape = edge.load_edge()
    print(f"edge of 40 ps: {wave.span:.3f} ps long, half its swing {wave.middle:.3f} ps in")
    assert wave.middle / wave.span == pytest.approx(shape.time_at(0.5) / shape.times[-1])


class WaveEngine:
    """Vectors of a made-up run: a 1 fF input pin with 0.5 fF of Miller charge in the tail of each input edge."""

    def __init__(self, spec, wave):
        time = np.arange(0.0, wave.stop + 1e-13, 0.05e-12)
        vin = np.interp(time, wave.times, wave.levels)
        high = spec.vdd * 0.9
        rising = (vin >= high) & (time < wave.fall_start)
        falling = (vin <= spec.vdd - high) & (time > wave.fall_start)
        tail = np.where(rising, 1.0, np.where(falling, -1.0, 0.0))
        slope = np.gradient(vin, time)
        charge_rate = 0.5e-15 * spec.vdd / (wave.span * 1e-12 * 0.3)
        self.vectors = {"time": time, spec.input.lower(): vin, "vin#branch": -(1e-15 * slope + tail * charge_rate),
                        spec.output.lower(): spec.vdd - np.interp(time - 5e-12, time, vin)}

    def vector(self, name):
        return self.vectors[name]


def test_pin_capacitance_leaves_out_the_charge_past_the_slew_thresholds(spec):
    wave = arcrun.input_wave(spec, 20.0, 100.0)
    runner = arcrun.ArcRunner.__new__(arcrun.ArcRunner)
    runner.engine = WaveEngine(spec, wave)
    result, _ = runner.measure(spec, 20.0, 1.0, wave)
    print(f"pin capacitance {result.capacitance} fF of a 1 fF pin with Miller charge past its 90%")
    assert result.capacitance["rise"] == pytest.approx(1.0, rel=0.01)
    assert result.capacitance["fall"] == pytest.approx(1.0, rel=0.01)
