"""The op-amp's floorplan: the one description the KLayout generator (layout/udamp_ota.py) draws
from, made from the cell's netlist by the tile compiler's placer (udamp.tile.place).

    python -m udamp.floorplan cells/udamp_ota.spice build/udamp_ota_floorplan.json

The netlist gives every device's size and nets; this module decides where each goes:
- the input pair M1/M2 is a pair tile (ABBA, a dummy at each end, its own ptap ring). The
  netlist must hold the two dummies as the tile draws them: every terminal on the ring's net,
  so they load none of the pair's nodes (on the pair's source they would add their junction and
  gate overlap to tail, and move the power-down current, slew and THD by a few per cent);
- the PMOS mirror M3/M4 is a pair tile in its own ntap ring, without dummies: a PMOS dummy
  tied off in the well would have all four terminals on vdd, and the kit's LVS drops such a
  device from the layout while the schematic keeps it;
- the bias mirror M6/M5/M7 is one row of two-finger slices at one finger width and length,
  interdigitated so each device's slices sit symmetric about the row's centre (one centroid);
- the cascodes, the switches, the second stage, Rz, Rcas and Cc keep their rows.
Anything the netlist has that no row places, or a size the tiles cannot take, stops here, before
anything is drawn.
"""
from __future__ import annotations

import json
import sys
from dataclasses import asdict
from pathlib import Path

from .layout_checks import InputError, parse_subckt, spice_number
from .tile import place

CELL = "udamp_ota"
PAIR = ("M1", "M2")        # A, B of the input pair tile
MIRROR = ("M3", "M4")      # A (the diode), B
BIAS = ("M6", "M5", "M7")  # the interdigitated row, in the netlist's order
SLICE = 2                  # fingers per bias slice: drain | source | drain, the source shared
# Rows bottom to top; "pair", "mirror" and "bias" are the tiles and the slice row. A listed device
# the netlist lacks is skipped; a netlist device no row holds stops the floorplan.
NMOS_ROWS = (("bias",),
             ("M7_cas", "M5_cas"),
             ("pair", "Msw_b", "Mfoot_6", "Mfoot_5", "Mfoot_7", "Men_n", "Moff_b"))
PMOS_ROWS = (("Men_p", "Moff_x", "M9", "mirror"),)
RESISTORS = ("Rz", "Rcas")   # rppd, left to right of the NWell


def um(text: str) -> float:
    return round(spice_number(text) * 1e6, 4)


def load_devices(spice: Path) -> dict[str, dict]:
    """Instances of the cell by name without the leading X: model, nodes (d g s b for MOS), sizes
    in um, fingers."""
    devices = {}
    for inst in parse_subckt(spice, CELL).instances:
        p = inst.params
        try:
            dev = {"model": inst.model, "nodes": inst.nodes, "w": um(p["w"]), "l": um(p["l"])}
            if "ng" in p:
                dev["ng"] = int(spice_number(p["ng"]))
                if int(spice_number(p.get("m", "1"))) != 1:
                    raise InputError(f"{inst.name}: m != 1 is not drawn; use ng")
            if "b" in p:
                dev["b"] = int(spice_number(p["b"]))
        except KeyError as e:
            raise InputError(f"{inst.name}: no {e.args[0]}= parameter") from None
        devices[inst.name[1:]] = dev
    return devices


def _finger(dev: dict) -> float:
    return round(dev["w"] / dev["ng"], 4)


def _matched(devices: dict, a: str, b: str) -> tuple[dict, dict]:
    if a not in devices or b not in devices:
        raise InputError(f"the netlist lacks {a} or {b}")
    da, db = devices[a], devices[b]
    if (da["model"], da["w"], da["l"], da["ng"]) != (db["model"], db["w"], db["l"], db["ng"]):
        raise InputError(f"{a} and {b} differ in model or size: a matched pair tile draws two equal devices")
    if da["ng"] % 2:
        raise InputError(f"{a}/{b} ng={da['ng']}: A and B share a centroid on one row only with an even "
                         "number of gates each")
    if da["nodes"][2] != db["nodes"][2] or da["nodes"][3] != db["nodes"][3]:
        raise InputError(f"{a} and {b} do not share source and body: not a pair")
    return da, db


def pair_dummies(devices: dict, tile: place.PairTile, body: str) -> list[str]:
    """The netlist's dummies of the input pair: one gate each of the tile's size, every terminal on
    the body (the guard ring's net), so they carry no current and load none of the pair's nets.
    The tile draws one at each end."""
    found = [n for n, d in devices.items() if d["model"] == tile.device and d["nodes"] == [body] * 4]
    for name in found:
        d = devices[name]
        if (d["w"], d["l"], d["ng"]) != (tile.w_um, tile.l_um, 1):
            raise InputError(f"{name}: a dummy of the pair is one gate of w={tile.w_um:g}u l={tile.l_um:g}u, "
                             f"not w={d['w']:g}u l={d['l']:g}u ng={d['ng']}")
    wanted = tile.row.count("D")
    if len(found) != wanted:
        raise InputError(f"the pair tile draws {wanted} dummies ({tile.row}); the netlist has "
                         f"{len(found)} ({', '.join(found) or 'none'}): each is one gate "
                         f"'{body} {body} {body} {body}'")
    return found


def pair_tile(devices: dict, names: tuple[str, str], dummies: bool, guard: str, name: str) -> dict:
    a, b = _matched(devices, *names)
    tile = place.pair("ABBA", a["ng"], dummies, guard, a["model"], _finger(a) * 1e-6, a["l"] * 1e-6, name,
                      dummy_tie="b")
    (da, ga, s, body), (db, gb, _, _) = a["nodes"], b["nodes"]
    out = {"tile": asdict(tile), "devices": {"A": names[0], "B": names[1]},
           "nets": {"da": da, "db": db, "ga": ga, "gb": gb, "s": s, "b": body}}
    if dummies:
        out["devices"]["D"] = pair_dummies(devices, tile, body)
    return out


