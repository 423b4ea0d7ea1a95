# s03: second stage M9 and output sink M7 both 25 % wider
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s03
Gain_dB: 71.8
UGB_MHz: 40
PM_deg: 101.5
P2_MHz: 56.5
Zero_MHz: 20.6
Ptot_uW: 136.9
