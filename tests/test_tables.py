# Table interpolation and index refinement tests

import numpy as np
import pytest

from ugrafit.errors import TableError
from ugrafit.tables import Worst, _split_point, bound, choose_indices, crease, interpolate, midpoints

SLEWS = [5.0, 20.0, 80.0]
LOADS = [0.36, 1.44, 5.76]
VALUES = [
    [10.0, 14.0, 31.0],
    [12.5, 17.0, 36.0],
    [19.0, 25.5, 47.0],
]


def written_out(x0, x1, y0, y1, v00, v10, v01, v11, x, y):
    """Bilinear formula of OpenSTA, with v10 at (x1, y0) and v01 at (x0, y1)."""
    tx = (x - x0) / (x1 - x0)
    ty = (y - y0) / (y1 - y0)
    return v00 * (1 - tx) * (1 - ty) + v10 * tx * (1 - ty) + v01 * (1 - tx) * ty + v11 * tx * ty


# Bilinear interpolation

def test_corners_all_differ():
    corners = [VALUES[0][0], VALUES[0][2], VALUES[2][0], VALUES[2][2]]
    assert len(set(corners)) == 4


def test_grid_points_exact():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_off_grid_first_cell():
    x, y = 11.0, 0.9
    expected = written_out(5.0, 20.0, 0.36, 1.44, 10.0, 12.5, 14.0, 17.0, x, y)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_off_grid_last_interval_of_both_axes():
    x, y = 61.0, 4.1
    expected = written_out(20.0, 80.0, 1.44, 5.76, 17.0, 25.5, 36.0, 47.0, x, y)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_last_interval_of_one_axis_only():
    x, y = 70.0, 1.0
    expected = written_out(20.0, 80.0, 0.36, 1.44, 12.5, 19.0, 17.0, 25.5, x, y)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)

    x, y = 8.0, 5.0
    expected = written_out(5.0, 20.0, 1.44, 5.76, 14.0, 17.0, 31.0, 36.0, x, y)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_two_by_three_table():
    slews, loads = [5.0, 80.0], [0.36, 1.44, 5.76]
    values = [[10.0, 14.0, 31.0], [19.0, 25.5, 47.0]]
    x, y = 33.0, 2.5
    expected = written_out(5.0, 80.0, 1.44, 5.76, 14.0, 25.5, 31.0, 47.0, x, y)
    assert interpolate(slews, loads, values, x, y) == pytest.approx(expected, rel=1e-12)


def test_extrapolates_from_end_intervals():
    above = written_out(20.0, 80.0, 1.44, 5.76, 17.0, 25.5, 36.0, 47.0, 120.0, 8.0)
    below = written_out(5.0, 20.0, 0.36, 1.44, 10.0, 12.5, 14.0, 17.0, 2.0, 0.1)
    assert interpolate(SLEWS, LOADS, VALUES, 120.0, 8.0) == pytest.approx(above, rel=1e-12)
    assert interpolate(SLEWS, LOADS, VALUES, 2.0, 0.1) == pytest.approx(below, rel=1e-12)
    assert interpolate(SLEWS, LOADS, VALUES, 120.0, 8.0) > VALUES[2][2]


def test_single_point_axis_fails():
    with pytest.raises(TableError, match="index_1 holds 1 point"):
        interpolate([20.0], LOADS, [[14.0, 17.0, 25.5]], 20.0, 1.44)
    with pytest.raises(TableError, match="index_2 holds 1 point"):
        interpolate(SLEWS, [1.44], [[14.0], [17.0], [25.5]], 20.0, 1.44)


@pytest.mark.parametrize(
    "slews, loads, values, message",
    [
        ([5.0, 5.0, 80.0], LOADS, VALUES, "index_1 is not strictly increasing"),
        (SLEWS, [0.36, 5.76, 1.44], VALUES, "index_2 is not strictly increasing"),
        (SLEWS, LOADS, VALUES[:2], "shape"),
        (SLEWS, LOADS, [[10.0, 14.0, 31.0], [12.5, float("nan"), 36.0], [19.0, 25.5, 47.0]], "NaN"),
        ([5.0, float("nan"), 80.0], LOADS, VALUES, "NaN"),
        (["5", "x", "80"], LOADS, VALUES, "not a list of numbers"),
    ],
)
def test_garbled_table_fails(slews, loads, values, message):
    with pytest.raises(TableError, match=message):
        interpolate(slews, loads, values, 10.0, 1.0)


def test_garbled_point_fails():
    with pytest.raises(TableError, match="slew nan"):
        interpolate(SLEWS, LOADS, VALUES, float("nan"), 1.0)
    with pytest.raises(TableError, match="load None"):
        interpolate(SLEWS, LOADS, VALUES, 10.0, None)


# Bound and midpoints

def test_bound_switches_at_40_ps():
    assert bound(39.9) == 2.0
    assert bound(40.1) == pytest.approx(2.005)
    assert bound(-100.0) == pytest.approx(5.0)
    with pytest.raises(TableError):
        bound(float("nan"))


