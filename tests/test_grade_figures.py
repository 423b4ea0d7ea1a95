"""Figures only from a working circuit, and every row without a figure says why: a follower that
does not follow, a Monte Carlo sample at the rail, a run with no operating point or cut short gives
no figure for its rows, and the row's note (table and JSON) carries the reason."""
import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import report, sim, spec as specmod, validity
from udamp.grade import handin, lab2

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
LOGS = REPO / "tests" / "fixtures" / "ngspice"
SPEC = specmod.load()
RUBRIC = SPEC.grading.labs["lab2"]
WINDOW = SPEC.grading.follower_window_v
COND = SPEC.bench_conditions()
VCM, VDD = COND["vcm"], COND["vdd"]
EPS = 1e-4   # V: just inside or just past a bound of tens of mV


# ------------------------------------------------------------------ ngspice's log, read
@pytest.mark.parametrize("log, reason", [
    ("circular_param", "circular parameter dependency (ngspice)"),
    ("singular_matrix", "no operating point: singular matrix (ngspice)"),
    ("no_convergence", "no operating point: no convergence (ngspice)"),
    ("div_by_zero", "a device parameter evaluates to inf or nan (a division by zero?) (ngspice)"),
    ("clean_divider", ""),
])
def test_a_failed_run_is_named_from_its_real_ngspice_log(log, reason):
    """Real logs of small decks (tests/fixtures/ngspice/*.cir, run by ngspice as udamp.sim runs a
    bench, without udamp's netlist check): the first failure, in short."""
    text = (LOGS / f"{log}.out").read_text()
    assert sim.log_failure(text) == reason
    assert ("FIGURE vb_v 0.5" in text) == (reason == "")   # the clean deck did simulate


def _dut(tmp_path: Path, name: str, edit) -> Path:
    """The reference cell with one edit, written where the bench reads it, never checked by udamp."""
    dut = tmp_path / f"{name}.spice"
    dut.write_text(edit(sim.CELL_NETLIST.read_text()))
    return dut


def _ol(tmp_path: Path, dut: Path) -> sim.Result:
    (point,) = sim.plan(SPEC, "ol", ["typ"], [27.0], dut)
    return sim.run_point(SPEC, point, tmp_path / "runs")


def _notes(rows, kind="binding") -> dict[str, str]:
    return {r.figure: r.note for r in rows if r.kind == kind}


@pytest.mark.parametrize("name, edit, reason", [
    ("singular", lambda t: t.replace(".ends udamp_ota", "Vloop_a out vdd 0\nVloop_b out vdd 0.1\n.ends udamp_ota"),
     "no operating point: singular matrix (ngspice)"),
    ("circular", lambda t: re.sub(r"(?m)^(XM6 .*?)\bw=\S+", lambda m: ".param w_a={w_b*2} w_b={w_a/2}\n"
                                  + m[1] + "w={w_a}", t),
     "circular parameter dependency (ngspice)"),
])
def test_a_run_ngspice_cannot_simulate_gives_no_figure_and_each_row_says_why(tmp_path, name, edit, reason):
    res = _ol(tmp_path, _dut(tmp_path, name, edit))
    assert res.figures == {} and res.reason == reason and reason in res.error
    rows = lab2.grade(SPEC, RUBRIC, [(RUBRIC.corner, RUBRIC.temp)], handin.HandIn(), [res])
    notes = _notes(rows)
    for figure in ("gain_db", "ugb_hz", "pm_deg", "supply_current_a"):
        assert notes[figure] == reason, figure
    assert notes["enable_time_s"] == "not simulated"


def test_a_run_cut_at_its_point_budget_says_so_in_its_rows(tmp_path):
    spec = dataclasses.replace(SPEC, grading=dataclasses.replace(SPEC.grading, tran_points=1000))
    res = sim.run_point(spec, sim.Point("enable", "typ", 27.0), tmp_path)
    assert res.figures == {}
    rows = lab2.grade(spec, RUBRIC, [(RUBRIC.corner, RUBRIC.temp)], handin.HandIn(), [res])
    assert _notes(rows)["enable_time_s"] == "ngspice reached the transient point budget (grading.tran_points = 1000)"


# ------------------------------------------------------------------ the validity rules, at their bounds
def _follower(out_minus_in: float, inp: float = VCM) -> dict:
    return {"follow_out_v": (inp + out_minus_in,), "follow_in_v": (inp,)}


@pytest.mark.parametrize("error_v, follows", [(WINDOW - EPS, True), (WINDOW + EPS, False),
                                              (-WINDOW + EPS, True), (-WINDOW - EPS, False)])
