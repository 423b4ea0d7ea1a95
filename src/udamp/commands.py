"""One function per udamp command: it loads the spec, calls the flow modules, prints, returns the
exit status. The CLI parses; these run."""
from __future__ import annotations

import json
import os
import sys
from argparse import Namespace
from dataclasses import replace
from functools import partial
from pathlib import Path

from . import report, sim, spec as specmod


def sim_cmd(args: Namespace) -> int:
    from . import suite
    spec = specmod.load()
    if args.bench != suite.NAME:
        sim.bench_path(args.bench)   # an unknown bench: a clear error before anything is read
        if (args.mc is not None or args.seed is not None) and args.bench not in spec.mc_benches:
            raise specmod.SpecError(f"--mc and --seed set a Monte Carlo bench ({', '.join(spec.mc_benches)}); "
                                    f"{args.bench} is not one")
        if args.curves:
            raise specmod.SpecError(f"--curves writes the curves behind the lab 3 suite's plots; {args.bench} is "
                                    f"one bench (udamp sim {suite.NAME} --curves F)")
    _files_not_folders(("--json", args.json), ("--curves", args.curves))
    req = suite.request(spec, args.corners, args.temp, args.vdd, args.mc, args.seed, sim.CELL_NETLIST)
    checked = _checked_dut(spec, args) if args.dut else None
    # every input error before the run folder is made
    suite.plan(spec, req) if args.bench == suite.NAME else suite.bench_points(spec, args.bench, req.corners, req)
    folder = sim.invocation_folder(args.runs, args.bench)
    print(f"run folder: {folder}", file=sys.stderr, flush=True)
    if checked is not None:
        req = replace(req, dut=folder / "dut.spice")
        req.dut.write_text(checked.text)
    stage = report.POST if args.extracted else report.PRE
    run = _suite if args.bench == suite.NAME else _one_bench
    return run(spec, req, folder, stage, args)


def _files_not_folders(*outputs: tuple[str, Path | None]) -> None:
    """An output file that names a folder is refused before anything runs."""
    for option, path in outputs:
        if path and path.is_dir():
            raise specmod.SpecError(f"{option} {path} is a folder; give a file")


def _one_bench(spec, req, folder: Path, stage: str, args: Namespace) -> int:
    from . import suite
    results = sim.run_points(spec, suite.bench_points(spec, args.bench, req.corners, req), folder, args.workers)
    recs = report.records(spec, results, stage)
    print(report.table(recs))
    worst = report.worst_case(recs) or (
        "(every point is off the spec's supply: information only)" if None not in req.supplies
        else f"(no spec row is measured by {args.bench})")
    print(f"\nworst case of each row over {len(results)} points:\n{worst}")
    if any(i.bench == args.bench for i in spec.lab3.information.values()):
        print(f"\nworst case of each information figure (no limit):\n"
              f"{report.worst_information(spec, recs, bench=args.bench)}")
    if args.json:
        report.write_json(recs, args.json)
    return _verdict(report.gate_failures(recs, results), f"sim: {args.bench}, {_runs(len(results))}")


def _suite(spec, req, folder: Path, stage: str, args: Namespace) -> int:
    from . import suite
    outcome = suite.run(spec, req, folder, stage, args.workers)
    print(suite.tables(spec, outcome))
    for title, text in outcome.sections:
        print(f"\n== {title}\n{text}")
    for path in outcome.plots:
        print(f"plot: {path}")
    if args.json:
        report.write_json(outcome.records, args.json)
    if args.curves:
        from . import curves
        try:
            print(f"curves: {curves.write(curves.collect(spec, req, outcome.results), args.curves)}")
        except curves.CurvesError as e:
            raise RunFailed(f"--curves {args.curves}: {e}") from e
    return _verdict(report.gate_failures(outcome.records, outcome.results),
                    f"sim: {suite.NAME}, {_runs(len(outcome.results))}")


def _checked_dut(spec, args: Namespace):
    """A --dut netlist is checked as a hand-in is; ngspice reads udamp's normalised copy of it
    (written into the invocation's own run folder), never the file itself. A refusal names the
    option and the file as given: "--dut cell.spice line 3: ..."."""
    from .grade import files, netlist
    try:
        return netlist.check_file(args.dut, spec, parasitics=args.extracted)
    except netlist.Rejected as e:
        raise e.given_as(f"--dut {files.shown(args.dut)}") from None


