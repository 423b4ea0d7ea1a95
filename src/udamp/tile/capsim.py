"""Simulate one cap_cmim unit of a cap tile (benches/cap_unit.cir): the check of
udamp.tile.capsize by the kit's own model, in ngspice, by two independent methods."""
from __future__ import annotations

from pathlib import Path

from .. import sim
from ..spec import Spec

BENCH = "cap_unit"
FIGURES = ("cap_unit_f", "cap_unit_tran_f")   # AC admittance, transient charge


def simulate(spec: Spec, side_um: float, run_root: Path, corner: str = "typ", temp: float = 27.0) -> dict[str, float]:
    """Both figures (F) of a square unit of side_um at one corner and temperature. The bench takes
    the side as .param cap_side_m; setup.spice still includes the op-amp's netlist (sim's default
    DUT), which the bench never instantiates."""
    (point,) = sim.plan(spec, BENCH, [corner], [temp], overrides={"cap_side_m": side_um * 1e-6})
    result = sim.run_point(spec, point, Path(run_root) / f"s{side_um:g}u")
    missing = [f for f in FIGURES if f not in result.figures]
    if result.error or missing:
        raise RuntimeError(f"{BENCH} at {side_um:g} um: {result.error or 'no figure ' + ', '.join(missing)} "
                           f"(see {result.folder})")
    return {f: result.figures[f] for f in FIGURES}