@pytest.mark.parametrize("bench", ["slew", "thd", "cmrr"])
def test_a_follower_is_held_to_the_spec_window_on_each_side(bench, error_v, follows):
    figures = {f"{bench}_figure": 1.0}
    dropped = validity.dropped(SPEC, bench, COND, figures, _follower(error_v, 0.4))
    if follows:
        assert dropped == {}
    else:
        why = f"the follower does not follow: out at {round(0.4 + error_v, 3):g} V, in_pos at 0.4 V"
        rows = {r.name for r in SPEC.rows_of(bench)}
        assert dropped == dict.fromkeys({*figures, *rows}, why)


def test_ol_keeps_the_supply_current_of_a_loop_that_does_not_hold():
    """The current is what the cell draws wherever it sits; gain, UGB and PM are not the amplifier's."""
    figures = {"gain_db": -40.0, "supply_current_a": 110e-6, "out_offset_v": 0.59}
    dropped = validity.dropped(SPEC, "ol", COND, figures, _follower(0.59))
    assert set(dropped) == {"gain_db", "ugb_hz", "pm_deg"}


def test_enable_needs_a_follower_that_follows_and_a_wake_up():
    woke = {**_follower(0.0), "enable_left_band": (1.0,)}
    assert validity.dropped(SPEC, "enable", COND, {"enable_time_s": 1e-7}, woke) == {}
    asleep = {**_follower(0.0), "enable_left_band": (0.0,)}
    assert validity.dropped(SPEC, "enable", COND, {}, asleep) == {
        "enable_time_s": "no wake-up: the output never left the band"}
    latched = {**_follower(VDD - VCM), "enable_left_band": (1.0,)}
    assert validity.dropped(SPEC, "enable", COND, {}, latched)["enable_time_s"] == \
        "the follower does not follow: out at 1.2 V, in_pos at 0.6 V"


def _samples(*offsets: float) -> dict:
    n = SPEC.mc_samples
    return {"offset_v": (*offsets, *[1e-3] * (n - len(offsets)))}


@pytest.mark.parametrize("offsets, why", [
    ((WINDOW - EPS, -WINDOW + EPS), ""),
    ((WINDOW + EPS,), "output further than 60 mV from vcm in 1 of 30 samples"),
    ((-WINDOW - EPS, 0.3), "output further than 60 mV from vcm in 2 of 30 samples"),
    # at the rail: out within the window of vdd or vss, just inside and just outside that band
    ((VDD - VCM - WINDOW + EPS,), "output at the rail in 1 of 30 samples"),
    ((VDD - VCM - WINDOW - EPS,), "output further than 60 mV from vcm in 1 of 30 samples"),
    ((-VCM + WINDOW - EPS, 0.3), "output further than 60 mV from vcm in 2 of 30 samples (1 at the rail)"),
    ((-VCM + WINDOW + EPS,), "output further than 60 mV from vcm in 1 of 30 samples"),
    ((VDD - VCM,) * 30, "output at the rail in 30 of 30 samples"),
])
def test_each_monte_carlo_sample_is_held_to_the_window_and_the_rails(offsets, why):
    assert SPEC.mc_samples == 30 and WINDOW == 0.06 and VDD == 1.2
    dropped = validity.dropped(SPEC, "offset_mc", COND, {"offset_sigma_v": 1e-3}, _samples(*offsets))
    assert dropped == ({} if not why else {"offset_sigma_v": why})


def test_a_bench_that_printed_no_state_gives_no_figure():
    dropped = validity.dropped(SPEC, "thd", COND, {"thd_pct": 0.1}, {"follow_out_v": (0.6,)})
    assert dropped["thd_pct"] == "the bench printed no state follow_in_v: the circuit's state is unknown"


def test_a_state_line_holds_one_value_or_one_per_sample():
    text = "FIGURE a 1\nSTATE follow_out_v 0.6\nSTATE offset_v 1e-3 -2e-3 0.5\nSTATE broken \nSTATE bad x\n"
    assert sim.parse_states(text) == {"follow_out_v": (0.6,), "offset_v": (1e-3, -2e-3, 0.5)}
    assert sim.parse_figures(text) == {"a": 1.0}


# ------------------------------------------------------------------ notes in the records and claims
def test_udamp_sims_records_say_why_a_figure_is_missing():
    res = sim.Result(sim.Point("offset_mc", "typ", 27.0), {}, notes={
        "offset_sigma_v": "output at the rail in 30 of 30 samples", "offset_mean_v": "output at the rail in 30 of 30 samples"})
    recs = report.records(SPEC, [res])
    assert [(r.figure, r.value, r.note) for r in recs] == [
        ("offset_sigma_v", None, "output at the rail in 30 of 30 samples"),
        ("offset_mean_v", None, "output at the rail in 30 of 30 samples")]
    assert "FAIL  (output at the rail in 30 of 30 samples)" in report.table(recs)
    ok = report.records(SPEC, [sim.Result(sim.Point("offset_mc", "typ", 27.0), {"offset_sigma_v": 1e-3})])
    assert ok[0].note == ""


