* psrr: power supply rejection from vdd and from vss at psrr_freq_hz (the lab 3 suite's condition),
* the ol way (operating point in unity feedback through 1 GH, the loop open at AC, in_neg held by
* 1 F). Three AC runs at the one frequency: 1 V on in_pos (a_dm = v(out)), then 1 V on Vdd alone
* (a_vdd), then 1 V on Vss alone (a_vss).
* psrr_vdd_db = 20 log10 |a_dm / a_vdd|, psrr_vss_db = 20 log10 |a_dm / a_vss| (the manual's
*   section 10: the differential gain over the supply's gain to the output).
* *_xchk: the same rejection at DC by another method: the loop closed (the inductor is a short at
*   DC), the supply stepped by supply_step_v (an operating point at each level). The follower's
*   output moves by the step's input-referred error times A0/(1 + A0), A0 = |a_dm| at 1 Hz (the
*   loop open), so the error is d(out) (1 + A0)/A0 and psrr_*_xchk = 20 log10 |step / error|.
*   The bias source's reference (vref) stays at the spec's vdd: the step is the cell's supply alone.
* STATE follow_out_v / follow_in_v: the validity rule's (see ol.cir).
* STATE psrr_ac_freq_hz: the AC point's frequency as the analysis ran it.
.include setup.spice

Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir)
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

Vinp inp 0 dc {vcm} ac 1
Lfb out inn 1G
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
op
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
ac lin 1 1 1
let a0 = abs(v(out))
let ref_err = 1 + 1/a0
set ref_err = $&ref_err
ac lin 1 $&psrr_freq_hz $&psrr_freq_hz
let a_dm = v(out)
let psrr_ac_freq_hz = real(frequency)
echo STATE psrr_ac_freq_hz $&psrr_ac_freq_hz
alter vinp acmag=0
alter vdd acmag=1
ac lin 1 $&psrr_freq_hz $&psrr_freq_hz
let psrr_vdd_db = db(ac2.a_dm/v(out))
echo FIGURE psrr_vdd_db $&psrr_vdd_db
alter vdd acmag=0
alter vss acmag=1
ac lin 1 $&psrr_freq_hz $&psrr_freq_hz
let psrr_vss_db = db(ac2.a_dm/v(out))
echo FIGURE psrr_vss_db $&psrr_vss_db
* the DC method: each supply swept over its step (two points in one plot, so the difference keeps
* double precision; a printed value has six digits, too few for 100 dB of rejection). In a dc
* plot `vdd` is the node's voltage, so the conditions are read as const.vdd and so on.
let vdd_hi = const.vdd + const.supply_step_v
dc vdd $&const.vdd $&vdd_hi $&const.supply_step_v
let psrr_vdd_db_xchk = 20*log10(const.supply_step_v/(abs(v(out)[1] - v(out)[0])*$ref_err))
echo FIGURE psrr_vdd_db_xchk $&psrr_vdd_db_xchk
dc vss 0 $&const.supply_step_v $&const.supply_step_v
let psrr_vss_db_xchk = 20*log10(const.supply_step_v/(abs(v(out)[1] - v(out)[0])*$ref_err))
echo FIGURE psrr_vss_db_xchk $&psrr_vss_db_xchk
.endc
.end
