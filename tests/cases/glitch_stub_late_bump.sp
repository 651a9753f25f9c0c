* test case: the decay of glitch_stub_decay.sp with the 10 % bump moved to 1.20..1.21 ms, after the
* decay: the last time outside +-5 % is the bump's end (tsettle 190 us), so the later of the two exits counts
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 100n * (1 + (time > 1.03m ? 0.2 * exp(-(time - 1.03m) / 20u) : 0) + (time > 1.2m && time < 1.21m ? 0.1 : 0))
Rvn VN VSS 1k
Rvdd VDD VSS 1meg
.ends
