# Manifest tests

import hashlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import ugrafit.flow.manifest as manifest_module
from ugrafit.flow.manifest import (KEYS, TOOLS, ManifestError, check_manifest, file_entry, main, tool_versions,
                                   write_manifest)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "tt": {"models": "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", "vdd": 0.7, "temperature": 25, "kit_tag": "TT"},
    "ss": {"models": "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm", "vdd": 0.63, "temperature": 100, "kit_tag": "SS"},
}
LIBERTY = ["build/lib/tt/INVx1_ASAP7_75t_R.lib", "build/lib/tt/NAND2xp33_ASAP7_75t_R.lib"]
NETLIST = "build/design/R/adder4.v"
SDF = "build/design/R/tt/adder4.sdf"
REPORT = "build/design/R/tt/adder4_setup.rpt"
TEXTS = {
    LIBERTY[0]: "library (INVx1_ASAP7_75t_R) {\n  time_unit : \"1ps\" ;\n}\n",
    LIBERTY[1]: "library (NAND2xp33_ASAP7_75t_R) {\n  time_unit : \"1ps\" ;\n}\n",
    NETLIST: "module adder4(a, b, y);\n  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n",
    SDF: "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"adder4\")\n (TIMESCALE 1ps)\n)\n",
    REPORT: "Startpoint: a[0]\nEndpoint: s[3]\nslack (MET)\n",
}


def sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


def flow(root, **changes):
    """Arguments of write_manifest over a small build tree written under root."""
    for name, text in TEXTS.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    arguments = {
        "command": ["python3", "-m", "ugrafit", "flow", "--seed", "7"],
        "seed": 7,
        "commit": "3f2a9c1",
        "deck_hash": sha("deck templates and rewritten netlists"),
        "corner_table": CORNERS,
        "files": [root / name for name in TEXTS],
        "sdf_entries": [{"flavour": "R", "corner": "tt", "sdf": SDF, "netlist": NETLIST,
                         "netlist_sha256": sha(TEXTS[NETLIST]), "liberty": list(LIBERTY)}],
        "raised": [{"sdf": SDF, "instance": "u1", "from": "A", "to": "Y", "edge": "rise",
                    "old_ps": 32.15, "new_ps": 33.63}],
    }
    arguments.update(changes)
    return arguments


def written(tmp_path, **changes):
    path = tmp_path / "build" / "manifest.json"
    write_manifest(path, tmp_path, **flow(tmp_path, **changes))
    return path


def edited(path, change):
    manifest = json.loads(path.read_text())
    change(manifest)
    path.write_text(json.dumps(manifest, indent=2))


def problems_of(path, root, count=1, *words):
    problems = check_manifest(path, root)
    print(f"  problems: {problems}")
    assert len(problems) == count, problems
    for word in words:
        assert any(word in problem for problem in problems), (word, problems)
    return problems


def refused(tmp_path, words, **changes):
    path = tmp_path / "build" / "manifest.json"
    with pytest.raises(ManifestError) as error:
        write_manifest(path, tmp_path, **flow(tmp_path, **changes))
    print(f"  refused: {error.value}")
    for word in words:
        assert word in str(error.value), (word, str(error.value))
    assert not path.exists()


def fake_tool(directory, name, script):
    directory.mkdir(exist_ok=True)
    path = directory / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


# Tool versions

def test_real_tool_versions():
    print("\nchecking the version line of every tool on PATH")
    versions = tool_versions()
    for tool, line in versions.items():
        print(f"  {tool:9s}{line}")
    assert list(versions) == list(TOOLS)
    assert versions["ngspice"].startswith("ngspice-")
    assert versions["yosys"].startswith("Yosys ")
    assert versions["iverilog"].startswith("Icarus Verilog version ")
    assert versions["sta"][0].isdigit()


