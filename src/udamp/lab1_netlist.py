"""The lab 1 netlist writer: a design's Table 5 sizes (udamp.design) on the signed-off cell's nodes
and power-down devices, in kit devices only, with plain numbers.

The writer draws the manual's own circuit (Figure 5's two stages) on the signed-off cell's nodes
and power-down: the cell's cascodes (M5_cas, M7_cas) and the resistor that biases their gates
(Rcas) are left out, each a wire from its current source's drain to where the cascode's drain is
(M5 straight on tail, M7 on out, the ibias pin on M6's drain). Why the plain circuit and not a
hand model with cascodes: Table 5 has no cascode parameter, so the written cascodes could only be
the cell's own devices at the cell's sizes and current, whatever L and Ibias the design takes (a
48 um cascode on a 4 um tail); and every equation of Part I (A2 = gm9 R2 with R2 = 1/(gds7 + gds9),
wp1, A0) is Figure 5's, so the cascoded output (gds7 gds7c/gm7c) would change the lab's own
equations, not only its numbers. The cell's cascodes are lab 3's design work (README, "The op-amp")."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import sim, spec as specmod
from .design import (LONE_CORNER, NMOS, PMOS, TABLE5_UNITS, Design, DesignError, cc_side, cmim_farad, fingers,
                     kit_figures, mos_sizes, rppd_ohm, rz_sides, snap, table5, um_text)
from .layout_checks import InputError, Instance, parse_subckt, spice_number
from .spec import REPO

CORE = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM9", "XRZ", "XCC")


@dataclass(frozen=True)
class Cell:
    """The signed-off cell's udamp_ota as the writer follows it."""
    path: Path
    instances: dict[str, Instance]   # upper-case name -> the instance, in the cell's order
    lines: dict[str, list[str]]      # upper-case name -> its lines verbatim, '+' continuations too


def read_cell(cell: Path) -> Cell:
    """The cell's udamp_ota; every core device must be in it."""
    name = specmod.load().cell
    if not Path(cell).is_file():
        raise DesignError(f"cell netlist not found: {cell}")
    try:
        instances = {i.name.upper(): i for i in parse_subckt(cell, name).instances}
    except InputError as e:
        raise DesignError(f"{cell}: {e}") from e
    missing = [n for n in CORE if n not in instances]
    if missing:
        raise DesignError(f"{cell}: .subckt {name} has no {', '.join(missing)}")
    lines, inside, current = {}, False, None
    for raw in Path(cell).read_text().splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1:2] == [name]:
            inside = True
        elif inside and head == ".ends":
            break
        elif inside and head.startswith("+") and current:
            lines[current].append(raw)
        elif inside and head and not head.startswith("*"):
            current = words[0].upper() if head.startswith("x") else None
            if current:
                lines[current] = [raw]
    return Cell(Path(cell), instances, lines)


def power_down(c: Cell) -> list[Instance]:
    """The cell's power-down devices: every MOS gated by en or by the inverter's output (en_b, the
    drain an NMOS and a PMOS gated by en share), in the cell's order."""
    mos = [i for i in c.instances.values() if i.model in (NMOS, PMOS)]
    on_en = [i for i in mos if i.nodes[1] == "en"]
    en_b = {i.nodes[0] for i in on_en if i.model == NMOS} & {i.nodes[0] for i in on_en if i.model == PMOS}
    return [i for i in mos if i.nodes[1] == "en" or i.nodes[1] in en_b]


@dataclass(frozen=True)
class Plain:
    """The manual's circuit drawn on the cell: its core and power-down devices, every other device
    (a cascode, its bias resistor) left out as a wire."""
    kept: list[str]            # upper-case names of the power-down devices, in the cell's order
    left_out: list[str]        # the devices left out, by their names in the cell
    nets: dict[str, str]       # a net of the cell -> the net it becomes (only those that change)

    def net(self, n: str) -> str:
        return self.nets.get(n, n)


