"""Lab 3's Rz sweep: the DUT copies (the cell and a normalised hand-in; scale 0 shorts; a netlist
without a nulling resistor is refused clearly), the second-order relation against its known points
and an independent numeric solution, the loop read from a step against analytic loops, the test of
a second-order step on analytic steps and at its limit, the ringing counter at its band, the step
bench against a one-pole follower's theory, and the sweep on the real cell: the bench's figures
against a second reading of its waveform, the resistance against a lone resistor's, PM from the
step against ol's and the follower's AC, PM from overshoot against ol's where the step is second
order."""
import math
import re
from pathlib import Path

import numpy as np

import pytest

from udamp import rzsweep, sim, spec as specmod, stepresp
from udamp.grade import netlist

SPEC = specmod.load()
CELL = sim.CELL_NETLIST
IDEAL = Path(__file__).parent / "cases" / "ideal_ota.spice"
CELL_TEXT = CELL.read_text()
RZ_LINE = "XRz x cz vss rppd w=0.5u l=14u b=0"
CC_LINE = "XCc cz out cap_cmim w=27u l=27u"
RZ_L = float(re.search(r" l=([\d.]+)u ", RZ_LINE).group(1)) * 1e-6   # the cell's Rz length (m)
BAND = SPEC.lab3.conditions["ring_band_pct"]
# PM from the step against ol's, at every step of the sweep. The parts of the difference: the
# method itself (against the follower's own AC closed loop with a 0.2 mV step: a small fraction of
# a degree, and a 4x finer time step or half the window move it less still); the spec's 20 mV step
# against a small one (a couple of degrees); and the loop: the follower's includes the in_neg pin's
# current on out, which ol's break (in_neg on 1 F) leaves out, several degrees at twice the cell's
# Rz (with in_neg driven from out through an ideal buffer the two loops agree within a degree).
# These partly cancel: the sum stays inside the bound at typ 27, slow 125, fast -40 and slow and
# fast 27 C. At typ the sweep's PM stays far enough from 0 and from 90 deg that 6 deg still catches
# a factor of 2 or a swapped sense (180 - PM for PM), each of which moves it by three times that.
STEP_PM_OL_DEG = 6.0
# PM from the step against the same follower's AC closed loop (the step bench's): the 20 mV step
# against the AC's infinitesimal one, a couple of degrees; a factor of 2 or a swapped sense misses by
# tens of degrees.
STEP_PM_AC_DEG = 3.0


def _changed(before: str, after: str) -> tuple[list[str], list[str]]:
    """Lines only in before, lines only in after."""
    a, b = before.splitlines(), after.splitlines()
    return [x for x in a if x not in b], [x for x in b if x not in a]


# ---- the copies ---------------------------------------------------------------------------------

def test_the_cell_as_drawn_holds_the_lines_these_tests_edit():
    assert RZ_LINE in CELL_TEXT.splitlines() and CC_LINE in CELL_TEXT.splitlines()


@pytest.mark.parametrize("form", ["cell", "normalised"])
def test_scaled_copy_scales_only_the_nulling_resistors_length(form):
    text = CELL_TEXT if form == "cell" else netlist.check_file(CELL, SPEC).text
    gone, new = _changed(text, rzsweep.scaled_copy(text, SPEC.cell))
    assert [g.lower() for g in gone] == [RZ_LINE.lower()]
    assert new[-1] == "xrz x cz vss rppd w=0.5u l={(14u)*rz_scale} b=0"
    assert all(n.startswith("*") for n in new[:-1])
    # Rcas is an rppd too, but in series with no capacitor: untouched
    assert any(l.lower().startswith("xrcas ") for l in rzsweep.scaled_copy(text, SPEC.cell).splitlines())


