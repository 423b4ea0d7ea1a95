* lone_mos_bias: one lv NMOS and one lv PMOS, each alone at the terminal voltages a circuit's
* operating point gave one of its devices (hand_lab1's op_<dev>_vgs, _vds, _vsb), with that
* device's W, L and ng (.param nmos_* and pmos_*, from the run's overrides). The NMOS's source
* sits on ground, the PMOS's on vdd: the model sees only the differences. vgs, vds and vsb are as
* the model reports them, in the NMOS sense (a PMOS's are its vsg, vsd and vbs).
* <nmos|pmos>_ids_a = the DC drain current at that bias (A, a magnitude): it should be the circuit's.
* <nmos|pmos>_gm_s  = central difference of the DC drain current, vgs moved +-1 mV, over 2 mV (S).
* <nmos|pmos>_gds_s = the same with vds moved +-1 mV (S).
* Differences of large-signal currents, not the model's small-signal @m[gm] and @m[gds]: a second
* figure for the op-point values. The third-order term of a 1 mV central difference is below
* 2e-4 of gm even in weak inversion (h^2 / (6 (n Vt)^2)). The solver's tolerances are tightened:
* the currents subtracted differ by gm * 2 mV (a few per cent of Id) or gds * 2 mV (about 1e-3 of
* Id), so the default reltol of 1e-3 on each current would swamp gds; at 1e-7 its part is 1e-4 of
* the difference or less.
.include setup.spice
.option reltol=1e-7 abstol=1e-15

Vdd vdd 0 {vdd}

Vgn gn 0 {nmos_vgs}
Vdn dn 0 {nmos_vds}
Vbn bn 0 {-nmos_vsb}
XMn dn gn 0 bn sg13_lv_nmos w={nmos_w} l={nmos_l} ng={nmos_ng} m=1

Vgp gp 0 {vdd-pmos_vgs}
Vdp dp 0 {vdd-pmos_vds}
Vbp bp 0 {vdd+pmos_vsb}
XMp dp gp vdd bp sg13_lv_pmos w={pmos_w} l={pmos_l} ng={pmos_ng} m=1

.control
set num_threads=1
op
* i(vdn) flows into the drain source's + node: minus the NMOS's drain current; the PMOS's drain
* current leaves its drain into vdp, so i(vdp) is its magnitude
let nmos_ids_a = -i(vdn)
let pmos_ids_a = i(vdp)
echo FIGURE nmos_ids_a $&nmos_ids_a
echo FIGURE pmos_ids_a $&pmos_ids_a
* each sweep steps one source by 1 mV from 1 mV below its bias to 1 mV above; the slope is taken
* between its end points against the node's own voltage (what the source applied). The bias is
* read from the node in the plot at hand, where it stood still (a bare `vdd` there is the node,
* not the parameter; mean() takes an op's scalar and a sweep's vector alike). A PMOS's vsg and
* vsd rise as its gate and drain go down: its slopes change sign.
let lo = mean(v(gn)) - 1e-3
let hi = mean(v(gn)) + 1e-3
dc vgn $&lo $&hi 1e-3
let n = length(v(gn)) - 1
let nmos_gm_s = (i(vdn)[0] - i(vdn)[n]) / (v(gn)[n] - v(gn)[0])
echo FIGURE nmos_gm_s $&nmos_gm_s
let lo = mean(v(dn)) - 1e-3
let hi = mean(v(dn)) + 1e-3
dc vdn $&lo $&hi 1e-3
let n = length(v(dn)) - 1
let nmos_gds_s = (i(vdn)[0] - i(vdn)[n]) / (v(dn)[n] - v(dn)[0])
echo FIGURE nmos_gds_s $&nmos_gds_s
let lo = mean(v(gp)) - 1e-3
let hi = mean(v(gp)) + 1e-3
dc vgp $&lo $&hi 1e-3
let n = length(v(gp)) - 1
let pmos_gm_s = (i(vdp)[0] - i(vdp)[n]) / (v(gp)[n] - v(gp)[0])
echo FIGURE pmos_gm_s $&pmos_gm_s
let lo = mean(v(dp)) - 1e-3
let hi = mean(v(dp)) + 1e-3
dc vdp $&lo $&hi 1e-3
let n = length(v(dp)) - 1
let pmos_gds_s = (i(vdp)[0] - i(vdp)[n]) / (v(dp)[n] - v(dp)[0])
echo FIGURE pmos_gds_s $&pmos_gds_s
.endc
.end
