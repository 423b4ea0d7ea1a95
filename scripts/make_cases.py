"""Lab 2 grading cases: hand-ins made from the reference cell by small edits of named instance
lines, each with the grade it must get at typ 27 C and the reason from circuit reasoning.

    .venv/bin/python scripts/make_cases.py           writes tests/cases/sNN.spice, .yaml, .expect.yaml
    .venv/bin/python scripts/make_cases.py --check   simulates every case (udamp.sim, 4 ngspice runs
                                                     at a time) and compares each verdict with it

CASES is the one table: per case the designer's words, the edits, the expected verdict of every
graded row (and of the Table 5 claims where the case has a .yaml). A good case clears every binding
row by more than GOOD_MARGIN; every failing row misses its limit by more than FAIL_MARGIN (of the
limit: 3 dB on gain, 3 deg on PM), so a grader's rounding never flips a verdict."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from udamp import sim, spec as specmod
from udamp.hand import measured
from udamp.spec import REPO

CELL = REPO / "cells" / "udamp_ota.spice"
OUT = REPO / "tests" / "cases"
RUNS = REPO / "runs" / "cases"
# graded rows of lab 2, in the rubric's order: binding rows, then the bonus (stretch) rows
ROWS = ("gain_db", "ugb_hz", "pm_deg", "supply_current_a", "enable_time_s", "offset_sigma_v",
        "slew_v_per_s", "thd_pct", "cmrr_db", "pd_current_a")
CLAIMS = ("gain_db", "ugb_hz", "pm_deg", "p2_hz", "zero_hz", "supply_current_a")
# Table 5 key of a hand-in's .yaml -> (claim, scale to SI); Ptot is vdd times the supply current
CLAIM_KEYS = {"Gain_dB": ("gain_db", 1.0), "UGB_MHz": ("ugb_hz", 1e6), "PM_deg": ("pm_deg", 1.0),
              "P2_MHz": ("p2_hz", 1e6), "Zero_MHz": ("zero_hz", 1e6), "Ptot_uW": ("supply_current_a", 1e-6)}
GOOD_MARGIN, FAIL_MARGIN = 0.03, 0.05
WORKERS = 4
# The kit's PSP PMOS simulates far too weak as one wide finger (README): fingers stay <= 4 um.
MAX_FINGER_W = 4e-6
SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "k": 1e3, "": 1.0}

# Why each row passes on the reference (s01); a case that leaves a row alone says so with this.
REF = {
    "gain_db": "two stages on L = 4u NMOS current sources: A1 = gm1/(gds2 + gds4) and "
               "A2 = gm9/(gds9 + gds7) about 33 dB each, so about 65 dB, above 60",
    "ugb_hz": "UGB = gm1/(2 pi Cc): the pair in weak inversion (7 uA each, gm/Id ~ 16.6, gm1 ~ 116 uS) "
              "into Cc ~ 1 pF gives ~ 18 MHz, above 10",
    "pm_deg": "p2 = gm9/(2 pi (CL + C2)) with gm9 ~ 1.4 mS sits ~ 4x above the UGB, and Rz (~ 3.2 kohm) "
              "> 1/gm9 (0.71 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the left half plane near p2, "
              "a lead of atan(wu/wz): PM ~ 69 deg, above 60",
    "supply_current_a": "ibias 10 uA + tail (1.5x M6) 15 uA + output sink (8x) 80 uA ~ 105 uA, below 150",
    "enable_time_s": "power-up charges the bias line (M5, M6, M7 gates, ~ 1 pF) from ibias to Vgs6 "
                     "(~ 0.45 V) in ~ 50 ns, then the follower settles with tau = 1/(2 pi UGB) ~ 9 ns "
                     "(0.1 % in ~ 7 tau): ~ 0.15 us, below 1",
    "offset_sigma_v": "Pelgrom: pair 80 um2 0.62 mV, mirror 8 um2 1.1 mV x gm3/gm1 = 0.8 mV: ~ 1 mV, "
                      "below 2 mV",
    "slew_v_per_s": "stretch: tail 15 uA into Cc 1 pF = 15 V/us at x, output sink 80 uA into CL + Cc "
                    "4 pF = 20 V/us: ~ 13 V/us, above 5",
    "thd_pct": "stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 17 and every device keeps its "
               "saturation over the 0.4-0.8 V swing: a fraction of 1 %",
    "cmrr_db": "stretch, fails on the reference too: CMRR1 = A1 * 2 gm3/gds5 with one L = 4u NMOS tail "
               "holding 0.3 V gives ~ 53 dB against the 70 dB limit (the spec's note: no cascode "
               "fits at 1.2 V)",
    "pd_current_a": "stretch: en low opens Msw_b (the bias source gives nothing), pulls nbias to vss "
                    "and x to vdd: nA of subthreshold leakage at 27 C, below 100 nA",
}
KEEP = "unchanged by the edit; as the reference: "


@dataclass(frozen=True)
class Case:
    name: str
    change: str                              # in the designer's words
    edits: tuple                             # (op, instance, argument) applied to the reference cell
    rows: dict[str, tuple[str, str]]         # row -> (verdict, why); rows left out keep REF
    ibias: float | None = None               # given in the .yaml; the grader feeds it into the ibias pin
    claims: dict[str, float] = field(default_factory=dict)           # Table 5 key -> claimed value
    claim_why: dict[str, tuple[str, str]] = field(default_factory=dict)

    def verdicts(self) -> dict[str, tuple[str, str]]:
        return {r: self.rows.get(r, ("fail" if r == "cmrr_db" else "pass", KEEP + REF[r])) for r in ROWS}


def right(claim: str) -> tuple[str, str]:
    return "pass", f"claimed as measured for this design; inside the {claim} tolerance"


ALL_RIGHT = {c: right(c) for c in CLAIMS}
POWER_DOWN = ("XMen_n", "XMen_p", "XMsw_b", "XMoff_b", "XMoff_x")

CASES = (
    # ---------------------------------------------------------------- good designs
    Case("s01", "the reference cell, unchanged", (),
         {r: ("fail" if r == "cmrr_db" else "pass", REF[r]) for r in ROWS}, ibias=10e-6,
         claims={"Gain_dB": 65.5, "UGB_MHz": 17.6, "PM_deg": 69.2, "P2_MHz": 88.7, "Zero_MHz": 62.8,
                 "Ptot_uW": 127.5},
         claim_why=ALL_RIGHT),
    Case("s02", "input pair 40 % wider (20u -> 28u, 7 fingers)",
         (("scale", "XM1", 1.4), ("scale", "XM2", 1.4)),
         {"ugb_hz": ("pass", "the pair goes deeper into weak inversion: gm1 a little up, UGB a little above "
                             "the reference's ~ 18 MHz"),
          "pm_deg": ("pass", "the UGB rises a little toward p2 and the pair adds drain capacitance at x "
                             "(p2 and the zero move down a little): PM a few degrees below the "
                             "reference's 69, still above 60"),
          "offset_sigma_v": ("pass", "pair area 112 um2: its Pelgrom share falls by sqrt(1.4); below the "
                                     "reference's ~ 1 mV")}),
    Case("s03", "second stage M9 and output sink M7 both 25 % wider (M9 160u, M7 40u)",
         (("scale", "XM9", 1.25), ("scale", "XM7", 1.25)),
         {"supply_current_a": ("pass", "M7 now 10x M6: 10 + 15 + 100 uA ~ 125 uA, below 150"),
          "pm_deg": ("pass", "gm9 grows with M9's current (weak inversion), p2 = gm9/CL moves up: PM above "
                             "the reference's 69"),
          "gain_db": ("pass", "A2 = gm9/(gds7 + gds9): both grow with the current, gain as the reference")},
         claims={"Gain_dB": 65.5, "UGB_MHz": 35.3, "PM_deg": 87.2, "P2_MHz": 91.1, "Zero_MHz": 59.8,
                 "Ptot_uW": 152.2},
         claim_why={**ALL_RIGHT,
                    "ugb_hz": ("fail", "claimed 35.3 MHz, twice the UGB (gm1/(2 pi Cc) unchanged, ~ 18 MHz): "
                                       "100 % off against a 10 % tolerance"),
                    "pm_deg": ("fail", "claimed 15 deg above the phase margin: outside the 5 deg tolerance")}),
    Case("s04", "Cc 25 % larger (28u x 28u) with Rz lengthened to 7u to keep the zero near p2",
         (("set", "XCc", {"w": "28u", "l": "28u"}), ("set", "XRz", {"l": "7u"})),
         {"ugb_hz": ("pass", "UGB = gm1/(2 pi Cc) falls by 1.25: ~ 14 MHz, above 10"),
          "pm_deg": ("pass", "p2 stays, the UGB falls and the zero 1/(Cc (Rz - 1/gm9)) moves down toward "
                             "it: PM above the reference's 69"),
          "enable_time_s": ("pass", "settling tau 1/(2 pi UGB) 25 % longer: still ~ 0.2 us"),
          "slew_v_per_s": ("pass", "stretch: tail 15 uA into 1.25 pF = 12 V/us, above 5")}),
    Case("s05", "current mirror M3/M4 at L = 1.5u instead of 1u, W scaled to 12u (3 fingers) to keep W/L",
         (("set", "XM3", {"w": "12u", "l": "1.5u", "ng": "3"}), ("set", "XM4", {"w": "12u", "l": "1.5u", "ng": "3"})),
         {"gain_db": ("pass", "longer mirror: gds4 lower, A1 a little up"),
          "pm_deg": ("pass", "the mirror pole gm3/(Cgs3 + Cgs4) falls 2.25x (C ~ W L): its lag at the UGB "
                             "grows, PM a few degrees below the reference's 69, above 60"),
          "offset_sigma_v": ("pass", "mirror area 18 um2: its share falls by 1.5 (Pelgrom): below ~ 1 mV")}),
    Case("s06", "bias diode M6 1.5x wider (6u, 2 fingers): tail 1x, output sink 5.3x the bias current",
         (("set", "XM6", {"w": "6u", "ng": "2"}),),
         {"supply_current_a": ("pass", "10 + 10 + 53 uA ~ 75 uA, below 150"),
          "ugb_hz": ("pass", "pair at 5 uA each in weak inversion: gm1 and the UGB fall to ~ 2/3, ~ 12-14 MHz, "
                             "above 10"),
          "pm_deg": ("pass", "gm9 falls with its current as gm1 does: p2/UGB and the PM stay near the "
                             "reference's"),
          "slew_v_per_s": ("pass", "stretch: tail 10 uA into Cc 1 pF = 10 V/us, above 5")}),
    Case("s07", "the reference cell at Ibias = 12 uA (given in the .yaml)", (),
         {"supply_current_a": ("pass", "every branch scales with ibias: 1.2 x 105 uA ~ 126 uA, below 150"),
          "ugb_hz": ("pass", "gm1 ~ Id in weak inversion: UGB 1.2x the reference's, ~ 21 MHz"),
          "pm_deg": ("pass", "gm9 and gm1 both scale with the current: p2/UGB and the PM stay near 69"),
          "slew_v_per_s": ("pass", "stretch: 1.2x the reference's ~ 13 V/us")},
         ibias=12e-6,
         claims={"Gain_dB": 65.3, "UGB_MHz": 20.1, "PM_deg": 70.0, "P2_MHz": 95.7, "Zero_MHz": 75.0,
                 "Ptot_uW": 152.2},
         claim_why=ALL_RIGHT),
    Case("s08", "input pair at L = 2u instead of 4u (same W)",
         (("set", "XM1", {"l": "2u"}), ("set", "XM2", {"l": "2u"})),
         {"gain_db": ("pass", "the shorter pair's gds2 (DIBL) roughly doubles: A1 loses ~ 1-2 dB, ~ 64 dB, "
                              "above 60"),
          "ugb_hz": ("pass", "deeper weak inversion and less gate capacitance at the pair: gm1 a little up, "
                             "UGB ~ 20 MHz"),
          "offset_sigma_v": ("pass", "pair area 40 um2: its Pelgrom share grows by sqrt(2) to 0.9 mV; "
                                     "~ 1.3 mV in all, below 2")}),
    # ---------------------------------------------------------------- bad designs
    Case("s09", "Rz = 0: no nulling resistor, Cc straight from x to out",
         (("drop", "XRz", None), ("nodes", "XCc", "x out")),
         {"pm_deg": ("fail", "Rz = 0: the zero gm9/Cc moves into the right half plane (~ 200 MHz): the "
                             "reference's left-half-plane lead of atan(wu/wz) ~ 15 deg is lost and a lag "
                             "of atan(wu/wz) ~ 5 deg added: PM ~ 50-55 deg, more than 3 deg below 60 "
                             "(the README's rz_short fault: 54 deg)"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged, ~ 17 MHz")}),
    Case("s10", "Cc halved (25u x 12.5u)",
         (("set", "XCc", {"l": "12.5u"}),),
         {"ugb_hz": ("pass", "UGB = gm1/(2 pi Cc) nearly doubles (the fixed capacitance at x damps it): "
                             "~ 30 MHz, above 10"),
          "pm_deg": ("fail", "p2 ~ gm9/CL does not move with Cc, so p2/UGB halves from ~ 4-5 to ~ 2, and "
                             "the zero 1/(Cc (Rz - 1/gm9)) doubles away from the UGB, losing its lead: "
                             "PM ~ 40 deg, far below 60"),
          "slew_v_per_s": ("pass", "stretch: tail 15 uA into 0.5 pF: faster, ~ 20 V/us"),
          "thd_pct": ("pass", "stretch: more loop gain at 1 MHz (UGB doubled): lower THD")}),
    Case("s11", "input pair W cut to 1/8 (20u -> 2.5u, one finger)",
         (("scale", "XM1", 0.125), ("scale", "XM2", 0.125)),
         {"ugb_hz": ("fail", "the pair leaves weak inversion (7 uA in W/L = 0.6): gm/Id falls from ~ 17 to "
                             "~ 7-9, UGB = gm1/(2 pi Cc) to ~ 7-9 MHz, more than 5 % below 10"),
          "offset_sigma_v": ("fail", "pair area 10 um2: Pelgrom 3.9 mV um/sqrt(10 um2) x sqrt(2) = 1.7 mV "
                                     "from the pair alone, and the mirror's share grows as gm1 falls "
                                     "(x gm3/gm1): ~ 2.5-3 mV, more than 5 % above 2"),
          "pm_deg": ("pass", "the UGB falls, p2 stays: PM above the reference's"),
          "gain_db": ("pass", "A1 = gm1/(gds2 + gds4): gm1 falls ~ 2x but the narrower pair's gds2 too; "
                              "the gain stays within ~ 1 dB, ~ 65 dB"),
          "enable_time_s": ("pass", "slower loop (tau 1/(2 pi UGB) ~ 20 ns): still well below 1 us"),
          "slew_v_per_s": ("pass", "stretch: the tail current into Cc sets ~ 15 V/us, but at the step's low "
                                   "end (0.4 V) the narrow pair leaves M5 out of saturation and the tail "
                                   "current falls: slower, still above 5 V/us"),
          "thd_pct": ("fail", "stretch: the narrow pair needs ~ 0.15 V more Vgs, leaving the tail M5 "
                              "~ 0.14 V: at the low input swing (0.4 V) M5 leaves saturation and the "
                              "tail current collapses, and the loop gain at 1 MHz is halved: above 1 %"),
          "cmrr_db": ("fail", "stretch: M5 nearly in triode (gds5 up): CMRR1 below the reference's ~ 53 dB")}),
    Case("s12", "second stage M9 shrunk to 1/16 (128u -> 8u, 2 fingers)",
         (("scale", "XM9", 0.0625),),
         {"gain_db": ("fail", "M9 still carries M7's 80 uA: 16x the current density puts it in strong "
                              "inversion, gm/Id from ~ 17 to ~ 5, A2 = gm9/(gds7 + gds9) ~ 10 dB lower; "
                              "x drops ~ 0.3 V with Vsg9, squeezing M2: ~ 54 dB, more than 3 dB below 60"),
          "pm_deg": ("fail", "p2 = gm9/CL falls ~ 3.5x, close to the UGB, and 1/gm9 (~ 2.5 kohm) nears Rz, "
                             "pushing the zero away: PM ~ 50 deg, more than 3 deg below 60"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged; p2 near the UGB trims it a little: ~ 15 MHz"),
          "enable_time_s": ("pass", "lower PM rings longer, tau still tens of ns: well below 1 us"),
          "slew_v_per_s": ("pass", "stretch: currents unchanged: ~ 10 V/us"),
          "thd_pct": ("fail", "stretch: x sits ~ 0.3 V lower (M9's larger Vsg), leaving M2 ~ 0.2 V of Vds: "
                              "at the top of the 0.8 V input swing M2 enters triode; with less loop gain "
                              "the follower distorts by several %"),
          "cmrr_db": ("fail", "stretch: as the reference, lower still with M2 near triode")}),
    Case("s13", "output sink M7 cut to 0.4x (32u -> 12.8u, 4 fingers); halved it still passes PM",
         (("scale", "XM7", 0.4),),
         {"pm_deg": ("fail", "M9 carries 0.4x the current: gm9 (weak inversion) and p2 = gm9/CL fall 0.4x, "
                             "from ~ 4x to ~ 1.6x the UGB, and 1/gm9 (~ 1.8 kohm) nears Rz, pushing the "
                             "zero up: PM ~ 54 deg, more than 3 deg below 60. Halved (0.5x) the PM comes "
                             "out ~ 58.5 deg, a miss of only 1.5 deg, so the factor is 0.4"),
          "gain_db": ("pass", "gm9 and gds7 both scale with the current; gm9/Id rises a little: gain "
                              "a few dB up"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged; p2 nearer the UGB trims it a little: ~ 16 MHz"),
          "supply_current_a": ("pass", "10 + 15 + 32 uA ~ 57 uA"),
          "slew_v_per_s": ("pass", "stretch: the falling edge now limited by M7: 32 uA into CL + Cc 4 pF "
                                   "gives at most 8 V/us, above 5"),
          "cmrr_db": ("fail", "stretch: as the reference (the first stage is untouched), a little lower "
                              "with x moved by M9's smaller Vsg")}),
    Case("s14", "inputs swapped: in_pos drives M1 (mirror side) and in_neg drives M2 (output side)",
         (("nodes", "XM1", "n1 in_pos tail vss"), ("nodes", "XM2", "x in_neg tail vss")),
         {"gain_db": ("fail", "every bench closes its loop on in_neg, now the non-inverting input: positive "
                              "feedback. lab3's loop (closed at DC) latches out at a rail (vdd here), M9 "
                              "in triode: the follower does not follow, so no gain is taken from the sweep "
                              "around that point (~ -40 dB there, not the amplifier's); the missing figure "
                              "fails"),
          "ugb_hz": ("fail", "latched: the follower does not follow, no UGB is taken (|A| never crosses "
                             "0 dB there anyway); a missing figure fails"),
          "pm_deg": ("fail", "latched: the follower does not follow, no phase margin is taken; a missing "
                             "figure fails"),
          "supply_current_a": ("pass", "the mirrors still set every current (M7's 8x sink, the tail): about "
                                       "the reference's, a little more with M7 at full Vds"),
          "enable_time_s": ("fail", "the follower latches at vss after power-up: it does not follow "
                                    "(out ends further than the spec's follower window from in_pos), so "
                                    "no enable time is taken and the missing figure fails"),
          "offset_sigma_v": ("fail", "most Monte Carlo samples latch to the rail their own offset's sign "
                                     "picks: a sample at the rail is not in the linear range, so no sigma is "
                                     "taken (it would be ~ 0.6 V) and the missing figure fails"),
          "slew_v_per_s": ("fail", "stretch: out stays latched at a rail: the follower does not follow, no "
                                   "figure is taken"),
          "thd_pct": ("fail", "stretch: the latched output does not follow the sine: no figure is taken "
                              "(it would be tens of %)"),
          "cmrr_db": ("fail", "stretch: latched, the follower does not follow at DC: no figure is taken "
                              "(differential and common-mode gains alike tiny, ~ 0 dB)"),
          "pd_current_a": ("pass", "stretch: the power-down devices are untouched: nA")}),
    Case("s15", "no power-down: XMen_n, XMen_p, XMsw_b, XMoff_b, XMoff_x removed, M6/M5/M7 gates on "
                "ibias directly, en left unconnected",
         (*(("drop", d, None) for d in POWER_DOWN),
          ("nodes", "XM6", "ibias ibias vss vss"), ("nodes", "XM5", "tail ibias vss vss"),
          ("nodes", "XM7", "out ibias vss vss")),
         {"enable_time_s": ("fail", "the cell is on whatever en does: out never leaves the 0.1 % band, "
                                    "there is no power-up to time (no wake-up), no figure is taken and "
                                    "a missing figure fails"),
          "pd_current_a": ("fail", "stretch: with en low the cell stays on: the full ~ 105 uA, a "
                                   "thousand times 100 nA")}),
    Case("s16", "Cc doubled (25u x 50u)",
         (("set", "XCc", {"l": "50u"}),),
         {"ugb_hz": ("fail", "UGB = gm1/(2 pi Cc) halves: ~ 9 MHz, more than 5 % below 10"),
          "pm_deg": ("pass", "p2 stays where it was while the UGB halves: PM well above 69"),
          "enable_time_s": ("pass", "the loop's tau 1/(2 pi UGB) doubles to ~ 18 ns: ~ 0.25 us"),
          "slew_v_per_s": ("pass", "stretch: tail 15 uA into 2 pF = 7.5 V/us, above 5"),
          "thd_pct": ("pass", "stretch: half the loop gain at 1 MHz (~ 9): THD doubles, still well "
                              "below 1 %")}),
    Case("s17", "Rz lengthened 3.25x (l 6u -> 19.5u, ~ 10 kohm); tripled it still passes PM",
         (("set", "XRz", {"l": "19.5u"}),),
         {"pm_deg": ("fail", "the zero 1/(Cc (Rz - 1/gm9)) falls to ~ 17 MHz, below the UGB: above it "
                             "|A| flattens, the crossover climbs (UGB ~ 40 MHz) to where p2 and Rz's own "
                             "pole 1/(Rz C1) lag: PM ~ 52 deg, more than 3 deg below 60. Tripled (18u) "
                             "the crossover stays at ~ 37 MHz and the PM at ~ 65 deg: a pass, so the "
                             "factor is 3.25"),
          "ugb_hz": ("pass", "the left-half-plane zero below the old UGB lifts |A|: the UGB more than "
                             "doubles, above 10"),
          "enable_time_s": ("pass", "PM ~ 52 deg rings a little but at ~ 40 MHz: well below 1 us"),
          "slew_v_per_s": ("pass", "stretch: the tail current into Cc: above 5 V/us")}),
    Case("s18", "bias diode M6 halved (4u -> 2u): every mirror ratio doubles",
         (("scale", "XM6", 0.5),),
         {"supply_current_a": ("fail", "tail 3x and output sink 16x the bias current: 10 + 30 + 160 uA "
                                       "~ 200 uA, a third above 150"),
          "gain_db": ("pass", "gm and gds both scale with the current; the devices move toward moderate "
                              "inversion: ~ 1 dB less, ~ 64 dB"),
          "ugb_hz": ("pass", "gm1 ~ Id in weak inversion: the UGB nearly doubles"),
          "pm_deg": ("pass", "gm9 (p2) grows with the current as gm1 does: PM at or above the reference's"),
          "slew_v_per_s": ("pass", "stretch: twice the tail and sink currents: ~ 25 V/us"),
          "cmrr_db": ("fail", "stretch: as the reference, lower with the tail's gds5 doubled")}),
    Case("s19", "an NMOS decoupling capacitor (160u x 20u, 40 fingers) added on the bias line nbias",
         (("add", "XM6", "XMcb vss nbias vss vss sg13_lv_nmos w=160u l=20u ng=40 m=1"),),
         {"enable_time_s": ("fail", "power-up must charge ~ 25 pF of gate (3200 um2 in inversion) from "
                                    "ibias alone to Vgs6 ~ 0.45 V: t = C Vgs6/ibias ~ 1.1 us before the "
                                    "currents are up, then the bias settles with tau = C/gm6: ~ 1.3 us, "
                                    "more than 5 % above 1"),
          "offset_sigma_v": ("pass", "the pair and mirror are untouched (the extra instance only shifts "
                                     "the Monte Carlo draws): ~ 1 mV")}),
)


# ---------------------------------------------------------------- writing the cases

def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", text)
    return float(m.group(1)) * SUFFIX[m.group(2)]


def _um(x: float) -> str:
    return f"{round(x * 1e6, 4):g}u"


def _edit_line(line: str, op: str, arg) -> tuple[str, str]:
    """One instance line edited; returns the line and the edit in words."""
    tokens = line.split()
    nodes = [t for t in tokens if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    old = dict(params)
    if op == "scale":
        w = _value(params["w"]) * arg
        params["w"] = _um(w)
        if "ng" in params:
            params["ng"] = str(max(1, math.ceil(w / MAX_FINGER_W - 1e-9)))
    elif op == "set":
        params.update(arg)
    elif op == "nodes":
        new = [nodes[0], *arg.split(), nodes[-1]]
        words = f"{nodes[0]}: nodes {' '.join(nodes[1:-1])} -> {arg}"
        return " ".join(new + [f"{k}={v}" for k, v in params.items()]), words
    words = f"{nodes[0]}: " + ", ".join(f"{k} {old[k]} -> {params[k]}" for k in params if params[k] != old.get(k))
    return " ".join(nodes + [f"{k}={v}" for k, v in params.items()]), words


def apply_edits(text: str, edits: tuple) -> tuple[list[str], list[str]]:
    """The reference's device lines (its comments describe the reference, not the case) edited."""
    lines = [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    done = []
    for op, inst, arg in edits:
        hits = [i for i, l in enumerate(lines) if l.split()[0] == inst]
        if len(hits) != 1:
            raise SystemExit(f"make_cases: instance {inst} found {len(hits)} times in {CELL}")
        i = hits[0]
        if op == "drop":
            del lines[i]
            done.append(f"{inst}: removed")
        elif op == "add":
            lines.insert(i + 1, arg)
            done.append(f"added: {arg}")
        else:
            lines[i], words = _edit_line(lines[i], op, arg)
            done.append(words)
    return lines, done


def spice_text(case: Case) -> str:
    lines, done = apply_edits(CELL.read_text(), case.edits)
    head = [f"* {case.name}: {case.change}",
            "* lab 2 grading case, written by scripts/make_cases.py from cells/udamp_ota.spice"]
    head += [f"*   {d}" for d in done] or ["*   (no device changed)"]
    return "\n".join(head + lines) + "\n"


def _q(text: str) -> str:
    """A YAML double-quoted scalar (JSON's escapes are YAML's; the text is ASCII)."""
    return json.dumps(text)


def design_text(case: Case) -> str:
    out = [f"# {case.name}: {case.change}",
           "# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)",
           f"name: {case.name}"]
    if case.ibias is not None:
        out.append(f"Ibias: {case.ibias * 1e6:g}u")
    out += [f"{k}: {v:g}" for k, v in case.claims.items()]
    return "\n".join(out) + "\n"


def expect_text(case: Case) -> str:
    ibias = case.ibias if case.ibias is not None else specmod.load().conditions["ibias"]
    out = [f"# expected grade of {case.name} at typ 27 C, from reasoning (checked against the simulation)",
           f"case: {case.name}", f"change: {_q(case.change)}", f"ibias: {ibias:.1e}", "rows:"]
    out += [f"  {r}: {{verdict: {v}, why: {_q(w)}}}" for r, (v, w) in case.verdicts().items()]
    if case.claims:
        out.append("claims:")
        out += [f"  {c}: {{verdict: {case.claim_why[c][0]}, why: {_q(case.claim_why[c][1])}}}" for c in CLAIMS]
    return "\n".join(out) + "\n"


def write_cases() -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        (OUT / f"{case.name}.spice").write_text(spice_text(case))
        (OUT / f"{case.name}.expect.yaml").write_text(expect_text(case))
        if case.ibias is not None or case.claims:
            (OUT / f"{case.name}.yaml").write_text(design_text(case))
    print(f"wrote {len(CASES)} cases to {OUT.relative_to(REPO)}")


# ---------------------------------------------------------------- checking against the simulation

def simulate(spec, case: Case) -> dict[str, float]:
    """Every graded row's bench at the lab's point, and p2/zero from lab3's open-loop sweep."""
    rubric = spec.grading.labs["lab2"]
    overrides = {"ibias": case.ibias} if case.ibias is not None else None
    benches = sorted({spec.rows[r].bench for r in ROWS})
    points = [p for b in benches for p in sim.plan(spec, b, [rubric.corner], [rubric.temp],
                                                    dut=OUT / f"{case.name}.spice", overrides=overrides)]
    results = sim.run_points(spec, points, RUNS / case.name, workers=1)
    figs = {k: v for r in results for k, v in r.figures.items()}
    lab3 = next(r for r in results if r.point.bench == "lab3")
    if "ugb_hz" in figs:
        w, h = measured.read_sweep(lab3.folder)
        pz = measured.pole_zero(w, h, 2 * math.pi * figs["ugb_hz"])
        figs["p2_hz"] = abs(pz.poles[1]) / (2 * math.pi) if len(pz.poles) > 1 else math.nan
        figs["zero_hz"] = abs(pz.zeros[0]) / (2 * math.pi) if pz.zeros else math.nan
    return figs


def margin(row, value: float | None) -> float:
    """How far the value clears the limit, as a fraction of it: > 0 passes, < 0 misses."""
    if value is None or math.isnan(value):
        return math.nan
    m = (value - row.limit) / abs(row.limit)
    return m if row.sense == "min" else -m


def _eng(x: float | None) -> str:
    return "missing" if x is None or math.isnan(x) else f"{x:.4g}"


def check_rows(spec, case: Case, figs: dict[str, float]) -> list[str]:
    expect = case.verdicts()
    good = all(expect[r][0] == "pass" for r in ROWS if spec.rows[r].kind == "binding")
    problems = []
    print(f"\n{case.name} ({'good' if good else 'bad'}): {case.change}")
    print(f"  {'row':18} {'value':>11} {'limit':>10} {'expect':>6} {'sim':>6} {'margin':>8}")
    for r in ROWS:
        row, value = spec.rows[r], figs.get(r)
        verdict = "pass" if row.passes(value) else "fail"
        m = margin(row, value)
        flag = ""
        if verdict != expect[r][0]:
            flag = "VERDICT DIFFERS"
        elif verdict == "fail" and not math.isnan(m) and m > -FAIL_MARGIN:
            flag = f"misses by less than {FAIL_MARGIN:.0%}"
        elif good and row.kind == "binding" and m < GOOD_MARGIN:
            flag = f"clears by less than {GOOD_MARGIN:.0%}"
        if flag:
            problems.append(f"{case.name} {r}: {flag}")
        print(f"  {r:18} {_eng(value):>11} {row.limit:>10.4g} {expect[r][0]:>6} {verdict:>6} "
              f"{'' if math.isnan(m) else f'{m:+.1%}':>8} {flag}")
    return problems


def check_claims(spec, case: Case, figs: dict[str, float]) -> list[str]:
    problems = []
    vdd = spec.conditions["vdd"]
    print(f"  {'claim':18} {'claimed':>11} {'measured':>10} {'expect':>6} {'sim':>6} {'off/tol':>8}")
    for key, value in case.claims.items():
        name, scale = CLAIM_KEYS[key]
        claimed = value * scale / (vdd if key == "Ptot_uW" else 1.0)
        meas = figs.get(name, math.nan)
        verdict = "pass" if spec.grading.claim_within(name, claimed, meas) else "fail"
        kind, bound = spec.grading.claim_tolerance[name]
        off = abs(claimed - meas) / (bound * abs(meas) if kind == "rel" else bound)
        flag = "VERDICT DIFFERS" if verdict != case.claim_why[name][0] else ""
        if flag:
            problems.append(f"{case.name} claim {name}: {flag}")
        print(f"  {name:18} {claimed:>11.4g} {_eng(meas):>10} {case.claim_why[name][0]:>6} {verdict:>6} "
              f"{off:>8.2f} {flag}")
    return problems


def stale_files() -> list[str]:
    """Written files that differ from what the table writes now (rerun the script without --check)."""
    want = {}
    for case in CASES:
        want[f"{case.name}.spice"] = spice_text(case)
        want[f"{case.name}.expect.yaml"] = expect_text(case)
        if case.ibias is not None or case.claims:
            want[f"{case.name}.yaml"] = design_text(case)
    return [f"{n}: not as the table writes it" for n, text in want.items()
            if not (OUT / n).is_file() or (OUT / n).read_text() != text]


def check() -> int:
    problems = stale_files()
    if problems:
        print("\n".join(problems) + "\nrun scripts/make_cases.py first")
        return 1
    spec = specmod.load()
    t0 = time.monotonic()
    # one ngspice per case at a time, WORKERS cases at once: at most WORKERS runs in parallel
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda c: simulate(spec, c), CASES))
    for case, figs in zip(CASES, figures):
        problems += check_rows(spec, case, figs)
        if case.claims:
            problems += check_claims(spec, case, figs)
    print(f"\n{len(CASES)} cases simulated in {time.monotonic() - t0:.0f} s")
    for p in problems:
        print("PROBLEM:", p)
    return 1 if problems else 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="simulate the written cases and compare verdicts")
    if ap.parse_args().check:
        return check()
    write_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
