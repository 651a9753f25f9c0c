* test case: a stand-in for iref100n whose Iref is 100 nA, with a decay of 20 % and 20 us from 1.03 ms
* (last outside +-5 % at 1.03 ms + 20 us * ln 4 = 1.05773 ms, tsettle 37.73 us) and a 10 % bump from
* 1.035 to 1.036 ms that lies inside the decay
.param vdd=1.8
.subckt iref100n VDD VSS IOUT
Bi IOUT VSS I = 100n * (1 + (time > 1.03m ? 0.2 * exp(-(time - 1.03m) / 20u) : 0) + (time > 1.035m && time < 1.036m ? 0.1 : 0))
Rvn VN VSS 1k
Rvdd VDD VSS 1meg
.ends
