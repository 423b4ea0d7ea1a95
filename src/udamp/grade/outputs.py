"""Where `udamp grade` may write its class outputs (--json, --csv, --plot): never over a hand-in or
its .yaml, never twice to one file, and over an existing file only when udamp wrote it there
before (a re-grade rewrites its own gradebook). Checked before anything is graded, so a refused
path loses nothing."""
from __future__ import annotations

import os
from pathlib import Path

from . import table
from .handin import params_path

# what each of udamp's outputs starts with (table.write_json: a list of objects whose first key is
# "file"; table.write_csv: the header line; plot.class_chart: a PNG whose text chunk names udamp)
PNG_SOFTWARE = "udamp grade"
_PREFIX_BYTES = 4096


class OutputRefused(ValueError):
    """An output path that would overwrite something udamp did not write."""


def _same(a: Path, b: Path) -> bool:
    try:
        return a.resolve() == b.resolve() or (a.exists() and b.exists() and os.path.samefile(a, b))
    except OSError:
        return False


def _head(path: Path) -> bytes:
    with open(path, "rb") as f:
        return f.read(_PREFIX_BYTES)


def written_by_udamp(path: Path, kind: str) -> bool:
    """True when the file's first bytes are those udamp writes for an output of this kind."""
    try:
        head = _head(path)
    except OSError:
        return False
    if kind == "json":
        return head.startswith(b'[\n {\n  "file": ') or head == b"[]\n"
    if kind == "csv":
        # An earlier udamp's gradebook (its header, exactly) is udamp's own output too, and is
        # written over: it is what the same `udamp grade ... --csv F` wrote before the points were
        # split (its bonus was folded into its points), so a re-grade after the update replaces it
        # with the split columns, as any re-grade replaces its gradebook. Refusing it would stop the
        # one command staff run again after updating, and keep nothing a re-grade cannot give
        # (the results and the hand-ins are untouched). Any other header is still refused.
        first = head.split(b"\n", 1)[0]
        return any(first == ",".join(fields).encode() for fields in (table.CSV_FIELDS, *table.OLD_CSV_FIELDS))
    return head.startswith(b"\x89PNG\r\n\x1a\n") and b"Software\x00" + PNG_SOFTWARE.encode() in head


def check(outputs: dict[str, Path | None], handins: list[Path]) -> None:
    """OutputRefused naming the first output that would land on an input, on another output, or
    on a file udamp did not write."""
    inputs = [p for h in handins for p in (Path(h), params_path(Path(h)))]
    given = [(kind, Path(p)) for kind, p in outputs.items() if p is not None]
    for i, (kind, path) in enumerate(given):
        flag = f"--{kind}"
        if any(_same(path, h) for h in inputs):
            raise OutputRefused(f"{flag} {path} is one of the hand-ins (or its .yaml): the class's files are "
                                "never written over; name another file (put -- before the hand-ins)")
        if any(_same(path, other) for _, other in given[:i]):
            raise OutputRefused(f"{flag} {path} is also another output's path: give each its own file")
        if path.is_dir():
            raise OutputRefused(f"{flag} {path} is a folder: name a file")
        if path.exists() and not written_by_udamp(path, kind):
            raise OutputRefused(f"{flag} {path} exists and is not an output udamp wrote: it is never "
                                "written over; move it or name another file")
