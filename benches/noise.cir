* noise: input-referred noise of the op-amp in open loop, the ol way (operating point in unity
* feedback through 1 GH, the loop open at AC with in_neg held by 1 F), from ngspice's .noise with
* the kit's own noise models, referred to in_pos by the simulator (inoise_spectrum).
* noise_lo_v_per_rthz, noise_hi_v_per_rthz: the spot density at noise_lo_hz and noise_hi_hz (a
*   .noise of one point at each).
* noise_rms_v: the input noise integrated from noise_from_hz to the UGB (a .noise over that band;
*   its inoise_total). The UGB is this bench's own, from an AC sweep of the same loop (ol's method).
* flicker_corner_hz: where the density squared falls to twice the white floor (1/f part = white
*   part), the floor being the spectrum's lowest density below the UGB; interpolated on log f.
* *_xchk: the same figures from the operating point's own noise sources instead of .noise: the
*   drain current noise of the pair M1 and the mirror M3 (PSP's op outputs sid, white, and sfl,
*   flicker at 1 Hz), each side's pair and mirror device referred by gm1, both sides:
*   S(f) = 2 (sid1 + sid3 + (sfl1 + sfl3)/f) / gm1^2. It leaves out the tail (common mode) and the
*   second stage (referred through the first stage's gain), so it sits a little under the .noise
*   figure; a factor of 2 in either, or the OSDI noise sum counting a source twice, shows. The
*   corner is then (sfl1 + sfl3)/(sid1 + sid3), the band integral closed form.
*   A DUT without devices of those names leaves the *_xchk figures out.
* STATE op_m1_gm_s, op_m3_gm_s: gm of M1 and M3, for udamp's hand thermal estimate
*   (src/udamp/noise.py: gm1, gm3 and the kit's thermal noise factor).
* STATE noise_band_hz: the upper end of the integral (the UGB as the bench found it).
* STATE follow_out_v / follow_in_v: the validity rule's (see ol.cir).
* inoise.txt (run folder): the input-referred density against frequency, for the plot.
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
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
* read straight into echo, never through a `let`: a failed let keeps an earlier value
echo STATE op_m1_gm_s $&@n.xdut.xm1.nsg13_lv_nmos[gm]
echo STATE op_m3_gm_s $&@n.xdut.xm3.nsg13_lv_pmos[gm]
let sid_sum = @n.xdut.xm1.nsg13_lv_nmos[sid] + @n.xdut.xm3.nsg13_lv_pmos[sid]
let sfl_sum = @n.xdut.xm1.nsg13_lv_nmos[sfl] + @n.xdut.xm3.nsg13_lv_pmos[sfl]
let gm1_sq = @n.xdut.xm1.nsg13_lv_nmos[gm]^2
ac dec 40 1 1e9
let a_db = db(v(out))
meas ac band_hz when a_db=0 fall=1
echo STATE noise_band_hz $&band_hz
* the spot runs first: a .noise of one point makes one plot (its spectrum), a sweep two (the
* spectrum, then the integral), so the plots are noise1 .. noise6 in this order
noise v(out) vinp lin 1 $&noise_lo_hz $&noise_lo_hz
let noise_lo_v_per_rthz = noise1.inoise_spectrum
echo FIGURE noise_lo_v_per_rthz $&noise_lo_v_per_rthz
noise v(out) vinp lin 1 $&noise_hi_hz $&noise_hi_hz
let noise_hi_v_per_rthz = noise2.inoise_spectrum
echo FIGURE noise_hi_v_per_rthz $&noise_hi_v_per_rthz
noise v(out) vinp dec 20 $&noise_from_hz 1e9
setplot noise3
wrdata inoise.txt inoise_spectrum
* the white floor: the lowest density below the band's end
let below = inoise_spectrum * (frequency le ac1.band_hz) + 1 * (frequency gt ac1.band_hz)
let floor_sq = vecmin(below)^2
let excess = inoise_spectrum^2 - 2*floor_sq
let k = 0
while excess[k] gt 0
  let k = k + 1
end
let lf = log10(frequency)
let frac = excess[k-1]/(excess[k-1] - excess[k])
let flicker_corner_hz = 10^(lf[k-1] + frac*(lf[k] - lf[k-1]))
echo FIGURE flicker_corner_hz $&flicker_corner_hz
noise v(out) vinp dec 20 $&noise_from_hz $&ac1.band_hz
let noise_rms_v = noise6.inoise_total
echo FIGURE noise_rms_v $&noise_rms_v
let s_lo = 2*(op1.sid_sum + op1.sfl_sum/noise_lo_hz)/op1.gm1_sq
let noise_lo_v_per_rthz_xchk = sqrt(s_lo)
echo FIGURE noise_lo_v_per_rthz_xchk $&noise_lo_v_per_rthz_xchk
let s_band = 2*(op1.sid_sum*(ac1.band_hz - noise_from_hz) + op1.sfl_sum*ln(ac1.band_hz/noise_from_hz))/op1.gm1_sq
let noise_rms_v_xchk = sqrt(s_band)
echo FIGURE noise_rms_v_xchk $&noise_rms_v_xchk
let flicker_corner_hz_xchk = op1.sfl_sum/op1.sid_sum
echo FIGURE flicker_corner_hz_xchk $&flicker_corner_hz_xchk
.endc
.end
