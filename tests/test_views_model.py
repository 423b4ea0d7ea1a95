"""The behavioural model (cells/udamp_ota.va): the AC fit on responses whose poles and zero are known,
the comparison just inside and just past each tolerance on each side, garbled inputs to the
extraction and the compiler, and `udamp model` as CI runs it (the model against the cell at the
spec's three points, and the compiled model against the arithmetic of its own fitted transfer
function). The planted fault (the pole pair moved by 2) runs in `udamp faults` (tests/test_flow.py)."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from udamp import kit, sim, spec as specmod
from udamp.views import acfit, vamodel
from udamp.views.vamodel import FAIL, INFO, NO_VERDICT, PASS

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()
SUMMARY = REPO / "build" / "ci"
F = np.logspace(0, 9, 361)   # the ol bench's sweep: 40 points a decade, 1 Hz to 1 GHz
KNOWN = dict(a0=3000.0, fp1=4.0e3, fz=5.0e7, f2=4.0e7, q2=1.2)


def _response(path: Path, **kw) -> Path:
    h = acfit.transfer(F, **{**KNOWN, **kw})
    np.savetxt(path, np.column_stack([F, h.real, h.imag]))
    return path


# ---------------------------------------------------------------- the AC fit

def test_the_fit_gives_back_a_known_pole_pair_and_zero(tmp_path):
    f, h = acfit.read_response(_response(tmp_path / "h.txt"))
    fit = acfit.fit(f, h, SPEC.model.fit_band_ugb)
    assert fit.a0 == pytest.approx(KNOWN["a0"], rel=1e-6)
    # fp1 read where the response falls 3 dB: the pole pair and the zero move it by far less than 0.1 %
    assert fit.fp1_hz == pytest.approx(KNOWN["fp1"], rel=1e-3)
    for name, value in (("fz_hz", KNOWN["fz"]), ("f2_hz", KNOWN["f2"]), ("q2", KNOWN["q2"])):
        assert getattr(fit, name) == pytest.approx(value, rel=0.01), name
    assert fit.residual < 1e-3


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_the_fit_tells_a_pole_pair_moved_by_2(tmp_path, scale):
    f, h = acfit.read_response(_response(tmp_path / "h.txt", f2=KNOWN["f2"] * scale))
    assert acfit.fit(f, h, SPEC.model.fit_band_ugb).f2_hz == pytest.approx(KNOWN["f2"] * scale, rel=0.02)


def test_ugb_and_pm_of_one_pole_and_of_two():
    """A one-pole 1000 x 1 kHz crosses at 1 MHz with 90 deg; a second pole there takes 45 deg more
    and moves the crossing down by the root of 2's magnitude."""
    s = 1j * F
    one = 1e3 / (1 + s / 1e3)
    ugb, pm = acfit.ugb_pm(F, one)
    assert ugb == pytest.approx(1e6, rel=1e-3) and pm == pytest.approx(90.06, abs=0.05)
    ugb2, pm2 = acfit.ugb_pm(F, one / (1 + s / 1e6))
    assert ugb2 < ugb and pm2 == pytest.approx(180 - 90 - math.degrees(math.atan(ugb2 / 1e6)), abs=0.1)


@pytest.mark.parametrize("content, why", [
    (None, "cannot read"),
    ("not a number\n", "cannot read"),
    ("\n".join(f"{f:g} {f:g}" for f in F) + "\n", "not an ac sweep"),
    ("\n".join(f"{f:g} 1 0" for f in F[::-1]) + "\n", "positive and rising"),
    ("\n".join(f"{f:g} nan 0" for f in F) + "\n", "not finite"),
])
def test_a_garbled_response_is_refused(tmp_path, content, why):
    path = tmp_path / "h.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(acfit.FitError, match=why):
        acfit.read_response(path)


def test_a_response_that_never_crosses_unity_is_refused(tmp_path):
    f, h = acfit.read_response(_response(tmp_path / "h.txt", a0=1e-3))
    with pytest.raises(acfit.FitError, match="never falls through"):
        acfit.fit(f, h, SPEC.model.fit_band_ugb)


def test_a_band_with_too_few_points_is_refused(tmp_path):
    f, h = acfit.read_response(_response(tmp_path / "h.txt"))
    with pytest.raises(acfit.FitError, match="the fit needs"):
        acfit.fit(f, h, (0.9, 1.05))


# ---------------------------------------------------------------- the comparison

