"""Layout of a common-centroid capacitor array tile, drawn with the kit's SG13_dev cmim PCell from
the tile description (udamp.tile.place.CapTile, JSON).

Run headless (make does, see signoff/tile.mk):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tile_cap.py \
        -rd description=build/tiles/NAME/NAME.json -rd out=build/tiles/NAME/NAME.gds -rd fault=none

The grid (description `grid`, rows bottom to top, columns left to right) holds one square cmim
(w = l = side_um) per cell at a fixed pitch. A: top plate (TopMetal1) on ta, bottom plate (Metal5)
on ba; B: tb, bb; D (dummy): both plates on dmy.
Routing: every unit is wired the same way, whatever its group, so A and B see the same parasitics.
- Right of every column runs a channel of vertical Metal4 lines, one per net of the tile, in the
  same mirror-symmetric order in every channel (ba ta dmy tb bb), as far from the plates on its
  right as from those on its left; nothing else uses Metal4, so no line runs under a plate.
- The top plate leaves by a TopMetal1 strap to a TopVia1 just past the bottom plate (no line runs
  under it); from there a Metal5 stub crosses the whole channel at the plate's mid height. The
  bottom plate's Metal5 tab crosses the whole channel lower down. Each drops one Via4 on its own
  net's line, so every unit crosses the same lines and the units differ only in where a via sits.
- The lines run down past the array onto one horizontal Metal3 bus per net, which carries the pin.
Faults (-rd fault=...): cap_swap exchanges the nets of the A unit nearest the centre and the B unit
furthest from it: the counts stay right and LVS still matches, only the centroids part.
"""

import math
import os
import sys

# canvas.py sits beside this script; KLayout runs it as a file, not as a package module
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas as cvs  # noqa: E402

SCRIPT = "tile_cap.py"
snap = cvs.snap

FAULTS = ("none", "cap_swap")
NETS = {"A": ("ta", "ba"), "B": ("tb", "bb"), "D": ("dmy", "dmy")}   # (top plate, bottom plate)
# Channel lines left to right: mirror-symmetric, so ta and tb (and ba and bb) have like neighbours,
# the top plates' lines (the sensitive nodes) sit inside and dmy shields them from each other.
LINE_ORDER = ("ba", "ta", "dmy", "tb", "bb")

# Geometry (um), each with the rule that sets it.
PLATE_GAP = 0.60     # Metal5 plate to plate: Mn.f 0.60 over 10 um wide (MIMs 1.8 apart, MIM.b 0.6)
TV1_GAP = 0.40       # top plate's TopVia1 landing (Metal5) to its own bottom plate (Mn.b 0.21)
TV1_PAD = 0.62       # the kit's TopVia1 stack: Metal5 pad 0.62, TopMetal1 pad 1.64 (TV1.c, TV1.d)
STRAP_W = 1.64       # TopMetal1 strap (TM1.a)
STUB_W = 0.30        # Metal5 stubs and tabs: Via4 0.19 enclosed by 0.055 (V4.c1 0.05)
LINE_W, LINE_PITCH = 0.30, 0.60   # Metal4 lines, 0.30 apart (Mn.b 0.21), Via4 enclosed as above
PAD_TO_LINE = 0.30   # no line under a landing pad: it would couple one group's top plate to a line
TAB_DROP = 0.90      # tab centre below the stub's: landing pad half 0.31 + 0.44 gap + tab half 0.15
BUS_CLEAR = 0.60     # the array's lowest plate edge to the first bus
BUS_W, BUS_PITCH = 0.40, 0.80     # Metal3 buses, 0.40 apart (Mn.e 0.24 for lines over 0.39)
BUS_OVER = 0.30      # bus beyond the outermost lines


# ---------------------------------------------------------------- description

