"""A tile from request to sign-off: the description and its SPICE, the GDS (make tile-gds), then
DRC, LVS and the geometric check side by side, each a gate judged from its report (signoff/tile.mk
runs the tools; their exit codes decide nothing). A cap tile also simulates its unit; a pair tile
extracted with Magic shows the drain capacitance of A against B."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import layout_flow
from ..layout_flow import Step
from ..spec import Spec
from . import capsim, drainsim, geometry, netlist, parasitics, place
from .place import CapTile, PairTile

_SIZE = re.compile(r": ([\d.]+) x ([\d.]+) um")


@dataclass
class Built:
    tile: PairTile | CapTile
    folder: Path
    size_um: tuple[float, float] | None = None
    steps: list[Step] = field(default_factory=list)

    @property
    def gds(self) -> Path:
        return self.folder / f"{self.tile.name}.gds"

    @property
    def spice(self) -> Path:
        return self.folder / f"{self.tile.name}.spice"

    @property
    def passed(self) -> bool:
        return bool(self.steps) and all(s.passed for s in self.steps)

    def summary(self) -> str:
        size = f"{self.size_um[0]:.2f} x {self.size_um[1]:.2f} um" if self.size_um else "no GDS"
        return f"{self.tile.name}: {size}, {netlist.device_count(self.tile)} devices"

    def verdict(self, gates: tuple[str, ...]) -> str:
        """The run in one line: every gate passed, or the ones that failed and those that never ran."""
        ran = {s.name: s.passed for s in self.steps}
        failed = [name for name, passed in ran.items() if not passed]
        not_run = [g for g in gates if g not in ran]
        if not failed and not not_run:
            return f"tile: {self.tile.name} passed {', '.join(ran)}"
        passed = [name for name, ok in ran.items() if ok]
        return (f"tile: {self.tile.name} FAILED" + (f" {', '.join(failed)}" if failed else "")
                + (f"; not run: {', '.join(not_run)}" if not_run else "")
                + (f"; passed {', '.join(passed)}" if passed else ""))


def describe(tile: PairTile | CapTile, folder: Path) -> Built:
    """The description and the SPICE, written before anything is drawn."""
    place.write(tile, folder / f"{tile.name}.json")
    netlist.write(tile, folder / f"{tile.name}.spice")
    return Built(tile, folder)


def _make(target: str, built: Built, fault: str):
    return layout_flow.run_make(target, built.folder, {
        "TILE": built.tile.name, "TILE_KIND": built.tile.kind, "TILE_DIR": built.folder, "FAULT": fault})


def draw(built: Built, fault: str = "none") -> Step:
    proc = _make("tile-gds", built, fault)
    m = _SIZE.search(proc.stdout)
    if not built.gds.is_file() or not m:
        tail = (proc.stderr or proc.stdout).strip().splitlines()[-3:]
        return Step("gds", False, f"no GDS drawn: {' / '.join(tail)}", reported=False)
    built.size_um = (float(m.group(1)), float(m.group(2)))
    return Step("gds", True, f"{built.size_um[0]:.2f} x {built.size_um[1]:.2f} um")


def run_drc(built: Built, fault: str) -> None:
    _make("tile-drc", built, fault)


def run_lvs(built: Built, fault: str) -> None:
    _make("tile-lvs", built, fault)


def drc(built: Built, spec: Spec, fault: str) -> Step:
    run_drc(built, fault)
    return layout_flow.judge_drc(built.folder)


def lvs(built: Built, spec: Spec, fault: str) -> Step:
    run_lvs(built, fault)
    return layout_flow.judge_lvs(built.folder)


def geometry_checks(built: Built, spec: Spec, fault: str) -> list[geometry.Check]:
    """Facts read back from the GDS, judged against the request; FactsError when there are none."""
    _make("tile-check", built, fault)
    facts = geometry.read_facts(built.folder / "geometry.json")
    return geometry.check(built.tile, facts, spec.tiles.centroid_tol_um)


def check(built: Built, spec: Spec, fault: str) -> Step:
    """The geometric check as one step: every check's detail, the failed ones alone when any fail."""
    try:
        checks = geometry_checks(built, spec, fault)
    except geometry.FactsError as e:
        return Step("check", False, str(e), reported=False)
    failed = [c for c in checks if not c.passed]
    detail = "\n       ".join(f"{c.name}: {c.detail}" for c in (failed or checks))
    return Step("check", not failed, detail)


