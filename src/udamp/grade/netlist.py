"""The validator every hand-in netlist passes before anything is simulated.

ngspice runs whatever a deck holds (a .control block's `shell`, `source`, `write`), so udamp never
includes a student's file: it reads it here, accepts only kit device instances (X lines) and
subckts, .param and .ends statements it can name, and writes the checked statements, normalised,
into its own deck. Steps: reading (bytes to text), statements (comments, continuations), structure
(subckts, cards, elements), semantics (instances, parameters, names), and the flattened cell
(device count, DC paths), each rejecting with the line of the offending statement.

Subckts the hand-in defines but udamp_ota never instantiates are checked like the rest and left out
of the normalised text: the deck holds only what the cell simulates.
"""
from __future__ import annotations

import errno
import hashlib
import os
import re
import stat
from collections import ChainMap, Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import sim
from ..spec import Spec
from . import kitdevices

IDENT = re.compile(r"[a-z_][a-z0-9_]*")
NODE = re.compile(r"[a-z0-9_.:\[\]<>#-]+")
NAME_CHARS = "letters, digits and _ . : [ ] < > # -"
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?"
PLAIN_NUMBER = re.compile(r"[+-]?" + NUMBER)
UNSIGNED_NUMBER = re.compile(NUMBER)
TOKEN = re.compile(r"\{[^{}]*\}|'[^']*'|=|[^\s={}']+")
EXPR_TOKEN = re.compile(rf"\s*(?:(?P<num>{NUMBER})(?![a-z0-9_])|(?P<name>[a-z_][a-z0-9_]*)|(?P<op>[-+*/^(),]))")
FUNCTIONS = frozenset({"abs", "sqrt", "exp", "ln", "log", "log10", "min", "max", "pow", "floor", "ceil"})
GROUND = ("0", "gnd")
# Unicode's control characters (category Cc) but tab, line feed and carriage return
CONTROL = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f-\x9f]")
MAX_NESTING = 20    # parentheses in one expression
SCALE = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}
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
HEADER = "* {cell} hand-in, normalised by udamp.grade (sha256 {sha})"
CARDS_ALLOWED = "a hand-in holds only .subckt, .ends, .param and .end"
CARD_REASONS = {
    ".control": "starts a block of ngspice commands (shell, source, write)",
    ".endc": "ends a block of ngspice commands (shell, source, write)",
    ".include": "pulls in another file", ".inc": "pulls in another file",
    ".lib": "pulls in a library section", ".endl": "ends a library section",
    ".model": "defines a device model (a hand-in uses the kit's models)",
    ".option": "sets simulator options (the benches set them)",
    ".options": "sets simulator options (the benches set them)",
    ".opt": "sets simulator options (the benches set them)",
    ".func": "defines a function", ".global": "makes nodes global (the cell connects through its ports)",
    ".csparam": "sets a control-language variable (the benches set them)",
    ".temp": "sets the temperature (the benches set it)",
    ".meas": "is a measurement (the benches measure)", ".measure": "is a measurement (the benches measure)",
    ".ic": "sets initial node voltages (the benches own the operating point)",
    ".nodeset": "sets node voltages (the benches own the operating point)",
    ".save": "chooses outputs (the benches do)", ".print": "chooses outputs (the benches do)",
    ".plot": "chooses outputs (the benches do)", ".probe": "chooses outputs (the benches do)",
    ".if": "is a conditional block", ".elseif": "is a conditional block", ".else": "is a conditional block",
    ".endif": "is a conditional block",
    **{a: "is an analysis (the benches run them)" for a in (
        ".tran", ".ac", ".dc", ".op", ".noise", ".tf", ".pz", ".sens", ".disto", ".four", ".sp", ".pss", ".fft")},
}
ELEMENT_KINDS = {
    "r": "ideal resistor", "c": "ideal capacitor", "l": "ideal inductor", "v": "ideal voltage source",
    "i": "ideal current source", "e": "ideal voltage-controlled voltage source",
    "f": "ideal current-controlled current source", "g": "ideal voltage-controlled current source",
    "h": "ideal current-controlled voltage source", "b": "ideal behavioural source", "k": "ideal coupling",
    "d": "diode model", "q": "bipolar model", "m": "MOSFET model line", "j": "JFET model",
    "z": "MESFET model", "s": "switch", "w": "switch", "t": "transmission line", "o": "transmission line",
    "u": "transmission line", "y": "transmission line", "n": "OSDI device", "a": "XSPICE code model",
    "p": "coupled line",
}
ELEMENTS_ALLOWED = "only X instances of kit devices or of subckts in this file"


