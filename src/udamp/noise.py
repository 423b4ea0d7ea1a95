"""The noise bench's hand cross-check and plots: the input-referred thermal noise of the first stage
from the simulator's gm1 and gm3 and the kit's thermal noise factor; the density against
frequency at the suite's corners; the integrated noise and the UGB against temperature; the
noise-power trade-off against the bias current."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import kit, plots
from .sim import Result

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


def plot_density(runs: list[Result], spots_hz: dict[str, float], path: Path) -> Path:
    """The input-referred density of each run against frequency, its spot figures marked (figure
    name -> the frequency it is read at)."""
    plt = plots.pyplot(path.parent)
    fig, ax = plt.subplots(figsize=(8, 4.8))
    for i, r in enumerate(runs):
        f, v = read_density(r.folder)
        label = f"{r.point.corner} {r.point.temp:g} C"
        ax.loglog(f, v * 1e9, color=f"C{i}", label=label)
        for name, at in spots_hz.items():
            if (spot := r.figures.get(name)) is not None:
                ax.plot([at], [spot * 1e9], "o", color=f"C{i}", ms=4)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("udamp sim lab3: input-referred noise density (noise bench)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    return plots.save(plt, fig, path)
