# expected grade of s18 at typ 27 C, from reasoning (checked against the simulation)
case: s18
change: "bias diode M6 halved: every mirror ratio doubles"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "gm and gds both scale with the current; the devices move toward moderate inversion: ~ 2 dB less, ~ 70 dB"}
  ugb_hz: {verdict: pass, why: "gm1 ~ Id in weak inversion: the UGB doubles, and more with the zero's lift"}
  pm_deg: {verdict: fail, why: "gm9 (p2) grows with the current as gm1 does, but the crossover climbs past the pole of Rz with x's capacitance (the cell's Rz is long, for the extracted layout's UGB): PM ~ 43 deg, more than 3 deg below 60"}
  supply_current_a: {verdict: fail, why: "tail 3x and output sink 16x the bias current: 10 + 27 + 140 uA ~ 177 uA, more than 5 % above 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: twice the tail and sink currents: ~ 24 V/us"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "stretch: every term of the note scales with the current alike: ~ 87 dB"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
