"""`udamp model`: the behavioural model (cells/udamp_ota.va) compiled by OpenVAF, its parameters
extracted from the transistor cell at each of the spec's model points, and the same benches run on
the model and on the cell there, each figure held within the spec's tolerance (model.tolerance) or
printed as information (model.information).

Extraction, per point, from the cell's own benches:
  ol     a0, fp1, and fz, f2, q2 fitted to its open-loop sweep (udamp.views.acfit); the input offset
         from its output offset in unity feedback; the supply current (less the pin's, the spec's
         ibias) and the ibias pin's voltage (its STATE line);
  slew   the two edges' rates, then the model's slew currents set so that the model's own edges on
         the same bench match them (its input stage saturates more softly than the cell's);
  pd     the power-down current and the level out floats to (its STATE line);
  range  the output's 6 dB edges (where the gain has halved) and, from the follower's 1 % edges
         beyond them, how fast the gain falls past each edge.
Nothing is typed in: every parameter is one of these figures or follows from them."""
from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, report, sim
from ..spec import REPO, Spec, unit_of
from . import acfit

MODEL_VA = REPO / "cells" / "udamp_ota.va"
MODULE = "udamp_ota_va"
EXTRACT_BENCHES = ("ol", "slew", "pd", "range")
EDGES = ("rise", "fall")
# the follower's range edges are where its error reaches 1 %: a loop gain of 99
FOLLOW_LOOP_GAIN = 99.0
OPENVAF_TIMEOUT_S = 120
PASS, FAIL, INFO, NO_VERDICT = "pass", "FAIL", "info", "no verdict"
ANSI = re.compile(r"\x1b\[[0-9;]*m")   # openvaf colours its messages


class ModelError(RuntimeError):
    """The model cannot be compiled, or a figure its extraction needs is missing."""


@dataclass
class Extraction:
    corner: str
    temp: float
    params: dict[str, float]
    fit: acfit.AcFit
    slew_runs: int = 0
    slew_residual: dict[str, float] = field(default_factory=dict)   # edge -> model/cell - 1

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}".replace("-", "m")


@dataclass(frozen=True)
class Comparison:
    figure: str
    corner: str
    temp: float
    cell: float | None
    model: float | None
    tolerance: str        # "1 dB", "10 %", "" for information
    status: str           # pass, FAIL, info, no verdict

    @property
    def held(self) -> bool:
        return self.status != INFO


@dataclass
class Outcome:
    osdi: Path
    extractions: list[Extraction]
    comparisons: list[Comparison]
    cell_results: list[sim.Result]
    model_results: list[sim.Result]
    cards: list[Path]

    @property
    def passed(self) -> bool:
        return all(c.status in (PASS, INFO) for c in self.comparisons) and bool(self.comparisons)


# ---------------------------------------------------------------- compile

def compile_va(va: Path, folder: Path) -> Path:
    """cells/udamp_ota.va (or a copy) compiled by OpenVAF into folder; the .osdi checked to exist."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "udamp_ota.osdi"
    osdi.unlink(missing_ok=True)
    argv = [kit.require_tool("openvaf"), str(va), "-o", str(osdi)]
    try:
        proc = subprocess.run(argv, capture_output=True, text=True, timeout=OPENVAF_TIMEOUT_S, cwd=folder,
                              stdin=subprocess.DEVNULL, env=kit.tool_env())
    except subprocess.TimeoutExpired as e:
        raise ModelError(f"openvaf did not finish compiling {va} in {OPENVAF_TIMEOUT_S} s") from e
    log = ANSI.sub("", proc.stdout + proc.stderr).strip()
    (folder / "openvaf.out").write_text(log + "\n")
    if proc.returncode != 0 or not osdi.is_file() or osdi.stat().st_size == 0:
        errors = [l.strip() for l in log.splitlines() if l.lstrip().startswith("error")] or log.splitlines()[-2:]
        raise ModelError(f"openvaf could not compile {va} (exit {proc.returncode}): {' | '.join(errors[:3])}")
    return osdi


# ---------------------------------------------------------------- extraction

def _figure(res: sim.Result, name: str) -> float:
    value = res.figures.get(name)
    if value is None:
        raise ModelError(f"the cell's {res.point.bench} at {res.point.corner} {res.point.temp:g} C gave no "
                         f"{name}: {res.why_missing(name)}")
    return value


def _state(res: sim.Result, name: str) -> float:
    if name not in res.states:
        raise ModelError(f"the cell's {res.point.bench} at {res.point.corner} {res.point.temp:g} C printed no "
                         f"state {name}")
    return res.states[name][0]


def _clamp(edge_6db: float, edge_follow: float, a0: float) -> float:
    """How fast the gain falls past its 6 dB edge (V): the model's gain there is a0/(1 + e^(d/v)),
    and the follower's 1 % edge, d beyond, is where that reaches FOLLOW_LOOP_GAIN."""
    d = abs(edge_follow - edge_6db)
    if a0 <= 2 * FOLLOW_LOOP_GAIN or d <= 0:
        raise ModelError(f"the follower's edge {edge_follow:g} V lies inside the 6 dB edge {edge_6db:g} V, "
                         f"or the gain {a0:g} is too low to place it")
    return d / math.log(a0 / FOLLOW_LOOP_GAIN - 1)