@pytest.mark.parametrize("tool", list(TOOLS))
def test_failing_tool_raises(tmp_path, monkeypatch, tool):
    print(f"\nchecking that a fake {tool} which exits with status 3 is refused")
    fake_tool(tmp_path / "bin", tool, f"echo '{tool} is broken' >&2\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ManifestError, match=f"{tool} .* status 3 \\({tool} is broken\\)") as error:
        tool_versions()
    print(f"  raised: {error.value}")


@pytest.mark.parametrize("tool", list(TOOLS))
def test_tool_without_version_line_raises(tmp_path, monkeypatch, tool):
    print(f"\nchecking that a fake {tool} which prints no version line and exits 0 is refused")
    fake_tool(tmp_path / "bin", tool, "echo\necho '****'\necho 'usage: see the manual'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ManifestError, match=f"{tool} .*no version line.*usage: see the manual") as error:
        tool_versions()
    print(f"  raised: {error.value}")


def test_hanging_tool_times_out(tmp_path, monkeypatch):
    print("\nchecking that a fake sta which never answers is refused after the time-out")
    fake_tool(tmp_path / "bin", "sta", "sleep 30 &\nsleep 30\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(manifest_module, "VERSION_SECONDS", 1)
    started = time.monotonic()
    with pytest.raises(ManifestError, match="sta -version gave no answer in 1 s") as error:
        tool_versions()
    elapsed = time.monotonic() - started
    print(f"  raised after {elapsed:.1f} s: {error.value}")
    assert elapsed < 15


@pytest.mark.parametrize("tool", list(TOOLS))
def test_missing_tool_raises(tmp_path, monkeypatch, tool):
    print(f"\nchecking that a PATH without {tool} is refused")
    directory = tmp_path / "bin"
    directory.mkdir()
    for other in TOOLS:
        if other != tool:
            real = subprocess.run(["sh", "-c", f"command -v {other}"], capture_output=True, text=True).stdout.strip()
            assert real, f"{other} is not on PATH"
            (directory / other).symlink_to(real)
    monkeypatch.setenv("PATH", str(directory))
    with pytest.raises(ManifestError, match=f"{tool} is not on PATH") as error:
        tool_versions()
    print(f"  raised: {error.value}")


def test_failing_tool_stops_the_write(tmp_path, monkeypatch):
    print("\nchecking that no manifest is written when a tool fails")
    fake_tool(tmp_path / "bin", "yosys", "exit 1\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    refused(tmp_path, ["yosys", "status 1"])


# File entries

def test_file_entry(tmp_path):
    print("\nchecking the size, sha256 and relative path of one file")
    flow(tmp_path)
    expected = {"path": NETLIST, "bytes": len(TEXTS[NETLIST]), "sha256": sha(TEXTS[NETLIST])}
    assert file_entry(tmp_path / NETLIST, tmp_path) == expected
    assert file_entry(NETLIST, tmp_path) == expected
    assert file_entry(tmp_path / "build" / "lib" / ".." / "design" / "R" / "adder4.v", tmp_path) == expected
    print(f"  {expected}")


@pytest.mark.parametrize("path, words", [
    ("build/design/R/nowhere.v", ["nowhere.v", "not a file"]),
    ("build/design", ["build/design", "not a file"]),
    ("../outside.v", ["outside.v", "not under the root"]),
])
def test_bad_file_entry_raises(tmp_path, path, words):
    print(f"\nchecking that {path} gives no file entry")
    root = tmp_path / "root"
    root.mkdir()
    flow(root)
    (tmp_path / "outside.v").write_text("module outside;\nendmodule\n")
    with pytest.raises(ManifestError) as error:
        file_entry(path, root)
    print(f"  raised: {error.value}")
    for word in words:
        assert word in str(error.value)


# Clean manifest

def test_clean_manifest_holds(tmp_path):
    print("\nchecking that a manifest written over a small build tree reads back clean")
    path = written(tmp_path)
    manifest = json.loads(path.read_text())
    print(f"  wrote {path} with {len(manifest['files'])} files")
    assert list(manifest) == list(KEYS)
    assert manifest["command"] == ["python3", "-m", "ugrafit", "flow", "--seed", "7"]
    assert manifest["seed"] == 7
    assert manifest["corner_table"] == CORNERS
    assert set(manifest["tools"]) == set(TOOLS)
    assert [entry["path"] for entry in manifest["files"]] == sorted(TEXTS)
    for entry in manifest["files"]:
        assert entry["bytes"] == len(TEXTS[entry["path"]])
        assert entry["sha256"] == sha(TEXTS[entry["path"]])
    assert manifest["sdf"] == [{"flavour": "R", "corner": "tt", "sdf": SDF, "netlist": NETLIST,
                                "netlist_sha256": sha(TEXTS[NETLIST]), "liberty": LIBERTY}]
    assert manifest["raised"][0]["sdf"] == SDF
    assert check_manifest(path, tmp_path) == []


def test_absolute_sdf_paths_are_written_relative(tmp_path):
    print("\nchecking that absolute paths of an SDF entry are written relative to the root")
    entry = {"flavour": "R", "corner": "tt", "sdf": tmp_path / SDF, "netlist": tmp_path / NETLIST,
             "netlist_sha256": sha(TEXTS[NETLIST]), "liberty": [tmp_path / name for name in LIBERTY]}
    raised = [dict(flow(tmp_path)["raised"][0], sdf=tmp_path / SDF)]
    path = written(tmp_path, sdf_entries=[entry], raised=raised)
    manifest = json.loads(path.read_text())
    assert manifest["sdf"][0]["sdf"] == SDF
    assert manifest["sdf"][0]["liberty"] == LIBERTY
    assert manifest["raised"][0]["sdf"] == SDF
    assert check_manifest(path, tmp_path) == []


def test_repeated_file_is_listed_once(tmp_path):
    print("\nchecking that a file passed twice is listed once")
    files = flow(tmp_path)["files"]
    path = written(tmp_path, files=files + [NETLIST])
    assert [entry["path"] for entry in json.loads(path.read_text())["files"]] == sorted(TEXTS)


def test_flow_without_raised_entries_holds(tmp_path):
    print("\nchecking that a flow with no raised entry writes an empty list")
    path = written(tmp_path, raised=[])
    assert json.loads(path.read_text())["raised"] == []
    assert check_manifest(path, tmp_path) == []


# Files changed after writing

def flip(path):
    data = bytearray(path.read_bytes())
    data[3] ^= 0x01
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("name, change, count, words", [
    ("changed byte", flip, 1, [LIBERTY[0], "sha256"]),
    ("one byte more", lambda path: path.write_bytes(path.read_bytes() + b" "), 2, [LIBERTY[0], "bytes", "sha256"]),
    ("one byte less", lambda path: path.write_bytes(path.read_bytes()[:-1]), 2, [LIBERTY[0], "bytes", "sha256"]),
    ("same size", lambda path: path.write_text("x" * path.stat().st_size), 1, [LIBERTY[0], "sha256"]),
    ("removed", Path.unlink, 1, [f"{LIBERTY[0]} is missing"]),
])
def test_changed_file_is_a_problem(tmp_path, name, change, count, words):
    print(f"\nchecking that a Liberty file with {name} after writing is a problem")
    path = written(tmp_path)
    size = (tmp_path / LIBERTY[0]).stat().st_size
    change(tmp_path / LIBERTY[0])
    if name in ("changed byte", "same size"):
        assert (tmp_path / LIBERTY[0]).stat().st_size == size
    problems_of(path, tmp_path, count, *words)


def test_changed_netlist_is_two_problems(tmp_path):
    print("\nchecking that a changed netlist fails its file entry and its SDF entry")
    path = written(tmp_path)
    flip(tmp_path / NETLIST)
    problems_of(path, tmp_path, 2, f"{NETLIST} has sha256", f"SDF {SDF}: netlist {NETLIST} has sha256")


def test_removed_netlist_is_two_problems(tmp_path):
    print("\nchecking that a removed netlist fails its file entry and its SDF entry")
    path = written(tmp_path)
    (tmp_path / NETLIST).unlink()
    problems_of(path, tmp_path, 2, f"{NETLIST} is missing", "sha256 cannot be checked")


# Netlist digest of an SDF entry

def wrong_digest():
    right = sha(TEXTS[NETLIST])
    return right[:-1] + ("0" if right[-1] != "0" else "1")


def test_wrong_netlist_digest_is_refused(tmp_path):
    print("\nchecking that an SDF entry whose netlist digest differs in its last hex digit is refused")
    entry = dict(flow(tmp_path)["sdf_entries"][0], netlist_sha256=wrong_digest())
    refused(tmp_path, [f"netlist {NETLIST} has sha256 {sha(TEXTS[NETLIST])} where the entry says {wrong_digest()}"],
            sdf_entries=[entry])


def test_wrong_netlist_digest_is_found(tmp_path):
    print("\nchecking that an SDF entry edited to a wrong netlist digest is found")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest["sdf"][0].update(netlist_sha256=wrong_digest()))
    problems_of(path, tmp_path, 1, f"SDF {SDF}: netlist {NETLIST} has sha256")


@pytest.mark.parametrize("digest", ["", "A" * 64, "0" * 63, "0" * 65, None])
def test_garbled_netlist_digest_is_refused(tmp_path, digest):
    print(f"\nchecking that the netlist digest {digest!r} is refused")
    entry = dict(flow(tmp_path)["sdf_entries"][0], netlist_sha256=digest)
    refused(tmp_path, ["netlist_sha256", "not 64 lowercase hex digits"], sdf_entries=[entry])


# Parts of an SDF entry that are not listed

@pytest.mark.parametrize("part", [SDF, NETLIST, LIBERTY[1]])
def test_unlisted_part_is_refused(tmp_path, part):
    print(f"\nchecking that an SDF entry is refused while {part} is not listed")
    files = [tmp_path / name for name in TEXTS if name != part]
    refused(tmp_path, [f"{part} is not among the listed files"], files=files)


@pytest.mark.parametrize("part", [SDF, NETLIST, LIBERTY[1]])
def test_unlisted_part_is_found(tmp_path, part):
    print(f"\nchecking that an SDF entry is a problem once {part} is taken off the files")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest.update(files=[item for item in manifest["files"] if item["path"] != part]))
    problems_of(path, tmp_path, 1, f"{part} is not among the listed files")


def test_listed_sdf_without_entry_is_refused(tmp_path):
    print("\nchecking that a listed SDF with no SDF entry is refused")
    refused(tmp_path, [f"{SDF} is listed without an SDF entry"], sdf_entries=[], raised=[])


def test_entry_for_nokit_corner_is_refused(tmp_path):
    print("\nchecking that an SDF entry of a corner outside the corner table is refused")
    entry = dict(flow(tmp_path)["sdf_entries"][0], corner="nokit")
    refused(tmp_path, ["corner nokit is not in the corner table"], sdf_entries=[entry])


@pytest.mark.parametrize("liberty, words", [
    ([], ["liberty [] is not a non-empty list"]),
    (LIBERTY[0], ["liberty must be a list of paths"]),
])
def test_bad_liberty_list_is_refused(tmp_path, liberty, words):
    print(f"\nchecking that the Liberty list {liberty!r} is refused")
    entry = dict(flow(tmp_path)["sdf_entries"][0], liberty=liberty)
    refused(tmp_path, words, sdf_entries=[entry])


def test_sdf_entry_with_extra_key_is_refused(tmp_path):
    print("\nchecking that an SDF entry with a key of its own is refused")
    entry = dict(flow(tmp_path)["sdf_entries"][0], spef="build/design/R/tt/adder4.spef")
    refused(tmp_path, ["must have exactly the keys"], sdf_entries=[entry])


# Raised entries

@pytest.mark.parametrize("old, new, words", [
    (32.15, 33.63, None),
    (32.15, 32.151, None),
    (32.15, 32.15, ["not above old_ps"]),
    (33.63, 32.15, ["not above old_ps"]),
    (32.15, float("nan"), ["cannot be written as JSON"]),
    (32.15, "33.63", ["must both be finite numbers"]),
])
def test_raised_value_limits(tmp_path, old, new, words):
    print(f"\nchecking that old_ps {old!r} and new_ps {new!r} are {'refused' if words else 'accepted'}")
    raised = [dict(flow(tmp_path)["raised"][0], old_ps=old, new_ps=new)]
    if words:
        refused(tmp_path, words, raised=raised)
    else:
        assert check_manifest(written(tmp_path, raised=raised), tmp_path) == []


@pytest.mark.parametrize("old, new, words", [
    (33.63, 32.15, ["new_ps 32.15 is not above old_ps 33.63"]),
    (32.15, float("nan"), ["must both be finite numbers"]),
    (32.15, True, ["must both be finite numbers"]),
])
def test_edited_raised_value_is_a_problem(tmp_path, old, new, words):
    print(f"\nchecking that a raised entry edited to old_ps {old!r} and new_ps {new!r} is a problem")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest["raised"][0].update(old_ps=old, new_ps=new))
    problems_of(path, tmp_path, 1, *words)


@pytest.mark.parametrize("key, value, words", [
    ("edge", "up", ["edge 'up' is not one of rise, fall"]),
    ("instance", "", ["instance '' is not a name"]),
    ("sdf", "build/design/R/ss/adder4.sdf", ["has no SDF entry"]),
])
def test_bad_raised_entry_is_refused(tmp_path, key, value, words):
    print(f"\nchecking that a raised entry with {key} {value!r} is refused")
    raised = [dict(flow(tmp_path)["raised"][0], **{key: value})]
    refused(tmp_path, words, raised=raised)


def test_raised_twice_is_refused(tmp_path):
    print("\nchecking that one IOPATH raised twice is refused")
    entry = flow(tmp_path)["raised"][0]
    refused(tmp_path, ["raised twice"], raised=[entry, dict(entry, new_ps=34.0)])


def test_raised_entry_missing_a_key_is_refused(tmp_path):
    print("\nchecking that a raised entry without new_ps is refused")
    entry = {key: value for key, value in flow(tmp_path)["raised"][0].items() if key != "new_ps"}
    refused(tmp_path, ["must have exactly the keys"], raised=[entry])


# Header fields

@pytest.mark.parametrize("key, value, words", [
    ("seed", True, ["seed True"]),
    ("seed", "7", ["seed '7'"]),
    ("commit", "", ["commit ''"]),
    ("command", [], ["command []"]),
    ("command", "python3 -m ugrafit flow", ["command 'python3 -m ugrafit flow'"]),
    ("deck_hash", "0" * 63, ["deck_hash", "64 lowercase hex"]),
    ("deck_hash", "A" * 64, ["deck_hash", "64 lowercase hex"]),
    ("corner_table", {}, ["corner_table {}"]),
    ("corner_table", {"tt": 0.7}, ["corner_table"]),
])
def test_bad_header_is_refused(tmp_path, key, value, words):
    print(f"\nchecking that {key} {value!r} is refused")
    refused(tmp_path, words, **{key: value})


def test_corner_table_that_is_not_json_is_refused(tmp_path):
    print("\nchecking that a corner table holding a Path is refused")
    corners = {"tt": dict(CORNERS["tt"], models=Path("/opt/pdk/7nm_TT.pm"))}
    refused(tmp_path, ["cannot be written as JSON"], corner_table=corners)


def test_no_files_is_refused(tmp_path):
    print("\nchecking that a manifest of no files is refused")
    refused(tmp_path, ["files lists no file"], files=[], sdf_entries=[], raised=[])


def test_file_outside_root_is_refused(tmp_path):
    print("\nchecking that a file outside the root is refused")
    root = tmp_path / "root"
    root.mkdir()
    arguments = flow(root)
    (tmp_path / "outside.lib").write_text("library (outside) {\n}\n")
    arguments["files"].append(tmp_path / "outside.lib")
    with pytest.raises(ManifestError, match="outside.lib is not under the root") as error:
        write_manifest(root / "build" / "manifest.json", root, **arguments)
    print(f"  refused: {error.value}")


def test_manifest_listing_itself_is_refused(tmp_path):
    print("\nchecking that a manifest which lists itself is refused")
    path = written(tmp_path)
    arguments = flow(tmp_path)
    arguments["files"].append(path)
    with pytest.raises(ManifestError, match="cannot list itself") as error:
        write_manifest(path, tmp_path, **arguments)
    print(f"  refused: {error.value}")


# Garbled manifests and missing keys

@pytest.mark.parametrize("name, data, words", [
    ("truncated", b'{"command": ["python3", "-m"', ["is not JSON"]),
    ("empty", b"", ["is not JSON"]),
    ("not text", b'{"seed": 7\xff\xfe}', ["is not UTF-8"]),
    ("a list", b"[]", ["not a JSON object"]),
    ("a number", b"7", ["not a JSON object"]),
])
def test_garbled_manifest_is_a_problem(tmp_path, name, data, words):
    print(f"\nchecking that a manifest that is {name} is a problem")
    path = tmp_path / "manifest.json"
    path.write_bytes(data)
    problems_of(path, tmp_path, 1, *words)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_is_a_problem(tmp_path, key):
    print(f"\nchecking that a manifest without {key} is a problem")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest.pop(key))
    problems = problems_of(path, tmp_path, 1, f"key {key} is missing")
    assert problems == [f"key {key} is missing"]


