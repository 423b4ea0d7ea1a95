* rout: output resistance at DC, open loop and in unity gain. A 1 A AC current into out at 1 Hz
* (far below the dominant pole, so at DC for the output node; Cc's impedance there is hundreds of
* gigaohm), the inputs held at their DC levels.
* rout_ol_ohm: the loop open, the ol way (operating point in unity feedback through 1 GH, in_neg
*   held by 1 F at AC): |v(out)| for the 1 A.
* rout_cl_ohm: a second instance in true unity feedback (out wired to in_neg): |v(out)| for the 1 A.
* *_xchk: from the operating point. Open loop, 1/(g_sink + gds9): the PMOS M9 in parallel with the
*   NMOS sink, whose conductance is the cascode's, gds7 gds7c / (gm7c + gmb7c + gds7 + gds7c)
*   (M7 under M7_cas). Closed loop, that figure over the loop gain, 1 + A0 with A0 = |v(out)/v(in)|
*   of the open loop at 1 Hz. A DUT without devices of those names leaves them out.
* STATE follow_out_v / follow_in_v: the validity rule's (see ol.cir), of the open-loop instance.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir), one per instance
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0
Bbias_cl vref ibias_cl i = {ibias}*tanh(v(vref, ibias_cl)/0.05)

Vinp inp 0 dc {vcm} ac 0
Lfb out inn 1G
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}
Iout 0 out dc 0 ac 1

Xdut_cl inp out_cl out_cl ibias_cl en vdd vss udamp_ota
CL_cl out_cl 0 {cl}
Iout_cl 0 out_cl dc 0 ac 1

.control
set num_threads=1
op
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
let gds9 = @n.xdut.xm9.nsg13_lv_pmos[gds]
let gds7 = @n.xdut.xm7.nsg13_lv_nmos[gds]
let gds7c = @n.xdut.xm7_cas.nsg13_lv_nmos[gds]
let gm7c = @n.xdut.xm7_cas.nsg13_lv_nmos[gm] + @n.xdut.xm7_cas.nsg13_lv_nmos[gmb]
let g_sink = gds7*gds7c/(gm7c + gds7 + gds7c)
ac lin 1 1 1
let rout_ol_ohm = abs(v(out))
echo FIGURE rout_ol_ohm $&rout_ol_ohm
let rout_cl_ohm = abs(v(out_cl))
echo FIGURE rout_cl_ohm $&rout_cl_ohm
* the open loop's gain: the current off, 1 V on in_pos
alter iout acmag=0
alter iout_cl acmag=0
alter vinp acmag=1
ac lin 1 1 1
let a0 = abs(v(out))
let rout_ol_ohm_xchk = 1/(op1.g_sink + op1.gds9)
echo FIGURE rout_ol_ohm_xchk $&rout_ol_ohm_xchk
let rout_cl_ohm_xchk = rout_ol_ohm_xchk/(1 + a0)
echo FIGURE rout_cl_ohm_xchk $&rout_cl_ohm_xchk
.endc
.end
