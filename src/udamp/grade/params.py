"""Parameter values as ngspice computes them, before anything runs.

ngspice parses a value's expression only when it builds the deck, and a deck it cannot build gives
a hand-in no figure at all: a circular or self-referencing .param stops it ("circular parameter
dependency"), and a division by zero or a square root of a negative number leaves an `inf` or `nan`
on a device line. So every expression is parsed here (numbers, params, + - * / ^ ( ) and the math
functions) and evaluated in the scope ngspice uses, as measured with ngspice 45:
- the .param lines of one scope are one set of definitions: order does not matter (a forward
  reference is fine), a name defined twice takes its last definition, a name that reaches itself
  through its own definitions is circular;
- a subckt's scope is its parameter defaults, then its own .param lines (which override them), then
  what the instance gives (which overrides both);
- a name a subckt does not define is looked up in the scope of the instance that placed it, and so
  on up to the top level (dynamic scope, not the file's nesting);
- an instance's values are computed in the scope of the subckt that holds the instance.
Each x^y is |x|^y in ngspice (it takes the magnitude of a negative base), pow(x, y) is the C
function, and log is the natural logarithm; those rules are kept here.

The walk over the flattened cell runs only after topology has bounded it (kit devices, subckt
instances and depth counted without flattening), so it visits at most that many instances."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from ..layout_checks import spice_number
from .syntax import IDENT, NUMBER, Instance, Netlist, Params, Rejected, Subckt, quote
from .topology import walk

PLAIN_NUMBER = re.compile(r"[+-]?" + NUMBER)
EXPR_TOKEN = re.compile(rf"\s*(?:(?P<num>{NUMBER})(?![a-z0-9_])|(?P<name>[a-z_][a-z0-9_]*)|(?P<op>[-+*/^(),]))")
MAX_NESTING = 20    # parentheses in one expression


class _ConstantError(ValueError):
    """An expression whose value is not a finite number (division by zero, a root of a negative)."""


def _finite(x: float) -> float:
    if not math.isfinite(x):
        raise _ConstantError("the result is not a finite number (an overflow)")
    return x


def _div(a: float, b: float) -> float:
    if b == 0:
        raise _ConstantError("division by zero")
    return a / b


def _caret(a: float, b: float) -> float:
    """ngspice's x^y: the magnitude of x to the power y ((-2)^3 is 8 there)."""
    if a == 0 and b < 0:
        raise _ConstantError("0 to a negative power (a division by zero)")
    return abs(a) ** b


def _pow(a: float, b: float) -> float:
    if a == 0 and b < 0:
        raise _ConstantError("0 to a negative power (a division by zero)")
    if a < 0 and b != int(b):
        raise _ConstantError("pow of a negative number to a non-integer power")
    return math.pow(a, b)


def _domain(fn, test, what: str):
    def checked(x: float) -> float:
        if not test(x):
            raise _ConstantError(what)
        return fn(x)
    return checked


_LOG = "logarithm of zero or a negative number"
# name -> (argument count, function); ngspice accepts other argument counts and computes nonsense
# (min(3, 1, 2) is 2, pow(2) is 1), so a call with another count is refused
FUNCTIONS = {
    "abs": (1, abs), "sqrt": (1, _domain(math.sqrt, lambda x: x >= 0, "square root of a negative number")),
    "exp": (1, math.exp), "ln": (1, _domain(math.log, lambda x: x > 0, _LOG)),
    "log": (1, _domain(math.log, lambda x: x > 0, _LOG)),
    "log10": (1, _domain(math.log10, lambda x: x > 0, _LOG)),
    "floor": (1, lambda x: float(math.floor(x))), "ceil": (1, lambda x: float(math.ceil(x))),
    "min": (2, min), "max": (2, max), "pow": (2, _pow),
}
OPERATORS = {"+": lambda a, b: a + b, "-": lambda a, b: a - b, "*": lambda a, b: a * b, "/": _div, "^": _caret}


def _expr_fail(where: str, what: str):
    raise ValueError(f"{where}: {what}; an expression holds numbers (2u, 1meg), params in scope, "
                     f"+ - * / ^ ( ) and {' '.join(f'{n}()' for n in sorted(FUNCTIONS))}")


def lex(text: str, where: str) -> list[tuple[str, str]]:
    toks, pos, end = [], 0, len(text.rstrip())
    while pos < end:
        m = EXPR_TOKEN.match(text, pos)
        if not m:
            _expr_fail(where, f"{quote(text[pos:pos + 40].strip())} is not a number, name or operator")
        toks.append((m.lastgroup, m.group(m.lastgroup)))
        pos = m.end()
    return toks