@pytest.mark.parametrize("group, key", [("files", "sha256"), ("files", "bytes"), ("files", "path"),
                                        ("sdf", "netlist_sha256"), ("sdf", "liberty"), ("raised", "new_ps")])
def test_missing_inner_key_is_a_problem(tmp_path, group, key):
    print(f"\nchecking that an entry of {group} without {key} is a problem")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest[group][0].pop(key))
    problems = check_manifest(path, tmp_path)
    print(f"  problems: {problems}")
    assert f"{group}[0]: key {key} is missing" in problems


def test_unknown_key_is_a_problem(tmp_path):
    print("\nchecking that a key the manifest does not define is a problem")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest.update(generated="today"))
    problems_of(path, tmp_path, 1, "key generated is not a manifest key")


def test_tools_short_of_one_is_a_problem(tmp_path):
    print("\nchecking that a manifest without the Icarus version is a problem")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest["tools"].pop("iverilog"))
    problems_of(path, tmp_path, 1, "tools")


@pytest.mark.parametrize("name, change, words", [
    ("listed twice", lambda manifest: manifest["files"].append(dict(manifest["files"][0])), ["is listed twice"]),
    ("climbing out", lambda manifest: manifest["files"][0].update(path="../" + manifest["files"][0]["path"]),
     ["not a plain relative path"]),
    ("absolute", lambda manifest: manifest["files"][0].update(path="/etc/hostname"), ["not a plain relative path"]),
    ("no files", lambda manifest: manifest.update(files=[], sdf=[], raised=[]), ["files lists no file"]),
])
def test_bad_file_list_is_a_problem(tmp_path, name, change, words):
    print(f"\nchecking that a file list with a path {name} is a problem")
    path = written(tmp_path)
    edited(path, change)
    problems = check_manifest(path, tmp_path)
    print(f"  problems: {problems}")
    for word in words:
        assert any(word in problem for problem in problems), (word, problems)


