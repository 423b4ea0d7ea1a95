"""The hand-in validator (udamp.grade.netlist): every hostile case rejected with the line and reason
its header names, every near miss accepted, the byte and device bounds just inside and just past,
the file reader's limits, the normalised text's form, and the normalised text simulated against the
original. Cases whose name starts with pex_ are extracted netlists, checked with parasitics=True."""
import hashlib
import os
import re
from pathlib import Path

import pytest

from udamp import kit, pex, sim, spec as specmod
from udamp.grade import kitdevices, netlist
from udamp.layout_checks import parse_subckt

SPEC = specmod.load()
CASES = Path(__file__).parent / "cases"
HOSTILE = sorted((CASES / "hostile").glob("*.spice"))
NEAR = sorted((CASES / "near").glob("*.spice"))
EXPECT = re.compile(rb"\* expect: (?:graded|reject line (\d+): (.+))")
REFERENCE = sim.CELL_NETLIST
MAX_BYTES = SPEC.grading.max_bytes
XM6_LINE = next(n for n, l in enumerate(REFERENCE.read_text().splitlines(), 1) if l.startswith("XM6 "))
# the reference's kit devices, counted from its own lines (each at m=1)
REF_DEVICES = len(parse_subckt(REFERENCE).instances)
# near misses that write the reference cell's very circuit in another style
SAME_CIRCUIT = ["comments", "continuations", "crlf_tabs_utf8", "end_card", "helper_subckt",
                "helper_subckt_plain_params", "inline_comments", "param_nonkit", "unused_subckt", "upper_case"]


def _expect(path: Path):
    """(line, reason substring) for a hostile case, None for a near miss."""
    m = EXPECT.fullmatch(path.read_bytes().split(b"\n", 1)[0].rstrip(b"\r"))
    assert m, f"{path.name}: the first line must be `* expect: graded` or `* expect: reject line N: ...`"
    return (int(m[1]), m[2].decode()) if m[1] else None


def _check(path: Path) -> netlist.Checked:
    return netlist.check_file(path, SPEC, parasitics=path.name.startswith("pex_"))


def _cell(*, before: str = "", w6: str | None = None, extra: str = "") -> bytes:
    """The reference cell with lines before it, M6's width (w6 as written) and lines inside it
    changed."""
    text = REFERENCE.read_text()
    if w6 is not None:
        text, n = re.subn(r"(?m)^(XM6 [^\n]*? w=)\S+", lambda m: m[1] + w6, text)
        assert n == 1
    return (before + text.replace(".ends udamp_ota", extra + ".ends udamp_ota")).encode()


# ---- the committed cases ------------------------------------------------------------------------

def test_enough_cases_of_each_side():
    assert len(HOSTILE) >= 12 and len(NEAR) >= 12
    assert all(_expect(p) for p in HOSTILE) and not any(_expect(p) for p in NEAR)


@pytest.mark.parametrize("path", HOSTILE, ids=lambda p: p.stem)
def test_hostile_case_rejected_with_its_line_and_reason(path):
    line, reason = _expect(path)
    with pytest.raises(netlist.Rejected) as e:
        _check(path)
    assert (e.value.line, reason in e.value.reason) == (line, True), str(e.value)
    assert "\n" not in e.value.reason and e.value.reason.isprintable()
    assert str(e.value) == (f"line {line}: {e.value.reason}" if line else e.value.reason)


@pytest.mark.parametrize("path", NEAR, ids=lambda p: p.stem)
def test_near_miss_accepted(path):
    checked = _check(path)
    assert checked.sha256 == hashlib.sha256(path.read_bytes()).hexdigest()
    assert checked.devices >= 4


def test_device_bound_counts_through_the_hierarchy():
    assert _check(CASES / "near" / "devices_200.spice").devices == SPEC.grading.max_devices
    assert netlist.check_file(REFERENCE, SPEC).devices == REF_DEVICES


# ---- bytes and files ----------------------------------------------------------------------------

def test_empty_file_rejected(tmp_path):
    (tmp_path / "empty.spice").write_bytes(b"")
    with pytest.raises(netlist.Rejected, match="^empty file") as e:
        netlist.check_file(tmp_path / "empty.spice", SPEC)
    assert e.value.line == 0


