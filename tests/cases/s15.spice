* s15: no power-down: XMen_n, XMen_p, XMsw_b, XMoff_b, XMoff_x removed, M6/M5/M7 gates on ibias directly, en left unconnected
* lab 2 grading case, written by scripts/make_cases.py from cells/udamp_ota.spice
*   XMen_n: removed
*   XMen_p: removed
*   XMsw_b: removed
*   XMoff_b: removed
*   XMoff_x: removed
*   XM6: nodes nbias nbias vss vss -> ibias ibias vss vss
*   XM5: nodes tail nbias vss vss -> tail ibias vss vss
*   XM7: nodes out nbias vss vss -> out ibias vss vss
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XM6 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM5 tail ibias vss vss sg13_lv_nmos w=6u l=4u ng=2 m=1
XM7 out ibias vss vss sg13_lv_nmos w=32u l=4u ng=8 m=1
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XRz x cz vss rppd w=0.5u l=6u b=0
XCc cz out cap_cmim w=25u l=25u
.ends udamp_ota
