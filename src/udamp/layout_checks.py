"""Layout sign-off checkers for udamp_ota: LVS netlist writer, DRC and LVS report judges.

The kit's tools are poor judges of themselves (run_drc.py exits 1 on any violation, run_lvs.py
exits 0 on a mismatch), so the Makefile ignores their exit codes and these functions read the
reports instead. Standard library only: the checkers must run in any Python the flow has.

Command line (one line of output, exit 0 pass / 1 fail / 2 missing or garbled input):
    python -m udamp.layout_checks drc DIR_OR_LYRDB
    python -m udamp.layout_checks lvs RUN_DIR
    python -m udamp.layout_checks cdl IN.spice OUT.cdl
"""

from __future__ import annotations

import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

# SPICE scale suffixes; 'meg' must be tried before 'm' (milli).
SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")

# What the kit's LVS reader matches, per model: element letter, node count, parameters kept.
# rppd must keep three nodes (a b bulk) or the reader crashes (KIT-NOTES).
LVS_MODELS = {
    "sg13_lv_nmos": ("M", 4, ("w", "l", "ng", "m")),
    "sg13_lv_pmos": ("M", 4, ("w", "l", "ng", "m")),
    "cap_cmim": ("C", 2, ("w", "l")),
    "rppd": ("R", 3, ("w", "l", "b")),
}

MATCH_TEXT = "Netlists match"
MISMATCH_TEXT = "Netlists don't match"


class InputError(Exception):
    """A report or netlist is missing or unreadable: the check cannot judge (exit 2)."""


@dataclass
class Instance:
    """One X-line of the source netlist."""
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance]


class LvsResult(NamedTuple):
    """Unpacks as (matched, reason)."""
    matched: bool
    reason: str


def spice_number(text: str) -> float:
    """'4u' -> 4e-6. Expressions ({..}, expr_eng(..)) raise: the LVS reader needs plain numbers."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise InputError(f"not a plain number: {text!r}")
    value, suffix = float(m.group(1)), m.group(2).lower()
    for name, scale in SCALE:
        if suffix.startswith(name):
            return value * scale
    return value  # no suffix, or a unit word such as 'ohm'


def logical_lines(text: str) -> list[str]:
    """Lines with comments dropped ('*' lines, '$' and ';' tails) and '+' continuations joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _parse_instance(line: str) -> Instance:
    fields = line.split()
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    positional = [f for f in fields if "=" not in f]
    if len(positional) < 3:
        raise InputError(f"instance line too short: {line!r}")
    return Instance(positional[0], positional[1:-1], positional[-1], params)


def parse_subckt(spice_path: str | Path, name: str | None = None) -> Subckt:
    """Read the first (or the named) .subckt of a SPICE file and its X-lines."""
    path = Path(spice_path)
    if not path.is_file():
        raise InputError(f"netlist not found: {path}")
    current: Subckt | None = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and current is None and (name is None or words[1] == name):
            current = Subckt(words[1], words[2:], [])
        elif key == ".ends" and current is not None:
            return current
        elif current is not None and key.startswith("x"):
            current.instances.append(_parse_instance(line))
    raise InputError(f"no complete .subckt {name or ''} in {path}".replace("  ", " "))


def lvs_line(inst: Instance) -> str:
    """One schematic line in the form the kit's LVS matches, e.g. 'M1 d g s b sg13_lv_nmos w=..'."""
    if inst.model not in LVS_MODELS:
        raise InputError(f"{inst.name}: model {inst.model} unknown to the LVS writer")
    letter, n_nodes, keys = LVS_MODELS[inst.model]
    if len(inst.nodes) != n_nodes:
        raise InputError(f"{inst.name}: {inst.model} needs {n_nodes} nodes, has {len(inst.nodes)}")
    name = inst.name[1:] if inst.name[:1].upper() == "X" else inst.name
    if name[:1].upper() != letter:
        name = letter + name
    values = []
    for key in keys:
        if key not in inst.params:
            if key in ("ng", "m", "b"):
                continue  # optional in the kit's models
            raise InputError(f"{inst.name}: parameter {key} missing")
        spice_number(inst.params[key])  # raises on expressions
        values.append(f"{key}={inst.params[key]}")
    return " ".join([name, *inst.nodes, inst.model, *values])


