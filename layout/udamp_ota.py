"""Layout of udamp_ota (two-stage Miller OTA, IHP SG13G2), drawn with the kit's SG13_dev PCells.

Run headless:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r layout/udamp_ota.py -rd out=build/udamp_ota.gds -rd fault=none

Device sizes (w, l, ng) come from cells/udamp_ota.spice, so the layout follows the netlist.
Floorplan, bottom to top: the NMOS rows in a ptap ring (current sources with their foot switches;
the cascodes, if any; the pair), then the PMOS row in an NWell with an ntap ring; the resistors
(Rz, then Rcas if the cell has it) to the right of the NWell, Cc at the far right.
Routing scheme: every device terminal (gate bar, drain bar on Metal1, source bus on Metal2)
drops a via stack to one vertical Metal3 line, and every net owns one horizontal Metal4 trunk.
A drain or source on a net that is some device's source (vss, vdd, tail, the s nets between the
current sources and their foot switches) drops one line per LINE_W of the device's width instead.
A via stack is a few vias of 9 ohm each (the kit's extraction deck): one stack carrying the 8x
output sink's current lifts its source above the diode M6's and the mirror copies less; with
lines in proportion to width the wiring drop follows the current density, as the feet's own drops
do, and the mirror ratios survive extraction. Devices narrower than MIN_ACTIV_H are drawn
centred in that height.
The trunks lie over the NMOS rows (nothing else there uses Metal4), so no channel area is spent.
Metal3 runs only vertically and Metal4 only horizontally, so the only rule the router must keep
is that vertical lines overlapping in y, as drawn, sit a pitch apart in x.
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


# Placement intent (sizes come from the netlist). NMOS rows bottom to top; M1/M2 sit side by side
# in the top one, each current source beside its foot switch, the cascodes (if the cell has them)
# in a row of their own above the sources. A listed device the netlist lacks is skipped, and so is
# a row left empty; a netlist device no list holds stops the generator.
NMOS_ROWS = (("M7", "Mfoot_7", "M5", "Mfoot_5", "Men_n", "Moff_b"),
             ("M7_cas", "M5_cas"),
             ("Msw_b", "M6", "Mfoot_6", "M1", "M2"))
PMOS_ROW = ("M9", "M3", "M4", "Men_p", "Moff_x")
RES_ROW = ("Rz", "Rcas")   # rppd, left to right of the NWell
# Trunks bottom to top: supplies next to their rings; the nets of the lower NMOS row low and those
# of Rz and Cc high, so the lines from Rz's heads (fixed in x, over the lower row's right-hand
# switches) end above every line from that row; x next to out for the short fault.
TRUNK_ORDER = ("vss", "s7", "s5", "s6", "en", "en_b", "out_src", "tail_src", "ibias", "nbias",
               "tail", "in_neg", "in_pos", "n1", "d6", "x", "out", "cz", "vdd")

# Geometry (um). Values carry the rule that sets them.
LINE_W = 8.0        # um of device width per vertical on a source net (assign_lines); at 6 um the
                    # output sink's foot fills the columns the PMOS row's en_b line passes through
SLOT_GAP = 1.0      # between neighbouring transistors in a row
CLEAR = 1.0         # ring Activ to transistor shapes (pSD.d, NW.c/NW.d with margin)
NW_ENC = 0.5        # NWell beyond the ntap Activ (NW.e 0.24)
WELL_GAP = 1.0      # ptap ring to NWell (NW.f 0.24)
GATE_BAR = (-0.52, -0.22)   # M1 gate bar below the Activ: 0.22 to the strips (M1.e)
POLY_BAR = (-0.52, -0.18)   # joins the PCell fingers at -0.18 (Gat.c end cap)
GATE_CONT = (-0.43, -0.27)  # 0.27 from Activ (Cnt.e 0.14), 0.09 poly enclosure (Cnt.d)
DRAIN_BAR = (0.22, 0.52)    # M1 drain bar, offset above the Activ top
MIN_ACTIV_H = 0.5   # a narrower device is drawn centred in this height: the source bus needs
                    # 0.21 (M2.b) to the gate and drain stacks' Metal2 pads on both sides
V_PITCH = 0.6       # vertical Metal3 lines: 0.3 wide, 0.3 apart (M3.b 0.21)
V_WIDTH = 0.30
V_YGAP = 0.25       # between the drawn ends of vertical lines sharing an x (M3.b 0.21)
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


def present(names, devices):
    """The listed devices the netlist has, in list order."""
    return [n for n in names if n in devices]


def check_placement(devices):
    """Every netlist device drawn once: a netlist change must not silently drop a device."""
    lists = {"sg13_lv_nmos": [n for row in NMOS_ROWS for n in row], "sg13_lv_pmos": PMOS_ROW,
             "rppd": RES_ROW}
    placed = [n for names in lists.values() for n in present(names, devices)]
    listed = sorted(n for n, d in devices.items() if d["model"] != "cap_cmim")
    if sorted(placed) != listed:
        fail(f"placement lists hold {sorted(placed)} but the netlist has {listed}")
    for model, names in lists.items():
        for name in present(names, devices):
            if devices[name]["model"] != model:
                fail(f"{name}: a {devices[name]['model']} where the placement expects {model}")
    for name in present(lists["sg13_lv_nmos"], devices) + present(PMOS_ROW, devices):
        kind, bulk = devices[name]["model"], devices[name]["nodes"][3]
        if bulk != ("vss" if kind.endswith("nmos") else "vdd"):
            fail(f"{name}: bulk {bulk} cannot be drawn (NMOS bulk = substrate = vss, "
                 "PMOS bulk = NWell = vdd)")
    if sum(d["model"] == "cap_cmim" for d in devices.values()) != 1:
        fail("the layout draws exactly one cap_cmim")


# ---------------------------------------------------------------- transistors

class Term:
    """A place to land a vertical Metal3 line: net, layer, allowed x range, y."""

    def __init__(self, net, layer, xlo, xhi, y):
        self.net, self.layer, self.xlo, self.xhi, self.y = net, layer, xlo, xhi, y


def mos_cell(cv, dev):
    kind = "nmos" if dev["model"].endswith("nmos") else "pmos"
    return cv.pcell(kind, w=f"{dev['w']:g}u", l=f"{dev['l']:g}u", ng=str(dev["ng"]), m="1")


def assign_lines(devices):
    """Verticals per diffusion terminal, (drain, source), on each MOS: one per LINE_W of width on
    a net that is some device's source (a supply, or a stack's middle node), one elsewhere."""
    mos = {n: d for n, d in devices.items() if d["model"].startswith("sg13_lv_")}
    sources = {d["nodes"][2] for d in mos.values()}
    for dev in mos.values():
        n = max(1, int(dev["w"] // LINE_W))
        dev["lines"] = (n if dev["nodes"][0] in sources else 1, n)


def mos_width(cv, dev):
    """Slot width: the Activ width, at least room for the device's verticals (its gate's and
    its diffusion lines) a pitch apart and 0.2 in from the slot's sides."""
    activ = cv.shapes_of(mos_cell(cv, dev), "Activ")[0]
    return max(activ.width(), (1 + sum(dev["lines"])) * V_PITCH + 0.2)


