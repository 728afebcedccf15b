# Whole-netlist transients of timed paths

import math
import re
import time
from pathlib import Path

import numpy as np

from .. import edge as input_edge
from .. import kit, measure
from ..errors import MeasureError, UgrafitError
from ..spice import arcrun
from ..spice.engine import SpiceError
from .sensitise import PathError

DECK = Path(__file__).resolve().parents[1] / "spice" / "decks" / "path.sp"
# Longer windows tried on a run that has not settled
RETRIES = 2

# Transient set-up (ps)
LEAD = 10.0
SPACING = 0.02
WINDOW_SCALE = 1.3
WINDOW_EXTRA = 60.0

# Steps of 1 ps moved the worst R path at tt by 0.05 ps against steps of 0.4 ps, at half the run time
STEP = 1.0

# Settling and steadiness bands (fraction of vdd)
SETTLED = 0.02
STEADY = 0.10


# Decks

def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def deck_template():
    if not DECK.is_file():
        raise PathError(f"deck template {DECK} does not exist")
    return DECK.read_text()


def subcircuits(context):
    """Rewritten subcircuits of every cell of the netlist, and their ports."""
    texts, ports = [], {}
    for cell in sorted(context.design.cells):
        extracted = kit.extract_cell(kit.netlist_path(context.catalogue[cell]), cell)
        texts.append(extracted.text)
        ports[cell] = extracted.ports
    return "\n".join(texts), ports


def instance_lines(context, ports):
    lines, nodes = [], {}
    for instance in context.design.module.instances:
        cell, pins = context.design.instances[instance.name]
        connected = []
        for port in ports[cell]:
            if port in ("VDD", "VSS"):
                connected.append(port.lower())
            elif port in pins:
                connected.append(node(pins[port]))
            else:
                raise PathError(f"{cell} has port {port}, which instance {instance.name} does not connect")
        if set(pins) - set(ports[cell]):
            raise PathError(f"instance {instance.name} connects {sorted(set(pins) - set(ports[cell]))}, which {cell} lacks")
        lines.append(f"x{node(instance.name)} {' '.join(connected)} {cell}")
    for net in {net for _, pins in context.design.instances.values() for net in pins.values()} | set(context.design.inputs):
        other = nodes.setdefault(node(net), net)
        if other != net:
            raise PathError(f"nets {other} and {net} would share the ngspice node {node(net)}")
    return lines


def ramp_points(job, window):
    """PWL (time s, level V) points of the toggled input, the library's input edge at the constraints' transition, and the
    edge times (rise start, fall start, stop) in ps."""
    shape = input_edge.Edge(*job["edge"])
    figures, vdd = job["figures"], job["vdd"]
    derate = figures["slew_derate_from_library"]
    rise = shape.points(LEAD, job["transition"], 0.0, vdd, figures["slew_lower_threshold_pct_rise"],
                        figures["slew_upper_threshold_pct_rise"], derate)
    turn = rise[-1][0] + window
    fall = shape.points(turn, job["transition"], vdd, 0.0, 100 - figures["slew_upper_threshold_pct_fall"],
                        100 - figures["slew_lower_threshold_pct_fall"], derate)
    stop = fall[-1][0] + window
    points = [(0.0, 0.0)] + rise + fall
    return [(moment * 1e-12, level) for moment, level in points], (LEAD, turn, stop)


def render_deck(job, subckts, window):
    points, _ = ramp_points(job, window)
    steady = "\n".join(f"vsteady_{node_name} {node_name} 0 {level * job['vdd']:g}" for node_name, level in job["steady"]) or "* none"
    return deck_template().format(
        design=job["design"], flavour=job["flavour"], corner=job["corner"], toggled=job["toggled"], vector=job["vector"] or "-",
        models=job["models"], subckts=subckts, temperature=job["temperature"], vdd=job["vdd"], steady=steady,
        input=node(job["toggled"]), ramp=" ".join(f"{moment:.6g} {level:g}" for moment, level in points),
        instances="\n".join(job["instances"]), loads="\n".join(job["loads"]))


# Measurement

