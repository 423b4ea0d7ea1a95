* expect: graded
* node names as Magic and xschem write them
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XM6 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM5 a_312_3332.t3 nbias vss vss sg13_lv_nmos w=6u l=4u ng=2 m=1
XM7 out nbias vss vss sg13_lv_nmos w=32u l=4u ng=8 m=1
XM1 net_0 in_neg a_312_3332.t3 vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM2 x in_pos a_312_3332.t3 vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XM3 net_0 net_0 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM4 x net_0 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XM9 out x vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XRz x cz vss rppd w=0.5u l=6u b=0
XCc cz out cap_cmim w=25u l=25u
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsw_b ibias en nbias vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMoff_b nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMoff_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMb1 bus[0] en vss vss sg13_lv_nmos w=1u l=1u
XMb2 n<1> en bus[0] vss sg13_lv_nmos w=1u l=1u
XMb3 vss en n<1> vss sg13_lv_nmos w=1u l=1u
XMb4 a_1000_200# en:1 vss vss sg13_lv_nmos w=1u l=1u
XMb5 en:1 en:1 vss vss sg13_lv_nmos w=1u l=1u
XMb6 gnd_a en vss vss sg13_lv_nmos w=1u l=1u
XMb7 vss en gnd_a vss sg13_lv_nmos w=1u l=1u
XMb8 x-1 en a_1000_200# vss sg13_lv_nmos w=1u l=1u
XMb9 vss en x-1 vss sg13_lv_nmos w=1u l=1u
.ends udamp_ota
