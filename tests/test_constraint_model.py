import math

import numpy as np
import pytest

from ugrafit import constraint, constraint_model as cm, tables
from ugrafit.errors import FitError

# The kit's constraint index: data slew (constrained_pin_transition) first, then clock slew (related_pin_transition)
INDEX = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
AXES = cm.Axes(5.0, 320.0, 5.0, 320.0)


def plane(d, c):
    return 4.0 + 0.09 * d - 0.05 * c


def test_plane_is_recovered_by_hand_and_held_through_its_points():
    points = [(d, c, plane(d, c)) for d, c in cm.design(INDEX, INDEX, cm.OWN)]
    table = cm.fit(AXES, points)
    assert table.parameters == pytest.approx((4.0, 0.0, 0.09, -0.05), abs=1e-9)
    # Between the points, on the plane: 4 + 0.09 * 30 - 0.05 * 100 = 1.7
    assert float(table(30.0, 100.0)) == pytest.approx(1.7, abs=1e-6)


def test_correction_passes_through_every_point():
    curved = [(d, c, plane(d, c) + 3.0 * math.sin(d / 50.0) * math.log(c)) for d, c in cm.design(INDEX, INDEX, cm.FALLBACK)]
    table = cm.fit(AXES, curved)
    for d, c, y in curved:
        assert float(table(d, c)) == pytest.approx(y, abs=1e-6)


def test_map_of_a_prior_by_hand():
    prior = cm.fit(AXES, [(d, c, plane(d, c) + 0.001 * d * c) for d, c in cm.design(INDEX, INDEX, cm.OWN)])
    # The table is 1.5 times the prior, 2 ps on, with 0.01 ps more per ps of clock slew
    target = [(d, c, 2.0 + 1.5 * float(prior(d, c)) + 0.01 * c) for d, c in cm.design(INDEX, INDEX, cm.MAPPED)]
    table = cm.fit(AXES, target, prior)
    assert table.parameters == pytest.approx((2.0, 1.5, 0.0, 0.01), abs=1e-6)
    assert float(table(40.0, 40.0)) == pytest.approx(2.0 + 1.5 * float(prior(40.0, 40.0)) + 0.4, abs=1e-6)


@pytest.mark.parametrize("points, match", [
    ([(5.0, 5.0, 1.0), (320.0, 5.0, 2.0)], "needs as many distinct points"),
    ([(5.0, 5.0, 1.0), (320.0, 5.0, float("nan")), (5.0, 320.0, 2.0)], "finite points"),
    ([(5.0, 5.0, 1.0), (10.0, 10.0, 2.0), (20.0, 20.0, 3.0)], "do not fix its 3 parameters"),
])
def test_garbled_points_fail(points, match):
    with pytest.raises(FitError, match=match):
        cm.fit(AXES, points)


def test_designs_checks_and_heldout_points_by_hand():
    # 3 levels in log(S + 40): 45, 120 and 360 lie 0.98 apart in log, with 80 in the middle, nearer 120 than 40 (80)
    assert cm.design(INDEX, INDEX, cm.OWN) == [(d, c) for d in (5.0, 80.0, 320.0) for c in (5.0, 80.0, 320.0)]
    # 5 levels in log(S + 10) hold the 3
    assert cm.design(INDEX, INDEX, cm.FALLBACK) == [(d, c) for d in (5.0, 20.0, 80.0, 160.0, 320.0) for c in (5.0, 20.0, 80.0, 160.0, 320.0)]
    assert set(cm.design(INDEX, INDEX, cm.OWN)) <= set(cm.design(INDEX, INDEX, cm.FALLBACK))
    assert cm.design(INDEX, INDEX, cm.MAPPED) == [(d, c) for d in (5.0, 320.0) for c in (5.0, 320.0)]
    # Between 5 and 80 of data slew the log centre is 20; between 80 and 320 of clock slew, 160
    assert cm.check_point(INDEX, INDEX, cm.OWN) == (20.0, 160.0)
    assert cm.check_point(INDEX, INDEX, cm.MAPPED) == (40.0, 40.0)
    assert cm.width_design(INDEX) == [5.0, 40.0, 320.0] and cm.width_check(INDEX) == 160.0
    held = cm.heldout_points(INDEX, INDEX)
    assert held[0] == pytest.approx((math.sqrt(20 * 40), math.sqrt(20 * 40)))
    assert held[1] == pytest.approx((math.sqrt(160 * 320), math.sqrt(20 * 40)))
    assert held[2] == pytest.approx((math.sqrt(20 * 40), math.sqrt(160 * 320)))
    assert all(point not in INDEX for pair in held for point in pair)


