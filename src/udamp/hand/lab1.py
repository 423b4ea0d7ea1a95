"""`udamp hand lab1`: a design's lab-1 quantities three ways. hand: the derived expressions with
the long-channel parameters of the characterisation table; hand_op: the same expressions with the
simulator's own gm, gds and capacitances (TSEK37 section 7.7); sim: the simulation itself, and for
gm and gds each device alone at the bias the simulation gave it, its DC current differenced."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import char, design as designmod, lab1_netlist, sim
from ..design import NMOS, PMOS
from ..kit import KitError
from ..layout_checks import InputError, Instance, parse_subckt, spice_number
from ..report import eng
from ..spec import REPO, Spec
from . import derive, measured
from .cmrr1 import cmrr1_hand_op
from .evaluate import SPLIT3_MIN, SPLIT_MIN, ApproxCheck, SmallSignal, approximation_checks, evaluate

BENCH = "hand_lab1"
# each device whose gm and gds the table reports, alone at its bias: one run per NMOS-PMOS pair
# (the bench holds one of each), the first stage's and the output stage's
LONE_MOS = "lone_mos_bias"
LONE_PAIRS = (("m1", "m3"), ("m7", "m9"))
# the lone device must carry the circuit's current this closely, or it is not at the circuit's
# bias: the bias voltages pass as six digits, which moves Id by well under 1e-4 even at gm/Id 30
LONE_IDS_REL = 1e-3
CORNER, TEMP = "typ", 27.0
# name -> unit, in the order the table prints them
QUANTITIES = {
    "gm_m1": "S", "gds_m1": "S", "gm_m3": "S", "gds_m3": "S", "gm_m7": "S", "gds_m7": "S",
    "gm_m9": "S", "gds_m9": "S", "a1": "V/V", "a2": "V/V", "a0": "V/V", "cmrr1": "V/V",
    "wp1": "rad/s", "wp2": "rad/s", "wz": "rad/s", "wu": "rad/s",
}
# The hand_lab1 bench measures these as magnitudes (|v(x)/vid|, |v(out)/v(x)|, |v(out)/vid|,
# |A1/Acm1|): hand and hand_op, signed as derived (A1, A2 negative), are held against them by theirs
SIM_MAGNITUDES = ("a1", "a2", "a0", "cmrr1")
# out must sit this close to vcm in the opened loop, or the bias point is not the design's
OUT_DC_TOL_V = 0.1
# eq. 20 takes |A| near wu from the first pole alone: the zero and wp2 change it there by
# |1 + j wu/wz| / |1 + j wu/wp2|, and past this factor (either way) eq. 21 does not hold
ONE_POLE_MAX = 1.2


@dataclass(frozen=True)
class Device:
    """One core device of a design as the hand analysis sees it."""
    name: str
    mos: str
    w: float
    id_a: float
    lc: char.LongChannel


@dataclass
class Lab1:
    design: designmod.Design
    devices: dict[str, Device]
    hand_ss: SmallSignal
    op_ss: SmallSignal
    hand: dict[str, float]
    hand_op: dict[str, float]
    sim: dict[str, float]
    realized: dict[str, float]            # rz_ohm, cc_f of the lone devices
    lone: dict[str, float]                # gm_m1, gds_m1, ids_m1, ... of each MOS alone at its bias
    gm_over_id_sim: dict[str, float]
    split: bool
    checks: list[ApproxCheck]
    pz: measured.PoleZero
    netlist: Path
    run_folder: Path
    agrees: dict[str, bool] = field(default_factory=dict)   # hand_op inside its tolerance of sim
    warnings: list[str] = field(default_factory=list)


# each device's width as Table 5 names it: what a density outside the table is moved by
WIDTH_NAMES = {"m1": "Win", "m3": "Wmirror", "m5": "Xin*Wbias", "m7": "Xout*Wbias", "m9": "Wout"}


def check_length(d: designmod.Design, table: char.Table) -> None:
    """The design's L on the long-channel table's L span, ends included, before anything runs:
    past it no device of the design has parameters (the table is not extrapolated)."""
    span = table.l_span()
    if not char.inside(span, d.l):
        raise char.CharError(f"{d.named('l', f'{d.l * 1e6:.7g} um')} is outside the long-channel "
                             f"table's L range {designmod.um_text(span[0])} um .. {designmod.um_text(span[-1])} um "
                             f"({_shown_path(table.path)})")


def _shown_path(path: Path) -> str:
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def devices(d: designmod.Design, table: char.Table) -> dict[str, Device]:
    """The manual's bias currents (eq. 22-23) and each device's parameters at its own density."""
    check_length(d, table)
    i1 = d.xin * d.ibias / 2
    i9 = d.xout * d.ibias
    rows = {"m1": ("nmos", d.win, i1), "m3": ("pmos", d.wmirror, i1), "m5": ("nmos", d.xin * d.wbias, 2 * i1),
            "m7": ("nmos", d.xout * d.wbias, i9), "m9": ("pmos", d.wout, i9)}
    out = {}
    for n, (mos, w, i) in rows.items():
        _check_density(n, mos, w, i, d, table)
        out[n] = Device(n, mos, w, i, table.params(mos, d.l, i * d.l / w))
    return out


def _check_density(n: str, mos: str, w: float, i: float, d: designmod.Design, table: char.Table) -> None:
    """A device's density Id*L/W inside the table's (L being inside it already): else which way
    its W or Ibias moves it in."""
    grid, density = table.densities[mos], i * d.l / w
    if char.inside(grid, density):
        return
    high = density > grid[-1]
    way = (f"a wider {WIDTH_NAMES[n]} or a smaller Ibias" if high
           else f"a narrower {WIDTH_NAMES[n]} or a larger Ibias")
    raise char.CharError(
        f"{n.upper()} ({mos}, Id {eng(i, 'A')}, W {designmod.um_text(w)} um, L {designmod.um_text(d.l)} um): "
        f"its density Id*L/W {density:.3g} A per square is {'above' if high else 'below'} the long-channel "
        f"table's {grid[0]:g} .. {grid[-1]:g} ({_shown_path(table.path)}); {way} brings it in")


def hand_small_signal(d: designmod.Design, devs: dict[str, Device]) -> SmallSignal:
    """Long-channel gm and gds (eq. 4-5) and, as the manual's Figure 5 has them, C1 = Cgs of M9
    (eq. 1) and C2 = CL."""
    der = derive.derive()
    g = {}
    for n, dev in devs.items():
        at = {derive.Id: dev.id_a, derive.kp: dev.lc.kp_a_per_v2, derive.W: dev.w, derive.L: d.l,
              derive.lam: dev.lc.lambda_per_v}
        g[f"gm{n[1:]}"] = float(der.gm.subs(at))
        g[f"gds{n[1:]}"] = float(der.gds.subs(at))
    del g["gm5"]   # the tail enters only by its output conductance
    c1 = float(der.cgs.subs({derive.W: d.wout, derive.L: d.l, derive.Cox: devs["m9"].lc.cox_f_per_m2}))
    return SmallSignal(**g, c1=c1, c2=d.cl, cc=d.cc, rz=d.rz)


def simulate(spec: Spec, d: designmod.Design, run_root: Path, workers: int) -> tuple[sim.Result, dict[str, float], Path]:
    """The design's netlist through the hand_lab1 bench, and its lone Rz and Cc, side by side."""
    netlist = lab1_netlist.write_netlist(d, run_root / "udamp_ota_lab1.spice")
    point = sim.plan(spec, BENCH, [CORNER], [TEMP], netlist, {"ibias": d.ibias, "cl": d.cl})
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(sim.run_points, spec, point, run_root, 1)
        lone = pool.submit(designmod.lone_figures, d, max(1, workers - 1), run_root / "lone")
        (result,) = bench.result()
        try:
            figures = lone.result()
        except KitError:
            raise
        except RuntimeError as e:   # a lone-device run that printed no figure
            raise measured.MeasureError(str(e)) from e
    if result.error:
        raise measured.MeasureError(f"the {BENCH} bench failed on {netlist}: {result.error}")
    realized = {"rz_ohm": figures.get("rz_ohm", 0.0) if d.rz > 0 else 0.0, "cc_f": figures["cc_f"]}
    return result, realized, netlist


