"""Layout sign-off steps: make runs the tools (signoff/*.mk); each step is then judged here from the
report it left, never from a tool's exit code (run_lvs.py exits 0 on a mismatch, Magic on errors).

gds: the facts signoff/gds_facts.py read back from the file: one top cell, named as the spec's
cell, with a boundary, and every port of the spec labelled on a metal's pin or text purpose, the
label sitting on a pin shape of the same metal. (The geometry step's judge is
udamp.layout_geometry's.) pex: the wrapped netlist is the cell with the schematic's ports in order,
as many devices per model as the LVS step extracted (per finger), some parasitic R, and a total C
per um2 of the boundary within the spec's bounds. The judging functions take facts and text, so a
test can feed each case just past a limit without running a tool.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit, layout_checks, pex, spec as specmod
from .facts import read as read_facts_json
from .layout_checks import InputError
from .spec import REPO

CELL = "udamp_ota"
GDS_FACTS = f"{CELL}_facts.json"    # beside the GDS (signoff/layout.mk)
METAL = re.compile(r"(Top)?Metal\d+")
# The purposes a port label may sit on: text (datatype 25) is what the kit's LVS names nets from,
# pin (datatype 2) is the pin purpose itself. A label on drawing or label purpose names nothing.
LABEL_PURPOSES = ("pin", "text")
# DRC of the cell takes ~15 s, LVS ~5 s, extraction ~30 s; an hour means a tool hangs.
MAKE_TIMEOUT_S = 3600


@dataclass
class Step:
    name: str
    passed: bool
    detail: str
    reported: bool = True   # False: the tool left no readable report, so it gave no verdict at all


def make(target: str, build: Path, fault: str = "none") -> subprocess.CompletedProcess:
    return run_make(target, build, {"BUILD": build, "FAULT": fault})


def run_make(target: str, log_dir: Path, variables: dict) -> subprocess.CompletedProcess:
    """One make target of the flow; its output is kept in log_dir/make_<target>.out."""
    log_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-C", str(REPO), *(f"{k}={v}" for k, v in variables.items()), target]
    proc = subprocess.run(cmd, env=tool_home_env(log_dir), capture_output=True, text=True,
                          timeout=MAKE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    (log_dir / f"make_{target}.out").write_text(proc.stdout + proc.stderr)
    return proc


def tool_home_env(folder: Path) -> dict[str, str]:
    """The tools' environment with HOME in folder/home. KLayout's Python module, which the kit's
    run_drc.py and run_lvs.py load, reads plugins and packages from ~/.klayout, and klayout -zz
    writes its settings there (or into KLAYOUT_HOME, when set): a run neither reads the user's
    settings nor writes into the user's HOME."""
    home = Path(folder).resolve() / "home"
    home.mkdir(parents=True, exist_ok=True)
    env = {**kit.tool_env(), "HOME": str(home)}
    env.pop("KLAYOUT_HOME", None)
    return env


def read_facts(path: Path) -> dict:
    """The GDS facts file; InputError when it is missing or not what signoff/gds_facts.py writes."""
    return read_facts_json(path, ("top_cells",), "signoff/gds_facts.py", InputError, "see make_gds.out")


def top_cell(facts: dict, cell: str) -> dict | None:
    return next((t for t in facts["top_cells"] if t["name"] == cell), None)


def _on(box: list[float], x: float, y: float) -> bool:
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def _where(label: dict) -> str:
    return f"{label['layer']}.{label['purpose']} ({label['source']}) at ({label['x_um']:g}, {label['y_um']:g}) um"


def port_problem(top: dict, port: str) -> str | None:
    """None when a label of the port on a metal's pin or text purpose sits on a pin shape of that
    metal; else what is wrong. Names compare case-folded, as SPICE and the kit's LVS do."""
    labels = [l for l in top["labels"] if l["text"].lower() == port.lower() and METAL.fullmatch(l["layer"] or "")]
    if not labels:
        return f"port {port} has no label on a metal"
    pinnable = [l for l in labels if l["purpose"] in LABEL_PURPOSES]
    if not pinnable:
        return f"port {port} is labelled only off the pin and text purposes: {', '.join(map(_where, labels))}"
    if any(_on(box, l["x_um"], l["y_um"]) for l in pinnable for box in top["pins"].get(l["layer"], [])):
        return None
    return f"port {port}: no label on a pin shape of its metal ({', '.join(map(_where, pinnable))})"


def size_text(top: dict) -> str:
    left, bottom, right, top_y = top["bbox_um"]
    return f"{right - left:.2f} x {top_y - bottom:.2f} um"


