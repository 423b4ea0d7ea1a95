"""The input pair's dummies (XMd1, XMd2 in cells/udamp_ota.spice) change no figure of lab 3: the
suite at typ 27 C on the cell and on a copy without the two dummy lines agrees within 0.1 dB on
every dB figure and 1 % on every other one; and the comparison fails just past either bound. Lab 1's
writer leaves them out of the manual's circuit, and only them."""
import re
from pathlib import Path

import pytest

from udamp import design, lab1_netlist, report, sim, spec as specmod, suite
from udamp.design import DesignError

SPEC = specmod.load()
DUMMY_LINE = re.compile(r"^XMd[12] .*$", re.M)
DB_TOL = 0.1     # dB
REL_TOL = 0.01   # of the value without the dummies


def disagreements(with_dummies: dict, without: dict, units: dict) -> list[str]:
    """Each figure (key) whose two values differ by more than DB_TOL (unit dB) or REL_TOL (any
    other unit), or that only one side has a value for."""
    out = []
    for key in sorted(with_dummies.keys() | without.keys(), key=str):
        a, b = with_dummies.get(key), without.get(key)
        if a is None or b is None:
            if (a, b) != (None, None):
                out.append(f"{key}: {a} with the dummies, {b} without")
            continue
        bound = DB_TOL if units[key] == "dB" else REL_TOL * abs(b)
        if abs(a - b) > bound:
            out.append(f"{key}: {a:.6g} with the dummies, {b:.6g} without (bound {bound:.3g} {units[key]})")
    return out


def _figures(outcome: suite.Outcome) -> tuple[dict, dict]:
    """Every record the suite printed, by (bench, figure, sweep step): value and unit."""
    recs = {(r.bench, r.figure, r.sweep): r for r in outcome.records}
    assert len(recs) == len(outcome.records), "two records of one figure at one point"
    return {k: r.value for k, r in recs.items()}, {k: r.unit for k, r in recs.items()}


def _lab3_at_typ(dut: Path, folder: Path) -> suite.Outcome:
    req = suite.request(SPEC, [SPEC.nominal_corner], [27.0], None, None, None, dut)
    return suite.run(SPEC, req, folder, report.PRE, workers=2)


def test_dummies_leave_every_lab3_figure_at_typ_27(tmp_path):
    cell = sim.CELL_NETLIST.read_text()
    assert len(DUMMY_LINE.findall(cell)) == 2, "the cell no longer holds XMd1 and XMd2"
    # The Monte Carlo benches draw agauss() per instance at each re-parse, one stream for the whole
    # deck: two more instances shift every later draw, so the statistics would compare two samples
    # of the mismatch, not the dummies. With mm_ok=0 (the kit's mismatch switch) the dummies draw
    # nothing and every other device gets the draws it gets without them; the kit's sections
    # without mismatch do not read mm_ok, so every other bench sees the cell as committed.
    with_dummies = DUMMY_LINE.sub(lambda m: m.group(0) + " mm_ok=0", cell)
    without = DUMMY_LINE.sub("", cell)
    duts = {}
    for name, text in (("with_dummies", with_dummies), ("without", without)):
        duts[name] = tmp_path / name / "udamp_ota.spice"
        duts[name].parent.mkdir()
        duts[name].write_text(text)
    (a, units), (b, _) = (_figures(_lab3_at_typ(duts[n], tmp_path / n / "lab3")) for n in duts)
    for row in SPEC.rows.values():   # the comparison holds every row, each with a value
        assert a.get((row.bench, row.name, "")) is not None, row.name
    differ = disagreements(a, b, units)
    assert not differ, "\n".join(differ)


STEP = 1e-4


@pytest.fixture
def pair():
    """One dB figure and one in V, equal on both sides."""
    key_db, key_v = ("ol", "gain_db", ""), ("ol", "out_offset_v", "")
    return key_db, key_v, {key_db: 70.0, key_v: -1e-4}, {key_db: "dB", key_v: "V"}


def test_comparison_fails_just_past_either_bound_on_either_side(pair):
    key_db, key_v, base, units = pair
    for sign in (1, -1):
        inside = {key_db: 70.0 + sign * (DB_TOL - STEP), key_v: -1e-4 * (1 + sign * (REL_TOL - STEP))}
        assert disagreements(inside, base, units) == []
        past_db = {**base, key_db: 70.0 + sign * (DB_TOL + STEP)}
        assert [d.split(":")[0] for d in disagreements(past_db, base, units)] == [str(key_db)]
        past_rel = {**base, key_v: -1e-4 * (1 + sign * (REL_TOL + STEP))}
        assert [d.split(":")[0] for d in disagreements(past_rel, base, units)] == [str(key_v)]


def test_comparison_fails_on_a_figure_only_one_side_has(pair):
    key_db, key_v, base, units = pair
    assert len(disagreements({key_db: 70.0, key_v: None}, base, units)) == 1
    assert len(disagreements(base, {key_db: 70.0}, units)) == 1


LAB1 = specmod.REPO / "designs" / "lab1_start.yaml"


def test_lab1_writer_leaves_the_dummies_out():
    plain = lab1_netlist.plain(lab1_netlist.read_cell(sim.CELL_NETLIST))
    assert {"XMd1", "XMd2"} <= set(plain.left_out)
    assert not {"tail", "vss"} & set(plain.nets)   # leaving a dummy out joins no net


@pytest.mark.parametrize("line", [
    "XMcap tail nbias tail vss sg13_lv_nmos w=5u l=4u ng=1 m=1",   # a MOS capacitor: gate off its body
    "XMleak tail vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1",     # drain and source apart: it leaks
])
def test_lab1_writer_refuses_what_is_not_a_dummy(tmp_path, line):
    cell = tmp_path / "cell.spice"
    cell.write_text(sim.CELL_NETLIST.read_text().replace(".ends udamp_ota", f"{line}\n.ends udamp_ota"))
    with pytest.raises(DesignError, match=f"{line.split()[0]} is neither a core device, nor power-down"):
        lab1_netlist.netlist(design.load(LAB1), cell)
