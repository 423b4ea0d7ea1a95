"""The op-amp's xschem views (udamp.views.schematic): cells/udamp_ota.sch netlisted by xschem and
compared with cells/udamp_ota.spice by netgen under the kit's setup (a match, the planted resize,
each side of the setup's 1 % tolerance, garbled inputs); the pins of cells/udamp_ota.sym against
the spec; the open-loop bench drawn around the symbol (benches/ol_xschem.sch) against `ol` on the
cell. The judges are also held on hand-made netgen outputs. Key lines go to build/ci/views_schematic.txt."""
import re
import time
from pathlib import Path

import pytest

from udamp import patches, sim, spec as specmod
from udamp.layout_checks import parse_subckt
from udamp.views import schematic as views

REPO = Path(__file__).resolve().parents[1]
SPEC = specmod.load()
REPORT = REPO / "build" / "ci" / "views_schematic.txt"
SECTIONS: dict[str, str] = {}
KIT_DEVICES = {"rppd", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
PININFO = {"input": "I", "output": "O", "inout": "B"}


def _keep(section: str, text: str) -> None:
    """One section of the CI report; the file holds every section this run has written so far."""
    SECTIONS[section] = text.rstrip()
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("".join(f"== {k}\n{v}\n\n" for k, v in SECTIONS.items()))


def _timed(f, *args):
    t0 = time.monotonic()
    out = f(*args)
    return out, time.monotonic() - t0


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory) -> Path:
    """xschem's netlist of the cell's schematic, made once for the tests that edit a copy of it."""
    return views.netlist(views.CELL_SCHEMATIC, tmp_path_factory.mktemp("xschem"))


def _copy_sch(tmp_path: Path, edit=None) -> Path:
    """A copy of cells/udamp_ota.sch with its .sym beside it, edit(text) applied (it must change it)."""
    text = views.CELL_SCHEMATIC.read_text()
    changed = edit(text) if edit else text
    assert edit is None or changed != text, "the edit did not change the schematic"
    folder = tmp_path / "cells"
    folder.mkdir(parents=True)
    (folder / "udamp_ota.sym").write_text(views.CELL_SYMBOL.read_text())
    (folder / "udamp_ota.sch").write_text(changed)
    return folder / "udamp_ota.sch"


def _device_lines(text: str, name: str) -> list[str]:
    """The C line of device `name` in a schematic written by scripts/make_schematic.py and the label
    lines of its pins, which follow it."""
    lines = text.splitlines()
    start = next(k for k, l in enumerate(lines) if re.search(rf"\{{name={name} ", l))
    end = next((k for k in range(start + 1, len(lines)) if not lines[k].startswith("C {lab_pin.sym}")), len(lines))
    return lines[start:end]


# --- the compare --------------------------------------------------------------------------------

def test_the_schematic_matches_the_cell_by_netgen(tmp_path):
    step, elapsed = _timed(views.check, views.CELL_SCHEMATIC, tmp_path)
    out = (tmp_path / "netgen" / "netgen_lvs.out").read_text()
    assert step.passed and step.reported, step.detail
    assert re.search(r"^Final result: Circuits match uniquely\.\n\.?\n", out, re.M)
    # netgen saw every device of the cell as a device of its kit class, on both sides
    per_model: dict[str, int] = {}
    for inst in parse_subckt(sim.CELL_NETLIST, views.CELL).instances:
        per_model[inst.model] = per_model.get(inst.model, 0) + 1
    assert set(per_model) == KIT_DEVICES <= views.kit_devices(views.netgen_setup().read_text())
    for model, n in per_model.items():
        assert re.search(rf"^{model} \({n}(->\d+)?\)\s*\|{model} \({n}(->\d+)?\)", out, re.M), model
    key = [l for l in out.splitlines() if re.match(r"(Final result|Number of (devices|nets)|\w+ \(\d)", l)]
    _keep("compare: cells/udamp_ota.sch (xschem) against cells/udamp_ota.spice (netgen, kit setup)",
          f"{step.detail}\n" + "\n".join(key) + f"\nxschem + netgen: {elapsed:.2f} s")


