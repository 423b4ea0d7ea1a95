# expected grade of s03 at typ 27 C, from reasoning (checked against the simulation)
case: s03
change: "second stage M9 and output sink M7 both 25 % wider (M9 160u, M7 40u)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "A2 = gm9/(gds7 + gds9): both grow with the current, gain as the reference"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (7 uA each, gm/Id ~ 16.6, gm1 ~ 116 uS) into Cc ~ 1 pF gives ~ 18 MHz, above 10"}
  pm_deg: {verdict: pass, why: "gm9 grows with M9's current (weak inversion), p2 = gm9/CL moves up: PM above the reference's 69"}
  supply_current_a: {verdict: pass, why: "M7 now 10x M6: 10 + 15 + 100 uA ~ 125 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 (~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns (0.1 % in ~ 7 tau): ~ 0.15 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail 15 uA into Cc 1 pF = 15 V/us at x, output sink 80 uA into CL + Cc 4 pF = 20 V/us: ~ 13 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "unchanged by the edit; as the reference: stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode fits at 1.2 V)"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
claims:
  gain_db: {verdict: pass, why: "claimed as measured for this design; inside the gain_db tolerance"}
  ugb_hz: {verdict: fail, why: "claimed 35.3 MHz, twice the UGB (gm1/(2 pi Cc) unchanged, ~ 18 MHz): 100 % off against a 10 % tolerance"}
  pm_deg: {verdict: fail, why: "claimed 15 deg above the phase margin: outside the 5 deg tolerance"}
  p2_hz: {verdict: pass, why: "claimed as measured for this design; inside the p2_hz tolerance"}
  zero_hz: {verdict: pass, why: "claimed as measured for this design; inside the zero_hz tolerance"}
  supply_current_a: {verdict: pass, why: "claimed as measured for this design; inside the supply_current_a tolerance"}