def test_pulse_width_through_three_points_and_refused_with_two():
    points = [(c, 20.0 + 0.9 * c) for c in cm.width_design(INDEX)]
    width = cm.fit_width(5.0, 320.0, points)
    for c, y in points:
        assert float(width(c)) == pytest.approx(y, abs=1e-6)
    assert float(width(100.0)) == pytest.approx(110.0, abs=1e-6)
    with pytest.raises(FitError, match="needs 3 distinct finite points"):
        cm.fit_width(5.0, 320.0, points[:2])


def test_error_is_in_units_of_the_bound():
    table = cm.fit(AXES, [(d, c, plane(d, c)) for d, c in cm.design(INDEX, INDEX, cm.OWN)])
    # At (10, 10): the table gives 4.4; a solved 5.4 is 1 ps off, half of the 2 ps floor of B
    assert cm.error(table, (10.0, 10.0), 5.4) == pytest.approx(0.5, abs=1e-6)
    # A solved 60 ps is 55.6 off against 3 ps of B
    assert cm.error(table, (10.0, 10.0), 60.0) == pytest.approx(55.6 / 3.0, abs=1e-6)


# Interpolation of a written constraint table, as the held-out check reads it


def written_grid():
    """A table on the kit's index order whose four corners all differ: c = 3 + 0.1 d - 0.04 c + 0.0005 d c."""
    d, c = np.meshgrid(INDEX, INDEX, indexing="ij")
    return 3.0 + 0.1 * d - 0.04 * c + 0.0005 * d * c


@pytest.mark.parametrize("d, c", [(30.0, 60.0), (250.0, 60.0), (30.0, 250.0), (250.0, 250.0)])
def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval(d, c):
    grid = written_grid()
    corners = {grid[0, 0], grid[0, -1], grid[-1, 0], grid[-1, -1]}
    assert len(corners) == 4
    # Bilinear by hand: the cell around (d, c), weighted by the fractions along each axis
    i = max(k for k in range(len(INDEX) - 1) if INDEX[k] <= d)
    j = max(k for k in range(len(INDEX) - 1) if INDEX[k] <= c)
    fd = (d - INDEX[i]) / (INDEX[i + 1] - INDEX[i])
    fc = (c - INDEX[j]) / (INDEX[j + 1] - INDEX[j])
    hand = ((1 - fd) * (1 - fc) * grid[i, j] + fd * (1 - fc) * grid[i + 1, j] + (1 - fd) * fc * grid[i, j + 1] + fd * fc * grid[i + 1, j + 1])
    got = tables.interpolate(INDEX, INDEX, grid, d, c)
    print(f"({d}, {c}): {got:.6f} against {hand:.6f} by hand")
    assert got == pytest.approx(hand, abs=1e-9)
    # The form is bilinear within each cell, so the interpolation is exact there
    assert got == pytest.approx(3.0 + 0.1 * d - 0.04 * c + 0.0005 * d * c, abs=1e-9)
    # Swapped axes give another value: the data slew comes first
    assert tables.interpolate(INDEX, INDEX, grid, c, d) != pytest.approx(got) or d == c


def test_guesser_by_difference_by_ratio_and_by_neighbour():
    prior = lambda d, c: 10.0 if d < 100 else 1.0  # noqa: E731
    guess = constraint.Guesser("setup", prior)
    assert guess((5.0, 5.0)) == pytest.approx(10.0)
    guess.add((5.0, 5.0), 15.0)
    # The first point came out 5 ps above its prior: a setup time is carried by the difference
    assert guess((40.0, 5.0)) == pytest.approx(15.0) and guess((320.0, 5.0)) == pytest.approx(6.0)
    width = constraint.Guesser("width", lambda c: 2.0 * c)
    width.add((10.0,), 30.0)
    # 1.5 times its prior at the first point: a pulse width is carried by the ratio
    assert width((80.0,)) == pytest.approx(240.0)
    plain = constraint.Guesser("hold")
    assert plain((5.0, 5.0)) == 0.0
    plain.add((5.0, 5.0), -3.0)
    plain.add((320.0, 320.0), 9.0)
    assert plain((10.0, 10.0)) == -3.0 and plain((160.0, 200.0)) == 9.0
    # Two in line: at 4 and 16 ps of clock slew (2 and 4 in square root), 1 and 5 ps; at 64 (8) the line gives 13
    line = constraint.Guesser("setup")
    line.add((20.0, 4.0), 1.0)
    line.add((20.0, 16.0), 5.0)
    line.add((80.0, 64.0), -40.0)
    assert line((20.0, 64.0)) == pytest.approx(13.0)
    assert line((20.0, 9.0)) == pytest.approx(3.0)
    widths = constraint.Guesser("width")
    assert widths((80.0,)) == 80.0
    widths.add((4.0,), 10.0)
    widths.add((16.0,), 20.0)
    assert widths((64.0,)) == pytest.approx(40.0)
