"""Long-channel (square-law) parameters of sg13_lv_nmos and sg13_lv_pmos for hand analysis.

benches/mos_char.cir sweeps one nmos and one pmos of the same L (corner typ, 27 C, through
setup.spice like every bench); this module runs it over the L grid, fits the square law at each
reference current density d = Id*L/W, writes the committed table char/sg13_lv_mos.csv, and reads it
back with bilinear interpolation in log(L) and log(d). No parameter is typed in: every number in the
table comes from the bench. All values are SI and magnitudes (pmos |Vgs|, |Vds|, |Id|).

The bench hands its sweep back as a wrdata file in the run folder (mos_sweep.txt), not as FIGURE
lines: about 16 000 rows per device would be as many FIGURE names. Its scalars (cgg) are FIGURE lines.
"""
from __future__ import annotations

import argparse
import bisect
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import kit, sim, spec as specmod
from .spec import REPO

BENCH = "mos_char"
DEFAULT_TABLE = REPO / "char" / "sg13_lv_mos.csv"
RUN_ROOT = REPO / "runs" / "char"
SWEEP_FILE = "mos_sweep.txt"
TYPES = ("nmos", "pmos")
CORNER, TEMP_C = "typ", 27.0
W_M = 4e-6  # one finger of 4 um: the netlist writer's finger, and wide single PMOS fingers simulate wrongly
L_GRID_M = (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 1.4e-6, 2e-6, 2.8e-6, 4e-6, 8e-6)
# Densities (A per square), from weak inversion to what |Vgs| = vdd gives at |Vds| = 0.6 V: each
# type's grid stops below what it carries there at L = 0.13u (the nmos over twice the pmos's
# density, so one more step). Near that top the fit window is cut at the sweep's end; it must
# still reach TOP_SPAN above d (fit_point raises CharError if not).
DENSITY_GRID_A = {
    "nmos": (0.01e-6, 0.03e-6, 0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6),
    "pmos": (0.01e-6, 0.03e-6, 0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6),
}
TOP_SPAN = 1.5
# lambda is fitted in saturation only: from this far above the device's own vdsat (at the highest
# densities vdsat passes the line's 0.3 V start)
VDSAT_MARGIN_V = 0.05
VDS_REF_V = 0.6
VDS_LAMBDA_V = (0.3, 0.9)  # the |Vds| range of the lambda line; the sweep's |Vds| range too
VDS_STEP_V = 0.05
VGS_STEP_V = 1e-3
VGS_COX_V = 1.2
WINDOW_DECADES = 1.0  # the sqrt(Id)-Vgs fit spans this many decades of density, centred on d
VDS_DIGITS = 6  # |Vds| values of the sweep are keyed rounded to 1 uV (0.9, not 0.9000000001)
COMMAND = "make char (python -m udamp.char)"


class CharError(ValueError):
    """The table is missing or malformed, or a request lies outside it, or a fit cannot be made."""


@dataclass(frozen=True)
class LongChannel:
    """Square-law parameters of one device type at one L and density (drawn W and L)."""
    mos: str
    l_m: float
    id_per_sq_a: float        # the reference density d = Id*L/W it was taken at
    vgs_v: float              # |Vgs| carrying d at |Vds| = VDS_REF_V
    vth_v: float
    kp_a_per_v2: float        # mu*Cox: Id = 0.5*kp*(W/L)*(Vgs - Vth)^2*(1 + lambda*Vds)
    lambda_per_v: float
    gm_over_id_per_v: float   # the device's own op gm over Id at vgs_v
    vdsat_v: float            # the device's own op vdsat at vgs_v
    cox_f_per_m2: float       # cgg/(W*L) at |Vgs| = VGS_COX_V, |Vds| = 0 (per type and L)


COLUMNS = tuple(f.name for f in fields(LongChannel))


