"""Lab 1: the sympy derivation against the textbook's results, its approximations against the
exact roots of the transfer function it derived, and `udamp hand lab1` against the simulation."""
import json
import math
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest
import sympy as sp

from udamp import design, lab1_netlist, spec as specmod
from udamp.hand import derive as d, lab1, measured, vectfit
from udamp.hand.cmrr1 import cmrr1_hand_op, tail_conductance
from udamp.hand.evaluate import SmallSignal, approximation_checks, evaluate, exact_roots
from udamp.layout_checks import spice_number
from udamp.spec import REPO

SPEC = specmod.load()
DER = d.derive()
kp_p, lam_p, id1 = sp.symbols("k_p lambda_p I_D1", positive=True)

# The textbook's results (Razavi 10.5, the manual's eq. 4-21), typed here as the oracle the
# derivation must reproduce; udamp.hand.derive types none of them.
TEXTBOOK = {
    "gm": sp.sqrt(2 * d.kp * d.W / d.L * d.Id),
    "gds": d.lam * d.Id,
    "a1": -d.gm1 / (d.gds1 + d.gds3),
    "r1": 1 / (d.gds1 + d.gds3),
    "a2": -d.gm9 * d.R2,
    "a0": d.gm1 * d.gm9 * d.R1 * d.R2,
    "wp1_high_gain": 1 / (d.gm9 * d.R1 * d.R2 * d.Cc),
    "wp2_high_gain": d.gm9 * d.Cc / (d.C1 * d.C2 + d.Cc * (d.C1 + d.C2)),
    "wz": 1 / (d.Cc * (1 / d.gm9 - d.Rz)),
    "rz_lhp": 1 / d.gm9,
    "rz_below_wp2": 1 / d.gm9 + (d.C1 * d.C2 + d.Cc * (d.C1 + d.C2)) / (d.gm9 * d.Cc ** 2),
    "wu": d.gm1 / d.Cc,
    "acm1": -d.gds5 / (2 * d.gm3),
    "cmrr1": 2 * d.gm1 * d.gm3 / (d.gds5 * (d.gds1 + d.gds3)),
}


@pytest.mark.parametrize("name", sorted(TEXTBOOK))
def test_derivation_gives_the_textbook_result(name):
    assert sp.simplify(getattr(DER, name) - TEXTBOOK[name]) == 0, getattr(DER, name)


def test_dominant_pole_forms_are_the_coefficients_of_the_derived_denominator():
    poly = sp.Poly(DER.den, d.s)
    b1, b2, b3 = (poly.coeff_monomial(d.s ** k) for k in (1, 2, 3))
    assert sp.simplify(DER.wp1 - 1 / b1) == 0
    assert sp.simplify(DER.wp2 - b1 / b2) == 0
    assert sp.simplify(DER.wp3 - b2 / b3) == 0
    assert sp.simplify(DER.num - (1 - d.s / DER.wz)) == 0


# Small-signal sets (SI) where the poles are split: the lab 1 start as simulated, its Rz = 0 case
# (the manual's eq. 10), a high-gain op-amp like the signed-off cell, and a low-current one.
SPLIT = [
    SmallSignal(347.6e-6, 17.08e-6, 203.6e-6, 2.752e-6, 21e-6, 638.8e-6, 24.41e-6, 654.7e-6, 7.945e-6,
                104.4e-15, 3.018e-12, 3e-12, 3.6e3),
    SmallSignal(347.6e-6, 17.08e-6, 203.6e-6, 2.752e-6, 21e-6, 638.8e-6, 24.41e-6, 654.7e-6, 7.945e-6,
                104.4e-15, 3.018e-12, 3e-12, 0.0),
    SmallSignal(116e-6, 3e-6, 84e-6, 0.67e-6, 3.8e-6, 640e-6, 13.4e-6, 1.4e-3, 10.4e-6,
                120e-15, 3.1e-12, 1e-12, 1.2e3),
    SmallSignal(60e-6, 0.5e-6, 40e-6, 0.2e-6, 1e-6, 200e-6, 1e-6, 300e-6, 1e-6,
                50e-15, 3e-12, 2e-12, 5e3),
]


