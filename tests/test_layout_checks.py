"""udamp.layout_checks: the judges of the layout's DRC and LVS runs, and the LVS netlist writer.

Fixtures in tests/fixtures/layout are excerpts of real runs on udamp_ota (clean layout, and the
pair_spacing and short faults). They carry .xml/.txt suffixes because .gitignore drops *.lyrdb
and *.log; each test copies them under the names the kit's tools write.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udamp import layout_checks as lc

FIX = Path(__file__).parent / "fixtures" / "layout"
CELL = Path(__file__).parents[1] / "cells" / "udamp_ota.spice"


def drc_dir(tmp_path, fixture):
    """A DRC run folder holding one merged report, named as run_drc.py names it."""
    run = tmp_path / "drc"
    run.mkdir()
    shutil.copy(FIX / fixture, run / "udamp_ota_udamp_ota_full.lyrdb")
    return run


def lvs_dir(tmp_path, fixture, lvsdb=True):
    """An LVS run folder with the klayout log (and the .lvsdb the run writes beside it)."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(FIX / fixture, run / "udamp_ota.log")
    if lvsdb:
        (run / "udamp_ota.lvsdb").write_text("#%lvsdb-klayout\n")
    return run


def cli(capsys, *argv):
    code = lc.main(list(argv))
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == 1, lines   # one line, always
    return code, lines[0]


# ---------------------------------------------------------------- DRC

def test_drc_clean_report_passes(tmp_path, capsys):
    assert lc.drc_violations(FIX / "drc_clean_full.lyrdb.xml") == {}
    code, line = cli(capsys, "drc", str(drc_dir(tmp_path, "drc_clean_full.lyrdb.xml")))
    assert code == 0 and "PASS" in line


def test_drc_one_violation_fails(tmp_path, capsys):
    assert lc.drc_violations(FIX / "drc_m1b_full.lyrdb.xml") == {"M1.b": 1}
    code, line = cli(capsys, "drc", str(drc_dir(tmp_path, "drc_m1b_full.lyrdb.xml")))
    assert code == 1 and "M1.b=1" in line


def test_drc_report_file_given_directly(capsys):
    code, _ = cli(capsys, "drc", str(FIX / "drc_m1b_full.lyrdb.xml"))
    assert code == 1


def test_drc_missing_report_fails(tmp_path, capsys):
    (tmp_path / "drc").mkdir()
    code, line = cli(capsys, "drc", str(tmp_path / "drc"))
    assert code == 2 and "_full.lyrdb" in line
    with pytest.raises(lc.InputError):
        lc.drc_violations(tmp_path / "nothing_full.lyrdb")


def test_drc_missing_folder_fails(tmp_path, capsys):
    code, _ = cli(capsys, "drc", str(tmp_path / "no_such_run"))
    assert code == 2


def test_drc_truncated_report_fails(tmp_path, capsys):
    run = drc_dir(tmp_path, "drc_clean_full.lyrdb.xml")
    report = run / "udamp_ota_udamp_ota_full.lyrdb"
    report.write_text(report.read_text()[:300])   # a run killed while writing
    code, line = cli(capsys, "drc", str(run))
    assert code == 2 and "XML" in line


def test_drc_other_xml_fails(tmp_path):
    other = tmp_path / "x_full.lyrdb"
    other.write_text("<lvsdb/>")
    with pytest.raises(lc.InputError):
        lc.drc_violations(other)


# ---------------------------------------------------------------- LVS

def test_lvs_match_passes(tmp_path, capsys):
    run = lvs_dir(tmp_path, "lvs_match.log.txt")
    matched, reason = lc.lvs_result(run)   # unpacks as (matched, reason)
    assert matched and "match" in reason
    code, line = cli(capsys, "lvs", str(run))
    assert code == 0 and "PASS" in line


def test_lvs_mismatch_fails(tmp_path, capsys):
    run = lvs_dir(tmp_path, "lvs_mismatch.log.txt")
    assert lc.lvs_result(run).matched is False
    code, line = cli(capsys, "lvs", str(run))
    assert code == 1 and "don't match" in line


def test_lvs_mismatch_in_any_log_wins(tmp_path):
    run = lvs_dir(tmp_path, "lvs_match.log.txt")
    shutil.copy(FIX / "lvs_mismatch.log.txt", run / "lvs_run_wrapper.log")
    assert lc.lvs_result(run).matched is False


def test_lvs_match_without_lvsdb_fails(tmp_path):
    run = lvs_dir(tmp_path, "lvs_match.log.txt", lvsdb=False)
    assert lc.lvs_result(run).matched is False


