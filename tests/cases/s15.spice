* s15: no power-down: XMen_n, XMen_p, XMsw_b, XMoff_b, XMoff_x, XMfoot_6, XMfoot_5, XMfoot_7 removed, the switches on while enabled as wires (d6 -> nbias, s5 -> vss, s6 -> vss, s7 -> vss), en left unconnected
* lab 2 grading case, written by scripts/make_cases.py from cells/udamp_ota.spice
*   XMen_n: removed
*   XMen_p: removed
*   XMsw_b: removed
*   XMoff_b: removed
*   XMoff_x: removed
*   XMfoot_6: removed
*   XMfoot_5: removed
*   XMfoot_7: removed
*   XRcas: nodes ibias d6 vss -> ibias nbias vss
*   XM6: nodes d6 nbias s6 vss -> nbias nbias vss vss
*   XM5: nodes tail_src nbias s5 vss -> tail_src nbias vss vss
*   XM7: nodes out_src nbias s7 vss -> out_src nbias vss vss
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XRcas ibias nbias vss rppd w=0.5u l=22u b=0
XM6 nbias nbias vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XM5 tail_src nbias vss vss sg13_lv_nmos w=24u l=2u ng=6 m=1
XM5_cas tail ibias tail_src vss sg13_lv_nmos w=48u l=1u ng=12 m=1
XM7 out_src nbias vss vss sg13_lv_nmos w=128u l=2u ng=32 m=1
XM7_cas out ibias out_src vss sg13_lv_nmos w=256u l=1u ng=64 m=1
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XMd1 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XMd2 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XRz x cz vss rppd w=0.5u l=14u b=0
XCc cz out cap_cmim w=27u l=27u
.ends udamp_ota
