# Timed paths against ngspice

import argparse
import csv
import dataclasses
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from .. import catalogue as cell_catalogue
from .. import corners as corner_table
from .. import pending
from ..errors import UgrafitError
from ..spice import arcrun
from . import constraints as sdc
from . import pathruns, sensitise, sta
from .sensitise import PathError

ROOT = Path(__file__).resolve().parents[2]
TOP = "adder4"
CONSTRAINTS = ROOT / "designs" / "adder4.sdc"
CASES = ROOT / "designs" / "adder4_cases.toml"
WRITTEN_FLAVOUR = "R"
CORNER_FILE = ROOT / "corners.toml"
CATALOGUE = ROOT / "cells.toml"
FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ss", "ff")
EDGES = {"^": "rise", "v": "fall"}
SYMBOLS = {"rise": "^", "fall": "v"}

LIMIT_PCT = 10.0
PENDING = ROOT / "signoff" / "pending"
PESSIMISM_ROW = "ugrafit:unmet:unconditional-pessimism"
COVERAGE_ROW = "ugrafit:unmet:path-coverage"
PATHS = 5
VECTORS = 4

# Every flavour and corner, timed at 3.6 minutes on 2 cores against about 5 that the CI budget leaves
SCOPE = tuple((flavour, corner, PATHS, VECTORS) for flavour in FLAVOURS for corner in CORNERS)

# Counts that bound the search
REPORTED_PATHS = 20000
RESELECTIONS = 2

# Four decimals in the reports, so two rounded values agree within two half-units
ROUNDING = 2 * sta.ROUNDING + 1e-9

THRESHOLD_KEYS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                                     "slew_upper_threshold_pct") for edge in ("rise", "fall"))

# Listings of the pending rows: subject, whether each place carries a figure, and the form for messages
LISTINGS = {PESSIMISM_ROW: (r"[A-Za-z_]\w*(?:\[\d+\])? to [A-Za-z_]\w*(?:\[\d+\])?", True,
                            "START to END at FLAVOUR CORNER -FIGURE%, ...; ...: reason"),
            COVERAGE_ROW: (r"[A-Za-z]\w*", False, "KIND at FLAVOUR CORNER, ...; ...: reason")}

COLUMNS = ("design", "flavour", "corner", "path", "start", "start_edge", "end", "end_edge", "through", "cells", "vector", "states", "status",
           "sta_conditional_ps", "sta_unconditional_ps", "ngspice_ps", "error_pct", "pessimism_pct", "cond_default_arcs")


# Timed designs

@dataclasses.dataclass(frozen=True)
class Bench:
    top: str
    constraints: Path
    cases: Path
    source: Path | None = None  # a netlist of R cells, written with each flavour's cells; None for the mapped netlist
    select: bool = True         # select the longest sensitised paths beside the fixed cases


ADDER4 = Bench(TOP, CONSTRAINTS, CASES)
CHAINS = Bench("inv8_chains", ROOT / "designs" / "inv8_chains.sdc", ROOT / "designs" / "inv8_chains_cases.toml",
               ROOT / "designs" / "inv8_chains.v", select=False)
BENCHES = (ADDER4, CHAINS)


def flavour_netlist(source, flavour, target):
    """Write a netlist of R cells with the cells of another flavour."""
    source = Path(source)
    if not source.is_file():
        raise PathError(f"netlist {source} does not exist")
    text = source.read_text()
    suffix = f"_ASAP7_75t_{WRITTEN_FLAVOUR}"
    cells = re.findall(r"^\s*(\w+)\s+\w+\s*\(\.", text, re.M)
    if not cells or any(not cell.endswith(suffix) for cell in cells):
        raise PathError(f"{source}: every instance must be a cell of flavour {WRITTEN_FLAVOUR} (*{suffix})")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(re.sub(rf"{suffix}\b", f"_ASAP7_75t_{flavour}", text))
    return target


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


# Fixed cases

@dataclasses.dataclass(frozen=True)
class FixedCase:
    start: str
    start_edge: str
    end: str
    end_edge: str
    through: tuple  # (instance, input pin) of each stage
    levels: tuple   # (input, level) of every steady input, in the order of the case file

    @property
    def name(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge} through {' '.join(f'{a}/{b}' for a, b in self.through)}"


