"""The op-amp's xschem views held to the cell: cells/udamp_ota.sch netlisted by xschem and compared
with cells/udamp_ota.spice by netgen under the kit's setup; the pins of cells/udamp_ota.sym against
the spec's ports; the open-loop bench drawn in xschem (benches/ol_xschem.sch), which places the
symbol, run at a corner as udamp runs benches/ol.cir.

Neither tool is its own judge: xschem exits 0 when it cannot find a symbol (it writes the instance
as a comment, `IS MISSING`), netgen exits 0 on any mismatch. Each verdict is read from the files
they leave.

What the kit's netgen setup (libs.tech/netgen/ihp-sg13g2_setup.tcl) compares, measured with
netgen 1.5 on this cell:
- MOS w and l, rppd w and l, cap_cmim area, each to 1 % of the two values' mean; MOS ng and rppd b
  are deleted before the compare, and cap_cmim's w and l are compared only as their area (a Cc of
  54 x 13.5 um matches 27 x 27 um). `sized_as_the_cell` holds those by name, since each moves
  the simulation.
- m multiplies: an m=2 device is two devices merged in parallel, a W error of the survivor.
- Parallel devices of one L merge (w adds): the dummies XMd1 and XMd2 (every terminal on vss)
  become one device on each side, so a dummy removed or resized shows as a W error of XMd1, not
  as a device missing.
- The kit's devices are X-lines calling subckts neither netlist defines: netgen makes each a
  placeholder cell and compares instances of it as devices (pins 1..n, S/D permutable, properties
  as above). A class in the top cell that the setup does not name as a kit device was compared as
  a black box, its insides unseen: that fails here.
- Ports are matched by name, not by the order of the .subckt line: `check` holds the order.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .. import kit, sim
from ..layout_checks import InputError, parse_subckt, spice_number
from ..layout_flow import Step
from ..spec import REPO, Spec

CELL = "udamp_ota"
CELL_SCHEMATIC = REPO / "cells" / f"{CELL}.sch"
CELL_SYMBOL = REPO / "cells" / f"{CELL}.sym"
DRAWN_OL = REPO / "benches" / "ol_xschem.sch"
# xschem netlists this cell in under 0.2 s and netgen compares it in under 0.1 s: a minute means hung
TOOL_TIMEOUT_S = 60
# the spec's directions against xschem's pin dir
XSCHEM_DIR = {"input": "in", "output": "out", "inout": "inout"}
# what xschem writes in place of an instance whose symbol it did not find
MISSING = re.compile(r"^\*.*\bIS MISSING\b", re.M)
# Settings of every xschem run: undo kept in memory, not in xschem's undo folders on disk, so runs
# started together share nothing; the cells folder on the symbol path, where a bench finds
# udamp_ota.sym. xschem keeps only the last --tcl option (measured), so this is one.
XSCHEM_TCL = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{REPO / 'cells'}"
# sizes the kit's netgen setup does not compare (deleted, or folded into an area), by model
UNCOMPARED = {"sg13_lv_nmos": ("ng",), "sg13_lv_pmos": ("ng",), "rppd": ("b",), "cap_cmim": ("w", "l")}


class ViewError(RuntimeError):
    """A view, or what a tool made of it, is missing or not what it must be; the message names the file."""


def kit_xschemrc() -> Path:
    return kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"


def netgen_setup() -> Path:
    return kit.kit_root() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


def _run(argv: list[str], folder: Path, what: str) -> subprocess.CompletedProcess:
    """A tool in folder, which is also its HOME; no standard input, a bounded time."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    try:
        return subprocess.run(argv, cwd=folder, env={**kit.tool_env(), "HOME": str(home)}, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise ViewError(f"{what}: {Path(argv[0]).name} did not finish in {TOOL_TIMEOUT_S} s") from e


def _xschem(sch: Path, folder: Path, subckt: bool) -> Path:
    """xschem's SPICE netlist of sch in folder; ViewError when sch is missing, xschem fails, writes
    nothing, or left an instance out for want of its symbol."""
    if not sch.is_file():
        raise ViewError(f"no schematic {sch}")
    folder = folder.resolve()   # xschem runs in folder: a relative path would land below it
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)
    tcl = XSCHEM_TCL + ("; set top_is_subckt 1" if subckt else "")
    argv = [kit.require_tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(kit_xschemrc()),
            "--tcl", tcl, "-o", str(folder), str(sch.resolve())]
    proc = _run(argv, folder, str(sch))
    (folder / f"xschem_{sch.stem}.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.is_file():
        raise ViewError(f"xschem wrote no netlist {out} of {sch} (exit {proc.returncode})")
    if m := MISSING.search(out.read_text()):
        raise ViewError(f"{out}: xschem left an instance out of {sch}: {m.group(0).strip()}")
    return out


def subckt_ports(path: Path, cell: str) -> list[str]:
    """The ports of the netlist's `.subckt cell` line; ViewError when it has none."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", path.read_text() if path.is_file() else "",
                  re.M | re.I)
    if not m:
        raise ViewError(f"{path}: no .subckt {cell}")
    return m.group(1).split()


def netlist(sch: Path, folder: Path) -> Path:
    """xschem's netlist of a schematic as `.subckt <its name>` (the ports in its .sym's order), made
    with the kit's xschemrc in folder (its own HOME there); ViewError names what is missing."""
    out = _xschem(sch, folder, subckt=True)
    subckt_ports(out, sch.stem)
    return out


