"""Layout of a matched transistor pair tile, drawn with the kit's SG13_dev nmos/pmos PCells from
the tile description (udamp.tile.place.PairTile, JSON).

Run headless (make does, see signoff/tile.mk):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tile_pair.py \
        -rd description=build/tiles/NAME/NAME.json -rd out=build/tiles/NAME/NAME.gds -rd fault=none

The row (description `row`, left to right over A, B and D) is cut into islands (see islands_of):
every gate of A and of B owns one drain strip, at an island's end, facing a drain of the other
device across the gap. So both devices get the same drain diffusion and the same neighbours;
continuous diffusion would give one device the row's two end strips. A dummy is an island of one
gate, its gate on the body net b and its strips on the source s (the kit's LVS drops a device
whose terminals all sit on one net, while the schematic keeps it).
Routing, mirror-symmetric about the row's centre line so da and db see the same wiring:
- A gates are contacted below the Activ onto a Metal1 bar (ga), B gates above (gb);
- drains of A drop a Via1 near the strip's bottom and run down in Metal2 over the ga bar to the
  da bus; drains of B mirror this upward to the db bus; sources join on a Metal2 bus (s) across
  the middle of the strips;
- the guard ring (b) encloses everything; a PMOS tile sits in one NWell with an ntap ring.
Faults (-rd fault=...): spacing, aabb, no_dummy, ring_open, gate_strap.
"""

import os
import sys

import pya

# canvas.py sits beside this script; KLayout runs it as a file, not as a package module
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import canvas as cvs  # noqa: E402

SCRIPT = "tile_pair.py"
snap = cvs.snap

FAULTS = ("none", "spacing", "aabb", "no_dummy", "ring_open", "gate_strap")

# Geometry (um), each with the rule that sets it.
ISLAND_GAP = 0.60    # Activ to Activ between islands: Act.b 0.21, and two drain Via1 pads of
                     # one net side by side stay Metal2-apart (M2.b 0.21) without merging
ACT_B = 0.21               # Act.b: min. Activ space
SPACING_FAULT_GAP = ACT_B - cvs.GRID   # one grid step under Act.b: the DRC's edge
GATE_CONT = (0.27, 0.43)   # gate contact from the Activ edge: Cnt.e 0.14 from Activ
POLY_PAD = (0.18, 0.52)    # poly beyond the PCell's 0.18 end cap, enclosing the contact by 0.09
GATE_BAR = (0.22, 0.52)    # Metal1 bar: 0.22 from the strips (M1.b 0.18)
PAD_W = 0.30               # poly pad around a contact: 0.16 + 2 x 0.07 (Cnt.d)
VIA_FROM_EDGE = 0.25       # drain Via1 centre from the Activ's bottom (A) or top (B) edge
M2_W = 0.30                # stubs and buses (Mn.a 0.20)
DRAIN_BUS = (0.85, 1.15)   # drain bus band beyond the Activ edge: 0.33 past the gate bar
CLEAR = 1.0                # ring Activ to the tile's inner shapes (pSD.d, NW.c with margin)
NW_ENC = 0.5               # NWell beyond the ntap ring's Activ (NW.e 0.24)
PIN_LEN = 2.0              # room on a bus for the pin label


def islands_of(row):
    """Islands left to right as (gates, strip roles). The core (row without dummies) is cut as
    first | 2,3 | 4,5 | ... | last: a two-gate island is drain | source | drain, and the two end
    gates stand alone with their source outward. Both patterns have a mixed pair at every even
    offset (AB or BA), so every drain strip faces a drain of the other device across a gap, and
    no drain faces a dummy or the ring. A dummy is one gate, both strips on the source."""
    core = row.strip("D")
    lead, trail = len(row) - len(row.lstrip("D")), len(row) - len(row.rstrip("D"))
    dummy = ("D", ("DS", "DS"))
    out = [dummy] * lead + [(core[0], ("S", core[0]))]
    out += [(core[i:i + 2], (core[i], "S", core[i + 1])) for i in range(1, len(core) - 1, 2)]
    return out + [(core[-1], (core[-1], "S"))] + [dummy] * trail


