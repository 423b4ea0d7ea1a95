"""A fault counts as caught only when it was really planted and its own check (the spec's
faults.catch) fired: each check's verdict just past and just inside its limit, and the verdict
"caught by the wrong check" when only another check fired."""
import math
import re

import pytest
import yaml

from udamp import faults, layout_flow, layout_geometry, patches, sim, spec as specmod
from udamp.faults import Outcome
from udamp.spec import FaultCatch, SpecError
from udamp.tile.geometry import Check, FactsError
from udamp.views import vamodel

SPEC = specmod.load()
TEMP = SPEC.faults.temp


@pytest.mark.parametrize("fault", [f for f in faults.FAULTS if f.kind == "cell"], ids=lambda f: f.name)
def test_each_netlist_fault_changes_the_cell_once(fault):
    cell = sim.CELL_NETLIST.read_text()
    planted = faults.plant_netlist(fault, cell)
    assert planted != cell and planted.count("\n") <= cell.count("\n")


def test_a_netlist_edit_that_matches_nothing_is_not_planted():
    fault = faults.Fault("ghost", "cell", "edits a device that is not there", (r"XM42 .*", ""))
    with pytest.raises(faults.FaultNotPlanted):
        faults.plant_netlist(fault, sim.CELL_NETLIST.read_text())


# The course's faults and the check each must be caught by; the spec file must hold exactly these.
BRIEF_CATCHES = {
    "rz_short": FaultCatch("row", ("pm_deg",)),                 # Rz shorted: PM falls below its limit
    "m9_shrunk": FaultCatch("fall", ("ugb_hz", "pm_deg"), 0.05),  # UGB and PM both degrade, > 5 %
    "cc_open": FaultCatch("lvs"),                               # Cc opened in the layout: LVS fails
    "pair_spacing": FaultCatch("drc", ("Act.b",)),              # a spacing cut in the pair's row: DRC, its rule
    "short": FaultCatch("lvs"),
    "pair_aabb": FaultCatch("geometry", ("order",)),            # the op-amp's own geometric check
    "pair_no_dummy": FaultCatch("geometry", ("dummies",)),
    "pair_ring_open": FaultCatch("geometry", ("ring",)),
    "spacing": FaultCatch("drc", ("Act.b",)),
    "aabb": FaultCatch("geometry", ("order",)),
    "no_dummy": FaultCatch("geometry", ("dummies",)),
    "ring_open": FaultCatch("geometry", ("ring",)),
    "gate_strap": FaultCatch("lvs"),
    "cap_swap": FaultCatch("geometry", ("centroid",)),
    "sch_resized": FaultCatch("netgen"),          # the schematic with one device resized fails the compare
    "lef_no_label": FaultCatch("lef"),            # a pin label removed, and a LEF from a GDS with a
    "lef_pin_shifted": FaultCatch("lef"),         #   shifted pin: each fails the LEF check
    "va_p2_moved": FaultCatch("model", ("pm_deg",)),   # the model's second pole moved 2x: its PM check
}


def test_every_fault_of_the_issue_is_planted_with_the_check_the_brief_names():
    assert SPEC.faults.catch == BRIEF_CATCHES
    assert [f.name for f in faults.FAULTS] == list(BRIEF_CATCHES)
    assert {f.name for f in faults.FAULTS if f.tile} == {"spacing", "aabb", "no_dummy", "ring_open",
                                                         "gate_strap", "cap_swap"}
    assert {f.name for f in faults.FAULTS if f.kind == "layout"} == {
        "cc_open", "pair_spacing", "short", "pair_aabb", "pair_no_dummy", "pair_ring_open"}
    assert SPEC.faults.temp == 27.0
    views = {f.name: f for f in faults.FAULTS if f.patch}
    assert sorted(views) == ["lef_no_label", "lef_pin_shifted", "sch_resized", "va_p2_moved"]
    for fault in views.values():
        assert patches.targets(patches.path_of(fault.patch)), fault.name


def _spec_with_catch(tmp_path, name, catch):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["faults"]["catch"][name] = catch
    path = tmp_path / "s.yaml"
    path.write_text(yaml.safe_dump(data))
    return specmod.load(path)


@pytest.mark.parametrize("catch", [{"check": "row", "names": ["pm_deg"], "by": 0.05},   # by on a row check
                                   {"check": "fall", "names": ["ugb_hz"], "by": 0},       # no fall
                                   {"check": "fall", "names": ["ugb_hz"], "by": 1.0},     # everything
                                   {"check": "row", "names": ["pm"]},                    # no such row
                                   {"check": "lvs", "names": ["M1.b"]},                  # lvs takes none
                                   {"check": "drc"},                                     # drc names its rule
                                   {"check": "erc"},
                                   {"check": "model"},                                   # model names figures
                                   {"check": "model", "names": ["thd_pct"]},             # information, not held
                                   {"check": "netgen", "names": ["M1"]},                 # netgen takes none
                                   {"check": "lvs", "when": "always"}])
