# Clock-to-output runs

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import edge, kit, logic, measure
from .errors import ConfigError, MeasureError
from .spice import arcrun
from .spice.arcrun import SETTLED, SPACING, Guess, PointResult, RunError

DECK = arcrun.DECKS / "clocked.sp"
LEAD = 2.0
SETUP_SLEWS = 10
SETUP_PS = 50.0
# Clock slew of the capture that sets the state, the first point of the slew index
FIRST_SLEW = 1.0
# Pulse sources of the deck whose corners are breakpoints, and where their spans start: this share of the way from the
# start of a measured clock edge to its lower slew threshold, which the library edge holds between two of its corners
DENSE_SOURCES = 2
DENSE_START = 0.85
# Shares of the pulses' gap by which a run that stalls on a breakpoint is made again
BREAKPOINT_SHIFTS = (0.0, 0.37)
# ngspice drops what follows the 1024th character of a command, which the read-back would find later
COMMAND_LIMIT = 1024
# Data at the state-setting capture, then at the two measured captures
DATA = (0, 1, 0)
# ps, the largest time step away from the breakpoints near the output edges. Each input edge is a PWL of corners that
# ngspice takes as breakpoints, which hold the steps through it. On DFFHQNx1_ASAP7_75t_R at tt, at seven points from
# 1 to 320 ps and 0.2 to 46.08 fF, 20 ps moved the delays by at most 0.046 ps, the slews by 0.062 ps and the pin
# capacitances by 0.15% from runs at a quarter of the guessed step throughout, as 2% of the clock slew did, and took
# 2383 time points against 3446 at 1 ps and 0.2 fF and 2615 against 6417 at 20 ps and 0.2 fF (a probe, not kept)
IDLE_STEP = 20.0


class NeverSwitched(RunError):
    pass


@dataclasses.dataclass(frozen=True)
class ClockedSpec:
    cell: str
    corner: str
    models: str
    osdi: str
    vdd: float
    temperature: float
    subckt_name: str
    subckt_text: str
    ports: tuple
    clock: str
    data: str
    output: str
    data_levels: tuple
    output_levels: tuple
    thresholds: tuple
    slew_derate: float

    # The clock-to-output arc has no side state, and its timing_sense is non_unate as in the kit
    input = property(lambda self: self.clock)
    levels = ()
    sense = "non_unate"
    state = "-"

    @property
    def key(self):
        return f"{self.cell}/{self.corner}/{self.clock}/-"

    def threshold(self, name):
        return dict(self.thresholds)[name]


@dataclasses.dataclass(frozen=True)
class Capture:
    """One rising clock edge and the data edge ahead of it, times in s."""
    data_start: float | None
    data_end: float | None
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float


@dataclasses.dataclass(frozen=True)
class ClockedWave:
    pulses: tuple  # (times, levels) of the clock source of each capture
    data_times: tuple
    data_levels: tuple
    captures: tuple
    stop: float
    span: float  # ps, the longer clock edge
    middle: float  # ps from the start of a rising clock edge to its crossing of half the swing
    slew: float = 0.0  # ps, the clock slew
    lower: float = 0.0  # ps from the start of a rising clock edge to its lower slew threshold

    @property
    def clock_times(self):
        return self.pulses[0][0] + tuple(time for times, _ in self.pulses[1:] for time in times[1:])

    @property
    def clock_levels(self):
        return self.pulses[0][1] + tuple(level for _, levels in self.pulses[1:] for level in levels[1:])

    def end_of(self, number):
        """End of the output window of a capture: the next rising clock edge, or the end of the run."""
        return self.captures[number + 1].rise_start if number + 1 < len(self.captures) else self.stop


def setup_margin(slew):
    """ps that the data is settled before a rising clock edge and held after it."""
    return SETUP_SLEWS * slew + SETUP_PS


def generous(load):
    """(window ps, largest time step ps) of a point without a guess.

    In a survey at 1 ps (not kept), QN of DFFHQNx2_ASAP7_75t_SL at ff slewed 12.0, 22.4 and 107.1 ps into 0.2, 5
    and 46 fF, and QN of DFFHQNx1_ASAP7_75t_R at ss settled 100 ps after the clock into 0.2 fF.
    """
    return 130.0 + 60.0 * load, Guess(10.0 + 2.0 * load, 0.0).step()


