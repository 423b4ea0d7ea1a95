# udamp-labs

A graded lab set for a 1.2 V analog course on the open IHP SG13G2 process: a two-stage Miller
op-amp (`udamp_ota`: NMOS pair, PMOS mirror, PMOS common-source second stage, Cc = cap_cmim with a
nulling Rz = rppd) with a powered-down state, taken from netlist through simulation over corners,
layout, DRC, LVS, extraction and post-layout simulation. Each step is a gate in CI.

## Set-up on a fresh machine (Debian 13, the `chip` machine kind, root)

```
make main     # install, lab 1's hand analysis, the lab 3 suite at typical, grade a lab 2 hand-in, sign off its layout, LEF and model
make test     # install, run every test (benches over corners, MC, sign-off, faults), print the unmet list last
```

Both call `scripts/setup.sh` first: `apt-get update`, the Debian packages used (make, python3-venv,
util-linux for `prlimit`, patch for the planted faults, python3-tk for cace's matplotlib;
Debian's ngspice/klayout/magic/netgen only where the image lacks its own), then a `.venv` with
this package (PyYAML, sympy, numpy, matplotlib, all from PyPI), pytest and, for the tests only,
`cace` 2.13.0 (its datasheet loader reads the CACE-format export back). The IHP kit must be in
`$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` here).
CI runs `bash .ci/run`, which is `make test`. `make release VERSION=x` cuts a release (below).

## Commands

