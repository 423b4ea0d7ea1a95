"""The parameters a lab 2 hand-in may carry beside its netlist: `<stem>.yaml` in the lab 1 design
file's form (designs/lab1_start.yaml), with the student's Ibias and their Table 5 figures. Only
Ibias changes how the hand-in is simulated; the claims are scored against what udamp measures.

The file is a student's, so it is read under bounds: a regular file (no link, no FIFO), at most
MAX_YAML_BYTES, one flat mapping of short scalars with no key twice. A flat mapping is what Table 5
is; it also means an alias can only stand for one short scalar, so no alias expands ("billion
laughs"), and no number is long enough to trouble the int or float constructors."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml
from yaml.nodes import MappingNode, ScalarNode

from .. import design
from ..report import eng
from ..spec import Spec
from . import files
from .syntax import LINE_BREAK_BYTES, quote

# Table 5's performance column, in the manual's units: key -> (graded figure, SI value of one unit)
CLAIMS = {
    "gain_db": ("gain_db", 1.0), "pm_deg": ("pm_deg", 1.0), "ugb_mhz": ("ugb_hz", 1e6),
    "p2_mhz": ("p2_hz", 1e6), "zero_mhz": ("zero_hz", 1e6), "isupply_ua": ("supply_current_a", 1e-6),
    "ptot_uw": ("supply_current_a", 1e-6),   # divided by vdd: the manual's Ptot counts Ibias too
}
CLAIM_NAMES = {"gain_db": "Gain_dB", "pm_deg": "PM_deg", "ugb_mhz": "UGB_MHz", "p2_mhz": "P2_MHz",
               "zero_mhz": "Zero_MHz", "isupply_ua": "Isupply_uA", "ptot_uw": "Ptot_uW"}
# the YAML itself is read whole, so it has a bound of its own
MAX_YAML_BYTES = 65536
# A Table 5 entry is one number with a suffix, or a short name: 64 characters hold any float's
# repr with room to spare, and keep an int far below what float() or the int constructor refuse.
MAX_SCALAR_CHARS = 64
NULL_TAG = "tag:yaml.org,2002:null"
MERGE_TAG = "tag:yaml.org,2002:merge"
# The errors PyYAML and the constructors it calls may raise on a hostile file
YAML_ERRORS = (yaml.YAMLError, UnicodeDecodeError, RecursionError, MemoryError, ValueError, OverflowError)


class HandInError(ValueError):
    """The hand-in's .yaml is unreadable or holds what Table 5 does not."""


@dataclass(frozen=True)
class _Entry:
    """One key and its value: where and how the file writes them, and what YAML reads them as."""
    line: int
    key_text: str
    value_text: str
    key: object
    value: object


@dataclass(frozen=True)
class HandIn:
    ibias: float | None = None                    # A; None: the spec's condition
    claims: dict[str, float] = field(default_factory=dict)   # graded figure -> SI value
    text: bytes = b""                             # the file as read, part of the result's key
    present: bool = False                         # a .yaml was there (an empty one is not absent)


def params_path(netlist: Path) -> Path:
    return Path(netlist).with_suffix(".yaml")


def load(netlist: Path, spec: Spec) -> HandIn:
    """The .yaml beside a netlist, or the spec's conditions and no claims when there is none."""
    path = params_path(netlist)
    raw = _read_bytes(path)
    if raw is None:
        return HandIn()
    src = files.shown(path.name)
    if len(raw) > MAX_YAML_BYTES:
        raise HandInError(f"{src}: larger than {MAX_YAML_BYTES} bytes")
    entries = _parse(src, raw)
    if entries is None:
        return HandIn(text=raw, present=True)
    return _read(src, entries, spec, raw)


def _read_bytes(path: Path) -> bytes | None:
    """At most MAX_YAML_BYTES + 1 bytes, None when there is no file; as for the netlist, a link or
    anything but a regular file is refused (files.read_prefix)."""
    try:
        return files.read_prefix(path, MAX_YAML_BYTES + 1)
    except files.Unreadable as e:
        advice = ": give the file itself" if e.kind else ""
        raise HandInError(f"{files.shown(path.name)}: the .yaml {e}{advice}") from None


def _parse(src: str, raw: bytes) -> list[_Entry] | None:
    """The file's one document, composed and checked before anything is constructed; its entries
    in file order, each constructed on its own (a flat mapping holds only scalars)."""
    try:
        loader = yaml.SafeLoader(raw.decode("utf-8"))
        try:
            root = loader.get_single_node()
            if root is None or (isinstance(root, ScalarNode) and root.tag == NULL_TAG):
                return None
            _check_flat(src, root)
            return [_Entry(k.start_mark.line + 1, k.value, v.value, loader.construct_object(k),
                           loader.construct_object(v)) for k, v in root.value]
        finally:
            loader.dispose()
    except HandInError:
        raise
    except YAML_ERRORS as e:
        raise HandInError(f"{src}: not YAML text: {_why(e, raw)}") from None


