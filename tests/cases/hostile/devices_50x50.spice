* expect: reject line 3: udamp_ota holds 2515 kit devices
* a subckt of 50 devices instantiated 50 times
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
Xb0 vdd vss block50
Xb1 vdd vss block50
Xb2 vdd vss block50
Xb3 vdd vss block50
Xb4 vdd vss block50
Xb5 vdd vss block50
Xb6 vdd vss block50
Xb7 vdd vss block50
Xb8 vdd vss block50
Xb9 vdd vss block50
Xb10 vdd vss block50
Xb11 vdd vss block50
Xb12 vdd vss block50
Xb13 vdd vss block50
Xb14 vdd vss block50
Xb15 vdd vss block50
Xb16 vdd vss block50
Xb17 vdd vss block50
Xb18 vdd vss block50
Xb19 vdd vss block50
Xb20 vdd vss block50
Xb21 vdd vss block50
Xb22 vdd vss block50
Xb23 vdd vss block50
Xb24 vdd vss block50
Xb25 vdd vss block50
Xb26 vdd vss block50
Xb27 vdd vss block50
Xb28 vdd vss block50
Xb29 vdd vss block50
Xb30 vdd vss block50
Xb31 vdd vss block50
Xb32 vdd vss block50
Xb33 vdd vss block50
Xb34 vdd vss block50
Xb35 vdd vss block50
Xb36 vdd vss block50
Xb37 vdd vss block50
Xb38 vdd vss block50
Xb39 vdd vss block50
Xb40 vdd vss block50
Xb41 vdd vss block50
Xb42 vdd vss block50
Xb43 vdd vss block50
Xb44 vdd vss block50
Xb45 vdd vss block50
Xb46 vdd vss block50
Xb47 vdd vss block50
Xb48 vdd vss block50
Xb49 vdd vss block50
.ends udamp_ota
.subckt block50 a b
XMb0 a a b b sg13_lv_nmos w=1u l=1u
XMb1 a a b b sg13_lv_nmos w=1u l=1u
XMb2 a a b b sg13_lv_nmos w=1u l=1u
XMb3 a a b b sg13_lv_nmos w=1u l=1u
XMb4 a a b b sg13_lv_nmos w=1u l=1u
XMb5 a a b b sg13_lv_nmos w=1u l=1u
XMb6 a a b b sg13_lv_nmos w=1u l=1u
XMb7 a a b b sg13_lv_nmos w=1u l=1u
XMb8 a a b b sg13_lv_nmos w=1u l=1u
XMb9 a a b b sg13_lv_nmos w=1u l=1u
XMb10 a a b b sg13_lv_nmos w=1u l=1u
XMb11 a a b b sg13_lv_nmos w=1u l=1u
XMb12 a a b b sg13_lv_nmos w=1u l=1u
XMb13 a a b b sg13_lv_nmos w=1u l=1u
XMb14 a a b b sg13_lv_nmos w=1u l=1u
XMb15 a a b b sg13_lv_nmos w=1u l=1u
XMb16 a a b b sg13_lv_nmos w=1u l=1u
XMb17 a a b b sg13_lv_nmos w=1u l=1u
XMb18 a a b b sg13_lv_nmos w=1u l=1u
XMb19 a a b b sg13_lv_nmos w=1u l=1u
XMb20 a a b b sg13_lv_nmos w=1u l=1u
XMb21 a a b b sg13_lv_nmos w=1u l=1u
XMb22 a a b b sg13_lv_nmos w=1u l=1u
XMb23 a a b b sg13_lv_nmos w=1u l=1u
XMb24 a a b b sg13_lv_nmos w=1u l=1u
XMb25 a a b b sg13_lv_nmos w=1u l=1u
XMb26 a a b b sg13_lv_nmos w=1u l=1u
XMb27 a a b b sg13_lv_nmos w=1u l=1u
XMb28 a a b b sg13_lv_nmos w=1u l=1u
XMb29 a a b b sg13_lv_nmos w=1u l=1u
XMb30 a a b b sg13_lv_nmos w=1u l=1u
XMb31 a a b b sg13_lv_nmos w=1u l=1u
XMb32 a a b b sg13_lv_nmos w=1u l=1u
XMb33 a a b b sg13_lv_nmos w=1u l=1u
XMb34 a a b b sg13_lv_nmos w=1u l=1u
XMb35 a a b b sg13_lv_nmos w=1u l=1u
XMb36 a a b b sg13_lv_nmos w=1u l=1u
XMb37 a a b b sg13_lv_nmos w=1u l=1u
XMb38 a a b b sg13_lv_nmos w=1u l=1u
XMb39 a a b b sg13_lv_nmos w=1u l=1u
XMb40 a a b b sg13_lv_nmos w=1u l=1u
XMb41 a a b b sg13_lv_nmos w=1u l=1u
XMb42 a a b b sg13_lv_nmos w=1u l=1u
XMb43 a a b b sg13_lv_nmos w=1u l=1u
XMb44 a a b b sg13_lv_nmos w=1u l=1u
XMb45 a a b b sg13_lv_nmos w=1u l=1u
XMb46 a a b b sg13_lv_nmos w=1u l=1u
XMb47 a a b b sg13_lv_nmos w=1u l=1u
XMb48 a a b b sg13_lv_nmos w=1u l=1u
XMb49 a a b b sg13_lv_nmos w=1u l=1u
.ends block50