def test_the_planted_resize_fails_the_compare_naming_the_device(tmp_path):
    patch = patches.path_of("sch_resized")
    (copy,) = patches.apply(patch, tmp_path / "copy")
    step, elapsed = _timed(views.check, copy, tmp_path / "check")
    assert not step.passed and step.reported, step.detail
    assert re.search(r"\bM1 \(sg13_lv_nmos\) l 4\.045e-06 against 4e-06 \(delta=1\.12%, cutoff=1%\)", step.detail), \
        step.detail
    _keep("planted fault sch_resized (M1 l 4 um -> 4.045 um)",
          f"{patch.read_text().splitlines()[0]}\n{step.detail}\n{elapsed:.2f} s")


# Each side of the setup's tolerance (1 % of the two values' mean) on W and on L, just inside and
# just past: M1's L of 4 um and M9's W of 128 um.
EDGES = [("XM1 ", "l=4u", "l=4.04u", True), ("XM1 ", "l=4u", "l=4.045u", False),
         ("XM1 ", "l=4u", "l=3.965u", True), ("XM1 ", "l=4u", "l=3.96u", False),
         ("XM9 ", "w=128u", "w=129.25u", True), ("XM9 ", "w=128u", "w=129.3u", False),
         ("XM9 ", "w=128u", "w=126.75u", True), ("XM9 ", "w=128u", "w=126.7u", False)]
EDGE_LINES: list[str] = []


@pytest.mark.parametrize("device, old, new, matches", EDGES, ids=[f"{d.strip()}_{n}" for d, _, n, _ in EDGES])
def test_the_tolerance_of_the_kit_setup_on_each_side(cell_netlist, tmp_path, device, old, new, matches):
    lines = cell_netlist.read_text().splitlines()
    (k,) = [i for i, l in enumerate(lines) if l.startswith(device)]
    assert f" {old} " in lines[k]
    lines[k] = lines[k].replace(f" {old} ", f" {new} ")
    edited = tmp_path / "udamp_ota.spice"
    edited.write_text("\n".join(lines) + "\n")
    step = views.compare(edited, sim.CELL_NETLIST, views.CELL, tmp_path / "netgen")
    assert step.reported and step.passed == matches, step.detail
    if not matches:
        assert f"{device[1:].strip()} (sg13_lv_" in step.detail and f" {new[0]} " in step.detail, step.detail
    EDGE_LINES.append(f"{device.strip()} {old} -> {new}: {'match' if step.passed else step.detail}")
    _keep("each side of the kit setup's 1 % (netgen)", "\n".join(EDGE_LINES))


def test_a_relative_folder_is_taken_from_the_working_directory(tmp_path, monkeypatch):
    """The tools run inside their folders: a relative folder must not land below itself."""
    monkeypatch.chdir(tmp_path)
    step = views.check(views.CELL_SCHEMATIC, Path("rel"))
    assert step.passed, step.detail
    assert (tmp_path / "rel" / "netgen" / "netgen_lvs.out").is_file()
    assert (tmp_path / "rel" / "xschem" / "udamp_ota.spice").is_file()


# --- garbled input ------------------------------------------------------------------------------

def test_a_missing_schematic_gives_no_verdict(tmp_path):
    missing = tmp_path / "udamp_ota.sch"
    step = views.check(missing, tmp_path / "check")
    assert not step.passed and not step.reported and str(missing) in step.detail
    with pytest.raises(views.ViewError, match=re.escape(str(missing))):
        views.netlist(missing, tmp_path / "xschem")


def test_a_netlist_without_the_subckt_is_refused(cell_netlist, tmp_path):
    renamed = tmp_path / "udamp_ota.spice"
    renamed.write_text(re.sub(r"(?m)^\.subckt udamp_ota\b", ".subckt udamp_ota_core", cell_netlist.read_text()))
    with pytest.raises(views.ViewError, match=re.escape(str(renamed))):
        views.subckt_ports(renamed, views.CELL)
    step = views.compare(renamed, sim.CELL_NETLIST, views.CELL, tmp_path / "netgen")
    assert not step.passed and not step.reported, step.detail
    assert "no output" in step.detail


def test_a_schematic_whose_symbol_is_missing_is_refused(tmp_path):
    """xschem writes an instance whose symbol it cannot find as a comment and exits 0."""
    bench = tmp_path / "ol_xschem.sch"
    bench.write_text(views.DRAWN_OL.read_text().replace("{udamp_ota.sym}", "{udamp_ota_gone.sym}"))
    with pytest.raises(views.ViewError, match="IS MISSING"):
        views.run_drawn(SPEC, bench, "typ", 27.0, tmp_path / "runs")


