"""The lab 3 suite (`udamp sim lab3`, the TSEK37 manual's Part III): every bench that holds a spec
row, the loop-gain probe and the unity-gain step at every corner, temperature and supply asked for;
the Monte Carlo benches at the nominal corner and the extremes asked for; the Rz sweep. All of it in
one pool of single-threaded ngspice runs, the longest first; then a table per bench, the worst case
of each row and where, the statistics, the sweep and the plots."""
from __future__ import annotations

import json
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import lab3parts, mcstats, plots, report, rzsweep, sim
from .spec import Spec, SpecError

NAME = "lab3"
# benches without a row that the suite runs at every point: the PM row's second method (Tian's
# probe), the small step in unity gain (overshoot and ringing, the step plot), and the information
# benches of the manual's sections 9-12 and a .noise (noise, PSRR, ranges, output resistance,
# bandwidths)
EXTRA_BENCHES = ("tian", "step", "noise", "psrr", "range", "rout", "bw")
# the op of the pair and the mirror, for the Pelgrom estimate beside each Monte Carlo point
PELGROM_BENCH = "pelgrom_op"
# benches whose figures feed a cross-check only, never a table
HIDDEN_BENCHES = (PELGROM_BENCH, lab3parts.CMRR_OP_BENCH)
# run first: a long run started last leaves the other workers idle at the end
LONG_BENCHES = ("offset_mc", "ol_mc", "step", "enable", "thd", "slew", "range")


@dataclass(frozen=True)
class Request:
    corners: tuple[str, ...]
    temps: tuple[float, ...]
    supplies: tuple[float | None, ...]   # None: the spec's vdd
    mc_samples: int
    mc_seed: int
    dut: Path


def request(spec: Spec, corners: list[str], temps: list[float], vdds: list[float] | None,
            mc: int | None, seed: int | None, dut: Path) -> Request:
    """What was asked, checked against the spec before anything is written or run."""
    if not corners or not temps:
        raise SpecError("no corner or no temperature asked for")
    for c in corners:
        spec.corner(c, "--corners")
    for t in temps:
        spec.check_temp(t)
    for v in vdds or []:
        spec.check_supply(v)
    if mc is not None and mc < 2:
        raise SpecError(f"--mc {mc}: a Monte Carlo run needs at least 2 samples (a sigma of one sample is undefined)")
    if seed is not None and seed < 0:
        raise SpecError(f"--seed {seed}: the seed is a count, 0 or more")
    supplies = tuple(dict.fromkeys(None if v == spec.conditions["vdd"] else v for v in vdds or [None]))
    return Request(tuple(dict.fromkeys(corners)), tuple(dict.fromkeys(temps)), supplies,
                   spec.mc_samples if mc is None else mc, spec.mc_seed if seed is None else seed, dut)


def benches(spec: Spec) -> list[str]:
    """Every bench that holds a spec row, in the spec's order, then the extra benches."""
    rows = list(dict.fromkeys(r.bench for r in spec.rows.values()))
    return [*rows, *(b for b in (*spec.mc_benches, *EXTRA_BENCHES) if b not in rows)]


def mc_corners(spec: Spec, req: Request) -> list[str]:
    """The nominal corner always, and the extremes among those asked for."""
    return [spec.nominal_corner, *(c for c in spec.extreme_corners if c in req.corners)]


def bench_points(spec: Spec, bench: str, corners, req: Request) -> list[sim.Point]:
    """One bench at the corners given and every temperature and supply asked for; a Monte Carlo
    bench with the samples and seed asked for."""
    mc = {"mc_samples": req.mc_samples, "mc_seed": req.mc_seed} if bench in spec.mc_benches else {}
    return [p for v in req.supplies
            for p in sim.plan(spec, bench, list(corners), list(req.temps), req.dut,
                              overrides={**mc, **({} if v is None else {"vdd": v})})]


def plan(spec: Spec, req: Request) -> list[sim.Point]:
    """Every point of the suite but the sweep's, the long benches first."""
    out = []
    for bench in benches(spec):
        corners = mc_corners(spec, req) if bench in spec.mc_benches else req.corners
        out += bench_points(spec, bench, corners, req)
    out += bench_points(spec, PELGROM_BENCH, mc_corners(spec, req), req)
    out += bench_points(spec, lab3parts.CMRR_OP_BENCH, req.corners, req)
    out += lab3parts.sweep_points(spec, spec.nominal_corner, lab_temp(spec, req), req.dut)
    return sorted(out, key=lambda p: p.bench not in LONG_BENCHES)


