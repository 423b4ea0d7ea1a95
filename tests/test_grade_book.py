"""The gradebook of `udamp grade` as a careless user meets it (issue 22): each part of a grade (binding
rows, claims, bonus) beside its own maximum and no total past its maximum; the same file given twice
graded and listed once; a result read from an earlier run marked as such; the class chart and the
table agreeing on every cell; a verdict line last; nothing written into HOME. The simulator is a stub
here (the bookkeeping is tested), but for one real grade of the issue's own command."""
import csv
import io
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import cli, sim, spec as specmod
from udamp.grade import handin, lab2, plot, table

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()
RUBRIC = SPEC.grading.labs["lab2"]
CELL = (REPO / "cells" / "udamp_ota.spice").read_text()
# every stub run prints these: each row passing (the reference cell's order of magnitude)
FIGURES = {"gain_db": 65.0, "ugb_hz": 17e6, "pm_deg": 69.0, "supply_current_a": 106e-6, "offset_sigma_v": 1e-3,
           "enable_time_s": 0.3e-6, "slew_v_per_s": 8e6, "thd_pct": 0.1, "cmrr_db": 75.0, "pd_current_a": 20e-9}
# an instance name in the netlist (comments do not reach the runs) marks what the stub does with it
STUB = '''
def run_point(spec, point, folder):
    text = Path(point.dut).read_text().lower()
    calls.append(str(point.dut))
    if "xmboom" in text:
        raise OSError(28, "No space left on device")
    figures = dict(FIGURES)
    if "xmnofig" in text:
        figures.pop("offset_sigma_v")      # the bench printed no figure
    if "xmlowgain" in text:
        figures["gain_db"] = 20.0          # below the row's limit
    return sim.Result(point, figures, "", None)
'''
# claims the stub's figures hold (the second pole and the zero: the stub has no sweep to fit them)
CLAIMS = "Gain_dB: 65\nUGB_MHz: 17\nPM_deg: 69\nIsupply_uA: 106\n"
EXPECT_CSV = ["file", "sha256", "status", "binding_points", "binding_max", "claim_points", "claim_max",
              "total_points", "total_max", "bonus_points", "bonus_max", "reason"]
PARTS = ("binding", "claim", "total", "bonus")
# the session's HOME (set by tests/conftest.py): an empty folder no one can write into
HOME = Path(os.environ["HOME"])


@pytest.fixture
def stub(monkeypatch, tmp_path):
    """sim.run_point replaced by STUB; the calls it gets; the test runs in tmp_path."""
    calls = []
    scope = {"Path": Path, "sim": sim, "FIGURES": FIGURES, "calls": calls}
    exec(STUB, scope)
    monkeypatch.setattr(sim, "run_point", scope["run_point"])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("MPLCONFIGDIR", str(tmp_path / "mpl"))   # matplotlib in this process: not HOME
    return calls


def _handin(name: str, marker: str = "", claims: str | None = None) -> str:
    text = CELL.replace("XM6 ", f"XM{marker} ") if marker else CELL
    Path(name).write_text(text)
    if claims is not None:
        Path(name).with_suffix(".yaml").write_text(claims)
    return name


def _grade(capsys, *argv) -> tuple[int, str, str]:
    code = cli.main(["grade", "lab2", "--runs", "runs", "--workers", "2", *argv])
    out, err = capsys.readouterr()
    return code, out, err


def _csv(path) -> list[dict]:
    return list(csv.DictReader(io.StringIO(Path(path).read_text())))


def _rubric_max() -> dict[str, int]:
    """Each part's maximum at the lab's one point, from the spec's rubric itself."""
    binding, claim, bonus = (sum(t.values()) for t in (RUBRIC.rows, RUBRIC.claims, RUBRIC.bonus))
    return {"binding": binding, "claim": claim, "bonus": bonus, "total": binding + claim}


