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
VERILOG_OPERATORS = {"and": "&", "or": "|", "xor": "^"}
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


def middle_pair(view, group):
    """(cell_rise, cell_fall) of one timing group at the middle point of its indices, in ps."""
    index_1 = group.index_1 if group.index_1 is not None else view.index_1
    index_2 = group.index_2 if group.index_2 is not None else view.index_2
    i, j = len(index_1) // 2, len(index_2) // 2
    rise = float(np.asarray(group.tables["cell_rise"], float)[i, j])
    fall = float(np.asarray(group.tables["cell_fall"], float)[i, j])
    return rise, fall


def middle_delays(view):
    """{input: (rise, fall)} in ps: each unconditional table at the middle point of its indices."""
    delays = {}
    for output in view.outputs:
        for group in output.timing:
            if group.when is not None:
                continue
            delays[group.related_pin] = middle_pair(view, group)
    return delays


def check_delays(name, pin, pair):
    if len(pair) != 2 or not all(math.isfinite(value) and value >= 0 for value in pair):
        raise ConfigError(f"cell {name}: delays {pair!r} of input {pin} are not two finite non-negative numbers")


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
        check_delays(name, pin, pair)
    gates, nets = primitives(output, expr)
    lines = [f"`timescale {TIMESCALE}", "", "`celldefine", f"module {name} ({', '.join(list(inputs) + [output])});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {output};"]
    lines += [f"  wire {net};" for net in nets] + [""] + gates + ["", "  specify"]
    lines += [f"    ({pin} => {output}) = ({delays[pin][0]:.4f}, {delays[pin][1]:.4f});" for pin in inputs]
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def expression_text(expr):
    """An expression in Verilog operators."""
    if isinstance(expr, logic.Var):
        return expr.name
    if isinstance(expr, logic.Not):
        return f"~{expression_text(expr.operand)}"
    return "(" + f" {VERILOG_OPERATORS[expr.kind]} ".join(expression_text(operand) for operand in expr.operands) + ")"


def liberty_expression(name, key, text):
    """A Liberty ff attribute as an expression, its * and + read as & and |."""
    if not isinstance(text, str):
        raise ConfigError(f"cell {name}: {key} {text!r} is not text")
    try:
        return logic.parse_function(f"{key} = {text.replace('*', '&').replace('+', '|')}")[1]
    except ConfigError as error:
        raise ConfigError(f"cell {name}: {key} {text!r} does not parse ({error})") from None


