"""A class at once: every hand-in checked before anything runs, the graded ones simulated in
parallel (one single-threaded ngspice per worker), each result written atomically into the hand-in's
own run folder under a key of everything that decides it. A batch killed mid-way therefore resumes
without simulating again what was done, and a re-grade of the same files gives the same grades (the
same gradebook bytes; the JSON and the table mark each result read back as cached, with its run)."""
from __future__ import annotations

import hashlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, fields
from datetime import datetime
from pathlib import Path

from .. import sim
from ..kit import KitError
from ..spec import SPEC_PATH, Rubric, Spec, SpecError
from . import files, handin, lab2, netlist, syntax, table

# the machine's or the spec's fault, not a hand-in's: they stop the batch with their own message
SETUP_ERRORS = (KitError, SpecError)
# udamp's own source is part of every result's key: a changed grader never reuses an old result
SOURCE = Path(__file__).resolve().parents[1]
# the keys of a graded row (lab2.GradeRow), all of which the table and the chart read
ROW_KEYS = {f.name for f in fields(lab2.GradeRow)}


class Interrupted(RuntimeError):
    """The batch stopped before every hand-in was graded; what was graded is kept."""

    def __init__(self, graded: int, total: int):
        super().__init__(f"stopped with {graded} of {total} hand-ins graded; their results are kept in their "
                         "run folders, and the same command resumes from there")


@dataclass
class HandInJob:
    file: str                       # as given on the command line
    sha256: str | None
    key: str = ""
    folder: Path | None = None
    checked: netlist.Checked | None = None
    params: handin.HandIn = field(default_factory=handin.HandIn)
    result: dict | None = None      # filled when graded, rejected, or found from an earlier run
    maxima: dict = field(default_factory=dict)   # each part's maximum (lab2.maxima), for any status
    cached: dict | None = None      # the result came from an earlier run: its run folder and when


def file_sha256(path: Path, max_bytes: int) -> str | None:
    """The hash of a file udamp would read whole; None for anything else (a file over the size
    bound is rejected unread, a link or a FIFO is refused unread, so none of them is hashed)."""
    try:
        data = files.read_prefix(path, max_bytes + 1)
    except files.Unreadable:
        return None
    return hashlib.sha256(data).hexdigest() if data is not None and len(data) <= max_bytes else None


def _result_key(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], job: HandInJob) -> str:
    """Everything the grade depends on: the netlist's bytes (their hash), the parameters file's
    bytes or its absence, the spec, the benches, the points asked for, udamp's source. Two students
    who share a netlist but not a .yaml never share a result."""
    benches = sorted({spec.rows[n].bench for n in [*rubric.rows, *rubric.bonus]} | {lab2.SWEEP_BENCH})
    h = hashlib.sha256()
    for part in (job.checked.sha256, rubric.lab, json.dumps(points), SPEC_PATH.read_text(),
                 *(sim.bench_path(b).read_text() for b in benches),
                 *(p.read_text() for p in sorted(SOURCE.rglob("*.py")))):
        h.update(part.encode() + b"\0")
    h.update(b"yaml:" + job.params.text if job.params.present else b"no yaml")
    return h.hexdigest()[:16]


def _rejected(reason: str, status: str = "rejected") -> dict:
    """No rows; records() gives it the parts' maxima and no points earned (none at all if failed)."""
    return {"status": status, "reason": reason, "rows": []}


def _failed(stage: str, e: BaseException) -> dict:
    """udamp itself failed on this hand-in (a fault of ours, or of the machine): recorded as that
    hand-in's failure, not kept as a result (the same command tries it again), and the batch goes on."""
    first = (str(e).splitlines() or [""])[0]
    what = f"{type(e).__name__}: {syntax.quote(first)}" if first else type(e).__name__
    return _rejected(f"udamp failed while {stage} this hand-in ({what}); the other hand-ins are graded; "
                     "run the same command again, and report it if it stays", status="failed")


def _identity(path: Path) -> str:
    """The file a name reaches: its folder resolved (./a.spice, a.spice and sub/../a.spice are one
    file), its last part not, so a link is its own hand-in (and refused as one), and two names of
    one file's bytes (a copy, a hard link: two students) stay two hand-ins."""
    path = Path(path)
    return os.path.join(os.path.realpath(path.parent), path.name)


