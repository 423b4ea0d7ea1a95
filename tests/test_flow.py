"""The whole path as CI runs it: every bench over corners through the CLI, sign-off, and the
planted faults, each of which its gate must catch."""
import json
import subprocess
import sys

import pytest

from udamp import spec as specmod
from udamp.spec import REPO

SPEC = specmod.load()
BENCHES = sorted({r.bench for r in SPEC.rows.values()} | {"tian"})


def _udamp(*argv, timeout=1800):
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_over_all_corners_and_temps(tmp_path, bench):
    """Each bench at typ, slow, fast and -40, 27, 125 C: exit 0 unless a binding row outside the
    unmet list fails; every row of the bench is measured at every point."""
    out = tmp_path / f"{bench}.json"
    proc = _udamp("sim", bench, "--corners", "typ,slow,fast", "--temp", "-40,27,125",
                  "--json", str(out), "--runs", str(tmp_path / "runs"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    recs = json.loads(out.read_text())
    rows = [r for r in recs if r["kind"] != "info"]
    assert len(rows) == 9 * len(SPEC.rows_of(bench))
    assert all(r["value"] is not None for r in rows), [r for r in rows if r["value"] is None]
    print(proc.stdout)


def test_signoff_passes_and_prints_its_table():
    proc = subprocess.run(["make", "-C", str(REPO), "signoff"], capture_output=True, text=True,
                          timeout=3600, stdin=subprocess.DEVNULL)
    print(proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for step in ("gds", "drc", "lvs", "pex", "postlayout"):
        assert any(line.startswith(step) and " pass " in line for line in proc.stdout.splitlines()), step


def test_every_planted_fault_is_caught():
    proc = _udamp("faults", timeout=3600)
    print(proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    table = [l for l in proc.stdout.splitlines()[1:] if l.strip()]
    assert len(table) == 5 and all(" yes " in l for l in table), proc.stdout
