"""The op-amp's LEF view: `make lef` writes it from the GDS (signoff/lef_write.py), KLayout reads it
back (signoff/lef_facts.py) and udamp.views.lef holds it against the GDS facts. The committed view
(cells/udamp_ota.lef) is the file make writes, byte for byte. Two planted patches (a port's label
left out, a pin shape moved one grid step) must fail; the judge's cases run on facts made here,
each just past its limit with the other pins passing; garbled input gives no verdict."""
import copy
import json
import os
import subprocess
import time

import pytest

from udamp import kit, layout_flow, patches, spec as specmod
from udamp.spec import REPO
from udamp.views import lef

SPEC = specmod.load()
BUILD = REPO / "build"
LEF = BUILD / "udamp_ota.lef"
GDS_FACTS = BUILD / layout_flow.GDS_FACTS
COMMITTED = REPO / "cells" / "udamp_ota.lef"
GRID = lef.GRID_UM
SUMMARY = REPO / "build" / "ci"
REPORT: dict[str, str] = {}
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")   # the Makefile's default


def _keep(section: str, text: str) -> None:
    """build/ci/views_lef.txt, rewritten with each section a test adds (in the order they ran)."""
    REPORT[section] = text.rstrip()
    SUMMARY.mkdir(parents=True, exist_ok=True)
    (SUMMARY / "views_lef.txt").write_text("\n".join(f"== {k}\n{v}" for k, v in REPORT.items()) + "\n\n")


def _timed(fn, *args):
    t0 = time.monotonic()
    out = fn(*args)
    return out, time.monotonic() - t0


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """`make lef-check` in build/ (redrawing a stale GDS), then the read-back and judge again
    through udamp.views.lef.check."""
    logs = tmp_path_factory.mktemp("make_lef")
    proc, t_make = _timed(layout_flow.run_make, "lef-check", logs, {})
    step, t_check = _timed(lef.check, LEF, GDS_FACTS, logs / "check")
    return proc, step, t_make, t_check


def test_make_lef_writes_the_committed_view_and_it_holds_against_the_gds(made):
    proc, step, t_make, t_check = made
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert step.reported and step.passed, step.detail
    facts = lef.read_lef_facts(BUILD / lef.LEF_FACTS)
    drawn = "the GDS redrawn first" if "-r layout/udamp_ota.py" in proc.stdout else "the GDS up to date"
    _keep("make lef-check (build/udamp_ota.lef against build/udamp_ota_facts.json)",
          f"{LEF.stat().st_size} bytes; make lef-check {t_make:.1f} s ({drawn}), "
          f"read-back and judge {t_check:.1f} s\n{lef.summary(facts)}\nlef: PASS: {step.detail}")
    assert COMMITTED.read_bytes() == LEF.read_bytes(), (
        "cells/udamp_ota.lef differs from the LEF `make lef` writes from the current GDS: "
        "run `make lef` and copy build/udamp_ota.lef to cells/udamp_ota.lef")


# ---------------------------------------------------------------- planted faults

def _draw_faulted(name, tmp_path):
    """The patch applied to a copy of layout/, the GDS drawn from the copy and the LEF written
    from it in a scratch build folder: (make lef's result, the scratch folder, its GDS facts)."""
    copy_root, scratch = tmp_path / "copy", tmp_path / "build"
    patches.apply(patches.path_of(name), copy_root, tree=("layout",))
    script = copy_root / "layout" / "udamp_ota.py"
    variables = {"BUILD": scratch, "LAYOUT_PY": script}
    gds = layout_flow.run_make("gds", scratch, variables)
    assert gds.returncode == 0, gds.stdout[-2000:] + gds.stderr[-2000:]
    assert f"-r {script} " in gds.stdout, "the GDS was not drawn by the patched copy"
    made_lef = layout_flow.run_make("lef", scratch, variables)
    return made_lef, scratch, layout_flow.read_facts(scratch / layout_flow.GDS_FACTS)


def _top(facts):
    return layout_flow.top_cell(facts, SPEC.cell)


