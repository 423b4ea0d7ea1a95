"""The unmet list from what a run left: figure records judged by the spec as it is, parts proven by
the run's junit XML, the release gate, and a binding miss failing CI from the first release on."""
import json
import subprocess
import sys
from dataclasses import asdict, replace

import pytest

from udamp import cli, report, spec as specmod, unmet
from udamp.sim import Point, Result
from udamp.spec import REPO

SPEC = specmod.load()
PARTS = unmet.load_parts()


def _with_information(good):
    """Each information figure of the spec from its own bench too: only whether it was measured counts."""
    out = {bench: dict(figures) for bench, figures in good.items()}
    for name, info in SPEC.lab3.information.items():
        out.setdefault(info.bench, {})[name] = 1.0
    return out


GOOD = _with_information({
    "ol": {"gain_db": 65.0, "ugb_hz": 17e6, "pm_deg": 68.0, "supply_current_a": 106e-6},
    "offset_mc": {"offset_sigma_v": 1.2e-3}, "enable": {"enable_time_s": 155e-9},
    "slew": {"slew_v_per_s": 12e6}, "thd": {"thd_pct": 0.28}, "cmrr": {"cmrr_db": 75.0},
    "pd": {"pd_current_a": 20e-9}})
POINTS = [(c, t) for c in SPEC.corners for t in SPEC.temps]


def _records(changes=None, stage=report.PRE, points=POINTS):
    """Records of every bench at every point; changes: {(figure, corner, temp): value}."""
    changes = changes or {}
    results = [Result(Point(b, c, t), {n: changes.get((n, c, t), v) for n, v in figs.items()})
               for b, figs in GOOD.items() for c, t in points]
    return report.records(SPEC, results, stage)


def _post(changes=None):
    return _records(changes, report.POST, list(SPEC.post_points))


def _run(tmp_path, records, outcomes=None, reports=()):
    folder = tmp_path / "run"
    (folder / unmet.FIGURES).mkdir(parents=True, exist_ok=True)
    (folder / unmet.FIGURES / "all.json").write_text(json.dumps([asdict(r) for r in records]))
    for name in reports:
        (folder / name).write_text("report\n")
    cases = "".join(_case(node, outcome) for node, outcome in (outcomes or {}).items())
    (folder / unmet.JUNIT).write_text(f'<?xml version="1.0"?><testsuites><testsuite>{cases}</testsuite></testsuites>')
    return unmet.read_run(folder)


def _case(node, outcome):
    module, name = node.split("::", 1)
    classname = module.removesuffix(".py").replace("/", ".")
    inner = {"passed": "", "failed": "<failure message='x'/>", "skipped": "<skipped/>", "error": "<error/>"}[outcome]
    return f'<testcase classname="{classname}" name="{name}">{inner}</testcase>'


def _all_proven(outcome="passed"):
    return {n: outcome for p in PARTS for n in p.proof}


def _reports():
    return {p.report for p in PARTS if p.report}


def _missed(items):
    return [i for i in items if i.kind == unmet.MISSED]


# --- figures ---------------------------------------------------------------------------------

def test_a_run_that_meets_every_row_at_both_stages_lists_no_figure():
    assert unmet.figure_items(SPEC, _records() + _post()) == []


@pytest.mark.parametrize("figure, value", [("gain_db", 59.99), ("ugb_hz", 9.99e6), ("supply_current_a", 150.01e-6),
                                           ("thd_pct", 1.0), ("cmrr_db", 69.9), ("pd_current_a", 100.1e-9),
                                           ("pm_deg", None)])
def test_a_row_just_past_its_limit_at_one_point_is_listed_with_its_worst_figure_and_where(figure, value):
    items = _missed(unmet.figure_items(SPEC, _records({(figure, "slow", 125.0): value}) + _post()))
    assert len(items) == 1 and items[0].name.startswith(figure) and "pre-layout" in items[0].name
    assert "at slow 125 C" in items[0].detail and f"1 of {len(POINTS)} points" in items[0].detail
    assert items[0].binding == (SPEC.rows[figure].kind == "binding")


def test_a_figure_at_another_supply_never_enters_the_list(tmp_path):
    """1.08 V is information: a PM of 40 deg there is not a miss, read back from a run folder too."""
    low = report.records(SPEC, [Result(Point("ol", "slow", 125.0, overrides=(("vdd", 1.08),)),
                                       {**GOOD["ol"], "pm_deg": 40.0})])
    assert unmet.figure_items(SPEC, _records() + _post() + low) == []
    run = _run(tmp_path, _records() + _post() + low)
    assert unmet.figure_items(SPEC, run.records) == []


