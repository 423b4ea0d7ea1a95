"""The datasheet's plots (udamp.sheet.plots) on a committed run of the suite (tests/fixtures/sheet,
its README names the command): each plot a PNG under 200 kB or a "not measured" reason, every limit
line drawn at the spec's own value (and moved with it), nothing drawn that no run measured, the
same bytes for the same inputs, nothing written into HOME."""
import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from udamp import curves, mcstats, report, spec as specmod
from udamp.sheet import pictures, plots as sheet_plots

SPEC = specmod.load()
FIXTURES = Path(__file__).parent / "fixtures" / "sheet"
CURVES_FIXTURE = FIXTURES / "curves_typ_slow_fast.json"
RECORDS_FIXTURE = FIXTURES / "records_typ_slow_fast.json"
MAX_PNG_BYTES = 200_000
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
FIXTURE_BYTES = 300_000
CURVE_PLOTS = ("bode", "noise", "steps", "mc_histograms")
RECORD_PLOTS = ("rz_sweep", "thd_sweeps")


def _records() -> list[report.Record]:
    return [report.Record(**d) for d in json.loads(RECORDS_FIXTURE.read_text())]


def _curves() -> dict:
    return curves.read(CURVES_FIXTURE)


def _expected_limits(spec: specmod.Spec) -> dict[str, list[tuple[str, float]]]:
    """What the specification holds for each plotted quantity, read from the spec alone."""
    row = spec.rows
    samples = _curves()["mc"][0]["samples"]
    return {"bode": [(n, row[n].limit) for n in ("gain_db", "pm_deg", "ugb_hz")],
            "rz_sweep": [(n, row[n].limit) for n in ("pm_deg", "ugb_hz")],
            "noise": [(n, spec.lab3.conditions[n]) for n in ("noise_lo_hz", "noise_hi_hz")],
            "thd_sweeps": [("thd_pct", row["thd_pct"].limit)] * 2,
            "steps": [("ring_band_pct", spec.lab3.conditions["ring_band_pct"])],
            "mc_histograms": [(found[0].name, found[0].limit) for name in samples
                              if (found := mcstats.row_for(spec, name)) is not None]}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return sheet_plots.render(SPEC, _records(), _curves(), tmp_path_factory.mktemp("sheet"))


def test_the_fixtures_are_small_and_hold_the_three_corners():
    for path in (CURVES_FIXTURE, RECORDS_FIXTURE):
        assert path.stat().st_size < FIXTURE_BYTES, path
    assert {r.corner for r in _records()} == {"typ", "slow", "fast"}


@pytest.mark.parametrize("data, ok", [(PNG_MAGIC + bytes(MAX_PNG_BYTES - 9), True),
                                      (PNG_MAGIC + bytes(MAX_PNG_BYTES - 8), False),
                                      (b"\x89PNX\r\n\x1a\n" + bytes(100), False), (b"", False)])
def test_the_size_gate_just_inside_and_past_its_limit(tmp_path, data, ok):
    """The gate udamp sheet holds every plot and picture to (pictures.checked_png)."""
    path = tmp_path / "plot.png"
    path.write_bytes(data)
    if ok:
        assert pictures.checked_png(path) == path
    else:
        with pytest.raises(pictures.PictureError):
            pictures.checked_png(path)


def test_every_plot_is_a_png_under_200_kb(drawn):
    assert set(drawn.files) == set(sheet_plots.PLOTS)
    for name, path in drawn.files.items():
        assert isinstance(path, Path) and path.name == f"{name}.png", (name, path)
        assert pictures.checked_png(path) == path, name


def test_each_plot_draws_the_specs_own_limits(drawn):
    assert drawn.limits == _expected_limits(SPEC)


def _moved(spec: specmod.Spec) -> specmod.Spec:
    """The spec with every plotted limit moved off its value (a copy: the spec file is not touched)."""
    rows = {**spec.rows, **{n: replace(spec.rows[n], limit=spec.rows[n].limit * 1.37)
                            for n in ("gain_db", "pm_deg", "ugb_hz", "thd_pct", "offset_sigma_v")}}
    conditions = {**spec.lab3.conditions, **{n: spec.lab3.conditions[n] * 1.37
                                             for n in ("ring_band_pct", "noise_lo_hz", "noise_hi_hz")}}
    return replace(spec, rows=rows, lab3=replace(spec.lab3, conditions=conditions))


def test_a_moved_limit_is_drawn_where_it_moved(tmp_path, drawn):
    moved = _moved(SPEC)
    got = sheet_plots.render(moved, _records(), _curves(), tmp_path)
    assert got.limits == _expected_limits(moved) != drawn.limits
    assert ("pm_deg", SPEC.rows["pm_deg"].limit * 1.37) in got.limits["bode"]
    for name in sheet_plots.PLOTS:
        assert got.files[name].read_bytes() != drawn.files[name].read_bytes(), name


