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
        )
    except (KeyError, TypeError) as e:
        raise SpecError(f"spec file {path}: missing or malformed entry {e}") from e
    bad = [n for n in (*spec.unmet, *spec.post_rows) if n not in rows]
    if bad:
        raise SpecError(f"spec file {path}: unmet/postlayout name unknown rows {bad}")
    return spec
