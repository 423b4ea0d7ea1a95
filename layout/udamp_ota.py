"""Layout of udamp_ota (two-stage Miller OTA, IHP SG13G2), drawn with the kit's SG13_dev PCells.

Run headless (make does, signoff/layout.mk):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/udamp_ota.py \
        -rd description=build/udamp_ota_floorplan.json -rd out=build/udamp_ota.gds -rd fault=none

What goes where comes from the floorplan description (udamp.floorplan, from the cell's netlist):
rows of slots bottom to top, each a transistor, a slice of one, or a pair tile. The tiles (the
input pair, ABBA with a dummy at each end in its ptap ring; the PMOS mirror in its ntap ring) are
drawn by the tile generator itself (layout/tile_pair.py) as child cells, so the op-amp's pair is
the tile the tile checks hold.
Floorplan, bottom to top: the NMOS rows in a ptap ring (the bias mirror's interdigitated slices;
the cascodes; the input pair with the switches and foot switches), then the PMOS row in an NWell
with an ntap ring; the resistors (Rz, then Rcas) to the right of the NWell, and Cc right of them,
over the part of the NMOS rows the pair's row leaves empty (no routing metal lies under it).
Routing scheme: every device terminal (gate bar, drain bar on Metal1, source bus on Metal2; a
tile's gate bars and Metal2 buses) drops a via stack to one vertical Metal3 line, and every net
owns one horizontal Metal4 trunk. A drain or source on a net that is some device's source (vss,
vdd, tail, the s nets between the current sources and their foot switches) drops one line per
LINE_W of the device's width instead. A via stack is a few vias of 9 ohm each (the kit's
extraction deck): one stack carrying the 8x output sink's current lifts its source above the diode
M6's and the mirror copies less; with lines in proportion to width the wiring drop follows the
current density, as the feet's own drops do, and the mirror ratios survive extraction.
Neighbouring transistors on one gate net share one gate bar and one line. Devices narrower than
MIN_ACTIV_H are drawn centred in that height.
The trunks lie over the NMOS rows (nothing else there uses Metal4), so no channel area is spent.
Metal3 runs only vertically and Metal4 only horizontally, so the only rule the router must keep
is that vertical lines overlapping in y, as drawn, sit a pitch apart in x.
Faults (-rd fault=...): cc_open, short, and the pair tile's own faults drawn in the op-amp's pair:
pair_spacing, pair_aabb, pair_no_dummy, pair_ring_open. Each is one small change of this layout.
"""

import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the tile generator and the drawing helpers sit beside this script; KLayout runs it as a file
sys.path.insert(0, os.path.join(ROOT, "layout"))
import canvas as cvs  # noqa: E402
import tile_pair  # noqa: E402

snap, RING_W = cvs.snap, cvs.RING_W

CELL = "udamp_ota"
# Faults of the input pair are the pair tile's own, drawn in the op-amp's pair (layout/tile_pair.py)
PAIR_FAULTS = {"pair_spacing": "spacing", "pair_aabb": "aabb", "pair_no_dummy": "no_dummy",
               "pair_ring_open": "ring_open"}
FAULTS = ("none", "cc_open", "short", *PAIR_FAULTS)
PORTS = ("in_pos", "in_neg", "out", "ibias", "en", "vdd", "vss")

# Trunks bottom to top: supplies next to their rings; the nets of the lower NMOS row low and those
# of Rz and Cc high, so the lines from Rz's heads (fixed in x, over the lower row's right-hand
# switches) end above every line from that row; x next to out for the short fault.
TRUNK_ORDER = ("vss", "s7", "s5", "s6", "en", "en_b", "out_src", "tail_src", "ibias", "nbias",
               "tail", "in_neg", "in_pos", "n1", "d6", "x", "out", "cz", "vdd")

# Geometry (um). Values carry the rule that sets them.
LINE_W = 8.0        # um of device width per vertical on a source net (assign_lines); at 6 um the
                    # output sink's foot fills the columns the PMOS row's en_b line passes through
SLOT_GAP = 1.0      # between neighbouring transistors or tiles in a row
PASS_LINES = 2      # columns a narrow transistor's slot keeps free for lines from other rows (a
                    # resistor's head, fixed in x, or a row above) to pass its own
STUB_CLEAR = 0.51   # a tile's gate-bar via stack from a drain stub crossing the bar: half the
                    # stack's 0.3 Metal2 pad + 0.21 (M2.b) + half the stub's 0.3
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


