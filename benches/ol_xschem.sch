v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ol, drawn: the open-loop bench of benches/ol.cir with the op-amp placed as its symbol (cells/udamp_ota.sym).} -440 -560 0 0 0.4 0.4 {}
T {xschem netlists the hierarchy: the udamp_ota subckt in the deck is cells/udamp_ota.sch beneath the symbol, not cells/udamp_ota.spice.} -440 -520 0 0 0.3 0.3 {}
T {setup.spice (written per run by udamp.views.schematic) holds the corner, temperature and conditions as for ol, and no DUT.} -440 -490 0 0 0.3 0.3 {}
T {Operating point in unity feedback through Lfb 1 GH (DC closed); the AC analysis sees the loop open (in_neg held by Cfb 1 F).} -440 -460 0 0 0.3 0.3 {}
T {Bbias: another block's ibias sink from vref, I = ibias*tanh(headroom/50 mV); Vib is the ibias pin's ammeter.} -440 -430 0 0 0.3 0.3 {}
T {In benches/, xschem finds udamp_ota.sym with the cells folder on its symbol path: xschem --tcl 'append XSCHEM_LIBRARY_PATH :../cells' ol_xschem.sch} -440 -400 0 0 0.3 0.3 {}
C {vsource.sym} -400 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -330 0 0 {name=l_vdd_p sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -270 0 0 {name=g_vdd lab=0}
C {vsource.sym} -280 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -280 -330 0 0 {name=l_vss_p sig_type=std_logic lab=vss}
C {gnd.sym} -280 -270 0 0 {name=g_vss lab=0}
C {vsource.sym} -160 -300 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -160 -330 0 0 {name=l_ven_p sig_type=std_logic lab=en}
C {gnd.sym} -160 -270 0 0 {name=g_ven lab=0}
C {vsource.sym} -40 -300 0 0 {name=Vref value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -40 -330 0 0 {name=l_vref_p sig_type=std_logic lab=vref}
C {gnd.sym} -40 -270 0 0 {name=g_vref lab=0}
C {bsource.sym} 80 -300 0 0 {name=Bbias VAR=i FUNC="\{ibias\}*tanh(v(vref, ibias_src)/0.05)" m=1}
C {lab_pin.sym} 80 -330 0 0 {name=l_bbias_p sig_type=std_logic lab=vref}
C {lab_pin.sym} 80 -270 0 0 {name=l_bbias_m sig_type=std_logic lab=ibias_src}
C {vsource.sym} 200 -300 0 0 {name=Vib value=0 savecurrent=false}
C {lab_pin.sym} 200 -330 0 0 {name=l_vib_p sig_type=std_logic lab=ibias_src}
C {lab_pin.sym} 200 -270 0 0 {name=l_vib_m sig_type=std_logic lab=ibias}
C {vsource.sym} 320 -300 0 0 {name=Vinp value="dc \{vcm\} ac 1" savecurrent=false}
C {lab_pin.sym} 320 -330 0 0 {name=l_vinp_p sig_type=std_logic lab=inp}
C {gnd.sym} 320 -270 0 0 {name=g_vinp lab=0}
C {udamp_ota.sym} 200 0 0 0 {name=Xdut}
C {lab_pin.sym} 100 -40 0 0 {name=l_dut_inp sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 40 0 0 {name=l_dut_inn sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 0 0 1 {name=l_dut_out sig_type=std_logic lab=out}
C {lab_pin.sym} 180 100 0 0 {name=l_dut_ibias sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 100 0 1 {name=l_dut_en sig_type=std_logic lab=en}
C {lab_pin.sym} 200 -100 0 0 {name=l_dut_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 100 0 1 {name=l_dut_vss sig_type=std_logic lab=vss}
C {ind.sym} 440 60 0 0 {name=Lfb value=1G m=1}
C {lab_pin.sym} 440 30 0 0 {name=l_lfb_p sig_type=std_logic lab=out}
C {lab_pin.sym} 440 90 0 0 {name=l_lfb_m sig_type=std_logic lab=inn}
C {capa.sym} 560 60 0 0 {name=Cfb value=1 m=1}
C {lab_pin.sym} 560 30 0 0 {name=l_cfb_p sig_type=std_logic lab=inn}
C {gnd.sym} 560 90 0 0 {name=g_cfb lab=0}
C {capa.sym} 680 60 0 0 {name=CL value=\{cl\} m=1}
C {lab_pin.sym} 680 30 0 0 {name=l_cl_p sig_type=std_logic lab=out}
C {gnd.sym} 680 90 0 0 {name=g_cl lab=0}
C {code_shown.sym} -440 200 0 0 {name=setup only_toplevel=false value=".include setup.spice"}
C {code_shown.sym} -440 280 0 0 {name=ol_control only_toplevel=false value=".control
set num_threads=1
op
let supply_current_a = -i(vdd) + i(vib)
let out_offset_v = v(out) - vcm
echo FIGURE supply_current_a $&supply_current_a
echo FIGURE out_offset_v $&out_offset_v
let out_op_v = v(out)
let in_op_v = v(inp)
echo STATE follow_out_v $&out_op_v
echo STATE follow_in_v $&in_op_v
let ibias_pin_v = v(ibias)
echo STATE ibias_pin_v $&ibias_pin_v
* 1 Hz start: the 1 GH / 1 F loop resonates at 5 uHz, so the loop is open from here up
ac dec 40 1 1e9
let a_ol = v(out)
let a_db = db(a_ol)
let a_deg = 180/pi*cph(a_ol)
meas ac gain_db find a_db at=1
meas ac ugb_hz when a_db=0 fall=1
meas ac phase_at_ugb find a_deg when a_db=0 fall=1
let pm_deg = 180 + phase_at_ugb
echo FIGURE gain_db $&gain_db
echo FIGURE ugb_hz $&ugb_hz
echo FIGURE pm_deg $&pm_deg
* the whole open-loop sweep (frequency, real, imaginary), for the grader's fit of poles and zeros
let h_open_loop = a_ol
wrdata h_open_loop.txt h_open_loop
.endc"}