def distinct(files: list[Path]) -> tuple[list[Path], list[str]]:
    """Each file once, in the order first given, and a note for each given more than once."""
    names: dict[str, list[Path]] = {}
    for path in files:
        names.setdefault(_identity(path), []).append(Path(path))
    notes = []
    for given in names.values():
        if len(given) > 1:
            spelt = list(dict.fromkeys(map(str, given)))
            as_ = f" (as {', '.join(spelt)})" if len(spelt) > 1 else ""
            notes.append(f"{given[0]} given {len(given)} times{as_}: graded once")
    return [given[0] for given in names.values()], notes


def prepare(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], files: list[Path],
            runs: Path) -> list[HandInJob]:
    """Check each file and its parameters; reuse a graded result an earlier run left; nothing
    simulated. Each hand-in on its own: no file's fault reaches another's."""
    maxima = lab2.maxima(spec, rubric, points)
    return [_prepare_one(spec, rubric, points, Path(path), runs, maxima) for path in files]


def _prepare_one(spec: Spec, rubric: Rubric, points, path: Path, runs: Path, maxima: dict) -> HandInJob:
    job = HandInJob(str(path), file_sha256(path, spec.grading.max_bytes), maxima=maxima)
    try:
        job.checked = netlist.check_file(path, spec)
        job.params = handin.load(path, spec)
    except (netlist.Rejected, handin.HandInError) as e:
        job.result = _rejected(str(e))
        return job
    except SETUP_ERRORS:
        raise
    except Exception as e:   # noqa: BLE001 - one hand-in's failure must not stop the class
        job.result = _failed("checking", e)
        return job
    job.key = _result_key(spec, rubric, points, job)
    job.folder = runs / job.checked.sha256[:16]
    job.result, job.cached = _load_result(job)
    return job


def _result_path(job: HandInJob) -> Path:
    return job.folder / f"result-{job.key}.json"


def _load_result(job: HandInJob) -> tuple[dict | None, dict | None]:
    """A graded result an earlier run wrote under this key, whole, and where and when it was
    written (its run folder, its file, the file's time); (None, None) for anything else, which is
    graded again."""
    path = _result_path(job)
    try:
        rec = json.loads(path.read_text())
        written = datetime.fromtimestamp(path.stat().st_mtime).astimezone()
    except (OSError, ValueError):
        return None, None   # none yet, or cut short
    if not (isinstance(rec, dict) and rec.get("status") == "graded" and isinstance(rec.get("rows"), list)
            and all(type(rec.get(f)) is int for f in table.SCORE_FIELDS)
            and all(isinstance(r, dict) and set(r) == ROW_KEYS for r in rec["rows"])):
        return None, None   # written by hand, by another udamp, or garbled
    try:
        table.check_scores({"file": job.file, **rec})
    except (table.ScoreError, KeyError, TypeError):
        return None, None
    return rec, {"run_folder": str(job.folder / job.key), "result": str(path),
                 "written": written.isoformat(timespec="seconds")}


def _write_result(job: HandInJob) -> None:
    table.write_atomic(_result_path(job), json.dumps(job.result, indent=1) + "\n")


class Progress:
    """A bar on a terminal; a line per graded hand-in otherwise (a log stays readable)."""

    def __init__(self, runs: int, handins: int):
        self.runs, self.handins, self.runs_done, self.handins_done = runs, handins, 0, 0
        self.t0 = time.monotonic()
        self.tty = sys.stderr.isatty()

    def run_done(self) -> None:
        self.runs_done += 1
        if self.tty:
            self._draw("\r", "")

    def handin_done(self, name: str) -> None:
        self.handins_done += 1
        self._draw("\r" if self.tty else "", f" {name}" + ("" if self.tty else "\n"))

    def _draw(self, lead: str, tail: str) -> None:
        width = 30
        fill = width * self.runs_done // max(1, self.runs)
        print(f"{lead}[grade] [{'#' * fill}{'.' * (width - fill)}] {self.runs_done}/{self.runs} runs, "
              f"{self.handins_done}/{self.handins} hand-ins ({time.monotonic() - self.t0:.0f} s){tail}",
              end="", file=sys.stderr, flush=True)

    def close(self) -> None:
        if self.tty:
            print(file=sys.stderr, flush=True)