def _lone_overrides(kind: str, inst: Instance, at: dict[str, float]) -> dict[str, float]:
    """One slot of the lone_mos_bias bench (kind "nmos" or "pmos"): the instance's W, L, ng as
    the netlist writes them and its terminal voltages at the operating point."""
    try:
        sizes = {k: spice_number(inst.params.get(k, "1" if k == "ng" else "")) for k in ("w", "l", "ng")}
    except InputError as e:
        raise measured.MeasureError(f"{inst.name}: no plain w, l, ng ({e}); the lone device cannot copy it") from e
    return {f"{kind}_{k}": v for k, v in (sizes | at).items()}


def lone_mos(spec: Spec, figs: dict[str, float], netlist: Path, run_root: Path, workers: int) -> dict[str, float]:
    """gm_m<n>, gds_m<n>, ids_m<n> of M1, M3, M7 and M9, each alone (lone_mos_bias) with its W, L
    and ng in the netlist, at the terminal voltages the hand_lab1 operating point gave it."""
    # the design's own netlist, read as written: with Rz = 0 it holds no XRz, which the signed-off
    # cell's reader (lab1_netlist.read_cell) requires
    try:
        cell = {i.name.upper(): i for i in parse_subckt(netlist, spec.cell).instances}
    except InputError as e:
        raise measured.MeasureError(f"{netlist}: {e}") from e
    slots = (("nmos", NMOS), ("pmos", PMOS))
    points = []
    for pair in LONE_PAIRS:
        overrides = {}
        for dev, (kind, model) in zip(pair, slots):
            inst = cell[f"X{dev.upper()}"]
            if inst.model != model:
                raise measured.MeasureError(f"{netlist}: {inst.name} is a {inst.model}, not the {model} "
                                            f"the {LONE_MOS} bench holds for it")
            overrides |= _lone_overrides(kind, inst, measured.bias(figs, dev))
        points += sim.plan(spec, LONE_MOS, [CORNER], [TEMP], netlist, overrides)
    out = {}
    for pair, r in zip(LONE_PAIRS, sim.run_points(spec, points, run_root, workers)):
        names = {f"{q}_{dev}": f"{kind}_{q}_{unit}" for dev, (kind, _) in zip(pair, slots)
                 for q, unit in (("gm", "s"), ("gds", "s"), ("ids", "a"))}
        missing = [f for f in names.values() if f not in r.figures]
        if r.error or missing:
            devs = " and ".join(dev.upper() for dev in pair)
            raise measured.MeasureError(f"the {LONE_MOS} bench gave no {', '.join(missing) or 'figure'} for "
                                        f"{devs}: {r.error or f'see {r.folder}'}")
        out |= {name: r.figures[f] for name, f in names.items()}
    return out


