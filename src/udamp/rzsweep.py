"""Lab 3's Rz sweep (TSEK37 Part III, 13.2): the nulling resistor from 0 to twice the cell's value,
and at each step the phase margin and UGB (ol) and the unity-gain step's overshoot and ringing
(step), tied together by the second-order relation overshoot -> damping -> phase margin. The
step's waveform, read again (stepresp), gives the loop's PM with no assumption on its order and
tells whether the step is second order, the domain where that relation holds.

The cell file is never edited. Each step runs on a copy of the DUT netlist whose nulling resistor
(a kit resistor sharing with the cap_cmim Miller capacitor a node that touches only those two) is
named xrz, the seed lab's name the step bench reads its resistance from, and has
l = {drawn l * rz_scale}, a bench parameter (sim.Point override). Scale 0 runs on a copy without
the resistor, Cc straight on its other node. The resistance of each step is the simulator's own
(rz_ohm from the step bench: the rppd's heads do not scale with l), never the drawn length's."""
from __future__ import annotations

import math
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import plots, sim
from .stepresp import STEP_WAVEFORM, pm_from_overshoot, pm_from_step, read_step, second_order, step_curve
from .spec import Spec

RESISTORS = ("rppd", "rsil", "rhigh")
MILLER_CAP = "cap_cmim"
SWEPT_NAME = "xrz"
SCALE = "rz_scale"
BENCHES = ("ol", "step")


class RzSweepError(ValueError):
    """The DUT netlist has no nulling resistor the sweep can scale, or the sweep's runs cannot
    give what is asked of them."""


# ---- the DUT copies -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    first: int                      # the statement's first and last line in the netlist text
    last: int
    name: str                       # lower case, as every name below (SPICE ignores case)
    nodes: tuple[str, ...]
    model: str
    params: tuple[tuple[str, str], ...]


def _statements(lines: list[str]) -> list[tuple[int, int, str]]:
    """(first line, last line, text) of each statement: comments dropped, `+` lines joined."""
    out: list[tuple[int, int, str]] = []
    for i, raw in enumerate(lines):
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            first, _, text = out[-1]
            out[-1] = (first, i, f"{text} {line[1:]}")
        else:
            out.append((i, i, line))
    return out


def _instance(first: int, last: int, text: str) -> Instance:
    words = re.sub(r"\s*=\s*", "=", text).split()
    plain = [w for w in words if "=" not in w]
    params = tuple(tuple(w.split("=", 1)) for w in words if "=" in w)
    return Instance(first, last, plain[0], tuple(plain[1:-1]), plain[-1], params)


def cell_body(text: str, cell: str) -> tuple[tuple[str, ...], list[Instance]]:
    """The ports and the X instances of subckt `cell` (nested subckt definitions left out)."""
    ports: tuple[str, ...] | None = None
    body, depth = [], 0
    for first, last, stmt in _statements(text.splitlines()):
        words = stmt.split()
        if words[0] == ".subckt":
            depth += 1
            if depth == 1 and words[1:2] == [cell]:
                ports = tuple(w for w in words[2:] if "=" not in w and w != "params:")
        elif words[0] == ".ends":
            depth -= 1
            if ports is not None and depth == 0:
                return ports, body
        elif ports is not None and depth == 1 and stmt.startswith("x"):
            body.append(_instance(first, last, stmt))
    raise RzSweepError(f"the netlist defines no subckt {cell}")


@dataclass(frozen=True)
class NullingRz:
    rz: Instance
    cap: Instance
    node: str           # the node Rz and Cc share, touching nothing else

    @property
    def far_node(self) -> str:
        """Rz's other end (the first stage's output in the seed lab's circuit)."""
        a, b = self.rz.nodes[:2]
        return b if a == self.node else a


def nulling_rz(text: str, cell: str) -> NullingRz:
    """The one kit resistor in series with a cap_cmim through a node only those two touch."""
    ports, insts = cell_body(text, cell)
    caps = [i for i in insts if i.model == MILLER_CAP]
    if not caps:
        raise RzSweepError(f"subckt {cell} holds no {MILLER_CAP}: no Miller capacitor, so no nulling resistor")
    touches = Counter([*ports, *(n for i in insts for n in i.nodes)])
    found = [(r, c, n) for r in insts if r.model in RESISTORS for c in caps
             for n in sorted(set(r.nodes[:2]) & set(c.nodes)) if touches[n] == 2]
    if len(found) != 1:
        what = "no" if not found else f"{len(found)} candidates for the"
        raise RzSweepError(f"subckt {cell}: {what} nulling resistor (a {'/'.join(RESISTORS)} in series with "
                           f"a {MILLER_CAP} through a node that touches only those two)")
    r, c, n = found[0]
    if r.name != SWEPT_NAME and any(i.name == SWEPT_NAME for i in insts):
        raise RzSweepError(f"subckt {cell}: {SWEPT_NAME} names another device than the nulling resistor "
                           f"{r.name}; the step bench reads the swept resistor as {SWEPT_NAME}")
    if "l" not in dict(r.params):
        raise RzSweepError(f"subckt {cell}: the nulling resistor {r.name} has no l= to scale")
    return NullingRz(r, c, n)


