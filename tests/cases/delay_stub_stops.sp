* test case: the stand-in of delay_stub_40ns.sp whose follower is sent to VDD (its output to VSS) from 14.4 us:
* in period 29 stage 2 falls at about 14.386 us, and stage 3, which would rise 40 ns later, turns back at
* about 0.48 V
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
Btarget target VSS V = time < 14.4u ? v(line, VSS) : v(VDD, VSS)
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Eout OUT VSS VDD follow 1
.ends
