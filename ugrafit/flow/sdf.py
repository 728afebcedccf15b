# SDF reader and header check

import bisect
import hashlib
import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from ugrafit.errors import UgrafitError

HEADER_KEYWORDS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
                   "TEMPERATURE", "TIMESCALE")
QUOTED = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "PROCESS")
DIVIDERS = ("/", ".")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TIMESCALE = re.compile(r"(1|10|100)(?:\.0)?\s*(s|ms|us|ns|ps|fs)")
UNIT_PS = {"s": Decimal("1e12"), "ms": Decimal("1e9"), "us": Decimal("1e6"), "ns": Decimal("1e3"), "ps": Decimal(1),
           "fs": Decimal("1e-3")}
CHECKSUM_SUFFIX = ".netlist.sha256"
CHECKSUM_LINE = re.compile(r"([0-9a-f]{64}) [ *](.+)\n")
CORNER_TOLERANCE = 1e-6
EDGES = ("rise", "fall")

# SDF keywords that this reader refuses rather than skips, so that no entry it cannot record passes unread
UNREAD = {
    "CELL": ("TIMINGCHECK", "TIMINGENV", "LABEL"),
    "DELAY": ("INCREMENT", "PATHPULSE", "PATHPULSEPERCENT"),
    "ABSOLUTE": ("CONDELSE", "PORT", "NETDELAY", "DEVICE"),
}
KNOWN = {"DELAYFILE", "CELL", "CELLTYPE", "INSTANCE", "DELAY", "ABSOLUTE", "IOPATH", "COND", "INTERCONNECT",
         *HEADER_KEYWORDS, *(keyword for keywords in UNREAD.values() for keyword in keywords)}


class SdfError(UgrafitError):
    pass


@dataclass
class IoPath:
    input: str
    output: str
    rise: tuple | None  # (min, typ, max) in TIMESCALE units, None for an empty value ()
    fall: tuple | None
    cond: str | None
    line: int
    input_edge: str | None = None  # posedge or negedge where the input port carries one
    spans: dict = field(default_factory=dict, repr=False)  # edge -> (start, end) offsets of the value


@dataclass
class Interconnect:
    source: str
    target: str
    rise: tuple | None
    fall: tuple | None
    line: int


@dataclass
class Cell:
    celltype: str
    instance: str  # without SDF escapes, empty for the design's own entry
    line: int
    iopaths: list = field(default_factory=list)
    interconnects: list = field(default_factory=list)


@dataclass
class Sdf:
    path: str
    header: dict  # keyword -> text, or (min, typ, max) for VOLTAGE, TEMPERATURE and a numeric PROCESS
    header_lines: dict  # keyword -> line
    cells: list


# Tokens

@dataclass
class _Token:
    kind: str  # open, close, word or string
    text: str
    line: int
    start: int
    end: int


@dataclass
class _List:
    line: int
    start: int
    end: int = -1
    items: list = field(default_factory=list)

    @property
    def keyword(self):
        if self.items and isinstance(self.items[0], _Token) and self.items[0].kind == "word":
            return self.items[0].text
        return None


class _Source:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self.starts = [0] + [match.end() for match in re.finditer("\n", text)]

    def line(self, offset):
        return bisect.bisect_right(self.starts, offset)

    def fail(self, line, message):
        raise SdfError(f"{self.path} line {line}: {message}")


def _unescape(text):
    return re.sub(r"\\(.)", r"\1", text, flags=re.S)