@pytest.mark.parametrize("group, key", [("files", "path"), ("files", "bytes"), ("files", "sha256"), ("sdf", "sdf"),
                                        ("sdf", "netlist"), ("sdf", "corner"), ("sdf", "liberty"),
                                        ("sdf", "netlist_sha256"), ("raised", "sdf"), ("raised", "edge"),
                                        ("raised", "old_ps")])
@pytest.mark.parametrize("value", [None, [1], {"a": 1}, True, "7"])
def test_field_of_wrong_type_is_a_problem(tmp_path, group, key, value):
    print(f"\nchecking that {group}[0] {key} {value!r} is a problem and not a crash")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest[group][0].update({key: value}))
    problems = check_manifest(path, tmp_path)
    print(f"  problems: {problems}")
    assert problems


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("value", [None, [1], {"a": [1]}, 7.5, True])
def test_top_field_of_wrong_type_is_a_problem(tmp_path, key, value):
    print(f"\nchecking that {key} {value!r} is a problem and not a crash")
    path = written(tmp_path)
    edited(path, lambda manifest: manifest.update({key: value}))
    problems = check_manifest(path, tmp_path)
    print(f"  problems: {problems}")
    assert problems


def test_files_given_as_one_path_is_refused(tmp_path):
    print("\nchecking that files given as one path and not a list is refused")
    refused(tmp_path, ["must be a list of paths"], files=str(tmp_path / SDF))


