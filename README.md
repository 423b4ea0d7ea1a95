# udamp-labs

A graded lab set for a 1.2 V analog course on the open IHP SG13G2 process: a two-stage Miller
op-amp (`udamp_ota`: NMOS pair, PMOS mirror, PMOS common-source second stage, Cc = cap_cmim with a
nulling Rz = rppd) with a powered-down state, taken from netlist through simulation over corners,
layout, DRC, LVS, extraction and post-layout simulation. Each step is a gate in CI.

## Set-up on a fresh machine (Debian 13, the `chip` machine kind, root)

```
make main     # install, simulate the op-amp at typical, sign off its layout; prints the figure tables
make test     # install, print the unmet list, run every test (benches over corners, MC, sign-off, faults)
```

Both call `scripts/setup.sh` first: `apt-get update`, the Debian packages used (make, python3-venv;
Debian's ngspice/klayout/magic/netgen only where the image lacks its own), then a `.venv` with
this package and pytest. The IHP kit must be in `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` here).
CI runs `bash .ci/run`, which is `make test`.

## Commands

| command | what it does |
|---|---|
| `udamp sim BENCH --corners typ,slow,fast --temp -40,27,125 [--json F] [--dut NETLIST]` | runs `benches/BENCH.cir` at every corner and temperature in parallel (one run folder and one single-threaded ngspice per point, under `runs/`), prints figure, corner, temp, value, limit, pass or fail; exits 1 when a binding row outside the unmet list fails, 2 on bad input |
| `udamp unmet` | the one list of figures not yet met (rows in the spec's `unmet` and rows no bench measures) |
| `make signoff` (`udamp signoff`) | GDS, DRC (kit deck, density excluded), LVS (kit deck), Magic R+C extraction, then lab3 on the extracted netlist at typ 27 C; a table of steps and of figures before and after extraction |
| `udamp faults [--only a,b]` | plants each fault, runs the gate that must catch it, prints fault, gate, caught; exits 1 if one is not caught |

`hand`, `tile`, `grade` and `sheet` come with later issues.

## Layout of the repository

```
spec/udamp_ota.yaml    the only source of limits, conditions and corner pairs (and the unmet list)
cells/udamp_ota.spice  the op-amp, kit devices only
benches/*.cir          ngspice decks; each includes the per-run setup.spice and prints FIGURE lines
layout/udamp_ota.py    KLayout generator (kit PCells), sizes parsed from the cell netlist
signoff/*.mk, *.tcl    make fragments for DRC, LVS, extraction; Magic Tcl
src/udamp/             cli (parse, dispatch), commands, spec, sim, report, layout_flow, signoff, faults
tests/                 unit tests; tests/cases/ inputs we wrote; tests/fixtures/ reports from tool runs
runs/ build/           ignored: run folders, GDS, reports, extraction output
```

A bench never judges: it prints `FIGURE name value` in SI units. `udamp` writes `setup.spice` into
each run folder (corner sections from the spec's corner pair, `.temp`, the conditions as `.param`
and `.csparam`, the DUT netlist) and the spec decides pass or fail.

## The op-amp (cells/udamp_ota.spice)

| device | W/L (fingers) | role | why this size (tt, 27 C, measured in ngspice) |
|---|---|---|---|
| M6 | 4u/4u (1) | bias diode, takes ibias = 10 uA | L = 4u like the mirrors it feeds |
| M5 | 6u/4u (2) | tail, 14 uA | lv NMOS gds/Id falls only slowly with L (DIBL): intrinsic gain ~30 at L = 1u, ~45 at 4u |
| M1, M2 | 20u/4u (5) | input pair, weak inversion | 7 uA each, gm = 116 uS (gm/Id 16.6); 80 um2 each: offset sigma 1.14 mV |
| M3, M4 | 8u/1u (2) | PMOS mirror | Vsg close to M9's, so x sits near n1 (systematic offset ~1.8 mV) |
| M9 | 128u/0.5u (32) | second stage, 82 uA | gm = 1.40 mS puts p2 near 4x UGB into 3 pF; fingers of 4u (see below) |
| M7 | 32u/4u (8) | output sink, 8x M6 | L = 4u: the output stage gain is set by M7's gds |
| Rz | rppd 0.5u x 6u | nulling resistor, ~3.2 kohm | above 1/gm9 (0.71 kohm): the zero moves into the left half plane near p2; PM 69 deg against 54 deg with Rz shorted (the rz_short fault) |
| Cc | cap_cmim 25u x 25u | Miller capacitor, ~1 pF | UGB = gm1/(2 pi Cc) ~ 18 MHz by hand, 17.6 MHz simulated |
| Men_n, Men_p | 0.5u/0.13u, 1u/0.13u | en inverter | |
| Msw_b | 2u/0.13u | power-down: the series switch from the ibias pin to nbias (M6's diode), opened by en low, so the bias source gives nothing | minimum L: the kit's lv NMOS threshold falls with L (0.46 V at 0.13u, 0.22 V at 4u, tt 27 C), so a longer switch leaks more for the same drop; 2u keeps the drop at 10 uA at most 31 mV (slow, -40 C); it leaks 15 nA of the 266 nA at fast 125 C |
| Moff_b, Moff_x | 1u/0.13u | power-down: nbias to vss, x to vdd | every current source and M9 off: 1.8 nA at tt 27 C, ibias pin counted |

Kit facts found on the way (written here because they cost time):
- lv PMOS in the kit's PSP model: a single finger wider than about 16 um simulates far too weak
  (w = 96u, ng = 1 conducts 0.6 uA where ng = 12 conducts 174 uA at the same bias). Wide devices are
  split into fingers of at most 4 um.
- lv NMOS output conductance is DIBL-bound: gds/Id ~ 0.7 /V at L = 1u in weak inversion, ~0.4 /V at
  L = 4u. Both stages need L = 4u NMOS to clear 60 dB at 125 C.

Input common mode 0.6 V (spec): it leaves 0.29 V across the tail and 0.48 V across M2 (x at 0.78 V).

## Where it stands (issue 2)

All binding rows are met at typ, slow and fast and at -40, 27 and 125 C (worst cases: gain 63.7 dB
at fast 125 C, UGB 11.9 MHz at slow 125 C, PM 63.3 deg at fast 125 C, supply 97.4 uA at fast -40 C,
offset sigma 1.23 mV at slow 125 C over 30 seeded samples, enable 196 ns at slow 125 C). After
extraction at typ 27 C: 65.4 dB, 17.05 MHz, 66.7 deg, 95.0 uA. Two stretch rows miss and are
printed every run: CMRR 48-56 dB (>= 70 dB asked; it falls with the tail current, so it is the
pair's DIBL-driven imbalance between n1 and x, not the tail's output resistance), and power-down
current 267 nA at fast 125 C (100 nA asked; 2 nA at typ 27 C; the off M9/M7 stack leaks).

![layout](docs/udamp_ota_layout.png)

The layout (87.1 x 26.2 um) is a first, compact placement: two NMOS rows in a ptap ring, the PMOS
row in an n-well with an ntap ring, Rz, then Cc; one Metal4 trunk per net. Matched arrays later.
