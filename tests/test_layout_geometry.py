"""The op-amp's geometric check: udamp.layout_geometry judges synthetic facts (each check passes on
the good row and fails just past its limit for its own reason: the centroids exactly at the
tolerance and one 0.005 um grid step beyond it), and signoff/cell_geometry.py measures a real GDS
(the op-amp drawn by `make geometry`, as it is and with each of its pair faults) into the facts
the judge reads."""
import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from udamp import layout_checks, layout_flow, layout_geometry as lg, spec as specmod
from udamp.tile.place import pair_row

REPO = specmod.REPO
SCRIPT = REPO / "signoff" / "cell_geometry.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOL = specmod.load().tiles.centroid_tol_um
GRID = 0.005         # the layout grid: one step past the tolerance must fail
NG = 4               # M1's fingers in the synthetic facts
PITCH = 1.0
NETS = {"A": "in_neg", "B": "in_pos", "D": "vss"}
PAIR_Y, MIRROR_Y, MIRROR_X0 = 2.0, 20.0, 40.0


def _channel(x, y, kind, gate, left, right):
    return {"x_um": x, "y_um": y, "w_um": 5.0, "l_um": 4.0, "type": kind, "gate_net": gate,
            "left_net": left, "right_net": right}


def _ring(kind, channels, box, metal1_closed=True):
    return {"type": kind, "bbox_um": box, "hole_bbox_um": [box[0] + 0.36, box[1] + 0.36, box[2] - 0.36, box[3] - 0.36],
            "metal1_closed": metal1_closed, "channels": channels}


def facts(row=None, mirror="ABBAABBAABBA"):
    """The op-amp as the judge sees it: the pair's row (letters by gate net) in its own ptap ring,
    the mirror (A: diode on $n1, B: drain $x) in an ntap ring, an outer ptap ring around everything
    with a bias device beside the pair."""
    row = row if row is not None else "D" + pair_row("ABBA", NG) + "D"
    chans = [_channel(i * PITCH, PAIR_Y, "nmos", NETS[g], "$tail", "$n1" if g == "A" else "$x")
             for i, g in enumerate(row)]
    chans += [_channel(MIRROR_X0 + i * PITCH, MIRROR_Y, "pmos", "$n1", "$n1" if g == "A" else "$x", "vdd")
              for i, g in enumerate(mirror)]
    chans.append(_channel(30.0, PAIR_Y, "nmos", "$nbias", "vss", "$tail"))
    pair = list(range(len(row)))
    mir = list(range(len(row), len(row) + len(mirror)))
    return {"channels": chans, "rings": [
        _ring("ptap", pair, [-2.0, -2.0, len(row) * PITCH + 1.0, 8.0]),
        _ring("ntap", mir, [MIRROR_X0 - 2, 15.0, MIRROR_X0 + len(mirror) * PITCH + 1.0, 25.0]),
        _ring("ptap", list(range(len(chans))), [-5.0, -5.0, 60.0, 30.0])]}


def judged(f, ng=NG):
    return {c.name: c for c in lg.checks(f, ng, TOL)}


def failing(f, ng=NG):
    return {name for name, c in judged(f, ng).items() if not c.passed}


def _move(f, letter, index, dx, y=PAIR_Y):
    """Shift the index-th channel of a letter (by gate net and row) along x."""
    net = NETS.get(letter)
    found = [ch for ch in f["channels"] if ch["y_um"] == y and (
        ch["gate_net"] == net if y == PAIR_Y else (ch["left_net"] == "$n1") == (letter == "A"))]
    found[index]["x_um"] = round(found[index]["x_um"] + dx, 6)
    return f


def test_the_good_layout_passes_every_check():
    checks = judged(facts())
    assert tuple(checks) == lg.CHECKS
    assert all(c.passed for c in checks.values()), checks
    assert "row left to right DABBAABBAD, expected DABBAABBAD" in checks["order"].detail
    assert "A (diode) 6 gates, B 6" in checks["mirror"].detail


@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)])
def test_the_pair_centroid_at_the_tolerance_passes_and_one_grid_step_past_fails(steps, passes):
    # one of the four A gates moved by 4 x the centroid shift
    f = _move(facts(), "A", 0, NG * (TOL + (steps - 1) * GRID))
    assert failing(f) == (set() if passes else {"centroid"})
    if not passes:
        assert f"difference {TOL + GRID:g} um (limit {TOL:g} um)" in judged(f)["centroid"].detail