def draw_gate_bar(cv, slot, fingers, y0):
    """Poly bar below the Activ joining all fingers, one contact per finger, Metal1 over it.
    Each finger is drawn down to the bar: a narrow device's fingers end above it."""
    cv.box("GatPoly", slot[0], y0 + POLY_BAR[0], slot[1], y0 + POLY_BAR[1])
    for f in fingers:
        cv.box("GatPoly", f.left, y0 + POLY_BAR[0], f.right, f.bottom)
        cx = f.center().x
        cv.box("Cont", cx - 0.08, y0 + GATE_CONT[0], cx + 0.08, y0 + GATE_CONT[1])
    cv.box("Metal1", slot[0], y0 + GATE_BAR[0], slot[1], y0 + GATE_BAR[1])


def draw_drain_bar(cv, slot, drains, y0, w):
    """Drain strips (odd strips) run up into a Metal1 bar above the Activ."""
    for s in drains:
        cv.box("Metal1", s.left, s.top, s.right, y0 + w + DRAIN_BAR[1])
    return cv.box("Metal1", slot[0], y0 + w + DRAIN_BAR[0], slot[1], y0 + w + DRAIN_BAR[1])


def draw_source_bus(cv, slot, sources, y0, w):
    """Source strips (even strips) join on a Metal2 bus across the middle of the Activ. Each strip
    spans the full height w: a narrow device's strip with its via pad is below M1.d's 0.09 um2."""
    ym = y0 + w / 2
    for s in sources:
        cv.box("Metal1", s.left, y0, s.right, y0 + w)
        cv.via("Metal1", "Metal2", s.center().x, ym)
    cv.box("Metal2", slot[0], ym - 0.15, slot[1], ym + 0.15)


