v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref100n at tt, 27 C: IOUT held at 0.9 V, VDD at 1.8 V} -220 -160 0 0 0.3 0.3 {}
C {iref100n.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -200 0 0 0 {name=Vdd value=1.8}
C {vsource.sym} 250 0 0 0 {name=Vout value=0.9}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -40 0 0 {name=l3 lab=iout}
C {lab_pin.sym} 250 -30 0 0 {name=l4 lab=iout}
C {gnd.sym} 0 80 0 0 {name=l5 lab=GND}
C {gnd.sym} -200 30 0 0 {name=l6 lab=GND}
C {gnd.sym} 250 30 0 0 {name=l7 lab=GND}
