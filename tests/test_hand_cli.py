"""udamp hand lab1 as a careless user meets it: a value typed on the command line is refused as
typed ("--L 0 (command line)"), one from the design file by its file, line and text, and --rz 0 runs
the design without a resistor; an L past the long-channel table's span is refused for L (exit 2)
before anything is simulated, a density past the table's for the density; a bias current not
positive or outside the spec's range is refused with the range; A1 and A2 print with the sign eq. 6
and eq. 13 give them and |A| in dB; matplotlib writes nothing into a read-only HOME; the last line
is the command's verdict. One full run, with a read-only empty HOME, serves every test of the
printed table, HOME and the verdict."""
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import pytest

import conftest
from conftest import read_only_home
from udamp import char, cli, design, spec as specmod
from udamp.design import DesignError
from udamp.hand import lab1, measured, report
from udamp.hand.evaluate import SmallSignal, evaluate
from udamp.spec import REPO
from udamp.typed import si

LAB1 = design.LAB1_START
TABLE = char.load()
MPL_WARNING = "Matplotlib created a temporary cache directory"


def refused(capsys, *argv: str) -> str:
    """udamp hand lab1 argv in this process, refused with exit 2: its stderr."""
    code = cli.main(["hand", "lab1", *argv])
    err = capsys.readouterr().err
    assert code == 2, err
    assert "Traceback" not in err and "internal error" not in err, err
    return err


def lab1_file(tmp_path, **values: str):
    """lab1_start.yaml with some values rewritten as given, on their own lines."""
    text = LAB1.read_text()
    for key, value in values.items():
        text, n = re.subn(rf"^{key}:.*$", f"{key}: {value}", text, flags=re.M)
        assert n == 1, key
    path = tmp_path / "lab1_edit.yaml"
    path.write_text(text)
    return path


def line_of(path, key: str) -> int:
    return next(n for n, l in enumerate(path.read_text().splitlines(), 1) if l.startswith(f"{key}:"))


# ---------------------------------------------------------------- case 1: whose value is refused

@pytest.mark.parametrize("argv, words", [
    (["--L", "0"], ["--L 0 (command line) is not positive", "at least the kit's minimum", "0.13 um"]),
    (["--cc", "0"], ["--cc 0 (command line) is not positive", "at least the smallest cap_cmim"]),
    (["--rz", "-1k"], ["--rz -1k (command line) is negative", "0 means no resistor", "the shortest rppd"]),
    (["--ibias", "0"], ["--ibias 0 (command line): a bias current is positive", "give 100 nA to 150 uA"]),
])
def test_a_value_typed_on_the_command_line_is_refused_as_typed_not_as_the_files(capsys, tmp_path, argv, words):
    err = refused(capsys, *argv, "--runs", str(tmp_path / "runs"))
    for w in words:
        assert w in err, (w, err)
    assert str(LAB1) not in err and "lab1_start.yaml" not in err, err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("key, value, words", [
    ("L", "0", ["L: 0 is not positive"]), ("Cc", "0", ["Cc: 0 is not positive"]),
    ("Rz", "-1k", ["Rz: -1k is negative"]), ("Ibias", "-5u", ["Ibias: -5u: a bias current is positive"]),
])
def test_a_value_from_the_design_file_is_refused_by_its_file_and_line(capsys, tmp_path, key, value, words):
    path = lab1_file(tmp_path, **{key: value})
    err = refused(capsys, "--design", str(path), "--runs", str(tmp_path / "runs"))
    assert f"udamp: error: {path}: line {line_of(path, key)}: " in err, err
    for w in words:
        assert w in err, (w, err)
    assert "command line" not in err, err


def test_rz_0_from_the_command_line_is_no_resistor_and_reaches_the_run(capsys, tmp_path, monkeypatch):
    """--rz 0 and every other option typed reach the analysis (0 is a value, not 'not given'); the
    run is stopped at its first step, nothing simulated."""
    seen = []

    def stop(spec, d, runs, workers):
        seen.append(d)
        raise measured.MeasureError("stopped here by the test")

    monkeypatch.setattr(lab1, "run", stop)
    code = cli.main(["hand", "lab1", "--rz", "0", "--L", "0.6u", "--cc", "2p", "--ibias", "15u",
                     "--runs", str(tmp_path / "runs")])
    assert code == 1 and "stopped here by the test" in capsys.readouterr().err
    (d,) = seen
    assert (d.rz, d.l, d.cc, d.ibias) == pytest.approx((0.0, 0.6e-6, 2e-12, 15e-6))


