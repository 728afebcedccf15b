# Pin capacitance by matching a driver and the pin's cell

import dataclasses
import math
import statistics

import numpy as np

from . import edge, kit, logic, measure
from .errors import MeasureError, TableError
from .spice import arcrun
from .spice.arcrun import DECKS, SETTLED, RunError
from .spice.engine import SpiceError

# Drivers of the match: (kind, driven pin, held inputs). INVx1 is a strong driver of the library. NOR2xp33 A with B at 0
# is its weakest: at 20 ps its tables gain the most delay per fF on the falling edge, and within 2% of the most
# (NAND2xp33) on the rising edge.
DRIVERS = (("INVx1", "A", ()), ("NOR2xp33", "A", (("B", 0),)))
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
    """One run of a driver: into a pin of a cell with its other inputs held, or into a capacitor."""
    key: str
    corner: str
    models: str
    osdi: str
    vdd: float
    temperature: float
    thresholds: tuple
    derate: float
    driver: tuple            # (name, ports, text) of the driving cell
    driven: str              # the driver's input pin
    held: tuple              # (pin, level) of the driver's other inputs
    cell: tuple | None       # (name, ports, text) of the loaded cell, None for a capacitor
    pin: str
    levels: tuple            # (pin, level) of the loaded cell's held inputs
    output: str
    capacitor: float | None  # fF
    cycles: int
    paired: bool             # whether the cell's output switches with the pin, so that the pair is timed
    sense: str = ""          # timing sense of the pin's arc in this side state, on a paired run

    def threshold(self, name):
        return dict(self.thresholds)[name]

    @property
    def kind(self):
        return self.driver[0].split("_ASAP7")[0]


@dataclasses.dataclass(frozen=True)
class DriverDelays:
    rise: float                     # driver output rising, charging the load (ps)
    fall: float                     # driver output falling (ps)
    rise_slew: float | None = None  # driver output transition (ps)
    fall_slew: float | None = None
    pair_rise: float | None = None  # driver input to the cell's output, the pin rising (ps)
    pair_fall: float | None = None


def drivers_of(setup):
    """(extracted cell, driven pin, held inputs) of each driver of the cell's own flavour, which its netlist file holds."""
    flavour = setup.cell.name.rsplit("_", 1)[1]
    return [(kit.extract_cell(kit.netlist_path(setup.cell), f"{kind}_ASAP7_75t_{flavour}"), driven, held)
            for kind, driven, held in DRIVERS]


def base_run(setup, key, driver, **fields):
    thresholds = tuple((name, float(setup.header.thresholds[name])) for name in kit.THRESHOLDS)
    corner = setup.corner
    extracted, driven, held = driver
    return PinRun(key, corner.name, str(corner.models), str(corner.osdi), corner.vdd, corner.temperature, thresholds,
                  float(setup.header.slew_derate), (extracted.name, tuple(extracted.ports), extracted.text), driven, tuple(held),
                  **fields)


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


def state_name(levels):
    return "".join(f"{name}{level}" for name, level in levels) or "-"


def pin_runs(setup):
    """Every run of a cell and corner's pins: one for each driver, pin and side state."""
    output = logic.parse_function(setup.cell.function)[0]
    cell = (setup.subckt.name, tuple(setup.subckt.ports), setup.subckt.text)
    clocked = setup.cell.state is not None
    senses = {(spec.input, tuple(spec.levels)): spec.sense for spec in setup.specs} if not clocked else {}
    runs = []
    for driver in drivers_of(setup):
        for pin, states in held_states(setup).items():
            for levels in states:
                key = f"{setup.cell.name}/{setup.corner.name}/{pin}/{state_name(levels)}/{driver[0].name}"
                runs.append(base_run(setup, key, driver, cell=cell, pin=pin, levels=levels, output=output, capacitor=None,
                                     cycles=CYCLES[clocked], paired=not clocked, sense=senses.get((pin, tuple(levels)), "")))
    return runs