def test_a_row_drawn_aabb_fails_its_order():
    checks = judged(facts(row="DAABBAABBD"))
    assert not checks["order"].passed and checks["dummies"].passed and checks["ring"].passed
    assert "row left to right DAABBAABBD, expected DABBAABBAD" in checks["order"].detail
    assert not checks["centroid"].passed   # AABB moves B a gate pitch right of A: information


@pytest.mark.parametrize("row, end", [("DABBAABBA", "right end A"), ("ABBAABBAD", "left end A")])
def test_a_dummy_missing_at_either_end_fails(row, end):
    checks = judged(facts(row=row))
    assert failing(facts(row=row)) == {"order", "dummies"}
    assert end in checks["dummies"].detail


def test_an_open_pair_ring_leaves_only_the_outer_ring_which_is_not_the_pairs():
    f = facts()
    del f["rings"][0]          # the Activ ring has no hole: the facts list closed rings only
    checks = judged(f)
    assert failing(f) == {"ring"}   # the row, read in its band, is still DABBAABBAD
    assert "13 gate(s) off the pair's row" in checks["ring"].detail   # the mirror's 12 and the bias device
    assert "not the pair's own ring" in checks["ring"].detail


def test_with_no_closed_ring_at_all_the_ring_fails_and_the_row_still_reads_in_its_band():
    f = facts()
    f["rings"] = [r for r in f["rings"] if r["type"] == "ntap"]
    checks = judged(f)
    assert failing(f) == {"ring"}
    assert "no closed ptap ring" in checks["ring"].detail


def test_an_open_metal1_ring_fails():
    f = facts()
    f["rings"][0]["metal1_closed"] = False
    assert failing(f) == {"ring"}
    assert "Metal1 over it is open" in judged(f)["ring"].detail


def test_the_only_closed_ring_around_the_pair_holding_another_gate_fails():
    f = facts()
    f["channels"][-1]["x_um"] = 10.0     # the bias device moved into the pair's ring, beside a dummy
    f["rings"][0]["channels"].append(len(f["channels"]) - 1)
    checks = judged(f)
    assert failing(f) == {"ring"} and "1 gate(s) off the pair's row" in checks["ring"].detail
    assert "(10, 2) um on net $nbias" in checks["ring"].detail


@pytest.mark.parametrize("net, reason", [("$tail", "is on net $tail, not in_neg, in_pos or vss"), (None, "floats")])
def test_a_gate_on_another_net_or_floating_fails_the_order(net, reason):
    f = facts()
    f["channels"][4]["gate_net"] = net   # the second A of the row
    checks = judged(f)
    assert not checks["order"].passed and reason in checks["order"].detail
    assert "DABB" + ("?" if net else "-") in checks["order"].detail
    assert checks["ring"].passed is (net is None)   # a floating gate is the row's; a gate on $tail is not


@pytest.mark.parametrize("steps, passes", [(1, True), (2, False)])
def test_the_mirror_centroid_at_the_tolerance_passes_and_one_grid_step_past_fails(steps, passes):
    f = _move(facts(), "A", 0, 6 * (TOL + (steps - 1) * GRID), y=MIRROR_Y)
    assert failing(f) == (set() if passes else {"mirror"})


def test_mirror_counts_unequal_fail_with_the_centroid_kept():
    f = facts()
    xs_b = [ch["x_um"] for ch in f["channels"] if ch["y_um"] == MIRROR_Y and ch["left_net"] == "$x"]
    f["channels"].append(_channel(sum(xs_b) / len(xs_b), MIRROR_Y + 6, "pmos", "$n1", "$x", "vdd"))
    checks = judged(f)
    assert failing(f) == {"mirror"}
    assert "B 7 (unequal counts)" in checks["mirror"].detail and "difference 0 um" in checks["mirror"].detail


def test_no_diode_connected_pmos_fails_the_mirror():
    f = facts(mirror="")
    assert failing(f) == {"mirror"}