def write_lvs_netlist(spice_path: str | Path, cdl_path: str | Path) -> int:
    """Write the LVS schematic netlist; return the number of devices written. A device whose
    nodes are all one net (a tile's shorted dummy capacitor) is left out: the kit's LVS deletes
    such a device from the layout's netlist (purge_devices) but not from the schematic's."""
    sub = parse_subckt(spice_path)
    body = [lvs_line(inst) for inst in sub.instances if len(set(inst.nodes)) > 1]
    if not body:
        raise InputError(f"{spice_path}: .subckt {sub.name} has no devices")
    text = [f"* LVS netlist of {sub.name}, written from {spice_path} by udamp.layout_checks",
            f".subckt {sub.name} {' '.join(sub.ports)}", *body, f".ends {sub.name}", ""]
    out = Path(cdl_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return len(body)


def _category(item: ET.Element) -> str:
    text = (item.findtext("category") or "").strip()
    return text.strip("'\"") or "?"


def drc_violations(lyrdb_path: str | Path) -> dict[str, int]:
    """Count <item>s per rule in a KLayout report database (the merged *_full.lyrdb)."""
    path = Path(lyrdb_path)
    if not path.is_file():
        raise InputError(f"DRC report not found: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise InputError(f"DRC report is not valid XML: {path}: {exc}") from exc
    if root.tag != "report-database" or root.find("items") is None:
        raise InputError(f"not a KLayout report database (no <items>): {path}")
    counts: dict[str, int] = {}
    for item in root.find("items").iter("item"):
        rule = _category(item)
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def find_full_lyrdb(path: str | Path) -> Path:
    """The merged report: PATH itself if a file, else the single *_full.lyrdb under PATH."""
    path = Path(path)
    if path.is_file():
        return path
    if not path.is_dir():
        raise InputError(f"DRC run folder not found: {path}")
    found = sorted(path.rglob("*_full.lyrdb"))
    if len(found) != 1:
        raise InputError(f"expected one *_full.lyrdb in {path}, found {len(found)}")
    return found[0]


def lvs_result(run_dir: str | Path, strict: bool = False) -> LvsResult:
    """Judge an LVS run by the verdict line in its log, never by the tool's exit code.
    A missing or verdict-less log is a failed result, or raises InputError when strict."""
    try:
        return _lvs_verdict(Path(run_dir))
    except InputError as exc:
        if strict:
            raise
        return LvsResult(False, f"no verdict: {exc}")


def _lvs_verdict(run: Path) -> LvsResult:
    if not run.is_dir():
        raise InputError(f"LVS run folder not found: {run}")
    # KLayout's own log first; run_lvs.py's wrapper log (lvs_run_*.log) repeats its verdict
    logs = sorted(run.rglob("*.log"), key=lambda p: (p.name.startswith("lvs_run_"), str(p)))
    if not logs:
        raise InputError(f"no LVS log (*.log) in {run}")
    texts = {p: p.read_text(errors="replace") for p in logs}
    for log, text in texts.items():   # a mismatch anywhere wins over a match elsewhere
        if MISMATCH_TEXT in text:
            return LvsResult(False, f"{MISMATCH_TEXT} ({log})")
    for log, text in texts.items():
        if MATCH_TEXT in text:
            if not list(run.rglob("*.lvsdb")):
                return LvsResult(False, f"log says match but no .lvsdb in {run}")
            return LvsResult(True, f"{MATCH_TEXT} ({log})")
    raise InputError(f"no LVS verdict in {', '.join(map(str, logs))} (run crashed or cut short?)")


def _cmd_drc(args: list[str]) -> int:
    report = find_full_lyrdb(args[0])
    counts = drc_violations(report)
    total = sum(counts.values())
    if total == 0:
        print(f"DRC PASS: 0 violations ({report})")
        return 0
    rules = ", ".join(f"{k}={v}" for k, v in sorted(counts.items()))
    print(f"DRC FAIL: {total} violations: {rules} ({report})")
    return 1


def _cmd_lvs(args: list[str]) -> int:
    result = lvs_result(args[0], strict=True)
    print(f"LVS {'PASS' if result.matched else 'FAIL'}: {result.reason}")
    return 0 if result.matched else 1


def _cmd_cdl(args: list[str]) -> int:
    n = write_lvs_netlist(args[0], args[1])
    print(f"CDL written: {args[1]} ({n} devices from {args[0]})")
    return 0


COMMANDS = {"drc": (_cmd_drc, 1), "lvs": (_cmd_lvs, 1), "cdl": (_cmd_cdl, 2)}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS or len(argv) != COMMANDS[argv[0]][1] + 1:
        print("usage: python -m udamp.layout_checks drc DIR | lvs RUN_DIR | cdl IN OUT")
        return 2
    func, _ = COMMANDS[argv[0]]
    try:
        return func(argv[1:])
    except InputError as exc:
        print(f"{argv[0].upper()} ERROR: {exc}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
