"""udamp: parse arguments and dispatch, nothing more."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from .char import CharError
from .design import DesignError
from .grade.handin import HandInError
from .grade.netlist import Rejected
from .grade.outputs import OutputRefused
from .kit import KitError
from .spec import SpecError
from .tile.place import TileError
from .unmet import RunError
from .curves import CurvesError
from .sheet.sources import SourceError
from . import typed


def _number(parse):
    """Mark an argument type that reads a number, so a negative one is glued to its option."""
    parse.reads_number = True
    return parse


@_number
def _floats(text: str) -> list[float]:
    """'-40,27,125' -> three numbers, each remembering its text (typed.Typed), SPICE suffixes allowed."""
    try:
        values = [typed.si(t.strip()) for t in text.split(",") if t.strip()]
    except ValueError as e:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma list of numbers, e.g. -40,27,125") from e
    if not values:
        raise argparse.ArgumentTypeError(f"{text!r} holds no number; give a comma list, e.g. -40,27,125")
    return values


def _reader(parse):
    """An argparse type from a udamp.typed reader ('2u' -> 2e-6, '-5u' -> -5e-6, '4' -> 4): its
    ValueError becomes argparse's message; the command checks the range and quotes the text."""
    @_number
    def read(text: str):
        try:
            return parse(text)
        except ValueError as e:
            raise argparse.ArgumentTypeError(str(e)) from e
    return read


_si = _reader(typed.si)
_whole = _reader(typed.whole)


def _count(least: int, what: str):
    """A whole number of at least `least`: a count of workers or samples, or a seed."""
    @_number
    def parse(text: str) -> int:
        value = _whole(text)
        if value < least:
            raise argparse.ArgumentTypeError(f"{text!r} is not accepted: {what}, {least} or more")
        return value
    return parse


WORKERS = _count(1, "the number of parallel runs")


@_number
def _numbers_text(text: str) -> str:
    """A value made of numbers that the command reads itself (--ratio 1:7): kept as typed."""
    return text


def _tile_parsers(sub) -> None:
    t = sub.add_parser("tile", help="a matched tile (pair or cap array): GDS and SPICE from one placement, "
                       "then DRC, LVS and a geometric check of the GDS")
    kinds = t.add_subparsers(dest="tile_kind", required=True)
    p = kinds.add_parser("pair", help="a transistor pair in one row, common centroid, in a guard ring; "
                          "its sign-off also extracts it (Magic, C only) and holds drain C of A against B")
    p.add_argument("--pattern", default="ABBA", help="ABBA or ABAB (interdigitated, mirrored at the row "
                   "centre so A and B share a centroid); default ABBA")
    p.add_argument("--fingers", type=_whole, default=4, help="gates per device, even; default 4")
    p.add_argument("--dummies", action="store_true", help="one dummy gate at each end of the row")
    p.add_argument("--guard", choices=["ptap", "ntap"], help="guard ring: ptap ties an NMOS's substrate, "
                   "ntap a PMOS's NWell (default: the one the device needs)")
    p.add_argument("--device", choices=["sg13_lv_nmos", "sg13_lv_pmos"], help="default: the one the guard "
                   "suits (ntap: sg13_lv_pmos), else sg13_lv_nmos")
    p.add_argument("--w", type=_si, default=2e-6, help="width of one gate (finger), e.g. 2u")
    p.add_argument("--l", type=_si, default=1e-6, help="channel length, e.g. 1u")
    c = kinds.add_parser("cap", help="a 2-D common-centroid array of unit cap_cmim in two groups")
    c.add_argument("--unit", type=_si, default=20e-15, help="unit capacitance, e.g. 20f")
    c.add_argument("--count", type=_whole, default=8, help="units of both groups together (dummies apart)")
    c.add_argument("--centroid", action="store_true", default=True, help="common centroid in both axes "
                   "(the only arrangement built)")
    c.add_argument("--ratio", type=_numbers_text, default="1:1", help="group A : group B, e.g. 1:1 or 1:7")
    c.add_argument("--dummies", action="store_true", help="a ring of dummy units around the array")
    for q in (p, c):
        q.add_argument("--name", help="cell name (default from the parameters)")
        q.add_argument("--out", type=Path, default=Path("build") / "tiles",
                       help="output root; the tile goes in OUT/NAME/")


