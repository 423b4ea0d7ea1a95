# expected grade of s06 at typ 27 C, from reasoning (checked against the simulation)
case: s06
change: "bias diode M6 1.5x wider: tail 1x, output sink 5.3x the bias current"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "unchanged by the edit; as the reference: two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60"}
  ugb_hz: {verdict: pass, why: "pair at ~ 4.6 uA each in weak inversion: gm1 and the UGB fall to ~ 2/3, ~ 13 MHz, above 10"}
  pm_deg: {verdict: pass, why: "gm9 falls with its current as gm1 does: p2/UGB and the PM stay near the reference's"}
  supply_current_a: {verdict: pass, why: "10 + 9 + 49 uA ~ 70 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: tail ~ 9 uA into Cc 1.1 pF = 8 V/us, ~ 7 V/us at out, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "stretch: every term of the note scales with the current alike: ~ 81 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
