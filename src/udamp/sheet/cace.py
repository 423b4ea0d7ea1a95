"""The datasheet's CACE-format export (`udamp_ota.yaml` beside the page): the cell's pins, its
default conditions and one parameter per spec row with the row's limit, in CACE's datasheet
format 5.2, and under `measured` (a key of the project's own, which CACE's loader leaves alone)
the figures sheet.figures takes from the run's records. The file documents the cell; CACE would
not run it as it stands (each template is the project's own bench, which reads its conditions from
the setup udamp writes, not from CACE{...} placeholders). held_against_spec reads an export back
against the spec."""
from __future__ import annotations

import math
from pathlib import Path
from typing import Callable

import yaml

from .. import report
from ..report import Record
from ..spec import Row, Spec, unit_of
from . import figures as fig
from .markdown import TITLE

CACE_FORMAT = 5.2
PDK = "ihp-sg13g2"
# CACE resolves every path from root, and root from the folder the datasheet is in (docs/datasheet)
PATHS = {"root": "../..", "documentation": "docs/datasheet", "schematic": "cells", "netlist": "cells",
         "templates": "benches"}
# CACE's pin types are digital, signal, power and ground: the spec's analog pins are CACE's
# signals, its logic-level signal (en) is CACE's digital
PIN_TYPES = {"analog": "signal", "signal": "digital", "power": "power", "ground": "ground"}
# CACE scales a limit in % by 0.01 before it compares it with the bench's figure as written, which
# is in percent: `percent` it reads as the number it is (tests/test_sheet_cace.py holds every unit)
CACE_UNITS = {"%": "percent"}
# the global conditions: unit and what each is (the spec's values are in SI units)
CONDITIONS = {"vdd": ("V", "supply"), "vcm": ("V", "input common mode"), "ibias": ("A", "into the ibias pin"),
              "cl": ("F", "load capacitance")}
TEMPERATURE_UNIT = "°C"
# a row's sense as CACE's spec entry: CACE has only above and below, each passing at the limit itself
ENTRIES = {"min": "minimum", "max": "maximum"}
RELATIVE = "relative to the limit"


def description(spec: Spec) -> str:
    return (f"A {TITLE} on IHP SG13G2 at {report.eng(spec.conditions['vdd'], 'V')}, from measured figures only "
            "(udamp sheet). The limits, conditions and corner pairs are the specification's (spec/udamp_ota.yaml). "
            "Each parameter's `measured` holds what the run measured: the typical figure (the nominal corner at the "
            "lab's temperature, before layout), the worst over every point measured (the lowest of a minimum row, "
            "the highest of a maximum row) and where, the measurements counted and those failing, the margin (how "
            "far inside the limit the worst sits, in margin_unit) and the status; figures in SI units to four "
            "significant digits. CACE would not run this file as it stands: each template is the project's own "
            "ngspice bench (benches/), which reads its conditions from the setup udamp writes, not from CACE "
            "placeholders, and writes its figures as udamp reads them.")


def cace_unit(unit: str) -> str:
    return CACE_UNITS.get(unit, unit)


def four_digits(value: float | None) -> float | None:
    """A figure as the page prints it: four significant digits (report.eng's %.4g); none or NaN: null."""
    if value is None or math.isnan(value):
        return None
    return float(f"{value:.4g}")


def export(spec: Spec, records: list[Record], path: Path) -> dict:
    """Write the export to path; the same records give the same file."""
    sheet = {"name": spec.cell, "description": description(spec), "PDK": PDK, "cace_format": CACE_FORMAT,
             # the project names no designer, company or licence, and a date would change the file every run
             "authorship": {}, "paths": dict(PATHS), "pins": pins(spec), "default_conditions": default_conditions(spec),
             "parameters": {m.row.name: parameter(spec, m) for m in fig.main_rows(spec, records)}}
    head = (f"# {spec.cell}: the datasheet in CACE's format {CACE_FORMAT}, made by `udamp sheet` from "
            "spec/udamp_ota.yaml and a run's records\n")
    # flow style for lists and maps of plain values, as CACE's own datasheets write them; ASCII only
    # (the degree sign escaped), as CACE's loader reads the file in the locale's encoding
    text = yaml.safe_dump(sheet, sort_keys=False, width=110, default_flow_style=None)
    path.write_text(head + text, encoding="ascii")
    return sheet


