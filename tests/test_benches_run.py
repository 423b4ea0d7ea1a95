"""The benches in ngspice: their methods against theory on an ideal op-amp, ol against the spec
at typical and extreme corners, ol against the independent Tian loop-gain probe, each figure
against its second method (the lab 3 information figures to the spec's bounds), and the stimulus
each bench applies against the spec's conditions."""
import math
from fnmatch import fnmatch
from pathlib import Path

import numpy as np
import pytest
import yaml

from udamp import mcstats, noise, report, sim, spec as specmod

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


LAB3_XCHK_BENCHES = ["noise", "psrr", "range", "rout", "bw"]
XCHK_BENCHES = ["enable", "offset_mc", "pd", "slew", "thd", "cmrr", *LAB3_XCHK_BENCHES]
# dB figures agree in dB; the rest relatively: 15 % holds a factor of 2 and a swapped edge out
# while leaving room for what two honest methods differ by (two crossing times against a
# least-squares fit of a window, two time steps, two band definitions).
DB_TOL, REL_TOL = 1.5, 0.15
# pd's device sum cannot see what rshunt (1 Tohm from every node) draws from the supplies: about
# 8 pA with this cell's nodes, a fifth of the figure at slow -40 C. Held as an absolute floor: a
# factor of 2 on a figure of 40 pA or more still shows.
ABS_TOL = {"pd_current_a": 10e-12}
# The lab 3 information figures are held to the spec's lab3 xchk_tol (which gives each bound its
# reason), one bound per family of figures: a bound named *_rel is relative to the first figure,
# the others absolute in the figure's own unit (dB, V). flicker_corner_hz is one of the spec's
# "every other noise figure" under noise_rel.
LAB3_FAMILIES = [("noise_*", "noise_rel"), ("flicker_corner_hz", "noise_rel"), ("psrr_*_db", "psrr_db"),
                 ("bw_ol_hz", "gbw_rel"), ("bw_cl10_hz", "gbw_rel"), ("bw_cl1_hz", "cl1_rel"),
                 ("icmr_*_v", "range_v"), ("out_swing_*_v", "range_v"), ("rout_*_ohm", "rout_rel")]
# information figures whose bench prints no _xchk: their second method is held where named
HELD_ELSEWHERE = {"noise_hi_v_per_rthz": "test_noise_hi_agrees_with_the_hand_thermal_estimate",
                  "cmrr1_db": "tests/test_hand.py, against lab 1's hand_op CMRR1"}


def _lab3_bound(name: str) -> tuple[str, float]:
    """The spec's xchk_tol bound of an information figure's family; a figure in no family, or in
    two, fails here rather than falling to another tolerance."""
    keys = {key for pattern, key in LAB3_FAMILIES if fnmatch(name, pattern)}
    assert len(keys) == 1, f"{name}: {sorted(keys) or 'no'} xchk_tol bound mapped, one expected"
    (key,) = keys
    return key, SPEC.lab3.xchk_tol[key]


def _lab3_agrees(name: str, a: float, b: float) -> bool:
    key, bound = _lab3_bound(name)
    if key.endswith("_rel"):
        return abs(b - a) <= bound * abs(a)
    assert name.endswith(key[key.rindex("_"):]), (name, key)    # an absolute bound in the figure's unit
    return abs(b - a) <= bound


def _pair_agrees(figures: dict[str, float], name: str) -> bool:
    """A figure and its second method agree. offset_mc's second method is a second, independent
    set of draws: its pairs agree as far as the sample count allows (src/udamp/mcstats.py), not to
    a fixed share. A lab 3 information figure agrees within its family's bound in the spec."""
    a, b = figures[name], figures[name + "_xchk"]
    if name == "offset_sigma_v":
        return mcstats.sigmas_agree(a, b, SPEC.mc_samples)
    if name == "offset_mean_v":
        return mcstats.means_agree(a, figures["offset_sigma_v"], b, figures["offset_sigma_v_xchk"],
                                   SPEC.mc_samples)
    if name in SPEC.lab3.information:
        return _lab3_agrees(name, a, b)
    if name.endswith("_db"):
        return abs(b - a) <= DB_TOL
    return abs(b - a) <= REL_TOL * abs(a) + ABS_TOL.get(name, 0.0)


