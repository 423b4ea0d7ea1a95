# expected grade of s12 at typ 27 C, from reasoning (checked against the simulation)
case: s12
change: "second stage M9 shrunk to 1/16 (128u -> 8u, 2 fingers)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: fail, why: "M9 still carries M7's 80 uA: 16x the current density puts it in strong inversion, gm/Id from ~ 17 to ~ 5, A2 = gm9/(gds7 + gds9) ~ 10 dB lower; x drops ~ 0.3 V with Vsg9, squeezing M2: ~ 54 dB, more than 3 dB below 60"}
  ugb_hz: {verdict: pass, why: "gm1/(2 pi Cc) unchanged; p2 near the UGB trims it a little: ~ 15 MHz"}
  pm_deg: {verdict: fail, why: "p2 = gm9/CL falls ~ 3.5x, close to the UGB, and 1/gm9 (~ 2.5 kohm) nears Rz, pushing the zero away: PM ~ 50 deg, more than 3 deg below 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150"}
  enable_time_s: {verdict: pass, why: "lower PM rings longer, tau still tens of ns: well below 1 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: pass, why: "stretch: currents unchanged: ~ 10 V/us"}
  thd_pct: {verdict: fail, why: "stretch: x sits ~ 0.3 V lower (M9's larger Vsg), leaving M2 ~ 0.2 V of Vds: at the top of the 0.8 V input swing M2 enters triode; with less loop gain the follower distorts by several %"}
  cmrr_db: {verdict: fail, why: "stretch: as the reference, lower still with M2 near triode"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA"}
