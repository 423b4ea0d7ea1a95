"""Two checks of a datasheet page.

compare: the committed page against one regenerated from a run, number by number (equal to the
digits printed), then the rest of the text: a stale sheet differs.

hold: every figure the page prints held against the run's records, read back from the page's
own text and judged here without sheet.figures: the typical figure at its point, the worst over
every point measured (the lowest of a `>=` row, the highest of a `<=` row; an information figure's
by the spec's direction of worse) and where, the verdict, the measurements counted, the THD
sweeps, pre- and post-layout, the Monte Carlo statistics. A cell that cannot be read is a problem,
never a pass; a section or a row of the spec missing from the page is one too."""
from __future__ import annotations

import difflib
import math
import re

from .. import report
from ..report import Record
from ..spec import Spec, unit_of
from . import markdown as md

NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?![\w.])")
PREFIX = {"G": 1e9, "M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DIGITS = 4   # significant digits of every figure the page prints (report.eng)
SECTIONS = {"main": md.MAIN_HEADING, "info": "## Information figures", "thd": "## THD sweeps",
            "prepost": "## Before and after extraction", "mc": "## Monte Carlo"}


class SheetError(ValueError):
    """A page that cannot be read as a datasheet."""


# --- committed against regenerated ---------------------------------------------------------------

def numbers(text: str) -> list[tuple[int, str]]:
    """(line number, number as printed) for every number of the page, in order."""
    return [(n, m.group()) for n, line in enumerate(text.splitlines(), 1) for m in NUMBER.finditer(line)]


def compare(committed: str, regenerated: str, name: str = "udamp_ota.md") -> list[str]:
    """What differs, numbers first: each number of the committed page that is not the regenerated
    page's at the same place, then any other difference of text."""
    lines_c, lines_r = committed.splitlines(), regenerated.splitlines()
    a, b = numbers(committed), numbers(regenerated)
    out = [f"line {la}: {x} in the committed sheet, {y} regenerated ({lines_c[la - 1].strip()[:100]!r} against "
           f"{lines_r[lb - 1].strip()[:100]!r})" for (la, x), (lb, y) in zip(a, b) if x != y]
    if len(a) != len(b):
        out.append(f"{len(a)} numbers in the committed sheet, {len(b)} regenerated")
    if not out and committed != regenerated:
        out += [line.rstrip("\n") for line in difflib.unified_diff(
            committed.splitlines(keepends=True), regenerated.splitlines(keepends=True),
            f"{name} (committed)", f"{name} (regenerated)", n=1)]
    return out


# --- the page against the run --------------------------------------------------------------------

def section(text: str, heading: str) -> str:
    start = text.find("\n" + heading)
    if start < 0:
        raise SheetError(f"no section {heading!r} in the sheet")
    end = text.find("\n## ", start + 1)
    return text[start:end if end >= 0 else len(text)]


def table_rows(text: str) -> list[list[str]]:
    """The cells of each table line whose first cell names a figure in backticks."""
    return [[c.strip() for c in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| `")]


def _read(cell: str, unit: str) -> tuple[float, float] | None:
    """A printed figure as (its number as printed, the scale of its prefix); None for "not measured"."""
    if cell == md.NOT_MEASURED:
        return None
    m = re.fullmatch(rf"([-+]?\d+\.?\d*(?:e[-+]?\d+)?) ?([GMkmunpf]?){re.escape(unit)}", cell.strip())
    if m is None or (unit in report.PLAIN_UNITS and m.group(2)):
        raise SheetError(f"cannot read {cell!r} as a figure in {unit}")
    return float(m.group(1)), PREFIX[m.group(2)]


def value(cell: str, unit: str) -> float | None:
    """A printed figure back as a number in SI units; None for "not measured"."""
    read = _read(cell, unit)
    return None if read is None else read[0] * read[1]


def same(cell: str, unit: str, measured: float | None) -> bool:
    """The printed figure is the measured one to the digits printed: the page prints four
    significant digits (report.eng), so the two are within half a unit of the fourth digit of the
    printed number. "not measured" matches only a figure no run holds."""
    read = _read(cell, unit)
    if read is None or measured is None or math.isnan(measured):
        return read is None and (measured is None or math.isnan(measured))
    number, scale = read
    if number == 0:
        return measured == 0
    half_digit = 0.5 * 10 ** (math.floor(math.log10(abs(number))) - (DIGITS - 1)) * scale
    return abs(number * scale - measured) <= half_digit * (1 + 1e-9)


def hold(text: str, spec: Spec, records: list[Record]) -> list[str]:
    """Every problem found holding the page's figures against the records; empty: every figure
    the page prints is the run's."""
    problems: list[str] = []
    for check in (_hold_main, _hold_info, _hold_thd, _hold_pre_post, _hold_mc):
        try:
            problems += check(text, spec, records)
        except SheetError as e:
            problems.append(str(e))
    return problems


def _point(cell: str) -> tuple[str, float, str, str]:
    """'fast -40 C post-layout (tian)' -> (corner, temp, stage, bench)."""
    m = re.fullmatch(r"(\w+) (-?[\d.]+) C( post-layout)? \((\w+)\)", cell)
    if m is None:
        raise SheetError(f"cannot read the point {cell!r}")
    return m.group(1), float(m.group(2)), report.POST if m.group(3) else report.PRE, m.group(4)


def _measurements(records: list[Record], name: str, **keep) -> dict[tuple, float | None]:
    """(bench, corner, temp, stage) -> the first record's value, at the spec's supply on the circuit
    as drawn."""
    out: dict[tuple, float | None] = {}
    for r in records:
        if r.figure == name and r.vdd is None and not r.sweep and all(getattr(r, k) == v for k, v in keep.items()):
            out.setdefault((r.bench, r.corner, r.temp, r.stage), r.value)
    return out


def _rows_by_name(text: str, heading: str, names) -> dict[str, list[str]]:
    rows = {r[0].strip("`"): r for r in table_rows(section(text, heading))}
    missing = [n for n in names if n not in rows]
    if missing:
        raise SheetError(f"{heading}: no line for {', '.join(missing)}")
    return rows


def _hold_worst(name: str, unit: str, sense: str, cells: tuple[str, str, str, str],
                found: dict[tuple, float | None], typ_key: tuple) -> list[str]:
    """The typical, worst, where and count cells of one line against the measurements."""
    typ_cell, worst_cell, where_cell, count_cell = cells
    out = []
    if not same(typ_cell, unit, found.get(typ_key)):
        out.append(f"{name}: typical {typ_cell} is not the run's {report.eng(found.get(typ_key), unit)} at {typ_key}")
    if count_cell != str(len(found)):
        out.append(f"{name}: {count_cell} measurements printed, the run has {len(found)}")
    if not found:
        return out + ([] if worst_cell == md.NOT_MEASURED else [f"{name}: worst {worst_cell} printed, none measured"])
    values = [v for v in found.values() if v is not None]
    truth = None if len(values) < len(found) else (min(values) if sense == "min" else max(values))
    if not same(worst_cell, unit, truth):
        out.append(f"{name}: worst {worst_cell} printed; the run's {'lowest' if sense == 'min' else 'highest'} "
                   f"is {report.eng(truth, unit)}")
    corner, temp, stage, bench = _point(where_cell)
    if not same(worst_cell, unit, found.get((bench, corner, temp, stage))):
        out.append(f"{name}: worst {worst_cell} printed at {where_cell}, where the run has "
                   f"{report.eng(found.get((bench, corner, temp, stage)), unit)}")
    return out


def _hold_main(text: str, spec: Spec, records: list[Record]) -> list[str]:
    rows = _rows_by_name(text, SECTIONS["main"], spec.rows)
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    out = []
    for name, row in spec.rows.items():
        cells = rows[name]
        if len(cells) != 9:
            raise SheetError(f"{name}: {len(cells)} cells in the specification's table, 9 expected")
        found = _measurements(records, name)
        out += _hold_worst(name, row.unit, row.sense, (cells[3], cells[4], cells[5], cells[6]), found,
                           (row.bench, corner, temp, report.PRE))
        verdict = "not measured" if not found else "pass" if all(row.passes(v) for v in found.values()) else "FAIL"
        if cells[8] != verdict:
            out.append(f"{name}: verdict {cells[8]} printed, the run's figures give {verdict}")
        if cells[1] != report.limit_text(row.op, row.limit, row.unit):
            out.append(f"{name}: limit {cells[1]} printed, the spec's is {report.limit_text(row.op, row.limit, row.unit)}")
    return out


def _hold_info(text: str, spec: Spec, records: list[Record]) -> list[str]:
    rows = _rows_by_name(text, SECTIONS["info"], spec.lab3.information)
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    out = []
    for name, info in spec.lab3.information.items():
        cells = rows[name]
        if len(cells) != 8:
            raise SheetError(f"{name}: {len(cells)} cells in the information table, 8 expected")
        found = _measurements(records, name, bench=info.bench, stage=report.PRE)
        out += _hold_worst(name, unit_of(name), info.worse, (cells[3], cells[4], cells[6], cells[7]), found,
                           (info.bench, corner, temp, report.PRE))
    return out


def _hold_thd(text: str, spec: Spec, records: list[Record]) -> list[str]:
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    runs: dict[tuple[float, float], dict[str, float | None]] = {}
    for r in records:
        if r.bench == "thd" and r.sweep and (r.corner, r.temp, r.stage) == (corner, temp, report.PRE):
            step = dict(kv.split("=") for kv in r.sweep.split())
            runs.setdefault((float(step["thd_freq_hz"]), float(step["thd_vpp"])), {})[r.figure] = r.value
    lines = table_rows(section(text, SECTIONS["thd"]))
    sw = spec.lab3.thd_sweep
    if len(lines) != len(set([(sw.sweep_freq_hz, v) for v in sw.vpp] + [(f, sw.sweep_vpp) for f in sw.freq_hz])):
        raise SheetError(f"THD sweeps: {len(lines)} lines, the spec's sweeps have more or fewer steps")
    out = []
    for cells in lines:
        freq, vpp = value(cells[1], "Hz"), float(cells[2].removesuffix(" Vpp"))
        run = runs.get((freq, vpp), {})
        for cell, figure in ((cells[3], "thd_pct"), (cells[4], "thd_pct_xchk")):
            if not same(cell, "%", run.get(figure)):
                out.append(f"THD sweep {cells[1]} {cells[2]}: {figure} {cell} printed, the run has "
                           f"{report.eng(run.get(figure), '%')}")
    return out


def _hold_pre_post(text: str, spec: Spec, records: list[Record]) -> list[str]:
    lines = table_rows(section(text, SECTIONS["prepost"]))
    out, seen = [], set()
    for cells in lines:
        name = cells[0].strip("`")
        if name not in spec.post_rows:
            raise SheetError(f"before and after extraction: {name} is not a post-layout row")
        corner, temp = cells[1].removesuffix(" C").rsplit(" ", 1)
        unit = spec.rows[name].unit
        for cell, stage in ((cells[3], report.PRE), (cells[4], report.POST)):
            truth = _measurements(records, name, stage=stage).get((cells[2], corner, float(temp), stage))
            if not same(cell, unit, truth):
                out.append(f"{name} {cells[1]} {cells[2]} {stage}: {cell} printed, the run has {report.eng(truth, unit)}")
        seen.add((name, corner, float(temp)))
    wanted = {(n, c, float(t)) for n in spec.post_rows for c, t in spec.post_points}
    if wanted - seen:
        out.append(f"before and after extraction: no line for {sorted(wanted - seen)}")
    return out


def _hold_mc(text: str, spec: Spec, records: list[Record]) -> list[str]:
    part = section(text, SECTIONS["mc"])
    blocks = re.split(r"\n### ", part)[1:]
    stats = {(r.corner, r.temp, r.figure): r.value for r in records
             if r.bench in ("ol_mc", "offset_mc") and r.stage == report.PRE and r.vdd is None and not r.sweep}
    points = {(c, t) for c, t, _ in stats}
    out = []
    if len(blocks) != len(points):
        out.append(f"Monte Carlo: {len(blocks)} points printed, the run has {len(points)}")
    for block in blocks:
        corner, temp = block.splitlines()[0].removesuffix(" C").rsplit(" ", 1)
        key = (corner, float(temp))
        for cells in table_rows(block):
            name = cells[0].strip("`")
            for cell, kind in zip(cells[1:], ("mean", "sigma", "min", "max")):
                truth = stats.get((*key, f"{kind}_{name}"))
                if not same(cell, unit_of(name), truth):
                    out.append(f"Monte Carlo {corner} {temp} C {kind} of {name}: {cell} printed, the run has "
                               f"{report.eng(truth, unit_of(name))}")
        m = re.search(r"`offset_sigma_v` \(offset_mc\) (.+?); Pelgrom estimate (.+?)\.\n", block + "\n")
        if m is None:
            raise SheetError(f"Monte Carlo {corner} {temp} C: no offset_sigma_v line")
        for cell, figure in ((m.group(1), "offset_sigma_v"), (m.group(2), "pelgrom_sigma_v")):
            if not same(cell, "V", stats.get((*key, figure))):
                out.append(f"Monte Carlo {corner} {temp} C: {figure} {cell} printed, the run has "
                           f"{report.eng(stats.get((*key, figure)), 'V')}")
    return out
