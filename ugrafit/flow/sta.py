# OpenSTA timing, delay file and read-back

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..errors import UgrafitError

ROOT = Path(__file__).resolve().parents[2]
TIMING_SCRIPT = ROOT / "flow" / "sta.tcl"
READBACK_SCRIPT = ROOT / "flow" / "readback.tcl"
EDGES = {"^": "rise", "v": "fall"}
DIGITS = 4

# A value written with 4 decimals is off by at most half of the last one
ROUNDING = 0.5 * 10 ** -DIGITS
LEVEL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")
SDF_LEVEL = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])")
COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.I | re.M)


class StaError(UgrafitError):
    pass


# Sessions

def run_sta(script, environment, log, limit=600):
    """Run one OpenSTA session; its whole output goes to log, and a warning, an error or a failed run raises StaError."""
    command = shutil.which("sta")
    if command is None:
        raise StaError("sta is not on PATH")
    try:
        result = subprocess.run([command, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                                env={**os.environ, **environment}, timeout=limit)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta {script} did not end within {limit} s") from None
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    complaints = [line.strip() for line in output.splitlines() if COMPLAINT.match(line)]
    if result.returncode != 0 or complaints:
        lines = output.strip().splitlines()
        shown = "; ".join(complaints[:5]) or (lines[-1] if lines else "no output")
        raise StaError(f"sta {Path(script).name} failed (status {result.returncode}): {shown} (log {log})")
    return output


def session_environment(libraries, netlist, top, sdc, out, sdf=None):
    environment = {"UGRAFIT_LIBERTY": " ".join(str(path) for path in libraries), "UGRAFIT_NETLIST": str(netlist), "UGRAFIT_TOP": top,
                   "UGRAFIT_SDC": str(sdc), "UGRAFIT_OUT": str(out)}
    if sdf is not None:
        environment["UGRAFIT_SDF"] = str(sdf)
    return environment


# Conditions

def when_levels(text):
    """{pin: level} of a condition as OpenSTA prints it, such as (A2*B1)*!B2."""
    flat = text.replace("(", " ").replace(")", " ")
    terms = [term.strip() for term in flat.split("*")]
    levels = {}
    for term in terms:
        match = LEVEL.fullmatch(term)
        if not match:
            raise StaError(f"condition {text!r} is not a product of pins")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def sdf_levels(text):
    """{pin: level} of an SDF condition in the form the Liberty's sdf_cond gives, such as B == 1'b1 && A2 == 1'b0."""
    terms = [term.strip() for term in text.split("&&")]
    levels = {}
    for term in terms:
        match = SDF_LEVEL.fullmatch(term)
        if not match:
            raise StaError(f"SDF condition {text!r} is not a conjunction of pin == 1'bN")
        levels[match.group(1)] = int(match.group(2))
    return levels


# Reports

def read_edges(path):
    """{(from pin, to pin): [{"condition": {pin: level} or None, "edges": {(input edge, output edge): (min, max)}}]} of report_edges."""
    path = Path(path)
    if not path.exists():
        raise StaError(f"edge report {path} does not exist")
    found = {}
    arc = group = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        header = re.fullmatch(r"=== (\S+) (\S+)", line)
        if header:
            arc = (header.group(1), header.group(2))
            if arc in found:
                raise StaError(f"{path} line {number}: arc {arc[0]} to {arc[1]} reported twice")
            found[arc] = []
            group = None
            continue
        if arc is None:
            raise StaError(f"{path} line {number}: {line.strip()!r} comes before any arc")
        if re.fullmatch(r"\S+ -> \S+ combinational", line):
            group = {"condition": None, "edges": {}}
            found[arc].append(group)
            continue
        condition = re.fullmatch(r"\s+Condition: (.+)", line)
        if condition and group is not None and not group["edges"] and group["condition"] is None:
            group["condition"] = when_levels(condition.group(1))
            continue
        edge = re.fullmatch(r"\s+([\^v]) -> ([\^v]) (\S+):(\S+)", line)
        if edge and group is not None:
            try:
                low, high = float(edge.group(3)), float(edge.group(4))
            except ValueError:
                raise StaError(f"{path} line {number}: {line.strip()!r} holds no delays") from None
            group["edges"][EDGES[edge.group(1)], EDGES[edge.group(2)]] = (low, high)
            continue
        raise StaError(f"{path} line {number}: unparsed line {line.strip()!r}")
    if not found:
        raise StaError(f"{path} reports no arc")
    empty = [f"{a} to {b}" for (a, b), groups in found.items() if not groups or any(not group["edges"] for group in groups)]
    if empty:
        raise StaError(f"{path}: no edges reported for {', '.join(empty[:5])}")
    return found


def read_lookups(path):
    """Every table lookup of report_dcalc: {arc, sense, edge, figure, slew, load, slews, loads}, with the bracket it was read from."""
    path = Path(path)
    if not path.exists():
        raise StaError(f"lookup report {path} does not exist")
    lookups = []
    arc = edge = sense = None
    lines = path.read_text().splitlines()
    number = 0
    while number < len(lines):
        line = lines[number]
        header = re.fullmatch(r"=== (\S+) (\S+)", line)
        if header:
            arc, edge, sense = (header.group(1), header.group(2)), None, None
        kind = re.fullmatch(r"Arc sense: (\S+)", line)
        if kind:
            sense = kind.group(1)
        found = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", line)
        if found:
            edge = (EDGES[found.group(2)], EDGES[found.group(4)])
        slew = re.fullmatch(r"------- input_net_transition = (\S+)", line)
        if slew:
            if arc is None or edge is None:
                raise StaError(f"{path} line {number + 1}: a table lookup before its arc")
            try:
                load = re.fullmatch(r"\|\s+total_output_net_capacitance = (\S+)", lines[number + 1]).group(1)
                loads = [float(x) for x in lines[number + 2].strip(" |").split()]
                rows = [re.fullmatch(r"\s*(\S+) \|.*", lines[number + 4 + k]).group(1) for k in range(2)]
                figure = next(text for text in lines[number + 6:number + 12] if re.match(r"(Delay|Slew) = ", text))
                lookups.append({"arc": arc, "sense": sense, "edge": edge, "figure": figure.split()[0].lower(), "slew": float(slew.group(1)),
                                "load": float(load), "slews": [float(x) for x in rows], "loads": loads})
            except (AttributeError, IndexError, ValueError, StopIteration):
                raise StaError(f"{path} line {number + 1}: unparsed table lookup") from None
            number += 6
            continue
        number += 1
    if not lookups:
        raise StaError(f"{path} holds no table lookup")
    return lookups


def range_problems(lookups):
    """Lookups whose slew or load lies outside the bracket that OpenSTA read, which is the end interval when it extrapolates."""
    problems = []
    for lookup in lookups:
        for name, value, bracket, unit in (("slew", lookup["slew"], lookup["slews"], "ps"), ("load", lookup["load"], lookup["loads"], "fF")):
            if len(bracket) != 2 or not bracket[0] < bracket[1]:
                problems.append(f"{lookup['arc'][0]} to {lookup['arc'][1]}: {name} bracket {bracket} is not an interval")
            elif value < bracket[0] - ROUNDING or value > bracket[1] + ROUNDING:
                side = "below" if value < bracket[0] else "above"
                problems.append(f"{lookup['arc'][0]} to {lookup['arc'][1]} {lookup['edge'][0]}->{lookup['edge'][1]} {lookup['figure']}: "
                                f"{name} {value:g} {unit} is {side} the table's {bracket[0] if side == 'below' else bracket[1]:g} {unit}")
    return problems


def check_types_problems(path):
    """Violations in report_check_types -violators, whose report is empty when there are none."""
    path = Path(path)
    if not path.exists():
        raise StaError(f"check report {path} does not exist")
    return [f"{path.name}: {line.strip()}" for line in path.read_text().splitlines() if line.strip()]


def annotated_problems(path):
    """Cell arcs that the read-back left without an annotation, from report_annotated_delay."""
    path = Path(path)
    if not path.exists():
        raise StaError(f"annotation report {path} does not exist")
    text = path.read_text()
    found = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, re.M)
    if not found:
        raise StaError(f"{path} has no line for cell arcs")
    total, annotated, missing = (int(x) for x in found.groups())
    problems = []
    if total == 0:
        problems.append(f"{path.name}: no cell arc in the design")
    if missing or annotated != total:
        problems.append(f"{path.name}: {missing} of {total} cell arcs not annotated")
    return problems


