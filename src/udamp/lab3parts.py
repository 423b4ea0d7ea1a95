"""The lab 3 suite's information parts (the TSEK37 manual's sections 9-13 and a .noise): the THD
sweeps against amplitude and frequency and the noise-power trade-off (their points), the cross-checks
udamp computes from a run (the hand thermal noise, lab 1's hand_op CMRR1 of the same cell), and
their tables and plots: noise density, temperature dependence, trade-off, THD sweeps, and the
saturation margins at the range's edges."""
from __future__ import annotations

import math
from pathlib import Path

from . import noise, plots, report, sim
from .spec import Spec

# the op of the first stage at the cmrr bench's point, for lab 1's hand_op CMRR1 (its figures feed
# the cross-check only)
CMRR_OP_BENCH = "cmrr_op"
THD, OL, NOISE, RANGE = "thd", "ol", "noise", "range"
IBIAS_SCALE = "ibias_scale"
EDGES = ("icmr_gain_lo_v", "icmr_gain_hi_v", "out_swing_lo_v", "out_swing_hi_v")


def sweep_points(spec: Spec, corner: str, temp: float, dut: Path) -> list[sim.Point]:
    """The THD sweeps (amplitude at one frequency, frequency at one amplitude) and the noise-power
    trade-off (noise and ol at each bias scale), at one corner and temperature, the spec's supply."""
    sw = spec.lab3.thd_sweep
    thd = {(v, sw.sweep_freq_hz) for v in sw.vpp} | {(sw.sweep_vpp, f) for f in sw.freq_hz}
    out = [p for vpp, f in sorted(thd)
           for p in sim.plan(spec, THD, [corner], [temp], dut, {"thd_vpp": vpp, "thd_freq_hz": f})]
    return out + [p for scale in spec.lab3.ibias_scales for bench in (NOISE, OL)
                  for p in sim.plan(spec, bench, [corner], [temp], dut, {IBIAS_SCALE: scale})]


# ---- the cross-checks udamp computes from a run ------------------------------------------------

def derived_records(results: list[sim.Result]) -> list[report.Record]:
    """noise_hi_v_per_rthz_xchk beside each noise run (the hand thermal estimate), cmrr1_db_xchk
    beside each cmrr run (lab 1's hand_op CMRR1 from the cmrr_op run at the same point)."""
    from .hand import cmrr1   # sympy loads only when a suite is reported
    from .hand.measured import MeasureError
    fnt = noise.thermal_factors()
    out = []
    for r in results:
        if r.point.bench == NOISE and not r.error and (v := noise.hand_thermal(r, fnt)) is not None:
            out.append(report.derived(r.point, "noise_hi_v_per_rthz_xchk", v))
        if r.point.bench == CMRR_OP_BENCH and not r.error and not r.point.sweep:
            try:
                ratio = cmrr1.cmrr1_hand_op(r.figures)
            except MeasureError:
                continue   # a hand-in without the cell's device names: no hand_op
            out.append(report.derived(r.point, "cmrr1_db_xchk", 20 * math.log10(abs(ratio)), bench="cmrr"))
    return out


# ---- tables and plots ----------------------------------------------------------------------------

def _runs(results: list[sim.Result], bench: str, key: str | None = None) -> list[sim.Result]:
    """The runs of a bench that gave figures: of a sweep on key, or (key None) at the spec's
    supply, circuit and conditions."""
    return [r for r in results if r.point.bench == bench and not r.error
            and ((key in dict(r.point.overrides)) if key else (not r.point.sweep and r.point.vdd is None))]


def noise_density(spec: Spec, results: list[sim.Result], corners: list[str], temp: float, path: Path) -> Path | None:
    runs = [r for c in corners for r in _runs(results, NOISE) if (r.point.corner, r.point.temp) == (c, temp)]
    if not runs:
        return None
    return noise.plot_density(runs, noise.spots(spec), path)


