"""The datasheet's pictures (udamp.sheet.pictures). The symbol: cells/udamp_ota.sym drawn, its pins
held against the spec's both ways (a pin removed, a pin added), every pin written once, garbled and
missing files refused. The layout: small GDS files written here (tests/fixtures/sheet/small_gds.py)
rendered by signoff/layout_png.py, the size read from the prBoundary and not from the extent, a
missing boundary, a second top cell, a wrong cell name, a garbled or missing GDS, a missing Python
or kit refused; the cell itself drawn by `make gds` in a scratch folder and its size held against
the sign-off's read-back (signoff/gds_facts.py). Each picture is a PNG under 200 kB, the same bytes
on a second run, and HOME (an empty folder here) stays empty. Key lines go to
build/ci/sheet_pictures.txt."""
import os
import subprocess
import time
from pathlib import Path

import pytest

from udamp import layout_flow, spec as specmod
from udamp.plots import pyplot
from udamp.sheet import pictures
from udamp.sheet.pictures import PictureError
from udamp.spec import REPO

SPEC = specmod.load()
CELL_SYMBOL = REPO / "cells" / "udamp_ota.sym"
SMALL_GDS = Path(__file__).parent / "fixtures" / "sheet" / "small_gds.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")   # the Makefile's default
SUMMARY = REPO / "build" / "ci"
REPORT: dict[str, str] = {}


def _keep(section: str, text: str) -> None:
    """build/ci/sheet_pictures.txt, rewritten with each section a test adds (in the order they ran)."""
    REPORT[section] = text.rstrip()
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / "sheet_pictures.txt").write_text("\n".join(f"== {k}\n{v}" for k, v in REPORT.items()) + "\n\n")


def _timed(fn, *args):
    t0 = time.monotonic()
    out = fn(*args)
    return out, time.monotonic() - t0


@pytest.fixture
def home(tmp_path, monkeypatch) -> Path:
    """An empty HOME for the test; _untouched(home) holds it empty afterwards."""
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder


def _untouched(home: Path) -> None:
    written = sorted(str(p.relative_to(home)) for p in home.rglob("*"))
    assert not written, f"written into HOME: {written}"


def _against_spec(pins: list[str]) -> tuple[list[str], list[str]]:
    """(the spec's pins the symbol lacks, the symbol's pins the spec lacks); both empty when they hold."""
    return [p for p in SPEC.pins if p not in pins], [p for p in pins if p not in SPEC.pins]


# ---------------------------------------------------------------- the symbol

def _sym_copy(tmp_path: Path, edit) -> Path:
    """cells/udamp_ota.sym with edit(lines) applied (it must change them), as tmp_path/udamp_ota.sym."""
    lines = CELL_SYMBOL.read_text().splitlines()
    changed = edit(list(lines))
    assert changed != lines, "the edit did not change the symbol"
    out = tmp_path / "udamp_ota.sym"
    out.write_text("\n".join(changed) + "\n")
    return out


def _pin_line(lines: list[str], name: str) -> int:
    return next(k for k, l in enumerate(lines) if l.startswith("B 5 ") and f"name={name} " in l)


def _drawn_texts(sym: Path, folder: Path) -> list[str]:
    plt = pyplot(folder)
    fig = pictures.symbol_figure(plt, pictures.read_symbol(sym))
    texts = [t.get_text() for t in fig.axes[0].texts]
    plt.close(fig)
    return texts


def test_the_symbol_picture_names_the_spec_pins(tmp_path, home):
    out = tmp_path / "pictures" / "udamp_ota_symbol.png"
    png, seconds = _timed(pictures.symbol_png, CELL_SYMBOL, out)
    first = png.read_bytes()
    assert png == out and first.startswith(pictures.PNG_SIGNATURE)
    assert len(first) < 200_000, f"{png}: {len(first)} bytes, a committed picture stays under 200 kB"
    pins = pictures.symbol_pins(CELL_SYMBOL)
    assert len(pins) == len(set(pins))
    assert _against_spec(pins) == ([], []), f"symbol pins {pins} against spec pins {list(SPEC.pins)}"
    assert pictures.symbol_png(CELL_SYMBOL, out).read_bytes() == first, "a second run drew other bytes"
    _untouched(home)
    _keep("symbol (cells/udamp_ota.sym)", f"pins drawn: {' '.join(pins)} (spec: {' '.join(SPEC.pins)})\n"
          f"PNG {len(first)} bytes in {seconds:.2f} s, the same bytes on a second run, HOME untouched")


