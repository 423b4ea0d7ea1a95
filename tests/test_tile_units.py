"""Tile requests, descriptions and the netlister, without the layout tools: what is refused before
anything is drawn, and the common centroid of every arrangement, counted exactly."""
from fractions import Fraction

import pytest

from udamp import spec as specmod
from udamp.tile import netlist, place
from udamp.tile.place import TileError

SPEC = specmod.load()


@pytest.mark.parametrize("pattern, fingers, row", [
    ("ABBA", 2, "ABBA"), ("ABBA", 4, "ABBAABBA"), ("ABBA", 8, "ABBAABBAABBAABBA"),
    ("ABAB", 2, "ABBA"), ("ABAB", 4, "ABABBABA"), ("abab", 8, "ABABABABBABABABA")])
def test_rows_of_the_patterns(pattern, fingers, row):
    assert place.pair_row(pattern, fingers) == row


def test_the_issue_example_row_and_dummies():
    t = place.pair("ABBA", 4, True, "ptap")
    assert t.row == "DABBAABBAD" and t.device == "sg13_lv_nmos"


@pytest.mark.parametrize("guard, device", [("ntap", "sg13_lv_pmos"), ("ptap", "sg13_lv_nmos"), (None, "sg13_lv_nmos")])
def test_the_guard_picks_the_device_it_suits(guard, device):
    assert place.pair("ABBA", 4, True, guard).device == device


@pytest.mark.parametrize("kwargs, match", [
    (dict(guard="ntap", device="sg13_lv_nmos"), "cannot tie the body of sg13_lv_nmos.*use --guard ptap"),
    (dict(guard="ptap", device="sg13_lv_pmos"), "cannot tie the body of sg13_lv_pmos.*use --guard ntap"),
    (dict(guard="nwell"), "guard ring is ptap"),
    (dict(device="sg13_hv_nmos"), "draws sg13_lv_nmos or sg13_lv_pmos"),
    (dict(pattern="AABB"), "known patterns are ABBA, ABAB"),
    (dict(fingers=3), "even count"),
    (dict(fingers=0), "even count"),
    (dict(fingers=66), "even count from 2 to 64"),
    (dict(w=1.495e-6), "--w 1.495u"),
    (dict(w=20.005e-6), "--w 20.005u"),
    (dict(l=10.005e-6), "--l 10.005u"),
    (dict(w=2.0025e-6), "0.005 um grid"),
    (dict(l=0.125e-6), "--l 0.125u"),
    (dict(name="Pair-1"), "cell name"),
])
def test_a_pair_that_cannot_work_is_refused_before_drawing(kwargs, match):
    with pytest.raises(TileError, match=match):
        place.pair(**kwargs)


def test_the_edges_of_the_request_are_accepted():
    min_l = place.kit_minimum_um("sg13_lv_nmos")[1]
    t = place.pair(w=place.MIN_W_UM * 1e-6, l=min_l * 1e-6)
    assert (t.w_um, t.l_um) == (1.5, 0.13)
    t = place.pair(fingers=place.MAX_FINGERS, w=place.MAX_W_UM * 1e-6, l=place.MAX_L_UM * 1e-6)
    assert (t.w_um, t.l_um, len(t.row)) == (20.0, 10.0, 128)
    assert place.cap(20e-15, 4, "1:1", side_um=3.6).count == 4