def test_the_worst_point_is_the_lowest_of_a_min_row_and_the_highest_of_a_max_row():
    recs = _records({("cmrr_db", "typ", 27.0): 60.0, ("cmrr_db", "slow", 125.0): 50.0,
                     ("pd_current_a", "fast", 125.0): 260e-9, ("pd_current_a", "typ", 125.0): 110e-9})
    items = {i.name.split()[0]: i.detail for i in unmet.figure_items(SPEC, recs + _post())}
    assert items["cmrr_db"].startswith("worst 50 dB at slow 125 C") and f"2 of {len(POINTS)}" in items["cmrr_db"]
    assert items["pd_current_a"].startswith("worst 260 nA at fast 125 C")


def test_a_post_layout_miss_is_listed_as_post_layout():
    items = unmet.figure_items(SPEC, _records() + _post({("pm_deg", "fast", -40.0): 59.2}))
    assert [i.name.split()[0] for i in items] == ["pm_deg"] and "post-layout" in items[0].name
    assert "at fast -40 C" in items[0].detail


def test_a_row_the_run_did_not_measure_is_listed_at_each_stage():
    recs = [r for r in _records() + _post() if r.figure != "gain_db"]
    items = unmet.figure_items(SPEC, recs)
    assert [(i.name.split()[0], i.detail) for i in items] == [("gain_db", "not measured in this run")] * 2


def test_the_verdict_stored_with_a_figure_is_not_trusted():
    recs = [replace(r, passed=True) if r.figure == "cmrr_db" else r for r in _records({("cmrr_db", "typ", 27.0): 40.0})]
    assert [i.name.split()[0] for i in unmet.figure_items(SPEC, recs + _post())] == ["cmrr_db"]


def _declared(row="cmrr_db"):
    attempts = (specmod.Attempt("a self-cascode tail", 55.1, "slow 125 C", "fell short"),
                specmod.Attempt("L = 8u tail", 57.3, "slow 125 C", "fell short"),
                specmod.Attempt("PMOS input pair", 56.0, "fast 125 C", "fell short"))
    return replace(SPEC, out_of_reach={row: specmod.OutOfReach(row, "CMRR1 = A1 * 2 gm3/gds5", attempts)})


def test_an_out_of_reach_row_stays_listed_with_its_best_figure():
    items = unmet.figure_items(_declared(), _records({("cmrr_db", "slow", 125.0): 52.0}) + _post())
    assert [i.kind for i in items] == [unmet.OUT_OF_REACH]
    assert "best figure 57.3 dB at slow 125 C (L = 8u tail)" in items[0].detail
    assert "this run: worst 52 dB at slow 125 C" in items[0].detail


INFO = "noise_rms_v"


def _info_items(records):
    return [i for i in unmet.figure_items(SPEC, records) if "(information" in i.name]


def test_an_information_figure_the_run_did_not_measure_is_listed_and_a_measured_one_is_not():
    assert _info_items(_records() + _post()) == []
    items = unmet.figure_items(SPEC, [r for r in _records() + _post() if r.figure != INFO])
    assert items == [unmet.Item(unmet.MISSED, f"{INFO} (information, pre-layout)", "not measured in this run",
                                binding=False)]


def test_an_information_figure_missing_at_some_points_is_listed_with_how_many_and_why():
    recs = _records({(INFO, "slow", 125.0): None, (INFO, "fast", -40.0): None})
    (item,) = _info_items(recs + _post())
    assert item.name == f"{INFO} (information, pre-layout)" and not item.binding
    assert item.detail == f"no figure at 2 of {len(POINTS)} points: noise printed no {INFO}"


def test_an_information_figure_counts_only_at_the_spec_supply_on_the_circuit_as_drawn_before_layout():
    """Measured only at 1.08 V, only at a sweep's step or only after extraction, it was not
    measured; another bench's figure of the same name does not stand in for it."""
    elsewhere = [Result(Point("noise", "typ", 27.0, overrides=(("vdd", 1.08),)), {INFO: 1e-4}),
                 Result(Point("noise", "typ", 27.0, overrides=(("rz_scale", 0.5),)), {INFO: 1e-4}),
                 Result(Point("ol", "typ", 27.0), {INFO: 1e-4})]
    recs = [r for r in _records() + _post() if r.figure != INFO] + report.records(SPEC, elsewhere)
    recs += report.records(SPEC, [Result(Point("noise", "typ", 27.0), {INFO: 1e-4})], report.POST)
    assert [(i.name.split()[0], i.detail) for i in _info_items(recs)] == [(INFO, "not measured in this run")]


def test_a_missing_information_figure_never_fails_ci_after_a_release():
    spec = replace(SPEC, release={"version": "0.1", "date": "2026-12-16"})
    items = unmet.figure_items(spec, [r for r in _records() + _post() if r.bench != "noise"])
    assert len(items) == sum(i.bench == "noise" for i in SPEC.lab3.information.values())
    assert not any(i.binding for i in items) and unmet.ci_failures(spec, items) == []