| command | what it does |
|---|---|
| `udamp sim lab3 [--corners typ,slow,fast] [--temp -40,27,125] [--vdd 1.08,1.2,1.32] [--mc N] [--seed S] [--json F] [--dut NETLIST [--extracted]]` | the lab 3 suite (below): every bench that holds a spec row, the loop-gain probe and the unity-gain step at every corner, temperature and supply asked for; the Monte Carlo benches (N samples, seed S; the spec's 30 and 7 by default) at typ and at the extremes (slow, fast) asked for; the Rz sweep; all in one pool of single-threaded ngspice runs with a progress bar (runs done, runs total, the benches running); then a table per bench, the worst case of each row and where, the Monte Carlo statistics with the Pelgrom cross-check, the Rz sweep, the runs' times, and the plots (PNG, in the invocation's run folder) |
| `udamp sim BENCH [--corners ...] [--temp ...] [--vdd ...] [--mc N --seed S] [--json F] [--dut NETLIST [--extracted]]` | one bench (`benches/BENCH.cir`; `ol` is the open-loop one) at every corner, temperature and supply in parallel; prints figure, corner, temp, value, limit, pass or fail and the worst case of each row; `--mc`/`--seed` only for a Monte Carlo bench (offset_mc, ol_mc) |
| both | each invocation runs in a folder of its own, `runs/<lab3 or BENCH>-<date>-<time>-<random>/` (printed first), one sub-folder per point, so two runs at once never meet; a `--dut` netlist is checked as a hand-in is (below; `--extracted` also allows an extraction's parasitic R and C) and the invocation's own normalised copy of it is simulated, never the file; `--vdd` other than the spec's 1.2 V is information (`typ@1.08V`: the specification's rows hold at 1.2 V); a temperature outside -40 to 125 degC (the kit models' range), a supply outside 1.08-1.32 V (what the kit's lv devices take), a corner not in the spec, `--mc` below 2, a negative `--seed` or `--workers` below 1 is refused (exit 2, naming the option and the value as typed) before any folder is made; `--json` writes the records (marked post-layout with `--extracted`); exits 1 when a binding row fails (unless the spec declares it out of reach) or a run fails |
| `udamp unmet [--run build/ci]` (`make unmet`) | the one list of figures missed and parts not built, computed from a run's figure records and pytest's junit XML (below); exits 1 when a binding row misses after the first release |
| `make release VERSION=x` (`udamp release x`) | records the release in the spec's `release:` line; refused (exit 1, the list printed, nothing written) while the list of the last `make test` holds anything but rows declared out of reach |
| `make signoff [POINTS=ci\|all]` (`udamp signoff [--points ci\|all] [--workers N]`) | GDS (read back by `signoff/gds_facts.py`: one top cell named as the cell, a boundary, every port's label on a pin shape of its metal; the size from the file), DRC (kit deck, density excluded), LVS (kit deck), the geometric check of the GDS (the input pair's ABBA order, its dummies, its own closed ptap ring, A's and B's centroids; the mirror's centroids), Magic R+C extraction (judged on the netlist: the cell's subckt and ports in order, as many devices per model as LVS extracted, counted per finger, some parasitic R, a total C per um2 of boundary within the spec's `layout` bounds), the drain C of M1 against M2 (the pair tile extracted alone, C only; the spec's tile imbalance limit), then the open-loop bench (ol) and the loop probe (tian) on the cell and on the extracted netlist at the points (ci: the spec's post-layout points, typ 27 C, slow 125 C, fast -40 C; all: 5 corners, 3 temperatures, 3 supplies), every post-layout row held by both methods; tables of steps, of the worst figures with their margins and the spec's aims, of every figure before and after extraction with its shift, and of the worst shift; the records in `build/signoff/figures.json` |
| `udamp faults [--only a,b]` | plants each fault and runs every check that applies to it (a netlist fault: every binding row of `ol` at every corner, 27 C, beside the unfaulted cell; a layout fault: DRC, LVS and the op-amp's geometric check; a tile fault: DRC, LVS and the geometric check; a view fault, a patch under `tests/faults/` applied to a copy of the view's source: the schematic's netgen compare and its symbol's pins, the LEF check and the GDS read-back, or `udamp model`'s whole check); prints each fault, its own check (the spec's `faults.catch`), the verdict and that check's reason, and any other check that fired; exits 1 unless every fault is caught by its own check (one caught only by another is "caught by the wrong check") |
| `udamp hand lab1 [--ibias 20u] [--L 0.5u] [--design FILE] [--cc C] [--rz R] [--json F] [--netlist F] [--plot F]` | lab 1: the manual's Part I derived in sympy, evaluated for a design (default `designs/lab1_start.yaml`; the options override it), printed beside the same expressions fed with the simulator's own small-signal values and beside the simulation; exits 2 on bad input (nothing written), 1 when the simulation fails |
| `udamp grade lab2 [--corners C] [--temp T] [--json F] [--csv F] [--plot F] [--workers N] -- FILE...` | lab 2: checks each hand-in (nothing runs before), simulates the graded ones in parallel, prints per hand-in a table (figure, kind, corner, temp, value, limit, the row's state: pass, FAIL, no figure or no claim, points, and why a row has no figure) and its points by part (binding rows, claims, their total, the bonus apart; a result read from an earlier run marked `cached`), then a class summary and a verdict line; a file given twice is graded once; `--json` one object per hand-in (its file's sha256; null for a file udamp does not read whole: over the size bound, a link, a FIFO), `--csv` a gradebook line each; an output path that is a hand-in, its `.yaml`, another output or a file udamp did not write is refused before anything runs; exits 0 when every file was graded or rejected with a reason, 1 when udamp itself failed on a hand-in (that one is marked `failed` with the reason, every other is graded), 2 on a usage error, 130 when stopped by Ctrl-C (what was graded is kept; the same command resumes). Put `--` before the files: a shell glob can hand over a file named like an option (`--csv=alice.spice`), which udamp refuses without it |
| `udamp tile pair [--pattern ABBA\|ABAB] [--fingers 4] [--dummies] [--guard ptap\|ntap] [--device sg13_lv_nmos\|sg13_lv_pmos] [--w 2u] [--l 1u] [--name N] [--out build/tiles]` | a matched pair tile: one placement drives the GDS (`make tile-gds`, `layout/tile_pair.py`) and the SPICE (`udamp.tile.netlist`); then DRC, LVS, the geometric check of the GDS and Magic's C extraction (drain C of A against B), side by side; prints both paths, size and device count, and a table of steps; exits 1 when a gate fails, 2 on a request that cannot work (nothing written) |
| `udamp tile cap [--unit 20f] [--count 8] [--centroid] [--ratio 1:1] [--dummies] [--name N] [--out build/tiles]` | a 2-D common-centroid array of unit cap_cmim in two groups: the unit sized from the kit's area and perimeter figures and simulated (two methods), then DRC, LVS and the geometric check |
| `make char` | re-runs `benches/mos_char.cir` over the L grid and rewrites `char/sg13_lv_mos.csv`, the long-channel table `udamp hand` reads |
| `make readme [CI_RUN=build/ci]` (`python -m udamp.readme --run F [--check]`) | rewrites each figures block of this README (between two HTML comment markers, invisible on the rendered page) with a verbatim excerpt of a CI report (`src/udamp/readme.py` names the blocks and their reports); every figure measured on the design sits in such a block; the text around them holds design values, limits, conditions and kit parameters only. `tests/test_zz_readme.py` fails, printing the diff, while the committed README differs from the one the run's reports give |

| `udamp model [--out build/model] [--workers N]` (`make model`) | the behavioural model (`cells/udamp_ota.va`, below): compiled by OpenVAF, its parameters extracted from the cell at the spec's model points (typ 27 C, slow 125 C, fast -40 C), then ol, slew, enable, pd and thd run on the model and on the cell at each point; prints the parameters, the fitted transfer function against the compiled model, every figure of both with its difference, tolerance and verdict (power-down current and THD as information), the benchmark (runs per second of each) and a verdict line; writes the .osdi, one netlist per point (`subckt udamp_ota` around the model with that point's parameters) and `model.json` into `--out`; exits 1 when a held figure is outside its tolerance or unmeasured, 2 on bad input |
| `make lef` / `make lef-check` | `build/udamp_ota.lef` written from the GDS (`signoff/lef_write.py`), read back by KLayout (`signoff/lef_facts.py`) and held against the GDS (`udamp.views.lef`); `cells/udamp_ota.lef` is the committed copy |

| `udamp sheet [--from RUN_FOLDER \| FILE...] [--out docs/datasheet] [--gds build/udamp_ota.gds] [--against DIR] [--runs runs] [--workers N]` (`make sheet`) | the op-amp's datasheet (below) from measured figures only: `--from` a run folder (`build/ci`: its figure records, the curves behind the plots, pytest's junit XML for the unmet list, the views' reports) or record and curves files; without `--from` it makes the runs itself: the lab 3 suite at CI's points into `runs/sheet-<date>-<time>-<random>/` (`--runs`), then `make signoff` and `make lef-check` in the repository's `build/` (as they always run) and `udamp model`, their reports in the same run folder; the layout picture and size come from `--gds` (the repository's `build/udamp_ota.gds` by default; the page names it); a line per step on stderr (and the suite's bar); makes the page, the PNGs and the CACE export in a scratch folder beside `--out`, holds every table of the page against the run's records there, and moves them in only when it holds (else nothing is written and the old sheet stays); with `--against`, every number of the page and the export held equal to a committed sheet; a verdict line; exits 1 on a problem or when a binding row is not `pass` (the sheet is written), 2 on bad input (a source that is not there, not records, or without any record; an `--out` that is a file; nothing written) |

### Input, refusals and the last line

- **Numbers** are read as values wherever an option takes one, negative ones and SPICE suffixes
  included (`--ibias -5u`, `--temp -40,27`, `--l 0.5u`, `--unit 20fF`, `--vdd 1200m`); each command
  then checks the value's range and quotes it as typed.
- **Ranges from the spec, checked before anything runs:** temperatures within the kit models' range,
  -40 to 125 degC (`model_temps`; SG13G2 Process Specification Rev. 1.2, 1.2 Process Control: the
  temperature coefficients are extracted for -40 C < T < 125 C); supplies within what the lv devices
  take, 1.08 to 1.32 V (`supplies`); `--workers` 1 or more, `--mc` 2 or more, `--seed` 0 or more; the
  tile's W, L, fingers, unit capacitance, count and ratio against the kit's own minimum sizes and
  the tile's range; lab 1's Ibias, L, Cc and Rz against what the design and the long-channel table
  take.
- **A refusal exits 2 and writes nothing.** It names the option and the value as typed
  (`--temp 1000: 1000 degC is outside the kit models' temperature range; give -40 to 125 degC`), or
  the file and line it came from (`h.yaml: line 1: Ibias: ...`), gives the real cause and says what
  is accepted. A line of a hand-in that is not a SPICE statement is quoted only as a short, escaped
  excerpt (`--dut /etc/passwd line 1: 'root:x:0:0:root:/...' is not a statement a hand-in may
  start with`); a file that is not there, a folder, a FIFO, a link or a file over the size bound is
  named with its path and its cause. A `--run` folder that is not there is refused, not read as an
  empty run.
- **Nothing is written into HOME.** matplotlib's configuration goes into the run folder; every
  KLayout, Magic and netgen run of a tile, the sign-off and the faults gets a HOME (and
  `KLAYOUT_HOME`) inside its own build folder. The tests run with a HOME no one can write into (mode
  555 and, as root, chattr's immutable flag): each command the tests run ran with it, and the session fails
  if anything appears there (`tests/conftest.py`, `tests/test_zz_home.py`).
- **Units as the field writes them:** a slew rate in V/us (`>= 5 V/us`); lab 1's A1 and A2 with
  the sign the equations give (both stages invert), |A| in dB beside them.
- **The last line of every command is its verdict:** `sim: lab3, 49 ngspice runs: every binding row
  passes`, `hand: lab1 lab1_start analysed at Ibias 20 uA, L 0.5 um (typ, 27 C): hand_op agrees with sim
  ...`, `grade: 19 hand-ins, 19 graded (0 cached), 0 rejected, 0 failed`, `tile:
  pair_nmos_abba4_w2_l1 passed gds, drc, lvs, check, pex`, `faults: 18 of 18 caught`, `signoff: 7 of 7
  steps pass`, `model: the model agrees with the cell: ...`, `sheet: ...`, `unmet: 3 rows`,
  `release: 0.1 refused: ...`; `make main` ends with `main: every step passed (...)` or `main: FAIL:`
  and the steps that failed (every step runs).

## Layout of the repository

```
spec/udamp_ota.yaml    the only source of limits, conditions and corner pairs (out-of-reach rows, the release)
spec/deliverables.yaml the course's parts, each with the tests that prove it and its CI report
cells/udamp_ota.spice  the op-amp, kit devices only
cells/udamp_ota.sch    its xschem views (the kit's device symbols; .sch written by scripts/make_schematic.py)
cells/udamp_ota.sym
cells/udamp_ota.lef    its LEF view, as `make lef` writes it from the GDS (CI holds the two equal)
cells/udamp_ota.va     its behavioural model (Verilog-A, compiled by OpenVAF; parameters from `udamp model`)
designs/*.yaml         lab designs: the manual's Table 5 parameters (a lab 2 hand-in has this form)
char/sg13_lv_mos.csv   long-channel parameters per type, L and current density (made by `make char`)
benches/*.cir          ngspice decks; each includes the per-run setup.spice and prints FIGURE lines
benches/ol_xschem.sch  the open-loop bench drawn in xschem around the op-amp's symbol
layout/udamp_ota.py    KLayout generator (kit PCells) drawing from the floorplan description (udamp.floorplan)
layout/tile_*.py       tile generators (pair, cap) drawing from a tile description; canvas.py: shared helpers
signoff/*.mk, *.tcl    make fragments for DRC, LVS, extraction (tile.mk: a tile's); Magic Tcl;
                       tile_geometry.py: a tile's facts read back from its GDS; cell_geometry.py:
                       the op-amp's (channels, their nets, the closed tap rings); lef_write.py,
                       lef_facts.py: the LEF written from the GDS and read back (lef.mk)
src/udamp/             cli (parse, dispatch), commands, spec, sim (points, run folders, one ngspice each),
                       progress (the bar), report, floorplan (the op-amp's description), layout_flow,
                       layout_geometry (the op-amp's geometric check), signoff, faults,
                       unmet (the list from a run; the release gate),
                       suite (udamp sim lab3: plan, run, report), mcstats (Monte Carlo statistics,
                       Pelgrom estimate, histograms), rzsweep (the Rz sweep, step figures, the
                       second-order relation), plots (Bode),
                       design (design files), lab1_netlist (the netlist writer), char (the long-channel table),
                       hand/ (derive: sympy; evaluate; measured; vectfit; lab1; report; plot),
                       grade/ (netlist: the hand-in check, by syntax, semantics, topology; kitdevices;
                       handin: its .yaml; lab2: plan and points; batch: run folders, resume,
                       parallel; table: text, JSON, CSV),
                       tile/ (place: the description; netlist; capsize, capsim: the unit cap;
                       geometry: the check's judge; parasitics: drain C; flow: the sign-off steps),
                       views/ (schematic: xschem and netgen, the symbol, the drawn bench; lef: the
                       LEF's judge; acfit: the model's poles and zero; vamodel: udamp model),
                       patches (a planted fault applied to a copy), curves (the arrays behind the
                       suite's plots, `--curves`), sheet/ (udamp sheet: sources, figures, markdown,
                       check, plots, pictures, cace, flow)
scripts/               setup.sh; make_cases.py (the lab 2 cases and the near misses, from the cell);
                       make_schematic.py (cells/udamp_ota.sch from the cell); bench_grade.py (grading
                       benchmark); bench_suite.py (lab 3 suite benchmark)
tests/                 unit tests; tests/cases/ inputs we wrote; tests/fixtures/ reports from tool runs;
                       tests/faults/ the view faults as patches (each says first that it is a test bug)
docs/datasheet/        the datasheet (udamp_ota.md, the CACE export udamp_ota.yaml, its PNGs), made by `make sheet`
runs/ build/           ignored: run folders, GDS, reports, extraction output
```

A bench never judges: it prints `FIGURE name value` in SI units (and `SAMPLES name v1 ... vN`, one
value per Monte Carlo sample, whose statistics udamp makes). `udamp` writes `setup.spice` into
each run folder (corner sections from the spec's corner pair, `.temp`, the conditions as `.param`
and `.csparam`, the DUT netlist) and the spec decides pass or fail.

## The op-amp (cells/udamp_ota.spice)

| device | W/L (fingers) | role | why this size (from ngspice runs; the figures: `build/ci/lab3_suite.txt`) |
|---|---|---|---|
| Rcas | rppd 0.5u x 22u | the cascode gates' bias: the ibias pin sits one Rcas drop above M6's drain | in the bias diode's own current, so no extra branch; the drop shares the tail node's little headroom between M5 and M5_cas, least at slow, -40 C |
| M6 | 16u/2u (4) | bias diode on nbias, takes ibias = 10 uA from the pin through Rcas; Msw_b closes its diode | M5 and M7 are slices of it (same L and finger width), so the mirror ratios hold at every corner |
| M5, M5_cas | 24u/2u (6), 48u/1u (12) | tail, 15 uA, and its cascode (gate on the pin) | wide for moderate inversion in the little headroom the tail has; the cascode divides the tail's conductance by M5_cas's gm ro: the CMRR row met (it missed by far with the old single tail) |
| M1, M2 | 20u/4u (4) | input pair, weak inversion | 80 um2 each: the pair's share of the offset is the smaller (the Pelgrom terms, below); an even count of gates, so the layout's ABBA row gives A and B one centroid |
| Md1, Md2 | 5u/4u (1) | the input pair's dummies, one at each end of its row | every terminal on the ring's vss: the end gates see a gate on both sides; the kit's LVS drops them, and no figure moves (`tests/test_dummies.py`) |
| M3, M4 | 21u/1u (6) | PMOS mirror | sized so x sits at n1's level (within a few mV at every point): the pair's drains balanced is what CMRR needs first; 21 um2 each keeps the mirror's share of the offset in hand (the Pelgrom terms, below) |
| M9 | 128u/0.5u (32) | second stage, 80 uA | gm puts p2 well above the UGB into 3 pF; fingers of 4u (see below) |
| M7, M7_cas | 128u/2u (32), 256u/1u (64) | output sink, 8x M6, and its cascode | the cascode keeps the M7 : M5 ratio tracking M5's (so the balance holds) and adds gain |
| Rz | rppd 0.5u x 14u | nulling resistor | its left-half-plane zero below p2 buys the phase the fast corner and the extraction take; sized with Cc on the extracted layout to the sign-off's margin aims (the Rz sweep below; `udamp signoff`) |
| Cc | cap_cmim 27u x 27u | Miller capacitor | UGB = gm1/(2 pi Cc); the area the extracted layout's C on x, n1 and out needs for the fast corner's PM aim after extraction, with Rz 14 um (one plate: nothing to match it to, and a square plate has the least edge) |
| Men_n, Men_p | 0.15u/0.13u, 1u/0.13u | en inverter | Men_n at minimum width: off in power-down with the supply across it, it leaks by width |
| Msw_b | 0.3u/0.13u | closes M6's diode (d6 to nbias) while enabled | carries gate current only, so its overdrive never limits ibias (not even at slow, -40 C, 1.08 V) |
| Moff_b, Moff_x | 1u/0.13u | power-down: nbias to vss, x to vdd | every current source and M9 off |
| Mfoot_6, Mfoot_5, Mfoot_7 | 2u, 3u, 16u (4) /0.13u | foot switches under the current sources, gate on en | one current density, so equal drops (a few mV) and the mirror ratios hold; minimum L leaks least for its on-resistance |

Kit facts found on the way (written here because they cost time):
- lv PMOS in the kit's PSP model: a single wide finger simulates far too weak (one 96 um finger
  conducted a small fraction of what the same width in 12 fingers did at the same bias). Wide
  devices are split into fingers of at most 4 um.
- lv NMOS output conductance is DIBL-bound: gds/Id falls only a little from L = 1u to L = 4u
  (`char/sg13_lv_mos.csv` holds lambda per L). The gain at 125 C rests on long NMOS and on the
  cascodes.
- The PSP operating-point values keep the capacitances apart: `cgg` and `cdd` are intrinsic only
  (a saturated drain's `cdd` is a fraction of a fF); the drain junction is `cjd` and the gate
  overlaps `cgdol` and `cgsol`. A node's capacitance needs all of them.
- ngspice's `pz` on the op-amp (PSP through OSDI) gave different root sets for the same circuit from
  one deck to the next (a different count of poles each time, once dozens of spurious zeros, with
  "iteration limit reached"), so the poles and zeros of lab 1 come from a fit of the AC sweep.

Input common mode 0.6 V (spec): it leaves the tail node only vcm less the pair's Vgs, a few hundred
mV, shared by M5 and M5_cas.

### Diagnosis (issue 15): what set CMRR, the power-down current and the post-layout PM

Each claim is from a simulation at Vdd 1.2 V, Vcm 0.6 V, Ibias 10 uA, CL 3 pF; experiments with
ideal elements were bench copies only, never the cell. The experiments' figures are design
history, not kept here: no report CI regenerates holds them. The cell's own figures today are in
`build/ci/lab3_suite.txt` (the worst cases: Lab 3, below).

**CMRR at 100 Hz** (the cell before issue 15 missed the 70 dB row at typ 27 C and at its worst
point). Hand analysis: with an ideal tail and a symmetric pair the first-order common-mode gain is
zero. Two terms remain: the pair's drain asymmetry, CMRR_asym ~ gm1/|gds1 - gds2| (the tail
follows the input, the drains do not, so both pair devices lose Vds together, and gds1 != gds2
when x and n1 sit at different levels), and the tail, CMRR_tail ~ A1 * 2 gm3/gds5. With the old
cell's operating point (x tens of mV above n1: M9 ran at a lower current density and a shorter L
than M3/M4) the asymmetry term was the lower of the two, and together they gave the simulated
figure within a fraction of a dB. Experiments, each against the old cell as drawn:

| experiment (bench-only) | CMRR |
|---|---|
| ideal tail (a current source copying M6, no conductance) | a few dB higher |
| x forced to n1's DC level (a DC source in M9's gate) | the most of any single change, still short of the row |
| ideal tail and x = n1 | the common-mode gain all but gone |
| ideal mirror (M4 replaced by a copy of M3's current) | a dB or so higher |
| pair bulk tied to the tail | a few dB higher at most |

So the drain asymmetry was the first limit (an ideal tail alone, or a self-cascode tail, buys
little), the tail the second; the mirror and the body effect are not limits. The balance must hold
within a few mV at every corner. What was built: first a balance (M3/M4 as slices of M9: same L,
finger width and current density, so x = n1 by design: still short of the row, now tail-limited),
then a cascode tail. A self-cascode tail fell short (a strong-inversion bottom left the top device
in triode; with a moderate-inversion bottom the top device's gm/gds was too low in the headroom it
had); a cascode whose gate sits one resistor drop (Rcas, in the bias diode's own current, no extra
branch) above M6's drain met the row, the tail node lowest at the slow corner, -40 C. The slices
left the mirror small (6 um2 at L = 0.5 um), and the mirror dominated the offset: by Pelgrom
(sigma(Vt) = 2.2 mV um / sqrt(WL) PMOS, 3.9 NMOS, and the kit's fixed 2 nm length spread) the
mirror's threshold term alone was over twice the pair's, and the 30-sample Monte Carlo at sf 125 C
came within a few per cent of the 2 mV limit. So M3/M4 became 21u/1u: the balance is now held by
width (x a few mV above n1 at every point; of 20u, 21u, 22u and 24u, 21u gave the best worst-case
CMRR), the offset sigma falls well inside the limit (200-sample runs with two other seeds agreed),
and the systematic offset at typ 27 C is a small fraction of a mV. Keeping the slices at L = 1 um
instead doubles M9's gate capacitance on x and costs a large share of the PM. M7 gets the same
cascode so the M7 : M5 ratio tracks (and the gain rises). On the new cell an ideal tail would still
raise the worst case by several dB: the tail is still the largest remaining term.

**Power-down current** (the old cell missed the 100 nA row at fast 125 C, the ibias pin counted).
The long NMOS current sources have a very low threshold there. Paths, from the devices' own terminal
currents (they add up to the bench's figure):

| path (fast 125 C) | old cell | new cell |
|---|---|---|
| vdd - M9 - out - M7 - vss | the largest (out near vss; M9, the tighter side, sets it) | set by the M7 stack: out floats to vdd |
| vdd - Moff_x - x - M2 - tail - M5 - vss | the second (M2 on at in_pos 0.6 V) | negligible (tail rises above in_pos, M2 off) |
| ibias pin - Msw_b - nbias - Moff_b | small | smaller (Msw_b 0.3 um, gate current only) |
| en inverter | small | smaller (Men_n 0.15 um) |

A foot switch (NMOS, minimum L, gate on en) under each current source holds it at negative Vgs
and under body effect when off; the three feet have one current density, so their drops (a few
mV) are equal and the mirror ratios stay. Minimum L because this kit's lv NMOS threshold falls
with L (at fast 125 C it is several times lower at 4 um than at 0.13 um): a 32 um foot leaks
several times more at L = 0.3 um than at 0.13 um; two feet in series leak no less than one of the
same on-resistance. A header on M9 was tried and left out: with the M7 foot in place out floats
to vdd, M9 has no voltage across it, and the header changed the figure by a negligible amount.
The bias current no longer flows through a switch: M6 takes it from the pin (through Rcas), and
Msw_b only closes M6's diode, so at the slow corner, -40 C, 1.08 V the bias stays at its 10 uA
(the old switch had no overdrive left there and let it fall well short).

**Phase margin after extraction** (the old layout at the fast corner lost a few degrees of PM in
extraction at every temperature, by `ol`; `tian` on the extraction agreed within its bound). Adding one net's extracted C at a
time to the schematic (and one net's extracted R at a time to the extraction) explains the whole
drop, the parts adding up to it: per fF, n1 costs the most, then x, then out; in all, x's C costs
the most, the vdd rail's resistance in M9's source about as much, then n1's C, the device
geometry the extraction writes (per-finger junctions), out's C (the most C, the least per fF) and
the vss rail; the extracted R on the Rz - Cc path gives some back (it adds to Rz); cz, tail and
nbias cost nothing measurable. From a fit of ol's response, x's C alone and n1's alone each take
p2 down by about a tenth. The Cc plate orientation is no lever (tens of fF more on cz cost a tiny
fraction of a degree). So the compensation carries the margin: Rz from 6 to 12 um of rppd puts
its left-half-plane zero below p2 and lifts PM at the fast corner before extraction step by step
with its length (8 and 10 um lie between), and the slow corner's UGB rises with it. For the
layout drawn from tiles (larger, with the pair's and the mirror's rings) Rz went to 14 um and Cc to
27 x 27 um, to keep the sign-off's margin aims after extraction (the cell file says why).

## Lab 1: the hand analysis (`udamp hand lab1`)

The TSEK37 manual's Part I, exercises 1-7, derived in sympy (`src/udamp/hand/derive.py`): gm and gds
by differentiating the long-channel Id(Vgs, Vds) and eliminating Vgs; A1 and R1 from the nodal
equations of the pair with its mirror load (then the symmetric bias and gm3 >> gds); the two-stage
transfer function from the nodal equations of Figure 5 with Cc and Rz; wp1 = 1/b1 and wp2 = b1/b2 from
its denominator (eq. 11-15) and their high-gain forms (section 10.5); the zero (eq. 17) as the root of
its numerator; both Rz criteria of eq. 18 solved for Rz; wu from the one-pole |A| = 1 (eq. 20-21);
and, for the CMRR row's note, the first stage's common-mode gain with the tail's gds5, both
symmetric and with every device's own gm and gds and the pair's body effect (the drain asymmetry
between n1 and x).

```
udamp hand lab1 --ibias 20u --L 0.5u --json lab1.json --netlist lab1.spice
```

prints each expression and its value for the design, the Figure 5 element values, then one row per
quantity: **hand** (the expressions with the long-channel parameters of `char/sg13_lv_mos.csv`,
taken per device at its own current density), **hand_op** (the same expressions with the
simulator's own gm, gds and capacitances, the manual's section 7.7 way, and Rz and Cc as the lone
kit devices simulate them), **sim** (for gm and gds: each of M1, M3, M7 and M9 alone at the
terminal voltages the operating point gave it, with its W, L and ng, gm and gds from central
differences of its DC drain current, +-1 mV on vgs and on vds, `benches/lone_mos_bias.cir`), the
two ratios, and whether hand_op lands inside the spec's `hand_op_tolerance` of sim (1.5 dB on a
gain, 25 % on a frequency, 1 % on gm and gds). The design's netlist
(`--netlist`) is the manual's circuit on the cell's nodes and power-down devices: Table 5 has no
cascode, so the cell's cascodes (M5_cas, M7_cas) and the resistor that biases their gates (Rcas) are
left out, M5 and M7 with their drains straight on tail and out and the ibias pin on M6's drain
(`src/udamp/lab1_netlist.py` says why). The simulation is that netlist at typ, 27 C: the operating point and gains from `benches/hand_lab1.cir`; the poles and the
zero from a vector fit (`hand/vectfit.py`) of its open-loop sweep, since ngspice's `pz` gave
different, partly spurious roots for the same circuit from one deck to the next. A warning is
printed wherever an approximation does not hold (the poles not split: wp2 > 4 wp1 and Rz's pole
wp3 > 10 wp2; wp2 below 1.5 wu; a right-half-plane zero; out not near vcm).

The committed starting design, `designs/lab1_start.yaml` (its reasons are in the file), at the
command's own Ibias 20 uA and L 0.5 um, gives this table (an excerpt of CI's
`build/ci/hand_lab1.txt`, written into this page by `make readme`):

<!-- figures: lab1-table -->
```
quantity unit                hand           hand_op               sim  hand/sim hand_op/sim  hand_op
----------------------------------------------------------------------------------------------------
gm_m1    S               279.2 uS          347.1 uS          347.1 uS     0.804       1.000  agrees
gds_m1   S               22.04 uS          17.05 uS          17.05 uS     1.293       1.000  agrees
gm_m3    S               196.8 uS          203.3 uS          203.3 uS     0.968       1.000  agrees
gds_m3   S               2.849 uS          2.747 uS          2.747 uS     1.037       1.000  agrees
gm_m7    S               526.6 uS          636.7 uS          636.7 uS     0.827       1.000  agrees
gds_m7   S               31.75 uS          24.42 uS          24.42 uS     1.300       1.000  agrees
gm_m9    S               590.4 uS          652.7 uS          652.7 uS     0.905       1.000  agrees
gds_m9   S               8.546 uS          7.911 uS          7.911 uS     1.080       1.000  agrees
a1       V/V     -11.22 (21.0 dB)  -17.53 (24.9 dB) |17.31| (24.8 dB)     0.648       1.013  agrees
a2       V/V     -14.65 (23.3 dB)  -20.19 (26.1 dB) |20.78| (26.4 dB)     0.705       0.971  agrees
a0       V/V      164.4 (44.3 dB)   353.9 (51.0 dB) |359.7| (51.1 dB)     0.457       0.984  agrees
cmrr1    V/V      208.6 (46.4 dB)   394.4 (51.9 dB)   |412| (52.3 dB)     0.506       0.957  agrees
wp1      rad/s       487.8 krad/s        293 krad/s      276.1 krad/s     1.767       1.061  agrees
wp2      rad/s       198.6 Mrad/s      210.8 Mrad/s      228.8 Mrad/s     0.868       0.921  agrees
wz       rad/s      -174.9 Mrad/s     -161.1 Mrad/s     -159.5 Mrad/s     1.096       1.010  agrees
wu       rad/s       93.06 Mrad/s      115.7 Mrad/s      108.4 Mrad/s     0.858       1.067  agrees
a1, a2 signed as eq. 6 and eq. 13 give them (each stage inverts), |A| in dB beside each gain;
sim |..|: the bench measures a magnitude, and the ratios and the verdict compare magnitudes there
```
<!-- /figures -->

![lab 1 Bode plot](docs/lab1_start_bode.png)

The plot (`--plot PATH`, by default `bode_lab1.png` in the run folder) lays the derived transfer
function over the simulated sweep. Far above wu the simulation has what Figure 5 leaves out
(the mirror pole, the devices' own high-frequency poles, feed-forward through the gate overlaps).

Rz criteria (eq. 18: the zero in the left half plane, and below wp2) for the design's Rz, the
simulated gm/Id of each device, the fit behind the sim column's poles and zero, and the first
stage's CMRR, from the same report:

<!-- figures: lab1-rz -->
```
Rz = 3.6 kohm (the lone rppd simulates 3.601 kohm); Cc = 3 pF (the lone cap_cmim 3 pF)
  zero in the left half plane:  Rz > 1/gm9 = 1.694 kohm (hand), 1.532 kohm (hand_op)
  and |wz| < wp2:                Rz > 3.483 kohm (hand), 3.18 kohm (hand_op)
simulated gm/Id (1/V): M1 17.4, M3 10.2, M5 9.8, M6 9.9, M7 9.5, M9 9.7  (weak inversion near 25-30, square law 2/Vov)
sim poles and zero: a rational fit of order 4 to the open-loop sweep (0.03% rms); 0 pole-zero doublet(s) cancelled
first stage CMRR1 = A1/Acm1: 46.4 dB (hand), 48.4 dB (hand_op) by the symmetric 2 gm1 gm3/(gds5 (gds1 + gds3)); 51.9 dB (hand_op) by each device's own gm, gds, gmb (a1_own/acm1_own, the table's); 52.3 dB (sim)
```
<!-- /figures -->

Where the long-channel column misses, and why:
- **DIBL** dominates at L = 0.5 um. The lv NMOS's lambda there (`char/sg13_lv_mos.csv`) is several
  times the PMOS's, so lambda*Vds is a good fraction of 1, not << 1 as eq. 4-5 assume. gds =
  lambda*Id then overestimates the NMOS output conductance (the (1 + lambda*Vds) the textbook
  drops; the gds_m1 and gds_m7 rows), and the mu*Cox fitted with that factor divided out gives a
  gm too low (gm_m1, gm_m7). Both push A1, A2 and A0 down (the a0 row's hand/sim) and wp1 =
  1/(gm9 R1 R2 Cc) up by the same factor. The PMOS (M3, M9), whose lambda*Vds is small, lands
  much closer on gm and gds.
- **Weak and moderate inversion**: the pair runs at the highest simulated gm/Id of the design,
  where the square law's sqrt(Id) line only holds over a narrow window of current density; the
  table is taken at each device's own density (a one-decade fit), which keeps this error small
  here, but a device far from any strong-inversion point would see gm from 2 Id/Vov grow without
  bound, while the simulator's gm/Id levels off in weak inversion.
- **Velocity saturation and mobility degradation** show in `char/sg13_lv_mos.csv` as mu*Cox that
  stops rising with density: no device of this design runs that hard (the output stage has the
  lowest gm/Id of the design), so it adds little here.
- **Parasitics**: the hand C1 is Cgs9 alone (eq. 1); the simulator adds M9's overlap and the drain
  junctions of M2 and M4 (C1 larger by that), part of why wp2 lands low.
The hand_op column closes every one of these gaps: with the simulator's own small-signal values the
derived expressions land on the simulation within the spec's `hand_op_tolerance` (the hand_op/sim
column). What is left of the gains is what Figure 5 does not draw: the foot switch under M7 (a few
mV across it) degenerates the output sink a little, so the simulated A2 is a little above
gm9/(gds7 + gds9).

## Lab 2: grading hand-ins (`udamp grade lab2`)

A hand-in is a SPICE file defining `.subckt udamp_ota in_pos in_neg out ibias en vdd vss`. Beside it
may sit `<stem>.yaml` in the lab 1 design-file form with the student's `Ibias` (fed into the ibias
pin instead of the spec's) and their Table 5 figures, in the manual's units in the key's name:
`Gain_dB`, `PM_deg`, `UGB_MHz`, `P2_MHz`, `Zero_MHz`, `Ptot_uW` (or `Isupply_uA`), plain numbers
(`UGB_MHz: 12.3`: a suffix such as `12MHz` would read as milli in SPICE, so units live in the key).
Design keys (Win, L, ...) may be there too; they are checked as numbers, the netlist is what runs.
With no `.yaml` the spec's conditions hold and no claim earns points.

**Checked before anything runs** (`src/udamp/grade/netlist.py` with syntax, semantics, params,
topology; every rejection names its line and one reason; `tests/cases/hostile/` holds a case of each
kind, `tests/cases/near/` a near miss of each that must be graded): text only (no NUL, UTF-8, no
control characters, at most `grading.max_bytes`, read no further; CR, LF and CRLF line ends alike);
exactly one `udamp_ota` with the spec's ports in order; only X instances of the kit devices the
benches load (sg13_lv_nmos/pmos, rppd, rsil, rhigh, cap_cmim, their nodes and parameters read from
the kit's own files) or of subckts in the file. Each parameter the kit declares on those devices has
a class (a test fails on a new one): drawn (`w`, `l`, `ng`, `b`, and `m`, a parallel count, on
cap_cmim too, as the kit's xschem symbols write it); pinned (`mm_ok`, `trise`, `rfmode`,
`pre_layout`: a hand-in cannot switch off its own mismatch); layout (`as`, `ad`, `ps`, `pd`, `z1`,
`z2`, `wmin`: only in an extraction); refused, as it moves the model off what is drawn (`sf`, `ic`
on cap_cmim, `sw_et` on the resistors). No control block in any letter case, no `.include`, `.lib`,
`.model`, `.option` or any card but `.subckt`, `.ends`, `.param`, `.end`; no element outside a
subckt, no nested or recursive subckt; no `.param` that shadows a kit or bench name. Values are
numbers, names in scope or plain expressions, computed as ngspice will (its scope rules measured):
a circular or self-referencing `.param`, a value that is not a finite number (a division by zero),
an `m` that is not a positive integer or sits on a subckt instance (ngspice does not multiply a
subckt) are refused. No device of another kit (or of `nokit`); at most `grading.max_devices`
devices once expanded (m=4 counts 4), `grading.max_depth` levels (ngspice stops finding kit devices
at 22) and their product of subckt instances, counted before any walk over them; no node 0/gnd
inside the cell; every node with a DC path to a port. The grader never includes the file: it writes
the normalised statements (no comments, lower case, one per line) into the hand-in's run folder, and
the benches read that. `cells/udamp_ota.sch` (and `.sym`) draws the reference cell with the kit's
symbols, device for device (`scripts/make_schematic.py` writes it from the cell; a test says when
it is stale); `xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set
top_is_subckt 1' -o DIR cells/udamp_ota.sch` writes it as a hand-in, graded to the reference's
figures (tested).

**The `.yaml` is read under bounds** (`src/udamp/grade/handin.py`): a regular file (a symbolic link
or a FIFO is refused, as for the netlist), at most 64 kB, one flat mapping of short scalars (a nested
value is refused before anything is built, so no alias can expand; no entry over 64 characters, so
no number of hundreds of digits reaches a constructor), no key twice, claims finite, and Ibias within
`grading.ibias_range_a` (the spec says why). Every error is that hand-in's rejection with a short,
escaped excerpt, never a traceback.

**Figures only from a working circuit** (`src/udamp/validity.py`). Beside its figures each bench
prints what it saw (`STATE` lines: each Monte Carlo sample's offset, where a follower's output sat
against its input). A Monte Carlo sample whose follower output is outside `grading.follower_window_v`
of vcm, a follower that does not follow, an enable run whose output never left the band, and a run
ngspice could not finish (no operating point, a circular parameter, a cut transient) give no figure
for their rows, and every row without a figure says why, in the table's last column and as `note`
in the JSON ("output at the rail in 30 of 30 samples", "no operating point: singular matrix
(ngspice)"). The reference cell's figures are unchanged by these rules (tested at typ, slow, fast).

**Run safely.** Each hand-in has its run folder `runs/grade/<sha256 prefix>/`; each ngspice run has
its own folder there as HOME, working and scratch folder, its own `.spiceinit` copy, no shell
(`prlimit` bounds the bytes of any file it writes: `grading.run_file_bytes`), and a transient point
budget (`stop after`, `grading.tran_points`: a run that reaches it gives no figure, since its
measures would read a cut waveform). A test grades the class and every hostile file and
compares the repository and HOME before and after.

**Points.** The rubric lives in the spec (`grading.labs.lab2`): the binding rows at the lab's point
(typ, 27 C; `--corners`/`--temp` grade elsewhere, Monte Carlo offset at typ with the spec's seed),
the stretch rows as bonus (a column of its own, never added to the total), and each Table 5 claim within
`grading.claim_tolerance` of what udamp measures (p2 and zero from a rational fit of ol's
open-loop sweep; a test holds them against the exact roots of lab 1's transfer function fed with the
simulator's own small-signal values).
The gradebook (`--csv`, `--json`) keeps `binding_points` of `binding_max`, `claim_points` of
`claim_max`, their `total_points` of `total_max`, and `bonus_points` of `bonus_max` in columns of
their own, each maximum from the rubric's rows at the points graded; a record whose points fall
outside their maximum is refused before anything is written. Each row of a hand-in is one of four
states, the same word in the table and the same colour in the chart: `pass` (earns its points),
`FAIL`, `no figure` (udamp measured nothing; the note says why) and `no claim`.

**A class at once.** All files go in one call (`udamp grade lab2 --json class.json --csv class.csv --
hand-ins/*.spice`); one single-threaded ngspice per worker, a progress bar on a terminal (a line per
graded hand-in otherwise). Each hand-in is graded or rejected on its own: a fault anywhere in one
hand-in's path (its check, its runs, its grade) is recorded as that hand-in's `failed` status with
the reason, and the batch goes on. Each graded result is written atomically into the hand-in's
folder under a key of everything that decides it (the netlist's bytes, the `.yaml`'s bytes or its
absence, spec, benches, points, udamp's source), so a killed batch resumes without simulating again
what was done, and a re-grade gives a byte-identical CSV (both tested). A result found in a run
folder is marked `cached` with that folder and when it was written (in the table, the class summary
and the JSON). The same file given twice (`a.spice ./a.spice`) is graded and listed once, with a
note; two files with the same bytes are two hand-ins. The last line sums it up: `grade: 4 hand-ins,
1 graded (0 cached), 2 rejected, 1 failed`. Rejections and failures are never stored: two students
who share a netlist never share a verdict.

**Generated cases.** `scripts/make_cases.py` writes `tests/cases/sNN.spice` (and `.yaml`) from the
reference cell with each case's expected verdict per row and its reason (`sNN.expect.yaml`);
`--check` simulates them and compares. s01-s08 are good designs of different sizing; s09-s19 are
the bad ones: Rz = 0, Cc halved, the pair W cut to 1/8, M9 cut to 1/24 (at 1/20 the cascoded
output sink still holds the gain within a fraction of a dB of the row, a miss too small to grade),
the output sink M7 at 0.2 (at 0.25 its PM sits on the row, a miss too small to grade), the
inputs swapped, no power-down, Cc at 2.5x (doubled, the lower zero keeps the UGB above the row),
Rz at 1.5x (at 1.25x it still meets the PM row: PM falls between 1.25x and 1.5x, where the zero
drops below the UGB), and two more so each binding row has a failing case: M6 halved (supply current) and a
large NMOS gate on nbias (enable time). Every edit scales the cell's own sizes, and s15's
power-down and the near misses of `tests/cases/near/` that hold the reference circuit in another
style are written from the cell too, so after a resize the script rewrites them all and `--check`
says which verdict moved. CI grades them all and prints the class table (`build/ci/grade_lab2.txt`).

`--plot F` draws the class: a row per graded hand-in, a column per graded row, in the table's four
states (the generated cases, `udamp grade lab2 --plot docs/lab2_class.png -- tests/cases/s*.spice`):

![lab 2 class](docs/lab2_class.png)

**Benchmark** (`scripts/bench_grade.py`, a script, not a test: it times one hand-in and a class of
20, the generated cases and the first near miss, on the machine it runs on; times are not kept
here): 7 ngspice runs per hand-in at the lab's point (ol, enable, offset_mc, slew, thd, cmrr, pd;
ol's sweep also gives the claims' p2 and zero). One hand-in takes as long as its longest run, the
Monte Carlo one, which re-parses every device for each sample and so grows with the device count
(the cell went from 15 to 21 devices, and its Monte Carlo run grew with it); a batch starts the
largest hand-ins first. Run the script again after a change to the benches.

**Stress run** (`scripts/stress_grade.py`, a script, not a test; it prints its time and the peak
memory of udamp and its ngspice runs together): a class of 200 hand-ins, 20 of them hostile (a
YAML bomb, numbers of 400 and 5000 digits, Ibias = 1 A, a duplicate key, a broken `.yaml` beside a
netlist another student shares, linked `.yaml` and netlist, a FIFO, CR line ends, a file named
`--csv=...`, and the tests' hostile netlists), the rest sized variants of the reference cell: each
graded or rejected, none failed or lost. Killed with SIGKILL once half the results were written
and run again, it resumed, without grading again what was done, to a CSV equal byte for byte to
the uninterrupted run's.

## Lab 3: the suite (`udamp sim lab3`)

The TSEK37 manual's Part III (sections 11-13: temperature, supply and process, the worst case,
Monte Carlo, phase margin against closed-loop stability) as one command:

```
udamp sim lab3 --corners typ,slow,fast --temp -40,27,125 --mc 30 --seed 11      # 9 points
udamp sim lab3 --corners typ,slow,fast,sf,fs --temp -40,27,125 --vdd 1.08,1.2,1.32   # 45 points
```

| part | bench | where it runs | what it gives |
|---|---|---|---|
| open loop | `ol` | every point | gain, UGB, PM, supply current (rows) |
| loop-gain probe | `tian` | every point | UGB, PM, gain, current by Tian's probe (held against `ol`: 10 %, 4 deg) |
| enable, slew, THD, CMRR, power-down | `enable`, `slew`, `thd`, `cmrr`, `pd` | every point | their rows, each with its `_xchk`, a second method that shares nothing it checks: enable's final value from a separate operating point with en high, its band 0.1 % of that, on a transient at a quarter of the step; THD from a second transient (another step, a later start, more periods) by a direct DFT; the stimulus each applied (THD's input amplitude and frequency, CMRR's frequency, enable's band and en levels) read from its own vectors and held against the spec by a test |
| unity-gain step | `step` | every point | a 20 mV step (`lab3.conditions.step_v`): overshoot, ringing (peaks above final + 0.1 % of the step), settling, f_cl; the waveform for the plot |
| offset | `offset_mc` | typ and the extremes asked (slow, fast) | the offset row (sigma over N samples, seed S); its `_xchk` from a second set of N draws (seed S + 1), held to it within 3/sqrt(N - 1) in log ratio (what N samples justify; a factor of 2 fails at N = 30); the Pelgrom estimate beside it |
| open loop over mismatch | `ol_mc` | the same | per sample: offset, gain, UGB, PM, supply current; udamp makes mean, sigma, min, max |
| operating point of the pair and mirror | `pelgrom_op` | the same | gm, Id, W, L of xm1..xm4, for the Pelgrom estimate |
| Rz sweep | `ol` and `step` on copies of the DUT | typ and the extremes asked, at 27 C | PM, UGB, overshoot, ringing at each of `lab3.rz_scales` (0 to 2x) |
| information benches | `noise`, `psrr`, `range`, `rout`, `bw` | every point | noise, PSRR, ranges, output resistance, bandwidths (below) |
| first stage's op | `cmrr_op` | every point | gm, gds, gmb of M1-M5, M5_cas, for lab 1's hand_op CMRR1 beside cmrr1_db |
| THD sweeps, noise-power trade-off | `thd`; `noise` and `ol` | typ at the lab's temperature | THD against amplitude and frequency; noise and supply current at 0.5, 1, 2 x Ibias |

Each Monte Carlo point, each sweep step and each supply other than 1.2 V is information beside the
rows; the rows are judged at 1.2 V on the circuit as drawn. The worst case of each row is printed
over the points judged, and with `--vdd`, over every supply as well (information). CI runs the
suite at every corner and temperature of the spec (`udamp sim lab3 --corners typ,slow,fast,sf,fs
--temp -40,27,125 --mc 30 --seed 11`); the worst case of each row over its 15 points, from its
`build/ci/lab3_suite.txt` (written into this page by `make readme`):

<!-- figures: lab3-worst -->
```
== worst case of each row
over 15 points at the spec's supply (1.2 V):
offset_sigma_v     worst       921 uV at slow 125 C  limit <= 2 mV        pass (binding)  over 9 points
enable_time_s      worst     132.7 ns at slow 125 C  limit <= 1 us        pass (binding)  over 15 points
slew_v_per_s       worst   9.226 V/us at slow 125 C  limit >= 5 V/us      pass (stretch)  over 15 points
thd_pct            worst     0.1654 % at slow 125 C  limit < 1 %          pass (stretch)  over 15 points
gain_db            worst     69.58 dB at fast 125 C  limit >= 60 dB       pass (binding)  over 15 points
ugb_hz             worst     12.2 MHz at slow 125 C  limit >= 10 MHz      pass (binding)  over 15 points
pm_deg             worst    75.09 deg at fast -40 C  limit >= 60 deg      pass (binding)  over 15 points
supply_current_a   worst       103 uA at fast 125 C  limit <= 150 uA      pass (binding)  over 15 points
cmrr_db            worst     77.97 dB at fs -40 C  limit >= 70 dB       pass (stretch)  over 15 points
pd_current_a       worst     66.98 nA at fast 125 C  limit <= 100 nA      pass (stretch)  over 15 points
```
<!-- /figures -->

**Monte Carlo statistics** (`src/udamp/mcstats.py`): per figure n, mean, sigma (n - 1), min, max,
and the spec's limit where a row holds the figure (the offset's row limits its sigma). The
cross-check is the **Pelgrom estimate** of the offset sigma from the kit's own mismatch
parameters, read from `sg13g2_moslv_mismatch.lib` at run time (and refused if
`sg13g2_moslv_mod_mismatch.lib` draws them otherwise than the estimate assumes): per device
sigma(Vt) = delvto_mm / sqrt(m W L), the mobility factor likewise, W and L with absolute sigmas;
each referred to the input with the simulated gm/Id of the pair and the mirror; each term printed
with its share of the variance. It is held within `lab3.pelgrom_tol` (30 %) of the Monte Carlo
sigma at typ 27 C with the spec's seed (tested); at 30 samples the sigma itself is known to about
13 %, so another seed can land near the bound (the suite prints agrees or DISAGREES at each point).
`ol_mc` draws the same dies as `offset_mc` for one seed, and its per-sample offsets equal
`offset_mc`'s sample by sample (tested); its means sit on `ol` without mismatch (tested). At typ
27 C, from the same report:

<!-- figures: lab3-mc-typ -->
```
-- typ 27 C
figure             unit    n        mean       sigma         min         max  limit
offset_v           V      30  -0.0001942   0.0008713   -0.002138    0.002002  sigma <= 0.002
supply_current_a   A      30   9.734e-05   1.006e-06   9.536e-05   9.924e-05  <= 0.00015
gain_db            dB     30       71.79     0.04462        71.7       71.87  >= 60
ugb_hz             Hz     30    1.93e+07   3.323e+05   1.859e+07   2.013e+07  >= 1e+07
pm_deg             deg    30       84.21      0.1853       83.82        84.6  >= 60

Pelgrom estimate of offset_sigma_v (offset_mc):
device  kit device     W (um)  L (um)  nf   m area (um2) gm/Id (1/V)
xm1     sg13_lv_nmos       20       4   4   1         80       16.78
xm2     sg13_lv_nmos       20       4   4   1         80       16.77
xm3     sg13_lv_pmos       21       1   6   1         21       17.13
xm4     sg13_lv_pmos       21       1   6   1         21       17.13

part    source     sigma (V)  share of the variance
pair    Vt         6.166e-04   42.4 %
pair    mobility   4.712e-05    0.2 %
pair    W          1.686e-05    0.0 %
pair    L          4.215e-05    0.2 %
mirror  Vt         6.934e-04   53.6 %
mirror  mobility   6.071e-05    0.4 %
mirror  W          1.606e-05    0.0 %
mirror  L          1.686e-04    3.2 %
Pelgrom            9.475e-04
Monte Carlo        8.713e-04
estimate / Monte Carlo 1.087: agrees (within 30 %)
```
<!-- /figures -->

**The Rz sweep** (`src/udamp/rzsweep.py`). The cell file is never edited: each step runs on a
copy of the DUT whose nulling resistor (the kit resistor that shares with the cap_cmim a node
touching only those two, found in any hand-in's netlist) has `l = {drawn l * rz_scale}`, a bench
parameter; scale 0 runs on a copy without it, Cc straight on x. The resistance of each step is
the simulator's own (the rppd's two heads do not scale with l, so Rz/cell is not quite the scale). At
each step: PM and UGB (`ol`), overshoot and ringing (`step`), and three readings of the phase
margin held against each other (`src/udamp/stepresp.py`):
- **PM(step)**: the loop read back from the step waveform alone: H(jw) as the spectrum of
  d out/dt over that of d in/dt (exact for the piecewise-linear record), L = H / (1 - H), PM at
  |L| = 1, no assumption on the loop's order. Held within 6 deg of `ol` at every step and within
  3 deg of the same follower's AC closed loop (tested). The 6 deg: the follower's loop also drives
  the in_neg pin's current, which `ol` (broken at in_neg) leaves out, and the 20 mV step is not
  quite small-signal; the difference stayed inside the 6 deg at all 45 steps of five corners.
- **PM(os)**: the lab's second-order relation, overshoot -> damping -> PM of the two-pole loop.
  It holds only where the step is second order: a second-order step dips below final by exactly
  OS^2 after its peak, so the dip's excess over OS^2 (as a fraction of OS) measures the other
  modes; within 0.1 (`stepresp.SECOND_ORDER_EXCESS`, which moves PM(os) by at most 2 deg in the
  held range) the step counts as second order. Where the step is second order and `ol`'s PM lies
  in `lab3.overshoot_pm_range_deg` (45-75 deg), PM(os) is held within 5 deg of `ol`
  (`lab3.overshoot_pm_tol_deg`); a relation of swapped sense misses there (tested).
- Where PM peaks (a parabola through the best step and its neighbours) and the Rz that puts the
  zero at infinity, 1/gm9 (lab 1's derived criterion, with gm9 from the operating point): below
  it the zero is in the right half plane.

The sweep at typ 27 C (`build/ci/lab3_suite.txt` holds every corner's):

<!-- figures: lab3-rz-typ -->
```
Rz sweep at typ 27 C (cell's Rz 7249 ohm)
step scale   Rz ohm Rz/cell  PM deg  UGB MHz overshoot % ringing PM(step) PM(os) deg PM(os)-PM dip exc 2nd
   0     0        0   0.000    54.7    14.15      13.162       2     54.8       55.1       0.5  -0.052 yes
   1  0.25     1917   0.264    64.1    14.36       4.302       1     64.2       65.6       1.4  -0.043 yes
   2   0.5     3695   0.510    72.3    15.03       0.562       1     72.4       72.0      -0.3  -0.006 yes
   3  0.75     5472   0.755    79.4    16.43       0.173       1     79.7       73.4      -6.0  -0.002 yes
   4     1     7249   1.000    84.2    19.31       0.053       0     85.1       74.2     -10.0       -  no
   5  1.25     9027   1.245    79.1    26.71       0.015       0     82.3       74.8      -4.3       -  no
   6   1.5    10804   1.490    52.7    38.61       5.572       4     57.7       63.9      11.2   5.372  no
   7  1.75    12581   1.736    33.6    44.42      14.125       7     37.3       54.1      20.5   2.565  no
   8     2    14359   1.981    21.7    47.15      22.224      10     24.5       46.0      24.3   1.871  no
PM peaks at 84.2 deg, Rz 7222 ohm (scale 1.00)
zero at infinity (Rz = 1/gm9): 768 ohm (scale 0.09); below it the zero is in the right half plane
```
<!-- /figures -->

At the sweep's low end the step is second order (the 2nd column) and, where PM lies in the
relation's range, the relation holds (the PM(os)-PM column). From about the cell's Rz up the zero
comes down to the UGB and below it, the crossover climbs into p2 and Rz's own pole, and the step is
no longer second order: a slow pole-zero doublet and a fast, lightly damped pair (a
fit of `ol`'s sweep with Rz at ~ 10.8 kohm showed a real pole and the zero below the UGB, and a
lightly damped pair above it). The first overshoot then understates the ringing (the overshoot
is modest, but the step rings several times and dips deep below final) and PM(os) reads high: the
relation is a lab's rule of thumb for a two-pole loop, and the table shows where it stops being
one.

**Plots** (PNG in the invocation's folder, `plots/`): the Bode plot at typ with UGB and PM marked,
the Rz sweep, the Monte Carlo histograms, and the unity-gain step at typ and the extremes asked.
Every axis has a unit and every limit is a line (the offset's histogram shows the +-3 sigma a
sigma of 2 mV allows). From the course's lab 3 command:

![lab 3 Bode](docs/lab3_bode.png)

![lab 3 Rz sweep](docs/lab3_rz_sweep.png)

![lab 3 Monte Carlo](docs/lab3_mc_histograms.png)

![lab 3 step](docs/lab3_steps.png)

### The information benches (manual sections 9-12, and a `.noise`)

Five more benches run at every point of the suite, and the cmrr bench reads node x as well. Their
figures have no limit (the specification gives none): each is information, listed in the spec's
`lab3.information` with the direction in which it is worse, which the suite's worst case reads;
an information figure that a CI run did not measure stands in the unmet list. Each figure has a
second method (`_xchk`), held by `tests/test_benches_run.py` within the spec's `lab3.xchk_tol`,
each bound with its reason there.

| bench | figures | second method |
|---|---|---|
| `noise` | input noise at 1 kHz and 1 MHz (V/rtHz), integrated from 1 Hz to the UGB (V rms), the 1/f corner | at 1 MHz the hand thermal estimate 2 (4kT 2/3)(fnto_n gm1 + fnto_p gm3)/gm1^2 from the simulator's gm1, gm3 and the kit's own thermal noise factor `fnto` (`udamp.noise`); the others by the operating point's own noise sources (PSP's `sid`, `sfl` of M1 and M3) summed by hand. A hand estimate, not a trnoise transient with a Welch PSD: it is what the lab derives, it costs no transient, and it does not go through ngspice's OSDI noise sum, which the kit's notes say to check |
| `psrr` | PSRR from vdd and from vss at 100 Hz by AC | the output's DC shift for a 10 mV supply step, referred to the input through the DC gain |
| `range` | the input range where a follower's gain error stays under 1 %; where the open-loop gain stays within 6 dB of its value at 0.6 V (out held at 0.6 V, as the manual's VoutDC source does); the output levels where it falls 6 dB (a DC sweep, CL on out) | each edge by a second method on the same quantity: the follower's error by AC instead of its DC sweep, the input range by a nested DC sweep instead of AC, the output swing by AC instead of the DC sweep (within 10 mV at all 45 points). The saturation margins (vds - vdsat, PSP's op outputs) of the stage concerned are tabled at each edge |
| `rout` | output resistance at DC, open loop and in unity gain | 1/(g_sink + gds9) with the cascoded sink's conductance; that over 1 + A0 closed |
| `bw` | open-loop f-3dB; closed-loop f-3dB at a gain of 1 and of 10 (Rf 90 kohm, Rg 10 kohm: out loaded with 100 kohm to vcm beside CL) | A0 bw_ol against G bw_cl10 (one dominant pole); the follower against the open loop's own sweep closed in arithmetic, A/(1 + A) |
| `cmrr` | `cmrr1_db`: the first stage's A1/Acm1 at node x, 100 Hz | lab 1's hand_op CMRR1 of the same cell (`udamp.hand.cmrr1`: each device's own gm, gds, gmb, the cascoded tail's conductance), within 3 dB; `udamp hand lab1` holds its design's sim and hand_op CMRR1 the same way |

The THD bench also runs at typ and the lab's temperature against amplitude (0.1 to 0.8 Vpp at 1 MHz)
and frequency (10 kHz to 2 MHz at 0.4 Vpp), each point read by ngspice's `fourier` and by the
direct DFT; noise and ol run at 0.5, 1 and 2 times the spec's Ibias for the noise-power trade-off.

What the benches show, and where the issue's cross-checks did not hold as written:
- The UGB is not the gain-bandwidth product of this op-amp. The nulling zero sits below the
  crossover and lifts the gain there, so the UGB stands 1.06 (fast, 125 C) to 2.0 (slow, -40 C)
  times above A0 bw_ol, most of all when cold. The gain-of-10 amplifier's G bw_cl agrees with
  A0 bw_ol within 4 %; the UGB against G bw_cl misses the issue's 20 % at 27 of the 45 points (by
  23 % at typ 27 C, 55 % at typ -40 C, 99 % at slow -40 C 1.32 V), so the bench holds the two
  one-pole products against each other and prints the UGB's ratio to them (STATE
  `ugb_gbw_ratio`). The follower's bandwidth stands 2 to 3 times above the UGB for the same reason.
- The saturation margins do not give the range's edges to within the issue's hopes: M9 at
  L = 0.5 um loses gain gradually (its gds rises as vsd falls), so the output's 6 dB edges sit
  within about 50 mV of M9's and M7_cas's vdsat; the tail (M5, M5_cas) runs at the edge of
  saturation already at vcm 0.6 V, and the gain holds as the common mode falls to 2 % of the
  supply (A1 = gm1/(gds2 + gds4) stays as the current falls in weak inversion), so the low input
  edge is the sweep's end with the tail 150-220 mV inside triode.
- The op-amp's CMRR equals the first stage's to about 1e-4 dB, and stands above it by up to
  8e-5 dB at some points: a path from the tail through M5_cas's gate and the bias pin to M7_cas
  reaches out without x. The issue's "at or below" is not held exactly for that reason.

<!-- figures: lab3-info-worst -->
```
== worst case of each information figure (no limit: the spec's direction of worse)
noise_lo_v_per_rthz worst 328.4 nV/rtHz at slow 125 C  info (worse: max)  over 15 points
noise_hi_v_per_rthz worst 35.37 nV/rtHz at slow 125 C  info (worse: max)  over 15 points
noise_rms_v         worst     140.7 uV at fast 125 C  info (worse: max)  over 15 points
flicker_corner_hz   worst    108.1 kHz at slow -40 C  info (worse: max)  over 15 points
psrr_vdd_db         worst      58.1 dB at fast 125 C  info (worse: min)  over 15 points
psrr_vss_db         worst     83.26 dB at slow 125 C  info (worse: min)  over 15 points
icmr_follow_lo_v    worst     139.3 mV at slow -40 C  info (worse: max)  over 15 points
icmr_follow_hi_v    worst       937 mV at fs 125 C  info (worse: min)  over 15 points
icmr_gain_lo_v      worst      92.7 mV at sf -40 C  info (worse: max)  over 15 points
icmr_gain_hi_v      worst     921.8 mV at fs 125 C  info (worse: min)  over 15 points
out_swing_lo_v      worst     249.7 mV at slow 125 C  info (worse: max)  over 15 points
out_swing_hi_v      worst     913.8 mV at fs -40 C  info (worse: min)  over 15 points
rout_ol_ohm         worst   103.6 kohm at slow 125 C  info (worse: max)  over 15 points
rout_cl_ohm         worst    33.33 ohm at slow 125 C  info (worse: max)  over 15 points
bw_ol_hz            worst    3.401 kHz at slow 125 C  info (worse: min)  over 15 points
bw_cl1_hz           worst    12.38 MHz at slow 125 C  info (worse: min)  over 15 points
bw_cl10_hz          worst     1.07 MHz at slow 125 C  info (worse: min)  over 15 points
cmrr1_db            worst     77.97 dB at fs -40 C  info (worse: min)  over 15 points
```
<!-- /figures -->

<!-- figures: lab3-temperature -->
```
== temperature (manual 11.1) at typ
 temp (C)   noise_rms_v        ugb_hz
      -40      117.6 uV     29.56 MHz
       27      118.9 uV     19.31 MHz
      125      135.7 uV     13.08 MHz
```
<!-- /figures -->

<!-- figures: lab3-tradeoff -->
```
== noise-power trade-off at typ 27 C (noise and ol at 0.5, 1, 2 x Ibias)
    Ibias   noise_rms_v  supply_current_a  noise_hi_v_per_rthz
     5 uA      107.7 uV          46.11 uA        32.43 nV/rtHz
    10 uA      118.9 uV          97.49 uA        25.84 nV/rtHz
    20 uA      180.5 uV          204.3 uA        21.26 nV/rtHz
```
<!-- /figures -->

<!-- figures: lab3-thd-sweeps -->
```
== THD sweeps (manual 13.3) at typ 27 C, the thd bench
against amplitude at 1 MHz:  vpp, thd_pct (fourier), thd_pct_xchk (DFT)
     0.1 V     0.01412 %     0.01572 %
     0.2 V     0.02971 %     0.03035 %
     0.4 V     0.08323 %     0.08348 %
     0.6 V      0.2507 %      0.2509 %
     0.8 V        1.06 %        1.06 %
against frequency at 0.4 Vpp:
     10 kHz     0.01408 %     0.01432 %
    100 kHz     0.01483 %     0.01461 %
      1 MHz     0.08323 %     0.08348 %
      2 MHz       0.259 %      0.2593 %
```
<!-- /figures -->

<!-- figures: lab3-margins -->
```
== saturation margin (vds - vdsat) of the stage concerned at each range edge
point                     icmr_gain_lo    icmr_gain_hi    out_swing_lo    out_swing_hi
typ -40 C                    -156.4 mV        11.17 mV       -52.69 mV        35.73 mV
typ 27 C                     -180.4 mV        6.075 mV       -49.98 mV        23.44 mV
typ 125 C                    -219.1 mV       -3.129 mV       -47.35 mV        4.229 mV
slow -40 C                     -160 mV        18.05 mV       -56.54 mV        42.27 mV
slow 27 C                    -183.8 mV        11.55 mV       -54.12 mV        29.94 mV
slow 125 C                   -223.4 mV        1.176 mV        -51.7 mV        10.75 mV
fast -40 C                   -152.3 mV         7.91 mV       -47.83 mV        29.12 mV
fast 27 C                    -176.3 mV        4.105 mV       -44.79 mV        16.76 mV
fast 125 C                   -213.4 mV        -7.95 mV       -41.98 mV       -2.055 mV
sf -40 C                     -154.9 mV        16.08 mV       -50.69 mV        34.21 mV
sf 27 C                        -179 mV        11.57 mV       -47.82 mV        21.92 mV
sf 125 C                     -218.4 mV       -4.037 mV       -45.18 mV        3.262 mV
fs -40 C                     -157.6 mV        8.185 mV       -54.23 mV        37.21 mV
fs 27 C                      -181.4 mV        2.444 mV       -51.64 mV        24.88 mV
fs 125 C                     -219.3 mV        -2.94 mV          -49 mV        5.594 mV
```
<!-- /figures -->

![lab 3 noise density](docs/lab3_noise.png)

![lab 3 noise against temperature and bias](docs/lab3_noise_temperature_power.png)

![lab 3 THD sweeps](docs/lab3_thd_sweeps.png)

**Benchmark** (`scripts/bench_suite.py`, a script, not a test): the wall time of the suite on N
workers against the sum of its single runs, each taken alone from a one-worker run, and so the
parallel efficiency, on the machine it runs on (times are not kept here: run the script). It
times the course's lab 3 command (9 points, Monte Carlo 30: 221 ngspice runs) and 45 points (5 corners x
3 temperatures x 3 supplies, Monte Carlo 30: 779 runs).

The wall time includes udamp's start and the report (statistics, the sweep's readings of the
waveforms, seven plots); lab 1's sympy derivation, which the sweep's zero criterion
needs, is made beside the runs. Each run of the suite prints its own count, wall time and how
busy the workers were, and writes every run's time into `runs.json` in its folder.

## Matched tiles (`udamp tile pair`, `udamp tile cap`)

The op-amp's offset and CMRR rest on matched devices, which extraction cannot see. A tile is
described once (`udamp.tile.place`, written as `build/tiles/NAME/NAME.json`): a pair as one row
of unit gates over A, B and D (dummy), a cap array as a grid of units over A, B and D. The
KLayout generator draws the GDS from it and the netlister writes the SPICE from it, so the two
cannot drift. Every request that cannot work is refused before anything is written: an odd
finger count (one row shares no centroid then), a guard ring that cannot tie the body
(`ptap` ties an NMOS's p substrate, `ntap` a PMOS's NWell; with only `--guard` given, the device
follows it, so `--guard ntap` draws PMOS), a count the ratio does not divide, one unit against one,
a unit below the smallest cmim the kit's DRC accepts (2.4 um: below it the PCell's TopMetal1 plate
is under TM1.a) or above MIM.g.