def test_midpoints():
    assert midpoints([5.0, 20.0, 80.0]) == [12.5, 50.0]
    with pytest.raises(TableError):
        midpoints([5.0])


# Index refinement

def linear(slews, loads):
    return 4.0 + 0.3 * slews + 2.5 * loads


def quadratic_in_slew(slews, loads):
    return 3.0 + 0.0005 * slews**2 + 2.0 * loads


def steep(slews, loads):
    return slews**2 + 0.0 * loads


def test_linear_surface_inserts_nothing():
    index_1, index_2, report = choose_indices(SLEWS, LOADS, [linear])
    assert index_1 == SLEWS and index_2 == LOADS
    assert report["rounds"] == 0 and not report["full"]
    assert report["worst_share"] == pytest.approx(0.0, abs=1e-12)


def test_quadratic_in_slew_inserts_in_index_1_only():
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    index_1, index_2, report = choose_indices(slews, LOADS, [quadratic_in_slew])
    assert index_2 == LOADS
    assert len(index_1) > len(slews)
    assert set(slews) <= set(index_1)
    assert all(a < b for a, b in zip(index_1, index_1[1:]))
    assert not report["full"] and report["rounds"] >= 1
    assert report["worst_share"] <= 0.2

    # Check the final table at every midpoint independently
    for a, b in zip(index_1, index_1[1:]):
        x = (a + b) / 2
        table = (quadratic_in_slew(a, 1.44) + quadratic_in_slew(b, 1.44)) / 2
        model = quadratic_in_slew(x, 1.44)
        assert abs(table - model) <= 0.2 * max(0.05 * model, 2.0)


def test_steep_surface_reports_full():
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    index_1, index_2, report = choose_indices(slews, LOADS, [steep])
    assert report["full"] and report["stopped"] == "index_1"
    assert len(index_1) == 25
    assert report["worst_share"] > 0.2
    assert index_2 == LOADS


# Surfaces with a known worst miss at the midpoint of [20, 40] along slew,
# (0.01 * 20**2 / 4) / 2 = 0.5 of B for the first and 2.0 / 2 = 1.0 for the second
def mild(slews, loads):
    return 0.01 * slews**2 + 0.0 * loads


def strong(slews, loads):
    return 0.02 * slews**2 + 0.0 * loads


def test_worst_share_in_both_orders():
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0]
    expected = abs((strong(20.0, 1.0) + strong(40.0, 1.0)) / 2 - strong(30.0, 1.0)) / 2.0
    assert expected == pytest.approx(1.0)
    for surfaces in ([mild, strong], [strong, mild]):
        _, _, report = choose_indices(slews, loads, surfaces, share=2.0)
        assert report["worst_share"] == pytest.approx(expected, rel=1e-12)
        assert report["rounds"] == 0


def test_share_limit_just_past():
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0]
    index_1, _, report = choose_indices(slews, loads, [mild], share=0.51)
    assert index_1 == slews and report["worst_share"] == pytest.approx(0.5)

    index_1, index_2, report = choose_indices(slews, loads, [mild], share=0.49)
    assert index_1 == [10.0, 20.0, 30.0, 40.0] and index_2 == loads
    assert report["rounds"] == 1 and not report["full"]
    assert report["worst_share"] == pytest.approx(0.125)


def test_most_limit_just_past():
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0]
    index_1, _, report = choose_indices(slews, loads, [mild], share=0.49, most=4)
    assert index_1 == [10.0, 20.0, 30.0, 40.0] and not report["full"]

    index_1, _, report = choose_indices(slews, loads, [mild], share=0.49, most=3)
    assert index_1 == slews and report["full"] and report["stopped"] == "index_1"
    assert report["worst_share"] == pytest.approx(0.5)


def test_rounds_limit_reports_miss():
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    _, _, report = choose_indices(slews, LOADS, [quadratic_in_slew], rounds=0)
    assert report["full"] and report["stopped"] == "rounds" and report["rounds"] == 0


def test_cell_centre_miss_inserts_both_axes():
    # Vanishes on every grid point and midpoint of the first grid, so only the centre misses
    def bump(slews, loads):
        return 100.0 + 50.0 * np.exp(-((slews - 15.0) ** 2) - ((loads - 1.5) * 10) ** 2)

    # One point goes in a round, so the slew midpoint comes first and the load midpoint, seen from the new
    # grid line through the centre, in the next round
    index_1, index_2, report = choose_indices([10.0, 20.0], [1.0, 2.0], [bump], most=3)
    assert index_1 == [10.0, 15.0, 20.0] and index_2 == [1.0, 1.5, 2.0]
    assert report["rounds"] == 2 and report["full"]


def test_inserted_points_rounded_to_4_digits():
    index_1, _, _ = choose_indices([1.0, 2.2345], [1.0, 2.0], [mild], share=1e-9, most=3)
    assert index_1 == [1.0, 1.617, 2.2345]


