"""Where the process kit and the simulator are. Every tool run goes through here first."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit or a tool it needs is not installed here."""


def kit_name() -> str:
    return os.environ.get("UDAMP_KIT", DEFAULT_KIT)


def kit_root(name: str | None = None) -> Path:
    """The kit folder under $PDK_ROOT, checked for the ngspice set-up the benches use."""
    name = name or kit_name()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = pdk_root / name
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(
            f"kit {name!r} not found: no {root}/libs.tech/ngspice/.spiceinit "
            f"(PDK_ROOT={pdk_root}); udamp needs IHP SG13G2 ({DEFAULT_KIT})"
        )
    return root


def tool_env(name: str | None = None) -> dict[str, str]:
    """Environment for every tool run: the kit named in PDK (the shell may say sky130A), one thread."""
    root = kit_root(name)
    env = dict(os.environ)
    env.update(PDK=root.name, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    return env


def require_tool(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise KitError(f"{tool} not found on PATH; run the README's set-up command")
    return path
