# test case for udamp.design: Rz below the shortest rppd (and not 0)
name: case
Ibias: 20u
L: 0.5u
Win: 10u
Wbias: 2u
Xin: 2
Xout: 4
Wout: 32u
Rz: 300
Cc: 2p
CL: 3p