def pins(spec: Spec) -> dict:
    out = {}
    for name in spec.ports:
        p = spec.pins[name]
        out[name] = {"display": name, "description": p.what, "type": PIN_TYPES[p.use], "direction": p.direction,
                     **pin_range(spec, p.use)}
    return out


def pin_range(spec: Spec, use: str) -> dict:
    """The supply's range the kit's lv devices take, ground at 0 V; the spec gives no other pin's."""
    if use == "power":
        return {"Vmin": min(spec.supplies), "Vmax": max(spec.supplies)}
    if use == "ground":
        return {"Vmin": 0.0, "Vmax": 0.0}
    return {}


def default_conditions(spec: Spec) -> dict:
    out = {name: {"display": name, "description": CONDITIONS[name][1], "unit": CONDITIONS[name][0],
                  "typical": value} for name, value in spec.conditions.items()}
    pairs = "; ".join(f"{n} = {c.mos}, {c.res}, {c.cap}" for n, c in spec.corners.items())
    out["corner"] = {"display": "corner", "typical": spec.nominal_corner,
                     "description": f"the spec's corners, each a MOS, RES and CAP section: {pairs}"}
    out["temperature"] = {"display": "temperature", "description": "the lab's temperature", "unit": TEMPERATURE_UNIT,
                          "typical": spec.lab3.rz_temp}
    return out


def parameter(spec: Spec, m: fig.MainRow) -> dict:
    r = m.row
    return {"display": r.name, "description": row_description(r), "unit": cace_unit(r.unit),
            "spec": {r.name: {ENTRIES[r.sense]: {"value": r.limit, "fail": r.kind == "binding"}}},
            "tool": {"ngspice": {"template": f"{r.bench}.cir", "format": "ascii", "suffix": ".data",
                                 "variables": [r.name]}},
            "conditions": row_conditions(spec, r), "measured": measured(m)}


def row_description(r: Row) -> str:
    text = (f"{r.name} {report.limit_text(r.op, r.limit, r.unit)}, {r.kind} "
            f"({'gates udamp sim' if r.kind == 'binding' else 'measured and held in the unmet list'}), "
            f"its own bench benches/{r.bench}.cir")
    if r.strict:
        # CACE's limits are above and below, both passing at the limit: the export cannot say `<`
        text += (f"; strict: a figure of exactly {report.eng(r.limit, r.unit)} fails the spec's row, which "
                 f"CACE's {ENTRIES[r.sense]} would pass")
    return text


def row_conditions(spec: Spec, r: Row) -> dict:
    out = {"corner": {"enumerate": list(spec.corners)}, "temperature": {"enumerate": list(spec.temps)}}
    for name, value in r.at:
        unit = cace_unit(unit_of(name))
        out[name] = {"display": name, **({"unit": unit} if unit else {}), "typical": value}
    return out


def measured(m: fig.MainRow) -> dict:
    return {"typical": four_digits(m.typical.value) if m.typical else None,
            "worst": four_digits(m.worst.value) if m.worst else None,
            "where": fig.where(m.worst) if m.worst else None,
            "measurements": m.points, "failing": m.failing, "margin": four_digits(m.margin),
            "margin_unit": cace_unit(m.row.unit) if m.row.unit in fig.ABSOLUTE_MARGIN_UNITS else RELATIVE,
            "status": m.verdict.lower()}   # pass, fail, not measured or incomplete (k of N points)


# --- an export read back -------------------------------------------------------------------------

def held_file(path: Path, spec: Spec, read: Callable[[str], dict | None]) -> list[str]:
    """The file read by `read` (CACE's own loader in the tests), then held against the spec: a
    file the loader refuses, or one it cannot read at all, is a problem, never a pass."""
    try:
        sheet = read(str(path))
    except Exception as e:   # the loader is CACE's: whatever it raises, the file did not read
        return [f"{path}: the loader failed: {type(e).__name__}: {e}"]
    if not sheet:
        # CACE's loader says why on its log and gives None ({} for a missing file)
        return [f"{path}: the loader refused it ({sheet!r})"]
    return held_against_spec(sheet, spec)


