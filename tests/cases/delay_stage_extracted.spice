* delay_stage, extracted by Magic
.subckt delay_stage IN OUT VBN VBP VDD VSS
X0 sn VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 OUT IN sn VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X2 OUT IN sp VDD sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X3 sp VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X4 VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X5 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
Cw0 IN OUT 2.5e-16
Cw1 IN VDD 3e-16
Cw2 IN VSS 4.5e-16
Cw3 OUT VBN 2e-16
Cw4 OUT VDD 8.5e-16
Cw5 OUT VSS
+ 1.2f
Cw6 VBN VSS 5e-16
Cw7 VSS sn 1.5e-15
Cw8 VDD sp 2f
Cw9 sn sp 1e-16
Cw10 VBP sp 3e-16
.ends delay_stage
