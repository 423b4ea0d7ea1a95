"""A lab design: the manual's Table 5 parameters (TSEK37, section 8) in a small YAML file, checked
against the kit's own minima, and the one writer that turns it into a udamp_ota netlist of kit
devices. The same file is what a student hands in as the parameters of lab 2.

The writer draws the manual's own circuit (Figure 5's two stages) on the signed-off cell's nodes
and power-down: the cell's cascodes (M5_cas, M7_cas) and the resistor that biases their gates
(Rcas) are left out, each a wire from its current source's drain to where the cascode's drain is
(M5 straight on tail, M7 on out, the ibias pin on M6's drain). Why the plain circuit and not a
hand model with cascodes: Table 5 has no cascode parameter, so the written cascodes could only be
the cell's own devices at the cell's sizes and current, whatever L and Ibias the design takes (a
48 um cascode on a 4 um tail); and every equation of Part I (A2 = gm9 R2 with R2 = 1/(gds7 + gds9),
wp1, A0) is Figure 5's, so the cascoded output (gds7 gds7c/gm7c) would change the lab's own
equations, not only its numbers. The cell's cascodes are lab 3's design work (README, "The op-amp")."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import kit, sim, spec as specmod
from .layout_checks import SCALE, InputError, Instance, parse_subckt, spice_number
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
CORE = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM9", "XRZ", "XCC")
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

    def replace(self, **changes: float | str) -> Design:
        """The same design with some parameters changed (the CLI's --ibias, --L, --cc, --rz), checked
        again; values as in the file ('20u' or 2e-5). Wmirror follows eq. 25 unless it is given."""
        values = {k: getattr(self, k) for k in PARAMS}
        given = {}
        for key, raw in changes.items():
            k = key.lower()
            if k not in PARAMS:
                raise DesignError(f"{self.source}: override {key}: unknown parameter; known: {_known()}")
            given[k] = parse_param(f"{self.source} (override)", k, raw)
        values.update(given)
        eq25 = self.wmirror_eq25 and "wmirror" not in given
        return _build(values, self.name, self.source, eq25)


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
    """Read and check a design file; every error names the file and the key."""
    path = Path(path)
    src = str(path)
    if not path.is_file():
        raise DesignError(f"{src}: design file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise DesignError(f"{src}: not YAML: {e}") from e
    if not isinstance(data, dict):
        raise DesignError(f"{src}: not a mapping of the manual's parameter names to values "
                          f"(got {type(data).__name__}); known keys: {_known()}")
    raw = _keys(src, data)
    missing = [PARAMS[k][0] for k in PARAMS if k not in raw and k not in OPTIONAL]
    if missing:
        raise DesignError(f"{src}: missing key {', '.join(missing)}")
    values = {k: parse_param(src, k, v) for k, v in raw.items() if k in PARAMS}
    return _build(values, str(raw.get("name", path.stem)), src, "wmirror" not in values)


def _known() -> str:
    return ", ".join([n for n, _ in PARAMS.values()] + list(TEXT_KEYS))


def _keys(src: str, data: dict) -> dict:
    """Keys folded to lower case; an unknown key or the same key twice is an error."""
    out = {}
    for key, value in data.items():
        k = str(key).lower()
        if k not in PARAMS and k not in TEXT_KEYS:
            raise DesignError(f"{src}: unknown key {key!r}; known keys: {_known()}")
        if k in out:
            raise DesignError(f"{src}: key {key!r} given twice (keys ignore letter case)")
        out[k] = value
    return out


def parse_param(src: str, key: str, raw) -> float:
    """A number in SI units, or a string with a SPICE suffix and an optional unit word."""
    name, unit = PARAMS[key]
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
        shown = repr(raw) if len(repr(raw)) <= 40 else repr(raw)[:37] + "..."
        raise DesignError(f"{src}: {name}: {shown} is not a number{words}")
    return value


def _scale(tail: str, unit: str) -> float | None:
    tail = tail.lower().replace("µ", "u").replace("ω", "ohm")
    for suffix, scale in SUFFIXES:
        if tail in (suffix, suffix + unit.lower()):
            return scale
    return None


def _build(values: dict[str, float], name: str, src: str, eq25: bool) -> Design:
    for k, v in values.items():
        if k == "rz" and v < 0:
            raise DesignError(f"{src}: Rz: {v:g} ohm is negative (0 means no resistor)")
        if k != "rz" and v <= 0:
            raise DesignError(f"{src}: {PARAMS[k][0]}: {v:g} is not positive")
    if eq25:
        values = {**values, "wmirror": values["wout"] * values["xin"] / (2 * values["xout"])}
    design = Design(**values, name=name, wmirror_eq25=eq25, source=src)
    _check_kit(design)
    return design


def _mos(d: Design) -> list[tuple[str, str, float, str]]:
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
    kf = kit_figures()
    src = d.source
    for _, model, w, label in _mos(d):
        ng = fingers(w)
        if w / ng < kf.min_w[model] * (1 - 1e-9):
            split = f" in {ng} fingers of {_um(w / ng)} um" if ng > 1 else ""
            raise DesignError(f"{src}: {label}: {_um(w)} um{split} is below the kit's minimum {model} "
                              f"width {_um(kf.min_w[model])} um")
    for model in (NMOS, PMOS):
        if d.l < kf.min_l[model] * (1 - 1e-9):
            raise DesignError(f"{src}: L: {_um(d.l)} um is below the kit's minimum {model} length "
                              f"{_um(kf.min_l[model])} um")
    r_min = rppd_ohm(kf, kf.rppd_min_w, kf.rppd_min_l)
    if 0 < d.rz < r_min:
        raise DesignError(f"{src}: Rz: {d.rz:g} ohm is below the shortest rppd ({_um(kf.rppd_min_w)} x "
                          f"{_um(kf.rppd_min_l)} um: {r_min:.0f} ohm); 0 means no resistor")
    c_min = cmim_farad(kf, kf.cmim_min_side)
    if d.cc < c_min:
        raise DesignError(f"{src}: Cc: {d.cc:g} F is below the smallest cap_cmim "
                          f"({_um(kf.cmim_min_side)} um square: {c_min:.3g} F)")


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


def _snap(x: float, grid: float) -> float:
    return round(x / grid) * grid


def rz_sides(d: Design) -> tuple[float, float]:
    """(w, l) of the rppd for Rz. Width: the kit's narrowest, as in the signed-off cell: for one R
    the area, and so the body capacitance that loads node x, grows as w^2."""
    kf = kit_figures()
    w = kf.rppd_min_w
    l = (d.rz - 2 * kf.rppd_head / w) * (w + kf.rppd_dw) / kf.rppd_rsh
    return w, max(_snap(l, kf.grid), kf.rppd_min_l)


def cc_side(d: Design) -> float:
    """Side of the square cap_cmim for Cc: ca * s^2 + 4 * cp * s = Cc, on the grid."""
    kf = kit_figures()
    ca, cp = kf.cmim_ca, kf.cmim_cp
    s = (-4 * cp + math.sqrt(16 * cp**2 + 4 * ca * d.cc)) / (2 * ca)
    return max(_snap(s, kf.grid), kf.cmim_min_side)


# ---- the writer ---------------------------------------------------------------------------------

# the units the manual's Table 5 asks for: name -> (unit, SI value of one unit)
TABLE5_UNITS = {"Win": ("um", 1e-6), "Wout": ("um", 1e-6), "Wbias": ("um", 1e-6), "Wmirror": ("um", 1e-6),
                "Xin*Wbias": ("um", 1e-6), "Xout*Wbias": ("um", 1e-6), "L": ("um", 1e-6),
                "Rz": ("ohm", 1.0), "Cc": ("pF", 1e-12), "CL": ("pF", 1e-12), "Ibias": ("uA", 1e-6)}


def table5(d: Design) -> dict[str, float]:
    """The manual's Table 5 design parameters in SI units (TABLE5_UNITS gives the table's units)."""
    return {"Win": d.win, "Wout": d.wout, "Wbias": d.wbias, "Wmirror": d.wmirror,
            "Xin*Wbias": d.xin * d.wbias, "Xout*Wbias": d.xout * d.wbias, "L": d.l,
            "Rz": d.rz, "Cc": d.cc, "CL": d.cl, "Ibias": d.ibias}


def _um(x: float) -> str:
    return f"{x * 1e6:.4f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Cell:
    """The signed-off cell's udamp_ota as the writer follows it."""
    path: Path
    instances: dict[str, Instance]   # upper-case name -> the instance, in the cell's order
    lines: dict[str, list[str]]      # upper-case name -> its lines verbatim, '+' continuations too


