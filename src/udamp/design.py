"""A lab design: the manual's Table 5 parameters (TSEK37, section 8) in a small YAML file, checked
against the kit's own minima, and the kit figures (rppd, cap_cmim) that size its Rz and Cc. The same
file is what a student hands in as the parameters of lab 2; lab1_netlist writes it as a udamp_ota
netlist."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from . import kit, sim, spec as specmod
from .layout_checks import SCALE, InputError, spice_number
from .report import eng
from .spec import REPO

# key (any letter case in the file) -> (the manual's name, the unit word a value may carry)
PARAMS = {
    "win": ("Win", "m"), "wout": ("Wout", "m"), "wbias": ("Wbias", "m"), "wmirror": ("Wmirror", "m"),
    "xin": ("Xin", ""), "xout": ("Xout", ""), "l": ("L", "m"), "rz": ("Rz", "ohm"),
    "cc": ("Cc", "F"), "cl": ("CL", "F"), "ibias": ("Ibias", "A"),
}
OPTIONAL = ("wmirror",)  # the manual's eq. 25 gives it when the file does not
TEXT_KEYS = ("name",)
# SPICE scale suffixes (the LVS writer's own table), tried before the unit word; a bare number too
SUFFIXES = (*SCALE, ("", 1.0))
_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)")
# The kit's lv PMOS (PSP) simulates far too weak as one wide finger (README): split at 4 um.
MAX_FINGER_W = 4e-6
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# the lone-device benches run where the kit's figures are read: the spec's typical corner, 27 C
LONE_CORNER, LONE_TEMP = "typ", 27.0
LONE_RPPD, LONE_CMIM = "lone_rppd", "lone_cmim"
LONE_BENCHES = (LONE_RPPD, LONE_CMIM)
LONE_RUNS = REPO / "runs" / "lone"
LAB1_START = REPO / "designs" / "lab1_start.yaml"


class DesignError(ValueError):
    """A design file (or an override of it) is missing, malformed, or asks for what the kit cannot
    build."""


@dataclass(frozen=True)
class Design:
    """Table 5 in SI units (m, ohm, F, A; xin and xout are width ratios)."""
    win: float
    wout: float
    wbias: float
    wmirror: float
    xin: float
    xout: float
    l: float
    rz: float  # 0: no resistor, Cc straight from x to out
    cc: float
    cl: float
    ibias: float
    name: str = ""
    wmirror_eq25: bool = True  # wmirror came from eq. 25, Wout*Xin/(2*Xout)
    source: str = "(no file)"
    # key -> how a refusal names the value: as written in the file, on its line, or as typed on
    # the command line ("--L 1m (command line)"), never a float udamp made of it
    names: dict[str, str] = field(default_factory=dict, compare=False, repr=False)

    def named(self, key: str, value: str) -> str:
        """The parameter as a refusal names it; value (e.g. '0.5 um') where nothing was written."""
        return _named(self.names, self.source, key, value)

    def replace(self, typed: dict[str, str] | None = None, **changes: float | str) -> Design:
        """The same design with some parameters changed, checked again; values as in the file ('20u'
        or 2e-5). typed: key -> the option and its text as typed ('--L 1m'), for the command line's
        --ibias, --L, --cc, --rz. Wmirror follows eq. 25 unless it is given."""
        values = {k: getattr(self, k) for k in PARAMS}
        changed, names = {}, dict(self.names)
        for key, raw in changes.items():
            k = key.lower()
            if k not in PARAMS:
                raise DesignError(f"{self.source}: override {key}: unknown parameter; known: {_known()}")
            where = f"{typed[k]} (command line)" if typed and k in typed else None
            names[k] = where or f"{self.source} (override): {PARAMS[k][0]}: {_short(str(raw))}"
            changed[k] = parse_param(where or f"{self.source} (override)", k, raw, name=not where)
        values.update(changed)
        eq25 = self.wmirror_eq25 and "wmirror" not in changed
        return _build(values, self.name, self.source, eq25, names)


@dataclass(frozen=True)
class KitFigures:
    """What the writer needs from the kit, read from the kit's own files (SI units)."""
    grid: float  # layout grid
    min_w: dict[str, float]  # per MOS model, of one finger
    min_l: dict[str, float]
    rppd_min_w: float
    rppd_min_l: float
    rppd_rsh: float  # ohm/sq, typical corner
    rppd_dw: float  # electrical width minus drawn width
    rppd_head: float  # ohm*m: each of the two heads is rppd_head / w
    cmim_min_side: float
    cmim_ca: float  # F/m^2, typical corner
    cmim_cp: float  # F/m of perimeter
    sources: dict[str, str]  # figure -> file:line


