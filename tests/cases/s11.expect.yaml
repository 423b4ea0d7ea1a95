# expected grade of s11 at typ 27 C, from reasoning (checked against the simulation)
case: s11
change: "input pair W cut to 1/8 (one finger of 2.5u)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "A1 = gm1/(gds2 + gds4): gm1 falls ~ 2x but the narrower pair's gds2 too; the gain stays within ~ 1 dB, ~ 71 dB"}
  ugb_hz: {verdict: fail, why: "the pair leaves weak inversion (7 uA in W/L = 0.6): gm/Id falls from ~ 17 to ~ 7-8, UGB = gm1/(2 pi Cc) to ~ 7 MHz, more than 5 % below 10"}
  pm_deg: {verdict: pass, why: "the UGB falls, p2 stays: PM above the reference's"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "slower loop (tau 1/(2 pi UGB) ~ 20 ns): still well below 1 us"}
  offset_sigma_v: {verdict: fail, why: "pair area 10 um2: Pelgrom 3.9 mV um/sqrt(10 um2) x sqrt(2) = 1.7 mV from the pair alone, and the mirror's share grows as gm1 falls (x gm3/gm1): ~ 2.5 mV, more than 5 % above 2"}
  slew_v_per_s: {verdict: pass, why: "stretch: the tail current into Cc sets ~ 14 V/us, but at the step's low end (0.4 V) the narrow pair leaves the tail stack out of saturation and the tail current falls: slower, ~ 7 V/us, above 5"}
  thd_pct: {verdict: fail, why: "stretch: the narrow pair needs ~ 0.15 V more Vgs, leaving the tail stack (M5 under M5_cas) too little: at the low input swing (0.4 V) it leaves saturation and the tail current collapses, and the loop gain at 1 MHz is halved: above 1 %"}
  cmrr_db: {verdict: fail, why: "stretch: the same squeeze puts M5_cas in triode at vcm (its gds ~ 30x the reference's): the cascode's gain is gone and the tail term falls to a plain tail's A1 * 2 gm3/gds5: ~ 55 dB"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