def test_a_gds_without_the_pair_fails_every_check_saying_so():
    f = facts()
    for ch in f["channels"]:
        ch["gate_net"] = {"in_neg": "ga", "in_pos": "gb"}.get(ch["gate_net"], ch["gate_net"])
    checks = judged(f)
    assert not any(c.passed for c in checks.values())
    assert all("no input pair" in c.detail for c in checks.values())


def test_a_pmos_gate_on_in_pos_is_not_the_pair():
    f = facts()
    f["channels"][2]["type"] = "pmos"
    assert "order" in failing(f)


def test_an_odd_finger_count_fails_the_order_with_the_reason():
    checks = judged(facts(), ng=5)
    assert not checks["order"].passed and "ng=5" in checks["order"].detail


def test_m1_fingers_come_from_the_cell_netlist(tmp_path):
    cell = REPO / "cells" / "udamp_ota.spice"
    ng = next(i.params["ng"] for i in layout_checks.parse_subckt(cell).instances if i.name == "XM1")
    assert lg.pair_fingers(cell) == int(ng)
    other = tmp_path / "c.spice"
    other.write_text(".subckt c a b\nXM2 a b a a sg13_lv_nmos w=1u l=1u ng=2 m=1\n.ends c\n")
    with pytest.raises(layout_checks.InputError, match="no XM1"):
        lg.pair_fingers(other)


def test_missing_or_foreign_facts_give_no_verdict(tmp_path):
    step = lg.judge(tmp_path)
    assert not step.passed and not step.reported and "make geometry" in step.detail
    (tmp_path / lg.FACTS_FILE).write_text(json.dumps({"top_cells": []}))
    step = lg.judge(tmp_path)
    assert not step.reported and "not a cell_geometry facts file" in step.detail


def test_the_flow_step_judges_the_facts_against_the_cell(tmp_path):
    ng = lg.pair_fingers(REPO / "cells" / "udamp_ota.spice")
    good = facts(row="D" + pair_row("ABBA", ng) + "D")
    path = tmp_path / lg.FACTS_FILE
    path.write_text(json.dumps(good))
    step = lg.judge(tmp_path)
    assert step.passed and step.reported and step.name == "geometry"
    bad = copy.deepcopy(good)
    bad["rings"][0]["metal1_closed"] = False
    path.write_text(json.dumps(bad))
    step = lg.judge(tmp_path)
    assert not step.passed and step.detail.startswith("ring: ")


# ---------------------------------------------------------------- the facts script on the op-amp's GDS

def _measure(gds, top, out):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), top, str(out)], capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)


# Cuts a gap across the Metal1 of the right side of a ring (its Activ stays closed): argv gds, out,
# then the gap's box in um. Flattened first, so no Metal1 of a subcell survives under the gap.
CUT_METAL1 = """
import sys
import klayout.db as kdb
ly = kdb.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
top.flatten(-1, True)
m1 = ly.layer(8, 0)
gap = kdb.DBox(*map(float, sys.argv[3:7])).to_itype(ly.dbu)
cut = kdb.Region(top.shapes(m1)) - kdb.Region(gap)   # computed before the layer is cleared
top.shapes(m1).clear()
top.shapes(m1).insert(cut)
ly.write(sys.argv[2])
"""
DRAWN = ("none", "pair_aabb", "pair_no_dummy", "pair_ring_open")
CELL = REPO / "cells" / "udamp_ota.spice"
CELL_NG = lg.pair_fingers(CELL)


def _draw(folder, fault):
    proc = layout_flow.make("geometry", folder, fault)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return json.loads((folder / lg.FACTS_FILE).read_text())


def _pair_ring(f):
    """The pair's own ring, read without the judge: the smaller of the two closed ptap rings around
    the input pair (the other is the op-amp's outer ring)."""
    pair = {i for i, ch in enumerate(f["channels"]) if ch["gate_net"] in ("in_neg", "in_pos")}
    around = [r for r in f["rings"] if r["type"] == "ptap" and pair <= set(r["channels"])]
    assert len(around) == 2, around
    return min(around, key=lambda r: len(r["channels"]))


