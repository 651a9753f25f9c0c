* delay_stage: coupling between consecutive chain nodes against grounded wiring, tt, 27 C
* The five-stage chain of benches/delay.sp, run from the project root on the netlist of `ditsize netlist`:
* once bare, once with 2 fF from every node to ground, once with 1 fF between every stage's IN and OUT.
* Prints the grounded capacitance that moves the delay as far as 1 fF of IN-OUT coupling does.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/delay_stage/delay_stage.ngspice.spice
.param vdd=1.8
.temp 27
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Ib ibias 0 100n
Xbias ibias vbn vbp vdd 0 delay_bias
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 20n 1n 1n 600n 1200n)
X1 in n1 vbn vbp vdd 0 delay_stage
X2 n1 n2 vbn vbp vdd 0 delay_stage
X3 n2 n3 vbn vbp vdd 0 delay_stage
X4 n3 n4 vbn vbp vdd 0 delay_stage
X5 n4 n5 vbn vbp vdd 0 delay_stage

* grounded wiring
Cg1 n1 0 1a
Cg2 n2 0 1a
Cg3 n3 0 1a
Cg4 n4 0 1a
Cg5 n5 0 1a

* each stage's IN-OUT coupling
Cc1 in n1 1a
Cc2 n1 n2 1a
Cc3 n2 n3 1a
Cc4 n3 n4 1a
Cc5 n4 n5 1a

.control
set num_threads=1
let tpd = vector(3)
let k = 0
while k < 3
  if k = 1
    alter cg1 2f
    alter cg2 2f
    alter cg3 2f
    alter cg4 2f
    alter cg5 2f
  end
  if k = 2
    alter cg1 1a
    alter cg2 1a
    alter cg3 1a
    alter cg4 1a
    alter cg5 1a
    alter cc1 1f
    alter cc2 1f
    alter cc3 1f
    alter cc4 1f
    alter cc5 1f
  end
  tran 0.2n 1200n 0 0.5n
  meas tran t2r when v(n2)=0.9 rise=1 from=20n to=621n
  meas tran t3f when v(n3)=0.9 fall=1 from=20n to=621n
  meas tran t2f when v(n2)=0.9 fall=1 from=621n to=1200n
  meas tran t3r when v(n3)=0.9 rise=1 from=621n to=1200n
  let tpd_ns = (t3f - t2r + t3r - t2f) / 2 * 1e9
  echo "coupling run $&k: tpd = $&tpd_ns ns"
  let const.tpd[k] = tpd_ns
  let k = k + 1
end
setplot const
let grounded_ns_per_ff = (tpd[1] - tpd[0]) / 2
let coupled_ns = tpd[2] - tpd[0]
let weight = coupled_ns / grounded_ns_per_ff
let bare = tpd[0]
let grounded = tpd[1]
let coupled = tpd[2]
echo "coupling: bare $&bare ns, 2 fF grounded $&grounded ns, 1 fF IN-OUT $&coupled ns"
echo "coupling: 1 fF of IN-OUT coupling acts as $&weight fF grounded on a node"
.endc
.end