# Spec from the catalogue and the kit


def output_levels(cell, data_levels):
    """The output level after each capture of data_levels."""
    next_state = logic.parse_function(f"next_state = {cell.state.next_state}")[1]
    data = logic.inputs_of(next_state)
    function = logic.parse_function(cell.function)[1]
    levels = []
    for level in data_levels:
        state = logic.evaluate(next_state, {data[0]: level})
        values = dict(zip(cell.state.variables, (state, 1 - state)))
        levels.append(logic.evaluate(function, {name: values[name] for name in logic.inputs_of(function)}))
    return tuple(levels)


def prepare(cell, corner, header=None, subckt=None):
    if cell.state is None:
        raise ConfigError(f"{cell.name} has no state function in the cell catalogue")
    clock = logic.parse_function(f"clocked_on = {cell.state.clocked_on}")[1]
    if not isinstance(clock, logic.Var):
        raise ConfigError(f"{cell.name} is clocked on {cell.state.clocked_on!r}, and the clocked deck runs rising clocks only")
    data = logic.inputs_of(logic.parse_function(f"next_state = {cell.state.next_state}")[1])
    if len(data) != 1:
        raise ConfigError(f"{cell.name}: next_state {cell.state.next_state!r} reads {len(data)} pins, and the clocked deck drives one")
    output = logic.parse_function(cell.function)[0]
    levels = output_levels(cell, DATA)
    if levels[1] == levels[0] or levels[2] == levels[1]:
        raise ConfigError(f"{cell.name}: {output} takes {levels} after data {DATA}, so it does not switch at every measured capture")

    # Read the kit
    header = header or kit.read_header(kit.liberty_path(cell, corner), cell.name)
    subckt = subckt or kit.extract_cell(kit.netlist_path(cell), cell.name)
    expected = {"VDD", "VSS", clock.name, data[0], output}
    if sorted(subckt.ports) != sorted(expected):
        raise ConfigError(f"{cell.name}: subcircuit ports {' '.join(subckt.ports)} are not {' '.join(sorted(expected))}")
    thresholds = tuple((name, float(header.thresholds[name])) for name in kit.THRESHOLDS)
    return ClockedSpec(cell.name, corner.name, str(corner.models), str(corner.osdi), corner.vdd, corner.temperature, subckt.name,
                       subckt.text, tuple(subckt.ports), clock.name, data[0], output, DATA, levels, thresholds, float(header.slew_derate))


@dataclasses.dataclass(frozen=True)
class ClockArc:
    """The clock-to-output arc of a flip-flop, as the fits and the tables take an arc."""
    input: str
    output: str
    timing_sense: str = "non_unate"
    timing_type: str = "rising_edge"


# Deck


def clocked_waves(spec, slew, window, shape=None):
    """Clock and data of one run: a rising clock edge for each data level, each edge followed by window ps."""
    shape = shape or edge.load_edge()
    margin = setup_margin(slew)
    rise = (spec.threshold("slew_lower_threshold_pct_rise"), spec.threshold("slew_upper_threshold_pct_rise"), spec.slew_derate)
    fall = (100 - spec.threshold("slew_upper_threshold_pct_fall"), 100 - spec.threshold("slew_lower_threshold_pct_fall"), spec.slew_derate)

    def rising(start, edge_slew=slew):
        return shape.points(start, edge_slew, 0.0, spec.vdd, *rise)

    def falling(start, edge_slew=slew):
        return shape.points(start, edge_slew, spec.vdd, 0.0, *fall)

    # Lay out each capture: data edge, setup, clock rise, window, clock fall, and hold. The first capture only sets
    # the state, so its clock takes the fastest edge of the index and the least margins. The data is held a margin
    # after each rising clock edge, and waits 50 ps after the clock fall as well, so that its charge is taken with
    # the clock nodes inside the cell at rest.
    pulses = []
    data = [(0.0, spec.data_levels[0] * spec.vdd)]
    captures = []
    level = spec.data_levels[0]
    time = LEAD
    for number, target in enumerate(spec.data_levels):
        data_start = data_end = None
        if target != level:
            points = (rising if target else falling)(time)
            data += points
            data_start, data_end = points[0][0], points[-1][0]
            time, level = data_end, target
        edge_slew = slew if number else FIRST_SLEW
        up = rising(time + setup_margin(edge_slew), edge_slew)
        down = falling(up[-1][0] + window, edge_slew)
        pulses.append([(0.0, 0.0)] + up + down)
        captures.append((data_start, data_end, up[0][0], up[-1][0], down[0][0], down[-1][0]))
        time = max(up[-1][0] + setup_margin(edge_slew), down[-1][0] + SETUP_PS)
    stop = captures[-1][-1] + LEAD
    data.append((stop, level * spec.vdd))

    seconds = [Capture(*(None if value is None else value * 1e-12 for value in capture)) for capture in captures]
    span = max(rising(0.0)[-1][0], falling(0.0)[-1][0])
    middle = shape.time_at(0.5) * shape.scale(slew, *rise)
    pulses = tuple((tuple(time * 1e-12 for time, _ in pulse), tuple(level for _, level in pulse)) for pulse in pulses)
    return ClockedWave(pulses, tuple(time * 1e-12 for time, _ in data), tuple(level for _, level in data), tuple(seconds),
                       stop * 1e-12, span, middle, slew, shape.time_at(rise[0] / 100) * shape.scale(slew, *rise))


