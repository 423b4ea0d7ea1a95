"""The command line as a careless user meets it, on hand-in files: every refusal names what was
typed and where it came from (the option and the file as given, or the line of the file) and the real
cause. A line that is no statement, which may be any file's text, is quoted only as a short escaped
excerpt, cut just past EXCERPT_CHARS; a piece read from a statement just past PIECE_CHARS. udamp sim
--dut of a bad file exits 2; udamp grade records a rejected hand-in as its outcome and exits 0. No
simulation."""
import errno
import json
import os
import re

import pytest

from udamp import cli, sim, spec as specmod
from udamp.grade import files, handin, netlist, syntax

SPEC = specmod.load()
N, PIECE = syntax.EXCERPT_CHARS, syntax.PIECE_CHARS
PASSWD = "root:x:0:0:root:/root:/bin/bash\ndaemon:x:1:1:daemon:/usr/sbin:/usr/sbin/nologin\n"
CELL = sim.CELL_NETLIST.read_text()
TITLE = "is not a statement a hand-in may start with"


def _udamp(capsys, *argv) -> tuple[int, str, str]:
    rc = cli.main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return rc, out, err


def _sim_refusal(capsys, tmp_path, dut) -> str:
    """udamp sim ol --dut of a bad file: exit 2, one line on stderr, nothing on stdout, no run folder."""
    rc, out, err = _udamp(capsys, "sim", "ol", "--dut", dut, "--runs", tmp_path / "runs")
    assert (rc, out) == (2, ""), err
    assert err.startswith("udamp: error: ") and err.count("\n") == 1 and "Traceback" not in err
    assert not (tmp_path / "runs").exists()
    return err.removeprefix("udamp: error: ").rstrip("\n")


def _grade_record(capsys, tmp_path, path) -> tuple[dict, str]:
    """udamp grade lab2 on one file: exit 0 (a rejected hand-in is a graded outcome), its record."""
    rc, out, err = _udamp(capsys, "grade", "lab2", "--json", tmp_path / "class.json", "--runs", tmp_path / "runs",
                          "--", path)
    assert rc == 0, err
    (rec,) = json.loads((tmp_path / "class.json").read_text())
    return rec, out


def _quoted(message: str) -> str:
    """The excerpt between the first pair of single quotes."""
    return re.search(r"'(.*?)'", message)[1]


# ---- case 1: a file that is no netlist, its first line quoted short ---------------------------------

def test_sim_of_a_password_file_quotes_a_cut_excerpt_with_option_file_and_line(capsys, tmp_path):
    path = tmp_path / "passwd"
    path.write_text(PASSWD)
    msg = _sim_refusal(capsys, tmp_path, path)
    assert msg.startswith(f"--dut {path} line 1: 'root:x:0:0:root:/...' {TITLE}"), msg
    assert "/bin/bash" not in msg and "daemon" not in msg


def test_grade_of_a_password_file_rejects_it_with_the_line_and_a_cut_excerpt(capsys, tmp_path):
    path = tmp_path / "passwd"
    path.write_text(PASSWD)
    rec, out = _grade_record(capsys, tmp_path, path)
    assert (rec["file"], rec["status"]) == (str(path), "rejected")
    assert rec["reason"].startswith(f"line 1: 'root:x:0:0:root:/...' {TITLE}"), rec["reason"]
    assert f"== {path} " in out and "/bin/bash" not in out + json.dumps(rec)


@pytest.mark.parametrize("length", [N - 1, N, N + 1])
def test_a_line_at_the_excerpt_length_is_quoted_whole_and_one_longer_is_cut(capsys, tmp_path, length):
    line = "".join(chr(ord("a") + i % 26) for i in range(length))
    path = tmp_path / "title.spice"
    path.write_text(line + "\n" + CELL)
    shown = _quoted(_sim_refusal(capsys, tmp_path, path))
    assert shown == (line if length <= N else line[:N - 3] + "...")
    assert len(shown) <= N


def test_a_line_is_quoted_as_written_not_as_udamp_reads_it(capsys, tmp_path):
    """Letter case and a trailing comment kept: the excerpt is the file's own text."""
    path = tmp_path / "title.spice"
    path.write_text("My OTA ; v2\n" + CELL)
    assert _quoted(_sim_refusal(capsys, tmp_path, path)) == "My OTA ; v2"


