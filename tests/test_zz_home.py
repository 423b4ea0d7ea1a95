"""Nothing is written into HOME. Every test runs with the session's HOME (tests/conftest.py), an
empty folder no one can write into, so each udamp command the tests run (sim, hand, grade, tile,
unmet, release, signoff, model, sheet, faults) runs with a read-only, empty HOME; the session's end
fails if anything is found in it. A read-only HOME hides a write that a tool gives up on quietly
(matplotlib falls back to a temporary folder), so the cheap forms of the commands run here once
more with a writable, empty HOME, which must stay empty."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

import conftest

REPO = Path(__file__).resolve().parents[1]


def test_every_test_runs_with_the_sessions_home():
    assert os.environ["HOME"] == str(conftest.READ_ONLY_HOME)


def test_the_sessions_home_cannot_be_written():
    with pytest.raises(OSError):
        (conftest.READ_ONLY_HOME / ".probe").write_text("x")
    with pytest.raises(OSError):
        (conftest.READ_ONLY_HOME / ".probe-dir").mkdir()


def test_the_sessions_home_is_still_empty():
    assert conftest.home_entries() == []


def test_the_emptiness_check_sees_a_file_and_a_folder(tmp_path: Path):
    (tmp_path / ".config" / "matplotlib").mkdir(parents=True)
    assert conftest.home_entries(tmp_path) == [".config", ".config/matplotlib"]
    (tmp_path / ".klayout").write_text("")
    assert ".klayout" in conftest.home_entries(tmp_path)


def _commands(tmp: Path) -> list[list[str]]:
    """The cheap form of each command that draws, simulates or builds (grade --plot draws the class
    chart with matplotlib; tile cap runs KLayout, DRC and LVS); each exits 0 or as noted."""
    (tmp / "bad.spice").write_text("not a netlist\n")
    return [["sim", "ol", "--runs", str(tmp / "runs")],
            ["hand", "lab1", "--runs", str(tmp / "hand"), "--workers", "2"],
            ["grade", "lab2", "--runs", str(tmp / "grade"), "--plot", str(tmp / "class.png"), "--", str(tmp / "bad.spice")],
            ["tile", "cap", "--out", str(tmp / "tiles")],
            ["unmet", "--run", str(tmp)],
            ["release", "9.9", "--run", str(tmp)]]


def test_the_cheap_commands_write_nothing_into_a_writable_home(tmp_path: Path):
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in os.environ.items() if k not in ("MPLCONFIGDIR", "KLAYOUT_HOME", "XDG_CONFIG_HOME",
                                                              "XDG_CACHE_HOME")} | {"HOME": str(home)}
    for argv in _commands(tmp_path):
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, env=env, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
        assert proc.returncode == (1 if argv[0] == "release" else 0), (argv, proc.stderr[-600:])
        assert conftest.home_entries(home) == [], (argv, conftest.home_entries(home))
