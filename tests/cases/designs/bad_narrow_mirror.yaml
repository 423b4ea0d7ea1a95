# test case for udamp.design: Wmirror by eq. 25 below the kit's minimum width
name: case
Ibias: 20u
L: 0.5u
Win: 10u
Wbias: 2u
Xin: 0.5
Xout: 1
Wout: 0.4u
Rz: 2.8k
Cc: 2p
CL: 3p