# --- parts -----------------------------------------------------------------------------------

def test_a_part_is_built_only_when_every_proof_passed_in_the_run_and_its_report_is_there(tmp_path):
    built = [p for p in PARTS if p.proof]
    run = _run(tmp_path, [], _all_proven(), _reports())
    assert [i.name for i in unmet.part_items(built, run)] == []
    for outcome in ("failed", "skipped", "error"):
        run = _run(tmp_path, [], {**_all_proven(), built[0].proof[0]: outcome}, _reports())
        (item,) = unmet.part_items(built, run)
        assert built[0].name in item.name and built[0].proof[0] in item.detail
        assert ("failed" if outcome == "error" else outcome) in item.detail
    outcomes = _all_proven()
    del outcomes[built[0].proof[0]]
    (item,) = unmet.part_items(built, _run(tmp_path, [], outcomes, _reports()))
    assert "did not run" in item.detail
    run = _run(tmp_path, [], _all_proven(), [])
    assert all("not in the run folder" in i.detail for i in unmet.part_items(built, run))


def test_a_part_not_built_is_listed_with_what_is_missing(tmp_path):
    todo = [p for p in PARTS if not p.proof]
    items = unmet.part_items(todo, _run(tmp_path, [], _all_proven(), _reports()))
    assert [i.detail for i in items] == [p.todo for p in todo]


def test_the_brief_parts_not_built_today_are_listed():
    names = " | ".join(p.name for p in PARTS if not p.proof)
    for part in ("lab 5", "lab 6", "chopper instrumentation amplifier"):
        assert part in names, part
    built = {p.name for p in PARTS if p.proof}
    assert {"udamp sheet", "the datasheet"} <= built


def test_every_part_of_the_brief_is_listed_once():
    groups = {g: sum(p.group == g for p in PARTS) for g in dict.fromkeys(p.group for p in PARTS)}
    assert groups == {"benches": 19, "commands": 7, "layout": 3, "submissions": 1, "faults": 8, "views": 4,
                      "next release": 3}
    assert len({p.name for p in PARTS}) == len(PARTS)


def test_every_proof_is_a_test_pytest_collects():
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q"], cwd=REPO, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)
    collected = set(proc.stdout.split())
    missing = [n for p in PARTS for n in p.proof if n not in collected]
    assert missing == [], missing


@pytest.mark.parametrize("text, match", [
    ("parts: {views: [{name: a LEF}]}", "todo only"),
    ("parts: {views: [{name: a LEF, todo: x, proof: [tests/t.py::t], report: r.txt}]}", "todo only"),
    ("parts: {views: [{name: a LEF, proof: [tests/t.py::t]}]}", "todo only"),
    ("parts: [", "malformed"),
])
def test_a_malformed_deliverables_file_is_a_clear_error(tmp_path, text, match):
    path = tmp_path / "d.yaml"
    path.write_text(text)
    with pytest.raises(unmet.RunError, match=match):
        unmet.load_parts(path)


def test_junit_names_map_to_pytest_node_ids():
    assert unmet.node_id("tests.test_flow", "test_x[ol]") == "tests/test_flow.py::test_x[ol]"
    assert unmet.node_id("tests.test_flow.TestA", "test_y") == "tests/test_flow.py::TestA::test_y"


def test_a_case_reported_twice_keeps_its_worse_outcome(tmp_path):
    node = "tests/test_flow.py::test_signoff_passes_and_prints_its_table"
    run = _run(tmp_path, [], {})
    (run.folder / unmet.JUNIT).write_text(f"<testsuites><testsuite>{_case(node, 'passed')}{_case(node, 'error')}"
                                          "</testsuite></testsuites>")
    assert unmet.read_run(run.folder).outcomes == {node: "failed"}


def test_an_unreadable_run_is_a_clear_error(tmp_path):
    run = _run(tmp_path, [])
    (run.folder / unmet.JUNIT).write_text("<testsuites")
    with pytest.raises(unmet.RunError, match="junit XML"):
        unmet.read_run(run.folder)
    (run.folder / unmet.JUNIT).unlink()
    (run.folder / unmet.FIGURES / "bad.json").write_text("[{\"figure\": 1}]")
    with pytest.raises(unmet.RunError, match="figure records"):
        unmet.read_run(run.folder)


# --- the list as printed, the release gate, CI after a release --------------------------------

