# s01: the reference cell, unchanged
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s01
Ibias: 10u
Gain_dB: 71.8
UGB_MHz: 19.3
PM_deg: 84.2
P2_MHz: 55.8
Zero_MHz: 21
Ptot_uW: 117
