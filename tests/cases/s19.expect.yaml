# expected grade of s19 at typ 27 C, from reasoning (checked against the simulation)
case: s19
change: "an NMOS decoupling capacitor (400u x 20u, 100 fingers) added on the bias line nbias"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (6.9 uA each, gm/Id ~ 16.7, gm1 ~ 115 uS) into Cc ~ 1.1 pF gives ~ 17 MHz, lifted by the zero just above it: ~ 19 MHz, above 10"}
  pm_deg: {verdict: pass, why: "unchanged by the edit; as the reference: Rz (~ 7.3 kohm) far above 1/gm9 (~ 0.77 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the left half plane at ~ 21 MHz, near the UGB: a lead of atan(wu/wz) ~ 43 deg, while p2 and Rz's own pole sit together near 56 MHz: PM ~ 84 deg, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: fail, why: "power-up must charge the capacitor's ~ 8000 um2 of gate, tens of pF in inversion, through Msw_b from ibias alone to Vgs6 ~ 0.45 V before the currents are up: ~ 1.2 us, more than 5 % above 1 (160u x 20u gives ~ 0.65 us and 320u x 20u ~ 1.05 us, too near the limit to grade)"}
  offset_sigma_v: {verdict: pass, why: "the pair and mirror are untouched (the extra instance only shifts the Monte Carlo draws): ~ 0.7-1 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc 4 pF = 18 V/us: ~ 11 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): ~ 84 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