def read_cell(cell: Path) -> Cell:
    """The cell's udamp_ota; every core device must be in it."""
    name = specmod.load().cell
    if not Path(cell).is_file():
        raise DesignError(f"cell netlist not found: {cell}")
    try:
        instances = {i.name.upper(): i for i in parse_subckt(cell, name).instances}
    except InputError as e:
        raise DesignError(f"{cell}: {e}") from e
    missing = [n for n in CORE if n not in instances]
    if missing:
        raise DesignError(f"{cell}: .subckt {name} has no {', '.join(missing)}")
    lines, inside, current = {}, False, None
    for raw in Path(cell).read_text().splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1:2] == [name]:
            inside = True
        elif inside and head == ".ends":
            break
        elif inside and head.startswith("+") and current:
            lines[current].append(raw)
        elif inside and head and not head.startswith("*"):
            current = words[0].upper() if head.startswith("x") else None
            if current:
                lines[current] = [raw]
    return Cell(Path(cell), instances, lines)


def power_down(c: Cell) -> list[Instance]:
    """The cell's power-down devices: every MOS gated by en or by the inverter's output (en_b, the
    drain an NMOS and a PMOS gated by en share), in the cell's order."""
    mos = [i for i in c.instances.values() if i.model in (NMOS, PMOS)]
    on_en = [i for i in mos if i.nodes[1] == "en"]
    en_b = {i.nodes[0] for i in on_en if i.model == NMOS} & {i.nodes[0] for i in on_en if i.model == PMOS}
    return [i for i in mos if i.nodes[1] == "en" or i.nodes[1] in en_b]


