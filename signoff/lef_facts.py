"""Facts of a LEF, read back for udamp.views.lef to hold against the GDS it was written from.

    $PYTHON_EXE signoff/lef_facts.py CELL.lef LAYERS.lyp FACTS.json

Geometry comes from KLayout's own LEF reader, with a layer map made from the kit's layer
properties (sg13g2.lyp): a metal's LEF pin shapes onto its pin purpose, its obstructions onto its
drawing purpose, the macro's outline onto prBoundary.drawing. Each pin shape carries its PIN's
name as a property. KLayout draws the outline at minus ORIGIN with SIZE and leaves the shapes in
the LEF's coordinates, so ORIGIN and SIZE are read off the outline. DIRECTION and USE are not
geometry: they come from the text, read line by line; inside a PIN only the statements this
reader knows are taken (DIRECTION, USE, SHAPE, PORT, LAYER, RECT and their END), any other line
is refused, as is a file that ends inside a MACRO, PIN or OBS. A PIN named twice keeps both
entries, each with the shapes KLayout gives that name (the reader cannot tell them apart).

Facts: {"lef", "dbu_um", "macros": [{"name", "size_um", "origin_um", "pins": [{"name",
"direction", "use", "layers", "rects_um": {metal: [[x0, y0, x1, y1], ...]}}], "obs_um": {metal:
[...]}}]}, rectangles sorted, in the LEF's coordinates (um). Exit 0 facts written, 2 on a missing,
empty or unreadable LEF or a line refused (message on stderr).
"""

import os
import re
import sys
import tempfile

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_io  # noqa: E402
from gds_facts import BOUNDARY, METAL, layer_names  # noqa: E402

NUM = r"-?\d+(?:\.\d*)?"
# the statements a PIN may hold here, by where they stand
PIN_LINES = {
    "pin": {"DIRECTION": re.compile(r"DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)( TRISTATE)? ;"),
            "USE": re.compile(r"USE (SIGNAL|ANALOG|POWER|GROUND|CLOCK) ;"),
            "SHAPE": re.compile(r"SHAPE (ABUTMENT|RING|FEEDTHRU) ;"),
            "PORT": re.compile(r"PORT")},
    "port": {"LAYER": re.compile(r"LAYER (\S+) ;"),
             "RECT": re.compile(rf"RECT {NUM} {NUM} {NUM} {NUM} ;")},
}
PIN_PROPERTY = 1   # the property id KLayout puts each pin shape's PIN name under


def fail(msg):
    gds_io.fail("lef_facts", msg)


class TextReader:
    """The LEF's MACROs and PINs from the text: names, DIRECTION, USE, the LAYERs a PIN names."""

    def __init__(self, path):
        self.path, self.macros, self.state = path, [], "top"
        self.macro = self.pin = None

    def refuse(self, n, line, why):
        fail(f"{self.path} line {n}: {why}: {line!r}")

    def read(self, text):
        for n, raw in enumerate(text.splitlines(), 1):
            line = " ".join(raw.split("#", 1)[0].split())
            if line:
                getattr(self, f"in_{self.state}")(n, line)
        if self.state != "top":
            where = {"macro": f"MACRO {self.macro and self.macro['name']}", "obs": "OBS",
                     "pin": f"PIN {self.pin and self.pin['name']}", "port": "a PORT"}[self.state]
            fail(f"{self.path} ends inside {where}: cut short?")
        if not self.macros:
            fail(f"{self.path}: no MACRO (empty or not a LEF)")
        return self.macros

    def in_top(self, n, line):
        m = re.fullmatch(r"MACRO (\S+)", line)
        if m:
            self.macro = {"name": m.group(1), "pins": []}
            self.macros.append(self.macro)
            self.state = "macro"

    def in_macro(self, n, line):
        words = line.split()
        if words[0] == "PIN" and len(words) == 2:
            self.pin = {"name": words[1], "direction": None, "use": None, "layers": []}
            self.macro["pins"].append(self.pin)
            self.state = "pin"
        elif words == ["OBS"]:
            self.state = "obs"
        elif words == ["END", self.macro["name"]]:
            self.state = "top"
        elif words[0] in ("END", "MACRO"):
            self.refuse(n, line, f"inside MACRO {self.macro['name']}")

    def in_obs(self, n, line):
        if line == "END":
            self.state = "macro"

    def known(self, n, line, where, context):
        """The statement's key and match among those PIN_LINES[where] knows; any other is refused."""
        key = line.split()[0]
        m = PIN_LINES[where].get(key) and PIN_LINES[where][key].fullmatch(line)
        if not m:
            self.refuse(n, line, f"not a statement this reader knows {context} {self.pin['name']}")
        return key, m

    def in_pin(self, n, line):
        if line == f"END {self.pin['name']}":
            self.state = "macro"
            return
        key, m = self.known(n, line, "pin", "inside PIN")
        if key in ("DIRECTION", "USE"):
            if self.pin[key.lower()] is not None:
                self.refuse(n, line, f"{key} twice in PIN {self.pin['name']}")
            self.pin[key.lower()] = m.group(1)
        elif key == "PORT":
            self.state = "port"

    def in_port(self, n, line):
        if line == "END":
            self.state = "pin"
            return
        key, m = self.known(n, line, "port", "in a PORT of PIN")
        if key == "LAYER" and m.group(1) not in self.pin["layers"]:
            self.pin["layers"].append(m.group(1))