# --- netgen -------------------------------------------------------------------------------------

def kit_devices(setup_text: str) -> set[str]:
    """The device models the kit's netgen setup gives permutations and properties to."""
    return set(re.findall(r"^\s*lappend\s+devices\s+(\S+)", setup_text, re.M))


def _summary(text: str, cell: str) -> list[str] | None:
    """The lines of netgen's last 'Subcircuit summary' of cell (both circuits side by side)."""
    blocks = re.findall(rf"^Subcircuit summary:\nCircuit 1: {re.escape(cell)}\s*\|.*?\n[-|]+\n(.*?)^-+$",
                        text, re.M | re.S)
    return blocks[-1].splitlines() if blocks else None


def _sides(line: str) -> tuple[str, str]:
    left, _, right = line.partition("|")
    return left.strip(), right.strip()


def _classes(lines: list[str]) -> tuple[dict[str, str], dict[str, str]]:
    """Each side's device classes with their counts as netgen writes them ('15->14' after merging)."""
    sides: tuple[dict[str, str], dict[str, str]] = ({}, {})
    for line in lines:
        for side, text in zip(sides, _sides(line)):
            if m := re.match(r"(\S+) \((\d+(?:->\d+)?)\)", text):
                side[m.group(1)] = m.group(2)
    return sides


def _number_of(lines: list[str], what: str) -> tuple[int, int] | None:
    for line in lines:
        counts = [re.match(rf"Number of {what}: (\d+)", s) for s in _sides(line)]
        if all(counts):
            return int(counts[0].group(1)), int(counts[1].group(1))
    return None


def _property_errors(text: str) -> list[str]:
    """'M9 (sg13_lv_pmos) w 0.00013 against 0.000128 (delta=1.55%, cutoff=1%)', one per property."""
    out = []
    for inst, body in re.findall(r"^(\S+:\S+) vs\. \S+:\S+:\n((?: \S+ circuit1: .*\n)+)", text, re.M):
        model, name = inst.split(":", 1)
        for prop, a, b, why in re.findall(r"^ (\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\((.*)\)", body, re.M):
            out.append(f"{name} ({model}) {prop} {a} against {b} ({why})")
    return out


def _mismatch_names(text: str) -> list[str]:
    """Devices, pins and nets netgen lists as not matching, in that order, each first seen first."""
    names = []
    for line in text.splitlines():
        for side in _sides(line):
            if m := re.match(r"(Net|Instance): (\S+)", side):
                names.append(f"{m.group(1).lower()} {m.group(2)}")
            elif m := re.match(r"(\S+) \*\*Mismatch\*\*$", side):
                names.append(f"pin {m.group(1)}")
    return sorted(dict.fromkeys(names), key=lambda n: ("instance", "pin", "net").index(n.split()[0]))


