"""The specification: rows with limits, conditions, corner pairs. Only this module reads the file."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .typed import shown

SENSES = ("min", "max")
KINDS = ("binding", "stretch")
REPO = Path(__file__).resolve().parents[2]
SPEC_PATH = REPO / "spec" / "udamp_ota.yaml"
# A declared out-of-reach row needs its hand analysis and this many recorded attempts.
OUT_OF_REACH_ATTEMPTS = 3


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
    strict: bool = False                      # > or < instead of >= or <=
    at: tuple[tuple[str, float], ...] = ()    # the row's own conditions (name, value)
    note: str = ""                            # why the row is hard (hand analysis)

    @property
    def op(self) -> str:
        """The row's comparison as the specification writes it: >=, <=, > or <."""
        return (">" if self.sense == "min" else "<") + ("" if self.strict else "=")

    def passes(self, value: float | None) -> bool:
        """min rows pass at or above the limit, max rows at or below (strictly when strict); a
        missing or NaN value fails."""
        if value is None or math.isnan(value):
            return False
        if self.sense == "min":
            return value > self.limit if self.strict else value >= self.limit
        return value < self.limit if self.strict else value <= self.limit


@dataclass(frozen=True)
class Attempt:
    tried: str      # what was changed: a technique of its own, not another size of an earlier one
    worst: float    # the row's figure at its worst point after the change
    where: str      # that point
    why: str        # why it fell short


@dataclass(frozen=True)
class OutOfReach:
    """A row the hand analysis and the recorded attempts show cannot be met."""
    row: str
    analysis: str
    attempts: tuple[Attempt, ...]

    def best(self, row: Row) -> Attempt:
        """The attempt whose worst figure came closest: the highest on a min row, the lowest on max."""
        return (max if row.sense == "min" else min)(self.attempts, key=lambda a: a.worst)


PIN_DIRECTIONS = ("input", "output", "inout")
PIN_USES = ("analog", "signal", "power", "ground")


@dataclass(frozen=True)
class Pin:
    """A port as the hand-over views show it: LEF DIRECTION and USE, and what it does."""
    name: str
    direction: str    # input | output | inout
    use: str          # analog | signal | power | ground
    what: str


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
    ibias_range_a: tuple[float, float]   # the Ibias a hand-in's .yaml may ask for, inclusive
    follower_window_v: float    # a bench's follower works with |out - in_pos| within this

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
class Model:
    """The behavioural model's extraction and its check against the cell (`udamp model`)."""
    points: tuple[tuple[str, float], ...]        # (corner, temp)
    benches: tuple[str, ...]                     # run on the model and on the cell at each point
    fit_band_ugb: tuple[float, float]            # the AC fit's band, in multiples of the cell's UGB
    slew_iterations: int                         # model runs at most, per point, to set its slew
    slew_rel: float                              #   stopping within this of the cell's edges
    tolerance: dict[str, tuple[str, float]]      # figure -> (db | deg | rel, bound): held
    information: tuple[str, ...]                 # figures compared, never held

    def within(self, figure: str, model: float, cell: float) -> bool:
        """dB and deg bounds are differences; rel is relative to the cell's figure; NaN fails."""
        kind, bound = self.tolerance[figure]
        if math.isnan(model) or math.isnan(cell):
            return False
        return abs(model - cell) <= (bound * abs(cell) if kind == "rel" else bound)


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
class ThdSweep:
    """THD against amplitude (vpp at sweep_freq_hz) and against frequency (freq_hz at sweep_vpp)."""
    vpp: tuple[float, ...]
    sweep_freq_hz: float
    freq_hz: tuple[float, ...]
    sweep_vpp: float


@dataclass(frozen=True)
class Information:
    """A figure no row judges: the bench that writes it and the direction in which it is worse."""
    bench: str
    worse: str      # max: a higher figure is worse; min: a lower one


@dataclass(frozen=True)
class Lab3:
    """The lab 3 suite: its conditions, the sweeps, the information figures and the cross-checks'
    bounds."""
    conditions: dict[str, float]
    rz_scales: tuple[float, ...]
    rz_temp: float
    overshoot_pm_tol_deg: float
    overshoot_pm_range_deg: tuple[float, float]
    pelgrom_tol: float
    thd_sweep: ThdSweep
    ibias_scales: tuple[float, ...]
    information: dict[str, Information]
    xchk_tol: dict[str, float]      # cross-check name -> bound, in the unit its comment gives