def test_rz_0_runs_the_design_without_a_resistor(tmp_path):
    """--rz 0 end to end: the netlist simulated holds no XRz, the run reads its devices all the
    same, the zero lies in the right half plane (eq. 18 warns) and the command exits 0."""
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "hand", "lab1", "--rz", "0", "--runs",
                           str(tmp_path / "runs"), "--json", str(tmp_path / "rz0.json"), "--workers", "2"],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=1200)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    netlist = (tmp_path / "runs" / "udamp_ota_lab1.spice").read_text()
    assert "XCc" in netlist and not re.search(r"^XRz\b", netlist, re.M | re.I)
    assert "Rz = 0: no resistor, Cc straight from x to out" in proc.stdout
    assert "WARNING: Rz = 0 ohm is below 1/gm9" in proc.stdout
    data = json.loads((tmp_path / "rz0.json").read_text())
    assert data["design"]["Rz"] == 0 and data["quantities"]["wz"]["sim"] > 0
    assert proc.stdout.rstrip().splitlines()[-1].startswith("hand: lab1 lab1_start analysed at Ibias 20 uA")


# ---------------------------------------------------------------- case 2: L past the table

def test_an_l_past_the_table_is_refused_for_l_before_anything_is_simulated(capsys, tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("simulated")

    monkeypatch.setattr(lab1, "simulate", no_run)
    monkeypatch.setattr(lab1.sim, "run_points", no_run)
    out = tmp_path / "out"
    err = refused(capsys, "--L", "1m", "--runs", str(tmp_path / "runs"), "--json", str(out / "j.json"),
                  "--netlist", str(out / "n.spice"), "--plot", str(out / "b.png"))
    assert ("--L 1m (command line) is outside the long-channel table's L range 0.13 um .. 8 um "
            "(char/sg13_lv_mos.csv)") in err, err
    assert "density" not in err and "wider" not in err, err
    assert not (tmp_path / "runs").exists() and not out.exists()


def test_the_check_takes_the_tables_ends_and_refuses_just_past_each():
    """The check itself (the kit's minimum L is the table's shortest, so below it the design's own
    check refuses first): a design of each L, unchecked, named by its file."""
    d = design.load(LAB1)
    lo, hi = TABLE.l_span()
    assert (lo, hi) == pytest.approx((0.13e-6, 8e-6))
    for l in (lo, hi):
        lab1.check_length(replace(d, l=l, names={}), TABLE)
    for l, shown in ((lo * (1 - 1e-6), "0.1299999"), (hi * (1 + 1e-6), "8.000008")):
        with pytest.raises(char.CharError, match=rf"^{re.escape(str(LAB1))}: L: {shown} um is outside the long-channel "
                                                 r"table's L range 0.13 um .. 8 um \(char/sg13_lv_mos.csv\)$"):
            lab1.check_length(replace(d, l=l, names={}), TABLE)


def test_just_past_the_table_from_the_command_line_is_named_as_typed():
    d = design.load(LAB1)
    long = d.replace({"l": "--L 8.0001u"}, l=si("8.0001u"))
    with pytest.raises(char.CharError, match=r"^--L 8.0001u \(command line\) is outside the long-channel table's "
                                             r"L range 0.13 um .. 8 um"):
        lab1.check_length(long, TABLE)
    lab1.check_length(d.replace({"l": "--L 8u"}, l=si("8u")), TABLE)
    lab1.check_length(d.replace({"l": "--L 0.13u"}, l=si("0.13u")), TABLE)
    with pytest.raises(DesignError, match=r"^--L 0.1299u \(command line\) is below the kit's minimum "
                                          r"sg13_lv_nmos length 0.13 um"):
        d.replace({"l": "--L 0.1299u"}, l=si("0.1299u"))


@pytest.mark.parametrize("change, words", [
    # M3 at L 8 um carries more per square than the pmos rows reach
    ({"l": 8e-6}, ["M3 (pmos", "above the long-channel table's", "a wider Wmirror or a smaller Ibias"]),
    # M1 at 100 nA carries less than the lowest row
    ({"ibias": 100e-9}, ["M1 (nmos", "below the long-channel table's", "a narrower Win or a larger Ibias"]),
])
def test_a_density_past_the_table_is_refused_for_the_density_with_the_way_back(change, words):
    with pytest.raises(char.CharError) as e:
        lab1.devices(design.load(LAB1).replace(**change), TABLE)
    for w in words:
        assert w in str(e.value), (w, str(e.value))
    assert "L range" not in str(e.value)


# ---------------------------------------------------------------- case 3: negative and zero

@pytest.mark.parametrize("argv", [["--ibias", "-5u"], ["--ibias=-5u"]])
def test_a_negative_bias_current_is_refused_with_the_range(capsys, tmp_path, argv):
    err = refused(capsys, *argv, "--runs", str(tmp_path / "runs"))
    assert ("udamp: error: --ibias -5u (command line): a bias current is positive (a current sunk into the "
            "ibias pin); give 100 nA to 150 uA (the spec's grading ibias_range_a)") in err, err


@pytest.mark.parametrize("text, accepted", [
    ("100n", True), ("150u", True), ("99.9n", False), ("150.1u", False), ("-5u", False), ("0", False)])
def test_ibias_at_the_ends_of_the_range_is_taken_and_just_past_each_refused(text, accepted):
    d = design.load(LAB1)
    if accepted:
        assert d.replace({"ibias": f"--ibias {text}"}, ibias=si(text)).ibias == pytest.approx(si(text))
    else:
        with pytest.raises(DesignError, match=rf"^--ibias {re.escape(text)} \(command line\): .*give 100 nA to "
                                              "150 uA"):
            d.replace({"ibias": f"--ibias {text}"}, ibias=si(text))


# ---------------------------------------------------------------- one run: cases 4, 5, 6

@pytest.fixture(scope="module")
def lab1_run(tmp_path_factory):
    """udamp hand lab1 with a read-only, empty HOME and no MPLCONFIGDIR of the caller's."""
    parent = tmp_path_factory.mktemp("hand_cli")
    env = {k: v for k, v in os.environ.items() if k not in ("MPLCONFIGDIR", "XDG_CACHE_HOME", "XDG_CONFIG_HOME")}
    with read_only_home(parent) as home:
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", "hand", "lab1", "--runs", str(parent / "runs"),
                               "--json", str(parent / "lab1.json"), "--workers", "2"],
                              cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              env={**env, "HOME": str(home)}, timeout=1200)
        entries = conftest.home_entries(home)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    return SimpleNamespace(proc=proc, data=json.loads((parent / "lab1.json").read_text()), home=entries,
                           runs=parent / "runs")


