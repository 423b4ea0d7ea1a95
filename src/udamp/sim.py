"""Benches over corners and temperatures: plan the points, render each run folder, run ngspice,
parse the figures it prints. Benches print `FIGURE name value`; they never judge."""
from __future__ import annotations

import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, validity
from .progress import RunProgress
from .spec import REPO, Spec, SpecError

BENCH_DIR = REPO / "benches"
CELL_NETLIST = REPO / "cells" / "udamp_ota.spice"
# blanks within the line only: a FIGURE line whose value ngspice left empty must not take the next
# line's first word for its value
FIGURE_LINE = re.compile(r"^FIGURE[ \t]+(\w+)[ \t]+(\S+)[ \t]*$", re.M)
# what a bench saw of the circuit (one value, or one per Monte Carlo sample), for the validity rules
STATE_LINE = re.compile(r"^STATE\s+(\w+)((?:[ \t]+\S+)+)[ \t]*$", re.M)
# one value per Monte Carlo sample or sweep step of a figure: what statistics are made of
SAMPLES_LINE = re.compile(r"^SAMPLES\s+(\w+)((?:[ \t]+\S+)+)[ \t]*$", re.M)
# overrides that set the Monte Carlo run (its sample count and seed), not a bench parameter
MC_KEYS = ("mc_samples", "mc_seed")
# overrides that move the circuit or its conditions off the cell as drawn at the specification's conditions
# (a sweep's step: the Rz sweep's scale, the THD sweeps' amplitude and frequency, the noise-power
# trade-off's bias scale): such a point's figures are information, never judged against a row
SWEEP_KEYS = ("rz_scale", "thd_vpp", "thd_freq_hz", "ibias_scale")
# a scale of a condition, the condition's name with _scale: the setup gives the scaled value
SCALED = {"ibias_scale": "ibias"}
# ngspice's words for a run that cannot give a figure, first match wins: the reason a row without
# a figure prints, "(ngspice)" saying whose words they are. An operating point that failed leaves
# the control block running on whatever the matrix held, so such a run's figures are never taken.
NO_OP = "no operating point"
LOG_FAILURES = (
    (re.compile(r"circular parameter dependency"), "circular parameter dependency"),
    (re.compile(r"unknown parameter \(-?(inf|nan)\)", re.I),
     "a device parameter evaluates to inf or nan (a division by zero?)"),
    (re.compile(r"(DC solution|operating point) failed|operating point could not be simulated", re.I),
     NO_OP),
    (re.compile(r"timestep too small", re.I), "the transient stopped: timestep too small"),
)
# why the operating point failed: a singular matrix, else (gmin and source stepping gave up) no convergence
SINGULAR = re.compile(r"singular matrix", re.I)
ERROR_LINE = re.compile(r"^\s*error\b\W*(.+?)\s*$", re.I | re.M)
# what ngspice prints when a bench's `stop after $&tran_points` cuts an analysis short: measures on
# the cut waveform still print figures, so none of that run's figures is taken
BUDGET_MET = re.compile(r"condition met: stop\s+after\b")
# The longest bench (30-sample Monte Carlo) takes seconds to tens of seconds; 600 s means ngspice hangs.
NGSPICE_TIMEOUT_S = 600


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: float
    dut: Path = CELL_NETLIST
    # conditions that differ from the spec's at this point, and bench parameters (name, value):
    # a lab design brings its own ibias and cl, a lone-device bench the device's sides
    overrides: tuple[tuple[str, float], ...] = ()
    # compiled Verilog-A models the DUT instantiates (N lines), loaded after the kit's own
    osdi: tuple[Path, ...] = ()

    @property
    def tag(self) -> str:
        """The run folder's name: bench, corner, temperature, supply, and each other parameter
        the point sets (a sweep's step), so two points of one run never share a folder."""
        t = f"{self.temp:g}".replace("-", "m")
        supply = f"_{self.vdd:g}V" if self.vdd is not None else ""
        extra = "".join(f"_{k}{v:g}" for k, v in self.overrides if k != "vdd")
        return f"{self.bench}_{self.corner}_{t}{supply}{extra}"

    @property
    def vdd(self) -> float | None:
        """The supply when the point moves it off the spec's (None: the spec's)."""
        return dict(self.overrides).get("vdd")

    @property
    def sweep(self) -> str:
        """The sweep step the point runs ("rz_scale=0.5"), "" for the circuit as drawn."""
        return " ".join(f"{k}={v:g}" for k, v in self.overrides if k in SWEEP_KEYS)


