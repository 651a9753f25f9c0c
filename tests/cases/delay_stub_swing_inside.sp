* test case: the stand-in of delay_stub_40ns.sp whose output swings from 0.17 to 1.63 V, inside 10 % of both
* rails. Its line is scaled by 1.8 / 1.46 about VDD / 2 and clipped to the rails, so that an input of that
* swing or more gives the follower a full swing; on a ramp the 50 % points, and so the 40 ns, stay.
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
Btarget target VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1.8 / (1.63 - 0.17) * (v(line, VSS) - (0.17 + 1.63) / 2)))
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Bout OUT VSS V = 0.17 + (1.63 - 0.17) * (1 - v(follow, VSS) / v(VDD, VSS))
.ends