def dense_spans(wave, reach=None):
    """(start, end) in s of each measured capture's span from the clock rise to the clock fall, or, given the reach
    in ps of the output's settling after the clock's 50% crossing, to the end of that reach. Each span starts
    DENSE_START of the way from the start of the clock edge to its lower slew threshold.

    Before the clock reaches its lower slew threshold the cell's internal clock stages have not moved. Starting the
    breakpoints at the 50% crossing instead moved the delay of DFFHQNx1_ASAP7_75t_R at tt, 320 ps and 0.2 fF, by
    0.035 ps against a uniform step (tests/test_clocked.py), since the internal stages switch earlier. The library
    edge has a corner at the start and at the lower threshold, and a breakpoint a rounding error from a PWL corner
    stops ngspice with "Timestep too small" (a pulse-width trial of DFFHQNx1_ASAP7_75t_R at tt, 3e-18 s apart), so
    the span starts between two corners.
    """
    spans = []
    for capture in wave.captures[1:]:
        start = capture.rise_start + DENSE_START * wave.lower * 1e-12
        end = capture.fall_start if reach is None else min(capture.fall_start, capture.rise_start + (wave.middle + reach) * 1e-12)
        spans.append((start, end))
    return spans


def pulse_values(start, end, step):
    """A pulse train from start to end s whose corners lie 2.5 steps (ps) apart.

    ngspice cuts its time step at each breakpoint to a tenth of the gap to the next one and then doubles it,
    so the time points between corners lie at most 0.4 gaps apart, the step asked for.
    """
    gap = step / 0.4 * 1e-12
    count = int((end - start) / (4 * gap)) + 1
    return [0.0, 1.0, start, gap, gap, gap, 4 * gap, float(count)]


def pwl_text(times, levels, digits=9):
    return " ".join(f"{time:.{digits}g} {level:.{digits}g}" for time, level in zip(times, levels))


def clock_sources(spec, count):
    """(name, positive net, negative net) of each clock source, stacked in series from the clock pin to ground."""
    nets = [spec.clock] + [f"clock_{number}" for number in range(2, count + 1)] + ["0"]
    return [(f"vclock{number}", nets[number - 1], nets[number]) for number in range(1, count + 1)]


def render(spec, subckt_path, slew, load):
    nets = {"VDD": "vdd", "VSS": "vss"}
    ports = " ".join(nets.get(port, port) for port in spec.ports)
    wave = clocked_waves(spec, slew, 100.0)
    clocks = "\n".join(f"{name} {positive} {negative} pwl({pwl_text(*pulse, 6)})"
                       for (name, positive, negative), pulse in zip(clock_sources(spec, len(wave.pulses)), wave.pulses))
    return DECK.read_text().format(cell=spec.subckt_name, clock=spec.clock, data=spec.data, output=spec.output, corner=spec.corner,
                                   models=spec.models, subckt=subckt_path, temperature=spec.temperature, vdd=spec.vdd, ports=ports,
                                   clocks=clocks, data_wave=pwl_text(wave.data_times, wave.data_levels, 6), load=f"{load:.6g}")