def held_against_spec(datasheet: dict, spec: Spec) -> list[str]:
    """What in a CACE datasheet is not the spec's: its name, every pin, the default conditions and
    every row's parameter (limit, sense, fail flag, unit, bench, conditions)."""
    if not isinstance(datasheet, dict) or not datasheet:
        return [f"not a datasheet: {type(datasheet).__name__} {str(datasheet)[:80]!r}"]
    out = [] if datasheet.get("name") == spec.cell else [f"name {datasheet.get('name')!r}, not {spec.cell!r}"]
    out += _held_pins(_map(datasheet.get("pins")), spec)
    out += _held_conditions(_map(datasheet.get("default_conditions")), spec)
    params = _map(datasheet.get("parameters"))
    out += [f"{name}: no parameter for the spec's row" for name in spec.rows if name not in params]
    out += [f"{name}: a parameter the spec has no row for" for name in params if name not in spec.rows]
    for name in [n for n in spec.rows if n in params]:
        out += [f"{name}: {p}" for p in _held_row(_map(params[name]), spec.rows[name], spec)]
    return out


def _map(value) -> dict:
    """A mapping of the file as written, or an empty one where the file has anything else."""
    return value if isinstance(value, dict) else {}


def _held_pins(pins_: dict, spec: Spec) -> list[str]:
    if list(pins_) != list(spec.ports):
        return [f"pins {list(pins_)}, not the spec's ports {list(spec.ports)}"]
    out = []
    for name, p in pins_.items():
        want = spec.pins[name]
        got = {k: _map(p).get(k) for k in ("description", "type", "direction", "Vmin", "Vmax")}
        expect = {"description": want.what, "type": PIN_TYPES[want.use], "direction": want.direction,
                  "Vmin": None, "Vmax": None, **pin_range(spec, want.use)}
        out += [f"pin {name}: {k} {got[k]!r}, not {expect[k]!r}" for k in expect if got[k] != expect[k]]
    return out


def _held_conditions(conds: dict, spec: Spec) -> list[str]:
    expect = {**{n: (CONDITIONS[n][0], v) for n, v in spec.conditions.items()},
              "corner": (None, spec.nominal_corner), "temperature": (TEMPERATURE_UNIT, spec.lab3.rz_temp)}
    out = []
    for name, (unit, typical) in expect.items():
        c = _map(conds.get(name))
        if (c.get("unit"), c.get("typical")) != (unit, typical):
            out.append(f"default condition {name}: typical {c.get('typical')!r} unit {c.get('unit')!r}, not "
                       f"{typical!r} {unit!r}")
    return out


def _held_row(p: dict, r: Row, spec: Spec) -> list[str]:
    out = [] if p.get("unit") == cace_unit(r.unit) else [f"unit {p.get('unit')!r}, not {cace_unit(r.unit)!r}"]
    tool = _map(_map(p.get("tool")).get("ngspice"))
    if (tool.get("template"), tool.get("variables")) != (f"{r.bench}.cir", [r.name]):
        out.append(f"template {tool.get('template')!r} with {tool.get('variables')!r}, not {r.bench}.cir with "
                   f"[{r.name!r}]")
    return out + _held_limit(_map(_map(p.get("spec")).get(r.name)), r) + _held_row_conditions(p, r, spec)


def _held_limit(entries: dict, r: Row) -> list[str]:
    """One entry, the row's sense: a minimum for >= (or >), a maximum for <= (or <)."""
    want = ENTRIES[r.sense]
    written = [e for e in ("minimum", "typical", "maximum") if e in entries]
    if written != [want]:
        return [f"limits {written}, where the spec's row ({r.op}) is a {want} only"]
    entry, out = _map(entries[want]), []
    if entry.get("value") != r.limit:
        out.append(f"{want} {entry.get('value')!r}, not the spec's limit {r.limit!r}")
    if entry.get("fail") is not (r.kind == "binding"):
        out.append(f"fail {entry.get('fail')!r} on a {r.kind} row")
    return out


def _held_row_conditions(p: dict, r: Row, spec: Spec) -> list[str]:
    conds = _map(p.get("conditions"))
    swept = {"corner": list(spec.corners), "temperature": list(spec.temps)}
    out = [f"condition {n}: {_map(conds.get(n)).get('enumerate')!r}, not {v!r}" for n, v in swept.items()
           if _map(conds.get(n)).get("enumerate") != v]
    return out + [f"condition {n}: {_map(conds.get(n)).get('typical')!r}, not {v!r}" for n, v in r.at
                  if _map(conds.get(n)).get("typical") != v]
