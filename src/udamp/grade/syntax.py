"""Syntax of a hand-in: bytes to UTF-8 text, text to statements (comments dropped, continuations
joined), statements to a Netlist of subckts, .param lines and X instances (plus plain R and C in an
extracted netlist). A card or element of any other kind is rejected by name: ngspice would act on
it (.control, .include) or it would put an ideal element in the cell. Rejected and the data
classes every later step reads live here."""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field

IDENT = re.compile(r"[a-z_][a-z0-9_]*")
NODE = re.compile(r"[a-z0-9_.:\[\]<>#-]+")
NAME_CHARS = "letters, digits and _ . : [ ] < > # -"
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?"
UNSIGNED_NUMBER = re.compile(NUMBER)
TOKEN = re.compile(r"\{[^{}]*\}|'[^']*'|=|[^\s={}']+")
GROUND = ("0", "gnd")
# A line ends at CR LF, LF or a lone CR (classic Mac OS): all three are read alike
LINE_BREAK = re.compile(r"\r\n|\r|\n")
LINE_BREAK_BYTES = re.compile(rb"\r\n|\r|\n")
# Unicode's control characters (category Cc) but tab, line feed and carriage return
CONTROL = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f-\x9f]")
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
# A reason quotes what the file holds: a name, a value or a port list read from a statement up to
# PIECE_CHARS characters; a line udamp could not read as a statement, which may be any file's text
# (a password file, a key) given by mistake, only up to EXCERPT_CHARS
PIECE_CHARS = 40
EXCERPT_CHARS = 20
# what decode reads a byte that is not UTF-8 as, so an excerpt can show it (U+DC80..U+DCFF)
STRAY_BYTES = range(0xDC80, 0xDD00)


class Rejected(ValueError):
    """A hand-in netlist udamp will not simulate: the line of the offending statement (0 = the
    file as a whole), a one-line reason naming what was found and what is allowed, and where the
    file came from when the command knows it ("--dut cell.spice"; grade names the file beside it)."""

    def __init__(self, line: int, reason: str, source: str = ""):
        self.line, self.reason, self.source = line, reason, source
        where = " ".join(w for w in (source, f"line {line}" if line else "") if w)
        super().__init__(f"{where}: {reason}" if where else reason)

    def given_as(self, source: str) -> Rejected:
        """The same refusal, naming the file as the command was given it."""
        return Rejected(self.line, self.reason, source)


@dataclass
class Stmt:
    line: int
    text: str           # the whole statement, continuations joined
    first: str = ""     # its first physical line alone
    written: str = ""   # that line as the file holds it: letter case and comments kept, for reasons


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


def _escaped(c: str) -> str:
    if " " <= c <= "~":
        return c
    if ord(c) in STRAY_BYTES:
        return f"\\x{ord(c) - 0xDC00:02x}"
    return ascii(c)[1:-1]


def escape(text: str) -> str:
    """Printable ASCII as it is, every other character as Python writes it in a string (\\x1b,
    \\x00, \\t, \\xb5, \\u202e): a reason shows what is there and moves no terminal's cursor."""
    return "".join(map(_escaped, text))


def quote(text: str, limit: int = PIECE_CHARS) -> str:
    """A piece of the hand-in for a reason: at most `limit` of its characters, the last three of
    them "..." when it is longer, each escaped."""
    return escape(text if len(text) <= limit else text[:limit - 3]) + ("" if len(text) <= limit else "...")


def excerpt(line: str) -> str:
    """A line udamp could not read as a statement, quoted: its first EXCERPT_CHARS characters."""
    return f"'{quote(line, EXCERPT_CHARS)}'"


# ---- reading: bytes to text --------------------------------------------------------------------

def _place(data: bytes | str, pos: int) -> tuple[int, str]:
    """The line number of `pos` and where on its line it is: "column 9 of '* three \\x00'"."""
    breaks = LINE_BREAK_BYTES if isinstance(data, bytes) else LINE_BREAK
    line, start = 1, 0
    for m in breaks.finditer(data, 0, pos):
        line, start = line + 1, m.end()
    end = breaks.search(data, pos)
    text, before = data[start:end.start() if end else len(data)], data[start:pos]
    if isinstance(data, bytes):
        text, before = (b.decode("utf-8", "surrogateescape") for b in (text, before))
    return line, f"column {len(before) + 1} of {excerpt(text)}"


def decode(data: bytes, max_bytes: int) -> str:
    if not data:
        raise Rejected(0, "empty file: a hand-in defines .subckt udamp_ota")
    if len(data) > max_bytes:
        raise Rejected(0, f"file is over {max_bytes} bytes (grading.max_bytes): a hand-in is one cell's netlist")
    if b"\0" in data:
        line, where = _place(data, data.index(b"\0"))
        raise Rejected(line, f"NUL byte at {where}: a hand-in is a UTF-8 text file")
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as e:
        line, where = _place(data, e.start)
        raise Rejected(line, f"byte 0x{data[e.start]:02x} is not UTF-8 (at {where}): "
                             "a hand-in is a UTF-8 text file") from None
    bad = CONTROL.search(text)
    if bad:
        line, where = _place(text, bad.start())
        raise Rejected(line, f"control character U+{ord(bad.group()):04X} at {where}: "
                             "a hand-in holds text, tabs and line ends only")
    return text


# ---- statements: comments dropped, continuations joined ------------------------------------------

def _strip_comment(line: str) -> str:
    """ngspice's inline comments: from `;` anywhere, from `$` at the start or after white space."""
    line = line.split(";", 1)[0]
    m = re.search(r"(^|\s)\$", line)
    return line[:m.start()] if m else line


