# test case for udamp.design: not YAML
Win: [10u
Wout: 32u
