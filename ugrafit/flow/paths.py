# Timed paths against ngspice

import argparse
import csv
import dataclasses
import itertools
import math
import re
import sys
import time
import types
from pathlib import Path

import numpy as np

from .. import catalogue as cell_catalogue
from .. import edge as input_edge
from .. import corners as corner_table
from .. import kit, measure, pending
from ..errors import MeasureError, UgrafitError
from ..logic import Not, Var, arcs, parse_function
from ..spice import arcrun
from ..spice.engine import SpiceError
from . import sta
from .netlist import NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[2]
TOP = "adder4"
CONSTRAINTS = ROOT / "designs" / "adder4.sdc"
CORNER_FILE = ROOT / "corners.toml"
CATALOGUE = ROOT / "cells.toml"
DECK = ROOT / "ugrafit" / "spice" / "decks" / "path.sp"
FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ss", "ff")
EDGES = {"^": "rise", "v": "fall"}
SYMBOLS = {"rise": "^", "fall": "v"}

LIMIT_PCT = 10.0
PENDING = ROOT / "signoff" / "pending"
PESSIMISM_ROW = "ugrafit:unmet:unconditional-pessimism"
PATHS = 5
VECTORS = 4

# Every flavour and corner, timed at 3.6 minutes on 2 cores against about 5 that the CI budget leaves
SCOPE = tuple((flavour, corner, PATHS, VECTORS) for flavour in FLAVOURS for corner in CORNERS)

# Counts that bound the search
FREE_INPUTS = 16
REPORTED_PATHS = 20000
RETRIES = 2
RESELECTIONS = 2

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

# Four decimals in the reports, so two rounded values agree within two half-units
ROUNDING = 2 * sta.ROUNDING + 1e-9

THRESHOLD_KEYS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                                     "slew_upper_threshold_pct") for edge in ("rise", "fall"))
COLUMNS = ("flavour", "corner", "path", "start", "start_edge", "end", "end_edge", "through", "cells", "vector", "states", "status",
           "sta_conditional_ps", "sta_unconditional_ps", "ngspice_ps", "error_pct", "pessimism_pct", "cond_default_arcs")


class PathError(UgrafitError):
    pass


# Constraints

