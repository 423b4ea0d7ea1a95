"""The post-layout gate on its own: the same rows as pre-layout at every post-layout point; just
past a limit at any one point fails."""
from udamp import signoff, spec as specmod
from udamp.sim import Point, Result

SPEC = specmod.load()
GOOD = {"gain_db": 65.5, "ugb_hz": 17e6, "pm_deg": 68.0, "supply_current_a": 96e-6}


def _results(figs=GOOD, at=None, error=""):
    """ol results at every post-layout point; `at` (corner, temp) alone gets figs and error."""
    return [Result(Point("ol", c, t), dict(figs if at in (None, (c, t)) else GOOD), error if at in (None, (c, t)) else "")
            for c, t in SPEC.post_points]


def test_postlayout_passes_when_every_row_holds_at_every_point():
    step, table = signoff.postlayout_step(SPEC, _results(), _results())
    assert step.passed and "pre-layout" in table and "17 MHz" in table
    for corner, temp in SPEC.post_points:
        assert sum(l.split()[1:3] == [corner, f"{temp:g}"] for l in table.splitlines()) == len(SPEC.post_rows)


def test_postlayout_fails_just_past_each_kind_of_limit_at_each_point():
    for point in SPEC.post_points:
        for name, value in (("ugb_hz", 9.99e6), ("pm_deg", 59.9), ("gain_db", 59.95), ("supply_current_a", 150.1e-6)):
            step, _ = signoff.postlayout_step(SPEC, _results(), _results({**GOOD, name: value}, point))
            assert not step.passed and name in step.detail and point[0] in step.detail, (name, point)


def test_postlayout_fails_on_a_missing_figure_a_bench_error_or_a_point_not_run():
    figs = dict(GOOD)
    del figs["pm_deg"]
    assert not signoff.postlayout_step(SPEC, _results(), _results(figs, ("fast", -40.0)))[0].passed
    assert not signoff.postlayout_step(SPEC, _results(), _results(GOOD, ("slow", 125.0), "no figure"))[0].passed
    assert not signoff.postlayout_step(SPEC, _results(), _results()[:-1])[0].passed
