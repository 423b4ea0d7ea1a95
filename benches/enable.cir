* enable: power-up time of the unity-gain follower (out tied to in_neg, in_pos at vcm, CL).
* The cell starts powered down (operating point with en at vss); at 1 us en rises to vdd in
* 1 ns. The band is enable_band_pct, the row's condition in the spec.
* enable_time_s      : max step 2 ns. From the en edge (its 50 % point, by meas) until out stays
*   within the band of its final value: out at the end of a 5 us window after the edge. The band
*   is enable_band_pct of vcm, what the follower's output should be: read relative to the final
*   value itself it would shrink to picovolts for a cell whose output ends near vss (inputs
*   swapped: the loop latches) and time solver noise.
* enable_time_s_xchk : independent of the first in each part it is made of. A second transient
*   with max step 0.5 ns, read by vector arithmetic, not meas: the edge is the first sample with
*   en above vdd/2, the settling point the last sample outside the band. Its final value is not a
*   transient's last sample but the cell's own operating point with en held at vdd (a separate
*   `op`), and its band is enable_band_pct of that final value. A window too
*   short for the output to settle (a last sample that is not the final value), a wrong edge (the
*   falling one), a first crossing taken for the last, a band of the wrong size or a step-size
*   error would move the two figures apart.
* What the bench saw of the circuit (STATE lines, not figures): follow_out_v and follow_in_v, out
* and in_pos at the end of the window; enable_left_band, 1 if out was outside the band at some
* point after the en edge, else 0. A cell that does not follow (out away from in_pos by more than
* the spec's follower window) or never leaves the band (no power-down state) has no enable time:
* udamp's validity rule (src/udamp/validity.py) takes no figure from such a run and says why.
* The stimulus as applied, read from the first transient's own vectors (STATE lines, which udamp's
* tests hold against the spec's conditions): enable_band_v, the band in volts; en_low_v and
* en_high_v, en at the start and at the end of the window.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* dc 0: the transients' start (powered down); the cross-check's `op` alters it to vdd
Ven en 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1 2)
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
* made before any analysis, in the const plot, so seen from every plot; vdd is read here, as the
* spec's condition: in a transient's plot it names the node's waveform
let final_op_v = vector(1)
let en_on_v = vdd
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
let en_low_v = v(en)[0]
let en_high_v = v(en)[length(v(en)) - 1]
echo STATE follow_out_v $&final_v
echo STATE follow_in_v $&in_end_v
echo STATE enable_left_band $&enable_left_band
echo STATE enable_band_v $&band_v
echo STATE en_low_v $&en_low_v
echo STATE en_high_v $&en_high_v
* the cross-check's final value: the enabled cell at rest, before its transient (an `op` after
* it would leave the waveform in another plot)
alter ven dc = $&en_on_v
op
let final_op_v[0] = v(out)
alter ven dc = 0
tran 0.5n 6u 0 0.5n
let band_op_v = enable_band_pct / 100 * final_op_v
let outside = abs(v(out) - final_op_v) gt band_op_v
let en_high = v(en) gt en_mid
* latest time outside the band; earliest time with en high (times with en low pushed to 1 s)
let t_last_out = vecmax(time * outside)
let t_first_high = vecmin(time * en_high + (1 - en_high))
let enable_time_s_xchk = t_last_out - t_first_high
echo FIGURE enable_time_s_xchk $&enable_time_s_xchk
.endc
.end
