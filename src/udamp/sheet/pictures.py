"""The datasheet's pictures of the cell's hand-over views: the xschem symbol, drawn here from its
.sym file, and the signed-off layout, rendered by KLayout (signoff/layout_png.py) with the cell's
size read from its prBoundary. A picture that cannot be made is a PictureError with the reason;
nothing is drawn in its place.

xschem's own export was tried first (xschem 3.4.7, no DISPLAY, HOME an empty folder): `-x -q --png
--plotfile F` exits 0 and writes no file; `--svg` writes the SVG but also ~/.xschem/xschemrc and
~/.xschem/recent_files, and the SVG would still need a converter. So the symbol is read here
(xschem's file format: one record per line, a tag, its numbers, a {property block}; y points down)
and drawn with matplotlib.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..plots import pyplot
from ..spec import REPO


class PictureError(Exception):
    """A picture that cannot be made: a missing or unparsed input, a tool missing or failing, an
    output not written."""


# Each picture is committed: it must stay under this many bytes (200 kB).
PNG_MAX_BYTES = 200_000
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# ---------------------------------------------------------------- the symbol

PIN_LAYER = 5                      # xschem's PINLAYER: a pin is a box on it, named by name=
HEADERS = frozenset("vGKVSFE")     # records of properties only: version, type, format, ...
DRAWN = frozenset("LBAPT")
# the numbers before the property block: layer and 2 corners (L, B); layer, centre, radius, start
# and sweep angle (A); x y rot flip xscale yscale (T). P: layer, n, then n points.
NUMBERS = {"L": 5, "B": 5, "A": 6, "T": 6}
# xschem's text size in its own units per unit of text scale (the em), measured in its SVG export
# of cells/udamp_ota.sym: a 0.2 text is a 34.45 px font at 3.312 px per unit.
TEXT_EM = 52.0
# The longer side of the symbol's frame: 9 in at 100 dpi, 900 px (texts past the frame add a little)
FIG_IN, DPI = 9.0, 100
MARGIN = 20.0                      # xschem units around the drawn extent (two grid steps)
BODY_COLOUR, PIN_COLOUR, TEXT_COLOUR = "black", "#bb2200", "black"   # pins in xschem's pin red
LINE_PT = 1.5
# matplotlib writes its version into the PNG's "Software" text unless told not to
PNG_METADATA = {"Software": None}
_PROP = re.compile(r'([^\s=]+)=("(?:[^"\\]|\\.)*"|\S*)')
_NONBLANK = re.compile(r"\S")


@dataclass(frozen=True)
class Record:
    """One drawn line of a .sym file: its tag, line number, numbers, properties and (T) string."""
    tag: str
    line: int
    numbers: tuple[float, ...]
    props: dict[str, str]
    text: str = ""


@dataclass(frozen=True)
class Pin:
    name: str
    box: tuple[float, float, float, float]    # x1 y1 x2 y2, xschem units, y down


@dataclass(frozen=True)
class Symbol:
    name: str                      # the file's stem: what xschem shows for @symname
    records: tuple[Record, ...]    # every L, B, A, P and T line, pins included
    pins: tuple[Pin, ...]          # in the file's order


def _braced(text: str, i: int, where: str) -> tuple[str, int]:
    """The inside of the {...} opening at text[i] (nested braces kept, a backslash-escaped
    character taken as itself) and the index after its closing brace."""
    depth, out, j = 0, [], i
    while j < len(text):
        c = text[j]
        if c == "\\" and j + 1 < len(text):
            out.append(text[j + 1])
            j += 2
            continue
        depth += (c == "{") - (c == "}")
        if depth == 0:
            return "".join(out[1:]), j + 1
        out.append(c)
        j += 1
    raise PictureError(f"{where}: a {{ that is never closed")


def _numbers(tag: str, words: list[str], where: str) -> tuple[float, ...]:
    try:
        nums = tuple(float(w) for w in words)
    except ValueError:
        raise PictureError(f"{where}: not a number among {words}") from None
    if tag == "P":
        count = nums[1] if len(nums) >= 2 else 0
        want = 2 + 2 * int(count) if count >= 2 and float(count).is_integer() else -1
    else:
        want = NUMBERS.get(tag, 0)
    if len(nums) != want or not all(map(math.isfinite, nums)):
        what = "a layer and a count of 2 or more points, then the points" if tag == "P" else f"{want} numbers"
        raise PictureError(f"{where}: {tag} takes {what}, found {len(nums)}")
    return nums


def _props(body: str) -> dict[str, str]:
    return {k: v[1:-1] if v.startswith('"') else v for k, v in _PROP.findall(body)}


def _line_at(text: str, i: int) -> tuple[int, str]:
    """The number and the text of the line holding text[i]."""
    start, end = text.rfind("\n", 0, i) + 1, text.find("\n", i)
    return text.count("\n", 0, i) + 1, text[start:end if end >= 0 else len(text)].strip()


def _blanks_after(text: str, i: int) -> int:
    while i < len(text) and text[i] in " \t":
        i += 1
    return i


def _records(sym: Path, text: str) -> list[Record]:
    """The drawn records of the file; a PictureError naming the line at anything else."""
    out, i = [], 0
    while (m := _NONBLANK.search(text, i)):
        i = m.start()
        line, line_text = _line_at(text, i)
        where = f"{sym} line {line} ({line_text!r})"
        tag, label = text[i], ""
        if tag not in HEADERS | DRAWN:
            raise PictureError(f"{where}: unparsed line (a symbol holds {''.join(sorted(DRAWN))} records)")
        i = _blanks_after(text, i + 1)
        if tag == "T":
            if text[i:i + 1] != "{":
                raise PictureError(f"{where}: T without its {{string}}")
            label, i = _braced(text, i, where)
        brace, eol = text.find("{", i), text.find("\n", i)
        if brace < 0 or 0 <= eol < brace:
            raise PictureError(f"{where}: no {{property block}} on the line")
        numbers = _numbers(tag, text[i:brace].split(), where)
        body, i = _braced(text, brace, where)
        if tag in DRAWN:
            out.append(Record(tag, line, numbers, _props(body), label))
    return out


def _pin(sym: Path, r: Record) -> Pin:
    name = r.props.get("name", "")
    if not name:
        raise PictureError(f"{sym} line {r.line}: a pin box (layer {PIN_LAYER}) without a name=")
    x1, y1, x2, y2 = r.numbers[1:]
    return Pin(name, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def read_symbol(sym: Path) -> Symbol:
    """The symbol's drawn records and pins; PictureError when the file is missing or unparsed, a
    pin has no name or one name is two pins."""
    try:
        text = sym.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise PictureError(f"cannot read symbol {sym}: {e}") from e
    records = _records(sym, text)
    if not records:
        raise PictureError(f"{sym} draws nothing: no L, B, A, P or T line")
    pins = tuple(_pin(sym, r) for r in records if r.tag == "B" and int(r.numbers[0]) == PIN_LAYER)
    names = [p.name for p in pins]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise PictureError(f"{sym}: pin(s) {twice} drawn more than once")
    return Symbol(sym.stem, tuple(records), pins)


def symbol_pins(sym: Path) -> list[str]:
    """The names of the symbol's pins, in the file's order: the names symbol_png writes."""
    return [p.name for p in read_symbol(sym).pins]


def _shown(r: Record, symbol: Symbol) -> str | None:
    """A T's string as the placed symbol shows it: @symname is the symbol's name; a string with
    any other @ field is the instance's (its name, its parameters) and is left out."""
    text = r.text.replace("@symname", symbol.name)
    return None if "@" in text else text


