"""Wrap Magic's flat extracted netlist as `.subckt udamp_ota` in the schematic's port order, with
device lines in the kit's form, and count what extraction added (figures before and after).

    python -m udamp.pex wrap RAW OUT     RAW: ext2spice output of signoff/extract.tcl
    python -m udamp.pex summary NETLIST  device and parasitic counts of any udamp_ota netlist

Standard library only. A bad RAW (missing, no devices, a port not connected) exits 2 and leaves
no OUT behind, so nothing downstream simulates a stale or half extraction.
"""
from __future__ import annotations

import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .layout_checks import InputError, logical_lines, parse_subckt, spice_number

CELL = "udamp_ota"
CELL_NETLIST = Path(__file__).resolve().parents[2] / "cells" / f"{CELL}.spice"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Terminal counts the kit's subckts take: rppd always carries its body node (3).
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
# Kit defaults Magic leaves out: ng and m on MOS (one finger per extracted device), b on rppd.
DEFAULTS = {"sg13_lv_nmos": {"ng": "1", "m": "1"}, "sg13_lv_pmos": {"ng": "1", "m": "1"},
            "rppd": {"b": "0"}, "cap_cmim": {}}


class PexError(ValueError):
    """The raw extraction cannot stand in for the schematic cell."""


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]

    def line(self) -> str:
        return " ".join([self.name, *self.nodes, self.model, *(f"{k}={v}" for k, v in self.params.items())])


@dataclass
class Netlist:
    name: str = ""   # the .subckt's name, "" when the netlist has none
    ports: list[str] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    parasitics: list[list[str]] = field(default_factory=list)   # R and C lines as tokens


def parse_device(tokens: list[str]) -> Device:
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    positional = [t for t in tokens[1:] if "=" not in t]
    if len(positional) < 2:
        raise PexError(f"subckt call without nodes and model: {' '.join(tokens)}")
    return Device(tokens[0], positional[:-1], positional[-1], params)


def parse(text: str) -> Netlist:
    """One flat netlist: the .subckt (if any) and its X, R and C lines. Case folded, as ngspice does."""
    net, subckts = Netlist(), 0
    for line in logical_lines(text.lower()):
        tokens = line.split()
        head = tokens[0]
        if head == ".subckt":
            subckts += 1
            net.name = tokens[1] if len(tokens) > 1 else ""
            net.ports = [t for t in tokens[2:] if "=" not in t]
        elif head[0] == "x":
            net.devices.append(parse_device(tokens))
        elif head[0] in "rc":
            net.parasitics.append(tokens)
        elif head not in (".ends", ".end"):
            raise PexError(f"unexpected line in a flat extraction: {line}")
    if subckts > 1:
        raise PexError(f"{subckts} subckts: the extraction was not flattened")
    return net


def normalise(dev: Device) -> Device:
    """The kit's form: a known model, its terminal count, w/l first, then ng/m (or b) and the rest."""
    if dev.model not in TERMINALS:
        raise PexError(f"{dev.name}: model {dev.model!r} is not one the wrapper knows ({', '.join(TERMINALS)})")
    if len(dev.nodes) != TERMINALS[dev.model]:
        raise PexError(f"{dev.name}: {dev.model} needs {TERMINALS[dev.model]} nodes, has {len(dev.nodes)}")
    params = {k: dev.params[k] for k in ("w", "l") if k in dev.params}
    params.update(DEFAULTS[dev.model])
    params.update(dev.params)
    return Device(dev.name, dev.nodes, dev.model, params)


def connected_nodes(net: Netlist) -> set[str]:
    """Nodes on a device or a parasitic R: the ones a port must be among (C alone is no connection)."""
    nodes = {n for d in net.devices for n in d.nodes}
    return nodes | {n for t in net.parasitics if t[0][0] == "r" for n in t[1:3]}


def is_zero_c(tokens: list[str]) -> bool:
    """A C that ext2spice printed as 0 (below its 0.01 aF resolution): no element, only a line."""
    return tokens[0][0] == "c" and spice_number(tokens[3]) == 0.0


def canonical_caps(parasitics: list[list[str]]) -> list[str]:
    """C lines sorted by node pair and renumbered: Magic lists coupling caps in hash order, which
    changes from run to run (seen on the test GDS), and the netlist must repeat byte for byte."""
    caps = sorted((sorted(t[1:3]), t[3]) for t in parasitics if t[0][0] == "c" and not is_zero_c(t))
    return [f"c{i} {a} {b} {value}" for i, ((a, b), value) in enumerate(caps)]


