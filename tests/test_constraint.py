import numpy as np
import pytest

from ugrafit import clocked, constraint, kit
from ugrafit.constraint import Setting
from ugrafit.errors import ConfigError
from ugrafit.spice.arcrun import RunError

VDD = 0.7


def made_up_spec():
    """A spec of the same pins and thresholds as the kit's, with no netlist behind it."""
    thresholds = tuple((name, 50.0 if "put_threshold" in name else 10.0 if "lower" in name else 90.0) for name in kit.THRESHOLDS)
    return clocked.ClockedSpec("MADEUPDFF", "tt", "none.pm", "none.osdi", VDD, 25.0, "MADEUPDFF", "", ("VSS", "VDD", "CLK", "D", "QN"),
                               "CLK", "D", "QN", (0, 1, 0), (1, 0, 1), thresholds, 1.0)


def clock_of(wave, times):
    """The clock pin: the sum of the stacked sources."""
    return sum(np.interp(times, pulse_times, levels) for pulse_times, levels in wave.pulses)


def crossings(times, volts, level):
    above = volts > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - volts[index]) / (volts[index + 1] - volts[index])
        found.append((float(times[index] + share * (times[index + 1] - times[index])), 1 if volts[index + 1] > volts[index] else -1))
    return found


def sampled(trial):
    times = np.linspace(0.0, trial.wave.stop, 400001)
    return times, clock_of(trial.wave, times), np.interp(times, trial.wave.data_times, trial.wave.data_levels)


# Layout of the trials


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [25.0, 0.0, -15.0])
def test_setup_offset_is_data_to_clock_at_half_swing(edge, offset):
    trial = constraint.trial_wave(made_up_spec(), Setting("setup", edge, 80.0, 20.0, 1.0), offset, 150.0)
    times, clock, data = sampled(trial)
    number, level = trial.measured[0]
    capture = trial.wave.captures[number]
    clock_up = [t for t, d in crossings(times, clock, VDD / 2) if d > 0 and t >= capture.rise_start][0]
    data_edges = crossings(times, data, VDD / 2)
    assert len(data_edges) == 1 and data_edges[0][1] == (1 if edge == "rise" else -1)
    print(f"setup {edge} at {offset} ps: data {data_edges[0][0] * 1e12:.3f} ps, clock {clock_up * 1e12:.3f} ps")
    assert (clock_up - data_edges[0][0]) * 1e12 == pytest.approx(offset, abs=0.01)
    # QN takes the inverse of the new data
    assert level == (0 if edge == "rise" else 1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [30.0, -12.0])
def test_hold_offset_is_clock_to_data_at_half_swing(edge, offset):
    trial = constraint.trial_wave(made_up_spec(), Setting("hold", edge, 40.0, 80.0, 1.0), offset, 150.0)
    times, clock, data = sampled(trial)
    number, level = trial.measured[0]
    capture = trial.wave.captures[number]
    clock_up = [t for t, d in crossings(times, clock, VDD / 2) if d > 0 and t >= capture.rise_start][0]
    data_edges = crossings(times, data, VDD / 2)
    # The data first takes the old value, then leaves it offset ps after the clock in the constrained direction
    assert [d for _, d in data_edges] == ([-1, 1] if edge == "rise" else [1, -1])
    assert (data_edges[1][0] - clock_up) * 1e12 == pytest.approx(offset, abs=0.01)
    # The old value is what the flip-flop keeps: 0 before a rising data edge, so QN rises
    assert level == (1 if edge == "rise" else 0)


