"""Layout of udamp_ota (two-stage Miller OTA, IHP SG13G2), drawn with the kit's SG13_dev PCells.

Run headless:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r layout/udamp_ota.py -rd out=build/udamp_ota.gds -rd fault=none

Device sizes (w, l, ng) come from cells/udamp_ota.spice, so the layout follows the netlist.
Floorplan, bottom to top: two NMOS rows in a ptap ring, then the PMOS row in an NWell with an
ntap ring; Rz to the right of the NWell, Cc at the far right.
Routing scheme: every device terminal (gate bar, drain bar on Metal1, source bus on Metal2)
drops a via stack to one vertical Metal3 line, and every net owns one horizontal Metal4 trunk.
The trunks lie over the NMOS rows (nothing else there uses Metal4), so no channel area is spent.
Metal3 runs only vertically and Metal4 only horizontally, so the only rule the router must keep
is that vertical lines overlapping in y sit a pitch apart in x.
Faults (-rd fault=...): cc_open, pair_spacing, short; each is one small change of this layout.
"""

import importlib.util
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _load_module(name, *parts):
    """A module by file path: KLayout's own Python must not import the udamp package __init__
    (it may need packages KLayout's Python lacks); these modules are stdlib and pya only."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, *parts))
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module   # dataclasses look their module up here
    spec.loader.exec_module(module)
    return module


CHECKS = _load_module("udamp_layout_checks", "src", "udamp", "layout_checks.py")
parse_subckt, spice_number = CHECKS.parse_subckt, CHECKS.spice_number
cvs = _load_module("udamp_canvas", "layout", "canvas.py")
snap, RING_W = cvs.snap, cvs.RING_W

CELL = "udamp_ota"
FAULTS = ("none", "cc_open", "pair_spacing", "short")
PORTS = ("in_pos", "in_neg", "out", "ibias", "en", "vdd", "vss")


# Placement intent (sizes come from the netlist). M1/M2 sit side by side in the upper NMOS row.
NMOS_ROWS = (("M7", "M5", "Men_n", "Moff_b", "Msw_b"), ("M6", "M1", "M2"))
PMOS_ROW = ("M9", "M3", "M4", "Men_p", "Moff_x")
# Trunks bottom to top: supplies next to their rings; x next to out for the short fault.
TRUNK_ORDER = ("vss", "ibias", "nbias", "tail", "in_neg", "in_pos", "n1", "x", "out", "cz", "en",
               "en_b", "vdd")

# Geometry (um). Values carry the rule that sets them.
MIN_SLOT = 2.0      # room for three 0.6 um-pitch verticals over a tiny transistor
SLOT_GAP = 1.0      # between neighbouring transistors in a row
CLEAR = 1.0         # ring Activ to transistor shapes (pSD.d, NW.c/NW.d with margin)
NW_ENC = 0.5        # NWell beyond the ntap Activ (NW.e 0.24)
WELL_GAP = 1.0      # ptap ring to NWell (NW.f 0.24)
GATE_BAR = (-0.52, -0.22)   # M1 gate bar below the Activ: 0.22 to the strips (M1.e)
POLY_BAR = (-0.52, -0.18)   # joins the PCell fingers at -0.18 (Gat.c end cap)
GATE_CONT = (-0.43, -0.27)  # 0.27 from Activ (Cnt.e 0.14), 0.09 poly enclosure (Cnt.d)
DRAIN_BAR = (0.22, 0.52)    # M1 drain bar, offset above the Activ top
V_PITCH = 0.6       # vertical Metal3 lines: 0.3 wide, 0.3 apart (M3.b 0.21)
V_WIDTH = 0.30
V_YMARGIN = 0.4     # y clearance between the ends of vertical lines sharing an x
T_PITCH = 0.7       # Metal4 trunks: 0.38 wide (below the M4.e wide-line limit 0.39)
T_WIDTH = 0.38


def fail(msg, code=2):
    cvs.fail("udamp_ota.py", msg, code)


# ---------------------------------------------------------------- netlist

def um(text):
    return snap(spice_number(text) * 1e6)


def load_devices(spice):
    """Instances of the cell by name without the leading X: model, nodes, sizes in um."""
    devices = {}
    for inst in parse_subckt(spice, CELL).instances:
        p = inst.params
        dev = {"model": inst.model, "nodes": inst.nodes, "w": um(p["w"]), "l": um(p["l"])}
        if "ng" in p:
            dev["ng"] = int(spice_number(p["ng"]))
            if int(spice_number(p.get("m", "1"))) != 1:
                fail(f"{inst.name}: m != 1 is not drawn; use ng")
        if "b" in p:
            dev["b"] = int(spice_number(p["b"]))
        devices[inst.name[1:]] = dev
    return devices


def check_placement(devices):
    """Every netlist device drawn once: a netlist change must not silently drop a device."""
    placed = [n for row in NMOS_ROWS for n in row] + list(PMOS_ROW)
    mos = {n for n, d in devices.items() if d["model"].startswith("sg13_lv_")}
    if sorted(placed) != sorted(mos):
        fail(f"placement lists {sorted(placed)} but the netlist has MOS {sorted(mos)}")
    for name in placed:
        kind, bulk = devices[name]["model"], devices[name]["nodes"][3]
        if bulk != ("vss" if kind.endswith("nmos") else "vdd"):
            fail(f"{name}: bulk {bulk} cannot be drawn (NMOS bulk = substrate = vss, "
                 "PMOS bulk = NWell = vdd)")
    for model in ("rppd", "cap_cmim"):
        if sum(d["model"] == model for d in devices.values()) != 1:
            fail(f"the layout draws exactly one {model}")


# ---------------------------------------------------------------- transistors

class Term:
    """A place to land a vertical Metal3 line: net, layer, allowed x range, y."""

    def __init__(self, net, layer, xlo, xhi, y):
        self.net, self.layer, self.xlo, self.xhi, self.y = net, layer, xlo, xhi, y


def mos_cell(cv, dev):
    kind = "nmos" if dev["model"].endswith("nmos") else "pmos"
    return cv.pcell(kind, w=f"{dev['w']:g}u", l=f"{dev['l']:g}u", ng=str(dev["ng"]), m="1")


def mos_width(cv, dev):
    """Slot width: the Activ width, at least MIN_SLOT."""
    activ = cv.shapes_of(mos_cell(cv, dev), "Activ")[0]
    return max(activ.width(), MIN_SLOT)


def draw_gate_bar(cv, slot, fingers, y0):
    """Poly bar below the Activ joining all fingers, one contact per finger, Metal1 over it."""
    cv.box("GatPoly", slot[0], y0 + POLY_BAR[0], slot[1], y0 + POLY_BAR[1])
    for f in fingers:
        cx = f.center().x
        cv.box("Cont", cx - 0.08, y0 + GATE_CONT[0], cx + 0.08, y0 + GATE_CONT[1])
    cv.box("Metal1", slot[0], y0 + GATE_BAR[0], slot[1], y0 + GATE_BAR[1])


def draw_drain_bar(cv, slot, drains, y0, w):
    """Drain strips (odd strips) run up into a Metal1 bar above the Activ."""
    for s in drains:
        cv.box("Metal1", s.left, y0 + w, s.right, y0 + w + DRAIN_BAR[1])
    return cv.box("Metal1", slot[0], y0 + w + DRAIN_BAR[0], slot[1], y0 + w + DRAIN_BAR[1])


def draw_source_bus(cv, slot, sources, y0, w):
    """Source strips (even strips) join on a Metal2 bus across the middle of the Activ."""
    ym = y0 + w / 2
    for s in sources:
        cv.via("Metal1", "Metal2", s.center().x, ym)
    cv.box("Metal2", slot[0], ym - 0.15, slot[1], ym + 0.15)


def draw_mos(cv, name, dev, x0, y0):
    """One transistor with Activ bottom at y0 in a slot starting at x0; returns terminals."""
    cell = mos_cell(cv, dev)
    activ = cv.shapes_of(cell, "Activ")[0]
    width = mos_width(cv, dev)
    trans = pya.DTrans(snap(x0 + (width - activ.width()) / 2 - activ.left), y0)
    cv.place(cell, trans.disp.x, trans.disp.y)
    slot = (x0, x0 + width)
    strips = cv.shapes_of(cell, "Metal1", trans)
    fingers = cv.shapes_of(cell, "GatPoly", trans)
    w = activ.height()   # finger width as drawn
    draw_gate_bar(cv, slot, fingers, y0)
    cv.marks["drain_bar:" + name] = draw_drain_bar(cv, slot, strips[1::2], y0, w)
    draw_source_bus(cv, slot, strips[0::2], y0, w)
    d, g, s, _ = dev["nodes"]
    lo, hi = slot[0] + 0.2, slot[1] - 0.2
    return [Term(g, "Metal1", lo, hi, y0 + sum(GATE_BAR) / 2),
            Term(d, "Metal1", lo, hi, y0 + w + sum(DRAIN_BAR) / 2),
            Term(s, "Metal2", lo, hi, y0 + w / 2)]


def draw_row(cv, devices, names, x0, y0):
    """A row of transistors sharing the Activ bottom y0; returns (terminals, right edge)."""
    terms, x = [], x0
    for name in names:
        terms += draw_mos(cv, name, devices[name], x, y0)
        x += mos_width(cv, devices[name]) + SLOT_GAP
    return terms, x - SLOT_GAP


def row_height(devices, names):
    """Activ height of the widest finger in the row."""
    return max(devices[n]["w"] / devices[n]["ng"] for n in names)


# ---------------------------------------------------------------- Rz and Cc

def draw_rz(cv, dev, x0, yc):
    """rppd lying along x (R90) with its left end at x0, centred on yc; terminals at the heads."""
    cell = cv.pcell("rppd", w=f"{dev['w']:g}u", l=f"{dev['l']:g}u", b=str(dev.get("b", 0)))
    bb = cell.dbbox().transformed(pya.DTrans(1, False, 0, 0))
    trans = pya.DTrans(1, False, snap(x0 - bb.left), snap(yc - bb.center().y))
    cv.place(cell, trans.disp.x, trans.disp.y, rot=1)
    heads = cv.shapes_of(cell, "Metal1", trans)
    a, b, _ = dev["nodes"]   # the bulk is the substrate, tied to vss by the ptap ring
    terms = [Term(net, "Metal1", h.center().x, h.center().x, h.center().y)
             for net, h in zip((a, b), heads)]
    return terms, cell.dbbox().transformed(trans)


def draw_cc(cv, dev, x0, y_top, strap=True):
    """cmim with its Metal5 bottom plate's top left corner at (x0, y_top). Near the top of its
    left edge a Metal5 tab carries the bottom node and a TopMetal1 strap carries the top plate
    to a TopVia1 landing left of the capacitor; both stay clear of the Metal4 trunks below."""
    cell = cv.pcell("cmim", w=f"{dev['w']:g}u", l=f"{dev['l']:g}u")
    m5 = cv.shapes_of(cell, "Metal5")[0]
    trans = pya.DTrans(snap(x0 - m5.left), snap(y_top - m5.top))
    cv.place(cell, trans.disp.x, trans.disp.y)
    m5 = m5.transformed(trans)
    plate = cv.shapes_of(cell, "TopMetal1", trans)[0]
    top_node, bot_node = dev["nodes"]
    y_cz, y_out = snap(plate.top - 1.5), snap(plate.top - 4.5)
    if y_out < plate.bottom + 1.0:
        fail("Cc is too small for its two tabs (needs l >= 6u)")
    cv.box("Metal5", m5.left - 2.4, y_out - 0.5, m5.left + 0.1, y_out + 0.5)
    x_cz = m5.left - 3.4   # TopVia1 landing: Metal5 island 2.8 um clear of the plate
    cv.via("Metal5", "TopMetal1", x_cz, y_cz)
    if strap:   # fault cc_open leaves the landing but drops this strap to the top plate
        cv.box("TopMetal1", x_cz, y_cz - 1.0, plate.left + 0.5, y_cz + 1.0)
    return [Term(bot_node, "Metal5", m5.left - 2.1, m5.left - 0.9, y_out),
            Term(top_node, "Metal5", x_cz, x_cz, y_cz)], m5


# ---------------------------------------------------------------- routing

def assign_columns(terms, trunk_y):
    """Give each terminal a vertical line x inside its range, a pitch from any line it meets."""
    placed = []
    for t in sorted(terms, key=lambda t: (t.xhi - t.xlo, t.xlo)):
        lo, hi = sorted((t.y, trunk_y[t.net]))
        x = snap(t.xlo)
        while x <= t.xhi + 1e-9:
            if all(abs(x - px) >= V_PITCH - 1e-9 or hi + V_YMARGIN < plo or phi + V_YMARGIN < lo
                   for px, plo, phi, _ in placed):
                break
            x = snap(x + 0.05)
        else:
            fail(f"no free column for net {t.net} in x {t.xlo:.2f}..{t.xhi:.2f} at y {t.y:.2f}")
        placed.append((x, lo, hi, t))
    return placed


def draw_routes(cv, placed, trunk_y):
    """Via stacks, vertical Metal3 lines and the Metal4 trunks; returns trunk boxes by net."""
    spans = {}
    for x, lo, hi, t in placed:
        cv.stack(t.layer, "Metal3", x, t.y)
        lo, hi = min(lo, hi - 0.4), max(hi, lo + 0.4)   # keep M3.d area on short lines
        cv.box("Metal3", x - V_WIDTH / 2, lo - 0.1, x + V_WIDTH / 2, hi + 0.1)
        cv.via("Metal3", "Metal4", x, trunk_y[t.net])
        spans.setdefault(t.net, []).append(x)
    trunks = {}
    for net, xs in spans.items():
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if x1 - x0 < 2.0:
            x1 = x0 + 2.0   # room for the pin label
        y = trunk_y[net]
        trunks[net] = cv.box("Metal4", x0, y - T_WIDTH / 2, x1, y + T_WIDTH / 2)
    return trunks


def trunk_rows(nets, y_base):
    """y of each net's trunk, in TRUNK_ORDER, then any other net."""
    order = [n for n in TRUNK_ORDER if n in nets] + sorted(set(nets) - set(TRUNK_ORDER))
    return {net: snap(y_base + T_PITCH / 2 + i * T_PITCH) for i, net in enumerate(order)}


