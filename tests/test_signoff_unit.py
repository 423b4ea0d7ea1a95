"""Sign-off's gates on their own, without a tool run: every post-layout row by both methods (ol and
tian) at every point of either point set, just past a limit at any one point by either method
failing; a run missing or failed; the margins against the spec's aims; the shift from pre- to
post-layout and its worst point; the input pair's drain capacitance imbalance."""
import pytest

from udamp import cli, signoff, sim, spec as specmod
from udamp.sim import Point, Result
from udamp.tile.drainsim import DrainC

SPEC = specmod.load()
GOOD = {"ol": {"gain_db": 65.5, "ugb_hz": 17e6, "pm_deg": 68.0, "supply_current_a": 96e-6},
        "tian": {"loop_gain_db": 65.5, "ugb_hz": 16.8e6, "pm_deg": 67.0, "supply_current_a": 96e-6}}
CI, ALL = signoff.points(SPEC, "ci"), signoff.points(SPEC, "all")
# one step past each kind of limit, and the limit itself (which passes: no post row is strict)
PAST = {"gain_db": 59.99, "ugb_hz": 9.99e6, "pm_deg": 59.99, "supply_current_a": 150.01e-6}
AT = {"gain_db": 60.0, "ugb_hz": 10e6, "pm_deg": 60.0, "supply_current_a": 150e-6}


def _point(bench, key):
    corner, temp, vdd = key
    return Point(bench, corner, temp, overrides=() if vdd is None else (("vdd", vdd),))


def _results(keys, change=None, at=None, bench=None, error="", drop=False):
    """Both methods at every point, with their good figures; at point `at` the method `bench`
    alone takes `change` over them, or the error, or is left out (drop)."""
    out = []
    for key in keys:
        for b in signoff.METHODS:
            here = key == at and b == bench
            if here and drop:
                continue
            out.append(Result(_point(b, key), {**GOOD[b], **(change or {})} if here else dict(GOOD[b]),
                              error if here else ""))
    return out


def _line(table, *words):
    """The one line of a table whose first words are these."""
    found = [l for l in table.splitlines() if l.split()[:len(words)] == list(words)]
    assert len(found) == 1, (words, table)
    return found[0]


# ---------------------------------------------------------------- the points and the plan

def test_ci_points_are_the_specs_post_points_at_its_supply_and_all_the_suites_45():
    assert CI == [(c, t, None) for c, t in SPEC.post_points]
    assert len(ALL) == len(set(ALL)) == len(SPEC.corners) * len(SPEC.temps) * len(SPEC.supplies) == 45
    assert {(c, t) for c, t, _ in ALL} == {(c, t) for c in SPEC.corners for t in SPEC.temps}
    # the spec's supply is the benches' own (None), the others an override
    assert {v for _, _, v in ALL} == {None, *(v for v in SPEC.supplies if v != SPEC.conditions["vdd"])}
    with pytest.raises(ValueError):
        signoff.points(SPEC, "some")


def test_the_plan_runs_both_methods_at_every_point_tian_first():
    plan = signoff.plan(SPEC, ALL, sim.CELL_NETLIST)
    assert {(p.bench, p.corner, p.temp, p.vdd) for p in plan} == {(b, *key) for b in signoff.METHODS for key in ALL}
    assert [p.bench for p in plan] == ["tian"] * 45 + ["ol"] * 45
    assert len({p.tag for p in plan}) == 90   # a run folder each


def test_the_cli_takes_the_point_set_and_refuses_another():
    args = cli._parser().parse_args(["signoff"])
    assert (args.points, args.workers >= 1) == ("ci", True)
    assert cli._parser().parse_args(["signoff", "--points", "all", "--workers", "2"]).points == "all"
    with pytest.raises(SystemExit):
        cli._parser().parse_args(["signoff", "--points", "some"])


# ---------------------------------------------------------------- the gate

@pytest.mark.parametrize("keys", [CI, ALL], ids=["ci", "all"])
def test_postlayout_passes_when_every_row_holds_by_both_methods_at_every_point(keys):
    step = signoff.postlayout_step(SPEC, keys, _results(keys), _results(keys))
    assert step.passed and f"at {len(keys)} points" in step.detail
    table, worst = signoff.shift_tables(SPEC, keys, _results(keys), _results(keys))
    assert len(table.splitlines()) == 2 + len(keys) * len(SPEC.post_rows) * 2
    assert "17 MHz" in table and "16.8 MHz" in table
    assert len(worst.splitlines()) == 2 + len(SPEC.post_rows) * 2


