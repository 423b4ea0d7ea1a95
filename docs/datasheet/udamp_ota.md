# udamp_ota: two-stage Miller op-amp with power-down

Made by `udamp sheet` from measured figures only, read from: `build/ci`. A figure no run measured reads "not measured". The limits, conditions and corner pairs are the specification's (`spec/udamp_ota.yaml`); the CACE-format export is `udamp_ota.yaml` beside this page.

## Pins and views

| pin | direction | use | what it does |
|---|---|---|---|
| `in_pos` | input | analog | non-inverting input |
| `in_neg` | input | analog | inverting input |
| `out` | output | analog | output; drives CL |
| `ibias` | input | analog | bias: takes a 10 uA sink current (into the pin); opened in power-down |
| `en` | input | signal | enable: at vdd on, at vss powered down |
| `vdd` | inout | power | supply, 1.2 V |
| `vss` | inout | ground | ground, and the substrate's tie |

![symbol (cells/udamp_ota.sym)](symbol.png)

![layout (the signed-off GDS)](layout.png)

Layout size: 144.22 um x 39.36 um (its prBoundary, read from `build/udamp_ota.gds`).

Schematic against the cell: `netgen: Circuits match uniquely. 22 against 22 devices, 19 against 19 nets after parallel merging (cap_cmim 1/1, rppd 2/2, sg13_lv_nmos 15->14/15->14, sg13_lv_pmos 5/5)`

Symbol: `7 pins in the spec's order and direction: in_pos:in in_neg:in out:out ibias:in en:in vdd:inout vss:inout`

LEF against the GDS: `lef: PASS: MACRO udamp_ota SIZE 144.220 BY 39.360 um as the boundary; 7 PINs on their GDS pin shapes, direction and use as the spec (in_pos Metal4, in_neg Metal4, out Metal4, ibias Metal4, en Metal4, vdd Metal4, vss Metal4)`

Behavioural model against the cell: `model: the model agrees with the cell: 21 held figures within tolerance at 3 points`

## Conditions

| condition | value | what |
|---|---|---|
| `vdd` | 1.2 V | supply |
| `vcm` | 600 mV | input common mode |
| `ibias` | 10 uA | into the ibias pin |
| `cl` | 3 pF | load capacitance |

Temperatures: -40 C, 27 C, 125 C. The typical figure is at typ 27 C; the corners pair the kit's MOS, RES and CAP sections:

| corner | MOS | RES | CAP |
|---|---|---|---|
| `typ` | mos_tt | res_typ | cap_typ |
| `slow` | mos_ss | res_wcs | cap_wcs |
| `fast` | mos_ff | res_bcs | cap_bcs |
| `sf` | mos_sf | res_typ | cap_typ |
| `fs` | mos_fs | res_typ | cap_typ |

## The specification's table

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

## Information figures (lab 3)

