# Structural Verilog reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from ugrafit.errors import UgrafitError

TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<comment>//[^\n]*|/\*.*?(?:\*/|\Z))"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]:;,.{}=])",
    re.S,
)
DIRECTIONS = ("input", "output", "inout")
KEYWORDS = {"module", "endmodule", "wire", "assign", *DIRECTIONS}
UNSUPPORTED = {
    "always", "initial", "reg", "logic", "tri", "supply0", "supply1", "parameter", "localparam", "defparam",
    "function", "task", "generate", "specify", "integer", "real", "genvar", "primitive",
}
BASES = {"b": 1, "o": 3, "h": 4}


class NetlistError(UgrafitError):
    pass


@dataclass
class Port:
    name: str
    direction: str
    width: int
    msb: int | None = None  # None for a scalar port
    lsb: int | None = None

    def nets(self):
        return _bits(self.name, self.msb, self.lsb)


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin -> net, or None where the pin is left open
    line: int
    pin_lines: dict = field(default_factory=dict)


@dataclass
class Assign:
    target: str
    source: str  # a net or a constant bit such as 1'b0
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)  # name -> (msb, lsb), or (None, None) for a scalar
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)

    def instance_names(self):
        return {instance.name for instance in self.instances}

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise NetlistError(f"module {self.name} has no instance {name}")

    def pin_nets(self, name):
        """{pin: net} of one instance."""
        return dict(self.instance(name).pins)

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise NetlistError(f"module {self.name} has no port {name}")


def _bits(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _constant_bits(text):
    """The bits of a sized constant, most significant first, as 1'b0, 1'b1, 1'bx or 1'bz."""
    found = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ?_]+)", text)
    if not found or not found.group(1):
        return None
    width = int(found.group(1))
    base = found.group(2).lower()
    digits = found.group(3).replace("_", "").lower().replace("?", "z")
    if base == "d":
        if not digits.isdigit():
            return None
        bits = bin(int(digits))[2:]
    else:
        size = BASES[base]
        bits = ""
        for digit in digits:
            if digit in "xz":
                bits += digit * size
            else:
                value = int(digit, 16)
                if value >= 1 << size:
                    return None
                bits += format(value, f"0{size}b")
    bits = bits[-width:].rjust(width, "x" if bits[:1] == "x" else "z" if bits[:1] == "z" else "0")
    return [f"1'b{bit}" for bit in bits]


# Tokens and statements

def _tokens(text, path):
    tokens = []
    line = 1
    at = 0
    while at < len(text):
        found = TOKEN.match(text, at)
        if not found:
            raise NetlistError(f"{path} line {line}: cannot read {text[at:at + 30].splitlines()[0]!r}")
        kind = found.lastgroup
        value = found.group()
        if kind == "comment" and value.startswith("/*") and not value.endswith("*/"):
            raise NetlistError(f"{path} line {line}: comment is never closed")
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        at = found.end()
    return tokens


def _statements(tokens, path):
    """Token lists split at semicolons, with endmodule standing alone."""
    statements = []
    current = []
    for token in tokens:
        if token[0] == "name" and token[1] == "endmodule" and not current:
            statements.append([token])
            continue
        if token[1] == ";" and token[0] == "symbol":
            if not current:
                raise NetlistError(f"{path} line {token[2]}: empty statement")
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"{path} line {current[0][2]}: statement has no closing ';'")
    return statements


class _Cursor:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.at = 0
        self.line = tokens[0][2]

    def fail(self, message):
        line = self.tokens[min(self.at, len(self.tokens) - 1)][2]
        raise NetlistError(f"{self.path} line {line}: {message}")

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.at >= len(self.tokens):
            self.fail(f"statement ends where {value or kind} was expected")
        token = self.tokens[self.at]
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}, found {token[1]!r}")
        self.at += 1
        return token[1]

    def done(self):
        if self.at < len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.at][1]!r}")

    def range(self):
        """[msb:lsb] when one follows, else (None, None)."""
        if self.peek() != "[":
            return None, None
        self.take(value="[")
        msb = int(self.take("number"))
        self.take(value=":")
        lsb = int(self.take("number"))
        self.take(value="]")
        return msb, lsb

    def names(self):
        found = [self.take("name")]
        while self.peek() == ",":
            self.take(value=",")
            found.append(self.take("name"))
        return found


# Module reader

