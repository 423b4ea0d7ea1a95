"""The batch around the simulator: each hand-in is graded or rejected on its own, a result is keyed
by everything it depends on, the class outputs never land on an input, and the CLI answers a fault
of its own with one line. The simulator is replaced by a stub here (no ngspice): what is tested is
the bookkeeping; tests/test_grade_run.py grades real classes."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import cli, sim, spec as specmod
from udamp.grade import batch, lab2, netlist, outputs, table

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()
RUBRIC = SPEC.grading.labs["lab2"]
POINTS = lab2.grid(RUBRIC, None, None)
CELL = REPO / "cells" / "udamp_ota.spice"
# figures every stub run prints: the reference cell's order of magnitude, each row passing
FIGURES = {"gain_db": 65.0, "ugb_hz": 17e6, "pm_deg": 69.0, "supply_current_a": 106e-6, "offset_sigma_v": 1e-3,
           "enable_time_s": 0.3e-6, "slew_v_per_s": 8e6, "thd_pct": 0.1, "cmrr_db": 75.0, "pd_current_a": 20e-9}


@pytest.fixture
def stub_sim(monkeypatch):
    """sim.run_point replaced: records each run, fails for a DUT whose text holds 'boom'."""
    calls = []

    def run_point(spec, point, folder):
        calls.append((point.dut, point.bench))
        if "boom" in Path(point.dut).read_text():
            raise OSError(28, "No space left on device")
        return sim.Result(point, dict(FIGURES), "", None)

    monkeypatch.setattr(sim, "run_point", run_point)
    return calls


def _grade(files, runs):
    jobs = batch.prepare(SPEC, RUBRIC, POINTS, files, runs)
    batch.run(SPEC, RUBRIC, POINTS, jobs, workers=2)
    return batch.records(jobs)


def _handin(folder: Path, stem: str, netlist_text: str, yaml_text: str | None = None) -> Path:
    path = folder / f"{stem}.spice"
    path.write_text(netlist_text)
    if yaml_text is not None:
        path.with_suffix(".yaml").write_text(yaml_text)
    return path


def test_a_fault_in_one_hand_ins_check_is_that_hand_ins_failure_alone(tmp_path, stub_sim, monkeypatch):
    good = _handin(tmp_path, "good", CELL.read_text())
    odd = _handin(tmp_path, "odd", CELL.read_text().replace("XM6", "* odd\nXM6"))
    check = netlist.check_file

    def flaky(path, spec, **kw):
        if Path(path).name == "odd.spice":
            raise RecursionError("maximum recursion depth exceeded")
        return check(path, spec, **kw)

    monkeypatch.setattr(netlist, "check_file", flaky)
    recs = {Path(r["file"]).name: r for r in _grade([odd, good], tmp_path / "runs")}
    assert recs["good.spice"]["status"] == "graded" and recs["good.spice"]["total_points"] > 0
    assert recs["odd.spice"]["status"] == "failed"
    assert "RecursionError" in recs["odd.spice"]["reason"] and "checking" in recs["odd.spice"]["reason"]


def test_a_fault_in_one_hand_ins_runs_leaves_the_others_graded_and_nothing_kept(tmp_path, stub_sim):
    good = _handin(tmp_path, "good", CELL.read_text())
    bad = _handin(tmp_path, "bad", CELL.read_text().replace("XM6 ", "XMboom "))
    runs = tmp_path / "runs"
    recs = {Path(r["file"]).name: r for r in _grade([bad, good], runs)}
    assert recs["good.spice"]["status"] == "graded"
    assert recs["bad.spice"]["status"] == "failed" and "No space left" in recs["bad.spice"]["reason"]
    # a failure is no result: the next call tries it again (only the graded one was written)
    assert len(list(runs.rglob("result-*.json"))) == 1


def test_alone_and_in_a_class_a_hand_in_gets_the_same_result(tmp_path, stub_sim):
    good = _handin(tmp_path, "good", CELL.read_text())
    bad = _handin(tmp_path, "bad", CELL.read_text().replace("XM6 ", "XMboom "))
    alone = _grade([good], tmp_path / "alone")
    together = _grade([bad, good], tmp_path / "together")
    assert together[1] == alone[0]


SHARED = CELL.read_text()
BAD_YAML = "Ibias: [unclosed\n"
CLAIM_YAML = "Gain_dB: 65.0\n"


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "a", "c")])
def test_students_sharing_a_netlist_each_get_their_own_result_in_one_call(tmp_path, stub_sim, order):
    """a: a .yaml that is not YAML; b: no .yaml; c: a clean .yaml with a claim. Same netlist bytes."""
    files = {"a": _handin(tmp_path, "a", SHARED, BAD_YAML), "b": _handin(tmp_path, "b", SHARED),
             "c": _handin(tmp_path, "c", SHARED, CLAIM_YAML)}
    recs = {Path(r["file"]).stem: r for r in _grade([files[k] for k in order], tmp_path / "runs")}
    assert recs["a"]["status"] == "rejected" and recs["a"]["reason"].startswith("a.yaml")
    assert recs["b"]["status"] == "graded" and recs["c"]["status"] == "graded"
    claim = {r["figure"]: r for r in recs["c"]["rows"] if r["kind"] == "claim"}["gain_db"]
    none = {r["figure"]: r for r in recs["b"]["rows"] if r["kind"] == "claim"}["gain_db"]
    assert claim["value"] == 65.0 and none["value"] is None


@pytest.mark.parametrize("first", ["a", "b", "c"])
def test_students_sharing_a_netlist_each_get_their_own_result_across_calls(tmp_path, stub_sim, first):
    files = {"a": _handin(tmp_path, "a", SHARED, BAD_YAML), "b": _handin(tmp_path, "b", SHARED),
             "c": _handin(tmp_path, "c", SHARED, CLAIM_YAML)}
    runs = tmp_path / "runs"
    _grade([files[first]], runs)
    recs = {Path(r["file"]).stem: r for r in _grade(list(files.values()), runs)}
    assert [recs[k]["status"] for k in "abc"] == ["rejected", "graded", "graded"]
    assert recs["b"]["total_points"] < recs["c"]["total_points"]   # c's claim earns its point, b makes none
    assert recs["b"]["claim_points"] == 0 < recs["c"]["claim_points"]


def test_the_key_holds_the_netlist_the_yaml_and_its_absence(tmp_path):
    plain = _handin(tmp_path, "plain", SHARED)
    empty = _handin(tmp_path, "empty", SHARED, "")
    other = _handin(tmp_path, "other", SHARED.replace("XM6", "* another file\nXM6"))
    jobs = batch.prepare(SPEC, RUBRIC, POINTS, [plain, empty, other], tmp_path / "runs")
    assert len({j.key for j in jobs}) == 3


def test_a_rejected_result_is_never_stored_nor_reused(tmp_path, stub_sim):
    runs = tmp_path / "runs"
    a = _handin(tmp_path, "a", SHARED, BAD_YAML)
    _grade([a], runs)
    assert not list(runs.rglob("result-*.json"))
    # a result file that is not a graded one (written by hand, or by an older udamp) is not taken
    b = _handin(tmp_path, "b", SHARED)
    job = batch.prepare(SPEC, RUBRIC, POINTS, [b], runs)[0]
    table.write_atomic(runs / job.folder.name / f"result-{job.key}.json",
                       json.dumps({"status": "rejected", "reason": "a.yaml: not YAML"}))
    assert _grade([b], runs)[0]["status"] == "graded"


# ---- where the class outputs may go ------------------------------------------------------------

def test_an_output_on_a_hand_in_or_its_yaml_is_refused(tmp_path):
    h = _handin(tmp_path, "alice", SHARED, CLAIM_YAML)
    for kind in ("json", "csv", "plot"):
        for target in (h, h.with_suffix(".yaml")):
            with pytest.raises(outputs.OutputRefused, match="one of the hand-ins"):
                outputs.check({kind: target}, [h])
    link = tmp_path / "link.csv"
    link.symlink_to(h)
    with pytest.raises(outputs.OutputRefused, match="one of the hand-ins"):
        outputs.check({"csv": link}, [h])


def test_an_existing_file_udamp_did_not_write_is_refused_and_its_own_outputs_are_not(tmp_path):
    h = _handin(tmp_path, "alice", SHARED)
    notes = tmp_path / "notes.csv"
    notes.write_text("student,grade\nbob,5\n")
    with pytest.raises(outputs.OutputRefused, match="not an output udamp wrote"):
        outputs.check({"csv": notes}, [h])
    recs = [{"file": "alice.spice", "sha256": None, "status": "rejected", "reason": "r", "rows": [],
             **{f: 0 for f in table.SCORE_FIELDS}}]
    table.write_json(recs, tmp_path / "class.json")
    table.write_json([], tmp_path / "empty.json")
    table.write_csv(recs, tmp_path / "class.csv")
    outputs.check({"json": tmp_path / "class.json", "csv": tmp_path / "class.csv"}, [h])
    outputs.check({"json": tmp_path / "empty.json"}, [h])
    (tmp_path / "list.json").write_text('[\n {\n  "name": 1\n }\n]\n')   # JSON, but not udamp's
    with pytest.raises(outputs.OutputRefused):
        outputs.check({"json": tmp_path / "list.json"}, [h])


def test_a_chart_udamp_drew_may_be_drawn_again_and_another_png_may_not(tmp_path):
    from udamp.grade import plot
    os.environ.setdefault("MPLCONFIGDIR", str(tmp_path / "mpl"))
    h = _handin(tmp_path, "alice", SHARED)
    png = plot.class_chart([], tmp_path / "class.png", tmp_path)
    outputs.check({"plot": png}, [h])
    foreign = tmp_path / "photo.png"
    foreign.write_bytes(png.read_bytes().replace(b"udamp grade", b"someone els"))
    with pytest.raises(outputs.OutputRefused):
        outputs.check({"plot": foreign}, [h])


def test_two_outputs_on_one_path_or_a_folder_are_refused(tmp_path):
    h = _handin(tmp_path, "alice", SHARED)
    with pytest.raises(outputs.OutputRefused, match="another output"):
        outputs.check({"json": tmp_path / "x", "csv": tmp_path / "x"}, [h])
    with pytest.raises(outputs.OutputRefused, match="folder"):
        outputs.check({"json": tmp_path}, [h])


# ---- the command line -----------------------------------------------------------------------------

def _cli(argv, cwd: Path):
    env = {**os.environ, "HOME": str(cwd / "home")}
    (cwd / "home").mkdir(exist_ok=True)
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], capture_output=True, text=True, cwd=cwd,
                          env=env, stdin=subprocess.DEVNULL)


def test_a_file_named_like_an_option_reaching_udamp_through_a_glob_is_refused(tmp_path):
    """`udamp grade lab2 *.spice --json out.json` with a hand-in named `--csv=alice.spice`: the shell
    hands it over as an option; udamp refuses the call and writes nothing."""
    _handin(tmp_path, "alice", SHARED)
    (tmp_path / "--csv=alice.spice").write_text(SHARED)
    before = {p.name: p.read_bytes() for p in tmp_path.iterdir() if p.is_file()}
    proc = subprocess.run(["bash", "-c", f"{sys.executable} -m udamp.cli grade lab2 *.spice --json out.json "
                           "--runs runs --workers 1"], capture_output=True, text=True, cwd=tmp_path,
                          env={**os.environ, "HOME": str(tmp_path)}, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "put -- before the files" in proc.stderr, proc.stderr
    assert "Traceback" not in proc.stderr
    assert {p.name: p.read_bytes() for p in tmp_path.iterdir() if p.is_file()} == before
    assert not (tmp_path / "runs").exists()


def test_with_dashes_before_the_glob_every_file_is_a_hand_in(tmp_path, monkeypatch):
    _handin(tmp_path, "alice", SHARED)
    (tmp_path / "--csv=alice.spice").write_text(SHARED)
    monkeypatch.chdir(tmp_path)
    seen = {}
    monkeypatch.setattr("udamp.commands.grade_cmd", lambda args: seen.setdefault("files", args.files) and 0)
    assert cli.main(["grade", "lab2", "--json", "out.json", "--", "--csv=alice.spice", "alice.spice"]) == 0
    assert [str(p) for p in seen["files"]] == ["--csv=alice.spice", "alice.spice"]


def test_a_fault_of_udamps_own_is_one_line_not_a_traceback(monkeypatch, capsys):
    def broken(args):
        raise KeyError("rows")

    monkeypatch.setattr("udamp.commands.grade_cmd", broken)
    monkeypatch.delenv("UDAMP_TRACEBACK", raising=False)
    assert cli.main(["grade", "lab2", str(CELL)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("udamp: internal error: KeyError") and "Traceback" not in err and err.count("\n") == 1