def _tokens(source):
    text = source.text
    tokens = []
    at = 0
    while at < len(text):
        char = text[at]
        if char.isspace():
            at += 1
        elif text.startswith("//", at):
            stop = text.find("\n", at)
            at = len(text) if stop < 0 else stop
        elif text.startswith("/*", at):
            stop = text.find("*/", at + 2)
            if stop < 0:
                source.fail(source.line(at), "comment is never closed (file cut short?)")
            at = stop + 2
        elif char in "()":
            tokens.append(_Token("open" if char == "(" else "close", char, source.line(at), at, at + 1))
            at += 1
        elif char == '"':
            stop = at + 1
            while stop < len(text) and text[stop] != '"':
                stop += 2 if text[stop] == "\\" else 1
            if stop >= len(text):
                source.fail(source.line(at), "quoted string is never closed (file cut short?)")
            tokens.append(_Token("string", _unescape(text[at + 1:stop]), source.line(at), at, stop + 1))
            at = stop + 1
        else:
            stop = at
            while stop < len(text) and not text[stop].isspace() and text[stop] not in '()"':
                if text.startswith("//", stop) or text.startswith("/*", stop):
                    break
                if text[stop] == "\\":
                    if stop + 1 >= len(text):
                        source.fail(source.line(stop), "backslash at the end of the file (file cut short?)")
                    stop += 1
                stop += 1
            tokens.append(_Token("word", text[at:stop], source.line(at), at, stop))
            at = stop
    return tokens


def _tree(source, tokens):
    """Top-level items, with every parenthesis matched. A stray ')' stays at the top level as a token."""
    top = []
    stack = []
    for token in tokens:
        if token.kind == "open":
            node = _List(token.line, token.start)
            (stack[-1].items if stack else top).append(node)
            stack.append(node)
        elif token.kind == "close" and stack:
            stack.pop().end = token.end
        else:
            (stack[-1].items if stack else top).append(token)
    if stack:
        inner = stack[-1]
        name = inner.keyword or "a value"
        source.fail(source.line(len(source.text.rstrip())),
                    f"file ends inside {name} opened on line {inner.line}, with {len(stack)} '(' unclosed (file cut short?)")
    return top


# Values

def _triple_text(source, text, line):
    """(min, typ, max) of a number or triple, with None for an empty part."""
    parts = text.split(":")
    if len(parts) not in (1, 3):
        source.fail(line, f"{text!r} is not a number or a min:typ:max triple")
    values = []
    for part in parts:
        if part == "" and len(parts) == 3:
            values.append(None)
        elif NUMBER.fullmatch(part):
            values.append(float(part))
        else:
            source.fail(line, f"{part!r} in {text!r} is not a number")
    if all(value is None for value in values):
        source.fail(line, f"triple {text!r} holds no number")
    return tuple(values * 3) if len(values) == 1 else tuple(values)


def _rvalue(source, node):
    if not isinstance(node, _List):
        source.fail(node.line, f"{node.text!r} stands where a value in parentheses must be")
    if any(not isinstance(item, _Token) or item.kind != "word" for item in node.items):
        first = next(item for item in node.items if not isinstance(item, _Token) or item.kind != "word")
        what = first.keyword if isinstance(first, _List) else first.text
        source.fail(node.line, f"value holds {what!r}, which this reader does not take")
    if not node.items:
        return None
    return _triple_text(source, "".join(item.text for item in node.items), node.line)


def _word(source, item, what):
    if not isinstance(item, _Token) or item.kind != "word":
        source.fail(item.line, f"{what} must be a name")
    return item.text


def _keyword(source, node, parent):
    if not isinstance(node, _List):
        source.fail(node.line, f"{node.text!r} stands in {parent} where an entry in parentheses must be")
    keyword = node.keyword
    if keyword is None:
        source.fail(node.line, f"entry in {parent} does not begin with a keyword")
    return keyword


def _refuse_or_reject(source, node, keyword, parent):
    if keyword in UNREAD.get(parent, ()):
        source.fail(node.line, f"{keyword} in {parent} is SDF that this reader does not read")
    if keyword in KNOWN:
        source.fail(node.line, f"{keyword} does not belong in {parent} (a parenthesis closed early or left open?)")
    source.fail(node.line, f"unknown keyword {keyword} in {parent}")


# Entries

