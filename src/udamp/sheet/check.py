"""Two checks of a datasheet page.

compare: the committed page against one regenerated from a run, number by number (equal to the
digits printed), then the rest of the text: a stale sheet differs.

hold: the page's tables held against the run's records and the spec, read back from the page's own
text and judged here without sheet.figures: in the specification's table each row's limit, kind,
own conditions, typical figure at its point, worst over every point measured (the lowest of a `>=`
row, the highest of a `<=` row) and where, the measurements counted, the margin and the verdict
(pass only where the row's own bench measured every point a complete run does); each information
figure's conditions, direction of worse, typical, worst and where; each THD sweep step once; every
line before and after extraction (figure, point and bench as the run measured them), its shift and
verdict; every Monte Carlo statistic. Two runs of one point that disagree are a problem too. A cell
that cannot be read, a section, a line or a row of the spec missing, or a run with no records at
all is a problem, never a pass."""
from __future__ import annotations

import difflib
import math
import re

from .. import report
from ..report import Record
from ..spec import Row, Spec, unit_of
from . import figures as fig, markdown as md

NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?![\w.])")
PREFIX = {"G": 1e9, "M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DIGITS = 4   # significant digits of every figure the page prints (report.eng)
SECTIONS = {"main": md.MAIN_HEADING, "info": "## Information figures", "thd": "## THD sweeps",
            "prepost": "## Before and after extraction", "mc": "## Monte Carlo"}
MAIN_CELLS, INFO_CELLS, PREPOST_CELLS = 10, 8, 8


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


# --- reading the page ----------------------------------------------------------------------------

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
    shown, scale = report.SHOWN_AS.get(unit, (unit, None))
    m = re.fullmatch(rf"([-+]?\d+\.?\d*(?:e[-+]?\d+)?) ?([GMkmunpf]?){re.escape(shown)}", cell.strip())
    if m is None or ((unit in report.PLAIN_UNITS or scale) and m.group(2)):
        raise SheetError(f"cannot read {cell!r} as a figure in {shown}")
    return float(m.group(1)), 1 / scale if scale else PREFIX[m.group(2)]


def value(cell: str, unit: str) -> float | None:
    """A printed figure back as a number in SI units; None for "not measured"."""
    read = _read(cell, unit)
    return None if read is None else read[0] * read[1]


def within_digits(number: float, measured: float, scale: float = 1.0) -> bool:
    """number (printed with DIGITS significant digits, times scale) is measured to the digits printed:
    within half a unit of its last significant digit."""
    if number == 0:
        return measured == 0
    half_digit = 0.5 * 10 ** (math.floor(math.log10(abs(number))) - (DIGITS - 1)) * scale
    return abs(number * scale - measured) <= half_digit * (1 + 1e-9)


def same(cell: str, unit: str, measured: float | None) -> bool:
    """The printed figure is the measured one to the digits printed. "not measured" matches only a
    figure no run holds."""
    read = _read(cell, unit)
    if read is None or measured is None or math.isnan(measured):
        return read is None and (measured is None or math.isnan(measured))
    return within_digits(read[0], measured, read[1])


def _point(cell: str) -> tuple[str, float, str, str]:
    """'fast -40 C post-layout (tian)' -> (corner, temp, stage, bench)."""
    m = re.fullmatch(r"(\w+) (-?[\d.]+) C( post-layout)? \((\w+)\)", cell)
    if m is None:
        raise SheetError(f"cannot read the point {cell!r}")
    return m.group(1), float(m.group(2)), report.POST if m.group(3) else report.PRE, m.group(4)


def _corner_temp(cell: str) -> tuple[str, float]:
    m = re.fullmatch(r"(\w+) (-?[\d.]+) C", cell)
    if m is None:
        raise SheetError(f"cannot read the point {cell!r}")
    return m.group(1), float(m.group(2))


def _rows_by_name(text: str, heading: str, names, cells: int) -> dict[str, list[str]]:
    rows: dict[str, list[str]] = {}
    for r in table_rows(section(text, heading)):
        if len(r) != cells:
            raise SheetError(f"{heading}: {r[0]} has {len(r)} cells, {cells} expected")
        if r[0] in rows:
            raise SheetError(f"{heading}: {r[0]} printed twice")
        rows[r[0].strip("`")] = r
    missing = [n for n in names if n not in rows]
    if missing:
        raise SheetError(f"{heading}: no line for {', '.join(missing)}")
    return rows


# --- the page against the run --------------------------------------------------------------------

def hold(text: str, spec: Spec, records: list[Record]) -> list[str]:
    """Every problem found holding the page against the records and the spec; empty: every figure
    the page prints in its tables is the run's."""
    if not records:
        return ["the run holds no figure records: a sheet of nothing is no datasheet"]
    problems = _disagreeing(records)
    for check in (_hold_main, _hold_info, _hold_thd, _hold_pre_post, _hold_mc):
        try:
            problems += check(text, spec, records)
        except (SheetError, ValueError, IndexError) as e:   # a cell or line the check cannot read
            problems.append(f"{check.__name__.removeprefix('_hold_')}: {e}")
    return problems


def _measurements(records: list[Record], name: str, **keep) -> dict[tuple, float | None]:
    """(bench, corner, temp, stage) -> the figure, at the spec's supply on the circuit as drawn."""
    out: dict[tuple, float | None] = {}
    for r in records:
        if r.figure == name and r.vdd is None and not r.sweep and all(getattr(r, k) == v for k, v in keep.items()):
            out.setdefault((r.bench, r.corner, r.temp, r.stage), r.value)
    return out


def _disagreeing(records: list[Record]) -> list[str]:
    """Two runs of one figure at one point (the sign-off re-runs the cell at its points) must agree:
    the page shows one of them."""
    seen: dict[tuple, float | None] = {}
    out = []
    for r in records:
        key = (r.bench, r.figure, r.corner, r.temp, r.stage, r.vdd, r.sweep)
        if key in seen and seen[key] != r.value and not (seen[key] is not None and r.value is not None
                                                         and math.isclose(seen[key], r.value, rel_tol=1e-9)):
            out.append(f"{r.figure} ({r.bench}) at {r.corner} {r.temp:g} C {r.stage}: two runs disagree, "
                       f"{seen[key]} and {r.value}")
        seen.setdefault(key, r.value)
    return out


def _hold_worst(name: str, unit: str, sense: str, cells: tuple[str, str, str, str],
                found: dict[tuple, float | None], typ_key: tuple) -> tuple[list[str], float | None]:
    """The typical, worst, where and count cells of one line against the measurements; the worst."""
    typ_cell, worst_cell, where_cell, count_cell = cells
    out = []
    if not same(typ_cell, unit, found.get(typ_key)):
        out.append(f"{name}: typical {typ_cell} is not the run's {report.eng(found.get(typ_key), unit)} at {typ_key}")
    if count_cell != str(len(found)):
        out.append(f"{name}: {count_cell} measurements printed, the run has {len(found)}")
    if not found:
        return out + ([] if worst_cell == md.NOT_MEASURED else [f"{name}: worst {worst_cell} printed, none measured"]), None
    values = [v for v in found.values() if v is not None and not math.isnan(v)]
    truth = None if len(values) < len(found) else (min(values) if sense == "min" else max(values))
    if not same(worst_cell, unit, truth):
        out.append(f"{name}: worst {worst_cell} printed; the run's {'lowest' if sense == 'min' else 'highest'} "
                   f"is {report.eng(truth, unit)}")
    corner, temp, stage, bench = _point(where_cell)
    if not same(worst_cell, unit, found.get((bench, corner, temp, stage))):
        out.append(f"{name}: worst {worst_cell} printed at {where_cell}, where the run has "
                   f"{report.eng(found.get((bench, corner, temp, stage)), unit)}")
    return out, truth


def _margin_ok(cell: str, row: Row, worst: float | None) -> bool:
    if worst is None:
        return cell == md.NOT_MEASURED
    inside = worst - row.limit if row.sense == "min" else row.limit - worst
    if row.unit == "%":
        m = re.fullmatch(r"([-+][\d.e+-]+) percentage points", cell)
        return m is not None and within_digits(float(m.group(1)), inside)
    if row.unit in fig.ABSOLUTE_MARGIN_UNITS:
        m = re.fullmatch(rf"([-+][\d.e+-]+) {re.escape(row.unit)}", cell)
        return m is not None and within_digits(float(m.group(1)), inside)
    m = re.fullmatch(r"([-+][\d.e+-]+) % of the limit", cell)
    return m is not None and within_digits(float(m.group(1)), inside / abs(row.limit) * 100)


def _verdict(spec: Spec, row: Row, found: dict[tuple, float | None]) -> str:
    """The row's verdict from its measurements: FAIL on a miss; pass only where the row's own bench
    measured every point a complete run does."""
    if not found:
        return md.NOT_MEASURED
    if not all(row.passes(v) for v in found.values()):
        return "FAIL"
    corners = [spec.nominal_corner, *spec.extreme_corners] if row.bench in spec.mc_benches else list(spec.corners)
    want = {(c, float(t), report.PRE) for c in corners for t in spec.temps}
    if row.name in spec.post_rows:
        want |= {(c, float(t), report.POST) for c, t in spec.post_points}
    have = {(c, t, s) for (b, c, t, s), v in found.items() if b == row.bench and v is not None and not math.isnan(v)}
    short = len(want - have)
    return "pass" if not short else f"incomplete ({len(want) - short} of {len(want)} points)"


def _hold_main(text: str, spec: Spec, records: list[Record]) -> list[str]:
    rows = _rows_by_name(text, SECTIONS["main"], spec.rows, MAIN_CELLS)
    if len(rows) != len(spec.rows):
        return [f"the specification's table prints {len(rows)} rows, the spec has {len(spec.rows)}"]
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    out = []
    for name, row in spec.rows.items():
        c = rows[name]
        found = _measurements(records, name)
        problems, worst = _hold_worst(name, row.unit, row.sense, (c[4], c[5], c[6], c[7]), found,
                                      (row.bench, corner, temp, report.PRE))
        out += problems
        expected = {"limit": report.limit_text(row.op, row.limit, row.unit), "kind": row.kind,
                    "own conditions": md.conditions(row.at), "verdict": _verdict(spec, row, found)}
        for (what, want), cell in zip(expected.items(), (c[1], c[2], c[3], c[9])):
            if cell != want:
                out.append(f"{name}: {what} {cell} printed, {want} from the spec and the run")
        if not _margin_ok(c[8], row, worst):
            out.append(f"{name}: margin {c[8]} printed is not the worst figure's distance to the limit")
    return out


def _hold_info(text: str, spec: Spec, records: list[Record]) -> list[str]:
    rows = _rows_by_name(text, SECTIONS["info"], spec.lab3.information, INFO_CELLS)
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    conds = spec.bench_conditions()
    out = []
    for name, info in spec.lab3.information.items():
        c = rows[name]
        found = _measurements(records, name, bench=info.bench, stage=report.PRE)
        out += _hold_worst(name, unit_of(name), info.worse, (c[3], c[4], c[6], c[7]), found,
                           (info.bench, corner, temp, report.PRE))[0]
        worse = "highest" if info.worse == "max" else "lowest"
        at = md.conditions((n, conds[n]) for n in fig.INFO_CONDITIONS[name])
        for what, cell, want in (("bench", c[1], info.bench), ("conditions", c[2], at), ("worse is", c[5], worse)):
            if cell != want:
                out.append(f"{name}: {what} {cell} printed, the spec's is {want}")
    return out


def _hold_thd(text: str, spec: Spec, records: list[Record]) -> list[str]:
    corner, temp = spec.nominal_corner, float(spec.lab3.rz_temp)
    runs: dict[tuple[float, float], dict[str, float | None]] = {}
    for r in records:
        if r.bench == "thd" and r.sweep and (r.corner, r.temp, r.stage, r.vdd) == (corner, temp, report.PRE, None):
            step = dict(kv.split("=") for kv in r.sweep.split())
            runs.setdefault((float(step["thd_freq_hz"]), float(step["thd_vpp"])), {})[r.figure] = r.value
    sw = spec.lab3.thd_sweep
    steps = list(dict.fromkeys([(sw.sweep_freq_hz, v) for v in sw.vpp] + [(f, sw.sweep_vpp) for f in sw.freq_hz]))
    lines = table_rows(section(text, SECTIONS["thd"]))
    out, printed = [], []
    for cells in lines:
        vpp = float(cells[2].removesuffix(" Vpp"))
        step = next((s for s in steps if same(cells[1], "Hz", s[0]) and s[1] == vpp), None)
        if step is None:
            out.append(f"THD sweep {cells[1]} {cells[2]}: not a step of the spec's sweeps")
            continue
        printed.append(step)
        run = runs.get(step, {})
        for cell, figure in ((cells[3], "thd_pct"), (cells[4], "thd_pct_xchk")):
            if not same(cell, "%", run.get(figure)):
                out.append(f"THD sweep {cells[1]} {cells[2]}: {figure} {cell} printed, the run has "
                           f"{report.eng(run.get(figure), '%')}")
    if sorted(printed) != sorted(steps):
        out.append(f"THD sweeps: the page prints the steps {sorted(printed)}, the spec's sweeps are {sorted(steps)}")
    return out


def _hold_pre_post(text: str, spec: Spec, records: list[Record]) -> list[str]:
    out, seen = [], []
    for cells in table_rows(section(text, SECTIONS["prepost"])):
        if len(cells) != PREPOST_CELLS:
            raise SheetError(f"before and after extraction: {cells[0]} has {len(cells)} cells, {PREPOST_CELLS} expected")
        name = cells[0].strip("`")
        if name not in spec.post_rows:
            raise SheetError(f"before and after extraction: {name} is not a post-layout row")
        row = spec.rows[name]
        corner, temp = _corner_temp(cells[1])
        at = {stage: _measurements(records, name, stage=stage).get((cells[2], corner, temp, stage))
              for stage in (report.PRE, report.POST)}
        for cell, stage in ((cells[3], report.PRE), (cells[4], report.POST)):
            if not same(cell, row.unit, at[stage]):
                out.append(f"{name} {cells[1]} {cells[2]} {stage}: {cell} printed, the run has "
                           f"{report.eng(at[stage], row.unit)}")
        out += _shift_and_verdict(name, cells, row, at[report.PRE], at[report.POST])
        seen.append((name, corner, temp, cells[2]))
    post = {(r.figure, r.corner, r.temp, r.bench) for r in records if r.stage == report.POST and r.vdd is None
            and not r.sweep and r.figure in spec.post_rows}
    want = post | {(n, c, float(t), spec.rows[n].bench) for n in spec.post_rows for c, t in spec.post_points}
    if sorted(seen) != sorted(want):
        out.append(f"before and after extraction: lines {sorted(set(want) - set(seen))} missing, "
                   f"{sorted(set(seen) - want) or 'none'} not the run's, {len(seen) - len(set(seen))} printed twice")
    return out


def _shift_and_verdict(name: str, cells: list[str], row: Row, pre: float | None, post: float | None) -> list[str]:
    out = []
    verdict = md.NOT_MEASURED if post is None else "pass" if row.passes(post) else "FAIL"
    if cells[7] != verdict:
        out.append(f"{name} {cells[1]} {cells[2]}: verdict {cells[7]} printed, the post-layout figure gives {verdict}")
    if pre is None or post is None:
        return out + ([] if cells[5] == md.NOT_MEASURED else [f"{name} {cells[1]}: a shift printed without both figures"])
    absolute = row.unit in fig.ABSOLUTE_MARGIN_UNITS
    m = re.fullmatch(rf"([-+][\d.e+-]+) {re.escape(row.unit) if absolute else '%'}", cells[5])
    shift = post - pre if absolute else (post - pre) / abs(pre) * 100
    if m is None or not within_digits(float(m.group(1)), shift):
        out.append(f"{name} {cells[1]} {cells[2]}: shift {cells[5]} printed, the run's is {shift:+.4g}")
    return out


def _hold_mc(text: str, spec: Spec, records: list[Record]) -> list[str]:
    part = section(text, SECTIONS["mc"])
    blocks = re.split(r"\n### ", part)[1:]
    stats = {(r.corner, r.temp, r.figure): r.value for r in records
             if r.bench in (fig.MC_BENCH, fig.OFFSET_BENCH) and r.stage == report.PRE and r.vdd is None and not r.sweep}
    points = sorted({(c, t) for c, t, _ in stats})
    out = []
    printed = [_corner_temp(b.splitlines()[0]) for b in blocks]
    if sorted(printed) != points:
        out.append(f"Monte Carlo: the page prints the points {sorted(printed)}, the run has {points}")
    for block, key in zip(blocks, printed):
        where = f"Monte Carlo {key[0]} {key[1]:g} C"
        lines = {cells[0].strip("`"): cells for cells in table_rows(block)}
        if sorted(lines) != sorted(fig.MC_FIGURES) or any(len(c) != 1 + len(fig.MC_STATS) for c in lines.values()):
            out.append(f"{where}: the table holds {sorted(lines)}, each with its {', '.join(fig.MC_STATS)}; "
                       f"{sorted(fig.MC_FIGURES)} expected")
            continue
        for name, cells in lines.items():
            for cell, kind in zip(cells[1:], fig.MC_STATS):
                truth = stats.get((*key, f"{kind}_{name}"))
                if not same(cell, unit_of(name), truth):
                    out.append(f"{where} {kind} of {name}: {cell} printed, the run has {report.eng(truth, unit_of(name))}")
        m = re.search(r"`offset_sigma_v` \(offset_mc\) (.+?); Pelgrom estimate (.+?)\.\n", block + "\n")
        if m is None:
            raise SheetError(f"{where}: no offset_sigma_v line")
        for cell, figure in ((m.group(1), "offset_sigma_v"), (m.group(2), "pelgrom_sigma_v")):
            if not same(cell, "V", stats.get((*key, figure))):
                out.append(f"{where}: {figure} {cell} printed, the run has {report.eng(stats.get((*key, figure)), 'V')}")
    return out
