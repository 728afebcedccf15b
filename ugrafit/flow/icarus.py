# Back-annotation in Icarus

import heapq
import math
import re
import shutil
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from .. import logic
from ..catalogue import load_catalogue
from ..errors import UgrafitError
from . import sdf
from .netlist import NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "flow" / "testbench.v.tmpl"
CATALOGUE = ROOT / "cells.toml"
TOP = "adder4"
COMPILE = ("iverilog", "-T", "max", "-gspecify", "-ginterconnect")
SIMULATE = ("vvp", "-n")
SDF_VERBOSE = "-sdf-verbose"
TESTBENCH = "icarus_testbench.v"
PROGRAM = "icarus.vvp"
LOG = "icarus.log.txt"
ROWS = "icarus_delays.csv"
SETTLE_PS = 5000
NAME_BYTES = 32
ABSOLUTE_TOLERANCE_PS = 0.5
RELATIVE_TOLERANCE = 0.01
RUN_LIMIT = 300
EVENT_LIMIT = 100000
EDGES = ("rise", "fall")

# Inputs toggled one at a time from all inputs low. The first two give gt a pulse too short to be put out, and
# the next four a pulse on gt that Icarus prints and the comparison times like any other transition. The rest
# make every instance of the R, L and SL netlists switch both ways, and allset switch on cin (a one-stage path).
VECTORS = (
    "b[2]", "b[2]", "a[0]", "a[3]", "a[3]", "a[0]",
    "a[0]", "b[0]", "cin", "a[1]", "b[1]", "a[2]", "b[2]", "a[3]", "b[3]",
    "cin", "a[0]", "b[1]", "a[2]", "b[3]", "cin", "b[3]", "a[1]", "b[2]",
    "a[3]", "b[0]", "a[0]", "cin", "b[1]", "a[2]", "a[1]", "b[2]", "b[0]",
    "a[3]", "cin", "b[3]",
)

TIMESCALE_DIRECTIVE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\b")
TIMESCALE_WORD = re.compile(r"`timescale\b")
EDGE_LINE = re.compile(r"edge (\d+) (\S+) (rise|fall) (\S+) (rise|fall) (\d+)")
DONE_LINE = re.compile(r"done (\d+)")
SDF_MESSAGE = re.compile(r"SDF (INFO|WARNING|ERROR): (.*)")
LOCATED = re.compile(r"(.+?):(\d+): (.*)")
VPI_ERROR = "VPI error: Could not insert intermodpath!"
VPI_DETAIL = re.compile(r"\tport([12]) = \S+, port\1_has_index = [01], port\1_bit_index = -?\d+")
PLACEHOLDERS = ("MODEL_TIMESCALE", "INPUT_MSB", "NAME_BYTES", "OUTPUT_WIRES", "DESIGN_NAME", "PORT_CONNECTIONS",
                "SETTLE_TIME", "OUTPUT_MONITORS", "SDF_PATH", "VECTOR_LIST")


class IcarusError(UgrafitError):
    pass


@dataclass(frozen=True)
class Transition:
    vector: int
    input: str
    input_edge: str
    output: str
    output_edge: str
    time_ps: float
    path: tuple = ()


class Row(NamedTuple):
    vector: int
    input: str
    input_edge: str
    output: str
    output_edge: str
    printed_ps: float
    expected_ps: float
    difference_ps: float


# Messages that $sdf_annotate prints with -sdf-verbose, each with the reason it may stand. The whole log is
# read, as the reference document on SDF, section 3.7, asks. A message that matches none of these, or whose
# condition fails on the SDF, is a problem.
EXPECTED_MESSAGES = (
    ("INFO", re.compile(r"Loading (.+) from \S+:\d+"),
     "loading", "the echo of the $sdf_annotate call, which must name the SDF given"),
    ("INFO", re.compile(r"(Version|Design|Date|Vendor|Program|Program Version|Divider|Voltage|Process|Temperature|Timescale): .*"),
     "header", "an echo of a header entry, whose values the SDF header check holds (Icarus 13 applies no TIMESCALE)"),
    ("INFO", re.compile(r"INTERCONNECT with port1 = \S+ index = -?\d+, port2 = \S+ index = -?\d+"),
     "interconnect", "Icarus names the two ends of an INTERCONNECT entry before it inserts the delay"),
    ("INFO", re.compile(r"Substituting vpiPort with vpiPortBit for port[12]"),
     "port bit", "one end of an INTERCONNECT entry is a bit of a port, which Icarus looks up bit by bit"),
    ("INFO", re.compile(r"Created a vpiInterModPath"),
     "inserted", "the INTERCONNECT entry was inserted"),
    ("INFO", re.compile(r"Putting delay: (\S+) for index (\d+)"),
     "delay", "the value Icarus puts on an inserted INTERCONNECT, which must be the entry's own max value"),
    ("WARNING", re.compile(r"COND not supported\."),
     "cond", "Icarus 13 parses a COND IOPATH and drops it, so it applies the unconditional IOPATH of the arc "
             "(tests/cases/icarus/README.md)"),
    ("ERROR", re.compile(r"Could not find intermodpath!"),
     "vector bit", "Of the INTERCONNECT entries that leave one bit of a vector port, Icarus 13 inserts one and refuses the "
                   "others. A refused entry must hold 0, so that leaving it out changes no delay."),
)