@pytest.mark.parametrize("ss", SPLIT, ids=["lab1_start", "rz0", "cell_like", "low_current"])
def test_approximations_hold_against_the_exact_roots_where_the_poles_split(ss):
    split, checks = approximation_checks(ss)
    assert split
    for c in checks:
        assert c.holds, (c.name, c.approx, c.exact)


def test_unsplit_poles_are_flagged_and_the_approximation_is_seen_to_fail():
    """Cc small and Rz large: Rz's pole comes down next to wp2, and b1/b2 misses the second root."""
    ss = replace(SPLIT[0], cc=0.1e-12, rz=100e3)
    split, checks = approximation_checks(ss)
    assert not split
    assert not {c.name: c for c in checks}["wp2"].holds


def test_exact_roots_are_roots_of_the_derived_denominator():
    ss = SPLIT[0]
    poles, zeros = exact_roots(ss)
    q = evaluate(ss)
    assert len(poles) == 3 and len(zeros) == 1
    assert zeros[0].real == pytest.approx(q["wz"], rel=1e-9)
    assert abs(poles[0]) == pytest.approx(q["wp1"], rel=0.10)


def test_vector_fit_recovers_known_poles_and_zeros():
    w = 2 * np.pi * np.logspace(0, 10, 401)
    s = 1j * w
    h = 2000 * (1 + s / 4e8) / ((1 + s / 6e4) * (1 + s / 3e8) * (1 + s / 1e9))
    fit = vectfit.fit(w, h)
    assert sorted(abs(fit.poles)) == pytest.approx([6e4, 3e8, 1e9], rel=1e-6)
    assert fit.zeros.real == pytest.approx([-4e8], rel=1e-6)
    assert fit.gain.real == pytest.approx(2000, rel=1e-6)
    rhp = 2000 * (1 - s / 4e8) / ((1 + s / 6e4) * (1 + s / 3e8))
    assert vectfit.fit(w, rhp).zeros.real == pytest.approx([4e8], rel=1e-6)   # sense kept


def _two_stage_with(doublet_pole: float, doublet_zero: float) -> tuple[np.ndarray, np.ndarray]:
    """A compensated two-stage response (rad/s: wp1 3e4, wu about 1.2e8, zero 1.9e8, wp2 3.8e8) with
    one more pole-zero pair."""
    w = 2 * np.pi * np.logspace(0, 10, 401)
    s = 1j * w
    h = (4000 * (1 + s / 1.9e8) * (1 + s / doublet_zero)
         / ((1 + s / 3e4) * (1 + s / 3.8e8) * (1 + s / doublet_pole)))
    return w, h


def test_a_pair_below_the_ugb_is_a_doublet_by_its_spacing_against_wu():
    """A bias network's pair 7 % apart at a third of wu leaves about 2 % of wu in the loop: a
    doublet, not the second pole and zero; the same spacing above the UGB is a real bump."""
    w, h = _two_stage_with(4.0e7, 4.3e7)
    pz = measured.pole_zero(w, h, 1.2e8)
    assert len(pz.doublets) == 1 and abs(pz.poles[1]) == pytest.approx(3.8e8, rel=1e-3)
    assert abs(pz.zeros[0]) == pytest.approx(1.9e8, rel=1e-3)
    w, h = _two_stage_with(1.2e9, 1.29e9)
    assert not measured.pole_zero(w, h, 1.2e8).doublets


def test_the_dominant_pole_is_never_part_of_a_doublet():
    w, h = _two_stage_with(1e11, 3.3e4)   # a zero just above wp1, its pole far off the sweep
    pz = measured.pole_zero(w, h, 1.2e8)
    assert abs(pz.poles[0]) == pytest.approx(3e4, rel=1e-3) and not pz.doublets


