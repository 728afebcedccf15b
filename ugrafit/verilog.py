# Verilog cell models with specify blocks

import math
import re
from pathlib import Path

import numpy as np

from . import logic
from .errors import ConfigError

TIMESCALE = "1ps/1fs"
PRIMITIVES = {"and": "and", "or": "or", "xor": "xor"}
NEGATED = {"and": "nand", "or": "nor", "xor": "xnor"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def primitives(output, expr):
    """Gate primitives that drive output with expr, as (lines, internal nets)."""
    lines, nets = [], []

    def net_of(node, target=None):
        if isinstance(node, logic.Var) and target is None:
            return node.name
        name = target or f"n{len(nets)}"
        if target is None:
            nets.append(name)
        if isinstance(node, logic.Var):
            lines.append(f"  buf ({name}, {node.name});")
        elif isinstance(node, logic.Not) and isinstance(node.operand, logic.Op):
            inputs = [net_of(operand) for operand in node.operand.operands]
            lines.append(f"  {NEGATED[node.operand.kind]} ({name}, {', '.join(inputs)});")
        elif isinstance(node, logic.Not):
            lines.append(f"  not ({name}, {net_of(node.operand)});")
        else:
            inputs = [net_of(operand) for operand in node.operands]
            lines.append(f"  {PRIMITIVES[node.kind]} ({name}, {', '.join(inputs)});")
        return name

    net_of(expr, output)
    return lines, nets


def middle_delays(view):
    """{input: (rise, fall)} in ps: each unconditional table at the middle point of its indices."""
    delays = {}
    for output in view.outputs:
        for group in output.timing:
            if group.when is not None:
                continue
            index_1 = group.index_1 if group.index_1 is not None else view.index_1
            index_2 = group.index_2 if group.index_2 is not None else view.index_2
            i, j = len(index_1) // 2, len(index_2) // 2
            rise = float(np.asarray(group.tables["cell_rise"], float)[i, j])
            fall = float(np.asarray(group.tables["cell_fall"], float)[i, j])
            delays[group.related_pin] = (rise, fall)
    return delays


def model_text(name, function, inputs, delays):
    """The model of a cell: its function as gate primitives and one parallel path for each input, in ps."""
    if not NAME.match(name):
        raise ConfigError(f"cell name {name!r} is not a Verilog identifier")
    output, expr = logic.parse_function(function)
    pins = logic.inputs_of(expr)
    if sorted(inputs) != pins:
        raise ConfigError(f"cell {name}: inputs {list(inputs)} are not those of its function {pins}")
    missing = [pin for pin in pins if pin not in delays]
    if missing:
        raise ConfigError(f"cell {name}: no specify delay for input {', '.join(missing)}")
    for pin, pair in delays.items():
        if len(pair) != 2 or not all(math.isfinite(value) and value >= 0 for value in pair):
            raise ConfigError(f"cell {name}: delays {pair!r} of input {pin} are not two finite non-negative numbers")
    gates, nets = primitives(output, expr)
    lines = [f"`timescale {TIMESCALE}", "", "`celldefine", f"module {name} ({', '.join(list(inputs) + [output])});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {output};"]
    lines += [f"  wire {net};" for net in nets] + [""] + gates + ["", "  specify"]
    lines += [f"    ({pin} => {output}) = ({delays[pin][0]:.4f}, {delays[pin][1]:.4f});" for pin in inputs]
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_model(path, name, function, view):
    """Write the model of one written cell, its specify delays from the middle of the view's tables."""
    text = model_text(name, function, [pin.name for pin in view.inputs], middle_delays(view))
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