# Measurement


def output_edge(spec, number):
    return "rise" if spec.output_levels[number] > spec.output_levels[number - 1] else "fall"


def charge_capacitance(spec, time, volts, current, direction, start, end, what):
    """fF of the charge between the slew thresholds of one input edge, over the swing between them."""
    name = "rise" if direction > 0 else "fall"
    low = spec.vdd * spec.threshold(f"slew_lower_threshold_pct_{name}") / 100
    high = spec.vdd * spec.threshold(f"slew_upper_threshold_pct_{name}") / 100
    first, last = (low, high) if direction > 0 else (high, low)
    begin = measure.crossing(time, volts, first, direction, start, end, f"{what} {name} at its first slew threshold")
    finish = measure.crossing(time, volts, last, direction, start, end, f"{what} {name} at its last slew threshold")
    return measure.pin_capacitance(time, current, high - low, begin, finish) * 1e15


def check_switched(spec, wave, time, vout, load):
    """Fail when the output stays at its rail from a measured capture to the end of the run.

    Past the generous window such a run fails for good. Within it the run counts as one that has not settled,
    since a longer window might still show the edge.
    """
    band = SETTLED * spec.vdd
    for number in range(1, len(wave.captures)):
        capture = wave.captures[number]
        rail = spec.output_levels[number - 1] * spec.vdd
        after = vout[time >= capture.rise_start]
        if len(after) and np.all(np.abs(after - rail) <= band):
            failure = NeverSwitched if (time[-1] - capture.rise_end) * 1e12 >= generous(load)[0] else MeasureError
            raise failure(f"{spec.key}: {spec.output} stays at {rail:g} V from {capture.rise_start * 1e12:.4g} ps to the end of the run, "
                          f"so it never switches at capture {number + 1} of {len(wave.captures)} ({spec.data} = {spec.data_levels[number]})")


