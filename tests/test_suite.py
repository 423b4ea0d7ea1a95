"""The lab 3 suite's plan and its judging, without ngspice: which benches run where, the Monte Carlo
corners, the supplies, and that a sweep's step is never judged against a row."""
from pathlib import Path

import pytest

from udamp import report, sim, spec as specmod, suite, unmet
from udamp.sim import Point, Result
from udamp.spec import SpecError

SPEC = specmod.load()
ALL = list(SPEC.corners)
TEMPS = list(SPEC.temps)


def _request(corners=ALL, temps=TEMPS, vdds=None, mc=None, seed=None):
    return suite.request(SPEC, corners, temps, vdds, mc, seed, sim.CELL_NETLIST)


def _count(points, bench):
    """The points of a bench on the circuit as drawn at the specification's conditions (no sweep step)."""
    return sum(p.bench == bench and not p.sweep for p in points)


def test_suite_plan_covers_45_points_with_every_supply():
    """--corners typ,slow,fast,sf,fs --vdd 1.08,1.2,1.32: every bench that holds a row, the probe
    and the step at 45 points; Monte Carlo at the nominal and the two extreme corners (27)."""
    req = _request(vdds=[1.08, 1.2, 1.32])
    points = suite.plan(SPEC, req)
    assert req.supplies == (1.08, None, 1.32)
    row_benches = {r.bench for r in SPEC.rows.values()}
    for bench in (row_benches - set(SPEC.mc_benches)) | set(suite.EXTRA_BENCHES):
        assert _count(points, bench) == 45, bench
        assert {(p.corner, p.temp, p.vdd) for p in points if p.bench == bench} == \
            {(c, t, v) for c in ALL for t in TEMPS for v in (1.08, None, 1.32)}
    for bench in (*SPEC.mc_benches, suite.PELGROM_BENCH):
        assert _count(points, bench) == 27, bench
    assert _count(points, "cmrr_op") == 45
    assert len({(p.bench, p.tag) for p in points}) == len(points)   # one folder each


def test_the_thd_sweeps_and_the_bias_scales_run_at_typ_and_the_labs_temperature():
    """The THD sweeps (every amplitude at the sweep's frequency, every frequency at its amplitude,
    the shared point once) and noise and ol at each bias scale: the nominal corner, the lab's
    temperature, the spec's supply, whatever corners and supplies were asked for."""
    points = suite.plan(SPEC, _request(["slow"], TEMPS, vdds=[1.08, 1.32]))
    sweeps = [p for p in points if p.sweep]
    assert {(p.corner, p.temp, p.vdd) for p in sweeps} == {(SPEC.nominal_corner, SPEC.lab3.rz_temp, None)}
    sw = SPEC.lab3.thd_sweep
    thd = {(dict(p.overrides)["thd_vpp"], dict(p.overrides)["thd_freq_hz"]) for p in sweeps if p.bench == "thd"}
    assert thd == {(v, sw.sweep_freq_hz) for v in sw.vpp} | {(sw.sweep_vpp, f) for f in sw.freq_hz}
    assert len(thd) == len(sw.vpp) + len(sw.freq_hz) - 1
    for bench in ("noise", "ol"):
        scales = sorted(dict(p.overrides)["ibias_scale"] for p in sweeps if p.bench == bench)
        assert scales == sorted(SPEC.lab3.ibias_scales), bench


def test_a_bias_scale_multiplies_the_bias_in_the_setup():
    (point,) = sim.plan(SPEC, "noise", ["typ"], [27.0], overrides={"ibias_scale": 0.5})
    setup = sim.render_setup(SPEC, point)
    assert f"ibias={SPEC.conditions['ibias'] * 0.5:g}" in setup and point.sweep == "ibias_scale=0.5"


def test_the_brief_command_plans_9_points():
    points = suite.plan(SPEC, _request(["typ", "slow", "fast"], TEMPS, mc=30, seed=11))
    assert _count(points, "ol") == 9 and _count(points, "offset_mc") == 9
    mc = [p for p in points if p.bench in SPEC.mc_benches]
    assert all(dict(p.overrides)["mc_samples"] == 30 and dict(p.overrides)["mc_seed"] == 11 for p in mc)
    assert all("mc_seed" not in dict(p.overrides) for p in points if p.bench not in SPEC.mc_benches)


@pytest.mark.parametrize("asked, expected", [(["typ"], ["typ"]), (["sf"], ["typ"]), (["slow"], ["typ", "slow"]),
                                             (["fast", "sf", "slow"], ["typ", "slow", "fast"])])
def test_monte_carlo_runs_at_typ_and_the_extremes_asked_for(asked, expected):
    assert suite.mc_corners(SPEC, _request(asked)) == expected


def test_the_spec_defaults_stand_when_mc_and_seed_are_not_given():
    req = _request()
    assert (req.mc_samples, req.mc_seed) == (SPEC.mc_samples, SPEC.mc_seed)


@pytest.mark.parametrize("kwargs, msg", [({"mc": 0}, "--mc 0"), ({"mc": 1}, "--mc 1"), ({"seed": -1}, "--seed -1"),
                                         ({"vdds": [1.35]}, "a supply of 1.35 V"), ({"vdds": [1.07]}, "a supply of 1.07 V"),
                                         ({"corners": ["typ", "nokit"]}, "unknown corner 'nokit'"),
                                         ({"corners": []}, "no corner")])