def test_a_netgen_output_cut_before_its_final_result_gives_no_verdict(cell_netlist, tmp_path):
    out = views.run_netgen(cell_netlist, sim.CELL_NETLIST, views.CELL, tmp_path)
    text = out.read_text()
    cut = text[:text.index("Final result")]
    step = views.judge_netgen(cut, views.CELL, KIT_DEVICES)
    assert not step.passed and not step.reported and "no Final result" in step.detail
    assert views.judge_netgen(text, views.CELL, KIT_DEVICES).passed


def _swap_m4_drain_and_gate(text: str) -> str:
    """M4's drain label (x) and gate label (n1) exchanged: two terminals of one device swapped."""
    block = _device_lines(text, "M4")
    swapped = [l.replace("lab=x}", "lab=@}").replace("lab=n1}", "lab=x}").replace("lab=@}", "lab=n1}") for l in block]
    return text.replace("\n".join(block), "\n".join(swapped))


def _remove_m9(text: str) -> str:
    return text.replace("\n".join(_device_lines(text, "M9")) + "\n", "")


@pytest.mark.parametrize("edit, names", [
    (_swap_m4_drain_and_gate, [r"instance sg13_lv_pmos:M4", r"net (x|n1)"]),
    (_remove_m9, [r"sg13_lv_pmos 4 against 5", r"instance sg13_lv_pmos:M9"]),
    (lambda t: t.replace("{name=M1 l=4u w=20u ng=4 ", "{name=M1 l=4u w=20u ng=2 "), [r"XM1 ng 2 against 4"]),
    (lambda t: t.replace("{name=Rz w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 ",
                         "{name=Rz w=0.5u l=14u model=rppd body=vss spiceprefix=X b=2 "), [r"XRz b 2 against 0"]),
    (lambda t: t.replace("{name=Cc model=cap_cmim w=27u l=27u ", "{name=Cc model=cap_cmim w=54u l=13.5u "),
     [r"XCc w 54u against 27u", r"XCc l 13.5u against 27u"]),
], ids=["m4_drain_gate_swapped", "m9_removed", "m1_ng", "rz_bends", "cc_shape_same_area"])
def test_a_garbled_schematic_fails_naming_what_differs(tmp_path, edit, names):
    step = views.check(_copy_sch(tmp_path, edit), tmp_path / "check")
    assert not step.passed and step.reported, step.detail
    for name in names:
        assert re.search(name, step.detail), (name, step.detail)


def test_a_schematic_whose_symbol_swaps_two_ports_fails_though_netgen_matches(tmp_path):
    """netgen matches ports by name; the order of the .subckt line, set by the .sym, is held apart."""
    sch = _copy_sch(tmp_path)
    sym = sch.with_suffix(".sym")
    lines = sym.read_text().splitlines()
    a, b = (k for k, l in enumerate(lines) if l.startswith("B 5") and re.search(r"name=(in_pos|in_neg) ", l))
    lines[a], lines[b] = lines[b], lines[a]
    sym.write_text("\n".join(lines) + "\n")
    step = views.check(sch, tmp_path / "check")
    assert not step.passed and step.reported
    assert "ports in_neg in_pos out" in step.detail and "Circuits match uniquely" in step.detail


# --- the symbol ---------------------------------------------------------------------------------

def test_the_symbol_pins_follow_the_spec_in_order_and_direction(cell_netlist):
    pins = views.symbol_pins(views.CELL_SYMBOL)
    assert pins == [(p, views.XSCHEM_DIR[SPEC.pins[p].direction]) for p in SPEC.ports]
    step = views.judge_symbol_pins(pins, SPEC)
    assert step.passed, step.detail
    # xschem's .subckt line follows the symbol, and so the spec; its PININFO gives the directions
    assert views.subckt_ports(cell_netlist, views.CELL) == [p for p, _ in pins] == list(SPEC.ports)
    info = re.search(r"^\*\.PININFO (.*)$", cell_netlist.read_text(), re.M).group(1).split()
    assert info == [f"{p}:{PININFO[SPEC.pins[p].direction]}" for p in SPEC.ports]
    _keep("symbol cells/udamp_ota.sym", f"{step.detail}\nxschem: .subckt udamp_ota {' '.join(SPEC.ports)}")


