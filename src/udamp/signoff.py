"""Sign-off in order: GDS, DRC, LVS, extraction, then lab3 on the extracted netlist, each a gate."""
from __future__ import annotations

import sys
from pathlib import Path

from . import layout_flow, report, sim
from .layout_flow import Step
from .spec import Spec


def layout_steps(build: Path) -> list[Step]:
    steps = []
    for name in ("gds", "drc", "lvs", "pex"):
        step = layout_flow.run_step(name, build)
        print(f"[signoff] {name}: {'pass' if step.passed else 'FAIL'} ({step.detail})", file=sys.stderr, flush=True)
        steps.append(step)
        if name == "gds" and not step.passed:
            break
    return steps


def lab3_at_post_point(spec: Spec, dut: Path, runs: Path) -> sim.Result:
    points = sim.plan(spec, "lab3", [spec.post_corner], [spec.post_temp], dut)
    return sim.run_points(spec, points, runs, workers=1)[0]


def postlayout_step(spec: Spec, pre: sim.Result, post: sim.Result) -> tuple[Step, str]:
    """The post-layout rows hold on the extracted netlist; the table shows both sides."""
    head = f"{'figure':<18} {'pre-layout':>14} {'post-layout':>14}  {'limit':>14}  result"
    lines, failed = [head, "-" * len(head)], []
    for name in spec.post_rows:
        row = spec.rows[name]
        a, b = pre.figures.get(name), post.figures.get(name)
        ok = row.passes(b)
        failed += [] if ok else [name]
        limit = f"{'>=' if row.sense == 'min' else '<='} {report.eng(row.limit, row.unit)}"
        lines.append(f"{name:<18} {report.eng(a, row.unit):>14} {report.eng(b, row.unit):>14}  {limit:>14}  "
                     f"{'pass' if ok else 'FAIL'}")
    detail = "all post-layout rows met" if not failed else f"missed: {', '.join(failed)}"
    if post.error:
        detail = post.error
    return Step("postlayout", not failed and not post.error, detail), "\n".join(lines)


def run(spec: Spec, build: Path) -> int:
    steps = layout_steps(build)
    figures = ""
    if steps[-1].name == "pex" and steps[-1].passed:
        pre = lab3_at_post_point(spec, sim.CELL_NETLIST, build / "signoff" / "pre")
        post = lab3_at_post_point(spec, build / "pex" / "udamp_ota_pex.spice", build / "signoff" / "post")
        step, figures = postlayout_step(spec, pre, post)
        steps.append(step)
    else:
        steps.append(Step("postlayout", False, "not run: no extracted netlist"))
    print(f"{'step':<11} {'result':<6} detail")
    for s in steps:
        print(f"{s.name:<11} {'pass' if s.passed else 'FAIL':<6} {s.detail}")
    if figures:
        print(f"\nlab3 at {spec.post_corner}, {spec.post_temp:g} C, before and after extraction:\n{figures}")
    return 0 if all(s.passed for s in steps) else 1