def test_hold_too_negative_to_lay_out_is_refused():
    with pytest.raises(constraint.Unlaid, match="old level"):
        constraint.trial_wave(made_up_spec(), Setting("hold", "rise", 40.0, 20.0, 1.0), -600.0, 150.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("width", [200.0, 30.0])
def test_pulse_width_is_between_half_swing_crossings(edge, width):
    trial = constraint.trial_wave(made_up_spec(), Setting("width", edge, 40.0, 40.0, 1.0), width, 150.0)
    times, clock, data = sampled(trial)
    found = crossings(times, clock, VDD / 2)
    # Both judged captures: a 1 and then a 0
    assert [level for _, level in trial.measured] == [0, 1]
    for number, _ in trial.measured:
        capture = trial.wave.captures[number]
        up = [t for t, d in found if d > 0 and capture.rise_start <= t <= capture.rise_end][0]
        if edge == "rise":
            down = [t for t, d in found if d < 0 and t > up][0]
            got = down - up
        else:
            down = [t for t, d in found if d < 0 and t < up][-1]
            got = up - down
        assert got * 1e12 == pytest.approx(width, abs=0.01)
    # The clock stays within the rails
    assert clock.min() >= -1e-9 and clock.max() <= VDD + 1e-9


def test_narrow_pulse_is_clipped_not_folded():
    # 10 ps at 80 ps of clock slew: the pulse never reaches the rail, and its times still rise
    trial = constraint.trial_wave(made_up_spec(), Setting("width", "rise", 80.0, 80.0, 1.0), 10.0, 150.0)
    for times, _ in trial.wave.pulses:
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    times, clock, _ = sampled(trial)
    capture = trial.wave.captures[trial.measured[0][0]]
    inside = (times >= capture.rise_start) & (times <= capture.rise_end + 200e-12)
    assert VDD / 2 < clock[inside].max() < VDD


def test_unknown_kind_is_refused():
    with pytest.raises(ConfigError, match="not one of"):
        Setting("recovery", "rise", 20.0, 20.0, 1.0)


def test_relaxed_offset_by_hand():
    # Ten times a guess of 30 ps is 300 ps; the margin at 20 ps is 10 * 20 + 50 = 250 ps
    assert Setting("setup", "rise", 20.0, 10.0, 1.0).relaxed(30.0) == pytest.approx(300.0)
    assert Setting("setup", "rise", 20.0, 10.0, 1.0).relaxed(-3.0) == pytest.approx(250.0)


# Judging a trial


def made_up_output(trial, delays, settle=True, before=None):
    """Vectors whose output switches at each judged capture delays[n] ps after the clock's 50% crossing."""
    times = np.linspace(0.0, trial.wave.stop, 200001)
    clock = clock_of(trial.wave, times)
    out = np.full_like(times, (1 - trial.measured[0][1]) * VDD if before is None else before)
    ups = [t for t, d in crossings(times, clock, VDD / 2) if d > 0]
    for ((number, level), delay) in zip(trial.measured, delays):
        capture = trial.wave.captures[number]
        up = [t for t in ups if capture.rise_start <= t <= capture.rise_end][0]
        if delay is None:
            continue
        at = up + delay * 1e-12
        ramp = np.clip((times - at) / 10e-12 + 0.5, 0.0, 1.0)
        start = (1 - level) * VDD
        target = level * VDD if settle else 0.5 * VDD + (0.1 if level else -0.1)
        out = np.where(times >= at - 5e-12, start + (target - start) * ramp, out)
    return {"time": times, "clock": clock, "data": np.zeros_like(times), "output": out}


def test_judge_gives_the_delay_of_a_made_up_capture():
    trial = constraint.trial_wave(made_up_spec(), Setting("setup", "rise", 20.0, 20.0, 1.0), 10.0, 150.0)
    got = constraint.judge(made_up_spec(), trial, made_up_output(trial, [45.0]))
    assert got == [pytest.approx(45.0, abs=0.05)]


def test_judge_pulse_width_gives_both_captures():
    trial = constraint.trial_wave(made_up_spec(), Setting("width", "rise", 20.0, 20.0, 1.0), 100.0, 150.0)
    got = constraint.judge(made_up_spec(), trial, made_up_output(trial, [45.0, 52.0]))
    assert got == [pytest.approx(45.0, abs=0.05), pytest.approx(52.0, abs=0.05)]


def test_judge_fails_a_capture_that_does_not_settle_or_switch():
    trial = constraint.trial_wave(made_up_spec(), Setting("setup", "rise", 20.0, 20.0, 1.0), 10.0, 150.0)
    assert constraint.judge(made_up_spec(), trial, made_up_output(trial, [45.0], settle=False)) is None
    assert constraint.judge(made_up_spec(), trial, made_up_output(trial, [None])) is None


def test_judge_fails_the_second_pulse_capture_alone():
    trial = constraint.trial_wave(made_up_spec(), Setting("width", "fall", 20.0, 20.0, 1.0), 100.0, 150.0)
    assert constraint.judge(made_up_spec(), trial, made_up_output(trial, [45.0, None])) is None


def test_judge_refuses_a_trial_whose_state_was_not_set():
    # The output stands at the captured level before the capture: the trial itself is wrong
    trial = constraint.trial_wave(made_up_spec(), Setting("setup", "rise", 20.0, 20.0, 1.0), 10.0, 150.0)
    with pytest.raises(RunError, match="before the judged capture"):
        constraint.judge(made_up_spec(), trial, made_up_output(trial, [45.0], before=trial.measured[0][1] * VDD))


@pytest.mark.parametrize("delays, references, expected", [([44.0, 50.0], [40.0, 50.0], 44.0), ([40.0, 55.0], [40.0, 50.0], 44.0)])
def test_push_out_takes_the_greater_ratio_in_both_orders(delays, references, expected):
    assert constraint.push_out(delays, references) == pytest.approx(expected)
    assert constraint.push_out(None, references) is None


@pytest.mark.parametrize("short, passes", [(0.099, True), (0.101, False)])
def test_capture_band_just_within_and_just_past(short, passes):
    # The output stops short of its new level by a share of the swing at the mark: within 10% the capture took
    trial = constraint.trial_wave(made_up_spec(), Setting("setup", "fall", 20.0, 20.0, 1.0), 10.0, 150.0)
    vectors = made_up_output(trial, [45.0])
    level = trial.measured[0][1]
    rail = level * VDD
    times = vectors["time"]
    after = times >= trial.marks[0] - 5e-12
    vectors["output"] = np.where(after, vectors["output"] + (short * VDD if level == 0 else -short * VDD), vectors["output"])
    got = constraint.judge(made_up_spec(), trial, vectors)
    print(f"{short:.3f} of the swing short of {rail} V: {got}")
    assert (got is not None) == passes


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall"), ("width", "rise"), ("width", "fall")])
def test_old_level_is_read_before_every_edge_of_the_capture(kind, edge):
    trial = constraint.trial_wave(made_up_spec(), Setting(kind, edge, 40.0, 40.0, 1.0), 30.0, 150.0)
    for (number, _), before in zip(trial.measured, trial.befores):
        capture = trial.wave.captures[number]
        edges = [capture.rise_start] + ([capture.data_start] if capture.data_start is not None else [])
        assert before <= min(edges) + 1e-18
        # A low pulse starts with the clock's fall, before its rise
        if kind == "width" and edge == "fall":
            times, clock, _ = sampled(trial)
            falls = [t for t, d in crossings(times, clock, VDD / 2) if d < 0 and t < capture.rise_start]
            assert before < falls[-1]