def test_every_pin_is_written_once_and_no_template_field(tmp_path):
    texts = _drawn_texts(CELL_SYMBOL, tmp_path)
    assert {p: texts.count(p) for p in SPEC.pins} == {p: 1 for p in SPEC.pins}, texts
    assert "udamp_ota" in texts, "@symname is shown as the symbol's name"
    assert not [t for t in texts if "@" in t], texts


def test_a_pin_removed_draws_one_name_less_and_fails_the_spec(tmp_path):
    sym = _sym_copy(tmp_path, lambda lines: [l for k, l in enumerate(lines)
                                             if k != _pin_line(lines, "en") and not l.startswith("T {en} ")])
    pins = pictures.symbol_pins(sym)
    assert len(pins) == len(SPEC.pins) - 1
    assert _against_spec(pins) == (["en"], [])
    assert "en" not in _drawn_texts(sym, tmp_path)
    assert pictures.symbol_png(sym, tmp_path / "less.png").is_file()


def test_a_pin_added_draws_one_name_more_and_fails_the_spec(tmp_path):
    added = "B 5 77.5 97.5 82.5 102.5 {name=trim dir=in}"
    sym = _sym_copy(tmp_path, lambda lines: lines + [added])
    pins = pictures.symbol_pins(sym)
    assert len(pins) == len(SPEC.pins) + 1
    assert _against_spec(pins) == ([], ["trim"])
    assert _drawn_texts(sym, tmp_path).count("trim") == 1


def test_a_box_line_missing_a_coordinate_is_refused(tmp_path):
    def drop_last_coordinate(lines):
        k = _pin_line(lines, "in_pos")
        words = lines[k].split(" ")
        lines[k] = " ".join(words[:5] + words[6:])
        return lines

    sym = _sym_copy(tmp_path, drop_last_coordinate)
    line = _pin_line(CELL_SYMBOL.read_text().splitlines(), "in_pos") + 1
    for fn, args in ((pictures.symbol_pins, (sym,)), (pictures.symbol_png, (sym, tmp_path / "garbled.png"))):
        with pytest.raises(PictureError, match=rf"line {line} .*B takes 5 numbers, found 4"):
            fn(*args)
    assert not (tmp_path / "garbled.png").exists()


def test_a_missing_symbol_is_refused(tmp_path):
    for fn, args in ((pictures.symbol_pins, (tmp_path / "no.sym",)),
                     (pictures.symbol_png, (tmp_path / "no.sym", tmp_path / "no.png"))):
        with pytest.raises(PictureError, match="cannot read symbol"):
            fn(*args)
    assert not (tmp_path / "no.png").exists()


@pytest.mark.parametrize("edit, reason", [
    (lambda ls: ls + ["N 0 0 10 0 {lab=x}"], "unparsed line"),
    (lambda ls: ls + ["B 5 0 0 5 5 {dir=in}"], "pin box .* without a name="),
    (lambda ls: ls + ["B 5 200 0 205 5 {name=out dir=out}"], r"pin\(s\) \['out'\] drawn more than once"),
    (lambda ls: ls + ["L 4 0 0 10 0"], "no {property block} on the line"),
    (lambda ls: ls + ["T {unclosed 0 0 0 0 0.2 0.2 {}"], "never closed"),
    (lambda ls: ls + ["L 4 0 0 ten 0 {}"], "not a number"),
    (lambda ls: ls + ["P 4 1 0 0 {}"], "P takes a layer and a count of 2 or more points"),
    (lambda ls: [l for l in ls if l[:1] not in "LBAPT"], "draws nothing"),
])
def test_an_unusable_symbol_is_refused(tmp_path, edit, reason):
    with pytest.raises(PictureError, match=reason):
        pictures.symbol_pins(_sym_copy(tmp_path, edit))


def test_a_picture_at_the_size_limit_is_refused(tmp_path):
    limit = pictures.PNG_MAX_BYTES
    assert limit == 200_000
    under, at = tmp_path / "under.png", tmp_path / "at.png"
    for path, size in ((under, limit - 1), (at, limit)):
        path.write_bytes(pictures.PNG_SIGNATURE + bytes(size - len(pictures.PNG_SIGNATURE)))
    assert pictures.checked_png(under) == under
    with pytest.raises(PictureError, match="200000 bytes"):
        pictures.checked_png(at)
    (tmp_path / "text.png").write_text("not a picture")
    with pytest.raises(PictureError, match="not a PNG"):
        pictures.checked_png(tmp_path / "text.png")
    with pytest.raises(PictureError, match="no picture written"):
        pictures.checked_png(tmp_path / "none.png")


# ---------------------------------------------------------------- the layout

