* lone_rppd: one rppd alone, to check the length the design writer chose for Rz.
* The sides come from the run's overrides (.param rz_w, rz_l). The body sits on vss and the
* resistor at vdd/2, near where Rz sits in the op-amp (on x, above mid-supply): a real body bias.
* rz_ohm      = 10 mV across the resistor over the DC current at the operating point.
* rz_ohm_xchk = 1 / Re(admittance) from an AC sweep at 1 kHz (small signal, not the op current).
.include setup.spice

Vdd vdd 0 {vdd}
Ecm m 0 vdd 0 0.5
Vr p m dc 10m ac 1
XRz p q 0 rppd w={rz_w} l={rz_l} b=0
Vi q m 0

.control
set num_threads=1
op
let rz_ohm = 10e-3 / i(vi)
echo FIGURE rz_ohm $&rz_ohm
ac lin 1 1e3 1e3
let rz_ohm_xchk = 1 / real(i(vi))
echo FIGURE rz_ohm_xchk $&rz_ohm_xchk
.endc
.end