def _header(source, node, keyword):
    items = node.items[1:]
    if keyword in QUOTED:
        if len(items) != 1 or not isinstance(items[0], _Token) or items[0].kind != "string":
            source.fail(node.line, f"{keyword} must hold one quoted string")

        # Take PROCESS as a triple where it reads as one, because OpenSTA quotes the numbers
        if keyword == "PROCESS":
            try:
                return _triple_text(source, items[0].text, node.line)
            except SdfError:
                pass
        return items[0].text
    if any(not isinstance(item, _Token) or item.kind != "word" for item in items) or not items:
        source.fail(node.line, f"{keyword} must hold a value")
    if keyword == "DIVIDER":
        if len(items) != 1 or items[0].text not in DIVIDERS:
            source.fail(node.line, f"DIVIDER {' '.join(item.text for item in items)!r} is not one of {DIVIDERS}")
        return items[0].text
    if keyword == "TIMESCALE":
        text = " ".join(item.text for item in items)
        try:
            timescale_ps(text)
        except SdfError as error:
            source.fail(node.line, str(error))
        return text
    return _triple_text(source, "".join(item.text for item in items), node.line)


def _port(source, item, what):
    """(name, edge) of a port, where the edge is posedge, negedge or None."""
    if isinstance(item, _List):
        if item.keyword in ("posedge", "negedge") and len(item.items) == 2:
            return _unescape(_word(source, item.items[1], what)), item.keyword
        source.fail(item.line, f"{what} is neither a name nor (posedge NAME) or (negedge NAME)")
    return _unescape(_word(source, item, what)), None


def _edges(source, node, values, what):
    if len(values) not in (1, 2):
        source.fail(node.line, f"{what} holds {len(values)} values, this reader takes 1 (both edges) or 2 (rise, fall)")
    rise = _rvalue(source, values[0])
    fall = _rvalue(source, values[-1])
    return rise, fall


def _iopath(source, node, cond):
    if len(node.items) < 4:
        source.fail(node.line, "IOPATH needs an input, an output and a value")
    name, edge = _port(source, node.items[1], "IOPATH input")
    output = _unescape(_word(source, node.items[2], "IOPATH output"))
    values = node.items[3:]
    for value in values:
        if isinstance(value, _List) and value.keyword == "RETAIN":
            source.fail(value.line, "RETAIN in IOPATH is SDF that this reader does not read")
    rise, fall = _edges(source, node, values, "IOPATH")
    spans = {"rise": (values[0].start, values[0].end), "fall": (values[-1].start, values[-1].end)}
    return IoPath(name, output, rise, fall, cond, node.line, edge, spans)


def _cond(source, node):
    items = node.items[1:]
    if not items or not isinstance(items[-1], _List) or items[-1].keyword != "IOPATH":
        source.fail(node.line, "COND must end with an IOPATH entry")
    if isinstance(items[0], _Token) and items[0].kind == "string":
        items = items[1:]
    path = items[-1]
    if len(items) < 2:
        source.fail(node.line, "COND holds no expression")
    start = items[0].start
    expression = " ".join(source.text[start:path.start].split())
    return _iopath(source, path, expression)


def _interconnect(source, node):
    if len(node.items) < 4:
        source.fail(node.line, "INTERCONNECT needs a source, a target and a value")
    rise, fall = _edges(source, node, node.items[3:], "INTERCONNECT")
    return Interconnect(_unescape(_word(source, node.items[1], "INTERCONNECT source")),
                        _unescape(_word(source, node.items[2], "INTERCONNECT target")), rise, fall, node.line)


def _delay(source, node, cell):
    for block in node.items[1:]:
        keyword = _keyword(source, block, "DELAY")
        if keyword != "ABSOLUTE":
            _refuse_or_reject(source, block, keyword, "DELAY")
        for entry in block.items[1:]:
            keyword = _keyword(source, entry, "ABSOLUTE")
            if keyword == "IOPATH":
                cell.iopaths.append(_iopath(source, entry, None))
            elif keyword == "COND":
                cell.iopaths.append(_cond(source, entry))
            elif keyword == "INTERCONNECT":
                cell.interconnects.append(_interconnect(source, entry))
            else:
                _refuse_or_reject(source, entry, keyword, "ABSOLUTE")


