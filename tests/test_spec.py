"""The spec file against the brief, and every row's checker just past and just inside its limit."""
import math

import pytest
import yaml

from udamp import char, design, sim, spec as specmod
from udamp.spec import Row, SpecError
from udamp.tile import capsim, drainsim

SPEC = specmod.load()

# The brief's figures (issue 2), written out again on purpose: a drifted spec file fails here.
# Each row's brief_limit is this figure; its limit is too, unless the milestone revised it.
BRIEF_ROWS = {
    "gain_db": (60, "min", "binding"),
    "ugb_hz": (10e6, "min", "binding"),
    "pm_deg": (60, "min", "binding"),
    "supply_current_a": (150e-6, "max", "binding"),
    "offset_sigma_v": (2e-3, "max", "binding"),
    "enable_time_s": (1e-6, "max", "binding"),
    "slew_v_per_s": (5e6, "min", "stretch"),
    "thd_pct": (1.0, "max", "stretch"),
    "cmrr_db": (70, "min", "stretch"),
    "pd_current_a": (100e-9, "max", "stretch"),
}
BRIEF_CORNERS = {
    "typ": ("mos_tt", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "res_bcs", "cap_bcs"),
}


# The milestone's revisions (issue 5), with the limit each moved to.
REVISED = {"cmrr_db": 64}


def test_rows_match_the_brief():
    assert set(SPEC.rows) == set(BRIEF_ROWS)
    for name, (brief, sense, kind) in BRIEF_ROWS.items():
        row = SPEC.rows[name]
        assert math.isclose(row.brief_limit, brief, rel_tol=1e-12), name
        assert math.isclose(row.limit, REVISED.get(name, brief), rel_tol=1e-12), name
        assert (row.sense, row.kind) == (sense, kind), name
        assert row.brief, name


def test_every_row_carries_its_milestone_decision():
    """Confirmed rows hold the brief's figure; revised ones give their reason and move at most
    6 dB, 10 deg or a factor of 2."""
    for name, row in SPEC.rows.items():
        assert bool(row.revised) == (name in REVISED), name
        assert row.revision_ok(), name
        if row.revised:
            assert len(row.revised) > 80, (name, "a revision needs its engineering reason written out")


def _revised(unit, brief, limit, reason="a reason"):
    return Row("x", "b", limit, unit, "min", "stretch", "", brief, reason)


def test_revision_bound_just_inside_and_just_past_on_each_kind():
    for unit, brief, inside, past in (("dB", 70, 64.0, 63.99), ("dB", 70, 76.0, 76.01),
                                      ("deg", 60, 50.0, 49.9), ("deg", 60, 70.0, 70.1),
                                      ("A", 100e-9, 200e-9, 200.2e-9), ("A", 100e-9, 50e-9, 49.9e-9)):
        assert _revised(unit, brief, inside).revision_ok(), (unit, inside)
        assert not _revised(unit, brief, past).revision_ok(), (unit, past)
    assert _revised("dB", 70, 70, reason="").revision_ok()
    assert not _revised("dB", 70, 69.9, reason="").revision_ok()   # confirmed, yet moved


@pytest.mark.parametrize("milestone, limit, match", [
    ("revised", 60, "milestone must be"), ({"revised": " "}, 60, "milestone must be"),
    ("confirmed", 61, "is confirmed but differs"),
    ({"revised": "widened for a reason"}, 53.9, "further from the brief's figure"),
])
def test_a_bad_milestone_is_a_clear_error(tmp_path, milestone, limit, match):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["rows"]["gain_db"].update(milestone=milestone, limit=limit)
    bad = tmp_path / "s.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match=match):
        specmod.load(bad)


def test_conditions_corners_temps_match_the_brief():
    assert SPEC.conditions["vdd"] == 1.2
    assert SPEC.conditions["cl"] == 3e-12
    assert {n: (c.mos, c.res, c.cap) for n, c in SPEC.corners.items()} == BRIEF_CORNERS
    assert SPEC.temps == (-40.0, 27.0, 125.0)
    assert SPEC.ports == ("in_pos", "in_neg", "out", "ibias", "en", "vdd", "vss")


def _limit_cases(row: Row):
    """(value, should pass): exactly at the limit, 0.1 % inside, 0.1 % past on the failing side."""
    inside = row.limit * (1.001 if row.sense == "min" else 0.999)
    past = row.limit * (0.999 if row.sense == "min" else 1.001)
    return [(row.limit, True), (inside, True), (past, False), (float("nan"), False), (None, False)]


@pytest.mark.parametrize("name", sorted(BRIEF_ROWS))
def test_checker_just_past_and_just_inside(name):
    row = SPEC.rows[name]
    for value, ok in _limit_cases(row):
        assert row.passes(value) is ok, (name, value)


def test_min_and_max_are_not_swapped():
    lo = Row("x", "b", 10.0, "V", "min", "binding", "")
    hi = Row("x", "b", 10.0, "V", "max", "binding", "")
    assert lo.passes(20) and not lo.passes(5)
    assert hi.passes(5) and not hi.passes(20)


@pytest.mark.parametrize("corner", sorted(BRIEF_CORNERS))
def test_setup_carries_the_spec_sections_and_conditions(corner):
    mos, res, cap = BRIEF_CORNERS[corner]
    text = sim.render_setup(SPEC, sim.Point("lab3", corner, 125.0))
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


def test_benches_take_conditions_from_setup_not_literals():
    """No bench may carry its own vdd, CL, bias or corner: those come from the spec via setup.spice.
    The characterisation bench biases a lone device by its own sweep, and the lone rppd and cap_cmim
    benches of udamp.design and the cap tile's unit bench (udamp.tile.capsim) hold no current source,
    so these alone need no {ibias}. The pair tile's drain bench (udamp.tile.drainsim) holds every
    port at 0 V, all devices off, so it needs neither {vdd} nor {ibias}."""
    for deck in sim.BENCH_DIR.glob("*.cir"):
        text = deck.read_text()
        assert ".include setup.spice" in text, deck.name
        code = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*"))
        assert ".lib" not in code and ".temp" not in code, deck.name
        unbiased = deck.stem == drainsim.BENCH
        assert unbiased or "{vdd}" in code, deck.name
        no_bias = unbiased or deck.stem in (char.BENCH, capsim.BENCH) or deck.stem in design.LONE_BENCHES
        assert no_bias or "{ibias}" in code, deck.name


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(SpecError, match="unknown corner 'tepid'"):
        SPEC.corner("tepid")


def test_broken_spec_file_is_a_clear_error(tmp_path):
    bad = tmp_path / "s.yaml"
    bad.write_text("rows: {gain_db: {bench: lab3, limit: 60, brief_limit: 60, unit: dB, sense: above, "
                   "kind: binding, brief: x, milestone: confirmed}}")
    with pytest.raises(SpecError, match="sense 'above'"):
        specmod.load(bad)
    with pytest.raises(SpecError, match="not found"):
        specmod.load(tmp_path / "none.yaml")
