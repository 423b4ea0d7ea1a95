"""Facts of a cell's GDS, read back from the file alone, for udamp.layout_flow to judge against the
spec (the cell's name and ports).

    $PYTHON_EXE signoff/gds_facts.py CELL.gds LAYERS.lyp FACTS.json

For every top cell: its name, its extent, the shapes on the boundary layer (prBoundary.drawing)
and their merged area, the pin shapes (purpose pin) of every metal as boxes, and every text on a
metal layer in the cell's hierarchy with its position and the purpose it sits on. Layer names come
from the kit's layer properties file (sg13g2.lyp), not from the generator, so the check shares no
code with what it checks. Exit 0 facts written, 2 missing or unreadable input (message on stderr).
"""

import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as kdb

# the shared read-back helpers beside this script, however it is loaded (run, or imported by a test)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402

METAL = re.compile(r"(Top)?Metal\d+")
BOUNDARY = ("prBoundary", "drawing")


def fail(msg):
    gds_io.fail("gds_facts", msg)


def layer_names(lyp):
    """(layer, datatype) -> (name, purpose), e.g. (50, 2) -> ('Metal4', 'pin'), from the .lyp."""
    try:
        root = ET.parse(lyp).getroot()
    except (OSError, ET.ParseError) as exc:
        fail(f"cannot read layer properties {lyp}: {exc}")
    names = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name") or "", props.findtext("source") or ""
        m = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if m and "." in name:
            names[(int(m.group(1)), int(m.group(2)))] = tuple(name.rsplit(".", 1))
    if BOUNDARY not in names.values():
        fail(f"{lyp} names no {'.'.join(BOUNDARY)} layer: not the kit's layer properties")
    return names


def um_box(box, dbu):
    return [round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)]


def region(ly, cell, index):
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def pin_boxes(ly, cell, index):
    """A metal's pin shapes merged and cut into trapezoids; the drawn pins are rectangles, so each
    piece is its own box (a slanted edge would be kept as its piece's bounding box)."""
    pieces = region(ly, cell, index).decompose_trapezoids_to_region()
    return sorted(um_box(p.bbox(), ly.dbu) for p in pieces.each())


def texts(ly, cell, names):
    """Every text on a metal layer, whatever its purpose (the PCells' own annotations on TEXT and
    Heat* layers are left out)."""
    out = []
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        name, purpose = names.get((info.layer, info.datatype), (None, None))
        if not METAL.fullmatch(name or ""):
            continue
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                pos = it.trans() * kdb.Point(shape.text.trans.disp)
                out.append({"text": shape.text.string, "source": f"{info.layer}/{info.datatype}",
                            "layer": name, "purpose": purpose,
                            "x_um": round(pos.x * ly.dbu, 4), "y_um": round(pos.y * ly.dbu, 4)})
            it.next()
    return sorted(out, key=lambda t: (t["text"], t["source"], t["x_um"], t["y_um"]))


def cell_facts(ly, cell, names):
    by_name = {v: k for k, v in names.items()}
    boundary = kdb.Region()
    pins = {}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        name, purpose = names.get((info.layer, info.datatype), (None, None))
        if (name, purpose) == BOUNDARY:
            boundary = region(ly, cell, index)
        elif purpose == "pin" and METAL.fullmatch(name or ""):
            boxes = pin_boxes(ly, cell, index)
            if boxes:
                pins[name] = boxes
    box = cell.dbbox()
    return {"name": cell.name,
            "bbox_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
            "boundary_layer": "{}/{}".format(*by_name[BOUNDARY]),
            "boundary_um": sorted(um_box(p.bbox(), ly.dbu) for p in boundary.each()),
            "boundary_area_um2": round(boundary.area() * ly.dbu ** 2, 4),
            "pins": pins, "labels": texts(ly, cell, names)}


def main(argv):
    if len(argv) != 3:
        fail("usage: gds_facts.py CELL.gds LAYERS.lyp FACTS.json")
    gds, lyp, out = argv
    names = layer_names(lyp)
    ly = gds_io.read_layout("gds_facts", gds)
    tops = [cell_facts(ly, c, names) for c in sorted(ly.top_cells(), key=lambda c: c.name)]
    gds_io.write_json({"gds": os.path.abspath(gds), "dbu_um": ly.dbu, "top_cells": tops}, out)
    print(f"gds_facts: top cell(s) {', '.join(t['name'] for t in tops) or 'none'} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