def _why(e: BaseException, raw: bytes) -> str:
    if isinstance(e, yaml.MarkedYAMLError) and e.problem:
        line = f" (line {e.problem_mark.line + 1})" if e.problem_mark else ""
        return quote(e.problem) + line
    if isinstance(e, UnicodeDecodeError):
        line = len(LINE_BREAK_BYTES.findall(raw, 0, e.start)) + 1
        return f"not UTF-8 at byte {e.start} (line {line}, byte 0x{raw[e.start]:02x})"
    if isinstance(e, RecursionError):
        return "nested too deeply"
    lines = str(e).splitlines()
    return quote(lines[0]) if lines else type(e).__name__


def _check_flat(src: str, root) -> None:
    """One mapping of short scalars, no key twice (keys ignore letter case, as the reader does)."""
    if not isinstance(root, MappingNode):
        what = f"'{quote(root.value)}'" if isinstance(root, ScalarNode) else "a list"
        raise HandInError(f"{src}: line {root.start_mark.line + 1}: {what} is not a mapping of Table 5 names "
                          "to values")
    seen: dict[str, tuple[str, int]] = {}
    for key, value in root.value:
        line = key.start_mark.line + 1
        if key.tag == MERGE_TAG:
            raise HandInError(f"{src}: line {line}: '<<' is YAML's merge key: a Table 5 entry is one name "
                              "and one value")
        for node in (key, value):
            if not isinstance(node, ScalarNode):
                where = "as a key" if node is key else f"as the value of '{quote(key.value)}'"
                raise HandInError(f"{src}: line {node.start_mark.line + 1}: a nested list or mapping {where}: "
                                  "a Table 5 entry is one value")
            if len(node.value) > MAX_SCALAR_CHARS:
                raise HandInError(f"{src}: line {node.start_mark.line + 1}: '{quote(node.value)}' has "
                                  f"{len(node.value)} characters: a Table 5 entry is a plain number or a "
                                  f"short name (at most {MAX_SCALAR_CHARS})")
        folded = key.value.lower()
        if folded in seen:
            first, first_line = seen[folded]
            raise HandInError(f"{src}: line {line}: key '{quote(key.value)}' given twice (first '{quote(first)}' "
                              f"on line {first_line}; keys ignore letter case)")
        seen[folded] = (key.value, line)


def _read(src: str, entries: list[_Entry], spec: Spec, raw: bytes) -> HandIn:
    ibias, claims, claim_lines = None, {}, {}
    vdd = spec.conditions["vdd"]
    for e in entries:
        k, where = str(e.key).lower(), f"{src}: line {e.line}"
        if k in design.PARAMS:
            v = _design_value(where, k, e)
            ibias = _ibias(where, e, v, spec.grading.ibias_range_a) if k == "ibias" else ibias
        elif k in CLAIMS:
            figure, unit = CLAIMS[k]
            if figure in claims:
                raise HandInError(f"{where}: {quote(e.key_text)}: the supply current is claimed twice "
                                  f"(Ptot_uW and Isupply_uA; the first on line {claim_lines[figure]})")
            claims[figure] = _claim(where, e) * unit / (vdd if k == "ptot_uw" else 1.0)
            claim_lines[figure] = e.line
        elif k not in design.TEXT_KEYS:
            raise HandInError(f"{where}: unknown key '{quote(e.key_text)}'; known: {_known()}")
    return HandIn(ibias, claims, raw, present=True)


def _design_value(where: str, key: str, e: _Entry) -> float:
    name, unit = design.PARAMS[key]
    try:
        v = design.parse_param(where, key, e.value)
    except design.DesignError:
        words = f" (a number, a SPICE suffix, an optional unit word {unit!r})" if unit else ""
        raise HandInError(f"{where}: {name}: '{quote(e.value_text)}' is not a number{words}") from None
    if v <= 0 and key != "rz":
        raise HandInError(f"{where}: {name}: '{quote(e.value_text)}' is not positive")
    return v


def _ibias(where: str, e: _Entry, ibias: float, bounds: tuple[float, float]) -> float:
    why = design.ibias_outside(ibias, bounds)
    if why:
        raise HandInError(f"{where}: Ibias: '{quote(e.value_text)}' ({eng(ibias, 'A')}): {why}")
    return ibias


def _claim(where: str, e: _Entry) -> float:
    value = e.value
    v = float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else math.nan
    if not math.isfinite(v):
        raise HandInError(f"{where}: {quote(e.key_text)}: '{quote(e.value_text)}' is not a plain number "
                          "(the unit is in the key's name)")
    return v


def _known() -> str:
    return ", ".join([n for n, _ in design.PARAMS.values()] + list(CLAIM_NAMES.values()) + list(design.TEXT_KEYS))
