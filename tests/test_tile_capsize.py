"""udamp.tile.capsize: the square cap_cmim unit for a capacitance, from the kit's own figures, and
its check by simulation (benches/cap_unit.cir: AC admittance and a constant-current transient).
Every approx here sets abs=0: pytest's default abs=1e-12 would pass any two femtofarad values."""
import pytest

from udamp import kit
from udamp import spec as specmod
from udamp.tile import capsim, capsize
from udamp.tile.place import TileError

# Hand sums: 1.5 fF/um2 * s^2 + 4 * 0.04 fF/um * s, on the 0.005 um grid
SIDES_UM = {10e-15: 2.53, 20e-15: 3.6, 100e-15: 8.11}
SPEC = specmod.load()
TILES = SPEC.tiles
METHODS_TOL = 0.01     # the two methods simulate one model: they must agree far closer than a unit


def test_kit_figures_and_their_units():
    f = capsize.figures()
    assert f.ca_f_per_um2 == pytest.approx(1.5e-15, rel=1e-9, abs=0)   # cornerCAP.lib cap_typ cap_carea, per sf^2
    assert f.cp_f_per_um == pytest.approx(40e-18, rel=1e-9, abs=0)     # capacitors_mod.lib cmim_core CJSW, per sf
    # MIM.a 1.14 um and MIM.f 1.30 um2 alone would allow 1.145; the kit's cmim PCell draws its
    # TopMetal1 plate under TM1.a below 2.4 um
    assert (f.min_side_um, f.max_side_um) == (2.4, 75.0)


def test_worst_case_section_moves_the_area_term_alone():
    wcs = capsize.figures("cap_wcs")
    assert wcs.ca_f_per_um2 == pytest.approx(1.1 * 1.5e-15, rel=1e-9, abs=0)
    assert wcs.cp_f_per_um == pytest.approx(40e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("unit_f, side", sorted(SIDES_UM.items()))
def test_side_for(unit_f, side):
    assert capsize.side_for(unit_f) == side


@pytest.mark.parametrize("unit_f", sorted(SIDES_UM))
def test_side_is_the_closest_on_the_grid(unit_f):
    f, s = capsize.figures(), capsize.side_for(unit_f)
    err = abs(f.farad(s) - unit_f)
    assert err <= abs(f.farad(s - capsize.GRID_UM) - unit_f) and err <= abs(f.farad(s + capsize.GRID_UM) - unit_f)


@pytest.mark.parametrize("unit_f", sorted(SIDES_UM))
def test_simulated_unit_matches_the_request_by_two_methods(unit_f, tmp_path):
    fig = capsim.simulate(SPEC, capsize.side_for(unit_f), tmp_path)
    ac, tran = fig["cap_unit_f"], fig["cap_unit_tran_f"]
    assert TILES.unit_cap_ok(ac, unit_f) and TILES.unit_cap_ok(tran, unit_f)
    assert ac == pytest.approx(unit_f, rel=TILES.unit_cap_tol, abs=0)
    assert tran == pytest.approx(ac, rel=METHODS_TOL, abs=0)


def test_simulation_follows_the_corner(tmp_path):
    """The slow corner's cap_wcs has 10 % more area capacitance (the perimeter term stays): the
    bench reads the corner from setup.spice, not a fixed section."""
    side = capsize.side_for(20e-15)
    fig = capsim.simulate(SPEC, side, tmp_path, corner="slow")
    assert fig["cap_unit_f"] == pytest.approx(capsize.figures("cap_wcs").farad(side), rel=1e-4, abs=0)
    assert fig["cap_unit_tran_f"] == pytest.approx(fig["cap_unit_f"], rel=METHODS_TOL, abs=0)


def test_smallest_and_largest_units_pass():
    f = capsize.figures()
    assert capsize.side_for(f.farad(f.min_side_um)) == f.min_side_um
    assert capsize.side_for(f.farad(f.max_side_um)) == f.max_side_um


def test_unit_just_below_the_smallest_side_fails():
    f = capsize.figures()
    with pytest.raises(TileError, match=r"2\.395 um cap_cmim, below the smallest .*\(2\.4 um square"):
        capsize.side_for(f.farad(f.min_side_um - capsize.GRID_UM))


def test_unit_above_the_largest_side_fails():
    f = capsize.figures()
    with pytest.raises(TileError, match=r"75\.005 um cap_cmim, above the largest .*\(75 um square"):
        capsize.side_for(f.farad(f.max_side_um + capsize.GRID_UM))


@pytest.mark.parametrize("unit_f", [0.0, -20e-15])
def test_non_positive_unit_fails(unit_f):
    with pytest.raises(TileError, match="positive"):
        capsize.side_for(unit_f)


def test_nokit_fails_clearly(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        capsize.side_for(20e-15)


def test_kit_without_model_files_fails_clearly(monkeypatch, tmp_path):
    """A kit folder that has the ngspice set-up but not the MIM models."""
    (tmp_path / "nokit" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "nokit" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match=r"kit file not found: .*cornerCAP\.lib"):
        capsize.side_for(20e-15)