def _cell_figures() -> dict[str, float]:
    return {"gain_db": 70.0, "ugb_hz": 20e6, "pm_deg": 80.0, "slew_rise_v_per_s": 12e6, "slew_fall_v_per_s": 10e6,
            "supply_current_a": 97e-6, "enable_time_s": 110e-9, "pd_current_a": 0.5e-9, "thd_pct": 0.08}


def _moved(figure: str, sign: int, factor: float) -> float:
    """The cell's figure moved by factor times its tolerance, up (sign 1) or down (-1)."""
    kind, bound = SPEC.model.tolerance[figure]
    cell = _cell_figures()[figure]
    return cell + sign * factor * (bound * cell if kind == "rel" else bound)


@pytest.mark.parametrize("figure", sorted(SPEC.model.tolerance))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_held_figure_passes_just_inside_and_fails_just_past_on_either_side(figure, sign):
    cell = _cell_figures()
    for factor, status in ((0.999, PASS), (1.001, FAIL)):
        model = {**cell, figure: _moved(figure, sign, factor)}
        rows = {c.figure: c for c in vamodel.compare(SPEC, "typ", 27, cell, model)}
        assert rows[figure].status == status, (figure, sign, factor)
        assert all(c.status in (PASS, INFO) for n, c in rows.items() if n != figure)


def test_a_relative_tolerance_is_taken_on_the_cells_figure():
    """10 % of the cell's 20 MHz: 18 MHz passes, 22.2 MHz (within 10 % of itself) does not."""
    cell = _cell_figures()
    assert vamodel.compare(SPEC, "typ", 27, cell, {**cell, "ugb_hz": 18.0e6})[1].status == PASS
    assert vamodel.compare(SPEC, "typ", 27, cell, {**cell, "ugb_hz": 22.2e6})[1].status == FAIL


@pytest.mark.parametrize("bad_point", range(3))
def test_one_point_of_three_failing_fails_the_model_while_the_others_pass(bad_point):
    cell = _cell_figures()
    comparisons = []
    for k, (corner, temp) in enumerate(SPEC.model.points):
        model = {**cell, "pm_deg": _moved("pm_deg", -1, 1.001)} if k == bad_point else dict(cell)
        comparisons += vamodel.compare(SPEC, corner, temp, cell, model)
    outcome = vamodel.Outcome(Path("x.osdi"), [], comparisons, [], [], [])
    assert not outcome.passed
    failed = [(c.corner, c.figure) for c in comparisons if c.status == FAIL]
    assert failed == [(SPEC.model.points[bad_point][0], "pm_deg")]


def test_a_missing_or_nan_figure_fails_and_information_never_does():
    cell = _cell_figures()
    model = {k: v for k, v in cell.items() if k != "enable_time_s"}
    model.update(gain_db=math.nan, pd_current_a=cell["pd_current_a"] * 100, thd_pct=cell["thd_pct"] / 100)
    rows = {c.figure: c for c in vamodel.compare(SPEC, "typ", 27, cell, model)}
    assert rows["enable_time_s"].status == NO_VERDICT and rows["gain_db"].status == FAIL
    assert rows["pd_current_a"].status == rows["thd_pct"].status == INFO
    assert not vamodel.Outcome(Path("x.osdi"), [], list(rows.values()), [], [], []).passed
    assert not vamodel.Outcome(Path("x.osdi"), [], [], [], [], []).passed, "no comparison at all is no pass"


# ---------------------------------------------------------------- extraction and compile

def test_how_fast_the_gain_falls_past_its_edge():
    """With the gain a0/(1 + e^(d/v)) past the 6 dB edge, the follower's 1 % edge d beyond it (loop
    gain 99) gives v = d / ln(a0/99 - 1); a follower edge inside the 6 dB edge is refused."""
    assert vamodel._clamp(0.92, 0.987, 3883.0) == pytest.approx(0.067 / math.log(3883.0 / 99 - 1))
    assert vamodel._clamp(0.19, 0.026, 3883.0) == pytest.approx(0.164 / math.log(3883.0 / 99 - 1))
    with pytest.raises(vamodel.ModelError, match="inside the 6 dB edge"):
        vamodel._clamp(0.92, 0.92, 3883.0)


