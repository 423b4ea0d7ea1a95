* slew: large-signal slew rate of the unity-gain follower (out tied to in_neg, CL on out).
* in_pos steps vcm - 0.2 V -> vcm + 0.2 V at 0.2 us and back at 1.2 us, 1 ns edges, fixed
* 0.5 ns max step (at the slew row's limit, 5 V/us, the 20-80 % part of an edge takes 48 ns).
* slew_rise_v_per_s / slew_fall_v_per_s: 60 % of the step over the time out takes from its 20 %
*   to its 80 % point on that edge; slew_v_per_s is the smaller of the two.
* slew_rise_v_per_s_xchk / slew_fall_v_per_s_xchk / slew_v_per_s_xchk: the least-squares slope
*   of v(out) against time over each edge's 20 %-80 % window, and the smaller of the two (a
*   second method on the same waveform: it reads every point of the window, not two crossing
*   times, and does not use the step's size; a factor of 2 or a swapped edge would show). For a
*   window [t1, t2] of length T around tm the slope is the integral of (t - tm) v(out) over T^3/12.
*   Not the peak slope: with the cascoded tail, the tail node's capacitance adds current early
*   in an edge, so the peak runs well above the mean slope on an edge that is still
*   slew-limited as a whole. The window keeps out the feedthrough spike at each 1 ns input edge.
* STATE follow_out_v / follow_in_v: out and in_pos at the operating point before the first edge,
*   what the bench saw of the circuit, not figures: udamp's validity rule (src/udamp/validity.py)
*   takes no figure from a follower that does not follow (an output latched at a rail has no
*   edge of the amplifier's to time).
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

Vinp inp 0 pulse({vcm-0.2} {vcm+0.2} 0.2u 1n 1n 1u 2u)
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, whatever netlist the run holds, and udamp takes no figure from the run
stop after $&tran_points
tran 0.5n 2.2u 0 0.5n
let out_start_v = v(out)[0]
let in_start_v = v(inp)[0]
echo STATE follow_out_v $&out_start_v
echo STATE follow_in_v $&in_start_v
let v_step = 0.4
let v_20 = vcm - v_step/2 + 0.2*v_step
let v_80 = vcm - v_step/2 + 0.8*v_step
meas tran t20_rise when v(out)=$&v_20 rise=1
meas tran t80_rise when v(out)=$&v_80 rise=1
meas tran t80_fall when v(out)=$&v_80 fall=1
meas tran t20_fall when v(out)=$&v_20 fall=1
let slew_rise_v_per_s = 0.6*v_step / (t80_rise - t20_rise)
let slew_fall_v_per_s = 0.6*v_step / (t20_fall - t80_fall)
let slew_v_per_s = min(slew_rise_v_per_s, slew_fall_v_per_s)
echo FIGURE slew_rise_v_per_s $&slew_rise_v_per_s
echo FIGURE slew_fall_v_per_s $&slew_fall_v_per_s
echo FIGURE slew_v_per_s $&slew_v_per_s
let tm_rise = (t20_rise + t80_rise)/2
let tm_fall = (t80_fall + t20_fall)/2
let moment_rise = (time - tm_rise)*v(out)
let moment_fall = (time - tm_fall)*v(out)
meas tran m_rise integ moment_rise from=$&t20_rise to=$&t80_rise
meas tran m_fall integ moment_fall from=$&t80_fall to=$&t20_fall
let slew_rise_v_per_s_xchk = m_rise / ((t80_rise - t20_rise)^3/12)
let slew_fall_v_per_s_xchk = -m_fall / ((t20_fall - t80_fall)^3/12)
let slew_v_per_s_xchk = min(slew_rise_v_per_s_xchk, slew_fall_v_per_s_xchk)
echo FIGURE slew_rise_v_per_s_xchk $&slew_rise_v_per_s_xchk
echo FIGURE slew_fall_v_per_s_xchk $&slew_fall_v_per_s_xchk
echo FIGURE slew_v_per_s_xchk $&slew_v_per_s_xchk
.endc
.end