- **Pair row.** The pattern fills the left half and the right half mirrors it, so A and B share
  a centroid: ABBA with 4 fingers is ABBAABBA, ABAB (interdigitated) is ABABBABA; a plain ABAB
  repeat would put B a gate pitch right of A. The row is cut into diffusion islands so that every
  gate owns one drain strip, facing a drain of the other device across a gap (the two end gates
  stand alone, source outward): A and B get the same drain diffusion and the same neighbours.
  Continuous diffusion would give one device both end strips; an earlier cut into AB/BA islands
  left A's end drains facing the dummies and measured clearly apart in extraction. A gates are
  contacted below onto `ga`, B gates above onto `gb`; drains of A run down to the `da` bus, of B up
  to `db`, mirror images; the source bus `s` crosses the middle. A dummy has its gate on the body
  `b` and its strips on `s`: the kit's LVS deletes a layout device whose terminals all sit on one
  net but keeps it in the schematic.
- **Cap array.** Cells go in point-symmetric pairs about the array's centre, dealt to the groups
  by their remaining share (the smaller group first, near the centre); an odd count takes the
  centre cell or a zero-sum triple of cells, and unused cells hold dummies; the grid is chosen for
  the least area a ring of dummies would give. 1:7 with 8 units is a 3 x 5 grid with the A unit
  in the centre. Every unit is wired alike: a channel of Metal4 lines (ba ta dmy tb bb) right of
  each column, the top plate's strap and the bottom plate's tab crossing the whole channel, one
  via each on its own net, Metal3 buses with the pins below. Dummy units have both plates on
  `dmy`; the LVS writer leaves such shorted devices out, as the kit's LVS does on the layout side.
