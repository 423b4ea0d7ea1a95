* udamp_ota: two-stage Miller op-amp with power-down, IHP SG13G2 lv devices.
* Ports: in_pos in_neg out ibias en vdd vss. ibias takes an external 10 uA sink current
* (current flows into the pin); en at vdd = on, en at vss = off.
* Device names follow the seed lab (M1..M9, Cc, Rz). No M8: the seed lab has none either.
* Sizing reasons (the diagnosis behind them: README "The op-amp"):
* - The first stage's common-mode gain is the pair's gds asymmetry (x and n1 at different DC
*   levels) plus the tail's output conductance. x sits at vdd - Vsg(M9), n1 at vdd - Vsg(M3),
*   so M3/M4 are sized for M9's Vsg at their own current (M5/2 against M7). Slices of M9 at
*   L = 0.5 um have W/L 24; at L = 1 um the same Vsg takes W/L 21 (the kit's PMOS Vt moves
*   with L). A W/L a few percent off either way leaves x - n1 at several mV at one end of the
*   temperature range, and the CMRR follows that difference, not the mirror's size.
* - Offset: the mirror M3/M4 set most of the mismatch (its Vt spread referred to the input by
*   gm3/gm1, which is near 1 since both run near weak inversion, plus its L spread, which the
*   kit gives per device, not per area). Both shrink only with M3/M4's area and L; W alone
*   leaves the L term and barely moves gm3. So M3/M4 are long (1 um) rather than slices of M9:
*   lengthening M9 with them doubles Cgs9 on x, and that pole (Rz with x's capacitance) costs
*   far more phase than the larger mirror does.
* - The tail and the output sink are cascodes. At vcm 0.6 V the tail node keeps only vcm less
*   the pair's Vgs, so both tail devices run in moderate inversion (wide) and the cascode gates
*   sit one resistor drop (Rcas in the bias diode's own current, no extra branch) above M6's drain.
* - lv NMOS gds/Id falls little with L, so a longer tail alone buys little; the cascode
*   divides it by M5_cas's gm*ro instead. M7_cas does the same for the second stage's gain.
* - lv PMOS fingers stay at or below 4 um: a single 32 um finger simulates far weaker than two
*   16 um fingers in the kit's PSP model, so wide devices are split with ng.
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
* bias: ibias flows from the pin through Rcas into the diode M6 (its diode closed by XMsw_b);
* the pin itself is the cascode gate, one Rcas drop above M6's drain. M5 (tail, 1.5x) and M7
* (output sink, 8x) mirror M6 at its L and finger width, each under a cascode on the pin.
XRcas ibias d6 vss rppd w=0.5u l=22u b=0
XM6 d6 nbias s6 vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XM5 tail_src nbias s5 vss sg13_lv_nmos w=24u l=2u ng=6 m=1
XM5_cas tail ibias tail_src vss sg13_lv_nmos w=48u l=1u ng=12 m=1
XM7 out_src nbias s7 vss sg13_lv_nmos w=128u l=2u ng=32 m=1
XM7_cas out ibias out_src vss sg13_lv_nmos w=256u l=1u ng=64 m=1
* first stage: NMOS pair (weak inversion), PMOS mirror; x is its output.
* M3/M4 in 3.5 um fingers at L = 1 um: their Vsg at M5/2 equals M9's at M7 (header above).
* M1/M2 in an even count of gates: the layout draws the pair as one ABBA row, and only an even
* count per device gives A and B one common centroid (each ABBA group is symmetric about its middle).
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
* dummies of the input pair, one gate at each end of its row: without them the end gates see
* open field on one side and a gate on the other, so they etch and stress differently from the
* inner ones, and M1 and M2 would not own an equal share of end gates. Every terminal sits on the
* pair's ptap guard ring (vss): off, and on none of the pair's nets (on tail, their junction and
* gate overlap would move the power-down current, slew and THD by a few per cent). The layout
* draws them; the kit's LVS drops a device whose terminals share one net, and the LVS netlist
* (udamp.layout_checks) leaves them out to match. They take mismatch draws of their own, so a
* seed's Monte Carlo samples differ from those of the cell without them.
XMd1 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XMd2 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
* second stage: PMOS common source at L = 0.5 um: its gate cap on x, with Rz, sets the pole that
* limits PM at the fast corner, so it stays short.
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
* Miller compensation with nulling resistor: x - Rz - cz - Cc - out.
* Rz well above 1/gm9 puts the zero in the left half plane below p2, where it buys phase at the
* fast corner (low rppd, small Cc) and keeps PM after extraction's capacitance on x and n1.
* Cc top plate (TopMetal1) on cz; the Metal5 bottom plate's substrate cap lands on out.
* Cc and Rz are sized for the extracted layout, held by the sign-off to the spec's post-layout
* margin aims (udamp signoff): the layout's C on x, n1 and out costs PM most at the fast corner,
* cold, and UGB at the slow corner, hot. A larger Cc buys PM at every corner and costs UGB; a
* longer Rz moves the zero down and gives UGB back, until the pole of Rz with x's capacitance
* comes down into the crossover and the fast corner's PM falls again. Cc 27 x 27 um with Rz 14 um
* meets both aims (udamp signoff prints the margins); the values before the layout was drawn from
* tiles, Cc 25.5 um and Rz 12 um, fell short of the PM aim at the fast corner, cold.
XRz x cz vss rppd w=0.5u l=14u b=0
XCc cz out cap_cmim w=27u l=27u
* power-down: en low opens the foot switches under M6, M5 and M7 and M6's diode connection
* (XMsw_b), so the pin floats up and the external bias source gives nothing; nbias is pulled to
* vss and x to vdd (M9 off). The current sources leak with Vgs = 0 at hot, fast corners; a foot
* switch lifts their source, so each is held at negative Vgs and under body effect.
* Foot switches at minimum L: the kit's lv NMOS threshold falls with L, so the shortest switch
* leaks least for its on-resistance. The three feet have one current density (W in M6:M5:M7
* ratio), so their drops are equal (a few mV) and the mirror ratios stay as they are.
* Men_n at minimum width: off in power-down with the full supply across it, it leaks by width.
XMen_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* closes M6's diode; carries gate current only, so its overdrive never limits ibias
XMsw_b d6 en nbias vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* stacks the bias diode M6 under the floating pin; full en overdrive carries ibias at 1.08 V
XMfoot_6 s6 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* stacks the tail source M5 under the pair, whose inputs stay driven in power-down
XMfoot_5 s5 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* stacks the output sink M7; out floats to vdd in power-down, so this stack sets the leak
XMfoot_7 s7 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
.ends udamp_ota
