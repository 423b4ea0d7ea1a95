* tian: loop gain of the unity-gain follower by Tian's probe (a second, independent way to get
* UGB and PM). The loop is broken between out and in_neg by Vi; two AC runs inject a voltage
* (Vi) and then a current (Ii) at the driver side x = out. With V = v(x) and I = i(Vi):
*   T = -1 / (1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2))
* T is the return ratio (positive at DC for negative feedback); PM = 180 + phase(T) at |T| = 1.
* Checked on the ideal one-pole op-amp tests/cases/ideal_ota.spice against theory (loop gain, UGB,
* PM and supply current: tests/test_benches_run.py::test_bench_method_matches_theory_on_an_ideal_opamp).
.include setup.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* bias: another block's ibias sink, from the vdd level on its own rail. A behavioural source
* I = ibias*tanh(headroom/50 mV), not a PMOS mirror: it gives exactly ibias (the spec's condition)
* at every corner, temperature and mismatch draw once the pin sits 0.25 V below vref, yet like a
* real source it falls to zero as its headroom goes, so a cell that opens its bias path draws
* nothing from it (an ideal source would force an open pin to any voltage). Vib is the pin's
* ammeter: i(Vib) is the current into the ibias pin, wherever the source draws from.
Vref vref 0 {vdd}
Bbias vref ibias_src i = {ibias}*tanh(v(vref, ibias_src)/0.05)
Vib ibias_src ibias 0

Vinp inp 0 dc {vcm}
Xdut inp fb out ibias en vdd vss udamp_ota
CL out 0 {cl}
Vi out fb dc 0 ac 1
Ii 0 out dc 0 ac 0

.control
set num_threads=1
* supply current in true unity feedback: ol's figure from its inductor loop, checked here with
* another meter: what the cell and its bias source draw from the two rails, -i(Vdd) - i(Vref),
* not the pin's ammeter (a Vib reversed in ol would show as 2 ibias of disagreement)
op
let supply_current_a = -i(vdd) - i(vref)
echo FIGURE supply_current_a $&supply_current_a
ac dec 40 1 1e9
let v_vinj = v(out)
let i_vinj = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 1e9
let den = 2*(ac1.i_vinj*v(out) - ac1.v_vinj*i(vi)) + ac1.v_vinj + i(vi)
let t_loop = -1/(1 - 1/den)
let t_db = db(t_loop)
let t_deg = 180/pi*cph(t_loop)
meas ac loop_gain_db find t_db at=1
meas ac ugb_hz when t_db=0 fall=1
meas ac phase_at_ugb find t_deg when t_db=0 fall=1
let pm_deg = 180 + phase_at_ugb
echo FIGURE loop_gain_db $&loop_gain_db
echo FIGURE ugb_hz $&ugb_hz
echo FIGURE pm_deg $&pm_deg
.endc
.end
