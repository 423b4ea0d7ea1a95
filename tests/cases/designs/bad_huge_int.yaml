# test case for udamp.design: an int of 400 digits no float holds (OverflowError before)
name: huge
Ibias: 10000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000
l: 0.5um
WIN: 1.0e-5
wbias: 2um
xin: 2
XOUT: 3.0
wout: 24 um
rz: 3.6kohm
cc: 3pF
cl: 3.0e-12
