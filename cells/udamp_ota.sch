v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {udamp_ota: two-stage Miller op-amp with power-down, IHP SG13G2 lv devices.} 0 -900 0 0 0.4 0.4 {}
T {The schematic view of cells/udamp_ota.spice, device for device (nets by label), written by scripts/make_schematic.py.} 0 -860 0 0 0.3 0.3 {}
T {Netlist: xschem -n -s -q -x --tcl 'set top_is_subckt 1' -o DIR udamp_ota.sch} 0 -830 0 0 0.3 0.3 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=in_pos}
C {ipin.sym} -300 -540 0 0 {name=p2 lab=in_neg}
C {opin.sym} -300 -480 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -420 0 0 {name=p4 lab=ibias}
C {ipin.sym} -300 -360 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rcas w=0.5u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=d6}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=d6}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=s6}
C {lab_pin.sym} 260 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M5 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 sig_type=std_logic lab=tail_src}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 30 0 1 {name=l9 sig_type=std_logic lab=s5}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M5_cas l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l13 sig_type=std_logic lab=tail_src}
C {lab_pin.sym} 740 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M7 l=2u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=out_src}
C {lab_pin.sym} 940 0 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 30 0 1 {name=l17 sig_type=std_logic lab=s7}
C {lab_pin.sym} 980 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7_cas l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=out_src}
C {lab_pin.sym} 1220 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=in_neg}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=in_pos}
C {lab_pin.sym} 260 230 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=Md1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=Md2 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M3 l=1u w=21u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 940 200 0 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M4 l=1u w=21u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 200 0 0 {name=l44 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l48 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=Rz w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 430 0 1 {name=l52 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=Cc model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l53 sig_type=std_logic lab=cz}
C {lab_pin.sym} 480 430 0 1 {name=l54 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=Men_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l55 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 700 400 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=Men_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l59 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 940 400 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Msw_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l63 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 430 0 1 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 400 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Moff_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=Moff_x l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 600 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 600 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=Mfoot_6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l75 sig_type=std_logic lab=s6}
C {lab_pin.sym} 460 600 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 500 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=Mfoot_5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l79 sig_type=std_logic lab=s5}
C {lab_pin.sym} 700 600 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 630 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=Mfoot_7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l83 sig_type=std_logic lab=s7}
C {lab_pin.sym} 940 600 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 630 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l86 sig_type=std_logic lab=vss}