def _extent(symbol: Symbol) -> tuple[float, float, float, float]:
    xs, ys = [], []
    for r in symbol.records:
        n = r.numbers
        if r.tag in "LB":
            xs += [n[1], n[3]]
            ys += [n[2], n[4]]
        elif r.tag == "A":
            xs += [n[1] - n[3], n[1] + n[3]]
            ys += [n[2] - n[3], n[2] + n[3]]
        elif r.tag == "P":
            xs += list(n[2::2])
            ys += list(n[3::2])
        else:
            xs.append(n[0])
            ys.append(n[1])
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def _text(ax, x: float, y: float, s: str, rot: int, flip: int, size_pt: float, props: dict) -> None:
    """A string at xschem's anchor (x, y down): it hangs below the anchor and runs to its right
    (to its left when flipped), turned clockwise by rot quarter turns; turned half round it is kept
    readable, its anchor at the other corner, as xschem draws it."""
    back = (rot % 4) >= 2
    ha = "center" if props.get("hcenter") == "true" else ("right" if bool(flip) != back else "left")
    va = "center" if props.get("vcenter") == "true" else ("bottom" if back else "top")
    ax.text(x, -y, s, fontsize=size_pt, rotation=-90 * (rot % 2), rotation_mode="anchor", ha=ha, va=va,
            color=TEXT_COLOUR, clip_on=False)