# How a planted fault must be caught: `row` (the named spec rows fail), `fall` (each named figure
# lower than the unfaulted cell's at every point, by more than `by`), `lvs` (a mismatch), `drc` (a
# violation of each named rule), `geometry` (the named geometric checks of a tile fail).
FAULT_CHECKS = ("row", "fall", "lvs", "drc", "geometry", "netgen", "lef", "model")


@dataclass(frozen=True)
class FaultCatch:
    check: str
    names: tuple[str, ...] = ()
    by: float = 0.0

    @property
    def label(self) -> str:
        """The check as the faults table names it: `row pm_deg`, `fall ugb_hz+pm_deg`, `lvs`."""
        return " ".join([self.check, "+".join(self.names)]).strip()


@dataclass(frozen=True)
class Faults:
    temp: float                       # the netlist faults run ol at every corner at this temperature
    catch: dict[str, FaultCatch]      # fault name -> the check that must catch it


@dataclass(frozen=True)
class Layout:
    """What the layout's sign-off steps hold the layout to beyond the tools' own verdicts."""
    pex_c_density_f_per_um2: tuple[float, float]   # total extracted C per um2 of boundary: [low, high]

    def c_density_ok(self, density: float) -> bool:
        lo, hi = self.pex_c_density_f_per_um2
        return lo <= density <= hi


@dataclass(frozen=True)
class Spec:
    cell: str
    ports: tuple[str, ...]
    pins: dict[str, Pin]              # port -> its view (the order of ports)
    conditions: dict[str, float]
    corners: dict[str, Corner]
    temps: tuple[float, ...]
    model_temps: tuple[float, float]   # degC: the kit models' range, lowest and highest
    nominal_corner: str
    extreme_corners: tuple[str, ...]
    supplies: tuple[float, ...]     # V: the range the kit's lv devices take, the spec's vdd inside
    rows: dict[str, Row]
    mc_seed: int
    mc_samples: int
    mc_benches: tuple[str, ...]
    post_points: tuple[tuple[str, float], ...]   # sign-off's post-layout points (corner, temp)
    post_rows: tuple[str, ...]
    post_margin_aims: dict[str, tuple[str, float]]   # post row -> (db | deg | rel, margin to aim for)
    out_of_reach: dict[str, OutOfReach]
    release: dict | None            # the last release ({version, date}), None before the first
    hand_op_db: dict[str, float]    # lab 1: hand_op against sim, in dB (gains)
    hand_op_rel: dict[str, float]   # ... and relative (the rest)
    grading: Grading
    tiles: Tiles
    lab3: Lab3
    layout: Layout
    faults: Faults
    model: Model

    def bench_conditions(self) -> dict[str, float]:
        """What every bench's setup gives: the global conditions, each row's own and the lab 3
        suite's."""
        out = dict(self.conditions)
        for row in self.rows.values():
            out.update(row.at)
        out.update(self.lab3.conditions)
        return out

    def check_supply(self, vdd: float, option: str = "--vdd") -> None:
        lo, hi = min(self.supplies), max(self.supplies)
        if not lo <= vdd <= hi:
            raise SpecError(f"{option} {shown(vdd)}: a supply of {vdd:g} V is outside what the kit's lv devices "
                            f"take; give {lo:g} V to {hi:g} V (the spec's supplies)")

    def in_model_temps(self, temp: float) -> bool:
        return self.model_temps[0] <= temp <= self.model_temps[1]

    def check_temp(self, temp: float, option: str = "--temp") -> None:
        lo, hi = self.model_temps
        if not self.in_model_temps(temp):
            raise SpecError(f"{option} {shown(temp)}: {temp:g} degC is outside the kit models' temperature range; "
                            f"give {lo:g} to {hi:g} degC (SG13G2 Process Specification Rev. 1.2, 1.2 Process "
                            "Control)")

    def rows_of(self, bench: str) -> list[Row]:
        return [r for r in self.rows.values() if r.bench == bench]

    def corner(self, name: str, option: str = "") -> Corner:
        """The corner of that name; `option`, the command-line option it came from, heads a refusal."""
        if name not in self.corners:
            raise SpecError(f"{option + ' ' + name + ': ' if option else ''}unknown corner {name!r}; the spec has "
                            f"{', '.join(self.corners)}")
        return self.corners[name]


def _text(d: dict, key: str) -> str:
    return " ".join(str(d.get(key) or "").split())


