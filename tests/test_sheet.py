"""udamp sheet's tables and its two checks on records made here: the worst of each row and of each
information figure in both orders of unequal inputs, the typical point, "not measured" for what no
record holds; the page held against its records (a value swapped between two rows, a min printed
for a max, a section or a row left out, a cell garbled: each fails); the committed page against a
regenerated one (a stale number fails); the command's refusals."""
import dataclasses
import json
import re
import subprocess
import sys

import pytest

from udamp import report, spec as specmod
from udamp.report import POST, PRE, Record
from udamp.sheet import check, figures as fig, markdown as md

SPEC = specmod.load()
REPORT = specmod.REPO / "build" / "ci" / "sheet_command.txt"   # the command's CI report
CORNERS = tuple(SPEC.corners)
MC_CORNERS = (SPEC.nominal_corner, *SPEC.extreme_corners)
TEMPS = tuple(float(t) for t in SPEC.temps)
LAB_TEMP = float(SPEC.lab3.rz_temp)


def rec(figure: str, corner: str, temp: float, value, bench: str | None = None, stage: str = PRE,
        sweep: str = "") -> Record:
    row = SPEC.rows.get(figure)
    bench = bench or (row.bench if row else "x")
    if row is None or sweep or bench != row.bench:
        return Record(bench, figure, corner, temp, value, None, specmod.unit_of(figure), "", "info", None, False,
                      stage=stage, sweep=sweep)
    return Record(bench, figure, corner, temp, value, row.limit, row.unit, row.sense, row.kind, row.passes(value),
                  False, row.op, stage)


def _inside(name: str, k: int) -> float:
    """A figure inside the row's limit, a little further in for each k."""
    row = SPEC.rows[name]
    return row.limit * (1.2 + 0.05 * k) if row.sense == "min" else row.limit * (0.5 - 0.02 * k)


def full_records() -> list[Record]:
    """Every figure the page prints, at every point a complete run measures it (the Monte Carlo
    benches at the nominal and extreme corners, the THD sweeps, the sign-off's points after
    extraction), each value distinct."""
    out, k = [], 0
    for corner in CORNERS:
        for temp in TEMPS:
            k += 1
            mc = corner in MC_CORNERS
            out += [rec(name, corner, temp, _inside(name, k)) for name, row in SPEC.rows.items()
                    if mc or row.bench not in SPEC.mc_benches]
            out += [rec(name, corner, temp, 1e-3 * k + i * 1e-5, bench=info.bench)
                    for i, (name, info) in enumerate(SPEC.lab3.information.items()) if name not in SPEC.rows]
            if mc:
                out += [rec(f"{s}_{f}", corner, temp, (10 + k) * (j + 2) * 1e-4 * (i + 1), bench="ol_mc")
                        for i, f in enumerate(fig.MC_FIGURES) for j, s in enumerate(fig.MC_STATS)]
                out.append(rec("pelgrom_sigma_v", corner, temp, 1.1e-3 + k * 1e-6, bench="offset_mc"))
    sw = SPEC.lab3.thd_sweep
    steps = dict.fromkeys([(sw.sweep_freq_hz, v) for v in sw.vpp] + [(f, sw.sweep_vpp) for f in sw.freq_hz])
    for i, (f, v) in enumerate(steps):
        tag = f"thd_freq_hz={f:g} thd_vpp={v:g}"
        out += [rec("thd_pct", "typ", LAB_TEMP, 0.01 * (i + 1), sweep=tag),
                rec("thd_pct_xchk", "typ", LAB_TEMP, 0.011 * (i + 1), bench="thd", sweep=tag)]
    for i, (corner, temp) in enumerate(SPEC.post_points):
        for name in SPEC.post_rows:
            out += [rec(name, corner, float(temp), _inside(name, 20 + i), stage=POST),
                    rec(name, corner, float(temp), _inside(name, 30 + i), bench="tian", stage=POST),
                    rec(name, corner, float(temp), _inside(name, 40 + i), bench="tian")]
    return out


