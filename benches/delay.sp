* delay bench of delay_stage: a running line of five stages after one delay_bias, 100 nA drawn from IBIAS
* prints delay.tpd_ns and delay.skew_pct of the middle stage as signoff/delay_stage.limits.toml defines them:
*   tpd_ns    mean of its rising and falling delay, 50 % to 50 % of VDD, each stage driving the next
*   skew_pct  |tplh - tphl| / tpd * 100
* the first stage is driven from t = 0 by a 500 ns square wave with 1 ns edges; tplh and tphl are the
* means over periods 27 to 30 of a 15.2 us run, and the run is void when the tpd of period 27 and
* that of period 30 differ by more than 0.5 % (VBN and VBP not yet in their periodic steady state)
* also prints tplh_ns, tphl_ns and drift_pct, that difference (no row judges them)
* reltol 1e-3 and a 2 ns largest step read tpd within 0.06 % of reltol 1e-4 and 0.5 ns in a third of the time (docs/delay_stage.md)
.options reltol=1e-3 abstol=1e-14 chgtol=1e-16 method=gear
Ib ibias 0 100n
Xbias ibias vbn vbp vdd 0 delay_bias
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
X1 in n1 vbn vbp vdd 0 delay_stage
X2 n1 n2 vbn vbp vdd 0 delay_stage
X3 n2 n3 vbn vbp vdd 0 delay_stage
X4 n3 n4 vbn vbp vdd 0 delay_stage
X5 n4 n5 vbn vbp vdd 0 delay_stage
.control
set num_threads=1
tran 0.2n 15.2u 0 2n
let tend = time[length(time) - 1]
if abs(tend - 15.2u) > 1n
  echo "delay bench: the transient does not end at 15.2 us"
  quit 1
end
let half = v(vdd)[0] / 2

* PERIODS 27 TO 30
* each edge is searched after the edge that causes it, and preset to an impossible value,
* so that a missing edge voids the run
let sum_lh = 0
let sum_hl = 0
let tpd_first = -1
let tpd_last = -1
let p = 27
while p <= 30
  let t0 = (p - 1) * 500n
  let tfall = t0 + 250n
  let t2r = -1
  let t3f = -1
  let t2f = -1
  let t3r = -1
  meas tran t2r when v(n2)=$&half rise=1 from=$&t0
  if t2r < 0
    echo "delay bench: stage 2 has no rising edge in period $&p"
    quit 1
  end
  meas tran t3f when v(n3)=$&half fall=1 from=$&t2r
  if t3f < 0
    echo "delay bench: stage 3 has no falling edge after stage 2 rises in period $&p"
    quit 1
  end
  meas tran t2f when v(n2)=$&half fall=1 from=$&tfall
  if t2f < 0
    echo "delay bench: stage 2 has no falling edge in period $&p"
    quit 1
  end
  meas tran t3r when v(n3)=$&half rise=1 from=$&t2f
  if t3r < 0
    echo "delay bench: stage 3 has no rising edge after stage 2 falls in period $&p"
    quit 1
  end
  let tphl = t3f - t2r
  let tplh = t3r - t2f
  let sum_lh = sum_lh + tplh
  let sum_hl = sum_hl + tphl
  if p = 27
    let tpd_first = (tplh + tphl) / 2
  end
  if p = 30
    let tpd_last = (tplh + tphl) / 2
  end
  let p = p + 1
end

* the lines must have settled: the first and last measured period agree within 0.5 %
let drift_pct = abs(tpd_last - tpd_first) / tpd_last * 100
if drift_pct > 0.5
  echo "delay bench: tpd moves from $&tpd_first s in period 27 to $&tpd_last s in period 30"
  quit 1
end

* the middle stage must reach both rails in the measured periods, or it is not switching
let low = -1
let high = -1
meas tran low min v(n3) from=13u to=15u
meas tran high max v(n3) from=13u to=15u
if low > 0.1 * v(vdd)[0]
  echo "delay bench: stage 3 falls only to $&low V in periods 27 to 30"
  quit 1
end
if high < 0.9 * v(vdd)[0]
  echo "delay bench: stage 3 rises only to $&high V in periods 27 to 30"
  quit 1
end

let tplh = sum_lh / 4
let tphl = sum_hl / 4
let tpd_ns = (tplh + tphl) / 2 * 1e9
let skew_pct = abs(tplh - tphl) / ((tplh + tphl) / 2) * 100
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "drift_pct = $&drift_pct"
echo "tpd_ns = $&tpd_ns"
echo "skew_pct = $&skew_pct"
.endc
.end
