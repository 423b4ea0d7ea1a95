"""The unmet list, computed from what one run left and never typed by hand: every row of the spec
whose worst figure in the run misses its limit (pre-layout at every point the run measured,
post-layout at sign-off's points), every row the spec declares out of reach, every information
figure of the lab 3 suite the run did not measure (pre-layout), and every part of the
course (spec/deliverables.yaml) whose proof did not run and pass in the run (pytest's junit XML)."""
from __future__ import annotations

import datetime
import json
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import report, spec as specmod
from .spec import REPO, Spec, SpecError

DELIVERABLES = REPO / "spec" / "deliverables.yaml"
RUN = REPO / "build" / "ci"          # where `make test` leaves its run
FIGURES, JUNIT = "figures", "junit.xml"
MISSED, NOT_BUILT, OUT_OF_REACH = "figure missed", "part not built", "out of reach"
KINDS = (MISSED, NOT_BUILT, OUT_OF_REACH)


class RunError(ValueError):
    """A run folder or the deliverables file cannot be read."""


@dataclass(frozen=True)
class Part:
    group: str
    name: str
    proof: tuple[str, ...]   # pytest node ids; none: not built yet
    report: str              # the CI report that shows it, a file of the run folder
    todo: str                # what is missing, for a part not built


@dataclass(frozen=True)
class Item:
    kind: str       # one of KINDS
    name: str
    detail: str
    binding: bool = False   # a binding row's miss: from the first release on, it fails CI


@dataclass
class Run:
    folder: Path
    records: list[report.Record]
    outcomes: dict[str, str]    # pytest node id -> passed | failed | skipped
    has_junit: bool


def load_parts(path: Path = DELIVERABLES) -> list[Part]:
    try:
        groups = yaml.safe_load(Path(path).read_text())["parts"]
        parts = [_part(group, d) for group, items in groups.items() for d in items]
    except FileNotFoundError as e:
        raise RunError(f"deliverables file not found: {path}") from e
    except (yaml.YAMLError, KeyError, TypeError, AttributeError) as e:
        raise RunError(f"deliverables file {path} is malformed: {e}") from e
    return parts


def _part(group: str, d: dict) -> Part:
    proof = tuple(d.get("proof") or ())
    name = str(d["name"])
    if bool(proof) == bool(d.get("todo")) or bool(proof) != bool(d.get("report")):
        raise RunError(f"part {name!r}: a built part has proof and report, a part not built has todo only")
    return Part(group, name, proof, str(d.get("report") or ""), str(d.get("todo") or ""))


# --- reading a run -------------------------------------------------------------------------------

def read_run(folder: Path) -> Run:
    junit = folder / JUNIT
    return Run(folder, _records(folder / FIGURES), _outcomes(junit) if junit.is_file() else {}, junit.is_file())


def _records(folder: Path) -> list[report.Record]:
    out = []
    for path in sorted(folder.glob("*.json")):
        try:
            out += [report.Record(**d) for d in json.loads(path.read_text())]
        except (json.JSONDecodeError, TypeError) as e:
            raise RunError(f"figure records {path} cannot be read: {e}") from e
    return out


