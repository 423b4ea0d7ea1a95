"""`udamp sheet`: the runs it makes when no run is given (the lab 3 suite at CI's points, the
sign-off with its post-layout check, the views' checks, each into one run folder laid out as CI's
build/ci), then the page, its plots and pictures, and the CACE export, made in a scratch folder;
the command moves them into --out only once the page holds against the run."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit, unmet
from ..spec import REPO, Spec
from . import markdown as md, sources as src

PAGE, EXPORT = "udamp_ota.md", "udamp_ota.yaml"
SYMBOL = REPO / "cells" / "udamp_ota.sym"
# The lab 3 suite as CI runs it (tests/test_flow.py reads it here): every corner and temperature of
# the spec, 30 Monte Carlo samples with seed 11
CI_MC_SAMPLES, CI_MC_SEED = 30, 11
# The views' verdicts the page quotes: the report of the run (as CI names it), the section of that
# report the check writes (its "== " heading), and the verdict line in that section
VIEW_LINES = (("Schematic against the cell", "views_schematic.txt", r"^== compare: ", r"^netgen: "),
              ("Symbol", "views_schematic.txt", r"^== symbol ", r"^\d+ pins in the spec's order"),
              ("LEF against the GDS", "views_lef.txt", r"^== make lef-check", r"^lef: "),
              ("Behavioural model against the cell", "views_model.txt", r"^== udamp model", r"^model: "))


def suite_args(spec: Spec) -> tuple[str, ...]:
    return ("sim", "lab3", "--corners", ",".join(spec.corners), "--temp", ",".join(f"{t:g}" for t in spec.temps),
            "--mc", str(CI_MC_SAMPLES), "--seed", str(CI_MC_SEED))


class Steps:
    """A line per step on stderr: [k/N] what, and the time so far."""

    def __init__(self, total: int):
        self.total, self.done, self.t0 = total, 0, time.monotonic()

    def __call__(self, what: str) -> None:
        self.done += 1
        print(f"[{self.done}/{self.total}] {what} ({time.monotonic() - self.t0:.1f} s)", file=sys.stderr, flush=True)


def view_lines(folder: Path | None) -> list[str]:
    """Each view's verdict line from its own section of the run's report. A report or section the
    run did not leave is not measured; a section without its verdict line is a failed check."""
    out = []
    for what, report_name, heading, pattern in VIEW_LINES:
        path = folder / report_name if folder else None
        text = path.read_text() if path and path.is_file() else ""
        part = _report_section(text, heading)
        line = next((ln for ln in (part or "").splitlines() if re.search(pattern, ln)), None)
        if part is None:
            out.append(f"{what}: {md.NOT_MEASURED} (the run left no such section in {report_name})")
        else:
            out.append(f"{what}: " + (f"`{line.strip()}`" if line else f"FAIL: its section of {report_name} "
                                                                         "holds no verdict line"))
    return out


def _report_section(text: str, heading: str) -> str | None:
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if re.search(heading, ln)), None)
    if start is None:
        return None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("== ")), len(lines))
    return "\n".join(lines[start + 1:end])


# --- the page ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Built:
    page: str
    names: tuple[str, ...]       # the plots and pictures, by name
    not_drawn: tuple[str, ...]   # of them, those not drawn (the page says why)


def build(spec: Spec, sources: src.Sources, scratch: Path, views: list[str], step: Steps) -> Built:
    """Plots, pictures, page and export into scratch; a PNG over the committed size is an error."""
    from . import cace, pictures, plots   # matplotlib and yaml load only for the sheet itself
    drawn = plots.draw(spec, sources.records, sources.curves, scratch)
    for png in drawn.values():
        if isinstance(png, Path):
            pictures.checked_png(png)
    step("plots")
    pics, size = _pictures(pictures, sources.gds, scratch)
    step("symbol and layout pictures")
    entries = {name: (p.name if isinstance(p, Path) else p) for name, p in drawn.items()}
    page = md.Page(spec, sources.origin, entries, pics, size, _shown(sources.gds), sources.unmet_text,
                   src.tool_versions(), src.kit_version(kit.kit_root()),
                   sources.curves["run"] if sources.curves else None, views)
    text = md.render(page, sources.records)
    md.write(text, scratch / PAGE)
    cace.export(spec, sources.records, scratch / EXPORT)
    step("page and CACE export")
    made = {**entries, **pics}
    return Built(text, tuple(made), tuple(name for name, p in made.items() if not p.endswith(".png")))


def _shown(gds: Path | None) -> str:
    """The GDS as the page names it: relative to the repository when inside it."""
    if gds is None:
        return "none given"
    try:
        return str(gds.resolve().relative_to(REPO))
    except ValueError:
        return str(gds)


def _pictures(pictures, gds: Path | None, scratch: Path) -> tuple[dict[str, str], tuple[float, float] | None]:
    out: dict[str, str] = {}
    size = None
    try:
        out["symbol"] = pictures.symbol_png(SYMBOL, scratch / "symbol.png").name
    except pictures.PictureError as e:
        out["symbol"] = f"{md.NOT_MEASURED}: {e}"
    if gds is None or not gds.is_file():
        out["layout"] = f"{md.NOT_MEASURED}: no signed-off GDS at {_shown(gds)} (make signoff)"
        return out, size
    try:
        png, size = pictures.layout_png(gds, scratch / "layout.png", "udamp_ota")
        out["layout"] = png.name
    except pictures.PictureError as e:
        out["layout"] = f"{md.NOT_MEASURED}: {e}"
    return out, size


def move_in(scratch: Path, out: Path, names: tuple[str, ...]) -> None:
    """The new files replace the old; a picture not made this time leaves no old one behind."""
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        (out / f"{name}.png").unlink(missing_ok=True)
    for path in sorted(scratch.iterdir()):
        if path.is_file() and (path.suffix == ".png" or path.name in (PAGE, EXPORT)):
            shutil.move(str(path), str(out / path.name))


# --- the runs, when no run is given --------------------------------------------------------------

def run_all(spec: Spec, folder: Path, workers: int, step: Steps) -> Path:
    """The suite, the sign-off and the views' checks into folder, laid out as CI's run folder
    (figures/, curves/, the views' reports). The sign-off and the LEF check work in the
    repository's build/ (the Makefile's), as `make signoff` does."""
    figures, curves = folder / unmet.FIGURES, folder / src.CURVES
    figures.mkdir(parents=True)
    curves.mkdir()
    _run([sys.executable, "-m", "udamp.cli", *suite_args(spec), "--json", str(figures / "pre_lab3.json"),
          "--curves", str(curves / "pre_lab3.json"), "--runs", str(folder / "runs"), "--workers", str(workers)],
         folder / "lab3_suite.txt", "")
    step("the lab 3 suite")
    (REPO / "build" / "signoff" / "figures.json").unlink(missing_ok=True)   # never an older sign-off's
    _run(["make", "-C", str(REPO), "signoff"], folder / "signoff.txt", "")
    signed = REPO / "build" / "signoff" / "figures.json"
    if signed.is_file():
        shutil.copy(signed, figures / "signoff.json")
    step("sign-off (DRC, LVS, extraction, the post-layout check)")
    _views(folder, workers)
    step("the views' checks (schematic, LEF, model)")
    return folder


def _views(folder: Path, workers: int) -> None:
    from .. import spec as specmod
    from ..views import schematic
    res = schematic.check(schematic.CELL_SCHEMATIC, folder / "schematic")
    pins = schematic.judge_symbol_pins(schematic.symbol_pins(SYMBOL), specmod.load())
    (folder / "views_schematic.txt").write_text(f"== compare: {schematic.CELL_SCHEMATIC.name} against the cell\n"
                                                f"{res.detail}\n== symbol {SYMBOL.name}\n{pins.detail}\n")
    _run(["make", "-C", str(REPO), "lef-check"], folder / "views_lef.txt", "== make lef-check\n")
    _run([sys.executable, "-m", "udamp.cli", "model", "--out", str(folder / "model"), "--workers", str(workers)],
         folder / "views_model.txt", "== udamp model\n")


def _run(argv: list[str], log: Path, heading: str) -> None:
    """One run, its output kept as the run folder's report (under heading), its progress on stderr.
    A run that fails still leaves what it measured: the page shows its misses, and "not measured"
    for what it did not measure."""
    proc = subprocess.run(argv, cwd=REPO, stdout=subprocess.PIPE, stderr=None, text=True, stdin=subprocess.DEVNULL)
    log.write_text(heading + proc.stdout + f"\n(exit {proc.returncode})\n")