@pytest.fixture(scope="module")
def op_amp(tmp_path_factory):
    """The op-amp drawn by `make geometry` as it is and with each pair fault, plus its good GDS with
    the pair ring's Metal1 cut; each measured by signoff/cell_geometry.py."""
    # The kit's PCell library writes fixed-name files into the temp folder as KLayout starts and
    # deletes them: two starts at once collide ("PCell SG13_dev.nmos not found"). signoff/layout.mk
    # gives the draw no temp folder of its own, so the draws run one after another in this one.
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("TMPDIR", str(tmp_path_factory.mktemp("tmp")))
        out = {fault: _draw(tmp_path_factory.mktemp(fault), fault) for fault in DRAWN}
    good = Path(out["none"]["gds"])
    _, bottom, right, top = _pair_ring(out["none"])["bbox_um"]
    gap = (right - 0.5, (bottom + top) / 2 - 0.5, right, (bottom + top) / 2 + 0.5)   # 1 um high
    cut = tmp_path_factory.mktemp("m1_open") / good.name
    subprocess.run([PYTHON_EXE, "-c", CUT_METAL1, str(good), str(cut), *map(str, gap)],
                   check=True, timeout=300, stdin=subprocess.DEVNULL)
    proc = _measure(cut, layout_flow.CELL, cut.with_suffix(".json"))
    assert proc.returncode == 0, proc.stderr
    out["m1_open"] = json.loads(cut.with_suffix(".json").read_text())
    return out


def _device(name):
    """(width of one finger in um, length in um, fingers) of a device of the cell netlist."""
    inst = next(i for i in layout_checks.parse_subckt(CELL).instances if i.name == name)
    w, l, ng = (layout_checks.spice_number(inst.params[k]) for k in ("w", "l", "ng"))
    return round(w / ng * 1e6, 4), round(l * 1e6, 4), int(ng)


def _finger(name):
    return _device(name)[:2]


def _sides(ch):
    return sorted([ch["left_net"], ch["right_net"]])


def test_the_facts_read_the_pair_tiles_row_nets_and_ring(op_amp):
    f = op_amp["none"]
    chans = f["channels"]
    ring = _pair_ring(f)
    row = [chans[i] for i in sorted(ring["channels"], key=lambda i: chans[i]["x_um"])]
    assert all(ch["type"] == "nmos" for ch in row)
    letters = "".join({net: g for g, net in NETS.items()}[ch["gate_net"]] for ch in row)
    assert letters == "D" + pair_row("ABBA", CELL_NG) + "D"
    assert {(ch["w_um"], ch["l_um"]) for ch in row} == {_finger("XM1")} == {_finger("XMd1")}
    # n1, x and tail carry no label: nets compare by equality, as the facts name them ($<id>);
    # the first core gate (an A) has the tail on its outer side
    tail = row[1]["left_net"]
    n1 = next(n for n in _sides(row[letters.index("A")]) if n != tail)
    x = next(n for n in _sides(row[letters.index("B")]) if n != tail)
    assert None not in (tail, n1, x) and len({tail, n1, x, "vss"}) == 4
    # each gate between its own drain and the tail; a dummy's strips both on the ring's vss
    sides = {"A": sorted([tail, n1]), "B": sorted([tail, x]), "D": ["vss", "vss"]}
    for g, ch in zip(letters, row):
        assert _sides(ch) == sides[g], ch
    assert ring["metal1_closed"]
    box, hole = ring["bbox_um"], ring["hole_bbox_um"]
    assert [h - b for h, b in zip(hole[:2], box[:2])] == [pytest.approx(0.36)] * 2
    assert [b - h for h, b in zip(hole[2:], box[2:])] == [pytest.approx(0.36)] * 2
    # the mirror: the PMOS gates on n1, the diode's (M3) between vdd and n1, M4's between vdd and x
    mirror = sorted((i for i, ch in enumerate(chans) if ch["type"] == "pmos" and ch["gate_net"] == n1),
                    key=lambda i: chans[i]["x_um"])
    assert "".join("A" if _sides(chans[i]) == sorted(["vdd", n1]) else
                   "B" if _sides(chans[i]) == sorted(["vdd", x]) else "?" for i in mirror) == \
        pair_row("ABBA", _device("XM3")[2])
    assert {(chans[i]["w_um"], chans[i]["l_um"]) for i in mirror} == {_finger("XM3")} == {_finger("XM4")}
    assert [r["channels"] for r in f["rings"] if r["type"] == "ntap" and r["metal1_closed"]
            and set(r["channels"]) == set(mirror)] == [sorted(mirror)]


