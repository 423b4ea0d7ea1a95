"""Geometric sign-off of tiles: signoff/tile_geometry.py measures synthetic GDS files that this
test draws with KLayout ($PYTHON_EXE), and udamp.tile.geometry judges the facts against the
request. Every check has a case that passes and a case just past its limit that fails: the
centroid at exactly the tolerance and one 0.005 um grid step of one unit beyond it."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from udamp.tile import geometry, place

REPO = Path(__file__).parents[1]
SCRIPT = REPO / "signoff" / "tile_geometry.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOL_UM = 0.005   # the spec's tiles.centroid_tol_um: one grid step
CHECKS = {"pair": ("order", "dummies", "ring", "centroid", "counts"),
          "cap": ("counts", "centroid", "dummies", "order", "units")}

# Draws each job (top cell, boxes and texts in um) into its own GDS; run once for all cases.
BUILDER = """
import json, sys
import klayout.db as kdb
for job in json.load(open(sys.argv[1])):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(job["top"])
    for num, dt, x0, y0, x1, y1 in job["boxes"]:
        top.shapes(ly.layer(num, dt)).insert(kdb.DBox(x0, y0, x1, y1))
    for num, dt, text, x, y in job["texts"]:
        top.shapes(ly.layer(num, dt)).insert(kdb.DText(text, kdb.DTrans(x, y)))
    ly.write(job["gds"])