def flip_flop_text(name, function, view):
    """The behavioural model of a rising-edge flip-flop, with one edge path from its clock in ps."""
    if not NAME.match(name):
        raise ConfigError(f"cell name {name!r} is not a Verilog identifier")
    flip_flop = view.ff
    variables = tuple(flip_flop.variables)
    if len(variables) != 2 or variables[0] == variables[1] or not all(NAME.match(variable) for variable in variables):
        raise ConfigError(f"cell {name}: ff variables {variables!r} are not two different Verilog identifiers")
    state, complement = variables
    inputs = [pin.name for pin in view.inputs]
    if set(variables) & set(inputs + [pin.name for pin in view.outputs]):
        raise ConfigError(f"cell {name}: ff variables {variables!r} repeat a pin name")

    # Check the clock and the data pin
    clock = liberty_expression(name, "clocked_on", flip_flop.clocked_on)
    if not isinstance(clock, logic.Var):
        raise ConfigError(f"cell {name}: clocked_on {flip_flop.clocked_on!r} is not a single pin")
    next_state = liberty_expression(name, "next_state", flip_flop.next_state)
    data = logic.inputs_of(next_state)
    if len(data) != 1:
        raise ConfigError(f"cell {name}: next_state {flip_flop.next_state!r} reads {len(data)} pins, not one")
    if sorted(inputs) != sorted({clock.name, data[0]}) or clock.name == data[0]:
        raise ConfigError(f"cell {name}: inputs {inputs} are not the clock {clock.name} and the data pin {data[0]}")

    # Check that the output reads the state alone
    output, value = logic.parse_function(function)
    if [pin.name for pin in view.outputs] != [output]:
        raise ConfigError(f"cell {name}: outputs {[pin.name for pin in view.outputs]} are not {output} of {function!r}")
    outside = sorted(set(logic.inputs_of(value)) - set(variables))
    if outside:
        raise ConfigError(f"cell {name}: function {function!r} reads {', '.join(outside)}, not only the ff variables")

    # Find the polarity from the output level after each data level
    levels = []
    for level in (0, 1):
        stored = logic.value_of(next_state, {data[0]: level})
        levels.append(logic.value_of(value, {state: stored, complement: 1 - stored}))
    if levels not in ([0, 1], [1, 0]):
        raise ConfigError(f"cell {name}: output {output} does not follow data pin {data[0]} through the state")
    polarity = "+:" if levels == [0, 1] else "-:"

    # Take the delays of the clock arc
    groups = [group for pin in view.outputs for group in pin.timing]
    edges = [group for group in groups if group.timing_type == "rising_edge"]
    if not edges:
        raise ConfigError(f"cell {name}: flip-flop view has no rising_edge timing group")
    others = [group for group in groups if group.timing_type != "rising_edge" or group.related_pin != clock.name]
    if len(edges) > 1 or others:
        raise ConfigError(f"cell {name}: flip-flop view needs exactly one timing group, rising_edge from {clock.name}, "
                          f"and has {[(group.related_pin, group.timing_type) for group in groups]}")
    rise, fall = middle_pair(view, edges[0])
    check_delays(name, clock.name, (rise, fall))

    # Write the module
    gates, nets = primitives(output, value)
    if complement in logic.inputs_of(value):
        nets.insert(0, complement)
        gates.insert(0, f"  not ({complement}, {state});")
    lines = [f"`timescale {TIMESCALE}", "", "`celldefine", f"module {name} ({', '.join(inputs + [output])});"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {output};", f"  reg {state};", "  reg notifier;"]
    lines += [f"  wire {net};" for net in nets]
    lines += ["", f"  always @(posedge {clock.name})", f"    {state} <= {expression_text(next_state)};", ""]
    lines += gates + ["", "  specify"]
    lines.append(f"    (posedge {clock.name} => ({output} {polarity} {data[0]})) = ({rise:.4f}, {fall:.4f});")
    lines += timing_checks(name, view, clock.name, data[0])
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def middle_constraint(group, name):
    """The entry of a constraint table at the middle point of its indices, in ps."""
    table = np.asarray(group.tables[name], float)
    return float(table[len(group.index_1) // 2, len(group.index_2) // 2] if table.ndim == 2 else table[len(group.index_1) // 2])


def timing_checks(name, view, clock, data):
    """$setuphold of the data pin and $width of the clock's high and low pulses, each at the middle of its tables: the
    greater of the rise and fall constraints for setup and hold, the high pulse for posedge and the low for negedge."""
    groups = {group.timing_type: group for pin in view.inputs for group in pin.constraints}
    if not groups:
        return []
    missing = sorted({"setup_rising", "hold_rising", "min_pulse_width"} - set(groups))
    if missing:
        raise ConfigError(f"cell {name}: flip-flop view has constraints but not {missing}")
    setup = max(middle_constraint(groups["setup_rising"], table) for table in ("rise_constraint", "fall_constraint"))
    hold = max(middle_constraint(groups["hold_rising"], table) for table in ("rise_constraint", "fall_constraint"))
    high = middle_constraint(groups["min_pulse_width"], "rise_constraint")
    low = middle_constraint(groups["min_pulse_width"], "fall_constraint")
    for what, value in (("$setuphold", setup), ("$setuphold", hold), ("$width", high), ("$width", low)):
        if not math.isfinite(value):
            raise ConfigError(f"cell {name}: {what} value {value} is not a number")
    if high <= 0 or low <= 0:
        raise ConfigError(f"cell {name}: pulse widths {high:g} and {low:g} ps are not both positive")
    return [f"    $setuphold(posedge {clock}, {data}, {setup:.4f}, {hold:.4f}, notifier);",
            f"    $width(posedge {clock}, {high:.4f}, 0, notifier);",
            f"    $width(negedge {clock}, {low:.4f}, 0, notifier);"]


def write_model(path, name, function, view):
    """Write the model of one written cell, its specify delays from the middle of the view's tables."""
    if view.ff is not None:
        text = flip_flop_text(name, function, view)
    else:
        text = model_text(name, function, [pin.name for pin in view.inputs], middle_delays(view))
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
