"""Drawing helpers shared by the KLayout generators (layout/tile_*.py): a cell with cached layers
and PCell variants, boxes snapped to the layout grid, the kit's via stacks, tap rings, pin labels.

Imported by file path from a generator run as `klayout -zz -r layout/<gen>.py`, so it uses only
KLayout's `pya` and the standard library.
"""

import json
import os
import sys

import pya

GRID = 0.005   # um, the kit's manufacturing grid

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "prBoundary": (189, 0),
}
# LVS names a net only from text on a metal's datatype 25 (KIT-NOTES); the pin shape goes on 2.
PIN_DATATYPE, TEXT_DATATYPE = 2, 25
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Tap ring recipe that passed the kit's full deck (KIT-NOTES).
RING_W = 0.36       # Activ and Metal1 width
PSD_RING = 0.10     # pSD beyond the ptap Activ
CONT_PITCH = 0.40


def snap(v):
    return round(v / GRID) * GRID


def fail(script, msg, code=2):
    # sys.exit with an int: KLayout turns a SystemExit('text') into exit code 0.
    sys.stderr.write(f"{script}: error: {msg}\n")
    sys.exit(code)


def read_description(script):
    """The tile description (JSON) named by `-rd description=PATH`, and the fault to plant."""
    g = sys.modules["__main__"].__dict__
    path = str(g.get("description") or "")
    if not path or not os.path.isfile(path):
        fail(script, f"no description file {path!r} (pass -rd description=PATH)")
    try:
        with open(path) as f:
            tile = json.load(f)
    except ValueError as exc:   # not JSON (or not text): say so rather than a traceback
        fail(script, f"description {path} is not JSON: {exc}")
    if not isinstance(tile, dict):
        fail(script, f"description {path} is not a JSON object")
    return tile, str(g.get("fault") or "none"), str(g.get("out") or "")


class Canvas:
    """The top cell plus cached layers and PCell variants."""

    def __init__(self, cell_name, script, parent=None):
        """A new layout, or (parent given) a child cell in the parent's layout whose ports are the
        parent's business: it writes no pins, since a label would name the parent's net."""
        if parent is None:
            self.ly = pya.Layout()
            self.ly.technology_name = "sg13g2"   # the kit's PCells need the technology
            self.ly.dbu = 0.001
            self.cache = {}
        else:
            self.ly, self.cache = parent.ly, parent.cache
        self.top = self.ly.create_cell(cell_name)
        self.script = script
        self.pins = parent is None

    def layer(self, name, datatype=None):
        num, dt = LAYERS[name]
        return self.ly.layer(num, dt if datatype is None else datatype)

    def box(self, layer, x0, y0, x1, y1):
        b = pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.top.shapes(self.layer(layer)).insert(b)
        return b

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(self.script, f"PCell SG13_dev.{name} not found; set KLAYOUT_PATH to the kit's "
                     "klayout folder")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y, rot=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, snap(x), snap(y))))
        return pya.DTrans(rot, False, snap(x), snap(y))

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """The kit's via_stack PCell from layer lower up to layer upper, centred on (x, y)."""
        if lower == upper:
            return
        cell = self.pcell("via_stack", b_layer=lower, t_layer=upper, vn_columns=int(columns),
                          vn_rows=int(rows), vt1_columns=1, vt1_rows=1)
        self.place(cell, x, y)

    def stack(self, a, b, x, y):
        """Via stack from metal a to metal b; the metals in between get a 0.3 x 0.5 pad because
        the stack's own 0.29 x 0.2 pad is below the 0.144 um2 minimum area (M2.d..M5.d)."""
        lower, upper = sorted((a, b), key=STACK.index)
        self.via(lower, upper, x, y)
        for layer in STACK[STACK.index(lower) + 1:STACK.index(upper)]:
            self.box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def pin(self, net, layer, box):
        """A port: the pin shape on datatype 2 and the LVS net name on datatype 25, at its centre."""
        if not self.pins:
            return
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(box)
        text = pya.DText(net, pya.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.layer(layer, TEXT_DATATYPE)).insert(text)

    def shapes_of(self, cell, layer, trans=pya.DTrans()):
        """Merged shapes of one layer of a cell, as DBoxes in top coordinates, sorted by x."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        region.merge()
        out = [p.bbox().to_dtype(self.ly.dbu).transformed(trans) for p in region.each()]
        return sorted(out, key=lambda b: (b.left, b.bottom))

    def finish(self, out):
        """Boundary, flatten (plain GDS for LVS and Magic), write; returns the bounding box."""
        bbox = self.top.dbbox()
        self.box("prBoundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
        self.top.flatten(-1, True)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        opts = pya.SaveLayoutOptions()
        opts.select_cell(self.top.cell_index())
        self.ly.write(out, opts)
        return bbox


def ring_sides(outer, width):
    """Four sides of width `width` inside the box `outer`: bottom, top, left, right."""
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def ring_contacts(cv, outer, gap=None):
    """Cont 0.16 squares every 0.40 um centred in each 0.36 um side; none inside the box `gap`."""
    c = RING_W / 2
    points = []
    for i in range(int((outer.width() - 0.2) / CONT_PITCH)):
        x = outer.left + 0.1 + i * CONT_PITCH + 0.08
        points += [(x, outer.bottom + c), (x, outer.top - c)]
    for i in range(int((outer.height() - 2 * RING_W - 0.24) / CONT_PITCH)):
        y = outer.bottom + RING_W + 0.2 + i * CONT_PITCH
        points += [(outer.left + c, y), (outer.right - c, y)]
    for x, y in points:
        if gap is None or not gap.enlarged(0.1, 0.1).contains(pya.DPoint(x, y)):
            cv.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap_ring(cv, outer, ptype, gap=None):
    """Activ + Cont + Metal1 ring; pSD makes it a substrate tie, without pSD it ties the NWell.
    `gap` (a box across one side) leaves the ring open there: the open-ring fault."""
    layers = ["Activ", "Metal1"] + (["pSD"] if ptype else [])
    for layer in layers:
        grow = PSD_RING if layer == "pSD" else 0.0
        region = pya.Region()
        for b in ring_sides(outer.enlarged(grow, grow), RING_W + 2 * grow):
            region.insert(pya.DBox(*b).to_itype(cv.ly.dbu))
        if gap is not None:
            region -= pya.Region(gap.to_itype(cv.ly.dbu))
        cv.top.shapes(cv.layer(layer)).insert(region.merged())
    ring_contacts(cv, outer, gap)
