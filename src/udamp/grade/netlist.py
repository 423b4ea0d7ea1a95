"""The validator every hand-in netlist passes before anything is simulated.

ngspice runs whatever a deck holds (a .control block's `shell`, `source`, `write`), so udamp never
includes a student's file: it reads it here, accepts only kit device instances (X lines) and
subckts, .param and .ends statements it can name, and writes the checked statements, normalised,
into its own deck. Steps, each rejecting with the line of the offending statement: reading,
statements and structure (syntax), the cell, instances, parameters and names (semantics), the
flattened cell's recursion, device count, depth and DC paths (topology); the normalised text and
the entry points are here.

Subckts the hand-in defines but udamp_ota never instantiates are checked like the rest and left out
of the normalised text: the deck holds only what the cell simulates.
"""
from __future__ import annotations

import errno
import hashlib
import os
import stat
from dataclasses import dataclass
from pathlib import Path

from ..spec import Spec
from . import kitdevices, semantics, syntax, topology
from .syntax import Netlist, Params, Parasitic, Rejected

HEADER = "* {cell} hand-in, normalised by udamp.grade (sha256 {sha})"


@dataclass(frozen=True)
class Checked:
    text: str       # the normalised netlist udamp writes into its own deck
    sha256: str     # hex digest of the raw file bytes
    devices: int    # kit devices after flattening every subckt instance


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
    topology.order(net, list(net.subckts))
    used = topology.order(net, [cell.name])
    devices = topology.device_count(cell, net, used, spec.grading.max_devices)
    topology.depth(cell, net, used, spec.grading.max_depth)
    topology.dc_paths(net, used, kit)
    sha = hashlib.sha256(data).hexdigest()
    return Checked(_render(net, used, HEADER.format(cell=spec.cell, sha=sha)), sha, devices)


def check_file(path, spec: Spec, *, parasitics: bool = False) -> Checked:
    """check_bytes on a regular file, reading at most grading.max_bytes + 1 bytes of it."""
    return check_bytes(_read_prefix(Path(path), spec.grading.max_bytes + 1), spec, parasitics=parasitics)


def _read_prefix(path: Path, limit: int) -> bytes:
    """At most `limit` bytes; a FIFO or device is refused before it is read (it could block or never
    end), a symbolic link too (its target's text would show in the reasons)."""
    try:
        fd = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_NOFOLLOW)
    except OSError as e:
        if e.errno == errno.ELOOP:
            raise Rejected(0, "the hand-in is a symbolic link: give the netlist file itself") from None
        raise Rejected(0, f"cannot read the hand-in: {e.strerror or e}") from None
    try:
        if not stat.S_ISREG(os.fstat(fd).st_mode):
            raise Rejected(0, "the hand-in is not a regular file: give the netlist file itself")
        chunks, size = [], 0
        while size < limit:
            chunk = os.read(fd, min(1 << 16, limit - size))
            if not chunk:
                break
            chunks.append(chunk)
            size += len(chunk)
        return b"".join(chunks)
    except OSError as e:
        raise Rejected(0, f"cannot read the hand-in: {e.strerror or e}") from None
    finally:
        os.close(fd)
