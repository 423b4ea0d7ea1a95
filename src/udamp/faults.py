"""Planted faults: each is a small change of the cell or its layout that one named check must catch
(the spec's `faults.catch`). Every check that applies runs on the planted fault; the fault is caught
only when its own check fires. Caught by another check alone, it is "caught by the wrong check" and
fails like a miss: a gate that fires for the wrong reason proves nothing about the fault. A fault
whose change did not apply, or whose own check gave no verdict, fails too."""
from __future__ import annotations

import re
import shutil
import sys
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import layout_checks, layout_flow, layout_geometry, patches, report, sim
from .spec import REPO, FaultCatch, Spec
from .tile import capsize, flow as tile_flow, geometry, place


@dataclass(frozen=True)
class Fault:
    name: str
    kind: str            # cell: a netlist edit, judged by ol; layout: the op-amp's GDS; tile: a reference tile;
    #                      schematic, lef, model: a patch on a copy of that view's source, judged by its check
    what: str
    edit: tuple[str, str] = ("", "")   # cell faults: a regex on the cell netlist and its replacement
    tile: str = ""       # tile faults: pair or cap, the reference tile drawn with the fault
    patch: str = ""      # view faults: tests/faults/<patch>.patch, applied to a copy of the view's source


# M9 is shrunk by 8 (32 fingers to 4, the same 4 um finger): its current is set by the output sink,
# so gm9 falls as the root of the shrink and the second pole gm9/C2 with it, toward the UGB: the
# phase margin falls, and the loop gain's extra phase lag pulls the unity-gain crossing down. A
# shrink by 4 moves PM by less than the catch's 5 % at every corner; a single finger (by 32) leaves
# M9 no headroom: the second stage's gain collapses and the gain and UGB rows fail outright, a row
# fault rather than the fall the specification names. At 8 both fall past 5 % at every corner and every ol
# row still passes: only the comparison with the unfaulted cell catches it, as the brief states
# the fault.
FAULTS = (
    Fault("rz_short", "cell", "Rz shorted: Cc straight from x to out",
          (r"(?m)^XRz .*\n(XCc) cz out", r"* Rz shorted by the fault\n\1 x out")),
    Fault("m9_shrunk", "cell", "second-stage M9 shrunk by 8, from 128u/32 fingers to 16u/4 fingers",
          (r"(?m)^(XM9 out x vdd vdd sg13_lv_pmos) w=128u l=0.5u ng=32", r"\1 w=16u l=0.5u ng=4")),
    Fault("cc_open", "layout", "Cc's top plate strap removed in the layout"),
    Fault("pair_spacing", "layout", "input pair: two islands of its row one grid step closer than Act.b"),
    Fault("short", "layout", "two nets bridged by metal in the layout"),
    Fault("pair_aabb", "layout", "input pair: its row drawn AABB where ABBA is asked"),
    Fault("pair_no_dummy", "layout", "input pair: the right-hand dummy left out"),
    Fault("pair_ring_open", "layout", "input pair: a 1 um gap cut in its own ptap ring"),
    Fault("spacing", "tile", "pair tile: two islands one grid step closer than Act.b", tile="pair"),
    Fault("aabb", "tile", "pair tile: the row drawn AABB where ABBA was asked", tile="pair"),
    Fault("no_dummy", "tile", "pair tile: the right-hand dummy left out", tile="pair"),
    Fault("ring_open", "tile", "pair tile: a 1 um gap cut in the guard ring", tile="pair"),
    Fault("gate_strap", "tile", "pair tile: one A gate's contact to its bar left out", tile="pair"),
    Fault("cap_swap", "tile", "cap tile: an A unit and a B unit exchanged, off the centroid", tile="cap"),
    Fault("sch_resized", "schematic", "schematic view: M1 drawn 4.045 um long, just past netgen's 1 %",
          patch="sch_resized"),
    Fault("lef_no_label", "lef", "layout: en's pin shape drawn without its label, the LEF written from it",
          patch="lef_no_label"),
    Fault("lef_pin_shifted", "lef", "layout: out's pin shape and label one grid step up, the LEF written from it",
          patch="lef_pin_shifted"),
    Fault("va_p2_moved", "model", "behavioural model: its non-dominant pole pair at half its frequency",
          patch="va_p2_moved"),
)


# The tiles the tile faults are planted in: the issue's own examples, the pair as the op-amp's
# (NMOS in a ptap ring)
REFERENCE_TILES = {
    "pair": lambda: place.pair("ABBA", 4, True, "ptap", name="fault_pair"),
    "cap": lambda: place.cap(20e-15, 8, "1:1", True, capsize.side_for(20e-15), name="fault_cap"),
}

