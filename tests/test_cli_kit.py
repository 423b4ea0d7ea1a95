"""The CLI's argument handling and a kit that is not there."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import cli, kit
from udamp.kit import KitError


def test_negative_temperature_list_is_glued():
    options = cli.number_options(cli._parser())
    assert cli._glue_negative_numbers(["sim", "ol", "--temp", "-40,27,125"], options) == \
        ["sim", "ol", "--temp=-40,27,125"]
    args = cli._parser().parse_args(cli._glue_negative_numbers(["sim", "ol", "--corners", "typ,slow", "--temp",
                                                                "-40,27"], options))
    assert args.corners == ["typ", "slow"] and args.temp == [-40.0, 27.0]


def test_nokit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        kit.kit_root()


def test_nokit_through_the_cli_exits_2_with_a_message(tmp_path):
    env = {"UDAMP_KIT": "nokit", "PATH": "/usr/bin:/bin"}
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "ol", "--runs", str(tmp_path)],
                          capture_output=True, text=True, env=env)
    assert proc.returncode == 2
    assert "kit 'nokit' not found" in proc.stderr


def test_unknown_bench_and_corner_are_clear_errors(tmp_path):
    for argv, msg in ((["sim", "lab9"], "no bench 'lab9'"), (["sim", "ol", "--corners", "warm"], "unknown corner 'warm'"),
                      (["sim", "mos_char"], "takes parameters the spec's conditions do not hold: lch")):
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", *argv, "--runs", str(tmp_path)],
                              capture_output=True, text=True)
        assert proc.returncode == 2 and msg in proc.stderr, proc.stderr


def test_unknown_fault_is_a_clear_error():
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "faults", "--only", "nofault"], capture_output=True, text=True)
    assert proc.returncode == 2 and "unknown fault" in proc.stderr


def test_sim_checks_a_dut_as_a_hand_in_and_never_runs_what_it_says(tmp_path):
    """The issue's own finds: an upper-case control block with a shell command, an ideal Rz, a
    binary file. Each exits 2 with its reason, no traceback, and the shell command never ran."""
    cell = (Path(__file__).parent.parent / "cells" / "udamp_ota.spice").read_text()
    touched = tmp_path / "touched"
    control = tmp_path / "control.spice"
    control.write_text(cell.replace(".ends udamp_ota", f".CONTROL\nshell touch {touched}\n.ENDC\n.ends udamp_ota"))
    ideal = tmp_path / "ideal.spice"
    ideal.write_text(re.sub(r"(?m)^XRz x cz .*$", "Rz x cz 3.5k", cell))
    assert "Rz x cz 3.5k" in ideal.read_text()   # the cell's Rz line, whatever its size
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)) * 4)
    for dut, msg in ((control, ".control starts a block"), (ideal, "ideal element rz"), (binary, "NUL byte")):
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "ol", "--dut", str(dut), "--runs",
                               str(tmp_path / "runs")], capture_output=True, text=True)
        assert proc.returncode == 2 and msg in proc.stderr and "Traceback" not in proc.stderr, proc.stderr
    assert not touched.exists()
    assert not (tmp_path / "runs").exists()


def test_sim_runs_an_extracted_netlist_only_when_told_it_is_one(tmp_path):
    pex = Path(__file__).parent / "cases" / "near" / "pex_small.spice"
    argv = [sys.executable, "-m", "udamp.cli", "sim", "ol", "--dut", str(pex), "--runs", str(tmp_path)]
    plain = subprocess.run(argv, capture_output=True, text=True)
    assert plain.returncode == 2 and "ideal element" in plain.stderr, plain.stderr
    extracted = subprocess.run(argv + ["--extracted"], capture_output=True, text=True)
    assert "gain_db" in extracted.stdout, extracted.stderr


@pytest.mark.parametrize("argv, msg", [
    (["sim", "lab3", "--vdd", "1.4"], "--vdd 1.4: a supply of 1.4 V is outside what the kit's lv devices take; "
                                      "give 1.08 V to 1.32 V"),
    (["sim", "lab3", "--vdd", "1.2,1.0"], "--vdd 1.0: a supply of 1 V is outside"),
    (["sim", "ol", "--vdd", "1.33"], "--vdd 1.33: a supply of 1.33 V is outside"),
    (["sim", "lab3", "--corners", "typ,warm"], "unknown corner 'warm'"),
    (["sim", "lab3", "--mc", "0"], "argument --mc: '0' is not accepted: Monte Carlo samples"),
    (["sim", "offset_mc", "--mc", "1"], "argument --mc: '1' is not accepted: Monte Carlo samples (a sigma of one "
                                        "sample is undefined), 2 or more"),
    (["sim", "lab3", "--seed", "-1"], "argument --seed: '-1' is not accepted: a seed is a count, 0 or more"),
    (["sim", "ol", "--mc", "5"], "ol is not one"),
])
def test_bad_requests_are_refused_before_anything_runs(tmp_path, argv, msg):
    runs = tmp_path / "runs"
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", *argv, "--runs", str(runs)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and msg in proc.stderr and "Traceback" not in proc.stderr, proc.stderr
    assert not runs.exists()


def test_two_invocations_at_once_keep_their_own_netlists_and_folders(tmp_path):
    """Two `udamp sim ol --dut` at once, with the same run root and different netlists (the cell,
    and the cell with Cc halved: a higher UGB and a PM below its row, so exit 1): each gets its own
    folder and DUT copy, and its figures are those of the same netlist run alone."""
    cell = (Path(__file__).parent.parent / "cells" / "udamp_ota.spice").read_text()
    cc = re.search(r"(?m)^XCc cz out cap_cmim w=(\S+)u l=\1u$", cell)
    half = round(float(cc[1]) / 2 ** 0.5)                  # each side / sqrt(2): half the area
    side = f"w={half}u l={half}u"
    halved = cell.replace(cc[0], f"XCc cz out cap_cmim {side}")
    nets = {"cell": cell, "halved": halved}
    runs = tmp_path / "runs"

    def start(name: str, root: Path) -> subprocess.Popen:
        (tmp_path / f"{name}.spice").write_text(nets[name])
        return subprocess.Popen([sys.executable, "-m", "udamp.cli", "sim", "ol", "--dut", str(tmp_path / f"{name}.spice"),
                                 "--json", str(root / f"{name}.json"), "--runs", str(root), "--workers", "1"],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)

    def ugb(path: Path) -> float:
        return next(r["value"] for r in json.loads(path.read_text()) if r["figure"] == "ugb_hz")

    status = {"cell": 0, "halved": 1}
    both = {n: start(n, runs) for n in nets}
    for name, proc in both.items():
        out, err = proc.communicate(timeout=300)
        assert proc.returncode == status[name], out + err
    folders = sorted(runs.glob("ol-*"))
    assert len(folders) == 2
    assert sorted((f / "dut.spice").read_text().count(side) for f in folders) == [0, 1]
    alone = {}
    for name in nets:
        proc = start(name, tmp_path / "alone")
        out, err = proc.communicate(timeout=300)
        assert proc.returncode == status[name], out + err
        alone[name] = ugb(tmp_path / "alone" / f"{name}.json")
    assert {n: ugb(runs / f"{n}.json") for n in nets} == alone
    assert alone["halved"] > 1.2 * alone["cell"]


def test_a_json_path_that_is_a_folder_is_refused_before_anything_runs(tmp_path):
    runs = tmp_path / "runs"
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "lab3", "--json", str(tmp_path), "--runs", str(runs)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "is a folder; give a file" in proc.stderr, proc.stderr
    assert not runs.exists()
