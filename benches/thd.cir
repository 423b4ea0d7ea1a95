* thd: harmonic distortion of the unity-gain follower (out tied to in_neg, CL on out) driven by
* a sine of thd_vpp (peak to peak) at thd_freq_hz around vcm, the thd row's conditions from the
* spec. A fixed step of 1/1000 period; the first 1 us (start-up) is not kept, the 4 periods after
* it are (steady: the last one alone gives the same THD).
* thd_pct      : ngspice `fourier` on the last period (harmonics 2 to 10, grid of 1000 points).
* thd_pct_xchk : a direct DFT (mean of v(out) times cos and sin of each harmonic) over all 4 kept
*   periods of the same waveform, resampled on the step grid by `linearize` (ngspice's `fft`
*   pads to a power of two, which moves the harmonics off its bins). A second method on more
*   periods: a wrong scale, a missing harmonic or a non-steady window would show.
* The two agree to several digits because the waveform repeats exactly from period to period on
* the step grid.
* STATE follow_out_v / follow_in_v: the mean of out and of in_pos over the kept periods, what the
*   bench saw of the circuit, not figures: udamp's validity rule (src/udamp/validity.py) takes no
*   figure from a follower that does not follow (a latched output's THD is not the amplifier's).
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
let t_step = 1e-3/thd_freq_hz
let t_start = 1e-6
let t_stop = t_start + 4/thd_freq_hz
tran $&t_step $&t_stop $&t_start $&t_step
let out_mean_v = mean(v(out))
let in_mean_v = mean(v(inp))
echo STATE follow_out_v $&out_mean_v
echo STATE follow_in_v $&in_mean_v
fourier $&thd_freq_hz v(out)
* the first fourier call's THD (in %) of its first vector is thd11
let thd_pct = thd11
echo FIGURE thd_pct $&thd_pct
let vo = v(out)
linearize vo
* 4000 samples = exactly 4 periods (the 4001st repeats the first phase)
let vo_win = vo[0,3999]
let t_win = time[0,3999]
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
