"""`udamp grade lab2` as course staff run it: the generated class gets its expected verdicts, the
near misses are graded, every hostile file is rejected before anything runs, nothing is written
outside the run folders, a killed batch resumes to the same gradebook, a re-grade gives the same
bytes, and every ngspice run is bounded by counts."""
import csv
import dataclasses
import json
import math
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

from udamp import sim, spec as specmod
from udamp.layout_checks import spice_number

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SPEC = specmod.load()
GENERATED = sorted(CASES.glob("s[0-9][0-9].spice"))
# pex_ cases are extracted netlists, for `udamp sim --extracted`: a hand-in may not carry parasitics
NEAR = sorted(p for p in (CASES / "near").glob("*.spice") if not p.name.startswith("pex_"))
HOSTILE = sorted(p for p in (CASES / "hostile").glob("*.spice") if not p.name.startswith("pex_"))
WORKERS = min(8, os.cpu_count() or 1)


def _udamp(*argv, home: Path, **kw):
    env = {**os.environ, "HOME": str(home)}
    return subprocess.run([sys.executable, "-m", "udamp.cli", *map(str, argv)], capture_output=True, text=True,
                          env=env, cwd=REPO, stdin=subprocess.DEVNULL, **kw)


def _tree(root: Path, skip: tuple[Path, ...]) -> dict[str, tuple[int, int]]:
    """Every file under root with its size and modification time, outside the skipped folders."""
    out = {}
    for dirpath, dirnames, filenames in os.walk(root):
        d = Path(dirpath)
        dirnames[:] = [n for n in dirnames if d / n not in skip and n not in ("__pycache__", ".pytest_cache")]
        for n in filenames:
            st = (d / n).lstat()
            out[str(d / n)] = (st.st_size, st.st_mtime_ns)
    return out


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The whole class (generated cases and near misses) graded in one call, the repository and
    HOME watched for anything written outside the run folder."""
    base = tmp_path_factory.mktemp("class")
    runs, home = base / "runs", base / "home"
    home.mkdir()
    before = _tree(REPO, (REPO / ".venv", REPO / "runs", REPO / "build"))
    files = [p.relative_to(REPO) for p in GENERATED + NEAR]
    proc = _udamp("grade", "lab2", *files, "--json", base / "class.json", "--csv", base / "class.csv",
                  "--plot", base / "class.png", "--runs", runs, "--workers", WORKERS, home=home)
    after = _tree(REPO, (REPO / ".venv", REPO / "runs", REPO / "build"))
    assert proc.returncode == 0, proc.stderr[-3000:]
    summary = REPO / "build" / "ci"
    summary.mkdir(parents=True, exist_ok=True)
    (summary / "grade_lab2.txt").write_text("== udamp grade lab2: the generated class and the near misses\n"
                                           + proc.stdout.split("\n\n")[-1].split("\nclass chart:")[0] + "\n\n")
    return {"proc": proc, "runs": runs, "home": home, "base": base, "files": files,
            "json": json.loads((base / "class.json").read_text()), "csv": (base / "class.csv").read_text(),
            "before": before, "after": after}


def _by_file(recs):
    return {r["file"]: r for r in recs}


def test_every_generated_case_gets_its_expected_verdict(graded):
    assert len(GENERATED) >= 17
    recs = _by_file(graded["json"])
    wrong = []
    for case in GENERATED:
        expect = yaml.safe_load(case.with_suffix(".expect.yaml").read_text())
        rec = recs[str(case.relative_to(REPO))]
        assert rec["status"] == "graded", rec
        got = {(r["kind"] == "claim", r["figure"]): r["passed"] for r in rec["rows"]}
        for claim, table in ((False, expect["rows"]), (True, expect.get("claims") or {})):
            for figure, want in table.items():
                if got.get((claim, figure)) != (want["verdict"] == "pass"):
                    wrong.append(f"{case.name} {'claim ' if claim else ''}{figure}: expected {want['verdict']}, "
                                 f"graded {got.get((claim, figure))}")
    assert not wrong, "\n".join(wrong)


def test_good_cases_pass_every_binding_row_and_bad_ones_lose_points(graded):
    recs = _by_file(graded["json"])
    verdicts = {}
    for case in GENERATED:
        expect = yaml.safe_load(case.with_suffix(".expect.yaml").read_text())
        rec = recs[str(case.relative_to(REPO))]
        binding = [r for r in rec["rows"] if r["kind"] == "binding"]
        good = all(expect["rows"][r["figure"]]["verdict"] == "pass" for r in binding)
        verdicts[case.name] = good
        assert good == all(r["passed"] for r in binding), case.name
    assert sum(verdicts.values()) >= 8 and sum(not v for v in verdicts.values()) >= 9, verdicts


def test_near_misses_are_graded(graded):
    assert len(NEAR) >= 10
    recs = _by_file(graded["json"])
    not_graded = [(str(p), recs[str(p.relative_to(REPO))]["reason"]) for p in NEAR
                  if recs[str(p.relative_to(REPO))]["status"] != "graded"]
    assert not not_graded


def test_the_table_prints_every_row_with_points_and_the_total(graded):
    """The issue's own command, on the run folder the class left (nothing is simulated again)."""
    proc = _udamp("grade", "lab2", "tests/cases/s07.spice", "--runs", graded["runs"], home=graded["home"])
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    assert "== tests/cases/s07.spice" in out and "total:" in out and " points" in out
    assert "graded (cached: the result of an earlier run, " in out.splitlines()[0]
    assert out.splitlines()[-1] == "grade: 1 hand-in, 1 graded (1 cached), 0 rejected, 0 failed"
    for name in [*SPEC.grading.labs["lab2"].rows, *SPEC.grading.labs["lab2"].bonus]:
        assert any(line.startswith(name) and "/" in line.split()[-1] for line in out.splitlines()), name
    assert "runs," not in proc.stderr or "0/0 runs" in proc.stderr   # all from the earlier result