def test_a_malformed_catch_is_refused_on_load(tmp_path, catch):
    with pytest.raises(SpecError, match="fault rz_short"):
        _spec_with_catch(tmp_path, "rz_short", catch)


def test_a_moved_catch_fails_the_brief_test(tmp_path):
    for name, catch in (("m9_shrunk", {"check": "fall", "names": ["ugb_hz", "pm_deg"], "by": 0.049}),
                        ("m9_shrunk", {"check": "fall", "names": ["ugb_hz"], "by": 0.05}),
                        ("rz_short", {"check": "row", "names": ["gain_db"]}),
                        ("pair_spacing", {"check": "drc", "names": ["M1.b"]}),
                        ("pair_ring_open", {"check": "geometry", "names": ["order"]})):
        assert _spec_with_catch(tmp_path, name, catch).faults.catch != BRIEF_CATCHES, name


# ---------------------------------------------------------------- the verdict

FAULT = faults.Fault("f", "layout", "a test fault")


@pytest.mark.parametrize("own, others, status", [
    (True, [], faults.CAUGHT),
    (True, [True], faults.CAUGHT),            # its own check fired: the others are information
    (False, [True], faults.WRONG),            # only another check fired: fails
    (False, [False], faults.MISSED),
    (None, [True], faults.NO_VERDICT),        # its own check could not judge
])
def test_the_verdict_comes_from_the_faults_own_check(own, others, status):
    outcomes = [Outcome("lvs", own, "own detail"), *(Outcome(f"drc X{i}", f, "other") for i, f in enumerate(others))]
    v = faults.judge(FAULT, "lvs", outcomes)
    assert v.status == status and v.passed == (status == faults.CAUGHT)
    assert len(v.others) == sum(bool(f) for f in others)


def _result(corner, **figures):
    return sim.Result(sim.Point("ol", corner, TEMP, sim.CELL_NETLIST), figures=figures)


def _ol(corner, gain=70.0, ugb=20e6, pm=75.0, isup=100e-6):
    return _result(corner, gain_db=gain, ugb_hz=ugb, pm_deg=pm, supply_current_a=isup)


FALL = SPEC.faults.catch["m9_shrunk"]
CLEAN = [_ol(c) for c in SPEC.corners]


def _fall(ugb_scale, pm_scale, at=None):
    """The faulty cell: each figure scaled at every corner, or only at `at`."""
    return [_ol(c, ugb=20e6 * (ugb_scale if at in (None, c) else 0.5), pm=75.0 * (pm_scale if at in (None, c) else 0.5))
            for c in SPEC.corners]


def test_a_fall_just_past_its_bound_at_every_point_fires_and_just_inside_does_not():
    past, inside = 1 - FALL.by - 1e-9, 1 - FALL.by + 1e-9
    assert faults.fall_outcome(FALL, _fall(past, past), CLEAN).fired is True
    assert faults.fall_outcome(FALL, _fall(inside, past), CLEAN).fired is False
    assert faults.fall_outcome(FALL, _fall(past, inside), CLEAN).fired is False


def test_a_fall_that_holds_at_all_points_but_one_does_not_fire():
    assert faults.fall_outcome(FALL, _fall(1.0, 1.0, at="fast"), CLEAN).fired is False


def test_a_rise_is_no_fall():
    """The sense: a figure 10 % up must not count as one 10 % down."""
    assert faults.fall_outcome(FALL, _fall(1.1, 0.8), CLEAN).fired is False
    assert faults.fall_outcome(FALL, _fall(0.8, 1.1), CLEAN).fired is False


def test_a_figure_missing_gives_no_verdict():
    faulty = _fall(0.5, 0.5)
    faulty[0] = _result(faulty[0].point.corner, ugb_hz=1e6)
    assert faults.fall_outcome(FALL, faulty, CLEAN).fired is None


@pytest.mark.parametrize("pm, fired", [(60.0, False), (math.nextafter(60.0, 0), True)])
def test_the_pm_row_fires_just_past_its_limit_at_one_point(pm, fired):
    results = [_ol(c, pm=pm if c == "fast" else 75.0) for c in SPEC.corners]
    out = faults.row_outcome(SPEC, "pm_deg", results)
    assert out.fired is fired and "fast" in out.detail


