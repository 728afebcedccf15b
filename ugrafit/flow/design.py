# Design flow: mapping, timing, delay files and their checks

import csv
import re
from pathlib import Path

from .. import corners as corner_table
from ..errors import UgrafitError
from . import icarus, mapping, sdf, sta
from .netlist import read_netlist

ROOT = Path(__file__).resolve().parents[2]
TOP = "adder4"
DESIGN = ROOT / "designs" / "adder4.v"
CONSTRAINTS = ROOT / "designs" / "adder4.sdc"
FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ss", "ff")
MAPPING_CORNER = "tt"
OUTPUTS = ("design", "manifest.json", "reports/design.md", "reports/raised.csv", "reports/paths.csv", "reports/paths.md",
           "reports/paths.png")
DIVIDER = "/"


class DesignError(UgrafitError):
    pass


def library_figure(path, pattern, what):
    found = re.search(pattern, Path(path).read_text(), re.M)
    if not found:
        raise DesignError(f"{path} has no {what}")
    return found.group(1)


def time_unit_ps(path):
    text = library_figure(path, r'^\s*time_unit : "([^"]+)";', "time_unit")
    return sdf.timescale_ps(text)


def corner_figures(path, corner):
    """The corner's vdd and temperature from the corner table, and the process value of the Liberty it was timed with."""
    return {"vdd": corner.vdd, "temperature": corner.temperature,
            "process": float(library_figure(path, r"^\s*nom_process : (\S+);", "nom_process"))}


# Steps

def mapping_step(build, flavour, log=print):
    """Map the design once for a flavour with the tt libraries of the cells written at every corner."""
    cells = mapping.written_cells(build / "lib", flavour, CORNERS)
    if not cells:
        raise DesignError(f"no {flavour} cell is written at every corner")
    libraries = {}
    for corner in CORNERS:
        target = build / "design" / "lib" / f"ugrafit_{flavour}_{corner}.lib"
        mapping.merge_libraries([build / "lib" / corner / f"{cell}.lib" for cell in cells], target, f"ugrafit_{flavour}_{corner}")
        libraries[corner] = target
    folder = build / "design" / flavour
    netlist = folder / f"{TOP}.v"
    counts = mapping.map_design(libraries[MAPPING_CORNER], DESIGN, TOP, netlist, folder / "map.log.txt")
    log(f"mapped {flavour}: {sum(counts.values())} cells, {', '.join(f'{kind} {count}' for kind, count in sorted(counts.items()))}")
    return cells, netlist, counts


def timing_step(build, flavour, corner, cells, netlist, log=print):
    """Time one netlist at one corner, write its delay file, and check its range, header and read-back."""
    out = build / "design" / flavour / corner.name
    out.mkdir(parents=True, exist_ok=True)
    libraries = [build / "lib" / corner.name / f"{cell}.lib" for cell in cells]
    environment = sta.session_environment(libraries, netlist, TOP, CONSTRAINTS, out)
    sta.run_sta(sta.TIMING_SCRIPT, environment, out / "sta.log.txt")
    delay_file = out / f"{TOP}.sdf"
    problems = []

    # Check every lookup lies on its table
    problems += sta.range_problems(sta.read_lookups(out / "dcalc.rpt"))
    problems += sta.check_types_problems(out / "range.rpt")

    # Raise the unconditional entries to the larger input edge, then put them ahead of their COND entries
    written = sta.read_edges(out / "edges.rpt")
    raised = sta.raises(sta.iopaths(sdf.read_sdf(delay_file)), written)
    for entry in raised:
        sdf.set_iopath(delay_file, entry["instance"], entry["from"], entry["to"], entry["edge"], entry["new_ps"])
        log(f"raised {flavour} {corner.name} {entry['instance']} {entry['from']}->{entry['to']} {entry['edge']}: "
            f"{entry['old_ps']:.4f} to {entry['new_ps']:.4f} ps")
    delay_file.write_text(sta.unconditional_first(delay_file.read_text()))
    sdf.write_checksum(delay_file, netlist)

    # Check the header against the Liberty time unit and the cell models' own
    module = read_netlist(netlist, TOP)
    models = sorted({build / "verilog" / f"{instance.cell}.v" for instance in module.instances})
    problems += sdf.check_header(delay_file, TOP, DIVIDER, time_unit_ps(libraries[0]), icarus.model_unit_ps(models),
                                 corner_figures(libraries[0], corner), module.instance_names())
    problems += sdf.check_checksum(delay_file, netlist)

    # Read it back, then annotate it in Icarus
    entries, more = readback_step(build, flavour, corner.name, cells, netlist)
    problems += more
    rows, more = icarus.check(build, flavour, corner.name, log=log)
    problems += more
    worst = max((abs(row.difference_ps) for row in rows), default=float("nan"))
    return {"flavour": flavour, "corner": corner.name, "sdf": delay_file, "netlist": netlist, "liberty": libraries,
            "iopaths": len(entries), "raised": raised, "problems": problems, "setup": worst_path(out / f"{TOP}_setup.rpt"),
            "icarus": (len({row.vector for row in rows}), len(rows), worst)}


