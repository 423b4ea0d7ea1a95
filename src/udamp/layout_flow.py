"""Layout sign-off steps: make runs the tools (signoff/*.mk); each step is then judged here from the
report it left, never from a tool's exit code (run_lvs.py exits 0 on a mismatch, Magic on errors)."""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit, layout_checks, pex
from .spec import REPO

CELL = "udamp_ota"
# DRC of the cell takes ~15 s, LVS ~5 s, extraction ~30 s; an hour means a tool hangs.
MAKE_TIMEOUT_S = 3600


@dataclass
class Step:
    name: str
    passed: bool
    detail: str
    reported: bool = True   # False: the tool left no readable report, so it gave no verdict at all


def make(target: str, build: Path, fault: str = "none") -> subprocess.CompletedProcess:
    return run_make(target, build, {"BUILD": build, "FAULT": fault})


def run_make(target: str, log_dir: Path, variables: dict) -> subprocess.CompletedProcess:
    """One make target of the flow; its output is kept in log_dir/make_<target>.out."""
    log_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-C", str(REPO), *(f"{k}={v}" for k, v in variables.items()), target]
    proc = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True,
                          timeout=MAKE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    (log_dir / f"make_{target}.out").write_text(proc.stdout + proc.stderr)
    return proc


def judge_gds(build: Path) -> Step:
    gds = build / f"{CELL}.gds"
    ok = gds.is_file() and gds.stat().st_size > 0
    return Step("gds", ok, f"{gds.stat().st_size} bytes" if ok else f"no GDS written ({gds})", ok)


def judge_drc(build: Path) -> Step:
    reports = sorted((build / "drc").glob("*_full.lyrdb"))
    if not reports:
        return Step("drc", False, f"no DRC report in {build / 'drc'}", reported=False)
    try:
        counts = layout_checks.drc_violations(reports[0])
    except layout_checks.InputError as e:
        return Step("drc", False, f"unreadable DRC report: {e}", reported=False)
    total = sum(counts.values())
    worst = ", ".join(f"{r} x{n}" for r, n in sorted(counts.items(), key=lambda kv: -kv[1])[:4])
    return Step("drc", total == 0, f"{total} violations" + (f" ({worst})" if total else ""))


def judge_lvs(build: Path) -> Step:
    try:
        matched, reason = layout_checks.lvs_result(build / "lvs" / "run", strict=True)
    except layout_checks.InputError as e:
        return Step("lvs", False, f"no LVS verdict: {e}", reported=False)
    return Step("lvs", matched, reason)


def judge_pex(build: Path) -> Step:
    netlist = build / "pex" / f"{CELL}_pex.spice"
    if not netlist.is_file():
        return Step("pex", False, f"no extracted netlist ({netlist})", reported=False)
    return Step("pex", True, pex.summary_line(netlist))


JUDGES = {"gds": judge_gds, "drc": judge_drc, "lvs": judge_lvs, "pex": judge_pex}


def run_step(name: str, build: Path, fault: str = "none") -> Step:
    make(name, build, fault)
    return JUDGES[name](build)
