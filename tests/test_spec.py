"""The spec file against the course's table, and every row's checker just past and just inside its limit."""
import math
import re

import pytest
import yaml

from udamp import char, design, report, sim, spec as specmod
from udamp.hand import lab1
from udamp.layout_checks import parse_subckt
from udamp.spec import Row, SpecError
from udamp.tile import capsim, drainsim

SPEC = specmod.load()

# The course's table, written out again on purpose: a drifted spec file fails here. Each row:
# kind, the comparison as the course writes it, the limit, the unit, the row's own conditions.
BRIEF_ROWS = {
    "gain_db": ("binding", ">=", 60, "dB", {}),
    "ugb_hz": ("binding", ">=", 10e6, "Hz", {}),
    "pm_deg": ("binding", ">=", 60, "deg", {}),
    "supply_current_a": ("binding", "<=", 150e-6, "A", {}),
    "offset_sigma_v": ("binding", "<=", 2e-3, "V", {}),
    "enable_time_s": ("binding", "<=", 1e-6, "s", {"enable_band_pct": 0.1}),
    "slew_v_per_s": ("stretch", ">=", 5e6, "V/s", {}),
    "thd_pct": ("stretch", "<", 1.0, "%", {"thd_vpp": 0.4, "thd_freq_hz": 1e6}),
    "cmrr_db": ("stretch", ">=", 70, "dB", {"cmrr_freq_hz": 100}),
    "pd_current_a": ("stretch", "<=", 100e-9, "A", {}),
}
BRIEF_CONDITIONS = {"vdd": 1.2, "cl": 3e-12}
# the kit's lv devices take 1.2 V +-10 %: the supplies the suite may run at (issue 16)
BRIEF_SUPPLIES = (1.08, 1.2, 1.32)
BRIEF_CORNERS = {
    "typ": ("mos_tt", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "res_bcs", "cap_bcs"),
    "sf": ("mos_sf", "res_typ", "cap_typ"),
    "fs": ("mos_fs", "res_typ", "cap_typ"),
}


def brief_differences(spec) -> list[str]:
    """Every way the spec's table differs from the course's: a limit, its comparison, unit, kind or
    conditions, a row missing or added."""
    out = [f"rows: {sorted(set(spec.rows) ^ set(BRIEF_ROWS))}"] if set(spec.rows) != set(BRIEF_ROWS) else []
    for name, (kind, op, limit, unit, at) in BRIEF_ROWS.items():
        row = spec.rows.get(name)
        if row is None:
            continue
        got = (row.kind, row.op, row.limit, row.unit, dict(row.at))
        if got != (kind, op, limit, unit, at):
            out.append(f"{name}: {got} against the course's {(kind, op, limit, unit, at)}")
    out += [f"{k} = {spec.conditions.get(k)}" for k, v in BRIEF_CONDITIONS.items() if spec.conditions.get(k) != v]
    return out


def test_rows_match_the_brief():
    assert brief_differences(SPEC) == []


def _spec_file_with(tmp_path, name, **changes):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["rows"][name].update(changes)
    path = tmp_path / "s.yaml"
    path.write_text(yaml.safe_dump(data))
    return specmod.load(path)


def _eased(limit, sense):
    """One step in the easing direction: the next float below a min limit, above a max one."""
    return math.nextafter(limit, -math.inf if sense == "min" else math.inf)


@pytest.mark.parametrize("name", sorted(BRIEF_ROWS))
def test_a_limit_eased_by_one_step_fails_the_brief_test(tmp_path, name):
    row = SPEC.rows[name]
    eased = _spec_file_with(tmp_path, name, limit=_eased(row.limit, row.sense))
    assert [d for d in brief_differences(eased) if d.startswith(name)], name