def sdc_commands(text, path):
    """Commands of an SDC file as token lists, comments and line continuations removed."""
    joined = re.sub(r"\\\n", " ", text)
    commands = []
    for number, line in enumerate(joined.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        tokens = sdc_words(stripped)
        if tokens is None or any(token.startswith("#") for token in tokens) or ";" in stripped:
            raise PathError(f"{path} line {number}: cannot read {stripped!r}")
        commands.append((number, tokens))
    return commands


def sdc_words(line):
    """Words of one Tcl command, keeping bracketed and braced groups whole, or None when a group is not closed."""
    words, current, closing = [], "", []
    for character in line:
        if character in "[{":
            closing.append("]" if character == "[" else "}")
        elif character in "]}":
            if not closing or closing.pop() != character:
                return None
        if character.isspace() and not closing:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if closing:
        return None
    return words + [current] if current else words


def sdc_ports(token, inputs, outputs, path, number):
    """The port bits that a target such as [all_inputs] or [get_ports {a[0]}] names."""
    found = re.fullmatch(r"\[\s*(all_inputs|all_outputs|get_ports\s+(.+?))\s*\]", token)
    if not found:
        raise PathError(f"{path} line {number}: cannot read the target {token}")
    if found.group(1) == "all_inputs":
        return list(inputs)
    if found.group(1) == "all_outputs":
        return list(outputs)
    ports = []
    for name in found.group(2).strip("{}").split():
        bits = [bit for bit in list(inputs) + list(outputs) if bit == name or re.fullmatch(re.escape(name) + r"\[\d+\]", bit)]
        if not bits or any(symbol in name for symbol in "*?"):
            raise PathError(f"{path} line {number}: port {name} is not a port of the design")
        ports += bits
    return ports


def read_constraints(path, inputs, outputs):
    """(input transition in ps, output load in fF) of every port, as {port: value}, from an SDC file."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraint file {path} does not exist")
    transition, load = {}, {}
    for number, tokens in sdc_commands(path.read_text(), path):
        command = tokens[0]
        if command in ("create_clock", "set_input_delay", "set_output_delay"):
            continue
        if command not in ("set_input_transition", "set_load") or len(tokens) != 3:
            raise PathError(f"{path} line {number}: cannot read {' '.join(tokens)!r}")
        try:
            value = float(tokens[1])
        except ValueError:
            raise PathError(f"{path} line {number}: {tokens[1]!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (command == "set_input_transition" and value == 0):
            raise PathError(f"{path} line {number}: {command} {tokens[1]} is out of range")
        target = transition if command == "set_input_transition" else load
        allowed = inputs if command == "set_input_transition" else outputs
        for port in sdc_ports(tokens[2], inputs, outputs, path, number):
            if port not in allowed:
                raise PathError(f"{path} line {number}: {command} on {port}, which is not an {'input' if target is transition else 'output'}")
            target[port] = value
    missing = [port for port in inputs if port not in transition] + [port for port in outputs if port not in load]
    if missing:
        raise PathError(f"{path} sets no input transition or output load on {', '.join(missing)}")
    return transition, load


# Liberty headers

def library_figures(paths, vdd):
    """Thresholds and slew derate shared by every Liberty file, after checking units and supply."""
    figures = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise PathError(f"Liberty file {path} does not exist")
        text = path.read_text()
        header = text[:text.find("cell (")] if "cell (" in text else text
        if not re.search(r'^\s*time_unit : "1ps";', header, re.M) or not re.search(r"^\s*capacitive_load_unit \(1,ff\);", header, re.M):
            raise PathError(f"{path} does not declare time_unit 1ps and capacitive_load_unit (1,ff), the units of the constraints")
        found = {}
        for key in THRESHOLD_KEYS + ("slew_derate_from_library", "nom_voltage"):
            match = re.search(rf"^\s*{key} : (\S+);", header, re.M)
            if not match:
                raise PathError(f"{path} has no {key}")
            try:
                found[key] = float(match.group(1))
            except ValueError:
                raise PathError(f"{path}: {key} {match.group(1)!r} is not a number") from None
        if abs(found.pop("nom_voltage") - vdd) > 1e-6:
            raise PathError(f"{path} is characterised at another supply than the corner's {vdd} V")
        if figures is not None and found != figures:
            raise PathError(f"{path} has other thresholds than {Path(paths[0]).name}")
        figures = found
    if figures is None:
        raise PathError("no Liberty file given")
    return figures


# Logic of the netlist

def level_of(expr, values):
    """Three-valued value of a cell function: 0, 1, or None where an unknown input decides it."""
    if isinstance(expr, Var):
        return values[expr.name]
    if isinstance(expr, Not):
        operand = level_of(expr.operand, values)
        return None if operand is None else 1 - operand
    results = [level_of(operand, values) for operand in expr.operands]
    if expr.kind == "and":
        return 0 if 0 in results else None if None in results else 1
    if expr.kind == "or":
        return 1 if 1 in results else None if None in results else 0
    return None if None in results else sum(results) % 2


@dataclasses.dataclass
class Cell:
    name: str
    output: str
    expr: object
    inputs: tuple
    states: dict  # input pin -> number of side states


class Design:
    """The mapped netlist as logic: cell functions evaluated over its nets."""

    def __init__(self, netlist, top, catalogue):
        try:
            self.module = read_netlist(netlist, top)
        except NetlistError as error:
            raise PathError(str(error)) from None
        self.path = Path(netlist)
        self.inputs = [bit for port in self.module.ports if port.direction == "input" for bit in port.nets()]
        self.outputs = [bit for port in self.module.ports if port.direction == "output" for bit in port.nets()]
        if any(port.direction == "inout" for port in self.module.ports):
            raise PathError(f"{netlist} has an inout port")
        self.alias = {}
        for assign in self.module.assigns:
            if assign.source.startswith("1'b"):
                raise PathError(f"{netlist} line {assign.line}: {assign.target} is tied to a constant")
            self.alias[assign.target] = assign.source
        self.cells, self.instances, drivers = {}, {}, {}
        for instance in self.module.instances:
            if instance.cell not in catalogue:
                raise PathError(f"{netlist}: instance {instance.name} is a {instance.cell}, which is not in the cell catalogue")
            if instance.cell not in self.cells:
                function = catalogue[instance.cell].function
                output, expr = parse_function(function)
                cell_arcs = arcs(function)
                self.cells[instance.cell] = Cell(instance.cell, output, expr, tuple(arc.input for arc in cell_arcs),
                                                 {arc.input: len(arc.states) for arc in cell_arcs})
            cell = self.cells[instance.cell]
            pins = {pin: None if net is None else self.net(net) for pin, net in instance.pins.items()}
            wanted = set(cell.inputs) | {cell.output}
            if set(pins) != wanted or None in pins.values():
                raise PathError(f"{netlist}: instance {instance.name} connects {sorted(pins)}, its cell has {sorted(wanted)}")
            driven = pins[cell.output]
            if driven in drivers or driven in self.inputs:
                raise PathError(f"{netlist}: net {driven} has more than one driver")
            drivers[driven] = instance.name
            self.instances[instance.name] = (instance.cell, pins)

        # Check every net is driven, then order the instances
        read = {net for _, pins in self.instances.values() for net in pins.values()} | {self.net(port) for port in self.outputs}
        undriven = sorted(read - set(drivers) - set(self.inputs))
        if undriven:
            raise PathError(f"{netlist}: net {', '.join(undriven)} has no driver")
        self.order = self.sort()
        self.known = {}

    def net(self, name):
        seen = set()
        while name in self.alias:
            if name in seen:
                raise PathError(f"{self.path}: assigns form a loop through {name}")
            seen.add(name)
            name = self.alias[name]
        return name

    def sort(self):
        """Instances in an order where every input net is known before its reader is evaluated."""
        order, known, pending = [], set(self.inputs), list(self.instances)
        while pending:
            ready = [name for name in pending
                     if all(self.instances[name][1][pin] in known for pin in self.cells[self.instances[name][0]].inputs)]
            if not ready:
                raise PathError(f"{self.path}: a combinational loop runs through {', '.join(sorted(pending)[:5])}")
            for name in ready:
                cell, pins = self.instances[name]
                known.add(pins[self.cells[cell].output])
                order.append(name)
            pending = [name for name in pending if name not in ready]
        return order

    def values(self, levels):
        """Level of every net (0, 1 or None) for {input: level}, where None is an unknown input, as a read-only mapping."""
        missing = [port for port in self.inputs if port not in levels]
        if missing:
            raise PathError(f"no level given for input {', '.join(missing)}")

        # Keep every evaluation, because the path search asks for the same input levels once per path
        key = tuple(levels[port] for port in self.inputs)
        if key in self.known:
            return self.known[key]
        nets = {port: levels[port] for port in self.inputs}
        for name in self.order:
            cell, pins = self.instances[name]
            kind = self.cells[cell]
            nets[pins[kind.output]] = level_of(kind.expr, {pin: nets[pins[pin]] for pin in kind.inputs})
        for port in self.outputs:
            nets[port] = nets[self.net(port)]
        self.known[key] = types.MappingProxyType(nets)
        return self.known[key]

    def pin_paths(self):
        """Every path of the netlist from an input port through one or more cells to an output port.

        Each path is (start, ((instance, input pin), ...), end).
        """
        readers, ends = {}, {}
        for name in self.order:
            cell, pins = self.instances[name]
            for pin in self.cells[cell].inputs:
                readers.setdefault(pins[pin], []).append((name, pin))
        for port in self.outputs:
            ends.setdefault(self.net(port), []).append(port)
        found, pending = set(), [(port, port, ()) for port in self.inputs]
        while pending:
            start, net, stages = pending.pop()
            if stages:
                found.update((start, stages, port) for port in ends.get(net, []))
            for name, pin in readers.get(net, []):
                cell, pins = self.instances[name]
                pending.append((start, pins[self.cells[cell].output], stages + ((name, pin),)))
        return found

    def states_of(self, cell, pin):
        return self.cells[cell].states[pin]


# Paths of the timing report

@dataclasses.dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    delay: float
    slew: float
    load: float


@dataclasses.dataclass(frozen=True)
class TimedPath:
    start: str
    start_edge: str
    end: str
    end_edge: str
    stages: tuple
    delay: float
    wires: float

    @property
    def key(self):
        return (self.start, self.start_edge, self.end, self.end_edge,
                tuple((stage.instance, stage.input, stage.output, stage.input_edge, stage.output_edge) for stage in self.stages))

    @property
    def through(self):
        return " ".join(f"{stage.instance}/{stage.input}{SYMBOLS[stage.input_edge]}{stage.output}{SYMBOLS[stage.output_edge]}"
                        for stage in self.stages)

    @property
    def name(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"


PIN_LINE = re.compile(r"^\s*((?:-?[\d.]+\s+){3,4})([\^v]) (\S+) \((\S+)\)\s*$")
OTHER_LINES = (
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$"),
    re.compile(r"^-+$"),
    re.compile(r"^\s*(?:-?[\d.]+\s+){1,3}clock \S+ \((?:rise|fall) edge\)\s*$"),
    re.compile(r"^\s*(?:-?[\d.]+\s+){1,3}clock network delay \((?:ideal|propagated)\)\s*$"),
    re.compile(r"^\s*(?:-?[\d.]+\s+){1,3}[\^v] input external delay\s*$"),
)


def path_of(block, where):
    """One path of a report_checks block with the fields slew, cap and input_pins."""
    lines = block.splitlines()
    try:
        last = next(number for number, line in enumerate(lines) if line.strip().endswith("data arrival time"))
        first = next(number for number, line in enumerate(lines) if re.match(r"^\s*Cap\s+Slew\s+Delay\s+Time", line))
    except StopIteration:
        raise PathError(f"{where}: a path without its column header or data arrival time") from None
    pins = []
    try:
        for line in lines[first:last]:
            found = PIN_LINE.match(line)
            if found:
                numbers = [float(value) for value in found.group(1).split()]
                cap = numbers[0] if len(numbers) == 4 else None
                pins.append({"slew": numbers[-3], "delay": numbers[-2], "time": numbers[-1], "cap": cap, "edge": EDGES[found.group(2)],
                             "pin": found.group(3), "cell": found.group(4)})
            elif not any(pattern.match(line) for pattern in OTHER_LINES):
                raise PathError(f"{where}: unparsed line {line.strip()!r}")
        arrival = float(lines[last].split()[0])
    except ValueError as error:
        raise PathError(f"{where}: {error}") from None
    if len(pins) < 4 or pins[0]["cell"] != "in" or pins[-1]["cell"] != "out" or len(pins) % 2:
        raise PathError(f"{where}: the path is not an input port, pairs of cell pins and an output port")
    if abs(pins[-1]["time"] - arrival) > ROUNDING:
        raise PathError(f"{where}: the last pin arrives at {pins[-1]['time']} ps, not at the data arrival time {arrival} ps")
    stages, wires = [], 0.0
    for into, out in zip(pins[1:-1:2], pins[2:-1:2]):
        instance, input_pin = into["pin"].rsplit("/", 1) if "/" in into["pin"] else (None, None)
        owner, output_pin = out["pin"].rsplit("/", 1) if "/" in out["pin"] else (None, None)
        if instance is None or instance != owner or into["cell"] != out["cell"] or out["cap"] is None:
            raise PathError(f"{where}: {into['pin']} and {out['pin']} are not an input and output of one cell")
        stages.append(Stage(instance, out["cell"], input_pin, output_pin, into["edge"], out["edge"], out["delay"], into["slew"], out["cap"]))
        wires += into["delay"]
    wires += pins[-1]["delay"]
    return TimedPath(pins[0]["pin"], pins[0]["edge"], pins[-1]["pin"], pins[-1]["edge"], tuple(stages),
                     pins[-1]["time"] - pins[0]["time"], wires)


def read_paths(path):
    """Distinct paths (by pins and edges) of a report_checks report, longest first, each at its largest delay."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"path report {path} does not exist")
    text = path.read_text()
    blocks = re.split(r"^Startpoint: ", text, flags=re.M)
    if blocks[0].strip() and not re.fullmatch(r"\s*No paths found\.\s*", blocks[0]):
        raise PathError(f"{path}: unparsed text before the first path: {blocks[0].strip()[:60]!r}")
    found = {}
    for number, block in enumerate(blocks[1:], 1):
        timed = path_of(block, f"{path} path {number}")
        if timed.key not in found or timed.delay > found[timed.key].delay:
            found[timed.key] = timed
    if not found:
        raise PathError(f"{path} holds no path")
    return sorted(found.values(), key=lambda timed: (-timed.delay, timed.key))


def check_report(design, reported, where):
    """Fail unless the reported paths are exactly the netlist's paths, each through the cells the netlist gives."""
    problems = []
    for timed in reported:
        for stage in timed.stages:
            cell, pins = design.instances.get(stage.instance, (None, None))
            if cell != stage.cell or stage.output != design.cells[cell].output:
                problems.append(f"{timed.name} passes {stage.instance}/{stage.output} of {stage.cell}, which the netlist lacks")
    known = {(timed.start, tuple((stage.instance, stage.input) for stage in timed.stages), timed.end) for timed in reported}
    netlist = design.pin_paths()
    problems += [f"{start} to {end} through {' '.join(f'{instance}/{pin}' for instance, pin in stages)} is not reported"
                 for start, stages, end in sorted(netlist - known)]
    problems += [f"{start} to {end} through {' '.join(f'{instance}/{pin}' for instance, pin in stages)} is not a path of the netlist"
                 for start, stages, end in sorted(known - netlist)]
    if problems:
        raise PathError(f"{where} does not hold the {len(netlist)} paths of {design.path}: {problems[0]}"
                        + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))


