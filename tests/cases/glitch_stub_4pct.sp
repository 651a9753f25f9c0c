* test case: a 4 % decay from 1.03 ms, never outside +-5 % of Iref(3 ms): tsettle 0
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 100n * (1 + (time > 1.03m ? 0.04 * exp(-(time - 1.03m) / 20u) : 0))
Rvn VN VSS 1k
Rvdd VDD VSS 1meg
.ends