@pytest.mark.parametrize("name", sorted(BRIEF_ROWS))
def test_a_row_changed_in_kind_or_comparison_fails_the_brief_test(tmp_path, name):
    row = SPEC.rows[name]
    laxer = [{"kind": "stretch"}] if row.kind == "binding" else []
    laxer += [{"strict": False}] if row.strict else []
    laxer += [{"sense": "max" if row.sense == "min" else "min"}]
    for change in laxer:
        try:   # a binding row made stretch is refused on load already, by the rubric that grades it
            spec = _spec_file_with(tmp_path, name, **change)
        except SpecError:
            continue
        assert brief_differences(spec), (name, change)


def test_a_moved_condition_fails_the_brief_test(tmp_path):
    for name, at in (("thd_pct", {"thd_vpp": 0.2, "thd_freq_hz": 1e6}), ("cmrr_db", {"cmrr_freq_hz": 10}),
                     ("enable_time_s", {"enable_band_pct": 1.0}), ("gain_db", {"gain_freq_hz": 1.0})):
        assert brief_differences(_spec_file_with(tmp_path, name, at=at)), name


def test_a_row_with_a_revision_field_is_refused(tmp_path):
    """No field beside the limit may move it: the old milestone's keys are unknown keys now."""
    for extra in ({"brief_limit": 64}, {"milestone": "confirmed"}, {"revised": "a reason"}):
        with pytest.raises(SpecError, match="unknown keys"):
            _spec_file_with(tmp_path, "cmrr_db", **extra)


# a device of the cell as a note names it: M9, M5_cas, Mfoot_7
NOTE_DEVICE = re.compile(r"\bM(?:\d+|[a-z]+_)\w*")


def test_the_hard_rows_carry_their_hand_analysis_as_a_note():
    """Each note is a hand analysis of the cell as it is drawn: it names the devices its terms rest
    on, and every device it names is one of the signed-off cell's (a note left behind by a redesign
    names a device that is gone, or none). tests/test_hand.py holds the CMRR note's terms against
    the simulation."""
    cell = {i.name.upper() for i in parse_subckt(sim.CELL_NETLIST, SPEC.cell).instances}
    for name in ("cmrr_db", "pd_current_a"):
        note = SPEC.rows[name].note
        named = set(NOTE_DEVICE.findall(note))
        assert len(note) > 200 and named, name
        assert {f"X{n.upper()}" for n in named} <= cell, (name, sorted(named))


def test_conditions_corners_temps_match_the_brief():
    assert all(SPEC.conditions[k] == v for k, v in BRIEF_CONDITIONS.items())
    assert {n: (c.mos, c.res, c.cap) for n, c in SPEC.corners.items()} == BRIEF_CORNERS
    assert SPEC.temps == (-40.0, 27.0, 125.0)
    assert SPEC.ports == ("in_pos", "in_neg", "out", "ibias", "en", "vdd", "vss")
    assert SPEC.supplies == BRIEF_SUPPLIES and SPEC.conditions["vdd"] in SPEC.supplies
    assert SPEC.nominal_corner == "typ" and SPEC.extreme_corners == ("slow", "fast")


def _kit_sections(lib: str) -> set[str]:
    from udamp import kit
    text = (kit.kit_root() / "libs.tech" / "ngspice" / "models" / lib).read_text()
    return set(re.findall(r"(?im)^\.lib\s+(\w+)\s*$", text))


@pytest.mark.parametrize("corner", sorted(BRIEF_CORNERS))
def test_each_corner_names_sections_the_kit_has(corner):
    """The MOS section (and its _mismatch twin, for Monte Carlo), the RES and the CAP section of
    each corner exist in the kit's corner libraries, as the spec pairs them."""
    c = SPEC.corner(corner)
    assert {c.mos, c.mos + "_mismatch"} <= _kit_sections("cornerMOSlv.lib"), corner
    assert c.res in _kit_sections("cornerRES.lib") and c.cap in _kit_sections("cornerCAP.lib"), corner


