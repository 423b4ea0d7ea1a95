"""The sheet's CACE-format export of the committed run (tests/fixtures/sheet) read back with
CACE's own loader (cace_read_yaml): every row's limit, sense, fail flag and unit, every pin and the
default conditions held against the spec, and CACE's unit scaling reading each limit as the row's;
a limit eased, a minimum written as a maximum, a fail flag, unit, bench, pin or condition changed,
the parameters left out, the file garbled or missing: each fails. The measured figures equal the
records' (the run's, judged here without sheet.figures, and records made here: the worst of a min
row the lowest, of a max row the highest, in both orders of two unequal records); the same records
give the same file; reading it back writes nothing into HOME."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from udamp import spec as specmod
from udamp.report import POST, PRE, Record
from udamp.sheet import cace as export_mod

SPEC = specmod.load()
RUN = Path(__file__).parent / "fixtures" / "sheet" / "records_typ_slow_fast.json"
SENSE_ENTRY = {"min": "minimum", "max": "maximum"}
# each row at typ 27 C, slow 125 C and fast -40 C, before layout; pd_current_a has none
FIGURES = {
    "gain_db": (71.7834, 66.5, 70.1),
    "ugb_hz": (19.31e6, 11.73e6, 25.2e6),
    "pm_deg": (84.2, 75.0, 69.0),
    "supply_current_a": (97.5e-6, 88.0e-6, 103.0e-6),
    "offset_sigma_v": (0.87e-3, 0.92e-3, 0.85e-3),
    "enable_time_s": (110e-9, 133e-9, 90e-9),
    "slew_v_per_s": (10.45e6, 9.2e6, 12.0e6),
    "thd_pct": (0.083, 1.0, 0.05),        # 1 % at slow 125 C: the strict row fails there
    "cmrr_db": (83.8, 78.0, 80.0),
}
POINTS = (("typ", 27.0), ("slow", 125.0), ("fast", -40.0))
# row -> typical, worst, where, measurements, failing, status
MEASURED = {
    "gain_db": (71.78, 66.5, "slow 125 C (ol)", 3, 0, "incomplete (3 of 18 points)"),
    "ugb_hz": (19.31e6, 11.73e6, "slow 125 C (ol)", 3, 0, "incomplete (3 of 18 points)"),
    "pm_deg": (84.2, 68.0, "fast -40 C post-layout (tian)", 4, 0, "incomplete (3 of 18 points)"),
    "supply_current_a": (97.5e-6, 103.0e-6, "fast -40 C (ol)", 3, 0, "incomplete (3 of 18 points)"),
    "offset_sigma_v": (0.87e-3, 0.92e-3, "slow 125 C (offset_mc)", 3, 0, "incomplete (3 of 9 points)"),
    "enable_time_s": (110e-9, 133e-9, "slow 125 C (enable)", 3, 0, "incomplete (3 of 15 points)"),
    "slew_v_per_s": (10.45e6, 9.2e6, "slow 125 C (slew)", 3, 0, "incomplete (3 of 15 points)"),
    "thd_pct": (0.083, 1.0, "slow 125 C (thd)", 3, 1, "fail"),
    "cmrr_db": (83.8, 78.0, "slow 125 C (cmrr)", 3, 0, "incomplete (3 of 15 points)"),
    "pd_current_a": (None, None, None, 0, 0, "not measured"),
}


def status(row, mine: list[Record]) -> str:
    """A row passes only measured by its own bench at every corner and temperature (a Monte Carlo
    bench at the nominal and extreme corners) and, a post-layout row, at every sign-off point."""
    if any(not row.passes(r.value) for r in mine):
        return "fail"
    corners = 1 + len(SPEC.extreme_corners) if row.bench in SPEC.mc_benches else len(SPEC.corners)
    want = corners * len(SPEC.temps) + (len(SPEC.post_points) if row.name in SPEC.post_rows else 0)
    have = len({(r.corner, r.temp, r.stage) for r in mine if r.bench == row.bench})
    return "pass" if have == want else f"incomplete ({have} of {want} points)"


def rec(figure: str, corner: str, temp: float, value: float, bench: str | None = None, stage: str = PRE,
        vdd: float | None = None, sweep: str = "") -> Record:
    row = SPEC.rows[figure]
    if vdd is not None or sweep:
        return Record(bench or row.bench, figure, corner, temp, value, None, row.unit, "", "info", None, False,
                      stage=stage, vdd=vdd, sweep=sweep)
    return Record(bench or row.bench, figure, corner, temp, value, row.limit, row.unit, row.sense, row.kind,
                  row.passes(value), False, row.op, stage)


def records() -> list[Record]:
    out = [rec(name, corner, temp, v) for name, values in FIGURES.items() for (corner, temp), v in zip(POINTS, values)]
    return out + [
        rec("pm_deg", "fast", -40.0, 68.0, bench="tian", stage=POST),   # the worst: after extraction, Tian's probe
        rec("gain_db", "slow", 125.0, 50.0, vdd=1.08),                   # another supply: information, never judged
        rec("ugb_hz", "slow", 125.0, 1e6, sweep="rz_scale=0.5"),         # a sweep step: never judged
    ]


@pytest.fixture(scope="module")
def cace_read(tmp_path_factory):
    """CACE's own loader. cace imports matplotlib, which keeps its font cache in HOME unless
    MPLCONFIGDIR names another folder; cace.parameter is imported first because it registers
    CACE's tools, and cace_read, imported alone, fails on a circular import."""
    os.environ.setdefault("MPLCONFIGDIR", str(tmp_path_factory.mktemp("mpl")))
    import cace.parameter  # noqa: F401
    from cace.common.cace_read import cace_read_yaml
    return cace_read_yaml