def _without_pins(text: str, names: set[str]) -> str:
    """The LEF text less the PIN blocks of the named ports (what a writer that drops them gives)."""
    out, skip = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and words[1] in names:
            skip = words[1]
        if skip is None:
            out.append(line)
        elif words == ["END", skip]:
            skip = None
    return "\n".join(out) + "\n"


def test_a_port_label_left_out_is_refused_by_the_writer_and_failed_by_the_check(made, tmp_path):
    """The writer refuses (exit 2, naming en) and leaves no LEF, so the check has no verdict; the
    LEF a silent writer would give (en's PIN dropped) fails the check naming en; a LEF with no PIN
    at all fails with the Magic message."""
    made_lef, scratch, facts = _draw_faulted("lef_no_label", tmp_path)
    assert layout_flow.port_problem(_top(facts), "en"), "the patched copy still labels en"
    assert made_lef.returncode != 0 and "port(s) en of udamp_ota" in made_lef.stderr, made_lef.stderr
    assert not (scratch / "udamp_ota.lef").exists()
    refused = lef.check(scratch / "udamp_ota.lef", GDS_FACTS, tmp_path / "refused")
    assert not refused.passed and not refused.reported, refused
    silent = tmp_path / "silent.lef"
    silent.write_text(_without_pins(COMMITTED.read_text(), {"en"}))
    dropped = lef.check(silent, GDS_FACTS, tmp_path / "silent")
    assert not dropped.passed and dropped.reported and dropped.detail == "port en has no PIN", dropped.detail
    magic = tmp_path / "magic.lef"
    magic.write_text(_without_pins(COMMITTED.read_text(), set(SPEC.ports)))
    none = lef.check(magic, GDS_FACTS, tmp_path / "magic")
    assert not none.passed and none.detail == lef.MAGIC_NO_PIN, none.detail
    writer_says = [line for line in made_lef.stderr.splitlines() if "lef_write: error" in line]
    no_lef = refused.detail.replace(str(tmp_path), "<scratch>")
    _keep("fault lef_no_label (en's label left out)",
          f"writer: {writer_says[0] if writer_says else made_lef.stderr[-300:]}\n"
          f"check of the missing LEF: reported={refused.reported}: {no_lef}\n"
          f"check of the LEF without en's PIN: {dropped.detail}\n"
          f"check of a LEF without any PIN: {none.detail}")


def test_a_pin_shape_moved_one_grid_step_fails_naming_the_pin(made, tmp_path):
    made_lef, scratch, facts = _draw_faulted("lef_pin_shifted", tmp_path)
    (before,) = lef.gds_pin_shapes(_top(layout_flow.read_facts(GDS_FACTS)), "out")["Metal4"]
    (after,) = lef.gds_pin_shapes(_top(facts), "out")["Metal4"]
    assert after == pytest.approx([before[0], before[1] + GRID, before[2], before[3] + GRID]), (before, after)
    assert made_lef.returncode == 0, made_lef.stdout[-2000:] + made_lef.stderr[-2000:]
    step = lef.check(scratch / "udamp_ota.lef", GDS_FACTS, tmp_path / "check")
    assert step.reported and not step.passed, step.detail
    assert step.detail.startswith("PIN out on Metal4, placed") and "\n" not in step.detail, step.detail
    assert "off by (+0.000, +0.005, +0.000, +0.005)" in step.detail, step.detail
    _keep("fault lef_pin_shifted (out's pin shape and label 0.005 um up)", f"check: {step.detail}")


# ---------------------------------------------------------------- the judge on facts made here

BOUNDARY = [-0.5, -0.1, 30.5, 20.9]
ORIGIN = [0.5, 0.1]
PIN_BOXES = {port: [1.0 + i, 2.0 + 2 * i, 20.0 + i, 2.38 + 2 * i] for i, port in enumerate(SPEC.ports)}


