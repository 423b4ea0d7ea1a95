"""Monte Carlo statistics and their Pelgrom cross-check. A Monte Carlo bench prints one value per
sample (`SAMPLES name v1 ... vN`); here they become mean, sigma, min and max, a text table beside
the spec's limits and one histogram per figure. The Pelgrom estimate refers the kit's own
per-instance mismatch draws (read from its model files at run time) of the input pair and the
mirror to the input, with each device's simulated gm and Id (benches/pelgrom_op.cir), term by term,
so the report shows where the offset comes from; the Monte Carlo offset sigma is held to it."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, plots
from .spec import Row, Spec

# a figure's unit from its name's ending (the benches' naming rule); the longer endings first
UNITS = (("_v_per_s", "V/s"), ("_pct", "%"), ("_ohm", "ohm"), ("_db", "dB"), ("_hz", "Hz"),
         ("_deg", "deg"), ("_a", "A"), ("_v", "V"), ("_s", "s"))
# histogram axes in the units a designer reads them in: unit -> (scale, shown unit)
PLOT_SCALE = {"V": (1e3, "mV"), "Hz": (1e-6, "MHz"), "A": (1e6, "uA"), "s": (1e6, "us")}
# a limit on the sigma is drawn as the +- this many sigma it allows around zero
SIGMA_LINES = 3
# a spread narrower than this share of the axis (which reaches out to the limit) is shown zoomed too
ZOOM_BELOW = 0.1

MODELS = Path("libs.tech") / "ngspice" / "models"
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"         # the parameters' values
MISMATCH_USE_LIB = "sg13g2_moslv_mod_mismatch.lib"  # how each instance draws with them
# the seed lab's pair and mirror: (instance without the x, kit device)
PAIR = (("m1", "sg13_lv_nmos"), ("m2", "sg13_lv_nmos"))
MIRROR = (("m3", "sg13_lv_pmos"), ("m4", "sg13_lv_pmos"))
OP_FIELDS = ("gm_s", "id_a", "w_m", "l_m", "nf", "mult")
SOURCES = ("Vt", "mobility", "W", "L")
NO_SEED_NAMES = "no Pelgrom estimate: the DUT has no xm1..xm4 (the seed lab's names)"


@dataclass(frozen=True)
class Stats:
    n: int
    mean: float
    sigma: float    # sample standard deviation (n - 1)
    min: float
    max: float


def stats(samples: dict[str, tuple[float, ...]]) -> dict[str, Stats]:
    """Per figure: n, mean, sigma (n - 1), min, max."""
    return {name: _stats(name, values) for name, values in samples.items()}


def _stats(name: str, values: tuple[float, ...]) -> Stats:
    if len(values) < 2:
        raise ValueError(f"{name}: {len(values)} sample(s); a sigma needs at least 2")
    v = np.asarray(values, dtype=float)
    return Stats(len(v), float(v.mean()), float(v.std(ddof=1)), float(v.min()), float(v.max()))


def unit_of(name: str) -> str:
    return next((unit for end, unit in UNITS if name.endswith(end)), "")


def row_for(spec: Spec, name: str) -> tuple[Row, bool] | None:
    """The spec row that holds figure `name`, and whether it limits the sigma: the figure's own
    row (each sample against its limit), else the row of its spread (offset_v -> offset_sigma_v)."""
    if name in spec.rows:
        return spec.rows[name], False
    stem, _, unit = name.rpartition("_")
    sigma_row = spec.rows.get(f"{stem}_sigma_{unit}")
    return (sigma_row, True) if sigma_row else None


def _limit_text(spec: Spec, name: str) -> str:
    if (found := row_for(spec, name)) is None:
        return ""
    row, of_sigma = found
    return f"{'sigma ' if of_sigma else ''}{row.op} {row.limit:g}"


def table(st: dict[str, Stats], spec: Spec) -> str:
    """The statistics, one figure a line, with the spec row's limit where one holds the figure."""
    head = f"{'figure':<18} {'unit':<5} {'n':>3} {'mean':>11} {'sigma':>11} {'min':>11} {'max':>11}  limit"
    lines = [head]
    for name, s in st.items():
        lines.append(f"{name:<18} {unit_of(name):<5} {s.n:>3} {s.mean:>11.4g} {s.sigma:>11.4g} "
                     f"{s.min:>11.4g} {s.max:>11.4g}  {_limit_text(spec, name)}".rstrip())
    return "\n".join(lines)