def test_postlayout_fails_just_past_each_kind_of_limit_at_each_point():
    for key in CI:
        for bench in signoff.METHODS:
            for row in SPEC.post_rows:
                name = signoff.figure_name(bench, row)
                step = signoff.postlayout_step(SPEC, CI, _results(CI), _results(CI, {name: PAST[row]}, key, bench))
                assert not step.passed, (row, bench, key)
                assert f"{name} ({bench}) at 1 of 3 points" in step.detail and signoff.where(key) in step.detail
                ok = signoff.postlayout_step(SPEC, CI, _results(CI), _results(CI, {name: AT[row]}, key, bench))
                assert ok.passed, (row, bench, key, ok.detail)


def test_tian_pm_one_step_below_the_limit_at_one_point_of_45_fails_while_ols_passes():
    key = ("fast", -40.0, 1.32)
    step = signoff.postlayout_step(SPEC, ALL, _results(ALL), _results(ALL, {"pm_deg": 59.99}, key, "tian"))
    assert not step.passed
    assert "pm_deg (tian) at 1 of 45 points, worst 59.99 deg at fast -40 C 1.32 V" in step.detail
    assert "(ol)" not in step.detail


def test_a_missing_or_failed_run_of_either_method_or_stage_fails_saying_so():
    key = ("slow", 125.0, 1.08)
    step = signoff.postlayout_step(SPEC, ALL, _results(ALL), _results(ALL, at=key, bench="tian", drop=True))
    assert not step.passed and "post-layout tian at slow 125 C 1.08 V: not run" in step.detail
    step = signoff.postlayout_step(SPEC, ALL, _results(ALL), _results(ALL, at=key, bench="ol", error="no figure"))
    assert not step.passed and "post-layout ol at slow 125 C 1.08 V: no figure" in step.detail
    step = signoff.postlayout_step(SPEC, ALL, _results(ALL, at=key, bench="tian", drop=True), _results(ALL))
    assert not step.passed and "pre-layout tian at slow 125 C 1.08 V: not run" in step.detail


def test_a_missing_figure_fails_by_its_method():
    figs = {b: {k: v for k, v in GOOD[b].items() if k != "pm_deg"} for b in signoff.METHODS}
    post = [Result(r.point, figs["tian"]) if (r.point.bench, r.point.corner) == ("tian", "typ") else r
            for r in _results(CI)]
    step = signoff.postlayout_step(SPEC, CI, _results(CI), post)
    assert not step.passed and "pm_deg (tian) at 1 of 3 points, worst missing at typ 27 C" in step.detail


# ---------------------------------------------------------------- margins (aims, not gates)

def test_the_aims_are_the_briefs():
    assert SPEC.post_margin_aims == {"gain_db": ("db", 3.0), "ugb_hz": ("rel", 0.15), "pm_deg": ("deg", 6.0)}


@pytest.mark.parametrize("text, why", [("gain_db: {deg: 3}", "row's unit"), ("gain_db: {db: -1}", "0 or more"),
                                       ("offset_sigma_v: {rel: 0.1}", "not a post-layout row")])
def test_the_spec_refuses_an_aim_of_the_wrong_unit_sign_or_row(tmp_path, text, why):
    path = tmp_path / "spec.yaml"
    path.write_text(specmod.SPEC_PATH.read_text().replace("gain_db: {db: 3}", text, 1))
    with pytest.raises(specmod.SpecError, match=why):
        specmod.load(path)


@pytest.mark.parametrize("row, met, short", [("gain_db", 63.0, 62.99), ("ugb_hz", 11.5e6, 11.49e6),
                                             ("pm_deg", 66.0, 65.99)])
def test_the_margin_meets_its_aim_at_the_aim_and_falls_short_one_step_inside(row, met, short):
    for bench in signoff.METHODS:
        name = signoff.figure_name(bench, row)
        for value, verdict in ((met, "met"), (short, "short")):
            table = signoff.margin_table(SPEC, ALL, _results(ALL, {name: value}, ("slow", 125.0, 1.08), bench))
            line = _line(table, name, bench)
            assert line.endswith(f"  {verdict}") and "slow 125 C 1.08 V" in line, line
        # the aims are printed, never gate
        assert signoff.postlayout_step(SPEC, ALL, _results(ALL), _results(ALL, {name: short}, ALL[0], bench)).passed


