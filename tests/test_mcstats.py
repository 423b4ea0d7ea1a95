"""Monte Carlo statistics (mcstats) on known data, the kit's mismatch parameters, the Pelgrom
estimate on hand numbers, and in ngspice: ol_mc's samples against ol without mismatch, and the
Pelgrom estimate against the Monte Carlo offset sigma on the cell."""
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from udamp import kit, mcstats, sim, spec as specmod, validity

SPEC = specmod.load()
OL_MC_FIGURES = ("offset_v", "supply_current_a", "gain_db", "ugb_hz", "pm_deg")


def test_stats_on_known_data_take_sigma_with_n_minus_1():
    (s,) = mcstats.stats({"gain_db": (4.0, 1.0, 3.0, 2.0)}).values()
    assert (s.n, s.mean, s.min, s.max) == (4, 2.5, 1.0, 4.0)
    # sum of squares 5 over n - 1 = 3; over n it would be 1.118
    assert s.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


def test_stats_need_two_samples_for_a_sigma():
    with pytest.raises(ValueError, match="a sigma needs at least 2"):
        mcstats.stats({"pm_deg": (60.0,)})


@pytest.mark.parametrize("name, unit", [("gain_db", "dB"), ("ugb_hz", "Hz"), ("pm_deg", "deg"),
                                        ("supply_current_a", "A"), ("offset_v", "V"),
                                        ("slew_v_per_s", "V/s"), ("enable_time_s", "s"), ("thd_pct", "%")])
def test_unit_comes_from_the_name(name, unit):
    assert mcstats.unit_of(name) == unit


def test_table_reads_each_limit_from_the_spec_rows():
    st = mcstats.stats({"gain_db": (70.0, 72.0), "offset_v": (-1e-3, 1e-3), "out_offset_v": (0.0, 1e-3)})
    lines = {l.split()[0]: l for l in mcstats.table(st, SPEC).splitlines()[1:]}
    gain, offset = SPEC.rows["gain_db"], SPEC.rows["offset_sigma_v"]
    assert lines["gain_db"].endswith(f"  {gain.op} {gain.limit:g}")
    # the offset's row limits its sigma, not each sample
    assert lines["offset_v"].endswith(f"  sigma {offset.op} {offset.limit:g}")
    assert mcstats.row_for(SPEC, "offset_v") == (offset, True)
    assert mcstats.row_for(SPEC, "gain_db") == (gain, False)
    # no row holds it: no limit printed
    assert mcstats.row_for(SPEC, "out_offset_v") is None
    assert lines["out_offset_v"].endswith("0.001")


def test_kit_mismatch_parameters_come_from_the_kit_files():
    mm = mcstats.kit_mismatch()
    assert mm["sg13_lv_nmos"] == mcstats.Mismatch(0.0039, 0.005, 4e-9, 2e-9)
    assert mm["sg13_lv_pmos"] == mcstats.Mismatch(0.0022, 0.0033, 4e-9, 2e-9)


def test_nokit_is_a_clear_error():
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        mcstats.kit_mismatch("nokit")


def _models_copy(tmp_path):
    models = kit.kit_root() / mcstats.MODELS
    for name in (mcstats.MISMATCH_LIB, mcstats.MISMATCH_USE_LIB):
        shutil.copy(models / name, tmp_path / name)
    return tmp_path


