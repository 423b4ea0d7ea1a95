"""Planted faults as patches: a unified diff under tests/faults/ that is applied to a copy of the
files it names, never to the product itself. A patch's first line says that it is a deliberate
test bug (GNU patch reads past such a head to the first `---`). A patch that does not apply
exactly (no fuzz, every hunk) is refused: a fault that was not planted proves nothing."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .spec import REPO

FAULTS_DIR = REPO / "tests" / "faults"
HEAD = "deliberate test bug"
TARGET = re.compile(r"^\+\+\+ b/(\S+)", re.M)
PATCH_TIMEOUT_S = 60


class PatchError(RuntimeError):
    """The patch is missing, is not marked as a test bug, or does not apply to the copy."""


def path_of(name: str) -> Path:
    return FAULTS_DIR / f"{name}.patch"


def targets(patch: Path) -> list[str]:
    """The files the patch changes, relative to the repository; PatchError on a patch that is not
    one: missing, without the head line, touching no file, or reaching outside the repository."""
    if not patch.is_file():
        raise PatchError(f"no fault patch {patch}")
    text = patch.read_text()
    first = (text.splitlines() or [""])[0]
    if HEAD not in first.lower():
        raise PatchError(f"{patch.name}: its first line must say it is a {HEAD}, not {first[:80]!r}")
    files = TARGET.findall(text)
    if not files:
        raise PatchError(f"{patch.name}: names no file (no '+++ b/...' line)")
    bad = [f for f in files if f.startswith("/") or ".." in Path(f).parts]
    if bad:
        raise PatchError(f"{patch.name}: reaches outside the repository: {bad}")
    return files


def apply(patch: Path, copy_root: Path, tree: tuple[str, ...] = ()) -> list[Path]:
    """Copy `tree` (folders or files of the repository, e.g. "layout") and every file the patch
    changes into copy_root at the same relative paths, then apply the patch there. Returns the
    changed copies."""
    files = targets(patch)
    for rel in (*tree, *files):
        src, dst = REPO / rel, copy_root / rel
        if not src.exists():
            raise PatchError(f"{patch.name}: {rel} is not in the repository")
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst, dirs_exist_ok=True, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(src, dst)
    argv = ["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
            "-d", str(copy_root), "-i", str(patch.resolve())]
    try:
        proc = subprocess.run(argv, capture_output=True, text=True, timeout=PATCH_TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as e:
        raise PatchError("GNU patch not found on PATH; run the README's set-up command") from e
    out = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0 or re.search(r"fuzz|FAILED|ignored|reversed", out, re.I):
        raise PatchError(f"{patch.name} does not apply exactly to a copy of the repository: "
                         f"{out.splitlines()[-1] if out else f'exit {proc.returncode}'}")
    return [copy_root / f for f in files]
