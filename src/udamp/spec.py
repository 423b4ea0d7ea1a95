"""The specification: rows with limits, conditions, corner pairs. Only this module reads the file."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

SENSES = ("min", "max")
KINDS = ("binding", "stretch")
# How far a milestone revision may move a limit from the brief's figure (the brief's rule):
# 6 dB on a dB row, 10 degrees on a phase row, a factor of 2 on any other.
REVISION_DB, REVISION_DEG, REVISION_FACTOR = 6.0, 10.0, 2.0
REPO = Path(__file__).resolve().parents[2]
SPEC_PATH = REPO / "spec" / "udamp_ota.yaml"


class SpecError(ValueError):
    """The spec file is missing, malformed, or asked for something it does not hold."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    limit: float
    unit: str
    sense: str
    kind: str
    brief: str
    brief_limit: float = math.nan   # the brief's figure, in the row's unit
    revised: str = ""               # the milestone's reason when the limit moved; "" = confirmed

    def revision_ok(self) -> bool:
        """A confirmed row holds the brief's figure; a revised one moved at most as the rule lets."""
        if not self.revised:
            return self.limit == self.brief_limit
        if self.unit == "dB":
            return abs(self.limit - self.brief_limit) <= REVISION_DB
        if self.unit == "deg":
            return abs(self.limit - self.brief_limit) <= REVISION_DEG
        ratio = self.limit / self.brief_limit
        return 1 / REVISION_FACTOR <= ratio <= REVISION_FACTOR

    def passes(self, value: float | None) -> bool:
        """min rows pass at or above the limit, max rows at or below; a missing or NaN value fails."""
        if value is None or math.isnan(value):
            return False
        return value >= self.limit if self.sense == "min" else value <= self.limit


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str


@dataclass(frozen=True)
class Rubric:
    """Points per row of one lab (udamp grade): binding rows, bonus (stretch) rows, Table 5 claims."""
    lab: str
    corner: str
    temp: float
    rows: dict[str, int]
    bonus: dict[str, int]
    claims: dict[str, int]


@dataclass(frozen=True)
class Grading:
    max_bytes: int          # a hand-in larger than this is rejected unread
    max_devices: int        # kit devices once every subckt is expanded
    max_depth: int          # subckt levels from the cell down to a kit device
    tran_points: int        # transient points per analysis (ngspice `stop after`)
    run_file_bytes: int     # the largest file an ngspice run may write
    labs: dict[str, Rubric]
    claim_tolerance: dict[str, tuple[str, float]]   # figure -> (db | deg | rel, bound)

    def claim_within(self, figure: str, claimed: float, measured: float) -> bool:
        """dB and deg bounds are differences; rel is relative to the measured figure."""
        kind, bound = self.claim_tolerance[figure]
        if math.isnan(claimed) or math.isnan(measured):
            return False
        if kind == "rel":
            return abs(claimed - measured) <= bound * abs(measured)
        return abs(claimed - measured) <= bound


CLAIM_KINDS = ("db", "deg", "rel")


@dataclass(frozen=True)
class Tiles:
    centroid_tol_um: float       # |centroid A - centroid B|, per axis
    unit_cap_tol: float          # simulated unit capacitance against the request, relative
    drain_cap_imbalance: float   # extracted drain C of A against B, relative to their mean
    drain_c_agreement: float     # the parser's drain C against ngspice's on the same netlist, relative

    def unit_cap_ok(self, simulated: float, asked: float) -> bool:
        return abs(simulated - asked) <= self.unit_cap_tol * asked

    def imbalance(self, c_a: float, c_b: float) -> float:
        return abs(c_a - c_b) / ((c_a + c_b) / 2)


@dataclass(frozen=True)
class Spec:
    cell: str
    ports: tuple[str, ...]
    conditions: dict[str, float]
    corners: dict[str, Corner]
    temps: tuple[float, ...]
    rows: dict[str, Row]
    mc_seed: int
    mc_samples: int
    mc_benches: tuple[str, ...]
    post_corner: str
    post_temp: float
    post_rows: tuple[str, ...]
    unmet: dict[str, str]
    hand_op_db: dict[str, float]    # lab 1: hand_op against sim, in dB (gains)
    hand_op_rel: dict[str, float]   # ... and relative (the rest)
    grading: Grading
    tiles: Tiles

    def rows_of(self, bench: str) -> list[Row]:
        return [r for r in self.rows.values() if r.bench == bench]

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise SpecError(f"unknown corner {name!r}; the spec has {', '.join(self.corners)}")
        return self.corners[name]


def _milestone(name: str, m) -> str:
    """'confirmed' -> ''; {revised: reason} -> reason; anything else is an error."""
    if m == "confirmed":
        return ""
    if isinstance(m, dict) and set(m) == {"revised"} and str(m["revised"]).strip():
        return " ".join(str(m["revised"]).split())
    raise SpecError(f"row {name}: milestone must be 'confirmed' or {{revised: reason}}, not {m!r}")


