# Staged outputs and stopped runs

import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from ugrafit import staging

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "staging"
CELL = "INVx1_ASAP7_75t_R"
OTHER = "NAND2xp33_ASAP7_75t_R"


def earlier_build(out):
    """A build of made-up earlier files, so that any change to one shows."""
    files = {f"lib/tt/{CELL}.lib": "earlier INVx1 tt library\n", f"lib/ss/{CELL}.lib": "earlier INVx1 ss library\n",
             f"lib/tt/{OTHER}.lib": "earlier NAND2 tt library\n", f"models/tt/{CELL}.json": "{\"earlier\": 1}\n",
             f"models/tt/{OTHER}.json": "{\"earlier\": 2}\n", f"verilog/{CELL}.v": "// earlier INVx1 model\n",
             f"verilog/{OTHER}.v": "// earlier NAND2 model\n", "reports/heldout.csv": "earlier\n", "reports/paths.md": "earlier paths\n"}
    for name, text in files.items():
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        (out / name).write_text(text)
    return snapshot(out)


def snapshot(out):
    # Leave out the staging folder and the workers' run folders, which hold no output
    return {str(path.relative_to(out)): path.read_bytes() for path in sorted(out.rglob("*"))
            if path.is_file() and not {staging.STAGING, "work"} & set(path.relative_to(out).parts)}


def stage_of(out, files):
    stage = staging.fresh(out)
    for name, text in files.items():
        (stage / name).parent.mkdir(parents=True, exist_ok=True)
        (stage / name).write_text(text)
    return stage


# Publishing a staged run

def test_publish_replaces_exactly_the_asked_cells_and_corners(tmp_path):
    before = earlier_build(tmp_path)
    stage = stage_of(tmp_path, {f"lib/tt/{CELL}.lib": "new\n", f"models/tt/{CELL}.json": "{}\n", f"verilog/{CELL}.v": "// new\n",
                                "reports/absent.csv": "", "reports/heldout.csv": "new\n"})
    replaced, removed = staging.publish(stage, tmp_path, [(CELL, "tt")], log=print)
    after = snapshot(tmp_path)
    changed = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    print("changed:", changed)
    assert changed == sorted(["reports/absent.csv", "reports/heldout.csv", "reports/paths.md", f"lib/tt/{CELL}.lib",
                              f"models/tt/{CELL}.json", f"verilog/{CELL}.v"])
    assert removed == [] and len(replaced) == 3
    assert not stage.exists()


def test_publish_puts_direct_modes_run_files_in_place(tmp_path):
    earlier_build(tmp_path)
    stage = stage_of(tmp_path, {f"lib/tt/{CELL}.lib": "new\n", f"runs/tt/{CELL}.json": "{}\n", "reports/absent.csv": ""})
    staging.publish(stage, tmp_path, [(CELL, "tt")], log=print)
    assert (tmp_path / "runs" / "tt" / f"{CELL}.json").read_text() == "{}\n"


def test_publish_removes_a_cell_that_now_misses(tmp_path):
    earlier_build(tmp_path)
    stage = stage_of(tmp_path, {"reports/absent.csv": f"cell,corner,reason\n{CELL},tt,fit failed\n"})
    replaced, removed = staging.publish(stage, tmp_path, [(CELL, "tt")], log=print)
    print("removed:", removed)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in removed) == [f"lib/tt/{CELL}.lib", f"models/tt/{CELL}.json"]

    # Its ss library still stands, so its Verilog model stays
    assert (tmp_path / "verilog" / f"{CELL}.v").exists()


def test_publish_removes_the_model_of_a_cell_left_at_no_corner(tmp_path):
    earlier_build(tmp_path)
    stage = stage_of(tmp_path, {"reports/absent.csv": "cell,corner,reason\n"})
    _, removed = staging.publish(stage, tmp_path, [(CELL, "tt"), (CELL, "ss")], log=print)
    assert (tmp_path / "verilog" / f"{CELL}.v") in removed
    assert (tmp_path / "verilog" / f"{OTHER}.v").exists()


@pytest.mark.parametrize("what", ["no stage", "no reports"])
def test_publish_refuses_a_stage_without_the_runs_reports(tmp_path, what):
    before = earlier_build(tmp_path)
    stage = tmp_path / "staging" / "characterize"
    if what == "no reports":
        stage = stage_of(tmp_path, {f"lib/tt/{CELL}.lib": "new\n"})
    with pytest.raises(staging.StagingError):
        staging.publish(stage, tmp_path, [(CELL, "tt")], log=print)
    assert snapshot(tmp_path) == before


# Outputs written in place

@pytest.mark.parametrize("ending", [RuntimeError("flow failed"), staging.Stopped(signal.SIGTERM)])
def test_kept_puts_the_earlier_outputs_back_when_a_run_does_not_end_normally(tmp_path, ending):
    before = earlier_build(tmp_path)
    with pytest.raises(type(ending)):
        with staging.kept(tmp_path, ("verilog", "reports/paths.md"), log=print):
            (tmp_path / "verilog").mkdir()
            (tmp_path / "verilog" / "partial.v").write_text("// partial\n")
            raise ending
    assert snapshot(tmp_path) == before
    assert (tmp_path / "staging" / "failed" / "verilog" / "partial.v").exists()


