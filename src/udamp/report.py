"""Judge figures against the spec and print them: one record per figure, corner and temperature."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from .sim import Result
from .spec import Row, Spec, unit_of

PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
            (1e-15, "f")]
# Units whose figures read best without an SI prefix
PLAIN_UNITS = {"dB", "deg", "%"}
# SI units the field prints in another unit, without a prefix: a slew rate in V/us ("5 V/us", as the
# specification's comments and the lab manuals write it), the figure still held in V/s
SHOWN_AS = {"V/s": ("V/us", 1e-6)}


PRE, POST = "pre-layout", "post-layout"


@dataclass
class Record:
    bench: str
    figure: str
    corner: str
    temp: float
    value: float | None
    limit: float | None
    unit: str
    sense: str
    kind: str          # binding, stretch, or info (a figure no row judges here)
    passed: bool | None
    out_of_reach: bool  # the spec declares the row out of reach
    op: str = ""       # the row's comparison as the specification writes it: >=, <=, > or <
    stage: str = PRE   # pre-layout (the cell's netlist) or post-layout (an extraction)
    note: str = ""     # why there is no value (empty when there is one)
    vdd: float | None = None   # the supply when off the spec's: the rows hold at the spec's, so info
    sweep: str = ""    # the sweep step the figure was taken at ("rz_scale=0.5"): info, never judged


def eng(value: float | None, unit: str) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "missing"
    if unit in PLAIN_UNITS:
        return f"{value:.4g} {unit}".strip()
    if unit in SHOWN_AS:
        shown, scale = SHOWN_AS[unit]
        return f"{value * scale:.4g} {shown}"
    mag = abs(value)
    for scale, prefix in PREFIXES:
        if mag >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3e} {unit}"




def _record(spec: Spec, res: Result, name: str, row: Row | None, stage: str) -> Record:
    p = res.point
    value = res.figures.get(name)
    note = "" if value is not None else res.why_missing(name)
    if row is None or p.vdd is not None or p.sweep:
        # a figure no row judges, or any figure at another supply than the specification's or of a circuit
        # a sweep moved off the cell as drawn: information
        return Record(p.bench, name, p.corner, p.temp, value, None, row.unit if row else unit_of(name), "", "info",
                      None, False, stage=stage, note=note, vdd=p.vdd, sweep=p.sweep)
    return Record(p.bench, name, p.corner, p.temp, value, row.limit, row.unit, row.sense, row.kind,
                  row.passes(value), name in spec.out_of_reach, row.op, stage, note)


def records(spec: Spec, results: list[Result], stage: str = PRE) -> list[Record]:
    """Spec rows of each bench first (missing ones fail), then its other figures as info, and
    those the validity rules dropped."""
    out = []
    for res in results:
        rows = spec.rows_of(res.point.bench)
        out += [_record(spec, res, r.name, r, stage) for r in rows]
        judged = {r.name for r in rows}
        out += [_record(spec, res, n, None, stage) for n in dict.fromkeys([*res.figures, *res.notes])
                if n not in judged]
    return out


def derived(point, name: str, value: float, bench: str | None = None) -> Record:
    """A figure udamp derived from a run (a statistic, an estimate, a hand cross-check), filed under
    the point's bench or the one it checks: information."""
    return Record(bench or point.bench, name, point.corner, point.temp, value, None, unit_of(name), "", "info",
                  None, False, vdd=point.vdd, sweep=point.sweep)


def limit_text(op: str, limit: float | None, unit: str) -> str:
    return "" if limit is None else f"{op} {eng(limit, unit)}"


def gate_failures(recs: list[Record], results: list[Result]) -> list[str]:
    """What makes the run fail: a bench error, or a binding row that fails (unless the spec
    declares it out of reach)."""
    bad = [f"{r.point.tag}: {r.error}" for r in results if r.error]
    bad += [f"{r.figure} at {r.corner} {r.temp:g} C = {eng(r.value, r.unit)} (limit {limit_text(r.op, r.limit, r.unit)})"
            for r in recs if r.kind == "binding" and not r.out_of_reach and r.passed is False]
    return bad


def where(r: Record) -> str:
    """The point of a record in short: corner, @supply when off the spec's, the sweep step."""
    return r.corner + (f"@{r.vdd:g}V" if r.vdd is not None else "") + (f" {r.sweep}" if r.sweep else "")


