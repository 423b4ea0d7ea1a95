"""The benches in ngspice: their methods against theory on an ideal op-amp, ol against the spec
at typical and extreme corners, and ol against the independent Tian loop-gain probe."""
from pathlib import Path

import pytest

from udamp import report, sim, spec as specmod

SPEC = specmod.load()
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "ideal_ota.spice"
# (corner, temp): typical, and the two extremes where UGB (slow, hot) and PM (fast) are tightest
POINTS = [("typ", 27.0), ("slow", 125.0), ("fast", -40.0)]
# every corner at every temperature: the phase-margin row's two readings are held at each
ALL_POINTS = [(c, t) for c in SPEC.corners for t in SPEC.temps]


def _run(tmp_path, bench, points, dut=sim.CELL_NETLIST):
    plan = [sim.Point(bench, c, t, dut) for c, t in points]
    return sim.run_points(SPEC, plan, tmp_path / bench, workers=4)


@pytest.mark.parametrize("bench", ["ol", "tian"])
def test_bench_method_matches_theory_on_an_ideal_opamp(tmp_path, bench):
    (res,) = _run(tmp_path, bench, [("typ", 27.0)], IDEAL)
    f = res.figures
    dc = f.get("gain_db", f.get("loop_gain_db"))
    assert dc == pytest.approx(60.0, abs=0.05)
    assert f["ugb_hz"] == pytest.approx(99_999.95, rel=0.01)
    assert f["pm_deg"] == pytest.approx(90.06, abs=0.5)
    # Isup's 50 uA from vdd plus the 10 uA that Rb draws through the ibias pin (ol by the pin's
    # ammeter, tian by the two rails)
    assert f["supply_current_a"] == pytest.approx(50e-6 + SPEC.conditions["ibias"], rel=1e-3)


def test_ol_meets_the_spec_at_typical_and_extreme_corners(tmp_path):
    results = _run(tmp_path, "ol", POINTS)
    recs = report.records(SPEC, results)
    assert report.gate_failures(recs, results) == [], report.table(recs)


def test_ol_and_tian_agree(tmp_path):
    """Two methods (inductor-broken open loop, the lab's own and the one the PM row reads; Tian's
    probe in the closed loop) must agree at every corner and temperature tightly enough to catch a
    factor of 2 in UGB, a sign error in phase (PM off by tens of degrees) or gain."""
    ol = {(r.point.corner, r.point.temp): r.figures for r in _run(tmp_path, "ol", ALL_POINTS)}
    tian = {(r.point.corner, r.point.temp): r.figures for r in _run(tmp_path, "tian", ALL_POINTS)}
    assert SPEC.rows["pm_deg"].bench == "ol"
    for key in ALL_POINTS:
        a, b = ol[key], tian[key]
        assert b["ugb_hz"] == pytest.approx(a["ugb_hz"], rel=0.10), key
        assert b["pm_deg"] == pytest.approx(a["pm_deg"], abs=4.0), key
        assert b["loop_gain_db"] == pytest.approx(a["gain_db"], abs=1.0), key
        assert b["supply_current_a"] == pytest.approx(a["supply_current_a"], rel=0.02), key


def test_pd_charges_a_cell_that_shunts_its_bias_and_not_one_that_opens_it(tmp_path):
    """Two bench-only DUTs, each drawing 1 nA from vdd in power-down: the one that shunts its ibias
    pin to vss is charged the whole ibias, the one that opens its bias path nearly nothing."""
    ibias = SPEC.conditions["ibias"]
    (shunt,) = _run(tmp_path / "shunt", "pd", [("typ", 27.0)], CASES / "bias_shunt_ota.spice")
    (opened,) = _run(tmp_path / "open", "pd", [("typ", 27.0)], CASES / "bias_open_ota.spice")
    assert shunt.figures["pd_current_a"] == pytest.approx(ibias + 1e-9, rel=1e-3)
    assert opened.figures["pd_current_a"] == pytest.approx(1e-9, rel=0.05)


XCHK_BENCHES = ["enable", "offset_mc", "pd", "slew", "thd", "cmrr"]
# dB figures agree in dB; the rest relatively: 15 % holds a factor of 2 and a swapped edge out
# (slew's two methods, two crossing times against a least-squares fit of the window, differ by 1-2 %).
DB_TOL, REL_TOL = 1.5, 0.15
# pd's device sum cannot see what rshunt (1 Tohm from every node) draws from the supplies: about
# 8 pA with this cell's nodes, a fifth of the figure at slow -40 C. Held as an absolute floor: a
# factor of 2 on a figure of 40 pA or more still shows.
ABS_TOL = {"pd_current_a": 10e-12}


@pytest.mark.parametrize("bench", XCHK_BENCHES)
def test_each_figure_agrees_with_its_second_method(tmp_path, bench):
    for res in _run(tmp_path, bench, POINTS):
        pairs = [(n, n + "_xchk") for n in res.figures if n + "_xchk" in res.figures]
        assert pairs, (bench, res.figures)
        for name, xname in pairs:
            a, b = res.figures[name], res.figures[xname]
            if name.endswith("_db"):
                assert b == pytest.approx(a, abs=DB_TOL), (res.point, name)
            else:
                assert b == pytest.approx(a, rel=REL_TOL, abs=ABS_TOL.get(name, 0.0)), (res.point, name)
        row_names = {r.name for r in SPEC.rows_of(bench)}
        assert row_names <= {n for n, _ in pairs}, (bench, row_names)


def test_slew_is_the_slower_edge_by_both_methods(tmp_path):
    """The two slew methods differ by ~7 %, less than the edges do at some points, so the choice
    of edge is held on its own: the row is the smaller of rise and fall (min for a min row)."""
    for res in _run(tmp_path, "slew", POINTS):
        f = res.figures
        assert f["slew_v_per_s"] == min(f["slew_rise_v_per_s"], f["slew_fall_v_per_s"]), res.point
        assert f["slew_v_per_s_xchk"] == min(f["slew_rise_v_per_s_xchk"], f["slew_fall_v_per_s_xchk"]), res.point
        assert f["slew_rise_v_per_s"] != f["slew_fall_v_per_s"]


@pytest.mark.parametrize("offset_v, printed", [(0.059, True), (0.061, False), (-0.059, True), (-0.061, False)])
def test_enable_time_is_read_only_from_a_follower_that_follows(tmp_path, offset_v, printed):
    """enable prints its figures only when out ends within 10 % of vcm (0.06 V): an ideal follower
    that powers up with en, its input offset just inside and just past that on each side."""
    dut = tmp_path / "gated_follower.spice"
    dut.write_text("\n".join([
        "* an ideal follower that is on while en is high, with an input offset (a bench element)",
        ".subckt udamp_ota in_pos in_neg out ibias en vdd vss",
        f"Bamp a vss v = v(en, vss) > 0.6 ? 1000 * (v(in_pos, vss) + {offset_v} - v(in_neg, vss)) : 0",
        "R1 a out 1k", "C1 out vss 1n", "Rb ibias vss 10k", ".ends udamp_ota", ""]))
    (res,) = _run(tmp_path, "enable", [("typ", 27.0)], dut)
    assert SPEC.conditions["vcm"] == 0.6
    if printed:
        assert 0 < res.figures["enable_time_s"] < 100e-9, res.figures
        assert res.figures["enable_time_s_xchk"] == pytest.approx(res.figures["enable_time_s"], rel=0.1, abs=2e-9)
    else:
        assert res.figures == {}, res.figures