def gds_problems(facts: dict, cell: str, ports: tuple[str, ...] | list[str]) -> list[str]:
    names = [t["name"] for t in facts["top_cells"]]
    problems = []
    if len(names) != 1:
        problems.append(f"{len(names)} top cells ({', '.join(names) or 'none'}); the GDS must hold one, {cell}")
    top = top_cell(facts, cell)
    if top is None:
        return problems + [f"no top cell named {cell} (top cells: {', '.join(names) or 'none'})"]
    if not top["boundary_um"]:
        problems.append(f"no boundary: nothing on prBoundary ({top['boundary_layer']})")
    return problems + [p for p in (port_problem(top, port) for port in ports) if p]


def judge_gds_facts(facts: dict, cell: str, ports: tuple[str, ...] | list[str]) -> Step:
    problems = gds_problems(facts, cell, ports)
    top = top_cell(facts, cell)
    size = f"{size_text(top)}, " if top else ""
    if problems:
        return Step("gds", False, size + "; ".join(problems))
    return Step("gds", True, f"{size}{len(ports)} ports pinned")


def judge_gds(build: Path) -> Step:
    gds = build / f"{CELL}.gds"
    if not (gds.is_file() and gds.stat().st_size > 0):
        return Step("gds", False, f"no GDS written ({gds})", reported=False)
    try:
        facts = read_facts(build / GDS_FACTS)
    except InputError as e:
        return Step("gds", False, str(e), reported=False)
    spec = specmod.load()
    return judge_gds_facts(facts, spec.cell, spec.ports)


def judge_drc(build: Path) -> Step:
    reports = sorted((build / "drc").glob("*_full.lyrdb"))
    if not reports:
        return Step("drc", False, f"no DRC report in {build / 'drc'}", reported=False)
    try:
        counts = layout_checks.drc_violations(reports[0])
    except layout_checks.InputError as e:
        return Step("drc", False, f"unreadable DRC report: {e}", reported=False)
    total = sum(counts.values())
    worst = ", ".join(f"{r} x{n}" for r, n in sorted(counts.items(), key=lambda kv: -kv[1])[:4])
    return Step("drc", total == 0, f"{total} violations" + (f" ({worst})" if total else ""))


def judge_lvs(build: Path) -> Step:
    try:
        matched, reason = layout_checks.lvs_result(build / "lvs" / "run", strict=True)
    except layout_checks.InputError as e:
        return Step("lvs", False, f"no LVS verdict: {e}", reported=False)
    return Step("lvs", matched, reason)


# KLayout's LVS database (short form): `Key(` opens an element, `)` closes it, the rest are words,
# quoted or not. '#' lines are comments.
_LVSDB_TOKEN = re.compile(r"(\w*)\(|(\))|'((?:[^'\\]|\\.)*)'|([^\s()']+)")


def _lvsdb_tree(text: str) -> list:
    """Elements as (key, items) tuples, words as str."""
    root: list = []
    stack = [root]
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    for m in _LVSDB_TOKEN.finditer(body):
        key, close, quoted, word = m.groups()
        if close:
            if len(stack) == 1:
                raise InputError("LVS database: unbalanced ')'")
            stack.pop()
        elif key is not None:
            node = (key, [])
            stack[-1].append(node)
            stack.append(node[1])
        else:
            stack[-1].append(word if word is not None else re.sub(r"\\(.)", r"\1", quoted))
    if len(stack) != 1:
        raise InputError("LVS database: an element is not closed (file cut short?)")
    return root


def _elements(items: list, key: str) -> list[list]:
    return [node[1] for node in items if isinstance(node, tuple) and node[0] == key]


def lvs_device_counts(text: str, cell: str) -> dict[str, int]:
    """Devices per model in the layout netlist of an LVS database, one per finger: KLayout combines
    a row's parallel fingers into one device but keeps each finger it added as a `D(abstract ...)`
    inside that device, so a device counts 1 plus those. Magic extracts one device per finger:
    this is the same footing."""
    layout = _elements(_lvsdb_tree(text), "J")
    if not layout:
        raise InputError("no layout netlist (J section): not a KLayout LVS database in short form")
    classes = {items[0]: items[1].lower() for items in _elements(layout[0], "D") if len(items) > 1
               and all(isinstance(w, str) for w in items[:2])}
    circuit = next((items for items in _elements(layout[0], "X") if str(items[0]).lower() == cell.lower()), None)
    if circuit is None:
        raise InputError(f"no circuit {cell} in the LVS layout netlist")
    if _elements(circuit, "X"):
        raise InputError(f"the LVS layout netlist of {cell} is hierarchical: its devices sit in subcircuits")
    counts: dict[str, int] = {}
    for device in _elements(circuit, "D"):
        model = classes.get(device[1])
        if model is None:
            raise InputError(f"LVS device {device[0]}: abstract {device[1]} has no class")
        counts[model] = counts.get(model, 0) + 1 + len(_elements(device, "D"))
    return counts