def _line(inst: Instance, name: str, nodes: tuple[str, ...], params) -> str:
    return " ".join([name, *nodes, inst.model, *(f"{k}={v}" for k, v in params)])


def _edit(text: str, edits: list[tuple[Instance, list[str]]]) -> str:
    """text with each instance's statement lines replaced by the new lines (bottom up, so the
    line numbers of the edits above stay right)."""
    lines = text.splitlines()
    for inst, new in sorted(edits, key=lambda e: -e[0].first):
        lines[inst.first:inst.last + 1] = new
    return "\n".join(lines) + "\n"


def _scaled(value: str) -> str:
    """{(drawn value)*rz_scale}: the value, a number or an expression, without its braces or quotes."""
    return "{(" + value.strip("{}'\"") + ")*" + SCALE + "}"


def scaled_copy(text: str, cell: str) -> str:
    """The netlist with its nulling resistor named xrz and l = {drawn l * rz_scale}."""
    r = nulling_rz(text, cell).rz
    params = [(k, _scaled(v) if k == "l" else v) for k, v in r.params]
    renamed = f" renamed {SWEPT_NAME}," if r.name != SWEPT_NAME else ""
    note = f"* udamp.rzsweep: {r.name}{renamed} its length times {SCALE}"
    return _edit(text, [(r, [note, _line(r, SWEPT_NAME, r.nodes, params)])])


def shorted_copy(text: str, cell: str) -> str:
    """The netlist without its nulling resistor: Cc on the resistor's far node (Rz = 0)."""
    found = nulling_rz(text, cell)
    c = found.cap
    nodes = tuple(found.far_node if n == found.node else n for n in c.nodes)
    note = f"* udamp.rzsweep: {found.rz.name} removed (Rz = 0), {c.name} on {found.far_node}"
    return _edit(text, [(c, [note, _line(c, c.name, nodes, c.params)]), (found.rz, [])])


def points(spec: Spec, dut_text: str, corners: list[str], temp: float, folder: Path,
           scales: tuple[float, ...] | None = None) -> list[sim.Point]:
    """ol and step at each scale (the spec's lab3.rz_scales unless given) and corner, on the two
    copies written into folder."""
    scales = spec.lab3.rz_scales if scales is None else scales
    folder.mkdir(parents=True, exist_ok=True)
    scaled, shorted = folder / "dut_rz_scaled.spice", folder / "dut_rz_shorted.spice"
    scaled.write_text(scaled_copy(dut_text, spec.cell))
    shorted.write_text(shorted_copy(dut_text, spec.cell))
    return [p for s in scales for b in BENCHES
            for p in sim.plan(spec, b, corners, [temp], shorted if s == 0 else scaled, {SCALE: float(s)})]


# ---- the sweep's steps --------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    corner: str
    temp: float
    scale: float
    rz_ohm: float            # the simulator's (0 for the copy without it); NaN: none printed
    pm_deg: float
    ugb_hz: float
    overshoot_pct: float
    ringing: float
    gm9_s: float
    step_folder: Path | None
    pm_from_step_deg: float  # read from the step's waveform (pm_from_step); NaN: no waveform
    dip_excess: float        # the waveform's (dip_excess); NaN: no overshoot or no waveform
    second_order: bool       # the overshoot relation applies (second_order)

    @property
    def pm_from_overshoot_deg(self) -> float:
        return pm_from_overshoot(self.overshoot_pct)


def _waveform_reading(run: sim.Result | None) -> tuple[float, float, bool]:
    """(PM from the step, dip excess, second order) from a step run's waveform; NaN, NaN, False
    for a run that wrote none or whose figures the validity rules dropped (a follower that does not
    follow)."""
    if (run is None or run.error or run.notes or run.folder is None
            or not (run.folder / STEP_WAVEFORM).is_file()):
        return math.nan, math.nan, False
    wave = read_step(run.folder)
    verdict, excess = second_order(*wave)
    return pm_from_step(*wave), excess, verdict


