"""The unity-gain step read from its waveform (benches/step.cir writes time, v(out), v(in_pos) into
step_out.txt): overshoot, ringing and settling read a second way, the loop's phase margin read back
from the step with no assumption on its order, the second-order relation overshoot -> damping ->
phase margin, and whether the step is second order enough for that relation to hold."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

STEP_WAVEFORM = "step_out.txt"


# ---- the second-order relation ------------------------------------------------------------------

def zeta_from_overshoot(overshoot_pct: float) -> float:
    """Damping of a second-order step response with this overshoot (0 < overshoot < 100 %)."""
    ln = math.log(overshoot_pct / 100)
    return -ln / math.sqrt(math.pi ** 2 + ln ** 2)


def pm_from_zeta(zeta: float) -> float:
    """Phase margin (deg) of the two-pole loop K / (s (1 + s/p2)) whose unity-feedback closed loop
    has damping zeta: at its crossover wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), PM = atan(2 zeta wn / wc)."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def pm_from_overshoot(overshoot_pct: float) -> float:
    """PM (deg) of the equivalent two-pole loop; NaN outside 0 < overshoot < 100 % (no overshoot:
    zeta >= 1, PM at least 76.3 deg, no single value)."""
    if not 0 < overshoot_pct < 100:
        return math.nan
    return pm_from_zeta(zeta_from_overshoot(overshoot_pct))


# ---- the step's waveform, read a second way -----------------------------------------------------

def read_step(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """time (s), v(out), v(in_pos) from a step run's step_out.txt."""
    d = np.loadtxt(folder / STEP_WAVEFORM)
    return d[:, 0], d[:, 1], d[:, 3]


def step_curve(result) -> dict:
    """One step run's waveform as the plot and the curves file take it: t_s, out_v, in_v."""
    t, out, inp = read_step(result.folder)
    return {"corner": result.point.corner, "temp": result.point.temp, "sweep": result.point.sweep,
            "t_s": t, "out_v": out, "in_v": inp}


def ringing_count(v: np.ndarray, level: float, dip: float) -> int:
    """Peaks of v above level, a peak being a maximum that v then falls from by more than dip
    (the simulator's last-digit wobble on a flat top makes no second peak). Maxima, where the
    bench counts rises through the level: two humps in one excursion above it would differ."""
    count, extreme, rising = 0, v[0], True
    for x in v:
        if rising and x < extreme - dip:        # the peak is behind
            count += extreme > level
            rising, extreme = False, x
        elif not rising and x > extreme + dip:  # the trough is behind
            rising, extreme = True, x
        else:
            extreme = max(extreme, x) if rising else min(extreme, x)
    return count


def waveform_figures(t: np.ndarray, out: np.ndarray, inp: np.ndarray, band_pct: float) -> dict[str, float]:
    """Overshoot, ringing count and settling time from the samples themselves: the check on the
    bench's meas and vector arithmetic."""
    final, step = out[-1], out[-1] - out[0]
    edge = np.argmax(inp > (inp[0] + inp[-1]) / 2)
    band = band_pct / 100 * step
    outside = np.flatnonzero(np.abs(out - final) > band)
    return {"step_overshoot_pct_xchk": (out[edge:].max() - final) / step * 100,
            "step_ringing_xchk": float(ringing_count(out[edge:], final + band, band / 10)),
            "step_settle_s_xchk": t[outside[-1] + 1] - t[edge] if outside.size else math.nan}


# ---- the loop read back from the step -----------------------------------------------------------
# The follower's closed loop H(jw) is the spectrum of d out/dt over that of d in/dt (the division
# takes the input edge's own shape out), and the unity-feedback loop gain with that closed loop is
# L = H / (1 - H): its crossover and phase there are the loop's PM, with no assumption on its
# order. L is the loop the step itself sees, the in_neg pin's current on out included; ol breaks
# its loop at in_neg and leaves that current out.

# frequencies per decade of the scan for the crossover (a loop's |L| does not fall through 1 twice
# within 1/20 decade), then halvings of its bracket in log f: 40 leave it 1e-13 decades wide, far
# below any figure's digits
SCAN_PER_DECADE = 20
BISECTIONS = 40
# the band the record resolves: from the record's length up to a tenth of the rate of its
# coarsest time step (its linear interpolant's error grows as (f dt)^2)
STEPS_PER_PERIOD = 10


def slope_spectrum(t: np.ndarray, v: np.ndarray, f) -> np.ndarray:
    """The integral of dv/dt exp(-j 2 pi f t) dt for the piecewise linear v through the samples, at
    each f: exact for that interpolant whatever the time steps (the simulator's are not uniform).
    A segment gives dv exp(-j w t_mid) sinc(w dt / 2 pi); a jump (dt = 0) gives dv exp(-j w t); a
    flat one nothing (the step's input is flat but for its edge)."""
    moves = np.flatnonzero(np.diff(v))
    dv, dt, mid = np.diff(v)[moves], np.diff(t)[moves], (t[moves + 1] + t[moves]) / 2
    w = 2 * np.pi * np.asarray(f, dtype=float)[..., None]
    return (np.exp(-1j * w * mid) * np.sinc(w * dt / (2 * np.pi))) @ dv


def loop_from_step(t: np.ndarray, out: np.ndarray, inp: np.ndarray, f) -> np.ndarray:
    """L = H / (1 - H) at each f, H the closed loop read from the step."""
    h = slope_spectrum(t, out, f) / slope_spectrum(t, inp, f)
    return h / (1 - h)


def pm_from_step(t: np.ndarray, out: np.ndarray, inp: np.ndarray) -> float:
    """PM (deg) read from the step alone: 180 + phase(L) where |L| first falls through 1, found
    on a log scan of the band the record resolves and refined by halving. NaN: no crossover there."""
    span = np.log10([1 / (t[-1] - t[0]), 1 / (STEPS_PER_PERIOD * np.diff(t).max())])
    f = np.logspace(*span, int(SCAN_PER_DECADE * (span[1] - span[0])) + 2)
    mag = np.abs(loop_from_step(t, out, inp, f))
    falls = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    if not falls.size:
        return math.nan
    lo, hi = f[falls[0]], f[falls[0] + 1]
    for _ in range(BISECTIONS):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop_from_step(t, out, inp, mid)) >= 1 else (lo, mid)
    return 180 + math.degrees(np.angle(loop_from_step(t, out, inp, math.sqrt(lo * hi))))