def curve_runs(setup):
    """Each driver of the cell's flavour into each capacitor of the curve, at the cell's corner."""
    return [base_run(setup, f"{driver[0].name}/{setup.corner.name}/capacitor/{load:g}", driver, cell=None, pin="", levels=(),
                     output="", capacitor=load, cycles=1, paired=False) for driver in drivers_of(setup) for load in CURVE]


# Deck

# The load stands ahead of the driver in the deck. With the driver first, ngspice 45 with KLU stopped at its first step
# ("Timestep too small" on the driver's drain node) on INVx1 driving INVx1_ASAP7_75t_R and NOR2xp33_ASAP7_75t_L B at tt,
# whatever the time step, node names or integration method, and ran with its own sparse solver (a probe, not kept).
# The operating point of NOR2xp33 driving BUFx2_ASAP7_75t_R at tt and ff fails every gmin and source step, and the
# transient that ngspice then runs for it, with 10 us of 100 ns steps, did not end in 17 minutes, with KLU or without.
# That transient is cut to 1 ns, so the run fails at once, and is made again with the driver's output starting from
# 0 V as an initial condition, with which it converges. The initial condition is not used first, because with it KLU
# stops at the first time point of NOR2xp33 driving NOR2xp33_ASAP7_75t_R B at tt.
STARTS = ("", ".ic v(driven)=0")
UNSTARTED = ("Transient op failed", "initial timepoint")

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


def deck_text(run, subckts, window, start=STARTS[0]):
    points, starts, stop = driver_wave(run, window)
    nets = {"VDD": "vdd", "VSS": "vss"}
    driver_name, driver_ports, _ = run.driver
    tied = {pin: "vdd" if level else "vss" for pin, level in run.held}
    ports = " ".join({run.driven: "drive", "Y": "driven"}.get(port, tied.get(port, nets.get(port, port))) for port in driver_ports)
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
        vdd=run.vdd, ports=ports, slew=f"{SLEW:g}", cycles=run.cycles, start=start,
        ramp=" ".join(f"{moment * 1e-12:.6g} {level:g}" for moment, level in points), load_lines="\n".join(lines))
    return text, starts, stop


# Measurement

def measure_run(run, time, drive, out, starts, stop, cell_out=None):
    """(DriverDelays of the last cycle, the largest step its crossings allow in ps). A paired run also times the
    driver's input to the cell's output, cell_out."""
    vdd = run.vdd
    edges = {"rise": (starts[-2] * 1e-12, starts[-1] * 1e-12), "fall": (starts[-1] * 1e-12, stop * 1e-12)}
    found, needed = {}, math.inf
    if run.paired and cell_out is None:
        raise MeasureError(f"{run.key}: no waveform of the cell's output {run.output}")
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
        found[f"{name}_slew"] = swing / run.derate * 1e12
        if run.paired:
            found[f"pair_{name}"] = pair_delay(run, time, drive, cell_out, name, start, end) * 1e12

        # Check the time points around the driver's crossing
        at = measure.crossing(time, out, vdd * out_pct / 100, direction, start, end, f"driver output {name}")
        index = min(max(int(np.searchsorted(time, at)), 1), len(time) - 1)
        allowed = SPACING * max(swing, 2e-12)
        if time[index] - time[index - 1] > allowed:
            needed = min(needed, allowed * 1e12)
        found[name] = value * 1e12
    return DriverDelays(**found), needed


def output_edge(sense, name):
    """The cell's output edge for the pin's edge name, by the timing sense of its arc."""
    return name if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[name]


