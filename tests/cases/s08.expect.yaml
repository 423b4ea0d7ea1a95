# expected grade of s08 at typ 27 C, from reasoning (checked against the simulation)
case: s08
change: "input pair at half its L (same W)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "the shorter pair's gds2 (DIBL) roughly doubles: A1 loses ~ 1-2 dB, ~ 70 dB, above 60"}
  ugb_hz: {verdict: pass, why: "deeper weak inversion and less gate capacitance at the pair: gm1 a little up, UGB ~ 24 MHz"}
  pm_deg: {verdict: pass, why: "unchanged by the edit; as the reference: Rz (~ 7.3 kohm) far above 1/gm9 (~ 0.77 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the left half plane at ~ 21 MHz, near the UGB: a lead of atan(wu/wz) ~ 43 deg, while p2 and Rz's own pole sit together near 56 MHz: PM ~ 84 deg, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "pair area 40 um2: its Pelgrom share grows by sqrt(2) to 0.9 mV; ~ 1.1 mV in all, below 2"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc 4 pF = 18 V/us: ~ 11 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "stretch: the shorter pair's larger gds1 and gds2 raise both common-mode terms: ~ 80 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