def plain(c: Cell) -> Plain:
    """Each device that is neither core nor power-down must be a dummy (left out, no net joined) or
    stand in series on a core MOS's drain (a cascode by its source, a resistor by one end); its two
    ends become one net, named by the port among them, else by its first end (a cascode's drain:
    where the plain circuit's current source has its drain). The written power-down must then join
    the ibias pin to the current sources' gate (M6's diode closes through it), or the core's gates
    float: a dead circuit."""
    ports = set(specmod.load().ports)
    kept = {i.name.upper() for i in power_down(c)}
    drains = {i.nodes[0] for n, i in c.instances.items() if n in CORE and i.model in (NMOS, PMOS)}
    union: dict[str, str] = {}

    def find(n: str) -> str:
        return find(union[n]) if n in union else n
    left_out = []
    for n, i in c.instances.items():
        if n in CORE or n in kept:
            continue
        if _dummy(i):
            left_out.append(i.name)
            continue
        ends = (i.nodes[0], i.nodes[2]) if i.model in (NMOS, PMOS) else tuple(i.nodes[:2])
        if i.model not in (NMOS, PMOS, "rppd") or not drains & set(ends):
            raise DesignError(f"{c.path}: {i.name} is neither a core device, nor power-down (gated by en or "
                              "en_b), nor in series on a core device's drain: the writer cannot leave it "
                              "out to draw the manual's circuit")
        a, b = map(find, ends)
        if b in ports and a not in ports:
            a, b = b, a
        if a != b:
            union[b] = a
        left_out.append(i.name)
    p = Plain([n for n in c.instances if n in kept], left_out, {n: find(n) for n in union})
    _check_bias(c, p)
    return p


def _dummy(i: Instance) -> bool:
    """A layout dummy (the input pair's end gates): drain and source on one net, so no channel
    current, and gate on the body, so off and no designed MOS capacitor either. The manual's circuit
    has none, and the design's pair is sized by Table 5, not by the cell's layout."""
    return i.model in (NMOS, PMOS) and i.nodes[0] == i.nodes[2] and i.nodes[1] == i.nodes[3]


def _check_bias(c: Cell, p: Plain) -> None:
    nodes = {p.net(n) for name in p.kept for n in c.instances[name].nodes}
    gate = p.net(c.instances["XM6"].nodes[1])
    if not {"ibias", gate} <= nodes:
        raise DesignError(f"{c.path}: the power-down lines of .subckt {specmod.load().cell} do not join "
                          f"ibias to {gate} (the gate of the current sources M6, M5, M7)")


def _renamed(lines: list[str], p: Plain) -> list[str]:
    """Instance lines on the plain circuit's nets: verbatim where no net changes."""
    def word(w: str) -> str:
        return w if "=" in w else p.net(w)
    return [line if all(word(w) == w for w in line.split()) else " ".join(map(word, line.split()))
            for line in lines]


def power_down_lines(cell: Path) -> list[str]:
    """The power-down devices' instance lines as the writer draws them: the cell's own, verbatim with
    their '+' continuations, on the plain circuit's nets (M6's diode switch on the ibias pin)."""
    c = read_cell(cell)
    p = plain(c)
    return [line for n in p.kept for line in _renamed(c.lines[n], p)]


def feet(c: Cell) -> dict[str, list[str]]:
    """Each foot switch of the cell (a MOS, not a core device, gated by en, whose drain is the
    internal source node of core MOS devices, as XMfoot_6 under XM6 on s6) -> the core devices
    standing on it, each by its name in the cell. A cascode, gated otherwise, is no foot."""
    ports = set(specmod.load().ports)
    core = [i for n, i in c.instances.items() if n in CORE and i.model in (NMOS, PMOS)]
    out = {}
    for n, i in c.instances.items():
        if n in CORE or i.model not in (NMOS, PMOS) or i.nodes[1] != "en" or i.nodes[0] in ports:
            continue
        above = [m.name for m in core if m.nodes[2] == i.nodes[0]]
        if above:
            out[i.name] = above
    return out


def drain_currents(ibias: float, widths: dict[str, float]) -> dict[str, float]:
    """Each core MOS's current as the manual's eq. 22-23 give it: M5 and M7 mirror M6 by width."""
    tail, sink = (ibias * widths[n] / widths["XM6"] for n in ("XM5", "XM7"))
    half = tail / 2
    return {"XM6": ibias, "XM5": tail, "XM7": sink, "XM1": half, "XM2": half, "XM3": half, "XM4": half,
            "XM9": sink}


def _foot_lines(d: Design, c: Cell, p: Plain, foot: str, above: list[str]) -> list[str]:
    """A foot's lines with its W scaled with the current it carries: the design's current in the
    devices above it against the cell's own at the spec's Ibias. Every foot keeps the cell's
    current density, so the cell's drop (a few mV), equal under each source, and its small
    degeneration of the source above it."""
    kf = kit_figures()
    widths = {inst: w for inst, _, w, _ in mos_sizes(d)}
    try:
        cell_w = {n: spice_number(c.instances[n].params.get("w", "")) for n in (*widths, foot.upper())}
    except InputError as e:
        raise DesignError(f"{c.path}: {foot} or a core MOS has no plain width: {e}") from e
    mine = drain_currents(d.ibias, widths)
    cells = drain_currents(specmod.load().conditions["ibias"], cell_w)
    ratio = sum(mine[a.upper()] for a in above) / sum(cells[a.upper()] for a in above)
    w = max(snap(cell_w[foot.upper()] * ratio, kf.grid), kf.min_w[c.instances[foot.upper()].model])
    new = {"w": f"{um_text(w)}u", "ng": str(fingers(w))}

    def sized(word: str) -> str:
        key, eq, _ = word.partition("=")
        return f"{key}={new[key.lower()]}" if eq and key.lower() in new else word
    return [" ".join(map(sized, line.split())) for line in _renamed(c.lines[foot.upper()], p)]