def _cell(source, node):
    items = node.items[1:]
    if len(items) < 2 or not all(isinstance(item, _List) for item in items[:2]) \
            or [items[0].keyword, items[1].keyword] != ["CELLTYPE", "INSTANCE"]:
        source.fail(node.line, "CELL must begin with CELLTYPE and INSTANCE")
    celltype, instance = items[0].items[1:], items[1].items[1:]
    if len(celltype) != 1 or not isinstance(celltype[0], _Token) or celltype[0].kind != "string":
        source.fail(items[0].line, "CELLTYPE must hold one quoted string")
    if len(instance) > 1:
        source.fail(items[1].line, "INSTANCE holds more than one name")
    name = _unescape(_word(source, instance[0], "INSTANCE")) if instance else ""
    cell = Cell(celltype[0].text, name, node.line)
    for entry in items[2:]:
        keyword = _keyword(source, entry, "CELL")
        if keyword == "DELAY":
            _delay(source, entry, cell)
        else:
            _refuse_or_reject(source, entry, keyword, "CELL")
    return cell


def _delayfile(source, node):
    header, lines, cells = {}, {}, []
    for entry in node.items[1:]:
        keyword = _keyword(source, entry, "DELAYFILE")
        if keyword == "CELL":
            cells.append(_cell(source, entry))
        elif keyword in HEADER_KEYWORDS:
            if cells:
                source.fail(entry.line, f"header entry {keyword} stands after the first CELL")
            if keyword in header:
                source.fail(entry.line, f"{keyword} is repeated (first on line {lines[keyword]})")
            header[keyword] = _header(source, entry, keyword)
            lines[keyword] = entry.line
        else:
            source.fail(entry.line, f"unknown keyword {keyword} in DELAYFILE")
    return Sdf(source.path, header, lines, cells)


def _parse(path, text):
    source = _Source(path, text)
    items = _tree(source, _tokens(source))
    if not items:
        raise SdfError(f"{path}: holds no DELAYFILE")
    first = items[0]
    if not isinstance(first, _List) or first.keyword != "DELAYFILE":
        source.fail(first.line, "the file must begin with (DELAYFILE")
    sdf = _delayfile(source, first)
    if len(items) > 1:
        extra = items[1]
        what = "')' with no matching '('" if isinstance(extra, _Token) and extra.kind == "close" else "text"
        source.fail(extra.line, f"{what} after DELAYFILE closed on line {source.line(first.end - 1)}")
    return sdf


def _read_text(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"cannot read SDF {path}: {error}") from None


def read_sdf(path):
    """Header and cells of an SDF file."""
    return _parse(str(path), _read_text(path))


def timescale_ps(text):
    """TIMESCALE value in ps."""
    found = TIMESCALE.fullmatch(text.strip()) if isinstance(text, str) else None
    if not found:
        raise SdfError(f"TIMESCALE {text!r} is not 1, 10 or 100 followed by s, ms, us, ns, ps or fs")
    return float(Decimal(found.group(1)) * UNIT_PS[found.group(2)])


# Edit of one IOPATH

def _format_like(value, old):
    if re.search("[eE]", old):
        return f"{value:.6e}"
    decimals = len(old.split(".", 1)[1]) if "." in old else 0
    return f"{value:.{decimals}f}"