def test_hand_op_tolerance_covers_every_quantity_and_catches_a_factor_of_2_and_a_sign():
    names = set(SPEC.hand_op_db) | set(SPEC.hand_op_rel)
    assert names == set(lab1.QUANTITIES)
    for name in lab1.QUANTITIES:
        assert lab1.hand_op_agrees(SPEC, name, 1.0, 1.0)
        assert not lab1.hand_op_agrees(SPEC, name, 2.0, 1.0), name
        assert not lab1.hand_op_agrees(SPEC, name, 0.5, 1.0), name
        assert not lab1.hand_op_agrees(SPEC, name, -1.0, 1.0), name
    assert lab1.hand_op_agrees(SPEC, "a0", 10 ** (1.49 / 20), 1.0)
    assert not lab1.hand_op_agrees(SPEC, "a0", 10 ** (1.51 / 20), 1.0)
    assert lab1.hand_op_agrees(SPEC, "wp2", 1.249, 1.0) and not lab1.hand_op_agrees(SPEC, "wp2", 1.251, 1.0)


@pytest.mark.parametrize("sense", [1, -1])
def test_cmrr1_tolerance_fails_just_past_3_db_on_each_side(sense):
    """The first stage's CMRR1: hand_op just inside 3 dB above or below the simulation agrees,
    just past it does not (the course's 3 dB, the spec file's)."""
    tol = SPEC.hand_op_db["cmrr1"]
    assert tol == 3.0
    simulated = 412.0
    assert lab1.hand_op_agrees(SPEC, "cmrr1", simulated * 10 ** (sense * 0.99 * tol / 20), simulated)
    assert not lab1.hand_op_agrees(SPEC, "cmrr1", simulated * 10 ** (sense * 1.01 * tol / 20), simulated)


GM_GDS = [f"{p}_m{n}" for n in (1, 3, 7, 9) for p in ("gm", "gds")]


@pytest.mark.parametrize("name", GM_GDS)
def test_gm_and_gds_tolerance_fails_just_past_it_on_each_side(name):
    """The op point's gm or gds against the lone device's: just inside the spec's bound on each
    side agrees, just past it does not; a factor of 2 either way is far past."""
    tol = SPEC.hand_op_rel[name]
    assert tol <= 0.05, "a gm or gds bound this loose lets a device's wrong bias pass"
    for sense in (1, -1):
        assert lab1.hand_op_agrees(SPEC, name, 1 + sense * 0.99 * tol, 1.0)
        assert not lab1.hand_op_agrees(SPEC, name, 1 + sense * 1.01 * tol, 1.0)


def _hand(tmp_path, *argv):
    out = tmp_path / "lab1.json"
    net = tmp_path / "lab1.spice"
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "hand", "lab1", *argv, "--json", str(out),
                           "--netlist", str(net), "--plot", str(tmp_path / "bode.png"),
                           "--runs", str(tmp_path / "runs")],
                          cwd=REPO, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    return proc, out, net