def histograms_figure(plt, samples: dict[str, tuple[float, ...]], spec: Spec, title: str):
    """One histogram per figure, each with the spec row's limit as a vertical line (a limit on the
    sigma as the +-3 sigma it allows). Returns the figure and what it drew."""
    if not samples:
        raise ValueError("no samples to plot")
    drawn: plots.Drawn = []
    cols = min(3, len(samples))
    rows = math.ceil(len(samples) / cols)
    fig, axes = plt.subplots(rows, cols, figsize=(4.8 * cols, 3.6 * rows), squeeze=False)
    for ax, (name, values) in zip(axes.flat, samples.items()):
        _histogram(ax, spec, name, values, drawn)
    for ax in axes.flat[len(samples):]:
        ax.set_visible(False)
    fig.suptitle(title)
    return fig, drawn


def plot_histograms(samples: dict[str, tuple[float, ...]], spec: Spec, path: Path, title: str) -> Path:
    """The histograms into a PNG at path; matplotlib's cache in path's folder, the run folder (udamp
    never writes into HOME)."""
    plt = plots.pyplot(path.parent)
    fig, _ = histograms_figure(plt, samples, spec, title)
    return plots.save(plt, fig, path)


def _histogram(ax, spec: Spec, name: str, values: tuple[float, ...], drawn: plots.Drawn) -> None:
    """A sample ngspice could not form (NaN) has no place on an axis: the count says how many stand."""
    scale, shown = PLOT_SCALE.get(unit_of(name), (1.0, unit_of(name)))
    v = np.asarray(values, dtype=float) * scale
    v = v[np.isfinite(v)]
    bins = max(5, int(math.sqrt(len(v))))
    ax.hist(v, bins=bins, color="C0", alpha=0.8)
    ax.set_xlabel(f"{name} ({shown})")
    ax.set_ylabel("samples (count)")
    ax.set_title(f"mean {v.mean():.4g} {shown}, sigma {v.std(ddof=1):.3g} {shown}, n = {len(v)}", fontsize=9)
    ax.grid(True, lw=0.3)
    if (found := row_for(spec, name)) is not None:
        _limit_lines(ax, *found, scale, shown, drawn)
    lo, hi = ax.get_xlim()
    if np.ptp(v) < ZOOM_BELOW * (hi - lo):   # the limit far off: the spread gets its own axis
        zoom = ax.inset_axes([0.25, 0.3, 0.45, 0.5])
        zoom.hist(v, bins=bins, color="C0", alpha=0.8)
        zoom.set_xlabel(f"{shown} (zoom)", fontsize=7)
        zoom.set_ylabel("count", fontsize=7)
        zoom.tick_params(labelsize=6)


def _limit_lines(ax, row: Row, of_sigma: bool, scale: float, shown: str, drawn: plots.Drawn) -> None:
    """The row's limit; a limit on the sigma as the +-3 sigma around zero that it allows."""
    lim = row.limit * scale
    if of_sigma:
        ax.axvline(-SIGMA_LINES * lim, color=plots.LIMIT_COLOUR, ls="--", lw=1)
        plots.limit_line(ax, drawn, row.name, row.limit, f"+-{SIGMA_LINES} x the {row.name} limit ({lim:g} {shown}): "
                         f"99.7 % of a cell at the limit", at=SIGMA_LINES * lim, vertical=True)
    else:
        plots.limit_line(ax, drawn, row.name, row.limit, f"{row.name} limit: {row.op} {lim:g} {shown}", at=lim,
                         vertical=True)
    ax.legend(fontsize=7, loc="upper left")


@dataclass(frozen=True)
class Mismatch:
    """One device type's one-sigma mismatch as the kit's models draw it per instance."""
    avt_v_um: float     # delvto_mm: sigma(Vt) = avt / sqrt(m W L / um2)
    auo_um: float       # factuo_mm: sigma(mobility) / mobility = auo / sqrt(m W L / um2)
    sigma_w_m: float    # dw_mm: the drawn total width's own spread
    sigma_l_m: float    # dl_mm: the length's own spread


