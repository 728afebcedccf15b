# Input edge and load study

import csv
import json
import math
import re
import statistics
import time
from pathlib import Path

import numpy as np

from . import edge as input_edge
from . import measure
from .commit import describe
from .errors import MeasureError, UgrafitError
from .flow import pathruns, paths, sensitise
from .spice import arcrun
from .spice.engine import SpiceError

DECK = Path(__file__).parent / "spice" / "decks" / "stage.sp"
FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ss", "ff")

# The four runs of a stage alone
CASES = {
    "table": "the library's edge at OpenSTA's slew into OpenSTA's load",
    "slew": "the library's edge at the in-circuit 10 to 90% time into OpenSTA's load",
    "edge": "the recorded in-circuit input edge into OpenSTA's load",
    "pins": "the library's edge at OpenSTA's slew into the driven pins of the netlist",
}
PARTS = ("model", "slew", "shape", "edge", "load", "rest")

# Transient set-up (ps)
LEAD = 5.0
SETTLE = 60.0
STEP = 0.25
SPACING = 0.02

COLUMNS = ("flavour", "corner", "path", "vector", "instance", "cell", "arc", "sta_slew_ps", "sta_load_ff", "circuit_slew_ps",
           "sta_ps", "circuit_ps", "gap_ps", "table_ps", "slew_ps", "edge_ps", "pins_ps") + tuple(f"{part}_part_ps" for part in PARTS)


class StudyError(UgrafitError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} {value!r} is not a number")
    return float(value)


def split(sta_delay, circuit_delay, runs):
    """Parts of a stage's gap (in-circuit delay less OpenSTA's), in ps, from its runs alone {case: delay}.

    model: the lone run on the library's edge against OpenSTA's table at the same slew and load
    slew: the in-circuit input's 10 to 90% time in place of OpenSTA's slew
    shape: the recorded input edge in place of the library's edge of the same 10 to 90% time
    edge: slew and shape together, the recorded edge in place of the table's
    load: the driven pins in place of the capacitor of their summed Liberty capacitance
    rest: what the four runs leave of the gap (side inputs driven by gates, both changes at once)
    """
    sta_delay = number(sta_delay, "OpenSTA delay")
    circuit_delay = number(circuit_delay, "in-circuit delay")
    missing = [case for case in CASES if case not in runs]
    if missing:
        raise StudyError(f"no run of the stage alone for {', '.join(missing)}")
    table, slew, edge, pins = (number(runs[case], f"{case} run delay") for case in CASES)
    gap = circuit_delay - sta_delay
    parts = {"model": table - sta_delay, "slew": slew - table, "shape": edge - slew, "edge": edge - table, "load": pins - table}
    parts["rest"] = gap - parts["model"] - parts["edge"] - parts["load"]
    return gap, parts


def dominant(parts):
    """The larger of the edge and load parts, by name; a tie goes to the edge."""
    return "load" if number(parts["load"], "load part") > number(parts["edge"], "edge part") else "edge"


# Recorded edges

