# ugrafit command line

import argparse
import os
import sys
import time

from . import catalogue, corners, staging
from .errors import UgrafitError

# The study's cells: the first study's two, and the kinds that missed on the extended indices
STUDY_CELLS = ["INVx8_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_L",
               "BUFx2_ASAP7_75t_L", "BUFx3_ASAP7_75t_SL"]
# The shared-fit study's cells: single-state, multi-state and non-unate arcs
SHARING_CELLS = ["INVx8_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"]
# Its cells of the maps across cells, at tt alone: other flavours of the first two, and the kin table's pairs
KIN_CELLS = ["INVx8_ASAP7_75t_L", "INVx8_ASAP7_75t_SL", "NAND3xp33_ASAP7_75t_L", "NAND3xp33_ASAP7_75t_SL", "INVx1_ASAP7_75t_R",
             "NAND2xp33_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx3_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"]


def selection(args):
    table = corners.load_corners(args.corner_table, names=args.corners)
    cells = catalogue.select_cells(catalogue.load_catalogue(args.catalogue), args.cells)
    return cells, table


def command_study(args):
    if args.action == "waveform":
        from . import waveform
        table = corners.load_corners(args.corner_table, names=args.corners)
        scope = [(flavour, corner) for flavour in args.flavours for corner in table]
        waveform.study(args.build, os.path.join(args.folder, "waveform"), args.report or "reports/waveform_study.md",
                       os.path.join(args.build, "reports", "waveform_study.csv"), scope, args.jobs, args.edge)
        return
    from . import setup, study
    defaults = {"collect": list(dict.fromkeys(STUDY_CELLS + SHARING_CELLS)), "share": SHARING_CELLS, "evaluate": STUDY_CELLS}
    args.cells = args.cells or defaults[args.action]
    cells, table = selection(args)
    setups = [setup.prepare(cell, corner) for cell in cells for corner in table.values()]
    if args.action == "share" and args.cells == SHARING_CELLS:
        kin = catalogue.select_cells(catalogue.load_catalogue(args.catalogue), KIN_CELLS)
        setups += [setup.prepare(cell, table["tt"]) for cell in kin if "tt" in table]
    if args.action == "collect":
        study.collect(setups, args.jobs, args.folder)
    elif args.action == "share":
        study.evaluate_shared(setups, args.folder, args.report or "reports/sharing_study.md", args.jobs)
    else:
        study.evaluate(setups, args.folder, args.report or "reports/form_study.md", args.jobs)


def command_characterize(args):
    from . import characterize, report, setup
    if args.indices and not args.direct:
        raise UgrafitError("--indices takes the indices of a compact build for direct mode, so it needs --direct")
    cells, table = selection(args)
    args.out = args.out or ("build/direct" if args.direct else "build")
    args.kept = "lib, models, verilog and reports"
    setups = []
    for corner in table.values():
        for cell in cells:
            print(f"reading the kit for {cell.name} at {corner.name}", flush=True)
            setups.append(setup.prepare(cell, corner))

    # Write everything into a staging folder, and put it in place only once the run has passed its own checks
    stage = staging.fresh(args.out)
    work = staging.scratch(args.out)
    log = lambda text: print(text, flush=True)  # noqa: E731
    if args.direct:
        from . import direct
        outcome = direct.characterize(setups, args.jobs, stage, indices=args.indices, log=log, work=work)
    else:
        outcome = characterize.characterize(setups, args.jobs, stage, seed=args.seed, log=log, work=work, constraints=args.constraints)
    report.write(outcome, stage, argv=sys.argv, seed=args.seed, direct=args.direct, indices=args.indices, final=args.out)
    if outcome["absent"]:
        for item, reason in outcome["absent"]:
            print(f"absent: {item.cell.name} at {item.corner.name}: {reason}", flush=True)

    # Fail on a figure below the index floors, since the tables would then be used below their grid
    problems = characterize.floor_problems(outcome.get("floors", {}))
    if outcome.get("floor_error"):
        problems.append(outcome["floor_error"])
    if problems:
        raise UgrafitError("index floors: " + "; ".join(problems))
    staging.publish(stage, args.out, [(item.cell.name, item.corner.name) for item in setups], log=log)
    args.kept = ""


def command_deck_difference(args):
    from . import deckdiff
    folder = deckdiff.stage(args.direct_folder, "build/deck-difference")
    rows = deckdiff.differences(deckdiff.run_arcs(folder))
    steps = deckdiff.convergence(max(rows, key=lambda row: row[4]))
    deckdiff.write_report(rows, args.report, "make deck-difference", steps)


