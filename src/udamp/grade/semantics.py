"""Meaning of a hand-in's statements: the cell has the spec's ports in order; every X instance names
a kit device the benches load or a subckt of the file, with its node count and only the parameters
it declares; no name shadows what the kit, ngspice or a bench defines; every value is a number, a
param in scope or an expression of them. Kit parameters the benches own (mm_ok, trise, ...) stay at
their neutral value and junction geometry comes only from an extraction, since either would change
what the benches measure."""
from __future__ import annotations

import re
from collections import ChainMap
from functools import lru_cache

from .. import sim
from ..layout_checks import spice_number
from ..spec import Spec
from . import kitdevices
from .syntax import IDENT, NUMBER, Instance, Netlist, Params, Rejected, Subckt, quote

PLAIN_NUMBER = re.compile(r"[+-]?" + NUMBER)
EXPR_TOKEN = re.compile(rf"\s*(?:(?P<num>{NUMBER})(?![a-z0-9_])|(?P<name>[a-z_][a-z0-9_]*)|(?P<op>[-+*/^(),]))")
FUNCTIONS = frozenset({"abs", "sqrt", "exp", "ln", "log", "log10", "min", "max", "pow", "floor", "ceil"})
MAX_NESTING = 20    # parentheses in one expression
# Names ngspice's expressions know by themselves
NGSPICE_NAMES = frozenset({"temper", "hertz", "time", "pi", "e", "boltz", "planck", "echarge", "kelvin"})
# Kit parameters that belong to the benches, not to the drawn device: with mm_ok=0 a device draws
# no mismatch in offset_mc, and trise moves a device off the bench's temperature. A hand-in may
# write them only at the value that changes nothing.
PINNED = {"mm_ok": (1.0, "the kit's mismatch switch, on for offset_mc's Monte Carlo"),
          "trise": (0.0, "the device's temperature rise over the bench's temperature"),
          "rfmode": (0.0, "the kit's RF model switch (its own junction geometry)"),
          "pre_layout": (1.0, "the kit's pre-layout switch")}
# Junction geometry the kit computes from w and ng; an extraction writes what the layout drew. In a
# hand-in (a schematic) a tiny `as` or `z1` would shrink the junction capacitances and buy speed.
LAYOUT_PARAMS = frozenset({"as", "ad", "ps", "pd", "z1", "z2", "wmin"})


def cell(net: Netlist, spec: Spec) -> Subckt:
    cells = [s for s in net.top if isinstance(s, Subckt) and s.name == spec.cell]
    ports = " ".join(spec.ports)
    if not cells:
        raise Rejected(0, f"no .subckt {spec.cell}: a hand-in defines .subckt {spec.cell} {ports}")
    cell = cells[0]
    if [p.lower() for p in spec.ports] != cell.ports:
        raise Rejected(cell.line, f".subckt {spec.cell} has ports {quote(' '.join(cell.ports))}: "
                                  f"the spec's ports are {ports}, in this order")
    return cell


@lru_cache(maxsize=1)
def _bench_names(conditions: tuple[str, ...], setup: str) -> frozenset[str]:
    """Names the benches give values: the spec's conditions, the setup's .param and .csparam names
    (tran_points, mc_seed, ...), and the names every bench takes in braces."""
    names = set(conditions)
    for line in setup.splitlines():
        if line.startswith((".param", ".csparam")):
            names.update(kitdevices.PARAM_NAME.findall(line.lower()))
    for bench in sim.BENCH_DIR.glob("*.cir"):
        names |= sim.bench_parameters(bench.stem)
    return frozenset(n.lower() for n in names)


