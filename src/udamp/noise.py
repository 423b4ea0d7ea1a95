"""The noise bench's hand cross-check and plots: the input-referred thermal noise of the first stage
from the simulator's gm1 and gm3 and the kit's thermal noise factor; the density against
frequency at the suite's corners; the integrated noise and the UGB against temperature; the
noise-power trade-off against the bias current."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import kit, plots, report
from .sim import Result
from .spec import Spec

K_BOLTZMANN = 1.380649e-23   # J/K
# The channel's thermal noise as 4 k T gamma gm: gamma = 2/3 in strong inversion and n/2 in weak
# inversion, about the same for n of 1.3-1.4; PSP multiplies its own value by the model card's
# thermal noise factor fnto.
GAMMA = 2 / 3
MODELS = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
# the card each lv device's subckt instantiates, in the kit's parameter library
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}


def thermal_factors(kit_name: str | None = None) -> dict[str, float]:
    """fnto of each lv device's PSP card (sg13_lv_nmos, sg13_lv_pmos), read from the kit."""
    path = kit.kit_root(kit_name) / MODELS
    try:
        text = path.read_text()
    except FileNotFoundError as e:
        raise kit.KitError(f"the kit's MOS parameters are not there: {path}") from e
    return {device: _card_value(text, card, "fnto", path) for device, card in CARDS.items()}


def _card_value(text: str, card: str, name: str, path: Path) -> float:
    """One parameter of a `.model card ...` and its `+` lines."""
    m = re.search(rf"^\.model\s+{card}\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I)
    value = m and re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", m.group(0))
    if not value:
        raise kit.KitError(f"{path} has no {name} in .model {card}")
    return float(value.group(1))


def hand_thermal_v_per_rthz(gm1: float, gm3: float, temp_c: float, fnt: dict[str, float]) -> float:
    """The first stage's input-referred white noise: each side's pair device and mirror device,
    4 k T gamma fnt gm as drain current noise, referred to the input by gm1, both sides:
    S = 2 * 4 k T gamma (fnt_n gm1 + fnt_p gm3) / gm1^2."""
    four_kt = 4 * K_BOLTZMANN * (temp_c + 273.15)
    density = 2 * four_kt * GAMMA * (fnt["sg13_lv_nmos"] * gm1 + fnt["sg13_lv_pmos"] * gm3) / gm1 ** 2
    return math.sqrt(density)


def hand_thermal(result: Result, fnt: dict[str, float]) -> float | None:
    """The hand estimate for one noise run, from the gm1 and gm3 its operating point gave; None
    when the run has no such devices (a hand-in named otherwise)."""
    gm1, gm3 = (result.states.get(f"op_m{n}_gm_s", (None,))[0] for n in (1, 3))
    if not gm1 or not gm3:
        return None
    return hand_thermal_v_per_rthz(abs(gm1), abs(gm3), result.point.temp, fnt)


DENSITY_FILE = "inoise.txt"


def read_density(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """frequency (Hz) and input-referred density (V/rtHz) the noise bench wrote."""
    data = np.loadtxt(folder / DENSITY_FILE)
    return data[:, 0], data[:, 1]


def density_curve(result: Result) -> dict:
    """One noise run's density as the plot and the curves file take it: f_hz, v_per_rthz."""
    f, v = read_density(result.folder)
    return {"corner": result.point.corner, "temp": result.point.temp, "f_hz": f, "v_per_rthz": v}


# each spot figure and the condition (spec lab3.conditions) that gives the frequency it is read at
SPOTS = (("noise_lo_v_per_rthz", "noise_lo_hz"), ("noise_hi_v_per_rthz", "noise_hi_hz"))


def spots(spec: Spec) -> list[tuple[str, str, float]]:
    """(spot figure, its condition, the frequency in Hz) of each spot, from the spec."""
    c = spec.bench_conditions()
    return [(figure, cond, c[cond]) for figure, cond in SPOTS]


def density_figure(plt, curves: list[dict], spot_list: list[tuple[str, str, float]],
                   marks: list[dict[str, float]], title: str):
    """The input-referred density of each curve (the curves file's noise entries) against
    frequency; each spot frequency as a line, each curve's spot figures (marks: its figures)
    marked. Returns the figure and what it drew: the density has no row, so the spots only."""
    drawn: plots.Drawn = []
    fig, ax = plt.subplots(figsize=(8, 4.8))
    for i, (c, m) in enumerate(zip(curves, marks)):
        col = plots.POINT_COLOURS[i % len(plots.POINT_COLOURS)]
        ax.loglog(c["f_hz"], np.asarray(c["v_per_rthz"], dtype=float) * 1e9, color=col,
                  label=f"{c['corner']} {c['temp']:g} C")
        for figure, _, at in spot_list:
            if (spot := m.get(figure)) is not None:
                ax.plot([at], [spot * 1e9], "o", color=col, ms=4)
    for figure, cond, at in spot_list:
        plots.limit_line(ax, drawn, cond, at, f"{cond} {report.eng(at, 'Hz')} ({figure})", vertical=True,
                         color="grey", ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    return fig, drawn


def plot_density(runs: list[Result], spot_list: list[tuple[str, str, float]], path: Path) -> Path:
    """The noise runs given into a PNG at path."""
    plt = plots.pyplot(path.parent)
    fig, _ = density_figure(plt, [density_curve(r) for r in runs], spot_list, [r.figures for r in runs],
                            "udamp sim lab3: input-referred noise density (noise bench)")
    return plots.save(plt, fig, path)