def kit_mismatch(kit_name: str | None = None) -> dict[str, Mismatch]:
    """The kit's lv MOS mismatch parameters per device (sg13_lv_nmos, sg13_lv_pmos)."""
    return read_mismatch(kit.kit_root(kit_name) / MODELS)


def read_mismatch(models: Path) -> dict[str, Mismatch]:
    """Parse the values from sg13g2_moslv_mismatch.lib, after checking in
    sg13g2_moslv_mod_mismatch.lib that every instance draws with them as the estimate assumes."""
    try:
        values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", (models / MISMATCH_LIB).read_text(), re.M))
        use = re.sub(r"\s+", "", (models / MISMATCH_USE_LIB).read_text())
    except FileNotFoundError as e:
        raise kit.KitError(f"the kit's mismatch models are not there: {e.filename}") from e
    out = {}
    for device in (PAIR[0][1], MIRROR[0][1]):
        prefix = device.replace("sg13_", "sg13g2_")
        draws = {  # parameter -> how the kit draws with it, spaces removed
            f"{prefix}_delvto_mm": f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),",
            f"{prefix}_factuo_mm": f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),",
            f"{prefix}_dw_mm": f"w='agauss(w,{prefix}_dw_mm,",
            f"{prefix}_dl_mm": f"l='agauss(l,{prefix}_dl_mm,",
        }
        for param, draw in draws.items():
            if param not in values:
                raise kit.KitError(f"{models / MISMATCH_LIB} has no {param}")
            if draw not in use:
                raise kit.KitError(f"{models / MISMATCH_USE_LIB} does not draw as {draw}...: "
                                   "the Pelgrom estimate assumes that form")
        out[device] = Mismatch(*(float(values[p]) for p in draws))
    return out


@dataclass(frozen=True)
class DeviceOp:
    """One device at the operating point, as the model sees it (benches/pelgrom_op.cir)."""
    device: str     # the kit device
    gm_s: float
    id_a: float
    w_m: float      # total width, all fingers
    l_m: float
    nf: int
    mult: int

    @property
    def area_um2(self) -> float:
        return self.mult * self.w_m * self.l_m * 1e12


class NoEstimate(ValueError):
    """The DUT lacks the devices the estimate is made of."""


def device_ops(figures: dict[str, float]) -> dict[str, DeviceOp]:
    """xm1..xm4 from pelgrom_op's figures; NoEstimate names those it did not find."""
    missing = [f"x{m}" for m, _ in PAIR + MIRROR if any(f"op_{m}_{f}" not in figures for f in OP_FIELDS)]
    if missing:
        raise NoEstimate(f"{NO_SEED_NAMES}: no {', '.join(missing)}")
    return {m: DeviceOp(device, *(figures[f"op_{m}_{f}"] for f in OP_FIELDS[:4]),
                        int(figures[f"op_{m}_nf"]), int(figures[f"op_{m}_mult"]))
            for m, device in PAIR + MIRROR}


@dataclass(frozen=True)
class Term:
    part: str       # pair (xm1, xm2) or mirror (xm3, xm4)
    source: str     # Vt, mobility, W or L
    sigma_v: float  # its input-referred sigma (both devices of the part)


def pelgrom_terms(ops: dict[str, DeviceOp], mismatch: dict[str, Mismatch]) -> list[Term]:
    """Each device's draw as a drain current error (gm dVt, or Id times the relative spread of
    beta for mobility, W and L), over the pair's gm: its input offset; per part and source the two
    devices' add in variance."""
    gm_in = (ops["m1"].gm_s + ops["m2"].gm_s) / 2
    return [Term(part, source, math.sqrt(sum(_current_error_a(ops[m], mismatch[ops[m].device], source) ** 2
                                             for m, _ in devices)) / gm_in)
            for part, devices in (("pair", PAIR), ("mirror", MIRROR)) for source in SOURCES]


