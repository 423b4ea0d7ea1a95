"""The README generator (udamp.readme) on small reports written here: a block rewritten from its
report, the text outside the markers untouched, and each way a README or a run can be wrong."""
import re

import pytest

from udamp import readme
from udamp.readme import Excerpt, ReadmeError
from udamp.spec import REPO

SUITE = """== udamp sim lab3 --corners typ
== ol (3 points)
figure  corner temp value
gain_db typ    27   70.1 dB

== worst case of each row
over 3 points at the spec's supply (1.2 V):
gain_db  worst 69.0 dB at slow 125 C
pm_deg   worst 61.0 deg at fast -40 C

== runs
12 ngspice runs on 2 workers: wall 30.1 s (/tmp/x/runs.json)
"""
BLOCKS = {"worst": Excerpt("lab3_suite.txt", r"^== worst case of each row$", r"^== "),
          "steps": Excerpt("signoff.txt", r"^step\s", trim=r" \(/[^()]*\)"),
          "runs": Excerpt("lab3_suite.txt", r"^== runs$")}
WORST = """```
== worst case of each row
over 3 points at the spec's supply (1.2 V):
gain_db  worst 69.0 dB at slow 125 C
pm_deg   worst 61.0 deg at fast -40 C
```"""
BEFORE = "# title\n\nSome reasoning, 3 dB by hand.\n"
AFTER = "\nMore text.\n  <!-- a comment that is no marker -->\n"


@pytest.fixture
def run(tmp_path):
    (tmp_path / "lab3_suite.txt").write_text(SUITE)
    (tmp_path / "signoff.txt").write_text("== make signoff\nstep   result detail\n"
                                          "lvs    pass   Netlists match (/tmp/run/lvs.log)\n\nmore\n")
    return tmp_path


def _doc(name, body="```\nold figures\n```"):
    return f"{BEFORE}<!-- figures: {name} -->\n{body}\n<!-- /figures -->{AFTER}"


def test_a_block_is_rewritten_from_its_report_and_the_rest_is_kept(run):
    new = readme.render(_doc("worst"), run, BLOCKS)
    assert new == f"{BEFORE}<!-- figures: worst -->\n{WORST}\n<!-- /figures -->{AFTER}"
    assert readme.render(new, run, BLOCKS) == new   # a second run changes nothing


def test_an_empty_block_is_filled_and_two_blocks_each_get_their_own(run):
    doc = "<!-- figures: worst -->\n<!-- /figures -->\nbetween\n<!-- figures: steps -->\n<!-- /figures -->\n"
    new = readme.render(doc, run, BLOCKS)
    assert new == (f"<!-- figures: worst -->\n{WORST}\n<!-- /figures -->\nbetween\n<!-- figures: steps -->\n"
                   "```\nstep   result detail\nlvs    pass   Netlists match\n```\n<!-- /figures -->\n")


def test_text_outside_the_markers_is_untouched_byte_for_byte(run):
    odd = "tabs\there, trailing space \r\nno newline at the end"
    assert readme.render(odd, run, BLOCKS) == odd
    doc = "a\r\n" + _doc("worst") + odd
    assert readme.render(doc, run, BLOCKS).endswith(AFTER + odd)
    assert readme.render(doc, run, BLOCKS).startswith("a\r\n" + BEFORE)


def test_a_missing_report_is_an_error_naming_it(run):
    (run / "signoff.txt").unlink()
    with pytest.raises(ReadmeError, match=r"block steps: report .*signoff\.txt is missing"):
        readme.render(_doc("steps"), run, BLOCKS)


def test_a_missing_report_of_the_readme_names_what_writes_it(tmp_path):
    with pytest.raises(ReadmeError, match=r"hand_lab1\.txt is missing; tests/test_hand\.py \(make test\) writes it"):
        readme.render(_doc("lab1-table"), tmp_path)


def test_a_report_without_the_excerpt_is_an_error(run):
    (run / "lab3_suite.txt").write_text("== ol (3 points)\n")
    with pytest.raises(ReadmeError, match="no line matches"):
        readme.render(_doc("worst"), run, BLOCKS)


@pytest.mark.parametrize("doc, why", [
    ("<!-- figures: worst -->\ntext\n", r"block worst is not closed"),
    ("text\n<!-- /figures -->\n", r"line 2: .* closes no block"),
    ("<!-- figures: worst -->\n<!-- figures: steps -->\n<!-- /figures -->\n", r"line 2: block steps opens inside block worst"),
    ("<!-- figures: worst -->\n<!-- /figures -->\n<!-- /figures -->\n", r"line 3: .* closes no block"),
    ("<!-- figures:worst -->\n<!-- /figures -->\n", r"line 1: not a marker as written"),
    ("<!-- figures: worst --> text\n<!-- /figures -->\n", r"line 1: not a marker as written"),
    ("<!-- figures: worst -->\n  <!-- /figures -->\n", r"line 2: not a marker as written"),
])
def test_an_unbalanced_or_malformed_marker_is_an_error(run, doc, why):
    with pytest.raises(ReadmeError, match=why):
        readme.render(doc, run, BLOCKS)


