# Manifest of the design flow

import argparse
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path, PurePosixPath

from ugrafit.errors import UgrafitError

TOOLS = {
    "ngspice": ("-v", re.compile(r"ngspice-\S+")),
    "sta": ("-version", re.compile(r"\d+\.\d+")),
    "yosys": ("-V", re.compile(r"Yosys \d")),
    "iverilog": ("-V", re.compile(r"Icarus Verilog version \d")),
}
KEYS = ("command", "seed", "commit", "deck_hash", "corner_table", "tools", "files", "sdf", "raised")
FILE_KEYS = ("path", "bytes", "sha256")
SDF_KEYS = ("flavour", "corner", "sdf", "netlist", "netlist_sha256", "liberty")
RAISED_KEYS = ("sdf", "instance", "from", "to", "edge", "old_ps", "new_ps")
EDGES = ("rise", "fall")
DIGEST = re.compile(r"[0-9a-f]{64}")
VERSION_SECONDS = 60
CHUNK = 1 << 20
ABSENT = object()


class ManifestError(UgrafitError):
    pass


def _version(tool):
    flag, pattern = TOOLS[tool]
    try:
        process = subprocess.Popen([tool, flag], stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, errors="replace", start_new_session=True)
    except FileNotFoundError:
        raise ManifestError(f"{tool} is not on PATH") from None
    except OSError as error:
        raise ManifestError(f"{tool} {flag} did not run: {error}") from None

    # Kill the whole process group on a time-out, because a child left behind keeps the pipes open
    try:
        stdout, stderr = process.communicate(timeout=VERSION_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ManifestError(f"{tool} {flag} gave no answer in {VERSION_SECONDS} s") from None
    if process.returncode != 0:
        said = next((line.strip() for line in (stderr + stdout).splitlines() if line.strip()), "nothing")
        raise ManifestError(f"{tool} {flag} exited with status {process.returncode} ({said})")

    # Drop the frame of asterisks round the ngspice banner, whose first line is only asterisks
    lines = [line.strip().strip("*").strip() for line in stdout.splitlines()]
    lines = [line for line in lines if line]
    if not lines or not pattern.match(lines[0]):
        first = lines[0] if lines else "nothing"
        raise ManifestError(f"{tool} {flag} printed no version line on standard output: {first!r}")
    return lines[0]


def tool_versions():
    """The first line of each tool's own version text."""
    return {tool: _version(tool) for tool in TOOLS}


def digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(CHUNK), b""):
            hasher.update(block)
    return hasher.hexdigest()


def _root(root):
    root = Path(os.path.normpath(os.path.abspath(root)))
    if not root.is_dir():
        raise ManifestError(f"root {root} is not a directory")
    return root


def _relative(path, root):
    """Path relative to root, as text with forward slashes. A relative path is taken from root."""
    if not isinstance(path, (str, os.PathLike)) or not str(path):
        raise ManifestError(f"{path!r} is not a path")
    full = Path(path) if Path(path).is_absolute() else root / path
    full = Path(os.path.normpath(os.path.abspath(full)))
    try:
        return full.relative_to(root).as_posix()
    except ValueError:
        raise ManifestError(f"{path} is not under the root {root}") from None


def _clean(text):
    if not isinstance(text, str) or not text or "\\" in text:
        return False
    posix = PurePosixPath(text)
    return not posix.is_absolute() and ".." not in posix.parts and posix.as_posix() == text and text != "."


def file_entry(path, root):
    """Size and sha256 of one file, named relative to root."""
    root = _root(root)
    relative = _relative(path, root)
    full = root / relative
    if not full.is_file():
        raise ManifestError(f"{relative} is not a file under {root}")
    return {"path": relative, "bytes": full.stat().st_size, "sha256": digest(full)}


# Checks shared by writing and reading back

def _text(value):
    return isinstance(value, str) and value.strip() != ""


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        return [f"{where} is not an object"]
    problems = [f"{where}: key {key} is missing" for key in keys if key not in entry]
    problems += [f"{where}: key {key} is not one of {', '.join(keys)}" for key in entry if key not in keys]
    return problems