def parameters(spec: Spec, cell: dict[str, sim.Result]) -> tuple[dict[str, float], acfit.AcFit]:
    """The model's parameters from the cell's benches at one point (bench -> result), before the
    slew currents are set on the model."""
    ol, slew, pd, rng = (cell[b] for b in EXTRACT_BENCHES)
    if ol.folder is None:
        raise ModelError(f"the cell's ol at {ol.point.corner} {ol.point.temp:g} C left no run folder")
    f, h = acfit.read_response(ol.folder / "h_open_loop.txt")
    fit = acfit.fit(f, h, spec.model.fit_band_ugb)
    a0, vcm, ibias = fit.a0, spec.conditions["vcm"], spec.conditions["ibias"]
    # in unity feedback out = a0/(1 + a0) (vcm + vos): the offset that gives the cell's output
    vos = (_figure(ol, "out_offset_v") * (1 + a0) + vcm) / a0
    lo, hi = _figure(rng, "out_swing_lo_v"), _figure(rng, "out_swing_hi_v")
    params = {
        "a0": a0, "fp1_hz": fit.fp1_hz, "f2_hz": fit.f2_hz, "q2": fit.q2, "fz_hz": fit.fz_hz, "vos_v": vos,
        "sr_rise_v_per_s": _figure(slew, "slew_rise_v_per_s"), "sr_fall_v_per_s": _figure(slew, "slew_fall_v_per_s"),
        "vout_lo_v": lo, "vout_hi_v": hi,
        "clamp_lo_v": _clamp(lo, _figure(rng, "icmr_follow_lo_v"), a0),
        "clamp_hi_v": _clamp(hi, _figure(rng, "icmr_follow_hi_v"), a0),
        "i_vdd_a": _figure(ol, "supply_current_a") - ibias, "i_pin_a": ibias, "v_pin_v": _state(ol, "ibias_pin_v"),
        "i_pd_a": _figure(pd, "pd_current_a"), "v_out_pd_v": _state(pd, "pd_out_v"),
    }
    return params, fit


def card(params: dict[str, float], name: str) -> str:
    """The .model line of one parameter set (OSDI: the module name is the model type)."""
    return f".model {name} {MODULE} " + " ".join(f"{k}={v:.7g}" for k, v in params.items())


def wrapper(params: dict[str, float], corner: str, temp: float) -> str:
    """A netlist holding subckt udamp_ota around the compiled model: what the benches include."""
    name = f"{MODULE}_{corner}_{temp:g}".replace("-", "m").replace(".", "p")
    return (f"* udamp_ota as its behavioural model (cells/udamp_ota.va), parameters extracted by udamp model\n"
            f"* from the transistor cell at {corner} {temp:g} C; ngspice loads the compiled model with\n"
            f"* `osdi udamp_ota.osdi` (in .spiceinit) before it reads this file.\n"
            f".subckt udamp_ota in_pos in_neg out ibias en vdd vss\n"
            f"Nmodel in_pos in_neg out ibias en vdd vss {name}\n"
            f"{card(params, name)}\n"
            f".ends udamp_ota\n")


def write_wrapper(params: dict[str, float], corner: str, temp: float, folder: Path) -> Path:
    path = folder / f"udamp_ota_va_{corner}_{temp:g}.spice".replace("-", "m")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wrapper(params, corner, temp))
    return path


def _model_point(spec: Spec, bench: str, corner: str, temp: float, dut: Path, osdi: Path) -> sim.Point:
    (point,) = sim.plan(spec, bench, [corner], [temp], dut=dut)
    return dataclasses.replace(point, osdi=(osdi,))


