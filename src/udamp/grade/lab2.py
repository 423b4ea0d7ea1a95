"""Lab 2's grade of one hand-in: which benches run where, and the rubric's points for what they
measured. The benches print figures, the spec's rows judge them, the rubric (spec `grading`) gives
the points; nothing here decides a limit."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import sim
from ..hand import measured
from ..spec import Row, Rubric, Spec
from .handin import HandIn

# the bench whose open-loop sweep gives the second pole and the zero the claims are held against
SWEEP_BENCH = "ol"
# the claims read from a fit of that sweep, not printed by the bench
FITTED = {"p2_hz": "second pole", "zero_hz": "zero"}


@dataclass(frozen=True)
class GradeRow:
    figure: str
    corner: str
    temp: float
    value: float | None     # a claim row: the claimed figure
    limit: float | None     # a claim row: the measured figure
    sense: str              # min | max; a claim row: the tolerance, e.g. "within 10 %"
    passed: bool
    points: int
    max_points: int
    kind: str               # binding | bonus | claim
    note: str = ""          # why the row has no figure (no claim, or no measured figure); empty with one


def grid(rubric: Rubric, corners: list[str] | None, temps: list[float] | None) -> list[tuple[str, float]]:
    """Each corner at each temperature, once: a corner or temperature asked for twice is one point
    (else its rows, and their maxima, would count twice)."""
    return [(c, float(t)) for c in dict.fromkeys(corners or [rubric.corner])
            for t in dict.fromkeys(float(t) for t in temps or [rubric.temp])]


def _benches(spec: Spec, names) -> list[str]:
    return list(dict.fromkeys(spec.rows[n].bench for n in names))


def _where(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], bench: str,
           corner: str, temp: float) -> tuple[str, float] | None:
    """Where a bench runs for one point of the grid: there; a Monte Carlo bench at the rubric's
    corner (offset at typ, with the spec's seed), once per temperature (None for the other corners)."""
    if bench not in spec.mc_benches:
        return corner, temp
    return (rubric.corner, temp) if corner == points[0][0] else None


def plan(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], dut: Path,
         ibias: float | None) -> list[sim.Point]:
    """Every bench of the rubric's rows at each point (_where), and the sweep bench at the lab's
    own point, where the claims are held."""
    over = {"ibias": ibias} if ibias is not None else {}
    benches = _benches(spec, [*rubric.rows, *rubric.bonus])
    wanted = [(b, *w) for c, t in points for b in benches if (w := _where(spec, rubric, points, b, c, t))]
    if rubric.claims:
        wanted.append((SWEEP_BENCH, rubric.corner, rubric.temp))
    out = []
    for b, c, t in dict.fromkeys(wanted):
        out += sim.plan(spec, b, [c], [t], dut, overrides=over)
    return out


def _at(results: list[sim.Result], bench: str, corner: str, temp: float) -> sim.Result | None:
    return next((r for r in results if (r.point.bench, r.point.corner, r.point.temp) == (bench, corner, temp)), None)


def _value(res: sim.Result | None, name: str) -> float | None:
    v = res.figures.get(name) if res else None
    return None if v is None or math.isnan(v) else v


def _why_missing(res: sim.Result | None, name: str) -> str:
    """Why a run has no (finite) figure `name`: what the run says, or that it did not run."""
    if res is None:
        return "not simulated"
    return "ngspice gave nan" if name in res.figures else res.why_missing(name)


def _row(row: Row, res: sim.Result | None, corner: str, temp: float, points: int,
         kind: str) -> GradeRow:
    value = _value(res, row.name)
    passed = row.passes(value)
    return GradeRow(row.name, corner, temp, value, row.limit, row.sense, passed,
                    points if passed else 0, points, kind, "" if value is not None else _why_missing(res, row.name))


def measured_figures(spec: Spec, rubric: Rubric, results: list[sim.Result]) -> dict[str, float]:
    """The figures the claims are held against, at the lab's point: the sweep bench's rows, and
    the second pole and the zero (Hz, magnitudes) of a rational fit of its open-loop sweep."""
    return _measured(spec, rubric, results)[0]


def _measured(spec: Spec, rubric: Rubric, results: list[sim.Result]) -> tuple[dict, dict[str, str]]:
    """measured_figures, and why each one that is missing is."""
    res = _at(results, SWEEP_BENCH, rubric.corner, rubric.temp)
    out = {n: _value(res, n) for n in rubric.claims if n in spec.rows and spec.rows[n].bench == SWEEP_BENCH}
    why = {n: _why_missing(res, n) for n, v in out.items() if v is None}
    fitted, fit_why = _fit(res, out.get("ugb_hz") or _value(res, "ugb_hz"))
    return out | fitted, why | fit_why


