# Guesses of a point's window and time step

import math

import pytest

from ugrafit import predict
from ugrafit.spice import arcrun


def row(slew, load, least_slew, settle):
    return {"slew": slew, "load": load, "least_slew": least_slew, "settle": settle}


def plane_rows(scale=1.0):
    # least slew 2 + 0.5 S + 3 C and settle 10 + S + 6 C, on a 3 by 3 grid
    return [row(s, c, scale * (2 + 0.5 * s + 3 * c), scale * (10 + s + 6 * c)) for s in (1.0, 40.0, 320.0) for c in (0.2, 4.0, 40.0)]


def test_order_runs_the_domain_corners_first_and_each_point_once():
    points = [(20.0, 1.0), (1.0, 0.2), (320.0, 40.0), (1.0, 40.0), (320.0, 0.2), (20.0, 0.2), (1.0, 0.2)]
    found = predict.order(points)
    print("order:", found)
    assert found[:4] == [(1.0, 0.2), (1.0, 40.0), (320.0, 0.2), (320.0, 40.0)]
    assert found[4:] == [(20.0, 0.2), (20.0, 1.0)]
    assert predict.order([(20.0, 0.72)]) == [(20.0, 0.72)]


def test_estimate_off_the_grid_against_the_plane_by_hand():
    # At (30 ps, 2 fF) the plane gives 2 + 15 + 6 = 23 ps and 10 + 30 + 12 = 52 ps
    rows = plane_rows()
    least = predict.estimate(rows, "least_slew", 30.0, 2.0)
    settle = predict.estimate(rows, "settle", 30.0, 2.0)
    print(f"least slew {least:.4f} ps (hand 23), settle {settle:.4f} ps (hand 52)")
    assert least == pytest.approx(23.0, rel=1e-9)
    assert settle == pytest.approx(52.0, rel=1e-9)