def check_tile(tile):
    """The fields the generator draws from; anything it cannot draw stops here (exit 2). The
    name and the unit's size are udamp.tile.place's and capsize's to decide (the smallest and
    largest cmim the kit's DRC accepts live there); the kit's DRC judges the drawing."""
    if tile.get("kind") != "cap":
        cvs.fail(SCRIPT, f"description kind {tile.get('kind')!r} is not a cap tile")
    name, grid, side = tile.get("name"), tile.get("grid"), tile.get("side_um")
    if not isinstance(name, str) or not name:
        cvs.fail(SCRIPT, f"description name {name!r}: a cell name")
    if (not isinstance(grid, list) or not grid or not all(isinstance(r, str) and r for r in grid)
            or len({len(r) for r in grid}) != 1 or set("".join(grid)) - set("ABD")):
        cvs.fail(SCRIPT, f"description grid {grid!r}: rows of equal length over A, B, D")
    letters = "".join(grid)
    if "A" not in letters or "B" not in letters:
        cvs.fail(SCRIPT, f"description grid {grid!r} needs A and B units")
    if tile.get("count") != letters.count("A") + letters.count("B"):
        cvs.fail(SCRIPT, f"description count {tile.get('count')!r} but the grid holds "
                 f"{letters.count('A') + letters.count('B')} A and B units")
    if not isinstance(side, (int, float)) or side <= 0 or abs(snap(side) - side) > 1e-9:
        cvs.fail(SCRIPT, f"description side_um {side!r}: a positive length on the {cvs.GRID} um grid")
    return name, [list(r) for r in grid], float(side)


def swap_units(grid):
    """cap_swap: the A unit nearest the grid centre trades nets with the B unit furthest from it
    (the first in row order on a tie), in the outer part of the array: the largest shift."""
    rows, cols = len(grid), len(grid[0])
    centre = ((cols - 1) / 2, (rows - 1) / 2)
    cells = [(c, r) for r in range(rows) for c in range(cols)]
    a = min((p for p in cells if grid[p[1]][p[0]] == "A"), key=lambda p: math.dist(p, centre))
    b = max((p for p in cells if grid[p[1]][p[0]] == "B"), key=lambda p: math.dist(p, a))
    grid[a[1]][a[0]], grid[b[1]][b[0]] = "B", "A"
    return a, b


# ---------------------------------------------------------------- geometry

class Frame:
    """Where everything sits relative to a unit's MIM lower left corner, and the pitches."""

    def __init__(self, cv, cell, nets):
        self.m5 = cv.shapes_of(cell, "Metal5")[0]
        self.tm1 = cv.shapes_of(cell, "TopMetal1")[0]
        self.nets = nets
        self.x_tv = snap(self.m5.right + TV1_GAP + TV1_PAD / 2)
        first = snap(self.x_tv + TV1_PAD / 2 + PAD_TO_LINE + LINE_W / 2)
        self.lines = {net: snap(first + k * LINE_PITCH) for k, net in enumerate(nets)}
        self.chan_end = snap(first + (len(nets) - 1) * LINE_PITCH + LINE_W / 2)
        # the last line keeps the first line's distance from a plate, so ba and bb lie alike
        clear = first - LINE_W / 2 - self.m5.right
        self.px = snap(self.chan_end + clear - self.m5.left)
        self.py = snap(self.m5.height() + PLATE_GAP)
        self.y_top = snap(self.tm1.center().y)
        self.y_bot = snap(self.y_top - TAB_DROP)
        if self.y_bot - STUB_W / 2 < self.m5.bottom or self.tm1.height() < STRAP_W:
            cvs.fail(SCRIPT, "the cmim plate is too small for its strap and tab")


