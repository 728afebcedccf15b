# Cell catalogue

import re
import tomllib
from dataclasses import dataclass

from ugrafit.errors import ConfigError
from ugrafit.logic import parse_function

SECTIONS = ("flavours", "families", "cells")
CELL_KEYS = ("function", "family")
WORD = re.compile(r"[A-Za-z0-9]+")


@dataclass(frozen=True)
class Cell:
    kind: str
    flavour: str
    function: str
    family: str
    flavour_tag: str
    stamp: str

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
        unknown = sorted(set(entry) - set(CELL_KEYS))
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
        if family not in families:
            raise ConfigError(f"cell {kind}: family {family!r} is not in [families] of {path}")

        for flavour, tag in flavours.items():
            cell = Cell(kind, flavour, function, family, tag, families[family])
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