def layer_map(names):
    """The map file's text and {(layer, datatype): (metal, 'pin'|'obs')} for reading shapes back."""
    by_name = {v: k for k, v in names.items()}
    lines, back = [], {}
    for (layer, datatype), (name, purpose) in sorted(names.items()):
        if METAL.fullmatch(name) and purpose in ("pin", "drawing") and (name, "pin") in by_name:
            kind = "LEFPIN" if purpose == "pin" else "LEFOBS"
            lines.append(f"{name} {kind} {layer} {datatype}")
            back[(layer, datatype)] = (name, "pin" if purpose == "pin" else "obs")
    lines.append("DIEAREA ALL {} {}".format(*by_name[BOUNDARY]))
    return "\n".join(lines) + "\n", back


def read_layout(lef, names):
    text, back = layer_map(names)
    with tempfile.TemporaryDirectory() as tmp:
        map_file = os.path.join(tmp, "lef.map")
        with open(map_file, "w") as f:
            f.write(text)
        opts = kdb.LoadLayoutOptions()
        cfg = opts.lefdef_config
        cfg.map_file = map_file
        cfg.produce_cell_outlines = True
        cfg.pin_property_name = PIN_PROPERTY
        opts.lefdef_config = cfg
        ly = kdb.Layout()
        try:
            ly.read(lef, opts)
        except RuntimeError as exc:
            fail(f"KLayout cannot read {lef}: {exc}")
    return ly, back


def um_box(box, dbu):
    return [round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)]


def macro_facts(ly, cell, back, names, text_macro):
    by_name = {v: k for k, v in names.items()}
    boundary = ly.find_layer(*by_name[BOUNDARY])
    region = kdb.Region() if boundary is None else kdb.Region(cell.shapes(boundary))
    outline = None if region.is_empty() else um_box(region.bbox(), ly.dbu)
    pins, obs = {}, {}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        metal, kind = back.get((info.layer, info.datatype), (None, None))
        for shape in cell.shapes(index).each() if metal else ():
            if not shape.is_box():
                fail(f"MACRO {cell.name}: a {kind} shape on {metal} is not a rectangle: {shape}")
            rect = um_box(shape.box, ly.dbu)
            if kind == "obs":
                obs.setdefault(metal, []).append(rect)
            else:
                pins.setdefault(shape.property(PIN_PROPERTY), {}).setdefault(metal, []).append(rect)
    for pin in text_macro["pins"]:
        pin["rects_um"] = {m: sorted(r) for m, r in sorted(pins.get(pin["name"], {}).items())}
        lost = [layer for layer in pin["layers"] if layer not in pin["rects_um"]]
        if lost:
            fail(f"PIN {pin['name']}: LAYER {', '.join(lost)} gave no shape (not a metal of the kit's layer map?)")
    unnamed = sorted(set(pins) - {p["name"] for p in text_macro["pins"]}, key=str)
    if unnamed:
        fail(f"MACRO {cell.name}: pin shapes of {unnamed} that no PIN line names")
    return {"name": cell.name,
            "size_um": outline and [round(outline[2] - outline[0], 4), round(outline[3] - outline[1], 4)],
            "origin_um": outline and [0.0 - outline[0], 0.0 - outline[1]],   # 0.0, never -0.0
            "pins": text_macro["pins"], "obs_um": {m: sorted(r) for m, r in sorted(obs.items())}}


def main(argv):
    if len(argv) != 3:
        fail("usage: lef_facts.py CELL.lef LAYERS.lyp FACTS.json")
    lef, lyp, out = argv
    if not os.path.isfile(lef):
        fail(f"no LEF file {lef}")
    try:
        with open(lef) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as exc:
        fail(f"cannot read {lef}: {exc}")
    macros = TextReader(lef).read(text)
    names = layer_names(lyp)
    ly, back = read_layout(lef, names)
    cells = {c.name: c for c in ly.each_cell()}
    missing = [m["name"] for m in macros if m["name"] not in cells]
    if missing:
        fail(f"KLayout read no cell for MACRO {', '.join(missing)}")
    facts = [macro_facts(ly, cells[m["name"]], back, names, m) for m in macros]
    gds_io.write_json({"lef": os.path.abspath(lef), "dbu_um": ly.dbu, "macros": facts}, out)
    print(f"lef_facts: MACRO {', '.join(m['name'] for m in facts)}, "
          f"{sum(len(m['pins']) for m in facts)} PIN(s) -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