def steps(results: list[sim.Result]) -> list[Step]:
    """One Step per (corner, temperature, scale), from its ol and step results, in sweep order."""
    runs: dict[tuple, dict[str, sim.Result]] = {}
    for r in results:
        key = (r.point.corner, r.point.temp, dict(r.point.overrides)[SCALE])
        runs.setdefault(key, {})[r.point.bench] = r
    return [_step(key, {b: r.figures for b, r in by.items()}, by.get("step")) for key, by in _in_order(runs)]


def steps_of_figures(figures: dict[tuple[str, float, float], dict[str, dict[str, float]]]) -> list[Step]:
    """The Steps from figures alone ((corner, temperature, scale) -> bench -> figures, as a run's
    records hold them), in sweep order: no waveform, so no reading from it."""
    return [_step(key, by, None) for key, by in _in_order(figures)]


def _in_order(runs: dict[tuple, dict]) -> list[tuple[tuple, dict]]:
    """The corners as run, each by scale."""
    order = list(dict.fromkeys(key[:2] for key in runs))
    return sorted(runs.items(), key=lambda kv: (order.index(kv[0][:2]), kv[0][2]))


def _step(key: tuple[str, float, float], by: dict[str, dict[str, float]], step_run: sim.Result | None) -> Step:
    corner, temp, scale = key
    ol, st = (by.get(b, {}) for b in BENCHES)
    rz = 0.0 if scale == 0 else st.get("rz_ohm", math.nan)
    return Step(corner, temp, scale, rz, ol.get("pm_deg", math.nan), ol.get("ugb_hz", math.nan),
                st.get("step_overshoot_pct", math.nan), st.get("step_ringing", math.nan),
                st.get("gm9_s", math.nan), step_run.folder if step_run else None, *_waveform_reading(step_run))


def cell_rz_ohm(sweep: list[Step]) -> float:
    """The cell's own Rz: the step at scale 1."""
    own = [s.rz_ohm for s in sweep if s.scale == 1]
    if not own or not math.isfinite(own[0]):
        raise RzSweepError("the sweep has no resistance at scale 1 (the cell as drawn)")
    return own[0]


def scale_of(sweep: list[Step], ohm: float) -> float:
    """The scale that gives `ohm`: R = a + b * scale fitted through the steps with a resistor
    (a holds the heads, which do not scale)."""
    pts = [(s.scale, s.rz_ohm) for s in sweep if s.scale > 0 and math.isfinite(s.rz_ohm)]
    if len(pts) < 2:
        raise RzSweepError("fewer than two steps with a measured resistance: no scale for a resistance")
    b, a = np.polyfit(*zip(*pts), 1)
    return float((ohm - a) / b)


def pm_peak(sweep: list[Step]) -> tuple[float, float]:
    """(Rz ohm, PM deg) where PM peaks: the parabola through the best step and its neighbours,
    the best step itself when it ends the sweep."""
    good = [s for s in sweep if math.isfinite(s.pm_deg) and math.isfinite(s.rz_ohm)]
    if not good:
        raise RzSweepError("no step of the sweep has a phase margin")
    i = max(range(len(good)), key=lambda k: good[k].pm_deg)
    if i in (0, len(good) - 1):
        return good[i].rz_ohm, good[i].pm_deg
    x, y = zip(*((s.rz_ohm, s.pm_deg) for s in good[i - 1:i + 2]))
    a, b, c = np.polyfit(x, y, 2)
    return float(-b / (2 * a)), float(c - b * b / (4 * a))


def rhp_zero_rz(sweep: list[Step]) -> float:
    """Rz (ohm) that puts the zero at infinity, by lab 1's derived criterion (hand.derive's rz_lhp,
    1/gm9): below it the zero is in the right half plane. gm9 as measured at the cell as drawn
    (scale 1; Rz carries no DC current, so gm9 hardly moves along the sweep)."""
    from .hand import derive   # sympy loads only when asked
    gm9 = [s.gm9_s for s in sweep if s.scale == 1 and math.isfinite(s.gm9_s)]
    if not gm9:
        raise RzSweepError("the step bench gave no gm9_s at scale 1 (the DUT names no xm9)")
    return float(derive.derive().rz_lhp.subs(derive.gm9, gm9[0]))


# ---- the report ---------------------------------------------------------------------------------

HEADER = (f"{'step':>4} {'scale':>5} {'Rz ohm':>8} {'Rz/cell':>7} {'PM deg':>7} {'UGB MHz':>8} "
          f"{'overshoot %':>11} {'ringing':>7} {'PM(step)':>8} {'PM(os) deg':>10} {'PM(os)-PM':>9} "
          f"{'dip exc':>7} {'2nd':>3}")