def _small_gds(tmp_path: Path, case: str) -> Path:
    gds = tmp_path / f"{case}.gds"
    proc = subprocess.run([PYTHON_EXE, str(SMALL_GDS), str(gds), case], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    assert proc.returncode == 0 and gds.is_file(), f"{PYTHON_EXE} {SMALL_GDS}: {proc.stderr}"
    return gds


def test_the_size_is_read_from_the_boundary_not_the_extent(tmp_path, home):
    gds = _small_gds(tmp_path, "boundary")
    folder = tmp_path / "pictures"
    (png, size), seconds = _timed(pictures.layout_png, gds, folder / "small.png", "small")
    assert size == (10.0, 20.0), f"size {size}: the Metal1 box makes the extent 12 x 21 um"
    first = pictures.checked_png(png).read_bytes()
    assert pictures.layout_png(gds, png, "small")[0].read_bytes() == first, "a second run drew other bytes"
    assert sorted(os.listdir(folder)) == ["small.png"], "the script's scratch folder was left behind"
    _untouched(home)
    _keep("layout of a small GDS (prBoundary 10 x 20 um, Metal1 past it)",
          f"size read {size[0]:g} x {size[1]:g} um; PNG {len(first)} bytes in {seconds:.2f} s, "
          "the same bytes on a second run, HOME untouched")


@pytest.mark.parametrize("case, cell, reason", [
    ("no_boundary", "small", r"no prBoundary \(189/0\) shape in cell small"),
    ("sub_boundary", "small", r"no prBoundary \(189/0\) shape in cell small"),
    ("two_tops", "small", r"2 top cells \(other, small\)"),
    ("boundary", "udamp_ota", "no cell named udamp_ota"),
])
def test_an_unusable_layout_is_refused(tmp_path, home, case, cell, reason):
    gds = _small_gds(tmp_path, case)
    out = tmp_path / "pictures" / "layout.png"
    with pytest.raises(PictureError, match=reason):
        pictures.layout_png(gds, out, cell)
    assert not out.exists()
    _untouched(home)


def test_a_missing_or_garbled_gds_is_refused(tmp_path):
    out = tmp_path / "layout.png"
    with pytest.raises(PictureError, match="no GDS file"):
        pictures.layout_png(tmp_path / "none.gds", out, "small")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(_small_gds(tmp_path, "boundary").read_bytes()[:100])
    with pytest.raises(PictureError, match="cannot read"):
        pictures.layout_png(garbled, out, "small")
    assert not out.exists()


def test_a_missing_python_or_kit_is_refused(tmp_path, monkeypatch):
    gds = _small_gds(tmp_path, "boundary")
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python3"))
    with pytest.raises(PictureError, match="no Python with the klayout module"):
        pictures.layout_png(gds, tmp_path / "a.png", "small")
    monkeypatch.setenv("PYTHON_EXE", PYTHON_EXE)
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(PictureError, match="kit 'nokit' not found"):
        pictures.layout_png(gds, tmp_path / "b.png", "small")


def test_the_cell_drawn_by_make_gds(tmp_path, home, monkeypatch):
    """`make gds` into a scratch BUILD (about 3 s); the size held against gds_facts.py's boundary."""
    build = tmp_path / "build"
    # the layout generator runs under `klayout -zz`, which creates ~/.klayout: its own HOME
    monkeypatch.setenv("HOME", str(tmp_path / "make_home"))
    proc, t_make = _timed(layout_flow.run_make, "gds", build, {"BUILD": build})
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-3000:]
    monkeypatch.setenv("HOME", str(home))
    top = layout_flow.top_cell(layout_flow.read_facts(build / layout_flow.GDS_FACTS), SPEC.cell)
    assert top is not None and len(top["boundary_um"]) == 1, f"gds_facts.py: {top and top['boundary_um']}"
    x0, y0, x1, y1 = top["boundary_um"][0]
    (png, size), t_png = _timed(pictures.layout_png, build / f"{SPEC.cell}.gds",
                                tmp_path / "pictures" / "udamp_ota_layout.png", SPEC.cell)
    assert size == pytest.approx((x1 - x0, y1 - y0), abs=1e-4), f"gds_facts.py's boundary {top['boundary_um']}"
    nbytes = pictures.checked_png(png).stat().st_size
    _untouched(home)
    _keep("layout of udamp_ota (make gds in a scratch BUILD)",
          f"make gds {t_make:.1f} s; size read {size[0]:g} x {size[1]:g} um "
          f"(gds_facts.py: {x1 - x0:g} x {y1 - y0:g} um); PNG {nbytes} bytes in {t_png:.2f} s, HOME untouched")
