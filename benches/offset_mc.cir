* offset_mc: input offset spread by Monte Carlo over device mismatch. setup.spice selects the
* kit's mos_xx_mismatch section, whose agauss() draws (Vt, beta, W, L per instance) are made
* anew at each parse; `setseed mc_seed` fixes them and each sample is a `reset` (re-parse).
* The parse made at load, before setseed, is not reproducible and is never analysed.
* offset_sigma_v / offset_mean_v: per sample, the unity-gain follower's op (out tied to in_neg,
*   in_pos at vcm): offset = v(out) - vcm; sample mean and standard deviation (n - 1) over
*   mc_samples samples drawn from seed mc_seed.
* offset_sigma_v_xchk / offset_mean_v_xchk: the same follower over a second, independent set of
*   mc_samples draws, from seed mc_seed + 1 (so the second set of a run at seed S is the first set
*   of a run at seed S + 1). Sharing no draw with the first set, it catches what a second reading
*   of the same draws cannot: draws that do not vary from sample to sample, a seed that is not
*   applied, or too few samples for the sigma they give. The two differ by sampling alone: a
*   sample sigma's own relative spread is 1/sqrt(2(n - 1)), and the tolerance udamp holds the
*   pair to follows from the sample count (src/udamp/mcstats.py).
* STATE offset_v: each sample's v(out) - vcm, as the follower held it: what the sample saw, not a
*   figure. udamp's validity rule (src/udamp/validity.py) reads it against the spec's follower
*   window and takes no figure from a run whose samples are not all inside it (a latched output
*   at a rail gives every sample the same offset, so a sigma of microvolts).
* The hand estimate it is held against (Pelgrom, from the kit's own mismatch parameters, for the
*   pair and the mirror, referred to the input with the simulated gm/Id): src/udamp/mcstats.py,
*   printed beside this bench's sigma by `udamp sim lab3`.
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

Vinp inp 0 dc {vcm}
Xdut inp out out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
* made before any analysis, these live in the const plot, seen from every later plot
let offset_v = vector(mc_samples)
let offset_xchk_v = vector(mc_samples)
let n_ratio = mc_samples/(mc_samples - 1)
setseed $&mc_seed
let sample_idx = 0
while sample_idx lt mc_samples
  reset
  op
  let offset_v[sample_idx] = v(out) - vcm
  let sample_idx = sample_idx + 1
end
let seed_xchk = mc_seed + 1
setseed $&seed_xchk
let sample_idx = 0
while sample_idx lt mc_samples
  reset
  op
  let offset_xchk_v[sample_idx] = v(out) - vcm
  let sample_idx = sample_idx + 1
end
setplot const
let offset_mean_v = mean(offset_v)
let offset_sigma_v = sqrt(mean((offset_v - offset_mean_v)^2)*n_ratio)
let offset_mean_v_xchk = mean(offset_xchk_v)
let offset_sigma_v_xchk = sqrt(mean((offset_xchk_v - offset_mean_v_xchk)^2)*n_ratio)
echo FIGURE offset_mean_v $&offset_mean_v
echo FIGURE offset_sigma_v $&offset_sigma_v
echo FIGURE offset_mean_v_xchk $&offset_mean_v_xchk
echo FIGURE offset_sigma_v_xchk $&offset_sigma_v_xchk
echo STATE offset_v $&offset_v
.endc
.end