def _shape(ax, patches, r: Record) -> None:
    n, colour = r.numbers, PIN_COLOUR if int(r.numbers[0]) == PIN_LAYER else BODY_COLOUR
    if r.tag == "L":
        ax.plot([n[1], n[3]], [-n[2], -n[4]], color=colour, lw=LINE_PT, solid_capstyle="round")
    elif r.tag == "B":
        pin = colour == PIN_COLOUR
        ax.add_patch(patches.Rectangle((min(n[1], n[3]), -max(n[2], n[4])), abs(n[3] - n[1]), abs(n[4] - n[2]),
                                       facecolor=colour if pin else "none", edgecolor=colour, lw=LINE_PT))
    elif r.tag == "A":
        # xschem's angles turn counter-clockwise as seen, which y up keeps
        start, end = sorted((n[4], n[4] + n[5]))
        ax.add_patch(patches.Arc((n[1], -n[2]), 2 * n[3], 2 * n[3], theta1=start, theta2=end,
                                 color=colour, lw=LINE_PT))
    else:
        points = list(zip(n[2::2], [-y for y in n[3::2]]))
        fill = r.props.get("fill") == "true"
        ax.add_patch(patches.Polygon(points, closed=False, fill=fill, facecolor=colour if fill else "none",
                                     edgecolor=colour, lw=LINE_PT))


def symbol_figure(plt, symbol: Symbol):
    """The symbol on a white page, y up, one xschem unit as long on both axes, its texts at
    xschem's size; every pin named once, at the T line carrying its name when there is one, else
    beside its box. Returns the figure."""
    from matplotlib import patches   # matplotlib loads (after pyplot set its cache) only to draw
    x0, y0, x1, y1 = _extent(symbol)
    span = max(x1 - x0, y1 - y0)
    fig = plt.figure(figsize=(FIG_IN * (x1 - x0) / span, FIG_IN * (y1 - y0) / span), facecolor="white")
    ax = fig.add_axes((0, 0, 1, 1))
    ax.set_xlim(x0, x1)
    ax.set_ylim(-y1, -y0)
    ax.set_axis_off()
    pt_per_unit = 72 * FIG_IN / span
    pin_names = {p.name for p in symbol.pins}
    labels: dict[str, Record] = {}
    for r in symbol.records:
        if r.tag != "T":
            _shape(ax, patches, r)
            continue
        shown = _shown(r, symbol)
        if shown in pin_names and shown not in labels:
            labels[shown] = r
        elif shown is not None:
            _text(ax, *r.numbers[:2], shown, int(r.numbers[2]), int(r.numbers[3]),
                  TEXT_EM * r.numbers[4] * pt_per_unit, r.props)
    for p in symbol.pins:
        r = labels.get(p.name)
        x, y, rot, flip, size = r.numbers[:5] if r else (p.box[2] + 3, p.box[1] - 12, 0, 0, 0.2)
        _text(ax, x, y, p.name, int(rot), int(flip), TEXT_EM * size * pt_per_unit, r.props if r else {})
    return fig


