#!/usr/bin/env python3
# SDF samples for the SDF tests

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ugrafit.liberty import CellView, InputPin, LibraryHeader, OutputPin, TimingGroup, write_file  # noqa: E402

HERE = Path(__file__).resolve().parent
TOP = "made_up_sdf_top"
NETLIST = HERE / f"{TOP}.v"
SDC = HERE / f"{TOP}.sdc"
MARK = "// Made by tests/cases/sdf/generate.py with OpenSTA from made-up libraries and made_up_sdf_top.v"
INDEX_1 = [5.0, 10.0, 20.0, 40.0, 80.0]
INDEX_2 = [0.5, 1.0, 2.0, 4.0, 8.0]
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_upper_threshold_pct_fall": 90.0,
}


# Made-up cells

def surface(offset, slew_gain, load_gain):
    slew = np.array(INDEX_1)[:, None]
    load = np.array(INDEX_2)[None, :]
    return offset + slew_gain * slew + load_gain * load + 1.5 * np.sqrt(slew * load)


def tables(offset):
    return {
        "cell_rise": surface(4.0 + offset, 0.20, 9.0),
        "rise_transition": surface(6.0 + offset, 0.30, 16.0),
        "cell_fall": surface(3.0 + offset, 0.16, 7.0),
        "fall_transition": surface(5.0 + offset, 0.25, 12.0),
    }


def header(name):
    return LibraryHeader(name=name, corner="tt", vdd=0.7, temperature=25.0, process=1.0, thresholds=dict(THRESHOLDS),
                         slew_derate=1.0, comment="ugrafit test library, made-up tables")


def xor_cell():
    # Give the unconditional groups their own offsets, so that no IOPATH value repeats a COND one
    timing = []
    for pin, other, offset in (("A", "B", 0.0), ("B", "A", 0.6)):
        timing.append(TimingGroup(pin, "non_unate", tables(offset + 2.5)))
        timing.append(TimingGroup(pin, "negative_unate", tables(offset + 1.0), f"({other})", f"{other} == 1'b1"))
        timing.append(TimingGroup(pin, "positive_unate", tables(offset), f"(!{other})", f"{other} == 1'b0"))
    return CellView("MADEUP_XOR2", 0.13122, [InputPin("A", 0.50, 0.52), InputPin("B", 0.48, 0.51)],
                    [OutputPin("Y", "(A ^ B)", INDEX_2[-1], timing)], list(INDEX_1), list(INDEX_2))


def simple_cell(name, function, inputs, offset):
    timing = [TimingGroup(pin, "negative_unate", tables(offset + 0.7 * number)) for number, pin in enumerate(inputs)]
    return CellView(name, 0.05832, [InputPin(pin, 0.40, 0.42) for pin in inputs],
                    [OutputPin("Y", function, INDEX_2[-1], timing)], list(INDEX_1), list(INDEX_2))


def write_libraries(folder):
    paths = []
    for cell in (xor_cell(), simple_cell("MADEUP_INV", "(!A)", ["A"], -1.0), simple_cell("MADEUP_NAND2", "(!(A * B))", ["A", "B"], 0.8)):
        path = Path(folder) / f"{cell.name}.lib"
        write_file(path, header(f"ugrafit_{cell.name}_tt"), cell)
        print(f"wrote made-up library {path.name}")
        paths.append(path)
    return paths


# OpenSTA run

def write_sample():
    """The good SDF as OpenSTA writes it, with the mark line above."""
    sta = shutil.which("sta")
    if sta is None:
        raise SystemExit("sta is not on PATH")
    with tempfile.TemporaryDirectory(prefix="ugrafit-sdf-") as work:
        libraries = write_libraries(work)
        target = Path(work) / f"{TOP}.sdf"
        script = Path(work) / "write_sdf.tcl"
        commands = [f"read_liberty {path}" for path in libraries]
        commands += [f"read_verilog {NETLIST}", f"link_design {TOP}", f"read_sdc {SDC}",
                     f"write_sdf -divider / -no_timestamp -digits 4 {target}"]
        script.write_text("\n".join(commands) + "\n")
        print(f"running sta on {NETLIST.name} and {SDC.name}")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                                timeout=120)
        output = result.stdout + result.stderr
        complaints = [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]
        if result.returncode != 0 or complaints or not target.exists():
            raise SystemExit(f"sta failed (exit {result.returncode}):\n{output}")
        text = target.read_text()
    return f"{MARK}\n{text}"


