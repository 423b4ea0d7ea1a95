"""Stress run of `udamp grade lab2` (a script, not a test: its times gate nothing).

Writes a class of --count hand-ins, --hostile of them hostile (the kinds issue 14 met: YAML bombs,
numbers of thousands of digits, Ibias = 1 A, duplicate keys, symbolic links, a FIFO, a file named
like an option, CR line ends, a shared netlist with a bad .yaml, and the tests' hostile netlists),
the rest sized variants of the reference cell (fixed seed). Then:
  1. grades the class from an empty run folder with --workers: wall time, and the peak memory of
     udamp with its ngspice runs together (the process tree's resident set, sampled every 0.2 s);
  2. grades it again in a second empty run folder, killed (SIGKILL, the whole process group) once
     half of the graded results are written, then resumed: the resumed CSV must equal run 1's.
Exit 1 if a hand-in is lost (a record missing or failed) or the CSVs differ.
    .venv/bin/python scripts/stress_grade.py [--count 200] [--hostile 20] [--workers 8] [--out runs/stress]
"""
from __future__ import annotations

import argparse
import csv
import os
import random
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CELL = REPO / "cells" / "udamp_ota.spice"
HOSTILE = sorted((REPO / "tests" / "cases" / "hostile").glob("*.spice"))
SEED = 14
SAMPLE_S = 0.2
# (device, parameter) -> the factors a variant scales it by; ng stays, so each finger scales alike
KNOBS = {("XM1", "w"): (0.6, 1.6), ("XM2", "w"): None, ("XM9", "w"): (0.7, 1.3), ("XCc", "w"): (0.85, 1.15),
         ("XRz", "l"): (0.7, 1.3), ("XM7", "w"): (0.8, 1.3)}

BOMB = "a: &a [x, x, x, x, x, x, x, x, x]\n" + "".join(
    f"{c}: &{c} [{', '.join(['*' + p] * 9)}]\n" for p, c in zip("abcdefgh", "bcdefghi"))
YAML_HOSTILE = {
    "bomb": BOMB,
    "digits5000": "Ibias: " + "9" * 5000 + "\n",
    "digits400": "Gain_dB: " + "9" * 400 + "\n",
    "ibias_1a": "Ibias: 1\n",
    "dupkey": "Ibias: 10u\nIbias: 20u\n",
    "notyaml": "Ibias: [unclosed\n",
}


def _scale(text: str, device: str, param: str, factor: float) -> str:
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            words = [f"{param}={float(w.split('=')[1].rstrip('u')) * factor:.2f}u" if w.startswith(param + "=")
                     else w for w in words]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def _variant(rng: random.Random) -> str:
    text = CELL.read_text()
    pair = 1.0
    for (device, param), span in KNOBS.items():
        factor = pair if span is None else round(rng.uniform(*span), 2)
        pair = factor if device == "XM1" else pair
        text = _scale(text, device, param, factor)
    return text


def _write_class(folder: Path, count: int, hostile: int) -> list[Path]:
    rng = random.Random(SEED)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    files = [*_hostile(folder, hostile)]
    good = count - len(files)
    texts = [_variant(rng) for _ in range(good)]
    for i, text in enumerate(texts):
        path = folder / f"student{i:03d}.spice"
        path.write_text(text)
        if i % 3 == 0:   # a third hand in their Table 5 claims and their Ibias
            path.with_suffix(".yaml").write_text(f"Ibias: {rng.choice([8, 10, 12])}u\nGain_dB: 65\nUGB_MHz: 15\n")
        files.append(path)
    return sorted(files)