def test_symbol_pins_read_the_order_xschem_netlists(tmp_path):
    """With sim_pinnumber on every pin xschem sorts by it: a copy numbering the pins backwards
    netlists backwards, and symbol_pins reads the same order."""
    sch = _copy_sch(tmp_path)
    sym = sch.with_suffix(".sym")
    n = iter(range(len(SPEC.ports), 0, -1))
    sym.write_text(re.sub(r"(?m)^(B 5 .*\{name=\S+) dir=", lambda m: f"{m.group(1)} sim_pinnumber={next(n)} dir=",
                          sym.read_text()))
    pins = [p for p, _ in views.symbol_pins(sym)]
    assert pins == list(reversed(SPEC.ports))
    assert views.subckt_ports(views.netlist(sch, tmp_path / "xschem"), views.CELL) == pins
    step = views.judge_symbol_pins(views.symbol_pins(sym), SPEC)
    assert not step.passed and "pin 1 is vss" in step.detail


def _sym_copy(tmp_path: Path, edit) -> Path:
    text = views.CELL_SYMBOL.read_text()
    sym = tmp_path / "udamp_ota.sym"
    sym.write_text(edit(text))
    assert sym.read_text() != text
    return sym


def test_a_symbol_with_two_pins_swapped_fails(tmp_path):
    def swap(text):
        lines = text.splitlines()
        a, b = (k for k, l in enumerate(lines) if l.startswith("B 5") and re.search(r"name=(vdd|vss) ", l))
        lines[a], lines[b] = lines[b], lines[a]
        return "\n".join(lines) + "\n"
    step = views.judge_symbol_pins(views.symbol_pins(_sym_copy(tmp_path, swap)), SPEC)
    assert not step.passed
    assert "pin 6 is vss dir=inout, the spec's vdd" in step.detail and "pin 7 is vdd" in step.detail
    assert step.detail.count("pin ") == 2, step.detail


@pytest.mark.parametrize("port, wrong", [("en", "out"), ("out", "in"), ("vss", "in")])
def test_a_symbol_with_one_direction_wrong_fails_on_that_pin_alone(tmp_path, port, wrong):
    right = views.XSCHEM_DIR[SPEC.pins[port].direction]
    sym = _sym_copy(tmp_path, lambda t: t.replace(f"{{name={port} dir={right}}}", f"{{name={port} dir={wrong}}}"))
    step = views.judge_symbol_pins(views.symbol_pins(sym), SPEC)
    k = SPEC.ports.index(port) + 1
    assert not step.passed and step.detail == f"pin {k} is {port} dir={wrong}, the spec's {port} dir={right}"


def test_a_garbled_symbol_is_refused(tmp_path):
    with pytest.raises(views.ViewError, match="no symbol"):
        views.symbol_pins(tmp_path / "gone.sym")
    no_pins = _sym_copy(tmp_path, lambda t: re.sub(r"(?m)^B 5 .*\n", "", t))
    with pytest.raises(views.ViewError, match="no pins"):
        views.symbol_pins(no_pins)
    some = _sym_copy(tmp_path, lambda t: t.replace("{name=en dir=in}", "{name=en sim_pinnumber=1 dir=in}"))
    with pytest.raises(views.ViewError, match="sim_pinnumber on 1 of 7 pins"):
        views.symbol_pins(some)
    short = _sym_copy(tmp_path, lambda t: re.sub(r"(?m)^B 5 .*name=vss.*\n", "", t))
    step = views.judge_symbol_pins(views.symbol_pins(short), SPEC)
    assert not step.passed and "6 pins, the spec has 7 ports" in step.detail


# --- the drawn bench ----------------------------------------------------------------------------

def _elements(text: str) -> list[str]:
    """A deck's top-level element lines (no comments, dot lines, control block or subckts), m=1 dropped."""
    body = re.sub(r"(?ms)^\.control.*?^\.endc|^\.subckt.*?^\.ends", "", text)
    return sorted(" ".join(w for w in l.split() if w.lower() != "m=1") for l in body.splitlines()
                  if l.strip() and l.strip()[0] not in "*.+")


def _control(text: str) -> str:
    return re.search(r"(?ms)^\.control$.*?^\.endc$", text).group(0)


# ngspice's echo prints 6 significant digits; the same circuit in the same solver gives the same
# digits (a change in the element order could move the last one). What the comparison must catch
# is far larger: on ol at typ 27 C, Cc of twice the area took the UGB from 19.3 to 10.7 MHz, M9 of
# twice the width moved the gain by 2.2 dB and the UGB by 1.8 %, and swapped inputs latch the loop,
# which the validity rules give no gain or UGB for.
SAME_CIRCUIT_REL = 1e-5


