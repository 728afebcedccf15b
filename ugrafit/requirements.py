# Packages named by pyproject.toml

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def requirements(extras=(), path=ROOT / "pyproject.toml"):
    """The dependencies of the project and of the extras asked for, as pip takes them."""
    try:
        project = tomllib.loads(Path(path).read_text())["project"]
    except FileNotFoundError:
        raise SystemExit(f"requirements: {path} does not exist") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"requirements: {path} has no readable [project] table: {error}") from None
    found = list(project.get("dependencies", []))
    optional = project.get("optional-dependencies", {})
    for extra in extras:
        if extra not in optional:
            raise SystemExit(f"requirements: {path} has no extra {extra!r} (it has {', '.join(sorted(optional)) or 'none'})")
        found += optional[extra]
    return list(dict.fromkeys(found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ugrafit.requirements")
    parser.add_argument("extras", nargs="*")
    args = parser.parse_args(argv)
    print(" ".join(requirements(args.extras)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