# ---- parsing: tokens to a tree ------------------------------------------------------------------
# Nodes: ("num", x), ("name", n), ("neg", count, node), ("chain", first, ((op, node), ...)) for a run
# of one precedence level, ("call", fn, (args...)). Runs and signs are flat, so a long sum of terms
# is no deep tree: the depth of a tree follows the parentheses (at most MAX_NESTING).

class _Parser:
    """ngspice's precedence, measured: ^ binds tighter than a sign (-2^2 is -4) and runs left to
    right (2^3^2 is 64); * and / above + and -. One `-` may follow ^ (2^-1 is 0.5); ngspice reads
    2^+1 as an error and 2^--1 as 0.5, so neither is taken. `scope`, when given, holds the names
    that may be read: the first name outside it is the one a reason names."""

    def __init__(self, toks, where: str, scope):
        self.toks, self.i, self.where, self.scope, self.depth = toks, 0, where, scope, 0

    def parse(self):
        node = self.sum()
        if self.i != len(self.toks):
            self.fail(f"unexpected {self.toks[self.i][1]!r}")
        return node

    def fail(self, what: str):
        _expr_fail(self.where, what)

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "")

    def take(self, *ops: str) -> str | None:
        kind, value = self.peek()
        if kind == "op" and value in ops:
            self.i += 1
            return value
        return None

    def chain(self, ops: tuple[str, ...], first, operand):
        rest = []
        while (op := self.take(*ops)):
            rest.append((op, operand()))
        return ("chain", first, tuple(rest)) if rest else first

    def sum(self):
        return self.chain(("+", "-"), self.product(), self.product)

    def product(self):
        return self.chain(("*", "/"), self.signed(), self.signed)

    def signed(self):
        negative = 0
        while (sign := self.take("+", "-")):
            negative += sign == "-"
        node = self.chain(("^",), self.atom(), self.exponent)
        return ("neg", negative, node) if negative % 2 else node

    def exponent(self):
        if not self.take("-"):
            return self.atom()
        if self.peek()[0] == "op" and self.peek()[1] in "+-":
            self.fail("more than one sign after ^")
        return ("neg", 1, self.atom())

    def atom(self):
        kind, value = self.peek()
        self.i += 1
        if kind == "num":
            return ("num", _number(value))
        if kind == "name" and value in FUNCTIONS and self.take("("):
            return ("call", value, self.group(value))
        if kind == "name":
            if self.scope is not None and value not in self.scope:
                self.fail(f"unknown name {value!r} (params in scope: {_names(self.scope)})")
            return ("name", value)
        if (kind, value) == ("op", "("):
            return self.group(None)[0]
        self.fail(f"unexpected {value!r}" if value else "the expression ends too soon")

    def group(self, fn: str | None) -> tuple:
        """The inside of ( ) after the opening one: an expression, or a function's arguments."""
        self.depth += 1
        if self.depth > MAX_NESTING:
            self.fail(f"parentheses nest deeper than {MAX_NESTING}")
        args = [self.sum()]
        while fn and self.take(","):
            args.append(self.sum())
        if not self.take(")"):
            self.fail("missing )")
        self.depth -= 1
        if fn and len(args) != FUNCTIONS[fn][0]:
            count = FUNCTIONS[fn][0]
            self.fail(f"{fn}() takes {count} argument{'s' if count > 1 else ''}, not {len(args)}")
        return tuple(args)


def _names(scope) -> str:
    """Names in scope for a reason: the first ten, sorted."""
    names = sorted(set(scope))
    return " ".join(names[:10]) + (f" and {len(names) - 10} more" if len(names) > 10 else "") if names else "none"


def _number(text: str) -> float:
    """A SPICE number as ngspice's parameter parser reads it (its `mil` is milli there, as here)."""
    value = spice_number(text.lstrip("+-"))
    return -value if text.startswith("-") else value


def body(value: str) -> str:
    """The expression inside a value: {..} and '..' unwrapped, a bare name or number as it is."""
    return value[1:-1] if value[:1] in "{'" else value