# Damaged variants

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"the good sample holds {text.count(old)} copies of {old!r}, expected 1")
    return text.replace(old, new)


def cell_block(text, instance):
    blocks = [block for block in re.findall(r"^ \(CELL\n.*?^ \)\n", text, re.M | re.S) if f"(INSTANCE {instance})\n" in block]
    if len(blocks) != 1:
        raise SystemExit(f"the good sample holds {len(blocks)} CELL entries of {instance}, expected 1")
    return blocks[0]


def cut_short(text):
    lines = text.splitlines(keepends=True)
    end = next(number for number, line in enumerate(lines) if line.strip() == "(INSTANCE u3)")
    return "".join(lines[:end + 1])


def unconditional_iopath(text, instance, pin):
    found = re.findall(rf"^    \(IOPATH {pin} Y .*\n", cell_block(text, instance), re.M)
    if len(found) != 1:
        raise SystemExit(f"{instance} holds {len(found)} unconditional IOPATH entries from {pin}, expected 1")
    return found[0]


def bad_number(text):
    line = unconditional_iopath(text, "u1", "A")
    return replace_once(text, line, re.sub(r"\((\d+)\.", r"(\1.x", line, count=1))


def damaged(good):
    """(name, note, text) of every damaged variant."""
    u3 = cell_block(good, "u3")
    u1_path = unconditional_iopath(good, "u1", "A")
    return [
        ("cut_short", "cut short after the INSTANCE line of u3", cut_short(good)),
        ("no_timescale", "TIMESCALE removed", replace_once(good, " (TIMESCALE 1ps)\n", "")),
        ("timescale_1ns", "TIMESCALE 1ns", replace_once(good, "(TIMESCALE 1ps)", "(TIMESCALE 1ns)")),
        ("divider_dot", "DIVIDER .", replace_once(good, "(DIVIDER /)", "(DIVIDER .)")),
        ("design_other", "DESIGN made_up_other", replace_once(good, f'(DESIGN "{TOP}")', '(DESIGN "made_up_other")')),
        ("voltage_off", "VOLTAGE 0.01 V high", replace_once(good, "(VOLTAGE 0.700::0.700)", "(VOLTAGE 0.710::0.710)")),
        ("temperature_ss", "TEMPERATURE of the ss corner", replace_once(good, "(TEMPERATURE 25.000::25.000)",
                                                                        "(TEMPERATURE 100.000::100.000)")),
        ("instance_missing", "CELL entry of u3 removed", replace_once(good, u3, "")),
        ("instance_extra", "CELL entry of u3 repeated as u5", replace_once(good, u3, u3 + u3.replace("(INSTANCE u3)", "(INSTANCE u5)"))),
        ("unbalanced", "extra closing parenthesis after the unconditional IOPATH A Y of u1",
         replace_once(good, u1_path, u1_path.rstrip("\n") + ")\n")),
        ("bad_number", "letter in the first number of the unconditional IOPATH A Y of u1", bad_number(good)),
        ("unknown_keyword", "IOPATH of u3 misspelt as IOPTAH", replace_once(good, u3, u3.replace("(IOPATH B Y", "(IOPTAH B Y"))),
    ]


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else HERE
    folder.mkdir(parents=True, exist_ok=True)
    good = write_sample()
    (folder / "good.sdf").write_text(good)
    print(f"wrote {folder / 'good.sdf'}")
    for name, note, text in damaged(good):
        body = text.split("\n", 1)[1]
        (folder / f"{name}.sdf").write_text(f"{MARK}, then changed from good.sdf: {note}\n{body}")
        print(f"wrote {folder / name}.sdf ({note})")


if __name__ == "__main__":
    main(sys.argv)