def _blocks(out: str) -> dict[str, list[str]]:
    """Each hand-in's table in the printed text: its file -> its lines."""
    blocks, name = {}, None
    for line in out.splitlines():
        if line.startswith("== "):
            name = line[3:].split(" (sha256 ")[0]
            blocks[name] = []
        elif name is not None:
            blocks[name].append(line)
            if line.startswith("total:") or line.startswith("   reason:"):
                name = None
    return blocks


def _table_cells(lines: list[str]) -> dict[tuple, str]:
    """(figure, kind, corner, temp) -> the result cell, read at the header's columns."""
    header = next(line for line in lines if line.startswith("figure "))
    start, end = header.index("result"), header.index("points")
    cells = {}
    for line in lines[lines.index(header) + 2:]:
        if line.startswith("total:"):
            break
        figure, kind, corner, temp = line.split()[:4]
        cells[(figure, kind, corner, float(temp))] = line[start:end].strip()
    return cells


# ---- 1. each part of its own maximum ---------------------------------------------------------------

def test_each_part_is_a_column_of_its_own_maximum_and_no_total_exceeds_its_maximum(stub, capsys):
    """Every binding, bonus and claimable row passing: the bonus stays in its own columns, the total
    is the binding rows and the claims, each at most its maximum (the old gradebook summed them)."""
    _handin("full.spice", claims=CLAIMS)
    _handin("bare.spice")
    code, out, _ = _grade(capsys, "--csv", "c.csv", "--json", "c.json", "--", "full.spice", "bare.spice")
    assert code == 0
    assert Path("c.csv").read_text().splitlines()[0].split(",") == EXPECT_CSV
    most = _rubric_max()
    claimable = sum(RUBRIC.claims[n] for n in ("gain_db", "ugb_hz", "pm_deg", "supply_current_a"))
    want = {"full.spice": {"binding": most["binding"], "claim": claimable, "bonus": most["bonus"]},
            "bare.spice": {"binding": most["binding"], "claim": 0, "bonus": most["bonus"]}}
    books = {"csv": {r["file"]: r for r in _csv("c.csv")}, "json": {r["file"]: r for r in json.loads(
        Path("c.json").read_text())}}
    for name, parts in want.items():
        parts["total"] = parts["binding"] + parts["claim"]
        for book in books.values():
            rec = book[name]
            for part in PARTS:
                got, top = int(rec[f"{part}_points"]), int(rec[f"{part}_max"])
                assert (got, top) == (parts[part], most[part]), (name, part)
                assert 0 <= got <= top
        assert "points" not in books["csv"][name] and "max_points" not in books["json"][name]
    # the bonus earned and the total together would pass the total's maximum: they are never summed
    full = books["json"]["full.spice"]
    assert full["total_points"] + full["bonus_points"] > full["total_max"]
    assert str(full["total_points"] + full["bonus_points"]) not in {v for v in books["csv"]["full.spice"].values()}
    t = most["total"]
    assert f"total: {claimable + most['binding']}/{t} points (binding rows {most['binding']}/{most['binding']}, " \
           f"claims {claimable}/{most['claim']}); bonus: {most['bonus']}/{most['bonus']} points" in out
    summary = out[out.index("\nfile "):].splitlines()[1]
    assert summary.split()[:2] == ["file", "status"] and "binding rows" in summary and "bonus" in summary
    line = next(x for x in out.splitlines() if x.startswith("full.spice "))
    assert line.split()[2:6] == [f"{most['binding']}/{most['binding']}", f"{claimable}/{most['claim']}",
                                 f"{claimable + most['binding']}/{t}", f"{most['bonus']}/{most['bonus']}"]


