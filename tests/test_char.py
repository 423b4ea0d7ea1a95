"""The long-channel table (char/sg13_lv_mos.csv): it loads and covers the grid, interpolates
sensibly, rejects what it does not hold, is reproduced by a re-run of its bench, and its fitted
square law gives back the bench's own Id and gm/Id."""
import dataclasses
import math

import pytest

from udamp import char, kit

TABLE = char.load()
L_REF = 0.5e-6  # the lab-1 length; one bench run gives both types
VDS_CHECK = (0.3, 0.6, 0.9)
# Strong inversion for the square-law check: |Vgs| - Vth at least this much (above it the decade
# window lies in moderate-to-strong inversion; the error there stays inside SQUARE_LAW_REL at L = 0.5u).
VOV_STRONG_V = 0.15
# The square law with the table's kp, Vth, lambda against the simulated Id: 6 % holds a factor of
# 2 in kp and a swapped lambda sign (checked below) out; the line through a decade of sqrt(Id)
# sits a few percent above the curve at its centre.
SQUARE_LAW_REL = 0.06
# lambda alone: Id(0.9 V)/Id(0.3 V) from (1 + lambda*Vds) against the simulated ratio
LAMBDA_RATIO_REL = 0.01
GM_ID_REL = 0.02


def _square_law(p: char.LongChannel, vds: float, kp: float, lam: float) -> float:
    return 0.5 * kp * (char.W_M / p.l_m) * (p.vgs_v - p.vth_v) ** 2 * (1 + lam * vds)


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    """The bench re-run at L_REF for both types: fresh rows and the sweep they were fitted from."""
    root = tmp_path_factory.mktemp("char")
    pairs = [(m, L_REF) for m in char.TYPES]
    rows = char.regenerate(root / "only.csv", workers=2, only=pairs, run_root=root)
    (folder,) = (root / f"l{L_REF * 1e6:g}u").glob("mos_char_typ_27*")   # the tag carries the point's overrides
    sweep = char.read_sweep(folder / char.SWEEP_FILE)
    return rows, sweep


def test_committed_table_covers_both_types_and_the_whole_grid():
    assert set(TABLE.lengths) == set(char.TYPES)
    for mos in char.TYPES:
        assert TABLE.lengths[mos] == char.L_GRID_M, mos
        assert TABLE.densities[mos] == char.DENSITY_GRID_A[mos], mos
        for r in (TABLE.rows[mos, l, d] for l in char.L_GRID_M for d in char.DENSITY_GRID_A[mos]):
            assert 0 < r.vgs_v < 1.2 and r.kp_a_per_v2 > 0 and r.lambda_per_v > 0, r
            assert 0 < r.gm_over_id_per_v < 40 and r.cox_f_per_m2 > 0, r


def test_committed_table_says_how_it_was_made():
    text = char.DEFAULT_TABLE.read_text().splitlines()
    assert text[:2] == char.header_lines(char.COMMAND)
    assert "make char" in text[0] and "divided out" in text[1]


def test_interpolation_gives_grid_values_at_grid_points():
    for (mos, l, d), row in TABLE.rows.items():
        p = TABLE.params(mos, l, d)
        for c in char.COLUMNS[1:]:
            assert getattr(p, c) == pytest.approx(getattr(row, c), rel=1e-12), (mos, l, d, c)


@pytest.mark.parametrize("mos", char.TYPES)
def test_interpolation_lies_between_neighbours(mos):
    ls, ds = TABLE.lengths[mos], TABLE.densities[mos]
    for c in char.COLUMNS[3:]:
        for i in range(len(ls) - 1):
            for d in ds:
                mid = TABLE.params(mos, math.sqrt(ls[i] * ls[i + 1]), d)
                a, b = getattr(TABLE.rows[mos, ls[i], d], c), getattr(TABLE.rows[mos, ls[i + 1], d], c)
                assert min(a, b) <= getattr(mid, c) <= max(a, b), (mos, ls[i], d, c)
        for j in range(len(ds) - 1):
            mid = TABLE.params(mos, L_REF, math.sqrt(ds[j] * ds[j + 1]))
            a, b = getattr(TABLE.rows[mos, L_REF, ds[j]], c), getattr(TABLE.rows[mos, L_REF, ds[j + 1]], c)
            assert min(a, b) <= getattr(mid, c) <= max(a, b), (mos, ds[j], c)


@pytest.mark.parametrize("mos, l, d, message", [
    ("nmos", 0.1e-6, 1e-6, r"^nmos L 0.1 um is outside the table's range 0.13 .. 8 um$"),
    ("pmos", 10e-6, 1e-6, r"^pmos L 10 um is outside the table's range 0.13 .. 8 um$"),
    ("nmos", L_REF, 0.005e-6, r"^nmos density Id\*L/W 5e-09 A per square is outside the table's range "
                              r"1e-08 .. 3e-05 A per square$"),
    ("pmos", L_REF, 30e-6, r"^pmos density Id\*L/W 3e-05 A per square is outside .* 1e-08 .. 1e-05 A per square$"),
    ("nfet", L_REF, 1e-6, r"unknown device type 'nfet'; the table holds nmos, pmos"),
])
def test_outside_the_table_is_a_clear_error(mos, l, d, message):
    with pytest.raises(char.CharError, match=message):
        TABLE.params(mos, l, d)


