"""What `udamp grade` prints and writes: a table per hand-in, the JSON list, the gradebook CSV."""
from __future__ import annotations

import csv
import io
import json
import os
from pathlib import Path

from ..report import eng, unit_of
from ..spec import Spec

CSV_FIELDS = ("file", "sha256", "status", "points", "max_points", "bonus_points", "reason")


def _unit(spec: Spec, figure: str) -> str:
    return spec.rows[figure].unit if figure in spec.rows else unit_of(figure)


def _limit(spec: Spec, row: dict) -> str:
    unit = _unit(spec, row["figure"])
    if row["kind"] == "claim":
        return f"{row['sense']} of {eng(row['limit'], unit)}"
    return f"{spec.rows[row['figure']].op} {eng(row['limit'], unit)}"


COLUMNS = (f"{'figure':<18} {'kind':<7} {'corner':<6} {'temp':>5}  {'value':>14}  {'limit':>28}  {'result':<6} "
           f"{'points':<6}  ")


def text(spec: Spec, rec: dict) -> str:
    head = f"== {rec['file']} (sha256 {(rec['sha256'] or 'none')[:12]}): {rec['status']}"
    if rec["status"] != "graded":
        return f"{head}\n   reason: {rec['reason']}"
    lines = [head, COLUMNS + "note", "-" * (len(COLUMNS) + 4)]
    lines += [_row_line(spec, r) for r in rec["rows"]]
    lines.append(f"total: {rec['points']} points ({rec['points'] - rec['bonus_points']} of {rec['max_points']} "
                 f"from the binding rows and claims, {rec['bonus_points']} bonus from the stretch rows)")
    return "\n".join(lines)


def _row_line(spec: Spec, r: dict) -> str:
    """One row; the note (why there is no figure) last, where its length shifts no column."""
    value = eng(r["value"], _unit(spec, r["figure"])) if r["value"] is not None or r["kind"] != "claim" \
        else "no claim"
    result = "pass" if r["passed"] else "FAIL"
    note = "" if r["note"] == value else r["note"]   # a missing claim's value cell already says so
    cells = (f"{r['figure']:<18} {r['kind']:<7} {r['corner']:<6} {r['temp']:>5g}  {value:>14}  "
             f"{_limit(spec, r):>28}  {result:<6} {r['points']}/{r['max_points']}")
    return (cells.ljust(len(COLUMNS)) + note).rstrip()


def class_summary(recs: list[dict]) -> str:
    """A line per hand-in: points of the maximum and the bonus on top (the total is their sum), or
    the reason it was rejected."""
    width = max([40, *(len(r["file"]) for r in recs)])
    lines = [f"{'file':<{width}} {'status':<9} points"]
    for r in recs:
        pts = (f"{r['points'] - r['bonus_points']}/{r['max_points']} +{r['bonus_points']} bonus"
               if r["status"] == "graded" else r["reason"])
        lines.append(f"{r['file']:<{width}} {r['status']:<9} {pts}")
    return "\n".join(lines)


def write_atomic(path: Path, data: str) -> None:
    """A rename within the folder: the file is whole or absent, even if the process is killed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(data)
    os.replace(tmp, path)


def write_json(recs: list[dict], path: Path) -> None:
    write_atomic(path, json.dumps(recs, indent=1) + "\n")


def write_csv(recs: list[dict], path: Path) -> None:
    buf = io.StringIO()
    w = csv.DictWriter(buf, CSV_FIELDS, extrasaction="ignore", lineterminator="\n")
    w.writeheader()
    w.writerows(recs)
    write_atomic(path, buf.getvalue())
