"""Placement of a matched tile: the one small description that both the KLayout generator
(layout/tile_pair.py, layout/tile_cap.py) and the netlister (udamp.tile.netlist) read.

A pair tile is one row of unit gates, left to right: A and B (the two devices), D (a dummy).
A cap tile is a grid of unit capacitors, rows bottom to top, each row a string over A, B, D.
Everything here is decided before anything is drawn, so a request that cannot work fails first.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from ..typed import shown

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# The ring that ties each device's body: an NMOS sits in the p substrate (ptap: p+ Activ in pSD),
# a PMOS in its NWell (ntap: n+ Activ in the well). The other pairing leaves the body untied.
GUARD_OF = {"sg13_lv_nmos": "ptap", "sg13_lv_pmos": "ntap"}
DEVICE_OF = {guard: device for device, guard in GUARD_OF.items()}
PATTERNS = ("ABBA", "ABAB")
PAIR_PORTS = ("da", "db", "ga", "gb", "s", "b")
CAP_PORTS = ("ta", "ba", "tb", "bb")
DUMMY_PORT = "dmy"
NAME = re.compile(r"[a-z][a-z0-9_]{0,63}")
NAME_RULE = ("a cell name is a lower-case letter, then lower-case letters, digits or _, at most 64 in all; "
             "no path separators (it names the tile's folder OUT/NAME and the GDS's top cell)")
GRID_UM = 0.005
# Geometry bounds of the generators (um); the shortest gate is the kit's own (kit_minimum_um).
# Three Metal2 tracks (drain A, source, drain B) cross every finger, so a finger narrower than
# MIN_W_UM has no room for them.
MIN_W_UM, MAX_W_UM = 1.5, 20.0
MAX_L_UM = 10.0
MAX_FINGERS = 64
MAX_UNITS = 256
RATIO_RULE = "a ratio is two whole numbers of units, group A : group B, e.g. 1:1 or 1:7"


class TileError(ValueError):
    """A tile request that cannot be drawn as asked; nothing has been written."""


@dataclass(frozen=True)
class PairTile:
    name: str
    device: str
    w_um: float        # width of one unit gate (finger)
    l_um: float
    pattern: str
    fingers: int       # gates per device
    dummies: bool
    guard: str
    row: str           # gate order left to right over A, B, D
    kind: str = "pair"
    # a dummy's strips: on the source s, or on the body b with its gate (all four terminals on
    # b: the kit's LVS drops such a device, and the LVS netlist leaves it out to match)
    dummy_tie: str = "s"

    @property
    def ports(self) -> tuple[str, ...]:
        return PAIR_PORTS


@dataclass(frozen=True)
class CapTile:
    name: str
    unit_f: float      # the unit capacitance asked for
    side_um: float     # the square unit's side that gives it (udamp.tile.capsize)
    count: int         # units of A and B together (dummies not counted)
    ratio: tuple[int, int]
    dummies: bool
    grid: tuple[str, ...]   # rows bottom to top over A, B, D
    kind: str = "cap"

    @property
    def ports(self) -> tuple[str, ...]:
        has_dummy = any("D" in row for row in self.grid)
        return CAP_PORTS + ((DUMMY_PORT,) if has_dummy else ())


# ---------------------------------------------------------------- pair

def pair_device_and_guard(device: str | None, guard: str | None) -> tuple[str, str]:
    """Either one decides the other; both given must suit each other."""
    if device is not None and device not in DEVICES:
        raise TileError(f"--device {device}: the pair tile draws {' or '.join(DEVICES)}")
    if guard is not None and guard not in DEVICE_OF:
        raise TileError(f"--guard {guard}: the guard ring is ptap (NMOS, substrate) or ntap (PMOS, NWell)")
    device = device or DEVICE_OF.get(guard, "sg13_lv_nmos")
    guard = guard or GUARD_OF[device]
    if GUARD_OF[device] != guard:
        body = "p substrate" if device.endswith("nmos") else "NWell"
        raise TileError(f"--guard {guard} cannot tie the body of {device}: its body is the {body}, "
                        f"which only a {GUARD_OF[device]} ring contacts (use --guard {GUARD_OF[device]})")
    return device, guard


def pair_row(pattern: str, fingers: int) -> str:
    """The gates of A and B, left to right. The pattern fills the left half, repeated; the right
    half is its mirror, so A and B share a centroid: ABBA with 4 fingers gives ABBAABBA, ABAB
    (interdigitated) gives ABABBABA, where a plain repeat would put B one gate pitch right of A."""
    if pattern.upper() not in PATTERNS:
        raise TileError(f"--pattern {pattern!r}: known patterns are {', '.join(PATTERNS)} (any letter case)")
    accepted = f"give an even count from 2 to {MAX_FINGERS}"
    typed_as = shown(fingers)
    if fingers < 2:
        raise TileError(f"--fingers {typed_as}: each device needs gates of its own, at least 2; {accepted}")
    if fingers > MAX_FINGERS:
        raise TileError(f"--fingers {typed_as}: more gates than the generator draws on one row; {accepted}")
    if fingers % 2:
        raise TileError(f"--fingers {typed_as} is odd: A and B share a centroid on one row only when each has "
                        f"an even number of gates; {accepted}")
    pattern = pattern.upper()
    half = (pattern * fingers)[:fingers]
    row = half + half[::-1]
    assert row.count("A") == row.count("B") == fingers
    return row


def kit_minimum_um(device: str) -> tuple[float, float, str]:
    """(width of one finger, length, the file they come from): the kit's minimum MOS size, from its
    PCell tech file (udamp.design reads it)."""
    from .. import design   # the kit's figures load only when a pair is asked for
    kf = design.kit_figures()
    kind = device.rsplit("_", 1)[1]
    source = Path(kf.sources[f"{kind}_minL"].rsplit(":", 1)[0]).name
    return round(kf.min_w[device] * 1e6, 3), round(kf.min_l[device] * 1e6, 3), source


def size_um(value: float, option: str, what: str, lo: float, hi: float, why: str) -> float:
    """A length of the request in um on the layout grid. Refused, quoted as typed, when it is not a
    finite number from lo to hi (why: what sets lo) or sits off the grid."""
    accepted = f"{what} is from {lo:g}u ({why}) to {hi:g}u, on the {GRID_UM:g} um grid"
    typed_as = shown(value, 1e-6, "u")
    if not math.isfinite(value):
        raise TileError(f"{option} {typed_as}: {accepted}")
    um = round(round(value * 1e6 / GRID_UM) * GRID_UM, 3)
    if not lo <= um <= hi:
        raise TileError(f"{option} {typed_as}: {accepted}")
    if not math.isclose(um, value * 1e6, rel_tol=1e-9, abs_tol=1e-9):
        raise TileError(f"{option} {typed_as} is off the grid: {accepted}")
    return um


def pair_size_um(device: str, w: float, l: float) -> tuple[float, float]:
    """(w, l) of one gate in um, within the kit's minimum size and the generator's bounds."""
    min_w, min_l, source = kit_minimum_um(device)
    w_um = size_um(w, "--w", f"the width of one finger of {device}", max(MIN_W_UM, min_w), MAX_W_UM,
                   f"three Metal2 tracks cross every finger; the kit's own minimum width is {min_w:g}u")
    l_um = size_um(l, "--l", f"the channel length of {device}", min_l, MAX_L_UM,
                   f"the kit's minimum length, {source}")
    return w_um, l_um


def pair(pattern: str = "ABBA", fingers: int = 4, dummies: bool = False, guard: str | None = None,
         device: str | None = None, w: float = 2e-6, l: float = 1e-6, name: str | None = None,
         dummy_tie: str = "s") -> PairTile:
    if name is not None:
        check_name(name)
    device, guard = pair_device_and_guard(device, guard)
    row = pair_row(pattern, fingers)
    w_um, l_um = pair_size_um(device, w, l)
    if dummies:
        row = "D" + row + "D"
    kind = device.rsplit("_", 1)[1]
    made = f"pair_{kind}_{pattern.lower()}{fingers}_w{w_um:g}_l{l_um:g}{'_dum' if dummies else ''}"
    if dummy_tie not in ("s", "b"):
        raise TileError(f"dummy_tie {dummy_tie!r}: a dummy's strips tie to the source s or the body b")
    return PairTile(name or made.replace(".", "p"), device, w_um, l_um, pattern.upper(), int(fingers),
                    dummies, guard, row, dummy_tie=dummy_tie)


def check_name(name: str) -> str:
    """A cell name as given: it names a folder and a top cell, so it is refused as typed, never mended."""
    if NAME.fullmatch(name):
        return name
    raise TileError(f"--name {name!r}: {_name_fault(name)}; {NAME_RULE}")


def _name_fault(name: str) -> str:
    if not name:
        return "it is empty"
    if "/" in name or "\\" in name:
        return "it holds a path separator"
    bad = next((ch for ch in name if not re.fullmatch(r"[a-z0-9_]", ch)), None)
    if bad is not None:
        return f"it holds {bad!r}"
    if not name[0].isalpha():
        return f"it starts with {name[0]!r}"
    return f"it is {len(name)} characters long"


# ---------------------------------------------------------------- cap

def parse_ratio(text: str) -> tuple[int, int]:
    """'2:14' -> (1, 7); TileError quotes the text as typed and says what is wrong with it."""
    m = re.fullmatch(r"\s*([-+]?\d+)\s*:\s*([-+]?\d+)\s*", text, re.ASCII)
    if not m:
        raise TileError(f"--ratio {text!r} is not two whole numbers A:B; {RATIO_RULE}")
    a, b = int(m.group(1)), int(m.group(2))
    if a < 0 or b < 0:
        raise TileError(f"--ratio {text!r}: a group cannot hold a negative number of units; each group "
                        f"holds at least one; {RATIO_RULE}")
    if a == 0 or b == 0:
        raise TileError(f"--ratio {text!r}: a group of 0 units is no group; each group holds at least one "
                        f"unit; {RATIO_RULE}")
    g = math.gcd(a, b)
    return a // g, b // g


def group_counts(count: int, ratio: tuple[int, int], asked: str | None = None) -> tuple[int, int]:
    """Units of A and of B in `count` at the reduced ratio; asked: the ratio as typed, for the refusal."""
    a, b = ratio
    step = a + b
    said = f"--ratio {asked!r}" if asked is not None else f"the ratio {a}:{b}"
    least = 2 * step if step == 2 else step   # 1:1 needs two units a side: one against one has no centroid
    if least > MAX_UNITS:
        raise TileError(f"{said} needs at least {least} units, more than the {MAX_UNITS} a cap tile holds")
    accepted = f"{said} takes a multiple of {step} from {least} to {MAX_UNITS // step * step}"
    typed_as = shown(count)
    if not 2 <= count <= MAX_UNITS:
        raise TileError(f"--count {typed_as}: the units of both groups together are from 2 to {MAX_UNITS}; "
                        f"{accepted}")
    if count % step:
        raise TileError(f"--count {typed_as} cannot hold {said}: its groups take {a} and {b} of every {step} "
                        f"units; {accepted}")
    if count < least:
        raise TileError(f"--count {typed_as}: one unit against one cannot share a centroid; {accepted}")
    return count // step * a, count // step * b


# Offsets (column, row) from the grid centre of a zero-sum triple, and its point mirror: a group
# with an odd count and no centre cell takes one, so its centroid stays on the centre.
TRIPLE = ((-1, 1), (1, 0), (0, -1))
TRIPLE_MIRROR = tuple((-c, -r) for c, r in TRIPLE)


def _grids(cells: int, odd: bool):
    """Candidate (rows, cols), cols >= rows, with at least `cells` cells; odd: both dimensions odd
    (a centre cell). Cheapest first by the area a ring of dummies would give, (rows+2)(cols+2),
    which weighs the perimeter, then the squarest."""
    out = []
    for rows in range(1, cells + 1):
        for cols in range(rows, cells + 3):
            if rows * cols < cells or (odd and (rows % 2 == 0 or cols % 2 == 0)):
                continue
            out.append(((rows + 2) * (cols + 2), cols - rows, rows, cols))
    return [(r, c) for _, _, r, c in sorted(out)]


def _pairs(rows: int, cols: int, taken: set[tuple[int, int]]):
    """Point-symmetric pairs of free cells about the grid centre, nearest the centre first."""
    seen, pairs = set(taken), []
    cells = [(c, r) for r in range(rows) for c in range(cols)]
    centre = ((cols - 1) / 2, (rows - 1) / 2)
    cells.sort(key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2,
                              math.atan2(p[1] - centre[1], p[0] - centre[0])))
    for c, r in cells:
        mirror = (cols - 1 - c, rows - 1 - r)
        if (c, r) in seen or mirror in seen or mirror == (c, r):
            continue
        seen |= {(c, r), mirror}
        pairs.append(((c, r), mirror))
    return pairs


def _fixed_cells(a: int, b: int, rows: int, cols: int):
    """Cells given before the pairs: the centre cell and zero-sum triples, by the counts' parity.
    Returns {cell: letter} (D marks a hole), or None when the grid cannot take them."""
    cc, rc = cols // 2, rows // 2
    odd_a, odd_b = a % 2, b % 2
    if not odd_a and not odd_b:
        return {(cc, rc): "D"} if rows % 2 and cols % 2 else {}
    if odd_a != odd_b:
        return {(cc, rc): "A" if odd_a else "B"}
    if rows < 3 or cols < 3:
        return None
    fixed = {(cc + c, rc + r): "B" for c, r in TRIPLE}
    if min(a, b) >= 3:   # each group takes a triple; the centre stays a hole
        fixed.update({(cc + c, rc + r): "A" for c, r in TRIPLE_MIRROR})
        fixed[(cc, rc)] = "D"
        return fixed
    small, large = ("A", "B") if a < b else ("B", "A")
    fixed = {(cc + c, rc + r): large for c, r in TRIPLE}
    fixed.update({(cc + c, rc + r): "D" for c, r in TRIPLE_MIRROR})
    fixed[(cc, rc)] = small
    return fixed


def centroid_grid(a: int, b: int) -> tuple[str, ...]:
    """A grid of a A-units and b B-units whose centroids both sit on the grid centre: cells go in
    point-symmetric pairs, dealt to the groups by their remaining need so both spread from the
    centre out; odd counts take the centre cell or a zero-sum triple. Unused cells are dummies."""
    odd = bool(a % 2 or b % 2)
    for rows, cols in _grids(a + b, odd):
        fixed = _fixed_cells(a, b, rows, cols)
        if fixed is None:
            continue
        need = {"A": a - sum(v == "A" for v in fixed.values()),
                "B": b - sum(v == "B" for v in fixed.values())}
        pairs = _pairs(rows, cols, set(fixed))
        if len(pairs) * 2 < need["A"] + need["B"]:
            continue
        cells = dict(fixed)
        given = {"A": 0, "B": 0}
        for p, q in pairs:
            open_groups = [g for g in "AB" if given[g] < need[g]]
            if not open_groups:
                cells[p] = cells[q] = "D"
                continue
            # the group furthest behind its share goes next, the smaller on a tie, so a small
            # group sits near the centre rather than at the corners
            g = min(open_groups, key=lambda g: (given[g] / need[g], need[g]))
            cells[p] = cells[q] = g
            given[g] += 2
        grid = tuple("".join(cells.get((c, r), "D") for c in range(cols)) for r in range(rows))
        assert sum(row.count("A") for row in grid) == a and sum(row.count("B") for row in grid) == b
        return grid
    raise TileError(f"no common-centroid grid for {a} and {b} units")   # not reached for a, b >= 1


def with_dummy_ring(grid: tuple[str, ...]) -> tuple[str, ...]:
    cols = len(grid[0]) + 2
    return ("D" * cols,) + tuple("D" + row + "D" for row in grid) + ("D" * cols,)


def cap(unit: float = 20e-15, count: int = 8, ratio: str = "1:1", dummies: bool = False,
        side_um: float | None = None, name: str | None = None) -> CapTile:
    """side_um: the unit's side (udamp.tile.capsize.side_for); the caller sizes it from the kit."""
    if name is not None:
        check_name(name)
    r = parse_ratio(ratio)
    a, b = group_counts(count, r, ratio)
    grid = centroid_grid(a, b)
    if dummies:
        grid = with_dummy_ring(grid)
    fF = unit * 1e15
    made = f"cap_{fF:g}f_{count}u_{r[0]}to{r[1]}{'_dum' if dummies else ''}"
    return CapTile(name or made.replace(".", "p"), float(unit), side_um or 0.0, int(count), r, dummies, grid)


# ---------------------------------------------------------------- files

def write(tile: PairTile | CapTile, path: Path) -> Path:
    data = asdict(tile)
    data["ports"] = list(tile.ports)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return path


def read(path: Path) -> PairTile | CapTile:
    data = json.loads(Path(path).read_text())
    data.pop("ports", None)
    if data.get("kind") == "pair":
        return PairTile(**data)
    data["ratio"], data["grid"] = tuple(data["ratio"]), tuple(data["grid"])
    return CapTile(**data)
