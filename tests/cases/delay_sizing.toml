# a fixed drawing of the delay stage's solver devices for the tests (N = 8)
[sizing]
MSN = { unit = "dn", m = 8, s = 1 }
MSP = { unit = "dp", m = 8, s = 1 }
MCN = { unit = "dnc", m = 14, s = 1 }
MCP = { unit = "dpc", m = 6, s = 1 }