class PairLayout:
    def __init__(self, tile, fault, island_gap=None, parent=None):
        """parent: a Canvas the tile is drawn into as a child cell (the op-amp's), or None."""
        self.t, self.fault = tile, fault
        self.cv = cvs.Canvas(tile["name"], SCRIPT, parent)
        self.kind = "nmos" if tile["device"].endswith("nmos") else "pmos"
        self.w, self.l = tile["w_um"], tile["l_um"]
        self.terms = {"A": [], "B": [], "S": [], "DS": []}   # strip boxes by role (DS: a dummy's)
        self.gates = {"A": [], "B": [], "D": []}   # gate poly boxes
        self.dummy_boxes = []
        # fault spacing: the islands left and right of the middle sit one grid step closer than
        # Act.b; `-rd island_gap=0.21` draws them exactly at the rule (the edge that must pass)
        self.fault_gap = SPACING_FAULT_GAP if fault == "spacing" else (island_gap or ISLAND_GAP)

    def mos(self, ng):
        return self.cv.pcell(self.kind, w=f"{self.w * ng:g}u", l=f"{self.l:g}u", ng=str(ng), m="1")

    def row(self):
        if self.fault == "aabb":
            core = self.t["row"].strip("D")
            half = ("AABB" * len(core))[:len(core)]
            return self.t["row"].replace(core, half)
        if self.fault == "no_dummy":
            if not self.t["row"].endswith("D"):
                cvs.fail(SCRIPT, "fault no_dummy needs a tile with dummies")
            return self.t["row"][:-1]
        return self.t["row"]

    def draw_islands(self):
        x, groups, implant = 0.0, islands_of(self.row()), []
        mid = len(groups) // 2
        for i, (letters, roles) in enumerate(groups):
            cell = self.mos(len(letters))
            activ = self.cv.shapes_of(cell, "Activ")[-1]
            trans = self.cv.place(cell, x - activ.left, 0.0)
            strips = self.cv.shapes_of(cell, "Metal1", trans)
            polys = self.cv.shapes_of(cell, "GatPoly", trans)
            for role, strip in zip(roles, strips):
                self.terms[role].append(strip)
            for g, poly in zip(letters, polys):
                self.gates[g].append(poly)
            if letters == "D":
                self.dummy(polys[0], strips)
            implant += self.cv.shapes_of(cell, "pSD", trans)
            gap = self.fault_gap if i == mid - 1 else ISLAND_GAP
            x = snap(x + activ.width() + gap)
        if implant:   # one pSD over the row: the islands' own pSD would sit 0.24 apart (pSD.b 0.31)
            self.cv.box("pSD", min(b.left for b in implant), min(b.bottom for b in implant),
                        max(b.right for b in implant), max(b.top for b in implant))

    def dummy(self, poly, strips):
        """Gate contacted below onto a Metal1 bar tied to the ring (b), so the dummy is off. Its
        strips join the source bus (dummy_tie s: its diffusion sits at the source), or run down
        into the bar (dummy_tie b: every terminal on the ring, nothing on the pair's nets)."""
        xc, half = poly.center().x, max(poly.width(), PAD_W) / 2   # encloses the contact (M1.c)
        lo, hi = xc - half, xc + half
        if self.t.get("dummy_tie", "s") == "b":
            self.terms["DS"] = [t for t in self.terms["DS"] if t not in strips]
            for strip in strips:
                self.cv.box("Metal1", strip.left, -GATE_BAR[0] - 0.01, strip.right, strip.bottom + 0.01)
            lo, hi = min(lo, strips[0].left), max(hi, strips[-1].right)
        self.dummy_boxes.append(self.cv.box("Metal1", lo, -GATE_BAR[1], hi, -GATE_BAR[0]))
        self.gate_contact(poly, below=True)

    def gate_contact(self, poly, below):
        """Poly pad beyond the PCell's end cap with one contact, on the gate bar's side."""
        xc, half = poly.center().x, max(poly.width(), PAD_W) / 2
        if below:
            self.cv.box("GatPoly", xc - half, -POLY_PAD[1], xc + half, -POLY_PAD[0])
            self.cv.box("Cont", xc - 0.08, -GATE_CONT[1], xc + 0.08, -GATE_CONT[0])
        else:
            top = self.w
            self.cv.box("GatPoly", xc - half, top + POLY_PAD[0], xc + half, top + POLY_PAD[1])
            self.cv.box("Cont", xc - 0.08, top + GATE_CONT[0], xc + 0.08, top + GATE_CONT[1])

    def core_span(self):
        boxes = [b for k in "AB" for b in self.gates[k]] + [b for k in "ABS" for b in self.terms[k]]
        return snap(min(b.left for b in boxes) - 0.3), snap(max(b.right for b in boxes) + 0.3)

    def route(self):
        """Gate bars and drain and source buses across the core, each labelled as its port;
        returns them by port."""
        x0, x1 = self.core_span()
        x1 = max(x1, x0 + PIN_LEN)
        w = self.w
        ports = {}
        for layer, boxes in (("Metal1", self.route_gates(x0, x1, w)), ("Metal2", self.route_buses(x0, x1, w))):
            for net, box in boxes.items():
                self.cv.pin(net, layer, box)
                ports[net] = box
        return ports

    def route_gates(self, x0, x1, w):
        cut = self.fault == "gate_strap"
        for i, poly in enumerate(self.gates["A"]):
            if not (cut and i == len(self.gates["A"]) // 2):   # gate_strap: one A gate floats
                self.gate_contact(poly, below=True)
        for poly in self.gates["B"]:
            self.gate_contact(poly, below=False)
        return {"ga": self.cv.box("Metal1", x0, -GATE_BAR[1], x1, -GATE_BAR[0]),
                "gb": self.cv.box("Metal1", x0, w + GATE_BAR[0], x1, w + GATE_BAR[1])}

    def route_buses(self, x0, x1, w):
        """A's drains down to da, B's up to db (mirror images), sources across the middle to s."""
        for strip in self.terms["A"]:
            xc = strip.center().x
            self.cv.via("Metal1", "Metal2", xc, VIA_FROM_EDGE)
            self.cv.box("Metal2", xc - M2_W / 2, -DRAIN_BUS[0], xc + M2_W / 2, VIA_FROM_EDGE + 0.1)
        for strip in self.terms["B"]:
            xc = strip.center().x
            self.cv.via("Metal1", "Metal2", xc, w - VIA_FROM_EDGE)
            self.cv.box("Metal2", xc - M2_W / 2, w - VIA_FROM_EDGE - 0.1, xc + M2_W / 2, w + DRAIN_BUS[0])
        for strip in self.terms["S"] + self.terms["DS"]:
            self.cv.via("Metal1", "Metal2", strip.center().x, w / 2)
        if self.terms["DS"]:   # the source bus runs on over the dummies' strips
            xs = [b.center().x for b in self.terms["DS"]]
            self.cv.box("Metal2", min(xs) - M2_W / 2, w / 2 - M2_W / 2, max(xs) + M2_W / 2, w / 2 + M2_W / 2)
        return {"da": self.cv.box("Metal2", x0, -DRAIN_BUS[1], x1, -DRAIN_BUS[0]),
                "db": self.cv.box("Metal2", x0, w + DRAIN_BUS[0], x1, w + DRAIN_BUS[1]),
                "s": self.cv.box("Metal2", x0, w / 2 - M2_W / 2, x1, w / 2 + M2_W / 2)}

    def ring(self):
        """The guard ring CLEAR beyond everything drawn so far; dummies' bars reach it."""
        inner = self.cv.top.dbbox()
        outer = inner.enlarged(CLEAR + cvs.RING_W, CLEAR + cvs.RING_W)
        outer = pya.DBox(snap(outer.left), snap(outer.bottom), snap(outer.right), snap(outer.top))
        for bar in self.dummy_boxes:   # a dummy's bar runs out to the ring's near side
            if bar.center().x < inner.center().x:
                self.cv.box("Metal1", outer.left + cvs.RING_W / 2, bar.bottom, bar.left, bar.top)
            else:
                self.cv.box("Metal1", bar.right, bar.bottom, outer.right - cvs.RING_W / 2, bar.top)
        gap = None
        if self.fault == "ring_open":
            yc = outer.center().y
            gap = pya.DBox(outer.right - 1.0, yc - 0.5, outer.right + 1.0, yc + 0.5)
        ptype = self.kind == "nmos"
        cvs.tap_ring(self.cv, outer, ptype=ptype, gap=gap)
        if not ptype:
            e = outer.enlarged(NW_ENC, NW_ENC)
            self.cv.box("NWell", e.left, e.bottom, e.right, e.top)
        label = pya.DBox(outer.left + 1.0, outer.bottom, outer.left + 1.0 + PIN_LEN,
                         outer.bottom + cvs.RING_W)
        self.cv.pin("b", "Metal1", label)
        return outer

    def draw(self):
        """The tile in its cell: returns its ports' boxes (b: the ring's outer box)."""
        self.draw_islands()
        ports = self.route()
        ports["b"] = self.ring()
        return ports

    def build(self, out):
        self.draw()
        return self.cv.finish(out)


def main():
    tile, fault, out = cvs.read_description(SCRIPT)
    if tile.get("kind") != "pair":
        cvs.fail(SCRIPT, f"description kind {tile.get('kind')!r} is not a pair tile")
    if fault not in FAULTS:
        cvs.fail(SCRIPT, f"unknown fault {fault!r}; known faults: {', '.join(FAULTS)}")
    if not out:
        cvs.fail(SCRIPT, "no output path (pass -rd out=PATH.gds)")
    gap = globals().get("island_gap")
    layout = PairLayout(tile, fault, float(gap) if gap else None)
    bbox = layout.build(out)
    print(f"{tile['name']}: {bbox.width():.2f} x {bbox.height():.2f} um, {len(layout.row())} gates, "
          f"fault={fault}, wrote {out}")


if __name__ == "__main__":   # KLayout runs a -r script as __main__; the op-amp's generator imports it
    main()
