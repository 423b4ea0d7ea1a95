"""Sign-off in order: GDS, DRC, LVS, extraction, then ol on the extracted netlist at the spec's
post-layout points (typical and the two extremes), each a gate."""
from __future__ import annotations

import sys
from pathlib import Path

from . import layout_flow, report, sim
from .layout_flow import Step
from .spec import Spec

FIGURES = "figures.json"   # in BUILD/signoff: every ol record of the run, pre- and post-layout


def layout_steps(build: Path) -> list[Step]:
    steps = []
    for name in ("gds", "drc", "lvs", "pex"):
        step = layout_flow.run_step(name, build)
        print(f"[signoff] {name}: {'pass' if step.passed else 'FAIL'} ({step.detail})", file=sys.stderr, flush=True)
        steps.append(step)
        if name == "gds" and not step.passed:
            break
    return steps


def ol_at_post_points(spec: Spec, dut: Path, runs: Path) -> list[sim.Result]:
    points = [p for corner, temp in spec.post_points for p in sim.plan(spec, "ol", [corner], [temp], dut)]
    return sim.run_points(spec, points, runs, workers=len(points))


def _at(results: list[sim.Result], corner: str, temp: float) -> sim.Result | None:
    return next((r for r in results if (r.point.corner, r.point.temp) == (corner, temp)), None)


def postlayout_step(spec: Spec, pre: list[sim.Result], post: list[sim.Result]) -> tuple[Step, str]:
    """Every post-layout row holds on the extracted netlist at every post-layout point; the table
    shows both sides."""
    head = f"{'figure':<18} {'corner':<6} {'temp':>5} {'pre-layout':>14} {'post-layout':>14}  {'limit':>14}  result"
    lines, failed, errors = [head, "-" * len(head)], [], []
    for corner, temp in spec.post_points:
        a, b = _at(pre, corner, temp), _at(post, corner, temp)
        errors += [f"{corner} {temp:g} C: {b.error if b else 'not run'}"] if b is None or b.error else []
        for name in spec.post_rows:
            row = spec.rows[name]
            before = a.figures.get(name) if a else None
            after = b.figures.get(name) if b else None
            ok = row.passes(after)
            failed += [] if ok else [f"{name} at {corner} {temp:g} C"]
            lines.append(f"{name:<18} {corner:<6} {temp:>5g} {report.eng(before, row.unit):>14} "
                         f"{report.eng(after, row.unit):>14}  {report.limit_text(row.op, row.limit, row.unit):>14}  "
                         f"{'pass' if ok else 'FAIL'}")
    detail = f"all post-layout rows met at {len(spec.post_points)} points" if not failed else \
        f"missed: {', '.join(failed)}"
    if errors:
        detail = "; ".join(errors)
    return Step("postlayout", not failed and not errors, detail), "\n".join(lines)


def run(spec: Spec, build: Path) -> int:
    folder = build / "signoff"
    (folder / FIGURES).unlink(missing_ok=True)   # a failed run leaves no older run's figures behind
    steps = layout_steps(build)
    figures = ""
    if steps[-1].name == "pex" and steps[-1].passed:
        pre = ol_at_post_points(spec, sim.CELL_NETLIST, folder / "pre")
        post = ol_at_post_points(spec, build / "pex" / "udamp_ota_pex.spice", folder / "post")
        # the records the unmet list reads: both sides, each marked with its stage
        report.write_json(report.records(spec, pre, report.PRE) + report.records(spec, post, report.POST),
                          folder / FIGURES)
        step, figures = postlayout_step(spec, pre, post)
        steps.append(step)
    else:
        steps.append(Step("postlayout", False, "not run: no extracted netlist"))
    print(f"{'step':<11} {'result':<6} detail")
    for s in steps:
        print(f"{s.name:<11} {'pass' if s.passed else 'FAIL':<6} {s.detail}")
    if figures:
        print(f"\nol before and after extraction:\n{figures}")
    return 0 if all(s.passed for s in steps) else 1