def judge_netgen(text: str, cell: str, devices: set[str], name: str = "schematic") -> Step:
    """netgen's lvs output for cell judged: a unique match with no property error passes. Its
    Final result gives the verdict (an earlier 'match' of the top cell can still end in a pin
    failure); the summary gives the counts and the classes, each of which must be a kit device."""
    final = re.search(r"^Final result:[ \t]*(.*?)(?:\n\s*\n|\Z)", text, re.M | re.S)
    summary = _summary(text, cell)
    if not final or not final.group(1).strip():
        return Step(name, False, "netgen's output holds no Final result (cut short?)", reported=False)
    if summary is None:
        return Step(name, False, f"netgen's output holds no summary of {cell}", reported=False)
    # netgen ends a verdict with a line '.'; 'Property errors were found.' may follow the match
    verdict = " ".join(line.strip() for line in final.group(1).splitlines() if line.strip() not in ("", "."))
    left, right = _classes(summary)
    nets, count = _number_of(summary, "nets"), _number_of(summary, "devices")
    classes_seen = set(left) | set(right)
    boxes = sorted(classes_seen - devices)
    counted = f"{count[0]} against {count[1]} devices" if count else "no device count"
    counted += f", {nets[0]} against {nets[1]} nets" if nets else ", no net count"
    classes = ", ".join(f"{c} {left.get(c, '0')}/{right.get(c, '0')}" for c in sorted(classes_seen))
    if boxes:
        return Step(name, False, f"{', '.join(boxes)}: no kit device; netgen compared "
                                 f"{'it' if len(boxes) == 1 else 'them'} as black boxes ({counted})")
    if not count or not all(count):
        return Step(name, False, f"netgen compared {counted}: nothing to match")
    if verdict == "Circuits match uniquely.":
        return Step(name, True, f"netgen: {verdict} {counted} after parallel merging ({classes})")
    merged = {c: (left.get(c, "0").split("->")[-1], right.get(c, "0").split("->")[-1]) for c in classes_seen}
    why = [f"{c} {a} against {b}" for c, (a, b) in sorted(merged.items()) if a != b]
    why += _property_errors(text) or _mismatch_names(text[:final.start()])
    return Step(name, False, f"netgen: {verdict} {'; '.join(why[:5]) or counted} ({counted})")


def run_netgen(netlist_a: Path, netlist_b: Path, cell: str, folder: Path) -> Path:
    """netgen -batch lvs of cell in the two netlists with the kit's setup; the output file's path
    (which netgen may not have written)."""
    folder = folder.resolve()   # netgen runs in folder: a relative path would land below it
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "netgen_lvs.out"
    out.unlink(missing_ok=True)
    argv = [kit.require_tool("netgen"), "-batch", "lvs", f"{netlist_a.resolve()} {cell}",
            f"{netlist_b.resolve()} {cell}", str(netgen_setup()), str(out)]
    proc = _run(argv, folder, f"netgen of {netlist_a.name}")
    (folder / "netgen.stdout").write_text(proc.stdout + proc.stderr)
    return out


def _same(a: str | None, b: str | None) -> bool:
    if a is None or b is None:
        return a is b
    x, y = spice_number(a), spice_number(b)
    return abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def sized_as_the_cell(netlist_a: Path, netlist_b: Path, cell: str) -> list[str]:
    """Sizes the kit's netgen setup does not compare (UNCOMPARED), device by device of one name and
    model (netgen names the others): 'XM1 ng 2 against 4' for each that differs."""
    try:
        theirs = {i.name.lower(): i for i in parse_subckt(netlist_b, cell).instances}
        pairs = [(x, theirs.get(x.name.lower())) for x in parse_subckt(netlist_a, cell).instances]
        return [f"{x.name} {key} {x.params.get(key)} against {y.params.get(key)}"
                for x, y in pairs if y is not None and y.model == x.model
                for key in UNCOMPARED.get(x.model, ()) if not _same(x.params.get(key), y.params.get(key))]
    except InputError as e:
        return [f"sizes not readable: {e}"]


def compare(netlist_a: Path, netlist_b: Path, cell: str, folder: Path) -> Step:
    """netgen's compare of cell in netlist_a against netlist_b with the kit's setup, judged from its
    output file; then the sizes that setup leaves out. No output file: no verdict."""
    out = run_netgen(netlist_a, netlist_b, cell, folder)
    if not out.is_file():
        return Step("schematic", False, f"netgen left no output {out} (see {folder / 'netgen.stdout'})",
                    reported=False)
    step = judge_netgen(out.read_text(), cell, kit_devices(netgen_setup().read_text()))
    if step.passed and (sizes := sized_as_the_cell(netlist_a, netlist_b, cell)):
        return Step(step.name, False, f"{step.detail}; sizes the kit's setup does not compare differ: "
                                      + "; ".join(sizes[:4]))
    return step


def check(sch: Path, folder: Path) -> Step:
    """The schematic held to the cell: xschem's netlist of it compared with cells/udamp_ota.spice by
    netgen (devices, nets, sizes), its .subckt ports in the cell's order (netgen matches ports by
    name). A schematic that does not netlist gives no verdict."""
    try:
        ours = netlist(sch, folder / "xschem")
        ports, theirs = subckt_ports(ours, CELL), subckt_ports(sim.CELL_NETLIST, CELL)
    except ViewError as e:
        return Step("schematic", False, str(e), reported=False)
    step = compare(ours, sim.CELL_NETLIST, CELL, folder / "netgen")
    if ports != theirs:
        return Step(step.name, False, f"ports {' '.join(ports)}; the cell's: {' '.join(theirs)}; {step.detail}",
                    step.reported)
    return step