def load(path: str | Path) -> Design:
    """Read and check a design file; every error names the file, the key and its line."""
    path = Path(path)
    src = str(path)
    if not path.is_file():
        raise DesignError(f"{src}: design file not found")
    try:
        text = path.read_text()
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise DesignError(f"{src}: not YAML: {e}") from e
    if not isinstance(data, dict):
        raise DesignError(f"{src}: not a mapping of the manual's parameter names to values "
                          f"(got {type(data).__name__}); known keys: {_known()}")
    lines = _lines(text)
    raw = _keys(src, data, lines)
    missing = [PARAMS[k][0] for k in PARAMS if k not in raw and k not in OPTIONAL]
    if missing:
        raise DesignError(f"{src}: missing key {', '.join(missing)}")
    at = {k: f"{src}: line {lines[k][0]}" if k in lines else src for k in raw}
    values = {k: parse_param(at[k], k, v) for k, v in raw.items() if k in PARAMS}
    names = {k: f"{at[k]}: {PARAMS[k][0]}: {_short(lines[k][1])}" for k in values if k in lines}
    return _build(values, str(raw.get("name", path.stem)), src, "wmirror" not in values, names)


def _lines(text: str) -> dict[str, tuple[int, str]]:
    """key (lower case) -> (its line, its value as written) for each plain key: value line."""
    root = yaml.compose(text)
    if not isinstance(root, yaml.MappingNode):
        return {}
    return {str(k.value).lower(): (k.start_mark.line + 1, v.value) for k, v in root.value
            if isinstance(k, yaml.ScalarNode) and isinstance(v, yaml.ScalarNode)}


def _short(text: str) -> str:
    return text if len(text) <= 40 else text[:37] + "..."


def _known() -> str:
    return ", ".join([n for n, _ in PARAMS.values()] + list(TEXT_KEYS))


def _keys(src: str, data: dict, lines: dict[str, tuple[int, str]]) -> dict:
    """Keys folded to lower case; an unknown key or the same key twice is an error."""
    out = {}
    for key, value in data.items():
        k = str(key).lower()
        at = f"{src}: line {lines[k][0]}" if k in lines else src
        if k not in PARAMS and k not in TEXT_KEYS:
            raise DesignError(f"{at}: unknown key {key!r}; known keys: {_known()}")
        if k in out:
            raise DesignError(f"{src}: key {key!r} given twice (keys ignore letter case)")
        out[k] = value
    return out


def parse_param(src: str, key: str, raw, name: bool = True) -> float:
    """A number in SI units, or a string with a SPICE suffix and an optional unit word. src names
    where raw was given; name=False where src names the parameter itself ('--L 1m (command line)')."""
    label, unit = PARAMS[key]
    value = None
    if isinstance(raw, (int, float)) and not isinstance(raw, bool):
        try:
            value = float(raw)
        except OverflowError:   # an int of hundreds of digits: no float holds it
            value = None
    elif isinstance(raw, str) and (m := _VALUE.fullmatch(raw.strip())):
        scale = _scale(m.group(2), unit)
        value = None if scale is None else float(m.group(1)) * scale
    if value is None or not math.isfinite(value):
        words = f" (a number, a SPICE suffix, an optional unit word {unit!r})" if unit else ""
        shown = _short(repr(raw))
        raise DesignError(f"{src}: {label}: {shown} is not a number{words}" if name else
                          f"{src}: not a finite number")
    return value


def _scale(tail: str, unit: str) -> float | None:
    tail = tail.lower().replace("µ", "u").replace("ω", "ohm")
    for suffix, scale in SUFFIXES:
        if tail in (suffix, suffix + unit.lower()):
            return scale
    return None


