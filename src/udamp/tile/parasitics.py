"""Net capacitance of a tile from Magic's C-only flat extraction (signoff/extract.tcl, PEX_RESISTANCE=0).

What a net's wiring capacitance counts: every C element Magic extracts with the net on either
node: area and fringe to the substrate (Magic's substrate node, the net of the body ring, e.g. b
or vss) and coupling to every other net. Not the drain and source junctions: Magic writes them
as ad/as/pd/ps on the device lines, for the kit's MOS model to turn into capacitance at its own
bias; udamp.tile.drainsim simulates them (the drains' totals with the devices in).

    python -m udamp.tile.parasitics extract GDS TOP OUT   Magic (signoff/extract.tcl, PEX_RESISTANCE=0), checked;
                                                           make tile-pex runs this

bench_netlist writes the same netlist as the DUT of benches/tile_drain_c.cir (udamp.tile.drainsim),
whose simulated drain capacitance checks these sums by another method.

Standard library only. A missing netlist, one without devices (Magic can exit 0 after an error)
or one with parasitic resistors (a net split into pieces has no single capacitance) is refused.
"""
from __future__ import annotations

import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..layout_checks import InputError, logical_lines, spice_number

REPO = Path(__file__).resolve().parents[3]
EXTRACT = REPO / "signoff" / "extract.tcl"
DRAINS = ("da", "db")
# The ports of both subckts bench_netlist writes, in the order benches/tile_drain_c.cir connects
# them: the pair tile's own (udamp.tile.netlist), then Magic's substrate node. The kit's magicrc
# names the substrate sub!, which ext2spice writes as sub; in an NMOS tile the ptap ring merges it
# into b and the port is left unconnected inside, in a PMOS tile (body b = NWell) it is a net of its
# own, which the parser counts as ground and the bench must ground too.
BENCH_PORTS = ("da", "db", "ga", "gb", "s", "b", "sub")
BENCH_WIRING, BENCH_TOTAL = "drain_c_wiring", "drain_c_total"


class ParasiticsError(ValueError):
    """The extracted netlist cannot give the capacitance asked for."""


@dataclass
class Extraction:
    devices: list[tuple[str, list[str], dict[str, str]]] = field(default_factory=list)  # name, nodes, params
    caps: list[tuple[str, str, float]] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)

    def nets(self) -> set[str]:
        return {n for _, nodes, _ in self.devices for n in nodes} | {n for a, b, _ in self.caps for n in (a, b)}


def _number(text: str, line: str) -> float:
    try:
        return spice_number(text)
    except InputError as e:
        raise ParasiticsError(f"not a number in {line!r}: {e}") from e


def parse(text: str, source: str = "netlist") -> Extraction:
    """Device (X) and capacitor (C) lines of one flat netlist, names folded to lower case."""
    ex = Extraction()
    for line in logical_lines(text.lower()):
        tokens = line.split()
        head = tokens[0]
        if head[0] == "x":
            positional = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            ex.devices.append((head, positional[:-1], params))
        elif head[0] == "c":
            if len(tokens) != 4:
                raise ParasiticsError(f"{source}: capacitor line is not 'C n1 n2 value': {line}")
            ex.caps.append((tokens[1], tokens[2], _number(tokens[3], line)))
        elif head[0] == "r":
            raise ParasiticsError(f"{source}: parasitic resistor {head}: this is an R+C extraction "
                                  "(signoff/extract.tcl); net capacitance needs the C-only one (PEX_RESISTANCE=0)")
        elif head == ".subckt":
            ex.ports = tokens[2:]
        elif head not in (".ends", ".end"):
            raise ParasiticsError(f"{source}: unexpected line in a flat extraction: {line}")
    if not ex.devices:
        raise ParasiticsError(f"{source}: no devices in the extracted netlist (empty layout, wrong top "
                              "cell, or Magic failed: see its log)")
    return ex


