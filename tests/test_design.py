"""Design files (the manual's Table 5) and the netlist writer: parsing, every bad input, the written
netlist's devices, and Rz and Cc as the lone kit devices simulate them."""
import math
import re
from pathlib import Path

import pytest

from udamp import design, kit, lab1_netlist, sim, spec as specmod
from udamp.design import DesignError
from udamp.layout_checks import parse_subckt, spice_number, write_lvs_netlist

REPO = Path(__file__).resolve().parents[1]
LAB1 = REPO / "designs" / "lab1_start.yaml"
CASES = Path(__file__).parent / "cases" / "designs"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
CORE_MOS = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM9")


def test_lab1_start_loads_with_wmirror_from_eq25():
    d = design.load(LAB1)
    want = dict(win=10e-6, wout=24e-6, wbias=2e-6, xin=2, xout=3, l=0.5e-6, rz=3.6e3, cc=3e-12,
                cl=3e-12, ibias=20e-6)
    for key, value in want.items():
        assert getattr(d, key) == pytest.approx(value, rel=1e-12), key
    assert d.wmirror_eq25 and d.wmirror == pytest.approx(8e-6, rel=1e-12)
    assert d.name == "lab1_start"


def test_keys_ignore_case_and_values_take_suffixes_and_unit_words():
    d, ref = design.load(CASES / "good_units.yaml"), design.load(LAB1)
    for key, value in design.table5(ref).items():
        assert design.table5(d)[key] == pytest.approx(value, rel=1e-12), key
    assert d.name == "units"


def test_wmirror_given_overrides_eq25():
    d = design.load(CASES / "good_wmirror.yaml")
    assert not d.wmirror_eq25 and d.wmirror == pytest.approx(6e-6)
    assert d.replace(wout="64u").wmirror == pytest.approx(6e-6)


def test_table5_names_and_products():
    t = design.table5(design.load(LAB1))
    assert list(t) == ["Win", "Wout", "Wbias", "Wmirror", "Xin*Wbias", "Xout*Wbias", "L", "Rz", "Cc",
                       "CL", "Ibias"]
    assert t["Xin*Wbias"] == pytest.approx(4e-6) and t["Xout*Wbias"] == pytest.approx(6e-6)
    assert set(t) == set(design.TABLE5_UNITS)


def test_overrides_replace_the_file_and_keep_eq25():
    d = design.load(LAB1).replace(ibias="10u", L=1e-6, cc="3pF", rz=0)
    assert (d.ibias, d.l, d.cc, d.rz) == pytest.approx((10e-6, 1e-6, 3e-12, 0.0))
    assert d.win == pytest.approx(10e-6) and d.source == str(LAB1)
    e = d.replace(wout="16u", xin=1)
    assert e.wmirror_eq25 and e.wmirror == pytest.approx(16e-6 * 1 / (2 * 3))


@pytest.mark.parametrize("change, pattern", [
    ({"ibias": -1e-6}, r"\(override\): Ibias: -1e-06: a bias current is positive .* give 100 nA to 150 uA"),
    ({"L": "0.1u"}, r"\(override\): L: 0.1u is below the kit's minimum"),
    ({"rz": "100"}, r"\(override\): Rz: 100 is below the shortest rppd"),
    ({"cc": "zero"}, r"\(override\): Cc: 'zero' is not a number"),
    ({"wtail": "1u"}, r"override wtail: unknown parameter"),
])
def test_bad_override_is_a_clear_error(change, pattern):
    with pytest.raises(DesignError, match=pattern):
        design.load(LAB1).replace(**change)


