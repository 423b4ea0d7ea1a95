# expected grade of s14 at typ 27 C, from reasoning (checked against the simulation)
case: s14
change: "inputs swapped: in_pos drives M1 (mirror side) and in_neg drives M2 (output side)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: fail, why: "every bench closes its loop on in_neg, now the non-inverting input: positive feedback. lab3's loop (closed at DC) latches out at a rail (vdd here), M9 in triode: the small-signal gain there is far below 0 dB (~ -40 dB)"}
  ugb_hz: {verdict: fail, why: "latched: |A| never crosses 0 dB, the bench prints no UGB and a missing figure fails"}
  pm_deg: {verdict: fail, why: "latched: no UGB, so no phase margin figure; a missing figure fails"}
  supply_current_a: {verdict: pass, why: "the mirrors still set every current (M7's 8x sink, the tail): about the reference's, a little more with M7 at full Vds"}
  enable_time_s: {verdict: fail, why: "the follower latches at vss after power-up: it does not follow, so it has no enable time (the bench prints a figure only when out ends within 10 % of vcm) and the missing figure fails"}
  offset_sigma_v: {verdict: fail, why: "each Monte Carlo sample latches to the rail its own offset's sign picks: offsets of +-0.6 V, sigma ~ 0.6 V, hundreds of times 2 mV"}
  slew_v_per_s: {verdict: fail, why: "stretch: out stays latched and never crosses the step's 20 %/80 % points: no figure"}
  thd_pct: {verdict: fail, why: "stretch: the latched output does not follow the sine: tens of %"}
  cmrr_db: {verdict: fail, why: "stretch: latched, differential and common-mode gains alike tiny: ~ 0 dB"}
  pd_current_a: {verdict: pass, why: "stretch: the power-down devices are untouched: nA"}
