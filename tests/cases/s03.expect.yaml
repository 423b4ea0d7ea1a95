# expected grade of s03 at typ 27 C, from reasoning (checked against the simulation)
case: s03
change: "second stage M9 and output sink M7 both 25 % wider"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "A2 ~ gm9/gds9: both grow with the current, gain as the reference"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (6.9 uA each, gm/Id ~ 16.7, gm1 ~ 115 uS) into Cc ~ 1.1 pF gives ~ 17 MHz, lifted by the zero just above it: ~ 19 MHz, above 10"}
  pm_deg: {verdict: pass, why: "gm9 grows with M9's current (weak inversion), p2 = gm9/CL moves up: PM above the reference's 84"}
  supply_current_a: {verdict: pass, why: "M7 now 10x M6: 10 + 14 + 92 uA ~ 114 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc 4 pF = 18 V/us: ~ 11 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): ~ 84 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
claims:
  gain_db: {verdict: pass, why: "claimed as measured for this design; inside the gain_db tolerance"}
  ugb_hz: {verdict: fail, why: "claimed 40 MHz, twice the UGB (gm1/(2 pi Cc) unchanged, ~ 20 MHz): 100 % off against a 10 % tolerance"}
  pm_deg: {verdict: fail, why: "claimed 15 deg above the phase margin: outside the 5 deg tolerance"}
  p2_hz: {verdict: pass, why: "claimed as measured for this design; inside the p2_hz tolerance"}
  zero_hz: {verdict: pass, why: "claimed as measured for this design; inside the zero_hz tolerance"}
  supply_current_a: {verdict: pass, why: "claimed as measured for this design; inside the supply_current_a tolerance"}