def page(records) -> str:
    none = {n: "not measured: made in a test" for n in ("bode", "rz_sweep", "noise", "thd_sweeps", "steps",
                                                        "mc_histograms")}
    return md.render(md.Page(SPEC, ["test"], none, {"symbol": "not measured: test", "layout": "not measured: test"},
                             None, "none given", None, [("ngspice", "45")], "kit", {"mc_samples": 4, "mc_seed": 1}),
                     records)


# --- the tables ----------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_min_row_is_its_lowest_and_of_a_max_row_its_highest_in_either_order(order):
    recs = [rec("gain_db", "slow", 125.0, 65.0), rec("gain_db", "fast", -40.0, 75.0),
            rec("supply_current_a", "slow", 125.0, 90e-6), rec("supply_current_a", "fast", -40.0, 120e-6)][::order]
    rows = {m.row.name: m for m in fig.main_rows(SPEC, recs)}
    assert (rows["gain_db"].worst.value, rows["gain_db"].worst.corner) == (65.0, "slow")
    assert (rows["supply_current_a"].worst.value, rows["supply_current_a"].worst.corner) == (120e-6, "fast")
    assert rows["gain_db"].margin == pytest.approx(5.0)
    assert rows["supply_current_a"].margin == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_an_information_figure_follows_the_specs_direction_in_either_order(order):
    lows = [n for n, i in SPEC.lab3.information.items() if i.worse == "min"]
    highs = [n for n, i in SPEC.lab3.information.items() if i.worse == "max"]
    low, high = lows[0], highs[0]
    recs = [rec(low, "slow", 125.0, 50.0, bench=SPEC.lab3.information[low].bench),
            rec(low, "fast", -40.0, 90.0, bench=SPEC.lab3.information[low].bench),
            rec(high, "slow", 125.0, 1e-6, bench=SPEC.lab3.information[high].bench),
            rec(high, "fast", -40.0, 3e-6, bench=SPEC.lab3.information[high].bench)][::order]
    rows = {i.name: i for i in fig.info_rows(SPEC, recs)}
    assert rows[low].worst.value == 50.0 and rows[high].worst.value == 3e-6


def _everywhere(name: str, value: float) -> list[Record]:
    """The row at every point a complete run measures it with its own bench."""
    return [rec(name, c, t, value, stage=stage) for c, t, stage in fig.expected_points(SPEC, SPEC.rows[name])]


def test_a_row_past_its_limit_fails_and_one_just_inside_passes():
    for name, row in SPEC.rows.items():
        step = 1e-6 * abs(row.limit)
        outside = row.limit - step if row.sense == "min" else row.limit + step
        inside = row.limit + step if row.sense == "min" else row.limit - step
        bad = fig.main_rows(SPEC, _everywhere(name, inside) + [rec(name, "slow", 125.0, outside, bench="tian")])
        good = fig.main_rows(SPEC, _everywhere(name, inside))
        assert [m.verdict for m in bad if m.row.name == name] == ["FAIL"], name
        assert [m.verdict for m in good if m.row.name == name] == ["pass"], name
        assert [m.margin < 0 for m in bad if m.row.name == name] == [True], name


def test_a_row_not_measured_at_every_point_is_incomplete_never_pass():
    for name, row in SPEC.rows.items():
        points = sorted(fig.expected_points(SPEC, row))
        inside = row.limit * (1.5 if row.sense == "min" else 0.5)
        recs = [rec(name, c, t, inside, stage=stage) for c, t, stage in points[1:]]
        (m,) = [m for m in fig.main_rows(SPEC, recs) if m.row.name == name]
        assert m.verdict == f"incomplete ({len(points) - 1} of {len(points)} points)", name
        # a second method at the missing point does not stand in for the row's own bench
        c, t, stage = points[0]
        (m,) = [m for m in fig.main_rows(SPEC, recs + [rec(name, c, t, inside, bench="tian", stage=stage)])
                if m.row.name == name]
        assert m.verdict.startswith("incomplete"), name