class Rejected(ValueError):
    """A hand-in netlist udamp will not simulate: the line of the offending statement (0 = the
    file as a whole) and a one-line reason naming what was found and what is allowed."""

    def __init__(self, line: int, reason: str):
        self.line, self.reason = line, reason
        super().__init__(f"line {line}: {reason}" if line else reason)


@dataclass(frozen=True)
class Checked:
    text: str       # the normalised netlist udamp writes into its own deck
    sha256: str     # hex digest of the raw file bytes
    devices: int    # kit devices after flattening every subckt instance


@dataclass
class Stmt:
    line: int
    text: str


@dataclass
class Instance:
    line: int
    name: str
    nodes: list[str]
    target: str
    params: list[tuple[str, str]]


@dataclass
class Parasitic:
    line: int
    name: str
    nodes: list[str]
    value: str


@dataclass
class Params:
    line: int
    pairs: list[tuple[str, str]]


@dataclass
class Subckt:
    line: int
    name: str
    ports: list[str]
    params: list[tuple[str, str]]
    body: list = field(default_factory=list)    # Instance | Parasitic | Params, in file order


@dataclass
class Netlist:
    top: list = field(default_factory=list)     # Params | Subckt, in file order
    subckts: dict[str, Subckt] = field(default_factory=dict)
    extracted: bool = False                     # parasitics mode: layout parameters allowed


def _q(text: str) -> str:
    """A piece of the hand-in quoted for a reason: short, printable ASCII."""
    text = text if len(text) <= 40 else text[:37] + "..."
    return ascii(text)[1:-1] if not text.isascii() or not text.isprintable() else text


# ---- reading: bytes to text --------------------------------------------------------------------

def _line_of(data: bytes, pos: int) -> int:
    return data.count(b"\n", 0, pos) + 1


def _decode(data: bytes, max_bytes: int) -> str:
    if not data:
        raise Rejected(0, "empty file: a hand-in defines .subckt udamp_ota")
    if len(data) > max_bytes:
        raise Rejected(0, f"file is over {max_bytes} bytes (grading.max_bytes): a hand-in is one cell's netlist")
    if b"\0" in data:
        raise Rejected(_line_of(data, data.index(b"\0")), "NUL byte: a hand-in is a UTF-8 text file")
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as e:
        raise Rejected(_line_of(data, e.start), f"byte 0x{data[e.start]:02x} is not UTF-8: "
                                                "a hand-in is a UTF-8 text file") from None
    bad = CONTROL.search(text)
    if bad:
        raise Rejected(text.count("\n", 0, bad.start()) + 1, f"control character U+{ord(bad.group()):04X}: "
                                                             "a hand-in holds text, tabs and line ends only")
    return text


# ---- statements: comments dropped, continuations joined ------------------------------------------

def _strip_comment(line: str) -> str:
    """ngspice's inline comments: from `;` anywhere, from `$` at the start or after white space."""
    line = line.split(";", 1)[0]
    m = re.search(r"(^|\s)\$", line)
    return line[:m.start()] if m else line


def _statements(text: str) -> list[Stmt]:
    parts: list[tuple[int, list[str]]] = []     # (first line, its lines), joined once at the end
    for n, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if line.startswith("*"):
            continue
        line = _strip_comment(line).strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not parts:
                raise Rejected(n, "continuation line (+) with no statement before it")
            parts[-1][1].append(line[1:])
        else:
            parts.append((n, [line]))
    return [Stmt(n, " ".join(lines)) for n, lines in parts]


def _tokens(stmt: Stmt) -> list[str]:
    """Words, `=`, and {..} or '..' expressions kept whole; words must be apart but for `=`."""
    out, pos, text, prev_end = [], 0, stmt.text, -1
    while True:
        while pos < len(text) and text[pos].isspace():
            pos += 1
        if pos == len(text):
            return out
        m = TOKEN.match(text, pos)
        if not m:
            raise Rejected(stmt.line, f"unbalanced brace or quote at {_q(text[pos:pos + 40])}: "
                                      "an expression is one {..} or '..' without nesting")
        tok = m.group()
        if out and prev_end == pos and "=" not in (tok, out[-1]):
            raise Rejected(stmt.line, f"{_q(out[-1] + tok)} runs a word into an expression: separate them with a space")
        out.append(tok)
        pos = prev_end = m.end()


