# expected grade of s18 at typ 27 C, from reasoning (checked against the simulation)
case: s18
change: "bias diode M6 halved (4u -> 2u): every mirror ratio doubles"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "gm and gds both scale with the current; the devices move toward moderate inversion: ~ 1 dB less, ~ 64 dB"}
  ugb_hz: {verdict: pass, why: "gm1 ~ Id in weak inversion: the UGB nearly doubles"}
  pm_deg: {verdict: pass, why: "gm9 (p2) grows with the current as gm1 does: PM at or above the reference's"}
  supply_current_a: {verdict: fail, why: "tail 3x and output sink 16x the bias current: 10 + 30 + 160 uA ~ 200 uA, a third above 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: twice the tail and sink currents: ~ 25 V/us"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "stretch: as the reference, lower with the tail's gds5 doubled"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
