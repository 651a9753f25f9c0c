* test case: a 6 % step at 1.03 ms that decays in 20 us: just past the 5 % band until
* 1.03 ms + 20 us * ln 1.2 = 1.033646 ms, tsettle 13.65 us
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 100n * (1 + (time > 1.03m ? 0.06 * exp(-(time - 1.03m) / 20u) : 0))
Rvn VN VSS 1k
Rvdd VDD VSS 1meg
.ends