def set_slew(spec: Spec, ex: Extraction, cell_slew: sim.Result, osdi: Path, folder: Path) -> None:
    """The model's slew currents, run by run, until its 20-80 % edges on the slew bench are within
    slew_rel of the cell's (at most slew_iterations runs): a secant on log rate against log current,
    each edge on its own. The last run's residual is kept."""
    target = {e: _figure(cell_slew, f"slew_{e}_v_per_s") for e in EDGES}
    history: dict[str, list[tuple[float, float]]] = {e: [] for e in EDGES}
    for run in range(spec.model.slew_iterations):
        dut = write_wrapper(ex.params, ex.corner, ex.temp, folder / f"slew{run}")
        res = sim.run_point(spec, _model_point(spec, "slew", ex.corner, ex.temp, dut, osdi), folder / f"slew{run}")
        ex.slew_runs = run + 1
        got = {e: _figure(res, f"slew_{e}_v_per_s") for e in EDGES}
        ex.slew_residual = {e: got[e] / target[e] - 1 for e in EDGES}
        if all(abs(r) <= spec.model.slew_rel for r in ex.slew_residual.values()) \
                or run == spec.model.slew_iterations - 1:
            return
        for e in EDGES:
            key = f"sr_{e}_v_per_s"
            history[e].append((math.log(ex.params[key]), math.log(got[e])))
            ex.params[key] = math.exp(_secant(history[e], math.log(target[e])))


def _secant(history: list[tuple[float, float]], goal: float) -> float:
    """The next log current: proportional from one run, a secant through the last two."""
    x1, y1 = history[-1]
    slope = 1.0
    if len(history) > 1:
        x0, y0 = history[-2]
        if abs(y1 - y0) > 1e-9 and abs(x1 - x0) > 1e-9:
            slope = (y1 - y0) / (x1 - x0)
    return x1 + (goal - y1) / max(slope, 0.1)


# ---------------------------------------------------------------- check

def tolerance_text(spec: Spec, figure: str) -> str:
    kind, bound = spec.model.tolerance[figure]
    return {"db": f"{bound:g} dB", "deg": f"{bound:g} deg", "rel": f"{bound * 100:g} %"}[kind]


def compare(spec: Spec, corner: str, temp: float, cell: dict[str, float], model: dict[str, float]) -> list[Comparison]:
    """Every held and information figure at one point: cell and model figures by name (every
    bench's figures of that point merged). A held figure missing on either side gives no verdict."""
    out = []
    for name in (*spec.model.tolerance, *spec.model.information):
        c, m = cell.get(name), model.get(name)
        if name in spec.model.information:
            out.append(Comparison(name, corner, temp, c, m, "", INFO))
        elif c is None or m is None:
            out.append(Comparison(name, corner, temp, c, m, tolerance_text(spec, name), NO_VERDICT))
        else:
            ok = spec.model.within(name, m, c)
            out.append(Comparison(name, corner, temp, c, m, tolerance_text(spec, name), PASS if ok else FAIL))
    return out


def _merged(results: list[sim.Result], corner: str, temp: float) -> dict[str, float]:
    out: dict[str, float] = {}
    for r in results:
        if (r.point.corner, r.point.temp) == (corner, temp):
            out.update(r.figures)
    return out


def difference(c: Comparison) -> str:
    if c.cell is None or c.model is None:
        return "missing"
    if unit_of(c.figure) in ("dB", "deg"):
        return f"{c.model - c.cell:+.2f} {unit_of(c.figure)}"
    return f"{(c.model / c.cell - 1) * 100:+.1f} %" if c.cell else "n/a"


# ---------------------------------------------------------------- the run

def cell_points(spec: Spec) -> list[sim.Point]:
    benches = list(dict.fromkeys((*EXTRACT_BENCHES, *spec.model.benches)))
    return [p for b in benches for c, t in spec.model.points for p in sim.plan(spec, b, [c], [t])]


def run(spec: Spec, folder: Path, workers: int, va: Path = MODEL_VA) -> Outcome:
    """Compile the model (cells/udamp_ota.va, or a copy), run the cell's benches, extract, run the
    model's, compare."""
    osdi = compile_va(va, folder)
    cell_results = sim.run_points(spec, cell_points(spec), folder / "cell", workers)
    failed = [f"{r.point.tag}: {r.error}" for r in cell_results if r.error]
    if failed:
        raise ModelError(f"the cell's benches did not run: {failed[0]}")
    extractions, points, cards = [], [], []
    for corner, temp in spec.model.points:
        at = {r.point.bench: r for r in cell_results if (r.point.corner, r.point.temp) == (corner, temp)}
        params, fit = parameters(spec, at)
        ex = Extraction(corner, temp, params, fit)
        set_slew(spec, ex, at["slew"], osdi, folder / "calibrate" / ex.tag)
        print(f"[model] {_where(corner, temp)}: extracted; slew set in {ex.slew_runs} runs", file=sys.stderr,
              flush=True)
        extractions.append(ex)
        cards.append(write_wrapper(ex.params, corner, temp, folder))
        points += [_model_point(spec, b, corner, temp, cards[-1], osdi) for b in spec.model.benches]
    model_results = sim.run_points(spec, points, folder / "model", workers)
    comparisons = [c for corner, temp in spec.model.points
                   for c in compare(spec, corner, temp, _merged(cell_results, corner, temp),
                                    _merged(model_results, corner, temp))]
    outcome = Outcome(osdi, extractions, comparisons, cell_results, model_results, cards)
    (folder / "model.json").write_text(json.dumps(as_json(outcome), indent=1) + "\n")
    return outcome