def _header_problems(manifest):
    problems = []
    checks = {
        "command": lambda value: isinstance(value, list) and value and all(isinstance(word, str) for word in value),
        "seed": lambda value: isinstance(value, int) and not isinstance(value, bool),
        "commit": _text,
        "deck_hash": lambda value: isinstance(value, str) and DIGEST.fullmatch(value),
        "corner_table": lambda value: (isinstance(value, dict) and value
                                       and all(isinstance(fields, dict) for fields in value.values())),
        "tools": lambda value: (isinstance(value, dict) and set(value) == set(TOOLS)
                                and all(_text(line) for line in value.values())),
    }
    wanted = {
        "command": "a non-empty list of words",
        "seed": "a whole number",
        "commit": "non-empty text",
        "deck_hash": "a sha256 of 64 lowercase hex digits",
        "corner_table": "an object of corners, each an object of fields",
        "tools": f"an object with one version line for each of {', '.join(TOOLS)}",
    }
    for key, check in checks.items():
        if key in manifest and not check(manifest[key]):
            problems.append(f"{key} {manifest[key]!r} is not {wanted[key]}")
    return problems


def _file_problems(files, root):
    """Listed entries by path (None where the list cannot be read) and the problems of the files."""
    if files is ABSENT:
        return None, []
    if not isinstance(files, list):
        return None, ["files is not a list"]
    if not files:
        return {}, ["files lists no file"]
    listed = {}
    problems = []
    for index, entry in enumerate(files):
        found = _keys(entry, FILE_KEYS, f"files[{index}]")
        if found:
            problems += found
            continue
        relative = entry["path"]
        if not _clean(relative):
            problems.append(f"files[{index}]: path {relative!r} is not a plain relative path under the root")
            continue
        if relative in listed:
            problems.append(f"{relative} is listed twice")
            continue
        listed[relative] = entry
        if not isinstance(entry["bytes"], int) or isinstance(entry["bytes"], bool) or entry["bytes"] < 0:
            problems.append(f"{relative}: bytes {entry['bytes']!r} is not a size")
        if not isinstance(entry["sha256"], str) or not DIGEST.fullmatch(entry["sha256"]):
            problems.append(f"{relative}: sha256 {entry['sha256']!r} is not 64 lowercase hex digits")

        # Compare the file on disk
        full = root / relative
        if not full.is_file():
            problems.append(f"{relative} is missing")
            continue
        try:
            size = full.stat().st_size
            actual = digest(full)
        except OSError as error:
            problems.append(f"{relative} cannot be read: {error}")
            continue
        if size != entry["bytes"]:
            problems.append(f"{relative} has {size} bytes where the manifest says {entry['bytes']}")
        if actual != entry["sha256"]:
            problems.append(f"{relative} has sha256 {actual} where the manifest says {entry['sha256']}")
    return listed, problems


