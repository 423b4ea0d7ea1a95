# udamp_ota specification: the only source of limits, conditions and corner pairs.
# Every value is in SI units; `unit` says which. Each row's limit, sense and conditions are the
# course's own, exactly; a limit never moves (tests/test_spec.py holds every row against the course's table).
# sense: min = the figure must be >= limit; max = it must be <= limit; strict: true makes it > or <
#   (the course writes THD "< 1 %": a figure of exactly 1 % fails).
# kind: binding rows gate `udamp sim`; stretch rows are measured, printed and held in the unmet list.
# at: the row's own conditions, written into every bench's setup beside the global ones (the bench
#   reads them from there, so this file stays their only source); the name ends in its unit.
# note: why the row is hard for this topology at 1.2 V (hand analysis), never a reason to move it.
cell: udamp_ota
ports: [in_pos, in_neg, out, ibias, en, vdd, vss]
# The ports as pins of the hand-over views (the xschem symbol, the LEF, the Verilog-A model, the
# datasheet), in the order of `ports`: direction (LEF DIRECTION; xschem's in, out, inout), LEF USE
# (analog for the amplifier's own signals, signal for the logic-level enable, power and ground
# for the supplies), and what the pin does.
pins:
  in_pos: {direction: input,  use: analog, what: "non-inverting input"}
  in_neg: {direction: input,  use: analog, what: "inverting input"}
  out:    {direction: output, use: analog, what: "output; drives CL"}
  ibias:  {direction: input,  use: analog, what: "bias: takes a 10 uA sink current (into the pin); opened in power-down"}
  en:     {direction: input,  use: signal, what: "enable: at vdd on, at vss powered down"}
  vdd:    {direction: inout,  use: power,  what: "supply, 1.2 V"}
  vss:    {direction: inout,  use: ground, what: "ground, and the substrate's tie"}

conditions:
  vdd: 1.2          # V
  vcm: 0.6          # V, input common mode: it leaves the tail M5 a few hundred mV (CMRR) and M2
                    # about half a volt; lower, the THD at slow/125 C reached the 1 % limit
  ibias: 10.0e-6    # A, into the ibias pin
  cl: 3.0e-12       # F

# Each corner pairs a MOS section with the RES and CAP sections of the same speed:
# slow = slow MOS, high rppd sheet (res_wcs, 286 ohm/sq), +10 % MIM (cap_wcs).
# The skewed corners (sf: slow NMOS, fast PMOS; fs: the other way) move the devices against each
# other, not the speed of the whole die: their RES and CAP sections are typical.
corners:
  typ:  {mos: mos_tt, res: res_typ, cap: cap_typ}
  slow: {mos: mos_ss, res: res_wcs, cap: cap_wcs}
  fast: {mos: mos_ff, res: res_bcs, cap: cap_bcs}
  sf:   {mos: mos_sf, res: res_typ, cap: cap_typ}
  fs:   {mos: mos_fs, res: res_typ, cap: cap_typ}
temps: [-40, 27, 125]   # degC
# The kit models' temperature range (SG13G2 Process Specification Rev. 1.2, 1.2 Process Control:
# the coefficients of the temperature behaviour are extracted for -40 C < T < 125 C). A temperature
# outside it (udamp sim or grade --temp) is refused before anything runs: the models would
# extrapolate, and far outside (1000 C, below 0 K) they print numbers that mean nothing.
model_temps: [-40, 125]   # degC, lowest and highest
# The typical corner, and the two extremes where UGB (slow: weak devices, large C, hot) and PM
# (fast: small Cc and Rz, cold) are tightest: Monte Carlo runs at the typical corner and at those
# of the extremes asked for, the Rz sweep and the step plot at the same set.
nominal_corner: typ
extreme_corners: [slow, fast]
# Supplies (V): the kit's lv devices are 1.2 V devices, taken to +-10 % (1.08-1.32 V). A run at
# another supply than conditions.vdd (udamp sim --vdd) is information; one outside this range is
# refused before anything runs.
supplies: [1.08, 1.2, 1.32]

