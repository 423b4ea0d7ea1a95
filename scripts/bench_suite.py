"""Benchmark of `udamp sim lab3` on this machine (a script, not a test: times gate nothing).

Runs the brief's command (9 points: typ, slow, fast at -40, 27, 125 C; Monte Carlo 30 samples,
seed 11) and the 45-point form (the five corners at 1.08, 1.2 and 1.32 V), each from an empty run
root, once with one worker and once with N, and prints: the wall time with N workers, the sum of
the single ngspice runs' times with one worker (each run alone on the machine: the serial cost),
the parallel efficiency (that sum over N times the wall time) and the number of ngspice runs. Run
it on an otherwise idle machine.
    .venv/bin/python scripts/bench_suite.py [--workers N] [--only 9|45]
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
BRIEF = ["--corners", "typ,slow,fast", "--temp", "-40,27,125", "--mc", "30", "--seed", "11"]
FORMS = {"9": BRIEF, "45": ["--corners", "typ,slow,fast,sf,fs", "--temp", "-40,27,125", "--vdd", "1.08,1.2,1.32",
                             "--mc", "30", "--seed", "11"]}


def _suite(argv: list[str], workers: int) -> dict:
    runs = Path(tempfile.mkdtemp(prefix="bench_suite_"))
    try:
        t0 = time.monotonic()
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "lab3", *argv, "--runs", str(runs),
                               "--workers", str(workers)], cwd=REPO, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        wall = time.monotonic() - t0
        timing = next(runs.glob("lab3-*/runs.json"), None)
        if timing is None:
            sys.exit(f"bench_suite: udamp sim lab3 left no runs.json (exit {proc.returncode}):\n{proc.stderr[-2000:]}")
        data = json.loads(timing.read_text())
        return {"exit": proc.returncode, "wall_s": wall, "pool_wall_s": data["wall_s"],
                "busy_s": sum(r["seconds"] for r in data["runs"]), "runs": len(data["runs"]),
                "errors": sum(bool(r["error"]) for r in data["runs"])}
    finally:
        shutil.rmtree(runs, ignore_errors=True)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--only", choices=sorted(FORMS), help="one form only")
    args = ap.parse_args()
    print(f"machine: {os.cpu_count()} cores, {args.workers} workers (one single-threaded ngspice each)")
    for name, argv in FORMS.items():
        if args.only and name != args.only:
            continue
        serial, par = _suite(argv, 1), _suite(argv, args.workers)
        efficiency = serial["busy_s"] / (args.workers * par["wall_s"])
        print(f"{name} points ({' '.join(argv)}): exit {par['exit']}, {par['runs']} ngspice runs "
              f"({par['errors']} with an error); wall {par['wall_s']:.1f} s on {args.workers} workers "
              f"(the pool {par['pool_wall_s']:.1f} s); single runs {serial['busy_s']:.1f} s together alone "
              f"(one worker: wall {serial['wall_s']:.1f} s); parallel efficiency {efficiency * 100:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
