"""`udamp sheet`: the runs it makes when no run is given (the lab 3 suite at CI's points, the
sign-off with its post-layout check, the views' checks, each into one run folder laid out as CI's
build/ci), then the page, its plots and pictures, and the CACE export, written into a scratch
folder beside --out and moved in only when all of it was made: a failure leaves the old sheet."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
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
# The views' verdicts the page quotes: the line of each CI report (build/ci) that gives it
VIEW_LINES = (("Schematic against the cell", "views_schematic.txt", r"^netgen: "),
              ("Symbol", "views_schematic.txt", r"^\d+ pins in the spec's order"),
              ("LEF against the GDS", "views_lef.txt", r"^lef: "),
              ("Behavioural model against the cell", "views_model.txt", r"^verdict: "))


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
    """Each view's verdict line from the run folder's reports; one a run did not leave (or no run
    folder given) is not measured."""
    out = []
    for what, report_name, pattern in VIEW_LINES:
        path = folder / report_name if folder else Path(report_name)
        line = next((ln for ln in path.read_text().splitlines() if re.search(pattern, ln)), None) \
            if folder and path.is_file() else None
        out.append(f"{what}: " + (f"`{line.strip()}`" if line else
                                                f"{md.NOT_MEASURED} (no such line in {report_name} of the run)"))
    return out


# --- the page ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Written:
    out: Path
    files: tuple[str, ...]
    not_drawn: tuple[str, ...]   # the plots and pictures not drawn (the page says why)


def make(spec: Spec, sources: src.Sources, out: Path, views: list[str], step: Steps) -> Written:
    """Plots, pictures, page and export into a scratch folder beside out, then moved in."""
    from . import cace, pictures, plots   # matplotlib and yaml load only for the sheet itself
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{out.name}-", dir=out.parent))
    try:
        drawn = plots.draw(spec, sources.records, sources.curves, scratch)
        step("plots")
        pics, size = _pictures(pictures, sources.gds, scratch)
        step("symbol and layout pictures")
        entries = {name: (p.name if isinstance(p, Path) else p) for name, p in drawn.items()}
        page = md.Page(spec, sources.origin, entries, pics, size, sources.unmet_text, src.tool_versions(),
                       src.kit_version(kit.kit_root()), sources.curves["run"] if sources.curves else None, views)
        md.write(md.render(page, sources.records), scratch / PAGE)
        cace.export(spec, sources.records, scratch / EXPORT)
        step("page and CACE export")
        files = _move_in(scratch, out, [*drawn, *pics])
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    missing = [name for name, p in {**drawn, **pics}.items() if not isinstance(p, Path) and not str(p).endswith(".png")]
    return Written(out, tuple(files), tuple(missing))


def _pictures(pictures, gds: Path | None, scratch: Path) -> tuple[dict[str, str], tuple[float, float] | None]:
    out: dict[str, str] = {}
    size = None
    try:
        out["symbol"] = pictures.symbol_png(SYMBOL, scratch / "symbol.png").name
    except pictures.PictureError as e:
        out["symbol"] = f"{md.NOT_MEASURED}: {e}"
    if gds is None or not gds.is_file():
        out["layout"] = f"{md.NOT_MEASURED}: no signed-off GDS at {gds} (make signoff)"
        return out, size
    try:
        png, size = pictures.layout_png(gds, scratch / "layout.png", "udamp_ota")
        out["layout"] = png.name
    except pictures.PictureError as e:
        out["layout"] = f"{md.NOT_MEASURED}: {e}"
    return out, size


def _move_in(scratch: Path, out: Path, names: list[str]) -> list[str]:
    """The new files replace the old; a picture not made this time leaves no old one behind."""
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        (out / f"{name}.png").unlink(missing_ok=True)
    made = sorted(p.name for p in scratch.iterdir() if p.is_file() and (p.suffix == ".png" or p.name in (PAGE, EXPORT)))
    for name in made:
        shutil.move(str(scratch / name), str(out / name))
    return made


# --- the runs, when no run is given --------------------------------------------------------------

def run_all(spec: Spec, folder: Path, workers: int, step: Steps) -> Path:
    """The suite, the sign-off and the views' checks into folder, laid out as CI's run folder
    (figures/, curves/, the views' reports)."""
    figures, curves = folder / unmet.FIGURES, folder / src.CURVES
    figures.mkdir(parents=True)
    curves.mkdir()
    _run([sys.executable, "-m", "udamp.cli", *suite_args(spec), "--json", str(figures / "pre_lab3.json"),
          "--curves", str(curves / "pre_lab3.json"), "--runs", str(folder / "runs"), "--workers", str(workers)],
         folder / "lab3_suite.txt")
    step("the lab 3 suite")
    _run(["make", "-C", str(REPO), "signoff"], folder / "signoff.txt")
    signed = REPO / "build" / "signoff" / "figures.json"
    if signed.is_file():
        shutil.copy(signed, figures / "signoff.json")
    step("sign-off (DRC, LVS, extraction, the post-layout check)")
    _views(folder, workers)
    step("the views' checks (schematic, LEF, model)")
    return folder


def _views(folder: Path, workers: int) -> None:
    from ..views import schematic
    res = schematic.check(schematic.CELL_SCHEMATIC, folder / "schematic")
    pins = schematic.judge_symbol_pins(schematic.symbol_pins(SYMBOL), _spec())
    (folder / "views_schematic.txt").write_text(f"{res.detail}\n{pins.detail}\n")
    _run(["make", "-C", str(REPO), "lef-check"], folder / "views_lef.txt")
    _run([sys.executable, "-m", "udamp.cli", "model", "--out", str(folder / "model"), "--workers", str(workers)],
         folder / "views_model.txt")


def _spec() -> Spec:
    from .. import spec
    return spec.load()


def _run(argv: list[str], log: Path) -> None:
    """One run, its output kept as the run folder's report, its progress on stderr. A run that
    fails still leaves what it measured: the page shows its misses, and "not measured" for what
    it did not measure."""
    proc = subprocess.run(argv, cwd=REPO, stdout=subprocess.PIPE, stderr=None, text=True, stdin=subprocess.DEVNULL)
    log.write_text(proc.stdout + f"\n(exit {proc.returncode})\n")