def run(spec: Spec, d: designmod.Design, run_root: Path, workers: int = 2,
        table: char.Table | None = None) -> Lab1:
    devs = devices(d, table or char.load())
    hand_ss = hand_small_signal(d, devs)
    result, realized, netlist = simulate(spec, d, run_root, workers)
    figs = result.figures
    lone = lone_mos(spec, figs, netlist, run_root / "lone", workers)
    op_ss = measured.hand_op_small_signal(figs, d.cl, realized["cc_f"], realized["rz_ohm"])
    w, h = measured.read_sweep(result.folder)
    pz = measured.pole_zero(w, h, measured.need(figs, "wu_rad_per_s"))
    split, checks = approximation_checks(op_ss)
    lab = Lab1(d, devs, hand_ss, op_ss, evaluate(hand_ss), hand_op_quantities(op_ss, figs),
               measured.sim_quantities(figs, pz, lone), realized, lone, measured.gm_over_id(figs), split, checks,
               pz, netlist, result.folder)
    lab.agrees = {n: hand_op_agrees(spec, n, like_sim(n, lab.hand_op[n]), lab.sim[n]) for n in QUANTITIES}
    lab.warnings = _warnings(spec, lab, figs)
    return lab


def hand_op_quantities(op_ss: SmallSignal, figs: dict[str, float]) -> dict[str, float]:
    """The expressions with the simulator's values; CMRR1 by the derivation's own-values form
    (udamp.hand.cmrr1), the symmetric form kept beside it as cmrr1_symmetric."""
    q = evaluate(op_ss)
    return q | {"cmrr1_symmetric": q["cmrr1"], "cmrr1": cmrr1_hand_op(figs)}


