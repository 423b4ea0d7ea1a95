"""The suite's and the datasheet's plots, shared: matplotlib for files only (its cache in the run or
output folder, never HOME), the Bode plot of the open loop drawn from arrays (each point's |A| and
phase, UGB and PM marked, every limit drawn as a line), the limit lines every plot draws and the
record of what each drew."""
from __future__ import annotations

import math
import os
from pathlib import Path

import numpy as np

from .spec import Spec

# each point's curve: no limit's colour (C1, C3) and never black, which a single curve keeps
POINT_COLOURS = ("C0", "C2", "C4", "C5", "C6", "C8", "C9", "C7")
LIMIT_COLOUR, UGB_LIMIT_COLOUR = "C3", "C1"
# the PNG's tEXt: matplotlib writes its version into "Software" unless told not to, so two runs of
# one plot on machines with another matplotlib would differ by that line alone
PNG_METADATA = {"Software": None}

# (the spec's name, its value in the spec's units) of each limit or spec point a plot drew as a line
Drawn = list[tuple[str, float]]


def pyplot(folder: Path):
    """matplotlib's pyplot for files only (no display on a CI machine), its cache under folder."""
    os.environ.setdefault("MPLCONFIGDIR", str(folder.resolve() / ".matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def colour(i: int, curves: int) -> str:
    """A lone curve in black, as the suite has always drawn it; each of several in its own colour."""
    return "k" if curves == 1 else POINT_COLOURS[i % len(POINT_COLOURS)]


def limit_line(ax, drawn: Drawn, name: str, value: float, label: str, *, at: float | None = None,
               vertical: bool = False, color: str = LIMIT_COLOUR, ls: str = "--") -> None:
    """A limit (or a spec's point) as a line across ax at `at` in the plot's units (default the
    value itself), and (name, value) in the spec's units recorded in drawn."""
    line = ax.axvline if vertical else ax.axhline
    line(value if at is None else at, color=color, ls=ls, lw=1, label=label)
    drawn.append((name, value))


def bode_curve(result) -> dict:
    """One ol run's sweep as the plot and the curves file take it: f_hz, mag_db, phase_deg (the
    phase unwrapped, 0 at DC for a non-inverting loop)."""
    from .hand import measured   # its sympy loads only when a Bode plot is drawn
    w, h = measured.read_sweep(result.folder)
    return {"corner": result.point.corner, "temp": result.point.temp, "f_hz": w / (2 * math.pi),
            "mag_db": 20 * np.log10(np.abs(h)), "phase_deg": np.degrees(np.unwrap(np.angle(h)))}


def bode_figure(plt, spec: Spec, curves: list[dict], marks: list[dict[str, float]], title: str):
    """|A| and phase of each curve (the curves file's bode entries); the gain, UGB and PM limits as
    lines; each curve's measured UGB and the phase at it marked from marks (its figures: ugb_hz,
    pm_deg). Returns the figure and what it drew."""
    gain, ugb, pm = (spec.rows[n] for n in ("gain_db", "ugb_hz", "pm_deg"))
    drawn: Drawn = []
    fig, (mag, ph) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.5))
    for i, (c, m) in enumerate(zip(curves, marks)):
        col = colour(i, len(curves))
        name = "ol" if len(curves) == 1 else f"{c['corner']} {c['temp']:g} C"
        mag.semilogx(c["f_hz"], c["mag_db"], "-", color=col, label=f"|A| ({name})")
        ph.semilogx(c["f_hz"], c["phase_deg"], "-", color=col, label=f"phase ({name})")
        _mark_ugb(mag, ph, m.get("ugb_hz"), m.get("pm_deg"), "C0" if len(curves) == 1 else col)
    limit_line(mag, drawn, gain.name, gain.limit, f"gain limit {gain.op} {gain.limit:g} dB")
    mag.axhline(0, color="grey", lw=0.5)
    limit_line(ph, drawn, pm.name, pm.limit, f"PM limit {pm.op} {pm.limit:g} deg (phase {pm.limit - 180:g})",
               at=pm.limit - 180)
    limit_line(mag, drawn, ugb.name, ugb.limit, f"UGB limit {ugb.op} {ugb.limit / 1e6:g} MHz", vertical=True,
               color=UGB_LIMIT_COLOUR)
    ph.axvline(ugb.limit, color=UGB_LIMIT_COLOUR, ls="--", lw=1)
    mag.set_ylabel("|A| (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    mag.set_title(title, fontsize=10)
    for ax in (mag, ph):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(loc="lower left", fontsize=7)
    return fig, drawn


def _mark_ugb(mag, ph, ugb_hz: float | None, pm_deg: float | None, col: str) -> None:
    """The measured UGB on both panels and the phase there (PM - 180); nothing when either is
    not measured."""
    if ugb_hz is None or pm_deg is None or not (math.isfinite(ugb_hz) and math.isfinite(pm_deg)):
        return
    for ax in (mag, ph):
        ax.axvline(ugb_hz, color=col, lw=0.8)
    mag.plot([ugb_hz], [0], "o", color=col, label=f"UGB {ugb_hz / 1e6:.3g} MHz")
    ph.plot([ugb_hz], [pm_deg - 180], "o", color=col, label=f"PM {pm_deg:.3g} deg")


def bode(spec: Spec, curves: list[dict], marks: list[dict[str, float]], title: str, path: Path) -> Path:
    """The Bode plot into a PNG at path."""
    plt = pyplot(path.parent)
    fig, _ = bode_figure(plt, spec, curves, marks, title)
    return save(plt, fig, path)


def save(plt, fig, path: Path, dpi: int = 100) -> Path:
    """The figure into a PNG at path (its folder made), no version string in it, closed. A figure
    made without a layout engine is packed here; one made with constrained layout keeps it."""
    if fig.get_layout_engine() is None:
        fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=dpi, metadata=PNG_METADATA)
    plt.close(fig)
    return path