"""

L = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
     "MIM": 36, "Metal5": 67, "TopMetal1": 126, "Vmim": 129}
TEXT = 25


class Drawing:
    def __init__(self):
        self.boxes, self.texts = [], []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append([L[layer], 0, *(round(v, 4) for v in (x0, y0, x1, y1))])

    def label(self, layer, net, x, y):
        self.texts.append([L[layer], TEXT, net, round(x, 4), round(y, 4)])

    def ring(self, x0, y0, x1, y1, gap_layers=()):
        """A ptap ring 0.36 um wide (Activ, Metal1, Cont, pSD 0.1 beyond), labelled b on Metal1;
        gap_layers are cut across the right side."""
        width = 0.36
        for layer in ("Activ", "Metal1", "pSD"):
            g = 0.1 if layer == "pSD" else 0.0
            a, b, c, d, w = x0 - g, y0 - g, x1 + g, y1 + g, width + 2 * g
            self.box(layer, a, b, c, b + w)
            self.box(layer, a, d - w, c, d)
            self.box(layer, a, b, a + w, d)
            if layer in gap_layers:   # right side in two pieces, 0.5 um apart
                mid = (b + d) / 2
                self.box(layer, c - w, b, c, mid - 0.25)
                self.box(layer, c - w, mid + 0.25, c, d)
            else:
                self.box(layer, c - w, b, c, d)
        x = x0 + 0.3
        while x < x1 - 0.3:
            self.box("Cont", x - 0.08, y0 + 0.1, x + 0.08, y0 + 0.26)
            x += 0.4
        self.label("Metal1", "b", (x0 + x1) / 2, y0 + 0.18)


PITCH = 2.0
RING_Y0 = -3.0


def draw_gate(d, x, letter, w, l, contact=True, label_b=False):
    """One transistor: its own Activ, a poly gate (l along x, w along y), S/D contacts, the gate
    contact and a Metal1 pad; A and B drop a Via1 to their Metal2 bar, D runs down to the ring."""
    left = round(x - l / 2, 3)
    d.box("Activ", left - 0.3, 0, left + l + 0.3, w)
    d.box("GatPoly", left, -0.6, left + l, w + 0.2)
    for cx in (left - 0.15, left + l + 0.15):
        d.box("Cont", cx - 0.08, w / 2 - 0.08, cx + 0.08, w / 2 + 0.08)
        d.box("Metal1", cx - 0.12, 0.2, cx + 0.12, w - 0.2)
    if contact:
        d.box("Cont", x - 0.08, -0.5, x + 0.08, -0.34)
    bottom = {"A": -1.3, "B": -2.0, "D": RING_Y0 + 0.2}[letter]
    d.box("Metal1", x - 0.2, bottom, x + 0.2, -0.25)
    if letter in "AB":
        y = -1.1 if letter == "A" else -1.8
        d.box("Via1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if label_b:
        d.label("Metal1", "b", x, -0.5)


def pair_job(row, w=2.0, l=1.0, shift=None, size=None, floating=(), gap=(), outside_last=False):
    """A pair row: gates PITCH apart (shift: {index: dx}, size: {index: (w, l)}), straps to the
    Metal2 bars ga and gb, dummies tied to the ptap ring. outside_last: the ring closes before
    the last gate, which sits outside it."""
    shift, size = shift or {}, size or {}
    d = Drawing()
    xs = [i * PITCH + shift.get(i, 0.0) for i in range(len(row))]
    inside = xs[:-1] if outside_last else xs
    ring_x1 = inside[-1] + PITCH
    if outside_last:
        xs[-1] = ring_x1 + PITCH
    for i, (x, g) in enumerate(zip(xs, row)):
        gw, gl = size.get(i, (w, l))
        draw_gate(d, x, g, gw, gl, contact=i not in floating, label_b=outside_last and i == len(row) - 1)
    for g, (y, net) in {"A": (-1.1, "ga"), "B": (-1.8, "gb")}.items():
        gx = [x for x, c in zip(xs, row) if c == g]
        if gx:
            d.box("Metal2", min(gx) - 0.3, y - 0.15, max(gx) + 0.3, y + 0.15)
            d.label("Metal2", net, (min(gx) + max(gx)) / 2, y)
    d.ring(-PITCH, RING_Y0, ring_x1, w + 1.0, gap_layers=gap)
    return d


def cap_job(grid, side, shift=None, size=None, nets=None, omit=(), no_vmim=()):
    """MIM units on a pitch of side + 2 um, keyed (column, row) from the bottom left: Metal5
    plate 0.6 beyond the MIM, TopMetal1 over it joined by a Vmim, each plate labelled."""
    shift, size, nets = shift or {}, size or {}, nets or {}
    plates = {"A": ("ta", "ba"), "B": ("tb", "bb"), "D": ("dmy", "dmy")}
    d = Drawing()
    pitch = side + 2.0
    for r, row in enumerate(grid):
        for c, g in enumerate(row):
            if (c, r) in omit:
                continue
            dx, dy = shift.get((c, r), (0.0, 0.0))
            x0, y0 = c * pitch + dx, r * pitch + dy
            s = size.get((c, r), side)
            d.box("MIM", x0, y0, x0 + s, y0 + s)
            d.box("Metal5", x0 - 0.6, y0 - 0.6, x0 + s + 0.6, y0 + s + 0.6)
            d.box("TopMetal1", x0 + 0.3, y0 + 0.3, x0 + s - 0.3, y0 + s - 0.3)
            if (c, r) not in no_vmim:
                d.box("Vmim", x0 + 0.7, y0 + 0.7, x0 + 1.12, y0 + 1.12)
            top, bottom = nets.get((c, r), plates[g])
            d.label("TopMetal1", top, x0 + 0.5, y0 + 0.5)
            d.label("Metal5", bottom, x0 - 0.3, y0 + s / 2)
    return d


def shorted_gates():
    """ABBA with a Metal1 bar across the gate pads of gates 1 and 2: ga and gb one net."""
    d = pair_job("ABBA")
    d.box("Metal1", 0.0, -0.9, PITCH, -0.7)
    return d


T2 = place.pair("ABBA", 2)                      # ABBA
T2D = place.pair("ABBA", 2, dummies=True)       # DABBAD
T4 = place.pair("ABBA", 4)                      # ABBAABBA
T4D = place.pair("ABBA", 4, dummies=True)       # DABBAABBAD
TP = place.pair("ABAB", 4, device="sg13_lv_pmos", w=3e-6, l=0.5e-6)   # ABABBABA
C4 = place.cap(count=4, side_um=2.0)            # AB BA
C4D = place.cap(count=4, dummies=True, side_um=2.0)   # DDDD DABD DBAD DDDD
C8D = place.cap(count=8, dummies=True, side_um=2.0)   # DDDDDD DAABBD DBBAAD DDDDDD
C17 = place.cap(count=8, ratio="1:7", dummies=True, side_um=2.0)   # 7 x 5 with holes

# name: (tile, drawing, checks that must fail; every other check must pass)
CASES = {
    "pair_good": (T4D, pair_job(T4D.row), set()),
    "pair_plain": (T2, pair_job(T2.row), set()),
    "pair_pmos_abab": (TP, pair_job(TP.row, w=3.0, l=0.5), set()),
    # A gates at 0 and 6 um, B at 2 and 4: moving one A by 0.010 puts the A centroid 0.005 right
    "pair_centroid_at_limit": (T2, pair_job(T2.row, shift={3: 0.010}), set()),
    "pair_centroid_past_limit": (T2, pair_job(T2.row, shift={3: 0.015}), {"centroid"}),
    "pair_centroid_b_at_limit": (T2, pair_job(T2.row, shift={2: 0.010}), set()),
    "pair_centroid_b_past_limit": (T2, pair_job(T2.row, shift={2: 0.015}), {"centroid"}),
    "pair_order_aabb": (T2, pair_job("AABB"), {"order", "centroid"}),
    "pair_dummy_missing": (T2D, pair_job("DABBA"), {"order", "dummies"}),
    "pair_ring_gap": (T2D, pair_job(T2D.row, gap=("Activ", "Metal1", "pSD")), {"ring"}),
    "pair_ring_gap_metal1": (T2D, pair_job(T2D.row, gap=("Metal1",)), {"ring"}),
    "pair_ring_gap_activ": (T2D, pair_job(T2D.row, gap=("Activ",)), {"ring"}),
    "pair_gate_outside_ring": (T2D, pair_job(T2D.row, outside_last=True), {"ring"}),
    "pair_floating_gate": (T2D, pair_job(T2D.row, floating={2}), {"order", "centroid", "counts"}),
    "pair_gates_shorted": (T2, shorted_gates(), {"order", "centroid", "counts"}),
    "pair_wrong_count": (T4, pair_job(T2.row), {"order", "counts"}),
    "pair_wrong_w": (T2, pair_job(T2.row, size={1: (2.005, 1.0)}), {"counts"}),
    "pair_narrow_w": (T2, pair_job(T2.row, size={2: (1.995, 1.0)}), {"counts"}),
    "pair_wrong_l": (T2, pair_job(T2.row, size={1: (2.0, 1.005)}), {"counts"}),
    "pair_short_l": (T2, pair_job(T2.row, size={0: (2.0, 0.995)}), {"counts"}),
    "cap_good": (C4D, cap_job(C4D.grid, 2.0), set()),
    "cap_plain": (C4, cap_job(C4.grid, 2.0), set()),
    "cap_ratio_holes": (C17, cap_job(C17.grid, 2.0), set()),
    # two A units: moving one by 0.010 moves the A centroid 0.005 (the limit), 0.015 past it
    "cap_centroid_x_at_limit": (C4D, cap_job(C4D.grid, 2.0, shift={(1, 1): (0.010, 0)}), set()),
    "cap_centroid_x_past_limit": (C4D, cap_job(C4D.grid, 2.0, shift={(1, 1): (0.015, 0)}),
                                  {"centroid"}),
    "cap_centroid_y_at_limit": (C4D, cap_job(C4D.grid, 2.0, shift={(2, 2): (0, -0.010)}), set()),
    "cap_centroid_y_past_limit": (C4D, cap_job(C4D.grid, 2.0, shift={(2, 2): (0, -0.015)}),
                                  {"centroid"}),
    "cap_centroid_x_past_limit_left": (C4D, cap_job(C4D.grid, 2.0, shift={(2, 2): (-0.015, 0)}),
                                       {"centroid"}),
    "cap_centroid_y_past_limit_up": (C4D, cap_job(C4D.grid, 2.0, shift={(1, 1): (0, 0.015)}),
                                     {"centroid"}),
    "cap_swapped_unit": (C8D, cap_job(("DDDDDD", "DBABAD", "DBBAAD", "DDDDDD"), 2.0),
                         {"order", "centroid"}),
    "cap_dummy_missing": (C4D, cap_job(C4D.grid, 2.0, omit={(0, 0)}), {"counts", "dummies", "order"}),
    "cap_ring_unit_active": (C4D, cap_job(("DDDD", "ADBD", "DBAD", "DDDD"), 2.0),
                             {"dummies", "order", "centroid"}),
    "cap_wrong_count": (C4D, cap_job(("DDDD", "DAAD", "DBAD", "DDDD"), 2.0),
                        {"counts", "order", "centroid"}),
    "cap_plates_disagree": (C4D, cap_job(C4D.grid, 2.0, nets={(1, 1): ("ta", "bb")}),
                            {"counts", "order", "centroid"}),
    "cap_top_floating": (C4D, cap_job(C4D.grid, 2.0, no_vmim={(1, 1)}), {"counts", "order", "centroid"}),
    "cap_one_unit_wrong_size": (C4D, cap_job(C4D.grid, 2.0, size={(2, 1): 2.005}), {"units"}),
    "cap_all_units_wrong_size": (C4, cap_job(C4.grid, 2.005), {"units"}),
}


def run_script(*args):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)


def build(tmp: Path, jobs: dict[str, Drawing]) -> dict[str, Path]:
    spec = [{"gds": str(tmp / f"{name}.gds"), "top": name, "boxes": d.boxes, "texts": d.texts}
            for name, d in jobs.items()]
    (tmp / "jobs.json").write_text(json.dumps(spec))
    (tmp / "build.py").write_text(BUILDER)
    proc = subprocess.run([PYTHON_EXE, str(tmp / "build.py"), str(tmp / "jobs.json")],
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stderr
    return {name: tmp / f"{name}.gds" for name in jobs}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Facts of every case: drawn in one KLayout run, measured one GDS at a time."""
    tmp = tmp_path_factory.mktemp("tiles")
    gds = build(tmp, {name: d for name, (_, d, _) in CASES.items()})
    out = {}
    for name, path in gds.items():
        proc = run_script(path, name, tmp / f"{name}.json")
        assert proc.returncode == 0, proc.stderr
        out[name] = json.loads((tmp / f"{name}.json").read_text())
    return out