# case file -> its line (None: the file as a whole, or a width computed from two keys) and message
BAD = {
    "bad_not_yaml.yaml": (None, r"not YAML"),
    "bad_not_mapping.yaml": (None, r"not a mapping .* known keys: Win, Wout"),
    "bad_unknown_key.yaml":
        (13, r"unknown key 'Wtail'; known keys: Win, Wout, Wbias, Wmirror, Xin, Xout, L, Rz, Cc, CL, Ibias, name"),
    "bad_twice.yaml": (None, r"key 'WIN' given twice"),
    "bad_missing_key.yaml": (None, r"missing key Cc$"),
    "bad_not_number.yaml": (11, r"Cc: 'two pF' is not a number"),
    "bad_wrong_unit.yaml": (5, r"Win: '10uF' is not a number .*unit word 'm'"),
    "bad_bool.yaml": (10, r"Rz: True is not a number"),
    "bad_huge_int.yaml": (3, r"Ibias: 10{36}\.\.\. is not a number"),
    "bad_negative_ibias.yaml":
        (3, r"Ibias: -20u: a bias current is positive \(a current sunk into the ibias pin\); give 100 nA to 150 uA"),
    "bad_zero_cc.yaml": (11, r"Cc: 0 is not positive; Cc is at least the smallest cap_cmim \(1.14 um square"),
    "bad_zero_xout.yaml": (8, r"Xout: 0 is not positive"),
    "bad_negative_rz.yaml": (10, r"Rz: -1k is negative; 0 means no resistor, else Rz is at least the shortest rppd "
                                 r"\(0.5 x 0.5 um: 39\d ohm\)"),
    "bad_narrow_win.yaml": (5, r"Win: 0.1u is below the kit's minimum sg13_lv_nmos width 0.15 um"),
    "bad_narrow_tail.yaml": (None, r"Xin\*Wbias: 0.1 um is below the kit's minimum sg13_lv_nmos width"),
    "bad_narrow_mirror.yaml":
        (None, r"Wmirror \(eq. 25\): 0.1 um is below the kit's minimum sg13_lv_pmos width"),
    "bad_short_l.yaml": (4, r"L: 0.1u is below the kit's minimum sg13_lv_nmos length 0.13 um"),
    "bad_small_rz.yaml":
        (10, r"Rz: 300 is below the shortest rppd \(0.5 x 0.5 um: 39\d ohm\); 0 means no resistor"),
    "bad_small_cc.yaml": (11, r"Cc: 1f is below the smallest cap_cmim \(1.14 um square"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_design_file_is_a_clear_error_and_nothing_is_written(tmp_path, case):
    """The file, the key's line where it has one, the value as written there."""
    out = tmp_path / "udamp_ota.spice"
    path = CASES / case
    line, message = BAD[case]
    at = re.escape(str(path)) + ("" if line is None else f": line {line}")
    with pytest.raises(DesignError, match="^" + at + ": " + message):
        lab1_netlist.write_netlist(design.load(path), out)
    assert not out.exists()


def test_every_bad_case_file_is_tested():
    assert {p.name for p in CASES.glob("bad_*.yaml")} == set(BAD)


def test_missing_design_file_is_a_clear_error():
    with pytest.raises(DesignError, match=r"none.yaml: design file not found"):
        design.load(CASES / "none.yaml")


def _instances(text: str, tmp_path: Path):
    path = tmp_path / "written.spice"
    path.write_text(text)
    return {i.name: i for i in parse_subckt(path).instances}


def test_written_netlist_holds_kit_devices_sized_by_table5(tmp_path):
    d = design.load(LAB1)
    inst = _instances(lab1_netlist.netlist(d), tmp_path)
    assert {i.model for i in inst.values()} <= KIT_MODELS
    widths = {"XM1": d.win, "XM2": d.win, "XM3": d.wmirror, "XM4": d.wmirror, "XM5": d.xin * d.wbias,
              "XM6": d.wbias, "XM7": d.xout * d.wbias, "XM9": d.wout}
    for name, w in widths.items():
        p = inst[name].params
        assert spice_number(p["w"]) == pytest.approx(w, rel=1e-9), name
        assert spice_number(p["l"]) == pytest.approx(d.l, rel=1e-9), name
        assert spice_number(p["w"]) / int(p["ng"]) <= 4e-6 * (1 + 1e-9), name
        assert int(p["ng"]) == math.ceil(w / 4e-6 - 1e-9), name
    assert inst["XM9"].params["ng"] == "6"
    assert inst["XRz"].nodes == ["x", "cz", "vss"] and inst["XCc"].nodes == ["cz", "out"]
    assert [inst[n].nodes[1] for n in ("XM5", "XM6", "XM7")] == ["nbias"] * 3


def test_nodes_and_names_follow_the_cell(tmp_path):
    """Same instance names and nodes as the signed-off cell, so every bench and probe fits: all but
    the devices left out for the manual's circuit, the rest on its nets."""
    written = _instances(lab1_netlist.netlist(design.load(LAB1)), tmp_path)
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    plain = lab1_netlist.plain(lab1_netlist.read_cell(sim.CELL_NETLIST))
    assert set(written) == set(cell) - set(plain.left_out)
    for name, i in written.items():
        assert (i.nodes, i.model) == ([plain.net(n) for n in cell[name].nodes], cell[name].model), name


def _gated_by_en(inst: dict) -> set[str]:
    """Names of the MOS gated by en or by en's inverse (the drain an NMOS and a PMOS on en share)."""
    on_en = [i for i in inst.values() if i.nodes[1:2] == ["en"]]
    en_b = {i.nodes[0] for i in on_en if i.model == "sg13_lv_nmos"} & \
        {i.nodes[0] for i in on_en if i.model == "sg13_lv_pmos"}
    return {n for n, i in inst.items() if i.model.startswith("sg13_lv") and i.nodes[1] in {"en", *en_b}}


def test_lab1_writes_the_manuals_plain_circuit(tmp_path):
    """Figure 5 on the cell's power-down: M5's drain is the pair's tail, M7's is out (M9's drain),
    the ibias pin is M6's diode, one gate for M6, M5 and M7; no device but the core and the cell's
    power-down devices (all of them, sized as in the cell but the feet), so no cascode is written at
    the cell's sizes under a design's own."""
    written = _instances(lab1_netlist.netlist(design.load(LAB1)), tmp_path)
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    m = {n: written[n].nodes for n in CORE_MOS}
    assert m["XM5"][0] == m["XM1"][2] == m["XM2"][2]
    assert m["XM7"][0] == m["XM9"][0] == "out"
    assert m["XM6"][0] == "ibias" and m["XM6"][1] == m["XM5"][1] == m["XM7"][1]
    assert set(written) - set(CORE_MOS) - {"XRz", "XCc"} == _gated_by_en(written) == _gated_by_en(cell)
    feet = lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST))
    for n in _gated_by_en(written) - set(feet):
        assert (written[n].model, written[n].params) == (cell[n].model, cell[n].params), n


