* mos_char: long-channel characterisation of one sg13_lv_nmos and one sg13_lv_pmos of the same
* W and L (lch, wch), both with source and bulk on their rail (nmos on 0, pmos on vdd). Every
* condition comes from setup.spice as .param/.csparam (udamp.char passes them as overrides):
*   lch, wch                  the device's L and W (one finger: wide single PMOS fingers simulate wrongly)
*   vgs_step                  the |Vgs| step of the sweep, 0 .. vdd
*   vds_lo, vds_hi, vds_step  the |Vds| values of the sweep (the reference |Vds| is one of them)
*   vgs_cox                   |Vgs| of the gate capacitance point (at |Vds| = 0)
* One nested DC sweep, |Vgs| inner and |Vds| outer, serves both devices: Egp and Edp mirror the
* nmos gate and drain voltages into the pmos's magnitudes from vdd, so |Vgs| and |Vds| are the same.
* The sweep is thousands of rows per device, too many for FIGURE lines: it goes to mos_sweep.txt in
* the run folder (wrdata, one header line of vector names), which udamp.char parses and fits.
* FIGURE lines carry the scalar figures: each device's cgg at |Vgs| = vgs_cox, |Vds| = 0.
.include setup.spice

Vdd vdd 0 {vdd}
* the op point (gate capacitance) is taken at these source values; the DC sweep overrides both
Vgs g 0 {vgs_cox}
Vds dn 0 0
XMN dn g 0 0 sg13_lv_nmos w={wch} l={lch} ng=1
Egp gp 0 vdd g 1
Edp dpx 0 vdd dn 1
* zero-volt ammeter: the pmos drain current flows dp -> dpx through it, so |Id| = -i(Vip)
Vip dpx dp 0
XMP dp gp vdd vdd sg13_lv_pmos w={wch} l={lch} ng=1

.control
set num_threads=1
op
let cgg_nmos_f = @n.xmn.nsg13_lv_nmos[cgg]
let cgg_pmos_f = @n.xmp.nsg13_lv_pmos[cgg]
echo FIGURE cgg_nmos_f $&cgg_nmos_f
echo FIGURE cgg_pmos_f $&cgg_pmos_f
* gm and vdsat come from each device's own operating point along the sweep (PSP's gm, vdss)
save v(dn) i(vds) i(vip) @n.xmn.nsg13_lv_nmos[gm] @n.xmp.nsg13_lv_pmos[gm] @n.xmn.nsg13_lv_nmos[vdss] @n.xmp.nsg13_lv_pmos[vdss]
dc Vgs 0 $&vdd $&vgs_step Vds $&vds_lo $&vds_hi $&vds_step
let vds_v = v(dn)
let id_nmos_a = -i(vds)
let id_pmos_a = -i(vip)
let gm_nmos_s = @n.xmn.nsg13_lv_nmos[gm]
let gm_pmos_s = @n.xmp.nsg13_lv_pmos[gm]
let vdsat_nmos_v = @n.xmn.nsg13_lv_nmos[vdss]
let vdsat_pmos_v = @n.xmp.nsg13_lv_pmos[vdss]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mos_sweep.txt vds_v id_nmos_a id_pmos_a gm_nmos_s gm_pmos_s vdsat_nmos_v vdsat_pmos_v
.endc
.end
