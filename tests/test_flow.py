"""The whole path as CI runs it: every bench over corners through the CLI, sign-off, and the
planted faults, each of which its gate must catch."""
import json
import shutil
import subprocess
import sys

import pytest

from udamp import faults, signoff, sim, spec as specmod, unmet
from udamp.spec import REPO

SPEC = specmod.load()
# Each flow test leaves its table here; `make test` prints them after pytest, so every CI run shows
# the measured figures, stretch rows included. The figure records go beside them (figures/), where
# the unmet list reads them.
SUMMARY = REPO / "build" / "ci"
FIGURES = SUMMARY / unmet.FIGURES
BENCHES = sorted({r.bench for r in SPEC.rows.values()} | {"tian"})


def _keep(name: str, text: str) -> None:
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / f"{name}.txt").write_text(text.rstrip() + "\n\n")


def _udamp(*argv, timeout=1800):
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_over_all_corners_and_temps(tmp_path, bench):
    """Each bench at every corner of the spec (typ, slow, fast, sf, fs) and every temperature: exit
    0 unless a binding row outside the unmet list fails; every row is measured at every point."""
    out = FIGURES / f"pre_{bench}.json"
    proc = _udamp("sim", bench, "--corners", ",".join(SPEC.corners), "--temp", ",".join(f"{t:g}" for t in SPEC.temps),
                  "--json", str(out), "--runs", str(tmp_path / "runs"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    recs = json.loads(out.read_text())
    rows = [r for r in recs if r["kind"] != "info"]
    assert len(rows) == len(SPEC.corners) * len(SPEC.temps) * len(SPEC.rows_of(bench))
    assert all(r["value"] is not None for r in rows), [r for r in rows if r["value"] is None]
    _keep(f"bench_{bench}", f"== {bench} at every corner and temperature\n" + proc.stdout)


def test_signoff_passes_and_prints_its_table():
    proc = subprocess.run(["make", "-C", str(REPO), "signoff"], capture_output=True, text=True,
                          timeout=3600, stdin=subprocess.DEVNULL)
    _keep("signoff", "== make signoff\n" + proc.stdout)
    records = REPO / "build" / "signoff" / signoff.FIGURES
    if records.is_file():   # sign-off's records go to the unmet list, a miss included
        FIGURES.mkdir(parents=True, exist_ok=True)
        shutil.copy(records, FIGURES / "signoff.json")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for step in ("gds", "drc", "lvs", "pex", "postlayout"):
        assert any(line.startswith(step) and " pass " in line for line in proc.stdout.splitlines()), step
    _postlayout_figures_agree_with_tian()


def _postlayout_figures_agree_with_tian():
    """The post-layout UGB, PM, gain and supply current at every post-layout point, checked by the
    Tian probe on the same extracted netlist."""
    pex = REPO / "build" / "pex" / "udamp_ota_pex.spice"
    figs = {}
    for bench in ("lab3", "tian"):
        plan = [p for c, t in SPEC.post_points for p in sim.plan(SPEC, bench, [c], [t], pex)]
        for r in sim.run_points(SPEC, plan, SUMMARY / "runs" / f"post_{bench}", workers=len(plan)):
            assert not r.error, r.error
            figs[bench, r.point.corner, r.point.temp] = r.figures
    for corner, temp in SPEC.post_points:
        a, b = figs["lab3", corner, temp], figs["tian", corner, temp]
        assert b["ugb_hz"] == pytest.approx(a["ugb_hz"], rel=0.10), (corner, temp)
        assert b["pm_deg"] == pytest.approx(a["pm_deg"], abs=4.0), (corner, temp)
        assert b["supply_current_a"] == pytest.approx(a["supply_current_a"], rel=0.02), (corner, temp)
        assert b["loop_gain_db"] == pytest.approx(a["gain_db"], abs=1.0), (corner, temp)


def test_every_planted_fault_is_caught():
    proc = _udamp("faults", timeout=3600)
    _keep("zz_faults", "== udamp faults\n" + proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    table = [l for l in proc.stdout.splitlines()[1:] if l.strip()]
    assert len(table) == len(faults.FAULTS) == 11 and all(" yes " in l for l in table), proc.stdout