def table(recs: list[Record]) -> str:
    width = max([18, *(len(r.figure) for r in recs)])
    head = f"{'figure':<{width}} {'corner':<6} {'temp':>5}  {'value':>14}  {'limit':>16}  result"
    lines = [head, "-" * len(head)]
    for r in recs:
        if r.passed is None:
            verdict = "info"
        else:
            verdict = ("pass" if r.passed else "FAIL") + (f" ({r.kind})" if r.kind != "binding" else "")
            verdict += " [out of reach]" if r.out_of_reach else ""
        corner = where(r)
        lines.append(f"{r.figure:<{width}} {corner:<6} {r.temp:>5g}  {eng(r.value, r.unit):>14}  "
                     f"{limit_text(r.op, r.limit, r.unit):>16}  {verdict}" + (f"  ({r.note})" if r.note else ""))
    return "\n".join(lines)


def no_figure(r: Record) -> bool:
    """The record holds no figure: none was written, or a NaN."""
    return r.value is None or math.isnan(r.value)


def worst_record(recs: list[Record], sense: str) -> Record:
    """The record furthest on the failing side: a missing (or NaN) figure first, else the lowest
    of a min row and the highest of a max row."""
    missing = [r for r in recs if no_figure(r)]
    if missing:
        return missing[0]
    return (min if sense == "min" else max)(recs, key=lambda r: r.value)


def worst_case(recs: list[Record]) -> str:
    """One line per judged row: its worst value over every point judged (the spec's supply, the
    circuit as drawn), and where."""
    lines = []
    judged = [r for r in recs if r.kind != "info"]
    for name in dict.fromkeys(r.figure for r in judged):
        rows = [r for r in judged if r.figure == name]
        worst = worst_record(rows, rows[0].sense)
        verdict = "pass" if all(r.passed for r in rows) else "FAIL"
        lines.append(f"{name:<18} worst {eng(worst.value, worst.unit):>12} at {where(worst)} {worst.temp:g} C"
                     f"  limit {limit_text(worst.op, worst.limit, worst.unit):<14} {verdict} "
                     f"({worst.kind}{', out of reach' if worst.out_of_reach else ''})  over {len(rows)} points")
    return "\n".join(lines)


def information_records(spec: Spec, name: str, recs: list[Record], every_supply: bool = False) -> list[Record]:
    """The pre-layout records of an information figure from its own bench at the spec's supply (or
    at every supply run), on the circuit as drawn (a sweep's step moves the circuit off it)."""
    bench = spec.lab3.information[name].bench
    return [r for r in recs if r.figure == name and r.bench == bench and r.stage == PRE
            and (every_supply or r.vdd is None) and not r.sweep]


def worst_information(spec: Spec, recs: list[Record], every_supply: bool = False, bench: str | None = None) -> str:
    """One line per information figure of the spec (of one bench, given one), in its order: the
    worst value over every point measured (the highest where a higher figure is worse, the lowest
    where a lower one is; a point without a figure first), and where. No limit, no verdict."""
    width = max([18, *map(len, spec.lab3.information)])
    lines = []
    for name, info in spec.lab3.information.items():
        if bench is not None and info.bench != bench:
            continue
        rows = information_records(spec, name, recs, every_supply)
        if not rows:
            lines.append(f"{name:<{width}} not measured")
            continue
        # worse reads as a row's sense: a max row's worst is its highest figure too
        worst = worst_record(rows, info.worse)
        lines.append(f"{name:<{width}} worst {eng(worst.value, worst.unit):>12} at {where(worst)} {worst.temp:g} C"
                     f"  info (worse: {info.worse})  over {len(rows)} points")
    return "\n".join(lines)


def worst_case_every_supply(spec: Spec, recs: list[Record]) -> str:
    """One line per spec row over every point run, the other supplies included (information: the
    rows hold at the spec's supply), with where; sweep steps left out."""
    lines = []
    for name, row in spec.rows.items():
        rows = [r for r in recs if r.figure == name and r.bench == row.bench and not r.sweep]
        if not rows:
            continue
        worst = worst_record(rows, row.sense)
        meets = sum(row.passes(r.value) for r in rows)
        lines.append(f"{name:<18} worst {eng(worst.value, row.unit):>12} at {where(worst)} {worst.temp:g} C"
                     f"  limit {limit_text(row.op, row.limit, row.unit):<14} met at {meets} of {len(rows)} points")
    return "\n".join(lines)


def write_json(recs: list[Record], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(r) for r in recs], indent=1) + "\n")