def recorded_edge(moments, volts, start, end):
    """PWL (time s from the edge's window start, volts) of one input edge between start and end (s)."""
    moments = np.asarray(moments, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if moments.ndim != 1 or volts.shape != moments.shape or len(moments) < 2:
        raise StudyError("the recorded input waveform is missing or garbled")
    if not (np.all(np.isfinite(moments)) and np.all(np.isfinite(volts))) or np.any(np.diff(moments) <= 0):
        raise StudyError("the recorded input waveform is garbled")
    if not moments[0] <= start < end <= moments[-1]:
        raise StudyError(f"the recorded input waveform ({moments[0] * 1e12:.4g} to {moments[-1] * 1e12:.4g} ps) does not "
                         f"cover {start * 1e12:.4g} to {end * 1e12:.4g} ps")
    inside = (moments > start) & (moments < end)
    times = np.concatenate(([start], moments[inside], [end]))
    levels = np.interp(times, moments, volts)
    return [(float(at - start), float(level)) for at, level in zip(times, levels)]


def library_edge(first, last, slew, figures, edge):
    """PWL of the library's input edge from first to last volts whose slew-threshold time is slew (ps)."""
    lower, upper = figures[f"slew_lower_threshold_pct_{edge}"], figures[f"slew_upper_threshold_pct_{edge}"]
    if last < first:
        lower, upper = 100 - upper, 100 - lower
    points = input_edge.load_edge().points(LEAD, slew, first, last, lower, upper, figures["slew_derate_from_library"])
    return [(0.0, first)] + [(moment * 1e-12, level) for moment, level in points]


def pwl_text(points):
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


# Median edge

SHARES = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


def edge_times(points):
    """Times at each of SHARES of one recorded edge, in units of its 10 to 90% time from its 10% crossing."""
    moments = np.array([moment for moment, _ in points], dtype=float)
    volts = np.array([level for _, level in points], dtype=float)
    if len(moments) < 3 or volts[-1] == volts[0]:
        raise StudyError("a recorded edge has fewer than three points or no swing")
    share = (volts - volts[0]) / (volts[-1] - volts[0])
    try:
        middle = measure.crossings(moments, share, 0.5)
        middle = [moment for moment, direction in middle if direction > 0][-1]
    except (MeasureError, IndexError):
        raise StudyError("a recorded edge does not cross half its swing") from None
    found = []
    for level in SHARES:
        rising = [moment for moment, direction in measure.crossings(moments, share, level) if direction > 0]
        chosen = [moment for moment in rising if moment <= middle] if level <= 0.5 else [moment for moment in rising if moment >= middle]
        if not chosen:
            raise StudyError(f"a recorded edge does not reach {level:.0%} of its swing around its middle")
        found.append(chosen[-1] if level <= 0.5 else chosen[0])
    ten, ninety = found[SHARES.index(0.1)], found[SHARES.index(0.9)]
    return [(moment - ten) / (ninety - ten) for moment in found]


def median_edge(edges):
    """(times, shares) of the median of recorded edges, from share 0 at time 0 to share 1."""
    if not edges:
        raise StudyError("no recorded edge to take the median of")
    return median_of_times([edge_times(points) for points in edges])


def median_of_times(table):
    """(times, shares) of the median of normalised edges, each a row of its times at SHARES.

    The ends are extended along the slope of the two outermost levels, because a gate's edge only nears its rails.
    """
    if len(table) == 0:
        raise StudyError("no recorded edge to take the median of")
    middle = np.maximum.accumulate(np.median(np.asarray(table, float), axis=0))
    start = middle[0] - (middle[1] - middle[0]) * SHARES[0] / (SHARES[1] - SHARES[0])
    end = middle[-1] + (middle[-1] - middle[-2]) * (1 - SHARES[-1]) / (SHARES[-1] - SHARES[-2])
    times = [0.0] + [float(value - start) for value in middle] + [float(end - start)]
    shares = [0.0, *SHARES, 1.0]
    ten_ninety = times[shares.index(0.9)] - times[shares.index(0.1)]
    return [time / ten_ninety for time in times], shares


# Recording of the gate edges

RECORDING_FIELDS = ("flavour", "corner", "vector", "instance", "net_edge")
RECORDING_FILE = "edge_recording.csv"


def recording_path(edge_file):
    """The recording that an edge file is made from, beside it."""
    return Path(edge_file).with_name(RECORDING_FILE)


def write_recording(path, records, comment):
    """Write every gate edge of the records, normalised, one row each at SHARES."""
    lines = [f"# {line}" for line in comment]
    lines.append(",".join(RECORDING_FIELDS + tuple(f"{share:g}" for share in SHARES)))
    for record in records:
        times = edge_times(record["edge"])
        lines.append(",".join([record["flavour"], record["corner"], record["vector"].replace(" ", "/"), record["instance"],
                               record["input_edge"]] + [f"{time:.5f}" for time in times]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_recording(path):
    """The rows of times at SHARES of a recording file, failing on a missing file or any garbled row."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"edge recording {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = tuple(RECORDING_FIELDS + tuple(f"{share:g}" for share in SHARES))
    if not lines or tuple(cell.strip() for cell in lines[0].split(",")) != header:
        raise StudyError(f"edge recording {path} has no header {','.join(header)}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise StudyError(f"edge recording {path} row {number}: {len(cells)} fields, not {len(header)}")
        try:
            times = [float(cell) for cell in cells[len(RECORDING_FIELDS):]]
        except ValueError:
            raise StudyError(f"edge recording {path} row {number}: a time is not a number") from None
        if not all(math.isfinite(time) for time in times) or any(later < earlier for earlier, later in zip(times, times[1:])):
            raise StudyError(f"edge recording {path} row {number}: times do not rise through the shares")
        if abs(times[SHARES.index(0.1)]) > 1e-4 or abs(times[SHARES.index(0.9)] - 1) > 1e-4:
            raise StudyError(f"edge recording {path} row {number}: not normalised to 0 at 10% and 1 at 90%")
        table.append(times)
    if not table:
        raise StudyError(f"edge recording {path} holds no edge")
    return table


def edge_text():
    shape = input_edge.load_edge()
    if shape == input_edge.RAMP:
        return "a straight ramp"
    half = shape.time_at(0.5) - shape.time_at(0.1)
    return f"from 10% to 50% of the swing in {half:.3f} of its 10 to 90% time (a straight ramp takes 0.5)"


def built_by(build):
    """The command and commit that made a build, from its manifest."""
    path = Path(build) / "manifest.json"
    try:
        manifest = json.loads(path.read_text())
        return f"the build made at commit {manifest['commit']} (its design step ran `ugrafit {' '.join(manifest['command'][1:])}`)"
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} names no command and commit of the build: {error}") from None


# Liberty pin capacitance

def pin_capacitances(library):
    """{pin: capacitance fF} of the input pins of a one-cell Liberty file."""
    library = Path(library)
    if not library.is_file():
        raise StudyError(f"Liberty file {library} does not exist")
    found = {}
    for match in re.finditer(r"pin \((\w+)\) \{\s*direction : input;(.*?)\n\s*\}", library.read_text(), re.S):
        value = re.search(r"^\s*capacitance : ([-\d.eE+]+);", match.group(2), re.M)
        if not value:
            raise StudyError(f"{library}: input pin {match.group(1)} has no capacitance")
        found[match.group(1)] = float(value.group(1))
    if not found:
        raise StudyError(f"{library} holds no input pin")
    return found


# Stage decks

def stage_deck(job, case):
    nets = {"VDD": "vdd", "VSS": "vss"}
    ports = " ".join(nets.get(port, job["pins"].get(port, f"open_{port.lower()}")) for port in job["ports"])
    slew = job["circuit_slew"] if case == "slew" else job["sta_slew"]
    wave = job["edge"] if case == "edge" else library_edge(job["first"], job["last"], slew, job["figures"], job["input_edge"])
    if case == "pins":
        load = "\n".join(job["fanout"]) or "* no driven pin"
    else:
        load = f"cload out 0 {job['sta_load']:.6g}f"
    return DECK.read_text().format(
        cell=job["cell"], input=job["input"], output=job["output"], instance=job["instance"], design=paths.TOP,
        flavour=job["flavour"], corner=job["corner"], case=CASES[case], models=job["models"], subckts=job["subckts_path"],
        temperature=job["temperature"], vdd=job["vdd"], sides="\n".join(job["sides"]) or "* none", wave=pwl_text(wave),
        stage=f"xstage {ports} {job['cell']}", load=load), wave


def run_stage(job):
    """The four runs of one stage alone in this worker: {case: delay ps}, or an answer with the error."""
    try:
        worker, subckts = pathruns.prepared_worker(job)
        engine = worker.engine
        job = {**job, "subckts_path": subckts}
        delays = {}
        for case in CASES:
            deck, wave = stage_deck(job, case)
            (worker.folder / "stage.cir").write_text(deck)
            worker.loaded = None
            engine.load(deck)
            stop = wave[-1][0] * 1e12 + SETTLE + 3 * job["circuit_delay"]
            step = min(STEP, SPACING * min(job["sta_slew"], job["circuit_slew"], job["circuit_delay"]))
            pathruns.transient(engine, step, stop)
            delays[case] = stage_delay(engine.vector("time"), engine.vector("in"), engine.vector("out"), job)
        return {"name": job["name"], "delays": delays}
    except (UgrafitError, SpiceError, OSError) as error:
        return {"name": job["name"], "error": str(error)}


def stage_delay(moments, vin, vout, job):
    """50% to 50% delay in ps of the one input and output crossing of a run."""
    level = job["vdd"] / 2
    try:
        into = measure.crossing(moments, vin, level, 1 if job["input_edge"] == "rise" else -1, None, None, "stage input")
        out = measure.crossing(moments, vout, level, 1 if job["output_edge"] == "rise" else -1, None, None, "stage output")
    except MeasureError as error:
        raise StudyError(f"{job['name']}: {error}") from None
    return (out - into) * 1e12


# Whole-netlist runs with every net kept

def run_netlist(job):
    """One whole-netlist run with the waveform of every net, or an answer with the error."""
    try:
        worker, subckts = pathruns.prepared_worker(job)
        engine = worker.engine
        deck = pathruns.render_deck(job, subckts, job["window"])
        (worker.folder / "path.cir").write_text(deck)
        worker.loaded = None
        engine.load(deck)
        _, (_, _, stop) = pathruns.ramp_points(job, job["window"])
        pathruns.transient(engine, job["step"], stop)
        waves = {"time": np.asarray(engine.vector("time"))}
        for name in job["nodes"]:
            waves[name] = np.asarray(engine.vector(name))
        pathruns.measure_run(job, waves, job["window"])
        return {"name": job["name"], "waves": waves}
    except (UgrafitError, SpiceError, OSError, MeasureError) as error:
        return {"name": job["name"], "error": str(error)}


def vector_levels(text, inputs):
    """((port, level), ...) of a vector's text 'a[0]=1 b[1]=0 ...'."""
    levels = []
    for word in text.split():
        match = re.fullmatch(r"(\S+)=([01])", word)
        if not match or match.group(1) not in inputs:
            raise StudyError(f"vector {text!r}: {word!r} is not an input of the design at 0 or 1")
        levels.append((match.group(1), int(match.group(2))))
    if not levels:
        raise StudyError(f"vector {text!r} holds no input")
    return tuple(levels)


def compared_rows(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"path check report {path} does not exist; run the design flow first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    for field in ("status", "path", "start", "start_edge", "end", "end_edge", "through", "vector", "cond_default_arcs"):
        if rows and field not in rows[0]:
            raise StudyError(f"{path} has no column {field}")
    compared = [row for row in rows if row["status"] == "compared"]
    if not compared:
        raise StudyError(f"{path} holds no compared vector")
    return compared


def stages_in_circuit(build, flavour, corner, folder, pool, log):
    """Every stage of the compared vectors of one flavour and corner, in circuit and in OpenSTA, with its lone-run job."""
    label = f"{flavour} {corner}"
    context = paths.prepare(build, flavour, corner)
    design = context.design
    sessions = Path(folder) / flavour / corner
    reported, _ = paths.base_session(context, sessions)
    by_through = {(timed.start, timed.start_edge, timed.end, timed.end_edge, timed.through): timed for timed in reported}
    rows = compared_rows(Path(build) / "design" / flavour / corner / "paths.csv")

    # Time each compared vector again under case analysis
    selected = []
    for number, row in enumerate(rows, 1):
        key = (row["start"], row["start_edge"], row["end"], row["end_edge"], row["through"])
        if key not in by_through:
            raise StudyError(f"{label}: path {row['through']} of paths.csv is not among OpenSTA's paths")
        timed = by_through[key]
        levels = vector_levels(row["vector"], design.inputs)
        vector = sensitise.Vector(timed.start, levels, sensitise.sensitisation(design, timed, levels))
        conditional, _ = paths.vector_session(context, timed, vector, sessions, f"vector{number}",
                                              cond_default=row["cond_default_arcs"] == "1")
        if conditional is None or len(conditional.stages) != len(timed.stages):
            raise StudyError(f"{label}: OpenSTA finds no path {timed.name} under vector {row['vector']}")
        selected.append((row, timed, vector, conditional))
    log(f"waveform {label}: {len(selected)} compared vectors timed again in OpenSTA")

    # Simulate each toggled input and vector with every net kept
    subckts, ports = pathruns.subcircuits(context)
    longest = {}
    for timed in reported:
        longest[timed.start] = max(longest.get(timed.start, 0.0), timed.delay)
    jobs = pathruns.plan_runs(context, [(timed, vector) for _, timed, vector, _ in selected], subckts,
                              pathruns.instance_lines(context, ports), longest)
    answers = {}
    for answer in pool.imap_unordered(run_netlist, jobs):
        if "error" in answer:
            raise StudyError(f"{label}: whole-netlist run {answer['name']} failed: {answer['error']}")
        answers[answer["name"]] = answer["waves"]
    log(f"waveform {label}: {len(jobs)} whole-netlist runs")

    # Measure every stage in circuit
    pins_of = {}
    for library in context.libraries:
        pins_of[Path(library).stem] = pin_capacitances(library)
    found = []
    for job in jobs:
        waves = answers[job["name"]]
        _, (start, turn, stop) = pathruns.ramp_points(job, job["window"])
        for owner in job["owners"]:
            row, timed, vector, conditional = selected[owner]
            # The run may end a rounding error before its stop time
            span = (start * 1e-12, turn * 1e-12) if timed.start_edge == "rise" else (turn * 1e-12, min(stop * 1e-12, waves["time"][-1]))
            before = design.values({**dict(vector.levels), timed.start: 0 if timed.start_edge == "rise" else 1})
            for stage, timed_stage in zip(timed.stages, conditional.stages):
                found.append(stage_record(context, job, waves, span, before, row, stage, timed_stage, subckts, ports, pins_of))
    return found


def stage_record(context, job, waves, span, before, row, stage, timed_stage, subckts, ports, pins_of):
    design, vdd = context.design, context.corner.vdd
    cell, pins = design.instances[stage.instance]
    into, out = pathruns.node(pins[stage.input]), pathruns.node(pins[stage.output])
    moments = waves["time"]
    for name in (into, out):
        if name not in waves:
            raise StudyError(f"{job['name']}: no recorded waveform of {name}")
    direction = {"rise": 1, "fall": -1}
    try:
        start = measure.crossing(moments, waves[into], vdd / 2, direction[stage.input_edge], *span, f"{stage.instance}/{stage.input}")
        end = measure.crossing(moments, waves[out], vdd / 2, direction[stage.output_edge], *span, f"{stage.instance}/{stage.output}")
        slew = measure.slew(moments, waves[into], vdd, context.figures[f"slew_lower_threshold_pct_{stage.input_edge}"],
                            context.figures[f"slew_upper_threshold_pct_{stage.input_edge}"], direction[stage.input_edge], *span,
                            context.figures["slew_derate_from_library"]) * 1e12
    except MeasureError as error:
        raise StudyError(f"{job['name']}: {error}") from None

    # Driven pins of the stage's output net, each gate's own output on its summed Liberty load
    net = pins[stage.output]
    fanout, sources = [], []
    for other in design.module.instances:
        other_cell, other_pins = design.instances[other.name]
        if net not in [value for pin, value in other_pins.items() if pin != design.cells[other_cell].output]:
            continue
        tag = pathruns.node(other.name)
        connected = []
        for port in ports[other_cell]:
            if port in ("VDD", "VSS"):
                connected.append(port.lower())
            elif other_pins.get(port) == net:
                connected.append("out")
            elif port == design.cells[other_cell].output:
                connected.append(f"{tag}_out")
            else:
                connected.append(f"{tag}_{port.lower()}")
                sources.append(f"v{tag}_{port.lower()} {tag}_{port.lower()} 0 {before[other_pins[port]] * vdd:g}")
        driven = other_pins[design.cells[other_cell].output]
        load = sum(pins_of[reader_cell][pin] for reader_cell, reader_pins in design.instances.values()
                   for pin, value in reader_pins.items() if value == driven and pin != design.cells[reader_cell].output)
        load += sum(context.load[port] for port in design.outputs if design.net(port) == driven)
        fanout += [f"x{tag} {' '.join(connected)} {other_cell}", f"c{tag}_out {tag}_out 0 {max(load, 1e-3):.6g}f"]
    fanout += [f"cport_{pathruns.node(port)} out 0 {context.load[port]:g}f" for port in design.outputs if design.net(port) == net]

    sides = [f"vside_{pin.lower()} side_{pin.lower()} 0 {level * vdd:g}" for pin, level in
             ((pin, before[value]) for pin, value in pins.items() if pin not in (stage.input, stage.output))]
    stage_pins = {stage.input: "in", stage.output: "out",
                  **{pin: f"side_{pin.lower()}" for pin in pins if pin not in (stage.input, stage.output)}}
    first = before[pins[stage.input]] * vdd
    name = f"{context.flavour}/{context.corner.name} {row['vector']} {stage.instance} {stage.input}->{stage.output}"
    edge = recorded_edge(moments, waves[into], span[0], span[1])
    return {
        "name": name, "flavour": context.flavour, "corner": context.corner.name, "path": row["path"], "vector": row["vector"],
        "instance": stage.instance, "cell": cell, "input": stage.input, "output": stage.output, "input_edge": stage.input_edge,
        "output_edge": stage.output_edge, "ports": ports[cell], "pins": stage_pins, "sides": sides + sources, "fanout": fanout,
        "first": first, "last": vdd - first, "edge": edge, "figures": context.figures, "models": str(context.corner.models),
        "osdi": str(context.corner.osdi), "temperature": context.corner.temperature, "vdd": vdd, "subckts": subckts,
        "sta_slew": timed_stage.slew, "sta_load": timed_stage.load, "sta_delay": timed_stage.delay,
        "circuit_slew": slew, "circuit_delay": (end - start) * 1e12, "from_gate": pins[stage.input] not in design.inputs}


# Study

def study(build, folder, report, csv_path, scope, workers, edge_file=None, log=print):
    started = time.perf_counter()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    records = []
    pool = arcrun.pool(workers, folder / "work")
    try:
        for flavour, corner in scope:
            records += stages_in_circuit(build, flavour, corner, folder, pool, log)

        # Run every stage alone four ways
        slower = [record for record in records if record["circuit_delay"] > record["sta_delay"]]
        log(f"waveform: {len(records)} stages, {len(slower)} slower in circuit than in OpenSTA; running each stage alone four ways")
        answers = {}
        for count, answer in enumerate(pool.imap_unordered(run_stage, records), 1):
            if "error" in answer:
                raise StudyError(f"stage run {answer['name']} failed: {answer['error']}")
            answers[answer["name"]] = answer["delays"]
            if count % 50 == 0:
                log(f"waveform: {count} of {len(records)} stages run alone")
    except BaseException:
        pool.terminate()
        pool.join()
        raise
    pool.close()
    pool.join()

    # Record the gates' output edges and take their median from the recording
    gates = [record for record in records if record["from_gate"]]
    if edge_file:
        recording = recording_path(edge_file)
        library = built_by(build)
        write_recording(recording, gates, [
            "Gate output edges recorded in the path check's netlists, each normalised to its 10 to 90% time from its 10% crossing",
            f"Recorded by python3 -m ugrafit study waveform --edge {edge_file} on the code of commit {describe()}",
            f"from the runs of the library and path check of {library}"])
        times, shares = median_of_times(read_recording(recording))
        input_edge.write_edge(edge_file, times, shares, [
            "Input edge of every deck and of the Liberty's normalized_driver_waveform: time in units of the 10 to 90% time, share of the swing",
            f"Generated by python3 -m ugrafit study waveform --edge {edge_file}, the median of the {len(gates)} gate output edges",
            f"of {RECORDING_FILE} beside it, recorded on the code of commit {describe()} from the runs of the library of {library}"])
        log(f"waveform: wrote {len(gates)} edges to {recording} and their median to {edge_file}")
    else:
        times, shares = median_edge([record["edge"] for record in gates])

    every = []
    for record in records:
        gap, parts = split(record["sta_delay"], record["circuit_delay"], answers[record["name"]])
        every.append({**record, "gap": gap, "parts": parts, "runs": answers[record["name"]]})
    rows = [row for row in every if row["gap"] > 0]
    write_csv(csv_path, every)
    write_report(report, every, rows, scope, workers, time.perf_counter() - started, (times, shares, len(gates)))
    log(f"waveform: wrote {report} and {csv_path}")
    return records, rows


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["flavour"], row["corner"], row["path"], row["vector"], row["instance"], row["cell"],
                             f"{row['input']}{paths.SYMBOLS[row['input_edge']]}{row['output']}{paths.SYMBOLS[row['output_edge']]}"]
                            + [f"{row[key]:.4f}" for key in ("sta_slew", "sta_load", "circuit_slew", "sta_delay", "circuit_delay", "gap")]
                            + [f"{row['runs'][case]:.4f}" for case in CASES] + [f"{row['parts'][part]:.4f}" for part in PARTS])


def write_report(path, records, rows, scope, workers, seconds, median):
    lines = ["# Input edge and load study", "",
             f"Run: `python3 -m ugrafit -j {workers} study waveform` on the code of commit {describe()}, on the library and path check "
             f"results of the build it read, in {seconds:.0f} s.", "",
             "Every stage of every vector that the path check compared is measured in the whole-netlist ngspice run (input 50% to "
             "output 50%) and in OpenSTA under the vector's case analysis. Each stage is then run alone four times, with its side "
             "inputs held at their levels:", "",
             "| run | input | load |", "|---|---|---|",
             "| table | the library's input edge at OpenSTA's slew | a capacitor of OpenSTA's load |",
             "| slew | the library's input edge at the in-circuit 10 to 90% time | a capacitor of OpenSTA's load |",
             "| edge | the input edge recorded in the netlist | a capacitor of OpenSTA's load |",
             "| pins | the library's input edge at OpenSTA's slew | the driven cells of the netlist, each on its summed Liberty load |",
             "", f"The library's input edge is the one of ugrafit/spice/decks/edge.csv as the run found it: {edge_text()}.", "",
             "The gap (in-circuit less OpenSTA) is split into the model part (table run less OpenSTA), the edge part (edge run less "
             "table run, which is the slew part plus the shape part), the load part (pins run less table run) and the rest.", ""]
    lines += ["| flavour | corner | stages | slower in circuit | worst gap (ps) | mean gap (ps) | mean model (ps) | mean edge (ps) | "
              "mean slew (ps) | mean shape (ps) | mean load (ps) | mean rest (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for flavour, corner in scope:
        mine = [row for row in rows if row["flavour"] == flavour and row["corner"] == corner]
        total = sum(1 for record in records if record["flavour"] == flavour and record["corner"] == corner)
        if not mine:
            lines.append(f"| {flavour} | {corner} | {total} | 0 | - | - | - | - | - | - | - | - |")
            continue
        means = {part: statistics.fmean(row["parts"][part] for row in mine) for part in PARTS}
        lines.append(f"| {flavour} | {corner} | {total} | {len(mine)} | {max(row['gap'] for row in mine):.2f} | "
                     f"{statistics.fmean(row['gap'] for row in mine):.2f} | {means['model']:+.2f} | {means['edge']:+.2f} | "
                     f"{means['slew']:+.2f} | {means['shape']:+.2f} | {means['load']:+.2f} | {means['rest']:+.2f} |")
    lines += ["", "Over every stage, slower or faster in circuit:", "",
              "| flavour | corner | stages | mean gap (ps) | mean model (ps) | mean edge (ps) | mean load (ps) | mean rest (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for flavour, corner in scope:
        mine = [row for row in records if row["flavour"] == flavour and row["corner"] == corner]
        if mine:
            means = {part: statistics.fmean(row["parts"][part] for row in mine) for part in PARTS}
            lines.append(f"| {flavour} | {corner} | {len(mine)} | {statistics.fmean(row['gap'] for row in mine):+.2f} | "
                         f"{means['model']:+.2f} | {means['edge']:+.2f} | {means['load']:+.2f} | {means['rest']:+.2f} |")
    if rows:
        worst = max(rows, key=lambda row: row["gap"])
        share = sum(1 for row in rows if dominant(row["parts"]) == "load")
        lines += ["", f"Of the {len(rows)} slower stages, the load part is the larger in {share} and the edge part in "
                  f"{len(rows) - share}. The worst gap is {worst['gap']:.2f} ps ({worst['gap'] / worst['sta_delay'] * 100:.1f}% of "
                  f"OpenSTA's {worst['sta_delay']:.2f} ps) at {worst['instance']} ({worst['cell']}) {worst['input']} to "
                  f"{worst['output']}, {worst['output_edge']} output, {worst['flavour']} {worst['corner']}: model "
                  f"{worst['parts']['model']:+.2f}, edge {worst['parts']['edge']:+.2f} (slew {worst['parts']['slew']:+.2f}, shape "
                  f"{worst['parts']['shape']:+.2f}), load {worst['parts']['load']:+.2f} and rest {worst['parts']['rest']:+.2f} ps.", ""]
    times, shares, count = median
    lines += ["## Median edge", "",
              f"The median over the {count} input edges that a gate drives in these runs, each normalised to its 10 to 90% time, "
              "is below, with the straight ramp of the same 10 to 90% time beside it (time from the edge's start).", "",
              "| share of swing | time, median gate edge | time, straight ramp |", "|---|---|---|"]
    lines += [f"| {share:.2f} | {time:.3f} | {share / 0.8:.3f} |" for time, share in zip(times, shares)]
    lines += ["", "## Every slower stage", "",
              "| flavour | corner | vector | stage | arc | OpenSTA slew (ps) | circuit slew (ps) | load (fF) | OpenSTA (ps) | circuit (ps) | "
              "gap | model | slew | shape | load | rest |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (-row["gap"])):
        parts = row["parts"]
        lines.append(f"| {row['flavour']} | {row['corner']} | {row['vector']} | {row['instance']} {row['cell'].split('_ASAP7')[0]} | "
                     f"{row['input']}{paths.SYMBOLS[row['input_edge']]} {row['output']}{paths.SYMBOLS[row['output_edge']]} | "
                     f"{row['sta_slew']:.2f} | {row['circuit_slew']:.2f} | {row['sta_load']:.3f} | {row['sta_delay']:.2f} | "
                     f"{row['circuit_delay']:.2f} | {row['gap']:+.2f} | {parts['model']:+.2f} | {parts['slew']:+.2f} | "
                     f"{parts['shape']:+.2f} | {parts['load']:+.2f} | {parts['rest']:+.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
