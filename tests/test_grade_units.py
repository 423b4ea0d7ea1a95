"""The grader's parts that need no simulation: the hand-in's parameters file, the claim bounds just
inside and just past on each side and of each kind, the rubric against the spec, the lab 2 plan."""
import math
import shutil
import sys
from pathlib import Path

import pytest
import yaml

from udamp import design, sim, spec as specmod
from udamp.grade import handin, lab2
from udamp.layout_checks import parse_subckt
from udamp.spec import SpecError

SPEC = specmod.load()
VDD = SPEC.conditions["vdd"]
RUBRIC = SPEC.grading.labs["lab2"]


def _handin(tmp_path, text: str) -> handin.HandIn:
    net = tmp_path / "h.spice"
    net.write_text("* netlist\n")
    (tmp_path / "h.yaml").write_text(text)
    return handin.load(net, SPEC)


def test_no_yaml_means_the_spec_conditions_and_no_claims(tmp_path):
    net = tmp_path / "alone.spice"
    net.write_text("* x\n")
    h = handin.load(net, SPEC)
    assert h.ibias is None and h.claims == {}


def test_claims_read_in_the_manuals_units(tmp_path):
    h = _handin(tmp_path, "Ibias: 12uA\nWin: 20u\nname: x\nGain_dB: 62.5\nPM_deg: 65\nUGB_MHz: 14.2\n"
                          "P2_MHz: 30\nZero_MHz: -45\nPtot_uW: 132\n")
    assert h.ibias == pytest.approx(12e-6)
    assert h.claims == pytest.approx({"gain_db": 62.5, "pm_deg": 65, "ugb_hz": 14.2e6, "p2_hz": 30e6,
                                      "zero_hz": -45e6, "supply_current_a": 132e-6 / VDD})
    assert _handin(tmp_path, "isupply_ua: 110").claims == pytest.approx({"supply_current_a": 110e-6})


@pytest.mark.parametrize("text, match", [
    ("Gain: 62", "unknown key 'Gain'"),
    ("UGB_MHz: 12MHz", "not a plain number"),
    ("PM_deg: true", "not a plain number"),
    ("Ptot_uW: 120\nIsupply_uA: 100", "claimed twice"),
    ("Ibias: -5u", "not positive"),
    ("Ibias: lots", "not a number"),
    ("[1, 2]", "not a mapping"),
    ("a: [b", "not YAML"),
])
def test_a_bad_parameters_file_is_a_clear_error(tmp_path, text, match):
    with pytest.raises(handin.HandInError, match=match):
        _handin(tmp_path, text)


def test_a_non_text_parameters_file_is_a_clear_error(tmp_path):
    net = tmp_path / "b.spice"
    net.write_text("*\n")
    (tmp_path / "b.yaml").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(handin.HandInError, match="not YAML text"):
        handin.load(net, SPEC)


def test_claim_bounds_just_inside_and_just_past_on_each_side():
    for name, (kind, bound) in SPEC.grading.claim_tolerance.items():
        measured = 50.0 if kind != "rel" else 2.0e6
        step = bound if kind != "rel" else bound * measured
        for sign in (+1, -1):
            assert SPEC.grading.claim_within(name, measured + sign * step * 0.999, measured), (name, sign)
            assert not SPEC.grading.claim_within(name, measured + sign * step * 1.001, measured), (name, sign)
        assert not SPEC.grading.claim_within(name, math.nan, measured)
    # a factor of 2 and a unit slip are caught by every relative bound
    for name, (kind, _) in SPEC.grading.claim_tolerance.items():
        if kind == "rel":
            assert not SPEC.grading.claim_within(name, 2 * 1e6, 1e6)
            assert not SPEC.grading.claim_within(name, 1e6 * 2 * math.pi, 1e6)


def test_the_rubric_grades_every_binding_and_stretch_row_with_a_bench():
    """lab 2 grades the binding rows with points and the stretch rows as bonus (the issue)."""
    assert set(RUBRIC.rows) == {n for n, r in SPEC.rows.items() if r.kind == "binding"}
    assert set(RUBRIC.bonus) == {n for n, r in SPEC.rows.items() if r.kind == "stretch"}
    assert set(RUBRIC.claims) == {"gain_db", "ugb_hz", "pm_deg", "p2_hz", "zero_hz", "supply_current_a"}
    assert (RUBRIC.corner, RUBRIC.temp) == ("typ", 27.0)
    assert all(p > 0 for p in [*RUBRIC.rows.values(), *RUBRIC.bonus.values(), *RUBRIC.claims.values()])


