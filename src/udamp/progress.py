"""Progress of a set of ngspice runs on stderr: a bar on a terminal (runs done, runs total, the
benches running), a line per finished run otherwise, so a log stays readable."""
from __future__ import annotations

import sys
import threading
import time
from collections import Counter


class RunProgress:
    def __init__(self, total: int, stream=None):
        self.total, self.done = total, 0
        self.stream = stream or sys.stderr
        self.tty = self.stream.isatty()
        self.running: Counter[str] = Counter()   # bench -> runs in flight
        self.t0 = time.monotonic()
        self.lock = threading.Lock()

    def started(self, bench: str) -> None:
        with self.lock:
            self.running[bench] += 1
            if self.tty:
                self._bar()

    def finished(self, bench: str, what: str) -> None:
        """One run ended; `what` names it and says how (ok, or the error)."""
        with self.lock:
            self.done += 1
            self.running[bench] -= 1
            self.running += Counter()   # drop benches with nothing in flight
            if self.tty:
                self._bar()
            else:
                print(f"[{self.done}/{self.total}] {what} ({self._elapsed()})", file=self.stream, flush=True)

    def close(self) -> None:
        if self.tty:
            print(file=self.stream, flush=True)

    def _elapsed(self) -> str:
        return f"{time.monotonic() - self.t0:.1f} s"

    def _bar(self) -> None:
        width = 30
        fill = width * self.done // max(1, self.total)
        running = ", ".join(f"{b} x{n}" if n > 1 else b for b, n in sorted(self.running.items())) or "-"
        line = f"[{'#' * fill}{'.' * (width - fill)}] {self.done}/{self.total} runs ({self._elapsed()}) running: {running}"
        print(f"\r{line[:160]:<160}", end="", file=self.stream, flush=True)
