"""A hand-in's .yaml is a student's file: each kind of hostile or absurd one is that hand-in's
rejection (a HandInError with a short reason), never an exception of another kind, a blocked read,
a blown memory, or a grade on a parameter the lab cannot mean. No simulation."""
import math
import os
import tracemalloc

import pytest

from udamp import spec as specmod
from udamp.grade import handin

SPEC = specmod.load()
IBIAS_LOW, IBIAS_HIGH = SPEC.grading.ibias_range_a
# a reason is one short line: the file name, a few words, at most a short quoted excerpt
MAX_REASON_CHARS = 240


def _net(tmp_path):
    net = tmp_path / "h.spice"
    net.write_text("* netlist\n")
    return net


def _load(tmp_path, text: str | bytes) -> handin.HandIn:
    net = _net(tmp_path)
    data = text.encode() if isinstance(text, str) else text
    (tmp_path / "h.yaml").write_bytes(data)
    return handin.load(net, SPEC)


def _refused(tmp_path, text: str | bytes, match: str = "") -> str:
    with pytest.raises(handin.HandInError, match=match) as e:
        _load(tmp_path, text)
    reason = str(e.value)
    assert len(reason) <= MAX_REASON_CHARS and reason.isascii() and reason.isprintable(), reason
    return reason


# ---- bounds of the parse: nothing from one file escapes as anything but HandInError --------------

def test_billion_laughs_is_refused_short_and_in_bounded_memory(tmp_path):
    """Nine levels of nine aliases under a claim: 9**9 'lol's if anything expanded it."""
    lines = ["Gain_dB:", "  - &a0 [" + ", ".join(["lol"] * 9) + "]"]
    lines += [f"  - &a{i} [" + ", ".join([f"*a{i - 1}"] * 9) + "]" for i in range(1, 9)]
    tracemalloc.start()
    try:
        reason = _refused(tmp_path, "\n".join(lines) + "\n", "nested list or mapping")
        _, peak = tracemalloc.get_traced_memory()
    finally:
        tracemalloc.stop()
    assert peak < 4 << 20 and "lol" not in reason


def test_an_alias_of_one_value_still_reads(tmp_path):
    h = _load(tmp_path, "Ibias: &i 10u\nWin: *i\n")
    assert h.ibias == pytest.approx(10e-6)


def test_an_int_of_5000_digits_is_refused(tmp_path):
    reason = _refused(tmp_path, "Gain_dB: 1" + "0" * 4999 + "\n", "5000 characters")
    assert "0" * 40 not in reason


@pytest.mark.parametrize("key", ["Ibias", "Gain_dB"])
def test_an_int_of_400_digits_is_refused_as_not_a_plain_number(tmp_path, key):
    _refused(tmp_path, f"{key}: 1" + "0" * 399 + "\n", "400 characters: a Table 5 entry is a plain number")


@pytest.mark.parametrize("text, match", [
    ("[" * 30000 + "]" * 30000, "nested too deeply"),
    ("Gain_dB: !!python/name:os.system ''\n", "could not determine a constructor"),
    ("Ibias: *nowhere\n", "found undefined alias"),
    ("&a {Gain_dB: *a}\n", "nested list or mapping"),
    ("Ibias: 10u\n---\nIbias: 20u\n", "but found another document"),
    ("Gain_dB: !!int abc\n", "invalid literal"),
    ("<<: 5\n", "line 1: '<<' is YAML's merge key"),
    (b"Ibias: 10u\n\xff\n", r"not UTF-8 at byte 11 \(line 2, byte 0xff\)"),
    ("Ibias: 10u\x00\n", "not YAML text"),
    ("name: " + "x" * 60000 + "\n", "60000 characters"),
], ids=["deep_nesting", "python_tag", "undefined_alias", "recursive_alias", "two_documents", "bad_int_tag",
        "merge_of_a_scalar", "not_utf8", "nul_character", "long_name"])
def test_a_hostile_file_is_a_short_clear_rejection(tmp_path, text, match):
    _refused(tmp_path, text, match)