def _cell(v: float, fmt: str, width: int) -> str:
    return f"{v:>{width}{fmt}}" if math.isfinite(v) else f"{'-':>{width}}"


def table(sweep: list[Step]) -> str:
    """The sweep per corner and temperature: the steps, then where PM peaks and where the zero
    crosses into the right half plane, in ohms and as a scale of the cell's Rz. PM(step): the loop
    read from the step's waveform; PM(os): the two-pole loop with the step's overshoot, which holds
    where the step is second order (2nd: its dip excess within SECOND_ORDER_EXCESS)."""
    out = []
    for corner, temp in dict.fromkeys((s.corner, s.temp) for s in sweep):
        part = [s for s in sweep if (s.corner, s.temp) == (corner, temp)]
        own = cell_rz_ohm(part)
        out += [f"Rz sweep at {corner} {temp:g} C (cell's Rz {own:.0f} ohm)", HEADER]
        for k, s in enumerate(part):
            pm_os = s.pm_from_overshoot_deg
            out.append(f"{k:>4} {s.scale:>5g} {_cell(s.rz_ohm, '.0f', 8)} {_cell(s.rz_ohm / own, '.3f', 7)} "
                       f"{_cell(s.pm_deg, '.1f', 7)} {_cell(s.ugb_hz / 1e6, '.2f', 8)} "
                       f"{_cell(s.overshoot_pct, '.3f', 11)} {_cell(s.ringing, '.0f', 7)} "
                       f"{_cell(s.pm_from_step_deg, '.1f', 8)} "
                       f"{_cell(pm_os, '.1f', 10)} {_cell(pm_os - s.pm_deg, '.1f', 9)} "
                       f"{_cell(s.dip_excess, '.3f', 7)} {'yes' if s.second_order else 'no':>3}")
        peak_ohm, peak_pm = pm_peak(part)
        rhp = rhp_zero_rz(part)
        out += [f"PM peaks at {peak_pm:.1f} deg, Rz {peak_ohm:.0f} ohm (scale {scale_of(part, peak_ohm):.2f})",
                f"zero at infinity (Rz = 1/gm9): {rhp:.0f} ohm (scale {scale_of(part, rhp):.2f}); "
                "below it the zero is in the right half plane", ""]
    return "\n".join(out)


def sweep_figure(plt, spec: Spec, sweep: list[Step], title: str, second_readings: bool):
    """PM (ol), UGB (ol) and the step's overshoot against Rz, one curve per corner; with
    second_readings the PM read from the step's waveform and from its overshoot too. The PM and
    UGB rows' limits as lines, the cell's own Rz (scale 1) at each corner as a dotted line. Returns
    the figure and what it drew."""
    drawn: plots.Drawn = []
    fig, (pm_ax, ugb_ax, os_ax) = plt.subplots(3, 1, sharex=True, figsize=(9, 7.5), layout="constrained")
    for k, (corner, temp) in enumerate(dict.fromkeys((s.corner, s.temp) for s in sweep)):
        part = [s for s in sweep if (s.corner, s.temp) == (corner, temp)]
        col = plots.POINT_COLOURS[k % len(plots.POINT_COLOURS)]
        rz = [s.rz_ohm for s in part]
        pm_ax.plot(rz, [s.pm_deg for s in part], "o-", color=col, label=f"PM (ol) {corner} {temp:g} C")
        if second_readings:
            pm_ax.plot(rz, [s.pm_from_step_deg for s in part], "s:", color=col, label=f"PM from the step {corner}")
            pm_ax.plot(rz, [s.pm_from_overshoot_deg for s in part], "x--", color=col,
                       label=f"PM from overshoot {corner}")
        ugb_ax.plot(rz, [s.ugb_hz / 1e6 for s in part], "o-", color=col)
        os_ax.plot(rz, [s.overshoot_pct for s in part], "o-", color=col)
        for ax in (pm_ax, ugb_ax, os_ax):
            ax.axvline(cell_rz_ohm(part), color=col, ls=":", lw=1)
    pm_row, ugb_row = spec.rows["pm_deg"], spec.rows["ugb_hz"]
    plots.limit_line(pm_ax, drawn, pm_row.name, pm_row.limit, f"PM limit {pm_row.op} {pm_row.limit:g} deg")
    plots.limit_line(ugb_ax, drawn, ugb_row.name, ugb_row.limit, f"UGB limit {ugb_row.op} {ugb_row.limit / 1e6:g} MHz",
                     at=ugb_row.limit / 1e6, color=plots.UGB_LIMIT_COLOUR)
    pm_ax.set_ylabel("phase margin (deg)")
    ugb_ax.set_ylabel("UGB (MHz)")
    os_ax.set_ylabel("step overshoot (%)")
    os_ax.set_xlabel("Rz (ohm); dotted: the cell's Rz (scale 1) at that corner")
    pm_ax.set_title(title, fontsize=10)
    for ax in (pm_ax, ugb_ax, os_ax):
        ax.grid(True, lw=0.3)
    fig.legend(*_handles(pm_ax, ugb_ax), loc="outside right upper", fontsize=7)
    return fig, drawn


