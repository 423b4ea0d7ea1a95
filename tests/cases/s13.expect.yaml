# expected grade of s13 at typ 27 C, from reasoning (checked against the simulation)
case: s13
change: "output sink M7 cut to 0.4x (32u -> 12.8u, 4 fingers); halved it still passes PM"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "gm9 and gds7 both scale with the current; gm9/Id rises a little: gain a few dB up"}
  ugb_hz: {verdict: pass, why: "gm1/(2 pi Cc) unchanged; p2 nearer the UGB trims it a little: ~ 16 MHz"}
  pm_deg: {verdict: fail, why: "M9 carries 0.4x the current: gm9 (weak inversion) and p2 = gm9/CL fall 0.4x, from ~ 4x to ~ 1.6x the UGB, and 1/gm9 (~ 1.8 kohm) nears Rz, pushing the zero up: PM ~ 54 deg, more than 3 deg below 60. Halved (0.5x) the PM comes out ~ 58.5 deg, a miss of only 1.5 deg, so the factor is 0.4"}
  supply_current_a: {verdict: pass, why: "10 + 15 + 32 uA ~ 57 uA"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: the falling edge now limited by M7: 32 uA into CL + Cc 4 pF gives at most 8 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "stretch: as the reference (the first stage is untouched), a little lower with x moved by M9's smaller Vsg"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
