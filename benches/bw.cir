* bw: open- and closed-loop bandwidth (the manual's section 12), three instances on one AC sweep.
* bw_ol_hz: the open loop, the ol way (operating point in unity feedback through 1 GH, in_neg held
*   by 1 F at AC): where |v(out)/v(in)| falls 3 dB below its value at 1 Hz.
* bw_cl1_hz: a unity-gain follower (out wired to in_neg), CL alone on out: its -3 dB frequency.
* bw_cl10_hz: a non-inverting amplifier of gain cl_gain: Rf = (cl_gain - 1) Rg from out to in_neg,
*   Rg = cl_rg_ohm from in_neg to a source at vcm, so in_neg and out sit at vcm at DC. Beside CL
*   the network loads out with Rf + Rg to vcm (100 kohm at the spec's cl_gain 10 and Rg 10 kohm),
*   and puts Rf || Rg (9 kohm) behind in_neg's gate capacitance, a pole far above the bandwidth.
*   Its -3 dB frequency, from its own gain at 1 Hz.
* *_xchk, each by another instance or another method:
*   bw_ol_hz_xchk: the gain-bandwidth product of the gain-of-10 amplifier (its gain at 1 Hz times its
*     bandwidth) over A0, the open loop's gain at 1 Hz: one dominant pole gives A0 bw_ol = G bw_cl.
*   bw_cl10_hz_xchk: the same relation the other way, A0 bw_ol / G.
*   bw_cl1_hz_xchk: the open loop's own sweep closed in arithmetic, A/(1 + A) (feedback factor 1),
*     and its -3 dB frequency: the follower instance against the open-loop instance.
*   The UGB is not the cross-check of a closed-loop bandwidth here: the nulling zero sits below the
*   crossover and lifts the open loop's gain there, so the UGB stands above A0 bw_ol (ugb_gbw_ratio,
*   printed as a STATE line), most of all when cold.
* STATE follow_out_v / follow_in_v: the validity rule's (see ol.cir), of the open-loop instance.
* STATE cl10_gain_v_per_v: the gain-of-10 amplifier's gain at 1 Hz.
* STATE ugb_gbw_ratio: the UGB over A0 bw_ol.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir), one per instance
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0
Bbias_1 vref ibias_1 i = {ibias}*tanh(v(vref, ibias_1)/0.05)
Bbias_10 vref ibias_10 i = {ibias}*tanh(v(vref, ibias_10)/0.05)

Vinp inp 0 dc {vcm} ac 1
Lfb out inn 1G
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

Xdut_1 inp out_1 out_1 ibias_1 en vdd vss udamp_ota
CL_1 out_1 0 {cl}

Vcm_ref cm_ref 0 dc {vcm}
Rg inn_10 cm_ref {cl_rg_ohm}
Rf out_10 inn_10 {(cl_gain - 1)*cl_rg_ohm}
Xdut_10 inp inn_10 out_10 ibias_10 en vdd vss udamp_ota
CL_10 out_10 0 {cl}

.control
set num_threads=1
op
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
ac dec 100 1 1e9
let g_ol = db(v(out))
let g_1 = db(v(out_1))
let g_10 = db(v(out_10))
meas ac a0_db find g_ol at=1
meas ac ugb_hz when g_ol=0 fall=1
meas ac cl1_db find g_1 at=1
meas ac cl10_db find g_10 at=1
let ol_3db = a0_db - 3
let cl1_3db = cl1_db - 3
let cl10_3db = cl10_db - 3
meas ac bw_ol_hz when g_ol=ol_3db fall=1
meas ac bw_cl1_hz when g_1=cl1_3db fall=1
meas ac bw_cl10_hz when g_10=cl10_3db fall=1
echo FIGURE bw_ol_hz $&bw_ol_hz
echo FIGURE bw_cl1_hz $&bw_cl1_hz
echo FIGURE bw_cl10_hz $&bw_cl10_hz
let cl10_gain_v_per_v = 10^(cl10_db/20)
echo STATE cl10_gain_v_per_v $&cl10_gain_v_per_v
let a0 = 10^(a0_db/20)
let gbw_ol = a0*bw_ol_hz
let gbw_cl10 = cl10_gain_v_per_v*bw_cl10_hz
let ugb_gbw_ratio = ugb_hz/gbw_ol
echo STATE ugb_gbw_ratio $&ugb_gbw_ratio
let bw_ol_hz_xchk = gbw_cl10/a0
let bw_cl10_hz_xchk = gbw_ol/cl10_gain_v_per_v
echo FIGURE bw_ol_hz_xchk $&bw_ol_hz_xchk
echo FIGURE bw_cl10_hz_xchk $&bw_cl10_hz_xchk
let h_cl1 = db(v(out)/(1 + v(out)))
meas ac h_cl1_db find h_cl1 at=1
let h_cl1_3db = h_cl1_db - 3
meas ac bw_cl1_hz_xchk when h_cl1=h_cl1_3db fall=1
echo FIGURE bw_cl1_hz_xchk $&bw_cl1_hz_xchk
.endc
.end