def test_the_drawn_bench_gives_the_figures_of_ol_on_the_cell(tmp_path):
    drawn, t_drawn = _timed(views.run_drawn, SPEC, views.DRAWN_OL, "typ", 27.0, tmp_path / "drawn")
    (point,) = sim.plan(SPEC, "ol", ["typ"], [27.0])
    ol, t_ol = _timed(sim.run_point, SPEC, point, tmp_path / "ol")
    assert not drawn.error and not ol.error, (drawn.error, ol.error)
    for figure in ("gain_db", "ugb_hz"):
        assert drawn.figures[figure] == pytest.approx(ol.figures[figure], rel=SAME_CIRCUIT_REL), figure
    deck = (drawn.folder / "bench.cir").read_text()
    # the DUT in the deck is the symbol's schematic, defined once; the setup includes no DUT
    assert re.search(rf"^\*\* sch_path: {re.escape(str(views.CELL_SCHEMATIC))}\n\.subckt udamp_ota ", deck, re.M)
    assert views.deck_problem(deck, (drawn.folder / "setup.spice").read_text()) is None
    assert str(sim.CELL_NETLIST) not in (drawn.folder / "setup.spice").read_text()
    # the same sources, loop, load and analysis as benches/ol.cir
    ol_text = sim.bench_path("ol").read_text()
    assert _elements(deck) == _elements(ol_text)
    assert _control(deck) == _control(ol_text)
    rows = "\n".join(f"{f:<10} drawn {drawn.figures[f]:.6g}  ol {ol.figures[f]:.6g}"
                     for f in ("gain_db", "ugb_hz", "pm_deg"))
    _keep("drawn bench benches/ol_xschem.sch against ol on cells/udamp_ota.spice, typ 27 C",
          f"{rows}\nxschem + ngspice {t_drawn:.2f} s, ol {t_ol:.2f} s")


def test_a_deck_that_would_define_the_cell_twice_is_refused():
    deck, setup = ".include setup.spice\n.subckt udamp_ota a b\n.ends\n", "* setup\n"
    assert views.deck_problem(deck, setup) is None
    assert "defined 2 times" in views.deck_problem(deck, setup + ".subckt udamp_ota a b\n.ends\n")
    assert "includes" in views.deck_problem(deck + f".include {sim.CELL_NETLIST}\n", setup)
    assert "defined 0 times" in views.deck_problem(".include setup.spice\n", setup)
    assert "includes nothing" in views.deck_problem(".subckt udamp_ota a b\n.ends\n", setup)


# --- the netgen judge on hand-made outputs ------------------------------------------------------

def _netgen_out(rows: str, after: str, final: str) -> str:
    """A netgen lvs output of udamp_ota shaped as netgen 1.5 writes it."""
    return ("Subcircuit summary:\n"
            "Circuit 1: udamp_ota                       |Circuit 2: udamp_ota                       \n"
            "-------------------------------------------|-------------------------------------------\n"
            f"{rows}"
            "---------------------------------------------------------------------------------------\n"
            f"{after}\nFinal result: {final}\n")


MATCHED_ROWS = ("sg13_lv_nmos (3->2)                         |sg13_lv_nmos (3->2)                       \n"
                "cap_cmim (1)                                |cap_cmim (1)                              \n"
                "Number of devices: 3                        |Number of devices: 3                      \n"
                "Number of nets: 5                           |Number of nets: 5                         \n")


def test_judge_passes_a_unique_match():
    step = views.judge_netgen(_netgen_out(MATCHED_ROWS, "Netlists match uniquely.", "Circuits match uniquely.\n.\n"),
                              "udamp_ota", KIT_DEVICES)
    assert step.passed and step.reported
    assert "3 against 3 devices, 5 against 5 nets" in step.detail and "sg13_lv_nmos 3->2/3->2" in step.detail


def test_judge_fails_a_property_error_naming_device_and_property():
    after = ("Netlists match uniquely with property errors.\n"
             "sg13_lv_nmos:M2 vs. sg13_lv_nmos:M2:\n"
             " l circuit1: 4.1e-06   circuit2: 4e-06   (delta=2.47%, cutoff=1%)\n")
    final = "Circuits match uniquely.\nProperty errors were found.\n"
    step = views.judge_netgen(_netgen_out(MATCHED_ROWS, after, final), "udamp_ota", KIT_DEVICES)
    assert not step.passed and step.reported
    assert "M2 (sg13_lv_nmos) l 4.1e-06 against 4e-06 (delta=2.47%, cutoff=1%)" in step.detail


