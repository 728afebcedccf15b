# Sensitising vectors of a mapped netlist

import dataclasses
import itertools
import types
from pathlib import Path

from ..errors import UgrafitError
from ..logic import Not, Var, arcs, parse_function
from .netlist import NetlistError, read_netlist

# Steady inputs searched at most
FREE_INPUTS = 16


class PathError(UgrafitError):
    pass


# Logic of the netlist

def level_of(expr, values):
    """Three-valued value of a cell function: 0, 1, or None where an unknown input decides it."""
    if isinstance(expr, Var):
        return values[expr.name]
    if isinstance(expr, Not):
        operand = level_of(expr.operand, values)
        return None if operand is None else 1 - operand
    results = [level_of(operand, values) for operand in expr.operands]
    if expr.kind == "and":
        return 0 if 0 in results else None if None in results else 1
    if expr.kind == "or":
        return 1 if 1 in results else None if None in results else 0
    return None if None in results else sum(results) % 2


@dataclasses.dataclass
class Cell:
    name: str
    output: str
    expr: object
    inputs: tuple
    states: dict  # input pin -> number of side states


class Design:
    """The mapped netlist as logic: cell functions evaluated over its nets."""

    def __init__(self, netlist, top, catalogue):
        try:
            self.module = read_netlist(netlist, top)
        except NetlistError as error:
            raise PathError(str(error)) from None
        self.path = Path(netlist)
        self.inputs = [bit for port in self.module.ports if port.direction == "input" for bit in port.nets()]
        self.outputs = [bit for port in self.module.ports if port.direction == "output" for bit in port.nets()]
        if any(port.direction == "inout" for port in self.module.ports):
            raise PathError(f"{netlist} has an inout port")
        self.alias = {}
        for assign in self.module.assigns:
            if assign.source.startswith("1'b"):
                raise PathError(f"{netlist} line {assign.line}: {assign.target} is tied to a constant")
            self.alias[assign.target] = assign.source
        self.cells, self.instances, drivers = {}, {}, {}
        for instance in self.module.instances:
            if instance.cell not in catalogue:
                raise PathError(f"{netlist}: instance {instance.name} is a {instance.cell}, which is not in the cell catalogue")
            if instance.cell not in self.cells:
                function = catalogue[instance.cell].function
                output, expr = parse_function(function)
                cell_arcs = arcs(function)
                self.cells[instance.cell] = Cell(instance.cell, output, expr, tuple(arc.input for arc in cell_arcs),
                                                 {arc.input: len(arc.states) for arc in cell_arcs})
            cell = self.cells[instance.cell]
            pins = {pin: None if net is None else self.net(net) for pin, net in instance.pins.items()}
            wanted = set(cell.inputs) | {cell.output}
            if set(pins) != wanted or None in pins.values():
                raise PathError(f"{netlist}: instance {instance.name} connects {sorted(pins)}, its cell has {sorted(wanted)}")
            driven = pins[cell.output]
            if driven in drivers or driven in self.inputs:
                raise PathError(f"{netlist}: net {driven} has more than one driver")
            drivers[driven] = instance.name
            self.instances[instance.name] = (instance.cell, pins)

        # Check every net is driven, then order the instances
        read = {net for _, pins in self.instances.values() for net in pins.values()} | {self.net(port) for port in self.outputs}
        undriven = sorted(read - set(drivers) - set(self.inputs))
        if undriven:
            raise PathError(f"{netlist}: net {', '.join(undriven)} has no driver")
        self.order = self.sort()
        self.known = {}

    def net(self, name):
        seen = set()
        while name in self.alias:
            if name in seen:
                raise PathError(f"{self.path}: assigns form a loop through {name}")
            seen.add(name)
            name = self.alias[name]
        return name

    def sort(self):
        """Instances in an order where every input net is known before its reader is evaluated."""
        order, known, pending = [], set(self.inputs), list(self.instances)
        while pending:
            ready = [name for name in pending
                     if all(self.instances[name][1][pin] in known for pin in self.cells[self.instances[name][0]].inputs)]
            if not ready:
                raise PathError(f"{self.path}: a combinational loop runs through {', '.join(sorted(pending)[:5])}")
            for name in ready:
                cell, pins = self.instances[name]
                known.add(pins[self.cells[cell].output])
                order.append(name)
            pending = [name for name in pending if name not in ready]
        return order

    def values(self, levels):
        """Level of every net (0, 1 or None) for {input: level}, where None is an unknown input, as a read-only mapping."""
        missing = [port for port in self.inputs if port not in levels]
        if missing:
            raise PathError(f"no level given for input {', '.join(missing)}")

        # Keep every evaluation, because the path search asks for the same input levels once per path
        key = tuple(levels[port] for port in self.inputs)
        if key in self.known:
            return self.known[key]
        nets = {port: levels[port] for port in self.inputs}
        for name in self.order:
            cell, pins = self.instances[name]
            kind = self.cells[cell]
            nets[pins[kind.output]] = level_of(kind.expr, {pin: nets[pins[pin]] for pin in kind.inputs})
        for port in self.outputs:
            nets[port] = nets[self.net(port)]
        self.known[key] = types.MappingProxyType(nets)
        return self.known[key]

    def pin_paths(self):
        """Every path of the netlist from an input port through one or more cells to an output port.

        Each path is (start, ((instance, input pin), ...), end).
        """
        readers, ends = {}, {}
        for name in self.order:
            cell, pins = self.instances[name]
            for pin in self.cells[cell].inputs:
                readers.setdefault(pins[pin], []).append((name, pin))
        for port in self.outputs:
            ends.setdefault(self.net(port), []).append(port)
        found, pending = set(), [(port, port, ()) for port in self.inputs]
        while pending:
            start, net, stages = pending.pop()
            if stages:
                found.update((start, stages, port) for port in ends.get(net, []))
            for name, pin in readers.get(net, []):
                cell, pins = self.instances[name]
                pending.append((start, pins[self.cells[cell].output], stages + ((name, pin),)))
        return found

    def states_of(self, cell, pin):
        return self.cells[cell].states[pin]