def read_cases(path=CASES):
    """The fixed cases of a case file: a list `inputs`, and [[case]] tables with path, through and vector."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"case file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    unknown = set(data) - {"inputs", "case"}
    if unknown:
        raise PathError(f"{path}: unknown key {sorted(unknown)[0]}")
    inputs = data.get("inputs")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) for name in inputs) or len(set(inputs)) != len(inputs):
        raise PathError(f"{path}: inputs must be a list of distinct input names")
    cases = []
    for number, entry in enumerate(data.get("case", []), 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict) or set(entry) != {"path", "through", "vector"}:
            raise PathError(f"{where}: a case has exactly the keys path, through and vector")
        found = re.fullmatch(r"(\S+) (rise|fall) to (\S+) (rise|fall)", str(entry["path"]))
        if not found:
            raise PathError(f"{where}: path {entry['path']!r} is not 'START rise|fall to END rise|fall'")
        through = entry["through"]
        if not isinstance(through, list) or not through or not all(isinstance(pin, str) and re.fullmatch(r"[^/\s]+/\w+", pin)
                                                                    for pin in through):
            raise PathError(f"{where}: through must list INSTANCE/PIN of each stage")
        digits = re.sub(r"\s", "", str(entry["vector"]))
        if len(digits) != len(inputs) or set(digits) - set("01x") or digits.count("x") != 1:
            raise PathError(f"{where}: vector {entry['vector']!r} needs a 0 or 1 for each of the {len(inputs)} inputs and x for the toggled one")
        start = found.group(1)
        if start not in inputs or digits[inputs.index(start)] != "x":
            raise PathError(f"{where}: the toggled input {start} must be the one input marked x")
        levels = tuple((name, int(digit)) for name, digit in zip(inputs, digits) if digit != "x")
        cases.append(FixedCase(start, found.group(2), found.group(3), found.group(4),
                               tuple(tuple(pin.split("/")) for pin in through), levels))
    if not cases:
        raise PathError(f"{path} holds no case")
    return cases


def fixed_paths(design, reported, cases):
    """(path, vector) of each fixed case, and a problem for each case that is not a sensitised path of the netlist."""
    found, problems = [], []
    for case in cases:
        matches = [timed for timed in reported if (timed.start, timed.start_edge, timed.end, timed.end_edge) == (case.start, case.start_edge, case.end, case.end_edge)
                   and tuple((stage.instance, stage.input) for stage in timed.stages) == case.through]
        if not matches:
            problems.append(f"fixed case {case.name}: not a reported path of {design.path}")
            continue
        timed = matches[0]
        if {name for name, _ in case.levels} | {case.start} != set(design.inputs):
            problems.append(f"fixed case {case.name}: its vector does not set exactly the inputs of {design.path}")
            continue
        levels = tuple(sorted(case.levels, key=lambda item: design.inputs.index(item[0])))
        try:
            states = sensitise.sensitisation(design, timed, levels)
        except PathError as error:
            problems.append(f"fixed case {case.name}: {error}")
            continue
        found.append((timed, sensitise.Vector(case.start, levels, states)))
    return found, problems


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


def read_design_tcl(context, cond_default):
    lines = [f"set sta_cond_default_arcs_enabled {1 if cond_default else 0}"]
    lines += [f"read_liberty {tcl_name(str(library))}" for library in context.libraries]
    lines += [f"read_verilog {tcl_name(str(context.netlist))}", f"link_design {context.top}",
              f"read_sdc {tcl_name(str(context.constraints))}"]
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
    lines = read_design_tcl(context, True)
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
    lines = read_design_tcl(context, cond_default)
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


def pessimism(row):
    """Unrounded pessimism in % of a compared row: the figure kept beside its text, or else the one of its two delays."""
    if "pessimism" in row:
        return row["pessimism"]
    try:
        unconditional, simulated = float(row["sta_unconditional_ps"]), float(row["ngspice_ps"])
    except (KeyError, ValueError):
        raise PathError(f"row {row.get('path')} {row.get('start')}->{row.get('end')} holds no unconditional and ngspice delay") from None
    if not math.isfinite(unconditional) or not math.isfinite(simulated) or simulated <= 0:
        raise PathError(f"row {row.get('path')} {row.get('start')}->{row.get('end')}: delays {unconditional} and {simulated} ps")
    return 100 * (unconditional - simulated) / simulated


def pessimism_misses(rows):
    """The compared rows whose unconditional delay lies below ngspice, one line each."""
    return [miss_text(row) for row in rows if row.get("status") == "compared" and pessimism(row) < 0]


def miss_text(row):
    return (f"{place_of(row.get('design', TOP), row['flavour'], row['corner'])} path {row['path']} {row['start']}->{row['end']} "
            f"({row['vector']}): unconditional "
            f"{float(row['sta_unconditional_ps']):.4f} ps below ngspice {float(row['ngspice_ps']):.4f} ps ({pessimism(row):+.4f}%)")


def read_listing(reason, key):
    """{(subject, flavour, corner): least figure in %, or None} of the listing that begins the reason of a pending row.

    The listing is entries separated by '; '. Each entry is a subject, ' at ' and its places separated by ', ', and each
    place is a flavour and a corner, followed on the pessimism row by the least pessimism allowed there:

        cin to allset at R ff -0.53%, L tt -0.16%; b[0] to cout at R ss -0.28%: why the unconditional delay is low ...
        NAND2xp33 at R tt, R ss, R ff: why no compared path passes through it ...

    The subject is a path as 'START to END' on the pessimism row and a cell kind on the coverage row. A colon and a
    space end the listing, and the reason that must follow is not read. A missing row (reason None) lists nothing.
    """
    subject, figured, form = LISTINGS[key]
    listing = {}
    if reason is None:
        return listing
    head, colon, why = reason.partition(": ")
    if not colon or not why.strip():
        raise PathError(f"{key} on signoff/pending gives no reason after its listing ({form})")
    place = rf"({'|'.join(FLAVOURS)}) ({'|'.join(CORNERS)})" + (r" (-\d+(?:\.\d+)?)%" if figured else "")
    for entry in head.split("; "):
        found = re.fullmatch(rf"({subject}) at (.+)", entry)
        if not found:
            raise PathError(f"{key} on signoff/pending: cannot read {entry!r} ({form})")
        for text in found.group(2).split(", "):
            where = re.fullmatch(place, text)
            if not where:
                raise PathError(f"{key} on signoff/pending: cannot read {text!r} of {found.group(1)} ({form})")
            item = (found.group(1), where.group(1), where.group(2))
            if item in listing:
                raise PathError(f"{key} on signoff/pending lists {item[0]} at {item[1]} {item[2]} twice")
            figure = float(where.group(3)) if figured else None
            if figured and not figure < 0:
                raise PathError(f"{key} on signoff/pending: {found.group(1)} at {text} is not a pessimism below zero")
            listing[item] = figure
    return listing


def read_listings(path=PENDING):
    """{row key: listing} of the pessimism and coverage rows of the pending list."""
    try:
        reasons = dict(pending.read_pending(path))
    except ValueError as error:
        raise PathError(str(error)) from None
    return {key: read_listing(reasons.get(key), key) for key in LISTINGS}


def pessimism_problems(rows, listing):
    """(problems, listed misses) of the requirement that the unconditional delay is at least ngspice's on every vector.

    A miss is listed when the listing of the pessimism row holds its path at its flavour and corner with a figure
    that its unrounded pessimism does not go below; any other miss fails.
    """
    problems, listed = [], []
    for row in rows:
        if row.get("status") != "compared" or pessimism(row) >= 0:
            continue
        path, place = f"{row['start']} to {row['end']}", f"{row['flavour']} {row['corner']}"
        figure = listing.get((path, row["flavour"], row["corner"]))
        if figure is None:
            problems.append(f"{miss_text(row)}, and {PESSIMISM_ROW} on signoff/pending does not list {path} at {place}")
        elif pessimism(row) < figure:
            problems.append(f"{miss_text(row)}, below the {figure:g}% that {PESSIMISM_ROW} on signoff/pending lists for {path} at {place}")
        else:
            listed.append(f"{miss_text(row)}, listed down to {figure:g}%")
    return problems, listed


def coverage_problems(coverage, listing):
    """(problems, listed misses) of the requirement that every cell kind of the netlist lies on a compared path.

    coverage is {(flavour, corner): (covered kinds, {kind: reason})}. A kind on no compared path is listed when the
    listing of the coverage row holds it at that flavour and corner; any other fails.
    """
    problems, listed = [], []
    for (flavour, corner), (_, missing) in coverage.items():
        for kind, reason in missing.items():
            text = f"{flavour} {corner}: no compared path passes through {kind}, because {reason}"
            if (kind, flavour, corner) in listing:
                listed.append(text)
            else:
                problems.append(f"{text}, and {COVERAGE_ROW} on signoff/pending does not list {kind} at {flavour} {corner}")
    return problems, listed


def listed_problems(rows, coverage, listings, log=print):
    """(problems, listed misses) of the pessimism and coverage requirements, logging every listed miss."""
    problems, listed = pessimism_problems(rows, listings[PESSIMISM_ROW])
    more, kinds = coverage_problems(coverage, listings[COVERAGE_ROW])
    for miss in listed + kinds:
        log(f"listed miss: {miss}")
    return problems + more, listed + kinds


def case_coverage_problems(coverage):
    """A problem for each cell kind of a design timed in its fixed cases alone that no compared case passes through.

    coverage is {(top, flavour, corner): (covered kinds, {kind: reason})}; no listing excuses these.
    """
    return [f"{place_of(top, flavour, corner)}: no compared case passes through {kind}, because {reason}"
            for (top, flavour, corner), (_, missing) in coverage.items() for kind, reason in missing.items()]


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
    design: sensitise.Design
    netlist: Path
    top: str
    libraries: list
    constraints: Path
    transition: dict
    load: dict
    figures: dict
    catalogue: dict


def prepare(build, flavour, corner, bench=ADDER4, corner_file=CORNER_FILE, catalogue_file=CATALOGUE):
    build = Path(build)
    table = corner_table.load_corners(corner_file, names=[corner])
    catalogue = cell_catalogue.load_catalogue(catalogue_file)
    netlist = build / "design" / flavour / f"{bench.top}.v"
    if bench.source is not None:
        flavour_netlist(bench.source, flavour, netlist)
    if not netlist.is_file():
        raise PathError(f"netlist {netlist} does not exist")
    design = sensitise.Design(netlist, bench.top, catalogue)
    libraries = [build / "lib" / corner / f"{cell}.lib" for cell in sorted(design.cells)]
    figures = library_figures(libraries, table[corner].vdd)
    transition, load = sdc.read_constraints(bench.constraints, design.inputs, design.outputs)
    return Context(flavour, table[corner], design, netlist, bench.top, libraries, Path(bench.constraints), transition, load, figures,
                   catalogue)


def select_paths(context, reported, groups, paths, vectors, log, label, excluded=()):
    """(path, chosen vectors, vectors found, side states, reason) of the selected paths, the unsensitised paths passed
    over, and {kind: reason} of the netlist's kinds that no selected path passes through."""
    found = {timed.key: sensitise.sensitising_vectors(context.design, timed, worst_states(groups, timed)) for timed in reported}
    kinds = {kind_of(cell) for cell in context.design.cells}
    picked, unsensitised, uncovered = cover_paths(reported, {key for key, vectors in found.items() if vectors}, paths, kinds,
                                                  excluded)
    log(f"paths {label}: {sum(1 for vectors in found.values() if vectors)} of {len(reported)} paths sensitised")
    for timed in unsensitised:
        log(f"paths {label}: {timed.name} through {timed.through} is not sensitised by any vector")

    chosen = []
    for timed, reason in picked:
        estimates = {vector.states: estimate(groups, timed, vector.states) for vector in found[timed.key]}
        chosen_vectors = sensitise.choose_vectors(found[timed.key], vectors, estimates)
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
            sides = {pathruns.node(design.instances[stage.instance][1][pin]) for stage, state in zip(timed.stages, vector.states)
                     for pin, _ in state}
            if timed.key in for_kinds and moved.group(1) in sides:
                found.setdefault(timed.key, (timed, message))
    return list(found.values())