def measure_run(spec, slew, load, wave, vectors):
    """(the point's figures, the largest time step that its crossings allow) from the vectors of one run.

    vectors holds time, clock, data, output, clock_current and data_current as arrays.
    """
    time = np.asarray(vectors["time"], float)
    vclock, vdata, vout = (np.asarray(vectors[name], float) for name in ("clock", "data", "output"))
    check_switched(spec, wave, time, vout, load)

    # Check that the output has settled before each measured capture and at the end of each window
    for number, capture in enumerate(wave.captures):
        marks = [(capture.fall_start, spec.output_levels[number])]
        if number:
            marks.insert(0, (capture.rise_start, spec.output_levels[number - 1]))
        for at, level in marks:
            got = float(np.interp(at, time, vout))
            if abs(got - level * spec.vdd) > SETTLED * spec.vdd:
                raise MeasureError(f"output at {got:.4g} V, not settled to {level * spec.vdd:g} V, at {at * 1e12:.4g} ps")

    delay, transition, needed, settle = {}, {}, np.inf, 0.0
    charges = {(spec.clock, "rise"): [], (spec.clock, "fall"): [], (spec.data, "rise"): [], (spec.data, "fall"): []}
    for number in range(1, len(wave.captures)):
        capture, end = wave.captures[number], wave.end_of(number)
        which = output_edge(spec, number)
        direction = 1 if which == "rise" else -1

        # Delay and slew of the output
        in_level = spec.vdd * spec.threshold("input_threshold_pct_rise") / 100
        out_pct = spec.threshold(f"output_threshold_pct_{which}")
        at_clock = measure.crossing(time, vclock, in_level, 1, capture.rise_start, capture.rise_end, "clock rise")
        at_out = measure.crossing(time, vout, spec.vdd * out_pct / 100, direction, capture.rise_start, end, f"output {which} at {out_pct:g}%")
        value = at_out - at_clock
        lower = spec.threshold(f"slew_lower_threshold_pct_{which}")
        upper = spec.threshold(f"slew_upper_threshold_pct_{which}")
        swing = measure.slew(time, vout, spec.vdd, lower, upper, direction, capture.rise_start, end, spec.slew_derate)

        # Check the time points around each output crossing, as the arc runs do
        ends = measure.slew_crossings(time, vout, spec.vdd, lower, upper, direction, capture.rise_start, end)
        for at, figure in ((at_out, max(abs(value), swing)), (ends[0], swing), (ends[1], swing)):
            index = min(max(int(np.searchsorted(time, at)), 1), len(time) - 1)
            if time[index] - time[index - 1] > SPACING * max(abs(figure), 2e-12):
                needed = min(needed, SPACING * max(abs(figure), 2e-12) * 1e12)

        # Note when the output stays within its settling band for good
        rail = spec.vdd if which == "rise" else 0.0
        inside = (time >= capture.rise_start) & (time <= capture.fall_start)
        away = np.flatnonzero(inside & (np.abs(vout - rail) > SETTLED * spec.vdd))
        last = time[min(away[-1] + 1, len(time) - 1)] if len(away) else capture.rise_start
        settle = max(settle, last * 1e12 - (capture.rise_start * 1e12 + wave.middle))
        delay[which] = value * 1e12
        transition[which] = swing * 1e12

        # Take the charge of both clock edges and of the data edge ahead of the capture
        current = vectors["clock_current"]
        charges[(spec.clock, "rise")].append(charge_capacitance(spec, time, vclock, current, 1, capture.rise_start, capture.rise_end, "clock"))
        charges[(spec.clock, "fall")].append(charge_capacitance(spec, time, vclock, current, -1, capture.fall_start, capture.fall_end, "clock"))
        if capture.data_start is not None:
            sign = 1 if spec.data_levels[number] > spec.data_levels[number - 1] else -1
            charges[(spec.data, "rise" if sign > 0 else "fall")].append(
                charge_capacitance(spec, time, vdata, vectors["data_current"], sign, capture.data_start, capture.data_end, "data"))

    if set(delay) != {"rise", "fall"}:
        raise RunError(f"{spec.key}: the measured captures give {spec.output} edges {', '.join(delay)}, not a rise and a fall")
    missing = [f"{pin} {name}" for (pin, name), values in charges.items() if not values]
    if missing:
        raise RunError(f"{spec.key}: no edge of {', '.join(missing)} in the measured captures")

    # Keep the larger charge where a pin switches the same way at both captures
    capacitance = {pin: {} for pin in (spec.clock, spec.data)}
    for (pin, name), values in charges.items():
        capacitance[pin][name] = max(values)
    return PointResult(slew, load, delay, transition, capacitance, 0, settle, min(transition.values())), needed


# Runner