def _gds_facts():
    labels = [{"text": port, "source": "50/25", "layer": "Metal4", "purpose": "text",
               "x_um": (b[0] + b[2]) / 2, "y_um": (b[1] + b[3]) / 2} for port, b in PIN_BOXES.items()]
    # a device terminal's pin shape (as the kit's PCells draw) with no port label: not a port
    pins = {"Metal1": [[0.2, 0.2, 0.36, 4.2]], "Metal4": sorted(PIN_BOXES.values())}
    top = {"name": SPEC.cell, "bbox_um": BOUNDARY, "boundary_layer": "189/0", "boundary_um": [BOUNDARY],
           "boundary_area_um2": 31.0 * 21.0, "pins": pins, "labels": labels}
    return {"gds": "made.gds", "dbu_um": 0.001, "top_cells": [top]}


def _lef_facts():
    pins = [{"name": port, "direction": SPEC.pins[port].direction.upper(), "use": SPEC.pins[port].use.upper(),
             "layers": ["Metal4"], "rects_um": {"Metal4": [list(PIN_BOXES[port])]}} for port in SPEC.ports]
    macro = {"name": SPEC.cell, "size_um": [31.0, 21.0], "origin_um": list(ORIGIN), "pins": pins,
             "obs_um": {"Metal1": [[0.0, 0.0, 30.0, 20.0]]}}
    return {"lef": "made.lef", "dbu_um": 0.001, "macros": [macro]}


def _judge(lef_facts, gds_facts=None):
    return lef.check_facts(lef_facts, gds_facts or _gds_facts(), SPEC)


def _pin(facts, port):
    return next(p for p in facts["macros"][0]["pins"] if p["name"] == port)


def test_the_made_facts_pass():
    step = _judge(_lef_facts())
    assert step.passed, step.detail


@pytest.mark.parametrize("axis", [0, 1], ids=["width", "height"])
@pytest.mark.parametrize("delta, passes", [(GRID, False), (-GRID, False), (0.003, False), (-0.003, False),
                                           (0.002, True), (-0.002, True)])
def test_size_off_by_a_grid_step_or_just_past_half_a_step_fails(axis, delta, passes):
    facts = _lef_facts()
    facts["macros"][0]["size_um"][axis] += delta
    step = _judge(facts)
    assert step.passed == passes, step.detail
    if not passes:
        assert step.detail.startswith(f"SIZE {('width', 'height')[axis]} ") and "\n" not in step.detail, step.detail


@pytest.mark.parametrize("order", [0, 1], ids=["large-first", "small-first"])
def test_the_boundary_is_the_union_of_its_boxes_in_either_order(order):
    """SIZE is held to the boundary's extent: min of the lower lefts, max of the upper rights."""
    small = [-0.5, -0.1, 10.5, 5.9]
    gds = _gds_facts()
    gds["top_cells"][0]["boundary_um"] = [BOUNDARY, small][::1 - 2 * order]
    assert _judge(_lef_facts(), gds).passed
    facts = _lef_facts()
    facts["macros"][0]["size_um"] = [11.0, 6.0]
    step = _judge(facts, gds)
    assert not step.passed and "SIZE width 11.000 um, the boundary's 31.000 um" in step.detail, step.detail


@pytest.mark.parametrize("port", ["out", "vdd"])
@pytest.mark.parametrize("dx, dy, passes", [
    (GRID, 0, False), (-GRID, 0, False), (0, GRID, False), (0, -GRID, False),
    (0.003, 0, False), (-0.003, 0, False), (0, 0.003, False), (0, -0.003, False),
    (0.002, 0, True), (-0.002, 0, True), (0, 0.002, True), (0, -0.002, True)])
def test_one_pin_moved_fails_alone_naming_it(port, dx, dy, passes):
    facts = _lef_facts()
    rect = _pin(facts, port)["rects_um"]["Metal4"][0]
    rect[:] = [rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy]
    step = _judge(facts)
    assert step.passed == passes, step.detail
    if not passes:
        assert step.detail.startswith(f"PIN {port} on Metal4, placed") and "\n" not in step.detail, step.detail
        assert f"off by ({dx:+.3f}, {dy:+.3f}, {dx:+.3f}, {dy:+.3f})" in step.detail, step.detail


def test_a_wrong_origin_moves_every_pin():
    facts = _lef_facts()
    facts["macros"][0]["origin_um"][0] += GRID
    lines = _judge(facts).detail.splitlines()
    assert sorted(line.split()[1] for line in lines) == sorted(SPEC.ports), lines