def test_a_file_over_the_size_bound_is_refused(tmp_path):
    _refused(tmp_path, "#" * (handin.MAX_YAML_BYTES + 1), f"larger than {handin.MAX_YAML_BYTES} bytes")


# ---- bounds of the values ----------------------------------------------------------------------

@pytest.mark.parametrize("text", ["Ibias: 10u\nGain_dB: 60\nIbias: 20u\n", "Ibias: 10u\nGain_dB: 60\nibias: 20u\n"],
                         ids=["same_case", "other_case"])
def test_a_duplicate_key_is_refused_naming_the_key_and_both_lines(tmp_path, text):
    reason = _refused(tmp_path, text, "given twice")
    assert "line 3" in reason and "line 1" in reason and "bias" in reason


def test_an_ibias_of_1_a_is_refused_naming_the_range(tmp_path):
    _refused(tmp_path, "Ibias: 1\n", "line 1: Ibias: '1' \\(1 A\\): above the lab's range: Ibias alone .*give 100 nA "
                                    "to 150 uA")


@pytest.mark.parametrize("ibias, why", [
    (math.nextafter(IBIAS_LOW, 0.0), "leakage"), (math.nextafter(IBIAS_HIGH, math.inf), "supply current")])
def test_ibias_just_past_each_end_is_refused(tmp_path, ibias, why):
    _refused(tmp_path, f"Ibias: {ibias!r}\n", f"(below|above) the lab's range: .*{why}")


@pytest.mark.parametrize("ibias", [IBIAS_LOW, IBIAS_HIGH])
def test_ibias_exactly_at_each_end_is_accepted(tmp_path, ibias):
    assert _load(tmp_path, f"Ibias: {ibias!r}\n").ibias == ibias


@pytest.mark.parametrize("value", [".nan", ".inf", "-.inf", "1.0e+999"])
def test_a_claim_that_is_not_finite_is_refused(tmp_path, value):
    _refused(tmp_path, f"PM_deg: {value}\n", "not a plain number")


# ---- the file itself ---------------------------------------------------------------------------

def test_a_symlinked_yaml_is_refused(tmp_path):
    (tmp_path / "real.yaml").write_text("Ibias: 10u\n")
    (tmp_path / "h.yaml").symlink_to(tmp_path / "real.yaml")
    with pytest.raises(handin.HandInError, match="the .yaml is a symbolic link: give the file itself"):
        handin.load(_net(tmp_path), SPEC)


def test_a_link_to_another_yaml_does_not_show_its_first_key(tmp_path):
    (tmp_path / "other.yaml").write_text("secret_answer_key: 42\n")
    (tmp_path / "h.yaml").symlink_to(tmp_path / "other.yaml")
    with pytest.raises(handin.HandInError) as e:
        handin.load(_net(tmp_path), SPEC)
    assert "secret" not in str(e.value)


def test_a_fifo_is_refused_without_blocking(tmp_path):
    os.mkfifo(tmp_path / "h.yaml")
    with pytest.raises(handin.HandInError, match=r"h.yaml: the .yaml is a FIFO \(a named pipe\), not a regular file"):
        handin.load(_net(tmp_path), SPEC)


def test_a_missing_yaml_is_told_from_an_empty_one(tmp_path):
    absent = handin.load(_net(tmp_path), SPEC)
    empty = _load(tmp_path, "")
    assert not absent.present and empty.present and absent.text == empty.text == b""


@pytest.mark.parametrize("end", ["\r", "\r\n"], ids=["cr", "crlf"])
def test_cr_and_crlf_line_ends_read_as_lf(tmp_path, end):
    text = "# Table 5\nIbias: 12u\nGain_dB: 61.5\nPtot_uW: 130\n"
    lf = _load(tmp_path, text)
    other = _load(tmp_path, text.replace("\n", end))
    assert (other.ibias, other.claims) == (lf.ibias, lf.claims) and len(lf.claims) == 2


def test_a_line_number_counts_cr_only_lines(tmp_path):
    _refused(tmp_path, "Ibias: 10u\rGain_dB: 60\rIbias: 20u\r", "line 3: key 'Ibias' given twice .*line 1")