def test_a_cell_device_the_writer_cannot_leave_out_is_refused(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(sim.CELL_NETLIST.read_text().replace(
        ".ends udamp_ota", "XCdec nbias vss cap_cmim w=10u l=10u\n.ends udamp_ota"))
    with pytest.raises(DesignError, match="XCdec is neither a core device, nor power-down"):
        lab1_netlist.netlist(design.load(LAB1), cell)


def test_power_down_lines_are_the_cells_own_on_the_plain_nets():
    cell = {l.split()[0]: l for l in sim.CELL_NETLIST.read_text().splitlines() if l.startswith("X")}
    plain = lab1_netlist.plain(lab1_netlist.read_cell(sim.CELL_NETLIST))
    pd = lab1_netlist.power_down_lines(sim.CELL_NETLIST)
    names = [l.split()[0] for l in pd]
    assert names == [n for n in cell if n in _gated_by_en({i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances})]
    for line in pd:
        assert line.split() == [w if "=" in w else plain.net(w) for w in cell[line.split()[0]].split()]
    written = lab1_netlist.netlist(design.load(LAB1)).splitlines()
    feet = lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST))
    assert all(l in written for l in pd if l.split()[0] not in feet)


def test_feet_are_read_from_the_cell():
    """A foot switch is what stands under a current source's source node, found in the cell."""
    feet = lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST))
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    assert feet and all(cell[f].nodes[0] == cell[a].nodes[2] for f, above in feet.items() for a in above)
    assert sorted(a for above in feet.values() for a in above) == ["XM5", "XM6", "XM7"]


def _widths(inst) -> dict[str, float]:
    return {n.upper(): spice_number(i.params["w"]) for n, i in inst.items()}


@pytest.mark.parametrize("case, changes", [(LAB1, {}), (CASES / "good_wmirror.yaml", {}),
                                           (LAB1, {"ibias": "7u"})])
def test_feet_keep_the_cells_current_density(tmp_path, case, changes):
    """Each foot carries its source's current (eq. 22-23: M5 and M7 mirror M6 at Ibias) at the
    density of the cell's own foot at the spec's Ibias: the cell's drop under every source, equal
    under all three; the cell's nodes, L and model kept, fingers of at most 4 um."""
    d = design.load(case).replace(**changes)
    written = _instances(lab1_netlist.netlist(d), tmp_path)
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    ours = lab1_netlist.drain_currents(d.ibias, _widths(written))
    theirs = lab1_netlist.drain_currents(specmod.load().conditions["ibias"], _widths(cell))
    assert ours["XM5"] == pytest.approx(d.xin * d.ibias) and ours["XM7"] == pytest.approx(d.xout * d.ibias)
    feet = lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST))
    for foot, (src,) in feet.items():
        density = ours[src] / spice_number(written[foot].params["w"])
        assert density == pytest.approx(theirs[src] / spice_number(cell[foot].params["w"]), rel=0.01), foot
        w = spice_number(written[foot].params["w"])
        assert int(written[foot].params["ng"]) == math.ceil(w / 4e-6 - 1e-9), foot
        assert (written[foot].nodes, written[foot].model, written[foot].params["l"]) == \
            (cell[foot].nodes, cell[foot].model, cell[foot].params["l"]), foot