def test_a_pin_on_the_wrong_layer_fails():
    facts = _lef_facts()
    pin = _pin(facts, "ibias")
    pin["rects_um"] = {"Metal3": pin["rects_um"]["Metal4"]}
    step = _judge(facts)
    assert not step.passed and step.detail == "PIN ibias on Metal3, its GDS pin shape on Metal4", step.detail


def test_a_pin_with_an_extra_rectangle_fails():
    facts = _lef_facts()
    _pin(facts, "en")["rects_um"]["Metal4"].append([25.0, 10.0, 26.0, 11.0])
    step = _judge(facts)
    assert not step.passed and step.detail.startswith("PIN en on Metal4, placed"), step.detail
    assert "\n" not in step.detail, step.detail


def test_a_missing_pin_fails():
    facts = _lef_facts()
    facts["macros"][0]["pins"] = [p for p in facts["macros"][0]["pins"] if p["name"] != "in_neg"]
    step = _judge(facts)
    assert not step.passed and step.detail == "port in_neg has no PIN", step.detail


def test_an_extra_pin_fails():
    facts = _lef_facts()
    extra = copy.deepcopy(_pin(facts, "out"))
    extra["name"] = "x"
    facts["macros"][0]["pins"].append(extra)
    step = _judge(facts)
    assert not step.passed and step.detail == f"PIN x is not a port of {SPEC.cell}", step.detail


def test_a_pin_twice_fails():
    facts = _lef_facts()
    facts["macros"][0]["pins"].append(copy.deepcopy(_pin(facts, "vss")))
    step = _judge(facts)
    assert not step.passed and step.detail == "PIN vss appears 2 times", step.detail


@pytest.mark.parametrize("port, key, value, said", [
    ("out", "direction", "INPUT", "PIN out DIRECTION INPUT, the spec's OUTPUT"),
    ("in_pos", "direction", None, "PIN in_pos DIRECTION missing, the spec's INPUT"),
    ("vdd", "use", "SIGNAL", "PIN vdd USE SIGNAL, the spec's POWER"),
    ("en", "use", "ANALOG", "PIN en USE ANALOG, the spec's SIGNAL"),
])
def test_a_wrong_direction_or_use_fails(port, key, value, said):
    facts = _lef_facts()
    _pin(facts, port)[key] = value
    step = _judge(facts)
    assert not step.passed and step.detail == said, step.detail


def test_no_pin_at_all_fails_with_the_magic_message():
    facts = _lef_facts()
    facts["macros"][0]["pins"] = []
    step = _judge(facts)
    assert not step.passed and step.detail == lef.MAGIC_NO_PIN
    assert "Magic" in step.detail


def test_a_misnamed_macro_fails():
    facts = _lef_facts()
    facts["macros"][0]["name"] = "udamp_ota_v2"
    step = _judge(facts)
    assert not step.passed and step.detail == f"MACRO udamp_ota_v2; the LEF must hold one, {SPEC.cell}", step.detail


def test_a_pin_cut_in_two_touching_boxes_is_one_pin_shape():
    """gds_facts.py cuts a merged pin shape into boxes and the label sits on one: the PIN holds all."""
    gds, facts = _gds_facts(), _lef_facts()
    b = PIN_BOXES["out"]
    stub = [b[0], b[3], b[0] + 0.5, b[3] + 1.0]
    gds["top_cells"][0]["pins"]["Metal4"].append(stub)
    _pin(facts, "out")["rects_um"]["Metal4"].append(stub)
    assert _judge(facts, gds).passed
    assert not _judge(_lef_facts(), gds).passed


def test_gds_facts_without_the_ports_pin_shape_fail():
    gds = _gds_facts()
    gds["top_cells"][0]["pins"]["Metal4"].remove(PIN_BOXES["out"])
    step = _judge(_lef_facts(), gds)
    assert not step.passed and step.detail.startswith("port out: the GDS facts hold no pin shape"), step.detail


# ---------------------------------------------------------------- garbled input, through the read-back

def _check_text(tmp_path, text):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    return lef.check(path, GDS_FACTS, tmp_path / "check")


