"""What the simulator says, read from the hand_lab1 bench's figures: the small-signal values for
the manual's section 7.7 way ("hand_op": the expressions fed with the simulator's own gm, gds and
capacitances) and the simulated quantities themselves (gains from the AC sweep at 1 Hz, the first
stage's CMRR1 from a differential and a common-mode AC run at the CMRR row's frequency, poles and
zeros from a rational fit of the whole open-loop sweep, gm and gds from each device alone at its
bias: the lone_mos_bias bench's differences of DC currents)."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import vectfit
from .evaluate import SmallSignal

# A pole and a zero closer than this form a doublet: they cancel in the response, so neither is
# the op-amp's second pole or its compensation zero. Closer relative to the larger of their size
# and the unity-gain frequency: above the UGB a pair's spacing against its size sets its bump on
# the response; below it the loop gain holds the pair down, and what is left in the closed loop
# is a slow tail of about |p - z|/wu (Kamath, Meyer and Gray, JSSC 1974). So a bias network's
# pair well below the UGB (the cascode cell's pin and nbias, reached from out through M7_cas's
# gate overlap) is a doublet even where it sits a little more than DOUBLET_REL apart.
DOUBLET_REL = 0.05
# The fit spans the sweep from its start to this many times the unity-gain frequency.
FIT_SPAN_WU = 100
SWEEP_FILE = "h_open_loop.txt"


class MeasureError(RuntimeError):
    """The bench did not give what the comparison needs."""


def need(figs: dict[str, float], name: str) -> float:
    if name not in figs:
        raise MeasureError(f"the hand_lab1 bench printed no {name}")
    return figs[name]


def _op(figs: dict[str, float], dev: str, par: str) -> float:
    return abs(need(figs, f"op_{dev}_{par}"))


def _drain_cap(figs: dict[str, float], dev: str) -> float:
    """Capacitance a device's drain hangs on its node: intrinsic, junction, gate overlap."""
    return sum(_op(figs, dev, p) for p in ("cdd", "cjd", "cgdol"))


def hand_op_small_signal(figs: dict[str, float], cl: float, cc: float, rz: float) -> SmallSignal:
    """C1 (node x): M9's gate (intrinsic and its overlap to the source) and the drains of M2 and
    M4; C2 (out): the load and the drains of M9 and M7; Cc and Rz as the lone devices simulate."""
    c1 = _op(figs, "m9", "cgg") + _op(figs, "m9", "cgsol") + _drain_cap(figs, "m2") + _drain_cap(figs, "m4")
    c2 = cl + _drain_cap(figs, "m9") + _drain_cap(figs, "m7")
    g = {f"{p}{n}": _op(figs, f"m{n}", p) for n in (1, 3, 7, 9) for p in ("gm", "gds")}
    return SmallSignal(**g, gds5=_op(figs, "m5", "gds"), c1=c1, c2=c2, cc=cc, rz=rz)


@dataclass(frozen=True)
class PoleZero:
    poles: list[complex]     # after doublets are cancelled, by magnitude (rad/s)
    zeros: list[complex]
    doublets: list[tuple[complex, complex]]
    fit: vectfit.Fit


def read_sweep(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """The bench's wrdata file: frequency, real, imaginary per line -> (w in rad/s, H)."""
    path = folder / SWEEP_FILE
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasureError(f"no readable open-loop sweep in {path}: {e}") from e
    if data.shape[0] < 20 or data.shape[1] < 3:
        raise MeasureError(f"open-loop sweep {path} has {data.shape[0]} points; the fit needs 20")
    return 2 * np.pi * data[:, 0], data[:, 1] + 1j * data[:, 2]


def pole_zero(w: np.ndarray, h: np.ndarray, wu: float) -> PoleZero:
    """Poles and zeros of the sweep up to FIT_SPAN_WU times wu (above it lie the device
    parasitics no two-stage model has), doublets cancelled. The dominant pole (the lowest) is
    never one: it is the op-amp's wp1 whatever zero lies below the UGB."""
    keep = w <= FIT_SPAN_WU * wu
    fit = vectfit.fit(w[keep], h[keep])
    poles, zeros = list(fit.poles), list(fit.zeros)
    dominant = min(poles, key=abs)
    doublets = []
    for z in sorted(zeros, key=abs):
        near = [p for p in poles if p is not dominant and abs(p - z) <= DOUBLET_REL * max(abs(p), wu)]
        if near:
            p = min(near, key=lambda p: abs(p - z))
            poles.remove(p)
            zeros.remove(z)
            doublets.append((p, z))
    return PoleZero(sorted(poles, key=abs), sorted(zeros, key=abs), doublets, fit)


def bias(figs: dict[str, float], dev: str) -> dict[str, float]:
    """A device's vgs, vds and vsb at the operating point, as its model reports them (signed, in
    the NMOS sense)."""
    return {p: need(figs, f"op_{dev}_{p}") for p in ("vgs", "vds", "vsb")}


def sim_quantities(figs: dict[str, float], pz: PoleZero, lone: dict[str, float]) -> dict[str, float]:
    """lone: gm_m<n> and gds_m<n> of each device alone at its bias (udamp.hand.lab1.lone_mos)."""
    out = {f"{p}_m{n}": lone[f"{p}_m{n}"] for n in (1, 3, 7, 9) for p in ("gm", "gds")}
    out |= {name: need(figs, f"{name}_v_per_v") for name in ("a1", "a2", "a0", "cmrr1")}
    out["wp1"] = abs(pz.poles[0])
    out["wp2"] = abs(pz.poles[1]) if len(pz.poles) > 1 else math.nan
    # the zero as in (1 - s/wz): its real part's sign says which half plane
    out["wz"] = math.copysign(abs(pz.zeros[0]), pz.zeros[0].real) if pz.zeros else math.inf
    out["wu"] = need(figs, "wu_rad_per_s")
    return out


def gm_over_id(figs: dict[str, float]) -> dict[str, float]:
    return {f"m{n}": _op(figs, f"m{n}", "gm") / _op(figs, f"m{n}", "ids") for n in (1, 3, 5, 6, 7, 9)}
