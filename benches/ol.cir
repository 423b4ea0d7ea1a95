* ol: open-loop DC gain, UGB, phase margin and supply current, the seed lab's way (section 6.2):
* the operating point is set in unity feedback through a very large inductor (DC closed),
* and the AC analysis sees the loop open (in_neg held by 1 F to ground).
* setup.spice (written per run by udamp) holds the corner, temperature, conditions and the DUT.
* STATE follow_out_v / follow_in_v: out and in_pos at the operating point, where the DC loop makes
*   the cell a follower; what the bench saw, not figures: udamp's validity rule
*   (src/udamp/validity.py) takes no gain, UGB or PM from a loop that does not hold out at in_pos
*   (a latched output's small-signal gain is not the amplifier's).
* STATE ibias_pin_v: the ibias pin's voltage at the operating point, with ibias flowing in (udamp
*   model takes it for the behavioural model's pin).
.include setup.spice

* supplies: Vdd feeds the DUT alone. supply_current_a counts every current the cell takes, as the
* manual's Ptot counts its Ibias: -i(Vdd) plus the current into the ibias pin (Vib, below).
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

Vinp inp 0 dc {vcm} ac 1
Lfb out inn 1G
Cfb inn 0 1
Xdut inp inn out ibias en vdd vss udamp_ota
CL out 0 {cl}

.control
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
.endc
.end