def read(netlist_path: str | Path) -> Extraction:
    path = Path(netlist_path)
    if not path.is_file():
        raise ParasiticsError(f"no extracted netlist at {path} (Magic wrote nothing: see its log)")
    return parse(path.read_text(), str(path))


def _check_net(ex: Extraction, net: str, source: str) -> str:
    net = net.lower()
    if net not in ex.nets():
        known = sorted(ex.nets())
        raise ParasiticsError(f"{source}: no net {net!r} (no label on it in the layout?); nets: "
                              f"{', '.join(known[:20])}{' ...' if len(known) > 20 else ''}")
    return net


def wiring(ex: Extraction, net: str) -> float:
    """Farads: every C element with the net on either node, to substrate and coupling."""
    return sum(c for a, b, c in ex.caps if net in (a, b))


def drain_caps(netlist_path: str | Path) -> dict[str, float]:
    """{"da": C, "db": C}: the wiring capacitance (F) of both drain nets of a pair tile."""
    ex = read(netlist_path)
    return {d: wiring(ex, _check_net(ex, d, str(netlist_path))) for d in DRAINS}


def bench_netlist(netlist_path: str | Path) -> str:
    """The DUT of benches/tile_drain_c.cir: the extracted netlist twice, as BENCH_WIRING (its C lines
    alone, a pure capacitor network) and BENCH_TOTAL (devices and C lines), both with the ports
    BENCH_PORTS. Only lines parse() has read are copied (X and C), so the deck holds nothing else of
    the extracted file."""
    path = Path(netlist_path)
    ex = read(path)
    for d in DRAINS:
        _check_net(ex, d, str(path))
    stray = sorted(set(ex.ports) - set(BENCH_PORTS))
    if stray:
        raise ParasiticsError(f"{path}: ports {', '.join(stray)} are not a pair tile's "
                              f"({' '.join(BENCH_PORTS)}): the drain bench would leave them floating")
    lines = logical_lines(path.read_text().lower())
    devices = [l for l in lines if l[0] == "x"]
    caps = [l for l in lines if l[0] == "c"]
    ports = " ".join(BENCH_PORTS)
    return "\n".join([f"* {path.name} for benches/tile_drain_c.cir, written by udamp.tile.parasitics",
                      f".subckt {BENCH_WIRING} {ports}", *caps, f".ends {BENCH_WIRING}",
                      f".subckt {BENCH_TOTAL} {ports}", *devices, *caps, f".ends {BENCH_TOTAL}", ""])


def extract(gds: Path, top: str, out: Path) -> Path:
    """Run signoff/extract.tcl on one cell; the netlist is checked, not Magic's exit code."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    rc = kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = {**kit.tool_env(), "PEX_GDS": str(Path(gds).resolve()), "PEX_TOP": top, "PEX_OUT": str(out), "PEX_RESISTANCE": "0"}
    proc = subprocess.run([kit.require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(EXTRACT)],
                          cwd=out.parent, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          timeout=600)
    (out.parent / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.is_file():
        out.unlink(missing_ok=True)
        raise ParasiticsError(f"Magic extracted nothing from {gds} (top {top}, exit {proc.returncode}): "
                              f"see {out.parent / 'magic.log'}")
    try:
        read(out)   # a device-less netlist is refused and removed, so nothing reads a figure from it
    except ParasiticsError:
        out.unlink()
        raise
    return out


def main(argv: list[str] | None = None) -> int:
    """make tile-pex: `python -m udamp.tile.parasitics extract GDS TOP OUT` (exit 2 when Magic
    gave no usable netlist, whatever its own exit code)."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 4 or args[0] != "extract":
        print("usage: python -m udamp.tile.parasitics extract GDS TOP OUT", file=sys.stderr)
        return 2
    try:
        out = extract(Path(args[1]), args[2], Path(args[3]))
    except (ParasiticsError, kit.KitError) as e:
        print(f"udamp.tile.parasitics: error: {e}", file=sys.stderr)
        return 2
    print(f"extracted: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
