# s01: the reference cell, unchanged
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s01
Ibias: 10u
Gain_dB: 71.8
UGB_MHz: 19
PM_deg: 77
P2_MHz: 59.9
Zero_MHz: 27.4
Ptot_uW: 117