@pytest.mark.parametrize("char, escaped", [("\u202e", "\\u202e"), ("\u00b5", "\\xb5"), ("\t", "\\t")],
                         ids=["bidi_override", "micro_sign", "tab"])
def test_a_character_that_is_not_printable_ascii_is_escaped_in_the_excerpt(capsys, tmp_path, char, escaped):
    path = tmp_path / "title.spice"
    path.write_text(f"op{char}amp\n" + CELL)
    msg = _sim_refusal(capsys, tmp_path, path)
    assert f"line 1: 'op{escaped}amp' {TITLE}" in msg and char not in msg and msg.isascii()


def test_the_excerpt_counts_the_files_characters_then_escapes_them(capsys, tmp_path):
    line = "\u202e" * (N + 1)
    path = tmp_path / "title.spice"
    path.write_text(line + "\n" + CELL)
    assert _quoted(_sim_refusal(capsys, tmp_path, path)) == "\\u202e" * (N - 3) + "..."


def test_a_line_that_is_no_spice_statement_is_cut_too(capsys, tmp_path):
    path = tmp_path / "hash.spice"
    path.write_text(CELL.replace(".ends udamp_ota", "#include <secrets/very_long_name.h>\n.ends udamp_ota"))
    line = CELL.split("\n").index(".ends udamp_ota") + 1
    msg = _sim_refusal(capsys, tmp_path, path)
    assert f"line {line}: '#include <secrets...' is not a SPICE statement" in msg, msg


# ---- bytes a text file does not hold: escaped, with line and column ---------------------------------

@pytest.mark.parametrize("bad, reason, shown", [
    (b"\x1b", "control character U+001B at column 6 of", "'* two\\x1b[31m red'"),
    (b"\0", "NUL byte at column 6 of", "'* two\\x00[31m red'"),
    (b"\xc5", "byte 0xc5 is not UTF-8 (at column 6 of", "'* two\\xc5[31m red'"),
], ids=["escape", "nul", "not_utf8"])
def test_a_byte_a_text_file_does_not_hold_is_escaped_with_its_line_and_column(capsys, tmp_path, bad, reason, shown):
    path = tmp_path / "bytes.spice"
    path.write_bytes(b"* one\n* two" + bad + b"[31m red\n" + CELL.encode())
    msg = _sim_refusal(capsys, tmp_path, path)
    assert msg.startswith(f"--dut {path} line 2: {reason} {shown}"), msg
    assert msg.isascii() and msg.isprintable()


def test_a_stray_byte_past_the_excerpt_is_still_placed_by_its_column(capsys, tmp_path):
    path = tmp_path / "late.spice"
    path.write_bytes(b"* " + b"x" * 40 + b"\x1b\n" + CELL.encode())
    msg = _sim_refusal(capsys, tmp_path, path)
    assert f"line 1: control character U+001B at column 43 of '* {'x' * (N - 5)}...'" in msg, msg


# ---- case 2: a file that cannot be read, named as given with its real cause --------------------------

def test_a_missing_dut_names_the_option_and_the_path(capsys, tmp_path):
    msg = _sim_refusal(capsys, tmp_path, tmp_path / "nonexistent.spice")
    assert msg == f"--dut {tmp_path / 'nonexistent.spice'}: there is no such file"


def test_a_missing_dut_with_a_control_character_in_its_name_is_named_escaped(capsys, tmp_path):
    msg = _sim_refusal(capsys, tmp_path, tmp_path / "bad\x1bname.spice")
    assert msg == f"--dut {tmp_path}/bad\\x1bname.spice: there is no such file"


def test_a_dut_that_is_a_folder_a_fifo_or_a_link_names_what_it_is(capsys, tmp_path):
    (tmp_path / "dir.spice").mkdir()
    os.mkfifo(tmp_path / "fifo.spice")
    (tmp_path / "link.spice").symlink_to(sim.CELL_NETLIST)
    for name, what in [("dir.spice", "a folder, not a regular file: give the netlist file itself"),
                       ("fifo.spice", "a FIFO (a named pipe), not a regular file: give the netlist file itself"),
                       ("link.spice", "a symbolic link: give the netlist file itself")]:
        msg = _sim_refusal(capsys, tmp_path, tmp_path / name)
        assert msg == f"--dut {tmp_path / name}: the hand-in is {what}", msg
    assert str(sim.CELL_NETLIST) not in msg     # a link's target is not shown


