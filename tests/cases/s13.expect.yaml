# expected grade of s13 at typ 27 C, from reasoning (checked against the simulation)
case: s13
change: "output sink M7 cut to 0.2x (M7_cas unchanged); halved it still passes PM"
ibias: 1.0e-05
rows:
  gain_db: {verdict: pass, why: "gm9/Id rises as M9's current falls and the cascoded sink's output conductance falls with it: gain a few dB up, ~ 77 dB"}
  ugb_hz: {verdict: pass, why: "gm1/(2 pi Cc) unchanged; p2 nearer the UGB trims it: ~ 13 MHz"}
  pm_deg: {verdict: fail, why: "M9 carries 0.2x the current: gm9 (weak inversion) and p2 = gm9/CL fall toward the UGB, and 1/gm9 (~ 4 kohm) nears Rz, pushing the zero up: PM ~ 55 deg, more than 3 deg below 60. Halved (0.5x) the PM comes out ~ 74 deg, at 0.3x ~ 64 deg and at 0.25x ~ 60 deg, on the limit, so the factor is 0.2"}
  supply_current_a: {verdict: pass, why: "10 + 14 + 15 uA ~ 39 uA"}
  enable_time_s: {verdict: pass, why: "unchanged by the edit; as the reference: power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, below 1"}
  offset_sigma_v: {verdict: pass, why: "unchanged by the edit; as the reference: Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak inversion): ~ 1 mV, below 2 mV"}
  slew_v_per_s: {verdict: fail, why: "stretch: the falling edge is M7's alone: 0.2 x 74 uA ~ 15 uA into CL + Cc ~ 4 pF gives at most ~ 3.7 V/us, and the 20-80 % edge comes out ~ 3.3 V/us, more than 5 % below 5"}
  thd_pct: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its saturation over the 0.4-0.8 V swing: a fraction of 1 %"}
  cmrr_db: {verdict: fail, why: "stretch: M9's smaller current takes less Vsg: x sits ~ 50 mV above n1 and the drain-asymmetry term gm1/|gds1 - gds2| sets ~ 55 dB"}
  pd_current_a: {verdict: pass, why: "unchanged by the edit; as the reference: stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA of subthreshold leakage at 27 C, below 100 nA"}