def test_a_rubric_naming_a_row_of_the_wrong_kind_is_a_clear_error(tmp_path):
    data = yaml.safe_load(specmod.SPEC_PATH.read_text())
    data["grading"]["labs"]["lab2"]["rows"]["cmrr_db"] = 1
    bad = tmp_path / "s.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(SpecError, match="cmrr_db"):
        specmod.load(bad)


def test_lab2_plan_runs_each_bench_once_per_point_and_the_monte_carlo_at_typ(tmp_path):
    dut = tmp_path / "dut.spice"
    shutil.copy(sim.CELL_NETLIST, dut)
    points = lab2.grid(RUBRIC, ["slow", "fast"], [-40.0, 125.0])
    plan = lab2.plan(SPEC, RUBRIC, points, dut, 12e-6)
    where = [(p.bench, p.corner, p.temp) for p in plan]
    assert len(where) == len(set(where))
    assert {(c, t) for b, c, t in where if b == "offset_mc"} == {("typ", -40.0), ("typ", 125.0)}
    assert ("ol", "typ", 27.0) in where   # the claims' point
    assert all(dict(p.overrides)["ibias"] == 12e-6 for p in plan)
    benches = {SPEC.rows[n].bench for n in [*RUBRIC.rows, *RUBRIC.bonus]}
    assert {b for b, _, _ in where} == benches
    assert len(where) == (len(benches) - 1) * 4 + 2 + 1


def test_a_missing_figure_fails_its_row_and_earns_nothing():
    res = sim.Result(sim.Point("ol", "typ", 27.0, Path("x")), {"gain_db": 70.0})
    rows = lab2.grade(SPEC, RUBRIC, [("typ", 27.0)], handin.HandIn(), [res])
    by = {r.figure: r for r in rows if r.kind != "claim"}
    assert by["gain_db"].passed and by["gain_db"].points == RUBRIC.rows["gain_db"]
    assert not by["ugb_hz"].passed and by["ugb_hz"].points == 0 and by["ugb_hz"].value is None
    assert not by["enable_time_s"].passed   # its bench did not run at all
    s = lab2.scores(rows)
    assert (s["total_points"], s["total_max"], s["bonus_points"]) == \
        (RUBRIC.rows["gain_db"], sum(RUBRIC.rows.values()) + sum(RUBRIC.claims.values()), 0)
    assert all(r.points == 0 for r in rows if r.kind == "claim")   # no .yaml: no claim made


def test_the_generated_cases_are_what_the_script_writes():
    """tests/cases/sNN.* come from scripts/make_cases.py's one table, and the near misses that hold
    the reference circuit in another style from the cell: an edit by hand, or a cell resized without
    running the script, shows here."""
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "scripts" / "make_cases.py"
    spec = importlib.util.spec_from_file_location("make_cases", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules["make_cases"] = module   # its dataclasses look their module up here
    spec.loader.exec_module(module)
    assert module.stale_files() == []


def test_the_no_power_down_case_keeps_only_the_cells_core():
    """s15 (no power-down) is read from the cell: every device gated by en or en_b gone (the foot
    switches too, or en low would still switch the cell off), M6 a plain diode and M5, M7 on its
    gate, all three with their sources on vss."""
    cases = Path(__file__).resolve().parent / "cases"
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    inst = {i.name: i for i in parse_subckt(cases / "s15.spice").instances}
    assert set(inst) == {n for n, i in cell.items() if i.nodes[1] not in ("en", "en_b")}
    assert not any({"en", "en_b"} & set(i.nodes) for i in inst.values())
    d6, g6, s6, _ = inst["XM6"].nodes
    assert d6 == g6 and s6 == "vss"
    assert all(inst[n].nodes[1:3] == [g6, "vss"] for n in ("XM5", "XM7"))