def _build(values: dict[str, float], name: str, src: str, eq25: bool, names: dict[str, str]) -> Design:
    """The design, checked: widths, ratios and CL positive and Ibias inside the lab's range here
    (before eq. 25 divides by Xout), L, Rz and Cc against the kit's devices in _check_kit."""
    for k, v in values.items():
        if k == "ibias":
            _check_ibias(_named(names, src, k, f"{v:g} A"), v)
        elif k not in ("l", "rz", "cc") and v <= 0:
            raise DesignError(f"{_named(names, src, k, f'{v:g}')} is not positive")
    if eq25:
        values = {**values, "wmirror": values["wout"] * values["xin"] / (2 * values["xout"])}
    design = Design(**values, name=name, wmirror_eq25=eq25, source=src, names=names)
    _check_kit(design)
    return design


def _named(names: dict[str, str], src: str, key: str, value: str) -> str:
    return names.get(key) or f"{src}: {PARAMS[key][0]}: {value}"


def ibias_outside(ibias: float, bounds: tuple[float, float]) -> str | None:
    """Why an Ibias is outside the spec's range (ends included; the spec file says why the ends are
    there) and what it takes, or None inside it. A design's and a hand-in's Ibias are held alike."""
    low, high = bounds
    if ibias <= 0:
        why = "a bias current is positive (a current sunk into the ibias pin)"
    elif ibias < low:
        why = "below the lab's range: the mirrors would copy the kit's leakage, not Ibias"
    elif ibias > high:
        why = "above the lab's range: Ibias alone would be over the supply current limit (a unit slip?)"
    else:
        return None
    return f"{why}; give {eng(low, 'A')} to {eng(high, 'A')} (the spec's grading ibias_range_a)"


def _check_ibias(subject: str, ibias: float) -> None:
    why = ibias_outside(ibias, specmod.load().grading.ibias_range_a)
    if why:
        raise DesignError(f"{subject}: {why}")


def mos_sizes(d: Design) -> list[tuple[str, str, float, str]]:
    """Core MOS devices (manual numbering): instance, model, W, its Table 5 name. One L for all, as
    in the manual's lab 1; the nodes are the cell's own (netlist())."""
    mirror = "Wmirror (eq. 25)" if d.wmirror_eq25 else "Wmirror"
    return [
        ("XM6", NMOS, d.wbias, "Wbias"),
        ("XM5", NMOS, d.xin * d.wbias, "Xin*Wbias"),
        ("XM7", NMOS, d.xout * d.wbias, "Xout*Wbias"),
        ("XM1", NMOS, d.win, "Win"),
        ("XM2", NMOS, d.win, "Win"),
        ("XM3", PMOS, d.wmirror, mirror),
        ("XM4", PMOS, d.wmirror, mirror),
        ("XM9", PMOS, d.wout, "Wout"),
    ]


def fingers(w: float) -> int:
    return max(1, math.ceil(w / MAX_FINGER_W - 1e-9))


def _check_kit(d: Design) -> None:
    """Every width on the kit's minimum, L, Rz and Cc on its shortest MOS, rppd and cap_cmim; a
    value not positive is said to be so, with what the kit takes."""
    kf = kit_figures()
    src = d.source
    for _, model, w, label in mos_sizes(d):
        ng = fingers(w)
        if w / ng < kf.min_w[model] * (1 - 1e-9):
            split = f" in {ng} fingers of {um_text(w / ng)} um" if ng > 1 else ""
            # a width of its own key is named as written there; a product or eq. 25's as computed
            key = label.lower()
            shown = d.named(key, f"{um_text(w)} um") if key in PARAMS else f"{src}: {label}: {um_text(w)} um"
            raise DesignError(f"{shown}{split} is below the kit's minimum {model} width "
                              f"{um_text(kf.min_w[model])} um")
    for model in (NMOS, PMOS):
        if d.l < kf.min_l[model] * (1 - 1e-9):
            raise DesignError(f"{d.named('l', f'{um_text(d.l)} um')} {_below(d.l, 'L')} the kit's minimum "
                              f"{model} length {um_text(kf.min_l[model])} um")
    r_min = rppd_ohm(kf, kf.rppd_min_w, kf.rppd_min_l)
    shortest = f"the shortest rppd ({um_text(kf.rppd_min_w)} x {um_text(kf.rppd_min_l)} um: {r_min:.0f} ohm)"
    if d.rz < 0:
        raise DesignError(f"{d.named('rz', f'{d.rz:g} ohm')} is negative; 0 means no resistor, else Rz is at "
                          f"least {shortest}")
    if 0 < d.rz < r_min:
        raise DesignError(f"{d.named('rz', f'{d.rz:g} ohm')} is below {shortest}; 0 means no resistor")
    c_min = cmim_farad(kf, kf.cmim_min_side)
    if d.cc < c_min:
        raise DesignError(f"{d.named('cc', f'{d.cc:g} F')} {_below(d.cc, 'Cc')} the smallest cap_cmim "
                          f"({um_text(kf.cmim_min_side)} um square: {c_min:.3g} F)")


