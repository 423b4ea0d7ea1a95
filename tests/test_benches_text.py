"""The spec-row and information benches as text (no ngspice run): each includes the per-run
setup.spice, runs ngspice on one thread, and prints a FIGURE line for every figure it owns and its
cross-check."""
import re
from pathlib import Path

import pytest

from udamp import spec as specmod, validity

SPEC = specmod.load()
BENCH_DIR = Path(__file__).resolve().parents[1] / "benches"
# bench -> figures it prints; each also prints <figure>_xchk, a second, independent estimate
FIGURES = {
    "enable": ["enable_time_s"],
    "offset_mc": ["offset_sigma_v", "offset_mean_v"],
    "pd": ["pd_current_a"],
    "slew": ["slew_v_per_s", "slew_rise_v_per_s", "slew_fall_v_per_s"],
    "thd": ["thd_pct"],
    "cmrr": ["cmrr_db"],
    "noise": ["noise_lo_v_per_rthz", "noise_rms_v", "flicker_corner_hz"],
    "psrr": ["psrr_vdd_db", "psrr_vss_db"],
    "range": ["icmr_follow_lo_v", "icmr_follow_hi_v", "icmr_gain_lo_v", "icmr_gain_hi_v",
              "out_swing_lo_v", "out_swing_hi_v"],
    "rout": ["rout_ol_ohm", "rout_cl_ohm"],
    "bw": ["bw_ol_hz", "bw_cl1_hz", "bw_cl10_hz"],
}
# bench -> figures it prints without an _xchk: their second method is held outside the bench
# (noise_hi against udamp's hand thermal estimate, cmrr1 against lab 1's hand_op)
ALONE = {"noise": ["noise_hi_v_per_rthz"], "cmrr": ["cmrr1_db"]}
# range's edge loop prints each stepped edge from its one vector e, under `if code eq` 10 job + side
# (its header: job 0 icmr_gain by AC, 1 icmr_gain by DC, 2 icmr_follow's second method, 3
# out_swing's; side -1 lo, 1 hi)
RANGE_EDGE_CODES = {"icmr_gain_lo_v": -1, "icmr_gain_hi_v": 1, "icmr_gain_lo_v_xchk": 9,
                    "icmr_gain_hi_v_xchk": 11, "icmr_follow_lo_v_xchk": 19, "icmr_follow_hi_v_xchk": 21,
                    "out_swing_lo_v_xchk": 29, "out_swing_hi_v_xchk": 31}


def _text(bench: str) -> str:
    return (BENCH_DIR / f"{bench}.cir").read_text()


def _lines(text: str) -> list[str]:
    """Non-comment lines, stripped (a SPICE comment line starts with '*')."""
    return [s.strip() for s in text.splitlines() if s.strip() and not s.lstrip().startswith("*")]


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_includes_setup_first(bench):
    assert _lines(_text(bench))[0] == ".include setup.spice"


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_runs_one_thread(bench):
    assert "set num_threads=1" in _lines(_text(bench))


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_prints_each_figure_and_its_cross_check(bench):
    lines = _lines(_text(bench))
    for fig in FIGURES[bench]:
        for name in (fig, f"{fig}_xchk"):
            vector = "e" if bench == "range" and name in RANGE_EDGE_CODES else name
            assert f"echo FIGURE {name} $&{vector}" in lines, name
    for name in ALONE.get(bench, []):
        assert f"echo FIGURE {name} $&{name}" in lines, name


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_prints_only_its_own_figures(bench):
    """A stray FIGURE name would reach the report as an unknown row."""
    printed = set(re.findall(r"^\s*echo FIGURE (\w+) ", _text(bench), re.M))
    assert printed == {n for f in FIGURES[bench] for n in (f, f"{f}_xchk")} | set(ALONE.get(bench, []))


def test_each_information_figure_is_printed_by_its_bench():
    for name, info in SPEC.lab3.information.items():
        assert name in FIGURES.get(info.bench, []) + ALONE.get(info.bench, []), (name, info.bench)


def test_range_prints_each_stepped_edge_under_its_job_and_side():
    """A wrong code would print one edge's value as another's (lo as hi, or one method's as the
    other's), which a pair that happens to agree would not show."""
    lines = _lines(_text("range"))
    assert "let code = 10*$job + $d" in lines
    for name, code in RANGE_EDGE_CODES.items():
        at = lines.index(f"echo FIGURE {name} $&e")
        assert lines[at - 1] == f"if code eq {code}", (name, lines[at - 1])


def test_offset_mc_draws_from_the_fixed_seed_and_reparses_per_sample():
    lines = _lines(_text("offset_mc"))
    assert "setseed $&mc_seed" in lines
    assert lines.index("setseed $&mc_seed") < lines.index("reset") < lines.index("op")


def test_control_lines_use_gt_lt_not_redirection():
    """In ngspice's control language `let a = b > c` writes b to a file named c (found the hard
    way in enable.cir): comparisons must be written gt, lt, ge, le."""
    for deck in sorted(BENCH_DIR.glob("*.cir")):
        text = deck.read_text()
        control = text[text.index(".control"):text.index(".endc")]
        bad = [l for l in control.splitlines() if not l.lstrip().startswith("*") and re.search(r"[<>]", l)]
        assert not bad, (deck.name, bad)


# The benches that feed the udamp_ota ibias pin, and the bias lines each of them holds verbatim:
# a source with a real one's compliance (its current falls to zero with its headroom, so a cell
# that opens its bias path draws nothing from it) and the pin's ammeter Vib.
BIASED = sorted(p.stem for p in BENCH_DIR.glob("*.cir") if "{ibias}" in p.read_text())
BIAS_LINES = [
    "Vref vref 0 {vdd}",
    "Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)",
    "Vib ibias_src ibias 0",
]


@pytest.mark.parametrize("bench", BIASED)
def test_bias_comes_from_the_same_compliant_source_in_every_bench(bench):
    lines = _lines(_text(bench))
    start = lines.index(BIAS_LINES[0])
    assert lines[start:start + len(BIAS_LINES)] == BIAS_LINES
    ideal = [l for l in lines if re.match(r"I\w*\s", l, re.I) and "ibias" in l.lower()]
    assert not ideal, ideal


@pytest.mark.parametrize("bench, figure", [("ol", "supply_current_a"), ("pd", "pd_current_a")])
def test_current_figures_count_the_ibias_pin(bench, figure):
    """Supply and power-down currents count vdd and the current into the ibias pin, the latter by
    the pin's own ammeter, so the count does not depend on where the bias source draws from."""
    assert f"let {figure} = -i(vdd) + i(vib)" in _lines(_text(bench))


def test_tian_checks_the_supply_current_on_the_rails_not_the_pin_ammeter():
    assert "let supply_current_a = -i(vdd) - i(vref)" in _lines(_text("tian"))


def test_every_bench_that_reports_its_follower_has_a_validity_rule():
    """A bench that prints where its follower sat (STATE follow_out_v) has a rule that takes no
    figure from a follower that does not follow: a latched cell's noise, ranges or bandwidths are
    not the amplifier's."""
    reporting = {p.stem for p in BENCH_DIR.glob("*.cir") if "echo STATE follow_out_v" in p.read_text()}
    assert {"noise", "psrr", "range", "rout", "bw"} <= reporting
    assert reporting <= set(validity.RULES), sorted(reporting - set(validity.RULES))