def test_lvs_missing_log_fails(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert lc.lvs_result(tmp_path / "run").matched is False
    code, line = cli(capsys, "lvs", str(tmp_path / "run"))
    assert code == 2 and "no LVS log" in line


def test_lvs_missing_folder_fails(tmp_path, capsys):
    assert lc.lvs_result(tmp_path / "absent").matched is False
    code, _ = cli(capsys, "lvs", str(tmp_path / "absent"))
    assert code == 2


def test_lvs_log_without_verdict_fails(tmp_path, capsys):
    run = lvs_dir(tmp_path, "lvs_no_verdict.log.txt")
    assert lc.lvs_result(run).matched is False
    with pytest.raises(lc.InputError):
        lc.lvs_result(run, strict=True)
    code, line = cli(capsys, "lvs", str(run))
    assert code == 2 and "verdict" in line


# ---------------------------------------------------------------- LVS netlist

def test_cdl_from_the_cell(tmp_path, capsys):
    out = tmp_path / "lvs" / "udamp_ota.cdl"
    code, _ = cli(capsys, "cdl", str(CELL), str(out))
    assert code == 0
    lines = out.read_text().splitlines()
    assert ".subckt udamp_ota in_pos in_neg out ibias en vdd vss" in lines
    # The cell writes its lines in the reader's form (rppd with three nodes, numbers only; cap_cmim
    # with the TopMetal1 plate first), so each X-line comes out with its X dropped, whatever the sizes.
    # The pair's dummies (every node on vss) are left out, as the kit's LVS drops them from the layout.
    x_lines = [line for line in CELL.read_text().splitlines() if line.startswith("X")]
    tied = [line for line in x_lines if len(set(line.split()[1:5])) == 1]
    cell = [line for line in x_lines if line not in tied]
    assert len(tied) == 2 and all(line[1:] not in lines for line in tied)
    assert cell and [line for line in cell if line[1:] not in lines] == []
    assert "Rz x cz vss rppd" in " ".join(lines) and "Cc cz out cap_cmim" in " ".join(lines)
    assert sum(line[:1] in "MCR" for line in lines) == len(cell)
    assert not any(line.startswith("X") for line in lines)


def test_cdl_prefixes_names_and_joins_continuations(tmp_path):
    src = tmp_path / "c.spice"
    src.write_text(".subckt c a b vss\nXR1 a b vss rppd w=0.5u\n+ l=2u b=0\n"
                   "Xtop a b cap_cmim w=5u l=5u\n.ends c\n")
    lc.write_lvs_netlist(src, tmp_path / "c.cdl")
    lines = (tmp_path / "c.cdl").read_text().splitlines()
    assert "R1 a b vss rppd w=0.5u l=2u b=0" in lines
    assert "Ctop a b cap_cmim w=5u l=5u" in lines


@pytest.mark.parametrize("line", [
    "XR1 a b vss rppd w=0.5u l=expr_eng(6u) b=0",     # xschem's unevaluated expression
    "XR1 a b rppd w=0.5u l=6u b=0",                   # rppd without its bulk node
    "XM1 a b c d sg13_hv_nmos w=1u l=1u",             # a model the writer does not know
    "XC1 a b cap_cmim w=5u",                          # l missing
])
def test_cdl_refuses_what_lvs_cannot_match(tmp_path, capsys, line):
    src = tmp_path / "bad.spice"
    src.write_text(f".subckt bad a b c d vss\n{line}\n.ends bad\n")
    code, line_out = cli(capsys, "cdl", str(src), str(tmp_path / "bad.cdl"))
    assert code == 2 and "ERROR" in line_out
    assert not (tmp_path / "bad.cdl").exists()


def test_cdl_missing_input_fails(tmp_path, capsys):
    code, _ = cli(capsys, "cdl", str(tmp_path / "none.spice"), str(tmp_path / "o.cdl"))
    assert code == 2


def test_spice_numbers():
    assert lc.spice_number("4u") == pytest.approx(4e-6)
    assert lc.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert lc.spice_number("2meg") == pytest.approx(2e6)
    assert lc.spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(lc.InputError):
        lc.spice_number("{w*2}")


def test_usage_error_exits_2(capsys):
    code, line = cli(capsys, "drc")
    assert code == 2 and "usage" in line


def test_module_runs_from_the_command_line(tmp_path):
    run = drc_dir(tmp_path, "drc_m1b_full.lyrdb.xml")
    env = dict(os.environ, PYTHONPATH=str(Path(lc.__file__).parents[1]))
    proc = subprocess.run([sys.executable, "-m", "udamp.layout_checks", "drc", str(run)],
                          capture_output=True, text=True, env=env, timeout=60)
    assert proc.returncode == 1 and proc.stdout.startswith("DRC FAIL")
