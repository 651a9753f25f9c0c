* test case: a stand-in for iref100n that sinks 100 nA at IOUT, for the joined bench
.subckt iref100n VDD VSS IOUT
Bout IOUT VSS I = 100n
Rvdd VDD VSS 1meg
.ends
