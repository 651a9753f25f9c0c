* burst bench of delay_stage: five stages after one delay_bias, 100 nA drawn from IBIAS
* prints burst.tpd_ns of the middle stage, the mean of its rising and falling delay, 50 % to 50 % of VDD,
* on the first edges after a rest: the input rises at 20 ns and falls at 621 ns, and the chain rests at
* the rails from its operating point; the mismatch row reads it
* also prints tplh_ns, tphl_ns and skew_pct (no row judges them)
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
.control
set num_threads=1
tran 0.2n 1200n 0 0.5n
let tend = time[length(time) - 1]
if abs(tend - 1200n) > 1n
  echo "burst bench: the transient does not end at 1.2 us"
  quit 1
end
let half = v(vdd)[0] / 2
* each edge's time is preset to an impossible value, so that a missing edge voids the run
let t2r = -1
let t3f = -1
let t2f = -1
let t3r = -1
meas tran t2r when v(n2)=$&half rise=1 from=20n to=621n
meas tran t3f when v(n3)=$&half fall=1 from=20n to=621n
meas tran t2f when v(n2)=$&half fall=1 from=621n to=1200n
meas tran t3r when v(n3)=$&half rise=1 from=621n to=1200n
if t2r < 0
  echo "burst bench: stage 2 has no rising edge after the input's"
  quit 1
end
if t3f < 0
  echo "burst bench: stage 3 has no falling edge after the input's"
  quit 1
end
if t2f < 0
  echo "burst bench: stage 2 has no falling edge after the input's"
  quit 1
end
if t3r < 0
  echo "burst bench: stage 3 has no rising edge after the input's"
  quit 1
end
let tphl = t3f - t2r
let tplh = t3r - t2f
if tphl <= 0
  echo "burst bench: stage 3 falls before stage 2 rises"
  quit 1
end
if tplh <= 0
  echo "burst bench: stage 3 rises before stage 2 falls"
  quit 1
end
* the middle stage must reach the rails between its edges, or it is not switching
let low = -1
let high = -1
meas tran low find v(n3) at=620n
meas tran high find v(n3) at=1200n
if low > 0.1 * v(vdd)[0]
  echo "burst bench: stage 3 rests at $&low V, not at VSS, before the input falls"
  quit 1
end
if high < 0.9 * v(vdd)[0]
  echo "burst bench: stage 3 rests at $&high V, not at VDD, at the end"
  quit 1
end
let tpd_ns = (tplh + tphl) / 2 * 1e9
let skew_pct = abs(tplh - tphl) / ((tplh + tphl) / 2) * 100
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tpd_ns = $&tpd_ns"
echo "skew_pct = $&skew_pct"
.endc
.end
