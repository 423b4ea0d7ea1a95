# expected grade of s05 at typ 27 C, from reasoning (checked against the simulation)
case: s05
change: "current mirror M3/M4 at L = 1.5u instead of 1u, W scaled to 12u (3 fingers) to keep W/L"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "longer mirror: gds4 lower, A1 a little up"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (7 uA each, gm/Id ~ 16.6, gm1 ~ 116 uS) into Cc ~ 1 pF gives ~ 18 MHz, above 10"}
  pm_deg: {verdict: pass, why: "the mirror pole gm3/(Cgs3 + Cgs4) falls 2.25x (C ~ W L): its lag at the UGB grows, PM a few degrees below the reference's 69, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "mirror area 18 um2: its share falls by 1.5 (Pelgrom): below ~ 1 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail 15 uA into Cc 1 pF = 15 V/us at x, output sink 80 uA into CL + Cc 4 pF = 20 V/us: ~ 13 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
