"""README.md's measured figures, written from CI's reports (build/ci/*.txt).

Each block of the README between `<!-- figures: NAME -->` and `<!-- /figures -->` is rewritten as
a verbatim excerpt of one report, in a code block: the README holds no figure a run did not print,
and no second parser of the numbers exists. The excerpts leave out whatever varies from machine to
machine or run to run (run times, folder names); one that would carry such text is an error.

    python -m udamp.readme --run build/ci [--readme README.md] [--check]

--check rewrites nothing: it prints the diff and exits 1 when the README differs from what the
reports give. A missing report, an unknown block or an unbalanced marker is an error (exit 2).
"""
from __future__ import annotations

import argparse
import difflib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
OPEN = re.compile(r"^<!-- figures: (?P<name>[\w-]+) -->$")
CLOSE = "<!-- /figures -->"
MARKER = re.compile(r"<!--\s*/?\s*(figures|datasheet)\b")   # any line that looks like a marker must be one exactly
# The datasheet's first table, as the committed sheet prints it (Markdown, not a code block): the
# sheet is held against the run by `make test` (udamp sheet --against), the README to the sheet here
SHEET_OPEN, SHEET_CLOSE = "<!-- datasheet: first-table -->", "<!-- /datasheet -->"
SHEET_PAGE = REPO / "docs" / "datasheet" / "udamp_ota.md"


class ReadmeError(Exception):
    pass


@dataclass(frozen=True)
class Excerpt:
    """Lines of one report: from the first line matching `start` up to (not including) the first
    later line matching `stop` (a blank line by default), the lines matching `drop` left out, and
    every match of `trim` cut from the lines kept."""
    report: str
    start: str
    stop: str = r"^\s*$"
    drop: str | None = None
    trim: str | None = None


# A sign-off step's detail names the run folder of its log; the figures beside it stay.
_LOG_PATH = r" \((?:/|build/|runs/)[^()]*\)"
# make's own "Leaving directory" line may follow a table: the checkout's path, not a figure
_MAKE_DIR = r"^make(\[\d+\])?: "

BLOCKS = {
    # lab 3: the worst case of each row over the 15 points, and where
    "lab3-worst": Excerpt("lab3_suite.txt", r"^== worst case of each row$", r"^== "),
    # the Monte Carlo statistics and the Pelgrom cross-check at typ 27 C
    "lab3-mc-typ": Excerpt("lab3_suite.txt", r"^-- typ 27 C$", r"^(-- |== )"),
    # the Rz sweep at typ 27 C
    "lab3-rz-typ": Excerpt("lab3_suite.txt", r"^Rz sweep at typ 27 C "),
    # the information benches: the worst of each figure and where; the temperature dependence and
    # the noise-power trade-off; the THD sweeps; the saturation margins at the range's edges
    "lab3-info-worst": Excerpt("lab3_suite.txt", r"^== worst case of each information figure", r"^== "),
    "lab3-temperature": Excerpt("lab3_suite.txt", r"^== temperature \(manual 11\.1\)", r"^== "),
    "lab3-tradeoff": Excerpt("lab3_suite.txt", r"^== noise-power trade-off", r"^== "),
    "lab3-thd-sweeps": Excerpt("lab3_suite.txt", r"^== THD sweeps", r"^== "),
    "lab3-margins": Excerpt("lab3_suite.txt", r"^== saturation margin", r"^== "),
    # sign-off: the steps, and ol before and after extraction at the post-layout points
    "signoff-steps": Excerpt("signoff.txt", r"^step\s+result\s", trim=_LOG_PATH),
    "signoff-ol": Excerpt("signoff.txt", r"^figure\s+corner\s", drop=_MAKE_DIR),
    # sign-off: the worst post-layout figure of each row by each method, its margin and the aim
    "signoff-margins": Excerpt("signoff.txt", r"^post-layout figures against the rows"),
    # sign-off: the worst pre- to post-layout shift of each figure and where
    "signoff-shift": Excerpt("signoff.txt", r"^worst shift of each figure", drop=_MAKE_DIR),
    # lab 1: the table of hand, hand_op and sim; then the Rz criteria, the simulated gm/Id, the fit
    # behind the sim poles and zero, the first stage's CMRR (up to the line naming the run folder)
    "lab1-table": Excerpt("hand_lab1.txt", r"^quantity\s"),
    "lab1-rz": Excerpt("hand_lab1.txt", r"^Rz = .*\(the lone rppd", r"^netlist: "),
    # udamp faults: each fault, its own check, the verdict and that check's reason
    "faults": Excerpt("zz_faults.txt", r"^fault\s+own check\s"),
    # the hand-over views: the schematic against the cell by netgen, the drawn bench against ol;
    # the LEF's macro and pins; the model's parameters and the model against the cell
    "views-schematic": Excerpt("views_schematic.txt", r"^netgen: Circuits match", drop=r"^xschem \+ netgen: "),
    "views-drawn-bench": Excerpt("views_schematic.txt", r"^== drawn bench", drop=r"^xschem \+ ngspice "),
    "views-lef": Excerpt("views_lef.txt", r"^MACRO udamp_ota: SIZE", r"^(== |\s*$)"),
    "views-model-params": Excerpt("views_model.txt", r"^parameters extracted from the cell"),
    "views-model": Excerpt("views_model.txt", r"^model against cell, the same benches"),
}

