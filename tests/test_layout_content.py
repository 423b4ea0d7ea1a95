"""The op-amp layout's GDS and extraction steps judged on their content (issue 17): each check with
a case just past it that must fail, the clean case beside it that passes, the facts script run on
small GDS files drawn here, and the cell as drawn taken through gds, lvs and pex."""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from udamp import kit, layout_flow, pex, spec as specmod
from udamp.layout_checks import InputError

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "signoff" / "gds_facts.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SPEC = specmod.load()
CELL, PORTS = SPEC.cell, list(SPEC.ports)
SCH_PORTS = pex.schematic_ports()


# ---------------------------------------------------------------- GDS facts, judged

def _label(text, x, y, layer="Metal4", purpose="text", source="50/25"):
    return {"text": text, "source": source, "layer": layer, "purpose": purpose, "x_um": x, "y_um": y}


def _top(name=CELL):
    """A clean cell: a Metal4 pin bar per port, its label in the bar's middle on Metal4.text."""
    return {"name": name, "bbox_um": [-0.5, -0.1, 141.3, 29.6], "boundary_layer": "189/0",
            "boundary_um": [[-0.5, -0.1, 141.3, 29.6]], "boundary_area_um2": 4211.46,
            "pins": {"Metal4": [[1.0, 2.0 * i, 11.0, 2.0 * i + 0.5] for i in range(len(PORTS))]},
            "labels": [_label(p, 6.0, 2.0 * i + 0.25) for i, p in enumerate(PORTS)]}


def _facts(*tops):
    return {"gds": "x.gds", "dbu_um": 0.001, "top_cells": list(tops) or [_top()]}


def _judged(facts):
    return layout_flow.judge_gds_facts(facts, CELL, PORTS)


def test_a_clean_cell_passes_with_its_size_from_the_file():
    step = _judged(_facts())
    assert step.passed and step.detail == "141.80 x 29.70 um, 7 ports pinned"


def test_a_top_cell_of_another_name_fails():
    step = _judged(_facts(_top("udamp_ota_v2")))
    assert not step.passed and "no top cell named udamp_ota" in step.detail


def test_two_top_cells_fail_even_when_one_is_the_cell():
    step = _judged(_facts(_top(), _top("stray")))
    assert not step.passed and "2 top cells" in step.detail


def test_no_boundary_fails():
    top = _top()
    top["boundary_um"] = []
    step = _judged(_facts(top))
    assert not step.passed and "no boundary" in step.detail


@pytest.mark.parametrize("port", PORTS)
def test_a_port_without_its_label_fails(port):
    top = _top()
    top["labels"] = [l for l in top["labels"] if l["text"] != port]
    step = _judged(_facts(top))
    assert not step.passed and f"port {port} has no label" in step.detail and step.detail.count("port ") == 1


@pytest.mark.parametrize("dx,dy,passes", [(5.0, 0.25, True), (5.001, 0.25, False),       # right edge
                                           (-5.0, 0.0, True), (-5.001, 0.0, False),       # left, bottom
                                           (0.0, 0.5, True), (0.0, 0.501, False),         # top edge
                                           (0.0, -0.001, False)])
def test_a_label_just_off_its_pin_shape_fails(dx, dy, passes):
    """The label of `out` moved to the pin bar's edge (on it: passes) and one nm past it (fails)."""
    top = _top()
    i = PORTS.index("out")
    top["labels"][i] = _label("out", 6.0 + dx, 2.0 * i + dy)
    step = _judged(_facts(top))
    assert step.passed is passes, step.detail
    if not passes:
        assert "port out: no label on a pin shape" in step.detail


@pytest.mark.parametrize("purpose,source,passes", [("text", "50/25", True), ("pin", "50/2", True),
                                                   ("drawing", "50/0", False), ("label", "50/1", False)])
def test_a_label_off_the_pin_and_text_purposes_fails(purpose, source, passes):
    top = _top()
    i = PORTS.index("vdd")
    top["labels"][i] = _label("vdd", 6.0, 2.0 * i + 0.25, purpose=purpose, source=source)
    step = _judged(_facts(top))
    assert step.passed is passes, step.detail
    if not passes:
        assert "port vdd is labelled only off the pin and text purposes" in step.detail


def test_a_label_over_a_pin_shape_of_another_metal_fails():
    top = _top()
    i = PORTS.index("vss")
    top["labels"][i] = _label("vss", 6.0, 2.0 * i + 0.25, layer="Metal3", source="30/25")
    step = _judged(_facts(top))
    assert not step.passed and "port vss: no label on a pin shape of its metal" in step.detail


def test_a_label_on_a_layer_that_is_no_metal_is_no_label():
    top = _top()
    i = PORTS.index("en")
    top["labels"][i] = _label("en", 6.0, 2.0 * i + 0.25, layer="TEXT", purpose="drawing", source="63/0")
    assert "port en has no label on a metal" in _judged(_facts(top)).detail


