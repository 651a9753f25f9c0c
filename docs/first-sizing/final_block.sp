* Record of the first-sizing run (docs/iref100n-first-sizing.md): the whole block at tt with its op, temperature and supply
* sweeps, as the scratch run used it; the project's own netlist comes from `ditsize netlist`, not from this file.
* iref100n — first transistor-level sizing (scratch deck, /tmp/sizing/final_block.sp)
* Resistorless beta-multiplier after Monga and Halonen, section II, Fig. 1, with a
* self-cascode PMOS mirror (both gates at VP), NMOS cascodes biased at VG, output
* mirror MNO/MNOC and a three-transistor start-up (MS1..MS3).
* Every device is made of identical unit transistors (m parallel x s series):
*   PU pfet W=4 L=16 : MPA, MPB, MPC        m=2 s=2 each        (12 units)
*   PC pfet W=8 L=1  : MPAC, MPBC, MPCC     m=2 s=1 each        ( 6 units)
*   NU nfet W=4 L=16 : MN1 m2, MN3 m1, MN2 m4, MN4 m8, MNO m1, MNOC m2 (18 units)
*   NR nfet W=1 L=7.2: MN5b s1, MN5a s2, MN6b s2, MN6a s2       ( 7 units)
*   N7 nfet W=0.8 L=2: MN7 m1                                   ( 1 unit)
*   PS pfet W=0.42 L=20: MS1 s=16 ; NS nfet W=2 L=1: MS2, MS3   (start-up, 18 units)
* Bench: VDD = 1.8 V, IOUT held at 0.9 V by Vout, Iref = i(Vio).
* Corner: change "tt" on the .lib line (tt ss ff sf fs; tt_mm for mismatch MC).
* Needs .spiceinit with: set ngbehavior=hsa / set ng_nomodcheck (and set rndseed=12345 for MC).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt iref100n VDD VSS IOUT
XMPA_0_0 MPA_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPA_0_1 MPA_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPA_1_0 pa VP MPA_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPA_1_1 pa VP MPA_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPAC_0_0 VN VP pa VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPAC_0_1 VN VP pa VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPB_0_0 MPB_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPB_0_1 MPB_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPB_1_0 pb VP MPB_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPB_1_1 pb VP MPB_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPBC_0_0 VP VP pb VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPBC_0_1 VP VP pb VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPC_0_0 MPC_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPC_0_1 MPC_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPC_1_0 pc VP MPC_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPC_1_1 pc VP MPC_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XMPCC_0_0 VG VP pc VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPCC_0_1 VG VP pc VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMN1_0_0 VN VG na VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN1_0_1 VN VG na VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN3_0_0 na VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN2_0_0 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN2_0_1 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN2_0_2 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN2_0_3 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_0 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_1 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_2 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_3 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_4 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_5 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_6 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN4_0_7 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMN5b_0_0 x5 VG m5 VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN5a_0_0 MN5a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN5a_1_0 m5 VG MN5a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN7_0_0 VG VG x6 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=2 nf=1
XMN6b_0_0 MN6b_s1 VG m6 VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN6b_1_0 x6 VG MN6b_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN6a_0_0 MN6a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMN6a_1_0 m6 VG MN6a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=7.2 nf=1
XMNO_0_0 no VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMNOC_0_0 IOUT VG no VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMNOC_0_1 IOUT VG no VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
XMS1_0_0 MS1_s1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_1_0 MS1_s2 VSS MS1_s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_2_0 MS1_s3 VSS MS1_s2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_3_0 MS1_s4 VSS MS1_s3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_4_0 MS1_s5 VSS MS1_s4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_5_0 MS1_s6 VSS MS1_s5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_6_0 MS1_s7 VSS MS1_s6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_7_0 MS1_s8 VSS MS1_s7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_8_0 MS1_s9 VSS MS1_s8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_9_0 MS1_s10 VSS MS1_s9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_10_0 MS1_s11 VSS MS1_s10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_11_0 MS1_s12 VSS MS1_s11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_12_0 MS1_s13 VSS MS1_s12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_13_0 MS1_s14 VSS MS1_s13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_14_0 MS1_s15 VSS MS1_s14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS1_15_0 X VSS MS1_s15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XMS2_0_0 X VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMS3_0_0 VP X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends iref100n
Vsup vdd 0 1.8
Xb vdd 0 iout iref100n
Vout vo 0 0.9
Vio vo iout 0
.control
set num_threads=1
foreach t -40 -20 0 27 50 70 85
  option temp=$t
  foreach v 1.62 1.8 1.98
    alter vsup dc=$v
    op
    echo RES T=$t VDD=$v Iref=$&i(vio) Idd=$&i(vsup) VP=$&v(xb.vp) VN=$&v(xb.vn) VG=$&v(xb.vg) VDS5=$&v(xb.x5) VDS6=$&v(xb.x6) X=$&v(xb.x)
    destroy all
  end
end
* start-up bench (tight tolerances needed: with defaults the nA current is wrong in .tran)
* .options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear ; Vsup vdd 0 PWL(0 0 10u 1.8) ; tran 0.05u 1m 0 0.5u
quit
.endc
.end
