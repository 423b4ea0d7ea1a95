"""Simulate a pair tile's extracted drains (benches/tile_drain_c.cir): the check of
udamp.tile.parasitics.drain_caps by another method. The parser sums the C lines on da and db; ngspice
solves the same capacitor network (udamp.tile.parasitics.bench_netlist) and, with the devices in, adds
the kit's junction and overlap capacitance."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from ..spec import Spec
from . import parasitics

BENCH = "tile_drain_c"
WIRING = {"da": "drain_wiring_c_da", "db": "drain_wiring_c_db"}
TOTAL = {"da": "drain_total_c_da", "db": "drain_total_c_db"}


@dataclass
class DrainC:
    parsed: dict[str, float]      # parasitics.drain_caps: F, by drain
    wiring: dict[str, float]      # simulated, C lines alone
    total: dict[str, float]       # simulated, devices in
    bound: float                  # spec tiles.drain_c_agreement, relative

    def disagreements(self) -> list[str]:
        """Each drain whose parsed and simulated wiring differ by more than `bound` of the
        simulated figure (a simulated 0 or a negative one, a sign lost, differs by all of it)."""
        return [f"{d}: parsed {p * 1e15:.4f} fF, simulated {s * 1e15:.4f} fF "
                f"({(p - s) / abs(s) * 100 if s else math.inf:+.3f} %, bound {self.bound * 100:g} %)"
                for d, p, s in ((d, self.parsed[d], self.wiring[d]) for d in parasitics.DRAINS)
                if not abs(p - s) <= self.bound * s]


def simulate(spec: Spec, netlist_path: str | Path, run_root: Path) -> dict[str, float]:
    """The bench's four figures (F) on one extracted netlist, at typ and 27 C (the wiring has no
    corner; the totals with devices are information). The DUT file is written into run_root; sim runs
    the bench in run_root/<tag>, its setup.spice including the DUT in place of the op-amp."""
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    dut = run_root / "drain_c_dut.spice"
    dut.write_text(parasitics.bench_netlist(netlist_path))
    (point,) = sim.plan(spec, BENCH, ["typ"], [27.0], dut=dut)
    result = sim.run_point(spec, point, run_root)
    names = [*WIRING.values(), *TOTAL.values()]
    missing = [f for f in names if f not in result.figures]
    if result.error or missing:
        raise RuntimeError(f"{BENCH}: {result.error or 'no figure ' + ', '.join(missing)} (see {result.folder})")
    return {f: result.figures[f] for f in names}


def check(spec: Spec, netlist_path: str | Path, run_root: Path) -> DrainC:
    """Parser and simulator side by side on one extracted netlist."""
    figs = simulate(spec, netlist_path, run_root)
    return DrainC(parasitics.drain_caps(netlist_path), {d: figs[f] for d, f in WIRING.items()},
                  {d: figs[f] for d, f in TOTAL.items()}, spec.tiles.drain_c_agreement)
