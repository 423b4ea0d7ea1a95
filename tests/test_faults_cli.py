"""udamp faults as a careless user meets it: --only refused as given (exit 2) when it names no fault,
an unknown one or one twice; a run writes nothing into HOME, read-only or not, and exits as it does
with either; its last line says how many faults were caught and names each one missed. One fault is
planted (spacing: a pair tile, its DRC, LVS and geometric check), once with each HOME."""
import os
import subprocess
import sys
from contextlib import nullcontext

import pytest

import conftest
from conftest import read_only_home
from udamp import faults
from udamp.spec import REPO

FAULT = "spacing"


def udamp(*argv: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env, timeout=1800)


@pytest.mark.parametrize("only, words", [
    ("nofault", ["--only nofault: unknown fault 'nofault'", "the faults are rz_short, m9_shrunk"]),
    ("spacing,Aabb", ["--only spacing,Aabb: unknown fault 'Aabb'"]),
    ("", ["--only names no fault", "the faults are rz_short"]),
    (",", ["--only names no fault"]),
    ("spacing,spacing", ["--only spacing,spacing: spacing named twice"])])
def test_an_only_that_names_no_fault_or_one_twice_is_refused(only, words):
    proc = udamp("faults", "--only", only)
    assert proc.returncode == 2, (proc.returncode, proc.stderr)
    assert "[faults]" not in proc.stderr and "Traceback" not in proc.stderr
    for w in words:
        assert w in proc.stderr, (w, proc.stderr)


def test_select_keeps_the_order_asked_and_none_is_every_fault():
    assert [f.name for f in faults.select(["aabb", "spacing"])] == ["aabb", "spacing"]
    assert faults.select(None) == list(faults.FAULTS)


def _verdict(name: str, status: str) -> faults.Verdict:
    return faults.Verdict(faults.select([name])[0], "own", status, "")


@pytest.mark.parametrize("statuses, line", [
    ([faults.CAUGHT, faults.CAUGHT], "faults: 2 of 2 caught"),
    ([faults.MISSED, faults.CAUGHT], "faults: 1 of 2 caught; missed: spacing (NOT caught)"),
    ([faults.CAUGHT, faults.NO_VERDICT], "faults: 1 of 2 caught; missed: aabb (no verdict)"),
    ([faults.WRONG, faults.NOT_PLANTED],
     "faults: 0 of 2 caught; missed: spacing (caught by the wrong check), aabb (not planted)")])
def test_the_summary_counts_the_caught_and_names_each_missed_wherever_it_sits(statuses, line):
    verdicts = [_verdict(name, status) for name, status in zip(("spacing", "aabb"), statuses)]
    assert faults.summary(verdicts) == line


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """udamp faults --only spacing with a writable empty HOME, then with a read-only one: each
    (process, what its HOME holds afterwards)."""
    parent = tmp_path_factory.mktemp("faults_cli")
    writable = parent / "writable"
    writable.mkdir()
    out = {}
    for label, home in (("writable", nullcontext(writable)), ("read-only", read_only_home(parent))):
        with home as h:
            proc = udamp("faults", "--only", FAULT, "--workers", "2", env={**os.environ, "HOME": str(h)})
            out[label] = (proc, conftest.home_entries(h))
    return out


def test_a_fault_run_writes_nothing_into_home_and_exits_alike_with_either(runs):
    (free, free_entries), (locked, locked_entries) = runs["writable"], runs["read-only"]
    assert free.returncode == locked.returncode == 0, free.stderr[-1500:] + locked.stderr[-1500:]
    assert free_entries == [] and locked_entries == []


def test_the_faults_tools_ran_with_a_home_in_the_faults_folder(runs):
    folder = faults.BUILD / "faults" / FAULT
    assert (folder / "home" / ".klayout").is_dir()
    for target in ("gds", "drc", "lvs", "check"):
        assert f"HOME={folder / 'home'} " in (folder / f"make_tile-{target}.out").read_text(), target


def test_a_fault_run_ends_with_its_count(runs):
    for proc, _ in runs.values():
        assert proc.stdout.rstrip().splitlines()[-1] == "faults: 1 of 1 caught"