def test_the_cells_own_sizes_write_the_cells_own_feet():
    d = design.load(LAB1).replace(wbias="4u", xin=1.5, xout=8, ibias=specmod.load().conditions["ibias"])
    written = lab1_netlist.netlist(d).splitlines()
    feet = lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST))
    lines = [l for l in sim.CELL_NETLIST.read_text().splitlines() if l.split()[:1] and l.split()[0] in feet]
    assert len(lines) == len(feet) and all(l in written for l in lines)


def test_a_foot_is_never_below_the_kits_minimum_width(tmp_path):
    d = design.load(LAB1).replace(ibias="0.1u")
    inst = _instances(lab1_netlist.netlist(d), tmp_path)
    kf = design.kit_figures()
    for foot in lab1_netlist.feet(lab1_netlist.read_cell(sim.CELL_NETLIST)):
        assert spice_number(inst[foot].params["w"]) == pytest.approx(kf.min_w[inst[foot].model]), foot


def test_writer_follows_a_changed_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(sim.CELL_NETLIST.read_text().replace(
        "XMoff_x x en vdd vdd sg13_lv_pmos w=1u", "XMoff_x x en vdd vdd sg13_lv_pmos w=2u"))
    assert "XMoff_x x en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in lab1_netlist.netlist(
        design.load(LAB1), cell).splitlines()


def test_a_cell_whose_power_down_does_not_feed_nbias_is_refused_and_nothing_written(tmp_path):
    """The old topology (ibias straight on the current-source gates) would leave nbias floating."""
    cell = tmp_path / "old_cell.spice"
    cell.write_text("\n".join(l for l in sim.CELL_NETLIST.read_text().splitlines()
                              if not l.startswith("XMsw_b")).replace("XMoff_b nbias", "XMoff_b ibias"))
    out = tmp_path / "out.spice"
    with pytest.raises(DesignError, match="do not join ibias to nbias"):
        lab1_netlist.write_netlist(design.load(LAB1), out, cell)
    assert not out.exists()


def test_numbers_are_plain_for_the_lvs_writer(tmp_path):
    src = lab1_netlist.write_netlist(design.load(LAB1), tmp_path / "udamp_ota.spice")
    n = write_lvs_netlist(src, tmp_path / "udamp_ota.cdl")
    left_out = lab1_netlist.plain(lab1_netlist.read_cell(sim.CELL_NETLIST)).left_out
    assert n == len(parse_subckt(sim.CELL_NETLIST).instances) - len(left_out)
    assert "{" not in src.read_text()


def test_rz_zero_writes_no_rppd(tmp_path):
    text = lab1_netlist.netlist(design.load(CASES / "good_rz_zero.yaml"))
    inst = _instances(text, tmp_path)
    assert "XRz" not in inst and not any(i.model == "rppd" and "x" in i.nodes for i in inst.values())
    assert inst["XCc"].nodes == ["x", "out"]
    assert " cz " not in text and "cz\n" not in text


def test_written_netlist_works_as_an_amplifier(tmp_path):
    """ol on the written lab 1 netlist at its own Ibias and CL: an amplifier, not a dead circuit
    (a floating nbias would give no gain). The spec judges the design's figures, not this test."""
    d = design.load(LAB1)
    dut = lab1_netlist.write_netlist(d, tmp_path / "udamp_ota.spice")
    spec = specmod.load()
    points = sim.plan(spec, "ol", ["typ"], [27.0], dut, overrides={"ibias": d.ibias, "cl": d.cl})
    (res,) = sim.run_points(spec, points, tmp_path / "runs", workers=1)
    assert res.figures["gain_db"] > 30 and res.figures["ugb_hz"] > 1e6, res.figures


def test_header_names_the_design_file():
    head = [l for l in lab1_netlist.netlist(design.load(LAB1)).splitlines() if l.startswith("*")]
    assert "designs/lab1_start.yaml" in head[0] and "Win 10 um" in head[1] and "Ibias 20 uA" in head[1]


