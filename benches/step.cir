* step: small-signal step response of the unity-gain follower (out tied to in_neg, CL on out),
* lab 3's link between phase margin and ringing (TSEK37 Part III, 13.2).
* in_pos sits at vcm and steps up by step_v in 0.1 ns. step_v stays small-signal: the follower's
* slope is about step_v times 2 pi its closed-loop bandwidth: at 20 mV, under the slew row's
* 5 V/us for any bandwidth below 40 MHz (the spike at the edge itself is capacitive feedthrough).
* Time scale: the follower's own. An AC sweep of the closed loop gives its -3 dB frequency f_cl;
* the edge comes 2/f_cl after the start and the window runs 40/f_cl past it (a one-pole follower
* settles to 0.1 % in 1.1/f_cl, the cell with its Rz doubled in a few 1/f_cl), at a max step of
* 1/(400 f_cl). Every DUT, the cell at tens of MHz or the 100 kHz ideal op-amp of the unit tests,
* so gets the same count of points (about 17k) and the same resolution of its peaks.
* Accuracy: out moves by 20 mV around 0.6 V, and 1 % of overshoot is 0.2 mV, a third of what
* ngspice's default reltol (1e-3 of 0.6 V) lets a point's solution be off by. The max step sets
* the accuracy here (at 1/(20 f_cl) and default tolerances the overshoot read visibly high);
* reltol 1e-6 and vntol 1 nV take the solution's tolerance out of the question as well.
* Figures (final: out at the end of the window; the step: final minus out at the start):
* step_overshoot_pct : (max of out after the edge - final) / step * 100.
* step_ringing       : the count of excursions of out above final + ring_band_pct % of the step
*                      after the edge (rises through that level; each excursion holds a peak).
* step_settle_s      : from the input edge (its 50 % point) until out stays within
*                      ring_band_pct % of the step around final.
* f_cl_hz            : the follower's -3 dB frequency (the time scale above).
* gm9_s              : gm of the second-stage device at the operating point, when the DUT names it
*                      xm9 (the seed lab's name; lab 1's Rz = 1/gm9 puts the zero at infinity).
* rz_ohm             : the DC resistance of the nulling resistor, heads included (the r3_cmc
*                      model's r_dc; its r_ac leaves the heads out), when the DUT names it xrz
*                      (the seed lab's name; udamp.rzsweep's copies do).
*   For a device the DUT does not hold, ngspice prints an error line and an empty value: that
*   FIGURE line carries no number, udamp takes none, and the bench runs on.
* step_out.txt (run folder): time, v(out), time, v(in_pos) over the window (wrdata), for the plots
*   and for udamp.rzsweep's second reading of overshoot, ringing and settling from the samples.
* step_closed_loop.txt (run folder): frequency, re, im of the follower's closed loop v(out)/v(in_pos)
*   from the AC analysis (in_pos carries ac 1): the same loop udamp.rzsweep reads from the step's
*   waveform, read in the frequency domain, for its check.
* STATE follow_out_v / follow_in_v: out and in_pos at the operating point (udamp's validity rule
*   takes no figure from a follower that does not follow).
.include setup.spice
.options reltol=1e-6 vntol=1e-9

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: the same compliant source as every bench (see ol.cir)
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

* the edge's delay is set in the control block once the time scale is known
Vinp inp 0 dc {vcm} ac 1 pulse({vcm} {vcm+step_v} 1 0.1n 0.1n 1 2)
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, whatever netlist the run holds, and udamp takes no figure from the run
stop after $&tran_points
op
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
let gm9_s = @n.xdut.xm9.nsg13_lv_pmos[gm]
echo FIGURE gm9_s $&gm9_s
let rz_ohm = @n.xdut.xrz.nr1[r_dc]
echo FIGURE rz_ohm $&rz_ohm
ac dec 40 1 10e9
wrdata step_closed_loop.txt v(out)
let g_db = db(v(out))
let g_3db = g_db[0] - 3.0103
meas ac f_cl_hz when g_db=$&g_3db fall=1
echo FIGURE f_cl_hz $&f_cl_hz
* control variables, not vectors: a vector lives in the plot it was made in (this AC's), the
* transient below makes a plot of its own
let t_edge = 2 / f_cl_hz
let t_stop = t_edge + 40 / f_cl_hz
let t_max = 1 / (400 * f_cl_hz)
let v_high = vcm + step_v
set t_edge = $&t_edge
set t_stop = $&t_stop
set t_max = $&t_max
alter @vinp[pulse] = [ $&vcm $&v_high $t_edge 0.1n 0.1n 1 2 ]
tran $t_max $t_stop 0 $t_max
let n = length(v(out))
let initial_v = v(out)[0]
let final_v = v(out)[n - 1]
let step_out_v = final_v - initial_v
let band_v = ring_band_pct / 100 * step_out_v
let v_mid = vcm + step_v / 2
meas tran t_in_mid when v(inp)=$&v_mid rise=1
meas tran peak_v max v(out) from=$t_edge to=$t_stop
let step_overshoot_pct = (peak_v - final_v) / step_out_v * 100
echo FIGURE step_overshoot_pct $&step_overshoot_pct
let ring_v = final_v + band_v
let above = v(out) gt ring_v
let was_below = 1 - above[0, n - 2]
let rises = above[1, n - 1] * was_below
let step_ringing = mean(rises) * length(rises)
echo FIGURE step_ringing $&step_ringing
let err_v = abs(v(out) - final_v)
meas tran t_settled when err_v=$&band_v cross=last
let step_settle_s = t_settled - t_in_mid
echo FIGURE step_settle_s $&step_settle_s
wrdata step_out.txt v(out) v(inp)
.endc
.end