def label_pins(cv, trunks):
    """Port names on the Metal4 pin-text datatype (50/25), pin shapes on 50/2."""
    for net in PORTS:
        if net not in trunks:
            fail(f"port {net} has no trunk")
        cv.pin(net, "Metal4", trunks[net])


# ---------------------------------------------------------------- floorplan

def build_nmos(cv, devices):
    """NMOS rows inside a ptap ring whose lower left corner is the origin."""
    x0, terms, right = RING_W + CLEAR + 0.2, [], 0.0
    y0 = RING_W + CLEAR - GATE_BAR[0]
    for names in NMOS_ROWS:
        t, r = draw_row(cv, devices, names, x0, y0)
        terms, right = terms + t, max(right, r)
        top = y0 + row_height(devices, names) + DRAIN_BAR[1]
        y0 = snap(top + CLEAR - GATE_BAR[0])
    ring = pya.DBox(0, 0, snap(right + 0.2 + CLEAR + RING_W), snap(top + CLEAR + RING_W))
    cvs.tap_ring(cv, ring, ptype=True)
    terms.append(Term("vss", "Metal1", ring.left + 0.5, ring.right - 0.5, ring.top - RING_W / 2))
    return terms, ring


def build_pmos(cv, devices, y_bottom):
    """PMOS row in an NWell (bottom edge y_bottom) tied to vdd by an ntap ring."""
    ring_y0 = y_bottom + NW_ENC
    y0 = snap(ring_y0 + RING_W + CLEAR - GATE_BAR[0])
    terms, right = draw_row(cv, devices, PMOS_ROW, RING_W + CLEAR + 0.2, y0)
    height = row_height(devices, PMOS_ROW)
    top = y0 + height + DRAIN_BAR[1]
    ring = pya.DBox(0, ring_y0, snap(right + 0.2 + CLEAR + RING_W), snap(top + CLEAR + RING_W))
    cvs.tap_ring(cv, ring, ptype=False)
    e = ring.enlarged(NW_ENC, NW_ENC)
    well = cv.box("NWell", e.left, e.bottom, e.right, e.top)
    terms.append(Term("vdd", "Metal1", ring.left + 0.5, ring.right - 0.5,
                      ring.bottom + RING_W / 2))
    return terms, well, y0 + height / 2


