"""The op-amp's geometric sign-off: the facts signoff/cell_geometry.py measured from its GDS (never
from the generator's description) judged against the cell netlist and the spec.

The input pair: the NMOS channels gated by in_neg (A, M1) and in_pos (B, M2). Its ring: the
innermost closed ptap ring enclosing all of them; its row: the channels that ring encloses, left to
right, lettered A, B, D (gate on vss: a dummy), ? (any other net), - (a floating gate). Without
such a ring, or when the ring holds gates of other nets too (the op-amp's outer ring, once the
pair's own is open), the row is the channels in the pair's band (see band_row), so a ring fault
fails the ring check and leaves the row's checks to the row.
  order:    the row is D + pair_row("ABBA", ng of M1) + D;
  dummies:  a D at each end of the row;
  ring:     the pair's ring is closed in Activ and in Metal1 and holds nothing but the row of A,
            B and D (the op-amp's outer ring, around everything, is not the pair's);
  centroid: the x centroids of A and B within the spec's tiles.centroid_tol_um (one grid step).
The mirror: the PMOS channels gated by the net of a diode-connected PMOS channel (its gate on one
of its own diffusions): A the diode (M3), B the others (M4).
  mirror:   equal counts of A and B, and their x centroids within the same tolerance.
Positions compare exactly (fractions of the facts' decimal figures), as for the tiles. A GDS with
no input pair fails every check, saying so. Standard library only.
"""
from __future__ import annotations

from pathlib import Path

from . import layout_checks, layout_flow, spec as specmod
from .facts import read as read_facts_json
from .layout_flow import Step
from .tile.geometry import Check, FactsError, _centroid, _exact, _um
from .tile.place import TileError, pair_row

PAIR_LETTER = {"in_neg": "A", "in_pos": "B", "vss": "D"}
ROW_LETTERS = "ABD-"     # a ring holding any other gate is not the pair's own
PAIR_DEVICE = "XM1"      # the cell's device whose ng sets the pair's row
CHECKS = ("order", "dummies", "ring", "centroid", "mirror")
FACTS_FILE = f"{layout_flow.CELL}_geometry.json"   # beside the GDS: make geometry (signoff/layout.mk)
MAX_LISTED = 3           # gates named in a detail; a row inside the op-amp's outer ring holds ~100


def read_facts(path: str | Path) -> dict:
    return read_facts_json(path, ("channels", "rings"), "signoff/cell_geometry.py", FactsError, "make geometry")


def pair_fingers(cell_spice: str | Path) -> int:
    """ng of M1 in the cell netlist; layout_checks.InputError when it has none."""
    subckt = layout_checks.parse_subckt(cell_spice)
    inst = next((i for i in subckt.instances if i.name.upper() == PAIR_DEVICE), None)
    if inst is None or "ng" not in inst.params:
        raise layout_checks.InputError(f"{cell_spice}: no {PAIR_DEVICE} with ng= in {subckt.name}")
    return int(layout_checks.spice_number(inst.params["ng"]))


def letter(ch: dict) -> str:
    net = ch["gate_net"]
    if net is None:
        return "-"
    found = PAIR_LETTER.get(net.lower())
    return found if found and ch["type"] == "nmos" else "?"


def _gate(ch: dict) -> str:
    return f"{ch['type'].upper()} gate at ({_um(ch['x_um'])}, {_um(ch['y_um'])}) um"


def _box(ring: dict) -> str:
    return ", ".join(map(_um, ring["bbox_um"]))


def pair_of(channels: list[dict]) -> list[int]:
    return [i for i, ch in enumerate(channels) if letter(ch) in "AB"]


def pair_ring(facts: dict, pair: list[int]) -> dict | None:
    """The innermost closed ptap ring around every gate of the pair (smallest hole)."""
    around = [r for r in facts["rings"] if r["type"] == "ptap" and set(pair) <= set(r["channels"])]
    if not around:
        return None
    return min(around, key=lambda r: (r["hole_bbox_um"][2] - r["hole_bbox_um"][0])
               * (r["hole_bbox_um"][3] - r["hole_bbox_um"][1]))


def band_row(channels: list[dict], pair: list[int]) -> list[int]:
    """The row when no ring marks it: the channels whose centre lies in the pair's band (its gates'
    y extent) within the pair's widest gate spacing of its first or last gate, so an end dummy
    counts with its neighbour."""
    ys = [(channels[i]["y_um"] - channels[i]["w_um"] / 2, channels[i]["y_um"] + channels[i]["w_um"] / 2)
          for i in pair]
    lo, hi = min(y for y, _ in ys), max(y for _, y in ys)
    xs = sorted(channels[i]["x_um"] for i in pair)
    reach = max((b - a for a, b in zip(xs, xs[1:])), default=0.0)
    return [i for i, ch in enumerate(channels)
            if lo <= ch["y_um"] <= hi and xs[0] - reach <= ch["x_um"] <= xs[-1] + reach]


def checks(facts: dict, ng: int, tol_um: float) -> list[Check]:
    channels = facts["channels"]
    pair = pair_of(channels)
    if not pair:
        why = "no input pair: no NMOS channel gated by in_neg or in_pos in the GDS"
        return [Check(name, False, why) for name in CHECKS]
    ring = pair_ring(facts, pair)
    strangers = [i for i in ring["channels"] if letter(channels[i]) not in ROW_LETTERS] if ring else []
    row = ring["channels"] if ring and not strangers else band_row(channels, pair)
    row = sorted(row, key=lambda i: channels[i]["x_um"])
    letters = "".join(letter(channels[i]) for i in row)
    return [order(channels, row, letters, ng), dummies(letters), ring_check(channels, ring, strangers),
            centroid(channels, pair, tol_um), mirror(channels, tol_um)]


