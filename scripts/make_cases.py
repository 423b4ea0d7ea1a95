"""Lab 2 grading cases: hand-ins made from the reference cell by small edits of named instance
lines, each with the grade it must get at typ 27 C and the reason from circuit reasoning.

    .venv/bin/python scripts/make_cases.py           writes tests/cases/sNN.spice, .yaml, .expect.yaml
    .venv/bin/python scripts/make_cases.py --check   simulates every case (udamp.sim, --workers
                                                     ngspice runs at a time, 4 unless given) and
                                                     compares each verdict with it

CASES is the one table: per case the designer's words, the edits, the expected verdict of every
graded row (and of the Table 5 claims where the case has a .yaml). What a case takes from the
cell's own structure (s15's power-down) is read from the cell, so the table follows it. A good case
clears every binding row by more than GOOD_MARGIN; every failing row misses its limit by more than
FAIL_MARGIN (of the limit: 3 dB on gain, 3 deg on PM), so a grader's rounding never flips a verdict."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from udamp import design, lab1_netlist, sim, spec as specmod
from udamp.layout_checks import parse_subckt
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
    "gain_db": "two stages: A1 = gm1/(gds2 + gds4) ~ 29 dB, and M9 into the cascoded sink (M7 under "
               "M7_cas: gds7 gds7c/gm7c, far below gds9), A2 ~ gm9/gds9 ~ 42 dB: ~ 72 dB, above 60",
    "ugb_hz": "UGB = gm1/(2 pi Cc): the pair in weak inversion (6.9 uA each, gm/Id ~ 16.7, gm1 ~ 115 uS) "
              "into Cc ~ 1.1 pF gives ~ 17 MHz, lifted by the zero just above it: ~ 19 MHz, above 10",
    "pm_deg": "Rz (~ 7.3 kohm) far above 1/gm9 (~ 0.77 kohm) puts the zero 1/(Cc (Rz - 1/gm9)) in the "
              "left half plane at ~ 21 MHz, near the UGB: a lead of atan(wu/wz) ~ 43 deg, while p2 and "
              "Rz's own pole sit together near 56 MHz: PM ~ 84 deg, above 60",
    "supply_current_a": "ibias 10 uA + tail (1.5x M6) ~ 14 uA + output sink (8x) ~ 74 uA (both a little "
                        "under their ratio: their drains sit lower than M6's) ~ 97 uA, below 150",
    "enable_time_s": "power-up closes the feet and M6's diode (Msw_b); ibias charges the bias line (the "
                     "sources' gates through Msw_b, the cascodes' on the pin) to Vgs6 (~ 0.45 V), then "
                     "the follower settles with tau = 1/(2 pi UGB) ~ 8 ns (0.1 % in ~ 7 tau): ~ 0.1 us, "
                     "below 1",
    "offset_sigma_v": "Pelgrom: pair 80 um2 0.62 mV, mirror 21 um2 0.7 mV x gm3/gm1 (~ 1, both near weak "
                      "inversion): ~ 1 mV, below 2 mV",
    "slew_v_per_s": "stretch: tail ~ 14 uA into Cc 1.1 pF = 13 V/us at x, output sink ~ 74 uA into CL + Cc "
                    "4 pF = 18 V/us: ~ 11 V/us, above 5",
    "thd_pct": "stretch: at 1 MHz the loop gain is ~ UGB/1 MHz ~ 19 and every device keeps its "
               "saturation over the 0.4-0.8 V swing: a fraction of 1 %",
    "cmrr_db": "stretch: the pair's drains balanced (x within a few mV of n1: gm1/|gds1 - gds2| ~ 90 dB) "
               "and the tail cascoded (A1 * 2 gm3 (gm5c + gmb5c) ro5c ro5 ~ 82 dB, the spec's note): "
               "~ 84 dB, above 70",
    "pd_current_a": "stretch: en low opens M6's diode (Msw_b: the bias source gives nothing) and the "
                    "foot switches under M6, M5 and M7, pulls nbias to vss and x to vdd: under a nA "
                    "of subthreshold leakage at 27 C, below 100 nA",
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
        return {r: self.rows.get(r, ("pass", KEEP + REF[r])) for r in ROWS}


def right(claim: str) -> tuple[str, str]:
    return "pass", f"claimed as measured for this design; inside the {claim} tolerance"


ALL_RIGHT = {c: right(c) for c in CLAIMS}


def no_power_down(cell) -> tuple[str, tuple]:
    """s15, read from the cell: its power-down taken out (udamp.lab1_netlist.power_down: the MOS gated by
    en or by the inverter's output, en_b). One that conducts while the cell is on (an NMOS on en, a PMOS on en_b: M6's diode switch, the foot
    switches) becomes a wire, its two nets one (a port keeps its name, else its source's); the rest
    go. Returns the change in words and the edits."""
    c = lab1_netlist.read_cell(cell)
    ports = set(specmod.load().ports)
    power_down = lab1_netlist.power_down(c)
    net = {}

    def find(n: str) -> str:
        return find(net[n]) if n in net else n
    for i in power_down:
        if (i.model == design.NMOS) == (i.nodes[1] == "en"):      # on while the cell is
            d, s = find(i.nodes[0]), find(i.nodes[2])
            if d != s:
                net[d if d not in ports else s] = s if d not in ports else d
    gone = {i.name for i in power_down}
    rewired = [i for i in c.instances.values() if i.name not in gone and any(find(n) != n for n in i.nodes)]
    wires = sorted({f"{n} -> {find(n)}" for i in rewired for n in i.nodes if find(n) != n})
    words = (f"no power-down: {', '.join(i.name for i in power_down)} removed, the switches on while "
             f"enabled as wires ({', '.join(wires)}), en left unconnected")
    return words, (*(("drop", i.name, None) for i in power_down),
                   *(("nodes", i.name, " ".join(map(find, i.nodes))) for i in rewired))


NO_POWER_DOWN = no_power_down(CELL)

CASES = (
    # ---------------------------------------------------------------- good designs
    Case("s01", "the reference cell, unchanged", (),
         {r: ("pass", REF[r]) for r in ROWS}, ibias=10e-6,
         claims={"Gain_dB": 71.8, "UGB_MHz": 19.3, "PM_deg": 84.2, "P2_MHz": 55.8, "Zero_MHz": 21.0,
                 "Ptot_uW": 117.0},
         claim_why=ALL_RIGHT),
    Case("s02", "input pair 40 % wider (7 fingers of 4u)",
         (("scale", "XM1", 1.4), ("scale", "XM2", 1.4)),
         {"ugb_hz": ("pass", "the pair goes deeper into weak inversion: gm1 a little up, UGB ~ 22 MHz, above "
                             "the reference's ~ 19 MHz"),
          "pm_deg": ("pass", "the UGB rises a little toward p2 and the pair adds drain capacitance at x "
                             "(p2 and the zero move down a little): PM ~ 79 deg, a few degrees below "
                             "the reference's 84, still above 60"),
          "offset_sigma_v": ("pass", "pair area 112 um2: its Pelgrom share falls by sqrt(1.4); below the "
                                     "reference's ~ 1 mV")}),
    Case("s03", "second stage M9 and output sink M7 both 25 % wider",
         (("scale", "XM9", 1.25), ("scale", "XM7", 1.25)),
         {"supply_current_a": ("pass", "M7 now 10x M6: 10 + 14 + 92 uA ~ 114 uA, below 150"),
          "pm_deg": ("pass", "gm9 grows with M9's current (weak inversion), p2 = gm9/CL moves up: PM above "
                             "the reference's 84"),
          "gain_db": ("pass", "A2 ~ gm9/gds9: both grow with the current, gain as the reference")},
         claims={"Gain_dB": 71.8, "UGB_MHz": 40.0, "PM_deg": 101.5, "P2_MHz": 56.5, "Zero_MHz": 20.6,
                 "Ptot_uW": 136.9},
         claim_why={**ALL_RIGHT,
                    "ugb_hz": ("fail", "claimed 40 MHz, twice the UGB (gm1/(2 pi Cc) unchanged, ~ 20 MHz): "
                                       "100 % off against a 10 % tolerance"),
                    "pm_deg": ("fail", "claimed 15 deg above the phase margin: outside the 5 deg tolerance")}),
    Case("s04", "Cc 25 % larger (each side 1.12x) with Rz 7/6 as long",
         (("times", "XCc", {"w": 1.12, "l": 1.12}), ("times", "XRz", {"l": 7 / 6})),
         {"ugb_hz": ("pass", "gm1/(2 pi Cc) falls by 1.25, but the zero 1/(Cc (Rz - 1/gm9)), lower still "
                             "(larger Cc, longer Rz), lifts |A| near the crossover: ~ 20 MHz, above 10"),
          "pm_deg": ("pass", "p2 stays while the zero moves down 1.45x, below the UGB: its lead grows, PM "
                             "~ 95 deg, above the reference's 84"),
          "enable_time_s": ("pass", "settling tau 1/(2 pi UGB) a little longer: still ~ 0.1 us"),
          "slew_v_per_s": ("pass", "stretch: tail ~ 14 uA into 1.4 pF = 10 V/us at x, ~ 9 V/us at out, "
                                   "above 5")}),
    Case("s05", "current mirror M3/M4 1.5x longer, W 1.5x to keep W/L",
         (("times", "XM3", {"w": 1.5, "l": 1.5}), ("times", "XM4", {"w": 1.5, "l": 1.5})),
         {"gain_db": ("pass", "longer mirror: gds4 lower, A1 a little up"),
          "pm_deg": ("pass", "the mirror pole gm3/(Cgs3 + Cgs4) falls 2.25x (C ~ W L): its lag at the UGB "
                             "grows, PM ~ 78 deg, below the reference's 84, above 60"),
          "offset_sigma_v": ("pass", "mirror area 47 um2 and L 1.5x: its Pelgrom share falls by 1.5, below "
                                     "~ 1 mV"),
          "cmrr_db": ("pass", "stretch: the longer mirror's Vsg no longer matches M9's at its own current: "
                              "x sits ~ 8 mV off n1 (4 mV in the reference) and the drain-asymmetry term "
                              "gm1/|gds1 - gds2| comes down next to the tail's: ~ 76 dB, above 70")}),
    Case("s06", "bias diode M6 1.5x wider: tail 1x, output sink 5.3x the bias current",
         (("scale", "XM6", 1.5),),
         {"supply_current_a": ("pass", "10 + 9 + 49 uA ~ 70 uA, below 150"),
          "ugb_hz": ("pass", "pair at ~ 4.6 uA each in weak inversion: gm1 and the UGB fall to ~ 2/3, "
                             "~ 13 MHz, above 10"),
          "pm_deg": ("pass", "gm9 falls with its current as gm1 does: p2/UGB and the PM stay near the "
                             "reference's"),
          "slew_v_per_s": ("pass", "stretch: tail ~ 9 uA into Cc 1.1 pF = 8 V/us, ~ 7 V/us at out, above 5"),
          "cmrr_db": ("pass", "stretch: every term of the note scales with the current alike: ~ 81 dB, above "
                              "70")}),
    Case("s07", "the reference cell at Ibias = 12 uA (given in the .yaml)", (),
         {"supply_current_a": ("pass", "every branch scales with ibias: 1.2 x 97 uA ~ 117 uA, below 150"),
          "ugb_hz": ("pass", "gm1 ~ Id in weak inversion, and the zero's lift grows with it: UGB ~ 1.3x the reference's, ~ 26 MHz"),
          "pm_deg": ("pass", "gm9 and gm1 both scale with the current: p2/UGB and the PM stay near the reference's 84, ~ 82"),
          "slew_v_per_s": ("pass", "stretch: 1.2x the reference's ~ 11 V/us")},
         ibias=12e-6,
         claims={"Gain_dB": 71.2, "UGB_MHz": 25.9, "PM_deg": 82.2, "P2_MHz": 58.7, "Zero_MHz": 21.0,
                 "Ptot_uW": 142.2},
         claim_why=ALL_RIGHT),
    Case("s08", "input pair at half its L (same W)",
         (("times", "XM1", {"l": 0.5}), ("times", "XM2", {"l": 0.5})),
         {"gain_db": ("pass", "the shorter pair's gds2 (DIBL) roughly doubles: A1 loses ~ 1-2 dB, ~ 70 dB, "
                              "above 60"),
          "ugb_hz": ("pass", "deeper weak inversion and less gate capacitance at the pair: gm1 a little up, "
                             "UGB ~ 24 MHz"),
          "offset_sigma_v": ("pass", "pair area 40 um2: its Pelgrom share grows by sqrt(2) to 0.9 mV; "
                                     "~ 1.1 mV in all, below 2"),
          "cmrr_db": ("pass", "stretch: the shorter pair's larger gds1 and gds2 raise both common-mode "
                              "terms: ~ 80 dB, above 70")}),
    # ---------------------------------------------------------------- bad designs
    Case("s09", "Rz = 0: no nulling resistor, Cc straight from x to out",
         (("drop", "XRz", None), ("nodes", "XCc", "x out")),
         {"pm_deg": ("fail", "Rz = 0: the zero gm9/Cc moves into the right half plane (~ 200 MHz): the "
                             "reference's left-half-plane lead of atan(wu/wz) ~ 43 deg is lost and a lag "
                             "of ~ 5 deg added, with p2 near 56 MHz: PM ~ 55 deg, more than 3 deg below 60"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged, without the zero's lift near the crossover: ~ 14 MHz")}),
    Case("s10", "Cc halved (its l halved)",
         (("times", "XCc", {"l": 0.5}),),
         {"ugb_hz": ("pass", "UGB = gm1/(2 pi Cc) nearly doubles (the fixed capacitance at x damps it): "
                             "~ 29 MHz, above 10"),
          "pm_deg": ("fail", "p2 ~ gm9/CL does not move with Cc, so p2/UGB halves, and the zero "
                             "1/(Cc (Rz - 1/gm9)) doubles away from the UGB, losing most of its lead: "
                             "PM ~ 49 deg, far below 60"),
          "slew_v_per_s": ("pass", "stretch: tail ~ 14 uA into 0.55 pF: faster, ~ 15 V/us"),
          "thd_pct": ("pass", "stretch: more loop gain at 1 MHz (UGB ~ 1.5x): lower THD")}),
    Case("s11", "input pair W cut to 1/8 (one finger of 2.5u)",
         (("scale", "XM1", 0.125), ("scale", "XM2", 0.125)),
         {"ugb_hz": ("fail", "the pair leaves weak inversion (7 uA in W/L = 0.6): gm/Id falls from ~ 17 to "
                             "~ 7-8, UGB = gm1/(2 pi Cc) to ~ 7 MHz, more than 5 % below 10"),
          "offset_sigma_v": ("fail", "pair area 10 um2: Pelgrom 3.9 mV um/sqrt(10 um2) x sqrt(2) = 1.7 mV "
                                     "from the pair alone, and the mirror's share grows as gm1 falls "
                                     "(x gm3/gm1): ~ 2.5 mV, more than 5 % above 2"),
          "pm_deg": ("pass", "the UGB falls, p2 stays: PM above the reference's"),
          "gain_db": ("pass", "A1 = gm1/(gds2 + gds4): gm1 falls ~ 2x but the narrower pair's gds2 too; "
                              "the gain stays within ~ 1 dB, ~ 71 dB"),
          "enable_time_s": ("pass", "slower loop (tau 1/(2 pi UGB) ~ 20 ns): still well below 1 us"),
          "slew_v_per_s": ("pass", "stretch: the tail current into Cc sets ~ 14 V/us, but at the step's low "
                                   "end (0.4 V) the narrow pair leaves the tail stack out of saturation and "
                                   "the tail current falls: slower, ~ 7 V/us, above 5"),
          "thd_pct": ("fail", "stretch: the narrow pair needs ~ 0.15 V more Vgs, leaving the tail stack (M5 "
                              "under M5_cas) too little: at the low input swing (0.4 V) it leaves "
                              "saturation and the tail current collapses, and the loop gain at 1 MHz is "
                              "halved: above 1 %"),
          "cmrr_db": ("fail", "stretch: the same squeeze puts M5_cas in triode at vcm (its gds ~ 30x the "
                              "reference's): the cascode's gain is gone and the tail term falls to a plain "
                              "tail's A1 * 2 gm3/gds5: ~ 55 dB")}),
    Case("s12", "second stage M9 shrunk to 1/24 (two fingers)",
         (("scale", "XM9", 1 / 24),),
         {"gain_db": ("fail", "M9 still carries M7's ~ 74 uA: 24x the current density puts it in strong "
                              "inversion, gm/Id from ~ 17 to ~ 4, A2 ~ 16 dB lower; x drops ~ 0.36 V with "
                              "Vsg9, squeezing M2: ~ 55 dB, more than 3 dB below 60. At 1/20 the gain is "
                              "59.6 dB, too near the limit to grade, so 1/24"),
          "pm_deg": ("pass", "p2 = gm9/CL falls ~ 4x toward the UGB, but Rz (~ 7.3 kohm) stays well above "
                             "1/gm9 (~ 3 kohm): the zero's lead holds PM at ~ 63 deg, above 60, and "
                             "the gain row is what this hand-in fails"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged; p2 near the UGB trims it: ~ 12 MHz"),
          "enable_time_s": ("pass", "lower PM rings longer, tau still tens of ns: well below 1 us"),
          "slew_v_per_s": ("fail", "stretch: at the step's top (0.8 V in) x must sit ~ 0.36 V lower than "
                                   "the reference's for M9's Vsg, below what M2 needs above the tail: M2 "
                                   "falls into triode and out stalls short of 80 % of the step, so no rise "
                                   "time is taken and the missing figure fails"),
          "thd_pct": ("fail", "stretch: x sits ~ 0.36 V lower (M9's larger Vsg), leaving M2 ~ 0.1 V of Vds: "
                              "over the 0.8 V input swing M2 enters triode; with less loop gain the "
                              "follower distorts by several %"),
          "cmrr_db": ("fail", "stretch: x ~ 0.36 V below n1, M2 near triode: gds2 far from gds1 and the "
                              "drain-asymmetry term gm1/|gds1 - gds2| ~ 31 dB")}),
    Case("s13", "output sink M7 cut to 0.2x (M7_cas unchanged); halved it still passes PM",
         (("scale", "XM7", 0.2),),
         {"pm_deg": ("fail", "M9 carries 0.2x the current: gm9 (weak inversion) and p2 = gm9/CL fall toward "
                             "the UGB, and 1/gm9 (~ 4 kohm) nears Rz, pushing the zero up: PM ~ 55 deg, "
                             "more than 3 deg below 60. Halved (0.5x) the PM comes out ~ 74 deg, at "
                             "0.3x ~ 64 deg and at 0.25x ~ 60 deg, on the limit, so the factor is 0.2"),
          "gain_db": ("pass", "gm9/Id rises as M9's current falls and the cascoded sink's output "
                              "conductance falls with it: gain a few dB up, ~ 77 dB"),
          "ugb_hz": ("pass", "gm1/(2 pi Cc) unchanged; p2 nearer the UGB trims it: ~ 13 MHz"),
          "supply_current_a": ("pass", "10 + 14 + 15 uA ~ 39 uA"),
          "slew_v_per_s": ("fail", "stretch: the falling edge is M7's alone: 0.2 x 74 uA ~ 15 uA into CL + Cc "
                                   "~ 4 pF gives at most ~ 3.7 V/us, and the 20-80 % edge comes out "
                                   "~ 3.3 V/us, more than 5 % below 5"),
          "cmrr_db": ("fail", "stretch: M9's smaller current takes less Vsg: x sits ~ 50 mV above n1 and the "
                              "drain-asymmetry term gm1/|gds1 - gds2| sets ~ 55 dB")}),
    Case("s14", "inputs swapped: in_pos drives M1 (mirror side) and in_neg drives M2 (output side)",
         (("nodes", "XM1", "n1 in_pos tail vss"), ("nodes", "XM2", "x in_neg tail vss")),
         {"gain_db": ("fail", "every bench closes its loop on in_neg, now the non-inverting input: positive "
                              "feedback. ol's loop (closed at DC) latches out at a rail (vdd here), M9 "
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
          "pd_current_a": ("pass", "stretch: the power-down devices are untouched: under a nA")}),
    Case("s15", *NO_POWER_DOWN,
         {"enable_time_s": ("fail", "the cell is on whatever en does: out never leaves the 0.1 % band, "
                                    "there is no power-up to time (no wake-up), no figure is taken and "
                                    "a missing figure fails"),
          "pd_current_a": ("fail", "stretch: with en low the cell stays on: the full ~ 97 uA, a "
                                   "thousand times 100 nA")}),
    Case("s16", "Cc 2.5x (its l 2.5x); doubled it still passes the UGB",
         (("times", "XCc", {"l": 2.5}),),
         {"ugb_hz": ("fail", "UGB = gm1/(2 pi Cc) falls 2.5x, the lower zero lifting it a little: ~ 8.5 MHz, "
                             "more than 5 % below 10. Doubled, the zero's lift keeps it at ~ 10.5 MHz, a "
                             "pass, so the factor is 2.5"),
          "pm_deg": ("pass", "p2 stays where it was while the UGB falls: PM well above the reference's 84"),
          "enable_time_s": ("pass", "the loop's tau 1/(2 pi UGB) ~ 19 ns: ~ 0.13 us"),
          "slew_v_per_s": ("fail", "stretch: the tail's ~ 14 uA into Cc ~ 2.75 pF is ~ 5 V/us at x at best, "
                                   "and the falling 20-80 % edge comes out ~ 4 V/us, more than 5 % below 5"),
          "thd_pct": ("pass", "stretch: less loop gain at 1 MHz (~ 8.5): THD about doubles, still well "
                              "below 1 %")}),
    Case("s17", "Rz lengthened 1.5x; at 1.25x it still passes PM",
         (("times", "XRz", {"l": 1.5}),),
         {"pm_deg": ("fail", "the zero 1/(Cc (Rz - 1/gm9)) falls to ~ 14 MHz, below the UGB: above it "
                             "|A| flattens, the crossover climbs (UGB ~ 39 MHz) to where p2 and Rz's own "
                             "pole 1/(Rz C1) lag: PM ~ 53 deg, more than 3 deg below 60. At 1.25x the "
                             "crossover stays at ~ 27 MHz and the PM at ~ 79 deg: a pass, so the factor "
                             "is 1.5"),
          "ugb_hz": ("pass", "the left-half-plane zero below the old UGB lifts |A|: the UGB doubles, above "
                             "10"),
          "enable_time_s": ("pass", "PM ~ 53 deg rings a little but at ~ 39 MHz: well below 1 us"),
          "slew_v_per_s": ("pass", "stretch: the tail current into Cc: ~ 13 V/us, above 5")}),
    Case("s18", "bias diode M6 halved: every mirror ratio doubles",
         (("scale", "XM6", 0.5),),
         {"supply_current_a": ("fail", "tail 3x and output sink 16x the bias current: 10 + 27 + 140 uA "
                                       "~ 177 uA, more than 5 % above 150"),
          "gain_db": ("pass", "gm and gds both scale with the current; the devices move toward moderate "
                              "inversion: ~ 2 dB less, ~ 70 dB"),
          "ugb_hz": ("pass", "gm1 ~ Id in weak inversion: the UGB doubles, and more with the zero's lift"),
          "pm_deg": ("fail", "gm9 (p2) grows with the current as gm1 does, but the crossover climbs past "
                             "the pole of Rz with x's capacitance (the cell's Rz is long, for the "
                             "extracted layout's UGB): PM ~ 43 deg, more than 3 deg below 60"),
          "slew_v_per_s": ("pass", "stretch: twice the tail and sink currents: ~ 24 V/us"),
          "cmrr_db": ("pass", "stretch: every term of the note scales with the current alike: ~ 87 dB")}),
    Case("s19", "an NMOS decoupling capacitor (400u x 20u, 100 fingers) added on the bias line nbias",
         (("add", "XM6", "XMcb vss nbias vss vss sg13_lv_nmos w=400u l=20u ng=100 m=1"),),
         {"enable_time_s": ("fail", "power-up must charge the capacitor's ~ 8000 um2 of gate, tens of pF in "
                                    "inversion, through Msw_b from ibias alone to Vgs6 ~ 0.45 V before the "
                                    "currents are up: ~ 1.2 us, more than 5 % above 1 (160u x 20u gives "
                                    "~ 0.65 us and 320u x 20u ~ 1.05 us, too near the limit to grade)"),
          "offset_sigma_v": ("pass", "the pair and mirror are untouched (the extra instance only shifts "
                                     "the Monte Carlo draws): ~ 0.7-1 mV")}),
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
    elif op == "times":   # each given parameter times its factor, the fingers following w
        params.update({k: _um(_value(params[k]) * f) for k, f in arg.items()})
        if "w" in arg and "ng" in params:
            params["ng"] = str(max(1, math.ceil(_value(params["w"]) / MAX_FINGER_W - 1e-9)))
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
    for name in NEAR:
        (NEAR_OUT / f"{name}.spice").write_bytes(near_text(name).encode())
    print(f"wrote {len(CASES)} cases to {OUT.relative_to(REPO)} and {len(NEAR)} near misses to "
          f"{NEAR_OUT.relative_to(REPO)}")


# ---------------------------------------------------------------- near misses of the reference
# The reference circuit written in other styles (tests/cases/near): each must be accepted and
# simulate as the cell (tests/test_grade_netlist.py, tests/test_grade_check.py), so each is
# written from the cell's own lines and sizes, the style applied to them.

NEAR_OUT = OUT / "near"


def _instances() -> dict:
    return {i.name: i for i in parse_subckt(CELL, specmod.load().cell).instances}


def _swap(lines: list[str], names: tuple[str, ...], new: list[str]) -> list[str]:
    """The named instances' lines out, the new lines where the first of them stood."""
    at = next(k for k, l in enumerate(lines) if l.split()[0] == names[0])
    kept = [l for l in lines if l.split()[0] not in names]
    return kept[:at] + new + kept[at:]


def _same(inst: dict, names: tuple[str, ...], keys: tuple[str, ...]) -> dict[str, str]:
    """The parameters the named devices share (a helper subckt writes them once)."""
    values = {tuple(inst[n].params[k] for k in keys) for n in names}
    if len(values) != 1:
        raise SystemExit(f"make_cases: {', '.join(names)} differ in {', '.join(keys)}: no one helper writes them")
    return dict(zip(keys, values.pop()))


def _continuations(lines: list[str], inst: dict) -> list[str]:
    head = lines[0].split()
    out = [" ".join(head[:4]), "* the rest of the ports", "+ " + " ".join(head[4:])]
    for line in lines[1:-1]:
        words = line.split()
        k = next(i for i, w in enumerate(words) if "=" in w)
        out += [" ".join(words[:k]), "+ " + " ".join(words[k:])]
    return out + [".ends"]


def _helper_mirror(lines: list[str], inst: dict) -> list[str]:
    p = _same(inst, ("XM3", "XM4"), ("w", "l", "ng"))
    m3, m4 = inst["XM3"], inst["XM4"]
    xmir = f"Xmir {m3.nodes[0]} {m4.nodes[0]} {m3.nodes[2]} pmirror w={p['w']} l={p['l']}"
    return [*_swap(lines, ("XM3", "XM4"), [xmir]),
            f".subckt pmirror in out vdd params: w=4u l=2u ng={p['ng']}",
            "XMa in in vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} m=1",
            "XMb out in vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} m=1", ".ends pmirror"]


def _helper_sinks(lines: list[str], inst: dict) -> list[str]:
    sources = ("XM6", "XM5", "XM7")
    l = _same(inst, sources, ("l",))["l"]
    for n in sources:
        i = inst[n]
        nf = f" nf={i.params['ng']}" if i.params["ng"] != "1" else ""
        lines = _swap(lines, (n,), [f"Xb{n[2:]} {' '.join(i.nodes)} nsink w={i.params['w']}{nf}"])
    return [*lines, ".subckt nsink d g s b w=1u nf=1", f"XM d g s b sg13_lv_nmos w={{w}} l={l} ng={{nf}}", ".ends"]


def _inline(lines: list[str], inst: dict) -> list[str]:
    marks = [" ; device", " $ device"]
    return [lines[0] + " ; the cell", *(l + marks[k % 2] for k, l in enumerate(lines[1:-1])), lines[-1] + " $ done"]


def _with(line: str, **params: str) -> str:
    """An instance line with some parameters set (in place, or added at its end)."""
    words = line.split()
    keys = [w.split("=")[0] for w in words]
    for k, v in params.items():
        if k in keys:
            words[keys.index(k)] = f"{k}={v}"
        else:
            words.append(f"{k}={v}")
    return " ".join(words)


def _line(lines: list[str], name: str) -> str:
    return next(l for l in lines if l.split()[0] == name)


def _m_parallel(lines: list[str], inst: dict) -> list[str]:
    m9 = inst["XM9"].params
    if int(m9["ng"]) % 4:
        raise SystemExit(f"make_cases: XM9's {m9['ng']} fingers do not split into four devices")
    quarter = _with(_line(lines, "XM9"), w=_um(_value(m9["w"]) / 4), ng=str(int(m9["ng"]) // 4), m="4")
    return _swap(lines, ("XM9",), [quarter])


def _param_nonkit(lines: list[str], inst: dict) -> list[str]:
    m1, m6, cc = inst["XM1"].params, inst["XM6"].params, inst["XCc"].params
    pick = "min" if _value(m6["l"]) <= _value(m1["l"]) else "max"
    area = f"{(_value(cc['w']) * 1e6) ** 2:g}p"
    new = {"XM6": _with(_line(lines, "XM6"), w="wdiode", l=f"{{{pick}(lpair, {m6['l']})}}"),
           "XM1": _with(_line(lines, "XM1"), w="wpair", l="lpair"),
           "XM2": _with(_line(lines, "XM2"), w="{ wpair }", l="'lpair'"),
           "XCc": _with(_line(lines, "XCc"), w=f"{{sqrt({area})}}")}
    for n, line in new.items():
        lines = _swap(lines, (n,), [line])
    ratio = _value(m6["w"]) / _value(m1["w"])
    return [f".param wpair={m1['w']} lpair = {m1['l']}", f".param cl_comp=1p vfbo=1 wdiode={{wpair*{ratio:g}}}",
            *lines[:-1], ".param wtail=6u", "XM5b vdd vdd vdd vdd sg13_lv_pmos w={wtail/6} l=1u", lines[-1]]


def _param_scopes(lines: list[str], inst: dict) -> list[str]:
    m1, m9 = inst["XM1"].params, inst["XM9"].params
    p = _same(inst, ("XM3", "XM4"), ("w", "l", "ng"))
    n1, x, vdd = inst["XM3"].nodes[0], inst["XM4"].nodes[0], inst["XM3"].nodes[2]
    unit = _value(m1["w"]) / int(m1["ng"])
    finger = _value(m9["w"]) / int(m9["ng"])
    for n in ("XM1", "XM2"):
        lines = _swap(lines, (n,), [_with(_line(lines, n), w="wpair")])
    lines = _swap(lines, ("XM3", "XM4"), [f"Xmir {n1} {x} {vdd} pmirror wf={_um(_value(p['w']) / int(p['ng']))}",
                                          "* (M4 is in the mirror)"])
    m9_nodes = inst["XM9"].nodes
    lines = _swap(lines, ("XM9",), [f"Xout {m9_nodes[0]} {m9_nodes[1]} {m9_nodes[2]} pcs wt={m9['w']} lm={m9['l']}"])
    return [f".param wpair={{wunit*{m1['ng']}}}", f".param wunit={_um(unit / 2)}", f".param wunit={_um(unit)}",
            *lines,
            f".subckt pmirror in out vdd params: w={{wf*nf}} nf={p['ng']} wf=1u lm=2u", f".param lm={p['l']}",
            "XMa in in vdd vdd sg13_lv_pmos w={w} l={lm} ng={nf} m=1",
            "XMb out in vdd vdd sg13_lv_pmos w={w} l={lm} ng={nf} m=1", ".ends pmirror",
            ".subckt pcs d g vdd params: wt=1u lm=1u", ".param lm=2u",
            f"XM d g vdd vdd sg13_lv_pmos w=wt l={{lm}} ng={{wt/{_um(finger)}}} m=1", ".ends pcs"]


def _xschem_cap_m(lines: list[str], inst: dict) -> list[str]:
    rz = _line(lines, "XRz").split()
    rz.insert(len(rz) - 1, "m=1")
    half = _with(_line(lines, "XCc"), w=_um(_value(inst["XCc"].params["w"]) / 2), m="2")
    return _swap(_swap(lines, ("XRz",), [" ".join(rz)]), ("XCc",), [half])


# name -> (what the style is, the cell's lines -> the file's lines after its two comment lines)
NEAR = {
    "comments": ("cards only in comments: *.control, *.include, *# lines, a comment after the cell",
                 lambda L, i: ["*.control", "* shell touch /tmp/x", "*.endc", "* .include /etc/passwd",
                               "*#.lib cornerMOSlv.lib mos_ff", *L[:-1], "*# R1 a b 1k", "*.param cl=1", L[-1],
                               "* the end"]),
    "continuations": ("statements split over + lines, a comment between", _continuations),
    "crlf_tabs_utf8": ("CRLF line ends, tabs between words, UTF-8 in a comment",
                       lambda L, i: ["* \u00c5sa's cell, 25 \u00b5m\u00b2 Cc", "\t".join(L[0].split()),
                                     *(" \t".join(l.split()) for l in L[1:])]),
    "end_card": (".ends without a name and a closing .end", lambda L, i: [*L[:-1], ".ends", ".end"]),
    "helper_subckt": ("the PMOS mirror as a helper subckt with its own parameters (w l, named as the kit's)",
                      _helper_mirror),
    "helper_subckt_plain_params": ("a helper subckt with parameters but no params: keyword, used three times",
                                   _helper_sinks),
    "inline_comments": ("inline comments after ; and $ (ngspice's)", _inline),
    "m_parallel": ("the output PMOS as four parallel devices (m=4) of a quarter the width and fingers",
                   _m_parallel),
    "param_nonkit": (".param names of the hand-in's own, used bare, in braces and in quotes", _param_nonkit),
    "param_scopes": ("parameters as ngspice scopes them: a forward reference, a name defined twice (the last\n"
                     "* holds), a default that reads another, a .param that overrides a default, an instance\n"
                     "* value that overrides both, w={w} passing the helper's w on to the kit's", _param_scopes),
    "unused_subckt": ("a helper subckt defined but never used (left out of the normalised text)",
                      lambda L, i: [*L, ".subckt spare a b", "XMs a a b b sg13_lv_nmos w=1u l=1u", ".ends spare"]),
    "upper_case": ("cards, names, nodes and ports in upper case", lambda L, i: [*(l.upper() for l in L), ".END"]),
    "xschem_cap_m": ("as the kit's xschem symbols write the cell: m=@m on every device, cap_cmim too; the Miller\n"
                     "* cap as two in parallel (m=2) at half the width", _xschem_cap_m),
}


def near_text(name: str) -> str:
    what, style = NEAR[name]
    lines, _ = apply_edits(CELL.read_text(), ())
    end = "\r\n" if name == "crlf_tabs_utf8" else "\n"
    return f"* expect: graded\n* {what}\n" + end.join(style(lines, _instances())) + end


# ---------------------------------------------------------------- checking against the simulation

def simulate(spec, case: Case) -> dict[str, float]:
    """Every graded row's bench at the lab's point, and p2/zero from ol's open-loop sweep."""
    rubric = spec.grading.labs["lab2"]
    overrides = {"ibias": case.ibias} if case.ibias is not None else None
    benches = sorted({spec.rows[r].bench for r in ROWS})
    points = [p for b in benches for p in sim.plan(spec, b, [rubric.corner], [rubric.temp],
                                                    dut=OUT / f"{case.name}.spice", overrides=overrides)]
    results = sim.run_points(spec, points, RUNS / case.name, workers=1)
    figs = {k: v for r in results for k, v in r.figures.items()}
    ol = next(r for r in results if r.point.bench == "ol")
    if "ugb_hz" in figs:
        w, h = measured.read_sweep(ol.folder)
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
    want |= {f"near/{n}.spice": near_text(n) for n in NEAR}
    return [f"{n}: not as the table writes it" for n, text in want.items()
            if not (OUT / n).is_file() or (OUT / n).read_bytes() != text.encode()]


def check(workers: int) -> int:
    problems = stale_files()
    if problems:
        print("\n".join(problems) + "\nrun scripts/make_cases.py first")
        return 1
    spec = specmod.load()
    t0 = time.monotonic()
    # one ngspice per case at a time, `workers` cases at once: at most that many runs in parallel
    with ThreadPoolExecutor(workers) as pool:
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
    ap.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at a time (default {WORKERS})")
    args = ap.parse_args()
    if args.workers < 1:
        ap.error("--workers: at least 1")
    if args.check:
        return check(args.workers)
    write_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
