# Arc runs in ngspice

import dataclasses
import hashlib
import math
import multiprocessing
import os
from pathlib import Path

import numpy as np

from .. import edge, measure, staging
from ..errors import MeasureError, UgrafitError
from .engine import Engine, SpiceError

DECKS = Path(__file__).parent / "decks"
RETRIES = 2
STEP_REFINEMENTS = 2
SPACING = 0.02
SETTLED = 0.005
EDGES = ("rise", "fall")


class RunError(UgrafitError):
    pass


@dataclasses.dataclass(frozen=True)
class ArcSpec:
    cell: str
    corner: str
    models: str
    osdi: str
    vdd: float
    temperature: float
    subckt_name: str
    subckt_text: str
    ports: tuple
    input: str
    output: str
    levels: tuple
    sense: str
    thresholds: tuple
    slew_derate: float

    @property
    def state(self):
        return "".join(f"{pin}{level}" for pin, level in self.levels) or "-"

    @property
    def key(self):
        return f"{self.cell}/{self.corner}/{self.input}/{self.state}"

    def threshold(self, name):
        return dict(self.thresholds)[name]


@dataclasses.dataclass
class PointResult:
    slew: float
    load: float
    delay: dict
    transition: dict
    capacitance: dict
    runs: int
    settle: float = 0.0
    least_slew: float = 0.0

    def figure(self, kind, edge):
        return (self.delay if kind == "delay" else self.transition)[edge]


@dataclasses.dataclass(frozen=True)
class Guess:
    """What a point is expected to need, in ps: the lesser output slew of its two edges, which the spacing rule binds
    at the slew thresholds, and the time from an input edge's crossing of half its swing to the output settled within its band.
    A guess of the slew alone (settle None) leaves the window to the runner."""
    least_slew: float
    settle: float | None

    def window(self, span, middle=None):
        """Time after the end of each input edge of span ps, which crosses half its swing middle ps after its start."""
        middle = 0.5 * span if middle is None else middle
        return 10.0 + max(1.3 * self.settle - (span - middle), 0.0)

    def step(self):
        """Largest time step, 80% of what the spacing rule allows for the expected figures."""
        return 0.8 * SPACING * max(self.least_slew, 2.0)


def deck_template():
    return (DECKS / "arc.sp").read_text()


def deck_hash(extra=()):
    digest = hashlib.sha256()
    for path in sorted([*DECKS.glob("*.sp"), edge.EDGE_FILE]):
        digest.update(path.read_bytes())
    for text in extra:
        digest.update(text.encode())
    return digest.hexdigest()


@dataclasses.dataclass(frozen=True)
class InputWave:
    """PWL of one rise and one fall of the switching input, times in s, and the marks that the measurement uses."""

    times: tuple
    levels: tuple
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    stop: float
    span: float  # ps, the longer of the two edges
    middle: float  # ps from the start of an edge to its crossing of half the swing


def input_wave(spec, slew, window, shape=None):
    """The input of one run: a rise and a fall of the library's input edge at slew, each followed by window ps."""
    shape = shape or edge.load_edge()
    lead = 2.0
    rise = shape.points(lead, slew, 0.0, spec.vdd, spec.threshold("slew_lower_threshold_pct_rise"),
                        spec.threshold("slew_upper_threshold_pct_rise"), spec.slew_derate)
    turn = rise[-1][0] + window
    fall = shape.points(turn, slew, spec.vdd, 0.0, 100 - spec.threshold("slew_upper_threshold_pct_fall"),
                        100 - spec.threshold("slew_lower_threshold_pct_fall"), spec.slew_derate)
    points = [(0.0, 0.0)] + rise + fall
    stop = fall[-1][0] + window
    middle = shape.time_at(0.5) * shape.scale(slew, spec.threshold("slew_lower_threshold_pct_rise"),
                                              spec.threshold("slew_upper_threshold_pct_rise"), spec.slew_derate)
    return InputWave(tuple(time * 1e-12 for time, _ in points), tuple(level for _, level in points), lead * 1e-12, rise[-1][0] * 1e-12,
                     turn * 1e-12, fall[-1][0] * 1e-12, stop * 1e-12, max(rise[-1][0] - lead, fall[-1][0] - turn), middle)


def render(spec, subckt_path, slew, load):
    sides = "\n".join(f"vside_{pin} {pin} 0 {level * spec.vdd:g}" for pin, level in spec.levels) or "* none"
    nets = {"VDD": "vdd", "VSS": "vss"}
    ports = " ".join(nets.get(port, port) for port in spec.ports)
    wave = input_wave(spec, slew, 100.0)
    ramp = " ".join(f"{time:.6g} {level:g}" for time, level in zip(wave.times, wave.levels))
    return deck_template().format(cell=spec.subckt_name, input=spec.input, output=spec.output, state=spec.state, corner=spec.corner,
                                  models=spec.models, subckt=subckt_path, temperature=spec.temperature, vdd=spec.vdd,
                                  sides=sides, ramp=ramp, ports=ports, load=f"{load:.6g}")


