"""The geometric sign-off of a tile: the facts measured from its GDS (signoff/tile_geometry.py,
never the description) judged against what the tile request asked for (udamp.tile.place).

Pair: order (gate letters along the row), dummies (a D at each end), ring (closed, every gate
inside), centroid (A and B along the row), counts (gates per device, every gate's W and L).
Cap: counts (units per group), centroid (both axes), dummies (the outer ring all D), order (the
array's cells, quantised to its pitch, are the grid asked for), units (all the same size).
A gate's letter comes from its gate net (ga A, gb B, b D); a unit's from its plates (ta/ba A,
tb/bb B, dmy/dmy D), top and bottom agreeing. Positions are compared exactly (as fractions of
the decimal figures in the facts), so a centroid one grid step past the limit fails.
Standard library only; udamp.tile.flow runs it with the spec's tolerance.
"""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from ..facts import read as read_facts_json
from . import place
from .place import CapTile, PairTile

GATE_LETTER = {"ga": "A", "gb": "B", "b": "D"}
PLATE_LETTER = {("ta", "ba"): "A", ("tb", "bb"): "B", ("dmy", "dmy"): "D"}
SIZE_TOL_UM = 0.0005   # half the database unit: two figures closer than this are the same size


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str


class FactsError(ValueError):
    """The facts file is missing or not what signoff/tile_geometry.py writes."""


def read_facts(path: str | Path) -> dict:
    return read_facts_json(path, ("channels", "ring", "units"), "signoff/tile_geometry.py", FactsError,
                      "make tile-check")


def check(tile: PairTile | CapTile, facts: dict, tol_um: float) -> list[Check]:
    if isinstance(tile, PairTile):
        return pair_checks(tile, facts, tol_um)
    return cap_checks(tile, facts, tol_um)


def _exact(value: float) -> Fraction:
    return Fraction(str(value))


def _um(value) -> str:
    """A length in um to 0.01 nm, trailing zeros dropped (7.00125, 2, -0.5)."""
    text = f"{float(value):.5f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _same(a: float, b: float) -> bool:
    return abs(a - b) < SIZE_TOL_UM


def _centroid(points: list[float]) -> Fraction:
    return sum(map(_exact, points), Fraction(0)) / len(points)


# ---------------------------------------------------------------- pair

def _gate_name(i: int, n: int, ch: dict) -> str:
    return f"gate {i + 1} of {n} (x = {_um(ch['x_um'])} um)"


def gate_letter(ch: dict) -> str | None:
    """A, B or D by the gate's net; None for a floating gate, '?' for any other net."""
    net = ch["gate_net"]
    return None if net is None else GATE_LETTER.get(net, "?")


def pair_checks(tile: PairTile, facts: dict, tol_um: float) -> list[Check]:
    channels = facts["channels"]
    letters = [gate_letter(ch) for ch in channels]
    return [pair_order(tile, channels, letters), pair_dummies(tile, letters),
            pair_ring(facts["ring"], channels), pair_centroid(channels, letters, tol_um),
            pair_counts(tile, channels, letters)]


def pair_order(tile: PairTile, channels: list[dict], letters: list) -> Check:
    n = len(channels)
    row = "".join(g or "-" for g in letters)
    problems = [f"{_gate_name(i, n, ch)} floats (its poly reaches no labelled net)"
                for i, (ch, g) in enumerate(zip(channels, letters)) if g is None]
    problems += [f"{_gate_name(i, n, ch)} is on net {ch['gate_net']!r}, not ga, gb or b"
                 for i, (ch, g) in enumerate(zip(channels, letters)) if g == "?"]
    passed = row == tile.row and not problems
    detail = f"gates left to right {row or '(none)'}, asked {tile.row}"
    return Check("order", passed, "; ".join([detail, *problems]))


def pair_dummies(tile: PairTile, letters: list) -> Check:
    if not tile.dummies:
        return Check("dummies", True, "no dummies asked")
    ends = (letters[0], letters[-1]) if letters else (None, None)
    passed = ends == ("D", "D")
    return Check("dummies", passed, f"left end {ends[0] or '-'}, right end {ends[1] or '-'} "
                                     "(a dummy D asked at each end)")


def pair_ring(ring: dict | None, channels: list[dict]) -> Check:
    if ring is None:
        return Check("ring", False, "no guard ring: no Activ ring in the layout")
    n = len(channels)
    box = ", ".join(map(_um, ring["bbox_um"]))
    problems = []
    if not ring["activ_closed"]:
        problems.append("the Activ ring is open (no hole)")
    if not ring["metal1_closed"]:
        problems.append("the Metal1 over the Activ ring is open")
    if ring["activ_closed"]:
        problems += [f"{_gate_name(i, n, ch)} is outside the ring"
                     for i, ch in enumerate(channels) if not ch["inside_ring"]]
    if not channels:
        problems.append("no gates")
    if problems:
        return Check("ring", False, "; ".join(problems) + f" (ring box {box} um)")
    return Check("ring", True, f"Activ and Metal1 rings closed, all {n} gates inside (ring box {box} um)")


