import math

import pytest

from ugrafit import search
from ugrafit.search import SearchError


def push_out(answer, steep=1.0, reference=40.0):
    """A clock-to-output delay that grows as reference * (1 + steep / (x - edge)) towards a capture edge below
    which the capture fails; it crosses 1.1 times the reference at answer."""
    edge = answer - 10.0 * steep

    def run(offset):
        run.count += 1
        if offset <= edge:
            return None
        return reference * (1.0 + steep / (offset - edge))
    run.count = 0
    return run


def test_guess_half_the_answer_converges_within_the_cap():
    # The kit's hold at 320 and 320 ps takes 36.8 ps at tt and 64.4 ps at ss: a guess carried from tt is about half
    run = push_out(64.4)
    solved = search.solve(run, 32.0, 40.0)
    print(f"{len(solved.trials)} runs: " + ", ".join(f"{t.offset:.3f}" for t in solved.trials))
    assert len(solved.trials) <= search.TRANSIENTS - 1
    assert solved.value >= 64.4 - 1e-9
    assert solved.value - solved.failing <= search.tolerance(solved.value)
    assert solved.value - 64.4 <= search.tolerance(64.4)


def test_a_cell_that_never_captures_fails_its_search():
    with pytest.raises(SearchError, match="no bracket within tolerance after 13 runs"):
        search.solve(lambda offset: None, 10.0, 40.0)


def test_reference_that_is_not_a_delay_fails():
    with pytest.raises(SearchError, match="push-out reference"):
        search.solve(push_out(10.0), 10.0, None)
    with pytest.raises(SearchError, match="push-out reference"):
        search.solve(push_out(10.0), 10.0, 0.0)


def halving_curve():
    """A pass at offsets of 0 and above, a failed capture below: only halving shrinks the bracket."""
    def run(offset):
        return 40.0 if offset >= 0.0 else None
    return run


def test_bracket_that_needs_exactly_the_cap_and_one_more():
    # Guess 0.05 passes, 0.05 - 2 fails: a bracket of 2 ps halved to 0.1 ps takes 5 halvings, 7 runs in all
    solved = search.solve(halving_curve(), 0.05, 40.0, transients=7)
    assert len(solved.trials) == 7
    assert 0.0 <= solved.value <= 0.1 and solved.failing < 0.0
    with pytest.raises(SearchError, match="after 6 runs"):
        search.solve(halving_curve(), 0.05, 40.0, transients=6)


def test_negative_hold():
    run = push_out(-12.5, steep=0.5)
    solved = search.solve(run, -5.0, 40.0)
    assert solved.value < 0
    assert -12.5 <= solved.value <= -12.5 + search.tolerance(-12.5)
    assert solved.failing < -12.5


@pytest.mark.parametrize("first, second", [(41.0, 46.0), (46.0, 41.0)])
def test_the_better_end_is_kept_in_both_orders(first, second):
    # Two trials with unequal push-out either side of the limit of 44 ps, in both orders of offset: the value is the
    # passing offset, never the failing one
    delays = {10.0: first, 12.0: second}
    answer = 10.0 if first <= 44.0 else 12.0

    def run(offset):
        if offset in delays:
            return delays[offset]
        # Between the two, a straight push-out
        return first + (second - first) * (offset - 10.0) / 2.0 if 10.0 < offset < 12.0 else (50.0 if offset < 10.0 else 40.0)
    solved = search.solve(run, 10.0 if answer == 12.0 else 12.0, 40.0)
    assert all(trial.passes(44.0) for trial in solved.trials if trial.offset == solved.value)
    assert not any(trial.passes(44.0) for trial in solved.trials if trial.offset == solved.failing)
    assert solved.value > solved.failing


def test_every_trial_is_counted():
    run = push_out(20.0)
    solved = search.solve(run, 18.0, 40.0)
    assert run.count == len(solved.trials)


def test_tolerance_by_hand():
    assert search.tolerance(10.0) == pytest.approx(0.1)
    assert search.tolerance(-40.0) == pytest.approx(0.2)
    assert search.first_width(5.0) == pytest.approx(2.0)
    assert search.first_width(-30.0) == pytest.approx(6.0)
    assert math.isclose(search.PUSH_OUT, 1.1)


def test_cliff_far_below_the_guess_converges_within_the_cap():
    # A setup of -43 ps guessed at 0: the bracket grows to a failed capture at -170 ps, and the secant through the
    # passing trials closes on the cliff within the cap, where halves alone did not (13 runs, ending at -42.68 ps)
    run = push_out(-43.0, steep=0.3)
    solved = search.solve(run, 0.0, 40.0)
    print(f"{len(solved.trials)} runs: " + ", ".join(f"{t.offset:.3f}" for t in solved.trials))
    assert len(solved.trials) <= search.TRANSIENTS - 1
    assert -43.0 <= solved.value <= -43.0 + search.tolerance(-43.0)


def test_push_out_that_rises_as_the_square_of_the_approach():
    # Illinois from the passing end, 6 ps above the answer, on a steeper push-out than the hyperbola of push_out
    edge = 12.0 - math.sqrt(40.0)

    def run(offset):
        return None if offset <= edge else 50.0 * (1.0 + 4.0 / (offset - edge) ** 2)
    solved = search.solve(run, 18.0, 50.0)
    print(f"{len(solved.trials)} runs: " + ", ".join(f"{t.offset:.3f}" for t in solved.trials))
    assert 12.0 <= solved.value <= 12.0 + search.tolerance(12.0)
    assert len(solved.trials) <= search.TRANSIENTS - 1