@pytest.mark.parametrize("vdd, ok", [(1.08, True), (1.32, True), (1.2, True), (1.1, True),
                                     (math.nextafter(1.08, 0), False), (math.nextafter(1.32, 2), False),
                                     (0.0, False), (1.8, False)])
def test_a_supply_outside_the_kits_range_is_refused(vdd, ok):
    if ok:
        SPEC.check_supply(vdd)
    else:
        with pytest.raises(SpecError, match="outside what the kit's lv devices take"):
            SPEC.check_supply(vdd)


def test_the_suites_conditions_reach_every_bench_and_clash_with_none(tmp_path):
    assert SPEC.lab3.conditions == LAB3_CONDITIONS
    assert SPEC.lab3.rz_scales[0] == 0 and SPEC.lab3.rz_scales[-1] == 2 and len(SPEC.lab3.rz_scales) >= 9
    text = sim.render_setup(SPEC, sim.Point("step", "typ", 27.0))
    assert "step_v=0.02" in text and "ring_band_pct=0.1" in text
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["lab3"]["conditions"]["vcm"] = 0.5
    bad = tmp_path / "spec.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match=r"lab3 condition \['vcm'\] is already a condition"):
        specmod.load(bad)


# The suite's own conditions and sweeps, written out again: a drifted spec file fails here.
LAB3_CONDITIONS = {"step_v": 0.02, "ring_band_pct": 0.1, "psrr_freq_hz": 100, "supply_step_v": 0.01,
                   "noise_lo_hz": 1e3, "noise_hi_hz": 1e6, "noise_from_hz": 1, "follow_error_pct": 1,
                   "gain_drop_db": 6, "cl_gain": 10, "cl_rg_ohm": 10e3}


def test_the_suites_sweeps_and_cross_check_bounds_are_the_spec_files():
    assert SPEC.lab3.thd_sweep == specmod.ThdSweep((0.1, 0.2, 0.4, 0.6, 0.8), 1e6, (1e4, 1e5, 1e6, 2e6), 0.4)
    assert SPEC.lab3.ibias_scales == (0.5, 1.0, 2.0)
    assert SPEC.lab3.xchk_tol == {"noise_rel": 0.30, "psrr_db": 2.0, "gbw_rel": 0.20, "cl1_rel": 0.30,
                                  "range_v": 0.02, "rout_rel": 0.10}


def test_the_information_figures_are_no_rows_and_hold_no_limit():
    """Information is judged by nobody: no name is a row's, no entry carries a limit, and each
    prints in its unit."""
    info = SPEC.lab3.information
    raw = yaml.safe_load(specmod.SPEC_PATH.read_text())["lab3"]["information"]
    assert list(info) == list(raw) and len(info) >= 18
    assert not set(info) & set(SPEC.rows)
    assert all(set(d) == {"bench", "worse"} for d in raw.values()), raw
    assert all(report.unit_of(name) for name in info)
    assert {i.worse for i in info.values()} == {"min", "max"}
    assert info["cmrr1_db"].bench == "cmrr"
    assert all(sim.bench_path(i.bench).is_file() for i in info.values()), info


def _lab3_variant(tmp_path, edit):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    edit(data["lab3"])
    path = tmp_path / "s.yaml"
    path.write_text(yaml.safe_dump(data))
    return specmod.load(path)


