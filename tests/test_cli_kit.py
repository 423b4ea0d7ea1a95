"""The CLI's argument handling and a kit that is not there."""
import subprocess
import sys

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