class ClockedRunner(arcrun.ArcRunner):
    """Runs clocked points, and the arc points of any other spec, in one libngspice instance."""

    reach = None  # ps of the guessed settling after the clock's 50% crossing, which the breakpoints cover

    def deck(self, spec, subckt_path, slew, load):
        if not isinstance(spec, ClockedSpec):
            return super().deck(spec, subckt_path, slew, load)
        return render(spec, subckt_path, slew, load)

    def sources(self, spec, wave):
        """(name, times, levels) of every source of the run."""
        names = [name for name, _, _ in clock_sources(spec, len(wave.pulses))]
        return [(name, *pulse) for name, pulse in zip(names, wave.pulses)] + [("vdata", wave.data_times, wave.data_levels)]

    def transient(self, spec, load, wave, maximum):
        if not isinstance(spec, ClockedSpec):
            return super().transient(spec, load, wave, maximum)
        self.engine.command(f"alter @cload[capacitance] = {load * 1e-15:.9g}")
        for name, times, levels in self.sources(spec, wave):
            command = f"alter @{name}[pwl] = [ {pwl_text(times, levels)} ]"
            if len(command) > COMMAND_LIMIT:
                raise RunError(f"{spec.key}: the PWL of {name} takes {len(command)} characters, more than ngspice reads in a command")
            self.engine.command(command)
        self.check_sources(spec, load, wave)

        # Hold the step near each measured output edge with breakpoints, and let the rest take up to IDLE_STEP. Where that
        # is not four times the step, the breakpoints cost more time points than they save, and the run takes the step
        # throughout with the breakpoints past its end.
        idle = IDLE_STEP
        dense = idle >= 4 * maximum
        spans = dense_spans(wave, self.reach) if dense else []
        if len(spans) > DENSE_SOURCES:
            raise RunError(f"{spec.key}: {len(spans)} measured captures, and the deck has {DENSE_SOURCES} breakpoint sources")
        spans += [(2 * wave.stop, 2 * wave.stop)] * (DENSE_SOURCES - len(spans))

        # A pulse corner a rounding error from a PWL corner of an input stops ngspice with "Timestep too small" whatever
        # the step (a setup trial of DFFHQNx1_ASAP7_75t_R at tt, 6e-18 s apart), so such a run is made again with the
        # pulses moved by a share of their gap
        for shift in BREAKPOINT_SHIFTS:
            for number, (start, end) in enumerate(spans, 1):
                wanted = pulse_values(start + shift * maximum / 0.4 * 1e-12, end, maximum)
                self.engine.command(f"alter @vdense{number}[pulse] = [ {' '.join(f'{value:.9g}' for value in wanted)} ]")
                got = self.engine.values(f"@vdense{number}[pulse]")
                if len(got) != len(wanted) or not np.allclose(got, wanted, rtol=1e-6, atol=1e-18):
                    raise RunError(f"vdense{number} read back as {got}, not {wanted}")
            try:
                self.tran_tries(spec, wave.stop, idle if dense else maximum)
                return
            except RunError as error:
                if "Timestep too small" not in str(error) or not dense or shift == BREAKPOINT_SHIFTS[-1]:
                    raise

    def check_sources(self, spec, load, wave):
        got = self.engine.value("@cload[capacitance]")
        if not math.isclose(got, load * 1e-15, rel_tol=1e-6):
            raise RunError(f"load read back as {got:g} F, not {load:g} fF")
        for source, times, levels in self.sources(spec, wave):
            pwl = self.engine.values(f"@{source}[pwl]")
            wanted = [value for pair in zip(times, levels) for value in pair]
            if len(pwl) != len(wanted) or not np.allclose(pwl, wanted, rtol=1e-6, atol=1e-18):
                raise RunError(f"{source} read back as {pwl}, not {wanted}")

    def vectors(self, spec):
        names = {"time": "time", "clock": spec.clock.lower(), "data": spec.data.lower(), "output": spec.output.lower(),
                 "clock_current": "vclock1#branch", "data_current": "vdata#branch"}
        return {key: self.engine.vector(name) for key, name in names.items()}

    def run(self, spec, slew, load, guess=None):
        """Measure both output edges at one clock slew and load, again where the window or the step falls short."""
        if not isinstance(spec, ClockedSpec):
            return super().run(spec, slew, load, guess)
        self.load(spec, slew, load)
        unwindowed = clocked_waves(spec, slew, 0.0)
        window, maximum = generous(load)
        if guess is not None:
            maximum = guess.step()
            if guess.settle is not None:
                window = guess.window(unwindowed.span, unwindowed.middle)

        reach = 1.3 * guess.settle if guess is not None and guess.settle is not None else None

        # Cover the guessed settling with breakpoints, and the whole window in a run made again for its step
        def attempt(window, step):
            wave = clocked_waves(spec, slew, window)
            self.reach = reach if step == maximum else None
            self.transient(spec, load, wave, step)
            return measure_run(spec, slew, load, wave, self.vectors(spec))
        return arcrun.measured(f"{spec.key} at {slew:g} ps, {load:g} fF", window, maximum, attempt)


# Worker processes

_runner = None


def _start(root):
    global _runner
    # Refuse a process that holds the arc runner, since libngspice keeps global state and one process takes one
    # instance; the clocked runner serves the arc runs of the process as well
    if arcrun._runner is not None:
        raise RunError("this process already holds the arc runner's libngspice")
    _runner = arcrun._runner = ClockedRunner(*arcrun.worker_folder(root, "w"))


def runner():
    if _runner is None:
        raise RunError("no clocked ngspice worker has started in this process")
    return _runner


def pool(workers, root="build/work"):
    return arcrun.pool(workers, root, _start)


def run_points(spec, points):
    """Run a list of (slew, load) points of one cell and corner in this worker, in order."""
    worker = runner()
    start = worker.engine.runs
    results = [worker.run(spec, slew, load) for slew, load in points]
    return results, worker.engine.runs - start
