* expect: reject line 3: udamp_ota holds 1000000015 kit devices
* ten levels of ten instances: 10^10 devices, counted without expanding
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
Xl vdd vss lvl9
.ends udamp_ota
.subckt lvl0 a b
XMl a a b b sg13_lv_nmos w=1u l=1u
.ends
.subckt lvl1 a b
Xs0 a b lvl0
Xs1 a b lvl0
Xs2 a b lvl0
Xs3 a b lvl0
Xs4 a b lvl0
Xs5 a b lvl0
Xs6 a b lvl0
Xs7 a b lvl0
Xs8 a b lvl0
Xs9 a b lvl0
.ends
.subckt lvl2 a b
Xs0 a b lvl1
Xs1 a b lvl1
Xs2 a b lvl1
Xs3 a b lvl1
Xs4 a b lvl1
Xs5 a b lvl1
Xs6 a b lvl1
Xs7 a b lvl1
Xs8 a b lvl1
Xs9 a b lvl1
.ends
.subckt lvl3 a b
Xs0 a b lvl2
Xs1 a b lvl2
Xs2 a b lvl2
Xs3 a b lvl2
Xs4 a b lvl2
Xs5 a b lvl2
Xs6 a b lvl2
Xs7 a b lvl2
Xs8 a b lvl2
Xs9 a b lvl2
.ends
.subckt lvl4 a b
Xs0 a b lvl3
Xs1 a b lvl3
Xs2 a b lvl3
Xs3 a b lvl3
Xs4 a b lvl3
Xs5 a b lvl3
Xs6 a b lvl3
Xs7 a b lvl3
Xs8 a b lvl3
Xs9 a b lvl3
.ends
.subckt lvl5 a b
Xs0 a b lvl4
Xs1 a b lvl4
Xs2 a b lvl4
Xs3 a b lvl4
Xs4 a b lvl4
Xs5 a b lvl4
Xs6 a b lvl4
Xs7 a b lvl4
Xs8 a b lvl4
Xs9 a b lvl4
.ends
.subckt lvl6 a b
Xs0 a b lvl5
Xs1 a b lvl5
Xs2 a b lvl5
Xs3 a b lvl5
Xs4 a b lvl5
Xs5 a b lvl5
Xs6 a b lvl5
Xs7 a b lvl5
Xs8 a b lvl5
Xs9 a b lvl5
.ends
.subckt lvl7 a b
Xs0 a b lvl6
Xs1 a b lvl6
Xs2 a b lvl6
Xs3 a b lvl6
Xs4 a b lvl6
Xs5 a b lvl6
Xs6 a b lvl6
Xs7 a b lvl6
Xs8 a b lvl6
Xs9 a b lvl6
.ends
.subckt lvl8 a b
Xs0 a b lvl7
Xs1 a b lvl7
Xs2 a b lvl7
Xs3 a b lvl7
Xs4 a b lvl7
Xs5 a b lvl7
Xs6 a b lvl7
Xs7 a b lvl7
Xs8 a b lvl7
Xs9 a b lvl7
.ends
.subckt lvl9 a b
Xs0 a b lvl8
Xs1 a b lvl8
Xs2 a b lvl8
Xs3 a b lvl8
Xs4 a b lvl8
Xs5 a b lvl8
Xs6 a b lvl8
Xs7 a b lvl8
Xs8 a b lvl8
Xs9 a b lvl8
.ends