def _sdf_problems(entries, corners, listed, root):
    """SDF paths of the entries (None where the list cannot be read) and the problems of the entries."""
    if entries is ABSENT:
        return None, []
    if not isinstance(entries, list):
        return None, ["sdf is not a list"]
    seen = set()
    problems = []
    for index, entry in enumerate(entries):
        where = f"sdf[{index}]"
        found = _keys(entry, SDF_KEYS, where)
        if found:
            problems += found
            continue
        if _clean(entry["sdf"]):
            where = f"SDF {entry['sdf']}"
            if entry["sdf"] in seen:
                problems.append(f"{where} has two entries")
            seen.add(entry["sdf"])
        for key in ("flavour", "corner"):
            if not _text(entry[key]):
                problems.append(f"{where}: {key} {entry[key]!r} is not a name")
        if isinstance(corners, dict) and _text(entry["corner"]) and entry["corner"] not in corners:
            problems.append(f"{where}: corner {entry['corner']} is not in the corner table")

        # Check the paths of the SDF, its netlist and its Liberty files
        liberty = entry["liberty"]
        if not isinstance(liberty, list) or not liberty:
            problems.append(f"{where}: liberty {liberty!r} is not a non-empty list of paths")
            liberty = []
        paths = [("sdf", entry["sdf"]), ("netlist", entry["netlist"])] + [("liberty", item) for item in liberty]
        for key, value in paths:
            if not _clean(value):
                problems.append(f"{where}: {key} {value!r} is not a plain relative path under the root")
            elif listed is not None and value not in listed:
                problems.append(f"{where}: {key} {value} is not among the listed files")

        # Check the netlist digest
        netlist, claimed = entry["netlist"], entry["netlist_sha256"]
        if not isinstance(claimed, str) or not DIGEST.fullmatch(claimed):
            problems.append(f"{where}: netlist_sha256 {claimed!r} is not 64 lowercase hex digits")
        elif _clean(netlist):
            if not (root / netlist).is_file():
                problems.append(f"{where}: netlist {netlist} is missing, so its sha256 cannot be checked")
            else:
                try:
                    actual = digest(root / netlist)
                except OSError as error:
                    actual = f"unreadable ({error})"
                if actual != claimed:
                    problems.append(f"{where}: netlist {netlist} has sha256 {actual} where the entry says {claimed}")

    # Require an entry for every listed SDF
    for path in sorted(listed or {}):
        if path.endswith(".sdf") and path not in seen:
            problems.append(f"{path} is listed without an SDF entry")
    return seen, problems


def _raised_problems(raised, sdf_paths):
    if raised is ABSENT:
        return []
    if not isinstance(raised, list):
        return ["raised is not a list"]
    problems = []
    seen = set()
    for index, entry in enumerate(raised):
        where = f"raised[{index}]"
        found = _keys(entry, RAISED_KEYS, where)
        if found:
            problems += found
            continue
        if sdf_paths is not None and (not isinstance(entry["sdf"], str) or entry["sdf"] not in sdf_paths):
            problems.append(f"{where}: SDF {entry['sdf']!r} has no SDF entry")
        for key in ("instance", "from", "to"):
            if not _text(entry[key]):
                problems.append(f"{where}: {key} {entry[key]!r} is not a name")
        if entry["edge"] not in EDGES:
            problems.append(f"{where}: edge {entry['edge']!r} is not one of {', '.join(EDGES)}")
        old, new = entry["old_ps"], entry["new_ps"]
        if not _number(old) or not _number(new):
            problems.append(f"{where}: old_ps {old!r} and new_ps {new!r} must both be finite numbers")
        elif new <= old:
            problems.append(f"{where}: new_ps {new} is not above old_ps {old}, so the entry was not raised")
        arc = tuple(str(entry[key]) for key in ("sdf", "instance", "from", "to", "edge"))
        if arc in seen:
            problems.append(f"{where}: {' '.join(arc)} is raised twice")
        seen.add(arc)
    return problems


def _problems(manifest, root):
    """Number of file entries read and every problem of the manifest."""
    if not isinstance(manifest, dict):
        return 0, ["the manifest is not a JSON object"]
    problems = [f"key {key} is missing" for key in KEYS if key not in manifest]
    problems += [f"key {key} is not a manifest key" for key in manifest if key not in KEYS]
    problems += _header_problems(manifest)
    listed, found = _file_problems(manifest.get("files", ABSENT), root)
    problems += found
    sdf_paths, found = _sdf_problems(manifest.get("sdf", ABSENT), manifest.get("corner_table"), listed, root)
    problems += found
    problems += _raised_problems(manifest.get("raised", ABSENT), sdf_paths)
    return len(listed or {}), problems


# Writing