def _mos_line(inst: str, nodes: list[str], model: str, w: float, l: float) -> str:
    return f"{inst} {' '.join(nodes)} {model} w={um_text(w)}u l={um_text(l)}u ng={fingers(w)} m=1"


def _rc_lines(d: Design, c: Cell, p: Plain) -> list[str]:
    """Rz and Cc on the cell's nodes (Rz's from and to, Cc's to); Rz = 0 puts Cc straight across."""
    (x, cz, body), out = map(p.net, c.instances["XRZ"].nodes), p.net(c.instances["XCC"].nodes[1])
    side = um_text(cc_side(d))
    if d.rz == 0:
        return [f"* Miller compensation, no nulling resistor (Rz = 0): {x} - Cc - {out}",
                f"XCc {x} {out} cap_cmim w={side}u l={side}u"]
    w, l = rz_sides(d)
    return [f"* Miller compensation with nulling resistor: {x} - Rz - {cz} - Cc - {out} (top plate on {cz})",
            f"XRz {x} {cz} {body} rppd w={um_text(w)}u l={um_text(l)}u b=0",
            f"XCc {cz} {out} cap_cmim w={side}u l={side}u"]


def _header(d: Design, cell: Path, p: Plain) -> list[str]:
    kf = kit_figures()
    t5 = ", ".join(f"{k} {v / TABLE5_UNITS[k][1]:.4g} {TABLE5_UNITS[k][0]}" for k, v in table5(d).items())
    lines = [f"* udamp_ota written by udamp.design from {_rel(d.source)} (design {d.name!r})",
             f"* Table 5: {t5}" + (" (Wmirror by eq. 25)" if d.wmirror_eq25 else ""),
             "* Every core device at l = L; MOS fingers of at most 4 um (the kit's lv PMOS model is wrong",
             "* for wide single fingers). CL and Ibias are bench conditions, not in this netlist."]
    if d.rz > 0:
        w, l = rz_sides(d)
        lines.append(f"* Rz: rppd {um_text(w)} x {um_text(l)} um = {rppd_ohm(kf, w, l):.1f} ohm by the kit's "
                     f"rsh {kf.rppd_rsh:g} ohm/sq and heads ({LONE_CORNER} corner)")
    s = cc_side(d)
    lines.append(f"* Cc: cap_cmim {um_text(s)} um square = {cmim_farad(kf, s) * 1e12:.4f} pF by the kit's "
                 f"area and perimeter capacitance ({LONE_CORNER} corner)")
    lines += [f"* nodes and power-down: as in {_rel(str(cell))}, its instance lines copied verbatim but",
              "* the foot switches' widths, scaled with the current each carries (the cell's density)"]
    if p.left_out:
        nets = ", ".join(f"{a} -> {b}" for a, b in p.nets.items())
        lines += [f"* and the manual's circuit (Figure 5): {', '.join(p.left_out)} of the cell left out, each",
                  f"* a wire ({nets})"]
    return lines


def _rel(path: str) -> str:
    p = Path(path).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(path)


def netlist(d: Design, cell: Path = sim.CELL_NETLIST) -> str:
    """The udamp_ota subcircuit of a design: the manual's circuit (plain()) in kit devices only, plain
    numbers, on the cell's nodes."""
    spec = specmod.load()
    c = read_cell(cell)
    p = plain(c)
    under = feet(c)
    body = [_mos_line(inst, list(map(p.net, c.instances[inst].nodes)), model, w, d.l)
            for inst, model, w, _ in mos_sizes(d)]
    names = {n: c.instances[n].name for n in p.kept}
    rest = [line for n in p.kept for line in (_foot_lines(d, c, p, names[n], under[names[n]])
                                              if names[n] in under else _renamed(c.lines[n], p))]
    return "\n".join([*_header(d, cell, p), f".subckt {spec.cell} {' '.join(spec.ports)}", *body,
                      *_rc_lines(d, c, p), *rest, f".ends {spec.cell}", ""])


def write_netlist(d: Design, path: str | Path, cell: Path = sim.CELL_NETLIST) -> Path:
    """Write the netlist; on any error nothing is written."""
    text = netlist(d, cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
