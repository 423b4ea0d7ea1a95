* tile_drain_c: the drain capacitance of a pair tile's A (da) and B (db), simulated on Magic's C-only
* extraction: the check of udamp.tile.parasitics.drain_caps, which sums the same netlist's C lines.
* The DUT in setup.spice is written by udamp.tile.parasitics.bench_netlist from the extracted netlist:
*   drain_c_wiring  its C lines alone (a pure capacitor network)
*   drain_c_total   its devices and C lines (the kit's models add junction and overlap capacitance)
* both with the ports da db ga gb s b sub (sub: Magic's substrate node). Each figure has its own
* instance: the drain driven through an ammeter (V*_i), every other port at 0 V DC, so each gate, source
* and body sits at 0 V and every device is off (the drain is at 0 V DC too). The instances share
* only ground, so the four AC sources of one run do not see each other.
* C = Im(I) / (2 pi f V), I the current into the drain, V = 1 (AC is linear: any V gives the same C).
* At 1 MHz a femtofarad is 160 Mohm; the models' series resistances (ohms) and .option rshunt
* (1e12 ohm, real) move Im(I) by parts per million or less.
* drain_wiring_c_da, drain_wiring_c_db  wiring alone
* drain_total_c_da, drain_total_c_db    wiring and devices (information: the figure that matters
*                                       for matching)
.include setup.spice

Vwa wa 0 dc 0 ac 1
Vwa_i wa wa_d 0
Xwa wa_d 0 0 0 0 0 0 drain_c_wiring
Vwb wb 0 dc 0 ac 1
Vwb_i wb wb_d 0
Xwb 0 wb_d 0 0 0 0 0 drain_c_wiring
Vta ta 0 dc 0 ac 1
Vta_i ta ta_d 0
Xta ta_d 0 0 0 0 0 0 drain_c_total
Vtb tb 0 dc 0 ac 1
Vtb_i tb tb_d 0
Xtb 0 tb_d 0 0 0 0 0 drain_c_total

.control
set num_threads=1
ac lin 1 1e6 1e6
let drain_wiring_c_da = imag(i(vwa_i)) / (2 * pi * 1e6 * 1)
let drain_wiring_c_db = imag(i(vwb_i)) / (2 * pi * 1e6 * 1)
let drain_total_c_da = imag(i(vta_i)) / (2 * pi * 1e6 * 1)
let drain_total_c_db = imag(i(vtb_i)) / (2 * pi * 1e6 * 1)
echo FIGURE drain_wiring_c_da $&drain_wiring_c_da
echo FIGURE drain_wiring_c_db $&drain_wiring_c_db
echo FIGURE drain_total_c_da $&drain_total_c_da
echo FIGURE drain_total_c_db $&drain_total_c_db
.endc
.end