def test_a_gds_without_facts_gives_no_verdict(tmp_path):
    (tmp_path / f"{CELL}.gds").write_bytes(b"\0" * 16)
    step = layout_flow.judge_gds(tmp_path)
    assert not step.passed and not step.reported and "no facts file" in step.detail and "gds_facts.py" in step.detail
    assert not layout_flow.judge_gds(tmp_path / "nothing").reported


# ---------------------------------------------------------------- the facts script on real GDS

WRITER = """
import sys
import klayout.db as kdb
out, ports, drop = sys.argv[1], sys.argv[2].split(","), sys.argv[3]
ly = kdb.Layout()
ly.dbu = 0.001
top = ly.create_cell("udamp_ota")
top.shapes(ly.layer(189, 0)).insert(kdb.DBox(0, 0, 12, 8))
sub = ly.create_cell("label_out")   # out's label one level down, placed on its bar
for i, port in enumerate(ports):
    bar = kdb.DBox(1, 1 + i, 11, 1.5 + i)
    top.shapes(ly.layer(50, 0)).insert(bar)
    top.shapes(ly.layer(50, 2)).insert(bar)
    if port == drop:
        continue
    if port == "out":
        sub.shapes(ly.layer(50, 25)).insert(kdb.DText(port, kdb.DTrans(0, 0)))
        top.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(kdb.DVector(6, 1.25 + i))))
    else:
        top.shapes(ly.layer(50, 25)).insert(kdb.DText(port, kdb.DTrans(kdb.DVector(6, 1.25 + i))))
ly.write(out)
"""


def _facts_of_drawn(tmp_path, drop):
    gds, facts = tmp_path / f"{drop or 'clean'}.gds", tmp_path / f"{drop or 'clean'}_facts.json"
    subprocess.run([PYTHON_EXE, "-c", WRITER, str(gds), ",".join(PORTS), drop], check=True,
                   capture_output=True, text=True, timeout=120)
    lyp = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    proc = subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), str(lyp), str(facts)],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    return json.loads(facts.read_text())


def test_the_facts_script_reads_pins_labels_and_boundary_from_a_drawn_gds(tmp_path):
    facts = _facts_of_drawn(tmp_path, "")
    (top,) = facts["top_cells"]
    assert top["boundary_um"] == [[0.0, 0.0, 12.0, 8.0]] and top["boundary_area_um2"] == pytest.approx(96.0)
    assert len(top["pins"]["Metal4"]) == len(PORTS)
    out = next(l for l in top["labels"] if l["text"] == "out")
    where = (6.0, 1.25 + PORTS.index("out"), "Metal4", "text")   # placed one level down: moved into the top
    assert (out["x_um"], out["y_um"], out["layer"], out["purpose"]) == where
    step = _judged(facts)
    assert step.passed and step.detail == "12.00 x 8.00 um, 7 ports pinned"


def test_the_facts_script_on_a_gds_with_a_missing_label_fails_the_gds_step(tmp_path):
    step = _judged(_facts_of_drawn(tmp_path, "ibias"))
    assert not step.passed and "port ibias has no label on a metal" in step.detail


