"""Sign-off in order: GDS, DRC, LVS, the layout's geometry, extraction, the input pair's drain
capacitance, then the post-layout gate: ol and tian on the cell and on the extracted netlist at
the sign-off points, every post-layout row held by both methods at every point. Beside the
steps: each figure's worst post-layout value against its limit and the margin the spec aims for,
and the shift from pre- to post-layout at every point, the worst one of each figure and where.

The drain capacitance is measured on the op-amp's own input pair tile (udamp.floorplan's, the
description the generator draws inside the op-amp) drawn alone and extracted C only by the tile
flow's machinery: in the op-amp's R+C extraction M1's and M2's drains are the nets n1 and x, which
also carry the mirror, M9's gate, Rz and Cc, so their capacitance says nothing of the pair's
matching; the tile's da and db carry the pair alone."""
from __future__ import annotations

import math
import sys
from pathlib import Path

from . import floorplan, layout_flow, layout_geometry, report, sim
from .layout_checks import InputError
from .layout_flow import Step
from .spec import Row, Spec
from .tile import drainsim, flow, parasitics, place

FIGURES = "figures.json"   # in BUILD/signoff: every record of the run, pre- and post-layout, both methods
PAIR_DIR = "input_pair"    # in BUILD/signoff: the input pair tile drawn alone and extracted
POINT_SETS = ("ci", "all")
# The two methods each post-layout row is held by: the lab's open loop, and Tian's loop probe,
# which calls the loop's DC gain loop_gain_db (a figure of its own, held to gain_db's limit)
METHODS = ("ol", "tian")
TIAN_NAMES = {"gain_db": "loop_gain_db"}

Key = tuple[str, float, float | None]   # corner, temperature, supply (None: the spec's)


def figure_name(bench: str, row: str) -> str:
    return TIAN_NAMES.get(row, row) if bench == "tian" else row


def points(spec: Spec, which: str) -> list[Key]:
    """ci: the spec's post-layout points at its supply; all: every corner, temperature and supply
    of the lab 3 suite."""
    if which == "ci":
        return [(c, t, None) for c, t in spec.post_points]
    if which != "all":
        raise ValueError(f"point set {which!r} is none of {', '.join(POINT_SETS)}")
    vdd = spec.conditions["vdd"]
    return [(c, t, None if v == vdd else v) for v in spec.supplies for c in spec.corners for t in spec.temps]


def where(key: Key) -> str:
    corner, temp, vdd = key
    return f"{corner} {temp:g} C" + (f" {vdd:g} V" if vdd is not None else "")


def plan(spec: Spec, keys: list[Key], dut: Path) -> list[sim.Point]:
    """Both methods at every point, Tian's (the longer run) first."""
    out = [p for bench in METHODS for c, t, v in keys
           for p in sim.plan(spec, bench, [c], [t], dut, None if v is None else {"vdd": v})]
    return sorted(out, key=lambda p: p.bench != "tian")


# each step's make target, then its judge, in this order
STEPS = {"gds": layout_flow.judge_gds, "drc": layout_flow.judge_drc, "lvs": layout_flow.judge_lvs,
         "geometry": layout_geometry.judge, "pex": layout_flow.judge_pex}


def layout_steps(build: Path) -> list[Step]:
    steps = []
    for name, judge in STEPS.items():
        layout_flow.make(name, build)
        step = judge(build)
        _progress(step)
        steps.append(step)
        if name == "gds" and not step.passed:
            break
    return steps


