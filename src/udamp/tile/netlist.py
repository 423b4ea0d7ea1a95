"""The tile's SPICE from its description: one subckt, one kit device per unit gate or unit
capacitor, dummies included, in the order the generator draws them. It simulates with the kit's
models (X lines) and is the schematic the kit's LVS compares the layout with (udamp.layout_checks
turns it into the LVS form). File name = subckt name."""
from __future__ import annotations

from pathlib import Path

from .place import CapTile, PairTile


def _fmt(um: float) -> str:
    return f"{um:g}u"


def pair_lines(tile: PairTile) -> list[str]:
    """Each gate its own device (d g s b): A and B share the source s. A dummy has its gate on the
    body b and both strips on s, so it is off; its terminals are not all on one net, so the kit's
    LVS keeps it on the layout side as the schematic does. Tied to b (dummy_tie b), all four of
    its terminals are b: the LVS netlist leaves it out, as the kit's LVS does the layout's."""
    size = f"w={_fmt(tile.w_um)} l={_fmt(tile.l_um)} ng=1 m=1"
    nodes = {"A": "da ga s b", "B": "db gb s b", "D": "s b s b" if tile.dummy_tie == "s" else "b b b b"}
    seen = {"A": 0, "B": 0, "D": 0}
    lines = []
    for g in tile.row:
        seen[g] += 1
        lines.append(f"XM{g}{seen[g]} {nodes[g]} {tile.device} {size}")
    return lines


def cap_lines(tile: CapTile) -> list[str]:
    """Each unit its own cap_cmim (top plate first), row by row from the bottom left; a dummy
    has both plates on dmy (in simulation it is nothing; the LVS writer leaves it out as the kit's
    LVS drops it from the layout, see udamp.layout_checks.write_lvs_netlist)."""
    size = f"w={_fmt(tile.side_um)} l={_fmt(tile.side_um)}"
    nodes = {"A": "ta ba", "B": "tb bb", "D": "dmy dmy"}
    seen = {"A": 0, "B": 0, "D": 0}
    lines = []
    for row in tile.grid:
        for g in row:
            seen[g] += 1
            lines.append(f"XC{g}{seen[g]} {nodes[g]} cap_cmim {size}")
    return lines


def text(tile: PairTile | CapTile) -> str:
    body = pair_lines(tile) if isinstance(tile, PairTile) else cap_lines(tile)
    what = (f"{tile.device} pair, {tile.pattern} x{tile.fingers} fingers, row {tile.row}"
            if isinstance(tile, PairTile) else
            f"cap_cmim array {tile.ratio[0]}:{tile.ratio[1]} of {tile.count} units, "
            f"rows bottom to top {' '.join(tile.grid)}")
    return "\n".join([f"* {tile.name}: {what}", "* written by udamp tile from the tile description",
                      f".subckt {tile.name} {' '.join(tile.ports)}", *body, f".ends {tile.name}", ""])


def device_count(tile: PairTile | CapTile) -> int:
    return len(tile.row) if isinstance(tile, PairTile) else sum(len(r) for r in tile.grid)


def write(tile: PairTile | CapTile, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text(tile))
    tmp.replace(path)
    return path