def forbidden(spec: Spec, kit: kitdevices.KitFacts) -> tuple[dict[str, str], dict[str, str]]:
    """Names a .param may not take, and names a subckt's own parameters may not take, each with
    what it would shadow. A .param takes no name the kit's loaded files declare; a subckt's
    parameters are its own, so only the kit's global names are barred there (a helper may take w, l)."""
    point = sim.Point(spec.mc_benches[0] if spec.mc_benches else "lab3", next(iter(spec.corners)), 27.0)
    bench = _bench_names(tuple(spec.conditions), sim.render_setup(spec, point))
    common = {**{n: "an ngspice built-in" for n in NGSPICE_NAMES},
              **{n: "a math function" for n in FUNCTIONS},
              **{n: "a bench name (conditions, setup, bench parameters)" for n in bench}}
    kit_all = {n: "a parameter of the kit's model files" for n in kit.params}
    kit_global = {n: "a parameter of the kit's model files" for n in kit.global_params}
    return {**kit_all, **common}, {**kit_global, **common}


def _check_names(line: int, pairs, forbidden: dict[str, str], what: str) -> None:
    for name, _ in pairs:
        if name in forbidden:
            raise Rejected(line, f"{what} {name} shadows {forbidden[name]}: choose another name")


def _lex(text: str, where: str) -> list[tuple[str, str]]:
    toks, pos, end = [], 0, len(text.rstrip())
    while pos < end:
        m = EXPR_TOKEN.match(text, pos)
        if not m:
            _expr_fail(where, f"{quote(text[pos:pos + 40].strip())} is not a number, name or operator")
        toks.append((m.lastgroup, m.group(m.lastgroup)))
        pos = m.end()
    return toks


def _expr_fail(where: str, what: str):
    raise ValueError(f"{where}: {what}; an expression holds numbers (2u, 1meg), params in scope, "
                     f"+ - * / ^ ( ) and {' '.join(sorted(FUNCTIONS))}")


class _Expr:
    """Recursive descent over + - * / ^ ( ), numbers, params in scope and the math functions."""

    def __init__(self, toks, scope, where: str):
        self.toks, self.i, self.scope, self.where, self.depth = toks, 0, scope, where, 0
        self.expr()
        if self.i != len(self.toks):
            self.fail(f"unexpected {self.toks[self.i][1]!r}")

    def fail(self, what: str):
        _expr_fail(self.where, what)

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else ("end", "")

    def take(self, value: str) -> bool:
        if self.peek() == ("op", value):
            self.i += 1
            return True
        return False

    def expr(self):
        self.term()
        while self.take("+") or self.take("-"):
            self.term()

    def term(self):
        self.factor()
        while self.take("*") or self.take("/"):
            self.factor()

    def factor(self):
        self.unary()
        while self.take("^"):
            self.unary()

    def unary(self):
        while self.take("+") or self.take("-"):
            pass
        kind, value = self.peek()
        self.i += 1
        if kind == "num" or (kind == "name" and value in self.scope):
            return
        if kind == "name" and value in FUNCTIONS and self.take("("):
            return self.group(args=True)
        if kind == "name":
            self.fail(f"unknown name {value!r} (params in scope: {_names(self.scope)})")
        if (kind, value) == ("op", "("):
            return self.group(args=False)
        self.fail(f"unexpected {value!r}" if value else "the expression ends too soon")

    def group(self, args: bool):
        """The inside of ( ) after the opening one: an expression, or a function's arguments."""
        self.depth += 1
        if self.depth > MAX_NESTING:
            self.fail(f"parentheses nest deeper than {MAX_NESTING}")
        self.expr()
        while args and self.take(","):
            self.expr()
        if not self.take(")"):
            self.fail("missing )")
        self.depth -= 1


def _names(scope) -> str:
    """Names in scope for a reason: the first ten, sorted."""
    names = sorted(set(scope))
    return " ".join(names[:10]) + (f" and {len(names) - 10} more" if len(names) > 10 else "") if names else "none"


def _value(line: int, name: str, value: str, scope) -> str:
    """A checked parameter value, normalised: a plain number as written, anything else in braces."""
    if PLAIN_NUMBER.fullmatch(value):
        return value
    where = f"parameter {name}={quote(value)}"
    if value[:1] not in "{'" and not IDENT.fullmatch(value):
        raise Rejected(line, f"{where}: a value is a number (2u, 0.5e-6, 1meg), a param in scope "
                             "or a {..} expression")
    body = value[1:-1] if value[:1] in "{'" else value
    try:
        toks = _lex(body, where)
        _Expr(toks, scope, where)
    except ValueError as e:
        raise Rejected(line, str(e)) from None
    return "{" + " ".join(t for _, t in toks) + "}"


