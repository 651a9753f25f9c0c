* test case: a stand-in for delay_stage with tplh 30 ns and tphl 50 ns: the follower of delay_stub_40ns.sp
* (16 mV/ns, 0.902272 ns behind a ramp) on the lower of two matched lines of 29.097728 ns and 49.097728 ns.
* On a rising input the lower line is the slow one, on a falling input the fast one, so the output falls
* after the slow line and rises after the fast one.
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
Btarget target VSS V = min(v(fast, VSS), v(slow, VSS))
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Eout OUT VSS VDD follow 1
.ends
