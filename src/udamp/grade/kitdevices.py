"""What the benches load from the kit, read from the kit's own model files: the subckts the corner
sections of the spec's corner pairs define (their nodes, instance parameters and the names they
define inside) and every .param name those files declare. A hand-in is checked against these facts, never against a typed copy."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..spec import Spec
from . import syntax

# The devices a hand-in may place (the course's devices), and which of their nodes conduct at DC:
# MOS drain, source and bulk (not the gate); a resistor's two ends (not its bulk); no capacitor node.
# Every other kit subckt the benches load (ptap1, Rparasitic, cparasitic, cap_rfcmim, nmoscl_*) is an
# ideal helper or a device the course does not teach.
DEVICE_CONDUCTION = {
    "sg13_lv_nmos": ((0, 2, 3),),
    "sg13_lv_pmos": ((0, 2, 3),),
    "rppd": ((0, 1),),
    "rsil": ((0, 1),),
    "rhigh": ((0, 1),),
    "cap_cmim": (),
}
PARAM_NAME = re.compile(r"([a-z_]\w*)\s*=(?!=)")
QUOTED = re.compile(r"'[^']*'|\{[^{}]*\}")


@dataclass(frozen=True)
class KitDevice:
    name: str
    nodes: tuple[str, ...]          # as the kit's .subckt line names them
    params: frozenset[str]          # instance parameters the kit declares
    conduction: tuple[tuple[int, ...], ...]
    names: frozenset[str] = frozenset()     # every .param name its subckt defines (declared and internal)


@dataclass(frozen=True)
class KitFacts:
    devices: dict[str, KitDevice]   # the devices a hand-in may place
    subckts: frozenset[str]         # every subckt the loaded sections define
    params: frozenset[str]          # every .param name in the loaded files (global and in subckts)
    global_params: frozenset[str]   # the .param names outside any subckt (corner values, rsh_rppd)
    files: tuple[str, ...]          # the files read, for messages


def sections(spec: Spec) -> tuple[tuple[str, str], ...]:
    """(corner file, section) for every .lib line udamp.sim writes for the spec's corners."""
    out = set()
    for c in spec.corners.values():
        out |= {("cornerMOSlv.lib", c.mos), ("cornerRES.lib", c.res), ("cornerCAP.lib", c.cap)}
        if spec.mc_benches:
            out.add(("cornerMOSlv.lib", c.mos + "_mismatch"))
    return tuple(sorted(out))


def facts(spec: Spec) -> KitFacts:
    """The kit's facts for this spec; kit.KitError when the kit is not installed."""
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    return _read(str(models), sections(spec))


def _statements(path: Path) -> list[tuple[str, str]]:
    """(first physical line, whole statement) per statement, read as a hand-in is read."""
    return [(st.first, st.text) for st in syntax.statements(path.read_text(errors="replace"))]


def _param_names(text: str) -> list[str]:
    return PARAM_NAME.findall(QUOTED.sub(" ", text))


class _Reader:
    """Walks the corner sections and the files they include, in the context of the open subckt."""

    def __init__(self, models: Path):
        self.models = models
        self.subckts: dict[str, tuple[tuple[str, ...], set[str]]] = {}
        self.defined: dict[str, set[str]] = {}     # per subckt: every .param name in its body
        self.params: set[str] = set()
        self.global_params: set[str] = set()
        self.files: list[str] = []
        self.current: str | None = None
        self.leading = False    # still in the .param statements that open a subckt's body

    def section(self, corner_file: str, name: str) -> None:
        inside = found = False
        for first, stmt in _statements(self.models / corner_file):
            words = stmt.split()
            if words[0] == ".lib" and len(words) == 2:
                inside = words[1] == name
                found = found or inside
            elif words[0] == ".endl":
                inside = False
            elif inside:
                self.statement(first, stmt)
        if not found:
            raise kit.KitError(f"the kit's {corner_file} has no section {name!r}, which the spec's corners name")

    def file(self, name: str) -> None:
        path = self.models / name.strip("'\"")
        if not path.is_file():
            raise kit.KitError(f"the kit includes {path}, which is not there")
        self.files.append(path.name)
        for first, stmt in _statements(path):
            self.statement(first, stmt)

    def statement(self, first: str, stmt: str) -> None:
        words = stmt.split()
        if words[0] in (".include", ".inc"):
            self.file(words[1])
        elif words[0] == ".lib" and len(words) == 3:
            self.section(words[1], words[2])
        elif words[0] == ".subckt":
            self.open(stmt)
        elif words[0] == ".ends":
            self.current = None
        elif words[0] == ".param":
            self.params.update(_param_names(stmt))
            if not self.current:
                self.global_params.update(_param_names(stmt))
            else:
                self.defined[self.current].update(_param_names(stmt))
            if self.current and self.leading:
                # a kit subckt without parameters on its .subckt line declares its instance
                # parameters on the first line of its opening .param statements (rppd: w l b ...);
                # the continuation lines that follow derive internal values (weff, leff, rz)
                self.subckts[self.current][1].update(_param_names(first))
        else:
            self.leading = False

    def open(self, stmt: str) -> None:
        words = QUOTED.sub(" ", stmt).replace("=", " = ").split()
        nodes = []
        for i, w in enumerate(words[2:], 2):
            if w == "params:" or (i + 1 < len(words) and words[i + 1] == "="):
                break
            nodes.append(w)
        self.current, self.leading = words[1], True
        self.subckts[words[1]] = (tuple(nodes), set(_param_names(stmt)))
        self.defined[words[1]] = set()


@lru_cache(maxsize=4)
def _read(models: str, sects: tuple[tuple[str, str], ...]) -> KitFacts:
    reader = _Reader(Path(models))
    for corner_file, name in sects:
        reader.section(corner_file, name)
    devices = {}
    for name, conduction in DEVICE_CONDUCTION.items():
        if name not in reader.subckts:
            raise kit.KitError(f"the kit's sections {sects} define no {name}, a device udamp hands in")
        nodes, params = reader.subckts[name]
        if max((i for group in conduction for i in group), default=0) >= len(nodes):
            raise kit.KitError(f"the kit's {name} has nodes {nodes}, fewer than udamp expects")
        devices[name] = KitDevice(name, nodes, frozenset(params), conduction,
                                  frozenset(params | reader.defined[name]))
    return KitFacts(devices, frozenset(reader.subckts), frozenset(reader.params),
                    frozenset(reader.global_params), tuple(dict.fromkeys(reader.files)))
