* expect: reject line 2: a title line must be a comment
My two stage opamp
* udamp_ota: two-stage Miller op-amp with power-down, IHP SG13G2 lv devices.
* Ports: in_pos in_neg out ibias en vdd vss. ibias takes an external 10 uA sink current
* (current flows into the pin); en at vdd = on, en at vss = off.
* Device names follow the seed lab (M1..M9, Cc, Rz). No M8: the seed lab has none either.
* Sizing notes (tt, 27 C, measured in ngspice; see README "Design"):
* - lv NMOS gds/Id is set by DIBL: intrinsic gain ~30 at L=1u, ~45 at L=4u in weak inversion,
*   so the pair and the current sources use L=4u; that alone buys ~6 dB per stage.
* - lv PMOS fingers stay at or below 4 um: a single 32 um finger simulates at a fifth of the
*   current of two 16 um fingers in the kit's PSP model, so wide devices are split with ng.
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
* bias: diode M6 takes ibias (through XMsw_b); M5 (tail, 1.5x) and M7 (output sink, 8x) mirror it
XM6 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=4u ng=2 m=1
XM7 out nbias vss vss sg13_lv_nmos w=32u l=4u ng=8 m=1
* first stage: NMOS pair (weak inversion, gm/Id ~ 17), PMOS mirror; x is its output
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
* second stage: PMOS common source, 80 uA, gm ~ 1.4 mS puts p2 near 3x UGB into 3 pF
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
* Miller compensation with nulling resistor: x - Rz - cz - Cc - out.
* Rz (~3.5 kohm) is above 1/gm9, so the zero sits in the left half plane near p2.
* Cc top plate (TopMetal1) on cz; the Metal5 bottom plate's substrate cap lands on out.
XRz x cz vss rppd w=0.5u l=6u b=0
XCc cz out cap_cmim w=25u l=25u
* power-down: en low opens the bias path at the pin (XMsw_b), so the external bias source gives
* nothing, pulls nbias (every NMOS source gate) to vss and x to vdd (M9 off).
* XMsw_b at minimum L: the kit's lv NMOS threshold falls with L, so for the same drop at 10 uA a
* longer switch leaks more with en low, not less; 2u wide keeps the drop a few tens of mV at the
* slow corner, where nbias sits highest. The drop only costs the bias source headroom: M6 alone
* sets nbias.
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsw_b ibias en nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends udamp_ota
