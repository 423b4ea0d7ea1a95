"""The committed datasheet (docs/datasheet) against this CI run: every figure it prints held
against the run's records, and the same check failing on the page with one value swapped between
two rows and with a row's best figure printed as its worst; the committed CACE export read back by
CACE's own loader and held against the spec and the run. The README shows the sheet's first table
as committed. (That the whole committed sheet equals the one made from this run is checked
after pytest by `make test`: `udamp sheet --from build/ci --against docs/datasheet`, since the
sheet's unmet list needs pytest's outcomes.)

Named test_zz_ because it reads the records the other test files write (tests/test_flow.py the
lab 3 suite and the sign-off): pytest runs files in name order."""
import os
import re

import pytest

from udamp import readme, report, spec as specmod, unmet
from udamp.sheet import cace, check, flow, markdown as md
from udamp.spec import REPO

SPEC = specmod.load()
RUN = REPO / "build" / "ci"
SHEET = REPO / "docs" / "datasheet"
REPORT = RUN / "sheet_check.txt"


@pytest.fixture(scope="module")
def run_records():
    records = unmet.read_run(RUN).records
    assert records, f"no figure records in {RUN / unmet.FIGURES}: tests/test_flow.py (make test) writes them"
    return records


@pytest.fixture(scope="module")
def committed():
    page = SHEET / flow.PAGE
    assert page.is_file(), f"no committed datasheet {page}: make sheet after make test, then commit it"
    return page.read_text()


def _row(text: str, name: str) -> list[str]:
    return next(r for r in check.table_rows(check.section(text, md.MAIN_HEADING)) if r[0] == f"`{name}`")


def _replace_row(text: str, name: str, cells: list[str]) -> str:
    return text.replace("| " + " | ".join(_row(text, name)) + " |", "| " + " | ".join(cells) + " |", 1)


def test_every_figure_of_the_committed_sheet_is_this_runs(run_records, committed):
    problems = check.hold(committed, SPEC, run_records)
    lines = [f"== docs/datasheet/{flow.PAGE} held against this run's records ({len(run_records)} records)",
             *(f"problem: {p}" for p in problems),
             f"sheet: {'every figure held' if not problems else f'{len(problems)} problems'}"]
    REPORT.write_text("\n".join(lines) + "\n\n")
    assert not problems, "\n".join(problems[:20]) + "\nmake sheet after make test, then commit docs/datasheet"


def test_the_committed_sheet_with_two_rows_values_swapped_fails(run_records, committed):
    a, b = _row(committed, "gain_db"), _row(committed, "cmrr_db")
    swapped = _replace_row(_replace_row(committed, "gain_db", a[:4] + b[4:8] + a[8:]), "cmrr_db", b[:4] + a[4:8] + b[8:])
    problems = check.hold(swapped, SPEC, run_records)
    assert any(p.startswith("gain_db:") for p in problems) and any(p.startswith("cmrr_db:") for p in problems)


def _judged(records, name: str) -> list:
    """A row's records as the sheet judges it: the spec's supply, no sweep step."""
    return [r for r in records if r.figure == name and r.vdd is None and not r.sweep]


def _point(r) -> str:
    return f"{r.corner} {r.temp:g} C{' post-layout' if r.stage == report.POST else ''} ({r.bench})"


@pytest.mark.parametrize("name", ["supply_current_a", "ugb_hz"])
def test_the_committed_sheet_with_a_best_figure_as_the_worst_fails(run_records, committed, name):
    row = SPEC.rows[name]
    best = (max if row.sense == "min" else min)(_judged(run_records, name), key=lambda r: r.value)
    c = _row(committed, name)
    planted = _replace_row(committed, name, c[:5] + [report.eng(best.value, row.unit), _point(best)] + c[7:])
    assert any(p.startswith(f"{name}: worst") for p in check.hold(planted, SPEC, run_records))


@pytest.fixture(scope="module")
def cace_read(tmp_path_factory):
    """CACE's own loader (cace.parameter first: it registers CACE's tools; matplotlib's cache out
    of HOME)."""
    os.environ.setdefault("MPLCONFIGDIR", str(tmp_path_factory.mktemp("mpl")))
    import cace.parameter  # noqa: F401
    from cace.common.cace_read import cace_read_yaml
    return cace_read_yaml


def test_the_committed_cace_export_reads_back_and_holds_the_spec_and_the_run(run_records, cace_read):
    path = SHEET / flow.EXPORT
    assert path.is_file(), f"no committed export {path}: make sheet after make test"
    assert cace.held_file(path, SPEC, cace_read) == []
    params = cace_read(str(path))["parameters"]
    for name, row in SPEC.rows.items():
        mine = _judged(run_records, name)
        worst = (min if row.sense == "min" else max)(mine, key=lambda r: r.value)
        typ = next(r for r in mine if (r.bench, r.corner, r.temp, r.stage) ==
                   (row.bench, SPEC.nominal_corner, float(SPEC.lab3.rz_temp), report.PRE))
        m = params[name]["measured"]
        assert check.within_digits(m["worst"], worst.value) and m["where"] == _point(worst), name
        assert check.within_digits(m["typical"], typ.value), name


def test_the_readme_shows_the_committed_sheets_first_table(committed):
    text = (REPO / "README.md").read_text()
    start = text.index(readme.SHEET_OPEN) + len(readme.SHEET_OPEN)
    shown = text[start:text.index(readme.SHEET_CLOSE)].strip()
    assert shown == md.first_table(committed), "make readme after make sheet"
    for png in re.findall(r"\]\((docs/datasheet/[\w.]+\.png)\)", text):
        assert (REPO / png).is_file(), png