# Delay file edits

def unconditional_first(text):
    """Move every unconditional IOPATH ahead of the COND entries of the same pins, in every CELL.

    OpenSTA writes a cell's COND entries before its unconditional one, and its own SDF reader then lets the
    later unconditional entry override every conditional arc of those pins. Put first, it sets every arc and
    each COND entry then sets its own.
    """
    lines = text.split("\n")
    out, at = [], 0
    while at < len(lines):
        line = lines[at]
        out.append(line)
        at += 1
        if line.strip() != "(ABSOLUTE":
            continue

        # Collect the entries of one ABSOLUTE block
        entries = []
        while at < len(lines) and lines[at].strip() != ")":
            if lines[at].strip().startswith("(COND"):
                if at + 1 >= len(lines):
                    raise StaError("delay file ends inside a COND entry")
                entries.append((True, lines[at:at + 2]))
                at += 2
            else:
                entries.append((False, [lines[at]]))
                at += 1
        if at >= len(lines):
            raise StaError("delay file ends inside an ABSOLUTE block")

        def pins(entry):
            found = re.search(r"\(IOPATH (\S+) (\S+)", " ".join(entry[1]))
            return found.groups() if found else ("", " ".join(entry[1]))

        first = {}
        for number, entry in enumerate(entries):
            first.setdefault(pins(entry), number)
        order = sorted(range(len(entries)), key=lambda number: (first[pins(entries[number])], entries[number][0], number))
        out += [text_line for number in order for text_line in entries[number][1]]
    return "\n".join(out)