@pytest.mark.parametrize("name", CASES)
def test_checks_pass_and_fail_as_expected(measured, name):
    tile, _, must_fail = CASES[name]
    checks = geometry.check(tile, measured[name], TOL_UM)
    assert [c.name for c in checks] == list(CHECKS[tile.kind])
    failed = {c.name for c in checks if not c.passed}
    assert failed == must_fail, "\n".join(f"{c.name}: {c.passed} {c.detail}" for c in checks)
    assert all(c.detail for c in checks)


def detail(measured, name, check):
    tile = CASES[name][0]
    return next(c.detail for c in geometry.check(tile, measured[name], TOL_UM) if c.name == check)


def test_pair_facts_measured(measured):
    facts = measured["pair_good"]
    assert facts["kind"] == "pair" and facts["units"] == []
    ch = facts["channels"]
    assert [c["gate_net"] for c in ch] == ["b", "ga", "gb", "gb", "ga", "ga", "gb", "gb", "ga", "b"]
    assert [c["x_um"] for c in ch] == [i * PITCH for i in range(10)]
    assert {(c["w_um"], c["l_um"], c["y_um"]) for c in ch} == {(2.0, 1.0, 1.0)}
    assert all(c["inside_ring"] for c in ch)
    ring = facts["ring"]
    assert ring == {"activ_closed": True, "metal1_closed": True, "closed": True, "all_inside": True,
                    "bbox_um": [-2.0, -3.0, 20.0, 3.0]}