- **Sign-off.** The kit's DRC (full deck, density excluded, zero items); the kit's LVS against the
  netlister's SPICE (sizes compared); the geometric check, which reads the GDS with KLayout's own
  connectivity and never the description: gate order equals the pattern, a dummy at each end, the
  guard ring closed (Activ and Metal1) around every gate, the centroids of A and B within one grid
  step (`tiles.centroid_tol_um`: along the row, or in both axes), the unit count and size of each
  group. A cap tile also simulates its unit (`benches/cap_unit.cir`, an AC admittance and a
  constant-current transient) within `tiles.unit_cap_tol` of `--unit`; a pair tile is extracted
  with Magic (C only: `signoff/extract.tcl` with `PEX_RESISTANCE=0`) and holds the wiring capacitance of `da` against
  `db` within `tiles.drain_cap_imbalance`. CI's `build/ci/tiles.txt` holds every size the tests
  build: the pair with 2, 4 and 8 fingers in NMOS and PMOS, the cap with 4, 8 and 16 units at 1:1
  and 8 and 16 at 1:7.
- **Faults** (`udamp faults`): `spacing` (two islands one grid step under Act.b; DRC, rule Act.b),
  `aabb` (the check's order), `no_dummy` (dummies), `ring_open` (ring), `cap_swap` (centroid),
  `gate_strap` (one A gate's contact left out; LVS). Each is drawn by the generator (`-rd fault=`)
  in a reference tile; DRC, LVS and the geometric check all run on it, and it counts only when the
  check the spec's `faults.catch` names for it fires.

Kit facts found on the way (measured here, December 2026): the kit's LVS deletes a layout device
whose terminals all share one net (`purge_devices`, layout side only); the kit's PCell library
writes fixed-name files into the temp folder as KLayout loads it, so two KLayout runs starting
together can lose a PCell (each tile run has its own `TMPDIR`); KLayout's `probe_net` finds nothing
on a layer connected only to others (connect each layer to itself); Magic's fringe reaches 8 um
(`sidehalo`), so the end gates of a row see the guard ring's diffusion and the others do not:
with A at both ends (ABBA, mirrored ABAB), the smallest pair (2 fingers, 1.5 x 0.13 um) has the
largest drain imbalance, inside `tiles.drain_cap_imbalance` (`build/ci/tiles.txt`).

![pair tile](docs/tile_pair.png)

![cap tile](docs/tile_cap.png)

## Hand-over views (issue 20)

A course that hands `udamp_ota` to a system-level lab gets four views beside the cell, each held
to the cell by a check CI runs, and each with a planted fault (a patch under `tests/faults/`,
applied to a copy by `udamp faults`) that its check must catch. The figures below are from CI's
reports (`build/ci/views_*.txt`), written into this page by `make readme`.

### Symbol and schematic (`cells/udamp_ota.sym`, `cells/udamp_ota.sch`)

The schematic is drawn with the kit's own device symbols (`sg13g2_pr`), nets by label, written
from the cell by `scripts/make_schematic.py`. The symbol's pins are the spec's ports in order, with
the spec's directions (`pins:` in `spec/udamp_ota.yaml`: in, out, inout). `udamp.views.schematic`
netlists the schematic with `xschem -n -s -q -x` and the kit's xschemrc, and compares it with
`cells/udamp_ota.spice` by netgen with the kit's setup file (`ihp-sg13g2_setup.tcl`). The verdict
is netgen's "Final result" line: netgen exits 0 either way.
- What that setup compares: MOS W and L, rppd W and L, and the MIM cap's area, each to 1 % of the
  two values' mean. It deletes `ng` and rppd's `b`, and compares cap_cmim only by area, so the check
  also holds those by device name.
- Parallel devices merge (the dummies XMd1 and XMd2 become one), so a dummy removed shows as a W
  error.
- netgen matches ports by name, not by their order on the `.subckt` line: the check holds the
  order against the spec on its own.
- Planted fault `sch_resized`: M1 drawn 4.045 um long against the cell's 4 um (1.12 %, just past the
  setup's 1 %; 4.04 um still matches, and a test holds both sides).

<!-- figures: views-schematic -->
```
netgen: Circuits match uniquely. 22 against 22 devices, 19 against 19 nets after parallel merging (cap_cmim 1/1, rppd 2/2, sg13_lv_nmos 15->14/15->14, sg13_lv_pmos 5/5)
rppd (2)                                   |rppd (2)
sg13_lv_nmos (15->14)                      |sg13_lv_nmos (15->14)
sg13_lv_pmos (5)                           |sg13_lv_pmos (5)
cap_cmim (1)                               |cap_cmim (1)
Number of devices: 22                      |Number of devices: 22
Number of nets: 19                         |Number of nets: 19
Final result: Circuits match uniquely.
```
<!-- /figures -->

`benches/ol_xschem.sch` is the open-loop bench (`benches/ol.cir`: its sources, loop, load and
control block) drawn in xschem around the symbol. xschem netlists the schematic beneath the symbol
into the deck; the run's setup carries the corner, conditions and no DUT, so the cell simulated is
the schematic's. At typ 27 C it gives ol's figures to ngspice's printed digits:

<!-- figures: views-drawn-bench -->
```
== drawn bench benches/ol_xschem.sch against ol on cells/udamp_ota.spice, typ 27 C
gain_db    drawn 71.7844  ol 71.7844
ugb_hz     drawn 1.93111e+07  ol 1.93111e+07
pm_deg     drawn 84.2239  ol 84.2239
```
<!-- /figures -->

### LEF (`make lef`, `cells/udamp_ota.lef`)

`signoff/lef_write.py` (KLayout Python) writes LEF 5.8 from the GDS:
- MACRO CLASS BLOCK with SIZE from the prBoundary, and ORIGIN putting the boundary's lower left at
  0 0 (the shapes keep their GDS coordinates).
- One PIN per port, on the top cell's pin shape its label sits on (Metal4, the net's trunk), with
  DIRECTION and USE from the spec's `pins:` (vdd POWER, vss GROUND, en SIGNAL, the rest ANALOG).
- OBS: each inner metal's bounding box, and on Metal4 the other nets' trunks.

Magic's `lef write` drops a PIN without a message when a port's label is not on a pin shape, so this
writer refuses such a GDS instead (exit 2, naming the port). `make lef-check` reads the LEF back
with KLayout's own LEF reader (`signoff/lef_facts.py`; DIRECTION and USE from the text, any other
statement inside a PIN refused) and holds it against the GDS's own read-back:
- SIZE equals the boundary's to half a grid step;
- each port has exactly one PIN, on the layer and at the rectangle of its GDS pin shape;
- no PIN is missing and none is extra;
- a LEF with no PIN at all fails with its own message naming Magic's failure.

