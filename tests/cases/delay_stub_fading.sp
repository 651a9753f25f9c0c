* test case: a stand-in for delay_stage that inverts with a gain of 0.5 about VDD / 2 + 0.3 V, after the line
* and follower of delay_stub_40ns.sp: the swing about VDD / 2 goes from 0.75/-0.15 V at stage 1 to
* -0.075/0.375 V at stage 2 and to 0.3375/0.1125 V at stage 3, so stage 2 still crosses 50 % and stage 3
* stays above it
.param vdd=1.8
.subckt delay_bias IBIAS VBN VBP VDD VSS
Rload VDD IBIAS 1meg
Vbn VBN VSS 0.6
Vbp VDD VBP 0.7
.ends
.subckt delay_stage IN OUT VBN VBP VDD VSS
Edrive drive VSS IN VSS 1
Tline drive VSS line VSS z0=1k td=39.097727828n
Rline line VSS 1k
Bpull pull VSS V = tanh((v(line, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Bout OUT VSS V = v(VDD, VSS) / 2 + 0.3 - 0.5 * (v(follow, VSS) - v(VDD, VSS) / 2)
.ends
