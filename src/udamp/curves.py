"""The curves behind the lab 3 suite's plots (`udamp sim lab3 --curves F`), for the datasheet to
draw from without the run folders: the open loop's sweep, the unity-gain step and the input noise
density at the nominal and the asked extreme corners and the lab's temperature, and the open-loop
Monte Carlo samples at each Monte Carlo point. Only what a run measured: a point whose run failed
(an error, or figures the validity rules dropped) is left out, and its absence is what the sheet
reports as not measured. Numbers keep 6 significant digits; a transient keeps at most
MAX_TRANSIENT_POINTS samples, an AC sweep every point."""
from __future__ import annotations

import json
import math
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from .spec import Spec

if TYPE_CHECKING:   # the reader (udamp sheet) loads none of the suite
    from .sim import Result
    from .suite import Request

FORMAT = "udamp-curves-1"
DIGITS = 6
# a step run holds some thousands of samples; 1500 keep its ringing smooth on a plot a few hundred
# pixels wide
MAX_TRANSIENT_POINTS = 1500
# each kind of entry: its bench and the arrays it holds (every array of an entry one length)
ARRAYS = {"bode": ("f_hz", "mag_db", "phase_deg"), "steps": ("t_s", "out_v", "in_v"), "noise": ("f_hz", "v_per_rthz")}
BENCHES = {"bode": "ol", "steps": "step", "noise": "noise", "mc": "ol_mc"}
RUN_KEYS = ("corners", "temps", "mc_samples", "mc_seed", "nominal_corner", "lab_temp", "vdd_v")


class CurvesError(ValueError):
    """A curves file cannot be read as one, or a run that gave figures wrote no readable waveform."""


def collect(spec: Spec, req: Request, results: list[Result]) -> dict:
    """The curves of a suite's run: bode, steps and noise at each Monte Carlo corner and the lab's
    temperature, mc at each Monte Carlo point; every point at the spec's supply."""
    from . import noise, plots, stepresp, suite
    temp = suite.lab_temp(spec, req)
    corners = suite.mc_corners(spec, req)
    run = {"corners": list(req.corners), "temps": list(req.temps), "mc_samples": req.mc_samples,
           "mc_seed": req.mc_seed, "nominal_corner": spec.nominal_corner, "lab_temp": temp,
           "vdd_v": spec.conditions["vdd"]}
    readers = {"bode": plots.bode_curve, "steps": stepresp.step_curve, "noise": noise.density_curve}
    out: dict = {"format": FORMAT, "run": run}
    for kind, read in readers.items():
        out[kind] = [_entry(kind, r, read) for r in _measured(results, BENCHES[kind], corners, [temp])]
    out["mc"] = [{"corner": r.point.corner, "temp": r.point.temp,
                  "samples": {name: _rounded(v) for name, v in r.samples.items()}}
                 for r in _measured(results, BENCHES["mc"], corners, list(req.temps)) if r.samples]
    return out


def _measured(results: list[Result], bench: str, corners: list[str], temps: list[float]) -> list[Result]:
    """The bench's runs at the spec's supply on the circuit as drawn that measured: no error, no
    figure dropped by a validity rule (a follower that does not follow draws no curve)."""
    from .suite import result_at
    runs = (result_at(results, bench, c, t, None) for c in corners for t in temps)
    return [r for r in runs if r is not None and not r.error and not r.notes]


def _entry(kind: str, result: Result, read) -> dict:
    from .hand.measured import MeasureError   # its sympy loads only when curves are collected
    try:
        curve = read(result)
    except (OSError, ValueError, MeasureError) as e:   # the run gave figures: its waveform must be there
        raise CurvesError(f"{result.point.tag}: the run measured but its waveform cannot be read: {e}") from e
    arrays = [np.asarray(curve[k], dtype=float) for k in ARRAYS[kind]]
    if kind == "steps":
        arrays = [a[_every(len(a))] for a in arrays]
    return {"corner": result.point.corner, "temp": result.point.temp,
            **{k: _rounded(a) for k, a in zip(ARRAYS[kind], arrays)}}


def _every(n: int) -> np.ndarray:
    """Indices of at most MAX_TRANSIENT_POINTS samples spread evenly over n, the first and the last
    (the final value the settling is read against) kept. The simulator's steps are short where the
    waveform moves, so even indices keep the edge and the ringing dense."""
    return np.unique(np.linspace(0, n - 1, min(n, MAX_TRANSIENT_POINTS)).round().astype(int))


def _rounded(values) -> list[float | None]:
    """DIGITS significant digits; a value ngspice could not form (NaN) as null."""
    return [float(f"{v:.{DIGITS}g}") if math.isfinite(v) else None for v in map(float, values)]


def write(curves: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    # one entry a line: small, and a change to one point reads as one line in a diff
    lines = [f"{json.dumps(k)}: {json.dumps(v, separators=(',', ':'), allow_nan=False)}" for k, v in curves.items()
             if k not in ARRAYS and k != "mc"]
    for kind in (*ARRAYS, "mc"):
        entries = ",\n ".join(json.dumps(e, separators=(",", ":"), allow_nan=False) for e in curves[kind])
        lines.append(f"{json.dumps(kind)}: [\n {entries}]" if entries else f"{json.dumps(kind)}: []")
    path.write_text("{" + ",\n".join(lines) + "}\n")
    return path


def read(path: Path) -> dict:
    """A curves file, checked: JSON, an object of format FORMAT, the run's keys and every entry's
    point and arrays of one length."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as e:
        raise CurvesError(f"{path}: no such file") from e
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CurvesError(f"{path}: not a curves file: not JSON ({e})") from e
    if not isinstance(data, dict) or "format" not in data:
        raise CurvesError(f"{path}: not a curves file: no \"format\" (udamp sim lab3 --curves writes {FORMAT})")
    if data["format"] != FORMAT:
        raise CurvesError(f"{path}: format {data['format']!r}; udamp reads {FORMAT!r}")
    _check(data, path)
    return data


def _check(data: dict, path: Path) -> None:
    run = data.get("run")
    if not isinstance(run, dict) or (missing := [k for k in RUN_KEYS if k not in run]):
        raise CurvesError(f"{path}: \"run\" lacks {', '.join(missing) if isinstance(run, dict) else 'everything'}")
    for kind in (*ARRAYS, "mc"):
        entries = data.get(kind)
        if not isinstance(entries, list):
            raise CurvesError(f"{path}: no list of {kind!r} entries")
        for i, e in enumerate(entries):
            where = f"{path}: {kind}[{i}]"
            if not isinstance(e, dict) or not isinstance(e.get("corner"), str) or not _number(e.get("temp")):
                raise CurvesError(f"{where}: no corner and temp")
            samples = e.get("samples")
            arrays = [e.get(k) for k in ARRAYS[kind]] if kind in ARRAYS else \
                list(samples.values()) if isinstance(samples, dict) else []
            if not arrays or not all(isinstance(a, list) and a and all(map(_number_or_null, a)) for a in arrays):
                raise CurvesError(f"{where}: its arrays are missing, empty or hold other than numbers")
            if kind in ARRAYS and (len({len(a) for a in arrays}) != 1 or None in sum(arrays, [])):
                raise CurvesError(f"{where}: arrays of different lengths or with a null")


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _number_or_null(v) -> bool:
    return v is None or _number(v)