No limit: the worst is the spec's direction of worse over every corner and temperature measured, at the global conditions and the bench's own (the spec's `lab3.conditions`).

| figure | bench | conditions | typical (typ 27 C) | worst | worse is | where | points |
|---|---|---|---|---|---|---|---|
| `noise_lo_v_per_rthz` | noise | noise_lo_hz = 1000 | 249.7 nV/rtHz | 328.4 nV/rtHz | highest | slow 125 C (noise) | 15 |
| `noise_hi_v_per_rthz` | noise | noise_hi_hz = 1e+06 | 25.84 nV/rtHz | 35.37 nV/rtHz | highest | slow 125 C (noise) | 15 |
| `noise_rms_v` | noise | noise_from_hz = 1 | 118.9 uV | 140.7 uV | highest | fast 125 C (noise) | 15 |
| `flicker_corner_hz` | noise | - | 93.39 kHz | 108.1 kHz | highest | slow -40 C (noise) | 15 |
| `psrr_vdd_db` | psrr | psrr_freq_hz = 100 | 69.84 dB | 58.1 dB | lowest | fast 125 C (psrr) | 15 |
| `psrr_vss_db` | psrr | psrr_freq_hz = 100 | 102.1 dB | 83.26 dB | lowest | slow 125 C (psrr) | 15 |
| `icmr_follow_lo_v` | range | follow_error_pct = 1 | 26.1 mV | 139.3 mV | highest | slow -40 C (range) | 15 |
| `icmr_follow_hi_v` | range | follow_error_pct = 1 | 987.4 mV | 937 mV | lowest | fs 125 C (range) | 15 |
| `icmr_gain_lo_v` | range | gain_drop_db = 6 | 24 mV | 92.7 mV | highest | sf -40 C (range) | 15 |
| `icmr_gain_hi_v` | range | gain_drop_db = 6 | 988.3 mV | 921.8 mV | lowest | fs 125 C (range) | 15 |
| `out_swing_lo_v` | range | gain_drop_db = 6 | 192 mV | 249.7 mV | highest | slow 125 C (range) | 15 |
| `out_swing_hi_v` | range | gain_drop_db = 6 | 920.3 mV | 913.8 mV | lowest | fs -40 C (range) | 15 |
| `rout_ol_ohm` | rout | - | 91.64 kohm | 103.6 kohm | highest | slow 125 C (rout) | 15 |
| `rout_cl_ohm` | rout | - | 23.59 ohm | 33.33 ohm | highest | slow 125 C (rout) | 15 |
| `bw_ol_hz` | bw | - | 3.957 kHz | 3.401 kHz | lowest | slow 125 C (bw) | 15 |
| `bw_cl1_hz` | bw | - | 53.71 MHz | 12.38 MHz | lowest | slow 125 C (bw) | 15 |
| `bw_cl10_hz` | bw | cl_gain = 10, cl_rg_ohm = 10000 | 1.57 MHz | 1.07 MHz | lowest | slow 125 C (bw) | 15 |
| `cmrr1_db` | cmrr | cmrr_freq_hz = 100 | 83.79 dB | 77.97 dB | lowest | fs -40 C (cmrr) | 15 |

## THD sweeps (typ 27 C, the unity-gain follower)

| figure | frequency | amplitude | fourier | direct DFT |
|---|---|---|---|---|
| `thd_pct` | 1 MHz | 0.1 Vpp | 0.01412 % | 0.01572 % |
| `thd_pct` | 1 MHz | 0.2 Vpp | 0.02971 % | 0.03035 % |
| `thd_pct` | 1 MHz | 0.4 Vpp | 0.08323 % | 0.08348 % |
| `thd_pct` | 1 MHz | 0.6 Vpp | 0.2507 % | 0.2509 % |
| `thd_pct` | 1 MHz | 0.8 Vpp | 1.06 % | 1.06 % |
| `thd_pct` | 10 kHz | 0.4 Vpp | 0.01408 % | 0.01432 % |
| `thd_pct` | 100 kHz | 0.4 Vpp | 0.01483 % | 0.01461 % |
| `thd_pct` | 2 MHz | 0.4 Vpp | 0.259 % | 0.2593 % |

## Before and after extraction

The cell's netlist (pre-layout) and Magic's R+C extraction of the signed-off layout (post-layout) on the same benches at the sign-off's points (`udamp signoff`); the verdict is the post-layout figure's.

| figure | point | bench | pre-layout | post-layout | shift | limit | verdict |
|---|---|---|---|---|---|---|---|
| `gain_db` | typ 27 C | ol | 71.78 dB | 71.9 dB | +0.1197 dB | >= 60 dB | pass |
| `gain_db` | slow 125 C | ol | 69.85 dB | 69.96 dB | +0.107 dB | >= 60 dB | pass |
| `gain_db` | fast -40 C | ol | 72.84 dB | 72.97 dB | +0.1311 dB | >= 60 dB | pass |
| `ugb_hz` | typ 27 C | ol | 19.31 MHz | 18.49 MHz | -4.276 % | >= 10 MHz | pass |
| `ugb_hz` | typ 27 C | tian | 19.04 MHz | 18.29 MHz | -3.949 % | >= 10 MHz | pass |
| `ugb_hz` | slow 125 C | ol | 12.2 MHz | 11.79 MHz | -3.33 % | >= 10 MHz | pass |
| `ugb_hz` | slow 125 C | tian | 12.1 MHz | 11.73 MHz | -3.084 % | >= 10 MHz | pass |
| `ugb_hz` | fast -40 C | ol | 28.45 MHz | 26.68 MHz | -6.241 % | >= 10 MHz | pass |
| `ugb_hz` | fast -40 C | tian | 27.73 MHz | 26.12 MHz | -5.791 % | >= 10 MHz | pass |
| `pm_deg` | typ 27 C | ol | 84.22 deg | 79.81 deg | -4.418 deg | >= 60 deg | pass |
| `pm_deg` | typ 27 C | tian | 82.74 deg | 77.91 deg | -4.821 deg | >= 60 deg | pass |
| `pm_deg` | slow 125 C | ol | 88.57 deg | 85.19 deg | -3.38 deg | >= 60 deg | pass |
| `pm_deg` | slow 125 C | tian | 87.46 deg | 83.82 deg | -3.641 deg | >= 60 deg | pass |
| `pm_deg` | fast -40 C | ol | 75.09 deg | 70.14 deg | -4.948 deg | >= 60 deg | pass |
| `pm_deg` | fast -40 C | tian | 73.48 deg | 67.98 deg | -5.504 deg | >= 60 deg | pass |
| `supply_current_a` | typ 27 C | ol | 97.49 uA | 94.94 uA | -2.617 % | <= 150 uA | pass |
| `supply_current_a` | typ 27 C | tian | 97.49 uA | 94.94 uA | -2.617 % | <= 150 uA | pass |
| `supply_current_a` | slow 125 C | ol | 100 uA | 97.96 uA | -2.078 % | <= 150 uA | pass |
| `supply_current_a` | slow 125 C | tian | 100 uA | 97.96 uA | -2.078 % | <= 150 uA | pass |
| `supply_current_a` | fast -40 C | ol | 95.99 uA | 92.99 uA | -3.119 % | <= 150 uA | pass |
| `supply_current_a` | fast -40 C | tian | 95.99 uA | 92.99 uA | -3.119 % | <= 150 uA | pass |

## Monte Carlo (30 samples, seed 11)

The kit's `_mismatch` MOS sections at each Monte Carlo point: the open loop's statistics (ol_mc), the offset row (offset_mc) and the Pelgrom estimate from the kit's mismatch parameters.

### typ -40 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -225.9 uV | 844.3 uV | -2.045 mV | 1.906 mV |
| `gain_db` | 72.76 dB | 0.05722 dB | 72.65 dB | 72.87 dB |
| `ugb_hz` | 29.53 MHz | 899 kHz | 27.63 MHz | 31.77 MHz |
| `pm_deg` | 79.06 deg | 0.8685 deg | 76.8 deg | 80.69 deg |
| `supply_current_a` | 94.15 uA | 1.218 uA | 91.78 uA | 96.42 uA |

`offset_sigma_v` (offset_mc) 844.3 uV; Pelgrom estimate 915.5 uV.

### typ 27 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -194.2 uV | 871.3 uV | -2.138 mV | 2.002 mV |
| `gain_db` | 71.79 dB | 0.04462 dB | 71.7 dB | 71.87 dB |
| `ugb_hz` | 19.3 MHz | 332.3 kHz | 18.59 MHz | 20.13 MHz |
| `pm_deg` | 84.21 deg | 0.1853 deg | 83.82 deg | 84.6 deg |
| `supply_current_a` | 97.34 uA | 1.006 uA | 95.36 uA | 99.24 uA |

`offset_sigma_v` (offset_mc) 871.3 uV; Pelgrom estimate 947.5 uV.

### typ 125 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -144 uV | 920.2 uV | -2.298 mV | 2.161 mV |
| `gain_db` | 69.81 dB | 0.03356 dB | 69.75 dB | 69.88 dB |
| `ugb_hz` | 13.07 MHz | 127.3 kHz | 12.8 MHz | 13.4 MHz |
| `pm_deg` | 82.97 deg | 0.1208 deg | 82.8 deg | 83.23 deg |
| `supply_current_a` | 101.4 uA | 771.1 nA | 99.84 uA | 102.9 uA |

`offset_sigma_v` (offset_mc) 920.2 uV; Pelgrom estimate 1.005 mV.

### slow -40 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -217.4 uV | 848.2 uV | -2.049 mV | 1.925 mV |
| `gain_db` | 72.67 dB | 0.05522 dB | 72.57 dB | 72.77 dB |
| `ugb_hz` | 32.91 MHz | 1.276 MHz | 30.18 MHz | 36.01 MHz |
| `pm_deg` | 78.01 deg | 1.754 deg | 73.55 deg | 81.57 deg |
| `supply_current_a` | 92.45 uA | 1.187 uA | 90.16 uA | 94.67 uA |

`offset_sigma_v` (offset_mc) 848.2 uV; Pelgrom estimate 921.1 uV.

### slow 27 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -193.5 uV | 873.5 uV | -2.144 mV | 2.007 mV |
| `gain_db` | 71.69 dB | 0.04271 dB | 71.61 dB | 71.77 dB |
| `ugb_hz` | 18.91 MHz | 390.3 kHz | 18.09 MHz | 19.9 MHz |
| `pm_deg` | 89.92 deg | 0.2211 deg | 89.47 deg | 90.35 deg |
| `supply_current_a` | 95.71 uA | 981.2 nA | 93.78 uA | 97.57 uA |

`offset_sigma_v` (offset_mc) 873.5 uV; Pelgrom estimate 951 uV.

### slow 125 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -140.4 uV | 921 uV | -2.296 mV | 2.163 mV |
| `gain_db` | 69.85 dB | 0.0324 dB | 69.79 dB | 69.91 dB |
| `ugb_hz` | 12.19 MHz | 130.1 kHz | 11.91 MHz | 12.52 MHz |
| `pm_deg` | 88.56 deg | 0.1204 deg | 88.39 deg | 88.81 deg |
| `supply_current_a` | 99.91 uA | 754.5 nA | 98.4 uA | 101.4 uA |

`offset_sigma_v` (offset_mc) 921 uV; Pelgrom estimate 1.007 mV.

### fast -40 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -233 uV | 840.6 uV | -2.039 mV | 1.89 mV |
| `gain_db` | 72.84 dB | 0.05926 dB | 72.73 dB | 72.96 dB |
| `ugb_hz` | 28.43 MHz | 665.2 kHz | 27.01 MHz | 30.07 MHz |
| `pm_deg` | 75.08 deg | 0.4753 deg | 73.93 deg | 75.87 deg |
| `supply_current_a` | 95.8 uA | 1.249 uA | 93.37 uA | 98.12 uA |

`offset_sigma_v` (offset_mc) 840.6 uV; Pelgrom estimate 910.4 uV.

### fast 27 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -196.8 uV | 868.9 uV | -2.132 mV | 1.994 mV |
| `gain_db` | 71.84 dB | 0.04638 dB | 71.75 dB | 71.93 dB |
| `ugb_hz` | 20.14 MHz | 298.3 kHz | 19.5 MHz | 20.88 MHz |
| `pm_deg` | 77.6 deg | 0.1829 deg | 77.21 deg | 78 deg |
| `supply_current_a` | 98.89 uA | 1.029 uA | 96.85 uA | 100.8 uA |

`offset_sigma_v` (offset_mc) 868.9 uV; Pelgrom estimate 943.7 uV.

### fast 125 C

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| `offset_v` | -202 uV | 919.9 uV | -2.361 mV | 2.113 mV |
| `gain_db` | 69.58 dB | 0.03355 dB | 69.52 dB | 69.65 dB |
| `ugb_hz` | 14.16 MHz | 129.5 kHz | 13.89 MHz | 14.49 MHz |
| `pm_deg` | 76.74 deg | 0.1252 deg | 76.52 deg | 77 deg |
| `supply_current_a` | 102.9 uA | 781.9 nA | 101.3 uA | 104.4 uA |

`offset_sigma_v` (offset_mc) 919.9 uV; Pelgrom estimate 1.002 mV.

![Monte Carlo histograms](mc_histograms.png)

## Plots

### Bode plot of the open loop

![Bode plot of the open loop](bode.png)

### Rz sweep

![Rz sweep](rz_sweep.png)

### input noise density

![input noise density](noise.png)

### THD sweeps

![THD sweeps](thd_sweeps.png)

### unity-gain step response

![unity-gain step response](steps.png)

## The unmet list

As `udamp unmet` computes it from the same run:

```
Unmet list: 3 rows (0 figure missed, 3 part not built, 0 out of reach), from the run in build/ci
part not built:
  - [next release] lab 5, auto-zero: offset stored on cap_cmim through sg13_lv switches each wake-up; residual offset and the settling each duty cycle adds: not started
  - [next release] lab 6, chopper: ripple and residual offset in .tran, with trnoise sized from .noise: not started
  - [next release] the capacitively coupled chopper instrumentation amplifier from the same tiles: not started
```

## Tools and kit

| tool | version |
|---|---|
| ngspice | 45 |
| KLayout | 0.30.8 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| xschem | 3.4.7 |
| OpenVAF | OpenVAF-reloaded unknown (binary sha256 586c5269d051d374) |
| KLayout Python module (PYTHON_EXE) | 0.30.12 |
| IHP SG13G2 kit (CHANGELOG) | [Unreleased] - 2024-10-14 |
