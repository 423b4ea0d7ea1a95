* s17: Rz lengthened 1.5x; at 1.25x it still passes PM
* lab 2 grading case, written by scripts/make_cases.py from cells/udamp_ota.spice
*   XRz: l 14u -> 21u
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XRcas ibias d6 vss rppd w=0.5u l=22u b=0
XM6 d6 nbias s6 vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XM5 tail_src nbias s5 vss sg13_lv_nmos w=24u l=2u ng=6 m=1
XM5_cas tail ibias tail_src vss sg13_lv_nmos w=48u l=1u ng=12 m=1
XM7 out_src nbias s7 vss sg13_lv_nmos w=128u l=2u ng=32 m=1
XM7_cas out ibias out_src vss sg13_lv_nmos w=256u l=1u ng=64 m=1
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XMd1 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XMd2 vss vss vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=21u l=1u ng=6 m=1
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XRz x cz vss rppd w=0.5u l=21u b=0
XCc cz out cap_cmim w=27u l=27u
XMen_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsw_b d6 en nbias vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMfoot_6 s6 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMfoot_5 s5 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMfoot_7 s7 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
.ends udamp_ota
