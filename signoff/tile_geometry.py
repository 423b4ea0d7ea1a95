"""Geometric facts of a matched tile, measured from its GDS alone (never from its description),
for udamp.tile.geometry to judge against the request.

    $PYTHON_EXE signoff/tile_geometry.py TILE.gds TOPCELL FACTS.json

Pair tile (any gate): every channel (GatPoly AND Activ, the guard ring excluded) sorted by x,
with its centre, width (along y), length (along x), the net its gate poly connects to, and
whether it lies inside the guard ring's hole; the ring: closed Activ, closed Metal1 over it,
bounding box. Cap tile (any MIM): every MIM unit with its centre, size and the nets of its top
plate (MIM-Vmim-TopMetal1) and its Metal5 bottom plate. Nets are named by KLayout's own
connectivity, from the texts on each metal's datatype 25, as the kit's LVS names them.
Exit 0 facts written, 2 missing GDS or top cell (message on stderr).
"""

import os
import sys

import klayout.db as kdb

# the shared read-back helpers beside this script, however it is loaded (run, or imported by a test)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402

# Layer numbers from the kit's sg13g2.lyp (KIT-NOTES); the same as layout/canvas.py, kept apart so
# the check shares no code with the generator it checks.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0), "Vmim": (129, 0),
    "TopMetal1": (126, 0),
}
TEXT_DATATYPE = 25   # the only net names the kit's LVS reads (KIT-NOTES)
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
METAL_CHAIN = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5", "TopVia1", "TopMetal1")


def fail(msg):
    gds_io.fail("tile_geometry", msg)


def load(gds, top_name):
    ly = gds_io.read_layout("tile_geometry", gds)
    if not ly.has_cell(top_name):
        names = sorted(c.name for c in ly.top_cells())
        fail(f"no top cell {top_name!r} in {gds} (top cells: {', '.join(names) or 'none'})")
    return ly, ly.cell(top_name)


class Tile:
    """The top cell's layers as merged regions and its nets, extracted once."""

    def __init__(self, ly, top):
        self.ly, self.top, self.dbu = ly, top, ly.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
        self.r = {name: self.l2n.make_polygon_layer(self._index(num, dt), name)
                  for name, (num, dt) in LAYERS.items()}
        self.ring_activ = self._ring()
        self._connect()
        self.l2n.extract_netlist()

    def _index(self, num, dt):
        return self.ly.layer(num, dt)

    def merged(self, name):
        return self.r[name].merged()

    def _ring(self):
        """The guard ring: the largest Activ polygon with a hole; when none has one (an open
        ring), the largest Activ polygon that no gate crosses."""
        activ = self.merged("Activ")
        holed = [p for p in activ.each() if p.holes() > 0]
        gateless = list(activ.not_interacting(self.r["GatPoly"]).each())
        candidates = holed or gateless
        if not candidates:
            return kdb.Region()
        return kdb.Region(max(candidates, key=lambda p: p.bbox().area()))

    def _connect(self):
        """GatPoly-Cont, source/drain Activ-Cont, the metal stack, MIM-Vmim-TopMetal1, and the
        texts of datatype 25 on each metal, as the kit's LVS connects them."""
        l2n, r = self.l2n, self.r
        sd = self._register(r["Activ"] - r["GatPoly"], "sd")
        mim_via = self._register((r["Vmim"] + r["TopVia1"]) & r["MIM"], "mim_via")
        topvia1 = self._register(r["TopVia1"] - r["MIM"], "topvia1_n_cap")
        chain = [r[name] if name != "TopVia1" else topvia1 for name in METAL_CHAIN]
        # each layer joined to itself too: probe_net finds nothing on a layer declared only
        # through its neighbours
        for layer in [*chain, r["GatPoly"], sd, r["MIM"], mim_via]:
            l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        l2n.connect(r["GatPoly"], r["Cont"])
        l2n.connect(sd, r["Cont"])
        l2n.connect(r["MIM"], mim_via)
        l2n.connect(mim_via, r["TopMetal1"])
        for name in LABELLED:
            num, _ = LAYERS[name]
            text = l2n.make_text_layer(self._index(num, TEXT_DATATYPE), f"{name}.text")
            l2n.connect(r[name], text)

    def _register(self, region, name):
        self.l2n.register(region, name)
        return region

    def net_at(self, layer, point):
        """The name of the net of `layer` at `point` (a DPoint in um), None when unlabelled."""
        net = self.l2n.probe_net(self.r[layer], point)
        return (net.name or None) if net is not None else None

    def um(self, value):
        return round(value * self.dbu, 4)

    def box_um(self, box):
        return [self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top)]

    def centre(self, box):
        return kdb.DPoint((box.left + box.right) / 2 * self.dbu, (box.bottom + box.top) / 2 * self.dbu)


def hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def ring_facts(t):
    """Activ ring with a hole; Metal1 over it closed too: the Metal1 on the ring's own footprint
    keeps a hole only if no cut crosses it. Returns (facts, the area the ring encloses)."""
    if t.ring_activ.is_empty():
        return None, kdb.Region()
    ring = next(iter(t.ring_activ.each()))
    activ_closed = ring.holes() > 0
    metal1_on_ring = (t.ring_activ & t.r["Metal1"]).merged()
    metal1_closed = any(p.holes() > 0 for p in metal1_on_ring.each())
    enclosed = (hull(ring) - t.ring_activ) if activ_closed else kdb.Region()
    return {"activ_closed": activ_closed, "metal1_closed": metal1_closed,
            "closed": activ_closed and metal1_closed, "bbox_um": t.box_um(ring.bbox())}, enclosed


def pair_facts(t):
    ring, enclosed = ring_facts(t)
    channels_region = (t.r["GatPoly"] & (t.r["Activ"] - t.ring_activ)).merged()
    channels = []
    for poly in channels_region.each():
        box = poly.bbox()
        c = t.centre(box)
        inside = not enclosed.is_empty() and (kdb.Region(poly) - enclosed).is_empty()
        channels.append({"x_um": round(c.x, 4), "y_um": round(c.y, 4), "w_um": t.um(box.height()),
                         "l_um": t.um(box.width()), "gate_net": t.net_at("GatPoly", c),
                         "inside_ring": inside})
    channels.sort(key=lambda ch: (ch["x_um"], ch["y_um"]))
    if ring is not None:
        ring["all_inside"] = bool(channels) and all(ch["inside_ring"] for ch in channels)
    return channels, ring


def cap_units(t):
    units = []
    for poly in t.merged("MIM").each():
        box = poly.bbox()
        c = t.centre(box)
        units.append({"x_um": round(c.x, 4), "y_um": round(c.y, 4), "w_um": t.um(box.width()),
                      "h_um": t.um(box.height()), "top_net": t.net_at("MIM", c),
                      "bottom_net": t.net_at("Metal5", c)})
    units.sort(key=lambda u: (u["y_um"], u["x_um"]))
    return units


def measure(gds, top_name):
    ly, top = load(gds, top_name)
    t = Tile(ly, top)
    channels, ring = pair_facts(t)
    units = cap_units(t)
    kind = {(True, False): "pair", (False, True): "cap", (True, True): "mixed",
            (False, False): "empty"}[(bool(channels), bool(units))]
    box = top.dbbox()   # the cell's extent, read back to hold the size the generator reports
    return {"gds": os.path.abspath(gds), "top": top_name, "dbu_um": ly.dbu, "kind": kind,
            "bbox_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
            "channels": channels, "ring": ring, "units": units}


def main(argv):
    if len(argv) != 3:
        fail("usage: tile_geometry.py TILE.gds TOPCELL FACTS.json")
    gds, top_name, out = argv
    facts = measure(gds, top_name)
    gds_io.write_json(facts, out)
    print(f"tile_geometry: {facts['kind']}: {len(facts['channels'])} channels, "
          f"{len(facts['units'])} MIM units -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
