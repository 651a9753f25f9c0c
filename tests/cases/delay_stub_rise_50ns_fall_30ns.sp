* test case: the lines of delay_stub_rise_30ns_fall_50ns.sp with the follower on the higher of the two
* instead, so the output falls after the fast line and rises after the slow one: tplh 50 ns, tphl 30 ns
.param vdd=1.8
.subckt delay_bias IBIAS VBN VBP VDD VSS
Rload VDD IBIAS 1meg
Vbn VBN VSS 0.6
Vbp VDD VBP 0.7
.ends
.subckt delay_stage IN OUT VBN VBP VDD VSS
Edrive drive VSS IN VSS 1
Tfast drive VSS fast VSS z0=1k td=29.097727828n
Rfast fast VSS 1k
Tslow drive VSS slow VSS z0=1k td=49.097727828n
Rslow slow VSS 1k
Btarget target VSS V = max(v(fast, VSS), v(slow, VSS))
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Eout OUT VSS VDD follow 1
.ends
