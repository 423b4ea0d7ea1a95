"""Reading a student's file, netlist or .yaml: at most a bound of bytes, from a regular file only.
A FIFO or device could block or never end, and a symbolic link would show its target's text in the
reasons, so both are refused before a byte is read."""
from __future__ import annotations

import errno
import os
import stat
from pathlib import Path

from .syntax import escape

# What a path names when it is no regular file, in the words of a reason
KINDS = ((stat.S_ISDIR, "a folder"), (stat.S_ISFIFO, "a FIFO (a named pipe)"),
         (stat.S_ISCHR, "a character device"), (stat.S_ISBLK, "a block device"), (stat.S_ISSOCK, "a socket"))


class Unreadable(Exception):
    """What is wrong with the file, as the end of a sentence: "is a symbolic link", ...; `kind` is
    true when the path names something other than a file (another file would do), false when the
    file is there but cannot be read."""

    def __init__(self, what: str, kind: bool):
        super().__init__(what)
        self.kind = kind


def shown(path) -> str:
    """A path as the command was given it, for a reason: escaped, never cut."""
    return escape(str(path))


def read_prefix(path: Path, limit: int) -> bytes | None:
    """At most `limit` bytes of a regular file; None when there is no file; Unreadable otherwise."""
    try:
        fd = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_NOFOLLOW)
    except OSError as e:
        if e.errno == errno.ENOENT:
            return None
        raise _open_error(e) from None
    try:
        mode = os.fstat(fd).st_mode
        if not stat.S_ISREG(mode):
            kind = next((name for test, name in KINDS if test(mode)), "a file of another kind")
            raise Unreadable(f"is {kind}, not a regular file", kind=True)
        chunks, size = [], 0
        while size < limit:
            chunk = os.read(fd, min(1 << 16, limit - size))
            if not chunk:
                break
            chunks.append(chunk)
            size += len(chunk)
        return b"".join(chunks)
    except OSError as e:
        raise Unreadable(f"cannot be read: {e.strerror or e}", kind=False) from None
    finally:
        os.close(fd)


def _open_error(e: OSError) -> Unreadable:
    if e.errno == errno.ELOOP:     # O_NOFOLLOW on a link
        return Unreadable("is a symbolic link", kind=True)
    if e.errno in (errno.EACCES, errno.EPERM):
        return Unreadable("is not readable (permission denied)", kind=False)
    if e.errno == errno.ENOTDIR:
        return Unreadable("is not there: a part of its path is a file, not a folder", kind=False)
    return Unreadable(f"cannot be read: {e.strerror or e}", kind=False)