@dataclass
class Outcome:
    """What one suite run measured: every result and its records, by part."""
    results: list[sim.Result]
    records: list[report.Record] = field(default_factory=list)
    sections: list[tuple[str, str]] = field(default_factory=list)   # (title, text) after the tables
    plots: list[Path] = field(default_factory=list)


def tables(spec: Spec, outcome: Outcome) -> str:
    """One table per bench, in the order of the suite."""
    out = []
    order = benches(spec)
    for bench in sorted(dict.fromkeys(r.bench for r in outcome.records),
                        key=lambda b: order.index(b) if b in order else len(order)):
        recs = [r for r in outcome.records if r.bench == bench]
        points = len({(r.corner, r.temp, r.vdd, r.sweep) for r in recs})
        out.append(f"== {bench} ({points} points)\n{report.table(recs)}")
    return "\n\n".join(out)


def run(spec: Spec, req: Request, folder: Path, stage: str, workers: int) -> Outcome:
    """Plan, run every point in one pool, then judge and report each part."""
    sweep, why_no_sweep = _sweep_points(spec, req, folder / "rz")
    points = sorted(plan(spec, req) + sweep, key=lambda p: p.bench not in LONG_BENCHES)
    # lab 1's derivation (the sweep's zero criterion) takes seconds of sympy: made beside the runs,
    # not after them
    from .hand import derive   # sympy loads only for the suite
    derivation = threading.Thread(target=derive.derive, daemon=True)
    derivation.start()
    t0 = time.monotonic()
    results = sim.run_points(spec, points, folder / "runs", workers)
    wall = time.monotonic() - t0
    derivation.join()
    shown = [r for r in results if r.point.bench not in HIDDEN_BENCHES]
    outcome = Outcome(results, report.records(spec, shown, stage) + lab3parts.derived_records(results))
    outcome.sections.append(("worst case of each row", _worst(spec, outcome.records, req)))
    outcome.sections.append(("worst case of each information figure (no limit: the spec's direction of worse)",
                             report.worst_information(spec, outcome.records)))
    if any(v is not None for v in req.supplies):
        outcome.sections.append(("worst case of each information figure, every supply asked for",
                                 report.worst_information(spec, outcome.records, every_supply=True)))
    rz = [r for r in results if rzsweep.SCALE in dict(r.point.overrides)]
    parts = (("Monte Carlo", lambda: _monte_carlo(spec, req, results, folder, outcome)),
             ("Rz sweep", lambda: _rz_sweep(spec, rz, why_no_sweep, folder, outcome)),
             ("Bode plot", lambda: _bode(spec, req, results, folder, outcome)),
             ("step plot", lambda: _step_plot(spec, req, results, folder, outcome)),
             ("noise", lambda: _noise(spec, req, results, folder, outcome)),
             ("THD sweeps", lambda: _thd_sweeps(spec, req, results, folder, outcome)),
             ("saturation margins", lambda: outcome.sections.append(
                 ("saturation margin (vds - vdsat) of the stage concerned at each range edge",
                  lab3parts.margins_table(results)))))
    for title, make in parts:
        _guarded(title, make, outcome)
    outcome.sections.append(("runs", _timing(results, wall, workers, folder / TIMING)))
    return outcome


def _guarded(title: str, make, outcome: Outcome) -> None:
    """One part of the report made from the runs; a circuit no part expects (a hand-in that
    latches at one corner and not another, say) costs that part, never the tables, the records or
    the other parts."""
    try:
        make()
    except Exception as e:   # noqa: BLE001 - the runs are done; keep what the other parts made
        outcome.sections.append((title, f"could not be made from these runs: {type(e).__name__}: {e}"))


def _sweep_points(spec: Spec, req: Request, folder: Path) -> tuple[list[sim.Point], str]:
    """The Rz sweep at the nominal and the asked extreme corners, the lab's temperature, the spec's
    supply; none, with the reason, for a DUT whose nulling resistor cannot be found."""
    try:
        return rzsweep.points(spec, req.dut.read_text(), mc_corners(spec, req), lab_temp(spec, req), folder), ""
    except rzsweep.RzSweepError as e:
        return [], f"no Rz sweep: {e}"