def test_each_maximum_is_its_rows_and_grows_with_the_points_graded():
    """The min/max order of a maximum: 0 <= points <= max in every part; the maximum at one point
    is the rubric's sum, and over the grid every row counts once per point (Monte Carlo rows once
    per temperature, claims once), so four points never give less than one."""
    one = lab2.maxima(SPEC, RUBRIC, lab2.grid(RUBRIC, None, None))
    assert {p: one[f"{p}_max"] for p in PARTS} == _rubric_max()
    four = lab2.maxima(SPEC, RUBRIC, lab2.grid(RUBRIC, ["slow", "fast"], [-40.0, 125.0]))
    mc = {n for n in [*RUBRIC.rows, *RUBRIC.bonus] if SPEC.rows[n].bench in SPEC.mc_benches}
    for part, table_ in (("binding", RUBRIC.rows), ("bonus", RUBRIC.bonus)):
        assert four[f"{part}_max"] == sum(p * (2 if n in mc else 4) for n, p in table_.items())
        assert one[f"{part}_max"] <= four[f"{part}_max"]
    assert four["claim_max"] == one["claim_max"]
    assert four["total_max"] == four["binding_max"] + four["claim_max"]
    # a grade's parts lie between nothing and everything: no row passing, every row passing
    nothing = lab2.scores(lab2.grade(SPEC, RUBRIC, [("typ", 27.0)], handin.HandIn(), []))
    assert all(nothing[f"{p}_points"] == 0 for p in PARTS)
    assert {k: v for k, v in nothing.items() if k.endswith("_max")} == one


def _rec(**parts) -> dict:
    rec = {"file": "x.spice", "sha256": None, "status": "rejected", "reason": "r", "rows": [], "cached": None}
    for p, (got, top) in parts.items():
        rec[f"{p}_points"], rec[f"{p}_max"] = got, top
    return rec


@pytest.mark.parametrize("part", PARTS)
def test_a_part_one_point_past_its_maximum_is_never_written(tmp_path, part):
    nothing = {"binding": (0, 10), "claim": (0, 6), "total": (0, 16), "bonus": (0, 4)}
    table.write_csv([_rec(**nothing)], tmp_path / "ok.csv")   # 0 of each: written
    past = {p: (0, 0) for p in PARTS} | {part: (1, 0)}
    if part in ("binding", "claim"):
        past["total"] = (1, 0)
    for write in (table.write_csv, table.write_json):
        out = tmp_path / f"past.{write.__name__}"
        with pytest.raises(table.ScoreError, match=part):
            write([_rec(**past)], out)
        assert not out.exists()


def _full(**change) -> dict:
    """A graded record with every part at exactly its maximum, its rows adding up to it."""
    rows = [{"kind": k, "points": top, "max_points": top} for k, top in (("binding", 10), ("claim", 6), ("bonus", 4))]
    rec = _rec(binding=(10, 10), claim=(6, 6), total=(16, 16), bonus=(4, 4)) | {"status": "graded", "rows": rows}
    return rec | change


def test_every_part_at_exactly_its_maximum_is_written(tmp_path):
    table.write_csv([_full()], tmp_path / "full.csv")
    assert tmp_path.joinpath("full.csv").read_text().splitlines()[1].endswith("graded,10,10,6,6,16,16,4,4,r")


@pytest.mark.parametrize("part", PARTS)
def test_a_part_below_nothing_is_never_written(tmp_path, part):
    with pytest.raises(table.ScoreError, match=f"{part} -1 of"):
        table.write_csv([_full(**{f"{part}_points": -1})], tmp_path / "neg.csv")
    assert not (tmp_path / "neg.csv").exists()


def test_a_graded_record_whose_total_holds_the_bonus_is_refused(tmp_path):
    """The old gradebook's 19 of 16: binding 10/10, claims 6/6, bonus 3/4, total 19/16."""
    rec = _rec(binding=(10, 10), claim=(6, 6), bonus=(3, 4), total=(19, 16))
    with pytest.raises(table.ScoreError, match="total 19 of 16"):
        table.write_csv([rec], tmp_path / "c.csv")
    with pytest.raises(table.ScoreError, match="the total is not"):
        table.check_scores(rec | {"total_max": 19})


