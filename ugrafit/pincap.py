# Pin capacitance by delay matching

import dataclasses
import math
import statistics

import numpy as np

from . import edge, kit, logic, measure
from .errors import MeasureError, TableError
from .spice import arcrun
from .spice.arcrun import DECKS, SETTLED, RunError
from .spice.engine import SpiceError

DRIVER = "INVx1_ASAP7_75t"
# ps, the input transition of the design's constraints, on the driver's input
SLEW = 20.0
# fF on the output of the cell whose pin is the load
LOAD = 2.0
# fF, the capacitors of the driver's delay curve, 1.25 apart in log from under the least pin to over the largest
CURVE = tuple(round(0.05 * 1.25 ** number, 6) for number in range(24))
# ps after each driver edge, and the largest time step of a first run
WINDOW = 100.0
# Steps of 0.4 ps moved the driver delays by at most 0.009 ps from steps of 0.05 ps (179 runs of five cells at ss and
# ff and their curves, a probe not kept), or 0.0015 fF of a matched capacitance. A run whose time points around the
# driver's crossing lie further apart than this share of its output slew is made again with a finer step.
STEP = 0.4
SPACING = 0.1
# Driver cycles of a run, the last one measured. A flip-flop takes one cycle first to set its state to the held data.
CYCLES = {False: 1, True: 2}
LEAD = 5.0


@dataclasses.dataclass(frozen=True)
class PinRun:
    """One run of the driver: into a pin of a cell with its other inputs held, or into a capacitor."""
    key: str
    corner: str
    models: str
    osdi: str
    vdd: float
    temperature: float
    thresholds: tuple
    driver: tuple            # (name, ports, text) of the driving inverter
    cell: tuple | None       # (name, ports, text) of the loaded cell, None for a capacitor
    pin: str
    levels: tuple            # (pin, level) of the held inputs
    output: str
    capacitor: float | None  # fF
    cycles: int

    def threshold(self, name):
        return dict(self.thresholds)[name]


@dataclasses.dataclass(frozen=True)
class DriverDelays:
    rise: float       # driver output rising, charging the load (ps)
    fall: float       # driver output falling (ps)


def driver_of(setup):
    """The inverter of the cell's own flavour, which the same netlist file holds."""
    name = f"{DRIVER}_{setup.cell.name.rsplit('_', 1)[1]}"
    return kit.extract_cell(kit.netlist_path(setup.cell), name)


def base_run(setup, key, driver, **fields):
    thresholds = tuple((name, float(setup.header.thresholds[name])) for name in kit.THRESHOLDS)
    corner = setup.corner
    return PinRun(key, corner.name, str(corner.models), str(corner.osdi), corner.vdd, corner.temperature, thresholds,
                  (driver.name, tuple(driver.ports), driver.text), **fields)


def held_states(setup):
    """{pin: [levels of the other inputs, one entry per side state]} of a cell's input pins."""
    if setup.cell.state is None:
        states = {}
        for spec in setup.specs:
            states.setdefault(spec.input, []).append(tuple(spec.levels))
        return states

    # A flip-flop's data pin switches with the clock at either level, and its clock with the data at either level
    (spec,) = setup.specs
    return {spec.clock: [((spec.data, 0),), ((spec.data, 1),)], spec.data: [((spec.clock, 0),), ((spec.clock, 1),)]}


def pin_runs(setup):
    """Every run of a cell and corner's pins: one for each pin and side state."""
    driver = driver_of(setup)
    output = logic.parse_function(setup.cell.function)[0]
    cell = (setup.subckt.name, tuple(setup.subckt.ports), setup.subckt.text)
    runs = []
    for pin, states in held_states(setup).items():
        for levels in states:
            state = "".join(f"{name}{level}" for name, level in levels) or "-"
            runs.append(base_run(setup, f"{setup.cell.name}/{setup.corner.name}/{pin}/{state}", driver, cell=cell, pin=pin,
                                 levels=levels, output=output, capacitor=None, cycles=CYCLES[setup.cell.state is not None]))
    return runs


def curve_runs(setup):
    """The driver of the cell's flavour into each capacitor of the curve, at the cell's corner."""
    driver = driver_of(setup)
    return [base_run(setup, f"{driver.name}/{setup.corner.name}/capacitor/{load:g}", driver, cell=None, pin="", levels=(),
                     output="", capacitor=load, cycles=1) for load in CURVE]


# Deck

# The load stands ahead of the driver in the deck. With the driver first, ngspice 45 with KLU stopped at its first step
# ("Timestep too small" on the driver's drain node) on INVx1 driving INVx1_ASAP7_75t_R and NOR2xp33_ASAP7_75t_L B at tt,
# whatever the time step, node names or integration method, and ran with its own sparse solver (a probe, not kept).

