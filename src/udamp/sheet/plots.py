"""The datasheet's plots, drawn by the suite's own plot code (udamp.plots, rzsweep, noise, lab3parts,
mcstats) from what a run measured only: the curves file (`udamp sim lab3 --curves`) for the Bode
plot, the step and the noise density and the Monte Carlo histograms, the figure records for the
UGB and PM marks, the Rz sweep and the THD sweeps. A plot with nothing measured behind it is not
drawn: its entry says why, starting "not measured: ". Every limit the specification holds for a
plotted quantity is drawn as a line labelled with the spec's own value; render() returns the limit
lines each plot drew, which the tests hold to the spec. The PNGs are committed: small (DPI), and the same bytes for the same inputs."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import lab3parts, mcstats, noise, plots, report, rzsweep
from ..report import Record
from ..spec import Spec

PLOTS = ("bode", "rz_sweep", "noise", "thd_sweeps", "steps", "mc_histograms")
NOT_MEASURED = "not measured: "
NO_CURVES = NOT_MEASURED + "no curves file given"
DPI = 90   # a committed page's plot: readable, and far under 200 kB


@dataclass
class Drawn:
    files: dict[str, Path | str]                    # plot name -> its PNG, or why it is not drawn
    limits: dict[str, list[tuple[str, float]]]      # plot name -> (name, value) of each limit line drawn


def draw(spec: Spec, records: list[Record], curves: dict | None, out: Path) -> dict[str, Path | str]:
    """Each plot of PLOTS into out/<name>.png, or why it is not drawn."""
    return render(spec, records, curves, out).files


def render(spec: Spec, records: list[Record], curves: dict | None, out: Path) -> Drawn:
    """draw, with the limit lines each plot drew. A plot not drawn leaves no PNG of an earlier
    run behind."""
    out.mkdir(parents=True, exist_ok=True)
    plt = plots.pyplot(out)
    pre = [r for r in records if r.stage == report.PRE and r.vdd is None]
    makers = {"bode": _bode, "rz_sweep": _rz_sweep, "noise": _noise, "thd_sweeps": _thd_sweeps,
              "steps": _steps, "mc_histograms": _mc_histograms}
    done = Drawn({}, {})
    for name in PLOTS:
        path = out / f"{name}.png"
        made = makers[name](plt, spec, pre, curves)
        if isinstance(made, str):
            path.unlink(missing_ok=True)
            done.files[name] = made
            continue
        fig, drawn = made
        done.files[name] = plots.save(plt, fig, path, dpi=DPI)
        done.limits[name] = drawn
    return done


# ---- what the records and curves hold at a point -------------------------------------------------

def _figures(records: list[Record], bench: str, corner: str, temp: float, sweep: str = "") -> dict[str, float]:
    """The figures a bench measured at a point, as a run's figures (a figure without a value left out)."""
    return {r.figure: r.value for r in records if (r.bench, r.corner, r.temp, r.sweep) == (bench, corner, temp, sweep)
            and r.value is not None}


def _points(entries: list[dict]) -> str:
    """'typ, slow, fast at 27 C', or each point with its temperature when they differ."""
    temps = {e["temp"] for e in entries}
    if len(temps) == 1:
        return f"{', '.join(e['corner'] for e in entries)} at {temps.pop():g} C"
    return ", ".join(f"{e['corner']} {e['temp']:g} C" for e in entries)


def _supply(spec: Spec, curves: dict | None) -> str:
    return f"{(curves['run']['vdd_v'] if curves else spec.conditions['vdd']):g} V"


def _entries(curves: dict | None, kind: str, what: str) -> list[dict] | str:
    if curves is None:
        return NO_CURVES
    return curves[kind] or f"{NOT_MEASURED}the curves file holds no {what} (no run measured it)"


# ---- the plots ------------------------------------------------------------------------------------

def _bode(plt, spec: Spec, records: list[Record], curves: dict | None):
    entries = _entries(curves, "bode", "open-loop sweep")
    if isinstance(entries, str):
        return entries
    marks = [_figures(records, "ol", e["corner"], e["temp"]) for e in entries]
    title = f"open loop (ol): {_points(entries)}, {_supply(spec, curves)}; dots: UGB and PM measured"
    return plots.bode_figure(plt, spec, entries, marks, title)