def set_iopath(path, instance, input, output, edge, value):
    """Set every number of one edge of the unconditional IOPATH input -> output of instance, returning the old and new triples.

    Every other byte of the file stays as it is. The new number keeps the decimals of the old one.
    """
    if edge not in EDGES:
        raise SdfError(f"edge {edge!r} is not one of {EDGES}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SdfError(f"IOPATH value {value!r} is not a finite number")
    text = _read_text(path)
    sdf = _parse(str(path), text)
    found = [entry for cell in sdf.cells if cell.instance == instance for entry in cell.iopaths
             if entry.cond is None and entry.input_edge is None and entry.input == input and entry.output == output]
    if len(found) != 1:
        raise SdfError(f"{path}: found {len(found)} unconditional IOPATH {input} {output} entries of instance {instance}, expected exactly 1")
    entry = found[0]
    old = getattr(entry, edge)
    if old is None:
        raise SdfError(f"{path} line {entry.line}: IOPATH {input} {output} of {instance} has no {edge} value to raise")
    if entry.spans["rise"] == entry.spans["fall"]:
        raise SdfError(f"{path} line {entry.line}: IOPATH {input} {output} of {instance} holds one value for both edges")

    # Read the edited text back before writing it
    start, end = entry.spans[edge]
    value_text = NUMBER.sub(lambda match: _format_like(float(value), match.group()), text[start:end])
    edited = text[:start] + value_text + text[end:]
    new = next(getattr(other, edge) for cell in _parse(str(path), edited).cells for other in cell.iopaths
               if other.spans[edge][0] == start)

    target = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="") as stream:
            stream.write(edited)
        shutil.copymode(target, temporary)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return old, new


# Header check

def _triple_name(triple):
    return ":".join("" if part is None else f"{part:.10g}" for part in triple)


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SdfError(f"{what} {value!r} is not a positive number")
    return float(value)


