* An ideal one-pole op-amp with the udamp_ota ports, for checking the benches' methods against
* theory: A0 = 1000 (60 dB), pole fp = 1/(2 pi R1 Ctot) = 100 Hz with Ctot = C1 + the bench's 3 pF,
* so UGB = fp * sqrt(A0^2 - 1) = 99.9999 kHz and PM = 180 - atan(sqrt(A0^2 - 1)) = 90.057 deg.
* Supply current: vdd sees exactly 50 uA (Isup). A bench element, never a signed-off block.
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
E1 a vss in_pos in_neg 1000
R1 a out 1k
C1 out vss 1.591549431u
Rb ibias vss 10k
Isup vdd vss 50u
.ends udamp_ota
