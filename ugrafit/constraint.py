# Setup, hold and pulse width: trials of the clocked deck and the search on each point

import dataclasses
import math

import numpy as np

from . import clocked, constraint_model as cm, edge, search
from .errors import ConfigError, FitError
from .spice import arcrun
from .spice.arcrun import Guess, RunError
from .clocked import FIRST_SLEW, LEAD, SETUP_PS, Capture, ClockedWave, setup_margin

KINDS = ("setup", "hold", "width")
EDGES = ("rise", "fall")
# Liberty's names: the timing_type of each kind on a rising-edge flip-flop, and the table of each edge. For setup and
# hold the edge is the data's; for the pulse width rise is the high pulse and fall the low one.
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "width": "min_pulse_width"}
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
# The push-out reference takes the data settled, or the pulse widened, ten times the guess, or by the margin of the
# clock-to-output runs (10 slews and 50 ps) where that is longer
RELAXED = 10.0
# Share of the swing within which the output counts as standing at a level: before a capture, that the state was set;
# at the mark, that the capture took. The band of the arc runs (0.5%) is narrower than the level at which a leaky
# output rests: QN of DFFHQNx1_ASAP7_75t_SL at tt stood at 0.6963 V of 0.7 V before a judged capture. The push-out
# limit judges how late a capture comes.
CAPTURED = 0.1