GAIN_CELL = r"(-?[\d.]+) \(([-\d.]+) dB\)"


def _gain_row(text: str, name: str) -> list[tuple[float, float]]:
    """The (value, dB) of hand and hand_op and the sim's |value|, dB in a gain's table row."""
    (row,) = [l for l in text.splitlines() if l.startswith(f"{name} ")]
    m = re.match(rf"{name}\s+V/V\s+{GAIN_CELL}\s+{GAIN_CELL}\s+\|([\d.]+)\| \(([-\d.]+) dB\)", row)
    assert m, row
    v = [float(x) for x in m.groups()]
    return [(v[0], v[1]), (v[2], v[3]), (v[4], v[5])]


@pytest.mark.parametrize("name, eq", [("a1", "eq. 6"), ("a2", "eq. 13")])
def test_a1_and_a2_print_negative_as_derived_with_their_db(lab1_run, name, eq):
    text, q = lab1_run.proc.stdout, lab1_run.data["quantities"][name]
    cells = _gain_row(text, name)
    for (value, db), key in zip(cells, ("hand", "hand_op", "sim")):
        assert db == pytest.approx(20 * math.log10(abs(q[key])), abs=0.051), (key, db, q)
    assert cells[0][0] == pytest.approx(q["hand"], rel=1e-3) and cells[1][0] == pytest.approx(q["hand_op"], rel=1e-3)
    assert q["hand"] < 0 and q["hand_op"] < 0 and q["sim"] > 0, q   # the bench measures |A|
    (line,) = [l for l in text.splitlines() if l.strip().startswith(eq) and f"{name.upper()} " in l
               and "V/V" in l]
    assert f"= {q['hand']:.4g} V/V ({20 * math.log10(-q['hand']):.1f} dB)" in line, line
    assert name in lab1_run.data["sim_magnitudes"] and "a1, a2 < 0" in lab1_run.data["signs"]


