* cmrr_op: the cell's first stage at the cmrr bench's operating point (the same unity-gain loop,
* closed at DC through 1 GH, in_pos at vcm), for the hand analysis of the CMRR row's note (spec).
* Only the signed-off cell fits it: it reads the pair, the mirror, the tail M5 and its cascode
* M5_cas by their names in cells/udamp_ota.spice.
* op_<device>_<param>: gm, gmb, gds (S) and ids (A, signed as the model gives it) of M1, M2, M3,
*   M4, M5 and M5_cas.
* x_minus_n1_v: the pair's drain asymmetry, v(x) - v(n1).
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see cmrr.cir)
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

Vinp inp 0 dc {vcm}
Lfb out inn 1G
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
foreach par gm gmb gds ids
  let val = @n.xdut.xm1.nsg13_lv_nmos[$par]
  echo FIGURE op_m1_$par $&val
end
foreach par gm gmb gds ids
  let val = @n.xdut.xm2.nsg13_lv_nmos[$par]
  echo FIGURE op_m2_$par $&val
end
foreach par gm gmb gds ids
  let val = @n.xdut.xm3.nsg13_lv_pmos[$par]
  echo FIGURE op_m3_$par $&val
end
foreach par gm gmb gds ids
  let val = @n.xdut.xm4.nsg13_lv_pmos[$par]
  echo FIGURE op_m4_$par $&val
end
foreach par gm gmb gds ids
  let val = @n.xdut.xm5.nsg13_lv_nmos[$par]
  echo FIGURE op_m5_$par $&val
end
foreach par gm gmb gds ids
  let val = @n.xdut.xm5_cas.nsg13_lv_nmos[$par]
  echo FIGURE op_m5_cas_$par $&val
end
let x_minus_n1_v = v(xdut.x) - v(xdut.n1)
echo FIGURE x_minus_n1_v $&x_minus_n1_v
.endc
.end