def _below(value: float, name: str) -> str:
    """'is below' a kit minimum, or for zero and less 'is not positive; <name> is at least'."""
    return f"is not positive; {name} is at least" if value <= 0 else "is below"


# ---- the kit's own figures ---------------------------------------------------------------------

_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=[\s)]|$)"


def kit_figures() -> KitFigures:
    """rppd and cap_cmim figures of the spec's typical corner and the kit's minimum sizes.
    A missing kit or figure is a KitError naming what was looked for."""
    typ = specmod.load().corner(LONE_CORNER)
    return _kit_figures(kit.kit_root(), typ.res, typ.cap)


@lru_cache(maxsize=4)
def _kit_figures(root: Path, res_section: str, cap_section: str) -> KitFigures:
    sources: dict[str, str] = {}
    models = root / "libs.tech" / "ngspice" / "models"
    tech = _tech_params(root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json",
                        sources)
    res = _rppd(models, res_section, sources)
    cap = _cmim(models, cap_section, sources)
    grid = tech["grid"] * 1e-6  # the tech file gives it in um
    return KitFigures(
        grid=grid, min_w={NMOS: tech["nmos_minW"], PMOS: tech["pmos_minW"]},
        min_l={NMOS: tech["nmos_minL"], PMOS: tech["pmos_minL"]},
        rppd_min_w=tech["rppd_minW"], rppd_min_l=tech["rppd_minL"], cmim_min_side=tech["cmim_minLW"],
        **res, **cap, sources=sources)


def _read_lines(path: Path) -> list[str]:
    if not path.is_file():
        raise kit.KitError(f"kit file not found: {path}")
    return path.read_text().splitlines()


def _find(path: Path, lines: list[str], pattern: str, what: str, span: tuple[int, int] | None = None,
          sources: dict | None = None) -> str:
    """Group 1 of the first match in lines[span]; its file:line goes to sources[what]."""
    lo, hi = span or (0, len(lines))
    rx = re.compile(pattern, re.I)
    for i in range(lo, hi):
        m = rx.search(lines[i])
        if m:
            if sources is not None:
                sources[what] = f"{path}:{i + 1}"
            return m.group(1)
    raise kit.KitError(f"{path}: {what} not found (pattern {pattern!r})")


def _span(path: Path, lines: list[str], opener: str, closer: str, what: str) -> tuple[int, int]:
    """Line indices of a block (a .lib section, a .subckt) from its opening to its closing line."""
    start = next((i for i, l in enumerate(lines) if re.match(opener, l, re.I)), None)
    if start is None:
        raise kit.KitError(f"{path}: {what} not found")
    stop = next((i for i in range(start + 1, len(lines)) if re.match(closer, lines[i], re.I)), None)
    if stop is None:
        raise kit.KitError(f"{path}: {what} has no closing line")
    return start, stop


