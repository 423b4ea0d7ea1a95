* expect: graded
* a small extracted netlist (parasitics mode): R, C, a metal island only C touches
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
X0 out.t1 in_pos.t0 vss.t2 vss.t1 sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X1 out.t0 en.t0 vdd.t1 vdd.t0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X2 out.t2 ibias.t0 vss.t3 rppd l=2u w=0.5u
X3 in_neg out.t3 cap_cmim l=5u w=5u
R0 out out.t0 12.5
R1 out out.t1 3.1
R2 out out.t2 0.8
R3 out out.t3 1.2
R4 in_pos in_pos.t0 30.9197
R5 en en.t0 45.8541
R6 ibias ibias.t0 22
R7 vss vss.t1 0.5
R8 vss vss.t2 0.5
R9 vss vss.t3 0.7
R10 vdd vdd.t0 0.4
R11 vdd vdd.t1 0.4
C0 in_neg a_1000_200# 0.00272f
C1 ibias a_1000_200# 0.0156f
C2 out en 0.10347f
C3 vdd en 0
.ends udamp_ota