def test_rz_short_caught_by_the_gain_row_alone_is_caught_by_the_wrong_check():
    rz = faults.select(["rz_short"])[0]
    faulty = [_ol(c, gain=55.0) for c in SPEC.corners]
    v = faults.cell_verdict(SPEC, rz, faulty, CLEAN)
    assert v.status == faults.WRONG and v.own == "row pm_deg" and v.others[0].startswith("row gain_db")


def test_m9_shrunk_caught_by_a_row_but_not_by_the_fall_is_caught_by_the_wrong_check():
    m9 = faults.select(["m9_shrunk"])[0]
    faulty = [_ol(c, gain=55.0, ugb=19.5e6, pm=74.0) for c in SPEC.corners]   # gain fails, UGB and PM barely move
    v = faults.cell_verdict(SPEC, m9, faulty, CLEAN)
    assert v.status == faults.WRONG and v.own == "fall ugb_hz+pm_deg"


def test_a_drc_fault_flagged_under_another_rule_is_caught_by_the_wrong_check(tmp_path):
    (tmp_path / "drc").mkdir()
    report = (tmp_path / "drc" / "cell_full.lyrdb")
    report.write_text("<report-database><categories/><cells/><items><item><category>'M2.b'</category></item>"
                      "</items></report-database>")
    outcomes = faults.drc_outcomes(SPEC.faults.catch["pair_spacing"], tmp_path)
    assert [(o.check, o.fired) for o in outcomes] == [("drc Act.b", False), ("drc", True)]
    v = faults.judge(faults.select(["pair_spacing"])[0], "drc Act.b", outcomes)
    assert v.status == faults.WRONG


def test_a_gate_without_a_report_catches_nothing(monkeypatch, tmp_path):
    """The tool "ran" and wrote nothing: no GDS means the fault was not planted, and a GDS with no
    LVS report is no verdict."""
    monkeypatch.setattr(layout_flow, "make", lambda *a, **k: None)
    v = faults.layout_verdict(SPEC, faults.select(["short"])[0], tmp_path)
    assert v.status == faults.NOT_PLANTED
    (tmp_path / "faults" / "short").mkdir(parents=True)
    (tmp_path / "faults" / "short" / "udamp_ota.gds").write_bytes(b"x")
    v = faults.layout_verdict(SPEC, faults.select(["short"])[0], tmp_path)
    assert v.status == faults.NO_VERDICT and not v.passed


def test_a_tile_fault_the_generator_cannot_plant_is_not_caught(tmp_path, monkeypatch):
    """A tile that was never drawn proves nothing: the fault counts as not planted."""
    ghost = faults.Fault("ghost", "tile", "a fault no generator knows", tile="pair")
    monkeypatch.setitem(SPEC.faults.catch, "ghost", FaultCatch("geometry", ("order",)))
    v = faults.tile_verdict(SPEC, ghost, tmp_path)
    assert v.status == faults.NOT_PLANTED and "unknown fault 'ghost'" in v.reason


# ---------------------------------------------------------------- the op-amp's geometric check

def _checks(**failed):
    """The op-amp's five geometric checks, each passing unless named with its detail."""
    return [Check(name, name not in failed, failed.get(name, "as asked")) for name in layout_geometry.CHECKS]


def _planted(monkeypatch, tmp_path, name, checks):
    """A layout fault whose tools "ran": the targets made are recorded, the GDS and a clean DRC
    report are there, and the geometric check says `checks` (a list, or an exception to raise)."""
    made = []
    monkeypatch.setattr(layout_flow, "make", lambda target, build, fault: made.append((target, fault)))

    def measure(build):
        if isinstance(checks, Exception):
            raise checks
        return checks

    monkeypatch.setattr(layout_geometry, "measured_checks", measure)
    folder = tmp_path / "faults" / name
    (folder / "drc").mkdir(parents=True)
    (folder / "udamp_ota.gds").write_bytes(b"x")
    (folder / "drc" / "cell_full.lyrdb").write_text("<report-database><items/></report-database>")
    return faults.layout_verdict(SPEC, faults.select([name])[0], tmp_path), made


def test_a_layout_fault_runs_drc_lvs_and_the_geometric_check(monkeypatch, tmp_path):
    v, made = _planted(monkeypatch, tmp_path, "pair_aabb", _checks(order="row left to right DAABBAABBD"))
    assert made == [("drc", "pair_aabb"), ("lvs", "pair_aabb"), ("geometry", "pair_aabb")]
    assert v.status == faults.CAUGHT and v.own == "geometry order" and "DAABBAABBD" in v.reason