@pytest.fixture(scope="module")
def lab1_start(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("hand")
    proc, out, net = _hand(tmp, "--ibias", "20u", "--L", "0.5u")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp / "bode.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    (REPO / "build" / "ci").mkdir(parents=True, exist_ok=True)
    (REPO / "build" / "ci" / "hand_lab1.txt").write_text("== udamp hand lab1 --ibias 20u --L 0.5u\n" + proc.stdout)
    return proc.stdout, json.loads(out.read_text()), net


def test_hand_lab1_prints_every_quantity_and_both_rz_criteria(lab1_start):
    text, data, _ = lab1_start
    for title in ("eq. 4", "eq. 5", "eq. 6", "eq. 7", "eq. 9", "eq. 10", "eq. 13", "eq. 14", "eq. 15",
                  "eq. 16", "eq. 17", "eq. 18", "eq. 21", "Rz > 1/gm9"):
        assert title in text, title
    assert set(data) >= {"design", "rz_criterion", "quantities"}
    assert set(data["rz_criterion"]) == {"lhp_ohm", "below_wp2_ohm"}
    assert set(data["quantities"]) == set(lab1.QUANTITIES)
    for name, q in data["quantities"].items():
        assert set(q) == {"hand", "hand_op", "sim", "unit"}, name
        assert all(isinstance(q[k], float) for k in ("hand", "hand_op", "sim")), name
    assert data["design"]["Ibias"] == pytest.approx(20e-6) and data["design"]["L"] == pytest.approx(0.5e-6)
    assert "WARNING" not in text


def test_hand_op_agrees_with_the_simulation_for_every_quantity(lab1_start):
    """Like with like: a gain the bench measures as a magnitude against hand_op's magnitude (hand_op
    carries the derivation's sign), every other quantity signed; the JSON's verdicts say the same."""
    _, data, _ = lab1_start
    for name, q in data["quantities"].items():
        assert lab1.hand_op_agrees(SPEC, name, lab1.like_sim(name, q["hand_op"]), q["sim"]), (name, q)
        assert data["agrees"][name] is True, name
    assert set(data["sim_magnitudes"]) == set(lab1.SIM_MAGNITUDES)


def test_the_first_stages_cmrr_is_held_against_hand_op_on_the_lab1_design(lab1_start):
    """The simulated CMRR1 (A1/Acm1 at x, hand_lab1's two AC runs) and lab 1's hand_op of it (the
    derivation's own-values form) land within the spec's dB bound of each other, and the table
    and the CMRR1 line print them."""
    text, data, _ = lab1_start
    q = data["quantities"]["cmrr1"]
    assert q["unit"] == "V/V" and q["sim"] > 1 and q["hand_op"] > 1, q
    assert abs(20 * math.log10(q["hand_op"] / q["sim"])) <= SPEC.hand_op_db["cmrr1"], q
    assert lab1.hand_op_agrees(SPEC, "cmrr1", q["hand_op"], q["sim"]), q
    (row,) = [l for l in text.splitlines() if l.startswith("cmrr1 ")]
    assert row.endswith("agrees"), row
    (line,) = [l for l in text.splitlines() if l.startswith("first stage CMRR1")]
    for key, label in (("sim", "sim"), ("hand_op", "hand_op")):
        assert f"{20 * math.log10(q[key]):.1f} dB ({label})" in line, line


def test_rz_criteria_follow_gm9(lab1_start):
    _, data, _ = lab1_start
    gm9 = data["quantities"]["gm_m9"]["hand"]
    assert data["rz_criterion"]["lhp_ohm"] == pytest.approx(1 / gm9)
    assert data["rz_criterion"]["below_wp2_ohm"] > data["rz_criterion"]["lhp_ohm"]
    assert data["quantities"]["wz"]["sim"] < 0    # Rz 3.6 k clears 1/gm9: left half plane


def test_netlist_written_is_the_design_as_simulated(lab1_start):
    _, _, net = lab1_start
    d = design.load(design.LAB1_START)
    assert net.read_text() == lab1_netlist.netlist(d)


def test_sim_column_agrees_with_a_second_reading(lab1_start, tmp_path):
    """wp1 of the fit against the -3 dB point of the sweep; wu against ol's UGB (another bench)."""
    from udamp import sim
    _, data, net = lab1_start
    q = data["quantities"]
    figs = sim.run_points(SPEC, sim.plan(SPEC, "hand_lab1", ["typ"], [27.0], net, {"ibias": 20e-6, "cl": 3e-12}),
                          tmp_path, 1)[0].figures
    assert q["wp1"]["sim"] == pytest.approx(figs["wp1_rad_per_s"], rel=0.05)
    ol = sim.run_points(SPEC, sim.plan(SPEC, "ol", ["typ"], [27.0], net, {"ibias": 20e-6, "cl": 3e-12}),
                          tmp_path, 1)[0].figures
    assert q["wu"]["sim"] == pytest.approx(2 * math.pi * ol["ugb_hz"], rel=0.02)
    assert q["a0"]["sim"] == pytest.approx(10 ** (ol["gain_db"] / 20), rel=0.05)


@pytest.fixture(scope="module")
def lone_start(lab1_start, tmp_path_factory):
    """lab1_start's netlist again through hand_lab1, and its M1, M3, M7, M9 alone at that bias."""
    from udamp import sim
    _, _, net = lab1_start
    tmp = tmp_path_factory.mktemp("lone")
    (op,) = sim.run_points(SPEC, sim.plan(SPEC, "hand_lab1", ["typ"], [27.0], net, {"ibias": 20e-6, "cl": 3e-12}),
                           tmp, 1)
    assert not op.error, op.error
    return op.figures, lab1.lone_mos(SPEC, op.figures, net, tmp / "lone", 2)


def test_sim_gm_and_gds_are_the_lone_devices_not_the_op_point(lab1_start, lone_start):
    """The sim column's gm and gds are the lone_mos_bias bench's differences of DC currents, inside
    the spec's bound of the op point's values (hand_op), and a second number: the op point's own
    would equal hand_op to the last digit everywhere. Printed to six digits, some pairs do."""
    _, data, _ = lab1_start
    op, lone = lone_start
    q = data["quantities"]
    for name in GM_GDS:
        p, dev = name.split("_")
        assert q[name]["sim"] == pytest.approx(lone[name], rel=1e-12), name
        assert q[name]["hand_op"] == pytest.approx(abs(op[f"op_{dev}_{p}"]), rel=1e-12), name
        assert lab1.hand_op_agrees(SPEC, name, q[name]["hand_op"], q[name]["sim"]), (name, q[name])
        assert lone[f"ids_{dev}"] == pytest.approx(abs(op[f"op_{dev}_ids"]), rel=lab1.LONE_IDS_REL), dev
    assert any(abs(q[n]["sim"] / q[n]["hand_op"] - 1) > 1e-12 for n in GM_GDS)
    assert "@" not in "".join(l for l in (REPO / "benches" / "lone_mos_bias.cir").read_text().splitlines()
                              if not l.startswith("*")), "the lone bench reads no op-point value"


@pytest.mark.parametrize("sense", [1, -1])
def test_a_lone_device_off_the_circuits_current_is_warned_just_past_the_bound(sense):
    figs = {f"op_{dev}_ids": (-1e-5 if dev in ("m3", "m9") else 1e-5) for dev in ("m1", "m3", "m7", "m9")}
    lone = {f"ids_{dev}": 1e-5 for dev in ("m1", "m3", "m7", "m9")}
    assert lab1.off_bias(lone, figs) == []
    assert lab1.off_bias({**lone, "ids_m9": 1e-5 * (1 + sense * 0.99 * lab1.LONE_IDS_REL)}, figs) == []
    (warning,) = lab1.off_bias({**lone, "ids_m9": 1e-5 * (1 + sense * 1.01 * lab1.LONE_IDS_REL)}, figs)
    assert warning.startswith("M9 alone")


def test_a_lone_device_twice_as_wide_gives_a_gm_and_gds_that_do_not_agree(lab1_start, lone_start, tmp_path):
    """M1 alone at twice its width (and its finger count) carries twice the current at the same
    terminal voltages: its gm and gds double, and neither agrees with the op point's."""
    _, _, net = lab1_start
    op, _ = lone_start
    m1 = lab1_netlist.read_cell(net).instances["XM1"]
    line = f"XM1 {' '.join(m1.nodes)} {m1.model} w={m1.params['w']} l={m1.params['l']} ng={m1.params['ng']} m=1"
    w_um, ng = spice_number(m1.params["w"]) * 1e6, int(m1.params["ng"])
    doubled = line.replace(f"w={m1.params['w']}", f"w={2 * w_um:g}u").replace(f"ng={ng}", f"ng={2 * ng}")
    wide = tmp_path / "wide.spice"
    wide.write_text(net.read_text().replace(line, doubled))
    assert wide.read_text() != net.read_text()
    lone = lab1.lone_mos(SPEC, op, wide, tmp_path / "lone", 2)
    assert lone["ids_m1"] == pytest.approx(2 * abs(op["op_m1_ids"]), rel=0.05)
    for p in ("gm", "gds"):
        assert lone[f"{p}_m1"] == pytest.approx(2 * abs(op[f"op_m1_{p}"]), rel=0.1), p
        assert not lab1.hand_op_agrees(SPEC, f"{p}_m1", abs(op[f"op_m1_{p}"]), lone[f"{p}_m1"]), p


@pytest.mark.parametrize("argv, match", [
    (["--L", "0.05u"], "udamp: error: --L 0.05u (command line) is below the kit's minimum"),
    (["--L", "20u"], "udamp: error: --L 20u (command line) is outside"),
    (["--ibias", "twenty"], "error: argument --ibias: 'twenty' is not a number"),
    (["--design", "tests/cases/designs/no_such_file.yaml"], "udamp: error: tests/cases/designs/no_such_file.yaml: "
                                                             "design file not found"),
])
def test_bad_input_is_a_clear_error_and_writes_nothing(tmp_path, argv, match):
    proc, out, net = _hand(tmp_path, *argv)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert match in proc.stderr, proc.stderr
    assert not out.exists() and not net.exists() and not (tmp_path / "bode.png").exists()


def test_nokit_is_a_clear_error(tmp_path):
    env = {"UDAMP_KIT": "nokit", "PATH": "/usr/bin:/bin"}
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "hand", "lab1", "--runs", str(tmp_path)],
                          cwd=REPO, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "kit 'nokit' not found" in proc.stderr, proc.stderr


