* test case: a stand-in for delay_stage whose output is held at VSS: stage 2 never rises
.param vdd=1.8
.subckt delay_bias IBIAS VBN VBP VDD VSS
Rload VDD IBIAS 1meg
Vbn VBN VSS 0.6
Vbp VDD VBP 0.7
.ends
.subckt delay_stage IN OUT VBN VBP VDD VSS
Vout OUT VSS 0
.ends