class CapLayout:
    def __init__(self, name, grid, side, fault):
        self.name, self.grid, self.side = name, grid, side
        self.swapped = swap_units(grid) if fault == "cap_swap" else None
        self.cv = cvs.Canvas(name, SCRIPT)
        self.cell = self.cv.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        present = {n for row in grid for g in row for n in NETS[g]}
        self.f = Frame(self.cv, self.cell, [n for n in LINE_ORDER if n in present])

    def origin(self, c, r):
        return c * self.f.px, r * self.f.py

    def draw_unit(self, c, r, letter):
        """The cmim, its top plate strap and stub, its bottom plate tab, one Via4 on each net."""
        cv, f = self.cv, self.f
        ox, oy = self.origin(c, r)
        cv.place(self.cell, ox, oy)
        top, bottom = NETS[letter]
        y_top, y_bot, x_tv = oy + f.y_top, oy + f.y_bot, ox + f.x_tv
        cv.box("TopMetal1", ox + f.tm1.center().x, y_top - STRAP_W / 2, x_tv, y_top + STRAP_W / 2)
        cv.via("Metal5", "TopMetal1", x_tv, y_top)
        cv.box("Metal5", x_tv, y_top - STUB_W / 2, ox + f.chan_end, y_top + STUB_W / 2)
        cv.box("Metal5", ox + f.m5.right - STUB_W, y_bot - STUB_W / 2, ox + f.chan_end,
               y_bot + STUB_W / 2)
        cv.via("Metal4", "Metal5", ox + f.lines[top], y_top)
        cv.via("Metal4", "Metal5", ox + f.lines[bottom], y_bot)

    def draw_lines_and_buses(self):
        """Every channel's Metal4 lines down to their nets' Metal3 buses; the pins on the buses."""
        cv, f = self.cv, self.f
        cols, rows = len(self.grid[0]), len(self.grid)
        line_top = self.origin(0, rows - 1)[1] + f.y_top + STUB_W / 2
        bus_y = {net: snap(f.m5.bottom - BUS_CLEAR - BUS_W / 2 - k * BUS_PITCH)
                 for k, net in enumerate(f.nets)}
        x_first = f.lines[f.nets[0]] - BUS_OVER
        x_last = self.origin(cols - 1, 0)[0] + f.lines[f.nets[-1]] + BUS_OVER
        for net, y in bus_y.items():
            for c in range(cols):
                x = self.origin(c, 0)[0] + f.lines[net]
                cv.box("Metal4", x - LINE_W / 2, y - BUS_W / 2, x + LINE_W / 2, line_top)
                cv.via("Metal3", "Metal4", x, y)
            bus = cv.box("Metal3", x_first, y - BUS_W / 2, x_last, y + BUS_W / 2)
            cv.pin(net, "Metal3", bus)

    def centroids(self):
        """Centroid (x, y) in um of each group's MIM squares as drawn."""
        out = {}
        for g in "AB":
            cells = [(c, r) for r, row in enumerate(self.grid)
                     for c, ch in enumerate(row) if ch == g]
            xs = [self.origin(c, r)[0] + self.side / 2 for c, r in cells]
            ys = [self.origin(c, r)[1] + self.side / 2 for c, r in cells]
            out[g] = (sum(xs) / len(xs), sum(ys) / len(ys))
        return out

    def build(self, out):
        for r, row in enumerate(self.grid):
            for c, letter in enumerate(row):
                self.draw_unit(c, r, letter)
        self.draw_lines_and_buses()
        return self.cv.finish(out)


def swap_note(layout):
    """What cap_swap did, for the report line; a swap that leaves the centroids together fails."""
    if not layout.swapped:
        return ""
    (xa, ya), (xb, yb) = layout.centroids().values()
    if max(abs(xa - xb), abs(ya - yb)) <= cvs.GRID:
        cvs.fail(SCRIPT, "cap_swap: the swap leaves the centroids of A and B together")
    a, b = layout.swapped
    return f", A{a} <-> B{b} (centroid A - B {xa - xb:+.3f}, {ya - yb:+.3f} um)"


def main():
    tile, fault, out = cvs.read_description(SCRIPT)
    if fault not in FAULTS:
        cvs.fail(SCRIPT, f"unknown fault {fault!r}; known faults: {', '.join(FAULTS)}")
    if not out:
        cvs.fail(SCRIPT, "no output path (pass -rd out=PATH.gds)")
    name, grid, side = check_tile(tile)
    layout = CapLayout(name, grid, side, fault)
    note = swap_note(layout)
    bbox = layout.build(out)
    letters = "".join(map("".join, grid))
    print(f"{name}: {bbox.width():.2f} x {bbox.height():.2f} um, {len(letters)} units "
          f"({letters.count('D')} dummies), pitch {layout.f.px:g} x {layout.f.py:g} um, "
          f"fault={fault}{note}, wrote {out}")


main()
