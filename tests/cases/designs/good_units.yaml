# test case for udamp.design: keys in any case, SPICE suffixes with unit words, plain SI numbers
NAME: units
ibias: 20uA
l: 0.5um
WIN: 1.0e-5
wbias: 2um
xin: 2
XOUT: 3.0
wout: 24 um
rz: 3.6kohm
cc: 3pF
cl: 3.0e-12
