"""The LEF view of the op-amp held against its GDS.

make writes the LEF (signoff/lef_write.py, from the GDS and the spec's pins, which `pins` below
writes) and reads it back with KLayout (signoff/lef_facts.py); this module judges the read-back
against the GDS facts (signoff/gds_facts.py): one MACRO named as the cell; SIZE equal to the
boundary's width and height; each port one PIN, on the metal of the GDS pin shape its label sits
on, with that shape's rectangles, DIRECTION and USE as the spec's pins; no PIN that is not a port.
Both sides are compared where the macro is placed (LEF coordinates plus ORIGIN, GDS coordinates
less the boundary's lower left), so a wrong ORIGIN moves every pin. Equal means equal on the
layout grid: closer than half a grid step.

    python -m udamp.views.lef pins OUT.json                     the spec's pins, for lef_write.py
    python -m udamp.views.lef judge LEF_FACTS.json GDS_FACTS.json   exit 0 pass, 1 fail, 2 no verdict
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import facts as factsmod, layout_flow, spec as specmod
from ..layout_checks import InputError
from ..layout_flow import LABEL_PURPOSES, METAL, Step

CELL = layout_flow.CELL
GRID_UM = 0.005         # the kit's manufacturing grid (sg13g2_tech.lef MANUFACTURINGGRID)
TOL_UM = GRID_UM / 2    # closer than this rounds to the same grid point
LEF_FACTS = f"{CELL}_lef_facts.json"
MAGIC_NO_PIN = ("the LEF has no PIN at all: the failure reported for Magic's lef write on IHP layouts "
                "(every PIN dropped, silently, when the labels are not on the metals' pin datatype)")


def pins_json(spec: specmod.Spec) -> dict:
    return {"cell": spec.cell, "pins": [{"name": p.name, "direction": p.direction, "use": p.use}
                                        for p in (spec.pins[port] for port in spec.ports)]}


def read_lef_facts(path: Path) -> dict:
    return factsmod.read(path, ("macros",), "signoff/lef_facts.py", InputError, "make lef")


# ---------------------------------------------------------------- the GDS side

def _on(box: list[float], x: float, y: float) -> bool:
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def _touch(a: list[float], b: list[float]) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _shape_of(boxes: list[list[float]], seeds: list[list[float]]) -> list[list[float]]:
    """The seeds and every box joined to them: gds_facts.py cuts a merged pin shape into touching
    boxes, and the label sits on one of them."""
    shape = list(seeds)
    more = True
    while more:
        more = [b for b in boxes if b not in shape and any(_touch(b, s) for s in shape)]
        shape += more
    return shape


def gds_pin_shapes(top: dict, port: str) -> dict[str, list[list[float]]]:
    """{metal: boxes} of the GDS pin shapes a label of the port (pin or text purpose) sits on."""
    out: dict[str, list[list[float]]] = {}
    for label in top["labels"]:
        if label["text"].lower() != port.lower() or label["purpose"] not in LABEL_PURPOSES \
                or not METAL.fullmatch(label["layer"] or ""):
            continue
        boxes = top["pins"].get(label["layer"], [])
        hit = [b for b in boxes if _on(b, label["x_um"], label["y_um"])]
        found = out.setdefault(label["layer"], [])
        found += [b for b in _shape_of(boxes, hit) if b not in found]
    return {m: sorted(b) for m, b in sorted(out.items()) if b}


def boundary(top: dict) -> list[float] | None:
    boxes = top["boundary_um"]
    if not boxes:
        return None
    return [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]


# ---------------------------------------------------------------- judging

def _moved(box: list[float], dx: float, dy: float) -> list[float]:
    return [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]


def _same(a: list[float], b: list[float]) -> bool:
    return len(a) == len(b) and all(abs(u - v) < TOL_UM for u, v in zip(a, b))


def _rects(boxes: list[list[float]]) -> str:
    return ", ".join(" ".join(f"{v:.3f}" for v in b) for b in boxes)


def _signed(values: list[float]) -> str:
    return ", ".join(f"{v:+.3f}" for v in values)


def shape_problems(port: str, lef: dict[str, list], gds: dict[str, list]) -> list[str]:
    """Both sides placed (boundary's lower left at 0 0)."""
    if set(lef) != set(gds):
        layers = ", ".join(sorted(lef)) or "no layer"
        return [f"PIN {port} on {layers}, its GDS pin shape on {', '.join(sorted(gds))}"]
    problems = []
    for metal in sorted(gds):
        a, b = sorted(lef[metal]), sorted(gds[metal])
        if len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b)):
            continue
        off = f", off by ({_signed([u - v for u, v in zip(a[0], b[0])])}) um" if len(a) == len(b) == 1 else ""
        problems.append(f"PIN {port} on {metal}, placed (boundary's lower left at 0 0): RECT {_rects(a)}, "
                        f"the GDS pin shape {_rects(b)}{off}")
    return problems


