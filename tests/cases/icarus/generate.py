#!/usr/bin/env python3
# One XOR2xp5 for the COND finding in Icarus, and a pulse case

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "XOR2xp5_ASAP7_75t_R"
TOP = "one_xor"
PULSE_TOP = "pulse"
MARK = "Made by tests/cases/icarus/generate.py"

# Cell models as the build writes them: gate primitives and one parallel path for each input
MODELS = {
    CELL: (["A", "B"], [], ["  xor (Y, A, B);"], {"A": (80.0, 90.0), "B": (85.0, 95.0)}),
    "INVx1_ASAP7_75t_R": (["A"], [], ["  not (Y, A);"], {"A": (15.0, 16.0)}),
    "AOI22xp33_ASAP7_75t_R": (["A1", "A2", "B1", "B2"], ["n0", "n1"],
                              ["  and (n0, A1, A2);", "  and (n1, B1, B2);", "  nor (Y, n0, n1);"],
                              {"A1": (81.0, 82.0), "A2": (83.0, 84.0), "B1": (86.0, 87.0), "B2": (88.0, 89.0)}),
}

# Made-up delays of the XOR2xp5 in ps, each (rise, fall), every one different from all the others and from the model's
MODEL = MODELS[CELL][3]
UNCONDITIONAL = {"A": (20.0, 30.0), "B": (25.0, 35.0)}
CONDITIONAL = {"A": {1: (40.0, 50.0), 0: (60.0, 70.0)}, "B": {1: (45.0, 55.0), 0: (65.0, 75.0)}}
INTERCONNECT = {("a", "u1/A"): (3.0, 4.0), ("b", "u1/B"): (5.0, 6.0), ("u1/Y", "y"): (1.0, 2.0)}
OTHER = {"A": "B", "B": "A"}

# Toggles from both inputs low: each input under both levels of the other, both output edges
VECTORS = ("a", "a", "b", "a", "a", "b", "a", "b", "b", "a")

# The pulse case: y = a ^ !a pulses whenever a toggles, and z takes three changes when a falls with b high.
# The inverter u0 takes 10 ps in pulse_short.sdf, so y's pulse ends before its first event, and 40 ps in
# pulse_long.sdf, so y's pulse is put out.
PULSE_VECTORS = ("b", "a", "a", "b", "a", "a")
PULSE_INVERTER = {"pulse_short.sdf": 10.0, "pulse_long.sdf": 40.0}
PULSE_IOPATHS = {
    "u1": (CELL, {"A": (20.0, 30.0), "B": (25.0, 35.0)}),
    "u2": ("INVx1_ASAP7_75t_R", {"A": (7.0, 9.0)}),
    "u3": ("AOI22xp33_ASAP7_75t_R", {"A1": (50.0, 60.0), "A2": (21.0, 22.0), "B1": (11.0, 12.0), "B2": (13.0, 14.0)}),
}


def model_text(cell):
    inputs, wires, gates, delays = MODELS[cell]
    lines = [f"// {MARK}, in the form of the built cell models, with made-up delays", "`timescale 1ps/1fs", "",
             "`celldefine", f"module {cell} ({', '.join(inputs)}, Y);"]
    lines += [f"  input {pin};" for pin in inputs] + ["  output Y;"] + [f"  wire {net};" for net in wires]
    lines += [""] + gates + ["", "  specify"]
    lines += [f"    ({pin} => Y) = ({rise:.4f}, {fall:.4f});" for pin, (rise, fall) in delays.items()]
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def pulse_netlist_text():
    return "\n".join([f"// {MARK}", f"module {PULSE_TOP} (a, b, y, z);", "  input a;", "  input b;", "  output y;",
                      "  output z;", "  wire n1;", "  wire n2;",
                      "  INVx1_ASAP7_75t_R u0 (", "    .A(a),", "    .Y(n1)", "  );",
                      f"  {CELL} u1 (", "    .A(a),", "    .B(n1),", "    .Y(y)", "  );",
                      "  INVx1_ASAP7_75t_R u2 (", "    .A(n1),", "    .Y(n2)", "  );",
                      "  AOI22xp33_ASAP7_75t_R u3 (", "    .A1(a),", "    .A2(b),", "    .B1(n1),", "    .B2(n2),",
                      "    .Y(z)", "  );", "endmodule", ""])