def kind_of(cell):
    return cell.split("_ASAP7")[0]


def path_kinds(timed):
    return frozenset(kind_of(stage.cell) for stage in timed.stages)


def cover_paths(reported, sensitised, count, kinds, excluded=()):
    """The paths to compare with the reason each was taken, the unsensitised paths passed over, and the uncovered kinds.

    The longest sensitised path is taken first, then the longest that adds a kind not yet covered, then the longest
    to each output not yet reached, then the longest of the rest, up to count paths. Excluded paths are never taken.
    """
    ordered = sorted((timed for timed in reported if timed.key not in excluded), key=lambda timed: (-timed.delay, timed.key))
    usable = [timed for timed in ordered if timed.key in sensitised]
    picked, passed, most = [], [], {}

    def coverable(covered, slots):
        """The most kinds that slots more sensitised paths can bring the covered kinds to."""
        key = (covered, slots)
        if key not in most:
            options = {path_kinds(timed) - covered for timed in usable} - {frozenset()}
            options = [option for option in options if not any(option < other for other in options)]
            most[key] = max([len(covered)] + [coverable(covered | option, slots - 1) for option in options if slots])
        return most[key]

    def take(wanted, reason, allowed=lambda timed: True):
        taken = {timed.key for timed, _ in picked}
        for timed in ordered:
            if timed.key in taken or not wanted(timed):
                continue
            if timed.key not in sensitised:
                if timed not in passed:
                    passed.append(timed)
                continue
            if allowed(timed):
                picked.append((timed, reason(timed)))
                return True
        return False

    # Take the longest path
    if count < 1 or not take(lambda timed: True, lambda timed: "longest"):
        covered = frozenset()
    else:
        covered = path_kinds(picked[0][0])

    # Add kinds, passing over a path that would leave fewer kinds coverable in the paths that remain
    while len(picked) < count:
        goal = coverable(covered, count - len(picked))
        if goal == len(covered):
            break
        if not take(lambda timed: path_kinds(timed) - covered, lambda timed: "adds " + ", ".join(sorted(path_kinds(timed) - covered)),
                    lambda timed: coverable(covered | path_kinds(timed), count - len(picked) - 1) == goal):
            break
        covered |= path_kinds(picked[-1][0])

    # Reach the other outputs, then fill the budget
    while len(picked) < count:
        reached = {timed.end for timed, _ in picked}
        if not take(lambda timed: timed.end not in reached, lambda timed: f"longest to {timed.end}"):
            break
    while len(picked) < count and take(lambda timed: True, lambda timed: "next longest"):
        pass

    # Give the reason for every kind left out
    covered = frozenset().union(*(path_kinds(timed) for timed, _ in picked))
    uncovered = {}
    for kind in sorted(set(kinds) - covered):
        through = [timed for timed in reported if kind in path_kinds(timed)]
        dropped = [timed for timed in through if timed.key in excluded]
        if not through:
            uncovered[kind] = "no reported path passes through it"
        elif not any(timed.key in sensitised for timed in through):
            uncovered[kind] = f"none of its {len(through)} reported paths is sensitised"
        elif not any(timed.key in sensitised and timed.key not in excluded for timed in through):
            uncovered[kind] = f"a side input moved in ngspice on each of its {len(dropped)} sensitised paths"
        else:
            uncovered[kind] = f"none of its sensitised paths fits in the budget of {count}"
    return picked, passed, uncovered


# Edge reports, with the arcs that case analysis disables

def read_groups(text, where):
    """{(from pin, to pin): [{condition, disabled, edges: {(in, out): (min, max, enabled)}}]} of report_edges output."""
    found, arc, group = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        header = re.fullmatch(r"=== (\S+) (\S+)", line)
        if header:
            arc = (header.group(1), header.group(2))
            if arc in found:
                raise PathError(f"{where} line {number}: arc {arc[0]} to {arc[1]} reported twice")
            found[arc], group = [], None
            continue
        if arc is None:
            raise PathError(f"{where} line {number}: {line.strip()!r} comes before any arc")
        if re.fullmatch(r"\S+ -> \S+ combinational", line):
            group = {"condition": None, "disabled": None, "edges": {}}
            found[arc].append(group)
            continue
        if group is None:
            raise PathError(f"{where} line {number}: {line.strip()!r} comes before any timing group")
        condition = re.fullmatch(r"\s+Condition: (.+)", line)
        if condition and not group["edges"] and group["condition"] is None:
            try:
                group["condition"] = sta.when_levels(condition.group(1))
            except sta.StaError as error:
                raise PathError(f"{where} line {number}: {error}") from None
            continue
        disabled = re.fullmatch(r"\s+Disabled by (.+)", line)
        if disabled and not group["edges"] and group["disabled"] is None:
            group["disabled"] = disabled.group(1).strip()
            continue
        edge = re.fullmatch(r"\s+([\^v]) -> ([\^v]) (\S+):(\S+)( disabled)?", line)
        if edge:
            try:
                low, high = float(edge.group(3)), float(edge.group(4))
            except ValueError:
                raise PathError(f"{where} line {number}: {line.strip()!r} holds no delays") from None
            group["edges"][EDGES[edge.group(1)], EDGES[edge.group(2)]] = (low, high, edge.group(5) is None)
            continue
        raise PathError(f"{where} line {number}: unparsed line {line.strip()!r}")
    if not found or any(not groups or any(not group["edges"] for group in groups) for groups in found.values()):
        raise PathError(f"{where} reports an arc without timing groups or edges")
    return found


