"""The JSON facts that the sign-off scripts read back from a GDS (signoff/gds_facts.py,
cell_geometry.py, tile_geometry.py): read, and refused with the writer named when the file is
missing, not JSON, or lacks a key its judge needs."""
from __future__ import annotations

import json
from pathlib import Path


def read(path: str | Path, keys: tuple[str, ...], writer: str, error: type[Exception], hint: str) -> dict:
    """The facts in path; `error` when they are not what `writer` writes (hint: how to run it)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no facts file {path} ({writer} did not run: {hint})")
    try:
        facts = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise error(f"{path} is not JSON: {exc}") from exc
    if not isinstance(facts, dict) or not set(keys) <= facts.keys():
        raise error(f"{path}: not a {Path(writer).stem} facts file ({', '.join(keys)})")
    return facts