BUILD = REPO / "build"

CAUGHT, WRONG, MISSED, NOT_PLANTED, NO_VERDICT = (
    "caught", "caught by the wrong check", "NOT caught", "not planted", "no verdict")


class FaultNotPlanted(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    """One check's verdict on a planted fault: fired True/False, or None when it gave no verdict."""
    check: str
    fired: bool | None
    detail: str


@dataclass
class Verdict:
    fault: Fault
    own: str                 # the label of the fault's own check
    status: str
    reason: str
    others: list[str] = field(default_factory=list)   # other checks that fired: "label: detail"

    @property
    def passed(self) -> bool:
        return self.status == CAUGHT


def judge(fault: Fault, own: str, outcomes: list[Outcome]) -> Verdict:
    """The fault's verdict from every check's outcome; `own` must be among them."""
    mine = next(o for o in outcomes if o.check == own)
    others = [f"{o.check}: {o.detail}" for o in outcomes if o.check != own and o.fired]
    if mine.fired is None:
        return Verdict(fault, own, NO_VERDICT, f"{own} gave no verdict: {mine.detail}", others)
    if mine.fired:
        return Verdict(fault, own, CAUGHT, mine.detail, others)
    if others:
        return Verdict(fault, own, WRONG, f"{own} did not fire ({mine.detail})", others)
    return Verdict(fault, own, MISSED, mine.detail, others)


# ---------------------------------------------------------------- netlist faults, judged by ol

def plant_netlist(fault: Fault, cell_text: str) -> str:
    pattern, repl = fault.edit
    text, count = re.subn(pattern, repl, cell_text)
    if count != 1:
        raise FaultNotPlanted(f"{fault.name}: the netlist edit matched {count} times, not once")
    return text


def _where(r: sim.Result) -> str:
    return f"{r.point.corner} {r.point.temp:g} C"


def row_outcome(spec: Spec, name: str, results: list[sim.Result]) -> Outcome:
    """`row NAME`: fires when the row fails at some point; its worst point is the detail."""
    row = spec.rows[name]
    recs = [r for r in report.records(spec, results) if r.figure == name]
    missing = [r for r in recs if r.value is None]
    if missing or not recs:
        return Outcome(f"row {name}", None, missing[0].note if missing else f"no {name} measured")
    worst = report.worst_record(recs, row.sense)
    text = (f"{name} {report.eng(worst.value, row.unit)} at {worst.corner} {worst.temp:g} C "
            f"(limit {report.limit_text(row.op, row.limit, row.unit)})")
    return Outcome(f"row {name}", not row.passes(worst.value), ("fails: " if not row.passes(worst.value)
                                                              else "passes at every point, worst ") + text)


def fall_outcome(catch: FaultCatch, faulty: list[sim.Result], clean: list[sim.Result]) -> Outcome:
    """`fall A+B`: fires when every named figure is lower than the unfaulted cell's at every point,
    each by more than catch.by; the detail gives each figure's range of change."""
    label = catch.label
    ref = {(r.point.corner, r.point.temp): r.figures for r in clean}
    changes: dict[str, list[tuple[float, str]]] = {n: [] for n in catch.names}
    for r in faulty:
        base = ref.get((r.point.corner, r.point.temp), {})
        for name in catch.names:
            if r.figures.get(name) is None or not base.get(name):
                return Outcome(label, None, f"no {name} at {_where(r)} to compare")
            changes[name].append((r.figures[name] / base[name] - 1, _where(r)))
    if not faulty:
        return Outcome(label, None, "no point ran")
    # the smallest fall of each figure (the largest change) decides
    least = {n: max(c) for n, c in changes.items()}
    fired = all(change < -catch.by for change, _ in least.values())
    parts = [f"{n} {min(c)[0] * 100:+.1f} .. {least[n][0] * 100:+.1f} %" for n, c in changes.items()]
    needs = f"each below {-catch.by * 100:+g} % at all {len(faulty)} points"
    return Outcome(label, fired, f"{', '.join(parts)} against the unfaulted cell ({needs})")


def cell_points(spec: Spec, dut: Path) -> list[sim.Point]:
    return sim.plan(spec, "ol", list(spec.corners), [spec.faults.temp], dut)


def ol_runs(spec: Spec, dut: Path, folder: Path, workers: int) -> list[sim.Result]:
    """ol at every corner at the faults' temperature, in a run folder of the DUT's own (a point's
    folder is named by bench, corner and temperature alone)."""
    return sim.run_points(spec, cell_points(spec, dut), folder / "runs", workers)


def cell_verdicts(spec: Spec, chosen: list[Fault], build: Path, workers: int) -> list[Verdict]:
    """The unfaulted cell, then each netlist fault, at every corner."""
    if not chosen:
        return []
    folder = build / "faults"
    clean = ol_runs(spec, sim.CELL_NETLIST, folder / "unfaulted", workers)
    out = []
    for fault in chosen:
        catch = spec.faults.catch[fault.name]
        try:
            dut = folder / fault.name / "udamp_ota.spice"
            dut.parent.mkdir(parents=True, exist_ok=True)
            dut.write_text(plant_netlist(fault, sim.CELL_NETLIST.read_text()))
        except FaultNotPlanted as e:
            out.append(Verdict(fault, catch.label, NOT_PLANTED, str(e)))
            continue
        out.append(cell_verdict(spec, fault, ol_runs(spec, dut, dut.parent, workers), clean))
    return out


def cell_verdict(spec: Spec, fault: Fault, faulty: list[sim.Result], clean: list[sim.Result]) -> Verdict:
    """The fault's own check beside every binding row of ol (each row a check of its own)."""
    catch = spec.faults.catch[fault.name]
    errors = [f"{_where(r)}: {r.error}" for r in faulty if r.error]
    if errors:
        return Verdict(fault, catch.label, NO_VERDICT, f"ol did not run: {errors[0]}")
    rows = [r.name for r in spec.rows_of("ol") if r.kind == "binding"]
    outcomes = [row_outcome(spec, name, faulty) for name in rows if f"row {name}" != catch.label]
    own = fall_outcome(catch, faulty, clean) if catch.check == "fall" else row_outcome(spec, catch.names[0], faulty)
    return judge(fault, catch.label, [own, *outcomes])


# ---------------------------------------------------------------- layout checks

def drc_outcomes(catch: FaultCatch, folder: Path) -> list[Outcome]:
    """`drc RULE` for the fault's own rules (when it has any) and `drc` for every other rule."""
    own_rules = catch.names if catch.check == "drc" else ()
    try:
        counts = layout_checks.drc_violations(layout_checks.find_full_lyrdb(folder / "drc"))
    except layout_checks.InputError as e:
        return [Outcome(catch.label if own_rules else "drc", None, f"no DRC report: {e}")]
    outcomes = [Outcome(f"drc {rule}", counts.get(rule, 0) > 0, f"{rule} x{counts.get(rule, 0)}")
                for rule in own_rules]
    rest = {r: n for r, n in counts.items() if r not in own_rules}
    outcomes.append(Outcome("drc", bool(rest), ", ".join(f"{r} x{n}" for r, n in sorted(rest.items()))
                            or "no other rule flagged"))
    return outcomes


def lvs_outcome(folder: Path) -> Outcome:
    step = layout_flow.judge_lvs(folder)
    # paths relative to the checkout: the faults table reads the same on any machine
    detail = step.detail.replace(f"{REPO}/", "")
    return Outcome("lvs", None if not step.reported else not step.passed, detail)


def layout_verdict(spec: Spec, fault: Fault, build: Path) -> Verdict:
    """The op-amp's layout drawn with the fault, then its DRC, its LVS and its geometric check (one
    after the other: each make target redraws a stale GDS in the same folder)."""
    catch = spec.faults.catch[fault.name]
    folder = build / "faults" / fault.name
    layout_flow.make("drc", folder, fault.name)
    if not (folder / f"{layout_flow.CELL}.gds").is_file():
        return Verdict(fault, catch.label, NOT_PLANTED, "the layout was not drawn with the fault")
    layout_flow.make("lvs", folder, fault.name)
    layout_flow.make("geometry", folder, fault.name)
    return judge(fault, catch.label, [*drc_outcomes(catch, folder), lvs_outcome(folder),
                                      *geometry_outcomes(catch, lambda: layout_geometry.measured_checks(folder))])


def geometry_outcomes(catch: FaultCatch, measure: Callable[[], list[geometry.Check]]) -> list[Outcome]:
    """`geometry NAME` for the fault's own checks (when it has any) and `geometry` for every other
    check; `measure` gives the checks, or raises when the facts or what they are held to are missing."""
    own = catch.names if catch.check == "geometry" else ()
    try:
        checks = measure()
    except (geometry.FactsError, layout_checks.InputError) as e:
        return [Outcome(catch.label if own else "geometry", None, str(e))]
    outcomes = [Outcome(f"geometry {c.name}", not c.passed, c.detail) for c in checks if c.name in own]
    missing = [n for n in own if n not in {c.name for c in checks}]
    outcomes += [Outcome(f"geometry {n}", None, f"the geometric check has no {n}") for n in missing]
    rest = [c for c in checks if c.name not in own and not c.passed]
    outcomes.append(Outcome("geometry", bool(rest), "; ".join(f"{c.name}: {c.detail}" for c in rest)
                            or "every other check passed"))
    return outcomes


def tile_verdict(spec: Spec, fault: Fault, build: Path) -> Verdict:
    """The reference tile drawn with the fault; its DRC, LVS and geometric check side by side."""
    catch = spec.faults.catch[fault.name]
    built = tile_flow.describe(REFERENCE_TILES[fault.tile](), build / "faults" / fault.name)
    drawn = tile_flow.draw(built, fault.name)
    if not drawn.passed:
        return Verdict(fault, catch.label, NOT_PLANTED, f"the tile was not drawn: {drawn.detail}")
    def drc() -> list[Outcome]:
        tile_flow.run_drc(built, fault.name)
        return drc_outcomes(catch, built.folder)

    def lvs() -> list[Outcome]:
        tile_flow.run_lvs(built, fault.name)
        return [lvs_outcome(built.folder)]

    def check() -> list[Outcome]:
        return geometry_outcomes(catch, lambda: tile_flow.geometry_checks(built, spec, fault.name))

    with ThreadPoolExecutor(max_workers=3) as pool:
        outcomes = [o for job in [pool.submit(f) for f in (drc, lvs, check)] for o in job.result()]
    return judge(fault, catch.label, outcomes)


# ---------------------------------------------------------------- view faults (patches)

def _step_outcome(label: str, step: layout_flow.Step) -> Outcome:
    return Outcome(label, None if not step.reported else not step.passed, step.detail.replace(f"{REPO}/", ""))


def schematic_outcomes(spec: Spec, catch: FaultCatch, sch: Path, folder: Path, workers: int) -> list[Outcome]:
    """The schematic copy netlisted by xschem and compared with the cell by netgen; the pins of the
    symbol beside it held against the spec."""
    from .views import schematic
    try:
        symbol = schematic.judge_symbol_pins(schematic.symbol_pins(sch.with_suffix(".sym")), spec)
    except schematic.ViewError as e:
        symbol = layout_flow.Step("symbol", False, str(e), reported=False)
    return [_step_outcome("netgen", schematic.check(sch, folder / "check")), _step_outcome("symbol", symbol)]


def lef_outcomes(spec: Spec, catch: FaultCatch, script: Path, folder: Path, workers: int) -> list[Outcome]:
    """The GDS drawn by the patched copy of the generator and its own read-back (the gds step), then
    the LEF written from it and held against the unfaulted GDS's facts (drawn in a folder of their
    own); FaultNotPlanted when the copy draws no GDS."""
    from .views import lef
    reference = folder / "unfaulted"
    layout_flow.make("gds", reference)
    variables = {"BUILD": folder / "build", "LAYOUT_PY": script}
    layout_flow.run_make("gds", folder, variables)
    if not (folder / "build" / f"{layout_flow.CELL}.gds").is_file():
        raise FaultNotPlanted("the patched generator drew no GDS")
    return [_step_outcome("lef", lef.write_and_check(variables, reference / layout_flow.GDS_FACTS, folder)),
            _step_outcome("gds", layout_flow.judge_gds(folder / "build"))]


def model_outcomes(spec: Spec, catch: FaultCatch, va: Path, folder: Path, workers: int) -> list[Outcome]:
    """The patched copy of the model through udamp model's whole path (compile, extract, run against
    the cell) in the fault's folder, judged figure by figure."""
    from .views import acfit, vamodel
    try:
        outcome = vamodel.run(spec, folder / "model", workers, va=va)
    except (vamodel.ModelError, acfit.FitError) as e:
        return [Outcome(catch.label, None, f"udamp model did not run: {e}")]
    return model_figure_outcomes(catch, outcome.comparisons)


def model_figure_outcomes(catch: FaultCatch, comparisons: list) -> list[Outcome]:
    """`model NAME` for each figure the fault's catch names: fired when it fails at some point, no
    verdict when it was measured nowhere; `model` for every other held figure."""
    from .views.vamodel import FAIL, INFO, NO_VERDICT, PASS, difference
    outcomes = []
    for name in catch.names:
        mine = [c for c in comparisons if c.figure == name]
        bad = [c for c in mine if c.status == FAIL]
        fired = True if bad else None if not mine or any(c.status == NO_VERDICT for c in mine) else False
        detail = ", ".join(f"{c.corner} {c.temp:g} C {difference(c)}" for c in mine) or f"no {name} compared"
        outcomes.append(Outcome(f"model {name}", fired, f"{name} against the cell: {detail} "
                                                        f"(tolerance {mine[0].tolerance if mine else '?'})"))
    rest = [c for c in comparisons if c.figure not in catch.names and c.status not in (PASS, INFO)]
    outcomes.append(Outcome("model", bool(rest), ", ".join(f"{c.figure} at {c.corner} {c.temp:g} C {difference(c)}"
                                                           for c in rest) or "every other figure within tolerance"))
    return outcomes


# view fault kind -> (the folders of the repository its patch needs beside the file it changes, the
# suffix of that file, the checks run on the patched copy)
VIEW_CHECKS = {"schematic": (("cells",), ".sch", schematic_outcomes),
               "lef": (("layout",), f"{layout_flow.CELL}.py", lef_outcomes),
               "model": ((), ".va", model_outcomes)}


def view_verdict(spec: Spec, fault: Fault, build: Path, workers: int = 1) -> Verdict:
    """The fault's patch applied to a fresh copy (tests/faults/<patch>.patch), then every check of
    its view on the copy."""
    catch, folder = spec.faults.catch[fault.name], build / "faults" / fault.name
    tree, suffix, checks = VIEW_CHECKS[fault.kind]
    shutil.rmtree(folder, ignore_errors=True)
    try:
        changed = patches.apply(patches.path_of(fault.patch), folder / "copy", tree=tree)
        source = next((p for p in changed if p.name.endswith(suffix)), None)
        if source is None:
            raise FaultNotPlanted(f"the patch changes no {suffix} file")
        return judge(fault, catch.label, checks(spec, catch, source, folder, workers))
    except (patches.PatchError, FaultNotPlanted) as e:
        return Verdict(fault, catch.label, NOT_PLANTED, str(e))


def _progress(v: Verdict) -> Verdict:
    print(f"[faults] {v.fault.name}: {v.status} ({v.reason})", file=sys.stderr, flush=True)
    return v


def verdicts(spec: Spec, chosen: list[Fault], build: Path, workers: int) -> list[Verdict]:
    """Every chosen fault's verdict, in the order asked; a line on stderr as each is known."""
    cells = cell_verdicts(spec, [f for f in chosen if f.kind == "cell"], build, workers)
    out = {v.fault.name: _progress(v) for v in cells}
    drawn = {"layout": layout_verdict, "tile": tile_verdict, "schematic": view_verdict, "lef": view_verdict}
    # each fault is drawn and checked in a folder (and a temp folder) of its own, so two run at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {f.name: pool.submit(drawn[f.kind], spec, f, build) for f in chosen if f.kind in drawn}
        out.update({name: _progress(job.result()) for name, job in jobs.items()})
    # the model's check runs its own pool of ngspice runs
    out.update({f.name: _progress(view_verdict(spec, f, build, workers)) for f in chosen if f.kind == "model"})
    return [out[f.name] for f in chosen]


def table(verdicts_: list[Verdict]) -> str:
    w = max([14, *(len(v.fault.name) for v in verdicts_)])
    head = f"{'fault':<{w}} {'own check':<19} {'verdict':<26} reason"
    lines = [head, "-" * len(head)]
    for v in verdicts_:
        lines.append(f"{v.fault.name:<{w}} {v.own:<19} {v.status:<26} {v.reason}")
        lines += [f"{'':<{w}} {'':<19} {'also fired:':<26} {o}" for o in v.others]
    return "\n".join(lines)


def summary(verdicts_: list[Verdict]) -> str:
    """The run in one line: how many faults were caught, and each one that was not, with its verdict."""
    missed = [f"{v.fault.name} ({v.status})" for v in verdicts_ if not v.passed]
    return (f"faults: {len(verdicts_) - len(missed)} of {len(verdicts_)} caught"
            + (f"; missed: {', '.join(missed)}" if missed else ""))


def select(names: list[str] | None) -> list[Fault]:
    """The faults --only names (None: every fault); ValueError quotes the names as given."""
    if names is None:
        return list(FAULTS)
    known = {f.name: f for f in FAULTS}
    listed = f"the faults are {', '.join(known)}"
    if not names:
        raise ValueError(f"--only names no fault; give a comma list: {listed}")
    unknown = [n for n in names if n not in known]
    if unknown:
        raise ValueError(f"--only {','.join(names)}: unknown fault {', '.join(map(repr, unknown))}; {listed}")
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        # each fault is planted in a folder of its own name: two runs of one would share it
        raise ValueError(f"--only {','.join(names)}: {', '.join(twice)} named twice; name each fault once")
    return [known[n] for n in names]
