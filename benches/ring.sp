* ring bench of delay_stage: five stages in a ring after one delay_bias, 100 nA drawn from IBIAS
* prints the ring's steady oscillation on n1, from its 12th to its 20th rising edge at 50 % of VDD:
*   period_ns    mean period of those eight cycles
*   freq_mhz     1 / period
*   tpd_ring_ns  period / 10, the delay of one stage (an edge goes round the ring twice a period)
* also prints first_ns and last_ns, the first and last of the eight periods (no row judges them)
* n1 is held at VSS for the operating point only, by .ic, and runs free from time zero
* the first edges pull VBN and VBP, which settle back over about ten cycles, so the count starts at the 12th edge
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Ib ibias 0 100n
Xbias ibias vbn vbp vdd 0 delay_bias
Vdd vdd 0 {vdd}
X1 n5 n1 vbn vbp vdd 0 delay_stage
X2 n1 n2 vbn vbp vdd 0 delay_stage
X3 n2 n3 vbn vbp vdd 0 delay_stage
X4 n3 n4 vbn vbp vdd 0 delay_stage
X5 n4 n5 vbn vbp vdd 0 delay_stage
.ic v(n1)=0
.control
set num_threads=1
tran 0.2n 14u 0 0.5n
let tend = time[length(time) - 1]
if abs(tend - 14u) > 1n
  echo "ring bench: the transient does not end at 14 us"
  quit 1
end
let half = v(vdd)[0] / 2

* each edge's time is preset to an impossible value, so that a missing edge voids the run
let t12 = -1
let t13 = -1
let t19 = -1
let t20 = -1
meas tran t12 when v(n1)=$&half rise=12
meas tran t13 when v(n1)=$&half rise=13
meas tran t19 when v(n1)=$&half rise=19
meas tran t20 when v(n1)=$&half rise=20
if t12 < 0
  echo "ring bench: n1 has fewer than 12 rising edges in 14 us"
  quit 1
end
if t20 < 0
  echo "ring bench: n1 has fewer than 20 rising edges in 14 us"
  quit 1
end

* the first and last cycle must agree, or the ring has not settled
let first = t13 - t12
let last = t20 - t19
if abs(last / first - 1) > 0.005
  echo "ring bench: the period moves from $&first s to $&last s over the measured cycles"
  quit 1
end

* every node must swing to within 10 % of both rails, or the stages are not switching
foreach node n1 n2 n3 n4 n5
  let low_$node = -1
  let high_$node = -1
  meas tran low_$node min v($node) from=$&t12 to=$&t20
  meas tran high_$node max v($node) from=$&t12 to=$&t20
  let low = low_$node
  let high = high_$node
  if low < -0.1 * v(vdd)[0]
    echo "ring bench: $node has no minimum"
    quit 1
  end
  if low > 0.1 * v(vdd)[0]
    echo "ring bench: $node falls only to $&low V"
    quit 1
  end
  if high < 0.9 * v(vdd)[0]
    echo "ring bench: $node rises only to $&high V"
    quit 1
  end
end

let period = (t20 - t12) / 8
let period_ns = period * 1e9
let freq_mhz = 1 / period / 1e6
let tpd_ring_ns = period_ns / 10
let first_ns = first * 1e9
let last_ns = last * 1e9
echo "first_ns = $&first_ns"
echo "last_ns = $&last_ns"
echo "period_ns = $&period_ns"
echo "freq_mhz = $&freq_mhz"
echo "tpd_ring_ns = $&tpd_ring_ns"
.endc
.end
