* Record of the resize run (docs/iref100n-first-sizing.md, section 8, candidate C7): the whole block with its op,
* temperature and supply sweeps, as the scratch run used it; the project's netlist comes from `ditsize netlist`.
* iref100n resize candidate C7 (scratch, /tmp/resize): op/temperature/supply bench, corner on the .lib line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt iref100n VDD VSS IOUT
XMPA_0_0 MPA_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_1_0 MPA_s2 VP MPA_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_2_0 MPA_s3 VP MPA_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_3_0 pa VP MPA_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_0_1 MPA_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_1_1 MPA_s2 VP MPA_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_2_1 MPA_s3 VP MPA_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPA_3_1 pa VP MPA_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPAC_0_0 VN VP pa VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPAC_0_1 VN VP pa VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPB_0_0 MPB_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_1_0 MPB_s2 VP MPB_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_2_0 MPB_s3 VP MPB_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_3_0 pb VP MPB_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_0_1 MPB_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_1_1 MPB_s2 VP MPB_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_2_1 MPB_s3 VP MPB_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPB_3_1 pb VP MPB_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPBC_0_0 VP VP pb VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPBC_0_1 VP VP pb VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPC_0_0 MPC_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_1_0 MPC_s2 VP MPC_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_2_0 MPC_s3 VP MPC_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_3_0 pc VP MPC_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_0_1 MPC_s1 VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_1_1 MPC_s2 VP MPC_s1 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_2_1 MPC_s3 VP MPC_s2 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPC_3_1 pc VP MPC_s3 VDD sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1
XMPCC_0_0 VG VP pc VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMPCC_0_1 VG VP pc VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
XMN1_0_0 VN VG na VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN3_0_0 MN3_s1 VN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN3_1_0 na VN MN3_s1 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN2_0_0 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN2_0_1 VP VG nb VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN4_0_0 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN4_0_1 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN4_0_2 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN4_0_3 nb VN x5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMN5b_0_0 MN5b_s1 VG m5 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5b_1_0 x5 VG MN5b_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5b_0_1 MN5b_s1 VG m5 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5b_1_1 x5 VG MN5b_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_0_0 MN5a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_1_0 MN5a_s2 VG MN5a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_2_0 MN5a_s3 VG MN5a_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_3_0 m5 VG MN5a_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_0_1 MN5a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_1_1 MN5a_s2 VG MN5a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_2_1 MN5a_s3 VG MN5a_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN5a_3_1 m5 VG MN5a_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN7_0_0 MN7_s1 VG x6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_1_0 MN7_s2 VG MN7_s1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_2_0 MN7_s3 VG MN7_s2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_3_0 MN7_s4 VG MN7_s3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_4_0 MN7_s5 VG MN7_s4 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_5_0 MN7_s6 VG MN7_s5 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_6_0 VG VG MN7_s6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_0_1 MN7_s1 VG x6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_1_1 MN7_s2 VG MN7_s1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_2_1 MN7_s3 VG MN7_s2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_3_1 MN7_s4 VG MN7_s3 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_4_1 MN7_s5 VG MN7_s4 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_5_1 MN7_s6 VG MN7_s5 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN7_6_1 VG VG MN7_s6 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=2.0 nf=1
XMN6b_0_0 MN6b_s1 VG m6 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_1_0 MN6b_s2 VG MN6b_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_2_0 MN6b_s3 VG MN6b_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_3_0 MN6b_s4 VG MN6b_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_4_0 x6 VG MN6b_s4 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_0_1 MN6b_s1 VG m6 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_1_1 MN6b_s2 VG MN6b_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_2_1 MN6b_s3 VG MN6b_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_3_1 MN6b_s4 VG MN6b_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6b_4_1 x6 VG MN6b_s4 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_0_0 MN6a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_1_0 MN6a_s2 VG MN6a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_2_0 MN6a_s3 VG MN6a_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_3_0 MN6a_s4 VG MN6a_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_4_0 m6 VG MN6a_s4 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_0_1 MN6a_s1 VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_1_1 MN6a_s2 VG MN6a_s1 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_2_1 MN6a_s3 VG MN6a_s2 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_3_1 MN6a_s4 VG MN6a_s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMN6a_4_1 m6 VG MN6a_s4 VSS sky130_fd_pr__nfet_01v8 W=1 L=12.790000000000001 nf=1
XMNO_0_0 MNO_s1 VN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMNO_1_0 no VN MNO_s1 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
XMNOC_0_0 IOUT VG no VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1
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
foreach t -40 -27.5 -15 -2.5 10 22.5 27 35 47.5 60 72.5 85
  option temp=$t
  foreach v 1.62 1.8 1.98
    alter vsup dc=$v
    op
    echo RES T=$t VDD=$v Iref=$&i(vio) Idd=$&i(vsup) VP=$&v(xb.vp) VN=$&v(xb.vn) VG=$&v(xb.vg) VDS5=$&v(xb.x5) VDS6=$&v(xb.x6) X=$&v(xb.x)
    destroy all
  end
end
quit
.endc
.end