# Cell models

def _unit_ps(number, unit):
    return Decimal(number) * Decimal(str(sdf.UNIT_PS[unit]))


def model_timescale(paths):
    """(unit, precision) in ps of the `timescale of every model file, which must all agree."""
    paths = sorted(Path(folder_or_file) for folder_or_file in ([paths] if isinstance(paths, (str, Path)) else paths))
    files = []
    for path in paths:
        files += sorted(path.glob("*.v")) if path.is_dir() else [path]
    if not files:
        raise IcarusError(f"no cell model file given ({', '.join(str(path) for path in paths) or 'empty list'})")
    found = {}
    for path in files:
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise IcarusError(f"cell model {path} cannot be read: {error}") from None
        words = TIMESCALE_WORD.findall(text)
        directives = TIMESCALE_DIRECTIVE.findall(text)
        if not words:
            raise IcarusError(f"cell model {path} has no `timescale")
        if len(directives) != len(words):
            raise IcarusError(f"cell model {path} has a `timescale that is not 1, 10 or 100 of s, ms, us, ns, ps or fs")
        scales = {(_unit_ps(*directive[:2]), _unit_ps(*directive[2:])) for directive in directives}
        if len(scales) > 1:
            raise IcarusError(f"cell model {path} has {len(scales)} different `timescale directives")
        found[path] = scales.pop()
    scales = sorted(set(found.values()))
    if len(scales) > 1:
        names = {}
        for path, scale in found.items():
            names.setdefault(scale, path.name)
        examples = [f"{names[scale]} {float(scale[0]):g}/{float(scale[1]):g} ps" for scale in scales]
        raise IcarusError(f"cell models differ in `timescale: {', '.join(examples)}")
    unit, precision = scales[0]
    return float(unit), float(precision)


def model_unit_ps(paths):
    """The `timescale unit in ps of the cell models (files, or folders of .v files), which must all agree."""
    return model_timescale(paths)[0]


def _timescale_text(unit_ps, precision_ps):
    def text(value):
        for name in ("s", "ms", "us", "ns", "ps", "fs"):
            for number in (1, 10, 100):
                if math.isclose(number * sdf.UNIT_PS[name], value, rel_tol=1e-12):
                    return f"{number}{name}"
        raise IcarusError(f"{value} ps is not a Verilog time unit")
    return f"{text(unit_ps)}/{text(precision_ps)}"


# Testbench

def _declared(port):
    return f"[{port.msb}:{port.lsb}] " if port.msb is not None else ""


def input_bits(module):
    """Input port bits of the module, least significant first within each port, in port order."""
    return [bit for port in module.ports if port.direction == "input" for bit in reversed(port.nets())]


def output_bits(module):
    return [bit for port in module.ports if port.direction == "output" for bit in reversed(port.nets())]