@pytest.mark.parametrize("form", ["cell", "normalised"])
def test_scale_zero_removes_the_resistor_and_puts_cc_on_its_far_node(form):
    text = CELL_TEXT if form == "cell" else netlist.check_file(CELL, SPEC).text
    copy = rzsweep.shorted_copy(text, SPEC.cell)
    gone, new = _changed(text, copy)
    assert sorted(g.lower() for g in gone) == sorted([RZ_LINE.lower(), CC_LINE.lower()])
    assert [n for n in new if not n.startswith("*")] == ["xcc x out cap_cmim w=27u l=27u"]
    assert not any(" cz " in l for l in copy.splitlines() if not l.startswith("*"))


def test_a_renamed_resistor_on_continuation_lines_with_cc_on_x():
    """x - Cc - m - R1 - out: the order reversed, other names, a `+` line, upper case, a parameter."""
    text = CELL_TEXT.replace(RZ_LINE, "XR1 M OUT VSS rppd w=0.5u\n+ l={LRZ} b=0").replace(
        CC_LINE, "XCc x m cap_cmim w=27u l=27u")
    text = ".param lrz=12u\n" + text
    copy = rzsweep.scaled_copy(text, SPEC.cell)
    assert "xrz m out vss rppd w=0.5u l={(lrz)*rz_scale} b=0" in copy.splitlines()
    assert "+ l={LRZ} b=0" not in copy and "XR1" not in copy
    short = rzsweep.shorted_copy(text, SPEC.cell)
    assert "xcc x out cap_cmim w=27u l=27u" in short.splitlines()
    assert "+ l={LRZ} b=0" not in short


@pytest.mark.parametrize("change, words", [
    ((CC_LINE, "* no Miller capacitor"), "holds no cap_cmim"),
    # case s09's form: Cc straight from x to out, no resistor
    ((RZ_LINE + "\n" + CC_LINE, "XCc x out cap_cmim w=27u l=27u"), "no nulling resistor"),
    # the node between them also drives a gate: not a series pair
    ((CC_LINE, CC_LINE + "\nXMp out cz vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1"), "no nulling resistor"),
    # a second series pair makes the choice ambiguous
    ((CC_LINE, CC_LINE + "\nXR2 x cy vss rppd w=0.5u l=1u b=0\nXC2 cy out cap_cmim w=5u l=5u"), "2 candidates"),
    ((RZ_LINE, "XRz x cz vss rppd w=0.5u b=0"), "no l= to scale"),
    ((RZ_LINE, "XR1 x cz vss rppd w=0.5u l=12u b=0\nXRz out vss cap_cmim w=5u l=5u"), "names another device"),
])
def test_a_netlist_without_one_clear_nulling_resistor_is_refused(change, words):
    text = CELL_TEXT.replace(*change)
    for copy in (rzsweep.scaled_copy, rzsweep.shorted_copy):
        with pytest.raises(rzsweep.RzSweepError, match=words):
            copy(text, SPEC.cell)


def test_a_dut_without_the_cell_or_any_capacitor_is_refused():
    assert issubclass(rzsweep.RzSweepError, ValueError)
    with pytest.raises(rzsweep.RzSweepError, match="holds no cap_cmim"):
        rzsweep.scaled_copy(IDEAL.read_text(), SPEC.cell)
    with pytest.raises(rzsweep.RzSweepError, match="defines no subckt udamp_ota"):
        rzsweep.scaled_copy(CELL_TEXT.replace("udamp_ota", "other_ota"), SPEC.cell)


# ---- the second-order relation ------------------------------------------------------------------

@pytest.mark.parametrize("zeta, overshoot_pct, pm_deg", [
    (0.5, 16.30, 51.83), (1 / math.sqrt(2), 4.32, 65.52), (0.3, 37.23, 33.27), (0.8, 1.52, 69.86)])
def test_pm_from_overshoot_at_known_points(zeta, overshoot_pct, pm_deg):
    assert stepresp.zeta_from_overshoot(overshoot_pct) == pytest.approx(zeta, abs=1e-3)
    assert stepresp.pm_from_overshoot(overshoot_pct) == pytest.approx(pm_deg, abs=0.05)