def _renamed(f):
    """The channels with each unlabelled net ($<cluster id>, numbered afresh on every read) named by
    its first appearance, so two reads of the same nets compare equal."""
    names = {}

    def name(net):
        return names.setdefault(net, f"${len(names)}") if net and net.startswith("$") else net
    return [{**ch, **{k: name(ch[k]) for k in ("gate_net", "left_net", "right_net")}} for ch in f["channels"]]


def _without_pair_ring(f):
    ring = _pair_ring(f)
    return [r for r in f["rings"] if r is not ring]


def test_an_open_ring_in_the_gds_is_no_ring(op_amp):
    opened, good = op_amp["pair_ring_open"], op_amp["none"]
    assert opened["rings"] == _without_pair_ring(good)
    assert _renamed(opened) == _renamed(good)


def test_a_metal1_ring_cut_over_a_closed_activ_ring_reads_open(op_amp):
    cut, good = op_amp["m1_open"], op_amp["none"]
    ring = _pair_ring(cut)
    assert not ring["metal1_closed"] and ring["channels"] == _pair_ring(good)["channels"]
    assert _without_pair_ring(cut) == _without_pair_ring(good)   # the cut opened nothing else
    assert _renamed(cut) == _renamed(good)


def test_the_op_amps_gds_passes_every_geometric_check(op_amp):
    """From GDS to verdict: the op-amp as drawn passes the pair's four checks and the mirror's."""
    f = op_amp["none"]
    checks = {c.name: c for c in lg.checks(f, CELL_NG, TOL)}
    assert tuple(checks) == lg.CHECKS
    assert all(c.passed for c in checks.values()), checks
    assert f"row left to right DABBAABBAD, expected DABBAABBAD (M1 ng={CELL_NG})" in checks["order"].detail
    assert "left end D, right end D" in checks["dummies"].detail
    assert f"holding the row's {2 * CELL_NG + 2} gates alone" in checks["ring"].detail
    assert "difference 0 um" in checks["centroid"].detail
    mirror_ng = _device("XM3")[2]
    assert f"A (diode) {mirror_ng} gates, B {mirror_ng}, " in checks["mirror"].detail
    assert "difference 0 um" in checks["mirror"].detail
    step = lg.judge(Path(f["gds"]).parent)
    assert step.passed and step.reported


@pytest.mark.parametrize("drawn, fails, said", [
    ("pair_aabb", {"order", "centroid"}, {"order": "row left to right DAABBAABBD, expected DABBAABBAD",
                                          "centroid": f"um (limit {TOL:g} um)"}),
    ("pair_no_dummy", {"order", "dummies"}, {"order": "row left to right DABBAABBA, expected DABBAABBAD",
                                             "dummies": "left end D, right end A "}),
    ("pair_ring_open", {"ring"}, {"ring": "gate(s) off the pair's row, e.g. NMOS gate at"}),
    ("m1_open", {"ring"}, {"ring": "the Metal1 over it is open"})])
def test_the_judge_on_the_op_amps_gds_fails_each_fault_by_its_own_check(op_amp, drawn, fails, said):
    checks = {c.name: c for c in lg.checks(op_amp[drawn], CELL_NG, TOL)}
    assert {name for name, c in checks.items() if not c.passed} == fails, checks
    for name, text in said.items():
        assert text in checks[name].detail, checks[name].detail
    if drawn == "pair_ring_open":   # only the op-amp's outer ring is left around the pair
        assert "it is not the pair's own ring" in checks["ring"].detail


def test_the_facts_script_refuses_a_missing_gds_or_top_cell(tmp_path, op_amp):
    proc = _measure(tmp_path / "none.gds", "x", tmp_path / "f.json")
    assert proc.returncode == 2 and "no GDS file" in proc.stderr
    proc = _measure(op_amp["none"]["gds"], "no_such_cell", tmp_path / "f.json")
    assert proc.returncode == 2 and "no top cell 'no_such_cell'" in proc.stderr
    assert not (tmp_path / "f.json").exists()