def _sdf_entry(entry, root):
    if not isinstance(entry, dict) or set(entry) != set(SDF_KEYS):
        raise ManifestError(f"SDF entry {entry!r} must have exactly the keys {', '.join(SDF_KEYS)}")
    if isinstance(entry["liberty"], (str, os.PathLike)):
        raise ManifestError(f"SDF entry {entry['sdf']}: liberty must be a list of paths, not one path")
    return {
        "flavour": entry["flavour"],
        "corner": entry["corner"],
        "sdf": _relative(entry["sdf"], root),
        "netlist": _relative(entry["netlist"], root),
        "netlist_sha256": entry["netlist_sha256"],
        "liberty": [_relative(item, root) for item in entry["liberty"]],
    }


def _raised_entry(entry, root):
    if not isinstance(entry, dict) or set(entry) != set(RAISED_KEYS):
        raise ManifestError(f"raised entry {entry!r} must have exactly the keys {', '.join(RAISED_KEYS)}")
    return dict(entry, sdf=_relative(entry["sdf"], root))


def write_manifest(path, root, command, seed, commit, deck_hash, corner_table, files, sdf_entries, raised):
    """Write the manifest as JSON after checking it as check_manifest would, and return what was written."""
    root = _root(root)
    target = Path(os.path.normpath(os.path.abspath(path)))

    # List the files
    if isinstance(files, (str, os.PathLike)):
        raise ManifestError(f"files must be a list of paths, not the one path {files}")
    entries = {}
    for item in files:
        entry = file_entry(item, root)
        if root / entry["path"] == target:
            raise ManifestError(f"the manifest {entry['path']} cannot list itself")
        entries[entry["path"]] = entry

    manifest = {
        "command": list(command) if isinstance(command, (list, tuple)) else command,
        "seed": seed,
        "commit": commit,
        "deck_hash": deck_hash,
        "corner_table": corner_table,
        "tools": tool_versions(),
        "files": [entries[name] for name in sorted(entries)],
        "sdf": [_sdf_entry(entry, root) for entry in sdf_entries],
        "raised": [_raised_entry(entry, root) for entry in raised],
    }

    # Check what will be read back, not what was passed in
    try:
        text = json.dumps(manifest, indent=2, allow_nan=False) + "\n"
    except (TypeError, ValueError) as error:
        raise ManifestError(f"manifest {path} cannot be written as JSON: {error}") from None
    _, problems = _problems(json.loads(text), root)
    if problems:
        raise ManifestError(f"manifest {path} not written: " + "; ".join(problems))

    # Write through a temporary file so that a reader never sees half a manifest
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, target)
    return manifest


# Reading back

def _check(path, root):
    path = Path(path)
    root = _root(root)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ManifestError(f"manifest {path} does not exist") from None
    except UnicodeDecodeError as error:
        return 0, [f"manifest {path} is not UTF-8 text: {error}"]
    except OSError as error:
        raise ManifestError(f"manifest {path} cannot be read: {error}") from None
    try:
        manifest = json.loads(text)
    except json.JSONDecodeError as error:
        return 0, [f"manifest {path} is not JSON: {error}"]
    return _problems(manifest, root)


def check_manifest(path, root):
    """Problems of the manifest against the files under root; an empty list means it holds."""
    return _check(path, root)[1]


class _Parser(argparse.ArgumentParser):
    # Exit with status 1 on a usage error, as on any other error of the check
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"manifest: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = _Parser(prog="python3 -m ugrafit.flow.manifest")
    commands = parser.add_subparsers(dest="action", required=True)
    check = commands.add_parser("check", help="check every file that the manifest lists")
    check.add_argument("manifest")
    check.add_argument("--root", default=".", help="directory the listed paths are relative to")
    arguments = parser.parse_args(argv)

    print(f"manifest: checking {arguments.manifest} against the files under {os.path.abspath(arguments.root)}")
    try:
        count, problems = _check(arguments.manifest, arguments.root)
    except ManifestError as error:
        print(f"manifest: {error}", file=sys.stderr)
        return 1
    print(f"manifest: checked {count} files")
    for problem in problems:
        print(f"manifest: {problem}")
    if problems:
        print(f"manifest: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
    else:
        print("manifest: holds")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