def test_the_strict_row_fails_at_its_limit():
    (name,) = [n for n, r in SPEC.rows.items() if r.strict]
    (m,) = [m for m in fig.main_rows(SPEC, [rec(name, "typ", LAB_TEMP, SPEC.rows[name].limit)]) if m.row.name == name]
    assert m.verdict == "FAIL"


def test_a_figure_no_record_holds_is_printed_as_not_measured():
    text = page([rec("gain_db", "typ", LAB_TEMP, 70.0)])
    line = _figure_line(text, md.MAIN_HEADING, "ugb_hz")
    assert line.count(md.NOT_MEASURED) == 5 and line.endswith("| 0 | not measured | not measured |")
    assert ("| `gain_db` | >= 60 dB | binding | - | 70 dB | 70 dB | typ 27 C (ol) | 1 | +10 dB | "
            "incomplete (1 of 18 points) |") in check.section(text, md.MAIN_HEADING)


def test_the_sign_offs_second_run_of_a_point_is_one_measurement():
    recs = [rec("gain_db", "typ", LAB_TEMP, 70.0), rec("gain_db", "typ", LAB_TEMP, 70.0),
            rec("gain_db", "typ", LAB_TEMP, 70.5, stage=POST)]
    (m,) = [m for m in fig.main_rows(SPEC, recs) if m.row.name == "gain_db"]
    assert m.points == 2


def test_pre_and_post_layout_at_every_sign_off_point_and_bench():
    rows = fig.pre_post(SPEC, full_records())
    assert {(p.name, p.corner, p.temp, p.bench) for p in rows} == {
        (n, c, float(t), b) for n in SPEC.post_rows for c, t in SPEC.post_points for b in (SPEC.rows[n].bench, "tian")}
    assert all(p.pre is not None and p.post is not None for p in rows)


# --- the page held against its records -----------------------------------------------------------

def _cells(text: str, name: str, heading: str = md.MAIN_HEADING) -> list[str]:
    return next(r for r in check.table_rows(check.section(text, heading)) if r[0] == f"`{name}`")


def _set_cells(text: str, name: str, cells: list[str], heading: str = md.MAIN_HEADING) -> str:
    return _with_cells(text, "| " + " | ".join(_cells(text, name, heading)) + " |", cells)


def _figure_line(text: str, heading: str, name: str) -> str:
    """The first table line of the section under heading whose first cell is the figure name."""
    return next(l for l in check.section(text, heading).splitlines() if l.startswith(f"| `{name}`"))


def _line_cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _with_cells(text: str, line: str, cells: list[str]) -> str:
    """text with its table line `line` printed with `cells` instead."""
    assert text.count(line) == 1
    return text.replace(line, "| " + " | ".join(cells) + " |")


def test_a_page_made_from_the_records_holds_against_them():
    recs = full_records()
    assert check.hold(page(recs), SPEC, recs) == []


def test_a_worst_figure_swapped_between_two_rows_fails():
    recs = full_records()
    text = page(recs)
    a, b = _cells(text, "gain_db"), _cells(text, "cmrr_db")    # both in dB: every cell still reads
    swapped = _set_cells(_set_cells(text, "gain_db", a[:5] + b[5:7] + a[7:]), "cmrr_db", b[:5] + a[5:7] + b[7:])
    problems = check.hold(swapped, SPEC, recs)
    assert any(p.startswith("gain_db: worst") for p in problems) and any(p.startswith("cmrr_db: worst") for p in problems)


def test_a_typical_figure_swapped_between_two_rows_fails():
    recs = full_records()
    text = page(recs)
    a, b = _cells(text, "gain_db"), _cells(text, "cmrr_db")
    swapped = _set_cells(_set_cells(text, "gain_db", a[:4] + [b[4]] + a[5:]), "cmrr_db", b[:4] + [a[4]] + b[5:])
    assert any(p.startswith("gain_db: typical") for p in check.hold(swapped, SPEC, recs))


