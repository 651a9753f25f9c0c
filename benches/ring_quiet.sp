* quiet-bias bench of delay_stage: the ring of benches/ring.sp and the chain of benches/delay.sp side by side,
* their VBN and VBP lines driven by ideal unity-gain buffers from one delay_bias (100 nA drawn from IBIAS),
* so that no edge moves the lines; a diagnostic deck that no row reads (docs/delay_stage-ring.md)
* prints:
*   tpd_ring_ns   the ring's period / 10, from its 12th to its 20th rising edge on n1
*   tpd_chain_ns  the chain's middle stage, measured as benches/delay.sp measures tpd_ns
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Ib ibias 0 100n
Xbias ibias vbn0 vbp0 vdd 0 delay_bias
Vdd vdd 0 {vdd}
Ebn vbn 0 vbn0 0 1
Ebp vbp 0 vbp0 0 1

* RING
X1 n5 n1 vbn vbp vdd 0 delay_stage
X2 n1 n2 vbn vbp vdd 0 delay_stage
X3 n2 n3 vbn vbp vdd 0 delay_stage
X4 n3 n4 vbn vbp vdd 0 delay_stage
X5 n4 n5 vbn vbp vdd 0 delay_stage
.ic v(n1)=0

* CHAIN
Vin in 0 pulse(0 {vdd} 20n 1n 1n 600n 1200n)
X11 in c1 vbn vbp vdd 0 delay_stage
X12 c1 c2 vbn vbp vdd 0 delay_stage
X13 c2 c3 vbn vbp vdd 0 delay_stage
X14 c3 c4 vbn vbp vdd 0 delay_stage
X15 c4 c5 vbn vbp vdd 0 delay_stage

.control
set num_threads=1
tran 0.2n 14u 0 0.5n
let half = v(vdd)[0] / 2

* each edge's time is preset to an impossible value, so that a missing edge voids the run
let t12 = -1
let t20 = -1
let t2r = -1
let t3f = -1
let t2f = -1
let t3r = -1
meas tran t12 when v(n1)=$&half rise=12
meas tran t20 when v(n1)=$&half rise=20
meas tran t2r when v(c2)=$&half rise=1 from=20n to=621n
meas tran t3f when v(c3)=$&half fall=1 from=20n to=621n
meas tran t2f when v(c2)=$&half fall=1 from=621n to=1200n
meas tran t3r when v(c3)=$&half rise=1 from=621n to=1200n
if t12 < 0 | t20 < 0
  echo "quiet bench: the ring has fewer than 20 rising edges in 14 us"
  quit 1
end
if t2r < 0 | t3f < 0 | t2f < 0 | t3r < 0
  echo "quiet bench: the chain's middle stage lacks an edge"
  quit 1
end

let tpd_ring_ns = (t20 - t12) / 8 / 10 * 1e9
let tpd_chain_ns = ((t3f - t2r) + (t3r - t2f)) / 2 * 1e9
echo "tpd_ring_ns = $&tpd_ring_ns"
echo "tpd_chain_ns = $&tpd_chain_ns"
.endc
.end
