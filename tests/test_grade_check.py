"""The netlist check's reading of what ngspice will do, held against ngspice itself: CR, LF and CRLF
line ends read alike with the same line in every rejection; every parameter the kit declares on an
allowed device in a class (drawn, pinned, layout, refused); m as a parallel count counted in the
device bound; parameter values computed in ngspice's scope before anything runs (circular
definitions, constant errors), the walk bounded by counts before it starts; and the expressions,
the scope rules and the m counts compared with ngspice's own evaluation of the same text."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from udamp import kit, sim, spec as specmod
from udamp.grade import kitdevices, netlist, params, semantics
from udamp.layout_checks import parse_subckt

SPEC = specmod.load()
CASES = Path(__file__).parent / "cases"
HOSTILE = sorted((CASES / "hostile").glob("*.spice"))
NEAR = sorted((CASES / "near").glob("*.spice"))
REFERENCE = sim.CELL_NETLIST
EXPECT = re.compile(r"\* expect: reject line (\d+): (.+)")
MAX_DEVICES, MAX_DEPTH = SPEC.grading.max_devices, SPEC.grading.max_depth
XCC = next(l for l in REFERENCE.read_text().splitlines() if l.startswith("XCc "))
XM6 = next(l for l in REFERENCE.read_text().splitlines() if l.startswith("XM6 "))
# the reference's kit devices, counted from its own lines (each at m=1)
REF_DEVICES = len(parse_subckt(REFERENCE).instances)


def _check(data: bytes, name: str = "") -> netlist.Checked:
    return netlist.check_bytes(data, SPEC, parasitics=name.startswith("pex_"))


def _rejected(data: bytes, name: str = "") -> netlist.Rejected:
    with pytest.raises(netlist.Rejected) as e:
        _check(data, name)
    return e.value


def _cell(*, before: str = "", extra: str = "", after: str = "", replace: tuple[str, str] = ("", "")) -> bytes:
    """The reference cell with lines before it, inside it (at its end) and after it, one line replaced."""
    text = REFERENCE.read_text()
    assert replace[0] in text
    text = text.replace(*replace) if replace[0] else text
    return (before + text.replace(".ends udamp_ota", extra + ".ends udamp_ota") + after).encode()


def _line(data: bytes, start: str) -> int:
    """The line of the first line that starts with `start`."""
    return next(n for n, line in enumerate(data.decode().split("\n"), 1) if line.startswith(start))


def _line_ends(data: bytes, end: bytes) -> bytes:
    return data.replace(b"\r\n", b"\n").replace(b"\n", end)


def _ngspice(deck: str, folder: Path) -> str:
    """ngspice -b on a deck with the kit's .spiceinit, HOME in the folder; its stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    env = {**kit.tool_env(), "HOME": str(folder)}
    proc = subprocess.run([kit.require_tool("ngspice"), "-b", "deck.cir"], cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    return proc.stdout + proc.stderr


XCC_LINE, CELL_LINE = _line(REFERENCE.read_bytes(), "XCc "), _line(REFERENCE.read_bytes(), ".subckt")
KIT_LIBS = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.option rshunt=1e12\n"


# ---- line ends -----------------------------------------------------------------------------------

@pytest.mark.parametrize("end", [b"\r", b"\r\n"], ids=["cr", "crlf"])
@pytest.mark.parametrize("path", NEAR, ids=lambda p: p.stem)
def test_near_miss_reads_alike_with_every_line_end(path, end):
    lf, other = _check(_line_ends(path.read_bytes(), b"\n"), path.name), _check(_line_ends(path.read_bytes(), end),
                                                                                 path.name)
    assert other.text.split("\n", 1)[1] == lf.text.split("\n", 1)[1] and other.devices == lf.devices


@pytest.mark.parametrize("end", [b"\r", b"\r\n"], ids=["cr", "crlf"])
@pytest.mark.parametrize("path", HOSTILE, ids=lambda p: p.stem)
def test_hostile_case_rejected_on_its_line_with_every_line_end(path, end):
    line, reason = EXPECT.fullmatch(path.read_bytes().split(b"\n", 1)[0].decode("utf-8", "replace")).groups()
    e = _rejected(_line_ends(path.read_bytes(), end), path.name)
    assert (e.line, reason in e.reason) == (int(line), True), str(e)


@pytest.mark.parametrize("end", [b"\n", b"\r", b"\r\n"], ids=["lf", "cr", "crlf"])
@pytest.mark.parametrize("bad, reason", [(b"\0", "NUL byte"), (b"\xff", "is not UTF-8"),
                                         (b"\x1b", "control character U+001B")])
def test_bytes_rejected_on_their_line_with_every_line_end(end, bad, reason):
    data = _line_ends(b"* one\n* two\n* three " + bad + b"\n", end) + _line_ends(REFERENCE.read_bytes(), end)
    e = _rejected(data)
    assert (e.line, reason in e.reason) == (3, True), str(e)


def test_a_lone_cr_inside_an_lf_file_ends_a_line():
    e = _rejected(_cell(replace=(XCC + "\n", XCC + "\r.control\n")))
    assert e.line == XCC_LINE + 1 and ".control" in e.reason


# ---- the class of every parameter the kit declares -------------------------------------------------

def test_every_parameter_the_kit_declares_on_an_allowed_device_has_a_class():
    facts = kitdevices.facts(SPEC)
    unclassified = [(d.name, p) for d in facts.devices.values() for p in sorted(semantics.device_params(d))
                    if semantics.param_class(p) is None]
    assert not unclassified
    tables = [semantics.DRAWN, semantics.PINNED, semantics.LAYOUT_PARAMS, semantics.REFUSED]
    assert sum(map(len, tables)) == len(set().union(*tables))      # one class each
    assert {"sf", "ic"} <= facts.devices["cap_cmim"].params and "sw_et" in facts.devices["rppd"].params
    assert {"sf", "ic", "sw_et"} <= set(semantics.REFUSED)


def test_a_kit_parameter_without_a_class_is_refused(monkeypatch):
    facts = kitdevices.facts(SPEC)
    nmos = facts.devices["sg13_lv_nmos"]
    new = nmos.__class__(nmos.name, nmos.nodes, nmos.params | {"knob"}, nmos.conduction, nmos.names | {"knob"})
    monkeypatch.setattr(kitdevices, "facts", lambda spec: facts.__class__(
        {**facts.devices, "sg13_lv_nmos": new}, facts.subckts, facts.params, facts.global_params, facts.files))
    data = _cell(replace=(XM6, XM6 + " knob=1"))
    e = _rejected(data)
    assert e.line == _line(data, "XM6 ") and "not classified" in e.reason


@pytest.mark.parametrize("name, value", [("sf", "1e-6"), ("ic", "1e10")])
def test_refused_knobs_are_refused_at_their_kit_default_too(name, value):
    e = _rejected(_cell(replace=(XCC, f"{XCC} {name}={value}")))
    assert e.line == XCC_LINE and semantics.REFUSED[name] in e.reason


def test_refused_knobs_move_the_model(tmp_path):
    """What the refusals say, measured: sf changes cap_cmim's capacitance, sw_et heats rppd, ic
    charges the capacitor before a transient."""
    deck = KIT_LIBS + """
V1 a 0 dc 0 ac 1
XC1 a 0 cap_cmim w=20u l=20u
V2 b 0 dc 0 ac 1
XC2 b 0 cap_cmim w=20u l=20u sf=2e-6
V3 c 0 dc 1
XR3 c 0 0 rppd w=0.5u l=2u b=0
V4 d 0 dc 1
XR4 d 0 0 rppd w=0.5u l=2u b=0 sw_et=1
R5 e 0 1meg
XC5 e 0 cap_cmim w=20u l=20u ic=0.6
.control
ac lin 1 1meg 1meg
print mag(i(v1)) mag(i(v2))
op
print i(v3) i(v4)
tran 1n 2n uic
print v(e)[0]
.endc
.end
"""
    out = _ngspice(deck, tmp_path)
    values = {k: float(v) for k, v in re.findall(r"^(\S+) = (\S+)", out, re.M)}
    assert values["mag(i(v2))"] < 0.5 * values["mag(i(v1))"]            # sf: another capacitor
    assert abs(values["i(v4)"] / values["i(v3)"] - 1) > 1e-3            # sw_et: another resistance
    assert values["v(e)[0]"] == pytest.approx(0.6)                       # ic: a charged capacitor


# ---- m: a parallel count, counted in the device bound ---------------------------------------------

def test_m_is_accepted_on_every_allowed_device_as_the_kits_symbols_write_it():
    near = CASES / "near" / "xschem_cap_m.spice"
    checked = _check(near.read_bytes())
    cc = next(l for l in near.read_text().splitlines() if l.startswith("XCc "))
    assert "m=2" in cc.split() and cc.lower() in checked.text.splitlines()
    assert checked.devices == REF_DEVICES + 1
    assert _check(_cell(replace=(XCC, XCC + " m=1"))).devices == REF_DEVICES


def test_m_counts_in_the_device_bound_just_inside_and_just_past():
    inside = 1 + MAX_DEVICES - REF_DEVICES
    assert _check(_cell(replace=(XCC, f"{XCC} m={inside}"))).devices == MAX_DEVICES
    e = _rejected(_cell(replace=(XCC, f"{XCC} m={inside + 1}")))
    assert e.line == CELL_LINE and f"holds {MAX_DEVICES + 1} kit devices" in e.reason
    assert _check((CASES / "near" / "devices_m_200.spice").read_bytes()).devices == MAX_DEVICES


@pytest.mark.parametrize("m, shown", [("0", "0"), ("-1", "-1"), ("0.5", "0.5"), ("{3/2}", "1.5"),
                                      ("{1/3*3+1e-6}", "1")])
def test_m_that_is_not_a_positive_integer_is_refused(m, shown):
    e = _rejected(_cell(replace=(XCC, f"{XCC} m={m}")))
    assert e.line == XCC_LINE and f"is {shown}: m is a parallel count, a positive integer" in e.reason


def test_m_within_rounding_of_an_integer_counts_as_that_integer():
    assert _check(_cell(replace=(XCC, XCC + " m={0.1*30}"))).devices == REF_DEVICES + 2


def test_m_on_a_subckt_instance_and_a_subckt_parameter_m_are_refused():
    helper = ".subckt dummies s params: k=1\nXMd s s s s sg13_lv_nmos w=1u l=1u m={k}\n.ends dummies\n"
    data = _cell(extra="Xd vss dummies m=2\n", after=helper)
    e = _rejected(data)
    assert e.line == _line(data, "Xd ") and "ngspice does not multiply a subckt" in e.reason
    data = _cell(after=helper.replace("k=1", "m=1"))
    e = _rejected(data)
    assert e.line == _line(data, ".subckt dummies") and "subckt parameter m shadows ngspice's instance multiplier" \
        in e.reason


def test_ngspice_takes_m_as_the_check_counts_it(tmp_path):
    """The facts the m rules rest on, measured: m on a kit device (cap_cmim too, which does not
    declare it) is a parallel count at any depth and through a helper's parameter; m on a subckt
    instance replaces the m of the devices inside instead of multiplying it (and, placed on one
    instance, takes the devices' own m away in every other instance of that subckt: c4x is c4's
    twin so that X3 keeps its 4)."""
    deck = KIT_LIBS + """
.subckt c4 p
XC1 p 0 cap_cmim w=10u l=10u m=4
.ends
.subckt c4x p
XC1 p 0 cap_cmim w=10u l=10u m=4
.ends
.subckt ck p params: k=1
XC1 p 0 cap_cmim w=10u l=10u m={k}
.ends
.subckt n4 d
XM1 d d 0 0 sg13_lv_nmos w=1u l=1u m=4
.ends
V1 a 0 dc 0 ac 1
XC1 a 0 cap_cmim w=10u l=10u
V2 b 0 dc 0 ac 1
XC2 b 0 cap_cmim w=5u l=10u m=2
V3 c 0 dc 0 ac 1
X3 c c4
V4 d 0 dc 0 ac 1
X4 d ck k=4
V5 e 0 dc 0 ac 1
X5 e c4x m=2
V6 f 0 dc 0.6
XM6 f f 0 0 sg13_lv_nmos w=1u l=1u
V7 g 0 dc 0.6
X7 g n4
.control
op
print i(v6) i(v7)
ac lin 1 1meg 1meg
print mag(i(v1)) mag(i(v2)) mag(i(v3)) mag(i(v4)) mag(i(v5))
.endc
.end
"""
    values = {k: abs(float(v)) for k, v in re.findall(r"^(\S+) = (\S+)", _ngspice(deck, tmp_path), re.M)}
    c1 = values["mag(i(v1))"]
    assert values["mag(i(v2))"] == pytest.approx(c1, rel=0.01)          # m=2 at half the area
    assert values["mag(i(v3))"] == pytest.approx(4 * c1, rel=1e-6)      # m=4 inside a subckt
    assert values["mag(i(v4))"] == pytest.approx(4 * c1, rel=1e-6)      # m={k} with k=4 given
    assert values["mag(i(v5))"] == pytest.approx(2 * c1, rel=1e-6)      # m=2 on the subckt: 2, not 8
    assert values["i(v7)"] == pytest.approx(4 * values["i(v6)"], rel=1e-6)


# ---- parameter values before any run ---------------------------------------------------------------

@pytest.mark.parametrize("before, line, reason", [
    (".param wa={wb}\n.param wb={wa}\n", 1, ".param wa={wb} is circular (wa -> wb -> wa)"),
    (".param wa={wb}\n.param wb={wc*2}\n.param wc={wa+1}\n", 1, "is circular (wa -> wb -> wc -> wa)"),
    (".param wa=1u\n.param wa={wa*2}\n", 2, ".param wa={wa*2} refers to itself"),
    (".param wa={1/0}\n", 1, "division by zero"),
    (".param wa={1u/(2u-2u)}\n", 1, "division by zero"),
    (".param wa={0^-1}\n", 1, "0 to a negative power"),
    (".param wa={sqrt(-1u)}\n", 1, "square root of a negative number"),
    (".param wa={log(0)}\n", 1, "logarithm of zero or a negative number"),
    (".param wa={ln(-1)}\n", 1, "logarithm of zero or a negative number"),
    (".param wa={pow(-8, 1/3)}\n", 1, "pow of a negative number to a non-integer power"),
    (".param wa={exp(710)}\n", 1, "not a finite number"),
    (".param wa={1e308*10}\n", 1, "not a finite number"),
    (".param wa=1e400\n", 1, "not a finite number"),
])
def test_circular_definitions_and_constant_errors_are_refused_on_their_line(before, line, reason):
    e = _rejected(_cell(before=before))
    assert (e.line, reason in e.reason) == (line, True), str(e)
    assert "circular parameter dependency" in e.reason or "inf or nan" in e.reason


def test_a_constant_error_is_found_per_instance_with_the_values_it_gives():
    helper = (".subckt pmirror in out vdd params: w=4u ng=1\n.param wfinger={w/(ng-2)}\n"
              "XMa in in vdd vdd sg13_lv_pmos w={w} l=1u ng={ng} m=1\n"
              "XMb out in vdd vdd sg13_lv_pmos w={w} l=1u ng={ng} m=1\n.ends pmirror\n")
    mirror = "\n".join(l for l in REFERENCE.read_text().splitlines() if l.startswith(("XM3 ", "XM4 ")))
    ok = _cell(replace=(mirror, "Xmir n1 x vdd pmirror w=8u ng=4"), after=helper)
    assert _check(ok).devices == REF_DEVICES
    e = _rejected(ok.replace(b"pmirror w=8u ng=4", b"pmirror w=8u ng=2"))
    assert e.line == _line(ok, ".param wfinger") and "(in xmir, subckt pmirror): division by zero" in e.reason


def test_subckt_instances_are_bounded_before_any_walk_just_inside_and_just_past(monkeypatch):
    limit = MAX_DEVICES * MAX_DEPTH
    empty = ".subckt e0 a\n.ends e0\n"
    inside = _cell(extra="".join(f"Xe{i} vss e0\n" for i in range(limit)), after=empty)
    assert _check(inside).devices == REF_DEVICES
    walked = []
    monkeypatch.setattr(params, "device_total", lambda *a: walked.append(a) or REF_DEVICES)
    e = _rejected(_cell(extra="".join(f"Xe{i} vss e0\n" for i in range(limit + 1)), after=empty))
    assert e.line == CELL_LINE and f"holds {limit + 1} subckt instances" in e.reason and not walked
    levels = empty + "".join(f".subckt e{i} a\n" + "".join(f"Xe{j} a e{i - 1}\n" for j in range(1000))
                             + f".ends e{i}\n" for i in range(1, 4))
    e = _rejected(_cell(extra="Xe vss e3\n", after=levels))
    assert "holds 1001001001 subckt instances" in e.reason and not walked


def test_a_long_chain_of_definitions_is_evaluated_without_deep_recursion():
    chain = ".param q0=4u\n" + "".join(f".param q{i}={{q{i - 1}*1}}\n" for i in range(1, 5000))
    data = _cell(before=chain, replace=(XM6, re.sub(r"\bw=\S+", "w=q4999", XM6)))
    assert _check(data).devices == REF_DEVICES
    e = _rejected(data.replace(b".param q0=4u", b".param q0={q4999}"))
    assert e.line == 1 and "is circular (q0 -> q4999 -> q4998 -> q4997 -> ... -> q2 -> q1 -> q0)" in e.reason


@pytest.mark.parametrize("value, reason", [
    ("{max(1u, 2u, 4u)}", "max() takes 2 arguments, not 3"), ("{sqrt(4u, 9u)}", "sqrt() takes 1 argument, not 2"),
    ("{2^+1}", "unexpected '+'"), ("{2^--1}", "more than one sign after ^")])
def test_expressions_ngspice_reads_as_nonsense_are_refused(value, reason):
    e = _rejected(_cell(replace=(XCC, f"XCc cz out cap_cmim w={value} l=25u")))
    assert e.line == XCC_LINE and reason in e.reason


EXPRESSIONS = ["2^3^2", "-2^2", "2*-3", "-2^-2", "2^-1^2", "(-2)^3", "(-8)^(1/3)", "(-2)^0.5", "pow(-2,3)",
               "pow(2,0.5)", "0^0", "-3^2+1", "10 - -2", "+-3", "--2", "8/2/2", "4/2*2", "1-2-3", "2*3^2",
               "log(100)", "ln(100)", "log10(100)", "exp(1)", "sqrt(2)", "floor(-2.5)", "ceil(-0.5)", "abs(-3)",
               "max(1,5)+min(1,5)", "1u*1meg", "1mil", "1.5k/3a", ".5u+5.u", "1e-3u", "exp(-1000)"]


def test_expressions_evaluate_as_ngspice_evaluates_them(tmp_path):
    lines = [f"V{i} n{i} 0 {{{e}}}\nR{i} n{i} 0 1" for i, e in enumerate(EXPRESSIONS)]
    deck = "* expressions\n" + "\n".join(lines) + "\n.control\nop\n" + "".join(
        f"print v(n{i})\n" for i in range(len(EXPRESSIONS))) + ".endc\n.end\n"
    got = {int(i): float(v) for i, v in re.findall(r"^v\(n(\d+)\) = (\S+)", _ngspice(deck, tmp_path), re.M)}
    ours = {i: params.evaluate(params.parse(f"{{{e}}}", e), lambda n: 0.0) for i, e in enumerate(EXPRESSIONS)}
    assert got.keys() == ours.keys()
    wrong = [(EXPRESSIONS[i], ours[i], got[i]) for i in ours if got[i] != pytest.approx(ours[i], rel=1e-6, abs=1e-30)]
    assert not wrong


# What ngspice's expanded deck holds per kit device: the model instance line and its parallel count
EXPANDED_DEVICE = re.compile(r"^\s*\d+ : (n\S*\.nsg13_lv_[np]mos|n\S*\.nr1|c\S*\.c1) .*$", re.M)
COUNT = re.compile(r"\b(?:m|mult)=\s*'?([-+0-9.e]+)")
SCOPES = """.param k=3 wmir=8u
.param wpair={wunit*5}
.param wunit=2u
.param wunit=4u
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XM6 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=4u ng=2 m=1
XM7 out nbias vss vss sg13_lv_nmos w=32u l=4u ng=8 m=1
XM1 n1 in_neg tail vss sg13_lv_nmos w=wpair l=4u ng=5 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=wpair l=4u ng=5 m=1
Xmir n1 x vdd pmirror wf={wmir/2}
XM9 out x vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=4
XRz x cz vss rppd w=0.5u l=6u b=0 m={k-2}
XCc cz out cap_cmim w=12.5u l=25u m=2
Xdyn vss padk k=5
Xtop vss pad
XMsw_b ibias en nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends udamp_ota
.subckt pmirror in out vdd params: w={wf*nf} nf=2 wf=1u lm=2u
.param lm=1u
XMa in in vdd vdd sg13_lv_pmos w={w} l={lm} ng={nf} m=1
XMb out in vdd vdd sg13_lv_pmos w={w} l={lm} ng={nf} m={nf/2}
.ends pmirror
.subckt pad s
XMd s s s s sg13_lv_nmos w=1u l=1u m={k}
XCd s s cap_cmim w=5u l=5u m={k*2}
.ends pad
.subckt padk s params: k=1
Xp s pad
.ends padk
"""


def test_scope_and_m_counts_agree_with_ngspice(tmp_path):
    """Forward references, the last of two definitions, defaults reading defaults, a .param over a
    default, values given per instance and a helper reading k from the instance that placed it
    (ngspice's dynamic scope: 5 there, 3 at the top level): the check's device count against the
    parallel counts in ngspice's own expanded deck."""
    checked = _check(SCOPES.encode())
    (tmp_path / "dut.spice").write_text(checked.text)
    deck = KIT_LIBS + ".include dut.spice\nXdut a b c d e f 0 udamp_ota\n.control\nlisting expand\n.endc\n.end\n"
    lines = [m.group() for m in EXPANDED_DEVICE.finditer(_ngspice(deck, tmp_path))]
    counts = [float(m[1]) if (m := COUNT.search(line)) else 1.0 for line in lines]
    assert len(counts) == 19
    # M9 m=4, Cc m=2, Rz m={k-2}=1, the pad under padk k=5 (5 + 10), the pad under the cell k=3 (3 + 6)
    assert checked.devices == sum(counts) == 15 + 3 + 1 + 0 + 15 + 9


# ---- simulated: the near cases of the reference's circuit, and the xschem view ----------------------

def test_near_cases_of_the_reference_circuit_simulate_as_it(ol_at_typ, tmp_path):
    """m=2 at half the Miller cap's width, m=4 at a quarter of M9, and the scope rules of
    param_scopes: the reference's circuit, so its figures."""
    duts = {"reference": REFERENCE}
    for name in ("xschem_cap_m", "m_parallel", "param_scopes"):
        duts[name] = tmp_path / f"{name}.spice"
        duts[name].write_text(_check((CASES / "near" / f"{name}.spice").read_bytes()).text)
    figures = ol_at_typ(duts, tmp_path)
    assert figures["reference"].keys() >= {"gain_db", "ugb_hz", "pm_deg"}
    assert figures["param_scopes"] == pytest.approx(figures["reference"], rel=1e-6)
    # four devices of eight fingers have more outer junctions than one of 32; two caps of half the
    # width the same area and a little more perimeter: close, and far from a factor of m
    assert figures["m_parallel"] == pytest.approx(figures["reference"], rel=1e-2)
    assert figures["xschem_cap_m"] == pytest.approx(figures["reference"], rel=1e-2)

