# Deck difference against signoff's arcs check

import json
import shutil
import subprocess
from pathlib import Path

from .errors import UgrafitError
from .model import allowed
from .commit import describe

BUDGET_B = 0.1


def stage(direct, folder, config="signoff/asap7.toml"):
    """A copy of the project's sign-off set-up whose libraries are the full-grid direct ones."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "signoff").mkdir(parents=True)
    for name in ("asap7.toml", "asap7.limits.toml", "pending"):
        shutil.copy(Path("signoff") / name, folder / "signoff" / name)
    libraries = sorted(Path(direct, "lib").glob("*/*.lib"))
    if not libraries:
        raise UgrafitError(f"no direct library under {direct}/lib; run 'make direct' first")
    for path in libraries:
        target = folder / "build" / "lib" / path.parent.name / path.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return folder


def run_arcs(folder):
    result = subprocess.run(["signoff", "run", "signoff/asap7.toml", "--only", "arcs"], cwd=folder, capture_output=True, text=True)
    print(result.stdout[-2000:], flush=True)
    report = Path(folder) / "build" / "signoff" / "asap7" / "report.json"
    if not report.exists():
        raise UgrafitError(f"signoff wrote no report ({result.returncode}): {result.stderr[-500:]}")
    return json.loads(report.read_text())


def differences(report):
    """[(corner, item, table ps, ngspice ps, difference in B)] at the grid points that signoff simulated."""
    check = report.get("checks", {}).get("arcs")
    if not check:
        raise UgrafitError("signoff's report has no arcs check")
    found = []
    for item in check.get("items", []):
        name = item.get("name", "")
        parts = name.split("/")
        if "table_ps" not in item or "between" in parts or any(part.startswith("bend") for part in parts):
            continue
        values = item.get("ngspice_ps") or []
        if not values:
            raise UgrafitError(f"arcs item {name} has no ngspice value")
        table = float(item["table_ps"])
        # take the ngspice value furthest from the table, so a spread between side states is not hidden
        ngspice = max(values, key=lambda value: abs(value - table))
        found.append((parts[1], name, table, ngspice, abs(table - ngspice) / float(allowed(ngspice)), item.get("text", "")))
    if not found:
        raise UgrafitError("signoff's arcs check compared no grid point")
    return found


STEPS = (0.02, 0.2, 2.0, 8.0, 16.0)


def convergence(row, corner_table="corners.toml", catalogue_path="cells.toml"):
    """The figure of one compared item in ugra-fit's deck at several largest time steps: [(step ps, figure ps)]."""
    import re

    from . import catalogue, corners, measure, setup
    from .spice.arcrun import ArcRunner, input_wave, output_direction

    corner, name = row[0], row[1]
    cell_name, _, kind, arc, edge = name.split("/")[:5]
    item = re.search(r"at slew ([0-9.e+-]+) ps.*?load ([0-9.e+-]+) fF", row[5])
    if not item:
        raise UgrafitError(f"no slew and load in the text of {name}")
    slew, load = float(item.group(1)), float(item.group(2))
    pin = arc.split("-")[0]
    cell = catalogue.load_catalogue(catalogue_path)[cell_name]
    ready = setup.prepare(cell, corners.load_corners(corner_table, names=[corner])[corner])
    spec = [each for each in ready.specs if each.input == pin][0]
    runner = ArcRunner(Path("build/deck-difference/work"))
    runner.load(spec, slew, load)
    found = []
    for step in STEPS:
        span = input_wave(spec, slew, 1.0).span
        wave = input_wave(spec, slew, 3 * span + 40 * (load + 5.0))
        runner.transient(spec, load, wave, step)
        time, vout = runner.engine.vector("time"), runner.engine.vector(spec.output.lower())
        input_edge = "rise" if output_direction(spec, "rise") == edge else "fall"
        start, end = (wave.rise_start, wave.fall_start) if input_edge == "rise" else (wave.fall_start, wave.stop)
        direction = 1 if edge == "rise" else -1
        if kind == "slew":
            value = measure.slew(time, vout, spec.vdd, 10, 90, direction, start, end, spec.slew_derate)
        else:
            vin = runner.engine.vector(spec.input.lower())
            value = measure.delay(time, vin, vout, spec.vdd, 50, 50, 1 if input_edge == "rise" else -1, direction, start, end)
        found.append((step, value * 1e12))
        print(f"{name} at a largest step of {step:g} ps: {value * 1e12:.3f} ps", flush=True)
    return slew, load, found


def write_report(rows, path, command, steps=None):
    corners = sorted({row[0] for row in rows}, key=lambda corner: ["tt", "ss", "ff"].index(corner) if corner in ("tt", "ss", "ff") else 9)
    lines = ["# Deck difference", "",
             f"Made by `{command}` at commit {describe()}.", "",
             "The full-grid direct library (`ugrafit characterize --direct`) holds ugra-fit's own ngspice runs at every grid point. "
             "signoff's arcs check simulated it again at the grid points it chose, with its own decks. The difference between the two "
             f"at those points is the deck difference, whose share of the bound B is {BUDGET_B} B.", "",
             "| corner | grid points compared | worst (B) | median (B) | worst item |", "|---|---|---|---|---|"]
    for corner in corners:
        mine = sorted(row[4] for row in rows if row[0] == corner)
        worst = max((row for row in rows if row[0] == corner), key=lambda row: row[4])
        median = mine[len(mine) // 2] if len(mine) % 2 else (mine[len(mine) // 2 - 1] + mine[len(mine) // 2]) / 2
        lines.append(f"| {corner} | {len(mine)} | {worst[4]:.3f} | {median:.3f} | {worst[1]}: {worst[2]:.3f} ps against {worst[3]:.3f} ps |")
    worst = max(row[4] for row in rows)
    lines += ["", f"The worst difference is {worst:.3f} B, {'within' if worst <= BUDGET_B else 'over'} the {BUDGET_B} B share."]
    if steps:
        row = max(rows, key=lambda each: each[4])
        slew, load, found = steps
        lines += ["", "## Time step", "",
                  f"The worst item was run again in ugra-fit's arc deck at {slew:g} ps and {load:g} fF with a fixed largest time step. "
                  f"signoff gives {row[3]:.3f} ps there and the direct library {row[2]:.3f} ps.", "",
                  "| largest time step (ps) | figure (ps) |", "|---|---|"]
        lines += [f"| {step:g} | {value:.3f} |" for step, value in found]
        lines += ["", "signoff's arcs decks of these cells set a largest step of about a twentieth of the transient (its deck is under "
                  "build/deck-difference/build/signoff/asap7/models). Where the figure above moves towards signoff's value as "
                  "the step grows, the difference comes from the size of signoff's time steps and not from ugra-fit's deck."]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)
    return worst
