# Constraint search: a bracketed secant on the push-out

import dataclasses

from .errors import MeasureError

# Limits of the search, from shared/architecture.md (Setup, hold, recovery, removal and pulse width)
PUSH_OUT = 1.10
FIRST_WIDTH_PS = 2.0
FIRST_WIDTH_SHARE = 0.2
GROWTH = 4.0
TOLERANCE_PS = 0.1
TOLERANCE_SHARE = 0.005
TRANSIENTS = 14


class SearchError(MeasureError):
    pass


@dataclasses.dataclass(frozen=True)
class Trial:
    offset: float               # ps
    delay: float | None         # ps, None where the capture failed

    def passes(self, limit):
        return self.delay is not None and self.delay <= limit


@dataclasses.dataclass(frozen=True)
class Solved:
    value: float                # ps, the least passing offset tried
    failing: float              # ps, the greatest failing offset tried below it
    limit: float                # ps, the delay that a pass may not exceed
    trials: tuple               # every Trial, in order


def first_width(guess):
    return max(FIRST_WIDTH_PS, FIRST_WIDTH_SHARE * abs(guess))


def tolerance(offset):
    return max(TOLERANCE_PS, TOLERANCE_SHARE * abs(offset))


def solve(run, guess, reference, transients=TRANSIENTS - 1, what="constraint"):
    """The least offset at which run(offset) captures with a delay at most PUSH_OUT times reference.

    run returns the clock-to-output delay in ps, or None where the capture fails, which counts as a delay above the
    limit; a larger offset gives the capture more time. The bracket grows outward from the guess in widths of
    GROWTH times the last, and then shrinks by the Illinois method on delay - limit, or, while its failing end has no
    delay, by the secant through the two least passing offsets where that lands in the passing half of the bracket
    and by halves where it does not, until it is within tolerance(offset). transients counts the runs this search
    may make.
    """
    if reference is None or not reference > 0:
        raise SearchError(f"{what}: the push-out reference is {reference}, not a delay")
    limit = PUSH_OUT * reference
    trials = []

    def at(offset):
        if len(trials) >= transients:
            tried = ", ".join(f"{t.offset:.4g}" for t in trials)
            raise SearchError(f"{what}: no bracket within tolerance after {len(trials)} runs (offsets {tried} ps)")
        trial = Trial(float(offset), run(float(offset)))
        trials.append(trial)
        return trial

    # Bracket: grow outward from the guess until a pass lies above a fail
    first = at(guess)
    good, bad = (first, None) if first.passes(limit) else (None, first)
    width = first_width(guess)
    while good is None or bad is None:
        if good is not None:
            trial = at(good.offset - width)
            good, bad = (trial, None) if trial.passes(limit) else (good, trial)
        else:
            trial = at(bad.offset + width)
            good, bad = (trial, bad) if trial.passes(limit) else (None, trial)
        width *= GROWTH

    # Shrink: Illinois on the push-out while both ends have a delay, halves while the failing end has none
    kept = None
    weight = {"good": 1.0, "bad": 1.0}
    while good.offset - bad.offset > tolerance(good.offset):
        span = good.offset - bad.offset
        if bad.delay is None:
            # No delay at the failing end: the secant through the two least passing offsets, where it lands between
            # the middle of the bracket and its passing end, else the middle
            offset = bad.offset + 0.5 * span
            passes = sorted((trial for trial in trials if trial.passes(limit)), key=lambda trial: trial.offset)[:2]
            if len(passes) == 2 and passes[1].delay != passes[0].delay:
                low, high = passes
                reach = low.offset + (limit - low.delay) * (high.offset - low.offset) / (high.delay - low.delay)
                margin = 0.1 * tolerance(good.offset)
                if offset < reach < good.offset - margin:
                    offset = reach
        else:
            low = weight["bad"] * (bad.delay - limit)
            high = weight["good"] * (good.delay - limit)
            offset = good.offset - high * span / (high - low)
            # Keep the trial inside the bracket by a tenth of the tolerance, so that each run shrinks it
            margin = 0.1 * tolerance(good.offset)
            offset = min(max(offset, bad.offset + margin), good.offset - margin)
        trial = at(offset)
        if trial.passes(limit):
            good, side = trial, "good"
        else:
            bad, side = trial, "bad"
        # Illinois: an end kept twice in a row counts half as much
        other = "bad" if side == "good" else "good"
        weight[side] = 1.0
        weight[other] = weight[other] * 0.5 if kept == other else 1.0
        kept = other
    return Solved(good.offset, bad.offset, limit, tuple(trials))
