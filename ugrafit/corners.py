# Corner table

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ugrafit.errors import ConfigError

KEYS = ("models", "osdi", "vdd", "temperature", "kit_tag")
VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")


@dataclass(frozen=True)
class Corner:
    name: str
    models: Path
    osdi: Path
    vdd: float
    temperature: float
    kit_tag: str


def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"corner table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"corner table {path}: {error}") from None


def expand(text, corner, key, environ):
    if "$" in VARIABLE.sub("", text):
        raise ConfigError(f"corner {corner}: {key} {text!r} has a '$' that names no variable")

    def substitute(match):
        variable = match.group(1) or match.group(2)
        if variable not in environ:
            raise ConfigError(f"corner {corner}: {key} uses ${variable}, which is not set")
        return environ[variable]

    return VARIABLE.sub(substitute, text)


def number(entry, corner, key):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"corner {corner}: {key} {value!r} is not a number")
    return float(value)


def build_corner(name, entry, table_path, environ):
    if not isinstance(entry, dict):
        raise ConfigError(f"corner table {table_path}: {name} is not a table")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        raise ConfigError(f"corner {name}: unknown key {', '.join(unknown)} in {table_path}")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise ConfigError(f"corner {name}: missing key {', '.join(missing)} in {table_path}")

    # Resolve model files
    files = {}
    for key in ("models", "osdi"):
        text = entry[key]
        if not isinstance(text, str) or not text.strip():
            raise ConfigError(f"corner {name}: {key} {text!r} is not a path")
        path = Path(expand(text, name, key, environ))
        if not path.is_absolute():
            path = Path(table_path).parent / path
        if not path.is_file():
            raise ConfigError(f"corner {name}: {key} file {path} does not exist")
        files[key] = path

    # Check supply, temperature and tag
    vdd = number(entry, name, "vdd")
    if vdd <= 0:
        raise ConfigError(f"corner {name}: vdd {vdd} is not positive")
    temperature = number(entry, name, "temperature")
    tag = entry["kit_tag"]
    if not isinstance(tag, str) or not re.fullmatch(r"\w+", tag):
        raise ConfigError(f"corner {name}: kit_tag {tag!r} is not a word")

    return Corner(name, files["models"], files["osdi"], vdd, temperature, tag)


def load_corners(path="corners.toml", names=None, environ=os.environ) -> dict[str, Corner]:
    table = read_table(path)

    # Check requested names first
    if names is not None:
        if isinstance(names, str):
            raise ConfigError(f"corner names must be a list, not the string {names!r}")
        names = list(names)
        if not names:
            raise ConfigError("no corner requested")
        for name in names:
            if name not in table:
                raise ConfigError(f"corner {name} is not in the corner table {path}")
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ConfigError(f"corner {', '.join(repeated)} requested more than once")
    if not table:
        raise ConfigError(f"corner table {path} defines no corner")

    # Build every corner so that a broken row stops the run
    corners = {name: build_corner(name, entry, path, environ) for name, entry in table.items()}
    if names is None:
        return corners
    return {name: corners[name] for name in names}
