"""The open-loop Bode plot of lab 1: the simulated sweep, and the derived transfer function (eq. 10
with Rz) evaluated with the long-channel values and with the simulator's own (hand_op)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import sympy as sp

from .. import plots
from . import derive, measured
from .evaluate import SmallSignal, substitutions
from .lab1 import Lab1


def model_response(ss: SmallSignal, w: np.ndarray) -> np.ndarray:
    """vout/vin of the derived Figure 5 model at s = jw."""
    h = sp.lambdify(derive.s, derive.derive().transfer.subs(substitutions(ss)), "numpy")
    return np.asarray(h(1j * w), dtype=complex) * np.ones_like(w)


def bode(lab: Lab1, path: Path) -> Path:
    # matplotlib's config and font cache go into the run folder, set before it is first imported:
    # HOME may be read-only (CI's is), and a run writes nothing there
    plt = plots.pyplot(lab.run_folder)

    w, h_sim = measured.read_sweep(lab.run_folder)
    f = w / (2 * math.pi)
    curves = [("sim", h_sim, "k-"), ("hand_op", model_response(lab.op_ss, w), "C0--"),
              ("hand (long-channel)", model_response(lab.hand_ss, w), "C3:")]
    fig, (mag, ph) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.5))
    for label, h, style in curves:
        mag.semilogx(f, 20 * np.log10(np.abs(h)), style, label=label)
        ph.semilogx(f, np.degrees(np.unwrap(np.angle(h))), style, label=label)
    for name, style in (("wp1", "C2"), ("wp2", "C1"), ("wz", "C4"), ("wu", "C5")):
        x = abs(lab.sim[name]) / (2 * math.pi)
        if math.isfinite(x):
            for ax in (mag, ph):
                ax.axvline(x, color=style, lw=0.8, alpha=0.6)
            mag.annotate(f"{name} (sim)", (x, mag.get_ylim()[1]), rotation=90, va="top", ha="right", fontsize=8)
    mag.axhline(0, color="grey", lw=0.5)
    ph.axhline(-180, color="grey", lw=0.5)
    mag.set_ylabel("|vout/vid| (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    mag.legend(loc="lower left")
    mag.set_title(f"udamp hand lab1: {lab.design.name or lab.design.source}, open loop (typ, 27 C)")
    for ax in (mag, ph):
        ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
