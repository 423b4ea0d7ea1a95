"""A real class with one hand-in of each kind issue 14 met beside good ones: YAML bombs, numbers of
thousands of digits, Ibias = 1 A, a duplicate key, a linked .yaml, a FIFO, a netlist shared with a
student whose .yaml is broken, CR line ends, an xschem export, a kit knob, a circular .param, a dead
circuit, a file named like an option. Graded in one call (with ngspice): each is graded or rejected
with its own reason, and the good ones get exactly what they get when graded alone."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = REPO / "cells" / "udamp_ota.spice"
WORKERS = min(8, os.cpu_count() or 1)
BOMB = "a: &a [x, x, x, x, x, x, x, x, x]\n" + "".join(
    f"{c}: &{c} [{', '.join(['*' + p] * 9)}]\n" for p, c in zip("abcdefgh", "bcdefghi"))
# stem -> (.yaml text, the start of the rejection's reason)
YAML_CASES = {
    "y_bomb": (BOMB, "y_bomb.yaml: line 1: a nested list or mapping"),
    "y_digits5000": ("Ibias: " + "9" * 5000 + "\n", "y_digits5000.yaml: line 1: '9999"),
    "y_digits400_ibias": ("Ibias: " + "9" * 400 + "\n", "y_digits400_ibias.yaml: line 1: '9999"),
    "y_digits400_claim": ("Gain_dB: " + "9" * 400 + "\n", "y_digits400_claim.yaml: line 1: '9999"),
    "y_ibias_1a": ("Ibias: 1\n", "y_ibias_1a.yaml: line 1: Ibias: '1' (1 A): above the lab's range"),
    "y_dupkey": ("Ibias: 10u\nIbias: 20u\n", "y_dupkey.yaml: line 2: key 'Ibias' given twice"),
    "shared_bad": ("Ibias: [unclosed\n", "shared_bad.yaml: not YAML text"),
}
NETLIST_CASES = {   # stem -> (source, status)
    "xschem": (CASES / "near" / "xschem_cap_m.spice", "graded"),
    "knob_sf": (CASES / "hostile" / "cap_sf.spice", "rejected"),
    "circular": (CASES / "hostile" / "param_circular.spice", "rejected"),
    "dead": (CASES / "s14.spice", "graded"),
}


def _udamp(*argv, cwd: Path):
    env = {**os.environ, "HOME": str(cwd / "home")}
    (cwd / "home").mkdir(exist_ok=True)
    return subprocess.run([sys.executable, "-m", "udamp.cli", *map(str, argv)], capture_output=True, text=True,
                          env=env, cwd=cwd, stdin=subprocess.DEVNULL)


def _write_class(folder: Path) -> list[str]:
    cell = CELL.read_text()
    for stem in ("s01", "s03"):
        shutil.copy(CASES / f"{stem}.spice", folder / f"good_{stem}.spice")
        shutil.copy(CASES / f"{stem}.yaml", folder / f"good_{stem}.yaml")
    for stem, (text, _) in YAML_CASES.items():
        (folder / f"{stem}.spice").write_text(cell)
        (folder / f"{stem}.yaml").write_text(text)
    (folder / "shared_ok.spice").write_text(cell)               # shared_bad's netlist, no .yaml
    (folder / "y_link.spice").write_text(cell)
    (folder / "y_link.yaml").symlink_to(folder / "good_s01.yaml")
    (folder / "cr_only.spice").write_bytes(cell.replace("\n", "\r").encode())
    (folder / "--csv=option.spice").write_text(cell)
    os.mkfifo(folder / "fifo.spice")
    for stem, (src, _) in NETLIST_CASES.items():
        shutil.copy(src, folder / f"{stem}.spice")
    return sorted(p.name for p in folder.glob("*.spice"))


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("class")
    files = _write_class(folder)
    proc = _udamp("grade", "lab2", "--json", "class.json", "--csv", "class.csv", "--runs", "runs", "--workers",
                  WORKERS, "--", *files, cwd=folder)
    assert proc.returncode == 0, proc.stderr[-3000:]
    assert "Traceback" not in proc.stderr
    recs = {r["file"]: r for r in json.loads((folder / "class.json").read_text())}
    return {"folder": folder, "files": files, "recs": recs}


def test_every_hand_in_of_the_class_has_a_record(graded):
    assert sorted(graded["recs"]) == graded["files"]
    assert not [f for f, r in graded["recs"].items() if r["status"] == "failed"]


@pytest.mark.parametrize("stem", sorted(YAML_CASES))
def test_each_hostile_yaml_is_its_own_hand_ins_rejection_with_a_short_reason(graded, stem):
    rec = graded["recs"][f"{stem}.spice"]
    assert rec["status"] == "rejected" and rec["reason"].startswith(YAML_CASES[stem][1]), rec["reason"]
    assert len(rec["reason"]) < 400 and rec["reason"].isascii()


def test_a_linked_yaml_and_a_fifo_are_refused_and_nothing_of_the_target_shows(graded):
    link = graded["recs"]["y_link.spice"]
    assert link["status"] == "rejected" and "symbolic link" in link["reason"]
    assert "Ibias" not in link["reason"] and "Gain" not in link["reason"]
    assert graded["recs"]["fifo.spice"]["status"] == "rejected"


def test_the_student_sharing_a_netlist_with_a_broken_yaml_is_graded(graded):
    assert graded["recs"]["shared_ok.spice"]["status"] == "graded"
    assert graded["recs"]["shared_ok.spice"]["total_points"] > 0


@pytest.mark.parametrize("stem", sorted(NETLIST_CASES))
def test_netlist_kinds_get_their_verdict(graded, stem):
    assert graded["recs"][f"{stem}.spice"]["status"] == NETLIST_CASES[stem][1], graded["recs"][f"{stem}.spice"]


def test_cr_line_ends_and_an_option_named_file_are_graded_like_the_cell(graded):
    cell = graded["recs"]["shared_ok.spice"]
    for name in ("cr_only.spice", "--csv=option.spice"):
        rec = graded["recs"][name]
        assert rec["status"] == "graded"
        assert [(r["figure"], r["value"]) for r in rec["rows"]] == [(r["figure"], r["value"]) for r in cell["rows"]]


def test_the_dead_circuit_has_no_offset_figure_and_says_why(graded):
    rows = {r["figure"]: r for r in graded["recs"]["dead.spice"]["rows"] if r["kind"] != "claim"}
    assert rows["offset_sigma_v"]["value"] is None and not rows["offset_sigma_v"]["passed"]
    assert rows["offset_sigma_v"]["note"]
    assert all(r["note"] for r in rows.values() if r["value"] is None)


def test_good_hand_ins_get_in_the_class_exactly_what_they_get_alone(graded, tmp_path):
    folder = graded["folder"]
    for name in ("good_s01.spice", "good_s03.spice", "shared_ok.spice"):
        out = tmp_path / f"{name}.json"
        proc = _udamp("grade", "lab2", "--json", out, "--runs", tmp_path / f"runs_{name}", "--workers", WORKERS,
                      "--", name, cwd=folder)
        assert proc.returncode == 0, proc.stderr[-2000:]
        assert json.loads(out.read_text()) == [graded["recs"][name]]
