# expected grade of s09 at typ 27 C, from reasoning (checked against the simulation)
case: s09
change: "Rz = 0: no nulling resistor, Cc straight from x to out"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60"}
  ugb_hz: {verdict: pass, why: "gm1/(2 pi Cc) unchanged, without the zero's lift near the crossover: ~ 14 MHz"}
  pm_deg: {verdict: fail, why: "Rz = 0: the zero gm9/Cc moves into the right half plane (~ 200 MHz): the reference's left-half-plane lead of atan(wu/wz) ~ 43 deg is lost and a lag of ~ 5 deg added, with p2 near 56 MHz: PM ~ 55 deg, more than 3 deg below 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc 4 pF = 18 V/us: ~ 11 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): ~ 84 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