def _cell_results(tmp_path: Path) -> dict[str, sim.Result]:
    folder = tmp_path / "ol"
    folder.mkdir()
    _response(folder / "h_open_loop.txt")
    ol = sim.Result(sim.Point("ol", "typ", 27.0), {"out_offset_v": -1e-4, "supply_current_a": 97e-6},
                    folder=folder, states={"ibias_pin_v": (0.4,)})
    slew = sim.Result(sim.Point("slew", "typ", 27.0), {"slew_rise_v_per_s": 12e6, "slew_fall_v_per_s": 10e6})
    pd = sim.Result(sim.Point("pd", "typ", 27.0), {"pd_current_a": 5e-10}, states={"pd_out_v": (1.16,)})
    rng = sim.Result(sim.Point("range", "typ", 27.0), {"out_swing_lo_v": 0.19, "out_swing_hi_v": 0.92,
                                                        "icmr_follow_lo_v": 0.03, "icmr_follow_hi_v": 0.99})
    return {"ol": ol, "slew": slew, "pd": pd, "range": rng}


def test_every_parameter_of_the_model_is_extracted_and_nothing_else(tmp_path):
    params, _ = vamodel.parameters(SPEC, _cell_results(tmp_path))
    declared = re.findall(r"^\s*parameter real (\w+)", vamodel.MODEL_VA.read_text(), re.M)
    assert sorted(params) == sorted(declared)
    assert params["i_vdd_a"] == pytest.approx(97e-6 - SPEC.conditions["ibias"])
    # in unity feedback the model's output sits at a0/(1 + a0) (vcm + vos): the cell's offset back
    a0, vcm = params["a0"], SPEC.conditions["vcm"]
    assert a0 / (1 + a0) * (vcm + params["vos_v"]) - vcm == pytest.approx(-1e-4, rel=1e-9)


@pytest.mark.parametrize("bench, figure", [("slew", "slew_fall_v_per_s"), ("range", "out_swing_hi_v"),
                                           ("pd", "pd_current_a"), ("ol", "supply_current_a")])
def test_a_figure_the_extraction_needs_missing_names_it(tmp_path, bench, figure):
    cell = _cell_results(tmp_path)
    del cell[bench].figures[figure]
    with pytest.raises(vamodel.ModelError, match=f"{bench} at typ 27 C gave no {figure}"):
        vamodel.parameters(SPEC, cell)


@pytest.mark.parametrize("bench, state", [("ol", "ibias_pin_v"), ("pd", "pd_out_v")])
def test_a_state_the_extraction_needs_missing_names_it(tmp_path, bench, state):
    cell = _cell_results(tmp_path)
    del cell[bench].states[state]
    with pytest.raises(vamodel.ModelError, match=f"printed no state {state}"):
        vamodel.parameters(SPEC, cell)


def test_a_missing_open_loop_sweep_is_refused(tmp_path):
    cell = _cell_results(tmp_path)
    (cell["ol"].folder / "h_open_loop.txt").unlink()
    with pytest.raises(acfit.FitError, match="cannot read"):
        vamodel.parameters(SPEC, cell)


def test_the_model_and_its_netlist_have_the_specs_ports_in_order(tmp_path):
    m = re.search(r"^module udamp_ota_va\(([^)]*)\);", vamodel.MODEL_VA.read_text(), re.M)
    assert m and [p.strip() for p in m.group(1).split(",")] == list(SPEC.ports)
    params, _ = vamodel.parameters(SPEC, _cell_results(tmp_path))
    text = vamodel.wrapper(params, "fast", -40)
    assert f".subckt udamp_ota {' '.join(SPEC.ports)}\n" in text
    assert re.search(rf"^Nmodel {' '.join(SPEC.ports)} udamp_ota_va_fast_m40$", text, re.M)
    assert re.search(r"^\.model udamp_ota_va_fast_m40 udamp_ota_va a0=", text, re.M)


def test_a_model_that_does_not_compile_is_refused_with_openvafs_words(tmp_path):
    bad = tmp_path / "bad.va"
    bad.write_text(vamodel.MODEL_VA.read_text().replace("I(vdd, vss) <+", "I(vdd, vss) <+ slew(0.0, 1, 1) +"))
    with pytest.raises(vamodel.ModelError, match="could not compile .*slew"):
        vamodel.compile_va(bad, tmp_path / "out")
    assert not (tmp_path / "out" / "udamp_ota.osdi").exists()


def test_no_openvaf_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="openvaf not found"):
        vamodel.compile_va(vamodel.MODEL_VA, tmp_path / "out")