def temperature(results: list[sim.Result], corner: str) -> list[tuple[float, float | None, float | None]]:
    """(temperature, noise_rms_v, ugb_hz) at one corner, each temperature run, ascending."""
    noise_at = {r.point.temp: r.figures.get("noise_rms_v") for r in _runs(results, NOISE) if r.point.corner == corner}
    ugb_at = {r.point.temp: r.figures.get("ugb_hz") for r in _runs(results, OL) if r.point.corner == corner}
    return [(t, noise_at.get(t), ugb_at.get(t)) for t in sorted(set(noise_at) | set(ugb_at))]


def temperature_table(rows: list[tuple[float, float | None, float | None]]) -> str:
    lines = [f"{'temp (C)':>9}  {'noise_rms_v':>12}  {'ugb_hz':>12}"]
    lines += [f"{t:>9g}  {report.eng(n, 'V'):>12}  {report.eng(u, 'Hz'):>12}" for t, n, u in rows]
    return "\n".join(lines)


def tradeoff(spec: Spec, results: list[sim.Result]) -> list[tuple[float, float, float | None, float | None,
                                                                  float | None]]:
    """(scale, ibias, noise_rms_v, supply_current_a, noise_hi_v_per_rthz) at each bias scale of the
    spec, ascending."""
    def at(bench: str, name: str) -> dict[float, float | None]:
        return {dict(r.point.overrides)[IBIAS_SCALE]: r.figures.get(name) for r in _runs(results, bench, IBIAS_SCALE)}
    n, i, w = at(NOISE, "noise_rms_v"), at(OL, "supply_current_a"), at(NOISE, "noise_hi_v_per_rthz")
    ibias = spec.conditions["ibias"]
    return [(s, s * ibias, n.get(s), i.get(s), w.get(s)) for s in sorted(set(n) | set(i))]


def tradeoff_table(rows: list[tuple[float, float, float | None, float | None, float | None]]) -> str:
    """The integrated noise grows with the bias where the band (the UGB) grows faster than the
    density falls; the white density falls as 1/sqrt(gm1)."""
    lines = [f"{'Ibias':>9}  {'noise_rms_v':>12}  {'supply_current_a':>16}  {'noise_hi_v_per_rthz':>19}"]
    for _, ib, n, i, w in rows:
        lines.append(f"{report.eng(ib, 'A'):>9}  {report.eng(n, 'V'):>12}  {report.eng(i, 'A'):>16}  "
                     f"{report.eng(w, 'V/rtHz'):>19}")
    return "\n".join(lines)


def plot_temperature_and_tradeoff(temp_rows, trade_rows, corner: str, path: Path) -> Path:
    """Two panels: integrated noise and UGB against temperature; integrated noise and supply
    current against the bias current."""
    plt = plots.pyplot(path.parent)
    fig, (ax_t, ax_i) = plt.subplots(1, 2, figsize=(11, 4.2))
    _twin(ax_t, [t for t, _, _ in temp_rows], [n for _, n, _ in temp_rows], [u for _, _, u in temp_rows],
          "temperature (C)", "UGB (MHz)", 1e-6)
    ax_t.set_title(f"{corner}: integrated noise and UGB against temperature")
    _twin(ax_i, [row[1] * 1e6 for row in trade_rows], [row[2] for row in trade_rows],
          [row[3] for row in trade_rows], "Ibias (uA)", "supply current (uA)", 1e6)
    ax_i.set_title(f"{corner}: noise against power (bias current)")
    return plots.save(plt, fig, path)


def _twin(ax, x, noise_v, other, xlabel: str, other_label: str, other_scale: float) -> None:
    pts = [(a, n, o) for a, n, o in zip(x, noise_v, other) if n is not None and o is not None]
    ax.plot([a for a, _, _ in pts], [n * 1e6 for _, n, _ in pts], "o-", color="C0")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("integrated input noise (uV rms)", color="C0")
    right = ax.twinx()
    right.plot([a for a, _, _ in pts], [o * other_scale for _, _, o in pts], "s--", color="C1")
    right.set_ylabel(other_label, color="C1")
    ax.grid(True, lw=0.3)


def thd_sweeps(spec: Spec, results: list[sim.Result]) -> tuple[list, list]:
    """(vpp, thd_pct, thd_pct_xchk) against amplitude and (freq, ...) against frequency."""
    return thd_split(spec, [(dict(r.point.overrides), r.figures) for r in _runs(results, THD, "thd_vpp")])


