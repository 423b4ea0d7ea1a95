"""udamp.floorplan: the description the op-amp's generator draws, made from the cell's netlist.
The cell as it stands gives the ABBA pair with its dummies, the mirror tile and a bias row whose
devices share one centroid; a netlist the tiles cannot draw stops it with the reason, before
anything is written."""
import re
from fractions import Fraction

import pytest

from udamp import floorplan
from udamp.layout_checks import InputError
from udamp.spec import REPO
from udamp.tile import place

CELL = REPO / "cells" / "udamp_ota.spice"


def edited(tmp_path, pattern, repl):
    text, n = re.subn(pattern, repl, CELL.read_text(), flags=re.M)
    assert n, pattern
    path = tmp_path / "udamp_ota.spice"
    path.write_text(text)
    return path


def test_the_cell_gives_the_abba_pair_with_dummies_and_the_mirror_tile():
    plan = floorplan.describe(CELL)
    devices = plan["devices"]
    pair, mirror = plan["tiles"]["pair"], plan["tiles"]["mirror"]
    assert pair["tile"]["row"] == "D" + place.pair_row("ABBA", devices["M1"]["ng"]) + "D"
    assert pair["devices"] == {"A": "M1", "B": "M2", "D": ["Md1", "Md2"]}
    assert pair["nets"] == {"da": "n1", "db": "x", "ga": "in_neg", "gb": "in_pos", "s": "tail", "b": "vss"}
    assert pair["tile"]["guard"] == "ptap" and mirror["tile"]["guard"] == "ntap"
    assert mirror["tile"]["row"] == place.pair_row("ABBA", devices["M3"]["ng"])
    assert mirror["nets"]["ga"] == mirror["nets"]["gb"] == mirror["nets"]["da"] == "n1"
    # the tile's unit gate is the device's finger, so the tile draws the netlist's W and L
    assert pair["tile"]["w_um"] * pair["tile"]["fingers"] == devices["M1"]["w"]


def test_every_finger_of_every_transistor_is_placed_once():
    plan = floorplan.describe(CELL)
    placed = {}
    for row in plan["rows"]["nmos"] + plan["rows"]["pmos"]:
        for slot in (s for s in row if "device" in s):
            placed[slot["device"]] = placed.get(slot["device"], 0) + slot["ng"]
    tiled = [n for t in plan["tiles"].values() for n in (t["devices"]["A"], t["devices"]["B"], *t["devices"].get("D", []))]
    mos = {n: d["ng"] for n, d in plan["devices"].items() if d["model"].startswith("sg13_lv_")}
    assert {**placed, **{n: mos[n] for n in tiled}} == mos
    assert not set(placed) & set(tiled)


def test_the_bias_row_gives_each_mirror_device_the_row_centre_as_centroid():
    plan = floorplan.describe(CELL)
    row = [s["device"] for s in plan["rows"]["nmos"][0]]
    assert row == row[::-1]
    centre = Fraction(len(row) - 1, 2)
    for name in floorplan.BIAS:
        at = [i for i, n in enumerate(row) if n == name]
        assert len(at) * floorplan.SLICE == plan["devices"][name]["ng"]
        assert Fraction(sum(at), len(at)) == centre, name


def test_interdigitation_spreads_the_small_devices_and_refuses_two_odd_counts():
    row = floorplan.interdigitate({"a": 8, "b": 2, "c": 2})
    assert row == row[::-1] and row.count("b") == row.count("c") == 2
    assert "bb" not in "".join(row) and "cc" not in "".join(row)
    with pytest.raises(InputError, match="odd number of slices"):
        floorplan.interdigitate({"a": 3, "b": 1, "c": 2})


@pytest.mark.parametrize("pattern, repl, why", [
    (r"^(XM[12] .* w=)20u l=4u ng=4", r"\g<1>15u l=4u ng=3", "even number of gates"),
    (r"^(XM2 .* w=)20u", r"\g<1>24u", "differ in model or size"),
    (r"^XMd2 .*\n", "", "draws 2 dummies"),
    (r"^(XMd2 .* w=)5u", r"\g<1>4u", "a dummy of the pair is one gate"),
    (r"^(XM5 .* w=)24u l=2u ng=6", r"\g<1>20u l=2u ng=5", "slices of 2 fingers"),
    (r"^(XM6 .* w=)16u", r"\g<1>20u", "one finger width and length"),
    (r"^(XM9 .*)$", r"\1\nXM8 out x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1", "every finger of M8"),
    (r"^(XM9 out x vdd) vdd", r"\1 out", "bulk out cannot be drawn"),
    (r"^(XRz .*)$", r"\1\nXRx x cz vss rppd w=0.5u l=2u b=0", "no place for Rx"),
])
def test_a_netlist_the_tiles_cannot_draw_is_refused_with_the_reason(tmp_path, pattern, repl, why):
    with pytest.raises(InputError, match=re.escape(why)):
        floorplan.describe(edited(tmp_path, pattern, repl))


def test_the_command_writes_nothing_on_a_refused_netlist(tmp_path, capsys):
    out = tmp_path / "plan.json"
    assert floorplan.main([str(edited(tmp_path, r"^XMd1 .*\n", "")), str(out)]) == 2
    assert "dummies" in capsys.readouterr().err and not out.exists()
    assert floorplan.main([str(CELL), str(out)]) == 0 and out.is_file()
