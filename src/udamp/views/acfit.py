"""The behavioural model's small-signal part fitted to the cell's open-loop response (the ol bench's
h_open_loop.txt: frequency, real, imaginary):

    H(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(q2 w2) + (s/w2)^2))

a0 is the response at its first (lowest) frequency, fp1 where it has fallen by 3 dB; fz, f2 and q2
minimise the complex log error, |ln(H_model/H_cell)|^2 summed over the points in a band around the
crossover (the spec's model.fit_band_ugb). The search is Nelder-Mead in log parameters from a fixed
grid of starts, a fixed number of iterations each: the same response always gives the same fit."""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# starts of the search, as multiples of the cell's UGB (fz, f2) and as q2; iterations per start
FZ_STARTS, F2_STARTS, Q_STARTS = (0.3, 1.0, 3.0), (1.5, 3.0, 6.0), (0.5, 1.0, 2.0)
ITERATIONS = 400
MIN_BAND_POINTS = 8


class FitError(ValueError):
    """The response cannot be read or fitted: a missing or garbled file, no crossover, too few points."""


@dataclass(frozen=True)
class AcFit:
    a0: float          # V/V
    fp1_hz: float
    fz_hz: float
    f2_hz: float
    q2: float
    residual: float    # rms of |ln(H_model/H_cell)| over the band
    points: int        # points in the band

    def response(self, f: np.ndarray) -> np.ndarray:
        return transfer(f, self.a0, self.fp1_hz, self.fz_hz, self.f2_hz, self.q2)


def transfer(f, a0: float, fp1: float, fz: float, f2: float, q2: float) -> np.ndarray:
    s = 1j * np.asarray(f, dtype=float)
    return a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / (q2 * f2) + (s / f2) ** 2))


def read_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies (rising, positive) and the complex response from ngspice's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise FitError(f"cannot read the open-loop response {path}: {e}") from e
    if data.shape[0] < MIN_BAND_POINTS or data.shape[1] < 3:
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not an ac sweep "
                       "(frequency, real, imaginary)")
    f, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if not (np.all(np.isfinite(data[:, :3])) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise FitError(f"{path}: frequencies not positive and rising, or values not finite")
    return f, h


def crossing(f: np.ndarray, y: np.ndarray, level: float) -> float:
    """The first frequency where y falls through level, interpolated in log f and log y."""
    below = np.nonzero(y < level)[0]
    if not below.size or below[0] == 0:
        raise FitError(f"the response never falls through {level:.4g} inside the sweep")
    i = below[0]
    x0, x1, y0, y1 = math.log(f[i - 1]), math.log(f[i]), math.log(y[i - 1]), math.log(y[i])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def ugb_pm(f: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """Unity-gain frequency and phase margin (180 + phase there, the phase unwrapped from DC)."""
    ugb = crossing(f, np.abs(h), 1.0)
    phase = np.unwrap(np.angle(h))
    return ugb, 180.0 + math.degrees(float(np.interp(math.log(ugb), np.log(f), phase)))


def _nelder_mead(cost, x0: np.ndarray, step: float = 0.3) -> tuple[np.ndarray, float]:
    pts = [x0] + [x0 + step * e for e in np.eye(len(x0))]
    vals = [cost(p) for p in pts]
    for _ in range(ITERATIONS):
        order = np.argsort(vals)
        pts, vals = [pts[i] for i in order], [vals[i] for i in order]
        centre = np.mean(pts[:-1], axis=0)
        reflected = centre + (centre - pts[-1])
        fr = cost(reflected)
        if fr < vals[0]:
            expanded = centre + 2 * (centre - pts[-1])
            fe = cost(expanded)
            pts[-1], vals[-1] = (expanded, fe) if fe < fr else (reflected, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = reflected, fr
        else:
            contracted = centre + 0.5 * (pts[-1] - centre)
            fc = cost(contracted)
            if fc < vals[-1]:
                pts[-1], vals[-1] = contracted, fc
            else:
                pts = [pts[0]] + [pts[0] + 0.5 * (p - pts[0]) for p in pts[1:]]
                vals = [cost(p) for p in pts]
    best = int(np.argmin(vals))
    return pts[best], vals[best]


def fit(f: np.ndarray, h: np.ndarray, band_ugb: tuple[float, float]) -> AcFit:
    a0 = float(abs(h[0]))
    fp1 = crossing(f, np.abs(h), a0 / math.sqrt(2))
    ugb, _ = ugb_pm(f, h)
    band = (f >= band_ugb[0] * ugb) & (f <= band_ugb[1] * ugb)
    if band.sum() < MIN_BAND_POINTS:
        raise FitError(f"{int(band.sum())} points between {band_ugb[0]:g} and {band_ugb[1]:g} x UGB; the fit "
                       f"needs {MIN_BAND_POINTS}")
    fb, hb = f[band], h[band]

    def cost(x: np.ndarray) -> float:
        fz, f2, q2 = np.exp(x)
        return float(np.sum(np.abs(np.log(transfer(fb, a0, fp1, fz, f2, q2) / hb)) ** 2))

    starts = itertools.product(FZ_STARTS, F2_STARTS, Q_STARTS)
    x, c = min((_nelder_mead(cost, np.log([z * ugb, p * ugb, q])) for z, p, q in starts), key=lambda r: r[1])
    fz, f2, q2 = (float(v) for v in np.exp(x))
    return AcFit(a0, fp1, fz, f2, q2, math.sqrt(c / len(fb)), len(fb))
