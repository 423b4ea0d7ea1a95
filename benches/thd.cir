* thd: harmonic distortion of the unity-gain follower (out tied to in_neg, CL on out) driven by
* a sine of thd_vpp (peak to peak) at thd_freq_hz around vcm, the thd row's conditions from the
* spec. Two transients, each read on a whole number of periods after the start-up is dropped.
* thd_pct      : a fixed step of 1/1000 period; the first 1 us (start-up) is not kept, the 4
*   periods after it are. ngspice `fourier` on the last period (harmonics 2 to 10, grid of 1000
*   points).
* thd_pct_xchk : a second simulation, read by another method: a fixed step of 1/1536 period (not a
*   multiple of the first's), the first 2 us dropped and the 6 periods after it kept, read by a
*   direct DFT (mean of v(out) times cos and sin of each harmonic 1 to 10) over all 6 periods,
*   resampled on the step grid by `linearize` (ngspice's `fft` pads to a power of two, which
*   moves the harmonics off its bins). If something were wrong the two would differ: a time step
*   too coarse for the harmonics (integration error is itself distortion, and it scales with the
*   step); a window that is not yet steady (a start-up tail inside the first, early, short window
*   is not in the second, later, longer one); a window that is not a whole number of periods
*   (leakage, which depends on the window); a wrong scale or a missing harmonic in either reading.
* STATE follow_out_v / follow_in_v: the mean of out and of in_pos over the kept periods, what the
*   bench saw of the circuit, not figures: udamp's validity rule (src/udamp/validity.py) takes no
*   figure from a follower that does not follow (a latched output's THD is not the amplifier's).
* STATE thd_in_vpp / thd_in_freq_hz: the stimulus as applied, read from the first transient's
*   in_pos waveform (its peak to peak over the kept periods; its frequency from two successive
*   rising crossings of vcm), which udamp's tests hold against the spec's conditions.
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

Vinp inp 0 sin({vcm} {thd_vpp/2} {thd_freq_hz})
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, whatever netlist the run holds, and udamp takes no figure from the run
stop after $&tran_points
set nfreqs=11
set fourgridsize=1000
let in_mid_v = vcm
let t_step = 1e-3/thd_freq_hz
let t_start = 1e-6
let t_stop = t_start + 4/thd_freq_hz
tran $&t_step $&t_stop $&t_start $&t_step
let out_mean_v = mean(v(out))
let in_mean_v = mean(v(inp))
echo STATE follow_out_v $&out_mean_v
echo STATE follow_in_v $&in_mean_v
let thd_in_vpp = vecmax(v(inp)) - vecmin(v(inp))
meas tran t_rise_a when v(inp)=$&in_mid_v rise=2
meas tran t_rise_b when v(inp)=$&in_mid_v rise=3
let thd_in_freq_hz = 1/(t_rise_b - t_rise_a)
echo STATE thd_in_vpp $&thd_in_vpp
echo STATE thd_in_freq_hz $&thd_in_freq_hz
fourier $&thd_freq_hz v(out)
* the first fourier call's THD (in %) of its first vector is thd11
let thd_pct = thd11
echo FIGURE thd_pct $&thd_pct
let t_step_xchk = 1/(1536*thd_freq_hz)
let t_start_xchk = 2e-6
let t_stop_xchk = t_start_xchk + 6/thd_freq_hz
tran $&t_step_xchk $&t_stop_xchk $&t_start_xchk $&t_step_xchk
let vo = v(out)
linearize vo
* 9216 samples = exactly 6 periods (the 9217th repeats the first phase)
let vo_win = vo[0,9215]
let t_win = time[0,9215]
let w_sig = 2*pi*thd_freq_hz
let fund_sq = mean(vo_win*cos(w_sig*t_win))^2 + mean(vo_win*sin(w_sig*t_win))^2
let harm_sq = 0
let harm = 2
while harm le 10
  let w_harm = harm*w_sig
  let harm_sq = harm_sq + mean(vo_win*cos(w_harm*t_win))^2 + mean(vo_win*sin(w_harm*t_win))^2
  let harm = harm + 1
end
let thd_pct_xchk = 100*sqrt(harm_sq/fund_sq)
echo FIGURE thd_pct_xchk $&thd_pct_xchk
.endc
.end
