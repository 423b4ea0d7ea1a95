"""Fixtures more than one test file uses."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from udamp import sim, spec as specmod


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