# ---------------------------------------------------------------- description

def read_floorplan():
    """The description (udamp.floorplan, JSON) named by `-rd description=PATH`."""
    path = str(globals().get("description") or "")
    if not path or not os.path.isfile(path):
        fail(f"no description file {path!r} (make writes it with python -m udamp.floorplan)")
    try:
        with open(path) as f:
            plan = json.load(f)
    except ValueError as exc:
        fail(f"description {path} is not JSON: {exc}")
    if not isinstance(plan, dict) or not {"devices", "tiles", "rows"} <= set(plan):
        fail(f"description {path} is not a floorplan (devices, tiles, rows)")
    return plan


def slot_device(devices, slot):
    """The device a slot draws: the whole device, or a slice of its fingers at the same width."""
    dev = dict(devices[slot["device"]])
    if slot["ng"] != dev["ng"]:
        dev["w"], dev["ng"] = snap(dev["w"] / dev["ng"] * slot["ng"]), slot["ng"]
    return dev


# ---------------------------------------------------------------- transistors

class Term:
    """A place to land a vertical Metal3 line: net, layer, allowed x range, y."""

    def __init__(self, net, layer, xlo, xhi, y):
        self.net, self.layer, self.xlo, self.xhi, self.y = net, layer, xlo, xhi, y


def mos_cell(cv, dev):
    kind = "nmos" if dev["model"].endswith("nmos") else "pmos"
    return cv.pcell(kind, w=f"{dev['w']:g}u", l=f"{dev['l']:g}u", ng=str(dev["ng"]), m="1")


def source_nets(devices):
    """Nets that are some MOS's source: a supply, or a stack's middle node (assign_lines)."""
    return {d["nodes"][2] for d in devices.values() if d["model"].startswith("sg13_lv_")}