def driver_wave(run, window):
    """PWL (time ps, volts) of the driver's input, which falls and rises once a cycle, and the start of each edge."""
    shape = edge.load_edge()
    rise = (run.threshold("slew_lower_threshold_pct_rise"), run.threshold("slew_upper_threshold_pct_rise"))
    fall = (100 - run.threshold("slew_upper_threshold_pct_fall"), 100 - run.threshold("slew_lower_threshold_pct_fall"))
    points, starts, now = [(0.0, run.vdd)], [], LEAD
    for _ in range(run.cycles):
        for first, last, thresholds in ((run.vdd, 0.0, fall), (0.0, run.vdd, rise)):
            starts.append(now)
            points += shape.points(now, SLEW, first, last, *thresholds)
            now = points[-1][0] + window
    return points, starts, now


def deck_text(run, subckts, window):
    points, starts, stop = driver_wave(run, window)
    nets = {"VDD": "vdd", "VSS": "vss"}
    driver_name, driver_ports, _ = run.driver
    ports = " ".join({"A": "drive", "Y": "driven"}.get(port, nets.get(port, port)) for port in driver_ports)
    if run.cell is None:
        lines = [f"cpin driven 0 {run.capacitor:.6g}f"]
        load = f"a {run.capacitor:g} fF capacitor"
    else:
        name, cell_ports, _ = run.cell
        held = dict(run.levels)
        connected = []
        for port in cell_ports:
            if port == run.pin:
                connected.append("driven")
            elif port in held:
                connected.append(f"held_{port}")
            elif port == run.output:
                connected.append("out")
            else:
                connected.append(nets.get(port, port))
        lines = [f"vheld_{port} held_{port} 0 {level * run.vdd:g}" for port, level in run.levels]
        lines += [f"xload {' '.join(connected)} {name}", f"cout out 0 {LOAD:g}f"]
        load = f"{name} pin {run.pin}"
    text = (DECKS / "pincap.sp").read_text().format(
        driver=driver_name, load=load, corner=run.corner, models=run.models, subckts=subckts, temperature=run.temperature,
        vdd=run.vdd, ports=ports, slew=f"{SLEW:g}", cycles=run.cycles,
        ramp=" ".join(f"{moment * 1e-12:.6g} {level:g}" for moment, level in points), load_lines="\n".join(lines))
    return text, starts, stop


# Measurement

def measure_run(run, time, drive, out, starts, stop):
    """(DriverDelays of the last cycle, the largest step its crossings allow in ps)."""
    vdd = run.vdd
    edges = {"rise": (starts[-2] * 1e-12, starts[-1] * 1e-12), "fall": (starts[-1] * 1e-12, stop * 1e-12)}
    found, needed = {}, math.inf
    for name, (start, end) in edges.items():
        direction = 1 if name == "rise" else -1
        rail = 0.0 if name == "rise" else vdd
        level = float(np.interp(start, time, out))
        if abs(level - rail) > SETTLED * vdd:
            raise MeasureError(f"driver output at {level:.4g} V, not settled to {rail:g} V, at {start * 1e12:.4g} ps")
        final = float(np.interp(end, time, out))
        if abs(final - (vdd - rail)) > SETTLED * vdd:
            raise MeasureError(f"driver output at {final:.4g} V, not settled to {vdd - rail:g} V, at {end * 1e12:.4g} ps")
        in_pct = run.threshold(f"input_threshold_pct_{'fall' if name == 'rise' else 'rise'}")
        out_pct = run.threshold(f"output_threshold_pct_{name}")
        value = measure.delay(time, drive, out, vdd, in_pct, out_pct, -direction, direction, start, end)
        lower = run.threshold(f"slew_lower_threshold_pct_{name}")
        upper = run.threshold(f"slew_upper_threshold_pct_{name}")
        swing = measure.slew(time, out, vdd, lower, upper, direction, start, end, 1.0)

        # Check the time points around the driver's crossing
        at = measure.crossing(time, out, vdd * out_pct / 100, direction, start, end, f"driver output {name}")
        index = min(max(int(np.searchsorted(time, at)), 1), len(time) - 1)
        allowed = SPACING * max(swing, 2e-12)
        if time[index] - time[index - 1] > allowed:
            needed = min(needed, allowed * 1e12)
        found[name] = value * 1e12
    return DriverDelays(found["rise"], found["fall"]), needed


def settled(what, attempt):
    """The delays of attempt(window, step), run again with a longer window where the driver has not settled or crossed
    and with a finer step where its crossings are too coarse, each at most as often as an arc run."""
    window, step = WINDOW, STEP
    retries, refinements = 0, 0
    while True:
        try:
            result, needed = attempt(window, step)
        except MeasureError as error:
            if retries >= arcrun.RETRIES:
                raise RunError(f"{what}: {error}") from error
            retries += 1
            window = 3 * window + 40.0
            continue
        if needed >= step:
            return result
        if refinements >= arcrun.STEP_REFINEMENTS:
            raise RunError(f"{what}: time points still too far apart at a crossing")
        refinements += 1
        step = 0.8 * needed