def check(net: Netlist, ports: list[str]) -> None:
    if not net.devices:
        raise PexError("no devices in the extracted netlist (empty layout, or Magic failed)")
    missing = [p for p in ports if p not in connected_nodes(net)]
    if missing:
        raise PexError(f"port(s) {', '.join(missing)} not connected in the extraction "
                       f"(no label on the net, or the label sits on unconnected metal)")


def wrap(raw_text: str, ports: list[str], cell: str = CELL, source: str = "") -> str:
    """The wrapped netlist text: `.subckt cell ports` in the given order around the flat body."""
    net = parse(raw_text)
    check(net, ports)
    devices = [normalise(d) for d in net.devices]
    extra = [p for p in net.ports if p not in ports]
    resistors = [t for t in net.parasitics if t[0][0] == "r"]
    body = [d.line() for d in devices] + [" ".join(t) for t in resistors] + canonical_caps(net.parasitics)
    head = [f"* {cell}: flat R+C extraction by Magic (signoff/extract.tcl), wrapped by udamp.pex",
            f"* source: {source or 'raw ext2spice netlist'}; Magic's port order was: {' '.join(net.ports) or '(none)'}"]
    if extra:
        head.append(f"* labels that are no port of {cell}, kept as internal nodes: {' '.join(extra)}")
    return "\n".join([*head, f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def net_of(node: str) -> str:
    """The net a node of Magic's R network belongs to: vss.t12 (a terminal) and vss.n3 (a node
    inside the net's resistor network) are both vss."""
    return re.sub(r"\.[tn]\d+$", "", node)


def tied_off(dev: Device) -> bool:
    """Every terminal on one net (a pair's dummy on its ring): the kit's LVS drops such a device."""
    return len({net_of(n) for n in dev.nodes}) == 1


def summary(text: str) -> dict:
    """Devices by model (instances, fingers = ng*m, total W; the fingers of tied-off devices apart),
    parasitic R and C counts, total C in F."""
    net = parse(text)
    devices: dict[str, int] = {}
    fingers: dict[str, int] = {}
    tied: dict[str, int] = {}
    width: dict[str, float] = {}
    for d in net.devices:
        devices[d.model] = devices.get(d.model, 0) + 1
        if d.model in MOS_MODELS:
            m = int(spice_number(d.params.get("m", "1")))
            n = int(spice_number(d.params.get("ng", "1"))) * m
            fingers[d.model] = fingers.get(d.model, 0) + n
            if tied_off(d):
                tied[d.model] = tied.get(d.model, 0) + n
            width[d.model] = width.get(d.model, 0.0) + spice_number(d.params.get("w", "0")) * m
    r = [t for t in net.parasitics if t[0][0] == "r"]
    c = [t for t in net.parasitics if t[0][0] == "c"]
    return {"devices": devices, "mos_fingers": fingers, "mos_tied_off": tied, "mos_w_total_m": width,
            "parasitic_r": len(r), "parasitic_c": len(c),
            "parasitic_c_total_f": sum(spice_number(t[3]) for t in c)}


def describe(s: dict) -> str:
    """One line of a summary(): devices by model, R and C counts, total C."""
    devs = ", ".join(f"{k} {v}" for k, v in sorted(s["devices"].items()))
    return (f"{sum(s['devices'].values())} devices ({devs}), {s['parasitic_r']} R, "
            f"{s['parasitic_c']} C, {s['parasitic_c_total_f'] * 1e15:.1f} fF total C")


def schematic_ports(path: Path = CELL_NETLIST, cell: str = CELL) -> list[str]:
    """The port order of the schematic cell: the extracted cell must plug into the same benches."""
    return [p.lower() for p in parse_subckt(path, cell).ports]


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def wrap_file(raw: Path, out: Path, ports: list[str] | None = None) -> dict:
    """Wrap RAW into OUT; on any error remove OUT, so no stale or half netlist is left there."""
    try:
        if not raw.is_file():
            raise PexError(f"no raw extraction at {raw} (Magic wrote nothing: see its log)")
        text = wrap(raw.read_text(), ports or schematic_ports(), source=str(raw))
    except (PexError, InputError):
        out.unlink(missing_ok=True)
        raise
    write_atomic(out, text)
    return summary(text)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) == 3 and args[0] == "wrap":
            s = wrap_file(Path(args[1]), Path(args[2]))
            print(f"udamp.pex: wrote {args[2]}: {json.dumps(s)}")
        elif len(args) == 2 and args[0] == "summary":
            print(json.dumps(summary(Path(args[1]).read_text()), indent=1))
        else:
            print("usage: python -m udamp.pex wrap RAW OUT | summary NETLIST", file=sys.stderr)
            return 2
    except (PexError, InputError, OSError) as e:
        print(f"udamp.pex: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
