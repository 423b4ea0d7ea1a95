"""The datasheet page (Markdown) from the tables' values (sheet.figures), the plots and pictures
made beside it, the run's unmet list and the machine's tool versions. Every figure in a table is a
record's value or the spec's, printed with four significant digits (the layout's size is the GDS
boundary's, in um as drawn); a figure no run measured reads "not measured". The first column of
each table names the figure as the spec does, in backticks, so that sheet.check can read the page
back."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import report
from ..spec import Spec, unit_of
from . import figures as fig

NOT_MEASURED = "not measured"
TITLE = "two-stage Miller op-amp with power-down"
# the first table of the page, which the README shows
MAIN_HEADING = "## The specification's table"


def fmt(value: float | None, unit: str) -> str:
    """A figure as the page prints it: four significant digits and an SI prefix (report.eng)."""
    return NOT_MEASURED if value is None else report.eng(value, unit)


def fmt_margin(margin: float | None, unit: str) -> str:
    if margin is None:
        return NOT_MEASURED
    if unit == "%":   # a difference of two percentages: points, not a fraction of the limit
        return f"{margin:+.4g} percentage points"
    if unit in fig.ABSOLUTE_MARGIN_UNITS:
        return f"{margin:+.4g} {unit}"
    return f"{margin * 100:+.4g} % of the limit"


def fmt_shift(shift: float | None, unit: str) -> str:
    if shift is None:
        return NOT_MEASURED
    return f"{shift:+.4g} {unit}" if unit in fig.ABSOLUTE_MARGIN_UNITS else f"{shift * 100:+.4g} %"


@dataclass
class Page:
    """What the page shows beside the records' tables."""
    spec: Spec
    origin: list[str]
    plots: dict[str, str]            # plot name -> PNG file name beside the page, or why not drawn
    pictures: dict[str, str]         # symbol, layout -> PNG file name, or why not drawn
    layout_size_um: tuple[float, float] | None
    gds: str                         # the GDS the layout picture and size were read from, as given
    unmet_text: str | None
    tools: list[tuple[str, str]]
    kit: str
    mc_run: dict | None              # the curves file's run: samples and seed
    views: list[str] = field(default_factory=list)


def table(head: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines)


def render(page: Page, records: list[report.Record]) -> str:
    spec = page.spec
    parts = [f"# {spec.cell}: {TITLE}",
             _intro(page),
             _pins(page), _conditions(spec),
             _main(spec, records), _information(spec, records), _thd(spec, records),
             _pre_post(spec, records), _monte_carlo(page, records), _plots(page),
             _unmet(page), _tools(page)]
    return "\n\n".join(p.rstrip() for p in parts) + "\n"


def _intro(page: Page) -> str:
    return ("Made by `udamp sheet` from measured figures only, read from: "
            + ", ".join(f"`{o}`" for o in page.origin)
            + f". A figure no run measured reads \"{NOT_MEASURED}\". The limits, conditions and corner pairs are "
            "the specification's (`spec/udamp_ota.yaml`); the CACE-format export is `udamp_ota.yaml` beside this page.")


def _image(page_entry: str, alt: str) -> str:
    return f"![{alt}]({page_entry})" if page_entry.endswith(".png") else f"{alt}: {page_entry}"


def _pins(page: Page) -> str:
    spec = page.spec
    rows = [[f"`{p}`", spec.pins[p].direction, spec.pins[p].use, spec.pins[p].what] for p in spec.ports]
    size = (f"{page.layout_size_um[0]:g} um x {page.layout_size_um[1]:g} um (its prBoundary, read from "
            f"`{page.gds}`)" if page.layout_size_um else NOT_MEASURED)
    return "\n\n".join([
        "## Pins and views", table(["pin", "direction", "use", "what it does"], rows),
        _image(page.pictures["symbol"], "symbol (cells/udamp_ota.sym)"),
        _image(page.pictures["layout"], "layout (the signed-off GDS)"),
        f"Layout size: {size}.", *page.views])


def _conditions(spec: Spec) -> str:
    c = spec.conditions
    rows = [["`vdd`", fmt(c["vdd"], "V"), "supply"], ["`vcm`", fmt(c["vcm"], "V"), "input common mode"],
            ["`ibias`", fmt(c["ibias"], "A"), "into the ibias pin"], ["`cl`", fmt(c["cl"], "F"), "load capacitance"]]
    corners = [[f"`{name}`", k.mos, k.res, k.cap] for name, k in spec.corners.items()]
    return "\n\n".join([
        "## Conditions", table(["condition", "value", "what"], rows),
        f"Temperatures: {', '.join(f'{t:g} C' for t in spec.temps)}. The typical figure is at "
        f"{' '.join(_typ(spec))}; the corners pair the kit's MOS, RES and CAP sections:",
        table(["corner", "MOS", "RES", "CAP"], corners)])


def conditions(at) -> str:
    """A figure's own conditions as the spec names them (the name ends in its unit), or -."""
    return ", ".join(f"{name} = {value:g}" for name, value in at) or "-"


def _typ(spec: Spec) -> tuple[str, str]:
    corner, temp = fig.typical_point(spec)
    return corner, f"{temp:g} C"


