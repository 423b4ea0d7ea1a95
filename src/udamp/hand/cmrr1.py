"""Lab 1's first-stage CMRR1 = A1/Acm1 fed with the simulator's own small-signal values (hand_op),
for lab 1's design (benches/hand_lab1.cir) and for the signed-off cell (benches/cmrr_op.cir),
both of which print op_<device>_<param> (cmrr_op also M5_cas's, the cell's tail cascode).

The form is the derivation's a1_own/acm1_own: each device with its own gm and gds and the pair's
body effect, the tail by its output conductance. The symmetric textbook form 2 gm1 gm3 / (gds5
(gds1 + gds3)) leaves out the pair's drain asymmetry (gds1 != gds2, which sets the CMRR once the
tail is cascoded), the body effect and the terms gm >> gds drops: it misses the simulated first
stage past lab 1's bound at the cell's extreme corners, where the own form holds
(tests/test_hand.py; udamp hand lab1 prints both forms for its design)."""
from __future__ import annotations

from . import derive as d
from .measured import MeasureError

# derivation symbol -> (device, parameter) of the bench's op_<device>_<param> figure
OWN = {d.gm1: ("m1", "gm"), d.gm2: ("m2", "gm"), d.gm3: ("m3", "gm"), d.gm4: ("m4", "gm"),
       d.gds1: ("m1", "gds"), d.gds2: ("m2", "gds"), d.gds3: ("m3", "gds"), d.gds4: ("m4", "gds"),
       d.gmb1: ("m1", "gmb"), d.gmb2: ("m2", "gmb")}


def _op(figures: dict[str, float], dev: str, par: str) -> float:
    name = f"op_{dev}_{par}"
    if name not in figures:
        raise MeasureError(f"no figure {name}: CMRR1's hand_op needs {dev.upper()}'s {par}")
    return abs(figures[name])


def tail_conductance(figures: dict[str, float]) -> float:
    """The tail's output conductance: M5's gds, divided by M5_cas's gain where the cell has the
    cascode, gds5 gds5c / (gm5c + gmb5c + gds5 + gds5c)."""
    gds5 = _op(figures, "m5", "gds")
    if "op_m5_cas_gds" not in figures:
        return gds5
    gm5c, gmb5c, gds5c = (_op(figures, "m5_cas", p) for p in ("gm", "gmb", "gds"))
    return gds5 * gds5c / (gm5c + gmb5c + gds5 + gds5c)


def cmrr1_hand_op(figures: dict[str, float]) -> float:
    """|A1/Acm1| (V/V) of the first stage from the bench's op_<device>_<param> figures."""
    der = d.derive()
    values = {sym: _op(figures, dev, par) for sym, (dev, par) in OWN.items()}
    values[d.gds5] = tail_conductance(figures)
    return abs(float(der.a1_own.subs(values) / der.acm1_own.subs(values)))
