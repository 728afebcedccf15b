# Kit readers

import dataclasses
import functools
import gzip
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ugrafit.errors import KitError

UNITS = {"time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1pW"}
THRESHOLDS = tuple(
    f"{name}_{edge}"
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
)
NOMINALS = ("nom_voltage", "nom_temperature", "nom_process")

COMMENT = re.compile(rb"/\*.*?\*/", re.S)
BRACE = re.compile(rb'[{}"]')
FIRST_CELL = re.compile(rb"cell\s*\(")
DELAY_TABLE = re.compile(rb"(?<![\w])(cell_rise|cell_fall)\s*\([^()]*\)\s*\{")
SIMPLE = re.compile(r'(\w+)\s*:\s*("[^"]*"|[^\s"]+)', re.S)
COMPLEX = re.compile(r"(\w+)\s*\((.*)\)", re.S)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
WIDTH = re.compile(r"[Ww]=\S+")


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    time_unit: str
    capacitive_load_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    thresholds: dict
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    text: str


def environment_root(value, variable):
    if value is not None:
        return Path(value)
    if variable not in os.environ:
        raise KitError(f"${variable} is not set")
    return Path(os.environ[variable])


# Liberty


def liberty_path(cell, corner, flow_home=None) -> Path:
    folder = environment_root(flow_home, "FLOW_HOME") / "platforms/asap7/lib/NLDM"
    stem = f"asap7sc7p5t_{cell.family}_{cell.flavour_tag}_{corner.kit_tag}_nldm_{cell.stamp}"
    found = [folder / (stem + suffix) for suffix in (".lib.gz", ".lib") if (folder / (stem + suffix)).is_file()]
    if not found:
        raise KitError(f"kit Liberty file {folder / stem}.lib.gz (or .lib) for {cell.name} at {corner.name} does not exist")
    if len(found) > 1:
        raise KitError(f"kit Liberty file {folder / stem} exists both as .lib.gz and .lib")
    return found[0]


def read_bytes(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError) as error:
            raise KitError(f"kit file {path} is not a readable gzip file: {error}") from None
    return data


def decode(data, path):
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise KitError(f"kit file {path} is not text: {error}") from None


def group_end(data, opening, path, what):
    depth = 0
    quoted = False
    for match in BRACE.finditer(data, opening):
        symbol = match.group()
        if symbol == b'"':
            quoted = not quoted
        elif quoted:
            continue
        elif symbol == b"{":
            depth += 1
        else:
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"{what} in {path} is not closed")


def statements(text, path):
    depth = 0
    quoted = False
    start = 0
    for match in re.finditer(r'[{};"]', text):
        symbol = match.group()
        if symbol == '"':
            quoted = not quoted
            continue
        if quoted:
            continue
        body = text[start:match.start()].replace("\\\n", " ").strip()
        start = match.end()
        if symbol == "{":
            yield depth, "group", body
            depth += 1
        elif symbol == ";":
            yield depth, "attribute", body
        else:
            if body:
                yield depth, "attribute", body
            depth -= 1
            if depth < 0:
                raise KitError(f"kit Liberty header of {path} closes more groups than it opens")
    if quoted:
        raise KitError(f"kit Liberty header of {path} has an unclosed string")
    if text[start:].strip():
        raise KitError(f"kit Liberty header of {path}: unparsed text {text[start:].strip()[:60]!r}")


def parse_header(text, path):
    library = None
    simple = {}
    complex_attributes = {}
    for depth, kind, body in statements(text, path):
        if depth == 0:
            match = COMPLEX.fullmatch(body)
            if kind != "group" or not match or match.group(1) != "library" or library is not None:
                raise KitError(f"kit Liberty header of {path}: unexpected {body[:60]!r} outside the library group")
            library = match.group(2).strip().strip('"')
            continue
        if depth > 1 or kind == "group" or not body:
            continue

        # Collect library attributes
        match = SIMPLE.fullmatch(body)
        if match:
            key, value = match.group(1), match.group(2).strip('"')
            if key in simple:
                raise KitError(f"kit Liberty header of {path}: {key} appears twice")
            simple[key] = value
            continue
        match = COMPLEX.fullmatch(body)
        if match:
            complex_attributes.setdefault(match.group(1), []).append(match.group(2))
            continue
        raise KitError(f"kit Liberty header of {path}: unparsed statement {body[:60]!r}")

    if not library:
        raise KitError(f"kit Liberty file {path} has no library group")
    return library, simple, complex_attributes