def interdigitate(counts: dict[str, int]) -> list[str]:
    """Slice owners left to right, mirror-symmetric about the row's centre, so every device's
    centroid is the centre. Each half deals its places to the device furthest behind its share,
    which spreads the small devices along the row; an odd count takes the centre."""
    odd = [n for n, k in counts.items() if k % 2]
    if len(odd) > 1:
        raise InputError(f"{' and '.join(odd)} both have an odd number of slices: one row can centre "
                         "only one of them")
    half_counts = {n: k // 2 for n, k in counts.items()}
    half_len = sum(half_counts.values())
    given = dict.fromkeys(counts, 0)
    half = []
    for i in range(half_len):
        due = {n: k * (i + 0.5) / half_len - given[n] for n, k in half_counts.items() if given[n] < k}
        n = max(due, key=lambda n: (due[n], -half_counts[n]))
        given[n] += 1
        half.append(n)
    return half + odd + half[::-1]


def bias_slots(devices: dict) -> list[dict]:
    present = [n for n in BIAS if n in devices]
    sizes = {(_finger(devices[n]), devices[n]["l"]) for n in present}
    if len(sizes) != 1:
        raise InputError(f"{'/'.join(present)}: the interdigitated row needs one finger width and length, "
                         f"the netlist has {sorted(sizes)}")
    for n in present:
        if devices[n]["ng"] % SLICE:
            raise InputError(f"{n} ng={devices[n]['ng']}: the bias row cuts devices into slices of {SLICE} fingers")
    owners = interdigitate({n: devices[n]["ng"] // SLICE for n in present})
    return [{"device": n, "ng": SLICE} for n in owners]


def row_slots(names: tuple[str, ...], devices: dict, tiles: dict) -> list[dict]:
    slots = []
    for name in names:
        if name == "bias":
            slots += bias_slots(devices)
        elif name in tiles:
            slots.append({"tile": name})
        elif name in devices:
            slots.append({"device": name, "ng": devices[name].get("ng", 1)})
    return slots


def check_placed(devices: dict, rows: dict, tiles: dict) -> None:
    """Every netlist device drawn once, every finger of it: a netlist change must not silently
    drop a device, and a row must hold what its well can take."""
    fingers: dict[str, int] = {}
    for kind, kind_rows in rows.items():
        for slot in (s for row in kind_rows for s in row if "device" in s):
            name = slot["device"]
            if devices[name]["model"] != f"sg13_lv_{kind}":
                raise InputError(f"{name}: a {devices[name]['model']} placed in a {kind} row")
            fingers[name] = fingers.get(name, 0) + slot["ng"]
    for t in tiles.values():
        for name in [t["devices"]["A"], t["devices"]["B"], *t["devices"].get("D", [])]:
            fingers[name] = fingers.get(name, 0) + devices[name].get("ng", 1)
    unplaced = [n for n, d in devices.items() if d["model"].startswith("sg13_lv_")
                and fingers.get(n) != d["ng"]]
    if unplaced:
        raise InputError("the floorplan does not draw every finger of " + ", ".join(
            f"{n} ({fingers.get(n, 0)} of {devices[n]['ng']})" for n in unplaced))
    others = sorted(n for n, d in devices.items() if not d["model"].startswith("sg13_lv_")
                    and n not in RESISTORS and d["model"] != "cap_cmim")
    if others:
        raise InputError(f"no place for {', '.join(others)}")
    for name in (n for n, d in devices.items() if d["model"].startswith("sg13_lv_")):
        kind, bulk = devices[name]["model"], devices[name]["nodes"][3]
        if bulk != ("vss" if kind.endswith("nmos") else "vdd"):
            raise InputError(f"{name}: bulk {bulk} cannot be drawn (NMOS bulk = substrate = vss, "
                             "PMOS bulk = NWell = vdd)")
    if [d["model"] for d in devices.values()].count("cap_cmim") != 1:
        raise InputError("the layout draws exactly one cap_cmim")


def describe(spice: Path) -> dict:
    devices = load_devices(spice)
    tiles = {"pair": pair_tile(devices, PAIR, True, "ptap", f"{CELL}_pair"),
             "mirror": pair_tile(devices, MIRROR, False, "ntap", f"{CELL}_mirror")}
    rows = {"nmos": [row_slots(r, devices, tiles) for r in NMOS_ROWS],
            "pmos": [row_slots(r, devices, tiles) for r in PMOS_ROWS]}
    rows = {k: [r for r in v if r] for k, v in rows.items()}
    check_placed(devices, rows, tiles)
    return {"cell": CELL, "netlist": str(spice), "devices": devices, "tiles": tiles, "rows": rows,
            "resistors": [n for n in RESISTORS if n in devices],
            "cap": next(n for n, d in devices.items() if d["model"] == "cap_cmim")}


def write(description: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(description, indent=1) + "\n")
    tmp.replace(path)
    return path


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m udamp.floorplan CELL.spice OUT.json", file=sys.stderr)
        return 2
    try:
        description = describe(Path(argv[0]))
    except (InputError, place.TileError) as e:
        print(f"floorplan: error: {argv[0]}: {e}", file=sys.stderr)
        return 2
    write(description, Path(argv[1]))
    bias = "".join(s["device"][-1] for s in description["rows"]["nmos"][0])
    print(f"floorplan: pair {description['tiles']['pair']['tile']['row']}, mirror "
          f"{description['tiles']['mirror']['tile']['row']}, bias row {bias} -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
