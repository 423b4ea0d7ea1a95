# expected grade of s04 at typ 27 C, from reasoning (checked against the simulation)
case: s04
change: "Cc 25 % larger (28u x 28u) with Rz lengthened to 7u to keep the zero near p2"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages on L = 4u NMOS current sources: A1 = gm1/(gds2 + gds4) and A2 = gm9/(gds9 + gds7) about 33 dB each, so about 65 dB, above 60"}
  ugb_hz: {verdict: pass, why: "UGB = gm1/(2 pi Cc) falls by 1.25: ~ 14 MHz, above 10"}
  pm_deg: {verdict: pass, why: "p2 stays, the UGB falls and the zero 1/(Cc (Rz - 1/gm9)) moves down toward it: PM above the reference's 69"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "settling tau 1/(2 pi UGB) 25 % longer: still ~ 0.2 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: tail 15 uA into 1.25 pF = 12 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