# What writes each report (the error for a missing one names it).
WRITERS = {
    "lab3_suite.txt": "tests/test_flow.py (make test)",
    "signoff.txt": "tests/test_flow.py (make test)",
    "hand_lab1.txt": "tests/test_hand.py (make test)",
    "zz_faults.txt": "tests/test_flow.py (make test)",
    "views_schematic.txt": "tests/test_views_schematic.py (make test)",
    "views_lef.txt": "tests/test_views_lef.py (make test)",
    "views_model.txt": "tests/test_views_model.py (make test)",
}

# Text that differs from run to run or machine to machine: an absolute path, a run folder's
# stamp, a date, a wall time.
VOLATILE = re.compile(r"(?:^|[\s(='\"`])/[\w.-]+/|\d{8}-\d{6}|\b20\d\d-\d\d-\d\d\b|\bwall\b")


def excerpt(text: str, ex: Excerpt, where: str) -> str:
    lines = text.splitlines()
    first = next((i for i, line in enumerate(lines) if re.search(ex.start, line)), None)
    if first is None:
        raise ReadmeError(f"{where}: no line matches {ex.start!r}")
    end = next((i for i in range(first + 1, len(lines)) if re.search(ex.stop, lines[i])), len(lines))
    kept = [line for line in lines[first:end] if not (ex.drop and re.search(ex.drop, line))]
    if ex.trim:
        kept = [re.sub(ex.trim, "", line) for line in kept]
    return "\n".join(line.rstrip() for line in kept).strip("\n")


def block_text(name: str, run: Path, blocks: dict[str, Excerpt]) -> str:
    if name not in blocks:
        raise ReadmeError(f"unknown figures block {name!r} (known: {', '.join(sorted(blocks))})")
    ex = blocks[name]
    path = run / ex.report
    if not path.is_file():
        writer = WRITERS.get(ex.report)
        raise ReadmeError(f"block {name}: report {path} is missing" + (f"; {writer} writes it" if writer else ""))
    body = excerpt(path.read_text(), ex, f"block {name}: {path}")
    for line in body.splitlines():
        if VOLATILE.search(line):
            raise ReadmeError(f"block {name}: a line of {path} varies from run to run: {line.strip()!r}")
    return f"```\n{body}\n```"


def render(readme: str, run: Path, blocks: dict[str, Excerpt] = BLOCKS, sheet_page: Path | None = None) -> str:
    """The README with every figures block rewritten from the reports in `run`, and the datasheet
    block from the committed sheet; text outside the markers is kept as it is."""
    out, inside = [], None
    for n, line in enumerate(readme.splitlines(keepends=True), 1):
        bare = line.rstrip("\r\n")
        opening = OPEN.match(bare)
        if opening or bare == SHEET_OPEN:
            name = opening["name"] if opening else "datasheet"
            if inside:
                raise ReadmeError(f"line {n}: block {name} opens inside block {inside}")
            inside = name
            body = sheet_table(sheet_page or SHEET_PAGE) if bare == SHEET_OPEN else block_text(name, run, blocks)
            out += [line, body + "\n"]
        elif bare in (CLOSE, SHEET_CLOSE):
            if inside is None or (bare == SHEET_CLOSE) != (inside == "datasheet"):
                raise ReadmeError(f"line {n}: {bare} closes no block" + (f" (block {inside} is open)" if inside else ""))
            inside = None
            out.append(line)
        elif MARKER.search(bare):
            raise ReadmeError(f"line {n}: not a marker as written: {bare.strip()!r} (a block opens with "
                              f"'<!-- figures: NAME -->' or '{SHEET_OPEN}' and closes with '{CLOSE}' or "
                              f"'{SHEET_CLOSE}', each alone on its line)")
        elif not inside:
            out.append(line)
    if inside:
        raise ReadmeError(f"block {inside} is not closed ({SHEET_CLOSE if inside == 'datasheet' else CLOSE})")
    return "".join(out)


def sheet_table(page: Path = SHEET_PAGE) -> str:
    from .sheet import markdown
    if not page.is_file():
        raise ReadmeError(f"the datasheet block: no {page} (make sheet writes it)")
    try:
        return markdown.first_table(page.read_text())
    except ValueError as e:
        raise ReadmeError(f"the datasheet block: {page} has no {markdown.MAIN_HEADING!r}") from e


def diff(old: str, new: str, name: str) -> str:
    return "".join(difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                        f"{name} (committed)", f"{name} (from the reports)"))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udamp.readme", description=__doc__.split("\n\n")[0])
    ap.add_argument("--run", type=Path, default=REPO / "build" / "ci", help="the CI run folder holding the reports")
    ap.add_argument("--readme", type=Path, default=REPO / "README.md")
    ap.add_argument("--check", action="store_true", help="write nothing; print the diff, exit 1 if it differs")
    args = ap.parse_args(argv)
    old = args.readme.read_text()
    try:
        new = render(old, args.run, BLOCKS)
    except ReadmeError as e:
        print(f"udamp.readme: {e}", file=sys.stderr)
        return 2
    if args.check:
        if new != old:
            print(diff(old, new, args.readme.name) + f"\n{args.readme} differs from the reports in {args.run}: "
                  f"make readme CI_RUN={args.run}")
            return 1
        return 0
    if new != old:
        args.readme.write_text(new)
    print(f"{args.readme}: {'rewritten' if new != old else 'unchanged'} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
