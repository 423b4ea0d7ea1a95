"""The curves file behind the plots (`udamp sim lab3 --curves F`, udamp.curves): what it collects
from a suite's runs, what it leaves out, its size limits, and what its reader refuses."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from udamp import cli, curves, sim, spec as specmod, suite
from udamp.hand.measured import SWEEP_FILE
from udamp.noise import DENSITY_FILE
from udamp.sim import Point, Result
from udamp.stepresp import STEP_WAVEFORM

SPEC = specmod.load()
CURVES_FIXTURE = Path(__file__).parent / "fixtures" / "sheet" / "curves_typ_slow_fast.json"
REQ = suite.request(SPEC, ["typ", "slow", "fast"], [27.0], None, 4, None, sim.CELL_NETLIST)
STEP_SAMPLES = curves.MAX_TRANSIENT_POINTS * 3 + 7


def _waveforms(folder, bench):
    """A bench's waveform file as ngspice's wrdata writes it (columns of numbers)."""
    folder.mkdir(parents=True)
    if bench == "ol":
        f = np.logspace(0, 9, 361)
        h = 1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 3e7)
        np.savetxt(folder / SWEEP_FILE, np.column_stack([f, h.real, h.imag]))
    elif bench == "step":
        t = np.linspace(0, 8e-7, STEP_SAMPLES)
        inp = np.where(t > 4e-8, 0.62, 0.6)
        out = np.where(t > 4e-8, 0.62 - 0.02 * np.exp(-(t - 4e-8) / 1e-8) * np.cos((t - 4e-8) / 3e-9), 0.6)
        np.savetxt(folder / STEP_WAVEFORM, np.column_stack([t, out, t, inp]))
    elif bench == "noise":
        f = np.logspace(0, 9, 181)
        np.savetxt(folder / DENSITY_FILE, np.column_stack([f, 1e-8 * np.sqrt(1 + 1e4 / f)]))


def _result(tmp_path, bench, corner, **kw):
    point = Point(bench, corner, 27.0)
    folder = tmp_path / point.tag
    _waveforms(folder, bench)
    samples = {"gain_db": (70.1, 70.3, math.nan, 70.2)} if bench == "ol_mc" else {}
    return Result(point, {"ugb_hz": 1e7}, folder=folder, samples=samples, **kw)


@pytest.fixture
def results(tmp_path):
    """The benches the curves are read from at typ, slow and fast 27 C; slow's ol failed, fast's
    step lost its figures to a validity rule."""
    out = []
    for corner in ("typ", "slow", "fast"):
        for bench in curves.BENCHES.values():
            kw = {}
            if (bench, corner) == ("ol", "slow"):
                kw = {"error": "no convergence; see ngspice.out"}
            if (bench, corner) == ("step", "fast"):
                kw = {"notes": {"step_overshoot_pct": "the follower does not follow"}}
            out.append(_result(tmp_path, bench, corner, **kw))
    return out


def test_collect_takes_each_measured_point_and_leaves_the_failed_out(results, tmp_path):
    got = curves.collect(SPEC, REQ, results)
    assert got["format"] == curves.FORMAT
    assert got["run"] == {"corners": ["typ", "slow", "fast"], "temps": [27.0], "mc_samples": 4,
                          "mc_seed": SPEC.mc_seed, "nominal_corner": "typ", "lab_temp": 27.0,
                          "vdd_v": SPEC.conditions["vdd"]}
    assert [e["corner"] for e in got["bode"]] == ["typ", "fast"]
    assert [e["corner"] for e in got["steps"]] == ["typ", "slow"]
    assert [e["corner"] for e in got["noise"]] == ["typ", "slow", "fast"]
    assert [e["corner"] for e in got["mc"]] == ["typ", "slow", "fast"]
    assert got["mc"][0]["samples"]["gain_db"] == [70.1, 70.3, None, 70.2]
    assert curves.read(curves.write(got, tmp_path / "c.json")) == got


def test_an_ac_sweep_stays_whole_and_a_transient_is_decimated_with_its_ends(results):
    got = curves.collect(SPEC, REQ, results)
    assert len(got["bode"][0]["f_hz"]) == 361 and len(got["noise"][0]["f_hz"]) == 181
    step = got["steps"][0]
    t = np.loadtxt(results[[r.point.tag for r in results].index("step_typ_27")].folder / STEP_WAVEFORM)[:, 0]
    assert len(step["t_s"]) <= curves.MAX_TRANSIENT_POINTS
    assert step["t_s"][0] == 0 and step["t_s"][-1] == pytest.approx(t[-1], rel=1e-6)
    assert len(step["t_s"]) == len(step["out_v"]) == len(step["in_v"])


@pytest.mark.parametrize("n, kept", [(curves.MAX_TRANSIENT_POINTS, curves.MAX_TRANSIENT_POINTS),
                                     (curves.MAX_TRANSIENT_POINTS + 1, curves.MAX_TRANSIENT_POINTS),
                                     (10, 10)])
def test_decimation_at_and_just_past_its_limit(n, kept):
    idx = curves._every(n)
    assert len(idx) == kept and idx[0] == 0 and idx[-1] == n - 1 and np.all(np.diff(idx) > 0)


def test_numbers_keep_six_significant_digits_and_nan_is_null():
    assert curves._rounded([1.23456789e-7, 123456.789, -0.000987654321, math.nan]) == \
        [1.23457e-7, 123457.0, -0.000987654, None]


def test_a_measured_run_without_its_waveform_is_an_error_not_a_gap(results):
    (results[0].folder / SWEEP_FILE).unlink()
    with pytest.raises(curves.CurvesError, match="ol_typ_27: the run measured but its waveform cannot be read"):
        curves.collect(SPEC, REQ, results)


def test_the_committed_fixture_reads():
    got = curves.read(CURVES_FIXTURE)
    assert got["run"]["corners"] == ["typ", "slow", "fast"] and all(got[k] for k in ("bode", "steps", "noise", "mc"))


@pytest.mark.parametrize("text, why", [
    ("{\"format\": \"udamp-curves-1\", \"run\": {", "not JSON"),
    ("\x00\x01garbled", "not JSON"),
    (json.dumps({"run": {}, "bode": []}), "no \"format\""),
    (json.dumps([{"format": curves.FORMAT}]), "no \"format\""),
    (json.dumps({"format": "udamp-curves-0"}), "format 'udamp-curves-0'"),
])
def test_a_file_that_is_no_curves_file_is_refused(tmp_path, text, why):
    path = tmp_path / "c.json"
    path.write_text(text)
    with pytest.raises(curves.CurvesError, match=why):
        curves.read(path)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(curves.CurvesError, match="no such file"):
        curves.read(tmp_path / "none.json")


def _garbled(data, change):
    data = json.loads(json.dumps(data))
    change(data)
    return data


@pytest.mark.parametrize("change, why", [
    (lambda d: d["run"].pop("mc_seed"), "lacks mc_seed"),
    (lambda d: d.pop("steps"), "no list of 'steps'"),
    (lambda d: d["bode"][0].pop("corner"), r"bode\[0\]: no corner"),
    (lambda d: d["noise"][1]["v_per_rthz"].pop(), r"noise\[1\]: arrays of different lengths"),
    (lambda d: d["steps"][0]["out_v"].__setitem__(3, "0.6"), r"steps\[0\]: its arrays .* other than numbers"),
    (lambda d: d["bode"][2]["phase_deg"].__setitem__(0, None), r"bode\[2\]: .* with a null"),
    (lambda d: d["mc"][0].__setitem__("samples", {}), r"mc\[0\]: its arrays are missing"),
])
def test_a_curves_file_with_a_part_removed_or_garbled_is_refused(tmp_path, change, why):
    path = tmp_path / "c.json"
    path.write_text(json.dumps(_garbled(json.loads(CURVES_FIXTURE.read_text()), change)))
    with pytest.raises(curves.CurvesError, match=why):
        curves.read(path)


@pytest.mark.parametrize("bench", ["bw", "ol_mc"])
def test_curves_for_one_bench_are_refused_before_anything_runs(tmp_path, capsys, bench):
    out, runs = tmp_path / "x.json", tmp_path / "runs"
    assert cli.main(["sim", bench, "--curves", str(out), "--runs", str(runs)]) == 2
    assert "--curves writes the curves behind the lab 3 suite's plots" in capsys.readouterr().err
    assert not out.exists() and not runs.exists()


def test_curves_into_a_folder_are_refused_before_anything_runs(tmp_path, capsys):
    runs = tmp_path / "runs"
    assert cli.main(["sim", "lab3", "--curves", str(tmp_path), "--runs", str(runs)]) == 2
    assert "is a folder; give a file" in capsys.readouterr().err and not runs.exists()