def pair_centroid(channels: list[dict], letters: list, tol_um: float) -> Check:
    xs = {g: [ch["x_um"] for ch, gl in zip(channels, letters) if gl == g] for g in "AB"}
    if not xs["A"] or not xs["B"]:
        return Check("centroid", False, f"A has {len(xs['A'])} gates, B {len(xs['B'])}: no centroid")
    a, b = _centroid(xs["A"]), _centroid(xs["B"])
    diff = abs(a - b)
    passed = diff <= _exact(tol_um)
    return Check("centroid", passed, f"x centroid of A {_um(a)} um, of B {_um(b)} um, difference "
                                     f"{_um(diff)} um (limit {_um(tol_um)} um)")


def pair_counts(tile: PairTile, channels: list[dict], letters: list) -> Check:
    n_a, n_b = letters.count("A"), letters.count("B")
    n = len(channels)
    wrong = [f"{_gate_name(i, n, ch)} is w {_um(ch['w_um'])} x l {_um(ch['l_um'])} um"
             for i, ch in enumerate(channels)
             if not (_same(ch["w_um"], tile.w_um) and _same(ch["l_um"], tile.l_um))]
    passed = n_a == n_b == tile.fingers and not wrong
    size = f"w {_um(tile.w_um)} x l {_um(tile.l_um)} um"
    detail = f"A {n_a} gates, B {n_b} (asked {tile.fingers} each); "
    detail += f"gates asked {size}" if wrong else f"all {n} gates {size} as asked"
    return Check("counts", passed, "; ".join([detail, *wrong]))


# ---------------------------------------------------------------- cap

def unit_letter(unit: dict) -> tuple[str, str]:
    """(letter, problem): A, B or D from the two plates' nets, or '?' and why not."""
    top, bottom = unit["top_net"], unit["bottom_net"]
    if top is None or bottom is None:
        plates = " and ".join(p for p, net in (("top", top), ("bottom", bottom)) if net is None)
        return "?", f"{plates} plate floating"
    letter = PLATE_LETTER.get((top, bottom))
    if letter is None:
        return "?", f"top plate {top} over bottom plate {bottom}"
    return letter, ""


def _clusters(values: list[float], gap: float) -> list[float]:
    """Centres of groups of values that lie within `gap` of their neighbour."""
    groups: list[list[float]] = []
    for v in sorted(values):
        if groups and v - groups[-1][-1] <= gap:
            groups[-1].append(v)
        else:
            groups.append([v])
    return [sum(g) / len(g) for g in groups]


def _indices(values: list[float], gap: float) -> list[int]:
    """Each value's column (or row) on the array's pitch, the nearest neighbour distance of the
    value clusters; a unit moved by less than half its size stays in its cell."""
    centres = _clusters(values, gap)
    if len(centres) == 1:
        return [0] * len(values)
    pitch = min(b - a for a, b in zip(centres, centres[1:]))
    return [round((v - centres[0]) / pitch) for v in values]


def unit_cells(units: list[dict]) -> list[tuple[int, int]]:
    """(column, row) of each unit, from the left bottom."""
    if not units:
        return []
    gap = min(min(u["w_um"], u["h_um"]) for u in units) / 2
    cols = _indices([u["x_um"] for u in units], gap)
    rows = _indices([u["y_um"] for u in units], gap)
    return list(zip(cols, rows))


def _where(unit: dict, cell: tuple[int, int]) -> str:
    return f"unit at ({_um(unit['x_um'])}, {_um(unit['y_um'])}) um (column {cell[0]}, row {cell[1]})"


def measured_grid(units: list[dict], cells: list, letters: list) -> tuple[str, ...]:
    """Rows bottom to top; '.' an empty cell, '*' a cell holding more than one unit."""
    if not units:
        return ()
    n_cols, n_rows = max(c for c, _ in cells) + 1, max(r for _, r in cells) + 1
    grid = [["."] * n_cols for _ in range(n_rows)]
    for (c, r), g in zip(cells, letters):
        grid[r][c] = g if grid[r][c] == "." else "*"
    return tuple("".join(row) for row in grid)