def testbench_text(module, sdf_path, vectors, unit_ps, precision_ps, settle_ps=SETTLE_PS, template=TEMPLATE):
    """The testbench of the module: annotate sdf_path, toggle each input of vectors in turn, print every output transition."""
    template = Path(template)
    try:
        text = template.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise IcarusError(f"testbench template {template} cannot be read: {error}") from None
    for placeholder in PLACEHOLDERS:
        if placeholder not in text:
            raise IcarusError(f"testbench template {template} has no {placeholder}")
    if any(char in str(sdf_path) for char in '"\\\n'):
        raise IcarusError(f"SDF path {sdf_path} holds a quote, a backslash or a line break")
    if any(port.direction == "inout" for port in module.ports):
        raise IcarusError(f"module {module.name} has an inout port, which the testbench cannot drive")
    inputs = input_bits(module)
    index = {bit: number for number, bit in enumerate(inputs)}
    unknown = [name for name in vectors if name not in index]
    if unknown:
        raise IcarusError(f"vector input {', '.join(sorted(set(unknown)))} is not an input bit of {module.name}")
    names = inputs + output_bits(module)
    if any(len(name) > NAME_BYTES for name in names):
        raise IcarusError(f"a port bit name of {module.name} is longer than {NAME_BYTES} characters")
    settle = settle_ps / unit_ps
    if settle != int(settle) or settle <= 0:
        raise IcarusError(f"settle time {settle_ps} ps is not a whole positive number of {unit_ps} ps units")

    # Fill in the ports, the monitors and the vectors
    wires = [f"  wire {_declared(port)}{port.name};" for port in module.ports if port.direction == "output"]
    connections = []
    for port in module.ports:
        if port.direction == "input":
            bits = [f"inputs[{index[bit]}]" for bit in port.nets()]
            connections.append(f"    .{port.name}({{{', '.join(bits)}}})")
        else:
            connections.append(f"    .{port.name}({port.name})")
    monitors = [f'  always @({bit}) report("{bit}", {bit});' for bit in output_bits(module)]
    calls = [f'    toggle({number}, {index[name]}, "{name}");' for number, name in enumerate(vectors, 1)]
    values = {
        "MODEL_TIMESCALE": _timescale_text(unit_ps, precision_ps),
        "INPUT_MSB": str(len(inputs) - 1),
        "NAME_BYTES": str(NAME_BYTES),
        "OUTPUT_WIRES": "\n".join(wires),
        "DESIGN_NAME": module.name,
        "PORT_CONNECTIONS": ",\n".join(connections),
        "SETTLE_TIME": str(int(settle)),
        "OUTPUT_MONITORS": "\n".join(monitors),
        "SDF_PATH": str(sdf_path),
        "VECTOR_LIST": "\n".join(calls),
    }
    return re.sub("|".join(PLACEHOLDERS), lambda match: values[match.group()], text)


# Runs

def _tool(name):
    command = shutil.which(name)
    if command is None:
        raise IcarusError(f"{name} is not on PATH")
    return command


def _run(command, what, log, limit):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{what} did not end within {limit} s (log {log})") from None
    except OSError as error:
        raise IcarusError(f"{what} cannot be started: {error}") from None
    with open(log, "a", encoding="utf-8") as handle:
        handle.write(f"$ {' '.join(command)}\n--- status {result.returncode}\n--- stdout\n{result.stdout}--- stderr\n{result.stderr}\n")
    return result


def simulate(netlist, models, testbench, out, limit=RUN_LIMIT, log=print):
    """Compile the testbench, the netlist and the models, run them, and return (stdout, stderr) of the run."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    logfile = out / LOG
    logfile.write_text("")
    program = out / PROGRAM
    program.unlink(missing_ok=True)

    # Compile the testbench first, so that the netlist, which has no `timescale, takes the models' unit from it
    # and Icarus applies its INTERCONNECT values in the same unit as the IOPATH values
    command = [_tool(COMPILE[0]), *COMPILE[1:], "-o", str(program), str(testbench), str(netlist), *map(str, models)]
    log(f"compiling {Path(netlist).name} with {len(models)} cell models: {' '.join(COMPILE)}")
    result = _run(command, "iverilog", logfile, limit)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        shown = (result.stdout + result.stderr).strip().splitlines()[:5] or ["no output"]
        raise IcarusError(f"iverilog failed or warned (status {result.returncode}): {'; '.join(shown)} (log {logfile})")

    log(f"running {program.name} with {SDF_VERBOSE}")
    result = _run([_tool(SIMULATE[0]), *SIMULATE[1:], str(program), SDF_VERBOSE], "vvp", logfile, limit)
    if result.returncode != 0:
        shown = (result.stdout + result.stderr).strip().splitlines()[-3:] or ["no output"]
        raise IcarusError(f"vvp failed (status {result.returncode}): {'; '.join(shown)} (log {logfile})")
    return result.stdout, result.stderr


# Simulation output

def read_output(stdout, vectors):
    """(printed transitions, SDF messages as (kind, file, line, text), problems) of the simulation's standard output."""
    printed, messages, problems = [], [], []
    done = None
    for number, line in enumerate(stdout.splitlines(), 1):
        found = EDGE_LINE.fullmatch(line)
        if found:
            vector = int(found.group(1))
            if not 1 <= vector <= len(vectors):
                problems.append(f"simulation output line {number} names vector {vector}, outside 1 to {len(vectors)}: {line!r}")
                continue
            printed.append(Transition(vector, found.group(2), found.group(3), found.group(4), found.group(5),
                                      int(found.group(6)) / 1000))
            continue
        found = DONE_LINE.fullmatch(line)
        if found and done is None:
            done = int(found.group(1))
            continue
        found = SDF_MESSAGE.fullmatch(line)
        if found:
            kind, rest = found.groups()
            located = LOCATED.fullmatch(rest)
            if located:
                messages.append((kind, located.group(1), int(located.group(2)), located.group(3)))
            else:
                messages.append((kind, None, None, rest))
            continue
        problems.append(f"simulation output line {number} cannot be read: {line!r}")
    if done is None:
        problems.append("the testbench never printed its last line (done), so the run did not apply every vector")
    elif done != len(vectors):
        problems.append(f"the testbench applied {done} vectors, not {len(vectors)}")
    return printed, messages, problems


