* pd: current the cell takes in power-down (en at vss), counted as supply_current_a is: from vdd
* and into the ibias pin, its bias source still connected. A cell that opens its bias path lets
* the pin float up until the source's current falls to the switch's leakage; one that shunts the
* bias to vss is charged the whole ibias.
* pd_current_a      = -i(Vdd) + i(Vib) at the operating point (Vib: the pin's ammeter).
* pd_current_a_xchk = the same current summed from the device terminals: every vdd-connected
*   device is a PMOS (M3, M4, M9, Men_p, Moff_x) with source and bulk on vdd. The ibias pin feeds
*   Rcas into d6, where the bias diode M6 (its drain) and the switch Msw_b that closes its diode
*   take it, and the gates of the cascodes M5_cas and M7_cas (their gate current is a sizeable
*   share of the total at -40 C, where the rest is small). The PSP model reports terminal currents in NMOS sense (into the
*   terminal), so the current drawn from vdd is -(ise + ibe) and the pin's is M6's and Msw_b's
*   ide plus the cascodes' ige. The two differ by the pA that rshunt (1 Tohm per node) draws.
* STATE pd_out_v: where the follower's output floats in power-down; what the bench saw, not a
*   figure (udamp model takes it as the behavioural model's power-down output level).
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 0
* bias: another block's ibias sink, from the vdd level on its own rail. A behavioural source
* I = ibias*tanh(headroom/50 mV), not a PMOS mirror: it gives exactly ibias (the spec's condition)
* at every corner, temperature and mismatch draw once the pin sits 0.25 V below vref, yet like a
* real source it falls to zero as its headroom goes, so a cell that opens its bias path draws
* nothing from it (an ideal source would force an open pin to any voltage). Vib is the pin's
* ammeter: i(Vib) is the current into the ibias pin, wherever the source draws from.
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

Vinp inp 0 dc {vcm}
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
let pd_current_a = -i(vdd) + i(vib)
* printed first: a bench-only DUT (tests/cases) has no devices for the cross-check
echo FIGURE pd_current_a $&pd_current_a
let pd_out_v = v(out)
echo STATE pd_out_v $&pd_out_v
let i_m3 = @n.xdut.xm3.nsg13_lv_pmos[ise] + @n.xdut.xm3.nsg13_lv_pmos[ibe]
let i_m4 = @n.xdut.xm4.nsg13_lv_pmos[ise] + @n.xdut.xm4.nsg13_lv_pmos[ibe]
let i_m9 = @n.xdut.xm9.nsg13_lv_pmos[ise] + @n.xdut.xm9.nsg13_lv_pmos[ibe]
let i_men_p = @n.xdut.xmen_p.nsg13_lv_pmos[ise] + @n.xdut.xmen_p.nsg13_lv_pmos[ibe]
let i_moff_x = @n.xdut.xmoff_x.nsg13_lv_pmos[ise] + @n.xdut.xmoff_x.nsg13_lv_pmos[ibe]
let i_d6 = @n.xdut.xm6.nsg13_lv_nmos[ide] + @n.xdut.xmsw_b.nsg13_lv_nmos[ide]
let i_pin = i_d6 + @n.xdut.xm5_cas.nsg13_lv_nmos[ige] + @n.xdut.xm7_cas.nsg13_lv_nmos[ige]
let pd_current_a_xchk = -(i_m3 + i_m4 + i_m9 + i_men_p + i_moff_x) + i_pin
echo FIGURE pd_current_a_xchk $&pd_current_a_xchk
.endc
.end
