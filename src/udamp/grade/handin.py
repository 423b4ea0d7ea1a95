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
from ..spec import Spec
from . import files
from .syntax import quote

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
# The errors PyYAML and the constructors it calls may raise on a hostile file
YAML_ERRORS = (yaml.YAMLError, UnicodeDecodeError, RecursionError, MemoryError, ValueError, OverflowError)


class HandInError(ValueError):
    """The hand-in's .yaml is unreadable or holds what Table 5 does not."""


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
    if len(raw) > MAX_YAML_BYTES:
        raise HandInError(f"{path.name}: larger than {MAX_YAML_BYTES} bytes")
    data = _parse(path.name, raw)
    if data is None:
        return HandIn(text=raw, present=True)
    if not isinstance(data, dict):
        raise HandInError(f"{path.name}: not a mapping of Table 5 names to values")
    return _read(path.name, data, spec, raw)


def _read_bytes(path: Path) -> bytes | None:
    """At most MAX_YAML_BYTES + 1 bytes, None when there is no file; as for the netlist, a link or
    anything but a regular file is refused (files.read_prefix)."""
    try:
        return files.read_prefix(path, MAX_YAML_BYTES + 1)
    except files.Unreadable as e:
        advice = "" if str(e).startswith("cannot") else ": give the file itself"
        raise HandInError(f"{path.name}: the .yaml {e}{advice}") from None


def _parse(src: str, raw: bytes):
    """The file's one document, composed and checked before anything is constructed."""
    try:
        loader = yaml.SafeLoader(raw.decode("utf-8"))
        try:
            root = loader.get_single_node()
            if root is None or (isinstance(root, ScalarNode) and root.tag == NULL_TAG):
                return None
            _check_flat(src, root)
            return loader.construct_document(root)
        finally:
            loader.dispose()
    except HandInError:
        raise
    except YAML_ERRORS as e:
        raise HandInError(f"{src}: not YAML text: {_why(e)}") from None


def _why(e: BaseException) -> str:
    if isinstance(e, yaml.MarkedYAMLError) and e.problem:
        line = f" (line {e.problem_mark.line + 1})" if e.problem_mark else ""
        return quote(e.problem) + line
    if isinstance(e, UnicodeDecodeError):
        return f"not UTF-8 at byte {e.start}"
    if isinstance(e, RecursionError):
        return "nested too deeply"
    lines = str(e).splitlines()
    return quote(lines[0]) if lines else type(e).__name__


def _check_flat(src: str, root) -> None:
    """One mapping of short scalars, no key twice (keys ignore letter case, as the reader does)."""
    if not isinstance(root, MappingNode):
        raise HandInError(f"{src}: not a mapping of Table 5 names to values")
    seen: dict[str, tuple[str, int]] = {}
    for key, value in root.value:
        line = key.start_mark.line + 1
        for node in (key, value):
            if not isinstance(node, ScalarNode):
                raise HandInError(f"{src}: line {node.start_mark.line + 1}: a nested list or mapping: "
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


def _read(src: str, data: dict, spec: Spec, raw: bytes) -> HandIn:
    ibias, claims = None, {}
    vdd = spec.conditions["vdd"]
    for key, value in data.items():
        k = str(key).lower()
        if k in design.PARAMS:
            v = _design_value(src, k, value)
            ibias = _ibias(src, v, spec.grading.ibias_range_a) if k == "ibias" else ibias
        elif k in CLAIMS:
            figure, unit = CLAIMS[k]
            if figure in claims:
                raise HandInError(f"{src}: {key}: the supply current is claimed twice (Ptot_uW and Isupply_uA)")
            claims[figure] = _claim(src, key, value) * unit / (vdd if k == "ptot_uw" else 1.0)
        elif k not in design.TEXT_KEYS:
            raise HandInError(f"{src}: unknown key '{quote(str(key))}'; known: {_known()}")
    return HandIn(ibias, claims, raw, present=True)


def _design_value(src: str, key: str, value) -> float:
    name, unit = design.PARAMS[key]
    try:
        v = design.parse_param(src, key, value)
    except design.DesignError:
        words = f" (a number, a SPICE suffix, an optional unit word {unit!r})" if unit else ""
        raise HandInError(f"{src}: {name}: '{quote(str(value))}' is not a number{words}") from None
    if v <= 0 and key != "rz":
        raise HandInError(f"{src}: {name}: {v:g} is not positive")
    return v


def _ibias(src: str, ibias: float, bounds: tuple[float, float]) -> float:
    """Inside the spec's range, ends included; the spec file says why the ends are where they are."""
    low, high = bounds
    if ibias < low:
        why = "the mirrors would copy the kit's leakage, not Ibias"
    elif ibias > high:
        why = "Ibias alone would be over the supply current limit (a unit slip?)"
    else:
        return ibias
    raise HandInError(f"{src}: Ibias: {ibias!r} A is outside the lab's range {low:g} A to {high:g} A: {why}")


def _claim(src: str, key, value) -> float:
    v = float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else math.nan
    if not math.isfinite(v):
        raise HandInError(f"{src}: {quote(str(key))}: '{quote(str(value))}' is not a plain number "
                          "(the unit is in the key's name)")
    return v


def _known() -> str:
    return ", ".join([n for n, _ in design.PARAMS.values()] + list(CLAIM_NAMES.values()) + list(design.TEXT_KEYS))
