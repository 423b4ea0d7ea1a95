* A bench-only DUT with the udamp_ota ports whose power-down shunts the ibias pin to vss (Rb, in
* either state of en), as a cell that pulls its bias node down instead of opening it: the pd bench
* must charge it the whole ibias. Otherwise a follower-ready ideal op-amp; vdd draws 1 nA (Rleak).
* A bench element, never a signed-off block.
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
E1 out vss in_pos in_neg 1000
Rb ibias vss 10k
Rleak vdd vss 1.2G
.ends udamp_ota
