"""layout/udamp_ota.py draws the cell as it stands: every device of cells/udamp_ota.spice placed
(the foot switches and the minimum-width switches among them), clean under the kit's DRC deck and
matched by the kit's LVS. Sign-off's first two gates on their own, in their own folder, so a
netlist change the generator does not follow fails here, in seconds."""
from udamp import layout_flow


def test_the_cell_as_it_stands_is_drawn_clean_and_matched(tmp_path):
    drc = layout_flow.run_step("drc", tmp_path)
    assert drc.passed, drc.detail + "\n" + (tmp_path / "make_drc.out").read_text()[-2000:]
    lvs = layout_flow.run_step("lvs", tmp_path)
    assert lvs.passed, lvs.detail