def cap_checks(tile: CapTile, facts: dict, tol_um: float) -> list[Check]:
    units = facts["units"]
    judged = [unit_letter(u) for u in units]
    letters = [g for g, _ in judged]
    cells = unit_cells(units)
    grid = measured_grid(units, cells, letters)
    problems = [f"{_where(u, cell)}: {why}" for u, cell, (_, why) in zip(units, cells, judged) if why]
    return [cap_counts(tile, letters, problems), cap_centroid(units, letters, tol_um),
            cap_dummies(tile, grid), cap_order(tile, grid, problems), cap_units(tile, units, cells)]


def cap_counts(tile: CapTile, letters: list, problems: list[str]) -> Check:
    n_a, n_b = place.group_counts(tile.count, tile.ratio)
    n_d = sum(row.count("D") for row in tile.grid)
    asked = {"A": n_a, "B": n_b, "D": n_d}
    found = {g: letters.count(g) for g in "ABD"}
    unknown = letters.count("?")
    passed = found == asked and not unknown
    detail = (f"A {found['A']}, B {found['B']}, D {found['D']} units (asked A {n_a}, B {n_b}, D {n_d}"
              f" for {tile.count} at {tile.ratio[0]}:{tile.ratio[1]})")
    if unknown:
        detail += f"; {unknown} of no group: " + "; ".join(problems)
    return Check("counts", passed, detail)


def cap_centroid(units: list[dict], letters: list, tol_um: float) -> Check:
    groups = {g: [u for u, gl in zip(units, letters) if gl == g] for g in "AB"}
    if not groups["A"] or not groups["B"]:
        return Check("centroid", False, f"A has {len(groups['A'])} units, B {len(groups['B'])}: "
                                        "no centroid")
    c = {g: (_centroid([u["x_um"] for u in us]), _centroid([u["y_um"] for u in us]))
         for g, us in groups.items()}
    dx, dy = abs(c["A"][0] - c["B"][0]), abs(c["A"][1] - c["B"][1])
    passed = dx <= _exact(tol_um) and dy <= _exact(tol_um)
    return Check("centroid", passed,
                 f"A at ({_um(c['A'][0])}, {_um(c['A'][1])}) um, B at ({_um(c['B'][0])}, "
                 f"{_um(c['B'][1])}) um, difference x {_um(dx)} um, y {_um(dy)} um "
                 f"(limit {_um(tol_um)} um on each axis)")


def cap_dummies(tile: CapTile, grid: tuple[str, ...]) -> Check:
    if not tile.dummies:
        return Check("dummies", True, "no dummy ring asked")
    if not grid:
        return Check("dummies", False, "no units")
    n_rows, n_cols = len(grid), len(grid[0])
    ring = [(c, r) for r in range(n_rows) for c in range(n_cols)
            if r in (0, n_rows - 1) or c in (0, n_cols - 1)]
    wrong = [f"column {c}, row {r} holds {grid[r][c]!r}" for c, r in ring if grid[r][c] != "D"]
    if wrong:
        return Check("dummies", False, f"outer ring of the {n_cols} x {n_rows} array not all D: "
                                       + "; ".join(wrong))
    return Check("dummies", True, f"all {len(ring)} units on the outer ring of the {n_cols} x "
                                  f"{n_rows} array are D")


def cap_order(tile: CapTile, grid: tuple[str, ...], problems: list[str]) -> Check:
    passed = grid == tuple(tile.grid) and not problems
    detail = (f"rows bottom to top {' '.join(grid) or '(none)'}, asked {' '.join(tile.grid)} "
              "('.' empty, '*' two units in a cell, '?' no group)")
    return Check("order", passed, "; ".join([detail, *problems]))


def cap_units(tile: CapTile, units: list[dict], cells: list) -> Check:
    if not units:
        return Check("units", False, "no MIM units")
    sizes: dict[tuple[float, float], list[int]] = {}
    for i, u in enumerate(units):
        key = next((k for k in sizes if _same(k[0], u["w_um"]) and _same(k[1], u["h_um"])),
                   (u["w_um"], u["h_um"]))
        sizes.setdefault(key, []).append(i)
    side = tile.side_um
    asked = f" (asked {_um(side)} um square)" if side else ""
    if len(sizes) == 1:
        (w, h), = sizes
        passed = not side or (_same(w, side) and _same(h, side))
        return Check("units", passed, f"all {len(units)} units {_um(w)} x {_um(h)} um{asked}")
    common = max(sizes, key=lambda k: len(sizes[k]))
    odd = [f"{_where(units[i], cells[i])} is {_um(w)} x {_um(h)} um"
           for (w, h), idx in sizes.items() if (w, h) != common for i in idx]
    return Check("units", False, f"{len(sizes[common])} units {_um(common[0])} x {_um(common[1])} um"
                                 f"{asked}; " + "; ".join(odd))
