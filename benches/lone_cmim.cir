* lone_cmim: one cap_cmim alone, to check the side the design writer chose for Cc.
* The sides come from the run's overrides (.param cc_w, cc_l); the plates sit at vdd/2.
* cc_f      = Im(admittance) / (2 pi f) from an AC sweep at 1 MHz.
* cc_f_xchk = the charge a transient ramp of 100 mV delivers, over 100 mV (no small-signal model).
.include setup.spice

Vdd vdd 0 {vdd}
Ecm m 0 vdd 0 0.5
Vr p m dc 0 ac 1 pwl(0 0 100n 0.1 200n 0.1)
XCc p q cap_cmim w={cc_w} l={cc_l}
Vi q m 0

.control
set num_threads=1
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, whatever netlist the run holds, and udamp takes no figure from the run
stop after $&tran_points
ac lin 1 1e6 1e6
let cc_f = imag(i(vi)) / (2 * pi * 1e6)
echo FIGURE cc_f $&cc_f
tran 0.5n 200n
meas tran q_c integ i(vi) from=0 to=200n
let cc_f_xchk = q_c / 0.1
echo FIGURE cc_f_xchk $&cc_f_xchk
.endc
.end
