"""The post-layout gate on its own: the same rows as pre-layout, just past a limit fails."""
from udamp import signoff, spec as specmod
from udamp.sim import Point, Result

SPEC = specmod.load()
GOOD = {"gain_db": 65.5, "ugb_hz": 17e6, "pm_deg": 68.0, "supply_current_a": 96e-6}


def _res(figs, error=""):
    return Result(Point("lab3", "typ", 27.0), dict(figs), error)


def test_postlayout_passes_when_every_row_holds():
    step, table = signoff.postlayout_step(SPEC, _res(GOOD), _res(GOOD))
    assert step.passed and "pre-layout" in table and "17 MHz" in table


def test_postlayout_fails_just_past_each_kind_of_limit():
    for name, value in (("ugb_hz", 9.99e6), ("pm_deg", 59.9), ("gain_db", 59.95), ("supply_current_a", 150.1e-6)):
        step, _ = signoff.postlayout_step(SPEC, _res(GOOD), _res({**GOOD, name: value}))
        assert not step.passed and name in step.detail, name


def test_postlayout_fails_on_a_missing_figure_or_a_bench_error():
    figs = dict(GOOD)
    del figs["pm_deg"]
    assert not signoff.postlayout_step(SPEC, _res(GOOD), _res(figs))[0].passed
    assert not signoff.postlayout_step(SPEC, _res(GOOD), _res(GOOD, "ngspice printed no figure"))[0].passed