def _fit(res: sim.Result | None, ugb: float | None) -> tuple[dict, dict[str, str]]:
    """The second pole and the zero (Hz, magnitudes) of a rational fit of the open-loop sweep
    around the UGB; the reason for each the fit does not give."""
    out = dict.fromkeys(FITTED)
    if not ugb:
        return out, dict.fromkeys(FITTED, f"no UGB to fit the open-loop sweep around: {_why_missing(res, 'ugb_hz')}")
    if res.folder is None:
        return out, dict.fromkeys(FITTED, "no open-loop sweep to fit")
    try:
        pz = measured.pole_zero(*measured.read_sweep(res.folder), wu=2 * math.pi * ugb)
    except (measured.MeasureError, ValueError, ArithmeticError):   # (their text names the run folder)
        return out, dict.fromkeys(FITTED, "the fit of the open-loop sweep failed")
    if len(pz.poles) > 1:
        out["p2_hz"] = float(abs(pz.poles[1]) / (2 * math.pi))
    if pz.zeros:
        out["zero_hz"] = float(abs(pz.zeros[0]) / (2 * math.pi))
    return out, {n: f"the fit of the open-loop sweep found no {what}" for n, what in FITTED.items() if out[n] is None}


def _tolerance_text(spec: Spec, name: str) -> str:
    kind, bound = spec.grading.claim_tolerance[name]
    return {"rel": f"within {bound * 100:g} %", "db": f"within {bound:g} dB", "deg": f"within {bound:g} deg"}[kind]


def _claim_rows(spec: Spec, rubric: Rubric, handin: HandIn, results: list[sim.Result]) -> list[GradeRow]:
    """Every claim the rubric scores; one the hand-in does not make (no .yaml) earns nothing."""
    meas, why = _measured(spec, rubric, results)
    rows = []
    for name, points in rubric.claims.items():
        claimed, got = handin.claims.get(name), meas.get(name)
        ok = claimed is not None and got is not None and bool(spec.grading.claim_within(
            name, abs(claimed) if name == "zero_hz" else claimed, got))
        rows.append(GradeRow(name, rubric.corner, rubric.temp, claimed, got, _tolerance_text(spec, name), ok,
                             points if ok else 0, points, "claim", _claim_note(name, claimed, got, why)))
    return rows


def _claim_note(name: str, claimed: float | None, got: float | None, why: dict[str, str]) -> str:
    if claimed is None:
        return "no claim"
    return "" if got is not None else f"no measured {name}: {why.get(name, 'not measured')}"


def grade(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], handin: HandIn,
          results: list[sim.Result]) -> list[GradeRow]:
    """Binding rows at each point (Monte Carlo rows at the rubric's corner), then bonus rows, then
    the claims at the lab's point."""
    rows = []
    for kind, table in (("binding", rubric.rows), ("bonus", rubric.bonus)):
        for c, t in points:
            for name, pts in table.items():
                row = spec.rows[name]
                if where := _where(spec, rubric, points, row.bench, c, t):
                    rows.append(_row(row, _at(results, row.bench, *where), *where, pts, kind))
    return rows + _claim_rows(spec, rubric, handin, results)


# the parts of a grade, each with its own maximum: the binding rows, the claims, and the stretch
# rows' bonus; the total is binding rows and claims only, so that no total exceeds its maximum
PARTS = ("binding", "claim", "bonus")   # GradeRow.kind of each


def scores(rows: list[GradeRow]) -> dict[str, int]:
    """Points and maximum of each part (binding_points, binding_max, claim_..., bonus_...) and the
    total (total_points, total_max: binding rows and claims; the bonus stays apart)."""
    out = {}
    for kind in PARTS:
        out[f"{kind}_points"] = sum(r.points for r in rows if r.kind == kind)
        out[f"{kind}_max"] = sum(r.max_points for r in rows if r.kind == kind)
    out["total_points"] = out["binding_points"] + out["claim_points"]
    out["total_max"] = out["binding_max"] + out["claim_max"]
    return out


def maxima(spec: Spec, rubric: Rubric, points: list[tuple[str, float]]) -> dict[str, int]:
    """Each part's maximum for this grid of points, from the rows a grade there holds (every row
    once, Monte Carlo rows once per temperature, claims once): the same rows grade() writes."""
    return {k: v for k, v in scores(grade(spec, rubric, points, HandIn(), [])).items() if k.endswith("_max")}


def as_dicts(rows: list[GradeRow]) -> list[dict]:
    return [asdict(r) for r in rows]