# The CMRR note's hand analysis against the simulation: how close the derived first stage must land
# on the cmrr bench, and the points it is held at, typical and the hot corner where the cascode's
# gain is lowest.
CMRR_NOTE_DB = 3.0
CMRR_NOTE_POINTS = [("typ", 27.0), ("slow", 125.0)]


def _cmrr_terms(f: dict[str, float]) -> dict[str, float]:
    """The note's terms (dB) from the simulator's own small-signal values (benches/cmrr_op.cir):
    the derived first stage with every device's own values (signed), its two parts and their sum
    at the worst sign, and the tail term without the cascode (sympy's symmetric CMRR1)."""
    g = {k[3:]: abs(v) for k, v in f.items() if k.startswith("op_")}
    gm5c = g["m5_cas_gm"] + g["m5_cas_gmb"]
    tail_g = g["m5_gds"] * g["m5_cas_gds"] / (gm5c + g["m5_gds"] + g["m5_cas_gds"])
    own = {s: g[n] for s, n in ((d.gm1, "m1_gm"), (d.gm2, "m2_gm"), (d.gm3, "m3_gm"), (d.gm4, "m4_gm"),
                                (d.gds1, "m1_gds"), (d.gds2, "m2_gds"), (d.gds3, "m3_gds"),
                                (d.gds4, "m4_gds"), (d.gmb1, "m1_gmb"), (d.gmb2, "m2_gmb"))}
    derived = float(DER.a1_own.subs({**own, d.gds5: tail_g}) / DER.acm1_own.subs({**own, d.gds5: tail_g}))
    a1 = g["m1_gm"] / (g["m2_gds"] + g["m4_gds"])
    asym = g["m1_gm"] / abs(g["m1_gds"] - g["m2_gds"])
    tail = a1 * 2 * g["m3_gm"] / tail_g
    plain = float(DER.cmrr1.subs({d.gm1: g["m1_gm"], d.gm3: g["m3_gm"], d.gds1: g["m2_gds"],
                                  d.gds3: g["m4_gds"], d.gds5: g["m5_gds"]}))
    return {k: 20 * math.log10(abs(v)) for k, v in {"derived": derived, "asym": asym, "tail": tail,
                                                    "floor": 1 / (1 / asym + 1 / tail), "plain_tail": plain}.items()}