def measure_run(job, waves, window):
    """Delays in ps of every request of a run, from the waveforms {node: values} with their time in waves['time']."""
    try:
        moments = np.asarray(waves["time"], dtype=float)
    except KeyError:
        raise PathError(f"{job['name']}: ngspice returned no time vector") from None
    _, (start, turn, stop) = ramp_points(job, window)
    vdd = job["vdd"]
    figures = job["figures"]

    def wave(name):
        if name not in waves:
            raise PathError(f"{job['name']}: ngspice returned no vector {name}")
        values = np.asarray(waves[name], dtype=float)
        if values.shape != moments.shape or not np.all(np.isfinite(values)):
            raise PathError(f"{job['name']}: vector {name} is garbled ({values.shape[0] if values.ndim else 0} values, "
                            f"{moments.shape[0]} time points)")
        return values

    # Check the time points, then every net at its logic level before each input edge and at the end
    if moments.ndim != 1 or len(moments) < 2 or not np.all(np.isfinite(moments)) or np.any(np.diff(moments) <= 0):
        raise PathError(f"{job['name']}: the time vector is garbled")
    if moments[-1] < stop * 1e-12 * (1 - 1e-5):
        raise PathError(f"{job['name']}: the run ends at {moments[-1] * 1e12:.4g} ps, before {stop:.4g} ps")
    for at, expected in ((start, job["low"]), (turn, job["high"]), (stop, job["low"])):
        for name, level in expected:
            got = float(np.interp(at * 1e-12, moments, wave(name)))
            if abs(got - level * vdd) > SETTLED * vdd:
                raise MeasureError(f"{name} is at {got:.4g} V at {at:.4g} ps, not settled to {level * vdd:g} V")

    # Check every side input stays steady
    for name, level in job["sides"]:
        swing = float(np.max(np.abs(wave(name) - level * vdd)))
        if swing > STEADY * vdd:
            raise PathError(f"{job['name']}: side input {name} moves {swing * 1e3:.0f} mV from its level")

    results = []
    for request in job["requests"]:
        window_span = (start * 1e-12, turn * 1e-12) if request["edge"] == "rise" else (turn * 1e-12, stop * 1e-12)
        crossings = []
        for name, edge, kind in request["points"]:
            level = vdd * figures[f"{kind}_threshold_pct_{edge}"] / 100
            crossings.append(measure.crossing(moments, wave(name), level, 1 if edge == "rise" else -1, *window_span,
                                              f"{name} {edge}"))
        stages = [(crossings[index + 1] - crossings[index]) * 1e12 for index in range(0, len(crossings) - 2, 2)]
        results.append({"delay": (crossings[-1] - crossings[0]) * 1e12, "stages": stages})
    return results


# Runs

def transient(engine, step, stop):
    """One transient, made again a little longer and then with a smaller step if ngspice stalls."""
    # ngspice can stall on its last step when the stop time falls a rounding error past a multiple of the largest step
    tries = ((stop, step), (stop * 1.003 + step * 0.37, step), (stop, 0.9 * step))
    for number, (end, largest) in enumerate(tries):
        try:
            engine.tran(largest * 1e-12, end * 1e-12, largest * 1e-12)
            return
        except SpiceError as error:
            if "Timestep too small" not in str(error) or number == len(tries) - 1:
                raise


def prepared_worker(job):
    """The ngspice worker of this process with the job's OSDI file loaded, and its subcircuits in the worker's folder."""
    worker = arcrun.runner()
    worker.engine.load_osdi(job["osdi"])
    subckts = worker.folder / f"cells_{job['flavour']}.sp"
    if not subckts.is_file() or subckts.read_text() != job["subckts"]:
        subckts.write_text(job["subckts"])
    return worker, subckts