def test_a_missing_lef_gives_no_verdict(made, tmp_path):
    step = lef.check(tmp_path / "none.lef", GDS_FACTS, tmp_path / "check")
    assert not step.passed and not step.reported and "no LEF file" in step.detail, step.detail


def test_an_empty_lef_gives_no_verdict(made, tmp_path):
    step = _check_text(tmp_path, "")
    assert not step.passed and not step.reported and "no MACRO" in step.detail, step.detail


def test_a_lef_cut_inside_a_pin_gives_no_verdict(made, tmp_path):
    text = COMMITTED.read_text()
    cut = text.index("\n", text.index("LAYER", text.index("PIN vdd"))) + 1   # after vdd's LAYER line
    step = _check_text(tmp_path, text[:cut])
    assert not step.passed and not step.reported and "ends inside" in step.detail, step.detail


def test_an_unknown_statement_inside_a_pin_gives_no_verdict(made, tmp_path):
    text = COMMITTED.read_text().replace("    USE POWER ;\n", "    USE POWER ;\n    NETEXPR \"power1 vdd\" ;\n")
    step = _check_text(tmp_path, text)
    assert not step.passed and not step.reported, step.detail
    assert "not a statement this reader knows inside PIN vdd" in step.detail, step.detail


def test_a_pin_on_a_layer_the_map_does_not_know_gives_no_verdict(made, tmp_path):
    text = COMMITTED.read_text()
    at = text.index("LAYER Metal4", text.index("PIN in_pos"))
    step = _check_text(tmp_path, text[:at] + "LAYER Metal9" + text[at + len("LAYER Metal4"):])
    assert not step.passed and not step.reported, step.detail
    assert "PIN in_pos: LAYER Metal9 gave no shape" in step.detail, step.detail


def test_gds_facts_that_are_not_json_give_no_verdict(made, tmp_path):
    bad = tmp_path / "facts.json"
    bad.write_text('{"top_cells": [')
    step = lef.check(COMMITTED, bad, tmp_path / "check")
    assert not step.passed and not step.reported and "is not JSON" in step.detail, step.detail


def test_gds_facts_without_the_keys_gds_facts_writes_give_no_verdict(made, tmp_path):
    facts = layout_flow.read_facts(GDS_FACTS)
    del _top(facts)["labels"]
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(facts))
    step = lef.check(COMMITTED, path, tmp_path / "check")
    assert not step.passed and not step.reported and "'labels'" in step.detail, step.detail


def test_gds_facts_file_without_the_ports_pin_shape_fails(made, tmp_path):
    facts = layout_flow.read_facts(GDS_FACTS)
    top = _top(facts)
    (shape,) = lef.gds_pin_shapes(top, "out")["Metal4"]
    top["pins"]["Metal4"].remove(shape)
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(facts))
    step = lef.check(COMMITTED, path, tmp_path / "check")
    assert step.reported and not step.passed, step.detail
    assert step.detail.startswith("port out: the GDS facts hold no pin shape"), step.detail


# ---------------------------------------------------------------- the writer's own refusals

def _write(tmp_path, pins):
    pins_json = tmp_path / "pins.json"
    pins_json.write_text(json.dumps(pins))
    lyp = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return subprocess.run([PYTHON_EXE, str(REPO / "signoff" / "lef_write.py"), str(BUILD / "udamp_ota.gds"), str(lyp),
                           str(pins_json), str(tmp_path / "out.lef")],
                          capture_output=True, text=True, timeout=120, env=kit.tool_env())


@pytest.mark.parametrize("change", ["no direction", "direction 'in'", "use 'supply'", "no pins"])
def test_the_writer_guesses_no_direction_or_use(made, tmp_path, change):
    pins = lef.pins_json(SPEC)
    if change == "no direction":
        del pins["pins"][0]["direction"]
    elif change == "direction 'in'":
        pins["pins"][1]["direction"] = "in"
    elif change == "use 'supply'":
        pins["pins"][5]["use"] = "supply"
    else:
        pins["pins"] = []
    proc = _write(tmp_path, pins)
    assert proc.returncode == 2 and "lef_write: error: pins" in proc.stderr, proc.stderr
    assert not (tmp_path / "out.lef").exists()
