# ------------------------------------------------------------------
# spicemodel.py    kit capacitor models evaluated by hand
# ------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass

import sympy

from tallysar.sizing.search import SizingError

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

NUMBER_PATTERN = re.compile(r"(?P<mantissa>\d+\.?\d*|\.\d+)(?:e(?P<exponent>[+-]?\d+))?"
                            r"(?P<scale>meg|[tgkmunpf])?(?![a-z0-9_.])", re.IGNORECASE)
NAME_PATTERN   = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)
SIGNED_NUMBER  = re.compile(r"[+-]?" + NUMBER_PATTERN.pattern, re.IGNORECASE)
WORD_PATTERN   = re.compile(r"\S+")

FUNCTIONS = {
    "sqrt":  (1, sympy.sqrt),
    "exp":   (1, sympy.exp),
    "log":   (1, sympy.log),
    "ln":    (1, sympy.log),
    "log10": (1, lambda x: sympy.log(x, 10)),
    "abs":   (1, sympy.Abs),
    "min":   (2, sympy.Min),
    "max":   (2, sympy.Max),
    "pow":   (2, lambda x, y: x ** y),
}
RANDOM_FUNCTIONS = ("agauss", "gauss")

DEFAULT_SWITCHES = {"mc_mm_switch": 1.0}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    defaults: dict[str, str]
    parameters: dict[str, str]
    elements: tuple[tuple[str, tuple[str, ...], str], ...]


@dataclass(frozen=True)
class HandCapacitance:
    nominal_f: float
    sigma_device_f: float
    sigma_use_f: float


class _ExpressionError(Exception):
    """Fault in one expression, named by its caller."""


# ------------------------------------------------------------------
# Statements and values
# ------------------------------------------------------------------
def _strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$(?:\s|$)", line, maxsplit=1)[0]


def _statements(text: str, source: str) -> list[list[tuple[int, str]]]:
    """Logical statements, each a list of (line number, fragment).

    Comment and blank lines inside a statement do not end it, because the
    kit puts both between the continuation lines of one .param.
    """
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise SizingError(f"{source}:{number}: continuation line with no statement before it")
            statements[-1].append((number, line[1:]))
        else:
            statements.append([(number, line)])
    return statements


def _number_text(token: str) -> str | None:
    """Plain float text of a SPICE number, or None if the token is not one."""
    match = SIGNED_NUMBER.fullmatch(token)
    if match is None:
        return None
    exponent = int(match["exponent"] or 0) + SCALE.get((match["scale"] or "").lower(), 0)
    sign = "-" if token.startswith("-") else ""
    return repr(float(f"{sign}{match['mantissa']}e{exponent}"))


def _closing(text: str, start: int) -> int:
    """Index just past the quoted or braced value opening at start."""
    opening = text[start]
    if opening == "'":
        end = text.find("'", start + 1)
        return -1 if end < 0 else end + 1
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    return -1


def _value(text: str, start: int) -> tuple[str, int] | None:
    """Expression text of the value at start and the index past it."""
    if start >= len(text):
        return None
    if text[start] in "'{":
        end = _closing(text, start)
        if end < 0:
            return None
        inner = text[start + 1:end - 1].strip()
        return (inner, end) if inner else None
    match = WORD_PATTERN.match(text, start)
    number = _number_text(match.group())
    return None if number is None else (number, match.end())


ASSIGNMENT_HEAD = re.compile(r"\s*(" + NAME_PATTERN.pattern + r")\s*=\s*", re.IGNORECASE)


def _assignments(fragments: list[tuple[int, str]], source: str) -> list[tuple[str, str]]:
    """Name and expression text of every assignment in the fragments."""
    pairs = []
    for number, fragment in fragments:
        position = 0
        while fragment[position:].strip():
            head = ASSIGNMENT_HEAD.match(fragment, position)
            value = None if head is None else _value(fragment, head.end())
            if value is None:
                raise SizingError(f"{source}:{number}: cannot read assignment in '{fragment.strip()}'")
            pairs.append((head.group(1).lower(), value[0]))
            position = value[1]
            if position < len(fragment) and not fragment[position].isspace():
                raise SizingError(f"{source}:{number}: cannot read assignment in '{fragment.strip()}'")
    return pairs


