"""The side of a square cap_cmim unit for a capacitance, from the kit's own files.

cap_cmim passes l/sf and w/sf (sf = 1e-6) to the C model cmim_core, so its CJ (cap_carea, set by
the corner section of cornerCAP.lib) is farads per um^2 and its CJSW farads per um of perimeter:
    C = ca * s^2 + cp * 4 * s        (s the side, ngspice's semiconductor capacitor model)
The sides the kit's DRC accepts come from the deck's rule table: MIM.a (width), MIM.f (least
area per device) and MIM.g (most area per device), and from the kit's cmim PCell, which below
PCELL_MIN_SIDE_UM draws its TopMetal1 plate under TM1.a.

Standard library only: the tile generator and the netlister size units before any tool runs.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..typed import shown
from .place import TileError

GRID_UM = 0.005
# Below a 2.4 um side the kit's cmim PCell has one TopVia1 and a TopMetal1 plate 1.26 um wide,
# under TM1.a (1.64 um): measured with the full deck, a lone 2.395 um unit fails, 2.4 um is clean.
PCELL_MIN_SIDE_UM = 2.4
SIZING_SECTION = "cap_typ"   # units are sized at the typical MIM; cap_wcs/cap_bcs move all alike
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class MimFigures:
    ca_f_per_um2: float     # cap_carea / sf^2
    cp_f_per_um: float      # cmim_core CJSW / sf
    min_side_um: float      # smallest square on the grid that passes MIM.a, MIM.f and the PCell's TM1.a
    max_side_um: float      # largest square on the grid that passes MIM.g
    sources: tuple[str, ...]

    def farad(self, side_um: float) -> float:
        return self.ca_f_per_um2 * side_um**2 + self.cp_f_per_um * 4 * side_um


def _lines(path: Path) -> list[str]:
    if not path.is_file():
        raise kit.KitError(f"kit file not found: {path} (UDAMP_KIT={kit.kit_name()}): "
                           "cap_cmim cannot be sized without the kit's MIM figures")
    return path.read_text().splitlines()


def _span(path: Path, lines: list[str], start: str, end: str) -> tuple[int, int]:
    for i, line in enumerate(lines):
        if re.match(start, line, re.I):
            for j in range(i + 1, len(lines)):
                if re.match(end, lines[j], re.I):
                    return i, j
            raise kit.KitError(f"{path}: {start!r} opened at line {i + 1} is never closed")
    raise kit.KitError(f"{path}: {start!r} not found")


def _find(path: Path, lines: list[str], span: tuple[int, int], pattern: str, what: str,
          sources: list[str]) -> re.Match:
    for i in range(*span):
        m = re.search(pattern, lines[i], re.I)
        if m:
            sources.append(f"{what}: {path}:{i + 1}")
            return m
    raise kit.KitError(f"{path}: {what} not found between lines {span[0] + 1} and {span[1] + 1}")


def _product(text: str, path: Path) -> float:
    """cap_carea is a number or a product of numbers ('0.9*1.5E-15' in cap_bcs)."""
    factors = text.split("*")
    if not all(re.fullmatch(_NUM, f.strip()) for f in factors):
        raise kit.KitError(f"{path}: cap_carea = {text!r} is not a product of numbers")
    return math.prod(float(f) for f in factors)


def _model_figures(models: Path, section: str, sources: list[str]) -> tuple[float, float]:
    """(ca in F/um^2, cp in F/um) of one cornerCAP.lib section."""
    corner = models / "cornerCAP.lib"
    lines = _lines(corner)
    span = _span(corner, lines, rf"\s*\.lib\s+{section}\s*$", r"\s*\.endl")
    carea = _product(_find(corner, lines, span, r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", "cap_carea",
                           sources).group(1), corner)
    mod = models / _find(corner, lines, span, r"^\s*\.include\s+(\S+)", f"{section} include", sources).group(1)
    lines = _lines(mod)
    whole = (0, len(lines))
    card = _find(mod, lines, whole, r"^\s*\.model\s+cmim_core\s+C\b(.*)$", "cmim_core model", sources).group(1)
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", card, re.I):
        raise kit.KitError(f"{mod}: cmim_core's CJ is not cap_carea; the sizing rule no longer holds")
    cjsw = re.search(rf"\bCJSW\s*=\s*{_NUM}", card, re.I)
    if not cjsw:
        raise kit.KitError(f"{mod}: cmim_core has no numeric CJSW")
    sub = _span(mod, lines, r"\s*\.subckt\s+cap_cmim\b", r"\s*\.ends")
    sf = float(_find(mod, lines, sub, rf"^\s*\.param\s+sf\s*=\s*{_NUM}", "cap_cmim sf", sources).group(1))
    _find(mod, lines, sub, r"cmim_core\s+l\s*=\s*l/sf\s+w\s*=\s*w/sf\s+(?:\S+\s+)?scale\s*=\s*1\b",
          "cap_cmim l=l/sf w=w/sf scale=1", sources)
    # the model sees lengths in units of sf: CJ is per sf^2 and CJSW per sf; in um below
    um_per_sf = sf / 1e-6
    return carea / um_per_sf**2, float(cjsw.group(1)) / um_per_sf


def _drc_sides(deck_table: Path, sources: list[str]) -> tuple[float, float]:
    """(min, max) square side on the grid from MIM.a, MIM.f and MIM.g of the full deck."""
    lines = _lines(deck_table)
    try:
        rules = json.loads("\n".join(lines))["drc_rules"]
        width, min_area, max_area = (float(rules[k]) for k in ("Mim_a", "Mim_f", "Mim_g"))
    except (ValueError, KeyError, TypeError) as e:
        raise kit.KitError(f"{deck_table}: no Mim_a/Mim_f/Mim_g in drc_rules ({e})") from e
    sources.append(f"MIM.a {width} um, MIM.f {min_area} um2, MIM.g {max_area} um2: {deck_table}")
    # 1.14 um meets MIM.a but its 1.2996 um2 fails MIM.f (1.30 um2): the square must grow a step
    lo = math.ceil(round(max(width, math.sqrt(min_area)) / GRID_UM, 6)) * GRID_UM
    hi = math.floor(round(math.sqrt(max_area) / GRID_UM, 6)) * GRID_UM
    return round(lo, 3), round(hi, 3)


@lru_cache(maxsize=8)
def _figures(root: Path, section: str) -> MimFigures:
    sources: list[str] = []
    ca, cp = _model_figures(root / "libs.tech" / "ngspice" / "models", section, sources)
    deck = root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    lo, hi = _drc_sides(deck, sources)
    return MimFigures(ca, cp, max(lo, PCELL_MIN_SIDE_UM), hi, tuple(sources))


def figures(section: str = SIZING_SECTION) -> MimFigures:
    """The kit's MIM figures; KitError names the file or figure that is missing."""
    return _figures(kit.kit_root(), section)