def test_the_facts_script_refuses_a_missing_gds(tmp_path):
    lyp = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    proc = subprocess.run([PYTHON_EXE, str(SCRIPT), str(tmp_path / "none.gds"), str(lyp), str(tmp_path / "f.json")],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and "no GDS file" in proc.stderr and not (tmp_path / "f.json").exists()


# ---------------------------------------------------------------- extraction, judged

LVS = {"sg13_lv_nmos": 3, "sg13_lv_pmos": 1, "rppd": 1, "cap_cmim": 1}
DEVICES = {"sg13_lv_nmos": "x0 out in_pos vss vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1",
           "sg13_lv_pmos": "x1 out en vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1",
           "rppd": "x2 out ibias vss rppd w=0.5u l=2u b=0",
           "cap_cmim": "x3 in_neg out cap_cmim w=5u l=5u"}
AREA = 100.0   # um2
LO, HI = SPEC.layout.pex_c_density_f_per_um2


def _netlist(name=CELL, ports=None, extra=(), r=True, c_total=0.5 * (LO + HI) * AREA):
    """A wrapped netlist: the devices above, one R, and two C adding up to c_total (F)."""
    lines = [f".subckt {name} {' '.join(SCH_PORTS if ports is None else ports)}", *DEVICES.values(), *extra]
    lines += ["r0 out out.n1 12.5"] if r else []
    lines += [f"c0 out vss {c_total / 4:.9e}", f"c1 out in_neg {3 * c_total / 4:.9e}", f".ends {name}", ""]
    return "\n".join(lines)


def _pex(text, lvs=LVS, area=AREA):
    return layout_flow.judge_pex_text(text, CELL, SCH_PORTS, lvs, area, SPEC.layout)


def test_a_clean_extraction_passes():
    step = _pex(_netlist())
    assert step.passed, step.detail
    assert "per finger as LVS: cap_cmim 1, rppd 1, sg13_lv_nmos 3, sg13_lv_pmos 1" in step.detail


def test_a_subckt_of_another_name_fails():
    step = _pex(_netlist(name="udamp_ota_flat"))
    assert not step.passed and "subckt udamp_ota_flat, not udamp_ota" in step.detail


@pytest.mark.parametrize("how", ["missing", "swapped", "extra"])
def test_ports_missing_or_out_of_order_fail(how):
    ports = {"missing": SCH_PORTS[:-1], "swapped": [SCH_PORTS[1], SCH_PORTS[0], *SCH_PORTS[2:]],
             "extra": [*SCH_PORTS, "sub"]}[how]
    step = _pex(_netlist(ports=ports))
    assert not step.passed and "the schematic's, in order" in step.detail


@pytest.mark.parametrize("model", sorted(LVS))
def test_one_device_more_or_less_than_lvs_per_model_fails(model):
    extra = DEVICES[model].replace(DEVICES[model].split()[0], "x9", 1).replace("ng=3", "ng=1")
    more = _pex(_netlist(extra=[extra]))
    assert not more.passed and f"{model}: {LVS[model] + 1} extracted, {LVS[model]} by LVS" in more.detail
    fewer = _pex(_netlist(), lvs={**LVS, model: LVS[model] + 1})
    assert not fewer.passed and f"{model}: {LVS[model]} extracted, {LVS[model] + 1} by LVS" in fewer.detail


def test_a_model_lvs_did_not_extract_fails():
    lvs = {m: n for m, n in LVS.items() if m != "rppd"}
    assert "rppd: 1 extracted, 0 by LVS" in _pex(_netlist(), lvs=lvs).detail


def test_mos_fingers_count_one_device_each():
    """ng=3 on one line is three fingers, as Magic writes three lines and KLayout keeps three."""
    lines = [DEVICES["sg13_lv_nmos"].replace("w=6u", "w=2u").replace("ng=3", "ng=1").replace("x0", f"x0{i}")
             for i in range(3)]
    text = _netlist().replace(DEVICES["sg13_lv_nmos"], "\n".join(lines))
    assert _pex(text).passed


DUMMY = "x9 vss.t4 vss.t1 vss.n2 vss.t3 sg13_lv_nmos w=5u l=4u ng=1 m=1"


def test_a_tied_off_device_the_kit_lvs_drops_is_left_out_of_the_count():
    """A pair's dummy: every terminal on vss (Magic splits the net into vss.tN and vss.nN nodes).
    The kit's LVS drops it from the layout, so LVS's count lacks it and the extraction's may too."""
    step = _pex(_netlist(extra=[DUMMY]))
    assert step.passed, step.detail
    assert "sg13_lv_nmos 3" in step.detail and "tied off, which LVS drops: sg13_lv_nmos 1" in step.detail


def test_a_device_with_one_terminal_off_the_net_is_no_dummy_and_is_counted():
    step = _pex(_netlist(extra=[DUMMY.replace("vss.n2", "tail.n2")]))
    assert not step.passed and "sg13_lv_nmos: 4 extracted, 3 by LVS" in step.detail


def test_no_parasitic_r_fails():
    step = _pex(_netlist(r=False))
    assert not step.passed and "no parasitic R" in step.detail


@pytest.mark.parametrize("scale,passes", [(1 - 1e-4, False), (1 + 1e-4, True)])
def test_total_c_just_under_the_low_bound_fails(scale, passes):
    step = _pex(_netlist(c_total=LO * AREA * scale))
    assert step.passed is passes, step.detail
    if not passes:
        assert "outside" in step.detail


@pytest.mark.parametrize("scale,passes", [(1 + 1e-4, False), (1 - 1e-4, True)])
def test_total_c_just_over_the_high_bound_fails(scale, passes):
    step = _pex(_netlist(c_total=HI * AREA * scale))
    assert step.passed is passes, step.detail


def test_no_boundary_area_fails():
    assert "no boundary area" in _pex(_netlist(), area=0.0).detail


def test_pex_gives_no_verdict_before_lvs(tmp_path):
    (tmp_path / "pex").mkdir()
    (tmp_path / "pex" / f"{CELL}_pex.spice").write_text(_netlist())
    step = layout_flow.judge_pex(tmp_path)
    assert not step.passed and not step.reported and "LVS has not run" in step.detail


# ---------------------------------------------------------------- LVS device counts

LVSDB = """#%lvsdb-klayout
J(
 W(udamp_ota)
 U(0.001)
 L(l6 '6/0')
 D(D$sg13_lv_nmos sg13_lv_nmos
  T(S
   R(l8 (-1340 -2000) (340 4000))
  )
 )
 D(D$sg13_lv_nmos$1 sg13_lv_nmos)
 D(D$rppd rppd)
 X(udamp_ota
  N(1 I(vss))
  D(1 D$sg13_lv_nmos
   D(D$sg13_lv_nmos$1 Y(2380 0))
   D(D$sg13_lv_nmos$1 Y(4760 0))
   Y(0 0)
   E(L 2)
   T(S 1)
  )
  D(4 D$sg13_lv_nmos$1
   Y(9000 0)
  )
  D(5 D$rppd
   E(w 0.5)
   T(rppd_1 1)
  )
 )
)
H(
 K(sg13_lv_nmos MOS4)
 X(UDAMP_OTA
  D(1 sg13_lv_nmos E(W 1))
 )
)
"""


def test_lvs_counts_each_combined_finger():
    """Three fingers combined into one device count three; the reference netlist (H) is not read."""
    assert layout_flow.lvs_device_counts(LVSDB, CELL) == {"sg13_lv_nmos": 4, "rppd": 1}


@pytest.mark.parametrize("text,message", [(LVSDB.replace("J(", "layout(", 1), "no layout netlist"),
                                          (LVSDB.replace("X(udamp_ota", "X(other", 1), "no circuit udamp_ota"),
                                          (LVSDB.rstrip()[:-2], "not closed"),
                                          (LVSDB.replace("  D(5 D$rppd", "  X(2 sub)\n  D(5 D$rppd"), "hierarchical")])
def test_an_lvs_database_that_cannot_be_counted_is_refused(text, message):
    with pytest.raises(InputError, match=message):
        layout_flow.lvs_device_counts(text, CELL)


# ---------------------------------------------------------------- the spec's bounds

def _nominal_caps():
    """The nominal section of the kit's Magic extraction rules: area caps and overlap caps."""
    text = (kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    section = re.search(r"(?ms)^\s*variants \(\)\s*$(.*?)^\s*variants ", text).group(1)
    area = {t: float(v) for t, v in re.findall(r"(?m)^\s*defaultareacap\s+(\S+)\s+\S+\s+(\S+)\s*$", section)}
    over = {(a, b): float(v) for a, b, v in
            re.findall(r"(?m)^\s*defaultoverlap\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*$", section)}
    return area, over


def test_the_c_density_bounds_are_the_kits_caps_as_the_spec_derives_them():
    area, over = _nominal_caps()
    metals = [f"allm{n}" for n in range(1, 8)]
    lo = min(area[m] for m in metals)
    hi = area["allpoly"] + over[("allm1", "allpoly")] + sum(over[(a, b)] for b, a in zip(metals, metals[1:]))
    assert (lo, round(hi, 3)) == (3.233, 490.659)
    assert SPEC.layout.pex_c_density_f_per_um2 == pytest.approx((lo * 1e-18, hi * 1e-18), rel=1e-9)


@pytest.mark.parametrize("bounds", ["[4.9e-16, 3.2e-18]", "[0, 4.9e-16]", "[3.2e-18]", "[a, b]"])
def test_a_spec_with_bounds_out_of_order_or_malformed_is_refused(tmp_path, bounds):
    text = specmod.SPEC_PATH.read_text()
    bad = re.sub(r"(?m)^(  pex_c_density_f_per_um2: ).*$", lambda m: m.group(1) + bounds, text)
    assert bad != text
    (tmp_path / "spec.yaml").write_text(bad)
    with pytest.raises(specmod.SpecError, match="pex_c_density_f_per_um2"):
        specmod.load(tmp_path / "spec.yaml")


# ---------------------------------------------------------------- the cell as drawn

def test_the_cell_as_drawn_passes_gds_and_pex_on_content(tmp_path):
    """gds, lvs and pex of the cell in their own folder, each judged on content; LVS's count per
    finger is also the schematic's (ng * m summed per model), a third count beside the two tools."""
    steps = {name: layout_flow.run_step(name, tmp_path) for name in ("gds", "lvs", "pex")}
    for name, step in steps.items():
        assert step.passed, f"{name}: {step.detail}"
    assert re.fullmatch(r"\d+\.\d\d x \d+\.\d\d um, 7 ports pinned", steps["gds"].detail)
    lvsdb = next((tmp_path / "lvs" / "run").glob("*.lvsdb"))
    schematic = layout_flow.extracted_per_finger(pex.summary(pex.CELL_NETLIST.read_text()))
    assert layout_flow.lvs_device_counts(lvsdb.read_text(), CELL) == schematic