@pytest.mark.parametrize("bench", XCHK_BENCHES)
def test_each_figure_agrees_with_its_second_method(tmp_path, bench):
    """Every spec row and every information figure of the bench has its pair (or is held where
    HELD_ELSEWHERE says), and every pair agrees. Each pair of a lab 3 bench is information, so it
    is held to a bound of the spec and never to DB_TOL or REL_TOL."""
    info = {n for n, i in SPEC.lab3.information.items() if i.bench == bench}
    for res in _run(tmp_path, bench, POINTS):
        pairs = [(n, n + "_xchk") for n in res.figures if n + "_xchk" in res.figures]
        assert pairs, (bench, res.figures)
        for name, xname in pairs:
            assert _pair_agrees(res.figures, name), (res.point, name, res.figures[name], res.figures[xname])
        paired = {n for n, _ in pairs}
        row_names = {r.name for r in SPEC.rows_of(bench)}
        assert row_names <= paired, (bench, row_names)
        assert info - set(HELD_ELSEWHERE) <= paired, (res.point, sorted(info - paired))
        assert info & set(HELD_ELSEWHERE) <= set(res.figures), (res.point, sorted(res.figures))
        if bench in LAB3_XCHK_BENCHES:
            assert paired <= info, (bench, sorted(paired - info))


def test_noise_hi_agrees_with_the_hand_thermal_estimate(tmp_path):
    """The spot density at noise_hi_hz, where the first stage's thermal noise rules, against the
    hand estimate from the run's own gm1 and gm3 and the kit's thermal noise factor
    (udamp.noise.hand_thermal), within the spec's noise_rel. The hand estimate was chosen over a
    trnoise transient: it is what the lab derives, and it does not pass through ngspice's sum of
    the OSDI devices' noise, which the kit notes warn about, so a source counted twice there (or
    a factor of 2 in the estimate) shows. It leaves out the tail and the second stage, so it sits
    a little under .noise."""
    fnt = noise.thermal_factors()
    for res in _run(tmp_path, "noise", POINTS):
        hand, spot = noise.hand_thermal(res, fnt), res.figures["noise_hi_v_per_rthz"]
        assert hand is not None, (res.point, res.states)
        assert _lab3_agrees("noise_hi_v_per_rthz", spot, hand), (res.point, spot, hand)


@pytest.mark.parametrize("name, first, honest, off", [
    ("enable_time_s", 100e-9, 110e-9, 200e-9), ("enable_time_s", 100e-9, 90e-9, 50e-9),
    ("thd_pct", 0.08, 0.088, 0.16), ("thd_pct", 0.08, 0.072, 0.04),
    ("cmrr_db", 84.0, 85.0, 84.0 + 20 * math.log10(2)), ("cmrr_db", 84.0, 83.0, 84.0 - 20 * math.log10(2)),
    ("offset_sigma_v", 1e-3, 1.1e-3, 2e-3), ("offset_sigma_v", 1e-3, 0.9e-3, 0.5e-3)])
def test_a_second_method_off_by_a_factor_of_2_fails(name, first, honest, off):
    """Each tolerance the pairs are held to lets an honest pair through and a factor of 2 (up or
    down) not, at the spec's sample count for the Monte Carlo pair."""
    assert SPEC.mc_samples == 30
    figs = {"offset_sigma_v": 1e-3, "offset_sigma_v_xchk": 1e-3, name: first}
    assert _pair_agrees({**figs, name + "_xchk": honest}, name)
    assert not _pair_agrees({**figs, name + "_xchk": off}, name)


def _pair(name: str, first: float, second: float) -> dict[str, float]:
    return {name: first, name + "_xchk": second}


def _times(name: str, value: float, factor: float) -> float:
    """value off by a factor; a dB figure (a ratio's) by 20 log10 of it."""
    return value + 20 * math.log10(factor) if name.endswith("_db") else value * factor


# A realistic first figure of each lab 3 family, as the benches print them (typ 27 C; the low input
# edges at fast -40 C). An absolute bound catches a doubled edge only above the bound and a halved
# one only above twice the bound: icmr_follow_lo_v and icmr_gain_lo_v at the grid's end (tens of
# mV; 24 mV halved is under range_v) are below that there, so a factor of 2 is not caught on such
# an edge; a swapped edge is caught on every range pair.
LAB3_FIRST = [("noise_hi_v_per_rthz", 26e-9), ("noise_lo_v_per_rthz", 250e-9), ("noise_rms_v", 119e-6),
              ("flicker_corner_hz", 93e3), ("psrr_vdd_db", 70.0), ("psrr_vss_db", 102.0),
              ("bw_ol_hz", 4.0e3), ("bw_cl10_hz", 1.57e6), ("bw_cl1_hz", 54e6),
              ("icmr_gain_lo_v", 0.056), ("icmr_gain_hi_v", 0.99), ("out_swing_lo_v", 0.19),
              ("out_swing_hi_v", 0.92), ("icmr_follow_lo_v", 0.056), ("icmr_follow_hi_v", 0.99),
              ("rout_ol_ohm", 92e3), ("rout_cl_ohm", 24.0)]