def _directive(fragments: list[tuple[int, str]]) -> str:
    return fragments[0][1].split(None, 1)[0].lower()


def _after_directive(fragments: list[tuple[int, str]]) -> list[tuple[int, str]]:
    number, first = fragments[0]
    rest = first.split(None, 1)
    return [(number, rest[1] if len(rest) > 1 else "")] + fragments[1:]


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------
def read_parameters(text: str, source: str) -> dict[str, str]:
    """Every top-level .param assignment, lower-case name to expression text."""
    parameters = {}
    depth = 0
    for fragments in _statements(text, source):
        directive = _directive(fragments)
        if directive == ".subckt":
            depth += 1
        elif directive == ".ends":
            depth -= 1
        elif directive == ".param" and depth == 0:
            parameters.update(_assignments(_after_directive(fragments), source))
    return parameters


def _header(fragments: list[tuple[int, str]], source: str) -> tuple[str, tuple[str, ...], dict[str, str]]:
    names = []
    defaults = []
    for number, fragment in _after_directive(fragments):
        words = fragment.split()
        while words and not defaults:
            if "=" in words[0] or (len(words) > 1 and words[1].startswith("=")):
                break
            word = words.pop(0).lower()
            if word != "params:":
                names.append(word)
        if words:
            defaults.append((number, " ".join(words)))
    if not names:
        raise SizingError(f"{source}:{fragments[0][0]}: .subckt without a name")
    return names[0], tuple(names[1:]), dict(_assignments(defaults, source))


ELEMENT_KEY = re.compile(r"([rc])\s*=\s*", re.IGNORECASE)


def _element(fragments: list[tuple[int, str]], source: str) -> tuple[str, tuple[str, ...], str]:
    number = fragments[0][0]
    line = " ".join(fragment for _, fragment in fragments)
    words = line.split(None, 3)
    if len(words) < 4:
        raise SizingError(f"{source}:{number}: cannot read element '{line}'")
    name, first, second, rest = words
    key = ELEMENT_KEY.match(rest)
    if key is not None:
        if key.group(1).lower() != name[0].lower():
            raise SizingError(f"{source}:{number}: element {name} has value key {key.group(1)}")
        rest = rest[key.end():]
    if rest[:1] in ("'", "{"):
        value = _value(rest, 0)
    else:
        token = rest.split(None, 1)[0]
        number_text = _number_text(token)
        value = (number_text or token, 0) if number_text or NAME_PATTERN.fullmatch(token) else None
    if value is None:
        raise SizingError(f"{source}:{number}: cannot read value of element '{line}'")
    return name.lower(), (first.lower(), second.lower()), value[0]


def read_subcircuit(text: str, name: str, source: str) -> Subcircuit:
    """The named .subckt block with its parameters and R and C elements."""
    wanted = name.lower()
    found = None
    parameters = {}
    elements = []
    depth = 0
    for fragments in _statements(text, source):
        directive = _directive(fragments)
        if directive == ".subckt":
            depth += 1
            if found is None and depth == 1:
                header = _header(fragments, source)
                if header[0] == wanted:
                    found = header
            continue
        if directive == ".ends":
            depth -= 1
            if found is not None and depth == 0:
                return Subcircuit(found[0], found[1], found[2], parameters, tuple(elements))
            continue
        if found is None or depth != 1:
            continue
        if directive == ".param":
            parameters.update(_assignments(_after_directive(fragments), source))
        elif directive[0] in "rc":
            elements.append(_element(fragments, source))

    if found is None:
        raise SizingError(f"{source}: no subcircuit {name}")
    raise SizingError(f"{source}: subcircuit {name} has no .ends")


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------
TOKEN_PATTERN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpf])?)"
                           r"(?![a-z0-9_.])|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>\*\*|[-+*/^(),]))",
                           re.IGNORECASE)