def test_the_margin_is_inside_the_limit_on_each_sense():
    gain, current = SPEC.rows["gain_db"], SPEC.rows["supply_current_a"]
    assert signoff.margin(gain, "db", 63.0) == pytest.approx(3.0)
    assert signoff.margin(gain, "db", 57.0) == pytest.approx(-3.0)
    assert signoff.margin(current, "rel", 120e-6) == pytest.approx(0.2)
    assert signoff.margin(current, "rel", 180e-6) == pytest.approx(-0.2)
    line = _line(signoff.margin_table(SPEC, CI, _results(CI)), "supply_current_a", "ol")
    assert "+36.0 %" in line and line.endswith("no aim")


# ---------------------------------------------------------------- shifts

def test_the_worst_shift_picks_the_point_and_sign_toward_the_limit():
    down, up = ("slow", 125.0, 1.08), ("fast", -40.0, None)
    post = [Result(r.point, {**r.figures, "pm_deg": r.figures["pm_deg"] + {down: -3.0, up: 5.0}.get(
        (r.point.corner, r.point.temp, r.point.vdd), 0.0)}) for r in _results(ALL)]
    _, worst = signoff.shift_tables(SPEC, ALL, _results(ALL), post)
    for bench in signoff.METHODS:
        assert _line(worst, "pm_deg", bench).split()[2:] == ["-3.00", "deg", "slow", "125", "C", "1.08", "V"]
    # a max row: the largest rise, not the largest change
    current = SPEC.rows["supply_current_a"]
    assert signoff.worst_shift(current, [(down, -0.2), (up, 0.1), (ALL[0], None)]) == (up, 0.1)
    assert signoff.worst_shift(SPEC.rows["ugb_hz"], [(down, -0.2), (up, 0.1)]) == (down, -0.2)
    assert signoff.worst_shift(current, [(down, None)]) is None
    assert signoff.shift(current, 100e-6, 110e-6) == pytest.approx(0.1)
    assert signoff.shift(SPEC.rows["pm_deg"], 68.0, 65.0) == pytest.approx(-3.0)


# ---------------------------------------------------------------- the input pair's drain C

def _drain(imbalance, sim_off=0.0):
    c = 6.5e-15
    parsed = {"da": c * (1 + imbalance / 2), "db": c * (1 - imbalance / 2)}
    return DrainC(parsed, {d: v * (1 + sim_off) for d, v in parsed.items()}, {"da": 27e-15, "db": 27e-15},
                  SPEC.tiles.drain_c_agreement)


def test_the_drain_c_imbalance_fails_just_past_its_limit_either_way_and_passes_just_inside():
    limit = SPEC.tiles.drain_cap_imbalance
    for sign in (1, -1):
        past = signoff.judge_drain_c(SPEC, "M1", "M2", _drain(sign * (limit + 1e-4)))
        inside = signoff.judge_drain_c(SPEC, "M1", "M2", _drain(sign * (limit - 1e-4)))
        assert not past.passed and inside.passed, sign
        assert f"imbalance {sign * (limit + 1e-4) * 100:+.2f} % (limit {limit * 100:g} %)" in past.detail
        assert "M1 " in past.detail and "M2 " in past.detail


def test_the_drain_c_fails_when_ngspice_disagrees_with_the_parser():
    off = SPEC.tiles.drain_c_agreement
    assert not signoff.judge_drain_c(SPEC, "M1", "M2", _drain(0.0, 1.5 * off)).passed
    assert signoff.judge_drain_c(SPEC, "M1", "M2", _drain(0.0, 0.5 * off)).passed


def test_the_unmet_list_names_a_post_layout_miss_of_either_method_with_its_worst_and_where():
    from udamp import report, unmet
    for bench in signoff.METHODS:
        post = _results(CI, {"pm_deg": 59.5}, ("fast", -40.0, None), bench)
        recs = report.records(SPEC, _results(CI), report.PRE) + report.records(SPEC, post, report.POST)
        (item,) = [i for i in unmet.figure_items(SPEC, recs) if i.name.startswith("pm_deg")]
        assert report.POST in item.name and item.binding, bench
        assert item.detail == "worst 59.5 deg at fast -40 C; fails at 1 of 6 points", (bench, item.detail)