def grade_cmd(args: Namespace) -> int:
    from .grade import batch, lab2, outputs, table
    spec = specmod.load()
    if args.lab not in spec.grading.labs:
        raise specmod.SpecError(f"no rubric for {args.lab!r}; the spec grades {', '.join(spec.grading.labs)}")
    rubric = spec.grading.labs[args.lab]
    for corner in args.corners or []:   # every input error before anything is read or run
        spec.corner(corner, "--corners")
    for temp in args.temp or []:
        spec.check_temp(temp)
    points = lab2.grid(rubric, args.corners, args.temp)
    files, notes = batch.distinct(args.files)   # a file given twice is one hand-in
    outputs.check({"json": args.json, "csv": args.csv, "plot": args.plot}, files)
    jobs = batch.prepare(spec, rubric, points, files, args.runs)
    try:
        batch.run(spec, rubric, points, jobs, args.workers)
    except batch.Interrupted as e:
        print(f"udamp: {e}", file=sys.stderr)
        return 130
    recs = batch.records(jobs)
    for rec in recs:
        print(table.text(spec, rec) + "\n")
    print(table.class_summary(recs))
    for note in notes:
        print(f"note: {note}")
    chart = partial(_class_chart, runs=args.runs)
    for path, write in ((args.json, table.write_json), (args.csv, table.write_csv), (args.plot, chart)):
        try:
            if path:
                write(recs, path)
        except OSError as e:   # every result is kept in its run folder: a second call only writes
            raise RunFailed(f"cannot write {path}: {e.strerror or e}; the results stay in {args.runs}") from e
    failed = [r["file"] for r in recs if r["status"] == "failed"]
    if failed:
        sys.stdout.flush()
        print(f"udamp: error: {len(failed)} hand-in(s) could not be graded ({', '.join(failed[:3])}"
              f"{' ...' if len(failed) > 3 else ''}); every other result is written", file=sys.stderr, flush=True)
    print(table.verdict(recs, len(args.files)))
    return 1 if failed else 0


def _class_chart(recs: list[dict], path: Path, runs: Path) -> None:
    from .grade import plot   # matplotlib loads only when a chart is drawn
    print(f"class chart: {plot.class_chart(recs, path, runs)}")


class RunFailed(RuntimeError):
    """The input was good but a tool run did not give what the command needs."""


def hand_cmd(args: Namespace) -> int:
    from . import design, lab1_netlist
    from .hand import lab1, measured, plot, report as hand_report  # sympy loads only for this command
    from .typed import shown
    spec = specmod.load()
    d = design.load(args.design or design.LAB1_START)
    # 0 is a value (--rz 0: no resistor): only an option not given is None. A refusal names a value
    # typed here as typed ("--L 0 (command line)"), not as the design file's
    options = {"ibias": ("--ibias", args.ibias), "l": ("--L", args.l), "cc": ("--cc", args.cc), "rz": ("--rz", args.rz)}
    changes = {k: v for k, (_, v) in options.items() if v is not None}
    d = d.replace({k: f"{options[k][0]} {shown(v)}" for k, v in changes.items()}, **changes) if changes else d
    _files_not_folders(("--json", args.json), ("--netlist", args.netlist), ("--plot", args.plot))
    runs = args.runs or Path("runs") / "hand" / f"{d.name or 'design'}-{os.getpid()}"
    try:
        lab = lab1.run(spec, d, runs, args.workers)
    except measured.MeasureError as e:
        raise RunFailed(str(e)) from e
    print(hand_report.text(lab))
    bode = plot.bode(lab, args.plot or runs / "bode_lab1.png")
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(hand_report.as_json(lab), indent=1) + "\n")
    if args.netlist:
        lab1_netlist.write_netlist(d, args.netlist)
    print(hand_report.verdict(lab, bode))
    return 0


def _runs(count: int) -> str:
    return f"{count} ngspice run{'' if count == 1 else 's'}"


def _verdict(failures: list[str], what: str) -> int:
    """The failures on stderr, then one line: what ran and whether every binding row held."""
    for line in failures:
        print(f"FAIL {line}", file=sys.stderr)
    print(f"{what}: " + (f"FAIL: {len(failures)} listed above (a binding figure missed or a run failed)"
                         if failures else "every binding row passes"), flush=True)
    return 1 if failures else 0