def test_without_curves_the_curve_plots_are_not_measured_and_the_record_plots_drawn(tmp_path):
    got = sheet_plots.draw(SPEC, _records(), None, tmp_path)
    for name in CURVE_PLOTS:
        assert got[name] == "not measured: no curves file given", name
        assert not (tmp_path / f"{name}.png").exists()
    for name in RECORD_PLOTS:
        assert got[name] == tmp_path / f"{name}.png" and got[name].is_file(), name


def test_without_sweep_records_the_sweeps_are_not_measured(tmp_path):
    records = [r for r in _records() if not r.sweep]
    got = sheet_plots.draw(SPEC, records, _curves(), tmp_path)
    assert got["rz_sweep"] == "not measured: no Rz sweep records"
    assert got["thd_sweeps"] == "not measured: no THD sweep records at typ"
    for name in CURVE_PLOTS:
        assert isinstance(got[name], Path), name


def test_no_records_at_all_leave_only_the_curves(tmp_path):
    got = sheet_plots.draw(SPEC, [], _curves(), tmp_path)
    assert all(got[n].startswith("not measured: ") for n in RECORD_PLOTS)
    assert all(isinstance(got[n], Path) for n in CURVE_PLOTS)


def test_a_point_the_curves_file_lacks_is_not_drawn(tmp_path):
    """Each kind emptied, and the Monte Carlo point at the nominal corner removed: each plot says
    so rather than drawing another point in its place."""
    data = _curves()
    for kind in ("bode", "steps", "noise"):
        data[kind] = []
    data["mc"] = [e for e in data["mc"] if e["corner"] != data["run"]["nominal_corner"]]
    got = sheet_plots.draw(SPEC, _records(), data, tmp_path)
    for name in ("bode", "steps", "noise"):
        assert got[name].startswith("not measured: the curves file holds no "), name
    assert got["mc_histograms"] == "not measured: no ol_mc samples at typ 27 C in the curves file"


def test_a_point_left_out_of_the_curves_is_left_off_the_plot(tmp_path, drawn):
    data = _curves()
    data["bode"] = [e for e in data["bode"] if e["corner"] != "slow"]
    got = sheet_plots.draw(SPEC, _records(), data, tmp_path)
    assert got["bode"].read_bytes() != drawn.files["bode"].read_bytes()


def test_a_sweep_without_the_cells_own_resistance_is_not_drawn(tmp_path):
    records = [r for r in _records() if not (r.figure == "rz_ohm" and r.sweep == "rz_scale=1")]
    got = sheet_plots.draw(SPEC, records, _curves(), tmp_path)
    assert got["rz_sweep"] == "not measured: the sweep has no resistance at scale 1 (the cell as drawn)"


def test_a_plot_no_longer_measured_leaves_no_png_behind(tmp_path):
    sheet_plots.draw(SPEC, _records(), _curves(), tmp_path)
    got = sheet_plots.draw(SPEC, _records(), None, tmp_path)
    assert sorted(p.stem for p in tmp_path.glob("*.png")) == sorted(RECORD_PLOTS)
    assert got["bode"].startswith("not measured")


def test_the_same_inputs_give_the_same_bytes(tmp_path, drawn):
    again = sheet_plots.draw(SPEC, _records(), _curves(), tmp_path)
    for name in sheet_plots.PLOTS:
        data = again[name].read_bytes()
        assert data == drawn.files[name].read_bytes(), name
        assert b"Software" not in data and b"matplotlib" not in data.lower(), name


def test_nothing_is_written_into_home(tmp_path):
    """CI runs with an empty HOME: matplotlib's cache goes into the output folder."""
    home, out = tmp_path / "home", tmp_path / "out"
    home.mkdir()
    env = {k: v for k, v in os.environ.items() if k != "MPLCONFIGDIR"} | {"HOME": str(home)}
    code = ("import json, sys; from pathlib import Path; from udamp import curves, report, spec; "
            "from udamp.sheet import plots; "
            f"recs = [report.Record(**d) for d in json.loads(Path({str(RECORDS_FIXTURE)!r}).read_text())]; "
            f"got = plots.draw(spec.load(), recs, curves.read(Path({str(CURVES_FIXTURE)!r})), Path({str(out)!r})); "
            "sys.exit(0 if all(isinstance(v, Path) for v in got.values()) else 3)")
    proc = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert list(home.iterdir()) == [] and (out / ".matplotlib").is_dir()