def _row(name: str, d: dict) -> Row:
    need = ("bench", "limit", "unit", "sense", "kind")
    missing = [k for k in need if k not in d]
    if missing:
        raise SpecError(f"row {name}: missing {', '.join(missing)}")
    unknown = sorted(set(d) - {*need, "strict", "at", "note"})
    if unknown:
        raise SpecError(f"row {name}: unknown keys {unknown} (a limit is the specification's figure: no other field moves it)")
    if d["sense"] not in SENSES:
        raise SpecError(f"row {name}: sense {d['sense']!r} is not one of {SENSES}")
    if d["kind"] not in KINDS:
        raise SpecError(f"row {name}: kind {d['kind']!r} is not one of {KINDS}")
    if not isinstance(d.get("strict", False), bool):
        raise SpecError(f"row {name}: strict must be true or false, not {d['strict']!r}")
    at = tuple((str(k), float(v)) for k, v in (d.get("at") or {}).items())
    return Row(name, d["bench"], float(d["limit"]), d["unit"], d["sense"], d["kind"], d.get("strict", False),
               at, _text(d, "note"))


def _out_of_reach(name: str, d: dict, rows: dict[str, Row]) -> OutOfReach:
    """The analysis and at least three attempts, each with a number at a named point."""
    if name not in rows:
        raise SpecError(f"out_of_reach names unknown row {name!r}")
    analysis, attempts = _text(d, "analysis"), d.get("attempts") or []
    if not analysis:
        raise SpecError(f"out_of_reach {name}: the hand analysis that shows why is missing")
    if len(attempts) < OUT_OF_REACH_ATTEMPTS:
        raise SpecError(f"out_of_reach {name}: {len(attempts)} recorded attempts; at least "
                        f"{OUT_OF_REACH_ATTEMPTS} are needed (what was tried, its worst figure, where)")
    out = []
    for i, a in enumerate(attempts, 1):
        if not (isinstance(a, dict) and _text(a, "tried") and _text(a, "where") and _text(a, "why")
                and isinstance(a.get("worst"), (int, float)) and not isinstance(a.get("worst"), bool)):
            raise SpecError(f"out_of_reach {name}: attempt {i} needs tried, worst (a number), where and why "
                            "(why it fell short)")
        out.append(Attempt(_text(a, "tried"), float(a["worst"]), _text(a, "where"), _text(a, "why")))
    if len({a.tried for a in out}) < len(out):
        raise SpecError(f"out_of_reach {name}: two attempts record the same change; each is a technique of its own")
    return OutOfReach(name, analysis, tuple(out))


def _rubric(lab: str, d: dict) -> Rubric:
    return Rubric(lab, d["corner"], float(d["temp"]), {k: int(v) for k, v in d["rows"].items()},
                  {k: int(v) for k, v in d["bonus"].items()}, {k: int(v) for k, v in d["claims"].items()})


def _tolerance(name: str, d: dict) -> tuple[str, float]:
    if not isinstance(d, dict) or len(d) != 1 or next(iter(d)) not in CLAIM_KINDS:
        raise SpecError(f"{name}: one of {CLAIM_KINDS} with its bound, not {d!r}")
    kind, bound = next(iter(d.items()))
    return kind, float(bound)


def _model(d: dict) -> Model:
    lo, hi = (float(v) for v in d["fit_band_ugb"])
    if not 0 < lo < 1 <= hi:
        raise SpecError(f"model fit_band_ugb: [low, high] with 0 < low < 1 <= high, not {d['fit_band_ugb']!r}")
    tolerance = {str(n): _tolerance(f"model {n}", t) for n, t in d["tolerance"].items()}
    both = set(tolerance) & set(d["information"])
    if both:
        raise SpecError(f"model: {sorted(both)} are held and information at once")
    if int(d["slew_iterations"]) < 1 or not 0 < float(d["slew_rel"]) < 1:
        raise SpecError("model: slew_iterations is 1 or more and slew_rel between 0 and 1")
    return Model(tuple((str(c), float(t)) for c, t in d["points"]), tuple(str(b) for b in d["benches"]),
                 (lo, hi), int(d["slew_iterations"]), float(d["slew_rel"]), tolerance,
                 tuple(str(n) for n in d["information"]))


def _grading(d: dict) -> Grading:
    return Grading(int(d["max_bytes"]), int(d["max_devices"]), int(d["max_depth"]), int(d["tran_points"]),
                   int(d["run_file_bytes"]),
                   {lab: _rubric(lab, r) for lab, r in d["labs"].items()},
                   {n: _tolerance(f"claim_tolerance {n}", t) for n, t in d["claim_tolerance"].items()},
                   _range("ibias_range_a", d["ibias_range_a"]), float(d["follower_window_v"]))