def test_estimate_in_the_last_interval_of_both_axes():
    # 2 + 100 + 90 = 192 ps at (200 ps, 30 fF)
    value = predict.estimate(plane_rows(), "least_slew", 200.0, 30.0)
    print(f"last interval: {value:.4f} ps (hand 192)")
    assert value == pytest.approx(192.0, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_estimate_passes_through_the_nearest_row_in_either_order(reverse):
    # A row off the plane pulls the estimate next to it by its own ratio, whichever order the rows come in
    rows = plane_rows() + [row(38.0, 4.2, 40.0, 80.0)]
    if reverse:
        rows = rows[::-1]
    at_row = predict.estimate(rows, "least_slew", 38.0, 4.2)
    print(f"rows {'reversed' if reverse else 'as made'}: {at_row:.4f} ps at the odd row (its value 40)")
    assert at_row == pytest.approx(40.0, rel=1e-9)


def test_estimate_needs_both_axes():
    rows = [row(s, 0.2, 5.0 + s, 20.0 + s) for s in (1.0, 40.0, 320.0)]
    assert predict.estimate(rows, "least_slew", 20.0, 1.0) is None
    assert predict.estimate([], "settle", 20.0, 1.0) is None


def test_predictor_without_runs_gives_no_guess():
    assert predict.Predictor().guess(20.0, 1.0) is None


def test_prior_alone_is_made_safe_for_the_spread_of_the_corners():
    guess = predict.Predictor(plane_rows()).guess(30.0, 2.0)
    print("prior alone:", guess)
    assert guess.least_slew == pytest.approx(23.0 / predict.SPREAD)
    assert guess.settle == pytest.approx(52.0 * predict.SPREAD)


def test_prior_is_scaled_by_the_pairs_own_runs():
    # This pair runs 1.5 times slower than its prior, as ss does against tt
    predictor = predict.Predictor(plane_rows())
    predictor.add(row(1.0, 0.2, 1.5 * 3.1, 1.5 * 12.2))
    guess = predictor.guess(30.0, 2.0)
    print("prior scaled by one own run:", guess)
    assert guess.least_slew == pytest.approx(1.5 * 23.0)
    assert guess.settle == pytest.approx(1.5 * 52.0)


def test_prior_keeps_its_shape_once_the_own_runs_span_both_axes():
    # The own runs are the prior's shape at a tenth, so the ratio plane is flat at 0.1 and the guess is exact
    predictor = predict.Predictor(plane_rows(scale=10.0))
    for entry in plane_rows():
        predictor.add(entry)
    guess = predictor.guess(30.0, 2.0)
    assert (guess.least_slew, guess.settle) == pytest.approx((23.0, 52.0))


def bent(slew, load, ratio=1.0):
    # A figure that bends with load, as a gate's output slew does between its intrinsic part and its RC part
    return row(slew, load, ratio * (3.0 + 0.05 * slew + 14.0 * load / (1.0 + 0.02 * load)),
               ratio * (10.0 + 0.4 * slew + 35.0 * load / (1.0 + 0.02 * load)))


def test_prior_shape_guesses_between_the_domain_corners():
    # The pair runs 0.7 times its prior, as ff does against tt; after the four domain corners the point at 1 ps and
    # 1.44 fF takes the prior's bend, where a plane through the corners alone is far off
    grid = [(s, c) for s in (1.0, 20.0, 80.0, 160.0, 320.0) for c in (0.2, 0.72, 1.44, 5.76, 23.04)]
    predictor = predict.Predictor([bent(s, c) for s, c in grid])
    for s, c in ((1.0, 0.2), (1.0, 23.04), (320.0, 0.2), (320.0, 23.04)):
        predictor.add(bent(s, c, 0.7))
    truth = bent(1.0, 1.44, 0.7)
    guess = predictor.guess(1.0, 1.44)
    plane = predict.estimate(predictor.own, "least_slew", 1.0, 1.44)
    print(f"least slew: guess {guess.least_slew:.3f}, own plane {plane:.3f}, truth {truth['least_slew']:.3f} ps")
    assert guess.least_slew == pytest.approx(truth["least_slew"], rel=0.05)
    assert guess.settle == pytest.approx(truth["settle"], rel=0.05)
    assert abs(plane / truth["least_slew"] - 1) > 0.2


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_before_the_own_runs_span_both_axes_comes_from_the_run_nearest_in_load(order):
    # Two own runs at 1 ps: 1.5 times the prior at 0.2 fF and 6 times at 40 fF; a point at 320 ps and 30 fF takes 6
    predictor = predict.Predictor(plane_rows())
    for entry in [row(1.0, 0.2, 1.5 * 2.7, 1.5 * 12.2), row(1.0, 40.0, 6 * 122.5, 6 * 251.0)][::order]:
        predictor.add(entry)
    guess = predictor.guess(320.0, 30.0)
    print(f"ratio taken: {guess.least_slew / (2 + 160 + 90):.3f}")
    assert guess.least_slew == pytest.approx(6 * (2 + 160 + 90))
    assert guess.settle == pytest.approx(6 * (10 + 320 + 180))


def test_own_guess_takes_the_finer_step_and_the_longer_window():
    # Light-load rows whose slew is linear in the input slew and whose settling is a power of it: the plane gives
    # the lesser slew and the power law the longer settling, between 1 and 320 ps
    rows = [row(s, c, 1.7 + 0.07 * s + 2 * c, 6.3 * s ** 0.39 + 20 * c) for s in (1.0, 320.0) for c in (0.2, 23.04)]
    predictor = predict.Predictor()
    for entry in rows:
        predictor.add(entry)
    guess = predictor.guess(20.0, 0.2)
    found = {name: (predict.estimate(rows, name, 20.0, 0.2), predict.estimate(rows, name, 20.0, 0.2, power=True))
             for name in ("least_slew", "settle")}
    print(f"guess {guess}; plane and power law {found}")
    assert guess.least_slew == min(found["least_slew"]) and guess.settle == max(found["settle"])
    assert found["least_slew"][0] != found["least_slew"][1] and found["settle"][0] != found["settle"][1]


def test_power_estimate_by_hand_and_on_a_non_positive_figure():
    # 2 S^0.5 C^0.25 through four rows gives 2 * 10 * 2 = 40 at (100 ps, 16 fF)
    rows = [row(s, c, 2 * s ** 0.5 * c ** 0.25, 1.0) for s in (1.0, 400.0) for c in (1.0, 81.0)]
    assert predict.estimate(rows, "least_slew", 100.0, 16.0, power=True) == pytest.approx(40.0)
    rows[0]["least_slew"] = 0.0
    assert predict.estimate(rows, "least_slew", 100.0, 16.0, power=True) is None


def test_prior_rows_without_the_figures_are_left_out():
    guess = predict.Predictor([{"slew": 1.0, "load": 0.2}]).guess(20.0, 1.0)
    assert guess is None


def test_guess_window_and_step_by_hand():
    guess = arcrun.Guess(least_slew=25.0, settle=100.0)
    # 10 + 1.3 * 100 - 40 / 2 = 120 ps after a 40 ps ramp, and 0.8 * 2% of 25 ps = 0.4 ps
    assert guess.window(40.0) == pytest.approx(120.0)
    assert guess.step() == pytest.approx(0.4)
    # A ramp longer than twice the settling time leaves 10 ps, and a slew under 2 ps is held at 2 ps
    assert arcrun.Guess(1.0, 10.0).window(40.0) == pytest.approx(10.0)
    assert arcrun.Guess(1.0, 10.0).step() == pytest.approx(0.032)
    assert not math.isclose(arcrun.Guess(2.1, 10.0).step(), 0.032)


def test_prior_that_gives_zero_at_an_own_run_falls_back_to_the_spread():
    # Every prior settle is 0, so no ratio can be taken from the pair's own run; the guess is widened instead
    prior = [dict(entry, settle=0.0) for entry in plane_rows()]
    predictor = predict.Predictor(prior)
    predictor.add(row(1.0, 0.2, 4.0, 15.0))
    guess = predictor.guess(30.0, 2.0)
    print("prior of zero settling:", guess)
    assert guess.least_slew == pytest.approx(23.0 / predict.SPREAD)
    assert guess.settle == 0.0


# Choice between the prior's shape and the pair's own runs

def test_short_guess_by_hand():
    actual = row(30.0, 2.0, 25.0, 100.0)
    # A step of 0.8 * 2% of 31.25 ps is 0.5 ps, the 2% of 25 ps that the run allows; a window of 1.3 * 76.93 ps
    # is just over 100 ps
    assert not predict.short(arcrun.Guess(31.25, 76.93), actual)
    assert predict.short(arcrun.Guess(31.3, 76.93), actual)
    assert predict.short(arcrun.Guess(31.25, 76.9), actual)


def test_own_runs_take_over_where_the_prior_shape_misses():
    # The prior's settling time falls with load where this pair's rises, so the ratio plane misses where the own
    # plane does not; the own runs' guess takes over once it has served better
    prior = [row(s, c, 2 + 0.5 * s + 3 * c, 400.0 - 6 * c) for s in (1.0, 40.0, 320.0) for c in (0.2, 4.0, 40.0)]
    predictor = predict.Predictor(prior)
    for entry in plane_rows():
        predictor.add(entry)
    print("misses:", predictor.misses)
    assert predictor.misses["prior"] > predictor.misses["own"]
    assert predictor.guess(30.0, 2.0) == predictor.from_own(30.0, 2.0)
    assert predictor.guess(30.0, 2.0) != predictor.from_prior(30.0, 2.0)


@pytest.mark.parametrize("prior_misses, own_misses, taken", [(0, 0, "prior"), (1, 0, "own"), (0, 1, "prior"), (2, 1, "own")])
def test_choice_of_guess_in_both_orders(prior_misses, own_misses, taken):
    predictor = predict.Predictor(plane_rows(scale=10.0))
    for entry in plane_rows():
        predictor.add(entry)
    predictor.misses = {"prior": prior_misses, "own": own_misses}
    wanted = predictor.from_prior(30.0, 2.0) if taken == "prior" else predictor.from_own(30.0, 2.0)
    assert predictor.guess(30.0, 2.0) == wanted


# The safer ratio and the slew bound of an unguessed point

@pytest.mark.parametrize("order", [1, -1])
def test_ratio_takes_the_safer_of_the_plane_and_the_nearest_runs_in_either_order(order):
    # Three own runs at 1.5, 2 and 1.2 times the prior: the log plane reaches 1.6 at (320 ps, 40 fF), the run nearest in
    # load gives 2 and the one nearest in slew 1.2; the least slew takes 1.2 and the settling 2
    predictor = predict.Predictor(plane_rows())
    runs = [(1.0, 0.2, 1.5), (1.0, 40.0, 2.0), (320.0, 0.2, 1.2)]
    for slew, load, ratio in runs[::order]:
        predictor.add(row(slew, load, ratio * (2 + 0.5 * slew + 3 * load), ratio * (10 + slew + 6 * load)))
    ratios = predictor.ratios("least_slew", 320.0, 40.0)
    print(f"ratios at (320, 40): {ratios}")
    assert sorted(ratios) == pytest.approx([1.2, 2.0 * 1.2 / 1.5, 2.0])
    guess = predictor.guess(320.0, 40.0)
    assert guess.least_slew == pytest.approx(1.2 * (2 + 160 + 120))
    assert guess.settle == pytest.approx(2.0 * (10 + 320 + 240))


def test_ratio_without_an_own_run_is_empty():
    assert predict.Predictor(plane_rows()).ratios("settle", 30.0, 2.0) == []


@pytest.mark.parametrize("order", [1, -1])
def test_unguessed_point_takes_the_slew_of_the_greatest_own_run_below_it_at_its_load(order):
    # Runs at (1 ps, 0.2 fF) and (20 ps, 0.2 fF) with 3 and 5 ps of output slew, and one at 40 fF: a point at 320 ps and
    # 0.2 fF has no plane yet and takes 5 ps with no window; a point at 10 ps takes 3 ps
    predictor = predict.Predictor()
    for entry in [row(1.0, 0.2, 3.0, 12.0), row(20.0, 0.2, 5.0, 30.0), row(1.0, 40.0, 80.0, 300.0)][::order]:
        predictor.own.append(entry)
    guess = predictor.from_lower_slew(320.0, 0.2)
    print("slew bound:", guess)
    assert guess == arcrun.Guess(5.0, None)
    assert predictor.from_lower_slew(10.0, 0.2) == arcrun.Guess(3.0, None)
    # nothing below at its load, or only runs at another load
    assert predictor.from_lower_slew(1.0, 0.2) is None
    assert predictor.from_lower_slew(320.0, 23.04) is None


def test_first_points_of_a_pair_without_a_prior():
    predictor = predict.Predictor()
    assert predictor.guess(1.0, 0.2) is None
    predictor.add(row(1.0, 0.2, 3.0, 12.0))
    assert predictor.guess(1.0, 23.04) is None
    predictor.add(row(1.0, 23.04, 150.0, 400.0))
    assert predictor.guess(320.0, 0.2) == arcrun.Guess(3.0, None)
