"""A PNG of a cell's layout in the kit's layer colours, and the cell's size read from its
prBoundary, for the datasheet (udamp.sheet.pictures runs it).

    $PYTHON_EXE signoff/layout_png.py CELL.gds LAYERS.lyp CELL OUT.png SIZE.json

The size is that of the cell's own prBoundary (189/0, prBoundary.drawing in the kit's sg13g2.lyp):
one rectangle drawn in the cell itself, not a sub-cell's boundary and not the extent of all shapes
(a guard ring or a pin may reach past it). The file must hold one top cell, the one named. The PNG
frames that boundary; it is rendered headless by klayout.lay.LayoutView, which writes nothing in
HOME (`klayout -zz` would create ~/.klayout). Exit 0 PNG and size written, 2 missing or unusable
input (message on stderr).
"""

import os
import sys

import klayout.db as kdb
import klayout.lay as klay

# the shared read-back helpers beside this script, however it is loaded (run, or imported by a test)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402

PR_BOUNDARY = (189, 0)
# The longer side of the picture in pixels, drawn at 2x oversampling. Measured on udamp_ota
# (144 x 39 um): 900 x 265 px, 94 kB; 1x gave 43 kB with ragged thin lines, 3x 131 kB.
LONG_SIDE_PX = 900
OVERSAMPLING = 2
# white space around the boundary, as a fraction of its longer side
MARGIN = 0.015
# Texts off: at this scale the PCells' annotations ("nmos", "rppd") cover the devices, and the
# pins are named in the symbol's picture. The grid is no part of the cell.
VIEW_CONFIG = {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "false"}


def fail(msg):
    gds_io.fail("layout_png", msg)


def the_cell(ly, name):
    """The named cell, which must be the file's only top cell."""
    tops = sorted(c.name for c in ly.top_cells())
    cell = ly.cell(name)
    if cell is None:
        fail(f"no cell named {name} (top cell(s): {', '.join(tops) or 'none'})")
    if len(tops) != 1:
        fail(f"{len(tops)} top cells ({', '.join(tops)}): a hand-over layout has one, {name}")
    if tops != [name]:
        fail(f"{name} is not the top cell ({tops[0]} is)")
    return cell


def boundary_box(ly, cell):
    """The cell's own prBoundary as one rectangle in um."""
    index = ly.find_layer(*PR_BOUNDARY)
    shapes = kdb.Region() if index is None else kdb.Region(cell.shapes(index)).merged()
    if shapes.is_empty():
        fail(f"no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}) shape in cell {cell.name}")
    polygons = list(shapes.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        fail(f"prBoundary of {cell.name} is {len(polygons)} piece(s), not one rectangle")
    return polygons[0].bbox().to_dtype(ly.dbu)


def render(gds, lyp, frame, png):
    """frame (um) of the layout at LONG_SIDE_PX, written to png (no text chunks: nothing but pixels)."""
    view = klay.LayoutView()
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    scale = LONG_SIDE_PX / max(frame.width(), frame.height())
    width, height = round(frame.width() * scale), round(frame.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, frame)
    tmp = f"{png}.{os.getpid()}.tmp"
    with open(tmp, "wb") as f:
        f.write(pixels.to_png_data())
    os.replace(tmp, png)
    return width, height


def main(argv):
    if len(argv) != 5:
        fail("usage: layout_png.py CELL.gds LAYERS.lyp CELL OUT.png SIZE.json")
    gds, lyp, name, png, out = argv
    if not os.path.isfile(lyp):
        fail(f"no layer properties file {lyp}")
    ly = gds_io.read_layout("layout_png", gds)
    box = boundary_box(ly, the_cell(ly, name))
    margin = MARGIN * max(box.width(), box.height())
    px = render(gds, lyp, box.enlarged(margin, margin), os.path.abspath(png))
    size = {"gds": os.path.abspath(gds), "cell": name, "png": os.path.abspath(png), "png_px": list(px),
            "boundary_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
            "width_um": round(box.width(), 4), "height_um": round(box.height(), 4)}
    gds_io.write_json(size, out)
    print(f"layout_png: {name} {size['width_um']:g} x {size['height_um']:g} um -> {png} ({px[0]} x {px[1]} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
