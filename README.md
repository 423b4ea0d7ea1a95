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