def _names(text: str) -> list[str]:
    return [t.strip() for t in text.split(",") if t.strip()]


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="udamp", description="udamp-labs: the two-stage op-amp lab set")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("sim", help="run the lab 3 suite (lab3) or one bench over corners, temperatures and "
                       "supplies, judge it against the spec")
    s.add_argument("bench", help="lab3 (the whole lab 3 suite: every bench that holds a row, the loop probe, the "
                   "step, noise, PSRR, ranges, output resistance, bandwidths, Monte Carlo, the Rz sweep, the THD "
                   "sweeps, the noise-power trade-off, plots) or a bench name: a file benches/<bench>.cir")
    s.add_argument("--corners", type=_names, default=["typ"], help="comma list, e.g. typ,slow,fast")
    s.add_argument("--temp", type=_floats, default=[27.0], help="comma list in degC, e.g. -40,27,125")
    s.add_argument("--vdd", type=_floats, help="comma list of supplies in V, e.g. 1.08,1.32 (default: the spec's); "
                   "figures at a supply other than the spec's are printed as information, never judged")
    s.add_argument("--dut", type=Path, help="netlist holding subckt udamp_ota, checked as a hand-in is before it "
                   "runs (default: cells/udamp_ota.spice)")
    s.add_argument("--extracted", action="store_true", help="the --dut netlist is an extraction: its parasitic "
                   "R and C elements are allowed")
    s.add_argument("--mc", type=_count(2, "Monte Carlo samples (a sigma of one sample is undefined)"),
                   help="Monte Carlo samples (default: the spec's); Monte Carlo benches run at "
                   "the nominal corner and the extremes asked for")
    s.add_argument("--seed", type=_count(0, "a seed is a count"),
                   help="Monte Carlo seed, 0 or more (default: the spec's)")
    s.add_argument("--json", type=Path, help="also write the records as JSON here")
    s.add_argument("--curves", type=Path, help="lab3 only: also write the curves behind the plots as JSON here "
                   "(the open loop's sweep, the step and the noise density at the Monte Carlo corners and the lab's "
                   "temperature, the ol_mc samples at each Monte Carlo point), for udamp sheet")
    s.add_argument("--runs", type=Path, default=Path("runs"), help="run folder root: each invocation gets a folder "
                   "of its own there (one sub-folder per point, the plots)")
    s.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    h = sub.add_parser("hand", help="lab 1: the hand analysis derived in sympy, against the simulation")
    h.add_argument("lab", choices=["lab1"], help="which lab's analysis")
    h.add_argument("--design", type=Path, help="design file of Table 5 parameters (default: designs/lab1_start.yaml)")
    h.add_argument("--ibias", type=_si, help="bias current into the ibias pin, e.g. 20u (default: the design's)")
    h.add_argument("--L", dest="l", type=_si, help="channel length of every device, e.g. 0.5u (default: the design's)")
    h.add_argument("--cc", type=_si, help="Miller capacitor, e.g. 2p (default: the design's)")
    h.add_argument("--rz", type=_si, help="nulling resistor, e.g. 3.3k; 0 for none (default: the design's)")
    h.add_argument("--json", type=Path, help="also write design, Rz criteria and quantities as JSON here")
    h.add_argument("--netlist", type=Path, help="also write the simulated netlist here")
    h.add_argument("--plot", type=Path, help="the Bode plot (sim, hand_op, hand) as PNG here "
                   "(default: bode_lab1.png in the run folder)")
    h.add_argument("--runs", type=Path, help="run folder (default: runs/hand/<design>-<process id>, so runs side "
                   "by side never share one)")
    h.add_argument("--workers", type=WORKERS, default=2, help="parallel ngspice runs")
    g = sub.add_parser("grade", help="score hand-in netlists against the spec's rubric, safely, in parallel")
    g.add_argument("lab", help="which lab's rubric (spec grading.labs), e.g. lab2")
    g.add_argument("files", nargs="+", type=Path, help="hand-in netlists; <stem>.yaml beside one gives its "
                   "Ibias and Table 5 claims")
    g.add_argument("--corners", type=_names, help="comma list (default: the rubric's corner)")
    g.add_argument("--temp", type=_floats, help="comma list in degC (default: the rubric's temperature)")
    g.add_argument("--json", type=Path, help="write one object per hand-in here")
    g.add_argument("--csv", type=Path, help="write one line per hand-in here, for a gradebook")
    g.add_argument("--plot", type=Path, help="a PNG of the class: hand-ins by graded rows, pass or fail")
    g.add_argument("--runs", type=Path, default=Path("runs") / "grade", help="run folder root (a folder per hand-in)")
    g.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    _tile_parsers(sub)
    u = sub.add_parser("unmet", help="the one list of figures missed and parts not built, computed from a run; "
                       "exits 1 when a binding row misses after the first release")
    r = sub.add_parser("release", help="record a release in the spec, refused while the unmet list holds "
                       "anything but rows declared out of reach")
    r.add_argument("version", help="the release's version, e.g. 0.1")
    for q in (u, r):
        q.add_argument("--run", type=Path, help="the run folder to read: figure records in figures/*.json, "
                       "pytest's junit.xml (default: build/ci, where `make test` leaves its run)")
    o = sub.add_parser("signoff", help="DRC, LVS, geometry, extraction, the input pair's drain C, and the "
                       "post-layout benches (ol and tian on the cell and the extraction), each a gate")
    o.add_argument("--points", choices=["ci", "all"], default="ci", help="ci: the spec's post-layout points "
                   "(postlayout.points) at its supply; all: every corner, temperature and supply of the lab 3 "
                   "suite. Default ci")
    o.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    m = sub.add_parser("model", help="the behavioural model (cells/udamp_ota.va): compile it with OpenVAF, extract "
                       "its parameters from the cell at the spec's model points, run the same benches on both and "
                       "hold each figure to the spec's tolerance")
    m.add_argument("--out", type=Path, default=Path("build") / "model", help="output folder: the .osdi, one "
                   "netlist per point (subckt udamp_ota around the model with its parameters), model.json and "
                   "the run folders (default build/model)")
    m.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    d = sub.add_parser("sheet", help="the op-amp's datasheet (Markdown, PNG plots, a CACE-format export) from "
                       "measured figures only; without --from it runs the lab 3 suite, the sign-off and the views' checks")
    d.add_argument("--from", dest="sources", nargs="+", type=Path, help="a run folder (build/ci: figures/*.json, "
                   "curves/*.json, junit.xml and the views' reports) or figure record and curves files (JSON)")
    d.add_argument("--out", type=Path, default=Path("docs") / "datasheet", help="the sheet's folder (default "
                   "docs/datasheet): udamp_ota.md, udamp_ota.yaml and the PNGs; other files there are left alone")
    d.add_argument("--gds", type=Path, help="the signed-off GDS the layout picture and size come from (default "
                   "the repository's build/udamp_ota.gds, where make signoff leaves it); the page names it")
    d.add_argument("--against", type=Path, help="a committed sheet's folder: every number of its page and export "
                   "must equal the one written (exit 1 otherwise)")
    d.add_argument("--runs", type=Path, default=Path("runs"), help="run folder root when no --from is given")
    d.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    f = sub.add_parser("faults", help="plant each fault and check that its own check (the spec's faults.catch) catches it")
    f.add_argument("--only", type=_names, help="comma list of fault names")
    f.add_argument("--workers", type=WORKERS, default=os.cpu_count() or 1, help="parallel ngspice runs")
    return ap