def pair_delay(run, time, drive, cell_out, name, start, end):
    """Delay in s from the driver's input to the cell's output on one edge of the pin, the output fully switched the
    way the arc's timing sense gives."""
    vdd = run.vdd
    edge_out = output_edge(run.sense, name)
    before, after = float(np.interp(start, time, cell_out)), float(np.interp(end, time, cell_out))
    if (after - before) * (1 if edge_out == "rise" else -1) < (1 - 2 * SETTLED) * vdd:
        raise MeasureError(f"cell output {run.output} goes from {before:.4g} V to {after:.4g} V with the pin's {name}, "
                           f"not a whole {edge_out} from one rail to the other")
    in_pct = run.threshold(f"input_threshold_pct_{'fall' if name == 'rise' else 'rise'}")
    out_pct = run.threshold(f"output_threshold_pct_{edge_out}")
    return measure.delay(time, drive, cell_out, vdd, in_pct, out_pct, -1 if name == "rise" else 1, 1 if edge_out == "rise" else -1,
                         start, end)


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

    def attempt(window, step, start):
        text, starts, stop = deck_text(run, subckts, window, start)
        engine.load(text)
        worker.tran_tries(run, stop * 1e-12, step)
        return measure_run(run, engine.vector("time"), engine.vector("drive"), engine.vector("driven"), starts, stop,
                           engine.vector("out") if run.paired else None)
    try:
        engine.load_osdi(run.osdi)
        for number, start in enumerate(STARTS):
            try:
                result = settled(run.key, lambda window, step: attempt(window, step, start))
                break
            except RunError as error:
                if not any(text in str(error) for text in UNSTARTED) or number == len(STARTS) - 1:
                    raise
        record["delays"] = dataclasses.asdict(result)
        record["start"] = start or "operating point"
    except (RunError, SpiceError) as error:
        record["failure"] = str(error)
    record["runs"] = engine.runs - begun
    return record


# Matching

def solve(loads, values, target, what, figure):
    """The capacitance in fF at which a figure that rises with every capacitor of the curve takes the target value,
    by linear interpolation."""
    if len(loads) < 2 or any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise TableError(f"{what}: the driver's curve needs two or more capacitors in rising order")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{what}: the {figure} does not rise with every capacitor of the driver's curve")
    if not values[0] <= target <= values[-1]:
        raise TableError(f"{what}: {figure} {target:.4g} ps lies outside its curve, {values[0]:.4g} to {values[-1]:.4g} ps "
                         f"({loads[0]:g} to {loads[-1]:g} fF)")
    return float(np.interp(target, values, loads))


def matched(curve, delay, edge_name, what):
    """The capacitance in fF that gives the driver delay on one edge."""
    return solve([load for load, _ in curve], [delays[edge_name] for _, delays in curve], delay, what, f"driver {edge_name} delay")


def pair_matched(curve, pair, edge_name, cell_delay, what):
    """The capacitance in fF at which the driver's delay into it and the cell's delay at the driver's output slew into
    it add up to the pair's delay on one edge of the pin. cell_delay(slew) is the cell's own model at LOAD."""
    values = [delays[edge_name] + float(cell_delay(delays[f"{edge_name}_slew"])) for _, delays in curve]
    return solve([load for load, _ in curve], values, pair, what, f"pair {edge_name} delay")


def cell_delays(groups):
    """{(pin, levels): (sense, fits)} of a combinational cell's side states, from its arc groups."""
    return {(spec.input, tuple(spec.levels)): (spec.sense, fits) for group in groups for spec, fits in zip(group.specs, group.fits)}


