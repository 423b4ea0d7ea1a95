* expect: reject line 4: udamp_ota holds 3368421 subckt instances once every subckt is expanded: at most 1600
* five levels of twenty instances of subckts with no device: 3.4 million instances, counted
* before any walk over them
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XM6 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM5 tail nbias vss vss sg13_lv_nmos w=6u l=4u ng=2 m=1
XM7 out nbias vss vss sg13_lv_nmos w=32u l=4u ng=8 m=1
XM1 n1 in_neg tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM2 x in_pos tail vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM3 n1 n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM4 x n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XRz x cz vss rppd w=0.5u l=6u b=0
XCc cz out cap_cmim w=25u l=25u
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsw_b ibias en nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xempty vss e5
.ends udamp_ota
.subckt e0 a
.ends e0
.subckt e1 a
Xe0 a e0
Xe1 a e0
Xe2 a e0
Xe3 a e0
Xe4 a e0
Xe5 a e0
Xe6 a e0
Xe7 a e0
Xe8 a e0
Xe9 a e0
Xe10 a e0
Xe11 a e0
Xe12 a e0
Xe13 a e0
Xe14 a e0
Xe15 a e0
Xe16 a e0
Xe17 a e0
Xe18 a e0
Xe19 a e0
.ends e1
.subckt e2 a
Xe0 a e1
Xe1 a e1
Xe2 a e1
Xe3 a e1
Xe4 a e1
Xe5 a e1
Xe6 a e1
Xe7 a e1
Xe8 a e1
Xe9 a e1
Xe10 a e1
Xe11 a e1
Xe12 a e1
Xe13 a e1
Xe14 a e1
Xe15 a e1
Xe16 a e1
Xe17 a e1
Xe18 a e1
Xe19 a e1
.ends e2
.subckt e3 a
Xe0 a e2
Xe1 a e2
Xe2 a e2
Xe3 a e2
Xe4 a e2
Xe5 a e2
Xe6 a e2
Xe7 a e2
Xe8 a e2
Xe9 a e2
Xe10 a e2
Xe11 a e2
Xe12 a e2
Xe13 a e2
Xe14 a e2
Xe15 a e2
Xe16 a e2
Xe17 a e2
Xe18 a e2
Xe19 a e2
.ends e3
.subckt e4 a
Xe0 a e3
Xe1 a e3
Xe2 a e3
Xe3 a e3
Xe4 a e3
Xe5 a e3
Xe6 a e3
Xe7 a e3
Xe8 a e3
Xe9 a e3
Xe10 a e3
Xe11 a e3
Xe12 a e3
Xe13 a e3
Xe14 a e3
Xe15 a e3
Xe16 a e3
Xe17 a e3
Xe18 a e3
Xe19 a e3
.ends e4
.subckt e5 a
Xe0 a e4
Xe1 a e4
Xe2 a e4
Xe3 a e4
Xe4 a e4
Xe5 a e4
Xe6 a e4
Xe7 a e4
Xe8 a e4
Xe9 a e4
Xe10 a e4
Xe11 a e4
Xe12 a e4
Xe13 a e4
Xe14 a e4
Xe15 a e4
Xe16 a e4
Xe17 a e4
Xe18 a e4
Xe19 a e4
.ends e5