def run_job(job):
    """One whole-netlist run in this worker, with a longer window on a waveform that has not settled."""
    try:
        worker, subckts = prepared_worker(job)
        engine = worker.engine
        window = job["window"]
        started, cpu = time.perf_counter(), engine.seconds
        for attempt in range(RETRIES + 1):
            deck = render_deck(job, subckts, window)
            (worker.folder / "path.cir").write_text(deck)
            worker.loaded = None
            engine.load(deck)
            _, (_, _, stop) = ramp_points(job, window)
            transient(engine, job["step"], stop)
            waves = {"time": engine.vector("time")}
            for name in job["nodes"]:
                waves[name] = engine.vector(name)
            try:
                results = measure_run(job, waves, window)
            except MeasureError as error:
                if attempt == RETRIES:
                    raise PathError(f"{job['name']}: {error}") from None
                window = 3 * window + 40
                continue
            return {"name": job["name"], "results": results, "window": window, "attempts": attempt + 1,
                    "seconds": time.perf_counter() - started, "cpu": engine.seconds - cpu, "points": len(waves["time"])}
    except (UgrafitError, SpiceError, OSError) as error:
        return {"name": job["name"], "error": str(error)}


def plan_runs(context, selected, subckts, instances, longest):
    """ngspice jobs, one per toggled input and vector, each measuring every path that uses it.

    The window after each input edge covers the longest path from the toggled input, because every net of the
    netlist must have settled before the next edge.
    """
    jobs = {}
    design = context.design
    shape = input_edge.load_edge()
    for number, (timed, vector) in enumerate(selected):
        key = (vector.toggled, vector.levels)
        if key not in jobs:
            levels = dict(vector.levels)
            low, high = design.values({**levels, vector.toggled: 0}), design.values({**levels, vector.toggled: 1})
            nets = sorted({design.net(net) for net in low})
            transition = context.transition[vector.toggled]
            jobs[key] = {
                "name": f"{context.flavour}/{context.corner.name} {vector.toggled} {vector.text}", "design": design.module.name,
                "flavour": context.flavour, "corner": context.corner.name, "models": str(context.corner.models),
                "osdi": str(context.corner.osdi), "temperature": context.corner.temperature, "vdd": context.corner.vdd,
                "toggled": vector.toggled, "vector": vector.text, "steady": [(node(port), level) for port, level in vector.levels],
                "subckts": subckts, "instances": instances,
                "loads": [f"cload_{node(port)} {node(design.net(port))} 0 {context.load[port]:g}f" for port in design.outputs],
                "transition": transition, "edge": (shape.times, shape.shares),
                "figures": context.figures, "step": STEP, "window": math.ceil(WINDOW_SCALE * longest[vector.toggled] + WINDOW_EXTRA),
                "low": [(node(net), low[net]) for net in nets], "high": [(node(net), high[net]) for net in nets],
                "sides": [], "requests": [], "nodes": [node(net) for net in nets], "owners": []}
        job = jobs[key]
        points = []
        for stage in timed.stages:
            pins = design.instances[stage.instance][1]
            points += [(node(pins[stage.input]), stage.input_edge, "input"), (node(pins[stage.output]), stage.output_edge, "output")]
        points.append((node(design.net(timed.end)), timed.end_edge, "output"))
        job["requests"].append({"edge": timed.start_edge, "points": points})
        job["owners"].append(number)
        sides = {(node(design.instances[stage.instance][1][pin]), level) for stage, state in zip(timed.stages, vector.states)
                 for pin, level in state}
        job["sides"] = sorted(set(job["sides"]) | sides)
        job["step"] = min(job["step"], SPACING * timed.delay)
    return list(jobs.values())


def simulate(jobs, workers, pool, work, log, label):
    """Answers of the worker processes by job name; a worker's failure comes back as an answer with an error."""
    answers = {}
    own = pool is None
    if own:
        work.mkdir(parents=True, exist_ok=True)
        pool = arcrun.pool(workers, work)
    try:
        for number, answer in enumerate(pool.imap_unordered(run_job, jobs), 1):
            answers[answer["name"]] = answer
            state = (f"failed: {answer['error']}" if "error" in answer else
                     f"{answer['seconds']:.1f} s ({answer['cpu']:.1f} s in tran), {answer['points']} time points, "
                     f"{answer['attempts']} attempts")
            log(f"paths {label}: run {number} of {len(jobs)} ({answer['name']}) {state}")
    except BaseException:
        if own:
            pool.terminate()
            pool.join()
        raise
    if own:
        pool.close()
        pool.join()
    return answers