def order(channels: list[dict], row: list[int], letters: str, ng: int) -> Check:
    try:
        expected = "D" + pair_row("ABBA", ng) + "D"
    except TileError as e:
        return Check("order", False, f"row left to right {letters}; no ABBA row for M1's ng={ng}: {e}")
    problems = [f"{_gate(channels[i])} floats" for i, g in zip(row, letters) if g == "-"]
    problems += [f"{_gate(channels[i])} is on net {channels[i]['gate_net']}, not in_neg, in_pos or vss"
                 for i, g in zip(row, letters) if g == "?"]
    detail = f"row left to right {letters}, expected {expected} (M1 ng={ng})"
    if len(problems) > MAX_LISTED:
        problems = problems[:MAX_LISTED] + [f"{len(problems) - MAX_LISTED} more gates off the pair's nets"]
    return Check("order", letters == expected, "; ".join([detail, *problems]))


def dummies(letters: str) -> Check:
    ends = (letters[0], letters[-1])
    return Check("dummies", ends == ("D", "D"),
                 f"left end {ends[0]}, right end {ends[1]} (a dummy D, gate on vss, at each end)")


def ring_check(channels: list[dict], ring: dict | None, strangers: list[int]) -> Check:
    if ring is None:
        return Check("ring", False, "no closed ptap ring (Activ with a hole) encloses the input pair")
    problems = [] if ring["metal1_closed"] else ["the Metal1 over it is open"]
    if strangers:
        first = channels[strangers[0]]
        problems.append(f"it also holds {len(strangers)} gate(s) off the pair's row, e.g. {_gate(first)} "
                        f"on net {first['gate_net']}: it is not the pair's own ring")
    where = f"the innermost closed ptap ring around the pair (box {_box(ring)} um)"
    if problems:
        return Check("ring", False, f"{where}: " + "; ".join(problems))
    return Check("ring", True, f"{where}: Activ and Metal1 closed, holding the row's "
                               f"{len(ring['channels'])} gates alone")


def _centroids(xs_a: list[float], xs_b: list[float], tol_um: float) -> tuple[bool, str]:
    a, b = _centroid(xs_a), _centroid(xs_b)
    diff = abs(a - b)
    return diff <= _exact(tol_um), (f"x centroid of A {_um(a)} um, of B {_um(b)} um, difference "
                                    f"{_um(diff)} um (limit {_um(tol_um)} um)")


def centroid(channels: list[dict], pair: list[int], tol_um: float) -> Check:
    xs = {g: [channels[i]["x_um"] for i in pair if letter(channels[i]) == g] for g in "AB"}
    if not xs["A"] or not xs["B"]:
        return Check("centroid", False, f"A has {len(xs['A'])} gates, B {len(xs['B'])}: no centroid")
    passed, detail = _centroids(xs["A"], xs["B"], tol_um)
    return Check("centroid", passed, detail)


def _is_diode(ch: dict) -> bool:
    return ch["type"] == "pmos" and ch["gate_net"] is not None and ch["gate_net"] in (ch["left_net"], ch["right_net"])


def _net_name(net: str) -> str:
    """A labelled net by its name; an unlabelled one's id is KLayout's cluster number, which
    differs from one read of the same GDS to the next, so it is not printed."""
    return "(unlabelled)" if net.startswith("$") else net


def mirror(channels: list[dict], tol_um: float) -> Check:
    nets = sorted({ch["gate_net"] for ch in channels if _is_diode(ch)})
    if not nets:
        return Check("mirror", False, "no diode-connected PMOS channel (gate on its own diffusion)")
    parts, passed = [], True
    for net in nets:
        gates = [ch for ch in channels if ch["type"] == "pmos" and ch["gate_net"] == net]
        xs_a = [ch["x_um"] for ch in gates if _is_diode(ch)]
        xs_b = [ch["x_um"] for ch in gates if not _is_diode(ch)]
        counts = f"gate net {_net_name(net)}: A (diode) {len(xs_a)} gates, B {len(xs_b)}"
        if not xs_b:
            passed = False
            parts.append(f"{counts}: no mirror side")
            continue
        ok, detail = _centroids(xs_a, xs_b, tol_um)
        passed &= ok and len(xs_a) == len(xs_b)
        parts.append(f"{counts}{'' if len(xs_a) == len(xs_b) else ' (unequal counts)'}, {detail}")
    return Check("mirror", passed, "; ".join(parts))


def measured_checks(build: Path) -> list[Check]:
    """The pair's and the mirror's checks on what `make geometry` read from the GDS in build,
    against M1's fingers in the cell netlist and the spec's centroid tolerance; FactsError or
    InputError when either is missing."""
    facts = read_facts(build / FACTS_FILE)
    ng = pair_fingers(specmod.REPO / "cells" / f"{layout_flow.CELL}.spice")
    return checks(facts, ng, specmod.load().tiles.centroid_tol_um)


def judge(build: Path) -> Step:
    """The geometry step of the sign-off, from the facts in build."""
    try:
        found = measured_checks(build)
    except (FactsError, layout_checks.InputError) as e:
        return Step("geometry", False, f"no verdict: {e}", reported=False)
    failed = [c for c in found if not c.passed]
    return Step("geometry", not failed, "; ".join(f"{c.name}: {c.detail}" for c in failed or found))
