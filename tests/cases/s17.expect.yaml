# expected grade of s17 at typ 27 C, from reasoning (checked against the simulation)
case: s17
change: "Rz lengthened 1.5x; at 1.25x it still passes PM"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60"}
  ugb_hz: {verdict: pass, why: "the left-half-plane zero below the old UGB lifts |A|: the UGB doubles, above 10"}
  pm_deg: {verdict: fail, why: "the zero 1/(Cc (Rz - 1/gm9)) falls to ~ 14 MHz, below the UGB: above it |A| flattens, the crossover climbs (UGB ~ 39 MHz) to where p2 and Rz's own pole 1/(Rz C1) lag: PM ~ 53 deg, more than 3 deg below 60. At 1.25x the crossover stays at ~ 27 MHz and the PM at ~ 79 deg: a pass, so the factor is 1.5"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "PM ~ 53 deg rings a little but at ~ 39 MHz: well below 1 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: the tail current into Cc: ~ 13 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): ~ 84 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
