* pelgrom_op: the unity-gain follower's operating point at the corner (no mismatch), for udamp's
* Pelgrom estimate of the input offset spread (src/udamp/mcstats.py). It reads the seed lab's
* input pair xm1, xm2 (sg13_lv_nmos) and mirror xm3, xm4 (sg13_lv_pmos) as the model sees them:
*   op_mK_gm_s   gm of xmK
*   op_mK_id_a   its drain current (ids, as the model signs it)
*   op_mK_w_m    its total width (all fingers), op_mK_l_m its length
*   op_mK_nf     its fingers, op_mK_mult its multiplier (counts: no unit)
* A DUT without a device of that name (a hand-in may name its devices otherwise) makes ngspice
* report "no such device" and print the line without a value; the other lines still print, and
* udamp gives no estimate without all four devices.
* STATE follow_out_v / follow_in_v: out and in_pos, for udamp's validity rule (a latched follower's
*   operating point is not the amplifier's). Printed last: they always carry a value, so a line
*   left without one is never followed by a lone value.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: another block's ibias sink, from the vdd level on its own rail. A behavioural source
* I = ibias*tanh(headroom/50 mV), not a PMOS mirror: it gives exactly ibias (the spec's condition)
* at every corner, temperature and mismatch draw once the pin sits 0.25 V below vref, yet like a
* real source it falls to zero as its headroom goes, so a cell that opens its bias path draws
* nothing from it (an ideal source would force an open pin to any voltage). Vib is the pin's
* ammeter: i(Vib) is the current into the ibias pin, wherever the source draws from.
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

* the follower as offset_mc closes it
Vinp inp 0 dc {vcm}
Rfb out inn 1m
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
* read straight into echo, never through a `let`: a failed let keeps an earlier value
echo FIGURE op_m1_gm_s $&@n.xdut.xm1.nsg13_lv_nmos[gm]
echo FIGURE op_m1_id_a $&@n.xdut.xm1.nsg13_lv_nmos[ids]
echo FIGURE op_m1_w_m $&@n.xdut.xm1.nsg13_lv_nmos[w]
echo FIGURE op_m1_l_m $&@n.xdut.xm1.nsg13_lv_nmos[l]
echo FIGURE op_m1_nf $&@n.xdut.xm1.nsg13_lv_nmos[nf]
echo FIGURE op_m1_mult $&@n.xdut.xm1.nsg13_lv_nmos[mult]
echo FIGURE op_m2_gm_s $&@n.xdut.xm2.nsg13_lv_nmos[gm]
echo FIGURE op_m2_id_a $&@n.xdut.xm2.nsg13_lv_nmos[ids]
echo FIGURE op_m2_w_m $&@n.xdut.xm2.nsg13_lv_nmos[w]
echo FIGURE op_m2_l_m $&@n.xdut.xm2.nsg13_lv_nmos[l]
echo FIGURE op_m2_nf $&@n.xdut.xm2.nsg13_lv_nmos[nf]
echo FIGURE op_m2_mult $&@n.xdut.xm2.nsg13_lv_nmos[mult]
echo FIGURE op_m3_gm_s $&@n.xdut.xm3.nsg13_lv_pmos[gm]
echo FIGURE op_m3_id_a $&@n.xdut.xm3.nsg13_lv_pmos[ids]
echo FIGURE op_m3_w_m $&@n.xdut.xm3.nsg13_lv_pmos[w]
echo FIGURE op_m3_l_m $&@n.xdut.xm3.nsg13_lv_pmos[l]
echo FIGURE op_m3_nf $&@n.xdut.xm3.nsg13_lv_pmos[nf]
echo FIGURE op_m3_mult $&@n.xdut.xm3.nsg13_lv_pmos[mult]
echo FIGURE op_m4_gm_s $&@n.xdut.xm4.nsg13_lv_pmos[gm]
echo FIGURE op_m4_id_a $&@n.xdut.xm4.nsg13_lv_pmos[ids]
echo FIGURE op_m4_w_m $&@n.xdut.xm4.nsg13_lv_pmos[w]
echo FIGURE op_m4_l_m $&@n.xdut.xm4.nsg13_lv_pmos[l]
echo FIGURE op_m4_nf $&@n.xdut.xm4.nsg13_lv_pmos[nf]
echo FIGURE op_m4_mult $&@n.xdut.xm4.nsg13_lv_pmos[mult]
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
.endc
.end