# Delays

def iopaths(record):
    """[{instance, from, to, condition, rise, fall}] of every IOPATH of a read delay file."""
    found = []
    for cell in record.cells:
        for entry in cell.iopaths:
            condition = sdf_levels(entry.cond) if entry.cond else None
            found.append({"instance": cell.instance, "from": entry.input, "to": entry.output, "condition": condition,
                          "rise": entry.rise, "fall": entry.fall})
    return found


def group_of(edges, instance, source, target, condition):
    """The timing group of one arc whose condition is the given one (None for the unconditional group)."""
    groups = edges.get((f"{instance}/{source}", f"{instance}/{target}"))
    if groups is None:
        raise StaError(f"no arc {instance}/{source} to {instance}/{target} in the edge report")
    matches = [group for group in groups if group["condition"] == condition]
    if len(matches) != 1:
        raise StaError(f"{len(matches)} timing groups of {instance}/{source} to {instance}/{target} have the condition {condition}")
    return matches[0]


def larger_edges(group):
    """{output edge: (input edge, (min, max))} of the slower input edge of each output edge of a group."""
    found = {}
    for (source, target), delays in group["edges"].items():
        if target not in found or delays[1] > found[target][1][1]:
            found[target] = (source, delays)
    return found


def raises(entries, edges):
    """The unconditional entries that hold less than the larger of their input edges' delays, as
    [{instance, from, to, edge, old_ps, new_ps}]; the value is to be written with DIGITS decimals."""
    found = []
    for entry in entries:
        if entry["condition"] is not None:
            continue
        group = group_of(edges, entry["instance"], entry["from"], entry["to"], None)
        for edge, (_, delays) in larger_edges(group).items():
            written = entry[edge][2]
            wanted = round(delays[1], DIGITS)
            if written is None:
                raise StaError(f"{entry['instance']} {entry['from']}->{entry['to']} has no {edge} value")
            # Two roundings of one value can differ by one in the last decimal
            if written < wanted - 2 * ROUNDING - 1e-9:
                found.append({"instance": entry["instance"], "from": entry["from"], "to": entry["to"], "edge": edge,
                              "old_ps": written, "new_ps": wanted})
    return found


def value_problems(entries, written, annotated, timescale):
    """Read-back of every IOPATH: the annotated delay of each arc and edge equals the file's value converted by its
    TIMESCALE, and the writing session's delay; an unconditional entry holds the larger of its input edges."""
    problems = []
    for entry in entries:
        name = f"{entry['instance']} {entry['from']}->{entry['to']}"
        condition = entry["condition"]
        label = "unconditional" if condition is None else " ".join(f"{pin}={level}" for pin, level in sorted(condition.items()))
        before = group_of(written, entry["instance"], entry["from"], entry["to"], condition)
        after = group_of(annotated, entry["instance"], entry["from"], entry["to"], condition)
        larger = larger_edges(before)
        for (source, target), delays in before["edges"].items():
            value = entry[target][2]
            if value is None:
                problems.append(f"{name} {label}: the file holds no {target} value")
                continue
            in_file = value * timescale
            wanted = larger[target][1][1]
            read = after["edges"].get((source, target))
            if read is None:
                problems.append(f"{name} {label} {source}->{target}: not in the read-back")
                continue
            if abs(read[1] - in_file) > ROUNDING * timescale + 1e-9:
                problems.append(f"{name} {label} {source}->{target}: OpenSTA annotated {read[1]:.4f} ps where the file holds "
                                f"{in_file:.4f} ps")
            if abs(read[1] - wanted) > 2 * ROUNDING + 1e-9:
                kind = "the larger of its input edges" if len(larger) < len(before["edges"]) else "the writing session's delay"
                problems.append(f"value mismatch: {name} {label} {source}->{target}: annotated {read[1]:.4f} ps, "
                                f"{kind} {wanted:.4f} ps")
    return problems