def _extreme_cells(recs, name: str, pick) -> list[str]:
    """The row's worst and where cells as the page would print them for the record pick chooses."""
    r = pick(fig.row_records(recs, name), key=lambda r: r.value)
    return [md.fmt(r.value, r.unit), fig.where(r)]


@pytest.mark.parametrize("name, wrong", [("supply_current_a", min), ("enable_time_s", min), ("gain_db", max),
                                         ("pm_deg", max)])
def test_the_best_figure_printed_as_the_worst_fails(name, wrong):
    recs = full_records()
    text = page(recs)
    c = _cells(text, name)
    planted = _set_cells(text, name, c[:5] + _extreme_cells(recs, name, wrong) + c[7:])
    assert any(p.startswith(f"{name}: worst") for p in check.hold(planted, SPEC, recs))


def test_an_information_figures_best_printed_as_its_worst_fails():
    recs = full_records()
    text = page(recs)
    heading = "## Information figures"
    for name, info in SPEC.lab3.information.items():
        c = _cells(text, name, heading)
        best = (max if info.worse == "min" else min)(report.information_records(SPEC, name, recs), key=lambda r: r.value)
        planted = _set_cells(text, name, c[:4] + [md.fmt(best.value, best.unit)] + c[5:6] + [fig.where(best)] + c[7:],
                             heading)
        assert any(p.startswith(f"{name}: worst") for p in check.hold(planted, SPEC, recs)), name


def test_a_verdict_a_limit_or_a_count_not_the_runs_fails():
    recs = full_records()
    text = page(recs)
    c = _cells(text, "pm_deg")
    for cells, what in ((c[:9] + ["FAIL"], "verdict"), ([c[0], ">= 55 deg"] + c[2:], "limit"),
                        (c[:7] + ["1"] + c[8:], "measurements"), (c[:2] + ["stretch"] + c[3:], "kind"),
                        (c[:3] + ["pm_freq_hz = 1"] + c[4:], "own conditions"),
                        (c[:8] + ["-" + c[8][1:]] + c[9:], "margin")):
        assert any(what in p for p in check.hold(_set_cells(text, "pm_deg", cells), SPEC, recs)), what


@pytest.mark.parametrize("heading", list(check.SECTIONS.values()))
def test_a_page_without_one_of_its_sections_fails(heading):
    recs = full_records()
    text = page(recs).replace("\n" + heading, "\n## something else")
    assert any(heading in p for p in check.hold(text, SPEC, recs))


def test_a_page_without_a_row_of_the_spec_fails():
    recs = full_records()
    text = page(recs)
    line = "| " + " | ".join(_cells(text, "offset_sigma_v")) + " |\n"
    assert any("offset_sigma_v" in p for p in check.hold(text.replace(line, ""), SPEC, recs))


def test_a_garbled_figure_cell_fails():
    recs = full_records()
    text = page(recs)
    c = _cells(text, "ugb_hz")
    problems = check.hold(_set_cells(text, "ugb_hz", c[:5] + ["1O.2 MHz"] + c[6:]), SPEC, recs)
    assert any("cannot read '1O.2 MHz'" in p for p in problems)


def test_a_monte_carlo_min_and_max_swapped_fails():
    recs = full_records()
    text = page(recs)
    line = _figure_line(text, "## Monte Carlo", "gain_db")
    cells = _line_cells(line)
    planted = _with_cells(text, line, cells[:3] + [cells[4], cells[3]])
    assert any("min of gain_db" in p for p in check.hold(planted, SPEC, recs))


