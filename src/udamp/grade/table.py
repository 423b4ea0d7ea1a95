"""What `udamp grade` prints and writes: a table per hand-in, the class summary, the verdict line,
the JSON list, the gradebook CSV. Every one of them, and the class chart (plot.py), says a grade in
the same parts: the binding rows, the claims and the bonus, each of its own maximum, and the total
of the binding rows and the claims of theirs; the bonus is never added to a total."""
from __future__ import annotations

import csv
import io
import json
import os
from pathlib import Path

from ..report import eng, unit_of
from ..spec import Spec
from . import files

# a grade's columns, each part's points beside its maximum (lab2.scores)
SCORE_FIELDS = ("binding_points", "binding_max", "claim_points", "claim_max", "total_points", "total_max",
                "bonus_points", "bonus_max")
# the gradebook: what each hand-in earned, the same whether its result was simulated now or read
# from an earlier run (so a resumed or repeated batch writes the same file; the JSON and the table
# say which results were read)
CSV_FIELDS = ("file", "sha256", "status", *SCORE_FIELDS, "reason")
# the header of the gradebook an earlier udamp wrote (points with the bonus folded in, of a maximum
# without it): outputs.py lets a re-grade write over such a file, as it is udamp's own output
OLD_CSV_FIELDS = (("file", "sha256", "status", "points", "max_points", "bonus_points", "reason"),)
# (points, maximum) of each part, as the table, the summary and the chart name them
PARTS = (("binding rows", "binding"), ("claims", "claim"), ("total", "total"), ("bonus", "bonus"))

# the state of one graded row, one word in the table's result column and one colour in the class
# chart (plot.COLOURS), never another: only a pass earns the row's points
PASS, FAIL, NO_FIGURE, NO_CLAIM = "pass", "FAIL", "no figure", "no claim"
STATES = (PASS, FAIL, NO_FIGURE, NO_CLAIM)
STATE_MEANS = {PASS: "within the limit (or a claim within its tolerance): the row's points",
               FAIL: "a figure outside the limit (or a claim outside its tolerance): 0 points",
               NO_FIGURE: "udamp measured no figure (the note says why): 0 points",
               NO_CLAIM: "the hand-in's .yaml makes no such claim: 0 points"}


class ScoreError(ValueError):
    """A record whose points do not add up or exceed a maximum: udamp's own fault, never written."""


def state(row: dict) -> str:
    """pass, FAIL, no figure or no claim: a claim row's value is the claim and its limit the
    figure measured; any other row's value is the figure measured."""
    if row["passed"]:
        return PASS
    if row["kind"] == "claim":
        return NO_CLAIM if row["value"] is None else NO_FIGURE if row["limit"] is None else FAIL
    return NO_FIGURE if row["value"] is None else FAIL


def check_scores(rec: dict) -> None:
    """ScoreError unless every part's points lie between 0 and its maximum, the total is the binding
    rows and the claims, and a graded record's parts are its rows' (a failed hand-in has no points)."""
    if rec["status"] == "failed" and all(rec[f"{p}_points"] is None for _, p in PARTS):
        return
    for _, part in PARTS:
        got, most = rec[f"{part}_points"], rec[f"{part}_max"]
        if not (isinstance(got, int) and isinstance(most, int) and 0 <= got <= most):
            raise ScoreError(f"{rec['file']}: {part} {got} of {most} points")
    if (rec["total_points"], rec["total_max"]) != (rec["binding_points"] + rec["claim_points"],
                                                   rec["binding_max"] + rec["claim_max"]):
        raise ScoreError(f"{rec['file']}: the total is not the binding rows and the claims")
    if rec["status"] != "graded":
        if rec["rows"] or any(rec[f"{p}_points"] for _, p in PARTS):
            raise ScoreError(f"{rec['file']}: {rec['status']}, yet rows or points")
        return
    for kind in ("binding", "claim", "bonus"):
        rows = [r for r in rec["rows"] if r["kind"] == kind]
        if (sum(r["points"] for r in rows), sum(r["max_points"] for r in rows)) != \
                (rec[f"{kind}_points"], rec[f"{kind}_max"]):
            raise ScoreError(f"{rec['file']}: the {kind} points are not their rows'")


def _unit(spec: Spec, figure: str) -> str:
    return spec.rows[figure].unit if figure in spec.rows else unit_of(figure)