def place_of(top, flavour, corner):
    """The label of a design's flavour and corner in problems and logs; adder4's names no design."""
    return f"{flavour} {corner}" if top == TOP else f"{flavour} {corner} {top}"


def out_of(base, bench, flavour, corner):
    folder = Path(base) / flavour / corner
    return folder if bench.top == TOP else folder / bench.top


def check(build, flavour, corner, paths=PATHS, vectors=VECTORS, workers=2, out=None, pool=None, work=None, log=print, cases=(),
          bench=ADDER4):
    """Time the selected paths and the fixed cases of one design, flavour and corner in OpenSTA per sensitising vector and
    in ngspice. A bench that selects no paths times its fixed cases alone.

    Returns (rows, problems, coverage), where coverage is (the kinds on compared paths, {kind: reason} of the others).
    """
    out = Path(out if out is not None else out_of(Path(build) / "design", bench, flavour, corner))
    out.mkdir(parents=True, exist_ok=True)
    label = place_of(bench.top, flavour, corner)
    paths = paths if bench.select else 0
    started = time.perf_counter()
    context = prepare(build, flavour, corner, bench)
    sessions = out / "paths"
    log(f"paths {label}: reading every path of {context.netlist} in OpenSTA")
    reported, groups = base_session(context, sessions)
    check_report(context.design, reported, sessions / "paths.rpt")
    log(f"paths {label}: {len(reported)} distinct paths, every path of the netlist among them, the longest "
        f"{reported[0].delay:.2f} ps ({reported[0].name})")

    subckts, ports = pathruns.subcircuits(context)
    instances = pathruns.instance_lines(context, ports)
    longest = {}
    for timed in reported:
        longest[timed.start] = max(longest.get(timed.start, 0.0), timed.delay)
    work = Path(work) if work else Path(build) / "work" / "paths"

    # Select the paths, time each vector in OpenSTA and simulate each toggled input and vector once. A path taken for
    # its kinds can be sensitised in logic and still have a side input that glitches past the steadiness band in
    # ngspice (a[1] rise to gt at SL ff), so such a path is dropped and the paths are selected again.
    fixed, case_problems = fixed_paths(context.design, reported, cases)
    for timed, vector in fixed:
        log(f"paths {label}: fixed case {timed.name} through {timed.through} with {vector.text}")
    excluded, answered = {}, {}
    for attempt in range(RESELECTIONS + 1):
        chosen, unsensitised, uncovered = select_paths(context, reported, groups, paths, vectors, log, label, excluded)
        picked = len(chosen)
        chosen += [(timed, [vector], 1, 1, "fixed case") for timed, vector in fixed]
        selected, timings = time_paths(context, chosen, sessions, log, label)
        jobs = pathruns.plan_runs(context, selected, subckts, instances, longest)
        fresh = [job for job in jobs if job_key(job) not in answered]
        made = pathruns.simulate(fresh, workers, pool, work, log, label)
        answered.update({job_key(job): made[job["name"]] for job in fresh if job["name"] in made})
        answers = {job["name"]: answered[job_key(job)] for job in jobs if job_key(job) in answered}
        moved = moving_sides(context.design, chosen, selected, jobs, answers)
        if not moved or attempt == RESELECTIONS:
            break
        for timed, message in moved:
            log(f"paths {label}: {timed.name} through {timed.through} is dropped, since {message}; selecting again")
            excluded[timed.key] = (timed, message)
    problems = [f"{label}: {problem}" for problem in case_problems]
    if picked < paths:
        problems.append(f"{label}: {picked} sensitised paths among the {len(reported)} reported, fewer than {paths}")

    # Compare
    rows = []
    for job in jobs:
        for index, owner in enumerate(job["owners"]):
            timed, vector = selected[owner]
            path_number, conditional, found, setting = timings[owner]
            row = {**row_of(bench.top, flavour, corner, path_number, timed, vector, conditional), "cond_default_arcs": setting,
                   "order": owner}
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
            row.update(status="compared", error_pct=f"{error:.3f}", pessimism_pct=f"{pessimism:.3f}", pessimism=pessimism)
            problems += [f"{named}: {problem}" for problem in more]
    for number, timed in enumerate(unsensitised):
        rows.append({**row_of(bench.top, flavour, corner, "", timed, None, None), "status": "not sensitised",
                     "order": len(selected) + number})
    for number, (timed, _) in enumerate(excluded.values()):
        rows.append({**row_of(bench.top, flavour, corner, "", timed, None, None), "status": "side input moves",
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


def row_of(top, flavour, corner, number, timed, vector, conditional):
    arcs_used = " ".join(f"{stage.instance}:{state_text(state)}" for stage, state in zip(timed.stages, vector.states)
                         if state) if vector else ""
    return {"design": top, "flavour": flavour, "corner": corner, "path": number, "start": timed.start, "start_edge": timed.start_edge,
            "end": timed.end, "end_edge": timed.end_edge, "through": timed.through, "cells": " ".join(stage.cell for stage in timed.stages),
            "vector": vector.text if vector else "none",
            "states": arcs_used, "status": "", "sta_conditional_ps": f"{conditional.delay:.4f}" if conditional else "",
            "sta_unconditional_ps": f"{timed.delay:.4f}", "ngspice_ps": "", "error_pct": "", "pessimism_pct": "",
            "cond_default_arcs": "", "ngspice_stages_ps": "", "ngspice_s": "",
            "sta_stages_ps": " ".join(f"{stage.delay:.2f}" for stage in conditional.stages) if conditional else ""}


# Reports

CSV_COLUMNS = COLUMNS + ("sta_stages_ps", "ngspice_stages_ps", "ngspice_s")


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def row_lines(rows, with_place=False):
    place = "| flavour | corner " if with_place else ""
    lines = [place + "| design | path | through | vector | when states | default arcs | OpenSTA conditional (ps) | unconditional (ps) | "
             "ngspice (ps) | error (%) | pessimism (%) | status |",
             "|---" * (12 + 2 * with_place) + "|"]
    for row in rows:
        lines.append((f"| {row['flavour']} | {row['corner']} " if with_place else "")
                     + f"| {row['design']} | {row['path']} {row['start']} {row['start_edge']} to {row['end']} {row['end_edge']} | {row['through']} | "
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


def run(build="build", out=None, reports=None, scope=SCOPE, workers=2, work=None, log=print, pending_list=PENDING, benches=BENCHES):
    """The path check of each bench over the scope, adder4 in OUT/FLAVOUR/CORNER and another bench in
    OUT/FLAVOUR/CORNER/TOP, the summary in REPORTS: (rows, problems)."""
    build = Path(build)
    out = Path(out) if out is not None else build / "design"
    reports = Path(reports) if reports is not None else build / "reports"
    work = Path(work) if work is not None else build / "work" / "paths"
    started = time.perf_counter()

    # Read the listed misses first, so that a garbled row stops the check before any run
    listings = read_listings(pending_list)
    cases = {bench.top: read_cases(bench.cases) for bench in benches}
    rows, problems, timings, coverage, others = [], [], [], {}, {}
    work.mkdir(parents=True, exist_ok=True)
    # End the workers at once on an error or a stop, rather than letting them run the queue out
    pool = arcrun.pool(workers, work)
    try:
        for flavour, corner, paths, vectors in scope:
            for bench in benches:
                begun = time.perf_counter()
                found, more, covered = check(build, flavour, corner, paths, vectors, workers, out_of(out, bench, flavour, corner),
                                             pool=pool, log=log, cases=cases[bench.top], bench=bench)
                timings.append((bench.top, flavour, corner, paths if bench.select else 0, vectors, time.perf_counter() - begun))
                rows += found
                problems += more
                if bench.top == TOP:
                    coverage[flavour, corner] = covered
                else:
                    others[bench.top, flavour, corner] = covered
    except BaseException:
        pool.terminate()
        pool.join()
        raise
    pool.close()
    pool.join()
    seconds = time.perf_counter() - started
    reports.mkdir(parents=True, exist_ok=True)
    # Hold the unconditional delay at or above ngspice's, and every kind on a compared path
    more, listed = listed_problems(rows, coverage, listings, log)
    problems += more
    problems += case_coverage_problems(others)

    write_summary(reports, rows, problems, timings, seconds, workers, coverage, listed)
    log(f"paths: {len(rows)} rows, {len(problems)} problems in {seconds:.1f} s; wrote {reports / 'paths.md'}")
    return rows, problems


def write_summary(reports, rows, problems, timings, seconds, workers, coverage, listed=()):
    write_csv(reports / "paths.csv", rows)
    draw_histogram(reports / "paths.png", rows)
    runs = sorted({(row["design"], row["flavour"], row["corner"], row["start"], row["vector"]): float(row["ngspice_s"])
                   for row in rows if row["ngspice_s"]}.values())
    lines = ["# Timed paths", ""]
    if runs:
        lines += [f"The check ran {len(runs)} whole-netlist transients in {seconds:.0f} s with {workers} workers. One transient took "
                  f"{runs[len(runs) // 2]:.1f} s (median, {runs[0]:.1f} to {runs[-1]:.1f} s).", ""]
    lines += ["| design | flavour | corner | paths asked | vectors per path at most | vectors compared | not sensitised | kinds covered | "
              "worst error (%) | least pessimism (%) | problems | time (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    sums = []
    for top, flavour, corner, paths, vectors, taken in timings:
        mine = [row for row in rows if (row["design"], row["flavour"], row["corner"]) == (top, flavour, corner)]
        compared = [row for row in mine if row["status"] == "compared"]
        worst = worst_row(mine)
        least = min((float(row["pessimism_pct"]) for row in compared), default=None)
        label = place_of(top, flavour, corner)
        count = sum(1 for problem in problems if problem.startswith((f"{label}:", f"{label} path ")))
        unsensitised = sum(1 for row in mine if row["status"] == "not sensitised")
        worst_text = f"{float(worst['error_pct']):+.2f}" if worst else "-"
        least_text = f"{least:+.2f}" if least is not None else "-"
        covered, missing = coverage[flavour, corner] if top == TOP else (None, None)
        kinds = f"{len(covered)} of {len(covered) + len(missing)}" if top == TOP else "-"
        lines.append(f"| {top} | {flavour} | {corner} | {paths} | {vectors} | {len(compared)} | {unsensitised} | {kinds} | "
                     f"{worst_text} | {least_text} | {count} | {taken:.0f} |")
        if top != TOP:
            continue
        found = sum_bit_row(mine)
        if found:
            sums.append(f"| {flavour} | {corner} | {found['start']} {found['start_edge']} to {found['end']} {found['end_edge']} | "
                        f"{found['vector']} | {found['sta_conditional_ps']} | {found['sta_unconditional_ps']} | {found['ngspice_ps']} | "
                        f"{found['error_pct']} | {found['pessimism_pct']} |")
    ran = {(flavour, corner) for _, flavour, corner, *_ in timings}
    skipped = [f"{flavour} {corner}" for flavour in FLAVOURS for corner in CORNERS if (flavour, corner) not in ran]
    lines += ["", f"These flavours and corners were not run: {', '.join(skipped)}." if skipped else "Every flavour and corner was run.", ""]
    lines += [f"| flavour | corner | kinds on compared paths of {TOP} | kinds on no compared path |", "|---|---|---|---|"]
    for (flavour, corner), (covered, missing) in coverage.items():
        lines.append(f"| {flavour} | {corner} | {', '.join(covered) or 'none'} | "
                     f"{'; '.join(f'{kind} ({reason})' for kind, reason in missing.items()) or 'none'} |")
    lines += ["", f"The error is (OpenSTA - ngspice) / ngspice of the path delay from the input's 50% to the output's 50%. OpenSTA times "
              "each vector under case analysis of its steady inputs with `sta_cond_default_arcs_enabled` at 0, or at 1 where the "
              "column default arcs says so, and every multi-state stage must be timed through its one `when` group. The error must "
              f"stay within {LIMIT_PCT:g}%. The pessimism is the same figure for the delay of the path without case analysis. "
              "It must not be negative. A vector where it is fails the check, unless the row "
              f"{PESSIMISM_ROW} on signoff/pending lists its path at its flavour and corner with a figure that the unrounded "
              "pessimism does not go below, which makes it a listed miss. "
              f"{len(pessimism_misses(rows))} of the {sum(1 for row in rows if row['status'] == 'compared')} compared vectors "
              f"lie below ngspice. A cell kind of {TOP} on no compared path fails the check too, unless the row "
              f"{COVERAGE_ROW} lists it at its flavour and corner. A design other than {TOP} is timed in its fixed cases alone.", "", "![path errors](paths.png)", ""]
    if sums:
        lines += ["The compared path to a sum bit through an XOR2xp5 with the largest gap between its unconditional and its "
                  "conditional delay is shown below for each flavour and corner.", "",
                  "| flavour | corner | path | vector | conditional (ps) | unconditional (ps) | ngspice (ps) | error (%) | pessimism (%) |",
                  "|---|---|---|---|---|---|---|---|---|"] + sums + [""]
    lines += ["The vectors run are listed below. The longer paths that were passed over because no vector sensitises them are "
              "listed in each flavour and corner's own report (design/FLAVOUR/CORNER/paths.md) and in paths.csv.", ""]
    lines += row_lines([row for row in rows if row["status"] != "not sensitised"], with_place=True)
    lines += ["", "Problems:" if problems else "No problems."] + [f"- {problem}" for problem in problems]
    lines += ["", "Listed misses:" if listed else "No listed misses."] + [f"- {miss}" for miss in listed]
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