def _handles(*axes) -> tuple[list, list]:
    handles, labels = [], []
    for ax in axes:
        h, l = ax.get_legend_handles_labels()
        handles, labels = handles + h, labels + l
    return handles, labels


def plot_sweep(spec: Spec, sweep: list[Step], path: Path) -> Path:
    """The sweep with every reading of the PM into a PNG at path."""
    plt = plots.pyplot(path.parent)
    fig, _ = sweep_figure(plt, spec, sweep, "Rz sweep: phase margin, UGB and unity-gain step overshoot", True)
    return plots.save(plt, fig, path, dpi=110)


def steps_figure(plt, curves: list[dict], f_cl_hz: list[float], band_pct: float | None, title: str):
    """The unity-gain step (out minus its start, mV) against time after the input edge (ns), one
    curve per step waveform given (the curves file's steps entries); the time axis spans the
    ringing, 4/f_cl of the slowest follower given. With band_pct, a second panel: out minus its
    final value in % of the step, the settling band (+-band_pct of the step) as lines. Returns the
    figure and what it drew."""
    drawn: plots.Drawn = []
    panels = 1 if band_pct is None else 2
    fig, axes = plt.subplots(panels, 1, sharex=True, figsize=(8, 3 + 2.2 * panels), layout="constrained",
                             squeeze=False)
    step_ax = axes[0][0]
    for i, c in enumerate(curves):
        t, out, inp = (np.asarray(c[k], dtype=float) for k in ("t_s", "out_v", "in_v"))
        t_ns = (t - t[np.argmax(inp > (inp[0] + inp[-1]) / 2)]) * 1e9
        label = f"{c['corner']} {c['temp']:g} C" + (f" {c['sweep']}" if c.get("sweep") else "")
        col = plots.POINT_COLOURS[i % len(plots.POINT_COLOURS)]
        step_ax.plot(t_ns, (out - out[0]) * 1e3, color=col, label=label)
        if band_pct is not None:
            axes[1][0].plot(t_ns, (out - out[-1]) / (out[-1] - out[0]) * 100, color=col)
    # the ringing, not the long flat tail: the cell settles within about 3/f_cl
    if f_cl_hz:
        span = 4 / min(f_cl_hz) * 1e9
        step_ax.set_xlim(-span / 20, span)
    step_ax.set_ylabel("v(out) - its start (mV)")
    step_ax.set_title(title, fontsize=10)
    step_ax.legend(fontsize=8)
    if band_pct is not None:
        _settling_panel(axes[1][0], band_pct, drawn)
    axes[-1][0].set_xlabel("time after the input edge (ns)")
    for (ax,) in axes:
        ax.grid(True, lw=0.3)
    return fig, drawn


def _settling_panel(ax, band_pct: float, drawn: plots.Drawn) -> None:
    """The settling band of the ring_band_pct condition around the final value, zoomed to it."""
    plots.limit_line(ax, drawn, "ring_band_pct", band_pct, f"settling band +-{band_pct:g} % of the step "
                     "(ring_band_pct)")
    ax.axhline(-band_pct, color=plots.LIMIT_COLOUR, ls="--", lw=1)
    ax.set_ylim(-5 * band_pct, 5 * band_pct)
    ax.set_ylabel("v(out) - final (% of the step)")
    ax.legend(fontsize=8, loc="upper right")


def plot_steps(results: list[sim.Result], path: Path, band_pct: float | None = None) -> Path:
    """The step runs given (e.g. typ, slow, fast at scale 1) into a PNG at path; with band_pct the
    settling panel too."""
    for r in results:
        if r.folder is None or not (r.folder / STEP_WAVEFORM).is_file():
            raise RzSweepError(f"{r.point.tag}: no {STEP_WAVEFORM} ({r.reason or 'the run wrote none'})")
    plt = plots.pyplot(path.parent)
    fig, _ = steps_figure(plt, [step_curve(r) for r in results],
                          [r.figures["f_cl_hz"] for r in results if "f_cl_hz" in r.figures], band_pct,
                          "unity-gain step response")
    return plots.save(plt, fig, path, dpi=110)