def thd_split(spec: Spec, runs: list[tuple[dict[str, float], dict[str, float]]]) -> tuple[list, list]:
    """The THD runs (each its sweep step's thd_vpp and thd_freq_hz, and its figures) as the two
    sweeps: (vpp, thd_pct, thd_pct_xchk) against amplitude, (freq, ...) against frequency."""
    sw = spec.lab3.thd_sweep
    amp = sorted((o["thd_vpp"], f.get("thd_pct"), f.get("thd_pct_xchk")) for o, f in runs
                 if o["thd_freq_hz"] == sw.sweep_freq_hz)
    freq = sorted((o["thd_freq_hz"], f.get("thd_pct"), f.get("thd_pct_xchk")) for o, f in runs
                  if o["thd_vpp"] == sw.sweep_vpp)
    return amp, freq


def thd_table(spec: Spec, amp: list, freq: list) -> str:
    sw = spec.lab3.thd_sweep
    lines = [f"against amplitude at {report.eng(sw.sweep_freq_hz, 'Hz')}:  vpp, thd_pct (fourier), thd_pct_xchk (DFT)"]
    lines += [f"  {v:>6g} V  {report.eng(a, '%'):>12}  {report.eng(b, '%'):>12}" for v, a, b in amp]
    lines.append(f"against frequency at {sw.sweep_vpp:g} Vpp:")
    lines += [f"  {report.eng(f, 'Hz'):>9}  {report.eng(a, '%'):>12}  {report.eng(b, '%'):>12}" for f, a, b in freq]
    return "\n".join(lines)


def thd_figure(plt, spec: Spec, amp: list, freq: list, title: str):
    """THD against amplitude and against frequency, both readings; the row's limit drawn. Returns
    the figure and what it drew."""
    row = spec.rows["thd_pct"]
    sw = spec.lab3.thd_sweep
    drawn: plots.Drawn = []
    fig, (ax_a, ax_f) = plt.subplots(1, 2, figsize=(11, 4.2))
    for ax, pts, xlabel, log_x in ((ax_a, amp, "amplitude (Vpp)", False), (ax_f, freq, "frequency (Hz)", True)):
        good = [(x, a, b) for x, a, b in pts if a is not None and b is not None]
        ax.semilogy([x for x, _, _ in good], [a for _, a, _ in good], "o-", label="fourier (thd_pct)")
        ax.semilogy([x for x, _, _ in good], [b for _, _, b in good], "x--", label="direct DFT (thd_pct_xchk)")
        plots.limit_line(ax, drawn, row.name, row.limit, f"thd_pct limit {row.op} {row.limit:g} %")
        if log_x:
            ax.set_xscale("log")
        ax.set_xlabel(xlabel)
        ax.set_ylabel("THD (%)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
    ax_a.set_title(f"against amplitude at {sw.sweep_freq_hz / 1e6:g} MHz")
    ax_f.set_title(f"against frequency at {sw.sweep_vpp:g} Vpp")
    fig.suptitle(title, fontsize=10)
    return fig, drawn


def plot_thd(spec: Spec, amp: list, freq: list, title: str, path: Path) -> Path:
    plt = plots.pyplot(path.parent)
    fig, _ = thd_figure(plt, spec, amp, freq, title)
    return plots.save(plt, fig, path)


def margins_table(results: list[sim.Result]) -> str:
    """The smallest saturation margin (vds - vdsat) of the stage concerned at each range edge, per
    point: which side of saturation the devices are on where the gain has fallen."""
    head = f"{'point':<22}" + "".join(f"{e.removesuffix('_v'):>16}" for e in EDGES)
    lines = [head]
    for r in _runs(results, RANGE):
        cells = [r.states.get(f"sat_margin_{e}", (None,))[0] for e in EDGES]
        lines.append(f"{r.point.corner + ' ' + format(r.point.temp, 'g') + ' C':<22}"
                     + "".join(f"{report.eng(c, 'V'):>16}" for c in cells))
    return "\n".join(lines)