def test_the_class_chart_is_written(graded):
    png = graded["base"] / "class.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 10_000
    assert f"class chart: {png}" in graded["proc"].stdout


def test_the_class_chart_and_the_tables_agree_on_every_cell(graded):
    """Every cell of the chart's grid holds the word the hand-in's table prints in that row's result
    column (the generated class has passes, fails, rows without a figure and hand-ins without claims)."""
    from udamp.grade import plot
    g = plot.grid(graded["json"])
    out = graded["proc"].stdout
    assert len(g.files) == len(graded["files"])
    seen = set()
    for i, name in enumerate(g.files):
        block = out[out.index(f"== {name} "):].split("\ntotal:")[0].splitlines()
        header = block[1]
        start, end = header.index("result"), header.index("points")
        cells = {}
        for line in block[3:]:
            figure, kind, corner, temp = line.split()[:4]
            cells[(figure, kind, corner, float(temp))] = line[start:end].strip()
        assert cells == dict(zip(g.columns, g.cells[i])), name
        seen |= set(cells.values())
    assert {"pass", "FAIL", "no claim"} <= seen, seen


def test_nothing_is_written_outside_the_run_folder(graded):
    assert graded["before"] == graded["after"]
    assert list(graded["home"].iterdir()) == []
    assert "Matplotlib" not in graded["proc"].stderr   # its cache went into the run folder


def _expected_rejection(path: Path) -> tuple[int, str]:
    first = path.read_bytes().split(b"\n", 1)[0].decode("utf-8", "replace")
    line, _, reason = first.removeprefix("* expect: reject line ").partition(": ")
    return int(line), reason.strip()