def stage_groups(groups, stage):
    arc = (f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}")
    if arc not in groups:
        raise PathError(f"the edge report has no arc {arc[0]} to {arc[1]}")
    return groups[arc]


def worst_states(groups, path):
    """For each stage, the side levels of the conditional group with the largest delay on its edges, or None."""
    found = []
    for stage in path.stages:
        conditional = [(group["edges"][stage.input_edge, stage.output_edge][1], index, group["condition"])
                       for index, group in enumerate(stage_groups(groups, stage))
                       if group["condition"] is not None and (stage.input_edge, stage.output_edge) in group["edges"]]
        found.append(max(conditional, key=lambda item: (item[0], -item[1]))[2] if conditional else None)
    return found


def when_problems(design, path, vector, timed, groups):
    """Stages of a conditional timing that were not timed through the one `when` group of their vector's side state."""
    problems = []
    if timed is None:
        blocked = [f"{stage.instance} {stage.input}->{stage.output} ("
                   + "; ".join(sorted({group["disabled"] for group in stage_groups(groups, stage)})) + ")"
                   for stage in path.stages if all(group["disabled"] is not None for group in stage_groups(groups, stage))]
        return [f"{path.name}: OpenSTA reported no path under case analysis"
                + (f"; every timing group of {', '.join(blocked)} is disabled" if blocked else "")]
    if timed.key != path.key:
        return [f"{path.name}: OpenSTA timed {timed.through} under case analysis, not {path.through}"]
    for stage, side, used in zip(path.stages, vector.states, timed.stages):
        edge = (stage.input_edge, stage.output_edge)
        label = f"{stage.instance} {stage.input}->{stage.output} {SYMBOLS[edge[0]]}{SYMBOLS[edge[1]]}"
        enabled = [group for group in stage_groups(groups, stage)
                   if group["disabled"] is None and edge in group["edges"] and group["edges"][edge][2]]
        multi = design.states_of(stage.cell, stage.input) > 1
        if len(enabled) != 1:
            kinds = ", ".join("unconditional" if group["condition"] is None else state_text(group["condition"]) for group in enabled)
            problems.append(f"{label}: {len(enabled)} timing groups enabled ({kinds or 'none'}), not one")
            continue
        group = enabled[0]
        if multi and group["condition"] is None:
            problems.append(f"{label}: timed through the unconditional group, not a `when` group")
            continue
        if multi and group["condition"] != dict(side):
            problems.append(f"{label}: timed through `when` {state_text(group['condition'])}, where the vector sets {state_text(dict(side))}")
            continue
        low, high, _ = group["edges"][edge]
        if abs(used.delay - high) > ROUNDING and abs(used.delay - low) > ROUNDING:
            problems.append(f"{label}: stage delay {used.delay:.4f} ps is not the enabled group's {low:.4f}:{high:.4f} ps")
    return problems


def blocked_defaults(design, path, groups):
    """Single-state stages whose one timing group is disabled as a cond default arc and by nothing else.

    OpenSTA 3.1.0 marks the unconditional group of a pin that has no `when` group as a cond default arc when other
    pins of the same cell have `when` groups (OAI21xp5 A1 and A2 beside B), so with sta_cond_default_arcs_enabled
    at 0 the stage has no enabled arc at all.
    """
    return [stage for stage in path.stages if design.states_of(stage.cell, stage.input) == 1
            and [group["disabled"] for group in stage_groups(groups, stage)] == ["cond_default"]]


def state_text(levels):
    return "*".join(pin if level else f"!{pin}" for pin, level in sorted(dict(levels).items())) or "-"


# Sensitisation

@dataclasses.dataclass(frozen=True)
class Vector:
    toggled: str
    levels: tuple  # (input, level) of every steady input
    states: tuple  # side levels of each stage, as ((pin, level), ...)
    worst: int = 0

    @property
    def text(self):
        return " ".join(f"{port}={level}" for port, level in self.levels)


def sensitisation(design, path, levels):
    """Side levels of every stage when the steady inputs take levels, or PathError saying why the path is not sensitised."""
    levels = dict(levels)
    if path.start in levels:
        raise PathError(f"{path.name}: the toggled input {path.start} is given a steady level")
    unknown = design.values({**levels, path.start: None})
    before = design.values({**levels, path.start: 0 if path.start_edge == "rise" else 1})
    after = design.values({**levels, path.start: 1 if path.start_edge == "rise" else 0})
    states = []
    for stage in path.stages:
        cell, pins = design.instances.get(stage.instance, (None, None))
        if cell != stage.cell:
            raise PathError(f"{path.name}: {stage.instance} is not a {stage.cell} in {design.path}")
        side = []
        for pin in design.cells[cell].inputs:
            if pin == stage.input:
                continue
            if unknown[pins[pin]] is None:
                raise PathError(f"{path.name}: side input {stage.instance}/{pin} ({pins[pin]}) follows the toggled input")
            side.append((pin, unknown[pins[pin]]))
        for pin, edge in ((stage.input, stage.input_edge), (stage.output, stage.output_edge)):
            net = pins[pin]
            wanted = (0, 1) if edge == "rise" else (1, 0)
            if (before[net], after[net]) != wanted:
                raise PathError(f"{path.name}: {stage.instance}/{pin} goes {before[net]} to {after[net]}, not {edge}")
        states.append(tuple(side))
    end = design.net(path.end)
    if (before[end], after[end]) != ((0, 1) if path.end_edge == "rise" else (1, 0)):
        raise PathError(f"{path.name}: output {path.end} does not {path.end_edge}")
    return tuple(states)


def sensitising_vectors(design, path, worst=None):
    """Every vector of the steady inputs that sensitises the path, with how many stages it puts in their worst state."""
    free = [port for port in design.inputs if port != path.start]
    if len(free) > FREE_INPUTS:
        raise PathError(f"{design.path} has {len(free)} steady inputs, more than the {FREE_INPUTS} that are searched")
    worst = worst or [None] * len(path.stages)
    found = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = tuple(zip(free, bits))
        try:
            states = sensitisation(design, path, levels)
        except PathError:
            continue
        matches = sum(1 for state, target in zip(states, worst) if target is not None and dict(state) == target)
        found.append(Vector(path.start, levels, states, matches))
    return found


def choose_vectors(vectors, count, estimates=None):
    """Up to count vectors with distinct side states, most worst-state stages first, then the largest estimated delay."""
    estimates = estimates or {}
    first = {}
    for vector in vectors:
        first.setdefault(vector.states, vector)
    ranked = sorted(first.values(), key=lambda vector: (-vector.worst, -estimates.get(vector.states, 0.0), vector.levels))
    return ranked[:count]


def estimate(groups, path, states):
    """Sum of the conditional group delays that a set of side states selects, for ranking vectors."""
    total = 0.0
    for stage, side in zip(path.stages, states):
        for group in stage_groups(groups, stage):
            if group["condition"] == dict(side) and (stage.input_edge, stage.output_edge) in group["edges"]:
                total += group["edges"][stage.input_edge, stage.output_edge][1]
    return total


# OpenSTA sessions

def tcl_name(name):
    return "{" + name + "}"


