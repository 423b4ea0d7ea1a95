* hand_lab1: what lab 1's hand analysis is checked against (TSEK37 section 7.7): the operating
* point of every core device, the open-loop gains and the poles and zeros of the open loop.
* The operating point is found in unity feedback (Rfb closes the loop, in_pos at vcm); the loop is
* then opened by `alter` (Rfb 1 Tohm, in_neg held through Rol at the voltage the closed loop gave
* it), so out stays at its closed-loop level and every device at its bias.
* op_<device>_<param>: gm, gmb, gds (S), ids (A, signed as the model gives it), and in F the intrinsic
*   cgg and cdd, the drain junction cjd and the overlaps cgdol, cgsol (PSP keeps them apart) of M1..M7
*   and M9 at that point; and vgs, vds, vsb (V), the terminal voltages as the model reports them
*   (in the NMOS sense: a PMOS's vsg, vsd, vbs; the kit's lv devices have no source or drain series
*   resistance, so they are the pins' own), at which lone_mos_bias places each device alone.
* a1_v_per_v, a2_v_per_v, a0_v_per_v: |v(xdut.x)/vid|, |v(out)/v(xdut.x)|, |v(out)/vid| at 1 Hz.
* cmrr1_v_per_v: the first stage's CMRR |A1/Acm1| at x, at cmrr_freq_hz (the CMRR row's
*   condition): A1 = v(xdut.x)/vid with in_pos alone driven, as above; Acm1 = v(xdut.x) with both
*   inputs driven by 1 V (in_neg through Vneg). Both are currents into the one node x, so the
*   ratio is that of the pair's differential to its common-mode current, whatever loads x.
* wp1_rad_per_s: 2 pi times the -3 dB frequency of v(out)/vid; wu_rad_per_s: 2 pi times its 0 dB
*   frequency; phase_at_wu_deg: the phase of v(out)/vid there.
* h_open_loop.txt (run folder): the sweep of v(out)/vid (frequency, real, imaginary), which
*   udamp.hand reads for the poles and zeros (ngspice's `pz` gave different roots for one circuit
*   from one deck to the next, some spurious; see udamp/hand/vectfit.py).
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir)
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

Vinp inp 0 dc {vcm} ac 1
Rfb out inn 1m
Rol inn vneg 1e12
Vneg vneg 0 dc {vcm}
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
let vinn = v(inn)
alter rfb 1e12
alter rol 1e-3
alter vneg dc = $&vinn
op
let out_dc_v = v(out)
echo FIGURE out_dc_v $&out_dc_v
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm1.nsg13_lv_nmos[$par]
  echo FIGURE op_m1_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm2.nsg13_lv_nmos[$par]
  echo FIGURE op_m2_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm3.nsg13_lv_pmos[$par]
  echo FIGURE op_m3_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm4.nsg13_lv_pmos[$par]
  echo FIGURE op_m4_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm5.nsg13_lv_nmos[$par]
  echo FIGURE op_m5_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm6.nsg13_lv_nmos[$par]
  echo FIGURE op_m6_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm7.nsg13_lv_nmos[$par]
  echo FIGURE op_m7_$par $&val
end
foreach par gm gmb gds ids cgg cdd cjd cgdol cgsol vgs vds vsb
  let val = @n.xdut.xm9.nsg13_lv_pmos[$par]
  echo FIGURE op_m9_$par $&val
end
ac dec 40 1 1e10
let vid = v(inp) - v(inn)
let a0_v_per_v = abs(v(out)[0]/vid[0])
let a1_v_per_v = abs(v(xdut.x)[0]/vid[0])
let a2_v_per_v = abs(v(out)[0]/v(xdut.x)[0])
echo FIGURE a0_v_per_v $&a0_v_per_v
echo FIGURE a1_v_per_v $&a1_v_per_v
echo FIGURE a2_v_per_v $&a2_v_per_v
let a_db = db(v(out)/vid)
let a_deg = 180/pi*cph(v(out)/vid)
let db_3 = a_db[0] - 3.0103
meas ac f_p1 when a_db=$&db_3 fall=1
meas ac f_u when a_db=0 fall=1
meas ac phase_at_wu_deg find a_deg when a_db=0 fall=1
let wp1_rad_per_s = 2*pi*f_p1
let wu_rad_per_s = 2*pi*f_u
echo FIGURE wp1_rad_per_s $&wp1_rad_per_s
echo FIGURE wu_rad_per_s $&wu_rad_per_s
echo FIGURE phase_at_wu_deg $&phase_at_wu_deg
let h_open_loop = v(out)/vid
wrdata h_open_loop.txt h_open_loop
* the first stage's CMRR at cmrr_freq_hz, last: the alter leaves in_neg driven. The same
* differential drive read at x, then in_neg's source driven too (both inputs 1 V: common mode).
* |A1| passes to the second run as a variable, which outlives its plot.
ac lin 1 $&cmrr_freq_hz $&cmrr_freq_hz
let x_dm_v_per_v = abs(v(xdut.x)/(v(inp) - v(inn)))
set x_dm_v_per_v = $&x_dm_v_per_v
alter vneg acmag=1
ac lin 1 $&cmrr_freq_hz $&cmrr_freq_hz
let cmrr1_v_per_v = $x_dm_v_per_v/abs(v(xdut.x))
echo FIGURE cmrr1_v_per_v $&cmrr1_v_per_v
.endc
.end