def _main(spec: Spec, records: list[report.Record]) -> str:
    rows = []
    for m in fig.main_rows(spec, records):
        r = m.row
        rows.append([f"`{r.name}`", report.limit_text(r.op, r.limit, r.unit), r.kind, conditions(r.at),
                     fmt(m.typical.value if m.typical else None, r.unit),
                     fmt(m.worst.value if m.worst else None, r.unit),
                     fig.where(m.worst) if m.worst else NOT_MEASURED, str(m.points),
                     fmt_margin(m.margin, r.unit), m.verdict])
    head = ["figure", "limit", "kind", "own conditions", f"typical ({' '.join(_typ(spec))})", "worst", "where",
            "measurements",
            "margin", "verdict"]
    return "\n\n".join([
        MAIN_HEADING,
        "Each row at every point the run measured it: every corner and temperature before layout, the sign-off's "
        "points after extraction, by the row's own bench and by any second method that measures the same figure "
        "(Tian's loop probe, which also reads the supply current), one measurement per bench, point and stage; a row "
        "is `pass` only when its own bench measured it at every point a complete run does (every corner and "
        "temperature, the sign-off's points after extraction) and every figure meets the limit. The worst is the lowest figure of a `>=` row and the highest of a "
        "`<=` row; the margin is how far inside the limit it sits (in dB, deg or %, else relative to the limit). "
        "Binding rows gate; stretch rows are measured and held in the unmet list.",
        table(head, rows)])


def _information(spec: Spec, records: list[report.Record]) -> str:
    rows = []
    for i in fig.info_rows(spec, records):
        at = conditions(i.conditions)
        rows.append([f"`{i.name}`", i.bench, at, fmt(i.typical.value if i.typical else None, i.unit),
                     fmt(i.worst.value if i.worst else None, i.unit), f"{'highest' if i.worse == 'max' else 'lowest'}",
                     fig.where(i.worst) if i.worst else NOT_MEASURED, str(i.points)])
    return "\n\n".join([
        "## Information figures (lab 3)",
        "No limit: the worst is the spec's direction of worse over every corner and temperature measured, at the "
        "global conditions and the bench's own (the spec's `lab3.conditions`).",
        table(["figure", "bench", "conditions", f"typical ({' '.join(_typ(spec))})", "worst", "worse is",
               "where", "points"], rows)])


def _thd(spec: Spec, records: list[report.Record]) -> str:
    rows = [["`thd_pct`", fmt(p.freq_hz, "Hz"), f"{p.vpp:g} Vpp", fmt(p.thd_pct, "%"), fmt(p.thd_pct_xchk, "%")]
            for p in fig.thd_sweep(spec, records)]
    return "\n\n".join([
        f"## THD sweeps ({' '.join(_typ(spec))}, the unity-gain follower)",
        table(["figure", "frequency", "amplitude", "fourier", "direct DFT"], rows)])


def _pre_post(spec: Spec, records: list[report.Record]) -> str:
    rows = [[f"`{p.name}`", f"{p.corner} {p.temp:g} C", p.bench, fmt(p.pre, p.row.unit), fmt(p.post, p.row.unit),
             fmt_shift(p.shift, p.row.unit), report.limit_text(p.row.op, p.row.limit, p.row.unit), p.verdict]
            for p in fig.pre_post(spec, records)]
    return "\n\n".join([
        "## Before and after extraction",
        "The cell's netlist (pre-layout) and Magic's R+C extraction of the signed-off layout (post-layout) on the "
        "same benches at the sign-off's points (`udamp signoff`); the verdict is the post-layout figure's.",
        table(["figure", "point", "bench", "pre-layout", "post-layout", "shift", "limit", "verdict"], rows)])


def _monte_carlo(page: Page, records: list[report.Record]) -> str:
    spec = page.spec
    run = page.mc_run
    samples = f"{run['mc_samples']} samples, seed {run['mc_seed']}" if run else \
        f"samples and seed {NOT_MEASURED}: no curves file of the run"
    parts = [f"## Monte Carlo ({samples})",
             "The kit's `_mismatch` MOS sections at each Monte Carlo point: the open loop's statistics (ol_mc), the "
             "offset row (offset_mc) and the Pelgrom estimate from the kit's mismatch parameters."]
    points = fig.monte_carlo(spec, records)
    if not points:
        parts.append(NOT_MEASURED)
    for p in points:
        rows = [[f"`{name}`", *(fmt(p.stats[name][s], unit_of(name)) for s in fig.MC_STATS)] for name in fig.MC_FIGURES]
        parts += [f"### {p.corner} {p.temp:g} C", table(["figure", *fig.MC_STATS], rows),
                  f"`offset_sigma_v` (offset_mc) {fmt(p.offset_sigma_v, 'V')}; Pelgrom estimate "
                  f"{fmt(p.pelgrom_sigma_v, 'V')}."]
    parts.append(_image(page.plots["mc_histograms"], "Monte Carlo histograms"))
    return "\n\n".join(parts)


PLOT_TITLES = {"bode": "Bode plot of the open loop", "rz_sweep": "Rz sweep", "noise": "input noise density",
               "thd_sweeps": "THD sweeps", "steps": "unity-gain step response"}


def _plots(page: Page) -> str:
    return "\n\n".join(["## Plots"] + [f"### {title}\n\n{_image(page.plots[name], title)}"
                                       for name, title in PLOT_TITLES.items()])


def _unmet(page: Page) -> str:
    body = page.unmet_text if page.unmet_text is not None else \
        f"{NOT_MEASURED}: no run folder given (the list is computed from a run folder's records and junit XML)"
    return f"## The unmet list\n\nAs `udamp unmet` computes it from the same run:\n\n```\n{body}\n```"


def _tools(page: Page) -> str:
    rows = [[name, version] for name, version in page.tools] + [["IHP SG13G2 kit (CHANGELOG)", page.kit]]
    return "\n\n".join(["## Tools and kit", table(["tool", "version"], rows)])


def first_table(text: str) -> str:
    """The page's first table (the specification's) with the text above it, up to the next
    section, its heading left out: what the README shows."""
    start = text.index(MAIN_HEADING) + len(MAIN_HEADING)
    end = text.find("\n## ", start + 1)
    return text[start:end if end >= 0 else len(text)].strip()


def write(text: str, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