def _progress(step: Step) -> None:
    print(f"[signoff] {step.name}: {'pass' if step.passed else 'FAIL'} ({step.detail})", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- drain capacitance of the input pair

def drain_c_step(spec: Spec, folder: Path) -> Step:
    """The op-amp's input pair tile drawn alone (make tile-gds), extracted C only (Magic), its
    drains summed by the parser and solved by ngspice (udamp.tile.drainsim)."""
    try:
        pair = floorplan.describe(sim.CELL_NETLIST)["tiles"]["pair"]
        tile = place.PairTile(**pair["tile"])
        built = flow.describe(tile, folder.resolve())
        drawn = flow.draw(built)
        if not drawn.passed:
            return Step("drain_c", False, f"pair tile {tile.name} not drawn: {drawn.detail}", reported=False)
        netlist = parasitics.extract(built.gds, tile.name, built.folder / "pex" / f"{tile.name}_c.spice")
        sims = drainsim.check(spec, netlist, built.folder / "pex" / "drain_c")
    except (InputError, place.TileError, parasitics.ParasiticsError, RuntimeError) as e:
        return Step("drain_c", False, f"no verdict: {e}", reported=False)
    return judge_drain_c(spec, pair["devices"]["A"], pair["devices"]["B"], sims)


def _signed(c_a: float, c_b: float) -> float:
    """A's drain C above B's, in per cent of their mean (the sign says which is larger)."""
    return (c_a - c_b) / ((c_a + c_b) / 2) * 100


def judge_drain_c(spec: Spec, name_a: str, name_b: str, sims: drainsim.DrainC) -> Step:
    """The wiring C of A's drain against B's (the parser's sums), their imbalance relative to the
    mean against spec tiles.drain_cap_imbalance; ngspice on the same netlist must agree."""
    c_a, c_b = sims.parsed["da"], sims.parsed["db"]
    imbalance = spec.tiles.imbalance(c_a, c_b)
    limit = spec.tiles.drain_cap_imbalance
    off = sims.disagreements()
    t_a, t_b = sims.total["da"], sims.total["db"]
    detail = (f"drain wiring C (Magic, C only, the pair tile alone): {name_a} {c_a * 1e15:.3f} fF, "
              f"{name_b} {c_b * 1e15:.3f} fF, imbalance {_signed(c_a, c_b):+.2f} % (limit {limit * 100:g} %); "
              + (f"parser and ngspice disagree: {'; '.join(off)}" if off else
                 f"ngspice agrees within {sims.bound * 100:g} %")
              + f"; with the devices (information): {name_a} {t_a * 1e15:.3f} fF, {name_b} {t_b * 1e15:.3f} fF, "
              f"imbalance {_signed(t_a, t_b):+.2f} %")
    return Step("drain_c", imbalance <= limit and not off, detail)


# ---------------------------------------------------------------- the post-layout gate

def _index(results: list[sim.Result]) -> dict[tuple[str, Key], sim.Result]:
    return {(r.point.bench, (r.point.corner, r.point.temp, r.point.vdd)): r for r in results}


def _value(results: dict, bench: str, key: Key, row: str) -> float | None:
    r = results.get((bench, key))
    value = r.figures.get(figure_name(bench, row)) if r is not None and not r.error else None
    return None if value is None or math.isnan(value) else value


def run_problems(keys: list[Key], pre: list[sim.Result], post: list[sim.Result]) -> list[str]:
    """Each run of either stage that is missing or gave an error, by method and point."""
    out = []
    for stage, results in ((report.PRE, _index(pre)), (report.POST, _index(post))):
        for key in keys:
            for bench in METHODS:
                r = results.get((bench, key))
                if r is None or r.error:
                    out.append(f"{stage} {bench} at {where(key)}: {'not run' if r is None else r.error}")
    return out


def misses(spec: Spec, keys: list[Key], post: list[sim.Result]) -> list[str]:
    """Per row and method: at how many points the post-layout figure misses the limit (a missing
    figure misses), the worst and where."""
    results, out = _index(post), []
    for name in spec.post_rows:
        row = spec.rows[name]
        for bench in METHODS:
            failing = [(k, _value(results, bench, k, name)) for k in keys
                       if not row.passes(_value(results, bench, k, name))]
            if failing:
                key, value = _worst(row, failing)
                out.append(f"{figure_name(bench, name)} ({bench}) at {len(failing)} of {len(keys)} points, worst "
                           f"{report.eng(value, row.unit)} at {where(key)}")
    return out


def _worst(row: Row, pairs: list[tuple[Key, float | None]]) -> tuple[Key, float | None]:
    """The (point, value) furthest on the failing side: a missing value first."""
    missing = [p for p in pairs if p[1] is None]
    if missing:
        return missing[0]
    return (min if row.sense == "min" else max)(pairs, key=lambda p: p[1])


def margin(row: Row, kind: str, value: float) -> float:
    """How far a figure sits inside the row's limit (negative: outside): in the row's unit for db
    and deg, relative to the limit for rel."""
    inside = value - row.limit if row.sense == "min" else row.limit - value
    return inside / abs(row.limit) if kind == "rel" else inside


def _margin_text(kind: str, value: float, unit: str) -> str:
    return f"{value * 100:+.1f} %" if kind == "rel" else f"{value:+.2f} {unit}"


def _aim_text(kind: str, aim: float, unit: str) -> str:
    return f"{aim * 100:g} %" if kind == "rel" else f"{aim:g} {unit}"


def margin_table(spec: Spec, keys: list[Key], post: list[sim.Result]) -> str:
    """Per row and method: the worst post-layout figure over the points and where, the limit, the
    margin, the spec's aim and whether the margin reaches it (an aim, not a gate)."""
    results = _index(post)
    head = (f"{'figure':<18} {'method':<6} {'worst':>12}  {'at':<18} {'limit':<11} {'margin':>10} "
            f"{'aim':>7}  verdict")
    lines = [head, "-" * len(head)]
    for name in spec.post_rows:
        row = spec.rows[name]
        kind, aim = spec.post_margin_aims.get(name, ("rel", None))
        for bench in METHODS:
            key, value = _worst(row, [(k, _value(results, bench, k, name)) for k in keys])
            got = None if value is None else margin(row, kind, value)
            verdict = "no aim" if aim is None else "met" if got is not None and got >= aim else "short"
            lines.append(f"{figure_name(bench, name):<18} {bench:<6} {report.eng(value, row.unit):>12}  "
                         f"{where(key):<18} {report.limit_text(row.op, row.limit, row.unit):<11} "
                         f"{'missing' if got is None else _margin_text(kind, got, row.unit):>10} "
                         f"{'-' if aim is None else _aim_text(kind, aim, row.unit):>7}  {verdict}")
    return "\n".join(lines)


def shift(row: Row, before: float | None, after: float | None) -> float | None:
    """post - pre: in the row's unit for dB and deg, relative to pre for the rest."""
    if before is None or after is None:
        return None
    if row.unit in report.PLAIN_UNITS:
        return after - before
    return (after - before) / abs(before) if before else None


def _shift_text(row: Row, value: float | None) -> str:
    if value is None:
        return "missing"
    return f"{value:+.2f} {row.unit}" if row.unit in report.PLAIN_UNITS else f"{value * 100:+.2f} %"


def worst_shift(row: Row, shifts: list[tuple[Key, float | None]]) -> tuple[Key, float] | None:
    """The shift furthest toward the limit (the lowest of a min row, the highest of a max row),
    with its sign; None when no point has one."""
    known = [(k, s) for k, s in shifts if s is not None]
    if not known:
        return None
    return (min if row.sense == "min" else max)(known, key=lambda p: p[1])


def shift_tables(spec: Spec, keys: list[Key], pre: list[sim.Result], post: list[sim.Result]) -> tuple[str, str]:
    """Every point: each figure by each method before and after extraction and the shift; then
    each figure's worst shift and where."""
    a, b = _index(pre), _index(post)
    head = (f"{'figure':<18} {'corner':<6} {'temp':>5} {'vdd':>5} {'method':<6} {'pre-layout':>12} "
            f"{'post-layout':>12} {'shift':>11}  result")
    lines, shifts = [head, "-" * len(head)], {}
    for key in keys:
        corner, temp, vdd = key
        for name in spec.post_rows:
            row = spec.rows[name]
            for bench in METHODS:
                before, after = _value(a, bench, key, name), _value(b, bench, key, name)
                moved = shift(row, before, after)
                shifts.setdefault((name, bench), []).append((key, moved))
                lines.append(f"{figure_name(bench, name):<18} {corner:<6} {temp:>5g} "
                             f"{spec.conditions['vdd'] if vdd is None else vdd:>5g} {bench:<6} "
                             f"{report.eng(before, row.unit):>12} {report.eng(after, row.unit):>12} "
                             f"{_shift_text(row, moved):>11}  {'pass' if row.passes(after) else 'FAIL'}")
    head2 = f"{'figure':<18} {'method':<6} {'worst shift':>11}  at"
    worst = [head2, "-" * (len(head2) + 18)]
    for (name, bench), pairs in shifts.items():
        row, found = spec.rows[name], worst_shift(spec.rows[name], pairs)
        text = f"{_shift_text(row, found[1]):>11}  {where(found[0])}" if found else \
            f"{'missing':>11}  (no point has both)"
        worst.append(f"{figure_name(bench, name):<18} {bench:<6} {text}")
    return "\n".join(lines), "\n".join(worst)


def postlayout_step(spec: Spec, keys: list[Key], pre: list[sim.Result], post: list[sim.Result]) -> Step:
    """Every post-layout row holds by both methods at every point, and every run of both stages
    gave its figures (the shift table needs both)."""
    problems, missed = run_problems(keys, pre, post), misses(spec, keys, post)
    if problems or missed:
        shown = problems[:4] + ([f"... {len(problems) - 4} more runs"] if len(problems) > 4 else [])
        return Step("postlayout", False, "; ".join([*shown, *(f"missed: {m}" for m in missed)]))
    return Step("postlayout", True, f"all {len(spec.post_rows)} post-layout rows met by {' and '.join(METHODS)} "
                                    f"at {len(keys)} points")


# ---------------------------------------------------------------- the run

def run(spec: Spec, build: Path, which: str = "ci", workers: int = 1) -> list[Step]:
    """Every sign-off step, printed as it ends, then its table and sections; returns the steps."""
    folder = build / "signoff"
    (folder / FIGURES).unlink(missing_ok=True)   # a failed run leaves no older run's figures behind
    keys = points(spec, which)
    steps = layout_steps(build)
    steps.append(drain_c_step(spec, folder / PAIR_DIR))
    _progress(steps[-1])
    sections = []
    pex = next((s for s in steps if s.name == "pex"), None)
    if pex is not None and pex.passed:
        # the extracted netlist's runs take ten times the cell's: they go first
        post = sim.run_points(spec, plan(spec, keys, build / "pex" / "udamp_ota_pex.spice"), folder / "post", workers)
        pre = sim.run_points(spec, plan(spec, keys, sim.CELL_NETLIST), folder / "pre", workers)
        # the records the unmet list reads: both stages, both methods, each marked with its stage
        report.write_json(report.records(spec, pre, report.PRE) + report.records(spec, post, report.POST),
                          folder / FIGURES)
        steps.append(postlayout_step(spec, keys, pre, post))
        by_point, worst = shift_tables(spec, keys, pre, post)
        sections = [(f"post-layout figures against the rows and the margins the spec aims for "
                     f"(worst of {len(keys)} points, {which}):", margin_table(spec, keys, post)),
                    ("before and after extraction, every point:", by_point),
                    ("worst shift of each figure (toward its limit) and where:", worst)]
    else:
        steps.append(Step("postlayout", False, "not run: no extracted netlist"))
    print(f"{'step':<11} {'result':<6} detail")
    for s in steps:
        print(f"{s.name:<11} {'pass' if s.passed else 'FAIL':<6} {s.detail}")
    for title, text in sections:
        print(f"\n{title}\n{text}")
    return steps
