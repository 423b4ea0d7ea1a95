"""Fixtures more than one test file uses, and the session's HOME: an empty folder no one can write
into (mode 555 and, for root, whom the mode does not stop, chattr's immutable flag), set before any
test module is imported. Every udamp command a test runs, in this process or in a child, therefore
runs with a read-only, empty HOME; the session fails if its HOME is found writable or not empty."""
import os
import subprocess
import tempfile
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from udamp import sim, spec as specmod


def make_read_only(folder: Path) -> Path:
    """Mode 555 and, for root, whom the mode does not stop, chattr's immutable flag."""
    folder.chmod(0o555)
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
    return folder


def make_writable(folder: Path) -> None:
    if os.geteuid() == 0:
        subprocess.run(["chattr", "-i", str(folder)], check=True)
    folder.chmod(0o755)


@contextmanager
def read_only_home(parent: Path):
    """An empty folder `home` in parent that no one can write into, while the block runs."""
    home = parent / "home"
    home.mkdir()
    try:
        yield make_read_only(home)
    finally:
        make_writable(home)


READ_ONLY_HOME = make_read_only(Path(tempfile.mkdtemp(prefix="udamp-home-")))
os.environ["HOME"] = str(READ_ONLY_HOME)


def home_entries(home: Path = READ_ONLY_HOME) -> list[str]:
    return sorted(str(p.relative_to(home)) for p in home.rglob("*"))


def pytest_sessionfinish(session, exitstatus):
    """Anything in the session's HOME fails the session; the folder is then removed."""
    found = home_entries()
    if found:
        print(f"\nFAIL: the read-only HOME {READ_ONLY_HOME} holds {found[:10]} after the tests")
        session.exitstatus = 1
    make_writable(READ_ONLY_HOME)
    if not found:
        READ_ONLY_HOME.rmdir()


@pytest.fixture
def ol_at_typ():
    """ol at typ 27 C on each netlist (name -> path), each in its own run folder under root, two
    ngspice at a time: name -> figures."""
    spec = specmod.load()

    def run(duts: dict[str, Path], root: Path) -> dict[str, dict[str, float]]:
        def one(item):
            name, dut = item
            (point,) = sim.plan(spec, "ol", ["typ"], [27.0], dut=dut)
            result = sim.run_point(spec, point, root / name)
            assert not result.error, result.error
            return name, result.figures

        with ThreadPoolExecutor(2) as pool:
            return dict(pool.map(one, duts.items()))

    return run
