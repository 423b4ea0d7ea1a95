# expected grade of s15 at typ 27 C, from reasoning (checked against the simulation)
case: s15
change: "no power-down: XMen_n, XMen_p, XMsw_b, XMoff_b, XMoff_x removed, M6/M5/M7 gates on ibias directly, en left unconnected"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages on L = 4u NMOS current sources: A1 = gm1/(gds2 + gds4) and A2 = gm9/(gds9 + gds7) about 33 dB each, so about 65 dB, above 60"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (7 uA each, gm/Id ~ 16.6, gm1 ~ 116 uS) into Cc ~ 1 pF gives ~ 18 MHz, above 10"}
  pm_deg: {verdict: pass, why: "unchanged by the edit; as the reference: p2 = gm9/(2 pi (CL + C2)) with gm9 ~ 1.4 mS sits ~ 4x above the UGB, and Rz (~ 3.2 kohm) > 1/gm9 (0.71 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the left half plane near p2, a lead of atan(wu/wz): PM ~ 69 deg, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: fail, why: "the cell is on whatever en does: out never leaves the 0.1 % band, there is no power-up to time (no wake-up), no figure is taken and a missing figure fails"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail 15 uA into Cc 1 pF = 15 V/us at x, output sink 80 uA into CL + Cc 4 pF = 20 V/us: ~ 13 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: fail, why: "stretch: with en low the cell stays on: the full ~ 105 uA, a thousand times 100 nA"}
