* A bench-only DUT with the udamp_ota ports that opens its bias path in power-down: Bb loads the
* ibias pin like a 10 kohm to vss while en is above vdd/2 and takes nothing below. The pd bench
* must charge it only what vdd gives (1 nA, Rleak), nothing of ibias. Otherwise as
* bias_shunt_ota.spice. A bench element, never a signed-off block.
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
E1 out vss in_pos in_neg 1000
Bb ibias vss i = v(en, vss) > v(vdd, vss)/2 ? v(ibias, vss)/10k : 0
Rleak vdd vss 1.2G
.ends udamp_ota