def _corner_value(corner, key):
    try:
        value = corner[key]
    except (KeyError, TypeError):
        raise SdfError(f"corner {corner!r} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SdfError(f"corner {key} {value!r} is not a number")
    return float(value)


def _condition_problem(sdf, keyword, wanted, what):
    if keyword not in sdf.header:
        return f"{sdf.path}: {keyword} is missing from the header"
    where = f"{sdf.path} line {sdf.header_lines[keyword]}: "
    value = sdf.header[keyword]
    if isinstance(value, str):
        return f"{where}{keyword} \"{value}\" is not a number or a min:typ:max triple"
    names = ("min", "typ", "max")
    off = [f"{name} {part:.10g}" for name, part in zip(names, value) if part is not None and abs(part - wanted) > CORNER_TOLERANCE]
    if off:
        return f"{where}{keyword} {_triple_name(value)} differs from the corner's {what} {wanted:.10g} ({', '.join(off)})"
    return None


def check_header(sdf, top, divider, time_unit_ps, model_unit_ps, corner, instances):
    """Problems of an SDF header and of its CELL instances against the netlist, empty when there are none.

    sdf is a record from read_sdf or a path. instances are the netlist's instance names as the netlist
    reader gives them, without Verilog escapes.
    """
    if not isinstance(sdf, Sdf):
        sdf = read_sdf(sdf)
    time_unit_ps = _positive(time_unit_ps, "Liberty time_unit in ps")
    model_unit_ps = _positive(model_unit_ps, "cell models' `timescale unit in ps")
    wanted = {key: _corner_value(corner, key) for key in ("vdd", "process", "temperature")}
    if isinstance(instances, str):
        raise SdfError(f"netlist instances {instances!r} must be a set of names, not one text")
    instances = set(instances)
    if not instances or not all(isinstance(name, str) and name for name in instances):
        raise SdfError(f"netlist instances {sorted(instances, key=str)!r} are empty or hold a name that is not text")
    header, lines = sdf.header, sdf.header_lines
    problems = []

    def at(line=None):
        return f"{sdf.path}: " if line is None else f"{sdf.path} line {line}: "

    # Compare the names (reference document on SDF, sections 3.2 and 3.5)
    if "SDFVERSION" not in header:
        problems.append(f"{at()}SDFVERSION is missing from the header")
    elif not header["SDFVERSION"].strip():
        problems.append(f"{at(lines['SDFVERSION'])}SDFVERSION is empty")
    if "DESIGN" not in header:
        problems.append(f"{at()}DESIGN is missing from the header")
    elif header["DESIGN"] != top:
        problems.append(f"{at(lines['DESIGN'])}DESIGN \"{header['DESIGN']}\" is not the top module \"{top}\"")
    if "DIVIDER" not in header:
        problems.append(f"{at()}DIVIDER is missing from the header")
    elif header["DIVIDER"] != divider:
        problems.append(f"{at(lines['DIVIDER'])}DIVIDER {header['DIVIDER']} is not the netlist's hierarchy separator {divider}")

    # Compare the time unit (reference document on SDF, section 3.1). The models' unit is held too,
    # because Icarus 13 ignores TIMESCALE and applies every number in the annotated module's own unit
    if "TIMESCALE" not in header:
        problems.append(f"{at()}TIMESCALE is missing from the header")
    else:
        scale = timescale_ps(header["TIMESCALE"])
        differs = [f"{what} is {unit:g} ps" for what, unit in (("the Liberty time_unit", time_unit_ps),
                                                             ("the cell models' `timescale unit", model_unit_ps))
                   if not math.isclose(scale, unit, rel_tol=1e-9)]
        if differs:
            problems.append(f"{at(lines['TIMESCALE'])}TIMESCALE {header['TIMESCALE']} is {scale:g} ps, "
                            f"but {' and '.join(differs)}")

    # Compare the operating conditions with the corner
    for keyword, key in (("VOLTAGE", "vdd"), ("PROCESS", "process"), ("TEMPERATURE", "temperature")):
        problem = _condition_problem(sdf, keyword, wanted[key], key)
        if problem:
            problems.append(problem)

    # Hold the instances against the netlist both ways
    for cell in sdf.cells:
        if cell.instance == "" and cell.celltype != top:
            problems.append(f"{at(cell.line)}the design's own CELL has CELLTYPE \"{cell.celltype}\", not the top module \"{top}\"")
    named = {}
    for cell in sdf.cells:
        if cell.instance:
            named.setdefault(cell.instance, cell)
    for name in sorted(set(named) - instances):
        problems.append(f"{at(named[name].line)}CELL instance {name} ({named[name].celltype}) is not in the netlist")
    for name in sorted(instances - set(named)):
        problems.append(f"{at()}instance {name} of the netlist has no CELL in the SDF")
    return problems


# Netlist checksum

def checksum_path(sdf_path):
    return Path(f"{sdf_path}{CHECKSUM_SUFFIX}")


def _digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def write_checksum(sdf_path, netlist_path):
    """Write the netlist's sha256 beside the SDF as sha256sum writes it, and return the file written."""
    name = str(netlist_path)
    if any(char in name for char in "\\\n\r"):
        raise SdfError(f"netlist path {name!r} holds a backslash or line break, which sha256sum would escape")
    try:
        digest = _digest(netlist_path)
    except OSError as error:
        raise SdfError(f"cannot read netlist {name}: {error}") from None
    target = checksum_path(sdf_path)
    target.write_text(f"{digest}  {name}\n", encoding="utf-8")
    return target


def check_checksum(sdf_path, netlist_path):
    """Problems of the netlist checksum beside an SDF, empty when it names the netlist as it is now."""
    target = checksum_path(sdf_path)
    try:
        text = target.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        return [f"netlist checksum {target} cannot be read: {error}"]
    found = CHECKSUM_LINE.fullmatch(text)
    if not found:
        return [f"netlist checksum {target} is not one line 'DIGEST  PATH' as sha256sum writes it: {text[:100]!r}"]
    try:
        digest = _digest(netlist_path)
    except OSError as error:
        return [f"netlist {netlist_path} cannot be read for its checksum: {error}"]
    if found.group(1) != digest:
        return [f"netlist checksum {target} holds {found.group(1)} for {found.group(2)}, "
                f"but netlist {netlist_path} now has {digest}"]
    return []