CI writes the LEF again and fails while it differs from the committed `cells/udamp_ota.lef` (run
`make lef` and copy it).

Planted faults:
- `lef_no_label`: en's label left out in a copy of the generator. The writer refuses; the GDS
  read-back fails too.
- `lef_pin_shifted`: out's pin shape and label moved one grid step (5 nm) up. The LEF written from
  that GDS fails against the unfaulted GDS, naming the pin.

<!-- figures: views-lef -->
```
MACRO udamp_ota: SIZE 144.220 BY 39.360, ORIGIN 0.500 0.100; OBS RECTs on Metal1 (1), Metal2 (1), Metal3 (1), Metal4 (14), Metal5 (1), TopMetal1 (1)
  PIN in_pos  INPUT  ANALOG Metal4 22.750 14.420 24.750 14.800
  PIN in_neg  INPUT  ANALOG Metal4 14.190 13.720 16.190 14.100
  PIN out     OUTPUT ANALOG Metal4 1.460 17.220 113.720 17.600
  PIN ibias   INPUT  ANALOG Metal4 5.460 11.620 87.930 12.000
  PIN en      INPUT  SIGNAL Metal4 3.260 8.820 57.830 9.200
  PIN vdd     INOUT  POWER  Metal4 0.200 18.620 59.715 19.000
  PIN vss     INOUT  GROUND Metal4 0.800 6.020 79.880 6.400
lef: PASS: MACRO udamp_ota SIZE 144.220 BY 39.360 um as the boundary; 7 PINs on their GDS pin shapes, direction and use as the spec (in_pos Metal4, in_neg Metal4, out Metal4, ibias Metal4, en Metal4, vdd Metal4, vss Metal4)
```
<!-- /figures -->