@pytest.mark.parametrize("edit, match", [
    (lambda d: d["information"]["psrr_vdd_db"].update(worse="lower"), r"worse 'lower' is not one of"),
    (lambda d: d["information"].update(cmrr_db={"bench": "cmrr", "worse": "min"}), "cmrr_db: a spec row"),
    (lambda d: d["information"].update(psrr_vdd={"bench": "psrr", "worse": "min"}), "no unit suffix"),
    (lambda d: d["information"]["bw_ol_hz"].update(limit=1e6), "information has no limit"),
    (lambda d: d["information"]["bw_ol_hz"].pop("bench"), r"\{bench, worse\} and nothing else"),
    (lambda d: d["xchk_tol"].update(noise_rel=-0.3), r"xchk_tol: .*'noise_rel': -0.3"),
    (lambda d: d["xchk_tol"].update(psrr_db="2 dB"), r"xchk_tol: .*'psrr_db': '2 dB'"),
    (lambda d: d["thd_sweep"].update(vpp=[]), "thd_sweep vpp: a non-empty list"),
    (lambda d: d["thd_sweep"].update(freq_hz=[]), "thd_sweep freq_hz: a non-empty list"),
    (lambda d: d.update(ibias_scales=[]), "ibias_scales: a non-empty list"),
    (lambda d: d.update(ibias_scales=[0.5, 0, 2.0]), "ibias_scales: a non-empty list of positive numbers"),
    (lambda d: d.update(rz_scales=[]), "rz_scales: a non-empty list"),
    (lambda d: d["thd_sweep"].update(vpp=[0.1, 0.2, 0.6, 0.8]), r"vpp \[.*\] does not hold the thd row's thd_vpp 0.4"),
    (lambda d: d["thd_sweep"].update(freq_hz=[1e4, 1e5, 2e6]),
     r"freq_hz \[.*\] does not hold the thd row's thd_freq_hz 1000000"),
])
def test_a_malformed_lab3_entry_is_a_clear_error(tmp_path, edit, match):
    with pytest.raises(SpecError, match=match):
        _lab3_variant(tmp_path, edit)


def test_the_thd_sweep_follows_the_thd_rows_own_point(tmp_path):
    """The check reads the row's own `at`: a sweep of 0.1 and 0.4 Vpp loads with the row at 0.4 Vpp
    and is refused once the row asks for 0.2 Vpp."""
    def sweep(d):
        d["thd_sweep"]["vpp"] = [0.1, 0.4]
    assert _lab3_variant(tmp_path, sweep).lab3.thd_sweep.vpp == (0.1, 0.4)
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["rows"]["thd_pct"]["at"]["thd_vpp"] = 0.2
    sweep(data["lab3"])
    path = tmp_path / "moved.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match="does not hold the thd row's thd_vpp 0.2"):
        specmod.load(path)


def test_the_spec_vdd_must_be_one_of_its_supplies(tmp_path):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["supplies"] = [1.08, 1.32]
    bad = tmp_path / "spec.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match="conditions.vdd 1.2 V is not in supplies"):
        specmod.load(bad)


def _limit_cases(row: Row):
    """(value, should pass): exactly at the limit (passes unless the bound is strict), 0.1 % and
    one float step inside, the same past on the failing side, and no figure at all."""
    into = (lambda x: x * 1.001, lambda x: math.nextafter(x, math.inf))
    out = (lambda x: x * 0.999, lambda x: math.nextafter(x, -math.inf))
    inside, past = (into, out) if row.sense == "min" else (out, into)
    return [(row.limit, not row.strict), *((f(row.limit), True) for f in inside),
            *((f(row.limit), False) for f in past), (float("nan"), False), (None, False)]


@pytest.mark.parametrize("name", sorted(BRIEF_ROWS))
def test_checker_just_past_and_just_inside(name):
    row = SPEC.rows[name]
    for value, ok in _limit_cases(row):
        assert row.passes(value) is ok, (name, value)


def test_thd_at_exactly_one_percent_fails():
    assert SPEC.rows["thd_pct"].op == "<"
    assert not SPEC.rows["thd_pct"].passes(1.0)
    assert SPEC.rows["thd_pct"].passes(0.999)


@pytest.mark.parametrize("sense, strict, op, at_limit", [("min", False, ">=", True), ("min", True, ">", False),
                                                          ("max", False, "<=", True), ("max", True, "<", False)])
def test_each_comparison_at_its_limit(sense, strict, op, at_limit):
    row = Row("x", "b", 10.0, "V", sense, "binding", strict)
    assert row.op == op and row.passes(10.0) is at_limit