def _range(name: str, d) -> tuple[float, float]:
    if not (isinstance(d, list) and len(d) == 2 and all(isinstance(v, (int, float)) for v in d)
            and 0 < d[0] < d[1]):
        raise SpecError(f"grading {name}: [low, high] with 0 < low < high, not {d!r}")
    return float(d[0]), float(d[1])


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


def _release(d) -> dict | None:
    if d is None:
        return None
    if not (isinstance(d, dict) and str(d.get("version") or "").strip()):
        raise SpecError(f"release must be null or {{version: ..., date: ...}}, not {d!r}")
    return {k: str(v) for k, v in d.items()}


RELEASE_LINE = re.compile(r"(?m)^release:.*$")


def write_release(version: str, date: str, path: Path = SPEC_PATH) -> None:
    """Record a release in the spec file: its one `release:` line, the rest of the file as it was."""
    text = Path(path).read_text()
    if len(RELEASE_LINE.findall(text)) != 1:
        raise SpecError(f"spec file {path}: no single `release:` line to record the release in")
    # JSON strings are YAML flow scalars: the version and date read back as the strings written
    entry = f"release: {{version: {json.dumps(str(version))}, date: {json.dumps(str(date))}}}"
    Path(path).write_text(RELEASE_LINE.sub(lambda _: entry, text))


def _check_names(spec: Spec, path: Path) -> None:
    """A row's or the suite's condition is a bench parameter like the global ones: one name, one value."""
    seen = set(spec.conditions)
    for owner, names in [*((f"row {r.name}", [k for k, _ in r.at]) for r in spec.rows.values()),
                         ("lab3", list(spec.lab3.conditions))]:
        clash = [k for k in names if k in seen]
        if clash:
            raise SpecError(f"spec file {path}: {owner} condition {clash} is already a condition")
        seen |= set(names)


def _pins(d: dict, ports: tuple[str, ...]) -> dict[str, Pin]:
    """Every port once (kept in the order of ports), each with a known direction and use."""
    if not isinstance(d, dict) or sorted(d) != sorted(ports):
        raise SpecError(f"pins: one entry per port of {list(ports)}, not {list(d or {})}")
    out = {}
    for name, p in ((n, d[n]) for n in ports):
        if not isinstance(p, dict) or set(p) != {"direction", "use", "what"}:
            raise SpecError(f"pin {name}: direction, use and what, not {p!r}")
        if p["direction"] not in PIN_DIRECTIONS or p["use"] not in PIN_USES:
            raise SpecError(f"pin {name}: direction one of {PIN_DIRECTIONS} and use one of {PIN_USES}, "
                            f"not {p['direction']!r} and {p['use']!r}")
        out[name] = Pin(name, str(p["direction"]), str(p["use"]), _text(p, "what"))
    return out


def _layout(d: dict) -> Layout:
    bounds = d["pex_c_density_f_per_um2"]
    if not (isinstance(bounds, list) and len(bounds) == 2 and all(isinstance(v, (int, float)) for v in bounds)
            and 0 < bounds[0] < bounds[1]):
        raise SpecError(f"layout pex_c_density_f_per_um2: [low, high] with 0 < low < high, not {bounds!r}")
    return Layout((float(bounds[0]), float(bounds[1])))


# the unit a margin in db or deg is counted in; rel is relative to the limit, any unit
MARGIN_UNITS = {"db": "dB", "deg": "deg"}


def _margin_aims(d: dict, rows: dict[str, Row], post_rows: tuple[str, ...]) -> dict[str, tuple[str, float]]:
    """Each aim one kind and a margin of 0 or more, for a post-layout row, in the row's own unit."""
    out = {}
    for name, aim in d.items():
        kind, value = next(iter(aim.items())) if isinstance(aim, dict) and len(aim) == 1 else (None, None)
        if name not in post_rows:
            raise SpecError(f"postlayout margin_aims: {name!r} is not a post-layout row")
        if kind not in (*MARGIN_UNITS, "rel") or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or value < 0 or MARGIN_UNITS.get(kind, rows[name].unit) != rows[name].unit:
            raise SpecError(f"postlayout margin_aims {name}: one of db, deg (in the row's unit) or rel with a "
                            f"margin of 0 or more, not {aim!r}")
        out[name] = (kind, float(value))
    return out


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _sweep(name: str, values, zero_ok: bool = False) -> tuple[float, ...]:
    if not (isinstance(values, list) and values and all(_number(v) and (v > 0 or zero_ok and v == 0)
                                                        for v in values)):
        raise SpecError(f"lab3 {name}: a non-empty list of {'' if zero_ok else 'positive '}numbers, not {values!r}")
    return tuple(float(v) for v in values)