def test_a0_is_positive_and_the_ratios_compare_magnitudes(lab1_run):
    text, q = lab1_run.proc.stdout, lab1_run.data["quantities"]
    assert q["a0"]["hand"] > 0 and q["a0"]["hand_op"] > 0
    for name in ("a1", "a2"):
        (row,) = [l for l in text.splitlines() if l.startswith(f"{name} ")]
        ratios = row.split()[-3:-1]
        assert float(ratios[0]) == pytest.approx(abs(q[name]["hand"]) / q[name]["sim"], abs=6e-4), row
        assert float(ratios[1]) == pytest.approx(abs(q[name]["hand_op"]) / q[name]["sim"], abs=6e-4), row
        assert row.endswith("agrees"), row


def test_like_with_like_takes_the_magnitude_of_a_measured_gain_and_keeps_a_zeros_sign():
    spec = specmod.load()
    assert lab1.hand_op_agrees(spec, "a1", lab1.like_sim("a1", -17.5), 17.3)
    assert not lab1.hand_op_agrees(spec, "a1", lab1.like_sim("a1", -35.0), 17.3)   # a factor of 2 still fails
    assert not lab1.hand_op_agrees(spec, "wz", lab1.like_sim("wz", -1.6e8), 1.6e8)  # the other half plane


def test_the_derivation_gives_each_stage_inverting_and_the_whole_non_inverting():
    q = evaluate(SmallSignal(347.6e-6, 17.08e-6, 203.6e-6, 2.752e-6, 21e-6, 638.8e-6, 24.41e-6, 654.7e-6, 7.945e-6,
                             104.4e-15, 3.018e-12, 3e-12, 3.6e3))
    assert q["a1"] < 0 and q["a2"] < 0 and q["a0"] > 0
    assert q["a1"] * q["a2"] == pytest.approx(q["a0"], rel=1e-9)


def test_a_run_writes_nothing_into_a_read_only_home(lab1_run):
    assert lab1_run.home == []
    assert MPL_WARNING not in lab1_run.proc.stderr, lab1_run.proc.stderr
    assert list(lab1_run.runs.glob("*/.matplotlib")), "matplotlib's cache is in the run folder"


def test_the_home_check_sees_matplotlib_left_to_its_default(tmp_path):
    """The same HOME and environment without udamp's MPLCONFIGDIR: matplotlib warns and writes
    elsewhere, so the checks above would see a run that left it to its default."""
    env = {k: v for k, v in os.environ.items() if k not in ("MPLCONFIGDIR", "XDG_CACHE_HOME", "XDG_CONFIG_HOME")}
    with read_only_home(tmp_path) as home:
        proc = subprocess.run([sys.executable, "-c", "import matplotlib.pyplot"], capture_output=True, text=True,
                              env={**env, "HOME": str(home)}, cwd=tmp_path, timeout=120)
    assert MPL_WARNING in proc.stderr, proc.stderr


def test_the_last_line_is_the_verdict(lab1_run):
    last = lab1_run.proc.stdout.rstrip().splitlines()[-1]
    assert last.startswith("hand: lab1 lab1_start analysed at Ibias 20 uA, L 0.5 um (typ, 27 C): "), last
    assert "hand_op agrees with sim within the spec's hand_op_tolerance on all 16 quantities; no warning" in last
    assert last.endswith("bode_lab1.png") and "WARNING" not in lab1_run.proc.stdout


@pytest.mark.parametrize("agrees, warnings, words", [
    ({"a1": True, "wz": True}, [], ["on all 2 quantities", "no warning"]),
    ({"a1": True, "wz": False}, ["w"], ["OFF sim past the spec's hand_op_tolerance on wz (1 of 2 quantities)",
                                        "1 warning (above)"]),
    ({"a1": False, "wz": True}, ["w", "v"], ["OFF sim past the spec's hand_op_tolerance on a1 (1 of 2 quantities)",
                                             "2 warnings (above)"]),
])
def test_the_verdict_names_each_quantity_off_and_counts_the_warnings(agrees, warnings, words, tmp_path):
    lab = SimpleNamespace(design=design.load(LAB1), agrees=agrees, warnings=warnings)
    line = report.verdict(lab, tmp_path / "bode.png")
    for w in words:
        assert w in line, (w, line)