# Lab 1 (udamp hand lab1): how closely the hand analysis fed with the simulator's own gm, gds and
# capacitances (hand_op) must land on the simulation. Gains in dB, the rest relative. 25 % on a
# frequency and 1.5 dB on a gain catch a factor of 2 or a sign error in any expression. gm and gds:
# the op point's own values against each device alone at the same terminal voltages, differenced
# in its DC drain current (benches/lone_mos_bias.cir). The method's own error (the difference's
# third-order term, at most 2.5e-4 in weak inversion or at small vds; the solver's, 1e-4 of the
# difference; the bias passed as six digits) is far inside 1 %; the rest is what the op point's
# gm and gds leave out of the terminal current (junction, gate and avalanche currents). 1 % still
# catches a factor of 2, a swapped gm and gds, or another device's value.
hand_op_tolerance:
  # cmrr1, the first stage's A1/Acm1 at x: 3 dB still catches a factor of 2 (6 dB) either way.
  # Looser than a gain's because Acm1 is a difference of nearly equal currents (the pair's drain
  # asymmetry against the tail's), which a small error in any gds moves far. hand_op is the
  # derivation's own-values form: the symmetric expression, which leaves out that asymmetry and
  # the body effect, misses by more than this on lab 1's design and at the cell's extreme corners.
  db: {a1: 1.5, a2: 1.5, a0: 1.5, cmrr1: 3.0}
  rel: {wp1: 0.25, wp2: 0.25, wz: 0.25, wu: 0.25, gm_m1: 0.01, gds_m1: 0.01, gm_m3: 0.01, gds_m3: 0.01,
        gm_m7: 0.01, gds_m7: 0.01, gm_m9: 0.01, gds_m9: 0.01}

# Benches run on the _mismatch MOS sections, with a fixed seed and sample count (udamp sim --mc N
# --seed S sets others): offset_mc holds the offset row, ol_mc gives the statistics of the open loop.
monte_carlo: {seed: 7, samples: 30, benches: [offset_mc, ol_mc]}