def parse(value: str, where: str, scope=None):
    """The tree of a value (number, name, {..} or '..'); ValueError naming what is wrong. With a
    scope, every name read must be in it."""
    if PLAIN_NUMBER.fullmatch(value):
        return ("num", _number(value))
    if value[:1] not in "{'" and not IDENT.fullmatch(value):
        raise ValueError(f"{where}: a value is a number (2u, 0.5e-6, 1meg), a param in scope or a {{..}} expression")
    return _Parser(lex(body(value), where), where, scope).parse()


@lru_cache(maxsize=1 << 16)     # more values than a file of grading.max_bytes can hold
def tree(value: str):
    """The tree of a value the semantics step has already checked (each step reads it again)."""
    return parse(value, "value")


def names(node) -> set[str]:
    """Every param name a tree reads."""
    kind = node[0]
    if kind == "name":
        return {node[1]}
    if kind == "neg":
        return names(node[2])
    if kind == "chain":
        return names(node[1]).union(*(names(n) for _, n in node[2]))
    if kind == "call":
        return set().union(*(names(a) for a in node[2]))
    return set()


def evaluate(node, lookup) -> float:
    """The value of a tree, `lookup` giving each name's; _ConstantError when it is not finite."""
    kind = node[0]
    try:
        if kind == "num":
            return _finite(node[1])
        if kind == "name":
            return lookup(node[1])
        if kind == "neg":
            return -evaluate(node[2], lookup)
        if kind == "call":
            return _finite(FUNCTIONS[node[1]][1](*(evaluate(a, lookup) for a in node[2])))
        acc = evaluate(node[1], lookup)
        for op, operand in node[2]:
            acc = _finite(OPERATORS[op](acc, evaluate(operand, lookup)))
        return acc
    except OverflowError:
        raise _ConstantError("the result is not a finite number (an overflow)") from None


# ---- circular definitions -------------------------------------------------------------------------

@dataclass
class Definition:
    name: str
    value: str      # as normalised by the semantics step
    line: int
    what: str       # ".param", "subckt parameter", "instance parameter": for reasons

    @property
    def node(self):
        return tree(self.value)


def _definitions(items) -> dict[str, Definition]:
    """One scope's definitions, the last of a name winning, as ngspice takes them."""
    out: dict[str, Definition] = {}
    for what, line, pairs in items:
        for name, value in pairs:
            out[name] = Definition(name, value, line, what)
    return out


def _top_definitions(net: Netlist) -> dict[str, Definition]:
    return _definitions((".param", p.line, p.pairs) for p in net.top if isinstance(p, Params))


def _subckt_definitions(sub: Subckt) -> dict[str, Definition]:
    """Its parameter defaults, then its own .param lines (ngspice lets those override the defaults)."""
    local = ((".param", p.line, p.pairs) for p in sub.body if isinstance(p, Params))
    return _definitions([("subckt parameter", sub.line, sub.params), *local])


def circular(net: Netlist) -> None:
    """Rejected at the first definition that reaches itself through the definitions of its own scope
    (the top level, or one subckt's defaults and .param lines): ngspice stops on it."""
    scopes = [("", _top_definitions(net))]
    scopes += [(f" in subckt {s.name}", _subckt_definitions(s)) for s in net.top if isinstance(s, Subckt)]
    for where, defs in scopes:
        _, cycle = _order(defs, {n: names(d.node) & defs.keys() for n, d in defs.items()})
        if cycle:
            d = defs[cycle[0]]
            path = " -> ".join(cycle if len(cycle) <= 8 else [*cycle[:4], "...", *cycle[-3:]])
            kind = "refers to itself" if len(cycle) == 2 else f"is circular ({path})"
            raise Rejected(d.line, f"{d.what} {d.name}={quote(d.value)}{where} {kind}: ngspice stops on it "
                                   "(\"circular parameter dependency\"); define each name from others")


def _order(defs: dict[str, Definition], deps: dict[str, set[str]]) -> tuple[list[str], list[str] | None]:
    """The names with each after the names it reads, and the first cycle (its first name repeated
    at the end) from the definition on the earliest line, or None."""
    return walk(sorted(defs, key=lambda n: defs[n].line), lambda n: sorted(deps[n]))


# ---- the walk over the flattened cell --------------------------------------------------------------

@dataclass
class _Frame:
    """The values of one instance's scope, and the scope of the instance that placed it."""
    values: dict[str, float]
    caller: _Frame | None

    def lookup(self, name: str) -> float:
        frame = self
        while name not in frame.values:
            frame = frame.caller    # semantics let through only names the top level or a subckt defines
        return frame.values[name]


