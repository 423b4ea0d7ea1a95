"""A fault counts as caught only when it was really planted and its gate gave a real verdict."""
import pytest

from udamp import faults, layout_flow, sim


@pytest.mark.parametrize("fault", [f for f in faults.FAULTS if f.gate == "spec"], ids=lambda f: f.name)
def test_each_netlist_fault_changes_the_cell_once(fault):
    cell = sim.CELL_NETLIST.read_text()
    planted = faults.plant_netlist(fault, cell)
    assert planted != cell and planted.count("\n") <= cell.count("\n")


def test_a_netlist_edit_that_matches_nothing_is_not_planted():
    fault = faults.Fault("ghost", "spec", "edits a device that is not there", (r"XM42 .*", ""))
    with pytest.raises(faults.FaultNotPlanted):
        faults.plant_netlist(fault, sim.CELL_NETLIST.read_text())


def test_a_gate_without_a_report_catches_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(layout_flow, "make", lambda *a, **k: None)   # the tool "ran" and wrote nothing
    caught, detail = faults.layout_gate_caught(faults.select(["short"])[0], tmp_path)
    assert not caught and "no verdict" in detail
    caught, detail = faults.layout_gate_caught(faults.select(["pair_spacing"])[0], tmp_path)
    assert not caught and "no verdict" in detail


def test_every_fault_of_the_issue_is_planted():
    assert {f.name: f.gate for f in faults.FAULTS} == {
        "rz_short": "spec", "m9_shrunk": "spec", "cc_open": "lvs", "pair_spacing": "drc", "short": "lvs",
        "spacing": "drc", "aabb": "check", "no_dummy": "check", "ring_open": "check", "gate_strap": "lvs",
        "cap_swap": "check"}
    assert {f.name for f in faults.FAULTS if f.tile} == {"spacing", "aabb", "no_dummy", "ring_open",
                                                         "gate_strap", "cap_swap"}


def test_a_tile_fault_the_generator_cannot_plant_is_not_caught(tmp_path):
    """A tile that was never drawn proves nothing: the fault counts as not caught."""
    from udamp import spec as specmod
    ghost = faults.Fault("ghost", "check", "a fault no generator knows", tile="pair")
    caught, detail = faults.check(specmod.load(), ghost, tmp_path, workers=1)
    assert not caught and "not planted" in detail and "unknown fault 'ghost'" in detail