def test_a_dut_just_past_the_size_bound_says_the_bound(capsys, tmp_path):
    path = tmp_path / "big.spice"
    path.write_bytes(b"*" * SPEC.grading.max_bytes + b"\n")
    msg = _sim_refusal(capsys, tmp_path, path)
    assert msg == (f"--dut {path}: file is over {SPEC.grading.max_bytes} bytes (grading.max_bytes): "
                   "a hand-in is one cell's netlist")


def test_a_dut_udamp_may_not_read_says_permission(capsys, tmp_path, monkeypatch):
    """The tests run as root, whom a file's mode does not stop: the refusal of open(2) is planted."""
    path = tmp_path / "locked.spice"
    path.write_text(CELL)
    real_open = os.open

    def refusing_open(p, *args, **kwargs):
        if str(p) == str(path):
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(p))
        return real_open(p, *args, **kwargs)

    monkeypatch.setattr(files.os, "open", refusing_open)
    msg = _sim_refusal(capsys, tmp_path, path)
    assert msg == f"--dut {path}: the hand-in is not readable (permission denied)"


def test_a_dut_under_a_file_says_the_path_runs_through_a_file(capsys, tmp_path):
    (tmp_path / "plain").write_text("x")
    msg = _sim_refusal(capsys, tmp_path, tmp_path / "plain" / "cell.spice")
    assert msg == (f"--dut {tmp_path}/plain/cell.spice: the hand-in is not there: a part of its path is a file, "
                   "not a folder")


def test_grade_of_a_missing_file_records_the_cause_beside_the_path_as_given(capsys, tmp_path):
    rec, out = _grade_record(capsys, tmp_path, tmp_path / "gone.spice")
    assert (rec["file"], rec["status"], rec["reason"]) == (str(tmp_path / "gone.spice"), "rejected",
                                                           "there is no such file")
    assert f"== {tmp_path / 'gone.spice'} " in out


# ---- case 3: a statement's refusal quotes what the statement holds -----------------------------------

def _rejected(text: str) -> netlist.Rejected:
    with pytest.raises(netlist.Rejected) as e:
        netlist.check_bytes(text.encode(), SPEC)
    return e.value


@pytest.mark.parametrize("extra, reason", [
    (".param wa\n", ".param takes name=value pairs only, not wa"),
    (".param\n", ".param takes name=value pairs only, and it has none"),
], ids=["word", "nothing"])
def test_a_param_line_without_pairs_quotes_what_it_holds(extra, reason):
    e = _rejected(extra + CELL)
    assert (e.line, e.reason) == (1, reason)


def test_an_end_with_words_after_it_quotes_them():
    e = _rejected(CELL + ".end now please\n")
    assert e.line == CELL.count("\n") + 1 and e.reason.startswith(".end takes nothing after it, not now please:")


def test_params_followed_by_a_word_quotes_the_word():
    e = _rejected(CELL.replace(".ends udamp_ota", ".ends udamp_ota\n.subckt h a params: extra k=1\n.ends h", 1))
    assert e.reason == "params: must be followed only by name=value pairs, not extra"


@pytest.mark.parametrize("length", [PIECE, PIECE + 1])
def test_a_piece_at_its_length_is_quoted_whole_and_one_longer_is_cut(length):
    target = "q" * length
    e = _rejected(CELL.replace(".ends udamp_ota", f"Xq vss {target}\n.ends udamp_ota"))
    shown = target if length <= PIECE else target[:PIECE - 3] + "..."
    assert e.reason.startswith(f"{shown} is not an SG13G2 device"), e.reason


def test_the_source_goes_before_the_line_and_a_whole_file_refusal_has_no_line():
    e = netlist.Rejected(4, "why")
    assert (str(e), str(e.given_as("--dut a.spice"))) == ("line 4: why", "--dut a.spice line 4: why")
    assert str(netlist.Rejected(0, "why").given_as("--dut a.spice")) == "--dut a.spice: why"


# ---- case 4: the hand-in's .yaml, each refusal with its file, line, key and value as written ---------

def _yaml_refusal(tmp_path, text: str) -> str:
    net = tmp_path / "h.spice"
    net.write_text(CELL)
    (tmp_path / "h.yaml").write_text(text)
    with pytest.raises(handin.HandInError) as e:
        handin.load(net, SPEC)
    reason = str(e.value)
    assert reason.isascii() and reason.isprintable(), reason
    return reason