def _rz_sweep(plt, spec: Spec, records: list[Record], curves: dict | None):
    by: dict[tuple[str, float, float], dict[str, dict[str, float]]] = defaultdict(dict)
    for r in records:
        if r.bench in rzsweep.BENCHES and r.sweep.startswith(f"{rzsweep.SCALE}="):
            figures = by[(r.corner, r.temp, float(r.sweep.split("=", 1)[1]))].setdefault(r.bench, {})
            if r.value is not None:
                figures[r.figure] = r.value
    if not by:
        return NOT_MEASURED + "no Rz sweep records"
    sweep = rzsweep.steps_of_figures(dict(by))
    at = _points([{"corner": c, "temp": t} for c, t in dict.fromkeys((s.corner, s.temp) for s in sweep)])
    title = f"Rz sweep (ol and step on copies of the cell): {at}, {_supply(spec, curves)}"
    try:
        return rzsweep.sweep_figure(plt, spec, sweep, title, second_readings=False)
    except rzsweep.RzSweepError as e:   # no resistance at scale 1: the cell's own Rz cannot be placed
        return f"{NOT_MEASURED}{e}"


def _thd_sweeps(plt, spec: Spec, records: list[Record], curves: dict | None):
    thd = [r for r in records if r.bench == lab3parts.THD and "thd_vpp=" in r.sweep and r.corner == spec.nominal_corner]
    if not thd:
        return NOT_MEASURED + f"no THD sweep records at {spec.nominal_corner}"
    # at the lab's temperature only, the point of the sheet's THD table; a sweep run at another is
    # not this one
    temp = float(spec.lab3.rz_temp)
    steps = dict.fromkeys(r.sweep for r in thd if r.temp == temp)
    if not steps:
        return NOT_MEASURED + f"no THD sweep records at {spec.nominal_corner} {temp:g} C"
    runs = [({k: float(v) for k, v in (kv.split("=", 1) for kv in s.split())},
             _figures(records, lab3parts.THD, spec.nominal_corner, temp, s)) for s in steps]
    amp, freq = lab3parts.thd_split(spec, runs)
    if not any(a is not None and b is not None for _, a, b in amp + freq):
        return NOT_MEASURED + f"no THD figure in the sweep records at {spec.nominal_corner} {temp:g} C"
    title = f"THD of the unity-gain follower (thd) at {spec.nominal_corner} {temp:g} C, {_supply(spec, curves)}"
    return lab3parts.thd_figure(plt, spec, amp, freq, title)


def _steps(plt, spec: Spec, records: list[Record], curves: dict | None):
    entries = _entries(curves, "steps", "step waveform")
    if isinstance(entries, str):
        return entries
    f_cl = [f for e in entries if (f := _figures(records, "step", e["corner"], e["temp"]).get("f_cl_hz"))]
    step_mv = spec.lab3.conditions["step_v"] * 1e3
    title = f"unity-gain step ({step_mv:g} mV) at {_points(entries)}, {_supply(spec, curves)}"
    return rzsweep.steps_figure(plt, entries, f_cl, spec.lab3.conditions["ring_band_pct"], title)


def _noise(plt, spec: Spec, records: list[Record], curves: dict | None):
    entries = _entries(curves, "noise", "noise density")
    if isinstance(entries, str):
        return entries
    marks = [_figures(records, "noise", e["corner"], e["temp"]) for e in entries]
    title = f"input-referred noise density (noise) at {_points(entries)}, {_supply(spec, curves)}; dots: spot figures"
    return noise.density_figure(plt, entries, noise.spots(spec), marks, title)


def _mc_histograms(plt, spec: Spec, records: list[Record], curves: dict | None):
    if curves is None:
        return NO_CURVES
    run = curves["run"]
    corner, temp = run["nominal_corner"], run["lab_temp"]
    entry = next((e for e in curves["mc"] if (e["corner"], e["temp"]) == (corner, temp)), None)
    if entry is None:
        return f"{NOT_MEASURED}no ol_mc samples at {corner} {temp:g} C in the curves file"
    # a sample ngspice could not form is null in the file, NaN here: the histogram leaves it out
    samples = {name: tuple(float("nan") if v is None else v for v in values)
               for name, values in entry["samples"].items()}
    title = (f"Monte Carlo (ol_mc) at {corner} {temp:g} C, {_supply(spec, curves)}: "
             f"{run['mc_samples']} samples, seed {run['mc_seed']}")
    return mcstats.histograms_figure(plt, samples, spec, title)