def run_records() -> list[Record]:
    return [Record(**d) for d in json.loads(RUN.read_text())]


@pytest.fixture(scope="module")
def exported(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("export") / "udamp_ota.yaml"
    export_mod.export(SPEC, run_records(), path)
    return path


def planted(exported: Path, tmp_path: Path, edit) -> Path:
    """A copy of the export with edit applied to its data."""
    data = yaml.safe_load(exported.read_text())
    edit(data)
    path = tmp_path / "udamp_ota.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False), encoding="ascii")
    return path


# --- the export against the spec -----------------------------------------------------------------

def test_cace_reads_the_export_and_it_holds_the_spec(exported, cace_read):
    sheet = cace_read(str(exported))
    assert sheet, "CACE's loader refused the export"
    assert export_mod.held_against_spec(sheet, SPEC) == []
    assert sheet["name"] == SPEC.cell and sheet["cace_format"] == 5.2 and sheet["PDK"] == "ihp-sg13g2"
    assert set(sheet["parameters"]) == set(SPEC.rows)
    for name, row in SPEC.rows.items():
        p = sheet["parameters"][name]
        assert list(p["spec"]) == [name]
        assert list(p["spec"][name]) == [SENSE_ENTRY[row.sense]], name
        entry = p["spec"][name][SENSE_ENTRY[row.sense]]
        assert entry["value"] == row.limit and entry["fail"] is (row.kind == "binding"), name
        assert p["unit"] == ("percent" if row.unit == "%" else row.unit), name
        assert p["tool"]["ngspice"]["template"] == f"{row.bench}.cir" and p["tool"]["ngspice"]["variables"] == [name]
        assert ("strict" in p["description"]) is row.strict, name


def test_pins_and_default_conditions_are_the_spec(exported, cace_read):
    sheet = cace_read(str(exported))
    assert list(sheet["pins"]) == list(SPEC.ports)
    cace_type = {"analog": "signal", "signal": "digital", "power": "power", "ground": "ground"}
    for name, pin in SPEC.pins.items():
        p = sheet["pins"][name]
        assert (p["direction"], p["type"], p["description"]) == (pin.direction, cace_type[pin.use], pin.what), name
    assert (sheet["pins"]["vdd"]["Vmin"], sheet["pins"]["vdd"]["Vmax"]) == (min(SPEC.supplies), max(SPEC.supplies))
    assert (sheet["pins"]["vss"]["Vmin"], sheet["pins"]["vss"]["Vmax"]) == (0, 0)
    assert not {"Vmin", "Vmax"} & set(sheet["pins"]["in_pos"])
    conds = sheet["default_conditions"]
    assert {n: conds[n]["typical"] for n in SPEC.conditions} == SPEC.conditions
    assert {n: conds[n]["unit"] for n in SPEC.conditions} == {"vdd": "V", "vcm": "V", "ibias": "A", "cl": "F"}
    assert conds["corner"]["typical"] == SPEC.nominal_corner
    assert conds["temperature"]["typical"] == SPEC.lab3.rz_temp


def test_cace_scales_every_limit_to_the_rows_own(exported, cace_read):
    """CACE converts a limit by its unit before comparing it with the bench's figure as written:
    each must come out as the spec's limit, and each row condition as the spec's value."""
    from cace.common.spiceunits import spice_unit_convert
    sheet = cace_read(str(exported))
    for name, row in SPEC.rows.items():
        p = sheet["parameters"][name]
        value = p["spec"][name][SENSE_ENTRY[row.sense]]["value"]
        assert float(spice_unit_convert((p["unit"], str(value)))) == pytest.approx(row.limit, rel=1e-12), name
        for cond, at in row.at:
            c = p["conditions"][cond]
            read = float(spice_unit_convert((c.get("unit", ""), str(c["typical"]))))
            assert read == pytest.approx(at, rel=1e-12), cond


def test_cace_reads_percent_as_a_fraction(cace_read):
    """Why the export writes `percent`: CACE takes 1 % for 0.01, the THD bench writes 1."""
    from cace.common.spiceunits import spice_unit_convert
    assert float(spice_unit_convert(("%", "1.0"))) == pytest.approx(0.01)
    assert float(spice_unit_convert(("percent", "1.0"))) == 1.0


def _param(name: str):
    return lambda d: d["parameters"][name]


def _set(path: list, value):
    def edit(d):
        for key in path[:-1]:
            d = d[key]
        d[path[-1]] = value
    return edit


def _min_as_max(d):
    spec = d["parameters"]["gain_db"]["spec"]["gain_db"]
    spec["maximum"] = spec.pop("minimum")


PLANTS = {
    # a limit just past the spec's, either way
    "gain_db eased": (_set(["parameters", "gain_db", "spec", "gain_db", "minimum", "value"], 59.99), "gain_db"),
    "supply_current_a eased": (_set(["parameters", "supply_current_a", "spec", "supply_current_a", "maximum", "value"],
                                    150.01e-6), "supply_current_a"),
    "offset_sigma_v tightened": (_set(["parameters", "offset_sigma_v", "spec", "offset_sigma_v", "maximum", "value"],
                                      1.99e-3), "offset_sigma_v"),
    "gain_db min as max": (_min_as_max, "gain_db"),
    "cmrr_db fails": (_set(["parameters", "cmrr_db", "spec", "cmrr_db", "minimum", "fail"], True), "cmrr_db"),
    "pm_deg does not fail": (_set(["parameters", "pm_deg", "spec", "pm_deg", "minimum", "fail"], False), "pm_deg"),
    "thd_pct in %": (_set(["parameters", "thd_pct", "unit"], "%"), "thd_pct"),
    "ugb_hz in MHz": (_set(["parameters", "ugb_hz", "unit"], "MHz"), "ugb_hz"),
    "slew bench": (_set(["parameters", "slew_v_per_s", "tool", "ngspice", "template"], "step.cir"), "slew_v_per_s"),
    "a temperature left out": (_set(["parameters", "pd_current_a", "conditions", "temperature", "enumerate"],
                                    [27.0, 125.0]), "pd_current_a"),
    "thd amplitude": (_set(["parameters", "thd_pct", "conditions", "thd_vpp", "typical"], 0.2), "thd_pct"),
    "a limit a bare number": (_set(["parameters", "ugb_hz", "spec", "ugb_hz", "minimum"], 1e7), "ugb_hz"),
    "a row left out": (lambda d: d["parameters"].pop("enable_time_s"), "enable_time_s"),
    "a row the spec has not": (lambda d: d["parameters"].update(psrr_db=d["parameters"]["cmrr_db"]), "psrr_db"),
    "out an input": (_set(["pins", "out", "direction"], "input"), "pin out"),
    "en analog": (_set(["pins", "en", "type"], "signal"), "pin en"),
    "vdd range": (_set(["pins", "vdd", "Vmax"], 1.5), "pin vdd"),
    "vcm moved": (_set(["default_conditions", "vcm", "typical"], 0.5), "vcm"),
    "corner": (_set(["default_conditions", "corner", "typical"], "slow"), "corner"),
}


@pytest.mark.parametrize("plant", PLANTS)
def test_a_planted_export_fails(exported, cace_read, tmp_path, plant):
    edit, named = PLANTS[plant]
    problems = export_mod.held_file(planted(exported, tmp_path, edit), SPEC, cace_read)
    assert any(named in p for p in problems), problems


def test_without_parameters_every_row_is_missing(exported, cace_read, tmp_path):
    problems = export_mod.held_file(planted(exported, tmp_path, lambda d: d.pop("parameters")), SPEC, cace_read)
    assert sorted(p.split(":")[0] for p in problems) == sorted(SPEC.rows)


GARBLES = {
    "an unclosed bracket": lambda text: text.replace("parameters:\n", "parameters: [\n", 1),
    "cut in half": lambda text: text[: len(text) // 2] + "\n  broken: [",
    "a plain string": lambda text: "udamp_ota name description PDK paths\n",
    "a list": lambda text: "- name\n- PDK\n",
    "empty": lambda text: "",
    "no paths": lambda text: text.replace("paths:", "routes:", 1),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_a_garbled_export_fails(exported, cace_read, tmp_path, garble):
    path = tmp_path / "udamp_ota.yaml"
    path.write_text(GARBLES[garble](exported.read_text(encoding="ascii")), encoding="ascii")
    assert export_mod.held_file(path, SPEC, cace_read)


def test_a_missing_export_fails(cace_read, tmp_path):
    assert export_mod.held_file(tmp_path / "udamp_ota.yaml", SPEC, cace_read)


@pytest.mark.parametrize("data", [None, {}, [], "udamp_ota"])
def test_what_is_no_datasheet_fails(data):
    assert export_mod.held_against_spec(data, SPEC)


# --- the measured figures ------------------------------------------------------------------------

def printed(value: float | None) -> float | None:
    return None if value is None else float(f"{value:.4g}")


def judged(recs: list[Record], name: str) -> list[Record]:
    """A row's records: at the spec's supply, no sweep step, one per bench, point and stage."""
    seen: dict[tuple, Record] = {}
    for r in recs:
        if r.figure == name and r.vdd is None and not r.sweep:
            seen.setdefault((r.bench, r.corner, r.temp, r.stage), r)
    return list(seen.values())


def test_measured_figures_are_the_runs(exported, cace_read):
    """Each row of the committed run: the typical at typ 27 C by the row's own bench, the worst
    (the lowest of a min row, the highest of a max row) by any bench, and where."""
    recs, sheet = run_records(), cace_read(str(exported))
    for name, row in SPEC.rows.items():
        mine = judged(recs, name)
        assert mine and all(r.value is not None for r in mine), f"the run has no figure of {name}"
        typ = next(r for r in mine if (r.bench, r.stage, r.corner, r.temp) == (row.bench, PRE, "typ", 27.0))
        worst = (min if row.sense == "min" else max)(mine, key=lambda r: r.value)
        where = f"{worst.corner} {worst.temp:g} C{' post-layout' if worst.stage == POST else ''} ({worst.bench})"
        m = sheet["parameters"][name]["measured"]
        assert (m["typical"], m["worst"], m["where"], m["measurements"]) == \
            (printed(typ.value), printed(worst.value), where, len(mine)), name
        assert m["status"] == status(row, mine), name


def test_measured_figures_are_the_records(tmp_path, cace_read):
    path = tmp_path / "udamp_ota.yaml"
    export_mod.export(SPEC, records(), path)
    sheet = cace_read(str(path))
    for name, (typical, worst, where, points, failing, status) in MEASURED.items():
        m = sheet["parameters"][name]["measured"]
        got = (m["typical"], m["worst"], m["where"], m["measurements"], m["failing"], m["status"])
        assert got == (typical, worst, where, points, failing, status), name
    margins = {n: sheet["parameters"][n]["measured"] for n in ("gain_db", "supply_current_a", "pd_current_a")}
    assert (margins["gain_db"]["margin"], margins["gain_db"]["margin_unit"]) == (6.5, "dB")
    assert (margins["supply_current_a"]["margin"], margins["supply_current_a"]["margin_unit"]) == \
        (0.3133, "relative to the limit")
    assert margins["pd_current_a"]["margin"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_lowest_of_a_min_row_and_the_highest_of_a_max_row(tmp_path, order):
    recs = [rec("gain_db", "typ", 27.0, 70.0), rec("gain_db", "slow", 125.0, 65.0),
            rec("supply_current_a", "typ", 27.0, 90e-6), rec("supply_current_a", "fast", 125.0, 160e-6)][::order]
    params = export_mod.export(SPEC, recs, tmp_path / "udamp_ota.yaml")["parameters"]
    gain, current = params["gain_db"]["measured"], params["supply_current_a"]["measured"]
    assert (gain["typical"], gain["worst"], gain["where"]) == (70.0, 65.0, "slow 125 C (ol)")
    assert (current["typical"], current["worst"], current["where"]) == (90e-6, 160e-6, "fast 125 C (ol)")
    assert (current["failing"], current["status"], gain["failing"], gain["status"]) == \
        (1, "fail", 0, "incomplete (2 of 18 points)")


def test_no_records_reads_not_measured(tmp_path, cace_read):
    path = tmp_path / "udamp_ota.yaml"
    export_mod.export(SPEC, [], path)
    sheet = cace_read(str(path))
    assert export_mod.held_against_spec(sheet, SPEC) == []
    assert {p["measured"]["status"] for p in sheet["parameters"].values()} == {"not measured"}
    assert {p["measured"]["worst"] for p in sheet["parameters"].values()} == {None}


def test_the_same_records_give_the_same_file(exported, tmp_path):
    again = tmp_path / "udamp_ota.yaml"
    export_mod.export(SPEC, run_records(), again)
    assert again.read_bytes() == exported.read_bytes()


# --- HOME ----------------------------------------------------------------------------------------

READ_BACK = ("import sys\nimport cace.parameter\nfrom cace.common.cace_read import cace_read_yaml\n"
             "sys.exit(0 if cace_read_yaml(sys.argv[1]) else 3)\n")


def read_back(path: Path, home: Path, mpl: Path | None) -> subprocess.CompletedProcess:
    """CACE's loader on path in a fresh interpreter with its own empty HOME and no display."""
    home.mkdir()
    drop = {"DISPLAY", "WAYLAND_DISPLAY", "MPLCONFIGDIR", "XDG_CACHE_HOME", "XDG_CONFIG_HOME"}
    env = {k: v for k, v in os.environ.items() if k not in drop} | {"HOME": str(home)}
    if mpl is not None:
        env["MPLCONFIGDIR"] = str(mpl)
    return subprocess.run([sys.executable, "-c", READ_BACK, str(path)], env=env, capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL)


def test_reading_back_leaves_home_empty(exported, tmp_path):
    proc = read_back(exported, tmp_path / "home", tmp_path / "mpl")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert sorted(p.name for p in (tmp_path / "home").rglob("*")) == []


def test_without_mplconfigdir_cace_writes_into_home(exported, tmp_path):
    """The check above sees a write: matplotlib's font cache lands in HOME when not sent elsewhere."""
    proc = read_back(exported, tmp_path / "home", None)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert any((tmp_path / "home").rglob("fontlist-*.json"))