def read_design_tcl(libraries, netlist, constraints, cond_default):
    lines = [f"set sta_cond_default_arcs_enabled {1 if cond_default else 0}"]
    lines += [f"read_liberty {tcl_name(str(library))}" for library in libraries]
    lines += [f"read_verilog {tcl_name(str(netlist))}", f"link_design {TOP}", f"read_sdc {tcl_name(str(constraints))}"]
    return lines


def edges_tcl(arcs_wanted, target):
    lines = [f"sta::redirect_file_begin {tcl_name(str(target))}"]
    for source, sink in arcs_wanted:
        lines += [f'puts "=== {source} {sink}"',
                  f"report_edges -from [get_pins {tcl_name(source)}] -to [get_pins {tcl_name(sink)}] -digits 4"]
    return lines + ["sta::redirect_file_end"]


def base_session(context, folder):
    """Every path of the design and the edges of every cell arc, timed without case analysis and with default arcs."""
    folder.mkdir(parents=True, exist_ok=True)
    report, edges = folder / "paths.rpt", folder / "edges.rpt"
    arcs_wanted = [(f"{name}/{pin}", f"{name}/{context.design.cells[cell].output}")
                   for name, (cell, _) in sorted(context.design.instances.items()) for pin in context.design.cells[cell].inputs]
    lines = read_design_tcl(context.libraries, context.netlist, context.constraints, True)
    lines += [f"report_checks -path_delay max -group_path_count {REPORTED_PATHS} -endpoint_path_count {REPORTED_PATHS} "
              f"-fields {{slew cap input_pins}} -digits 4 > {tcl_name(str(report))}"]
    lines += edges_tcl(arcs_wanted, edges)
    script = folder / "paths.tcl"
    script.write_text("\n".join(lines) + "\n")
    run_session(script, folder / "paths.log.txt")
    return read_paths(report), read_groups(edges.read_text() if edges.is_file() else "", edges)


