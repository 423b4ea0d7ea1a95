# expected grade of s16 at typ 27 C, from reasoning (checked against the simulation)
case: s16
change: "Cc 2.5x (its l 2.5x); doubled it still passes the UGB"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60"}
  ugb_hz: {verdict: fail, why: "UGB = gm1/(2 pi Cc) falls 2.5x, the lower zero lifting it a little: ~ 8.5 MHz, more than 5 % below 10. Doubled, the zero's lift keeps it at ~ 10.5 MHz, a pass, so the factor is 2.5"}
  pm_deg: {verdict: pass, why: "p2 stays where it was while the UGB falls: PM well above the reference's 84"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "the loop's tau 1/(2 pi UGB) ~ 19 ns: ~ 0.13 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: fail, why: "stretch: the tail's ~ 14 uA into Cc ~ 2.75 pF is ~ 5 V/us at x at best, and the falling 20-80 % edge comes out ~ 4 V/us, more than 5 % below 5"}
  thd_pct: {verdict: pass, why: "stretch: less loop gain at 1 MHz (~ 8.5): THD about doubles, still well below 1 %"}
  cmrr_db: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): ~ 84 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