def _rz_sweep(spec: Spec, results: list[sim.Result], why_not: str, folder: Path, outcome: Outcome) -> None:
    if not results:
        outcome.sections.append(("Rz sweep", why_not))
        return
    steps = rzsweep.steps(results)
    try:
        text = rzsweep.table(steps)
        outcome.plots.append(rzsweep.plot_sweep(spec, steps, folder / "plots" / "rz_sweep.png"))
    except rzsweep.RzSweepError as e:
        why = "; ".join(dict.fromkeys(n for r in results for n in [r.reason, *r.notes.values()] if n))
        text = f"the sweep ran but cannot be read: {e}" + (f" (the runs: {why})" if why else "")
    outcome.sections.append(("Rz sweep (ol and step on copies of the DUT; the cell file is not edited)", text))


def _step_plot(spec: Spec, req: Request, results: list[sim.Result], folder: Path, outcome: Outcome) -> None:
    """The unity-gain step at the nominal and the asked extreme corners, the lab's temperature."""
    temp = lab_temp(spec, req)
    runs = [r for c in mc_corners(spec, req)
            if (r := result_at(results, "step", c, temp, None)) and not r.error and not r.notes]
    if runs:
        outcome.plots.append(rzsweep.plot_steps(runs, folder / "plots" / "steps.png",
                                                spec.lab3.conditions["ring_band_pct"]))


def _bode(spec: Spec, req: Request, results: list[sim.Result], folder: Path, outcome: Outcome) -> None:
    """The open loop at the nominal corner and the lab's temperature, UGB and PM marked."""
    temp = lab_temp(spec, req)
    ol = result_at(results, "ol", spec.nominal_corner, temp, None)
    if ol is not None and not ol.error:
        title = f"udamp sim lab3: open loop (ol) at {spec.nominal_corner}, {temp:g} C, {spec.conditions['vdd']:g} V"
        outcome.plots.append(plots.bode(spec, [plots.bode_curve(ol)], [ol.figures], title,
                                        folder / "plots" / "bode.png"))


def _noise(spec: Spec, req: Request, results: list[sim.Result], folder: Path, outcome: Outcome) -> None:
    """The input noise density at the nominal and the asked extreme corners, the lab's temperature;
    the integrated noise and the UGB against temperature and the noise-power trade-off, at the
    nominal corner."""
    temp, corner = lab_temp(spec, req), spec.nominal_corner
    density = lab3parts.noise_density(spec, results, mc_corners(spec, req), temp, folder / "plots" / "noise.png")
    outcome.plots += [density] if density else []
    temps, trade = lab3parts.temperature(results, corner), lab3parts.tradeoff(spec, results)
    outcome.sections.append((f"temperature (manual 11.1) at {corner}", lab3parts.temperature_table(temps)))
    outcome.sections.append((f"noise-power trade-off at {corner} {temp:g} C (noise and ol at "
                             f"{', '.join(f'{s:g}' for s in spec.lab3.ibias_scales)} x Ibias)",
                             lab3parts.tradeoff_table(trade)))
    outcome.plots.append(lab3parts.plot_temperature_and_tradeoff(temps, trade, corner,
                                                                 folder / "plots" / "noise_temperature_power.png"))


def _thd_sweeps(spec: Spec, req: Request, results: list[sim.Result], folder: Path, outcome: Outcome) -> None:
    temp, corner = lab_temp(spec, req), spec.nominal_corner
    amp, freq = lab3parts.thd_sweeps(spec, results)
    outcome.sections.append((f"THD sweeps (manual 13.3) at {corner} {temp:g} C, the thd bench",
                             lab3parts.thd_table(spec, amp, freq)))
    title = f"udamp sim lab3: THD of the unity-gain follower at {corner} {temp:g} C"
    outcome.plots.append(lab3parts.plot_thd(spec, amp, freq, title, folder / "plots" / "thd_sweeps.png"))


def result_at(results: list[sim.Result], bench: str, corner: str, temp: float, vdd: float | None) -> sim.Result | None:
    """The bench's run at a point on the circuit as drawn (no sweep step); None: none ran there."""
    return next((r for r in results if r.point.bench == bench and not r.point.sweep
                 and (r.point.corner, r.point.temp, r.point.vdd) == (corner, temp, vdd)), None)


def lab_temp(spec: Spec, req: Request) -> float:
    """The temperature a lab's single-point part runs at: the spec's lab temperature when asked
    for, else the nearest one asked for."""
    return min(req.temps, key=lambda t: (abs(t - spec.lab3.rz_temp), t))


