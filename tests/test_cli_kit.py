"""The CLI's argument handling and a kit that is not there."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import cli, kit
from udamp.kit import KitError


def test_negative_temperature_list_is_glued():
    assert cli._glue_negative_lists(["sim", "lab3", "--temp", "-40,27,125"]) == ["sim", "lab3", "--temp=-40,27,125"]
    args = cli._parser().parse_args(cli._glue_negative_lists(["sim", "lab3", "--corners", "typ,slow", "--temp", "-40,27"]))
    assert args.corners == ["typ", "slow"] and args.temp == [-40.0, 27.0]


def test_nokit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        kit.kit_root()


def test_nokit_through_the_cli_exits_2_with_a_message(tmp_path):
    env = {"UDAMP_KIT": "nokit", "PATH": "/usr/bin:/bin"}
    proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "lab3", "--runs", str(tmp_path)],
                          capture_output=True, text=True, env=env)
    assert proc.returncode == 2
    assert "kit 'nokit' not found" in proc.stderr


def test_unknown_bench_and_corner_are_clear_errors(tmp_path):
    for argv, msg in ((["sim", "lab9"], "no bench 'lab9'"), (["sim", "lab3", "--corners", "warm"], "unknown corner 'warm'"),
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
        proc = subprocess.run([sys.executable, "-m", "udamp.cli", "sim", "lab3", "--dut", str(dut), "--runs",
                               str(tmp_path / "runs")], capture_output=True, text=True)
        assert proc.returncode == 2 and msg in proc.stderr and "Traceback" not in proc.stderr, proc.stderr
    assert not touched.exists()
    assert not (tmp_path / "runs").exists()


def test_sim_runs_an_extracted_netlist_only_when_told_it_is_one(tmp_path):
    pex = Path(__file__).parent / "cases" / "near" / "pex_small.spice"
    argv = [sys.executable, "-m", "udamp.cli", "sim", "lab3", "--dut", str(pex), "--runs", str(tmp_path)]
    plain = subprocess.run(argv, capture_output=True, text=True)
    assert plain.returncode == 2 and "ideal element" in plain.stderr, plain.stderr
    extracted = subprocess.run(argv + ["--extracted"], capture_output=True, text=True)
    assert "gain_db" in extracted.stdout, extracted.stderr
