# expected grade of s10 at typ 27 C, from reasoning (checked against the simulation)
case: s10
change: "Cc halved (25u x 12.5u)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages on L = 4u NMOS current sources: A1 = gm1/(gds2 + gds4) and A2 = gm9/(gds9 + gds7) about 33 dB each, so about 65 dB, above 60"}
  ugb_hz: {verdict: pass, why: "UGB = gm1/(2 pi Cc) nearly doubles (the fixed capacitance at x damps it): ~ 30 MHz, above 10"}
  pm_deg: {verdict: fail, why: "p2 ~ gm9/CL does not move with Cc, so p2/UGB halves from ~ 4-5 to ~ 2, and the zero 1/(Cc (Rz - 1/gm9)) doubles away from the UGB, losing its lead: PM ~ 40 deg, far below 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: tail 15 uA into 0.5 pF: faster, ~ 20 V/us"}
  thd_pct: {verdict: pass, why: "stretch: more loop gain at 1 MHz (UGB doubled): lower THD"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