def test_rounding_collision_fails():
    with pytest.raises(TableError, match="collide"):
        choose_indices([1.0, 1.0003], [1.0, 2.0], [steep], share=1e-9, most=3)


def test_garbled_surface_fails():
    with pytest.raises(TableError, match="surface 1 gave NaN"):
        choose_indices(SLEWS, LOADS, [linear, lambda s, c: np.where(s < 10.0, np.nan, 1.0) + c])
    with pytest.raises(TableError, match="surface 0 gave shape"):
        choose_indices(SLEWS, LOADS, [lambda s, c: 5.0])
    with pytest.raises(TableError, match="no surfaces"):
        choose_indices(SLEWS, LOADS, [])
    with pytest.raises(TableError, match="index_1 holds 1 point"):
        choose_indices([20.0], LOADS, [linear])
    with pytest.raises(TableError, match="already holds 8 points"):
        choose_indices(list(range(1, 9)), LOADS, [linear], most=7)


# Crease of a worst surface: two planes that cross at a slew of 200 ps on every load line, so the worst
# of them bends there. Between 100 and 400 ps the bilinear value at the midpoint 250 ps is 180 ps
# against 165 ps, a miss of 15 / 8.25 = 1.818 B, and a point on the crease leaves no miss at all.
def early(slews, loads):
    return 100.0 + 0.2 * slews + 0.0 * loads


def late(slews, loads):
    return 40.0 + 0.5 * slews + 0.0 * loads


CREASE_MISS = 15.0 / 8.25


def test_crease_miss_worked_out():
    worst = Worst([early, late])
    table = worst(np.array([[100.0], [400.0]]), np.array([[1.0, 2.0]]))
    middle = interpolate([100.0, 400.0], [1.0, 2.0], table, 250.0, 1.5)
    assert middle == pytest.approx(180.0)
    assert float(worst(250.0, 1.5)) == pytest.approx(165.0)


@pytest.mark.parametrize("states", [[early, late], [late, early]])
def test_crease_just_past_the_share_takes_the_crease_point(states):
    index_1, index_2, report = choose_indices([100.0, 400.0], [1.0, 2.0], [Worst(states)], share=CREASE_MISS * 0.99)
    print("just past:", index_1, report)
    assert index_1 == [100.0, 200.0, 400.0] and index_2 == [1.0, 2.0]
    assert report["creases"] == {"index_1": [200.0], "index_2": []}
    assert report["rounds"] == 1 and report["worst_share"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("states", [[early, late], [late, early]])
def test_crease_just_within_the_share_inserts_nothing(states):
    index_1, _, report = choose_indices([100.0, 400.0], [1.0, 2.0], [Worst(states)], share=CREASE_MISS * 1.01)
    assert index_1 == [100.0, 400.0] and report["rounds"] == 0
    assert report["worst_share"] == pytest.approx(CREASE_MISS)


def test_same_miss_without_the_states_takes_the_midpoint():
    plain = lambda slews, loads: np.maximum(early(slews, loads), late(slews, loads))  # noqa: E731
    index_1, _, report = choose_indices([100.0, 400.0], [1.0, 2.0], [plain], share=CREASE_MISS * 0.99, rounds=1)
    assert index_1 == [100.0, 250.0, 400.0]
    assert report["creases"] == {"index_1": [], "index_2": []}


def test_crease_along_the_load_axis():
    heavy = lambda slews, loads: 10.0 + 30.0 * loads + 0.0 * slews  # noqa: E731
    light = lambda slews, loads: 40.0 + 10.0 * loads + 0.0 * slews  # noqa: E731
    index_1, index_2, report = choose_indices([5.0, 20.0], [0.5, 4.0], [Worst([heavy, light])], share=0.5)
    assert index_1 == [5.0, 20.0] and index_2 == [0.5, 1.5, 4.0]
    assert report["creases"] == {"index_1": [], "index_2": [1.5]}


def test_crease_search_in_both_orders_and_without_a_change():
    for states in ([early, late], [late, early]):
        assert crease(Worst(states), 1, 100.0, 400.0, 1.0) == pytest.approx(200.0, rel=1e-9)
    assert crease(Worst([early, late]), 1, 100.0, 150.0, 1.0) is None
    assert crease(early, 1, 100.0, 400.0, 1.0) is None


def test_crease_rounding_onto_an_end_takes_the_midpoint():
    # The planes cross at 100.00001 ps, which rounds to 100, the end of the interval
    close = lambda slews, loads: 70.0 + 0.5 * slews - 0.000003 + 0.0 * loads  # noqa: E731
    worst = Worst([early, close])
    assert crease(worst, 1, 100.0, 400.0, 1.0) == pytest.approx(100.00001, rel=1e-9)
    assert _split_point(np.array([100.0, 400.0]), 0, [worst], (0, 1.0), 1) == (250.0, False)
    assert _split_point(np.array([100.0, 400.0]), 0, [Worst([early, late])], (0, 1.0), 1) == (200.0, True)


def test_worst_needs_two_states():
    with pytest.raises(TableError, match="at least two states"):
        Worst([early])