def lines_of(width, on_source):
    return max(1, int(width // LINE_W)) if on_source else 1


def assign_lines(dev, sources):
    """Verticals per diffusion terminal, (drain, source), on a MOS as drawn: one per LINE_W of
    width on a net that is some device's source (a supply, or a stack's middle node), one elsewhere."""
    n = lines_of(dev["w"], True)
    dev["lines"] = (n if dev["nodes"][0] in sources else 1, n)


def mos_width(cv, dev):
    """Slot width: the Activ width, at least room for the device's verticals (its gate's and
    its diffusion lines) and PASS_LINES more a pitch apart, 0.2 in from the slot's sides."""
    activ = cv.shapes_of(mos_cell(cv, dev), "Activ")[0]
    return max(activ.width(), (1 + sum(dev["lines"]) + PASS_LINES) * V_PITCH + 0.2)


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
    draw_drain_bar(cv, slot, strips[1::2], y0, w)
    draw_source_bus(cv, slot, strips[0::2], y0, w)
    return mos_terms(dev, slot, y0, w)


def mos_terms(dev, slot, y0, w):
    """The gate's terminal spans the slot; the drain's and the source's lines each get an equal
    share of it, so several lines of one terminal spread along its bar or bus."""
    d, g, s, _ = dev["nodes"]
    lo, hi = slot[0] + 0.2, slot[1] - 0.2
    return ([Term(g, "Metal1", lo, hi, y0 + sum(GATE_BAR) / 2)]
            + spread(d, "Metal1", lo, hi, y0 + w + sum(DRAIN_BAR) / 2, dev["lines"][0])
            + spread(s, "Metal2", lo, hi, y0 + w / 2, dev["lines"][1]))


class MosSlot:
    """A transistor, or a slice of its fingers, in a row: extent below and above its Activ bottom."""

    def __init__(self, cv, name, dev):
        self.name, self.dev = name, dev
        self.width = mos_width(cv, dev)
        self.height = max(dev["w"] / dev["ng"], MIN_ACTIV_H)
        self.below, self.above = -GATE_BAR[0], self.height + DRAIN_BAR[1]

    def draw(self, cv, x0, y0):
        return draw_mos(cv, self.name, self.dev, x0, y0)


class TileSlot:
    """A pair tile (layout/tile_pair.py) drawn as a child cell from its description, with the
    op-amp's nets on its ports: da, db and s (Metal2 buses), ga and gb (Metal1 gate bars, crossed
    by the drain stubs), b (the ring's Metal1)."""

    def __init__(self, cv, entry, sources, fault="none"):
        self.entry, self.sources = entry, sources
        self.layout = tile_pair.PairLayout(entry["tile"], fault, parent=cv)
        self.ports = self.layout.draw()
        self.bbox = self.layout.cv.top.dbbox()
        self.width = self.bbox.width()
        self.below, self.above = -self.bbox.bottom, self.bbox.top   # the Activ bottom is y = 0

    def draw(self, cv, x0, y0):
        dx, dy = snap(x0 - self.bbox.left), snap(y0)
        cv.place(self.layout.cv.top, dx, dy)
        move = pya.DTrans(dx, dy)
        return self.terms({k: b.transformed(move) for k, b in self.ports.items()},
                          {k: [b.transformed(move).center().x for b in self.layout.terms[k]] for k in "AB"})

    def terms(self, ports, stubs):
        nets, t = self.entry["nets"], self.entry["tile"]
        width = 2 * t["fingers"] * t["w_um"]   # both devices: the source bus carries their sum
        terms = [self.gate_term(nets[g], ports[g], stubs[k]) for g, k in (("ga", "A"), ("gb", "B"))]
        for port in ("da", "db", "s"):
            n = lines_of(width, nets[port] in self.sources) if port == "s" else 1
            bus = ports[port]
            terms += spread(nets[port], "Metal2", bus.left + 0.2, bus.right - 0.2, bus.center().y, n)
        ring = ports["b"]
        terms.append(Term(nets["b"], "Metal1", ring.left + 0.5, ring.right - 0.5, ring.top - RING_W / 2))
        return terms

    @staticmethod
    def gate_term(net, bar, stubs):
        """The widest stretch of the gate bar no drain stub crosses: the stack's Metal2 pad lands there."""
        spans, x = [], bar.left + 0.2
        for c in sorted(stubs):
            spans.append((x, c - STUB_CLEAR))
            x = max(x, c + STUB_CLEAR)
        spans.append((x, bar.right - 0.2))
        lo, hi = max(spans, key=lambda s: s[1] - s[0])
        if hi < lo:
            fail(f"the {net} gate bar has no stretch free of drain stubs")
        return Term(net, "Metal1", lo, hi, bar.center().y)


def spread(net, layer, lo, hi, y, n):
    """n terminals sharing the stretch lo..hi of a bar or bus equally, so their lines spread along it."""
    share = (hi - lo) / n
    return [Term(net, layer, lo + i * share, lo + (i + 1) * share, y) for i in range(n)]


def make_slots(cv, plan, row, sources, fault):
    slots = []
    for slot in row:
        if "tile" in slot:
            tile_fault = PAIR_FAULTS.get(fault, "none") if slot["tile"] == "pair" else "none"
            slots.append(TileSlot(cv, plan["tiles"][slot["tile"]], sources, tile_fault))
        else:
            dev = slot_device(plan["devices"], slot)
            assign_lines(dev, sources)
            slots.append(MosSlot(cv, slot["device"], dev))
    return slots


def draw_rows(cv, rows, x0, y_bottom):
    """Rows of slots bottom to top from y_bottom, CLEAR apart; returns (terminals, right, top)."""
    terms, right, y = [], x0, y_bottom
    for slots in rows:
        y0 = snap(y + max(s.below for s in slots))
        x, gate = x0, None
        for s in slots:
            new = s.draw(cv, x, y0)
            gate = join_gates(cv, gate, s, new, x, y0)
            terms += new
            x += s.width + SLOT_GAP
        right = max(right, x - SLOT_GAP)
        y = snap(y0 + max(s.above for s in slots) + CLEAR)
    return terms, right, y - CLEAR


def join_gates(cv, gate, slot, new, x, y0):
    """Neighbouring transistors on one gate net share their gate bar: Metal1 across the gap, and one
    terminal spanning the run (a gate carries no current), so a row of slices of one mirror does
    not spend a vertical per slice. Returns the run's gate terminal (None after a tile)."""
    if not isinstance(slot, MosSlot):
        return None
    if gate is not None and gate.net == new[0].net:
        cv.box("Metal1", x - SLOT_GAP, y0 + GATE_BAR[0], x, y0 + GATE_BAR[1])
        gate.xhi = new.pop(0).xhi
        return gate
    return new[0]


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

def build_nmos(cv, plan, sources, fault):
    """NMOS rows inside a ptap ring whose lower left corner is the origin."""
    rows = [make_slots(cv, plan, row, sources, fault) for row in plan["rows"]["nmos"]]
    terms, right, top = draw_rows(cv, rows, RING_W + CLEAR + 0.2, RING_W + CLEAR)
    ring = pya.DBox(0, 0, snap(right + 0.2 + CLEAR + RING_W), snap(top + CLEAR + RING_W))
    cvs.tap_ring(cv, ring, ptype=True)
    terms.append(Term("vss", "Metal1", ring.left + 0.5, ring.right - 0.5, ring.top - RING_W / 2))
    return terms, ring


def build_pmos(cv, plan, sources, y_bottom):
    """PMOS rows in an NWell (bottom edge y_bottom) tied to vdd by an ntap ring; returns the
    terminals, the well and the first row's centre line (where the resistors lie)."""
    ring_y0 = y_bottom + NW_ENC
    rows = [make_slots(cv, plan, row, sources, "none") for row in plan["rows"]["pmos"]]
    y_first = ring_y0 + RING_W + CLEAR
    terms, right, top = draw_rows(cv, rows, RING_W + CLEAR + 0.2, y_first)
    ring = pya.DBox(0, ring_y0, snap(right + 0.2 + CLEAR + RING_W), snap(top + CLEAR + RING_W))
    cvs.tap_ring(cv, ring, ptype=False)
    e = ring.enlarged(NW_ENC, NW_ENC)
    well = cv.box("NWell", e.left, e.bottom, e.right, e.top)
    terms.append(Term("vdd", "Metal1", ring.left + 0.5, ring.right - 0.5,
                      ring.bottom + RING_W / 2))
    first = rows[0]
    y0 = y_first + max(s.below for s in first)
    return terms, well, snap(y0 + max(s.height for s in first if isinstance(s, MosSlot)) / 2)


def build(cv, plan, fault):
    """Whole cell; returns the Metal4 trunks by net."""
    devices = plan["devices"]
    sources = source_nets(devices)
    terms, ptap = build_nmos(cv, plan, sources, fault)
    nets = {t.net for t in terms} | {n for d in devices.values() for n in d["nodes"]}
    band = len(nets) * T_PITCH
    trunk_y = trunk_rows(nets, max(0.0, snap(ptap.center().y - band / 2)))
    p_terms, well, y_prow = build_pmos(cv, plan, sources, snap(ptap.top + WELL_GAP))
    res_terms, res_right = [], well.right
    for name in plan["resistors"]:
        t, box = draw_rppd(cv, devices[name], res_right + 2.0, y_prow)
        res_terms, res_right = res_terms + t, box.right
    cc_terms, _ = draw_cc(cv, devices[plan["cap"]], res_right + 5.0, well.top,
                          strap=(fault != "cc_open"))
    placed = assign_columns(terms + p_terms + res_terms + cc_terms, trunk_y)
    trunks = draw_routes(cv, placed, trunk_y)
    label_pins(cv, trunks)
    return trunks


# ---------------------------------------------------------------- faults

def fault_short(cv, trunks):
    """A Metal4 bridge between the adjacent trunks of x and out."""
    a, b = sorted((trunks["x"], trunks["out"]), key=lambda t: t.bottom)
    x = max(a.left, b.left) + 0.5
    if x + 0.5 > min(a.right, b.right) or b.bottom - a.top > T_PITCH:
        fail("short: the x and out trunks are not adjacent and overlapping")
    cv.box("Metal4", x, a.bottom, x + 0.5, b.top)


# ---------------------------------------------------------------- main

def main():
    fault = str(globals().get("fault") or "none")
    if fault not in FAULTS:
        fail(f"unknown fault {fault!r}; known faults: {', '.join(FAULTS)}")
    out = str(globals().get("out") or os.path.join(ROOT, "build", CELL + ".gds"))
    plan = read_floorplan()
    cv = cvs.Canvas(CELL, "udamp_ota.py")
    trunks = build(cv, plan, fault)
    if fault == "short":
        fault_short(cv, trunks)
    bbox = cv.finish(out)
    print(f"{CELL}: {bbox.width():.2f} x {bbox.height():.2f} um ({bbox.area():.0f} um2), "
          f"fault={fault}, wrote {out}")


main()
