"""Lab 1 as text (the derived expressions with their values, the three-column table) and as JSON."""
from __future__ import annotations

import math
from pathlib import Path

import sympy as sp

from .. import design as designmod
from ..report import eng
from . import derive
from .lab1 import CORNER, QUANTITIES, SIM_MAGNITUDES, TEMP, Lab1, like_sim

TITLES = {
    "gm": "eq. 4   gm", "gds": "eq. 5   gds", "a1": "eq. 6   A1 = v(x)/vid", "a1_sized": "eq. 7   A1",
    "r1": "eq. 9   R1", "a2": "eq. 13  A2", "a0": "eq. 16  A0", "wp1": "eq. 14  wp1 = 1/b1", "wp2": "eq. 15  wp2 = b1/b2",
    "wp1_high_gain": "eq. 14  wp1, high gain", "wp2_high_gain": "eq. 15  wp2, high gain",
    "wp3": "        wp3 = b2/b3 (Rz's pole)", "wz": "eq. 17  wz", "rz_lhp": "eq. 18  Rz for wz < 0: Rz >",
    "rz_below_wp2": "eq. 18  Rz for |wz| < wp2: Rz >", "wu": "eq. 21  wu",
    "acm1": "        Acm1 = v(x)/vcm, tail gds5", "cmrr1": "        CMRR1 = A1/Acm1",
}
UNITS = {"a1": "V/V", "a2": "V/V", "a0": "V/V", "r1": "ohm", "wp1": "rad/s", "wp2": "rad/s", "wp3": "rad/s",
         "wp1_high_gain": "rad/s", "wp2_high_gain": "rad/s",
         "wz": "rad/s", "wu": "rad/s", "rz_lhp": "ohm", "rz_below_wp2": "ohm", "acm1": "V/V", "cmrr1": "V/V"}


def fmt(value: float, unit: str) -> str:
    if value is None or math.isnan(value):
        return "-"
    if math.isinf(value):
        return f"{'-' if value < 0 else ''}inf"
    if unit == "V/V":
        return f"{value:.4g}"
    return eng(value, unit)


def _db(value: float) -> str:
    """|A| in dB beside a gain."""
    return f"({20 * math.log10(abs(value)):.1f} dB)" if value and math.isfinite(value) else ""


def _value(name: str, value: float | None, unit: str) -> str:
    """' = value' in the sign the expression gives it, with |A| in dB beside a gain and Hz beside
    rad/s."""
    if value is None or name == "a1_sized":
        return ""
    beside = {"rad/s": f" ({fmt(value / (2 * math.pi), 'Hz')})", "V/V": f" V/V {_db(value)}"}.get(unit, "")
    return f"  = {fmt(value, unit)}{beside}"


def design_line(lab: Lab1) -> str:
    parts = [f"{k} {v / designmod.TABLE5_UNITS[k][1]:.4g} {designmod.TABLE5_UNITS[k][0]}"
             for k, v in designmod.table5(lab.design).items()]
    return f"Design {lab.design.name or lab.design.source} (Table 5): " + ", ".join(parts)


def elements(lab: Lab1) -> str:
    """The Figure 5 model's element values both ways: what the hand column and hand_op use."""
    h, o = lab.hand_ss, lab.op_ss
    return ("Figure 5 elements, hand | hand_op:\n"
            f"  R1 {fmt(lab.hand['r1'], 'ohm')} | {fmt(lab.hand_op['r1'], 'ohm')};  "
            f"R2 = 1/(gds7 + gds9) {fmt(lab.hand['r2'], 'ohm')} | {fmt(lab.hand_op['r2'], 'ohm')}\n"
            f"  C1 {fmt(h.c1, 'F')} (Cgs9, eq. 1) | {fmt(o.c1, 'F')} (M9's gate, M2's and M4's drains);  "
            f"C2 {fmt(h.c2, 'F')} (CL) | {fmt(o.c2, 'F')} (CL, M7's and M9's drains)\n"
            f"  Cc {fmt(h.cc, 'F')} | {fmt(o.cc, 'F')};  Rz {fmt(h.rz, 'ohm')} | {fmt(o.rz, 'ohm')} "
            "(hand_op: as the lone kit devices simulate)")