def test_missing_manifest_raises(tmp_path):
    print("\nchecking that a missing manifest raises")
    with pytest.raises(ManifestError, match="does not exist"):
        check_manifest(tmp_path / "build" / "manifest.json", tmp_path)


def test_missing_root_raises(tmp_path):
    print("\nchecking that a missing root raises")
    path = written(tmp_path)
    with pytest.raises(ManifestError, match="is not a directory"):
        check_manifest(path, tmp_path / "nowhere")


# Command line

def test_command_line_on_clean_manifest(tmp_path, capsys):
    print("\nchecking that the command line passes a clean manifest")
    path = written(tmp_path)
    assert main(["check", str(path), "--root", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert f"checked {len(TEXTS)} files" in output.out
    assert output.err == ""


@pytest.mark.parametrize("case, words", [
    ("changed", [f"{SDF} has sha256", "1 problem"]),
    ("missing", ["nowhere.json does not exist"]),
    ("garbled", ["is not JSON", "1 problem"]),
    ("missing root", ["nowhere is not a directory"]),
])
def test_command_line_fails(tmp_path, capsys, case, words):
    print(f"\nchecking that the command line fails on a {case} input")
    path = written(tmp_path)
    root = tmp_path
    if case == "changed":
        flip(tmp_path / SDF)
    elif case == "missing":
        path = tmp_path / "nowhere.json"
    elif case == "garbled":
        path.write_text('{"seed": ')
    else:
        root = tmp_path / "nowhere"
    assert main(["check", str(path), "--root", str(root)]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    for word in words:
        assert word in output.out + output.err, word


@pytest.mark.parametrize("argv", [[], ["check"], ["verify", "build/manifest.json"],
                                  ["check", "a.json", "--depth", "2"]])
def test_command_line_usage_error_exits_one(argv):
    print(f"\nchecking that the arguments {argv} exit with status 1")
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 1


def test_module_runs_as_a_command(tmp_path):
    print("\nchecking python3 -m ugrafit.flow.manifest on a clean and on a changed manifest")
    path = written(tmp_path)
    command = [sys.executable, "-m", "ugrafit.flow.manifest", "check", str(path), "--root", str(tmp_path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert f"checked {len(TEXTS)} files" in run.stdout

    (tmp_path / REPORT).unlink()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(run.stdout + run.stderr)
    assert run.returncode == 1
    assert f"manifest: {REPORT} is missing" in run.stdout