def test_min_and_max_are_not_swapped():
    lo = Row("x", "b", 10.0, "V", "min", "binding")
    hi = Row("x", "b", 10.0, "V", "max", "binding")
    assert lo.passes(20) and not lo.passes(5)
    assert hi.passes(5) and not hi.passes(20)


@pytest.mark.parametrize("corner", sorted(BRIEF_CORNERS))
def test_setup_carries_the_spec_sections_and_conditions(corner):
    mos, res, cap = BRIEF_CORNERS[corner]
    text = sim.render_setup(SPEC, sim.Point("ol", corner, 125.0))
    assert f".lib cornerMOSlv.lib {mos}\n" in text
    assert f".lib cornerRES.lib {res}\n" in text
    assert f".lib cornerCAP.lib {cap}\n" in text
    assert ".temp 125\n" in text
    assert ".param vdd=1.2 vcm=0.6 ibias=1e-05 cl=3e-12" in text
    assert f".include {sim.CELL_NETLIST}" in text


def test_monte_carlo_setup_uses_mismatch_sections_and_the_fixed_seed():
    text = sim.render_setup(SPEC, sim.Point("offset_mc", "slow", 27.0))
    assert ".lib cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert f".csparam mc_seed={SPEC.mc_seed}" in text and f".csparam mc_samples={SPEC.mc_samples}" in text


def test_a_points_sample_count_and_seed_replace_the_spec_defaults_once():
    point = sim.Point("offset_mc", "typ", 27.0, overrides=(("mc_samples", 12), ("mc_seed", 11)))
    text = sim.render_setup(SPEC, point)
    assert text.count("mc_seed") == 1 and text.count("mc_samples") == 1, text
    assert ".csparam mc_seed=11" in text and ".csparam mc_samples=12" in text
    assert point.tag == "offset_mc_typ_27_mc_samples12_mc_seed11"


def test_benches_take_conditions_from_setup_not_literals():
    """No bench may carry its own vdd, CL, bias or corner: those come from the spec via setup.spice.
    The characterisation bench biases a lone device by its own sweep, and the lone rppd and cap_cmim
    benches of udamp.design, lab 1's lone-device bench (udamp.hand.lab1, each device at the terminal
    voltages the circuit gave it) and the cap tile's unit bench (udamp.tile.capsim) hold no current
    source, so these alone need no {ibias}. The pair tile's drain bench (udamp.tile.drainsim) holds every
    port at 0 V, all devices off, so it needs neither {vdd} nor {ibias}."""
    for deck in sim.BENCH_DIR.glob("*.cir"):
        text = deck.read_text()
        assert ".include setup.spice" in text, deck.name
        code = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*"))
        assert ".lib" not in code and ".temp" not in code, deck.name
        unbiased = deck.stem == drainsim.BENCH
        assert unbiased or "{vdd}" in code, deck.name
        no_bias = unbiased or deck.stem in (char.BENCH, capsim.BENCH, lab1.LONE_MOS) or deck.stem in design.LONE_BENCHES
        assert no_bias or "{ibias}" in code, deck.name


def test_each_row_condition_reaches_its_bench_through_the_setup():
    """A row's own conditions are written into every setup (.param for braces, .csparam for the
    control block) and its bench reads each of them; the thd and enable benches are followers."""
    text = sim.render_setup(SPEC, sim.Point("ol", "typ", 27.0))
    for row in SPEC.rows.values():
        code = "\n".join(l for l in sim.bench_path(row.bench).read_text().splitlines() if not l.lstrip().startswith("*"))
        for name, value in row.at:
            assert f" {name}={value:g}" in text and f".csparam {name}={value:g}" in text, name
            assert name in code, (row.bench, name)
    for bench in ("thd", "enable"):
        assert "Xdut inp out out " in sim.bench_path(bench).read_text(), bench