def expressions(lab: Lab1) -> str:
    der = derive.derive()
    lines = ["Derived (sympy), evaluated with the long-channel parameters (hand):",
             f"  {'eq. 1   Cgs':<34} = {sp.sstr(der.cgs)}",
             f"  {TITLES['gm']:<34} = {sp.sstr(der.gm)}", f"  {TITLES['gds']:<34} = {sp.sstr(der.gds)}"]
    ss = lab.hand_ss
    for dev in lab.devices.values():
        n = dev.name[1:]
        gm = f"gm {fmt(getattr(ss, 'gm' + n), 'S')}, " if hasattr(ss, "gm" + n) else ""
        lines.append(f"      {dev.name.upper():<3} {dev.mos} Id {fmt(dev.id_a, 'A'):>9}  W/L {fmt(dev.w, 'm')}/"
                     f"{fmt(lab.design.l, 'm')}  kp {dev.lc.kp_a_per_v2 * 1e6:.4g} uA/V2  Vth {dev.lc.vth_v:.3f} V  "
                     f"lambda {dev.lc.lambda_per_v:.3g} /V  ->  {gm}gds {fmt(getattr(ss, 'gds' + n), 'S')}")
    for name in ("a1", "a1_sized", "r1", "a2", "a0", "wp1", "wp1_high_gain", "wp2", "wp2_high_gain", "wp3",
                 "wz", "rz_lhp", "rz_below_wp2", "wu", "acm1", "cmrr1"):
        expr = sp.sstr(getattr(der, name))
        lines.append(f"  {TITLES[name]:<34} = {expr}{_value(name, lab.hand.get(name), UNITS.get(name, ''))}")
    lines.append(f"  {'eq. 10  A(s) = vout/vin':<34} = {sp.sstr(der.transfer)}")
    return "\n".join(lines)


def _cell(value: float, unit: str, magnitude: bool = False) -> str:
    """A table cell: a gain with |A| in dB beside it, a magnitude the bench measured as |..|."""
    text = fmt(value, unit)
    text = f"|{text}|" if magnitude and text != "-" else text
    return f"{text} {_db(value)}".strip() if unit == "V/V" else text


def _ratio(name: str, value: float, simulated: float) -> str:
    """value over sim, like with like: the magnitude of a gain the bench measured as one."""
    value = like_sim(name, value)
    return f"{value / simulated:.3f}" if simulated and math.isfinite(simulated) and math.isfinite(value) else "-"


def table(lab: Lab1) -> str:
    head = (f"{'quantity':<8} {'unit':<6} {'hand':>17} {'hand_op':>17} {'sim':>17} "
            f"{'hand/sim':>9} {'hand_op/sim':>11}  hand_op")
    lines = [head, "-" * len(head)]
    for name, unit in QUANTITIES.items():
        h, o, s = lab.hand[name], lab.hand_op[name], lab.sim[name]
        verdict = "agrees" if lab.agrees[name] else "OFF"
        lines.append(f"{name:<8} {unit:<6} {_cell(h, unit):>17} {_cell(o, unit):>17} "
                     f"{_cell(s, unit, name in SIM_MAGNITUDES):>17} {_ratio(name, h, s):>9} "
                     f"{_ratio(name, o, s):>11}  {verdict}")
    lines.append("a1, a2 signed as eq. 6 and eq. 13 give them (each stage inverts), |A| in dB beside each gain;\n"
                 "sim |..|: the bench measures a magnitude, and the ratios and the verdict compare magnitudes there")
    return "\n".join(lines)


def rz_criteria(lab: Lab1) -> str:
    rz = (f"Rz = {fmt(lab.design.rz, 'ohm')} (the lone rppd simulates {fmt(lab.realized['rz_ohm'], 'ohm')})"
          if lab.design.rz else "Rz = 0: no resistor, Cc straight from x to out")
    return (f"{rz}; "
            f"Cc = {fmt(lab.design.cc, 'F')} (the lone cap_cmim {fmt(lab.realized['cc_f'], 'F')})\n"
            f"  zero in the left half plane:  Rz > 1/gm9 = {fmt(lab.hand['rz_lhp'], 'ohm')} (hand), "
            f"{fmt(lab.hand_op['rz_lhp'], 'ohm')} (hand_op)\n"
            f"  and |wz| < wp2:                Rz > {fmt(lab.hand['rz_below_wp2'], 'ohm')} (hand), "
            f"{fmt(lab.hand_op['rz_below_wp2'], 'ohm')} (hand_op)")


def gm_over_id(lab: Lab1) -> str:
    parts = [f"{n.upper()} {v:.1f}" for n, v in lab.gm_over_id_sim.items()]
    return "simulated gm/Id (1/V): " + ", ".join(parts) + "  (weak inversion near 25-30, square law 2/Vov)"