@dataclass(frozen=True)
class Plain:
    """The manual's circuit drawn on the cell: its core and power-down devices, every other device
    (a cascode, its bias resistor) left out as a wire."""
    kept: list[str]            # upper-case names of the power-down devices, in the cell's order
    left_out: list[str]        # the devices left out, by their names in the cell
    nets: dict[str, str]       # a net of the cell -> the net it becomes (only those that change)

    def net(self, n: str) -> str:
        return self.nets.get(n, n)


def plain(c: Cell) -> Plain:
    """Each device that is neither core nor power-down must stand in series on a core MOS's drain
    (a cascode by its source, a resistor by one end); its two ends become one net, named by the
    port among them, else by its first end (a cascode's drain: where the plain circuit's current
    source has its drain). The written power-down must then join the ibias pin to the current
    sources' gate (M6's diode closes through it), or the core's gates float: a dead circuit."""
    ports = set(specmod.load().ports)
    kept = {i.name.upper() for i in power_down(c)}
    drains = {i.nodes[0] for n, i in c.instances.items() if n in CORE and i.model in (NMOS, PMOS)}
    union: dict[str, str] = {}

    def find(n: str) -> str:
        return find(union[n]) if n in union else n
    left_out = []
    for n, i in c.instances.items():
        if n in CORE or n in kept:
            continue
        ends = (i.nodes[0], i.nodes[2]) if i.model in (NMOS, PMOS) else tuple(i.nodes[:2])
        if i.model not in (NMOS, PMOS, "rppd") or not drains & set(ends):
            raise DesignError(f"{c.path}: {i.name} is neither a core device, nor power-down (gated by en or "
                              "en_b), nor in series on a core device's drain: the writer cannot leave it "
                              "out to draw the manual's circuit")
        a, b = map(find, ends)
        if b in ports and a not in ports:
            a, b = b, a
        if a != b:
            union[b] = a
        left_out.append(i.name)
    p = Plain([n for n in c.instances if n in kept], left_out, {n: find(n) for n in union})
    _check_bias(c, p)
    return p


