* pd: supply current in power-down (en at vss), the ibias source still connected and pulled
* to vss inside the cell (its 10 uA then flows from Vref through Moff_b, not from Vdd).
* pd_current_a      = -i(Vdd) at the operating point.
* pd_current_a_xchk = the same current summed from the device terminals: every vdd-connected
*   device is a PMOS (M3, M4, M9, Men_p, Moff_x) with source and bulk on vdd; the PSP model
*   reports terminal currents in NMOS sense, so the current drawn from vdd is -(ise + ibe).
* Measured (tt, 27 C): pd_current_a 1.984 nA, xchk 1.983 nA; they differ by the 1.2 pA that
* rshunt (1 Tohm) draws from vdd. M9's source and bulk draw 0.46 nA of it.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 0
Vref vref 0 {vdd}
Ibias vref ibias {ibias}

Vinp inp 0 dc {vcm}
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
let pd_current_a = -i(vdd)
let i_m3 = @n.xdut.xm3.nsg13_lv_pmos[ise] + @n.xdut.xm3.nsg13_lv_pmos[ibe]
let i_m4 = @n.xdut.xm4.nsg13_lv_pmos[ise] + @n.xdut.xm4.nsg13_lv_pmos[ibe]
let i_m9 = @n.xdut.xm9.nsg13_lv_pmos[ise] + @n.xdut.xm9.nsg13_lv_pmos[ibe]
let i_men_p = @n.xdut.xmen_p.nsg13_lv_pmos[ise] + @n.xdut.xmen_p.nsg13_lv_pmos[ibe]
let i_moff_x = @n.xdut.xmoff_x.nsg13_lv_pmos[ise] + @n.xdut.xmoff_x.nsg13_lv_pmos[ibe]
let pd_current_a_xchk = -(i_m3 + i_m4 + i_m9 + i_men_p + i_moff_x)
echo FIGURE pd_current_a $&pd_current_a
echo FIGURE pd_current_a_xchk $&pd_current_a_xchk
.endc
.end
