"""Figures parsed from ngspice, judged, tabled: a missing figure fails, the unmet list excuses only
the rows it names, bench errors always fail."""
from udamp import report, sim, spec as specmod
from udamp.sim import Point, Result

SPEC = specmod.load()
OL_OK = {"gain_db": 66.0, "ugb_hz": 17e6, "pm_deg": 69.0, "supply_current_a": 94e-6, "out_offset_v": 1e-3}


def _result(figures, error=""):
    return Result(Point("ol", "typ", 27.0), dict(figures), error)


def test_parse_figures_reads_named_values_and_drops_unformed_ones():
    text = "noise\nFIGURE gain_db 66.25\nFIGURE ugb_hz 1.72016E+07\nFIGURE pm_deg\nFIGURE x nan\n"
    figs = sim.parse_figures(text)
    assert figs["gain_db"] == 66.25 and figs["ugb_hz"] == 1.72016e7
    assert "pm_deg" not in figs
    assert SPEC.rows["gain_db"].passes(figs["x"]) is False  # a NaN figure fails its row


def test_all_rows_met_gives_no_failure():
    res = [_result(OL_OK)]
    recs = report.records(SPEC, res)
    assert report.gate_failures(recs, res) == []
    assert [r.kind for r in recs if r.figure == "out_offset_v"] == ["info"]


def test_a_missing_binding_figure_fails():
    figs = dict(OL_OK)
    del figs["pm_deg"]
    res = [_result(figs)]
    fails = report.gate_failures(report.records(SPEC, res), res)
    assert len(fails) == 1 and "pm_deg" in fails[0] and "missing" in fails[0]


def test_just_past_a_limit_fails_on_each_side():
    for name, value in (("ugb_hz", 9.99e6), ("supply_current_a", 150.2e-6)):
        res = [_result({**OL_OK, name: value})]
        fails = report.gate_failures(report.records(SPEC, res), res)
        assert len(fails) == 1 and name in fails[0]


def test_a_bench_error_fails_even_with_no_rows():
    res = [Result(Point("tian", "typ", 27.0), {}, "ngspice printed no figure")]
    assert report.gate_failures(report.records(SPEC, res), res)


def test_an_out_of_reach_declaration_excuses_only_its_row():
    attempts = (specmod.Attempt("a", 58.0, "fast 27 C", "fell short"),) * 3
    spec = specmod.Spec(**{**SPEC.__dict__, "out_of_reach": {"pm_deg": specmod.OutOfReach("pm_deg", "why", attempts)}})
    res = [_result({**OL_OK, "pm_deg": 58.0, "gain_db": 59.0})]
    fails = report.gate_failures(report.records(spec, res), res)
    assert len(fails) == 1 and "gain_db" in fails[0]


def test_records_carry_their_stage_and_the_brief_comparison():
    recs = report.records(SPEC, [_result(OL_OK)], report.POST)
    assert {r.stage for r in recs} == {report.POST}
    assert [r.op for r in recs if r.figure == "gain_db"] == [">="]
    assert report.records(SPEC, [_result(OL_OK)])[0].stage == report.PRE


def test_table_and_engineering_units():
    text = report.table(report.records(SPEC, [_result({**OL_OK, "pm_deg": 50.0})]))
    assert "17 MHz" in text and "94 uA" in text and "FAIL" in text
    assert report.eng(None, "Hz") == "missing"


def test_a_slew_rate_prints_in_v_per_us():
    """The field's unit for slew (the spec's 5 V/us), not MV/s; the figure itself stays in V/s."""
    assert report.eng(5e6, "V/s") == "5 V/us" and report.eng(10.45e6, "V/s") == "10.45 V/us"
    assert report.eng(-9.226e6, "V/s") == "-9.226 V/us" and report.eng(250e3, "V/s") == "0.25 V/us"
    assert report.limit_text(">=", 5e6, "V/s") == ">= 5 V/us"


def test_json_records(tmp_path):
    out = tmp_path / "r.json"
    report.write_json(report.records(SPEC, [_result(OL_OK)]), out)
    import json
    recs = json.loads(out.read_text())
    assert {r["figure"] for r in recs} >= {"gain_db", "ugb_hz", "pm_deg", "supply_current_a"}
    assert all({"corner", "temp", "value", "limit", "passed"} <= set(r) for r in recs)


def test_worst_case_takes_min_for_min_rows_and_max_for_max_rows():
    hot = Result(Point("ol", "slow", 125.0), {**OL_OK, "ugb_hz": 11e6, "supply_current_a": 90e-6})
    cold = Result(Point("ol", "fast", -40.0), {**OL_OK, "ugb_hz": 24e6, "supply_current_a": 99e-6})
    text = report.worst_case(report.records(SPEC, [hot, cold]))
    lines = {l.split()[0]: l for l in text.splitlines()}
    assert "11 MHz at slow 125 C" in lines["ugb_hz"] and "99 uA at fast -40 C" in lines["supply_current_a"]
    assert "out_offset_v" not in lines