def _row(name: str, d: dict) -> Row:
    need = ("bench", "limit", "brief_limit", "unit", "sense", "kind", "brief", "milestone")
    missing = [k for k in need if k not in d]
    if missing:
        raise SpecError(f"row {name}: missing {', '.join(missing)}")
    if d["sense"] not in SENSES:
        raise SpecError(f"row {name}: sense {d['sense']!r} is not one of {SENSES}")
    if d["kind"] not in KINDS:
        raise SpecError(f"row {name}: kind {d['kind']!r} is not one of {KINDS}")
    row = Row(name, d["bench"], float(d["limit"]), d["unit"], d["sense"], d["kind"], d["brief"],
              float(d["brief_limit"]), _milestone(name, d["milestone"]))
    if not row.revision_ok():
        what = "moves further from the brief's figure than the rule allows" if row.revised else \
            "is confirmed but differs from the brief's figure"
        raise SpecError(f"row {name}: limit {row.limit:g} {what} ({row.brief_limit:g} {row.unit})")
    return row


def _rubric(lab: str, d: dict) -> Rubric:
    return Rubric(lab, d["corner"], float(d["temp"]), {k: int(v) for k, v in d["rows"].items()},
                  {k: int(v) for k, v in d["bonus"].items()}, {k: int(v) for k, v in d["claims"].items()})


def _tolerance(name: str, d: dict) -> tuple[str, float]:
    if not isinstance(d, dict) or len(d) != 1 or next(iter(d)) not in CLAIM_KINDS:
        raise SpecError(f"claim_tolerance {name}: one of {CLAIM_KINDS} with its bound, not {d!r}")
    kind, bound = next(iter(d.items()))
    return kind, float(bound)


def _grading(d: dict) -> Grading:
    return Grading(int(d["max_bytes"]), int(d["max_devices"]), int(d["max_depth"]), int(d["tran_points"]),
                   int(d["run_file_bytes"]),
                   {lab: _rubric(lab, r) for lab, r in d["labs"].items()},
                   {n: _tolerance(n, t) for n, t in d["claim_tolerance"].items()})


def _check_grading(spec: Spec, path: Path) -> None:
    """Rubric rows are spec rows of the right kind, at a known corner; every claim has a bound."""
    for r in spec.grading.labs.values():
        spec.corner(r.corner)
        wrong = [n for n in r.rows if n not in spec.rows or spec.rows[n].kind != "binding"]
        wrong += [n for n in r.bonus if n not in spec.rows or spec.rows[n].kind != "stretch"]
        wrong += [n for n in r.claims if n not in spec.grading.claim_tolerance]
        if wrong:
            raise SpecError(f"spec file {path}: rubric {r.lab} names rows it cannot grade: {wrong} "
                            "(rows: binding rows; bonus: stretch rows; claims: names with a claim_tolerance)")


def load(path: Path = SPEC_PATH) -> Spec:
    try:
        d = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError as e:
        raise SpecError(f"spec file not found: {path}") from e
    except yaml.YAMLError as e:
        raise SpecError(f"spec file {path} is not valid YAML: {e}") from e
    try:
        rows = {n: _row(n, r) for n, r in d["rows"].items()}
        post = d["postlayout"]
        spec = Spec(
            cell=d["cell"],
            ports=tuple(d["ports"]),
            conditions={k: float(v) for k, v in d["conditions"].items()},
            corners={n: Corner(n, c["mos"], c["res"], c["cap"]) for n, c in d["corners"].items()},
            temps=tuple(float(t) for t in d["temps"]),
            rows=rows,
            mc_seed=int(d["monte_carlo"]["seed"]),
            mc_samples=int(d["monte_carlo"]["samples"]),
            mc_benches=tuple(d["monte_carlo"]["benches"]),
            post_corner=post["corner"],
            post_temp=float(post["temp"]),
            post_rows=tuple(post["rows"]),
            unmet=dict(d.get("unmet") or {}),
            hand_op_db={k: float(v) for k, v in d["hand_op_tolerance"]["db"].items()},
            hand_op_rel={k: float(v) for k, v in d["hand_op_tolerance"]["rel"].items()},
            grading=_grading(d["grading"]),
            tiles=Tiles(**{k: float(v) for k, v in d["tiles"].items()}),
        )
    except (KeyError, TypeError) as e:
        raise SpecError(f"spec file {path}: missing or malformed entry {e}") from e
    bad = [n for n in (*spec.unmet, *spec.post_rows) if n not in rows]
    if bad:
        raise SpecError(f"spec file {path}: unmet/postlayout name unknown rows {bad}")
    _check_grading(spec, path)
    return spec