def test_pre_and_post_layout_swapped_fails():
    recs = full_records()
    text = page(recs)
    line = _figure_line(text, "## Before and after extraction", "pm_deg")
    cells = _line_cells(line)
    planted = _with_cells(text, line, cells[:3] + [cells[4], cells[3]] + cells[5:])
    assert any(p.startswith("pm_deg ") for p in check.hold(planted, SPEC, recs))


def test_a_thd_sweep_step_swapped_fails():
    recs = full_records()
    text = page(recs)
    rows = check.table_rows(check.section(text, "## THD sweeps"))
    a, b = ("| " + " | ".join(r) + " |" for r in rows[:2])
    planted = text.replace(a, "@@").replace(b, a).replace("@@", b)
    ra, rb = rows[0], rows[1]
    planted = planted.replace("| " + " | ".join(rb) + " |", "| " + " | ".join(ra[:3] + rb[3:]) + " |")
    assert any(p.startswith("THD sweep") for p in check.hold(planted, SPEC, recs))


# --- committed against regenerated ---------------------------------------------------------------

def test_the_same_page_compares_equal():
    text = page(full_records())
    assert check.compare(text, text) == []


def test_a_stale_number_is_named_with_its_line():
    recs = full_records()
    text = page(recs)
    moved = [dataclasses.replace(r, value=r.value * 1.001) if r.figure == "ugb_hz" and r.corner == "slow"
             and r.temp == 125.0 and r.stage == PRE and r.bench == "ol" else r for r in recs]
    problems = check.compare(text, page(moved))
    assert problems and all(p.startswith("line ") for p in problems)
    assert any("ugb_hz" in p for p in problems)


def test_a_text_change_without_a_number_is_a_difference_too():
    text = page(full_records())
    problems = check.compare(text, text.replace("| pass |", "| FAIL |", 1))
    assert problems and any(p.startswith("+") for p in problems)


def test_a_line_left_out_changes_the_count_of_numbers():
    text = page(full_records())
    line = next(l for l in text.splitlines() if l.startswith("| `ugb_hz`"))
    assert any("numbers in the committed sheet" in p for p in check.compare(text, text.replace(line + "\n", "")))


def test_numbers_inside_names_are_not_figures():
    assert check.numbers("sg13g2 mos_tt udamp_ota 1.2 V, -40 C, 1.049e+07 V/s") == [
        (1, "1.2"), (1, "-40"), (1, "1.049e+07")]


# --- the command ---------------------------------------------------------------------------------

def _sheet(*argv, cwd=None):
    return subprocess.run([sys.executable, "-m", "udamp.cli", "sheet", *argv], capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL, cwd=cwd)


def test_a_missing_source_is_refused_and_nothing_is_written(tmp_path):
    proc = _sheet("--from", str(tmp_path / "none.json"), "--out", str(tmp_path / "sheet"))
    assert proc.returncode == 2 and "no such file or folder" in proc.stderr
    assert not (tmp_path / "sheet").exists()


def test_an_out_that_is_a_file_is_refused(tmp_path):
    (tmp_path / "records.json").write_text("[]")
    (tmp_path / "sheet").write_text("mine")
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"))
    assert proc.returncode == 2 and "is a file" in proc.stderr and (tmp_path / "sheet").read_text() == "mine"


@pytest.mark.parametrize("content, why", [("[{\"bench\": 1}]", "not figure records"), ("{oops", "not JSON"),
                                          ("{\"a\": 1}", "neither figure records")])
def test_a_garbled_source_is_refused(tmp_path, content, why):
    (tmp_path / "records.json").write_text(content)
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"))
    assert proc.returncode == 2 and why in proc.stderr, proc.stderr
    assert not (tmp_path / "sheet").exists()


def test_against_a_missing_committed_sheet_is_refused(tmp_path):
    (tmp_path / "records.json").write_text("[]")
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"),
                  "--against", str(tmp_path / "nothing"))
    assert proc.returncode == 2 and "--against" in proc.stderr and not (tmp_path / "sheet").exists()