def _tokens(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    while text[position:].strip():
        match = TOKEN_PATTERN.match(text, position)
        if match is None:
            raise _ExpressionError(f"cannot read '{text[position:].strip()}' in '{text}'")
        kind = match.lastgroup
        token = match.group(kind)
        tokens.append((kind, _number_text(token) if kind == "number" else token.lower()))
        position = match.end()
    return tokens


class _Parser:
    """Recursive descent over one expression, giving a sympy value."""

    def __init__(self, text, resolve, draw):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0
        self.resolve = resolve
        self.draw = draw

    def parse(self):
        if not self.tokens:
            raise _ExpressionError("empty expression")
        value = self.additive()
        if self.index != len(self.tokens):
            raise _ExpressionError(f"unexpected '{self.tokens[self.index][1]}' in '{self.text}'")
        return value

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise _ExpressionError(f"'{self.text}' ends early")
        kind, token = self.tokens[self.index]
        if expected is not None and (kind != "operator" or token != expected):
            raise _ExpressionError(f"expected '{expected}', found '{token}' in '{self.text}'")
        self.index += 1
        return kind, token

    def additive(self):
        value = self.multiplicative()
        while self.peek() in ("+", "-"):
            _, operator = self.take()
            right = self.multiplicative()
            value = value + right if operator == "+" else value - right
        return value

    def multiplicative(self):
        value = self.unary()
        while self.peek() in ("*", "/"):
            _, operator = self.take()
            right = self.unary()
            value = value * right if operator == "*" else value / right
        return value

    def unary(self):
        if self.peek() in ("+", "-"):
            _, operator = self.take()
            value = self.unary()
            return -value if operator == "-" else value
        return self.power()

    def power(self):
        base = self.primary()
        if self.peek() in ("^", "**"):
            self.take()
            return base ** self.unary()
        return base

    def arguments(self):
        self.take("(")
        values = [self.additive()]
        while self.peek() == ",":
            self.take(",")
            values.append(self.additive())
        self.take(")")
        return values

    def primary(self):
        kind, token = self.take()
        if kind == "number":
            return sympy.Float(float(token))
        if kind == "operator":
            if token != "(":
                raise _ExpressionError(f"unexpected '{token}' in '{self.text}'")
            value = self.additive()
            self.take(")")
            return value
        if self.peek() != "(":
            return self.resolve(token)
        arguments = self.arguments()
        if token in RANDOM_FUNCTIONS:
            if len(arguments) != 3:
                raise _ExpressionError(f"{token} takes 3 arguments in '{self.text}'")
            return self.draw(token, *arguments)
        if token not in FUNCTIONS:
            raise _ExpressionError(f"unsupported function {token} in '{self.text}'")
        count, function = FUNCTIONS[token]
        if len(arguments) != count:
            raise _ExpressionError(f"{token} takes {count} arguments in '{self.text}'")
        return function(*arguments)


def _finite(value) -> float | None:
    try:
        number = float(value)
    except (TypeError, ValueError):
        return None
    return number if math.isfinite(number) else None


class _Evaluator:
    """Parameter expansion for one instance of a subcircuit.

    With per_use set, a parameter whose value holds a random call is
    expanded again at each reference, so every use draws anew.
    """

    def __init__(self, subcircuit, scope, instance, switches, per_use):
        self.local = {**subcircuit.defaults, **subcircuit.parameters}
        self.instance = {key.lower(): value for key, value in (instance or {}).items()}
        self.switches = {key.lower(): value for key, value in switches.items()}
        self.scope = {key.lower(): value for key, value in scope.items()}
        self.per_use = per_use
        self.subcircuit = subcircuit.name
        self.draws = []
        self.memo = {}
        self.active = []

    def zero(self, value):
        return value.xreplace({symbol: 0 for symbol in self.draws})

    def draw(self, kind, nominal, variation, sigma):
        symbol = sympy.Symbol(f"g{len(self.draws)}")
        self.draws.append(symbol)
        deviation = variation / sigma if kind == "agauss" else nominal * variation / sigma
        return nominal + deviation * symbol

    def lookup(self, name, level):
        if level == "local":
            if name in self.instance:
                return "instance", self.instance[name]
            if name in self.local:
                return "local", self.local[name]
        if name in self.switches:
            return "switch", self.switches[name]
        if name in self.scope:
            return "scope", self.scope[name]
        return None, None

    def resolver(self, level, context):
        def resolve(name):
            where, value = self.lookup(name, level)
            if where is None:
                raise SizingError(f"{self.subcircuit}: parameter {name} used in {context} is not defined")
            if where in ("instance", "switch"):
                return sympy.Float(float(value))
            return self.parameter(name, where, value)
        return resolve

    def parameter(self, name, level, text):
        key = (level, name)
        if key in self.memo:
            return self.memo[key]
        if key in self.active:
            raise SizingError(f"{self.subcircuit}: parameter {name} refers to itself")
        self.active.append(key)
        try:
            value = self.expression(text, "local" if level == "local" else "scope", f"parameter {name}")
        finally:
            self.active.pop()
        if not (self.per_use and value.free_symbols):
            self.memo[key] = value
        return value

    def expression(self, text, level, context):
        try:
            value = _Parser(text, self.resolver(level, context), self.draw).parse()
        except _ExpressionError as error:
            raise SizingError(f"{self.subcircuit}: {context}: {error}") from None
        except (ZeroDivisionError, OverflowError):
            value = sympy.nan
        if _finite(self.zero(value)) is None:
            raise SizingError(f"{self.subcircuit}: {context} = '{text}' is not a finite number")
        return value


# ------------------------------------------------------------------
# Capacitance between two terminals
# ------------------------------------------------------------------
def _islands(subcircuit: Subcircuit) -> dict[str, str]:
    """Net to island root, with nets joined by R elements."""
    parent = {port: port for port in subcircuit.ports}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for name, nodes, _ in subcircuit.elements:
        first, second = root(nodes[0]), root(nodes[1])
        if name.startswith("r"):
            parent[first] = second
    return {net: root(net) for net in list(parent)}


def _total(subcircuit, scope, instance, switches, terminals, per_use):
    evaluator = _Evaluator(subcircuit, scope, instance, switches, per_use)
    islands = _islands(subcircuit)
    ends = {islands[terminals[0]], islands[terminals[1]]}
    total = sympy.Float(0)
    for name, nodes, text in subcircuit.elements:
        if name.startswith("c") and {islands[nodes[0]], islands[nodes[1]]} == ends:
            total += evaluator.expression(text, "local", f"element {name}")

    nominal = _finite(evaluator.zero(total))
    slopes = [evaluator.zero(sympy.diff(total, symbol)) for symbol in evaluator.draws]
    sigma = _finite(sympy.sqrt(sum(slope ** 2 for slope in slopes)))
    if nominal is None or sigma is None:
        raise SizingError(f"{subcircuit.name}: capacitance between {terminals[0]} and {terminals[1]} "
                          "is not a finite number")
    return nominal, sigma


def hand_capacitance(subcircuit: Subcircuit, scope: dict[str, str], instance: dict[str, float] | None = None,
                     terminals: tuple[str, str] = ("c0", "c1"),
                     switches: dict[str, float] | None = None) -> HandCapacitance:
    """Capacitance and first-order mismatch sigma of a capacitor subcircuit.

    Names resolve from the instance, then the subcircuit's own parameters
    and header defaults, then the switches, then the kit scope.
    """
    terminals = (terminals[0].lower(), terminals[1].lower())
    islands = _islands(subcircuit)
    for terminal in terminals:
        if terminal not in islands:
            raise SizingError(f"{subcircuit.name}: no terminal {terminal}")
    if islands[terminals[0]] == islands[terminals[1]]:
        raise SizingError(f"{subcircuit.name}: terminals {terminals[0]} and {terminals[1]} "
                          "are joined by resistors")
    if not any(name.startswith("c") and {islands[nodes[0]], islands[nodes[1]]}
               == {islands[terminals[0]], islands[terminals[1]]} for name, nodes, _ in subcircuit.elements):
        raise SizingError(f"{subcircuit.name}: no capacitor between {terminals[0]} and {terminals[1]}")

    switches = DEFAULT_SWITCHES if switches is None else switches
    nominal, sigma_device = _total(subcircuit, scope, instance, switches, terminals, per_use=False)
    _, sigma_use = _total(subcircuit, scope, instance, switches, terminals, per_use=True)
    return HandCapacitance(nominal, sigma_device, sigma_use)