def test_kept_keeps_a_finished_runs_outputs(tmp_path):
    earlier_build(tmp_path)
    with staging.kept(tmp_path, ("reports/paths.md",), log=print):
        (tmp_path / "reports" / "paths.md").write_text("new paths\n")
    assert (tmp_path / "reports" / "paths.md").read_text() == "new paths\n"
    assert not (tmp_path / "staging" / "earlier").exists()


def test_guard_holds_a_stop_until_the_block_ends():
    old = {number: signal.getsignal(number) for number in staging.SIGNALS}
    guard = staging.Guard()
    finished = []
    try:
        for number in staging.SIGNALS:
            signal.signal(number, guard)
        with pytest.raises(staging.Stopped) as stop:
            with guard.hold():
                os.kill(os.getpid(), signal.SIGTERM)
                finished.append("block")
        assert finished == ["block"]
        assert stop.value.status == 128 + signal.SIGTERM
    finally:
        for number, handler in old.items():
            signal.signal(number, handler)


# Whole runs

def command(out, *extra, catalogue=None):
    words = [sys.executable, "-m", "ugrafit", "-j", "2"]
    if catalogue:
        words += ["--catalogue", str(catalogue)]
    return words + ["characterize", "--cells", *extra, "--corners", "tt", "--out", str(out)]


def alive_in_group(group):
    """Processes of a process group that are still running (zombies left for init to reap do not count)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (FileNotFoundError, ProcessLookupError):
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            found.append(int(entry.name))
    return found


@pytest.mark.parametrize("number, wait_for", [(signal.SIGTERM, "reading the kit"), (signal.SIGTERM, "fit 1/"),
                                              (signal.SIGINT, "fit 1/")])
def test_stopped_run_leaves_the_earlier_build_and_no_worker(tmp_path, number, wait_for):
    before = earlier_build(tmp_path)
    process = subprocess.Popen(command(tmp_path, CELL, OTHER), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    lines = []
    for line in process.stdout:
        lines.append(line.rstrip())
        if line.startswith(wait_for):
            print(f"sending {signal.Signals(number).name} after: {line.rstrip()}")
            process.send_signal(number)
            break
    lines += [line.rstrip() for line in process.stdout]
    status = process.wait(timeout=120)
    print("\n".join(lines[-3:]))
    print(f"status {status}")
    assert status == 128 + number
    assert lines[-1].startswith(f"ugrafit characterize: stopped by {signal.Signals(number).name}")
    assert "left as they were" in lines[-1]
    assert snapshot(tmp_path) == before

    # No worker of the run may be left; they end as the pool is terminated and joined
    left = alive_in_group(process.pid)
    print(f"processes left in the run's group: {left}")
    assert left == []


def test_finished_run_replaces_only_its_cells_and_corners(tmp_path):
    before = earlier_build(tmp_path)
    print("running", " ".join(command(tmp_path, CELL)))
    finished = subprocess.run(command(tmp_path, CELL), cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(finished.stdout[-600:])
    assert finished.returncode == 0, finished.stderr
    after = snapshot(tmp_path)
    changed = {name for name in set(before) | set(after) if before.get(name) != after.get(name)}
    mine = {f"lib/tt/{CELL}.lib", f"models/tt/{CELL}.json", f"verilog/{CELL}.v"}
    print("changed outside the reports:", sorted(name for name in changed if not name.startswith("reports/")))
    assert {name for name in changed if not name.startswith("reports/")} == mine
    assert "library (ugrafit_" in after[f"lib/tt/{CELL}.lib"].decode()
    assert not (tmp_path / "staging").exists()

    # The report names the file where it stands, not where it was staged
    written = json.loads((tmp_path / "reports" / "written.json").read_text())
    assert [Path(entry["lib"]) for entry in written] == [tmp_path / "lib" / "tt" / f"{CELL}.lib"]
    assert list((tmp_path / "work").glob("w*/ngspice.log"))


def test_run_whose_cell_now_misses_removes_its_files_and_lists_it(tmp_path):
    earlier_build(tmp_path)
    words = command(tmp_path, CELL, OTHER, catalogue=CASES / "cells.toml")
    print("running", " ".join(words))
    finished = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(finished.stdout[-800:])
    assert finished.returncode == 0, finished.stderr
    absent = (tmp_path / "reports" / "absent.csv").read_text()
    print("absent.csv:", absent)
    assert f"{CELL},tt," in absent
    assert not (tmp_path / "lib" / "tt" / f"{CELL}.lib").exists()
    assert not (tmp_path / "models" / "tt" / f"{CELL}.json").exists()

    # The other cell is written, and the ss library that the run was not asked for stays, with the cell's model
    assert "library (ugrafit_" in (tmp_path / "lib" / "tt" / f"{OTHER}.lib").read_text()
    assert (tmp_path / "lib" / "ss" / f"{CELL}.lib").read_text() == "earlier INVx1 ss library\n"
    assert (tmp_path / "verilog" / f"{CELL}.v").read_text() == "// earlier INVx1 model\n"