def test_the_secant_steps_toward_the_goal_from_either_side():
    """Rate = current^0.8 (log: y = 0.8 x): from below and from above the goal the next step lands
    on it after two points, and a single point steps in proportion."""
    for x0 in (0.0, 2.0):
        history = [(x0, 0.8 * x0), (x0 + 0.5, 0.8 * (x0 + 0.5))]
        assert vamodel._secant(history, 1.0) == pytest.approx(1.0 / 0.8)
    assert vamodel._secant([(1.0, 1.0)], 1.2) == pytest.approx(1.2)


# ---------------------------------------------------------------- udamp model, as CI runs it

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "model", "--out", str(out), "--workers", "4"],
                          cwd=REPO, capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL,
                          env={**os.environ, "HOME": str(out / "home")})
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / "views_model.txt").write_text("== udamp model\n" + proc.stdout.rstrip() + "\n\n")
    record = json.loads((out / "model.json").read_text()) if (out / "model.json").is_file() else {}
    return proc, record, out


def test_udamp_model_holds_every_figure_at_every_point(model_run):
    proc, record, out = model_run
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert record["passed"] and proc.stdout.rstrip().splitlines()[-1].startswith("model: the model agrees with the cell")
    held = [c for c in record["comparisons"] if c["status"] != INFO]
    assert len(held) == len(SPEC.model.tolerance) * len(SPEC.model.points)
    assert all(c["status"] == PASS for c in held)
    assert {(c["corner"], c["temp"]) for c in held} == set(SPEC.model.points)
    for name in ("udamp_ota.osdi", *(f"udamp_ota_va_{c}_{t:g}.spice".replace("-", "m") for c, t in SPEC.model.points)):
        assert (out / name).is_file(), name


def test_the_slew_currents_were_set_within_their_bound(model_run):
    _, record, _ = model_run
    for point in record["points"]:
        assert point["slew_runs"] <= SPEC.model.slew_iterations
        assert all(abs(r) <= SPEC.model.slew_rel for r in point["slew_residual"].values()), point


def test_the_compiled_model_simulates_its_own_fitted_transfer_function(model_run):
    """The Verilog-A against its parameters: ngspice's UGB and PM of the compiled model on the ol
    bench against the same figures taken in arithmetic from the fitted H(s). A factor of 2 pi lost on
    a pole or the zero, or a sign, moves them by far more than 1 % or 0.5 deg."""
    _, record, _ = model_run
    sims = {(c["corner"], c["temp"], c["figure"]): c["model"] for c in record["comparisons"]}
    f = np.logspace(0, 9, 7201)
    for point in record["points"]:
        p = point["params"]
        ugb, pm = acfit.ugb_pm(f, acfit.transfer(f, p["a0"], p["fp1_hz"], p["fz_hz"], p["f2_hz"], p["q2"]))
        assert sims[(point["corner"], point["temp"], "ugb_hz")] == pytest.approx(ugb, rel=0.01), point["corner"]
        assert sims[(point["corner"], point["temp"], "pm_deg")] == pytest.approx(pm, abs=0.5), point["corner"]


def test_the_model_draws_the_current_it_was_given(model_run):
    """The model's supply current on ol is its i_vdd_a plus its pin's, i_pin_a (the bench's source
    gives the pin its ibias): the parameters are what the compiled model draws."""
    _, record, _ = model_run
    sims = {(c["corner"], c["temp"], c["figure"]): c["model"] for c in record["comparisons"]}
    for point in record["points"]:
        p = point["params"]
        assert sims[(point["corner"], point["temp"], "supply_current_a")] == pytest.approx(
            p["i_vdd_a"] + p["i_pin_a"], rel=1e-3)


def test_udamp_model_prints_the_benchmark_of_the_model_against_the_cell(model_run):
    proc, _, _ = model_run
    table = proc.stdout.split("benchmark (ngspice wall time")[1]
    for bench in SPEC.model.benches:
        assert re.search(rf"(?m)^{bench} +3 +[\d.]+ +[\d.]+ +[\d.]+ +[\d.]+ +[\d.]+x$", table), bench


def test_udamp_model_refuses_an_output_that_is_a_file(tmp_path):
    target = tmp_path / "out"
    target.write_text("mine\n")
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "model", "--out", str(target)], cwd=REPO,
                          capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "is a file" in proc.stderr
    assert target.read_text() == "mine\n"
