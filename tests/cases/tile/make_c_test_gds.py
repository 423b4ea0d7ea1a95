# Test cells for the C-only extraction (signoff/extract.tcl, udamp.tile.parasitics), drawn with
# the kit's nmos PCell and Metal1, names as LVS text on Metal1 (8/25). Not DRC-clean: they only
# have to extract. Run by tests/test_tile_parasitics.py:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout TEST_GDS=X.gds TEST_KIND=device|metal \
#     klayout -zz -r tests/cases/tile/make_c_test_gds.py
# device: one nmos (w 2 um, l 1 um); its drain strip (da) runs 4 um up in Metal1 beside a Metal1
#         strip labelled db, so da has wiring to substrate and coupling to db; source labelled s.
# metal:  the two Metal1 strips alone, no device (Magic writes a netlist without devices).
import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("c_test")
m1, m1txt = ly.layer(8, 0), ly.layer(8, 25)


def label(text, x, y):
    top.shapes(m1txt).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


if os.environ["TEST_KIND"] == "device":
    nmos = ly.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "1u", "ng": 1})
    assert nmos is not None, "PCell SG13_dev.nmos not found: set KLAYOUT_PATH"
    top.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans(0, 0)))
    label("s", 0.15, 1.0)
top.shapes(m1).insert(pya.DBox(1.45, 0.0, 1.61, 6.0))    # the drain strip of the PCell, extended
top.shapes(m1).insert(pya.DBox(1.81, 2.2, 1.97, 6.0))    # a neighbour 0.2 um away
label("da", 1.53, 1.0)
label("db", 1.89, 4.0)
ly.write(os.environ["TEST_GDS"])