def header_number(simple, key, path):
    if key not in simple:
        raise KitError(f"kit Liberty header of {path} has no {key}")
    try:
        value = float(simple[key])
    except ValueError:
        raise KitError(f"kit Liberty header of {path}: {key} {simple[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise KitError(f"kit Liberty header of {path}: {key} {simple[key]!r} is not finite")
    return value


def capacitive_unit(complex_attributes, path):
    entries = complex_attributes.get("capacitive_load_unit")
    if not entries:
        raise KitError(f"kit Liberty header of {path} has no capacitive_load_unit")
    if len(entries) > 1:
        raise KitError(f"kit Liberty header of {path}: capacitive_load_unit appears twice")
    parts = [part.strip().strip('"') for part in entries[0].split(",")]
    try:
        scale = float(parts[0]) if len(parts) == 2 else None
    except ValueError:
        scale = None
    if scale != 1 or parts[1] != "ff":
        raise KitError(f"kit Liberty header of {path}: capacitive_load_unit ({entries[0]}) is not (1,ff)")
    return "1ff"


def index_values(body, name, path, where):
    matches = re.findall(rb"(?<![\w])" + name.encode() + rb'\s*\(\s*"([^"]*)"\s*\)', body)
    if not matches:
        raise KitError(f"{where} in {path} has no {name}")
    if len(matches) > 1:
        raise KitError(f"{where} in {path} has more than one {name}")
    try:
        values = tuple(float(item) for item in matches[0].decode().split(","))
    except ValueError:
        raise KitError(f"{where} in {path}: {name} {matches[0].decode()!r} is not a list of numbers") from None
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise KitError(f"{where} in {path}: {name} holds a value that is not positive")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{where} in {path}: {name} is not increasing")
    return values


def word_before(data, position):
    return position > 0 and (data[position - 1:position].isalnum() or data[position - 1:position] == b"_")


def cell_grid(data, cell_name, path):
    # Check the word boundary outside the regex, because a lookbehind makes the search ten times slower
    pattern = rb'cell\s*\(\s*"?' + re.escape(cell_name.encode()) + rb'"?\s*\)\s*\{'
    found = [match for match in re.finditer(pattern, data) if not word_before(data, match.start())]
    if not found:
        raise KitError(f"cell {cell_name} is not in kit Liberty file {path}")
    if len(found) > 1:
        raise KitError(f"cell {cell_name} appears {len(found)} times in kit Liberty file {path}")
    opening = found[0].end() - 1
    block = data[opening:group_end(data, opening, path, f"cell {cell_name}")]

    # Take the first delay table and its own indices
    table = DELAY_TABLE.search(block)
    if not table:
        raise KitError(f"cell {cell_name} in {path} has no cell_rise or cell_fall table")
    where = f"{table.group(1).decode()} of cell {cell_name}"
    body = block[table.end() - 1:group_end(block, table.end() - 1, path, where)]
    return index_values(body, "index_1", path, where), index_values(body, "index_2", path, where)


@functools.lru_cache(maxsize=None)
def cached_header(path, cell_name):
    data = COMMENT.sub(b" ", read_bytes(path))
    first = next((match for match in FIRST_CELL.finditer(data) if not word_before(data, match.start())), None)
    if not first:
        raise KitError(f"kit Liberty file {path} holds no cell")
    library, simple, complex_attributes = parse_header(decode(data[:first.start()], path), path)

    # Check units
    units = {}
    for key, expected in UNITS.items():
        if key not in simple:
            raise KitError(f"kit Liberty header of {path} has no {key}")
        if simple[key] != expected:
            raise KitError(f"kit Liberty header of {path}: {key} {simple[key]!r} is not {expected!r}")
        units[key] = simple[key]
    capacitance = capacitive_unit(complex_attributes, path)

    # Check thresholds and nominal conditions
    thresholds = {key: header_number(simple, key, path) for key in THRESHOLDS}
    for key, value in thresholds.items():
        if not 0 < value < 100:
            raise KitError(f"kit Liberty header of {path}: {key} {value} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"kit Liberty header of {path}: slew thresholds of {edge} run from {lower} to {upper}")
    derate = header_number(simple, "slew_derate_from_library", path)
    if derate <= 0:
        raise KitError(f"kit Liberty header of {path}: slew_derate_from_library {derate} is not positive")
    nominals = {key: header_number(simple, key, path) for key in NOMINALS}
    if nominals["nom_voltage"] <= 0:
        raise KitError(f"kit Liberty header of {path}: nom_voltage {nominals['nom_voltage']} is not positive")

    index_1, index_2 = cell_grid(data, cell_name, path)
    return Header(
        path=path,
        library=library,
        time_unit=units["time_unit"],
        capacitive_load_unit=capacitance,
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        thresholds=thresholds,
        slew_derate=derate,
        index_1=index_1,
        index_2=index_2,
        **nominals,
    )


def read_header(path, cell_name) -> Header:
    header = cached_header(Path(path), cell_name)
    return dataclasses.replace(header, thresholds=dict(header.thresholds))


# LEF


def lef_path(cell, flow_home=None) -> Path:
    folder = environment_root(flow_home, "FLOW_HOME") / "platforms/asap7/lef"
    pattern = f"asap7sc7p5t_28_{cell.flavour}_1x_*.lef"
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise KitError(f"{len(found)} LEF files match {folder / pattern} for {cell.name}, expected one")
    return found[0]


@functools.lru_cache(maxsize=None)
def macro_sizes(path):
    text = decode(read_bytes(path), path)
    sizes = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$", text, re.M):
        name = match.group(1)
        end = re.compile(r"^\s*END\s+" + re.escape(name) + r"\s*$", re.M).search(text, match.end())
        if not end:
            raise KitError(f"MACRO {name} in {path} has no END")
        if name in sizes:
            raise KitError(f"MACRO {name} appears twice in {path}")
        sizes[name] = SIZE.findall(text, match.end(), end.start())
    return sizes


def cell_area(lef, cell_name) -> float:
    sizes = macro_sizes(Path(lef))
    if cell_name not in sizes:
        raise KitError(f"cell {cell_name} has no MACRO in {lef}")
    if len(sizes[cell_name]) != 1:
        raise KitError(f"MACRO {cell_name} in {lef} has {len(sizes[cell_name])} SIZE lines, expected one")
    width, height = sizes[cell_name][0]
    try:
        area = float(width) * float(height)
    except ValueError:
        raise KitError(f"MACRO {cell_name} in {lef}: SIZE {width} BY {height} is not numeric") from None
    if not math.isfinite(area) or area <= 0:
        raise KitError(f"MACRO {cell_name} in {lef}: SIZE {width} BY {height} gives no area")
    return round(area, 6)


# Transistor netlist


def netlist_path(cell, pdk_root=None) -> Path:
    path = environment_root(pdk_root, "PDK_ROOT") / f"asap7/netlist/asap7sc7p5t_28_{cell.flavour}.sp"
    if not path.is_file():
        raise KitError(f"netlist {path} for {cell.name} does not exist")
    return path


@functools.lru_cache(maxsize=None)
def netlist_blocks(path):
    lines = decode(read_bytes(path), path).splitlines()
    blocks = {}
    opened = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if opened is not None:
                raise KitError(f"{path} line {number + 1}: .subckt inside {opened[0]}")
            if len(words) < 2:
                raise KitError(f"{path} line {number + 1}: .subckt without a name")
            opened = (words[1], number)
        elif keyword == ".ends":
            if opened is None:
                raise KitError(f"{path} line {number + 1}: .ends outside a subcircuit")
            if opened[0] in blocks:
                raise KitError(f"subcircuit {opened[0]} appears twice in {path}")
            blocks[opened[0]] = (opened[1], number + 1)
            opened = None
    if opened is not None:
        raise KitError(f"subcircuit {opened[0]} in {path} has no .ends")
    return lines, blocks


def logical_lines(lines):
    grouped = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not grouped:
                raise KitError(f"continuation line {line!r} follows nothing")
            grouped[-1].append(stripped[1:].split())
        else:
            grouped.append([stripped.split()])
    return grouped


def plain_words(physical):
    return [word for words in physical for word in words if not word.startswith("$")]


def rewrite(physical, block, path):
    first = physical[0][0]
    device = first[0] in "Mm"
    if device:
        words = plain_words(physical)
        if not any(word.lower().startswith("nfin=") for word in words):
            raise KitError(f"device {first} of {block} in {path} has no nfin")
        if any(word == "=" or word.startswith("=") or word.endswith("=") for word in words):
            raise KitError(f"device {first} of {block} in {path}: unparsed parameter in {' '.join(words)}")

    # Rename devices to N, the OSDI instance letter, and drop W, which the BSIM-CMG model takes from nfin
    result = []
    for number, words in enumerate(physical):
        kept = [word for word in words if not word.startswith("$")]
        if device:
            kept = [word for word in kept if not WIDTH.fullmatch(word)]
            if number == 0:
                kept[0] = "N" + kept[0]
        if number == 0:
            result.append(" ".join(kept))
        elif kept:
            result.append("+ " + " ".join(kept))
    return result


def extract_cell(netlist, cell_name) -> Subcircuit:
    path = Path(netlist)
    lines, blocks = netlist_blocks(path)
    if cell_name not in blocks:
        raise KitError(f"cell {cell_name} has no .subckt in {path}")

    # Follow subcircuit calls
    needed = {}
    pending = [cell_name]
    while pending:
        name = pending.pop()
        if name in needed:
            continue
        start, end = blocks[name]
        needed[name] = logical_lines(lines[start:end])
        for physical in needed[name]:
            if physical[0][0][0] not in "Xx":
                continue
            callee = plain_words(physical)[-1]
            if "=" in callee or callee not in blocks:
                raise KitError(f"subcircuit {callee} called from {name} is not in {path}")
            pending.append(callee)

    header = plain_words(needed[cell_name][0])
    ports = tuple(header[2:])
    if not ports or any("=" in port for port in ports):
        raise KitError(f"cell {cell_name} in {path}: unparsed port list {' '.join(header[2:])!r}")

    # Write callees ahead of the cell, in file order
    text = []
    for name in sorted(needed, key=lambda name: blocks[name][0]):
        for physical in needed[name]:
            text.extend(rewrite(physical, name, path))
    return Subcircuit(cell_name, ports, "\n".join(text) + "\n")