def _with_out_of_reach(tmp_path, entry):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["out_of_reach"] = {"cmrr_db": entry}
    path = tmp_path / "s.yaml"
    path.write_text(yaml.safe_dump(data))
    return specmod.load(path)


ATTEMPTS = [{"tried": "a self-cascode tail", "worst": 55.1, "where": "slow 125 C", "why": "no headroom"},
            {"tried": "L = 8u tail", "worst": 57.3, "where": "slow 125 C", "why": "DIBL"},
            {"tried": "a PMOS input pair", "worst": 56.0, "where": "fast 125 C", "why": "the course's pair is NMOS"}]


def test_an_out_of_reach_row_needs_its_analysis_and_three_attempts(tmp_path):
    spec = _with_out_of_reach(tmp_path, {"analysis": "CMRR1 = A1 * 2 gm3/gds5 ...", "attempts": ATTEMPTS})
    declared = spec.out_of_reach["cmrr_db"]
    assert len(declared.attempts) == 3 and declared.best(spec.rows["cmrr_db"]).worst == 57.3
    for entry, match in (({"attempts": ATTEMPTS}, "hand analysis"),
                         ({"analysis": "why", "attempts": ATTEMPTS[:2]}, "2 recorded attempts"),
                         ({"analysis": "why", "attempts": [*ATTEMPTS[:2], {"tried": "x", "where": "typ 27 C"}]},
                          "attempt 3 needs"),
                         ({"analysis": "why", "attempts": [*ATTEMPTS[:2], {**ATTEMPTS[2], "worst": "56 dB"}]},
                          "attempt 3 needs"),
                         ({"analysis": "why", "attempts": [*ATTEMPTS[:2], {**ATTEMPTS[2], "why": ""}]},
                          "why it fell short"),
                         ({"analysis": "why", "attempts": [*ATTEMPTS[:2], {**ATTEMPTS[2], "tried": "L = 8u tail"}]},
                          "a technique of its own")):
        with pytest.raises(SpecError, match=match):
            _with_out_of_reach(tmp_path, entry)


def test_the_best_attempt_is_the_highest_on_a_min_row_and_the_lowest_on_a_max_row():
    attempts = tuple(specmod.Attempt(a["tried"], a["worst"], a["where"], a["why"]) for a in ATTEMPTS)
    declared = specmod.OutOfReach("x", "why", attempts)
    assert declared.best(Row("x", "b", 70, "dB", "min", "stretch")).worst == 57.3
    assert declared.best(Row("x", "b", 50, "dB", "max", "stretch")).worst == 55.1


def test_a_release_is_written_into_the_spec_and_read_back(tmp_path):
    path = tmp_path / "s.yaml"
    path.write_text(specmod.SPEC_PATH.read_text())
    assert specmod.load(path).release is None
    specmod.write_release("0.1", "2026-12-16", path)
    assert specmod.load(path).release == {"version": "0.1", "date": "2026-12-16"}
    # the rest of the file, comments included, is as it was
    before, after = specmod.SPEC_PATH.read_text().splitlines(), path.read_text().splitlines()
    assert [l for l in before if not l.startswith("release:")] == [l for l in after if not l.startswith("release:")]


def test_the_postlayout_points_are_typical_and_the_two_extremes():
    assert SPEC.post_points == (("typ", 27.0), ("slow", 125.0), ("fast", -40.0))
    assert set(SPEC.post_rows) == {r.name for r in SPEC.rows_of("ol")}


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(SpecError, match="unknown corner 'tepid'"):
        SPEC.corner("tepid")


def test_broken_spec_file_is_a_clear_error(tmp_path):
    bad = tmp_path / "s.yaml"
    bad.write_text("rows: {gain_db: {bench: ol, limit: 60, unit: dB, sense: above, kind: binding}}")
    with pytest.raises(SpecError, match="sense 'above'"):
        specmod.load(bad)
    with pytest.raises(SpecError, match="not found"):
        specmod.load(tmp_path / "none.yaml")