@pytest.mark.parametrize("text, reason", [
    ("Ibias: 10u\nGain_dB: sixty\n", "h.yaml: line 2: Gain_dB: 'sixty' is not a plain number (the unit is in"),
    ("PM_deg: yes\n", "h.yaml: line 1: PM_deg: 'yes' is not a plain number"),
    ("PM_deg: 1.0e+999\n", "h.yaml: line 1: PM_deg: '1.0e+999' is not a plain number"),
    ("# Table 5\nGian_dB: 60\n", "h.yaml: line 2: unknown key 'Gian_dB'; known: Win"),
    ("Ibias: -5u\n", "h.yaml: line 1: Ibias: '-5u' is not positive"),
    ("Cc: two pF\n", "h.yaml: line 1: Cc: 'two pF' is not a number (a number, a SPICE suffix"),
    ("Ptot_uW: 120\nIsupply_uA: 100\n", "h.yaml: line 2: Isupply_uA: the supply current is claimed twice "
                                        "(Ptot_uW and Isupply_uA; the first on line 1)"),
    ("Ibias: 10m\n", "h.yaml: line 1: Ibias: '10m' (10 mA): above the lab's range"),
    ("- 1\n- 2\n", "h.yaml: line 1: a list is not a mapping of Table 5 names to values"),
    ("just words\n", "h.yaml: line 1: 'just words' is not a mapping"),
    ("Gain_dB:\n  - 60\n", "h.yaml: line 2: a nested list or mapping as the value of 'Gain_dB'"),
    ("Gain_dB: 60\n<<: 5\n", "h.yaml: line 2: '<<' is YAML's merge key"),
    ("Ibias: 10u\nname: \"a\\x1bb\"\nGain_dB: \"\\x1b\"\n", "h.yaml: line 3: Gain_dB: '\\x1b' is not a plain number"),
], ids=["claim_word", "claim_bool", "claim_inf", "unknown_key", "not_positive", "not_a_number", "claimed_twice",
        "ibias_range", "list", "scalar", "nested", "merge_key", "escape_in_value"])
def test_a_yaml_refusal_names_the_file_line_key_and_value_as_written(tmp_path, text, reason):
    got = _yaml_refusal(tmp_path, text)
    assert got.startswith(reason), got


def test_an_ibias_out_of_range_names_the_value_as_written_and_its_line(tmp_path):
    got = _yaml_refusal(tmp_path, "# Table 5\nIbias: 10m\n")
    assert got.startswith("h.yaml: line 2: Ibias: '10m' (10 mA): above the lab's range"), got
    assert got.endswith("give 100 nA to 150 uA (the spec's grading ibias_range_a)"), got


def test_a_yaml_value_past_the_piece_length_is_cut(tmp_path):
    got = _yaml_refusal(tmp_path, f"Gain_dB: {'w' * (PIECE + 1)}\n")
    assert f"Gain_dB: '{'w' * (PIECE - 3)}...' is not a plain number" in got, got


def test_a_yaml_byte_that_is_not_utf8_is_placed_on_its_line(tmp_path):
    net = tmp_path / "h.spice"
    net.write_text(CELL)
    (tmp_path / "h.yaml").write_bytes(b"Ibias: 10u\r\nGain_dB: 6\xb50\r\n")
    with pytest.raises(handin.HandInError,
                       match=r"^h.yaml: not YAML text: not UTF-8 at byte 22 \(line 2, byte 0xb5\)$"):
        handin.load(net, SPEC)


def test_grade_records_a_yaml_refusal_with_its_line(capsys, tmp_path):
    (tmp_path / "h.spice").write_text(CELL)
    (tmp_path / "h.yaml").write_text("Ibias: 10u\nUGB_MHz: 12MHz\n")
    rec, _ = _grade_record(capsys, tmp_path, tmp_path / "h.spice")
    assert (rec["status"], rec["reason"]) == ("rejected", "h.yaml: line 2: UGB_MHz: '12MHz' is not a plain number "
                                                          "(the unit is in the key's name)")


def test_a_yaml_with_a_control_character_in_its_name_is_named_escaped(tmp_path):
    net = tmp_path / "a\x1bb.spice"
    net.write_text(CELL)
    (tmp_path / "a\x1bb.yaml").write_text("Gain_dB: lots\n")
    with pytest.raises(handin.HandInError, match=r"^a\\x1bb\.yaml: line 1: Gain_dB: 'lots' is not a plain number"):
        handin.load(net, SPEC)
