* test case: the stand-in of delay_stub_swing_inside.sp whose output rises only to 1.61 V, short of the
* 1.62 V it must reach, and falls to 0 V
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
Btarget target VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1.8 / (1.61 - 0) * (v(line, VSS) - (0 + 1.61) / 2)))
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Bout OUT VSS V = 0 + (1.61 - 0) * (1 - v(follow, VSS) / v(VDD, VSS))
.ends