def _two_pole_loop(zeta: float) -> tuple[float, float]:
    """(overshoot %, PM deg) of the unity-feedback loop wn^2 / (s (s + 2 zeta wn)), wn = 1, found
    numerically: the peak of the sampled step response, the phase at the sampled crossover."""
    wd = math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 40, 400_001)
    y = 1 - np.exp(-zeta * t) * (np.cos(wd * t) + zeta / wd * np.sin(wd * t))
    w = np.logspace(-3, 2, 500_001)
    loop = 1 / (1j * w * (1j * w + 2 * zeta))
    wc = np.argmin(np.abs(np.abs(loop) - 1))
    return (y.max() - 1) * 100, 180 + math.degrees(np.angle(loop[wc]))


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.6, 0.9])
def test_pm_from_overshoot_against_the_loop_solved_numerically(zeta):
    overshoot, pm = _two_pole_loop(zeta)
    assert stepresp.pm_from_overshoot(overshoot) == pytest.approx(pm, abs=0.05)


def test_more_overshoot_means_less_phase_margin():
    pm = [stepresp.pm_from_overshoot(o) for o in np.linspace(0.01, 99, 400)]
    assert all(a > b for a, b in zip(pm, pm[1:]))
    assert 0 < pm[-1] < 5    # zeta -> 0
    assert 76.2 < stepresp.pm_from_overshoot(1e-12) < stepresp.pm_from_zeta(1) == pytest.approx(76.35, abs=0.01)
    assert all(math.isnan(stepresp.pm_from_overshoot(o)) for o in (0, -1, 100))


# ---- the loop read from the step ----------------------------------------------------------------

EDGE, RISE = 5.0, 0.01     # the analytic steps' input edge and its rise (wn = 1 rad/s)


def _ramp_response(num, den, t: np.ndarray) -> np.ndarray:
    """The output of H = num/den (coefficients, highest power first; strictly proper, distinct
    poles) driven by a unit ramp from 0 at EDGE to 1 at EDGE + RISE: (Y1(t) - Y1(t - RISE)) / RISE,
    Y1 the step response's integral H(0) t + sum r/p^2 (exp(p t) - 1) over the poles p, residues r."""
    poles = np.roots(den)
    res = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)

    def integral(x):
        x = np.maximum(x, 0)[:, None]
        return num[-1] / den[-1] * x[:, 0] + (res / poles ** 2 * (np.exp(poles * x) - 1)).sum(axis=1).real

    return (integral(t - EDGE) - integral(t - EDGE - RISE)) / RISE


def _analytic_step(num, den, end: float, dt: float = 0.02) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """t, out, inp of H's step, sampled like a simulator: time steps of 0.5 to 1.5 dt at random
    (fixed seed), the edge's two corners among them."""
    rng = np.random.default_rng(16)
    t = np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * end / dt)) * dt)
    t = np.unique(np.concatenate([[0.0], t[t < end], [EDGE, EDGE + RISE, end]]))
    return t, _ramp_response(num, den, t), np.clip((t - EDGE) / RISE, 0, 1)


def _two_pole_step(zeta: float, end: float = EDGE + 250):
    """The unity-feedback loop 1 / (s (s + 2 zeta)): closed loop 1 / (s^2 + 2 zeta s + 1)."""
    return _analytic_step([1.0], [1.0, 2 * zeta, 1.0], end)


def test_the_slope_spectrum_of_a_jump_and_of_a_ramp_is_exact():
    f = np.array([1e-3, 0.3, 7.0])
    w = 2 * np.pi * f
    jump = stepresp.slope_spectrum(np.array([0, 2.0, 2.0, 9]), np.array([0, 0, 1.0, 1]), f)
    assert jump == pytest.approx(np.exp(-2j * w), rel=1e-12)
    ramp = stepresp.slope_spectrum(np.array([0, 2.0, 2.5, 9]), np.array([0, 0, 1.0, 1]), f)
    assert ramp == pytest.approx((np.exp(-2j * w) - np.exp(-2.5j * w)) / (0.5j * w), rel=1e-9)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.6, 0.9])