### Behavioural model (`cells/udamp_ota.va`, `udamp model`)

A Verilog-A model with the cell's seven ports:
- **DC gain and poles:** a saturating transconductance into a dominant node gives the DC gain a0 and
  the dominant pole fp1.
- **Non-dominant poles and zero:** a second-order section at f2 with quality q2, and the zero fz
  (left half plane).
- **Output swing:** a clamp that halves the gain at the output's 6 dB edges and falls on from
  there as fast as the follower's 1 % edges say.
- **Slew and offset:** the two slew rates; the input offset.
- **Supply and power-down:** the supply current from vdd; the ibias pin as a conductance drawing its
  current at the cell's pin voltage. With en low, the power-down current, the pin opened, and the
  output floating to the cell's power-down level.

One real second pole cannot follow this cell. Its UGB sits above a0 x fp1 (the nulling zero lifts
the gain below the crossover) while its PM is under 90 deg. With p2 above the zero the gain is
lifted and the phase too; with p2 below it both fall. The two non-dominant poles (the output pole,
and Rz with the capacitance on x) lie close together and peak near 50 MHz, so the model takes them
as one pole pair.

`udamp model` extracts every parameter from the cell's own benches at typ 27 C, slow 125 C and
fast -40 C (`model:` in the spec); none is typed in:
- **ol:** a0 and fp1 (the -3 dB point); the pole pair and zero fitted to its open-loop sweep (least
  squares on the complex log, from 1/30 to 1.5 times the UGB); the offset; the supply current; the
  ibias pin's voltage.
- **slew:** the edges.
- **pd:** the power-down current, and the level out floats to.
- **range:** the 6 dB and 1 % edges.

The model's input stage saturates more softly than the cell's, whose tail node adds current early
in an edge. Its slew currents are therefore set on the model itself: it runs the slew bench until
its 20-80 % edges equal the cell's (at most `slew_iterations` runs, within `slew_rel`). So the slew
rows show how well that setting converged, not a prediction. The enable time is the model's own
large-signal prediction: a slew from the power-down level, then the settling.

The check runs ol, slew, enable, pd and thd on the compiled model and on the cell at each point. It
holds gain within 1 dB, UGB within 10 %, PM within 5 deg, each slew edge within 15 %, supply
current within 5 % and enable time within 30 %. The power-down current (a parameter taken from the
cell) and THD are information. The model's only curvature is its input stage's, so its THD is far
below the cell's; the second stage's curvature is not modelled.

A test also runs the compiled model's UGB and PM against the arithmetic of its own fitted H(s)
(within 1 % and 0.5 deg): that holds the Verilog-A to its parameters. Planted fault `va_p2_moved`:
the pole pair at half its frequency (w2 = pi f2) must fail the PM check.

The model's small-signal figures are those of the extraction's load and bias (CL 3 pF, Ibias
10 uA, 1.2 V). Its poles do not move with CL or Ibias, and the input common-mode range is not
modelled.