def test_the_sheet_from_records_alone_says_what_it_did_not_measure(tmp_path):
    recs = full_records()
    (tmp_path / "records.json").write_text(json.dumps([dataclasses.asdict(r) for r in recs]))
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"),
                  "--gds", str(tmp_path / "no.gds"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("== udamp sheet --from records.json (records made in tests/test_sheet.py, no curves, no GDS)\n"
                      + proc.stderr + proc.stdout.replace(str(tmp_path), "<tmp>") + "\n")
    text = (tmp_path / "sheet" / "udamp_ota.md").read_text()
    assert "every figure held against the run" in proc.stdout
    for line in ("Bode plot of the open loop: not measured: no curves file given",
                 "layout (the signed-off GDS): not measured: no signed-off GDS",
                 "not measured: no run folder given"):
        assert line in text, line
    for step in range(1, 6):
        assert f"[{step}/5] " in proc.stderr
    # the records' own plots are drawn; what needs curves is not
    assert not (tmp_path / "sheet" / "rz_sweep.png").is_file()   # the records made here hold no Rz sweep
    assert (tmp_path / "sheet" / "thd_sweeps.png").is_file()
    assert not re.search(r"\bnan\b|missing", text)


def test_a_sheet_against_itself_with_one_number_moved_fails(tmp_path):
    recs = full_records()
    (tmp_path / "records.json").write_text(json.dumps([dataclasses.asdict(r) for r in recs]))
    args = ("--from", str(tmp_path / "records.json"), "--gds", str(tmp_path / "no.gds"))
    assert _sheet(*args, "--out", str(tmp_path / "a")).returncode == 0
    page_a = tmp_path / "a" / "udamp_ota.md"
    assert _sheet(*args, "--out", str(tmp_path / "b"), "--against", str(tmp_path / "a")).returncode == 0
    line = next(l for l in page_a.read_text().splitlines() if l.startswith("| `gain_db`"))
    page_a.write_text(page_a.read_text().replace(line, line.replace(" dB |", "1 dB |", 1)))
    proc = _sheet(*args, "--out", str(tmp_path / "b"), "--against", str(tmp_path / "a"))
    assert proc.returncode == 1 and "in the committed sheet" in proc.stdout, proc.stdout


# --- the hold's own limit: equal to the digits printed -------------------------------------------

@pytest.mark.parametrize("cell, unit, printed", [("19.31 MHz", "Hz", 19.31e6), ("71.78 dB", "dB", 71.78),
                                                 ("70 dB", "dB", 70.0), ("9.999 uA", "A", 9.999e-6),
                                                 ("-225.9 uV", "V", -225.9e-6), ("1.234e-16 A", "A", 1.234e-16),
                                                 ("10.45 V/us", "V/s", 10.45e6)])
def test_a_figure_holds_within_half_its_fourth_digit_and_fails_just_past(cell, unit, printed):
    """Four significant digits: half a unit of the fourth digit either way holds; just past it
    fails, on each side (a trailing zero the printing drops still counts as a digit)."""
    half = 0.5 * 10 ** (int(f"{abs(printed):e}".split("e")[1]) - 3)
    for side in (1, -1):
        assert check.same(cell, unit, printed + side * 0.99 * half), (cell, side)
        assert not check.same(cell, unit, printed + side * 1.01 * half), (cell, side)


def test_a_slew_rate_is_read_in_v_per_us_only():
    """The page prints V/s figures in V/us, the field's unit, without a prefix; a prefixed V/us or
    an SI V/s cell is a cell the page never prints."""
    assert check.value("5 V/us", "V/s") == 5e6
    for cell in ("5 MV/s", "5 kV/us", "5e6 V/s"):
        with pytest.raises(check.SheetError, match="as a figure in V/us"):
            check.value(cell, "V/s")


def test_not_measured_holds_only_where_no_figure_is():
    assert check.same(md.NOT_MEASURED, "dB", None)
    assert not check.same(md.NOT_MEASURED, "dB", 70.0)
    assert not check.same("70 dB", "dB", None)


def test_each_views_verdict_is_quoted_from_its_own_section_and_a_missing_one_is_not_measured(tmp_path):
    from udamp.sheet import flow
    (tmp_path / "views_schematic.txt").write_text(
        "== compare: cells/udamp_ota.sch against the cell\nnetgen: Circuits match uniquely. 22 against 22\n"
        "== planted fault sch_resized\nnetgen: Property errors were found.\n"
        "== symbol cells/udamp_ota.sym\n7 pins in the spec's order and direction: in_pos:in\n")
    (tmp_path / "views_lef.txt").write_text("== make lef-check (x)\nlef: PASS: MACRO udamp_ota\n")
    (tmp_path / "views_model.txt").write_text("== udamp model\ncompiled: udamp_ota.osdi\n")
    lines = flow.view_lines(tmp_path)
    assert lines[0] == "Schematic against the cell: `netgen: Circuits match uniquely. 22 against 22`"
    assert lines[1].startswith("Symbol: `7 pins in the spec's order")
    assert lines[2] == "LEF against the GDS: `lef: PASS: MACRO udamp_ota`"
    assert lines[3] == "Behavioural model against the cell: FAIL: its section of views_model.txt holds no verdict line"
    assert all(md.NOT_MEASURED in line for line in flow.view_lines(None))


def test_a_compare_that_fails_on_ports_is_not_quoted_from_the_planted_faults_line(tmp_path):
    from udamp.sheet import flow
    (tmp_path / "views_schematic.txt").write_text(
        "== compare: cells/udamp_ota.sch against the cell\nports in_neg in_pos; the cell's: in_pos in_neg\n"
        "== planted fault sch_resized\nnetgen: Circuits match uniquely. Property errors were found.\n")
    assert flow.view_lines(tmp_path)[0].startswith("Schematic against the cell: FAIL")


def test_the_sheets_suite_is_cis_every_corner_and_temperature():
    from udamp.sheet import flow
    args = flow.suite_args(SPEC)
    assert args[:2] == ("sim", "lab3")
    assert args[args.index("--corners") + 1].split(",") == list(SPEC.corners)
    assert [float(t) for t in args[args.index("--temp") + 1].split(",")] == list(SPEC.temps)


# --- the rest of the page held -------------------------------------------------------------------

def test_no_records_is_no_datasheet():
    assert check.hold(page([]), SPEC, []) == ["the run holds no figure records: a sheet of nothing is no datasheet"]


def test_an_information_figures_direction_or_conditions_not_the_specs_fails():
    recs = full_records()
    text = page(recs)
    heading = "## Information figures"
    c = _cells(text, "noise_lo_v_per_rthz", heading)
    flipped = "lowest" if c[5] == "highest" else "highest"
    for cells, what in ((c[:5] + [flipped] + c[6:], "worse is"), (c[:2] + ["noise_lo_hz = 10"] + c[3:], "conditions")):
        assert any(what in p for p in check.hold(_set_cells(text, "noise_lo_v_per_rthz", cells, heading), SPEC, recs))


def _prepost_line(text: str, name: str, bench: str) -> str:
    part = check.section(text, "## Before and after extraction")
    return next(l for l in part.splitlines() if l.startswith(f"| `{name}`") and f"| {bench} |" in l)


def test_a_shift_or_verdict_before_and_after_extraction_not_the_runs_fails():
    recs = full_records()
    text = page(recs)
    line = _prepost_line(text, "ugb_hz", "tian")
    cells = _line_cells(line)
    for planted, what in ((cells[:5] + ["+9.9 %"] + cells[6:], "shift"), (cells[:7] + ["FAIL"], "verdict")):
        assert any(what in p for p in check.hold(_with_cells(text, line, planted), SPEC, recs)), what


def test_a_second_methods_lines_left_out_before_and_after_extraction_fail():
    recs = full_records()
    text = page(recs)
    line = _prepost_line(text, "pm_deg", "tian")
    assert any("missing" in p for p in check.hold(text.replace(line + "\n", "", 1), SPEC, recs))


def test_a_garbled_point_before_and_after_extraction_is_a_problem_not_a_crash():
    recs = full_records()
    text = page(recs)
    line = _prepost_line(text, "gain_db", "ol")
    cells = _line_cells(line)
    new = _with_cells(text, line, [cells[0], "typ at 27"] + cells[2:])
    assert any("cannot read the point 'typ at 27'" in p for p in check.hold(new, SPEC, recs))


def test_a_monte_carlo_table_without_a_figure_fails():
    recs = full_records()
    text = page(recs)
    line = _figure_line(text, "## Monte Carlo", "ugb_hz")
    assert any("Monte Carlo" in p and "expected" in p for p in check.hold(text.replace(line + "\n", "", 1), SPEC, recs))


def test_a_thd_step_printed_twice_in_place_of_another_fails():
    recs = full_records()
    text = page(recs)
    rows = check.table_rows(check.section(text, "## THD sweeps"))
    first, second = ("| " + " | ".join(r) + " |" for r in rows[:2])
    assert any(p.startswith("THD sweeps: the page prints") for p in check.hold(text.replace(second, first), SPEC, recs))


def test_two_runs_of_one_point_that_disagree_are_a_problem():
    recs = full_records()
    twice = recs + [dataclasses.replace(next(r for r in recs if r.figure == "gain_db" and r.corner == "typ"),
                                        value=1.0)]
    assert any("two runs disagree" in p for p in check.hold(page(twice), SPEC, twice))


def test_a_sheet_that_does_not_hold_is_not_written_and_the_old_one_stays(tmp_path):
    recs = full_records()
    twice = recs + [dataclasses.replace(next(r for r in recs if r.figure == "gain_db" and r.corner == "typ"),
                                        value=1.0)]
    (tmp_path / "records.json").write_text(json.dumps([dataclasses.asdict(r) for r in twice]))
    (tmp_path / "sheet").mkdir()
    (tmp_path / "sheet" / "udamp_ota.md").write_text("the old sheet")
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"),
                  "--gds", str(tmp_path / "no.gds"))
    assert proc.returncode == 1 and "sheet: not written" in proc.stdout and "two runs disagree" in proc.stdout
    assert (tmp_path / "sheet" / "udamp_ota.md").read_text() == "the old sheet"
    assert sorted(p.name for p in (tmp_path / "sheet").iterdir()) == ["udamp_ota.md"]
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []


def test_a_run_without_records_is_refused(tmp_path):
    (tmp_path / "records.json").write_text("[]")
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"))
    assert proc.returncode == 2 and "holds no figure records" in proc.stderr and not (tmp_path / "sheet").exists()


def test_a_partial_run_is_written_but_its_binding_rows_are_not_passed(tmp_path):
    recs = [r for r in full_records() if r.stage == PRE]   # no sign-off
    (tmp_path / "records.json").write_text(json.dumps([dataclasses.asdict(r) for r in recs]))
    proc = _sheet("--from", str(tmp_path / "records.json"), "--out", str(tmp_path / "sheet"),
                  "--gds", str(tmp_path / "no.gds"))
    assert proc.returncode == 1 and "binding rows not passed: gain_db incomplete (15 of 18 points)" in proc.stdout
    main = check.section((tmp_path / "sheet" / "udamp_ota.md").read_text(), md.MAIN_HEADING)
    assert "| incomplete (15 of 18 points) |" in main and "| `offset_sigma_v` " in main


def test_every_information_figure_of_the_spec_has_its_conditions_named():
    assert set(fig.INFO_CONDITIONS) == set(SPEC.lab3.information)
    conds = SPEC.bench_conditions()
    assert all(c in conds for names in fig.INFO_CONDITIONS.values() for c in names)