@dataclass(frozen=True)
class Curve:
    """One device at one |Vds|: the sweep along |Vgs|."""
    vgs_v: tuple[float, ...]
    id_a: tuple[float, ...]
    gm_s: tuple[float, ...]
    vdsat_v: tuple[float, ...]

    def id_at(self, vgs: float) -> float:
        """Id between sweep points, linear in log(Id) (exact to ~1e-5 at a 1 mV step)."""
        i, t = self._locate(self.vgs_v, vgs)
        a, b = self.id_a[i], self.id_a[i + 1]
        return math.exp(math.log(a) + t * (math.log(b) - math.log(a)))

    def vgs_at(self, id_a: float) -> tuple[float, int, float]:
        """|Vgs| carrying id_a (linear in log(Id)), with the sweep interval and fraction."""
        i, _ = self._locate(self.id_a, id_a)
        a, b = self.id_a[i], self.id_a[i + 1]
        t = (math.log(id_a) - math.log(a)) / (math.log(b) - math.log(a))
        return self.vgs_v[i] + t * (self.vgs_v[i + 1] - self.vgs_v[i]), i, t

    @staticmethod
    def _locate(xs: tuple[float, ...], x: float) -> tuple[int, float]:
        if not xs[0] <= x <= xs[-1]:
            raise CharError(f"{x:g} lies outside the sweep ({xs[0]:g} .. {xs[-1]:g})")
        i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        return i, (x - xs[i]) / (xs[i + 1] - xs[i])


Sweep = dict[str, dict[float, Curve]]  # type -> |Vds| -> curve


def read_sweep(path: Path) -> Sweep:
    """The bench's wrdata file: a header of vector names, then one row per (|Vds|, |Vgs|) point."""
    if not path.is_file():
        raise CharError(f"no sweep file {path}: the bench did not write it (see ngspice.out beside it)")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for line in lines[1:]:
        if line.strip():
            for n, v in zip(names, line.split()):
                cols[n].append(float(v))
    sweep: Sweep = {}
    for mos in TYPES:
        rows: dict[float, list[tuple[float, ...]]] = {}
        for k, vds in enumerate(cols["vds_v"]):
            rows.setdefault(round(vds, VDS_DIGITS), []).append(
                (cols["v-sweep"][k], cols[f"id_{mos}_a"][k], cols[f"gm_{mos}_s"][k],
                 cols[f"vdsat_{mos}_v"][k]))
        sweep[mos] = {vds: Curve(*map(tuple, zip(*sorted(r)))) for vds, r in rows.items()}
    return sweep