@pytest.mark.parametrize("corner, temp", CMRR_NOTE_POINTS)
def test_the_cmrr_note_holds_for_the_signed_off_cell(tmp_path, corner, temp):
    """The spec's note on CMRR: the derived first stage (each device's own gm, gds, gmb; the
    cascoded tail's conductance) lands within CMRR_NOTE_DB of the simulated CMRR (cmrr bench); its
    two parts, gm1/|gds1 - gds2| and A1 * 2 gm3/gtail, add at worst to a floor the simulation stays
    on or above, and that floor clears the row; without the cascode's gain the tail term alone
    (sympy's CMRR1, A1 * 2 gm3/gds5) misses it."""
    from udamp import sim
    res = sim.run_points(SPEC, [sim.Point(b, corner, temp) for b in ("cmrr_op", "cmrr")], tmp_path, 2)
    assert not any(r.error for r in res), [r.error for r in res]
    terms = _cmrr_terms(res[0].figures)
    simulated = res[1].figures["cmrr_db"]
    limit = SPEC.rows["cmrr_db"].limit
    assert abs(simulated - terms["derived"]) <= CMRR_NOTE_DB, (simulated, terms)
    assert limit < terms["floor"] <= simulated + 0.5, (simulated, terms)
    assert terms["plain_tail"] < limit < terms["tail"], terms