# Vectors

@dataclasses.dataclass(frozen=True)
class Vector:
    toggled: str
    levels: tuple  # (input, level) of every steady input
    states: tuple  # side levels of each stage, as ((pin, level), ...)
    worst: int = 0

    @property
    def text(self):
        return " ".join(f"{port}={level}" for port, level in self.levels)


def sensitisation(design, path, levels):
    """Side levels of every stage when the steady inputs take levels, or PathError saying why the path is not sensitised."""
    levels = dict(levels)
    if path.start in levels:
        raise PathError(f"{path.name}: the toggled input {path.start} is given a steady level")
    unknown = design.values({**levels, path.start: None})
    before = design.values({**levels, path.start: 0 if path.start_edge == "rise" else 1})
    after = design.values({**levels, path.start: 1 if path.start_edge == "rise" else 0})
    states = []
    for stage in path.stages:
        cell, pins = design.instances.get(stage.instance, (None, None))
        if cell != stage.cell:
            raise PathError(f"{path.name}: {stage.instance} is not a {stage.cell} in {design.path}")
        side = []
        for pin in design.cells[cell].inputs:
            if pin == stage.input:
                continue
            if unknown[pins[pin]] is None:
                raise PathError(f"{path.name}: side input {stage.instance}/{pin} ({pins[pin]}) follows the toggled input")
            side.append((pin, unknown[pins[pin]]))
        for pin, edge in ((stage.input, stage.input_edge), (stage.output, stage.output_edge)):
            net = pins[pin]
            wanted = (0, 1) if edge == "rise" else (1, 0)
            if (before[net], after[net]) != wanted:
                raise PathError(f"{path.name}: {stage.instance}/{pin} goes {before[net]} to {after[net]}, not {edge}")
        states.append(tuple(side))
    end = design.net(path.end)
    if (before[end], after[end]) != ((0, 1) if path.end_edge == "rise" else (1, 0)):
        raise PathError(f"{path.name}: output {path.end} does not {path.end_edge}")
    return tuple(states)


def sensitising_vectors(design, path, worst=None):
    """Every vector of the steady inputs that sensitises the path, with how many stages it puts in their worst state."""
    free = [port for port in design.inputs if port != path.start]
    if len(free) > FREE_INPUTS:
        raise PathError(f"{design.path} has {len(free)} steady inputs, more than the {FREE_INPUTS} that are searched")
    worst = worst or [None] * len(path.stages)
    found = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = tuple(zip(free, bits))
        try:
            states = sensitisation(design, path, levels)
        except PathError:
            continue
        matches = sum(1 for state, target in zip(states, worst) if target is not None and dict(state) == target)
        found.append(Vector(path.start, levels, states, matches))
    return found


def choose_vectors(vectors, count, estimates=None):
    """Up to count vectors with distinct side states, most worst-state stages first, then the largest estimated delay."""
    estimates = estimates or {}
    first = {}
    for vector in vectors:
        first.setdefault(vector.states, vector)
    ranked = sorted(first.values(), key=lambda vector: (-vector.worst, -estimates.get(vector.states, 0.0), vector.levels))
    return ranked[:count]