def readback_step(build, flavour, corner, cells, netlist):
    """A fresh OpenSTA session reads the delay file; every arc must be annotated with the file's value and the writing session's delay."""
    out = build / "design" / flavour / corner
    delay_file = out / f"{TOP}.sdf"
    libraries = [build / "lib" / corner / f"{cell}.lib" for cell in cells]
    environment = sta.session_environment(libraries, netlist, TOP, CONSTRAINTS, out, delay_file)
    sta.run_sta(sta.READBACK_SCRIPT, environment, out / "readback.log.txt")
    record = sdf.read_sdf(delay_file)
    if "TIMESCALE" not in record.header:
        raise DesignError(f"{delay_file} has no TIMESCALE, so its values cannot be read back")
    entries = sta.iopaths(record)
    problems = sta.annotated_problems(out / "annotated.rpt")
    problems += sta.value_problems(entries, sta.read_edges(out / "edges.rpt"), sta.read_edges(out / "readback_edges.rpt"),
                                   sdf.timescale_ps(record.header["TIMESCALE"]))
    return entries, problems


def readback(build, flavour, corner):
    """The read-back check alone, on the delay file and netlist that the flow wrote earlier."""
    build = Path(build)
    cells = mapping.written_cells(build / "lib", flavour, CORNERS)
    return readback_step(build, flavour, corner, cells, build / "design" / flavour / f"{TOP}.v")


def worst_path(path):
    """(endpoint, data arrival time in ps, slack in ps) of the first path of a report_checks report."""
    text = Path(path).read_text()
    endpoint = re.search(r"^Endpoint: (\S+)", text, re.M)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.M)
    slack = re.search(r"^\s*(-?[\d.]+)\s+slack", text, re.M)
    if not (endpoint and arrival and slack):
        raise DesignError(f"{path} holds no whole path")
    return endpoint.group(1), float(arrival.group(1)), float(slack.group(1))


# Driver

def run(build="build", flavours=FLAVOURS, corner_file=ROOT / "corners.toml", log=print):
    build = Path(build)
    table = corner_table.load_corners(corner_file, names=list(CORNERS))
    results, mapped = [], {}
    for flavour in flavours:
        cells, netlist, counts = mapping_step(build, flavour, log)
        mapped[flavour] = (cells, netlist, counts)
        for name in CORNERS:
            result = timing_step(build, flavour, table[name], cells, netlist, log)
            results.append(result)
            endpoint, arrival, slack = result["setup"]
            vectors, transitions, worst = result["icarus"]
            log(f"timed {flavour} {name}: {result['iopaths']} IOPATH entries, {len(result['raised'])} raised, worst setup path "
                f"{arrival:.2f} ps to {endpoint}, Icarus {transitions} transitions of {vectors} vectors within {worst:.4f} ps, "
                f"{len(result['problems'])} problems")
            for problem in result["problems"]:
                log(f"  {problem}")
    return results, mapped, table


def write_report(results, mapped, build):
    folder = Path(build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "raised.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["flavour", "corner", "instance", "from", "to", "edge", "old_ps", "new_ps"])
        writer.writeheader()
        for result in results:
            for entry in result["raised"]:
                writer.writerow({"flavour": result["flavour"], "corner": result["corner"], **entry})
    lines = ["# Design flow", "", "| flavour | cells in the netlist |", "|---|---|"]
    for flavour, (_, _, counts) in mapped.items():
        lines.append(f"| {flavour} | {', '.join(f'{kind} {count}' for kind, count in sorted(counts.items()))} |")
    lines += ["", "| flavour | corner | IOPATH entries checked | raised | worst setup path (ps) | endpoint | Icarus vectors | "
              "Icarus transitions compared | worst Icarus difference (ps) | problems |", "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        endpoint, arrival, _ = result["setup"]
        vectors, transitions, worst = result["icarus"]
        lines.append(f"| {result['flavour']} | {result['corner']} | {result['iopaths']} | {len(result['raised'])} | {arrival:.2f} | "
                     f"{endpoint} | {vectors} | {transitions} | {worst:.4f} | {len(result['problems'])} |")
    (folder / "design.md").write_text("\n".join(lines) + "\n")


def deck_hash(build):
    """sha256 over the deck templates and the rewritten subcircuits of every written cell."""
    from .. import catalogue, kit
    from ..spice import arcrun
    cells = catalogue.load_catalogue(ROOT / "cells.toml")
    names = sorted({path.stem for path in (Path(build) / "lib").glob("*/*.lib")})
    texts = [kit.extract_cell(kit.netlist_path(cells[name]), name).text for name in names if name in cells]
    return arcrun.deck_hash(texts)


def write_manifest(build, results, table, command, seed):
    from ..commit import describe
    from .manifest import digest, write_manifest as write
    build = Path(build)
    reports = ("heldout.csv", "models.csv", "runs.csv", "absent.csv", "floors.csv", "characterisation.md", "written.json",
               "design.md", "raised.csv", "paths.csv", "paths.md", "paths.png")
    files = sorted([path for pattern in ("lib/*/*.lib", "models/*/*.json", "verilog/*.v", "design/lib/*.lib", "design/*/*.v",
                                         "design/*/*/*.sdf", "design/*/*/*.sha256", "design/*/*/*.rpt", "design/*/*/icarus_delays.csv", "design/*/*/paths.csv",
                                         "design/*/*/*/paths.csv")
                   for path in build.glob(pattern)]
                   + [build / "reports" / name for name in reports])
    entries = [{"flavour": result["flavour"], "corner": result["corner"], "sdf": result["sdf"], "netlist": result["netlist"],
                "netlist_sha256": digest(result["netlist"]), "liberty": result["liberty"]} for result in results]
    raised = [{"sdf": result["sdf"], **entry} for result in results for entry in result["raised"]]
    corners = {name: {"models": str(corner.models), "osdi": str(corner.osdi), "vdd": corner.vdd, "temperature": corner.temperature,
                      "kit_tag": corner.kit_tag} for name, corner in table.items()}
    return write(build / "manifest.json", ".", command, seed, describe(), deck_hash(build), corners, files, entries, raised)
