# test case for udamp.design: Ibias negative
name: case
Ibias: -20u
L: 0.5u
Win: 10u
Wbias: 2u
Xin: 2
Xout: 4
Wout: 32u
Rz: 2.8k
Cc: 2p
CL: 3p