def extract(built: Built, spec: Spec, fault: str) -> Step:
    """Magic, C only: the drain capacitance of A against B, summed by the parser. ngspice solves the
    same netlist (udamp.tile.drainsim): its wiring figures must equal the parser's within
    the spec's tiles.drain_c_agreement, and its totals with the devices in are shown as information."""
    _make("tile-pex", built, fault)
    path = built.folder / "pex" / f"{built.tile.name}_c.spice"
    try:
        caps = parasitics.drain_caps(path)
    except parasitics.ParasiticsError as e:
        return Step("pex", False, str(e), reported=False)
    c_a, c_b = caps["da"], caps["db"]
    imbalance = spec.tiles.imbalance(c_a, c_b)
    ok = imbalance <= spec.tiles.drain_cap_imbalance
    detail = (f"drain C: da {c_a * 1e15:.3f} fF, db {c_b * 1e15:.3f} fF, "
              f"imbalance {imbalance * 100:.2f} % (limit {spec.tiles.drain_cap_imbalance * 100:g} %)")
    try:
        sims = drainsim.check(spec, path, built.folder / "pex" / "drain_c")
    except (parasitics.ParasiticsError, RuntimeError) as e:
        return Step("pex", False, f"{detail}\n       ngspice check: {e}", reported=False)
    return Step("pex", ok and not sims.disagreements(), f"{detail}\n       {_drain_sims(spec, sims)}")


def _drain_sims(spec: Spec, sims: drainsim.DrainC) -> str:
    off = sims.disagreements()
    check = (f"parser and ngspice disagree: {'; '.join(off)}" if off else
             f"ngspice, wiring: da {sims.wiring['da'] * 1e15:.3f} fF, db {sims.wiring['db'] * 1e15:.3f} fF "
             f"(the parser's within {sims.bound * 100:g} %)")
    t_a, t_b = sims.total["da"], sims.total["db"]
    return (f"{check}\n       ngspice, with devices (information): da {t_a * 1e15:.3f} fF, "
            f"db {t_b * 1e15:.3f} fF, imbalance {spec.tiles.imbalance(t_a, t_b) * 100:.2f} %")


def unit(built: Built, spec: Spec, fault: str) -> Step:
    """The cap unit simulated (typ, two methods) against the --unit asked for."""
    tile = built.tile
    try:
        figs = capsim.simulate(spec, tile.side_um, built.folder / "unit")
    except RuntimeError as e:
        return Step("unit", False, str(e), reported=False)
    devs = [(f / tile.unit_f - 1) * 100 for f in figs.values()]
    ok = all(spec.tiles.unit_cap_ok(f, tile.unit_f) for f in figs.values())
    ac, tran = (figs[k] * 1e15 for k in capsim.FIGURES)
    return Step("unit", ok, f"{tile.side_um:g} um square: AC {ac:.3f} fF, transient {tran:.3f} fF against "
                f"{tile.unit_f * 1e15:g} fF ({max(devs, key=abs):+.2f} %, limit "
                f"{spec.tiles.unit_cap_tol * 100:g} %)")


GATES = {"unit": unit, "drc": drc, "lvs": lvs, "check": check, "pex": extract}


def signoff(built: Built, spec: Spec, gates=("drc", "lvs", "check"), fault: str = "none") -> Built:
    """Draw, then run the gates side by side (three single-threaded tools) on the one GDS."""
    built.steps = [draw(built, fault)]
    if not built.steps[0].passed:
        return built
    with ThreadPoolExecutor(max_workers=len(gates)) as pool:
        futures = [pool.submit(GATES[g], built, spec, fault) for g in gates]
        built.steps += [f.result() for f in futures]
    return built