def test_a_kit_drawing_vt_otherwise_is_refused(tmp_path):
    """The estimate divides by sqrt(m W L): a kit that drew without m must not pass silently."""
    models = _models_copy(tmp_path)
    use = models / mcstats.MISMATCH_USE_LIB
    use.write_text(use.read_text().replace("sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                                           "sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12)"))
    with pytest.raises(kit.KitError, match="does not draw as delvto='agauss"):
        mcstats.read_mismatch(models)


def test_a_kit_without_a_parameter_or_a_file_is_refused(tmp_path):
    models = _models_copy(tmp_path)
    lib = models / mcstats.MISMATCH_LIB
    lib.write_text(lib.read_text().replace("sg13g2_lv_nmos_dl_mm", "sg13g2_lv_nmos_dl_other"))
    with pytest.raises(kit.KitError, match="has no sg13g2_lv_nmos_dl_mm"):
        mcstats.read_mismatch(models)
    lib.unlink()
    with pytest.raises(kit.KitError, match="mismatch models are not there"):
        mcstats.read_mismatch(models)


def _op(device, gm, id_, w, l, mult):
    return mcstats.DeviceOp(device, gm, id_, w, l, 1, mult)


HAND_MISMATCH = {"sg13_lv_nmos": mcstats.Mismatch(4e-3, 5e-3, 4e-9, 2e-9),
                 "sg13_lv_pmos": mcstats.Mismatch(2e-3, 3e-3, 4e-9, 2e-9)}
# pair 10u/1u; mirror 2u/1u m=2 at half the pair's gm (its Id negative, as a PMOS may be signed)
HAND_OPS = {"m1": _op("sg13_lv_nmos", 1e-4, 1e-5, 10e-6, 1e-6, 1),
            "m2": _op("sg13_lv_nmos", 1e-4, 1e-5, 10e-6, 1e-6, 1),
            "m3": _op("sg13_lv_pmos", 5e-5, -1e-5, 2e-6, 1e-6, 2),
            "m4": _op("sg13_lv_pmos", 5e-5, -1e-5, 2e-6, 1e-6, 2)}


def test_pelgrom_terms_on_hand_numbers():
    """By hand, each term is sqrt(2) times one device's: pair Vt 4 mV um / sqrt(10 um2); mirror Vt
    2 mV um / sqrt(2 x 2 um2) times gm3/gm1 = 1/2; beta terms Id/gm1 = 0.1 V times the relative
    spread: mobility 5e-3 / sqrt(10) and 3e-3 / sqrt(4), W 4 nm over 10 um and 2 um, L 2 nm over 1 um."""
    terms = {(t.part, t.source): t.sigma_v for t in mcstats.pelgrom_terms(HAND_OPS, HAND_MISMATCH)}
    r2 = math.sqrt(2)
    hand = {("pair", "Vt"): r2 * 4e-3 / math.sqrt(10), ("pair", "mobility"): r2 * 0.1 * 5e-3 / math.sqrt(10),
            ("pair", "W"): r2 * 0.1 * 4e-9 / 10e-6, ("pair", "L"): r2 * 0.1 * 2e-9 / 1e-6,
            ("mirror", "Vt"): r2 * 0.5 * 2e-3 / 2, ("mirror", "mobility"): r2 * 0.1 * 3e-3 / 2,
            ("mirror", "W"): r2 * 0.1 * 4e-9 / 2e-6, ("mirror", "L"): r2 * 0.1 * 2e-9 / 1e-6}
    assert terms.keys() == hand.keys()
    for key, value in hand.items():
        assert terms[key] == pytest.approx(value, rel=1e-9), key
    total = mcstats.pelgrom_sigma(mcstats.pelgrom_terms(HAND_OPS, HAND_MISMATCH))
    assert total == pytest.approx(math.sqrt(sum(v * v for v in hand.values())), rel=1e-9)


def test_device_ops_without_the_seed_names_give_no_estimate():
    figures = {f"op_{m}_{f}": 1.0 for m in ("m1", "m2", "m4") for f in mcstats.OP_FIELDS}
    with pytest.raises(mcstats.NoEstimate, match=re.escape(mcstats.NO_SEED_NAMES) + ": no xm3$"):
        mcstats.device_ops(figures)


@pytest.mark.parametrize("past, side", [(-1e-3, 1), (1e-3, 1), (-1e-3, -1), (1e-3, -1)])
def test_pelgrom_agreement_just_inside_and_past_the_spec_bound(past, side):
    """The estimate a hair inside and a hair past the spec's bound, above and below the Monte Carlo."""
    tol = SPEC.lab3.pelgrom_tol
    estimate = 1e-3 * (1 + side * (tol + past))
    assert mcstats.pelgrom_agrees(estimate, 1e-3, tol) is (past < 0)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pelgrom_agreement_misses_a_factor_of_2(factor):
    assert not mcstats.pelgrom_agrees(factor * 1e-3, 1e-3, SPEC.lab3.pelgrom_tol)


@pytest.mark.parametrize("past, side", [(-1e-4, 1), (1e-4, 1), (-1e-4, -1), (1e-4, -1)])
def test_ol_mc_gives_nothing_from_a_run_with_a_sample_outside_the_window(past, side):
    """One ol_mc sample's follower output against the spec's window: just inside, every figure
    stays; just past it, on either side, every figure of the run goes."""
    cond, dropped = SPEC.bench_conditions(), past > 0
    states = {"offset_v": (1e-3, side * (SPEC.grading.follower_window_v + past))}
    notes = validity.dropped(SPEC, "ol_mc", cond, {}, states)
    assert set(notes) == (set(OL_MC_FIGURES) if dropped else set())


def test_pelgrom_op_gives_nothing_from_a_follower_that_does_not_follow():
    cond = SPEC.bench_conditions()
    vcm, w = cond["vcm"], SPEC.grading.follower_window_v
    figures = {"op_m1_gm_s": 1e-4}
    assert validity.dropped(SPEC, "pelgrom_op", cond, figures,
                            {"follow_out_v": (vcm + 0.99 * w,), "follow_in_v": (vcm,)}) == {}
    assert set(validity.dropped(SPEC, "pelgrom_op", cond, figures,
                                {"follow_out_v": (vcm + 1.01 * w,), "follow_in_v": (vcm,)})) == {"op_m1_gm_s"}


@pytest.fixture(scope="module")
def typ_runs(tmp_path_factory):
    """offset_mc, ol_mc, ol and pelgrom_op at typ 27 C on the cell (the spec's seed and sample
    count), and pelgrom_op on a copy whose mirror is named otherwise; two ngspice at a time."""
    root = tmp_path_factory.mktemp("mc")
    renamed = root / "renamed_mirror.spice"
    renamed.write_text(re.sub(r"^XM([34]) ", r"XMload\1 ", sim.CELL_NETLIST.read_text(), flags=re.M))
    runs = {b: (b, sim.CELL_NETLIST) for b in ("offset_mc", "ol_mc", "ol", "pelgrom_op")}
    runs["renamed"] = ("pelgrom_op", renamed)

    def one(item):
        key, (bench, dut) = item
        (point,) = sim.plan(SPEC, bench, ["typ"], [27.0], dut=dut)
        result = sim.run_point(SPEC, point, root / key)
        assert not result.error, result.error
        return key, result

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, runs.items()))