@dataclass
class _Plan:
    """What the walk needs of one subckt, computed once: its definitions in an order where each
    comes after those of its scope it reads, its instances, and the names its whole subtree reads
    from the scopes above it (the key under which a subtree's count is kept)."""
    defs: dict[str, Definition]
    order: list[tuple[str, Definition, tuple]]      # (name, definition, its tree)
    instances: list[tuple[Instance, list[tuple[Definition, tuple]]]]
    free: tuple[str, ...]


class _Walk:
    """Every value the flattened cell computes, each instance's scope once per distinct key (its
    given values and the values its subtree reads from above), so a subckt placed many times with
    the same values is computed once; topology bounded the number of instances beforehand."""

    def __init__(self, net: Netlist, kit):
        self.net, self.kit = net, kit
        self.plans: dict[str, _Plan] = {}
        self.counts: dict[tuple, int] = {}

    def plan(self, sub: Subckt) -> _Plan:
        if sub.name not in self.plans:
            defs = _subckt_definitions(sub)
            reads = {n: names(d.node) for n, d in defs.items()}
            order, _ = _order(defs, {n: r & defs.keys() for n, r in reads.items()})
            instances = [(i, [(d, d.node) for d in _instance_definitions(i)])
                         for i in sub.body if isinstance(i, Instance)]
            free = set().union(*reads.values(), *(names(node) for _, ds in instances for _, node in ds))
            for inst, _ in instances:
                if inst.target in self.net.subckts:
                    free |= set(self.plan(self.net.subckts[inst.target]).free)
            self.plans[sub.name] = _Plan(defs, [(n, defs[n], defs[n].node) for n in order], instances,
                                         tuple(sorted(free - defs.keys())))
        return self.plans[sub.name]

    def subckt(self, sub: Subckt, given: dict[str, float], caller: _Frame, path: str) -> int:
        plan = self.plan(sub)
        key = (sub.name, tuple(sorted(given.items())), tuple(caller.lookup(n) for n in plan.free))
        if key not in self.counts:
            where = f" (in {path}, subckt {sub.name})" if path else ""
            frame = _Frame(dict(given), caller)
            for name, d, node in plan.order:
                if name not in given:
                    frame.values[name] = _value_of(d, node, frame, where)
            self.counts[key] = sum(self.instance(i, ds, frame, path, where) for i, ds in plan.instances)
        return self.counts[key]

    def instance(self, inst: Instance, defs, frame: _Frame, path: str, where: str) -> int:
        """A kit device's count (its m), or a subckt instance's devices; its values computed in the
        scope that holds it (w={w} reads the caller's w, as ngspice does)."""
        values = {d.name: _value_of(d, node, frame, where) for d, node in defs}
        if inst.target in self.kit.devices:
            return _multiplicity(inst, values.get("m", 1.0), where)
        inner = f"{path}.{inst.name}" if path else inst.name
        return self.subckt(self.net.subckts[inst.target], values, frame, inner)


def _instance_definitions(inst: Instance) -> list[Definition]:
    return [Definition(n, v, inst.line, f"{inst.name} parameter") for n, v in inst.params]


def _value_of(d: Definition, node, frame: _Frame, where: str) -> float:
    try:
        return evaluate(node, frame.lookup)
    except _ConstantError as e:
        raise Rejected(d.line, f"{d.what} {d.name}={quote(d.value)}{where}: {e}: "
                               "ngspice would put an inf or nan into the deck") from None


def _multiplicity(inst: Instance, m: float, where: str) -> int:
    if m < 0.5 or abs(m - round(m)) > 1e-9 * m:
        written = dict(inst.params)["m"]
        raise Rejected(inst.line, f"{inst.name} m={quote(written)} is {m:g}{where}: m is a parallel count, "
                                  "a positive integer (ngspice would scale the device by it)")
    return round(m)


def device_total(net: Netlist, cell: Subckt, kit) -> int:
    """Every parameter value the cell uses, computed per instance as ngspice does (Rejected at the
    first that is not a finite number, or at an m that is not a positive integer); returns the kit
    devices of the flattened cell, each counted m times."""
    top_defs = _top_definitions(net)
    order, _ = _order(top_defs, {n: names(d.node) & top_defs.keys() for n, d in top_defs.items()})
    top = _Frame({}, None)
    for name in order:
        top.values[name] = _value_of(top_defs[name], top_defs[name].node, top, "")
    return _Walk(net, kit).subckt(cell, {}, top, "")
