"""Benchmark of `udamp grade lab2` on this machine (a script, not a test: times gate nothing).

Grades one hand-in, then a class of 20 (the generated cases and near misses, in that order), each
from an empty run folder, and prints the wall time of each and the ngspice runs per hand-in.
    .venv/bin/python scripts/bench_grade.py [--workers N]
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CLASS_SIZE = 20


def _class() -> list[Path]:
    files = sorted(CASES.glob("s[0-9][0-9].spice")) + sorted((CASES / "near").glob("*.spice"))
    if len(files) < CLASS_SIZE:
        sys.exit(f"bench_grade: {len(files)} hand-ins in tests/cases, a class needs {CLASS_SIZE}")
    return files[:CLASS_SIZE]


def _grade(files: list[Path], workers: int) -> tuple[float, int]:
    """Wall seconds and ngspice runs of one grading from an empty run folder."""
    runs = Path(tempfile.mkdtemp(prefix="bench_grade_"))
    try:
        t0 = time.monotonic()
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", "grade", "lab2", *map(str, files), "--runs",
                               str(runs), "--workers", str(workers)], cwd=REPO, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        seconds = time.monotonic() - t0
        if proc.returncode != 0:
            sys.exit(f"bench_grade: udamp grade failed:\n{proc.stderr[-2000:]}")
        return seconds, len(list(runs.rglob("ngspice.out")))
    finally:
        shutil.rmtree(runs, ignore_errors=True)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args()
    files = _class()
    one_s, one_runs = _grade(files[:1], args.workers)
    class_s, class_runs = _grade(files, args.workers)
    print(f"machine: {os.cpu_count()} cores, {args.workers} workers (one single-threaded ngspice each)")
    print(f"one hand-in ({files[0].name}): {one_s:.1f} s, {one_runs} ngspice runs")
    print(f"class of {len(files)}: {class_s:.1f} s, {class_runs} ngspice runs "
          f"({class_runs / len(files):.1f} per hand-in, {class_s / len(files):.2f} s per hand-in)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