def draw_mos(cv, name, dev, x0, y0):
    """One transistor with Activ bottom at y0 (a narrow one centred in MIN_ACTIV_H above y0) in a
    slot starting at x0; returns terminals."""
    cell = mos_cell(cv, dev)
    activ = cv.shapes_of(cell, "Activ")[0]
    width = mos_width(cv, dev)
    w = max(activ.height(), MIN_ACTIV_H)   # finger width as drawn, or the height it is centred in
    trans = pya.DTrans(snap(x0 + (width - activ.width()) / 2 - activ.left),
                       snap(y0 + (w - activ.height()) / 2 - activ.bottom))
    cv.place(cell, trans.disp.x, trans.disp.y)
    slot = (x0, x0 + width)
    strips = cv.shapes_of(cell, "Metal1", trans)
    fingers = cv.shapes_of(cell, "GatPoly", trans)
    draw_gate_bar(cv, slot, fingers, y0)
    cv.marks["drain_bar:" + name] = draw_drain_bar(cv, slot, strips[1::2], y0, w)
    draw_source_bus(cv, slot, strips[0::2], y0, w)
    return mos_terms(dev, slot, y0, w)


def mos_terms(dev, slot, y0, w):
    """The gate's terminal spans the slot; the drain's and the source's lines each get an equal
    share of it, so several lines of one terminal spread along its bar or bus."""
    d, g, s, _ = dev["nodes"]
    lo, hi = slot[0] + 0.2, slot[1] - 0.2
    terms = [Term(g, "Metal1", lo, hi, y0 + sum(GATE_BAR) / 2)]
    for net, layer, y, n in ((d, "Metal1", y0 + w + sum(DRAIN_BAR) / 2, dev["lines"][0]),
                             (s, "Metal2", y0 + w / 2, dev["lines"][1])):
        share = (hi - lo) / n
        terms += [Term(net, layer, lo + i * share, lo + (i + 1) * share, y) for i in range(n)]
    return terms


def draw_row(cv, devices, names, x0, y0):
    """A row of transistors sharing the Activ bottom y0; returns (terminals, right edge)."""
    terms, x = [], x0
    for name in present(names, devices):
        terms += draw_mos(cv, name, devices[name], x, y0)
        x += mos_width(cv, devices[name]) + SLOT_GAP
    return terms, x - SLOT_GAP


def row_height(devices, names):
    """Activ height of the widest finger in the row."""
    fingers = [devices[n]["w"] / devices[n]["ng"] for n in present(names, devices)]
    return max([MIN_ACTIV_H] + fingers)


# ---------------------------------------------------------------- resistors and Cc

def draw_rppd(cv, dev, x0, yc):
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

def line_span(y, trunk):
    """A vertical line's y extent as drawn: 0.1 beyond the via at each end, and at least 0.6
    long in all (M3.d area), so the router keeps its gap to the metal that is really there."""
    lo, hi = sorted((y, trunk))
    return min(lo, hi - 0.4) - 0.1, max(hi, lo + 0.4) + 0.1


def assign_columns(terms, trunk_y):
    """Give each terminal a vertical line x inside its range, a pitch from any line it meets."""
    placed = []
    for t in sorted(terms, key=lambda t: (t.xhi - t.xlo, t.xlo)):
        lo, hi = line_span(t.y, trunk_y[t.net])
        x = snap(t.xlo)
        while x <= t.xhi + 1e-9:
            if all(abs(x - px) >= V_PITCH - 1e-9 or hi + V_YGAP < plo or phi + V_YGAP < lo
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
        cv.box("Metal3", x - V_WIDTH / 2, lo, x + V_WIDTH / 2, hi)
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
    for names in [row for row in NMOS_ROWS if present(row, devices)]:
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
    cc = next(d for d in devices.values() if d["model"] == "cap_cmim")
    terms, ptap = build_nmos(cv, devices)
    nets = {t.net for t in terms} | {n for d in devices.values() for n in d["nodes"]}
    band = len(nets) * T_PITCH
    trunk_y = trunk_rows(nets, max(0.0, snap(ptap.center().y - band / 2)))
    p_terms, well, y_prow = build_pmos(cv, devices, snap(ptap.top + WELL_GAP))
    res_terms, res_right = [], well.right
    for name in present(RES_ROW, devices):
        t, box = draw_rppd(cv, devices[name], res_right + 2.0, y_prow)
        res_terms, res_right = res_terms + t, box.right
    cc_terms, _ = draw_cc(cv, cc, max(ptap.right, res_right) + 5.0, well.top,
                          strap=(fault != "cc_open"))
    placed = assign_columns(terms + p_terms + res_terms + cc_terms, trunk_y)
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
    assign_lines(devices)
    cv = cvs.Canvas(CELL, "udamp_ota.py")
    cv.marks = {}   # named shapes the faults edit
    trunks = build(cv, devices, fault)
    if fault in FAULT_EDITS:
        FAULT_EDITS[fault](cv, trunks)
    bbox = cv.finish(out)
    print(f"{CELL}: {bbox.width():.2f} x {bbox.height():.2f} um ({bbox.area():.0f} um2), "
          f"fault={fault}, wrote {out}")


main()
