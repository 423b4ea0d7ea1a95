"""What the kit's own netlister writes is graded: the reference cell's schematic view
(cells/udamp_ota.sch, drawn with the kit's symbols, its .sym beside it giving the port order)
netlisted by xschem as a subckt, checked (same devices as cells/udamp_ota.spice, m=@m on every
device, cap_cmim too), and graded by `udamp grade lab2` to the reference's figures."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import sim, spec as specmod
from udamp.grade import netlist
from udamp.layout_checks import parse_subckt
from udamp.views import schematic

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()
SCHEMATIC = REPO / "cells" / "udamp_ota.sch"


def _xschem_netlist(folder: Path) -> Path:
    """The schematic netlisted as `.subckt udamp_ota <ports>` by the views' own xschem run (the
    kit's xschemrc, the ports in the order of the .sym beside the schematic)."""
    return schematic.netlist(SCHEMATIC, folder / "netlist")


def _udamp(*argv, home: Path):
    return subprocess.run([sys.executable, "-m", "udamp.cli", *map(str, argv)], capture_output=True, text=True,
                          env={**os.environ, "HOME": str(home)}, cwd=REPO, stdin=subprocess.DEVNULL)


def test_the_schematic_view_netlists_to_the_reference_cell(tmp_path):
    exported = _xschem_netlist(tmp_path)
    text = exported.read_text()
    assert f".subckt udamp_ota {' '.join(SPEC.ports)}\n" in text
    cell = {i.name: i for i in parse_subckt(sim.CELL_NETLIST).instances}
    rz, cc = cell["XRz"], cell["XCc"]
    # xschem writes m=1 on every device, the Miller cap too, before rppd's b
    assert f"XCc {' '.join(cc.nodes)} cap_cmim w={cc.params['w']} l={cc.params['l']} m=1" in text
    assert f"XRz {' '.join(rz.nodes)} rppd w={rz.params['w']} l={rz.params['l']} m=1 b=0" in text
    checked, reference = netlist.check_file(exported, SPEC), netlist.check_file(sim.CELL_NETLIST, SPEC)
    assert checked.devices == reference.devices == len(cell)

    def devices(text):
        """Each device line as name, nodes, model and parameters (m=1 written or not)."""
        return sorted(" ".join(w for w in line.split() if w != "m=1") for line in text.splitlines()
                      if line.startswith("x"))
    assert devices(checked.text) == devices(reference.text)


def test_the_schematic_view_is_what_the_script_writes_from_the_cell():
    """cells/udamp_ota.sch follows the cell: a cell resized without scripts/make_schematic.py shows here."""
    proc = subprocess.run([sys.executable, str(REPO / "scripts" / "make_schematic.py"), "--check"], cwd=REPO,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def test_the_schematic_view_is_graded_as_the_reference(tmp_path):
    exported = _xschem_netlist(tmp_path)
    home, runs, out = tmp_path / "home", tmp_path / "runs", tmp_path / "class.json"
    proc = _udamp("grade", "lab2", exported, sim.CELL_NETLIST, "--json", out, "--runs", runs, "--workers", 2,
                  home=home)
    assert proc.returncode == 0, proc.stderr[-3000:]
    recs = {Path(r["file"]).resolve(): r for r in json.loads(out.read_text())}
    ours, reference = recs[exported.resolve()], recs[sim.CELL_NETLIST.resolve()]
    assert ours["status"] == reference["status"] == "graded", (ours["reason"], reference["reason"])
    figures = {(r["kind"], r["figure"]): r["value"] for r in reference["rows"] if r["value"] is not None}
    assert {(r["kind"], r["figure"]) for r in ours["rows"]} == {(r["kind"], r["figure"]) for r in reference["rows"]}
    assert {(r["kind"], r["figure"]): r["value"] for r in ours["rows"] if r["value"] is not None} \
        == pytest.approx(figures, rel=1e-6)
    binding = [(k, f) for k, f in figures if k == "binding"]
    assert len(binding) == len(SPEC.grading.labs["lab2"].rows)
    parts = ("binding_points", "claim_points", "total_points", "bonus_points", "total_max", "bonus_max")
    assert {k: ours[k] for k in parts} == {k: reference[k] for k in parts}