def size_problems(macro: dict, box: list[float] | None) -> list[str]:
    if box is None:
        return ["the GDS has no boundary: no SIZE to hold the LEF to"]
    if macro["size_um"] is None:
        return [f"MACRO {macro['name']} has no SIZE"]
    problems = []
    for what, lef, gds in (("width", macro["size_um"][0], box[2] - box[0]),
                           ("height", macro["size_um"][1], box[3] - box[1])):
        if abs(lef - gds) >= TOL_UM:
            problems.append(f"SIZE {what} {lef:.3f} um, the boundary's {gds:.3f} um ({lef - gds:+.3f})")
    return problems


def pin_problems(macro: dict, top: dict, box: list[float], spec: specmod.Spec) -> list[str]:
    pins = macro["pins"]
    if not pins:
        return [MAGIC_NO_PIN]
    origin = macro["origin_um"] or [0.0, 0.0]
    problems = []
    for port in spec.ports:
        mine = [p for p in pins if p["name"] == port]
        if len(mine) != 1:
            problems.append(f"PIN {port} appears {len(mine)} times" if mine else f"port {port} has no PIN")
            if not mine:
                continue
        pin, want = mine[0], spec.pins[port]
        for key in ("direction", "use"):
            if (pin[key] or "").lower() != getattr(want, key):
                problems.append(f"PIN {port} {key.upper()} {pin[key] or 'missing'}, "
                                f"the spec's {getattr(want, key).upper()}")
        gds = gds_pin_shapes(top, port)
        if not gds:
            problems.append(f"port {port}: the GDS facts hold no pin shape its label sits on: "
                            f"nothing to hold PIN {port} to")
            continue
        placed_lef = {m: [_moved(r, *origin) for r in rs] for m, rs in pin["rects_um"].items()}
        placed_gds = {m: [_moved(r, -box[0], -box[1]) for r in rs] for m, rs in gds.items()}
        problems += shape_problems(port, placed_lef, placed_gds)
    extra = sorted({p["name"] for p in pins} - set(spec.ports))
    return problems + [f"PIN {name} is not a port of {spec.cell}" for name in extra]


def check_facts(lef_facts: dict, gds_facts: dict, spec: specmod.Spec) -> Step:
    """The LEF's read-back held against the GDS's: every problem on a line of its own."""
    macros = lef_facts["macros"]
    top = layout_flow.top_cell(gds_facts, spec.cell)
    if top is None:
        return Step("lef", False, f"the GDS facts hold no top cell {spec.cell}")
    problems = []
    if [m["name"] for m in macros] != [spec.cell]:
        names = ", ".join(m["name"] for m in macros) or "(none)"
        problems.append(f"MACRO {names}; the LEF must hold one, {spec.cell}")
    macro = next((m for m in macros if m["name"] == spec.cell), macros[0] if macros else None)
    if macro is None:
        return Step("lef", False, problems[0])
    box = boundary(top)
    problems += size_problems(macro, box)
    if box is not None:
        problems += pin_problems(macro, top, box, spec)
    if problems:
        return Step("lef", False, "\n".join(problems))
    w, h = macro["size_um"]
    pins = ", ".join(f"{p['name']} {'/'.join(p['rects_um'])}" for p in macro["pins"])
    return Step("lef", True, f"MACRO {macro['name']} SIZE {w:.3f} BY {h:.3f} um as the boundary; {len(macro['pins'])} "
                             f"PINs on their GDS pin shapes, direction and use as the spec ({pins})")


