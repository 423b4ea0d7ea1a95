# expected grade of s12 at typ 27 C, from reasoning (checked against the simulation)
case: s12
change: "second stage M9 shrunk to 1/24 (two fingers)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: fail, why: "M9 still carries M7's ~ 74 uA: 24x the current density puts it in strong inversion, gm/Id from ~ 17 to ~ 4, A2 ~ 16 dB lower; x drops ~ 0.36 V with Vsg9, squeezing M2: ~ 55 dB, more than 3 dB below 60. At 1/20 the gain is 59.6 dB, too near the limit to grade, so 1/24"}
  ugb_hz: {verdict: pass, why: "gm1/(2 pi Cc) unchanged; p2 near the UGB trims it: ~ 12 MHz"}
  pm_deg: {verdict: pass, why: "p2 = gm9/CL falls ~ 4x toward the UGB, but Rz (~ 7.3 kohm) stays well above 1/gm9 (~ 3 kohm): the zero's lead holds PM at ~ 63 deg, above 60, and the gain row is what this hand-in fails"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "lower PM rings longer, tau still tens of ns: well below 1 us"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: fail, why: "stretch: at the step's top (0.8 V in) x must sit ~ 0.36 V lower than the reference's for M9's Vsg, below what M2 needs above the tail: M2 falls into triode and out stalls short of 80 % of the step, so no rise time is taken and the missing figure fails"}
  thd_pct: {verdict: fail, why: "stretch: x sits ~ 0.36 V lower (M9's larger Vsg), leaving M2 ~ 0.1 V of Vds: over the 0.8 V input swing M2 enters triode; with less loop gain the follower distorts by several %"}
  cmrr_db: {verdict: fail, why: "stretch: x ~ 0.36 V below n1, M2 near triode: gds2 far from gds1 and the drain-asymmetry term gm1/|gds1 - gds2| ~ 31 dB"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
