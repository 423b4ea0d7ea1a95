"""Figures only from a working circuit. Beside its figures a bench prints what it saw of the
circuit (`STATE name value...` lines): where its unity-gain follower's output sat against its input,
each Monte Carlo sample's offset. One small rule per bench holds them against the spec's follower
window and names the figures a run must not give, each with the reason a student reads."""
from __future__ import annotations

from typing import Callable

from .spec import Spec

# what a rule is given: the spec, the run's conditions (the spec's, with the point's overrides),
# the states the bench printed; it returns the reason its figures mean nothing, or ""
Rule = Callable[[Spec, dict[str, float], dict[str, tuple[float, ...]]], str]


def _missing(states: dict, names: tuple[str, ...]) -> str:
    gone = [n for n in names if n not in states]
    return f"the bench printed no state {', '.join(gone)}: the circuit's state is unknown" if gone else ""


def follows(spec: Spec, cond: dict[str, float], states: dict) -> str:
    """The follower holds out at in_pos within the window."""
    if gone := _missing(states, ("follow_out_v", "follow_in_v")):
        return gone
    out, inp = states["follow_out_v"][0], states["follow_in_v"][0]
    if abs(out - inp) <= spec.grading.follower_window_v:
        return ""
    return f"the follower does not follow: out at {round(out, 3):g} V, in_pos at {round(inp, 3):g} V"


def wakes(spec: Spec, cond: dict[str, float], states: dict) -> str:
    """enable: a follower that follows, and whose out left the settling band after the en edge."""
    if why := follows(spec, cond, states) or _missing(states, ("enable_left_band",)):
        return why
    return "" if states["enable_left_band"][0] > 0 else "no wake-up: the output never left the band"


def samples_linear(spec: Spec, cond: dict[str, float], states: dict) -> str:
    """offset_mc: every sample's follower output inside the window around vcm; a sample within the
    window of vdd or vss is at the rail."""
    if gone := _missing(states, ("offset_v",)):
        return gone
    w, vcm, vdd = spec.grading.follower_window_v, cond["vcm"], cond["vdd"]
    offsets = states["offset_v"]
    outside = sum(abs(v) > w for v in offsets)
    rail = sum(not w <= vcm + v <= vdd - w for v in offsets)
    if not outside:
        return ""
    if rail == outside:
        return f"output at the rail in {rail} of {len(offsets)} samples"
    return (f"output further than {w * 1e3:g} mV from vcm in {outside} of {len(offsets)} samples"
            + (f" ({rail} at the rail)" if rail else ""))


# bench -> (its rule, the figures a failing run does not give; None: every figure of the run)
RULES: dict[str, tuple[Rule, tuple[str, ...] | None]] = {
    "offset_mc": (samples_linear, None),
    "enable": (wakes, None),
    "slew": (follows, None),
    "thd": (follows, None),
    "cmrr": (follows, None),
    # the supply current is what the cell draws wherever it sits; gain, UGB and PM are read around
    # the operating point, which is not the amplifier's when the DC loop does not hold
    "ol": (follows, ("gain_db", "ugb_hz", "pm_deg")),
    # ol over mismatch prints samples, no figure: the names are given so that a sample at a rail
    # makes the run give none (its statistics would mix a latched die in)
    "ol_mc": (samples_linear, ("offset_v", "supply_current_a", "gain_db", "ugb_hz", "pm_deg")),
    # a latched follower's operating point is not the amplifier's: no gm, Id to estimate with
    "pelgrom_op": (follows, None),
    # a latched follower's "step" is no step response (a latched cell read a large negative overshoot)
    "step": (follows, None),
    # the information benches read noise, rejection, ranges, resistance and bandwidth around the
    # operating point their loop holds: none of it is the amplifier's where the loop does not hold
    "noise": (follows, None),
    "psrr": (follows, None),
    "range": (follows, None),
    "rout": (follows, None),
    "bw": (follows, None),
}


def dropped(spec: Spec, bench: str, cond: dict[str, float], figures: dict[str, float],
            states: dict[str, tuple[float, ...]]) -> dict[str, str]:
    """The figures a run must not give (those it printed and its spec rows), each with the reason;
    empty for a working circuit or a bench without a rule."""
    if bench not in RULES:
        return {}
    rule, names = RULES[bench]
    why = rule(spec, cond, states)
    if not why:
        return {}
    names = names or (*figures, *(r.name for r in spec.rows_of(bench)))
    return dict.fromkeys(names, why)
