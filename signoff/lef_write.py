"""The LEF view of a cell, written from its GDS and the spec's pins.

    $PYTHON_EXE signoff/lef_write.py CELL.gds LAYERS.lyp PINS.json OUT.lef

PINS.json is what `python -m udamp.views.lef pins` writes from the spec: the cell's name and each
port's direction and use, in the order of the ports. Nothing is guessed: a port without them is
refused. The LEF (5.8) holds one MACRO, CLASS BLOCK:
- ORIGIN is minus the boundary's lower left and the shapes keep the GDS's coordinates, so the
  placed macro (LEF coordinates plus ORIGIN, as the LEF reference and KLayout's LEF reader take
  it) has the boundary's lower left at 0 0; Magic's lef write does the same. FOREIGN names the
  GDS cell, whose coordinates are the LEF's. SIZE is the boundary's (prBoundary.drawing) width
  and height.
- SYMMETRY X Y: the block may be mirrored, which keeps every gate's direction; no R90, which
  would turn the gates.
- One PIN per port: DIRECTION and USE from the spec, and one RECT per piece of each merged pin
  shape (the metal's pin purpose, in the top cell) that one of the port's labels (on the metal's
  pin or text purpose) sits on. A port without such a label is refused (exit 2): a LEF without
  that PIN is what Magic's `lef write` gives for such a port, with no message.
- OBS: on a metal the cell draws and no pin uses, one RECT, the bounding box of that metal's
  shapes, so a router keeps off the block's own wiring levels; on a metal that carries pins, its
  drawn shapes minus the pin shapes, merged, one RECT each (a box over the whole layer would
  cover the pins). The file stays a few kB.
Output is fixed: no date, layers in the stack's order, rectangles sorted, coordinates in um with
three decimals (1000 database units per um, as the kit's technology LEF). Exit 0 written, 2 on
missing or unusable input (message on stderr).
"""

import json
import os
import sys

import klayout.db as kdb

# the read-back helpers beside this script: the layout read, and the kit's layer names
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402
from gds_facts import BOUNDARY, METAL, layer_names  # noqa: E402

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"analog": "ANALOG", "signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
LABEL_PURPOSES = ("pin", "text")   # a label on drawing or label purpose names no pin
DBU_UM = 0.001


def fail(msg):
    gds_io.fail("lef_write", msg)


def read_pins(path):
    """(cell, [(port, DIRECTION, USE)]) from the pins JSON, refusing any unknown direction or use."""
    try:
        with open(path) as f:
            d = json.load(f)
        cell, pins = d["cell"], d["pins"]
        out = [(p["name"], DIRECTIONS[p["direction"]], USES[p["use"]]) for p in pins]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        fail(f"pins {path}: not a pins file from `python -m udamp.views.lef pins` ({exc!r})")
    if not out:
        fail(f"pins {path}: no port")
    return cell, out


def metal_layers(ly, names):
    """{metal: {purpose: layer index}} for the metals in the GDS, in the stack's order."""
    metals = {}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        name, purpose = names.get((info.layer, info.datatype), (None, None))
        if METAL.fullmatch(name or ""):
            metals.setdefault(name, {})[purpose] = index
    return dict(sorted(metals.items(), key=lambda kv: (kv[0].startswith("Top"), kv[0])))


def um(d):
    sign = "-" if d < 0 else ""
    return f"{sign}{abs(d) // 1000}.{abs(d) % 1000:03d}"


def rects(region):
    """Rectangles of a merged region, sorted; a piece that is not a rectangle is refused."""
    pieces = region.decompose_trapezoids_to_region()
    boxes = []
    for piece in pieces.each():
        if not piece.is_box():
            fail(f"a shape near {piece.bbox()} (dbu) is not rectilinear: LEF RECTs cannot hold it")
        boxes.append(piece.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def boundary_box(ly, cell, names):
    by_name = {v: k for k, v in names.items()}
    index = ly.find_layer(*by_name[BOUNDARY])
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        fail(f"cell {cell.name} has no boundary ({'.'.join(BOUNDARY)})")
    return region.bbox()


def port_shapes(cell, metals, port):
    """{metal: merged pin region} of the pin shapes the port's labels sit on (top cell only)."""
    found = {}
    for metal, idx in metals.items():
        if "pin" not in idx:
            continue
        pins = kdb.Region(cell.shapes(idx["pin"])).merged()
        points = [kdb.Point(s.text.trans.disp) for p in LABEL_PURPOSES if p in idx
                  for s in cell.shapes(idx[p]).each() if s.is_text() and s.text.string.lower() == port.lower()]
        hit = kdb.Region([poly for poly in pins.each() if any(poly.inside(pt) for pt in points)])
        if not hit.is_empty():
            found[metal] = hit
    return found


def obstructions(cell, metals, shapes):
    """{metal: rectangles}: the bounding box of a metal without PINs, else the metal less its PINs'
    shapes (only those: a pin shape no port label names is obstruction like any other metal)."""
    pinned = {}
    for found in shapes.values():
        for metal, region in found.items():
            pinned[metal] = pinned.get(metal, kdb.Region()) + region
    obs = {}
    for metal, idx in metals.items():
        drawn = kdb.Region()
        for purpose in ("drawing", "pin"):
            if purpose in idx:
                drawn += kdb.Region(cell.begin_shapes_rec(idx[purpose]))
        if drawn.is_empty():
            continue
        if metal in pinned:
            rest = (drawn - pinned[metal]).merged()
            if not rest.is_empty():
                obs[metal] = rects(rest)
        else:
            b = drawn.bbox()
            obs[metal] = [(b.left, b.bottom, b.right, b.top)]
    return obs


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(um(v) for v in b)} ;" for b in boxes]


def lef_text(cell, box, pins, shapes, obs):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS BLOCK ;", f"  FOREIGN {cell} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for port, direction, use in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in shapes[port].items():
            lines += [f"      LAYER {metal} ;", *rect_lines(rects(region), "        ")]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, boxes in obs.items():
        lines += [f"    LAYER {metal} ;", *rect_lines(boxes, "      ")]
    lines += ["  END", f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        fail("usage: lef_write.py CELL.gds LAYERS.lyp PINS.json OUT.lef")
    gds, lyp, pins_json, out = argv
    cell_name, pins = read_pins(pins_json)
    names = layer_names(lyp)
    ly = gds_io.read_layout("lef_write", gds)
    if abs(ly.dbu - DBU_UM) > 1e-12:
        fail(f"{gds}: database unit {ly.dbu} um; the kit's LEF counts 1000 per um")
    cell = ly.cell(cell_name)
    if cell is None:
        fail(f"{gds} holds no cell {cell_name}")
    metals = metal_layers(ly, names)
    shapes = {port: port_shapes(cell, metals, port) for port, _, _ in pins}
    unpinned = [port for port, found in shapes.items() if not found]
    if unpinned:
        fail(f"port(s) {', '.join(unpinned)} of {cell_name}: no label on a pin shape of its metal "
             f"(text on the metal's pin or text purpose over its pin purpose); refusing to write a LEF "
             f"without their PIN, which is what Magic's lef write gives silently")
    text = lef_text(cell_name, boundary_box(ly, cell, names), pins, shapes, obstructions(cell, metals, shapes))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = f"{out}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    print(f"lef_write: {cell_name}, {len(pins)} pins -> {out} ({len(text)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
