# Cell catalogue

import re
import tomllib
from dataclasses import dataclass

from ugrafit.errors import ConfigError
from ugrafit.logic import NAME, Not, Var, inputs_of, parse_function

SECTIONS = ("flavours", "families", "cells")
CELL_KEYS = ("function", "family")
STATE_KEYS = ("ff", "next_state", "clocked_on")
WORD = re.compile(r"[A-Za-z0-9]+")


@dataclass(frozen=True)
class State:
    """The ff group of a flip-flop: its two variables (the state, then its complement), next_state and clocked_on."""
    variables: tuple
    next_state: str
    clocked_on: str


@dataclass(frozen=True)
class Cell:
    kind: str
    flavour: str
    function: str
    family: str
    flavour_tag: str
    stamp: str
    state: State | None = None

    @property
    def name(self) -> str:
        return f"{self.kind}_ASAP7_75t_{self.flavour}"


def read_catalogue(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"cell catalogue {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"cell catalogue {path}: {error}") from None


def word_table(data, section, path):
    table = data[section]
    if not isinstance(table, dict) or not table:
        raise ConfigError(f"cell catalogue {path}: [{section}] is empty or not a table")
    for key, value in table.items():
        if not WORD.fullmatch(key) or not isinstance(value, str) or not WORD.fullmatch(value):
            raise ConfigError(f"cell catalogue {path}: [{section}] entry {key} = {value!r} is not a word")
    return table


def expression(kind, key, text):
    """The parsed expression of a state function entry, read as the function 'key = text'."""
    if not isinstance(text, str):
        raise ConfigError(f"cell {kind}: {key} {text!r} is not text")
    try:
        return parse_function(f"{key} = {text}")[1]
    except ConfigError as error:
        raise ConfigError(f"cell {kind}: {key} {text!r} does not parse ({error})") from None


def state_function(kind, entry, function):
    """The State of a catalogue entry, or None for a combinational cell."""
    given = [key for key in STATE_KEYS if key in entry]
    if not given:
        return None
    missing = [key for key in STATE_KEYS if key not in entry]
    if missing:
        raise ConfigError(f"cell {kind}: state function has {', '.join(given)} but no {', '.join(missing)}")

    # Check the two ff variables
    variables = entry["ff"]
    if (not isinstance(variables, list) or len(variables) != 2 or not all(isinstance(name, str) and NAME.fullmatch(name) for name in variables)
            or variables[0] == variables[1]):
        raise ConfigError(f"cell {kind}: ff {variables!r} is not a list of two different names")

    # Check next_state and clocked_on, which read input pins only
    next_state = expression(kind, "next_state", entry["next_state"])
    clock = expression(kind, "clocked_on", entry["clocked_on"])
    data_pins, clock_pins = inputs_of(next_state), inputs_of(clock)
    for key, pins in (("next_state", data_pins), ("clocked_on", clock_pins)):
        if set(pins) & set(variables):
            raise ConfigError(f"cell {kind}: {key} {entry[key]!r} reads the ff variables {', '.join(variables)}, which only the output may")
    if not isinstance(clock, Var) and not (isinstance(clock, Not) and isinstance(clock.operand, Var)):
        raise ConfigError(f"cell {kind}: clocked_on {entry['clocked_on']!r} is not one pin or its complement")
    if set(data_pins) & set(clock_pins):
        raise ConfigError(f"cell {kind}: clocked_on pin {clock_pins[0]} is also read by next_state {entry['next_state']!r}")

    # Check that the output reads the state and nothing else
    output, value = parse_function(function)
    read = inputs_of(value)
    if output in variables or output in data_pins or output in clock_pins:
        raise ConfigError(f"cell {kind}: output {output} of {function!r} is also an ff variable or an input")
    if not set(read) <= set(variables):
        outside = sorted(set(read) - set(variables))
        raise ConfigError(f"cell {kind}: function {function!r} reads {', '.join(outside)}, not only the ff variables {', '.join(variables)}")
    return State(tuple(variables), entry["next_state"], entry["clocked_on"])


def load_catalogue(path="cells.toml") -> dict[str, Cell]:
    data = read_catalogue(path)

    # Check sections
    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise ConfigError(f"cell catalogue {path}: unknown section {', '.join(unknown)}")
    missing = [section for section in SECTIONS if section not in data]
    if missing:
        raise ConfigError(f"cell catalogue {path}: missing section {', '.join(missing)}")
    flavours = word_table(data, "flavours", path)
    families = word_table(data, "families", path)
    for family, stamp in families.items():
        if not stamp.isdigit():
            raise ConfigError(f"cell catalogue {path}: family {family} stamp {stamp!r} is not a date stamp")
    kinds = data["cells"]
    if not isinstance(kinds, dict) or not kinds:
        raise ConfigError(f"cell catalogue {path}: [cells] is empty or not a table")

    # Expand every kind into its flavours
    catalogue = {}
    for kind, entry in kinds.items():
        if not WORD.fullmatch(kind) or not isinstance(entry, dict):
            raise ConfigError(f"cell catalogue {path}: cell {kind} is not a table of a plain name")
        unknown = sorted(set(entry) - set(CELL_KEYS) - set(STATE_KEYS))
        if unknown:
            raise ConfigError(f"cell {kind}: unknown key {', '.join(unknown)} in {path}")
        missing = [key for key in CELL_KEYS if key not in entry]
        if missing:
            raise ConfigError(f"cell {kind}: missing key {', '.join(missing)} in {path}")
        function = entry["function"]
        family = entry["family"]
        if not isinstance(function, str):
            raise ConfigError(f"cell {kind}: function {function!r} is not text")
        try:
            parse_function(function)
        except ConfigError as error:
            raise ConfigError(f"cell {kind}: {error}") from None
        state = state_function(kind, entry, function)
        if family not in families:
            raise ConfigError(f"cell {kind}: family {family!r} is not in [families] of {path}")

        for flavour, tag in flavours.items():
            cell = Cell(kind, flavour, function, family, tag, families[family], state)
            catalogue[cell.name] = cell
    return catalogue


def select_cells(catalogue, names) -> list[Cell]:
    if isinstance(names, str):
        raise ConfigError(f"cell names must be a list, not the string {names!r}")
    names = list(names)
    if not names:
        raise ConfigError("no cell requested")

    # Accept full names and kinds, keeping the first mention of each cell
    selected = {}
    for name in names:
        if name in catalogue:
            matches = [catalogue[name]]
        else:
            matches = [cell for cell in catalogue.values() if cell.kind == name]
        if not matches:
            raise ConfigError(f"cell {name} is not in the cell catalogue")
        for cell in matches:
            selected.setdefault(cell.name, cell)
    return list(selected.values())