def _check_bias(c: Cell, p: Plain) -> None:
    nodes = {p.net(n) for name in p.kept for n in c.instances[name].nodes}
    gate = p.net(c.instances["XM6"].nodes[1])
    if not {"ibias", gate} <= nodes:
        raise DesignError(f"{c.path}: the power-down lines of .subckt {specmod.load().cell} do not join "
                          f"ibias to {gate} (the gate of the current sources M6, M5, M7)")


def _renamed(lines: list[str], p: Plain) -> list[str]:
    """Instance lines on the plain circuit's nets: verbatim where no net changes."""
    def word(w: str) -> str:
        return w if "=" in w else p.net(w)
    return [line if all(word(w) == w for w in line.split()) else " ".join(map(word, line.split()))
            for line in lines]


def power_down_lines(cell: Path) -> list[str]:
    """The power-down devices' instance lines as the writer draws them: the cell's own, verbatim with
    their '+' continuations, on the plain circuit's nets (M6's diode switch on the ibias pin)."""
    c = read_cell(cell)
    p = plain(c)
    return [line for n in p.kept for line in _renamed(c.lines[n], p)]


def feet(c: Cell) -> dict[str, list[str]]:
    """Each foot switch of the cell (a MOS, not a core device, gated by en, whose drain is the
    internal source node of core MOS devices, as XMfoot_6 under XM6 on s6) -> the core devices
    standing on it, each by its name in the cell. A cascode, gated otherwise, is no foot."""
    ports = set(specmod.load().ports)
    core = [i for n, i in c.instances.items() if n in CORE and i.model in (NMOS, PMOS)]
    out = {}
    for n, i in c.instances.items():
        if n in CORE or i.model not in (NMOS, PMOS) or i.nodes[1] != "en" or i.nodes[0] in ports:
            continue
        above = [m.name for m in core if m.nodes[2] == i.nodes[0]]
        if above:
            out[i.name] = above
    return out


def drain_currents(ibias: float, widths: dict[str, float]) -> dict[str, float]:
    """Each core MOS's current as the manual's eq. 22-23 give it: M5 and M7 mirror M6 by width."""
    tail, sink = (ibias * widths[n] / widths["XM6"] for n in ("XM5", "XM7"))
    half = tail / 2
    return {"XM6": ibias, "XM5": tail, "XM7": sink, "XM1": half, "XM2": half, "XM3": half, "XM4": half,
            "XM9": sink}


def _foot_lines(d: Design, c: Cell, p: Plain, foot: str, above: list[str]) -> list[str]:
    """A foot's lines with its W scaled with the current it carries: the design's current in the
    devices above it against the cell's own at the spec's Ibias. Every foot keeps the cell's
    current density, so the cell's drop (a few mV), equal under each source, and its small
    degeneration of the source above it."""
    kf = kit_figures()
    widths = {inst: w for inst, _, w, _ in _mos(d)}
    try:
        cell_w = {n: spice_number(c.instances[n].params.get("w", "")) for n in (*widths, foot.upper())}
    except InputError as e:
        raise DesignError(f"{c.path}: {foot} or a core MOS has no plain width: {e}") from e
    mine = drain_currents(d.ibias, widths)
    cells = drain_currents(specmod.load().conditions["ibias"], cell_w)
    ratio = sum(mine[a.upper()] for a in above) / sum(cells[a.upper()] for a in above)
    w = max(_snap(cell_w[foot.upper()] * ratio, kf.grid), kf.min_w[c.instances[foot.upper()].model])
    new = {"w": f"{_um(w)}u", "ng": str(fingers(w))}

    def sized(word: str) -> str:
        key, eq, _ = word.partition("=")
        return f"{key}={new[key.lower()]}" if eq and key.lower() in new else word
    return [" ".join(map(sized, line.split())) for line in _renamed(c.lines[foot.upper()], p)]