def _thd_sweep(d: dict, rows: dict[str, Row]) -> ThdSweep:
    """Both sweeps pass through the thd row's own point, so the row's figure is one of theirs."""
    sweep = ThdSweep(_sweep("thd_sweep vpp", d["vpp"]), float(d["sweep_freq_hz"]),
                     _sweep("thd_sweep freq_hz", d["freq_hz"]), float(d["sweep_vpp"]))
    at = {k: v for r in rows.values() if r.bench == "thd" for k, v in r.at}
    for key, listed, values in (("thd_vpp", "vpp", sweep.vpp), ("thd_freq_hz", "freq_hz", sweep.freq_hz)):
        if at.get(key) not in values:
            raise SpecError(f"lab3 thd_sweep {listed} {list(values)} does not hold the thd row's {key} "
                            f"{at.get(key)}: the sweep passes through the row's own point")
    return sweep


# Figure names end in their unit, so a figure no row judges still prints with one
SUFFIX_UNITS = {"_db": "dB", "_hz": "Hz", "_deg": "deg", "_a": "A", "_v": "V", "_s": "s",
                "_v_per_s": "V/s", "_pct": "%", "_v_per_rthz": "V/rtHz", "_ohm": "ohm"}


def unit_of(name: str) -> str:
    """A figure's unit from its name's suffix (a cross-check's `_xchk` left off)."""
    name = name.removesuffix("_xchk")
    hits = [suffix for suffix in SUFFIX_UNITS if name.endswith(suffix)]
    return SUFFIX_UNITS[max(hits, key=len)] if hits else ""


def _information(name: str, d: dict, rows: dict[str, Row]) -> Information:
    if name in rows:
        raise SpecError(f"lab3 information {name}: a spec row; a row is judged by its limit, information never")
    if not unit_of(name):
        raise SpecError(f"lab3 information {name}: the name ends in no unit suffix udamp knows "
                        "(spec.SUFFIX_UNITS), so it would print without a unit")
    if not isinstance(d, dict) or set(d) != {"bench", "worse"} or not str(d["bench"]).strip():
        raise SpecError(f"lab3 information {name}: {{bench, worse}} and nothing else (information has no "
                        f"limit), not {d!r}")
    if d["worse"] not in SENSES:
        raise SpecError(f"lab3 information {name}: worse {d['worse']!r} is not one of {SENSES} (the direction "
                        "in which the figure is worse)")
    return Information(str(d["bench"]), d["worse"])


def _xchk_tol(d: dict) -> dict[str, float]:
    bad = {k: v for k, v in d.items() if not (_number(v) and v >= 0)}
    if bad:
        raise SpecError(f"lab3 xchk_tol: a bound is a number of 0 or more, not {bad}")
    return {str(k): float(v) for k, v in d.items()}


def _lab3(d: dict, rows: dict[str, Row]) -> Lab3:
    lo, hi = (float(v) for v in d["overshoot_pm_range_deg"])
    return Lab3({k: float(v) for k, v in d["conditions"].items()}, _sweep("rz_scales", d["rz_scales"], zero_ok=True),
                float(d["rz_temp"]), float(d["overshoot_pm_tol_deg"]), (lo, hi), float(d["pelgrom_tol"]),
                _thd_sweep(d["thd_sweep"], rows), _sweep("ibias_scales", d["ibias_scales"]),
                {n: _information(n, i, rows) for n, i in d["information"].items()}, _xchk_tol(d["xchk_tol"]))


def _fault_catch(name: str, d: dict, rows: dict[str, Row]) -> FaultCatch:
    unknown = set(d) - {"check", "names", "by"}
    if unknown:
        raise SpecError(f"fault {name}: unknown keys {sorted(unknown)}")
    catch = FaultCatch(str(d["check"]), tuple(str(n) for n in d.get("names", ())), float(d.get("by", 0.0)))
    if catch.check not in FAULT_CHECKS:
        raise SpecError(f"fault {name}: check {catch.check!r} is none of {', '.join(FAULT_CHECKS)}")
    needs_names = catch.check in ("row", "fall", "drc", "geometry", "model")
    if needs_names != bool(catch.names):
        raise SpecError(f"fault {name}: a {catch.check} check {'names' if needs_names else 'takes no'} names")
    if catch.check in ("row", "fall") and not set(catch.names) <= set(rows):
        raise SpecError(f"fault {name}: {sorted(set(catch.names) - set(rows))} are no rows of the spec")
    if (catch.check == "fall") != (0 < catch.by < 1):
        raise SpecError(f"fault {name}: `by` is a fall between 0 and 1, for a fall check only")
    return catch