def test_every_hostile_file_is_rejected_with_its_reason_before_anything_runs(tmp_path):
    hostile = HOSTILE
    assert len(hostile) >= 12
    huge = tmp_path / "huge.spice"
    with open(huge, "wb") as f:
        f.write(b"* padding\n" * (SPEC.grading.max_bytes // 10 + 1000))
    runs, home = tmp_path / "runs", tmp_path / "home"
    home.mkdir()
    before = _tree(REPO, (REPO / ".venv", REPO / "runs", REPO / "build"))
    proc = _udamp("grade", "lab2", *hostile, huge, "--json", tmp_path / "h.json", "--runs", runs, home=home)
    assert proc.returncode == 0, proc.stderr
    recs = _by_file(json.loads((tmp_path / "h.json").read_text()))
    for path in hostile:
        rec = recs[str(path)]
        line, reason = _expected_rejection(path)
        assert rec["status"] == "rejected", path.name
        assert rec["reason"].startswith(f"line {line}: " if line else "") and reason in rec["reason"], \
            (path.name, rec["reason"])
    assert recs[str(huge)]["status"] == "rejected" and recs[str(huge)]["sha256"] is None   # never read whole
    # nothing ran: each hand-in's folder holds its result and nothing else
    assert all(p.name.startswith("result-") for p in runs.rglob("*") if p.is_file())
    assert not list(runs.rglob("ngspice.out"))
    assert _tree(REPO, (REPO / ".venv", REPO / "runs", REPO / "build")) == before
    assert list(home.iterdir()) == []


def test_a_killed_batch_resumes_to_the_same_gradebook_without_simulating_again(graded, tmp_path):
    files = graded["files"][:3]
    runs = tmp_path / "runs"
    env = {**os.environ, "HOME": str(graded["home"])}
    batch = subprocess.Popen([sys.executable, "-m", "udamp.cli", "grade", "lab2", *map(str, files), "--runs",
                              str(runs), "--workers", "2"], cwd=REPO, env=env, stdin=subprocess.DEVNULL,
                             stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)
    for _ in range(3000):   # up to 300 s, polled: the first hand-in's result appears, then the kill
        done = list(runs.glob("*/result-*.json"))
        if done or batch.poll() is not None:
            break
        time.sleep(0.1)
    os.killpg(batch.pid, signal.SIGKILL)
    batch.wait()
    assert done, "the batch wrote no result before it was killed"
    kept = {p: p.stat().st_mtime_ns for p in done[0].parent.rglob("ngspice.out")}
    proc = _udamp("grade", "lab2", *files, "--csv", tmp_path / "resumed.csv", "--runs", runs, home=graded["home"])
    assert proc.returncode == 0, proc.stderr
    assert {p: p.stat().st_mtime_ns for p in kept} == kept   # the finished hand-in was not simulated again
    full = list(csv.reader(graded["csv"].splitlines()))
    want = [full[0]] + [row for f in files for row in full[1:] if row[0] == str(f)]
    assert list(csv.reader((tmp_path / "resumed.csv").read_text().splitlines())) == want


def test_a_regrade_gives_byte_identical_json(graded, tmp_path):
    """Once more from nothing (a fresh run folder) for three hand-ins: the same bytes. From the results
    the class left, for all of them: the same grades, each marked cached with the run it came from,
    and the gradebook the same bytes."""
    from udamp.grade import table
    pick = [graded["files"][0], graded["files"][5], graded["files"][-1]]
    proc = _udamp("grade", "lab2", *pick, "--json", tmp_path / "again.json", "--runs", tmp_path / "runs",
                  "--workers", WORKERS, home=graded["home"])
    assert proc.returncode == 0, proc.stderr
    subset = [r for f in pick for r in graded["json"] if r["file"] == str(f)]
    table.write_json(subset, tmp_path / "want.json")
    assert (tmp_path / "again.json").read_bytes() == (tmp_path / "want.json").read_bytes()
    proc = _udamp("grade", "lab2", *graded["files"], "--json", tmp_path / "cached.json", "--csv",
                  tmp_path / "cached.csv", "--runs", graded["runs"], home=graded["home"])
    assert proc.returncode == 0, proc.stderr
    cached = json.loads((tmp_path / "cached.json").read_text())
    assert all(r["cached"] is None for r in graded["json"])
    assert [{k: v for k, v in r.items() if k != "cached"} for r in cached] == \
        [{k: v for k, v in r.items() if k != "cached"} for r in graded["json"]]
    for rec in cached:
        result = Path(rec["cached"]["result"])
        assert result.is_file() and result.parent.parent == graded["runs"]
        assert Path(rec["cached"]["run_folder"]).is_dir()
    assert proc.stdout.splitlines()[-1] == (f"grade: {len(cached)} hand-ins, {len(cached)} graded ({len(cached)} "
                                            "cached), 0 rejected, 0 failed")
    assert (tmp_path / "cached.csv").read_text() == graded["csv"]


def _bounded(tmp_path, bench, **grading):
    spec = dataclasses.replace(SPEC, grading=dataclasses.replace(SPEC.grading, **grading))
    return sim.run_point(spec, sim.Point(bench, "typ", 27.0), tmp_path)


def test_a_run_that_reaches_its_transient_point_budget_gives_no_figure(tmp_path, monkeypatch):
    """Just past and just inside the budget: the enable bench, with the length of each of its two
    transients printed, runs once to count, then with the budget at that count (cut: its measures
    would read a waveform that ends early) and one more (whole)."""
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (sim.BENCH_DIR / "enable.cir").read_text()
    for n, tran in enumerate(("tran 1n 6u 0 2n", "tran 0.5n 6u 0 0.5n"), 1):
        text = text.replace(f"{tran}\n", f"{tran}\nlet points{n} = length(time)\necho FIGURE points{n} $&points{n}\n")
    (benches / "enable.cir").write_text(text)
    monkeypatch.setattr(sim, "BENCH_DIR", benches)
    whole = _bounded(tmp_path / "count", "enable")
    n = int(max(whole.figures["points1"], whole.figures["points2"]))
    cut = _bounded(tmp_path / "cut", "enable", tran_points=n)
    assert cut.figures == {} and "transient point budget" in cut.error
    inside = _bounded(tmp_path / "inside", "enable", tran_points=n + 1)
    assert inside.figures == whole.figures and not inside.error


def test_a_run_past_its_file_size_limit_stops(tmp_path):
    """ol writes its open-loop sweep: a limit of exactly its size passes, one byte less stops it."""
    ok = _bounded(tmp_path / "ok", "ol")
    size = (ok.folder / "h_open_loop.txt").stat().st_size
    exact = _bounded(tmp_path / "exact", "ol", run_file_bytes=size)
    assert exact.figures == ok.figures and not exact.error
    cut = _bounded(tmp_path / "cut", "ol", run_file_bytes=size - 1)
    assert (cut.folder / "h_open_loop.txt").stat().st_size <= size - 1
    assert cut.figures == {} and "SIGXFSZ" in cut.error


def test_usage_errors_exit_2(tmp_path):
    for argv, msg in ((["grade", "lab9", "x.spice"], "no rubric for 'lab9'"),
                      (["grade", "lab2", "x.spice", "--corners", "warm"], "unknown corner 'warm'")):
        proc = _udamp(*argv, "--runs", tmp_path, home=tmp_path)
        assert proc.returncode == 2 and msg in proc.stderr, proc.stderr
    assert _udamp("grade", "lab2", home=tmp_path).returncode == 2   # no file at all


def test_measured_second_pole_and_zero_agree_with_the_hand_op_transfer_function(tmp_path):
    """The grader's p2 and zero (a rational fit of ol's open-loop sweep) against another method:
    the exact roots of lab 1's derived transfer function fed with the simulator's own gm, gds and
    capacitances (hand_lab1 bench), on the reference cell, within lab 1's hand_op bound."""
    from udamp import design, lab1_netlist
    from udamp.grade import lab2
    from udamp.hand import evaluate, measured
    rubric = SPEC.grading.labs["lab2"]
    res = sim.run_points(SPEC, [sim.Point(b, rubric.corner, rubric.temp) for b in ("ol", "hand_lab1")],
                         tmp_path, workers=2)
    fitted = lab2.measured_figures(SPEC, rubric, res)
    kf = design.kit_figures()
    # the reference cell's Rz (rppd) and Cc (cap_cmim) as drawn in it, by the kit's figures
    cell = lab1_netlist.read_cell(sim.CELL_NETLIST).instances
    rz_w, rz_l, cc_w, cc_l = (spice_number(cell[n].params[k]) for n, k in
                              (("XRZ", "w"), ("XRZ", "l"), ("XCC", "w"), ("XCC", "l")))
    cc = kf.cmim_ca * cc_w * cc_l + kf.cmim_cp * 2 * (cc_w + cc_l)
    ss = measured.hand_op_small_signal(res[1].figures, SPEC.conditions["cl"], cc, design.rppd_ohm(kf, rz_w, rz_l))
    poles, zeros = evaluate.exact_roots(ss)
    tol = SPEC.hand_op_rel["wp2"]
    assert fitted["p2_hz"] == pytest.approx(abs(poles[1]) / (2 * math.pi), rel=tol)
    assert fitted["zero_hz"] == pytest.approx(abs(zeros[0]) / (2 * math.pi), rel=SPEC.hand_op_rel["wz"])


def test_other_corners_and_temperatures_are_graded_each_point_and_monte_carlo_at_typ(graded, tmp_path):
    proc = _udamp("grade", "lab2", "tests/cases/s01.spice", "--corners", "slow,fast", "--temp=-40,125", "--json",
                  tmp_path / "c.json", "--runs", tmp_path / "runs", "--workers", WORKERS, home=graded["home"])
    assert proc.returncode == 0, proc.stderr
    (rec,) = json.loads((tmp_path / "c.json").read_text())
    rubric = SPEC.grading.labs["lab2"]
    where = {(r["figure"], r["corner"], r["temp"]) for r in rec["rows"] if r["kind"] != "claim"}
    for name in [*rubric.rows, *rubric.bonus]:
        corners = ["typ"] if SPEC.rows[name].bench in SPEC.mc_benches else ["slow", "fast"]
        assert {(name, c, t) for c in corners for t in (-40.0, 125.0)} <= where, name
    assert len(where) == len([r for r in rec["rows"] if r["kind"] != "claim"])
    # s01 is the reference: every binding row holds at the extremes too (the spec's sign-off)
    assert all(r["passed"] for r in rec["rows"] if r["kind"] == "binding"), rec["rows"]
    assert {(r["corner"], r["temp"]) for r in rec["rows"] if r["kind"] == "claim"} == {("typ", 27.0)}


def test_an_unknown_kit_is_a_clear_error(tmp_path):
    env_home = tmp_path / "home"
    env_home.mkdir()
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "grade", "lab2", "tests/cases/s01.spice", "--runs",
                           str(tmp_path / "runs")], capture_output=True, text=True, cwd=REPO,
                          env={**os.environ, "HOME": str(env_home), "UDAMP_KIT": "nokit"})
    assert proc.returncode == 2 and "kit 'nokit' not found" in proc.stderr, proc.stderr
    assert not (tmp_path / "runs").exists()


def _sigint_default() -> None:
    """As in a terminal: a shell that starts the tests in the background hands its children SIGINT
    ignored, and Python then never raises KeyboardInterrupt."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def test_ctrl_c_stops_the_batch_with_its_results_kept(graded, tmp_path):
    runs = tmp_path / "runs"
    batch = subprocess.Popen([sys.executable, "-m", "udamp.cli", "grade", "lab2", *map(str, graded["files"][:3]),
                              "--runs", str(runs), "--workers", "1"], cwd=REPO, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             env={**os.environ, "HOME": str(graded["home"])}, preexec_fn=_sigint_default)
    for _ in range(3000):   # polled: interrupt once the first ngspice run has begun
        if list(runs.rglob("setup.spice")) or batch.poll() is not None:
            break
        time.sleep(0.1)
    batch.send_signal(signal.SIGINT)
    _, err = batch.communicate()
    assert batch.returncode == 130 and "the same command resumes from there" in err, err
    assert "Traceback" not in err
