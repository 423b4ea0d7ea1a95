"""udamp.tile.parasitics: net capacitance from Magic's C-only extraction (signoff/extract.tcl, PEX_RESISTANCE=0).
The fixture is Magic's output for a pair tile (see its header); the Magic cases draw their own
cells (cases/tile/make_c_test_gds.py). Every approx sets abs=0: pytest's default abs=1e-12 would
pass any two femtofarad values."""
import json
import subprocess
from pathlib import Path

import pytest

from udamp import kit
from udamp.tile import parasitics

FIX = Path(__file__).parent / "fixtures" / "tile" / "pair_nmos_abba4_c.spice"
MAKE_GDS = Path(__file__).parent / "cases" / "tile" / "make_c_test_gds.py"
# Sums by hand of the fixture's C lines (fF) that touch each net
DA_F = (0.77667 + 0.02765 + 0.95537 + 0.19357 + 0.96032) * 1e-15   # C2 C3 C8 C9 C11
DB_F = (0.19123 + 0.02765 + 0.77086 + 0.78033 + 0.91723) * 1e-15   # C1 C3 C6 C7 C10
S_F = (0.56131 + 0.56131 + 0.77086 + 0.95537 + 1.00564) * 1e-15    # C0 C4 C6 C8 C12


def _approx(x):
    return pytest.approx(x, rel=1e-9, abs=0)


def test_drain_caps_sum_every_c_on_each_drain():
    assert parasitics.drain_caps(FIX) == {"da": _approx(DA_F), "db": _approx(DB_F)}


def test_wiring_counts_coupling_on_both_nets_and_folds_case(tmp_path):
    """C3 (da-db) belongs to both drains; ngspice names are case-blind, so is the reader."""
    assert parasitics.wiring(parasitics.read(FIX), "s") == _approx(S_F)
    upper = tmp_path / "upper.spice"
    upper.write_text(FIX.read_text().upper())
    assert parasitics.drain_caps(upper) == {"da": _approx(DA_F), "db": _approx(DB_F)}


def test_a_drain_without_a_label_names_the_nets_there_are(tmp_path):
    raw = tmp_path / "nodb.spice"
    raw.write_text(FIX.read_text().replace(" db ", " dx ").replace(" db\n", " dx\n"))
    with pytest.raises(parasitics.ParasiticsError, match=r"no net 'db' .*nets: b, da, dx"):
        parasitics.drain_caps(raw)


def test_missing_netlist_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no extracted netlist at"):
        parasitics.drain_caps(FIX.with_name("nothing.spice"))


def test_device_less_netlist_fails(tmp_path):
    """What Magic writes for a cell without devices (or a run that half failed)."""
    raw = tmp_path / "empty.spice"
    raw.write_text(".subckt t_flat da db\nC0 da db 0.72795f\nC1 db sub 0.19771f\n.ends\n")
    with pytest.raises(parasitics.ParasiticsError, match="no devices"):
        parasitics.drain_caps(raw)


def test_rc_netlist_is_refused(tmp_path):
    raw = tmp_path / "rc.spice"
    raw.write_text(FIX.read_text().replace(".ends", "R0 da da.n1 12.5\n.ends"))
    with pytest.raises(parasitics.ParasiticsError, match="R\\+C extraction"):
        parasitics.drain_caps(raw)


def test_command_line_refuses_what_make_cannot_use(tmp_path, capsys):
    assert parasitics.main(["drains", str(FIX)]) == 2
    assert "usage" in capsys.readouterr().err
    assert parasitics.main(["extract", str(tmp_path / "none.gds"), "c_test", str(tmp_path / "o.spice")]) == 2
    assert "Magic extracted nothing" in capsys.readouterr().err


# ---- Magic itself (signoff/extract.tcl, PEX_RESISTANCE=0) on cells drawn here

def _gds(tmp_path: Path, kind: str) -> Path:
    gds = tmp_path / f"{kind}.gds"
    env = {**kit.tool_env(), "KLAYOUT_PATH": str(kit.kit_root() / "libs.tech" / "klayout"),
           "TEST_GDS": str(gds), "TEST_KIND": kind,
           "HOME": str(tmp_path / "klayout-home")}   # klayout -zz makes ~/.klayout: never the user's
    subprocess.run([kit.require_tool("klayout"), "-zz", "-r", str(MAKE_GDS)], env=env, check=True,
                   capture_output=True, timeout=120, stdin=subprocess.DEVNULL)
    return gds


def test_magic_extracts_wiring_and_coupling(tmp_path):
    out = parasitics.extract(_gds(tmp_path, "device"), "c_test", tmp_path / "pex" / "c_test_c.spice")
    da = parasitics.wiring(parasitics.read(out), "da")
    coupling = next(c for a, b, c in parasitics.read(out).caps if {a, b} == {"da", "db"})
    # the 4 um run beside db at 0.2 um: a fraction of a femtofarad to a few
    assert 0.1e-15 < coupling < da < 5e-15


def test_magic_device_less_cell_is_refused_and_removed(tmp_path):
    out = tmp_path / "pex" / "c_test_c.spice"
    with pytest.raises(parasitics.ParasiticsError, match="no devices"):
        parasitics.extract(_gds(tmp_path, "metal"), "c_test", out)
    assert not out.exists()


def test_magic_wrong_top_cell_fails(tmp_path):
    out = tmp_path / "pex" / "c_test_c.spice"
    with pytest.raises(parasitics.ParasiticsError, match="Magic extracted nothing"):
        parasitics.extract(_gds(tmp_path, "metal"), "no_such_cell", out)
    assert "no cell no_such_cell" in (out.parent / "magic.log").read_text()
