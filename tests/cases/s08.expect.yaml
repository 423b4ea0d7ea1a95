# expected grade of s08 at typ 27 C, from reasoning (checked against the simulation)
case: s08
change: "input pair at L = 2u instead of 4u (same W)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "the shorter pair's gds2 (DIBL) roughly doubles: A1 loses ~ 1-2 dB, ~ 64 dB, above 60"}
  ugb_hz: {verdict: pass, why: "deeper weak inversion and less gate capacitance at the pair: gm1 a little up, UGB ~ 20 MHz"}
  pm_deg: {verdict: pass, why: "unchanged by the edit; as the reference: p2 = gm9/(2 pi (CL + C2)) with gm9 ~ 1.4 mS sits ~ 4x above the UGB, and Rz (~ 3.2 kohm) > 1/gm9 (0.71 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the left half plane near p2, a lead of atan(wu/wz): PM ~ 69 deg, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "pair area 40 um2: its Pelgrom share grows by sqrt(2) to 0.9 mV; ~ 1.3 mV in all, below 2"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail 15 uA into Cc 1 pF = 15 V/us at x, output sink 80 uA into CL + Cc 4 pF = 20 V/us: ~ 13 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
