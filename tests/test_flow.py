"""The whole path as CI runs it: every bench over corners through the CLI, sign-off, and the
planted faults, each of which its gate must catch."""
import json
import re
import shutil
import subprocess
import sys

import pytest

from udamp import faults, report, signoff, sim, spec as specmod, suite, unmet
from udamp.sheet import flow as sheet_flow, sources as sheet_sources
from udamp.spec import REPO

SPEC = specmod.load()
# Each flow test leaves its table here; `make test` prints them after pytest, so every CI run shows
# the measured figures, stretch rows included. The figure records go beside them (figures/), where
# the unmet list reads them.
SUMMARY = REPO / "build" / "ci"
FIGURES = SUMMARY / unmet.FIGURES
BENCHES = suite.benches(SPEC)
# The course's lab 3 command at every corner of the spec (typ, slow, fast and the skewed sf, fs, a
# superset of its typ,slow,fast) and temperature, its Monte Carlo at 30 samples with seed 11: the
# datasheet's run (udamp.sheet.flow), whose curves go beside the records for the sheet's plots
SUITE_ARGS = sheet_flow.suite_args(SPEC)
CURVES = SUMMARY / sheet_sources.CURVES / "pre_lab3.json"


def _keep(name: str, text: str) -> None:
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / f"{name}.txt").write_text(text.rstrip() + "\n\n")


def _udamp(*argv, timeout=1800):
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def lab3_suite(tmp_path_factory):
    """One run of the suite, as CI's pre-layout record: its output, its records, its run folder."""
    out = FIGURES / "pre_lab3.json"
    runs = tmp_path_factory.mktemp("suite")
    proc = _udamp(*SUITE_ARGS, "--json", str(out), "--curves", str(CURVES), "--runs", str(runs))
    _keep("lab3_suite", f"== udamp {' '.join(SUITE_ARGS)}\n" + proc.stdout)
    (folder,) = runs.glob("lab3-*")
    return proc, json.loads(out.read_text()) if out.is_file() else [], folder


def test_the_brief_command_runs_the_whole_suite(lab3_suite):
    """Exit 0 unless a binding row fails; every row at every point, its worst case and where; the
    sections and plots of the suite."""
    proc, recs, folder = lab3_suite
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    for name, row in SPEC.rows.items():
        points = len(suite.mc_corners(SPEC, REQUEST) if row.bench in SPEC.mc_benches else SPEC.corners) * len(SPEC.temps)
        judged = [r for r in recs if r["figure"] == name and r["kind"] != "info"]
        assert len(judged) == points and all(r["value"] is not None for r in judged), name
        assert re.search(rf"(?m)^{name}\s+worst .* at \S+ -?\d+ C .* over {points} points$", proc.stdout), name
    for title in ("== Monte Carlo (30 samples, seed 11)", "== Rz sweep", "Pelgrom estimate of offset_sigma_v",
                  "PM peaks at", "zero at infinity", "== worst case of each information figure",
                  "== temperature (manual 11.1)", "== noise-power trade-off", "== THD sweeps (manual 13.3)",
                  "== saturation margin", "== runs"):
        assert title in proc.stdout, title
    for name in SPEC.lab3.information:
        assert re.search(rf"(?m)^{name}\s+worst .* over {len(SPEC.corners) * len(SPEC.temps)} points$", proc.stdout), name
    for png in ("bode", "mc_histograms", "rz_sweep", "steps", "noise", "noise_temperature_power", "thd_sweeps"):
        path = folder / "plots" / f"{png}.png"
        assert path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", png