def _monte_carlo(spec: Spec, req: Request, results: list[sim.Result], folder: Path, outcome: Outcome) -> None:
    """At each Monte Carlo point: the open loop's statistics (ol_mc), and the offset sigma
    (offset_mc, the row) against the Pelgrom estimate from the kit's mismatch parameters; the
    histograms at the nominal corner and the lab's temperature."""
    parts = []
    for corner in mc_corners(spec, req):
        for temp in req.temps:
            for vdd in req.supplies:
                title = f"{corner} {temp:g} C" + (f" {vdd:g} V" if vdd is not None else "")
                text, recs = _mc_point(spec, req, results, corner, temp, vdd)
                parts.append(f"-- {title}\n{text}")
                outcome.records += recs
    outcome.sections.append((f"Monte Carlo ({req.mc_samples} samples, seed {req.mc_seed})", "\n\n".join(parts)))
    hist = result_at(results, "ol_mc", spec.nominal_corner, lab_temp(spec, req), None)
    if hist is not None and hist.samples:
        title = f"Monte Carlo at {spec.nominal_corner} {lab_temp(spec, req):g} C: {req.mc_samples} samples, seed {req.mc_seed}"
        outcome.plots.append(mcstats.plot_histograms(hist.samples, spec, folder / "plots" / "mc_histograms.png", title))


def _mc_point(spec: Spec, req: Request, results: list[sim.Result], corner: str, temp: float,
              vdd: float | None) -> tuple[str, list[report.Record]]:
    ol, off, op = (result_at(results, b, corner, temp, vdd) for b in ("ol_mc", "offset_mc", PELGROM_BENCH))
    if ol is None or not ol.samples:
        why = (ol.error or "; ".join(dict.fromkeys(ol.notes.values()))) if ol else "not run"
        return f"no statistics: {why}", []
    st = mcstats.stats(ol.samples)
    recs = [report.derived(ol.point, f"{kind}_{name}", getattr(s, kind)) for name, s in st.items()
            for kind in ("mean", "sigma", "min", "max")]
    text = mcstats.table(st, spec)
    sigma = off.figures.get("offset_sigma_v") if off else None
    if sigma is None:
        return text + "\nno Pelgrom cross-check: offset_mc gave no offset_sigma_v", recs
    try:
        ops = mcstats.device_ops(op.figures if op else {})
    except mcstats.NoEstimate as e:
        return f"{text}\n{e}", recs
    terms = mcstats.pelgrom_terms(ops, mcstats.kit_mismatch())
    recs.append(report.derived(off.point, "pelgrom_sigma_v", mcstats.pelgrom_sigma(terms)))
    return f"{text}\n\nPelgrom estimate of offset_sigma_v (offset_mc):\n" + \
        mcstats.pelgrom_table(ops, terms, sigma, spec.lab3.pelgrom_tol), recs


TIMING = "runs.json"   # in the invocation's folder: each run's bench, point and wall time


def _timing(results: list[sim.Result], wall: float, workers: int, path: Path) -> str:
    """The runs' own times beside the suite's wall time: how busy the workers were kept. Each run's
    time is taken beside the others, so it includes what sharing the machine costs; the parallel
    efficiency against one worker is scripts/bench_suite.py's."""
    runs = [{"tag": r.point.tag, "bench": r.point.bench, "seconds": round(r.elapsed_s, 3), "error": r.error}
            for r in results]
    path.write_text(json.dumps({"wall_s": round(wall, 3), "workers": workers, "runs": runs}, indent=1) + "\n")
    busy = sum(r.elapsed_s for r in results)
    used = min(workers, len(results)) or 1
    return (f"{len(results)} ngspice runs on {used} workers: wall {wall:.1f} s, the runs {busy:.1f} s together, "
            f"workers busy {busy / (wall * used) * 100:.0f} % of the wall time ({path})")


def _worst(spec: Spec, recs: list[report.Record], req: Request) -> str:
    judged = report.worst_case(recs)
    n = len({(r.corner, r.temp) for r in recs if r.kind != "info"})
    text = f"over {n} points at the spec's supply ({spec.conditions['vdd']:g} V):\n{judged}"
    if any(v is not None for v in req.supplies):
        every = report.worst_case_every_supply(spec, recs)
        m = len({(r.corner, r.temp, r.vdd) for r in recs if r.figure in spec.rows and not r.sweep})
        text += f"\n\nover {m} points, every supply asked for (information off {spec.conditions['vdd']:g} V):\n{every}"
    return text
