* test case: a stand-in for delay_stage whose delay is 40 ns on both edges: a matched lossless line of
* 39.097728 ns, then a follower that slews at 16 mV/ns as the real stage does (rail to rail in 112.5 ns)
* it pulls at 16 mV/ns times g = tanh x (2 - tanh^2 x), x being its distance from the line over 20 mV, so it
* slews at 16 mV/ns after stage 1's fast edge and trails a ramp of that slope by the x where g = 1
* (tanh x = 0.618034, x = 1.5 ln phi): 0.902272 ns. Being a loop, it forgets the solver's error where an edge
* starts, which a plain slew or RC carries to its 50 % point under the bench's reltol and 2 ns steps.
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
Eout OUT VSS VDD follow 1
.ends