def _points_for(spec: Spec, rubric: Rubric, points, job: HandInJob) -> list[sim.Point]:
    dut = job.folder / "dut.spice"
    dut.parent.mkdir(parents=True, exist_ok=True)
    dut.write_text(job.checked.text)
    return lab2.plan(spec, rubric, points, dut, job.params.ibias)


def _finish(spec: Spec, rubric: Rubric, points, job: HandInJob, results: list[sim.Result]) -> None:
    rows = lab2.grade(spec, rubric, points, job.params, results)
    job.result = {"status": "graded", "reason": "", **lab2.scores(rows), "rows": lab2.as_dicts(rows)}
    _write_result(job)


def run(spec: Spec, rubric: Rubric, points: list[tuple[str, float]], jobs: list[HandInJob],
        workers: int) -> None:
    """Simulate every hand-in that has no result yet; hand-ins of the same key (the same netlist
    and .yaml bytes: two students) run once, each listed. A failure in one hand-in's runs or grade
    is that hand-in's; the others go on."""
    todo: dict[str, HandInJob] = {}
    for job in jobs:
        if job.result is None:
            todo.setdefault(job.key, job)
    plans = {}
    for k, job in todo.items():
        try:
            plans[k] = _points_for(spec, rubric, points, job)
        except SETUP_ERRORS:
            raise
        except Exception as e:   # noqa: BLE001 - one hand-in's failure must not stop the class
            job.result = _failed("planning the runs of", e)
    progress = Progress(sum(len(p) for p in plans.values()), len(plans))
    results: dict[str, list[sim.Result]] = {k: [] for k in plans}
    pool = ThreadPoolExecutor(max(1, workers))
    try:
        # the largest hand-ins first: their Monte Carlo runs are the longest, started last they
        # would leave the other workers idle at the end
        first = sorted(plans, key=lambda k: -todo[k].checked.devices)
        futures = {pool.submit(sim.run_point, spec, p, todo[k].folder / todo[k].key): k
                   for k in first for p in plans[k]}
        for fut in as_completed(futures):
            k = futures[fut]
            progress.run_done()
            if _take(spec, rubric, points, todo[k], fut, results[k], len(plans[k])):
                progress.handin_done(todo[k].file)
    except BaseException as e:
        # interrupted (Ctrl-C) or failed: runs not started are dropped, finished results are kept
        pool.shutdown(wait=True, cancel_futures=True)
        progress.close()
        if isinstance(e, KeyboardInterrupt):
            raise Interrupted(sum(1 for k in todo if todo[k].result), len(todo)) from e
        raise
    pool.shutdown()
    progress.close()
    for job in jobs:
        job.result = job.result or todo[job.key].result


def _take(spec: Spec, rubric: Rubric, points, job: HandInJob, fut, results: list[sim.Result],
          runs: int) -> bool:
    """One finished run of a hand-in: graded once its last run is in. True when this run finished
    the hand-in, graded or failed; a hand-in that failed ignores its later runs."""
    if job.result is not None:
        return False
    try:
        results.append(fut.result())
        if len(results) == runs:
            _finish(spec, rubric, points, job, results)
    except SETUP_ERRORS:
        raise
    except Exception as e:   # noqa: BLE001 - one hand-in's failure must not stop the class
        job.result = _failed("simulating or grading", e)
    return job.result is not None


def records(jobs: list[HandInJob]) -> list[dict]:
    """One object per hand-in, in the order given (the JSON file's list), its keys in one order
    whatever its status and wherever its result came from: each part's points and maximum (a
    rejected hand-in earns 0 of each; one udamp failed on has no points, null), then whether the
    result is cached (null, or the earlier run's folder, result file and when it was written)."""
    out = []
    for j in jobs:
        res = j.result
        if res["status"] == "graded":
            scores = {f: res[f] for f in table.SCORE_FIELDS}
        else:
            earned = 0 if res["status"] == "rejected" else None
            scores = {f: j.maxima[f] if f.endswith("_max") else earned for f in table.SCORE_FIELDS}
        rec = {"file": j.file, "sha256": j.sha256, "status": res["status"], "reason": res["reason"], **scores,
               "cached": j.cached, "rows": res["rows"]}
        table.check_scores(rec)
        out.append(rec)
    return out