@dataclass
class Result:
    point: Point
    figures: dict[str, float] = field(default_factory=dict)
    error: str = ""                 # the run gave no figure: why, and where its log is
    folder: Path | None = None
    reason: str = ""                # the same why, short (no path): what a row without a figure prints
    notes: dict[str, str] = field(default_factory=dict)   # figure -> why the validity rules dropped it
    states: dict[str, tuple[float, ...]] = field(default_factory=dict)    # what the bench saw
    samples: dict[str, tuple[float, ...]] = field(default_factory=dict)   # per sample or step
    elapsed_s: float = 0.0          # the ngspice run's wall time (the suite's benchmark adds them up)

    def why_missing(self, name: str) -> str:
        """Why this run has no figure `name`: a validity rule, the run's failure, or the bench
        printing none."""
        return self.notes.get(name) or self.reason or f"{self.point.bench} printed no {name}"


def bench_path(bench: str) -> Path:
    path = BENCH_DIR / f"{bench}.cir"
    if not path.is_file():
        known = sorted(p.stem for p in BENCH_DIR.glob("*.cir"))
        raise SpecError(f"no bench {bench!r}; benches: {', '.join(known)}")
    return path


def bench_parameters(bench: str) -> set[str]:
    """The names a bench's netlist takes in braces, e.g. {vdd} or {vcm+0.2}."""
    code = "\n".join(l for l in bench_path(bench).read_text().splitlines() if not l.lstrip().startswith("*"))
    return {name for expr in re.findall(r"\{([^}]*)\}", code) for name in re.findall(r"[A-Za-z_]\w*", expr)}


def plan(spec: Spec, bench: str, corners: list[str], temps: list[float], dut: Path = CELL_NETLIST,
         overrides: dict[str, float] | None = None) -> list[Point]:
    missing = sorted(bench_parameters(bench) - set(spec.bench_conditions()) - set(overrides or {}))
    if missing:
        raise SpecError(f"bench {bench!r} takes parameters the spec's conditions do not hold: "
                        f"{', '.join(missing)}; udamp's own commands run it (make char, udamp hand)")
    for c in corners:
        spec.corner(c)
    if not dut.is_file():
        raise SpecError(f"DUT netlist not found: {dut}")
    extra = tuple(sorted((overrides or {}).items()))
    return [Point(bench, c, float(t), dut.resolve(), extra) for c in corners for t in temps]


def invocation_folder(root: Path, name: str) -> Path:
    """A run folder of one invocation's own under root: two udamp runs at once never share (or
    delete) each other's folders or DUT copies."""
    root.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    return Path(tempfile.mkdtemp(prefix=f"{name}-{stamp}-", dir=root)).resolve()


def render_setup(spec: Spec, point: Point) -> str:
    """setup.spice: corner sections, temperature, conditions (as .param and .csparam), the DUT;
    a Monte Carlo bench's sample count and seed (the spec's unless the point sets them)."""
    c = spec.corner(point.corner)
    mismatch = point.bench in spec.mc_benches
    mos = c.mos + ("_mismatch" if mismatch else "")
    given = dict(point.overrides)
    cond = {**spec.bench_conditions(), **{k: v for k, v in given.items() if k not in MC_KEYS}}
    for key, name in SCALED.items():
        if key in given:
            cond[name] = cond[name] * given[key]
    lines = [
        f"* udamp setup: bench {point.bench}, corner {c.name}, {point.temp:g} C",
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {c.res}",
        f".lib cornerCAP.lib {c.cap}",
        f".temp {point.temp:g}",
        ".param " + " ".join(f"{k}={v:g}" for k, v in cond.items()),
    ]
    lines += [f".csparam {k}={v:g}" for k, v in cond.items()]
    lines += [f".csparam tran_points={spec.grading.tran_points}"]
    if mismatch:
        seed, samples = int(given.get("mc_seed", spec.mc_seed)), int(given.get("mc_samples", spec.mc_samples))
        lines += [f".csparam mc_seed={seed}", f".csparam mc_samples={samples}"]
    # rppd's body and the extracted netlist's floating nodes need a path to ground
    lines += [".option rshunt=1e12", f".include {point.dut}", ""]
    return "\n".join(lines)


def parse_figures(text: str) -> dict[str, float]:
    """Every `FIGURE name value` line; a value ngspice could not form (empty, 'nan') is left out."""
    out = {}
    for name, raw in FIGURE_LINE.findall(text):
        try:
            out[name] = float(raw)
        except ValueError:
            continue
    return out


def parse_states(text: str, pattern: re.Pattern = STATE_LINE) -> dict[str, tuple[float, ...]]:
    """Every `STATE name value...` line (or SAMPLES line, given its pattern); a line with a value
    ngspice could not form is left out (a rule then finds the circuit's state unknown)."""
    out = {}
    for name, raw in pattern.findall(text):
        try:
            out[name] = tuple(float(v) for v in raw.split())
        except ValueError:
            continue
    return out


