# Boolean cell functions and side states

import re
from dataclasses import dataclass

from ugrafit.errors import ConfigError

BINARY_OPERATORS = {"|": "or", "^": "xor", "&": "and"}
LIBERTY_OPERATORS = {"or": " + ", "xor": " ^ ", "and": " * "}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()=]))")


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Not:
    operand: "Expr"


@dataclass(frozen=True)
class Op:
    kind: str
    operands: tuple


Expr = Var | Not | Op


@dataclass(frozen=True)
class SideState:
    levels: tuple[tuple[str, int], ...]
    sense: str


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    states: tuple[SideState, ...]

    @property
    def timing_sense(self) -> str:
        senses = {state.sense for state in self.states}
        if len(senses) == 1:
            return senses.pop()
        return "non_unate"


def tokenize(text):
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = TOKEN.match(stripped, position)
        if not match:
            raise ConfigError(f"function {text!r}: unexpected character {stripped[position:].lstrip()[:1]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, text):
        self.tokens = tokens
        self.text = text
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        if token is None:
            raise ConfigError(f"function {self.text!r}: ends too early")
        self.position += 1
        return token

    # Parse one precedence level, loosest first
    def binary(self, level):
        operators = list(BINARY_OPERATORS)
        if level == len(operators):
            return self.unary()
        symbol = operators[level]
        operands = [self.binary(level + 1)]
        while self.peek() == symbol:
            self.take()
            operands.append(self.binary(level + 1))
        if len(operands) == 1:
            return operands[0]
        return combine(BINARY_OPERATORS[symbol], operands)

    def unary(self):
        token = self.take()
        if token == "!":
            return Not(self.unary())
        if token == "(":
            inner = self.binary(0)
            if self.take() != ")":
                raise ConfigError(f"function {self.text!r}: missing ')'")
            return inner
        if NAME.fullmatch(token):
            return Var(token)
        raise ConfigError(f"function {self.text!r}: unexpected {token!r}")


def combine(kind, operands):
    flat = []
    for operand in operands:
        if isinstance(operand, Op) and operand.kind == kind:
            flat.extend(operand.operands)
        else:
            flat.append(operand)
    return Op(kind, tuple(flat))


def parse_function(text) -> tuple[str, Expr]:
    if not isinstance(text, str) or not text.strip():
        raise ConfigError(f"function {text!r}: empty")
    tokens = tokenize(text)
    if len(tokens) < 3 or tokens[1] != "=" or not NAME.fullmatch(tokens[0]):
        raise ConfigError(f"function {text!r}: expected 'OUTPUT = expression'")
    if "=" in tokens[2:]:
        raise ConfigError(f"function {text!r}: more than one '='")

    output = tokens[0]
    parser = Parser(tokens[2:], text)
    expr = parser.binary(0)
    if parser.peek() is not None:
        raise ConfigError(f"function {text!r}: unexpected {parser.peek()!r}")
    if output in inputs_of(expr):
        raise ConfigError(f"function {text!r}: output {output} is also an input")
    return output, expr


def inputs_of(expr) -> list[str]:
    names = set()
    stack = [expr]
    while stack:
        node = stack.pop()
        if isinstance(node, Var):
            names.add(node.name)
        elif isinstance(node, Not):
            stack.append(node.operand)
        else:
            stack.extend(node.operands)
    return sorted(names)


def value_of(expr, values):
    if isinstance(expr, Var):
        return values[expr.name]
    if isinstance(expr, Not):
        return 1 - value_of(expr.operand, values)
    results = [value_of(operand, values) for operand in expr.operands]
    if expr.kind == "and":
        return int(all(results))
    if expr.kind == "or":
        return int(any(results))
    return sum(results) % 2


def evaluate(expr, values: dict[str, int]) -> int:
    pins = inputs_of(expr)
    missing = [pin for pin in pins if pin not in values]
    if missing:
        raise ConfigError(f"no level given for input {', '.join(missing)}")
    extra = sorted(set(values) - set(pins))
    if extra:
        raise ConfigError(f"level given for {', '.join(extra)}, which is not an input")
    for pin, level in values.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise ConfigError(f"input {pin}: level {level!r} is not 0 or 1")
    return value_of(expr, values)


def arcs(function_text) -> list[Arc]:
    output, expr = parse_function(function_text)
    pins = inputs_of(expr)
    result = []
    for pin in pins:
        others = [other for other in pins if other != pin]
        states = []

        # Count in binary over the side inputs, first name most significant
        for count in range(2 ** len(others)):
            levels = tuple(
                (other, (count >> (len(others) - 1 - index)) & 1) for index, other in enumerate(others)
            )
            values = dict(levels)
            low = value_of(expr, {**values, pin: 0})
            high = value_of(expr, {**values, pin: 1})
            if low != high:
                sense = "positive_unate" if high > low else "negative_unate"
                states.append(SideState(levels, sense))

        if not states:
            raise ConfigError(f"function {function_text!r}: input {pin} never reaches {output}")
        result.append(Arc(pin, output, tuple(states)))
    return result


def liberty_function(expr) -> str:
    if isinstance(expr, Var):
        return expr.name
    if isinstance(expr, Not):
        return f"(!{liberty_function(expr.operand)})"
    return "(" + LIBERTY_OPERATORS[expr.kind].join(liberty_function(operand) for operand in expr.operands) + ")"


def checked_levels(levels):
    if not levels:
        raise ConfigError("side state has no levels")
    for pin, level in levels:
        if isinstance(level, bool) or level not in (0, 1):
            raise ConfigError(f"side input {pin}: level {level!r} is not 0 or 1")
    return levels


def when_text(levels) -> str:
    terms = [pin if level else f"!{pin}" for pin, level in checked_levels(levels)]
    return "(" + " * ".join(terms) + ")"


def sdf_cond_text(levels) -> str:
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in checked_levels(levels))
