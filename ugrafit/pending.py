# Pending list check

import re
import sys
import tomllib
from pathlib import Path

from .catalogue import load_catalogue
from .corners import read_table

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "asap7.limits.toml"
BUILT = ("corner-table", "kit-header", "heldout-check", "design-review-table", "fault-swap-ss-ff", "histograms", "yosys-mapping",
         "sdf", "sdf-readback", "sdf-header-check", "manifest", "fault-sdf-timescale", "icarus-annotation", "timed-paths")
GATE_WORDS = ("arcs", "reference", "median", "heldout", "held-out", "paths")
NOT_BUILT = "not built yet"
TOOL = "tool:"
KEY = re.compile(r"[A-Za-z0-9_:./*-]+")
PRESENT = re.compile(r"asap7:liberty:([^/]+)/([^/]+)/present")
STEP = re.compile(r"ugrafit:build:([a-z0-9]+(?:-[a-z0-9]+)*)")
BUDGET = re.compile(r"ugrafit:(?:budget|unmet):([a-z0-9]+(?:-[a-z0-9]+)*)")
FIGURE = re.compile(r"\d")


def _lines(path):
    """(line number, key, reason) of every row, with an empty reason where the row has none."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"pending list {path} does not exist") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"pending list {path} is not UTF-8 text: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, *reason = stripped.split(None, 1)
        rows.append((number, key, reason[0].strip() if reason else ""))
    return rows


def read_pending(path):
    """Rows of the pending list as (key, reason)."""
    rows = []
    for number, key, reason in _lines(path):
        if not reason:
            raise ValueError(f"pending list {path} line {number}: {key} has no reason")
        rows.append((key, reason))
    return rows


def _names(cells, corners):
    catalogue = load_catalogue(cells)
    table = read_table(corners)
    return set(catalogue), set(table)


def signoff_cells(path):
    """Cells that the signoff limits file lists in [library] cells."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ValueError(f"signoff limits file {path} does not exist") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"signoff limits file {path} does not read: {error}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ValueError(f"signoff limits file {path} has no list of cell names in [library] cells")
    return set(cells)


def _gate(key):
    lowered = key.lower()
    return lowered.startswith("asap7:") or any(word in lowered for word in GATE_WORDS)


def _problem(key, reason, cells, corners, planned=frozenset()):
    """What is wrong with one row, or None."""
    if not reason:
        return f"{key} has no reason"
    if not KEY.fullmatch(key):
        return f"{key!r} is not a key (letters, digits and _ : . / * - only)"
    if reason.startswith(TOOL):
        if not reason[len(TOOL):].strip():
            return f"{key}: reason '{TOOL}' names no fault of signoff"
        # An accuracy gate never stands on the list, whatever the reason
        if any(word in key.lower() for word in GATE_WORDS) and not PRESENT.fullmatch(key):
            return f"{key}: names an accuracy gate, which never stands on the list, even with a '{TOOL}' reason"
        return None

    # Cell left out of the library
    match = PRESENT.fullmatch(key)
    if match:
        cell, corner = match.groups()
        if cell in planned and cell not in cells:
            if not reason.startswith(NOT_BUILT):
                return f"{key}: cell {cell} is not in the catalogue yet, so its reason must be '{NOT_BUILT}', not {reason!r}"
        elif cell not in cells:
            return f"{key}: cell {cell} is not a cell of the catalogue or of the signoff limits file"
        if corner != "*" and corner not in corners:
            return f"{key}: corner {corner} is not a corner of the corner table"
        return None

    # Step not built yet
    match = STEP.fullmatch(key)
    if match and reason.startswith(NOT_BUILT):
        if match.group(1) in BUILT:
            return f"{key}: step {match.group(1)} is built and must leave the list"
        return None

    # Budget or property of the plan not met yet, with its measured figure
    if BUDGET.fullmatch(key) and not _gate(key):
        if not FIGURE.search(reason):
            return f"{key}: a budget or unmet row must give its measured figure, not {reason!r}"
        return None

    if _gate(key):
        return (f"{key}: names an accuracy gate as missed ({reason}). A cell that misses "
                f"stays out of its library and stands as asap7:liberty:CELL/CORNER/present")
    if match:
        return f"{key}: a step on the list must give the reason '{NOT_BUILT}', not {reason!r}"
    return f"{key}: not a form the list allows (a cell's present row, a step {NOT_BUILT}, a budget or unmet property with its figure, or a '{TOOL}' reason)"


def check_pending(path, cells=ROOT / "cells.toml", corners=ROOT / "corners.toml", limits=LIMITS):
    """Problems of the pending list, each naming its line; an empty list means clean."""
    cell_names, corner_names = _names(cells, corners)
    planned = signoff_cells(limits)
    problems = []
    seen = {}
    for number, key, reason in _lines(path):
        found = _problem(key, reason, cell_names, corner_names, planned)
        if found:
            problems.append(f"{path} line {number}: {found}")
        if key in seen:
            problems.append(f"{path} line {number}: {key} repeats line {seen[key]}")
        seen.setdefault(key, number)
    return problems


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = arguments[0] if arguments else ROOT / "signoff" / "pending"
    for _, key, reason in _lines(path):
        print(f"{key:52s}{reason}")
    problems = check_pending(path)
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