# lab 1's CMRR1 on the signed-off cell: at typical and at the two extremes of the corners
CMRR1_POINTS = [("typ", 27.0), ("slow", 125.0), ("fast", -40.0)]


def _symmetric_cmrr1(op: dict[str, float]) -> float:
    """The textbook form 2 gm1 gm3/(gds5 (gds1 + gds3)) with x's side (M2, M4) and the cascoded tail."""
    g = {k[3:]: abs(v) for k, v in op.items() if k.startswith("op_")}
    return float(DER.cmrr1.subs({d.gm1: g["m1_gm"], d.gm3: g["m3_gm"], d.gds1: g["m2_gds"], d.gds3: g["m4_gds"],
                                 d.gds5: tail_conductance(op)}))


def test_the_cells_first_stage_cmrr_holds_against_lab1s_hand_op(tmp_path):
    """The cmrr bench's cmrr1_db (A1/Acm1 at x) against lab 1's hand_op CMRR1 of the cell
    (cmrr_op's own gm, gds, gmb, the cascoded tail), within the spec's dB bound at each point;
    the symmetric textbook form misses past it somewhere, which is why hand_op is the own form."""
    from udamp import sim
    points = [sim.Point(b, c, t) for c, t in CMRR1_POINTS for b in ("cmrr_op", "cmrr")]
    res = sim.run_points(SPEC, points, tmp_path, 2)
    assert not any(r.error for r in res), [r.error for r in res]
    tol = SPEC.hand_op_db["cmrr1"]
    misses = []
    for (c, t), op, bench in zip(CMRR1_POINTS, res[0::2], res[1::2]):
        simulated = bench.figures["cmrr1_db"]
        hand_op = cmrr1_hand_op(op.figures)
        assert lab1.hand_op_agrees(SPEC, "cmrr1", hand_op, 10 ** (simulated / 20)), (c, t, simulated, hand_op)
        misses.append(abs(20 * math.log10(_symmetric_cmrr1(op.figures)) - simulated))
    assert max(misses) > tol, misses


def test_a_dut_without_node_x_gives_no_cmrr1_and_the_same_cmrr(tmp_path):
    """cmrr on the cell with x renamed: no cmrr1_db (never an earlier value), cmrr_db unchanged."""
    from udamp import sim
    lines = (REPO / "cells" / "udamp_ota.spice").read_text().splitlines()
    renamed = [l if l.lstrip().startswith("*") else " ".join("x_own" if w == "x" else w for w in l.split())
               for l in lines]
    assert renamed != lines
    dut = tmp_path / "no_x.spice"
    dut.write_text("\n".join(renamed) + "\n")
    # one run root each: the two points share a bench, corner and temperature, so a folder name
    res = [sim.run_points(SPEC, [sim.Point("cmrr", "typ", 27.0, net)], tmp_path / name, 1)[0]
           for name, net in (("cell", sim.CELL_NETLIST), ("no_x", dut))]
    assert not any(r.error for r in res), [r.error for r in res]
    cell, no_x = (r.figures for r in res)
    assert "cmrr1_db" in cell and "cmrr1_db" not in no_x, no_x
    assert no_x["cmrr_db"] == cell["cmrr_db"]