REQUEST = suite.request(SPEC, list(SPEC.corners), list(SPEC.temps), None, sheet_flow.CI_MC_SAMPLES, sheet_flow.CI_MC_SEED,
                        sim.CELL_NETLIST)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_over_all_corners_and_temps(lab3_suite, bench):
    """Each bench of the suite at every corner of the spec (typ, slow, fast, sf, fs) and every
    temperature (a Monte Carlo bench at the nominal and extreme corners): every point ran, every
    row is measured at every point; the bench's table is kept for CI's report."""
    proc, recs, _ = lab3_suite
    mine = [r for r in recs if r["bench"] == bench and not r["sweep"]]
    corners = suite.mc_corners(SPEC, REQUEST) if bench in SPEC.mc_benches else list(SPEC.corners)
    assert {(r["corner"], r["temp"]) for r in mine} == {(c, t) for c in corners for t in SPEC.temps}, bench
    rows = [r for r in mine if r["kind"] != "info"]
    assert len(rows) == len(corners) * len(SPEC.temps) * len(SPEC.rows_of(bench))
    assert all(r["value"] is not None for r in rows), [r for r in rows if r["value"] is None]
    _keep(f"bench_{bench}", f"== {bench} at every corner and temperature (udamp sim lab3)\n"
          + report.table([report.Record(**r) for r in mine]))


def _sweep(recs: list[dict], bench: str, key: str) -> dict[tuple[float, ...], dict[str, float]]:
    """A sweep's figures by its step: {(value of each sweep key, in the point's order): {figure: value}}."""
    out: dict = {}
    for r in recs:
        if r["bench"] == bench and key in r["sweep"]:
            step = tuple(float(kv.split("=")[1]) for kv in r["sweep"].split())
            out.setdefault(step, {})[r["figure"]] = r["value"]
    return out


def test_thd_sweeps_read_twice_and_rising_with_amplitude(lab3_suite):
    """Every amplitude and frequency of the spec's THD sweeps ran at the nominal corner; at each
    point ngspice's fourier and the direct DFT agree (the thd bench's two readings, as at its row);
    THD rises with amplitude at the sweep's frequency."""
    _, recs, _ = lab3_suite
    sw = SPEC.lab3.thd_sweep
    steps = {tuple(sorted(zip(("thd_freq_hz", "thd_vpp"), k))): f for k, f in _sweep(recs, "thd", "thd_vpp").items()}
    amp = [steps[(("thd_freq_hz", sw.sweep_freq_hz), ("thd_vpp", v))] for v in sw.vpp]
    freq = [steps[(("thd_freq_hz", f), ("thd_vpp", sw.sweep_vpp))] for f in sw.freq_hz]
    for figs in amp + freq:
        assert figs["thd_pct_xchk"] == pytest.approx(figs["thd_pct"], rel=0.15), figs
    rising = [f["thd_pct"] for f in amp]
    assert rising == sorted(rising) and rising[-1] > 2 * rising[0], rising


def test_noise_power_tradeoff_runs_every_bias_scale(lab3_suite):
    """noise and ol at each bias scale of the spec: the supply current follows the bias (within a
    tenth of the scale's ratio) and the white noise density falls as the bias rises (gm1 grows)."""
    _, recs, _ = lab3_suite
    noise = {k[0]: f for k, f in _sweep(recs, "noise", "ibias_scale").items()}
    ol = {k[0]: f for k, f in _sweep(recs, "ol", "ibias_scale").items()}
    scales = sorted(SPEC.lab3.ibias_scales)
    assert sorted(noise) == sorted(ol) == scales
    for lo, hi in zip(scales, scales[1:]):
        ratio = ol[hi]["supply_current_a"] / ol[lo]["supply_current_a"]
        assert ratio == pytest.approx(hi / lo, rel=0.1), (lo, hi, ratio)
        assert noise[hi]["noise_hi_v_per_rthz"] < noise[lo]["noise_hi_v_per_rthz"], (lo, hi)


def test_signoff_passes_and_prints_its_table():
    proc = subprocess.run(["make", "-C", str(REPO), "signoff"], capture_output=True, text=True,
                          timeout=3600, stdin=subprocess.DEVNULL)
    _keep("signoff", "== make signoff\n" + proc.stdout)
    records = REPO / "build" / "signoff" / signoff.FIGURES
    if records.is_file():   # sign-off's records go to the unmet list, a miss included
        FIGURES.mkdir(parents=True, exist_ok=True)
        shutil.copy(records, FIGURES / "signoff.json")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for step in ("gds", "drc", "lvs", "pex", "drain_c", "postlayout"):
        assert any(line.startswith(step) and " pass " in line for line in proc.stdout.splitlines()), step
    for title in ("margins the spec aims for", "before and after extraction", "worst shift of each figure"):
        assert title in proc.stdout, title
    _postlayout_figures_agree_with_tian(json.loads(records.read_text()))