def test_rppd_and_cmim_sides_are_on_the_grid_and_above_the_kit_minimum():
    kf = design.kit_figures()
    for rz, cc in [(400, 5e-15), (2.8e3, 2e-12), (30e3, 8e-12)]:
        d = design.load(LAB1).replace(rz=rz, cc=cc)
        w, l = design.rz_sides(d)
        side = design.cc_side(d)
        for x in (w, l, side):
            assert abs(x / kf.grid - round(x / kf.grid)) < 1e-6
        assert l >= kf.rppd_min_l and side >= kf.cmim_min_side
        # within half a grid step of the exact size
        step_ohm = kf.rppd_rsh * kf.grid / (w + kf.rppd_dw)
        assert abs(design.rppd_ohm(kf, w, l) - rz) <= step_ohm / 2 * 1.001
        step_f = design.cmim_farad(kf, side + kf.grid / 2) - design.cmim_farad(kf, side - kf.grid / 2)
        assert abs(design.cmim_farad(kf, side) - cc) <= step_f / 2 * 1.001


# Three designs span the lab's range; one run of each lone bench per design, two at a time.
RC_CASES = [(1e3, 0.5e-12), (3e3, 2e-12), (10e3, 5e-12)]


@pytest.mark.parametrize("rz, cc", RC_CASES)
def test_lone_devices_realize_rz_and_cc(tmp_path, rz, cc):
    d = design.load(LAB1).replace(rz=rz, cc=cc)
    f = design.lone_figures(d, workers=2, run_root=tmp_path)
    assert f["rz_ohm"] == pytest.approx(rz, rel=0.02)
    assert f["cc_f"] == pytest.approx(cc, rel=0.02)
    # each figure against its second method (op current vs AC admittance; AC vs transient charge)
    assert f["rz_ohm_xchk"] == pytest.approx(f["rz_ohm"], rel=0.02)
    assert f["cc_f_xchk"] == pytest.approx(f["cc_f"], rel=0.02)


def test_realized_rz_cc_and_rz_zero(tmp_path):
    rz, cc = design.realized_rz_cc(design.load(LAB1), workers=2, run_root=tmp_path / "a")
    assert rz == pytest.approx(3.6e3, rel=0.02) and cc == pytest.approx(3e-12, rel=0.02)
    rz0, cc0 = design.realized_rz_cc(design.load(CASES / "good_rz_zero.yaml"), run_root=tmp_path / "b")
    assert rz0 == 0.0 and cc0 == pytest.approx(2e-12, rel=0.02)
    assert not list((tmp_path / "b").glob(f"{design.LONE_RPPD}_typ_27*"))


def test_lone_benches_take_the_sides_from_overrides():
    for bench, names in [(design.LONE_RPPD, ("rz_w", "rz_l")), (design.LONE_CMIM, ("cc_w", "cc_l"))]:
        text = sim.bench_path(bench).read_text()
        code = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
        assert code[0] == ".include setup.spice" and "set num_threads=1" in code
        assert all("{" + n + "}" in text for n in names)
        figs = set(re.findall(r"^echo FIGURE (\w+) ", text, re.M))
        base = "rz_ohm" if bench == design.LONE_RPPD else "cc_f"
        assert figs == {base, base + "_xchk"}


def test_unknown_kit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        design.load(LAB1)
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        design.kit_figures()


def _fake_kit(tmp_path: Path, drop: str) -> None:
    """A copy of the files the writer reads, with one figure's line taken out."""
    real = kit.kit_root()
    fake = tmp_path / "fakekit"
    for rel in ["libs.tech/ngspice/.spiceinit", "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
                *(f"libs.tech/ngspice/models/{f}" for f in
                  ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib"))]:
        target = fake / rel
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (real / rel).read_text()
        target.write_text("\n".join(l for l in text.splitlines() if not re.search(drop, l)))


@pytest.mark.parametrize("drop, pattern", [
    (r"^\s*\.param rsh_rppd", r"cornerRES.lib: rsh_rppd not found"),
    (r"^\+rzspec", r"resistors_mod.lib: rppd rzspec not found"),
    (r"^\.model cmim_core", r"capacitors_mod.lib: cmim_core CJSW not found"),
    (r'"cmim_minLW"', r"sg13g2_tech.json: cmim_minLW not found"),
])
def test_a_kit_without_a_figure_is_a_clear_error(tmp_path, monkeypatch, drop, pattern):
    _fake_kit(tmp_path, drop)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("UDAMP_KIT", "fakekit")
    with pytest.raises(kit.KitError, match=pattern):
        design.kit_figures()
