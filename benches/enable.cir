* enable: power-up time of the unity-gain follower (out tied to in_neg, in_pos at vcm, CL).
* The cell starts powered down (operating point with en at vss); at 1 us en rises to vdd in
* 1 ns. enable_time_s is the time from the en edge (its 50 % point) until out stays within a
* band of its final value, the final value being out at the end of a 5 us window after the edge
* (out is flat to 1 uV 0.3 us after the edge, so 5 us is long enough). The band is
* enable_band_pct (the row's condition in the spec) of vcm, the follower's output: read relative to the final value itself, it would shrink to
* picovolts for a cell whose output ends near vss (inputs swapped: the loop latches) and time
* solver noise.
* What the bench saw of the circuit (STATE lines, not figures): follow_out_v and follow_in_v, out
* and in_pos at the end of the window; enable_left_band, 1 if out was outside the band at some
* point after the en edge, else 0. A cell that does not follow (out away from in_pos by more than
* the spec's follower window) or never leaves the band (no power-down state) has no enable time:
* udamp's validity rule (src/udamp/validity.py) takes no figure from such a run and says why.
* enable_time_s      : max step 2 ns.
* enable_time_s_xchk : a second run with max step 0.5 ns, read another way: no meas, but vector
*   arithmetic on the waveform: the edge is the first sample with en above vdd/2, the settling
*   point the last sample outside the band. A wrong edge (the falling one), a first crossing
*   taken for the last, or a step-size error would move the two figures apart.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pulse(0 {vdd} 1u 1n 1n 1 2)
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
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, whatever netlist the run holds, and udamp takes no figure from the run
stop after $&tran_points
let en_mid = vdd/2
let band_v = enable_band_pct / 100 * vcm
tran 1n 6u 0 2n
let final_v = v(out)[length(v(out)) - 1]
let err_v = abs(v(out) - final_v)
meas tran t_en when v(en)=$&en_mid rise=1
meas tran t_settled when err_v=$&band_v cross=last
let enable_time_s = t_settled - t_en
echo FIGURE enable_time_s $&enable_time_s
let in_end_v = v(inp)[length(v(inp)) - 1]
let enable_left_band = vecmax((err_v gt band_v) * (time gt t_en))
echo STATE follow_out_v $&final_v
echo STATE follow_in_v $&in_end_v
echo STATE enable_left_band $&enable_left_band
tran 0.5n 6u 0 0.5n
let final_v = v(out)[length(v(out)) - 1]
let outside = abs(v(out) - final_v) gt band_v
let en_high = v(en) gt en_mid
* latest time outside the band; earliest time with en high (times with en low pushed to 1 s)
let t_last_out = vecmax(time * outside)
let t_first_high = vecmin(time * en_high + (1 - en_high))
let enable_time_s_xchk = t_last_out - t_first_high
echo FIGURE enable_time_s_xchk $&enable_time_s_xchk
.endc
.end