def test_the_list_counts_each_kind_and_is_empty_only_when_all_is_met(tmp_path):
    built = [p for p in PARTS if p.proof]
    run = _run(tmp_path, _records() + _post(), _all_proven(), _reports())
    assert unmet.compute(SPEC, built, run) == []
    assert "0 rows" in unmet.text([], run) and "empty" in unmet.text([], run)
    run = _run(tmp_path, _records({("cmrr_db", "typ", 27.0): 50.0}) + _post(), _all_proven(), _reports())
    items = unmet.compute(_declared("pd_current_a"), PARTS, run)
    first = unmet.text(items, run).splitlines()[0]
    todo = sum(not p.proof for p in PARTS)
    assert f"({1} figure missed, {todo} part not built, 1 out of reach)" in first
    assert [i.kind for i in items] == sorted((i.kind for i in items), key=unmet.KINDS.index)


def test_an_empty_folder_lists_every_row_and_proof(tmp_path):
    run = unmet.read_run(tmp_path)
    items = unmet.compute(SPEC, PARTS, run)
    assert len(_missed(items)) == len(SPEC.rows) + len(SPEC.post_rows) + len(SPEC.lab3.information)
    assert sum(i.kind == unmet.NOT_BUILT for i in items) == len(PARTS)
    assert "holds no run" in unmet.text(items, run)


def _spec_copy(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text(specmod.SPEC_PATH.read_text())
    return path


@pytest.mark.parametrize("what", ["figure missed", "part not built"])
def test_release_is_refused_while_the_list_holds_a_miss_or_a_missing_part(tmp_path, what):
    built = [p for p in PARTS if p.proof]
    changes = {("gain_db", "fast", 125.0): 59.0} if what == "figure missed" else {}
    parts = built if what == "figure missed" else PARTS
    run = _run(tmp_path, _records(changes) + _post(), _all_proven(), _reports())
    path = _spec_copy(tmp_path)
    blockers = unmet.release(unmet.compute(SPEC, parts, run), "0.1", path)
    assert blockers and {b.kind for b in blockers} == {what}
    assert specmod.load(path).release is None


def test_release_is_cut_when_only_a_declared_out_of_reach_row_stands(tmp_path):
    built = [p for p in PARTS if p.proof]
    run = _run(tmp_path, _records({("cmrr_db", "slow", 125.0): 52.0}) + _post(), _all_proven(), _reports())
    items = unmet.compute(_declared(), built, run)
    assert [i.kind for i in items] == [unmet.OUT_OF_REACH]
    path = _spec_copy(tmp_path)
    assert unmet.release(items, "0.1", path) == []
    assert specmod.load(path).release["version"] == "0.1"


def test_make_release_refuses_today(tmp_path, monkeypatch, capsys):
    path = _spec_copy(tmp_path)
    monkeypatch.setattr(specmod, "SPEC_PATH", path)
    run = _run(tmp_path, _records() + _post(), _all_proven(), _reports())
    assert cli.main(["release", "0.1", "--run", str(run.folder)]) == 1
    assert capsys.readouterr().out.rstrip().splitlines()[-1].startswith("release: 0.1 refused: the unmet list holds")
    assert specmod.load(path).release is None
    assert cli.main(["release", " ", "--run", str(run.folder)]) == 2


@pytest.mark.parametrize("released", [False, True])
def test_a_binding_miss_fails_ci_only_from_the_first_release_on(tmp_path, monkeypatch, capsys, released):
    spec = replace(SPEC, release={"version": "0.1", "date": "2026-12-16"} if released else None)
    monkeypatch.setattr(specmod, "load", lambda *a, **k: spec)
    run = _run(tmp_path, _records({("pm_deg", "fast", -40.0): 59.9}) + _post(), _all_proven(), _reports())
    assert cli.main(["unmet", "--run", str(run.folder)]) == (1 if released else 0)
    out = capsys.readouterr()
    assert "pm_deg" in out.out and ("after release 0.1" in out.err) == released
    # a stretch miss after a release stays in the list and fails nothing
    run = _run(tmp_path, _records({("cmrr_db", "fast", -40.0): 50.0}) + _post(), _all_proven(), _reports())
    assert cli.main(["unmet", "--run", str(run.folder)]) == 0
    assert unmet.ci_failures(spec, unmet.compute(spec, PARTS, run)) == []


def test_every_report_a_built_part_names_is_one_ci_writes():
    """A part's report is a bench's table (test_flow keeps one per bench of the suite) or a file a
    test names: a report named after a bench that was renamed never appears, and the part would
    stay unmet."""
    from udamp import suite
    tests_text = "\n".join(p.read_text() for p in (REPO / "tests").glob("test_*.py"))
    benches = {f"bench_{b}.txt" for b in suite.benches(SPEC)}
    for part in (p for p in PARTS if p.proof):
        stem = part.report.removesuffix(".txt")
        assert part.report in benches or f'"{stem}' in tests_text, (part.name, part.report)