def test_pm_from_the_step_of_a_two_pole_loop(zeta):
    """Every zeta gives its own PM (22.6 to 73.5 deg): a swapped sense or a factor of 2 misses."""
    assert stepresp.pm_from_step(*_two_pole_step(zeta)) == pytest.approx(stepresp.pm_from_zeta(zeta), abs=0.01)


def test_a_step_whose_output_never_moves_has_no_crossover():
    t, _, inp = _two_pole_step(0.5)
    assert math.isnan(stepresp.pm_from_step(t, np.zeros_like(t), inp))


# ---- where the overshoot relation applies -------------------------------------------------------

def _doublet_step(zeta: float, pole_over_zero: float):
    """The two-pole closed loop with a slow doublet (pole at wn / 20, zero at the pole's frequency
    over pole_over_zero): the fast part settles at pole_over_zero and creeps to 1 from there."""
    wp = 0.05
    num = [1 / (wp / pole_over_zero), 1.0]
    return _analytic_step(num, np.polymul([1 / wp, 1.0], [1.0, 2 * zeta, 1.0]), EDGE + 600)


@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.8])
def test_a_second_order_step_is_second_order(zeta):
    verdict, excess = stepresp.second_order(*_two_pole_step(zeta))
    assert verdict and abs(excess) < 1e-3


@pytest.mark.parametrize("pole_over_zero", [0.95, 1.05])
def test_a_second_order_step_with_a_slow_doublet_is_not(pole_over_zero):
    """5 % creeping up from below (the dip deepens) or down from above (the dip fills in)."""
    verdict, excess = stepresp.second_order(*_doublet_step(0.5, pole_over_zero))
    assert not verdict and abs(excess) > 2 * stepresp.SECOND_ORDER_EXCESS