def test_ring_facts_of_faults(measured):
    assert measured["pair_ring_gap"]["ring"]["activ_closed"] is False
    gap_m1 = measured["pair_ring_gap_metal1"]["ring"]
    assert (gap_m1["activ_closed"], gap_m1["metal1_closed"], gap_m1["closed"]) == (True, False, False)
    outside = measured["pair_gate_outside_ring"]
    assert [c["inside_ring"] for c in outside["channels"]] == [True] * 5 + [False]
    assert outside["channels"][-1]["gate_net"] == "b"
    assert "gate 6 of 6 (x = 12 um) is outside the ring" in detail(measured, "pair_gate_outside_ring", "ring")


def test_floating_gate_is_named(measured):
    assert measured["pair_floating_gate"]["channels"][2]["gate_net"] is None
    text = detail(measured, "pair_floating_gate", "order")
    assert "gates left to right DA-BAD, asked DABBAD" in text
    assert "gate 3 of 6 (x = 4 um) floats" in text
    assert "gate 1 of 4 (x = 0 um) is on net 'ga,gb'" in detail(measured, "pair_gates_shorted", "order")


def test_centroid_detail_gives_both_and_the_difference(measured):
    assert detail(measured, "pair_centroid_past_limit", "centroid") == (
        "x centroid of A 3.0075 um, of B 3 um, difference 0.0075 um (limit 0.005 um)")
    assert "gate 2 of 4 (x = 2 um) is w 2.005 x l 1 um" in detail(measured, "pair_wrong_w", "counts")
    assert detail(measured, "pair_plain", "counts") == (
        "A 2 gates, B 2 (asked 2 each); all 4 gates w 2 x l 1 um as asked")
    assert "difference x 0.005 um, y 0 um" in detail(measured, "cap_centroid_x_at_limit", "centroid")


