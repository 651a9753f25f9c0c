* test case: a stand-in for delay_stage whose delay grows by 1.6e-4 s a second from 12.5 us on, so that
* period 30's tpd of 40 ns is 0.6 % of itself above period 27's, 1.5 us earlier. Its follower (that of
* delay_stub_40ns.sp, 0.902272 ns behind a ramp) tracks w a + (1 - w) b of two matched lines 1 ns apart,
* which on a ramp is line a delayed by a further (1 - w) ns: the weight below gives a delay of
* 38.497728 ns + x + 0.902272 ns with x = 0.6 ns + 1.6e-4 * (t - 14.799 us), 14.799 us being the mean time
* at which stage 3's two edges in period 30 reach its follower
.param vdd=1.8
.subckt delay_bias IBIAS VBN VBP VDD VSS
Rload VDD IBIAS 1meg
Vbn VBN VSS 0.6
Vbp VDD VBP 0.7
.ends
.subckt delay_stage IN OUT VBN VBP VDD VSS
Edrive drive VSS IN VSS 1
Tearly drive VSS early VSS z0=1k td=38.497727828n
Rearly early VSS 1k
Tlate drive VSS late VSS z0=1k td=39.497727828n
Rlate late VSS 1k
Bweight weight VSS V = 0.4 - 1.6e-4 * ((time > 12.5u ? time : 12.5u) - 14.799u) / 1n
Btarget target VSS V = v(weight, VSS) * v(early, VSS) + (1 - v(weight, VSS)) * v(late, VSS)
Bpull pull VSS V = tanh((v(target, VSS) - v(follow, VSS)) / 20m)
Bfollow VSS follow I = 1p * 16e6 * v(pull, VSS) * (2 - v(pull, VSS)^2)
Cfollow follow VSS 1p
Eout OUT VSS VDD follow 1
.ends