def test_a_missing_measured_claim_says_why_and_a_missing_claim_says_no_claim():
    dropped = "the follower does not follow: out at 1.195 V, in_pos at 0.6 V"
    res = sim.Result(sim.Point("ol", "typ", 27.0, Path("x")), {"supply_current_a": 110e-6},
                     notes=dict.fromkeys(("gain_db", "ugb_hz", "pm_deg"), dropped))
    made = handin.HandIn(claims={"gain_db": 65.0, "p2_hz": 90e6, "supply_current_a": 110e-6})
    rows = lab2.grade(SPEC, RUBRIC, [(RUBRIC.corner, RUBRIC.temp)], made, [res])
    claims = _notes(rows, "claim")
    assert claims["gain_db"] == f"no measured gain_db: {dropped}"
    assert claims["p2_hz"] == f"no measured p2_hz: no UGB to fit the open-loop sweep around: {dropped}"
    assert claims["supply_current_a"] == ""
    assert claims["ugb_hz"] == claims["zero_hz"] == "no claim"
    assert _notes(rows)["supply_current_a"] == "" and _notes(rows)["gain_db"] == dropped


# ------------------------------------------------------------------ a class graded through the CLI
DEAD_EDIT = ("XM9 out x vdd vdd", "XM9 out vss vdd vdd")   # M9's gate on vss: out held at vdd


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The reference cell (s01, with its claims), the reference cell with M9's gate tied to vss
    (with s01's claims), the inputs swapped (s14) and no power-down (s15), graded in one call."""
    base = tmp_path_factory.mktemp("figures")
    dead = base / "dead_m9.spice"
    cell = (CASES / "s01.spice").read_text()
    assert cell.count(DEAD_EDIT[0]) == 1
    dead.write_text(cell.replace(*DEAD_EDIT))
    (base / "dead_m9.yaml").write_text((CASES / "s01.yaml").read_text())
    files = [CASES / "s01.spice", dead, CASES / "s14.spice", CASES / "s15.spice"]
    home = base / "home"
    home.mkdir()
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "grade", "lab2", *map(str, files), "--json",
                           str(base / "class.json"), "--runs", str(base / "runs"), "--workers", "2"],
                          capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL,
                          env={**os.environ, "HOME": str(home)})
    assert proc.returncode == 0, proc.stderr[-3000:]
    recs = {Path(r["file"]).stem: r for r in json.loads((base / "class.json").read_text())}
    return {"recs": recs, "stdout": proc.stdout}


def _rows(rec, kind="binding") -> dict[str, dict]:
    return {r["figure"]: r for r in rec["rows"] if r["kind"] == kind}


def test_a_dead_handin_gets_no_offset_figure_and_the_note_counts_its_samples(graded):
    offset = _rows(graded["recs"]["dead_m9"])["offset_sigma_v"]
    assert offset["value"] is None and not offset["passed"] and offset["points"] == 0
    assert offset["note"] == "output at the rail in 30 of 30 samples"
    swapped = _rows(graded["recs"]["s14"])["offset_sigma_v"]
    assert swapped["value"] is None and re.fullmatch(r"output at the rail in \d+ of 30 samples", swapped["note"])


def test_enable_says_why_it_has_no_time(graded):
    dead = _rows(graded["recs"]["dead_m9"])["enable_time_s"]["note"]
    assert re.fullmatch(r"the follower does not follow: out at 1\.1\d+ V, in_pos at 0\.6 V", dead), dead
    assert _rows(graded["recs"]["s15"])["enable_time_s"]["note"] == "no wake-up: the output never left the band"


def test_a_dead_handin_keeps_its_supply_current_and_its_claims_say_why_they_are_not_held(graded):
    rec = graded["recs"]["dead_m9"]
    assert _rows(rec)["supply_current_a"]["value"] is not None and _rows(rec)["supply_current_a"]["note"] == ""
    claims = _rows(rec, "claim")
    assert claims["gain_db"]["note"].startswith("no measured gain_db: the follower does not follow")
    assert claims["p2_hz"]["note"].startswith("no measured p2_hz: no UGB to fit the open-loop sweep around")


def test_every_row_without_a_figure_says_why_in_the_json_and_the_table(graded):
    for name, rec in graded["recs"].items():
        for r in rec["rows"]:
            figure = r["value"] if r["kind"] != "claim" else r["limit"]
            claimed = r["kind"] != "claim" or r["value"] is not None
            assert (figure is None or not claimed) == bool(r["note"]), (name, r)
            if r["note"] and r["note"] != "no claim":
                assert any(line.startswith(r["figure"]) and line.endswith(r["note"])
                           for line in graded["stdout"].splitlines()), (name, r)


def test_the_reference_cell_keeps_every_figure_with_an_empty_note(graded):
    rec = graded["recs"]["s01"]
    assert rec["status"] == "graded"
    assert all(r["note"] == "" and r["value"] is not None and r["limit"] is not None for r in rec["rows"]), rec["rows"]