# The lab 3 suite (udamp sim lab3): its own conditions, written into every bench's setup beside the
# rows' (names end in their unit), the Rz sweep, and the bounds of its two cross-checks.
lab3:
  # a small step in unity gain: 20 mV stays linear (the step's steepest small-signal slope,
  # step * 2 pi UGB, stays under the slew row's 5 V/us for any UGB below 40 MHz); a peak counts
  # as ringing when it stands more than ring_band_pct of the step above the final value
  # the information benches (manual sections 9-13 and a .noise): psrr_freq_hz, where PSRR is read
  # by AC, and supply_step_v, the DC step of its cross-check; noise_lo_hz and noise_hi_hz, the two
  # spot frequencies of the input noise, integrated from noise_from_hz up to the UGB; the input
  # range where the follower's gain error stays under follow_error_pct, the input and output ranges
  # where the open-loop gain stays within gain_drop_db of its value at vcm (out at vcm); the
  # closed-loop bandwidth at a gain of cl_gain, set by Rg = cl_rg_ohm from in_neg to vcm and
  # Rf = (cl_gain - 1) Rg from out
  conditions: {step_v: 0.02, ring_band_pct: 0.1, psrr_freq_hz: 100, supply_step_v: 0.01,
               noise_lo_hz: 1.0e+3, noise_hi_hz: 1.0e+6, noise_from_hz: 1, follow_error_pct: 1,
               gain_drop_db: 6, cl_gain: 10, cl_rg_ohm: 10.0e+3}
  # THD against amplitude (at sweep_freq_hz) and against frequency (at sweep_vpp) with the thd
  # bench (manual 13.3), at the nominal corner and the lab's temperature: information, never a row
  thd_sweep: {vpp: [0.1, 0.2, 0.4, 0.6, 0.8], sweep_freq_hz: 1.0e+6,
              freq_hz: [1.0e+4, 1.0e+5, 1.0e+6, 2.0e+6], sweep_vpp: 0.4}
  # the noise-power trade-off: noise and ol at these multiples of conditions.ibias, nominal corner,
  # the lab's temperature
  ibias_scales: [0.5, 1.0, 2.0]
  # Figures no row judges: information, each with its bench and the direction in which it is worse
  # (max: a higher figure is worse; min: a lower one), which the suite's worst case reads. No limit.
  information:
    noise_lo_v_per_rthz: {bench: noise, worse: max}
    noise_hi_v_per_rthz: {bench: noise, worse: max}
    noise_rms_v:         {bench: noise, worse: max}
    flicker_corner_hz:   {bench: noise, worse: max}
    psrr_vdd_db:         {bench: psrr,  worse: min}
    psrr_vss_db:         {bench: psrr,  worse: min}
    icmr_follow_lo_v:    {bench: range, worse: max}
    icmr_follow_hi_v:    {bench: range, worse: min}
    icmr_gain_lo_v:      {bench: range, worse: max}
    icmr_gain_hi_v:      {bench: range, worse: min}
    out_swing_lo_v:      {bench: range, worse: max}
    out_swing_hi_v:      {bench: range, worse: min}
    rout_ol_ohm:         {bench: rout,  worse: max}
    rout_cl_ohm:         {bench: rout,  worse: max}
    bw_ol_hz:            {bench: bw,    worse: min}
    bw_cl1_hz:           {bench: bw,    worse: min}
    bw_cl10_hz:          {bench: bw,    worse: min}
    cmrr1_db:            {bench: cmrr,  worse: min}
  # Rz from 0 to 2x the cell's value, as a scale of its drawn length (0: Cc straight on x)
  rz_scales: [0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
  rz_temp: 27   # degC, the lab's temperature
  # PM predicted from the step's overshoot (a second-order loop) against the open-loop PM, held
  # where the second-order picture applies: a swapped sense misses by tens of degrees
  overshoot_pm_tol_deg: 5
  overshoot_pm_range_deg: [45, 75]
  # the Pelgrom estimate of the offset sigma (the kit's mismatch parameters, pair and mirror)
  # against the Monte Carlo sigma, relative: a factor of 2 misses by 50 %
  pelgrom_tol: 0.30
  # The information benches' cross-checks (tests hold each figure against its second method); each
  # bound lets the two honest methods through and catches a factor of 2 or a swapped edge:
  # noise_rel: the input noise at noise_hi_hz against the hand thermal estimate (gm1, gm3 and the
  #   kit's thermal noise factor), and every other noise figure against the operating point's own
  #   noise sources summed by hand, relative;
  # psrr_db: PSRR by AC at psrr_freq_hz against the output's DC shift for a supply step referred
  #   to the input through the DC gain; where the rejection is over 90 dB two small paths nearly
  #   cancel, so the pair differs by up to 2 dB there;
  # gbw_rel: the open loop's -3 dB bandwidth and the gain-of-cl_gain amplifier's against each other
  #   through one dominant pole (A0 bw_ol = G bw_cl), relative;
  # cl1_rel: the unity-gain follower's bandwidth against the open loop's sweep closed in arithmetic,
  #   A/(1 + A): the follower's inputs also swing in common mode, which the open loop's do not, and
  #   the -3 dB point sits where the response falls slowly, so they differ by up to a fifth; 30 %
  #   still catches a factor of 2;
  # range_v: each range edge by a second method on the same quantity: the follower's error by AC
  #   against its DC sweep, the input range by a nested DC sweep against AC, the output swing by AC
  #   against the DC sweep (V; they agree within 10 mV at every corner, temperature and supply);
  # rout_rel: the output resistance against 1/(g_sink + gds9), open loop, and that over the loop
  #   gain, closed, relative.
  # The first stage's CMRR is held against lab 1's hand_op by hand_op_tolerance's cmrr1.
  xchk_tol: {noise_rel: 0.30, psrr_db: 2.0, gbw_rel: 0.20, cl1_rel: 0.30, range_v: 0.02, rout_rel: 0.10}

# The course's table.
rows:
  gain_db:          {bench: ol,      limit: 60,       unit: dB,  sense: min, kind: binding}
  ugb_hz:           {bench: ol,      limit: 10.0e+6,  unit: Hz,  sense: min, kind: binding}
  # read by the lab's open-loop method (ol: the loop closed at DC through 1 GH, open at AC);
  # the Tian loop probe is held to it within 4 deg at every corner and temperature
  pm_deg:           {bench: ol,      limit: 60,       unit: deg, sense: min, kind: binding}
  # from vdd and into the ibias pin (the manual's Ptot counts its Ibias), fed by a compliant source
  supply_current_a: {bench: ol,      limit: 150.0e-6, unit: A,   sense: max, kind: binding}
  offset_sigma_v:   {bench: offset_mc, limit: 2.0e-3,   unit: V,   sense: max, kind: binding}
  # from en rising until out stays within 0.1 % (of vcm, the follower's output), unity-gain follower
  enable_time_s:    {bench: enable,    limit: 1.0e-6,   unit: s,   sense: max, kind: binding,
                     at: {enable_band_pct: 0.1}}
  slew_v_per_s:     {bench: slew,      limit: 5.0e+6,   unit: V/s, sense: min, kind: stretch}
  # unity-gain follower driven with thd_vpp around vcm
  thd_pct:          {bench: thd,       limit: 1.0,      unit: "%", sense: max, strict: true, kind: stretch,
                     at: {thd_vpp: 0.4, thd_freq_hz: 1.0e+6}}
  cmrr_db:          {bench: cmrr,      limit: 70,       unit: dB,  sense: min, kind: stretch,
                     at: {cmrr_freq_hz: 100},
                     note: "The first stage's common-mode gain, from its nodal equations with each
                       device's own gm and gds and the pair's body effect (derived in sympy, udamp hand
                       lab1), has two parts of either sign. Drain asymmetry: the tail follows the input
                       common mode and the pair's drains do not, and gds1 != gds2 turns that into a
                       differential current, CMRR_asym ~ gm1 / |gds1 - gds2|. With x at vdd - Vsg(M9)
                       and n1 at vdd - Vsg(M3) tens of mV apart this held the cell below the limit;
                       M3/M4 sized for M9's Vsg at their own current put x within a few mV of n1 and
                       lifted it above. Tail: CMRR_tail = A1 * 2 gm3 / gds5, below the limit with one lv
                       NMOS tail (lv NMOS gds/Id falls little with L, and vcm 0.6 V leaves the tail only
                       vcm less the pair's Vgs). The cascode M5_cas divides gds5 by about its
                       (gm5c + gmb5c)/gds5c, even on the little headroom it gets in moderate
                       inversion: the tail's conductance gds5 gds5c / (gm5c + gmb5c + gds5 + gds5c)
                       lifts CMRR_tail above the limit. The two parts add at worst (1/CMRR = 1/CMRR_asym
                       + 1/CMRR_tail, a floor above 70 dB); with x a few mV below n1 they partly cancel.
                       Without the cascode's gain the row is out of reach; with it the row rests on that
                       gain, lowest at 125 C. tests/test_hand.py holds these terms against the cmrr bench;
                       the figures are in CI's build/ci/bench_cmrr.txt."}
  pd_current_a:     {bench: pd,        limit: 100.0e-9, unit: A,   sense: max, kind: stretch,
                     note: "Counted with the ibias pin, the cell draws well under the limit up to 27 C; at
                       125 C the lv NMOS current sources, whose threshold falls lowest at the fast
                       corner, conduct far more at Vgs = 0 (the off M9 into a grounded out, x at
                       vdd through M2 and the off tail). En low opens a foot switch under each of M6,
                       M5 and M7: its own leakage lifts the source above it, so each current source
                       sits at negative Vgs and under body effect, and the shortest foot leaks least
                       (the lv NMOS threshold falls with L). Out then floats up to vdd (the off M9
                       leaks more than the output stack sinks), so the current is mostly what the M7 +
                       Mfoot_7 stack under M7_cas (its gate, the pin, floats up too) sinks at the full
                       supply, most of all at the fast corner, 125 C. The pair's tail stack (in_neg
                       follows out up), the bias diode's stack under the floating pin, Msw_b and the
                       enable inverter share the rest. The figures are in CI's build/ci/bench_pd.txt."}

# A row may be declared out of reach here, and only here, with the hand analysis that shows why
# and at least three recorded attempts (what was changed, the row's figure at its worst point,
# and where). Such a row stays in the unmet list with its best figure; it is the only kind of row
# a release may carry. None is declared.
#   row: {analysis: "...", attempts: [{tried: "...", worst: 57.0, where: "slow 125 C"}, ...]}
out_of_reach: {}

# Sign-off re-simulates the extracted layout at typical and at the two extremes where UGB (slow,
# hot) and PM (fast, cold) are tightest (`udamp signoff`, the points CI runs), or at every corner,
# temperature and supply of the lab 3 suite (`udamp signoff --points all`), and holds each of these
# rows there, by the open loop (ol) and by Tian's probe (tian) both.
postlayout:
  points: [[typ, 27], [slow, 125], [fast, -40]]
  rows: [gain_db, ugb_hz, pm_deg, supply_current_a]
  # Margins to aim for after extraction: how far inside its limit each row's worst post-layout
  # figure should sit, in dB or deg, or relative to the limit (rel). Printed beside the figures as
  # met or short; aims, never gates (the rows gate) and never a limit moved.
  margin_aims:
    gain_db: {db: 3}
    ugb_hz: {rel: 0.15}
    pm_deg: {deg: 6}

# The behavioural model (cells/udamp_ota.va, compiled by OpenVAF; `udamp model`): its parameters
# extracted from the transistor cell at each of these points (the typical corner and the two
# extremes, at the temperatures where UGB and PM are tightest), then the benches run on the model
# and on the cell at the same point and each figure held within its tolerance (db, deg: a
# difference; rel: relative to the cell's figure).
#   fit_band_ugb: the band of the cell's open-loop response the model's poles and zero are fitted
#     over, as multiples of the cell's UGB: the decades below the crossover and the crossover
#     itself set gain, UGB and PM; above 1.5 UGB the cell's response holds poles and a feed-forward
#     zero the model leaves out, and fitting them pulls the crossover off.
#   slew_iterations: the model's slew currents are set so that its 20-80 % edges on the slew bench
#     equal the cell's (its input stage saturates more softly than the cell's, whose tail node adds
#     current early in an edge): at most this many model runs per point, stopping within slew_rel.
#   information: figures compared and printed, never held: the power-down current is the cell's
#     own figure taken as a parameter, and the model's only curvature is its input stage's, so its
#     THD is far below the cell's (the second stage's curvature is not modelled).
model:
  points: [[typ, 27], [slow, 125], [fast, -40]]
  benches: [ol, slew, enable, pd, thd]
  fit_band_ugb: [0.0333, 1.5]
  slew_iterations: 8
  slew_rel: 0.001
  tolerance:
    gain_db: {db: 1.0}
    ugb_hz: {rel: 0.10}
    pm_deg: {deg: 5.0}
    slew_rise_v_per_s: {rel: 0.15}
    slew_fall_v_per_s: {rel: 0.15}
    supply_current_a: {rel: 0.05}
    enable_time_s: {rel: 0.30}
  information: [pd_current_a, thd_pct]

# The extraction step holds the extracted netlist's total parasitic C to the cell's boundary area
# (prBoundary, read from the GDS): C / area within [low, high], in F per um2. Both bounds come from
# the nominal area caps of the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech,
# the style signoff/extract.tcl runs), in aF/um2:
#   low:  the whole boundary under a single plate of the layer with the smallest cap to substrate
#         (TopMetal2, 3.233). A wired cell holds more than that; a total below it means C was not
#         extracted (capacitance off, a cthresh that drops it, a unit slip of 1000).
#   high: every layer of the kit's stack covering the whole boundary, each plate over the next:
#         GatPoly-substrate 87.433 + Metal1-GatPoly 78.653 + four metal pairs Metal2-Metal1 ..
#         Metal5-Metal4 at 67.225 + TopMetal1-Metal5 42.708 + TopMetal2-TopMetal1 12.965 = 490.659.
#         A drawn cell covers far less; a total above it is C counted twice over or in the wrong unit.
#         (Minimum-pitch lines on every layer could pass it by sidewall coupling; no routed cell does.)
layout:
  pex_c_density_f_per_um2: [3.233e-18, 4.90659e-16]

# Planted faults (udamp faults): the check the specification names for each, and how it must fire. A fault
# another check catches while its own stays quiet is "caught by the wrong check", and fails.
#   row: a named spec row fails at some corner (the ol bench, every corner at `temp`);
#   fall: each named figure is lower than the unfaulted cell's at the same point, at every corner
#     at `temp`, by more than `by` (relative): the course's "UGB and PM both degrade";
#   lvs: the kit's LVS finds a mismatch; drc: the kit's DRC flags each named rule;
#   geometry: each named geometric check fails: a tile's (udamp tile's check step) or the op-amp's
#     (its input pair's order, dummies, ring, centroid and the mirror: make geometry).
#   netgen: the schematic view, netlisted by xschem, does not match the cell under the kit's netgen
#     setup (udamp.views.schematic); lef: the LEF view cannot be written from the GDS or does not
#     hold against the unfaulted GDS (udamp.views.lef); model: each named figure of the behavioural
#     model falls outside its tolerance against the cell at some model point (udamp model).
#   These four are patches (tests/faults/NAME.patch) applied to a copy of the view's source.
faults:
  temp: 27
  catch:
    rz_short:       {check: row, names: [pm_deg]}
    m9_shrunk:      {check: fall, names: [ugb_hz, pm_deg], by: 0.05}
    cc_open:        {check: lvs}
    pair_spacing:   {check: drc, names: [Act.b]}
    short:          {check: lvs}
    pair_aabb:      {check: geometry, names: [order]}
    pair_no_dummy:  {check: geometry, names: [dummies]}
    pair_ring_open: {check: geometry, names: [ring]}
    spacing:        {check: drc, names: [Act.b]}
    aabb:           {check: geometry, names: [order]}
    no_dummy:       {check: geometry, names: [dummies]}
    ring_open:      {check: geometry, names: [ring]}
    gate_strap:     {check: lvs}
    cap_swap:       {check: geometry, names: [centroid]}
    sch_resized:    {check: netgen}
    lef_no_label:   {check: lef}
    lef_pin_shifted: {check: lef}
    va_p2_moved:    {check: model, names: [pm_deg]}

# The last release (`make release VERSION=x` writes it, and only while the unmet list holds
# nothing but out-of-reach rows). From the first release on, a binding miss fails CI.
release: null

# Grading (udamp grade): what a hand-in may be, what one ngspice run may take, points per lab.
grading:
  # A hand-in over either bound is rejected before any simulation. The reference cell is about
  # 7 kB and 23 kit devices (cascodes, foot switches and the input pair's dummies included); its
  # extraction, checked the same way, holds 186 (one per finger). A schematic two-stage op-amp,
  # every finger an instance, stays inside 200; the device count also bounds the Monte Carlo run,
  # which re-parses every device for each sample.
  max_bytes: 262144
  max_devices: 200
  # ngspice stops finding the kit's devices when they sit deep in subckts (measured with the
  # cell's M6 under helper subckts: 21 levels from the cell down to the device run, 22 fail);
  # an op-amp needs two or three (the cell, a mirror or pair subckt, the device)
  max_depth: 8
  # Every ngspice run is bounded by counts, not seconds: transient points per analysis (ngspice
  # `stop after`; an analysis that reaches the count is cut and its run gives no figure; the
  # longest, enable's at 0.5 ns steps and thd's second one, take several times fewer on the
  # reference cell) and the bytes any file it writes may reach (the run's file-size limit).
  tran_points: 100000
  run_file_bytes: 67108864
  # A bench's unity-gain follower (each offset_mc sample; enable, slew, thd; the loops ol and
  # cmrr close at DC) works when its output sits within this window of its input (V); a run whose
  # follower sits outside it gives no figure, and the row says why (src/udamp/validity.py). A
  # working follower is off by its input offset: a few mV systematic plus the mismatch the offset
  # row allows (sigma 2 mV, so about 10 mV at 5 sigma); a latched one sits 0.5-0.6 V away, at a
  # rail, where every sample gives the same offset and a sigma of microvolts. 60 mV (10 % of vcm)
  # is 30 times the offset limit and a tenth of the distance to a rail. A sample whose output is
  # within the same 60 mV of vdd or vss is counted as at the rail (its output device in triode).
  follower_window_v: 0.06
  # Points per row. `rows`: binding rows, graded at the lab's point (or the --corners and --temp
  # asked for), each (row, point) earning its points when it passes. `bonus`: stretch rows, on top
  # of max_points. `claims`: the Table 5 figures of the hand-in's .yaml, each earning its points when
  # within claim_tolerance of what udamp measures at the lab's point.
  labs:
    lab2:
      corner: typ
      temp: 27
      rows: {gain_db: 2, ugb_hz: 2, pm_deg: 2, supply_current_a: 1, enable_time_s: 1, offset_sigma_v: 2}
      bonus: {slew_v_per_s: 1, thd_pct: 1, cmrr_db: 1, pd_current_a: 1}
      claims: {gain_db: 1, ugb_hz: 1, pm_deg: 1, p2_hz: 1, zero_hz: 1, supply_current_a: 1}
  # Table 5 holds the student's own simulated gain, UGB, PM and current (one simulator against
  # another: a few per cent) and the section 7.7 approximations of the second pole and zero (as
  # lab 1's hand_op: 25 %). Each bound catches a factor of 2 or a unit slip (MHz for rad/s); the
  # zero is held on its magnitude (the manual's expression gives a left-half-plane zero negative).
  # The Ibias a hand-in's .yaml may feed into the ibias pin (A). Below 100 nA the bias is of the
  # order of the kit's lv leakage at 125 C at Vgs = 0, so the mirrors would
  # copy leakage, not Ibias. Above 150 uA the bias alone is over the supply_current_a limit (the
  # manual's Ptot counts Ibias), so no design could pass: such a file is a unit slip, not a design.
  ibias_range_a: [1.0e-7, 1.5e-4]
  claim_tolerance:
    gain_db: {db: 1.5}
    pm_deg: {deg: 5}
    ugb_hz: {rel: 0.10}
    supply_current_a: {rel: 0.05}
    p2_hz: {rel: 0.25}
    zero_hz: {rel: 0.25}

# Matched tiles (udamp tile pair|cap): what each tile's sign-off holds it to, besides a clean DRC
# (zero items, density excluded) and an LVS match with the netlister's SPICE.
tiles:
  # A and B share a centroid (pair: along the row; cap: in both axes) within one layout grid step.
  # A pattern that does not share it misses by a gate or unit pitch, hundreds of steps.
  centroid_tol_um: 0.005
  # the simulated unit capacitance (two methods, typ corner) against the --unit asked for
  unit_cap_tol: 0.02
  # extracted drain capacitance of A against B (Magic, C only), relative to their mean
  drain_cap_imbalance: 0.02
  # The drain C summed from the extracted netlist's C lines against ngspice solving the same
  # network: the same capacitors, so they differ only by ngspice's six printed digits. 0.1 %, not
  # 1 %: losing the smallest capacitor on a drain (a da-db coupling, under 1 % of it) or swapping
  # da and db (a fraction of a per cent apart on a balanced tile) must show; a factor of 2 misses
  # by 50 %.
  drain_c_agreement: 0.001