@pytest.mark.parametrize("name, fired", [("pair_no_dummy", {"order": "row DABBAABBA"}),
                                         ("pair_ring_open", {"order": "row of 120 gates"}),
                                         ("pair_aabb", {"centroid": "difference 2.28 um"})])
def test_a_pair_fault_caught_only_by_another_geometric_check_is_caught_by_the_wrong_check(
        monkeypatch, tmp_path, name, fired):
    v, _ = _planted(monkeypatch, tmp_path, name, _checks(**fired))
    assert v.status == faults.WRONG and any(o.startswith("geometry: ") for o in v.others)


def test_a_layout_fault_without_geometry_facts_gives_no_verdict(monkeypatch, tmp_path):
    v, _ = _planted(monkeypatch, tmp_path, "pair_ring_open", FactsError("no geometry facts"))
    assert v.status == faults.NO_VERDICT and "no geometry facts" in v.reason


def test_pair_spacing_is_caught_by_act_b_alone(monkeypatch, tmp_path):
    v, _ = _planted(monkeypatch, tmp_path, "pair_spacing", _checks())
    assert v.status == faults.MISSED    # the clean DRC report: Act.b did not fire
    report = tmp_path / "faults" / "pair_spacing" / "drc" / "cell_full.lyrdb"
    report.write_text("<report-database><items><item><category>'Act.b'</category></item></items></report-database>")
    v = faults.judge(faults.select(["pair_spacing"])[0], "drc Act.b",
                     faults.drc_outcomes(SPEC.faults.catch["pair_spacing"], report.parents[1]))
    assert v.status == faults.CAUGHT and v.reason == "Act.b x1"


# ---------------------------------------------------------------- view faults (patches)

def _comparisons(pm_status: dict[str, str], other: str = vamodel.PASS) -> list:
    """pm_deg at each model point with the status given; every other held figure with `other`."""
    out = []
    for corner, temp in SPEC.model.points:
        out.append(vamodel.Comparison("pm_deg", corner, temp, 80.0, 70.0, "5 deg", pm_status[corner]))
        out.append(vamodel.Comparison("ugb_hz", corner, temp, 20e6, 19e6, "10 %", other))
        out.append(vamodel.Comparison("thd_pct", corner, temp, 0.08, 0.01, "", vamodel.INFO))
    return out


@pytest.mark.parametrize("bad", [c for c, _ in SPEC.model.points])
def test_the_models_pm_check_fires_when_one_point_of_three_fails(bad):
    catch = SPEC.faults.catch["va_p2_moved"]
    status = {c: vamodel.FAIL if c == bad else vamodel.PASS for c, _ in SPEC.model.points}
    outcomes = faults.model_figure_outcomes(catch, _comparisons(status))
    assert faults.judge(faults.select(["va_p2_moved"])[0], catch.label, outcomes).status == faults.CAUGHT


def test_a_model_fault_seen_only_by_another_figure_is_caught_by_the_wrong_check():
    catch = SPEC.faults.catch["va_p2_moved"]
    status = {c: vamodel.PASS for c, _ in SPEC.model.points}
    outcomes = faults.model_figure_outcomes(catch, _comparisons(status, other=vamodel.FAIL))
    assert faults.judge(faults.select(["va_p2_moved"])[0], catch.label, outcomes).status == faults.WRONG


def test_a_model_fault_whose_pm_was_not_measured_gives_no_verdict():
    catch = SPEC.faults.catch["va_p2_moved"]
    status = {c: vamodel.NO_VERDICT for c, _ in SPEC.model.points}
    for comparisons in (_comparisons(status), []):
        outcomes = faults.model_figure_outcomes(catch, comparisons)
        verdict = faults.judge(faults.select(["va_p2_moved"])[0], catch.label, outcomes)
        assert verdict.status == faults.NO_VERDICT


def test_a_view_fault_whose_patch_does_not_apply_is_not_planted(tmp_path, monkeypatch):
    broken = tmp_path / "faults"
    broken.mkdir()
    for name in ("sch_resized", "va_p2_moved", "lef_pin_shifted"):
        text = patches.path_of(name).read_text()
        (broken / f"{name}.patch").write_text(re.sub(r"(?m)(^@@.*\n) ", r"\1 garbled", text, count=1))
    monkeypatch.setattr(patches, "FAULTS_DIR", broken)
    for name in ("sch_resized", "lef_pin_shifted", "va_p2_moved"):
        v = faults.view_verdict(SPEC, faults.select([name])[0], tmp_path / "build")
        assert v.status == faults.NOT_PLANTED and "does not apply" in v.reason, v