def output_direction(spec, input_edge):
    rising = input_edge == "rise"
    if spec.sense == "negative_unate":
        rising = not rising
    return "rise" if rising else "fall"


class ArcRunner:
    """Runs the points of one arc and side state in one libngspice instance."""

    def __init__(self, folder, log=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.engine = Engine(log=log)
        self.loaded = None

    def load(self, spec, slew, load):
        if self.loaded == spec.key:
            return
        self.engine.load_osdi(spec.osdi)
        subckt = self.folder / f"{spec.subckt_name}.sp"
        subckt.write_text(spec.subckt_text)
        self.engine.load(self.deck(spec, subckt, slew, load))
        self.loaded = spec.key

    def deck(self, spec, subckt_path, slew, load):
        return render(spec, subckt_path, slew, load)

    def transient(self, spec, load, wave, maximum):
        pwl = " ".join(f"{time:.9g} {level:.9g}" for time, level in zip(wave.times, wave.levels))
        self.engine.command(f"alter @cload[capacitance] = {load * 1e-15:.9g}")
        self.engine.command(f"alter @vin[pwl] = [ {pwl} ]")
        self.check_readback(load, wave.times, wave.levels)
        self.tran_tries(spec, wave.stop, maximum)

    def tran_tries(self, spec, stop, maximum):
        """One transient to stop s with a largest step of maximum ps, tried again where it stalls."""
        # ngspice can stall on its last step when the stop time falls a rounding error past a multiple of
        # the largest step, and some largest steps stall it early in the run (BUFx2_ASAP7_75t_R at tt with
        # 0.29779 ps within 20 fs, and with 0.032 ps after 29181 time points). A stalled run is made once more with
        # the stop a little later and a step 10% smaller, which the spacing rule allows as well, and then with a
        # step 20% smaller.
        tries = ((stop, maximum), (stop * 1.003 + maximum * 0.37e-12, 0.9 * maximum), (stop, 0.8 * maximum))
        for number, (end, step) in enumerate(tries):
            try:
                self.engine.tran(step * 1e-12, end, step * 1e-12)
                return
            except SpiceError as error:
                if "Timestep too small" not in str(error) or number == len(tries) - 1:
                    raise RunError(f"{spec.key}: {error}") from error

    def run(self, spec, slew, load, guess=None):
        """Measure one point in one transient where the guess holds, and again where it does not.

        The window after each input edge and the largest time step come from the guess. A point without one
        starts from a generous window and a coarse step. A run whose output has not settled or crossed within
        the window is made again with a longer one, and a run whose time points lie further apart at a crossing
        than the spacing rule allows is made again with the step that the measured figures ask for, the same
        step that a correct guess gives. Every transient is counted in the result.
        """
        self.load(spec, slew, load)
        unwindowed = input_wave(spec, slew, 0.0)
        # Take a window and a step that scale with the load where there is no guess. At tt the pairs without a prior
        # settled within 52 ps per fF (load + 1 fF) after a 1 ps edge and drove at least 0.76 ps of slew per fF.
        if guess is None or guess.settle is None:
            window = 60.0 * (load + 1.0)
        else:
            window = guess.window(unwindowed.span, unwindowed.middle)
        maximum = (guess or Guess(0.7 * (load + 1.0), None)).step()

        def attempt(window, step):
            wave = input_wave(spec, slew, window)
            self.transient(spec, load, wave, step)
            return self.measure(spec, slew, load, wave)
        return measured(f"{spec.key} at {slew:g} ps, {load:g} fF", window, maximum, attempt)

    def check_readback(self, load, times, levels):
        got = self.engine.value("@cload[capacitance]")
        if not math.isclose(got, load * 1e-15, rel_tol=1e-6):
            raise RunError(f"load read back as {got:g} F, not {load:g} fF")
        pwl = self.engine.values("@vin[pwl]")
        wanted = [value for pair in zip(times, levels) for value in pair]
        if len(pwl) != len(wanted) or not np.allclose(pwl, wanted, rtol=1e-6, atol=1e-18):
            raise RunError(f"input ramp read back as {pwl}, not {wanted}")

    def measure(self, spec, slew, load, wave):
        """(the point's figures, the largest time step that its crossings allow)."""
        time = self.engine.vector("time")
        vin = self.engine.vector(spec.input.lower())
        vout = self.engine.vector(spec.output.lower())
        current = self.engine.vector("vin#branch")
        windows = {"rise": (wave.rise_start, wave.fall_start), "fall": (wave.fall_start, min(wave.stop, time[-1]))}
        delay, transition, capacitance = {}, {}, {}
        needed, settle = np.inf, 0.0

        # check that the output has settled before each input edge
        for at, rail in ((wave.rise_start, output_direction(spec, "rise") == "fall"), (wave.fall_start, output_direction(spec, "rise") == "rise")):
            level = float(np.interp(at, time, vout))
            if abs(level - rail * spec.vdd) > SETTLED * spec.vdd:
                raise MeasureError(f"output at {level:.4g} V, not settled to {rail * spec.vdd:g} V, at {at * 1e12:.4g} ps")
        for input_edge, (start, end) in windows.items():
            edge = output_direction(spec, input_edge)
            direction = 1 if edge == "rise" else -1
            in_pct = spec.threshold(f"input_threshold_pct_{input_edge}")
            out_pct = spec.threshold(f"output_threshold_pct_{edge}")
            value = measure.delay(time, vin, vout, spec.vdd, in_pct, out_pct, 1 if input_edge == "rise" else -1, direction, start, end)
            lower = spec.threshold(f"slew_lower_threshold_pct_{edge}")
            upper = spec.threshold(f"slew_upper_threshold_pct_{edge}")
            swing = measure.slew(time, vout, spec.vdd, lower, upper, direction, start, end, spec.slew_derate)

            # check the time points around each output crossing; a delay near zero is judged on the output
            # edge's own length, since the interpolation error of a crossing scales with the edge and not the delay
            at_out = measure.crossing(time, vout, spec.vdd * out_pct / 100, direction, start, end, f"output {edge} at {out_pct:g}%")
            ends = measure.slew_crossings(time, vout, spec.vdd, lower, upper, direction, start, end)
            for at, figure in ((at_out, max(abs(value), swing)), (ends[0], swing), (ends[1], swing)):
                index = min(max(int(np.searchsorted(time, at)), 1), len(time) - 1)
                if time[index] - time[index - 1] > SPACING * max(abs(figure), 2e-12):
                    needed = min(needed, SPACING * max(abs(figure), 2e-12) * 1e12)

            # note when the output stays within its settling band for good
            rail = spec.vdd if edge == "rise" else 0.0
            inside = (time >= start) & (time <= end)
            away = np.flatnonzero(inside & (np.abs(vout - rail) > SETTLED * spec.vdd))
            last = time[min(away[-1] + 1, len(time) - 1)] if len(away) else start
            settle = max(settle, last * 1e12 - (start * 1e12 + wave.middle))
            delay[edge] = value * 1e12
            transition[edge] = swing * 1e12
            # Record the charge between the input's slew thresholds over the swing between them, the pin capacitance
            # of direct mode; the compact library matches each pin on a driver's delay instead (ugrafit/pincap.py)
            low = spec.vdd * spec.threshold(f"slew_lower_threshold_pct_{input_edge}") / 100
            high = spec.vdd * spec.threshold(f"slew_upper_threshold_pct_{input_edge}") / 100
            sign = 1 if input_edge == "rise" else -1
            first, last = (low, high) if input_edge == "rise" else (high, low)
            edge_end = wave.rise_end if input_edge == "rise" else wave.fall_end
            begin = measure.crossing(time, vin, first, sign, start, edge_end, f"input {input_edge} at its first slew threshold")
            finish = measure.crossing(time, vin, last, sign, start, edge_end, f"input {input_edge} at its last slew threshold")
            capacitance[input_edge] = measure.pin_capacitance(time, current, high - low, begin, finish) * 1e15
        return PointResult(slew, load, delay, transition, capacitance, 0, settle, min(transition.values())), needed


def measured(what, window, step, attempt):
    """The result of attempt(window, step), run again with a longer window where the output has not settled or crossed
    and with a finer step where its crossings are too coarse, each at most a set number of times; every run counted."""
    runs, retries, refinements = 0, 0, 0
    while True:
        runs += 1
        try:
            result, needed = attempt(window, step)
        except MeasureError as error:
            if retries >= RETRIES:
                raise RunError(f"{what}: {error}") from error
            retries += 1
            window = 3 * window + 40.0
            continue
        if needed < step:
            if refinements >= STEP_REFINEMENTS:
                raise RunError(f"{what}: time points still too far apart at a crossing")
            refinements += 1
            step = min(Guess(result.least_slew, result.settle).step(), 0.8 * needed)
            continue
        result.runs = runs
        return result


# Worker processes

_runner = None


def worker_folder(root, prefix):
    """The run folder and ngspice log of this worker process, which takes one thread and the pool's signals."""
    staging.worker_signals()
    os.environ["OMP_NUM_THREADS"] = "1"
    identity = multiprocessing.current_process()._identity
    number = identity[0] if identity else 0
    folder = Path(root) / f"{prefix}{number}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder, open(folder / "ngspice.log", "a", buffering=1)


def _start(root):
    global _runner
    _runner = ArcRunner(*worker_folder(root, "w"))


def runner():
    if _runner is None:
        raise RunError("no ngspice worker has started in this process")
    return _runner


def pool(workers, root="build/work", start=None):
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("fork")
    return context.Pool(workers, initializer=start or _start, initargs=(str(root),))


def run_points(spec, points):
    """Run a list of (slew, load) points of one arc and side state in this worker, in order."""
    worker = runner()
    start = worker.engine.runs
    results = [worker.run(spec, slew, load) for slew, load in points]
    return results, worker.engine.runs - start
