"""The suite's Bode plot: the open-loop bench's sweep at one point, UGB and PM marked, every limit
drawn as a line. matplotlib loads only here, and keeps its cache in the run folder, never HOME."""
from __future__ import annotations

import math
import os
from pathlib import Path

import numpy as np

from .spec import Spec


def pyplot(folder: Path):
    """matplotlib's pyplot for files only (no display on a CI machine), its cache under folder."""
    os.environ.setdefault("MPLCONFIGDIR", str(folder.resolve() / ".matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bode(spec: Spec, ol_folder: Path, figures: dict[str, float], title: str, path: Path) -> Path:
    """|A| and phase of ol's sweep; the gain, UGB and PM limits as lines; the measured UGB and the
    phase at it marked."""
    from .hand import measured   # its sympy loads only when a Bode plot is drawn
    plt = pyplot(path.parent)
    w, h = measured.read_sweep(ol_folder)
    f = w / (2 * math.pi)
    phase = np.degrees(np.unwrap(np.angle(h)))
    gain, ugb, pm = (spec.rows[n] for n in ("gain_db", "ugb_hz", "pm_deg"))
    fig, (mag, ph) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.5))
    mag.semilogx(f, 20 * np.log10(np.abs(h)), "k-", label="|A| (ol)")
    ph.semilogx(f, phase, "k-", label="phase (ol)")
    mag.axhline(gain.limit, color="C3", ls="--", lw=1, label=f"gain limit {gain.limit:g} dB")
    mag.axhline(0, color="grey", lw=0.5)
    ph.axhline(pm.limit - 180, color="C3", ls="--", lw=1, label=f"PM limit {pm.limit:g} deg (phase {pm.limit - 180:g})")
    for ax in (mag, ph):
        ax.axvline(ugb.limit, color="C1", ls="--", lw=1, label=f"UGB limit {ugb.limit / 1e6:g} MHz")
    u, p = figures.get("ugb_hz"), figures.get("pm_deg")
    if u is not None and p is not None:
        for ax in (mag, ph):
            ax.axvline(u, color="C0", lw=1)
        mag.plot([u], [0], "o", color="C0", label=f"UGB {u / 1e6:.3g} MHz")
        ph.plot([u], [p - 180], "o", color="C0", label=f"PM {p:.3g} deg")
    mag.set_ylabel("|A| (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    mag.set_title(title)
    for ax in (mag, ph):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(loc="lower left", fontsize=8)
    return save(plt, fig, path)


def save(plt, fig, path: Path) -> Path:
    """The figure into a PNG at path (its folder made), closed."""
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