def _tech_params(path: Path, sources: dict) -> dict[str, float]:
    """Minimum sizes and the grid from the kit's PCell tech file (values such as '0.15u')."""
    lines = _read_lines(path)
    try:
        params = json.loads("\n".join(lines))["techParams"]
    except (ValueError, KeyError) as e:
        raise kit.KitError(f"{path}: no techParams ({e})") from e
    out = {}
    for key in ("grid", "nmos_minW", "nmos_minL", "pmos_minW", "pmos_minL", "rppd_minW", "rppd_minL",
                "cmim_minLW"):
        if key not in params:
            raise kit.KitError(f"{path}: {key} not found")
        try:
            out[key] = float(params[key]) if key == "grid" else spice_number(str(params[key]))
        except (ValueError, InputError) as e:
            raise kit.KitError(f"{path}: {key}: {e}") from e
        _find(path, lines, rf'"({key})"', key, sources=sources)
    return out


def _section_include(models: Path, corner_lib: str, section: str, param: str,
                     sources: dict) -> tuple[float, Path]:
    """A corner section's value of `param` and the model file it includes."""
    path = models / corner_lib
    lines = _read_lines(path)
    span = _span(path, lines, rf"\s*\.lib\s+{section}\b", r"\s*\.endl", f"section {section}")
    value = float(_find(path, lines, rf"\b{param}\s*=\s*{_NUM}", param, span, sources))
    return value, models / _find(path, lines, r"^\s*\.include\s+(\S+)", "include", span)


def _rppd(models: Path, section: str, sources: dict) -> dict[str, float]:
    """rppd (r3_cmc): R = rsh * l / (w + dw) + 2 * head / w, each term from the kit's files."""
    rsh, path = _section_include(models, "cornerRES.lib", section, "rsh_rppd", sources)
    lines = _read_lines(path)
    span = _span(path, lines, r"\s*\.subckt\s+rppd\b", r"\s*\.ends", "subckt rppd")
    dw_sub = float(_find(path, lines, rf"\bweff\s*=\s*w\s*\+\s*{_NUM}", "rppd weff offset", span, sources))
    xw_um = float(_find(path, lines, rf"\bxw\s*=\s*{_NUM}", "rppd model xw", span, sources))  # r3_cmc: um
    head = float(_find(path, lines, rf"\brzspec\s*=\s*{_NUM}", "rppd rzspec", span, sources))
    # the figures above only mean this if the model card uses them so
    _find(path, lines, r"^\s*\+\s*(rsh\s*=\s*rsh_rppd)\b", "rppd rsh=rsh_rppd", span)
    _find(path, lines, r"^\s*\+\s*(rc\s*=\s*rz)\b", "rppd rc=rz", span)
    _find(path, lines, r"\b(rz\s*=\s*rzspec\s*/\s*w)\b", "rppd rz=rzspec/w", span)
    return {"rppd_rsh": rsh, "rppd_dw": dw_sub + xw_um * 1e-6, "rppd_head": head}


def _cmim(models: Path, section: str, sources: dict) -> dict[str, float]:
    """cap_cmim: C = ca * w * l + cp * 2 * (w + l); the subckt passes w/sf and l/sf to the C model,
    so the model's CJ (cap_carea) is per sf^2 and CJSW per sf."""
    carea, path = _section_include(models, "cornerCAP.lib", section, "cap_carea", sources)
    lines = _read_lines(path)
    cjsw = float(_find(path, lines, rf"^\s*\.model\s+cmim_core\s+C\b.*\bCJSW\s*=\s*{_NUM}",
                       "cmim_core CJSW", sources=sources))
    _find(path, lines, r"^\s*\.model\s+cmim_core\s+C\b.*\b(CJ\s*=\s*cap_carea)\b", "cmim_core CJ=cap_carea")
    span = _span(path, lines, r"\s*\.subckt\s+cap_cmim\b", r"\s*\.ends", "subckt cap_cmim")
    sf = float(_find(path, lines, rf"^\s*\.param\s+sf\s*=\s*{_NUM}", "cap_cmim sf", span, sources))
    _find(path, lines, r"(cmim_core\s+l\s*=\s*l/sf\s+w\s*=\s*w/sf)", "cap_cmim l=l/sf w=w/sf", span)
    return {"cmim_ca": carea / sf**2, "cmim_cp": cjsw / sf}


# ---- Rz and Cc as kit devices ------------------------------------------------------------------

