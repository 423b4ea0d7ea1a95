# expected grade of s05 at typ 27 C, from reasoning (checked against the simulation)
case: s05
change: "current mirror M3/M4 1.5x longer, W 1.5x to keep W/L"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "longer mirror: gds4 lower, A1 a little up"}
  ugb_hz: {verdict: pass, why: "unchanged by the edit; as the reference: UGB = gm1/(2 pi Cc): the pair in weak inversion (6.9 uA each, gm/Id ~ 16.7, gm1 ~ 115 uS) into Cc ~ 1.1 pF gives ~ 17 MHz, lifted by the zero just above it: ~ 19 MHz, above 10"}
  pm_deg: {verdict: pass, why: "the mirror pole gm3/(Cgs3 + Cgs4) falls 2.25x (C ~ W L): its lag at the UGB grows, PM ~ 78 deg, below the reference's 84, above 60"}
  supply_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "mirror area 47 um2 and L 1.5x: its Pelgrom share falls by 1.5, below ~ 1 mV"}
  slew_v_per_s: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc 4 pF = 18 V/us: ~ 11 V/us, above 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: pass, why: "stretch: the longer mirror's Vsg no longer matches M9's at its own current: x sits ~ 8 mV off n1 (4 mV in the reference) and the drain-asymmetry term gm1/|gds1 - gds2| comes down next to the tail's: ~ 76 dB, above 70"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