# ---- where the overshoot relation applies ------------------------------------------------------
# A second-order step with overshoot OS (a fraction of the step) dips below its final value by
# exactly OS^2 after its peak. A faster mode (a lightly damped pair above a real pole) deepens the
# dip; a slow one (a real pole, a pole-zero doublet) shifts it. The dip's excess over OS^2, as a
# fraction of OS, is about the relative error such a mode puts into the overshoot itself, at the
# peak. Read through the relation, a relative error e of the overshoot moves the PM by
# dPM/dln(OS) * ln(1 + e); dPM/dln(OS) grows with the overshoot to 21 deg at 23 % (PM 45 deg, the
# low end of the range the relation is held in), so an excess of 0.1 moves the PM by about 2 deg
# there and 1 deg at 10 %: two fifths of the spec's 5 deg or less.
SECOND_ORDER_EXCESS = 0.1
# The excess is known to the waveform's accuracy over the overshoot: the step bench's (reltol 1e-6
# of 0.6 V, 3e-5 of the 20 mV step) stays under a third of the limit from an overshoot of 0.1 % of
# the step up; below it the simulator's last digits would decide.
MIN_OVERSHOOT = 1e-3


def dip_excess(t: np.ndarray, out: np.ndarray, inp: np.ndarray) -> float:
    """(dip - OS^2) / OS: the dip (the lowest point below final after the peak; a second-order
    step's first dip is its lowest) against the second-order step's with the same overshoot OS,
    both fractions of the step, from the waveform as read_step gives it (t, out, inp; the samples'
    times do not matter). 0 for a second-order step; NaN for an overshoot under MIN_OVERSHOOT.
    Blind to one thing: a slow mode that holds the response above final past the dip hides the dip,
    which then reads as -OS whatever the mode's size, so is caught only above SECOND_ORDER_EXCESS
    of overshoot."""
    final, step = out[-1], out[-1] - out[0]
    edge = np.argmax(inp > (inp[0] + inp[-1]) / 2)
    peak = edge + np.argmax(out[edge:])
    overshoot = (out[peak] - final) / step
    if not overshoot >= MIN_OVERSHOOT:
        return math.nan
    dip = (final - out[peak:].min()) / step
    return (dip - overshoot ** 2) / overshoot


def second_order(t: np.ndarray, out: np.ndarray, inp: np.ndarray) -> tuple[bool, float]:
    """Whether the step is second order enough for the overshoot relation, and its dip excess."""
    excess = dip_excess(t, out, inp)
    return bool(abs(excess) <= SECOND_ORDER_EXCESS), excess