@pytest.mark.parametrize("order", [("nmos", "pmos"), ("pmos", "nmos")])
def test_the_l_span_is_what_every_type_covers_in_either_order(order):
    """The longest of the types' shortest L and the shortest of their longest, whichever type is
    listed first; the committed table's types share one span."""
    spans = {"nmos": (0.13e-6, 0.5e-6, 8e-6), "pmos": (0.18e-6, 0.5e-6, 4e-6)}
    table = char.Table(TABLE.path, {}, {m: spans[m] for m in order}, {})
    assert table.l_span() == (0.18e-6, 4e-6)
    assert TABLE.l_span() == (TABLE.lengths["nmos"][0], TABLE.lengths["nmos"][-1]) == \
        (TABLE.lengths["pmos"][0], TABLE.lengths["pmos"][-1])


def test_missing_or_malformed_table_is_a_clear_error(tmp_path):
    with pytest.raises(char.CharError, match="characterisation table not found"):
        char.load(tmp_path / "none.csv")
    good = char.DEFAULT_TABLE.read_text().splitlines()
    cases = {
        "header row is not": ["# x", "mos,l,d"] + good[3:],
        "data row 3 is malformed": good[:4] + [good[4].replace(",", ",x", 1)] + good[5:],
        "do not form a full L x density grid": good[:-1],
    }
    for message, lines in cases.items():
        bad = tmp_path / "bad.csv"
        bad.write_text("\n".join(lines) + "\n")
        with pytest.raises(char.CharError, match=message):
            char.load(bad)


def test_bad_only_pair_is_a_clear_error():
    with pytest.raises(char.CharError, match="not on the grid"):
        char.parse_pair("nmos:0.6u")
    with pytest.raises(char.CharError, match="unknown device type 'nfet'"):
        char.parse_pair("nfet:0.5u")
    assert char.parse_pair("pmos:0.5u") == ("pmos", 0.5e-6)


def test_regeneration_on_an_unknown_kit_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        char.regenerate(tmp_path / "t.csv", workers=1, only=[("nmos", L_REF)], run_root=tmp_path)
    assert not (tmp_path / "t.csv").exists()


def test_rerun_reproduces_the_committed_rows(rerun):
    rows, _ = rerun
    assert {(r.mos, r.l_m) for r in rows} == {(m, L_REF) for m in char.TYPES}
    assert len(rows) == sum(len(char.DENSITY_GRID_A[m]) for m in char.TYPES)
    assert char.stale_rows(rows, TABLE, rel=0.01) == []


def test_stale_check_flags_a_row_just_past_one_percent(rerun):
    rows, _ = rerun
    r = rows[0]
    off = [dataclasses.replace(r, kp_a_per_v2=r.kp_a_per_v2 * 1.011)]
    assert char.stale_rows(off, TABLE, rel=0.01) == [
        f"{r.mos} L={r.l_m:g} d={r.id_per_sq_a:g} kp_a_per_v2: {r.kp_a_per_v2 * 1.011:.6g} "
        f"against {TABLE.rows[r.mos, r.l_m, r.id_per_sq_a].kp_a_per_v2:.6g}"]
    assert char.stale_rows([dataclasses.replace(r, l_m=0.6e-6)], TABLE)[0].endswith("not in " + str(TABLE.path))


def test_square_law_gives_back_the_simulated_id_in_strong_inversion(rerun):
    _, sweep = rerun
    # strong inversion, and saturated over the whole |Vds| range checked
    strong = [p for p in (TABLE.params(m, L_REF, d) for m in char.TYPES for d in char.DENSITY_GRID_A[m])
              if p.vgs_v - p.vth_v >= VOV_STRONG_V and p.vdsat_v + char.VDSAT_MARGIN_V <= min(VDS_CHECK)]
    assert {p.mos for p in strong} == set(char.TYPES) and len(strong) >= 4
    for p in strong:
        sim_id = {v: sweep[p.mos][v].id_at(p.vgs_v) for v in VDS_CHECK}
        for vds in VDS_CHECK:
            law = _square_law(p, vds, p.kp_a_per_v2, p.lambda_per_v)
            assert law == pytest.approx(sim_id[vds], rel=SQUARE_LAW_REL), (p, vds)
            # a case just past the limit: kp doubled or halved, or lambda's sign swapped, must miss
            for kp, lam in ((2 * p.kp_a_per_v2, p.lambda_per_v), (p.kp_a_per_v2 / 2, p.lambda_per_v)):
                assert _square_law(p, vds, kp, lam) != pytest.approx(sim_id[vds], rel=SQUARE_LAW_REL)
        ratio = sim_id[0.9] / sim_id[0.3]
        lam = p.lambda_per_v
        assert (1 + 0.9 * lam) / (1 + 0.3 * lam) == pytest.approx(ratio, rel=LAMBDA_RATIO_REL), p
        assert (1 - 0.9 * lam) / (1 - 0.3 * lam) != pytest.approx(ratio, rel=LAMBDA_RATIO_REL), p


def test_gm_over_id_agrees_with_a_finite_difference_of_id(rerun):
    """The table's gm/Id (the device's op gm) against d ln(Id)/d|Vgs| of the swept Id at 0.6 V."""
    _, sweep = rerun
    h = char.VGS_STEP_V
    for mos in char.TYPES:
        curve = sweep[mos][char.VDS_REF_V]
        for d in char.DENSITY_GRID_A[mos]:
            p = TABLE.params(mos, L_REF, d)
            fd = (math.log(curve.id_at(p.vgs_v + h)) - math.log(curve.id_at(p.vgs_v - h))) / (2 * h)
            assert p.gm_over_id_per_v == pytest.approx(fd, rel=GM_ID_REL), (mos, d)
            # the table keeps 6 digits of vgs_v: 1e-6 V at gm/Id ~ 30 /V
            assert curve.id_at(p.vgs_v) == pytest.approx(d * char.W_M / L_REF, rel=1e-4), (mos, d)
