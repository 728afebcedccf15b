# Normalised input edge tests

from pathlib import Path

import pytest

from ugrafit import edge
from ugrafit.errors import ConfigError

CASES = Path(__file__).resolve().parent / "cases" / "edge"


def test_committed_edge_reads():
    shape = edge.load_edge()
    print("committed edge:", list(zip(shape.times, shape.shares)))
    assert shape.time_at(0.9) - shape.time_at(0.1) == pytest.approx(1.0, abs=1e-3)
    # a gate's edge is slower past its middle than before it, which a ramp is not
    assert shape.time_at(0.9) - shape.time_at(0.5) > shape.time_at(0.5) - shape.time_at(0.1)


def test_ramp_file_is_the_straight_ramp():
    shape = edge.load_edge(CASES / "ramp.csv")
    assert shape == edge.RAMP
    assert shape.span(20.0, 10, 90) == pytest.approx(25.0)


def test_points_take_slew_between_the_thresholds():
    shape = edge.load_edge()
    for lower, upper in ((10, 90), (20, 80)):
        points = shape.points(5.0, 40.0, 0.0, 0.7, lower, upper)
        times = [time for time, _ in points]
        levels = [level / 0.7 for _, level in points]
        import numpy as np
        span = np.interp(upper / 100, levels, times) - np.interp(lower / 100, levels, times)
        print(f"{lower} to {upper}%: {span:.4f} ps")
        assert span == pytest.approx(40.0)
        assert points[0] == (5.0, 0.0) and points[-1][1] == pytest.approx(0.7)


def test_falling_points_mirror_the_rising_ones():
    shape = edge.load_edge()
    rising = shape.points(0.0, 20.0, 0.0, 0.7, 10, 90)
    falling = shape.points(0.0, 20.0, 0.7, 0.0, 10, 90)
    for (time_up, level_up), (time_down, level_down) in zip(rising, falling):
        assert time_up == time_down and level_up + level_down == pytest.approx(0.7)


def test_normalised_voltages_for_liberty():
    pairs = edge.RAMP.normalised(40.0)
    assert pairs == [(0.0, 0.0), (1.0, pytest.approx(50.0))]


@pytest.mark.parametrize("name, words", [
    ("nowhere.csv", "does not exist"), ("no_header.csv", "no header"), ("garbled.csv", "not two numbers"),
    ("falling_time.csv", "times do not rise"), ("slow.csv", "10 to 90% time is 2.0000, not 1"),
])
def test_bad_edge_file_fails(name, words):
    with pytest.raises(ConfigError, match=words):
        edge.load_edge(CASES / name)


@pytest.mark.parametrize("slew, lower, upper", [(0.0, 10, 90), (float("nan"), 10, 90), (20.0, 90, 10), (20.0, 0, 90)])
def test_bad_slew_or_thresholds_fail(slew, lower, upper):
    with pytest.raises(ValueError):
        edge.RAMP.scale(slew, lower, upper)


def test_write_and_read_back(tmp_path):
    path = tmp_path / "edge.csv"
    edge.write_edge(path, [0.0, 0.2, 1.2, 1.5], [0.0, 0.1, 0.9, 1.0], ["a test edge"])
    shape = edge.load_edge(path)
    assert path.read_text().startswith("# a test edge\ntime,share\n")
    assert shape.times == (0.0, 0.2, 1.2, 1.5)


def test_signoff_declares_the_committed_edge():
    import tomllib
    configuration = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "asap7.toml").read_text())
    declared = configuration["models"]["waveform"]
    shape = edge.load_edge()
    print(f"signoff waveform of {len(declared)} points")
    assert [tuple(point) for point in declared] == [pytest.approx((time, share)) for time, share in zip(shape.times, shape.shares)]
