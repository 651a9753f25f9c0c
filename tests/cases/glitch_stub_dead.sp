* test case: a dead stand-in (Iref 2 pA throughout): the bench prints iend_na, it does not void the run
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 2p
Rvn VN VSS 1k
Rvdd VDD VSS 1meg
.ends