def _split(stmt: Stmt, tokens: list[str]) -> tuple[list[str], list[tuple[str, str]]]:
    """Positional words, then name=value pairs (nothing positional after the first pair)."""
    words, pairs, i = [], [], 0
    while i < len(tokens):
        if i + 1 < len(tokens) and tokens[i + 1] == "=":
            if i + 2 >= len(tokens) or tokens[i + 2] == "=" or not IDENT.fullmatch(tokens[i]):
                raise Rejected(stmt.line, f"malformed parameter at {_q(' '.join(tokens[i:i + 3]))}: "
                                          "write name=value")
            pairs.append((tokens[i], tokens[i + 2]))
            i += 3
        elif pairs or tokens[i] == "=":
            raise Rejected(stmt.line, f"unexpected {_q(tokens[i])}: parameters are name=value pairs after the nodes")
        else:
            words.append(tokens[i])
            i += 1
    return words, pairs


# ---- structure: subckts, cards, elements ---------------------------------------------------------

def _check_node(stmt: Stmt, node: str) -> str:
    if not NODE.fullmatch(node):
        raise Rejected(stmt.line, f"node name {_q(node)} has characters outside {NAME_CHARS}")
    if "params:" in node:
        raise Rejected(stmt.line, f"node name {_q(node)} holds ngspice's keyword params:")
    if node in GROUND:
        raise Rejected(stmt.line, f"node {node} is the bench's ground: inside the cell use vss")
    return node


def _subckt(stmt: Stmt, words: list[str], pairs) -> Subckt:
    if "params:" in words:
        if words[-1] != "params:":
            raise Rejected(stmt.line, "params: must be followed only by name=value pairs")
        words = words[:-1]
    if len(words) < 2 or not IDENT.fullmatch(words[1]):
        raise Rejected(stmt.line, f"subckt name {_q(words[1] if len(words) > 1 else '')} is not a name "
                                  "(letters, digits, _)")
    ports = [_check_node(stmt, n) for n in words[2:]]
    twice = [p for p, k in Counter(ports).items() if k > 1]
    if twice:
        raise Rejected(stmt.line, f"subckt {words[1]} lists port {twice[0]} twice: each port once")
    return Subckt(stmt.line, words[1], ports, pairs)


def _element(stmt: Stmt, words, pairs):
    if not words:
        raise Rejected(stmt.line, f"{_q(stmt.text)} is no element: an element line starts with its name")
    name = words[0]
    if not NODE.fullmatch(name):
        raise Rejected(stmt.line, f"element name {_q(name)} has characters outside {NAME_CHARS}")
    if name[0] == "x":
        if len(words) < 2:
            raise Rejected(stmt.line, f"instance {name} names no subckt: write X<name> nodes... subckt name=value...")
        return Instance(stmt.line, name, [_check_node(stmt, n) for n in words[1:-1]], words[-1], pairs)
    # the kind check lets nothing else than X, and R and C in parasitics mode, this far
    if len(words) != 4 or pairs or not UNSIGNED_NUMBER.fullmatch(words[3]):
        raise Rejected(stmt.line, f"parasitic {name}: an extracted R or C is `{name} node node value` "
                                  "with a plain positive number (30.9, 1.2f)")
    return Parasitic(stmt.line, name, [_check_node(stmt, n) for n in words[1:3]], words[3])


