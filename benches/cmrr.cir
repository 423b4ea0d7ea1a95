* cmrr: common-mode rejection at cmrr_freq_hz (the row's condition in the spec), open loop, the
* ol way: the operating point is set in unity feedback through a 1 GH inductor (DC closed) and
* in_neg is held at AC by a 1 F cap.
* cmrr_db: two AC runs. Run 1 (differential): 1 V on in_pos only, a_dm = v(out).
*   Run 2 (common mode): 1 V on in_pos and 1 V on in_neg (the source in series with Cfb),
*   a_cm = v(out). cmrr_db = 20 log10 |a_dm / a_cm| at cmrr_freq_hz.
* cmrr1_db: the first stage's CMRR, 20 log10 |A1/Acm1| at cmrr_freq_hz, from the same two runs
*   read at x (v(xdut.x)): the pair's differential against its common-mode current into x, which
*   lab 1's CMRR1 = A1/Acm1 derives (tests/test_hand.py holds it against that). A DUT without a
*   node x (a hand-in may name it otherwise) prints the line without a value, never an earlier one:
*   its vectors are used nowhere else in the deck, and a failed let leaves them undefined.
* cmrr_db_xchk: a DC sweep on a second instance (same corner, no mismatch, so identical): a
*   bench-only feedback source Ecm sets in_pos = in_neg + (vcm - out), which holds out at vcm
*   (within the offset) while the common mode on in_neg (Vcm_dc) sweeps vcm +- 10 mV; the input
*   difference vid the loop needs moves by 1/CMRR per volt of common mode, so
*   cmrr_db_xchk = -20 log10 |d vid / d vcm| (slope over the 20 mV span). Out barely moves, so
*   the gain error (1/A, the same size as 1/CMRR here) does not enter, as it would in a
*   follower's DC slope. The span is small because CMRR falls fast with vcm: the tail (M5)
*   has only a few hundred mV.
* STATE follow_out_v / follow_in_v: out and in_pos of the first instance at its operating point
*   (a follower at DC), what the bench saw of the circuit, not figures: udamp's validity rule
*   (src/udamp/validity.py) takes no figure from a loop that does not hold out at in_pos (a
*   latched output's gains are both tiny, and their ratio is not the amplifier's CMRR).
* STATE cmrr_ac_freq_hz: the frequency of the AC point as the analysis ran it (its own frequency
*   vector), which udamp's tests hold against the spec's condition.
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

Vinp inp 0 dc {vcm} ac 1
Lfb out inn 1G
Cfb inn cmn 1
Vcmn cmn 0 dc 0 ac 0
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

* cross-check instance: its own bias source (the same law); in_neg on the swept source,
* in_pos from Ecm
Bbias_dc vref ibias_dc i = {ibias}*tanh(v(vref, ibias_dc)/0.05)
Vcm_dc inn_dc 0 dc {vcm}
Vo_ref o_ref 0 dc {vcm}
Ecm inp_dc inn_dc o_ref out_dc 1
Xdut_dc inp_dc inn_dc out_dc ibias_dc en vdd vss udamp_ota
CL_dc out_dc 0 {cl}

.control
set num_threads=1
op
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
ac lin 1 $&cmrr_freq_hz $&cmrr_freq_hz
let a_dm = v(out)
let x_dm = v(xdut.x)
let cmrr_ac_freq_hz = real(frequency)
echo STATE cmrr_ac_freq_hz $&cmrr_ac_freq_hz
alter vcmn acmag=1
ac lin 1 $&cmrr_freq_hz $&cmrr_freq_hz
let a_cm = v(out)
let cmrr_db = db(ac1.a_dm/a_cm)
echo FIGURE cmrr_db $&cmrr_db
let x_cm = v(xdut.x)
let cmrr1_db = db(ac1.x_dm/x_cm)
echo FIGURE cmrr1_db $&cmrr1_db
let vcm_lo = vcm - 0.01
let vcm_hi = vcm + 0.01
dc vcm_dc $&vcm_lo $&vcm_hi 0.01
let vid = v(inp_dc) - v(inn_dc)
let cmrr_db_xchk = -db(abs((vid[2] - vid[0])/0.02))
echo FIGURE cmrr_db_xchk $&cmrr_db_xchk
.endc
.end
