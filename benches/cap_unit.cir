* cap_unit: one square cap_cmim unit of a cap tile, its capacitance by two independent methods.
* The side comes from the run's overrides (.param cap_side_m, udamp.tile.capsim); the corner and
* temperature from setup.spice. Each method has its own instance, so neither sees the other's source;
* both bottom plates sit at vdd/2, as the lone_cmim bench's (the kit's MIM model has no voltage term).
* cap_unit_f      = Im(I) / (2 pi f V): AC admittance at 1 MHz, 1 V across the unit.
* cap_unit_tran_f = I dt / dV: a constant 1 uA charging the unit, read between 2 ns and 12 ns
*                   (a large-signal charge balance, no small-signal model).
.include setup.spice

Vdd vdd 0 {vdd}
Ecm m 0 vdd 0 0.5

* AC: the source drives the top plate (first node, TopMetal1); Vac_i is the bottom plate's ammeter
Vac ta m dc 0 ac 1
XCac ta ba cap_cmim w={cap_side_m} l={cap_side_m}
Vac_i ba m 0

* transient: the current rises from 0 within 1 ns, so the operating point holds both plates at
* vdd/2, then stays at 1 uA (the unit's leak through .option rshunt is 1e-6 of it)
Itr m tt pwl(0 0 1n 1u)
XCtr tt m cap_cmim w={cap_side_m} l={cap_side_m}

.control
set num_threads=1
* a transient point budget (a count, from the spec's grading section): an analysis that reaches
* it stops there, and udamp takes no figure from the run
stop after $&tran_points
ac lin 1 1e6 1e6
let cap_unit_f = imag(i(vac_i)) / (2 * pi * 1e6 * 1)
echo FIGURE cap_unit_f $&cap_unit_f
* 10 ps steps: 1200 points; the ramp is linear, so reading between points is exact
tran 10p 12n 0 10p
meas tran v_start find v(tt) at=2n
meas tran v_end find v(tt) at=12n
let cap_unit_tran_f = 1e-6 * (12e-9 - 2e-9) / (v_end - v_start)
echo FIGURE cap_unit_tran_f $&cap_unit_tran_f
.endc
.end