def vector_session(context, path, vector, folder, name, cond_default=False):
    """The path timed under case analysis of one vector: (the path OpenSTA reports, the edges of its stages)."""
    folder.mkdir(parents=True, exist_ok=True)
    report, edges = folder / f"{name}.rpt", folder / f"{name}_edges.rpt"
    lines = read_design_tcl(context.libraries, context.netlist, context.constraints, cond_default)
    lines += [f"set_case_analysis {level} [get_ports {tcl_name(port)}]" for port, level in vector.levels]
    through = [f"-{path.start_edge}_from [get_ports {tcl_name(path.start)}]"]
    for stage in path.stages:
        through += [f"-{stage.input_edge}_through [get_pins {tcl_name(stage.instance + '/' + stage.input)}]",
                    f"-{stage.output_edge}_through [get_pins {tcl_name(stage.instance + '/' + stage.output)}]"]
    through += [f"-{path.end_edge}_to [get_ports {tcl_name(path.end)}]"]
    lines += [f"report_checks -path_delay max {' '.join(through)} -fields {{slew cap input_pins}} -digits 4 > {tcl_name(str(report))}"]
    lines += edges_tcl([(f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}") for stage in path.stages], edges)
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    run_session(script, folder / f"{name}.log.txt")
    text = report.read_text() if report.is_file() else ""
    timed = None if re.fullmatch(r"\s*No paths found\.\s*", text) else read_paths(report)[0]
    return timed, read_groups(edges.read_text() if edges.is_file() else "", edges)


def run_session(script, log):
    try:
        sta.run_sta(script, {}, log)
    except sta.StaError as error:
        raise PathError(str(error)) from None


# ngspice runs

def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def deck_template():
    if not DECK.is_file():
        raise PathError(f"deck template {DECK} does not exist")
    return DECK.read_text()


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


# Comparison

def compare(conditional, unconditional, simulated, limit=LIMIT_PCT):
    """(error in %, pessimism in %, problems) of one path and vector against its ngspice delay."""
    for label, value in (("conditional delay", conditional), ("unconditional delay", unconditional), ("ngspice delay", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"{label} {value!r} is not a number")
    if simulated <= 0:
        raise PathError(f"ngspice delay {simulated!r} ps is not positive")
    error = 100 * (conditional - simulated) / simulated
    pessimism = 100 * (unconditional - simulated) / simulated
    problems = []
    if abs(error) > limit:
        problems.append(f"OpenSTA {conditional:.2f} ps against ngspice {simulated:.2f} ps, error {error:+.2f}% (bound {limit:g}%)")
    return error, pessimism, problems


def pessimism_misses(rows):
    """The compared rows whose unconditional delay lies below ngspice, one line each."""
    return [miss_text(row) for row in rows if row.get("status") == "compared" and float(row["pessimism_pct"]) < 0]


def miss_text(row):
    return (f"{row['flavour']} {row['corner']} path {row['path']} {row['start']}->{row['end']} ({row['vector']}): unconditional "
            f"{float(row['sta_unconditional_ps']):.2f} ps below ngspice {float(row['ngspice_ps']):.2f} ps "
            f"({float(row['pessimism_pct']):+.2f}%)")


def pessimism_row(path=PENDING):
    """The reason of the pending row of the pessimism property, or None when the list holds no such row."""
    try:
        rows = dict(pending.read_pending(path))
    except ValueError as error:
        raise PathError(str(error)) from None
    return rows.get(PESSIMISM_ROW)


def pessimism_problems(rows, reason):
    """(problems, listed misses) of the requirement that the unconditional delay is at least ngspice's on every vector.

    A miss is listed when the pending row of the property names its path as 'START to END'; any other fails.
    """
    problems, listed = [], []
    for row in rows:
        if row.get("status") != "compared" or float(row["pessimism_pct"]) >= 0:
            continue
        named = rf"(?<![\w\[\]]){re.escape(row['start'])} to {re.escape(row['end'])}(?![\w\[])"
        if reason is not None and re.search(named, reason):
            listed.append(miss_text(row))
        else:
            problems.append(f"{miss_text(row)}, and {PESSIMISM_ROW} on signoff/pending does not name {row['start']} to {row['end']}")
    return problems, listed


def worst_row(rows):
    """The compared row with the largest error magnitude, or None."""
    compared = [row for row in rows if row.get("status") == "compared"]
    if not compared:
        return None
    return max(compared, key=lambda row: abs(float(row["error_pct"])))


def spice_delay(result, index):
    """The path delay of request index of a worker's answer, failing on an error or a garbled answer."""
    if not isinstance(result, dict) or "name" not in result:
        raise PathError(f"ngspice result {result!r} is garbled")
    if "error" in result:
        raise PathError(f"ngspice run {result['name']} failed: {result['error']}")
    try:
        value = result["results"][index]["delay"]
        stages = result["results"][index]["stages"]
    except (KeyError, IndexError, TypeError):
        raise PathError(f"ngspice run {result['name']} holds no delay for request {index}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"ngspice run {result['name']}: delay {value!r} is not a positive number")
    return float(value), [float(stage) for stage in stages]


# One flavour and corner

@dataclasses.dataclass
class Context:
    flavour: str
    corner: object
    design: Design
    netlist: Path
    libraries: list
    constraints: Path
    transition: dict
    load: dict
    figures: dict


def prepare(build, flavour, corner, constraints=CONSTRAINTS, corner_file=CORNER_FILE, catalogue_file=CATALOGUE):
    build = Path(build)
    table = corner_table.load_corners(corner_file, names=[corner])
    catalogue = cell_catalogue.load_catalogue(catalogue_file)
    netlist = build / "design" / flavour / f"{TOP}.v"
    if not netlist.is_file():
        raise PathError(f"netlist {netlist} does not exist")
    design = Design(netlist, TOP, catalogue)
    libraries = [build / "lib" / corner / f"{cell}.lib" for cell in sorted(design.cells)]
    figures = library_figures(libraries, table[corner].vdd)
    transition, load = read_constraints(constraints, design.inputs, design.outputs)
    return Context(flavour, table[corner], design, netlist, libraries, Path(constraints), transition, load, figures)


def subcircuits(context):
    """Rewritten subcircuits of every cell of the netlist, and their ports."""
    catalogue = cell_catalogue.load_catalogue(CATALOGUE)
    texts, ports = [], {}
    for cell in sorted(context.design.cells):
        extracted = kit.extract_cell(kit.netlist_path(catalogue[cell]), cell)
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
                "name": f"{context.flavour}/{context.corner.name} {vector.toggled} {vector.text}", "design": TOP,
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


def select_paths(context, reported, groups, paths, vectors, log, label, excluded=()):
    """(path, chosen vectors, vectors found, side states, reason) of the selected paths, the unsensitised paths passed
    over, and {kind: reason} of the netlist's kinds that no selected path passes through."""
    found = {timed.key: sensitising_vectors(context.design, timed, worst_states(groups, timed)) for timed in reported}
    kinds = {kind_of(cell) for cell in context.design.cells}
    picked, unsensitised, uncovered = cover_paths(reported, {key for key, vectors in found.items() if vectors}, paths, kinds,
                                                  excluded)
    log(f"paths {label}: {sum(1 for vectors in found.values() if vectors)} of {len(reported)} paths sensitised")
    for timed in unsensitised:
        log(f"paths {label}: {timed.name} through {timed.through} is not sensitised by any vector")

    chosen = []
    for timed, reason in picked:
        estimates = {vector.states: estimate(groups, timed, vector.states) for vector in found[timed.key]}
        chosen_vectors = choose_vectors(found[timed.key], vectors, estimates)
        chosen.append((timed, chosen_vectors, len(found[timed.key]), len(estimates), reason))
        multi = sum(1 for stage in timed.stages if context.design.states_of(stage.cell, stage.input) > 1)
        log(f"paths {label}: path {len(chosen)} {timed.name} ({timed.delay:.2f} ps, {reason}) through {timed.through}: "
            f"{len(found[timed.key])} vectors with {len(estimates)} side states, {len(chosen_vectors)} chosen, the first with "
            f"{chosen_vectors[0].worst} of {multi} multi-state stages in their worst state")
    for kind, reason in uncovered.items():
        log(f"paths {label}: no selected path passes through {kind}, because {reason}")
    return chosen, unsensitised, uncovered


def time_vector(context, timed, vector, folder, name, log, label):
    """(OpenSTA's path under case analysis, arc problems, the cond default setting it was timed with)."""
    conditional, groups = vector_session(context, timed, vector, folder, name)
    setting = 0
    blocked = blocked_defaults(context.design, timed, groups) if conditional is None else []
    if blocked:
        # Time the vector again with the cond default arcs left enabled. Under case analysis OpenSTA still disables a
        # default group once a `when` group of the same pins evaluates to 1, and when_problems fails any multi-state
        # stage that is not timed through its one `when` group.
        log(f"paths {label}: {name} has no path with the cond default arcs disabled, since "
            f"{', '.join(f'{stage.instance} {stage.input}->{stage.output}' for stage in blocked)} has no other timing group; "
            f"timing it again with them enabled")
        conditional, groups = vector_session(context, timed, vector, folder, f"{name}_default_arcs", cond_default=True)
        setting = 1
    found = when_problems(context.design, timed, vector, conditional, groups)
    log(f"paths {label}: {name} timed in OpenSTA, {f'{conditional.delay:.2f} ps' if conditional else 'no path'}, "
        f"{len(found)} arc problems")
    return conditional, found, setting


def time_paths(context, chosen, sessions, log, label):
    """Every vector of the chosen paths timed in its own OpenSTA session: [(path, vector)] and [(path number, timing)]."""
    selected, timings = [], []
    for path_number, (timed, picked, *_) in enumerate(chosen, 1):
        for vector_number, vector in enumerate(picked, 1):
            timings.append((path_number, *time_vector(context, timed, vector, sessions, f"path{path_number}_vector{vector_number}",
                                                      log, label)))
            selected.append((timed, vector))
    return selected, timings


def job_key(job):
    return repr((job["name"], job["requests"], job["sides"], job["window"], job["step"]))


def moving_sides(design, chosen, selected, jobs, answers):
    """(path, ngspice message) of each path taken for its kinds whose vector has a side input that moves in ngspice."""
    for_kinds = {timed.key for timed, *_, reason in chosen if reason.startswith("adds ")}
    found = {}
    for job in jobs:
        message = answers.get(job["name"], {}).get("error", "")
        moved = re.search(r"side input (\S+) moves", message)
        if not moved:
            continue
        for owner in job["owners"]:
            timed, vector = selected[owner]
            sides = {node(design.instances[stage.instance][1][pin]) for stage, state in zip(timed.stages, vector.states)
                     for pin, _ in state}
            if timed.key in for_kinds and moved.group(1) in sides:
                found.setdefault(timed.key, (timed, message))
    return list(found.values())


def check(build, flavour, corner, paths=PATHS, vectors=VECTORS, workers=2, out=None, pool=None, work=None, log=print):
    """Time the selected paths of one flavour and corner in OpenSTA per sensitising vector and in ngspice.

    Returns (rows, problems, coverage), where coverage is (the kinds on compared paths, {kind: reason} of the others).
    """
    out = Path(out if out is not None else Path(build) / "design" / flavour / corner)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{flavour} {corner}"
    started = time.perf_counter()
    context = prepare(build, flavour, corner)
    sessions = out / "paths"
    log(f"paths {label}: reading every path of {context.netlist} in OpenSTA")
    reported, groups = base_session(context, sessions)
    check_report(context.design, reported, sessions / "paths.rpt")
    log(f"paths {label}: {len(reported)} distinct paths, every path of the netlist among them, the longest "
        f"{reported[0].delay:.2f} ps ({reported[0].name})")

    subckts, ports = subcircuits(context)
    instances = instance_lines(context, ports)
    longest = {}
    for timed in reported:
        longest[timed.start] = max(longest.get(timed.start, 0.0), timed.delay)
    work = Path(work) if work else Path(build) / "work" / "paths"

    # Select the paths, time each vector in OpenSTA and simulate each toggled input and vector once. A path taken for
    # its kinds can be sensitised in logic and still have a side input that glitches past the steadiness band in
    # ngspice (a[1] rise to gt at SL ff), so such a path is dropped and the paths are selected again.
    excluded, answered = {}, {}
    for attempt in range(RESELECTIONS + 1):
        chosen, unsensitised, uncovered = select_paths(context, reported, groups, paths, vectors, log, label, excluded)
        selected, timings = time_paths(context, chosen, sessions, log, label)
        jobs = plan_runs(context, selected, subckts, instances, longest)
        fresh = [job for job in jobs if job_key(job) not in answered]
        made = simulate(fresh, workers, pool, work, log, label)
        answered.update({job_key(job): made[job["name"]] for job in fresh if job["name"] in made})
        answers = {job["name"]: answered[job_key(job)] for job in jobs if job_key(job) in answered}
        moved = moving_sides(context.design, chosen, selected, jobs, answers)
        if not moved or attempt == RESELECTIONS:
            break
        for timed, message in moved:
            log(f"paths {label}: {timed.name} through {timed.through} is dropped, since {message}; selecting again")
            excluded[timed.key] = (timed, message)
    problems = []
    if len(chosen) < paths:
        problems.append(f"{label}: {len(chosen)} sensitised paths among the {len(reported)} reported, fewer than {paths}")

    # Compare
    rows = []
    for job in jobs:
        for index, owner in enumerate(job["owners"]):
            timed, vector = selected[owner]
            path_number, conditional, found, setting = timings[owner]
            row = {**row_of(flavour, corner, path_number, timed, vector, conditional), "cond_default_arcs": setting, "order": owner}
            rows.append(row)
            named = f"{label} path {path_number} {timed.name} ({vector.text})"
            problems += [f"{named}: {problem}" for problem in found]
            try:
                answer = answers[job["name"]]
                simulated, stages = spice_delay(answer, index)
            except (PathError, KeyError) as error:
                row["status"] = "failed"
                problems.append(f"{named}: {error}")
                continue
            row.update(ngspice_ps=f"{simulated:.4f}", ngspice_s=f"{answer['seconds']:.2f}",
                       ngspice_stages_ps=" ".join(f"{value:.2f}" for value in stages))
            if found:
                row["status"] = "failed"
                continue
            error, pessimism, more = compare(conditional.delay, timed.delay, simulated)
            row.update(status="compared", error_pct=f"{error:.3f}", pessimism_pct=f"{pessimism:.3f}")
            problems += [f"{named}: {problem}" for problem in more]
    for number, timed in enumerate(unsensitised):
        rows.append({**row_of(flavour, corner, "", timed, None, None), "status": "not sensitised", "order": len(selected) + number})
    for number, (timed, _) in enumerate(excluded.values()):
        rows.append({**row_of(flavour, corner, "", timed, None, None), "status": "side input moves",
                     "order": len(selected) + len(unsensitised) + number})
    rows.sort(key=lambda row: row["order"])

    # Name the kinds on compared paths, and why each other kind is on none
    covered = sorted({kind_of(cell) for row in rows if row["status"] == "compared" for cell in row["cells"].split()})
    missing = {kind: uncovered.get(kind, "no vector of its selected paths was compared")
               for kind in sorted({kind_of(cell) for cell in context.design.cells} - set(covered))}
    coverage = (covered, missing)

    seconds = time.perf_counter() - started
    write_reports(out, label, rows, problems, seconds, list(answered.values()), chosen, coverage, list(excluded.values()))
    worst = worst_row(rows)
    log(f"paths {label}: {sum(1 for row in rows if row['status'] == 'compared')} compared, worst error "
        f"{float(worst['error_pct']) if worst else float('nan'):+.2f}%, {len(problems)} problems, {seconds:.1f} s; "
        f"{coverage_text(coverage)}")
    return rows, problems, coverage


def coverage_text(coverage):
    covered, missing = coverage
    text = f"kinds on compared paths {len(covered)} of {len(covered) + len(missing)} ({', '.join(covered) or 'none'})"
    return text + "".join(f"; {kind} on none, since {reason}" for kind, reason in missing.items())


def row_of(flavour, corner, number, timed, vector, conditional):
    arcs_used = " ".join(f"{stage.instance}:{state_text(state)}" for stage, state in zip(timed.stages, vector.states)
                         if state) if vector else ""
    return {"flavour": flavour, "corner": corner, "path": number, "start": timed.start, "start_edge": timed.start_edge,
            "end": timed.end, "end_edge": timed.end_edge, "through": timed.through, "cells": " ".join(stage.cell for stage in timed.stages),
            "vector": vector.text if vector else "none",
            "states": arcs_used, "status": "", "sta_conditional_ps": f"{conditional.delay:.4f}" if conditional else "",
            "sta_unconditional_ps": f"{timed.delay:.4f}", "ngspice_ps": "", "error_pct": "", "pessimism_pct": "",
            "cond_default_arcs": "", "ngspice_stages_ps": "", "ngspice_s": "",
            "sta_stages_ps": " ".join(f"{stage.delay:.2f}" for stage in conditional.stages) if conditional else ""}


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


# Reports

CSV_COLUMNS = COLUMNS + ("sta_stages_ps", "ngspice_stages_ps", "ngspice_s")


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def row_lines(rows, with_place=False):
    place = "| flavour | corner " if with_place else ""
    lines = [place + "| path | through | vector | when states | default arcs | OpenSTA conditional (ps) | unconditional (ps) | "
             "ngspice (ps) | error (%) | pessimism (%) | status |",
             "|---" * (11 + 2 * with_place) + "|"]
    for row in rows:
        lines.append((f"| {row['flavour']} | {row['corner']} " if with_place else "")
                     + f"| {row['path']} {row['start']} {row['start_edge']} to {row['end']} {row['end_edge']} | {row['through']} | "
                     f"{row['vector']} | {row['states'] or '-'} | {row['cond_default_arcs']} | {row['sta_conditional_ps'] or '-'} | "
                     f"{row['sta_unconditional_ps']} | {row['ngspice_ps'] or '-'} | {row['error_pct'] or '-'} | "
                     f"{row['pessimism_pct'] or '-'} | {row['status']} |")
    return lines


def kinds_lines(coverage):
    covered, missing = coverage
    lines = [f"The compared paths pass through {', '.join(covered) or 'no cell'}."]
    lines += [f"No compared path passes through {kind}, because {reason}." for kind, reason in missing.items()]
    return lines


def write_reports(out, label, rows, problems, seconds, answers, chosen, coverage, dropped=()):
    write_csv(out / "paths.csv", rows)
    runs = sorted(answer["seconds"] for answer in answers if "error" not in answer)
    lines = [f"# Timed paths of {label}", "",
             f"The check took {seconds:.1f} s with {len(answers)} whole-netlist runs"
             + (f" of {runs[0]:.1f} to {runs[-1]:.1f} s each." if runs else "."), "",
             "| path | taken as | delay without case analysis (ps) | sensitising vectors | distinct side states | vectors run |",
             "|---|---|---|---|---|---|"]
    for number, (timed, picked, found, states, reason) in enumerate(chosen, 1):
        lines.append(f"| {number} {timed.name} | {reason} | {timed.delay:.4f} | {found} | {states} | {len(picked)} |")
    lines += [""] + [f"{timed.name} through {timed.through} was taken for its kinds and dropped, since {message}."
                     for timed, message in dropped]
    lines += kinds_lines(coverage) + [""] + row_lines(rows)
    lines += ["", "Problems:" if problems else "No problems."] + [f"- {problem}" for problem in problems]
    (out / "paths.md").write_text("\n".join(lines) + "\n")


def plotting():
    try:
        import matplotlib
    except ImportError:
        raise PathError("matplotlib is not installed. Install it with `pip install matplotlib`") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def draw_histogram(path, rows):
    compared = [row for row in rows if row["status"] == "compared"]
    if not compared:
        raise PathError("no compared path to draw")
    errors = [float(row["error_pct"]) for row in compared]
    pessimism = [float(row["pessimism_pct"]) for row in compared]
    top = max([LIMIT_PCT * 1.2] + [abs(value) * 1.05 for value in errors + pessimism])
    edges = [-top + 2 * top * k / 48 for k in range(49)]
    plt = plotting()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.hist([errors, pessimism], bins=edges, label=["OpenSTA with case analysis", "unconditional"], color=["tab:blue", "tab:gray"])
    for side in (-1, 1):
        axes.axvline(side * LIMIT_PCT, color="tab:red", linestyle="--", label=f"bound {LIMIT_PCT:g}%" if side > 0 else None)
    axes.set_xlabel("path delay against ngspice, (OpenSTA - ngspice) / ngspice (%)")
    axes.set_ylabel("paths and vectors")
    axes.set_title(f"Timed paths: {len(errors)} vectors, worst error {max(errors, key=abs):+.2f}%")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# All flavours and corners

def sum_bit_row(rows):
    """The compared vector of a path to a sum bit through an XOR2xp5 with the largest gap between its two delays, or None."""
    found = [row for row in rows if row["status"] == "compared" and row["end"].startswith("sum")
             and row["cells"].split()[-1].startswith("XOR2xp5")]
    if not found:
        return None
    return max(found, key=lambda row: (float(row["sta_unconditional_ps"]) - float(row["sta_conditional_ps"]), -row["order"]))


def run(build="build", out=None, reports=None, scope=SCOPE, workers=2, work=None, log=print, pending_list=PENDING):
    """The path check over the scope, each flavour and corner in OUT/FLAVOUR/CORNER, the summary in REPORTS: (rows, problems)."""
    build = Path(build)
    out = Path(out) if out is not None else build / "design"
    reports = Path(reports) if reports is not None else build / "reports"
    work = Path(work) if work is not None else build / "work" / "paths"
    started = time.perf_counter()
    rows, problems, timings, coverage = [], [], [], {}
    work.mkdir(parents=True, exist_ok=True)
    # End the workers at once on an error or a stop, rather than letting them run the queue out
    pool = arcrun.pool(workers, work)
    try:
        for flavour, corner, paths, vectors in scope:
            begun = time.perf_counter()
            found, more, coverage[flavour, corner] = check(build, flavour, corner, paths, vectors, workers, out / flavour / corner,
                                                           pool=pool, log=log)
            timings.append((flavour, corner, paths, vectors, time.perf_counter() - begun))
            rows += found
            problems += more
    except BaseException:
        pool.terminate()
        pool.join()
        raise
    pool.close()
    pool.join()
    seconds = time.perf_counter() - started
    reports.mkdir(parents=True, exist_ok=True)
    # Hold the unconditional delay at or above ngspice's
    more, listed = pessimism_problems(rows, pessimism_row(pending_list))
    problems += more
    for miss in listed:
        log(f"listed miss: {miss}")

    write_summary(reports, rows, problems, timings, seconds, workers, coverage)
    log(f"paths: {len(rows)} rows, {len(problems)} problems in {seconds:.1f} s; wrote {reports / 'paths.md'}")
    return rows, problems


def write_summary(reports, rows, problems, timings, seconds, workers, coverage):
    write_csv(reports / "paths.csv", rows)
    draw_histogram(reports / "paths.png", rows)
    runs = sorted({(row["flavour"], row["corner"], row["start"], row["vector"]): float(row["ngspice_s"])
                   for row in rows if row["ngspice_s"]}.values())
    lines = ["# Timed paths", ""]
    if runs:
        lines += [f"The check ran {len(runs)} whole-netlist transients in {seconds:.0f} s with {workers} workers. One transient took "
                  f"{runs[len(runs) // 2]:.1f} s (median, {runs[0]:.1f} to {runs[-1]:.1f} s).", ""]
    lines += ["| flavour | corner | paths asked | vectors per path at most | vectors compared | not sensitised | kinds covered | "
              "worst error (%) | least pessimism (%) | problems | time (s) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    sums = []
    for flavour, corner, paths, vectors, taken in timings:
        mine = [row for row in rows if row["flavour"] == flavour and row["corner"] == corner]
        compared = [row for row in mine if row["status"] == "compared"]
        worst = worst_row(mine)
        least = min((float(row["pessimism_pct"]) for row in compared), default=None)
        count = sum(1 for problem in problems if problem.startswith(f"{flavour} {corner}"))
        unsensitised = sum(1 for row in mine if row["status"] == "not sensitised")
        worst_text = f"{float(worst['error_pct']):+.2f}" if worst else "-"
        least_text = f"{least:+.2f}" if least is not None else "-"
        covered, missing = coverage[flavour, corner]
        lines.append(f"| {flavour} | {corner} | {paths} | {vectors} | {len(compared)} | {unsensitised} | "
                     f"{len(covered)} of {len(covered) + len(missing)} | {worst_text} | {least_text} | {count} | {taken:.0f} |")
        found = sum_bit_row(mine)
        if found:
            sums.append(f"| {flavour} | {corner} | {found['start']} {found['start_edge']} to {found['end']} {found['end_edge']} | "
                        f"{found['vector']} | {found['sta_conditional_ps']} | {found['sta_unconditional_ps']} | {found['ngspice_ps']} | "
                        f"{found['error_pct']} | {found['pessimism_pct']} |")
    ran = {(flavour, corner) for flavour, corner, *_ in timings}
    skipped = [f"{flavour} {corner}" for flavour in FLAVOURS for corner in CORNERS if (flavour, corner) not in ran]
    lines += ["", f"These flavours and corners were not run: {', '.join(skipped)}." if skipped else "Every flavour and corner was run.", ""]
    lines += ["| flavour | corner | kinds on compared paths | kinds on no compared path |", "|---|---|---|---|"]
    for flavour, corner, *_ in timings:
        covered, missing = coverage[flavour, corner]
        lines.append(f"| {flavour} | {corner} | {', '.join(covered) or 'none'} | "
                     f"{'; '.join(f'{kind} ({reason})' for kind, reason in missing.items()) or 'none'} |")
    lines += ["", f"The error is (OpenSTA - ngspice) / ngspice of the path delay from the input's 50% to the output's 50%. OpenSTA times "
              "each vector under case analysis of its steady inputs with `sta_cond_default_arcs_enabled` at 0, or at 1 where the "
              "column default arcs says so, and every multi-state stage must be timed through its one `when` group. The error must "
              f"stay within {LIMIT_PCT:g}%. The pessimism is the same figure for the delay of the path without case analysis. "
              "It must not be negative. A vector where it is fails the check, unless the row "
              f"{PESSIMISM_ROW} on signoff/pending names its path, which makes it a listed miss. "
              f"{len(pessimism_misses(rows))} of the {sum(1 for row in rows if row['status'] == 'compared')} compared vectors "
              "lie below ngspice.", "", "![path errors](paths.png)", ""]
    if sums:
        lines += ["The compared path to a sum bit through an XOR2xp5 with the largest gap between its unconditional and its "
                  "conditional delay is shown below for each flavour and corner.", "",
                  "| flavour | corner | path | vector | conditional (ps) | unconditional (ps) | ngspice (ps) | error (%) | pessimism (%) |",
                  "|---|---|---|---|---|---|---|---|---|"] + sums + [""]
    lines += ["The vectors run are listed below. The longer paths that were passed over because no vector sensitises them are "
              "listed in each flavour and corner's own report (design/FLAVOUR/CORNER/paths.md) and in paths.csv.", ""]
    lines += row_lines([row for row in rows if row["status"] != "not sensitised"], with_place=True)
    lines += ["", "Problems:" if problems else "No problems."] + [f"- {problem}" for problem in problems]
    (reports / "paths.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugrafit.flow.paths", description="Time the longest paths in OpenSTA and ngspice.")
    parser.add_argument("--build", default="build", help="build folder to read (lib, design)")
    parser.add_argument("--out", help="folder for each flavour and corner's reports (BUILD/design)")
    parser.add_argument("--reports", help="folder for the summary and histogram (BUILD/reports)")
    parser.add_argument("--work", help="folder for the ngspice run folders (BUILD/work/paths)")
    parser.add_argument("-j", "--workers", type=int, default=2)
    parser.add_argument("--only", nargs=2, metavar=("FLAVOUR", "CORNER"), help="run one flavour and corner of the scope")
    arguments = parser.parse_args(argv)
    scope = [entry for entry in SCOPE if arguments.only is None or list(entry[:2]) == arguments.only]
    if not scope:
        parser.error(f"{' '.join(arguments.only)} is not in the scope")
    try:
        _, problems = run(arguments.build, arguments.out, arguments.reports, scope, arguments.workers, arguments.work)
    except UgrafitError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"  {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