def _peak_and_dip(overshoot: float, dip: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """0, a smooth rise to 1 + overshoot, a fall to 1 - dip, back to 1 (half cosines)."""
    t = np.linspace(0, 10, 100_001)
    knots, levels = [1.0, 3.0, 5.0, 7.0], [0.0, 1 + overshoot, 1 - dip, 1.0]
    out = np.interp(t, knots, levels)
    for (a, b), (lo, hi) in zip(zip(knots, knots[1:]), zip(levels, levels[1:])):
        part = (t >= a) & (t <= b)
        out[part] = lo + (hi - lo) * (1 - np.cos(np.pi * (t[part] - a) / (b - a))) / 2
    return t, out, (t >= 1).astype(float)


@pytest.mark.parametrize("side", [-1, +1])       # a dip shallower or deeper than overshoot^2
@pytest.mark.parametrize("past, verdict", [(-1, True), (+1, False)])
def test_the_dip_excess_just_inside_or_just_past_its_limit(side, past, verdict):
    overshoot = 0.3
    dip = overshoot ** 2 + side * stepresp.SECOND_ORDER_EXCESS * (1 + past * 1e-3) * overshoot
    got, excess = stepresp.second_order(*_peak_and_dip(overshoot, dip))
    assert excess == pytest.approx(side * stepresp.SECOND_ORDER_EXCESS * (1 + past * 1e-3), rel=1e-6)
    assert got is verdict


@pytest.mark.parametrize("past", [-1, +1])
def test_an_overshoot_just_below_or_above_the_least_one_read(past):
    """Below MIN_OVERSHOOT no verdict (NaN, not second order); just above it a second-order dip."""
    overshoot = stepresp.MIN_OVERSHOOT * (1 + past * 1e-3)
    got, excess = stepresp.second_order(*_peak_and_dip(overshoot, overshoot ** 2))
    assert (got, math.isnan(excess)) == ((False, True) if past < 0 else (True, False))


def test_an_overdamped_step_is_not_second_order():
    got, excess = stepresp.second_order(*_two_pole_step(1.5))
    assert not got and math.isnan(excess)


# ---- the ringing counter ------------------------------------------------------------------------

def _hump(height: float) -> np.ndarray:
    """1, a smooth hump of the given height (negative: a dip), 1 again."""
    t = np.linspace(0, 3 * math.pi, 3001)
    return 1 + height * np.sin(t) * (t <= math.pi)


@pytest.mark.parametrize("side, count", [(-1, 0), (+1, 1)])
def test_a_peak_just_inside_or_just_past_the_band(side, count):
    band = BAND / 100
    assert stepresp.ringing_count(_hump(band * (1 + side * 1e-3)), 1 + band, band / 10) == count


@pytest.mark.parametrize("side", [-1, +1])
def test_a_dip_below_final_is_no_peak_inside_or_past_the_band(side):
    band = BAND / 100
    assert stepresp.ringing_count(_hump(-band * (1 + side * 1e-3)), 1 + band, band / 10) == 0


def test_the_simulators_last_digit_on_a_flat_top_is_one_peak():
    band = BAND / 100
    t = np.linspace(0, math.pi, 3001)
    v = 1 + 3 * band * np.sin(t)
    v = np.round(v, 7) + 1e-8 * ((np.arange(t.size) % 3) == 0)   # wobble on the top
    assert stepresp.ringing_count(v, 1 + band, band / 10) == 1


def test_waveform_figures_of_a_second_order_step():
    """zeta 0.5: overshoot 16.3 %, peaks above final at 16.3 % and 16.3 %^3 = 0.43 %, the third
    (0.007 %) inside the 0.1 % band: two. A step before the input edge is not counted."""
    wd = math.sqrt(0.75)
    t = np.linspace(-5, 60, 650_001)
    y = np.where(t < 0, 0.0, 1 - np.exp(-0.5 * t) * (np.cos(wd * t) + 0.5 / wd * np.sin(wd * t)))
    inp = (t >= 0).astype(float)
    f = stepresp.waveform_figures(t, 0.6 + 0.02 * y, 0.6 + 0.02 * inp, BAND)
    assert f["step_overshoot_pct_xchk"] == pytest.approx(16.303, abs=1e-3)
    assert f["step_ringing_xchk"] == 2
    # the envelope exp(-t/2) (1 / wd) reaches 0.1 % near t = 14.1; the last exit is at or before it
    assert 10 < f["step_settle_s_xchk"] < 14.2


# ---- the step bench and the sweep in ngspice ----------------------------------------------------

def test_step_bench_on_an_ideal_one_pole_follower(tmp_path):
    """A0 = 1000, one pole: the follower's pole at fp (1 + A0) = 100.1 kHz, no overshoot, no
    ringing, settling to 0.1 % in ln(1000) tau = 10.98 us; no xm9 and no xrz: no gm9_s, no rz_ohm,
    and the rest prints."""
    (point,) = sim.plan(SPEC, "step", ["typ"], [27.0], IDEAL)
    r = sim.run_point(SPEC, point, tmp_path)
    f = r.figures
    assert not r.error, r.error
    assert "gm9_s" not in f and "rz_ohm" not in f
    assert f["f_cl_hz"] == pytest.approx(100.1e3, rel=2e-3)
    assert f["step_overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert f["step_ringing"] == 0
    tau = 1 / (2 * math.pi * 100.1e3)
    assert f["step_settle_s"] == pytest.approx(math.log(1000) * tau, rel=2e-3)
    w = stepresp.waveform_figures(*stepresp.read_step(r.folder), BAND)
    assert w["step_settle_s_xchk"] == pytest.approx(f["step_settle_s"], rel=2e-3)
    # the loop is the op-amp's own A0 / (1 + s / wp): PM = 180 - atan(sqrt(A0^2 - 1))
    pm = 180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1)))
    assert stepresp.pm_from_step(*stepresp.read_step(r.folder)) == pytest.approx(pm, abs=0.01)
    assert _pm_of_the_followers_ac(r.folder) == pytest.approx(pm, abs=0.01)