def _centroids(rows):
    out = {}
    for g in "AB":
        cells = [(c, r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == g]
        out[g] = (sum(Fraction(c) for c, _ in cells) / len(cells), sum(Fraction(r) for _, r in cells) / len(cells))
    return out


@pytest.mark.parametrize("count, ratio", [(4, "1:1"), (8, "1:1"), (16, "1:1"), (8, "1:7"), (16, "1:7"),
                                          (4, "1:3"), (12, "1:2"), (16, "3:5"), (64, "1:63"), (10, "2:3"),
                                          (256, "1:1"), (24, "5:7")])
def test_every_cap_arrangement_shares_one_centroid_exactly(count, ratio):
    t = place.cap(20e-15, count, ratio, dummies=False, side_um=3.6)
    a, b = (int(x) for x in ratio.split(":"))
    assert sum(r.count("A") for r in t.grid) == count * a // (a + b)
    assert sum(r.count("B") for r in t.grid) == count * b // (a + b)
    c = _centroids(t.grid)
    assert c["A"] == c["B"]
    assert len({len(r) for r in t.grid}) == 1


def test_the_dummy_ring_surrounds_the_array():
    t = place.cap(20e-15, 8, "1:1", dummies=True, side_um=3.6)
    assert t.grid[0] == t.grid[-1] == "D" * len(t.grid[0])
    assert all(r[0] == r[-1] == "D" for r in t.grid)
    assert _centroids(t.grid)["A"] == _centroids(t.grid)["B"]


@pytest.mark.parametrize("count, ratio, match", [
    (4, "1:7", "cannot hold --ratio '1:7'.*multiple of 8"), (9, "1:1", "multiple of 2"),
    (2, "1:1", "one unit against one"), (0, "1:1", "from 2 to 256"), (258, "1:1", "from 2 to 256"),
    (8, "1-1", "two whole numbers"), (8, "0:1", "a group of 0 units is no group"), (8, "a:b", "two whole numbers")])
def test_a_cap_that_cannot_work_is_refused(count, ratio, match):
    with pytest.raises(TileError, match=match):
        place.cap(20e-15, count, ratio)


def test_a_ratio_is_reduced():
    assert place.cap(20e-15, 16, "2:14", side_um=3.6).ratio == (1, 7)


def test_the_description_reads_back(tmp_path):
    for t in (place.pair("ABAB", 8, True, "ntap"), place.cap(20e-15, 16, "1:7", True, 3.6)):
        assert place.read(place.write(t, tmp_path / f"{t.name}.json")) == t


def test_the_pair_netlist_holds_every_gate_and_the_dummies():
    t = place.pair("ABBA", 2, True, "ptap", w=4e-6, l=0.5e-6)
    text = netlist.text(t)
    assert f".subckt {t.name} da db ga gb s b" in text
    devices = [l for l in text.splitlines() if l.startswith("X")]
    assert [d.split()[0] for d in devices] == ["XMD1", "XMA1", "XMB1", "XMB2", "XMA2", "XMD2"]
    assert all(d.endswith("sg13_lv_nmos w=4u l=0.5u ng=1 m=1") for d in devices)
    assert "XMA1 da ga s b " in text and "XMB1 db gb s b " in text and "XMD1 s b s b " in text
    assert netlist.device_count(t) == 6


def test_the_cap_netlist_holds_every_unit_top_plate_first():
    t = place.cap(20e-15, 8, "1:7", True, 3.6)
    text = netlist.text(t)
    assert f".subckt {t.name} ta ba tb bb dmy" in text
    units = [l for l in text.splitlines() if l.startswith("X")]
    assert len(units) == sum(len(r) for r in t.grid) == netlist.device_count(t)
    assert sum(u.startswith("XCA") for u in units) == 1 and sum(u.startswith("XCB") for u in units) == 7
    assert "XCA1 ta ba cap_cmim w=3.6u l=3.6u" in text and "dmy dmy cap_cmim" in text


def test_a_cap_without_dummies_has_no_dummy_port():
    t = place.cap(20e-15, 8, "1:1", False, 3.6)
    assert t.ports == ("ta", "ba", "tb", "bb") and "dmy" not in netlist.text(t)


def test_tile_limits_are_the_spec_files():
    t = SPEC.tiles
    assert (t.centroid_tol_um, t.unit_cap_tol, t.drain_cap_imbalance, t.drain_c_agreement) == (0.005, 0.02, 0.02, 0.001)


@pytest.mark.parametrize("simulated, ok", [(20.399e-15, True), (19.601e-15, True), (20.401e-15, False), (19.599e-15, False),
                                           (40e-15, False), (10e-15, False)])
def test_unit_cap_bound_just_inside_and_past_on_each_side(simulated, ok):
    assert SPEC.tiles.unit_cap_ok(simulated, 20e-15) is ok


@pytest.mark.parametrize("c_a, c_b, ok", [(1.0099, 0.99, True), (0.99, 1.0099, True), (1.0102, 0.99, False),
                                          (0.99, 1.0102, False), (2.0, 1.0, False)])
def test_drain_imbalance_bound_just_inside_and_past_on_each_side(c_a, c_b, ok):
    assert (SPEC.tiles.imbalance(c_a, c_b) <= SPEC.tiles.drain_cap_imbalance) is ok
