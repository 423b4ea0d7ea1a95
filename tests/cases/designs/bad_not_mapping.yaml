# test case for udamp.design: a list, not a mapping
- Win: 10u
- Wout: 32u