def _outcomes(path: Path) -> dict[str, str]:
    """Node id -> outcome of every test case in pytest's junit XML; a case reported twice (a call
    and a teardown error) keeps its worse outcome."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise RunError(f"junit XML {path} cannot be read: {e}") from e
    rank = {"passed": 0, "skipped": 1, "failed": 2}
    out: dict[str, str] = {}
    for case in root.iter("testcase"):
        node = node_id(case.get("classname", ""), case.get("name", ""))
        outcome = "failed" if case.find("failure") is not None or case.find("error") is not None else \
            "skipped" if case.find("skipped") is not None else "passed"
        if rank[outcome] >= rank[out.get(node, "passed")]:
            out[node] = outcome
    return out


def node_id(classname: str, name: str, root: Path = REPO) -> str:
    """pytest's node id from junit's classname (tests.test_x or tests.test_x.TestCls) and name:
    the longest dotted prefix that is a file of the repository is the module."""
    parts = classname.split(".")
    for cut in range(len(parts), 0, -1):
        module = "/".join(parts[:cut]) + ".py"
        if (root / module).is_file():
            return "::".join([module, *parts[cut:], name])
    return f"{classname}::{name}"


# --- the list ------------------------------------------------------------------------------------

def figure_items(spec: Spec, records: list[report.Record]) -> list[Item]:
    """Each row at each stage: its worst figure over every point the run measured, judged by the
    spec as it is now (never by the verdict stored with the figure); then each information figure
    the run did not measure at every point it ran."""
    items = []
    for stage, names in ((report.PRE, list(spec.rows)), (report.POST, list(spec.post_rows))):
        for name in names:
            row = spec.rows[name]
            # a figure at another supply than the spec's, or of a sweep's step, is information: the
            # rows hold at the spec's supply on the circuit as drawn
            recs = [r for r in records if r.figure == name and r.stage == stage and r.vdd is None and not r.sweep]
            if name in spec.out_of_reach:
                items += [_out_of_reach(spec, name, recs, stage)] if stage == report.PRE else []
                continue
            failing = [r for r in recs if not row.passes(r.value)]
            where = f"{name} ({row.kind}, {stage}, limit {report.limit_text(row.op, row.limit, row.unit)})"
            if not recs:
                items.append(Item(MISSED, where, "not measured in this run", row.kind == "binding"))
            elif failing:
                worst = report.worst_record(failing, row.sense)
                items.append(Item(MISSED, where, f"worst {report.eng(worst.value, row.unit)} at {worst.corner} "
                                  f"{worst.temp:g} C; fails at {len(failing)} of {len(recs)} points",
                                  row.kind == "binding"))
    info = (_information_item(spec, name, records) for name in spec.lab3.information)
    return items + [i for i in info if i is not None]


def _information_item(spec: Spec, name: str, records: list[report.Record]) -> Item | None:
    """An information figure has no limit to miss; it is listed only while the run did not measure
    it at every point it ran (never binding)."""
    recs = report.information_records(spec, name, records)
    empty = [r for r in recs if report.no_figure(r)]
    where = f"{name} (information, {report.PRE})"
    if not recs:
        return Item(MISSED, where, "not measured in this run")
    if empty:
        why = f": {empty[0].note}" if empty[0].note else ""
        return Item(MISSED, where, f"no figure at {len(empty)} of {len(recs)} points{why}")
    return None


def _out_of_reach(spec: Spec, name: str, recs: list[report.Record], stage: str) -> Item:
    row, declared = spec.rows[name], spec.out_of_reach[name]
    best = declared.best(row)
    measured = "not measured in this run"
    if recs:
        worst = report.worst_record(recs, row.sense)
        measured = f"this run: worst {report.eng(worst.value, row.unit)} at {worst.corner} {worst.temp:g} C"
    return Item(OUT_OF_REACH, f"{name} ({row.kind}, limit {report.limit_text(row.op, row.limit, row.unit)})",
                f"best figure {report.eng(best.worst, row.unit)} at {best.where} ({best.tried}); {measured}")


def part_items(parts: list[Part], run: Run) -> list[Item]:
    items = []
    for p in parts:
        name = f"[{p.group}] {p.name}"
        if not p.proof:
            items.append(Item(NOT_BUILT, name, p.todo))
            continue
        bad = [f"{n} {run.outcomes.get(n, 'did not run')}" for n in p.proof if run.outcomes.get(n) != "passed"]
        if bad:
            items.append(Item(NOT_BUILT, name, "proof not passed in this run: " + "; ".join(bad)))
        elif not (run.folder / p.report).is_file():
            items.append(Item(NOT_BUILT, name, f"its report {p.report} is not in the run folder"))
    return items


def compute(spec: Spec, parts: list[Part], run: Run) -> list[Item]:
    items = figure_items(spec, run.records) + part_items(parts, run)
    return sorted(items, key=lambda i: KINDS.index(i.kind))


def ci_failures(spec: Spec, items: list[Item]) -> list[Item]:
    """From the first release on, a binding row's miss fails CI."""
    return [i for i in items if spec.release and i.kind == MISSED and i.binding]


def release_blockers(items: list[Item]) -> list[Item]:
    """A release may carry only rows declared out of reach."""
    return [i for i in items if i.kind != OUT_OF_REACH]


def text(items: list[Item], run: Run) -> str:
    counts = ", ".join(f"{sum(i.kind == k for i in items)} {k}" for k in KINDS)
    lines = [f"Unmet list: {len(items)} rows ({counts}), from the run in {run.folder}"]
    if not run.has_junit and not run.records:
        lines.append("  (this folder holds no run: every figure counts as not measured, every proof as not run; "
                     "`make test` leaves one in build/ci)")
    for kind in KINDS:
        lines += [f"{kind}:"] + [f"  - {i.name}: {i.detail}" for i in items if i.kind == kind] \
            if any(i.kind == kind for i in items) else []
    if not items:
        lines.append("  empty: every figure of the specification's table met, every part built")
    return "\n".join(lines)


def release(items: list[Item], version: str, spec_path: Path) -> list[Item]:
    """Cut a release (write its entry into the spec) unless something but out-of-reach rows stands;
    returns what stands in its way."""
    if not version.strip():
        raise SpecError("a release needs a version, e.g. make release VERSION=0.1")
    blockers = release_blockers(items)
    if not blockers:
        specmod.write_release(version.strip(), datetime.date.today().isoformat(), spec_path)
    return blockers