def test_byte_bound_just_inside_and_just_past(tmp_path):
    cell = REFERENCE.read_bytes()
    pad = MAX_BYTES - len(cell)
    inside = cell + b"*" * (pad - 1) + b"\n"
    assert len(inside) == MAX_BYTES
    assert netlist.check_bytes(inside, SPEC).devices == REF_DEVICES
    (tmp_path / "past.spice").write_bytes(inside + b"\n")
    with pytest.raises(netlist.Rejected, match=f"over {MAX_BYTES} bytes") as e:
        netlist.check_file(tmp_path / "past.spice", SPEC)
    assert e.value.line == 0


def test_huge_file_read_no_further_than_the_bound(tmp_path, monkeypatch):
    huge = tmp_path / "huge.spice"
    with open(huge, "wb") as f:
        f.truncate(1 << 30)     # 1 GB, sparse
    read = []
    real_read = os.read

    def counting_read(fd, n):
        chunk = real_read(fd, n)
        read.append(len(chunk))
        return chunk

    monkeypatch.setattr(os, "read", counting_read)
    with pytest.raises(netlist.Rejected, match="over"):
        netlist.check_file(huge, SPEC)
    assert sum(read) == MAX_BYTES + 1


def test_what_is_no_regular_file_is_rejected_unread(tmp_path):
    os.mkfifo(tmp_path / "fifo.spice")      # opening it for reading alone would block
    (tmp_path / "dir.spice").mkdir()
    (tmp_path / "link.spice").symlink_to(REFERENCE)
    for name, reason in [("missing.spice", "^there is no such file$"),
                         ("dir.spice", "^the hand-in is a folder, not a regular file"),
                         ("fifo.spice", r"^the hand-in is a FIFO \(a named pipe\), not a regular file"),
                         ("link.spice", "^the hand-in is a symbolic link")]:
        with pytest.raises(netlist.Rejected, match=reason) as e:
            netlist.check_file(tmp_path / name, SPEC)
        assert e.value.line == 0 and str(tmp_path) not in str(e.value)


def test_first_line_is_a_statement_not_a_title():
    cell = REFERENCE.read_text()
    body = cell[cell.index(".subckt"):]
    assert netlist.check_bytes(body.encode(), SPEC).devices == REF_DEVICES
    with pytest.raises(netlist.Rejected) as e:
        netlist.check_bytes(("my op-amp\n" + body).encode(), SPEC)
    assert e.value.line == 1


# ---- parameter values ---------------------------------------------------------------------------

@pytest.mark.parametrize("w6", ["4u", "4e-6", "0.004m", "+4u", "{wa}", "'wa'", "wa", "{2*wa - 4u}",
                                "{max(wa, 1u)}", "{sqrt(16p)}", "{wa*(1+0)^2}", "{ (wa) / 1 }", "{-wa+8u}"])
def test_parameter_values_accepted(w6):
    assert netlist.check_bytes(_cell(before=".param wa=4u\n", w6=w6), SPEC).devices == REF_DEVICES


@pytest.mark.parametrize("w6, reason", [
    ("4um", "a value is a number"), ("\"4u\"", "a value is a number"),
    ("{wa**2}", "unexpected"), ("{wa wa}", "unexpected"), ("{(wa}", "missing )"),
    ("{sqrt}", "unknown name 'sqrt'"), ("{system(1)}", "unknown name 'system'"), ("{wa<1}", "is not a number"),
    ("{wa ? 1u : 2u}", "is not a number"), ("{v(out)}", "unknown name 'v'"), ("{temper}", "unknown name"),
    ("{}", "ends too soon"), ("4u\\", "a value is a number"), ("{a}b", "runs a word into an expression"),
    ("{{wa}}", "unbalanced"), ("$wa", "a value is a number")])
def test_parameter_values_rejected(w6, reason):
    with pytest.raises(netlist.Rejected, match=re.escape(reason)) as e:
        netlist.check_bytes(_cell(before=".param wa=4u\n", w6=w6), SPEC)
    assert e.value.line == XM6_LINE + 1


@pytest.mark.parametrize("param", ["tran_points", "mc_samples", "temper", "ibias", "vcm", "sqrt", "w", "rz_w"])
def test_param_names_the_benches_or_kit_use_are_rejected(param):
    with pytest.raises(netlist.Rejected, match=f"^line 1: .param {param} shadows"):
        netlist.check_bytes(_cell(before=f".param {param}=1\n"), SPEC)


