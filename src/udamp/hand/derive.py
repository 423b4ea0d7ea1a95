"""Lab 1 (TSEK37 Part I, exercises 1-7) derived in sympy: every result below comes out of a
derivative, a set of nodal equations or a limit taken here, not out of a typed-in formula.

Approximations are taken the way the manual's section 10.5 hint takes them, and made explicit:
- "lambda*Vds << 1": the factor (1 + lambda*Vds) is set to 1 after differentiation;
- "gm3 >> gds1 + gds3" (exercise 2): a limit gm3 -> oo; "gm >> gds" (the common-mode gain): every
  gds scaled by eps -> 0 and the leading term kept;
- "high-impedance nodes": R1 -> R1/eps, R2 -> R2/eps and the leading term as eps -> 0, which keeps
  the terms with the most gain in them (the Miller term of the first pole, for instance).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

# One symbol per model quantity; positive so sympy picks the physical root of a square.
Id, kp, W, L, Vgs, Vth, lam, Vds = sp.symbols("I_D k_p W L V_GS V_th lambda V_DS", positive=True)
gm1, gm2, gm3, gm4, gm9 = sp.symbols("g_m1 g_m2 g_m3 g_m4 g_m9", positive=True)
gds1, gds2, gds3, gds4, gds5, gds7, gds9 = sp.symbols("g_ds1 g_ds2 g_ds3 g_ds4 g_ds5 g_ds7 g_ds9", positive=True)
gmb1, gmb2 = sp.symbols("g_mb1 g_mb2", positive=True)
R1, R2, C1, C2, Cc, Rz = sp.symbols("R_1 R_2 C_1 C_2 C_c R_z", positive=True)
A0, wp1, wp2, w = sp.symbols("A_0 omega_p1 omega_p2 omega", positive=True)
Cox = sp.Symbol("C_ox", positive=True)
s, vin = sp.symbols("s v_in")
_eps = sp.symbols("epsilon", positive=True)


def _lambda_vds_small(expr: sp.Expr) -> sp.Expr:
    """lambda*Vds << 1: the channel-length factor of a current is taken as 1."""
    return sp.simplify(expr.subs(Vds, 0))


def _leading(expr: sp.Expr, scale: dict) -> sp.Expr:
    """The leading term of expr once each symbol is scaled by a power of eps and eps -> 0
    (eps set back to 1 after: the scaled symbols stand for themselves again)."""
    scaled = expr.subs(scale, simultaneous=True)
    for order in range(-4, 5):
        lim = sp.limit(scaled * _eps ** order, _eps, 0)
        if lim.is_finite and lim != 0:
            return sp.simplify(lim)
    raise ValueError(f"no leading term of {expr}")


def _high_gain(expr: sp.Expr) -> sp.Expr:
    """Large R1 and R2 (the high-impedance nodes): the terms with the most gain in them."""
    return _leading(expr, {R1: R1 / _eps, R2: R2 / _eps})


def _gm_over_gds(expr: sp.Expr) -> sp.Expr:
    """Every gm far above every gds."""
    return _leading(expr, {g: g * _eps for g in (gds1, gds3, gds5)})


@dataclass(frozen=True)
class Derivation:
    """Every expression of lab 1, in the manual's numbering."""
    id_sat: sp.Expr        # long-channel drain current in saturation
    cgs: sp.Expr           # eq. 1
    gm: sp.Expr            # eq. 4, as a function of Id, W, L
    gds: sp.Expr           # eq. 5
    a1: sp.Expr            # eq. 6: first-stage gain from its small-signal model (signed)
    a1_sized: sp.Expr      # eq. 7: the same as a function of Id, W, L
    r1: sp.Expr            # eq. 9: Thevenin resistance of the first stage
    transfer: sp.Expr      # eq. 10 (with Rz): vout/vin from the nodal equations of Figure 5
    den: sp.Expr           # its denominator, normalised to 1 at s = 0 (polynomial in s)
    num: sp.Expr           # its numerator, normalised to 1 at s = 0
    a2: sp.Expr            # eq. 13 (signed)
    a0: sp.Expr            # eq. 16
    wp1: sp.Expr           # eq. 14: the dominant-pole split of the derived denominator, 1/b1
    wp2: sp.Expr           # eq. 15: b1/b2
    wp3: sp.Expr           # the pole Rz adds, b2/b3 (the manual's eq. 11 has Rz = 0, no third pole)
    wp1_high_gain: sp.Expr  # eq. 14 approximated as far as section 10.5 goes
    wp2_high_gain: sp.Expr  # eq. 15 likewise
    wz: sp.Expr            # eq. 17: the zero as in (1 - s/wz); wz < 0 is the left half plane
    rz_lhp: sp.Expr        # eq. 18: Rz above this puts the zero in the left half plane
    rz_below_wp2: sp.Expr  # eq. 18: Rz above this puts |wz| below wp2 as well
    wu: sp.Expr            # eq. 21
    acm1: sp.Expr          # the first stage's common-mode gain v(x)/vcm, tail conductance gds5
    cmrr1: sp.Expr         # |A1/Acm1| of the first stage, gm >> gds
    a1_own: sp.Expr        # v(x)/vid with every device's own gm, gds and the pair's gmb (no symmetry)
    acm1_own: sp.Expr      # v(x)/vcm likewise: the drain asymmetry (gds1 != gds2) and the tail together

    def named(self) -> dict[str, sp.Expr]:
        return {k: getattr(self, k) for k in self.__dataclass_fields__}


