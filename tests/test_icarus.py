# Back-annotation check in Icarus

import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from ugrafit.catalogue import load_catalogue
from ugrafit.flow import icarus, sdf
from ugrafit.flow.icarus import IcarusError, Transition
from ugrafit.flow.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
CASES = Path(__file__).parent / "cases" / "icarus"
FLAVOUR, CORNER = "R", "tt"
TOP = "adder4"


def needed(path):
    path = Path(path)
    if not path.exists():
        pytest.fail(f"{path} is missing; run 'make' (ugrafit characterize and ugrafit design) or set UGRAFIT_BUILD "
                    f"before these tests", pytrace=False)
    return path


def tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH, so the back-annotation check cannot run", pytrace=False)


def generator():
    spec = importlib.util.spec_from_file_location("icarus_cases", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def show(rows, problems):
    for row in rows:
        print(f"  vector {row.vector} {row.input} {row.input_edge} -> {row.output} {row.output_edge}: printed "
              f"{row.printed_ps:.3f} ps, expected {row.expected_ps:.4f} ps, difference {row.difference_ps:+.4f} ps")
    for problem in problems:
        print(f"  problem: {problem}")


def build_sdf():
    return needed(BUILD / "design" / FLAVOUR / CORNER / f"{TOP}.sdf")


def run_case(tmp_path, netlist, top, sdf_name, vectors, folder=CASES):
    tools()
    print(f"checking {Path(netlist).name} with {sdf_name}")
    rows, problems = icarus.check_files(netlist, top, Path(folder) / sdf_name, folder, tmp_path / Path(sdf_name).stem,
                                        vectors=vectors)
    show(rows, problems)
    return rows, problems


def printed_run(tmp_path, netlist, top, sdf_path, models, vectors):
    """Printed transitions, SDF messages and problems of a run of the testbench, without the evaluation."""
    tools()
    module = read_netlist(netlist, top)
    out = tmp_path / "run"
    out.mkdir(parents=True, exist_ok=True)
    testbench = out / "testbench.v"
    testbench.write_text(icarus.testbench_text(module, Path(sdf_path).resolve(), vectors, *icarus.model_timescale(models)))
    stdout, stderr = icarus.simulate(netlist, models, testbench, out)
    return module, stdout, stderr


@pytest.fixture(scope="module")
def build_check(tmp_path_factory):
    tools()
    needed(BUILD / "design" / FLAVOUR / f"{TOP}.v")
    build_sdf()
    out = tmp_path_factory.mktemp("icarus_R_tt")
    rows, problems = icarus.check(BUILD, FLAVOUR, CORNER, out=out)
    return rows, problems, out


# Generated cases

def test_cases_match_their_generator(tmp_path):
    generator().main(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        committed = CASES / made.name
        print(f"comparing {made.name} with the committed file")
        assert committed.exists(), f"{committed} is missing; run tests/cases/icarus/generate.py"
        assert made.read_text() == committed.read_text(), f"{committed} differs from its generator's output"


# COND entries on one XOR2xp5 (tests/cases/icarus/README.md)

@pytest.mark.parametrize("name", ["unconditional_first.sdf", "cond_first.sdf"])
def test_icarus_applies_the_unconditional_iopath_in_both_orders(tmp_path, name):
    case = generator()
    rows, problems = run_case(tmp_path, CASES / "one_xor.v", "one_xor", name, case.VECTORS)
    assert problems == []
    assert len(rows) == len(case.VECTORS)
    levels = {"a": 0, "b": 0}
    for row in rows:
        pin = row.input.upper()
        levels[row.input] = 1 - levels[row.input]
        other = levels["b" if row.input == "a" else "a"]
        edge = ("rise", "fall").index(row.output_edge)
        unconditional = case.UNCONDITIONAL[pin][edge]
        conditional = case.CONDITIONAL[pin][other][edge]
        print(f"vector {row.vector} {pin}->Y {row.output_edge} with the other input at {other}: printed {row.printed_ps} ps, "
              f"unconditional {unconditional} ps, COND {conditional} ps, model {case.MODEL[pin][edge]} ps")
        assert row.printed_ps == unconditional
        assert row.printed_ps != conditional


def test_icarus_keeps_the_model_delay_when_only_cond_entries_stand(tmp_path):
    case = generator()
    netlist = CASES / "one_xor.v"
    module, stdout, stderr = printed_run(tmp_path, netlist, "one_xor", CASES / "cond_only.sdf",
                                         [CASES / f"{case.CELL}.v"], case.VECTORS)
    printed, messages, problems = icarus.read_output(stdout, case.VECTORS)
    assert problems == [] and stderr == ""
    assert len(printed) == len(case.VECTORS)
    for transition in printed:
        pin = transition.input.upper()
        model = case.MODEL[pin][("rise", "fall").index(transition.output_edge)]
        print(f"vector {transition.vector} {pin}->Y {transition.output_edge}: printed {transition.time_ps} ps, model {model} ps")
        assert transition.time_ps == model
    warnings = [message for message in messages if message[0] == "WARNING"]
    print(f"{len(warnings)} COND warnings for 4 COND entries")
    assert len(warnings) == 4

    # The check refuses to time an arc that Icarus leaves at its model delay
    with pytest.raises(IcarusError, match="no unconditional IOPATH"):
        icarus.check_files(netlist, "one_xor", CASES / "cond_only.sdf", CASES, tmp_path / "check", vectors=case.VECTORS)


def test_interconnect_values_add_to_the_iopath(tmp_path):
    case = generator()
    rows, problems = run_case(tmp_path, CASES / "one_xor.v", "one_xor", "interconnect.sdf", case.VECTORS)
    assert problems == []
    first = rows[0]
    by_hand = case.INTERCONNECT[("a", "u1/A")][0] + case.UNCONDITIONAL["A"][0] + case.INTERCONNECT[("u1/Y", "y")][0]
    print(f"a rise -> y rise: printed {first.printed_ps} ps, by hand {by_hand} ps")
    assert (first.input, first.input_edge, first.output_edge) == ("a", "rise", "rise")
    assert first.printed_ps == by_hand == 24.0


def test_pulses_follow_the_pending_event_rule(tmp_path):
    case = generator()
    rows, problems = run_case(tmp_path, CASES / "pulse.v", "pulse", "pulse_short.sdf", case.PULSE_VECTORS)
    assert problems == ["no vector makes a XOR2xp5 switch both ways"]
    assert not [row for row in rows if row.output == "y"]
    (rise,) = [row for row in rows if row.output == "z" and row.output_edge == "rise"]
    print(f"short: z rises {rise.printed_ps} ps after a falls, evaluation {rise.expected_ps} ps")
    assert rise.printed_ps == rise.expected_ps == 22.0

    rows, problems = run_case(tmp_path, CASES / "pulse.v", "pulse", "pulse_long.sdf", case.PULSE_VECTORS)
    assert problems == []
    pulse = [(row.output_edge, row.printed_ps) for row in rows if row.output == "y" and row.vector == 2]
    print(f"long: y after a rises {pulse}")
    assert pulse == [("fall", 30.0), ("rise", 65.0)]


@pytest.mark.parametrize("delays", [((20.0, 30.0), (25.0, 35.0)), ((25.0, 35.0), (20.0, 30.0))])
def test_simultaneous_inputs_take_the_smaller_delay(tmp_path, delays):
    """Both A inputs of an AOI22xp33 on one net: Icarus and the evaluation take the smaller IOPATH, in either order."""
    netlist = tmp_path / "both.v"
    netlist.write_text("module both (a, z);\n  input a;\n  output z;\n  wire low;\n"
                       "  INVx1_ASAP7_75t_R u0 (\n    .A(a),\n    .Y(low)\n  );\n"
                       "  AOI22xp33_ASAP7_75t_R u1 (\n    .A1(a),\n    .A2(a),\n    .B1(low),\n    .B2(a),\n    .Y(z)\n  );\n"
                       "endmodule\n")
    folder = tmp_path / "models"
    folder.mkdir()
    for cell in ("INVx1_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_R"):
        shutil.copy(CASES / f"{cell}.v", folder)
    iopaths = {"A1": delays[0], "A2": delays[1], "B1": (40.0, 41.0), "B2": (42.0, 43.0)}
    lines = ["(DELAYFILE", ' (DESIGN "both")', " (DIVIDER /)", " (TIMESCALE 1ps)",
             ' (CELL (CELLTYPE "INVx1_ASAP7_75t_R") (INSTANCE u0)', "  (DELAY (ABSOLUTE (IOPATH A Y (10.0::10.0) (10.0::10.0)))))",
             ' (CELL (CELLTYPE "AOI22xp33_ASAP7_75t_R") (INSTANCE u1)', "  (DELAY (ABSOLUTE"]
    lines += [f"   (IOPATH {pin} Y ({rise}::{rise}) ({fall}::{fall}))" for pin, (rise, fall) in iopaths.items()]
    lines += ["  )))", ")", ""]
    (folder / "both.sdf").write_text("\n".join(lines))
    print(f"A1 {delays[0]}, A2 {delays[1]} ps")
    rows, problems = run_case(tmp_path, netlist, "both", "both.sdf", ("a", "a"), folder)
    assert problems == []
    wanted = {"fall": min(delays[0][1], delays[1][1]), "rise": min(delays[0][0], delays[1][0])}
    for row in rows:
        print(f"z {row.output_edge}: printed {row.printed_ps} ps, the smaller IOPATH {wanted[row.output_edge]} ps")
        assert row.printed_ps == row.expected_ps == wanted[row.output_edge]
    assert len(rows) == 2


# The check on the built R netlist at tt

def test_check_passes_on_the_r_netlist_at_tt(build_check):
    rows, problems, out = build_check
    print(f"R tt: {len(rows)} transitions compared")
    show(rows, problems)
    assert problems == [] and rows
    assert all(abs(row.difference_ps) <= icarus.tolerance_ps(row.expected_ps) for row in rows)
    assert (out / icarus.ROWS).read_text().count("\n") == len(rows) + 1


def test_one_stage_by_hand_from_the_sdf_text(build_check):
    """Second opinion: allset after cin, one NAND3xp33 stage, summed from the SDF text with regular expressions."""
    rows, _, _ = build_check
    text = build_sdf().read_text()
    number = r"(-?[\d.]+)"
    (driver,) = re.findall(r"\(INTERCONNECT (\S+)/Y allset \(", text)
    (pin,) = re.findall(r"\(INTERCONNECT cin " + re.escape(driver) + r"/(\w+) ", text)
    block = re.search(r"\(INSTANCE " + re.escape(driver) + r"\)(.*?)\n \)", text, re.S).group(1)
    (iopath,) = re.findall(r"\n    \(IOPATH " + pin + r" Y \(" + number + r"::" + number + r"\) \(" + number + r"::" + number
                           + r"\)\)", block)
    wire_in = re.search(r"\(INTERCONNECT cin " + re.escape(driver) + r"/" + pin + r" \(" + number + r"::" + number, text)
    wire_out = re.search(r"\(INTERCONNECT " + re.escape(driver) + r"/Y allset \(" + number + r"::" + number, text)
    candidates = [row for row in rows if row.input == "cin" and row.output == "allset"]
    assert candidates, "no vector makes allset switch on cin"
    for row in candidates:
        stage = float(iopath[1] if row.output_edge == "rise" else iopath[3])
        by_hand = float(wire_in.group(2)) + stage + float(wire_out.group(2))
        print(f"cin {row.input_edge} -> {driver}/{pin} -> allset {row.output_edge}: INTERCONNECT {wire_in.group(2)} + "
              f"IOPATH {stage} + INTERCONNECT {wire_out.group(2)} = {by_hand:.4f} ps by hand, printed {row.printed_ps:.3f} ps")
        assert abs(row.printed_ps - by_hand) <= 0.5


def test_vectors_switch_every_cell_kind_both_ways():
    catalogue = load_catalogue(ROOT / "cells.toml")
    for flavour in ("R", "L", "SL"):
        module = read_netlist(needed(BUILD / "design" / flavour / f"{TOP}.v"), TOP)
        record = sdf.read_sdf(needed(BUILD / "design" / flavour / CORNER / f"{TOP}.sdf"))
        expected, coverage, problems = icarus.expected_transitions(module, record, catalogue, icarus.VECTORS)
        for kind, instances in sorted(coverage.items()):
            both = sum(1 for edges in instances.values() if edges == {"rise", "fall"})
            print(f"{flavour}: {kind} {both} of {len(instances)} instances switch both ways")
        print(f"{flavour}: {len(icarus.VECTORS)} vectors, {len(expected)} output transitions")
        assert problems == [] and icarus.coverage_problems(coverage) == []
    print("a kind that only rises fails:", icarus.coverage_problems({"NOR2xp33": {"u1": {"rise"}, "u2": set()}}))
    assert icarus.coverage_problems({"NOR2xp33": {"u1": {"rise"}, "u2": set()}}) == [
        "no vector makes a NOR2xp33 switch both ways"]


# Limits of the comparison, on made-up rows

def made_up(printed_ps, expected_ps):
    printed = [Transition(1, "a[0]", "rise", "sum[0]", "rise", printed_ps)]
    expected = [Transition(1, "a[0]", "rise", "sum[0]", "rise", expected_ps)]
    rows, problems = icarus.compare(printed, expected)
    print(f"printed {printed_ps} ps against {expected_ps} ps (allowed {icarus.tolerance_ps(expected_ps):.3f} ps): "
          f"{'fails' if problems else 'passes'}")
    return rows, problems


@pytest.mark.parametrize("expected_ps, allowed", [(20.0, 0.5), (100.0, 1.0)])
def test_tolerance_is_the_larger_of_half_a_ps_and_one_percent(expected_ps, allowed):
    for offset, fails in ((0.01, True), (-0.01, False)):
        for sign in (1, -1):
            rows, problems = made_up(expected_ps + sign * (allowed + offset), expected_ps)
            assert bool(problems) == fails
            assert len(rows) == 1 and rows[0].difference_ps == pytest.approx(sign * (allowed + offset))


def test_unmatched_or_misnamed_transitions_fail():
    expected = [Transition(1, "a[0]", "rise", "sum[0]", "rise", 30.0), Transition(1, "a[0]", "rise", "gt", "rise", 50.0)]
    cases = {
        "printed with no expected one": expected + [Transition(1, "a[0]", "rise", "cout", "fall", 40.0)],
        "expected and not printed": expected[:1],
        "wrong output edge": [expected[0], Transition(1, "a[0]", "rise", "gt", "fall", 50.0)],
        "wrong input": [Transition(1, "b[0]", "rise", "sum[0]", "rise", 30.0), expected[1]],
    }
    for what, printed in cases.items():
        rows, problems = icarus.compare(printed, expected, vectors=["a[0]"])
        print(f"{what}: {problems}")
        assert len(problems) == 1
    rows, problems = icarus.compare(list(reversed(expected)), expected, vectors=["a[0]"])
    assert problems == [] and len(rows) == 2


# Output and messages

GOOD_OUTPUT = ["edge 1 a[0] rise sum[0] rise 30125", "done 1"]


@pytest.mark.parametrize("line", ["edge 1 a[0] rise sum[0] other 30125", "edge 1 a[0] rise sum[0] rise",
                                  "edge 1 a[0] rise sum[0] rise 30.125", "edge 2 a[0] rise sum[0] rise 30125",
                                  "Unable to open SDF file \"x.sdf\". Skipping this annotation.", "edge"])
def test_an_unreadable_output_line_fails(line):
    printed, messages, problems = icarus.read_output("\n".join(GOOD_OUTPUT[:1] + [line] + GOOD_OUTPUT[1:]), ["a[0]"])
    print(f"{line!r}: {problems}")
    assert len(problems) == 1 and "line 2" in problems[0]


def test_good_output_reads_and_a_cut_run_fails():
    printed, messages, problems = icarus.read_output("\n".join(GOOD_OUTPUT), ["a[0]"])
    print(f"read {printed}")
    assert problems == [] and printed == [Transition(1, "a[0]", "rise", "sum[0]", "rise", 30.125)]
    for text, what in ((GOOD_OUTPUT[0], "never printed"), (GOOD_OUTPUT[0] + "\ndone 0", "applied 0 vectors")):
        printed, messages, problems = icarus.read_output(text, ["a[0]"])
        print(f"{text!r}: {problems}")
        assert len(problems) == 1 and what in problems[0]


@pytest.fixture(scope="module")
def build_run(tmp_path_factory):
    netlist = needed(BUILD / "design" / FLAVOUR / f"{TOP}.v")
    module = read_netlist(netlist, TOP)
    models = [needed(BUILD / "verilog" / f"{cell}.v") for cell in sorted({instance.cell for instance in module.instances})]
    out = tmp_path_factory.mktemp("icarus_messages")
    _, stdout, stderr = printed_run(out, netlist, TOP, build_sdf(), models, icarus.VECTORS)
    _, messages, problems = icarus.read_output(stdout, icarus.VECTORS)
    assert problems == []
    return module, messages, stderr


def message_problems(build_run, messages=None, stderr=None):
    module, found, error = build_run
    path = build_sdf()
    problems = icarus.message_problems(found if messages is None else messages, error if stderr is None else stderr,
                                       sdf.read_sdf(path), path.read_text(), module, path.resolve())
    for problem in problems:
        print(f"  problem: {problem}")
    return problems


def test_real_messages_are_all_expected(build_run):
    _, messages, stderr = build_run
    kinds = sorted({(kind, icarus.message_pattern(kind, where, message)[0]) for kind, where, _, message in messages})
    print(f"{len(messages)} SDF messages of kinds {kinds}, {len(stderr.splitlines())} lines on standard error")
    assert message_problems(build_run) == []


def test_an_unexpected_sdf_message_fails(build_run):
    _, messages, _ = build_run
    path = str(build_sdf().resolve())
    extra = ("WARNING", path, 100, "TIMINGCHECK not supported.")
    print("added", extra)
    problems = message_problems(build_run, messages + [extra])
    assert len(problems) == 1 and "unexpected SDF message" in problems[0]


def test_an_expected_message_in_the_wrong_place_fails(build_run):
    _, messages, _ = build_run
    text = build_sdf().read_text().splitlines()
    cond = next(index for index, (kind, _, _, message) in enumerate(messages) if kind == "WARNING")
    iopath = next(number for number, line in enumerate(text, 1) if line.startswith("    (IOPATH"))
    kind, where, line, message = messages[cond]
    moved = messages[:cond] + [(kind, where, iopath, message)] + messages[cond + 1:]
    print(f"moved the COND warning of line {line} to line {iopath}, an unconditional IOPATH")
    problems = message_problems(build_run, moved)
    assert len(problems) == 2 and "names no COND line" in problems[0] and "drew 0 COND warnings" in problems[1]

    dropped = messages[:cond] + messages[cond + 1:]
    print(f"dropped the COND warning of line {line}")
    assert len(message_problems(build_run, dropped)) == 1


def test_a_stray_line_on_standard_error_fails(build_run):
    _, _, stderr = build_run
    problems = message_problems(build_run, stderr=stderr + "sorry: something else\n")
    assert len(problems) == 1 and "standard error" in problems[0]
    problems = message_problems(build_run, stderr="")
    assert len(problems) == 1 and "refused intermodpaths" in problems[0]


def test_a_refused_interconnect_that_holds_a_delay_fails(tmp_path, build_run):
    _, messages, _ = build_run
    path = build_sdf()
    refused = next(line for kind, _, line, message in messages if kind == "ERROR")
    lines = path.read_text().splitlines(keepends=True)
    print(f"line {refused}: {lines[refused - 1].strip()} set to 5 ps")
    lines[refused - 1] = lines[refused - 1].replace("(0.0000::0.0000)", "(5.0000::5.0000)")
    changed = tmp_path / "refused.sdf"
    changed.write_text("".join(lines))
    rows, problems = icarus.check_files(BUILD / "design" / FLAVOUR / f"{TOP}.v", TOP, changed, BUILD / "verilog",
                                        tmp_path / "out")
    for problem in problems:
        print(f"  problem: {problem}")
    assert any("refused INTERCONNECT" in problem for problem in problems)


def test_a_timescale_of_1ns_fails_on_the_values(tmp_path):
    text = build_sdf().read_text()
    assert text.count("(TIMESCALE 1ps)") == 1
    changed = tmp_path / "adder4.sdf"
    changed.write_text(text.replace("(TIMESCALE 1ps)", "(TIMESCALE 1ns)"))
    rows, problems = icarus.check_files(BUILD / "design" / FLAVOUR / f"{TOP}.v", TOP, changed, BUILD / "verilog",
                                        tmp_path / "out")
    off = [problem for problem in problems if "off by" in problem]
    print(f"TIMESCALE 1ns: {len(off)} delays off, first: {off[:1]}")
    assert len(off) == len(rows) > 0


# Missing and garbled inputs

def test_missing_inputs_fail(tmp_path):
    netlist = needed(BUILD / "design" / FLAVOUR / f"{TOP}.v")
    cases = {
        "SDF": (netlist, tmp_path / "absent.sdf", BUILD / "verilog"),
        "netlist": (tmp_path / "absent.v", build_sdf(), BUILD / "verilog"),
        "cell model": (netlist, build_sdf(), tmp_path),
    }
    for what, (source, delays, models) in cases.items():
        with pytest.raises(IcarusError, match=f"{what} .* does not exist") as caught:
            icarus.check_files(source, TOP, delays, models, tmp_path / "out")
        print(f"missing {what}: {caught.value}")
    with pytest.raises(IcarusError, match="does not exist") as caught:
        icarus.check(tmp_path, FLAVOUR, CORNER, out=tmp_path / "out")
    print(f"empty build: {caught.value}")


def test_a_compile_or_run_failure_fails(tmp_path):
    tools()
    folder = tmp_path / "models"
    folder.mkdir()
    shutil.copy(CASES / "XOR2xp5_ASAP7_75t_R.v", folder)
    model = folder / "XOR2xp5_ASAP7_75t_R.v"
    model.write_text(model.read_text().replace("xor (Y, A, B);", "xor (Y, A, B)"))
    with pytest.raises(IcarusError, match="iverilog failed") as caught:
        icarus.check_files(CASES / "one_xor.v", "one_xor", CASES / "unconditional_first.sdf", folder, tmp_path / "out",
                           vectors=("a",))
    print(f"broken model: {caught.value}")
    testbench = tmp_path / "fatal.v"
    testbench.write_text('module fatal_testbench;\n  initial $fatal(1, "stop");\nendmodule\n')
    with pytest.raises(IcarusError, match="vvp failed") as caught:
        icarus.simulate(CASES / "one_xor.v", [CASES / "XOR2xp5_ASAP7_75t_R.v"], testbench, tmp_path / "fatal")
    print(f"failing run: {caught.value}")


def test_testbench_refuses_what_it_cannot_drive(tmp_path):
    module = read_netlist(CASES / "one_xor.v", "one_xor")
    cases = {
        "not an input bit": dict(vectors=("c",)),
        "quote": dict(sdf_path='x".sdf'),
        "has no SDF_PATH": dict(template=tmp_path / "garbled.tmpl"),
    }
    (tmp_path / "garbled.tmpl").write_text(icarus.TEMPLATE.read_text().replace("SDF_PATH", "SDF_FILE"))
    for what, change in cases.items():
        arguments = dict(module=module, sdf_path="x.sdf", vectors=("a",), unit_ps=1.0, precision_ps=0.001) | change
        with pytest.raises(IcarusError, match=what) as caught:
            icarus.testbench_text(**arguments)
        print(f"{what}: {caught.value}")


def test_model_unit_is_read_from_the_models(tmp_path):
    built = sorted(needed(BUILD / "verilog").glob("*.v"))
    print(f"{len(built)} built models: {icarus.model_unit_ps(built)} ps")
    assert icarus.model_unit_ps(built) == 1.0
    assert icarus.model_unit_ps(BUILD / "verilog") == 1.0

    model = (CASES / "INVx1_ASAP7_75t_R.v").read_text()
    texts = {"ten.v": model.replace("`timescale 1ps/1fs", "`timescale 10ps/1fs"), "one.v": model,
             "none.v": model.replace("`timescale 1ps/1fs", ""), "odd.v": model.replace("`timescale 1ps/1fs", "`timescale 2ps/1fs")}
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    assert icarus.model_unit_ps([tmp_path / "ten.v"]) == 10.0
    for files, what in (([tmp_path / "ten.v", tmp_path / "one.v"], "differ"), ([tmp_path / "one.v", tmp_path / "ten.v"], "differ"),
                        ([tmp_path / "none.v"], "has no `timescale"), ([tmp_path / "odd.v"], "not 1, 10 or 100"), ([], "no cell model")):
        with pytest.raises(IcarusError, match=what) as caught:
            icarus.model_unit_ps(files)
        print(f"{[path.name for path in files]}: {caught.value}")
