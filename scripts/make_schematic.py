"""Write cells/udamp_ota.sch, the xschem view of cells/udamp_ota.spice, device for device: each
device by the kit's own symbol (sg13g2_pr) with the cell's sizes, each of its pins on a net label,
placed in the cell's order on a grid. The cell is the source; this view follows it.

    .venv/bin/python scripts/make_schematic.py           writes cells/udamp_ota.sch
    .venv/bin/python scripts/make_schematic.py --check   exits 1 when the file is not what it writes

tests/test_grade_xschem.py netlists the view with the kit's xschem and holds it to the cell."""
from __future__ import annotations

import argparse
import sys

from udamp import spec as specmod
from udamp.layout_checks import parse_subckt
from udamp.spec import REPO

CELL = REPO / "cells" / "udamp_ota.spice"
SCHEMATIC = REPO / "cells" / "udamp_ota.sch"
PER_ROW, DX, DY = 6, 240, 200
# each kit symbol's pins in the order of the cell's nodes, as (x, y) from the symbol's origin
PINS = {
    "sg13_lv_nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),    # d g s b
    "sg13_lv_pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),    # d g s b
    "rppd": ((0, -30), (0, 30)),                                  # the body is the symbol's body=
    "cap_cmim": ((0, -30), (0, 30)),
}
PORT_SYMBOLS = {"out": "opin.sym", "vdd": "iopin.sym", "vss": "iopin.sym"}
HEAD = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {udamp_ota: two-stage Miller op-amp with power-down, IHP SG13G2 lv devices.} 0 -900 0 0 0.4 0.4 {}",
        "T {The schematic view of cells/udamp_ota.spice, device for device (nets by label), written by "
        "scripts/make_schematic.py.} 0 -860 0 0 0.3 0.3 {}",
        "T {Netlist: xschem -n -s -q -x --tcl 'set top_is_subckt 1' -o DIR udamp_ota.sch} 0 -830 0 0 0.3 0.3 {}"]


def _attributes(inst) -> str:
    p = inst.params
    name = inst.name[1:]   # the symbol's spiceprefix=X gives the cell's X back
    if inst.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return f"name={name} l={p['l']} w={p['w']} ng={p['ng']} m={p.get('m', '1')} model={inst.model} spiceprefix=X"
    if inst.model == "rppd":
        return f"name={name} w={p['w']} l={p['l']} model=rppd body={inst.nodes[2]} spiceprefix=X b={p['b']} m=1"
    return f"name={name} model={inst.model} w={p['w']} l={p['l']} m=1 spiceprefix=X"


def schematic() -> str:
    spec = specmod.load()
    lines = list(HEAD)
    for k, port in enumerate(spec.ports, 1):
        lines.append(f"C {{{PORT_SYMBOLS.get(port, 'ipin.sym')}}} -300 {-600 + 60 * (k - 1)} 0 0 "
                     f"{{name=p{k} lab={port}}}")
    label = 0
    for k, inst in enumerate(parse_subckt(CELL, spec.cell).instances):
        if inst.model not in PINS:
            sys.exit(f"make_schematic: {inst.name}: no kit symbol known for {inst.model}")
        x, y = DX * (k % PER_ROW), DY * (k // PER_ROW)
        lines.append(f"C {{sg13g2_pr/{inst.model}.sym}} {x} {y} 0 0 {{{_attributes(inst)}}}")
        for (px, py), net in zip(PINS[inst.model], inst.nodes):
            label += 1
            flip = 0 if px < 0 else 1   # a gate's label reads to the left, every other to the right
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="exit 1 when cells/udamp_ota.sch is stale")
    text = schematic()
    if ap.parse_args().check:
        stale = not SCHEMATIC.is_file() or SCHEMATIC.read_text() != text
        print(f"{SCHEMATIC.relative_to(REPO)}: {'stale, run scripts/make_schematic.py' if stale else 'as written'}")
        return int(stale)
    SCHEMATIC.write_text(text)
    print(f"wrote {SCHEMATIC.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