def _postlayout_figures_agree_with_tian(records: list[dict]):
    """The post-layout UGB, PM, gain and supply current of ol at every post-layout point, checked by
    the Tian probe on the same extracted netlist (sign-off runs both: its records hold them)."""
    figs = {(r["bench"], r["corner"], r["temp"], r["figure"]): r["value"] for r in records
            if r["stage"] == report.POST and r["vdd"] is None}
    for corner, temp in SPEC.post_points:
        a = {n: figs[("ol", corner, temp, n)] for n in ("ugb_hz", "pm_deg", "supply_current_a", "gain_db")}
        b = {n: figs[("tian", corner, temp, n)] for n in ("ugb_hz", "pm_deg", "supply_current_a", "loop_gain_db")}
        assert b["ugb_hz"] == pytest.approx(a["ugb_hz"], rel=0.10), (corner, temp)
        assert b["pm_deg"] == pytest.approx(a["pm_deg"], abs=4.0), (corner, temp)
        assert b["supply_current_a"] == pytest.approx(a["supply_current_a"], rel=0.02), (corner, temp)
        assert b["loop_gain_db"] == pytest.approx(a["gain_db"], abs=1.0), (corner, temp)


# What each fault's own check must say when it catches it (the reason column of `udamp faults`)
FAULT_REASONS = {
    "rz_short": r"fails: pm_deg [\d.]+ deg at \w+ 27 C \(limit >= 60 deg\)",
    "m9_shrunk": r"ugb_hz -[\d.]+ \.\. -[\d.]+ %, pm_deg -[\d.]+ \.\. -[\d.]+ % against the unfaulted cell",
    "cc_open": r"Netlists don't match",
    "pair_spacing": r"Act\.b x[1-9]",
    "short": r"Netlists don't match",
    "pair_aabb": r"row left to right DAABB\w*, expected DABBA\w*",
    "pair_no_dummy": r"right end [AB] ",
    "pair_ring_open": r"not the pair's own ring|no closed ptap ring",
    "spacing": r"Act\.b x[1-9]",
    "aabb": r"gates left to right \w+, asked \w+",
    "no_dummy": r"right end [AB] ",
    "ring_open": r"the Activ ring is open",
    "gate_strap": r"Netlists don't match",
    "cap_swap": r"A at \(.*\) um, B at \(.*\) um, difference x [1-9]",
    "sch_resized": r"Property errors were found\. M1 \(sg13_lv_nmos\) l 4\.045e-06 against 4e-06",
    "lef_no_label": r"lef_write: error: port\(s\) en of udamp_ota: no label on a pin shape",
    "lef_pin_shifted": r"PIN out on Metal4, .* off by \(\+0\.000, \+0\.005, \+0\.000, \+0\.005\) um",
    "va_p2_moved": r"pm_deg against the cell: typ 27 C -[\d.]+ deg, slow 125 C -[\d.]+ deg, fast -40 C -[\d.]+ deg",
}


def test_every_planted_fault_is_caught_by_its_own_check():
    """Each fault's row: its own check as the spec names it, "caught", and that check's reason."""
    proc = _udamp("faults", timeout=3600)
    _keep("zz_faults", "== udamp faults\n" + proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert set(FAULT_REASONS) == {f.name for f in faults.FAULTS}
    for fault in faults.FAULTS:
        own = SPEC.faults.catch[fault.name].label
        line = re.search(rf"(?m)^{fault.name} +{re.escape(own)} +caught {{2,}}(.*)$", proc.stdout)
        assert line and re.search(FAULT_REASONS[fault.name], line.group(1)), (fault.name, proc.stdout)
