* ol_mc: the open-loop bench (benches/ol.cir) over device mismatch, one value per Monte Carlo sample.
* setup.spice selects the kit's mos_xx_mismatch section, whose agauss() draws (Vt, mobility, W, L
* per instance) are made anew at each parse; `setseed mc_seed` fixes them and each sample is a
* `reset` (re-parse). The parse made at load, before setseed, is not reproducible and is never
* analysed. The draws are made in the same order as offset_mc's, so with one seed both benches see
* the same dies (offset_v here equals offset_mc's STATE offset_v sample by sample).
* The circuit and each measure are ol.cir's: the operating point in unity feedback through 1 GH
* (DC closed), the AC sweep with the loop open (in_neg held by 1 F).
* SAMPLES lines (mc_samples values each, sample order, SI units); the statistics are udamp's
* (src/udamp/mcstats.py), the bench prints none:
*   offset_v          v(out) - vcm at the operating point (the follower's output offset)
*   supply_current_a  -i(Vdd) + i(Vib), the cell's supply plus the current into the ibias pin
*   gain_db           |v(out)| at 1 Hz
*   ugb_hz            the first falling 0 dB crossing
*   pm_deg            180 + the phase there
* A measure that fails in a sample leaves no vector, and the sample's slot would keep the value
* vector() put there (its index): each sample's three AC measures are counted, and gain_db, ugb_hz
* and pm_deg are printed only when every sample gave all three.
* STATE offset_v: the same per-sample offsets, as the follower held them: what each sample saw,
*   for udamp's validity rule (src/udamp/validity.py), which takes nothing from a run with a
*   sample outside the spec's follower window (a latched output's gain is not the amplifier's).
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
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
set num_threads=1
setseed $&mc_seed
* made before any analysis, these live in the const plot, seen from every later plot
let offset_v_samples = vector(mc_samples)
let supply_current_a_samples = vector(mc_samples)
let gain_db_samples = vector(mc_samples)
let ugb_hz_samples = vector(mc_samples)
let pm_deg_samples = vector(mc_samples)
let ac_measured = 0
let sample_idx = 0
while sample_idx lt mc_samples
  reset
  op
  let offset_v_samples[sample_idx] = v(out) - vcm
  let supply_current_a_samples[sample_idx] = -i(vdd) + i(vib)
  * 1 Hz start: the 1 GH / 1 F loop resonates at 5 uHz, so the loop is open from here up
  ac dec 40 1 1e9
  let a_db = db(v(out))
  let a_deg = 180/pi*cph(v(out))
  meas ac gain_db find a_db at=1
  meas ac ugb_hz when a_db=0 fall=1
  meas ac phase_at_ugb find a_deg when a_db=0 fall=1
  let gain_db_samples[sample_idx] = gain_db
  let ugb_hz_samples[sample_idx] = ugb_hz
  let pm_deg_samples[sample_idx] = 180 + phase_at_ugb
  * counts only if all three measures were found (an undefined one fails the let)
  let ac_measured = ac_measured + 0*gain_db + 0*ugb_hz + 0*phase_at_ugb + 1
  let sample_idx = sample_idx + 1
end
setplot const
echo SAMPLES offset_v $&offset_v_samples
echo SAMPLES supply_current_a $&supply_current_a_samples
echo STATE offset_v $&offset_v_samples
if ac_measured = mc_samples
  echo SAMPLES gain_db $&gain_db_samples
  echo SAMPLES ugb_hz $&ugb_hz_samples
  echo SAMPLES pm_deg $&pm_deg_samples
end
.endc
.end