def _hostile(folder: Path, count: int) -> list[Path]:
    """count hostile hand-ins, the issue's kinds first, then the tests' hostile netlists."""
    cell = CELL.read_text()
    made = []
    for name, text in YAML_HOSTILE.items():
        path = folder / f"h_yaml_{name}.spice"
        path.write_text(cell)
        path.with_suffix(".yaml").write_text(text)
        made.append(path)
    shared = folder / "h_shared_no_yaml.spice"      # same netlist bytes as h_yaml_notyaml, no .yaml
    shared.write_text(cell)
    (folder / "h_yaml_link.spice").write_text(cell)
    (folder / "h_yaml_link.yaml").symlink_to(folder / "h_yaml_ibias_1a.yaml")
    (folder / "h_cr_only.spice").write_bytes(cell.replace("\n", "\r").encode())
    (folder / "--csv=h_option.spice").write_text(cell)
    os.mkfifo(folder / "h_fifo.spice")
    (folder / "h_netlist_link.spice").symlink_to(folder / "h_shared_no_yaml.spice")
    made += [shared, folder / "h_yaml_link.spice", folder / "h_cr_only.spice", folder / "--csv=h_option.spice",
             folder / "h_fifo.spice", folder / "h_netlist_link.spice"]
    for src in HOSTILE[:max(0, count - len(made))]:
        made.append(folder / f"h_{src.name}")
        shutil.copy(src, made[-1])
    return made[:count]


def _tree_rss(root: int) -> int:
    """Resident bytes of a process and all its descendants, from /proc."""
    children: dict[int, list[int]] = {}
    rss: dict[int, int] = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
            fields = stat[stat.rindex(")") + 2:].split()
            children.setdefault(int(fields[1]), []).append(int(d.name))
            rss[int(d.name)] = int(fields[21]) * os.sysconf("SC_PAGE_SIZE")
        except (OSError, ValueError, IndexError):
            continue
    total, todo = 0, [root]
    while todo:
        pid = todo.pop()
        total += rss.get(pid, 0)
        todo += children.get(pid, [])
    return total


def _grade(files: list[Path], runs: Path, workers: int, book: Path, stop_after: int | None = None):
    """(wall seconds, peak tree RSS bytes, return code); killed once stop_after results exist."""
    argv = [sys.executable, "-m", "udamp.cli", "grade", "lab2", "--csv", str(book), "--json", str(book.with_suffix(
        ".json")), "--runs", str(runs), "--workers", str(workers), "--", *map(str, files)]
    t0, peak = time.monotonic(), 0
    proc = subprocess.Popen(argv, cwd=REPO, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL, start_new_session=True)
    while proc.poll() is None:
        peak = max(peak, _tree_rss(proc.pid))
        if stop_after is not None and len(list(runs.glob("*/result-*.json"))) >= stop_after:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            break
        time.sleep(SAMPLE_S)
    return time.monotonic() - t0, peak, proc.returncode


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--count", type=int, default=200)
    ap.add_argument("--hostile", type=int, default=20)
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--out", type=Path, default=REPO / "runs" / "stress")
    args = ap.parse_args()
    out = args.out.resolve()
    files = _write_class(out / "class", args.count, args.hostile)
    for d in ("runs1", "runs2"):
        shutil.rmtree(out / d, ignore_errors=True)
    full_s, peak, rc = _grade(files, out / "runs1", args.workers, out / "full.csv")
    rows = list(csv.DictReader((out / "full.csv").read_text().splitlines()))
    status = [r["status"] for r in rows]
    graded = status.count("graded")
    cut_s, _, _ = _grade(files, out / "runs2", args.workers, out / "killed.csv", stop_after=graded // 2)
    kept = len(list((out / "runs2").glob("*/result-*.json")))
    resume_s, _, rc2 = _grade(files, out / "runs2", args.workers, out / "resumed.csv")
    same = (out / "full.csv").read_bytes() == (out / "resumed.csv").read_bytes()
    lost = len(files) - len(rows) + status.count("failed")
    report = [f"machine: {os.cpu_count()} cores, {args.workers} workers (one single-threaded ngspice each)",
              f"class: {len(files)} hand-ins, {args.hostile} hostile; {graded} graded, "
              f"{status.count('rejected')} rejected, {status.count('failed')} failed (exit {rc})",
              f"full run: {full_s:.0f} s, peak memory of udamp and its ngspice runs {peak / 2**20:.0f} MiB",
              f"killed after {cut_s:.0f} s with {kept} results kept; resumed in {resume_s:.0f} s (exit {rc2})",
              f"resumed CSV {'equals' if same else 'DIFFERS FROM'} the full run's; hand-ins lost: {lost}"]
    (out / "report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0 if same and not lost else 1


if __name__ == "__main__":
    sys.exit(main())
