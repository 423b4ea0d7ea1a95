"""What a datasheet is made from: a run's figure records (report.Record, as `--json` writes them),
the curves behind its plots (`udamp sim lab3 --curves`), the unmet list of that run, the signed-off
GDS, and the versions of the tools and the kit on this machine. Nothing here measures; a source
that is absent stays absent, and the page says "not measured"."""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import curves as curvesmod, report, unmet
from ..spec import REPO, Spec

CURVES = "curves"    # a run folder's sub-folder of curves files, beside figures/


class SourceError(ValueError):
    """A source named for the sheet cannot be read as one."""


class ToolError(RuntimeError):
    """A tool whose version the page names cannot run or names none."""


@dataclass
class Sources:
    records: list[report.Record]
    curves: dict | None
    unmet_text: str | None          # the run's unmet list as `udamp unmet` prints it; None: no run folder
    origin: list[str]               # what was read, as given
    gds: Path | None = None


def read(paths: list[Path], gds: Path | None = None) -> Sources:
    """A run folder (figures/*.json, curves/*.json, junit.xml) or record and curves files, in any
    mix; more than one curves file, or a run folder beside files, is refused."""
    folders = [p for p in paths if p.is_dir()]
    files = [p for p in paths if not p.is_dir()]
    if folders and (files or len(folders) > 1):
        raise SourceError("give one run folder, or record and curves files, not both")
    if folders:
        return _folder(folders[0], gds)
    records, curve_sets = [], []
    for path in files:
        data = _json(path)
        if isinstance(data, list):
            records += _records(data, path)
        elif isinstance(data, dict) and "format" in data:
            curve_sets.append(curvesmod.read(path))
        else:
            raise SourceError(f"{path}: neither figure records (a JSON list) nor a curves file (an object with 'format')")
    if len(curve_sets) > 1:
        raise SourceError("more than one curves file given; the sheet draws one run's curves")
    return Sources(records, curve_sets[0] if curve_sets else None, None, [str(p) for p in paths], gds)


def _folder(folder: Path, gds: Path | None) -> Sources:
    run = unmet.read_run(folder)   # its records and its junit, as `udamp unmet --run` reads them
    items = unmet.compute(_spec(), unmet.load_parts(), run)
    found = sorted((folder / CURVES).glob("*.json"))
    if len(found) > 1:
        raise SourceError(f"{folder / CURVES} holds {len(found)} curves files; the sheet draws one run's curves")
    curves = curvesmod.read(found[0]) if found else None
    return Sources(run.records, curves, unmet.text(items, run), [str(folder)], gds)


def _spec() -> Spec:
    from .. import spec
    return spec.load()


def _json(path: Path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as e:
        raise SourceError(f"{path}: no such file") from e
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise SourceError(f"{path}: not JSON: {e}") from e


def _records(data: list, path: Path) -> list[report.Record]:
    try:
        return [report.Record(**d) for d in data]
    except TypeError as e:
        raise SourceError(f"{path}: not figure records: {e}") from e


# --- the machine ---------------------------------------------------------------------------------

# each tool's version command and the pattern its version is read with
TOOLS = {
    "ngspice": (["ngspice", "--version"], r"ngspice-(\S+)"),
    "KLayout": (["klayout", "-v"], r"KLayout (\S+)"),
    "Magic": (["magic", "--version"], r"^(\S+)"),
    "Netgen": (["netgen", "-batch", "quit"], r"Netgen (\S+)"),
    "xschem": (["xschem", "--version"], r"XSCHEM V(\S+)"),
    "OpenVAF": (["openvaf", "--version"], r"^(OpenVAF\S* \S+)"),
    # the kit's DRC and LVS decks and the layout picture run in this one, not in the klayout binary
    "KLayout Python module (PYTHON_EXE)": ([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c",
                                            "import klayout; print('klayout', klayout.__version__)"],
                                           r"^klayout (\S+)"),
}


def tool_versions() -> list[tuple[str, str]]:
    """Each tool's version as it reports it; one that reports none is named by the sha256 of its
    binary. Each runs with a HOME of its own (xschem writes ~/.xschem/xschemrc even for --version).
    A tool that is missing or prints no version at all is an error: the page names what ran."""
    out = []
    for name, (argv, pattern) in TOOLS.items():
        with tempfile.TemporaryDirectory(prefix="udamp-tool-home-") as home:
            try:
                proc = subprocess.run(argv, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                      env={**os.environ, "HOME": home}, cwd=home)
            except OSError as e:
                raise ToolError(f"{name}: {' '.join(argv)} cannot run: {e}") from e
        m = re.search(pattern, proc.stdout + proc.stderr, re.M)
        if m is None:
            raise ToolError(f"{name}: no version in the output of {' '.join(argv)}")
        version = m.group(1)
        if version.endswith(" unknown"):   # OpenVAF-reloaded's own answer: the binary itself names it
            version += f" (binary sha256 {_sha256(shutil.which(argv[0]))[:16]})"
        out.append((name, version))
    return out


def _sha256(path: str | None) -> str:
    if path is None:
        raise ToolError("a tool that answered --version is not on PATH")
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kit_version(kit: Path) -> str:
    """The kit's own record of itself: the first release heading of its CHANGELOG."""
    try:
        heading = next(line for line in (kit / "CHANGELOG.md").read_text().splitlines() if line.startswith("## "))
    except (OSError, StopIteration):
        return f"not read: no CHANGELOG.md heading in {kit}"
    return heading.removeprefix("## ").strip()


# where the sign-off leaves the signed-off GDS (`make signoff`, the Makefile's BUILD)
SIGNED_OFF_GDS = REPO / "build" / "udamp_ota.gds"
