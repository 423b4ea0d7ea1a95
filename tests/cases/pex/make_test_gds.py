# Test cell for the PEX flow: one nmos, one pmos, one rppd, one cmim (kit PCells, left as
# subcells so Magic must flatten), wired on Metal1 with the udamp_ota port names as LVS text
# (datatype 25). Not DRC-clean: it only has to extract. test_ota_sch.spice is its schematic.
# Regenerate the fixture test_ota_raw.spice (from /work/main):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout TEST_GDS=/tmp/test_ota.gds \
#     klayout -zz -r tests/fixtures/pex/make_test_gds.py
#   PDK=ihp-sg13g2 PEX_GDS=/tmp/test_ota.gds PEX_OUT=/tmp/pex/test_ota_raw.spice magic -dnull \
#     -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc signoff/extract.tcl
import os

import pya

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell("udamp_ota")
L = {n: ly.layer(*ld) for n, ld in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'psd': (14, 0),
    'nwell': (31, 0), 'm1txt': (8, 25), 'tm1txt': (126, 25)}.items()}

def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))

def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    assert cell is not None, name
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

def contacts(x1, x2, yc):
    x = x1
    while x + 0.16 <= x2:
        box('cont', x, yc - 0.08, x + 0.16, yc + 0.08)
        x += 0.40

def poly_contact(xc, yc):
    box('cont', xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box('m1', xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)

# MN: d=out g=in_pos s=vss b=vss
place("nmos", {"w": "2u", "l": "0.5u", "ng": 1}, 0, 0)
box('poly', 0.34, 2.18, 0.84, 2.70); poly_contact(0.59, 2.50); label('m1txt', 'in_pos', 0.59, 2.50)
box('m1', 0.07, -1.24, 0.23, 0)                       # source down to the ptap
box('activ', -0.5, -1.60, 1.6, -1.24); box('psd', -0.6, -1.70, 1.7, -1.14)
box('m1', -0.5, -1.60, 1.6, -1.24); contacts(-0.4, 1.6, -1.42); label('m1txt', 'vss', 1.3, -1.42)
# MP: d=out g=en s=vdd b=vdd
place("pmos", {"w": "2u", "l": "0.5u", "ng": 1}, 0, 5)
box('poly', 0.34, 4.30, 0.84, 4.82); poly_contact(0.59, 4.50); label('m1txt', 'en', 0.59, 4.50)
box('m1', 0.07, 7, 0.23, 8.2)                          # source up to the ntap
box('nwell', -0.8, 4.69, 2.0, 9.0)
box('activ', -0.5, 8.20, 1.6, 8.56); box('m1', -0.5, 8.20, 1.6, 8.56)
contacts(-0.4, 1.6, 8.38); label('m1txt', 'vdd', 1.3, 8.38)
# out: both drains, the rppd top head, the cmim bottom plate (via stack to Metal5)
box('m1', 0.95, 2.0, 1.11, 5.0)
box('m1', 0.95, 3.13, 8.15, 3.43); label('m1txt', 'out', 3.0, 3.28)
# RZ: rppd out - ibias, body on the substrate (vss)
place("rppd", {"w": "0.5u", "l": "2u", "b": 0}, 5.0, 1.0)
box('m1', 5.02, -1.0, 5.48, 0.87); label('m1txt', 'ibias', 5.25, -0.8)
# CC: cmim, TopMetal1 plate = in_neg, Metal5 plate = out
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, 7.8, 3.28)
place("cmim", {"w": "5u", "l": "5u"}, 8.0, 0.0)
label('tm1txt', 'in_neg', 10.5, 2.5)

out = os.environ.get("TEST_GDS", "test_ota.gds")
ly.write(out)
print(f"wrote {out}")