def statements(text: str) -> list[Stmt]:
    parts: list[tuple[int, list[str], str]] = []   # (first line, its lines, as written), joined at the end
    for n, raw in enumerate(LINE_BREAK.split(text), 1):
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
            parts.append((n, [line], raw.strip()))
    return [Stmt(n, " ".join(lines), lines[0], written) for n, lines, written in parts]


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
            raise Rejected(stmt.line, f"unbalanced brace or quote at {quote(text[pos:pos + 40])}: "
                                      "an expression is one {..} or '..' without nesting")
        tok = m.group()
        if out and prev_end == pos and "=" not in (tok, out[-1]):
            raise Rejected(stmt.line, f"{quote(out[-1] + tok)} runs a word into an expression: "
                                      "separate them with a space")
        out.append(tok)
        pos = prev_end = m.end()


def _split(stmt: Stmt, tokens: list[str]) -> tuple[list[str], list[tuple[str, str]]]:
    """Positional words, then name=value pairs (nothing positional after the first pair)."""
    words, pairs, i = [], [], 0
    while i < len(tokens):
        if i + 1 < len(tokens) and tokens[i + 1] == "=":
            if i + 2 >= len(tokens) or tokens[i + 2] == "=" or not IDENT.fullmatch(tokens[i]):
                raise Rejected(stmt.line, f"malformed parameter at {quote(' '.join(tokens[i:i + 3]))}: "
                                          "write name=value")
            pairs.append((tokens[i], tokens[i + 2]))
            i += 3
        elif pairs or tokens[i] == "=":
            raise Rejected(stmt.line, f"unexpected {quote(tokens[i])}: parameters are name=value pairs after the nodes")
        else:
            words.append(tokens[i])
            i += 1
    return words, pairs


# ---- structure: subckts, cards, elements ---------------------------------------------------------

def _check_node(stmt: Stmt, node: str) -> str:
    if not NODE.fullmatch(node):
        raise Rejected(stmt.line, f"node name {quote(node)} has characters outside {NAME_CHARS}")
    if "params:" in node:
        raise Rejected(stmt.line, f"node name {quote(node)} holds ngspice's keyword params:")
    if node in GROUND:
        raise Rejected(stmt.line, f"node {node} is the bench's ground: inside the cell use vss")
    return node


def _subckt(stmt: Stmt, words: list[str], pairs) -> Subckt:
    if "params:" in words:
        if words[-1] != "params:":
            after = words[words.index("params:") + 1]
            raise Rejected(stmt.line, f"params: must be followed only by name=value pairs, not {quote(after)}")
        words = words[:-1]
    if len(words) < 2 or not IDENT.fullmatch(words[1]):
        raise Rejected(stmt.line, f"subckt name {quote(words[1] if len(words) > 1 else '')} is not a name "
                                  "(letters, digits, _)")
    ports = [_check_node(stmt, n) for n in words[2:]]
    twice = [p for p, k in Counter(ports).items() if k > 1]
    if twice:
        raise Rejected(stmt.line, f"subckt {words[1]} lists port {twice[0]} twice: each port once")
    return Subckt(stmt.line, words[1], ports, pairs)


def _element(stmt: Stmt, words, pairs):
    if not words:
        raise Rejected(stmt.line, f"{excerpt(stmt.written)} is no element: an element line starts with its name")
    name = words[0]
    if not NODE.fullmatch(name):
        raise Rejected(stmt.line, f"element name {quote(name)} has characters outside {NAME_CHARS}")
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
        if head[0] not in ".x" and not self.net.top and self.open is None:
            # a deck's title line, the usual first line of a SPICE file, is a statement here
            raise Rejected(stmt.line, f"{excerpt(stmt.written)} is not a statement a hand-in may start with: it is "
                                      "included, not run, so a title line must be a comment (start it with *)")
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".param", ".end"):
                reason = CARD_REASONS.get(head, "is not allowed")
                raise Rejected(stmt.line, f"{quote(head)} {reason}: {CARDS_ALLOWED}")
        elif not head[0].isalpha():
            raise Rejected(stmt.line, f"{excerpt(stmt.written)} is not a SPICE statement: {CARDS_ALLOWED} "
                                      "and X instances (comments start with *)")
        elif head[0] != "x" and not (self.parasitics and head[0] in "rc"):
            kind = ELEMENT_KINDS.get(head[0], "element of unknown type")
            what = "ideal element" if kind.startswith("ideal") else "element"
            raise Rejected(stmt.line, f"{what} {quote(head)} ({kind.removeprefix('ideal ')}): {ELEMENTS_ALLOWED}")

    def card(self, stmt: Stmt, head: str, words, pairs) -> None:
        if head == ".subckt":
            self.subckt(stmt, words, pairs)
        elif head == ".ends":
            self.ends(stmt, words)
        elif head == ".param":
            if words[1:] or not pairs:
                found = f"not {quote(words[1])}" if words[1:] else "and it has none"
                raise Rejected(stmt.line, f".param takes name=value pairs only, {found}")
            (self.open.body if self.open else self.net.top).append(Params(stmt.line, pairs))
        elif len(words) == 1 and not pairs:
            self.ended = stmt.line
        else:
            after = stmt.text.split(None, 1)[1]
            raise Rejected(stmt.line, f".end takes nothing after it, not {quote(after)}: {CARDS_ALLOWED}")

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
            raise Rejected(stmt.line, f"{quote(' '.join(words))} does not close .subckt {self.open.name}: "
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


def structure(stmts: list[Stmt], parasitics: bool) -> Netlist:
    builder = _Builder(parasitics)
    for stmt in stmts:
        builder.add(stmt)
    net = builder.done()
    net.extracted = parasitics
    return net