def log_failure(log: str) -> str:
    """Why ngspice could not give figures, in short, from its log; "" when it ran through."""
    for pattern, why in LOG_FAILURES:
        if pattern.search(log):
            cause = (": singular matrix" if SINGULAR.search(log) else ": no convergence") if why == NO_OP else ""
            return f"{why}{cause} (ngspice)"
    return ""


def first_error(log: str) -> str:
    """ngspice's first error line, cut to 100 characters, "" when none."""
    m = ERROR_LINE.search(log)
    return f"{m.group(1)[:100]} (ngspice)" if m else ""


def _failed(point: Point, why: str, folder: Path) -> Result:
    return Result(point, error=f"{why}; see {folder}/ngspice.out", folder=folder, reason=why)


def run_point(spec: Spec, point: Point, run_root: Path) -> Result:
    """One point in its folder under run_root; the result carries the run's wall time."""
    t0 = time.monotonic()
    result = _run_point(spec, point, run_root)
    result.elapsed_s = time.monotonic() - t0
    return result


def _run_point(spec: Spec, point: Point, run_root: Path) -> Result:
    folder = run_root / point.tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if point.osdi:
        with open(folder / ".spiceinit", "a") as init:
            init.writelines(f"osdi '{path}'\n" for path in point.osdi)
    shutil.copy(bench_path(point.bench), folder / "bench.cir")
    (folder / "setup.spice").write_text(render_setup(spec, point))
    return run_in_folder(spec, point, folder)


def run_in_folder(spec: Spec, point: Point, folder: Path) -> Result:
    """ngspice on folder/bench.cir (its setup.spice and .spiceinit beside it), judged as every run
    is: the folder is the run's home, working and scratch folder."""
    env = {**kit.tool_env(), "HOME": str(folder), "TMPDIR": str(folder)}
    # no shell; prlimit bounds every file the run writes (a count of bytes, not a time)
    argv = [kit.require_tool("prlimit"), f"--fsize={spec.grading.run_file_bytes}", "--",
            kit.require_tool("ngspice"), "-b", "bench.cir"]
    try:
        proc = subprocess.run(argv, cwd=folder, env=env, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        why = f"ngspice did not finish in {NGSPICE_TIMEOUT_S} s"
        return Result(point, error=why, folder=folder, reason=why)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(log)
    if proc.returncode < 0:   # killed: past the file-size limit (SIGXFSZ) or from outside
        return _failed(point, f"ngspice was stopped by {signal.Signals(-proc.returncode).name}", folder)
    if BUDGET_MET.search(log):   # an analysis was cut: its waveforms end early
        return _failed(point, f"ngspice reached the transient point budget (grading.tran_points = "
                              f"{spec.grading.tran_points})", folder)
    if why := log_failure(log):
        return _failed(point, why, folder)
    return _judged(spec, point, proc, folder)


def _judged(spec: Spec, point: Point, proc: subprocess.CompletedProcess, folder: Path) -> Result:
    """The run's figures, less those the validity rules drop (each with its note)."""
    figures, states = parse_figures(proc.stdout), parse_states(proc.stdout)
    cond = {**spec.bench_conditions(), **dict(point.overrides)}
    notes = validity.dropped(spec, point.bench, cond, figures, states)
    figures = {k: v for k, v in figures.items() if k not in notes}
    samples = {} if notes else parse_states(proc.stdout, SAMPLES_LINE)
    if figures or notes or samples:
        return Result(point, figures, folder=folder, notes=notes, states=states, samples=samples)
    why = f"ngspice printed no figure (exit {proc.returncode})"
    return _failed(point, f"{why}: {err}" if (err := first_error(proc.stdout + proc.stderr)) else why, folder)


def run_points(spec: Spec, points: list[Point], run_root: Path, workers: int) -> list[Result]:
    """Each point in its own folder, one ngspice (one thread) per worker, in the order given (put
    the longest first); progress on stderr. Ctrl-C stops the runs not started; the results come
    back in the order of the points."""
    kit.kit_root()
    run_root.mkdir(parents=True, exist_ok=True)
    progress = RunProgress(len(points))

    def one(p: Point) -> Result:
        progress.started(p.bench)
        r = run_point(spec, p, run_root)
        progress.finished(p.bench, f"{p.tag} " + ("error: " + r.error if r.error else "ok"))
        return r

    pool = ThreadPoolExecutor(max(1, workers))
    try:
        futures = [pool.submit(one, p) for p in points]
        results = [f.result() for f in futures]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        progress.close()
        raise
    pool.shutdown()
    progress.close()
    return results
