* slow start-up bench of iref100n: VDD ramps 0 -> VDD in 1 ms from t = 0, IOUT held at 0.9 V
* (docs/iref100n-startup.md: the start-up must still fire on a slow ramp; the project row startup_slow in
* signoff/iref100n.toml reads iend_na). Figures as in benches/startup.sp, taken at 3 ms:
*   iend_na   Iref at 3 ms
*   t95_us    the first time Iref reaches 95 % of Iref(3 ms), from the start of the ramp
*   drift_pct |I(3 ms) - I(2.8 ms)| / I(3 ms) * 100
*   tsettle_us the last time Iref is outside +-5 % of Iref(3 ms), sampled every 2 us at most
* and ipeak_ratio = ipeak / Iref(3 ms)
* start-up is live: no .ic, no .nodeset, no uic; the t = 0 operating point has VDD = 0
* the nA core needs tight tolerances: with ngspice's defaults the settled transient current is wrong
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Xdut vdd 0 iout iref100n
Vdd vdd 0 PWL(0 0 1m {vdd})
Vout iout 0 0.9
.control
set num_threads=1
tran 0.5u 3m 0 2u
let iref_na = -i(vout) * 1e9
let tend = time[length(time) - 1]
if abs(tend - 3m) > 1n
  echo "startup_slow bench: the transient does not end at 3 ms"
  quit 1
end
* each measure is preset to an impossible value, so that a failed one voids the run
let iend_na = -1
let i08_na = -1
meas tran iend_na find iref_na at=3m
meas tran i08_na find iref_na at=2.8m
* a dead core is a measured result (tiny or reversed Iref at 3 ms), printed so that the
* startup_slow row fails on it; only a measure that did not run voids the run
if iend_na eq -1
  echo "startup_slow bench: Iref at 3 ms was not measured"
  quit 1
end
if i08_na eq -1
  echo "startup_slow bench: Iref at 2.8 ms was not measured"
  quit 1
end
let i95 = 0.95 * iend_na
let t95_s = -1
meas tran t95_s when iref_na=i95 rise=1
if t95_s < 0
  echo "startup_slow bench: Iref never reaches 95 % of its 3 ms value"
  quit 1
end
let t95_us = t95_s * 1e6
let drift_pct = abs(iend_na - i08_na) / iend_na * 100
* last sample (every 2 us at most) outside the +-5 % band around Iref(3 ms)
let outside = abs(iref_na - iend_na) gt (0.05 * iend_na)
let tsettle_us = vecmax(outside * time) * 1e6
let ipeak_na = vecmax(iref_na)
let ipeak_ratio = ipeak_na / iend_na
let vdd_end = v(vdd)[length(time) - 1]
echo "vdd_end = $&vdd_end"
echo "ipeak_na = $&ipeak_na"
echo "ipeak_ratio = $&ipeak_ratio"
echo "tsettle_us = $&tsettle_us"
echo "t95_us = $&t95_us"
echo "drift_pct = $&drift_pct"
.endc
.end
