# expected grade of s14 at typ 27 C, from reasoning (checked against the simulation)
case: s14
change: "inputs swapped: in_pos drives M1 (mirror side) and in_neg drives M2 (output side)"
ibias: 1.0e-05
rows:
  gain_db: {verdict: fail, why: "every bench closes its loop on in_neg, now the non-inverting input: positive feedback. ol's loop (closed at DC) latches out at a rail (vdd here), M9 in triode: the follower does not follow, so no gain is taken from the sweep around that point (~ -40 dB there, not the amplifier's); the missing figure fails"}
  ugb_hz: {verdict: fail, why: "latched: the follower does not follow, no UGB is taken (|A| never crosses 0 dB there anyway); a missing figure fails"}
  pm_deg: {verdict: fail, why: "latched: the follower does not follow, no phase margin is taken; a missing figure fails"}
  supply_current_a: {verdict: pass, why: "the mirrors still set every current (M7's 8x sink, the tail): about the reference's, a little more with M7 at full Vds"}
  enable_time_s: {verdict: fail, why: "the follower latches at vss after power-up: it does not follow (out ends further than the spec's follower window from in_pos), so no enable time is taken and the missing figure fails"}
  offset_sigma_v: {verdict: fail, why: "most Monte Carlo samples latch to the rail their own offset's sign picks: a sample at the rail is not in the linear range, so no sigma is taken (it would be ~ 0.6 V) and the missing figure fails"}
  slew_v_per_s: {verdict: fail, why: "stretch: out stays latched at a rail: the follower does not follow, no figure is taken"}
  thd_pct: {verdict: fail, why: "stretch: the latched output does not follow the sine: no figure is taken (it would be tens of %)"}
  cmrr_db: {verdict: fail, why: "stretch: latched, the follower does not follow at DC: no figure is taken (differential and common-mode gains alike tiny, ~ 0 dB)"}
  pd_current_a: {verdict: pass, why: "stretch: the power-down devices are untouched: under a nA"}
