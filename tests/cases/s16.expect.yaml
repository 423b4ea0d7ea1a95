# expected grade of s16 at typ 27 C, from reasoning (checked against the simulation)
case: s16
change: "Cc doubled (25u x 50u)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages on L = 4u NMOS current sources: A1 = gm1/(gds2 + gds4) and A2 = gm9/(gds9 + gds7) about 33 dB each, so about 65 dB, above 60"}
  ugb_hz: {verdict: fail, why: "UGB = gm1/(2 pi Cc) halves: ~ 9 MHz, more than 5 % below 10"}
  pm_deg: {verdict: pass, why: "p2 stays where it was while the UGB halves: PM well above 69"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "the loop's tau 1/(2 pi UGB) doubles to ~ 18 ns: ~ 0.25 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: tail 15 uA into 2 pF = 7.5 V/us, above 5"}
  thd_pct: {verdict: pass, why: "stretch: half the loop gain at 1 MHz (~ 9): THD doubles, still well below 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