def _transistor() -> tuple[sp.Expr, sp.Expr, sp.Expr, sp.Expr]:
    """Exercise 1: gm = dId/dVgs and gds = dId/dVds with Vgs eliminated through Id."""
    id_sat = kp / 2 * W / L * (Vgs - Vth) ** 2 * (1 + lam * Vds)
    vgs_of_id = [r for r in sp.solve(sp.Eq(Id, id_sat), Vgs) if r.subs({Id: 1, kp: 1, W: 1, L: 1, Vth: 0}).is_positive]
    gm = _lambda_vds_small(sp.diff(id_sat, Vgs).subs(Vgs, vgs_of_id[0]))
    gds = _lambda_vds_small(sp.diff(id_sat, Vds).subs(Vgs, vgs_of_id[0]))
    cgs = sp.Rational(2, 3) * W * L * Cox
    return id_sat, cgs, gm, gds


def _input_stage() -> tuple[sp.Expr, sp.Expr, sp.Expr]:
    """Exercise 2-3: nodal equations of the pair with its mirror load; the tail M5 has its output
    conductance gds5 (the manual's ideal tail is gds5 = 0), the pair its body effect (the manual's
    has none: gmb = 0 for every textbook result). Returns vx/vid (signed) and the resistance seen
    into x with an ideal tail, and vx/vcm, all before the symmetry step."""
    vn1, vx, vt, vid, vcm, itest = sp.symbols("v_n1 v_x v_t v_id v_cm i_test")
    i1 = gm1 * (vcm - vid / 2 - vt) - gmb1 * vt + gds1 * (vn1 - vt)   # M1 drain to source, gate at in_neg
    i2 = gm2 * (vcm + vid / 2 - vt) - gmb2 * vt + gds2 * (vx - vt)    # M2 drain to source, gate at in_pos
    i3 = -(gm3 + gds3) * vn1                              # M3 (diode) from vdd into n1
    i4 = -gm4 * vn1 - gds4 * vx                           # M4 from vdd into x
    eqs = [sp.Eq(i3, i1), sp.Eq(i4 + itest, i2), sp.Eq(i1 + i2, gds5 * vt)]
    sol = sp.solve(eqs, [vn1, vx, vt], dict=True)[0]
    ideal = {gds5: 0, vcm: 0}
    gain = sp.simplify(sol[vx].subs({**ideal, itest: 0}) / vid)
    rout = sp.simplify(sol[vx].subs({**ideal, vid: 0}) / itest)
    common = sp.simplify(sol[vx].subs({vid: 0, itest: 0}) / vcm)
    return gain, rout, common


def _symmetric(expr: sp.Expr) -> sp.Expr:
    """The manual's symmetric bias point, then gm3 >> gds1 + gds3."""
    sym = expr.subs({gm2: gm1, gm4: gm3, gds2: gds1, gds4: gds3}, simultaneous=True)
    return sp.simplify(sp.limit(sym, gm3, sp.oo))