def _pm_of_the_followers_ac(folder: Path) -> float:
    """PM of L = H / (1 - H), H the follower's closed loop from the step bench's AC analysis: |L|
    through 1 between two points of the AC sweep, log |L| and phase linear in log f there."""
    d = np.loadtxt(folder / "step_closed_loop.txt")
    f, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    loop = h / (1 - h)
    mag = np.log(np.abs(loop))
    i = np.flatnonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    x = np.log(f[i:i + 2])
    crossing = x[0] - mag[i] * (x[1] - x[0]) / (mag[i + 1] - mag[i])
    return 180 + math.degrees(np.interp(crossing, x, np.unwrap(np.angle(loop[i:i + 2]))))


@pytest.fixture(scope="module")
def typ_sweep(tmp_path_factory):
    """The spec's sweep on the cell at typ and the lab's temperature; beside it ol on the cell as
    drawn, and a lone rppd of the drawn size at scales 0.25 and 1 (its DC current under 10 mV: a
    second way to read Rz). Returns the sweep's results, the lone rppd's figures by scale, ol's."""
    root = tmp_path_factory.mktemp("rzsweep")
    temp = SPEC.lab3.rz_temp
    points = rzsweep.points(SPEC, CELL_TEXT, ["typ"], temp, root)
    lone = {s: sim.Point("lone_rppd", "typ", temp, overrides=(("rz_l", s * RZ_L), ("rz_w", 0.5e-6)))
            for s in (0.25, 1.0)}
    cell_ol = sim.plan(SPEC, "ol", ["typ"], [temp])
    results = sim.run_points(SPEC, points + list(lone.values()) + cell_ol, root, workers=2)
    failed = [r.error for r in results if r.error]
    assert not failed, failed
    extra = iter(results[len(points):])
    return results[:len(points)], {s: next(extra).figures for s in lone}, next(extra).figures


def test_the_sweep_runs_every_scale_of_the_spec(typ_sweep):
    results = typ_sweep[0]
    sweep = rzsweep.steps(results)
    assert [s.scale for s in sweep] == list(SPEC.lab3.rz_scales)
    assert sweep[0].rz_ohm == 0 and all(s.rz_ohm > 0 for s in sweep[1:])
    assert all(a.rz_ohm < b.rz_ohm for a, b in zip(sweep, sweep[1:]))


def test_the_copy_at_scale_1_is_the_cell(typ_sweep):
    results, _, cell_ol = typ_sweep
    copy_ol = next(r.figures for r in results if r.point.bench == "ol" and r.point.sweep == "rz_scale=1")
    for name in ("gain_db", "ugb_hz", "pm_deg"):
        assert copy_ol[name] == pytest.approx(cell_ol[name], rel=1e-6), name


def test_step_figures_against_their_waveform_read_again(typ_sweep):
    """meas max and rises through the level against the samples' own maximum and peak count:
    a swapped edge, min for max or a factor of 2 would show."""
    results = typ_sweep[0]
    for r in (r for r in results if r.point.bench == "step"):
        w = stepresp.waveform_figures(*stepresp.read_step(r.folder), BAND)
        f = r.figures
        assert w["step_overshoot_pct_xchk"] == pytest.approx(f["step_overshoot_pct"], abs=1e-3), r.point.tag
        assert w["step_ringing_xchk"] == f["step_ringing"], r.point.tag
        assert w["step_settle_s_xchk"] == pytest.approx(f["step_settle_s"], rel=0.01), r.point.tag