def test_judge_fails_a_device_count_mismatch():
    rows = ("sg13_lv_nmos (2)                            |sg13_lv_nmos (3) **Mismatch**             \n"
            "Number of devices: 2 **Mismatch**           |Number of devices: 3 **Mismatch**         \n"
            "Number of nets: 5                           |Number of nets: 5                         \n")
    after = ("DEVICE mismatches: Class fragments follow (with node fanout counts):\n"
             "(no matching instance)                     |Instance: sg13_lv_nmos:M7                 \n"
             "Netlists do not match.")
    step = views.judge_netgen(_netgen_out(rows, after, "Netlists do not match.\n"), "udamp_ota", KIT_DEVICES)
    assert not step.passed and step.reported
    assert "sg13_lv_nmos 2 against 3" in step.detail and "instance sg13_lv_nmos:M7" in step.detail
    assert "2 against 3 devices" in step.detail


def test_judge_fails_a_net_mismatch_naming_the_nets():
    after = ("NET mismatches: Class fragments follow (with fanout counts):\n"
             "Net: n1                                    |Net: n1                                   \n"
             "  sg13_lv_pmos/2 = 1                       |  sg13_lv_pmos/2 = 2                      \n"
             "Net: x                                     |Net: x                                    \n"
             "Netlists do not match.")
    step = views.judge_netgen(_netgen_out(MATCHED_ROWS, after, "Netlists do not match.\n"), "udamp_ota", KIT_DEVICES)
    assert not step.passed and step.reported and "net n1; net x" in step.detail


def test_judge_fails_a_pin_mismatch_after_a_match_of_the_netlists():
    after = ("Netlists match uniquely.\n\nSubcircuit pins:\n"
             "in_pos                                     |in_neg **Mismatch**                       \n"
             "in_neg                                     |in_pos **Mismatch**                       \n")
    step = views.judge_netgen(_netgen_out(MATCHED_ROWS, after, "Top level cell failed pin matching.\n"),
                              "udamp_ota", KIT_DEVICES)
    assert not step.passed and "pin in_neg; pin in_pos" in step.detail


@pytest.mark.parametrize("final", ["Circuits match with 2 symmetries.\n",
                                   "Circuits match uniquely with port errors.\n", "Subcell(s) failed matching.\n"])
def test_judge_passes_nothing_but_a_unique_match(final):
    step = views.judge_netgen(_netgen_out(MATCHED_ROWS, "", final), "udamp_ota", KIT_DEVICES)
    assert not step.passed and step.reported


def test_judge_fails_a_black_box_and_an_empty_cell():
    rows = MATCHED_ROWS.replace("cap_cmim (1)      ", "udamp_core (1)    ")
    rows = rows.replace("|cap_cmim (1)  ", "|udamp_core (1)")
    step = views.judge_netgen(_netgen_out(rows, "", "Circuits match uniquely.\n.\n"), "udamp_ota", KIT_DEVICES)
    assert not step.passed and "udamp_core: no kit device" in step.detail
    empty = ("Number of devices: 0                        |Number of devices: 0                      \n"
             "Number of nets: 0                           |Number of nets: 0                         \n")
    step = views.judge_netgen(_netgen_out(empty, "", "Circuits match uniquely.\n.\n"), "udamp_ota", KIT_DEVICES)
    assert not step.passed and "nothing to match" in step.detail


@pytest.mark.parametrize("text, why", [
    ("", "no Final result"),
    (_netgen_out(MATCHED_ROWS, "", "Circuits match uniquely.\n.\n").split("Final result")[0], "no Final result"),
    ("Final result: Circuits match uniquely.\n.\n", "no summary of udamp_ota"),
    (_netgen_out(MATCHED_ROWS, "", "\n"), "no Final result"),
], ids=["empty", "cut_before_final", "no_summary", "final_empty"])
def test_judge_gives_no_verdict_without_final_result_or_summary(text, why):
    step = views.judge_netgen(text, "udamp_ota", KIT_DEVICES)
    assert not step.passed and not step.reported and why in step.detail