def checked_png(path: Path) -> Path:
    """path, when it holds a PNG under PNG_MAX_BYTES; else PictureError."""
    if not path.is_file():
        raise PictureError(f"no picture written at {path}")
    with path.open("rb") as f:
        head = f.read(len(PNG_SIGNATURE))
    if head != PNG_SIGNATURE:
        raise PictureError(f"{path} is not a PNG")
    size = path.stat().st_size
    if size >= PNG_MAX_BYTES:
        raise PictureError(f"{path} is {size} bytes: a committed picture stays under {PNG_MAX_BYTES}")
    return path


def symbol_png(sym: Path, out: Path) -> Path:
    """A PNG at out of the xschem symbol sym (matplotlib's cache in out's folder, never HOME)."""
    symbol = read_symbol(sym)
    plt = pyplot(out.parent)
    fig = symbol_figure(plt, symbol)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        fig.savefig(out, dpi=DPI, metadata=PNG_METADATA, bbox_inches="tight", pad_inches=0.1)
    except OSError as e:
        raise PictureError(f"symbol picture not written at {out}: {e}") from e
    finally:
        plt.close(fig)
    return checked_png(out)


# ---------------------------------------------------------------- the layout

LAYOUT_SCRIPT = REPO / "signoff" / "layout_png.py"


def _klayout_run() -> tuple[list[str], dict[str, str], Path]:
    """The Python with the klayout module, the environment the Makefile gives KLayout (PDK_ROOT,
    KLAYOUT_PATH) and the kit's layer properties."""
    python = Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
    if not python.is_file():
        raise PictureError(f"no Python with the klayout module at {python} (PYTHON_EXE)")
    try:
        env = kit.tool_env()
        tech = kit.kit_root() / "libs.tech" / "klayout"
    except kit.KitError as e:
        raise PictureError(str(e)) from e
    lyp = tech / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise PictureError(f"no layer properties {lyp} in the kit")
    return [str(python), str(LAYOUT_SCRIPT)], {**env, "KLAYOUT_PATH": str(tech)}, lyp


def _read_size(path: Path, cell: str) -> tuple[float, float]:
    try:
        size = json.loads(path.read_text())
        w, h = float(size["width_um"]), float(size["height_um"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise PictureError(f"layout_png.py left no readable size in {path}: {e}") from e
    if size.get("cell") != cell or not (w > 0 and h > 0):
        raise PictureError(f"layout_png.py's size in {path} is not a size of {cell}: {size}")
    return w, h


def layout_png(gds: Path, out: Path, cell: str) -> tuple[Path, tuple[float, float]]:
    """A PNG at out of cell in gds (the kit's layer colours, framed on its prBoundary) and the
    cell's (width, height) in um read from that prBoundary. PictureError when the GDS is missing
    or unreadable, holds no cell of that name, more than one top cell, or no prBoundary in the
    cell, or when KLayout fails."""
    if not gds.is_file():
        raise PictureError(f"no GDS file {gds} (`make gds` or `make signoff` writes it)")
    argv, env, lyp = _klayout_run()
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=".layout_png.") as tmp:
        png, size_json = Path(tmp) / out.name, Path(tmp) / "size.json"
        # no time limit: what the page shows must not depend on how loaded the machine is
        proc = subprocess.run([*argv, str(gds), str(lyp), cell, str(png), str(size_json)], env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if proc.returncode != 0:
            said = (proc.stderr.strip() or proc.stdout.strip())[-2000:]
            raise PictureError(f"layout_png.py exit {proc.returncode} on {gds}: {said}")
        size = _read_size(size_json, cell)
        os.replace(checked_png(png), out)
    return out, size