def build(cv, devices, fault):
    """Whole cell; returns the Metal4 trunks by net."""
    rz = next(d for d in devices.values() if d["model"] == "rppd")
    cc = next(d for d in devices.values() if d["model"] == "cap_cmim")
    terms, ptap = build_nmos(cv, devices)
    nets = {t.net for t in terms} | {n for d in devices.values() for n in d["nodes"]}
    band = len(nets) * T_PITCH
    trunk_y = trunk_rows(nets, max(0.0, snap(ptap.center().y - band / 2)))
    p_terms, well, y_prow = build_pmos(cv, devices, snap(ptap.top + WELL_GAP))
    rz_terms, rz_box = draw_rz(cv, rz, well.right + 2.0, y_prow)
    cc_terms, _ = draw_cc(cv, cc, max(ptap.right, rz_box.right) + 5.0, well.top,
                          strap=(fault != "cc_open"))
    placed = assign_columns(terms + p_terms + rz_terms + cc_terms, trunk_y)
    trunks = draw_routes(cv, placed, trunk_y)
    label_pins(cv, trunks)
    return trunks


# ---------------------------------------------------------------- faults

def fault_pair_spacing(cv, trunks):
    """Stretch M1's drain bar toward M2's: 0.12 um of Metal1 space (M1.b needs 0.18)."""
    a, b = cv.marks["drain_bar:M1"], cv.marks["drain_bar:M2"]
    if not (a.right < b.left - 0.12 and a.bottom == b.bottom):
        fail("pair_spacing: M1 and M2 drain bars are not side by side")
    cv.box("Metal1", a.right, a.bottom, b.left - 0.12, a.top)


