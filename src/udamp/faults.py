"""Planted faults: each is a small change of the cell or its layout that one gate must catch.
A fault whose change did not apply counts as not caught: a fault that plants nothing proves nothing."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import layout_flow, report, sim
from .tile import capsize, flow as tile_flow, place
from .spec import REPO, Spec


@dataclass(frozen=True)
class Fault:
    name: str
    gate: str            # spec (ol rows at every corner, 27 C), drc, lvs or check (a tile's geometry)
    what: str
    edit: tuple[str, str] = ("", "")   # for spec faults: a regex on the cell netlist and its replacement
    tile: str = ""       # for tile faults: pair or cap, the reference tile drawn with the fault


FAULTS = (
    Fault("rz_short", "spec", "Rz shorted: Cc straight from x to out (PM falls)",
          (r"(?m)^XRz .*\n(XCc) cz out", r"* Rz shorted by the fault\n\1 x out")),
    # 4u/1 finger, not 16u/4 as before issue 15: with the cascoded output sink the cell keeps 64 dB
    # of gain and every ol row at 16u/4 fingers, and at 8u/2 the PM misses by only 1.5 deg
    Fault("m9_shrunk", "spec", "second-stage M9 shrunk from 128u/32 fingers to 4u/1 finger (gain, UGB, PM fall)",
          (r"(?m)^(XM9 out x vdd vdd sg13_lv_pmos) w=128u l=0.5u ng=32", r"\1 w=4u l=0.5u ng=1")),
    Fault("cc_open", "lvs", "Cc's top plate strap removed in the layout"),
    Fault("pair_spacing", "drc", "a spacing cut in the input pair's layout"),
    Fault("short", "lvs", "two nets bridged by metal in the layout"),
    Fault("spacing", "drc", "pair tile: two islands one grid step closer than Act.b", tile="pair"),
    Fault("aabb", "check", "pair tile: the row drawn AABB where ABBA was asked", tile="pair"),
    Fault("no_dummy", "check", "pair tile: the right-hand dummy left out", tile="pair"),
    Fault("ring_open", "check", "pair tile: a 1 um gap cut in the guard ring", tile="pair"),
    Fault("gate_strap", "lvs", "pair tile: one A gate's contact to its bar left out", tile="pair"),
    Fault("cap_swap", "check", "cap tile: an A unit and a B unit exchanged, off the centroid", tile="cap"),
)

# The tiles the tile faults are planted in: the issue's own examples, the pair as the op-amp's
# (NMOS in a ptap ring)
REFERENCE_TILES = {
    "pair": lambda: place.pair("ABBA", 4, True, "ptap", name="fault_pair"),
    "cap": lambda: place.cap(20e-15, 8, "1:1", True, capsize.side_for(20e-15), name="fault_cap"),
}


BUILD = REPO / "build"


class FaultNotPlanted(RuntimeError):
    pass


def plant_netlist(fault: Fault, cell_text: str) -> str:
    pattern, repl = fault.edit
    text, count = re.subn(pattern, repl, cell_text)
    if count != 1:
        raise FaultNotPlanted(f"{fault.name}: the netlist edit matched {count} times, not once")
    return text


def spec_gate_caught(spec: Spec, fault: Fault, folder: Path, workers: int) -> tuple[bool, str]:
    """Run ol on the faulty netlist at every corner, 27 C; caught when a binding row fails."""
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / "udamp_ota.spice"
    dut.write_text(plant_netlist(fault, sim.CELL_NETLIST.read_text()))
    points = sim.plan(spec, "ol", list(spec.corners), [27.0], dut)
    results = sim.run_points(spec, points, folder / "runs", workers)
    failures = report.gate_failures(report.records(spec, results), results)
    return bool(failures), failures[0] if failures else "every binding row passed"


def layout_gate_caught(fault: Fault, folder: Path) -> tuple[bool, str]:
    """Caught only by a real verdict: a tool that crashed or wrote no report caught nothing."""
    step = layout_flow.run_step(fault.gate, folder, fault=fault.name)
    if not step.reported:
        return False, f"gate gave no verdict: {step.detail}"
    return (not step.passed), step.detail


def tile_gate_caught(spec: Spec, fault: Fault, folder: Path) -> tuple[bool, str]:
    """The reference tile drawn with the fault, judged by the fault's gate alone."""
    built = tile_flow.signoff(tile_flow.describe(REFERENCE_TILES[fault.tile](), folder), spec,
                              gates=(fault.gate,), fault=fault.name)
    drawn, *gate = built.steps
    if not drawn.passed:
        raise FaultNotPlanted(f"the tile was not drawn: {drawn.detail}")
    if not gate[0].reported:
        return False, f"gate gave no verdict: {gate[0].detail}"
    return (not gate[0].passed), gate[0].detail.splitlines()[0]


def check(spec: Spec, fault: Fault, build: Path, workers: int) -> tuple[bool, str]:
    folder = build / "faults" / fault.name
    try:
        if fault.tile:
            return tile_gate_caught(spec, fault, folder)
        if fault.gate == "spec":
            return spec_gate_caught(spec, fault, folder, workers)
        return layout_gate_caught(fault, folder)
    except FaultNotPlanted as e:
        return False, f"not planted: {e}"


def select(names: list[str] | None) -> list[Fault]:
    if not names:
        return list(FAULTS)
    known = {f.name: f for f in FAULTS}
    unknown = [n for n in names if n not in known]
    if unknown:
        raise ValueError(f"unknown fault {unknown}; faults: {', '.join(known)}")
    return [known[n] for n in names]