def command_design(args):
    from .flow import design
    from .flow import paths
    log = lambda text: print(text, flush=True)  # noqa: E731

    # Write in place with the earlier outputs set aside, and put them back unless the flow ends without a problem
    with staging.kept(args.build, design.OUTPUTS, log=log):
        args.kept = ", ".join(design.OUTPUTS)
        results, mapped, table = design.run(args.build, args.flavours, args.corner_table, log=log)
        design.write_report(results, mapped, args.build)
        problems = [problem for result in results for problem in result["problems"]]

        # Time whole paths in ngspice, then list every file written
        _, more = paths.run(args.build, workers=args.jobs, log=log)
        problems += more
        design.write_manifest(args.build, results, table, sys.argv, args.seed)
        print(f"design flow: {len(results)} delay files, {sum(result['iopaths'] for result in results)} IOPATH entries checked, "
              f"{sum(len(result['raised']) for result in results)} raised, {len(problems)} problems", flush=True)
        if problems:
            raise UgrafitError(f"design flow: {len(problems)} problems, the first: {problems[0]}")
    args.kept = ""


def command_readback(args):
    from .flow import design
    entries, problems = design.readback(args.build, args.flavour, args.corner)
    for problem in problems:
        print(problem, flush=True)
    print(f"read-back {args.flavour} {args.corner}: {len(entries)} IOPATH entries, {len(problems)} problems", flush=True)
    if problems:
        raise UgrafitError(f"read-back of {args.flavour} {args.corner} failed: {problems[0]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ugrafit")
    parser.add_argument("--corner-table", default="corners.toml")
    parser.add_argument("--catalogue", default="cells.toml")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--seed", type=int, default=1)
    commands = parser.add_subparsers(dest="command", required=True)

    study = commands.add_parser("study", help="simulate full grids and choose the model forms")
    study.add_argument("action", choices=("collect", "evaluate", "share", "waveform"))
    study.add_argument("--cells", nargs="+", help="cells to study (default: the study's own list for the action)")
    study.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    study.add_argument("--folder", default="build/study")
    study.add_argument("--report", help="report to write (default reports/form_study.md, reports/sharing_study.md for share, "
                       "reports/waveform_study.md for waveform)")
    study.add_argument("--flavours", nargs="+", default=["R", "L", "SL"], help="flavours of the waveform study")
    study.add_argument("--build", default="build", help="build whose library and path check the waveform study reads")
    study.add_argument("--edge", help="file to write the waveform study's median edge to (ugrafit/spice/decks/edge.csv)")
    study.set_defaults(run=command_study)

    characterize = commands.add_parser("characterize", help="fit, check and write Liberty for cells at corners")
    characterize.add_argument("--cells", nargs="+", required=True)
    characterize.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    characterize.add_argument("--out", help="output folder (default build, or build/direct with --direct)")
    characterize.add_argument("--direct", action="store_true", help="simulate every grid point and write the tables from those runs")
    characterize.add_argument("--constraints", action="store_true", help="solve and write the setup, hold and pulse width of the flip-flops")
    characterize.add_argument("--indices", help="with --direct, take each cell's indices from the models of this compact build "
                                                "in place of the kit grid")
    characterize.set_defaults(run=command_characterize)

    difference = commands.add_parser("deck-difference", help="compare signoff's arcs check with the direct library's own runs")
    difference.add_argument("--direct-folder", default="build/direct")
    difference.add_argument("--report", default="reports/deck_difference.md")
    difference.set_defaults(run=command_deck_difference)

    flow = commands.add_parser("design", help="map the small design, time it at every corner and check its delay files")
    flow.add_argument("--build", default="build")
    flow.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    flow.set_defaults(run=command_design)

    readback = commands.add_parser("readback", help="read one delay file back into OpenSTA and check its values")
    readback.add_argument("--build", default="build")
    readback.add_argument("--flavour", required=True)
    readback.add_argument("--corner", required=True)
    readback.set_defaults(run=command_readback)

    args = parser.parse_args(argv)
    started = time.time()
    staging.GUARD.install()
    try:
        args.run(args)
    except staging.Stopped as stop:
        print(f"ugrafit {args.command}: stopped by {stop}; {left_as_it_was(args)}", flush=True)
        return stop.status
    except UgrafitError as error:
        print(f"ugrafit: error: {error}", file=sys.stderr)
        print(f"ugrafit {args.command}: {left_as_it_was(args)}", flush=True)
        return 1
    print(f"ugrafit {args.command}: done in {time.time() - started:.1f} s", flush=True)
    return 0


def left_as_it_was(args):
    """One line on what a run that did not end normally left in place."""
    kept = getattr(args, "kept", "")
    if not kept:
        return "nothing of an earlier run was to be replaced"
    folder = getattr(args, "out", None) or getattr(args, "build", "build")
    return f"{kept} in {folder} are left as they were"


if __name__ == "__main__":
    sys.exit(main())