def _interconnect_lines(record):
    return {entry.line: entry for cell in record.cells for entry in cell.interconnects}


def _cond_lines(text):
    """{line: number of COND entries that open on it} of an SDF text."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = len(re.findall(r"\(\s*COND\b", line))
        if found:
            counts[number] = found
    return counts


def _vector_bit(name, module):
    found = re.fullmatch(r"(.+)\[(-?\d+)\]", name)
    if not found:
        return False
    return any(port.name == found.group(1) and port.msb is not None for port in module.ports)


def message_pattern(kind, where, message):
    """(name, match) of the expected pattern that an SDF message matches, or (unexpected, None)."""
    for wanted, pattern, name, _ in EXPECTED_MESSAGES:
        if wanted == kind and (name == "loading") == (where is None):
            found = pattern.fullmatch(message)
            if found:
                return name, found
    return "unexpected", None


def message_problems(messages, stderr, record, text, module, sdf_path):
    """Problems of the SDF messages of one run: every message must match an expected pattern and its condition."""
    problems = []
    interconnects = _interconnect_lines(record)
    conds = _cond_lines(text)
    seen = defaultdict(list)
    refused = 0
    loads = 0
    for kind, where, line, message in messages:
        shown = f"SDF {kind}: {where + ':' + str(line) + ': ' if where else ''}{message}"
        name, found = message_pattern(kind, where, message)
        if name == "unexpected":
            problems.append(f"unexpected SDF message: {shown}")
            continue
        if name == "loading":
            loads += 1
            if found.group(1) != str(sdf_path):
                problems.append(f"Icarus loaded another SDF than {sdf_path}: {shown}")
            continue
        if where != str(sdf_path):
            problems.append(f"SDF message about another file: {shown}")
            continue
        entry = interconnects.get(line)
        reason = None
        if name == "header":
            if line not in record.header_lines.values():
                reason = "it names no header line"
        elif name == "cond":
            if line not in conds:
                reason = "it names no COND line"
        elif entry is None:
            reason = "it names no INTERCONNECT line"
        elif name == "port bit":
            if not any(re.search(r"\[-?\d+\]$", end) for end in (entry.source, entry.target)):
                reason = "neither end of the INTERCONNECT is a port bit"
        elif name == "delay":
            value, index = float(found.group(1)), int(found.group(2))
            triple = (entry.rise, entry.fall)[index] if index < 2 else None
            if triple is None or triple[2] is None or not math.isclose(value, triple[2], abs_tol=1e-6):
                reason = f"the entry's max value for index {index} is {None if triple is None else triple[2]}"
        elif name == "vector bit":
            values = [part for triple in (entry.rise, entry.fall) if triple for part in triple if part is not None]
            if not _vector_bit(entry.source, module):
                reason = f"its source {entry.source} is not a bit of a vector port"
            elif any(value != 0 for value in values):
                reason = f"the refused INTERCONNECT {entry.source} {entry.target} holds {values}, which Icarus does not apply"
            refused += 1
        if reason:
            problems.append(f"SDF message at an unexpected place ({reason}): {shown}")
        seen[(name, line)].append(message)

    # Hold the counts against the SDF: loaded once, every COND dropped once, every INTERCONNECT inserted or refused once
    if loads != 1:
        problems.append(f"Icarus reported loading {sdf_path} {loads} times, not once")
    for line, count in sorted(conds.items()):
        if len(seen[("cond", line)]) != count:
            problems.append(f"{sdf_path} line {line}: {count} COND entries drew {len(seen[('cond', line)])} COND warnings")
    for line, entry in sorted(interconnects.items()):
        named = len(seen[("interconnect", line)])
        outcomes = len(seen[("inserted", line)]) + len(seen[("vector bit", line)])
        if named != 1 or outcomes != 1:
            problems.append(f"{sdf_path} line {line}: INTERCONNECT {entry.source} {entry.target} was named {named} times "
                            f"and inserted or refused {outcomes} times, not once each")

    # Hold standard error: one three-line VPI error for each refused INTERCONNECT
    lines = stderr.splitlines()
    details = 0
    at = 0
    while at < len(lines):
        if lines[at] == VPI_ERROR and at + 2 < len(lines) and all(VPI_DETAIL.fullmatch(lines[at + offset])
                                                                 for offset in (1, 2)):
            details += 1
            at += 3
            continue
        problems.append(f"unexpected line on standard error: {lines[at]!r}")
        at += 1
    if details != refused:
        problems.append(f"standard error holds {details} refused intermodpaths, the SDF messages name {refused}")
    return problems


# Timing evaluation

@dataclass
class _Cell:
    name: str
    kind: str
    expression: object
    output: str
    inputs: list
    delays: dict  # pin -> (rise, fall) in ps
    value: int = 0  # the value on the output net
    latest: int = 0  # the value last computed, which every pending event puts out
    latest_path: tuple = ()
    wake: dict = field(default_factory=dict)  # pin -> time of its last change
    paths: dict = field(default_factory=dict)  # pin -> path of its last change


@dataclass
class _Sink:
    name: str  # inst/pin or an output port bit, as the SDF names it
    instance: str | None
    pin: str | None
    delays: tuple  # (rise, fall) in ps
    value: int = 0
    latest: int = 0
    latest_path: tuple = ()


def _edge(old, new):
    return "rise" if new > old else "fall"


class Evaluation:
    """Event-driven timing of a netlist with the delays that Icarus applies from an SDF.

    A cell's output takes its delay from the inputs that changed last, the least of their IOPATH values
    for the output edge, as Icarus's modpath does. Every pending event of an output or an INTERCONNECT
    puts out the value computed last, so a pulse that ends before its first event fires never appears.
    """

    def __init__(self, module, record, catalogue):
        if "TIMESCALE" not in record.header:
            raise IcarusError(f"{record.path} has no TIMESCALE, so its values cannot be converted")
        scale = sdf.timescale_ps(record.header["TIMESCALE"])
        if module.assigns:
            raise IcarusError(f"netlist {module.name} holds assign statements, which the evaluation does not time")
        self.module = module
        self.inputs = input_bits(module)
        self.outputs = output_bits(module)
        self.cells = {}
        self.drivers = {bit: bit for bit in self.inputs}
        self.sinks = defaultdict(list)
        entries = {}
        for cell in record.cells:
            if cell.instance:
                entries.setdefault(cell.instance, []).append(cell)

        # Collect the cells, their functions and their unconditional IOPATH values
        problems = []
        for instance in module.instances:
            if instance.cell not in catalogue:
                raise IcarusError(f"instance {instance.name} is a {instance.cell}, which the cell catalogue lacks")
            output, expression = logic.parse_function(catalogue[instance.cell].function)
            pins = logic.inputs_of(expression)
            if sorted(instance.pins) != sorted(pins + [output]):
                raise IcarusError(f"instance {instance.name} connects {sorted(instance.pins)}, cell {instance.cell} has "
                                  f"{sorted(pins + [output])}")
            if any(net is None for net in instance.pins.values()):
                raise IcarusError(f"instance {instance.name} leaves a pin open")
            delays = {}
            for cell in entries.get(instance.name, []):
                if cell.celltype != instance.cell:
                    problems.append(f"SDF CELL {instance.name} is a {cell.celltype}, the netlist's a {instance.cell}")
                for entry in cell.iopaths:
                    if entry.cond is not None:
                        continue
                    if entry.input_edge is not None or entry.input not in pins or entry.output != output:
                        problems.append(f"{record.path} line {entry.line}: IOPATH {entry.input} {entry.output} of "
                                        f"{instance.name} is no path of its model")
                        continue
                    if entry.input in delays:
                        problems.append(f"{record.path} line {entry.line}: second unconditional IOPATH {entry.input} "
                                        f"{entry.output} of {instance.name}")
                    if entry.rise is None or entry.fall is None or entry.rise[2] is None or entry.fall[2] is None:
                        raise IcarusError(f"{record.path} line {entry.line}: IOPATH {entry.input} {entry.output} of "
                                          f"{instance.name} has no max value, which -T max needs")
                    delays[entry.input] = (entry.rise[2] * scale, entry.fall[2] * scale)
            missing = [pin for pin in pins if pin not in delays]
            if missing:
                raise IcarusError(f"{record.path} has no unconditional IOPATH {', '.join(missing)} {output} for "
                                  f"{instance.name}, so Icarus keeps the model's own specify delay there")
            kind = instance.cell.split("_ASAP7_")[0]
            self.cells[instance.name] = _Cell(instance.name, kind, expression, output, pins, delays)
            net = instance.pins[output]
            if net in self.drivers:
                raise IcarusError(f"net {net} has two drivers ({self.drivers[net]} and {instance.name}/{output})")
            self.drivers[net] = f"{instance.name}/{output}"
        for name, cell in entries.items():
            if name not in self.cells:
                problems.append(f"SDF CELL {name} is not an instance of {module.name}")

        # Connect the sinks, each with its INTERCONNECT values
        interconnects = {}
        for cell in record.cells:
            for entry in cell.interconnects:
                if entry.rise is None or entry.fall is None or entry.rise[2] is None or entry.fall[2] is None:
                    raise IcarusError(f"{record.path} line {entry.line}: INTERCONNECT has no max value")
                interconnects[(entry.source, entry.target)] = (entry.rise[2] * scale, entry.fall[2] * scale, entry.line)
        used = set()
        for instance in module.instances:
            cell = self.cells[instance.name]
            for pin in cell.inputs:
                net = instance.pins[pin]
                self._sink(net, f"{instance.name}/{pin}", instance.name, pin, interconnects, used)
        for bit in self.outputs:
            self._sink(bit, bit, None, None, interconnects, used)
        for key in sorted(set(interconnects) - used):
            problems.append(f"{record.path} line {interconnects[key][2]}: INTERCONNECT {key[0]} {key[1]} joins no "
                            f"connection of the netlist")
        self.problems = problems
        self.order = self._levels()

    def _sink(self, net, name, instance, pin, interconnects, used):
        if net not in self.drivers:
            raise IcarusError(f"net {net} of {self.module.name} has no driver")
        key = (self.drivers[net], name)
        rise, fall, _ = interconnects.get(key, (0.0, 0.0, None))
        if key in interconnects:
            used.add(key)
        sink = _Sink(name, instance, pin, (rise, fall))
        self.sinks[net].append(sink)

    def _levels(self):
        """Instances in an order in which every driver comes before its loads."""
        order, placed = [], set(self.inputs)
        waiting = dict(self.cells)
        for _ in range(len(self.cells) + 1):
            ready = [name for name, cell in waiting.items()
                     if all(self.module.instance(name).pins[pin] in placed for pin in cell.inputs)]
            if not ready:
                break
            for name in ready:
                order.append(name)
                placed.add(self.module.instance(name).pins[waiting.pop(name).output])
        if waiting:
            raise IcarusError(f"netlist {self.module.name} has a loop or an undriven input through {', '.join(sorted(waiting))}")
        return order

    def settle(self, levels):
        """Set every net to its steady value under input levels {bit: 0 or 1}, with nothing pending."""
        values = dict(levels)
        for name in self.order:
            cell = self.cells[name]
            instance = self.module.instance(name)
            value = logic.value_of(cell.expression, {pin: values[instance.pins[pin]] for pin in cell.inputs})
            values[instance.pins[cell.output]] = value
            cell.value = cell.latest = value
            cell.latest_path = ()
        for net, sinks in self.sinks.items():
            for sink in sinks:
                sink.value = sink.latest = values[net]
                sink.latest_path = ()
        self.values = values

    def toggle(self, bit):
        """Toggle one input at time 0 and run until nothing is pending; returns the output transitions as (bit, edge, time, path)."""
        if bit not in self.inputs:
            raise IcarusError(f"{bit} is not an input bit of {self.module.name}")
        queue, sequence = [], iter(range(1 << 62))
        transitions = []
        switched = []

        def push(time, action, target):
            heapq.heappush(queue, (time, next(sequence), action, target))

        def drive(net, value, time, path):
            self.values[net] = value
            for sink in self.sinks[net]:
                if sink.latest == value:
                    continue
                edge = _edge(sink.latest, value)
                delay = sink.delays[EDGES.index(edge)]
                sink.latest = value
                sink.latest_path = path + ((f"{self.drivers[net]} -> {sink.name}", edge, delay),) if delay else path
                push(time + delay, "sink", sink)

        # Forget the previous vector, whose changes all lie before this one
        for cell in self.cells.values():
            cell.wake = {pin: -math.inf for pin in cell.inputs}
            cell.paths = {pin: () for pin in cell.inputs}

        drive(bit, 1 - self.values[bit], 0.0, ())
        self.last_time = 0.0
        for _ in range(EVENT_LIMIT):
            if not queue:
                break
            time, _, action, target = heapq.heappop(queue)
            self.last_time = time
            if action == "sink":
                sink = target
                if sink.value == sink.latest:
                    continue
                sink.value = sink.latest
                if sink.instance is None:
                    edge = "rise" if sink.value else "fall"
                    transitions.append((sink.name, edge, time, sink.latest_path))
                    continue
                cell = self.cells[sink.instance]
                cell.wake[sink.pin] = time
                cell.paths[sink.pin] = sink.latest_path
                push(time, "evaluate", cell)
            elif action == "evaluate":
                cell = target
                instance = self.module.instance(cell.name)
                pins = {pin: sink.value for pin in cell.inputs for sink in self._pin_sinks(instance, pin)}
                value = logic.value_of(cell.expression, pins)
                if value == cell.latest:
                    continue
                edge = _edge(cell.latest, value)
                newest = max(cell.wake.values())
                choices = [(max(cell.wake[pin] + cell.delays[pin][EDGES.index(edge)] - time, 0.0), pin)
                           for pin in cell.inputs if cell.wake[pin] == newest]
                delay, pin = min(choices)
                cell.latest = value
                cell.latest_path = cell.paths[pin] + ((f"{cell.name} {pin}->{cell.output}", edge, delay),)
                push(time + delay, "output", cell)
            else:
                cell = target
                if cell.value == cell.latest:
                    continue
                cell.value = cell.latest
                switched.append((cell.name, "rise" if cell.value else "fall"))
                drive(self.module.instance(cell.name).pins[cell.output], cell.value, time, cell.latest_path)
        if queue:
            raise IcarusError(f"toggling {bit}, the evaluation still has events pending after {EVENT_LIMIT}")
        self.switched = switched
        return transitions

    def _pin_sinks(self, instance, pin):
        net = instance.pins[pin]
        return [sink for sink in self.sinks[net] if sink.instance == instance.name and sink.pin == pin]


def expected_transitions(module, record, catalogue, vectors, settle_ps=SETTLE_PS):
    """(expected transitions, coverage {kind: {instance: set of output edges}}, problems) of the vectors from all inputs low."""
    evaluation = Evaluation(module, record, catalogue)
    problems = list(evaluation.problems)
    evaluation.settle({bit: 0 for bit in evaluation.inputs})
    expected = []
    coverage = defaultdict(lambda: defaultdict(set))
    for name, cell in evaluation.cells.items():
        coverage[cell.kind].setdefault(name, set())
    for number, (bit, edge) in vector_edges(vectors).items():
        for output, output_edge, time, path in evaluation.toggle(bit):
            expected.append(Transition(number, bit, edge, output, output_edge, time, path))
        if evaluation.last_time >= settle_ps:
            problems.append(f"vector {number} ({bit} {edge}) has an event at {evaluation.last_time:.3f} ps, so the design "
                            f"does not settle within the {settle_ps} ps before the next vector")
        for name, output_edge in evaluation.switched:
            coverage[evaluation.cells[name].kind][name].add(output_edge)
    return expected, coverage, problems


def coverage_problems(coverage):
    return [f"no vector makes a {kind} switch both ways" for kind, instances in sorted(coverage.items())
            if set().union(*instances.values()) != set(EDGES)]


# Comparison

def tolerance_ps(expected_ps):
    return max(ABSOLUTE_TOLERANCE_PS, RELATIVE_TOLERANCE * abs(expected_ps))


def _describe(transition):
    return (f"vector {transition.vector} {transition.input} {transition.input_edge} -> {transition.output} "
            f"{transition.output_edge} at {transition.time_ps:.3f} ps")


def vector_edges(vectors):
    """{vector number: (input, edge)} of vectors toggled one at a time from all inputs low."""
    levels = defaultdict(int)
    edges = {}
    for number, bit in enumerate(vectors, 1):
        levels[bit] = 1 - levels[bit]
        edges[number] = (bit, "rise" if levels[bit] else "fall")
    return edges


def compare(printed, expected, vectors=None):
    """(rows, problems) of printed against expected transitions, paired in time order for each vector and output bit."""
    rows, problems = [], []
    if vectors is None:
        vectors = {transition.vector: (transition.input, transition.input_edge) for transition in expected}
    else:
        vectors = vector_edges(vectors)
    groups = defaultdict(lambda: ([], []))
    for transition in printed:
        groups[(transition.vector, transition.output)][0].append(transition)
    for transition in expected:
        groups[(transition.vector, transition.output)][1].append(transition)
    for key in sorted(groups):
        shown, wanted = (sorted(side, key=lambda transition: transition.time_ps) for side in groups[key])
        for position in range(max(len(shown), len(wanted))):
            one = shown[position] if position < len(shown) else None
            other = wanted[position] if position < len(wanted) else None
            if one is not None and one.vector in vectors and (one.input, one.input_edge) != vectors[one.vector]:
                problems.append(f"printed transition names the wrong input edge (vector {one.vector} toggles "
                                f"{' '.join(vectors[one.vector])}): {_describe(one)}")
                continue
            if other is None:
                problems.append(f"printed transition with no expected one: {_describe(one)}")
                continue
            if one is None:
                problems.append(f"expected transition was not printed: {_describe(other)}")
                continue
            if one.output_edge != other.output_edge:
                problems.append(f"printed {_describe(one)}, expected {_describe(other)}")
                continue
            difference = one.time_ps - other.time_ps
            rows.append(Row(one.vector, one.input, one.input_edge, one.output, one.output_edge, one.time_ps,
                            other.time_ps, difference))
            if abs(difference) > tolerance_ps(other.time_ps) + 1e-9:
                problems.append(f"{_describe(one)} printed, expected {other.time_ps:.3f} ps: off by {difference:+.3f} ps, "
                                f"more than {tolerance_ps(other.time_ps):.3f} ps")
    return rows, problems


# Check

def _needed(path, what):
    path = Path(path)
    if not path.is_file():
        raise IcarusError(f"{what} {path} does not exist")
    return path


def check_files(netlist, top, sdf_path, model_folder, out, vectors=VECTORS, settle_ps=SETTLE_PS, log=print):
    """(rows, problems) of the back-annotation of sdf_path on netlist in Icarus, against the timing evaluation."""
    netlist = _needed(netlist, "netlist")
    sdf_path = _needed(sdf_path, "SDF")
    try:
        module = read_netlist(netlist, top)
    except NetlistError as error:
        raise IcarusError(str(error)) from None
    try:
        text = sdf_path.read_text(encoding="utf-8")
        record = sdf.read_sdf(sdf_path)
    except (OSError, UnicodeDecodeError, sdf.SdfError) as error:
        raise IcarusError(f"SDF {sdf_path} cannot be read: {error}") from None
    kinds = sorted({instance.cell for instance in module.instances})
    models = [_needed(Path(model_folder) / f"{cell}.v", "cell model") for cell in kinds]
    unit_ps, precision_ps = model_timescale(models)
    log(f"{netlist.name}: {len(module.instances)} instances of {len(kinds)} cells, models in {unit_ps:g} ps units, "
        f"SDF {sdf_path} with TIMESCALE {record.header.get('TIMESCALE')}")

    # Time the vectors in Python
    expected, coverage, problems = expected_transitions(module, record, load_catalogue(CATALOGUE), vectors, settle_ps)
    problems += coverage_problems(coverage)
    for kind, instances in sorted(coverage.items()):
        both = sum(1 for edges in instances.values() if edges == set(EDGES))
        edges = set().union(*instances.values())
        log(f"coverage {kind}: {both} of {len(instances)} instances switch both ways, the kind switches "
            f"{' and '.join(edge for edge in EDGES if edge in edges) or 'never'}")
    by_rule = [transition for transition in expected
               if not math.isclose(sum(stage[2] for stage in transition.path), transition.time_ps, abs_tol=1e-9)]
    log(f"evaluation: {len(vectors)} vectors, {len(expected)} output transitions expected, {len(by_rule)} of them timed "
        f"by a pending event of an earlier change rather than by the sum along their path")

    # Run Icarus and read what it printed
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    testbench = out / TESTBENCH
    testbench.write_text(testbench_text(module, sdf_path.resolve(), vectors, unit_ps, precision_ps, settle_ps))
    stdout, stderr = simulate(netlist, models, testbench, out, log=log)
    printed, messages, more = read_output(stdout, vectors)
    problems += more
    message_list = message_problems(messages, stderr, record, text, module, sdf_path.resolve())
    problems += message_list
    counts = defaultdict(int)
    for kind, where, _, message in messages:
        counts[(kind, message_pattern(kind, where, message)[0])] += 1
    reasons = {name: reason for _, _, name, reason in EXPECTED_MESSAGES}
    for (kind, name), count in sorted(counts.items()):
        log(f"SDF {kind} {name}: {count} messages ({reasons.get(name, 'matches no expected pattern')})")
    log(f"simulation: {len(printed)} output transitions printed, {len(messages)} SDF messages, "
        f"{len(message_list)} message problems")

    # Compare
    rows, more = compare(printed, expected, vectors)
    problems += more
    with open(out / ROWS, "w", encoding="utf-8") as handle:
        handle.write(",".join(Row._fields) + "\n")
        for row in rows:
            handle.write(f"{row.vector},{row.input},{row.input_edge},{row.output},{row.output_edge},"
                         f"{row.printed_ps:.3f},{row.expected_ps:.4f},{row.difference_ps:.4f}\n")
    worst = max((abs(row.difference_ps) for row in rows), default=math.nan)
    log(f"compared {len(rows)} transitions, worst difference {worst:.4f} ps, {len(problems)} problems")
    return rows, problems


def check(build, flavour, corner, out=None, log=print):
    """(rows, problems) of the back-annotation check of one flavour and corner of a build."""
    build = Path(build)
    folder = build / "design" / flavour
    out = folder / corner if out is None else Path(out)
    return check_files(folder / f"{TOP}.v", TOP, folder / corner / f"{TOP}.sdf", build / "verilog", out, log=log)