def test_cap_facts_measured(measured):
    facts = measured["cap_good"]
    assert facts["kind"] == "cap" and facts["channels"] == [] and facts["ring"] is None
    units = facts["units"]
    assert len(units) == 16 and {(u["w_um"], u["h_um"]) for u in units} == {(2.0, 2.0)}
    assert units[5] == {"x_um": 5.0, "y_um": 5.0, "w_um": 2.0, "h_um": 2.0,
                        "top_net": "ta", "bottom_net": "ba"}
    assert measured["cap_top_floating"]["units"][5]["top_net"] is None
    assert "top plate floating" in detail(measured, "cap_top_floating", "order")
    assert "top plate ta over bottom plate bb" in detail(measured, "cap_plates_disagree", "counts")


def test_missing_gds_and_top_cell_exit_2(tmp_path):
    proc = run_script(tmp_path / "none.gds", "none", tmp_path / "f.json")
    assert proc.returncode == 2 and "no GDS file" in proc.stderr
    gds = build(tmp_path, {"real": pair_job("ABBA")})["real"]
    proc = run_script(gds, "nokit", tmp_path / "f.json")
    assert proc.returncode == 2 and "no top cell 'nokit'" in proc.stderr and "real" in proc.stderr
    assert not (tmp_path / "f.json").exists()
    proc = run_script(gds)
    assert proc.returncode == 2 and "usage" in proc.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    proc = run_script(garbled, "real", tmp_path / "f.json")
    assert proc.returncode == 2 and "cannot read" in proc.stderr


def test_layer_numbers_match_the_generator():
    """The check keeps its own layer table; it must agree with layout/canvas.py."""
    code = ("import importlib.util, json, sys\n"
            "def load(p):\n"
            "    s = importlib.util.spec_from_file_location('m', p); m = importlib.util.module_from_spec(s)\n"
            "    s.loader.exec_module(m); return m.LAYERS\n"
            "a, b = load(sys.argv[1]), load(sys.argv[2])\n"
            "print(json.dumps({k: [list(a[k]), list(b[k])] for k in a if k in b}))\n")
    proc = subprocess.run([PYTHON_EXE, "-c", code, str(SCRIPT), str(REPO / "layout" / "canvas.py")],
                          capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stderr
    common = json.loads(proc.stdout)
    assert len(common) == 16 and all(a == b for a, b in common.values())


def test_facts_that_are_not_facts_are_refused(tmp_path):
    with pytest.raises(geometry.FactsError, match="no facts file"):
        geometry.read_facts(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(geometry.FactsError, match="is not JSON"):
        geometry.read_facts(tmp_path / "garbled.json")
    (tmp_path / "other.json").write_text('{"gates": []}')
    with pytest.raises(geometry.FactsError, match="not a tile_geometry facts file"):
        geometry.read_facts(tmp_path / "other.json")
