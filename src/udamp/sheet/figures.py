"""The datasheet's tables as values, from a run's figure records only: the specification's table
(each row's typical figure, its worst over every point measured and where, the margin, the
verdict), the information figures, the THD sweeps, pre- against post-layout, and the Monte Carlo
statistics. A figure no record holds stays None: the page prints it as "not measured"."""
from __future__ import annotations

from dataclasses import dataclass

from .. import report
from ..report import Record
from ..spec import Row, Spec

# units whose margin reads as a difference in the unit; any other margin is relative to the limit
ABSOLUTE_MARGIN_UNITS = {"dB", "deg", "%"}
MC_BENCH, OFFSET_BENCH = "ol_mc", "offset_mc"
MC_FIGURES = ("offset_v", "gain_db", "ugb_hz", "pm_deg", "supply_current_a")
MC_STATS = ("mean", "sigma", "min", "max")

# The conditions of lab 3 (spec lab3.conditions) each information figure is taken at, beyond the
# global ones (vdd, vcm, ibias, cl): the names only; the values are the spec's.
INFO_CONDITIONS = {
    "noise_lo_v_per_rthz": ("noise_lo_hz",),
    "noise_hi_v_per_rthz": ("noise_hi_hz",),
    "noise_rms_v": ("noise_from_hz",),
    "flicker_corner_hz": (),
    "psrr_vdd_db": ("psrr_freq_hz",),
    "psrr_vss_db": ("psrr_freq_hz",),
    "icmr_follow_lo_v": ("follow_error_pct",),
    "icmr_follow_hi_v": ("follow_error_pct",),
    "icmr_gain_lo_v": ("gain_drop_db",),
    "icmr_gain_hi_v": ("gain_drop_db",),
    "out_swing_lo_v": ("gain_drop_db",),
    "out_swing_hi_v": ("gain_drop_db",),
    "rout_ol_ohm": (),
    "rout_cl_ohm": (),
    "bw_ol_hz": (),
    "bw_cl1_hz": (),
    "bw_cl10_hz": ("cl_gain", "cl_rg_ohm"),
    "cmrr1_db": ("cmrr_freq_hz",),
}


def typical_point(spec: Spec) -> tuple[str, float]:
    """The typical figure's point: the nominal corner at the lab's temperature."""
    return spec.nominal_corner, float(spec.lab3.rz_temp)


def row_records(records: list[Record], name: str, stage: str | None = None) -> list[Record]:
    """The records a row is judged on, as the unmet list judges it: the figure at the spec's supply
    on the circuit as drawn (no sweep step), by any bench that measures it (ol and Tian's probe
    both hold the loop's rows), at one stage or both. One record per bench, point and stage: the
    sign-off re-runs the cell before layout at its points, which the lab 3 suite also ran."""
    seen: dict[tuple, Record] = {}
    for r in records:
        if r.figure == name and r.vdd is None and not r.sweep and (stage is None or r.stage == stage):
            seen.setdefault((r.bench, r.corner, r.temp, r.stage), r)
    return list(seen.values())


def where(r: Record) -> str:
    """A record's point in words: corner, temperature, the stage after extraction, the bench."""
    text = f"{r.corner} {r.temp:g} C"
    if r.stage == report.POST:
        text += " post-layout"
    return f"{text} ({r.bench})"


def expected_points(spec: Spec, row: Row) -> set[tuple[str, float, str]]:
    """The points a complete run measures a row at with its own bench, as CI runs it: every corner
    and temperature of the spec before layout (a Monte Carlo bench at the nominal and extreme
    corners), and the sign-off's points after extraction for a post-layout row."""
    corners = [spec.nominal_corner, *spec.extreme_corners] if row.bench in spec.mc_benches else list(spec.corners)
    pre = {(c, float(t), report.PRE) for c in corners for t in spec.temps}
    post = {(c, float(t), report.POST) for c, t in spec.post_points} if row.name in spec.post_rows else set()
    return pre | post


@dataclass(frozen=True)
class MainRow:
    row: Row
    typical: Record | None    # the row's own bench at typical_point, pre-layout
    worst: Record | None      # the worst over every point measured (pre and post), None: none measured
    points: int               # measurements: one per bench, point and stage
    failing: int              # of them, those that miss the limit
    expected: int             # the points a complete run measures with the row's own bench
    missing: int              # of them, those this run did not

    @property
    def margin(self) -> float | None:
        """How far inside the limit the worst figure sits (negative: outside): in the row's unit
        for dB, deg and %, else relative to the limit."""
        if self.worst is None or report.no_figure(self.worst):
            return None
        inside = self.worst.value - self.row.limit if self.row.sense == "min" else self.row.limit - self.worst.value
        return inside if self.row.unit in ABSOLUTE_MARGIN_UNITS else inside / abs(self.row.limit)

    @property
    def verdict(self) -> str:
        """pass only where every point a complete run measures was measured and met."""
        if self.points == 0:
            return "not measured"
        if self.failing:
            return "FAIL"
        if self.missing:
            return f"incomplete ({self.expected - self.missing} of {self.expected} points)"
        return "pass"


