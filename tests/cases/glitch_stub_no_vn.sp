* test case: a stand-in without a node VN: the measure of VN fails and must void the run
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 100n
Rvdd VDD VSS 1meg
.ends
