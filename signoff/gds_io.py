"""What the GDS read-back scripts (gds_facts.py, tile_geometry.py) share: a clear exit 2 on bad
input, the layout read, and the facts JSON written atomically (a reader never sees half a file).
Each script puts its own folder on the path before importing it."""

import json
import os
import sys

import klayout.db as kdb


def fail(script, msg):
    sys.stderr.write(f"{script}: error: {msg}\n")
    sys.exit(2)


def read_layout(script, gds):
    if not os.path.isfile(gds):
        fail(script, f"no GDS file {gds}")
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except RuntimeError as exc:
        fail(script, f"cannot read {gds}: {exc}")
    return ly


def write_json(data, out):
    out = os.path.abspath(out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    tmp = f"{out}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump(data, f, indent=1)
        f.write("\n")
    os.replace(tmp, out)
