# Mapping library and Yosys mapping

import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ugrafit.errors import UgrafitError
from ugrafit.flow.netlist import NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "flow" / "map.tcl"
FLAVOURS = ("R", "L", "SL")
SUFFIX = "_ASAP7_75t_"
KIND = re.compile(r"(.+)_ASAP7_75t_(?:R|L|SL)\Z")
WORD = re.compile(r"[A-Za-z0-9_.\-+!]+")
HEADER_EXEMPT = ("comment",)
CONSTANTS = {"1'b0", "1'b1", "1'bx", "1'bz"}
YOSYS_SAFETY_SECONDS = 600
# ABC prints this for every design without flip-flops
EXPECTED_WARNINGS = (re.compile(r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.'),)


class MappingError(UgrafitError):
    pass


# Liberty statements

@dataclass
class Statement:
    keyword: str
    arguments: list
    text: str  # verbatim, from the end of the previous statement
    line: int
    value: str | None = None
    body: list | None = None  # statements of a group

    @property
    def is_group(self):
        return self.body is not None

    def normalized(self):
        return " ".join(_strip_comments(self.text).replace("\\\n", " ").split())


def _strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


class _Scanner:
    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.at = 0

    def line(self, at=None):
        return self.text.count("\n", 0, self.at if at is None else at) + 1

    def fail(self, message, at=None):
        raise MappingError(f"{self.where} line {self.line(at)}: {message}")

    def skip_space(self):
        text = self.text
        while self.at < len(text):
            if text[self.at].isspace():
                self.at += 1
            elif text.startswith("\\\n", self.at) or text.startswith("\\\r\n", self.at):
                self.at = text.index("\n", self.at) + 1
            elif text.startswith("/*", self.at):
                end = text.find("*/", self.at + 2)
                if end < 0:
                    self.fail("comment is never closed")
                self.at = end + 2
            else:
                break

    def word(self):
        found = WORD.match(self.text, self.at)
        if not found:
            self.fail(f"expected a name, found {self.text[self.at:self.at + 20]!r}")
        self.at = found.end()
        return found.group()

    def until(self, stops):
        """Text up to the first stop character outside quotes, without the stop."""
        start = self.at
        text = self.text
        while self.at < len(text):
            char = text[self.at]
            if char == '"':
                end = text.find('"', self.at + 1)
                if end < 0:
                    self.fail("string is never closed", start)
                self.at = end + 1
            elif text.startswith("/*", self.at):
                end = text.find("*/", self.at + 2)
                if end < 0:
                    self.fail("comment is never closed", start)
                self.at = end + 2
            elif char in stops:
                return text[start:self.at]
            elif char in "{}" or (char == "\n" and ";" in stops):
                self.fail(f"unexpected {char!r}", start)
            else:
                self.at += 1
        self.fail(f"text ends before {' or '.join(repr(stop) for stop in stops)}", start)

    def statements(self, closing):
        """Statements up to the closing brace (or the end of the text when closing is False)."""
        found = []
        while True:
            start = self.at
            self.skip_space()
            if self.at >= len(self.text):
                if closing:
                    self.fail("text ends inside a group (the file is cut off)")
                return found
            if self.text[self.at] == "}":
                if not closing:
                    self.fail("'}' closes no group")
                self.at += 1
                return found
            found.append(self.statement(start))

    def statement(self, start):
        line = self.line()
        keyword = self.word()
        self.skip_space()
        char = self.text[self.at:self.at + 1]
        if not char:
            self.fail(f"text ends after {keyword} (the file is cut off)")
        if char == ":":
            self.at += 1
            value = self.until(";").strip()
            self.at += 1
            return Statement(keyword, [], self.text[start:self.at], line, value=_unquote(value))
        if char != "(":
            self.fail(f"{keyword} is followed by {char!r}, not ':' or '('")
        self.at += 1
        arguments = [_unquote(part.strip()) for part in _split_arguments(self.until(")"))]
        self.at += 1
        self.skip_space()
        char = self.text[self.at:self.at + 1]
        if char == ";":
            self.at += 1
            return Statement(keyword, arguments, self.text[start:self.at], line)
        if char == "{":
            self.at += 1
            body = self.statements(closing=True)
            return Statement(keyword, arguments, self.text[start:self.at], line, body=body)
        self.fail(f"{keyword} ({', '.join(arguments)}) is followed by {char!r}, not ';' or '{{'")


def _unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _split_arguments(text):
    text = text.strip()
    if not text:
        return []
    return [part for part in re.findall(r'"[^"]*"|[^,]+', text) if part.strip()]


@dataclass
class _Library:
    path: Path
    name: str
    header: list
    templates: list
    cells: list


def _read_library(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MappingError(f"Liberty file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"Liberty file {path} cannot be read: {error}") from None

    scanner = _Scanner(text, path)
    top = scanner.statements(closing=False)
    if len(top) != 1 or top[0].keyword != "library" or not top[0].is_group:
        raise MappingError(f"{path} does not hold exactly one library group")
    library = top[0]
    if len(library.arguments) != 1:
        raise MappingError(f"{path} line {library.line}: library group has {len(library.arguments)} names")

    header, templates, cells = [], [], []
    for statement in library.body:
        if statement.keyword == "cell":
            if not statement.is_group or len(statement.arguments) != 1:
                raise MappingError(f"{path} line {statement.line}: cell statement is not a named group")
            cells.append(statement)
        elif statement.keyword == "lu_table_template":
            if not statement.is_group or len(statement.arguments) != 1:
                raise MappingError(f"{path} line {statement.line}: lu_table_template is not a named group")
            templates.append(statement)
        else:
            header.append(statement)
    if not cells:
        raise MappingError(f"{path} holds no cell group")
    return _Library(path, library.arguments[0], header, templates, cells)


def _header_key(library):
    return [statement.normalized() for statement in library.header if statement.keyword not in HEADER_EXEMPT]


# Mapping library

def written_cells(lib_root, flavour, corners):
    """Cells of one flavour whose Liberty file exists at every corner, sorted."""
    if flavour not in FLAVOURS:
        raise MappingError(f"flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")
    corners = list(corners)
    if not corners:
        raise MappingError("no corner was given")
    lib_root = Path(lib_root)
    found = None
    for corner in corners:
        folder = lib_root / corner
        if not folder.is_dir():
            raise MappingError(f"Liberty folder {folder} does not exist")
        ending = SUFFIX + flavour
        names = {path.stem for path in folder.glob("*.lib") if path.stem.endswith(ending) and path.stem != ending}
        found = names if found is None else found & names
    return sorted(found)


def merge_libraries(paths, out_path, name):
    """Write the cells of the per-cell Liberty files as one library named name."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise MappingError("no Liberty file to merge")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name or ""):
        raise MappingError(f"library name {name!r} is not a Liberty identifier")
    libraries = [_read_library(path) for path in paths]
    first = libraries[0]

    # Compare headers
    wanted = _header_key(first)
    for library in libraries[1:]:
        header = _header_key(library)
        if header != wanted:
            differing = next(
                (pair for pair in zip(wanted, header) if pair[0] != pair[1]),
                (f"{len(wanted)} statements", f"{len(header)} statements"),
            )
            raise MappingError(
                f"header of {library.path} differs from that of {first.path}: {differing[1]!r} against {differing[0]!r}"
            )

    # Collect templates and cells
    templates = {}
    cells = {}
    for library in libraries:
        for template in library.templates:
            label = template.arguments[0]
            if label in templates and templates[label][0].normalized() != template.normalized():
                raise MappingError(
                    f"lu_table_template {label} of {library.path} line {template.line} differs "
                    f"from the one in {templates[label][1]}"
                )
            templates.setdefault(label, (template, library.path))
        for cell in library.cells:
            label = cell.arguments[0]
            if label in cells:
                raise MappingError(f"cell {label} is in both {cells[label][1]} and {library.path}")
            cells[label] = (cell, library.path)

    parts = [f"library ({name}) {{"]
    parts += [statement.text for statement in first.header]
    parts += [template.text for template, _ in templates.values()]
    parts += [cell.text for cell, _ in cells.values()]
    parts.append("\n}\n")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("".join(parts), encoding="utf-8")
    print(f"merged {len(cells)} cells and {len(templates)} templates into {out_path}", flush=True)
    return sorted(cells)


def _pin_groups(library):
    """{cell: {pin: pin statement}} of a read library."""
    cells = {}
    for cell in library.cells:
        found = {}
        for statement in cell.body:
            if statement.keyword in ("bus", "bundle"):
                raise MappingError(f"{library.path} line {statement.line}: {statement.keyword} pins are not supported")
            if statement.keyword == "pin" and statement.is_group:
                for pin in statement.arguments:
                    found[pin] = statement
        if not found:
            raise MappingError(f"{library.path} line {cell.line}: cell {cell.arguments[0]} has no pin")
        cells[cell.arguments[0]] = found
    return cells


def _attribute(statement, name):
    values = [item.value for item in statement.body if item.keyword == name and item.value is not None]
    return values[0] if len(values) == 1 else None


def _directions(library):
    pins = {}
    for cell, groups in _pin_groups(library).items():
        pins[cell] = {}
        for pin, statement in groups.items():
            direction = _attribute(statement, "direction")
            if direction not in ("input", "output", "inout"):
                raise MappingError(
                    f"{library.path} line {statement.line}: pin {pin} of cell {cell} has no single input, output or inout direction"
                )
            pins[cell][pin] = direction
    return pins


def library_pins(path):
    """{cell: {pin: direction}} of a Liberty file."""
    return _directions(_read_library(path))


def _buffer(library):
    """(cell, input, output) of the first buffer of a library by name, or None."""
    for cell, groups in sorted(_pin_groups(library).items()):
        inputs = [pin for pin, group in groups.items() if _attribute(group, "direction") == "input"]
        outputs = [pin for pin, group in groups.items() if _attribute(group, "direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            continue
        function = _attribute(groups[outputs[0]], "function") or ""
        if function.replace(" ", "").strip("()") == inputs[0]:
            return cell, inputs[0], outputs[0]
    return None


# Yosys run

def map_design(mapping_lib, design, top, netlist, log):
    """Map design with flow/map.tcl, check the netlist and return its {cell kind: count}."""
    mapping_lib, design, netlist, log = (Path(path) for path in (mapping_lib, design, netlist, log))
    for path, what in ((mapping_lib, "mapping library"), (design, "design"), (MAP_SCRIPT, "mapping script")):
        if not path.is_file():
            raise MappingError(f"{what} {path} does not exist")
    library = _read_library(mapping_lib)
    pins = _directions(library)
    buffer = _buffer(library)
    if buffer is None:
        raise MappingError(
            f"mapping library {mapping_lib} has no buffer, which ABC needs to map and map.tcl needs for direct connections"
        )
    netlist.parent.mkdir(parents=True, exist_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    if netlist.exists():
        netlist.unlink()

    # Run with TMPDIR=/tmp, because ABC can hang under a long TMPDIR
    environment = dict(os.environ)
    environment.update(
        UGRAFIT_LIBERTY=str(mapping_lib.resolve()),
        UGRAFIT_DESIGN=str(design.resolve()),
        UGRAFIT_TOP=top,
        UGRAFIT_NETLIST=str(netlist.resolve()),
        UGRAFIT_BUFFER=" ".join(buffer),
        TMPDIR="/tmp",
    )
    command = ["yosys", "-c", str(MAP_SCRIPT)]
    print(f"mapping {design.name} ({top}) with {mapping_lib.name} into {netlist}", flush=True)
    try:
        result = subprocess.run(
            command, env=environment, capture_output=True, text=True, timeout=YOSYS_SAFETY_SECONDS
        )
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired as error:
        log.write_bytes((error.stdout or b"") + (error.stderr or b""))
        raise MappingError(f"yosys did not finish within {YOSYS_SAFETY_SECONDS} s; its output is in {log}") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    # Judge the run
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*ERROR", line)]
    if result.returncode != 0:
        reason = errors[0] if errors else "no ERROR line"
        raise MappingError(f"yosys stopped with status {result.returncode} ({reason}); see {log}")
    if errors:
        raise MappingError(f"yosys reported {errors[0]!r} and still exited 0; see {log}")
    warnings = [
        line.strip()
        for line in output.splitlines()
        if re.match(r"\s*(ABC: )?Warning:", line) and not any(pattern.fullmatch(line.strip()) for pattern in EXPECTED_WARNINGS)
    ]
    if warnings:
        raise MappingError(f"yosys warned {len(warnings)} time(s), first {warnings[0]!r}; see {log}")
    checks = re.findall(r"^Found and reported (\d+) problems\.$", output, re.M)
    if not checks or checks[-1] != "0":
        raise MappingError(f"yosys check did not report zero problems; see {log}")
    if not netlist.is_file():
        raise MappingError(f"yosys exited 0 but wrote no netlist {netlist}; see {log}")
    return check_netlist(netlist, top, pins)


# Netlist check

def cell_kind(cell):
    found = KIND.match(cell)
    return found.group(1) if found else cell


def check_netlist(netlist, top, pins):
    """{cell kind: count} of a mapped netlist, after its cells, drivers and loads are checked."""
    try:
        module = read_netlist(netlist, top)
    except NetlistError as error:
        raise MappingError(str(error)) from None
    problems = []
    drivers = {}
    loads = {}

    def add(table, net, what):
        table.setdefault(net, []).append(what)

    # Collect port drivers and loads
    for port in module.ports:
        for net in port.nets():
            if port.direction == "input":
                add(drivers, net, f"input port {port.name}")
            elif port.direction == "output":
                add(loads, net, f"output port {port.name}")
            else:
                problems.append(f"port {port.name} is {port.direction}, which the check cannot judge")

    # Collect assigns
    for assign in module.assigns:
        if assign.source in CONSTANTS:
            problems.append(f"line {assign.line}: constant driver, assign {assign.target} = {assign.source}")
            continue
        add(drivers, assign.target, f"assign on line {assign.line}")
        add(loads, assign.source, f"assign on line {assign.line}")

    # Collect instance pins
    counts = Counter()
    for instance in module.instances:
        cell = pins.get(instance.cell)
        if cell is None:
            problems.append(f"line {instance.line}: instance {instance.name} is a {instance.cell}, which is not in the mapping library")
            continue
        counts[cell_kind(instance.cell)] += 1
        for pin, net in instance.pins.items():
            line = instance.pin_lines.get(pin, instance.line)
            if pin not in cell:
                problems.append(f"line {line}: instance {instance.name} connects pin {pin}, which {instance.cell} does not have")
                continue
            if net in CONSTANTS:
                problems.append(f"line {line}: constant driver, {net} on {instance.name}/{pin}")
                continue
            if net is None:
                continue
            where = f"{instance.name}/{pin}"
            if cell[pin] == "output":
                add(drivers, net, where)
            elif cell[pin] == "input":
                add(loads, net, where)
            else:
                problems.append(f"line {line}: pin {where} is {cell[pin]}, which the check cannot judge")
        for pin, direction in cell.items():
            if direction == "input" and instance.pins.get(pin) is None:
                problems.append(f"line {instance.line}: input {pin} of {instance.name} is not connected")

    # Find undriven and doubly driven nets
    for net in sorted(loads):
        if net not in drivers:
            problems.append(f"net {net} is read by {', '.join(loads[net])} and driven by nothing")
    for net in sorted(drivers):
        if len(drivers[net]) > 1:
            problems.append(f"net {net} has {len(drivers[net])} drivers: {', '.join(drivers[net])}")

    if problems:
        raise MappingError(f"netlist {netlist} fails its check:\n  " + "\n  ".join(problems))
    if not counts:
        raise MappingError(f"netlist {netlist} holds no cell")
    return dict(sorted(counts.items()))