<!-- figures: views-model-params -->
```
parameters extracted from the cell (udamp model):
parameter             typ 27 C    slow 125 C    fast -40 C
----------------------------------------------------------
a0                      3883.5        3108.7        4384.4
fp1_hz                  3966.4        3407.7        4865.4
f2_hz               4.0556e+07    3.3281e+07    4.9918e+07
q2                      1.2161        1.3466        1.2412
fz_hz                4.921e+07    4.2879e+07    7.5455e+07
vos_v               1.9551e-05     0.0001253   -4.5251e-05
sr_rise_v_per_s     1.4047e+07    1.5509e+07    1.4554e+07
sr_fall_v_per_s     1.0903e+07    1.1449e+07    1.1295e+07
vout_lo_v              0.19195       0.24974       0.15645
vout_hi_v              0.92027       0.92032       0.91515
clamp_lo_v            0.045519      0.063672      0.031387
clamp_hi_v            0.018433        0.0118      0.028807
i_vdd_a             8.7494e-05    9.0036e-05    8.5988e-05
i_pin_a                  1e-05         1e-05         1e-05
v_pin_v                0.40249       0.40295       0.38429
i_pd_a              4.9477e-10    2.8635e-09    3.4314e-10
v_out_pd_v              1.1657        1.1944       0.89691
fit residual           0.00649       0.00416         0.015
slew runs                    3             5             2
```
<!-- /figures -->

<!-- figures: views-model -->
```
model against cell, the same benches at each point:
figure             point                cell        model  difference tolerance  verdict
----------------------------------------------------------------------------------------
gain_db            typ 27 C         71.78 dB     71.78 dB    -0.00 dB      1 dB  pass
ugb_hz             typ 27 C        19.31 MHz    18.96 MHz      -1.8 %      10 %  pass
pm_deg             typ 27 C        84.22 deg    84.86 deg   +0.64 deg     5 deg  pass
slew_rise_v_per_s  typ 27 C       12.91 V/us   12.91 V/us      +0.0 %      15 %  pass
slew_fall_v_per_s  typ 27 C       10.45 V/us   10.45 V/us      -0.0 %      15 %  pass
supply_current_a   typ 27 C         97.49 uA     97.49 uA      +0.0 %       5 %  pass
enable_time_s      typ 27 C         109.7 ns     102.5 ns      -6.6 %      30 %  pass
pd_current_a       typ 27 C         494.8 pA     498.5 pA      +0.8 %         -  information
thd_pct            typ 27 C        0.08323 %   0.006369 %     -92.3 %         -  information
gain_db            slow 125 C       69.85 dB     69.82 dB    -0.04 dB      1 dB  pass
ugb_hz             slow 125 C       12.2 MHz    12.12 MHz      -0.6 %      10 %  pass
pm_deg             slow 125 C      88.57 deg    88.46 deg   -0.11 deg     5 deg  pass
slew_rise_v_per_s  slow 125 C     10.82 V/us   10.82 V/us      -0.0 %      15 %  pass
slew_fall_v_per_s  slow 125 C     9.226 V/us   9.226 V/us      -0.0 %      15 %  pass
supply_current_a   slow 125 C         100 uA       100 uA      +0.0 %       5 %  pass
enable_time_s      slow 125 C       132.7 ns     134.4 ns      +1.3 %      30 %  pass
pd_current_a       slow 125 C       2.863 nA     2.867 nA      +0.1 %         -  information
thd_pct            slow 125 C       0.1654 %   0.008137 %     -95.1 %         -  information
gain_db            fast -40 C       72.84 dB     72.84 dB    -0.00 dB      1 dB  pass
ugb_hz             fast -40 C      28.45 MHz     27.5 MHz      -3.3 %      10 %  pass
pm_deg             fast -40 C      75.09 deg    77.47 deg   +2.38 deg     5 deg  pass
slew_rise_v_per_s  fast -40 C     14.38 V/us   14.37 V/us      -0.1 %      15 %  pass
slew_fall_v_per_s  fast -40 C      11.3 V/us    11.3 V/us      +0.0 %      15 %  pass
supply_current_a   fast -40 C       95.99 uA     95.99 uA      +0.0 %       5 %  pass
enable_time_s      fast -40 C       66.06 ns     64.44 ns      -2.5 %      30 %  pass
pd_current_a       fast -40 C       343.1 pA     346.6 pA      +1.0 %         -  information
thd_pct            fast -40 C      0.05149 %   0.004345 %     -91.6 %         -  information
```
<!-- /figures -->

CI's `views_model.txt` also holds the benchmark: each bench's ngspice wall time on the model
against the cell, in runs per second (a report, not a gate). Most of a model run is ngspice loading
the kit's OSDI models, so the short benches (ol, pd) gain little, and the transients (enable, thd)
run an order of magnitude faster.

To use the model in a deck:
1. Add `osdi '<path>/udamp_ota.osdi'` to the `.spiceinit` beside it.
2. Include one of the per-point netlists `udamp model` writes (`udamp_ota_va_typ_27.spice`, ...).
   Each defines `subckt udamp_ota` with the same ports around the compiled model.

OpenVAF (OpenVAF-reloaded here) compiles the model as written. The model uses `ddt`, `limexp` and
`tanh`. The same compiler refuses `slew()` and `last_crossing()` ("currently not supported", tried
here), and the model needs neither: its slew limit is a saturating current into a node with
capacitance. On `laplace_nd` it crashed (exit 101, "OpenVAF encountered a problem and has crashed"):
the model keeps its poles in internal nodes with `ddt` instead.

## The datasheet (`udamp sheet`, `docs/datasheet/`)

`docs/datasheet/udamp_ota.md` is the op-amp's datasheet, made by `udamp sheet --from build/ci` from
the records CI's run leaves (`make sheet` after `make test`): the pins (the spec's `pins:`), the
symbol and the signed-off layout with its size (its prBoundary), the conditions and corner pairs,
the specification's table (each row's typical figure, its worst over every point measured before
and after extraction by each method, where, the margin and the verdict), the information figures
of lab 3 with their conditions, the THD sweeps, the figures before and after extraction at the
sign-off's points, the Monte Carlo statistics with histograms, the plots (Bode, Rz sweep, noise
density, THD sweeps, step response, each limit drawn as a line), the unmet list of the same run
verbatim, and the tool and kit versions. A figure no run measured reads "not measured". The page
holds no date and no commit, so the same run gives the same page.

A row reads `pass` only where its own bench measured it at every point a complete run does (every
corner and temperature of the spec, the Monte Carlo benches at the nominal and extreme corners, the
sign-off's points after extraction) and every figure meets the limit; a row measured at fewer
points reads `incomplete (k of N points)`, never `pass`.

Three checks hold it. `udamp sheet` reads its own page back and holds its tables against the run's
records and the spec before it writes anything (`udamp.sheet.check.hold`: in the specification's
table each row's limit, kind, own conditions, typical figure at its point, worst as the lowest of a
`>=` row and the highest of a `<=` row, where, the count, the margin and the verdict; each
information figure's conditions, direction and figures; each THD sweep step once; every line before
and after extraction with its shift and verdict; every Monte Carlo statistic; two runs of one point
that disagree; each figure to half a unit of the fourth digit printed). `tests/test_zz_sheet.py`
holds the committed page against CI's run the same way, fails on a copy with two rows' figures
swapped or a row's best figure printed as its worst, and reads the committed export back with CACE's
loader. `make test`, after pytest, makes the sheet again from the run and holds every number of the
committed page and export equal to it (`--against docs/datasheet`): a stale sheet fails CI. The
unmet list on the page needs pytest's outcomes, so that last check runs after pytest. The PNGs are
not compared byte for byte: they are drawn from the curves file, whose figures the tables hold.

The specification's table as committed (`make readme` copies it from the sheet):

<!-- datasheet: first-table -->
Each row at every point the run measured it: every corner and temperature before layout, the sign-off's points after extraction, by the row's own bench and by any second method that measures the same figure (Tian's loop probe, which also reads the supply current), one measurement per bench, point and stage; a row is `pass` only when its own bench measured it at every point a complete run does (every corner and temperature, the sign-off's points after extraction) and every figure meets the limit. The worst is the lowest figure of a `>=` row and the highest of a `<=` row; the margin is how far inside the limit it sits (in dB, deg or %, else relative to the limit). Binding rows gate; stretch rows are measured and held in the unmet list.

| figure | limit | kind | own conditions | typical (typ 27 C) | worst | where | measurements | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| `gain_db` | >= 60 dB | binding | - | 71.78 dB | 69.58 dB | fast 125 C (ol) | 18 | +9.583 dB | pass |
| `ugb_hz` | >= 10 MHz | binding | - | 19.31 MHz | 11.73 MHz | slow 125 C post-layout (tian) | 36 | +17.28 % of the limit | pass |
| `pm_deg` | >= 60 deg | binding | - | 84.22 deg | 67.98 deg | fast -40 C post-layout (tian) | 36 | +7.977 deg | pass |
| `supply_current_a` | <= 150 uA | binding | - | 97.49 uA | 103 uA | fast 125 C (ol) | 36 | +31.33 % of the limit | pass |
| `offset_sigma_v` | <= 2 mV | binding | - | 871.3 uV | 921 uV | slow 125 C (offset_mc) | 9 | +53.95 % of the limit | pass |
| `enable_time_s` | <= 1 us | binding | enable_band_pct = 0.1 | 109.7 ns | 132.7 ns | slow 125 C (enable) | 15 | +86.73 % of the limit | pass |
| `slew_v_per_s` | >= 5 V/us | stretch | - | 10.45 V/us | 9.226 V/us | slow 125 C (slew) | 15 | +84.52 % of the limit | pass |
| `thd_pct` | < 1 % | stretch | thd_vpp = 0.4, thd_freq_hz = 1e+06 | 0.08323 % | 0.1654 % | slow 125 C (thd) | 15 | +0.8346 percentage points | pass |
| `cmrr_db` | >= 70 dB | stretch | cmrr_freq_hz = 100 | 83.79 dB | 77.97 dB | fs -40 C (cmrr) | 15 | +7.975 dB | pass |
| `pd_current_a` | <= 100 nA | stretch | - | 494.8 pA | 66.98 nA | fast 125 C (pd) | 15 | +33.02 % of the limit | pass |
<!-- /datasheet -->

![Bode plot](docs/datasheet/bode.png)

The rest: [the datasheet](docs/datasheet/udamp_ota.md), its
[CACE-format export](docs/datasheet/udamp_ota.yaml), and the plots in `docs/datasheet/`.

**CACE export.** `docs/datasheet/udamp_ota.yaml` is the datasheet in CACE's format 5.2 (name,
description, PDK, cace_format, authorship, paths, pins, default_conditions, parameters): each row of
the specification a parameter with its limit as CACE's minimum or maximum (`fail: true` for binding
rows, false for stretch rows), the project's bench as its ngspice template, and the measured figures
under `measured` (typical, worst, where, measurements, margin, status: CACE's own GUI reads a
parameter's `results` in a form of its own, so the figures sit under a key it leaves alone). `tests/test_sheet_cace.py` reads it back with CACE's own loader
(`cace.common.cace_read.cace_read_yaml`, from the `cace` package, which `scripts/setup.sh` installs
for the tests only) and holds every parameter's limit, sense and unit against the spec.

## The specification and the unmet list

`spec/udamp_ota.yaml` holds the course's table of limits exactly: every limit, its comparison (THD is "< 1 %",
so exactly 1 % fails), its kind, and the conditions (Vdd 1.2 V, CL 3 pF; each row's own under `at`:
THD at 0.4 Vpp and 1 MHz, CMRR at 100 Hz, enable to 0.1 %). The benches read those conditions from
the setup udamp writes, never from literals. `tests/test_spec.py` writes that table out
again and fails on any row eased by one floating-point step, made laxer in kind or comparison, or
moved in a condition. A limit never moves; the hard rows (CMRR, power-down current) carry their
hand analysis as a `note`.

**Reading the list.** `make test` prints it last, computed from what that run left in `build/ci`:

- *figure missed*: a row whose worst figure over every point the run measured misses its limit,
  with that figure, where (stage, corner, temperature), the limit and how many points fail. Stages:
  pre-layout (every bench at typ, slow, fast and -40, 27, 125 C) and post-layout (sign-off's
  extraction at its three points). A row the run did not measure at a stage is listed as such.