def rppd_ohm(kf: KitFigures, w: float, l: float) -> float:
    return kf.rppd_rsh * l / (w + kf.rppd_dw) + 2 * kf.rppd_head / w


def cmim_farad(kf: KitFigures, side: float) -> float:
    return kf.cmim_ca * side**2 + kf.cmim_cp * 4 * side


def snap(x: float, grid: float) -> float:
    return round(x / grid) * grid


def rz_sides(d: Design) -> tuple[float, float]:
    """(w, l) of the rppd for Rz. Width: the kit's narrowest, as in the signed-off cell: for one R
    the area, and so the body capacitance that loads node x, grows as w^2."""
    kf = kit_figures()
    w = kf.rppd_min_w
    l = (d.rz - 2 * kf.rppd_head / w) * (w + kf.rppd_dw) / kf.rppd_rsh
    return w, max(snap(l, kf.grid), kf.rppd_min_l)


def cc_side(d: Design) -> float:
    """Side of the square cap_cmim for Cc: ca * s^2 + 4 * cp * s = Cc, on the grid."""
    kf = kit_figures()
    ca, cp = kf.cmim_ca, kf.cmim_cp
    s = (-4 * cp + math.sqrt(16 * cp**2 + 4 * ca * d.cc)) / (2 * ca)
    return max(snap(s, kf.grid), kf.cmim_min_side)


# ---- the writer ---------------------------------------------------------------------------------

# the units the manual's Table 5 asks for: name -> (unit, SI value of one unit)
TABLE5_UNITS = {"Win": ("um", 1e-6), "Wout": ("um", 1e-6), "Wbias": ("um", 1e-6), "Wmirror": ("um", 1e-6),
                "Xin*Wbias": ("um", 1e-6), "Xout*Wbias": ("um", 1e-6), "L": ("um", 1e-6),
                "Rz": ("ohm", 1.0), "Cc": ("pF", 1e-12), "CL": ("pF", 1e-12), "Ibias": ("uA", 1e-6)}


def um_text(x: float) -> str:
    """Metres as a plain number of um for a netlist: 4 decimals, no trailing zeros."""
    return f"{x * 1e6:.4f}".rstrip("0").rstrip(".")


def table5(d: Design) -> dict[str, float]:
    """The manual's Table 5 design parameters in SI units (TABLE5_UNITS gives the table's units)."""
    return {"Win": d.win, "Wout": d.wout, "Wbias": d.wbias, "Wmirror": d.wmirror,
            "Xin*Wbias": d.xin * d.wbias, "Xout*Wbias": d.xout * d.wbias, "L": d.l,
            "Rz": d.rz, "Cc": d.cc, "CL": d.cl, "Ibias": d.ibias}


# ---- what the lone devices simulate ------------------------------------------------------------

def lone_figures(d: Design, workers: int = 2, run_root: Path = LONE_RUNS) -> dict[str, float]:
    """rz_ohm(_xchk) and cc_f(_xchk) of the lone rppd and cap_cmim the writer chose, simulated at
    the typical corner and 27 C (no rppd run when Rz = 0)."""
    spec = specmod.load()
    side = cc_side(d)
    overrides = {LONE_CMIM: {"cc_w": side, "cc_l": side}}
    if d.rz > 0:
        w, l = rz_sides(d)
        overrides[LONE_RPPD] = {"rz_w": w, "rz_l": l}
    points = [p for bench, o in overrides.items()
              for p in sim.plan(spec, bench, [LONE_CORNER], [LONE_TEMP], overrides=o)]
    figures: dict[str, float] = {}
    for r in sim.run_points(spec, points, Path(run_root), workers):
        if r.error:
            raise RuntimeError(f"{r.point.bench}: {r.error}")
        figures.update(r.figures)
    return figures


def realized_rz_cc(d: Design, workers: int = 2, run_root: Path = LONE_RUNS) -> tuple[float, float]:
    """(Rz in ohm, Cc in F) as the lone kit devices simulate; Rz is 0 when the design has none."""
    f = lone_figures(d, workers, run_root)
    return (f["rz_ohm"] if d.rz > 0 else 0.0), f["cc_f"]