def test_ol_mc_gives_each_sample_its_own_value(typ_runs):
    """A measure that fails in the loop leaves the slot at vector()'s value, its index; one that
    reads a stale vector repeats the sample before."""
    samples = typ_runs["ol_mc"].samples
    assert set(samples) == set(OL_MC_FIGURES)
    for name, values in samples.items():
        assert len(values) == SPEC.mc_samples, name
        assert len(set(values)) > SPEC.mc_samples // 2, name
        assert not any(v == i for i, v in enumerate(values)), name


def test_ol_mc_draws_the_dies_offset_mc_draws(typ_runs):
    """One seed, one draw order: the same dies in a bench closed by 1 GH and one closed by 1 mohm."""
    ol_mc, offset_mc = typ_runs["ol_mc"].samples["offset_v"], typ_runs["offset_mc"].states["offset_v"]
    assert max(abs(a - b) for a, b in zip(ol_mc, offset_mc, strict=True)) < 1e-7


def test_ol_mc_mean_sits_at_ol_without_mismatch(typ_runs):
    """Bounds far below a factor of 2 (6 dB of gain), far above the spreads (the Monte Carlo sigmas
    in build/ci/lab3_suite.txt): the sample mean against ol at the same corner."""
    st, nominal = mcstats.stats(typ_runs["ol_mc"].samples), typ_runs["ol"].figures
    assert st["gain_db"].mean == pytest.approx(nominal["gain_db"], abs=0.5)
    assert st["ugb_hz"].mean == pytest.approx(nominal["ugb_hz"], rel=0.05)
    assert st["pm_deg"].mean == pytest.approx(nominal["pm_deg"], abs=2.0)
    assert st["supply_current_a"].mean == pytest.approx(nominal["supply_current_a"], rel=0.03)
    # the mean offset is the systematic one within 4 standard errors
    off = st["offset_v"]
    assert abs(off.mean - nominal["out_offset_v"]) < 4 * off.sigma / math.sqrt(off.n)
    for name, s in st.items():
        assert s.min <= s.mean <= s.max, name


def test_pelgrom_op_reads_the_sizes_the_cell_draws(typ_runs):
    ops = mcstats.device_ops(typ_runs["pelgrom_op"].figures)
    text = sim.CELL_NETLIST.read_text()
    for m, op in ops.items():
        w, l, ng, mult = re.search(rf"^X{m.upper()} .* w=(\S+)u l=(\S+)u ng=(\d+) m=(\d+)", text, re.M).groups()
        assert (op.w_m, op.l_m, op.nf, op.mult) == (pytest.approx(float(w) * 1e-6), pytest.approx(float(l) * 1e-6),
                                                    int(ng), int(mult)), m
        assert 5 < op.gm_s / abs(op.id_a) < 40, m   # gm/Id of a biased device, not a unit slip


def test_a_dut_without_the_seed_names_still_prints_the_rest(typ_runs):
    figures = typ_runs["renamed"].figures
    assert {f"op_m1_{f}" for f in mcstats.OP_FIELDS} <= set(figures)
    assert not any(k.startswith(("op_m3_", "op_m4_")) for k in figures)
    with pytest.raises(mcstats.NoEstimate, match=re.escape(mcstats.NO_SEED_NAMES) + ": no xm3, xm4$"):
        mcstats.device_ops(figures)


def test_pelgrom_estimate_agrees_with_the_monte_carlo_offset_sigma(typ_runs):
    ops = mcstats.device_ops(typ_runs["pelgrom_op"].figures)
    terms = mcstats.pelgrom_terms(ops, mcstats.kit_mismatch())
    mc_sigma = typ_runs["offset_mc"].figures["offset_sigma_v"]
    report = mcstats.pelgrom_table(ops, terms, mc_sigma, SPEC.lab3.pelgrom_tol)
    assert mcstats.pelgrom_agrees(mcstats.pelgrom_sigma(terms), mc_sigma, SPEC.lab3.pelgrom_tol), report
    # the offset row's sigma from ol_mc's samples is offset_mc's figure (the same dies)
    st = mcstats.stats(typ_runs["ol_mc"].samples)
    assert st["offset_v"].sigma == pytest.approx(mc_sigma, rel=1e-3)


def test_histograms_are_written_as_png(typ_runs, tmp_path):
    path = mcstats.plot_histograms(typ_runs["ol_mc"].samples, SPEC, tmp_path / "ol_mc.png", "ol_mc typ 27 C")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
