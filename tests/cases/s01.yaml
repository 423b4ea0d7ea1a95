# s01: the reference cell, unchanged
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s01
Ibias: 10u
Gain_dB: 65.5
UGB_MHz: 17.6
PM_deg: 69.2
P2_MHz: 88.7
Zero_MHz: 62.8
Ptot_uW: 127.5