def test_an_unknown_block_is_an_error(run):
    with pytest.raises(ReadmeError, match=r"unknown figures block 'nosuch'"):
        readme.render(_doc("nosuch"), run, BLOCKS)


def test_text_that_varies_from_run_to_run_never_enters_a_block(run):
    """The runs section holds a wall time and a folder: refused, not copied."""
    with pytest.raises(ReadmeError, match=r"block runs: a line of .* varies from run to run"):
        readme.render(_doc("runs"), run, BLOCKS)


@pytest.mark.parametrize("line", ["wall 30.1 s", "see /tmp/abc/x.log", "runs/lab3-20261217-171829-41kmhulj",
                                  "measured 2026-12-17", "(/work/main/build/lvs)",
                                  "make[1]: Leaving directory '/work/main'"])
def test_volatile_text_is_recognised(line):
    assert readme.VOLATILE.search(line)


@pytest.mark.parametrize("line", ["PM 61.0 deg at fast -40 C", "Rz = 1/gm9: 768 ohm", "gm/Id 17.4 /V",
                                  "step scale   Rz ohm Rz/cell", "lvs    pass   Netlists match"])
def test_figures_are_not_taken_for_volatile_text(line):
    assert not readme.VOLATILE.search(line)


def test_check_prints_the_diff_and_fails_until_the_readme_is_rewritten(run, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(readme, "BLOCKS", BLOCKS)
    doc = tmp_path / "README.md"
    doc.write_text(_doc("worst"))
    argv = ["--run", str(run), "--readme", str(doc)]
    assert readme.main([*argv, "--check"]) == 1
    out = capsys.readouterr().out
    assert "-old figures" in out and "+gain_db  worst 69.0 dB at slow 125 C" in out
    assert doc.read_text() == _doc("worst")   # --check writes nothing
    assert readme.main(argv) == 0
    assert readme.main([*argv, "--check"]) == 0
    (run / "lab3_suite.txt").unlink()
    assert readme.main([*argv, "--check"]) == 2
    assert "lab3_suite.txt is missing" in capsys.readouterr().err


def test_every_block_the_readme_names_is_defined_and_every_definition_used():
    text = (REPO / "README.md").read_text()
    named = re.findall(r"(?m)^<!-- figures: ([\w-]+) -->$", text)
    assert sorted(set(named)) == sorted(readme.BLOCKS), named
    assert len(named) == len(set(named))
    assert {ex.report for ex in readme.BLOCKS.values()} <= set(readme.WRITERS)


# --- the datasheet block: the committed sheet's first table --------------------------------------

SHEET = """# udamp_ota

## Pins and views

pins

## The specification's table

Each row.

| figure | limit |
|---|---|
| `gain_db` | >= 60 dB |

## Information figures (lab 3)

more
"""


@pytest.fixture
def sheet(tmp_path):
    page = tmp_path / "udamp_ota.md"
    page.write_text(SHEET)
    return page


def test_the_datasheet_block_is_the_sheets_first_table_without_its_heading(run, sheet):
    doc = f"{BEFORE}{readme.SHEET_OPEN}\nold\n{readme.SHEET_CLOSE}{AFTER}"
    new = readme.render(doc, run, BLOCKS, sheet_page=sheet)
    assert new == f"{BEFORE}{readme.SHEET_OPEN}\nEach row.\n\n| figure | limit |\n|---|---|\n| `gain_db` | >= 60 dB |\n" \
                  f"{readme.SHEET_CLOSE}{AFTER}"


@pytest.mark.parametrize("doc, why", [
    (f"{readme.SHEET_OPEN}\ntext\n", r"block datasheet is not closed \(<!-- /datasheet -->\)"),
    (f"text\n{readme.SHEET_CLOSE}\n", r"line 2: <!-- /datasheet --> closes no block"),
    (f"{readme.SHEET_OPEN}\n<!-- /figures -->\n", r"line 2: <!-- /figures --> closes no block \(block datasheet is open\)"),
    (f"<!-- figures: worst -->\n{readme.SHEET_CLOSE}\n", r"line 2: <!-- /datasheet --> closes no block \(block worst"),
    (f"{readme.SHEET_OPEN}\n<!-- figures: worst -->\n", r"line 2: block worst opens inside block datasheet"),
    ("<!-- datasheet: other -->\n", r"line 1: not a marker as written"),
])
def test_a_datasheet_marker_out_of_place_is_an_error(run, sheet, doc, why):
    with pytest.raises(ReadmeError, match=why):
        readme.render(doc, run, BLOCKS, sheet_page=sheet)


@pytest.mark.parametrize("text, why", [(None, "no .*udamp_ota.md"), ("# a page without the table\n", "has no")])
def test_a_missing_sheet_or_one_without_its_table_is_an_error(run, tmp_path, text, why):
    page = tmp_path / "udamp_ota.md"
    if text is not None:
        page.write_text(text)
    with pytest.raises(ReadmeError, match=why):
        readme.render(f"{readme.SHEET_OPEN}\n{readme.SHEET_CLOSE}\n", run, BLOCKS, sheet_page=page)