def test_each_steps_resistance_against_a_lone_resistor(typ_sweep):
    """The step bench's rz_ohm (the device's own DC resistance) against 10 mV over a lone rppd of the
    same size: equal at the cell's length and at a quarter of it, and not proportional to l (the
    heads do not scale)."""
    results, lone, _ = typ_sweep
    sweep = {s.scale: s for s in rzsweep.steps(results)}
    for scale, figures in lone.items():
        assert sweep[scale].rz_ohm == pytest.approx(figures["rz_ohm"], rel=1e-4)
    assert sweep[0.25].rz_ohm / sweep[1.0].rz_ohm > 0.25 * 1.05


def test_gm9_against_lab1s_operating_point(typ_sweep, tmp_path):
    results = typ_sweep[0]
    (point,) = sim.plan(SPEC, "hand_lab1", ["typ"], [SPEC.lab3.rz_temp])
    op = sim.run_point(SPEC, point, tmp_path).figures
    cell = next(s for s in rzsweep.steps(results) if s.scale == 1)
    assert cell.gm9_s == pytest.approx(op["op_m9_gm"], rel=0.01)


def test_pm_from_the_step_against_ol_at_every_step(typ_sweep):
    """The second reading of PM, with no assumption on the loop's order, at every scale."""
    off = [(s.scale, round(s.pm_deg, 2), round(s.pm_from_step_deg, 2)) for s in rzsweep.steps(typ_sweep[0])
           if not abs(s.pm_from_step_deg - s.pm_deg) <= STEP_PM_OL_DEG]
    assert not off, f"(scale, ol PM, PM from the step) off by more than {STEP_PM_OL_DEG} deg: {off}"


def test_pm_from_the_step_against_the_followers_ac_at_every_step(typ_sweep):
    """The same loop (the follower's) read from its waveform and from its AC analysis."""
    read = [(s.scale, s.pm_from_step_deg, _pm_of_the_followers_ac(s.step_folder)) for s in rzsweep.steps(typ_sweep[0])]
    off = [(scale, round(step, 2), round(ac, 2)) for scale, step, ac in read if not abs(step - ac) <= STEP_PM_AC_DEG]
    assert not off, f"(scale, PM from the step, from the AC) off by more than {STEP_PM_AC_DEG} deg: {off}"


def _relation_held(sweep: list[rzsweep.Step]) -> list[rzsweep.Step]:
    """The steps the overshoot relation is held at: ol PM in the spec's range, the step second order."""
    lo, hi = SPEC.lab3.overshoot_pm_range_deg
    return [s for s in sweep if lo <= s.pm_deg <= hi and s.second_order]


def _relation_misses(held: list[rzsweep.Step], relation) -> list[tuple[float, float, float]]:
    """(scale, ol PM, PM from overshoot) of each step the relation misses by more than the spec's
    tolerance."""
    return [(s.scale, round(s.pm_deg, 1), round(relation(s.overshoot_pct), 1)) for s in held
            if not abs(relation(s.overshoot_pct) - s.pm_deg) <= SPEC.lab3.overshoot_pm_tol_deg]


def test_pm_from_overshoot_against_ol_where_the_step_is_second_order(typ_sweep):
    """At every step whose ol PM lies in the spec's range and whose step is second order, the PM
    of the two-pole loop with the step's overshoot within the spec's tolerance of ol's; at least
    three such steps at typ, so the test cannot pass empty."""
    held = _relation_held(rzsweep.steps(typ_sweep[0]))
    assert len(held) >= 3, [s.scale for s in held]
    off = _relation_misses(held, stepresp.pm_from_overshoot)
    assert not off, f"(scale, ol PM, PM from overshoot) off by more than {SPEC.lab3.overshoot_pm_tol_deg} deg: {off}"


def test_a_relation_of_swapped_sense_misses_where_the_step_is_second_order(typ_sweep):
    """PM rising with overshoot (the relation mirrored over the held steps' overshoots) misses."""
    held = _relation_held(rzsweep.steps(typ_sweep[0]))
    ends = [stepresp.pm_from_overshoot(f(s.overshoot_pct for s in held)) for f in (min, max)]
    assert _relation_misses(held, lambda o: sum(ends) - stepresp.pm_from_overshoot(o))


