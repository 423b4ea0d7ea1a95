"""Tiles through the CLI as a user runs them: each size and kind drawn, then DRC, LVS and the
geometric check (and for a pair, Magic's C extraction of both drains), every step a gate. The
table of each tile is kept for CI's summary."""
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from udamp.spec import REPO

SUMMARY = REPO / "build" / "ci"
PAIRS = [(device, fingers) for device in ("sg13_lv_nmos", "sg13_lv_pmos") for fingers in (2, 4, 8)]
# The size corners a request may reach: the narrowest and shortest gate (where a dummy's contact
# needs its own pad) and the widest and longest, each pattern once, with and without dummies.
CORNERS = [("sg13_lv_nmos", "ABBA", 2, "1.5u", "0.13u", True), ("sg13_lv_pmos", "ABAB", 4, "1.5u", "0.13u", False),
           ("sg13_lv_pmos", "ABBA", 2, "20u", "10u", True)]
CAPS = [(count, ratio) for ratio in ("1:1", "1:7") for count in (4, 8, 16) if (count, ratio) != (4, "1:7")]
GATES = {"pair": ("gds", "drc", "lvs", "check", "pex"), "corner": ("gds", "drc", "lvs", "check", "pex"),
         "cap": ("gds", "unit", "drc", "lvs", "check")}
JOBS = [("pair", d, f) for d, f in PAIRS] + [("cap", c, r) for c, r in CAPS] + [("corner", *c) for c in CORNERS]
# Three tiles at a time: each runs DRC, LVS and the check (and Magic) side by side.
WORKERS = 3


def _udamp(*argv, timeout=900, env=None):
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], cwd=REPO, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL, env=env)


def _pair(out, device, fingers):
    guard = "ptap" if device.endswith("nmos") else "ntap"
    return _udamp("tile", "pair", "--pattern", "ABBA", "--fingers", str(fingers), "--dummies", "--guard", guard,
                  "--device", device, "--out", str(out))


def _corner(out, device, pattern, fingers, w, l, dummies):
    return _udamp("tile", "pair", "--pattern", pattern, "--fingers", str(fingers), "--device", device,
                  "--w", w, "--l", l, *(["--dummies"] if dummies else []), "--out", str(out))


def _cap(out, count, ratio):
    return _udamp("tile", "cap", "--unit", "20f", "--count", str(count), "--centroid", "--ratio", ratio,
                  "--dummies", "--out", str(out))


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    out = tmp_path_factory.mktemp("tiles")
    run = {"pair": _pair, "cap": _cap, "corner": _corner}
    with ThreadPoolExecutor(WORKERS) as pool:
        procs = list(pool.map(lambda j: run[j[0]](out, *j[1:]), JOBS))
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / "tiles.txt").write_text("== udamp tile, every size the tests build\n" +
                                       "\n".join(p.stdout for p in procs) + "\n")
    return out, dict(zip(JOBS, procs))


def _steps(stdout):
    return {m.group(1): m.group(2) for m in re.finditer(r"(?m)^(\w+)\s+(pass|FAIL)\s", stdout)}


@pytest.mark.parametrize("job", JOBS, ids=lambda j: "-".join(map(str, j)))
def test_tile_is_clean_checked_and_balanced_or_sized(tiles, job):
    """Every step passes; a pair prints one device per gate, dummies included."""
    proc = tiles[1][job]
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert _steps(proc.stdout) == {s: "pass" for s in GATES[job[0]]}
    if job[0] == "pair":
        assert f"{2 * job[2] + 2} devices" in proc.stdout


def test_paths_and_summary_are_printed(tiles):
    out, procs = tiles
    stdout = procs[("pair", "sg13_lv_nmos", 4)].stdout
    name = "pair_nmos_abba4_w2_l1_dum"
    assert f"GDS:   {out / name / (name + '.gds')}" in stdout
    assert f"SPICE: {out / name / (name + '.spice')}" in stdout
    assert re.search(rf"(?m)^{name}: [\d.]+ x [\d.]+ um, 10 devices$", stdout)
    assert (out / name / f"{name}.gds").stat().st_size > 0