def extracted_per_finger(s: dict) -> dict[str, int]:
    """A pex.summary()'s devices per model, MOS counted by fingers (ng * m) and without the tied-off
    ones (every terminal on one net), which the kit's LVS drops from the layout: on LVS's footing."""
    counts = {model: s["mos_fingers"].get(model, n) - s["mos_tied_off"].get(model, 0)
              for model, n in s["devices"].items()}
    return {model: n for model, n in counts.items() if n}


def _counts(counts: dict[str, int]) -> str:
    return ", ".join(f"{m} {n}" for m, n in sorted(counts.items()))


def pex_problems(text: str, cell: str, ports: list[str], lvs_counts: dict[str, int], area_um2: float,
                 layout: specmod.Layout) -> list[str]:
    """What keeps the extracted netlist from standing for the cell (empty when nothing does)."""
    net, s = pex.parse(text), pex.summary(text)
    problems = []
    if net.name != cell.lower():
        problems.append(f"subckt {net.name or '(none)'}, not {cell}")
    if net.ports != ports:
        problems.append(f"ports {' '.join(net.ports) or '(none)'}; the schematic's, in order: {' '.join(ports)}")
    mine = extracted_per_finger(s)
    problems += [f"{m}: {mine.get(m, 0)} extracted, {lvs_counts.get(m, 0)} by LVS (per finger)"
                 for m in sorted(set(mine) | set(lvs_counts)) if mine.get(m, 0) != lvs_counts.get(m, 0)]
    if s["parasitic_r"] == 0:
        problems.append("no parasitic R: resistance was not extracted")
    if area_um2 <= 0:
        return problems + ["no boundary area to hold the total C to"]
    density = s["parasitic_c_total_f"] / area_um2
    if not layout.c_density_ok(density):
        lo, hi = layout.pex_c_density_f_per_um2
        problems.append(f"total C {s['parasitic_c_total_f'] * 1e15:.4g} fF over {area_um2:.0f} um2 of boundary is "
                        f"{density * 1e18:.4g} aF/um2, outside [{lo * 1e18:.4g}, {hi * 1e18:.4g}]")
    return problems


def judge_pex_text(text: str, cell: str, ports: list[str], lvs_counts: dict[str, int], area_um2: float,
                   layout: specmod.Layout) -> Step:
    problems = pex_problems(text, cell, ports, lvs_counts, area_um2, layout)
    if problems:
        return Step("pex", False, "; ".join(problems))
    s = pex.summary(text)
    tied = f" (tied off, which LVS drops: {_counts(s['mos_tied_off'])})" if s["mos_tied_off"] else ""
    return Step("pex", True, f"{pex.describe(s)} ({s['parasitic_c_total_f'] / area_um2 * 1e18:.1f} aF/um2 "
                             f"of {area_um2:.0f} um2 boundary); per finger as LVS: {_counts(lvs_counts)}{tied}")


def pex_inputs(build: Path, cell: str) -> tuple[str, dict[str, int], float]:
    """The wrapped netlist, LVS's device counts and the boundary area; InputError names what is missing."""
    netlist = build / "pex" / f"{CELL}_pex.spice"
    if not netlist.is_file():
        raise InputError(f"no extracted netlist ({netlist})")
    lvsdbs = sorted((build / "lvs" / "run").glob("*.lvsdb"))
    if len(lvsdbs) != 1:
        raise InputError(f"LVS has not run ({len(lvsdbs)} LVS databases in {build / 'lvs' / 'run'}): "
                         "no device count to hold the extraction to")
    top = top_cell(read_facts(build / GDS_FACTS), cell)
    if top is None:
        raise InputError(f"no top cell {cell} in the GDS facts: the boundary area is unknown")
    return netlist.read_text(), lvs_device_counts(lvsdbs[0].read_text(), cell), top["boundary_area_um2"]


def judge_pex(build: Path) -> Step:
    spec = specmod.load()
    try:
        text, lvs_counts, area = pex_inputs(build, spec.cell)
        return judge_pex_text(text, spec.cell, pex.schematic_ports(), lvs_counts, area, spec.layout)
    except (InputError, pex.PexError) as e:
        return Step("pex", False, f"no verdict: {e}", reported=False)


JUDGES = {"gds": judge_gds, "drc": judge_drc, "lvs": judge_lvs, "pex": judge_pex}


def run_step(name: str, build: Path, fault: str = "none") -> Step:
    make(name, build, fault)
    return JUDGES[name](build)