def cmrr1_line(lab: Lab1) -> str:
    """CMRR1 in dB by both forms of the derivation: the symmetric one (hand and hand_op) and each
    device's own values (hand_op's in the table), beside the simulation."""
    db = {k: 20 * math.log10(v) for k, v in (("hand", lab.hand["cmrr1"]), ("sym", lab.hand_op["cmrr1_symmetric"]),
                                             ("own", lab.hand_op["cmrr1"]), ("sim", lab.sim["cmrr1"]))}
    return (f"first stage CMRR1 = A1/Acm1: {db['hand']:.1f} dB (hand), {db['sym']:.1f} dB (hand_op) by the "
            f"symmetric 2 gm1 gm3/(gds5 (gds1 + gds3)); {db['own']:.1f} dB (hand_op) by each device's own gm, "
            f"gds, gmb (a1_own/acm1_own, the table's); {db['sim']:.1f} dB (sim)")


def text(lab: Lab1) -> str:
    pz = lab.pz
    blocks = [design_line(lab), expressions(lab), elements(lab), "",
              "Hand (long-channel), hand_op (the same expressions with the simulator's gm, gds and "
              f"capacitances; cmrr1 with each device's own), sim ({CORNER}, {TEMP:g} C; gm and gds of each "
              "device alone at its bias, from differences of its DC drain current; cmrr1 at x, at the "
              "CMRR row's frequency); hand_op agrees with sim within 1.5 dB on a gain, 3 dB on cmrr1, "
              "25 % on a frequency, 1 % on gm and gds (the spec's hand_op_tolerance):",
              table(lab), "", rz_criteria(lab), gm_over_id(lab),
              f"sim poles and zero: a rational fit of order {pz.fit.order} to the open-loop sweep "
              f"({pz.fit.rel_rms:.2%} rms); {len(pz.doublets)} pole-zero doublet(s) cancelled",
              f"netlist: {lab.netlist}   run folder: {lab.run_folder}"]
    blocks.insert(-1, cmrr1_line(lab))
    blocks += [f"WARNING: {w}" for w in lab.warnings]
    return "\n".join(blocks)



def _num(value: float) -> float | None:
    return value if value is not None and math.isfinite(value) else None


def as_json(lab: Lab1) -> dict:
    # hand and hand_op carry the derivation's signs (a1, a2 negative: eq. 6 and 13, each stage
    # inverts; a0, cmrr1 positive; wz as in 1 - s/wz, negative in the left half plane); sim holds
    # what the bench measures, the magnitude of each quantity in sim_magnitudes
    quantities = {n: {"hand": _num(lab.hand[n]), "hand_op": _num(lab.hand_op[n]), "sim": _num(lab.sim[n]),
                      "unit": u} for n, u in QUANTITIES.items()}
    return {
        "design": designmod.table5(lab.design),
        "rz_criterion": {"lhp_ohm": lab.hand["rz_lhp"], "below_wp2_ohm": lab.hand["rz_below_wp2"]},
        "rz_criterion_hand_op": {"lhp_ohm": lab.hand_op["rz_lhp"], "below_wp2_ohm": lab.hand_op["rz_below_wp2"]},
        "quantities": quantities,
        "signs": "hand, hand_op: as derived (a1, a2 < 0: eq. 6, 13; a0, cmrr1 > 0; wz as in 1 - s/wz, < 0 in "
                 "the left half plane); sim: as measured, a magnitude for each of sim_magnitudes",
        "sim_magnitudes": list(SIM_MAGNITUDES),
        "agrees": {n: bool(ok) for n, ok in lab.agrees.items()},
        "realized": lab.realized,
        "gm_over_id_sim": lab.gm_over_id_sim,
        "warnings": lab.warnings,
    }


def verdict(lab: Lab1, plot: Path) -> str:
    """The command's last line: the design and its point, what hand_op was held to, the warnings."""
    d = lab.design
    off = [n for n, ok in lab.agrees.items() if not ok]
    held = (f"hand_op agrees with sim within the spec's hand_op_tolerance on all {len(lab.agrees)} quantities"
            if not off else f"hand_op is OFF sim past the spec's hand_op_tolerance on {', '.join(off)} "
            f"({len(off)} of {len(lab.agrees)} quantities)")
    n = len(lab.warnings)
    warned = f"{n} warning{'s' if n > 1 else ''} (above)" if n else "no warning"
    return (f"hand: lab1 {d.name or d.source} analysed at Ibias {fmt(d.ibias, 'A')}, L {designmod.um_text(d.l)} um "
            f"({CORNER}, {TEMP:g} C): {held}; {warned}; Bode plot {plot}")