def like_sim(name: str, value: float) -> float:
    """A hand or hand_op value as the sim column holds that quantity: its magnitude where the
    bench measures a magnitude, else itself (so a zero's half plane is compared too)."""
    return abs(value) if name in SIM_MAGNITUDES else value


def hand_op_agrees(spec: Spec, name: str, hand_op: float, simulated: float) -> bool:
    """hand_op against the simulation, inside the spec's lab-1 tolerance for that quantity: gains
    and CMRR1 in dB, the rest relative; a sign that differs (a zero in the other half plane) never agrees."""
    if not (math.isfinite(hand_op) and math.isfinite(simulated)) or hand_op * simulated <= 0:
        return False
    if name in spec.hand_op_db:
        return abs(20 * math.log10(hand_op / simulated)) <= spec.hand_op_db[name]
    return abs(hand_op / simulated - 1) <= spec.hand_op_rel[name]


def off_bias(lone: dict[str, float], figs: dict[str, float]) -> list[str]:
    """A warning for each device whose lone copy does not carry the circuit's current."""
    out = []
    for dev in (dev for pair in LONE_PAIRS for dev in pair):
        alone, within = lone[f"ids_{dev}"], abs(measured.need(figs, f"op_{dev}_ids"))
        if not abs(alone / within - 1) <= LONE_IDS_REL:
            out.append(f"{dev.upper()} alone at its terminal voltages carries {alone:.4g} A, in the circuit "
                       f"{within:.4g} A: the sim column's gm and gds of it are not at the circuit's bias")
    return out


def _warnings(spec: Spec, lab: Lab1, figs: dict[str, float]) -> list[str]:
    out = []
    vcm, out_dc = spec.conditions["vcm"], figs.get("out_dc_v", math.nan)
    if not abs(out_dc - vcm) <= OUT_DC_TOL_V:
        out.append(f"out sits at {out_dc:.3f} V in the open loop, not near vcm = {vcm} V: "
                   "the simulated small-signal values are not at the design's bias point")
    q = lab.hand_op
    if not lab.split:
        out.append(f"the poles are not split (wp1 {q['wp1']:.3g}, wp2 {q['wp2']:.3g}, wp3 {q['wp3']:.3g} rad/s; "
                   f"needed wp2 > {SPLIT_MIN:g} wp1 and wp3 > {SPLIT3_MIN:g} wp2): "
                   "the dominant-pole approximation (eq. 12) does not hold")
    beside = abs(1 + 1j * q["wu"] / q["wz"]) / abs(1 + 1j * q["wu"] / q["wp2"])
    if not 1 / ONE_POLE_MAX <= beside <= ONE_POLE_MAX:
        out.append(f"the zero ({q['wz']:.3g} rad/s) and wp2 ({q['wp2']:.3g} rad/s) change |A| at wu = {q['wu']:.3g} "
                   f"rad/s by {beside:.2f} x: eq. 20's one-pole view (and so eq. 21) does not hold")
    out += off_bias(lab.lone, figs)
    if lab.design.rz < q["rz_lhp"]:
        out.append(f"Rz = {lab.design.rz:.4g} ohm is below 1/gm9 = {q['rz_lhp']:.4g} ohm (eq. 18): "
                   "the zero is in the right half plane")
    for c in lab.checks:
        if not c.holds:
            out.append(f"{c.name}: the approximation {c.approx:.4g} rad/s is {c.error:+.0%} off the exact root "
                       f"{c.exact:.4g} rad/s of the derived transfer function (hand_op values)")
    if lab.pz.fit.rel_rms > 1e-2:
        out.append(f"the rational fit of the open-loop sweep misses it by {lab.pz.fit.rel_rms:.1%} rms "
                   f"(order {lab.pz.fit.order}): the simulated poles and zero are uncertain")
    return out