def test_an_old_gradebook_is_written_over_and_a_garbled_one_is_refused(stub, capsys):
    """An earlier udamp's CSV (its exact header) is udamp's own output: the re-grade writes over it
    with the split columns. A header that is neither, or a file cut to nothing, is refused."""
    _handin("a.spice")
    Path("old.csv").write_text("file,sha256,status,points,max_points,bonus_points,reason\na.spice,x,graded,19,16,3,\n")
    code, out, _ = _grade(capsys, "--csv", "old.csv", "--", "a.spice")
    assert code == 0 and Path("old.csv").read_text().splitlines()[0].split(",") == EXPECT_CSV
    for garbled in ("file,sha256,status,points,max_points,reason\n", "file,sha256,status,points\n", ""):
        Path("g.csv").write_text(garbled)
        code, _, err = _grade(capsys, "--csv", "g.csv", "--", "a.spice")
        assert code == 2 and "g.csv exists and is not an output udamp wrote" in err
        assert Path("g.csv").read_text() == garbled


# ---- 2. the same file given twice -------------------------------------------------------------------

def test_the_same_file_given_twice_is_graded_and_listed_once(stub, capsys, tmp_path):
    _handin("a.spice")
    Path("sub").mkdir()
    Path("copy.spice").write_text(Path("a.spice").read_text())   # another student, the same bytes
    given = ["a.spice", "./a.spice", str(tmp_path / "a.spice"), "sub/../a.spice", "copy.spice"]
    code, out, _ = _grade(capsys, "--csv", "c.csv", "--json", "c.json", "--", *given)
    assert code == 0
    assert [r["file"] for r in _csv("c.csv")] == ["a.spice", "copy.spice"]
    assert [r["file"] for r in json.loads(Path("c.json").read_text())] == ["a.spice", "copy.spice"]
    assert list(_blocks(out)) == ["a.spice", "copy.spice"]
    assert f"a.spice given 4 times (as a.spice, {tmp_path / 'a.spice'}, sub/../a.spice): graded once" in out
    assert "copy.spice given" not in out
    assert len(stub) == len(lab2.plan(SPEC, RUBRIC, [("typ", 27.0)], Path("a.spice"), None))   # one hand-in's runs
    assert out.splitlines()[-1].startswith("grade: 2 hand-ins (5 files given: a file given more than once is "
                                           "graded once), 2 graded")


def test_a_link_to_a_given_file_is_its_own_hand_in_and_refused(stub, capsys):
    _handin("a.spice")
    Path("link.spice").symlink_to("a.spice")
    code, out, _ = _grade(capsys, "--csv", "c.csv", "--", "a.spice", "link.spice")
    assert code == 0
    assert [(r["file"], r["status"]) for r in _csv("c.csv")] == [("a.spice", "graded"), ("link.spice", "rejected")]
    assert "given 2 times" not in out


# ---- 3. a cached result -----------------------------------------------------------------------------

def test_a_result_read_from_an_earlier_run_says_so_and_where_from(stub, capsys):
    _handin("a.spice")
    code, out, _ = _grade(capsys, "--csv", "first.csv", "--json", "first.json", "--", "a.spice")
    assert code == 0 and "cached" not in out.replace("(0 cached)", "")
    (first,) = json.loads(Path("first.json").read_text())
    assert first["cached"] is None
    runs = len(stub)
    code, out, _ = _grade(capsys, "--csv", "again.csv", "--json", "again.json", "--", "a.spice")
    assert code == 0 and len(stub) == runs   # nothing simulated
    (again,) = json.loads(Path("again.json").read_text())
    (result,) = Path("runs").glob("*/result-*.json")
    cached = again["cached"]
    assert cached["result"] == str(result) and cached["run_folder"] == str(result.parent / result.stem[7:])
    from datetime import datetime
    assert datetime.fromisoformat(cached["written"]).timestamp() == pytest.approx(result.stat().st_mtime, abs=1)
    head = out.splitlines()[0]
    assert head.startswith("== a.spice") and f"cached: the result of an earlier run, {cached['run_folder']}, " \
        f"written {cached['written']}" in head
    assert next(x for x in out.splitlines() if x.startswith("a.spice ")).endswith(f"written {cached['written']}")
    assert out.splitlines()[-1] == "grade: 1 hand-in, 1 graded (1 cached), 0 rejected, 0 failed"
    # the grade is the same; the gradebook the same bytes
    assert {k: v for k, v in again.items() if k != "cached"} == {k: v for k, v in first.items() if k != "cached"}
    assert Path("again.csv").read_bytes() == Path("first.csv").read_bytes()


