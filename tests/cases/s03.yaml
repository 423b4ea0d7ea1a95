# s03: second stage M9 and output sink M7 both 25 % wider (M9 160u, M7 40u)
# lab 2 hand-in design file: Ibias and the Table 5 claims (plain numbers in the units the keys name)
name: s03
Gain_dB: 65.5
UGB_MHz: 35.3
PM_deg: 87.2
P2_MHz: 91.1
Zero_MHz: 59.8
Ptot_uW: 152.2