def side_for(unit_f: float) -> float:
    """Side (um, on the 0.005 um grid) of the square cap_cmim closest to unit_f at cap_typ.
    TileError quotes --unit as typed and gives the units the kit's DRC accepts."""
    f = figures()
    ca, cp = f.ca_f_per_um2, f.cp_f_per_um
    typed_as = shown(unit_f, 1e-15, "f")
    accepted = (f"a unit is from {f.farad(f.min_side_um) * 1e15:.3f} fF ({f.min_side_um:g} um square) to "
                f"{f.farad(f.max_side_um) * 1e12:.3f} pF ({f.max_side_um:g} um square)")
    if not (unit_f > 0 and math.isfinite(unit_f)):
        raise TileError(f"--unit {typed_as}: a unit capacitance is a positive, finite number of farads; {accepted}")
    exact = (-4 * cp + math.sqrt(16 * cp**2 + 4 * ca * unit_f)) / (2 * ca)
    below = math.floor(round(exact / GRID_UM, 6)) * GRID_UM
    side = round(min((below, below + GRID_UM), key=lambda s: abs(f.farad(s) - unit_f)), 3)
    if side < f.min_side_um:
        raise TileError(f"--unit {typed_as} needs a {side:g} um cap_cmim, below the smallest the kit's DRC accepts "
                        f"({f.min_side_um:g} um square: below it the kit's cmim draws its TopMetal1 plate under "
                        f"TM1.a); {accepted}")
    if side > f.max_side_um:
        raise TileError(f"--unit {typed_as} needs a {side:g} um cap_cmim, above the largest the kit's DRC accepts "
                        f"({f.max_side_um:g} um square: MIM.g area); use several units; {accepted}")
    return side