def test_bad_requests_are_refused(kwargs, msg):
    with pytest.raises(SpecError, match=msg):
        _request(**kwargs)


@pytest.mark.parametrize("mc, seed", [(2, 0), (30, 11)])
def test_the_smallest_good_requests_pass(mc, seed):
    req = _request(mc=mc, seed=seed, vdds=[1.08, 1.32])
    assert (req.mc_samples, req.mc_seed, req.supplies) == (mc, seed, (1.08, 1.32))


@pytest.mark.parametrize("temps, expected", [([-40, 27, 125], 27), ([125, -40], -40), ([125], 125), ([30, 20], 30)])
def test_a_single_point_part_runs_at_the_lab_temperature_or_the_nearest(temps, expected):
    assert suite.lab_temp(SPEC, _request(temps=[float(t) for t in temps])) == expected


def test_the_long_benches_are_started_first():
    points = suite.plan(SPEC, _request())
    first_short = next(i for i, p in enumerate(points) if p.bench not in suite.LONG_BENCHES)
    assert all(p.bench not in suite.LONG_BENCHES for p in points[first_short:])


def test_a_sweep_step_is_information_and_stays_out_of_the_unmet_list():
    """PM at Rz = 0 fails the row, but a sweep moves the circuit off the cell as drawn: the record
    is information, and the unmet list reads the circuit as drawn only."""
    swept = Result(Point("ol", "typ", 27.0, Path("x"), (("rz_scale", 0.0),)), {"pm_deg": 20.0, "gain_db": 70.0})
    drawn = Result(Point("ol", "typ", 27.0, Path("x")), {"pm_deg": 70.0, "gain_db": 70.0, "ugb_hz": 2e7,
                                                           "supply_current_a": 1e-4})
    recs = report.records(SPEC, [swept, drawn])
    pm = [r for r in recs if r.figure == "pm_deg"]
    assert [(r.kind, r.sweep) for r in pm] == [("info", "rz_scale=0"), ("binding", "")]
    assert report.gate_failures(recs, [swept, drawn]) == []
    items = unmet.figure_items(SPEC, recs)
    assert not any(i.name.startswith("pm_deg (binding, pre-layout") for i in items)
    assert "rz_scale=0" in report.table(recs)


def test_tables_follow_the_suites_bench_order():
    res = [Result(Point(b, "typ", 27.0, Path("x")), {"x_v": 1.0}) for b in reversed(suite.benches(SPEC))]
    text = suite.tables(SPEC, suite.Outcome(res, report.records(SPEC, res)))
    heads = [l.split()[1] for l in text.splitlines() if l.startswith("== ")]
    assert heads == suite.benches(SPEC)


class _Stream:
    def __init__(self, tty: bool):
        self.tty, self.text = tty, ""

    def isatty(self) -> bool:
        return self.tty

    def write(self, s: str) -> None:
        self.text += s

    def flush(self) -> None:
        pass


def test_the_progress_bar_shows_runs_done_runs_total_and_the_benches_running():
    from udamp.progress import RunProgress
    tty = _Stream(True)
    bar = RunProgress(4, tty)
    for bench in ("ol_mc", "ol_mc", "step"):
        bar.started(bench)
    bar.finished("ol_mc", "ol_mc_typ_27 ok")
    last = tty.text.split("\r")[-1]
    assert "1/4 runs" in last and "running: ol_mc, step" in last and "#" in last
    log = _Stream(False)
    line = RunProgress(2, log)
    line.started("ol")
    line.finished("ol", "ol_typ_27 ok")
    assert log.text.startswith("[1/2] ol_typ_27 ok (") and "\r" not in log.text


def test_a_part_that_fails_costs_only_itself():
    outcome = suite.Outcome([], [])

    def broken():
        raise ValueError("no crossover")

    suite._guarded("Rz sweep", broken, outcome)
    suite._guarded("Bode plot", lambda: outcome.sections.append(("Bode plot", "drawn")), outcome)
    assert outcome.sections == [("Rz sweep", "could not be made from these runs: ValueError: no crossover"),
                                ("Bode plot", "drawn")]


def test_the_worst_case_over_every_supply_reads_each_rows_own_bench():
    """tian also prints ugb_hz and pm_deg (a second method): the row's worst case is ol's."""
    ol = [Result(Point("ol", "slow", 125.0, Path("x"), (("vdd", v),) if v else ()),
                 {"ugb_hz": u, "gain_db": 70.0, "pm_deg": 70.0, "supply_current_a": 1e-4})
          for v, u in ((None, 12.5e6), (1.08, 12.4e6))]
    tian = [Result(Point("tian", "slow", 125.0, Path("x")), {"ugb_hz": 9e6, "pm_deg": 50.0})]
    text = report.worst_case_every_supply(SPEC, report.records(SPEC, ol + tian))
    ugb = next(l for l in text.splitlines() if l.startswith("ugb_hz"))
    assert "12.4 MHz at slow@1.08V 125 C" in ugb and "met at 2 of 2 points" in ugb
    pm = next(l for l in text.splitlines() if l.startswith("pm_deg"))
    assert "70 deg" in pm and "met at 2 of 2 points" in pm
