# a fixed drawing of the delay stage's solver devices for the tests (N = 16)
[sizing]
MSN = { unit = "dn", m = 16, s = 1 }
MSP = { unit = "dp", m = 16, s = 1 }
MCN = { unit = "dnc", m = 14, s = 1 }
MCP = { unit = "dpc", m = 6, s = 1 }