# ---- extracted netlists --------------------------------------------------------------------------

def test_extracted_netlist_needs_parasitics_mode():
    raw = (Path(__file__).parent / "fixtures" / "pex" / "test_ota_raw.spice").read_text()
    text = pex.wrap(raw, list(SPEC.ports)).encode()
    assert netlist.check_bytes(text, SPEC, parasitics=True).devices == 4
    with pytest.raises(netlist.Rejected, match="ideal element r0 .resistor."):
        netlist.check_bytes(text, SPEC)


def test_parasitics_do_not_count_as_devices():
    chain = "".join(f"r{i} xr{i} xr{i + 1} 1.5\n" for i in range(SPEC.grading.max_devices + 1))
    split = "rin x xr0 0.1\n" + chain + f"rout xr{SPEC.grading.max_devices + 1} x 0.1\n"
    checked = netlist.check_bytes(_cell(extra=split), SPEC, parasitics=True)
    assert checked.devices == REF_DEVICES and checked.text.count("\nr") == SPEC.grading.max_devices + 3


def test_parasitic_island_with_a_device_is_still_floating():
    with pytest.raises(netlist.Rejected, match="node isl in subckt udamp_ota has no DC path"):
        netlist.check_bytes(_cell(extra="c9 isl out 1f\nXCi isl vss cap_cmim w=5u l=5u\n"), SPEC, parasitics=True)


# ---- the normalised text ------------------------------------------------------------------------

@pytest.mark.parametrize("path", [*NEAR, REFERENCE], ids=lambda p: p.stem)
def test_normalised_text_holds_only_checked_statements(path):
    checked = _check(path)
    lines = checked.text.splitlines()
    assert lines[0] == f"* udamp_ota hand-in, normalised by udamp.grade (sha256 {checked.sha256})"
    for line in lines[1:]:
        assert line == line.lower() == " ".join(line.split()) and not line.startswith(("*", "+"))
        assert line[0] in ".xrc" and not re.search(r"[;$\"\\`]", line)
        if line.startswith("."):
            assert line.split()[0] in (".subckt", ".ends", ".param")
    assert lines.count(".ends udamp_ota") == 1


def test_unused_subckt_left_out():
    text = _check(CASES / "near" / "unused_subckt.spice").text
    assert "spare" not in text and "xm6 " in text


def test_normalised_reference_simulates_as_the_original(ol_at_typ, tmp_path):
    normalised = tmp_path / "udamp_ota.spice"
    normalised.write_text(netlist.check_file(REFERENCE, SPEC).text)
    figures = ol_at_typ({"original": REFERENCE, "normalised": normalised}, tmp_path)
    assert figures["original"].keys() >= {"gain_db", "ugb_hz", "pm_deg", "supply_current_a"}
    assert figures["normalised"] == figures["original"]


def test_near_misses_of_the_same_circuit_simulate_as_the_reference(ol_at_typ, tmp_path):
    duts = {"reference": REFERENCE}
    for name in SAME_CIRCUIT:
        duts[name] = tmp_path / f"{name}.spice"
        duts[name].write_text(_check(CASES / "near" / f"{name}.spice").text)
    figures = ol_at_typ(duts, tmp_path)
    for name in SAME_CIRCUIT:
        assert figures[name] == pytest.approx(figures["reference"], rel=1e-4), name


# ---- the kit ------------------------------------------------------------------------------------

def test_kit_devices_read_from_the_kits_files():
    facts = kitdevices.facts(SPEC)
    nodes = {name: len(d.nodes) for name, d in facts.devices.items()}
    assert nodes == {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2}
    assert all({"w", "l", "mm_ok"} <= d.params for d in facts.devices.values())
    assert {"ng", "as", "ad"} <= facts.devices["sg13_lv_nmos"].params and "b" in facts.devices["rppd"].params
    assert {"sg13g2_lv_nmos_vfbo", "rsh_rppd", "cap_carea"} <= facts.global_params
    assert "weff" in facts.params - facts.global_params and "weff" not in facts.devices["rppd"].params
    assert kitdevices.facts(SPEC) is facts


def test_unknown_kit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("UDAMP_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        netlist.check_file(REFERENCE, SPEC)
