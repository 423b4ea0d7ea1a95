# s07: the reference cell at Ibias = 12 uA (given in the .yaml)
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s07
Ibias: 12u
Gain_dB: 71.2
UGB_MHz: 25.9
PM_deg: 82.2
P2_MHz: 58.7
Zero_MHz: 21
Ptot_uW: 142.2
