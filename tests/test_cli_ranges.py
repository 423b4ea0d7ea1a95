"""The command line as a careless user meets it: numbers read as values (negative ones and SPICE
suffixes too), temperatures, supplies and counts checked against the spec before anything runs,
every refusal naming the option, the value as typed and what is accepted (exit 2), and one verdict
line at the end of a run."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from udamp import cli, spec as specmod, typed
from udamp.spec import SpecError

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()


def udamp(*argv: str, cwd: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "udamp.cli", *argv], capture_output=True, text=True, cwd=cwd,
                          stdin=subprocess.DEVNULL)


def refused(proc: subprocess.CompletedProcess, *words: str) -> None:
    """Exit 2, no run folder made, every word in the message."""
    assert proc.returncode == 2, (proc.returncode, proc.stdout[-400:], proc.stderr[-400:])
    assert "run folder:" not in proc.stderr, proc.stderr
    for w in words:
        assert w in proc.stderr, (w, proc.stderr)


# --- temperatures: the kit models' range ---------------------------------------------------------

def test_the_spec_names_the_kit_models_temperature_range_and_runs_inside_it():
    """SG13G2 Process Specification Rev. 1.2, 1.2 Process Control: -40 C < T < 125 C."""
    assert SPEC.model_temps == (-40.0, 125.0)
    runs_at = specmod.spec_temps(SPEC)
    assert set(SPEC.temps) | {SPEC.faults.temp, SPEC.lab3.rz_temp} <= set(runs_at)
    assert all(-40 <= t <= 125 for t in runs_at), runs_at


@pytest.mark.parametrize("typed_text", ["1000", "-300", "-40.01", "125.01", "1k"])
def test_a_temperature_past_the_models_range_is_refused_before_anything_runs(tmp_path, typed_text):
    proc = udamp("sim", "ol", "--temp", typed_text, "--runs", str(tmp_path))
    refused(proc, f"--temp {typed_text}:", "outside the kit models' temperature range", "give -40 to 125 degC",
            "SG13G2 Process Specification")
    assert not any(tmp_path.iterdir())


def test_one_bad_temperature_among_good_ones_is_refused(tmp_path):
    refused(udamp("sim", "ol", "--temp", "-40,27,126", "--runs", str(tmp_path)), "--temp 126:")
    refused(udamp("sim", "ol", "--temp", "-41,27,125", "--runs", str(tmp_path)), "--temp -41:")


def test_grade_refuses_a_temperature_past_the_models_range(tmp_path):
    proc = udamp("grade", "lab2", "--temp", "130", "--runs", str(tmp_path), "--", "tests/cases/s01.spice")
    refused(proc, "--temp 130:", "give -40 to 125 degC")
    refused(udamp("grade", "lab2", "--temp", "27,0.13k", "--runs", str(tmp_path), "--", "tests/cases/s01.spice"),
            "--temp 0.13k: 130 degC")


def test_grade_takes_a_point_asked_for_twice_once():
    from udamp.grade import lab2
    rubric = SPEC.grading.labs["lab2"]
    assert lab2.grid(rubric, ["typ", "slow", "typ"], [27.0, 27.0]) == [("typ", 27.0), ("slow", 27.0)]
    assert lab2.grid(rubric, None, None) == [(rubric.corner, rubric.temp)]


@pytest.mark.parametrize("temp", [-40.0, 125.0, 27.0])
def test_the_models_range_holds_its_ends(temp):
    assert SPEC.in_model_temps(temp)
    SPEC.check_temp(temp)


@pytest.mark.parametrize("temp", [-40.001, 125.001])
def test_just_past_each_end_is_refused_by_the_check(temp):
    with pytest.raises(SpecError, match="outside the kit models' temperature range"):
        SPEC.check_temp(temp)


def _spec_with(tmp_path: Path, **changes) -> Path:
    d = yaml.safe_load(specmod.SPEC_PATH.read_text())
    d.update(changes)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(d))
    return path


def test_a_spec_that_runs_outside_the_models_range_does_not_load(tmp_path):
    with pytest.raises(SpecError, match="temperature 150 degC is outside model_temps"):
        specmod.load(_spec_with(tmp_path, temps=[-40, 27, 150]))
    faults = {**yaml.safe_load(specmod.SPEC_PATH.read_text())["faults"], "temp": -41}
    with pytest.raises(SpecError, match="temperature -41 degC is outside model_temps"):
        specmod.load(_spec_with(tmp_path, faults=faults))
    with pytest.raises(SpecError, match="lowest temperature, then the highest"):
        specmod.load(_spec_with(tmp_path, model_temps=[125, -40]))
    with pytest.raises(SpecError, match="model_temps"):
        d = yaml.safe_load(specmod.SPEC_PATH.read_text())
        del d["model_temps"]
        (tmp_path / "bare.yaml").write_text(yaml.safe_dump(d))
        specmod.load(tmp_path / "bare.yaml")


# --- supplies -----------------------------------------------------------------------------------

@pytest.mark.parametrize("typed_text", ["5", "1.0799", "1.3201", "0", "-1.2", "1200m0"])
def test_a_supply_past_what_the_lv_devices_take_is_refused(tmp_path, typed_text):
    proc = udamp("sim", "ol", "--vdd", typed_text, "--runs", str(tmp_path))
    if typed_text == "1200m0":   # garbled: no number at all
        refused(proc, "argument --vdd", "'1200m0'")
    else:
        refused(proc, f"--vdd {typed_text}:", "outside what the kit's lv devices take", "give 1.08 V to 1.32 V")


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_the_supply_range_holds_its_ends(vdd):
    SPEC.check_supply(vdd)


def test_a_supply_with_a_suffix_is_read_as_its_value():
    args = cli._parser().parse_args(["sim", "ol", "--vdd", "1200m,1.32"])
    assert [round(v, 12) for v in args.vdd] == [1.2, 1.32] and args.vdd[0].text == "1200m"


# --- counts and seeds ---------------------------------------------------------------------------

@pytest.mark.parametrize("argv, words", [
    (["sim", "ol", "--workers", "0"], ["argument --workers: '0'", "1 or more"]),
    (["sim", "ol", "--workers", "-2"], ["argument --workers: '-2'", "1 or more"]),
    (["sim", "offset_mc", "--mc", "1"], ["argument --mc: '1'", "2 or more"]),
    (["sim", "offset_mc", "--seed", "-1"], ["argument --seed: '-1'", "0 or more"]),
    (["sim", "ol", "--workers", "2.5"], ["argument --workers: '2.5' is not a whole number"]),
    (["hand", "lab1", "--workers", "0"], ["argument --workers: '0'"]),
    (["grade", "lab2", "x.spice", "--workers", "0"], ["argument --workers: '0'"]),
    (["signoff", "--workers", "0"], ["argument --workers: '0'"]),
    (["model", "--workers", "0"], ["argument --workers: '0'"]),
    (["sheet", "--workers", "0"], ["argument --workers: '0'"]),
    (["faults", "--workers", "0"], ["argument --workers: '0'"]),
    (["tile", "pair", "--fingers", "x"], ["argument --fingers: 'x' is not a whole number"]),
])
def test_counts_and_seeds_below_their_least_are_refused(argv, words):
    refused(udamp(*argv), *words)


@pytest.mark.parametrize("argv, option, value", [
    (["sim", "ol", "--workers", "1"], "workers", 1),
    (["sim", "offset_mc", "--mc", "2"], "mc", 2),
    (["sim", "offset_mc", "--seed", "0"], "seed", 0),
])
def test_counts_and_seeds_at_their_least_are_taken(argv, option, value):
    assert getattr(cli._parser().parse_args(argv), option) == value


# --- negative and SI-suffixed numbers are values ------------------------------------------------

def test_every_option_that_takes_a_number_is_known_to_the_gluing():
    assert cli.number_options(cli._parser()) == {"--temp", "--vdd", "--mc", "--seed", "--workers", "--ibias",
                                                 "--L", "--cc", "--rz", "--w", "--l", "--unit", "--fingers",
                                                 "--count", "--ratio"}


@pytest.mark.parametrize("argv, option, text, value", [
    (["hand", "lab1", "--ibias", "-5u"], "ibias", "-5u", -5e-6),
    (["hand", "lab1", "--L", "-.5u"], "l", "-.5u", -0.5e-6),
    (["hand", "lab1", "--cc", "2pF"], "cc", "2pF", 2e-12),
    (["tile", "pair", "--l", "-1u"], "l", "-1u", -1e-6),
    (["tile", "pair", "--w", "2um"], "w", "2um", 2e-6),
    (["tile", "cap", "--unit", "-20f"], "unit", "-20f", -20e-15),
    (["tile", "cap", "--count", "-3"], "count", "-3", -3),
])
def test_negative_and_suffixed_numbers_are_read_as_values(argv, option, text, value):
    parser = cli._parser()
    got = getattr(parser.parse_args(cli._glue_negative_numbers(argv, cli.number_options(parser))), option)
    assert got == pytest.approx(value) and got.text == text


def test_a_negative_ratio_reaches_the_tile_check(tmp_path):
    refused(udamp("tile", "cap", "--ratio", "-1:2", "--out", str(tmp_path)), "--ratio '-1:2'", "negative")


def test_a_negative_temperature_list_is_read_as_values():
    parser = cli._parser()
    args = parser.parse_args(cli._glue_negative_numbers(["sim", "ol", "--temp", "-40,27"],
                                                        cli.number_options(parser)))
    assert args.temp == [-40.0, 27.0] and [t.text for t in args.temp] == ["-40", "27"]


def test_a_word_after_a_number_option_is_not_glued():
    """Only a negative number is glued: an option after --temp stays an option."""
    options = cli.number_options(cli._parser())
    assert cli._glue_negative_numbers(["sim", "ol", "--temp", "--corners", "typ"], options) == \
        ["sim", "ol", "--temp", "--corners", "typ"]
    assert cli._glue_negative_numbers(["grade", "lab2", "--csv", "-5.csv"], options) == \
        ["grade", "lab2", "--csv", "-5.csv"]


@pytest.mark.parametrize("argv, words", [
    (["sim", "ol", "--temp", "27,x"], ["argument --temp: '27,x' is not a comma list of numbers"]),
    (["sim", "ol", "--temp", ","], ["argument --temp: ',' holds no number"]),
    (["hand", "lab1", "--ibias", "5x"], ["argument --ibias: '5x' is not a number"]),
    (["tile", "pair", "--l", "1:0"], ["argument --l: '1:0' is not a number"]),
])
def test_garbled_numbers_are_refused_with_the_text_as_typed(argv, words):
    refused(udamp(*argv), *words)


def test_the_typed_text_is_kept_and_shown():
    assert typed.shown(typed.si("1m")) == "1m" and typed.shown(2.5) == "2.5" and typed.shown(3) == "3"
    assert typed.si("1meg") == pytest.approx(1e6) and typed.si("3.3k") == pytest.approx(3300)


# --- one verdict line at the end ----------------------------------------------------------------

def test_sim_ends_with_its_verdict_line(tmp_path):
    proc = udamp("sim", "ol", "--runs", str(tmp_path))
    assert proc.returncode == 0, proc.stderr[-500:]
    assert proc.stdout.rstrip().splitlines()[-1] == "sim: ol, 1 ngspice run: every binding row passes"


def test_sim_of_a_failing_netlist_ends_with_fail(tmp_path):
    """s09 (Rz = 0): PM below its limit at typ 27 C."""
    proc = udamp("sim", "ol", "--dut", "tests/cases/s09.spice", "--runs", str(tmp_path))
    assert proc.returncode == 1, proc.stderr[-500:]
    last = proc.stdout.rstrip().splitlines()[-1]
    assert last == "sim: ol, 1 ngspice run: FAIL: 1 listed above (a binding figure missed or a run failed)", last
    assert "FAIL pm_deg at typ 27 C" in proc.stderr


def test_unmet_ends_with_its_verdict_line(tmp_path):
    proc = udamp("unmet", "--run", str(tmp_path))
    assert proc.stdout.rstrip().splitlines()[-1].startswith("unmet: "), proc.stdout[-300:]


def test_release_refused_says_so_on_its_last_line(tmp_path):
    proc = udamp("release", "9.9", "--run", str(tmp_path))
    assert proc.returncode == 1
    assert proc.stdout.rstrip().splitlines()[-1].startswith("release: 9.9 refused: the unmet list holds")


def _make_main(tmp_path: Path, steps: str) -> subprocess.CompletedProcess:
    """make main with stand-in steps (MAKEFILES: read by main and by each step's make) and setup
    taken as done."""
    extra = tmp_path / "steps.mk"
    extra.write_text("main-ok:\n\ttrue\nmain-bad:\n\tfalse\nmain-also-ok:\n\ttrue\n")
    return subprocess.run(["make", "--no-print-directory", "-o", "setup", "main", f"MAIN_STEPS={steps}"], cwd=REPO,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, "MAKEFILES": str(extra)})


def test_make_main_ends_with_every_step_passed(tmp_path):
    proc = _make_main(tmp_path, "ok also-ok")
    assert proc.returncode == 0 and proc.stdout.rstrip().splitlines()[-1] == \
        "main: every step passed (ok also-ok)", proc.stdout


def test_make_main_names_the_step_that_failed_and_runs_the_rest(tmp_path):
    proc = _make_main(tmp_path, "ok bad also-ok")
    assert proc.returncode != 0 and proc.stdout.rstrip().splitlines()[-1] == "main: FAIL: bad", proc.stdout
    assert proc.stdout.count("true") == 2   # the step after the failed one ran



# --- names and folders quoted as typed ------------------------------------------------------------

def test_an_unknown_corner_names_its_option_and_the_corners_there_are(tmp_path):
    refused(udamp("sim", "ol", "--corners", "typ,warm", "--runs", str(tmp_path)), "--corners warm: unknown corner "
            "'warm'; the spec has typ, slow, fast, sf, fs")


@pytest.mark.parametrize("command", [["unmet"], ["release", "9.9"]])
def test_a_run_folder_that_is_not_there_is_refused_not_read_as_empty(tmp_path, command):
    refused(udamp(*command, "--run", str(tmp_path / "typo")), f"--run {tmp_path / 'typo'}: no such folder")
    (tmp_path / "file").write_text("")
    refused(udamp(*command, "--run", str(tmp_path / "file")), "not a folder")


@pytest.mark.parametrize("option", ["--json", "--netlist", "--plot"])
def test_hand_refuses_an_output_that_is_a_folder_before_it_runs(tmp_path, option):
    refused(udamp("hand", "lab1", option, str(tmp_path), "--runs", str(tmp_path / "runs")),
            f"{option} {tmp_path} is a folder; give a file")
    assert not (tmp_path / "runs").exists()