def _faults(d: dict, rows: dict[str, Row], model: Model) -> Faults:
    faults = Faults(float(d["temp"]), {n: _fault_catch(n, c, rows) for n, c in d["catch"].items()})
    for name, catch in faults.catch.items():
        if catch.check == "model" and not set(catch.names) <= set(model.tolerance):
            raise SpecError(f"fault {name}: {sorted(set(catch.names) - set(model.tolerance))} are no figures the "
                            "model's check holds (model.tolerance)")
    return faults


def _model_temps(pair: list) -> tuple[float, float]:
    lo, hi = (float(t) for t in pair)
    if not lo < hi:
        raise SpecError(f"model_temps {pair}: give the lowest temperature, then the highest")
    return lo, hi


def spec_temps(spec: Spec) -> list[float]:
    """Every temperature the spec runs anything at."""
    return [*spec.temps, *(t for _, t in (*spec.post_points, *spec.model.points)), spec.faults.temp,
            spec.lab3.rz_temp, *(r.temp for r in spec.grading.labs.values())]


def _check_corners(spec: Spec, path: Path) -> None:
    """The nominal and extreme corners are corners of the spec; the spec's vdd is a supply; every
    temperature the spec runs at lies in the kit models' range."""
    for name in (spec.nominal_corner, *spec.extreme_corners):
        spec.corner(name)
    for temp in spec_temps(spec):
        if not spec.in_model_temps(temp):
            raise SpecError(f"spec file {path}: temperature {temp:g} degC is outside model_temps")
    if spec.conditions["vdd"] not in spec.supplies:
        raise SpecError(f"spec file {path}: conditions.vdd {spec.conditions['vdd']:g} V is not in supplies")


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
        reach = {n: _out_of_reach(n, r, rows) for n, r in (d.get("out_of_reach") or {}).items()}
        spec = Spec(
            cell=d["cell"],
            ports=tuple(d["ports"]),
            pins=_pins(d["pins"], tuple(d["ports"])),
            conditions={k: float(v) for k, v in d["conditions"].items()},
            corners={n: Corner(n, c["mos"], c["res"], c["cap"]) for n, c in d["corners"].items()},
            temps=tuple(float(t) for t in d["temps"]),
            model_temps=_model_temps(d["model_temps"]),
            nominal_corner=str(d["nominal_corner"]),
            extreme_corners=tuple(str(c) for c in d["extreme_corners"]),
            supplies=tuple(float(v) for v in d["supplies"]),
            rows=rows,
            mc_seed=int(d["monte_carlo"]["seed"]),
            mc_samples=int(d["monte_carlo"]["samples"]),
            mc_benches=tuple(d["monte_carlo"]["benches"]),
            post_points=tuple((str(c), float(t)) for c, t in post["points"]),
            post_rows=tuple(post["rows"]),
            post_margin_aims=_margin_aims(post.get("margin_aims") or {}, rows, tuple(post["rows"])),
            out_of_reach=reach,
            release=_release(d.get("release")),
            hand_op_db={k: float(v) for k, v in d["hand_op_tolerance"]["db"].items()},
            hand_op_rel={k: float(v) for k, v in d["hand_op_tolerance"]["rel"].items()},
            grading=_grading(d["grading"]),
            tiles=Tiles(**{k: float(v) for k, v in d["tiles"].items()}),
            lab3=_lab3(d["lab3"], rows),
            layout=_layout(d["layout"]),
            faults=_faults(d["faults"], rows, _model(d["model"])),
            model=_model(d["model"]),
        )
    except (KeyError, TypeError) as e:
        raise SpecError(f"spec file {path}: missing or malformed entry {e}") from e
    bad = [n for n in spec.post_rows if n not in rows]
    if bad:
        raise SpecError(f"spec file {path}: postlayout names unknown rows {bad}")
    for corner, _ in (*spec.post_points, *spec.model.points):
        spec.corner(corner)
    _check_names(spec, path)
    _check_corners(spec, path)
    _check_grading(spec, path)
    return spec