class _Reader:
    def __init__(self, path):
        self.path = path

    def declare(self, module, cursor, name, msb, lsb):
        if name in KEYWORDS:
            cursor.fail(f"{name} is a keyword, not a net name")
        if name in module.wires and module.wires[name] != (msb, lsb):
            cursor.fail(f"{name} is declared again with another range")
        module.wires[name] = (msb, lsb)

    def expression(self, module, cursor):
        """Bits of a connection or assign side, most significant first."""
        if cursor.peek() == "{":
            cursor.take(value="{")
            bits = self.expression(module, cursor)
            while cursor.peek() == ",":
                cursor.take(value=",")
                bits += self.expression(module, cursor)
            cursor.take(value="}")
            return bits
        kind = cursor.tokens[cursor.at][0] if cursor.at < len(cursor.tokens) else None
        if kind == "constant":
            text = cursor.take("constant")
            bits = _constant_bits(text)
            if bits is None:
                cursor.fail(f"cannot read constant {text!r}")
            return bits
        if kind != "name":
            cursor.fail(f"expected a net, found {cursor.peek()!r}")
        name = cursor.take("name")
        if name not in module.wires:
            cursor.fail(f"net {name} is not declared")
        msb, lsb = module.wires[name]
        if cursor.peek() != "[":
            return _bits(name, msb, lsb)
        if msb is None:
            cursor.fail(f"net {name} is a scalar and has no bit {cursor.tokens[cursor.at + 1][1]}")
        cursor.take(value="[")
        first = int(cursor.take("number"))
        last = first
        if cursor.peek() == ":":
            cursor.take(value=":")
            last = int(cursor.take("number"))
        cursor.take(value="]")
        declared = set(range(min(msb, lsb), max(msb, lsb) + 1))
        for index in (first, last):
            if index not in declared:
                cursor.fail(f"bit {index} is outside {name}[{msb}:{lsb}]")
        step = -1 if first >= last else 1
        if (first - last) * (msb - lsb) < 0:
            cursor.fail(f"part select {name}[{first}:{last}] runs against [{msb}:{lsb}]")
        return [f"{name}[{index}]" for index in range(first, last + step, step)]

    def instance(self, module, cursor):
        cell = cursor.take("name")
        name = cursor.take("name")
        pins = {}
        pin_lines = {}
        cursor.take(value="(")
        while cursor.peek() != ")":
            if cursor.peek() != ".":
                cursor.fail(f"instance {name} connects by position, not by name")
            cursor.take(value=".")
            pin_line = cursor.tokens[cursor.at][2]
            pin = cursor.take("name")
            if pin in pins:
                cursor.fail(f"instance {name} connects pin {pin} twice")
            cursor.take(value="(")
            bits = None if cursor.peek() == ")" else self.expression(module, cursor)
            cursor.take(value=")")
            if bits is not None and len(bits) != 1:
                cursor.fail(f"pin {pin} of instance {name} connects {len(bits)} bits, and cell pins are single bits")
            pins[pin] = bits[0] if bits else None
            pin_lines[pin] = pin_line
            if cursor.peek() == ",":
                cursor.take(value=",")
                if cursor.peek() == ")":
                    cursor.fail("connection list ends with ','")
            elif cursor.peek() != ")":
                cursor.fail(f"expected ',' or ')' after pin {pin} of instance {name}, found {cursor.peek()!r}")
        cursor.take(value=")")
        cursor.done()
        if name in {instance.name for instance in module.instances}:
            cursor.fail(f"instance name {name} is used twice")
        module.instances.append(Instance(name, cell, pins, cursor.line, pin_lines))

    def assign(self, module, cursor):
        cursor.take(value="assign")
        targets = self.expression(module, cursor)
        cursor.take(value="=")
        sources = self.expression(module, cursor)
        cursor.done()
        if len(targets) != len(sources):
            cursor.fail(f"assign of {len(sources)} bits to {len(targets)} bits")
        for target, source in zip(targets, sources):
            if target.startswith("1'b"):
                cursor.fail("assign to a constant")
            module.assigns.append(Assign(target, source, cursor.line))

    def header(self, cursor):
        cursor.take(value="module")
        name = cursor.take("name")
        names = []
        if cursor.peek() == "(":
            cursor.take(value="(")
            if cursor.peek() != ")":
                if cursor.peek() in DIRECTIONS:
                    cursor.fail("port declarations in the module header are not supported")
                names = cursor.names()
            cursor.take(value=")")
        cursor.done()
        if len(set(names)) != len(names):
            cursor.fail(f"module {name} lists a port twice")
        return Module(name), names

    def modules(self, statements):
        found = {}
        module = None
        order = []
        directions = {}
        for tokens in statements:
            cursor = _Cursor(tokens, self.path)
            first = tokens[0][1]
            if module is None:
                if first != "module":
                    cursor.fail(f"expected module, found {first!r}")
                module, order = self.header(cursor)
                directions = {}
                continue
            if first == "endmodule":
                missing = [port for port in order if port not in directions]
                if missing:
                    cursor.fail(f"port {', '.join(missing)} of module {module.name} has no direction")
                module.ports = [
                    Port(port, directions[port], len(_bits(port, *module.wires[port])), *module.wires[port])
                    for port in order
                ]
                if module.name in found:
                    cursor.fail(f"module {module.name} is defined twice")
                found[module.name] = module
                module = None
                continue
            if first in DIRECTIONS:
                cursor.take()
                msb, lsb = cursor.range()
                for name in cursor.names():
                    if name not in order:
                        cursor.fail(f"{name} is declared {first} but is not in the port list of {module.name}")
                    if name in directions:
                        cursor.fail(f"port {name} is declared {directions[name]} and again {first}")
                    directions[name] = first
                    self.declare(module, cursor, name, msb, lsb)
                cursor.done()
            elif first == "wire":
                cursor.take()
                msb, lsb = cursor.range()
                for name in cursor.names():
                    self.declare(module, cursor, name, msb, lsb)
                cursor.done()
            elif first == "assign":
                self.assign(module, cursor)
            elif tokens[0][0] == "name" and first not in KEYWORDS | UNSUPPORTED:
                self.instance(module, cursor)
            else:
                cursor.fail(f"cannot read a statement that starts with {first!r}")
        if module is not None:
            raise NetlistError(f"{self.path}: module {module.name} has no endmodule")
        return found


def read_netlist(path, top):
    """The module top of a structural netlist written by Yosys (write_verilog -noattr -noexpr)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}") from None
    modules = _Reader(path).modules(_statements(_tokens(text, path), path))
    if top not in modules:
        raise NetlistError(f"netlist {path} has no module {top} (it has {', '.join(sorted(modules)) or 'none'})")
    return modules[top]