def test_figures_at_another_supply_are_information_never_judged():
    """The specification's rows hold at its vdd: at 1.08 V a figure past a limit fails nothing, and
    each supply runs in its own folder."""
    point = Point("ol", "typ", 27.0, overrides=(("vdd", 1.08),))
    res = [Result(point, {**OL_OK, "pm_deg": 40.0})]
    recs = report.records(SPEC, res)
    assert {r.kind for r in recs} == {"info"} and {r.passed for r in recs} == {None}
    assert report.gate_failures(recs, res) == []
    assert point.tag == "ol_typ_27_1.08V" and Point("ol", "typ", 27.0).tag == "ol_typ_27"
    assert "typ@1.08V" in report.table(recs)
    text = sim.render_setup(SPEC, point)
    assert "vdd=1.08" in text and f"vdd={SPEC.conditions['vdd']:g}" not in text


def _info(bench, corner, temp, figures, vdd=None, sweep=()):
    overrides = (("vdd", vdd),) if vdd is not None else ()
    point = Point(bench, corner, temp, overrides=overrides + tuple(sweep))
    return Result(point, dict(figures))


def _info_lines(recs):
    """Each line of worst_information with its padding squeezed, by figure."""
    return {l.split()[0]: " ".join(l.split()) for l in report.worst_information(SPEC, recs).splitlines()}


def test_worst_information_takes_the_highest_where_higher_is_worse_and_the_lowest_where_lower_is():
    """noise (worse: max) at its highest, PSRR (worse: min) at its lowest: swapping min and max
    would name the other point."""
    assert SPEC.lab3.information["noise_hi_v_per_rthz"].worse == "max"
    assert SPEC.lab3.information["psrr_vdd_db"].worse == "min"
    res = [_info("noise", "slow", 125.0, {"noise_hi_v_per_rthz": 31e-9}),
           _info("noise", "fast", -40.0, {"noise_hi_v_per_rthz": 18e-9}),
           _info("psrr", "slow", 125.0, {"psrr_vdd_db": 81.0}),
           _info("psrr", "fast", -40.0, {"psrr_vdd_db": 64.0})]
    lines = _info_lines(report.records(SPEC, res))
    assert "worst 31 nV/rtHz at slow 125 C" in lines["noise_hi_v_per_rthz"]
    assert "info (worse: max) over 2 points" in lines["noise_hi_v_per_rthz"]
    assert "worst 64 dB at fast -40 C" in lines["psrr_vdd_db"] and "info (worse: min)" in lines["psrr_vdd_db"]
    assert "limit" not in lines["psrr_vdd_db"] and "pass" not in lines["psrr_vdd_db"]


def test_worst_information_names_a_point_without_a_figure_first():
    res = [_info("rout", "typ", 27.0, {"rout_ol_ohm": 2e6}),
           Result(Point("rout", "slow", 125.0), {}, notes={"rout_ol_ohm": "follower outside its window"})]
    assert "worst missing at slow 125 C" in _info_lines(report.records(SPEC, res))["rout_ol_ohm"]


def test_worst_information_leaves_out_other_supplies_sweep_steps_and_other_benches():
    res = [_info("bw", "typ", 27.0, {"bw_ol_hz": 900.0}),
           _info("bw", "slow", 125.0, {"bw_ol_hz": 100.0}, vdd=1.08),
           _info("bw", "fast", -40.0, {"bw_ol_hz": 100.0}, sweep=(("rz_scale", 0.5),)),
           _info("ol", "sf", 27.0, {"bw_ol_hz": 100.0})]
    recs = report.records(SPEC, res)
    assert {r.vdd for r in recs} == {None, 1.08} and any(r.sweep for r in recs)
    line = _info_lines(recs)["bw_ol_hz"]
    assert "worst 900 Hz at typ 27 C" in line and "over 1 points" in line


def test_worst_information_lists_every_figure_of_the_spec_in_its_order_and_says_not_measured():
    recs = report.records(SPEC, [_info("rout", "typ", 27.0, {"rout_cl_ohm": 0.5})])
    assert [l.split()[0] for l in report.worst_information(SPEC, recs).splitlines()] == list(SPEC.lab3.information)
    lines = _info_lines(recs)
    assert "worst 500 mohm at typ 27 C" in lines.pop("rout_cl_ohm")
    assert all(l.endswith("not measured") for l in lines.values()), lines


def test_worst_information_of_one_bench_and_over_every_supply():
    """`udamp sim <bench>` lists that bench's information figures alone; with every_supply the
    worst is taken over the other supplies too (the suite's --vdd section)."""
    res = [_info("bw", "typ", 27.0, {"bw_ol_hz": 900.0}), _info("bw", "slow", 125.0, {"bw_ol_hz": 100.0}, vdd=1.08)]
    recs = report.records(SPEC, res)
    text = report.worst_information(SPEC, recs, bench="bw")
    assert [l.split()[0] for l in text.splitlines()] == [n for n, i in SPEC.lab3.information.items() if i.bench == "bw"]
    every = {l.split()[0]: l for l in report.worst_information(SPEC, recs, every_supply=True).splitlines()}
    assert "100 Hz at slow@1.08V 125 C" in every["bw_ol_hz"] and "over 2 points" in every["bw_ol_hz"]


def test_a_derived_figure_is_information_at_its_runs_point_filed_under_the_bench_it_checks():
    point = Point("cmrr_op", "slow", 125.0, overrides=(("vdd", 1.08),))
    rec = report.derived(point, "cmrr1_db_xchk", 80.0, bench="cmrr")
    assert (rec.bench, rec.kind, rec.limit, rec.unit, rec.vdd) == ("cmrr", "info", None, "dB", 1.08)
    assert report.derived(point, "pelgrom_sigma_v", 1e-3).bench == "cmrr_op"