def _current_error_a(op: DeviceOp, mm: Mismatch, source: str) -> float:
    """One device's one-sigma drain current error from one source of mismatch."""
    root_area = math.sqrt(op.area_um2)
    if source == "Vt":
        return op.gm_s * mm.avt_v_um / root_area
    beta_rel = {"mobility": mm.auo_um / root_area, "W": mm.sigma_w_m / op.w_m, "L": mm.sigma_l_m / op.l_m}
    return abs(op.id_a) * beta_rel[source]


def pelgrom_sigma(terms: list[Term]) -> float:
    return math.sqrt(sum(t.sigma_v ** 2 for t in terms))


def pelgrom_agrees(estimate_v: float, mc_sigma_v: float, tol: float) -> bool:
    """The estimate within tol (relative) of the Monte Carlo sigma."""
    return abs(estimate_v / mc_sigma_v - 1) <= tol


def pelgrom_table(ops: dict[str, DeviceOp], terms: list[Term], mc_sigma_v: float, tol: float) -> str:
    """The devices, each term with its share of the variance, the total against the Monte Carlo."""
    lines = [f"{'device':<7} {'kit device':<13} {'W (um)':>7} {'L (um)':>7} {'nf':>3} {'m':>3} "
             f"{'area (um2)':>10} {'gm/Id (1/V)':>11}"]
    lines += [f"x{m:<6} {op.device:<13} {op.w_m * 1e6:>7.3g} {op.l_m * 1e6:>7.3g} {op.nf:>3} {op.mult:>3} "
              f"{op.area_um2:>10.4g} {op.gm_s / abs(op.id_a):>11.4g}" for m, op in ops.items()]
    total = pelgrom_sigma(terms)
    lines += ["", f"{'part':<7} {'source':<9} {'sigma (V)':>10}  share of the variance"]
    lines += [f"{t.part:<7} {t.source:<9} {t.sigma_v:>10.3e}  {100 * t.sigma_v ** 2 / total ** 2:5.1f} %"
              for t in terms]
    ratio = total / mc_sigma_v
    verdict = "agrees" if pelgrom_agrees(total, mc_sigma_v, tol) else "DISAGREES"
    lines += [f"{'Pelgrom':<17} {total:>10.3e}", f"{'Monte Carlo':<17} {mc_sigma_v:>10.3e}",
              f"estimate / Monte Carlo {ratio:.3f}: {verdict} (within {100 * tol:g} %)"]
    return "\n".join(lines)


# Two Monte Carlo runs over independent draws agree only as far as their sample counts allow. This
# many standard deviations of the sampling spread is the band: a pair of honest runs falls outside
# it about 3 times in 1000.
SAMPLING_SIGMAS = 3.0


def sigma_ratio_tol(n: int) -> float:
    """The largest |ln(s2/s1)| two sample standard deviations of n samples each, drawn independently
    from one population, are held to. ln s has a sampling spread of about 1/sqrt(2(n - 1)), so the
    difference of two has 1/sqrt(n - 1); SAMPLING_SIGMAS of it is 0.557 at n = 30, inside ln 2
    (0.693): a pair a factor of 2 apart fails. (A run whose sigma is truly doubled still lands
    inside the band now and then: ln 2 is only 0.73 sampling spreads past it at n = 30.)"""
    if n < 2:
        raise ValueError(f"{n} sample(s); a sigma needs at least 2")
    return SAMPLING_SIGMAS / math.sqrt(n - 1)


def sigmas_agree(s1: float, s2: float, n: int) -> bool:
    """Two sample sigmas over n independent draws each agree within what sampling explains."""
    return s1 > 0 and s2 > 0 and abs(math.log(s2 / s1)) <= sigma_ratio_tol(n)


def means_agree(m1: float, s1: float, m2: float, s2: float, n: int) -> bool:
    """Two sample means over n independent draws each agree within what sampling explains: their
    difference has a spread of sqrt((s1^2 + s2^2)/n). A mean smaller than about that spread (a cell
    with no systematic offset) cannot be told from twice itself by any pair of such runs."""
    return abs(m2 - m1) <= SAMPLING_SIGMAS * math.sqrt((s1 ** 2 + s2 ** 2) / n)