def test_each_lab3_information_figure_has_one_bound_and_each_bound_is_tried():
    """Every information figure of the lab 3 benches falls in one family (a name in none fails
    loudly), and the cases below reach every bound of the spec's xchk_tol."""
    for name, info in SPEC.lab3.information.items():
        if info.bench in LAB3_XCHK_BENCHES:
            _lab3_bound(name)
    with pytest.raises(AssertionError, match="no xchk_tol bound"):
        _lab3_bound("unlisted_v")
    assert {_lab3_bound(n)[0] for n, _ in LAB3_FIRST} == set(SPEC.lab3.xchk_tol)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("name, first", LAB3_FIRST)
def test_each_lab3_bound_passes_just_inside_and_fails_just_past(name, first, side):
    """The spec's bound of each family: a second method just inside it passes, just past it fails,
    above and below the first figure."""
    key, bound = _lab3_bound(name)
    step = bound * abs(first) if key.endswith("_rel") else bound
    assert _pair_agrees(_pair(name, first, first + side * 0.99 * step), name)
    assert not _pair_agrees(_pair(name, first, first + side * 1.01 * step), name)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name, first", LAB3_FIRST)
def test_a_lab3_method_off_by_a_factor_of_2_fails(name, first, factor):
    """Either method off by a factor of 2, up or down, fails its family's bound."""
    off = _times(name, first, factor)
    assert not _pair_agrees(_pair(name, first, off), name)
    assert not _pair_agrees(_pair(name, off, first), name)


# each range's two edges, as the range bench prints them at typ 27 C
RANGE_EDGES = [("icmr_gain", 0.024, 0.99), ("icmr_follow", 0.026, 0.99), ("out_swing", 0.19, 0.92)]


@pytest.mark.parametrize("edge, lo, hi", RANGE_EDGES)
def test_a_swapped_range_edge_fails(edge, lo, hi):
    """A second method that reads the other side's edge (lo given as hi, or hi as lo) fails."""
    lo_name, hi_name = f"{edge}_lo_v", f"{edge}_hi_v"
    assert _pair_agrees(_pair(lo_name, lo, lo), lo_name) and _pair_agrees(_pair(hi_name, hi, hi), hi_name)
    assert not _pair_agrees(_pair(lo_name, lo, hi), lo_name)
    assert not _pair_agrees(_pair(hi_name, hi, lo), hi_name)


@pytest.mark.parametrize("ln_ratio, agree", [(0.55, True), (-0.55, True), (0.56, False), (-0.56, False),
                                             (math.log(2), False), (-math.log(2), False)])
def test_two_sample_sigmas_are_held_to_what_30_samples_allow(ln_ratio, agree):
    """The band is 3 / sqrt(n - 1) in ln(s2/s1), 0.557 at n = 30: just inside and just past it on
    each side, and a factor of 2 either way, which must fail."""
    assert mcstats.sigma_ratio_tol(30) == pytest.approx(0.557, abs=1e-3)
    assert mcstats.sigmas_agree(1e-3, 1e-3 * math.exp(ln_ratio), 30) is agree


def test_honest_sample_pairs_pass_the_sample_count_tolerance():
    """Pairs of independent 30-sample sets from one population (fixed seed, 2000 pairs) pass the
    sigma and the mean rule about 994 times in 1000 (997 each). The same pairs with one sigma truly
    doubled pass about a quarter of the time (ln 2 is 0.73 sampling spreads past the band): 30
    samples cannot do better without failing honest pairs more often. The rule is about
    sampling, not about this cell."""
    rng = np.random.default_rng(17)
    draws = rng.normal(0.0, 1e-3, size=(2000, 2, 30))
    mean, sigma = draws.mean(axis=2), draws.std(axis=2, ddof=1)
    honest = [mcstats.sigmas_agree(s1, s2, 30) and mcstats.means_agree(m1, s1, m2, s2, 30)
              for (m1, m2), (s1, s2) in zip(mean, sigma)]
    doubled = [mcstats.sigmas_agree(s1, 2 * s2, 30) for s1, s2 in sigma]
    assert sum(honest) >= 0.985 * len(honest)
    assert sum(doubled) <= 0.3 * len(doubled)