def test_pm_peak_and_the_zero_crossing_lie_where_lab1_puts_them(typ_sweep):
    """PM peaks inside the sweep; Rz = 1/gm9 lies between 0 and the first step, and the step
    without Rz (its zero in the right half plane) has less PM than the first step past 1/gm9."""
    sweep = rzsweep.steps(typ_sweep[0])
    peak_ohm, peak_pm = rzsweep.pm_peak(sweep)
    best = max(sweep, key=lambda s: s.pm_deg)
    assert peak_pm >= best.pm_deg and sweep[0].rz_ohm < peak_ohm < sweep[-1].rz_ohm
    rhp = rzsweep.rhp_zero_rz(sweep)
    assert rhp == pytest.approx(1 / next(s.gm9_s for s in sweep if s.scale == 1))
    assert 0 < rzsweep.scale_of(sweep, rhp) < sweep[1].scale
    assert sweep[0].pm_deg < sweep[1].pm_deg


def test_table_and_plots(typ_sweep, tmp_path):
    results = typ_sweep[0]
    sweep = rzsweep.steps(results)
    text = rzsweep.table(sweep)
    assert text.count("\n   ") >= len(sweep) and "PM peaks at" in text and "1/gm9" in text
    assert "PM(step)" in text and "2nd" in text
    rows = [l for l in text.splitlines() if l.startswith("   ")]
    assert [l.split()[-1] for l in rows] == ["yes" if s.second_order else "no" for s in sweep]
    assert any(s.second_order for s in sweep) and not all(s.second_order for s in sweep)
    steps_png = rzsweep.plot_steps([r for r in results if r.point.bench == "step"][:3], tmp_path / "steps.png")
    sweep_png = rzsweep.plot_sweep(SPEC, sweep, tmp_path / "sweep.png")
    for png in (steps_png, sweep_png):
        assert png.read_bytes()[:4] == b"\x89PNG"


def _falls_through_3db(t, out, inp, f_cl):
    """The highest frequency, on a grid from f_cl/4 to 4 f_cl, where the follower's response read
    from its step waveform falls through 3 dB down (interpolated in log f); None when it does not."""
    f = f_cl * np.logspace(-2, 2, 41, base=2)
    db = 20 * np.log10(np.abs(stepresp.slope_spectrum(t, out, f) / stepresp.slope_spectrum(t, inp, f)))
    level = -20 * math.log10(math.sqrt(2))
    falls = [k for k in range(len(f) - 1) if db[k] > level >= db[k + 1]]
    if not falls:
        return None
    k = falls[-1]
    share = (db[k] - level) / (db[k] - db[k + 1])
    return float(f[k] * (f[k + 1] / f[k]) ** share)


def test_the_followers_bandwidth_read_again_from_its_step(typ_sweep):
    """f_cl (the step bench's AC sweep of the follower, its time scale) against the same follower's
    closed loop read from the step waveform (another method): where the waveform's response last
    falls through 3 dB down lies within 20 % of f_cl at every step, so f_cl off by a factor of 2
    either way shows. The last fall, not the level at f_cl/2: at some Rz the response has a shelf
    just above 3 dB down over a wide band below f_cl, where the level barely tells frequencies apart."""
    for res in typ_sweep[0]:
        if res.point.bench != "step":
            continue
        t, out, inp = stepresp.read_step(res.folder)
        f_cl = res.figures["f_cl_hz"]
        f_3db = _falls_through_3db(t, out, inp, f_cl)
        assert f_3db is not None and f_3db == pytest.approx(f_cl, rel=0.2), (res.point.sweep, f_cl, f_3db)
        for wrong in (f_cl / 2, 2 * f_cl):
            assert f_3db != pytest.approx(wrong, rel=0.2), (res.point.sweep, wrong, f_3db)
