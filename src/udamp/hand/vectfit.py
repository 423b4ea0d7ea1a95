"""Poles and zeros of a simulated frequency response by vector fitting (Gustavsen and Semlyen,
1999): a rational function fitted to H(jw), its poles relocated by least squares until they settle.
ngspice's own pole-zero analysis gave different, sometimes spurious, roots for the same circuit
from one deck to the next on these op-amps, so the roots are read off the AC sweep instead.

The order is the lowest that fits the sweep to FIT_REL_RMS (relative, so the 100 dB span of an
op-amp's response weighs evenly), and the relocation runs a fixed number of iterations."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

ORDERS = range(2, 11)
ITERATIONS = 20
FIT_REL_RMS = 2e-3
_REAL = 1e-9   # a pole whose imaginary part is below this fraction of its size is real


@dataclass(frozen=True)
class Fit:
    poles: np.ndarray      # complex, rad/s
    zeros: np.ndarray
    gain: complex          # H(0) of the fit
    rel_rms: float         # relative rms misfit over the sweep
    order: int


def _pairs(poles: np.ndarray) -> list[tuple[complex, bool]]:
    """Each real pole once (False), each complex pair once by its upper member (True)."""
    out = []
    for a in poles:
        if abs(a.imag) <= _REAL * abs(a):
            out.append((complex(a.real, 0.0), False))
        elif a.imag > 0:
            out.append((complex(a), True))
    return out


def _basis(s: np.ndarray, poles: np.ndarray) -> np.ndarray:
    cols = []
    for a, pair in _pairs(poles):
        if pair:
            cols += [1 / (s - a) + 1 / (s - a.conjugate()), 1j / (s - a) - 1j / (s - a.conjugate())]
        else:
            cols.append(1 / (s - a))
    return np.array(cols).T


def _state(poles: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Real block-diagonal A and input vector b matching _basis."""
    blocks, bs = [], []
    for a, pair in _pairs(poles):
        if pair:
            blocks.append(np.array([[a.real, a.imag], [-a.imag, a.real]]))
            bs += [2.0, 0.0]
        else:
            blocks.append(np.array([[a.real]]))
            bs.append(1.0)
    n = sum(b.shape[0] for b in blocks)
    big, i = np.zeros((n, n)), 0
    for b in blocks:
        k = b.shape[0]
        big[i:i + k, i:i + k] = b
        i += k
    return big, np.array(bs)


def _lstsq(rows: np.ndarray, rhs: np.ndarray, weight: np.ndarray) -> np.ndarray:
    a = np.vstack([(rows * weight[:, None]).real, (rows * weight[:, None]).imag])
    b = np.concatenate([(rhs * weight).real, (rhs * weight).imag])
    scale = np.linalg.norm(a, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(a / scale, b, rcond=None)[0] / scale


def _relocate(s, h, poles, weight):
    phi = _basis(s, poles)
    rows = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi])
    x = _lstsq(rows, h, weight)
    sigma_res = x[phi.shape[1] + 1:]
    a, b = _state(poles)
    new = np.linalg.eigvals(a - np.outer(b, sigma_res))
    return np.where(new.real > 0, -new.real + 1j * new.imag, new)   # keep them stable


def _residues(s, h, poles, weight):
    phi = _basis(s, poles)
    x = _lstsq(np.hstack([phi, np.ones((len(s), 1))]), h, weight)
    return x[:-1], x[-1]


def _zeros(poles: np.ndarray, coeffs: np.ndarray, d: float, w0: float) -> np.ndarray:
    """Roots of the fit's numerator d*prod(s - a) + sum r_i prod_{j != i}(s - a_j), in s/w0."""
    residues, full, i = [], [], 0
    for a, pair in _pairs(poles):
        if pair:
            c1, c2 = coeffs[i], coeffs[i + 1]
            residues += [(c1 + 1j * c2, a), (c1 - 1j * c2, a.conjugate())]
            i += 2
        else:
            residues.append((coeffs[i], a))
            i += 1
        full += [a] if not pair else [a, a.conjugate()]
    num = d * np.poly(np.array(full) / w0)
    for r, a in residues:
        others = list(full)
        others.remove(a)
        num = num + np.concatenate([[0], r / w0 * np.poly(np.array(others) / w0)])
    num = np.real_if_close(num, tol=1e6)
    lead = np.nonzero(np.abs(num) > 1e-12 * np.abs(num).max())[0][0]
    return np.roots(num[lead:]) * w0


def fit(w: np.ndarray, h: np.ndarray) -> Fit:
    """The lowest-order fit of H(jw) (w in rad/s, ascending) inside FIT_REL_RMS (else the best)."""
    s = 1j * w
    weight = 1 / np.abs(h)
    w0 = float(np.sqrt(w[0] * w[-1]))
    best = None
    for order in ORDERS:
        beta = np.logspace(np.log10(w[0]), np.log10(w[-1]), order)
        poles = -beta.astype(complex)          # real starting poles across the band
        for _ in range(ITERATIONS):
            poles = _relocate(s, h, poles, weight)
        coeffs, d = _residues(s, h, poles, weight)
        model = _basis(s, poles) @ coeffs + d
        rel = float(np.sqrt(np.mean(np.abs(model / h - 1) ** 2)))
        zeros = _zeros(poles, coeffs, d, w0)
        gain = complex((_basis(np.array([0j]), poles) @ coeffs)[0] + d)
        cand = Fit(np.array(sorted(poles, key=abs)), np.array(sorted(zeros, key=abs)), gain, rel, order)
        if best is None or rel < best.rel_rms:
            best = cand
        if rel <= FIT_REL_RMS:
            return cand
    return best