def _limit(spec: Spec, row: dict) -> str:
    unit = _unit(spec, row["figure"])
    if row["kind"] == "claim":
        return f"{row['sense']} of {eng(row['limit'], unit)}"
    return f"{spec.rows[row['figure']].op} {eng(row['limit'], unit)}"


COLUMNS = (f"{'figure':<18} {'kind':<7} {'corner':<6} {'temp':>5}  {'value':>14}  {'limit':>28}  {'result':<9} "
           f"{'points':<6}  ")


def score(rec: dict, part: str) -> str:
    """'got/max' of one part; '-' for a hand-in udamp failed on (no points)."""
    got = rec[f"{part}_points"]
    return "-" if got is None else f"{got}/{rec[f'{part}_max']}"


def cached_text(rec: dict) -> str:
    c = rec.get("cached")
    return f"cached: the result of an earlier run, {c['run_folder']}, written {c['written']}" if c else ""


def text(spec: Spec, rec: dict) -> str:
    head = f"== {files.shown(rec['file'])} (sha256 {(rec['sha256'] or 'none')[:12]}): {rec['status']}"
    if rec.get("cached"):
        head += f" ({cached_text(rec)})"
    if rec["status"] != "graded":
        return f"{head}\n   reason: {rec['reason']}"
    lines = [head, COLUMNS + "note", "-" * (len(COLUMNS) + 4)]
    lines += [_row_line(spec, r) for r in rec["rows"]]
    lines.append(f"total: {score(rec, 'total')} points (binding rows {score(rec, 'binding')}, claims "
                 f"{score(rec, 'claim')}); bonus: {score(rec, 'bonus')} points from the stretch rows, apart "
                 "from the total")
    return "\n".join(lines)


def _row_line(spec: Spec, r: dict) -> str:
    """One row; the note (why there is no figure) last, where its length shifts no column."""
    result = state(r)
    value = "none" if result == NO_CLAIM else eng(r["value"], _unit(spec, r["figure"]))
    note = "" if r["note"] == result else r["note"]   # a missing claim's result cell already says so
    cells = (f"{r['figure']:<18} {r['kind']:<7} {r['corner']:<6} {r['temp']:>5g}  {value:>14}  "
             f"{_limit(spec, r):>28}  {result:<9} {r['points']}/{r['max_points']}")
    return (cells.ljust(len(COLUMNS)) + note).rstrip()


def class_summary(recs: list[dict]) -> str:
    """A line per hand-in: each part's points of its maximum (the total is the binding rows and
    the claims; the bonus apart), then whether the result is cached, or why it is not graded."""
    width = max([40, *(len(files.shown(r["file"])) for r in recs)])
    lines = [f"{'file':<{width}} {'status':<9} " + " ".join(f"{name:>12}" for name, _ in PARTS) + "  note"]
    for r in recs:
        note = r["reason"] if r["status"] != "graded" else cached_text(r)
        line = f"{files.shown(r['file']):<{width}} {r['status']:<9} " + " ".join(f"{score(r, p):>12}" for _, p in PARTS)
        lines.append(f"{line}  {note}".rstrip())
    return "\n".join(lines)


def verdict(recs: list[dict], given: int) -> str:
    """The line printed last: how many hand-ins, and how many of them were graded (and of those
    read from an earlier run), rejected or failed."""
    count = {s: sum(r["status"] == s for r in recs) for s in ("graded", "rejected", "failed")}
    cached = sum(bool(r.get("cached")) for r in recs)
    names = (f" ({given} files given: a file given more than once is graded once)" if given > len(recs) else "")
    return (f"grade: {len(recs)} hand-in{'' if len(recs) == 1 else 's'}{names}, {count['graded']} graded "
            f"({cached} cached), {count['rejected']} rejected, {count['failed']} failed")


def write_atomic(path: Path, data: str) -> None:
    """A rename within the folder: the file is whole or absent, even if the process is killed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(data)
    os.replace(tmp, path)


def write_json(recs: list[dict], path: Path) -> None:
    for rec in recs:
        check_scores(rec)
    write_atomic(path, json.dumps(recs, indent=1) + "\n")


def write_csv(recs: list[dict], path: Path) -> None:
    """A failed hand-in's points are empty cells: udamp has no grade for it yet."""
    for rec in recs:
        check_scores(rec)
    buf = io.StringIO()
    w = csv.DictWriter(buf, CSV_FIELDS, extrasaction="ignore", lineterminator="\n")
    w.writeheader()
    w.writerows(recs)
    write_atomic(path, buf.getvalue())