def _line(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """Least-squares straight line: (slope, intercept)."""
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    return sxy / sxx, my - sxy / sxx * mx


def _curve(sweep: Sweep, mos: str, vds: float) -> Curve:
    curve = sweep[mos].get(round(vds, VDS_DIGITS))
    if curve is None:
        raise CharError(f"the sweep holds no |Vds| = {vds:g} V for {mos}")
    if any(b <= a for a, b in zip(curve.id_a, curve.id_a[1:])):
        raise CharError(f"{mos} Id is not monotonic in |Vgs| at |Vds| = {vds:g} V")
    return curve


def fit_point(sweep: Sweep, mos: str, l_m: float, d: float, cox: float) -> LongChannel:
    """The square law at density d, from the sweep of one device type at one L."""
    w_over_l = W_M / l_m
    ref = _curve(sweep, mos, VDS_REF_V)
    lo, hi = (d * w_over_l * 10 ** (s * WINDOW_DECADES / 2) for s in (-1, 1))
    hi = min(hi, ref.id_a[-1])
    if not ref.id_a[0] <= lo or not hi >= TOP_SPAN * d * w_over_l:
        raise CharError(f"{mos} L={l_m:g}: the fit window {lo:g}..{hi:g} A around {d * w_over_l:g} A "
                        f"leaves the sweep ({ref.id_a[0]:g}..{ref.id_a[-1]:g} A)")
    vgs, i, t = ref.vgs_at(d * w_over_l)
    vdsat = ref.vdsat_v[i] + t * (ref.vdsat_v[i + 1] - ref.vdsat_v[i])
    start = max(VDS_LAMBDA_V[0], vdsat + VDSAT_MARGIN_V)
    lam_vds = [v for v in sorted(sweep[mos]) if start <= v <= VDS_LAMBDA_V[1]]
    if len(lam_vds) < 3:
        raise CharError(f"{mos} L={l_m:g} d={d:g}: vdsat {vdsat:.3f} V leaves too few |Vds| points for lambda")
    slope, id0 = _line(lam_vds, [_curve(sweep, mos, v).id_at(vgs) for v in lam_vds])
    lam = slope / id0
    win = [(g, x) for g, x in zip(ref.vgs_v, ref.id_a) if lo <= x <= hi]
    a, b = _line([g for g, _ in win], [math.sqrt(x) for _, x in win])
    gm_over_id = [ref.gm_s[k] / ref.id_a[k] for k in (i, i + 1)]
    return LongChannel(
        mos=mos, l_m=l_m, id_per_sq_a=d, vgs_v=vgs, vth_v=-b / a,
        kp_a_per_v2=2 * a * a / (w_over_l * (1 + lam * VDS_REF_V)),  # (1 + lambda*Vds) divided out
        lambda_per_v=lam,
        gm_over_id_per_v=gm_over_id[0] + t * (gm_over_id[1] - gm_over_id[0]),
        vdsat_v=vdsat,
        cox_f_per_m2=cox,
    )


def fit_length(result: sim.Result, mos: str, l_m: float) -> list[LongChannel]:
    """Every grid density of one type from one bench run at L = l_m."""
    cgg = result.figures.get(f"cgg_{mos}_f")
    if result.error or cgg is None:
        raise CharError(f"bench {BENCH} at L={l_m:g} failed: {result.error or 'no cgg figure'}")
    sweep = read_sweep(result.folder / SWEEP_FILE)
    cox = cgg / (W_M * l_m)
    return [fit_point(sweep, mos, l_m, d, cox) for d in DENSITY_GRID_A[mos]]


def bench_point(spec: specmod.Spec, l_m: float) -> sim.Point:
    """The bench at one L: the device's sides and the sweep's limits as condition overrides."""
    overrides = dict(lch=l_m, wch=W_M, vgs_step=VGS_STEP_V, vds_lo=VDS_LAMBDA_V[0],
                     vds_hi=VDS_LAMBDA_V[1], vds_step=VDS_STEP_V, vgs_cox=VGS_COX_V)
    (point,) = sim.plan(spec, BENCH, [CORNER], [TEMP_C], overrides=overrides)
    return point


def run_lengths(lengths: list[float], run_root: Path, workers: int) -> dict[float, sim.Result]:
    """One bench run per L, each in its own folder, one single-threaded ngspice per worker."""
    kit.kit_root()
    spec = specmod.load()
    t0, done = time.monotonic(), 0

    def one(l_m: float) -> sim.Result:
        nonlocal done
        res = sim.run_point(spec, bench_point(spec, l_m), run_root / f"l{l_m * 1e6:g}u")
        done += 1
        state = "error: " + res.error if res.error else "ok"
        print(f"[{done}/{len(lengths)}] {BENCH} L={l_m * 1e6:g}u {state} ({time.monotonic() - t0:.1f} s)",
              file=sys.stderr, flush=True)
        return res

    with ThreadPoolExecutor(max(1, workers)) as pool:
        return dict(zip(lengths, pool.map(one, lengths)))


def parse_pair(text: str) -> tuple[str, float]:
    """'nmos:0.5u' -> ('nmos', 5e-7); L in um with a 'u', or in metres."""
    mos, sep, l_text = text.strip().partition(":")
    if not sep:
        raise CharError(f"not a type:L pair: {text!r} (e.g. nmos:0.5u)")
    try:
        l_m = float(l_text[:-1]) * 1e-6 if l_text.endswith("u") else float(l_text)
    except ValueError as e:
        raise CharError(f"not a length: {l_text!r} (e.g. 0.5u)") from e
    _check_type(mos, TYPES)
    match = [g for g in L_GRID_M if math.isclose(g, l_m, rel_tol=1e-9)]
    if not match:
        raise CharError(f"L={l_text} is not on the grid: {', '.join(f'{g * 1e6:g}u' for g in L_GRID_M)}")
    return mos, match[0]


def regenerate(out_path: Path = DEFAULT_TABLE, workers: int = 2,
               only: list[tuple[str, float]] | None = None, run_root: Path = RUN_ROOT,
               command: str = COMMAND) -> list[LongChannel]:
    """Run the bench over the grid (or only the given (type, L) pairs), fit, write the table."""
    pairs = only or [(m, l) for m in TYPES for l in L_GRID_M]
    t0 = time.monotonic()
    results = run_lengths(sorted({l for _, l in pairs}), run_root, workers)
    rows = [r for mos, l in sorted(pairs) for r in fit_length(results[l], mos, l)]
    write_table(out_path, rows, command)
    print(f"wrote {out_path} ({len(rows)} rows) in {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return rows


def header_lines(command: str) -> list[str]:
    lo, hi = VDS_LAMBDA_V
    return [
        f"# sg13_lv_mos long-channel table, made by `{command}` from benches/{BENCH}.cir: corner "
        f"{CORNER}, {TEMP_C:g} C, one device w={W_M * 1e6:g}u ng=1 per type, source and bulk on the "
        "rail, all values magnitudes in SI units, drawn W and L",
        f"# vgs_v carries id_per_sq_a = Id*L/W at |Vds| = {VDS_REF_V:g} V; vth_v, kp_a_per_v2: "
        f"least-squares line of sqrt(Id) on |Vgs| over {WINDOW_DECADES:g} decade of density centred "
        f"on it, kp = mu*Cox with (1 + lambda*{VDS_REF_V:g} V) divided out; lambda_per_v = slope/"
        f"intercept of the Id-|Vds| line over {lo:g}..{hi:g} V at vgs_v; gm_over_id_per_v, vdsat_v: "
        f"the device's own op gm/Id and vdss at vgs_v; cox_f_per_m2 = cgg/(W*L) at |Vgs| = "
        f"{VGS_COX_V:g} V, |Vds| = 0",
    ]


def write_table(path: Path, rows: list[LongChannel], command: str = COMMAND) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        f.write("\n".join(header_lines(command)) + "\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([v if isinstance(v, str) else f"{v:.6g}" for v in asdict(r).values()])


def _check_type(mos: str, known) -> None:
    if mos not in known:
        raise CharError(f"unknown device type {mos!r}; the table holds {', '.join(known)}")


def _bracket(grid: tuple[float, ...], x: float, what: str, unit: tuple[str, float] = ("", 1.0)) -> tuple[int, float]:
    """Interval and fraction of x on a grid, in log(x); a clear error outside it, in the unit
    given (name, SI value of one)."""
    if not inside(grid, x):
        name, one = unit
        raise CharError(f"{what} {x / one:g}{' ' + name if name else ''} is outside the table's range "
                        f"{grid[0] / one:g} .. {grid[-1] / one:g}{' ' + name if name else ''}")
    x = min(max(x, grid[0]), grid[-1])
    i = min(max(bisect.bisect_right(grid, x) - 1, 0), len(grid) - 2)
    return i, math.log(x / grid[i]) / math.log(grid[i + 1] / grid[i])


def inside(grid: tuple[float, ...], x: float) -> bool:
    """x on the grid's span, its ends included (to a part in 1e9: a grid value read back from text)."""
    return grid[0] * (1 - 1e-9) <= x <= grid[-1] * (1 + 1e-9)


@dataclass(frozen=True)
class Table:
    path: Path
    rows: dict[tuple[str, float, float], LongChannel]
    lengths: dict[str, tuple[float, ...]]
    densities: dict[str, tuple[float, ...]]

    def params(self, mos: str, l: float, id_per_sq: float) -> LongChannel:
        """Parameters at L = l (m) and density id_per_sq (A per square), bilinear in log-log."""
        _check_type(mos, tuple(self.lengths))
        ls, ds = self.lengths[mos], self.densities[mos]
        i, u = _bracket(ls, l, f"{mos} L", ("um", 1e-6))
        j, v = _bracket(ds, id_per_sq, f"{mos} density Id*L/W", ("A per square", 1.0))
        corners = [(self.rows[mos, ls[i + a], ds[j + b]], (u if a else 1 - u) * (v if b else 1 - v))
                   for a in (0, 1) for b in (0, 1)]
        values = {c: sum(getattr(r, c) * wt for r, wt in corners) for c in COLUMNS[3:]}
        return LongChannel(mos=mos, l_m=l, id_per_sq_a=id_per_sq, **values)

    def l_span(self) -> tuple[float, ...]:
        """The L every device type of the table covers (m): its shortest and its longest."""
        return (max(ls[0] for ls in self.lengths.values()), min(ls[-1] for ls in self.lengths.values()))


def load(path: Path = DEFAULT_TABLE) -> Table:
    """The committed table, checked to be a full grid per type."""
    if not Path(path).is_file():
        raise CharError(f"characterisation table not found: {path} (make char writes it)")
    lines = [s for s in Path(path).read_text().splitlines() if s.strip() and not s.startswith("#")]
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != COLUMNS:
        raise CharError(f"{path}: the header row is not {','.join(COLUMNS)}")
    rows = {}
    for n, rec in enumerate(reader, start=2):
        try:
            r = LongChannel(rec[0], *map(float, rec[1:]))
        except (TypeError, ValueError) as e:
            raise CharError(f"{path}: data row {n} is malformed: {rec}") from e
        rows[r.mos, r.l_m, r.id_per_sq_a] = r
    types = sorted({k[0] for k in rows})
    if not types:
        raise CharError(f"{path}: no data rows")
    lengths = {m: tuple(sorted({k[1] for k in rows if k[0] == m})) for m in types}
    densities = {m: tuple(sorted({k[2] for k in rows if k[0] == m})) for m in types}
    for m in types:
        if len(lengths[m]) < 2 or len(densities[m]) < 2 or \
                len(lengths[m]) * len(densities[m]) != sum(1 for k in rows if k[0] == m):
            raise CharError(f"{path}: the {m} rows do not form a full L x density grid of 2 x 2 or more")
    return Table(Path(path), rows, lengths, densities)


def stale_rows(fresh: list[LongChannel], table: Table, rel: float = 0.01) -> list[str]:
    """Rows of a fresh run that differ from the table by more than rel in any value."""
    out = []
    for r in fresh:
        old = table.rows.get((r.mos, r.l_m, r.id_per_sq_a))
        if old is None:
            out.append(f"{r.mos} L={r.l_m:g} d={r.id_per_sq_a:g}: not in {table.path}")
            continue
        for c in COLUMNS[3:]:
            a, b = getattr(r, c), getattr(old, c)
            if abs(a - b) > rel * abs(b):
                out.append(f"{r.mos} L={r.l_m:g} d={r.id_per_sq_a:g} {c}: {a:.6g} against {b:.6g}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udamp.char", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, help=f"table to write (default {DEFAULT_TABLE.relative_to(REPO)}; "
                                               "with --only, runs/char/only.csv, checked against it)")
    ap.add_argument("--only", help="comma list of type:L pairs, e.g. nmos:0.5u,pmos:0.5u")
    ap.add_argument("--workers", type=int, default=2, help="parallel ngspice runs")
    ap.add_argument("--runs", type=Path, default=RUN_ROOT, help="run folder root (one folder per L)")
    args = ap.parse_args(argv)
    try:
        only = [parse_pair(p) for p in args.only.split(",")] if args.only else None
        out = args.out or (args.runs / "only.csv" if only else DEFAULT_TABLE)
        command = "python -m udamp.char" + (f" --only {args.only}" if only else "")
        rows = regenerate(out, args.workers, only, args.runs, command if only else COMMAND)
        stale = stale_rows(rows, load()) if only else []
    except (CharError, kit.KitError, specmod.SpecError) as e:
        print(f"udamp.char: {e}", file=sys.stderr)
        return 2
    for s in stale:
        print(f"stale: {s}", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