def capacitances(setup, records, delays=None):
    """{pin: (rise, fall)} in fF of one cell and corner, and its report rows.

    records holds the records of the pin runs and of the drivers' curves by key, and delays the cell's own delay models
    (cell_delays) where its output switches with a pin. On each driver a pin's edge takes the capacitor that delays the
    driver as much as the pin does or, where it is larger, the one that times the driver and the cell together as the
    pair's run does. The median over the pin's side states is taken on each driver, and the larger over the drivers is
    written. A failed run, or a figure off its curve, fails the cell with TableError.
    """
    curves = {}
    for run in curve_runs(setup):
        record = records.get(run.key)
        if record is None or record["failure"]:
            raise TableError(f"driver curve run {run.key} failed: {record['failure'] if record else 'not run'}")
        curves.setdefault(run.driver[0], []).append((run.capacitor, record["delays"]))
    found, rows = {}, []
    for run in pin_runs(setup):
        record = records.get(run.key)
        if record is None or record["failure"]:
            raise TableError(f"pin run {run.key} failed: {record['failure'] if record else 'not run'}")
        measured, curve = record["delays"], curves[run.driver[0]]
        values, pairs = {}, {}
        for edge_name in ("rise", "fall"):
            values[edge_name] = matched(curve, measured[edge_name], edge_name, run.key)
            if run.paired:
                if delays is None or (run.pin, run.levels) not in delays:
                    raise TableError(f"{run.key}: no delay model of {run.pin} in this side state")
                sense, fits = delays[run.pin, run.levels]
                if sense != run.sense:
                    raise TableError(f"{run.key}: the delay model is {sense}, the run was timed as {run.sense or 'no arc'}")
                pairs[edge_name] = pair_matched(curve, measured[f"pair_{edge_name}"], edge_name,
                                                lambda slew, model=fits["delay", output_edge(sense, edge_name)]: model(slew, LOAD),
                                                run.key)
        larger = {edge_name: max(values[edge_name], pairs.get(edge_name, values[edge_name])) for edge_name in values}
        found.setdefault(run.pin, {}).setdefault(run.driver[0], []).append((larger["rise"], larger["fall"]))
        rows.append({"cell": setup.cell.name, "corner": setup.corner.name, "pin": run.pin, "state": state_name(run.levels),
                     "driver": run.driver[0], "capacitor_ff": "", "driver_rise_ps": round(measured["rise"], 4),
                     "driver_fall_ps": round(measured["fall"], 4), "slew_rise_ps": round(measured["rise_slew"], 4),
                     "slew_fall_ps": round(measured["fall_slew"], 4),
                     "pair_rise_ps": round(measured["pair_rise"], 4) if run.paired else "",
                     "pair_fall_ps": round(measured["pair_fall"], 4) if run.paired else "",
                     "driver_rise_ff": round(values["rise"], 6), "driver_fall_ff": round(values["fall"], 6),
                     "pair_rise_ff": round(pairs["rise"], 6) if run.paired else "", "pair_fall_ff": round(pairs["fall"], 6) if run.paired else "",
                     "rise_ff": round(larger["rise"], 6), "fall_ff": round(larger["fall"], 6), "start": record.get("start", ""),
                     "transients": record["runs"]})
    written = {}
    for pin, by_driver in found.items():
        medians = [(statistics.median(rise for rise, _ in entries), statistics.median(fall for _, fall in entries))
                   for entries in by_driver.values()]
        written[pin] = (max(rise for rise, _ in medians), max(fall for _, fall in medians))
    return written, rows


def curve_rows(setup, records):
    rows = []
    for run in curve_runs(setup):
        record = records.get(run.key, {})
        delays = record.get("delays") or {}
        rows.append({"cell": run.driver[0], "corner": run.corner, "pin": "-", "state": "capacitor", "driver": run.driver[0],
                     "capacitor_ff": run.capacitor, "driver_rise_ps": round(delays["rise"], 4) if delays else "",
                     "driver_fall_ps": round(delays["fall"], 4) if delays else "",
                     "slew_rise_ps": round(delays["rise_slew"], 4) if delays else "",
                     "slew_fall_ps": round(delays["fall_slew"], 4) if delays else "", "pair_rise_ps": "", "pair_fall_ps": "",
                     "driver_rise_ff": "", "driver_fall_ff": "", "pair_rise_ff": "", "pair_fall_ff": "", "rise_ff": "", "fall_ff": "",
                     "start": record.get("start", ""), "transients": record.get("runs", 0)})
    return rows


COLUMNS = ("cell", "corner", "pin", "state", "driver", "capacitor_ff", "driver_rise_ps", "driver_fall_ps", "slew_rise_ps", "slew_fall_ps",
           "pair_rise_ps", "pair_fall_ps", "driver_rise_ff", "driver_fall_ff", "pair_rise_ff", "pair_fall_ff", "rise_ff", "fall_ff", "start",
           "transients")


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
    log(f"pin capacitance: {len(runs)} driver runs on {len(DRIVERS)} drivers, {sum(1 for run in runs if run.cell is None)} of them "
        "into capacitors")
    records = {}
    for record in imap(simulate, runs):
        records[record["key"]] = record
        if record["failure"]:
            log(f"pin capacitance {record['key']}: FAILED: {record['failure']}")
    log(f"pin capacitance: {sum(record['runs'] for record in records.values())} transients, "
        f"{sum(1 for record in records.values() if record['failure'])} failed")
    return records