# --- the symbol ---------------------------------------------------------------------------------

def _attributes(text: str) -> dict[str, str]:
    return {k: v.strip('"') for k, v in re.findall(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', text)}


def symbol_pins(sym: Path) -> list[tuple[str, str]]:
    """The pins (name, dir) of a .sym in the order xschem's netlister writes them on an instance
    and .subckt line: the order of the pin boxes (layer 5) in the file, or, when every pin carries
    sim_pinnumber, that number's order. ViewError when the file or its pins are missing."""
    if not sym.is_file():
        raise ViewError(f"no symbol {sym}")
    boxes = [_attributes(m) for m in re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$", sym.read_text(), re.M)]
    if not boxes or any("name" not in b for b in boxes):
        raise ViewError(f"{sym}: {'a pin without a name' if boxes else 'no pins'}")
    numbered = [b for b in boxes if "sim_pinnumber" in b]
    if numbered and len(numbered) != len(boxes):
        raise ViewError(f"{sym}: sim_pinnumber on {len(numbered)} of {len(boxes)} pins: xschem's order is unclear")
    if numbered:
        boxes.sort(key=lambda b: int(b["sim_pinnumber"]))
    return [(b["name"], b.get("dir", "")) for b in boxes]


def judge_symbol_pins(pins: list[tuple[str, str]], spec: Spec) -> Step:
    """The symbol's pins against spec.ports (order, names) and spec.pins (directions)."""
    want = [(p, XSCHEM_DIR[spec.pins[p].direction]) for p in spec.ports]
    problems = [f"pin {k} is {got[0]} dir={got[1]}, the spec's {exp[0]} dir={exp[1]}"
                for k, (got, exp) in enumerate(zip(pins, want), 1) if got != exp]
    if len(pins) != len(want):
        problems.append(f"{len(pins)} pins, the spec has {len(want)} ports")
    if problems:
        return Step("symbol", False, "; ".join(problems))
    return Step("symbol", True, f"{len(pins)} pins in the spec's order and direction: "
                                + " ".join(f"{n}:{d}" for n, d in pins))


# --- the drawn bench ----------------------------------------------------------------------------

def drawn_setup(spec: Spec, point: sim.Point) -> str:
    """The point's setup.spice less its DUT include: the drawn bench's deck holds the DUT, netlisted
    by xschem from the schematic beneath the symbol."""
    setup, include = sim.render_setup(spec, point), f".include {point.dut}\n"
    if setup.count(include) != 1:
        raise ViewError(f"setup of {point.tag} does not include its DUT once: {include.strip()}")
    return setup.replace(include, f"* the DUT ({CELL}) is in the deck, from the symbol's schematic\n")


def run_drawn(spec: Spec, sch: Path, corner: str, temp: float, run_root: Path) -> sim.Result:
    """A bench drawn in xschem around the symbol, run as sim runs benches/ol.cir at the point: its
    own folder with the kit's .spiceinit, the setup of ol's point (sim.render_setup) without the DUT,
    and xschem's netlist of the drawn bench as the deck; figures judged by ol's validity rules.
    ViewError when the deck is not whole or defines the cell other than once."""
    (point,) = sim.plan(spec, "ol", [corner], [temp])
    folder = run_root.resolve() / f"{sch.stem}_{point.tag}"
    shutil.rmtree(folder, ignore_errors=True)
    deck = _xschem(sch, folder / "xschem", subckt=False)
    shutil.copy(deck, folder / "bench.cir")
    (folder / "setup.spice").write_text(drawn_setup(spec, point))
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if why := deck_problem(deck.read_text(), (folder / "setup.spice").read_text()):
        raise ViewError(f"{folder / 'bench.cir'}: {why}")
    return sim.run_in_folder(spec, point, folder)


def deck_problem(deck: str, setup: str) -> str | None:
    """Why a drawn bench's deck and its setup do not hold the cell once, from the schematic: the
    deck may include setup.spice alone (an include of a netlist of the cell would define it again),
    and the two define the cell once; None when they do."""
    includes = [" ".join(line.split()) for line in re.findall(r"^[ \t]*\.(?:inc|lib)\w*\b.*$", deck, re.M | re.I)]
    if includes != [".include setup.spice"]:
        return f"includes {includes or 'nothing'}; a drawn bench includes setup.spice alone"
    defined = len(re.findall(rf"^[ \t]*\.subckt\s+{CELL}\b", deck + setup, re.M | re.I))
    return None if defined == 1 else f"{CELL} defined {defined} times with its setup, not once"