def summary(lef_facts: dict) -> str:
    """The LEF as read back: each macro's SIZE and ORIGIN, each PIN's direction, use and rectangles."""
    lines = []
    for m in lef_facts["macros"]:
        size = "no SIZE" if m["size_um"] is None else "SIZE {:.3f} BY {:.3f}, ORIGIN {:.3f} {:.3f}".format(
            *m["size_um"], *m["origin_um"])
        obs = ", ".join(f"{k} ({len(v)})" for k, v in m["obs_um"].items()) or "none"
        lines.append(f"MACRO {m['name']}: {size}; OBS RECTs on {obs}")
        for p in m["pins"]:
            rects = "; ".join(f"{k} {_rects(v)}" for k, v in p["rects_um"].items())
            lines.append(f"  PIN {p['name']:7s} {p['direction'] or '-':6s} {p['use'] or '-':6s} {rects}")
    return "\n".join(lines)


def judge_files(lef_facts: Path, gds_facts: Path) -> tuple[Step, dict]:
    """The judge on the two facts files, and the LEF's facts; InputError when either file is
    missing or not what its writer writes."""
    mine, gds = read_lef_facts(lef_facts), layout_flow.read_facts(gds_facts)
    try:
        return check_facts(mine, gds, specmod.load()), mine
    except (KeyError, TypeError, IndexError, ValueError) as e:
        raise InputError(f"{lef_facts} or {gds_facts}: not the facts signoff/lef_facts.py and "
                         f"signoff/gds_facts.py write ({e!r})") from e


def check(lef: Path, gds_facts: Path, folder: Path) -> Step:
    """Read the LEF back (make lef-facts: KLayout, signoff/lef_facts.py) into folder and judge it
    against the GDS facts; no read-back, no verdict."""
    out = folder / LEF_FACTS
    out.unlink(missing_ok=True)
    proc = layout_flow.run_make("lef-facts", folder, {"LEF": Path(lef).resolve(), "LEF_FACTS": out.resolve()})
    if proc.returncode != 0 or not out.is_file():
        said = [line for line in (proc.stderr or proc.stdout).splitlines() if "error" in line.lower()]
        why = said[0] if said else f"make exit {proc.returncode}"
        return Step("lef", False, f"no read-back of {lef}: {why}", reported=False)
    try:
        return judge_files(out, Path(gds_facts))[0]
    except InputError as e:
        return Step("lef", False, str(e), reported=False)


def write_and_check(variables: dict, gds_facts: Path, folder: Path) -> Step:
    """`make lef` with the variables given (BUILD, and LAYOUT_PY for a copy of the generator), then
    the LEF read back and judged against gds_facts (another GDS's, for a planted fault). A writer that
    refuses the GDS (a port with no label on a pin shape) is a verdict: no LEF can be handed over."""
    lef = Path(variables["BUILD"]) / f"{CELL}.lef"
    proc = layout_flow.run_make("lef", folder, variables)
    refused = [line.strip() for line in proc.stderr.splitlines() if "lef_write: error" in line]
    if refused:
        return Step("lef", False, refused[0])
    if proc.returncode != 0 or not lef.is_file():
        return Step("lef", False, f"make lef gave no LEF (exit {proc.returncode}; see {folder / 'make_lef.out'})",
                    reported=False)
    return check(lef, gds_facts, folder)


def main(argv: list[str]) -> int:
    if len(argv) == 2 and argv[0] == "pins":
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(json.dumps(pins_json(specmod.load()), indent=1) + "\n")
        return 0
    if len(argv) == 3 and argv[0] == "judge":
        try:
            step, lef_facts = judge_files(Path(argv[1]), Path(argv[2]))
        except InputError as e:
            print(f"lef: no verdict: {e}", file=sys.stderr)
            return 2
        print(summary(lef_facts))
        print(f"lef: {'PASS' if step.passed else 'FAIL'}\n{step.detail}")
        return 0 if step.passed else 1
    print("usage: python -m udamp.views.lef pins OUT.json | judge LEF_FACTS.json GDS_FACTS.json", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