def as_json(o: Outcome) -> dict:
    return {"osdi": str(o.osdi), "passed": o.passed,
            "points": [{"corner": e.corner, "temp": e.temp, "params": e.params, "fit_residual": e.fit.residual,
                        "slew_runs": e.slew_runs, "slew_residual": e.slew_residual} for e in o.extractions],
            "comparisons": [dataclasses.asdict(c) for c in o.comparisons]}


# ---------------------------------------------------------------- report

def _where(corner: str, temp: float) -> str:
    return f"{corner} {temp:g} C"


def params_table(extractions: list[Extraction]) -> str:
    names = list(extractions[0].params) if extractions else []
    head = f"{'parameter':<16}" + "".join(f"{_where(e.corner, e.temp):>14}" for e in extractions)
    lines = [head, "-" * len(head)]
    lines += [f"{n:<16}" + "".join(f"{e.params[n]:>14.5g}" for e in extractions) for n in names]
    lines.append(f"{'fit residual':<16}" + "".join(f"{e.fit.residual:>14.3g}" for e in extractions))
    lines.append(f"{'slew runs':<16}" + "".join(f"{e.slew_runs:>14d}" for e in extractions))
    return "\n".join(lines)


def comparison_table(comparisons: list[Comparison]) -> str:
    head = f"{'figure':<18} {'point':<12} {'cell':>12} {'model':>12} {'difference':>11} {'tolerance':>9}  verdict"
    lines = [head, "-" * len(head)]
    for c in comparisons:
        unit = unit_of(c.figure)
        lines.append(f"{c.figure:<18} {_where(c.corner, c.temp):<12} {report.eng(c.cell, unit):>12} "
                     f"{report.eng(c.model, unit):>12} {difference(c):>11} {c.tolerance or '-':>9}  "
                     f"{'information' if c.status == INFO else c.status}")
    return "\n".join(lines)


def fit_table(o: Outcome) -> str:
    """The fitted transfer function's own UGB and PM (arithmetic on the fit) beside the model's as
    ngspice simulates the compiled model: the Verilog-A against its parameters."""
    lines = [f"{'point':<12} {'fit UGB':>12} {'model UGB':>12} {'fit PM':>9} {'model PM':>9}"]
    for e in o.extractions:
        f = np.logspace(0, 9, 721)
        ugb, pm = acfit.ugb_pm(f, e.fit.response(f))
        sim_ = _merged(o.model_results, e.corner, e.temp)
        lines.append(f"{_where(e.corner, e.temp):<12} {report.eng(ugb, 'Hz'):>12} "
                     f"{report.eng(sim_.get('ugb_hz'), 'Hz'):>12} {pm:>9.2f} {sim_.get('pm_deg', math.nan):>9.2f}")
    return "\n".join(lines)


def benchmark(o: Outcome) -> str:
    """Wall time of each bench's ngspice runs, cell against model, over the model's points."""
    lines = [f"{'bench':<8} {'runs':>4} {'cell s':>8} {'model s':>8} {'cell runs/s':>12} {'model runs/s':>13} "
             f"{'speed-up':>9}"]
    for bench in dict.fromkeys(r.point.bench for r in o.model_results):
        cell = [r.elapsed_s for r in o.cell_results if r.point.bench == bench]
        model = [r.elapsed_s for r in o.model_results if r.point.bench == bench]
        tc, tm = sum(cell), sum(model)
        lines.append(f"{bench:<8} {len(model):>4} {tc:>8.2f} {tm:>8.2f} {len(cell) / tc:>12.2f} "
                     f"{len(model) / tm:>13.2f} {tc / tm:>8.1f}x")
    return "\n".join(lines)


def text(o: Outcome) -> str:
    held = [c for c in o.comparisons if c.held]
    bad = [c for c in held if c.status != PASS]
    verdict = (f"model: the model agrees with the cell: {len(held)} held figures within tolerance at "
               f"{len(o.extractions)} points" if not bad else
               f"model: FAIL: {len(bad)} of {len(held)} held figures outside tolerance or unmeasured: "
               + ", ".join(f"{c.figure} at {_where(c.corner, c.temp)} ({c.status})" for c in bad[:6]))
    return "\n\n".join([
        f"compiled: {o.osdi.name} by openvaf from {MODEL_VA.relative_to(REPO)}",
        "parameters extracted from the cell (udamp model):\n" + params_table(o.extractions),
        "the fitted transfer function against the compiled model (ol bench):\n" + fit_table(o),
        "model against cell, the same benches at each point:\n" + comparison_table(o.comparisons),
        "benchmark (ngspice wall time, one thread per run; not a gate):\n" + benchmark(o),
        verdict])
