"""Geometric facts of a whole cell (the op-amp), measured from its GDS alone, for
udamp.layout_geometry to judge: which gates form the input pair's row, in what order, inside
which guard ring, and the PMOS mirror's gates.

    $PYTHON_EXE signoff/cell_geometry.py CELL.gds TOPCELL FACTS.json

channels: every channel (GatPoly AND Activ, tap rings excluded), sorted by x then y, with its
centre, width (along y), length (along x), nmos or pmos (pmos when pSD covers it), the net its
gate poly is on, and the nets of the diffusion just left and right of it (gates run along y, as
the kit's PCells and the tile generator draw them).
rings: every closed tap ring, one per hole of an Activ polygon (two rings drawn touching merge
into one polygon with two holes): ptap when pSD covers most of it, else ntap; its bounding box
and its hole's; whether the Metal1 over it closes around the same hole; the channels inside.
Nets come from signoff/tile_geometry.py's connectivity (KLayout's, named from the texts on each
metal's datatype 25, as the kit's LVS names them). An unlabelled net is "$<cluster id>", so two
channels on one net compare equal; a gate whose net is unlabelled and reaches no diffusion (no
device drives it) floats: null.
Exit 0 facts written, 2 missing GDS or top cell (message on stderr).
"""

import os
import sys

import klayout.db as kdb

# the neighbouring read-back scripts, however this one is loaded (run, or imported by a test)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402
import tile_geometry  # noqa: E402

PSD = (14, 0)        # pSD, from the kit's sg13g2.lyp (KIT-NOTES)
PROBE_UM = 0.01      # how far beside a gate edge its diffusion is probed: inside any strip


class Cell(tile_geometry.Tile):
    """The cell's layers and nets, connected as the tile check connects them; flattened first so
    that every net is one of the top circuit (a net's id then names it wherever its shapes sit),
    with the source/drain layer kept to probe."""

    def __init__(self, ly, top):
        self.registered = {}
        top.flatten(-1, True)
        super().__init__(ly, top)
        self.psd = kdb.Region(top.begin_shapes_rec(ly.layer(*PSD))).merged()

    def _register(self, region, name):
        self.registered[name] = region
        return super()._register(region, name)

    def net_id(self, region, point):
        """The net of `region` at `point` (um): its label, "$<cluster id>" when unlabelled, None
        when nothing of the region is there."""
        net = self.l2n.probe_net(region, point)
        if net is None:
            return None
        return net.name or f"${net.cluster_id}"

    def gate_net(self, point):
        net = self.l2n.probe_net(self.r["GatPoly"], point)
        if net is None:
            return None
        if net.name:
            return net.name
        driven = not self.l2n.shapes_of_net(net, self.registered["sd"], True).is_empty()
        return f"${net.cluster_id}" if driven else None

    def covered(self, region, by):
        return (region - by).is_empty()


def holes(polygon):
    """Each hole of a polygon as a region of its own."""
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]


def tap_rings(c):
    """(Activ polygon, hole region) for every hole of every Activ polygon."""
    return [(p, hole) for p in c.merged("Activ").each() if p.holes() for hole in holes(p)]


def channel_facts(c, ring_activ):
    """[(facts, region)] of every channel, sorted by x then y."""
    channels = []
    sd = c.registered["sd"]
    for poly in (c.r["GatPoly"] & (c.r["Activ"] - ring_activ)).merged().each():
        box = poly.bbox()
        centre = c.centre(box)
        left = kdb.DPoint(box.left * c.dbu - PROBE_UM, centre.y)
        right = kdb.DPoint(box.right * c.dbu + PROBE_UM, centre.y)
        region = kdb.Region(poly)
        channels.append(({"x_um": round(centre.x, 4), "y_um": round(centre.y, 4),
                          "w_um": c.um(box.height()), "l_um": c.um(box.width()),
                          "type": "pmos" if c.covered(region, c.psd) else "nmos",
                          "gate_net": c.gate_net(centre), "left_net": c.net_id(sd, left),
                          "right_net": c.net_id(sd, right)}, region))
    return sorted(channels, key=lambda ch: (ch[0]["x_um"], ch[0]["y_um"]))


def ring_facts(c, polygon, hole, regions):
    ring = kdb.Region(polygon)
    metal1 = (ring & c.r["Metal1"]).merged()
    metal1_closed = any(c.covered(hole, m1_hole) for p in metal1.each() for m1_hole in holes(p))
    ptap = (ring & c.psd).area() * 2 > ring.area()
    return {"type": "ptap" if ptap else "ntap", "bbox_um": c.box_um(polygon.bbox()),
            "hole_bbox_um": c.box_um(hole.bbox()), "metal1_closed": metal1_closed,
            "channels": [i for i, region in enumerate(regions) if c.covered(region, hole)]}


def load(gds, top_name):
    ly = gds_io.read_layout("cell_geometry", gds)
    if not ly.has_cell(top_name):
        names = ", ".join(sorted(c.name for c in ly.top_cells())) or "none"
        gds_io.fail("cell_geometry", f"no top cell {top_name!r} in {gds} (top cells: {names})")
    return ly, ly.cell(top_name)


def measure(gds, top_name):
    ly, top = load(gds, top_name)
    c = Cell(ly, top)
    found = tap_rings(c)
    ring_activ = kdb.Region([p for p, _ in found]) if found else kdb.Region()
    channels = channel_facts(c, ring_activ)
    regions = [region for _, region in channels]
    rings = sorted((ring_facts(c, p, hole, regions) for p, hole in found),
                   key=lambda r: (r["hole_bbox_um"], r["type"]))
    box = top.dbbox()
    return {"gds": os.path.abspath(gds), "top": top_name, "dbu_um": ly.dbu,
            "bbox_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
            "channels": [ch for ch, _ in channels], "rings": rings}


def main(argv):
    if len(argv) != 3:
        gds_io.fail("cell_geometry", "usage: cell_geometry.py CELL.gds TOPCELL FACTS.json")
    gds, top_name, out = argv
    facts = measure(gds, top_name)
    gds_io.write_json(facts, out)
    kinds = [ch["type"] for ch in facts["channels"]]
    print(f"cell_geometry: {kinds.count('nmos')} NMOS and {kinds.count('pmos')} PMOS channels, "
          f"{len(facts['rings'])} closed tap rings -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