class _Builder:
    """The structure step's state: the netlist so far, the open subckt, whether .end was seen."""

    def __init__(self, parasitics: bool):
        self.net, self.open, self.ended, self.parasitics = Netlist(), None, None, parasitics

    def add(self, stmt: Stmt) -> None:
        if self.ended:
            raise Rejected(stmt.line, f"statement after .end (line {self.ended}): .end closes the hand-in")
        head = stmt.text.split()[0]
        self.kind_allowed(stmt, head)
        words, pairs = _split(stmt, _tokens(stmt))
        if head.startswith("."):
            self.card(stmt, head, words, pairs)
        else:
            self.element(stmt, words, pairs)

    def kind_allowed(self, stmt: Stmt, head: str) -> None:
        """The kind of statement decides first: a card or element not allowed is named as such."""
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".param", ".end"):
                reason = CARD_REASONS.get(head, "is not allowed")
                raise Rejected(stmt.line, f"{_q(head)} {reason}: {CARDS_ALLOWED}")
        elif not head[0].isalpha():
            raise Rejected(stmt.line, f"{_q(stmt.text)} is not a SPICE statement: {CARDS_ALLOWED} "
                                      "and X instances (comments start with *)")
        elif head[0] != "x" and not (self.parasitics and head[0] in "rc"):
            kind = ELEMENT_KINDS.get(head[0], "element of unknown type")
            what = "ideal element" if kind.startswith("ideal") else "element"
            raise Rejected(stmt.line, f"{what} {_q(head)} ({kind.removeprefix('ideal ')}): {ELEMENTS_ALLOWED}")

    def card(self, stmt: Stmt, head: str, words, pairs) -> None:
        if head == ".subckt":
            self.subckt(stmt, words, pairs)
        elif head == ".ends":
            self.ends(stmt, words)
        elif head == ".param":
            if words[1:] or not pairs:
                raise Rejected(stmt.line, ".param takes name=value pairs only")
            (self.open.body if self.open else self.net.top).append(Params(stmt.line, pairs))
        elif len(words) == 1 and not pairs:
            self.ended = stmt.line
        else:
            raise Rejected(stmt.line, f".end takes nothing after it: {CARDS_ALLOWED}")

    def subckt(self, stmt: Stmt, words, pairs) -> None:
        if self.open:
            raise Rejected(stmt.line, f".subckt inside .subckt {self.open.name} (line {self.open.line}): "
                                      "subckts do not nest; close the first with .ends")
        sub = _subckt(stmt, words, pairs)
        first = self.net.subckts.get(sub.name)
        if first:
            raise Rejected(stmt.line, f"subckt {sub.name} defined twice (first at line {first.line}): "
                                      "a hand-in defines each subckt once")
        self.net.subckts[sub.name] = self.open = sub
        self.net.top.append(sub)

    def ends(self, stmt: Stmt, words) -> None:
        if not self.open:
            raise Rejected(stmt.line, ".ends with no .subckt open: every .ends closes one .subckt")
        if len(words) > 2 or (len(words) == 2 and words[1] != self.open.name):
            raise Rejected(stmt.line, f"{_q(' '.join(words))} does not close .subckt {self.open.name}: "
                                      f"write .ends or .ends {self.open.name}")
        self.open = None

    def element(self, stmt: Stmt, words, pairs) -> None:
        item = _element(stmt, words, pairs)
        if not self.open:
            raise Rejected(stmt.line, f"element {item.name} outside any .subckt: every element belongs "
                                      "in .subckt udamp_ota or a subckt it uses")
        self.open.body.append(item)

    def done(self) -> Netlist:
        if self.open:
            raise Rejected(self.open.line, f".subckt {self.open.name} has no .ends: close it with .ends")
        return self.net


def _structure(stmts: list[Stmt], parasitics: bool) -> Netlist:
    builder = _Builder(parasitics)
    for stmt in stmts:
        builder.add(stmt)
    net = builder.done()
    net.extracted = parasitics
    return net


# ---- semantics: the cell, instances, parameters --------------------------------------------------