- *part not built*: a part of the course's hand-over (`spec/deliverables.yaml`: benches, commands, layout,
  submissions, faults, views, the next release) that has no proof yet (its `todo` says what is
  missing), or whose proof tests did not run and pass in this run (read from pytest's junit XML),
  or whose CI report the run did not leave.
- *out of reach*: a row the spec declares so under `out_of_reach`, which needs the hand analysis and
  at least three recorded attempts (what was tried, the worst figure it reached, where); it stays
  listed with its best figure and this run's worst. None is declared.

The first line counts each kind. The list is empty only when every figure is met and every part
built. `make release` refuses while it holds anything but out-of-reach rows; after a release (a
`release:` entry in the spec), a binding row's miss makes `udamp unmet`, and so CI, fail.

## Where it stands (issue 16)

Where each row stands pre-layout, at the 15 points (typ, slow, fast, sf, fs at -40, 27 and 125 C)
at 1.2 V, is the worst-case table of Lab 3 (above); post-layout, at the three sign-off points, the
sign-off tables below; both come from CI's run, and `make test` prints the unmet list last. CI
runs the lab 3 suite at those 15 points (Monte Carlo 30 samples, seed 11, at typ, slow and fast): `build/ci/lab3_suite.txt` holds its whole output, `build/ci/bench_*.txt` each bench's
table, `build/ci/signoff.txt` the post-layout figures; `udamp sim lab3 --vdd 1.08,1.2,1.32` adds
the supply corners as information. The supply current
includes the 10 uA of the ibias pin; so does the power-down current. The unmet list holds the parts
of the course not built yet, and any information figure of lab 3 that the run did not measure.

![layout](docs/udamp_ota_layout.png)

The layout is drawn from a floorplan description (`udamp.floorplan`, `build/udamp_ota_floorplan.json`),
which the tile compiler's placer makes from the cell's netlist, so the netlist and the drawing meet
in one file; a netlist it cannot draw (an odd finger count in a pair, a dummy missing or of another
size, a device no row holds) stops it before anything is drawn. Bottom to top:
- the bias mirror M6/M5/M7: one row of two-finger slices at one finger width and length,
  interdigitated so that each device's slices sit symmetric about the row's centre (one centroid);
  neighbouring slices share one gate bar;
- the cascodes M7_cas and M5_cas;
- the input pair M1/M2 as a pair tile drawn by the tile generator itself (`layout/tile_pair.py`):
  ABBA in four gates each, a dummy at each end (gate and strips on the ring's vss: the cell's
  `XMd1`/`XMd2`), in a ptap guard ring of its own; beside it the switches and foot switches;
- in an n-well with an ntap ring: the power-down switches, M9, and the mirror M3/M4 as a PMOS pair
  tile (ABBA, six gates each) in an ntap ring of its own, without dummies (a PMOS dummy tied off in
  the well has all four terminals on vdd, and the kit's LVS drops such a device);
- Rz and Rcas (rppd) right of the well, and Cc as a single cap_cmim plate over the part of the NMOS
  rows the pair's row leaves empty (no routing metal lies under it). A unit array helps where two
  capacitors must keep a ratio; Cc has no partner, and one plate has the least edge and no wiring
  between units on cz and out.
One Metal4 trunk per net; on a net that is some device's source one vertical per 8 um of device
width, so the mirror's wiring drops follow its current density.

The geometric check (`make geometry`: `signoff/cell_geometry.py` reads the GDS, not the
description; `udamp.layout_geometry` judges) confirms the pair's gate order and its dummies by gate
net, its own closed ring (Activ and Metal1), A's and B's centroids within one grid step, and the
mirror's centroids (the diode's gates against the others on the same gate net).

Sign-off (`make signoff`: the steps, then `ol` and the loop probe `tian` before and after
extraction at the post-layout points; `make signoff POINTS=all` at the 45 points of the lab 3
suite), from CI's `build/ci/signoff.txt` (written into this page by `make readme`). The drain C step
extracts the op-amp's own pair tile (drawn alone from the same description, C only), since in the
op-amp's extraction M1's and M2's drains are the whole nets n1 and x:

<!-- figures: signoff-steps -->
```
step        result detail
gds         pass   144.22 x 39.36 um, 7 ports pinned
drc         pass   0 violations
lvs         pass   Netlists match
geometry    pass   order: row left to right DABBAABBAD, expected DABBAABBAD (M1 ng=4); dummies: left end D, right end D (a dummy D, gate on vss, at each end); ring: the innermost closed ptap ring around the pair (box 1.66, 13.54, 53.88, 23.56 um): Activ and Metal1 closed, holding the row's 10 gates alone; centroid: x centroid of A 27.77 um, of B 27.77 um, difference 0 um (limit 0.005 um); mirror: gate net (unlabelled): A (diode) 6 gates, B 6, x centroid of A 52.72 um, of B 52.72 um, difference 0 um (limit 0.005 um)
pex         pass   186 devices (cap_cmim 1, rppd 2, sg13_lv_nmos 137, sg13_lv_pmos 46), 2445 R, 880 C, 813.4 fF total C (143.3 aF/um2 of 5676 um2 boundary); per finger as LVS: cap_cmim 1, rppd 2, sg13_lv_nmos 135, sg13_lv_pmos 46 (tied off, which LVS drops: sg13_lv_nmos 2)
drain_c     pass   drain wiring C (Magic, C only, the pair tile alone): M1 6.574 fF, M2 6.575 fF, imbalance -0.01 % (limit 2 %); ngspice agrees within 0.1 %; with the devices (information): M1 27.255 fF, M2 27.256 fF, imbalance -0.00 %
postlayout  pass   all 4 post-layout rows met by ol and tian at 3 points
```
<!-- /figures -->

<!-- figures: signoff-ol -->
```
figure             corner  temp   vdd method   pre-layout  post-layout       shift  result
------------------------------------------------------------------------------------------
gain_db            typ       27   1.2 ol         71.78 dB      71.9 dB    +0.12 dB  pass
loop_gain_db       typ       27   1.2 tian       71.78 dB      71.9 dB    +0.12 dB  pass
ugb_hz             typ       27   1.2 ol        19.31 MHz    18.49 MHz     -4.28 %  pass
ugb_hz             typ       27   1.2 tian      19.04 MHz    18.29 MHz     -3.95 %  pass
pm_deg             typ       27   1.2 ol        84.22 deg    79.81 deg   -4.42 deg  pass
pm_deg             typ       27   1.2 tian      82.74 deg    77.91 deg   -4.82 deg  pass
supply_current_a   typ       27   1.2 ol         97.49 uA     94.94 uA     -2.62 %  pass
supply_current_a   typ       27   1.2 tian       97.49 uA     94.94 uA     -2.62 %  pass
gain_db            slow     125   1.2 ol         69.85 dB     69.96 dB    +0.11 dB  pass
loop_gain_db       slow     125   1.2 tian       69.85 dB     69.96 dB    +0.11 dB  pass
ugb_hz             slow     125   1.2 ol         12.2 MHz    11.79 MHz     -3.33 %  pass
ugb_hz             slow     125   1.2 tian       12.1 MHz    11.73 MHz     -3.08 %  pass
pm_deg             slow     125   1.2 ol        88.57 deg    85.19 deg   -3.38 deg  pass
pm_deg             slow     125   1.2 tian      87.46 deg    83.82 deg   -3.64 deg  pass
supply_current_a   slow     125   1.2 ol           100 uA     97.96 uA     -2.08 %  pass
supply_current_a   slow     125   1.2 tian         100 uA     97.96 uA     -2.08 %  pass
gain_db            fast     -40   1.2 ol         72.84 dB     72.97 dB    +0.13 dB  pass
loop_gain_db       fast     -40   1.2 tian       72.84 dB     72.97 dB    +0.13 dB  pass
ugb_hz             fast     -40   1.2 ol        28.45 MHz    26.68 MHz     -6.24 %  pass
ugb_hz             fast     -40   1.2 tian      27.73 MHz    26.12 MHz     -5.79 %  pass
pm_deg             fast     -40   1.2 ol        75.09 deg    70.14 deg   -4.95 deg  pass
pm_deg             fast     -40   1.2 tian      73.48 deg    67.98 deg   -5.50 deg  pass
supply_current_a   fast     -40   1.2 ol         95.99 uA     92.99 uA     -3.12 %  pass
supply_current_a   fast     -40   1.2 tian       95.99 uA     92.99 uA     -3.12 %  pass
```
<!-- /figures -->

The worst post-layout figure of each row by each method, its margin, and the margin the spec aims
for after extraction (3 dB of gain, 15 % of UGB, 6 deg of PM: aims, printed, not gates):

<!-- figures: signoff-margins -->
```
post-layout figures against the rows and the margins the spec aims for (worst of 3 points, ci):
figure             method        worst  at                 limit           margin     aim  verdict
--------------------------------------------------------------------------------------------------
gain_db            ol         69.96 dB  slow 125 C         >= 60 dB      +9.96 dB    3 dB  met
loop_gain_db       tian       69.96 dB  slow 125 C         >= 60 dB      +9.96 dB    3 dB  met
ugb_hz             ol        11.79 MHz  slow 125 C         >= 10 MHz      +17.9 %    15 %  met
ugb_hz             tian      11.73 MHz  slow 125 C         >= 10 MHz      +17.3 %    15 %  met
pm_deg             ol        70.14 deg  fast -40 C         >= 60 deg   +10.14 deg   6 deg  met
pm_deg             tian      67.98 deg  fast -40 C         >= 60 deg    +7.98 deg   6 deg  met
supply_current_a   ol         97.96 uA  slow 125 C         <= 150 uA      +34.7 %       -  no aim
supply_current_a   tian       97.96 uA  slow 125 C         <= 150 uA      +34.7 %       -  no aim
```
<!-- /figures -->

<!-- figures: signoff-shift -->
```
worst shift of each figure (toward its limit) and where:
figure             method worst shift  at
-----------------------------------------------------------
gain_db            ol        +0.11 dB  slow 125 C
loop_gain_db       tian      +0.11 dB  slow 125 C
ugb_hz             ol         -6.24 %  fast -40 C
ugb_hz             tian       -5.79 %  fast -40 C
pm_deg             ol       -4.95 deg  fast -40 C
pm_deg             tian     -5.50 deg  fast -40 C
supply_current_a   ol         -2.08 %  slow 125 C
supply_current_a   tian       -2.08 %  slow 125 C
signoff: 7 of 7 steps pass
```
<!-- /figures -->

Planted faults (`udamp faults`, CI's `build/ci/zz_faults.txt`, written into this page by `make
readme`): each fault, the check the spec's `faults.catch` names for it, the verdict, that check's
reason, and any other check that also fired. `m9_shrunk` takes M9 from 32 fingers to 4: at that
shrink every `ol` row still passes, so only the comparison with the unfaulted cell (UGB and PM
each more than 5 % lower at every corner) catches it; a shrink by 4 moves PM less than that at
every corner, and a single finger leaves M9 no headroom: the second stage's gain collapses and the
gain and UGB rows fail outright (`src/udamp/faults.py` says why).

<!-- figures: faults -->
```
fault           own check           verdict                    reason
---------------------------------------------------------------------
rz_short        row pm_deg          caught                     fails: pm_deg 51.24 deg at fast 27 C (limit >= 60 deg)
m9_shrunk       fall ugb_hz+pm_deg  caught                     ugb_hz -25.2 .. -18.6 %, pm_deg -10.4 .. -9.3 % against the unfaulted cell (each below -5 % at all 5 points)
cc_open         lvs                 caught                     Netlists don't match (build/faults/cc_open/lvs/run/udamp_ota.log)
pair_spacing    drc Act.b           caught                     Act.b x3
                                    also fired:                geometry: centroid: x centroid of A 27.47375 um, of B 27.5725 um, difference 0.09875 um (limit 0.005 um)
short           lvs                 caught                     Netlists don't match (build/faults/short/lvs/run/udamp_ota.log)
                                    also fired:                geometry: mirror: gate net (unlabelled): A (diode) 6 gates, B 6, x centroid of A 52.72 um, of B 52.72 um, difference 0 um (limit 0.005 um); gate net out: A (diode) 32 gates, B 0: no mirror side
pair_aabb       geometry order      caught                     row left to right DAABBAABBD, expected DABBAABBAD (M1 ng=4)
                                    also fired:                geometry: centroid: x centroid of A 22.94 um, of B 32.6 um, difference 9.66 um (limit 0.005 um)
pair_no_dummy   geometry dummies    caught                     left end D, right end A (a dummy D, gate on vss, at each end)
                                    also fired:                geometry: order: row left to right DABBAABBA, expected DABBAABBAD (M1 ng=4)
pair_ring_open  geometry ring       caught                     the innermost closed ptap ring around the pair (box 0, 0, 129.38, 25.02 um): it also holds 127 gate(s) off the pair's row, e.g. NMOS gate at (2.4, 9.92) um on net ibias: it is not the pair's own ring
                                    also fired:                drc: pSD.c1 x2
spacing         drc Act.b           caught                     Act.b x3
                                    also fired:                geometry: centroid: x centroid of A 9.45375 um, of B 9.5525 um, difference 0.09875 um (limit 0.005 um)
aabb            geometry order      caught                     gates left to right DAABBAABBD, asked DABBAABBAD
                                    also fired:                geometry: centroid: x centroid of A 7.92 um, of B 11.58 um, difference 3.66 um (limit 0.005 um)
no_dummy        geometry dummies    caught                     left end D, right end A (a dummy D asked at each end)
                                    also fired:                lvs: Netlists don't match (build/faults/no_dummy/lvs/run/fault_pair.log)
                                    also fired:                geometry: order: gates left to right DABBAABBA, asked DABBAABBAD
ring_open       geometry ring       caught                     the Activ ring is open (no hole); the Metal1 over the Activ ring is open (ring box -1.36, -2.51, 20.86, 4.51 um)
                                    also fired:                drc: Cnt.g2 x1, pSD.c1 x2
gate_strap      lvs                 caught                     Netlists don't match (build/faults/gate_strap/lvs/run/fault_pair.log)
                                    also fired:                geometry: order: gates left to right DABBA-BBAD, asked DABBAABBAD; gate 6 of 10 (x = 10.44 um) floats (its poly reaches no labelled net); centroid: x centroid of A 9.52 um, of B 9.75 um, difference 0.23 um (limit 0.005 um); counts: A 3 gates, B 4 (asked 4 each); all 10 gates w 2 x l 1 um as asked
cap_swap        geometry centroid   caught                     A at (32.22, 9.9) um, B at (22.08, 9.9) um, difference x 10.14 um, y 0 um (limit 0.005 um on each axis)
                                    also fired:                geometry: order: rows bottom to top DDDDDD DABBAD DBBAAD DDDDDD, asked DDDDDD DAABBD DBBAAD DDDDDD ('.' empty, '*' two units in a cell, '?' no group)
sch_resized     netgen              caught                     netgen: Circuits match uniquely. Property errors were found. M1 (sg13_lv_nmos) l 4.045e-06 against 4e-06 (delta=1.12%, cutoff=1%) (22 against 22 devices, 19 against 19 nets)
lef_no_label    lef                 caught                     lef_write: error: port(s) en of udamp_ota: no label on a pin shape of its metal (text on the metal's pin or text purpose over its pin purpose); refusing to write a LEF without their PIN, which is what Magic's lef write gives silently
                                    also fired:                gds: 144.22 x 39.36 um, port en has no label on a metal
lef_pin_shifted lef                 caught                     PIN out on Metal4, placed (boundary's lower left at 0 0): RECT 1.960 17.325 114.220 17.705, the GDS pin shape 1.960 17.320 114.220 17.700, off by (+0.000, +0.005, +0.000, +0.005) um
va_p2_moved     model pm_deg        caught                     pm_deg against the cell: typ 27 C -61.66 deg, slow 125 C -60.71 deg, fast -40 C -63.38 deg (tolerance 5 deg)
                                    also fired:                model: enable_time_s at typ 27 C +222.1 %, ugb_hz at slow 125 C +29.8 %, enable_time_s at slow 125 C +207.5 %, enable_time_s at fast -40 C +685.0 %
faults: 18 of 18 caught
```
<!-- /figures -->
