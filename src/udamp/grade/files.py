"""Reading a student's file, netlist or .yaml: at most a bound of bytes, from a regular file only.
A FIFO or device could block or never end, and a symbolic link would show its target's text in the
reasons, so both are refused before a byte is read."""
from __future__ import annotations

import errno
import os
import stat
from pathlib import Path


class Unreadable(Exception):
    """What is wrong with the file, as the end of a sentence: "is a symbolic link", ..."""


def read_prefix(path: Path, limit: int) -> bytes | None:
    """At most `limit` bytes of a regular file; None when there is no file; Unreadable otherwise."""
    try:
        fd = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_NOFOLLOW)
    except OSError as e:
        if e.errno == errno.ENOENT:
            return None
        raise Unreadable("is a symbolic link" if e.errno == errno.ELOOP
                         else f"cannot be read: {e.strerror or e}") from None
    try:
        if not stat.S_ISREG(os.fstat(fd).st_mode):
            raise Unreadable("is not a regular file")
        chunks, size = [], 0
        while size < limit:
            chunk = os.read(fd, min(1 << 16, limit - size))
            if not chunk:
                break
            chunks.append(chunk)
            size += len(chunk)
        return b"".join(chunks)
    except OSError as e:
        raise Unreadable(f"cannot be read: {e.strerror or e}") from None
    finally:
        os.close(fd)
