# Constraints of the timed paths

import math
import re
from pathlib import Path

from ..errors import UgrafitError


class ConstraintError(UgrafitError):
    pass


def sdc_commands(text, path):
    """Commands of an SDC file as token lists, comments and line continuations removed."""
    joined = re.sub(r"\\\n", " ", text)
    commands = []
    for number, line in enumerate(joined.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        tokens = sdc_words(stripped)
        if tokens is None or any(token.startswith("#") for token in tokens) or ";" in stripped:
            raise ConstraintError(f"{path} line {number}: cannot read {stripped!r}")
        commands.append((number, tokens))
    return commands


def sdc_words(line):
    """Words of one Tcl command, keeping bracketed and braced groups whole, or None when a group is not closed."""
    words, current, closing = [], "", []
    for character in line:
        if character in "[{":
            closing.append("]" if character == "[" else "}")
        elif character in "]}":
            if not closing or closing.pop() != character:
                return None
        if character.isspace() and not closing:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if closing:
        return None
    return words + [current] if current else words


def sdc_ports(token, inputs, outputs, path, number):
    """The port bits that a target such as [all_inputs] or [get_ports {a[0]}] names."""
    found = re.fullmatch(r"\[\s*(all_inputs|all_outputs|get_ports\s+(.+?))\s*\]", token)
    if not found:
        raise ConstraintError(f"{path} line {number}: cannot read the target {token}")
    if found.group(1) == "all_inputs":
        return list(inputs)
    if found.group(1) == "all_outputs":
        return list(outputs)
    ports = []
    for name in found.group(2).strip("{}").split():
        bits = [bit for bit in list(inputs) + list(outputs) if bit == name or re.fullmatch(re.escape(name) + r"\[\d+\]", bit)]
        if not bits or any(symbol in name for symbol in "*?"):
            raise ConstraintError(f"{path} line {number}: port {name} is not a port of the design")
        ports += bits
    return ports


def read_constraints(path, inputs, outputs):
    """(input transition in ps, output load in fF) of every port, as {port: value}, from an SDC file."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"constraint file {path} does not exist")
    transition, load = {}, {}
    for number, tokens in sdc_commands(path.read_text(), path):
        command = tokens[0]
        if command in ("create_clock", "set_input_delay", "set_output_delay"):
            continue
        if command not in ("set_input_transition", "set_load") or len(tokens) != 3:
            raise ConstraintError(f"{path} line {number}: cannot read {' '.join(tokens)!r}")
        try:
            value = float(tokens[1])
        except ValueError:
            raise ConstraintError(f"{path} line {number}: {tokens[1]!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (command == "set_input_transition" and value == 0):
            raise ConstraintError(f"{path} line {number}: {command} {tokens[1]} is out of range")
        target = transition if command == "set_input_transition" else load
        allowed = inputs if command == "set_input_transition" else outputs
        for port in sdc_ports(tokens[2], inputs, outputs, path, number):
            if port not in allowed:
                raise ConstraintError(f"{path} line {number}: {command} on {port}, which is not an {'input' if target is transition else 'output'}")
            target[port] = value
    missing = [port for port in inputs if port not in transition] + [port for port in outputs if port not in load]
    if missing:
        raise ConstraintError(f"{path} sets no input transition or output load on {', '.join(missing)}")
    return transition, load