def fault_short(cv, trunks):
    """A Metal4 bridge between the adjacent trunks of x and out."""
    a, b = sorted((trunks["x"], trunks["out"]), key=lambda t: t.bottom)
    x = max(a.left, b.left) + 0.5
    if x + 0.5 > min(a.right, b.right) or b.bottom - a.top > T_PITCH:
        fail("short: the x and out trunks are not adjacent and overlapping")
    cv.box("Metal4", x, a.bottom, x + 0.5, b.top)


FAULT_EDITS = {"pair_spacing": fault_pair_spacing, "short": fault_short}


# ---------------------------------------------------------------- main

def main():
    fault = str(globals().get("fault") or "none")
    if fault not in FAULTS:
        fail(f"unknown fault {fault!r}; known faults: {', '.join(FAULTS)}")
    out = str(globals().get("out") or os.path.join(ROOT, "build", CELL + ".gds"))
    spice = str(globals().get("spice") or os.path.join(ROOT, "cells", CELL + ".spice"))
    try:
        devices = load_devices(spice)
    except Exception as exc:   # InputError or a missing parameter: say which and stop
        fail(f"cannot read {spice}: {exc}")
    check_placement(devices)
    cv = cvs.Canvas(CELL, "udamp_ota.py")
    cv.marks = {}   # named shapes the faults edit
    trunks = build(cv, devices, fault)
    if fault in FAULT_EDITS:
        FAULT_EDITS[fault](cv, trunks)
    bbox = cv.finish(out)
    print(f"{CELL}: {bbox.width():.2f} x {bbox.height():.2f} um ({bbox.area():.0f} um2), "
          f"fault={fault}, wrote {out}")


main()