@pytest.mark.parametrize("job", JOBS, ids=lambda j: "-".join(map(str, j)))
def test_printed_size_and_device_count_are_the_gds_own(tiles, job):
    """The summary's size comes from the generator and its count from the netlister; the GDS read
    back by the geometric check (another program) must give the same box and as many gates or
    units: a swapped width and height, or a netlist that lost the dummies, shows here."""
    out, procs = tiles
    m = re.search(r"(?m)^(\w+): ([\d.]+) x ([\d.]+) um, (\d+) devices$", procs[job].stdout)
    facts = json.loads((out / m.group(1) / "geometry.json").read_text())
    x0, y0, x1, y1 = facts["bbox_um"]
    assert float(m.group(2)) == pytest.approx(x1 - x0, abs=0.005)
    assert float(m.group(3)) == pytest.approx(y1 - y0, abs=0.005)
    assert int(m.group(4)) == len(facts["channels"] if job[0] != "cap" else facts["units"])


def test_drain_capacitances_are_printed_and_agree(tiles):
    _, procs = tiles
    m = re.search(r"drain C: da ([\d.]+) fF, db ([\d.]+) fF", procs[("pair", "sg13_lv_nmos", 4)].stdout)
    c_a, c_b = float(m.group(1)), float(m.group(2))
    assert c_a > 0.5 and c_b > 0.5   # fF: a drain of four 2 um fingers with its bus, not nothing
    assert abs(c_a - c_b) / ((c_a + c_b) / 2) <= 0.02


def test_a_cap_ratio_that_cannot_fit_is_a_clear_error_with_nothing_written(tmp_path):
    proc = _cap(tmp_path, 4, "1:7")
    assert proc.returncode == 2 and "--count 4 cannot hold --ratio '1:7'" in proc.stderr
    assert list(tmp_path.iterdir()) == []


def test_a_guard_that_cannot_tie_the_body_is_refused_with_nothing_written(tmp_path):
    proc = _udamp("tile", "pair", "--guard", "ntap", "--device", "sg13_lv_nmos", "--out", str(tmp_path))
    assert proc.returncode == 2 and "cannot tie the body of sg13_lv_nmos" in proc.stderr
    assert list(tmp_path.iterdir()) == []


def test_a_bad_size_is_a_usage_error(tmp_path):
    proc = _udamp("tile", "pair", "--w", "2x", "--out", str(tmp_path))
    assert proc.returncode == 2 and "'2x' is not a number (a SPICE suffix is allowed" in proc.stderr


@pytest.mark.parametrize("kind", ["pair", "cap"])
def test_unknown_kit_is_a_clear_error_with_nothing_written(tmp_path, kind):
    env = {**os.environ, "UDAMP_KIT": "nokit"}
    proc = _udamp("tile", kind, "--out", str(tmp_path), env=env)
    assert proc.returncode == 2 and "kit 'nokit' not found" in proc.stderr
    assert list(tmp_path.iterdir()) == []


def test_drc_passes_at_exactly_the_island_spacing_rule(tmp_path):
    """The spacing fault draws two islands one grid step under Act.b (0.21 um) and DRC must catch
    it (udamp faults); exactly at the rule the same row is clean."""
    from udamp import kit, layout_checks
    from udamp.tile import place
    t = place.pair("ABBA", 4, True, "ptap", name="edge_pair")
    desc = place.write(t, tmp_path / "edge_pair.json")
    gds, env = tmp_path / "edge_pair.gds", kit.tool_env()
    tech = kit.kit_root() / "libs.tech" / "klayout"
    subprocess.run(["klayout", "-zz", "-r", str(REPO / "layout" / "tile_pair.py"), "-rd", f"description={desc}",
                    "-rd", f"out={gds}", "-rd", "island_gap=0.21"],
                   # klayout -zz makes ~/.klayout: a HOME of its own, never the user's
                   env={**env, "KLAYOUT_PATH": str(tech), "HOME": str(tmp_path / "klayout-home")},
                   check=True, capture_output=True, stdin=subprocess.DEVNULL)
    subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), str(tech / "tech" / "drc" / "run_drc.py"), f"--path={gds}",
                    "--topcell=edge_pair", f"--run_dir={tmp_path / 'drc'}", "--no_density"], env=env,
                   capture_output=True, stdin=subprocess.DEVNULL)
    report = layout_checks.find_full_lyrdb(tmp_path / "drc")
    assert layout_checks.drc_violations(report) == {}