def _cell(net: Netlist, spec: Spec) -> Subckt:
    cells = [s for s in net.top if isinstance(s, Subckt) and s.name == spec.cell]
    ports = " ".join(spec.ports)
    if not cells:
        raise Rejected(0, f"no .subckt {spec.cell}: a hand-in defines .subckt {spec.cell} {ports}")
    cell = cells[0]
    if [p.lower() for p in spec.ports] != cell.ports:
        raise Rejected(cell.line, f".subckt {spec.cell} has ports {_q(' '.join(cell.ports))}: "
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


def _forbidden(spec: Spec, kit: kitdevices.KitFacts) -> tuple[dict[str, str], dict[str, str]]:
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
            _expr_fail(where, f"{_q(text[pos:pos + 40].strip())} is not a number, name or operator")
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
    where = f"parameter {name}={_q(value)}"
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


def _number(text: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", text)
    return float(m.group(1)) * SCALE[m.group(2)]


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
            if not PLAIN_NUMBER.fullmatch(value) or _number(value) != want:
                raise Rejected(inst.line, f"{inst.target} parameter {name}={_q(value)}: {name} is {what}; "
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
        raise Rejected(inst.line, f"{_q(inst.target)} is not an SG13G2 device the benches load ({devices}) "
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


def _semantics(net: Netlist, kit: kitdevices.KitFacts, forbidden) -> None:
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


# ---- the flattened cell: recursion, device count, DC paths ---------------------------------------

def _children(sub: Subckt, net: Netlist) -> list[Instance]:
    return [i for i in sub.body if isinstance(i, Instance) and i.target in net.subckts]


def _order(net: Netlist, roots: list[str]) -> list[str]:
    """The subckts the roots reach, children before parents; Rejected on a cycle. Iterative: a
    chain of a few thousand subckts must not exhaust Python's stack."""
    state: dict[str, int] = {}      # 1 = on the path being walked, 2 = done
    order: list[str] = []
    for root in roots:
        if root in state:
            continue
        state[root], stack = 1, [(root, iter(_children(net.subckts[root], net)))]
        while stack:
            name, todo = stack[-1]
            inst = next(todo, None)
            if inst is None:
                state[name] = 2
                order.append(name)
                stack.pop()
            elif state.get(inst.target) == 1:
                path = [n for n, _ in stack]
                cycle = path[path.index(inst.target):] + [inst.target]
                chain = " -> ".join(cycle if len(cycle) <= 8 else [*cycle[:4], "...", *cycle[-3:]])
                raise Rejected(inst.line, f"subckt {inst.target} instantiates itself ({chain}): "
                                          "subckts may not recurse")
            elif inst.target not in state:
                state[inst.target] = 1
                stack.append((inst.target, iter(_children(net.subckts[inst.target], net))))
    return order


def _device_count(cell: Subckt, net: Netlist, order: list[str], limit: int) -> int:
    """Kit devices once every subckt is expanded: counts multiply per subckt, nothing is built."""
    count: dict[str, int] = {}
    for name in order:
        count[name] = sum(count.get(i.target, 1) for i in net.subckts[name].body if isinstance(i, Instance))
    if count[cell.name] > limit:
        raise Rejected(cell.line, f"{cell.name} holds {count[cell.name]} kit devices once every subckt is "
                                  f"expanded: at most {limit} (grading.max_devices)")
    return count[cell.name]


def _depth(cell: Subckt, net: Netlist, order: list[str], limit: int) -> None:
    """Subckt levels from the cell down to a kit device (the cell's own devices: 1)."""
    depth: dict[str, int] = {}
    for name in order:
        depth[name] = 1 + max((depth.get(i.target, 0) for i in net.subckts[name].body
                               if isinstance(i, Instance)), default=0)
    if depth[cell.name] > limit:
        raise Rejected(cell.line, f"{cell.name} nests subckts {depth[cell.name]} levels deep down to a kit "
                                  f"device: at most {limit} (grading.max_depth)")


class _Nets:
    """Union-find over one subckt's nodes."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, n: str) -> str:
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def join(self, nodes: list[str]) -> None:
        for n in nodes[1:]:
            self.parent[self.find(n)] = self.find(nodes[0])


def _conduction(item, kit, groups: dict[str, list[list[int]]]) -> list:
    """The groups of an item's node positions that conduct to each other at DC."""
    if isinstance(item, Parasitic):
        return [[0, 1]] if item.name[0] == "r" else []
    if item.target in kit.devices:
        return kit.devices[item.target].conduction
    return groups[item.target]


def _dc_paths(net: Netlist, order: list[str], kit) -> None:
    """Every node of every subckt the cell uses reaches a port of that subckt through conducting
    terminals (the ports of a used subckt that conduct to each other join in its parent); by
    induction every node of the flattened cell reaches a port of the cell. Nothing is flattened."""
    groups: dict[str, list[list[int]]] = {}
    for name in order:
        sub, nets, touched = net.subckts[name], _Nets(), {}
        for item in sub.body:
            if isinstance(item, Params):
                continue
            # an extraction's metal island that only parasitic capacitors touch is no circuit node
            if not (isinstance(item, Parasitic) and item.name[0] == "c"):
                for node in item.nodes:
                    touched.setdefault(node, item.line)
            for group in _conduction(item, kit, groups):
                nets.join([item.nodes[i] for i in group])
        _floating(sub, nets, touched)
        by_root: dict[str, list[int]] = {}
        for i, p in enumerate(sub.ports):
            by_root.setdefault(nets.find(p), []).append(i)
        groups[name] = [g for g in by_root.values() if len(g) > 1]


def _floating(sub: Subckt, nets: _Nets, touched: dict[str, int]) -> None:
    ported = {nets.find(p) for p in sub.ports}
    for node, line in sorted(touched.items(), key=lambda kv: kv[1]):
        if nets.find(node) not in ported:
            raise Rejected(line, f"node {node} in subckt {sub.name} has no DC path to a port of {sub.name} "
                                 "(gates, resistor bodies and capacitors do not conduct)")


# ---- normalised text ----------------------------------------------------------------------------

def _pairs(pairs) -> str:
    return "".join(f" {n}={v}" for n, v in pairs)


def _render(net: Netlist, used: list[str], header: str) -> str:
    lines = [header]
    for item in net.top:
        if isinstance(item, Params):
            lines.append(".param" + _pairs(item.pairs))
        elif item.name in used:
            params = " params:" + _pairs(item.params) if item.params else ""
            lines.append(" ".join([".subckt", item.name, *item.ports]) + params)
            lines += [_render_item(i) for i in item.body]
            lines.append(f".ends {item.name}")
    return "\n".join(lines) + "\n"


def _render_item(item) -> str:
    if isinstance(item, Params):
        return ".param" + _pairs(item.pairs)
    if isinstance(item, Parasitic):
        return " ".join([item.name, *item.nodes, item.value])
    return " ".join([item.name, *item.nodes, item.target]) + _pairs(item.params)


# ---- entry points -------------------------------------------------------------------------------

def check_bytes(data: bytes, spec: Spec, *, parasitics: bool = False) -> Checked:
    """The checked, normalised netlist of a hand-in; Rejected naming the first thing not allowed.
    With parasitics=True (an extracted netlist) two-terminal R and C with plain values are allowed."""
    kit = kitdevices.facts(spec)
    text = _decode(data, spec.grading.max_bytes)
    net = _structure(_statements(text), parasitics)
    cell = _cell(net, spec)
    _semantics(net, kit, _forbidden(spec, kit))
    _order(net, list(net.subckts))
    used = _order(net, [cell.name])
    devices = _device_count(cell, net, used, spec.grading.max_devices)
    _depth(cell, net, used, spec.grading.max_depth)
    _dc_paths(net, used, kit)
    sha = hashlib.sha256(data).hexdigest()
    return Checked(_render(net, used, HEADER.format(cell=spec.cell, sha=sha)), sha, devices)


def check_file(path, spec: Spec, *, parasitics: bool = False) -> Checked:
    """check_bytes on a regular file, reading at most grading.max_bytes + 1 bytes of it."""
    return check_bytes(_read_prefix(Path(path), spec.grading.max_bytes + 1), spec, parasitics=parasitics)


def _read_prefix(path: Path, limit: int) -> bytes:
    """At most `limit` bytes; a FIFO or device is refused before it is read (it could block or never
    end), a symbolic link too (its target's text would show in the reasons)."""
    try:
        fd = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_NOFOLLOW)
    except OSError as e:
        if e.errno == errno.ELOOP:
            raise Rejected(0, "the hand-in is a symbolic link: give the netlist file itself") from None
        raise Rejected(0, f"cannot read the hand-in: {e.strerror or e}") from None
    try:
        if not stat.S_ISREG(os.fstat(fd).st_mode):
            raise Rejected(0, "the hand-in is not a regular file: give the netlist file itself")
        chunks, size = [], 0
        while size < limit:
            chunk = os.read(fd, min(1 << 16, limit - size))
            if not chunk:
                break
            chunks.append(chunk)
            size += len(chunk)
        return b"".join(chunks)
    except OSError as e:
        raise Rejected(0, f"cannot read the hand-in: {e.strerror or e}") from None
    finally:
        os.close(fd)