def _unmet(args: Namespace):
    from . import unmet
    spec = specmod.load()
    if args.run is not None and not args.run.is_dir():
        # a mistyped folder would list every row as not measured: refused, not read as an empty run
        raise specmod.SpecError(f"--run {args.run}: {'not a folder' if args.run.exists() else 'no such folder'}; "
                                f"give a run folder (`make test` leaves one in {unmet.RUN})")
    run = unmet.read_run(args.run or unmet.RUN)
    items = unmet.compute(spec, unmet.load_parts(), run)
    return unmet, spec, run, items


def unmet_cmd(args: Namespace) -> int:
    unmet, spec, run, items = _unmet(args)
    print(unmet.text(items, run))
    failing = unmet.ci_failures(spec, items)
    for item in failing:
        print(f"FAIL binding row missed after release {spec.release['version']}: {item.name}: {item.detail}",
              file=sys.stderr)
    print(f"unmet: {len(items)} rows" + (f", {len(failing)} binding misses after release "
                                         f"{spec.release['version']}: FAIL" if failing else ""))
    return 1 if failing else 0


def release_cmd(args: Namespace) -> int:
    unmet, spec, run, items = _unmet(args)
    blockers = unmet.release(items, args.version, specmod.SPEC_PATH)
    if blockers:
        print(unmet.text(blockers, run))
        print(f"release: {args.version} refused: the unmet list holds {len(blockers)} rows that are not "
              "declared out of reach")
        return 1
    print(f"release: {args.version} recorded in {specmod.SPEC_PATH}; commit it and tag the commit")
    return 0


def tile_cmd(args: Namespace) -> int:
    from . import kit
    from .tile import flow, place   # the layout tools load only for the commands that use them
    spec = specmod.load()
    kit.kit_root()   # an unknown kit stops here, before anything is written
    if args.tile_kind == "pair":
        tile = place.pair(args.pattern, args.fingers, args.dummies, args.guard, args.device, args.w, args.l,
                          args.name)
        gates = ("drc", "lvs", "check", "pex")
    else:
        from .tile import capsize
        tile = place.cap(args.unit, args.count, args.ratio, args.dummies, capsize.side_for(args.unit), args.name)
        gates = ("unit", "drc", "lvs", "check")
    if args.out.exists() and not args.out.is_dir():
        raise place.TileError(f"--out {args.out} is a file; give a folder (the tile goes in OUT/{tile.name}/)")
    try:
        built = flow.describe(tile, args.out.resolve() / tile.name)   # make runs in the repository
    except OSError as e:
        raise place.TileError(f"--out {args.out}: cannot write {e.filename}: {e.strerror or e}") from e
    print(f"[tile] {tile.name}: drawing, then {', '.join(gates)}", file=sys.stderr, flush=True)
    flow.signoff(built, spec, gates)
    print(f"GDS:   {built.gds}\nSPICE: {built.spice}\n{built.summary()}")
    print(f"{'step':<6} {'result':<6} detail")
    for s in built.steps:
        print(f"{s.name:<6} {'pass' if s.passed else 'FAIL':<6} {s.detail}")
    print(built.verdict(gates))
    return 0 if built.passed else 1