_NEGATIVE = re.compile(r"-(\d|\.\d)")


def number_options(parser: argparse.ArgumentParser) -> set[str]:
    """Every option of every command that takes a number or a list of numbers."""
    found = set()
    for action in parser._actions:   # argparse keeps its options here; it offers no public walk
        if isinstance(action, argparse._SubParsersAction):
            for sub in action.choices.values():
                found |= number_options(sub)
        elif action.option_strings and getattr(action.type, "reads_number", False):
            found.update(action.option_strings)
    return found


def _glue_negative_numbers(argv: list[str], options: set[str]) -> list[str]:
    """`--ibias -5u`, `--temp -40,27`: argparse takes a word that starts with '-' and is not a plain
    number for an option and answers "expected one argument"; glued as `--ibias=-5u` it is a value."""
    out: list[str] = []
    for arg in argv:
        if out and out[-1] in options and _NEGATIVE.match(arg):
            out[-1] = f"{out[-1]}={arg}"
        else:
            out.append(arg)
    return out


def _files_read_as_options(argv: list[str]) -> list[str]:
    """Arguments before `--` that look like options but name a file here: a shell glob such as
    *.spice hands a file named `--csv=alice.spice` to argparse as an option."""
    before = argv[:argv.index("--")] if "--" in argv else argv
    return [a for a in before if a.startswith("-") and len(a) > 1 and os.path.lexists(a)]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    clash = _files_read_as_options(argv)
    if clash:
        print(f"udamp: error: {clash[0]!r} is a file here but reads as an option: put -- before the files "
              "(udamp grade lab2 --json out.json -- *.spice); nothing was read or written", file=sys.stderr)
        return 2
    parser = _parser()
    args = parser.parse_args(_glue_negative_numbers(argv, number_options(parser)))
    from . import commands
    handlers = {"sim": commands.sim_cmd, "hand": commands.hand_cmd, "grade": commands.grade_cmd, "tile": commands.tile_cmd,
                "unmet": commands.unmet_cmd, "release": commands.release_cmd,
                "signoff": commands.signoff_cmd, "faults": commands.faults_cmd,
                "model": commands.model_cmd, "sheet": commands.sheet_cmd}
    try:
        return handlers[args.command](args)
    except (SpecError, KitError, DesignError, CharError, Rejected, HandInError, TileError, RunError,
            OutputRefused, SourceError, CurvesError) as e:
        print(f"udamp: error: {e}", file=sys.stderr)
        return 2
    except commands.RunFailed as e:
        print(f"udamp: error: {e}", file=sys.stderr)
        return 1
    except Exception as e:   # noqa: BLE001 - a fault of udamp's own: one line, not a traceback
        if os.environ.get("UDAMP_TRACEBACK"):
            raise
        first = (str(e).splitlines() or [""])[0][:200]
        print(f"udamp: internal error: {type(e).__name__}: {first} (UDAMP_TRACEBACK=1 shows where)", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