def main_rows(spec: Spec, records: list[Record]) -> list[MainRow]:
    corner, temp = typical_point(spec)
    out = []
    for name, row in spec.rows.items():
        recs = row_records(records, name)
        typ = next((r for r in recs if r.bench == row.bench and r.stage == report.PRE
                    and (r.corner, r.temp) == (corner, temp)), None)
        worst = report.worst_record(recs, row.sense) if recs else None
        expected = expected_points(spec, row)
        measured = {(r.corner, r.temp, r.stage) for r in recs if r.bench == row.bench and not report.no_figure(r)}
        out.append(MainRow(row, typ, worst, len(recs), sum(not row.passes(r.value) for r in recs),
                           len(expected), len(expected - measured)))
    return out


@dataclass(frozen=True)
class InfoRow:
    name: str
    unit: str
    bench: str
    worse: str                # max: a higher figure is worse; min: a lower one
    conditions: tuple[tuple[str, float], ...]
    typical: Record | None
    worst: Record | None
    points: int


def info_rows(spec: Spec, records: list[Record]) -> list[InfoRow]:
    corner, temp = typical_point(spec)
    conds = spec.bench_conditions()
    out = []
    for name, info in spec.lab3.information.items():
        recs = report.information_records(spec, name, records)
        typ = next((r for r in recs if (r.corner, r.temp) == (corner, temp)), None)
        worst = report.worst_record(recs, info.worse) if recs else None
        at = tuple((c, conds[c]) for c in INFO_CONDITIONS[name])
        out.append(InfoRow(name, recs[0].unit if recs else "", info.bench, info.worse, at, typ, worst, len(recs)))
    return out


@dataclass(frozen=True)
class SweepPoint:
    freq_hz: float
    vpp: float
    thd_pct: float | None
    thd_pct_xchk: float | None


def thd_sweep(spec: Spec, records: list[Record]) -> list[SweepPoint]:
    """The THD sweeps (amplitude at sweep_freq_hz, frequency at sweep_vpp) at the nominal corner and
    the lab's temperature, each step the spec names, measured or not."""
    corner, temp = typical_point(spec)
    sw = spec.lab3.thd_sweep
    steps = [(sw.sweep_freq_hz, v) for v in sw.vpp] + [(f, sw.sweep_vpp) for f in sw.freq_hz]
    found: dict[tuple[float, float], dict[str, float | None]] = {}
    for r in records:
        if r.bench == "thd" and r.sweep and (r.corner, r.temp) == (corner, temp) and r.stage == report.PRE \
                and r.vdd is None:
            step = dict(kv.split("=") for kv in r.sweep.split())
            found.setdefault((float(step["thd_freq_hz"]), float(step["thd_vpp"])), {})[r.figure] = r.value
    return [SweepPoint(f, v, found.get((f, v), {}).get("thd_pct"), found.get((f, v), {}).get("thd_pct_xchk"))
            for f, v in dict.fromkeys(steps)]


@dataclass(frozen=True)
class PrePost:
    name: str
    corner: str
    temp: float
    bench: str
    pre: float | None
    post: float | None
    row: Row

    @property
    def shift(self) -> float | None:
        if self.pre is None or self.post is None:
            return None
        return self.post - self.pre if self.row.unit in ABSOLUTE_MARGIN_UNITS else (self.post - self.pre) / abs(self.pre)

    @property
    def verdict(self) -> str:
        return "not measured" if self.post is None else "pass" if self.row.passes(self.post) else "FAIL"


def pre_post(spec: Spec, records: list[Record]) -> list[PrePost]:
    """Each post-layout row at each post-layout point by each bench that measured it after
    extraction: the figure before (the cell) and after (the extraction)."""
    out = []
    for name in spec.post_rows:
        post = row_records(records, name, report.POST)
        benches = list(dict.fromkeys([spec.rows[name].bench, *(r.bench for r in post)]))
        for corner, temp in spec.post_points:
            for bench in benches:
                def at(stage: str) -> float | None:
                    return next((r.value for r in row_records(records, name, stage)
                                 if r.bench == bench and (r.corner, r.temp) == (corner, float(temp))), None)
                out.append(PrePost(name, corner, float(temp), bench, at(report.PRE), at(report.POST), spec.rows[name]))
    return out


@dataclass(frozen=True)
class McPoint:
    corner: str
    temp: float
    stats: dict[str, dict[str, float | None]]   # figure -> {mean, sigma, min, max}
    offset_sigma_v: float | None                # offset_mc: the row's figure at this point
    pelgrom_sigma_v: float | None               # the kit's mismatch parameters' estimate


def monte_carlo(spec: Spec, records: list[Record]) -> list[McPoint]:
    """The statistics of ol_mc and the offset sigma at each Monte Carlo point the run measured."""
    mc = [r for r in records if r.bench in (MC_BENCH, OFFSET_BENCH) and r.stage == report.PRE
          and r.vdd is None and not r.sweep]
    points = list(dict.fromkeys((r.corner, r.temp) for r in mc))
    out = []
    for corner, temp in points:
        here = {r.figure: r.value for r in mc if (r.corner, r.temp) == (corner, temp)}
        stats = {f: {s: here.get(f"{s}_{f}") for s in MC_STATS} for f in MC_FIGURES}
        out.append(McPoint(corner, temp, stats, here.get("offset_sigma_v"), here.get("pelgrom_sigma_v")))
    return out
