# s07: the reference cell at Ibias = 12 uA (given in the .yaml)
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s07
Ibias: 12u
Gain_dB: 71.2
UGB_MHz: 23.5
PM_deg: 77.4
P2_MHz: 62.9
Zero_MHz: 27.7
Ptot_uW: 142.2