class Unlaid(ConfigError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    """One constraint point: the kind, the data edge (or pulse), the slews in ps and the output load in fF."""
    kind: str
    edge: str
    data_slew: float
    clock_slew: float
    load: float

    def __post_init__(self):
        if self.kind not in KINDS or self.edge not in EDGES:
            raise ConfigError(f"constraint {self.kind} {self.edge} is not one of {KINDS} by {EDGES}")

    def relaxed(self, guess):
        return max(RELAXED * abs(guess), setup_margin(max(self.data_slew, self.clock_slew)))


@dataclasses.dataclass(frozen=True)
class TrialWave:
    wave: ClockedWave
    measured: tuple         # (capture number, output level after it) of each capture that the trial judges
    marks: tuple            # s, where the output of each judged capture must have settled
    befores: tuple          # s, where the output must still stand at its old level, before any edge of the capture


def _pwl_min(first, second, higher):
    """Pointwise lesser (or greater, higher) of two PWL lists of (ps, volts), on both lists' corners and their crossings."""
    times = sorted({time for time, _ in first} | {time for time, _ in second})
    a = np.interp(times, *zip(*first))
    b = np.interp(times, *zip(*second))
    pick = np.maximum if higher else np.minimum
    points = []
    for number, time in enumerate(times):
        if number and (a[number] - b[number]) * (a[number - 1] - b[number - 1]) < 0:
            # The two cross between corners: add the crossing
            share = (a[number - 1] - b[number - 1]) / ((a[number - 1] - b[number - 1]) - (a[number] - b[number]))
            at = times[number - 1] + share * (time - times[number - 1])
            points.append((at, float(np.interp(at, times, a))))
        points.append((time, float(pick(a[number], b[number]))))
    return points


def trial_wave(spec, setting, offset, window, shape=None):
    """Clock and data of one trial at offset ps: the data's 50% crossing offset ps before (setup) or after (hold)
    the clock's, or a clock pulse offset ps wide between 50% crossings. The first capture sets the state."""
    shape = shape or edge.load_edge()
    vdd = spec.vdd
    rise = (spec.threshold("slew_lower_threshold_pct_rise"), spec.threshold("slew_upper_threshold_pct_rise"), spec.slew_derate)
    fall = (100 - spec.threshold("slew_upper_threshold_pct_fall"), 100 - spec.threshold("slew_lower_threshold_pct_fall"), spec.slew_derate)

    def rising(start, slew):
        return shape.points(start, slew, 0.0, vdd, *rise)

    def falling(start, slew):
        return shape.points(start, slew, vdd, 0.0, *fall)

    def middle(slew, thresholds):
        return shape.time_at(0.5) * shape.scale(slew, *thresholds)

    def data_edge(start, level, slew):
        return (rising if level else falling)(start, slew)

    out = {level: output for level, output in zip(spec.data_levels, spec.output_levels)}
    clock_slew, data_slew = setting.clock_slew, setting.data_slew
    clock_rise, clock_fall = middle(clock_slew, rise), middle(clock_slew, fall)

    # The data level that sets the state, and the levels that the judged captures take
    if setting.kind == "setup":
        first, captured = (0, (1,)) if setting.edge == "rise" else (1, (0,))
    elif setting.kind == "hold":
        # The hold keeps the old value: a rising data edge after the clock follows the capture of a 0
        first, captured = (1, (0,)) if setting.edge == "rise" else (0, (1,))
    else:
        first, captured = spec.data_levels[0], spec.data_levels[1:]

    data = [(0.0, first * vdd)]
    level = first
    up = rising(LEAD + setup_margin(FIRST_SLEW), FIRST_SLEW)
    pulses, captures, marks, measured, befores = [], [], [], [], []
    if setting.kind == "width" and setting.edge == "fall":
        # The state-setting clock stays high, and each low pulse is a source that pulls it down
        pulses.append([(0.0, 0.0)] + up)
        captures.append(Capture(None, None, up[0][0], up[-1][0], np.inf, np.inf))
        time = up[-1][0] + window
    else:
        down = falling(up[-1][0] + window, FIRST_SLEW)
        pulses.append([(0.0, 0.0)] + up + down)
        captures.append(Capture(None, None, up[0][0], up[-1][0], down[0][0], down[-1][0]))
        time = down[-1][0] + SETUP_PS

    for target in captured:
        if setting.kind == "setup":
            at = max(time + middle(data_slew, rise if target else fall) + offset, time + clock_rise)
            points = data_edge(at - offset - middle(data_slew, rise if target else fall), target, data_slew)
            clock = rising(at - clock_rise, clock_slew)
        elif setting.kind == "hold":
            points = data_edge(time, target, data_slew)
            clock = rising(points[-1][0] + setup_margin(max(data_slew, clock_slew)), clock_slew)
            at = clock[0][0] + clock_rise
            new = 1 - target
            later = data_edge(at + offset - middle(data_slew, rise if new else fall), new, data_slew)
            if later[0][0] < points[-1][0]:
                raise Unlaid(f"hold trial at {offset:g} ps: the data would leave its old level before reaching it")
            points = points + later
        else:
            points = data_edge(time, target, clock_slew)
            start = points[-1][0] + setup_margin(clock_slew)
            if setting.edge == "rise":
                clock = rising(start, clock_slew)
                at = clock[0][0] + clock_rise
                clock_down = falling(at + offset - clock_fall, clock_slew)
            else:
                clock_down = falling(start, clock_slew)
                at = clock_down[0][0] + clock_fall + offset
                clock = rising(at - clock_rise, clock_slew)
        data += points
        level = data[-1][1] / vdd

        if setting.kind == "width":
            if setting.edge == "rise":
                # A high pulse: the lesser of its rise and its fall
                pulse = _pwl_min([(0.0, 0.0)] + clock + [(clock[-1][0] + 1.0, vdd)],
                                 [(0.0, vdd), (clock_down[0][0] - 1.0, vdd)] + clock_down, higher=False)
                end = max(clock_down[-1][0], clock[-1][0])
                pulse = [(time, volts) for time, volts in pulse if time <= end] + [(end + 1.0, 0.0)]
            else:
                # A low pulse, as a source that pulls the high clock down: minus the greater of its fall and its rise
                low = _pwl_min([(0.0, vdd)] + clock_down + [(clock_down[-1][0] + 1.0, 0.0)],
                               [(0.0, 0.0), (clock[0][0] - 1.0, 0.0)] + clock, higher=True)
                end = max(clock_down[-1][0], clock[-1][0])
                pulse = [(time, volts - vdd) for time, volts in low if time <= end] + [(end + 1.0, 0.0)]
            # ngspice prints a source's levels to six digits for the read-back, so the clipped levels are rounded to 10 uV
            pulse = [(0.0, 0.0)] + [(time, round(volts, 5)) for time, volts in pulse if time > 0.0]
            following = fall_start = end + window
        else:
            down = falling(max(clock[-1][0] + window, data[-1][0] + SETUP_PS), clock_slew)
            pulse = [(0.0, 0.0)] + clock + down
            fall_start = down[0][0]
            end = down[-1][0]
            following = end
        pulses.append(pulse)
        # A judged capture's breakpoints and its mark run to its clock fall, or to the end of the window after a pulse
        captures.append(Capture(points[0][0], points[-1][0], clock[0][0], clock[-1][0], fall_start, following))
        measured.append((len(captures) - 1, out[target]))
        befores.append(min(points[0][0], clock[0][0], clock_down[0][0] if setting.kind == "width" and setting.edge == "fall" else np.inf))
        marks.append(fall_start)
        time = following + SETUP_PS

    stop = time + LEAD
    data.append((stop, level * vdd))
    # Pad to the deck's clock sources with sources that stay at 0
    while len(pulses) < len(spec.data_levels):
        pulses.append([(0.0, 0.0), (stop, 0.0)])
    seconds = [Capture(*(None if value is None else value * 1e-12 for value in capture)) for capture in
               (dataclasses.astuple(c) for c in captures)]
    span = max(rising(0.0, clock_slew)[-1][0], falling(0.0, clock_slew)[-1][0])
    wave = ClockedWave(tuple((tuple(t * 1e-12 for t, _ in p), tuple(v for _, v in p)) for p in pulses),
                       tuple(t * 1e-12 for t, _ in data), tuple(v for _, v in data), tuple(seconds), stop * 1e-12, span,
                       clock_rise, clock_slew, shape.time_at(rise[0] / 100) * shape.scale(clock_slew, *rise))
    return TrialWave(wave, tuple(measured), tuple(mark * 1e-12 for mark in marks), tuple(before * 1e-12 for before in befores))


def judge(spec, trial, vectors):
    """ps from the clock's 50% crossing to the output's last crossing of its 50% level at each judged capture, or None
    where a capture fails: no clock crossing, no output edge, or the output not settled at its level by its mark.

    The output must stand at the other level before the first judged capture, or the trial itself is wrong."""
    time = np.asarray(vectors["time"], float)
    vclock, vout = (np.asarray(vectors[name], float) for name in ("clock", "output"))
    band = CAPTURED * spec.vdd
    delays = []
    for (number, level), mark, at in zip(trial.measured, trial.marks, trial.befores):
        capture = trial.wave.captures[number]
        before = float(np.interp(at, time, vout))
        if abs(before - (1 - level) * spec.vdd) > band:
            if delays:
                return None
            raise RunError(f"{spec.key}: output at {before:.4g} V, not at {(1 - level) * spec.vdd:g} V, before the judged capture")
        after = float(np.interp(mark, time, vout))
        if abs(after - level * spec.vdd) > band:
            return None
        half = 0.5 * spec.vdd
        window = (time >= capture.rise_start) & (time <= capture.fall_end)
        clock_up = _crossings(time[window], vclock[window], half, 1)
        if not clock_up:
            return None
        inside = (time >= clock_up[0]) & (time <= mark)
        out = _crossings(time[inside], vout[inside], spec.vdd * spec.threshold(f"output_threshold_pct_{'rise' if level else 'fall'}") / 100,
                         1 if level else -1)
        if not out:
            return None
        delays.append((out[-1] - clock_up[0]) * 1e12)
    return delays


def _crossings(time, volts, level, direction):
    above = volts > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        if (volts[index + 1] - volts[index]) * direction > 0:
            share = (level - volts[index]) / (volts[index + 1] - volts[index])
            found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


class ConstraintRunner(clocked.ClockedRunner):
    """Runs the trials of constraint points in one libngspice instance, with the clocked deck."""

    def trial(self, spec, setting, offset, window, step, reach=None):
        """Delays of the judged captures of one trial (ps), or None where one fails. Breakpoints hold the step from
        each judged clock edge to reach ps after its 50% crossing, or over the whole window without a reach."""
        self.load(spec, setting.clock_slew, setting.load)
        try:
            trial = trial_wave(spec, setting, offset, window)
        except Unlaid:
            # The data takes its new level before the clock: the old value is never captured
            return None
        self.reach = reach
        self.transient(spec, setting.load, trial.wave, step)
        return judge(spec, trial, self.vectors(spec))


def _start(root):
    # One runner a process serves its arc, clocked and constraint runs, as clocked._start does
    if arcrun._runner is not None:
        raise RunError("this process already holds the arc runner's libngspice")
    clocked._runner = arcrun._runner = ConstraintRunner(*arcrun.worker_folder(root, "w"))


def push_out(delays, references):
    """The trial's delay as the reference would see it: the greatest ratio of a judged delay to its reference, times
    the first reference, so that one limit serves both captures of a pulse-width trial."""
    if delays is None:
        return None
    return max(delay / reference for delay, reference in zip(delays, references)) * references[0]


def solve_point(runner, spec, setting, guess, window, step, reach=None, what=None):
    """(solved offset ps, transients) of one point: the push-out reference, then the search."""
    what = what or f"{spec.key} {TIMING_TYPES[setting.kind]} {TABLES[setting.edge]} at {setting.data_slew:g} ps, {setting.clock_slew:g} ps"
    references = runner.trial(spec, setting, setting.relaxed(guess), window, step, reach)
    if references is None:
        raise RunError(f"{what}: no capture at the relaxed offset {setting.relaxed(guess):g} ps")
    solved = search.solve(lambda offset: push_out(runner.trial(spec, setting, offset, window, step, reach), references), guess,
                          references[0], search.TRANSIENTS - 1, what)
    return solved, 1 + len(solved.trials)


# The search judges the clock-to-output delay alone, so a trial holds its time points within 2% of that delay near the
# output edge (where an arc run holds them within 2% of the output slew), and its breakpoints reach twice the delay
# past the clock's 50% crossing, past the push-out limit. On DFFHQNx1_ASAP7_75t_R at tt, at 20 ps of data and clock
# slew, steps of 1 ps with that reach moved the solved setup by 0.007 ps and the hold by 0.06 ps from steps of 0.19 ps
# over the whole window (a probe, not kept)
REACH = 2.0


def step_for(delay):
    """The largest time step of a point's trials from the clock-to-output delay that the written tables give there."""
    return Guess(delay, None).step()


# Tables

@dataclasses.dataclass(frozen=True)
class TableJob:
    """One constraint table of one cell and corner, with the prior table that it maps and the guide that guesses it."""
    spec: object
    kind: str
    edge: str
    index_1: tuple          # ps, data slew (the clock slew for the pulse width)
    index_2: tuple | None   # ps, clock slew; None for the pulse width
    load: float             # fF
    delays: tuple           # ((clock slew ps, clock-to-output delay ps), ...): the lesser written delay at the load
    window: float           # ps after each judged clock edge
    prior: dict | None = None
    guide: dict | None = None

    @property
    def key(self):
        return f"{self.spec.cell}/{self.spec.corner}/{TIMING_TYPES[self.kind]}/{TABLES[self.edge]}"


def table_of(record):
    """The fitted table of a record, as a callable of (data slew, clock slew) or of the clock slew."""
    if record["kind"] == "width":
        return cm.fit_width(record["index_1"][0], record["index_1"][-1], [(c, y) for (c,), y in record["points"]])
    axes = cm.Axes(record["index_1"][0], record["index_1"][-1], record["index_2"][0], record["index_2"][-1])
    prior = table_of(record["prior_record"]) if record.get("prior_record") else None
    return cm.fit(axes, [(d, c, y) for (d, c), y in record["points"]], prior)


class Guesser:
    """Guesses of a table's points: the prior's (or guide's) value carried by what the table's first point showed
    against it, or, without either, the line through the two nearest solved points of the table in line with the
    point, or its nearest solved point. A pulse width is carried by the ratio; a
    setup or hold time by the difference, since those pass through zero inside the grid (the kit's DFFHQNx1 hold
    changes sign at tt), where a ratio off a small first value would multiply every guess."""

    def __init__(self, kind, reference=None):
        self.kind = kind
        self.reference = reference
        self.solved = []

    def __call__(self, point):
        if self.reference is not None:
            value = float(self.reference(*point))
            if not self.solved:
                return value
            first, found = self.solved[0]
            base = float(self.reference(*first))
            return value * found / base if self.kind == "width" and base > 0 and found > 0 else value + found - base
        if self.solved:
            # The line in square-root slew through the two nearest solved points on a line with this one, else the
            # nearest solved point
            for axis in range(len(point)):
                line = [(entry[0][axis], entry[1]) for entry in self.solved
                        if all(a == b for k, (a, b) in enumerate(zip(entry[0], point)) if k != axis) and entry[0][axis] != point[axis]]
                if len(line) >= 2:
                    (x1, y1), (x2, y2) = sorted(line, key=lambda pair: abs(math.sqrt(pair[0]) - math.sqrt(point[axis])))[:2]
                    share = (math.sqrt(point[axis]) - math.sqrt(x1)) / (math.sqrt(x2) - math.sqrt(x1))
                    return y1 + share * (y2 - y1)
            near = min(self.solved, key=lambda entry: sum(np.log(a / b) ** 2 for a, b in zip(entry[0], point)))
            return near[1]
        # Nothing to go by: no offset for setup and hold, and the clock slew for a pulse width
        return point[-1] if self.kind == "width" else 0.0

    def add(self, point, value):
        self.solved.append((point, value))


def solve_table(job):
    """Solve the design, check and held-out points of one table in this worker; returns a plain record."""
    runner = clocked.runner()
    start = runner.engine.runs
    record = {"key": job.key, "cell": job.spec.cell, "corner": job.spec.corner, "kind": job.kind, "edge": job.edge,
              "index_1": list(job.index_1), "index_2": None if job.index_2 is None else list(job.index_2), "points": [],
              "heldout": [], "check_b": None, "mapped": False, "prior": job.prior["key"] if job.prior else "",
              "guide": (job.prior or job.guide or {}).get("key", ""), "failure": "", "fit_transients": 0, "heldout_transients": 0,
              "largest_transients": 0}
    slews, delays = zip(*job.delays)
    reference = table_of(job.prior) if job.prior else table_of(job.guide) if job.guide else None
    guess = Guesser(job.kind, (lambda *point: reference(*point)) if reference is not None else None)
    known = {}

    def solve(points, held=False):
        found = []
        for point in points:
            if point in known:
                found.append(known[point])
                continue
            data, clock = (point[-1], point[-1]) if job.kind == "width" else point
            setting = Setting(job.kind, job.edge, data, clock, job.load)
            delay = float(np.interp(clock, slews, delays))
            solved, transients = solve_point(runner, job.spec, setting, guess(point), job.window, step_for(delay), REACH * delay)
            record["heldout_transients" if held else "fit_transients"] += transients
            record["largest_transients"] = max(record["largest_transients"], transients)
            if not held:
                guess.add(point, solved.value)
                known[point] = solved.value
            found.append(solved.value)
        return found

    def fitted(points, values, prior):
        if job.kind == "width":
            return cm.fit_width(job.index_1[0], job.index_1[-1], [(c, y) for (c,), y in zip(points, values)])
        axes = cm.Axes(job.index_1[0], job.index_1[-1], job.index_2[0], job.index_2[-1])
        return cm.fit(axes, [(d, c, y) for (d, c), y in zip(points, values)], prior)

    try:
        if job.kind == "width":
            design, check = [(c,) for c in cm.width_design(job.index_1)], (cm.width_check(job.index_1),)
            fallback, mapped = [(c,) for c in job.index_1], None
        else:
            design, check = cm.design(job.index_1, job.index_2, cm.OWN), cm.check_point(job.index_1, job.index_2, cm.OWN)
            fallback = cm.design(job.index_1, job.index_2, cm.FALLBACK)
            mapped = cm.design(job.index_1, job.index_2, cm.MAPPED) if job.prior else None
        table = None
        if mapped:
            # Map the prior on the corners, checked at the centre of the own design
            values = solve(mapped)
            table = fitted(mapped, values, reference)
            (value,) = solve([check])
            record["check_b"] = cm.error(table, check, value)
            record["mapped"] = record["check_b"] <= cm.HALF
            if not record["mapped"]:
                table = None
        if table is None:
            values = solve(design)
            table = fitted(design, values, None)
            (value,) = solve([check])
            miss = cm.error(table, check, value)
            record["check_b"] = miss
            points = list(dict.fromkeys(design + [check] + (fallback if miss > cm.HALF else [])))
            values = solve(points)
            table = fitted(points, values, None)
            record["points"] = [[list(point), value] for point, value in zip(points, values)]
        else:
            points = mapped + [check]
            record["points"] = [[list(point), value] for point, value in zip(points, solve(points))]
            table = fitted(points, [value for _, value in record["points"]], reference)
            record["prior_record"] = job.prior

        # Held-out points, guessed from the table
        guess.reference, guess.solved = (lambda *point: table(*point)), []
        held = [(c,) for c in (math.sqrt(job.index_1[-2] * job.index_1[-1]),)] if job.kind == "width" else cm.heldout_points(job.index_1, job.index_2)
        for point, value in zip(held, solve(held, held=True)):
            record["heldout"].append([list(point), value])
    except (search.SearchError, RunError, FitError) as error:
        record["failure"] = str(error)
    record["runs"] = runner.engine.runs - start
    return record