def _mos_line(inst: str, nodes: list[str], model: str, w: float, l: float) -> str:
    return f"{inst} {' '.join(nodes)} {model} w={_um(w)}u l={_um(l)}u ng={fingers(w)} m=1"


def _rc_lines(d: Design, c: Cell, p: Plain) -> list[str]:
    """Rz and Cc on the cell's nodes (Rz's from and to, Cc's to); Rz = 0 puts Cc straight across."""
    (x, cz, body), out = map(p.net, c.instances["XRZ"].nodes), p.net(c.instances["XCC"].nodes[1])
    side = _um(cc_side(d))
    if d.rz == 0:
        return [f"* Miller compensation, no nulling resistor (Rz = 0): {x} - Cc - {out}",
                f"XCc {x} {out} cap_cmim w={side}u l={side}u"]
    w, l = rz_sides(d)
    return [f"* Miller compensation with nulling resistor: {x} - Rz - {cz} - Cc - {out} (top plate on {cz})",
            f"XRz {x} {cz} {body} rppd w={_um(w)}u l={_um(l)}u b=0",
            f"XCc {cz} {out} cap_cmim w={side}u l={side}u"]


def _header(d: Design, cell: Path, p: Plain) -> list[str]:
    kf = kit_figures()
    t5 = ", ".join(f"{k} {v / TABLE5_UNITS[k][1]:.4g} {TABLE5_UNITS[k][0]}" for k, v in table5(d).items())
    lines = [f"* udamp_ota written by udamp.design from {_rel(d.source)} (design {d.name!r})",
             f"* Table 5: {t5}" + (" (Wmirror by eq. 25)" if d.wmirror_eq25 else ""),
             "* Every core device at l = L; MOS fingers of at most 4 um (the kit's lv PMOS model is wrong",
             "* for wide single fingers). CL and Ibias are bench conditions, not in this netlist."]
    if d.rz > 0:
        w, l = rz_sides(d)
        lines.append(f"* Rz: rppd {_um(w)} x {_um(l)} um = {rppd_ohm(kf, w, l):.1f} ohm by the kit's "
                     f"rsh {kf.rppd_rsh:g} ohm/sq and heads ({LONE_CORNER} corner)")
    s = cc_side(d)
    lines.append(f"* Cc: cap_cmim {_um(s)} um square = {cmim_farad(kf, s) * 1e12:.4f} pF by the kit's "
                 f"area and perimeter capacitance ({LONE_CORNER} corner)")
    lines += [f"* nodes and power-down: as in {_rel(str(cell))}, its instance lines copied verbatim but",
              "* the foot switches' widths, scaled with the current each carries (the cell's density)"]
    if p.left_out:
        nets = ", ".join(f"{a} -> {b}" for a, b in p.nets.items())
        lines += [f"* and the manual's circuit (Figure 5): {', '.join(p.left_out)} of the cell left out, each",
                  f"* a wire ({nets})"]
    return lines


def _rel(path: str) -> str:
    p = Path(path).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(path)


def netlist(d: Design, cell: Path = sim.CELL_NETLIST) -> str:
    """The udamp_ota subcircuit of a design: the manual's circuit (plain()) in kit devices only, plain
    numbers, on the cell's nodes."""
    spec = specmod.load()
    c = read_cell(cell)
    p = plain(c)
    under = feet(c)
    body = [_mos_line(inst, list(map(p.net, c.instances[inst].nodes)), model, w, d.l)
            for inst, model, w, _ in _mos(d)]
    names = {n: c.instances[n].name for n in p.kept}
    rest = [line for n in p.kept for line in (_foot_lines(d, c, p, names[n], under[names[n]])
                                              if names[n] in under else _renamed(c.lines[n], p))]
    return "\n".join([*_header(d, cell, p), f".subckt {spec.cell} {' '.join(spec.ports)}", *body,
                      *_rc_lines(d, c, p), *rest, f".ends {spec.cell}", ""])


def write_netlist(d: Design, path: str | Path, cell: Path = sim.CELL_NETLIST) -> Path:
    """Write the netlist; on any error nothing is written."""
    text = netlist(d, cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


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