@pytest.mark.parametrize("damage", ["garbled", "cut", "removed", "points past max"])
def test_a_damaged_or_removed_cached_result_is_graded_again_and_not_marked(stub, capsys, damage):
    _handin("a.spice")
    assert _grade(capsys, "--", "a.spice")[0] == 0
    (result,) = Path("runs").glob("*/result-*.json")
    text = result.read_text()
    if damage == "garbled":
        result.write_text(text.replace('"rows"', '"r0ws"'))
    elif damage == "cut":
        result.write_text(text[:len(text) // 2])
    elif damage == "removed":
        result.unlink()
    else:
        rec = json.loads(text)
        rec["bonus_points"] = rec["bonus_max"] + 1
        result.write_text(json.dumps(rec))
    runs = len(stub)
    code, out, _ = _grade(capsys, "--json", "c.json", "--", "a.spice")
    assert code == 0 and len(stub) > runs
    (rec,) = json.loads(Path("c.json").read_text())
    assert rec["cached"] is None and rec["status"] == "graded"
    assert out.splitlines()[-1] == "grade: 1 hand-in, 1 graded (0 cached), 0 rejected, 0 failed"
    assert json.loads(result.read_text())["bonus_points"] == rec["bonus_points"] <= rec["bonus_max"]


# ---- 4. the chart and the table agree ----------------------------------------------------------------

def test_the_chart_and_the_table_agree_on_every_cell(stub, capsys):
    """A class with a pass, a FAIL, a missing figure and a missing claim (and a rejected hand-in): every
    cell of the chart's grid holds the state word the table prints in that row's result column."""
    _handin("mixed.spice", "nofig", "Gain_dB: 65\nUGB_MHz: 5\nP2_MHz: 50\n")   # pass, FAIL, no figure
    _handin("low.spice", "lowgain")                                          # FAIL; no claim
    Path("bad.spice").write_text("garbage\n")
    code, out, _ = _grade(capsys, "--json", "c.json", "--plot", "c.png", "--", "mixed.spice", "low.spice",
                          "bad.spice")
    assert code == 0
    recs = json.loads(Path("c.json").read_text())
    g = plot.grid(recs)
    blocks = _blocks(out)
    assert g.files == ["mixed.spice", "low.spice"]
    seen = set()
    for i, name in enumerate(g.files):
        cells = _table_cells(blocks[name])
        assert set(cells) == set(g.columns), name
        for j, col in enumerate(g.columns):
            assert g.cells[i][j] == cells[col], (name, col)
            seen.add(cells[col])
    assert seen == set(table.STATES)   # each state met
    mixed = dict(zip(g.columns, g.cells[0]))
    assert mixed[("offset_sigma_v", "binding", "typ", 27.0)] == table.NO_FIGURE
    assert mixed[("p2_hz", "claim", "typ", 27.0)] == table.NO_FIGURE
    assert mixed[("ugb_hz", "claim", "typ", 27.0)] == table.FAIL
    assert mixed[("pm_deg", "claim", "typ", 27.0)] == table.NO_CLAIM
    assert dict(zip(g.columns, g.cells[1]))[("gain_db", "binding", "typ", 27.0)] == table.FAIL
    # only a pass earns points, in the table and in the records
    for rec in recs:
        for row in rec["rows"]:
            assert (table.state(row) == table.PASS) == (row["points"] == row["max_points"] > 0)
    # the picture: one colour per state word, each drawn where its state is
    assert set(plot.COLOURS) == set(table.STATES) and len(set(plot.COLOURS.values())) == len(table.STATES)
    import matplotlib.image
    pixels = {tuple(round(c * 255) for c in px[:3]) for row in matplotlib.image.imread("c.png") for px in row}
    for state, colour in plot.COLOURS.items():
        assert tuple(int(colour[k:k + 2], 16) for k in (1, 3, 5)) in pixels, state


# ---- 5. the verdict line ------------------------------------------------------------------------------

def test_the_verdict_is_the_last_line_and_counts_each_status(stub, capsys):
    _handin("good.spice")
    _handin("boom.spice", "boom")          # udamp fails on its runs
    Path("bad.spice").write_text("garbage\n")
    code, out, err = _grade(capsys, "--csv", "c.csv", "--", "good.spice", "boom.spice", "bad.spice",
                            "removed.spice")
    assert code == 1 and "1 hand-in(s) could not be graded (boom.spice)" in err
    assert out.splitlines()[-1] == "grade: 4 hand-ins, 1 graded (0 cached), 2 rejected, 1 failed"
    rows = {r["file"]: r for r in _csv("c.csv")}
    assert rows["removed.spice"]["status"] == "rejected" and rows["removed.spice"]["reason"]
    # a failed hand-in has no points yet (empty cells), its maxima stay; a rejected one earns 0
    assert [rows["boom.spice"][f"{p}_points"] for p in PARTS] == ["", "", "", ""]
    assert rows["boom.spice"]["total_max"] == rows["bad.spice"]["total_max"] == str(_rubric_max()["total"])
    assert rows["bad.spice"]["total_points"] == "0"


def test_a_class_of_only_rejections_still_ends_with_its_verdict(stub, capsys):
    Path("bad.spice").write_text("garbage\n")
    code, out, _ = _grade(capsys, "--", "bad.spice", "nothing.spice")
    assert code == 0 and out.splitlines()[-1] == "grade: 2 hand-ins, 0 graded (0 cached), 2 rejected, 0 failed"


# ---- 6. nothing into HOME ------------------------------------------------------------------------------

RUNNER = f'''
import sys
from pathlib import Path
from udamp import cli, sim
FIGURES = {FIGURES!r}
calls = []
{STUB}
sim.run_point = run_point
code = cli.main(sys.argv[1:])
print("matplotlib loaded" if "matplotlib" in sys.modules else "matplotlib not loaded")
sys.exit(code)
'''


def _clean_env() -> dict:
    """The session's read-only, empty HOME, and no other place matplotlib would take instead."""
    drop = ("MPLCONFIGDIR", "XDG_CONFIG_HOME", "XDG_CACHE_HOME")
    return {**{k: v for k, v in os.environ.items() if k not in drop}, "HOME": str(HOME)}


def test_nothing_is_written_into_home_and_matplotlib_loads_only_for_the_chart(tmp_path):
    (tmp_path / "a.spice").write_text(CELL)
    assert list(HOME.rglob("*")) == []

    def grade(*argv):
        return subprocess.run([sys.executable, "-c", RUNNER, "grade", "lab2", "--runs", "runs", *argv, "--",
                               "a.spice"], cwd=tmp_path, env=_clean_env(), capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)

    proc = grade("--csv", "c.csv")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-1] == "matplotlib not loaded"
    proc = grade("--plot", "c.png")
    assert proc.returncode == 0, proc.stderr
    assert "Matplotlib" not in proc.stderr and "matplotlib" not in proc.stderr.lower(), proc.stderr
    assert proc.stdout.splitlines()[-2] == "grade: 1 hand-in, 1 graded (1 cached), 0 rejected, 0 failed"
    assert (tmp_path / "runs" / ".matplotlib").is_dir() and (tmp_path / "c.png").stat().st_size > 0
    assert list(HOME.rglob("*")) == []


# ---- the issue's own command, with ngspice -------------------------------------------------------------

def test_the_issues_command_writes_each_part_of_its_maximum_and_marks_the_rerun_cached(tmp_path):
    """`udamp grade lab2 tests/cases/s07.spice --csv c.csv`: s07 passes every binding row and claim
    and three of the four stretch rows (its expected verdicts): 16 of 16 and a bonus of 3 of 4,
    never 19 of 16. Run again: nothing simulated, the table says cached, the gradebook the same."""
    import yaml
    expect = yaml.safe_load((REPO / "tests" / "cases" / "s07.expect.yaml").read_text())
    most = _rubric_max()
    bonus = sum(RUBRIC.bonus[n] for n, v in expect["rows"].items() if n in RUBRIC.bonus and v["verdict"] == "pass")

    def grade(book):
        return subprocess.run([str(REPO / ".venv" / "bin" / "udamp"), "grade", "lab2", "tests/cases/s07.spice",
                               "--csv", str(tmp_path / f"{book}.csv"), "--json", str(tmp_path / f"{book}.json"),
                               "--plot", str(tmp_path / f"{book}.png"), "--runs", str(tmp_path / "runs"),
                               "--workers", "2"], cwd=REPO, env=_clean_env(), capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)

    cold = grade("cold")
    assert cold.returncode == 0, cold.stderr[-2000:]
    (row,) = _csv(tmp_path / "cold.csv")
    assert {p: (int(row[f"{p}_points"]), int(row[f"{p}_max"])) for p in PARTS} == {
        "binding": (most["binding"],) * 2, "claim": (most["claim"],) * 2, "total": (most["total"],) * 2,
        "bonus": (bonus, most["bonus"])}
    assert f"total: {most['total']}/{most['total']} points" in cold.stdout
    assert cold.stdout.splitlines()[-1] == "grade: 1 hand-in, 1 graded (0 cached), 0 rejected, 0 failed"
    assert "Matplotlib" not in cold.stderr
    warm = grade("warm")
    assert warm.returncode == 0, warm.stderr[-2000:]
    assert "graded (cached: the result of an earlier run, " in warm.stdout.splitlines()[0]
    assert warm.stdout.splitlines()[-1] == "grade: 1 hand-in, 1 graded (1 cached), 0 rejected, 0 failed"
    (rec,) = json.loads((tmp_path / "warm.json").read_text())
    assert Path(rec["cached"]["run_folder"]).is_dir() and Path(rec["cached"]["result"]).is_file()
    assert (tmp_path / "warm.csv").read_bytes() == (tmp_path / "cold.csv").read_bytes()
    assert list(HOME.rglob("*")) == []


def test_a_file_name_with_a_control_character_is_printed_escaped():
    """A hand-in named with ESC never puts a raw ESC on the staff's terminal: the table's head, the
    class summary and the chart's row label show it escaped."""
    from udamp.grade import plot
    rejected = _rec(binding=(0, 10), claim=(0, 6), total=(0, 16), bonus=(0, 4)) | {"file": "c/a\x1bb.spice"}
    graded = _full(file="c/a\x1bb.spice")
    for row in graded["rows"]:
        row |= {"figure": "gain_db", "corner": "typ", "temp": 27.0, "value": 70.0, "limit": 60.0, "passed": True}
    for text in (table.text(SPEC, rejected), table.class_summary([rejected]), plot.grid([graded]).labels[0]):
        assert "\x1b" not in text and "c/a\\x1bb.spice" in text, text