def simulate(run):
    """Run one driver deck in this worker: a plain record with the delays, the transients and any failure."""
    worker = arcrun.runner()
    engine = worker.engine
    begun = engine.runs
    record = {"key": run.key, "delays": None, "runs": 0, "failure": ""}

    # The arc runner keeps its circuit between points, so make it load its own deck again
    worker.loaded = None
    subckts = worker.folder / "pincap_subckts.sp"
    parts = {part[0]: part[2] for part in (run.driver, run.cell) if part is not None}
    subckts.write_text("\n".join(parts.values()) + "\n")

    def attempt(window, step):
        text, starts, stop = deck_text(run, subckts, window)
        engine.load(text)
        worker.tran_tries(run, stop * 1e-12, step)
        return measure_run(run, engine.vector("time"), engine.vector("drive"), engine.vector("driven"), starts, stop)
    try:
        engine.load_osdi(run.osdi)
        result = settled(run.key, attempt)
        record["delays"] = {"rise": result.rise, "fall": result.fall}
    except (RunError, SpiceError) as error:
        record["failure"] = str(error)
    record["runs"] = engine.runs - begun
    return record


# Matching

def matched(curve, delay, edge_name, what):
    """The capacitance in fF that gives the driver delay on one edge, by linear interpolation of its delay curve."""
    loads = [load for load, _ in curve]
    values = [delays[edge_name] for _, delays in curve]
    if len(curve) < 2 or any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise TableError(f"{what}: the driver's delay curve needs two or more capacitors in rising order")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{what}: the driver's {edge_name} delay does not rise with every capacitor of its curve")
    if not values[0] <= delay <= values[-1]:
        raise TableError(f"{what}: driver {edge_name} delay {delay:.4g} ps lies outside its curve, {values[0]:.4g} to "
                         f"{values[-1]:.4g} ps ({loads[0]:g} to {loads[-1]:g} fF)")
    return float(np.interp(delay, values, loads))


def capacitances(setup, records):
    """{pin: (rise, fall)} in fF of one cell and corner, each the median over the pin's side states, and its report rows.

    records holds the records of the pin runs and of the driver's curve by key. A failed run, or a delay off the
    curve, fails the cell with TableError.
    """
    points = []
    for run in curve_runs(setup):
        record = records.get(run.key)
        if record is None or record["failure"]:
            raise TableError(f"driver curve run {run.key} failed: {record['failure'] if record else 'not run'}")
        points.append((run.capacitor, record["delays"]))
    found, rows = {}, []
    for run in pin_runs(setup):
        record = records.get(run.key)
        if record is None or record["failure"]:
            raise TableError(f"pin run {run.key} failed: {record['failure'] if record else 'not run'}")
        delays = record["delays"]
        rise = matched(points, delays["rise"], "rise", run.key)
        fall = matched(points, delays["fall"], "fall", run.key)
        found.setdefault(run.pin, []).append((rise, fall))
        rows.append({"cell": setup.cell.name, "corner": setup.corner.name, "pin": run.pin, "state": run.key.rsplit("/", 1)[1],
                     "capacitor_ff": "", "driver_rise_ps": round(delays["rise"], 4), "driver_fall_ps": round(delays["fall"], 4),
                     "rise_ff": round(rise, 6), "fall_ff": round(fall, 6), "transients": record["runs"]})
    return {pin: (statistics.median(rise for rise, _ in pairs), statistics.median(fall for _, fall in pairs))
            for pin, pairs in found.items()}, rows


def curve_rows(setup, records):
    rows = []
    for run in curve_runs(setup):
        record = records.get(run.key, {})
        delays = record.get("delays") or {}
        rows.append({"cell": run.driver[0], "corner": run.corner, "pin": "-", "state": "capacitor", "capacitor_ff": run.capacitor,
                     "driver_rise_ps": round(delays["rise"], 4) if delays else "", "driver_fall_ps": round(delays["fall"], 4) if delays else "",
                     "rise_ff": "", "fall_ff": "", "transients": record.get("runs", 0)})
    return rows


COLUMNS = ("cell", "corner", "pin", "state", "capacitor_ff", "driver_rise_ps", "driver_fall_ps", "rise_ff", "fall_ff", "transients")


def run_all(setups, imap, log=print):
    """Records by key of every pin run and curve run of the cells and corners, run through imap."""
    runs, seen = [], set()
    for setup in setups:
        for run in curve_runs(setup) + pin_runs(setup):
            if run.key not in seen:
                seen.add(run.key)
                runs.append(run)

    # Run the flip-flops first, whose netlists with parasitics take the longest
    runs.sort(key=lambda run: -run.cycles)
    log(f"pin capacitance: {len(runs)} driver runs, {sum(1 for run in runs if run.cell is None)} of them into capacitors")
    records = {}
    for record in imap(simulate, runs):
        records[record["key"]] = record
        if record["failure"]:
            log(f"pin capacitance {record['key']}: FAILED: {record['failure']}")
    log(f"pin capacitance: {sum(record['runs'] for record in records.values())} transients, "
        f"{sum(1 for record in records.values() if record['failure'])} failed")
    return records