def test_offset_cross_check_is_the_next_seeds_first_set(tmp_path):
    """offset_mc's second set of draws is seed mc_seed + 1's first set, as its header says: it
    shares no draw with the first set, and it is reproduced by a run at the next seed."""
    seed = SPEC.mc_seed
    plan = [sim.Point("offset_mc", "typ", 27.0, sim.CELL_NETLIST, (("mc_seed", s),)) for s in (seed, seed + 1)]
    this, following = (r.figures for r in sim.run_points(SPEC, plan, tmp_path, workers=2))
    assert this["offset_sigma_v_xchk"] == pytest.approx(following["offset_sigma_v"], rel=1e-5)
    assert this["offset_mean_v_xchk"] == pytest.approx(following["offset_mean_v"], rel=1e-5)
    assert this["offset_sigma_v_xchk"] != this["offset_sigma_v"]


def _stimulus(res: sim.Result) -> dict[str, float]:
    """The stimulus a bench reports it applied (its STATE lines), one value each."""
    return {k: v[0] for k, v in res.states.items() if len(v) == 1}


def _assert_thd_stimulus(spec, res):
    s, at = _stimulus(res), dict(spec.rows["thd_pct"].at)
    assert s["thd_in_vpp"] == pytest.approx(at["thd_vpp"], rel=1e-3), s
    assert s["thd_in_freq_hz"] == pytest.approx(at["thd_freq_hz"], rel=1e-3), s


def test_each_bench_applies_the_spec_conditions_of_its_row(tmp_path):
    """thd, cmrr and enable read back, from their own vectors, the stimulus they applied; it is the
    spec's row conditions (tests/test_spec.py holds those against the course's table)."""
    runs = {r.point.bench: r for b in ("thd", "cmrr", "enable") for r in _run(tmp_path, b, [("typ", 27.0)])}
    _assert_thd_stimulus(SPEC, runs["thd"])
    cmrr = _stimulus(runs["cmrr"])
    assert cmrr["cmrr_ac_freq_hz"] == pytest.approx(dict(SPEC.rows["cmrr_db"].at)["cmrr_freq_hz"], rel=1e-9)
    en, c = _stimulus(runs["enable"]), SPEC.conditions
    band_pct = dict(SPEC.rows["enable_time_s"].at)["enable_band_pct"]
    assert en["enable_band_v"] == pytest.approx(band_pct / 100 * c["vcm"], rel=1e-6)
    assert en["en_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert en["en_high_v"] == pytest.approx(c["vdd"], rel=1e-6)


def test_thd_stimulus_follows_the_spec(tmp_path):
    """A spec whose thd conditions are moved (a modified copy, not the project's): the bench's
    input moves with them, so no amplitude or frequency is held in the bench itself."""
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["rows"]["thd_pct"]["at"] = {"thd_vpp": 0.2, "thd_freq_hz": 0.5e6}
    # the lab 3 THD sweeps pass through the row's own point (a rule of the spec): they move with it
    data["lab3"]["thd_sweep"].update(vpp=[0.2], freq_hz=[0.5e6])
    path = tmp_path / "s.yaml"
    path.write_text(yaml.safe_dump(data))
    moved = specmod.load(path)
    (res,) = sim.run_points(moved, [sim.Point("thd", "typ", 27.0)], tmp_path / "thd", workers=1)
    _assert_thd_stimulus(moved, res)
    assert _stimulus(res)["thd_in_vpp"] == pytest.approx(0.2, rel=1e-3)


def test_slew_is_the_slower_edge_by_both_methods(tmp_path):
    """The two slew methods can differ by more than the two edges do at some points, so the
    choice of edge is held on its own: the row is the smaller of rise and fall (min for a min row)."""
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


@pytest.mark.parametrize("bench", ["noise", "psrr", "range", "rout", "bw"])
def test_an_information_bench_gives_nothing_from_a_latched_cell(tmp_path, bench):
    """A cell whose output sits at 1.1 V whatever its inputs (a latched follower): the bench runs,
    and its validity rule takes none of its figures, each with the reason."""
    dut = tmp_path / "latched.spice"
    dut.write_text("\n".join([
        "* a latched cell: out held near vdd whatever the inputs (a bench element)",
        ".subckt udamp_ota in_pos in_neg out ibias en vdd vss",
        "Bamp a vss v = 1.1 + 1e-6 * v(in_pos, in_neg)", "R1 a out 1k", "C1 out vss 1p", "Rb ibias vss 10k",
        ".ends udamp_ota", ""]))
    (res,) = _run(tmp_path, bench, [("typ", 27.0)], dut)
    assert res.figures == {} and res.notes, (res.figures, res.error)
    assert all("the follower does not follow" in why for why in res.notes.values()), res.notes