def _two_stage() -> tuple[sp.Expr, sp.Expr, sp.Expr, sp.Expr]:
    """Exercise 4 and 6: Figure 5 (first stage as its Norton equivalent gm1*vin into R1 || C1,
    second stage gm9 into R2 || C2, Cc in series with Rz from x to out). Returns vout/vin, its
    normalised numerator and denominator, and the second stage's own gain vout/vx."""
    vx, vo = sp.symbols("v_x v_o")
    yc = s * Cc / (1 + s * Rz * Cc)
    kcl_x = vx * (1 / R1 + s * C1) + (vx - vo) * yc + gm1 * vin
    kcl_o = vo * (1 / R2 + s * C2) + (vo - vx) * yc + gm9 * vx
    sol = sp.solve([kcl_x, kcl_o], [vx, vo], dict=True)[0]
    h = sp.factor(sp.cancel(sol[vo] / vin))
    num, den = sp.fraction(h)
    num, den = sp.expand(num), sp.expand(den)
    stage2 = sp.cancel(sol[vo] / sol[vx])
    return h, sp.expand(num / num.subs(s, 0)), sp.expand(den / den.subs(s, 0)), stage2


@lru_cache(maxsize=1)
def derive() -> Derivation:
    id_sat, cgs, gm, gds = _transistor()
    a1_own, r1_full, acm_own = _input_stage()
    a1_full, r1_full, acm_full = (e.subs({gmb1: 0, gmb2: 0}) for e in (a1_own, r1_full, acm_own))
    a1 = _symmetric(a1_full)
    r1 = _symmetric(r1_full)
    sym = {gm2: gm1, gm4: gm3, gds2: gds1, gds4: gds3}
    acm1 = _gm_over_gds(sp.simplify(acm_full.subs(sym, simultaneous=True)))
    cmrr1 = _gm_over_gds(sp.simplify(a1_full.subs(sym, simultaneous=True) / acm_full.subs(sym, simultaneous=True)))
    i_half = sp.Symbol("I_D1", positive=True)
    a1_sized = sp.simplify(a1.subs({gm1: gm.subs(Id, i_half), gds1: gds.subs(Id, i_half),
                                    gds3: gds.subs({Id: i_half, lam: sp.Symbol("lambda_p", positive=True)})}))
    h, num, den, stage2 = _two_stage()
    poly = sp.Poly(den, s)
    b1, b2, b3 = (poly.coeff_monomial(s ** k) for k in (1, 2, 3))
    # eq. 11-12: a two-pole denominator 1 + s(1/wp1 + 1/wp2) + s^2/(wp1 wp2) with wp1 << wp2;
    # the same split of the cubic Rz makes gives its third pole as b2/b3
    p1, p2, p3 = 1 / b1, sp.factor(b1 / b2), sp.factor(b2 / b3)
    p1_hg, p2_hg = _high_gain(p1), _high_gain(p2)
    dc = sp.simplify(h.subs(s, 0))
    zero = sp.solve(num, s)[0]
    rz_lhp = sp.solve(sp.Eq(1 / zero, 0), Rz)[0]
    # with the high-gain wp2, which holds no Rz (b1/b2 itself moves with Rz)
    rz_below = sp.solve(sp.Eq(-zero, p2_hg), Rz)[0]
    # eq. 20-21: the one-pole gain A0/(1 + jw/wp1) has magnitude 1 at w = wp1 sqrt(A0^2 - 1)
    wu_onepole = sp.solve(sp.Eq(A0 ** 2, 1 + (w / wp1) ** 2), w)[0]
    wu = _high_gain(wu_onepole.subs({A0: dc, wp1: p1_hg}))
    a2 = sp.simplify(stage2.subs(s, 0))
    return Derivation(id_sat, cgs, gm, gds, a1, a1_sized, r1, h, den, num, a2, sp.simplify(dc),
                      p1, p2, p3, p1_hg, p2_hg, sp.simplify(zero), sp.simplify(rz_lhp),
                      sp.simplify(rz_below), sp.simplify(wu), acm1, cmrr1, a1_own, acm_own)
