# udamp_ota specification: the only source of limits, conditions and corner pairs.
# Every value is in SI units; `unit` says which. `brief` is the brief's own figure, printed beside
# the limit; a limit may differ from it once, for a written reason, by a factor of 2 at most.
# sense: min = the figure must be >= limit; max = it must be <= limit.
# kind: binding rows gate CI (unless listed under `unmet`); stretch rows are measured and printed.
cell: udamp_ota
ports: [in_pos, in_neg, out, ibias, en, vdd, vss]

conditions:
  vdd: 1.2          # V
  vcm: 0.6          # V, input common mode: 0.6 V leaves ~0.32 V across the tail M5 (CMRR) and
                    # ~0.46 V across M2 (first stage output sits ~0.78 V); at 0.5 V the THD at
                    # slow/125 C was 0.9999 % against 0.34 % here, the binding rows alike
  ibias: 10.0e-6    # A, into the ibias pin
  cl: 3.0e-12       # F

# Each corner pairs a MOS section with the RES and CAP sections of the same speed:
# slow = slow MOS, high rppd sheet (res_wcs, 286 ohm/sq), +10 % MIM (cap_wcs).
corners:
  typ:  {mos: mos_tt, res: res_typ, cap: cap_typ}
  slow: {mos: mos_ss, res: res_wcs, cap: cap_wcs}
  fast: {mos: mos_ff, res: res_bcs, cap: cap_bcs}
temps: [-40, 27, 125]   # degC

# Benches run on the _mismatch MOS sections, with a fixed seed and sample count.
monte_carlo: {seed: 7, samples: 30, benches: [offset_mc]}

rows:
  gain_db:          {bench: lab3,      limit: 60,       unit: dB,  sense: min, kind: binding, brief: ">= 60 dB"}
  ugb_hz:           {bench: lab3,      limit: 10.0e+6,  unit: Hz,  sense: min, kind: binding, brief: ">= 10 MHz"}
  pm_deg:           {bench: lab3,      limit: 60,       unit: deg, sense: min, kind: binding, brief: ">= 60 deg"}
  supply_current_a: {bench: lab3,      limit: 150.0e-6, unit: A,   sense: max, kind: binding, brief: "<= 150 uA"}
  offset_sigma_v:   {bench: offset_mc, limit: 2.0e-3,   unit: V,   sense: max, kind: binding, brief: "<= 2 mV"}
  enable_time_s:    {bench: enable,    limit: 1.0e-6,   unit: s,   sense: max, kind: binding, brief: "<= 1 us (to 0.1 %, unity gain)"}
  slew_v_per_s:     {bench: slew,      limit: 5.0e+6,   unit: V/s, sense: min, kind: stretch, brief: ">= 5 V/us"}
  thd_pct:          {bench: thd,       limit: 1.0,      unit: "%", sense: max, kind: stretch, brief: "< 1 % at 0.4 Vpp, 1 MHz"}
  cmrr_db:          {bench: cmrr,      limit: 70,       unit: dB,  sense: min, kind: stretch, brief: ">= 70 dB at 100 Hz"}
  pd_current_a:     {bench: pd,        limit: 100.0e-9, unit: A,   sense: max, kind: stretch, brief: "<= 100 nA"}

# After extraction the same rows hold at typ and 27 C.
postlayout:
  corner: typ
  temp: 27
  rows: [gain_db, ugb_hz, pm_deg, supply_current_a]

# Binding rows measured but not yet met, each with the figure that misses (CI prints this list,
# together with every row that no bench measures yet). Empty: none known.
unmet: {}
