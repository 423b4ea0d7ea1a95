"""Lab 1's derived expressions evaluated for one set of small-signal values, and the exact roots
of the derived transfer function they approximate."""
from __future__ import annotations

import math
from dataclasses import dataclass

import sympy as sp

from . import derive as d

# The dominant-pole approximation is taken to hold where wp2 > SPLIT_MIN * wp1 (issue 5) and,
# when Rz adds its pole, wp3 > SPLIT3_MIN * wp2: b1/b2 lands near wp2 / (1 + wp2/wp3), so the
# third pole must sit ten times higher for the 10 % below.
SPLIT_MIN = 4.0
SPLIT3_MIN = 10.0
# ... and then the approximations must land this close to the exact roots
APPROX_REL_TOL = 0.10


@dataclass(frozen=True)
class SmallSignal:
    """The Figure 5 model's element values (SI): the first stage by M1 and M3 (the manual's
    symmetric bias) and the tail M5, the output node by M7 and M9."""
    gm1: float
    gds1: float
    gm3: float
    gds3: float
    gds5: float
    gm7: float
    gds7: float
    gm9: float
    gds9: float
    c1: float
    c2: float
    cc: float
    rz: float


def substitutions(ss: SmallSignal) -> dict[sp.Symbol, float]:
    values = {d.gm1: ss.gm1, d.gds1: ss.gds1, d.gm3: ss.gm3, d.gds3: ss.gds3, d.gds5: ss.gds5, d.gm9: ss.gm9,
              d.C1: ss.c1, d.C2: ss.c2, d.Cc: ss.cc, d.Rz: ss.rz}
    der = d.derive()
    values[d.R1] = float(der.r1.subs(values))
    values[d.R2] = 1.0 / (ss.gds7 + ss.gds9)   # the output node: M9 and M7 in parallel (Figure 5)
    return values


def evaluate(ss: SmallSignal) -> dict[str, float]:
    """Every lab-1 quantity (SI), signed as the derivation gives it: A1 and A2 negative (eq. 6 and
    13: each stage inverts), A0 positive, Acm1 negative, wz as in 1 - s/wz (negative: left half plane)."""
    der = d.derive()
    v = substitutions(ss)
    out = {f"gm_m{n}": getattr(ss, f"gm{n}") for n in (1, 3, 7, 9)}
    out |= {f"gds_m{n}": getattr(ss, f"gds{n}") for n in (1, 3, 7, 9)}
    out["a1"] = float(der.a1.subs(v))
    out["a2"] = float(der.a2.subs(v))
    out["a0"] = float(der.a0.subs(v))
    for name in ("wp1", "wp2", "wp1_high_gain", "wp2_high_gain", "wu", "rz_lhp", "rz_below_wp2"):
        out[name] = float(getattr(der, name).subs(v))
    out["wz"] = float(der.wz.subs(v)) if ss.rz * ss.gm9 != 1 else math.inf
    out["wp3"] = float(der.wp3.subs(v)) if ss.rz > 0 else math.inf
    out["r1"], out["r2"] = v[d.R1], v[d.R2]
    out["acm1"] = float(der.acm1.subs(v))
    out["cmrr1"] = float(der.cmrr1.subs(v))
    return out


def exact_roots(ss: SmallSignal) -> tuple[list[complex], list[complex]]:
    """Roots of the derived denominator (poles) and numerator (zeros), in rad/s, by magnitude."""
    der = d.derive()
    v = substitutions(ss)
    poles = [complex(r) for r in sp.Poly(der.den.subs(v), d.s).nroots()]
    num = sp.Poly(der.num.subs(v), d.s)
    zeros = [complex(r) for r in num.nroots()] if num.degree() > 0 else []
    return sorted(poles, key=abs), sorted(zeros, key=abs)


@dataclass(frozen=True)
class ApproxCheck:
    name: str
    approx: float
    exact: float
    holds: bool      # inside APPROX_REL_TOL of the exact root

    @property
    def error(self) -> float:
        return self.approx / self.exact - 1


def approximation_checks(ss: SmallSignal) -> tuple[bool, list[ApproxCheck]]:
    """wp1, wp2 and wz against the exact roots of the derived transfer function.
    Returns whether the poles are split enough for the approximation to apply, and the checks."""
    q = evaluate(ss)
    poles, zeros = exact_roots(ss)
    checks = [ApproxCheck("wp1", q["wp1"], abs(poles[0]), False),
              ApproxCheck("wp2", q["wp2"], abs(poles[1]), False)]
    if zeros:
        checks.append(ApproxCheck("wz", q["wz"], zeros[0].real, False))
    checks = [ApproxCheck(c.name, c.approx, c.exact, abs(c.error) <= APPROX_REL_TOL) for c in checks]
    return q["wp2"] > SPLIT_MIN * q["wp1"] and q["wp3"] > SPLIT3_MIN * q["wp2"], checks
