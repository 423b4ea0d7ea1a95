# s07: the reference cell at Ibias = 12 uA (given in the .yaml)
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s07
Ibias: 12u
Gain_dB: 65.3
UGB_MHz: 20.1
PM_deg: 70
P2_MHz: 95.7
Zero_MHz: 75
Ptot_uW: 152.2