def signoff_cmd(args: Namespace) -> int:
    from . import faults, signoff  # the layout tools load only for the commands that use them
    steps = signoff.run(specmod.load(), faults.BUILD, args.points, args.workers)
    failed = [s.name for s in steps if not s.passed]
    print(f"signoff: {len(steps) - len(failed)} of {len(steps)} steps pass"
          + (f"; FAIL: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def faults_cmd(args: Namespace) -> int:
    from . import faults
    spec = specmod.load()
    try:
        chosen = faults.select(args.only)
    except ValueError as e:
        print(f"udamp: error: {e}", file=sys.stderr)
        return 2
    verdicts = faults.verdicts(spec, chosen, faults.BUILD, args.workers)
    print(faults.table(verdicts))
    print(faults.summary(verdicts))
    return 0 if all(v.passed for v in verdicts) else 1


def model_cmd(args: Namespace) -> int:
    from .views import acfit, vamodel
    spec = specmod.load()
    if args.out.exists() and not args.out.is_dir():
        raise specmod.SpecError(f"--out {args.out} is a file; give a folder")
    try:
        outcome = vamodel.run(spec, args.out.resolve(), args.workers)
    except (vamodel.ModelError, acfit.FitError) as e:
        raise RunFailed(str(e)) from e
    for path in outcome.cards:
        print(f"model netlist: {path}")
    print(vamodel.text(outcome))   # its verdict line last
    return 0 if outcome.passed else 1


def sheet_cmd(args: Namespace) -> int:
    """The datasheet from a run (--from) or from the runs it makes, made in a scratch folder and
    held against the run's records there; moved into --out only when it holds. Then (--against)
    the committed sheet against the one written, and the binding rows' verdicts."""
    import tempfile
    from .sheet import check, flow, pictures, sources
    spec = specmod.load()
    if args.out.exists() and not args.out.is_dir():
        raise specmod.SpecError(f"--out {args.out} is a file; give a folder")
    against = _committed_sheet(args.against) if args.against else None
    missing = [str(p) for p in args.sources or [] if not p.exists()]
    if missing:
        raise specmod.SpecError(f"--from: no such file or folder: {', '.join(missing)}; nothing was written")
    gds = args.gds or sources.SIGNED_OFF_GDS
    if args.sources:
        step = flow.Steps(5)
        found = sources.read(args.sources, gds)
        run = args.sources[0] if args.sources[0].is_dir() else None
    else:
        step = flow.Steps(8)
        run = sim.invocation_folder(args.runs, "sheet")
        print(f"run folder: {run}", file=sys.stderr, flush=True)
        found = sources.read([flow.run_all(spec, run, args.workers, step)], gds)
    if not found.records:
        raise specmod.SpecError(f"{', '.join(found.origin)} holds no figure records: no datasheet made; nothing "
                                "was written")
    step(f"read {len(found.records)} figure records" + ("" if found.curves else " (no curves file)"))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f".{args.out.name}-", dir=args.out.parent) as scratch:
        try:
            built = flow.build(spec, found, Path(scratch), flow.view_lines(run), step)
        except (pictures.PictureError, sources.ToolError) as e:
            raise RunFailed(f"{e}; nothing was written") from e
        problems = [f"held against the run: {p}" for p in check.hold(built.page, spec, found.records)]
        if problems:
            print("\n".join(problems[:40]))
            print(f"sheet: not written: {len(problems)} problems holding the page against the run")
            return 1
        flow.move_in(Path(scratch), args.out, built.names)
    step(f"held against the run, written into {args.out}")
    return _sheet_verdict(spec, args, found, built, against)


def _sheet_verdict(spec, args: Namespace, found, built, against: dict[str, str] | None) -> int:
    """The committed sheet against the one written (--against), the binding rows' verdicts, and a
    line saying it all."""
    from .sheet import check, figures, flow
    problems = []
    if against is not None:
        for name in (flow.PAGE, flow.EXPORT):
            problems += [f"{args.against / name} against {args.out / name}: {p}" for p in
                         check.compare(against[name], (args.out / name).read_text(), name)]
    short = [f"{m.row.name} {m.verdict}" for m in figures.main_rows(spec, found.records)
             if m.row.kind == "binding" and m.verdict != "pass"]
    for line in problems[:40]:
        print(line)
    print(f"sheet: {args.out / flow.PAGE} and {flow.EXPORT}, {len(built.names) - len(built.not_drawn)} pictures "
          "and plots" + (f"; not drawn: {', '.join(built.not_drawn)} (the page says why)" if built.not_drawn else "")
          + "; every figure held against the run"
          + (f"; binding rows not passed: {', '.join(short)}" if short else "; every binding row passes")
          + ("" if against is None else f"; {len(problems)} differences from {args.against}" if problems
             else f"; equal to {args.against}"))
    return 1 if problems or short else 0


def _committed_sheet(folder: Path) -> dict[str, str]:
    from .sheet import flow
    try:
        return {name: (folder / name).read_text() for name in (flow.PAGE, flow.EXPORT)}
    except OSError as e:
        raise specmod.SpecError(f"--against {folder}: {e.strerror or e}: {e.filename}") from e