def _instance_params(inst: Instance, declared: frozenset[str], scope) -> list[tuple[str, str]]:
    out = []
    for name, value in inst.params:
        if name not in declared:
            raise Rejected(inst.line, f"instance parameter {name} is not one {inst.target} declares "
                                      f"({' '.join(sorted(declared)) or 'none'})")
        out.append((name, _value(inst.line, name, value, scope)))
    return out


def _pinned(inst: Instance) -> None:
    for name, value in inst.params:
        if name in PINNED:
            want, what = PINNED[name]
            if not PLAIN_NUMBER.fullmatch(value) or spice_number(value) != want:
                raise Rejected(inst.line, f"{inst.target} parameter {name}={quote(value)}: {name} is {what}; "
                                          f"a hand-in leaves it at {want:g}")


def _instance(inst: Instance, net: Netlist, kit: kitdevices.KitFacts, scope) -> None:
    """Target, node count and parameters of one X instance; its values normalised in place."""
    devices = " ".join(kit.devices)
    if inst.target in kit.devices:
        dev = kit.devices[inst.target]
        nodes, declared = dev.nodes, dev.params
    elif inst.target in net.subckts:
        sub = net.subckts[inst.target]
        nodes, declared = tuple(sub.ports), frozenset(n for n, _ in sub.params)
    elif inst.target in kit.subckts:
        raise Rejected(inst.line, f"{inst.target} is a kit subckt but not a device a hand-in may use ({devices})")
    else:
        raise Rejected(inst.line, f"{quote(inst.target)} is not an SG13G2 device the benches load ({devices}) "
                                  "nor a subckt defined in this file")
    if len(inst.nodes) != len(nodes):
        raise Rejected(inst.line, f"{inst.name} gives {len(inst.nodes)} nodes to {inst.target}, "
                                  f"which has {len(nodes)} ({' '.join(nodes)})")
    inst.params = _instance_params(inst, declared, scope)
    if inst.target in kit.devices:
        _pinned(inst)
        _layout_params(inst, net.extracted)


def _layout_params(inst: Instance, extracted: bool) -> None:
    drawn = sorted(n for n, _ in inst.params if n in LAYOUT_PARAMS)
    if drawn and not extracted:
        raise Rejected(inst.line, f"{inst.target} parameter {drawn[0]}: junction geometry "
                                  f"({' '.join(sorted(LAYOUT_PARAMS))}) is the kit's to compute from w and ng "
                                  "in a hand-in; only an extracted netlist carries it")


def check(net: Netlist, kit: kitdevices.KitFacts, forbidden) -> None:
    """Names and values of every .param, subckt line and instance, against what is in scope."""
    top_scope = {n: True for item in net.top if isinstance(item, Params) for n, _ in item.pairs}
    for item in net.top:
        if isinstance(item, Params):
            _params(item, forbidden[0], top_scope)
        else:
            _subckt_semantics(item, net, kit, top_scope, forbidden)


def _params(item: Params, forbidden: dict[str, str], scope) -> None:
    _check_names(item.line, item.pairs, forbidden, ".param")
    item.pairs = [(n, _value(item.line, n, v, scope)) for n, v in item.pairs]


def _subckt_semantics(sub: Subckt, net: Netlist, kit, top_scope, forbidden) -> None:
    if sub.name in kit.subckts:
        raise Rejected(sub.line, f"subckt {sub.name} has the name of a kit subckt: choose another name")
    _check_names(sub.line, sub.params, forbidden[1], "subckt parameter")
    sub.params = [(n, _value(sub.line, n, v, top_scope)) for n, v in sub.params]
    local = {n: True for item in sub.body if isinstance(item, Params) for n, _ in item.pairs}
    scope = ChainMap(local, dict.fromkeys(n for n, _ in sub.params), top_scope)
    for item in sub.body:
        if isinstance(item, Params):
            _params(item, forbidden[0], scope)
        elif isinstance(item, Instance):
            _instance(item, net, kit, scope)