def pulse_sdf_text(name):
    iopaths = {"u0": ("INVx1_ASAP7_75t_R", {"A": (PULSE_INVERTER[name],) * 2}), **PULSE_IOPATHS}
    lines = [f"// {MARK}: made-up delays, u0 takes {PULSE_INVERTER[name]:g} ps", "(DELAYFILE", ' (SDFVERSION "3.0")',
             f' (DESIGN "{PULSE_TOP}")', " (DIVIDER /)", " (VOLTAGE 0.700::0.700)", ' (PROCESS "1.000::1.000")',
             " (TEMPERATURE 25.000::25.000)", " (TIMESCALE 1ps)"]
    for instance, (cell, delays) in iopaths.items():
        lines += [" (CELL", f'  (CELLTYPE "{cell}")', f"  (INSTANCE {instance})", "  (DELAY", "   (ABSOLUTE"]
        lines += [f"    (IOPATH {pin} Y {value(pair)})" for pin, pair in delays.items()]
        lines += ["   )", "  )", " )"]
    lines += [")", ""]
    return "\n".join(lines)


def netlist_text():
    return "\n".join([f"// {MARK}", f"module {TOP} (a, b, y);", "  input a;", "  input b;", "  output y;",
                      f"  {CELL} u1 (", "    .A(a),", "    .B(b),", "    .Y(y)", "  );", "endmodule", ""])


def value(pair):
    return f"({pair[0]:.4f}::{pair[0]:.4f}) ({pair[1]:.4f}::{pair[1]:.4f})"


def sdf_text(order, interconnect):
    """order is unconditional_first, cond_first or cond_only."""
    described = {"unconditional_first": "each unconditional IOPATH ahead of its COND entries",
                 "cond_first": "each unconditional IOPATH after its COND entries",
                 "cond_only": "COND entries and no unconditional IOPATH"}[order]
    wires = INTERCONNECT if interconnect else {key: (0.0, 0.0) for key in INTERCONNECT}
    lines = [f"// {MARK}: made-up delays, {described}, INTERCONNECT {'values' if interconnect else 'all 0'}",
             "(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{TOP}")', " (DIVIDER /)", " (VOLTAGE 0.700::0.700)",
             ' (PROCESS "1.000::1.000")', " (TEMPERATURE 25.000::25.000)", " (TIMESCALE 1ps)",
             " (CELL", f'  (CELLTYPE "{TOP}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
    lines += [f"    (INTERCONNECT {source} {target} {value(pair)})" for (source, target), pair in wires.items()]
    lines += ["   )", "  )", " )", " (CELL", f'  (CELLTYPE "{CELL}")', "  (INSTANCE u1)", "  (DELAY", "   (ABSOLUTE"]
    for pin in MODEL:
        unconditional = [f"    (IOPATH {pin} Y {value(UNCONDITIONAL[pin])})"]
        conditional = []
        for level, pair in CONDITIONAL[pin].items():
            conditional += [f"    (COND {OTHER[pin]} == 1'b{level}", f"     (IOPATH {pin} Y {value(pair)}))"]
        lines += {"unconditional_first": unconditional + conditional, "cond_first": conditional + unconditional,
                  "cond_only": conditional}[order]
    lines += ["   )", "  )", " )", ")", ""]
    return "\n".join(lines)


def files():
    return {
        **{f"{cell}.v": model_text(cell) for cell in MODELS},
        f"{TOP}.v": netlist_text(),
        "unconditional_first.sdf": sdf_text("unconditional_first", False),
        "cond_first.sdf": sdf_text("cond_first", False),
        "cond_only.sdf": sdf_text("cond_only", False),
        "interconnect.sdf": sdf_text("unconditional_first", True),
        f"{PULSE_TOP}.v": pulse_netlist_text(),
        **{name: pulse_sdf_text(name) for name in PULSE_INVERTER},
    }


def main(target=HERE):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for name, text in files().items():
        (target / name).write_text(text)
        print(f"wrote {target / name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
