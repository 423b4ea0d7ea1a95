"""The validator every hand-in netlist passes before anything is simulated.

ngspice runs whatever a deck holds (a .control block's `shell`, `source`, `write`), so udamp never
includes a student's file: it reads it here, accepts only kit device instances (X lines) and
subckts, .param and .ends statements it can name, and writes the checked statements, normalised,
into its own deck. Steps, each rejecting with the line of the offending statement: reading,
statements and structure (syntax), the cell, instances, parameters and names (semantics), the
flattened cell's recursion, device and instance counts and depth (topology), every parameter value
computed as ngspice will (params: circular definitions, constant errors, m as a parallel count in
the device bound), DC paths (topology); the normalised text and the entry points are here.

Subckts the hand-in defines but udamp_ota never instantiates are checked like the rest and left out
of the normalised text: the deck holds only what the cell simulates.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

from ..spec import Spec
from . import files, kitdevices, params, semantics, syntax, topology
from .syntax import Netlist, Params, Parasitic, Rejected

HEADER = "* {cell} hand-in, normalised by udamp.grade (sha256 {sha})"


@dataclass(frozen=True)
class Checked:
    text: str       # the normalised netlist udamp writes into its own deck
    sha256: str     # hex digest of the raw file bytes
    devices: int    # kit devices after flattening every subckt instance, each counted m times


# ---- normalised text ----------------------------------------------------------------------------

def _pairs(pairs) -> str:
    return "".join(f" {n}={v}" for n, v in pairs)


def _render(net: Netlist, used: list[str], header: str) -> str:
    lines = [header]
    for item in net.top:
        if isinstance(item, Params):
            lines.append(".param" + _pairs(item.pairs))
        elif item.name in used:
            params = " params:" + _pairs(item.params) if item.params else ""
            lines.append(" ".join([".subckt", item.name, *item.ports]) + params)
            lines += [_render_item(i) for i in item.body]
            lines.append(f".ends {item.name}")
    return "\n".join(lines) + "\n"


def _render_item(item) -> str:
    if isinstance(item, Params):
        return ".param" + _pairs(item.pairs)
    if isinstance(item, Parasitic):
        return " ".join([item.name, *item.nodes, item.value])
    return " ".join([item.name, *item.nodes, item.target]) + _pairs(item.params)


# ---- entry points -------------------------------------------------------------------------------

def check_bytes(data: bytes, spec: Spec, *, parasitics: bool = False) -> Checked:
    """The checked, normalised netlist of a hand-in; Rejected naming the first thing not allowed.
    With parasitics=True (an extracted netlist) two-terminal R and C with plain values are allowed."""
    kit = kitdevices.facts(spec)
    text = syntax.decode(data, spec.grading.max_bytes)
    net = syntax.structure(syntax.statements(text), parasitics)
    cell = semantics.cell(net, spec)
    semantics.check(net, kit, semantics.forbidden(spec, kit))
    params.circular(net)
    topology.order(net, list(net.subckts))
    used = topology.order(net, [cell.name])
    # the flattened walk that computes the values runs only once these bound it
    g = spec.grading
    topology.device_count(cell, net, used, g.max_devices)
    topology.instance_count(cell, net, used, g.max_devices * g.max_depth)
    topology.depth(cell, net, used, g.max_depth)
    devices = topology.device_bound(cell, params.device_total(net, cell, kit), g.max_devices)
    topology.dc_paths(net, used, kit)
    sha = hashlib.sha256(data).hexdigest()
    return Checked(_render(net, used, HEADER.format(cell=spec.cell, sha=sha)), sha, devices)


def check_file(path, spec: Spec, *, parasitics: bool = False) -> Checked:
    """check_bytes on a regular file, reading at most grading.max_bytes + 1 bytes of it."""
    return check_bytes(_read_prefix(Path(path), spec.grading.max_bytes + 1), spec, parasitics=parasitics)


def _read_prefix(path: Path, limit: int) -> bytes:
    """At most `limit` bytes of a regular file (files.read_prefix: no link, no FIFO)."""
    try:
        data = files.read_prefix(path, limit)
    except files.Unreadable as e:
        advice = ": give the netlist file itself" if e.kind else ""
        raise Rejected(0, f"the hand-in {e}{advice}") from None
    if data is None:
        raise Rejected(0, "there is no such file")
    return data
